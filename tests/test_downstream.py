import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from alder import cells
from alder import downstream as ds

ROOT = Path(__file__).resolve().parent.parent
LIBERTY_CASES = ROOT / "tests" / "cases" / "liberty"
CASES = ROOT / "tests" / "cases" / "downstream"
# the committed R library at tt_0p70v_25c: every combinational class that abc needs
COMMITTED = ROOT / "lib" / "alder_seq_R_tt_0p70v_25c.lib"
DFF = "DFFHQNx2_ASAP7_75t_R"
INV = "INVx1_ASAP7_75t_R"


@pytest.fixture(scope="module")
def shift16(tmp_path_factory):
    folder = tmp_path_factory.mktemp("shift16")
    return ds.map_design(ds.DESIGNS["shift16"], COMMITTED, folder), folder


def report(instances, internal=0.0, switching=0.0, activities=None):
    """PowerReport of instance leakage in pW."""
    rows = {name: {"internal": 0.0, "switching": 0.0, "leakage": value * 1e-12, "total": value * 1e-12}
            for name, value in instances.items()}
    leakage = sum(instances.values()) * 1e-12
    total = {"internal": internal, "switching": switching, "leakage": leakage,
             "total": leakage + internal + switching}
    return ds.PowerReport(activities or {}, total, rows)


# MAPPING

def test_shift16_maps_onto_our_flops_and_inverters(shift16):
    netlist, folder = shift16
    kinds = sorted(instance.cell for instance in netlist.instances.values())
    assert kinds == [DFF] * 16 + [INV] * 16
    assert ds.check_mapped(netlist, ds.library_cells(COMMITTED)) == []
    assert (folder / "mapped.v").is_file()


def test_a_cell_outside_our_library_fails(shift16):
    netlist, _ = shift16
    problems = ds.check_mapped(netlist, ds.library_cells(COMMITTED) - {INV})
    assert len(problems) == 16 and all("which our library lacks" in problem for problem in problems)


def test_an_unmapped_internal_cell_fails(shift16):
    netlist, _ = shift16
    instance = next(iter(netlist.instances.values()))
    changed = ds.Netlist(netlist.top, netlist.ports,
                         {**netlist.instances, instance.name: ds.Instance(instance.name, "$_DFF_P_", instance.pins, {})})
    problems = ds.check_mapped(changed, ds.library_cells(COMMITTED))
    assert problems == [f"shift16: {instance.name} is the unmapped internal cell $_DFF_P_"]


def test_an_empty_netlist_fails():
    assert ds.check_mapped(ds.Netlist("top", {}, {}), {DFF}) == ["top: no cell"]


def test_missing_library_fails(tmp_path):
    with pytest.raises(ds.DownstreamError, match="library missing"):
        ds.map_design(ds.DESIGNS["shift16"], tmp_path / "none.lib", tmp_path / "run")


@pytest.mark.parametrize("tool", ["yosys", "sta"])
def test_a_missing_tool_fails(tmp_path, monkeypatch, tool):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ds.DownstreamError, match=f"{tool} is not on PATH"):
        if tool == "yosys":
            ds.map_design(ds.DESIGNS["shift16"], COMMITTED, tmp_path / "run")
        else:
            ds.run_power(COMMITTED, tmp_path / "mapped.v", "shift16", tmp_path / "duties.txt", tmp_path / "run")


def test_garbled_design_fails_in_yosys(tmp_path, monkeypatch):
    source = tmp_path / "shift16.v"
    source.write_text("module shift16 (input clk; endmodule\n")
    monkeypatch.setattr(ds, "DESIGN_ROOT", tmp_path)
    with pytest.raises(ds.DownstreamError, match="yosys exit"):
        ds.map_design(ds.DESIGNS["shift16"], COMMITTED, tmp_path / "run")


def test_missing_or_garbled_yosys_json_fails(tmp_path):
    with pytest.raises(ds.DownstreamError, match="No such file"):
        ds.read_netlist(tmp_path / "mapped.json", "shift16")
    (tmp_path / "mapped.json").write_text('{"modules": {"shift16": ')
    with pytest.raises(ds.DownstreamError, match="not JSON"):
        ds.read_netlist(tmp_path / "mapped.json", "shift16")
    (tmp_path / "mapped.json").write_text('{"modules": {}}')
    with pytest.raises(ds.DownstreamError, match="no module shift16"):
        ds.read_netlist(tmp_path / "mapped.json", "shift16")


def test_an_undriven_pin_fails(tmp_path):
    data = {"modules": {"top": {"ports": {"a": {"direction": "input", "bits": [2]}},
                                "cells": {"u0": {"type": INV, "connections": {"A": [2], "Y": ["x"]},
                                                 "port_directions": {"A": "input", "Y": "output"}}}}}}
    (tmp_path / "mapped.json").write_text(json.dumps(data))
    with pytest.raises(ds.DownstreamError, match="undriven or unknown"):
        ds.read_netlist(tmp_path / "mapped.json", "top")


# LOGIC

def test_shift_register_moves_one_place_an_edge(shift16):
    netlist, _ = shift16
    pattern = ds.shift_pattern(0x8001, clock=0, serial_final=0)
    trace = ds.run_pattern(netlist, pattern)
    flops = {name: levels["QN"] for name, levels in trace.levels.items() if "QN" in levels}
    # two ones shifted in: QN low in exactly two flops, no shoot-through
    assert sorted(flops.values()) == [0, 0] + [1] * 14


def test_every_flop_state_appears_in_shift16(shift16):
    netlist, _ = shift16
    seen = set()
    for pattern in ds.DESIGNS["shift16"].patterns:
        trace = ds.run_pattern(netlist, pattern)
        seen |= {state.key for name, state in ds.states(netlist, trace).items()
                 if netlist.instances[name].cell == DFF}
    assert seen == {state.key for state in cells.KINDS["DFFHQNx2"].states()}


def test_outputs_that_differ_from_the_verilog_fail(shift16):
    netlist, _ = shift16
    pattern = ds.shift_pattern(0x8000, clock=0, serial_final=0)
    wrong = ds.Pattern(pattern.name, pattern.vectors, {"serial_out": 0})
    with pytest.raises(ds.DownstreamError, match="differ from the Verilog"):
        ds.run_pattern(netlist, wrong)


def test_a_sequence_too_short_to_fill_the_register_fails(shift16):
    netlist, _ = shift16
    vectors = ({"clk": 0, "serial_in": 1}, {"clk": 1, "serial_in": 1})
    trace = ds.simulate(netlist, vectors)
    with pytest.raises(ds.DownstreamError, match="not known after the sequence"):
        ds.states(netlist, trace)


def test_a_vector_naming_no_input_fails(shift16):
    netlist, _ = shift16
    with pytest.raises(ds.DownstreamError, match="not input ports"):
        ds.simulate(netlist, ({"clk": 0, "serial_out": 1},))


# OPENSTA OUTPUT

POWER_TEXT = """alder activity u0/A 0.00000e+00 1.000 user
alder activity u0/Y 0.00000e+00 0.000 user
alder power begin
Group                      Internal      Switching        Leakage          Total
                              Power          Power          Power          Power (Watts)
--------------------------------------------------------------------------------
Sequential           0.00000000e+00 0.00000000e+00 0.00000000e+00 0.00000000e+00   0.0%
Combinational        0.00000000e+00 0.00000000e+00 3.75628001e-11 3.75628001e-11 100.0%
--------------------------------------------------------------------------------
Total                0.00000000e+00 0.00000000e+00 3.75628001e-11 3.75628001e-11 100.0%
                               0.0%           0.0%         100.0%
alder power end
alder instances begin
       Internal      Switching        Leakage          Total
          Power          Power          Power          Power (Watts)
------------------------------------------------------------
 0.00000000e+00 0.00000000e+00 3.75628001e-11 3.75628001e-11 u0
alder instances end
"""


def test_power_report_is_read():
    parsed = ds.parse_power(POWER_TEXT)
    assert parsed.total["leakage"] == pytest.approx(3.75628001e-11)
    assert parsed.instances["u0"]["leakage"] == pytest.approx(3.75628001e-11)
    assert parsed.activities["u0/A"] == (0.0, 1.0, "user")


@pytest.mark.parametrize("text, message", [
    ("", "lacks its power section"),
    (POWER_TEXT.replace("Total                0", "Totally              0"), "0 Total rows"),
    (POWER_TEXT.replace(" u0\nalder instances end", " u0 extra\nalder instances end"), "instance line not read"),
    (POWER_TEXT.replace("alder activity u0/Y 0.00000e+00 0.000 user", "alder activity u0/Y none"),
     "activity line not read"),
    ("Warning 363: power.tcl line 1, pin 'u0/A' not found.\n" + POWER_TEXT, "Warning 363"),
    (POWER_TEXT.split("alder instances begin")[0], "lacks its instances section"),
])
def test_missing_or_garbled_opensta_output_fails(text, message):
    with pytest.raises(ds.DownstreamError, match=message):
        ds.parse_power(text)


def test_a_duty_read_back_as_one_half_fails():
    parsed = report({"u0": 10.0}, activities={"u0/A": (0.0, 1.0, "user"), "u0/Y": (0.0, 0.5, "user")})
    assert ds.check_activities(parsed, {"u0/A": 1, "u0/Y": 0}) == ["u0/Y: duty 0.5, not 0 or 1"]


def test_a_pin_left_to_opensta_fails():
    parsed = report({"u0": 10.0}, activities={"u0/A": (0.0, 1.0, "user"), "u0/Y": (1e11, 0.0, "input")})
    problems = ds.check_activities(parsed, {"u0/A": 1, "u0/Y": 0})
    assert problems == ["u0/Y: density 1e+11", "u0/Y: activity from input, not set by us"]


def test_a_duty_against_the_pattern_and_a_pin_without_duty_fail():
    parsed = report({"u0": 10.0}, activities={"u0/A": (0.0, 0.0, "user"), "u0/Y": (0.0, 0.0, "user")})
    problems = ds.check_activities(parsed, {"u0/A": 1})
    assert problems == ["u0/A: duty 0 where the pattern gives 1", "u0/Y: read back but given no duty"]


# COMPARISON

def test_instance_just_inside_and_just_past_its_bound():
    ours = {"a": 100.0, "b": 200.0}
    inside, _, _ = ds.compare(ours, report({"a": 100.0 * (1 + 0.00099), "b": 200.0}))
    past, _, _ = ds.compare(ours, report({"a": 100.0 * (1 + 0.00101), "b": 200.0}))
    assert inside == []
    assert len(past) == 1 and past[0].startswith("a: OpenSTA")


def test_total_just_inside_and_just_past_its_bound():
    ours = {"a": 100.0}
    rows = report({"a": 100.0})
    for factor, failing in ((1.0499, False), (1.0501, True), (0.9501, False), (0.9499, True)):
        rows.total["leakage"] = 100.0 * factor * 1e-12
        problems, _, error = ds.compare(ours, rows)
        assert any(problem.startswith("total") for problem in problems) == failing, factor
        assert error == pytest.approx(factor - 1)


def test_switching_or_internal_power_above_zero_fails():
    problems, _, _ = ds.compare({"a": 10.0}, report({"a": 10.0}, switching=1e-12))
    assert problems and problems[0].startswith("internal 0 W and switching 1e-12 W")
    problems, _, _ = ds.compare({"a": 10.0}, report({"a": 10.0}, internal=1e-15))
    assert problems


@pytest.mark.parametrize("first, second, worst", [(100.5, 100.2, "a"), (100.2, 100.5, "b")])
def test_worst_instance_in_both_orders(first, second, worst):
    _, picked, _ = ds.compare({"a": 100.0, "b": 100.0}, report({"a": first, "b": second}))
    assert picked[0] == worst


def test_an_instance_opensta_does_not_report_fails():
    problems, _, _ = ds.compare({"a": 10.0, "b": 10.0}, report({"a": 10.0}))
    assert "OpenSTA reports no power for b" in problems


def test_flip_just_inside_and_just_past_its_bound():
    before, after = {"a": 100.0, "b": 50.0}, {"a": 90.0, "b": 50.0}
    assert ds.flip_problem(before, after, 150.0, 140.0 - 0.0099) is None
    assert "bound 0.1%" in ds.flip_problem(before, after, 150.0, 140.0 - 0.0101)
    assert ds.flip_problem(before, after, 150.0, 160.0) is not None


# OUR STATES

def results_folder(tmp_path, cells_wanted=(DFF, INV)):
    folder = tmp_path / "results" / "tt_0p60v_25c"
    folder.mkdir(parents=True)
    for cell in cells_wanted:
        shutil.copy(LIBERTY_CASES / f"{cell}.json", folder)
    return tmp_path / "results"


def test_an_instance_whose_cell_has_no_result_fails(tmp_path):
    results = results_folder(tmp_path, (DFF,))
    with pytest.raises(ds.DownstreamError, match=f"no leakage result for {INV}"):
        ds.measured(results, "tt_0p60v_25c", [DFF, INV])


def test_an_instance_whose_state_failed_fails(tmp_path, shift16):
    netlist, _ = shift16
    results = results_folder(tmp_path)
    path = results / "tt_0p60v_25c" / f"{DFF}.json"
    data = json.loads(path.read_text())
    for entry in data["states"]:
        entry.update(status="failed", leakage_pw=None, reason="initial solution off the rail")
    path.write_text(json.dumps(data))
    values = ds.measured(results, "tt_0p60v_25c", [DFF, INV])
    trace = ds.run_pattern(netlist, ds.DESIGNS["shift16"].patterns[0])
    with pytest.raises(ds.DownstreamError, match="no ok leakage result"):
        ds.expected_leakage(netlist, ds.states(netlist, trace), values)


# PLANTED FAULT
# The inverted-stored-state patch applied to a copy of the writer: OpenSTA
# must read one instance of shift16 past 0.1%

def patched_library(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "alder", copy / "alder")
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy, check=True)
    script = f"""
import json
from alder.liberty import merge, write_cell_library
units = {{"time_unit": "1ps", "capacitive_load_unit": (1, "ff"), "leakage_power_unit": "1pW",
         "voltage_unit": "1V", "current_unit": "1mA", "pulling_resistance_unit": "1kohm"}}
corner = {{"name": "tt_0p60v_25c", "process": "tt", "vdd": 0.6, "temp": 25}}
paths = []
for cell, area in (("{DFF}", 0.3), ("{INV}", 0.044)):
    result = json.load(open("{LIBERTY_CASES}/" + cell + ".json"))
    capacitance = json.load(open("{LIBERTY_CASES}/" + cell + ".cap.json"))
    paths.append(write_cell_library("{tmp_path}/" + cell + ".lib", result, capacitance, units, "average", corner, area))
merge(paths, "{tmp_path}/merged.lib", "alder_seq_R_tt_0p60v_25c")
"""
    subprocess.run([sys.executable, "-c", script], cwd=copy, check=True, env={"PYTHONPATH": str(copy)})
    return tmp_path / "merged.lib"


def failing_instances(tmp_path, shift16, patch):
    netlist, mapped = shift16
    library = patched_library(tmp_path, patch)
    values = ds.measured(results_folder(tmp_path), "tt_0p60v_25c", [DFF, INV])
    # bits 15 and 14 low, the rest high: the last flop alone holds CLK & !D & QN
    trace = ds.run_pattern(netlist, ds.shift_pattern(0x3FFF, clock=1, serial_final=1))
    folder = mapped / f"power_{patch or 'clean'}"
    folder.mkdir()
    ours = ds.expected_leakage(netlist, ds.states(netlist, trace), values)
    pins, ports = ds.duties(netlist, trace)
    ds.write_duties(folder / "duties.txt", pins, ports)
    parsed = ds.parse_power(ds.run_power(library, mapped / "mapped.v", "shift16", folder / "duties.txt", folder))
    assert ds.check_activities(parsed, pins) == []
    problems, _, _ = ds.compare(ours, parsed)
    states = ds.states(netlist, trace)
    return [problem.split(":")[0] for problem in problems if not problem.startswith("total")], states


def test_clean_writer_passes_every_instance(tmp_path, shift16):
    failing, _ = failing_instances(tmp_path, shift16, None)
    assert failing == []


def test_inverted_stored_state_patch_puts_one_instance_past_its_bound(tmp_path, shift16):
    failing, states = failing_instances(tmp_path, shift16, "inverted_stored_state.patch")
    assert len(failing) == 1
    assert states[failing[0]].key == "CLK=1 D=0 QN=1"


# LISTED MISSES

def test_pending_rows_listed_failing_and_stale(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("downstream:alder:libA/shift16  abc lacks a class\n"
                       "downstream:alder:libB/shift16  fixed since\n"
                       "downstream:alder_full:libC/shift16  another configuration\n")
    rows = ds.pending_rows(pending, "alder")
    records = [{"library": "libA", "design": "shift16", "problems": ["x"]},
               {"library": "libB", "design": "shift16", "problems": []},
               {"library": "libD", "design": "shift16", "problems": ["y"]}]
    failed, listed, stale = ds.verdict(records, rows)
    assert [record["library"] for record in failed] == ["libD"]
    assert [record["library"] for record in listed] == ["libA"]
    assert stale == ["libB/shift16"]


def test_whole_run_rows_are_kept_apart(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("downstream:alder:libA/shift16  abc lacks a class\n"
                       "downstream-spice:alder:libB/shift16  moving at 8 us\n")
    assert ds.pending_rows(pending, "alder") == {"libA/shift16": "abc lacks a class"}
    assert ds.pending_rows(pending, "alder", "downstream-spice") == {"libB/shift16": "moving at 8 us"}


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(ds.DownstreamError, match="pending list missing"):
        ds.pending_rows(tmp_path / "pending", "alder")


# SECOND SIMULATION

@pytest.mark.parametrize("power, passing", [(104.99, True), (105.01, False), (95.01, True), (94.99, False)])
def test_whole_run_just_inside_and_just_past_five_percent(power, passing):
    difference, verdict = ds.spice_verdict("ok", power, 100.0)
    assert verdict == passing
    assert difference == pytest.approx(power / 100.0 - 1)


def test_whole_run_difference_keeps_its_sign():
    assert ds.spice_verdict("ok", 99.0, 100.0)[0] < 0 < ds.spice_verdict("ok", 101.0, 100.0)[0]


@pytest.mark.parametrize("status, power", [("unsettled", None), ("failed", None), ("ok", None)])
def test_whole_run_without_power_fails(status, power):
    assert ds.spice_verdict(status, power, 100.0) == (None, False)


@pytest.mark.parametrize("line, message", [("pin _0_/A", "bad duty line"), ("pin nowhere/A 1", "no pin nowhere/A"),
                                           ("wire clk 1", "bad duty line")])
def test_a_garbled_duty_file_stops_opensta(tmp_path, shift16, line, message):
    _, mapped = shift16
    (tmp_path / "duties.txt").write_text(line + "\n")
    with pytest.raises(ds.DownstreamError, match=message):
        ds.run_power(COMMITTED, mapped / "mapped.v", "shift16", tmp_path / "duties.txt", tmp_path / "run")


# REPORT

def record(first, second):
    entries = [{"pattern": name, "ours_pw": 100.0, "sta_pw": 100.0 * (1 + error), "total_error": error,
                "worst": (instance, error * 10), "problems": [], "states": {}}
               for name, instance, error in (("p0", "_1_", first), ("p1", "_2_", second))]
    return {"design": "shift16", "library": "libA", "corner": "tt_0p70v_25c", "instances": 2, "cells": [INV],
            "patterns": entries, "flip": None, "problems": []}


@pytest.mark.parametrize("first, second, instance, total", [(-0.002, 0.001, "_1_", "-0.2000%"),
                                                            (0.001, -0.002, "_2_", "-0.2000%")])
def test_report_names_the_worst_instance_and_total_in_both_orders(tmp_path, first, second, instance, total):
    entry = record(first, second)
    assert ds._worst(entry)[1] == instance
    ds.write_report([entry], tmp_path / "report.md", "make", "abc1234", {})
    row = next(line for line in (tmp_path / "report.md").read_text().splitlines() if line.startswith("| libA"))
    assert f"| {total} | {instance} " in row


def spice_row(library, status, result):
    return {"library": library, "design": "shift16", "pattern": "word 3333 in 0 clk 0", "status": status,
            "power_pw": 70.0 if status == "ok" else None, "reason": "" if status == "ok" else "windows still apart",
            "sta_pw": 70.0, "difference": 0.0 if status == "ok" else None, "t_start_ns": 4000.0,
            "start_cell": DFF, "start_state": "CLK=1 D=0 QN=0", "t_ns": 8000.0, "extensions": 1,
            "extension_limit": 1, "retries": 0, "cpu_s": 40.0, "result": result}


def test_whole_run_report_names_its_start_and_limit(tmp_path):
    rows = [spice_row("libA", "ok", "pass"), spice_row("libB", "unsettled", "listed")]
    ds.write_spice_report(rows, tmp_path / "report.md", "make", "abc1234", {"libB/shift16": "moving at 8 us"})
    text = (tmp_path / "report.md").read_text()
    line = next(line for line in text.splitlines() if line.startswith("| libA"))
    assert f"| 4000 | {DFF} CLK=1 D=0 QN=0 | 8000 | 1 (1) |" in line and line.endswith("| pass |")
    assert "- libB/shift16 is unsettled and listed in signoff/pending: moving at 8 us" in text
