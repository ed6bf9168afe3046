import os
from pathlib import Path

import pytest
from joblib import Parallel, delayed

from alder import cells, kit as kitmod
from alder.measure import finestep
from alder.corners import load_corners

ROOT = Path(__file__).resolve().parent.parent
CORNER = {c.name: c for c in load_corners(ROOT / "signoff/alder.limits.toml")}["tt_0p70v_25c"]
CELLS = [cells.cell_name(kind, "R") for kind in cells.KINDS]
# The report run (make fine-step) starts at the scheme's own 2 us. Here T is
# 200 ns, where the hold step limit is already the scheme's 1 ns cap, and the
# windows are compared whether or not they settled there.
T_TEST_S = 200e-9


# BOUND

def test_agreement_just_inside_one_percent():
    assert finestep.agree(100.99, 100.0)
    assert finestep.agree(99.01, 100.0)


def test_agreement_just_past_one_percent():
    assert not finestep.agree(101.01, 100.0)
    assert not finestep.agree(98.99, 100.0)


@pytest.mark.parametrize("scheme, fine", [(None, 100.0), (100.0, None), ("100", 100.0), (float("nan"), 100.0),
                                          (100.0, 0.0), (True, 100.0)])
def test_garbled_values_fail(scheme, fine):
    with pytest.raises(finestep.FineStepError):
        finestep.agree(scheme, fine)


def test_every_kind_has_one_state_of_its_table():
    assert set(finestep.STATES) == set(cells.KINDS)
    for name, key in finestep.STATES.items():
        assert key in {state.key for state in cells.KINDS[name].states()}


def test_state_outside_the_table_fails(tmp_path):
    with pytest.raises(finestep.FineStepError, match="not a state"):
        finestep.compare("DHLx1_ASAP7_75t_R", CORNER, kitmod.Kit(), tmp_path, tmp_path, key="CLK=1 D=1 Q=0")


def test_empty_report_fails(tmp_path):
    with pytest.raises(finestep.FineStepError):
        finestep.write_report([], tmp_path / "fine.md", "test", "test")


# ONE STATE OF EVERY KIND

def _compare(cell, netlists, runs):
    return finestep.compare(cell, CORNER, kitmod.Kit(), netlists, runs, t_start=T_TEST_S, max_extensions=0)


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fine_step")
    netlists = folder / "netlists"
    kitmod.write_netlists(kitmod.Kit(), CELLS, netlists)
    count = len(os.sched_getaffinity(0))
    rows = Parallel(n_jobs=count)(delayed(_compare)(cell, netlists, folder / "runs") for cell in CELLS)
    for row in rows:
        print(f"{row['cell']} {row['key']} T {row['t_ns']:g} ns: scheme {row['scheme_pw']:.6g} pW "
              f"({row['scheme_cpu_s']:.1f} CPU s), 5 ps {row['fine_pw']:.6g} pW ({row['fine_cpu_s']:.1f} CPU s), "
              f"{row['difference']:+.3%}")
    return {row["cell"]: row for row in rows}


@pytest.mark.parametrize("cell", CELLS)
def test_scheme_agrees_with_a_five_picosecond_step(compared, cell):
    row = compared[cell]
    assert row["t_ns"] == pytest.approx(T_TEST_S * 1e9)
    assert row["pass"], f"{cell} {row['key']}: {row['difference']:+.3%}"


def test_report_has_a_row_a_kind(compared, tmp_path):
    path = finestep.write_report(list(compared.values()), tmp_path / "fine.md", "test", "test")
    rows = [line for line in path.read_text().splitlines() if line.startswith("| ") and "_ASAP7_75t_" in line]
    assert len(rows) == len(CELLS)
