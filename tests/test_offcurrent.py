from pathlib import Path

import pytest

from alder.measure import offcurrent
from alder.measure.offcurrent import OffCurrentError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "offcurrent"
CORNERS = {corner.name: corner for corner in offcurrent.shipped_corners(ROOT / offcurrent.LIMITS)}
TT = CORNERS["tt_0p70v_25c"]


@pytest.fixture(scope="module")
def tt_run(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("off_current") / TT.name
    currents, _ = offcurrent.run_corner(kit, TT, folder)
    return currents, (folder / "off_current.log").read_text()


# DECK

def test_deck_holds_every_device_type(kit):
    models = kit.models(TT.process)
    devices = offcurrent.card_devices(models)
    assert sorted(devices) == sorted(offcurrent.DEVICES)
    text = offcurrent.deck(TT, models, devices)
    for device in devices:
        rail = "0" if device.startswith("nmos") else "vdd"
        assert f"n{device} drain_{device} {rail} {rail} {rail} {device} l=20n nfin=1" in text
        assert f"print id_{device}" in text
    assert "set num_threads=1" in text


# REAL RUN

def test_tt_nmos_order(tt_run):
    currents, _ = tt_run
    assert currents["nmos_slvt"] > currents["nmos_lvt"] > currents["nmos_rvt"] > 0


def test_tt_nmos_rvt_source_side_agrees(kit, tt_run, tmp_path):
    # gate and bulk sit on the sensed source node, so the source reads the drain current
    currents, _ = tt_run
    source_side, _ = offcurrent.run_corner(kit, TT, tmp_path, devices=["nmos_rvt"], sense="source")
    assert source_side["nmos_rvt"] == pytest.approx(currents["nmos_rvt"], rel=0.01)


def test_tt_log_shows_every_ignored_version(tt_run):
    _, log = tt_run
    lines = offcurrent.unrecognised_warning(log)
    assert len(lines) == 2 * len(offcurrent.DEVICES)
    assert all(line.startswith(".model") for line in lines[::2])


# FAILURES

@pytest.mark.parametrize("case, message", [
    ("tt_missing_value.txt", "no printed current for nmos_lvt"),
    ("tt_gmin_failed.txt", "numerical problem"),
])
def test_bad_log_fails(case, message):
    with pytest.raises(OffCurrentError, match=message):
        offcurrent.currents((CASES / case).read_text(), offcurrent.DEVICES)


@pytest.mark.parametrize("card, message", [
    ("no_version.pm", "pmos_rvt declares no version"),
    ("two_versions.pm", "different versions"),
])
def test_garbled_card_fails(card, message):
    with pytest.raises(OffCurrentError, match=message):
        offcurrent.declared_version(CASES / card)


def test_kit_cards_declare_one_version(kit):
    assert {offcurrent.declared_version(kit.models(process)) for process in ("tt", "ff", "ss")} == {"107"}


def test_release_read_from_second_line():
    assert offcurrent.osdi_release(CASES / "made_up_header.va") == "999.2.1"
    with pytest.raises(OffCurrentError, match="no BSIM-CMG release"):
        offcurrent.osdi_release(CASES / "no_release_header.va")


def test_log_without_warning_fails():
    with pytest.raises(OffCurrentError, match="version was ignored"):
        offcurrent.unrecognised_warning((CASES / "tt_no_warning.txt").read_text())


# REPORT

def test_report_table(tmp_path):
    rows = [offcurrent.Row("tt_0p70v_25c", "nmos_rvt", 0.7, 25, 16.598, 0.02),
            offcurrent.Row("ss_0p63v_100c", "nmos_rvt", 0.63, 100, 9.996, 0.03),
            offcurrent.Row("tt_0p70v_25c", "nmos_slvt", 0.7, 25, 1372.77, 0.02),
            offcurrent.Row("ss_0p63v_100c", "nmos_slvt", 0.63, 100, 0.088561, 0.03)]
    text = offcurrent.write_report(rows, tmp_path / "off.md", "alder off-current", "abc1234").read_text()
    assert "Run: `alder off-current` at commit abc1234." in text
    assert "| nmos_rvt | 16.6 | 10.0 |" in text
    assert "| nmos_slvt | 1370 | 0.0886 |" in text
