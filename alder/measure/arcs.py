import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from alder import cells, kit as kitmod, ngspice, timing
from alder.decks import fmt, pwl_text
from alder.measure import capacitance
from alder.measure.leakage import write_json

# TIMING
# Every move of an input is a straight ramp. A setting move that moves no
# output waits SET_S; one that moves the output, and every measured edge,
# waits for the output to settle, longer for a heavier load.
START_S = 50e-12
SET_RAMP_S = 20e-12
SET_S = 150e-12
WRITE_S = 200e-12         # one vector of the first write, whose outputs need not settle
SETTLE_BASE_S = 250e-12
SETTLE_LOAD_S = 1.2e-9    # added at the arc's largest load index
TAIL_S = 10e-12
MAX_RETRIES = 2           # each retry doubles the settle time

# STEP CONTROL
# ngspice cuts its step to a tenth of the breakpoint spacing after each
# breakpoint and lets it grow again, so flat breakpoints hold the step where
# a pin moves: the largest step read from the time points of a probe deck is
# 0.533 of the spacing (1.333 ps at 2.5 ps, 0.2 ps at 0.375 ps). Between the
# dense spans the step may grow to the coarse limit, which the quiet tail of
# each energy window needs. doc/timing.md gives the measurements.


@dataclass(frozen=True)
class Scheme:
    name: str
    grid_s: float             # breakpoint spacing over each dense span
    largest_s: float          # the largest step that spacing gives
    coarse_s: float           # maximum step elsewhere


SCHEME = Scheme("scheme", 2.5e-12, 1.333e-12, 50e-12)
FINE = Scheme("fine", 0.375e-12, 0.2e-12, 10e-12)
GRID_BEFORE_S = 10e-12    # dense span starts before each ramp
# The energy of a fast edge needs more: at INVx1_R, 5 ps and 0.72 fF, the fall
# energy read -0.0458 fJ at the scheme's spacing and -0.0475 fJ at 0.375 ps.
# Breakpoints a sixteenth of the ramp apart over each measured ramp read
# -0.0475 fJ at a fifth of the cost of the finer spacing.
RAMP_DIVISIONS = 16
RAMP_BEFORE_S = 2e-12
RAMP_AFTER_S = 10e-12
TSTEP_S = 1e-12           # tran's print step

# ENERGY
WINDOW_S = 10e-9          # from the ramp's start, before the next move
EARLY_S = 1e-9            # the energy at ramp + 1 ns, kept beside it
LEAKAGE_SPAN_S = 1e-9     # the window's last nanosecond gives its leakage

# LIMITS
RAIL_FRACTION = 0.01      # of VDD, the output before the edge and at the slot end
FINE_FRACTION = 0.005     # fine step, whichever is larger
FINE_FLOOR_PS = 0.1
# about the leakage over one window of DFFHQNx2_R, which the energy subtracts
FINE_FLOOR_FJ = 0.001

UNSEEN_MODES = ("ci", "full")


class ArcError(ngspice.JobError):
    pass


# POINTS AND EDGES

@dataclass(frozen=True)
class Point:
    slew_ps: float            # 10% to 90% of the related pin, as the index holds it
    load_ff: float


@dataclass(frozen=True)
class Measured:
    point: Point
    edge: cells.Edge


@dataclass(frozen=True)
class QuietEdge:
    """An input edge that moves no output: energy alone."""
    arc: cells.Arc
    before: cells.State
    related_edge: str
    output_level: int
    output_edge = None


@dataclass
class Move:
    start: float
    levels: dict
    ramp: float
    wait: float
    measured: Measured = None
    dense: float = None       # span of the breakpoint grid from the start, the whole wait when unset

    @property
    def dense_span(self):
        return self.wait if self.dense is None else self.dense


def edges_at(kind, arc, point):
    return [Measured(point, edge) for output_edge in ("rise", "fall") for edge in kind.arc_edges(arc, output_edge)]


def ramp_time(slew_ps, related_edge, thresholds):
    """0 to 100% of the ramp whose lower to upper threshold time, derated, is the index."""
    lower = thresholds[f"slew_lower_{related_edge}"]
    upper = thresholds[f"slew_upper_{related_edge}"]
    if not 0 <= lower < upper <= 100:
        raise ArcError(f"slew thresholds {lower} and {upper} are not a span of the swing")
    return slew_ps * 1e-12 * thresholds["slew_derate"] / ((upper - lower) / 100.0)


def settle_time(load_ff, largest_ff, retry):
    return (SETTLE_BASE_S + SETTLE_LOAD_S * load_ff / largest_ff) * 2 ** retry


# SEQUENCE
# The first write is the kind's own write sequence for the state before the
# first edge. Later edges start from the state that the last edge left and
# take the fewest single-pin moves to the next state before.

def moves_for(kind, arc, measured, thresholds, largest_ff, retry):
    if not measured:
        raise ArcError(f"{kind.name} {arc.name}: a block with no edge")
    load_ff = measured[0].point.load_ff
    if any(entry.point.load_ff != load_ff for entry in measured):
        raise ArcError(f"{kind.name} {arc.name}: one block holds one load")
    settle = settle_time(load_ff, largest_ff, retry)
    first = measured[0].edge.before
    vectors = kind.sequence(first).vectors
    moves = [Move(0.0, _inputs(kind, vectors[0]), 0.0, 0.0)]
    time = START_S
    for vector in vectors[1:]:
        moves.append(Move(time, _inputs(kind, vector), SET_RAMP_S, WRITE_S))
        time += WRITE_S
    # the write's last moves may have moved the output
    time += settle
    state = first.as_dict()
    for entry in measured:
        target = entry.edge.before.as_dict()
        for after in kind.path(state, target):
            moved = any(kind.output_rule(state, out) != kind.output_rule(after, out) for out in kind.outputs)
            wait = settle if moved else SET_S
            moves.append(Move(time, _inputs(kind, after), SET_RAMP_S, wait))
            time += wait
            state = after
        ramp = ramp_time(entry.point.slew_ps, entry.edge.related_edge, thresholds)
        after = kind.flipped(state, arc.related)
        # the next move waits for the whole energy window
        wait = max(ramp + settle, WINDOW_S)
        moves.append(Move(time, _inputs(kind, after), ramp, wait, entry, dense=ramp + settle))
        time += wait
        state = after
    return moves, time + TAIL_S


def _inputs(kind, levels):
    return {pin: levels[pin] for pin in kind.inputs}


def grid_times(moves, scheme, t_end):
    """Flat breakpoints over each move's dense span, closer over a measured ramp."""
    spacing = scheme.grid_s
    times = [0.0]
    for move in moves[1:]:
        begin = max(move.start - GRID_BEFORE_S, times[-1] + spacing)
        count = int(math.ceil((move.start + move.dense_span - begin) / spacing))
        times += [begin + k * spacing for k in range(count + 1)]
    extra = []
    for move in moves:
        if move.measured is None or move.ramp <= 0:
            continue
        close = min(spacing, move.ramp / RAMP_DIVISIONS)
        begin = move.start - RAMP_BEFORE_S
        count = int(math.ceil((move.ramp + RAMP_BEFORE_S + RAMP_AFTER_S) / close))
        extra += [begin + k * close for k in range(count + 1)]
    return sorted({round(time, 16) for time in times + extra if 0 <= time < t_end})


def waveform(moves, pin, vdd):
    level = moves[0].levels[pin]
    points = [(0.0, level * vdd)]
    for move in moves[1:]:
        if move.levels[pin] != level:
            points.append((move.start, level * vdd))
            points.append((move.start + move.ramp, move.levels[pin] * vdd))
            level = move.levels[pin]
    return points


# MEASURES

def net(pin):
    return pin.lower()


def measure_lines(block, moves, arc, thresholds, vdd):
    lines = []
    index = 0
    for move in moves:
        entry = move.measured
        if entry is None:
            continue
        edge = entry.edge
        prefix = f"b{block}e{index}"
        start, end = fmt(move.start), fmt(move.start + move.dense_span)
        related, output = net(arc.related), net(arc.output)
        if edge.output_edge is not None:
            trigger = thresholds[f"input_{edge.related_edge}"] / 100.0 * vdd
            target = thresholds[f"output_{edge.output_edge}"] / 100.0 * vdd
            lower = thresholds[f"slew_lower_{edge.output_edge}"] / 100.0 * vdd
            upper = thresholds[f"slew_upper_{edge.output_edge}"] / 100.0 * vdd
            first, second = (lower, upper) if edge.output_edge == "rise" else (upper, lower)
            way = edge.output_edge
            lines += [
                f"meas tran {prefix}d trig v({related}) val={fmt(trigger)} td={start} {edge.related_edge}=1"
                f" targ v({output}) val={fmt(target)} td={start} {way}=1",
                f"meas tran {prefix}t trig v({output}) val={fmt(first)} td={start} {way}=1"
                f" targ v({output}) val={fmt(second)} td={start} {way}=1",
            ]
        window_end = move.start + WINDOW_S
        lines += [
            f"meas tran {prefix}v find v({output}) at={start}",
            f"meas tran {prefix}w find v({output}) at={end}",
            f"meas tran {prefix}x find v({output}) at={fmt(window_end)}",
            f"meas tran {prefix}q integ i(vdd) from={start} to={fmt(window_end)}",
            f"meas tran {prefix}r integ i(vdd) from={start} to={fmt(move.start + move.ramp + EARLY_S)}",
            f"meas tran {prefix}l integ i(vdd) from={fmt(window_end - LEAKAGE_SPAN_S)} to={fmt(window_end)}",
        ]
        index += 1
    return lines


def measured_in(moves):
    return [move.measured for move in moves if move.measured is not None]


# DECKS

# ngspice 45 drops an alter of a PWL of 1000 numbers or more without a word
# (seen here at 500 points, while 490 took), so a longer one is an error
ALTER_NUMBERS = 900


def block_text(block, moves, t_end, kind, arc, thresholds, vdd, scheme, template_root=None):
    alters = []
    for pin in kind.inputs:
        points = waveform(moves, pin, vdd)
        if 2 * len(points) > ALTER_NUMBERS:
            raise ArcError(f"{kind.name} {arc.name}: the PWL of {pin} holds {len(points)} points, more than an"
                           f" alter takes")
        alters.append(f"alter @v{net(pin)}[pwl] = [ {pwl_text(points)} ]")
    load = moves_load(moves)
    return capacitance.render(template_root, "arc_block.sp", index=block, load=fmt(load * 1e-15),
                              alters="\n".join(alters), tstep=fmt(TSTEP_S), t_end=fmt(t_end),
                              tmax=fmt(scheme.coarse_s),
                              measures="\n".join(measure_lines(block, moves, arc, thresholds, vdd)))


def moves_load(moves):
    return measured_in(moves)[0].point.load_ff


def session_deck(cell, corner, kind, arc, pass_name, blocks, kit, subckt, netlist, grid, template_root=None):
    sources = "\n".join(f"v{net(pin)} {net(pin)} 0 pwl(0 0 1n 0)" for pin in kind.inputs)
    nets = {pin: net(pin) for pin in kind.inputs + kind.outputs}
    nets.update(VDD="vdd", VSS="vss")
    try:
        instance = kitmod.instance_line(subckt, "x1", nets)
    except kitmod.KitError as error:
        raise ArcError(str(error)) from error
    return capacitance.render(template_root, "arc.sp", cell=cell, corner=corner.name, arc_name=arc.name,
                              pass_name=pass_name, models=capacitance.models_path(kit, corner),
                              netlist=Path(netlist).resolve(), temp=fmt(corner.temp), vdd=fmt(corner.vdd),
                              sources=sources, load_net=net(arc.output), instance=instance,
                              grid=" ".join(f"{fmt(time)} 0" for time in grid), blocks="\n".join(blocks))


# CHECKS

def on_rail(voltage, level, vdd):
    return abs(voltage - level * vdd) <= RAIL_FRACTION * vdd


def edge_values(values, prefix, edge, vdd, where, ramp, load_ff):
    """Delay, transition (ps) and energy (fJ) of one edge, or the reason that the point fails.

    An edge that moves no output has energies alone."""
    keys = "vwxqrl" + ("dt" if edge.output_edge is not None else "")
    names = {key: f"{prefix}{key}" for key in keys}
    missing = [name for name in names.values() if name not in values]
    if missing:
        return f"{where}: measures missing from the log: {' '.join(missing)}"
    got = {key: values[name] for key, name in names.items()}
    bad = [names[key] for key, value in got.items() if not math.isfinite(value)]
    if bad:
        return f"{where}: measure {' '.join(bad)} is not a number"
    if edge.output_edge is None:
        before = target = edge.output_level
    else:
        target = 1 if edge.output_edge == "rise" else 0
        before = 1 - target
    if not on_rail(got["v"], before, vdd):
        return f"{where}: output at {got['v']:.4g} V before the edge, not within 1% of VDD of its rail"
    if not on_rail(got["w"], target, vdd):
        return f"{where}: output at {got['w']:.4g} V at the end of the dense span, not on its rail"
    if not on_rail(got["x"], target, vdd):
        return f"{where}: output at {got['x']:.4g} V at the window end, not on its rail"
    result = energies(got["q"], got["r"], got["l"], vdd, ramp, load_ff, edge.output_edge == "rise")
    if edge.output_edge is not None:
        if got["t"] <= 0:
            return f"{where}: transition {got['t']:.4g} s is not positive"
        result.update(delay_ps=got["d"] * 1e12, transition_ps=got["t"] * 1e12)
    return result


def energies(window_integral, early_integral, leakage_integral, vdd, ramp, load_ff, output_rises):
    """Internal energy in fJ over the window and over ramp + 1 ns, from integrals of i(vdd).

    ngspice counts a source's current into its positive node, so the charge
    that VDD delivers is the integral's negative."""
    leakage_a = -leakage_integral / LEAKAGE_SPAN_S
    load_j = load_ff * 1e-15 * vdd ** 2 if output_rises else 0.0
    window_j = vdd * (-window_integral - leakage_a * WINDOW_S) - load_j
    early_j = vdd * (-early_integral - leakage_a * (ramp + EARLY_S)) - load_j
    return {"energy_fj": window_j * 1e15, "energy_1ns_fj": early_j * 1e15, "leakage_pa": leakage_a * 1e12}


def block_values(found, moves, block, vdd, thresholds, where):
    """{Measured: values or reason} of one block."""
    derate = thresholds["slew_derate"]
    if block not in found or not found[block].closed:
        return {entry: f"{where}: block {block} incomplete" for entry in measured_in(moves)}
    values = found[block].values
    result = {}
    measured_moves = [move for move in moves if move.measured is not None]
    for index, move in enumerate(measured_moves):
        entry = move.measured
        way = entry.edge.output_edge or f"{entry.edge.related_edge} of {entry.edge.arc.related}"
        outcome = edge_values(values, f"b{block}e{index}", entry.edge, vdd,
                              f"{where} {entry.point.slew_ps:g} ps {entry.point.load_ff:g} fF"
                              f" {way} from {entry.edge.before.key}", move.ramp, entry.point.load_ff)
        if isinstance(outcome, dict) and "transition_ps" in outcome:
            outcome["transition_ps"] /= derate
        result[entry] = outcome
    return result


# SESSIONS

@dataclass
class Spent:
    cpu_s: float = 0.0
    sessions: int = 0


def run_points(cell, corner, kind, arc, points, pass_name, kit, subckt, netlist, folder, thresholds, largest_ff,
               spent, scheme=SCHEME, template_root=None):
    """{Measured: values} of every edge at every point; a point that fails after the retries raises."""
    entries = [entry for point in points for entry in edges_at(kind, arc, point)]
    return run_entries(cell, corner, kind, arc, entries, pass_name, kit, subckt, netlist, folder, thresholds,
                       largest_ff, spent, scheme, template_root)


def run_entries(cell, corner, kind, arc, entries, pass_name, kit, subckt, netlist, folder, thresholds, largest_ff,
                spent, scheme=SCHEME, template_root=None):
    """One session a load and retry, each with its own breakpoint grid in the netlist.

    The grid cannot reach a later block by alter (see ALTER_NUMBERS), so a
    session holds one block."""
    pending = list(entries)
    found_values, retry = {}, 0
    while pending:
        by_load = {}
        for entry in pending:
            by_load.setdefault(entry.point.load_ff, []).append(entry)
        failures = []
        for load in sorted(by_load):
            moves, t_end = moves_for(kind, arc, by_load[load], thresholds, largest_ff, retry)
            block = block_text(0, moves, t_end, kind, arc, thresholds, corner.vdd, scheme, template_root)
            name = f"{pass_name}_l{fmt(load)}_r{retry}"
            deck = session_deck(cell, corner, kind, arc, pass_name, [block], kit, subckt, netlist,
                                grid_times(moves, scheme, t_end), template_root)
            run = session(Path(folder) / name, deck, kit)
            spent.cpu_s += run.cpu_s
            spent.sessions += 1
            found = ngspice.blocks(run.log)
            for entry, outcome in block_values(found, moves, 0, corner.vdd, thresholds,
                                               f"{Path(folder) / name}").items():
                if isinstance(outcome, dict):
                    found_values[entry] = outcome
                else:
                    failures.append((entry, outcome))
        if failures and retry >= MAX_RETRIES:
            raise ArcError(f"{len(failures)} edges failed after {MAX_RETRIES} retries, first: {failures[0][1]}")
        pending = [entry for entry, _ in failures]
        retry += 1
    return found_values


def session(folder, deck, kit):
    try:
        return ngspice.run(folder, "arc.sp", deck, kit.osdi())
    except ArcError:
        raise
    except (ngspice.JobError, kitmod.KitError, OSError) as error:
        raise ArcError(str(error)) from error


# TABLES

POWER_TABLES = {"rise": "rise_power", "fall": "fall_power"}


def point_tables(kind, arc, values):
    """{(slew, load): {table: value}}: delays and transitions in ps, each the slowest of the side states,
    and rise_power and fall_power in fJ over the window, with the ramp + 1 ns energy under the same names
    with an _1ns suffix, each the greatest of the side states."""
    by_point = {}
    for entry, outcome in values.items():
        delay_table, transition_table = timing.EDGE_TABLES[entry.edge.output_edge]
        power_table = POWER_TABLES[entry.edge.output_edge]
        slot = by_point.setdefault((entry.point.slew_ps, entry.point.load_ff), {})
        slot.setdefault(delay_table, []).append(outcome["delay_ps"])
        slot.setdefault(transition_table, []).append(outcome["transition_ps"])
        slot.setdefault(power_table, []).append(outcome["energy_fj"])
        slot.setdefault(f"{power_table}_1ns", []).append(outcome["energy_1ns_fj"])
    result = {}
    for point, slot in by_point.items():
        result[point] = {}
        for table, found in slot.items():
            if table in timing.TABLES:
                result[point][table] = float(timing.slowest([[[value]] for value in found], table)[0][0])
            else:
                result[point][table] = greatest(found)
    return result


def greatest(values):
    if not values or not all(math.isfinite(value) for value in values):
        raise ArcError(f"energies {values} hold no finite value")
    return float(max(values))


def tables_of(index_1, index_2, by_point, names=timing.TABLES):
    tables = {}
    for table in names:
        rows = []
        for slew in index_1:
            row = []
            for load in index_2:
                found = by_point.get((slew, load), {})
                if table not in found:
                    raise ArcError(f"{table} lacks the point {slew:g} ps, {load:g} fF")
                row.append(found[table])
            rows.append(row)
        tables[table] = rows
    return tables


def unseen_rows(index_1, index_2, tables, direct):
    rows = []
    for (slew, load), found in sorted(direct.items()):
        for table in timing.TABLES:
            interpolated = timing.interpolate(index_1, index_2, tables[table], [(slew, load)], table)[0]
            row = timing.compare(found[table], interpolated)
            rows.append({"slew_ps": slew, "load_ff": load, "table": table, **row})
    return rows


def side_record(kind, arc):
    return {output_edge: [edge.before.as_dict() for edge in kind.arc_edges(arc, output_edge)]
            for output_edge in ("rise", "fall")}


# ONE ARC
# The grid first, then the unseen points. An interval whose centre misses is
# split at that centre in both axes, while each axis has splits left, and the
# centres of its parts are checked in turn.

def characterise_arc(cell, corner, arc, kit, index_1, index_2, thresholds, unseen="ci",
                     netlist_dir="build/netlists", run_root="build/runs", template_root=None):
    corner = capacitance.corner_of(corner)
    kind = cells.kind_of(cell)
    if arc not in kind.arcs:
        raise ArcError(f"{cell} has no arc {arc.name}")
    if unseen not in UNSEEN_MODES:
        raise ArcError(f"unseen points {unseen!r}, not one of {' '.join(UNSEEN_MODES)}")
    index_1 = timing.check_index(index_1, f"{cell} {arc.name} index_1")
    index_2 = timing.check_index(index_2, f"{cell} {arc.name} index_2")
    largest_ff = index_2[-1]
    netlist, subckt = capacitance.netlist_copy(cell, netlist_dir)
    folder = Path(run_root) / corner.name / cell / f"arc_{arc.related.lower()}_{arc.output.lower()}"
    record = {"output": arc.output, "related": arc.related, "timing_type": arc.timing_type,
              "timing_sense": arc.timing_sense, "sides": side_record(kind, arc)}
    spent = {"grid": Spent(), "unseen": Spent(), "splits": Spent()}

    def measure(points, pass_name, part):
        values = run_points(cell, corner, kind, arc, points, pass_name, kit, subckt, netlist, folder, thresholds,
                            largest_ff, spent[part], template_root=template_root)
        return point_tables(kind, arc, values)

    try:
        by_point = measure([Point(s, l) for s in index_1 for l in index_2], "grid", "grid")
        intervals = timing.ci_intervals(index_1, index_2) if unseen == "ci" else timing.all_intervals(index_1,
                                                                                                     index_2)
        # intervals by their bounds, which splits do not move
        pending = [((index_1[i], index_1[i + 1]), (index_2[j], index_2[j + 1])) for i, j in intervals]
        direct, splits, rounds = {}, {"slew": 0, "load": 0}, 0
        while pending:
            points = [(timing.centre(*slews), timing.centre(*loads)) for slews, loads in pending]
            new = [point for point in points if point not in direct]
            if new:
                found = measure([Point(s, l) for s, l in new], f"unseen{rounds}", "unseen")
                direct.update(found)
            tables = tables_of(index_1, index_2, by_point)
            missed = []
            for (slews, loads), point in zip(pending, points):
                rows = unseen_rows(index_1, index_2, tables, {point: direct[point]})
                if not all(row["passes"] for row in rows):
                    missed.append((slews, loads))
            pending = []
            for slews, loads in missed:
                parts_1, parts_2 = [slews], [loads]
                if splits["slew"] < timing.MAX_SPLITS:
                    middle = timing.centre(*slews)
                    if middle not in index_1:
                        index_1 = sorted(index_1 + [middle])
                        splits["slew"] += 1
                        by_point.update(measure([Point(middle, l) for l in index_2], f"split{rounds}s", "splits"))
                    parts_1 = [(slews[0], middle), (middle, slews[1])]
                if splits["load"] < timing.MAX_SPLITS:
                    middle = timing.centre(*loads)
                    if middle not in index_2:
                        index_2 = sorted(index_2 + [middle])
                        splits["load"] += 1
                        by_point.update(measure([Point(s, middle) for s in index_1], f"split{rounds}l", "splits"))
                    parts_2 = [(loads[0], middle), (middle, loads[1])]
                if len(parts_1) > 1 or len(parts_2) > 1:
                    pending += [(a, b) for a in parts_1 for b in parts_2]
            # a slew row added after a load split lacks that load's points
            gaps = [Point(s, l) for s in index_1 for l in index_2 if (s, l) not in by_point]
            if gaps:
                by_point.update(measure(gaps, f"fill{rounds}", "splits"))
            rounds += 1
        tables = tables_of(index_1, index_2, by_point)
        power = tables_of(index_1, index_2, by_point, tuple(POWER_TABLES.values()))
        early = tables_of(index_1, index_2, by_point, tuple(f"{name}_1ns" for name in POWER_TABLES.values()))
        rows = unseen_rows(index_1, index_2, tables, direct)
        worst = timing.worst(rows)
        misses = [row for row in rows if not row["passes"]]
        record.update(index_1=index_1, index_2=index_2, tables=tables, unseen=rows, worst_unseen=worst,
                      splits=splits, power=power,
                      power_1ns={name.removesuffix("_1ns"): values for name, values in early.items()})
        if misses:
            record.update(status="missed", reason=f"{len(misses)} unseen points miss after {splits['slew']} slew"
                          f" and {splits['load']} load splits, worst {worst['table']} at {worst['slew_ps']:.4g} ps"
                          f" {worst['load_ff']:.4g} fF: {worst['error_pct']:+.2f}% ({worst['error_ps']:+.3f} ps)")
        else:
            record.update(status="ok", reason=None)
    except (ArcError, timing.TimingError, ValueError) as error:
        record.update(status="failed", reason=str(error), index_1=index_1, index_2=index_2, tables=None,
                      unseen=[], worst_unseen=None, splits=None, power=None, power_1ns=None)
    record["cpu_s"] = {part: round(value.cpu_s, 3) for part, value in spent.items()}
    record["sessions"] = sum(value.sessions for value in spent.values())
    return record


# ONE CELL

def result_path(results_dir, corner, cell):
    return Path(results_dir) / capacitance.corner_of(corner).name / f"{cell}.arcs.json"


def assemble(cell, corner, thresholds, records):
    corner = capacitance.corner_of(corner)
    kind = cells.kind_of(cell)
    by_name = {(record["related"], record["output"]): record for record in records}
    ordered = [by_name[(arc.related, arc.output)] for arc in kind.arcs]
    return {"cell": cell, "corner": corner.name, "vdd": corner.vdd, "netlist": "sp", "thresholds": thresholds,
            "grid_s": SCHEME.grid_s, "largest_step_s": SCHEME.largest_s, "coarse_step_s": SCHEME.coarse_s,
            "window_s": WINDOW_S, "early_s": EARLY_S, "energy_unit": "fJ", "arcs": ordered,
            "cpu_s": round(sum(sum(record["cpu_s"].values()) for record in ordered), 3)}


def validate(result, source="arcs result"):
    if not isinstance(result, dict):
        raise ArcError(f"{source}: not an object")
    for key in ("cell", "corner", "vdd", "thresholds", "arcs"):
        if key not in result:
            raise ArcError(f"{source}: no {key}")
    kind = cells.kind_of(result["cell"])
    names = [(record.get("related"), record.get("output")) for record in result["arcs"]]
    if names != [(arc.related, arc.output) for arc in kind.arcs]:
        raise ArcError(f"{source}: arcs {names} are not the cell table's")
    for record in result["arcs"]:
        if record.get("status") not in ("ok", "missed", "failed"):
            raise ArcError(f"{source}: arc {record.get('related')}-{record.get('output')} has status"
                           f" {record.get('status')!r}")
        if record["status"] == "ok":
            for table in timing.TABLES:
                timing.check_table(record["index_1"], record["index_2"], record["tables"][table],
                                   f"{source} {record['related']}-{record['output']} {table}")
            for group in ("power", "power_1ns"):
                found = record.get(group)
                if not isinstance(found, dict) or set(found) != set(POWER_TABLES.values()):
                    raise ArcError(f"{source}: arc {record['related']}-{record['output']} has no {group} tables")
                for table, values in found.items():
                    timing.check_table(record["index_1"], record["index_2"], values,
                                       f"{source} {record['related']}-{record['output']} {group} {table}")
            if not record["unseen"] or not all(row["passes"] for row in record["unseen"]):
                raise ArcError(f"{source}: arc {record['related']}-{record['output']} is ok without passing"
                               f" unseen points")
    return result


def write_result(result, path):
    validate(result, str(path))
    write_json(result, path)


# FINE STEP
# The fastest grid point of an arc, at the scheme's step and at 0.2 ps

def fine_bound_ps(value_ps):
    return max(FINE_FRACTION * abs(value_ps), FINE_FLOOR_PS)


def fine_bound(table, value):
    """Bound of one fine-step row in the table's unit, ps or fJ."""
    if table in timing.TABLES:
        return fine_bound_ps(value)
    return max(FINE_FRACTION * abs(value), FINE_FLOOR_FJ)


FINE_TABLES = timing.TABLES + tuple(POWER_TABLES.values())


def fine_step(cell, corner, arc, kit, index_1, index_2, thresholds, netlist_dir="build/netlists",
              run_root="build/runs", template_root=None):
    corner = capacitance.corner_of(corner)
    kind = cells.kind_of(cell)
    netlist, subckt = capacitance.netlist_copy(cell, netlist_dir)
    folder = Path(run_root) / corner.name / cell / f"arc_fine_{arc.related.lower()}_{arc.output.lower()}"
    point = Point(index_1[0], index_2[0])
    rows, spent = [], {}
    found = {}
    for label, scheme in (("scheme", SCHEME), ("fine", FINE)):
        spent[label] = Spent()
        values = run_points(cell, corner, kind, arc, [point], label, kit, subckt, netlist, folder, thresholds,
                            index_2[-1], spent[label], scheme=scheme, template_root=template_root)
        found[label] = point_tables(kind, arc, values)[(point.slew_ps, point.load_ff)]
    for table in FINE_TABLES:
        scheme, fine = found["scheme"][table], found["fine"][table]
        bound = fine_bound(table, fine)
        rows.append({"cell": cell, "corner": corner.name, "arc": arc.name, "table": table,
                     "unit": "ps" if table in timing.TABLES else "fJ",
                     "slew_ps": point.slew_ps, "load_ff": point.load_ff, "scheme": scheme, "fine": fine,
                     "difference": scheme - fine, "bound": bound, "passes": abs(scheme - fine) <= bound})
    return rows, {label: round(value.cpu_s, 3) for label, value in spent.items()}


# SETTINGS
# signoff/<configuration>.arcs.toml names the cells that carry arcs and how
# many unseen points a table gets

def settings(config_path):
    path = Path(config_path).with_name(f"{Path(config_path).stem}.arcs.toml")
    if not path.is_file():
        raise ArcError(f"arcs settings missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ArcError(f"{path}: {error}") from None
    unknown = set(data) - {"cells", "unseen"}
    if unknown:
        raise ArcError(f"{path}: unknown keys {' '.join(sorted(unknown))}")
    names = data.get("cells")
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise ArcError(f"{path}: cells must be a list of cell names")
    for name in names:
        try:
            kind = cells.kind_of(name)
        except ValueError as error:
            raise ArcError(f"{path}: {error}") from None
        if not kind.arcs:
            raise ArcError(f"{path}: {name} has no arcs in the cell table yet")
    unseen = data.get("unseen")
    if unseen not in UNSEEN_MODES:
        raise ArcError(f"{path}: unseen must be one of {' '.join(UNSEEN_MODES)}, not {unseen!r}")
    return names, unseen


# PENDING
# An arc left out stands in signoff/pending as arcs:<configuration>:<cell>/<arc>/<corner>

def row_key(cell, arc_name, corner_name):
    return f"{cell}/{arc_name}/{corner_name}"


def verdict(results, rows):
    """(failed, listed, stale) over every arc of the results."""
    left_out = {row_key(result["cell"], f"{record['related']}-{record['output']}", result["corner"]): record
                for result in results for record in result["arcs"] if record["status"] != "ok"}
    judged = {row_key(result["cell"], f"{record['related']}-{record['output']}", result["corner"])
              for result in results for record in result["arcs"]}
    failed = [key for key in left_out if key not in rows]
    listed = [key for key in left_out if key in rows]
    stale = sorted(key for key in rows if key in judged and key not in left_out)
    return failed, listed, stale


# REPORTS

def _write(path, lines):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_report(results, path, command, commit, rows):
    if not results:
        raise ArcError("no arcs result to report")
    lines = [f"<!-- generated by {command} (alder/measure/arcs.py) -->", "# Timing arcs", "",
             f"Run: `{command}` at commit {commit}. Each arc's delay and transition tables were measured on the"
             f" extracted netlist with steps of {fmt(SCHEME.largest_s * 1e12)} ps at most where a pin moves, on the"
             f" grid of the cell's shipped table, and each"
             f" table was compared at its unseen points with a direct ngspice run (bound {timing.BOUND_FRACTION:.0%}"
             f" or {timing.BOUND_FLOOR_PS:g} ps, whichever is larger). The worst point is the one nearest its"
             " bound over the four tables. An arc that misses is left out of the library and stands in"
             " signoff/pending.", "",
             "| Cell | Corner | Arc | Type | Status | Points | Worst table | Worst point (ps, fF) | Error |"
             " Splits (slew, load) | Grid CPU s | Unseen CPU s | Split CPU s |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in sorted(results, key=lambda result: (result["corner"], result["cell"])):
        for record in result["arcs"]:
            worst = record["worst_unseen"]
            splits = record["splits"] or {"slew": 0, "load": 0}
            key = row_key(result["cell"], f"{record['related']}-{record['output']}", result["corner"])
            status = record["status"] if record["status"] == "ok" else (
                f"{record['status']}, listed" if key in rows else f"{record['status']}, NOT LISTED")
            where = f"{worst['slew_ps']:.4g}, {worst['load_ff']:.4g}" if worst else "none"
            error = f"{worst['error_pct']:+.2f}% ({worst['error_ps']:+.3f} ps)" if worst else "none"
            points = len({(row["slew_ps"], row["load_ff"]) for row in record["unseen"]})
            cpu = record["cpu_s"]
            lines.append(f"| {result['cell']} | {result['corner']} | {record['related']} to {record['output']} |"
                         f" {record['timing_type']} | {status} | {points} | {worst['table'] if worst else 'none'} |"
                         f" {where} | {error} | {splits['slew']}, {splits['load']} | {cpu['grid']:.1f} |"
                         f" {cpu['unseen']:.1f} | {cpu['splits']:.1f} |")
    failing = [record for result in results for record in result["arcs"] if record["status"] != "ok"]
    lines += ["", f"{len(failing)} of {sum(len(result['arcs']) for result in results)} arcs are left out."]
    for result in results:
        for record in result["arcs"]:
            if record["status"] != "ok":
                lines.append(f"- {result['cell']} {record['related']} to {record['output']} at {result['corner']}:"
                             f" {record['reason']}")
    _write(path, lines)


def write_fine_report(rows, spent, path, command, commit):
    if not rows:
        raise ArcError("no fine-step comparison to report")
    lines = [f"<!-- generated by {command} (alder/measure/arcs.py) -->", "# Arc step against a 0.2 ps step", "",
             f"Run: `{command}` at commit {commit}. The fastest grid point of every arc (the least transition and"
             f" load of its index), measured in the scheme's deck and again with the step held at"
             f" {fmt(FINE.largest_s * 1e12)} ps. Flat breakpoints {fmt(SCHEME.grid_s * 1e12)} ps apart hold the"
             f" scheme's step at {fmt(SCHEME.largest_s * 1e12)} ps or less where a pin moves, and"
             f" {fmt(FINE.grid_s * 1e12)} ps apart at {fmt(FINE.largest_s * 1e12)} ps. Elsewhere the step may"
             f" grow to {fmt(SCHEME.coarse_s * 1e12)} and {fmt(FINE.coarse_s * 1e12)} ps. The bound is {FINE_FRACTION:.1%} or {FINE_FLOOR_PS:g} ps for delays and transitions,"
             f" and {FINE_FRACTION:.1%} or {FINE_FLOOR_FJ:g} fJ for the energies over the"
             f" {WINDOW_S * 1e9:g} ns window, whichever is larger.", "",
             "| Cell | Corner | Arc | Table | Unit | Point (ps, fF) | Scheme | 0.2 ps | Difference |"
             " Bound | Verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['cell']} | {row['corner']} | {row['arc']} | {row['table']} | {row['unit']} |"
                     f" {row['slew_ps']:g}, {row['load_ff']:g} | {row['scheme']:.4f} | {row['fine']:.4f} |"
                     f" {row['difference']:+.4f} | {row['bound']:.3f} | {'pass' if row['passes'] else 'FAIL'} |")
    lines += ["", "| Cell | Arc | Scheme CPU s | 0.2 ps CPU s |", "|---|---|---|---|"]
    for cell, arc_name, cpu in spent:
        lines.append(f"| {cell} | {arc_name} | {cpu['scheme']:.2f} | {cpu['fine']:.2f} |")
    _write(path, lines)
