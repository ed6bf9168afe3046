import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from liberty.parser import parse_liberty

from alder import cells, timing

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "dcalc.tcl"

# LIMITS
# OpenSTA keeps table values in single precision (a step of 0.00025 ps at
# 2 ns) and prints the six decimals we ask for. A factor of 2 or a transposed
# table moves a value by picoseconds.
BOUND_PS = 0.001
DIGITS = 6
STA_SECONDS = 120
# The axis values that OpenSTA prints back, against the point we set
AXIS_TOLERANCE = 1e-5

TIME_UNIT = "1ps"
LOAD_UNIT = (1.0, "ff")
VARIABLES = ("input_net_transition", "total_output_net_capacitance")
EDGE_SIGNS = {"^": "rise", "v": "fall"}


class DcalcError(ValueError):
    pass


# POINTS
# The geometric centre of the middle interval in both axes, and of the last
# slew interval with the first load interval. Where both axes step by the same
# ratio (the kit's grids double in both), a diagonal interval's centre gives
# both axes the same weight, so a transposed table reads the same there. The
# second point sees it.

def points(index_1, index_2):
    intervals = {"middle": timing.ci_intervals(index_1, index_2)[-1], "across": (len(index_1) - 2, 0)}
    chosen = {}
    for name, interval in intervals.items():
        if interval not in chosen.values():
            chosen[name] = interval
    return {name: timing.interval_point(index_1, index_2, interval) for name, interval in chosen.items()}


# LIBERTY

def _text(value):
    return str(getattr(value, "value", value)).strip().strip('"')


def read_cell(liberty_path, cell):
    """The library group and the cell group of one cell's Liberty file."""
    path = Path(liberty_path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DcalcError(f"{path}: {error.strerror or error}") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise DcalcError(f"{path}: does not parse: {error}") from None
    time_unit = _text(library.get_attribute("time_unit"))
    load_unit = library.get_attribute("capacitive_load_unit")
    if time_unit != TIME_UNIT:
        raise DcalcError(f"{path}: time_unit is {time_unit!r}, not {TIME_UNIT!r}")
    try:
        load = (float(load_unit[0]), str(load_unit[1]).lower())
    except (TypeError, IndexError, ValueError):
        load = None
    if load != LOAD_UNIT:
        raise DcalcError(f"{path}: capacitive_load_unit is {load_unit!r}, not (1,ff)")
    found = [group for group in library.get_groups("cell") if _text(group.args[0]) == cell]
    if len(found) != 1:
        raise DcalcError(f"{path}: {len(found)} cell groups named {cell}")
    return library, found[0]


def _templates(library):
    return {_text(group.args[0]): group for group in library.get_groups("lu_table_template")}


def _array(group, key, where):
    try:
        return group.get_array(key)
    except Exception as error:
        raise DcalcError(f"{where}: {key} not read: {error}") from None


def read_table(library, group, where):
    """(index_1, index_2, values) of one table, the index from its template where the table has none."""
    templates = _templates(library)
    name = _text(group.args[0]) if group.args else ""
    template = templates.get(name)
    if template is None:
        raise DcalcError(f"{where}: template {name!r} is not in the library")
    variables = tuple(_text(template.get_attribute(f"variable_{number}")) for number in (1, 2))
    if variables != VARIABLES:
        raise DcalcError(f"{where}: template {name} has variables {variables}, not {VARIABLES}")
    indices = []
    for key in ("index_1", "index_2"):
        source = group if group.get_attribute(key) is not None else template
        if source.get_attribute(key) is None:
            raise DcalcError(f"{where}: no {key} in the table or its template")
        array = _array(source, key, where)
        if array.shape[0] != 1:
            raise DcalcError(f"{where}: {key} has {array.shape[0]} rows")
        indices.append([float(value) for value in array[0]])
    values = _array(group, "values", where)
    try:
        return timing.check_table(indices[0], indices[1], values.tolist(), where)
    except timing.TimingError as error:
        raise DcalcError(str(error)) from None


def related_edges(timing_type, timing_sense, output_edge):
    """Edges of the related pin that an arc's table serves for one output edge."""
    if timing_type == "rising_edge":
        return ("rise",)
    if timing_type == "falling_edge":
        return ("fall",)
    other = "fall" if output_edge == "rise" else "rise"
    return {"positive_unate": (output_edge,), "negative_unate": (other,),
            "non_unate": ("rise", "fall")}.get(timing_sense, ())


def expected(library, cell_group, cell, arc, point, where):
    """Our reading at one point: one entry per timing group, related edge and output edge."""
    pins = {_text(group.args[0]): group for group in cell_group.get_groups("pin")}
    if arc.output not in pins:
        raise DcalcError(f"{where}: no pin {arc.output}")
    groups = [group for group in pins[arc.output].get_groups("timing")
              if arc.related in _text(group.get_attribute("related_pin", "")).split()]
    if not groups:
        raise DcalcError(f"{where}: no timing group of {arc.name}")
    entries = []
    for number, group in enumerate(groups, start=1):
        timing_type = _text(group.get_attribute("timing_type", "combinational"))
        timing_sense = _text(group.get_attribute("timing_sense", "non_unate"))
        if timing_type != arc.timing_type:
            raise DcalcError(f"{where}: timing group {number} of {arc.name} is {timing_type}, "
                             f"the cell table says {arc.timing_type}")
        for output_edge, (delay_name, slew_name) in timing.EDGE_TABLES.items():
            delays, slews = group.get_groups(delay_name), group.get_groups(slew_name)
            if not delays and not slews:
                continue
            if len(delays) != 1 or len(slews) != 1:
                raise DcalcError(f"{where}: timing group {number} of {arc.name} holds {len(delays)} {delay_name} "
                                 f"and {len(slews)} {slew_name}")
            values = {}
            for name, table in ((delay_name, delays[0]), (slew_name, slews[0])):
                index_1, index_2, array = read_table(library, table, f"{where} {arc.name} {name}")
                try:
                    values[name] = timing.interpolate(index_1, index_2, array, [point], name)[0]
                except timing.TimingError as error:
                    raise DcalcError(f"{where} {arc.name}: {error}") from None
            for related_edge in related_edges(timing_type, timing_sense, output_edge):
                entries.append({"related_edge": related_edge, "output_edge": output_edge,
                                "delay_table": delay_name, "slew_table": slew_name,
                                "delay": values[delay_name], "slew": values[slew_name]})
    if not entries:
        raise DcalcError(f"{where}: the timing groups of {arc.name} hold no delay table")
    return entries


def arc_point_index(library, cell_group, arc, where):
    """The index of the arc's first delay table, from which its points are taken."""
    pins = {_text(group.args[0]): group for group in cell_group.get_groups("pin")}
    for group in pins.get(arc.output).get_groups("timing") if arc.output in pins else ():
        if arc.related not in _text(group.get_attribute("related_pin", "")).split():
            continue
        for name in timing.TABLES:
            tables = group.get_groups(name)
            if tables:
                index_1, index_2, _ = read_table(library, tables[0], f"{where} {arc.name} {name}")
                return index_1, index_2
    raise DcalcError(f"{where}: no table of {arc.name}")


# OPENSTA RUN

def write_netlist(cell, instances, path):
    """One instance a point, each pin on a port of its own."""
    kind = cells.kind_of(cell)
    ports, lines = [], []
    for instance in instances:
        connections = []
        for pin in kind.inputs + kind.outputs:
            ports.append((("input" if pin in kind.inputs else "output"), f"{instance}_{pin}"))
            connections.append(f".{pin}({instance}_{pin})")
        lines.append(f"  {cell} {instance} ({', '.join(connections)});")
    text = [f"module dcalc ({', '.join(name for _, name in ports)});"]
    text += [f"  {direction} {name};" for direction, name in ports]
    text += lines + ["endmodule", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))
    return path


def write_points(runs, path):
    lines = [f"{run['instance']} {run['arc'].related} {run['arc'].output} {run['slew']!r} {run['load']!r}"
             for run in runs]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def run_sta(liberty_path, netlist_path, points_path, folder):
    if shutil.which("sta") is None:
        raise DcalcError("sta is not on PATH")
    for path in (liberty_path, netlist_path, points_path, SCRIPT):
        if not Path(path).is_file():
            raise DcalcError(f"{path}: no such file")
    folder = Path(folder)
    environment = dict(os.environ, ALDER_LIBERTY=str(Path(liberty_path).resolve()),
                       ALDER_NETLIST=str(Path(netlist_path).resolve()), ALDER_TOP="dcalc",
                       ALDER_POINTS=str(Path(points_path).resolve()), ALDER_DIGITS=str(DIGITS))
    command = ["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)]
    try:
        completed = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                   capture_output=True, text=True, timeout=STA_SECONDS)
    except subprocess.TimeoutExpired:
        raise DcalcError(f"sta did not finish in {STA_SECONDS} s in {folder}") from None
    text = completed.stdout + completed.stderr
    (folder / "sta.log").write_text(text)
    if completed.returncode != 0:
        last = [line for line in text.splitlines() if line.strip()][-3:]
        raise DcalcError(f"sta exit {completed.returncode} in {folder}: {' | '.join(last)}")
    return text


# OPENSTA OUTPUT

_FLOAT = r"[-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?"
_BEGIN = re.compile(r"^alder dcalc begin (\S+)$")
_END = re.compile(r"^alder dcalc end (\S+)$")
_EDGE = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
_HEADING = re.compile(r"^(Library|Cell|Arc sense|Arc type): (.+)$")
_CONDITIONS = re.compile(rf"^P = {_FLOAT} V = {_FLOAT} T = {_FLOAT}$")
_AXIS = re.compile(rf"^(?:-+|\|)\s+(\w+) = ({_FLOAT})$")
_AXIS_VALUES = re.compile(rf"^\|(?:\s+{_FLOAT})+$")
_RULE = re.compile(r"^v\s+-+$")
_ROW = re.compile(rf"^{_FLOAT} \|(?:\s+{_FLOAT})+$")
_VALUE = re.compile(rf"^(Table value|PVT scale factor|Delay|Slew|Driver waveform slew) = ({_FLOAT})$")
_SEPARATOR = re.compile(r"^\.+$")


def _blocks(lines, instance):
    """The edges that report_dcalc printed for one instance."""
    blocks, block, cell = [], None, None
    for line in lines:
        heading = _HEADING.match(line)
        if heading:
            if heading.group(1) == "Cell":
                cell = heading.group(2).strip()
            continue
        if not line.strip() or _SEPARATOR.match(line) or _CONDITIONS.match(line):
            continue
        edge = _EDGE.match(line)
        if edge:
            block = {"related": edge.group(1).split("/")[-1], "related_edge": EDGE_SIGNS[edge.group(2)],
                     "output": edge.group(3).split("/")[-1], "output_edge": EDGE_SIGNS[edge.group(4)],
                     "delay": None, "slew": None, "axes": [], "scale": [], "cell": cell}
            blocks.append(block)
            continue
        if block is None:
            raise DcalcError(f"OpenSTA line before any edge of {instance}: {line!r}")
        axis = _AXIS.match(line)
        if axis:
            block["axes"].append((axis.group(1), float(axis.group(2))))
            continue
        if _AXIS_VALUES.match(line) or _RULE.match(line) or _ROW.match(line):
            continue
        value = _VALUE.match(line)
        if not value:
            raise DcalcError(f"OpenSTA line not read in the report of {instance}: {line!r}")
        name, number = value.group(1), float(value.group(2))
        if name == "PVT scale factor":
            block["scale"].append(number)
        elif name in ("Delay", "Slew"):
            key = name.lower()
            if block[key] is not None:
                raise DcalcError(f"OpenSTA gives two {name} values for {instance}: {line!r}")
            block[key] = number
    return blocks


def parse_report(text, instances):
    """{instance: [edge blocks]} from the output of sta/dcalc.tcl."""
    lines = [line.rstrip() for line in text.splitlines()]
    problems = [line.strip() for line in lines if re.match(r"^\s*(Error|Warning)\b", line)]
    if problems:
        raise DcalcError(f"OpenSTA: {problems[0]}")
    sections, current, outside = {}, None, []
    for line in lines:
        begin, end = _BEGIN.match(line), _END.match(line)
        if begin:
            if current is not None:
                raise DcalcError(f"OpenSTA output: {begin.group(1)} begins inside {current}")
            current = begin.group(1)
            if current in sections:
                raise DcalcError(f"OpenSTA output: {current} reported twice")
            sections[current] = []
        elif end:
            if end.group(1) != current:
                raise DcalcError(f"OpenSTA output: {end.group(1)} ends where {current} is open")
            current = None
        elif current is not None:
            sections[current].append(line)
        elif line.strip():
            outside.append(line)
    if current is not None:
        raise DcalcError(f"OpenSTA output: the report of {current} does not end")
    if outside:
        raise DcalcError(f"OpenSTA line not read: {outside[0]!r}")
    missing = [instance for instance in instances if instance not in sections]
    if missing:
        raise DcalcError(f"OpenSTA output has no report of {', '.join(missing)}")
    parsed = {}
    for instance in instances:
        blocks = _blocks(sections[instance], instance)
        if not blocks:
            raise DcalcError(f"OpenSTA reports no edge of {instance}")
        for block in blocks:
            for key in ("delay", "slew"):
                if block[key] is None:
                    raise DcalcError(f"OpenSTA gives no {key} for {instance} {block['related']} "
                                     f"{block['related_edge']} to {block['output']} {block['output_edge']}")
            if any(scale != 1.0 for scale in block["scale"]):
                raise DcalcError(f"OpenSTA scales the tables of {instance} by {block['scale']}, no derating expected")
        parsed[instance] = blocks
    return parsed


# COMPARISON

def _check_axes(block, run, where):
    wanted = {VARIABLES[0]: run["slew"], VARIABLES[1]: run["load"]}
    if not block["axes"]:
        raise DcalcError(f"{where}: OpenSTA printed no table axes")
    for name, value in block["axes"]:
        if name not in wanted:
            raise DcalcError(f"{where}: OpenSTA reads the table over {name}")
        if abs(value - wanted[name]) > AXIS_TOLERANCE * max(abs(wanted[name]), 1.0):
            raise DcalcError(f"{where}: OpenSTA reads {name} = {value:g}, the point sets {wanted[name]:g}")


def compare_run(run, blocks, cell, corner):
    """Rows of one instance: our entries against OpenSTA's edges, paired within each edge pair."""
    arc = run["arc"]
    where = f"{corner} {cell} {arc.name} at {run['name']}"
    for block in blocks:
        if (block["related"], block["output"]) != (arc.related, arc.output):
            raise DcalcError(f"{where}: OpenSTA reports {block['related']} to {block['output']}")
        if block["cell"] not in (None, cell):
            raise DcalcError(f"{where}: OpenSTA reports cell {block['cell']}")
        _check_axes(block, run, where)
    rows = []
    keys = sorted({(entry["related_edge"], entry["output_edge"]) for entry in run["entries"]}
                  | {(block["related_edge"], block["output_edge"]) for block in blocks})
    for related_edge, output_edge in keys:
        ours = sorted((entry for entry in run["entries"]
                       if (entry["related_edge"], entry["output_edge"]) == (related_edge, output_edge)),
                      key=lambda entry: (entry["delay"], entry["slew"]))
        theirs = sorted((block for block in blocks
                         if (block["related_edge"], block["output_edge"]) == (related_edge, output_edge)),
                        key=lambda block: (block["delay"], block["slew"]))
        edge = f"{arc.related} {related_edge} to {arc.output} {output_edge}"
        if len(ours) != len(theirs):
            raise DcalcError(f"{where}: {edge}: {len(ours)} timing groups of ours, {len(theirs)} in OpenSTA's report")
        for entry, block in zip(ours, theirs):
            for table, value, other in ((entry["delay_table"], entry["delay"], block["delay"]),
                                        (entry["slew_table"], entry["slew"], block["slew"])):
                difference = other - value
                rows.append({"cell": cell, "corner": corner, "arc": arc.name, "timing_type": arc.timing_type,
                             "edge": edge, "table": table, "point": run["name"], "slew_ps": run["slew"],
                             "load_ff": run["load"], "ours_ps": value, "sta_ps": other,
                             "difference_ps": difference,
                             "passes": math.isfinite(difference) and abs(difference) <= BOUND_PS})
    return rows


def check_cell(cell, corner, liberty_path, folder, sta_liberty=None, left_out=()):
    """Rows of every arc of one cell at its points, but those named in left_out.

    OpenSTA reads sta_liberty where it is given."""
    kind = cells.kind_of(cell)
    if not kind.arcs:
        raise DcalcError(f"{cell}: the cell table lists no arc")
    where = f"{corner} {cell}"
    library, cell_group = read_cell(liberty_path, cell)
    runs = []
    for arc in kind.arcs:
        if arc.name in left_out:
            continue
        index_1, index_2 = arc_point_index(library, cell_group, arc, where)
        for name, (slew, load) in points(index_1, index_2).items():
            runs.append({"instance": f"u{len(runs) + 1}", "arc": arc, "name": name, "slew": slew, "load": load,
                         "entries": expected(library, cell_group, cell, arc, (slew, load), where)})
    if not runs:
        return []
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = write_netlist(cell, [run["instance"] for run in runs], folder / f"{cell}.v")
    point_file = write_points(runs, folder / "points.txt")
    text = run_sta(sta_liberty or liberty_path, netlist, point_file, folder)
    parsed = parse_report(text, [run["instance"] for run in runs])
    rows = []
    for run in runs:
        rows += compare_run(run, parsed[run["instance"]], cell, corner)
    return rows


# REPORT

def summary(rows):
    """(cell, corner): rows, largest difference, misses."""
    table = {}
    for row in rows:
        entry = table.setdefault((row["cell"], row["corner"]), {"rows": 0, "largest": 0.0, "misses": 0,
                                                                 "arcs": set()})
        entry["rows"] += 1
        entry["arcs"].add(row["arc"])
        entry["largest"] = max(entry["largest"], abs(row["difference_ps"]))
        entry["misses"] += not row["passes"]
    return table


def write_report(rows, problems, target, command, commit, notes=()):
    lines = ["# OpenSTA's report_dcalc against our interpolation", "",
             f"Written by `{command}` at commit {commit}. For every arc of a cell with arcs, OpenSTA reads the "
             "cell's own Liberty file and a netlist of one instance a point, with `set_input_transition` on the "
             "related input and `set_load` on the output, and `report_dcalc` gives the delay and the output slew "
             "of each output edge. We interpolate the same tables of the same file linearly in both index values "
             "and compare.", "",
             "Each arc is read at two points: the geometric centre of the middle interval in both axes, and of "
             "the last slew interval with the first load interval. The second is there because the kit's grids "
             "double in both axes, so at the centre of a diagonal interval both axes weigh the same and a "
             "transposed table reads the same as the right one.", "",
             f"The bound is {BOUND_PS:g} ps. OpenSTA keeps table values in single precision and prints "
             f"{DIGITS} decimals, while a factor of 2 or a transposed table moves a value by picoseconds.", "",
             "## Cells", "",
             "| cell | corner | arcs | values compared | largest difference (ps) | result |",
             "|---|---|---|---|---|---|"]
    for (cell, corner), entry in summary(rows).items():
        result = "pass" if not entry["misses"] else f"FAIL, {entry['misses']} past the bound"
        lines.append(f"| {cell} | {corner} | {', '.join(sorted(entry['arcs']))} | {entry['rows']} | "
                     f"{entry['largest']:.6f} | {result} |")
    misses = [row for row in rows if not row["passes"]]
    lines += ["", "## Misses", ""]
    if misses:
        lines += ["| cell | corner | arc | edge | table | point (ps, fF) | ours (ps) | OpenSTA (ps) | "
                  "difference (ps) |", "|---|---|---|---|---|---|---|---|---|"]
        lines += [f"| {row['cell']} | {row['corner']} | {row['arc']} | {row['edge']} | {row['table']} | "
                  f"{row['slew_ps']:.4f}, {row['load_ff']:.4f} | {row['ours_ps']:.6f} | {row['sta_ps']:.6f} | "
                  f"{row['difference_ps']:+.6f} |" for row in misses]
    else:
        lines.append("No value lies past the bound.")
    lines += ["", "## Failed to run", ""]
    lines += [f"- {problem}" for problem in problems] or ["Every cell and corner ran."]
    if notes:
        lines += ["", "## Not compared", ""] + [f"- {note}." for note in notes]
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    return target
