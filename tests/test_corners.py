from pathlib import Path

import pytest

from alder.corners import MODELS, NEW_CORNERS, Corner, CornerError, check_new_corners, corner_name, load_corners
from alder.header import ShippedCorner

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "alder.limits.toml"
FULL_LIMITS = ROOT / "signoff" / "alder_full.limits.toml"
CASES = ROOT / "tests" / "cases" / "corners"


def corner(process, vdd, temp):
    return Corner(corner_name(process, vdd, temp), process, vdd, temp, MODELS[process])


def shipped(process, vdd, temp):
    return ShippedCorner(corner_name(process, vdd, temp), process, vdd, temp, "RVT", Path("none.lib"))


# The shipped sequential libraries sit at these three corners
SHIPPED = [shipped("tt", 0.7, 25.0), shipped("ff", 0.77, 0.0), shipped("ss", 0.63, 100.0)]


# LIMITS FILE

def test_locked_limits_load():
    corners = load_corners(LIMITS)
    assert [c.name for c in corners] == ["ff_0p77v_125c", "tt_0p70v_25c"]
    assert [c.models for c in corners] == ["7nm_FF", "7nm_TT"]
    assert corners[0].vdd == 0.77
    assert corners[0].temp == 125


def test_full_limits_hold_both_new_corners():
    names = [c.name for c in load_corners(FULL_LIMITS)]
    assert NEW_CORNERS <= set(names)
    assert names == ["tt_0p60v_25c", "ff_0p77v_125c", "tt_0p70v_25c", "ff_0p77v_0c", "ss_0p63v_100c"]


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(CornerError, match="not found"):
        load_corners(tmp_path / "alder.limits.toml")


@pytest.mark.parametrize(
    "case, message",
    [
        ("missing_vdd.toml", "missing key 'vdd'"),
        ("unknown_process.toml", "unknown process 'fs'"),
        ("wrong_kit.toml", "kit 'nokit'"),
        ("name_mismatch.toml", "does not match"),
        ("garbled.toml", "not valid TOML"),
        ("repeated.toml", "listed twice"),
    ],
)
def test_bad_limits_fail(case, message):
    with pytest.raises(CornerError, match=message):
        load_corners(CASES / case)


def test_corner_names():
    assert corner_name("tt", 0.6, 25) == "tt_0p60v_25c"
    assert corner_name("ff", 0.77, 125.0) == "ff_0p77v_125c"
    assert corner_name("ss", 0.63, -40) == "ss_0p63v_m40c"
    assert corner_name("tt", 0.7009, 125.5) == "tt_0p7009v_125p5c"


# NEW AGAINST SHIPPED

@pytest.mark.parametrize("limits", [LIMITS, FULL_LIMITS])
def test_locked_new_corners_pass(limits):
    check_new_corners(load_corners(limits), SHIPPED)


def test_shipped_corner_given_as_new_fails():
    corners = [corner("tt", 0.7, 25)]
    with pytest.raises(CornerError, match="declared new but a shipped library has it"):
        check_new_corners(corners, SHIPPED, new={"tt_0p70v_25c"})


def test_new_corner_given_as_shipped_fails():
    corners = load_corners(FULL_LIMITS)
    with pytest.raises(CornerError, match="tt_0p60v_25c is declared shipped"):
        check_new_corners(corners, SHIPPED, new={"ff_0p77v_125c"})


def test_limits_without_a_new_corner_fail():
    with pytest.raises(CornerError, match="no new corner in the limits"):
        check_new_corners([corner("tt", 0.7, 25), corner("ss", 0.63, 100)], SHIPPED)


def test_supply_within_1mv_is_shipped():
    with pytest.raises(CornerError, match="declared new"):
        check_new_corners([corner("tt", 0.7009, 25)], SHIPPED, new={"tt_0p7009v_25c"})
    with pytest.raises(CornerError, match="declared new"):
        check_new_corners([corner("tt", 0.6991, 25)], SHIPPED, new={"tt_0p6991v_25c"})
    check_new_corners([corner("tt", 0.7011, 25)], SHIPPED, new={"tt_0p7011v_25c"})
    check_new_corners([corner("tt", 0.6989, 25)], SHIPPED, new={"tt_0p6989v_25c"})


def test_process_and_temperature_make_a_corner_new():
    check_new_corners([corner("ss", 0.7, 25)], SHIPPED, new={"ss_0p70v_25c"})
    check_new_corners([corner("tt", 0.7, 26)], SHIPPED, new={"tt_0p70v_26c"})


@pytest.mark.parametrize("temp", [125.0, -40.0])
def test_temperature_at_limit_passes(temp):
    new = corner("tt", 0.6, temp)
    check_new_corners([new], SHIPPED, new={new.name})


@pytest.mark.parametrize("temp", [125.5, -40.5])
def test_temperature_past_limit_fails(temp):
    new = corner("tt", 0.6, temp)
    with pytest.raises(CornerError, match="outside -40 to 125 C"):
        check_new_corners([new], SHIPPED, new={new.name})


def test_no_shipped_corners_fails():
    with pytest.raises(CornerError, match="no shipped corners"):
        check_new_corners(load_corners(LIMITS), [])
