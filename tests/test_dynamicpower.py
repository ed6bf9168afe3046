import re
from pathlib import Path

import pytest

from alder import downstream as ds
from alder import dynamicpower as dp
from alder import ngspice, wholesim
from alder.corners import load_corners

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "dynamicpower"
# the committed R library at tt_0p70v_25c, which abc can map onto
COMMITTED = ROOT / "lib" / "alder_seq_R_tt_0p70v_25c.lib"
CORNER = {c.name: c for c in load_corners(ROOT / "signoff/alder.limits.toml")}["tt_0p70v_25c"]
CELLS = ["DFFHQNx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
PERIOD = dp.PERIOD_S


@pytest.fixture(scope="module")
def shift16(tmp_path_factory):
    folder = tmp_path_factory.mktemp("shift16")
    return ds.map_design(ds.DESIGNS["shift16"], COMMITTED, folder), folder


@pytest.fixture(scope="module")
def evaluated(shift16):
    netlist, _ = shift16
    schedule = dp.Schedule()
    return netlist, schedule, dp.evaluate(netlist, schedule)


def case_text():
    return (CASES / "sta_shift16.txt").read_text()


# PATTERN

def test_every_register_toggles_every_cycle_once_full(evaluated):
    netlist, schedule, logic = evaluated
    assert len(logic.registers) == 16
    assert dp.toggle_problems(netlist, logic, schedule) == []
    for cycle in range(schedule.fill + 1, schedule.cycles + 1):
        before = dp.register_levels(netlist, logic, cycle - 1)
        now = dp.register_levels(netlist, logic, cycle)
        assert all(now[name] == 1 - before[name] for name in logic.registers)


def test_a_held_serial_input_leaves_registers_still(shift16, monkeypatch):
    netlist, _ = shift16
    monkeypatch.setattr(dp, "serial_bit", lambda cycle: 1)
    schedule = dp.Schedule()
    problems = dp.toggle_problems(netlist, dp.evaluate(netlist, schedule), schedule)
    assert len(problems) == 16 * schedule.measured
    assert all(" holds " in problem for problem in problems)


def test_a_fill_that_cannot_fill_the_register_fails():
    with pytest.raises(ValueError, match="cannot fill"):
        dp.Schedule(fill=15)
    with pytest.raises(ValueError, match="whole periods"):
        dp.Schedule(measured=3)


def test_clock_pins_move_twice_a_period_and_the_rest_once(evaluated):
    netlist, schedule, logic = evaluated
    pins, ports = dp.pin_activities(netlist, dp.net_activities(logic, schedule))
    clocked = set(dp.clock_pins(netlist))
    assert len(clocked) == 16 and all(name.endswith("/CLK") for name in clocked)
    assert len(pins) == 16 * 3 + 16 * 2
    for name, activity in {**pins, **ports}.items():
        moves = 2 if name in clocked or name == dp.CLOCK else 1
        assert activity.density * PERIOD == pytest.approx(moves), name
        assert activity.duty == pytest.approx(0.5), name


def test_serial_input_moves_after_the_rising_edge_inside_the_dense_span():
    schedule = dp.Schedule()
    points = dp.waveforms(schedule, CORNER.vdd)
    serial_moves = [points[dp.SERIAL][index][0] for index in range(1, len(points[dp.SERIAL]), 2)]
    rises = [schedule.rise(cycle) for cycle in range(1, schedule.cycles + 1)]
    assert len(serial_moves) == schedule.cycles
    assert all(move - rise == pytest.approx(dp.SERIAL_DELAY_S) for move, rise in zip(serial_moves, rises))
    assert dp.SERIAL_DELAY_S + schedule.ramp < dp.DENSE_RISE_S


def test_clock_ramp_is_twenty_ps_from_ten_to_ninety_percent():
    schedule = dp.Schedule()
    (_, low), (start, _), (end, high) = dp.waveforms(schedule, CORNER.vdd)[dp.CLOCK][:3]
    assert (low, high) == (0.0, CORNER.vdd)
    assert 0.8 * (end - start) == pytest.approx(20e-12)


def test_the_library_thresholds_match_the_ramp():
    assert dp.threshold_problems(COMMITTED.read_text()) == []


@pytest.mark.parametrize("old, new, message", [
    ("slew_lower_threshold_pct_rise : 10;", "slew_lower_threshold_pct_rise : 20;",
     "slew_lower_threshold_pct_rise is 20, not 10"),
    ("slew_derate_from_library : 1;", "", "slew_derate_from_library is missing, not 1"),
    ("slew_upper_threshold_pct_fall : 90;", "slew_upper_threshold_pct_fall : ninety;",
     "slew_upper_threshold_pct_fall is ninety, not 90"),
])
def test_other_thresholds_fail(old, new, message):
    text = COMMITTED.read_text()
    assert old in text
    assert dp.threshold_problems(text.replace(old, new)) == [f"library {message}"]


# STEP GRID

def test_grid_is_fine_in_the_window_coarser_in_the_fill_and_absent_between():
    schedule = dp.Schedule()
    times = dp.grid(schedule, CORNER.vdd)
    start, end = schedule.window
    spacing = lambda lo, hi: {round(b - a, 15) for a, b in zip(times, times[1:]) if lo <= a and b <= hi}
    # the rising edge of the first measured cycle and of a fill cycle
    assert spacing(start, start + 100e-12) == {round(dp.SPACING_S, 15)}
    fill = schedule.rise(5)
    assert spacing(fill, fill + 100e-12) == {round(dp.FILL_SPACING_S, 15)}
    # no breakpoint in the quiet half of a cycle
    quiet = [t for t in times if start + 220e-12 < t < start + 480e-12]
    assert quiet == []
    assert times[-1] == pytest.approx(end)


def test_high_spans_clip_to_the_window_in_both_phases():
    schedule = dp.Schedule()
    start, end = schedule.window
    clock = dp.high_spans(schedule, dp.CLOCK, start, end)
    assert len(clock) == schedule.measured
    assert all(b - a == pytest.approx(PERIOD / 2) for a, b in clock)
    serial = dp.high_spans(schedule, dp.SERIAL, start, end)
    assert sum(b - a for a, b in serial) == pytest.approx(schedule.measured * PERIOD / 2)
    assert serial[0][0] == pytest.approx(start + dp.SERIAL_DELAY_S)
    # a window that starts inside a high span is clipped at both ends
    early = dp.high_spans(schedule, dp.SERIAL, start - PERIOD, end - PERIOD)
    assert early[0][0] == pytest.approx(start - PERIOD) and early[-1][1] == pytest.approx(end - PERIOD)
    assert sum(b - a for a, b in early) == pytest.approx(schedule.measured * PERIOD / 2)


# DECK

def test_deck_uses_the_sp_copies_klu_and_no_initial_condition(kit, netlists, evaluated):
    netlist, schedule, _ = evaluated
    text = dp.deck(netlist, schedule, CORNER, kit, netlists)
    includes = re.findall(r'^\.include "(.*)"', text, re.M)
    assert sorted(Path(path).name for path in includes[1:]) == [f"{cell}.sp" for cell in CELLS]
    assert re.search(r"^\.option klu\b", text, re.M)
    lowered = text.lower()
    assert not re.search(r"^\s*\.ic\b", lowered, re.M) and ".nodeset" not in lowered
    assert not re.search(r"\buic\b", lowered)
    assert re.search(r"^tran 1e-12 \S+ 0 5e-11$", text, re.M)
    assert len([line for line in text.splitlines() if line.startswith("x")]) == 32


def test_deck_of_a_design_with_other_inputs_fails(kit, netlists, evaluated):
    netlist, schedule, _ = evaluated
    ports = {("enable" if name == dp.SERIAL else name): value for name, value in netlist.ports.items()}
    other = ds.Netlist(netlist.top, ports, netlist.instances)
    with pytest.raises(dp.DynamicPowerError, match="inputs clk enable, not clk and serial_in"):
        dp.deck(other, schedule, CORNER, kit, netlists)


def test_deck_without_a_netlist_copy_fails(kit, tmp_path, evaluated):
    netlist, schedule, _ = evaluated
    with pytest.raises(dp.DynamicPowerError, match="netlist copy missing"):
        dp.deck(netlist, schedule, CORNER, kit, tmp_path)


# NGSPICE LOG

def _log(netlist, schedule, logic, vdd_fc=-60.0, drop=None, level_off=None):
    """A log with every measure of the deck: VDD charge in fC a cycle, every net on its level."""
    spice_names = wholesim.net_names(netlist)
    names = {name: net for net, name in spice_names.items()}
    values = {}
    for line in dp.measures(netlist, schedule, spice_names):
        match = re.match(r"meas tran (\S+) (integ|find) (\S+)", line)
        if not match:
            continue
        name = match.group(1)
        if name == "s0_q_vdd":
            values[name] = vdd_fc * 1e-15 * schedule.measured
        elif re.fullmatch(r"s0_c\d+", name):
            values[name] = vdd_fc * 1e-15
        elif name.startswith("s0_l"):
            cycle, net_name = re.fullmatch(r"s0_l(\d+)_(\S+)", name).groups()
            level = logic.nets_after_cycle[int(cycle)][names[net_name]]
            if level_off == net_name:
                level = 1 - level
            values[name] = level * CORNER.vdd
        elif name.startswith("s0_h_"):
            values[name] = -1e-15
        else:
            values[name] = -1e-18
    if drop:
        values.pop(drop)
    lines = ["alder state 0 begin"] + [f"{name} = {value:e}" for name, value in values.items()]
    return "\n".join(lines + ["alder state 0 end"]) + "\n"


def test_a_clean_log_gives_energy_a_cycle(evaluated):
    netlist, schedule, logic = evaluated
    measured, retry = dp.read_run(_log(netlist, schedule, logic), netlist, schedule, logic, CORNER.vdd)
    assert measured.vdd_fj == pytest.approx(60.0 * CORNER.vdd)
    assert measured.cycles_fj == pytest.approx([60.0 * CORNER.vdd] * schedule.measured)
    # four clock spans of 1 fC over four cycles, two serial spans
    assert measured.inputs["clk"]["driver_fj"] == pytest.approx(CORNER.vdd)
    assert measured.inputs["serial_in"]["driver_fj"] == pytest.approx(CORNER.vdd / 2)
    assert dp.periodic_problem(measured.cycles_fj) is None


def test_a_missing_measure_fails(evaluated):
    netlist, schedule, logic = evaluated
    outcome, retry = dp.read_run(_log(netlist, schedule, logic, drop="s0_q_vdd"), netlist, schedule, logic,
                                 CORNER.vdd)
    assert outcome == "measures missing from the log: q_vdd" and not retry


def test_a_net_off_its_level_fails(evaluated):
    netlist, schedule, logic = evaluated
    outcome, _ = dp.read_run(_log(netlist, schedule, logic, level_off="serial_out"), netlist, schedule, logic,
                             CORNER.vdd)
    assert isinstance(outcome, str) and "serial_out" in outcome and "not level" in outcome


def test_an_aborted_or_unclosed_run_fails(evaluated):
    netlist, schedule, logic = evaluated
    text = _log(netlist, schedule, logic).replace("alder state 0 end", "doAnalyses: TRAN:  Timestep too small\n"
                                                   "alder state 0 end")
    outcome, retry = dp.read_run(text, netlist, schedule, logic, CORNER.vdd)
    assert "Timestep too small" in outcome and retry
    outcome, retry = dp.read_run(_log(netlist, schedule, logic).replace("alder state 0 end", ""), netlist, schedule,
                                 logic, CORNER.vdd)
    assert outcome == "the run's block is incomplete in the log" and not retry


def _runs(monkeypatch, logs):
    """ngspice.run answering with logs in turn; the decks it was given come back in a list."""
    given = []

    def run(folder, deck_name, deck_text, osdi):
        given.append(deck_text)
        return ngspice.Run(folder, logs[len(given) - 1], 0, 10.0)

    monkeypatch.setattr(ngspice, "run", run)
    return given


ABORT = "alder state 0 begin\ndoAnalyses: TRAN:  Timestep too small\nalder state 0 end\n"


def test_one_retry_halves_the_grid(kit, netlists, tmp_path, monkeypatch, evaluated):
    netlist, schedule, logic = evaluated
    given = _runs(monkeypatch, [ABORT, _log(netlist, schedule, logic)])
    measured, reason, cpu_s, retries, history, used = dp.simulate(netlist, schedule, logic, CORNER, kit, netlists,
                                                                  tmp_path)
    assert measured is not None and reason == "" and cpu_s == 20.0 and retries == 1
    assert history == ["r0: doAnalyses: TRAN:  Timestep too small"]
    assert (used.spacing, used.fill_spacing) == (schedule.spacing / 2, schedule.fill_spacing / 2)
    assert "grid 1.25 ps, fill 2.5 ps" in given[1].splitlines()[0]


def test_a_run_that_aborts_after_its_retry_fails(kit, netlists, tmp_path, monkeypatch, evaluated):
    netlist, schedule, logic = evaluated
    given = _runs(monkeypatch, [ABORT, ABORT, ABORT])
    measured, reason, _, retries, _, _ = dp.simulate(netlist, schedule, logic, CORNER, kit, netlists, tmp_path)
    assert measured is None and "Timestep too small" in reason
    assert retries == dp.MAX_RETRIES and len(given) == dp.MAX_RETRIES + 1


@pytest.mark.parametrize("late, passing", [(100.99, True), (101.01, False), (99.01, True), (98.99, False)])
def test_periodic_halves_just_inside_and_just_past_one_percent(late, passing):
    assert (dp.periodic_problem([100.0, 100.0, late, late]) is None) == passing


# OPENSTA OUTPUT

def test_opensta_output_is_read():
    report = dp.parse_sta(case_text())
    assert report.time_unit == pytest.approx(1e-12)
    total = report.power.total
    assert total["internal"] == pytest.approx(4.05777064e-05)
    assert total["switching"] == pytest.approx(4.44409488e-06)
    assert total["leakage"] == pytest.approx(3.85015353e-09)
    assert total["total"] == pytest.approx(4.50256484e-05)
    assert len(report.power.instances) == 32
    assert report.nets["clk"] == {"pin": 7.516862, "wire": 0.0, "total": 7.516862}
    assert report.nets["serial_in"]["total"] == pytest.approx(0.553161)
    assert report.slews["_32_/CLK"] == (20.0, 20.0)
    assert report.power.activities["_32_/CLK"] == (2e9, 0.5, "clock")
    assert report.power.activities["clk"] == (2e9, 0.5, "clock")
    assert report.power.activities["serial_in"] == (1e9, 0.5, "user")


def test_figures_take_energy_a_cycle_and_the_port_nets_by_opensta_rule():
    report = dp.parse_sta(case_text())
    ports = {"clk": dp.Activity(2e9, 0.5), "serial_in": dp.Activity(1e9, 0.5)}
    figures = dp.sta_figures(report, ports, 0.7, PERIOD)
    assert figures["total_fj"] == pytest.approx(45.0256484)
    assert figures["ports"]["clk"]["switching_fj"] == pytest.approx(0.5 * 7.516862 * 0.49 * 2)
    assert dp.sta_problems(figures) == []


def test_switching_beyond_the_instances_or_a_wire_fails():
    report = dp.parse_sta(case_text())
    ports = {"clk": dp.Activity(2e9, 0.5), "serial_in": dp.Activity(1e9, 0.5)}
    report.power.total["switching"] += 3.68e-6
    report.nets["serial_in"]["wire"] = 0.1
    problems = dp.sta_problems(dp.sta_figures(report, ports, 0.7, PERIOD))
    assert any("nets from ports may be in it" in problem for problem in problems)
    assert any("net serial_in has 0.1 fF of wire" in problem for problem in problems)


@pytest.mark.parametrize("old, new, message", [
    ("alder slew _32_/CLK 20.000000 20.000000", "alder slew _32_/CLK 20.000000", "slew line not read"),
    (" Total capacitance: 7.515824-7.516862", " Total capacitance: 7.5158x", "net line not read"),
    ("alder time unit 9.999999960041972e-13", "alder time unit ps", "time unit"),
    ("alder activity _16_/A 1.00000e+09 0.500 user", "alder activity _16_/A 1.00000e+09 user", "activity line"),
    ("Total                4.05777064e-05", "Total                4.0577x064e-05", "Total rows"),
    ("alder nets end", "", "nets section"),
    ("alder power begin", "Warning: activity cannot be set on clock ports.\nalder power begin", "Warning"),
])
def test_a_garbled_opensta_line_fails(old, new, message):
    text = case_text()
    assert old in text
    with pytest.raises(dp.DynamicPowerError, match=message):
        dp.parse_sta(text.replace(old, new, 1))


@pytest.mark.parametrize("low, high", [("7.515824", "7.516862"), ("7.516862", "7.515824")])
def test_a_net_takes_the_larger_capacitance_in_both_orders(low, high):
    text = case_text().replace(" Total capacitance: 7.515824-7.516862", f" Total capacitance: {low}-{high}", 1)
    assert dp.parse_sta(text).nets["clk"]["total"] == pytest.approx(7.516862)


def test_a_capacitance_outside_a_net_fails():
    text = case_text().replace("Net clk\n", "", 1)
    with pytest.raises(dp.DynamicPowerError, match="outside a net"):
        dp.parse_sta(text)


# READ BACK

def _set(evaluated):
    netlist, schedule, logic = evaluated
    pins, ports = dp.pin_activities(netlist, dp.net_activities(logic, schedule))
    return netlist, pins, ports


def _read_back(pins, ports, clocked):
    activities = {name: (activity.density, activity.duty, "clock" if name in clocked else "user")
                  for name, activity in pins.items()}
    activities.update({name: (activity.density, activity.duty, "clock" if name == dp.CLOCK else "user")
                       for name, activity in ports.items()})
    return ds.PowerReport(activities, {}, {})


def test_activities_read_back_as_set_pass(evaluated):
    netlist, pins, ports = _set(evaluated)
    clocked = set(dp.clock_pins(netlist))
    assert dp.activity_problems(_read_back(pins, ports, clocked), pins, ports, clocked, PERIOD) == []


@pytest.mark.parametrize("name, value, message", [
    ("_16_/A", (2e9, 0.5, "user"), "density 2e\\+09/s where 1e\\+09/s was set"),
    ("_16_/A", (1e9, 0.501, "user"), "duty 0.501 where 0.5 was set"),
    ("_16_/A", (1e9, 0.5, "propagated"), "activity from propagated, not user"),
    ("_32_/CLK", (1e9, 0.5, "clock"), "density 1e\\+09/s where 2e\\+09/s was set"),
    ("clk", (2e9, 0.5, "user"), "activity from user, not clock"),
    ("serial_in", (0.0, 0.5, "user"), "density 0/s"),
])
def test_an_activity_read_back_wrong_fails(evaluated, name, value, message):
    netlist, pins, ports = _set(evaluated)
    clocked = set(dp.clock_pins(netlist))
    report = _read_back(pins, ports, clocked)
    assert name in report.activities
    report.activities[name] = value
    problems = dp.activity_problems(report, pins, ports, clocked, PERIOD)
    assert len(problems) == 1 and re.search(message, problems[0])


def test_an_activity_missing_or_unasked_fails(evaluated):
    netlist, pins, ports = _set(evaluated)
    clocked = set(dp.clock_pins(netlist))
    report = _read_back(pins, ports, clocked)
    del report.activities["_16_/Y"]
    report.activities["_99_/A"] = (1e9, 0.5, "user")
    problems = dp.activity_problems(report, pins, ports, clocked, PERIOD)
    assert problems == ["_16_/Y: no activity read back", "_99_/A: read back but given no activity"]


def test_a_port_slew_other_than_the_transition_fails(shift16):
    netlist, _ = shift16
    report = dp.parse_sta(case_text())
    assert dp.slew_problems(report, netlist, 20.0) == []
    report.slews["_33_/D"] = (20.0, 25.0)
    assert dp.slew_problems(report, netlist, 20.0) == ["_33_/D on serial_in: slews 20 and 25 ps, not 20 ps"]


def test_opensta_sets_and_reads_back_every_activity(tmp_path, evaluated, shift16):
    netlist, schedule, logic = evaluated
    _, mapped = shift16
    pins, ports = dp.pin_activities(netlist, dp.net_activities(logic, schedule))
    dp.write_activities(tmp_path / "activities.txt", pins, ports)
    report = dp.parse_sta(dp.run_sta(COMMITTED, mapped / "mapped.v", "shift16", tmp_path / "activities.txt",
                                     schedule, tmp_path))
    assert report.time_unit == pytest.approx(1e-12)
    clocked = set(dp.clock_pins(netlist))
    assert dp.activity_problems(report.power, pins, ports, clocked, PERIOD) == []
    assert dp.slew_problems(report, netlist, 20.0) == []
    # OpenSTA leaves the nets from ports out of its switching power
    figures = dp.sta_figures(report, ports, CORNER.vdd, PERIOD)
    assert figures["switching_w"] == pytest.approx(figures["instance_switching_w"], rel=1e-6)
    assert dp.sta_problems(figures) == []


@pytest.mark.parametrize("line, message", [("pin _16_/A 0.001", "bad activity line"),
                                           ("pin nowhere/A 0.001 0.5", "no pin nowhere/A"),
                                           ("wire clk 0.002 0.5", "bad activity line")])
def test_a_garbled_activity_file_stops_opensta(tmp_path, shift16, line, message):
    _, mapped = shift16
    (tmp_path / "activities.txt").write_text(line + "\n")
    with pytest.raises(dp.DynamicPowerError, match=message):
        dp.run_sta(COMMITTED, mapped / "mapped.v", "shift16", tmp_path / "activities.txt", dp.Schedule(),
                   tmp_path / "run")


# VERDICT

@pytest.mark.parametrize("sta, passing", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_total_just_inside_and_just_past_ten_percent(sta, passing):
    difference, verdict = dp.total_verdict(sta, 1.0)
    assert verdict == passing
    assert difference == pytest.approx(sta - 1.0)


def test_total_difference_keeps_its_sign():
    assert dp.total_verdict(0.95, 1.0)[0] < 0 < dp.total_verdict(1.05, 1.0)[0]


@pytest.mark.parametrize("sta, spice", [(None, 1.0), (1.0, None), (1.0, 0.0), (float("nan"), 1.0)])
def test_a_side_without_a_figure_fails(sta, spice):
    assert dp.total_verdict(sta, spice) == (None, False)


def test_a_missing_library_fails(kit, tmp_path):
    record = dp.check_library(tmp_path / "alder_seq_R_nokit.lib", CORNER, kit, tmp_path / "netlists",
                              tmp_path / "run")
    assert record["problems"] == [f"library missing: {tmp_path / 'alder_seq_R_nokit.lib'}"]
    assert record["sta"] is None and record["spice"] is None and record["difference"] is None
    failed, listed, stale = dp.verdict([record], {})
    assert failed == [record] and listed == [] and stale == []


def test_a_run_that_cannot_simulate_fails(kit, tmp_path):
    # OpenSTA runs on the committed library, then ngspice finds no netlist copy
    record = dp.check_library(COMMITTED, CORNER, kit, tmp_path / "netlists", tmp_path / "run")
    assert record["sta"] is not None and record["spice"] is None and record["difference"] is None
    assert len(record["problems"]) == 1 and record["problems"][0].startswith("netlist copy missing")


def test_the_command_fails_on_a_missing_library(tmp_path, monkeypatch, capsys):
    from alder import cli

    monkeypatch.setenv("ALDER_JOBS", "1")
    status = cli.main(["--lib", str(tmp_path / "lib"), "--runs", str(tmp_path / "runs"), "--reports",
                       str(tmp_path / "reports"), "dynamic-power", "--corners", "tt_0p70v_25c"])
    out = capsys.readouterr().out
    assert status == 1
    assert "alder_seq_R_tt_0p70v_25c: no OpenSTA, no ngspice, none (0.0 CPU s) FAIL" in out
    # a selection's report stays in the build folder
    assert (tmp_path / "reports" / "dynamic_power_alder_selection.md").is_file()


def test_pending_rows_listed_failing_and_stale(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("dynamic-power:alder:libA  internal power groups not written yet\n"
                       "dynamic-power:alder:libB  fixed since\n"
                       "dynamic-power:alder_full:libC  another configuration\n"
                       "downstream:alder:libD/shift16  another check\n")
    rows = ds.pending_rows(pending, "alder", dp.PENDING_CHECK)
    assert rows == {"libA": "internal power groups not written yet", "libB": "fixed since"}
    records = [{"library": "libA", "problems": ["x"]}, {"library": "libB", "problems": []},
               {"library": "libD", "problems": ["y"]}]
    failed, listed, stale = dp.verdict(records, rows)
    assert [record["library"] for record in failed] == ["libD"]
    assert [record["library"] for record in listed] == ["libA"]
    assert stale == ["libB"]


# REPORT

def _record(library, problems, difference=0.05):
    sta = {"internal_w": 4e-5, "switching_w": 4e-6, "leakage_w": 4e-9, "total_w": 4.4e-5,
           "internal_fj": 40.0, "switching_fj": 4.0, "leakage_fj": 0.004, "total_fj": 44.0,
           "ports": {"clk": {"capacitance_ff": 7.5, "wire_ff": 0.0, "switching_w": 3.7e-6, "switching_fj": 3.7},
                     "serial_in": {"capacitance_ff": 0.55, "wire_ff": 0.0, "switching_w": 1.4e-7,
                                   "switching_fj": 0.14}}}
    inputs = {port: {"charge_fc": 0.0, "energy_fj": 0.9, "high_charge_fc": 5.2, "driver_fj": 3.6}
              for port in ("clk", "serial_in")}
    return {"library": library, "corner": "tt_0p70v_25c", "period_ps": 1000.0, "fill_cycles": 16,
            "measured_cycles": 4, "sta": sta, "spice": {"vdd_fj": 41.9, "vdd_w": 4.19e-5,
                                                        "cycles_fj": [41.8, 42.0, 41.8, 42.0], "inputs": inputs},
            "difference": difference, "cpu_s": 120.4, "problems": problems}


def test_report_names_its_generator_and_each_verdict(tmp_path):
    records = [_record("libA", []), _record("libB", ["too far"], 0.2),
               {**_record("libC", ["too far"], -0.2), "retries": 1, "spacing_ps": 1.25},
               {**_record("libD", ["library missing: libD.lib"]), "sta": None, "spice": None, "difference": None}]
    target = tmp_path / "dynamic_power_alder.md"
    dp.write_report(records, target, "make dynamic-power", "abc1234", {"libB": "known"})
    text = target.read_text()
    assert text.splitlines()[0] == "<!-- generated by make dynamic-power (alder/dynamicpower.py) -->"
    results = text.split("## Results")[1].split("##")[0]
    rows = {line.split(" | ")[0][2:]: line for line in results.splitlines() if line.startswith("| lib")}
    assert rows["libA"].endswith("| +5.00% | 120.4 | pass |")
    assert rows["libB"].endswith("| +20.00% | 120.4 | listed |")
    assert rows["libC"].endswith("| -20.00% | 120.4 (retried at 1.25 ps) | fail |")
    assert rows["libD"].endswith("| none | none | none | none | none | none | none | 120.4 | fail |")
    assert "- libB (listed in signoff/pending: known):" in text
    assert "- libD (not listed):" in text and "  - library missing: libD.lib" in text
