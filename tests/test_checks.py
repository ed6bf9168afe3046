import copy
import json
import re
from pathlib import Path

import pytest

from alder import checks
from alder.measure import leakage
from alder.checks import ResultError, convention, coverage, extremes, readback
from alder.liberty import LibraryError, merge, write_cell_library

ROOT = Path(__file__).parent / "cases"
CASES = ROOT / "checks"
RESULTS = ROOT / "liberty"
UNITS = {"time_unit": "1ps", "capacitive_load_unit": (1, "ff"), "leakage_power_unit": "1pW",
         "voltage_unit": "1V", "current_unit": "1mA", "pulling_resistance_unit": "1kohm"}
CORNER = {"name": "tt_0p60v_25c", "process": "tt", "vdd": 0.6, "temp": 25}
DFF = "DFFHQNx2_ASAP7_75t_R"
LATCH = "DHLx1_ASAP7_75t_R"
INV = "INVx1_ASAP7_75t_R"


def result(cell=DFF):
    return json.loads((RESULTS / f"{cell}.json").read_text())


def library(path, measured, cell=DFF, units=UNITS, choice="average"):
    capacitance = json.loads((RESULTS / f"{cell}.cap.json").read_text())
    return write_cell_library(path, measured, capacitance, units, choice, CORNER, 0.3)


# A characterisation run of DFFHQNx2_R at tt_0p70v_25c. The transient and
# its .op differ past the printed precision in seven of its eight states.
REAL = CASES / "DFFHQNx2_R_tt_0p70v_25c.json"
REAL_CAPACITANCE = CASES / "DFFHQNx2_R_tt_0p70v_25c.cap.json"
REAL_CORNER = {"name": "tt_0p70v_25c", "process": "tt", "vdd": 0.7, "temp": 25}


def real_result():
    return json.loads(REAL.read_text())


def real_library(path, measured, units=UNITS):
    capacitance = json.loads(REAL_CAPACITANCE.read_text())
    return write_cell_library(path, measured, capacitance, units, "average", REAL_CORNER, 0.3)


def written_as(value):
    """The real result with each state's leakage_pw taken from value(state)."""
    measured = real_result()
    for entry in measured["states"]:
        entry["leakage_pw"] = value(entry)
    return measured


def set_state_value(path, when, text):
    library_text = Path(path).read_text()
    pattern = rf'(when : "{re.escape(when)}";\n *value : )[^;]+;'
    library_text, count = re.subn(pattern, rf"\g<1>{text};", library_text)
    assert count == 1
    Path(path).write_text(library_text)


def set_cell_leakage(path, value):
    text = Path(path).read_text()
    text, count = re.subn(r"cell_leakage_power : [^;]+;", f"cell_leakage_power : {value!r};", text)
    assert count == 1
    Path(path).write_text(text)


# READBACK

def test_readback_passes_on_written_library(tmp_path):
    path = library(tmp_path / "dff.lib", result())
    assert readback(path, [result()], UNITS) == []


def test_readback_passes_on_real_case(tmp_path):
    path = real_library(tmp_path / "dff.lib", real_result())
    assert readback(path, [REAL], UNITS) == []
    units = dict(UNITS, leakage_power_unit="1nW")
    path = real_library(tmp_path / "nw.lib", real_result(), units=units)
    assert readback(path, [REAL], units) == []


def _printed_differ(first, second):
    return f"{first:.6g}" != f"{second:.6g}"


def test_readback_op_value_written_instead_of_transient_fails(tmp_path):
    states = real_result()["states"]
    # inside the acceptance bound of 5% or 0.5 pW, past the printed precision
    assert all(abs(s["op_pw"] - s["leakage_pw"]) < 0.05 * s["leakage_pw"] for s in states)
    differing = [s["key"] for s in states if _printed_differ(s["op_pw"], s["leakage_pw"])]
    assert len(differing) == 7 and "CLK=0 D=1 QN=1" not in differing
    path = real_library(tmp_path / "op.lib", written_as(lambda entry: entry["op_pw"]))
    failures = readback(path, [REAL], UNITS)
    assert len(failures) == 7
    assert [key for key in differing if any(key in failure for failure in failures)] == differing


def test_readback_input_power_added_fails(tmp_path):
    states = real_result()["states"]
    fed = [s["key"] for s in states if _printed_differ(s["leakage_pw"] + s["input_pw"], s["leakage_pw"])]
    # the two states with CLK and D low draw no input power
    assert len(fed) == 6
    path = real_library(tmp_path / "input.lib", written_as(lambda entry: entry["leakage_pw"] + entry["input_pw"]))
    failures = readback(path, [REAL], UNITS)
    assert len(failures) == 6
    assert [key for key in fed if any(key in failure for failure in failures)] == fed


@pytest.mark.parametrize("text, failures", [("228.955", 0), ("228.95453", 0), ("228.956", 1), ("228.954", 1)])
def test_readback_holds_to_the_sixth_digit(tmp_path, text, failures):
    # CLK=0 D=0 QN=0 measured 228.95453 pW, printed 228.955
    path = real_library(tmp_path / "dff.lib", real_result())
    set_state_value(path, "!CLK & !D & !QN", text)
    found = readback(path, [REAL], UNITS)
    assert len(found) == failures
    assert all("CLK=0 D=0 QN=0 reads" in failure for failure in found)


def test_readback_sixth_digit_in_nanowatt(tmp_path):
    units = dict(UNITS, leakage_power_unit="1nW")
    path = real_library(tmp_path / "nw.lib", real_result(), units=units)
    set_state_value(path, "!CLK & !D & !QN", "0.228954")
    (failure,) = readback(path, [REAL], units)
    assert "CLK=0 D=0 QN=0 reads 228.954 pW, measured 228.955 pW" in failure


def test_readback_nanowatt_library_against_picowatt_header(tmp_path):
    path = library(tmp_path / "nw.lib", result(), units=dict(UNITS, leakage_power_unit="1nW"))
    failures = readback(path, [result()], UNITS)
    assert any("leakage_power_unit" in failure for failure in failures)
    assert sum("reads" in failure for failure in failures) == 8


def test_readback_group_for_unmeasured_state(tmp_path):
    path = library(tmp_path / "dff.lib", result())
    measured = copy.deepcopy(result())
    dropped = measured["states"].pop(3)
    failures = readback(path, [measured], UNITS)
    assert len(failures) == 1 and "names no measured state" in failures[0]
    assert dropped["when"] in failures[0]


def test_readback_measured_state_without_group(tmp_path):
    path = library(tmp_path / "dff.lib", result())
    text = path.read_text()
    text = re.sub(r'  leakage_power \(\) \{\n      when : "CLK & D & QN";\n[^}]*\}\n', "", text)
    path.write_text(text)
    failures = readback(path, [result()], UNITS)
    assert failures == [f"{DFF}: CLK=1 D=1 QN=1 measured ok but no leakage_power group"]


def test_readback_cell_missing_from_library(tmp_path):
    path = library(tmp_path / "dff.lib", result())
    failures = readback(path, [result(), result(INV)], UNITS)
    assert len(failures) == 2 and all(INV in failure for failure in failures)


def test_readback_missing_or_garbled_library_raises(tmp_path):
    with pytest.raises(LibraryError):
        readback(tmp_path / "absent.lib", [result()], UNITS)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) {\n  cell (y) {\n    area : ;\n")
    with pytest.raises(LibraryError):
        readback(garbled, [result()], UNITS)


def test_readback_garbled_result_raises(tmp_path):
    path = library(tmp_path / "dff.lib", result())
    with pytest.raises(ResultError):
        readback(path, [CASES / "not_json.json"], UNITS)


# POWER PINS OF THE LEAKAGE GROUPS

def with_vss_twins(path):
    """Each VDD group followed by its VSS twin of value 0, as the kit writes them."""
    text = Path(path).read_text()
    pattern = r'(  leakage_power \(\) \{\n      when : ("[^"]*");\n[^}]*\}\n)'
    twin = r'\1    leakage_power () {\n      when : \2;\n      value : 0;\n      related_pg_pin : VSS;\n    }\n'
    text, count = re.subn(pattern, twin, text)
    assert count == 8
    Path(path).write_text(text)
    return path


def every_check(path):
    return {"readback": readback(path, [result()], UNITS), "convention": convention(path, UNITS, "average"),
            "coverage": coverage(path)}


def test_vss_twins_of_value_zero_pass(tmp_path):
    path = with_vss_twins(library(tmp_path / "dff.lib", result()))
    assert Path(path).read_text().count("related_pg_pin : VSS;") == 8
    assert every_check(path) == {"readback": [], "convention": [], "coverage": []}


def test_writer_emits_no_vss_group_and_good_case_passes(tmp_path):
    path = library(tmp_path / "dff.lib", result())
    assert "related_pg_pin : VSS" not in path.read_text()
    assert "related_pg_pin : VSS" not in (CASES / "DFFHQNx2_good.lib").read_text()
    assert coverage(CASES / "DFFHQNx2_good.lib") == []
    assert convention(CASES / "DFFHQNx2_good.lib", UNITS, "average") == []


@pytest.mark.parametrize("change, named", [
    (("CLK & D & QN\";\n      value : 226.375;\n      related_pg_pin : VDD;",
      "CLK & D & QN\";\n      value : 226.375;\n      related_pg_pin : VDDD;"), "related_pg_pin VDDD"),
    (('when : "CLK & D & QN";\n      value : 0;\n      related_pg_pin : VSS;',
      'when : "CLK & D & QN";\n      value : 3.5;\n      related_pg_pin : VSS;'), "on VSS holds 3.5"),
    (('when : "CLK & D & QN";\n      value : 0;\n      related_pg_pin : VSS;',
      'when : "CLK & D & QN";\n      related_pg_pin : VSS;'), "value []"),
], ids=["misspelt", "vss_not_zero", "vss_without_value"])
def test_group_off_vdd_fails_every_check(tmp_path, change, named):
    path = with_vss_twins(library(tmp_path / "dff.lib", result()))
    text = path.read_text()
    assert text.count(change[0]) == 1
    path.write_text(text.replace(change[0], change[1]))
    for check, failures in every_check(path).items():
        assert any(named in failure and DFF in failure for failure in failures), (check, failures)


# CONVENTION

def test_convention_passes_on_written_library(tmp_path):
    assert convention(library(tmp_path / "a.lib", result()), UNITS, "average") == []
    assert convention(library(tmp_path / "w.lib", result(), choice="worst"), UNITS, "worst") == []


def test_convention_one_thousandth(tmp_path):
    values = [entry["leakage_pw"] for entry in result()["states"]]
    mean = sum(values) / len(values)
    path = library(tmp_path / "dff.lib", result())
    set_cell_leakage(path, mean * 1.0009)
    assert convention(path, UNITS, "average") == []
    set_cell_leakage(path, mean * 1.0011)
    assert len(convention(path, UNITS, "average")) == 1
    set_cell_leakage(path, mean * 0.9989)
    assert len(convention(path, UNITS, "average")) == 1


def test_convention_chosen_wrongly(tmp_path):
    worst = library(tmp_path / "worst.lib", result(), choice="worst")
    assert len(convention(worst, UNITS, "average")) == 1
    average = library(tmp_path / "average.lib", result())
    assert len(convention(average, UNITS, "worst")) == 1
    least = min(entry["leakage_pw"] for entry in result()["states"])
    set_cell_leakage(average, least)
    assert len(convention(average, UNITS, "average")) == 1
    assert len(convention(average, UNITS, "worst")) == 1


def test_convention_missing_cell_leakage_fails(tmp_path):
    path = library(tmp_path / "dff.lib", result())
    path.write_text(re.sub(r" *cell_leakage_power : [^;]+;\n", "", path.read_text()))
    failures = convention(path, UNITS, "average")
    assert len(failures) == 1 and "cell_leakage_power missing" in failures[0]


def test_convention_missing_library_raises(tmp_path):
    with pytest.raises(LibraryError):
        convention(tmp_path / "absent.lib", UNITS, "average")


# COVERAGE

def test_coverage_passes_on_good_libraries(tmp_path):
    assert coverage(CASES / "DFFHQNx2_good.lib") == []
    paths = [library(tmp_path / f"{cell}.lib", result(cell), cell=cell) for cell in (DFF, LATCH, INV)]
    merged = merge(paths, tmp_path / "merged.lib", "alder_seq_R_tt_0p60v_25c")
    assert coverage(merged) == []


def test_coverage_qn_inverted():
    failures = coverage(CASES / "DFFHQNx2_qn_inverted.lib")
    assert len(failures) == 2
    assert any("CLK=0 D=0 QN=0 has no group" in failure for failure in failures)
    assert any("CLK=0 D=0 QN=1 matched by 2 groups" in failure for failure in failures)


def test_coverage_missing_group():
    failures = coverage(CASES / "DFFHQNx2_missing_group.lib")
    assert failures == [f"{DFF}: reachable state CLK=1 D=1 QN=1 has no group"]


def test_coverage_follows_cell_table_not_result(tmp_path):
    # a latch with CLK high and Q unlike D is not a state it can hold
    path = library(tmp_path / "dhl.lib", result(LATCH), cell=LATCH)
    text = path.read_text().replace('when : "CLK & D & Q";', 'when : "CLK & D & !Q";')
    path.write_text(text)
    failures = coverage(path)
    assert len(failures) == 2
    assert any("CLK=1 D=1 Q=1 has no group" in failure for failure in failures)
    assert any("matches no reachable state" in failure for failure in failures)


def test_coverage_overlapping_partial_term(tmp_path):
    path = library(tmp_path / "dff.lib", result())
    path.write_text(path.read_text().replace('when : "CLK & D & QN";', 'when : "CLK & D";'))
    assert coverage(path) == [f"{DFF}: CLK=1 D=1 QN=0 matched by 2 groups (CLK & D & !QN; CLK & D)"]


def test_coverage_unparsed_when_fails(tmp_path):
    path = library(tmp_path / "inv.lib", result(INV), cell=INV)
    path.write_text(path.read_text().replace('when : "A";', 'when : "!A | A";'))
    failures = coverage(path)
    assert len(failures) == 2
    assert any("not a product of pins" in failure for failure in failures)


def test_coverage_garbled_library_raises(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) {\n")
    with pytest.raises(LibraryError):
        coverage(garbled)


# EXTREMES

def inverter(first, second):
    measured = copy.deepcopy(result(INV))
    measured["states"][0]["leakage_pw"] = first
    measured["states"][1]["leakage_pw"] = second
    return measured


def test_extremes_both_orders():
    (row,) = extremes([inverter(10.0, 30.0)])
    assert (row["worst_key"], row["worst_pw"], row["least_key"], row["least_pw"]) == \
        ("A=1", 30.0, "A=0", 10.0)
    assert row["ratio"] == pytest.approx(3.0)
    (row,) = extremes([inverter(30.0, 10.0)])
    assert (row["worst_key"], row["least_key"]) == ("A=0", "A=1")


def test_extremes_dff_case():
    (row,) = extremes([RESULTS / f"{DFF}.json"])
    values = {entry["key"]: entry["leakage_pw"] for entry in result()["states"]}
    assert row["worst_pw"] == max(values.values()) == values[row["worst_key"]]
    assert row["least_pw"] == min(values.values()) == values[row["least_key"]]


def test_extremes_tie_takes_first_table_state():
    (row,) = extremes([inverter(20.0, 20.0)])
    assert row["worst_key"] == row["least_key"] == "A=0"


def test_extremes_leaves_out_states_not_ok():
    measured = inverter(10.0, 30.0)
    measured["states"][1].update(status="failed", leakage_pw=None)
    (row,) = extremes([measured])
    assert row["worst_key"] == row["least_key"] == "A=0" and row["states"] == 1


def test_extremes_missing_file_raises(tmp_path):
    with pytest.raises(ResultError):
        extremes([tmp_path / "absent.json"])


@pytest.mark.parametrize("name", ["not_json.json", "missing_states.json", "text_leakage.json",
                                  "null_leakage.json"])
def test_extremes_garbled_file_raises(name):
    with pytest.raises(ResultError):
        extremes([CASES / name])


def test_extremes_unreachable_state_raises():
    measured = copy.deepcopy(result(LATCH))
    measured["states"][-1]["levels"]["Q"] = 0
    with pytest.raises(ResultError, match="not a state DHLx1 can hold"):
        extremes([measured])


def test_extremes_report(tmp_path):
    rows = extremes([inverter(10.0, 30.0), RESULTS / f"{DFF}.json"])
    path = checks.write_extremes_report(rows, tmp_path / "extremes.md")
    lines = path.read_text().splitlines()
    table = [line for line in lines if line.startswith("| ")]
    assert len(table) == 3
    assert "`A=1`" in table[2] and "| 3 |" in table[2]


# COMMAND LINE

def test_main_success_and_failure(tmp_path, capsys):
    paths = [library(tmp_path / f"{cell}.lib", result(cell), cell=cell) for cell in (DFF, LATCH, INV)]
    merged = merge(paths, tmp_path / "alder_seq_R_tt_0p60v_25c.lib", "alder_seq_R_tt_0p60v_25c")
    arguments = ["--lib", str(merged), "--leakage-unit", "1pW"]
    assert checks.main(["readback", *arguments, str(RESULTS)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "readback: 3 cells, 0 failures"
    assert checks.main(["convention", *arguments, "--convention", "average"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "convention: 3 cells, 0 failures"
    assert checks.main(["coverage", "--lib", str(merged)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "coverage: 3 cells, 0 failures"
    assert checks.main(["extremes", "--report", str(tmp_path / "x.md"), str(RESULTS)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "extremes: 3 cells, 0 failures"
    assert checks.main(["convention", *arguments, "--convention", "worst"]) == 1
    assert len(capsys.readouterr().out.splitlines()) == 4
    assert checks.main(["coverage", "--lib", str(CASES / "DFFHQNx2_qn_inverted.lib")]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "coverage: 1 cells, 2 failures"


def test_main_cannot_run(tmp_path, capsys):
    assert checks.main(["coverage", "--lib", str(tmp_path / "absent.lib")]) != 0
    assert checks.main(["extremes", str(CASES / "text_leakage.json")]) != 0
    assert checks.main(["extremes", str(tmp_path)]) != 0
    output = capsys.readouterr().out
    assert output.count("cannot run") == 3 and "0 failures" not in output


def test_convention_does_not_share_the_writer_arithmetic(tmp_path, monkeypatch):
    """A writer that takes the least state must not agree with the check through shared code."""
    from alder import liberty
    monkeypatch.setattr(liberty, "cell_leakage", lambda values, choice: min(values))
    path = library(tmp_path / "least.lib", result())
    failures = convention(path, UNITS, "average")
    assert len(failures) == 1 and DFF in failures[0]


def test_readback_does_not_share_the_writer_unit_parser(tmp_path, monkeypatch):
    """A writer whose unit helper is off by 1000 must not agree with the read-back."""
    from alder import liberty
    monkeypatch.setattr(liberty, "leakage_unit_pw", lambda units: 1000.0)
    path = library(tmp_path / "scaled.lib", result())
    failures = readback(path, [result()], UNITS)
    assert len(failures) == 8


def test_leakage_unit_garbled_fails():
    for text in ("1pJ", "pW", "1 kW", ""):
        with pytest.raises(ValueError):
            checks.leakage_unit_pw({"leakage_power_unit": text})
    assert checks.leakage_unit_pw({"leakage_power_unit": "1nW"}) == 1000.0


# PIN CAPACITANCE

def capacitance_result(cell=DFF):
    return json.loads((RESULTS / f"{cell}.cap.json").read_text())


def set_pin_attribute(path, pin, attribute, value):
    text = Path(path).read_text()
    start = text.index(f"pin ({pin})")
    end = text.index("}", start)
    block, count = re.subn(rf"\b{attribute} : [^;]+;", f"{attribute} : {value!r};", text[start:end])
    assert count == 1
    Path(path).write_text(text[:start] + block + text[end:])


def test_capacitance_passes_on_written_library(tmp_path):
    path = library(tmp_path / "dff.lib", result())
    assert checks.capacitance(path, [capacitance_result()]) == []


def test_capacitance_clock_high_value_alone_for_d_is_caught(tmp_path):
    # what a deck that held CLK high would have written: the CLK-high states' largest values
    path = library(tmp_path / "dff.lib", result())
    set_pin_attribute(path, "D", "rise_capacitance", 0.441)
    set_pin_attribute(path, "D", "fall_capacitance", 0.442)
    set_pin_attribute(path, "D", "capacitance", 0.442)
    failures = checks.capacitance(path, [capacitance_result()])
    assert len(failures) == 3
    assert all("pin D" in failure for failure in failures)
    assert "CLK=0 D=0 QN=1" in failures[0] and "0.553" in failures[0]


def test_capacitance_mean_of_rise_and_fall_is_caught(tmp_path):
    path = library(tmp_path / "dff.lib", result())
    set_pin_attribute(path, "D", "capacitance", 0.5525)
    (failure,) = checks.capacitance(path, [capacitance_result()])
    assert "pin D capacitance" in failure


@pytest.mark.parametrize("factor, failures", [(1 + 0.9e-5, 0), (1 - 0.9e-5, 0), (1 + 1.1e-5, 1), (1 - 1.1e-5, 1)])
def test_capacitance_just_past_the_rounding_bound(tmp_path, factor, failures):
    path = library(tmp_path / "dff.lib", result())
    set_pin_attribute(path, "CLK", "fall_capacitance", 0.469 * factor)
    assert len(checks.capacitance(path, [capacitance_result()])) == failures


def swapped(measured, pin, first, second):
    """The same result with the values of two states exchanged."""
    states = {state["key"]: state for state in measured["pins"][pin]["states"]}
    states[first]["value_ff"], states[second]["value_ff"] = states[second]["value_ff"], states[first]["value_ff"]
    return measured


@pytest.mark.parametrize("order", ["table", "reversed"])
def test_capacitance_largest_in_both_orders(tmp_path, order):
    # rising values of pin D: 0.548 first in the table, 0.553 second, then 0.441 and 0.440
    measured = capacitance_result()
    if order == "reversed":
        measured["pins"]["D"]["states"].reverse()
    path = library(tmp_path / "dff.lib", result())
    assert checks.capacitance(path, [measured]) == []
    for smaller in (0.548, 0.441):
        set_pin_attribute(path, "D", "rise_capacitance", smaller)
        (failure,) = checks.capacitance(path, [measured])
        assert "CLK=0 D=0 QN=1" in failure and "0.553" in failure


def test_capacitance_larger_of_rise_and_fall_in_both_orders(tmp_path):
    measured = capacitance_result()
    path = library(tmp_path / "rise.lib", result())
    assert checks.capacitance(path, [measured]) == []
    falling = swapped(capacitance_result(), "D", "CLK=0 D=0 QN=1", "CLK=0 D=1 QN=0")
    falling = swapped(falling, "D", "CLK=0 D=0 QN=1", "CLK=0 D=1 QN=1")
    written = tmp_path / "fall.lib"
    write_cell_library(written, result(), falling, UNITS, "average", CORNER, 0.3)
    assert checks.capacitance(written, [falling]) == []
    assert checks.capacitance(written, [measured])


def test_capacitance_state_without_value_fails(tmp_path):
    path = library(tmp_path / "dff.lib", result())
    measured = capacitance_result()
    measured["pins"]["D"]["states"][1].update(status="failed", value_ff=None)
    (failure,) = checks.capacitance(path, [measured])
    assert "lacks a value in CLK=0 D=0 QN=1" in failure
    del measured["pins"]["D"]
    (failure,) = checks.capacitance(path, [measured])
    assert "pin D has no measured states" in failure


def test_capacitance_picofarad_library(tmp_path):
    path = library(tmp_path / "pf.lib", result(), units=dict(UNITS, capacitive_load_unit=(1, "pf")))
    assert checks.capacitance(path, [capacitance_result()]) == []
    text = path.read_text().replace("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)")
    path.write_text(text)
    assert len(checks.capacitance(path, [capacitance_result()])) == 6


def test_capacitance_garbled_unit_or_value_fails(tmp_path):
    path = library(tmp_path / "dff.lib", result())
    good = path.read_text()
    path.write_text(good.replace("capacitive_load_unit (1,ff)", "capacitive_load_unit (1,farad)"))
    with pytest.raises(ValueError, match="capacitive_load_unit"):
        checks.capacitance(path, [capacitance_result()])
    path.write_text(good)
    set_pin_attribute(path, "D", "rise_capacitance", "x")
    (failure,) = checks.capacitance(path, [capacitance_result()])
    assert "rise_capacitance" in failure


def test_capacitance_cell_without_result_fails(tmp_path):
    path = library(tmp_path / "dff.lib", result())
    (failure,) = checks.capacitance(path, [])
    assert "no capacitance result" in failure


# CLOSURE

def _closure_result(*entries):
    """An inverter result with the closure figures that alder/measure/leakage.py writes.

    Each entry is (key, op_a, error_a): closure_a is op_a less error_a, and an
    error of None is a closure run that failed."""
    states = []
    for key, op_a, error in entries:
        state = {"key": key, "levels": {"A": int(key[-1])}, "when": "A" if key[-1] == "1" else "!A",
                 "status": "ok", "leakage_pw": 35.0, "reason": "", "op_a": op_a,
                 "closure_a": None if error is None else op_a - error,
                 "closure_problem": "closure .op printed no current" if error is None else ""}
        states.append(state)
    bound = leakage.closure_check(states)
    return {"cell": INV, "corner": "tt_0p70v_25c", "closure_bound_a": bound, "states": states}


def _state(result, key):
    (entry,) = [entry for entry in result["states"] if entry["key"] == key]
    return entry


def test_closure_flag_set_true_past_the_bound_is_a_miss():
    # A=1 lies just past 0.1% of A=0, the smaller state, and its flag says it closed
    result = _closure_result(("A=0", -50e-12, 0.01e-12), ("A=1", -53e-12, 0.05001e-12))
    _state(result, "A=1")["closure_ok"] = True
    disagreements = []
    judged, misses = checks.closure([result], disagreements)
    assert judged == 2
    assert [miss["key"] for miss in misses] == ["A=1"]
    assert misses[0]["error_a"] == pytest.approx(0.05001e-12, rel=1e-9)
    assert misses[0]["bound_a"] == pytest.approx(0.05e-12, rel=1e-12)
    assert len(disagreements) == 1 and "A=1: closure_ok True written, ours past the bound" in disagreements[0]
    with pytest.raises(ResultError, match="INVx1_ASAP7_75t_R tt_0p70v_25c A=1: closure_ok True"):
        checks.closure([result])


@pytest.mark.parametrize("factor, missed", [(0.9999, False), (1.0001, True), (-0.9999, False), (-1.0001, True)])
def test_closure_just_inside_and_just_past_the_bound(factor, missed):
    result = _closure_result(("A=0", -50e-12, 0.0), ("A=1", -53e-12, factor * 0.05e-12))
    disagreements = []
    judged, misses = checks.closure([result], disagreements)
    assert judged == 2 and disagreements == []
    assert [miss["key"] for miss in misses] == (["A=1"] if missed else [])


@pytest.mark.parametrize("smaller", ["A=0", "A=1"])
@pytest.mark.parametrize("order", ["table", "reversed"])
def test_closure_bound_is_taken_from_the_smallest_state(smaller, order):
    # 0.06 pA passes 0.1% of the larger state, 80 pA, and misses that of the smaller, 50 pA
    larger = "A=1" if smaller == "A=0" else "A=0"
    result = _closure_result((smaller, -50e-12, 0.0), (larger, -80e-12, 0.06e-12))
    if order == "reversed":
        result["states"].reverse()
    judged, misses = checks.closure([result])
    assert judged == 2 and [miss["key"] for miss in misses] == [larger]
    assert misses[0]["bound_a"] == pytest.approx(0.05e-12, rel=1e-12)


def test_closure_of_the_real_case():
    disagreements = []
    assert checks.closure([REAL], disagreements) == (8, [])
    assert disagreements == []


def test_closure_written_figures_unlike_ours_are_named():
    cases = [("closure_ok", False, "A=1: closure_ok False written, ours inside the bound"),
             ("closure_error_a", 0.03e-12, "A=1: closure_error_a 3e-14 A written, 1e-14 A from op_a and closure_a")]
    for field, value, named in cases:
        result = _closure_result(("A=0", -50e-12, 0.0), ("A=1", -53e-12, 0.01e-12))
        _state(result, "A=1")[field] = value
        disagreements = []
        assert checks.closure([result], disagreements) == (2, [])
        assert len(disagreements) == 1 and named in disagreements[0], disagreements
        with pytest.raises(ResultError, match="A=1"):
            checks.closure([result])
    # a bound taken from the larger state lets A=1 pass, ours does not
    result = _closure_result(("A=0", -50e-12, 0.0), ("A=1", -53e-12, 0.052e-12))
    result["closure_bound_a"] = 0.053e-12
    for entry in result["states"]:
        entry["closure_ok"] = True
    disagreements = []
    judged, misses = checks.closure([result], disagreements)
    assert [miss["key"] for miss in misses] == ["A=1"]
    assert any("closure_bound_a 5.3e-14 A written, 5e-14 A" in line for line in disagreements)
    assert any("A=1: closure_ok True" in line for line in disagreements)
    with pytest.raises(ResultError, match="closure_bound_a"):
        checks.closure([result])


def test_closure_run_that_failed_stays_a_miss():
    result = _closure_result(("A=0", -50e-12, 0.0), ("A=1", -53e-12, None))
    judged, misses = checks.closure([result])
    assert judged == 2 and [miss["key"] for miss in misses] == ["A=1"]
    assert misses[0]["error_a"] is None and "printed no current" in misses[0]["problem"]
    _state(result, "A=1")["closure_ok"] = True
    disagreements = []
    judged, misses = checks.closure([result], disagreements)
    assert [miss["key"] for miss in misses] == ["A=1"]
    assert len(disagreements) == 1 and "A=1: closure_ok True written, ours no closure value" in disagreements[0]


def test_closure_skips_a_state_that_is_not_ok():
    result = _closure_result(("A=0", -50e-12, 0.0), ("A=1", -53e-12, 0.01e-12))
    _state(result, "A=1").update(status="failed", leakage_pw=None, op_a=None, closure_a=None)
    assert checks.closure([result]) == (1, [])


@pytest.mark.parametrize("change", [
    {"op_a": None}, {"op_a": "garbled"}, {"closure_a": "garbled"}, {"closure_a": None, "closure_problem": ""},
    {"closure_a": None, "closure_problem": None}, {"closure_problem": "closure .op printed no current"},
    {"closure_ok": None}, {"closure_ok": "true"}, {"closure_error_a": "garbled"}, {"closure_error_a": None},
])
def test_closure_missing_or_garbled_figures_fail(change):
    result = _closure_result(("A=0", -50e-12, 0.0), ("A=1", -53e-12, 0.01e-12))
    _state(result, "A=1").update(change)
    with pytest.raises(ResultError, match="closure"):
        checks.closure([result])


def test_closure_missing_or_garbled_bound_fails(tmp_path):
    for bound in (None, "garbled"):
        result = _closure_result(("A=0", -50e-12, 0.0))
        result["closure_bound_a"] = bound
        with pytest.raises(ResultError, match="closure_bound_a"):
            checks.closure([result])
    result = _closure_result(("A=0", -50e-12, 0.0))
    del result["closure_bound_a"]
    with pytest.raises(ResultError, match="closure_bound_a"):
        checks.closure([result])
    with pytest.raises(ResultError):
        checks.closure([tmp_path / "absent.json"])
    with pytest.raises(ResultError):
        checks.closure([CASES / "not_json.json"])


def test_closure_report_names_each_miss(tmp_path):
    judged, misses = checks.closure([_closure_result(("A=0", -50e-12, 0.0), ("A=1", -53e-12, 0.06e-12))])
    text = checks.write_closure_report(judged, misses, tmp_path / "closure.md", "make", "commit test").read_text()
    assert "| INVx1_ASAP7_75t_R | tt_0p70v_25c | `A=1` | -53 | +0.06 | 0.05 | 0.113% |" in text
    assert "2 states judged, 1 past the bound." in text


def test_closure_figure_needs_its_row_exactly_when_a_state_misses(tmp_path, monkeypatch):
    from types import SimpleNamespace
    from alder import cli
    from alder.corners import load_corners
    corner = [c for c in load_corners(Path(__file__).parent.parent / "signoff/alder.limits.toml")
              if c.name == "tt_0p70v_25c"]
    monkeypatch.chdir(tmp_path)
    results = tmp_path / "results" / "tt_0p70v_25c"
    results.mkdir(parents=True)
    args = SimpleNamespace(config="signoff/alder.toml", results=str(tmp_path / "results"), made_by="make",
                           reports=str(tmp_path / "build"))
    pending = tmp_path / "pending"
    monkeypatch.setattr(cli, "PENDING", str(pending))
    for ok, row, failing in ((True, False, False), (False, False, True), (False, True, False), (True, True, True)):
        result = _closure_result(("A=0", -50e-12, 0.01e-12), ("A=1", -53e-12, 0.01e-12 if ok else 0.06e-12))
        (results / "INVx1_ASAP7_75t_R.json").write_text(json.dumps(result))
        pending.write_text("# rows\n" + ("closure:alder  2 states past the bound\n" if row else ""))
        found = cli.closure_figure(args, ["INVx1_ASAP7_75t_R"], corner)
        assert bool(found) == failing, (ok, row, found)
    assert (tmp_path / "reports" / "closure_alder.md").is_file()
    # a written flag unlike ours fails though the row stands
    _state(result, "A=1")["closure_ok"] = False
    (results / "INVx1_ASAP7_75t_R.json").write_text(json.dumps(result))
    found = cli.closure_figure(args, ["INVx1_ASAP7_75t_R"], corner)
    assert any("A=1: closure_ok False written" in line for line in found), found
    # a selection judges no row stale and keeps its report in the build folder
    pending.write_text("closure:alder  2 states past the bound\n")
    result = _closure_result(("A=0", -50e-12, 0.01e-12), ("A=1", -53e-12, 0.01e-12))
    (results / "INVx1_ASAP7_75t_R.json").write_text(json.dumps(result))
    assert cli.closure_figure(args, ["INVx1_ASAP7_75t_R"], corner, whole=False) == []
    assert (tmp_path / "build" / "closure_alder_selection.md").is_file()


def test_closure_report_gives_the_reason_of_a_failed_run(tmp_path):
    result = _closure_result(("A=0", -50e-12, 0.0), ("A=1", -53e-12, None))
    _, misses = checks.closure([result])
    text = checks.write_closure_report(2, misses, tmp_path / "closure.md", "make", "commit test").read_text()
    assert "| `A=1` | -53 | no value: closure .op printed no current | 0.05 | none |" in text


# UNSEEN POINTS
# The made-up arcs results of the Liberty cases: 7x7 tables whose corners all
# differ, five unseen points a table, DHLx1's D to Q arc missed

THRESHOLDS = {"input_rise": 50.0, "input_fall": 50.0, "output_rise": 50.0, "output_fall": 50.0,
              "slew_lower_rise": 10.0, "slew_upper_rise": 90.0, "slew_lower_fall": 10.0, "slew_upper_fall": 90.0,
              "slew_derate": 1.0}


def arcs_result(cell=DFF):
    return json.loads((RESULTS / f"{cell}.arcs.json").read_text())


def timed_library(path, cell=DFF, arcs=None, units=UNITS, writer=write_cell_library):
    capacitance = json.loads((RESULTS / f"{cell}.cap.json").read_text())
    return writer(path, result(cell), capacitance, units, "average", CORNER, 0.3, thresholds=THRESHOLDS,
                  arcs=arcs or arcs_result(cell))


def arc_of(arcs, related="CLK"):
    (entry,) = [entry for entry in arcs["arcs"] if entry["related"] == related]
    return entry


def test_unseen_passes_on_written_libraries(tmp_path):
    paths = [timed_library(tmp_path / f"{cell}.lib", cell) for cell in (DFF, LATCH, INV)]
    for path, cell in zip(paths, (DFF, LATCH, INV)):
        assert checks.unseen(path, [arcs_result(cell)]) == []
    merged = merge(paths, tmp_path / "merged.lib", "alder_seq_R_tt_0p60v_25c")
    assert checks.unseen(merged, [arcs_result(cell) for cell in (DFF, LATCH, INV)]) == []
    assert checks.unseen(merged, [RESULTS / f"{cell}.arcs.json" for cell in (DFF, LATCH, INV)]) == []


def test_unseen_reads_the_library_units(tmp_path):
    units = dict(UNITS, time_unit="1ns", capacitive_load_unit=(1, "pf"))
    path = timed_library(tmp_path / "inv.lib", INV, units=units)
    assert "0.32" in path.read_text()
    assert checks.unseen(path, [arcs_result(INV)]) == []


def scaled_row(arcs, table, position, factor, related="CLK"):
    """The unseen row's direct value set to the written interpolation divided by factor."""
    from alder import timing
    entry = arc_of(arcs, related)
    row = [row for row in entry["unseen"] if row["table"] == table][position]
    (value,) = timing.interpolate(entry["index_1"], entry["index_2"], entry["tables"][table],
                                  [(row["slew_ps"], row["load_ff"])])
    row["direct_ps"] = value / factor
    return row


@pytest.mark.parametrize("factor, passes", [(1.0495, True), (1.0505, False), (0.9505, True), (0.9495, False)])
def test_unseen_just_inside_and_past_five_percent(tmp_path, factor, passes):
    # the last interval in both axes, far above the 2 ps floor
    path = timed_library(tmp_path / "dff.lib")
    arcs = arcs_result()
    row = scaled_row(arcs, "cell_fall", 1, factor)
    assert row["direct_ps"] > 100
    failures = checks.unseen(path, [arcs])
    if passes:
        assert failures == []
    else:
        (line,) = failures
        assert line.startswith(f"{DFF} CLK-QN cell_fall at tt_0p60v_25c ({row['slew_ps']:g} ps, "
                               f"{row['load_ff']:g} fF): Liberty"), line


@pytest.mark.parametrize("offset, passes", [(1.99, True), (2.01, False), (-1.99, True), (-2.01, False)])
def test_unseen_just_inside_and_past_the_two_picosecond_floor(tmp_path, offset, passes):
    # INVx1's first interval reads about 7 ps, where 5% is far below 2 ps
    path = timed_library(tmp_path / "inv.lib", INV)
    arcs = arcs_result(INV)
    row = scaled_row(arcs, "cell_rise", 0, 1.0, related="A")
    assert row["direct_ps"] < 20
    row["direct_ps"] -= offset
    failures = checks.unseen(path, [arcs])
    assert (failures == []) == passes, failures
    if not passes:
        assert failures[0].startswith(f"{INV} A-Y cell_rise at tt_0p60v_25c")


def test_unseen_edited_table_value_fails(tmp_path):
    path = timed_library(tmp_path / "inv.lib", INV)
    arc = arc_of(arcs_result(INV), "A")
    text = path.read_text()
    # the last row of rise_transition, read at the last and the reverse intervals
    last = ", ".join(liberty_number(value) for value in arc["tables"]["rise_transition"][-1])
    assert text.count(last) == 1
    path.write_text(text.replace(last, ", ".join(liberty_number(value * 1.2)
                                                 for value in arc["tables"]["rise_transition"][-1])))
    failures = checks.unseen(path, [arcs_result(INV)])
    assert failures and all(line.startswith(f"{INV} A-Y rise_transition at tt_0p60v_25c (") for line in failures)


def liberty_number(value):
    from alder.liberty import number
    return number(value)


def test_unseen_ok_arc_not_written_fails(tmp_path):
    path = timed_library(tmp_path / "dhl.lib", LATCH)
    arcs = arcs_result(LATCH)
    arc_of(arcs, "D")["status"] = "ok"
    assert checks.unseen(path, [arcs]) == [f"{LATCH} D-Q: ok at tt_0p60v_25c, but not written"]


def test_unseen_arc_not_ok_but_written_fails(tmp_path):
    path = timed_library(tmp_path / "dff.lib")
    arcs = arcs_result()
    arc_of(arcs).update(status="missed", reason="made up")
    assert checks.unseen(path, [arcs]) == [f"{DFF} CLK-QN: written, but missed at tt_0p60v_25c"]


def test_unseen_written_arc_absent_from_the_result_fails(tmp_path):
    path = timed_library(tmp_path / "inv.lib", INV)
    arcs = arcs_result(INV)
    arcs["arcs"].clear()
    assert checks.unseen(path, [arcs]) == [f"{INV} A-Y: written, but no such arc in the result at tt_0p60v_25c"]


def test_unseen_timing_without_a_result_fails(tmp_path):
    path = timed_library(tmp_path / "inv.lib", INV)
    assert checks.unseen(path, []) == [f"{INV}: timing written, but no arcs result given"]
    plain = library(tmp_path / "dff.lib", result())
    assert checks.unseen(plain, []) == []
    assert checks.unseen(plain, [arcs_result()]) == [f"{DFF} CLK-QN: ok at tt_0p60v_25c, but not written"]


def test_unseen_cell_missing_from_the_library_fails(tmp_path):
    path = timed_library(tmp_path / "inv.lib", INV)
    assert f"{DFF}: not in {path}" in checks.unseen(path, [arcs_result(INV), arcs_result()])


def test_unseen_ok_arc_without_points_fails(tmp_path):
    path = timed_library(tmp_path / "dff.lib")
    arcs = arcs_result()
    arc_of(arcs)["unseen"] = [row for row in arc_of(arcs)["unseen"] if row["table"] != "fall_transition"]
    assert checks.unseen(path, [arcs]) == [f"{DFF} CLK-QN fall_transition at tt_0p60v_25c: no unseen point stored"]


def test_unseen_point_outside_the_table_fails(tmp_path):
    path = timed_library(tmp_path / "dff.lib")
    arcs = arcs_result()
    arc_of(arcs)["unseen"][0]["load_ff"] = 100.0
    (line,) = checks.unseen(path, [arcs])
    assert line.startswith(f"{DFF} CLK-QN cell_rise at tt_0p60v_25c (") and "outside the table" in line


def test_unseen_template_with_swapped_variables_fails(tmp_path):
    path = timed_library(tmp_path / "dff.lib")
    text = path.read_text()
    old = "    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
    assert text.count(old) == 1
    path.write_text(text.replace(old, "    variable_1 : total_output_net_capacitance;\n"
                                      "    variable_2 : input_net_transition;\n"))
    failures = checks.unseen(path, [arcs_result()])
    assert len(failures) == 4 and all("variables ('total_output_net_capacitance'" in line for line in failures)


def test_unseen_timing_type_or_sense_unlike_the_result_fails(tmp_path):
    path = timed_library(tmp_path / "dff.lib")
    path.write_text(path.read_text().replace("timing_type : rising_edge;", "timing_type : falling_edge;"))
    assert checks.unseen(path, [arcs_result()]) == [
        f"{DFF} CLK-QN at tt_0p60v_25c: timing_type falling_edge, measured rising_edge"]


def test_unseen_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(LibraryError):
        checks.unseen(tmp_path / "nokit.lib", [arcs_result()])
    (line,) = checks.unseen_failures(tmp_path / "nokit.lib", [arcs_result()])
    assert line.startswith(f"{DFF} at tt_0p60v_25c: cannot be read back: ")
    path = timed_library(tmp_path / "dff.lib")
    path.write_text(path.read_text().replace("cell_rise (", "cell_rise ((", 1))
    (line,) = checks.unseen_failures(path, [arcs_result()])
    assert "does not parse" in line
    path = timed_library(tmp_path / "dff.lib")
    path.write_text(path.read_text().replace('time_unit : "1ps";', 'time_unit : "1 tick";'))
    (line,) = checks.unseen_failures(path, [arcs_result()])
    assert "time_unit not understood" in line


@pytest.mark.parametrize("change, message", [
    (lambda arcs: arcs.pop("arcs"), "missing arcs"),
    (lambda arcs: arcs.update(cell="nokit"), "not in the cell table"),
    (lambda arcs: arc_of(arcs).update(status="fine"), "status 'fine'"),
    (lambda arcs: arc_of(arcs).update(related="D"), "D-QN rising_edge is not an arc"),
    (lambda arcs: arcs["arcs"].append(copy.deepcopy(arc_of(arcs))), "listed twice"),
    (lambda arcs: arc_of(arcs).pop("unseen"), "no list of unseen points"),
    (lambda arcs: arc_of(arcs)["unseen"][3].pop("direct_ps"), "unseen point .* is garbled"),
    (lambda arcs: arc_of(arcs)["unseen"][3].update(direct_ps=float("nan")), "is garbled"),
    (lambda arcs: arc_of(arcs)["unseen"][3].update(table="cell_power"), "is garbled"),
])
def test_unseen_garbled_result_fails(tmp_path, change, message):
    path = timed_library(tmp_path / "dff.lib")
    arcs = arcs_result()
    change(arcs)
    with pytest.raises(ResultError, match=message):
        checks.unseen(path, [arcs])
    (line,) = checks.unseen_failures(path, [arcs])
    assert "cannot be read back" in line


def test_unseen_missing_or_unreadable_result_file_fails(tmp_path):
    path = timed_library(tmp_path / "dff.lib")
    with pytest.raises(ResultError, match="nokit.arcs.json"):
        checks.load_arcs(tmp_path / "nokit.arcs.json")
    (tmp_path / "bad.arcs.json").write_text('{"cell": ')
    with pytest.raises(ResultError, match="not JSON"):
        checks.unseen(path, [tmp_path / "bad.arcs.json"])


# TRANSPOSED DELAY TABLE FAULT

FAULT = Path(__file__).parent / "faults" / "transposed_delay_table.patch"


def patched_writer(tmp_path):
    import importlib.util
    import shutil
    import subprocess
    copy_root = tmp_path / "copy"
    (copy_root / "alder").mkdir(parents=True)
    shutil.copy(Path(__file__).parent.parent / "alder" / "liberty.py", copy_root / "alder" / "liberty.py")
    run = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy_root, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    spec = importlib.util.spec_from_file_location("patched_liberty", copy_root / "alder" / "liberty.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_fault_patch_says_it_is_a_test_bug():
    first = FAULT.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug")


def test_transposed_delay_table_is_caught_by_unseen(tmp_path):
    patched = patched_writer(tmp_path)
    good = timed_library(tmp_path / "good.lib")
    bad = timed_library(tmp_path / "bad.lib", writer=patched.write_cell_library)
    assert checks.unseen(good, [arcs_result()]) == []
    failures = checks.unseen(bad, [arcs_result()])
    assert failures and all(line.startswith(f"{DFF} CLK-QN cell_rise at tt_0p60v_25c (") for line in failures)
    # index lines unchanged, values transposed
    library_bad = parse_liberty_file(bad)
    library_good = parse_liberty_file(good)
    table_bad, table_good = (cell_rise_of(library) for library in (library_bad, library_good))
    assert table_bad.get_attributes("index_1") == table_good.get_attributes("index_1")
    assert table_bad.get_array("values").tolist() == table_good.get_array("values").T.tolist()
    # other cells are written as before
    inverter = timed_library(tmp_path / "inv.lib", INV, writer=patched.write_cell_library)
    assert checks.unseen(inverter, [arcs_result(INV)]) == []


def parse_liberty_file(path):
    from liberty.parser import parse_liberty
    return parse_liberty(Path(path).read_text())


def cell_rise_of(library):
    (cell,) = library.get_groups("cell")
    (pin,) = [pin for pin in cell.get_groups("pin") if pin.args[0] == "QN"]
    (group,) = pin.get_groups("timing")
    (table,) = group.get_groups("cell_rise")
    return table


def test_fault_is_listed_in_the_ci_configuration():
    import tomllib
    config = tomllib.loads((Path(__file__).parent.parent / "signoff" / "alder.toml").read_text())
    (fault,) = [fault for fault in config["fault"] if fault["name"] == "transposed_delay_table"]
    assert fault == {"name": "transposed_delay_table", "patch": "tests/faults/transposed_delay_table.patch",
                     "build": ".venv/bin/python -m alder lib", "command": ".venv/bin/python -m alder check",
                     "says": "unseen: DFFHQNx2_ASAP7_75t_R"}


# LIBRARY AND CHECK COMMANDS WITH ARCS

def configuration(folder, cells_text, arcs_text):
    """signoff/<name>.toml, its limits and its arcs list under folder."""
    import shutil
    signoff = folder / "signoff"
    signoff.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(__file__).parent.parent / "signoff" / "alder.limits.toml", signoff / "case.limits.toml")
    (signoff / "case.toml").write_text(f'include = "signoff/case.limits.toml"\n[library]\ncells = {cells_text}\n')
    if arcs_text is not None:
        (signoff / "case.arcs.toml").write_text(arcs_text)
    return signoff / "case.toml"


def test_arc_cells_reads_the_list_beside_the_configuration(tmp_path):
    from alder import cli
    config = configuration(tmp_path, f'["{INV}", "{DFF}", "{LATCH}"]', f'cells = ["{INV}", "{DFF}"]\nunseen = "ci"\n')
    assert cli.arc_cells(config) == [INV, DFF]


@pytest.mark.parametrize("arcs_text, message", [
    (None, "case.arcs.toml"),
    ("cells = [\n", "case.arcs.toml"),
    (f'cells = "{INV}"\nunseen = "ci"\n', "cells must be a list"),
    (f'cell = ["{INV}"]\nunseen = "ci"\n', "unknown keys cell"),
    ('cells = ["nokit_ASAP7_75t_R"]\nunseen = "ci"\n', "nokit"),
    ('cells = ["SDFHx1_ASAP7_75t_R"]\nunseen = "ci"\n', "no arcs in the cell table"),
    (f'cells = ["{INV}", "{INV}"]\nunseen = "ci"\n', f"lists {INV} twice"),
    ('cells = ["NAND2xp5_ASAP7_75t_R"]\nunseen = "ci"\n', "cells outside .*case.toml: NAND2xp5_ASAP7_75t_R"),
])
def test_arc_cells_missing_or_garbled_list_fails(tmp_path, arcs_text, message):
    from alder import cli
    config = configuration(tmp_path, f'["{INV}", "{DFF}", "SDFHx1_ASAP7_75t_R"]', arcs_text)
    with pytest.raises(SystemExit, match=message):
        cli.arc_cells(config)


@pytest.fixture
def inverter_build(tmp_path, monkeypatch):
    """A build of INVx1_R alone at tt_0p60v_25c with its arcs, through the lib command."""
    from alder import cli, compare
    from alder.corners import load_corners
    from alder.header import read_header
    corner = [c for c in load_corners(Path(__file__).parent.parent / "signoff/alder_full.limits.toml")
              if c.name == "tt_0p60v_25c"]
    results = tmp_path / "results" / "tt_0p60v_25c"
    results.mkdir(parents=True)
    for suffix in (".json", ".cap.json", ".arcs.json", ".power.json"):
        (results / f"{INV}{suffix}").write_text((RESULTS / f"{INV}{suffix}").read_text())
    header = read_header([ROOT / "header" / "seq_TT_average.lib"])
    monkeypatch.setattr(cli, "sample", lambda config: ([INV], corner))
    monkeypatch.setattr(cli, "arc_cells", lambda config: [INV])
    monkeypatch.setattr(cli, "shipped_header", lambda args=None: header)
    monkeypatch.setattr(cli.cornermod, "check_new_corners", lambda corners, shipped: None)
    passed = compare.Verdict(True, 0.30, 92, "median magnitude 30.00% within 40%")
    monkeypatch.setattr(compare, "gate_misses", lambda *args: ({}, {"R": passed}))
    # closure figures are not part of these cases
    monkeypatch.setattr(cli, "closure_figure", lambda *args, **kw: [])
    args = cli.build_parser().parse_args(["--results", str(tmp_path / "results"), "--lib", str(tmp_path / "lib"),
                                          "--reports", str(tmp_path / "reports"), "lib"])
    return args, results, tmp_path / "lib"


def test_lib_writes_arcs_of_listed_cells_and_check_reads_them_back(inverter_build, capsys):
    from alder import cli, kit as kitmod
    args, results, lib = inverter_build
    assert cli.command_lib(args, kitmod.Kit()) == 0
    for path in (lib / "tt_0p60v_25c" / f"{INV}.lib", lib / "alder_seq_R_tt_0p60v_25c.lib"):
        text = path.read_text()
        assert "timing () {" in text and "default_max_transition : 320;" in text
    assert cli.command_check(args, kitmod.Kit()) == 0, capsys.readouterr().out
    # a table edited after the write fails in both the merged and the cell library
    for path in (lib / "tt_0p60v_25c" / f"{INV}.lib", lib / "alder_seq_R_tt_0p60v_25c.lib"):
        path.write_text(path.read_text().replace("cell_fall (", "cell_rise (").replace(
            "  cell_rise (", "  cell_fall (", 1))
    capsys.readouterr()
    assert cli.command_check(args, kitmod.Kit()) == 1
    lines = [line for line in capsys.readouterr().out.splitlines() if "unseen:" in line]
    for library in ("alder_seq_R_tt_0p60v_25c.lib", f"{INV}.lib"):
        assert any(line.startswith(f"check: {library}: unseen: {INV} A-Y cell_") for line in lines), lines
    assert all(f": unseen: {INV} A-Y cell_" in line for line in lines)


def test_lib_and_check_fail_on_a_missing_arcs_result(inverter_build, capsys):
    from alder import cli, kit as kitmod
    args, results, lib = inverter_build
    assert cli.command_lib(args, kitmod.Kit()) == 0
    (results / f"{INV}.arcs.json").unlink()
    capsys.readouterr()
    assert cli.command_check(args, kitmod.Kit()) == 1
    assert f"check: unseen: {INV} at tt_0p60v_25c: no arcs result: " in capsys.readouterr().out
    with pytest.raises(ResultError, match=f"{INV} carries timing arcs .* cannot be read"):
        cli.command_lib(args, kitmod.Kit())


def test_lib_and_check_fail_on_a_missing_pin_power_result(inverter_build, capsys):
    from alder import cli, kit as kitmod
    args, results, lib = inverter_build
    assert cli.command_lib(args, kitmod.Kit()) == 0
    (results / f"{INV}.power.json").unlink()
    capsys.readouterr()
    assert cli.command_check(args, kitmod.Kit()) == 1
    assert f"check: power: {INV} at tt_0p60v_25c: no pin power result: " in capsys.readouterr().out
    with pytest.raises(ResultError, match=f"{INV} carries timing arcs .* pin power result cannot be read"):
        cli.command_lib(args, kitmod.Kit())


def test_check_fails_on_an_arcs_result_of_another_corner(inverter_build, capsys):
    from alder import cli, kit as kitmod
    args, results, lib = inverter_build
    assert cli.command_lib(args, kitmod.Kit()) == 0
    path = results / f"{INV}.arcs.json"
    path.write_text(path.read_text().replace('"corner": "tt_0p60v_25c"', '"corner": "tt_0p70v_25c"'))
    capsys.readouterr()
    assert cli.command_check(args, kitmod.Kit()) == 1
    assert f"check: unseen: {INV} at tt_0p60v_25c: arcs result holds {INV} at tt_0p70v_25c" in capsys.readouterr().out
