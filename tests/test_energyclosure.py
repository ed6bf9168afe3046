import math
import re
from pathlib import Path

import pytest

from alder import cli, energyclosure as closure
from alder.measure import capacitance

CASES = Path(__file__).parent / "cases" / "energyclosure"
CELLS = ["INVx1_ASAP7_75t_R"]
THRESHOLDS = {"input_rise": 50.0, "input_fall": 50.0, "output_rise": 50.0, "output_fall": 50.0,
              "slew_lower_rise": 10.0, "slew_upper_rise": 90.0, "slew_lower_fall": 10.0, "slew_upper_fall": 90.0,
              "slew_derate": 1.0}
# made-up energies, equal to the case library's at (320 ps, 0.72 fF)
RISE_FJ, FALL_FJ = 0.2468, 0.0813
INDEX_1 = "5, 10, 20, 40, 80, 160, 320"
INDEX_2 = "0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08"


def case(name="inverter"):
    return CASES / f"{name}.lib"


def variant(tmp_path, *replacements, name="variant"):
    text = case().read_text()
    for old, new in replacements:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / f"{name}.lib"
    path.write_text(text)
    return path


def measured(rise=RISE_FJ, fall=FALL_FJ, rise_vss=None, fall_vss=None):
    return {"rise": {"vdd_fj": rise, "vss_fj": rise if rise_vss is None else rise_vss},
            "fall": {"vdd_fj": fall, "vss_fj": fall if fall_vss is None else fall_vss}}


def by_table(rows):
    return {row["table"]: row for row in rows}


# READING THE LIBERTY

def test_case_library_reads_at_320_ps_and_the_first_load():
    written = closure.read_liberty(case())
    assert written["rise_power"] == pytest.approx(RISE_FJ, rel=1e-12)
    assert written["fall_power"] == pytest.approx(FALL_FJ, rel=1e-12)
    assert written["load_ff"] == pytest.approx(0.72)
    assert written["energy_unit_fj"] == 1.0


def test_library_in_other_units_is_converted(tmp_path):
    # 1 pF times 1 mV squared is 1e-3 fJ, so every value is written 1000 times larger
    text = case().read_text()
    for name in ("rise_power", "fall_power"):
        block = re.search(name + r" \(alder_power_7x7_case\) \{.*?values \( \\\n(.*?)\n          \);", text, re.S)
        scaled = re.sub(r"\d+\.\d+", lambda match: f"{float(match.group(0)) * 1000:.6g}", block.group(1))
        text = text.replace(block.group(1), scaled)
    text = (text.replace("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,pf);")
            .replace('voltage_unit : "1V";', 'voltage_unit : "1mV";')
            .replace('time_unit : "1ps";', 'time_unit : "1ns";')
            .replace(INDEX_1, "0.005, 0.01, 0.02, 0.04, 0.08, 0.16, 0.32")
            .replace(INDEX_2, "0.00072, 0.00144, 0.00288, 0.00576, 0.01152, 0.02304, 0.04608"))
    path = tmp_path / "converted.lib"
    path.write_text(text)
    written = closure.read_liberty(path)
    assert written["energy_unit_fj"] == pytest.approx(1e-3)
    assert written["rise_power"] == pytest.approx(RISE_FJ, rel=1e-9)
    assert written["fall_power"] == pytest.approx(FALL_FJ, rel=1e-9)
    assert written["load_ff"] == pytest.approx(0.72, rel=1e-9)


def test_millivolt_unit_on_femtojoule_values_fails_the_check():
    written = closure.read_liberty(case("inverter_millivolt"))
    assert written["rise_power"] == pytest.approx(RISE_FJ * 1e-6)
    rows = closure.judge(measured(), written)
    assert not any(row["liberty_passes"] for row in rows)
    assert not closure.passes(rows)


@pytest.mark.parametrize("old, new, message", [
    ('voltage_unit : "1V";', 'voltage_unit : "1 volt";', "voltage_unit '1 volt' is not a unit"),
    ('voltage_unit : "1V";', "", "voltage_unit appears 0 times"),
    ('time_unit : "1ps";', 'time_unit : "1 tick";', "time_unit '1 tick' is not a unit"),
    ("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,xf);", "capacitive_load_unit .* is not"),
    ("capacitive_load_unit (1,ff);", "", "capacitive_load_unit appears 0 times"),
])
def test_unit_missing_or_unknown_fails(tmp_path, old, new, message):
    with pytest.raises(closure.EnergyClosureError, match=message):
        closure.read_liberty(variant(tmp_path, (old, new)))


@pytest.mark.parametrize("replacements, message", [
    ([("cell (INVx1_ASAP7_75t_R)", "cell (INVx2_ASAP7_75t_R)")], "0 cells named INVx1_ASAP7_75t_R"),
    ([("pin (Y)", "pin (Z)")], "0 pins named Y"),
    ([('related_pin : "A";', 'related_pin : "B";')], "0 internal_power groups with related_pin A"),
    ([("fall_power (alder_power_7x7_case)", "fall_energy (alder_power_7x7_case)")], "0 fall_power tables"),
    ([(f'index_1 ("{INDEX_1}");\n          index_2', 'index_1 ("5, 10, 20, 40, 80, 160, 300");\n          index_2')],
     "index_1 holds no 320 ps"),
    ([("rise_power (alder_power_7x7_case)", "rise_power (alder_power_7x7_other)")], "template .* is not in"),
    ([("variable_1 : input_transition_time;", "variable_1 : total_output_net_capacitance;"),
      ("variable_2 : total_output_net_capacitance;", "variable_2 : input_transition_time;")], "variables"),
    ([("related_pg_pin : VDD;", "related_pg_pin : VSS;")], "related_pg_pin VSS, not VDD"),
])
def test_missing_or_garbled_library_part_fails(tmp_path, replacements, message):
    with pytest.raises(closure.EnergyClosureError, match=message):
        closure.read_liberty(variant(tmp_path, *replacements))


def test_first_loads_that_differ_fail(tmp_path):
    # fall_power alone moves to a grid that starts at 1.44 fF
    text = case().read_text()
    start = text.index("fall_power (")
    head, tail = text[:start], text[start:]
    path = tmp_path / "loads.lib"
    path.write_text(head + tail.replace(INDEX_2, "1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16", 1))
    with pytest.raises(closure.EnergyClosureError, match="first load of rise_power, 0.72 fF, is not that of"):
        closure.read_liberty(path)


def test_missing_group_fails():
    with pytest.raises(closure.EnergyClosureError, match="0 internal_power groups with related_pin A"):
        closure.read_liberty(case("inverter_no_internal_power"))


def test_garbled_table_fails():
    with pytest.raises(closure.EnergyClosureError, match="rise_power: values"):
        closure.read_liberty(case("inverter_garbled_table"))


def test_missing_or_unparsed_file_fails(tmp_path):
    with pytest.raises(closure.EnergyClosureError, match="No such file"):
        closure.read_liberty(tmp_path / "absent.lib")
    broken = tmp_path / "broken.lib"
    broken.write_text(case().read_text()[:400])
    with pytest.raises(closure.EnergyClosureError, match="does not parse"):
        closure.read_liberty(broken)


# JUDGEMENT

@pytest.mark.parametrize("table", ["rise_power", "fall_power"])
@pytest.mark.parametrize("factor, inside", [(1.099, True), (0.901, True), (1.101, False), (0.899, False)])
def test_written_value_against_the_vdd_side(table, factor, inside):
    written = {"rise_power": RISE_FJ, "fall_power": FALL_FJ}
    written[table] *= factor
    rows = by_table(closure.judge(measured(), written))
    assert rows[table]["liberty_passes"] is inside
    assert rows[table]["liberty_error"] == pytest.approx(factor - 1)
    other = "fall_power" if table == "rise_power" else "rise_power"
    assert rows[other]["liberty_passes"]
    assert closure.passes(list(rows.values())) is inside


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("factor, inside", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
def test_vss_side_against_the_vdd_side(edge, factor, inside):
    energies = measured()
    energies[edge]["vss_fj"] = energies[edge]["vdd_fj"] * factor
    rows = closure.judge(energies, {"rise_power": RISE_FJ, "fall_power": FALL_FJ})
    row = next(row for row in rows if row["edge"] == edge)
    assert row["closure_passes"] is inside
    assert all(row["liberty_passes"] for row in rows)
    assert closure.passes(rows) is inside


def test_case_library_passes_against_its_own_values():
    assert closure.passes(closure.judge(measured(), closure.read_liberty(case())))


def test_swapped_rise_and_fall_fail():
    rows = by_table(closure.judge(measured(), closure.read_liberty(case("inverter_swapped"))))
    assert not rows["rise_power"]["liberty_passes"]
    assert not rows["fall_power"]["liberty_passes"]


def test_doubled_rise_power_fails():
    rows = by_table(closure.judge(measured(), closure.read_liberty(case("inverter_doubled_rise"))))
    assert rows["rise_power"]["liberty_error"] == pytest.approx(1.0)
    assert not rows["rise_power"]["liberty_passes"]
    assert rows["fall_power"]["liberty_passes"]
    assert not closure.passes(list(rows.values()))


def test_zero_or_missing_energy_fails():
    rows = closure.judge(measured(fall=0.0), {"rise_power": RISE_FJ, "fall_power": 0.0})
    assert math.isinf(rows[0]["liberty_error"]) and not closure.passes(rows)
    rows = closure.judge(measured(rise=math.nan), {"rise_power": RISE_FJ, "fall_power": FALL_FJ})
    assert not closure.passes(rows)
    assert not closure.passes([])
    with pytest.raises(closure.EnergyClosureError, match="no written rise_power"):
        closure.judge(measured(), {"fall_power": FALL_FJ})


# ENERGIES FROM THE MEASURES
# A fall and a rise of 1 fF at 0.7 V whose currents close by KCL

def closing_values(scale_vss=1.0):
    values = {}
    for edge, vdd_c, input_c, load_c, before, after in (("fall", 0.1e-15, 0.4e-15, -0.7e-15, 0.7, 0.0),
                                                         ("rise", 1.3e-15, -0.4e-15, 0.7e-15, 0.0, 0.7)):
        leak = 50e-12
        values.update({f"{edge}_qdd": -(vdd_c + leak * 20e-9), f"{edge}_qin": -input_c, f"{edge}_qload": load_c,
                       f"{edge}_qss": (vdd_c + leak * 20e-9 + input_c - load_c) * scale_vss,
                       f"{edge}_idd": -leak, f"{edge}_iin": 0.0, f"{edge}_iload": 0.0, f"{edge}_iss": leak,
                       f"{edge}_ybefore": before, f"{edge}_ydense": after, f"{edge}_yafter": after})
    return values


def test_energies_take_leakage_and_the_load_off():
    values = closing_values()
    fall = closure.edge_energy(values, "fall", 0.7, 1.0)
    rise = closure.edge_energy(values, "rise", 0.7, 1.0)
    assert fall["vdd_fj"] == pytest.approx(0.7 * 0.1)
    assert rise["vdd_fj"] == pytest.approx(0.7 * 1.3 - 1.0 * 0.7 ** 2)
    assert rise["load_fj"] == pytest.approx(0.49) and fall["load_fj"] == 0
    assert rise["vdd_leakage_fj"] == pytest.approx(0.7 * 50e-12 * 20e-9 * 1e15)
    for found in (fall, rise):
        assert found["vss_fj"] == pytest.approx(found["vdd_fj"], rel=1e-9)


def test_vss_charge_off_by_a_few_percent_shows():
    fall = closure.edge_energy(closing_values(1.03), "fall", 0.7, 1.0)
    assert abs(fall["vss_fj"] / fall["vdd_fj"] - 1) > closure.CLOSURE_BOUND


@pytest.mark.parametrize("name, value, message", [
    ("rise_qss", None, "measures missing from the log: rise_qss"),
    ("fall_iin", math.nan, "fall_iin is not a number"),
    ("fall_ybefore", 0.35, "before the edge"),
    ("rise_ydense", 0.6, "still moving"),
    ("rise_yafter", 0.6, "short of the other rail"),
])
def test_missing_or_bad_measure_fails(name, value, message):
    values = closing_values()
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(closure.EnergyClosureError, match=message):
        closure.edge_energy(values, name.split("_")[0], 0.7, 1.0)


def test_failed_analysis_in_the_log_fails():
    log = "\n".join(f"{name} = {value:e}" for name, value in closing_values().items())
    assert set(closure.energies(log, 0.7, 1.0)) == {"rise", "fall"}
    with pytest.raises(closure.EnergyClosureError, match="Timestep too small"):
        closure.energies(log + "\ndoAnalyses: TRAN:  Timestep too small; time = 2e-10\n", 0.7, 1.0)


# DECK

def test_deck_ramps_grid_and_windows(netlists, kit):
    corner = capacitance.corner_of("tt_0p70v_25c")
    netlist, subckt = capacitance.netlist_copy("INVx1_ASAP7_75t_R", netlists)
    ramp = closure.arcs.ramp_time(320, "rise", THRESHOLDS)
    assert ramp == pytest.approx(400e-12)
    text = closure.deck(corner, kit, subckt, netlist, 0.72, ramp)
    assert "va a 0 pwl(0 0 1e-10 0 5e-10 0.7 2.01e-08 0.7 2.05e-08 0 4.011e-08 0)" in text
    assert "cload y load_return 7.2e-16" in text
    assert re.search(r"^tran 1e-12 4.011e-08 0 5e-11$", text, re.M)
    assert "meas tran fall_qdd integ i(vdd) from=1e-10 to=2.01e-08" in text
    assert "meas tran rise_idd avg i(vdd) from=3.91e-08 to=4.01e-08" in text
    assert "meas tran rise_qin integ i(va) from=2.01e-08 to=4.01e-08" in text
    grid = [float(value) for value in re.search(r"^vgrid alder_grid 0 pwl\((.*)\)$", text, re.M).group(1).split()[::2]]
    # two dense spans, one an edge, with one gap between them
    steps = [b - a for a, b in zip(grid[1:], grid[2:])]
    assert sum(1 for step in steps if step > 1e-9) == 1
    assert max(step for step in steps if step < 1e-9) <= closure.GRID_S * (1 + 1e-6)
    gap = next(index for index, step in enumerate(steps, start=1) if step > 1e-9)
    for span, start in ((grid[1:gap + 1], 100e-12), (grid[gap + 1:], 20.1e-9)):
        assert span[0] == pytest.approx(start - closure.GRID_BEFORE_S)
        assert span[-1] >= start + ramp + closure.GRID_AFTER_S - 1e-15


def test_window_too_short_for_the_ramp_fails(netlists, kit):
    corner = capacitance.corner_of("tt_0p70v_25c")
    netlist, subckt = capacitance.netlist_copy("INVx1_ASAP7_75t_R", netlists)
    with pytest.raises(closure.EnergyClosureError, match="cannot hold a ramp"):
        closure.deck(corner, kit, subckt, netlist, 0.72, 400e-12, window=1.2e-9)
    with pytest.raises(closure.EnergyClosureError, match="not positive"):
        closure.deck(corner, kit, subckt, netlist, 0.0, 400e-12)


# NGSPICE RUNS

def test_short_run_closes_on_the_vss_side(netlists, kit, tmp_path):
    found = closure.simulate("tt_0p70v_25c", kit, 0.72, THRESHOLDS, netlists, tmp_path, window=2e-9)
    edges = found["edges"]
    charge_fc = 0.72 * 0.7
    assert edges["rise"]["load_charge_fc"] == pytest.approx(charge_fc, rel=0.02)
    assert edges["fall"]["load_charge_fc"] == pytest.approx(-charge_fc, rel=0.02)
    for edge in ("rise", "fall"):
        assert edges[edge]["vdd_fj"] > 0
        assert abs(edges[edge]["vss_fj"] / edges[edge]["vdd_fj"] - 1) <= closure.CLOSURE_BOUND
    assert found["cpu_s"] > 0


def test_output_still_moving_at_the_grid_end_fails(netlists, kit, tmp_path):
    with pytest.raises(closure.EnergyClosureError, match="still moving"):
        closure.simulate("tt_0p70v_25c", kit, 200.0, THRESHOLDS, netlists, tmp_path, window=2e-9)


def written_library(folder, rise, fall):
    text = case().read_text().replace(f'"{RISE_FJ:g}, ', f'"{rise:.6g}, ').replace(f'"{FALL_FJ:g}, ', f'"{fall:.6g}, ')
    path = closure.library_path(folder)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_check_passes_its_own_run_and_fails_a_swapped_pair(netlists, kit, tmp_path):
    found = closure.simulate("tt_0p70v_25c", kit, 0.72, THRESHOLDS, netlists, tmp_path / "first")
    rise, fall = found["edges"]["rise"]["vdd_fj"], found["edges"]["fall"]["vdd_fj"]
    corner = capacitance.corner_of("tt_0p70v_25c")
    for name, (written_rise, written_fall), status in (("own", (rise, fall), 0), ("swapped", (fall, rise), 1)):
        written_library(tmp_path / name, written_rise, written_fall)
        target = tmp_path / name / "report.md"
        assert closure.run_check(corner, kit, tmp_path / name, lambda: THRESHOLDS, netlists, tmp_path / name / "runs",
                                 target, "test", "no commit") == status
        text = target.read_text()
        assert text.startswith("<!-- generated by test (alder/energyclosure.py) -->")
        assert text.count("| pass |") + text.count("| FAIL |") == 4
        assert ("Verdict: pass." in text) is (status == 0)


def test_check_without_the_library_fails_before_ngspice(kit, tmp_path):
    asked = []
    target = tmp_path / "report.md"
    status = closure.run_check(capacitance.corner_of("tt_0p70v_25c"), kit, tmp_path / "lib",
                               lambda: asked.append(True), tmp_path, tmp_path, target, "test", "no commit")
    assert status == 1 and not asked
    assert "did not run to its end and fails" in target.read_text()
    assert "Verdict: FAIL." in target.read_text()


def test_command_reports_a_missing_library(tmp_path, monkeypatch):
    config = Path(__file__).resolve().parents[1] / "signoff" / "alder.toml"
    monkeypatch.chdir(tmp_path)
    assert "energy-closure" in cli.COMMANDS
    assert cli.main(["--config", str(config), "--lib", str(tmp_path / "lib"), "energy-closure"]) == 1
    text = (tmp_path / "reports" / "energy_closure_alder.md").read_text()
    assert "alder_seq_R_tt_0p70v_25c.lib" in text and "Verdict: FAIL." in text
