from pathlib import Path

import pytest

from alder import kit as kitmod, netlistchoice, ngspice
from alder.corners import load_corners

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {c.name: c for c in load_corners(ROOT / "signoff/alder.limits.toml")}
CELLS = ["ICGx3_ASAP7_75t_R"]
CELL = CELLS[0]
CORNER = CORNERS["tt_0p70v_25c"]

# LOGS
# lines of an ngspice 45 log whose .op failed, with the leakage run's convention
FAILED_OP = """Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
DC solution failed -
doAnalyses: OP:  Timestep too small; trouble with node "x1.gclkn"
op simulation(s) aborted
Warning from checkvalid: vector vdd#branch is not available or has zero length.
Error: RHS "i(vdd)" invalid
"""
GOOD_OP = "op_i = -4.33719235263e-10\nop_v = 1.057168489416e-07\n"


# VERDICT

@pytest.mark.parametrize("sp", [100.999, 99.001])
def test_agree_just_inside_one_percent(sp):
    assert netlistchoice.agree(100.0, sp)


@pytest.mark.parametrize("sp", [101.001, 98.999])
def test_agree_just_past_one_percent_fails(sp):
    assert not netlistchoice.agree(100.0, sp)


@pytest.mark.parametrize("cdl, sp", [(None, 100.0), (100.0, None), (0.0, 0.0), (float("nan"), 100.0)])
def test_agree_without_two_positive_values_fails(cdl, sp):
    assert not netlistchoice.agree(cdl, sp)


def test_state_stores_nothing():
    levels = netlistchoice.STATE.as_dict()
    assert levels["CLK"] == 0 and levels["GCLK"] == 0


# LOGS

def test_log_read_as_vdd_times_current():
    value, problem = netlistchoice.read_log(GOOD_OP, CELL, CORNER)
    assert problem == ""
    assert value == pytest.approx(0.70 * 4.33719235263e-10 * 1e12)


def test_failed_analysis_gives_a_failed_row_without_its_value():
    failed = netlistchoice.read_log(FAILED_OP, CELL, CORNER)
    assert failed[0] is None and "aborted" in failed[1]
    row = netlistchoice.judge(CELL, CORNER, {"cdl": netlistchoice.read_log(GOOD_OP, CELL, CORNER), "sp": failed})
    assert not row.passed
    assert row.sp_pw is None and row.difference is None
    assert row.problem.startswith(".sp: ")


def test_log_without_a_current_gives_a_failed_row():
    missing = netlistchoice.read_log("op_v = 1.05e-07\n", CELL, CORNER)
    assert missing == (None, ".op printed no current")
    row = netlistchoice.judge(CELL, CORNER, {"cdl": missing, "sp": netlistchoice.read_log(GOOD_OP, CELL, CORNER)})
    assert not row.passed
    assert row.cdl_pw is None and row.difference is None
    assert ".cdl: .op printed no current" in row.problem


def test_output_off_its_rail_gives_no_value():
    value, problem = netlistchoice.read_log("op_i = -4.3e-10\nop_v = 0.35\n", CELL, CORNER)
    assert value is None
    assert "GCLK" in problem


def test_run_without_value_or_reason_is_refused():
    with pytest.raises(ValueError):
        netlistchoice.judge(CELL, CORNER, {"cdl": (None, ""), "sp": (300.0, "")})


# RUNS

def test_missing_copy_is_a_job_error_naming_the_file(tmp_path, kit):
    with pytest.raises(ngspice.JobError, match=r"R/ICGx3_ASAP7_75t_R\.cdl"):
        netlistchoice.measure(CELLS, [CORNER], kit, tmp_path / "netlists", tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_missing_sp_copy_stops_before_either_run(tmp_path, kit, netlists):
    folder = tmp_path / "netlists" / "R"
    folder.mkdir(parents=True)
    (folder / f"{CELL}.cdl").write_text((netlists / "R" / f"{CELL}.cdl").read_text())
    with pytest.raises(ngspice.JobError, match=r"R/ICGx3_ASAP7_75t_R\.sp"):
        netlistchoice.measure(CELLS, [CORNER], kit, tmp_path / "netlists", tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_both_copies_agree_at_tt(tmp_path, kit, netlists):
    rows = netlistchoice.measure(CELLS, [CORNER], kit, netlists, tmp_path / "runs")
    assert len(rows) == 1
    row = rows[0]
    assert row.passed, row.problem
    assert row.problem == ""
    # equal values would mean that both decks read one netlist
    assert row.cdl_pw != row.sp_pw
    assert abs(row.difference) <= netlistchoice.AGREE_FRACTION
    assert row.cpu_s > 0
    folder = tmp_path / "runs" / "netlist_choice" / CORNER.name / CELL
    decks = {form: (folder / form / "netlist_choice.sp").read_text() for form in netlistchoice.FORMS}
    assert f'{CELL}.cdl"' in decks["cdl"] and f'{CELL}.sp"' in decks["sp"]
    assert f"x1 clk ena gclk se vdd vss {CELL}" in decks["cdl"]
    assert f"x1 vss vdd ena se clk gclk {CELL}" in decks["sp"]


def test_cell_of_each_flavour_in_the_names():
    names = ["DFFHQNx2_ASAP7_75t_R", "ICGx3_ASAP7_75t_SL", "INVx1_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_L"]
    assert [netlistchoice.cell_for(f) for f in netlistchoice.flavours_in(names)] == [
        "ICGx3_ASAP7_75t_R", "ICGx3_ASAP7_75t_L", "ICGx3_ASAP7_75t_SL"]
    with pytest.raises(ValueError):
        netlistchoice.flavours_in([])


# REPORT

def test_report_holds_each_row(tmp_path):
    good = netlistchoice.Row(CELL, "tt_0p70v_25c", netlistchoice.STATE.key, 303.603, 303.610, 2.3e-5, True,
                             cpu_s=0.3)
    failed = netlistchoice.Row("ICGx3_ASAP7_75t_SL", "ff_0p77v_125c", netlistchoice.STATE.key, 512.25, None,
                               None, False, ".sp: .op printed no current", 0.4)
    path = netlistchoice.write_report([good, failed], tmp_path / "netlist_choice.md", "make netlist-choice",
                                      "abc1234")
    lines = path.read_text().splitlines()
    assert lines[0] == "<!-- generated by make netlist-choice (alder/netlistchoice.py) -->"
    assert lines[1] == "# Netlist choice"
    assert "make netlist-choice" in lines[3] and "abc1234" in lines[3]
    table = [line for line in lines if line.startswith("| ") and not line.startswith("| Flavour")]
    assert table == [
        "| R | tt_0p70v_25c | `CLK=0 ENA=1 SE=0 GCLK=0` | 303.603 | 303.61 | +0.0023% | pass |",
        "| SL | ff_0p77v_125c | `CLK=0 ENA=1 SE=0 GCLK=0` | 512.25 | none | none | fail: .sp: .op printed no current |",
    ]


def test_empty_report_is_refused(tmp_path):
    with pytest.raises(ValueError):
        netlistchoice.write_report([], tmp_path / "netlist_choice.md", "make netlist-choice", "abc1234")
