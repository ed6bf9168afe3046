import argparse
import json
import re
from pathlib import Path

import pytest

from alder import cells, cli, dcalc, timing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "dcalc"
INVERTER = "INVx1_ASAP7_75t_R"
CORNER = "tt_0p70v_25c"


# CASE FILES

def _table(text, cell, table):
    """(start, end) of the values line of one table of the first timing group of a cell."""
    start = text.index(f"  cell ({cell}) {{")
    start = text.index(f"{table} (delay_7x7) {{", start)
    match = re.compile(r"values \((.*)\);").search(text, start)
    return match.start(1), match.end(1)


def _values(text, cell, table):
    start, end = _table(text, cell, table)
    return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', text[start:end])]


def _with_values(text, cell, table, values):
    start, end = _table(text, cell, table)
    rows = ", ".join('"' + ", ".join(f"{value:.6g}" for value in row) + '"' for row in values)
    return text[:start] + rows + text[end:]


def _variant(tmp_path, name, change):
    text = (CASES / f"{INVERTER}.lib").read_text()
    path = tmp_path / name
    path.write_text(change(text))
    return path


# THE CASE ITSELF

def test_case_table_is_seven_by_seven_with_distinct_corners():
    text = (CASES / f"{INVERTER}.lib").read_text()
    for table in timing.TABLES:
        values = _values(text, INVERTER, table)
        assert len(values) == 7 and all(len(row) == 7 for row in values)
        corners = {values[0][0], values[0][-1], values[-1][0], values[-1][-1]}
        assert len(corners) == 4
    # the transposed table must differ from the right one
    values = _values(text, INVERTER, "cell_rise")
    assert values != [list(row) for row in zip(*values)]


def test_points_are_the_middle_interval_and_the_last_slew_with_the_first_load():
    index_1 = [5, 10, 20, 40, 80, 160, 320]
    index_2 = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
    chosen = dcalc.points(index_1, index_2)
    assert chosen["middle"] == pytest.approx(timing.interval_point(index_1, index_2, (3, 3)))
    assert chosen["across"] == pytest.approx(timing.interval_point(index_1, index_2, (5, 0)))
    # a 2x2 table has one interval, read once
    assert list(dcalc.points([5, 10], [1, 2])) == ["middle"]


# AGREEMENT

def test_inverter_agrees_with_opensta_at_both_points(tmp_path):
    rows = dcalc.check_cell(INVERTER, CORNER, CASES / f"{INVERTER}.lib", tmp_path)
    assert {row["table"] for row in rows} == set(timing.TABLES)
    assert {row["point"] for row in rows} == {"middle", "across"}
    assert {row["edge"] for row in rows} == {"A rise to Y fall", "A fall to Y rise"}
    assert len(rows) == 8
    assert all(row["passes"] for row in rows)
    assert max(abs(row["difference_ps"]) for row in rows) < dcalc.BOUND_PS / 10
    # the netlist and the log stay in the run folder
    assert (tmp_path / f"{INVERTER}.v").is_file() and (tmp_path / "sta.log").is_file()


@pytest.mark.parametrize("cell, edges", [
    ("DFFHQNx2_ASAP7_75t_R", {"CLK rise to QN rise", "CLK rise to QN fall"}),
    ("DHLx1_ASAP7_75t_R", {"CLK rise to Q rise", "CLK rise to Q fall", "D rise to Q rise", "D fall to Q fall"}),
    ("DLLx1_ASAP7_75t_R", {"CLK fall to Q rise", "CLK fall to Q fall", "D rise to Q rise", "D fall to Q fall"}),
])
def test_edge_arcs_need_no_clock(tmp_path, cell, edges):
    rows = dcalc.check_cell(cell, CORNER, CASES / "sequential.lib", tmp_path)
    assert {row["edge"] for row in rows} == edges
    assert {row["arc"] for row in rows} == {arc.name for arc in cells.kind_of(cell).arcs}
    assert all(row["passes"] for row in rows)


# WHAT IT CATCHES

def test_transposed_table_fed_to_opensta_is_caught(tmp_path):
    def transpose(text):
        values = _values(text, INVERTER, "cell_rise")
        return _with_values(text, INVERTER, "cell_rise", [list(row) for row in zip(*values)])

    transposed = _variant(tmp_path, "transposed.lib", transpose)
    rows = dcalc.check_cell(INVERTER, CORNER, CASES / f"{INVERTER}.lib", tmp_path / "run", sta_liberty=transposed)
    missed = [row for row in rows if not row["passes"]]
    assert [(row["table"], row["point"]) for row in missed] == [("cell_rise", "across")]
    assert abs(missed[0]["difference_ps"]) > 1.0
    # on grids that double in both axes the middle interval's centre cannot see it
    middle = [row for row in rows if row["table"] == "cell_rise" and row["point"] == "middle"]
    assert middle[0]["passes"]


def test_doubled_table_fed_to_opensta_is_caught(tmp_path):
    def double(text):
        values = _values(text, INVERTER, "fall_transition")
        return _with_values(text, INVERTER, "fall_transition", [[2 * value for value in row] for row in values])

    doubled = _variant(tmp_path, "doubled.lib", double)
    rows = dcalc.check_cell(INVERTER, CORNER, CASES / f"{INVERTER}.lib", tmp_path / "run", sta_liberty=doubled)
    missed = [row for row in rows if not row["passes"]]
    assert sorted(row["point"] for row in missed) == ["across", "middle"]
    assert all(row["table"] == "fall_transition" for row in missed)
    for row in missed:
        assert row["sta_ps"] == pytest.approx(2 * row["ours_ps"], rel=1e-5)


# BOUND AND PAIRING

def _run(entries):
    arc = cells.Arc("Y", "A", "combinational", "negative_unate")
    return {"instance": "u1", "arc": arc, "name": "middle", "slew": 56.5, "load": 8.1, "entries": entries}


def _entry(delay, slew):
    return {"related_edge": "rise", "output_edge": "fall", "delay_table": "cell_fall",
            "slew_table": "fall_transition", "delay": delay, "slew": slew}


def _block(delay, slew):
    return {"related": "A", "related_edge": "rise", "output": "Y", "output_edge": "fall", "delay": delay,
            "slew": slew, "axes": [("input_net_transition", 56.5), ("total_output_net_capacitance", 8.1)],
            "scale": [1.0], "cell": INVERTER}


@pytest.mark.parametrize("sign", [1, -1])
def test_difference_just_inside_and_just_past_the_bound(sign):
    inside = dcalc.compare_run(_run([_entry(40.0, 30.0)]), [_block(40.0 + sign * 0.99 * dcalc.BOUND_PS, 30.0)],
                               INVERTER, CORNER)
    assert all(row["passes"] for row in inside)
    past = dcalc.compare_run(_run([_entry(40.0, 30.0)]), [_block(40.0 + sign * 1.01 * dcalc.BOUND_PS, 30.0)],
                             INVERTER, CORNER)
    assert [row["passes"] for row in past] == [False, True]


def test_two_timing_groups_pair_by_value_in_either_order():
    ours = [_entry(40.0, 30.0), _entry(80.0, 60.0)]
    for theirs in ([_block(40.0, 30.0), _block(80.0, 60.0)], [_block(80.0, 60.0), _block(40.0, 30.0)]):
        for entries in (ours, ours[::-1]):
            rows = dcalc.compare_run(_run(entries), theirs, INVERTER, CORNER)
            assert len(rows) == 4 and all(row["passes"] for row in rows)


def test_a_timing_group_that_opensta_lacks_fails():
    with pytest.raises(dcalc.DcalcError, match="2 timing groups of ours, 1"):
        dcalc.compare_run(_run([_entry(40.0, 30.0), _entry(80.0, 60.0)]), [_block(40.0, 30.0)], INVERTER, CORNER)


def test_axis_that_opensta_read_otherwise_fails():
    block = _block(40.0, 30.0)
    block["axes"] = [("input_net_transition", 56.5), ("total_output_net_capacitance", 9.0)]
    with pytest.raises(dcalc.DcalcError, match="total_output_net_capacitance"):
        dcalc.compare_run(_run([_entry(40.0, 30.0)]), [block], INVERTER, CORNER)


def test_largest_difference_in_either_order():
    small = {"cell": INVERTER, "corner": CORNER, "arc": "A-Y", "difference_ps": 0.0002, "passes": True}
    large = dict(small, difference_ps=-0.0007)
    for rows in ([small, large], [large, small]):
        assert dcalc.summary(rows)[(INVERTER, CORNER)]["largest"] == pytest.approx(0.0007)


# FAILURES

@pytest.fixture(scope="module")
def sta_log(tmp_path_factory):
    folder = tmp_path_factory.mktemp("log")
    dcalc.check_cell(INVERTER, CORNER, CASES / f"{INVERTER}.lib", folder)
    return (folder / "sta.log").read_text()


def test_the_log_parses(sta_log):
    parsed = dcalc.parse_report(sta_log, ["u1", "u2"])
    assert [len(parsed[instance]) for instance in ("u1", "u2")] == [2, 2]


@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r"Delay = ([\d.]+)", r"Delay = \1x", text, count=1), "not read"),
    (lambda text: re.sub(r"^Slew = .*\n", "", text, count=1, flags=re.M), "no slew"),
    (lambda text: text.replace("alder dcalc end u2\n", ""), "does not end"),
    (lambda text: text.replace("alder dcalc begin u2\n", ""), "u2"),
    (lambda text: "Warning: inv.lib line 12, unknown attribute.\n" + text, "Warning"),
    (lambda text: text + "something else\n", "not read"),
    (lambda text: text.replace("PVT scale factor = 1.000000", "PVT scale factor = 1.100000", 1), "scales"),
])
def test_garbled_opensta_output_fails(sta_log, change, message):
    garbled = change(sta_log)
    assert garbled != sta_log
    with pytest.raises(dcalc.DcalcError, match=message):
        dcalc.parse_report(garbled, ["u1", "u2"])


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(dcalc.DcalcError, match="No such file"):
        dcalc.check_cell(INVERTER, CORNER, tmp_path / "absent.lib", tmp_path / "run")


def test_missing_liberty_for_opensta_fails(tmp_path):
    with pytest.raises(dcalc.DcalcError, match="no such file"):
        dcalc.check_cell(INVERTER, CORNER, CASES / f"{INVERTER}.lib", tmp_path / "run",
                         sta_liberty=tmp_path / "absent.lib")


def test_liberty_in_nanoseconds_fails(tmp_path):
    path = _variant(tmp_path, "ns.lib", lambda text: text.replace('time_unit : "1ps";', 'time_unit : "1ns";'))
    with pytest.raises(dcalc.DcalcError, match="time_unit"):
        dcalc.check_cell(INVERTER, CORNER, path, tmp_path / "run")


def test_sta_not_on_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(dcalc.DcalcError, match="sta is not on PATH"):
        dcalc.check_cell(INVERTER, CORNER, CASES / f"{INVERTER}.lib", tmp_path / "run")


def test_opensta_that_cannot_read_the_liberty_fails(tmp_path):
    # OpenSTA is given a file that names no such cell
    path = _variant(tmp_path, "other.lib", lambda text: text.replace(f"cell ({INVERTER})", "cell (INVx2_nokit)"))
    with pytest.raises(dcalc.DcalcError, match="Warning"):
        dcalc.check_cell(INVERTER, CORNER, CASES / f"{INVERTER}.lib", tmp_path / "run", sta_liberty=path)


# COMMAND

def _arcs_result(folder, status="ok"):
    arc = {"output": "Y", "related": "A", "timing_type": "combinational", "timing_sense": "negative_unate",
           "status": status, "reason": None if status == "ok" else "2 unseen points miss", "unseen": [],
           "worst_unseen": None, "splits": {"slew": 0, "load": 0}}
    path = folder / CORNER / f"{INVERTER}.arcs.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": INVERTER, "corner": CORNER, "arcs": [arc]}))


def _project(tmp_path, liberty_text, status="ok"):
    _arcs_result(tmp_path / "build" / "results", status)
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    (signoff / "case.toml").write_text(f'include = "signoff/case.limits.toml"\n[library]\ncells = ["{INVERTER}"]\n')
    (signoff / "case.limits.toml").write_text('kit = "asap7"\n[[corner]]\nname = "tt_0p70v_25c"\nprocess = "tt"\n'
                                              'vdd = 0.7\ntemp = 25\n')
    (signoff / "case.arcs.toml").write_text(f'cells = ["{INVERTER}"]\nunseen = "ci"\n')
    library = tmp_path / "build" / "lib" / CORNER
    library.mkdir(parents=True)
    (library / f"{INVERTER}.lib").write_text(liberty_text)
    return argparse.Namespace(config=str(signoff / "case.toml"), cells=None, corners=None,
                              lib=str(tmp_path / "build" / "lib"), runs=str(tmp_path / "build" / "runs"),
                              results=str(tmp_path / "build" / "results"),
                              reports=str(tmp_path / "build" / "reports"), made_by="make dcalc")


def test_command_writes_its_report_and_passes(tmp_path, monkeypatch):
    args = _project(tmp_path, (CASES / f"{INVERTER}.lib").read_text())
    monkeypatch.chdir(tmp_path)
    assert cli.command_dcalc(args, None) == 0
    report = (tmp_path / "reports" / "dcalc_case.md").read_text()
    assert "Written by `make dcalc`" in report and f"| {INVERTER} | {CORNER} | A-Y | 8 |" in report
    assert (tmp_path / "build" / "runs" / CORNER / INVERTER / "dcalc" / "sta.log").is_file()
    assert len(json.loads((tmp_path / "build" / "reports" / "dcalc_case.json").read_text())) == 8


def test_command_fails_on_a_missing_liberty(tmp_path, monkeypatch):
    args = _project(tmp_path, "")
    (Path(args.lib) / CORNER / f"{INVERTER}.lib").unlink()
    monkeypatch.chdir(tmp_path)
    assert cli.command_dcalc(args, None) == 1
    assert "No such file" in (tmp_path / "reports" / "dcalc_case.md").read_text()


def test_command_fails_where_no_value_is_compared(tmp_path, monkeypatch):
    # the only arc missed, so the library holds no timing group to read back
    args = _project(tmp_path, (CASES / f"{INVERTER}.lib").read_text(), status="missed")
    monkeypatch.chdir(tmp_path)
    assert cli.command_dcalc(args, None) == 1
    text = (tmp_path / "reports" / "dcalc_case.md").read_text()
    assert f"- {CORNER} {INVERTER}: arc A-Y is missed in the arcs results." in text


def test_command_fails_on_a_missing_arcs_result(tmp_path, monkeypatch):
    args = _project(tmp_path, (CASES / f"{INVERTER}.lib").read_text())
    (Path(args.results) / CORNER / f"{INVERTER}.arcs.json").unlink()
    monkeypatch.chdir(tmp_path)
    assert cli.command_dcalc(args, None) == 1


def test_an_arc_left_out_of_the_library_is_not_read(tmp_path):
    rows = dcalc.check_cell("DHLx1_ASAP7_75t_R", CORNER, CASES / "sequential.lib", tmp_path, left_out={"D-Q": "missed"})
    assert {row["arc"] for row in rows} == {"CLK-Q"} and all(row["passes"] for row in rows)


def test_a_cell_with_every_arc_left_out_runs_nothing():
    rows = dcalc.check_cell("DHLx1_ASAP7_75t_R", CORNER, CASES / "sequential.lib", Path("/nonexistent"),
                            left_out={"D-Q": "missed", "CLK-Q": "failed"})
    assert rows == []
