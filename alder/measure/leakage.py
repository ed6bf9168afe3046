import json
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from alder import cells, decks, kit as kitmod, ngspice
from alder.decks import Timing, fmt

# LIMITS
SETTLE_FRACTION = 0.01
NODE_FRACTION = 0.01          # of VDD, between T/2 and T
RANGE = (-0.10, 1.10)         # of VDD, every node and output at T/2 and T
MIN_POINTS = 20
MAX_EXTENSIONS = 5
MAX_RETRIES = 2
LEVEL_FRACTION = 0.10
ACCEPT_FRACTION = 0.05
ACCEPT_FLOOR_PW = 0.5
CLOSURE_FRACTION = 0.001      # of the cell's smallest state

# RETRY LADDER
# How each run finds its first operating point. BUFx2_SL A=1 at ff_0p77v_0c
# converged to Y = 2.1e16 V by the default route in every run of a ladder
# that changed only the grid.
OPERATING_POINT = ("* default operating point", "option noopiter", "option noopiter gminsteps=0")


# CHECKS

def settled(w1, w2, n1, n2):
    if n1 < MIN_POINTS or n2 < MIN_POINTS:
        return False
    return abs(w1 - w2) <= SETTLE_FRACTION * abs(w2)


def largest_move(half, final):
    """The node that moved most between T/2 and T, and its move in volts."""
    if not half or set(half) != set(final):
        missing = sorted(set(half) ^ set(final)) or ["every node"]
        raise ValueError(f"node values incomplete: {' '.join(missing)}")
    node = max(sorted(final), key=lambda name: abs(final[name] - half[name]))
    return node, final[node] - half[node]


def nodes_settled(move, vdd):
    return abs(move) < NODE_FRACTION * vdd


def out_of_range(values, vdd):
    """Names and voltages that lie outside -10% to 110% of VDD."""
    low, high = RANGE[0] * vdd, RANGE[1] * vdd
    return [(name, value) for name, value in sorted(values.items()) if not low <= value <= high]


def closure_bound_a(smallest_a):
    return CLOSURE_FRACTION * abs(smallest_a)


def closed(supply_a, closure_a, smallest_a):
    """i(vdd) against -(i(vss) + the inputs), within 0.1% of the cell's smallest state."""
    return abs(supply_a - closure_a) <= closure_bound_a(smallest_a)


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


def safe_name(node):
    return re.sub(r"[^A-Za-z0-9]", "_", node).lower()


def measure_name(node):
    return "v_" + safe_name(node)


def half_name(node):
    return "h_" + safe_name(node)


def output_name(pin, half=False):
    return ("oh_" if half else "o_") + pin.lower()


def relative(net):
    """The let vector of a net against the VSS rail, which the deck holds at -VDD."""
    return "r_" + safe_name(net)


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
        f"alter @v{pin.lower()}[pwl] = [ {decks.pwl_text(decks.edges(sequence.vectors, pin, vdd, -vdd))} ]"
        for pin in kind.inputs)
    (w1_from, w1_to), (w2_from, w2_to) = timing.windows
    # every voltage is read against the VSS rail
    nets = [pin.lower() for pin in kind.outputs] + [f"x1.{node}" for node in nodes]
    if sequence.trigger is not None and sequence.trigger[0].lower() not in nets:
        nets.append(sequence.trigger[0].lower())
    relatives = "\n".join(f"let {relative(net)} = v({net}) - v(vss)" for net in nets)
    observe = relative(kind.observe.lower())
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
        write = (f"meas tran s{index}_t_write trig {relative(pin.lower())} val={fmt(vdd / 2)} td={delay} {sense}=1 "
                 f"targ {observe} val={fmt(vdd / 2)} td={delay} {target_sense}=1")
    finals = [(measure_name(node), relative(f"x1.{node}")) for node in nodes]
    finals += [(output_name(pin), relative(pin.lower())) for pin in kind.outputs]
    half = fmt(timing.t_end / 2)
    halves = [f"meas tran s{index}_{half_name(node)} find {relative(f'x1.{node}')} at={half}" for node in nodes]
    halves += [f"meas tran s{index}_{output_name(pin, True)} find {relative(pin.lower())} at={half}"
               for pin in kind.outputs]
    node_lines = "\n".join(final_values(index, finals) + halves)
    # each input source's current over the last window, for the input power
    inputs = "\n".join(f"meas tran s{index}_{input_measure(pin)} avg i(v{pin.lower()}) from={fmt(w2_from)} to={fmt(w2_to)}"
                       for pin in kind.inputs)
    return decks.template("leakage_state.sp", template_root).substitute(
        index=index, alters=alters, tstep=fmt(timing.dense), t_end=fmt(timing.t_end), tmax=fmt(timing.tmax),
        relative=relatives,
        w1_from=fmt(w1_from), w1_to=fmt(w1_to), w2_from=fmt(w2_from), w2_to=fmt(w2_to),
        level_measures="\n".join(levels), write_measure=write, node_measures=node_lines, input_measures=inputs)


def session_deck(cell, corner, pass_name, kind, indexed_states, timing, kit, subckt, netlist, template_root=None):
    if timing.retry >= len(OPERATING_POINT):
        raise ValueError(f"retry {timing.retry} has no operating-point setting")
    vdd = corner.vdd
    nodes = kitmod.internal_nodes(subckt)
    sources = "\n".join(f"v{pin.lower()} {pin.lower()} 0 pwl(0 {fmt(-vdd)} 1n {fmt(-vdd)})" for pin in kind.inputs)
    # one grid for the session, long enough for its longest write
    vectors = max((kind.sequence(state).vectors for _, state in indexed_states), key=len)
    grid = " ".join(f"{fmt(t)} 0" for t in decks.grid_points(vectors, timing))
    blocks = "\n".join(state_block(i, kind, s, timing, vdd, nodes, template_root) for i, s in indexed_states)
    return decks.template("leakage.sp", template_root).substitute(
        cell=cell, corner=corner.name, pass_name=pass_name, models=kit.models(corner.process),
        netlist=Path(netlist).resolve(), temp=fmt(corner.temp), vss=fmt(-vdd), sources=sources,
        grid_span=decks.grid_span(timing), grid=grid, operating_point=OPERATING_POINT[timing.retry],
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
    extended_by: list = field(default_factory=list)   # the test that each doubling answered


def needed_measures(kind, state, nodes):
    sequence = kind.sequence(state)
    needed = ["w1", "w2", "n1", "n2", "q_final"] + [measure_name(n) for n in nodes] + [half_name(n) for n in nodes]
    needed += [output_name(pin, half) for pin in kind.outputs for half in (False, True)]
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
    if block.aborted:
        # a failed analysis is its own reason: no level, range or measure is read from its vectors
        track.record = {"t_ns": track.timing.t_end * 1e9, "operating_point": OPERATING_POINT[track.timing.retry],
                        "reason": "; ".join(block.aborts)}
        return "retry" if track.timing.retry < MAX_RETRIES else "failed"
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
    # a runaway node moves nothing, so the node test cannot see it
    at_times = {}
    for node in nodes:
        at_times[f"x1.{node} at T/2"] = got.get(half_name(node))
        at_times[f"x1.{node} at T"] = got.get(measure_name(node))
    for pin in kind.outputs:
        at_times[f"{pin} at T/2"] = got.get(output_name(pin, True))
        at_times[f"{pin} at T"] = got.get(output_name(pin))
    for name, value in out_of_range({k: v for k, v in at_times.items() if v is not None}, vdd):
        problems.append(f"{name} {value:.4g} V outside {RANGE[0]:.0%} to {RANGE[1]:.0%} of VDD")
    track.record = {"w1_a": got.get("w1"), "w2_a": got.get("w2"),
                    "points": [int(got.get("n1", 0)), int(got.get("n2", 0))],
                    "t_ns": track.timing.t_end * 1e9, "t_write_ps": got.get("t_write", 0) * 1e12 or None,
                    "observed": {k: got[k] for k in ("q_comp", "q_target", "q_final") if k in got},
                    "nodes": {n: got[measure_name(n)] for n in nodes if measure_name(n) in got},
                    "half_nodes": {n: got[half_name(n)] for n in nodes if half_name(n) in got},
                    "outputs": {p: got[output_name(p)] for p in kind.outputs if output_name(p) in got},
                    "inputs_a": {p: got[input_measure(p)] for p in kind.inputs if input_measure(p) in got},
                    "operating_point": OPERATING_POINT[track.timing.retry]}
    if problems:
        track.record["reason"] = "; ".join(problems)
        return "retry" if track.timing.retry < MAX_RETRIES else "failed"
    if got["n1"] < MIN_POINTS or got["n2"] < MIN_POINTS:
        track.record["reason"] = f"windows hold {int(got['n1'])} and {int(got['n2'])} points"
        return "retry" if track.timing.retry < MAX_RETRIES else "failed"
    windows = settled(got["w1"], got["w2"], got["n1"], got["n2"])
    if nodes:
        node, move = largest_move(track.record["half_nodes"], track.record["nodes"])
        track.record["node_move"] = {"node": node, "volts": move}
        still = nodes_settled(move, vdd)
    else:
        node, move, still = None, 0.0, True
    if windows and still:
        return "settled"
    track.record["settle_miss"] = "nodes" if windows else "windows" if still else "windows and nodes"
    reason = f"windows {got['w1']:.6g} A and {got['w2']:.6g} A at T = {track.timing.t_end * 1e9:g} ns"
    if node is not None:
        reason += f", largest node move x1.{node} {move * 1e3:+.4g} mV"
    track.record["reason"] = reason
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

def op_deck(cell, corner, kind, state, nodes, outputs, kit, subckt, netlist, template_root=None, closure=False):
    """The acceptance .op with ground on the VDD rail, or its closure run with ground on the VSS rail.

    nodes and outputs hold the transient's voltages at T against VSS."""
    levels = state.as_dict()
    vdd = corner.vdd
    vss = 0.0 if closure else -vdd
    sources = "\n".join(f"v{pin.lower()} {pin.lower()} 0 {fmt(levels[pin] * vdd + vss)}" for pin in kind.inputs)
    nodesets = [f".nodeset v(x1.{node})={fmt(value + vss)}" for node, value in nodes.items()]
    # without the outputs, direct Newton failed on SDFHx1_SL at ff_0p77v_0c and
    # gmin stepping then flipped the stored value
    nodesets += [f".nodeset v({pin.lower()})={fmt(outputs[pin] + vss)}" for pin in kind.outputs]
    return decks.template("closure.sp" if closure else "op.sp", template_root).substitute(
        cell=cell, corner=corner.name, key=state.key, models=kit.models(corner.process),
        netlist=Path(netlist).resolve(), temp=fmt(corner.temp), vdd=fmt(vdd), vss=fmt(vss), sources=sources,
        instance=kitmod.instance_line(subckt, "x1", nets_for(kind)), nodesets="\n".join(nodesets),
        observe=kind.observe.lower(),
        closure_sum=" + ".join(["i(vss)"] + [f"i(v{pin.lower()})" for pin in kind.inputs]),
        input_prints="\n".join(f"let op_{input_measure(pin)} = i(v{pin.lower()})\nprint op_{input_measure(pin)}"
                                for pin in kind.inputs))


def acceptance(cell, corner, kind, track, kit, subckt, netlist, folder, template_root=None):
    expected = set(kitmod.internal_nodes(subckt))
    if set(track.record["nodes"]) != expected or set(track.record["outputs"]) != set(kind.outputs):
        raise ngspice.JobError(f"{cell} {track.state.key}: node voltages incomplete for the .op")
    deck = op_deck(cell, corner, kind, track.state, track.record["nodes"], track.record["outputs"], kit, subckt,
                   netlist, template_root)
    run = ngspice.run(folder, "op.sp", deck, kit.osdi())
    track.cpu_s += run.cpu_s
    got = ngspice.values(run.log)
    problems = ngspice.numeric_problems(run.log)
    current = got.get("op_i")
    level = got.get("op_v")
    if current is None or level is None or problems:
        return None, "; ".join(problems) or ".op printed no current"
    inputs = {pin: got.get("op_" + input_measure(pin)) for pin in kind.inputs}
    if None in inputs.values():
        return None, ".op printed no input current"
    track.record["op_input_pw"] = input_power_pw(input_levels(kind, track.state), inputs, corner.vdd)
    track.record["op_a"] = current
    expected_level = kind.output_level(track.state, kind.observe)
    if not on_rail(level, expected_level, corner.vdd):
        return corner.vdd * abs(current) * 1e12, f".op moved {kind.observe} to {level:.4g} V"
    track.record["closure_a"], track.record["closure_problem"] = closure_run(
        cell, corner, kind, track, kit, subckt, netlist, folder, template_root)
    return corner.vdd * abs(current) * 1e12, ""


def closure_run(cell, corner, kind, track, kit, subckt, netlist, folder, template_root=None):
    """-(i(vss) + the inputs) of the same .op with ground on VSS, or None and the reason.

    A separate run: one deck with both copies failed to converge on
    DFFASRHQNx1_R at ff_0p77v_0c, where each copy alone converged."""
    deck = op_deck(cell, corner, kind, track.state, track.record["nodes"], track.record["outputs"], kit, subckt,
                   netlist, template_root, closure=True)
    run = ngspice.run(folder, "closure.sp", deck, kit.osdi())
    track.cpu_s += run.cpu_s
    got = ngspice.values(run.log)
    problems = ngspice.numeric_problems(run.log)
    if problems or got.get("op_closure") is None or got.get("op_v") is None:
        return None, "; ".join(problems) or "closure .op printed no current"
    if not on_rail(got["op_v"], kind.output_level(track.state, kind.observe), corner.vdd):
        return None, f"closure .op moved {kind.observe} to {got['op_v']:.4g} V"
    return got["op_closure"], ""


def closure_check(records):
    """Each state's .op i(vdd) against its closure copy, bound by the cell's smallest state.

    Marks each ok state with closure_ok and its error. Returns the bound in
    amperes, or None where no state is ok. A miss leaves the
    state's value alone: the two copies are solved to the .op's own Newton
    tolerance, and the miss is a figure of the method, listed in signoff/pending."""
    measured = [record for record in records if record["status"] == "ok"]
    if not measured:
        return None
    smallest = min(abs(record["op_a"]) for record in measured)
    for record in measured:
        if record.get("closure_a") is None:
            problem = record.get("closure_problem")
            if not problem:
                raise ValueError(f"{record['key']}: .op without its closure current")
            # a closure run that failed is a miss, never a pass
            record["closure_error_a"], record["closure_ok"] = None, False
            continue
        record["closure_error_a"] = record["op_a"] - record["closure_a"]
        record["closure_ok"] = closed(record["op_a"], record["closure_a"], smallest)
    return closure_bound_a(smallest)


# ONE CELL AT ONE CORNER

def characterise(cell, corner, kit, netlist_dir="build/netlists", run_root="build/runs",
                 results_dir="build/results", template_root=None, progress=print,
                 t_start=decks.T_START_S, only=None, step=None, max_extensions=MAX_EXTENSIONS,
                 scheme=decks.SCHEME):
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
    open_tracks = [Track(i, s, Timing(t_start, step=step, scheme=scheme)) for i, s in enumerate(kind.states())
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
            timing = Timing(t_end, retry, step, scheme)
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
                    track.timing = Timing(track.timing.t_end, track.timing.retry + 1, step, scheme)
                    open_tracks.append(track)
                elif outcome == "extend":
                    track.extended_by.append(track.record["settle_miss"])
                    track.extensions += 1
                    track.timing = Timing(track.timing.t_end * 2, track.timing.retry, step, scheme)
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
            for name in ("op_input_pw", "op_a", "closure_a", "closure_problem"):
                record[name] = track.record.get(name)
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
        record["extended_by"] = track.extended_by
        states.append(record)
    bound = closure_check(states)
    result = {"cell": cell, "kind": kind.name, "flavour": flavour, "corner": corner.name,
              "vdd": corner.vdd, "temp": corner.temp, "scheme": scheme, "closure_bound_a": bound, "states": states}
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
