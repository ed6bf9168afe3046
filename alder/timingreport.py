import csv
import json
import math
import re
import statistics
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from alder import cells, timing  # noqa: E402
from alder.measure.leakage import read_json  # noqa: E402


class TimingReportError(ValueError):
    pass


# SIGN-OFF'S REFERENCE FILE
# models/reference.<corner>.csv in sign-off's out folder holds one row for
# each entry of our delay, slew and constraint tables that lies inside a kit
# table of the same arc. arc is related-output, with @when where the group
# has one, index is the entry's row and column in our table, and own_ps and
# kit_ps are the two values there.
COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
DELAY_TABLES = ("cell_rise", "cell_fall")
SLEW_TABLES = ("rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
QUANTITIES = {"delay": DELAY_TABLES, "slew": SLEW_TABLES}

# HISTOGRAM
# Ours over kit minus one, in percent, the outer bins open
BIN_EDGES = (-20.0, -10.0, -5.0, -2.0, 0.0, 2.0, 5.0, 10.0, 20.0)

STATUSES = ("ok", "missed", "failed")
UNSEEN_FIELDS = ("table", "slew_ps", "load_ff", "direct_ps", "interpolated_ps", "error_ps", "bound_ps")


# ARCS RESULTS

def arcs_path(results_dir, corner, cell):
    return Path(results_dir) / corner / f"{cell}.arcs.json"


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TimingReportError(f"{where}: {value!r} is not a number")
    return float(value)


def _unseen(row, where):
    if not isinstance(row, dict):
        raise TimingReportError(f"{where}: an unseen point is not a table")
    missing = [field for field in UNSEEN_FIELDS if field not in row]
    if missing:
        raise TimingReportError(f"{where}: an unseen point lacks {', '.join(missing)}")
    if row["table"] not in timing.TABLES:
        raise TimingReportError(f"{where}: unseen point of unknown table {row['table']!r}")
    checked = {"table": row["table"]}
    for field in UNSEEN_FIELDS[1:]:
        checked[field] = _number(row[field], f"{where} {row['table']} {field}")
    if checked["bound_ps"] <= 0:
        raise TimingReportError(f"{where}: unseen point with bound {checked['bound_ps']} ps")
    return checked


def read_arcs(path, cell, corner):
    """The arcs of one results file, each checked for the fields that the report reads."""
    data = read_json(path, TimingReportError)
    if not isinstance(data, dict) or not isinstance(data.get("arcs"), list):
        raise TimingReportError(f"{path}: no list of arcs")
    if (data.get("cell"), data.get("corner")) != (cell, corner):
        raise TimingReportError(f"{path}: holds {data.get('cell')} at {data.get('corner')}")
    arcs = []
    for number, arc in enumerate(data["arcs"], start=1):
        where = f"{path} arc {number}"
        if not isinstance(arc, dict):
            raise TimingReportError(f"{where}: not a table")
        missing = [field for field in ("output", "related", "timing_type", "status", "unseen", "splits")
                   if field not in arc]
        if missing:
            raise TimingReportError(f"{where}: lacks {', '.join(missing)}")
        if arc["status"] not in STATUSES:
            raise TimingReportError(f"{where}: status {arc['status']!r}")
        if not isinstance(arc["unseen"], list):
            raise TimingReportError(f"{where}: unseen is not a list")
        splits = arc["splits"]
        # a failed arc took no splits
        if splits is None and arc["status"] == "failed":
            pass
        elif not isinstance(splits, dict) or set(splits) != {"slew", "load"} or not all(
                isinstance(value, int) and not isinstance(value, bool) and value >= 0 for value in splits.values()):
            raise TimingReportError(f"{where}: splits {splits!r} is not a count for slew and load")
        arcs.append({"output": arc["output"], "related": arc["related"], "timing_type": arc["timing_type"],
                     "status": arc["status"], "reason": arc.get("reason"),
                     "unseen": [_unseen(row, where) for row in arc["unseen"]],
                     "splits": dict(splits) if splits is not None else None})
    return arcs


def unseen_rows(results_dir, names, corners):
    """Per cell, corner and arc of the cell table: the worst unseen point and the splits."""
    rows = []
    for corner in corners:
        for cell in names:
            path = arcs_path(results_dir, corner, cell)
            found = {(arc["related"], arc["output"], arc["timing_type"]): arc
                     for arc in read_arcs(path, cell, corner)}
            for arc in cells.kind_of(cell).arcs:
                entry = found.get((arc.related, arc.output, arc.timing_type))
                row = {"cell": cell, "corner": corner, "arc": arc.name, "timing_type": arc.timing_type}
                if entry is None:
                    rows.append(row | {"status": None, "reason": f"no entry in {path}", "points": 0, "worst": None,
                                       "splits": None})
                    continue
                points = {(point["slew_ps"], point["load_ff"]) for point in entry["unseen"]}
                rows.append(row | {"status": entry["status"], "reason": entry["reason"], "points": len(points),
                                   "worst": timing.worst(entry["unseen"]), "splits": entry["splits"]})
    return rows


# REFERENCE

def reference_path(signoff_folder, corner):
    return Path(signoff_folder) / "models" / f"reference.{corner}.csv"


def read_reference(path):
    """Delay and slew rows of sign-off's reference file, each with ours over kit minus one."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TimingReportError(f"{path}: {error.strerror or error}") from None
    except csv.Error as error:
        raise TimingReportError(f"{path}: not CSV: {error}") from None
    if not lines or lines[0] != COLUMNS:
        raise TimingReportError(f"{path}: columns {lines[0] if lines else None}, not {COLUMNS}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path} line {number}"
        if len(line) != len(COLUMNS):
            raise TimingReportError(f"{where}: {len(line)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, line))
        if row["table"] in CONSTRAINT_TABLES:
            continue
        if row["table"] not in DELAY_TABLES + SLEW_TABLES:
            raise TimingReportError(f"{where}: unknown table {row['table']!r}")
        name, _, when = row["arc"].partition("@")
        related, dash, output = name.partition("-")
        if not (related and dash and output):
            raise TimingReportError(f"{where}: arc {row['arc']!r} is not related-output")
        place = row["index"].split()
        if len(place) != 2 or not all(part.isdigit() for part in place):
            raise TimingReportError(f"{where}: index {row['index']!r} is not a row and a column")
        try:
            own, kit = float(row["own_ps"]), float(row["kit_ps"])
        except ValueError:
            raise TimingReportError(f"{where}: own_ps {row['own_ps']!r} or kit_ps {row['kit_ps']!r} "
                                    "is not a number") from None
        if not (math.isfinite(own) and math.isfinite(kit)) or kit == 0:
            raise TimingReportError(f"{where}: own_ps {own} and kit_ps {kit} give no ratio")
        try:
            cells.split_name(row["cell"])
        except ValueError as error:
            raise TimingReportError(f"{where}: {error}") from None
        rows.append({"cell": row["cell"], "arc": name, "when": when or None, "timing_type": row["timing_type"],
                     "table": row["table"], "index": tuple(int(part) for part in place), "own_ps": own,
                     "kit_ps": kit, "error": own / kit - 1.0,
                     "quantity": "delay" if row["table"] in DELAY_TABLES else "slew"})
    return rows


def median_magnitude(errors):
    errors = [abs(error) for error in errors]
    return statistics.median(errors) if errors else None


def kit_rows(signoff_folder, arc_rows, shipped):
    """Per cell, corner and arc: the median error of its delay and slew entries against the kit.

    Every shipped corner must have its reference file. A corner that the
    kit does not ship has no median."""
    read = {}
    rows = []
    for arc in arc_rows:
        corner = arc["corner"]
        row = {key: arc[key] for key in ("cell", "corner", "arc", "timing_type")}
        if corner not in shipped:
            rows.append(row | {"reason": "the kit ships no library at this corner"})
            continue
        if corner not in read:
            read[corner] = read_reference(reference_path(signoff_folder, corner))
        chosen = [entry for entry in read[corner] if (entry["cell"], entry["arc"], entry["timing_type"])
                  == (arc["cell"], arc["arc"], arc["timing_type"])]
        if not chosen:
            reason = "sign-off's reference file holds no entry of this arc"
            if arc["status"] not in (None, "ok"):
                reason += f" (the arc is {arc['status']})"
            rows.append(row | {"reason": reason})
            continue
        for quantity, tables in QUANTITIES.items():
            errors = [entry["error"] for entry in chosen if entry["table"] in tables]
            row[f"{quantity}_count"] = len(errors)
            row[f"{quantity}_median"] = median_magnitude(errors)
        rows.append(row | {"reason": None})
    return rows, read


# HISTOGRAMS

def bin_labels(edges=BIN_EDGES):
    labels = [f"below {edges[0]:g}%"]
    labels += [f"{low:g}% to {high:g}%" for low, high in zip(edges, edges[1:])]
    return labels + [f"{edges[-1]:g}% and above"]


def histogram(errors, edges=BIN_EDGES):
    """Counts of errors (fractions) in percent bins, low edge inside, high edge outside."""
    counts = [0] * (len(edges) + 1)
    for error in errors:
        value = 100.0 * error
        place = sum(1 for edge in edges if value >= edge)
        counts[place] += 1
    return counts


def flavour_errors(references, names):
    """{(flavour, quantity): errors} over every shipped corner read, for the cells named."""
    chosen = set(names)
    grouped = {}
    for corner_rows in references.values():
        for entry in corner_rows:
            if entry["cell"] in chosen:
                key = (cells.flavour_of(entry["cell"]), entry["quantity"])
                grouped.setdefault(key, []).append(entry["error"])
    return grouped


def plot_histograms(grouped, folder, stem):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for flavour in cells.FLAVOURS:
        if not any((flavour, quantity) in grouped for quantity in QUANTITIES):
            continue
        figure, axes = plt.subplots(1, 2, figsize=(9, 3.6))
        for axis, quantity in zip(axes, QUANTITIES):
            errors = [100.0 * error for error in grouped.get((flavour, quantity), [])]
            if errors:
                low = min(min(errors), BIN_EDGES[0]) - 2
                high = max(max(errors), BIN_EDGES[-1]) + 2
                axis.hist(errors, bins=[low, *BIN_EDGES, high], color="tab:blue", edgecolor="black", linewidth=0.4)
            axis.set_xlabel("ours / kit - 1 (%)")
            axis.set_ylabel("table entries")
            axis.set_title(f"{quantity}: {len(errors)} entries", fontsize=10)
        figure.suptitle(f"{flavour} against the kit's tables", fontsize=10)
        figure.tight_layout()
        path = folder / f"timing_{stem}_{flavour}.png"
        figure.savefig(path, dpi=110)
        plt.close(figure)
        written.append(path)
    return written


# ENERGY
# Sign-off's energy items simulate each pin's rise plus fall energy at one
# point of our tables and print both figures. We read them, as we read its
# reference files, and judge nothing here.

ENERGY_TEXT = re.compile(r"^rise_power plus fall_power from (\S+), when (.+), is ([-+\d.eE]+) fJ at slew "
                         r"([-+\d.eE]+) ps, load ([-+\d.eE]+) fF; in ngspice the supplies give ([-+\d.eE]+) fJ")


def energy_rows(signoff_folder, names):
    """Sign-off's energy items of the named cells; TimingReportError where report.json or an item cannot be read."""
    path = Path(signoff_folder) / "report.json"
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["arcs"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TimingReportError(f"{path}: no arcs items of sign-off to read ({error})") from None
    rows = []
    for item in items:
        name = item.get("name", "") if isinstance(item, dict) else ""
        parts = name.split("/")
        if len(parts) != 4 or parts[2] != "energy" or parts[0] not in names:
            continue
        match = ENERGY_TEXT.match(item.get("text", ""))
        if not match:
            raise TimingReportError(f"{path}: energy item {name} reads {item.get('text', '')[:120]!r}")
        ours, simulated = float(match.group(3)), float(match.group(6))
        rows.append({"cell": parts[0], "corner": parts[1], "pin": parts[3], "related": match.group(1),
                     "when": match.group(2), "ours_fj": ours, "signoff_fj": simulated,
                     "slew_ps": float(match.group(4)), "load_ff": float(match.group(5)),
                     "ratio": ours / simulated if simulated else None, "status": item.get("status")})
    return sorted(rows, key=lambda row: (row["cell"], row["corner"], row["pin"]))


def energy_lines(rows):
    if not rows:
        return ["Sign-off printed no energy item for these cells."]
    lines = ["| cell | corner | pin | from | when | at (ps, fF) | rise plus fall, ours (fJ) | sign-off's ngspice (fJ) |"
             " ours / sign-off | sign-off |", "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        ratio = "none" if row["ratio"] is None else f"{row['ratio']:.3f}"
        lines.append(f"| {row['cell']} | {row['corner']} | {row['pin']} | {row['related']} | {row['when']} |"
                     f" {row['slew_ps']:g}, {row['load_ff']:g} | {row['ours_fj']:.4g} | {row['signoff_fj']:.4g} |"
                     f" {ratio} | {row['status']} |")
    return lines


# REPORT

def _ps(value, digits=2):
    return "none" if value is None else f"{value:.{digits}f}"


def _percent(value):
    return "none" if value is None else f"{value:.1%}"


def unseen_lines(rows):
    lines = ["| cell | corner | arc | status | points | worst table | at (ps, fF) | ngspice (ps) | "
             "interpolated (ps) | error (ps) | error | bound (ps) | splits slew, load |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        worst, splits = row["worst"], row["splits"]
        split_text = "none" if splits is None else f"{splits['slew']}, {splits['load']}"
        if worst is None:
            lines.append(f"| {row['cell']} | {row['corner']} | {row['arc']} | {row['status'] or 'absent'} | "
                         f"{row['points']} | none | none | none | none | none | none | none | {split_text} |")
            continue
        error = worst["error_ps"] / worst["direct_ps"] if worst["direct_ps"] else None
        lines.append(f"| {row['cell']} | {row['corner']} | {row['arc']} | {row['status']} | {row['points']} | "
                     f"{worst['table']} | {worst['slew_ps']:.2f}, {worst['load_ff']:.3f} | "
                     f"{_ps(worst['direct_ps'])} | {_ps(worst['interpolated_ps'])} | {worst['error_ps']:+.2f} | "
                     f"{'none' if error is None else f'{error:+.1%}'} | {_ps(worst['bound_ps'])} | {split_text} |")
    return lines


def kit_lines(rows):
    lines = ["| cell | corner | arc | delay entries | median abs delay error | slew entries | "
             "median abs slew error |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        if row["reason"]:
            continue
        lines.append(f"| {row['cell']} | {row['corner']} | {row['arc']} | {row['delay_count']} | "
                     f"{_percent(row['delay_median'])} | {row['slew_count']} | {_percent(row['slew_median'])} |")
    return lines


def histogram_lines(grouped):
    present = [(flavour, quantity) for flavour in cells.FLAVOURS for quantity in QUANTITIES
               if (flavour, quantity) in grouped]
    if not present:
        return ["No entry of ours was compared with the kit."]
    counts = {key: histogram(grouped[key]) for key in present}
    lines = ["| ours / kit - 1 | " + " | ".join(f"{flavour} {quantity}" for flavour, quantity in present) + " |",
             "|---|" + "---|" * len(present)]
    for place, label in enumerate(bin_labels()):
        lines.append(f"| {label} | " + " | ".join(str(counts[key][place]) for key in present) + " |")
    lines.append("| entries | " + " | ".join(str(len(grouped[key])) for key in present) + " |")
    lines.append("| median abs error | " + " | ".join(_percent(median_magnitude(grouped[key])) for key in present)
                 + " |")
    return lines


def absent_lines(unseen, kit):
    notes = []
    for row in unseen:
        if row["worst"] is None:
            reason = row["reason"] or f"the arc is {row['status']} and holds no unseen point"
            notes.append(f"- {row['cell']} {row['arc']} at {row['corner']}: no unseen point, {reason}.")
    corners = {}
    for row in kit:
        if row["reason"] == "the kit ships no library at this corner":
            corners.setdefault(row["corner"], 0)
            corners[row["corner"]] += 1
        elif row["reason"]:
            notes.append(f"- {row['cell']} {row['arc']} at {row['corner']}: no median, {row['reason']}.")
    for corner, count in corners.items():
        notes.append(f"- {corner}: no median for its {count} arcs, the kit ships no library at this corner.")
    return notes or ["Every figure is present."]


def write_report(unseen, kit, grouped, target, command, commit, results_dir, signoff_folder, shipped, plots,
                 energy=None):
    lines = ["# Timing of the library", "",
             f"Written by `{command}` at commit {commit}.", "",
             f"The unseen points come from the arcs results in `{results_dir}`. For each cell, arc and corner we "
             "give the point that misses by most against its bound (5% or 2 ps, whichever is larger), recomputed "
             "from the file's unseen points, and the splits that the arc took in each axis.", "",
             "The medians against the kit come from sign-off's reference files "
             f"(`{signoff_folder}/models/reference.<corner>.csv`), which hold each entry of our tables that lies "
             "inside the kit's table of the same arc. Sign-off makes and judges that comparison, and we only read "
             "its figures. The error is ours over kit minus one, and the medians are of its magnitude. The arcs "
             "items of sign-off's `report.json`, its own simulation of our tables, are not read here. "
             f"Shipped corners read: {', '.join(shipped) or 'none'}.", "",
             "## Unseen points", ""] + unseen_lines(unseen)
    lines += ["", "## Against the kit", ""] + kit_lines(kit)
    lines += ["", "## Histograms", "",
              "Entries of every shipped corner together, per flavour. The outer bins are open and each bin holds "
              "its lower edge. "
              + (f"The plots are `{plots[0].parent}/timing_*.png` and are not committed." if plots else
                 "No plot was written."), ""]
    lines += histogram_lines(grouped)
    if energy is not None:
        lines += ["", "## Energy against sign-off", "",
                  "Each row is one of sign-off's energy items: the rise plus fall energy of one pin at the first"
                  " point of our table, read from our Liberty, beside the same figure from sign-off's own ngspice"
                  " run (from the supplies, less leakage and the load's C V squared). Sign-off passes a pin within a"
                  " factor of 1.35.", ""] + energy_lines(energy)
    lines += ["", "## Absent figures", ""] + absent_lines(unseen, kit)
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    return target
