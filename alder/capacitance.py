import math
import re
from dataclasses import dataclass
from pathlib import Path

from alder import cells, corners as cornermod, decks, kit as kitmod, ngspice
from alder.decks import fmt, pwl_text
from alder.leakage import read_json, write_json

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "alder.limits.toml"

# TIMING
VECTOR_S = decks.STEP_S  # one write vector
RAMP_S = decks.EDGE_S    # input ramp
TAIL_S = 1e-9            # settling after each toggle
LATE_S = 0.2e-9          # end of the tail, for the settle check
WRITE_GRID_S = 5e-12     # breakpoints around write edges and unmeasured toggles
EDGE_GRID_S = 1e-12      # breakpoints over each measured edge
EDGE_FINE_S = 50e-12     # span of the finest grid from the start of a measured edge
NEAR_S = 160e-12         # span of the write grid after an edge
TMAX_S = 50e-12          # step limit between breakpoints
TSTEP_S = 1e-12
MAX_RETRIES = 2

# LIMITS
# The current in the last 0.2 ns of a window, taken as flowing through the
# whole window, must carry less than 1% of the charge. That bounds both the
# charge still arriving and the leakage through the pin's source, which is
# integrated with the charge and not subtracted.
SETTLED_FRACTION = 0.01
LEVEL_FRACTION = 0.10
AC_FREQUENCY_HZ = 1e9
AC_BOUND = 0.05
DRIVE_BOUND = 0.10
DRIVE_CURRENT_A = 5e-6   # constant-current drive; 10% to 90% of 0.7 V on 0.55 fF takes 62 ps
DRIVE_LOW = 0.1          # the drive's measured part of the swing
DRIVE_HIGH = 0.9
DRIVE_SPAN_S = 1e-9      # drive time; 10% to 90% of 0.77 V on 5 fF takes 0.62 ns at 5 uA
DRIVE_STEP_S = 2e-12
CLAMP_V = 0.01           # softness of the drive's cut-off beyond each rail

LOG_PROBLEMS = re.compile(
    r"error|aborted|timestep too small|failed|unknown model|unable to find definition", re.I)


class CapacitanceError(ngspice.JobError):
    pass


# CORNERS

def corner_of(corner, limits=LIMITS):
    if isinstance(corner, cornermod.Corner):
        return corner
    for known in cornermod.load_corners(limits):
        if known.name == corner:
            return known
    raise CapacitanceError(f"corner {corner!r} not in {limits}")


# HOLDING STATES

def holding_list(kind, pin, states=None):
    """The holding states to measure: all of the cell table's, or the given ones, checked against it."""
    try:
        table = kind.holding_states(pin)
    except ValueError as error:
        raise CapacitanceError(str(error)) from error
    if states is None:
        states = table
    states = list(states)
    if not states:
        raise CapacitanceError(f"{kind.name} {pin}: no holding state to measure")
    for entry in states:
        if not isinstance(entry, cells.Holding) or entry.pin != pin or entry not in table:
            label = getattr(entry, "key", entry)
            raise CapacitanceError(f"{kind.name} {pin}: the cell cannot hold {label} while {pin} toggles")
    return [entry for entry in table if entry in states]


@dataclass(frozen=True)
class Block:
    """One toggle cycle: from a state with the pin low, up and back down."""
    pin: str
    low: cells.Holding
    high: cells.Holding


def blocks_for(kind, pin, states):
    by_state = {entry.state: entry for entry in kind.holding_states(pin)}
    result = []
    for entry in states:
        levels = entry.state.as_dict()
        if levels[pin]:
            levels = kind.flipped(levels, pin)
        low = by_state[cells.State(tuple(levels.items()))]
        high = by_state[cells.State(tuple(kind.flipped(levels, pin).items()))]
        block = Block(pin, low, high)
        if block not in result:
            result.append(block)
    return result


def write_length(kind, states):
    """Vectors of the longest write sequence into any of the holding states."""
    return max(len(kind.sequence(entry.state).vectors) for entry in states)


def vectors_to(kind, holding, count):
    """The leakage write sequence into the state, held at its last vector up to count vectors."""
    vectors = list(kind.sequence(holding.state).vectors)
    if len(vectors) > count:
        raise CapacitanceError(f"{kind.name}: write sequence of {holding.key} is longer than {count} vectors")
    return vectors + [vectors[-1]] * (count - len(vectors))


# STIMULUS
# The first toggle after the writes also moves floating stack nodes that the
# clock edges left behind. On DFFHQNx2 pin D it read 0.515 fF rising and
# 0.441 fF falling, and every later cycle 0.441 fF both ways. So the pin
# makes one unmeasured cycle and the next one is measured.

@dataclass(frozen=True)
class Timeline:
    vectors: int        # longest write sequence of the session
    retry: int = 0

    @property
    def setup_end(self):
        return self.vectors * VECTOR_S

    @property
    def toggles(self):
        return tuple(self.setup_end + k * (RAMP_S + TAIL_S) for k in range(4))

    @property
    def measured(self):
        return self.toggles[2:]

    @property
    def stop(self):
        return self.setup_end + 4 * (RAMP_S + TAIL_S)

    @property
    def end(self):
        # a find at the last time point is out of interval
        return self.stop + 10 * TSTEP_S

    @property
    def write_grid(self):
        # each retry halves the breakpoint spacing and the step limit
        return WRITE_GRID_S / 2 ** self.retry

    @property
    def edge_grid(self):
        return EDGE_GRID_S / 2 ** self.retry

    @property
    def tmax(self):
        return TMAX_S / 2 ** self.retry

    def grid(self):
        times = set()

        def span(start, stop, step):
            count = int(round((stop - start) / step))
            times.update(round(start + k * step, 16) for k in range(count + 1))

        for index in range(1, self.vectors):
            span(index * VECTOR_S - 2 * self.write_grid, index * VECTOR_S + RAMP_S + NEAR_S, self.write_grid)
        for start in self.toggles[:2]:
            span(start - 2 * self.write_grid, start + RAMP_S + NEAR_S, self.write_grid)
        for start in self.measured:
            span(start - 2 * self.edge_grid, start + EDGE_FINE_S, self.edge_grid)
            span(start + EDGE_FINE_S, start + EDGE_FINE_S + NEAR_S, self.write_grid)
        times.update(round(t, 16) for t in (self.measured[1] - LATE_S, self.stop - LATE_S, self.stop, self.end))
        return sorted(t for t in times if 0 <= t <= self.end)


def waveform(vectors, pin, measured_pin, timeline, vdd, toggles=None, end=None):
    """PWL corners of one input: the write vectors as the leakage deck drives them, then the pin's toggles."""
    # edges() gives a pin that never moves a flat corner one vector in. After a
    # one-vector write that corner would fall on the first toggle, so it goes.
    points = [point for point in decks.edges(vectors, pin, vdd) if point[0] < timeline.setup_end]
    level = vectors[-1][pin]
    if pin == measured_pin:
        for start in (timeline.toggles if toggles is None else toggles):
            points += [(start, level * vdd), (start + RAMP_S, (1 - level) * vdd)]
            level = 1 - level
    points.append((timeline.end if end is None else end, level * vdd))
    return points


def grid_source(times):
    return f"vgrid alder_grid 0 pwl({' '.join(f'{fmt(t)} 0' for t in times)})"


def nets_for(kind, tag=""):
    prefix = f"{tag}_" if tag else ""
    nets = {pin: f"{prefix}{pin.lower()}" for pin in kind.inputs + kind.outputs}
    nets.update(VDD="vdd", VSS="vss")
    return nets


def instance(subckt, kind, tag=""):
    # ports by name from the netlist's own .subckt line
    try:
        return kitmod.instance_line(subckt, f"x{tag or 1}", nets_for(kind, tag))
    except kitmod.KitError as error:
        raise CapacitanceError(str(error)) from error


def node_name(node):
    name = node.lower()
    if not re.fullmatch(r"[a-z0-9_]+", name):
        raise CapacitanceError(f"node {node} cannot name a measure")
    return name


# DECKS

def render(template_root, name, **fields):
    try:
        return decks.template(name, template_root).substitute(**fields)
    except FileNotFoundError as error:
        raise CapacitanceError(str(error)) from error
    except (KeyError, ValueError) as error:
        raise CapacitanceError(f"template {name}: {error!r}") from error


OUTPUT_TIMES = ("setup", "before", "away", "back")


def block_measures(index, kind, pin, timeline, snapshot_nodes=()):
    source = f"i(v{pin.lower()})"
    first, second = timeline.measured
    stop = timeline.stop
    lines = [
        f"meas tran s{index}_charge_1 integ {source} from={fmt(first)} to={fmt(second)}",
        f"meas tran s{index}_charge_2 integ {source} from={fmt(second)} to={fmt(stop)}",
        f"meas tran s{index}_late_1 integ {source} from={fmt(second - LATE_S)} to={fmt(second)}",
        f"meas tran s{index}_late_2 integ {source} from={fmt(stop - LATE_S)} to={fmt(stop)}",
    ]
    times = dict(zip(OUTPUT_TIMES, (timeline.toggles[0], first, second, stop)))
    for output in kind.outputs:
        for when, time in times.items():
            lines.append(f"meas tran s{index}_{output.lower()}_{when} find v({output.lower()}) at={fmt(time)}")
    # nodes with the pin low (before the measured rise) and high (before its fall)
    for node in snapshot_nodes:
        name = node_name(node)
        lines += [f"meas tran s{index}_low_{name} find v(x1.{node}) at={fmt(first)}",
                  f"meas tran s{index}_high_{name} find v(x1.{node}) at={fmt(second)}"]
    return lines


def block_names(index, kind, snapshot_nodes=()):
    names = [f"s{index}_{name}" for name in ("charge_1", "charge_2", "late_1", "late_2")]
    names += [f"s{index}_{output.lower()}_{when}" for output in kind.outputs for when in OUTPUT_TIMES]
    for node in snapshot_nodes:
        names += [f"s{index}_low_{node_name(node)}", f"s{index}_high_{node_name(node)}"]
    return names


def session_deck(cell, corner, kind, pin, indexed_blocks, timeline, kit, subckt, netlist, template_root=None,
                 snapshot_nodes=()):
    vdd = corner.vdd
    sources = "\n".join(f"v{other.lower()} {other.lower()} 0 pwl(0 0 1n 0)" for other in kind.inputs)
    states = []
    for index, block in indexed_blocks:
        vectors = vectors_to(kind, block.low, timeline.vectors)
        alters = "\n".join(
            f"alter @v{other.lower()}[pwl] = [ {pwl_text(waveform(vectors, other, pin, timeline, vdd))} ]"
            for other in kind.inputs)
        states.append(render(template_root, "capacitance_state.sp", index=index, alters=alters,
                             tstep=fmt(TSTEP_S), t_end=fmt(timeline.end), tmax=fmt(timeline.tmax),
                             measures="\n".join(block_measures(index, kind, pin, timeline, snapshot_nodes))))
    return render(template_root, "capacitance.sp", cell=cell, corner=corner.name, analysis_name=f"pin {pin}",
                  models=models_path(kit, corner), netlist=Path(netlist).resolve(), temp=fmt(corner.temp),
                  vdd=fmt(vdd), sources=sources, grid=grid_source(timeline.grid()),
                  instances=instance(subckt, kind), nodesets="", control="\n".join(states))


# CHECKS

def settled(charge, late):
    """The tail current, held over the whole window, carries under 1% of the charge."""
    window = RAMP_S + TAIL_S
    return abs(late) * window / LATE_S < SETTLED_FRACTION * abs(charge)


def rail(voltage, vdd):
    for level in (0, 1):
        if abs(voltage - level * vdd) <= LEVEL_FRACTION * vdd:
            return level
    return None


def edge_capacitance(charge, late, sense, vdd, where):
    # i(v) flows into the source's + terminal: charging the pin reads negative
    if sense == "rise" and not charge < 0 or sense == "fall" and not charge > 0:
        raise CapacitanceError(f"{where}: {sense} charge {charge:.4g} C has the wrong sign")
    if not settled(charge, late):
        raise CapacitanceError(
            f"{where}: {sense} charge {charge:.4g} C not settled, {late:.4g} C in the last {LATE_S * 1e12:g} ps")
    return abs(charge) / vdd * 1e15


def check_outputs(kind, block, values, prefix, vdd, where):
    """Every output at the rails the table gives: the low state, the high state, back."""
    low, high = block.low.state.as_dict(), block.high.state.as_dict()
    for output in kind.outputs:
        levels = [values[f"{prefix}{output.lower()}_{when}"] for when in OUTPUT_TIMES]
        rails = [rail(level, vdd) for level in levels]
        expected = [kind.output_rule(low, output), kind.output_rule(low, output),
                    kind.output_rule(high, output), kind.output_rule(low, output)]
        if rails != expected:
            raise CapacitanceError(
                f"{where}: {output} at {' '.join(fmt(v) for v in levels)} V while {block.pin} toggled,"
                f" the table gives levels {' '.join(str(level) for level in expected)}")


def block_values(kind, block, values, prefix, vdd, where):
    check_outputs(kind, block, values, prefix, vdd, where)
    return {
        block.low: edge_capacitance(values[f"{prefix}charge_1"], values[f"{prefix}late_1"], "rise", vdd, where),
        block.high: edge_capacitance(values[f"{prefix}charge_2"], values[f"{prefix}late_2"], "fall", vdd, where),
    }


# SESSIONS AND LOGS

def session(folder, deck_name, deck, kit):
    try:
        return ngspice.run(folder, deck_name, deck, kit.osdi())
    except CapacitanceError:
        raise
    except (ngspice.JobError, kitmod.KitError, OSError) as error:
        raise CapacitanceError(str(error)) from error


def log_problems(log, where):
    for line in log.splitlines():
        if LOG_PROBLEMS.search(line):
            raise CapacitanceError(f"{where}: {line.strip()}")


def read_values(log, names, where):
    got = ngspice.values(log)
    missing = [name for name in names if name not in got]
    if missing:
        raise CapacitanceError(f"{where}: measures missing from the log: {' '.join(missing)}")
    values = {name: got[name] for name in names}
    for name, value in values.items():
        if not math.isfinite(value):
            raise CapacitanceError(f"{where}: measure {name} is {value}")
    return values


def netlist_copy(cell, netlist_dir):
    path = Path(netlist_dir) / cells.flavour_of(cell) / f"{cell}.sp"
    if not path.is_file():
        raise CapacitanceError(f"netlist copy missing: {path} (run the netlists step)")
    try:
        return path, kitmod.read_subckt(path, cell)
    except kitmod.KitError as error:
        raise CapacitanceError(str(error)) from error


def models_path(kit, corner):
    try:
        return kit.models(corner.process)
    except kitmod.KitError as error:
        raise CapacitanceError(str(error)) from error


# ONE PIN

def measure_pin(cell, corner, pin, kit, netlist_dir="build/netlists", run_root="build/runs", template_root=None,
                states=None):
    """Every holding state of one pin: one ngspice session, one block a toggle cycle, retried blocks after."""
    corner = corner_of(corner)
    kind = cells.kind_of(cell)
    holding = holding_list(kind, pin, states)
    netlist, subckt = netlist_copy(cell, netlist_dir)
    pending = blocks_for(kind, pin, holding)
    count = write_length(kind, [block.low for block in pending])
    folder = Path(run_root) / corner.name / cell / f"capacitance_{pin.lower()}"
    records, cpu, sessions, retry = {}, 0.0, 0, 0
    while pending:
        timeline = Timeline(count, retry)
        name = f"pass{sessions}_r{retry}"
        indexed = list(enumerate(pending))
        deck = session_deck(cell, corner, kind, pin, indexed, timeline, kit, subckt, netlist, template_root)
        run = session(folder / name, "capacitance.sp", deck, kit)
        cpu += run.cpu_s
        sessions += 1
        found = ngspice.blocks(run.log)
        for index, _ in indexed:
            if index not in found or not found[index].closed:
                raise CapacitanceError(f"{folder / name}: state block {index} incomplete")
        missing_everywhere(found, indexed, kind, folder / name)
        again = []
        for index, block in indexed:
            outcome = block_outcome(kind, block, found[index], index, corner.vdd, f"{folder / name} {pin}")
            if isinstance(outcome, dict):
                for entry, value in outcome.items():
                    records[entry] = {"value_ff": value, "status": "ok", "reason": "", "retries": retry,
                                      "run": str(folder / name)}
            elif retry < MAX_RETRIES:
                again.append(block)
            else:
                for entry in (block.low, block.high):
                    records[entry] = {"value_ff": None, "status": "failed", "reason": outcome, "retries": retry,
                                      "run": str(folder / name)}
        pending, retry = again, retry + 1
    entries = []
    for entry in kind.holding_states(pin):
        if entry in records:
            record = {"key": entry.key, "levels": entry.state.as_dict(), "sense": entry.sense,
                      "follows": entry.follows}
            record.update(records[entry])
            entries.append(record)
    return {"states": entries, "cpu_s": round(cpu, 3), "sessions": sessions}


def block_outcome(kind, block, found, index, vdd, where):
    """{holding: fF} for both edges of a finished block, or the reason it failed."""
    prefix = f"s{index}_"
    if found.problems:
        return "; ".join(found.problems)
    got = {name: value for name, value in found.values.items() if name.startswith(prefix)}
    missing = [name for name in block_names(index, kind) if name not in got]
    if missing:
        return "missing " + " ".join(missing)
    try:
        return block_values(kind, block, got, prefix, vdd, f"{where} {block.low.key}")
    except CapacitanceError as error:
        return str(error)


def missing_everywhere(found, indexed, kind, where):
    """A measure absent from every block whose analysis finished is a broken deck."""
    finished = [index for index, _ in indexed if not found[index].aborted]
    if not finished:
        return
    absent = None
    for index in finished:
        names = {name[len(f"s{index}_"):] for name in block_names(index, kind)}
        have = {name[len(f"s{index}_"):] for name in found[index].values if name.startswith(f"s{index}_")}
        absent = (names - have) if absent is None else absent & (names - have)
    if absent:
        raise CapacitanceError(f"{where}: measures missing from every state: {' '.join(sorted(absent))}")


# ONE CELL

def measure(cell, corner, kit, netlist_dir="build/netlists", run_root="build/runs", template_root=None,
            pins=None):
    corner = corner_of(corner)
    kind = cells.kind_of(cell)
    if len({pin.lower() for pin in kind.inputs}) != len(kind.inputs):
        raise CapacitanceError(f"{cell}: input names differ only in case")
    pins = kind.inputs if pins is None else pins
    measured = {pin: measure_pin(cell, corner, pin, kit, netlist_dir, run_root, template_root) for pin in pins}
    return assemble(cell, corner, measured)


def assemble(cell, corner, pins):
    corner = corner_of(corner)
    return {"cell": cell, "corner": corner.name, "vdd": corner.vdd, "netlist": "sp", "pins": pins,
            "cpu_s": round(sum(entry["cpu_s"] for entry in pins.values()), 3)}


def result_path(results_dir, corner, cell):
    return Path(results_dir) / corner_of(corner).name / f"{cell}.cap.json"


def write_result(result, path):
    validate(result, str(path))
    write_json(result, path)


# RESULT FILES

def _positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def validate(result, source="capacitance result"):
    """The result itself, or CapacitanceError naming what is garbled."""
    if not isinstance(result, dict):
        raise CapacitanceError(f"{source}: not a JSON object")
    for key in ("cell", "corner", "pins"):
        if key not in result:
            raise CapacitanceError(f"{source}: missing {key}")
    try:
        kind = cells.kind_of(result["cell"])
    except (ValueError, TypeError, AttributeError):
        raise CapacitanceError(f"{source}: cell {result['cell']!r} is not in the cell table") from None
    if not isinstance(result["pins"], dict):
        raise CapacitanceError(f"{source}: pins is not an object")
    for pin, entry in result["pins"].items():
        if pin not in kind.inputs:
            raise CapacitanceError(f"{source}: {pin} is not an input of {kind.name}")
        where = f"{source}: pin {pin}"
        if not isinstance(entry, dict) or not isinstance(entry.get("states"), list) or not entry["states"]:
            raise CapacitanceError(f"{where}: no list of states")
        table = {holding.state: holding for holding in kind.holding_states(pin)}
        seen = set()
        for number, state in enumerate(entry["states"]):
            here = f"{where} state {number}"
            if not isinstance(state, dict):
                raise CapacitanceError(f"{here}: not an object")
            for key in ("key", "levels", "sense", "follows", "status", "value_ff"):
                if key not in state:
                    raise CapacitanceError(f"{here}: missing {key}")
            levels = state["levels"]
            if not isinstance(levels, dict) or set(levels) != set(kind.when_pins) \
                    or any(level not in (0, 1) or isinstance(level, bool) for level in levels.values()):
                raise CapacitanceError(f"{here}: levels {levels!r} do not fit {kind.name}")
            held = cells.State(tuple((name, levels[name]) for name in kind.when_pins))
            if held not in table:
                raise CapacitanceError(f"{here}: {pin} cannot toggle from {held.key} without writing a new value")
            if held in seen:
                raise CapacitanceError(f"{here}: {held.key} listed twice")
            seen.add(held)
            if state["sense"] != table[held].sense:
                raise CapacitanceError(f"{here}: sense {state['sense']!r} where {pin} leaves {held.key}"
                                       f" on a {table[held].sense}")
            if state["follows"] is not table[held].follows:
                raise CapacitanceError(f"{here}: follows {state['follows']!r} where the table gives"
                                       f" {table[held].follows}")
            if state["key"] != held.key:
                raise CapacitanceError(f"{here}: key {state['key']!r} names other levels than {held.key}")
            if state["status"] not in ("ok", "failed"):
                raise CapacitanceError(f"{here}: status {state['status']!r}")
            if state["status"] == "ok" and not _positive(state["value_ff"]):
                raise CapacitanceError(f"{here}: value_ff {state['value_ff']!r} is not a positive number")
    return result


def load_result(path):
    return validate(read_json(path, CapacitanceError), str(path))


class Incomplete(ValueError):
    """A holding state of the pin has no value: the pin gets no capacitance."""


def largest(states, sense=None):
    """The ok state of that sense (or of either) with the largest value; equal values go to the first listed."""
    best = None
    for state in states:
        if (sense is None or state["sense"] == sense) and state["status"] == "ok":
            if best is None or state["value_ff"] > best["value_ff"]:
                best = state
    return best


def least(states, sense=None):
    """As largest, for the least value."""
    best = None
    for state in states:
        if (sense is None or state["sense"] == sense) and state["status"] == "ok":
            if best is None or state["value_ff"] < best["value_ff"]:
                best = state
    return best


def pin_capacitance(result, pin):
    """Largest rising, largest falling and the larger of the two, over every holding state of the pin."""
    kind = cells.kind_of(result["cell"])
    entry = result["pins"].get(pin)
    if entry is None:
        raise Incomplete(f"{result['cell']}: no capacitance for pin {pin}")
    states = entry["states"]
    have = {(state["key"], state["status"]) for state in states}
    lacking = [holding.key for holding in kind.holding_states(pin) if (holding.key, "ok") not in have]
    if lacking:
        raise Incomplete(f"{result['cell']} pin {pin}: no value in {', '.join(lacking)}")
    rise, fall = largest(states, "rise"), largest(states, "fall")
    return {"rise_ff": rise["value_ff"], "rise_state": rise["key"], "fall_ff": fall["value_ff"],
            "fall_state": fall["key"], "capacitance_ff": max(rise["value_ff"], fall["value_ff"])}


# SECOND SIMULATIONS
# Both start from the same writes and the same unmeasured cycle as the
# charge method, at the holding states of the pin whose other levels match.

def matching_states(kind, pin, levels):
    """The pin's holding states whose other levels match."""
    chosen = [entry for entry in kind.holding_states(pin)
              if all(entry.state.as_dict()[name] == level for name, level in levels.items())]
    if not chosen:
        raise CapacitanceError(f"{kind.name} {pin}: no holding state with {levels}")
    return chosen


def charge_values(result, block):
    """The charge method's values of both states of a block, from a written result."""
    states = {state["key"]: state for state in result["pins"][block.pin]["states"]}
    values = {}
    for entry in (block.low, block.high):
        state = states.get(entry.key)
        if state is None or state["status"] != "ok":
            raise CapacitanceError(f"{result['cell']} {block.pin}: no charge value in {entry.key}")
        values[entry] = state["value_ff"]
    return values


# AC METHOD
# The transient's node voltages with the pin low and high become a .nodeset on
# every net of the cell and on the outputs, one instance at each DC level. The
# wire nodes inside the parasitic subckts follow through their resistors. The
# outputs at the .op must match the transient, so a flipped store cannot pass.
# An AC point sees no switching charge, so it serves only where the pin drives
# gates alone.

def node_vector(tag, node, kind):
    outputs = {output.lower() for output in kind.outputs}
    if node.lower() in outputs:
        return f"{tag}_{node.lower()}"
    return f"x{tag}.{node}"


def snapshots(cell, corner, kind, pin, blocks, kit, subckt, netlist, folder, template_root):
    nodes = kitmod.internal_nodes(subckt)
    timeline = Timeline(write_length(kind, [block.low for block in blocks]))
    indexed = list(enumerate(blocks))
    deck = session_deck(cell, corner, kind, pin, indexed, timeline, kit, subckt, netlist, template_root, nodes)
    run = session(folder, "snapshot.sp", deck, kit)
    log_problems(run.log, folder / "snapshot.sp")
    names = [name for index, _ in indexed for name in block_names(index, kind, nodes)]
    values = read_values(run.log, names, folder / "snapshot.sp")
    result = []
    for index, block in indexed:
        prefix = f"s{index}_"
        block_values(kind, block, values, prefix, corner.vdd, folder / "snapshot.sp")
        low = {node: values[f"{prefix}low_{node_name(node)}"] for node in nodes}
        high = {node: values[f"{prefix}high_{node_name(node)}"] for node in nodes}
        for output in kind.outputs:
            low[output] = values[f"{prefix}{output.lower()}_before"]
            high[output] = values[f"{prefix}{output.lower()}_away"]
        result.append((low, high))
    return result, run.cpu_s


def ac_parts(kind, pin, blocks, snapshot, subckt, vdd):
    sources, instances, nodesets, prints, tags = [], [], [], [], []
    for index, (block, voltages) in enumerate(zip(blocks, snapshot)):
        for side, entry, nodes in (("lo", block.low, voltages[0]), ("hi", block.high, voltages[1])):
            tag = f"{side}{index}"
            levels = entry.state.as_dict()
            for other in kind.inputs:
                extra = " ac 1" if other == pin else ""
                sources.append(f"v{tag}_{other.lower()} {tag}_{other.lower()} 0 dc {fmt(levels[other] * vdd)}{extra}")
            instances.append(instance(subckt, kind, tag))
            for node, voltage in nodes.items():
                nodesets.append(f".nodeset v({node_vector(tag, node, kind)})={fmt(voltage)}")
                prints.append(f"let op_{tag}_{node_name(node)} = v({node_vector(tag, node, kind)})")
            tags.append(tag)
    frequency = fmt(AC_FREQUENCY_HZ)
    names = [line.split()[1] for line in prints]
    control = ["op"] + prints + [f"print {' '.join(names)}", f"ac lin 1 {frequency} {frequency}"]
    control += [f"let c_{tag} = -imag(i(v{tag}_{pin.lower()})) / (2 * pi * {frequency})" for tag in tags]
    control.append(f"print {' '.join(f'c_{tag}' for tag in tags)}")
    return sources, instances, nodesets, "\n".join(control), names + [f"c_{tag}" for tag in tags]


def ac_check(cell, pin, corner, kit, result, levels, netlist_dir="build/netlists", run_root="build/runs",
             template_root=None, bound=AC_BOUND):
    """AC at 1 GHz at both DC levels of the pin against the charge method's values."""
    corner = corner_of(corner)
    kind = cells.kind_of(cell)
    blocks = blocks_for(kind, pin, matching_states(kind, pin, levels))
    netlist, subckt = netlist_copy(cell, netlist_dir)
    folder = Path(run_root) / corner.name / cell / f"capacitance_ac_{pin.lower()}"
    snapshot, cpu = snapshots(cell, corner, kind, pin, blocks, kit, subckt, netlist, folder, template_root)
    sources, instances, nodesets, control, names = ac_parts(kind, pin, blocks, snapshot, subckt, corner.vdd)
    deck = render(template_root, "capacitance.sp", cell=cell, corner=corner.name, analysis_name=f"ac {pin}",
                  models=models_path(kit, corner), netlist=Path(netlist).resolve(), temp=fmt(corner.temp),
                  vdd=fmt(corner.vdd), sources="\n".join(sources), grid="", instances="\n".join(instances),
                  nodesets="\n".join(nodesets), control=control)
    run = session(folder, "ac.sp", deck, kit)
    where = folder / "ac.sp"
    log_problems(run.log, where)
    got = read_values(run.log, names, where)
    rows = []
    for index, (block, voltages) in enumerate(zip(blocks, snapshot)):
        check_operating_point(kind, index, voltages, got, corner.vdd, where)
        low, high = got[f"c_lo{index}"] * 1e15, got[f"c_hi{index}"] * 1e15
        if not low > 0 or not high > 0:
            raise CapacitanceError(f"{where}: AC capacitance {low:.4g} fF and {high:.4g} fF, not positive")
        charge = charge_values(result, block)
        for entry in (block.low, block.high):
            row = comparison("ac", entry, charge[entry], (low + high) / 2, bound)
            row.update(ac_low_ff=low, ac_high_ff=high)
            rows.append(row)
    return {"cell": cell, "corner": corner.name, "pin": pin, "method": "ac", "levels": levels,
            "frequency_hz": AC_FREQUENCY_HZ, "bound": bound, "rows": rows,
            "cpu_s": round(cpu + run.cpu_s, 3), "run": str(folder)}


def check_operating_point(kind, index, voltages, got, vdd, where):
    # Only the outputs are compared. Floating stack nodes are not: one in
    # DFFHQNx2 sits at 0.68 V after the clock edge and relaxes to 0.03 V at DC
    # without any stored value moving.
    for side, nodes in (("lo", voltages[0]), ("hi", voltages[1])):
        for output in kind.outputs:
            voltage = nodes[output]
            value = got[f"op_{side}{index}_{node_name(output)}"]
            if rail(voltage, vdd) is None or rail(value, vdd) != rail(voltage, vdd):
                raise CapacitanceError(
                    f"{where}: .op puts {output} ({side}) at {value:.4g} V, the transient at {voltage:.4g} V")


def comparison(method, entry, charge_ff, other_ff, bound):
    for name, value in (("charge", charge_ff), (method, other_ff)):
        if not _positive(value):
            raise CapacitanceError(f"{entry.key}: {name} capacitance {value!r} is not a positive number")
    ratio = charge_ff / other_ff
    return {"state": entry.key, "sense": entry.sense, "charge_ff": charge_ff, f"{method}_ff": other_ff,
            "ratio": ratio, "pass": abs(ratio - 1) <= bound}


def agreement(rows, bound):
    """Every row within 1 +- bound; CapacitanceError naming each that is not."""
    if not rows:
        raise CapacitanceError("no second-simulation value to compare")
    outside = [row for row in rows if not abs(row["ratio"] - 1) <= bound]
    if outside:
        raise CapacitanceError(
            f"charge method against the second simulation outside {bound:.0%}: "
            + ", ".join(f"{row['state']} {row['sense']} ratio {row['ratio']:.3f}" for row in outside))
    return rows


# CONSTANT-CURRENT METHOD
# Each holding state is written and makes the unmeasured cycle as in the
# charge method. Then a switch lets go of the pin and a current source drives
# it away from the state: C = I t / dV between 10% and 90% of the swing. The
# drive fades out a tenth of the swing past each rail, so the node stops
# there, and it is constant to 1e-12 inside the measured part.

def drive_parts(kind, pin, states, timeline, subckt, vdd, current):
    release, end = timeline.measured[0], timeline.measured[0] + DRIVE_SPAN_S
    sources = [f"vrelease alder_release 0 pwl(0 1 {fmt(release)} 1 {fmt(release + TSTEP_S)} 0 {fmt(end)} 0)",
               ".model alder_switch sw vt=0.5 vh=0 ron=1 roff=1e15"]
    instances, measures, names = [], [], []
    for index, entry in enumerate(states):
        tag = f"i{index}"
        node = f"{tag}_{pin.lower()}"
        vectors = vectors_to(kind, entry, timeline.vectors)
        for other in kind.inputs:
            if other != pin:
                points = waveform(vectors, other, pin, timeline, vdd, end=end)
                sources.append(f"v{tag}_{other.lower()} {tag}_{other.lower()} 0 pwl({pwl_text(points)})")
        points = waveform(vectors, pin, pin, timeline, vdd, toggles=timeline.toggles[:2], end=end)
        if entry.sense == "rise":
            fade = f"tanh((v({node}) - {fmt(vdd * (1 + DRIVE_LOW))}) / {fmt(CLAMP_V)})"
            terminals = f"0 {node}"
        else:
            fade = f"tanh(({fmt(-vdd * DRIVE_LOW)} - v({node})) / {fmt(CLAMP_V)})"
            terminals = f"{node} 0"
        sources += [f"v{tag}_hold {node}_hold 0 pwl({pwl_text(points)})",
                    f"s{tag} {node}_hold {node} alder_release 0 alder_switch",
                    f"b{tag} {terminals} i = {fmt(current)} * (1 - v(alder_release)) * 0.5 * (1 - {fade})"]
        instances.append(instance(subckt, kind, tag))
        trig, targ = (DRIVE_LOW * vdd, DRIVE_HIGH * vdd) if entry.sense == "rise" else \
            (DRIVE_HIGH * vdd, DRIVE_LOW * vdd)
        measures.append(f"meas tran {tag}_t trig v({node}) val={fmt(trig)} td={fmt(release)} {entry.sense}=1"
                        f" targ v({node}) val={fmt(targ)} td={fmt(release)} {entry.sense}=1")
        names.append(f"{tag}_t")
        for output in kind.outputs:
            out = f"v({tag}_{output.lower()})"
            measures += [f"meas tran {tag}_{output.lower()}_before find {out} at={fmt(release)}",
                         f"meas tran {tag}_{output.lower()}_after find {out} at={fmt(end - TSTEP_S)}"]
            names += [f"{tag}_{output.lower()}_before", f"{tag}_{output.lower()}_after"]
    return sources, instances, measures, names


def drive_check(cell, pin, corner, kit, result, levels, netlist_dir="build/netlists", run_root="build/runs",
                template_root=None, bound=DRIVE_BOUND, current=DRIVE_CURRENT_A):
    """A constant-current drive away from each matching holding state against the charge method's value."""
    corner = corner_of(corner)
    kind = cells.kind_of(cell)
    states = matching_states(kind, pin, levels)
    charge = {}
    for block in blocks_for(kind, pin, states):
        charge.update(charge_values(result, block))
    netlist, subckt = netlist_copy(cell, netlist_dir)
    folder = Path(run_root) / corner.name / cell / f"capacitance_drive_{pin.lower()}"
    timeline = Timeline(write_length(kind, states))
    sources, instances, measures, names = drive_parts(kind, pin, states, timeline, subckt, corner.vdd, current)
    release = timeline.measured[0]
    end = release + DRIVE_SPAN_S
    times = {t for t in timeline.grid() if t < release}
    times.update(round(release + k * DRIVE_STEP_S, 16) for k in range(int(round(DRIVE_SPAN_S / DRIVE_STEP_S)) + 1))
    control = "\n".join([f"tran {fmt(TSTEP_S)} {fmt(end)} 0 {fmt(TMAX_S)}"] + measures)
    deck = render(template_root, "capacitance.sp", cell=cell, corner=corner.name, analysis_name=f"drive {pin}",
                  models=models_path(kit, corner), netlist=Path(netlist).resolve(), temp=fmt(corner.temp),
                  vdd=fmt(corner.vdd), sources="\n".join(sources), grid=grid_source(sorted(times)),
                  instances="\n".join(instances), nodesets="", control=control)
    run = session(folder, "drive.sp", deck, kit)
    where = folder / "drive.sp"
    log_problems(run.log, where)
    got = read_values(run.log, names, where)
    swing = (DRIVE_HIGH - DRIVE_LOW) * corner.vdd
    rows = []
    for index, entry in enumerate(states):
        tag = f"i{index}"
        levels_before = entry.state.as_dict()
        levels_after = kind.flipped(levels_before, pin)
        for output in kind.outputs:
            for when, held in (("before", levels_before), ("after", levels_after)):
                value = got[f"{tag}_{output.lower()}_{when}"]
                if rail(value, corner.vdd) != kind.output_rule(held, output):
                    raise CapacitanceError(f"{where}: {output} of {entry.key} at {value:.4g} V {when} the drive")
        seconds = got[f"{tag}_t"]
        if not seconds > 0:
            raise CapacitanceError(f"{where}: {entry.key} {entry.sense} took {seconds:.4g} s")
        rows.append(comparison("drive", entry, charge[entry], current * seconds / swing * 1e15, bound))
    return {"cell": cell, "corner": corner.name, "pin": pin, "method": "drive", "levels": levels,
            "current_a": current, "bound": bound, "rows": rows, "cpu_s": round(run.cpu_s, 3), "run": str(folder)}
