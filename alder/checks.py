import argparse
import itertools
import math
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from alder import cells, timing
from alder.measure.leakage import read_json
from alder.liberty import CONVENTIONS, LibraryError, field_of

CONVENTION_RELATIVE = 0.001
# the writer keeps six significant digits
CAPACITANCE_RELATIVE = 1e-5
READBACK_DIGITS = 6
CLOSURE_FRACTION = 0.001      # of the cell's smallest ok state
# written closure figures against ours, rounding only
CLOSURE_AGREEMENT = 1e-9
STATUSES = ("ok", "unsettled", "failed", "rejected")


class ResultError(Exception):
    pass


# UNITS
# Parsed here and not with the writer's helper, so that a scaling bug in the
# writer cannot cancel itself out in the read-back
PICOWATTS = {"fW": 1e-3, "pW": 1.0, "nW": 1e3, "uW": 1e6, "mW": 1e9, "W": 1e12}


def leakage_unit_pw(units):
    text = str(field_of(units, "leakage_power_unit")).strip().strip('"')
    number = text.rstrip("fpnumW")
    prefix = text[len(number):]
    try:
        return float(number) * PICOWATTS[prefix]
    except (ValueError, KeyError):
        raise ValueError(f"leakage_power_unit not understood: {text!r}") from None


FEMTOFARADS = {"af": 1e-3, "ff": 1.0, "pf": 1e3, "nf": 1e6, "uf": 1e9}


def capacitance_unit_ff(library, lib_path):
    written = library.get_attributes("capacitive_load_unit")
    try:
        (scale, name), = written
        return float(scale) * FEMTOFARADS[str(name).strip().strip('"').lower()]
    except (ValueError, TypeError, KeyError):
        raise ValueError(f"{lib_path}: capacitive_load_unit not understood: {written!r}") from None


# RESULTS

def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def validate_result(result, source="result"):
    """The result dict itself, or ResultError naming what is missing or garbled."""
    if not isinstance(result, dict):
        raise ResultError(f"{source}: not a JSON object")
    for key in ("cell", "corner", "states"):
        if key not in result:
            raise ResultError(f"{source}: missing {key}")
    try:
        kind = cells.kind_of(result["cell"])
    except (ValueError, TypeError, AttributeError):
        raise ResultError(f"{source}: cell {result['cell']!r} is not in the cell table") from None
    if not isinstance(result["states"], list):
        raise ResultError(f"{source}: states is not a list")
    reachable = set(kind.states())
    seen = set()
    for number, entry in enumerate(result["states"]):
        where = f"{source}: state {number}"
        if not isinstance(entry, dict):
            raise ResultError(f"{where}: not an object")
        for key in ("key", "levels", "status", "leakage_pw"):
            if key not in entry:
                raise ResultError(f"{where}: missing {key}")
        levels = entry["levels"]
        if not isinstance(levels, dict) or set(levels) != set(kind.when_pins) \
                or any(level not in (0, 1) or isinstance(level, bool) for level in levels.values()):
            raise ResultError(f"{where}: levels {levels!r} do not fit {kind.name}")
        state = _state(kind, levels)
        if state not in reachable:
            raise ResultError(f"{where}: {state.key} is not a state {kind.name} can hold")
        if state in seen:
            raise ResultError(f"{where}: {state.key} listed twice")
        seen.add(state)
        if entry["status"] not in STATUSES:
            raise ResultError(f"{where}: status {entry['status']!r}")
        if entry["status"] == "ok" and not _is_number(entry["leakage_pw"]):
            raise ResultError(f"{where}: leakage_pw {entry['leakage_pw']!r} is not a number")
    return result


def load_result(path):
    return validate_result(read_json(path, ResultError), str(path))


def _results(items):
    return [load_result(item) if isinstance(item, (str, Path)) else validate_result(item)
            for item in items]


def _state(kind, levels):
    return cells.State(tuple((pin, int(levels[pin])) for pin in kind.when_pins))


def result_paths(arguments):
    """Leakage result files named directly or found in folders; capacitance, arcs and pin power files are left out."""
    paths = []
    for argument in arguments:
        argument = Path(argument)
        if argument.is_dir():
            paths += sorted(path for path in argument.glob("*.json")
                            if not path.name.endswith((".cap.json", ".arcs.json", ".power.json")))
        else:
            paths.append(argument)
    return paths


# LIBRARY

def read_library(lib_path):
    lib_path = Path(lib_path)
    try:
        text = lib_path.read_text()
    except OSError as error:
        raise LibraryError(f"{lib_path}: {error.strerror or error}") from None
    try:
        return parse_liberty(text)
    except Exception as error:
        raise LibraryError(f"{lib_path}: does not parse: {error}") from None


def _text(value):
    return str(getattr(value, "value", value))


def _library_cells(library):
    result = {}
    for group in library.get_groups("cell"):
        result[_text(group.args[0])] = group
    return result


def _vdd_groups(cell_group, failures, cell):
    """(when text or None, value) of every leakage_power group tied to VDD.

    A group on VSS must hold 0, the kit's twin of a VDD group. A group on
    any other pin, or a VSS group with another value, is a failure."""
    groups = []
    for number, group in enumerate(cell_group.get_groups("leakage_power")):
        pins = group.get_attributes("related_pg_pin")
        values = group.get_attributes("value")
        whens = group.get_attributes("when")
        if not pins:
            failures.append(f"{cell}: leakage_power group {number} has no related_pg_pin")
            continue
        if len(pins) != 1 or _text(pins[0]) not in ("VDD", "VSS"):
            failures.append(f"{cell}: leakage_power group {number} related_pg_pin "
                            f"{', '.join(_text(pin) for pin in pins)}, not VDD or VSS")
            continue
        if len(values) != 1 or not _is_number(values[0]):
            failures.append(f"{cell}: leakage_power group {number} value {values!r}")
            continue
        if _text(pins[0]) == "VSS":
            if float(values[0]) != 0:
                failures.append(f"{cell}: leakage_power group {number} on VSS holds {values[0]!r}, not 0")
            continue
        groups.append((_text(whens[0]) if whens else None, float(values[0])))
    return groups


def _unit_failures(library, units, lib_path):
    written = library.get_attributes("leakage_power_unit")
    if len(written) != 1:
        return [f"{lib_path}: leakage_power_unit missing"]
    if leakage_unit_pw({"leakage_power_unit": _text(written[0])}) != leakage_unit_pw(units):
        return [f"{lib_path}: leakage_power_unit {_text(written[0])}, header has "
                f"{field_of(units, 'leakage_power_unit')}"]
    return []


# READBACK
# The written value must be the measured one as the writer prints it, in
# the library's unit to six significant digits. Two printed strings are
# compared, so no tolerance stands between them.

def _printed(value):
    text = f"{value:.{READBACK_DIGITS}g}"
    return "0" if text == "-0" else text


def readback(lib_path, results, units):
    results = _results(results)
    library = read_library(lib_path)
    scale = leakage_unit_pw(units)
    failures = _unit_failures(library, units, lib_path)
    library_cells = _library_cells(library)
    measured_cells = set()
    for result in results:
        cell = result["cell"]
        kind = cells.kind_of(cell)
        measured_cells.add(cell)
        measured = {_state(kind, entry["levels"]): entry for entry in result["states"]}
        cell_group = library_cells.get(cell)
        groups = _vdd_groups(cell_group, failures, cell) if cell_group is not None else []
        named = {}
        for when, value in groups:
            if when is None:
                failures.append(f"{cell}: leakage_power group without when names no measured state")
                continue
            try:
                levels = cells.parse_when(when)
            except ValueError as error:
                failures.append(f"{cell}: {error}")
                continue
            if set(levels) != set(kind.when_pins):
                failures.append(f"{cell}: when {when!r} names no measured state")
                continue
            state = _state(kind, levels)
            entry = measured.get(state)
            if entry is None:
                failures.append(f"{cell}: when {when!r} names no measured state")
                continue
            if entry["status"] != "ok":
                failures.append(f"{cell}: when {when!r} written for a state with status "
                                f"{entry['status']}")
                continue
            named[state] = named.get(state, 0) + 1
            expected = float(entry["leakage_pw"])
            if _printed(value) != _printed(expected / scale):
                failures.append(f"{cell}: {state.key} reads {value * scale:.{READBACK_DIGITS}g} pW, "
                                f"measured {expected:.{READBACK_DIGITS}g} pW")
        for state, entry in measured.items():
            if entry["status"] == "ok" and state not in named:
                failures.append(f"{cell}: {state.key} measured ok but no leakage_power group")
            elif named.get(state, 0) > 1:
                failures.append(f"{cell}: {state.key} named by {named[state]} groups")
    for cell in sorted(set(library_cells) - measured_cells):
        failures.append(f"{cell}: in the library but no result given")
    return failures


# CONVENTION

def convention(lib_path, units, convention):
    if convention not in CONVENTIONS:
        raise ValueError(f"unknown convention {convention!r}")
    library = read_library(lib_path)
    scale = leakage_unit_pw(units)
    failures = _unit_failures(library, units, lib_path)
    for cell, cell_group in sorted(_library_cells(library).items()):
        written = cell_group.get_attributes("cell_leakage_power")
        values = [value for when, value in _vdd_groups(cell_group, failures, cell)
                  if when is not None]
        if len(written) != 1 or not _is_number(written[0]):
            failures.append(f"{cell}: cell_leakage_power missing or not a number")
            continue
        if not values:
            failures.append(f"{cell}: no VDD leakage_power group with when")
            continue
        # computed here, not by the writer's function, so a writer bug cannot agree with itself
        expected = sum(values) / len(values) if convention == "average" else max(values)
        if abs(float(written[0]) - expected) > CONVENTION_RELATIVE * abs(expected):
            failures.append(f"{cell}: cell_leakage_power {float(written[0]) * scale:.6g} pW, "
                            f"{convention} of states {expected * scale:.6g} pW")
    return failures


# PIN CAPACITANCE
# Liberty takes the largest rising value over every holding state of a pin
# as rise_capacitance, the largest falling one as fall_capacitance, and the
# larger of the two as capacitance. Worked out here, apart from the writer.

def capacitance(lib_path, results):
    """Each input pin of each cell of the library against its measured holding states."""
    library = read_library(lib_path)
    scale = capacitance_unit_ff(library, lib_path)
    library_cells = _library_cells(library)
    failures = []
    given = set()
    for result in results:
        cell = result["cell"]
        given.add(cell)
        kind = cells.kind_of(cell)
        cell_group = library_cells.get(cell)
        if cell_group is None:
            continue
        pins = {_text(group.args[0]): group for group in cell_group.get_groups("pin")}
        for pin in kind.inputs:
            if pin not in pins:
                failures.append(f"{cell}: pin {pin} missing")
                continue
            expected = _largest_values(kind, pin, result, failures)
            if expected is None:
                continue
            for attribute, (value, label) in expected.items():
                written = pins[pin].get_attributes(attribute)
                if len(written) != 1 or not _is_number(written[0]):
                    failures.append(f"{cell}: pin {pin} {attribute} {written!r}")
                    continue
                read = float(written[0]) * scale
                if abs(read - value) > CAPACITANCE_RELATIVE * value:
                    failures.append(f"{cell}: pin {pin} {attribute} reads {read:.6g} fF, the largest"
                                    f" {label} is {value:.6g} fF")
    for cell in sorted(set(library_cells) - given):
        failures.append(f"{cell}: in the library but no capacitance result given")
    return failures


def _largest_values(kind, pin, result, failures):
    cell = result["cell"]
    entry = result.get("pins", {}).get(pin)
    if entry is None:
        failures.append(f"{cell}: pin {pin} has no measured states")
        return None
    ok = {}
    for state in entry["states"]:
        if state["status"] == "ok":
            ok[state["key"]] = (state["sense"], float(state["value_ff"]))
    lacking = [holding.key for holding in kind.holding_states(pin) if holding.key not in ok]
    if lacking:
        failures.append(f"{cell}: pin {pin} lacks a value in {', '.join(lacking)}")
        return None
    best = {}
    for key, (sense, value) in ok.items():
        if sense not in best or value > best[sense][0]:
            best[sense] = (value, f"{sense} value ({key})")
    if set(best) != {"rise", "fall"}:
        failures.append(f"{cell}: pin {pin} has no {' or '.join(sorted({'rise', 'fall'} - set(best)))} state")
        return None
    larger = best["rise"] if best["rise"][0] >= best["fall"][0] else best["fall"]
    return {"rise_capacitance": best["rise"], "fall_capacitance": best["fall"], "capacitance": larger}


# COVERAGE

def coverage(lib_path):
    library = read_library(lib_path)
    failures = []
    for cell, cell_group in sorted(_library_cells(library).items()):
        try:
            kind = cells.kind_of(cell)
        except ValueError:
            failures.append(f"{cell}: not in the cell table")
            continue
        pins = kind.when_pins
        reachable = set(kind.states())
        terms = []
        for when, _ in _vdd_groups(cell_group, failures, cell):
            if when is None:
                failures.append(f"{cell}: leakage_power group without when")
                continue
            try:
                levels = cells.parse_when(when)
            except ValueError as error:
                failures.append(f"{cell}: {error}")
                continue
            if not set(levels) <= set(pins):
                failures.append(f"{cell}: when {when!r} uses pins outside {', '.join(pins)}")
                continue
            terms.append((when, levels))
        reachable_matches = [0] * len(terms)
        for bits in itertools.product((0, 1), repeat=len(pins)):
            state = cells.State(tuple(zip(pins, bits)))
            assignment = state.as_dict()
            matching = [index for index, (_, levels) in enumerate(terms)
                        if all(assignment[pin] == level for pin, level in levels.items())]
            if state in reachable:
                for index in matching:
                    reachable_matches[index] += 1
                if not matching:
                    failures.append(f"{cell}: reachable state {state.key} has no group")
            if len(matching) > 1:
                names = "; ".join(terms[index][0] for index in matching)
                failures.append(f"{cell}: {state.key} matched by {len(matching)} groups ({names})")
        for (when, _), count in zip(terms, reachable_matches):
            if count == 0:
                failures.append(f"{cell}: when {when!r} matches no reachable state")
    return failures


# UNSEEN POINTS
# Each written delay and transition table is interpolated, as OpenSTA reads
# it, at the unseen points stored in the arcs result, and held to the direct
# ngspice value there. The library's own units and templates are read here,
# apart from the writer.

ARC_STATUSES = ("ok", "missed", "failed")
PICOSECONDS = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6, "ms": 1e9, "s": 1e12}
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")


def time_unit_ps(library, lib_path):
    written = library.get_attributes("time_unit")
    text = _text(written[0]).strip().strip('"') if len(written) == 1 else ""
    number = text.rstrip("fpnumsS")
    try:
        return float(number) * PICOSECONDS[text[len(number):]]
    except (ValueError, KeyError):
        raise ValueError(f"{lib_path}: time_unit not understood: {written!r}") from None


def validate_arcs(arcs, source="arcs result"):
    """The arcs result itself, or ResultError naming what is missing or garbled."""
    if not isinstance(arcs, dict):
        raise ResultError(f"{source}: not a JSON object")
    for key in ("cell", "corner", "arcs"):
        if key not in arcs:
            raise ResultError(f"{source}: missing {key}")
    try:
        kind = cells.kind_of(arcs["cell"])
    except (ValueError, TypeError, AttributeError):
        raise ResultError(f"{source}: cell {arcs['cell']!r} is not in the cell table") from None
    if not isinstance(arcs["arcs"], list):
        raise ResultError(f"{source}: arcs is not a list")
    seen = set()
    for number, entry in enumerate(arcs["arcs"]):
        where = f"{source}: arc {number}"
        if not isinstance(entry, dict):
            raise ResultError(f"{where}: not an object")
        try:
            arc = cells.Arc(entry["output"], entry["related"], entry["timing_type"], entry["timing_sense"])
        except (KeyError, TypeError, ValueError) as error:
            raise ResultError(f"{where}: garbled: {error}") from None
        if arc not in kind.arcs:
            raise ResultError(f"{where}: {arc.name} {arc.timing_type} is not an arc of {kind.name}")
        if arc in seen:
            raise ResultError(f"{where}: {arc.name} listed twice")
        seen.add(arc)
        if entry.get("status") not in ARC_STATUSES:
            raise ResultError(f"{where}: status {entry.get('status')!r}")
        if entry["status"] != "ok":
            continue
        rows = entry.get("unseen")
        if not isinstance(rows, list):
            raise ResultError(f"{where}: {arc.name} is ok but holds no list of unseen points")
        for row in rows:
            if not isinstance(row, dict) or row.get("table") not in timing.TABLES \
                    or not all(_is_number(row.get(key)) for key in ("slew_ps", "load_ff", "direct_ps")):
                raise ResultError(f"{where}: {arc.name} unseen point {row!r:.120} is garbled")
    return arcs


def load_arcs(path):
    return validate_arcs(read_json(path, ResultError), str(path))


def _written_index(table, templates, key):
    written = table.get_attributes(key)
    if not written:
        template = templates.get(_text(table.args[0])) if table.args else None
        written = template.get_attributes(key) if template is not None else []
    if len(written) != 1:
        raise ValueError(f"{key} missing")
    try:
        (text,), = written
        return [float(value) for value in _text(text).split(",")]
    except (TypeError, ValueError):
        raise ValueError(f"{key} {written!r:.80} is not one list of numbers") from None


def _written_variables(table, templates):
    template = templates.get(_text(table.args[0])) if table.args else None
    if template is None:
        raise ValueError(f"template {table.args!r} is not in the library")
    variables = []
    for key in ("variable_1", "variable_2"):
        written = table.get_attributes(key) or template.get_attributes(key)
        variables.append(_text(written[0]) if len(written) == 1 else None)
    return tuple(variables)


def _read_table(table, templates, time_scale, load_scale):
    """(index_1 ps, index_2 fF, values ps) of one written table; ValueError where it cannot be read."""
    variables = _written_variables(table, templates)
    if variables != DELAY_VARIABLES:
        raise ValueError(f"variables {variables}, not {DELAY_VARIABLES}")
    index_1 = [value * time_scale for value in _written_index(table, templates, "index_1")]
    index_2 = [value * load_scale for value in _written_index(table, templates, "index_2")]
    try:
        values = table.get_array("values") * time_scale
    except Exception as error:
        raise ValueError(f"values cannot be read: {error}") from None
    index_1, index_2, values = timing.check_table(index_1, index_2, values)
    return index_1, index_2, values


def _timing_groups(cell_group):
    """{(output, related): [timing groups]} of one written cell."""
    found = {}
    for pin in cell_group.get_groups("pin"):
        for group in pin.get_groups("timing"):
            related = " ".join(_text(value) for value in group.get_attributes("related_pin"))
            found.setdefault((_text(pin.args[0]), related), []).append(group)
    return found


def unseen(lib_path, results):
    """Failures of every written timing table at the stored unseen points of its arcs result.

    An ok arc must be written and an arc that is not ok must not be. A cell
    of the library without an arcs result must hold no timing group."""
    results = [load_arcs(item) if isinstance(item, (str, Path)) else validate_arcs(item) for item in results]
    library = read_library(lib_path)
    time_scale = time_unit_ps(library, lib_path)
    load_scale = capacitance_unit_ff(library, lib_path)
    templates = {_text(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}
    failures = []
    derate = library.get_attributes("slew_derate_from_library")
    if derate and (len(derate) != 1 or not _is_number(derate[0]) or float(derate[0]) != 1):
        failures.append(f"{lib_path}: slew_derate_from_library {derate!r}, the tables are read for 1 only")
    library_cells = _library_cells(library)
    given = set()
    for arcs in results:
        cell, corner = arcs["cell"], arcs["corner"]
        given.add(cell)
        cell_group = library_cells.get(cell)
        if cell_group is None:
            failures.append(f"{cell}: not in {lib_path}")
            continue
        written = _timing_groups(cell_group)
        for entry in arcs["arcs"]:
            name = f"{entry['related']}-{entry['output']}"
            groups = written.pop((entry["output"], entry["related"]), [])
            if entry["status"] != "ok":
                if groups:
                    failures.append(f"{cell} {name}: written, but {entry['status']} at {corner}")
                continue
            if not groups:
                failures.append(f"{cell} {name}: ok at {corner}, but not written")
                continue
            if len(groups) > 1:
                failures.append(f"{cell} {name}: ok at {corner}, written {len(groups)} times")
                continue
            failures += _arc_failures(cell, name, corner, entry, groups[0], templates, time_scale, load_scale)
        for output, related in sorted(written):
            failures.append(f"{cell} {related}-{output}: written, but no such arc in the result at {corner}")
    for cell in sorted(set(library_cells) - given):
        if _timing_groups(library_cells[cell]):
            failures.append(f"{cell}: timing written, but no arcs result given")
    return failures


def unseen_failures(lib_path, results):
    """unseen, with a library or result that cannot be read as one failure a cell."""
    try:
        return unseen(lib_path, results)
    except (LibraryError, ResultError, ValueError) as error:
        cells_given = [f"{result.get('cell')} at {result.get('corner')}" if isinstance(result, dict) else str(result)
                       for result in results]
        return [f"{given}: cannot be read back: {error}" for given in cells_given] or [f"cannot be read back: {error}"]


def _arc_failures(cell, name, corner, entry, group, templates, time_scale, load_scale):
    failures = []
    for attribute in ("timing_type", "timing_sense"):
        written = [_text(value) for value in group.get_attributes(attribute)]
        if written != [entry[attribute]]:
            failures.append(f"{cell} {name} at {corner}: {attribute} {', '.join(written) or 'missing'}, "
                            f"measured {entry[attribute]}")
    for table_name in timing.TABLES:
        where = f"{cell} {name} {table_name} at {corner}"
        tables = group.get_groups(table_name)
        if len(tables) != 1:
            failures.append(f"{where}: written {len(tables)} times")
            continue
        try:
            index_1, index_2, values = _read_table(tables[0], templates, time_scale, load_scale)
        except ValueError as error:
            failures.append(f"{where}: {error}")
            continue
        rows = [row for row in entry["unseen"] if row["table"] == table_name]
        if not rows:
            failures.append(f"{where}: no unseen point stored")
        for row in rows:
            point = f"({row['slew_ps']:g} ps, {row['load_ff']:g} fF)"
            try:
                (interpolated,) = timing.interpolate(index_1, index_2, values, [(row["slew_ps"], row["load_ff"])],
                                                     where)
            except timing.TimingError as error:
                failures.append(f"{where} {point}: {error}")
                continue
            verdict = timing.compare(float(row["direct_ps"]), interpolated)
            if not verdict["passes"]:
                failures.append(f"{where} {point}: Liberty {interpolated:.4g} ps, direct {row['direct_ps']:.4g} ps, "
                                f"{verdict['error_ps']:+.3g} ps past {verdict['bound_ps']:.3g} ps")
    return failures


# CLOSURE
# Each ok state has two .op runs, one with ground on each rail: i(vdd) of
# the first against -(i(vss) + inputs) of the second. Error and bound are
# worked out here from op_a and closure_a, apart from the writer's flags.

def closure(results, disagreements=None):
    """(states judged, misses): each miss a dict of cell, corner, key, error and bound in amperes.

    Our error and bound decide each state. Where the written closure_ok,
    closure_error_a or closure_bound_a differ from ours, a line naming the
    state goes to disagreements, or, where no list is given, ResultError
    names every such state once all results are judged."""
    judged, misses, differ = 0, [], []
    for result in _results(results):
        ok = [entry for entry in result["states"] if entry["status"] == "ok"]
        if not ok:
            continue
        where = f"{result['cell']} {result['corner']}"
        figures = [_closure_figures(entry, f"{where} {entry['key']}") for entry in ok]
        written_bound = result.get("closure_bound_a")
        if not _is_number(written_bound):
            raise ResultError(f"{where}: closure_bound_a {written_bound!r}, closure figures missing")
        bound = CLOSURE_FRACTION * min(abs(op_a) for op_a, _, _ in figures)
        if not _agrees(written_bound, bound, bound):
            differ.append(f"{where}: closure_bound_a {written_bound:.6g} A written, {bound:.6g} A "
                          f"from the smallest state")
        for entry, (op_a, closure_a, problem) in zip(ok, figures):
            judged += 1
            # a closure run that failed is a miss, never a pass
            error = None if closure_a is None else op_a - closure_a
            inside = error is not None and abs(error) <= bound
            differ += _written_closure(entry, f"{where} {entry['key']}", error, inside, bound)
            if not inside:
                misses.append({"cell": result["cell"], "corner": result["corner"], "key": entry["key"],
                               "error_a": error, "bound_a": bound, "op_a": op_a, "problem": problem})
    if differ and disagreements is None:
        raise ResultError("closure figures written unlike ours: " + "; ".join(differ))
    if disagreements is not None:
        disagreements += differ
    return judged, misses


def _closure_figures(entry, where):
    """(op_a, closure_a or None, problem) of one ok state, or ResultError."""
    op_a, closure_a, problem = entry.get("op_a"), entry.get("closure_a"), entry.get("closure_problem")
    if not _is_number(op_a):
        raise ResultError(f"{where}: op_a {op_a!r}, closure figures missing")
    if closure_a is None:
        if not isinstance(problem, str) or not problem:
            raise ResultError(f"{where}: no closure_a and no closure_problem, closure figures missing")
        return op_a, None, problem
    if not _is_number(closure_a) or problem not in (None, ""):
        raise ResultError(f"{where}: closure_a {closure_a!r} with closure_problem {problem!r}, "
                          f"closure figures garbled")
    return op_a, closure_a, ""


def _agrees(written, ours, bound):
    return abs(written - ours) <= CLOSURE_AGREEMENT * max(abs(ours), bound)


def _written_closure(entry, where, error, inside, bound):
    """Lines where the state's written closure_ok or closure_error_a differ from ours."""
    written_ok, written_error = entry.get("closure_ok"), entry.get("closure_error_a")
    if not isinstance(written_ok, bool):
        raise ResultError(f"{where}: closure_ok {written_ok!r}, closure figures missing")
    if written_error is not None and not _is_number(written_error):
        raise ResultError(f"{where}: closure_error_a {written_error!r}, closure figures garbled")
    if written_error is None and error is not None:
        raise ResultError(f"{where}: closure_error_a missing, closure figures missing")
    lines = []
    if written_ok != inside:
        ours = "inside the bound" if inside else "past the bound" if error is not None else "no closure value"
        lines.append(f"{where}: closure_ok {written_ok} written, ours {ours}")
    if error is None and written_error is not None:
        lines.append(f"{where}: closure_error_a {written_error:.6g} A written for a closure run that failed")
    elif error is not None and not _agrees(written_error, error, bound):
        lines.append(f"{where}: closure_error_a {written_error:.6g} A written, {error:.6g} A from "
                     f"op_a and closure_a")
    return lines


def write_closure_report(judged, misses, path, command, run):
    lines = [f"<!-- generated by {command} (alder/checks.py) -->", "# Supply current closure", "",
             f"Run: `{command}` at {run}. Every state that passed its acceptance: i(vdd) of the acceptance `.op`, "
             "which has ground on VDD, against -(i(vss) + the input currents) of the closure `.op`, which has "
             "ground on VSS. The bound is 0.1% of the cell's smallest state at that corner.", "",
             f"{judged} states judged, {len(misses)} past the bound.", ""]
    if misses:
        lines += ["| Cell | Corner | State | .op i(vdd) (pA) | Difference (pA) | Bound (pA) | Of the state |",
                  "|---|---|---|---|---|---|---|"]
        for miss in sorted(misses, key=lambda m: (m["corner"], m["cell"], m["key"])):
            if miss["error_a"] is None:
                difference, share = f"no value: {miss['problem']}", "none"
            else:
                difference = f"{miss['error_a'] * 1e12:+.4g}"
                share = f"{abs(miss['error_a'] / miss['op_a']):.3%}"
            lines.append(f"| {miss['cell']} | {miss['corner']} | `{miss['key']}` | {miss['op_a'] * 1e12:.6g} | "
                         f"{difference} | {miss['bound_a'] * 1e12:.4g} | {share} |")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# EXTREMES

def extremes(results):
    rows = []
    for result in _results(results):
        kind = cells.kind_of(result["cell"])
        entries = {_state(kind, entry["levels"]): entry for entry in result["states"]}
        ok = [(state, float(entries[state]["leakage_pw"])) for state in kind.states()
              if state in entries and entries[state]["status"] == "ok"]
        row = {"cell": result["cell"], "corner": result["corner"], "states": len(ok),
               "worst_key": None, "worst_pw": None, "least_key": None, "least_pw": None,
               "ratio": None}
        if ok:
            # ties go to the first state in the cell table's order
            worst = least = ok[0]
            for state, value in ok[1:]:
                if value > worst[1]:
                    worst = (state, value)
                if value < least[1]:
                    least = (state, value)
            row.update(worst_key=worst[0].key, worst_pw=worst[1],
                       least_key=least[0].key, least_pw=least[1],
                       ratio=worst[1] / least[1] if least[1] > 0 else math.inf)
        rows.append(row)
    rows.sort(key=lambda row: (row["corner"], row["cell"]))
    return rows


def _entry(value, digits=5):
    if value is None:
        return "none"
    if isinstance(value, float):
        return "inf" if math.isinf(value) else f"{value:.{digits}g}"
    return f"`{value}`"


def write_extremes_report(rows, path):
    lines = ["<!-- generated by make check or make report (alder/checks.py) -->",
             "# Worst and least leakage states", "",
             "Highest and lowest leakage over the ok states of each cell and corner. "
             "Equal values go to the first state in the cell table's order.", "",
             "| Cell | Corner | Ok states | Worst state | Worst (pW) | Least state | Least (pW) | Ratio |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['cell']} | {row['corner']} | {row['states']} | "
                     f"{_entry(row['worst_key'])} | {_entry(row['worst_pw'])} | "
                     f"{_entry(row['least_key'])} | {_entry(row['least_pw'])} | "
                     f"{_entry(row['ratio'], 3)} |")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# COMMAND LINE

def _arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m alder.checks")
    commands = parser.add_subparsers(dest="check", required=True)
    command = commands.add_parser("readback", help="library values against the results")
    command.add_argument("--lib", required=True, help="e.g. build/lib/alder_seq_R_<corner>.lib")
    command.add_argument("--leakage-unit", required=True, help="header leakage_power_unit, e.g. 1pW")
    command.add_argument("results", nargs="+", help="result files or build/results/<corner>")
    command = commands.add_parser("convention", help="cell_leakage_power against the states")
    command.add_argument("--lib", required=True)
    command.add_argument("--leakage-unit", required=True)
    command.add_argument("--convention", required=True, choices=CONVENTIONS)
    command = commands.add_parser("coverage", help="when groups against the cell table")
    command.add_argument("--lib", required=True)
    command = commands.add_parser("extremes", help="worst and least state report")
    command.add_argument("--report", help="Markdown table to write")
    command.add_argument("results", nargs="+")
    return parser.parse_args(argv)


def _library_cell_count(lib_path):
    return len(_library_cells(read_library(lib_path)))


def main(argv=None):
    arguments = _arguments(sys.argv[1:] if argv is None else argv)
    check = arguments.check
    try:
        if check in ("readback", "extremes"):
            paths = result_paths(arguments.results)
            if not paths:
                raise ResultError("no result files found")
        if check == "readback":
            units = {"leakage_power_unit": arguments.leakage_unit}
            failures = readback(arguments.lib, paths, units)
            count = len(paths)
        elif check == "convention":
            units = {"leakage_power_unit": arguments.leakage_unit}
            failures = convention(arguments.lib, units, arguments.convention)
            count = _library_cell_count(arguments.lib)
        elif check == "coverage":
            failures = coverage(arguments.lib)
            count = _library_cell_count(arguments.lib)
        else:
            rows = extremes(paths)
            failures = [f"{row['cell']} at {row['corner']}: no ok state"
                        for row in rows if row["worst_key"] is None]
            count = len(rows)
            if arguments.report:
                write_extremes_report(rows, arguments.report)
            for row in rows:
                if row["worst_key"] is not None:
                    print(f"{row['cell']} {row['corner']}: worst {row['worst_key']} "
                          f"{row['worst_pw']:.6g} pW, least {row['least_key']} "
                          f"{row['least_pw']:.6g} pW, ratio {_entry(row['ratio'], 3)}")
    except (ResultError, LibraryError, ValueError, OSError) as error:
        print(f"{check}: cannot run: {error}")
        return 2
    for failure in failures:
        print(failure)
    print(f"{check}: {count} cells, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())


# POWER
# Input pin groups must cover every holding state for each edge of the pin,
# one group a state, and every written energy must be the measured one as
# the writer prints it. Energies are read in the library's own unit,
# capacitive_load_unit times voltage_unit squared.

POWER_TABLES = ("rise_power", "fall_power")
POWER_RELATIVE = 1e-5        # six printed digits
POWER_FLOOR_FJ = 1e-9
VOLTS = {"mV": 1e-3, "V": 1.0, "kV": 1e3}


def energy_unit_fj(library, lib_path):
    written = library.get_attributes("voltage_unit")
    if len(written) != 1:
        raise LibraryError(f"{lib_path}: voltage_unit missing")
    text = _text(written[0]).strip().strip('"')
    unit = text[1:].strip() if text.startswith("1") else None
    if unit not in VOLTS:
        raise LibraryError(f"{lib_path}: voltage_unit {text!r} is not 1mV, 1V or 1kV")
    return capacitance_unit_ff(library, lib_path) * VOLTS[unit] ** 2


def _input_power_groups(kind, cell_group, pin, failures, cell):
    """[(when levels, group)] of one input pin; a group without a readable when is a failure."""
    found = []
    for pin_group in cell_group.get_groups("pin"):
        if _text(pin_group.args[0]) != pin:
            continue
        others = [name for name in kind.when_pins if name != pin]
        for number, group in enumerate(pin_group.get_groups("internal_power")):
            whens = group.get_attributes("when")
            if not whens and not others:
                # the cell's only when pin: one group for every state
                found.append(({}, group))
                continue
            if len(whens) != 1:
                failures.append(f"{cell} pin {pin}: internal_power group {number} has no when")
                continue
            try:
                levels = cells.parse_when(_text(whens[0]))
            except ValueError as error:
                failures.append(f"{cell} pin {pin}: internal_power group {number}: {error}")
                continue
            if not set(levels) <= set(others):
                failures.append(f"{cell} pin {pin}: when {_text(whens[0])!r} names pins outside"
                                f" {', '.join(others)}")
                continue
            found.append((levels, group))
    return found


def pin_power_coverage(lib_path):
    """Failures where an edge of an input of a timed cell has a holding state with no group, or with two."""
    library = read_library(lib_path)
    failures = []
    for cell, cell_group in sorted(_library_cells(library).items()):
        try:
            kind = cells.kind_of(cell)
        except ValueError:
            failures.append(f"{cell}: not in the cell table")
            continue
        timed = any(pin.get_groups("timing") for pin in cell_group.get_groups("pin"))
        powered = any(pin.get_groups("internal_power") for pin in cell_group.get_groups("pin")
                      if _text(pin.args[0]) in kind.inputs)
        if not timed and not powered:
            continue
        for pin in kind.inputs:
            groups = _input_power_groups(kind, cell_group, pin, failures, cell)
            for edge, level, table in (("rise", 0, "rise_power"), ("fall", 1, "fall_power")):
                for state in kind.states():
                    levels = state.as_dict()
                    if levels[pin] != level:
                        continue
                    matching = [group for when, group in groups
                                if all(levels[name] == value for name, value in when.items())]
                    if not matching:
                        failures.append(f"{cell} pin {pin} {edge}: holding state {state.key} has no group")
                    elif len(matching) > 1:
                        failures.append(f"{cell} pin {pin} {edge}: holding state {state.key} is matched by"
                                        f" {len(matching)} groups")
                    elif len(matching[0].get_groups(table)) != 1:
                        failures.append(f"{cell} pin {pin} {edge}: the group of {state.key} holds"
                                        f" {len(matching[0].get_groups(table))} {table} tables")
    return failures


def _energies(table, scale):
    try:
        return table.get_array("values") * scale
    except Exception as error:
        raise ValueError(f"values cannot be read: {error}") from None


def _same_energies(written, measured):
    written = [float(value) for value in written.ravel()]
    measured = [float(value) for row in measured for value in (row if isinstance(row, list) else [row])]
    if len(written) != len(measured):
        return False
    return all(math.isclose(a, b, rel_tol=POWER_RELATIVE, abs_tol=POWER_FLOOR_FJ) for a, b in zip(written, measured))


def power_readback(lib_path, arcs_results, pin_results):
    """Failures where a written rise_power or fall_power differs from the measured energy.

    arcs_results and pin_results are validated result objects of the cells of
    this library that carry arcs."""
    library = read_library(lib_path)
    scale = energy_unit_fj(library, lib_path)
    library_cells = _library_cells(library)
    failures = []
    for arcs in arcs_results:
        cell = arcs["cell"]
        cell_group = library_cells.get(cell)
        if cell_group is None:
            failures.append(f"{cell}: not in {lib_path}")
            continue
        pins = {_text(pin.args[0]): pin for pin in cell_group.get_groups("pin")}
        for entry in arcs["arcs"]:
            if entry["status"] != "ok":
                continue
            name = f"{entry['related']}-{entry['output']}"
            pin = pins.get(entry["output"])
            groups = [] if pin is None else [
                group for group in pin.get_groups("internal_power")
                if " ".join(_text(value) for value in group.get_attributes("related_pin")) == entry["related"]]
            if len(groups) != 1:
                failures.append(f"{cell} {name}: {len(groups)} internal_power groups written, not 1")
                continue
            for table in POWER_TABLES:
                tables = groups[0].get_groups(table)
                try:
                    if len(tables) != 1:
                        raise ValueError(f"written {len(tables)} times")
                    same = _same_energies(_energies(tables[0], scale), entry["power"][table])
                except ValueError as error:
                    failures.append(f"{cell} {name} {table}: {error}")
                    continue
                if not same:
                    failures.append(f"{cell} {name} {table}: written energies differ from the measured ones")
    for result in pin_results:
        cell = result["cell"]
        cell_group = library_cells.get(cell)
        if cell_group is None:
            failures.append(f"{cell}: not in {lib_path}")
            continue
        kind = cells.kind_of(cell)
        for entry in result["pins"]:
            if entry["status"] != "ok":
                continue
            groups = _input_power_groups(kind, cell_group, entry["pin"], failures, cell)
            for row in entry["groups"]:
                matching = [group for when, group in groups if when == row["levels"]]
                if len(matching) != 1:
                    failures.append(f"{cell} pin {entry['pin']} {row['when']}: {len(matching)} groups written,"
                                    f" not 1")
                    continue
                for edge in ("rise", "fall"):
                    table = f"{edge}_power"
                    found = row[edge]
                    measured = found["energy_fj"] if found["status"] == "measured" else [0.0] * len(entry["index_1"])
                    tables = matching[0].get_groups(table)
                    try:
                        if len(tables) != 1:
                            raise ValueError(f"written {len(tables)} times")
                        same = _same_energies(_energies(tables[0], scale), measured)
                    except ValueError as error:
                        failures.append(f"{cell} pin {entry['pin']} {row['when']} {table}: {error}")
                        continue
                    if not same:
                        failures.append(f"{cell} pin {entry['pin']} {row['when']} {table}: written energies"
                                        f" differ from the measured ones")
    return failures
