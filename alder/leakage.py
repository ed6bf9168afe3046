import json
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from alder import cells, decks, kit as kitmod, ngspice
from alder.decks import Timing, fmt

# LIMITS
SETTLE_FRACTION = 0.01
MIN_POINTS = 20
MAX_EXTENSIONS = 4
MAX_RETRIES = 2
LEVEL_FRACTION = 0.10
ACCEPT_FRACTION = 0.05
ACCEPT_FLOOR_PW = 0.5


# CHECKS

def settled(w1, w2, n1, n2):
    if n1 < MIN_POINTS or n2 < MIN_POINTS:
        return False
    return abs(w1 - w2) <= SETTLE_FRACTION * abs(w2)


def on_rail(voltage, level, vdd):
    # within 10% of VDD of the rail on either side: an initial solution at
    # 2e16 V on BUFx2_SL's output once passed a one-sided test
    return abs(voltage - level * vdd) <= LEVEL_FRACTION * vdd


def accepted(transient_pw, op_pw):
    """Transient against its .op: 5% of the .op value or 0.5 pW, whichever is larger."""
    bound = max(ACCEPT_FRACTION * abs(op_pw), ACCEPT_FLOOR_PW)
    return abs(transient_pw - op_pw) <= bound


# DECK

def nets_for(kind):
    nets = {pin: pin.lower() for pin in kind.inputs + kind.outputs}
    nets.update(VDD="vdd", VSS="vss")
    return nets


def measure_name(node):
    return "v_" + re.sub(r"[^A-Za-z0-9]", "_", node).lower()


def input_measure(pin):
    return "in_" + pin.lower()


def input_levels(kind, state):
    levels = state.as_dict()
    return {pin: levels[pin] for pin in kind.inputs}


def input_power_pw(levels, currents, vdd):
    """Power that the input sources deliver, V times I summed over the pins, in pW.

    ngspice's i(v) flows into the source's positive node, so a source that
    feeds a gate reads negative. A pin held low delivers nothing."""
    missing = sorted(set(levels) - set(currents))
    if missing:
        raise ValueError(f"no current for input {' '.join(missing)}")
    return -sum(levels[pin] * vdd * currents[pin] for pin in levels) * 1e12 + 0.0


def final_values(index, named):
    """Lines that print each vector at the last time point, T itself."""
    # find at= a picosecond before T reported out of interval at T = 16 us,
    # though the last point lay at T, so the last sample is read by index
    lines = [f"let s{index}_{name} = {vector}[length(time) - 1]" for name, vector in named]
    return lines + [f"print s{index}_{name}" for name, _ in named]


def state_block(index, kind, state, timing, vdd, nodes, template_root=None):
    sequence = kind.sequence(state)
    alters = "\n".join(
        f"alter @v{pin.lower()}[pwl] = [ {decks.pwl_text(decks.edges(sequence.vectors, pin, vdd))} ]"
        for pin in kind.inputs)
    (w1_from, w1_to), (w2_from, w2_to) = timing.windows
    observe = f"v({kind.observe.lower()})"
    levels = []
    if sequence.complement_end is not None:
        levels.append(f"meas tran s{index}_q_comp find {observe} at={fmt(decks.vector_end(sequence.complement_end))}")
    if sequence.target_end is not None:
        levels.append(f"meas tran s{index}_q_target find {observe} at={fmt(decks.vector_end(sequence.target_end))}")
    levels += final_values(index, [("q_final", observe)])
    write = ""
    if sequence.trigger is not None:
        pin, sense, vector = sequence.trigger
        delay = fmt(vector * decks.STEP_S - decks.DENSE_S)
        target_sense = "rise" if sequence.target_level else "fall"
        write = (f"meas tran s{index}_t_write trig v({pin.lower()}) val={fmt(vdd / 2)} td={delay} {sense}=1 "
                 f"targ {observe} val={fmt(vdd / 2)} td={delay} {target_sense}=1")
    node_lines = "\n".join(final_values(index, [(measure_name(node), f"v(x1.{node})") for node in nodes]))
    # each input source's current over the last window, for the input power
    inputs = "\n".join(f"meas tran s{index}_{input_measure(pin)} avg i(v{pin.lower()}) from={fmt(w2_from)} to={fmt(w2_to)}"
                       for pin in kind.inputs)
    return decks.template("leakage_state.sp", template_root).substitute(
        index=index, alters=alters, tstep=fmt(timing.dense), t_end=fmt(timing.t_end), tmax=fmt(timing.tmax),
        w1_from=fmt(w1_from), w1_to=fmt(w1_to), w2_from=fmt(w2_from), w2_to=fmt(w2_to),
        level_measures="\n".join(levels), write_measure=write, node_measures=node_lines, input_measures=inputs)


def session_deck(cell, corner, pass_name, kind, indexed_states, timing, kit, subckt, netlist, template_root=None):
    vdd = corner.vdd
    nodes = kitmod.internal_nodes(subckt)
    sources = "\n".join(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1n 0)" for pin in kind.inputs)
    # one grid for the session, long enough for its longest write
    vectors = max((kind.sequence(state).vectors for _, state in indexed_states), key=len)
    grid = " ".join(f"{fmt(t)} 0" for t in decks.grid_points(vectors, timing))
    blocks = "\n".join(state_block(i, kind, s, timing, vdd, nodes, template_root) for i, s in indexed_states)
    return decks.template("leakage.sp", template_root).substitute(
        cell=cell, corner=corner.name, pass_name=pass_name, models=kit.models(corner.process),
        netlist=Path(netlist).resolve(), temp=fmt(corner.temp), vdd=fmt(vdd), sources=sources,
        dense_ps=fmt(timing.dense * 1e12), grid=grid,
        instance=kitmod.instance_line(subckt, "x1", nets_for(kind)), states=blocks)


# STATE RECORDS

@dataclass
class Track:
    index: int
    state: cells.State
    timing: Timing
    extensions: int = 0
    cpu_s: float = 0.0
    record: dict = field(default_factory=dict)
    history: list = field(default_factory=list)


def needed_measures(kind, state, nodes):
    sequence = kind.sequence(state)
    needed = ["w1", "w2", "n1", "n2", "q_final"] + [measure_name(n) for n in nodes]
    needed += [input_measure(pin) for pin in kind.inputs]
    if sequence.complement_end is not None:
        needed.append("q_comp")
    if sequence.target_end is not None:
        needed.append("q_target")
    if sequence.trigger is not None:
        needed.append("t_write")
    return needed


def measured(track, block):
    prefix = f"s{track.index}_"
    return {name[len(prefix):]: value for name, value in block.values.items() if name.startswith(prefix)}


def evaluate(track, block, kind, corner, nodes, max_extensions=MAX_EXTENSIONS):
    """Numerical outcome of one state in one session: 'retry', 'extend', 'unsettled', 'settled' or 'failed'."""
    got = measured(track, block)
    sequence = kind.sequence(track.state)
    vdd = corner.vdd
    missing = [name for name in needed_measures(kind, track.state, nodes) if name not in got]
    problems = list(block.problems)
    if missing:
        problems.append("missing " + " ".join(missing))
    checks = [("q_comp", sequence.complement_level), ("q_target", sequence.target_level),
              ("q_final", sequence.final_level)]
    for name, level in checks:
        if name in got and level is not None and not on_rail(got[name], level, vdd):
            problems.append(f"{name} {got[name]:.4g} V is not level {level}")
    if "t_write" in got and not 0 < got["t_write"] < decks.STEP_S:
        problems.append(f"t_write {got['t_write']:.4g} s outside the vector")
    track.record = {"w1_a": got.get("w1"), "w2_a": got.get("w2"),
                    "points": [int(got.get("n1", 0)), int(got.get("n2", 0))],
                    "t_ns": track.timing.t_end * 1e9, "t_write_ps": got.get("t_write", 0) * 1e12 or None,
                    "observed": {k: got[k] for k in ("q_comp", "q_target", "q_final") if k in got},
                    "nodes": {n: got[measure_name(n)] for n in nodes if measure_name(n) in got},
                    "inputs_a": {p: got[input_measure(p)] for p in kind.inputs if input_measure(p) in got}}
    if problems:
        track.record["reason"] = "; ".join(problems)
        return "retry" if track.timing.retry < MAX_RETRIES else "failed"
    if got["n1"] < MIN_POINTS or got["n2"] < MIN_POINTS:
        track.record["reason"] = f"windows hold {int(got['n1'])} and {int(got['n2'])} points"
        return "retry" if track.timing.retry < MAX_RETRIES else "failed"
    if settled(got["w1"], got["w2"], got["n1"], got["n2"]):
        return "settled"
    track.record["reason"] = f"windows {got['w1']:.6g} A and {got['w2']:.6g} A at T = {track.timing.t_end * 1e9:g} ns"
    return "extend" if track.extensions < max_extensions else "unsettled"


def missing_everywhere(blocks, tracks, kind, nodes):
    """A measure absent from every state whose analysis finished is a broken deck, not a numerical failure."""
    wanted, found = set(), set()
    for track in tracks:
        if blocks[track.index].aborted:
            continue
        wanted |= set(needed_measures(kind, track.state, nodes))
        found |= set(measured(track, blocks[track.index]))
    missing = sorted(wanted - found)
    if missing:
        raise ngspice.JobError(f"measures missing from every state of the session: {' '.join(missing)}")


# ACCEPTANCE

def op_deck(cell, corner, kind, state, nodes, kit, subckt, netlist, template_root=None):
    levels = state.as_dict()
    sources = "\n".join(f"v{pin.lower()} {pin.lower()} 0 {fmt(levels[pin] * corner.vdd)}" for pin in kind.inputs)
    nodesets = "\n".join(f".nodeset v(x1.{node})={fmt(value)}" for node, value in nodes.items())
    return decks.template("op.sp", template_root).substitute(
        cell=cell, corner=corner.name, key=state.key, models=kit.models(corner.process),
        netlist=Path(netlist).resolve(), temp=fmt(corner.temp), vdd=fmt(corner.vdd), sources=sources,
        instance=kitmod.instance_line(subckt, "x1", nets_for(kind)), nodesets=nodesets,
        observe=f"v({kind.observe.lower()})",
        input_prints="\n".join(f"let op_{input_measure(pin)} = i(v{pin.lower()})\nprint op_{input_measure(pin)}"
                                for pin in kind.inputs))


def acceptance(cell, corner, kind, track, kit, subckt, netlist, folder, template_root=None):
    expected = set(kitmod.internal_nodes(subckt))
    if set(track.record["nodes"]) != expected:
        raise ngspice.JobError(f"{cell} {track.state.key}: node voltages incomplete for the .op")
    deck = op_deck(cell, corner, kind, track.state, track.record["nodes"], kit, subckt, netlist, template_root)
    run = ngspice.run(folder, "op.sp", deck, kit.osdi())
    track.cpu_s += run.cpu_s
    got = ngspice.values(run.log)
    problems = [line.strip() for line in run.log.splitlines()
                if any(p.search(line) for p in ngspice.NUMERIC_PATTERNS)]
    current = got.get("op_i")
    level = got.get("op_v")
    if current is None or level is None or problems:
        return None, "; ".join(problems) or ".op printed no current"
    inputs = {pin: got.get("op_" + input_measure(pin)) for pin in kind.inputs}
    if None in inputs.values():
        return None, ".op printed no input current"
    track.record["op_input_pw"] = input_power_pw(input_levels(kind, track.state), inputs, corner.vdd)
    expected_level = kind.output_level(track.state, kind.observe)
    if not on_rail(level, expected_level, corner.vdd):
        return corner.vdd * abs(current) * 1e12, f".op moved {kind.observe} to {level:.4g} V"
    return corner.vdd * abs(current) * 1e12, ""


# ONE CELL AT ONE CORNER

def characterise(cell, corner, kit, netlist_dir="build/netlists", run_root="build/runs",
                 results_dir="build/results", template_root=None, progress=print,
                 t_start=decks.T_START_S, only=None, step=None, max_extensions=MAX_EXTENSIONS):
    kind = cells.kind_of(cell)
    flavour = cells.flavour_of(cell)
    result_path = Path(results_dir) / corner.name / f"{cell}.json"
    if result_path.exists():
        result_path.unlink()
    netlist = Path(netlist_dir) / flavour / f"{cell}.cdl"
    if not netlist.is_file():
        raise ngspice.JobError(f"netlist copy missing: {netlist} (run the netlists step)")
    subckt = kitmod.read_subckt(netlist, cell)
    nodes = kitmod.internal_nodes(subckt)
    folder = Path(run_root) / corner.name / cell
    open_tracks = [Track(i, s, Timing(t_start, step=step)) for i, s in enumerate(kind.states())
                   if only is None or s.key in only]
    if not open_tracks:
        raise ValueError(f"{cell}: no state selected")
    done = []
    session = 0
    while open_tracks:
        groups = {}
        for track in open_tracks:
            groups.setdefault((track.timing.t_end, track.timing.retry), []).append(track)
        open_tracks = []
        for (t_end, retry), tracks in sorted(groups.items()):
            timing = Timing(t_end, retry, step)
            name = f"pass{session}_t{t_end * 1e9:g}ns_r{retry}"
            session += 1
            deck = session_deck(cell, corner, name, kind, [(t.index, t.state) for t in tracks], timing,
                                kit, subckt, netlist, template_root)
            run = ngspice.run(folder / name, "leakage.sp", deck, kit.osdi())
            blocks = ngspice.blocks(run.log)
            for track in tracks:
                if track.index not in blocks or not blocks[track.index].closed:
                    raise ngspice.JobError(f"{folder / name}: state {track.index} block incomplete")
            missing_everywhere(blocks, tracks, kind, nodes)
            share = run.cpu_s / len(tracks)
            for track in tracks:
                track.cpu_s += share
                outcome = evaluate(track, blocks[track.index], kind, corner, nodes, max_extensions)
                track.record["run"] = str(folder / name)
                if outcome in ("retry", "extend"):
                    track.history.append(f"{name}: {track.record['reason']}")
                if outcome == "retry":
                    track.timing = Timing(track.timing.t_end, track.timing.retry + 1, step)
                    open_tracks.append(track)
                elif outcome == "extend":
                    track.extensions += 1
                    track.timing = Timing(track.timing.t_end * 2, track.timing.retry, step)
                    open_tracks.append(track)
                else:
                    track.record["status"] = outcome
                    done.append(track)
    states = []
    for track in sorted(done, key=lambda t: t.index):
        record = {"key": track.state.key, "levels": track.state.as_dict(), "when": track.state.when}
        record.update(track.record)
        record.setdefault("reason", "")
        record["leakage_pw"] = None
        record["op_pw"] = None
        if record["status"] == "settled":
            transient_pw = corner.vdd * abs(record["w2_a"]) * 1e12
            record["input_pw"] = input_power_pw(input_levels(kind, track.state), record["inputs_a"], corner.vdd)
            op_pw, problem = acceptance(cell, corner, kind, track, kit, subckt, netlist,
                                        folder / "op" / f"state{track.index}", template_root)
            record["op_pw"] = op_pw
            record["op_input_pw"] = track.record.get("op_input_pw")
            record["transient_pw"] = transient_pw
            if problem:
                record["status"], record["reason"] = "failed", problem
            elif not accepted(transient_pw, op_pw):
                record["status"] = "rejected"
                record["reason"] = f"transient {transient_pw:.4g} pW against .op {op_pw:.4g} pW"
            else:
                record["status"] = "ok"
                record["leakage_pw"] = transient_pw
        record["cpu_s"] = round(track.cpu_s, 3)
        record["extensions"] = track.extensions
        record["retries"] = track.timing.retry
        record["history"] = track.history
        states.append(record)
    result = {"cell": cell, "kind": kind.name, "flavour": flavour, "corner": corner.name,
              "vdd": corner.vdd, "temp": corner.temp, "states": states}
    write_json(result, result_path)
    failed = [s for s in states if s["status"] != "ok"]
    progress(f"{corner.name} {cell}: {len(states) - len(failed)}/{len(states)} states ok"
             + (f", {len(failed)} listed" if failed else ""))
    return result


def write_json(data, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(path.suffix + ".tmp")
    temporary.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    os.replace(temporary, path)



def read_json(path, error):
    """The parsed file; error (an exception class) naming the path where it is missing or not JSON."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as problem:
        raise error(f"{path}: {problem.strerror or problem}") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as problem:
        raise error(f"{path}: not JSON ({problem.msg}, line {problem.lineno})") from None
