import math
import re
from dataclasses import dataclass
from pathlib import Path

from alder import cells, corners as cornermod, decks, kit as kitmod, ngspice
from alder.decks import fmt, pwl_text
from alder.measure.leakage import read_json, write_json

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "alder.limits.toml"

# TIMING
VECTOR_S = decks.STEP_S  # one write vector
RAMP_S = decks.EDGE_S    # input ramp
WINDOW_S = 50e-12        # least window after the ramp end, chosen in doc/method.md
LATE_END_S = 10e-9       # end of the late charge, from the start of the ramp
DC_SPAN_S = 0.2e-9       # span of each DC current, before the edge and at the late end
WRITE_GRID_S = 10e-12    # breakpoints around write edges and unmeasured toggles
EDGE_GRID_S = 2e-12      # breakpoints over each measured edge
EDGE_FINE_S = 50e-12     # span of the finest grid from the start of a measured edge
NEAR_S = 160e-12         # span of the write grid after a measured edge's finest grid
WRITE_NEAR_S = 60e-12    # span of the write grid after a write edge or an unmeasured toggle
SLOW_GRID_S = 50e-12     # breakpoints through the writes and to 1 ns after each ramp
SLOW_END_S = 1e-9
# On SDFHx1_R pin SI at ff_0p77v_125c with SE low the rise read 0.443 fF
# after one cycle, 0.467 after two, 0.480 after three and 0.479 after five:
# a floating stack node beside SI carries charge from one cycle to the next.
UNMEASURED_CYCLES = 3
EARLIER_TAIL_S = 1e-9    # the window of the earlier measurand after the ramp
LATE_RATIO = 1.25        # growth of the breakpoint spacing from ramp + 1 ns to the late end
TMAX_S = 1e-9            # step limit; the breakpoints hold the step small where it matters
TSTEP_S = 1e-12
MAX_RETRIES = 2

# LIMITS
# Every output within 1% of VDD of its final level at the window end, and the
# value at half the step and half the breakpoint spacing within 1%
SETTLE_BAND = 0.01
HALF_BOUND = 0.01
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
    """Writes, then the pin's toggles, each followed by the late span.

    The unmeasured cycles bring floating stack nodes to the state that the
    toggling itself keeps. Then three measured cycles follow: the measured
    one at the session's grid, one at half its breakpoint spacing, and one
    more at the session's grid. The half-step check compares the middle cycle
    with the mean of the two beside it, so that a value still drifting from
    cycle to cycle does not read as a step error."""
    vectors: int        # longest write sequence of the session
    retry: int = 0
    ramp: float = RAMP_S   # of the measured pin's toggles
    window: float = WINDOW_S   # least window after the ramp end

    @property
    def period(self):
        return LATE_END_S + self.ramp

    @property
    def setup_end(self):
        return self.vectors * VECTOR_S

    @property
    def toggles(self):
        return tuple(self.setup_end + k * self.period for k in range(2 * UNMEASURED_CYCLES + 6))

    @property
    def unmeasured(self):
        return self.toggles[:-6]

    @property
    def measured(self):
        return self.toggles[-6:-4]

    @property
    def halved(self):
        return self.toggles[-4:-2]

    @property
    def following(self):
        return self.toggles[-2:]

    @property
    def stop(self):
        return self.setup_end + len(self.toggles) * self.period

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
    def slow_grid(self):
        return SLOW_GRID_S / 2 ** self.retry

    @property
    def tmax(self):
        return TMAX_S / 2 ** self.retry

    def late_points(self, start, halving=0):
        """Breakpoints from ramp + 1 ns to the late end, their spacing growing by a fixed ratio."""
        ratio = LATE_RATIO ** (1 / 2 ** (self.retry + halving))
        points, offset = [], SLOW_END_S
        while offset < LATE_END_S - self.ramp:
            points.append(start + self.ramp + offset)
            offset *= ratio
        return points

    def grid(self):
        times = set()

        def span(start, stop, step):
            count = int(round((stop - start) / step))
            times.update(round(start + k * step, 16) for k in range(count + 1))

        span(0.0, self.setup_end, self.slow_grid)
        for index in range(1, self.vectors):
            span(index * VECTOR_S - 2 * self.write_grid, index * VECTOR_S + RAMP_S + WRITE_NEAR_S, self.write_grid)
        for start in self.toggles:
            if start in self.unmeasured:
                # nothing is measured here, and the step control alone keeps
                # the values of the measured cycles within 0.01%
                span(start - 2 * self.write_grid, start + self.ramp + WRITE_NEAR_S, self.write_grid)
            else:
                scale = 2 if start in self.halved else 1
                edge, write, slow = self.edge_grid / scale, self.write_grid / scale, self.slow_grid / scale
                span(start - 2 * edge, start + EDGE_FINE_S, edge)
                span(start + EDGE_FINE_S, start + EDGE_FINE_S + NEAR_S, write)
                span(start, start + self.ramp + SLOW_END_S, slow)
                times.update(round(t, 16) for t in self.late_points(start, scale - 1))
            times.update(round(t, 16) for t in (start - DC_SPAN_S, start + LATE_END_S - DC_SPAN_S,
                                                start + LATE_END_S))
        times.update(round(t, 16) for t in (self.stop, self.end))
        return sorted(t for t in times if 0 <= t <= self.end)


def waveform(vectors, pin, measured_pin, timeline, vdd, toggles=None, end=None):
    """PWL corners of one input: the write vectors as the leakage deck drives them, then the pin's toggles."""
    # edges() gives a pin that never moves a flat corner one vector in. After a
    # one-vector write that corner would fall on the first toggle, so it goes.
    points = [point for point in decks.edges(vectors, pin, vdd) if point[0] < timeline.setup_end]
    level = vectors[-1][pin]
    if pin == measured_pin:
        for start in (timeline.toggles if toggles is None else toggles):
            points += [(start, level * vdd), (start + timeline.ramp, (1 - level) * vdd)]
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
EDGES = (1, 2, 3, 4, 5, 6)   # the measured rise and fall, both at half the spacing, both once more


def window_lines(index, kind, edge, start, ramp, vdd, window=WINDOW_S):
    """Control lines that set s<i>_wend_<edge>: ramp end + window, or later while an output is still moving.

    An output's final level is its value at the late end. The window ends at
    the first time point after the last one where an output lies more than
    1% of VDD from it."""
    late_end = start + LATE_END_S
    wend = f"s{index}_wend_{edge}"
    lines = [f"let {wend} = {fmt(start + ramp + window)}"]
    for output in kind.outputs:
        name = f"s{index}_{output.lower()}"
        inside = f"(time ge {fmt(start)}) and (time le {fmt(late_end)})"
        lines += [f"meas tran {name}_final_{edge} find v({output.lower()}) at={fmt(late_end)}",
                  f"let {name}_off_{edge} = {inside} and (abs(v({output.lower()}) - {name}_final_{edge})"
                  f" gt {fmt(SETTLE_BAND * vdd)})",
                  f"let {name}_last_{edge} = vecmax({name}_off_{edge} * time)",
                  f"let {name}_in_{edge} = {inside} and (time gt {name}_last_{edge})",
                  f"let {name}_enter_{edge} = vecmin({name}_in_{edge} * time"
                  f" + (1 - {name}_in_{edge}) * {fmt(late_end)})",
                  f"if {name}_enter_{edge} > {wend}",
                  f"let {wend} = {name}_enter_{edge}",
                  "end"]
    # $& writes six digits, so the end goes up to a whole picosecond, which
    # six digits hold exactly below 1 us
    return lines + [f"let {wend} = ceil({wend} / 1e-12 - 1e-6) * 1e-12"]


def block_measures(index, kind, pin, timeline, vdd, snapshot_nodes=()):
    """Measure lines of one block, run only where the analysis reached its stop time.

    A window end computed from the vectors of an aborted analysis would stop
    the whole session with an invalid expression, so an aborted block leaves
    its measures out and is retried."""
    reached = f"s{index}_reached"
    body = block_body(index, kind, pin, timeline, vdd, snapshot_nodes)
    return [f"let {reached} = time[length(time) - 1]", f"if {reached} ge {fmt(timeline.stop)}"] + body + ["end"]


def block_body(index, kind, pin, timeline, vdd, snapshot_nodes=()):
    source = f"i(v{pin.lower()})"
    lines = []
    for edge, start in zip(EDGES, timeline.measured + timeline.halved + timeline.following):
        late_end = start + LATE_END_S
        wend = f"s{index}_wend_{edge}"
        lines += window_lines(index, kind, edge, start, timeline.ramp, vdd, timeline.window)
        lines += [f"meas tran s{index}_dc_{edge} avg {source} from={fmt(start - DC_SPAN_S)} to={fmt(start)}",
                  f"meas tran s{index}_charge_{edge} integ {source} from={fmt(start)} to=$&{wend}",
                  f"meas tran s{index}_late_{edge} integ {source} from=$&{wend} to={fmt(late_end)}",
                  f"meas tran s{index}_after_{edge} avg {source} from={fmt(late_end - DC_SPAN_S)}"
                  f" to={fmt(late_end)}",
                  # the earlier measurand, kept for comparison: ramp start to 1 ns after its end
                  f"meas tran s{index}_earlier_{edge} integ {source} from={fmt(start)}"
                  f" to={fmt(start + timeline.ramp + EARLIER_TAIL_S)}",
                  f"print {wend}"]
        for output in kind.outputs:
            lines.append(f"meas tran s{index}_{output.lower()}_wend_{edge} find v({output.lower()}) at=$&{wend}")
    times = dict(zip(OUTPUT_TIMES, (timeline.toggles[0],) + timeline.measured + (timeline.stop,)))
    for output in kind.outputs:
        for when, time in times.items():
            lines.append(f"meas tran s{index}_{output.lower()}_{when} find v({output.lower()}) at={fmt(time)}")
    # nodes with the pin low (before the measured rise) and high (before its fall)
    first, second = timeline.measured
    for node in snapshot_nodes:
        name = node_name(node)
        lines += [f"meas tran s{index}_low_{name} find v(x1.{node}) at={fmt(first)}",
                  f"meas tran s{index}_high_{name} find v(x1.{node}) at={fmt(second)}"]
    return lines


def block_names(index, kind, snapshot_nodes=()):
    names = [f"s{index}_{name}_{edge}" for edge in EDGES
             for name in ("wend", "dc", "charge", "late", "after", "earlier")]
    names += [f"s{index}_{output.lower()}_{name}_{edge}" for edge in EDGES for output in kind.outputs
              for name in ("final", "wend")]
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
                             measures="\n".join(block_measures(index, kind, pin, timeline, vdd, snapshot_nodes))))
    return render(template_root, "capacitance.sp", cell=cell, corner=corner.name, analysis_name=f"pin {pin}",
                  models=models_path(kit, corner), netlist=Path(netlist).resolve(), temp=fmt(corner.temp),
                  vdd=fmt(vdd), sources=sources, grid=grid_source(timeline.grid()),
                  instances=instance(subckt, kind), nodesets="", control="\n".join(states))


# CHECKS

def rail(voltage, vdd):
    for level in (0, 1):
        if abs(voltage - level * vdd) <= LEVEL_FRACTION * vdd:
            return level
    return None


def edge_values(values, prefix, edge, start, sense, kind, vdd, where, ramp=RAMP_S, least=WINDOW_S):
    """Capacitance, late charge and window of one measured edge."""
    wend = values[f"{prefix}wend_{edge}"]
    window = wend - start
    late_end = start + LATE_END_S
    if not ramp + least - TSTEP_S <= window <= LATE_END_S:
        raise CapacitanceError(f"{where}: {sense} window {window * 1e12:.4g} ps outside"
                               f" {(ramp + least) * 1e12:g} ps to {LATE_END_S * 1e12:g} ps")
    for output in kind.outputs:
        final = values[f"{prefix}{output.lower()}_final_{edge}"]
        at_end = values[f"{prefix}{output.lower()}_wend_{edge}"]
        if not settled_output(at_end, final, vdd):
            raise CapacitanceError(f"{where}: {output} at {at_end:.4g} V at the {sense} window end, "
                                   f"{abs(at_end - final) / vdd:.2%} of VDD from its final {final:.4g} V")
    # the pin's DC current, gate tunnelling, flows through the whole window
    charge = values[f"{prefix}charge_{edge}"] - values[f"{prefix}dc_{edge}"] * window
    late = values[f"{prefix}late_{edge}"] - values[f"{prefix}after_{edge}"] * (late_end - wend)
    earlier = abs(values[f"{prefix}earlier_{edge}"]) / vdd * 1e15
    return {"value_ff": edge_capacitance(charge, sense, vdd, where), "late_fc": late_charge_fc(late, sense),
            "window_ps": window * 1e12, "earlier_ff": earlier}


def settled_output(voltage, final, vdd):
    return abs(voltage - final) <= SETTLE_BAND * vdd


def edge_capacitance(charge, sense, vdd, where):
    # i(v) flows into the source's + terminal: charging the pin reads negative
    if sense == "rise" and not charge < 0 or sense == "fall" and not charge > 0:
        raise CapacitanceError(f"{where}: {sense} charge {charge:.4g} C has the wrong sign")
    return abs(charge) / vdd * 1e15


def late_charge_fc(late, sense):
    """Charge after the window in the sense of the edge, in fC: positive where it adds to the edge's charge."""
    return (-late if sense == "rise" else late) * 1e15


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


def block_values(kind, block, values, prefix, timeline, vdd, where):
    """{holding: record} for the measured rise from the low state and fall from the high state.

    A record whose half-step value lies more than 1% from the mean of the
    cycles beside it is failed."""
    check_outputs(kind, block, values, prefix, vdd, where)
    records = {}
    starts = timeline.measured + timeline.halved + timeline.following
    for entry, sense, edges in ((block.low, "rise", (1, 3, 5)), (block.high, "fall", (2, 4, 6))):
        record, halved, following = (
            edge_values(values, prefix, edge, starts[edge - 1], sense, kind, vdd, where, timeline.ramp,
                        timeline.window) for edge in edges)
        record.update(half_ff=halved["value_ff"], next_ff=following["value_ff"], status="ok", reason="")
        moved = half_step_move(record["value_ff"], halved["value_ff"], following["value_ff"])
        if moved is not None:
            record.update(status="failed", reason=moved)
        records[entry] = record
    return records


def half_step_move(value, halved, following):
    """None where the value at half the spacing lies within 1% of the mean of the cycles beside it."""
    beside = (value + following) / 2
    moved = halved / beside - 1
    if abs(moved) <= HALF_BOUND:
        return None
    return (f"half step moves the value {moved:+.2%} ({beside:.4g} fF, the mean of {value:.4g} and"
            f" {following:.4g} fF, to {halved:.4g} fF)")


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
                states=None, ramp=RAMP_S, window=WINDOW_S):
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
        timeline = Timeline(count, retry, ramp, window)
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
            outcome = block_outcome(kind, block, found[index], index, timeline, corner.vdd, f"{folder / name} {pin}")
            if isinstance(outcome, dict):
                for entry, record in outcome.items():
                    records[entry] = dict(record, retries=retry, run=str(folder / name))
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
            if record["status"] != "ok":
                record["value_ff"] = None
            entries.append(record)
    return {"states": entries, "cpu_s": round(cpu, 3), "sessions": sessions}


def block_outcome(kind, block, found, index, timeline, vdd, where):
    """{holding: figures} for both edges of a finished block, or the reason it failed."""
    prefix = f"s{index}_"
    if found.problems:
        return "; ".join(found.problems)
    got = {name: value for name, value in found.values.items() if name.startswith(prefix)}
    missing = [name for name in block_names(index, kind) if name not in got]
    if missing:
        return "missing " + " ".join(missing)
    try:
        return block_values(kind, block, got, prefix, timeline, vdd, f"{where} {block.low.key}")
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
            if state["status"] == "ok":
                ok_figures(state, here)
    return result


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def ok_figures(state, where):
    for key in ("value_ff", "half_ff", "next_ff"):
        if not _positive(state.get(key)):
            raise CapacitanceError(f"{where}: {key} {state.get(key)!r} is not a positive number")
    if not _number(state.get("late_fc")):
        raise CapacitanceError(f"{where}: late_fc {state.get('late_fc')!r} is not a number")
    window = state.get("window_ps")
    low, high = (RAMP_S + WINDOW_S - TSTEP_S) * 1e12, LATE_END_S * 1e12
    if not _number(window) or not low <= window <= high:
        raise CapacitanceError(f"{where}: window_ps {window!r} is not between {low:g} and {high:g}")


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


def cycle_move(state):
    """The move of an ok state's value to the cycle after the half-step one, as a share of the value."""
    return state["next_ff"] / state["value_ff"] - 1


def largest_cycle_move(states):
    """The ok state whose value moves most in magnitude to the later cycle; equal moves go to the first listed."""
    best = None
    for state in states:
        if state["status"] == "ok" and (best is None or abs(cycle_move(state)) > abs(cycle_move(best))):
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

def named_state(kind, pin, key):
    """The pin's holding state whose key is given, in a list."""
    chosen = [entry for entry in kind.holding_states(pin) if entry.key == key]
    if not chosen:
        raise CapacitanceError(f"{kind.name} {pin}: no holding state {key}")
    return chosen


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
        block_values(kind, block, values, prefix, timeline, corner.vdd, folder / "snapshot.sp")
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
        points = waveform(vectors, pin, pin, timeline, vdd, toggles=timeline.unmeasured, end=end)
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
    base = Path(run_root) / corner.name / cell / f"capacitance_drive_{pin.lower()}"
    # an abort at a write edge runs again at half the spacing, as a capacitance block does
    for retry in range(MAX_RETRIES + 1):
        timeline = Timeline(write_length(kind, states), retry)
        sources, instances, measures, names = drive_parts(kind, pin, states, timeline, subckt, corner.vdd, current)
        release = timeline.measured[0]
        end = release + DRIVE_SPAN_S
        times = {t for t in timeline.grid() if t < release}
        times.update(round(release + k * DRIVE_STEP_S, 16)
                     for k in range(int(round(DRIVE_SPAN_S / DRIVE_STEP_S)) + 1))
        control = "\n".join([f"tran {fmt(TSTEP_S)} {fmt(end)} 0 {fmt(timeline.tmax)}"] + measures)
        deck = render(template_root, "capacitance.sp", cell=cell, corner=corner.name, analysis_name=f"drive {pin}",
                      models=models_path(kit, corner), netlist=Path(netlist).resolve(), temp=fmt(corner.temp),
                      vdd=fmt(corner.vdd), sources="\n".join(sources), grid=grid_source(sorted(times)),
                      instances="\n".join(instances), nodesets="", control=control)
        folder = base if retry == 0 else base / f"r{retry}"
        run = session(folder, "drive.sp", deck, kit)
        where = folder / "drive.sp"
        if not run.aborted or retry == MAX_RETRIES:
            break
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
            "current_a": current, "bound": bound, "rows": rows, "cpu_s": round(run.cpu_s, 3), "run": str(folder),
            "retries": retry}


# SLEW AND DRIVE RATE
# One pin state and its partner at several input ramps, and the drive at
# several currents, to show how the single Liberty number depends on slew

SWEEP_RAMPS_S = (20e-12, 40e-12, 80e-12)
SWEEP_CURRENTS_A = (1e-6, 5e-6, 20e-6)
SWEEP_WINDOWS_S = (10e-12, 20e-12, 50e-12, 100e-12, 200e-12)


def ramp_sweep(cell, corner, pin, key, kit, netlist_dir="build/netlists", run_root="build/runs",
               template_root=None, ramps=SWEEP_RAMPS_S):
    """Rows of the charge method at each ramp, for the holding state named by key and its partner."""
    corner = corner_of(corner)
    kind = cells.kind_of(cell)
    chosen = named_state(kind, pin, key)
    rows = []
    for ramp in ramps:
        folder = Path(run_root) / f"ramp_{ramp * 1e12:g}ps"
        measured = measure_pin(cell, corner, pin, kit, netlist_dir, folder, template_root, chosen, ramp)
        for state in measured["states"]:
            if state["status"] != "ok":
                raise CapacitanceError(f"{cell} {pin} {state['key']} at a {ramp * 1e12:g} ps ramp: {state['reason']}")
            rows.append({"ramp_ps": ramp * 1e12, "state": state["key"], "sense": state["sense"],
                         "value_ff": state["value_ff"], "half_ff": state["half_ff"], "next_ff": state["next_ff"],
                         "late_fc": state["late_fc"],
                         "window_ps": state["window_ps"], "earlier_ff": state["earlier_ff"],
                         "cpu_s": measured["cpu_s"]})
    return rows


def window_sweep(cell, corner, pin, levels, kit, netlist_dir="build/netlists", run_root="build/runs",
                 template_root=None, windows=SWEEP_WINDOWS_S):
    """Rows of the charge method at each least window, for the holding states whose other levels match."""
    corner = corner_of(corner)
    kind = cells.kind_of(cell)
    chosen = matching_states(kind, pin, levels)
    rows = []
    for window in windows:
        folder = Path(run_root) / f"window_{window * 1e12:g}ps"
        measured = measure_pin(cell, corner, pin, kit, netlist_dir, folder, template_root, chosen, window=window)
        for state in measured["states"]:
            if state["status"] != "ok":
                raise CapacitanceError(f"{cell} {pin} {state['key']} with a {window * 1e12:g} ps window:"
                                       f" {state['reason']}")
            rows.append({"cell": cell, "corner": corner.name, "pin": pin, "least_ps": window * 1e12,
                         "ramp_ps": RAMP_S * 1e12,
                         "state": state["key"], "sense": state["sense"], "value_ff": state["value_ff"],
                         "window_ps": state["window_ps"], "cpu_s": measured["cpu_s"]})
    return rows


def drive_sweep(cell, corner, pin, levels, result, kit, netlist_dir="build/netlists", run_root="build/runs",
                template_root=None, currents=SWEEP_CURRENTS_A):
    """The constant-current drive at each current against the charge method's values of the result."""
    rows = []
    for current in currents:
        check = drive_check(cell, pin, corner, kit, result, levels, netlist_dir,
                            Path(run_root) / f"drive_{current * 1e6:g}ua", template_root, current=current)
        rows += [dict(row, current_ua=current * 1e6) for row in check["rows"]]
    return rows


# LATE CHARGE BY COUPLING
# A second route to the late charge on the plain netlist: with the pin held,
# the charge into the gates it drives moves only as their sources and drains
# move, dQ = -(cgs dVs + cgd dVd) for each device, with the model's own
# capacitances read at both ends of the late span and averaged.

def late_by_coupling(cell, corner, pin, key, kit, netlist_dir="build/netlists", run_root="build/runs",
                     template_root=None):
    """(late charge from the pin current, late charge from coupling) in fC, on the .cdl copy."""
    corner = corner_of(corner)
    kind = cells.kind_of(cell)
    holding = named_state(kind, pin, key)
    netlist = Path(netlist_dir) / cells.flavour_of(cell) / f"{cell}.cdl"
    if not netlist.is_file():
        raise CapacitanceError(f"netlist copy missing: {netlist} (run the netlists step)")
    subckt = kitmod.read_subckt(netlist, cell)
    block = blocks_for(kind, pin, holding)[0]
    edge = 1 if holding[0] == block.low else 2
    ports = {port.lower(): port for port in subckt.ports}
    top = {port.lower(): net for port, net in nets_for(kind).items()}
    gated = [device for device in subckt.devices if device.terminals[1].lower() == pin.lower()]
    if not gated:
        raise CapacitanceError(f"{cell}: no device has its gate on {pin}")

    def node(net):
        return f"v({top[net.lower()]})" if net.lower() in ports else f"v(x1.{net})"

    # an abort at a write edge runs again at half the spacing, as a capacitance block does
    for retry in range(MAX_RETRIES + 1):
        timeline = Timeline(write_length(kind, [block.low]), retry)
        start = timeline.measured[edge - 1]
        late_end = start + LATE_END_S
        saves, lines, names = [], [f"if s0_reached ge {fmt(timeline.stop)}"], []
        for number, device in enumerate(gated):
            instance = f"@n.x1.{device.name.lower()}"
            for cap in ("cgs", "cgd"):
                saves.append(f"{instance}[{cap}]")
                for when, time in (("w", f"$&s0_wend_{edge}"), ("l", fmt(late_end))):
                    lines.append(f"meas tran k{number}_{cap}_{when} find {instance}[{cap}] at={time}")
                    names.append(f"k{number}_{cap}_{when}")
            for terminal, net in (("d", device.terminals[0]), ("s", device.terminals[2])):
                for when, time in (("w", f"$&s0_wend_{edge}"), ("l", fmt(late_end))):
                    lines.append(f"meas tran k{number}_{terminal}_{when} find {node(net)} at={time}")
                    names.append(f"k{number}_{terminal}_{when}")
        lines.append("end")
        deck = session_deck(cell, corner, kind, pin, [(0, block)], timeline, kit, subckt, netlist, template_root)
        deck = deck.replace("\ntran ", f"\nsave all {' '.join(saves)}\ntran ", 1)
        deck = deck.replace('echo "alder state 0 end"', "\n".join(lines) + '\necho "alder state 0 end"', 1)
        folder = Path(run_root) / corner.name / cell / f"late_coupling_{pin.lower()}" / f"r{retry}"
        run = session(folder, "coupling.sp", deck, kit)
        if not run.aborted or retry == MAX_RETRIES:
            break
    log_problems(run.log, folder / "coupling.sp")
    values = read_values(run.log, names + block_names(0, kind), folder / "coupling.sp")
    figures = block_values(kind, block, values, "s0_", timeline, corner.vdd, folder / "coupling.sp")
    direct = figures[holding[0]]["late_fc"]
    coupled = 0.0
    for number in range(len(gated)):
        for terminal, cap in (("s", "cgs"), ("d", "cgd")):
            mean = (values[f"k{number}_{cap}_w"] + values[f"k{number}_{cap}_l"]) / 2
            moved = values[f"k{number}_{terminal}_l"] - values[f"k{number}_{terminal}_w"]
            coupled -= mean * moved
    # charge into the gates, in the sense of the edge as late_charge_fc gives it
    coupled_fc = coupled * 1e15 if holding[0].sense == "rise" else -coupled * 1e15
    return {"cell": cell, "corner": corner.name, "pin": pin, "state": key, "sense": holding[0].sense,
            "direct_fc": direct, "coupling_fc": coupled_fc, "devices": [device.name for device in gated],
            "cpu_s": round(run.cpu_s, 3), "run": str(folder)}
