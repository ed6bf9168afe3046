import re
import subprocess
from pathlib import Path

import pytest

from alder import cells, decks, kit as kitmod, ngspice
from alder.measure import leakage
from alder.corners import load_corners

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {c.name: c for c in load_corners(ROOT / "signoff/alder_full.limits.toml")}
CELLS = ["INVx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_SL"]
# one step of i(vdd) on INVx1's supply at 0.7 V, from the probe of the current reading
INVERTER_STEP_A = 2.0 ** -43


def _run(folder, text):
    """ngspice on a deck written here, as a second route beside the product's decks."""
    run = ngspice.run(folder, "probe.sp", text, kitmod.Kit().osdi())
    return ngspice.values(run.log), run


def _inverter_deck(kit, netlists, corner, supply, ground_on_vdd, control):
    vdd = corner.vdd
    low = -vdd if ground_on_vdd else 0.0
    return f"""* inverter probe
.include "{kit.models(corner.process)}"
.include "{(netlists / 'R' / 'INVx1_ASAP7_75t_R.cdl').resolve()}"
.temp {corner.temp}
vdd vdd 0 {supply}
vss vss 0 {low if ground_on_vdd else 0}
va a 0 {low}
x1 a vdd vss y INVx1_ASAP7_75t_R
.control
set num_threads=1
{control}
quit
.endc
.end
"""


# CURRENT RESOLUTION

def test_supply_current_resolves_finely_only_with_ground_on_its_rail(netlists, tmp_path):
    """A 20 uV sweep of the supply: i(vdd) steps by 2^-43 A with ground on VSS and moves smoothly with ground on VDD."""
    kit, corner = kitmod.Kit(), CORNERS["tt_0p70v_25c"]
    sweep = "dc {source} {start} {stop} {step}\nprint i(vdd) i(vss)"
    plain = _inverter_deck(kit, netlists, corner, corner.vdd, False,
                           sweep.format(source="vdd", start=0.7, stop=0.70002, step=1e-6))
    shifted = _inverter_deck(kit, netlists, corner, 0, True,
                             sweep.format(source="vss", start=-0.7, stop=-0.70002, step=-1e-6))
    readings = {}
    for name, text in (("plain", plain), ("shifted", shifted)):
        run = ngspice.run(tmp_path / name, "probe.sp", text.replace("print i(vdd) i(vss)",
                                                                    "set numdgt=12\nprint i(vdd) i(vss)"),
                          kit.osdi())
        rows = [line.split() for line in run.log.splitlines() if re.match(r"^\d+\s+[-\d.e+]+\s+[-\d.e+]+\s+", line)]
        assert len(rows) == 21, run.log[-2000:]
        readings[name] = [(float(row[2]), float(row[3])) for row in rows]
    plain_vdd = [vdd for vdd, _ in readings["plain"]]
    steps = [abs(b - a) / INVERTER_STEP_A for a, b in zip(plain_vdd, plain_vdd[1:])]
    assert all(abs(step - round(step)) < 1e-3 for step in steps)
    assert len(set(plain_vdd)) < 8
    shifted_vdd = [vdd for vdd, _ in readings["shifted"]]
    assert len(set(shifted_vdd)) == 21
    moves = [b - a for a, b in zip(shifted_vdd, shifted_vdd[1:])]
    assert all(0 < -move < INVERTER_STEP_A / 50 for move in moves)


def test_inverter_leakage_against_a_second_current_route(netlists, tmp_path):
    """INVx1_R A=0 at tt_0p70v_25c: the library's i(vdd) against -(i(vss) + i(va)) with ground on VSS."""
    kit, corner = kitmod.Kit(), CORNERS["tt_0p70v_25c"]
    result = leakage.characterise("INVx1_ASAP7_75t_R", corner, kit, netlists, tmp_path / "runs",
                                  tmp_path / "results", progress=lambda line: None, only={"A=0"})
    record = result["states"][0]
    assert record["status"] == "ok", record["reason"]
    (start, stop) = decks.Timing(record["t_ns"] * 1e-9).windows[1]
    control = (f"tran 5p {stop} 0 1n\nmeas tran iss avg i(vss) from={start} to={stop}\n"
               f"meas tran ia avg i(va) from={start} to={stop}")
    values, _ = _run(tmp_path / "second", _inverter_deck(kit, netlists, corner, corner.vdd, False, control))
    second_pw = corner.vdd * (values["iss"] + values["ia"]) * 1e12
    assert record["leakage_pw"] == pytest.approx(second_pw, rel=0.005)
    # the series route alone reads the VSS leg, which misses the gate current of A
    assert abs(corner.vdd * values["iss"] * 1e12 / record["leakage_pw"] - 1) > 0.02
    # the closure copy of the acceptance run is a third reading
    assert record["op_a"] == pytest.approx(record["closure_a"], rel=1e-4)


# FIRST OPERATING POINT

BUFFER_STATE = "A=1"


def test_buffer_high_at_ff_cold_passes_and_matches_its_op(netlists, tmp_path):
    """BUFx2_SL A=1 at ff_0p77v_0c, which the old deck lost to a runaway first operating point."""
    corner = CORNERS["ff_0p77v_0c"]
    result = leakage.characterise("BUFx2_ASAP7_75t_SL", corner, kitmod.Kit(), netlists, tmp_path / "runs",
                                  tmp_path / "results", progress=lambda line: None, only={BUFFER_STATE})
    record = result["states"][0]
    assert record["status"] == "ok", record["reason"]
    assert record["leakage_pw"] == pytest.approx(5527.5, rel=0.001)
    assert record["leakage_pw"] == pytest.approx(record["op_pw"], rel=0.001)


@pytest.mark.parametrize("retry", range(len(leakage.OPERATING_POINT)))
def test_each_rung_of_the_ladder_on_the_old_runaway(netlists, tmp_path, retry):
    """With ground on VSS as in the old deck, the default route holds Y at 2.1e16 V and both retries rescue it."""
    corner = CORNERS["ff_0p77v_0c"]
    kit = kitmod.Kit()
    text = f"""* buffer with ground on VSS
.include "{kit.models(corner.process)}"
.include "{(netlists / 'SL' / 'BUFx2_ASAP7_75t_SL.cdl').resolve()}"
.temp {corner.temp}
vdd vdd 0 {corner.vdd}
vss vss 0 0
va a 0 pwl(0 {corner.vdd} 1n {corner.vdd})
x1 a vdd vss y BUFx2_ASAP7_75t_SL
.control
set num_threads=1
{leakage.OPERATING_POINT[retry]}
tran 5p 20n 0 1n
let yf = v(y)[length(time) - 1]
print yf
quit
.endc
.end
"""
    values, _ = _run(tmp_path / f"r{retry}", text)
    runaway = abs(values["yf"]) > 1e3
    assert runaway == (retry == 0), values["yf"]
    if retry:
        assert leakage.on_rail(values["yf"], 1, corner.vdd)
