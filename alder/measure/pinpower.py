from pathlib import Path

from alder import cells
from alder.measure import arcs, capacitance
from alder.measure.leakage import read_json, write_json

EDGES = ("rise", "fall")
STATUSES = ("measured", "carried", "unreachable")


class PinPowerError(arcs.ArcError):
    pass


# GROUPS
# One group a when over the pin's other when pins. Each edge of the pin is
# measured where it moves no output, carried where an output arc holds its
# energy, and unreachable where no holding state has the pin at the level
# the edge leaves.

def group_of(kind, state, pin):
    return cells.State(tuple((name, level) for name, level in state.levels if name != pin))


def carrying_arc(kind, state, pin):
    """The arc whose edge from state moves an output, or None where the pin's edge moves none."""
    levels = state.as_dict()
    after = kind.flipped(levels, pin)
    moved = [out for out in kind.outputs if kind.output_rule(levels, out) != kind.output_rule(after, out)]
    if not moved:
        return None
    for arc in kind.arcs:
        if arc.related != pin or arc.output not in moved:
            continue
        output_edge = "rise" if kind.output_rule(after, arc.output) else "fall"
        if any(edge.before == state for edge in kind.arc_edges(arc, output_edge)):
            return arc
    raise PinPowerError(f"{kind.name}: {pin} moves {' '.join(moved)} from {state.key}, and no arc of the cell"
                        f" table carries that edge")


def plan(kind, pin):
    """[(group state, {edge: (status, state or arc or None)})] in the kind's state order."""
    if pin not in kind.inputs:
        raise PinPowerError(f"{kind.name} has no input {pin}")
    if len(kind.outputs) != 1:
        raise PinPowerError(f"{kind.name}: pin power is measured on cells with one output")
    groups = {}
    for state in kind.states():
        group = group_of(kind, state, pin)
        edge = "fall" if state.as_dict()[pin] else "rise"
        arc = carrying_arc(kind, state, pin)
        slot = groups.setdefault(group, {})
        slot[edge] = ("carried", arc) if arc is not None else ("measured", state)
    result = []
    for group, slot in groups.items():
        for edge in EDGES:
            slot.setdefault(edge, ("unreachable", None))
        result.append((group, {edge: slot[edge] for edge in EDGES}))
    return result


def quiet_arc(kind, pin):
    # measure_lines reads the related pin and the output from an arc
    return cells.Arc(kind.outputs[0], pin, "combinational", "non_unate")


# ONE PIN

def measure_pin(cell, corner, pin, kit, index_1, load_ff, largest_ff, thresholds, netlist_dir="build/netlists",
                run_root="build/runs", template_root=None):
    """Every measured edge of one pin at every transition of index_1, one session, at one load."""
    corner = capacitance.corner_of(corner)
    kind = cells.kind_of(cell)
    index_1 = [float(value) for value in index_1]
    groups = plan(kind, pin)
    arc = quiet_arc(kind, pin)
    netlist, subckt = capacitance.netlist_copy(cell, netlist_dir)
    folder = Path(run_root) / corner.name / cell / f"pin_power_{pin.lower()}"
    entries = []
    for _, slot in groups:
        for edge, (status, state) in slot.items():
            if status != "measured":
                continue
            level = kind.output_rule(state.as_dict(), kind.outputs[0])
            for slew in index_1:
                entries.append(arcs.Measured(arcs.Point(slew, load_ff), arcs.QuietEdge(arc, state, edge, level)))
    spent = arcs.Spent()
    record = {"pin": pin, "index_1": index_1}
    try:
        values = arcs.run_entries(cell, corner, kind, arc, entries, "power", kit, subckt, netlist, folder,
                                  thresholds, largest_ff, spent, template_root=template_root) if entries else {}
    except arcs.ArcError as error:
        record.update(status="failed", reason=str(error), groups=None)
    else:
        by_edge = {}
        for entry, outcome in values.items():
            by_edge[(entry.edge.before, entry.edge.related_edge, entry.point.slew_ps)] = outcome
        written = []
        for group, slot in groups:
            row = {"when": group.when, "levels": group.as_dict()}
            for edge, (status, found) in slot.items():
                if status == "measured":
                    row[edge] = {"status": status, "from": found.key,
                                 "energy_fj": [by_edge[(found, edge, slew)]["energy_fj"] for slew in index_1],
                                 "energy_1ns_fj": [by_edge[(found, edge, slew)]["energy_1ns_fj"]
                                                   for slew in index_1]}
                elif status == "carried":
                    row[edge] = {"status": status, "arc": found.name}
                else:
                    row[edge] = {"status": status}
            written.append(row)
        record.update(status="ok", reason=None, groups=written)
    record["cpu_s"] = round(spent.cpu_s, 3)
    record["sessions"] = spent.sessions
    return record


# ONE CELL

def result_path(results_dir, corner, cell):
    return Path(results_dir) / capacitance.corner_of(corner).name / f"{cell}.power.json"


def assemble(cell, corner, load_ff, records):
    corner = capacitance.corner_of(corner)
    kind = cells.kind_of(cell)
    by_pin = {record["pin"]: record for record in records}
    return {"cell": cell, "corner": corner.name, "vdd": corner.vdd, "netlist": "sp", "load_ff": load_ff,
            "window_s": arcs.WINDOW_S, "early_s": arcs.EARLY_S, "energy_unit": "fJ",
            "pins": [by_pin[pin] for pin in kind.inputs],
            "cpu_s": round(sum(record["cpu_s"] for record in records), 3)}


def validate(result, source="pin power result"):
    """The result, or PinPowerError: every input once, and where ok, each edge of every group as plan gives it."""
    if not isinstance(result, dict):
        raise PinPowerError(f"{source}: not an object")
    for key in ("cell", "corner", "vdd", "pins", "energy_unit"):
        if key not in result:
            raise PinPowerError(f"{source}: no {key}")
    if result["energy_unit"] != "fJ":
        raise PinPowerError(f"{source}: energy unit {result['energy_unit']!r}, not fJ")
    try:
        kind = cells.kind_of(result["cell"])
    except ValueError as error:
        raise PinPowerError(f"{source}: {error}") from None
    pins = result["pins"]
    if not isinstance(pins, list) or [entry.get("pin") if isinstance(entry, dict) else None
                                      for entry in pins] != list(kind.inputs):
        raise PinPowerError(f"{source}: pins are not the inputs {' '.join(kind.inputs)} in order")
    for entry in pins:
        if entry.get("status") not in ("ok", "failed"):
            raise PinPowerError(f"{source}: pin {entry['pin']} has status {entry.get('status')!r}")
        if entry["status"] != "ok":
            continue
        index_1 = entry.get("index_1")
        if not isinstance(index_1, list) or not index_1:
            raise PinPowerError(f"{source}: pin {entry['pin']} has no index_1")
        expected = plan(kind, entry["pin"])
        groups = entry.get("groups")
        if not isinstance(groups, list) or len(groups) != len(expected):
            raise PinPowerError(f"{source}: pin {entry['pin']} holds {len(groups or [])} groups, the cell table"
                                f" gives {len(expected)}")
        for row, (group, slot) in zip(groups, expected):
            if not isinstance(row, dict) or row.get("levels") != group.as_dict():
                raise PinPowerError(f"{source}: pin {entry['pin']} group {row!r:.60} is not {group.key}")
            for edge, (status, _) in slot.items():
                found = row.get(edge)
                if not isinstance(found, dict) or found.get("status") != status:
                    raise PinPowerError(f"{source}: pin {entry['pin']} {group.key} {edge} is"
                                        f" {found!r:.60}, not {status}")
                if status == "measured":
                    for name in ("energy_fj", "energy_1ns_fj"):
                        values = found.get(name)
                        if not isinstance(values, list) or len(values) != len(index_1) or not all(
                                isinstance(value, (int, float)) and not isinstance(value, bool)
                                and value == value and abs(value) != float("inf") for value in values):
                            raise PinPowerError(f"{source}: pin {entry['pin']} {group.key} {edge} {name} is not"
                                                f" {len(index_1)} numbers")
    return result


def write_result(result, path):
    validate(result, str(path))
    write_json(result, path)


def load_result(path):
    return validate(read_json(path, PinPowerError), str(path))


# PENDING
# A pin that failed stands in signoff/pending as pin-power:<configuration>:<cell>/<pin>/<corner>

def row_key(cell, pin, corner_name):
    return f"{cell}/{pin}/{corner_name}"


def verdict(results, rows):
    """(failed, listed, stale) over every pin of the results."""
    left_out = {row_key(result["cell"], entry["pin"], result["corner"])
                for result in results for entry in result["pins"] if entry["status"] != "ok"}
    judged = {row_key(result["cell"], entry["pin"], result["corner"])
              for result in results for entry in result["pins"]}
    failed = sorted(key for key in left_out if key not in rows)
    listed = sorted(key for key in left_out if key in rows)
    stale = sorted(key for key in rows if key in judged and key not in left_out)
    return failed, listed, stale


# REPORT

def _first(found):
    if found["status"] == "measured":
        return f"{found['energy_fj'][0]:.4f}"
    return "arc" if found["status"] == "carried" else "none"


def write_report(results, path, command, commit, rows):
    if not results:
        raise PinPowerError("no pin power result to report")
    lines = [f"<!-- generated by {command} (alder/measure/pinpower.py) -->", "# Input pin internal power", "",
             f"Run: `{command}` at commit {commit}. Every input edge that moves no output was measured from each"
             f" holding state at the transitions of the cell's shipped table, at the output's lightest load, over"
             f" {arcs.WINDOW_S * 1e9:g} ns from the start of the ramp, less the leakage over that window. An edge"
             " that moves an output is carried by that output's arc and written as 0. The table gives the energy"
             " at the first transition in fJ, \"arc\" where the output arc carries the edge and \"none\" where no"
             " holding state makes it.", "",
             "| Cell | Corner | Pin | Group | Rise (fJ) | Fall (fJ) | Status |", "|---|---|---|---|---|---|---|"]
    for result in sorted(results, key=lambda result: (result["corner"], result["cell"])):
        for entry in result["pins"]:
            key = row_key(result["cell"], entry["pin"], result["corner"])
            if entry["status"] != "ok":
                status = f"{entry['status']}, {'listed' if key in rows else 'NOT LISTED'}"
                lines.append(f"| {result['cell']} | {result['corner']} | {entry['pin']} | all | | | {status} |")
                continue
            for row in entry["groups"]:
                lines.append(f"| {result['cell']} | {result['corner']} | {entry['pin']} | {row['when']} |"
                             f" {_first(row['rise'])} | {_first(row['fall'])} | ok |")
    lines += ["", "| Cell | Corner | Pin | CPU s | Sessions |", "|---|---|---|---|---|"]
    for result in sorted(results, key=lambda result: (result["corner"], result["cell"])):
        for entry in result["pins"]:
            lines.append(f"| {result['cell']} | {result['corner']} | {entry['pin']} | {entry['cpu_s']:.1f} |"
                         f" {entry['sessions']} |")
    failing = [(result, entry) for result in results for entry in result["pins"] if entry["status"] != "ok"]
    lines += ["", f"{len(failing)} of {sum(len(result['pins']) for result in results)} pins failed."]
    for result, entry in failing:
        lines.append(f"- {result['cell']} {entry['pin']} at {result['corner']}: {entry['reason']}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
