import copy
import json
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest
from liberty.parser import parse_liberty

from alder import cells
from alder.measure.capacitance import CapacitanceError
from alder.liberty import (GENERATED, IncompleteCell, LibraryError, library_name, merge,
                           operating_conditions_name, write_cell_library)

CASES = Path(__file__).parent / "cases" / "liberty"
UNITS = {"time_unit": "1ps", "capacitive_load_unit": (1, "ff"), "leakage_power_unit": "1pW",
         "voltage_unit": "1V", "current_unit": "1mA", "pulling_resistance_unit": "1kohm"}
CORNER = {"name": "tt_0p60v_25c", "process": "tt", "vdd": 0.6, "temp": 25}
DFF = "DFFHQNx2_ASAP7_75t_R"
AREAS = {"DFFHQNx2_ASAP7_75t_R": 0.30, "DHLx1_ASAP7_75t_R": 0.22, "INVx1_ASAP7_75t_R": 0.044}


def case(cell):
    result = json.loads((CASES / f"{cell}.json").read_text())
    capacitance = json.loads((CASES / f"{cell}.cap.json").read_text())
    return result, capacitance


def write(path, cell=DFF, result=None, units=UNITS, convention="average", corner=CORNER):
    measured, capacitance = case(cell)
    return write_cell_library(path, result or measured, capacitance, units, convention,
                              corner, AREAS[cell])


def parsed_cell(path):
    library = parse_liberty(Path(path).read_text())
    (cell,) = library.get_groups("cell")
    return library, cell


def vdd_groups(cell):
    return [(group["when"].value, group["value"]) for group in cell.get_groups("leakage_power")]


# WRITER

def test_all_states_ok_gives_one_group_a_state(tmp_path):
    path = write(tmp_path / "dff.lib")
    library, cell = parsed_cell(path)
    result, _ = case(DFF)
    groups = vdd_groups(cell)
    assert len(groups) == 8
    assert [when for when, _ in groups] == [state.when for state in cells.KINDS["DFFHQNx2"].states()]
    assert [value for _, value in groups] == [entry["leakage_pw"] for entry in result["states"]]
    assert all(group["related_pg_pin"] == "VDD" for group in cell.get_groups("leakage_power"))
    values = [value for _, value in groups]
    assert cell["cell_leakage_power"] == pytest.approx(sum(values) / 8, rel=1e-5)
    assert cell["area"] == pytest.approx(0.30)


def test_library_header(tmp_path):
    path = write(tmp_path / "dff.lib")
    text = path.read_text()
    assert text.splitlines()[0] == GENERATED
    assert text.splitlines()[1] == "library (alder_DFFHQNx2_ASAP7_75t_R_tt_0p60v_25c) {"
    assert "default_cell_leakage_power" not in text
    library, _ = parsed_cell(path)
    assert library["default_operating_conditions"] == "PVT_0P6V_25C"
    assert library["nom_voltage"] == 0.6
    assert library["nom_temperature"] == 25
    assert library["leakage_power_unit"].value == "1pW"
    assert library.get_attributes("voltage_map") == [["VDD", 0.6], ["VSS", 0]]
    (conditions,) = library.get_groups("operating_conditions")
    assert conditions.args == ["PVT_0P6V_25C"]


def test_names_follow_the_kit():
    assert library_name("R", "tt_0p60v_25c") == "alder_seq_R_tt_0p60v_25c"
    assert operating_conditions_name(0.7, 25) == "PVT_0P7V_25C"
    assert operating_conditions_name(0.6, 25) == "PVT_0P6V_25C"
    assert operating_conditions_name(0.77, 125) == "PVT_0P77V_125C"


# largest rising and falling value of each pin in the case files, read off by hand
LARGEST = {"D": (0.553, 0.552), "CLK": (0.471, 0.469)}


def test_pins_and_sequential_group(tmp_path):
    _, cell = parsed_cell(write(tmp_path / "dff.lib"))
    pins = {pin.args[0]: pin for pin in cell.get_groups("pin")}
    assert set(pins) == {"CLK", "D", "QN"}
    assert pins["CLK"]["clock"] == "true"
    assert pins["D"]["clock"] is None
    for name in ("CLK", "D"):
        rise, fall = LARGEST[name]
        assert pins[name]["direction"] == "input"
        assert pins[name]["rise_capacitance"] == pytest.approx(rise)
        assert pins[name]["fall_capacitance"] == pytest.approx(fall)
        assert pins[name]["capacitance"] == pytest.approx(max(rise, fall))
        assert pins[name]["related_power_pin"] == "VDD"
        assert pins[name]["related_ground_pin"] == "VSS"
    assert pins["QN"]["direction"] == "output"
    assert pins["QN"]["function"].value == "IQN"
    (ff,) = cell.get_groups("ff")
    assert ff.args == ["IQN", "IQNN"]
    assert not cell.get_groups("timing") and not pins["QN"].get_groups("timing")
    assert {group.args[0] for group in cell.get_groups("pg_pin")} == {"VDD", "VSS"}


def test_latch_and_inverter(tmp_path):
    _, latch = parsed_cell(write(tmp_path / "dhl.lib", cell="DHLx1_ASAP7_75t_R"))
    assert len(vdd_groups(latch)) == 6
    assert latch.get_groups("latch")[0].args == ["IQ", "IQN"]
    _, inverter = parsed_cell(write(tmp_path / "inv.lib", cell="INVx1_ASAP7_75t_R"))
    assert [when for when, _ in vdd_groups(inverter)] == ["!A", "A"]
    pins = {pin.args[0]: pin for pin in inverter.get_groups("pin")}
    assert pins["Y"]["function"].value == "!A"
    assert pins["A"]["clock"] is None


def test_worst_convention_takes_the_maximum(tmp_path):
    _, cell = parsed_cell(write(tmp_path / "dff.lib", convention="worst"))
    assert cell["cell_leakage_power"] == max(value for _, value in vdd_groups(cell))


def test_nanowatt_unit_scales_values(tmp_path):
    units = dict(UNITS, leakage_power_unit="1nW", capacitive_load_unit=(1, "pf"))
    library, cell = parsed_cell(write(tmp_path / "dff.lib", units=units))
    result, capacitance = case(DFF)
    assert library["leakage_power_unit"].value == "1nW"
    for (_, value), entry in zip(vdd_groups(cell), result["states"]):
        assert value == pytest.approx(entry["leakage_pw"] / 1000, rel=1e-5)
    pins = {pin.args[0]: pin for pin in cell.get_groups("pin")}
    assert pins["D"]["rise_capacitance"] == pytest.approx(LARGEST["D"][0] / 1000, rel=1e-5)
    assert capacitance["pins"]["D"]["states"]


def test_values_read_back_within_a_thousandth(tmp_path):
    result, _ = case(DFF)
    result = copy.deepcopy(result)
    odd = [123.456789, 0.0123456789, 98765.4321, 1.000049, 7.77777777, 314.159265, 2.718281828, 55.5555]
    for entry, value in zip(result["states"], odd):
        entry["leakage_pw"] = value
    _, cell = parsed_cell(write(tmp_path / "dff.lib", result=result))
    for (_, written), value in zip(vdd_groups(cell), odd):
        assert abs(written - value) <= 1e-3 * value


def test_state_not_ok_raises_and_removes_old_file(tmp_path):
    path = tmp_path / "dff.lib"
    write(path)
    assert path.exists()
    result, _ = case(DFF)
    result = copy.deepcopy(result)
    result["states"][5].update(status="unsettled", leakage_pw=None, reason="still moving")
    with pytest.raises(IncompleteCell, match="unsettled"):
        write(path, result=result)
    assert not path.exists()


def test_missing_state_raises_and_removes_old_file(tmp_path):
    path = tmp_path / "dff.lib"
    write(path)
    result, _ = case(DFF)
    result = copy.deepcopy(result)
    dropped = result["states"].pop(2)
    with pytest.raises(IncompleteCell, match=dropped["key"]):
        write(path, result=result)
    assert not path.exists()


def test_missing_pin_capacitance_raises(tmp_path):
    path = tmp_path / "dff.lib"
    result, capacitance = case(DFF)
    del capacitance["pins"]["D"]
    with pytest.raises(IncompleteCell, match="pin D"):
        write_cell_library(path, result, capacitance, UNITS, "average", CORNER, 0.3)
    assert not path.exists()


@pytest.mark.parametrize("status", ["failed", "missing"])
def test_pin_state_without_value_raises(tmp_path, status):
    path = tmp_path / "dff.lib"
    result, capacitance = case(DFF)
    states = capacitance["pins"]["D"]["states"]
    if status == "missing":
        dropped = states.pop(1)
    else:
        dropped = states[1]
        dropped.update(status="failed", value_ff=None, reason="timestep too small")
    with pytest.raises(IncompleteCell, match=dropped["key"]):
        write_cell_library(path, result, capacitance, UNITS, "average", CORNER, 0.3)
    assert not path.exists()


def test_garbled_capacitance_raises(tmp_path):
    path = tmp_path / "dff.lib"
    result, capacitance = case(DFF)
    capacitance["pins"]["D"]["states"][0]["value_ff"] = "0.55"
    with pytest.raises(CapacitanceError, match="value_ff"):
        write_cell_library(path, result, capacitance, UNITS, "average", CORNER, 0.3)
    assert not path.exists()


def test_wrong_corner_raises(tmp_path):
    corner = dict(CORNER, name="ff_0p77v_125c", vdd=0.77, temp=125)
    with pytest.raises(ValueError, match="corner"):
        write(tmp_path / "dff.lib", corner=corner)


def test_result_when_must_match_levels(tmp_path):
    result, _ = case(DFF)
    result = copy.deepcopy(result)
    result["states"][0]["when"] = "!CLK & !D & QN"
    with pytest.raises(ValueError, match="does not match"):
        write(tmp_path / "dff.lib", result=result)


# MERGE

def per_cell_libraries(folder, corner=CORNER):
    return [write(folder / f"{cell}.lib", cell=cell, corner=corner) for cell in AREAS]


def test_merge_orders_cells_by_name(tmp_path):
    paths = per_cell_libraries(tmp_path)
    out = merge(list(reversed(paths)), tmp_path / "merged.lib", "alder_seq_R_tt_0p60v_25c")
    text = out.read_text()
    assert text.splitlines()[0] == GENERATED
    library = parse_liberty(text)
    assert library.args == ["alder_seq_R_tt_0p60v_25c"]
    assert [cell.args[0] for cell in library.get_groups("cell")] == sorted(AREAS)
    assert library["default_operating_conditions"] == "PVT_0P6V_25C"
    again = merge(paths, tmp_path / "again.lib", "alder_seq_R_tt_0p60v_25c")
    assert again.read_text() == text
    assert not [path for path in tmp_path.iterdir() if path.name.startswith(".")]


def test_merge_refuses_other_corner(tmp_path):
    paths = per_cell_libraries(tmp_path)
    other = tmp_path / "other"
    other.mkdir()
    measured, capacitance = case(DFF)
    measured = dict(measured, corner="tt_0p70v_25c", vdd=0.7)
    capacitance = dict(capacitance, corner="tt_0p70v_25c")
    corner = dict(CORNER, name="tt_0p70v_25c", vdd=0.7)
    odd = write_cell_library(other / "dff.lib", measured, capacitance, UNITS, "average", corner, 0.3)
    merge(paths, tmp_path / "merged.lib", "alder_seq_R_tt_0p60v_25c")
    with pytest.raises(LibraryError, match="header differs"):
        merge([paths[1], odd], tmp_path / "merged.lib", "alder_seq_R_tt_0p60v_25c")
    assert not (tmp_path / "merged.lib").exists()


def test_merge_refuses_other_units(tmp_path):
    paths = per_cell_libraries(tmp_path)
    odd = write(tmp_path / "nw.lib", units=dict(UNITS, leakage_power_unit="1nW"))
    with pytest.raises(LibraryError, match="leakage_power_unit"):
        merge([paths[1], odd], tmp_path / "merged.lib", "alder_seq_R_tt_0p60v_25c")


def test_merge_refuses_a_cell_twice(tmp_path):
    paths = per_cell_libraries(tmp_path)
    with pytest.raises(LibraryError, match="already"):
        merge(paths + [paths[0]], tmp_path / "merged.lib", "alder_seq_R_tt_0p60v_25c")


# TOOLS

def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def test_opensta_reads_libraries_without_warning(tmp_path):
    sta = tool("sta")
    paths = per_cell_libraries(tmp_path)
    merged = merge(paths, tmp_path / "merged.lib", "alder_seq_R_tt_0p60v_25c")
    for path in paths + [merged]:
        script = tmp_path / "read.tcl"
        script.write_text(f"read_liberty {path}\n"
                          f"puts \"cells [llength [get_lib_cells */*]]\"\n")
        run = subprocess.run([sta, "-no_init", "-exit", str(script)],
                             capture_output=True, text=True, timeout=120)
        output = run.stdout + run.stderr
        assert run.returncode == 0, output
        assert "Warning" not in output and "Error" not in output, output
        assert f"cells {1 if path != merged else 3}" in output, output


def test_opensta_sees_state_leakage(tmp_path):
    # equal input duty makes every DFF state equally likely, so the sum is the mean
    sta = tool("sta")
    path = write(tmp_path / "dff.lib")
    (tmp_path / "top.v").write_text(
        "module top (clk, d, qn);\n  input clk, d;\n  output qn;\n"
        f"  {DFF} u0 (.CLK(clk), .D(d), .QN(qn));\nendmodule\n")
    script = tmp_path / "power.tcl"
    script.write_text(f"read_liberty {path}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
                      "create_clock -name clk -period 1000 [get_ports clk]\n"
                      "set_power_activity -input -activity 0 -duty 0.5\n"
                      "puts \"leakage [lindex [sta::design_power [sta::cmd_scene]] 2]\"\n")
    run = subprocess.run([sta, "-no_init", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    lines = [line for line in output.splitlines() if line.startswith("leakage ")]
    assert lines, output
    result, _ = case(DFF)
    mean_w = sum(entry["leakage_pw"] for entry in result["states"]) / 8 * 1e-12
    assert float(lines[0].split()[1]) == pytest.approx(mean_w, rel=1e-4)


def test_yosys_reads_libraries(tmp_path):
    yosys = tool("yosys")
    paths = per_cell_libraries(tmp_path)
    merged = merge(paths, tmp_path / "merged.lib", "alder_seq_R_tt_0p60v_25c")
    for path in paths + [merged]:
        run = subprocess.run([yosys, "-p", f"read_liberty -lib {path}"],
                             capture_output=True, text=True, timeout=120)
        output = run.stdout + run.stderr
        assert run.returncode == 0, output
        assert "ERROR" not in output and "Warning" not in output, output
        assert f"Imported {3 if path == merged else 1} cell types" in output, output


# THE OTHER KINDS
# Results made up from the cell table: state i leaks 100 + i pW, and every
# holding state of a pin reads 0.5 fF rising and 0.6 fF falling

NEW_KINDS = ("DLLx1", "ICGx3", "SDFHx1", "DFFASRHQNx1", "BUFx2", "NAND2xp5")


def made_up(cell, corner=CORNER):
    kind = cells.kind_of(cell)
    states = [{"key": s.key, "levels": s.as_dict(), "when": s.when, "status": "ok", "leakage_pw": 100.0 + i,
               "op_pw": 100.0 + i, "reason": ""} for i, s in enumerate(kind.states())]
    pins = {pin: {"states": [{"key": h.key, "levels": h.state.as_dict(), "sense": h.sense, "follows": h.follows,
                              "status": "ok", "value_ff": 0.5 if h.sense == "rise" else 0.6,
                              "half_ff": 0.5 if h.sense == "rise" else 0.6,
                              "next_ff": 0.5 if h.sense == "rise" else 0.6, "late_fc": 0.0, "window_ps": 70.0,
                              "reason": "", "retries": 0} for h in kind.holding_states(pin)],
                  "cpu_s": 1.0, "sessions": 1}
            for pin in kind.inputs}
    result = {"cell": cell, "kind": kind.name, "flavour": "R", "corner": corner["name"], "vdd": corner["vdd"],
              "temp": corner["temp"], "states": states}
    capacitance = {"cell": cell, "corner": corner["name"], "vdd": corner["vdd"], "netlist": "sp", "pins": pins,
                   "cpu_s": 1.0}
    return result, capacitance


def write_made_up(folder, name):
    cell = cells.cell_name(name, "R")
    result, capacitance = made_up(cell)
    return write_cell_library(folder / f"{cell}.lib", result, capacitance, UNITS, "average", CORNER, 0.3)


def test_clock_gate_groups(tmp_path):
    _, cell = parsed_cell(write_made_up(tmp_path, "ICGx3"))
    assert cell["clock_gating_integrated_cell"] == "latch_posedge_precontrol"
    pins = {pin.args[0]: pin for pin in cell.get_groups("pin")}
    assert set(pins) == {"CLK", "ENA", "SE", "GCLK", "IQ"}
    assert pins["CLK"]["clock_gate_clock_pin"] == "true" and pins["CLK"]["clock"] == "true"
    assert pins["ENA"]["clock_gate_enable_pin"] == "true"
    assert pins["SE"]["clock_gate_test_pin"] == "true"
    assert pins["GCLK"]["state_function"].value == "CLK & IQ"
    assert pins["GCLK"]["clock_gate_out_pin"] == "true"
    assert pins["GCLK"]["function"] is None
    assert pins["IQ"]["direction"] == "internal"
    (table,) = cell.get_groups("statetable")
    assert [str(arg).strip('"') for arg in table.args] == ["CLK ENA SE", "IQ"]
    assert len(vdd_groups(cell)) == 12


def test_asynchronous_flop_groups(tmp_path):
    _, cell = parsed_cell(write_made_up(tmp_path, "DFFASRHQNx1"))
    (ff,) = cell.get_groups("ff")
    assert ff.args == ["IQN", "IQNN"]
    assert ff["clear"].value == "!SETN" and ff["preset"].value == "!RESETN"
    # with RESETN and SETN both low our runs read QN low
    assert ff["clear_preset_var1"] == "L"
    assert ff["clear_preset_var2"] == "H"
    assert len(vdd_groups(cell)) == 20
    assert {pin.args[0] for pin in cell.get_groups("pin")} == {"CLK", "D", "RESETN", "SETN", "QN"}


def test_scan_flop_low_latch_and_combinational_cells(tmp_path):
    _, scan = parsed_cell(write_made_up(tmp_path, "SDFHx1"))
    assert scan.get_groups("ff")[0]["next_state"].value == "!((SE&SI)|(!SE&D))"
    assert len(vdd_groups(scan)) == 32
    _, latch = parsed_cell(write_made_up(tmp_path, "DLLx1"))
    assert latch.get_groups("latch")[0]["enable"].value == "!CLK"
    for name, function, count in (("BUFx2", "A", 2), ("NAND2xp5", "!(A&B)", 4)):
        _, cell = parsed_cell(write_made_up(tmp_path, name))
        pins = {pin.args[0]: pin for pin in cell.get_groups("pin")}
        assert pins["Y"]["function"].value == function
        assert len(vdd_groups(cell)) == count


def test_tools_read_every_kind(tmp_path):
    paths = [write_made_up(tmp_path, name) for name in NEW_KINDS]
    merged = merge(paths, tmp_path / "merged.lib", "alder_seq_R_tt_0p60v_25c")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {merged}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    run = subprocess.run([tool("sta"), "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert f"cells {len(NEW_KINDS)}" in output, output
    run = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {merged}"], capture_output=True, text=True,
                         timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "ERROR" not in output and "Warning" not in output, output
    assert f"Imported {len(NEW_KINDS)} cell types" in output, output


# TIMING ARCS
# Made-up arcs results in the case folder: 7x7 tables whose corners all
# differ, DHLx1's D to Q arc missed

THRESHOLDS = {"input_rise": 50.0, "input_fall": 50.0, "output_rise": 50.0, "output_fall": 50.0,
              "slew_lower_rise": 10.0, "slew_upper_rise": 90.0, "slew_lower_fall": 10.0, "slew_upper_fall": 90.0,
              "slew_derate": 1.0}
ARC_CELLS = ("DFFHQNx2_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R")


def arcs_case(cell):
    return json.loads((CASES / f"{cell}.arcs.json").read_text())


def power_case(cell):
    return json.loads((CASES / f"{cell}.power.json").read_text())


def write_arcs(path, cell=DFF, arcs=None, units=UNITS, thresholds=THRESHOLDS, pin_power=None):
    measured, capacitance = case(cell)
    return write_cell_library(path, measured, capacitance, units, "average", CORNER, AREAS[cell],
                              thresholds=thresholds, arcs=arcs or arcs_case(cell),
                              pin_power=pin_power or power_case(cell))


def timing_groups(cell_group):
    return [(pin.args[0], group) for pin in cell_group.get_groups("pin") for group in pin.get_groups("timing")]


def test_arcs_cases_have_distinct_corners():
    for cell in ARC_CELLS:
        for arc in arcs_case(cell)["arcs"]:
            for table in arc["tables"].values():
                corners = [table[0][0], table[0][-1], table[-1][0], table[-1][-1]]
                assert len(table) == 7 and all(len(row) == 7 for row in table)
                assert len(set(corners)) == 4


def test_flop_arc_is_written_on_its_own_template(tmp_path):
    library, cell = parsed_cell(write_arcs(tmp_path / "dff.lib"))
    arc = arcs_case(DFF)["arcs"][0]
    (pin, group), = timing_groups(cell)
    assert pin == "QN"
    assert group["related_pin"].value == "CLK"
    assert group["timing_type"] == "rising_edge" and group["timing_sense"] == "non_unate"
    (template,) = library.get_groups("lu_table_template")
    assert template["variable_1"] == "input_net_transition"
    assert template["variable_2"] == "total_output_net_capacitance"
    assert template.get_array("index_1")[0].tolist() == arc["index_1"]
    assert template.get_array("index_2")[0].tolist() == arc["index_2"]
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        (table,) = group.get_groups(name)
        assert table.args == template.args
        assert table.get_array("index_1")[0].tolist() == arc["index_1"]
        assert table.get_array("index_2")[0].tolist() == arc["index_2"]
        # rows follow index_1, the input transition
        assert table.get_array("values") == pytest.approx(numpy.array(arc["tables"][name]), rel=1e-5)
    pins = {pin.args[0]: pin for pin in cell.get_groups("pin")}
    assert pins["QN"]["max_capacitance"] == 92.16
    assert pins["D"]["max_capacitance"] is None
    assert library["default_max_transition"] == 320
    assert library["slew_derate_from_library"] == 1
    for attribute, value in (("input_threshold_pct_rise", 50), ("output_threshold_pct_fall", 50),
                             ("slew_lower_threshold_pct_rise", 10), ("slew_upper_threshold_pct_fall", 90)):
        assert library[attribute] == value


def test_thresholds_come_from_the_header(tmp_path):
    thresholds = dict(THRESHOLDS, input_rise=45.0, slew_lower_fall=20.0, slew_upper_fall=80.0)
    arcs = dict(arcs_case(DFF), thresholds=thresholds)
    library, _ = parsed_cell(write_arcs(tmp_path / "dff.lib", arcs=arcs, thresholds=thresholds))
    assert library["input_threshold_pct_rise"] == 45
    assert library["slew_lower_threshold_pct_fall"] == 20
    assert library["slew_upper_threshold_pct_fall"] == 80
    assert library["input_threshold_pct_fall"] == 50


def test_arcs_not_ok_are_left_out(tmp_path):
    _, cell = parsed_cell(write_arcs(tmp_path / "dhl.lib", cell="DHLx1_ASAP7_75t_R"))
    groups = timing_groups(cell)
    assert [(pin, group["related_pin"].value, group["timing_type"]) for pin, group in groups] == \
        [("Q", "CLK", "rising_edge")]
    arcs = arcs_case("DHLx1_ASAP7_75t_R")
    for arc in arcs["arcs"]:
        arc["status"] = "failed"
    library, cell = parsed_cell(write_arcs(tmp_path / "dhl.lib", cell="DHLx1_ASAP7_75t_R", arcs=arcs))
    assert not timing_groups(cell)
    assert library["default_max_transition"] is None and not library.get_groups("lu_table_template")


def test_nanosecond_and_picofarad_units_scale_tables(tmp_path):
    units = dict(UNITS, time_unit="1ns", capacitive_load_unit=(1, "pf"))
    library, cell = parsed_cell(write_arcs(tmp_path / "inv.lib", cell="INVx1_ASAP7_75t_R", units=units))
    arc = arcs_case("INVx1_ASAP7_75t_R")["arcs"][0]
    (_, group), = timing_groups(cell)
    (table,) = group.get_groups("cell_fall")
    assert table.get_array("index_1")[0].tolist() == pytest.approx([value / 1000 for value in arc["index_1"]])
    assert table.get_array("index_2")[0].tolist() == pytest.approx([value / 1000 for value in arc["index_2"]])
    assert table.get_array("values") == pytest.approx(numpy.array(arc["tables"]["cell_fall"]) / 1000, rel=1e-5)
    assert library["default_max_transition"] == pytest.approx(0.32)
    pins = {pin.args[0]: pin for pin in cell.get_groups("pin")}
    assert pins["Y"]["max_capacitance"] == pytest.approx(0.04608)


# INTERNAL POWER
# rise_power and fall_power of each written arc on a power template of its
# own grid, and the input pins' groups, one a when

def power_groups(cell_group, pin_name):
    return [group for pin in cell_group.get_groups("pin") if pin.args[0] == pin_name
            for group in pin.get_groups("internal_power")]


def test_arc_energies_are_written_on_a_power_template(tmp_path):
    library, cell = parsed_cell(write_arcs(tmp_path / "dff.lib"))
    arc = arcs_case(DFF)["arcs"][0]
    (group,) = power_groups(cell, "QN")
    assert group["related_pin"].value == "CLK" and group["related_pg_pin"] == "VDD"
    (template,) = [template for template in library.get_groups("power_lut_template") if "7x7" in template.args[0]]
    assert template["variable_1"] == "input_transition_time"
    assert template["variable_2"] == "total_output_net_capacitance"
    for name in ("rise_power", "fall_power"):
        (table,) = group.get_groups(name)
        assert table.args == template.args
        assert table.get_array("index_1")[0].tolist() == arc["index_1"]
        assert table.get_array("index_2")[0].tolist() == arc["index_2"]
        assert table.get_array("values") == pytest.approx(numpy.array(arc["power"][name]), rel=1e-5)
    # rise and fall differ in the case, so a swap would show
    assert arc["power"]["rise_power"][0][0] != arc["power"]["fall_power"][0][0]


def test_input_groups_one_a_when_with_zero_where_an_arc_carries_the_edge(tmp_path):
    _, cell = parsed_cell(write_arcs(tmp_path / "dff.lib"))
    result = power_case(DFF)
    (clock,) = [entry for entry in result["pins"] if entry["pin"] == "CLK"]
    groups = power_groups(cell, "CLK")
    assert [group["when"].value for group in groups] == [row["when"] for row in clock["groups"]]
    for group, row in zip(groups, clock["groups"]):
        assert group["related_pg_pin"] == "VDD"
        for edge in ("rise", "fall"):
            (table,) = group.get_groups(f"{edge}_power")
            values = table.get_array("values")[0].tolist()
            if row[edge]["status"] == "measured":
                assert values == pytest.approx(row[edge]["energy_fj"], rel=1e-5)
            else:
                assert values == [0.0] * 7
    # the clock's rise moves QN where D differs from the stored value
    carried = [row["when"] for row in clock["groups"] if row["rise"]["status"] == "carried"]
    assert carried == ["!D & !QN", "D & QN"]
    assert all(row["fall"]["status"] == "measured" for row in clock["groups"])


def test_latch_data_edge_has_an_unreachable_side(tmp_path):
    result = power_case("DHLx1_ASAP7_75t_R")
    (data,) = [entry for entry in result["pins"] if entry["pin"] == "D"]
    statuses = {row["when"]: (row["rise"]["status"], row["fall"]["status"]) for row in data["groups"]}
    # open, the edge moves Q; with CLK high and Q unlike D there is no holding state
    assert statuses["CLK & !Q"] == ("carried", "unreachable")
    assert statuses["CLK & Q"] == ("unreachable", "carried")
    assert statuses["!CLK & Q"] == ("measured", "measured")
    _, cell = parsed_cell(write_arcs(tmp_path / "dhl.lib", cell="DHLx1_ASAP7_75t_R"))
    assert len(power_groups(cell, "D")) == 4


def test_millivolt_unit_scales_energies(tmp_path):
    units = dict(UNITS, voltage_unit="1mV")
    _, cell = parsed_cell(write_arcs(tmp_path / "inv.lib", cell="INVx1_ASAP7_75t_R", units=units))
    arc = arcs_case("INVx1_ASAP7_75t_R")["arcs"][0]
    (group,) = power_groups(cell, "Y")
    (table,) = group.get_groups("rise_power")
    # one unit is 1 ff times 1 mV squared, 1e-6 fJ
    assert table.get_array("values") == pytest.approx(numpy.array(arc["power"]["rise_power"]) * 1e6, rel=1e-5)
    with pytest.raises(ValueError, match="voltage unit"):
        write_arcs(tmp_path / "inv.lib", cell="INVx1_ASAP7_75t_R", units=dict(UNITS, voltage_unit="1uV"))


def test_failed_pin_power_leaves_the_cell_out(tmp_path):
    result = power_case(DFF)
    result["pins"][1].update(status="failed", reason="made up", groups=None)
    with pytest.raises(IncompleteCell, match="pin D power failed"):
        write_arcs(tmp_path / "dff.lib", pin_power=result)
    assert not (tmp_path / "dff.lib").exists()


def garbled_power(change):
    result = power_case(DFF)
    change(result, result["pins"][0])
    return result


@pytest.mark.parametrize("change, message", [
    (lambda result, pin: result.update(cell="DHLx1_ASAP7_75t_R"), "pin CLK group .* is not D=0 Q=0"),
    (lambda result, pin: result.update(corner="tt_0p70v_25c"), "pin power result is for .* at tt_0p70v_25c"),
    (lambda result, pin: result.update(energy_unit="pJ"), "energy unit 'pJ'"),
    (lambda result, pin: result["pins"].pop(), "pins are not the inputs"),
    (lambda result, pin: pin["groups"].pop(), "holds 3 groups"),
    (lambda result, pin: pin["groups"][0]["fall"].update(status="carried"), "not measured"),
    (lambda result, pin: pin["groups"][0]["fall"]["energy_fj"].pop(), "is not 7 numbers"),
    (lambda result, pin: pin["groups"][0]["fall"]["energy_fj"].__setitem__(0, "0.5"), "is not 7 numbers"),
    (lambda result, pin: pin["groups"][0]["fall"]["energy_1ns_fj"].__setitem__(0, float("nan")),
     "is not 7 numbers"),
    (lambda result, pin: pin.update(index_1=[]), "no index_1"),
    (lambda result, pin: pin.update(status="fine"), "status 'fine'"),
])
def test_garbled_pin_power_raises_and_removes_old_file(tmp_path, change, message):
    path = write_arcs(tmp_path / "dff.lib")
    with pytest.raises(ValueError, match=message):
        write_arcs(path, pin_power=garbled_power(change))
    assert not path.exists()


def test_arc_without_power_tables_raises(tmp_path):
    arcs = arcs_case(DFF)
    arcs["arcs"][0]["power"].pop("fall_power")
    with pytest.raises(ValueError, match="does not hold the tables rise_power, fall_power"):
        write_arcs(tmp_path / "dff.lib", arcs=arcs)
    arcs["arcs"][0]["power"]["fall_power"] = [[0.1] * 7] * 6
    with pytest.raises(ValueError, match="fall_power: 6 rows"):
        write_arcs(tmp_path / "dff.lib", arcs=arcs)


def test_cell_without_arcs_is_written_as_before(tmp_path):
    before = write(tmp_path / "before.lib").read_bytes()
    measured, capacitance = case(DFF)
    after = write_cell_library(tmp_path / "after.lib", measured, capacitance, UNITS, "average", CORNER,
                               AREAS[DFF], thresholds=THRESHOLDS).read_bytes()
    assert after == before
    assert b"slew_derate_from_library" not in after and b"default_max_transition" not in after


def garbled(change):
    arcs = arcs_case(DFF)
    change(arcs, arcs["arcs"][0])
    return arcs


@pytest.mark.parametrize("change, message", [
    (lambda arcs, arc: arcs.update(cell="DHLx1_ASAP7_75t_R"), "arcs result is for DHLx1"),
    (lambda arcs, arc: arcs.update(corner="tt_0p70v_25c"), "arcs result is for .* at tt_0p70v_25c"),
    (lambda arcs, arc: arcs["thresholds"].update(output_rise=40.0), "other thresholds .* output_rise"),
    (lambda arcs, arc: arcs["thresholds"].pop("slew_derate"), "thresholds must hold"),
    (lambda arcs, arc: arcs["arcs"].clear(), "lacks CLK-QN"),
    (lambda arcs, arc: arcs["arcs"].append(copy.deepcopy(arc)), "CLK-QN listed twice"),
    (lambda arcs, arc: arc.update(related="D"), "arc D-QN rising_edge non_unate is not an arc of DFFHQNx2"),
    (lambda arcs, arc: arc.update(timing_type="falling_edge"), "is not an arc of DFFHQNx2"),
    (lambda arcs, arc: arc.update(timing_type="clear"), "garbled"),
    (lambda arcs, arc: arc.pop("timing_sense"), "garbled"),
    (lambda arcs, arc: arc.update(status="fine"), "status 'fine'"),
    (lambda arcs, arc: arc["tables"].pop("fall_transition"), "does not hold the tables"),
    (lambda arcs, arc: arc["tables"]["cell_rise"].pop(), "cell_rise: 6 rows for 7 index_1 values"),
    (lambda arcs, arc: arc["tables"]["cell_fall"][3].pop(), "cell_fall"),
    (lambda arcs, arc: arc["tables"]["cell_fall"][3].__setitem__(2, float("nan")), "not finite"),
    (lambda arcs, arc: arc["tables"]["rise_transition"][0].__setitem__(0, 0.0), "not positive"),
    (lambda arcs, arc: arc["index_1"].reverse(), "does not rise"),
    (lambda arcs, arc: arc.pop("index_2"), "index_2"),
    (lambda arcs, arc: arcs.update(arcs=None), "list of arcs"),
])
def test_garbled_arcs_result_raises_and_removes_old_file(tmp_path, change, message):
    path = write_arcs(tmp_path / "dff.lib")
    with pytest.raises(ValueError, match=message):
        write_arcs(path, arcs=garbled(change))
    assert not path.exists()


def test_arcs_need_thresholds_and_a_derate_of_one(tmp_path):
    with pytest.raises(ValueError, match="needs the header's thresholds"):
        write_arcs(tmp_path / "dff.lib", thresholds=None)
    thresholds = dict(THRESHOLDS, slew_derate=0.5)
    arcs = dict(arcs_case(DFF), thresholds=thresholds)
    with pytest.raises(ValueError, match="slew_derate_from_library 0.5"):
        write_arcs(tmp_path / "dff.lib", arcs=arcs, thresholds=thresholds)
    with pytest.raises(ValueError, match="threshold input_rise is '50'"):
        write_arcs(tmp_path / "dff.lib", thresholds=dict(THRESHOLDS, input_rise="50"))


# MERGE WITH TIMING

def arc_libraries(folder):
    return [write_arcs(folder / f"{cell}.lib", cell=cell) for cell in ARC_CELLS]


def test_merge_holds_each_template_once(tmp_path):
    paths = arc_libraries(tmp_path)
    # INVx1 and DHLx1 share one grid, DFFHQNx2 has its own
    merged = merge(paths, tmp_path / "merged.lib", "alder_seq_R_tt_0p60v_25c")
    text = merged.read_text()
    library = parse_liberty(text)
    names = [template.args[0] for template in library.get_groups("lu_table_template")]
    assert len(names) == 2 and len(set(names)) == 2 and names == sorted(names)
    # the two 7x7 power grids and the one transition index of the input pins
    power = [template.args[0] for template in library.get_groups("power_lut_template")]
    assert len(power) == 3 and len(set(power)) == 3 and power == sorted(power)
    assert text.count("default_max_transition") == 1 and text.count("slew_derate_from_library") == 1
    used = {table.args[0] for cell in library.get_groups("cell") for _, group in timing_groups(cell)
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
            for table in group.get_groups(name)}
    assert used == set(names)
    again = merge(list(reversed(paths)), tmp_path / "again.lib", "alder_seq_R_tt_0p60v_25c")
    assert again.read_text() == text


def test_merge_of_cells_with_and_without_timing(tmp_path):
    paths = arc_libraries(tmp_path)
    plain = tmp_path / "plain"
    plain.mkdir()
    others = [write_made_up(plain, name) for name in ("BUFx2", "NAND2xp5")]
    # written without thresholds: the fixed header lines equal the kit's
    merged = merge(others + paths, tmp_path / "merged.lib", "alder_seq_R_tt_0p60v_25c")
    library = parse_liberty(merged.read_text())
    assert len(library.get_groups("cell")) == 5
    assert library["default_max_transition"] == 320
    merged_plain = merge(others, tmp_path / "plain.lib", "alder_seq_R_tt_0p60v_25c")
    assert "lu_table_template" not in merged_plain.read_text()


def test_merge_refuses_a_same_named_template_that_differs(tmp_path):
    paths = arc_libraries(tmp_path)
    inverter = paths[2]
    text = inverter.read_text()
    # the delay template's line only, the tables keep their own index
    start = text.index("lu_table_template")
    end = text.index("}", start)
    line = '    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");'
    assert text[start:end].count(line) == 1
    block = text[start:end].replace(line, '    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.1");')
    inverter.write_text(text[:start] + block + text[end:])
    with pytest.raises(LibraryError, match=r"INVx1_ASAP7_75t_R.lib: lu_table_template alder_delay_7x7_\w+ "
                                           r"differs from .*DHLx1_ASAP7_75t_R.lib"):
        merge(paths, tmp_path / "merged.lib", "alder_seq_R_tt_0p60v_25c")
    assert not (tmp_path / "merged.lib").exists()


@pytest.mark.parametrize("statement", ["default_max_transition : 320;", "slew_derate_from_library : 1;"])
def test_merge_refuses_header_timing_that_differs(tmp_path, statement):
    paths = arc_libraries(tmp_path)
    text = paths[0].read_text()
    assert text.count(statement) == 1
    paths[0].write_text(text.replace(statement, statement.replace(" : ", " : 0.")))
    name = statement.split()[0]
    with pytest.raises(LibraryError, match=f"DHLx1_ASAP7_75t_R.lib: {name} differs from .*DFFHQNx2"):
        merge(paths, tmp_path / "merged.lib", "alder_seq_R_tt_0p60v_25c")


# TOOLS WITH TIMING

def run_sta(script):
    run = subprocess.run([tool("sta"), "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    return output


def test_opensta_reads_libraries_with_timing_without_warning(tmp_path):
    paths = arc_libraries(tmp_path)
    merged = merge(paths, tmp_path / "merged.lib", "alder_seq_R_tt_0p60v_25c")
    for path in paths + [merged]:
        script = tmp_path / "read.tcl"
        script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
        assert f"cells {3 if path == merged else 1}" in run_sta(script)
        run = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {path}"], capture_output=True,
                             text=True, timeout=120)
        output = run.stdout + run.stderr
        assert run.returncode == 0 and "ERROR" not in output and "Warning" not in output, output


def test_opensta_reads_the_tables_as_we_interpolate_them(tmp_path):
    # slew on index_1 and load on index_2, off the grid in both
    from alder import timing
    cell = "INVx1_ASAP7_75t_R"
    path = write_arcs(tmp_path / "inv.lib", cell=cell)
    (tmp_path / "top.v").write_text(f"module top (a, y);\n  input a;\n  output y;\n"
                                    f"  {cell} u0 (.A(a), .Y(y));\nendmodule\n")
    script = tmp_path / "dcalc.tcl"
    script.write_text(f"read_liberty {path}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
                      "set_input_transition 30 [get_ports a]\nset_load 8 [get_ports y]\n"
                      "report_dcalc -from u0/A -to u0/Y -digits 4\n")
    output = run_sta(script)
    arc = arcs_case(cell)["arcs"][0]
    values = [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("Table value")]
    # falling output first (A rises), then rising; delay then slew of each
    expected = [timing.interpolate(arc["index_1"], arc["index_2"], arc["tables"][name], [(30.0, 8.0)])[0]
                for name in ("cell_fall", "fall_transition", "cell_rise", "rise_transition")]
    assert len(values) == 4, output
    assert values == pytest.approx(expected, rel=1e-4)
    # the transposed reading would be far off
    transposed = timing.interpolate(arc["index_1"], arc["index_2"], arc["tables"]["cell_fall"], [(8.0, 30.0)])
    assert abs(transposed[0] - values[0]) > 0.05 * values[0]
