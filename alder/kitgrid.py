import hashlib
import math
import re
from pathlib import Path

from alder import cells, compare, header as headermod
from alder.measure.leakage import read_json, write_json

# The grid of every arc is the kit's own at this corner, index values only
GRID_CORNER = "tt_0p70v_25c"
GRID_PROCESS = "tt"
PAIRS = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))
VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CACHE_VERSION = 1

_PICOSECONDS = {"f": 1e-3, "p": 1.0, "n": 1e3, "u": 1e6, "m": 1e9, "": 1e12}
_FEMTOFARADS = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}


class GridError(ValueError):
    pass


# UNITS

def time_unit_ps(text):
    match = re.fullmatch(r"(1|10|100)([fpnum]?)s", str(text).strip().strip('"'))
    if match is None:
        raise GridError(f"time_unit {text!r} not understood")
    return int(match.group(1)) * _PICOSECONDS[match.group(2)]


def capacitance_unit_ff(value):
    scale, name = value
    name = str(name).strip().strip('"').lower()
    if len(name) != 2 or name[1] != "f" or name[0] not in _FEMTOFARADS:
        raise GridError(f"capacitive_load_unit {value!r} not understood")
    return float(scale) * _FEMTOFARADS[name[0]]


# KIT FILE

def _text(value):
    return str(getattr(value, "value", value)).strip().strip('"')


def _index(group, key):
    """The values of index_1 or index_2 of a group, None where the group leaves it out."""
    written = group.get_attributes(key)
    if not written:
        return None
    try:
        (value,), = written
        values = [float(part) for part in _text(value).split(",")]
    except (TypeError, ValueError):
        raise GridError(f"{key} {written!r} is not one list of numbers") from None
    if not all(math.isfinite(number) for number in values):
        raise GridError(f"{key} {values} holds a value that is not finite")
    return values


def _variable(group, key):
    written = group.get_attributes(key)
    if len(written) > 1:
        raise GridError(f"{key} appears {len(written)} times")
    return _text(written[0]) if written else None


def _table(group, templates, time_ps, load_ff):
    """Template, variables and index of one delay table, in ps and fF."""
    if len(group.args) != 1:
        raise GridError(f"{group.group_name} names {len(group.args)} templates")
    name = _text(group.args[0])
    if name not in templates:
        raise GridError(f"{group.group_name} ({name}): no lu_table_template {name}")
    template = templates[name]
    variables = [_variable(group, key) or _variable(template, key) for key in ("variable_1", "variable_2")]
    indexes = [_index(group, key) or _index(template, key) for key in ("index_1", "index_2")]
    if None in indexes:
        raise GridError(f"{group.group_name} ({name}): index_1 or index_2 missing in the table and its template")
    return {"template": name, "variables": variables,
            "index_1": [value * time_ps for value in indexes[0]],
            "index_2": [value * load_ff for value in indexes[1]]}


def read_kit_grids(path):
    """Shipped corner and, for each cell, the index of every delay table of every timing group."""
    path = Path(path)
    library = compare._parse_library(path)
    try:
        units = headermod._units(library)
        corner = headermod._shipped_corner(library, path)
    except headermod.HeaderError as error:
        raise GridError(f"{path}: {error}") from None
    time_ps = time_unit_ps(units.time_unit)
    load_ff = capacitance_unit_ff(units.capacitive_load_unit)
    templates = {}
    for group in library.get_groups("lu_table_template"):
        if group.args:
            templates[_text(group.args[0])] = group
    table = {}
    for cell_group in library.get_groups("cell"):
        name = headermod._cell_name(cell_group)
        groups = []
        try:
            for pin in cell_group.get_groups("pin"):
                for timing in pin.get_groups("timing"):
                    # related_pin may name several pins, space separated
                    related = [pin_name for value in timing.get_attributes("related_pin")
                               for pin_name in _text(value).split()]
                    tables = {}
                    for delay, transition in PAIRS:
                        for key in (delay, transition):
                            found = timing.get_groups(key)
                            if len(found) > 1:
                                raise GridError(f"pin {_text(pin.args[0])}: timing group holds {key} "
                                                f"{len(found)} times")
                            if found:
                                tables[key] = _table(found[0], templates, time_ps, load_ff)
                    if tables:
                        groups.append({"output": _text(pin.args[0]), "related": related, "tables": tables})
            table[name] = {"timing": groups}
        except GridError as error:
            # only a cell that we ask for fails on it
            table[name] = {"error": str(error)}
    return {"version": CACHE_VERSION, "path": str(path), "corner": corner.name, "cells": table}


# KEPT ON DISK
# The key holds the file's text and this module's source, so a file or a
# reader change reads the file anew

_LOADED = {}


def _grids(tables, path):
    path = Path(path)
    hasher = hashlib.sha256(Path(__file__).read_bytes())
    hasher.update(compare._read_bytes(path))
    key = hasher.hexdigest()
    entry = Path(tables.cache) / f"grid-{key}.json" if tables.cache is not None else None
    if (entry, key) in _LOADED:
        return _LOADED[(entry, key)]
    grids = None
    if entry is not None and entry.is_file():
        try:
            grids = read_json(entry, GridError)
        except GridError:
            grids = None
        if not isinstance(grids, dict) or grids.get("version") != CACHE_VERSION or "cells" not in grids:
            grids = None
    if grids is None:
        grids = read_kit_grids(path)
        if entry is not None:
            write_json(grids, entry)
    grids["path"] = str(path)
    _LOADED[(entry, key)] = grids
    return grids


# GRID

def shipped_grid(tables, cell, output, related):
    """(index_1 in ps, index_2 in fF) of the kit's delay tables of one arc at tt_0p70v_25c.

    tables is a compare.KitTables. Every delay and transition table of the
    timing groups of pin output with that related_pin must give the same index."""
    flavour = cells.flavour_of(cell)
    found = []
    for group in compare.KIT_GROUPS:
        grids = _grids(tables, tables.file(group, flavour, GRID_PROCESS))
        if cell in grids["cells"]:
            found.append(grids)
    where = f"{cell} {related} to {output}"
    if not found:
        raise GridError(f"{where}: no kit Liberty of {compare.KIT_VTS[flavour]} {GRID_PROCESS.upper()} "
                        f"holds {cell}")
    if len(found) > 1:
        raise GridError(f"{where}: {cell} is in {found[0]['path']} and in {found[1]['path']}")
    grids = found[0]
    source = grids["path"]
    if grids["corner"] != GRID_CORNER:
        raise GridError(f"{where}: {source} is at {grids['corner']}, not {GRID_CORNER}")
    entry = grids["cells"][cell]
    if "error" in entry:
        raise GridError(f"{where}: {source}: {entry['error']}")
    chosen = [group for group in entry["timing"] if group["output"] == output and related in group["related"]]
    if not chosen:
        raise GridError(f"{where}: {source} has no delay table of pin {output} with related_pin {related}")
    seen = []
    for group in chosen:
        tables_of = group["tables"]
        for delay, transition in PAIRS:
            if (delay in tables_of) != (transition in tables_of):
                lacking = transition if delay in tables_of else delay
                raise GridError(f"{where}: {source} has a timing group without {lacking}")
        for name, table in sorted(tables_of.items()):
            if tuple(table["variables"]) != VARIABLES:
                raise GridError(f"{where}: {source} {name} ({table['template']}) has variables "
                                f"{', '.join(str(v) for v in table['variables'])}, not {', '.join(VARIABLES)}")
            seen.append((name, table))
    first_name, first = seen[0]
    for name, table in seen[1:]:
        for key in ("index_1", "index_2"):
            if table[key] != first[key]:
                raise GridError(f"{where}: {source} {name} {key} {table[key]} differs from {first_name} "
                                f"{first[key]}")
    for key in ("index_1", "index_2"):
        values = first[key]
        if len(values) < 2 or any(value <= 0 for value in values) \
                or any(b <= a for a, b in zip(values, values[1:])):
            raise GridError(f"{where}: {source} {key} {values} does not rise from a positive value")
    return list(first["index_1"]), list(first["index_2"])
