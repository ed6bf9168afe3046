import gzip
import json
import os
import re
from pathlib import Path

import pytest

from alder import cells, compare
from alder.corners import load_corners
from alder.header import read_header

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "compare"
CORNERS = {c.name: c for c in load_corners(ROOT / "signoff/alder.limits.toml")}
# tt_0p60v_25c, which the kit does not ship, is a corner of the full library only
FULL_CORNERS = {c.name: c for c in load_corners(ROOT / "signoff/alder_full.limits.toml")}
NLDM = Path("platforms/asap7/lib/NLDM")


# KIT TREE
# A made-up FLOW_HOME holding the three groups at TT in R, SIMPLE compressed as the kit ships it

def _kit_tree(tmp_path, seq=None, invbuf=None, simple=None):
    folder = tmp_path / "flow" / NLDM
    folder.mkdir(parents=True)
    (folder / "asap7sc7p5t_SEQ_RVT_TT_nldm_000000.lib").write_text(seq or (CASES / "seq_TT.lib").read_text())
    (folder / "asap7sc7p5t_INVBUF_RVT_TT_nldm_000000.lib").write_text(invbuf or (CASES / "invbuf_TT.lib").read_text())
    text = simple or (CASES / "simple_TT.lib").read_text()
    (folder / "asap7sc7p5t_SIMPLE_RVT_TT_nldm_000000.lib.gz").write_bytes(gzip.compress(text.encode()))
    return tmp_path / "flow"


def _result(cell, corner, values, inputs=None, status=None):
    kind = cells.kind_of(cell)
    states = []
    for state in kind.states():
        value = values.get(state.key)
        chosen = status.get(state.key, "ok") if status else "ok"
        ok = chosen == "ok" and value is not None
        states.append({"key": state.key, "levels": state.as_dict(), "when": state.when,
                       "status": "ok" if ok else (chosen if chosen != "ok" else "unsettled"),
                       "leakage_pw": value if ok else None,
                       "input_pw": (inputs or {}).get(state.key, 0.0) if ok else None, "reason": ""})
    return {"cell": cell, "corner": corner, "states": states}


# GATE

def test_gate_just_inside_and_just_past_with_an_odd_count():
    low, high = [0.1] * 10, [-0.9] * 10
    assert compare.gate(low + [0.3999] + high).passed
    assert not compare.gate(low + [-0.4001] + high).passed


def test_gate_just_inside_and_just_past_with_an_even_count():
    low, high = [0.1] * 9, [-0.9] * 9
    inside = compare.gate(low + [-0.3998, 0.4] + high)
    assert inside.passed and inside.median == pytest.approx(0.3999)
    past = compare.gate(low + [0.4, -0.4002] + high)
    assert not past.passed and past.median == pytest.approx(0.4001)


def test_gate_needs_twenty_states():
    assert not compare.gate([0.0] * 19).passed
    assert "19 measured states" in compare.gate([0.0] * 19).reason
    assert compare.gate([0.0] * 20).passed


def test_gate_refuses_a_garbled_error():
    with pytest.raises(compare.CompareError):
        compare.gate([0.1] * 19 + [float("nan")])
    with pytest.raises(compare.CompareError):
        compare.median_magnitude([])


# WORST, SPREAD, PERCENTILE

def _rows(errors):
    return [compare.Row("INVx1_ASAP7_75t_R", "R", "tt_0p70v_25c", f"s{n}", "ok", 1 + e, 0.0, "w", 1.0, e, e)
            for n, e in enumerate(errors)]


def test_worst_state_in_both_orders():
    assert compare.worst(_rows([-0.1, -0.3, 0.2])).key == "s1"
    assert compare.worst(_rows([0.2, -0.3, -0.1])).key == "s1"
    assert compare.worst(_rows([-0.3, 0.1])).key == "s0"
    assert compare.worst(_rows([0.1, -0.3])).key == "s1"


def test_worst_of_equal_magnitudes_is_the_first_listed():
    assert compare.worst(_rows([0.2, -0.2])).key == "s0"
    assert compare.worst(_rows([-0.2, 0.2])).key == "s0"


def test_spread_is_largest_ratio_over_least_in_both_orders():
    assert compare.spread(_rows([-0.5, 0.0, -0.25])) == pytest.approx(2.0)
    assert compare.spread(_rows([-0.25, 0.0, -0.5])) == pytest.approx(2.0)


def test_ninetieth_percentile_by_nearest_rank():
    errors = [n / 100 for n in range(1, 11)]
    assert compare.percentile_magnitude(_rows(errors), 0.9) == pytest.approx(0.09)
    assert compare.percentile_magnitude(_rows(errors[::-1]), 0.9) == pytest.approx(0.09)


# MINTERMS

def test_reordered_pins_and_the_kits_product_syntax_match():
    kind = cells.KINDS["DFFHQNx2"]
    full = compare.our_minterm(kind, {"CLK": 0, "D": 1, "QN": 1})
    assert compare.names_state(kind, compare.kit_minterm("(QN * !CLK * D)", "case"), full)
    assert compare.names_state(kind, compare.kit_minterm("!CLK & D & QN", "case"), full)
    assert not compare.names_state(kind, compare.kit_minterm("(QN * CLK * D)", "case"), full)


def test_pins_match_without_regard_to_case():
    kind = cells.KINDS["DFFASRHQNx1"]
    full = compare.our_minterm(kind, {"CLK": 1, "D": 1, "RESETN": 1, "SETN": 1, "QN": 1})
    assert compare.names_state(kind, compare.kit_minterm("(RESETn * SETN * clk * D * QN)", "case"), full)


def test_combinational_minterm_names_the_output():
    kind = cells.KINDS["NAND2xp5"]
    full = compare.our_minterm(kind, {"A": 1, "B": 0})
    assert compare.names_state(kind, compare.kit_minterm("(A * !B * Y)", "case"), full)
    assert not compare.names_state(kind, compare.kit_minterm("(A * !B * !Y)", "case"), full)
    # a partial term does not name a state
    assert not compare.names_state(kind, compare.kit_minterm("(A * Y)", "case"), full)


def test_garbled_when_fails():
    with pytest.raises(compare.CompareError):
        compare.kit_minterm("(A + B)", "case")
    with pytest.raises(compare.CompareError, match="twice"):
        compare.kit_minterm("(A * !a)", "case")


def test_state_and_group_without_a_partner_are_named():
    result = _result("NAND2xp5_ASAP7_75t_R", "tt_0p70v_25c", {"A=0 B=0": 20.0, "A=0 B=1": 30.0,
                                                              "A=1 B=0": 40.0, "A=1 B=1": 50.0})
    groups = [("(A * B * !Y)", 60.0), ("(A * !B * Y)", 50.0), ("(!A * !B * Y)", 30.0), ("(A * B * Y)", 90.0)]
    comparison = compare.compare_cell(result, groups, "case")
    assert comparison.unmatched_kit == ["(A * B * Y)"]
    unmatched = [row.key for row in comparison.rows if row.kit_pw is None]
    assert unmatched == ["A=0 B=1"]


def test_cell_with_no_matching_group_fails():
    result = _result("INVx1_ASAP7_75t_R", "tt_0p70v_25c", {"A=0": 30.0, "A=1": 40.0})
    with pytest.raises(compare.CompareError, match="no VDD when group"):
        compare.compare_cell(result, [("(A * Y)", 50.0)], "case")


def test_two_groups_naming_one_state_fail():
    result = _result("INVx1_ASAP7_75t_R", "tt_0p70v_25c", {"A=0": 30.0, "A=1": 40.0})
    with pytest.raises(compare.CompareError, match="both name state A=0"):
        compare.compare_cell(result, [("(!A * Y)", 50.0), ("(Y * !A)", 51.0)], "case")


def test_measured_state_without_input_power_fails():
    result = _result("INVx1_ASAP7_75t_R", "tt_0p70v_25c", {"A=0": 30.0, "A=1": 40.0})
    del result["states"][1]["input_pw"]
    with pytest.raises(compare.CompareError, match="input power"):
        compare.compare_cell(result, [("(!A * Y)", 50.0), ("(A * !Y)", 60.0)], "case")


def test_unmeasured_state_has_no_error_and_is_kept():
    result = _result("INVx1_ASAP7_75t_R", "tt_0p70v_25c", {"A=0": 30.0, "A=1": 40.0}, status={"A=1": "rejected"})
    comparison = compare.compare_cell(result, [("(!A * Y)", 50.0), ("(A * !Y)", 60.0)], "case")
    assert [(row.key, row.error) for row in comparison.rows] == [("A=0", pytest.approx(-0.4)), ("A=1", None)]


# KIT FILES

def test_kit_tree_is_read_with_units_and_compressed_files(tmp_path):
    tables = compare.KitTables(_kit_tree(tmp_path), tmp_path / "cache")
    path, corner, groups = tables.cell("NAND2xp5_ASAP7_75t_R", "tt")
    assert corner == "tt_0p70v_25c" and path.endswith(".lib.gz")
    # 1nW in this case's header
    assert dict(groups)["(A * B * !Y)"] == pytest.approx(60000.0)
    assert tables.cell("INVx1_ASAP7_75t_R", "tt")[2] == [("(A * !Y)", 50.0), ("(!A * Y)", 40.0)]


def test_cached_table_is_used_and_a_changed_file_misses(tmp_path):
    flow = _kit_tree(tmp_path)
    compare.KitTables(flow, tmp_path / "cache").cell("INVx1_ASAP7_75t_R", "tt")
    entries = sorted((tmp_path / "cache").glob("*.json"))
    assert len(entries) == 3
    path = flow / NLDM / "asap7sc7p5t_INVBUF_RVT_TT_nldm_000000.lib"
    path.write_text(path.read_text().replace("value : 50;", "value : 55;"))
    groups = compare.KitTables(flow, tmp_path / "cache").cell("INVx1_ASAP7_75t_R", "tt")[2]
    assert dict(groups)["(A * !Y)"] == 55.0
    assert len(list((tmp_path / "cache").glob("*.json"))) == 4


def test_garbled_cache_entry_is_reread(tmp_path):
    flow = _kit_tree(tmp_path)
    compare.KitTables(flow, tmp_path / "cache").cell("INVx1_ASAP7_75t_R", "tt")
    for entry in (tmp_path / "cache").glob("*.json"):
        entry.write_text("{garbled")
    assert compare.KitTables(flow, tmp_path / "cache").cell("INVx1_ASAP7_75t_R", "tt")[2][0] == ("(A * !Y)", 50.0)


def test_missing_kit_file_fails(tmp_path):
    flow = _kit_tree(tmp_path)
    (flow / NLDM / "asap7sc7p5t_INVBUF_RVT_TT_nldm_000000.lib").unlink()
    with pytest.raises(compare.CompareError, match="INVBUF_RVT_TT.*no such file"):
        compare.KitTables(flow).cell("INVx1_ASAP7_75t_R", "tt")
    with pytest.raises(compare.CompareError, match="no such file"):
        compare.kit_file("SEQ", "R", "tt", tmp_path / "nokit")


def test_garbled_kit_file_fails(tmp_path):
    flow = _kit_tree(tmp_path, invbuf=(CASES / "invbuf_TT.lib").read_text()[:-40])
    with pytest.raises(compare.CompareError, match="parse failed"):
        compare.KitTables(flow).cell("INVx1_ASAP7_75t_R", "tt")


def test_garbled_compressed_kit_file_fails(tmp_path):
    flow = _kit_tree(tmp_path)
    path = flow / NLDM / "asap7sc7p5t_SIMPLE_RVT_TT_nldm_000000.lib.gz"
    path.write_bytes(path.read_bytes()[:100])
    with pytest.raises(compare.CompareError, match="cannot read"):
        compare.KitTables(flow).cell("NAND2xp5_ASAP7_75t_R", "tt")


def test_two_dated_files_that_differ_fail(tmp_path):
    flow = _kit_tree(tmp_path)
    (flow / NLDM / "asap7sc7p5t_INVBUF_RVT_TT_nldm_000001.lib").write_text(
        (CASES / "invbuf_TT.lib").read_text().replace("value : 50;", "value : 51;"))
    with pytest.raises(compare.CompareError, match="differ"):
        compare.KitTables(flow).cell("INVx1_ASAP7_75t_R", "tt")


def test_two_dated_files_that_agree_are_read_once(tmp_path):
    flow = _kit_tree(tmp_path)
    (flow / NLDM / "asap7sc7p5t_INVBUF_RVT_TT_nldm_000001.lib").write_text((CASES / "invbuf_TT.lib").read_text())
    assert compare.KitTables(flow).cell("INVx1_ASAP7_75t_R", "tt")[0].endswith("_000000.lib")


def test_cell_absent_from_the_kit_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="holds BUFx2_ASAP7_75t_R"):
        compare.KitTables(_kit_tree(tmp_path)).cell("BUFx2_ASAP7_75t_R", "tt")


# WHOLE COMPARISON

def _results_tree(tmp_path, results):
    for result in results:
        path = tmp_path / "results" / result["corner"] / f"{result['cell']}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result))
    return tmp_path / "results"


def test_compare_results_and_gate_on_a_made_up_kit(tmp_path):
    flow = _kit_tree(tmp_path)
    dff = cells.KINDS["DFFHQNx2"]
    # ours 10% under each kit value of seq_TT.lib, in our state order
    kit_values = [260, 270, 240, 250, 220, 230, 200, 210]
    values = {state.key: 0.9 * kit for state, kit in zip(dff.states(), kit_values)}
    results = _results_tree(tmp_path, [_result("DFFHQNx2_ASAP7_75t_R", "tt_0p70v_25c", values),
                                       _result("INVx1_ASAP7_75t_R", "tt_0p70v_25c", {"A=0": 20.0, "A=1": 25.0},
                                               inputs={"A=1": 1.25})])
    tables = compare.KitTables(flow)
    names = ["DFFHQNx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
    comparisons, not_shipped = compare.compare_results(names, [CORNERS["tt_0p70v_25c"]], results, tables)
    assert not_shipped == []
    errors = {row.key: row.error for row in comparisons[0].rows}
    assert all(error == pytest.approx(-0.1) for error in errors.values())
    inverter = {row.key: row for row in comparisons[1].rows}
    assert inverter["A=1"].error == pytest.approx(25.0 / 50.0 - 1)
    assert inverter["A=1"].error_with_inputs == pytest.approx(26.25 / 50.0 - 1)
    # ten states: the gate cannot be decided and fails
    misses, verdicts = compare.gate_misses(names, [CORNERS["tt_0p70v_25c"]], results, tables)
    assert set(misses) == {"R"} and "10 measured states" in verdicts["R"].reason


def test_corner_the_kit_does_not_ship_is_not_compared(tmp_path):
    results = _results_tree(tmp_path, [_result("INVx1_ASAP7_75t_R", "tt_0p60v_25c", {"A=0": 20.0, "A=1": 25.0})])
    comparisons, not_shipped = compare.compare_results(["INVx1_ASAP7_75t_R"], [FULL_CORNERS["tt_0p60v_25c"]], results,
                                                       compare.KitTables(_kit_tree(tmp_path)))
    assert comparisons == [] and not_shipped == ["tt_0p60v_25c"]
    with pytest.raises(compare.CompareError, match="needs tt_0p70v_25c"):
        compare.gate_misses(["INVx1_ASAP7_75t_R"], [FULL_CORNERS["tt_0p60v_25c"]], results,
                            compare.KitTables(_kit_tree(tmp_path / "other")))


def test_missing_result_file_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="INVx1_ASAP7_75t_R.json"):
        compare.compare_results(["INVx1_ASAP7_75t_R"], [CORNERS["tt_0p70v_25c"]], tmp_path / "results",
                                compare.KitTables(_kit_tree(tmp_path)))


def test_report_names_command_commit_and_worst_state(tmp_path):
    flow = _kit_tree(tmp_path)
    results = _results_tree(tmp_path, [_result("INVx1_ASAP7_75t_R", "tt_0p70v_25c", {"A=0": 20.0, "A=1": 45.0})])
    comparisons, not_shipped = compare.compare_results(["INVx1_ASAP7_75t_R"], [CORNERS["tt_0p70v_25c"]], results,
                                                       compare.KitTables(flow))
    rows = comparisons[0].rows
    target = compare.write_report(comparisons, not_shipped, tmp_path / "compare.md", "make", "abc1234",
                                  tmp_path / "compare.csv", tmp_path / "plots")
    text = target.read_text()
    assert "Written by `make` at commit abc1234" in text
    # A=0 reads 20 for 40 (-50%), A=1 45 for 50 (-10%)
    assert "| INVx1_ASAP7_75t_R | tt_0p70v_25c | 2 | -30.0% | 50.0% | 1.800 | A=0 | -50.0% |" in text
    assert "FAIL: 2 measured states" in text
    # every table row has as many cells as its header
    for block in text.split("\n\n"):
        table = [line for line in block.splitlines() if line.startswith("|")]
        assert len({line.count("|") for line in table}) <= 1, block
    csv_text = compare.write_csv(rows, tmp_path / "compare.csv").read_text()
    assert csv_text.splitlines()[0].startswith("cell,flavour,corner,key,status,ours_pw,input_pw")
    plots = compare.plot_histograms(rows, tmp_path / "plots")
    assert [path.name for path in plots] == ["compare_R_tt_0p70v_25c.png"] and plots[0].stat().st_size > 0


# HAND CHECK AGAINST THE KIT ITSELF

def test_one_state_against_a_hand_calculation():
    """INVx1_R with A=0 at tt_0p70v_25c: the kit's value read from its text by hand, not through the parser."""
    flow = os.environ.get("FLOW_HOME")
    assert flow, "FLOW_HOME is not set"
    ours = json.loads((CASES / "INVx1_ASAP7_75t_R.json").read_text())
    path = compare.kit_file("INVBUF", "R", "tt", flow)
    text = gzip.decompress(path.read_bytes()).decode()
    block = text[text.index("cell (INVx1_ASAP7_75t_R)"):]
    block = block[:block.index("\n  cell (")]
    kit_text = re.search(r'value : ([0-9.]+);\s*when : "\(!A \* Y\)";\s*related_pg_pin : VDD;', block).group(1)
    ours_pw = ours["states"][0]["leakage_pw"]
    by_hand = ours_pw / float(kit_text) - 1
    comparison = compare.compare_cell(ours, compare.KitTables(flow).cell("INVx1_ASAP7_75t_R", "tt")[2], str(path))
    assert comparison.rows[0].key == "A=0"
    assert comparison.rows[0].error == pytest.approx(by_hand, rel=1e-9)
    # our inverter reads well under the kit, as every probe did
    assert -0.5 < by_hand < -0.1


# LIBRARY WRITE

def test_lib_leaves_a_missed_flavour_out_at_every_corner(tmp_path, monkeypatch, capsys):
    from alder import cli, kit as kitmod
    corner = FULL_CORNERS["tt_0p60v_25c"]
    results = tmp_path / "results" / corner.name
    results.mkdir(parents=True)
    for suffix in (".json", ".cap.json"):
        source = ROOT / "tests" / "cases" / "liberty" / f"INVx1_ASAP7_75t_R{suffix}"
        (results / source.name).write_text(source.read_text())
    lib = tmp_path / "lib"
    lib.mkdir()
    stale = lib / "alder_seq_L_tt_0p60v_25c.lib"
    stale.write_text("stale\n")
    monkeypatch.setattr(cli, "sample", lambda config: (["INVx1_ASAP7_75t_R", "INVx1_ASAP7_75t_L"], [corner]))
    # the gate alone is under test here, so no cell carries arcs
    monkeypatch.setattr(cli, "arc_cells", lambda config: [])
    # one small shipped header stands in for the kit's twelve
    header = read_header([ROOT / "tests" / "cases" / "header" / "seq_TT_average.lib"])
    monkeypatch.setattr(cli, "shipped_header", lambda args=None: header)
    monkeypatch.setattr(cli.cornermod, "check_new_corners", lambda corners, shipped: None)
    missed = compare.Verdict(False, 0.41, 32, "median magnitude 41.00% over 40%")
    passed = compare.Verdict(True, 0.30, 92, "median magnitude 30.00% within 40%")
    monkeypatch.setattr(compare, "gate_misses", lambda *args: ({"L": missed}, {"R": passed, "L": missed}))
    args = cli.build_parser().parse_args(["--results", str(tmp_path / "results"), "--lib", str(lib), "lib"])
    assert cli.command_lib(args, kitmod.Kit()) == 1
    out = capsys.readouterr().out
    assert "flavour L left out at every corner" in out and "41.00%" in out
    assert (lib / "alder_seq_R_tt_0p60v_25c.lib").is_file()
    assert not stale.exists()
    assert not (lib / corner.name / "INVx1_ASAP7_75t_L.lib").exists()
