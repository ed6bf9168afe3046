import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from alder import cells, decks, downstream, kit as kitmod, ngspice, wholesim
from alder.decks import fmt, pwl_text
from alder.measure import leakage

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "dynamic_power.tcl"
DESIGN = "shift16"
CLOCK = "clk"
SERIAL = "serial_in"
PENDING_CHECK = "dynamic-power"

# PATTERN
# One clock period a bit. serial_in alternates, so once the register is full
# every register and every inverter moves once a cycle and the clock twice.
PERIOD_S = 1e-9
FILL_CYCLES = 16          # rising edges before the measured window
MEASURED_CYCLES = 4       # two periods of the pattern
FIRST_RISE_S = 0.5e-9
TRANSITION_S = 20e-12     # 10% to 90%, as OpenSTA's input transition
# serial_in moves after the rising edge, as the output of a register before
# it would, so that every D of the chain moves with CLK high
SERIAL_DELAY_S = 50e-12

# STEP
# ngspice cuts its step to a tenth of the breakpoint spacing after each
# breakpoint and at most doubles it a step, so flat breakpoints 2.5 ps apart
# hold the step near 1 ps where the cells switch. The step may grow to 50 ps
# between those spans. The register is filled on a coarser grid, because only
# its logic levels matter there; with no grid in the fill the run aborted
# ("timestep too small") at the second rising edge, and with a grid at the
# rising edges alone after the second falling edge. Probes at tt_0p70v_25c
# read 41.734, 41.740 and 41.764 fJ a cycle with 1.25, 2.5 and 5 ps in the
# window. CLK to QN takes about 60 ps here and the inverter follows within
# 20 ps: a dense span of 150 ps after the rising edge read 0.004% below one
# of 200 ps, with 13% fewer time points.
SPACING_S = 2.5e-12
FILL_SPACING_S = 5e-12
COARSE_STEP_S = 50e-12
DENSE_BEFORE_S = 10e-12
DENSE_RISE_S = 150e-12    # after the clock's rising ramp starts: CLK to QN, then the inverter
DENSE_MOVE_S = 100e-12    # after a falling clock ramp (the master latches open) or a move of serial_in
MAX_RETRIES = 1           # a retry halves both grids

# LIMITS
TOTAL_FRACTION = 0.10     # OpenSTA's total against ngspice's, the specification's bound
PERIODIC_FRACTION = 0.01  # energy of the two pattern periods of the window
DENSITY_FRACTION = 1e-5   # read back, OpenSTA prints six digits
DUTY_TOLERANCE = 5e-4     # read back, printed with three decimals
SLEW_TOLERANCE_PS = 1e-3
SLEW_THRESHOLDS = {"slew_lower_threshold_pct_rise": 10.0, "slew_upper_threshold_pct_rise": 90.0,
                   "slew_lower_threshold_pct_fall": 10.0, "slew_upper_threshold_pct_fall": 90.0,
                   "slew_derate_from_library": 1.0}


class DynamicPowerError(Exception):
    pass


# SCHEDULE

@dataclass(frozen=True)
class Schedule:
    period: float = PERIOD_S
    fill: int = FILL_CYCLES
    measured: int = MEASURED_CYCLES
    transition: float = TRANSITION_S
    spacing: float = SPACING_S
    fill_spacing: float = FILL_SPACING_S

    def __post_init__(self):
        if self.fill < 16:
            raise ValueError(f"{self.fill} fill cycles cannot fill a 16-bit register")
        if self.measured < 2 or self.measured % 2:
            raise ValueError(f"{self.measured} measured cycles: the window holds whole periods of the pattern, "
                             f"two at least")

    @property
    def cycles(self):
        return self.fill + self.measured

    @property
    def ramp(self):
        # 0 to 100% of the ramp whose 10% to 90% time is the transition, as
        # OpenSTA reads it with the library's thresholds (SLEW_THRESHOLDS)
        return self.transition / 0.8

    def rise(self, cycle):
        """Start of the rising ramp of cycle, counted from 1."""
        return FIRST_RISE_S + (cycle - 1) * self.period

    def fall(self, cycle):
        return self.rise(cycle) + self.period / 2

    def serial_move(self, cycle):
        return self.rise(cycle) + SERIAL_DELAY_S

    @property
    def window(self):
        return self.rise(self.fill + 1), self.rise(self.cycles + 1)

    @property
    def t_end(self):
        return self.window[1]

    def retried(self):
        return Schedule(self.period, self.fill, self.measured, self.transition, self.spacing / 2,
                        self.fill_spacing / 2)


def serial_bit(cycle):
    """serial_in after the rising edge of cycle; cycle 0 is the level from power-up."""
    return cycle % 2


def vectors(schedule):
    """Logic vectors in time order, with the cycle that each belongs to and its start and end in s.

    A vector holds from its start to the next one's."""
    result = [({CLOCK: 0, SERIAL: serial_bit(0)}, 0, 0.0)]
    for cycle in range(1, schedule.cycles + 1):
        result.append(({CLOCK: 1, SERIAL: serial_bit(cycle - 1)}, cycle, schedule.rise(cycle)))
        result.append(({CLOCK: 1, SERIAL: serial_bit(cycle)}, cycle, schedule.serial_move(cycle)))
        result.append(({CLOCK: 0, SERIAL: serial_bit(cycle)}, cycle, schedule.fall(cycle)))
    ends = [start for _, _, start in result[1:]] + [schedule.t_end]
    return [(vector, cycle, start, end) for (vector, cycle, start), end in zip(result, ends)]


def waveforms(schedule, vdd):
    """PWL corner points of each input port: a straight ramp at each move."""
    points = {}
    for port in (CLOCK, SERIAL):
        level = None
        corners = []
        for vector, _, start, _ in vectors(schedule):
            if level is None:
                corners.append((0.0, vector[port] * vdd))
            elif vector[port] != level:
                corners.append((start, level * vdd))
                corners.append((start + schedule.ramp, vector[port] * vdd))
            level = vector[port]
        points[port] = corners
    return points


def high_spans(schedule, port, start, end):
    """Spans of [start, end] from the start of each rising ramp of port to the start of its next falling ramp.

    A driver's pull-up delivers the charge of these spans."""
    spans, rising = [], None
    for vector, _, at, _ in vectors(schedule):
        level = vector[port]
        if level == 1 and rising is None:
            rising = at
        elif level == 0 and rising is not None:
            spans.append((rising, at))
            rising = None
    if rising is not None:
        spans.append((rising, math.inf))
    # vectors repeat a level, so only moves start or end a span
    clipped = [(max(a, start), min(b, end)) for a, b in spans if b > start and a < end]
    return [(a, b) for a, b in clipped if b > a]


def grid(schedule, vdd):
    """Breakpoint times: dense about every input move, finer inside the window, flat elsewhere."""
    window_start, t_end = schedule.window
    times = {0.0, t_end}
    for port, points in waveforms(schedule, vdd).items():
        for index in range(1, len(points), 2):
            start = points[index][0]
            rising = points[index + 1][1] > points[index][1]
            span = DENSE_RISE_S if port == CLOCK and rising else DENSE_MOVE_S
            spacing = schedule.spacing if start >= window_start - DENSE_RISE_S else schedule.fill_spacing
            count = int(math.ceil((span + DENSE_BEFORE_S) / spacing))
            times.update(round(start - DENSE_BEFORE_S + k * spacing, 16) for k in range(count + 1))
    return sorted(t for t in times if 0.0 <= t <= t_end)


# LOGIC
# The pattern run through our evaluation of the mapped netlist, vector by vector

@dataclass
class Logic:
    levels: list                # per vector: {net: level} after it settles
    vectors: list               # as vectors() gives them
    registers: list             # instance names of the sequential cells
    nets_after_cycle: dict      # cycle to {net: level} at its end


def evaluate(netlist, schedule):
    steps = vectors(schedule)
    trace, levels = None, []
    for vector, _, _, _ in steps:
        trace = downstream.simulate(netlist, [vector], trace)
        levels.append(dict(trace.nets))
    registers = sorted(name for name, instance in netlist.instances.items()
                       if downstream._kind(instance).sequential)
    after = {}
    for index, (_, cycle, _, _) in enumerate(steps):
        after[cycle] = levels[index]
    return Logic(levels, steps, registers, after)


def register_levels(netlist, logic, cycle):
    result = {}
    for name in logic.registers:
        instance = netlist.instances[name]
        kind = downstream._kind(instance)
        result[name] = logic.nets_after_cycle[cycle].get(instance.pins[kind.observe])
    return result


def toggle_problems(netlist, logic, schedule):
    """Registers that do not move in some cycle after the fill, or whose level is unknown."""
    problems = []
    if not logic.registers:
        return [f"{netlist.top}: no register"]
    for cycle in range(schedule.fill + 1, schedule.cycles + 1):
        before = register_levels(netlist, logic, cycle - 1)
        now = register_levels(netlist, logic, cycle)
        for name in logic.registers:
            if before[name] is None or now[name] is None:
                problems.append(f"cycle {cycle}: {name} has no known level")
            elif before[name] == now[name]:
                problems.append(f"cycle {cycle}: {name} holds {now[name]}")
    return problems


@dataclass(frozen=True)
class Activity:
    density: float              # transitions a second
    duty: float


def net_activities(logic, schedule):
    """Transitions a second and the fraction of time high of every net over the measured window."""
    start, end = schedule.window
    length = end - start
    nets = set()
    for levels in logic.levels:
        nets.update(levels)
    result = {}
    for net in sorted(nets, key=str):
        moves, high, previous = 0, 0.0, None
        for index, (_, _, at, until) in enumerate(logic.vectors):
            level = downstream._level(logic.levels[index], net)
            if level is None:
                if until > start:
                    raise DynamicPowerError(f"net {net} has no level in the measured window")
                continue
            if at >= start and previous is not None and level != previous:
                moves += 1
            overlap = min(until, end) - max(at, start)
            if overlap > 0:
                high += level * overlap
            previous = level
        result[net] = Activity(moves / length, high / length)
    return result


def pin_activities(netlist, activities):
    """Activity of every input and output pin of every instance and of every input port but the clock."""
    pins, ports = {}, {}
    for name, instance in sorted(netlist.instances.items()):
        kind = downstream._kind(instance)
        for pin in kind.inputs + kind.outputs:
            net = instance.pins[pin]
            pins[f"{name}/{pin}"] = activities[net] if net not in ("0", "1") else Activity(0.0, float(net))
    for port in netlist.inputs():
        ports[port] = activities[netlist.ports[port][1]]
    return pins, ports


def clock_pins(netlist):
    net = netlist.ports[CLOCK][1]
    return sorted(f"{name}/{pin}" for name, instance in netlist.instances.items()
                  for pin, pin_net in instance.pins.items() if pin_net == net)


# OPENSTA

_THRESHOLD = re.compile(r"^\s*(slew_\w+_threshold_pct_\w+|slew_derate_from_library)\s*:\s*([^;]*);", re.M)


def threshold_problems(liberty_text):
    """The library reads a transition between 10% and 90% with no derate, as the ngspice ramps are drawn."""
    found = {}
    for name, value in _THRESHOLD.findall(liberty_text):
        found.setdefault(name, value.strip())
    problems = []
    for name, wanted in SLEW_THRESHOLDS.items():
        try:
            value = float(found[name])
        except (KeyError, ValueError):
            problems.append(f"library {name} is {found.get(name, 'missing')}, not {wanted:g}")
            continue
        if value != wanted:
            problems.append(f"library {name} is {value:g}, not {wanted:g}")
    return problems


def write_activities(path, pins, ports):
    # densities in transitions a picosecond, the unit that the script sets
    lines = [f"pin {name} {activity.density * 1e-12:.12g} {activity.duty:.12g}" for name, activity in pins.items()]
    lines += [f"port {name} {activity.density * 1e-12:.12g} {activity.duty:.12g}"
              for name, activity in ports.items() if name != CLOCK]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def run_sta(liberty_path, verilog_path, top, activity_path, schedule, folder):
    environment = {"ALDER_LIBERTY": Path(liberty_path).resolve(), "ALDER_NETLIST": Path(verilog_path).resolve(),
                   "ALDER_TOP": top, "ALDER_ACTIVITIES": Path(activity_path).resolve(), "ALDER_CLOCK": CLOCK,
                   "ALDER_PERIOD_PS": fmt(schedule.period * 1e12),
                   "ALDER_TRANSITION_PS": fmt(schedule.transition * 1e12)}
    try:
        return downstream._tool(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], environment, Path(folder),
                                "sta.log")
    except downstream.DownstreamError as error:
        raise DynamicPowerError(str(error)) from None


_FLOAT = downstream._FLOAT
_UNIT = re.compile(rf"^alder time unit ({_FLOAT})\s*$")
_SLEW = re.compile(rf"^alder slew (\S+) ({_FLOAT}) ({_FLOAT})\s*$")
_NET = re.compile(r"^Net (\S+)\s*$")
_CAPACITANCE = re.compile(rf"^\s*(Pin|Total|Wire) capacitance: ({_FLOAT})(?:-({_FLOAT}))?\s*$")


@dataclass
class StaReport:
    power: downstream.PowerReport
    time_unit: float                              # s, the unit of -density
    slews: dict = field(default_factory=dict)     # pin to (rise, fall) in ps
    nets: dict = field(default_factory=dict)      # input port net to {"total": fF, "wire": fF}, the larger edge


def parse_sta(text):
    try:
        power = downstream.parse_power(text)
    except downstream.DownstreamError as error:
        raise DynamicPowerError(str(error)) from None
    lines = [line.rstrip() for line in text.splitlines()]
    units = [line for line in lines if line.startswith("alder time unit")]
    if len(units) != 1 or not _UNIT.match(units[0]):
        raise DynamicPowerError(f"OpenSTA output lacks one readable time unit line ({len(units)} found)")
    report = StaReport(power, float(_UNIT.match(units[0]).group(1)))
    for line in lines:
        if line.startswith("alder slew"):
            match = _SLEW.match(line)
            if not match:
                raise DynamicPowerError(f"OpenSTA slew line not read: {line!r}")
            report.slews[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    try:
        section = downstream._section(lines, "nets")
    except downstream.DownstreamError as error:
        raise DynamicPowerError(str(error)) from None
    net = None
    for line in section:
        match = _NET.match(line)
        if match:
            net = match.group(1)
            report.nets[net] = {}
            continue
        match = _CAPACITANCE.match(line)
        if match:
            if net is None:
                raise DynamicPowerError(f"OpenSTA net line outside a net: {line!r}")
            values = [float(value) for value in match.groups()[1:] if value is not None]
            report.nets[net][match.group(1).lower()] = max(values)
        elif "capacitance" in line:
            raise DynamicPowerError(f"OpenSTA net line not read: {line!r}")
    for net, found in report.nets.items():
        if not {"total", "wire"} <= set(found):
            raise DynamicPowerError(f"OpenSTA net {net}: no total and wire capacitance")
    return report


def activity_problems(report, pins, ports, clocked, period):
    """Every pin and input port holds what we set, or for the clock what the clock gives; nothing else was set."""
    problems = []
    wanted = dict(pins)
    # the clock port takes its activity from create_clock, two moves a period
    wanted.update(ports)
    for name, activity in sorted(wanted.items()):
        got = report.activities.get(name)
        if got is None:
            problems.append(f"{name}: no activity read back")
            continue
        density, duty, origin = got
        if abs(density - activity.density) > DENSITY_FRACTION * max(activity.density, 1.0):
            problems.append(f"{name}: density {density:.6g}/s where {activity.density:.6g}/s was set")
        if abs(duty - activity.duty) > DUTY_TOLERANCE:
            problems.append(f"{name}: duty {duty:g} where {activity.duty:g} was set")
        expected = ("clock",) if name == CLOCK else ("user", "clock") if name in clocked else ("user",)
        if origin not in expected:
            problems.append(f"{name}: activity from {origin}, not {' or '.join(expected)}")
    for name in sorted(set(report.activities) - set(wanted)):
        problems.append(f"{name}: read back but given no activity")
    clock = ports.get(CLOCK)
    if clock is not None and abs(clock.density * period - 2) > DENSITY_FRACTION:
        problems.append(f"{CLOCK}: the pattern gives {clock.density * period:g} moves a period, not 2")
    return problems


def slew_problems(report, netlist, transition_ps):
    """Every pin on an input port's net sees the input transition."""
    problems = []
    for port in netlist.inputs():
        net = netlist.ports[port][1]
        for name, instance in sorted(netlist.instances.items()):
            for pin, pin_net in sorted(instance.pins.items()):
                if pin_net != net:
                    continue
                got = report.slews.get(f"{name}/{pin}")
                if got is None:
                    problems.append(f"{name}/{pin}: no slew read back")
                elif any(abs(value - transition_ps) > SLEW_TOLERANCE_PS for value in got):
                    problems.append(f"{name}/{pin} on {port}: slews {got[0]:g} and {got[1]:g} ps, not "
                                    f"{transition_ps:g} ps")
    return problems


def sta_figures(report, ports, vdd, period):
    """OpenSTA's power in W and energy a cycle in fJ, with the switching that its nets from ports would have."""
    total = report.power.total
    figures = {f"{name}_w": total[name] for name in downstream.POWER_FIELDS}
    figures.update({f"{name}_fj": total[name] * period * 1e15 for name in downstream.POWER_FIELDS})
    instance_switching = sum(row["switching"] for row in report.power.instances.values())
    figures["instance_switching_w"] = instance_switching
    port_nets = {}
    for port, activity in sorted(ports.items()):
        found = report.nets.get(port)
        if found is None:
            raise DynamicPowerError(f"OpenSTA reports no net {port}")
        # 0.5 C V^2 a move, OpenSTA's own switching rule on the larger edge's capacitance
        watts = 0.5 * found["total"] * 1e-15 * vdd ** 2 * activity.density
        port_nets[port] = {"capacitance_ff": found["total"], "wire_ff": found["wire"], "switching_w": watts,
                           "switching_fj": watts * period * 1e15}
    figures["ports"] = port_nets
    return figures


def sta_problems(figures):
    problems = []
    # Switching on a net driven by a port would show as total switching above
    # the sum of the instances' switching, which OpenSTA 3.1.0 does not give
    difference = figures["switching_w"] - figures["instance_switching_w"]
    if abs(difference) > 1e-6 * max(figures["switching_w"], 1e-30):
        problems.append(f"OpenSTA's total switching {figures['switching_w']:.8g} W is not the sum of its instances' "
                        f"{figures['instance_switching_w']:.8g} W, so nets from ports may be in it")
    for port, net in figures["ports"].items():
        if net["wire_ff"] != 0:
            problems.append(f"net {port} has {net['wire_ff']:g} fF of wire, where no wire load is wanted")
    if figures["total_w"] <= 0:
        problems.append(f"OpenSTA total {figures['total_w']:g} W")
    return problems


# NGSPICE

def deck(netlist, schedule, corner, kit, netlist_dir, template_root=None):
    if sorted(netlist.inputs()) != sorted((CLOCK, SERIAL)):
        raise DynamicPowerError(f"{netlist.top}: inputs {' '.join(netlist.inputs())}, not {CLOCK} and {SERIAL}")
    names = wholesim.net_names(netlist)
    subckts, includes = {}, []
    for cell in sorted({instance.cell for instance in netlist.instances.values()}):
        path = Path(netlist_dir) / cells.flavour_of(cell) / f"{cell}.sp"
        if not path.is_file():
            raise DynamicPowerError(f"netlist copy missing: {path} (run the netlists step)")
        try:
            subckts[cell] = kitmod.read_subckt(path, cell)
        except kitmod.KitError as error:
            raise DynamicPowerError(str(error)) from None
        includes.append(f'.include "{path.resolve()}"')
    lines = []
    for name, spice in wholesim.instance_names(netlist).items():
        instance = netlist.instances[name]
        nets = {pin: names.get(net) or wholesim.RAILS[net] for pin, net in instance.pins.items()}
        nets.update(VDD="vdd", VSS="vss")
        lines.append(kitmod.instance_line(subckts[instance.cell], spice, nets))
    points = waveforms(schedule, corner.vdd)
    sources = [f"vin_{names[netlist.ports[port][1]]} {names[netlist.ports[port][1]]} 0 pwl({pwl_text(points[port])})"
               for port in (CLOCK, SERIAL)]
    times = grid(schedule, corner.vdd)
    return decks.template("dynamic_power.sp", template_root).substitute(
        top=netlist.top, corner=corner.name, period_ps=fmt(schedule.period * 1e12),
        spacing_ps=fmt(schedule.spacing * 1e12), fill_spacing_ps=fmt(schedule.fill_spacing * 1e12),
        models=kit.models(corner.process), netlists="\n".join(includes), temp=fmt(corner.temp),
        vdd=fmt(corner.vdd), sources="\n".join(sources), grid=" ".join(f"{fmt(t)} 0" for t in times),
        instances="\n".join(lines), tstep=fmt(schedule.spacing / 2.5), t_end=fmt(schedule.t_end),
        tmax=fmt(COARSE_STEP_S), measures="\n".join(measures(netlist, schedule, names)))


def measures(netlist, schedule, names):
    start, end = schedule.window
    lines = [f"meas tran s0_q_vdd integ i(vdd) from={fmt(start)} to={fmt(end)}"]
    for cycle in range(schedule.fill + 1, schedule.cycles + 1):
        lines.append(f"meas tran s0_c{cycle} integ i(vdd) from={fmt(schedule.rise(cycle))} "
                     f"to={fmt(schedule.rise(cycle + 1))}")
    for port in (CLOCK, SERIAL):
        net = names[netlist.ports[port][1]]
        lines += [f"meas tran s0_q_{net} integ i(vin_{net}) from={fmt(start)} to={fmt(end)}",
                  f"let p_{net} = v({net}) * i(vin_{net})",
                  f"meas tran s0_e_{net} integ p_{net} from={fmt(start)} to={fmt(end)}"]
        for index, (a, b) in enumerate(high_spans(schedule, port, start, end)):
            lines.append(f"meas tran s0_h_{net}_{index} integ i(vin_{net}) from={fmt(a)} to={fmt(b)}")
    # every net at the end of each measured cycle, just before the next edge
    for cycle in range(schedule.fill + 1, schedule.cycles + 1):
        at = fmt(schedule.rise(cycle + 1) - DENSE_BEFORE_S)
        for net in sorted(names.values()):
            lines.append(f"meas tran s0_l{cycle}_{net} find v({net}) at={at}")
    return lines


@dataclass
class Measured:
    vdd_fj: float               # energy a cycle from VDD
    cycles_fj: list             # energy of each measured cycle from VDD
    inputs: dict                # port to its figures a cycle


def read_run(log, netlist, schedule, logic, vdd):
    """Energies of one run, or the reason that it fails; the second item says whether a retry may help."""
    block = ngspice.blocks(log).get(0)
    if block is None or not block.closed:
        return "the run's block is incomplete in the log", False
    if block.aborted:
        return "; ".join(block.aborts), True
    if block.problems:
        return "; ".join(block.problems), True
    got = {name[3:]: value for name, value in block.values.items() if name.startswith("s0_")}
    names = wholesim.net_names(netlist)
    start, end = schedule.window
    wanted = ["q_vdd"] + [f"c{cycle}" for cycle in range(schedule.fill + 1, schedule.cycles + 1)]
    spans = {}
    for port in (CLOCK, SERIAL):
        net = names[netlist.ports[port][1]]
        spans[port] = [f"h_{net}_{index}" for index in range(len(high_spans(schedule, port, start, end)))]
        wanted += [f"q_{net}", f"e_{net}"] + spans[port]
    levels = {}
    for cycle in range(schedule.fill + 1, schedule.cycles + 1):
        for net, name in names.items():
            levels[(cycle, net)] = f"l{cycle}_{name}"
    missing = [name for name in wanted + list(levels.values()) if name not in got]
    if missing:
        more = " and more" if len(missing) > 8 else ""
        return f"measures missing from the log: {' '.join(missing[:8])}{more}", False
    off = []
    for (cycle, net), name in sorted(levels.items(), key=lambda item: (item[0][0], names[item[0][1]])):
        level = logic.nets_after_cycle[cycle].get(net)
        if level is None or not leakage.on_rail(got[name], level, vdd):
            off.append(f"{names[net]} at {got[name]:.4g} V after cycle {cycle}, not level {level}")
    if off:
        return "; ".join(off[:6]) + (f" and {len(off) - 6} more" if len(off) > 6 else ""), False
    count = schedule.measured
    inputs = {}
    for port in (CLOCK, SERIAL):
        net = names[netlist.ports[port][1]]
        high_charge = -sum(got[name] for name in spans[port])
        inputs[port] = {"charge_fc": -got[f"q_{net}"] / count * 1e15,
                        "energy_fj": -got[f"e_{net}"] / count * 1e15,
                        "high_charge_fc": high_charge / count * 1e15,
                        "driver_fj": vdd * high_charge / count * 1e15}
    cycles_fj = [-vdd * got[f"c{cycle}"] * 1e15 for cycle in range(schedule.fill + 1, schedule.cycles + 1)]
    return Measured(-vdd * got["q_vdd"] / count * 1e15, cycles_fj, inputs), False


def periodic_problem(cycles_fj):
    """The window's two halves, each whole periods of the pattern, agree; None if they do."""
    half = len(cycles_fj) // 2
    first, second = sum(cycles_fj[:half]), sum(cycles_fj[half:])
    if first <= 0 or second <= 0:
        return f"VDD energy of the window's halves {first:.6g} and {second:.6g} fJ"
    difference = (second - first) / first
    if abs(difference) > PERIODIC_FRACTION:
        return (f"VDD energy of the window's halves {first:.6g} and {second:.6g} fJ differ by {difference:+.3%}, "
                f"bound {PERIODIC_FRACTION:.0%}: not yet periodic")
    return None


def simulate(netlist, schedule, logic, corner, kit, netlist_dir, folder, template_root=None):
    """(Measured or None, reason, CPU s, retries) of the whole netlist in ngspice."""
    cpu_s, retry, history = 0.0, 0, []
    while True:
        text = deck(netlist, schedule, corner, kit, netlist_dir, template_root)
        run = ngspice.run(Path(folder) / f"r{retry}", "dynamic_power.sp", text, kit.osdi())
        cpu_s += run.cpu_s
        outcome, retry_helps = read_run(run.log, netlist, schedule, logic, corner.vdd)
        if isinstance(outcome, Measured) or not retry_helps or retry >= MAX_RETRIES:
            break
        history.append(f"r{retry}: {outcome}")
        retry += 1
        schedule = schedule.retried()
    if isinstance(outcome, Measured):
        return outcome, "", cpu_s, retry, history, schedule
    return None, outcome, cpu_s, retry, history, schedule


# VERDICT

def relative(got, reference):
    if reference == 0:
        return math.inf if got != 0 else 0.0
    return (got - reference) / reference


def total_verdict(sta_w, spice_w):
    """(OpenSTA over ngspice minus one, pass); a side without a figure is no pass."""
    if sta_w is None or spice_w is None or not math.isfinite(sta_w) or not math.isfinite(spice_w) or spice_w <= 0:
        return None, False
    difference = relative(sta_w, spice_w)
    return difference, abs(difference) <= TOTAL_FRACTION


# ONE LIBRARY

def check_library(liberty_path, corner, kit, netlist_dir, folder, schedule=None, template_root=None):
    """Record of shift16 on one library: OpenSTA's figures, ngspice's, the difference and every problem."""
    schedule = schedule or Schedule()
    liberty_path, folder = Path(liberty_path), Path(folder)
    record = {"library": liberty_path.stem, "corner": corner.name, "design": DESIGN,
              "period_ps": schedule.period * 1e12, "fill_cycles": schedule.fill,
              "measured_cycles": schedule.measured, "transition_ps": schedule.transition * 1e12,
              "sta": None, "spice": None, "difference": None, "cpu_s": 0.0, "retries": 0, "history": [],
              "problems": []}
    try:
        if not liberty_path.is_file():
            raise DynamicPowerError(f"library missing: {liberty_path}")
        thresholds = threshold_problems(liberty_path.read_text())
        if thresholds:
            raise DynamicPowerError("; ".join(thresholds))
        netlist = downstream.map_design(downstream.DESIGNS[DESIGN], liberty_path, folder / "map")
        mapped = downstream.check_mapped(netlist, downstream.library_cells(liberty_path))
        if mapped:
            raise DynamicPowerError("; ".join(mapped))
        logic = evaluate(netlist, schedule)
        record["problems"] += toggle_problems(netlist, logic, schedule)
        activities = net_activities(logic, schedule)
        pins, ports = pin_activities(netlist, activities)
        write_activities(folder / "activities.txt", pins, ports)
        text = run_sta(liberty_path, folder / "map" / "mapped.v", netlist.top, folder / "activities.txt", schedule,
                       folder)
        report = parse_sta(text)
        if abs(report.time_unit - 1e-12) > 1e-18:
            record["problems"].append(f"OpenSTA's time unit is {report.time_unit:g} s, not the ps that the "
                                      f"densities are written in")
        record["problems"] += activity_problems(report.power, pins, ports, set(clock_pins(netlist)), schedule.period)
        record["problems"] += slew_problems(report, netlist, schedule.transition * 1e12)
        figures = sta_figures(report, ports, corner.vdd, schedule.period)
        record["problems"] += sta_problems(figures)
        record["sta"] = figures
        measured, reason, cpu_s, retries, history, used = simulate(netlist, schedule, logic, corner, kit,
                                                                   netlist_dir, folder / "spice", template_root)
        record.update(cpu_s=round(cpu_s, 3), retries=retries, history=history,
                      spacing_ps=used.spacing * 1e12, fill_spacing_ps=used.fill_spacing * 1e12)
        if measured is None:
            raise DynamicPowerError(f"ngspice: {reason}")
        periodic = periodic_problem(measured.cycles_fj)
        if periodic:
            record["problems"].append(periodic)
        spice_w = measured.vdd_fj * 1e-15 / schedule.period
        record["spice"] = {"vdd_fj": measured.vdd_fj, "vdd_w": spice_w, "cycles_fj": measured.cycles_fj,
                           "inputs": measured.inputs}
        difference, passes = total_verdict(figures["total_w"], spice_w)
        record["difference"] = difference
        if not passes:
            record["problems"].append(f"OpenSTA {figures['total_w']:.6g} W against ngspice {spice_w:.6g} W "
                                      f"({difference:+.2%}, bound {TOTAL_FRACTION:.0%})")
    except (DynamicPowerError, downstream.DownstreamError, ngspice.JobError, kitmod.KitError, ValueError) as error:
        record["problems"].append(str(error))
    return record


def library_job(liberty_path, corner, netlist_dir, run_root, template_root=None):
    """check_library in a worker, each library in a run folder of its own."""
    folder = Path(run_root) / "dynamic_power" / Path(liberty_path).stem
    return check_library(liberty_path, corner, kitmod.Kit(), netlist_dir, folder, template_root=template_root)


# LISTED MISSES
# Rows of signoff/pending keyed dynamic-power:<configuration>:<library>

def library_key(record):
    return record["library"]


def verdict(records, rows):
    """(failed, listed, stale): records that fail unlisted, that fail listed, and rows under which nothing fails."""
    return downstream.verdict(records, rows, library_key)


# REPORT

def _number(value, digits=5):
    return "none" if value is None else f"{value:.{digits}g}"


def write_report(records, out_path, command, commit, rows, schedule=None):
    schedule = schedule or Schedule()
    lines = [f"<!-- generated by {command} (alder/dynamicpower.py) -->",
             "# Dynamic power: shift16 toggling every cycle, OpenSTA against ngspice", "",
             f"Run: `{command}` at commit {commit}. We map shift16 with `synth/map.tcl` onto each library and clock "
             f"it at {schedule.period * 1e12:g} ps with an alternating bit on serial_in, so that once the register "
             "is full every register and every inverter moves once a cycle and the clock twice. "
             "`sta/dynamic_power.tcl` sets those activities on every pin with `set_power_activity`, with a "
             f"{schedule.transition * 1e12:g} ps input transition and no wire load, reads them back and runs "
             "`report_power`. The same netlist runs whole in ngspice on the cells' `.sp` copies with the same "
             "ramps and pattern and no `.ic`. The pattern is shifted in for "
             f"{schedule.fill} cycles, and the VDD charge is integrated over the next {schedule.measured}. "
             f"OpenSTA's total must lie within {TOTAL_FRACTION:.0%} of ngspice's VDD power. The difference is "
             "OpenSTA over ngspice minus one.", "",
             "OpenSTA 3.1.0 gives switching power on the outputs of instances alone: the check requires its total "
             "switching to equal the sum of its instances', and the clock net, driven by a port, carries none. So "
             "the nets that the ports drive are on the side of the input sources, and the comparison takes "
             "ngspice's VDD energy alone. The input sources' figures stand beside it and are not judged. The "
             "charge that a source delivers from the start of each rising ramp to the start of the next falling "
             "ramp, times VDD, is what a driver's supply would give, and OpenSTA's own switching rule on the same "
             "net (half C V squared a move, with C from `report_net`) is its counterpart. The source energy is "
             "the integral of v i over the window, the net energy that the ideal source puts into the circuit.", "",
             f"ngspice runs with KLU and flat breakpoints every {schedule.spacing * 1e12:g} ps in the window and "
             f"every {schedule.fill_spacing * 1e12:g} ps in the fill, from {DENSE_BEFORE_S * 1e12:g} ps before "
             f"each input move to {DENSE_RISE_S * 1e12:g} ps after a rising clock ramp starts and "
             f"{DENSE_MOVE_S * 1e12:g} ps after the other moves, with a {COARSE_STEP_S * 1e12:g} ps maximum step "
             "elsewhere. Every net must sit on the level of our evaluation at the end of each measured cycle. "
             "The measured cycles alternate, because each register rises in one and falls in the next, and the "
             f"window's two halves must agree within {PERIODIC_FRACTION:.0%}. CPU s is the ngspice run of the "
             "library, with its retry if it had one.", "",
             "## Results", "",
             "| library | period (ps) | cycles (fill + measured) | OpenSTA internal (uW) | switching (uW) | leakage (uW) "
             "| total (uW) | OpenSTA (fJ a cycle) | ngspice VDD (fJ a cycle) | difference | CPU s | result |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for record in records:
        sta, spice = record["sta"], record["spice"]
        powers = [_number(sta[f"{name}_w"] * 1e6) if sta else "none" for name in downstream.POWER_FIELDS]
        sta_fj = _number(sta["total_fj"]) if sta else "none"
        spice_fj = _number(spice["vdd_fj"]) if spice else "none"
        difference = f"{record['difference']:+.2%}" if record["difference"] is not None else "none"
        result = "pass" if not record["problems"] else "listed" if record["library"] in rows else "fail"
        cpu = f"{record['cpu_s']:.1f}"
        if record.get("retries"):
            cpu += f" (retried at {record['spacing_ps']:g} ps)"
        lines.append(f"| {record['library']} | {record['period_ps']:g} | {record['fill_cycles']} + "
                     f"{record['measured_cycles']} | {' | '.join(powers)} | {sta_fj} | {spice_fj} | {difference} "
                     f"| {cpu} | {result} |")
    lines += ["", "## Energy a cycle", "",
              "| library | OpenSTA internal (fJ) | switching (fJ) | leakage (fJ) | ngspice VDD cycles (fJ) |",
              "|---|---|---|---|---|"]
    for record in records:
        sta, spice = record["sta"], record["spice"]
        parts = [_number(sta[f"{name}_fj"]) if sta else "none" for name in ("internal", "switching", "leakage")]
        cycles = ", ".join(f"{value:.5g}" for value in spice["cycles_fj"]) if spice else "none"
        lines.append(f"| {record['library']} | {' | '.join(parts)} | {cycles} |")
    lines += ["", "## Input sources", "",
              "| library | port | net capacitance (fF) | OpenSTA rule (fJ a cycle) | ngspice driver VDD x charge "
              "(fJ a cycle) | charge while high (fC a cycle) | source energy (fJ a cycle) | net charge (fC a cycle) |",
              "|---|---|---|---|---|---|---|---|"]
    for record in records:
        sta, spice = record["sta"], record["spice"]
        for port in (CLOCK, SERIAL):
            net = sta["ports"].get(port) if sta else None
            source = spice["inputs"].get(port) if spice else None
            lines.append(f"| {record['library']} | {port} | {_number(net['capacitance_ff']) if net else 'none'} "
                         f"| {_number(net['switching_fj']) if net else 'none'} "
                         f"| {_number(source['driver_fj']) if source else 'none'} "
                         f"| {_number(source['high_charge_fc']) if source else 'none'} "
                         f"| {_number(source['energy_fj'], 3) if source else 'none'} "
                         f"| {_number(source['charge_fc'], 3) if source else 'none'} |")
    lines += downstream.failure_lines(records, rows, library_key)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join(lines) + "\n")
