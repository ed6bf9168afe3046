import re
import shutil
from pathlib import Path

import pytest

from alder import decks, downstream, leakage, ngspice, wholesim
from alder.corners import load_corners

ROOT = Path(__file__).resolve().parent.parent
CORNER = {c.name: c for c in load_corners(ROOT / "signoff/alder.limits.toml")}["tt_0p70v_25c"]
CELLS = ["DFFHQNx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]
TINY = ROOT / "tests" / "cases" / "downstream" / "wholesim_dff_inv.json"
# CLK rises with D=1, then D falls with CLK high: QN=0, q=1
VECTORS = ({"clk": 0, "d": 1}, {"clk": 1, "d": 1}, {"clk": 1, "d": 0})
LEVELS = {"clk": 1, "d": 0, "n5": 0, "q": 1}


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


# WHOLE DESIGN

def _fake_run(log, decks_seen):
    def run(folder, deck_name, deck_text, osdi):
        decks_seen.append(deck_text)
        return ngspice.Run(Path(folder), log, 0, 0.5)
    return run


def test_unsettled_after_the_last_extension_is_not_ok(kit, netlists, tmp_path, monkeypatch):
    seen = []
    log = _log(w1=-1.03e-10, w2=-1e-10, n1=30, n2=30, **_finals())
    monkeypatch.setattr(ngspice, "run", _fake_run(log, seen))
    netlist = tiny()
    result = wholesim.simulate(netlist, VECTORS, downstream.simulate(netlist, VECTORS).nets, CORNER, kit,
                               netlists, tmp_path)
    assert result["status"] == "unsettled"
    assert result["power_pw"] is None
    assert result["extensions"] == leakage.MAX_EXTENSIONS
    assert len(seen) == leakage.MAX_EXTENSIONS + 1
    assert result["t_ns"] == pytest.approx(decks.T_START_S * 2 ** leakage.MAX_EXTENSIONS * 1e9)


def test_missing_measure_retries_then_fails(kit, netlists, tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(ngspice, "run", _fake_run(_log(w1=-1e-10, n1=30, n2=30, **_finals()), seen))
    netlist = tiny()
    result = wholesim.simulate(netlist, VECTORS, downstream.simulate(netlist, VECTORS).nets, CORNER, kit,
                               netlists, tmp_path)
    assert result["status"] == "failed" and result["power_pw"] is None
    assert result["retries"] == leakage.MAX_RETRIES
    assert len(seen) == leakage.MAX_RETRIES + 1


def test_python_levels_must_cover_every_net(kit, netlists, tmp_path):
    with pytest.raises(ValueError, match="n5"):
        wholesim.simulate(tiny(), VECTORS, {2: 1, 3: 0, 4: 1}, CORNER, kit, netlists, tmp_path)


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
