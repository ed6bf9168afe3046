from pathlib import Path

import pytest

from alder import checks, cli, compare, kit as kitmod

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["INVx1_ASAP7_75t_R", "ICGx3_ASAP7_75t_R"]
CELL = CELLS[0]
# a corner of the full library alone, and not the gate corner
CORNER = "tt_0p60v_25c"
FULL = "signoff/alder_full.toml"


# ONE CELL AT ONE CORNER
# The kit gate needs the whole flavour at tt_0p70v_25c, which these runs do
# not measure, so it is passed in by hand.

@pytest.fixture(scope="module")
def measured(netlists, tmp_path_factory):
    """Leakage and pin capacitance of one cell at one corner, run as a user would."""
    folder = tmp_path_factory.mktemp("cli")
    common = ["--config", FULL, "--netlists", str(netlists), "--runs", str(folder / "runs"),
              "--results", str(folder / "results"), "--lib", str(folder / "lib"), "--reports", str(folder / "reports")]
    for command in ("leakage", "capacitance", "arcs", "pin-power"):
        assert cli.main(common + [command, "--cells", CELL, "--corners", CORNER]) == 0
    return folder, common


def _gate_passes(monkeypatch):
    passed = compare.Verdict(True, 0.27, 92, "median magnitude 27.00% within 40%")
    monkeypatch.setattr(compare, "gate_misses", lambda *args: ({}, {"R": passed}))


def test_lib_and_check_take_one_cell_at_one_corner(measured, monkeypatch, capsys):
    folder, common = measured
    _gate_passes(monkeypatch)
    monkeypatch.delenv("ALDER_RUN", raising=False)
    # a selection without the limits' new corners must pass the corner check
    assert cli.main(common + ["lib", "--cells", CELL, "--corners", CORNER]) == 0
    out = capsys.readouterr().out
    assert (folder / "lib" / CORNER / f"{CELL}.lib").is_file()
    assert "merged libraries left as they were, --cells names 1 of 27 cells" in out
    assert not list((folder / "lib").glob("alder_seq_*.lib"))
    assert cli.main(common + ["check", "--cells", CELL, "--corners", CORNER]) == 0
    out = capsys.readouterr().out
    assert f"{CORNER}/{CELL}.lib: 1 cells, 0 failures" in out
    # the selection's closure report stays in the build folder and names the command
    report = folder / "reports" / "closure_alder_full_selection.md"
    assert f"python -m alder --config {FULL}" in report.read_text()
    assert f"check --cells {CELL} --corners {CORNER}" in report.read_text()


def test_lib_takes_one_corner_of_the_ci_limits(monkeypatch, tmp_path):
    """tt_0p70v_25c alone: the new-corner check reads the limits, not the selection."""
    _gate_passes(monkeypatch)
    arguments = ["--results", str(tmp_path / "results"), "--lib", str(tmp_path / "lib"), "lib",
                 "--corners", "tt_0p70v_25c"]
    # it gets as far as the first result, which this folder lacks
    with pytest.raises(checks.ResultError, match="tt_0p70v_25c/DFFHQNx2_ASAP7_75t_R.json"):
        cli.command_lib(cli.build_parser().parse_args(arguments), kitmod.Kit())


def test_unknown_cell_or_corner_fails():
    # tt_0p60v_25c is a corner of the full library only
    with pytest.raises(SystemExit, match="unknown corner: tt_0p60v_25c"):
        cli.main(["lib", "--corners", "tt_0p60v_25c"])
    with pytest.raises(SystemExit, match="unknown cell: INVx1_ASAP7_75t_SRAM"):
        cli.main(["check", "--cells", "INVx1_ASAP7_75t_SRAM"])


def test_netlist_choice_of_a_selection_stays_in_the_build_folder(netlists, tmp_path, monkeypatch):
    monkeypatch.delenv("ALDER_RUN", raising=False)
    arguments = ["--netlists", str(netlists), "--runs", str(tmp_path / "runs"), "--reports", str(tmp_path / "reports"),
                 "netlist-choice", "--cells", "ICGx3_ASAP7_75t_R", "--corners", "tt_0p70v_25c"]
    assert cli.main(arguments) == 0
    text = (tmp_path / "reports" / "netlist_choice_alder_selection.md").read_text()
    rows = [line for line in text.splitlines() if line.startswith("| R |")]
    assert len(rows) == 1 and "| tt_0p70v_25c |" in rows[0] and rows[0].endswith("| pass |")
    assert "python -m alder --netlists" in text


# REPORTS

def test_report_names_the_make_goal_or_the_command_line(monkeypatch):
    monkeypatch.setenv("ALDER_RUN", "make signoff-full")
    assert cli.made_by(["compare"]) == "make signoff-full"
    monkeypatch.setenv("ALDER_RUN", " ")
    assert cli.made_by(["--config", FULL, "compare"]) == f"python -m alder --config {FULL} compare"
    monkeypatch.delenv("ALDER_RUN")
    assert cli.made_by(["compare", "--cells", "a b"]) == "python -m alder compare --cells 'a b'"
