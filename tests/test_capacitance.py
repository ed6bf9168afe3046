import dataclasses
import json
from pathlib import Path

import pytest

from alder import capacitance as cap
from alder import cells
from alder import kit as kitmod
from alder.capacitance import CapacitanceError

FLOP = "DFFHQNx2_ASAP7_75t_R"
LATCH = "DHLx1_ASAP7_75t_R"
INVERTER = "INVx1_ASAP7_75t_R"
CELLS = [FLOP, LATCH, INVERTER]
CORNER = "tt_0p70v_25c"


@pytest.fixture(scope="module")
def kit():
    return kitmod.Kit()


@pytest.fixture(scope="module")
def netlists(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    kitmod.write_netlists(kit, CELLS, folder)
    return folder


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return tmp_path_factory.mktemp("runs")


@pytest.fixture(scope="module")
def measured(kit, netlists, runs):
    return {cell: cap.measure(cell, CORNER, kit, netlists, runs) for cell in CELLS}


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
    copy = target / cells.flavour_of(cell) / f"{cell}.sp"
    copy.parent.mkdir(parents=True)
    copy.write_text("\n".join(lines))
    return target


# EVERY INPUT PIN

def test_every_pin_between_bounds(measured):
    for cell in CELLS:
        result = measured[cell]
        kind = cells.kind_of(cell)
        assert result["cell"] == cell and result["corner"] == CORNER and result["netlist"] == "sp"
        assert set(result["pins"]) == set(kind.inputs)
        for pin, entry in result["pins"].items():
            for key in ("rise_ff", "fall_ff"):
                assert 0.1 < entry[key] < 5.0, (cell, pin, key, entry[key])
            last = kind.cap_setup(pin)[-1]
            assert entry["state"] == {other: last[other] for other in kind.inputs if other != pin}


def test_rise_and_fall_close_after_the_unmeasured_cycle(measured):
    for cell in CELLS:
        for pin, entry in measured[cell]["pins"].items():
            assert abs(entry["rise_ff"] - entry["fall_ff"]) < 0.02 * entry["fall_ff"], (cell, pin, entry)


def test_run_folder_holds_deck_init_and_log(measured, kit):
    folder = Path(measured[FLOP]["run"])
    assert folder.parts[-3:] == (CORNER, FLOP, "capacitance")
    init = (folder / ".spiceinit").read_text()
    assert "set ngbehavior=hsa" in init and "set num_threads=1" in init
    assert f"osdi {kit.osdi()}" in init
    deck = (folder / "capacitance.sp").read_text()
    assert "7nm_TT.pm" in deck and ".temp 25" in deck and "vdd vdd 0 0.7" in deck
    assert "integ i(vd_d)" in deck and "integ i(vclk_clk)" in deck
    assert "d_charge_rise" in (folder / "capacitance.log").read_text()


def test_written_result_reads_back(measured, tmp_path):
    path = cap.result_path(tmp_path / "results", CORNER, FLOP)
    assert path == tmp_path / "results" / CORNER / f"{FLOP}.cap.json"
    cap.write_result(measured[FLOP], path)
    assert json.loads(path.read_text()) == measured[FLOP]


# AC AGAINST TRANSIENT

def test_ac_agrees_at_flop_d(kit, netlists, runs, measured):
    result = cap.compare_ac(FLOP, "D", CORNER, kit, netlists, runs, transient=measured[FLOP])
    assert result["state"] == {"CLK": 1}
    assert result["ac_low_ff"] > 0 and result["ac_high_ff"] > 0
    assert result["ac_ff"] == pytest.approx((result["ac_low_ff"] + result["ac_high_ff"]) / 2)
    assert 0.75 <= result["rise_ff"] / result["ac_ff"] <= 1.25
    assert 0.75 <= result["fall_ff"] / result["ac_ff"] <= 1.25
    values = [result["rise_ff"], result["fall_ff"], result["ac_ff"]]
    assert max(values) / min(values) < 2


@pytest.mark.parametrize("rise, fall", [(1.24, 1.0), (0.76, 1.0), (1.0, 1.24), (1.0, 0.76)])
def test_agreement_inside(rise, fall):
    ratios = cap.agreement(rise, fall, 1.0)
    assert ratios == {"rise": pytest.approx(rise), "fall": pytest.approx(fall)}


@pytest.mark.parametrize("rise, fall", [(1.26, 1.0), (0.74, 1.0), (1.0, 1.26), (1.0, 0.74),
                                        (2.0, 2.0), (0.5, 0.5)])
def test_agreement_just_past_fails(rise, fall):
    with pytest.raises(CapacitanceError):
        cap.agreement(rise, fall, 1.0)


@pytest.mark.parametrize("values", [(None, 1.0, 1.0), (1.0, float("nan"), 1.0), (1.0, 1.0, 0.0),
                                    (1.0, 1.0, -1.0), ("1.0", 1.0, 1.0), (True, 1.0, 1.0)])
def test_agreement_garbled_fails(values):
    with pytest.raises(CapacitanceError):
        cap.agreement(*values)


def test_flipped_operating_point_fails():
    kind = cells.KINDS["DFFHQNx2"]
    snapshot = {"lo": {"QN": 0.7}, "hi": {"QN": 0.7}}
    cap.check_operating_point(kind, snapshot, {"op_lo_qn": 0.69, "op_hi_qn": 0.69}, 0.7, "case")
    with pytest.raises(CapacitanceError):
        cap.check_operating_point(kind, snapshot, {"op_lo_qn": 0.69, "op_hi_qn": 0.01}, 0.7, "case")


# ONE ADDED FEMTOFARAD

def test_added_capacitor_adds_one_femtofarad(kit, netlists, runs, measured, tmp_path):
    plus = with_extra_capacitor(netlists, tmp_path / "netlists", INVERTER, "cextra A VSS 1f")
    result = cap.measure(INVERTER, CORNER, kit, plus, tmp_path / "runs")
    for key in ("rise_ff", "fall_ff"):
        added = result["pins"]["A"][key] - measured[INVERTER]["pins"]["A"][key]
        assert added == pytest.approx(1.0, rel=0.02), (key, added)


# BROKEN DECKS AND RUNS

def test_garbled_measure_line_fails(kit, netlists, tmp_path):
    template = tmp_path / "capacitance.sp"
    text = cap.TEMPLATE.read_text()
    assert "${measures}\n" in text
    template.write_text(text.replace("${measures}\n", "${measures}\nmeas tran q_rise integ\n"))
    with pytest.raises(CapacitanceError):
        cap.measure(INVERTER, CORNER, kit, netlists, tmp_path / "runs", template=template)


def test_template_without_measures_fails(kit, netlists, tmp_path):
    template = tmp_path / "capacitance.sp"
    template.write_text(cap.TEMPLATE.read_text().replace("${measures}\n", ""))
    with pytest.raises(CapacitanceError, match="missing"):
        cap.measure(INVERTER, CORNER, kit, netlists, tmp_path / "runs", template=template)


def test_missing_osdi_fails(netlists, tmp_path):
    kit = OtherOsdi(tmp_path / "nokit" / "bsimcmg.osdi")
    with pytest.raises(CapacitanceError):
        cap.measure(INVERTER, CORNER, kit, netlists, tmp_path / "runs")


def test_osdi_that_does_not_load_fails(netlists, tmp_path):
    broken = tmp_path / "bsimcmg.osdi"
    broken.write_bytes(b"")
    kit = OtherOsdi(broken)
    with pytest.raises(CapacitanceError, match="exit"):
        cap.measure(INVERTER, CORNER, kit, netlists, tmp_path / "runs")


def test_missing_netlist_copy_fails(kit, tmp_path):
    with pytest.raises(CapacitanceError, match="missing"):
        cap.measure(INVERTER, CORNER, kit, tmp_path / "netlists", tmp_path / "runs")


def test_unknown_corner_fails(kit, netlists, tmp_path):
    with pytest.raises(CapacitanceError):
        cap.measure(INVERTER, "tt_0p65v_25c", kit, netlists, tmp_path / "runs")


# LOGS

MODEL_WARNING = """Warning: Model issue on line 99 :
  .model nmos_rvt bsimcmg_va type=1 version=107 bulkmod=1 igcmod=1 igbmod= ...
unrecognized parameter (version) - ignored
"""


def test_model_card_warnings_pass():
    cap.log_problems(MODEL_WARNING + "a_charge_rise = -4.29e-16 from= 5e-10 to= 1.5e-09\n", "case")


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
    names = ["a_charge_rise", "a_charge_fall"]
    good = "a_charge_rise = -4.29e-16 from= 5e-10\na_charge_fall = 4.30e-16 from= 1.5e-09\n"
    assert cap.read_values(good, names, "case") == {"a_charge_rise": -4.29e-16, "a_charge_fall": 4.30e-16}
    with pytest.raises(CapacitanceError, match="a_charge_fall"):
        cap.read_values("a_charge_rise = -4.29e-16\n", names, "case")
    with pytest.raises(CapacitanceError, match="a_charge_fall"):
        cap.read_values("a_charge_rise = -4.29e-16\na_charge_fall = nan\n", names, "case")


# CHECKS

def test_settle_check_just_past_one_percent():
    scale = (cap.RAMP_S + cap.TAIL_S) / cap.LATE_S
    charge = -4e-16
    assert cap.settled(charge, 0.0099 * charge / scale)
    assert cap.settled(-charge, -0.0099 * charge / scale)
    assert not cap.settled(charge, 0.0101 * charge / scale)
    assert not cap.settled(-charge, -0.0101 * charge / scale)
    assert not cap.settled(charge, -0.0101 * charge / scale)


def test_edge_sign_and_settling_fail():
    assert cap.edge_capacitance(-0.7e-15, 0.0, "rise", 0.7, "case") == pytest.approx(1.0)
    assert cap.edge_capacitance(0.7e-15, 0.0, "fall", 0.7, "case") == pytest.approx(1.0)
    with pytest.raises(CapacitanceError, match="sign"):
        cap.edge_capacitance(0.7e-15, 0.0, "rise", 0.7, "case")
    with pytest.raises(CapacitanceError, match="sign"):
        cap.edge_capacitance(-0.7e-15, 0.0, "fall", 0.7, "case")
    with pytest.raises(CapacitanceError, match="settled"):
        cap.edge_capacitance(-0.7e-15, -0.7e-17, "rise", 0.7, "case")


def test_rails_just_past_ten_percent():
    assert cap.rail(0.069, 0.7) == 0 and cap.rail(0.631, 0.7) == 1
    assert cap.rail(0.071, 0.7) is None and cap.rail(0.629, 0.7) is None


def outputs(tag, out, levels):
    return {f"{tag}_{out}_{when}": level for when, level in zip(("setup", "before", "high", "after"), levels)}


def test_held_output_must_not_move():
    kind = cells.KINDS["DFFHQNx2"]
    cap.check_outputs(kind, "D", outputs("d", "qn", (0.7, 0.7, 0.7, 0.7)), 0.7, "case")
    for levels in ((0.7, 0.7, 0.0, 0.7), (0.0, 0.7, 0.7, 0.7), (0.7, 0.7, 0.7, 0.0), (0.7, 0.35, 0.7, 0.7)):
        with pytest.raises(CapacitanceError):
            cap.check_outputs(kind, "D", outputs("d", "qn", levels), 0.7, "case")


def test_inverter_output_must_move():
    kind = cells.KINDS["INVx1"]
    cap.check_outputs(kind, "A", outputs("a", "y", (0.7, 0.7, 0.0, 0.7)), 0.7, "case")
    with pytest.raises(CapacitanceError):
        cap.check_outputs(kind, "A", outputs("a", "y", (0.7, 0.7, 0.7, 0.7)), 0.7, "case")


def test_setup_must_end_with_the_pin_low():
    kind = dataclasses.replace(cells.KINDS["INVx1"], cap_setup=lambda pin: ({"A": 1},))
    with pytest.raises(CapacitanceError, match="low"):
        cap.setup_vectors(kind, "A")
    kind = dataclasses.replace(cells.KINDS["DHLx1"], cap_setup=lambda pin: ({"D": 0},))
    with pytest.raises(CapacitanceError):
        cap.setup_vectors(kind, "D")


# DECKS

def test_instances_follow_each_netlist_port_order(kit, netlists):
    kind = cells.KINDS["DFFHQNx2"]
    for form in ("sp", "cdl"):
        subckt = kitmod.read_subckt(netlists / "R" / f"{FLOP}.{form}", FLOP)
        words = cap.instance(subckt, "d", kind).split()
        assert words[0] == "xd" and words[-1] == FLOP
        for port, net in zip(subckt.ports, words[1:-1]):
            expected = {"vdd": "vdd", "vss": "vss"}.get(port.lower(), f"d_{port.lower()}")
            assert net == expected, (form, port, net)


def test_deck_takes_models_supply_and_temperature_from_the_corner(kit, netlists):
    corner = cap.corner_of("ff_0p77v_125c")
    netlist, subckt = cap.netlist_copy(FLOP, netlists)
    kind = cells.KINDS["DFFHQNx2"]
    deck = cap.transient_deck(FLOP, corner, kind, kind.inputs, kit, subckt, netlist)
    assert f'.include "{kit.models("ff")}"' in deck
    assert ".temp 125\n" in deck and "vdd vdd 0 0.77\n" in deck
    tran = next(line for line in deck.splitlines() if line.startswith("tran "))
    assert float(tran.split()[4]) <= 5e-12
    stimulus = next(line for line in deck.splitlines() if line.startswith("vd_d "))
    corners = stimulus[stimulus.index("(") + 1:-1].split()
    times = [float(value) for value in corners[0::2]]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert {float(value) for value in corners[1::2]} == {0.0, 0.77}
