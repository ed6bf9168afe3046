import json
import re
import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from alder.corners import check_new_corners, load_corners
from alder.header import (
    SEQ_LIBS,
    THRESHOLD_KEYS,
    HeaderError,
    Units,
    cell_convention,
    leakage_groups,
    leakage_unit_scale,
    read_header,
    shipped_seq_libs,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "header"
KIT_THRESHOLDS = {"input_rise": 50.0, "input_fall": 50.0, "output_rise": 50.0, "output_fall": 50.0,
                  "slew_lower_rise": 10.0, "slew_upper_rise": 90.0, "slew_lower_fall": 10.0,
                  "slew_upper_fall": 90.0, "slew_derate": 1.0}


@pytest.fixture(scope="module")
def shipped_header():
    # About one second of parsing per kit file
    return read_header(shipped_seq_libs())


def cell_group(states, nowhen, extra=""):
    groups = "".join(
        f'leakage_power () {{ value : {value}; when : "{when}"; related_pg_pin : VDD; }}\n' for when, value in states
    )
    groups += f"leakage_power () {{ value : {nowhen}; related_pg_pin : VDD; }}\n" + extra
    library = parse_liberty(f"library (cases) {{ cell (FLOP1) {{\n{groups}}} }}")
    return library.get_groups("cell")[0]


# SHIPPED KIT FILES

def test_shipped_files_found():
    paths = shipped_seq_libs()
    assert len(paths) == len(SEQ_LIBS) == 12
    assert all(path.is_file() and "_SEQ_" in path.name for path in paths)


def test_shipped_header_reads_average(shipped_header):
    assert shipped_header.convention == "average"
    assert shipped_header.units == Units("1ps", "1pW", "1V", "1mA", (1.0, "ff"), "1kohm")
    assert shipped_header.leakage_scale_w == 1e-12
    names = {corner.name for corner in shipped_header.corners}
    assert names == {"tt_0p70v_25c", "ff_0p77v_0c", "ss_0p63v_100c"}
    assert len(shipped_header.corners) == 12


def test_shipped_thresholds(shipped_header):
    assert shipped_header.thresholds == KIT_THRESHOLDS


@pytest.mark.parametrize("limits", ["alder.limits.toml", "alder_full.limits.toml"])
def test_locked_corners_against_shipped(shipped_header, limits):
    check_new_corners(load_corners(ROOT / "signoff" / limits), shipped_header.corners)


def test_missing_flow_folder_fails(tmp_path):
    with pytest.raises(HeaderError, match=re.escape(str(tmp_path / "nokit"))):
        shipped_seq_libs(tmp_path / "nokit")


def test_missing_seq_file_fails(tmp_path):
    folder = tmp_path / "platforms" / "asap7" / "lib" / "NLDM"
    folder.mkdir(parents=True)
    (folder / "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib").write_text("")
    with pytest.raises(HeaderError, match="SEQ_RVT_FF.*no such file"):
        shipped_seq_libs(tmp_path)


# CONVENTION ON SMALL CASES

def test_case_average():
    header = read_header([CASES / "seq_TT_average.lib"])
    assert header.convention == "average"
    assert [corner.name for corner in header.corners] == ["tt_0p70v_25c"]


def test_case_worst_with_maximum_first_and_last():
    assert read_header([CASES / "seq_TT_worst.lib"]).convention == "worst"


def test_undecided_cells_follow_deciding_ones():
    header = read_header([CASES / "seq_TT_undecided.lib", CASES / "seq_TT_average.lib"])
    assert header.convention == "average"


@pytest.mark.parametrize(
    "cases, message",
    [
        (["seq_TT_vss.lib"], r"seq_TT_vss.lib: cell FLOP1: VSS leakage_power 0.5 is not zero"),
        (["seq_TT_disagree.lib"], "differs between cells"),
        (["seq_TT_average.lib", "seq_TT_worst.lib"], "differs between cells"),
        (["seq_TT_undecided.lib"], "no cell decides"),
        (["seq_TT_neither.lib"], "cell FLOP1: .* neither the mean 200 nor the maximum 300"),
        (["seq_TT_garbled.lib"], "seq_TT_garbled.lib: Liberty parse failed"),
        (["seq_TT_missing.lib"], "seq_TT_missing.lib: Liberty file not found"),
        (["seq_TT_average.lib", "seq_FF_nanowatt.lib"], "seq_FF_nanowatt.lib: units .* differ"),
        (["seq_TT_joule.lib"], "unknown leakage_power_unit '1pJ'"),
        (["seq_TT_no_threshold.lib"], "seq_TT_no_threshold.lib: slew_upper_threshold_pct_fall appears 0 times"),
        (["seq_TT_average.lib", "seq_FF_threshold.lib"],
         "seq_FF_threshold.lib: thresholds differ from .*seq_TT_average.lib: output_threshold_pct_rise 40 against 50"),
        (["seq_FF_threshold.lib", "seq_TT_average.lib"],
         "seq_TT_average.lib: thresholds differ from .*seq_FF_threshold.lib: output_threshold_pct_rise 50 against 40"),
        (["seq_TT_derate_text.lib"], "seq_TT_derate_text.lib: slew_derate_from_library is not a number"),
        (["seq_TT_slew_order.lib"], "slew_lower_threshold_pct_rise 90 is not below slew_upper_threshold_pct_rise 10"),
    ],
)
def test_bad_cases_fail(cases, message):
    with pytest.raises(HeaderError, match=message):
        read_header([CASES / case for case in cases])


# THRESHOLDS

def test_case_thresholds():
    assert read_header([CASES / "seq_TT_average.lib"]).thresholds == KIT_THRESHOLDS
    assert set(THRESHOLD_KEYS) == set(KIT_THRESHOLDS)


def changed_case(tmp_path, old, new):
    path = tmp_path / "seq_TT_changed.lib"
    text = (CASES / "seq_TT_average.lib").read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("value, passes", [("99.9", True), ("100", False), ("0.1", True), ("0", False)])
def test_threshold_just_inside_and_past_the_range(tmp_path, value, passes):
    path = changed_case(tmp_path, "input_threshold_pct_rise : 50;", f"input_threshold_pct_rise : {value};")
    if passes:
        assert read_header([path]).thresholds["input_rise"] == float(value)
    else:
        with pytest.raises(HeaderError, match=f"seq_TT_changed.lib: input_threshold_pct_rise {value} lies outside"):
            read_header([path])


@pytest.mark.parametrize("value, passes", [("0.01", True), ("0", False), ("-1", False)])
def test_slew_derate_must_be_positive(tmp_path, value, passes):
    path = changed_case(tmp_path, "slew_derate_from_library : 1;", f"slew_derate_from_library : {value};")
    if passes:
        assert read_header([path]).thresholds["slew_derate"] == float(value)
    else:
        with pytest.raises(HeaderError, match="slew_derate_from_library .* is not positive"):
            read_header([path])


def test_threshold_given_twice_fails(tmp_path):
    path = changed_case(tmp_path, "input_threshold_pct_fall : 50;",
                        "input_threshold_pct_fall : 50;\n  input_threshold_pct_fall : 50;")
    with pytest.raises(HeaderError, match="input_threshold_pct_fall appears 2 times"):
        read_header([path])


def test_no_files_fails():
    with pytest.raises(HeaderError, match="no Liberty files"):
        read_header([])


def test_file_name_without_process_fails(tmp_path):
    path = tmp_path / "seq_average.lib"
    shutil.copy(CASES / "seq_TT_average.lib", path)
    with pytest.raises(HeaderError, match="exactly one of TT, FF, SS"):
        read_header([path])


def test_tolerance_just_inside_and_past():
    # Mean 200 and maximum 300, so 0.1% is 0.2 and 0.3
    assert cell_convention(cell_group([("!D", 100), ("D", 300)], 200.19)) == "average"
    assert cell_convention(cell_group([("!D", 100), ("D", 300)], 199.81)) == "average"
    assert cell_convention(cell_group([("!D", 100), ("D", 300)], 299.71)) == "worst"
    assert cell_convention(cell_group([("!D", 300), ("D", 100)], 300.29)) == "worst"
    with pytest.raises(HeaderError, match="neither"):
        cell_convention(cell_group([("!D", 100), ("D", 300)], 200.21))
    with pytest.raises(HeaderError, match="neither"):
        cell_convention(cell_group([("!D", 300), ("D", 100)], 299.69))


def test_cell_without_states_fails():
    with pytest.raises(HeaderError, match="no VDD leakage_power group with when"):
        cell_convention(cell_group([], 200))


# LEAKAGE GROUPS

def test_leakage_groups_keep_vdd():
    vss = 'leakage_power () { value : 0; when : "D"; related_pg_pin : VSS; }\n'
    nowhen, states = leakage_groups(cell_group([("!D", 100), ("D", 300)], 200, vss))
    assert nowhen == 200.0
    assert states == [("!D", 100.0), ("D", 300.0)]


@pytest.mark.parametrize(
    "extra, message",
    [
        ('leakage_power () { value : 7; related_pg_pin : VDD; }\n', "2 VDD leakage_power groups without when"),
        ('leakage_power () { value : 7; when : "D"; related_pg_pin : VDD; }\n', "when listed twice: D"),
        ('leakage_power () { value : 7; when : "D"; related_pg_pin : VDDL; }\n', "'VDDL' is neither VDD nor VSS"),
        ('leakage_power () { value : 7; when : "D"; }\n', "one related_pg_pin"),
        ('leakage_power () { value : "7"; when : "Q"; related_pg_pin : VDD; }\n', "value is not a number"),
        ('leakage_power () { value : -0.5; related_pg_pin : VSS; }\n', "VSS leakage_power -0.5 is not zero"),
    ],
)
def test_leakage_groups_bad_fail(extra, message):
    with pytest.raises(HeaderError, match=message):
        leakage_groups(cell_group([("!D", 100), ("D", 300)], 200, extra))


# UNITS

@pytest.mark.parametrize("unit, scale", [("1pW", 1e-12), ("1nW", 1e-9), ("10uW", 1e-5), ("1W", 1.0)])
def test_leakage_unit_scale(unit, scale):
    assert leakage_unit_scale(unit) == pytest.approx(scale, rel=1e-12)


@pytest.mark.parametrize("unit", ["1pJ", "2pW", "1 pW", "pW", ""])
def test_unknown_leakage_unit_fails(unit):
    with pytest.raises(HeaderError, match="unknown leakage_power_unit"):
        leakage_unit_scale(unit)


# PARSED HEADER KEPT ON DISK

def test_kept_header_equals_parsed_and_is_read_back(tmp_path, monkeypatch):
    from alder import header as headermod
    paths = [CASES / "seq_TT_average.lib"]
    parsed = read_header(paths)
    assert headermod.read_header_kept(paths, tmp_path) == parsed
    # the second read comes from the kept file alone
    monkeypatch.setattr(headermod, "read_header", lambda paths: pytest.fail("parsed again"))
    assert headermod.read_header_kept(paths, tmp_path) == parsed


def test_kept_header_holds_thresholds(tmp_path):
    from alder import header as headermod
    paths = [CASES / "seq_TT_average.lib"]
    headermod.read_header_kept(paths, tmp_path)
    (kept,) = tmp_path.glob("header-*.json")
    assert json.loads(kept.read_text())["thresholds"] == KIT_THRESHOLDS
    assert headermod.read_header_kept(paths, tmp_path).thresholds == KIT_THRESHOLDS


@pytest.mark.parametrize("change", ["drop", "short"])
def test_kept_header_without_thresholds_is_parsed_again(tmp_path, change):
    from alder import header as headermod
    paths = [CASES / "seq_TT_average.lib"]
    headermod.read_header_kept(paths, tmp_path)
    (kept,) = tmp_path.glob("header-*.json")
    data = json.loads(kept.read_text())
    if change == "drop":
        del data["thresholds"]
    else:
        del data["thresholds"]["slew_derate"]
    kept.write_text(json.dumps(data))
    said = []
    assert headermod.read_header_kept(paths, tmp_path, warn=said.append).thresholds == KIT_THRESHOLDS
    assert said and "cannot be read" in said[0]


def test_changed_file_is_parsed_again(tmp_path):
    from alder import header as headermod
    path = tmp_path / "asap7sc7p5t_SEQ_RVT_TT_nldm_1.lib"
    shutil.copy(CASES / "seq_TT_average.lib", path)
    assert headermod.read_header_kept([path], tmp_path / "kept").convention == "average"
    shutil.copy(CASES / "seq_TT_worst.lib", path)
    assert headermod.read_header_kept([path], tmp_path / "kept").convention == "worst"
    assert len(list((tmp_path / "kept").glob("header-*.json"))) == 2


def test_garbled_kept_header_is_parsed_again(tmp_path):
    from alder import header as headermod
    paths = [CASES / "seq_TT_average.lib"]
    headermod.read_header_kept(paths, tmp_path)
    (kept,) = tmp_path.glob("header-*.json")
    kept.write_text('{"units": ')
    said = []
    assert headermod.read_header_kept(paths, tmp_path, warn=said.append) == read_header(paths)
    assert said and "cannot be read" in said[0]


def test_kept_header_of_a_missing_file_fails(tmp_path):
    from alder import header as headermod
    with pytest.raises(HeaderError, match="not found"):
        headermod.read_header_kept([tmp_path / "nokit_TT.lib"], tmp_path)
