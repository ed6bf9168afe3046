import re
import shutil
from pathlib import Path

import pytest

from alder import cells, decks, downstream, ngspice, wholesim
from alder.measure import leakage
from alder.corners import load_corners

ROOT = Path(__file__).resolve().parent.parent
CORNER = {c.name: c for c in load_corners(ROOT / "signoff/alder.limits.toml")}["tt_0p70v_25c"]
CELLS = ["DFFHQNx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]
TINY = ROOT / "tests" / "cases" / "downstream" / "wholesim_dff_inv.json"
# CLK rises with D=1, then D falls with CLK high: QN=0, q=1
VECTORS = ({"clk": 0, "d": 1}, {"clk": 1, "d": 1}, {"clk": 1, "d": 0})
LEVELS = {"clk": 1, "d": 0, "n5": 0, "q": 1}
DFF, INV = CELLS[0], CELLS[1]
HELD = {DFF: "CLK=1 D=0 QN=0", INV: "A=0"}


def tiny():
    return downstream.read_netlist(TINY, "dff_inv")


def _instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("x")}


# DECK

def test_deck_sets_no_initial_condition(kit, netlists):
    text = wholesim.deck(tiny(), VECTORS, CORNER, kit, netlists, decks.Timing(decks.T_START_S)).lower()
    assert not re.search(r"^\s*\.ic\b", text, re.M)
    assert ".nodeset" not in text
    assert not re.search(r"\buic\b", text)


def test_deck_follows_each_subckt_port_order(kit, netlists, tmp_path):
    text = wholesim.deck(tiny(), VECTORS, CORNER, kit, netlists, decks.Timing(decks.T_START_S))
    lines = _instances(text)
    # Liberty gives A then Y, the kit's subckt A VDD VSS Y
    assert lines["x_abc_7_out"] == ["n5", "vdd", "vss", "q", "INVx1_ASAP7_75t_R"]
    assert lines["xstage"] == ["clk", "d", "n5", "vdd", "vss", "DFFHQNx2_ASAP7_75t_R"]
    shuffled = tmp_path / "netlists"
    shutil.copytree(netlists, shuffled)
    copy = shuffled / "R" / "INVx1_ASAP7_75t_R.cdl"
    copy.write_text(copy.read_text().replace(".SUBCKT INVx1_ASAP7_75t_R A VDD VSS Y",
                                             ".SUBCKT INVx1_ASAP7_75t_R VSS y VDD a"))
    text = wholesim.deck(tiny(), VECTORS, CORNER, kit, shuffled, decks.Timing(decks.T_START_S))
    assert _instances(text)["x_abc_7_out"] == ["vss", "q", "vdd", "n5", "INVx1_ASAP7_75t_R"]


def test_constants_go_to_the_rails(kit, netlists):
    netlist = downstream.Netlist(
        "tied", {"a": ("input", 2), "y": ("output", 3), "z": ("output", 4)},
        {"gate": downstream.Instance("gate", "NAND2xp5_ASAP7_75t_R", {"A": 2, "B": "1", "Y": 3}, {}),
         "low": downstream.Instance("low", "INVx1_ASAP7_75t_R", {"A": "0", "Y": 4}, {})})
    text = wholesim.deck(netlist, ({"a": 0}, {"a": 1}), CORNER, kit, netlists, decks.Timing(decks.T_START_S))
    lines = _instances(text)
    assert lines["xgate"] == ["a", "vdd", "vdd", "vss", "y", "NAND2xp5_ASAP7_75t_R"]
    assert lines["xlow"] == ["vss", "vdd", "vss", "z", "INVx1_ASAP7_75t_R"]
    assert "s0_v_vdd" not in text and "s0_v_vss" not in text


def test_one_source_per_input_port(kit, netlists):
    text = wholesim.deck(tiny(), VECTORS, CORNER, kit, netlists, decks.Timing(decks.T_START_S))
    sources = [line.split()[:3] for line in text.splitlines() if line.startswith("vin_")]
    assert sorted(sources) == [["vin_clk", "clk", "0"], ["vin_d", "d", "0"]]
    with pytest.raises(ValueError, match="vector 1"):
        wholesim.deck(tiny(), (VECTORS[0], {"clk": 1}), CORNER, kit, netlists, decks.Timing(decks.T_START_S))


# ONE RUN

def _log(**values):
    lines = ["alder state 0 begin"] + [f"s0_{name} = {value:e}" for name, value in values.items()]
    return "\n".join(lines + ["alder state 0 end"]) + "\n"


def _finals(**changes):
    voltages = {name: level * CORNER.vdd for name, level in LEVELS.items()}
    voltages.update(changes)
    return {leakage.measure_name(name): value for name, value in voltages.items()}


def _evaluate(log, retry=0, extensions=0):
    return wholesim.evaluate(log, LEVELS, decks.Timing(decks.T_START_S, retry), extensions, CORNER.vdd)


def test_missing_window_measure_fails():
    log = _log(w1=-1e-10, n1=30, n2=30, **_finals())
    assert _evaluate(log)[0] == "retry"
    outcome, record = _evaluate(log, retry=leakage.MAX_RETRIES)
    assert outcome == "failed"
    assert "missing w2" in record["reason"]


def test_aborted_run_is_its_own_reason():
    log = _log(w1=-1e-10, n1=30, n2=30, **_finals(n5=CORNER.vdd)).replace(
        "alder state 0 begin\n", "alder state 0 begin\ndoAnalyses: TRAN:  Timestep too small; time = 1e-09\n"
        "tran simulation(s) aborted\n")
    assert _evaluate(log)[0] == "retry"
    outcome, record = _evaluate(log, retry=leakage.MAX_RETRIES)
    assert outcome == "failed"
    assert record["reason"] == "doAnalyses: TRAN:  Timestep too small; time = 1e-09; tran simulation(s) aborted"


def test_log_without_the_block_is_a_job_error():
    with pytest.raises(ngspice.JobError):
        _evaluate("ngspice-45 done\n")


def test_net_at_the_wrong_rail_fails_naming_it():
    outcome, record = _evaluate(_log(w1=-1e-10, w2=-1e-10, n1=30, n2=30, **_finals(n5=CORNER.vdd)))
    assert outcome == "failed"
    assert record["reason"].startswith("n5 0.7 V is not level 0")


def test_level_within_ten_percent_of_vdd():
    inside = _log(w1=-1e-10, w2=-1e-10, n1=30, n2=30, **_finals(q=0.631))
    past = _log(w1=-1e-10, w2=-1e-10, n1=30, n2=30, **_finals(q=0.629))
    assert _evaluate(inside)[0] == "settled"
    outcome, record = _evaluate(past)
    assert outcome == "failed" and "q 0.629 V" in record["reason"]


# START TIME

def write_results(root, times=None, change=None):
    """Per-cell result files of the tiny netlist's cells at CORNER, every state ok at 2 us but those in times."""
    for cell in (DFF, INV):
        states = [{"key": state.key, "levels": state.as_dict(), "status": "ok", "leakage_pw": 10.0, "reason": "",
                   "t_ns": (times or {}).get((cell, state.key), 2000.0)}
                  for state in cells.kind_of(cell).states()]
        result = {"cell": cell, "corner": CORNER.name, "states": states}
        if change:
            change(cell, result)
        leakage.write_json(result, root / CORNER.name / f"{cell}.json")
    return root


def _start(results):
    netlist = tiny()
    return wholesim.start_time(netlist, downstream.states(netlist, downstream.simulate(netlist, VECTORS)),
                               results, CORNER.name)


@pytest.mark.parametrize("dff_ns, inv_ns, cell", [(8000.0, 4000.0, DFF), (4000.0, 8000.0, INV)])
def test_start_is_the_longest_hold_of_the_states_held(tmp_path, dff_ns, inv_ns, cell):
    # a state that no instance holds does not count, however long it took
    times = {(DFF, HELD[DFF]): dff_ns, (INV, HELD[INV]): inv_ns, (DFF, "CLK=0 D=0 QN=0"): 64000.0}
    t_start, found, key = _start(write_results(tmp_path, times))
    assert t_start == pytest.approx(8e-6)
    assert (found, key) == (cell, HELD[cell])


def test_missing_result_file_stops_the_run(tmp_path):
    results = write_results(tmp_path)
    (results / CORNER.name / f"{INV}.json").unlink()
    with pytest.raises(downstream.DownstreamError, match=f"no leakage result for {INV} .* holds in A=0: .*{INV}.json"):
        _start(results)


def test_garbled_result_file_stops_the_run(tmp_path):
    results = write_results(tmp_path)
    (results / CORNER.name / f"{DFF}.json").write_text('{"cell": "DFFHQNx2_ASAP7_75t_R", "states": [')
    with pytest.raises(downstream.DownstreamError, match=f"{DFF}.json: not JSON"):
        _start(results)


def test_held_state_absent_from_the_result_stops_the_run(tmp_path):
    def drop(cell, result):
        result["states"] = [entry for entry in result["states"] if entry["key"] != HELD[DFF]]
    results = write_results(tmp_path, change=drop)
    with pytest.raises(downstream.DownstreamError, match=f"{DFF}.json: no record of state {HELD[DFF]}"):
        _start(results)


@pytest.mark.parametrize("status", ["unsettled", "failed", "rejected"])
def test_held_state_not_ok_stops_the_run(tmp_path, status):
    def spoil(cell, result):
        for entry in result["states"]:
            if cell == INV and entry["key"] == HELD[INV]:
                entry.update(status=status, leakage_pw=None, reason="windows 1 A and 2 A")
    results = write_results(tmp_path, change=spoil)
    with pytest.raises(downstream.DownstreamError, match=f"{INV}.json: state A=0, which the pattern holds, is {status}"):
        _start(results)


@pytest.mark.parametrize("t_ns", [None, "2000", 0.0, float("nan")])
def test_held_state_without_a_time_stops_the_run(tmp_path, t_ns):
    def spoil(cell, result):
        for entry in result["states"]:
            if cell == DFF and entry["key"] == HELD[DFF]:
                entry["t_ns"] = t_ns
    results = write_results(tmp_path, change=spoil)
    with pytest.raises(downstream.DownstreamError, match=f"state {HELD[DFF]} has T"):
        _start(results)


# WHOLE DESIGN

def _fake_run(log, folders_seen):
    def run(folder, deck_name, deck_text, osdi):
        folders_seen.append(Path(folder).name)
        return ngspice.Run(Path(folder), log, 0, 0.5)
    return run


SETTLED = _log(w1=-1e-10, w2=-1e-10, n1=30, n2=30, **_finals())
MOVING = _log(w1=-1.03e-10, w2=-1e-10, n1=30, n2=30, **_finals())


def _whole(kit, netlists, run_folder, results):
    """The cli's row of the tiny netlist: start from the results, run, judge against OpenSTA's 70 pW."""
    netlist = tiny()
    t_start, cell, key = _start(results)
    result = wholesim.simulate(netlist, VECTORS, downstream.simulate(netlist, VECTORS).nets, CORNER, kit,
                               netlists, run_folder, t_start)
    row = {**result, "library": "libA", "design": "dff_inv", "start_cell": cell, "start_state": key,
           "sta_pw": 70.0}
    row["difference"], row["pass"] = downstream.spice_verdict(row["status"], row["power_pw"], row["sta_pw"])
    return row


def test_whole_run_that_settles_at_its_start_passes_in_one_run(kit, netlists, tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(ngspice, "run", _fake_run(SETTLED, seen))
    results = write_results(tmp_path / "results", {(DFF, HELD[DFF]): 16000.0})
    row = _whole(kit, netlists, tmp_path / "run", results)
    assert seen == ["t16000ns_r0"]
    assert row["status"] == "ok" and row["pass"]
    assert row["t_start_ns"] == row["t_ns"] == pytest.approx(16000.0)
    assert (row["start_cell"], row["start_state"], row["extensions"]) == (DFF, HELD[DFF], 0)
    assert wholesim.verdict([row], {}) == ([], [], [])


def test_whole_run_still_moving_after_one_extension_is_unsettled(kit, netlists, tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(ngspice, "run", _fake_run(MOVING, seen))
    results = write_results(tmp_path / "results", {(INV, HELD[INV]): 4000.0})
    row = _whole(kit, netlists, tmp_path / "run", results)
    # the per-cell limit does not apply: the start and one doubling, then it stops
    assert seen == ["t4000ns_r0", "t8000ns_r0"]
    assert row["status"] == "unsettled" and row["power_pw"] is None and not row["pass"]
    assert row["extensions"] == row["extension_limit"] == wholesim.WHOLE_EXTENSIONS == 1
    assert row["t_start_ns"] == pytest.approx(4000.0) and row["t_ns"] == pytest.approx(8000.0)
    failed, listed, stale = wholesim.verdict([row], {})
    assert (failed, listed, stale) == ([row], [], [])
    failed, listed, stale = wholesim.verdict([row], {"libA/dff_inv": "moving at 8 us"})
    assert (failed, listed, stale) == ([], [row], [])


def test_pending_row_lists_an_unsettled_run_alone():
    row = {"library": "libA", "design": "dff_inv", "status": "failed", "pass": False}
    failed, listed, stale = wholesim.verdict([row], {"libA/dff_inv": "moving at 8 us"})
    assert (failed, listed, stale) == ([row], [], [])


def test_pending_row_over_a_passing_run_is_stale():
    rows = [{"library": "libA", "design": "dff_inv", "status": "ok", "pass": True},
            {"library": "libB", "design": "dff_inv", "status": "unsettled", "pass": False}]
    pending = {"libA/dff_inv": "moving at 8 us", "libB/dff_inv": "moving at 8 us", "libC/dff_inv": "not run here"}
    failed, listed, stale = wholesim.verdict(rows, pending)
    assert (failed, listed, stale) == ([], [rows[1]], ["libA/dff_inv"])


def test_missing_measure_retries_then_fails(kit, netlists, tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(ngspice, "run", _fake_run(_log(w1=-1e-10, n1=30, n2=30, **_finals()), seen))
    netlist = tiny()
    result = wholesim.simulate(netlist, VECTORS, downstream.simulate(netlist, VECTORS).nets, CORNER, kit,
                               netlists, tmp_path, decks.T_START_S)
    assert result["status"] == "failed" and result["power_pw"] is None
    assert result["retries"] == leakage.MAX_RETRIES
    assert len(seen) == leakage.MAX_RETRIES + 1


def test_python_levels_must_cover_every_net(kit, netlists, tmp_path):
    with pytest.raises(ValueError, match="n5"):
        wholesim.simulate(tiny(), VECTORS, {2: 1, 3: 0, 4: 1}, CORNER, kit, netlists, tmp_path, decks.T_START_S)


def test_flip_flop_drives_inverter_in_ngspice(kit, netlists, tmp_path):
    netlist = tiny()
    trace = downstream.simulate(netlist, VECTORS)
    result = wholesim.simulate(netlist, VECTORS, trace.nets, CORNER, kit, netlists, tmp_path, t_start=200e-9)
    assert result["status"] == "ok", result["reason"]
    assert result["power_pw"] > 0
    assert result["cpu_s"] < 60
    assert set(result["nets"]) == set(LEVELS)
    for name, level in LEVELS.items():
        assert leakage.on_rail(result["nets"][name], level, CORNER.vdd), name
