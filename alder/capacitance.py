import math
import re
from dataclasses import dataclass
from pathlib import Path
from string import Template

from alder import cells, corners as cornermod, kit as kitmod, ngspice
from alder.leakage import write_json
from alder.decks import fmt, pwl_text

TEMPLATE = Path(__file__).resolve().parent.parent / "templates" / "capacitance.sp"
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "alder.limits.toml"

# TIMING
HOLD_S = 0.5e-9          # one setup vector
RAMP_S = 20e-12          # input ramp
TAIL_S = 1e-9            # settling after each ramp of the measured pin
LATE_S = 0.2e-9          # end of the tail, for the settle check
TSTEP_S = 1e-12
TMAX_S = 1e-12           # a 20 ps limit stops with "timestep too small" at clock edges

# LIMITS
# The current in the last 0.2 ns of a window, taken as flowing through the
# whole window, must carry less than 1% of the charge. That bounds both the
# charge still arriving and the leakage through the pin's source, which is
# integrated with the charge and not subtracted. On DFFHQNx2 pin D at
# tt_0p70v_25c the DC leakage is 1.7 pA (1e-5 of the charge over a window)
# and the tail current still decaying after 1 ns is 1.3 nA (0.4%).
SETTLED_FRACTION = 0.01
LEVEL_FRACTION = 0.10
AC_FREQUENCY_HZ = 1e9
AC_BOUND = 0.25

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


# STIMULUS

# The first toggle after the setup also moves floating stack nodes that the
# clock edges left behind. On DFFHQNx2 pin D it read 0.515 fF rising and
# 0.441 fF falling, and every later cycle 0.441 fF both ways. So the pin
# makes one unmeasured cycle and the next one is measured.

@dataclass(frozen=True)
class Timeline:
    vectors: int        # longest setup of the session

    @property
    def setup_end(self):
        return self.vectors * HOLD_S

    @property
    def rise(self):
        return self.setup_end + 2 * (RAMP_S + TAIL_S)

    @property
    def fall(self):
        return self.rise + RAMP_S + TAIL_S

    @property
    def stop(self):
        return self.fall + RAMP_S + TAIL_S

    @property
    def end(self):
        # a find at the last time point is out of interval
        return self.stop + 10 * TSTEP_S

    @property
    def edges(self):
        return (self.setup_end, self.setup_end + RAMP_S + TAIL_S, self.rise, self.fall)


def setup_vectors(kind, pin):
    vectors = kind.cap_setup(pin)
    if not vectors:
        raise CapacitanceError(f"{kind.name} {pin}: empty setup")
    for vector in vectors:
        if set(vector) != set(kind.inputs) or any(level not in (0, 1) for level in vector.values()):
            raise CapacitanceError(f"{kind.name} {pin}: setup vector {vector} does not set every input to 0 or 1")
    if vectors[-1][pin] != 0:
        raise CapacitanceError(f"{kind.name} {pin}: setup does not end with {pin} low")
    return tuple(vectors)


def held_state(kind, pin):
    last = setup_vectors(kind, pin)[-1]
    return {other: last[other] for other in kind.inputs if other != pin}


def waveform(vectors, source_pin, measured_pin, timeline, vdd):
    """PWL corners of one input: the setup vectors, then two cycles of the measured pin."""
    level = vectors[0][source_pin]
    points = [(0.0, level * vdd)]
    for index, vector in enumerate(vectors[1:], start=1):
        if vector[source_pin] != level:
            start = index * HOLD_S
            points += [(start, level * vdd), (start + RAMP_S, vector[source_pin] * vdd)]
            level = vector[source_pin]
    if source_pin == measured_pin:
        for start in timeline.edges:
            points += [(start, level * vdd), (start + RAMP_S, (1 - level) * vdd)]
            level = 1 - level
    points.append((timeline.end, level * vdd))
    return points


def tag_of(pin):
    return pin.lower()


def nets_for(kind, tag):
    nets = {pin: f"{tag}_{pin.lower()}" for pin in kind.inputs + kind.outputs}
    nets.update(VDD="vdd", VSS="vss")
    return nets


def instance(subckt, tag, kind):
    # ports by name from the netlist's own .subckt line
    try:
        return kitmod.instance_line(subckt, f"x{tag}", nets_for(kind, tag))
    except kitmod.KitError as error:
        raise CapacitanceError(str(error)) from error


def source_name(tag, pin):
    return f"v{tag}_{pin.lower()}"


def node_name(node):
    name = node.lower()
    if not re.fullmatch(r"[a-z0-9_]+", name):
        raise CapacitanceError(f"node {node} cannot name a measure")
    return name


# DECKS

def load_template(path=None):
    path = Path(path or TEMPLATE)
    if not path.is_file():
        raise CapacitanceError(f"missing deck template {path}")
    return Template(path.read_text())


def render(template_path, **fields):
    try:
        return load_template(template_path).substitute(**fields)
    except (KeyError, ValueError) as error:
        raise CapacitanceError(f"template {template_path or TEMPLATE}: {error!r}") from error


def transient_parts(kind, pins, subckt, vdd, snapshot_nodes=()):
    """Sources, instances and measures: one instance of the cell for each measured pin."""
    vectors = {pin: setup_vectors(kind, pin) for pin in pins}
    timeline = Timeline(max(len(v) for v in vectors.values()))
    sources, instances, measures = [], [], []
    for pin in pins:
        tag = tag_of(pin)
        for other in kind.inputs:
            points = waveform(vectors[pin], other, pin, timeline, vdd)
            sources.append(f"{source_name(tag, other)} {tag}_{other.lower()} 0 pwl({pwl_text(points)})")
        instances.append(instance(subckt, tag, kind))
        current = f"i({source_name(tag, pin)})"
        rise, fall, stop = timeline.rise, timeline.fall, timeline.stop
        measures += [
            f"meas tran {tag}_charge_rise integ {current} from={fmt(rise)} to={fmt(fall)}",
            f"meas tran {tag}_charge_fall integ {current} from={fmt(fall)} to={fmt(stop)}",
            f"meas tran {tag}_late_rise integ {current} from={fmt(fall - LATE_S)} to={fmt(fall)}",
            f"meas tran {tag}_late_fall integ {current} from={fmt(stop - LATE_S)} to={fmt(stop)}",
        ]
        for output in kind.outputs:
            node = f"v({tag}_{output.lower()})"
            measures += [
                f"meas tran {tag}_{output.lower()}_setup find {node} at={fmt(timeline.setup_end)}",
                f"meas tran {tag}_{output.lower()}_before find {node} at={fmt(rise)}",
                f"meas tran {tag}_{output.lower()}_high find {node} at={fmt(fall)}",
                f"meas tran {tag}_{output.lower()}_after find {node} at={fmt(stop)}",
            ]
        # pin low before the measured rise, high before its fall
        for node in snapshot_nodes:
            name = node_name(node)
            measures += [
                f"meas tran {tag}_low_{name} find v(x{tag}.{node}) at={fmt(rise)}",
                f"meas tran {tag}_high_{name} find v(x{tag}.{node}) at={fmt(fall)}",
            ]
    analysis = f"tran {fmt(TSTEP_S)} {fmt(timeline.end)} 0 {fmt(TMAX_S)}"
    return "\n".join(sources), "\n".join(instances), analysis, "\n".join(measures)


def expected_measures(kind, pin, snapshot_nodes=()):
    tag = tag_of(pin)
    names = [f"{tag}_{name}" for name in ("charge_rise", "charge_fall", "late_rise", "late_fall")]
    for output in kind.outputs:
        names += [f"{tag}_{output.lower()}_{when}" for when in ("setup", "before", "high", "after")]
    for node in snapshot_nodes:
        names += [f"{tag}_low_{node_name(node)}", f"{tag}_high_{node_name(node)}"]
    return names


# SESSIONS AND LOGS

def session(folder, deck_name, deck, kit):
    try:
        run = ngspice.run(folder, deck_name, deck, kit.osdi())
    except CapacitanceError:
        raise
    except (ngspice.JobError, kitmod.KitError, OSError) as error:
        raise CapacitanceError(str(error)) from error
    log_problems(run.log, Path(folder) / deck_name)
    return run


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


# CHECKS

def settled(charge, late):
    """The tail current, held over the whole window, carries under 1% of the charge."""
    window = RAMP_S + TAIL_S
    return abs(late) * window / LATE_S < SETTLED_FRACTION * abs(charge)


def rail(voltage, vdd):
    if voltage >= (1 - LEVEL_FRACTION) * vdd:
        return 1
    if voltage <= LEVEL_FRACTION * vdd:
        return 0
    return None


def edge_capacitance(charge, late, sense, vdd, where):
    # i(v) flows into the source's + terminal: charging the pin reads negative
    if sense == "rise" and not charge < 0 or sense == "fall" and not charge > 0:
        raise CapacitanceError(f"{where}: {sense} charge {charge:.4g} C has the wrong sign")
    if not settled(charge, late):
        raise CapacitanceError(
            f"{where}: {sense} charge {charge:.4g} C not settled, {late:.4g} C in the last {LATE_S * 1e12:g} ps")
    return abs(charge) / vdd * 1e15


def check_outputs(kind, pin, values, vdd, where):
    tag = tag_of(pin)
    moves = bool(kind.notes.get("output_moves"))
    for output in kind.outputs:
        levels = [values[f"{tag}_{output.lower()}_{when}"] for when in ("setup", "before", "high", "after")]
        rails = [rail(level, vdd) for level in levels]
        if None in rails:
            raise CapacitanceError(f"{where}: {output} off the rails at {', '.join(fmt(v) for v in levels)} V")
        setup, before, high, after = rails
        expected_high = 1 - before if moves else before
        if high != expected_high or after != before or before != setup:
            raise CapacitanceError(
                f"{where}: {output} went {setup} {before} {high} {after} while {pin} toggled"
                + (" (it must follow the pin)" if moves else " (it must hold)"))


def pin_result(kind, pin, values, vdd, where):
    tag = tag_of(pin)
    check_outputs(kind, pin, values, vdd, where)
    return {
        "rise_ff": edge_capacitance(values[f"{tag}_charge_rise"], values[f"{tag}_late_rise"], "rise", vdd, where),
        "fall_ff": edge_capacitance(values[f"{tag}_charge_fall"], values[f"{tag}_late_fall"], "fall", vdd, where),
        "state": held_state(kind, pin),
    }


# TRANSIENT METHOD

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


def transient_deck(cell, corner, kind, pins, kit, subckt, netlist, template=None, snapshot_nodes=(),
                   analysis_name="transient"):
    sources, instances, analysis, measures = transient_parts(kind, pins, subckt, corner.vdd, snapshot_nodes)
    return render(template, cell=cell, corner=corner.name, analysis_name=analysis_name,
                  models=models_path(kit, corner), netlist=Path(netlist).resolve(), temp=fmt(corner.temp),
                  vdd=fmt(corner.vdd), sources=sources, instances=instances, nodesets="",
                  analysis=analysis, measures=measures)


def measure(cell, corner, kit, netlist_dir="build/netlists", run_root="build/runs", template=None):
    """Rise and fall capacitance of every input pin, one ngspice session."""
    corner = corner_of(corner)
    kind = cells.kind_of(cell)
    netlist, subckt = netlist_copy(cell, netlist_dir)
    if len({pin.lower() for pin in kind.inputs}) != len(kind.inputs):
        raise CapacitanceError(f"{cell}: input names differ only in case")
    folder = Path(run_root) / corner.name / cell / "capacitance"
    deck = transient_deck(cell, corner, kind, kind.inputs, kit, subckt, netlist, template)
    run = session(folder, "capacitance.sp", deck, kit)
    where = f"{folder} {cell}"
    names = [name for pin in kind.inputs for name in expected_measures(kind, pin)]
    values = read_values(run.log, names, where)
    pins = {pin: pin_result(kind, pin, values, corner.vdd, f"{where} {pin}") for pin in kind.inputs}
    return {"cell": cell, "corner": corner.name, "netlist": "sp", "pins": pins,
            "cpu_s": round(run.cpu_s, 3), "run": str(folder)}


def result_path(results_dir, corner, cell):
    return Path(results_dir) / corner_of(corner).name / f"{cell}.cap.json"


def write_result(result, path):
    write_json(result, path)


# AC METHOD
# The stored value is written by a transient through the setup vectors and
# the unmeasured cycle. Its node voltages just before the measured rise (pin
# low) and just before the fall (pin high) become a .nodeset on every net of
# the cell's subckt and on the outputs, for two instances, one at each DC
# level. The wire nodes inside the parasitic subckts follow through their
# resistors. The outputs at the .op must match the transient, so a flipped
# store cannot pass.

def ac_parts(kind, pin, subckt, vdd, snapshot):
    held = held_state(kind, pin)
    sources, instances, nodesets, prints = [], [], [], []
    for tag, level in (("lo", 0), ("hi", 1)):
        for other in kind.inputs:
            if other == pin:
                sources.append(f"{source_name(tag, other)} {tag}_{other.lower()} 0 dc {fmt(level * vdd)} ac 1")
            else:
                sources.append(f"{source_name(tag, other)} {tag}_{other.lower()} 0 dc {fmt(held[other] * vdd)}")
        instances.append(instance(subckt, tag, kind))
        for node, voltage in snapshot[tag].items():
            nodesets.append(f".nodeset v({node_vector(tag, node, kind)})={fmt(voltage)}")
            prints.append(f"let op_{tag}_{node_name(node)} = v({node_vector(tag, node, kind)})")
    names = [f"op_{tag}_{node_name(node)}" for tag in ("lo", "hi") for node in snapshot[tag]]
    frequency = fmt(AC_FREQUENCY_HZ)
    analysis = "\n".join(["op"] + prints + [f"print {' '.join(names)}", f"ac lin 1 {frequency} {frequency}"])
    measures = "\n".join(
        [f"let c_{tag} = -imag(i({source_name(tag, pin)})) / (2 * pi * {frequency})" for tag in ("lo", "hi")]
        + ["print c_lo c_hi"])
    return "\n".join(sources), "\n".join(instances), "\n".join(nodesets), analysis, measures, names


def node_vector(tag, node, kind):
    outputs = {output.lower() for output in kind.outputs}
    if node.lower() in outputs:
        return f"{tag}_{node.lower()}"
    return f"x{tag}.{node}"


def ac_capacitance(cell, pin, corner, kit, netlist_dir="build/netlists", run_root="build/runs", template=None):
    """Pin capacitance from an AC analysis at 1 GHz, at the pin's two DC levels."""
    corner = corner_of(corner)
    kind = cells.kind_of(cell)
    if pin not in kind.inputs:
        raise CapacitanceError(f"{cell} has no input {pin}")
    netlist, subckt = netlist_copy(cell, netlist_dir)
    nodes = kitmod.internal_nodes(subckt)
    folder = Path(run_root) / corner.name / cell / f"capacitance_ac_{tag_of(pin)}"
    vdd = corner.vdd

    # stored value through the cell's own data path
    deck = transient_deck(cell, corner, kind, (pin,), kit, subckt, netlist, template, nodes, "snapshot")
    run = session(folder, "snapshot.sp", deck, kit)
    where = f"{folder}/snapshot.sp"
    values = read_values(run.log, expected_measures(kind, pin, nodes), where)
    transient = pin_result(kind, pin, values, vdd, where)
    tag = tag_of(pin)
    snapshot = {"lo": {}, "hi": {}}
    for node in nodes:
        snapshot["lo"][node] = values[f"{tag}_low_{node_name(node)}"]
        snapshot["hi"][node] = values[f"{tag}_high_{node_name(node)}"]
    for output in kind.outputs:
        snapshot["lo"][output] = values[f"{tag}_{output.lower()}_before"]
        snapshot["hi"][output] = values[f"{tag}_{output.lower()}_high"]

    sources, instances, nodesets, analysis, measures, names = ac_parts(kind, pin, subckt, vdd, snapshot)
    deck = render(template, cell=cell, corner=corner.name, analysis_name=f"ac {pin}",
                  models=models_path(kit, corner), netlist=Path(netlist).resolve(), temp=fmt(corner.temp),
                  vdd=fmt(vdd), sources=sources, instances=instances, nodesets=nodesets,
                  analysis=analysis, measures=measures)
    run_ac = session(folder, "ac.sp", deck, kit)
    where = f"{folder}/ac.sp"
    got = read_values(run_ac.log, names + ["c_lo", "c_hi"], where)
    check_operating_point(kind, snapshot, got, vdd, where)
    low, high = got["c_lo"] * 1e15, got["c_hi"] * 1e15
    if not low > 0 or not high > 0:
        raise CapacitanceError(f"{where}: AC capacitance {low:.4g} fF and {high:.4g} fF, not positive")
    return {"cell": cell, "corner": corner.name, "pin": pin, "state": held_state(kind, pin),
            "frequency_hz": AC_FREQUENCY_HZ, "low_ff": low, "high_ff": high, "ac_ff": (low + high) / 2,
            "transient": transient, "cpu_s": round(run.cpu_s + run_ac.cpu_s, 3), "run": str(folder)}


def check_operating_point(kind, snapshot, got, vdd, where):
    # The outputs show the stored value in every cap_setup state. Floating
    # stack nodes are not compared: one in DFFHQNx2 sits at 0.68 V after the
    # clock edge and relaxes to 0.03 V at DC without any stored value moving.
    for tag in ("lo", "hi"):
        for output in kind.outputs:
            voltage = snapshot[tag][output]
            value = got[f"op_{tag}_{node_name(output)}"]
            if rail(voltage, vdd) is None or rail(value, vdd) != rail(voltage, vdd):
                raise CapacitanceError(
                    f"{where}: .op puts {output} ({tag}) at {value:.4g} V, the transient at {voltage:.4g} V")


def agreement(rise_ff, fall_ff, ac_ff, bound=AC_BOUND):
    """Ratios of the transient values to the AC value, each within 1 +- bound."""
    for name, value in (("rise", rise_ff), ("fall", fall_ff), ("ac", ac_ff)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise CapacitanceError(f"{name} capacitance {value!r} is not a positive number")
    ratios = {"rise": rise_ff / ac_ff, "fall": fall_ff / ac_ff}
    outside = {name: ratio for name, ratio in ratios.items() if abs(ratio - 1) > bound}
    if outside:
        raise CapacitanceError(
            "transient against AC outside " + f"{bound:.0%}: "
            + ", ".join(f"{name}/AC {ratio:.3f}" for name, ratio in outside.items())
            + f" (rise {rise_ff:.4g} fF, fall {fall_ff:.4g} fF, AC {ac_ff:.4g} fF)")
    return ratios


def compare_ac(cell, pin, corner, kit, netlist_dir="build/netlists", run_root="build/runs", transient=None,
               template=None, bound=AC_BOUND):
    """The transient values of one pin against the AC value at the same held state."""
    if transient is None:
        transient = measure(cell, corner, kit, netlist_dir, run_root, template)
    if pin not in transient["pins"]:
        raise CapacitanceError(f"{cell}: no transient value for {pin}")
    values = transient["pins"][pin]
    ac = ac_capacitance(cell, pin, corner, kit, netlist_dir, run_root, template)
    if ac["state"] != values["state"]:
        raise CapacitanceError(f"{cell} {pin}: AC state {ac['state']} is not the transient's {values['state']}")
    ratios = agreement(values["rise_ff"], values["fall_ff"], ac["ac_ff"], bound)
    return {"cell": cell, "corner": ac["corner"], "pin": pin, "state": values["state"],
            "rise_ff": values["rise_ff"], "fall_ff": values["fall_ff"],
            "ac_low_ff": ac["low_ff"], "ac_high_ff": ac["high_ff"], "ac_ff": ac["ac_ff"], "ratios": ratios}
