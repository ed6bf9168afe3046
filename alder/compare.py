import csv
import gzip
import hashlib
import math
import os
import statistics
from dataclasses import asdict, dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from liberty.parser import parse_liberty  # noqa: E402

from alder import cells, checks, header as headermod  # noqa: E402
from alder.measure.leakage import read_json, write_json  # noqa: E402

# LIMITS
# The specification's bound at a shipped corner: the median of |ours / kit - 1|
# per flavour at tt_0p70v_25c, over at least 20 measured states
GATE_CORNER = "tt_0p70v_25c"
GATE_BOUND = 0.40
GATE_MIN_STATES = 20

# KIT FILES
# The sequential cells ship in SEQ, INVx1 and BUFx2 in INVBUF, NAND2xp5 in SIMPLE
KIT_GROUPS = ("SEQ", "INVBUF", "SIMPLE")
KIT_VTS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
CACHE_VERSION = 1


class CompareError(Exception):
    pass


def _read_bytes(path):
    path = Path(path)
    try:
        data = path.read_bytes()
        return gzip.decompress(data) if path.name.endswith(".gz") else data
    except (OSError, EOFError, gzip.BadGzipFile) as error:
        raise CompareError(f"{path}: cannot read: {error}") from None


def kit_file(group, flavour, process, flow_home):
    """The kit's Liberty of one group, flavour and process.

    Two dated files may ship for one library (SIMPLE RVT FF has two); they
    are taken only when their text is the same."""
    if flavour not in KIT_VTS:
        raise CompareError(f"no kit Liberty for flavour {flavour!r}")
    if not str(flow_home or "").strip():
        raise CompareError(f"FLOW_HOME is not set: set it to the folder that holds {headermod.NLDM_FOLDER}/")
    folder = Path(flow_home) / headermod.NLDM_FOLDER
    pattern = f"asap7sc7p5t_{group}_{KIT_VTS[flavour]}_{process.upper()}_nldm_*.lib"
    matches = sorted(folder.glob(pattern)) + sorted(folder.glob(pattern + ".gz"))
    if not matches:
        raise CompareError(f"{folder / pattern}: no such file")
    first = _read_bytes(matches[0])
    for other in matches[1:]:
        if _read_bytes(other) != first:
            raise CompareError(f"{matches[0]} and {other} differ, and both match {pattern}")
    return matches[0]


# KIT TABLES

def _parse_library(path):
    text = _read_bytes(path).decode("utf-8", errors="strict")
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise CompareError(f"{path}: Liberty parse failed: {error}") from None
    if library.group_name != "library":
        raise CompareError(f"{path}: top group is '{library.group_name}', not library")
    return library


def read_kit_library(path):
    """Shipped corner and each cell's VDD when groups in pW, or the reason a cell cannot be read."""
    path = Path(path)
    library = _parse_library(path)
    try:
        units = headermod._units(library)
        scale_pw = headermod.leakage_unit_scale(units.leakage_power_unit) / 1e-12
        corner = headermod._shipped_corner(library, path)
    except headermod.HeaderError as error:
        raise CompareError(f"{path}: {error}") from None
    table = {}
    for cell_group in library.get_groups("cell"):
        name = headermod._cell_name(cell_group)
        try:
            _, groups = headermod.leakage_groups(cell_group)
            table[name] = {"groups": [[when, value * scale_pw] for when, value in groups]}
        except headermod.HeaderError as error:
            # only a cell that we compare fails on it
            table[name] = {"error": str(error)}
    return {"version": CACHE_VERSION, "path": str(path), "corner": corner.name, "cells": table}


class KitTables:
    """The kit's leakage tables, parsed once a file and kept under cache by the file's SHA-256."""

    def __init__(self, flow_home, cache=None):
        self.flow_home = flow_home
        self.cache = Path(cache) if cache is not None else None
        self.files = {}
        self.loaded = {}

    def file(self, group, flavour, process):
        key = (group, flavour, process)
        if key not in self.files:
            self.files[key] = kit_file(group, flavour, process, self.flow_home)
        return self.files[key]

    def library(self, path):
        path = Path(path)
        if path in self.loaded:
            return self.loaded[path]
        digest = hashlib.sha256(_read_bytes(path)).hexdigest()
        entry = self.cache / f"{digest}.json" if self.cache is not None else None
        table = None
        if entry is not None and entry.is_file():
            try:
                table = read_json(entry, CompareError)
            except CompareError:
                table = None
            if not isinstance(table, dict) or table.get("version") != CACHE_VERSION or "cells" not in table:
                table = None
        if table is None:
            table = read_kit_library(path)
            if entry is not None:
                write_json(table, entry)
        table["path"] = str(path)
        self.loaded[path] = table
        return table

    def cell(self, cell, process):
        """(kit file, shipped corner name, [(when, pW), ...]) of one of our cells."""
        flavour = cells.flavour_of(cell)
        found = []
        for group in KIT_GROUPS:
            table = self.library(self.file(group, flavour, process))
            if cell in table["cells"]:
                found.append(table)
        if not found:
            raise CompareError(f"no kit Liberty of {KIT_VTS[flavour]} {process.upper()} holds {cell}")
        if len(found) > 1:
            raise CompareError(f"{cell} is in {found[0]['path']} and in {found[1]['path']}")
        table = found[0]
        entry = table["cells"][cell]
        if "error" in entry:
            raise CompareError(f"{table['path']}: {entry['error']}")
        return table["path"], table["corner"], [(when, value) for when, value in entry["groups"]]


# MATCHING

def our_minterm(kind, levels):
    """A state's levels with every output's level added, pins in lower case."""
    state = cells.State(tuple((pin, int(levels[pin])) for pin in kind.when_pins))
    full = {pin.lower(): level for pin, level in state.levels}
    for pin in kind.outputs:
        full.setdefault(pin.lower(), kind.output_level(state, pin))
    return full


def kit_minterm(when, where):
    try:
        levels = cells.parse_when(when)
    except ValueError as error:
        raise CompareError(f"{where}: {error}") from None
    lowered = {}
    for pin, level in levels.items():
        if pin.lower() in lowered:
            raise CompareError(f"{where}: pin {pin} twice in {when!r} without regard to case")
        lowered[pin.lower()] = level
    return lowered


def names_state(kind, kit_levels, full):
    """The kit's minterm fixes every pin of our state and agrees with it, outputs included."""
    needed = {pin.lower() for pin in kind.when_pins}
    return needed <= set(kit_levels) and all(full.get(pin) == level for pin, level in kit_levels.items())


@dataclass
class Row:
    cell: str
    flavour: str
    corner: str
    key: str
    status: str
    ours_pw: float | None
    input_pw: float | None
    kit_when: str | None
    kit_pw: float | None
    error: float | None
    error_with_inputs: float | None


@dataclass
class CellComparison:
    cell: str
    corner: str
    kit_path: str
    rows: list
    unmatched_kit: list


def compare_cell(result, groups, source):
    """Our states of one cell and corner against the kit's (when, pW) groups."""
    result = checks.validate_result(result, source)
    cell = result["cell"]
    kind = cells.kind_of(cell)
    where = f"{source} cell {cell}"
    minterms = [(state, our_minterm(kind, state["levels"])) for state in result["states"]]
    claimed = {}
    unmatched = []
    for when, value in groups:
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CompareError(f"{where}: kit value {value!r} for {when!r} is not a positive number")
        kit_levels = kit_minterm(when, where)
        found = [state for state, full in minterms if names_state(kind, kit_levels, full)]
        if not found:
            unmatched.append(when)
            continue
        key = found[0]["key"]
        if key in claimed:
            raise CompareError(f"{where}: {claimed[key][0]!r} and {when!r} both name state {key}")
        claimed[key] = (when, float(value))
    if not claimed:
        raise CompareError(f"{where}: no VDD when group of the kit names a state of ours")
    rows = []
    for state in result["states"]:
        when, kit_pw = claimed.get(state["key"], (None, None))
        ours = state["leakage_pw"] if state["status"] == "ok" else None
        inputs = state.get("input_pw") if state["status"] == "ok" else None
        if ours is not None and not isinstance(inputs, (int, float)):
            raise CompareError(f"{where}: state {state['key']} has no input power (rerun the leakage step)")
        error = ours / kit_pw - 1 if ours is not None and kit_pw is not None else None
        with_inputs = (ours + inputs) / kit_pw - 1 if error is not None else None
        rows.append(Row(cell, cells.flavour_of(cell), result["corner"], state["key"], state["status"], ours,
                        inputs, when, kit_pw, error, with_inputs))
    return CellComparison(cell, result["corner"], source, rows, unmatched)


# FIGURES

def measured(rows):
    return [row for row in rows if row.error is not None]


def median_magnitude(errors):
    values = list(errors)
    if not values:
        raise CompareError("no error to take a median of")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CompareError(f"error {value!r} is not a number")
    return statistics.median(abs(value) for value in values)


@dataclass
class Verdict:
    passed: bool
    median: float | None
    count: int
    reason: str


def gate(errors, bound=GATE_BOUND, minimum=GATE_MIN_STATES):
    errors = list(errors)
    if len(errors) < minimum:
        return Verdict(False, None, len(errors), f"{len(errors)} measured states, the gate needs {minimum}")
    median = median_magnitude(errors)
    if median > bound:
        return Verdict(False, median, len(errors), f"median magnitude {median:.2%} over {bound:.0%}")
    return Verdict(True, median, len(errors), f"median magnitude {median:.2%} within {bound:.0%}")


def worst(rows):
    """The measured row of largest |error|; equal magnitudes go to the first listed."""
    best = None
    for row in measured(rows):
        if best is None or abs(row.error) > abs(best.error):
            best = row
    return best


def spread(rows):
    """Largest ratio of ours over kit within the rows, over the least."""
    ratios = [1 + row.error for row in measured(rows)]
    if not ratios:
        return None
    if min(ratios) <= 0:
        raise CompareError("a ratio of ours over kit is not positive")
    return max(ratios) / min(ratios)


def percentile_magnitude(rows, share):
    values = sorted(abs(row.error) for row in measured(rows))
    if not values:
        return None
    # nearest rank
    rank = max(1, math.ceil(share * len(values)))
    return values[rank - 1]


def flavour_verdicts(rows, corner=GATE_CORNER):
    """Gate verdict of each flavour that has rows at the gate corner."""
    verdicts = {}
    for flavour in cells.FLAVOURS:
        chosen = [row.error for row in measured(rows) if row.flavour == flavour and row.corner == corner]
        present = any(row.flavour == flavour and row.corner == corner for row in rows)
        if present:
            verdicts[flavour] = gate(chosen)
    return verdicts


# RUN

def compare_results(names, corners, results_dir, tables):
    """Comparisons at every corner that the kit ships, and the corners it does not."""
    comparisons, not_shipped = [], []
    for corner in corners:
        shipped = {}
        for name in names:
            path, kit_corner, groups = tables.cell(name, corner.process)
            shipped[name] = (path, kit_corner, groups)
        at_corner = {name for name, (_, kit_corner, _) in shipped.items() if kit_corner == corner.name}
        if not at_corner:
            not_shipped.append(corner.name)
            continue
        if len(at_corner) != len(names):
            others = sorted(set(names) - at_corner)
            raise CompareError(f"{corner.name}: the kit ships {', '.join(others)} at another corner")
        for name in names:
            path, _, groups = shipped[name]
            source = Path(results_dir) / corner.name / f"{name}.json"
            result = read_json(source, CompareError)
            try:
                comparison = compare_cell(result, groups, str(path))
            except checks.ResultError as error:
                raise CompareError(str(error)) from None
            if result["corner"] != corner.name or result["cell"] != name:
                raise CompareError(f"{source}: holds {result['cell']} at {result['corner']}")
            comparisons.append(comparison)
    return comparisons, not_shipped


def gate_misses(names, corners, results_dir, tables):
    """Flavours whose median at the gate corner misses, with their verdicts. The gate corner must be there."""
    chosen = [corner for corner in corners if corner.name == GATE_CORNER]
    if not chosen:
        raise CompareError(f"the kit gate needs {GATE_CORNER} among the corners")
    comparisons, not_shipped = compare_results(names, chosen, results_dir, tables)
    if not_shipped:
        raise CompareError(f"the kit ships no library at {GATE_CORNER}")
    rows = [row for comparison in comparisons for row in comparison.rows]
    verdicts = flavour_verdicts(rows)
    return {flavour: verdict for flavour, verdict in verdicts.items() if not verdict.passed}, verdicts


# OUTPUT

def write_csv(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fields = list(Row.__dataclass_fields__)
    temporary = path.with_suffix(".tmp")
    with open(temporary, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: ("" if value is None else value) for key, value in asdict(row).items()})
    os.replace(temporary, path)
    return path


def plot_histograms(rows, folder):
    """One histogram of the state errors per flavour and corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    groups = sorted({(row.flavour, row.corner) for row in measured(rows)})
    for flavour, corner in groups:
        errors = [100 * row.error for row in measured(rows) if row.flavour == flavour and row.corner == corner]
        median = 100 * median_magnitude(error / 100 for error in errors)
        figure, axes = plt.subplots(figsize=(6, 3.6))
        low = min(min(errors), -100 * GATE_BOUND) - 5
        high = max(max(errors), 100 * GATE_BOUND) + 5
        axes.hist(errors, bins=40, range=(low, high), color="tab:blue", edgecolor="black", linewidth=0.4)
        for bound in (-100 * GATE_BOUND, 100 * GATE_BOUND):
            axes.axvline(bound, color="tab:red", linestyle="--", linewidth=1)
        axes.axvline(statistics.median(errors), color="black", linewidth=1)
        axes.set_xlabel("ours / kit - 1 (%)")
        axes.set_ylabel("states")
        axes.set_title(f"{flavour} at {corner}: {len(errors)} states, median |error| {median:.1f}%", fontsize=10)
        figure.tight_layout()
        path = folder / f"compare_{flavour}_{corner}.png"
        figure.savefig(path, dpi=110)
        plt.close(figure)
        written.append(path)
    return written


def _percent(value, signed=True):
    if value is None:
        return "none"
    return f"{value:+.1%}" if signed else f"{value:.1%}"


def cell_lines(comparisons):
    lines = ["| cell | corner | states compared | median error | 90th percentile of abs error | "
             "spread ours/kit | worst state | worst error |",
             "|---|---|---|---|---|---|---|---|"]
    for comparison in comparisons:
        rows = measured(comparison.rows)
        if not rows:
            lines.append(f"| {comparison.cell} | {comparison.corner} | 0 | none | none | none | none | none |")
            continue
        median = statistics.median(row.error for row in rows)
        top = worst(rows)
        lines.append(f"| {comparison.cell} | {comparison.corner} | {len(rows)} | {_percent(median)} | "
                     f"{_percent(percentile_magnitude(rows, 0.9), False)} | {spread(rows):.3f} | "
                     f"{top.key} | {_percent(top.error)} |")
    return lines


def flavour_lines(rows):
    lines = ["| flavour | corner | states | median abs error | with input power | median input power (pW) | "
             "result |", "|---|---|---|---|---|---|---|"]
    # the gate corner first, then the others in the configuration's order
    order = list(dict.fromkeys(row.corner for row in rows))
    order.sort(key=lambda corner: corner != GATE_CORNER)
    for corner in order:
        for flavour in cells.FLAVOURS:
            chosen = [row for row in measured(rows) if row.flavour == flavour and row.corner == corner]
            if not any(row.flavour == flavour and row.corner == corner for row in rows):
                continue
            if corner == GATE_CORNER:
                verdict = gate([row.error for row in chosen])
                result = ("pass" if verdict.passed else "FAIL") + f": {verdict.reason}"
            else:
                result = "reported"
            if chosen:
                plain = _percent(median_magnitude(row.error for row in chosen), False)
                inputs = _percent(median_magnitude(row.error_with_inputs for row in chosen), False)
                power = f"{statistics.median(row.input_pw for row in chosen):.3g}"
            else:
                plain = inputs = power = "none"
            lines.append(f"| {flavour} | {corner} | {len(chosen)} | {plain} | {inputs} | {power} | {result} |")
    return lines


def write_report(comparisons, not_shipped, target, run, commit, csv_path, plot_folder):
    rows = [row for comparison in comparisons for row in comparison.rows]
    lines = ["# Leakage against the kit's tables", "",
             f"Written by `{run}` at commit {commit}. Each measured state is matched with the "
             "kit's VDD `leakage_power` group whose `when` names the same minterm, parsed and matched by pin "
             "name without regard to case, and the error is ours over kit minus one. The gate is the median "
             f"of the error's magnitude per flavour at {GATE_CORNER}, over at least {GATE_MIN_STATES} measured "
             f"states, within {GATE_BOUND:.0%}. The medians at the other shipped corners are reported figures.", "",
             "The input power is V times I of the input sources held high, measured in the same runs and not "
             "added to our Liberty value. The column with input power takes ours plus it over kit.", "",
             f"`{csv_path}` holds every state and `{plot_folder}/compare_*.png` the histograms. "
             "Neither is committed.", "",
             "## Flavours", ""] + flavour_lines(rows) + ["", "## Cells", ""] + cell_lines(comparisons)
    lines += ["", "## Not compared", ""]
    notes = []
    for comparison in comparisons:
        for row in comparison.rows:
            if row.kit_pw is None:
                notes.append(f"- {row.cell} at {row.corner}: state {row.key} has no kit group.")
            elif row.error is None:
                notes.append(f"- {row.cell} at {row.corner}: state {row.key} is not measured ({row.status}).")
        for when in comparison.unmatched_kit:
            notes.append(f"- {comparison.cell} at {comparison.corner}: kit group `{when}` names no state of ours.")
    for corner in not_shipped:
        notes.append(f"- {corner}: the kit ships no library at this corner.")
    lines += notes or ["Every state was compared."]
    lines += ["", "## Kit files", "", "| corner | file | cells |", "|---|---|---|"]
    files = {}
    for comparison in comparisons:
        files.setdefault((comparison.corner, Path(comparison.kit_path).name), []).append(comparison.cell)
    lines += [f"| {corner} | {name} | {len(members)} |" for (corner, name), members in files.items()]
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    return target
