import json

import pytest

from alder import cells, checks, report

CELL = "DFFHQNx2_ASAP7_75t_R"


def leakage_result(cell=CELL, corner="tt_0p60v_25c", t_ns=None, listed=(), extended_by=None):
    kind = cells.kind_of(cell)
    states = []
    for number, state in enumerate(kind.states()):
        t_end = (t_ns or {}).get(state.key, 2000.0)
        doublings = {2000.0: 0, 4000.0: 1, 8000.0: 2}[t_end]
        tests = (extended_by or {}).get(state.key, ["windows"] * doublings)
        entry = {"key": state.key, "levels": state.as_dict(), "when": state.when, "status": "ok",
                 "leakage_pw": 100.0 + number, "op_pw": 100.0 + number, "transient_pw": 100.0 + number,
                 "w1_a": -1e-10, "w2_a": -1e-10, "t_ns": t_end, "cpu_s": 1.0,
                 "reason": "", "extensions": doublings, "extended_by": tests}
        if state.key in listed:
            entry.update(status="unsettled", leakage_pw=None, op_pw=None, w1_a=-1.2e-10,
                         reason="windows 1.2e-10 A and 1e-10 A at T = 32000 ns")
            entry.pop("transient_pw")
        states.append(entry)
    return {"cell": cell, "corner": corner, "states": states}


def capacitance_result(cell=CELL, corner="tt_0p60v_25c"):
    kind = cells.kind_of(cell)
    pins = {}
    for pin in kind.inputs:
        entries = [{"key": h.key, "levels": h.state.as_dict(), "sense": h.sense, "follows": h.follows,
                    "status": "ok", "value_ff": 0.5, "half_ff": 0.5, "next_ff": 0.5, "late_fc": 0.01, "window_ps": 70.0,
                    "reason": "", "retries": 0} for h in kind.holding_states(pin)]
        pins[pin] = {"states": entries, "cpu_s": 2.0 * len(entries), "sessions": 1}
    return {"cell": cell, "corner": corner, "vdd": 0.6, "netlist": "sp", "pins": pins,
            "cpu_s": sum(entry["cpu_s"] for entry in pins.values())}


def write(tmp_path, name, data):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


# SLOW STATES

def test_slow_states_count_each_t_and_name_the_late_and_the_listed(tmp_path):
    late = {"CLK=1 D=1 QN=1": 8000.0, "CLK=0 D=0 QN=0": 4000.0}
    path = write(tmp_path, "a.json", leakage_result(t_ns=late, listed=("CLK=1 D=0 QN=0",)))
    counts, settled, missed = report.slow_rows([path])
    assert counts[0]["settled"] == {2000.0: 5, 4000.0: 1, 8000.0: 1}
    assert [row["state"] for row in missed] == ["CLK=1 D=0 QN=0"]
    target = tmp_path / "slow.md"
    assert report.write_slow_states([path], target, "test", 2000.0) == 1
    text = target.read_text()
    assert "`CLK=1 D=1 QN=1` | 8000" in text and "`CLK=0 D=0 QN=0` | 4000" in text
    assert "`CLK=1 D=0 QN=0` | unsettled" in text and "1.2e-10" in text


def test_slow_states_name_the_test_behind_each_doubling(tmp_path):
    late = {"CLK=1 D=1 QN=1": 8000.0, "CLK=0 D=0 QN=0": 4000.0}
    tests = {"CLK=1 D=1 QN=1": ["nodes", "windows and nodes"], "CLK=0 D=0 QN=0": ["windows"]}
    path = write(tmp_path, "a.json", leakage_result(t_ns=late, extended_by=tests))
    target = tmp_path / "slow.md"
    report.write_slow_states([path], target, "test", 2000.0)
    text = target.read_text()
    assert "2 states, of which the node test alone doubled 1 at least once" in text
    assert "`CLK=1 D=1 QN=1` | 8000 | nodes, windows and nodes |" in text
    assert "`CLK=0 D=0 QN=0` | 4000 | windows |" in text


def test_slow_states_fail_on_doublings_without_their_tests(tmp_path):
    late = {"CLK=1 D=1 QN=1": 8000.0}
    for tests in (["nodes"], ["nodes", "garbled"], None):
        result = leakage_result(t_ns=late, extended_by={"CLK=1 D=1 QN=1": tests})
        if tests is None:
            del [s for s in result["states"] if s["key"] == "CLK=1 D=1 QN=1"][0]["extended_by"]
        path = write(tmp_path, "a.json", result)
        with pytest.raises(ValueError, match="CLK=1 D=1 QN=1"):
            report.write_slow_states([path], tmp_path / "slow.md", "test", 2000.0)


def test_slow_states_without_a_late_or_listed_state_say_none(tmp_path):
    path = write(tmp_path, "a.json", leakage_result())
    target = tmp_path / "slow.md"
    assert report.write_slow_states([path], target, "test", 2000.0) == 0
    assert target.read_text().count("None.") == 2


def test_slow_states_fail_on_a_garbled_or_missing_file(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"cell\": ")
    with pytest.raises(checks.ResultError):
        report.slow_rows([garbled])
    with pytest.raises(checks.ResultError):
        report.slow_rows([tmp_path / "missing.json"])
    with pytest.raises(ValueError):
        report.slow_rows([])


# FULL LIBRARY

def test_full_rows_count_states_and_cost(tmp_path):
    leak = write(tmp_path, "a.json", leakage_result(listed=("CLK=1 D=0 QN=0",)))
    cap = write(tmp_path, "a.cap.json", capacitance_result())
    (row,) = report.full_rows([leak], [cap])
    assert (row["states"], row["ok"], row["listed"]) == (8, 7, ["CLK=1 D=0 QN=0"])
    assert row["pin_states"] == 12 and row["capacitance_cpu_s"] == 24.0
    target = report.write_full([row], tmp_path / "full.md", "test", 600.0, 8, "SIGNOFF PASS")
    text = target.read_text()
    assert "| Wall time, characterisation to sign-off | 10.0 min |" in text
    assert "7 of 8" in text and "`CLK=1 D=0 QN=0`" in text


def test_full_rows_fail_without_a_capacitance_result(tmp_path):
    leak = write(tmp_path, "a.json", leakage_result())
    with pytest.raises(ValueError, match="no capacitance result"):
        report.full_rows([leak], [])
    other = write(tmp_path, "b.cap.json", capacitance_result(corner="tt_0p70v_25c"))
    with pytest.raises(ValueError, match="no leakage result"):
        report.full_rows([leak], [other])


def test_signoff_verdict_missing_or_garbled_is_not_read(tmp_path):
    assert report.signoff_verdict(tmp_path / "missing.json").startswith("not read")
    garbled = tmp_path / "report.json"
    garbled.write_text("[1, 2")
    assert report.signoff_verdict(garbled).startswith("not read")
    garbled.write_text(json.dumps({"checks": {}}))
    assert report.signoff_verdict(garbled).startswith("not read")
    garbled.write_text(json.dumps({"verdict": "FAIL"}))
    assert report.signoff_verdict(garbled) == "SIGNOFF FAIL"


# WINDOW SWEEP

def window_row(least, value, window, state="A=0 B=0", sense="rise", drive=0.3):
    return {"cell": "NAND2xp5_ASAP7_75t_SL", "corner": "ss_0p63v_100c", "pin": "B", "least_ps": least,
            "ramp_ps": 20.0, "state": state, "sense": sense, "value_ff": value, "window_ps": window,
            "drive_ff": drive}


def test_window_table_sorts_the_windows_and_marks_an_extended_one():
    rows = [window_row(50.0, 0.2766, 70.0), window_row(10.0, 0.2804, 43.0),
            window_row(10.0, 0.2954, 30.0, "A=0 B=1", "fall", 0.31), window_row(50.0, 0.2948, 70.0, "A=0 B=1", "fall", 0.31)]
    lines = report.window_table(rows)
    header = next(line for line in lines if line.startswith("| Cell"))
    assert header.index("+ 10 ps") < header.index("+ 50 ps")
    rise = next(line for line in lines if "`A=0 B=0`" in line)
    fall = next(line for line in lines if "`A=0 B=1`" in line)
    assert "| 0.2804 (43) | 0.2766 | 0.3000 |" in rise
    assert "| 0.2954 | 0.2948 | 0.3100 |" in fall


def test_window_table_without_a_drive_or_a_window_fails():
    with pytest.raises(ValueError, match="no drive value"):
        report.window_table([window_row(10.0, 0.28, 30.0, drive=None)])
    with pytest.raises(ValueError, match=r"has no value at \+ 50 ps"):
        report.window_table([window_row(10.0, 0.28, 30.0), window_row(50.0, 0.29, 70.0, "A=0 B=1", "fall")])


def test_sweep_report_holds_every_table(tmp_path):
    ramp = {"ramp_ps": 40.0, "state": "A=0 B=0", "sense": "rise", "value_ff": 0.28, "half_ff": 0.281,
            "next_ff": 0.282, "window_ps": 90.0, "late_fc": -0.0075, "earlier_ff": 0.276}
    drive = {"current_ua": 20.0, "state": "A=0 B=0", "sense": "rise", "charge_ff": 0.28, "drive_ff": 0.27,
             "ratio": 1.037}
    tail = dict(drive, cell="NAND2xp5_ASAP7_75t_SL", pin="B", corner="ss_0p63v_100c", earlier_ff=0.283, ratio=0.95,
                drive_ff=0.2947, **{"pass": True})
    target = report.write_sweep([ramp], [drive], [tail], [window_row(50.0, 0.2766, 70.0)], tmp_path / "sweep.md",
                                "make signoff-full")
    text = target.read_text()
    assert "| 40 | `A=0 B=0` | rise | 0.2800 | 0.2810 | 0.2820 | 90.0 | -0.0075 | 0.2760 |" in text
    assert "| 20 | `A=0 B=0` | rise | 0.2800 | 0.2700 | 1.0370 |" in text
    assert "| 0.2800 | 0.2830 | 0.2947 | 0.9500 | pass |" in text
    assert "| + 50 ps (fF) |" in text and "| 0.2766 | 0.3000 |" in text
