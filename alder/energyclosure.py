import math
import re
from pathlib import Path

from liberty.parser import parse_liberty

from alder import cells, kit as kitmod, liberty as libertymod, ngspice
from alder.decks import fmt, pwl_text
from alder.measure import arcs, capacitance

# THE ARC
CELL = "INVx1_ASAP7_75t_R"
CORNER = "tt_0p70v_25c"
RELATED = "A"
OUTPUT = "Y"
SLEW_PS = 320.0           # 10% to 90% of A, the largest transition index
# output edge, its table, and the edge of A that makes it, in the order the deck runs them
EDGES = (("fall", "fall_power", "rise"), ("rise", "rise_power", "fall"))

# TIMING
START_S = 100e-12         # A low and settled from the operating point
WINDOW_S = 20e-9          # from each ramp's start; the next edge starts at its end
LEAKAGE_SPAN_S = 1e-9     # the window's last nanosecond gives its leakage
TAIL_S = 10e-12

# STEP CONTROL
# ngspice cuts its step to a tenth of the breakpoint spacing after each
# breakpoint and then doubles it, so the step just before the next one can
# exceed half the spacing. Measured while Y moved: 1.33 ps at a 2.5 ps
# spacing, 1.05 ps at 2 ps and 0.79 ps at 1.5 ps. The quiet rest of each
# window runs at up to 50 ps.
STEP_S = 1e-12            # tran's print step
GRID_S = 1.5e-12
COARSE_S = 50e-12
GRID_BEFORE_S = 10e-12    # dense span starts before each ramp
GRID_AFTER_S = 300e-12    # and ends after the ramp's end

# BOUNDS
LIBERTY_BOUND = 0.10      # written value against the VDD side
CLOSURE_BOUND = 0.01      # VSS side against the VDD side
INDEX_TOLERANCE = 1e-6    # relative, for finding the slew in a written index

POWER_VARIABLES = ("input_transition_time", "total_output_net_capacitance")
MEASURES = ("qdd", "qss", "qload", "qin", "idd", "iss", "iload", "iin", "ybefore", "ydense", "yafter")


class EnergyClosureError(ngspice.JobError):
    pass


# LIBERTY UNITS
# Internal power is in capacitive_load_unit times voltage_unit squared. Each
# unit is read from the library itself and converted to fF, V and ps, so a
# library in other units reads the same and an unknown unit stops the check.
TIME_PS = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}
VOLTAGE_V = {"uv": 1e-6, "mv": 1e-3, "v": 1.0, "kv": 1e3}
CAPACITANCE_FF = {"af": 1e-3, "ff": 1.0, "pf": 1e3, "nf": 1e6}


def _text(value):
    return str(getattr(value, "value", value)).strip().strip('"').strip()


def _one(group, key, where):
    written = group.get_attributes(key)
    if len(written) != 1:
        raise EnergyClosureError(f"{where}: {key} appears {len(written)} times, expected once")
    return written[0]


def _scaled_unit(text, table, key, where):
    match = re.fullmatch(r"(\d+(?:\.\d*)?)\s*([a-zA-Z]+)", text)
    if match is None or match.group(2).lower() not in table:
        raise EnergyClosureError(f"{where}: {key} {text!r} is not a unit this check reads"
                                 f" ({', '.join(table)})")
    return float(match.group(1)) * table[match.group(2).lower()]


def library_units(library, where):
    """(ps a time unit, fF a capacitance unit, V a voltage unit, fJ an energy unit)."""
    time_ps = _scaled_unit(_text(_one(library, "time_unit", where)), TIME_PS, "time_unit", where)
    voltage_v = _scaled_unit(_text(_one(library, "voltage_unit", where)), VOLTAGE_V, "voltage_unit", where)
    written = _one(library, "capacitive_load_unit", where)
    if not isinstance(written, list) or len(written) != 2 or isinstance(written[0], bool) \
            or not isinstance(written[0], (int, float)) or _text(written[1]).lower() not in CAPACITANCE_FF:
        raise EnergyClosureError(f"{where}: capacitive_load_unit {written!r} is not (number, unit) with a unit"
                                 f" this check reads ({', '.join(CAPACITANCE_FF)})")
    capacitance_ff = float(written[0]) * CAPACITANCE_FF[_text(written[1]).lower()]
    for name, value in (("time_unit", time_ps), ("voltage_unit", voltage_v),
                        ("capacitive_load_unit", capacitance_ff)):
        if not value > 0:
            raise EnergyClosureError(f"{where}: {name} is not positive")
    return time_ps, capacitance_ff, voltage_v, capacitance_ff * voltage_v ** 2


# LIBERTY TABLES

def _templates(library):
    found = {}
    for kind in ("power_lut_template", "lu_table_template"):
        for group in library.get_groups(kind):
            if group.args:
                found[_text(group.args[0])] = group
    return found


def _index(table, template, key, where):
    written = table.get_attributes(key) or template.get_attributes(key)
    if len(written) != 1:
        raise EnergyClosureError(f"{where}: {key} missing")
    try:
        (text,), = written
        values = [float(value) for value in _text(text).split(",")]
    except (TypeError, ValueError):
        raise EnergyClosureError(f"{where}: {key} {written!r:.80} is not one list of numbers") from None
    if not all(math.isfinite(value) for value in values) or any(b <= a for a, b in zip(values, values[1:])):
        raise EnergyClosureError(f"{where}: {key} is not a rising list of numbers")
    return values


def read_table(group, name, templates, units, where):
    """(index_1 ps, index_2 fF, values fJ) of one power table of an internal_power group."""
    time_ps, capacitance_ff, _, energy_fj = units
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise EnergyClosureError(f"{where}: {len(tables)} {name} tables, expected one")
    table = tables[0]
    where = f"{where} {name}"
    template = templates.get(_text(table.args[0])) if table.args else None
    if template is None:
        raise EnergyClosureError(f"{where}: template {table.args!r} is not in the library")
    variables = []
    for key in ("variable_1", "variable_2"):
        written = table.get_attributes(key) or template.get_attributes(key)
        variables.append(_text(written[0]) if len(written) == 1 else None)
    if tuple(variables) != POWER_VARIABLES:
        raise EnergyClosureError(f"{where}: variables {tuple(variables)}, not {POWER_VARIABLES}")
    index_1 = [value * time_ps for value in _index(table, template, "index_1", where)]
    index_2 = [value * capacitance_ff for value in _index(table, template, "index_2", where)]
    try:
        values = table.get_array("values")
    except Exception as error:
        raise EnergyClosureError(f"{where}: values cannot be read: {error}") from None
    if values.shape != (len(index_1), len(index_2)):
        raise EnergyClosureError(f"{where}: values hold {values.shape[0]} rows of {values.shape[-1]}, the index"
                                 f" {len(index_1)} of {len(index_2)}")
    values = values * energy_fj
    if not all(math.isfinite(value) for value in values.flat):
        raise EnergyClosureError(f"{where}: values hold a number that is not finite")
    return index_1, index_2, values


def read_liberty(lib_path, cell=CELL, output=OUTPUT, related=RELATED, slew_ps=SLEW_PS):
    """{"rise_power": fJ, "fall_power": fJ, "load_ff", "slew_ps", ...} at the slew and the first load."""
    lib_path = Path(lib_path)
    try:
        text = lib_path.read_text()
    except OSError as error:
        raise EnergyClosureError(f"{lib_path}: {error.strerror or error}") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise EnergyClosureError(f"{lib_path}: does not parse: {error}") from None
    units = library_units(library, str(lib_path))
    cell_groups = [group for group in library.get_groups("cell") if group.args and _text(group.args[0]) == cell]
    if len(cell_groups) != 1:
        raise EnergyClosureError(f"{lib_path}: {len(cell_groups)} cells named {cell}, expected one")
    pins = [group for group in cell_groups[0].get_groups("pin") if group.args and _text(group.args[0]) == output]
    if len(pins) != 1:
        raise EnergyClosureError(f"{lib_path}: {cell} has {len(pins)} pins named {output}, expected one")
    where = f"{lib_path}: {cell} pin {output}"
    groups = [group for group in pins[0].get_groups("internal_power")
              if " ".join(_text(value) for value in group.get_attributes("related_pin")) == related]
    if len(groups) != 1:
        raise EnergyClosureError(f"{where}: {len(groups)} internal_power groups with related_pin {related},"
                                 f" expected one")
    group = groups[0]
    where = f"{where} internal_power related_pin {related}"
    supply = [_text(value) for value in group.get_attributes("related_pg_pin")]
    if supply not in ([], ["VDD"]):
        raise EnergyClosureError(f"{where}: related_pg_pin {' '.join(supply)}, not VDD")
    if group.get_attributes("when"):
        raise EnergyClosureError(f"{where}: the group has a when, which INVx1 has no use for")
    templates = _templates(library)
    found = {"lib": str(lib_path), "slew_ps": slew_ps, "energy_unit_fj": units[3]}
    loads = {}
    for _, table, _ in EDGES:
        index_1, index_2, values = read_table(group, table, templates, units, where)
        rows = [row for row, value in enumerate(index_1) if abs(value - slew_ps) <= INDEX_TOLERANCE * slew_ps]
        if len(rows) != 1:
            raise EnergyClosureError(f"{where} {table}: index_1 holds no {slew_ps:g} ps"
                                     f" ({', '.join(f'{value:g}' for value in index_1)} ps)")
        if not index_2[0] > 0:
            raise EnergyClosureError(f"{where} {table}: first load {index_2[0]:g} fF is not positive")
        loads[table] = index_2[0]
        found[table] = float(values[rows[0], 0])
    if abs(loads["rise_power"] - loads["fall_power"]) > INDEX_TOLERANCE * loads["rise_power"]:
        raise EnergyClosureError(f"{where}: the first load of rise_power, {loads['rise_power']:g} fF, is not that"
                                 f" of fall_power, {loads['fall_power']:g} fF")
    found["load_ff"] = loads["rise_power"]
    return found


def library_path(lib_dir, cell=CELL, corner=CORNER):
    """The merged library of the cell's flavour that the writer leaves in the lib folder."""
    return Path(lib_dir) / f"{libertymod.library_name(cells.flavour_of(cell), corner)}.lib"


# DECK

def net(pin):
    return pin.lower()


def timeline(window=WINDOW_S):
    """Start of each edge in deck order, and the end of the transient."""
    starts = [START_S + number * window for number in range(len(EDGES))]
    return starts, starts[-1] + window + TAIL_S


def input_points(starts, ramp, t_end, vdd):
    points, level = [(0.0, 0.0)], 0.0
    for start in starts:
        points += [(start, level), (start + ramp, vdd - level)]
        level = vdd - level
    points.append((t_end, level))
    return points


def grid_times(starts, ramp, spacing=GRID_S):
    times = [0.0]
    for start in starts:
        begin = start - GRID_BEFORE_S
        count = int(math.ceil((ramp + GRID_BEFORE_S + GRID_AFTER_S) / spacing))
        times += [begin + number * spacing for number in range(count + 1)]
    return times


def measure_lines(starts, ramp, window, output):
    lines = []
    for (edge, _, _), start in zip(EDGES, starts):
        begin, end = fmt(start), fmt(start + window)
        quiet = fmt(start + window - LEAKAGE_SPAN_S)
        for name, source in (("dd", "vdd"), ("ss", "vss"), ("load", "vload"), ("in", f"v{net(RELATED)}")):
            lines += [f"meas tran {edge}_q{name} integ i({source}) from={begin} to={end}",
                      f"meas tran {edge}_i{name} avg i({source}) from={quiet} to={end}"]
        lines += [f"meas tran {edge}_ybefore find v({output}) at={begin}",
                  f"meas tran {edge}_ydense find v({output}) at={fmt(start + ramp + GRID_AFTER_S)}",
                  f"meas tran {edge}_yafter find v({output}) at={end}"]
    return lines


def deck(corner, kit, subckt, netlist, load_ff, ramp, window=WINDOW_S, template_root=None):
    if not ramp > 0 or not window > LEAKAGE_SPAN_S + ramp:
        raise EnergyClosureError(f"a window of {window:g} s cannot hold a ramp of {ramp:g} s and its leakage span")
    if not load_ff > 0:
        raise EnergyClosureError(f"load {load_ff!r} fF is not positive")
    starts, t_end = timeline(window)
    nets = {RELATED: net(RELATED), OUTPUT: net(OUTPUT), "VDD": "vdd", "VSS": "vss"}
    try:
        instance = kitmod.instance_line(subckt, "x1", nets)
    except kitmod.KitError as error:
        raise EnergyClosureError(str(error)) from error
    return capacitance.render(template_root, "energy_closure.sp", cell=subckt.name, corner=corner.name,
                              related=RELATED, output=OUTPUT, models=capacitance.models_path(kit, corner),
                              netlist=Path(netlist).resolve(), temp=fmt(corner.temp), vdd=fmt(corner.vdd),
                              related_net=net(RELATED), output_net=net(OUTPUT), instance=instance,
                              input=pwl_text(input_points(starts, ramp, t_end, corner.vdd)),
                              grid=capacitance.grid_source(grid_times(starts, ramp)),
                              load=fmt(load_ff * 1e-15), tstep=fmt(STEP_S), t_end=fmt(t_end),
                              tmax=fmt(COARSE_S),
                              measures="\n".join(measure_lines(starts, ramp, window, net(OUTPUT))))


# ENERGIES
# ngspice gives a source's current as flowing in at its positive node, so a
# supply that delivers charge integrates negative.

def edge_energy(values, edge, vdd, load_ff, window=WINDOW_S):
    """The VDD side and the VSS side of one edge in fJ, with their parts."""
    names = {key: f"{edge}_{key}" for key in MEASURES}
    missing = [name for name in names.values() if name not in values]
    if missing:
        raise EnergyClosureError(f"{edge}: measures missing from the log: {' '.join(missing)}")
    got = {key: values[name] for key, name in names.items()}
    bad = [names[key] for key, value in got.items() if not math.isfinite(value)]
    if bad:
        raise EnergyClosureError(f"{edge}: measure {' '.join(bad)} is not a number")
    level = 1 if edge == "rise" else 0
    if not arcs.on_rail(got["ybefore"], 1 - level, vdd):
        raise EnergyClosureError(f"{edge}: {OUTPUT} at {got['ybefore']:.4g} V before the edge, not within 1% of"
                                 f" VDD of its rail")
    if not arcs.on_rail(got["ydense"], level, vdd):
        raise EnergyClosureError(f"{edge}: {OUTPUT} at {got['ydense']:.4g} V where the breakpoint grid ends, still"
                                 f" moving")
    if not arcs.on_rail(got["yafter"], level, vdd):
        raise EnergyClosureError(f"{edge}: {OUTPUT} at {got['yafter']:.4g} V at the window end, short of the"
                                 f" other rail")
    # charge delivered by VDD and by A, charge into VSS and into the load
    vdd_charge, input_charge = -got["qdd"], -got["qin"]
    vss_charge = got["qss"] + got["qload"] - input_charge
    vdd_current = -got["idd"]
    vss_current = got["iss"] + got["iload"] + got["iin"]
    load_fj = load_ff * vdd ** 2 if edge == "rise" else 0.0
    vdd_leakage_fj = vdd * vdd_current * window * 1e15
    vss_leakage_fj = vdd * vss_current * window * 1e15
    return {"edge": edge, "vdd_charge_fc": vdd_charge * 1e15, "vss_charge_fc": got["qss"] * 1e15,
            "load_charge_fc": got["qload"] * 1e15, "input_charge_fc": input_charge * 1e15,
            "vdd_leakage_fj": vdd_leakage_fj, "vss_leakage_fj": vss_leakage_fj, "load_fj": load_fj,
            "vdd_fj": vdd * vdd_charge * 1e15 - vdd_leakage_fj - load_fj,
            "vss_fj": vdd * vss_charge * 1e15 - vss_leakage_fj - load_fj}


def energies(log, vdd, load_ff, window=WINDOW_S):
    """{edge: energies} from one session log; a failed analysis or measure stops the check."""
    problems = ngspice.numeric_problems(log)
    if problems:
        raise EnergyClosureError(f"the run failed: {problems[0]}")
    values = ngspice.values(log)
    return {edge: edge_energy(values, edge, vdd, load_ff, window) for edge, _, _ in EDGES}


def simulate(corner, kit, load_ff, thresholds, netlist_dir="build/netlists", run_root="build/runs",
             cell=CELL, slew_ps=SLEW_PS, window=WINDOW_S, template_root=None, name="closure"):
    """{"edges": {edge: energies}, "cpu_s", "folder", "ramp_s"} of one ngspice session."""
    corner = capacitance.corner_of(corner)
    try:
        ramps = {arcs.ramp_time(slew_ps, related_edge, thresholds) for _, _, related_edge in EDGES}
        if len(ramps) != 1:
            raise EnergyClosureError(f"the rise and fall of {RELATED} take different ramps: {sorted(ramps)}")
        ramp = ramps.pop()
        netlist, subckt = capacitance.netlist_copy(cell, netlist_dir)
        text = deck(corner, kit, subckt, netlist, load_ff, ramp, window, template_root)
        folder = Path(run_root) / corner.name / cell / "energy_closure" / name
        run = ngspice.run(folder, "energy_closure.sp", text, kit.osdi())
    except EnergyClosureError:
        raise
    except (ngspice.JobError, kitmod.KitError, KeyError, OSError) as error:
        raise EnergyClosureError(str(error)) from error
    return {"edges": energies(run.log, corner.vdd, load_ff, window), "cpu_s": run.cpu_s, "folder": str(folder),
            "ramp_s": ramp, "window_s": window, "load_ff": load_ff, "slew_ps": slew_ps}


# JUDGEMENT

def _error(value, reference):
    if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0:
        return math.inf
    return (value - reference) / abs(reference)


def judge(measured, written):
    """One row an edge: the written value and the VSS side, each against the VDD side."""
    rows = []
    for edge, table, related_edge in EDGES:
        found = measured[edge]
        if table not in written:
            raise EnergyClosureError(f"no written {table}")
        liberty_error = _error(written[table], found["vdd_fj"])
        closure_error = _error(found["vss_fj"], found["vdd_fj"])
        rows.append({"edge": edge, "table": table, "related_edge": related_edge, "liberty_fj": written[table],
                     "vdd_fj": found["vdd_fj"], "vss_fj": found["vss_fj"],
                     "liberty_error": liberty_error, "liberty_passes": abs(liberty_error) <= LIBERTY_BOUND,
                     "closure_error": closure_error, "closure_passes": abs(closure_error) <= CLOSURE_BOUND})
    return rows


def passes(rows):
    return bool(rows) and all(row["liberty_passes"] and row["closure_passes"] for row in rows)


# REPORT

def _verdict(flag):
    return "pass" if flag else "FAIL"


def _percent(value):
    return f"{value:+.2%}" if math.isfinite(value) else "none"


def write_report(path, command, commit, lib_path, rows=None, simulated=None, written=None, failure=None):
    path = Path(path)
    lines = [f"<!-- generated by {command} (alder/energyclosure.py) -->", "# Energy closure", "",
             f"Run: `{command}` at commit {commit}. {CELL} at {CORNER} runs in a deck of its own: {RELATED} settled"
             f" low, then a rise and a fall of {RELATED}, each a straight ramp of {SLEW_PS:g} ps from 10% to 90%"
             f" with the thresholds of the shipped header, each followed by a window of {fmt(WINDOW_S * 1e9)} ns."
             f" The load on {OUTPUT} is the first load of the written table. The written values are read from"
             f" `{lib_path}` with liberty-parser, scaled by the library's own units to fJ.", "",
             "- VDD side: VDD times the charge that VDD delivers over the window, less the leakage (the mean VDD"
             f" current over the window's last {fmt(LEAKAGE_SPAN_S * 1e9)} ns times the window), less C_load VDD"
             " squared on an output rise.",
             "- VSS side: VDD times the charge into VSS and into the load capacitor less the charge that the"
             f" {RELATED} source delivers, less the same leakage term on that side, less C_load VDD squared on a"
             " rise.",
             f"- Bounds: the written value within {LIBERTY_BOUND:.0%} of the VDD side, the VSS side within"
             f" {CLOSURE_BOUND:.0%} of it.", ""]
    if failure is not None:
        lines += [f"The check did not run to its end and fails: {failure}", ""]
    if rows:
        lines += ["| Edge | Table | Liberty (fJ) | VDD side (fJ) | VSS side (fJ) | Liberty against VDD |"
                  " Bound | Verdict | VSS against VDD | Bound | Verdict |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for row in rows:
            lines.append(f"| {OUTPUT} {row['edge']}s ({RELATED} {row['related_edge']}s) | {row['table']} |"
                         f" {row['liberty_fj']:.5g} | {row['vdd_fj']:.5g} | {row['vss_fj']:.5g} |"
                         f" {_percent(row['liberty_error'])} | {LIBERTY_BOUND:.0%} |"
                         f" {_verdict(row['liberty_passes'])} | {_percent(row['closure_error'])} |"
                         f" {CLOSURE_BOUND:.0%} | {_verdict(row['closure_passes'])} |")
        lines.append("")
    if simulated is not None:
        lines += ["| Edge | VDD charge (fC) | VSS charge (fC) | Load charge (fC) | Input charge (fC) |"
                  " VDD leakage (fJ) | VSS leakage (fJ) | C_load VDD squared (fJ) |",
                  "|---|---|---|---|---|---|---|---|"]
        for edge, _, _ in EDGES:
            part = simulated["edges"][edge]
            lines.append(f"| {OUTPUT} {edge}s | {part['vdd_charge_fc']:.6g} | {part['vss_charge_fc']:.6g} |"
                         f" {part['load_charge_fc']:.6g} | {part['input_charge_fc']:.6g} |"
                         f" {part['vdd_leakage_fj']:.4g} | {part['vss_leakage_fj']:.4g} | {part['load_fj']:.5g} |")
        step = (f"flat breakpoints every {fmt(GRID_S * 1e12)} ps from {fmt(GRID_BEFORE_S * 1e12)} ps before each"
                f" ramp to {fmt(GRID_AFTER_S * 1e12)} ps after its end and a {fmt(COARSE_S * 1e12)} ps maximum"
                " step elsewhere")
        lines += ["", f"Load {simulated['load_ff']:g} fF, ramp {fmt(simulated['ramp_s'] * 1e12)} ps from 0 to 100%,"
                  f" {step}. One ngspice session, {simulated['cpu_s']:.2f} CPU s, in `{simulated['folder']}`.", ""]
    overall = failure is None and passes(rows or [])
    lines.append(f"Verdict: {'pass' if overall else 'FAIL'}.")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return overall


# THE CHECK

def run_check(corner, kit, lib_dir, thresholds, netlist_dir, run_root, target, command, commit,
              template_root=None):
    """Exit status of the check; thresholds is called once the Liberty has been read."""
    lib_path = library_path(lib_dir, CELL, corner.name)
    rows = simulated = written = failure = None
    try:
        written = read_liberty(lib_path)
        print(f"energy-closure: {lib_path}: rise_power {written['rise_power']:.5g} fJ, fall_power"
              f" {written['fall_power']:.5g} fJ at {written['slew_ps']:g} ps, {written['load_ff']:g} fF")
        simulated = simulate(corner, kit, written["load_ff"], thresholds(), netlist_dir, run_root,
                             template_root=template_root)
        rows = judge(simulated["edges"], written)
    except EnergyClosureError as error:
        failure = str(error)
        print(f"energy-closure: FAIL: {failure}")
    for row in rows or []:
        print(f"energy-closure: {OUTPUT} {row['edge']}: Liberty {row['liberty_fj']:.5g} fJ, VDD side"
              f" {row['vdd_fj']:.5g} fJ ({_percent(row['liberty_error'])}, {_verdict(row['liberty_passes'])}),"
              f" VSS side {row['vss_fj']:.5g} fJ ({_percent(row['closure_error'])},"
              f" {_verdict(row['closure_passes'])})")
    overall = write_report(target, command, commit, lib_path, rows, simulated, written, failure)
    if simulated is not None:
        print(f"energy-closure: {simulated['cpu_s']:.2f} CPU s")
    print(f"energy-closure: wrote {target}: {'pass' if overall else 'FAIL'}")
    return 0 if overall else 1
