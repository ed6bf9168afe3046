import math
import re
from pathlib import Path

from alder import cells, checks, decks, downstream, kit as kitmod, ngspice
from alder.measure import leakage
from alder.decks import Timing, fmt

RAILS = {"0": "vss", "1": "vdd"}
RESERVED = {"0", "vdd", "vss", "alder_grid"}
WINDOW_MEASURES = ("w1", "w2", "n1", "n2")
# Each microsecond of hold is dear on the whole netlist, so the run starts
# where the per-cell runs ended and may double once, whatever their limit
WHOLE_EXTENSIONS = 1
PENDING_CHECK = "downstream-spice"
# The edges grid of the per-cell runs was measured on single cells alone, so
# the whole netlist keeps the dense grid through its shift sequence
WHOLE_SCHEME = "writes"


# NAMES
# ngspice folds case, so names are compared in lower case

def safe(text):
    return re.sub(r"[^a-z0-9_]", "_", text.lower())


def net_names(netlist):
    """SPICE name of every net but the constants: the port's name on a port net, n and the bit otherwise."""
    names = {}
    for port, (_, net) in netlist.ports.items():
        if net not in RAILS:
            names.setdefault(net, safe(port))
    for _, instance in sorted(netlist.instances.items()):
        for _, net in sorted(instance.pins.items()):
            if net not in RAILS:
                names.setdefault(net, f"n{net}")
    owners = {}
    for net, name in names.items():
        if name in RESERVED or name in owners:
            raise ValueError(f"{netlist.top}: net {net} would be named {name}, which is taken")
        owners[name] = net
    return names


def instance_names(netlist):
    names = {}
    owners = {}
    for name in sorted(netlist.instances):
        spice = "x" + safe(name)
        if spice in owners:
            raise ValueError(f"{netlist.top}: instances {owners[spice]} and {name} both become {spice}")
        owners[spice] = name
        names[name] = spice
    return names


# DECK

def deck(netlist, vectors, corner, kit, netlist_dir, timing, template_root=None):
    names = net_names(netlist)
    inputs = netlist.inputs()
    for index, vector in enumerate(vectors):
        if set(vector) != set(inputs):
            raise ValueError(f"{netlist.top}: vector {index} sets {' '.join(sorted(vector))}, "
                             f"not the input ports {' '.join(sorted(inputs))}")
    subckts, includes = {}, []
    for cell in sorted({instance.cell for instance in netlist.instances.values()}):
        path = Path(netlist_dir) / cells.flavour_of(cell) / f"{cell}.cdl"
        if not path.is_file():
            raise ngspice.JobError(f"netlist copy missing: {path} (run the netlists step)")
        subckts[cell] = kitmod.read_subckt(path, cell)
        includes.append(f'.include "{path.resolve()}"')
    lines = []
    for name, spice in instance_names(netlist).items():
        instance = netlist.instances[name]
        nets = {pin: names.get(net) or RAILS[net] for pin, net in instance.pins.items()}
        nets.update(VDD="vdd", VSS="vss")
        lines.append(kitmod.instance_line(subckts[instance.cell], spice, nets))
    sources = [f"vin_{names[netlist.ports[port][1]]} {names[netlist.ports[port][1]]} 0 "
               f"pwl({decks.pwl_text(decks.edges(vectors, port, corner.vdd))})" for port in inputs]
    grid = " ".join(f"{fmt(t)} 0" for t in decks.grid_points(vectors, timing))
    finals = leakage.final_values(0, [(leakage.measure_name(name), f"v({name})")
                                      for name in sorted(names.values())])
    (w1_from, w1_to), (w2_from, w2_to) = timing.windows
    return decks.template("whole.sp", template_root).substitute(
        top=netlist.top, corner=corner.name, t_ns=f"{timing.t_end * 1e9:g}", retry=timing.retry,
        models=kit.models(corner.process), netlists="\n".join(includes), temp=fmt(corner.temp),
        vdd=fmt(corner.vdd), sources="\n".join(sources), dense_ps=fmt(timing.dense * 1e12), grid=grid,
        instances="\n".join(lines), tstep=fmt(timing.dense), t_end=fmt(timing.t_end), tmax=fmt(timing.tmax),
        w1_from=fmt(w1_from), w1_to=fmt(w1_to), w2_from=fmt(w2_from), w2_to=fmt(w2_to),
        finals="\n".join(finals))


# ONE RUN

def evaluate(log, expected, timing, extensions, vdd, max_extensions=WHOLE_EXTENSIONS):
    """Outcome of one run ('retry', 'extend', 'unsettled', 'settled' or 'failed') and its record.

    expected maps each SPICE net name to its logic level.
    """
    # the deck brackets its run as state 0 so that ngspice.blocks reads it
    block = ngspice.blocks(log).get(0)
    if block is None or not block.closed:
        raise ngspice.JobError("whole-design block incomplete in the log")
    got = {name[3:]: value for name, value in block.values.items() if name.startswith("s0_")}
    finals = {name: got[leakage.measure_name(name)] for name in expected if leakage.measure_name(name) in got}
    record = {"w1_a": got.get("w1"), "w2_a": got.get("w2"),
              "points": [int(got.get("n1", 0)), int(got.get("n2", 0))],
              "t_ns": timing.t_end * 1e9, "nets": finals, "reason": ""}
    if block.aborted:
        # a failed analysis is its own reason
        record["reason"] = "; ".join(block.aborts)
        return ("retry" if timing.retry < leakage.MAX_RETRIES else "failed"), record
    problems = list(block.problems)
    missing = [name for name in WINDOW_MEASURES if name not in got]
    missing += [leakage.measure_name(name) for name in sorted(expected) if name not in finals]
    if missing:
        problems.append("missing " + " ".join(missing))
    elif got["n1"] < leakage.MIN_POINTS or got["n2"] < leakage.MIN_POINTS:
        problems.append(f"windows hold {int(got['n1'])} and {int(got['n2'])} points")
    if problems:
        record["reason"] = "; ".join(problems)
        return ("retry" if timing.retry < leakage.MAX_RETRIES else "failed"), record
    # a wrong level does not come right with a longer hold
    off = [f"{name} {finals[name]:.4g} V is not level {level}" for name, level in sorted(expected.items())
           if not leakage.on_rail(finals[name], level, vdd)]
    if off:
        record["reason"] = "; ".join(off)
        return "failed", record
    if leakage.settled(got["w1"], got["w2"], got["n1"], got["n2"]):
        return "settled", record
    record["reason"] = f"windows {got['w1']:.6g} A and {got['w2']:.6g} A at T = {timing.t_end * 1e9:g} ns"
    return ("extend" if extensions < max_extensions else "unsettled"), record


# START TIME

def start_time(netlist, instance_states, results_dir, corner_name):
    """(T in s, cell, state key) of the longest hold that the per-cell runs needed for the states held.

    instance_states maps each instance to its cells.State, as downstream.states gives it.
    """
    held = sorted({(netlist.instances[name].cell, state.key) for name, state in instance_states.items()})
    if not held:
        raise downstream.DownstreamError(f"{netlist.top}: no instance holds a state")
    entries = {}
    for cell in sorted({cell for cell, _ in held}):
        path = Path(results_dir) / corner_name / f"{cell}.json"
        try:
            result = checks.load_result(path)
        except checks.ResultError as error:
            keys = ", ".join(key for held_cell, key in held if held_cell == cell)
            raise downstream.DownstreamError(f"no leakage result for {cell} at {corner_name}, which the pattern "
                                             f"holds in {keys}: {error}") from None
        if result["cell"] != cell or result["corner"] != corner_name:
            raise downstream.DownstreamError(f"{path}: holds {result['cell']} at {result['corner']}")
        entries[cell] = (path, {entry["key"]: entry for entry in result["states"]})
    best = None
    for cell, key in held:
        path, states = entries[cell]
        entry = states.get(key)
        if entry is None:
            raise downstream.DownstreamError(f"{path}: no record of state {key}, which the pattern holds")
        if entry["status"] != "ok":
            raise downstream.DownstreamError(f"{path}: state {key}, which the pattern holds, is {entry['status']}"
                                             + (f" ({entry['reason']})" if entry.get("reason") else ""))
        t_ns = entry.get("t_ns")
        if isinstance(t_ns, bool) or not isinstance(t_ns, (int, float)) or not math.isfinite(t_ns) or t_ns <= 0:
            raise downstream.DownstreamError(f"{path}: state {key} has T {t_ns!r}, not a time in ns")
        # ties go to the first cell and state by name
        if best is None or t_ns > best[0]:
            best = (t_ns, cell, key)
    t_ns, cell, key = best
    return t_ns / 1e9, cell, key


# WHOLE DESIGN

def simulate(netlist, vectors, expected_nets, corner, kit, netlist_dir, run_folder, t_start, template_root=None,
             max_extensions=WHOLE_EXTENSIONS):
    names = net_names(netlist)
    unknown = [name for net, name in names.items() if expected_nets.get(net) not in (0, 1)]
    if unknown:
        raise ValueError(f"{netlist.top}: no logic level for {' '.join(sorted(unknown))}")
    expected = {name: expected_nets[net] for net, name in names.items()}
    timing = Timing(t_start, scheme=WHOLE_SCHEME)
    extensions, cpu_s, history = 0, 0.0, []
    while True:
        folder = Path(run_folder) / f"t{timing.t_end * 1e9:g}ns_r{timing.retry}"
        text = deck(netlist, vectors, corner, kit, netlist_dir, timing, template_root)
        run = ngspice.run(folder, "whole.sp", text, kit.osdi())
        cpu_s += run.cpu_s
        outcome, record = evaluate(run.log, expected, timing, extensions, corner.vdd, max_extensions)
        if outcome == "retry":
            history.append(f"{folder.name}: {record['reason']}")
            timing = Timing(timing.t_end, timing.retry + 1, scheme=WHOLE_SCHEME)
        elif outcome == "extend":
            history.append(f"{folder.name}: {record['reason']}")
            extensions += 1
            timing = Timing(timing.t_end * 2, timing.retry, scheme=WHOLE_SCHEME)
        else:
            break
    status = {"settled": "ok"}.get(outcome, outcome)
    power = corner.vdd * abs(record["w2_a"]) * 1e12 if status == "ok" else None
    return {"status": status, "reason": record["reason"], "power_pw": power,
            "w1_a": record["w1_a"], "w2_a": record["w2_a"], "points": record["points"],
            "t_start_ns": t_start * 1e9, "t_ns": record["t_ns"], "retries": timing.retry,
            "extensions": extensions, "extension_limit": max_extensions,
            "cpu_s": round(cpu_s, 3), "nets": record["nets"], "run": str(folder), "history": history}


# VERDICT
# Rows of signoff/pending keyed downstream-spice:<configuration>:<library>/<design>

def row_key(row):
    return f"{row['library']}/{row['design']}"


def verdict(rows, pending):
    """(failed, listed, stale) of the whole runs.

    A row of signoff/pending lists a run that is still moving after its
    extension, and nothing else: any other failure fails under it too.
    """
    failing = {row_key(row): row for row in rows if not row["pass"]}
    listed = [row for key, row in failing.items() if key in pending and row["status"] == "unsettled"]
    failed = [row for key, row in failing.items() if not (key in pending and row["status"] == "unsettled")]
    judged = {row_key(row) for row in rows}
    stale = sorted(key for key in pending if key in judged and key not in failing)
    return failed, listed, stale
