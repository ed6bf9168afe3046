import json
import shutil
from pathlib import Path

import pytest

from alder import cells, checks, kit as kitmod
from alder.liberty import write_cell_library
from alder.measure import arcs, pinpower

CASES = Path(__file__).parent / "cases" / "liberty"
CELLS = ["NAND2xp5_ASAP7_75t_R"]
THRESHOLDS = {"input_rise": 50.0, "input_fall": 50.0, "output_rise": 50.0, "output_fall": 50.0,
              "slew_lower_rise": 10.0, "slew_upper_rise": 90.0, "slew_lower_fall": 10.0, "slew_upper_fall": 90.0,
              "slew_derate": 1.0}
UNITS = {"time_unit": "1ps", "capacitive_load_unit": (1, "ff"), "leakage_power_unit": "1pW",
         "voltage_unit": "1V", "current_unit": "1mA", "pulling_resistance_unit": "1kohm"}
CORNER = {"name": "tt_0p60v_25c", "process": "tt", "vdd": 0.6, "temp": 25}
DFF = "DFFHQNx2_ASAP7_75t_R"


def statuses(kind_name, pin):
    return {group.key: {edge: status for edge, (status, _) in slot.items()}
            for group, slot in pinpower.plan(cells.KINDS[kind_name], pin)}


# GROUPS
# Each edge of a pin from every holding state, as the architecture's section
# Internal power gives it

def test_flop_clock_falls_measured_in_every_state():
    found = statuses("DFFHQNx2", "CLK")
    assert all(edges["fall"] == "measured" for edges in found.values())
    # the rise stores a new value where D equals QN, that is D unlike the stored Q
    assert {key for key, edges in found.items() if edges["rise"] == "carried"} == {"D=0 QN=0", "D=1 QN=1"}
    assert {key for key, edges in found.items() if edges["rise"] == "measured"} == {"D=0 QN=1", "D=1 QN=0"}


def test_flop_data_moves_no_output():
    found = statuses("DFFHQNx2", "D")
    assert len(found) == 4 and all(set(edges.values()) == {"measured"} for edges in found.values())


def test_latch_data_while_open_is_carried_by_its_arc():
    found = statuses("DHLx1", "D")
    assert found["CLK=1 Q=0"] == {"rise": "carried", "fall": "unreachable"}
    assert found["CLK=1 Q=1"] == {"rise": "unreachable", "fall": "carried"}
    assert found["CLK=0 Q=0"] == found["CLK=0 Q=1"] == {"rise": "measured", "fall": "measured"}


def test_inverter_input_is_carried_both_ways():
    assert statuses("INVx1", "A") == {"": {"rise": "carried", "fall": "carried"}}


def test_nand_input_with_the_other_low_is_measured():
    assert statuses("NAND2xp5", "A") == {"B=0": {"rise": "measured", "fall": "measured"},
                                         "B=1": {"rise": "carried", "fall": "carried"}}


def test_an_edge_that_no_arc_carries_fails():
    kind = cells.KINDS["NAND2xp5"]
    only_b = cells.Kind(**{**kind.__dict__, "arcs": tuple(arc for arc in kind.arcs if arc.related == "B")})
    with pytest.raises(pinpower.PinPowerError, match="no arc of the cell table carries"):
        pinpower.plan(only_b, "A")


def test_unknown_pin_fails():
    with pytest.raises(pinpower.PinPowerError, match="no input QN"):
        pinpower.plan(cells.KINDS["DFFHQNx2"], "QN")


# ONE PIN IN NGSPICE
# NAND2xp5_R pin A with B low, at two transitions: the output stays high,
# and the energies are finite and differ between the edges

def test_nand_pin_measured(netlists, tmp_path):
    record = pinpower.measure_pin("NAND2xp5_ASAP7_75t_R", "tt_0p70v_25c", "A", kitmod.Kit(), [5.0, 320.0], 0.36,
                                  23.04, THRESHOLDS, netlists, tmp_path)
    assert record["status"] == "ok", record["reason"]
    (low, high) = record["groups"]
    assert low["when"] == "!B" and high["rise"] == {"status": "carried", "arc": "A-Y"}
    rise, fall = low["rise"]["energy_fj"], low["fall"]["energy_fj"]
    assert len(rise) == len(fall) == 2 and rise != fall
    # a fraction of a femtojoule, far below one load's C V squared at this pin
    assert all(abs(value) < 0.5 for value in rise + fall)
    assert record["sessions"] == 1


# RESULTS

def power_case(cell=DFF):
    return json.loads((CASES / f"{cell}.power.json").read_text())


def test_result_written_and_read(tmp_path):
    path = tmp_path / "DFF.power.json"
    pinpower.write_result(power_case(), path)
    assert pinpower.load_result(path)["cell"] == DFF


def test_missing_and_garbled_results_fail(tmp_path):
    with pytest.raises(pinpower.PinPowerError, match="No such file"):
        pinpower.load_result(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(pinpower.PinPowerError, match="not JSON"):
        pinpower.load_result(tmp_path / "bad.json")
    with pytest.raises(pinpower.PinPowerError, match="no pins"):
        pinpower.validate({key: value for key, value in power_case().items() if key != "pins"})
    with pytest.raises(pinpower.PinPowerError, match="nokit"):
        pinpower.validate(dict(power_case(), cell="INVx1_ASAP7_nokit_R"))


def result_with(status):
    return {"cell": DFF, "corner": "tt_0p70v_25c", "pins": [{"pin": "CLK", "status": status}]}


def test_verdict_lists_stale_and_unlisted():
    key = f"{DFF}/CLK/tt_0p70v_25c"
    assert pinpower.verdict([result_with("failed")], {}) == ([key], [], [])
    assert pinpower.verdict([result_with("failed")], {key: "reason"}) == ([], [key], [])
    assert pinpower.verdict([result_with("ok")], {key: "reason"}) == ([], [], [key])


# COVERAGE AND READ-BACK OF THE WRITTEN LIBERTY

def library(tmp_path, cell=DFF, pin_power=None):
    measured = json.loads((CASES / f"{cell}.json").read_text())
    capacitance = json.loads((CASES / f"{cell}.cap.json").read_text())
    arcs_result = json.loads((CASES / f"{cell}.arcs.json").read_text())
    return write_cell_library(tmp_path / f"{cell}.lib", measured, capacitance, UNITS, "average", CORNER, 0.3,
                              thresholds=THRESHOLDS, arcs=arcs_result, pin_power=pin_power or power_case(cell))


def without_groups(path, pin, whens):
    """A copy of the library whose pin has lost the internal_power groups of whens, None for one without."""
    text = path.read_text()
    start = text.index(f"pin ({pin})")
    for when in whens:
        marker = text.index(f'when : "{when}";', start) if when else text.index("internal_power () {", start)
        begin = text.rindex("internal_power () {", start, marker + len("internal_power () {"))
        depth, index = 0, begin
        while True:
            if text[index] == "{":
                depth += 1
            elif text[index] == "}":
                depth -= 1
                if depth == 0:
                    break
            index += 1
        text = text[:begin] + text[index + 1:]
    copy = path.with_name(f"dropped_{path.name}")
    copy.write_text(text)
    return copy


@pytest.mark.parametrize("cell", [DFF, "DHLx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"])
def test_written_groups_cover_every_holding_state(tmp_path, cell):
    path = library(tmp_path, cell)
    assert checks.pin_power_coverage(path) == []
    arcs_result = checks.load_arcs(CASES / f"{cell}.arcs.json")
    assert checks.power_readback(path, [arcs_result], [power_case(cell)]) == []


def test_dropping_the_groups_where_data_differs_fails_coverage(tmp_path):
    # with groups for D equal to the stored value alone, the clock's fall
    # from the states where D differs has no group
    copy = without_groups(library(tmp_path), "CLK", ["!D & !QN", "D & QN"])
    failures = checks.pin_power_coverage(copy)
    assert f"{DFF} pin CLK fall: holding state CLK=1 D=0 QN=0 has no group" in failures
    assert f"{DFF} pin CLK fall: holding state CLK=1 D=1 QN=1 has no group" in failures
    assert len(failures) == 4


def test_a_group_twice_fails_coverage(tmp_path):
    path = library(tmp_path)
    text = path.read_text()
    text = text.replace('when : "D & QN";', 'when : "QN";', 1)
    path.write_text(text)
    failures = checks.pin_power_coverage(path)
    assert any("matched by 2 groups" in line for line in failures)


def test_a_garbled_when_fails_coverage(tmp_path):
    path = library(tmp_path)
    path.write_text(path.read_text().replace('when : "D & QN";', 'when : "D + QN";', 1))
    assert any("not a product of pins" in line for line in checks.pin_power_coverage(path))
    path = library(tmp_path)
    path.write_text(path.read_text().replace('when : "D & QN";', 'when : "CLK & QN";', 1))
    assert any("names pins outside" in line for line in checks.pin_power_coverage(path))


def test_a_timed_cell_without_pin_groups_fails_coverage(tmp_path):
    copy = without_groups(library(tmp_path, "INVx1_ASAP7_75t_R"), "A", [None])
    failures = checks.pin_power_coverage(copy)
    assert failures == ["INVx1_ASAP7_75t_R pin A rise: holding state A=0 has no group",
                        "INVx1_ASAP7_75t_R pin A fall: holding state A=1 has no group"]


def swapped(path, cell, pin, when):
    text = path.read_text()
    start = text.index(f'when : "{when}";', text.index(f"pin ({pin})"))
    rise = text.index("rise_power", start)
    fall = text.index("fall_power", start)
    rise_start, fall_start = text.index("values", rise), text.index("values", fall)
    rise_values = text[rise_start:text.index(");", rise_start)]
    fall_values = text[fall_start:text.index(");", fall_start)]
    text = text[:rise] + text[rise:fall].replace(rise_values, fall_values) + \
        text[fall:].replace(fall_values, rise_values, 1)
    path.write_text(text)


def test_swapped_or_scaled_energies_fail_read_back(tmp_path):
    arcs_result = checks.load_arcs(CASES / f"{DFF}.arcs.json")
    path = library(tmp_path)
    swapped(path, DFF, "D", "!CLK & QN")
    failures = checks.power_readback(path, [arcs_result], [power_case()])
    assert failures == [f"{DFF} pin D !CLK & QN rise_power: written energies differ from the measured ones",
                        f"{DFF} pin D !CLK & QN fall_power: written energies differ from the measured ones"]
    path = library(tmp_path)
    text = path.read_text()
    first = arcs_result["arcs"][0]["power"]["rise_power"][0][0]
    assert text.count(f'"{first:g}, ') == 1
    path.write_text(text.replace(f'"{first:g}, ', f'"{first * 2:g}, '))
    failures = checks.power_readback(path, [arcs_result], [power_case()])
    assert failures == [f"{DFF} CLK-QN rise_power: written energies differ from the measured ones"]


def test_read_back_in_millivolts(tmp_path):
    arcs_result = checks.load_arcs(CASES / f"{DFF}.arcs.json")
    measured = json.loads((CASES / f"{DFF}.json").read_text())
    capacitance = json.loads((CASES / f"{DFF}.cap.json").read_text())
    path = write_cell_library(tmp_path / "mv.lib", measured, capacitance, dict(UNITS, voltage_unit="1mV"), "average",
                              CORNER, 0.3, thresholds=THRESHOLDS, arcs=arcs_result, pin_power=power_case())
    assert checks.power_readback(path, [arcs_result], [power_case()]) == []
    path.write_text(path.read_text().replace('voltage_unit : "1mV"', 'voltage_unit : "1uV"'))
    with pytest.raises(checks.LibraryError, match="voltage_unit '1uV'"):
        checks.power_readback(path, [arcs_result], [power_case()])


def test_missing_library_fails(tmp_path):
    with pytest.raises(checks.LibraryError, match="No such file"):
        checks.pin_power_coverage(tmp_path / "none.lib")
