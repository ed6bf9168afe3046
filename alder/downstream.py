import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from alder import cells, checks

ROOT = Path(__file__).resolve().parent.parent
DESIGN_ROOT = ROOT / "tests" / "cases" / "downstream"
MAP_SCRIPT = ROOT / "synth" / "map.tcl"
POWER_SCRIPT = ROOT / "sta" / "power.tcl"

# LIMITS
TOTAL_FRACTION = 0.05        # OpenSTA's total against the sum of our states, the specification's bound
INSTANCE_FRACTION = 0.001    # each instance: both sides come from the same state values, so rounding only
FLIP_FRACTION = 0.001        # the total's move for one flipped stored bit against the state pair's difference
TOOL_SECONDS = 600           # a Yosys or OpenSTA run that takes longer has hung

# inputs that a flip-flop takes from before its clock edge
EDGE_SAMPLED = {"DFFHQNx2": ("D",), "SDFHx1": ("SE", "D", "SI"), "DFFASRHQNx1": ("D",)}


class DownstreamError(Exception):
    pass


# MAPPED NETLIST
# Read from Yosys's JSON. A net is a Yosys bit number, or the constant "0" or "1".

@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict        # pin to net
    directions: dict  # pin to input or output


@dataclass
class Netlist:
    top: str
    ports: dict                  # port bit name ("clk", "d[0]") to (direction, net)
    instances: dict              # name to Instance
    net_names: dict = field(default_factory=dict)   # net to a readable name

    def inputs(self):
        return [name for name, (direction, _) in self.ports.items() if direction == "input"]

    def outputs(self):
        return [name for name, (direction, _) in self.ports.items() if direction == "output"]


def _net(bit, where):
    if isinstance(bit, bool):
        raise DownstreamError(f"{where}: net {bit!r} is not a bit")
    if isinstance(bit, int):
        return bit
    if bit in ("0", "1"):
        return bit
    raise DownstreamError(f"{where}: net {bit!r} is undriven or unknown")


def _port_bits(name, port, where):
    bits = port.get("bits")
    if not isinstance(bits, list) or not bits:
        raise DownstreamError(f"{where}: port {name} has no bits")
    if port.get("upto"):
        raise DownstreamError(f"{where}: port {name} is declared ascending, which the reader does not take")
    offset = port.get("offset", 0)
    if len(bits) == 1 and offset == 0:
        return [(name, bits[0])]
    return [(f"{name}[{offset + index}]", bit) for index, bit in enumerate(bits)]


def read_netlist(path, top):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise DownstreamError(f"{path}: {error.strerror or error}") from None
    except json.JSONDecodeError as error:
        raise DownstreamError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    module = data.get("modules", {}).get(top) if isinstance(data, dict) else None
    if not isinstance(module, dict):
        raise DownstreamError(f"{path}: no module {top}")
    where = f"{path}:{top}"
    ports = {}
    for name, port in module.get("ports", {}).items():
        direction = port.get("direction")
        if direction not in ("input", "output"):
            raise DownstreamError(f"{where}: port {name} has direction {direction!r}")
        for bit_name, bit in _port_bits(name, port, where):
            ports[bit_name] = (direction, _net(bit, f"{where} port {bit_name}"))
    instances = {}
    for name, cell in module.get("cells", {}).items():
        kind = cell.get("type")
        connections = cell.get("connections")
        directions = cell.get("port_directions")
        if not isinstance(kind, str) or not isinstance(connections, dict):
            raise DownstreamError(f"{where}: cell {name} lacks its type or connections")
        pins = {}
        for pin, bits in connections.items():
            if not isinstance(bits, list) or len(bits) != 1:
                raise DownstreamError(f"{where}: {name}.{pin} is not one bit")
            pins[pin] = _net(bits[0], f"{where} {name}.{pin}")
        instances[name] = Instance(name, kind, pins, dict(directions or {}))
    net_names = {}
    for name, entry in sorted(module.get("netnames", {}).items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(entry.get("bits", [])):
            if isinstance(bit, int) and bit not in net_names:
                net_names[bit] = name if len(entry["bits"]) == 1 else f"{name}[{index}]"
    return Netlist(top, ports, instances, net_names)


def check_mapped(netlist, library_cells):
    """Problems of a mapped netlist: an internal cell left by the mappers, a cell outside our library."""
    problems = []
    if not netlist.instances:
        problems.append(f"{netlist.top}: no cell")
    for name, instance in sorted(netlist.instances.items()):
        if instance.cell.startswith("$"):
            problems.append(f"{netlist.top}: {name} is the unmapped internal cell {instance.cell}")
        elif instance.cell not in library_cells:
            problems.append(f"{netlist.top}: {name} is {instance.cell}, which our library lacks")
    return problems


# LOGIC
# Each vector is applied, then the cells settle. A flip-flop takes its data
# from the levels before the vector, so a chain shifts one place an edge.
# None is a level not known yet.

@dataclass
class Trace:
    nets: dict                   # net to level
    levels: dict                 # instance to {when pin: level}


def _kind(instance):
    try:
        return cells.kind_of(instance.cell)
    except ValueError:
        raise DownstreamError(f"{instance.name}: {instance.cell} is not a cell of our table") from None


def _level(nets, net):
    if net in ("0", "1"):
        return int(net)
    return nets.get(net)


def _check_pins(instance, kind):
    expected = set(kind.inputs) | set(kind.outputs)
    if set(instance.pins) != expected:
        raise DownstreamError(f"{instance.name}: pins {' '.join(sorted(instance.pins))} are not those of "
                              f"{kind.name}, {' '.join(sorted(expected))}")


def simulate(netlist, vectors, trace=None, forced=None):
    """Levels of every net and instance after the vectors; forced sets a stored level after the first vector."""
    if trace is None:
        nets, before = {}, {}
    else:
        nets, before = dict(trace.nets), {name: dict(levels) for name, levels in trace.levels.items()}
    order = sorted(netlist.instances.values(), key=lambda instance: instance.name)
    for instance in order:
        _check_pins(instance, _kind(instance))
        before.setdefault(instance.name, {})
    for step, vector in enumerate(vectors):
        unknown = set(vector) - set(netlist.inputs())
        if unknown:
            raise DownstreamError(f"{netlist.top}: vector names {' '.join(sorted(unknown))}, not input ports")
        for port, level in vector.items():
            nets[netlist.ports[port][1]] = level
        if forced and step == 0:
            for name, level in forced.items():
                kind = _kind(netlist.instances[name])
                before[name][kind.observe] = level
        after = {}
        for _ in range(len(order) + 2):
            changed = False
            for instance in order:
                kind = _kind(instance)
                now = {pin: _level(nets, instance.pins[pin]) for pin in kind.inputs}
                previous = before[instance.name]
                if kind.sequential:
                    if any(previous.get(pin) is None for pin in kind.inputs):
                        # no edge from an unknown level
                        previous = {**now, kind.observe: previous.get(kind.observe)}
                    data = dict(now)
                    for pin in EDGE_SAMPLED.get(kind.name, ()):
                        data[pin] = previous[pin]
                    shown = None
                    if all(level is not None for level in data.values()):
                        try:
                            shown = kind.next_stored(previous, data)
                        except TypeError:
                            # the rule needed the unknown stored level
                            shown = None
                    outputs = {kind.observe: shown}
                else:
                    known = all(level is not None for level in now.values())
                    outputs = {pin: kind.output_rule(now, pin) if known else None for pin in kind.outputs}
                for pin, level in outputs.items():
                    net = instance.pins[pin]
                    if net in ("0", "1"):
                        raise DownstreamError(f"{instance.name}.{pin} drives a constant")
                    if nets.get(net) != level:
                        nets[net] = level
                        changed = True
                after[instance.name] = {**now, **outputs}
            if not changed:
                break
        else:
            raise DownstreamError(f"{netlist.top}: vector {step} does not settle")
        before = after
    return Trace(nets, before)


def states(netlist, trace):
    """Each instance's state, which must be one of its kind's states."""
    result = {}
    for name, instance in sorted(netlist.instances.items()):
        kind = _kind(instance)
        levels = trace.levels.get(name, {})
        wanted = {pin: levels.get(pin) for pin in kind.when_pins}
        missing = [pin for pin, level in wanted.items() if level is None]
        if missing:
            raise DownstreamError(f"{name} ({instance.cell}): {' '.join(missing)} not known after the sequence")
        try:
            result[name] = kind.state(**wanted)
        except ValueError as error:
            raise DownstreamError(f"{name}: {error}") from None
    return result


def port_levels(netlist, trace, direction):
    return {name: _level(trace.nets, net) for name, (way, net) in netlist.ports.items() if way == direction}


def duties(netlist, trace):
    """Duty of every input and output pin of every instance, and of every input port."""
    pins = {}
    for name, instance in sorted(netlist.instances.items()):
        kind = _kind(instance)
        for pin in kind.inputs + kind.outputs:
            level = _level(trace.nets, instance.pins[pin])
            if level is None:
                raise DownstreamError(f"{name}/{pin} has no level")
            pins[f"{name}/{pin}"] = level
    ports = {}
    for name in netlist.inputs():
        level = _level(trace.nets, netlist.ports[name][1])
        if level is None:
            raise DownstreamError(f"port {name} has no level")
        ports[name] = level
    return pins, ports


def write_duties(path, pins, ports):
    lines = [f"pin {name} {level}" for name, level in pins.items()]
    lines += [f"port {name} {level}" for name, level in ports.items()]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# DESIGNS AND PATTERNS
# A pattern is a vector sequence from power-up, with no initial condition,
# and the output ports that the design's own Verilog gives for it.

@dataclass(frozen=True)
class Pattern:
    name: str
    vectors: tuple
    expected: dict


@dataclass(frozen=True)
class Design:
    name: str                    # top module, and the file name's stem
    patterns: tuple
    covers: tuple = ()           # kinds whose every state some instance must hold

    @property
    def source(self):
        return DESIGN_ROOT / f"{self.name}.v"


def _bus(name, word, width):
    return {f"{name}[{index}]": (word >> index) & 1 for index in range(width)}


def shift_pattern(word, clock, serial_final):
    """16 bits shifted in, most significant first, so that bits[k] holds bit k of word."""
    bits = [(word >> (15 - index)) & 1 for index in range(16)]
    vectors = []
    for bit in bits:
        vectors += [{"clk": 0, "serial_in": bit}, {"clk": 1, "serial_in": bit}]
    if clock:
        vectors.append({"clk": 1, "serial_in": serial_final})
    else:
        vectors += [{"clk": 0, "serial_in": bits[-1]}, {"clk": 0, "serial_in": serial_final}]
    return Pattern(f"word {word:04x} in {serial_final} clk {clock}", tuple(vectors),
                   {"serial_out": (word >> 15) & 1})


def latch_pattern(stored, after, enable, enable_low):
    """Both banks take stored, close, then see after with the final enables."""
    def vector(high, low, word):
        return {"enable": high, "enable_low": low, **_bus("d", word, 4)}
    vectors = (vector(1, 0, stored), vector(0, 1, stored), vector(0, 1, after), vector(enable, enable_low, after))
    expected = {**_bus("q", after if enable else stored, 4),
                **_bus("q_low", after if not enable_low else stored, 4)}
    return Pattern(f"stored {stored:x} d {after:x} enable {enable} enable_low {enable_low}", vectors, expected)


def async_pattern(word, after, reset_n, set_n, clock):
    """word clocked in, then the final set and reset levels with after on d and no further edge."""
    def vector(clk, reset, set_, data):
        return {"clk": clk, "reset_n": reset, "set_n": set_, **_bus("d", data, 4)}
    vectors = (vector(0, 1, 1, word), vector(1, 1, 1, word), vector(1, reset_n, set_n, after),
               vector(clock, reset_n, set_n, after))
    stored = 0 if not reset_n else 0xF if not set_n else word
    return Pattern(f"word {word:x} d {after:x} reset_n {reset_n} set_n {set_n} clk {clock}", vectors,
                   _bus("q", stored, 4))


SHIFT_WORDS = (0x3333, 0x5A0F, 0x00FF)

DESIGNS = {
    "shift16": Design("shift16", tuple(
        shift_pattern(word, clock, serial) for word, serial in zip(SHIFT_WORDS, (0, 1, 1)) for clock in (0, 1)),
        covers=("DFFHQNx2",)),
    "latch_bank": Design("latch_bank", tuple(
        latch_pattern(0x5, 0x3, enable, enable_low) for enable in (0, 1) for enable_low in (0, 1)),
        covers=("DHLx1", "DLLx1")),
    "async_bank": Design("async_bank", tuple(
        async_pattern(0x5, 0x3, reset_n, set_n, clock)
        for reset_n, set_n in ((1, 1), (0, 1), (1, 0), (0, 0)) for clock in (0, 1))),
}


def run_pattern(netlist, pattern):
    """Trace of one pattern; DownstreamError where the outputs differ from the design's own."""
    trace = simulate(netlist, pattern.vectors)
    got = port_levels(netlist, trace, "output")
    wrong = [f"{port} {got.get(port)} for {level}" for port, level in sorted(pattern.expected.items())
             if got.get(port) != level]
    if wrong:
        raise DownstreamError(f"{netlist.top} {pattern.name}: outputs differ from the Verilog: {', '.join(wrong)}")
    return trace


# TOOLS

def _tool(command, environment, folder, log_name):
    """Run one Yosys or OpenSTA job in folder; its output goes to log_name and is returned."""
    if shutil.which(command[0]) is None:
        raise DownstreamError(f"{command[0]} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / log_name
    # abc hangs with TERM unset and a long TMPDIR
    settings = dict(os.environ, TMPDIR="/tmp", **{k: str(v) for k, v in environment.items()})
    try:
        completed = subprocess.run(command, cwd=folder, env=settings, stdin=subprocess.DEVNULL,
                                   capture_output=True, text=True, timeout=TOOL_SECONDS)
    except subprocess.TimeoutExpired:
        raise DownstreamError(f"{command[0]} did not finish in {TOOL_SECONDS} s in {folder}") from None
    text = completed.stdout + completed.stderr
    log_path.write_text(text)
    if completed.returncode != 0:
        last = [line for line in text.splitlines() if line.strip()][-3:]
        raise DownstreamError(f"{command[0]} exit {completed.returncode} in {folder}: {' | '.join(last)}")
    return text


def map_design(design, liberty_path, folder):
    """Yosys maps the design onto one merged library; the mapped Verilog and JSON are in folder."""
    folder = Path(folder)
    if not design.source.is_file():
        raise DownstreamError(f"design missing: {design.source}")
    if not Path(liberty_path).is_file():
        raise DownstreamError(f"library missing: {liberty_path}")
    environment = {"ALDER_DESIGN": design.source, "ALDER_TOP": design.name,
                   "ALDER_LIBERTY": Path(liberty_path).resolve(),
                   "ALDER_MAPPED": (folder / "mapped.v").resolve(), "ALDER_JSON": (folder / "mapped.json").resolve()}
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("mapped.v", "mapped.json"):
        (folder / name).unlink(missing_ok=True)
    text = _tool(["yosys", "-q", "-l", "yosys.log", "-c", str(MAP_SCRIPT)], environment, folder, "yosys.out")
    errors = [line for line in text.splitlines() if line.startswith("ERROR")]
    if errors:
        raise DownstreamError(f"yosys in {folder}: {errors[0]}")
    return read_netlist(folder / "mapped.json", design.name)


def library_cells(liberty_path):
    try:
        library = checks.read_library(liberty_path)
    except checks.LibraryError as error:
        raise DownstreamError(str(error)) from None
    return set(checks._library_cells(library))


def run_power(liberty_path, verilog_path, top, duty_path, folder):
    environment = {"ALDER_LIBERTY": Path(liberty_path).resolve(), "ALDER_NETLIST": Path(verilog_path).resolve(),
                   "ALDER_TOP": top, "ALDER_DUTIES": Path(duty_path).resolve()}
    return _tool(["sta", "-no_init", "-no_splash", "-exit", str(POWER_SCRIPT)], environment, folder, "sta.log")


# OPENSTA OUTPUT

_FLOAT = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
_ACTIVITY = re.compile(rf"^alder activity (\S+) ({_FLOAT}) ({_FLOAT}) (\S+)\s*$")
_TOTAL = re.compile(rf"^Total\s+({_FLOAT})\s+({_FLOAT})\s+({_FLOAT})\s+({_FLOAT})\s+{_FLOAT}%\s*$")
_INSTANCE = re.compile(rf"^\s*({_FLOAT})\s+({_FLOAT})\s+({_FLOAT})\s+({_FLOAT})\s+(\S+)\s*$")
POWER_FIELDS = ("internal", "switching", "leakage", "total")
_INSTANCE_HEADINGS = (["Internal", "Switching", "Leakage", "Total"], ["Power", "Power", "Power", "Power", "(Watts)"])


@dataclass
class PowerReport:
    activities: dict     # pin to (density, duty, origin)
    total: dict          # POWER_FIELDS in W
    instances: dict      # instance to POWER_FIELDS in W


def _section(lines, name):
    try:
        start = lines.index(f"alder {name} begin")
        end = lines.index(f"alder {name} end")
    except ValueError:
        raise DownstreamError(f"OpenSTA output lacks its {name} section") from None
    if end < start:
        raise DownstreamError(f"OpenSTA output has its {name} section out of order")
    return lines[start + 1:end]


def parse_power(text):
    lines = [line.rstrip() for line in text.splitlines()]
    problems = [line for line in lines if re.match(r"^\s*(Error|Warning)\b", line)]
    if problems:
        raise DownstreamError(f"OpenSTA: {problems[0].strip()}")
    activities = {}
    for line in lines:
        if line.startswith("alder activity"):
            match = _ACTIVITY.match(line)
            if not match:
                raise DownstreamError(f"OpenSTA activity line not read: {line!r}")
            activities[match.group(1)] = (float(match.group(2)), float(match.group(3)), match.group(4))
    totals = [_TOTAL.match(line) for line in _section(lines, "power")]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise DownstreamError(f"OpenSTA power report has {len(totals)} Total rows")
    total = dict(zip(POWER_FIELDS, (float(value) for value in totals[0].groups())))
    instances = {}
    for line in _section(lines, "instances"):
        match = _INSTANCE.match(line)
        if match:
            name = match.group(5)
            if name in instances:
                raise DownstreamError(f"OpenSTA reports instance {name} twice")
            instances[name] = dict(zip(POWER_FIELDS, (float(value) for value in match.groups()[:4])))
        elif line.strip() and not set(line.strip()) <= set("-") and line.split() not in _INSTANCE_HEADINGS:
            raise DownstreamError(f"OpenSTA instance line not read: {line!r}")
    if not instances:
        raise DownstreamError("OpenSTA reports no instance")
    return PowerReport(activities, total, instances)


def check_activities(report, pins):
    """Every pin that a when string names holds the duty we set, 0 or 1, at density 0."""
    problems = []
    for pin, level in pins.items():
        got = report.activities.get(pin)
        if got is None:
            problems.append(f"{pin}: no activity read back")
            continue
        density, duty, origin = got
        if duty not in (0.0, 1.0):
            problems.append(f"{pin}: duty {duty:g}, not 0 or 1")
        elif duty != level:
            problems.append(f"{pin}: duty {duty:g} where the pattern gives {level}")
        if density != 0.0:
            problems.append(f"{pin}: density {density:g}")
        if origin != "user":
            problems.append(f"{pin}: activity from {origin}, not set by us")
    for pin in sorted(set(report.activities) - set(pins)):
        problems.append(f"{pin}: read back but given no duty")
    return problems


# OUR STATES

def measured(results_dir, corner, cell_names):
    """{cell: {state key: leakage pW}} of ok states from our leakage results."""
    values = {}
    for cell in sorted(cell_names):
        path = Path(results_dir) / corner / f"{cell}.json"
        try:
            result = checks.load_result(path)
        except checks.ResultError as error:
            raise DownstreamError(f"no leakage result for {cell} at {corner}: {error}") from None
        kind = cells.kind_of(cell)
        table = {}
        for entry in result["states"]:
            if entry["status"] == "ok":
                state = cells.State(tuple((pin, int(entry["levels"][pin])) for pin in kind.when_pins))
                table[state.key] = float(entry["leakage_pw"])
        values[cell] = table
    return values


def expected_leakage(netlist, instance_states, values):
    """Our value of each instance's state in pW; DownstreamError where a state has no ok result."""
    result = {}
    for name, state in sorted(instance_states.items()):
        cell = netlist.instances[name].cell
        value = values.get(cell, {}).get(state.key)
        if value is None:
            raise DownstreamError(f"{name} ({cell}): no ok leakage result for {state.key}")
        result[name] = value
    return result


# COMPARISON

def relative(got, expected):
    if expected == 0:
        return math.inf if got != 0 else 0.0
    return (got - expected) / expected


def compare(ours, report):
    """Problems, the worst instance (name, relative error) and the total's relative error."""
    problems = []
    if report.total["internal"] > 0 or report.total["switching"] > 0:
        problems.append(f"internal {report.total['internal']:.6g} W and switching {report.total['switching']:.6g} W, "
                        f"not 0")
    for name, row in sorted(report.instances.items()):
        if row["internal"] > 0 or row["switching"] > 0:
            problems.append(f"{name}: internal {row['internal']:.6g} W and switching {row['switching']:.6g} W")
    missing = sorted(set(ours) - set(report.instances))
    extra = sorted(set(report.instances) - set(ours))
    if missing:
        problems.append(f"OpenSTA reports no power for {' '.join(missing)}")
    if extra:
        problems.append(f"OpenSTA reports {' '.join(extra)}, which the netlist lacks")
    worst = None
    for name in sorted(set(ours) & set(report.instances)):
        error = relative(report.instances[name]["leakage"] * 1e12, ours[name])
        if worst is None or abs(error) > abs(worst[1]):
            worst = (name, error)
        if abs(error) > INSTANCE_FRACTION:
            problems.append(f"{name}: OpenSTA {report.instances[name]['leakage'] * 1e12:.6g} pW against ours "
                            f"{ours[name]:.6g} pW ({error:+.3%}, bound {INSTANCE_FRACTION:.1%})")
    total_error = relative(report.total["leakage"] * 1e12, sum(ours.values()))
    if abs(total_error) > TOTAL_FRACTION:
        problems.append(f"total: OpenSTA {report.total['leakage'] * 1e12:.6g} pW against ours "
                        f"{sum(ours.values()):.6g} pW ({total_error:+.2%}, bound {TOTAL_FRACTION:.0%})")
    return problems, worst, total_error


def flip_problem(ours_before, ours_after, sta_before_pw, sta_after_pw):
    """The total's move for one flipped stored bit against the difference of our states; None if within bound."""
    expected = sum(ours_after.values()) - sum(ours_before.values())
    got = sta_after_pw - sta_before_pw
    if expected == 0:
        return None if got == 0 else f"OpenSTA moved {got:.6g} pW where our states do not move"
    error = (got - expected) / abs(expected)
    if abs(error) > FLIP_FRACTION:
        return (f"OpenSTA moved {got:.6g} pW where our states move {expected:.6g} pW "
                f"({error:+.3%}, bound {FLIP_FRACTION:.1%})")
    return None


# ONE DESIGN ON ONE LIBRARY

def _power(netlist, trace, values, liberty_path, folder):
    instance_states = states(netlist, trace)
    ours = expected_leakage(netlist, instance_states, values)
    pins, ports = duties(netlist, trace)
    write_duties(folder / "duties.txt", pins, ports)
    text = run_power(liberty_path, folder.parent / "mapped.v", netlist.top, folder / "duties.txt", folder)
    report = parse_power(text)
    return instance_states, ours, report, check_activities(report, pins)


def _flip(netlist, pattern, trace):
    """(instance, trace) of the first stored bit, by instance name, that can be flipped and held."""
    for name, instance in sorted(netlist.instances.items()):
        kind = _kind(instance)
        if not kind.sequential:
            continue
        level = trace.levels[name][kind.observe]
        try:
            flipped = simulate(netlist, pattern.vectors[-1:], trace, forced={name: 1 - level})
            if flipped.levels[name][kind.observe] != 1 - level:
                continue
            states(netlist, flipped)
        except DownstreamError:
            continue
        return name, flipped
    return None, None


def check_design(design, liberty_path, results_dir, corner, folder, progress=print):
    """Record of one design on one merged library: per pattern, the flip, coverage and every problem."""
    folder = Path(folder)
    record = {"design": design.name, "library": Path(liberty_path).stem, "corner": corner,
              "patterns": [], "flip": None, "problems": []}
    netlist = map_design(design, liberty_path, folder)
    record["cells"] = sorted({instance.cell for instance in netlist.instances.values()})
    record["instances"] = len(netlist.instances)
    mapped_problems = check_mapped(netlist, library_cells(liberty_path))
    if mapped_problems:
        record["problems"] += mapped_problems
        return record
    values = measured(results_dir, corner, record["cells"])
    seen = {}
    first = None
    for index, pattern in enumerate(design.patterns):
        trace = run_pattern(netlist, pattern)
        instance_states, ours, report, problems = _power(netlist, trace, values, liberty_path,
                                                         folder / f"pattern{index}")
        compared, worst, total_error = compare(ours, report)
        problems += compared
        for name, state in instance_states.items():
            seen.setdefault(_kind(netlist.instances[name]).name, set()).add(state.key)
        record["patterns"].append({
            "pattern": pattern.name, "ours_pw": sum(ours.values()), "sta_pw": report.total["leakage"] * 1e12,
            "total_error": total_error, "worst": worst, "problems": problems,
            "states": {name: state.key for name, state in instance_states.items()}})
        record["problems"] += [f"{pattern.name}: {problem}" for problem in problems]
        if first is None:
            first = (pattern, trace, ours, report)
        progress(f"downstream: {record['library']} {design.name} {pattern.name}: OpenSTA "
                 f"{report.total['leakage'] * 1e12:.6g} pW, ours {sum(ours.values()):.6g} pW "
                 f"({total_error:+.4%}), worst {worst[0]} {worst[1]:+.5%}")
    for kind in design.covers:
        missing = [state.key for state in cells.KINDS[kind].states() if state.key not in seen.get(kind, set())]
        if missing:
            record["problems"].append(f"no instance holds {kind} {', '.join(missing)}")
    pattern, trace, ours, report = first
    name, flipped = _flip(netlist, pattern, trace)
    if name is None:
        record["problems"].append(f"{pattern.name}: no stored bit can be flipped")
        return record
    _, ours_after, report_after, problems = _power(netlist, flipped, values, liberty_path, folder / "flip")
    problem = flip_problem(ours, ours_after, report.total["leakage"] * 1e12, report_after.total["leakage"] * 1e12)
    problems += [problem] if problem else []
    record["flip"] = {"pattern": pattern.name, "instance": name,
                      "ours_pw": sum(ours_after.values()) - sum(ours.values()),
                      "sta_pw": (report_after.total["leakage"] - report.total["leakage"]) * 1e12,
                      "problems": problems}
    record["problems"] += [f"flip {name}: {problem}" for problem in problems]
    return record


# LISTED MISSES
# Rows of signoff/pending keyed downstream:<configuration>:<library>/<design>

def pending_rows(path, configuration, check="downstream"):
    # the whole ngspice run has rows of its own, keyed downstream-spice:
    prefix = f"{check}:{configuration}:"
    rows = {}
    path = Path(path)
    if not path.is_file():
        raise DownstreamError(f"pending list missing: {path}")
    for line in path.read_text().splitlines():
        if line.startswith(prefix):
            key, _, reason = line.partition(" ")
            rows[key[len(prefix):]] = reason.strip()
    return rows


def design_key(record):
    return f"{record['library']}/{record['design']}"


def verdict(records, rows, key=design_key):
    """(failed, listed, stale): records that fail unlisted, that fail listed, and rows under which nothing fails."""
    failing = {key(record): record for record in records if record["problems"]}
    failed = [record for name, record in failing.items() if name not in rows]
    listed = [record for name, record in failing.items() if name in rows]
    judged = {key(record) for record in records}
    stale = sorted(name for name in rows if name in judged and name not in failing)
    return failed, listed, stale


def failure_lines(records, rows, key=design_key):
    """The report's section of failures, each with its row in signoff/pending or none."""
    failing = [record for record in records if record["problems"]]
    lines = ["", "## Failures", ""]
    if not failing:
        lines.append("None.")
    for record in failing:
        name = key(record)
        state = f"listed in signoff/pending: {rows[name]}" if name in rows else "not listed"
        lines.append(f"- {name} ({state}):")
        lines += [f"  - {problem}" for problem in record["problems"][:10]]
        if len(record["problems"]) > 10:
            lines.append(f"  - and {len(record['problems']) - 10} more")
    return lines


# REPORT

def _worst(record):
    """(pattern, instance, relative error) of the instance furthest from our state over every pattern."""
    worst = None
    for entry in record["patterns"]:
        if entry["worst"] and (worst is None or abs(entry["worst"][1]) > abs(worst[2])):
            worst = (entry["pattern"], *entry["worst"])
    return worst


def write_report(records, out_path, command, commit, rows):
    lines = ["# Downstream: Yosys mapping and OpenSTA report_power", "",
             f"Written by `{command}` at commit {commit}. Each design is mapped by `synth/map.tcl` onto one merged "
             "library of ours, and `sta/power.tcl` fixes every pin that a `when` string names with "
             "`set_power_activity`. We compare OpenSTA's leakage with the sum of our measured states: the total "
             f"within {TOTAL_FRACTION:.0%}, each instance within {INSTANCE_FRACTION:.1%}, and the move of the total "
             f"when one stored bit is flipped within {FLIP_FRACTION:.1%} of the move of our states. "
             f"`build/reports/{Path(out_path).stem}.json` holds every pattern and instance.", "",
             "## Results", "",
             "| library | design | instances | patterns | ours (pW) | largest total error | worst instance "
             "| flipped bit: ours, OpenSTA (pW) | result |",
             "|---|---|---|---|---|---|---|---|---|"]
    for record in records:
        patterns = record["patterns"]
        if patterns:
            low = min(entry["ours_pw"] for entry in patterns)
            high = max(entry["ours_pw"] for entry in patterns)
            largest = max((entry["total_error"] for entry in patterns), key=abs)
            spread, total = f"{low:.6g} to {high:.6g}", f"{largest:+.4%}"
        else:
            spread = total = "none"
        worst = _worst(record)
        worst_text = f"{worst[1]} {worst[2]:+.5%}" if worst else "none"
        flip = record["flip"]
        flip_text = f"{flip['instance']}: {flip['ours_pw']:+.6g}, {flip['sta_pw']:+.6g}" if flip else "none"
        lines.append(f"| {record['library']} | {record['design']} | {record.get('instances', 0)} | {len(patterns)} "
                     f"| {spread} | {total} | {worst_text} | {flip_text} "
                     f"| {'fail' if record['problems'] else 'pass'} |")
    lines += ["", "## Mapped cells", "", "| library | design | cells |", "|---|---|---|"]
    for record in records:
        lines.append(f"| {record['library']} | {record['design']} | {', '.join(record.get('cells', []))} |")
    lines += failure_lines(records, rows)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join(lines) + "\n")


def spice_verdict(status, power_pw, sta_pw):
    """(ngspice over OpenSTA minus one, pass) of the whole run; no power is no pass."""
    if status != "ok" or power_pw is None:
        return None, False
    difference = relative(power_pw, sta_pw)
    return difference, abs(difference) <= TOTAL_FRACTION


def write_spice_report(rows, out_path, command, commit, pending):
    lines = ["# Downstream: shift16 whole in ngspice", "",
             f"Written by `{command}` at commit {commit}. The mapped shift16 runs whole in ngspice on the cells' "
             "`.cdl` copies at tt_0p70v_25c. Its first pattern is shifted in by its clock sequence from power-up, "
             "with no `.ic`, and the VDD current is held until two windows agree as in the leakage method. Every net "
             "must end on the level that our evaluation gives. The VDD power must match OpenSTA's total for the same "
             f"pattern within {TOTAL_FRACTION:.0%}. The difference is ngspice over OpenSTA minus one. Current that one "
             "cell's input draws from another cell's output is in the ngspice figure alone.", "",
             "The run has its own settle limit. It starts at the largest T that the per-cell runs needed for the "
             "states its instances hold, and the table names the cell and state that set it. It may then double T "
             "as often as its limit, in brackets beside the extensions used. A run still moving after that is "
             "unsettled and fails, unless signoff/pending lists it.", "",
             "| library | pattern | ngspice (pW) | OpenSTA (pW) | difference | start T (ns) | set by | T (ns) "
             "| extensions (limit) | retries | CPU s | result |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        power = f"{row['power_pw']:.6g}" if row["power_pw"] else f"none: {row['reason']}"
        difference = f"{row['difference']:+.3%}" if row["difference"] is not None else "none"
        lines.append(f"| {row['library']} | {row['pattern']} | {power} | {row['sta_pw']:.6g} | {difference} "
                     f"| {row['t_start_ns']:g} | {row['start_cell']} {row['start_state']} | {row['t_ns']:g} "
                     f"| {row['extensions']} ({row['extension_limit']}) | {row['retries']} | {row['cpu_s']:.1f} "
                     f"| {row['result']} |")
    listed = [row for row in rows if row["result"] == "listed"]
    if listed:
        lines += ["", "## Listed", ""]
        for row in listed:
            key = f"{row['library']}/{row['design']}"
            lines.append(f"- {key} is unsettled and listed in signoff/pending: {pending[key]}")
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join(lines) + "\n")
