import copy
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from alder.measure import capacitance as cap
from alder import cells, decks, ngspice
from alder import kit as kitmod
from alder.measure.capacitance import CapacitanceError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "capacitance"
FLOP = "DFFHQNx2_ASAP7_75t_R"
LATCH = "DHLx1_ASAP7_75t_R"
INVERTER = "INVx1_ASAP7_75t_R"
SCAN_FLOP = "SDFHx1_ASAP7_75t_SL"
MEASURED = [FLOP, LATCH, INVERTER]
# the netlists fixture writes these
CELLS = MEASURED + [SCAN_FLOP]
CORNER = "tt_0p70v_25c"
HOT = "ff_0p77v_125c"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return tmp_path_factory.mktemp("runs")


@pytest.fixture(scope="module")
def measured(kit, netlists, runs):
    return {cell: cap.measure(cell, CORNER, kit, netlists, runs) for cell in MEASURED}


class OtherOsdi(kitmod.Kit):
    def __init__(self, osdi):
        super().__init__()
        self.osdi_path = Path(osdi)

    def osdi(self):
        return self.osdi_path


def with_extra_capacitor(netlists, target, cell, text):
    """Copy of a cell's .sp netlist with one more line ahead of the cell's own .ends."""
    source = netlists / cells.flavour_of(cell) / f"{cell}.sp"
    lines = source.read_text().split("\n")
    start = next(i for i, line in enumerate(lines)
                 if line.lower().split()[:2] == [".subckt", cell.lower()])
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    lines.insert(end, text)
    copy_path = target / cells.flavour_of(cell) / f"{cell}.sp"
    copy_path.parent.mkdir(parents=True)
    copy_path.write_text("\n".join(lines))
    return target


def values(result, pin):
    return {state["key"]: state["value_ff"] for state in result["pins"][pin]["states"]}


# EVERY HOLDING STATE OF EVERY PIN

def test_every_pin_in_every_holding_state(measured):
    for cell in MEASURED:
        result = measured[cell]
        kind = cells.kind_of(cell)
        assert result["cell"] == cell and result["corner"] == CORNER and result["netlist"] == "sp"
        assert list(result["pins"]) == list(kind.inputs)
        for pin, entry in result["pins"].items():
            table = kind.holding_states(pin)
            assert [state["key"] for state in entry["states"]] == [holding.key for holding in table]
            for state, holding in zip(entry["states"], table):
                assert state["status"] == "ok", (cell, pin, state)
                assert state["sense"] == holding.sense and state["follows"] == holding.follows
                assert 0.1 < state["value_ff"] < 5.0, (cell, pin, state)
        cap.validate(result)


def test_flop_d_reads_more_with_clock_low(measured):
    # with CLK low D also drives the master latch's input stage
    by_state = values(measured[FLOP], "D")
    low = [value for key, value in by_state.items() if key.startswith("CLK=0")]
    high = [value for key, value in by_state.items() if key.startswith("CLK=1")]
    assert min(low) > 1.15 * max(high)
    written = cap.pin_capacitance(measured[FLOP], "D")
    assert written["rise_state"].startswith("CLK=0") and written["fall_state"].startswith("CLK=0")
    assert written["capacitance_ff"] == max(low)


def test_latch_d_largest_where_transparent(measured):
    written = cap.pin_capacitance(measured[LATCH], "D")
    assert written["rise_state"] == "CLK=1 D=0 Q=0" and written["fall_state"] == "CLK=1 D=1 Q=1"
    by_state = values(measured[LATCH], "D")
    assert written["capacitance_ff"] > 1.15 * max(value for key, value in by_state.items()
                                                   if key.startswith("CLK=0"))


def test_both_edges_of_a_cycle_agree(measured):
    for cell in MEASURED:
        kind = cells.kind_of(cell)
        for pin in kind.inputs:
            by_state = values(measured[cell], pin)
            for block in cap.blocks_for(kind, pin, kind.holding_states(pin)):
                rise, fall = by_state[block.low.key], by_state[block.high.key]
                assert abs(rise - fall) < 0.02 * fall, (cell, pin, block.low.key, rise, fall)


def test_run_folder_holds_deck_init_and_log(measured, kit):
    folder = Path(measured[FLOP]["pins"]["D"]["states"][0]["run"])
    assert folder.parts[-4:] == (CORNER, FLOP, "capacitance_d", "pass0_r0")
    init = (folder / ".spiceinit").read_text()
    assert "set ngbehavior=hsa" in init and "set num_threads=1" in init
    assert f"osdi {kit.osdi()}" in init
    deck = (folder / "capacitance.sp").read_text()
    assert "7nm_TT.pm" in deck and ".temp 25" in deck and "vdd vdd 0 0.7" in deck
    assert deck.count("alter @vd[pwl]") == 4 and deck.count("\ntran ") == 4
    assert "meas tran s3_charge_2 integ i(vd)" in deck
    assert "s3_charge_2 " in (folder / "capacitance.log").read_text()


def test_written_result_reads_back(measured, tmp_path):
    path = cap.result_path(tmp_path / "results", CORNER, FLOP)
    assert path == tmp_path / "results" / CORNER / f"{FLOP}.cap.json"
    cap.write_result(measured[FLOP], path)
    assert cap.load_result(path) == measured[FLOP]


# STEP SCHEME
# The fine step runs only around the edges. Against a 1 ps step and 1 ps
# breakpoints throughout, on the flop's D with CLK low, where the master's
# input stage switches.

def test_edge_grid_agrees_with_a_fine_step_throughout(kit, netlists, tmp_path, monkeypatch):
    kind = cells.KINDS["DFFHQNx2"]
    states = [kind.holding("D", CLK=0, D=0, QN=1), kind.holding("D", CLK=0, D=1, QN=1)]
    scheme = cap.measure_pin(FLOP, CORNER, "D", kit, netlists, tmp_path / "scheme", states=states)
    for name, value in (("TMAX_S", 1e-12), ("WRITE_GRID_S", 1e-12), ("EDGE_GRID_S", 1e-12), ("NEAR_S", 1e-12),
                        ("EDGE_FINE_S", 1.1e-9)):
        monkeypatch.setattr(cap, name, value)
    fine = cap.measure_pin(FLOP, CORNER, "D", kit, netlists, tmp_path / "fine", states=states)
    for ours, reference in zip(scheme["states"], fine["states"]):
        assert ours["key"] == reference["key"]
        assert ours["value_ff"] == pytest.approx(reference["value_ff"], rel=0.005)
        print(f"{ours['key']} {ours['sense']}: scheme {ours['value_ff']:.5f} fF,"
              f" 1 ps throughout {reference['value_ff']:.5f} fF")
    print(f"scheme {scheme['cpu_s']} CPU s, 1 ps throughout {fine['cpu_s']} CPU s")
    assert scheme["cpu_s"] < fine["cpu_s"]


def test_grid_is_finest_over_the_measured_edges():
    timeline = cap.Timeline(6)
    times = timeline.grid()
    assert times == sorted(times) and len(set(times)) == len(times)
    for start in timeline.measured:
        inside = [t for t in times if start - 1e-15 <= t <= start + cap.EDGE_FINE_S + 1e-15]
        assert len(inside) == round(cap.EDGE_FINE_S / cap.EDGE_GRID_S) + 1
    for start in timeline.halved:
        inside = [t for t in times if start - 1e-15 <= t <= start + cap.EDGE_FINE_S + 1e-15]
        assert len(inside) == round(2 * cap.EDGE_FINE_S / cap.EDGE_GRID_S) + 1
    assert timeline.following == timeline.toggles[-2:] and timeline.halved == timeline.toggles[-4:-2]
    for start in timeline.following:
        inside = [t for t in times if start - 1e-15 <= t <= start + cap.EDGE_FINE_S + 1e-15]
        assert len(inside) == round(cap.EDGE_FINE_S / cap.EDGE_GRID_S) + 1
    # an unmeasured toggle has breakpoints over its edge alone, up to the DC span before the next
    assert len(timeline.unmeasured) == 2 * cap.UNMEASURED_CYCLES
    start = timeline.unmeasured[-1]
    between = [t for t in times if start + cap.RAMP_S + cap.WRITE_NEAR_S + 1e-15 < t
               < start + cap.LATE_END_S - cap.DC_SPAN_S - 1e-15]
    assert between == []
    # from ramp + 1 ns the spacing grows by a fixed ratio up to the late end's DC span
    start = timeline.measured[1]
    late = [t for t in times
            if start + cap.RAMP_S + cap.SLOW_END_S - 1e-15 <= t < start + cap.LATE_END_S - cap.DC_SPAN_S - 1e-15]
    assert 5 < len(late) < 15
    gaps = [later - earlier for earlier, later in zip(late, late[1:])]
    for shorter, longer in zip(gaps, gaps[1:]):
        assert longer == pytest.approx(cap.LATE_RATIO * shorter, rel=1e-6)
    finer = cap.Timeline(6, retry=1)
    assert finer.tmax == cap.TMAX_S / 2 and finer.edge_grid == cap.EDGE_GRID_S / 2
    assert len(finer.grid()) > 1.8 * len(times)


# HOLDING LISTS

def test_empty_list_fails():
    with pytest.raises(CapacitanceError, match="no holding state"):
        cap.holding_list(cells.KINDS["DFFHQNx2"], "D", [])


def test_state_the_cell_cannot_hold_fails():
    kind = cells.KINDS["DFFHQNx2"]
    writes = cells.Holding("CLK", kind.state(CLK=0, D=1, QN=1), False)
    with pytest.raises(CapacitanceError, match="cannot hold"):
        cap.holding_list(kind, "CLK", [writes])
    wrong_follow = cells.Holding("D", kind.state(CLK=1, D=0, QN=0), True)
    with pytest.raises(CapacitanceError, match="cannot hold"):
        cap.holding_list(kind, "D", [wrong_follow])
    other_pin = kind.holding("CLK", CLK=0, D=0, QN=1)
    with pytest.raises(CapacitanceError, match="cannot hold"):
        cap.holding_list(kind, "D", [other_pin])
    with pytest.raises(CapacitanceError, match="no input"):
        cap.holding_list(kind, "QN")


def test_a_state_runs_with_its_partner():
    kind = cells.KINDS["DHLx1"]
    (block,) = cap.blocks_for(kind, "D", [kind.holding("D", CLK=1, D=1, Q=1)])
    assert block.low.key == "CLK=1 D=0 Q=0" and block.high.key == "CLK=1 D=1 Q=1"


# PICKS

def state(key, sense, value, status="ok"):
    return {"key": key, "sense": sense, "value_ff": value, "status": status}


@pytest.mark.parametrize("order", [1, -1])
def test_largest_and_least_in_both_orders(order):
    states = [state("a", "rise", 0.44), state("b", "rise", 0.55), state("c", "fall", 0.60),
              state("d", "rise", 0.70, "failed")][::order]
    assert cap.largest(states, "rise")["key"] == "b"
    assert cap.largest(states, "fall")["key"] == "c"
    assert cap.least(states)["key"] == "a"
    assert cap.least(states, "fall")["key"] == "c"


def test_equal_values_go_to_the_first():
    states = [state("a", "rise", 0.5), state("b", "rise", 0.5)]
    assert cap.largest(states, "rise")["key"] == "a"
    assert cap.largest(states[::-1], "rise")["key"] == "b"


def case(cell=FLOP):
    return json.loads((CASES / f"{cell}.cap.json").read_text())


def test_pin_capacitance_of_the_case():
    written = cap.pin_capacitance(case(), "D")
    assert written == {"rise_ff": 0.553, "rise_state": "CLK=0 D=0 QN=1", "fall_ff": 0.552,
                       "fall_state": "CLK=0 D=1 QN=0", "capacitance_ff": 0.553}
    written = cap.pin_capacitance(case(), "CLK")
    assert (written["rise_ff"], written["fall_ff"], written["capacitance_ff"]) == (0.471, 0.469, 0.471)


def test_pin_capacitance_needs_every_state():
    result = case()
    result["pins"]["D"]["states"][3].update(status="failed", value_ff=None)
    with pytest.raises(cap.Incomplete, match="CLK=0 D=1 QN=1"):
        cap.pin_capacitance(result, "D")
    del result["pins"]["D"]["states"][3]
    with pytest.raises(cap.Incomplete, match="CLK=0 D=1 QN=1"):
        cap.pin_capacitance(result, "D")


# GARBLED RESULTS

def garble(edit):
    result = case()
    edit(result)
    return result


GARBLED = {
    "not an object": lambda r: r.clear() or r.update(pins=[]),
    "no cell": lambda r: r.pop("cell"),
    "unknown cell": lambda r: r.update(cell="NOCELLx1_ASAP7_75t_R"),
    "unknown pin": lambda r: r["pins"].update(QN=r["pins"]["D"]),
    "empty states": lambda r: r["pins"]["D"].update(states=[]),
    "state not holdable": lambda r: r["pins"]["CLK"]["states"][0]["levels"].update(D=1),
    "twice": lambda r: r["pins"]["D"]["states"].append(copy.deepcopy(r["pins"]["D"]["states"][0])),
    "wrong sense": lambda r: r["pins"]["D"]["states"][0].update(sense="fall"),
    "wrong follows": lambda r: r["pins"]["D"]["states"][0].update(follows=True),
    "key and levels disagree": lambda r: r["pins"]["D"]["states"][0].update(key="CLK=0 D=0 QN=1"),
    "text value": lambda r: r["pins"]["D"]["states"][0].update(value_ff="0.55"),
    "negative value": lambda r: r["pins"]["D"]["states"][0].update(value_ff=-0.55),
    "missing value": lambda r: r["pins"]["D"]["states"][0].pop("value_ff"),
    "unknown status": lambda r: r["pins"]["D"]["states"][0].update(status="guessed"),
    "missing late charge": lambda r: r["pins"]["D"]["states"][0].pop("late_fc"),
    "text late charge": lambda r: r["pins"]["D"]["states"][0].update(late_fc="0.0058"),
    "missing half value": lambda r: r["pins"]["D"]["states"][0].pop("half_ff"),
    "zero half value": lambda r: r["pins"]["D"]["states"][0].update(half_ff=0.0),
    "missing later cycle": lambda r: r["pins"]["D"]["states"][0].pop("next_ff"),
    "text later cycle": lambda r: r["pins"]["D"]["states"][0].update(next_ff="0.548"),
    "missing window": lambda r: r["pins"]["D"]["states"][0].pop("window_ps"),
    "text window": lambda r: r["pins"]["D"]["states"][0].update(window_ps="70.0"),
    "negative window": lambda r: r["pins"]["D"]["states"][0].update(window_ps=-70.0),
    "window past 10 ns": lambda r: r["pins"]["D"]["states"][0].update(window_ps=10001.0),
    "window inside the ramp": lambda r: r["pins"]["D"]["states"][0].update(window_ps=10.0),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_result_fails(name):
    with pytest.raises(CapacitanceError):
        cap.validate(garble(GARBLED[name]))


@pytest.mark.parametrize("name", ["missing late charge", "missing half value", "missing later cycle", "text window",
                                  "negative window", "window past 10 ns"])
def test_garbled_figures_in_a_file_fail(name, tmp_path):
    path = tmp_path / f"{FLOP}.cap.json"
    path.write_text(json.dumps(garble(GARBLED[name])))
    with pytest.raises(CapacitanceError, match="late_fc|half_ff|next_ff|window_ps"):
        cap.load_result(path)


def test_failed_state_needs_no_figures():
    result = case()
    state = result["pins"]["D"]["states"][0]
    for key in ("half_ff", "next_ff", "late_fc", "window_ps"):
        del state[key]
    state.update(status="failed", value_ff=None, reason="half step moves the value +1.20%")
    cap.validate(result)


def test_window_bounds_pass():
    for window in (70.0, 9999.0):
        cap.ok_figures({"value_ff": 0.5, "half_ff": 0.5, "next_ff": 0.5, "late_fc": -0.01, "window_ps": window},
                       "case")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "x.cap.json"
    path.write_text('{"cell": "DFFHQNx2_ASAP7_75t_R", ')
    with pytest.raises(CapacitanceError, match="not JSON"):
        cap.load_result(path)
    with pytest.raises(CapacitanceError):
        cap.load_result(tmp_path / "absent.cap.json")
    assert cap.validate(case()) == case()


# SECOND SIMULATIONS

def test_ac_agrees_with_clock_high(kit, netlists, runs, measured):
    check = cap.ac_check(FLOP, "D", CORNER, kit, measured[FLOP], {"CLK": 1}, netlists, runs)
    assert len(check["rows"]) == 4 and {row["state"][:5] for row in check["rows"]} == {"CLK=1"}
    assert all(row["pass"] for row in check["rows"]), check["rows"]
    cap.agreement(check["rows"], cap.AC_BOUND)


def test_drive_agrees_with_clock_low(kit, netlists, runs, measured):
    check = cap.drive_check(FLOP, "D", CORNER, kit, measured[FLOP], {"CLK": 0}, netlists, runs)
    assert [row["sense"] for row in check["rows"]] == ["rise", "rise", "fall", "fall"]
    assert all(row["pass"] for row in check["rows"]), check["rows"]
    # the CLK-high value put in for a CLK-low state misses by about a fifth
    kind = cells.KINDS["DFFHQNx2"]
    high = cap.pin_capacitance(measured[FLOP], "D")
    row = check["rows"][0]
    entry = kind.holding("D", CLK=0, D=0, QN=0)
    clock_high = max(value for key, value in values(measured[FLOP], "D").items() if key.startswith("CLK=1"))
    assert not cap.comparison("drive", entry, clock_high, row["drive_ff"], cap.DRIVE_BOUND)["pass"]
    assert high["capacitance_ff"] > clock_high


def test_scan_flop_d_at_the_hot_corner_agrees_with_the_drive(kit, netlists, tmp_path):
    # This state and its partner failed the earlier tail check at this corner
    kind = cells.KINDS["SDFHx1"]
    holding = kind.holding("D", CLK=1, SE=1, D=0, SI=0, QN=1)
    entry = cap.measure_pin(SCAN_FLOP, HOT, "D", kit, netlists, tmp_path, states=[holding])
    assert [state["key"] for state in entry["states"]] == [holding.key, "CLK=1 SE=1 D=1 SI=0 QN=1"]
    for state in entry["states"]:
        assert state["status"] == "ok", state
        print(f"{state['key']} {state['sense']}: {state['value_ff']:.4f} fF, half {state['half_ff']:.4f} fF,"
              f" late {state['late_fc']:.4f} fC, window {state['window_ps']:.1f} ps")
    result = cap.assemble(SCAN_FLOP, HOT, {"D": entry})
    cap.validate(result)
    levels = {"CLK": 1, "SE": 1, "SI": 0, "QN": 1}
    check = cap.drive_check(SCAN_FLOP, "D", HOT, kit, result, levels, netlists, tmp_path)
    assert [row["state"] for row in check["rows"]] == [state["key"] for state in entry["states"]]
    for row in check["rows"]:
        print(f"{row['state']} {row['sense']}: charge {row['charge_ff']:.4f} fF, drive {row['drive_ff']:.4f} fF")
    assert check["rows"][0]["pass"], check["rows"][0]
    cap.agreement(check["rows"], cap.DRIVE_BOUND)


def test_window_sweep_at_the_library_window_matches_the_library_run(kit, netlists, measured, tmp_path):
    rows = cap.window_sweep(INVERTER, CORNER, "A", {}, kit, netlists, tmp_path, windows=(10e-12, cap.WINDOW_S))
    library = values(measured[INVERTER], "A")
    at_library = {row["state"]: row["value_ff"] for row in rows if row["least_ps"] == cap.WINDOW_S * 1e12}
    assert at_library == pytest.approx(library, rel=1e-9)
    for row in rows:
        assert row["window_ps"] >= cap.RAMP_S * 1e12 + row["least_ps"] - 0.5
    shortest = {row["state"]: row["value_ff"] for row in rows if row["least_ps"] == 10}
    assert shortest.keys() == library.keys() and shortest != at_library


def test_late_charge_agrees_with_the_coupling_route(kit, netlists, tmp_path):
    """The late charge from the pin current against the gates' capacitance times their nodes' move.

    A probe read 0.0860 fC direct against 0.0841 fC by coupling on the plain
    netlist, and 0.0859 fC on the extracted one. A factor of 2 or a swapped
    sign misses by far more than 10%."""
    row = cap.late_by_coupling(SCAN_FLOP, HOT, "D", "CLK=1 SE=1 D=0 SI=0 QN=1", kit, netlists, tmp_path)
    assert row["direct_fc"] > 0.02
    assert row["coupling_fc"] == pytest.approx(row["direct_fc"], rel=0.10), row


@pytest.mark.parametrize("ratio, inside", [(1.049, True), (0.951, True), (1.051, False), (0.949, False)])
def test_ac_bound_just_past_five_percent(ratio, inside):
    entry = cells.KINDS["INVx1"].holding("A", A=0)
    assert cap.comparison("ac", entry, ratio, 1.0, cap.AC_BOUND)["pass"] is inside


@pytest.mark.parametrize("ratio, inside", [(1.099, True), (0.901, True), (1.101, False), (0.899, False)])
def test_drive_bound_just_past_ten_percent(ratio, inside):
    entry = cells.KINDS["INVx1"].holding("A", A=0)
    row = cap.comparison("drive", entry, ratio, 1.0, cap.DRIVE_BOUND)
    assert row["pass"] is inside
    if inside:
        cap.agreement([row], cap.DRIVE_BOUND)
    else:
        with pytest.raises(CapacitanceError, match="A=0"):
            cap.agreement([row], cap.DRIVE_BOUND)


@pytest.mark.parametrize("charge, other", [(None, 1.0), (1.0, float("nan")), (1.0, 0.0), (-1.0, 1.0),
                                           ("1.0", 1.0), (True, 1.0)])
def test_comparison_garbled_fails(charge, other):
    entry = cells.KINDS["INVx1"].holding("A", A=0)
    with pytest.raises(CapacitanceError):
        cap.comparison("ac", entry, charge, other, cap.AC_BOUND)


def test_no_rows_fails():
    with pytest.raises(CapacitanceError):
        cap.agreement([], cap.AC_BOUND)


def test_flipped_operating_point_fails():
    kind = cells.KINDS["DFFHQNx2"]
    voltages = ({"QN": 0.7}, {"QN": 0.7})
    cap.check_operating_point(kind, 0, voltages, {"op_lo0_qn": 0.69, "op_hi0_qn": 0.69}, 0.7, "case")
    with pytest.raises(CapacitanceError):
        cap.check_operating_point(kind, 0, voltages, {"op_lo0_qn": 0.69, "op_hi0_qn": 0.01}, 0.7, "case")


# ONE ADDED FEMTOFARAD

def test_added_capacitor_adds_one_femtofarad(kit, netlists, measured, tmp_path):
    plus = with_extra_capacitor(netlists, tmp_path / "netlists", INVERTER, "cextra A VSS 1f")
    result = cap.measure(INVERTER, CORNER, kit, plus, tmp_path / "runs")
    for key in ("A=0", "A=1"):
        added = values(result, "A")[key] - values(measured[INVERTER], "A")[key]
        assert added == pytest.approx(1.0, rel=0.02), (key, added)


# RETRIES
# A fake ngspice: the first session aborts the first block, the rest finish

FAKE_CHARGE_C = 3.9e-16


def fake_values(index, block, kind, timeline, vdd=0.7, half_scale=1.0, next_scale=1.0):
    """Every measure of one finished block, each edge settled inside the least window."""
    prefix = f"s{index}_"
    low, high = block.low.state.as_dict(), block.high.state.as_dict()
    values = {}
    for edge, start in zip(cap.EDGES, timeline.measured + timeline.halved + timeline.following):
        # the pin starts low, so every even toggle rises
        rising = timeline.toggles.index(start) % 2 == 0
        sign = -1 if rising else 1
        scale = half_scale if start in timeline.halved else next_scale if start in timeline.following else 1.0
        charge = sign * FAKE_CHARGE_C * scale
        values.update({f"{prefix}wend_{edge}": start + cap.RAMP_S + cap.WINDOW_S, f"{prefix}dc_{edge}": 0.0,
                       f"{prefix}charge_{edge}": charge, f"{prefix}late_{edge}": sign * 1e-20,
                       f"{prefix}after_{edge}": 0.0, f"{prefix}earlier_{edge}": charge})
        for output in kind.outputs:
            level = kind.output_rule(high if rising else low, output) * vdd
            values[f"{prefix}{output.lower()}_final_{edge}"] = level
            values[f"{prefix}{output.lower()}_wend_{edge}"] = level
    for output in kind.outputs:
        for when, levels in zip(cap.OUTPUT_TIMES, (low, low, high, low)):
            values[f"{prefix}{output.lower()}_{when}"] = kind.output_rule(levels, output) * vdd
    # a new measure in the deck must show up here
    assert set(values) == set(cap.block_names(index, kind))
    return values


def fake_log(blocks, aborted, kind, timeline, vdd=0.7, half_scale=1.0, next_scale=1.0):
    lines = []
    for index, block in blocks:
        lines.append(f"alder state {index} begin")
        if index in aborted:
            lines += ["doAnalyses: TRAN:  Timestep too small; time = 2.52e-09", "tran simulation(s) aborted"]
        else:
            values = fake_values(index, block, kind, timeline, vdd, half_scale, next_scale)
            lines += [f"{name} = {value!r}" for name, value in values.items()]
        lines.append(f"alder state {index} end")
    return "\n".join(lines) + "\n"


def fake_sessions(monkeypatch, kind, pin, abort_times, half_scale=1.0, next_scale=1.0):
    blocks = list(enumerate(cap.blocks_for(kind, pin, kind.holding_states(pin))))
    timeline = cap.Timeline(cap.write_length(kind, [block.low for _, block in blocks]))
    decks_seen = []

    def session(folder, deck_name, deck, kit):
        decks_seen.append(deck)
        aborted = {0} if len(decks_seen) <= abort_times else set()
        return ngspice.Run(Path(folder), fake_log(blocks, aborted, kind, timeline, half_scale=half_scale,
                                                        next_scale=next_scale), 0, 1.0)

    monkeypatch.setattr(cap, "session", session)
    return decks_seen


def test_aborted_block_is_retried_at_half_grid(kit, netlists, tmp_path, monkeypatch):
    kind = cells.KINDS["INVx1"]
    decks_seen = fake_sessions(monkeypatch, kind, "A", abort_times=1)
    entry = cap.measure_pin(INVERTER, CORNER, "A", kit, netlists, tmp_path)
    assert len(decks_seen) == 2 and entry["sessions"] == 2
    assert [state["retries"] for state in entry["states"]] == [1, 1]
    assert all(state["status"] == "ok" for state in entry["states"])
    assert "tran 1e-12" in decks_seen[1] and f"0 {decks.fmt(cap.TMAX_S / 2)}" in decks_seen[1]


def test_block_that_keeps_aborting_is_listed_without_value(kit, netlists, tmp_path, monkeypatch):
    kind = cells.KINDS["INVx1"]
    decks_seen = fake_sessions(monkeypatch, kind, "A", abort_times=99)
    entry = cap.measure_pin(INVERTER, CORNER, "A", kit, netlists, tmp_path)
    assert len(decks_seen) == cap.MAX_RETRIES + 1
    for state in entry["states"]:
        assert state["status"] == "failed" and state["value_ff"] is None
        assert "Timestep too small" in state["reason"]
    with pytest.raises(cap.Incomplete):
        cap.pin_capacitance(cap.assemble(INVERTER, CORNER, {"A": entry}), "A")


# HALF STEP

@pytest.mark.parametrize("scale, inside", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
def test_half_step_just_past_one_percent(kit, netlists, tmp_path, monkeypatch, scale, inside):
    kind = cells.KINDS["INVx1"]
    decks_seen = fake_sessions(monkeypatch, kind, "A", abort_times=0, half_scale=scale)
    entry = cap.measure_pin(INVERTER, CORNER, "A", kit, netlists, tmp_path)
    assert len(decks_seen) == 1 and entry["sessions"] == 1
    value = FAKE_CHARGE_C / 0.7 * 1e15
    for state in entry["states"]:
        assert state["half_ff"] == pytest.approx(scale * value, rel=1e-9)
        if inside:
            assert state["status"] == "ok" and state["value_ff"] == pytest.approx(value, rel=1e-9)
        else:
            assert state["status"] == "failed" and state["value_ff"] is None
            assert "half step" in state["reason"]
    result = cap.assemble(INVERTER, CORNER, {"A": entry})
    cap.validate(result)
    if not inside:
        with pytest.raises(cap.Incomplete):
            cap.pin_capacitance(result, "A")


# The later cycle reads 4% away: the half-step cycle sits between, so a value
# on the line between the two passes, and the measured value alone fails.
@pytest.mark.parametrize("half_scale, next_scale, inside", [(1.02, 1.04, True), (1.0, 1.04, False),
                                                            (0.98, 0.96, True), (1.0, 0.96, False),
                                                            (1.0303, 1.04, False), (1.0301, 1.04, True),
                                                            (1.0097, 1.04, False), (1.0099, 1.04, True)])
def test_half_step_against_the_cycles_beside_it(kit, netlists, tmp_path, monkeypatch, half_scale, next_scale,
                                                inside):
    kind = cells.KINDS["INVx1"]
    fake_sessions(monkeypatch, kind, "A", abort_times=0, half_scale=half_scale, next_scale=next_scale)
    entry = cap.measure_pin(INVERTER, CORNER, "A", kit, netlists, tmp_path)
    value = FAKE_CHARGE_C / 0.7 * 1e15
    for state in entry["states"]:
        assert state["next_ff"] == pytest.approx(next_scale * value, rel=1e-9)
        assert (state["status"] == "ok") == inside, state
        if not inside:
            assert "the mean of" in state["reason"]


def test_largest_cycle_move_in_both_orders():
    def moving(key, value, following, status="ok"):
        return {"key": key, "sense": "rise", "status": status, "value_ff": value, "next_ff": following}
    states = [moving("a", 0.50, 0.51), moving("b", 0.50, 0.48), moving("c", 0.50, 0.60, "failed")]
    assert cap.largest_cycle_move(states)["key"] == "b"
    assert cap.largest_cycle_move(states[::-1])["key"] == "b"
    tied = [moving("a", 0.50, 0.51), moving("b", 0.50, 0.49)]
    assert cap.largest_cycle_move(tied)["key"] == "a"
    assert cap.largest_cycle_move(tied[::-1])["key"] == "b"
    assert cap.cycle_move(states[1]) == pytest.approx(-0.04)


# BROKEN DECKS AND RUNS

def copied_templates(tmp_path, name, edit):
    templates = tmp_path / "templates"
    shutil.copytree(decks.TEMPLATES, templates)
    path = templates / name
    changed = edit(path.read_text())
    assert changed != path.read_text()
    path.write_text(changed)
    return templates


def test_garbled_measure_line_fails(kit, netlists, tmp_path):
    templates = copied_templates(tmp_path, "capacitance_state.sp",
                                 lambda text: text.replace("${measures}\n", "${measures}\nmeas tran q_rise integ\n"))
    with pytest.raises(CapacitanceError):
        cap.measure(INVERTER, CORNER, kit, netlists, tmp_path / "runs", templates)


def test_template_without_measures_fails(kit, netlists, tmp_path):
    templates = copied_templates(tmp_path, "capacitance_state.sp", lambda text: text.replace("${measures}\n", ""))
    with pytest.raises(CapacitanceError, match="missing from every state"):
        cap.measure(INVERTER, CORNER, kit, netlists, tmp_path / "runs", templates)


def test_missing_template_fails(kit, netlists, tmp_path):
    templates = tmp_path / "templates"
    templates.mkdir()
    with pytest.raises(CapacitanceError, match="missing deck template"):
        cap.measure(INVERTER, CORNER, kit, netlists, tmp_path / "runs", templates)


def test_missing_osdi_fails(netlists, tmp_path):
    kit = OtherOsdi(tmp_path / "nokit" / "bsimcmg.osdi")
    with pytest.raises(CapacitanceError, match="OSDI"):
        cap.measure(INVERTER, CORNER, kit, netlists, tmp_path / "runs")


def test_osdi_that_does_not_load_fails(netlists, tmp_path):
    broken = tmp_path / "bsimcmg.osdi"
    broken.write_bytes(b"")
    kit = OtherOsdi(broken)
    with pytest.raises(CapacitanceError, match="exit|osdi"):
        cap.measure(INVERTER, CORNER, kit, netlists, tmp_path / "runs")


def test_missing_netlist_copy_fails(kit, tmp_path):
    with pytest.raises(CapacitanceError, match="missing"):
        cap.measure(INVERTER, CORNER, kit, tmp_path / "netlists", tmp_path / "runs")


def test_unknown_corner_fails(kit, netlists, tmp_path):
    with pytest.raises(CapacitanceError):
        cap.measure(INVERTER, "tt_0p65v_25c", kit, netlists, tmp_path / "runs")


def test_cli_writes_no_result_on_a_broken_deck(netlists, tmp_path):
    templates = copied_templates(tmp_path, "capacitance_state.sp", lambda text: text.replace("${measures}\n", ""))
    command = [sys.executable, "-m", "alder", "--netlists", str(netlists), "--runs", str(tmp_path / "runs"),
               "--results", str(tmp_path / "results"), "--templates", str(templates), "capacitance",
               "--cells", INVERTER, "--corners", CORNER]
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert completed.returncode != 0 and "missing from every state" in completed.stderr
    assert not list((tmp_path / "results").rglob("*.json"))


# LOGS

MODEL_WARNING = """Warning: Model issue on line 99 :
  .model nmos_rvt bsimcmg_va type=1 version=107 bulkmod=1 igcmod=1 igbmod= ...
unrecognized parameter (version) - ignored
"""


def test_model_card_warnings_pass():
    cap.log_problems(MODEL_WARNING + "c_lo0 = 4.4e-16\n", "case")


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 2.52e-09, timestep = 3.125e-25",
    "tran simulation(s) aborted",
    " meas tran q_rise integ failed!",
    "Error: measure  q_rise  integ(TRIG) : bad syntax of 'trig'",
    "Unknown model type bsimcmg_va - ignored",
    "Unable to find definition of model nmos_rvt",
])
def test_problem_lines_fail(line):
    with pytest.raises(CapacitanceError):
        cap.log_problems(MODEL_WARNING + line + "\n", "case")


def test_values_missing_or_garbled_fail():
    names = ["c_lo0", "c_hi0"]
    good = "c_lo0 = 4.46e-16\nc_hi0 = 4.39e-16\n"
    assert cap.read_values(good, names, "case") == {"c_lo0": 4.46e-16, "c_hi0": 4.39e-16}
    with pytest.raises(CapacitanceError, match="c_hi0"):
        cap.read_values("c_lo0 = 4.46e-16\n", names, "case")
    with pytest.raises(CapacitanceError, match="c_hi0"):
        cap.read_values("c_lo0 = 4.46e-16\nc_hi0 = nan\n", names, "case")


# CHECKS

def test_edge_sign_fails():
    assert cap.edge_capacitance(-0.7e-15, "rise", 0.7, "case") == pytest.approx(1.0)
    assert cap.edge_capacitance(0.7e-15, "fall", 0.7, "case") == pytest.approx(1.0)
    with pytest.raises(CapacitanceError, match="sign"):
        cap.edge_capacitance(0.7e-15, "rise", 0.7, "case")
    with pytest.raises(CapacitanceError, match="sign"):
        cap.edge_capacitance(-0.7e-15, "fall", 0.7, "case")


# ONE EDGE
# Hand-made measures of one edge of a DFFHQNx2 block, QN held high

KIND = cells.KINDS["DFFHQNx2"]
START = cap.Timeline(6).measured[0]
LEAST_WINDOW = cap.RAMP_S + cap.WINDOW_S


def edge(window=LEAST_WINDOW, charge=-0.7e-15, dc=0.0, late=0.0, after=0.0, at_end=0.7, final=0.7):
    return {"s0_wend_1": START + window, "s0_dc_1": dc, "s0_charge_1": charge, "s0_late_1": late,
            "s0_after_1": after, "s0_earlier_1": charge, "s0_qn_final_1": final, "s0_qn_wend_1": at_end}


def figures(values, sense="rise"):
    return cap.edge_values(values, "s0_", 1, START, sense, KIND, 0.7, "case")


def held(window):
    """The window as edge_values computes it, so that the products match to the last bit."""
    return (START + window) - START


def test_least_window_reads_the_charge():
    result = figures(edge())
    assert result["value_ff"] == pytest.approx(1.0)
    assert result["late_fc"] == 0.0
    assert result["window_ps"] == pytest.approx(70.0)


@pytest.mark.parametrize("sense, dc", [("rise", 0.2e-6), ("rise", -0.2e-6), ("fall", 0.2e-6), ("fall", -0.2e-6)])
def test_dc_current_alone_reads_zero(sense, dc):
    window = 2e-9
    # zero is neither a rising nor a falling charge
    with pytest.raises(CapacitanceError, match="sign"):
        figures(edge(window, charge=dc * held(window), dc=dc), sense)
    # 0.4 fC of DC current in the window, beside the edge's 0.7 fC
    swing = -0.7e-15 if sense == "rise" else 0.7e-15
    values = edge(window, charge=dc * held(window) + swing, dc=dc)
    assert figures(values, sense)["value_ff"] == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("sense, dc, after", [("rise", 3e-7, -2e-7), ("fall", -2e-7, 3e-7)])
def test_dc_current_changes_sign_over_the_edge(sense, dc, after):
    # By hand, rising: the window charge is -0.7 fC + 0.3 fC and less 0.3 fC
    # of pre-edge current reads 1.0 fF. The late charge is -0.14 fC - 1.8 fC
    # and less -1.8 fC of post-edge current reads 0.14 fC. Taken the other
    # way round the two would read 0.286 fF and 4.64 fC.
    sign = -1 if sense == "rise" else 1
    window = 1e-9
    rest = (START + cap.LATE_END_S) - (START + window)
    values = edge(window, charge=sign * 0.7e-15 + dc * held(window), dc=dc,
                  late=sign * 0.14e-15 + after * rest, after=after)
    result = figures(values, sense)
    assert result["value_ff"] == pytest.approx(1.0, rel=1e-9)
    assert result["late_fc"] == pytest.approx(0.14, rel=1e-9)
    assert result["window_ps"] == pytest.approx(1000.0, rel=1e-9)


def test_late_charge_sign_in_both_senses():
    # positive where it adds to the edge's charge
    assert cap.late_charge_fc(-0.1e-15, "rise") == pytest.approx(0.1)
    assert cap.late_charge_fc(0.1e-15, "rise") == pytest.approx(-0.1)
    assert cap.late_charge_fc(0.1e-15, "fall") == pytest.approx(0.1)
    assert cap.late_charge_fc(-0.1e-15, "fall") == pytest.approx(-0.1)
    assert figures(edge(late=-0.1e-15))["late_fc"] == pytest.approx(0.1)
    assert figures(edge(charge=0.7e-15, late=-0.1e-15), "fall")["late_fc"] == pytest.approx(-0.1)


@pytest.mark.parametrize("final", [0.0, 0.7])
@pytest.mark.parametrize("offset, inside", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
def test_output_band_just_past_one_percent(final, offset, inside):
    at_end = final + offset * 0.7
    assert cap.settled_output(at_end, final, 0.7) is inside
    values = edge(at_end=at_end, final=final)
    if inside:
        assert figures(values)["value_ff"] == pytest.approx(1.0)
    else:
        with pytest.raises(CapacitanceError, match="window end"):
            figures(values)


@pytest.mark.parametrize("window", [LEAST_WINDOW - 2e-12, -LEAST_WINDOW, cap.LATE_END_S + 1e-12])
def test_window_outside_its_span_fails(window):
    with pytest.raises(CapacitanceError, match="window"):
        figures(edge(window))


def test_rails_just_past_ten_percent():
    assert cap.rail(0.069, 0.7) == 0 and cap.rail(0.631, 0.7) == 1
    assert cap.rail(0.071, 0.7) is None and cap.rail(0.629, 0.7) is None
    # past the rail on the far side
    assert cap.rail(0.769, 0.7) == 1 and cap.rail(-0.069, 0.7) == 0
    assert cap.rail(0.771, 0.7) is None and cap.rail(-0.071, 0.7) is None and cap.rail(2e16, 0.7) is None


def outputs(out, levels):
    return {f"s0_{out}_{when}": level for when, level in zip(cap.OUTPUT_TIMES, levels)}


def test_held_output_must_not_move():
    kind = cells.KINDS["DFFHQNx2"]
    (block,) = cap.blocks_for(kind, "D", [kind.holding("D", CLK=1, D=0, QN=1)])
    cap.check_outputs(kind, block, outputs("qn", (0.7, 0.7, 0.7, 0.7)), "s0_", 0.7, "case")
    for levels in ((0.7, 0.7, 0.0, 0.7), (0.0, 0.7, 0.7, 0.7), (0.7, 0.7, 0.7, 0.0), (0.7, 0.35, 0.7, 0.7)):
        with pytest.raises(CapacitanceError):
            cap.check_outputs(kind, block, outputs("qn", levels), "s0_", 0.7, "case")


def test_following_output_must_move():
    for kind, pin, out, levels in ((cells.KINDS["INVx1"], "A", "y", {"A": 0}),
                                   (cells.KINDS["DHLx1"], "D", "q", {"CLK": 1, "D": 0, "Q": 0})):
        (block,) = cap.blocks_for(kind, pin, [kind.holding(pin, **levels)])
        moving = (0.7, 0.7, 0.0, 0.7) if out == "y" else (0.0, 0.0, 0.7, 0.0)
        cap.check_outputs(kind, block, outputs(out, moving), "s0_", 0.7, "case")
        held = (moving[0],) * 4
        with pytest.raises(CapacitanceError):
            cap.check_outputs(kind, block, outputs(out, held), "s0_", 0.7, "case")


# DECKS

def test_instances_follow_each_netlist_port_order(kit, netlists):
    kind = cells.KINDS["DFFHQNx2"]
    for form in ("sp", "cdl"):
        subckt = kitmod.read_subckt(netlists / "R" / f"{FLOP}.{form}", FLOP)
        words = cap.instance(subckt, kind, "lo0").split()
        assert words[0] == "xlo0" and words[-1] == FLOP
        for port, net in zip(subckt.ports, words[1:-1]):
            expected = {"vdd": "vdd", "vss": "vss"}.get(port.lower(), f"lo0_{port.lower()}")
            assert net == expected, (form, port, net)


def test_deck_takes_models_supply_and_temperature_from_the_corner(kit, netlists):
    corner = cap.corner_of("ff_0p77v_125c")
    netlist, subckt = cap.netlist_copy(FLOP, netlists)
    kind = cells.KINDS["DFFHQNx2"]
    blocks = list(enumerate(cap.blocks_for(kind, "D", kind.holding_states("D"))))
    timeline = cap.Timeline(6)
    deck = cap.session_deck(FLOP, corner, kind, "D", blocks, timeline, kit, subckt, netlist)
    assert f'.include "{kit.models("ff")}"' in deck
    assert ".temp 125\n" in deck and "vdd vdd 0 0.77\n" in deck
    assert deck.count("alter @vd[pwl]") == 4 and deck.count("alter @vclk[pwl]") == 4
    tran = next(line for line in deck.splitlines() if line.startswith("tran "))
    assert float(tran.split()[4]) == cap.TMAX_S
    alter = next(line for line in deck.splitlines() if line.startswith("alter @vd[pwl]"))
    corners = alter[alter.index("[ ") + 2:-2].split()
    times = [float(value) for value in corners[0::2]]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert {float(value) for value in corners[1::2]} == {0.0, 0.77}
    assert sum(1 for t in times if t >= timeline.setup_end - 1e-15) == len(timeline.toggles) * 2 + 1
