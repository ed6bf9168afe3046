import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from alder import cells, checks, decks, holdbenchmark, kit as kitmod, ngspice
from alder.measure import leakage
from alder.corners import load_corners

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {c.name: c for c in load_corners(ROOT / "signoff/alder.limits.toml")}
CELLS = ["DFFHQNx2_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]


# SETTLE

def test_settle_just_inside_passes():
    assert leakage.settled(1.0099e-10, 1.0e-10, 20, 20)


def test_settle_just_past_extends():
    assert not leakage.settled(1.0101e-10, 1.0e-10, 20, 20)
    assert not leakage.settled(0.9899e-10, 1.0e-10, 20, 20)


def test_settle_needs_twenty_points_a_window():
    assert not leakage.settled(1e-10, 1e-10, 19, 20)
    assert not leakage.settled(1e-10, 1e-10, 20, 19)


def _track(extensions, retry=0):
    kind = cells.KINDS["INVx1"]
    return kind, leakage.Track(0, kind.states()[0], decks.Timing(decks.T_START_S * 2 ** extensions, retry),
                               extensions)


# input source currents and output levels of the kinds used here, overridden by name
INPUT_CURRENTS = {"in_a": -1.7e-12, "in_clk": -1.7e-12, "in_ena": 1.7e-12, "in_se": 1.7e-12}
OUTPUT_LEVELS = {"o_y": 0.0, "oh_y": 0.0, "o_gclk": 0.0, "oh_gclk": 0.0}


def _block(**values):
    block = ngspice.Block(0, closed=True)
    block.values = {f"s0_{name}": value for name, value in {**INPUT_CURRENTS, **OUTPUT_LEVELS, **values}.items()}
    return block


def test_unsettled_state_extends_then_is_listed_without_value():
    kind, track = _track(0)
    corner = CORNERS["tt_0p70v_25c"]
    block = _block(w1=-1.03e-10, w2=-1.0e-10, n1=30, n2=30, q_final=0.7)
    assert leakage.evaluate(track, block, kind, corner, []) == "extend"
    assert track.record["settle_miss"] == "windows"
    kind, track = _track(leakage.MAX_EXTENSIONS)
    assert leakage.evaluate(track, block, kind, corner, []) == "unsettled"
    assert "windows" in track.record["reason"]
    assert "leakage_pw" not in track.record


def test_wrong_level_is_a_numerical_failure():
    kind, track = _track(0)
    corner = CORNERS["tt_0p70v_25c"]
    block = _block(w1=-1.0e-10, w2=-1.0e-10, n1=30, n2=30, q_final=0.2)
    assert leakage.evaluate(track, block, kind, corner, []) == "retry"
    kind, track = _track(0, retry=leakage.MAX_RETRIES)
    assert leakage.evaluate(track, block, kind, corner, []) == "failed"


# CLOCK-GATE WRITES WITHOUT A TRIGGER

GATE = cells.KINDS["ICGx3"]
GATE_LOW = [state for state in GATE.states() if GATE.internal_rule(state.as_dict()) == 0]


def _gate_block(state, vdd, comp, target):
    final = GATE.output_level(state, "GCLK") * vdd
    return _block(w1=-1.0e-10, w2=-1.0e-10, n1=30, n2=30, q_comp=comp, q_target=target, q_final=final)


@pytest.mark.parametrize("state", GATE_LOW, ids=lambda state: state.key)
def test_clock_gate_low_write_passes_on_levels_alone(state):
    corner = CORNERS["tt_0p70v_25c"]
    assert "t_write" not in leakage.needed_measures(GATE, state, [])
    track = leakage.Track(0, state, decks.Timing(decks.T_START_S))
    block = _gate_block(state, corner.vdd, comp=corner.vdd, target=0.0)
    assert leakage.evaluate(track, block, GATE, corner, []) == "settled", track.record.get("reason")


@pytest.mark.parametrize("state", GATE_LOW, ids=lambda state: state.key)
def test_clock_gate_low_write_fails_on_a_wrong_level(state):
    corner = CORNERS["tt_0p70v_25c"]
    for comp, target in ((corner.vdd, corner.vdd), (0.0, 0.0), (0.2 * corner.vdd, 0.0)):
        track = leakage.Track(0, state, decks.Timing(decks.T_START_S, leakage.MAX_RETRIES))
        block = _gate_block(state, corner.vdd, comp, target)
        assert leakage.evaluate(track, block, GATE, corner, []) == "failed", (comp, target)
        assert "is not level" in track.record["reason"]


def test_clock_gate_has_five_low_states():
    assert len(GATE_LOW) == 5


def test_rail_is_ten_percent_of_vdd_on_either_side():
    assert leakage.on_rail(0.769, 1, 0.7) and leakage.on_rail(0.631, 1, 0.7)
    assert not leakage.on_rail(0.771, 1, 0.7) and not leakage.on_rail(0.629, 1, 0.7)
    assert leakage.on_rail(-0.069, 0, 0.7) and leakage.on_rail(0.069, 0, 0.7)
    assert not leakage.on_rail(-0.071, 0, 0.7) and not leakage.on_rail(0.071, 0, 0.7)


def test_runaway_initial_solution_fails_the_level_check():
    """BUFx2_SL at ff_0p77v_0c, A=1: the initial solution put Y at 2.1e16 V and the windows agreed."""
    kind = cells.KINDS["BUFx2"]
    corner = CORNERS["tt_0p70v_25c"]
    track = leakage.Track(0, kind.state(A=1), decks.Timing(decks.T_START_S, leakage.MAX_RETRIES))
    block = _block(w1=2.148658e19, w2=2.148726e19, n1=261, n2=271, q_final=2.148854e16)
    assert leakage.evaluate(track, block, kind, corner, []) == "failed"
    assert "is not level 1" in track.record["reason"]


@pytest.mark.parametrize("scheme", sorted(decks.HOLD_CAP_S))
def test_retry_halves_the_write_grid_and_never_the_hold_step(scheme):
    for t_end in (2e-6, 64e-6):
        first, second, third = (decks.Timing(t_end, retry, scheme=scheme) for retry in range(3))
        assert second.dense == pytest.approx(first.dense / 2)
        assert third.dense == pytest.approx(first.dense / 4)
        assert first.tmax == second.tmax == third.tmax
    assert decks.Timing(64e-6, 2, scheme=scheme).tmax == decks.HOLD_CAP_S[scheme]


# ACCEPTANCE

def test_acceptance_just_inside_five_percent():
    assert leakage.accepted(104.99, 100.0)
    assert leakage.accepted(95.01, 100.0)


def test_acceptance_just_past_five_percent():
    assert not leakage.accepted(105.01, 100.0)
    assert not leakage.accepted(94.99, 100.0)


def test_acceptance_floor_decides_below_ten_picowatts():
    assert leakage.accepted(8.45, 8.0)
    assert not leakage.accepted(8.55, 8.0)


# WRITE SEQUENCES

def test_every_sequence_ends_on_the_state():
    for kind in cells.KINDS.values():
        for state in kind.states():
            sequence = kind.sequence(state)
            final = sequence.vectors[-1]
            assert {pin: final[pin] for pin in kind.inputs} == {p: state.as_dict()[p] for p in kind.inputs}
            assert sequence.final_level == kind.output_level(state, kind.observe)
            if kind.sequential:
                stored = (kind.internal_rule or (lambda levels: levels[kind.observe]))(state.as_dict())
                assert sequence.complement_level == 1 - sequence.target_level
                assert sequence.target_level == stored


def test_unreachable_state_is_refused():
    kind = cells.KINDS["DHLx1"]
    with pytest.raises(ValueError):
        kind.state(CLK=1, D=1, Q=0)


def test_state_counts():
    assert [len(cells.KINDS[k].states()) for k in ("DFFHQNx2", "DHLx1", "INVx1")] == [8, 6, 2]


# Every state of CELLS is ok at both CI corners. A state that is not
# would stand here as (corner, cell, key): status.
NOT_OK = {}


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_writes_give_complement_then_target(corner, netlists, tmp_path):
    """Every write of the three kinds, simulated once per corner."""
    kit = kitmod.Kit()
    for cell in CELLS:
        result = leakage.characterise(cell, CORNERS[corner], kit, netlists, tmp_path / "runs",
                                      tmp_path / "results", progress=lambda line: None)
        kind = cells.kind_of(cell)
        vdd = CORNERS[corner].vdd
        assert len(result["states"]) == len(kind.states()), cell
        assert [record["key"] for record in result["states"]] == [state.key for state in kind.states()]
        for state, record in zip(kind.states(), result["states"]):
            sequence = kind.sequence(state)
            expected = NOT_OK.get((corner, cell, state.key), "ok")
            assert record["status"] == expected, (cell, record["key"], record["reason"])
            levels = record["observed"]
            if sequence.complement_end is not None:
                assert leakage.on_rail(levels["q_comp"], sequence.complement_level, vdd)
                assert leakage.on_rail(levels["q_target"], sequence.target_level, vdd)
                assert 0 < record["t_write_ps"] < decks.STEP_S * 1e12
            assert leakage.on_rail(levels["q_final"], kind.output_level(state, kind.observe), vdd)
            if record["status"] == "ok":
                _check_input_power(kind, state, record, vdd)


def _check_input_power(kind, state, record, vdd):
    """Input power by hand from the logged currents, and against the .op as a second run."""
    by_hand = sum(vdd * -record["inputs_a"][pin] * 1e12 for pin in kind.inputs if state.as_dict()[pin])
    assert record["input_pw"] == pytest.approx(by_hand, rel=1e-9, abs=1e-12)
    assert record["input_pw"] == pytest.approx(record["op_input_pw"], rel=0.05, abs=0.01), record["key"]
    # a gate held high feeds tunnelling current into the cell, so a high pin adds power
    high = [pin for pin in kind.inputs if state.as_dict()[pin]]
    assert (record["input_pw"] > 0.1) == bool(high), (record["key"], record["input_pw"])


# JOB ERRORS

def _run_cli(tmp_path, netlists, *extra, env=None):
    command = [sys.executable, "-m", "alder", "--netlists", str(netlists), "--runs", str(tmp_path / "runs"),
               "--results", str(tmp_path / "results"), *extra]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)


def test_garbled_meas_line_fails_and_writes_no_result(tmp_path, netlists):
    templates = tmp_path / "templates"
    shutil.copytree(decks.TEMPLATES, templates)
    block = templates / "leakage_state.sp"
    block.write_text(block.read_text().replace("avg i(vdd) from=${w2_from}", "avg i(vdd from=${w2_from}"))
    completed = _run_cli(tmp_path, netlists, "--templates", str(templates), "leakage",
                         "--cells", "INVx1_ASAP7_75t_R", "--corners", "tt_0p70v_25c")
    assert completed.returncode != 0
    assert "error" in completed.stderr
    assert not list((tmp_path / "results").rglob("*.json"))


def test_missing_osdi_fails_and_writes_no_result(tmp_path, netlists):
    pdk = tmp_path / "pdk"
    real = kitmod.Kit().osdi().parents[2]
    (pdk / "asap7" / "models").mkdir(parents=True)
    for part in ("netlist", "models/ngspice"):
        (pdk / "asap7" / part).parent.mkdir(parents=True, exist_ok=True)
        (pdk / "asap7" / part).symlink_to(real / part)
    (pdk / "asap7" / "models" / "osdi").mkdir()
    env = dict(__import__("os").environ, PDK_ROOT=str(pdk))
    completed = _run_cli(tmp_path, netlists, "leakage", "--cells", "INVx1_ASAP7_75t_R",
                         "--corners", "tt_0p70v_25c", env=env)
    assert completed.returncode != 0
    assert "osdi" in completed.stderr.lower()
    assert not list((tmp_path / "results").rglob("*.json"))


def test_osdi_that_does_not_load_is_a_job_error(tmp_path, netlists):
    broken = tmp_path / "bsimcmg.osdi"
    broken.write_text("not a shared object\n")
    kind = cells.KINDS["INVx1"]
    kit = kitmod.Kit()
    subckt = kitmod.read_subckt(netlists / "R" / "INVx1_ASAP7_75t_R.cdl", "INVx1_ASAP7_75t_R")
    deck = leakage.session_deck("INVx1_ASAP7_75t_R", CORNERS["tt_0p70v_25c"], "probe", kind,
                                list(enumerate(kind.states())), decks.Timing(decks.T_START_S), kit, subckt,
                                netlists / "R" / "INVx1_ASAP7_75t_R.cdl")
    with pytest.raises(ngspice.JobError):
        ngspice.run(tmp_path / "run", "leakage.sp", deck, broken)


def test_missing_line_buffer_is_a_job_error(tmp_path, monkeypatch):
    real = ngspice.shutil.which
    monkeypatch.setattr(ngspice.shutil, "which", lambda name: None if name == "stdbuf" else real(name))
    with pytest.raises(ngspice.JobError, match="stdbuf"):
        ngspice.run(tmp_path / "run", "leakage.sp", "* empty\n.end\n", kitmod.Kit().osdi())


def test_measure_missing_from_every_state_is_a_job_error():
    kind, track = _track(0)
    blocks = {0: _block(w1=-1e-10, n1=30, n2=30, q_final=0.7)}
    with pytest.raises(ngspice.JobError):
        leakage.missing_everywhere(blocks, [track], kind, [])


def test_node_measure_missing_from_every_state_is_a_job_error():
    kind, track = _track(0)
    blocks = {0: _block(w1=-1e-10, w2=-1e-10, n1=30, n2=30, q_final=0.7)}
    leakage.missing_everywhere(blocks, [track], kind, [])
    with pytest.raises(ngspice.JobError, match="v_net1"):
        leakage.missing_everywhere(blocks, [track], kind, ["net1"])


def test_input_measure_missing_from_every_state_is_a_job_error():
    kind, track = _track(0)
    block = _block(w1=-1e-10, w2=-1e-10, n1=30, n2=30, q_final=0.7)
    del block.values["s0_in_a"]
    with pytest.raises(ngspice.JobError, match="in_a"):
        leakage.missing_everywhere({0: block}, [track], kind, [])


# INPUT POWER

def test_input_power_is_v_times_i_of_the_pins_held_high():
    # A high at 0.7 V feeding 1.7 pA into the gate, B low sinking 1.5 pA
    power = leakage.input_power_pw({"A": 1, "B": 0}, {"A": -1.7e-12, "B": 1.5e-12}, 0.7)
    assert power == pytest.approx(1.19)
    assert leakage.input_power_pw({"A": 0, "B": 0}, {"A": 1.7e-12, "B": 1.5e-12}, 0.7) == 0.0


def test_input_power_without_a_current_fails():
    with pytest.raises(ValueError, match="B"):
        leakage.input_power_pw({"A": 1, "B": 1}, {"A": -1.7e-12}, 0.7)


def test_garbled_results_file_fails(tmp_path):
    path = tmp_path / "cell.json"
    path.write_text("{not json")
    with pytest.raises(checks.ResultError):
        checks.load_result(path)
    with pytest.raises(checks.ResultError):
        checks.load_result(tmp_path / "missing.json")
    path.write_text(json.dumps({"cell": "INVx1_ASAP7_75t_R", "corner": "tt_0p70v_25c",
                                "states": [{"key": "A=0", "levels": {"A": 0}, "status": "ok", "leakage_pw": None}]}))
    with pytest.raises(checks.ResultError):
        checks.load_result(path)


# ACCEPTANCE DECK

def test_op_deck_sets_every_internal_node_and_output_in_both_runs(netlists):
    cell = "DFFHQNx2_ASAP7_75t_R"
    subckt = kitmod.read_subckt(netlists / "R" / f"{cell}.cdl", cell)
    nodes = {node: 0.1 for node in kitmod.internal_nodes(subckt)}
    kind = cells.KINDS["DFFHQNx2"]
    assert len(nodes) >= 12
    decks_text = {closure: leakage.op_deck(cell, CORNERS["tt_0p70v_25c"], kind, kind.states()[0], nodes,
                                           {"QN": 0.7}, kitmod.Kit(), subckt, netlists / "R" / f"{cell}.cdl",
                                           closure=closure) for closure in (False, True)}
    # the acceptance run has ground on VDD, so its voltages sit 0.7 V lower
    for closure, offset in ((False, -0.7), (True, 0.0)):
        deck = decks_text[closure]
        nodesets = dict(line[len(".nodeset v("):].split(")=") for line in deck.splitlines()
                        if line.startswith(".nodeset"))
        assert {name[3:]: float(value) for name, value in nodesets.items() if name.startswith("x1.")} == \
            pytest.approx({node: 0.1 + offset for node in nodes})
        assert float(nodesets["qn"]) == pytest.approx(0.7 + offset)
    assert "vdd vdd 0 0\n" in decks_text[False] and "vss vss 0 -0.7\n" in decks_text[False]
    assert "vdd vdd 0 0.7\n" in decks_text[True] and "vss vss 0 0\n" in decks_text[True]
    assert "let op_closure = -(i(vss) + i(vclk) + i(vd))" in decks_text[True]


# START TIME

def test_short_start_passes_a_state_that_acceptance_rejects(netlists, tmp_path):
    """Why the hold starts at 2 us: started at 100 ns, this state passed the window test at 200 ns but not its .op.

    The node test now sees the drift of pd1 that the windows missed: at 200 ns
    with no extension allowed the state is listed unsettled, and from 100 ns
    with its doublings it settles at 3.2 us and passes its .op."""
    cell = "DHLx1_ASAP7_75t_R"
    state = "CLK=0 D=0 Q=0"
    short = leakage.characterise(cell, CORNERS["tt_0p70v_25c"], kitmod.Kit(), netlists, tmp_path / "short",
                                 tmp_path / "short_results", progress=lambda line: None, t_start=200e-9,
                                 only={state}, max_extensions=0)
    record = short["states"][0]
    assert record["status"] == "unsettled"
    assert record["leakage_pw"] is None
    windows = [float(value) for value in re.findall(r"windows (\S+) A and (\S+) A", record["reason"])[0]]
    assert leakage.settled(*windows, 20, 20)
    assert "largest node move x1.pd1" in record["reason"]
    extended = leakage.characterise(cell, CORNERS["tt_0p70v_25c"], kitmod.Kit(), netlists, tmp_path / "extended",
                                    tmp_path / "extended_results", progress=lambda line: None, t_start=100e-9,
                                    only={state})
    assert extended["states"][0]["status"] == "ok"
    assert extended["states"][0]["t_ns"] > 1000
    long = leakage.characterise(cell, CORNERS["tt_0p70v_25c"], kitmod.Kit(), netlists, tmp_path / "long",
                                tmp_path / "long_results", progress=lambda line: None, only={state})
    assert long["states"][0]["status"] == "ok"


def test_final_levels_and_nodes_read_at_a_long_hold(netlists, tmp_path):
    """At T = 16 us, find at= a picosecond before T reported out of interval; the last sample is read."""
    result = leakage.characterise("DHLx1_ASAP7_75t_R", CORNERS["tt_0p70v_25c"], kitmod.Kit(), netlists,
                                  tmp_path / "runs", tmp_path / "results", progress=lambda line: None,
                                  t_start=16e-6, only={"CLK=0 D=1 Q=1"}, max_extensions=0)
    record = result["states"][0]
    assert record["status"] == "ok", record["reason"]
    assert record["t_ns"] == 16000
    assert leakage.on_rail(record["observed"]["q_final"], 1, CORNERS["tt_0p70v_25c"].vdd)
    subckt = kitmod.read_subckt(netlists / "R" / "DHLx1_ASAP7_75t_R.cdl", "DHLx1_ASAP7_75t_R")
    assert set(record["nodes"]) == set(kitmod.internal_nodes(subckt))


def test_fine_step_limit_reaches_the_deck(netlists):
    kind = cells.KINDS["DFFHQNx2"]
    state = kind.states()[0]
    subckt = kitmod.read_subckt(netlists / "R" / "DFFHQNx2_ASAP7_75t_R.cdl", "DFFHQNx2_ASAP7_75t_R")
    decks_text = {}
    for label, step in (("scheme", None), ("fine", 5e-12)):
        timing = decks.Timing(2e-6, step=step)
        decks_text[label] = leakage.session_deck("DFFHQNx2_ASAP7_75t_R", CORNERS["tt_0p70v_25c"], "p", kind,
                                                 [(0, state)], timing, kitmod.Kit(), subckt,
                                                 netlists / "R" / "DFFHQNx2_ASAP7_75t_R.cdl")
    assert "tran 5e-12 2e-06 0 5e-09" in decks_text["scheme"]
    assert "tran 5e-12 2e-06 0 5e-12" in decks_text["fine"]
    # a retry halves the write grid and keeps the step limit, fine or not
    assert decks.Timing(2e-6, 1, 5e-12).tmax == pytest.approx(5e-12)
    assert decks.Timing(2e-6, 1, 5e-12).dense == pytest.approx(2.5e-12)


def test_final_value_lines_read_the_last_sample():
    lines = leakage.final_values(3, [("q_final", "v(qn)"), ("v_mh", "v(x1.mh)")])
    assert lines == ["let s3_q_final = v(qn)[length(time) - 1]", "let s3_v_mh = v(x1.mh)[length(time) - 1]",
                     "print s3_q_final", "print s3_v_mh"]


# RETRIES

def _coarse_grid_run(netlists, folder, monkeypatch, step_only, scheme=decks.SCHEME):
    """A 20 ps breakpoint grid aborts at the first clock edge of this state."""
    monkeypatch.setattr(decks, "DENSE_S", 20e-12)
    if step_only:
        # the plan's retry, which halves the step limit and keeps the grid
        monkeypatch.setattr(decks.Timing, "dense", property(lambda self: decks.DENSE_S))
    result = leakage.characterise("DFFHQNx2_ASAP7_75t_R", CORNERS["tt_0p70v_25c"], kitmod.Kit(), netlists,
                                  folder / "runs", folder / "results", progress=lambda line: None,
                                  only={"CLK=1 D=1 QN=1"}, scheme=scheme)
    return result["states"][0]


def test_retry_with_finer_grid_rescues_an_abort(netlists, tmp_path, monkeypatch):
    record = _coarse_grid_run(netlists, tmp_path, monkeypatch, step_only=False)
    assert record["status"] == "ok"
    assert record["retries"] == 1
    assert "Timestep too small" in record["history"][0]


def test_retry_of_step_limit_alone_repeats_the_abort(netlists, tmp_path, monkeypatch):
    # On the edges grid the last rung, source stepping alone, got through at
    # 20 ps on this state, so the repeat is shown on the grid through the writes
    record = _coarse_grid_run(netlists, tmp_path, monkeypatch, step_only=True, scheme="writes")
    assert record["status"] == "failed"
    assert record["retries"] == leakage.MAX_RETRIES
    assert "Timestep too small" in record["reason"]
    assert record["leakage_pw"] is None


def test_session_where_every_state_aborts_is_numerical():
    kind, track = _track(0)
    block = _block(w1=0.0, w2=0.0, n1=1, n2=1)
    block.problems = ["doAnalyses: TRAN:  Timestep too small; time = 1e-09"]
    leakage.missing_everywhere({0: block}, [track], kind, [])


# NODE TEST

def _node_track(extensions=0, retry=0):
    kind = cells.KINDS["INVx1"]
    return kind, leakage.Track(0, kind.states()[0], decks.Timing(decks.T_START_S * 2 ** extensions, retry),
                               extensions)


def _node_block(half, final, **values):
    nodes = {f"h_{name}": value for name, value in half.items()}
    nodes.update({f"v_{name}": value for name, value in final.items()})
    return _block(w1=-1.0e-10, w2=-1.0e-10, n1=30, n2=30, q_final=0.7, **nodes, **values)


def test_node_move_just_inside_one_percent_of_vdd_settles():
    kind, track = _node_track()
    corner = CORNERS["tt_0p70v_25c"]
    block = _node_block({"net1": 0.2400, "net2": 0.5}, {"net1": 0.2400 - 0.00699, "net2": 0.5})
    assert leakage.evaluate(track, block, kind, corner, ["net1", "net2"]) == "settled"
    assert track.record["node_move"]["node"] == "net1"


def test_node_move_just_past_one_percent_of_vdd_extends_with_flat_windows():
    """SDFHx1_R CLK=1 SE=0 D=0 SI=1 QN=1 at tt_0p70v_25c: net0118 fell while i(vdd) stayed flat."""
    corner = CORNERS["tt_0p70v_25c"]
    for move in (-0.00701, 0.00701):
        kind, track = _node_track()
        block = _node_block({"net1": 0.24, "net2": 0.5}, {"net1": 0.24 + move, "net2": 0.5})
        assert leakage.evaluate(track, block, kind, corner, ["net1", "net2"]) == "extend"
        assert "x1.net1" in track.record["reason"]
        assert track.record["settle_miss"] == "nodes"


def test_still_moving_after_five_doublings_is_listed_with_windows_and_node():
    corner = CORNERS["tt_0p70v_25c"]
    assert leakage.MAX_EXTENSIONS == 5
    assert decks.T_START_S * 2 ** leakage.MAX_EXTENSIONS == pytest.approx(64e-6)
    kind, track = _node_track(extensions=leakage.MAX_EXTENSIONS)
    block = _node_block({"net0118": 0.24}, {"net0118": 0.11})
    assert leakage.evaluate(track, block, kind, corner, ["net0118"]) == "unsettled"
    assert "windows -1e-10 A and -1e-10 A at T = 64000 ns" in track.record["reason"]
    assert "x1.net0118 -130 mV" in track.record["reason"]


def test_largest_move_is_picked_in_both_orders():
    half = {"a": 0.10, "b": 0.20}
    assert leakage.largest_move(half, {"a": 0.13, "b": 0.21}) == ("a", pytest.approx(0.03))
    assert leakage.largest_move(half, {"a": 0.11, "b": 0.23}) == ("b", pytest.approx(0.03))
    # a fall counts by its size
    assert leakage.largest_move(half, {"a": 0.05, "b": 0.23}) == ("a", pytest.approx(-0.05))
    assert leakage.largest_move(half, {"a": 0.12, "b": 0.14}) == ("b", pytest.approx(-0.06))


def test_missing_node_measure_fails():
    with pytest.raises(ValueError, match="b"):
        leakage.largest_move({"a": 0.1}, {"a": 0.1, "b": 0.2})
    with pytest.raises(ValueError):
        leakage.largest_move({}, {})
    corner = CORNERS["tt_0p70v_25c"]
    kind, track = _node_track(retry=leakage.MAX_RETRIES)
    block = _node_block({"net1": 0.24}, {"net1": 0.24})
    del block.values["s0_h_net1"]
    assert leakage.evaluate(track, block, kind, corner, ["net1"]) == "failed"
    assert "missing h_net1" in track.record["reason"]
    with pytest.raises(ngspice.JobError, match="h_net1"):
        leakage.missing_everywhere({0: block}, [track], kind, ["net1"])


# RANGE CHECK

def test_range_is_minus_ten_to_one_hundred_ten_percent_of_vdd():
    vdd = 0.7
    inside = {"a": -0.0699, "b": 0.7699}
    assert leakage.out_of_range(inside, vdd) == []
    assert leakage.out_of_range({"a": -0.0701, "b": 0.7701}, vdd) == [("a", -0.0701), ("b", 0.7701)]


RUNAWAY_LOG = """alder state 0 begin
s0_w1               =  -1.000000e-10 from=  7.500000e-07 to=  1.000000e-06
s0_w2               =  -1.000000e-10 from=  1.750000e-06 to=  2.000000e-06
s0_n1 = 3.000000e+01
s0_n2 = 3.000000e+01
s0_in_a             =  -1.700000e-12 from=  1.750000e-06 to=  2.000000e-06
s0_q_final = 7.000000e-01
s0_v_net1 = 2.148566e+16
s0_v_net2 = 3.000000e-01
s0_o_y = 7.000000e-01
s0_h_net1           =  2.148566e+16
s0_h_net2           =  3.000000e-01
s0_oh_y             =  7.000000e-01
alder state 0 end
"""


def test_planted_runaway_node_is_a_numerical_failure():
    """A node held at 2e16 V moves nothing and the observed pin is on its rail."""
    corner = CORNERS["tt_0p70v_25c"]
    blocks = ngspice.blocks(RUNAWAY_LOG)
    kind, track = _node_track()
    assert leakage.evaluate(track, blocks[0], kind, corner, ["net1", "net2"]) == "retry"
    assert "x1.net1 at T 2.149e+16 V outside" in track.record["reason"]
    kind, track = _node_track(retry=leakage.MAX_RETRIES)
    assert leakage.evaluate(track, blocks[0], kind, corner, ["net1", "net2"]) == "failed"
    healthy = ngspice.blocks(RUNAWAY_LOG.replace("2.148566e+16", "2.400000e-01"))
    kind, track = _node_track()
    assert leakage.evaluate(track, healthy[0], kind, corner, ["net1", "net2"]) == "settled"


# The vectors of an aborted transient end where the run stopped, so a value
# printed from them says nothing about the state
ABORTED_LOG = """alder state 0 begin
doAnalyses: TRAN:  Timestep too small; time = 1.00055e-09, timestep = 1.25e-22: trouble with node "x1.pd2"
tran simulation(s) aborted
Error: measure  s0_w1  (AVG) : out of interval
s0_n1 = 0.000000e+00
s0_n2 = 0.000000e+00
s0_in_a             =  -1.700000e-12 from=  1.750000e-06 to=  2.000000e-06
s0_q_final = 7.000000e-01
s0_v_pd2 = 8.586000e-01
s0_v_net2 = 3.000000e-01
s0_o_y = 7.000000e-01
s0_h_pd2            =  8.586000e-01
s0_h_net2           =  3.000000e-01
s0_oh_y             =  7.000000e-01
alder state 0 end
"""


@pytest.mark.parametrize("retry, outcome", [(0, "retry"), (leakage.MAX_RETRIES, "failed")])
def test_aborted_transient_is_its_own_reason(retry, outcome):
    corner = CORNERS["tt_0p70v_25c"]
    block = ngspice.blocks(ABORTED_LOG)[0]
    kind, track = _node_track(retry=retry)
    assert leakage.evaluate(track, block, kind, corner, ["pd2", "net2"]) == outcome
    assert track.record["reason"].startswith("doAnalyses: TRAN:  Timestep too small")
    assert "tran simulation(s) aborted" in track.record["reason"]
    # no range, level or missing measure is read from the stopped run
    for word in ("outside", "pd2 at T", "missing", "not level", "out of interval"):
        assert word not in track.record["reason"], word
    assert "nodes" not in track.record and "w2_a" not in track.record
    # the same values from a finished run fail the range check
    finished = ngspice.blocks("\n".join(line for line in ABORTED_LOG.splitlines()
                                        if "Timestep" not in line and "aborted" not in line))[0]
    kind, track = _node_track(retry=retry)
    assert leakage.evaluate(track, finished, kind, corner, ["pd2", "net2"]) == outcome
    assert "x1.pd2 at T 0.8586 V outside" in track.record["reason"]


def test_output_out_of_range_at_half_time_is_a_numerical_failure():
    corner = CORNERS["tt_0p70v_25c"]
    blocks = ngspice.blocks(RUNAWAY_LOG.replace("2.148566e+16", "2.400000e-01")
                            .replace("s0_oh_y             =  7.000000e-01", "s0_oh_y             =  7.710000e-01"))
    kind, track = _node_track()
    assert leakage.evaluate(track, blocks[0], kind, corner, ["net1", "net2"]) == "retry"
    assert "Y at T/2 0.771 V outside" in track.record["reason"]


# RETRY LADDER

def _failing_runs(monkeypatch, log_for):
    """Stand-in for ngspice.run that records each deck and answers with log_for(deck)."""
    decks_run = []

    def fake_run(folder, deck_name, deck_text, osdi):
        decks_run.append(deck_text)
        return ngspice.Run(Path(folder), log_for(deck_text), 0, 0.1)

    monkeypatch.setattr(ngspice, "run", fake_run)
    return decks_run


def test_failing_operating_point_runs_each_retry_step_once(netlists, tmp_path, monkeypatch):
    def log_for(deck):
        return ("alder state 0 begin\nWarning: Dynamic gmin stepping failed\n"
                "doAnalyses: iteration limit reached\ntran simulation(s) aborted\nalder state 0 end\n")

    decks_run = _failing_runs(monkeypatch, log_for)
    result = leakage.characterise("INVx1_ASAP7_75t_R", CORNERS["tt_0p70v_25c"], kitmod.Kit(), netlists,
                                  tmp_path / "runs", tmp_path / "results", progress=lambda line: None,
                                  only={"A=0"})
    record = result["states"][0]
    assert record["status"] == "failed" and record["leakage_pw"] is None
    assert record["retries"] == leakage.MAX_RETRIES == 2
    assert len(decks_run) == 3
    settings = [[line for line in deck.splitlines() if line in leakage.OPERATING_POINT] for deck in decks_run]
    assert settings == [["* default operating point"], ["option noopiter"], ["option noopiter gminsteps=0"]]
    steps = [[line for line in deck.splitlines() if line.startswith("tran ")] for deck in decks_run]
    assert steps == [["tran 5e-12 2e-06 0 5e-09"], ["tran 2.5e-12 2e-06 0 5e-09"], ["tran 1.25e-12 2e-06 0 5e-09"]]


def test_first_version_of_the_hold_reaches_every_deck_of_a_cell(netlists, tmp_path, monkeypatch):
    def log_for(deck):
        return "alder state 0 begin\ntran simulation(s) aborted\nalder state 0 end\n"

    decks_run = _failing_runs(monkeypatch, log_for)
    result = leakage.characterise("INVx1_ASAP7_75t_R", CORNERS["tt_0p70v_25c"], kitmod.Kit(), netlists,
                                  tmp_path / "runs", tmp_path / "results", progress=lambda line: None,
                                  only={"A=0"}, scheme="writes")
    assert result["scheme"] == "writes"
    steps = [[line for line in deck.splitlines() if line.startswith("tran ")] for deck in decks_run]
    assert steps == [["tran 5e-12 2e-06 0 1e-09"], ["tran 2.5e-12 2e-06 0 1e-09"], ["tran 1.25e-12 2e-06 0 1e-09"]]
    assert all("ps through the writes, then the window edges" in deck for deck in decks_run)


def test_no_setting_past_the_ladder():
    kind = cells.KINDS["INVx1"]
    with pytest.raises(ValueError, match="retry 3"):
        leakage.session_deck("INVx1_ASAP7_75t_R", CORNERS["tt_0p70v_25c"], "p", kind, [(0, kind.states()[0])],
                             decks.Timing(2e-6, 3), None, None, "unused")


# CLOSURE

def test_closure_just_inside_and_just_past_a_tenth_of_a_percent_of_the_smallest_state():
    smallest = -50e-12
    assert leakage.closed(-200e-12, -200e-12 + 0.0499e-12, smallest)
    assert leakage.closed(-200e-12, -200e-12 - 0.0499e-12, smallest)
    assert not leakage.closed(-200e-12, -200e-12 + 0.0501e-12, smallest)
    assert not leakage.closed(-200e-12, -200e-12 - 0.0501e-12, smallest)


def _closure_records(first, second):
    return [{"key": "A=0", "status": "ok", "leakage_pw": 1.0, "op_a": first[0], "closure_a": first[1]},
            {"key": "A=1", "status": "ok", "leakage_pw": 1.0, "op_a": second[0], "closure_a": second[1]}]


def test_closure_bound_is_taken_from_the_smallest_state_in_both_orders():
    small, large = (-50e-12, -50e-12), (-500e-12, -500e-12 + 0.07e-12)
    for records in (_closure_records(small, large), _closure_records(large, small)):
        bound = leakage.closure_check(records)
        assert bound == pytest.approx(0.05e-12)
        by_key = {record["op_a"]: record for record in records}
        assert by_key[-50e-12]["closure_ok"] and not by_key[-500e-12]["closure_ok"]
        assert by_key[-500e-12]["closure_error_a"] == pytest.approx(-0.07e-12)
        # a miss is a figure of the method and keeps the value
        assert all(record["status"] == "ok" and record["leakage_pw"] == 1.0 for record in records)


def test_closure_bound_ignores_a_state_that_is_not_ok():
    records = _closure_records((-50e-12, -50e-12), (-500e-12, -500e-12 + 0.07e-12))
    records[0]["status"], records[0]["leakage_pw"] = "failed", None
    assert leakage.closure_check(records) == pytest.approx(0.5e-12)
    assert records[1]["closure_ok"] and "closure_ok" not in records[0]


def test_closure_without_its_second_current_or_reason_fails():
    records = _closure_records((-50e-12, -50e-12), (-60e-12, -60e-12))
    records[1]["closure_a"] = None
    with pytest.raises(ValueError, match="closure"):
        leakage.closure_check(records)
    assert leakage.closure_check([{"key": "A=0", "status": "failed", "op_a": None}]) is None


OP_LOG = "op_i = -5.0e-11\nop_v = 7.0e-01\nop_in_a = 1.7e-12\n"
CLOSURE_LOG = "op_closure = -5.0e-11\nop_v = 7.0e-01\n"


def _acceptance(netlists, tmp_path, monkeypatch, op_log, closure_log):
    kind = cells.KINDS["INVx1"]
    subckt = kitmod.read_subckt(netlists / "R" / "INVx1_ASAP7_75t_R.cdl", "INVx1_ASAP7_75t_R")
    track = leakage.Track(0, kind.states()[0], decks.Timing(2e-6))
    track.record = {"nodes": {}, "outputs": {"Y": 0.7}}
    runs = _failing_runs(monkeypatch, lambda deck: closure_log if deck.startswith("* closure") else op_log)
    value, problem = leakage.acceptance("INVx1_ASAP7_75t_R", CORNERS["tt_0p70v_25c"], kind, track,
                                        kitmod.Kit(), subckt, netlists / "R" / "INVx1_ASAP7_75t_R.cdl",
                                        tmp_path / "op")
    return value, problem, track.record, runs


def test_op_and_its_closure_run_give_both_currents(netlists, tmp_path, monkeypatch):
    value, problem, record, runs = _acceptance(netlists, tmp_path, monkeypatch, OP_LOG, CLOSURE_LOG)
    assert (value, problem) == (pytest.approx(35.0), "")
    assert record["op_a"] == -5.0e-11 and record["closure_a"] == -5.0e-11 and record["closure_problem"] == ""
    assert len(runs) == 2


def test_op_without_its_current_fails_the_state(netlists, tmp_path, monkeypatch):
    for log in (OP_LOG.replace("op_i = -5.0e-11\n", ""), OP_LOG.replace("op_i = -5.0e-11", "op_i = garbled"),
                OP_LOG + "DC solution failed -\n"):
        value, problem, _, runs = _acceptance(netlists, tmp_path, monkeypatch, log, CLOSURE_LOG)
        assert value is None and problem, log
        assert len(runs) == 1


def test_closure_run_that_fails_is_a_miss_with_its_reason(netlists, tmp_path, monkeypatch):
    for log, reason in ((CLOSURE_LOG.replace("op_closure = -5.0e-11\n", ""), "printed no current"),
                        (CLOSURE_LOG + "Warning: source stepping failed\n", "source stepping failed"),
                        (CLOSURE_LOG.replace("op_v = 7.0e-01", "op_v = 3.6e-06"), "moved Y")):
        value, problem, record, _ = _acceptance(netlists, tmp_path, monkeypatch, OP_LOG, log)
        assert value == pytest.approx(35.0) and problem == ""
        assert record["closure_a"] is None and reason in record["closure_problem"]
        states = [{"key": "A=0", "status": "ok", "leakage_pw": 35.0, **record}]
        assert leakage.closure_check(states) == pytest.approx(0.05e-12)
        assert states[0]["closure_ok"] is False and states[0]["closure_error_a"] is None


# JOB ERRORS OF AN .op

FAILED_OP_LOG = """Warning: source stepping failed
Error: Transient op failed, timestep too small
DC solution failed -
Error: RHS "i(vdd)" invalid
"""


def test_let_after_a_failed_op_is_numerical_and_a_garbled_let_is_a_job_error(tmp_path):
    run = ngspice.Run(tmp_path, FAILED_OP_LOG, 0, 0.1)
    assert run.aborted
    ngspice.job_errors(run)
    garbled = ngspice.Run(tmp_path, 'op_i = 1e-10\nError: RHS "i(vdd" invalid\n', 0, 0.1)
    assert not garbled.aborted
    with pytest.raises(ngspice.JobError, match="RHS"):
        ngspice.job_errors(garbled)


# HOLD BENCHMARK

def _scheme_result(scheme, states):
    return {"cell": "DHLx1_ASAP7_75t_R", "corner": "tt_0p70v_25c", "scheme": scheme, "states": states}


def _scheme_state(key, w1, w2, status="ok"):
    return {"key": key, "status": status, "reason": "", "w1_a": w1, "w2_a": w2, "t_ns": 2000.0, "cpu_s": 1.0,
            "extensions": 0, "retries": 0, "transient_pw": None if status == "unsettled" else 0.7 * abs(w2) * 1e12}


def test_hold_benchmark_takes_window_differences_against_the_first_version():
    first = _scheme_result("writes", [_scheme_state("a", -100e-12, -100e-12), _scheme_state("b", -200e-12, -200e-12),
                                      _scheme_state("c", -50e-12, -50e-12, "unsettled")])
    other = _scheme_result("edges", [_scheme_state("a", -100.1e-12, -99.95e-12),
                                     _scheme_state("b", -199.6e-12, -200.2e-12), _scheme_state("c", -60e-12, -60e-12)])
    found, compared = holdbenchmark.largest_differences(first, other)
    # an unsettled state has no value to compare
    assert compared == 2
    assert found["w1"]["key"] == "b" and found["w1"]["difference"] == pytest.approx(-0.002)
    assert found["w2"]["key"] == "b" and found["w2"]["difference"] == pytest.approx(0.001)
    row = holdbenchmark.summary(first)
    assert (row["states"], row["settled"], row["accepted"]) == (3, 2, 2)
    assert row["failures"] == [("c", "unsettled", "")]
