import math
from pathlib import Path

import pytest

from alder import cells, kit as kitmod, ngspice
from alder.measure import arcs

THRESHOLDS = {"input_rise": 50.0, "input_fall": 50.0, "output_rise": 50.0, "output_fall": 50.0,
              "slew_lower_rise": 10.0, "slew_upper_rise": 90.0, "slew_lower_fall": 10.0, "slew_upper_fall": 90.0,
              "slew_derate": 1.0}
CELLS = ["DFFHQNx2_ASAP7_75t_R"]


def arc_of(kind_name, name):
    return next(arc for arc in cells.KINDS[kind_name].arcs if arc.name == name)


# SIDE STATES
# The cell table's side states, as the architecture's table of arcs gives them

def sides(kind_name, arc_name, output_edge):
    kind = cells.KINDS[kind_name]
    return [edge.before.as_dict() for edge in kind.arc_edges(arc_of(kind_name, arc_name), output_edge)]


def test_flip_flop_data_sets_the_edge():
    assert sides("DFFHQNx2", "CLK-QN", "rise") == [{"CLK": 0, "D": 0, "QN": 0}]
    assert sides("DFFHQNx2", "CLK-QN", "fall") == [{"CLK": 0, "D": 1, "QN": 1}]


def test_latch_opening_edge_needs_data_unlike_q():
    for output_edge in ("rise", "fall"):
        for levels in sides("DHLx1", "CLK-Q", output_edge) + sides("DLLx1", "CLK-Q", output_edge):
            assert levels["D"] != levels["Q"]
    assert all(levels["CLK"] == 0 for levels in sides("DHLx1", "CLK-Q", "rise"))
    assert all(levels["CLK"] == 1 for levels in sides("DLLx1", "CLK-Q", "fall"))


def test_latch_data_arc_while_open():
    assert all(levels["CLK"] == 1 for edge in ("rise", "fall") for levels in sides("DHLx1", "D-Q", edge))
    assert all(levels["CLK"] == 0 for edge in ("rise", "fall") for levels in sides("DLLx1", "D-Q", edge))


def test_nand_other_input_high():
    assert sides("NAND2xp5", "A-Y", "fall") == [{"A": 0, "B": 1}]
    assert sides("NAND2xp5", "B-Y", "rise") == [{"A": 1, "B": 1}]


def test_wrong_sense_fails():
    kind = cells.KINDS["INVx1"]
    wrong = cells.Arc("Y", "A", "combinational", "positive_unate")
    bad = cells.Kind(**{**kind.__dict__, "arcs": (wrong,)})
    with pytest.raises(ValueError, match="against positive_unate"):
        bad.arc_edges(wrong, "rise")


# SEQUENCE
# Walking the moves through the cell table gives each edge its own state before

@pytest.mark.parametrize("kind_name", ["DFFHQNx2", "DHLx1", "DLLx1", "NAND2xp5", "INVx1"])
def test_every_edge_starts_from_its_state(kind_name):
    kind = cells.KINDS[kind_name]
    for arc in kind.arcs:
        measured = [entry for slew in (5.0, 320.0) for entry in arcs.edges_at(kind, arc, arcs.Point(slew, 1.0))]
        moves, t_end = arcs.moves_for(kind, arc, measured, THRESHOLDS, 2.0, 0)
        # the write ends in the first edge's state; after it, replay the moves
        write_moves = len(kind.sequence(measured[0].edge.before).vectors)
        state = measured[0].edge.before.as_dict()
        for move in moves[write_moves:]:
            changed = [pin for pin in kind.inputs if move.levels[pin] != state[pin]]
            assert len(changed) == 1
            if move.measured is not None:
                assert state == move.measured.edge.before.as_dict()
                assert changed == [arc.related]
            state = kind.flipped(state, changed[0])
        assert [move.measured for move in moves if move.measured] == measured
        assert all(b.start >= a.start + a.ramp for a, b in zip(moves, moves[1:]))
        assert t_end > moves[-1].start + moves[-1].wait


def test_ramp_is_the_index_over_the_threshold_span():
    assert arcs.ramp_time(20.0, "rise", THRESHOLDS) == pytest.approx(25e-12)
    narrow = dict(THRESHOLDS, slew_lower_fall=20.0, slew_upper_fall=80.0)
    assert arcs.ramp_time(30.0, "fall", narrow) == pytest.approx(50e-12)
    with pytest.raises(arcs.ArcError):
        arcs.ramp_time(20.0, "rise", dict(THRESHOLDS, slew_lower_rise=90.0, slew_upper_rise=10.0))


def test_settle_grows_with_load_and_retry():
    assert arcs.settle_time(46.08, 46.08, 0) == pytest.approx(arcs.SETTLE_BASE_S + arcs.SETTLE_LOAD_S)
    assert arcs.settle_time(0.72, 46.08, 1) == pytest.approx(2 * arcs.settle_time(0.72, 46.08, 0))


def test_block_holds_one_load():
    kind = cells.KINDS["INVx1"]
    arc = kind.arcs[0]
    mixed = arcs.edges_at(kind, arc, arcs.Point(5.0, 1.0)) + arcs.edges_at(kind, arc, arcs.Point(5.0, 2.0))
    with pytest.raises(arcs.ArcError, match="one load"):
        arcs.moves_for(kind, arc, mixed, THRESHOLDS, 2.0, 0)


# EDGE CHECKS

RISE = cells.KINDS["INVx1"].arc_edges(cells.KINDS["INVx1"].arcs[0], "rise")[0]


# 2 fC from VDD over the window, 1.5 fC over ramp + 1 ns, 10 nA in the last nanosecond
def values(v=0.0, w=0.7, x=0.7, d=10e-12, t=12e-12, q=-2e-15, r=-1.5e-15, l=-1e-17):
    return {"b0e0d": d, "b0e0t": t, "b0e0v": v, "b0e0w": w, "b0e0x": x, "b0e0q": q, "b0e0r": r, "b0e0l": l}


def edge(found, edge_=RISE, ramp=25e-12, load_ff=1.0):
    return arcs.edge_values(found, "b0e0", edge_, 0.7, "here", ramp, load_ff)


def test_edge_within_rails_passes():
    got = edge(values())
    assert got["delay_ps"] == pytest.approx(10.0) and got["transition_ps"] == pytest.approx(12.0)


def test_energy_by_hand():
    # 0.7 V (2 fC - 10 nA 10 ns) - 1 fF 0.49 V^2 on a rise
    got = edge(values())
    assert got["leakage_pa"] == pytest.approx(10000.0)
    assert got["energy_fj"] == pytest.approx(0.7 * (2.0 - 0.1) - 0.49)
    assert got["energy_1ns_fj"] == pytest.approx(0.7 * (1.5 - 0.01 * 1.025) - 0.49)


def test_fall_energy_keeps_the_load():
    fall = cells.KINDS["INVx1"].arc_edges(cells.KINDS["INVx1"].arcs[0], "fall")[0]
    got = edge(values(v=0.7, w=0.0, x=0.0), fall)
    assert got["energy_fj"] == pytest.approx(0.7 * (2.0 - 0.1))


def test_output_short_of_the_other_rail_fails_the_point():
    assert "end of the dense span" in edge(values(w=0.7 * 0.985))
    assert isinstance(edge(values(w=0.7 * 0.995)), dict)


def test_output_off_its_rail_at_the_window_end_fails_the_point():
    assert "window end" in edge(values(x=0.7 * 0.985))
    assert isinstance(edge(values(x=0.7 * 0.995)), dict)


def test_output_off_its_rail_before_the_edge_fails_the_point():
    assert "before the edge" in edge(values(v=0.7 * 0.015))
    assert isinstance(edge(values(v=0.7 * 0.005)), dict)


def test_missing_measure_fails():
    for key in ("b0e0t", "b0e0q", "b0e0l"):
        found = values()
        del found[key]
        assert "missing" in edge(found)


def test_garbled_measure_fails():
    assert "not a number" in edge(values(d=math.nan))
    assert "not a number" in edge(values(q=math.inf))
    assert "not positive" in edge(values(t=-1e-12))


QUIET = arcs.QuietEdge(cells.Arc("QN", "D", "combinational", "non_unate"),
                       cells.KINDS["DFFHQNx2"].state(CLK=0, D=0, QN=1), "rise", 1)


def test_quiet_edge_has_energy_alone():
    got = edge(values(v=0.7, w=0.7, x=0.7, d=math.nan, t=math.nan), QUIET)
    assert set(got) == {"energy_fj", "energy_1ns_fj", "leakage_pa"}
    assert got["energy_fj"] == pytest.approx(0.7 * (2.0 - 0.1))


def test_quiet_edge_whose_output_moves_fails():
    assert "dense span" in edge(values(v=0.7, w=0.0, x=0.0), QUIET)
    assert "before the edge" in edge(values(v=0.0, w=0.7, x=0.7), QUIET)


def test_incomplete_block_fails_every_edge():
    kind = cells.KINDS["INVx1"]
    measured = arcs.edges_at(kind, kind.arcs[0], arcs.Point(5.0, 1.0))
    moves, _ = arcs.moves_for(kind, kind.arcs[0], measured, THRESHOLDS, 2.0, 0)
    found = {0: ngspice.Block(0, values(), [], closed=False)}
    outcome = arcs.block_values(found, moves, 0, 0.7, THRESHOLDS, "here")
    assert all("incomplete" in reason for reason in outcome.values())


# SLOWEST SIDE STATE
# Two side states of one point: the slower is written whichever comes first

def two_sides():
    arc = cells.Arc("Y", "A", "combinational", "negative_unate")
    before_1 = cells.State((("A", 0), ("B", 1)))
    before_2 = cells.State((("A", 0), ("B", 0)))
    point = arcs.Point(5.0, 1.0)
    first = arcs.Measured(point, cells.Edge(arc, before_1, "rise", "fall"))
    second = arcs.Measured(point, cells.Edge(arc, before_2, "rise", "fall"))
    return arc, first, second


@pytest.mark.parametrize("order", [0, 1])
def test_slower_side_state_is_written(order):
    arc, first, second = two_sides()
    slow = {"delay_ps": 30.0, "transition_ps": 20.0, "energy_fj": 0.5, "energy_1ns_fj": 0.4}
    fast = {"delay_ps": 20.0, "transition_ps": 25.0, "energy_fj": 0.7, "energy_1ns_fj": 0.3}
    found = {first: slow, second: fast} if order == 0 else {second: fast, first: slow}
    tables = arcs.point_tables(cells.KINDS["NAND2xp5"], arc, found)[(5.0, 1.0)]
    # the greatest energy of the side states
    assert tables == {"cell_fall": 30.0, "fall_transition": 25.0, "fall_power": 0.7, "fall_power_1ns": 0.4}


def test_energy_that_is_not_a_number_fails():
    with pytest.raises(arcs.ArcError, match="no finite value"):
        arcs.greatest([0.5, math.nan])
    with pytest.raises(arcs.ArcError, match="no finite value"):
        arcs.greatest([])


# SETTINGS AND PENDING

def write_settings(folder, text):
    (folder / "alder.arcs.toml").write_text(text)
    return folder / "alder.toml"


def test_settings_read(tmp_path):
    config = write_settings(tmp_path, 'cells = ["INVx1_ASAP7_75t_R"]\nunseen = "ci"\n')
    assert arcs.settings(config) == (["INVx1_ASAP7_75t_R"], "ci")


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ('cells = ["INVx1_ASAP7_75t_R"\n', "alder.arcs.toml"),
    ('cells = ["INVx1_ASAP7_75t_R"]\nunseen = "ci"\nspare = 1\n', "unknown keys"),
    ('cells = ["INVx1_ASAP7_75t_R"]\nunseen = "some"\n', "unseen must be"),
    ('cells = ["SDFHx1_ASAP7_75t_R"]\nunseen = "ci"\n', "no arcs"),
    ('cells = ["INVx1_nokit_R"]\nunseen = "ci"\n', "not a cell"),
])
def test_bad_settings_fail(tmp_path, text, message):
    config = tmp_path / "alder.toml" if text is None else write_settings(tmp_path, text)
    with pytest.raises(arcs.ArcError, match=message):
        arcs.settings(config)


def result_with(status):
    record = {"related": "A", "output": "Y", "status": status}
    return {"cell": "INVx1_ASAP7_75t_R", "corner": "tt_0p70v_25c", "arcs": [record]}


def test_verdict_lists_stale_and_unlisted():
    key = "INVx1_ASAP7_75t_R/A-Y/tt_0p70v_25c"
    assert arcs.verdict([result_with("missed")], {}) == ([key], [], [])
    assert arcs.verdict([result_with("missed")], {key: "reason"}) == ([], [key], [])
    assert arcs.verdict([result_with("ok")], {key: "reason"}) == ([], [], [key])


# NGSPICE
# Several measured edges share one transient. At one point of DFFHQNx2_R the
# packed value must equal that of a run that writes the state afresh, within
# the fine-step bound.

def test_packed_edges_match_separate_runs(netlists, tmp_path):
    cell, corner = "DFFHQNx2_ASAP7_75t_R", "tt_0p70v_25c"
    kind = cells.kind_of(cell)
    arc = kind.arcs[0]
    kit = kitmod.Kit()
    netlist, subckt = arcs.capacitance.netlist_copy(cell, netlists)
    spent = arcs.Spent()
    points = [arcs.Point(slew, 2.88) for slew in (5.0, 10.0, 20.0, 40.0)]
    packed = arcs.run_points(cell, arcs.capacitance.corner_of(corner), kind, arc, points, "packed", kit, subckt,
                             netlist, tmp_path, THRESHOLDS, 92.16, spent)
    target = [entry for entry in packed if entry.point.slew_ps == 20.0]
    # each edge alone after its own write
    for index, entry in enumerate(target):
        moves, t_end = arcs.moves_for(kind, arc, [entry], THRESHOLDS, 92.16, 0)
        block = arcs.block_text(0, moves, t_end, kind, arc, THRESHOLDS, 0.7, arcs.SCHEME)
        deck = arcs.session_deck(cell, arcs.capacitance.corner_of(corner), kind, arc, "alone", [block], kit, subckt,
                                 netlist, arcs.grid_times(moves, arcs.SCHEME, t_end))
        run = arcs.session(tmp_path / f"alone{index}", deck, kit)
        found = ngspice.blocks(run.log)
        for entry_, alone in arcs.block_values(found, moves, 0, 0.7, THRESHOLDS, "alone").items():
            for key in ("delay_ps", "transition_ps"):
                assert abs(alone[key] - packed[entry_][key]) <= arcs.fine_bound_ps(alone[key]), (entry_, key)
            for key in ("energy_fj", "energy_1ns_fj"):
                assert abs(alone[key] - packed[entry_][key]) <= arcs.fine_bound("rise_power", alone[key]), \
                    (entry_, key)


# LIMITS

def test_fine_bound_is_the_larger_of_share_and_floor():
    assert arcs.fine_bound_ps(10.0) == pytest.approx(0.1)
    assert arcs.fine_bound_ps(40.0) == pytest.approx(0.2)
    assert arcs.fine_bound_ps(-40.0) == pytest.approx(0.2)
    assert arcs.fine_bound("fall_power", 0.1) == pytest.approx(0.001)
    assert arcs.fine_bound("fall_power", -0.4) == pytest.approx(0.002)
    assert arcs.fine_bound("cell_rise", 40.0) == pytest.approx(0.2)


def test_point_that_keeps_failing_stops_after_the_retries(tmp_path, monkeypatch):
    kind = cells.KINDS["INVx1"]
    arc = kind.arcs[0]
    logs = []

    def short_of_the_rail(folder, deck, kit):
        # every block closes with the output short of its rail at the slot end
        blocks = deck.count("alder state") // 2
        lines = []
        for block in range(blocks):
            lines += [f"alder state {block} begin"]
            for edge_ in range(2):
                prefix = f"b{block}e{edge_}"
                lines += [f"{prefix}d = 1.0e-11", f"{prefix}t = 1.2e-11", f"{prefix}v = 0.35", f"{prefix}w = 0.35",
                          f"{prefix}x = 0.35", f"{prefix}q = -1e-15", f"{prefix}r = -1e-15", f"{prefix}l = -1e-19"]
            lines += [f"alder state {block} end"]
        logs.append(deck)
        return ngspice.Run(Path(folder), "\n".join(lines) + "\n", 0, 0.5)

    monkeypatch.setattr(arcs, "session", short_of_the_rail)
    monkeypatch.setattr(arcs.capacitance, "models_path", lambda kit, corner: "models.pm")
    netlist = tmp_path / "INVx1_ASAP7_75t_R.sp"
    subckt = kitmod.Subckt("INVx1_ASAP7_75t_R", ["VSS", "VDD", "A", "Y"], [], [], [])
    spent = arcs.Spent()
    with pytest.raises(arcs.ArcError, match=f"after {arcs.MAX_RETRIES} retries"):
        arcs.run_points("INVx1_ASAP7_75t_R", arcs.capacitance.corner_of("tt_0p70v_25c"), kind, arc,
                        [arcs.Point(5.0, 1.0)], "grid", None, subckt, netlist, tmp_path, THRESHOLDS, 2.0, spent)
    assert spent.sessions == arcs.MAX_RETRIES + 1
    # each retry doubles the settle time, so the dense span of the edge grows
    spans = [len(deck.split("vgrid alder_grid 0 pwl(")[1].split(")")[0].split()) for deck in logs]
    assert spans[0] < spans[1] < spans[2]


# SPLITS
# A made-up cell whose delay bends in the transition: an interval that misses
# is split at its centre, and an arc that still misses after two splits an
# axis is left out with its worst point

SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
LOADS = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]


def fake_runs(monkeypatch, delay):
    calls = []

    def run_points(cell, corner, kind, arc, points, pass_name, *rest, **options):
        calls.append((pass_name, list(points)))
        return {entry: {"delay_ps": delay(entry.point.slew_ps, entry.point.load_ff),
                        "transition_ps": 5.0 + entry.point.slew_ps + entry.point.load_ff,
                        "energy_fj": 0.1 + 0.001 * entry.point.slew_ps, "energy_1ns_fj": 0.1}
                for point in points for entry in arcs.edges_at(kind, arc, point)}

    monkeypatch.setattr(arcs, "run_points", run_points)
    monkeypatch.setattr(arcs.capacitance, "netlist_copy", lambda cell, folder: (Path("x.sp"), None))
    return calls


def characterise(unseen="ci"):
    kind = cells.KINDS["INVx1"]
    return arcs.characterise_arc("INVx1_ASAP7_75t_R", "tt_0p70v_25c", kind.arcs[0], None, SLEWS, LOADS,
                                 THRESHOLDS, unseen)


def test_smooth_table_needs_no_split(monkeypatch):
    fake_runs(monkeypatch, lambda slew, load: 10.0 + 0.5 * slew + 3.0 * load)
    record = characterise()
    assert record["status"] == "ok" and record["splits"] == {"slew": 0, "load": 0}
    assert len({(row["slew_ps"], row["load_ff"]) for row in record["unseen"]}) == 5


def test_bend_is_split_and_passes(monkeypatch):
    # three of the five intervals miss: the last slew interval at both ends of
    # the load and the middle one. The first two share one transition split,
    # and the middle one takes the second.
    calls = fake_runs(monkeypatch, lambda slew, load: 1000.0 * (slew / 320.0) ** 2 + load)
    record = characterise()
    assert record["status"] == "ok"
    assert record["splits"] == {"slew": 2, "load": 2}
    for middle in (math.sqrt(160.0 * 320.0), math.sqrt(40.0 * 80.0)):
        assert any(abs(value - middle) < 1e-9 for value in record["index_1"])
    assert len(record["index_1"]) == 9 and len(record["index_2"]) == 9
    assert all(len(row) == 9 for row in record["tables"]["cell_rise"])
    assert sum(1 for name, _ in calls if name.startswith("split")) == 4
    # the parts of each split interval are checked at their own centres
    points = {(round(row["slew_ps"], 1), round(row["load_ff"], 2)) for row in record["unseen"]}
    assert (190.3, 38.75) in points and (67.3, 8.15) in points
    assert all(row["passes"] for row in record["unseen"])


def test_sharp_bend_is_left_out_after_two_splits_an_axis(monkeypatch):
    fake_runs(monkeypatch, lambda slew, load: 1000.0 * (slew / 320.0) ** 8 + load)
    record = characterise()
    assert record["status"] == "missed"
    assert record["splits"] == {"slew": 2, "load": 2}
    assert "unseen points miss" in record["reason"]
    assert not record["worst_unseen"]["passes"]


def test_full_run_checks_every_interval(monkeypatch):
    fake_runs(monkeypatch, lambda slew, load: 10.0 + 0.5 * slew + 3.0 * load)
    record = characterise("full")
    assert len({(row["slew_ps"], row["load_ff"]) for row in record["unseen"]}) == 36


# ALTER LIMIT
# ngspice 45 drops a long PWL alter without a word, so the writer refuses one

def test_input_pwl_past_the_alter_limit_is_refused(monkeypatch):
    kind = cells.KINDS["INVx1"]
    arc = kind.arcs[0]
    measured = arcs.edges_at(kind, arc, arcs.Point(5.0, 1.0))
    moves, t_end = arcs.moves_for(kind, arc, measured, THRESHOLDS, 2.0, 0)
    points = len(arcs.waveform(moves, "A", 0.7))
    monkeypatch.setattr(arcs, "ALTER_NUMBERS", 2 * points)
    assert "alter @va[pwl]" in arcs.block_text(0, moves, t_end, kind, arc, THRESHOLDS, 0.7, arcs.SCHEME)
    monkeypatch.setattr(arcs, "ALTER_NUMBERS", 2 * points - 1)
    with pytest.raises(arcs.ArcError, match="more than an alter takes"):
        arcs.block_text(0, moves, t_end, kind, arc, THRESHOLDS, 0.7, arcs.SCHEME)


def test_grid_is_dense_over_each_move_and_closer_over_a_measured_ramp():
    kind = cells.KINDS["INVx1"]
    arc = kind.arcs[0]
    measured = arcs.edges_at(kind, arc, arcs.Point(5.0, 1.0))
    moves, t_end = arcs.moves_for(kind, arc, measured, THRESHOLDS, 2.0, 0)
    times = arcs.grid_times(moves, arcs.SCHEME, t_end)
    assert times == sorted(set(times)) and times[-1] < t_end
    edge = next(move for move in moves if move.measured is not None)
    inside = [t for t in times if edge.start <= t <= edge.start + edge.ramp]
    gaps = [b - a for a, b in zip(inside, inside[1:])]
    # times are rounded to 0.1 fs
    assert max(gaps) <= edge.ramp / arcs.RAMP_DIVISIONS + 1e-15
    # the quiet tail of the window holds no breakpoint
    tail = [t for t in times
            if edge.start + edge.dense_span + arcs.SCHEME.grid_s < t < edge.start + arcs.WINDOW_S - arcs.GRID_BEFORE_S]
    assert not tail


# FINE-STEP VERDICT
# The scheme's run against the 0.2 ps run at one point: an energy just inside
# and just past its bound, in both directions

def fine_runs(monkeypatch, energy_difference):
    def run_points(cell, corner, kind, arc, points, label, *rest, scheme=None, **options):
        shift = energy_difference if scheme is arcs.SCHEME else 0.0
        return {entry: {"delay_ps": 10.0, "transition_ps": 12.0, "energy_fj": 0.2 + shift,
                        "energy_1ns_fj": 0.2} for point in points for entry in arcs.edges_at(kind, arc, point)}

    monkeypatch.setattr(arcs, "run_points", run_points)
    monkeypatch.setattr(arcs.capacitance, "netlist_copy", lambda cell, folder: (Path("x.sp"), None))


@pytest.mark.parametrize("difference, passes", [(0.00099, True), (0.00101, False), (-0.00099, True),
                                                (-0.00101, False)])
def test_fine_step_energy_just_inside_and_past_its_floor(monkeypatch, difference, passes):
    fine_runs(monkeypatch, difference)
    kind = cells.KINDS["INVx1"]
    rows, _ = arcs.fine_step("INVx1_ASAP7_75t_R", "tt_0p70v_25c", kind.arcs[0], None, SLEWS, LOADS, THRESHOLDS)
    energies = [row for row in rows if row["unit"] == "fJ"]
    assert [row["table"] for row in energies] == ["rise_power", "fall_power"]
    assert all(row["passes"] == passes for row in energies)
    assert all(row["passes"] for row in rows if row["unit"] == "ps")
