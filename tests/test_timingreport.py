import argparse
import json
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from alder import cli, timingreport
from alder.corners import Corner

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "timingreport"
RESULTS = CASES / "results"
SIGNOFF = CASES / "signoff"
NAMES = ["INVx1_ASAP7_75t_R", "DFFHQNx2_ASAP7_75t_R"]
SHIPPED, NEW = "tt_0p70v_25c", "tt_0p60v_25c"


def _rows():
    unseen = timingreport.unseen_rows(RESULTS, NAMES, [SHIPPED, NEW])
    kit, references = timingreport.kit_rows(SIGNOFF, unseen, [SHIPPED])
    return unseen, kit, references


def _find(rows, cell, corner):
    return next(row for row in rows if (row["cell"], row["corner"]) == (cell, corner))


# UNSEEN POINTS

def test_worst_unseen_point_and_splits():
    unseen, _, _ = _rows()
    inverter = _find(unseen, "INVx1_ASAP7_75t_R", SHIPPED)
    assert (inverter["worst"]["table"], inverter["points"], inverter["splits"]) == ("cell_fall", 3,
                                                                                    {"slew": 0, "load": 0})
    flop = _find(unseen, "DFFHQNx2_ASAP7_75t_R", SHIPPED)
    assert (flop["status"], flop["worst"]["table"], flop["splits"]) == ("missed", "fall_transition",
                                                                        {"slew": 1, "load": 2})
    failed = _find(unseen, "DFFHQNx2_ASAP7_75t_R", NEW)
    assert failed["status"] == "failed" and failed["worst"] is None and failed["splits"] is None


def _write_arcs(folder, rows):
    data = json.loads((RESULTS / SHIPPED / "INVx1_ASAP7_75t_R.arcs.json").read_text())
    data["arcs"][0]["unseen"] = rows
    path = folder / SHIPPED / "INVx1_ASAP7_75t_R.arcs.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))


def test_worst_is_the_same_in_both_orders(tmp_path):
    # the larger error in picoseconds is not the worst against its bound
    large = {"table": "cell_fall", "slew_ps": 226.3, "load_ff": 32.6, "direct_ps": 200.0, "interpolated_ps": 203.0,
             "error_ps": 3.0, "error_pct": 1.5, "bound_ps": 10.0, "passes": True}
    worse = {"table": "cell_rise", "slew_ps": 7.07, "load_ff": 1.02, "direct_ps": 10.0, "interpolated_ps": 12.5,
             "error_ps": 2.5, "error_pct": 25.0, "bound_ps": 2.0, "passes": False}
    for order, rows in enumerate(([large, worse], [worse, large])):
        folder = tmp_path / str(order)
        _write_arcs(folder, rows)
        found = timingreport.unseen_rows(folder, ["INVx1_ASAP7_75t_R"], [SHIPPED])
        assert found[0]["worst"]["table"] == "cell_rise"


def test_missing_arcs_result_fails(tmp_path):
    with pytest.raises(timingreport.TimingReportError, match="No such file"):
        timingreport.unseen_rows(tmp_path, ["INVx1_ASAP7_75t_R"], [SHIPPED])


@pytest.mark.parametrize("change, message", [
    (lambda arc: arc.pop("splits"), "lacks splits"),
    (lambda arc: arc.update(splits={"slew": -1, "load": 0}), "splits"),
    (lambda arc: arc.update(splits=None), "splits"),
    (lambda arc: arc.update(status="fine"), "status"),
    (lambda arc: arc["unseen"][0].update(error_ps="0.5"), "not a number"),
    (lambda arc: arc["unseen"][0].pop("bound_ps"), "lacks bound_ps"),
    (lambda arc: arc["unseen"][0].update(table="cell_rising"), "unknown table"),
])
def test_garbled_arcs_result_fails(tmp_path, change, message):
    data = json.loads((RESULTS / SHIPPED / "INVx1_ASAP7_75t_R.arcs.json").read_text())
    change(data["arcs"][0])
    path = tmp_path / SHIPPED / "INVx1_ASAP7_75t_R.arcs.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(data))
    with pytest.raises(timingreport.TimingReportError, match=message):
        timingreport.unseen_rows(tmp_path, ["INVx1_ASAP7_75t_R"], [SHIPPED])


def test_arcs_result_of_another_cell_fails(tmp_path):
    path = tmp_path / SHIPPED / "INVx1_ASAP7_75t_R.arcs.json"
    path.parent.mkdir(parents=True)
    shutil.copy(RESULTS / SHIPPED / "DFFHQNx2_ASAP7_75t_R.arcs.json", path)
    with pytest.raises(timingreport.TimingReportError, match="holds DFFHQNx2_ASAP7_75t_R"):
        timingreport.unseen_rows(tmp_path, ["INVx1_ASAP7_75t_R"], [SHIPPED])


# AGAINST THE KIT

def test_medians_per_arc_and_corner():
    _, kit, _ = _rows()
    inverter = _find(kit, "INVx1_ASAP7_75t_R", SHIPPED)
    assert inverter["delay_count"] == 3 and inverter["delay_median"] == pytest.approx(0.025)
    assert inverter["slew_count"] == 2 and inverter["slew_median"] == pytest.approx(0.06)
    flop = _find(kit, "DFFHQNx2_ASAP7_75t_R", SHIPPED)
    # the setup row of the same file is no arc of this report
    assert flop["delay_count"] == 2 and flop["delay_median"] == pytest.approx(0.05)
    assert flop["slew_count"] == 1 and flop["slew_median"] == pytest.approx(0.25)
    assert _find(kit, "INVx1_ASAP7_75t_R", NEW)["reason"] == "the kit ships no library at this corner"


def test_median_of_magnitudes_in_both_orders():
    for errors in ([-0.3, 0.1, 0.2], [0.2, 0.1, -0.3]):
        assert timingreport.median_magnitude(errors) == pytest.approx(0.2)


def test_missing_reference_file_at_a_shipped_corner_fails(tmp_path):
    unseen = timingreport.unseen_rows(RESULTS, NAMES, [SHIPPED])
    with pytest.raises(timingreport.TimingReportError, match="reference.tt_0p70v_25c.csv: No such file"):
        timingreport.kit_rows(tmp_path, unseen, [SHIPPED])


def test_a_corner_the_kit_does_not_ship_needs_no_reference_file(tmp_path):
    unseen = timingreport.unseen_rows(RESULTS, NAMES, [NEW])
    kit, references = timingreport.kit_rows(tmp_path, unseen, [SHIPPED])
    assert references == {} and all(row["reason"] == "the kit ships no library at this corner" for row in kit)


HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


@pytest.mark.parametrize("text, message", [
    (HEADER + "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,0 0,10.1,ten\n", "not a number"),
    (HEADER + "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,0 0,10.1\n", "6 fields"),
    (HEADER + "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,0,10.1,10\n", "index"),
    (HEADER + "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rising,0 0,10.1,10\n", "unknown table"),
    (HEADER + "INVx1_ASAP7_75t_R,AY,combinational,cell_rise,0 0,10.1,10\n", "related-output"),
    (HEADER + "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,0 0,10.1,0\n", "no ratio"),
    (HEADER + "INVx1_nokit,A-Y,combinational,cell_rise,0 0,10.1,10\n", "not a cell"),
    ("cell,arc,table,index,own_ps,kit_ps\n", "columns"),
    ("", "columns"),
])
def test_garbled_reference_row_fails(tmp_path, text, message):
    path = tmp_path / "reference.csv"
    path.write_text(text)
    with pytest.raises(timingreport.TimingReportError, match=message):
        timingreport.read_reference(path)


# HISTOGRAMS

def test_bins_hold_their_lower_edge():
    counts = timingreport.histogram([-0.2000001, -0.2, 0.0, -0.0000001, 0.2, 0.1999999])
    labels = timingreport.bin_labels()
    by_label = dict(zip(labels, counts))
    assert by_label["below -20%"] == 1 and by_label["-20% to -10%"] == 1
    assert by_label["-2% to 0%"] == 1 and by_label["0% to 2%"] == 1
    assert by_label["10% to 20%"] == 1 and by_label["20% and above"] == 1
    assert sum(counts) == 6


def test_report_names_its_command_and_its_absent_figures(tmp_path):
    unseen, kit, references = _rows()
    grouped = timingreport.flavour_errors(references, NAMES)
    assert sorted(len(errors) for errors in grouped.values()) == [3, 5]
    plots = timingreport.plot_histograms(grouped, tmp_path / "plots", "case")
    assert [path.name for path in plots] == ["timing_case_R.png"] and plots[0].stat().st_size > 0
    target = timingreport.write_report(unseen, kit, grouped, tmp_path / "timing_case.md", "make timing-report",
                                       "abc1234", RESULTS, SIGNOFF, [SHIPPED], plots)
    text = target.read_text()
    assert "Written by `make timing-report` at commit abc1234." in text
    assert f"- {NEW}: no median for its 2 arcs, the kit ships no library at this corner." in text
    assert f"- DFFHQNx2_ASAP7_75t_R CLK-QN at {NEW}: no unseen point, timestep too small" in text
    assert "| 0% to 2% | 1 | 0 |" in text and "| 2% to 5% | 2 | 0 |" in text and "| below -20% | 0 | 1 |" in text


# COMMAND

def test_command_reads_the_shipped_corners_from_the_header(tmp_path, monkeypatch):
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    names = ", ".join(f'"{name}"' for name in NAMES)
    (signoff / "case.toml").write_text(f'include = "signoff/case.limits.toml"\n[library]\ncells = [{names}]\n')
    (signoff / "case.limits.toml").write_text(
        'kit = "asap7"\n[[corner]]\nname = "tt_0p60v_25c"\nprocess = "tt"\nvdd = 0.6\ntemp = 25\n'
        '[[corner]]\nname = "tt_0p70v_25c"\nprocess = "tt"\nvdd = 0.7\ntemp = 25\n')
    (signoff / "case.arcs.toml").write_text(f'cells = [{names}]\nunseen = "full"\n')
    shutil.copytree(SIGNOFF, tmp_path / "build" / "signoff" / "case")
    header = SimpleNamespace(corners=[Corner("tt_0p70v_25c", "tt", 0.7, 25, "7nm_TT")])
    monkeypatch.setattr(cli, "shipped_header", lambda args=None: header)
    monkeypatch.chdir(tmp_path)
    args = argparse.Namespace(config=str(signoff / "case.toml"), cells=None, corners=None, results=str(RESULTS),
                              reports=str(tmp_path / "build" / "reports"), made_by="make timing-report")
    assert cli.command_timing_report(args, None) == 0
    text = (tmp_path / "reports" / "timing_case.md").read_text()
    assert "Shipped corners read: tt_0p70v_25c." in text
    assert (tmp_path / "build" / "reports" / "plots" / "timing_case_R.png").is_file()
    (tmp_path / "build" / "signoff" / "case" / "models" / "reference.tt_0p70v_25c.csv").unlink()
    with pytest.raises(timingreport.TimingReportError, match="No such file"):
        cli.command_timing_report(args, None)


# ENERGY AGAINST SIGN-OFF

def test_energy_items_are_read_beside_their_ratio():
    rows = timingreport.energy_rows(SIGNOFF, NAMES)
    assert [(row["cell"], row["pin"]) for row in rows] == [("DFFHQNx2_ASAP7_75t_R", "CLK"), ("INVx1_ASAP7_75t_R", "Y")]
    clock, inverter = rows
    assert clock["when"] == "!D & QN" and clock["ours_fj"] == 1.21 and clock["signoff_fj"] == 1.1
    assert clock["ratio"] == pytest.approx(1.1) and inverter["ratio"] == pytest.approx(0.8)
    lines = timingreport.energy_lines(rows)
    assert "| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y | A | 1 | 5, 0.72 | 0.2 | 0.25 | 0.800 | pass |" in lines


def test_missing_or_garbled_energy_items_fail(tmp_path):
    with pytest.raises(timingreport.TimingReportError, match="no arcs items"):
        timingreport.energy_rows(tmp_path, NAMES)
    report = json.loads((SIGNOFF / "report.json").read_text())
    report["checks"]["arcs"]["items"][0]["text"] = "rise_power plus fall_power from A is 0.2 fJ"
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(timingreport.TimingReportError, match="energy item INVx1_ASAP7_75t_R/tt_0p70v_25c/energy/Y"):
        timingreport.energy_rows(tmp_path, NAMES)
