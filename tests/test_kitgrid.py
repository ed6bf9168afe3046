from pathlib import Path

import pytest

from alder import compare, kitgrid
from alder.kitgrid import GridError, shipped_grid

CASES = Path(__file__).parent / "cases" / "kitgrid"
NLDM = Path("platforms/asap7/lib/NLDM")
SLEW = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
XP5 = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
X1 = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
X2 = [1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16]


# THE KIT

@pytest.fixture(scope="module")
def kit_tables(kit, tmp_path_factory):
    return compare.KitTables(kit.flow_home, tmp_path_factory.mktemp("kit"))


@pytest.mark.parametrize("cell, output, related, loads", [
    ("NAND2xp5_ASAP7_75t_R", "Y", "A", XP5),
    ("NAND2xp5_ASAP7_75t_R", "Y", "B", XP5),
    ("INVx1_ASAP7_75t_R", "Y", "A", X1),
    ("BUFx2_ASAP7_75t_R", "Y", "A", X2),
    ("DHLx1_ASAP7_75t_R", "Q", "CLK", X1),
    ("DHLx1_ASAP7_75t_R", "Q", "D", X1),
    ("DLLx1_ASAP7_75t_R", "Q", "CLK", X1),
    ("DFFHQNx2_ASAP7_75t_R", "QN", "CLK", X2),
])
def test_kit_grid_of_each_arc(kit_tables, cell, output, related, loads):
    index_1, index_2 = shipped_grid(kit_tables, cell, output, related)
    assert index_1 == SLEW
    assert index_2 == loads


def test_kit_loads_follow_the_cell_not_the_template(kit_tables):
    # SIMPLE's delay_template_7x7_x1 reaches 46.08 fF, NAND2xp5's own tables 23.04 fF
    assert max(shipped_grid(kit_tables, "NAND2xp5_ASAP7_75t_R", "Y", "A")[1]) == 23.04
    assert max(shipped_grid(kit_tables, "DHLx1_ASAP7_75t_R", "Q", "CLK")[1]) == 46.08
    assert max(shipped_grid(kit_tables, "DFFHQNx2_ASAP7_75t_R", "QN", "CLK")[1]) == 92.16


@pytest.mark.parametrize("output, related, message", [
    ("QN", "D", "no delay table of pin QN with related_pin D"),
    ("Q", "CLK", "no delay table of pin Q with related_pin CLK"),
])
def test_kit_missing_arc_fails(kit_tables, output, related, message):
    with pytest.raises(GridError, match=message):
        shipped_grid(kit_tables, "DFFHQNx2_ASAP7_75t_R", output, related)


# SMALL KIT TREE

def kit_tree(tmp_path, change=None):
    """A kit folder of the three case files; change maps a case to (old, new, count) text edits."""
    folder = tmp_path / "flow" / NLDM
    folder.mkdir(parents=True)
    for case, group in (("seq_TT", "SEQ"), ("invbuf_TT", "INVBUF"), ("simple_TT", "SIMPLE")):
        text = (CASES / f"{case}.lib").read_text()
        for old, new, count in (change or {}).get(case, ()):
            assert text.count(old) >= count, old
            text = text.replace(old, new, count)
        (folder / f"asap7sc7p5t_{group}_RVT_TT_nldm_000000.lib").write_text(text)
    return compare.KitTables(tmp_path / "flow", tmp_path / "cache")


DFF_LOADS = '"1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16"'


def test_case_tree_grids(tmp_path):
    tables = kit_tree(tmp_path)
    assert shipped_grid(tables, "DFFHQNx2_ASAP7_75t_R", "QN", "CLK") == (SLEW, X2)
    assert shipped_grid(tables, "NAND2xp5_ASAP7_75t_R", "Y", "B") == (SLEW, XP5)
    assert shipped_grid(tables, "INVx1_ASAP7_75t_R", "Y", "A") == (SLEW, X1)


def test_index_left_out_of_the_table_comes_from_the_template(tmp_path):
    tables = kit_tree(tmp_path)
    assert shipped_grid(tables, "DHLx1_ASAP7_75t_R", "Q", "CLK") == (SLEW, X1)


def test_first_table_that_disagrees_fails(tmp_path):
    # cell_rise comes first in the file; the tables are compared against cell_fall
    change = {"seq_TT": [(DFF_LOADS, '"1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.2"', 1)]}
    with pytest.raises(GridError, match="cell_rise index_2 .*92.2.* differs from cell_fall"):
        shipped_grid(kit_tree(tmp_path, change), "DFFHQNx2_ASAP7_75t_R", "QN", "CLK")


def test_index_moved_in_all_four_tables_is_taken(tmp_path):
    change = {"seq_TT": [(DFF_LOADS, '"1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.2"', 4)]}
    assert shipped_grid(kit_tree(tmp_path, change), "DFFHQNx2_ASAP7_75t_R", "QN", "CLK")[1][-1] == 92.2


def test_last_table_that_disagrees_fails(tmp_path):
    text = (CASES / "seq_TT.lib").read_text()
    position = text.index("fall_transition (delay_template_7x7)")
    change_at = text.index(DFF_LOADS, position)
    tables = kit_tree(tmp_path)
    path = tmp_path / "flow" / NLDM / "asap7sc7p5t_SEQ_RVT_TT_nldm_000000.lib"
    path.write_text(text[:change_at] + '"1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.2"'
                    + text[change_at + len(DFF_LOADS):])
    with pytest.raises(GridError, match="fall_transition index_2 .*92.2.* differs from cell_fall"):
        shipped_grid(tables, "DFFHQNx2_ASAP7_75t_R", "QN", "CLK")


def test_slew_index_that_disagrees_fails(tmp_path):
    text = (CASES / "seq_TT.lib").read_text()
    position = text.index("rise_transition (delay_template_7x7)")
    change_at = text.index('"5, 10, 20, 40, 80, 160, 320"', position)
    kit_tree(tmp_path)
    path = tmp_path / "flow" / NLDM / "asap7sc7p5t_SEQ_RVT_TT_nldm_000000.lib"
    slews = '"5, 10, 20, 40, 80, 160, 320"'
    path.write_text(text[:change_at] + slews.replace("320", "321") + text[change_at + len(slews):])
    with pytest.raises(GridError, match="rise_transition index_1 .*321.* differs from cell_fall"):
        shipped_grid(compare.KitTables(tmp_path / "flow", tmp_path / "cache"), "DFFHQNx2_ASAP7_75t_R", "QN",
                     "CLK")


VARIABLES = ("    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
             "    index_1 (\"5, 10, 20, 40, 80, 160, 320\");\n    index_2 (\"0.72")


@pytest.mark.parametrize("variables, message", [
    ("    variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;\n",
     "variables total_output_net_capacitance, input_net_transition, not input_net_transition"),
    ("    variable_1 : input_net_transition;\n", "variables input_net_transition, None"),
    ("    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n",
     "variables input_transition_time, total_output_net_capacitance"),
])
def test_template_variables_must_be_slew_then_load(tmp_path, variables, message):
    old = VARIABLES
    new = variables + old[old.index("    index_1"):]
    tables = kit_tree(tmp_path, {"seq_TT": [(old, new, 1)]})
    with pytest.raises(GridError, match=message):
        shipped_grid(tables, "DFFHQNx2_ASAP7_75t_R", "QN", "CLK")


def test_variables_written_in_the_table_come_first(tmp_path):
    # a table may name its own variables; the template's then do not count
    old = "        cell_rise (delay_template_7x7) {\n"
    new = old + "          variable_1 : total_output_net_capacitance;\n"
    tables = kit_tree(tmp_path, {"seq_TT": [(old, new, 1)]})
    with pytest.raises(GridError, match="cell_rise .* variables total_output_net_capacitance, "
                                        "total_output_net_capacitance"):
        shipped_grid(tables, "DFFHQNx2_ASAP7_75t_R", "QN", "CLK")


def test_unknown_template_fails(tmp_path):
    change = {"seq_TT": [("cell_fall (delay_template_7x7)", "cell_fall (nokit_template)", 1)]}
    with pytest.raises(GridError, match="no lu_table_template nokit_template"):
        shipped_grid(kit_tree(tmp_path, change), "DFFHQNx2_ASAP7_75t_R", "QN", "CLK")


def test_delay_without_its_transition_fails(tmp_path):
    change = {"invbuf_TT": [("rise_transition (delay_template_7x7)", "rise_power (delay_template_7x7)", 1)]}
    with pytest.raises(GridError, match="timing group without rise_transition"):
        shipped_grid(kit_tree(tmp_path, change), "INVx1_ASAP7_75t_R", "Y", "A")


def test_cell_missing_from_the_kit_fails(tmp_path):
    change = {"simple_TT": [("cell (NAND2xp5_ASAP7_75t_R)", "cell (NAND2xp33_ASAP7_75t_R)", 1)]}
    with pytest.raises(GridError, match="no kit Liberty of RVT TT holds NAND2xp5_ASAP7_75t_R"):
        shipped_grid(kit_tree(tmp_path, change), "NAND2xp5_ASAP7_75t_R", "Y", "A")


def test_cell_in_two_kit_files_fails(tmp_path):
    change = {"invbuf_TT": [("cell (INVx1_ASAP7_75t_R)", "cell (NAND2xp5_ASAP7_75t_R)", 1)]}
    with pytest.raises(GridError, match="NAND2xp5_ASAP7_75t_R is in .* and in "):
        shipped_grid(kit_tree(tmp_path, change), "NAND2xp5_ASAP7_75t_R", "Y", "A")


def test_kit_file_at_another_corner_fails(tmp_path):
    change = {"seq_TT": [("voltage : 0.7;", "voltage : 0.63;", 1)]}
    with pytest.raises(GridError, match="is at tt_0p63v_25c, not tt_0p70v_25c"):
        shipped_grid(kit_tree(tmp_path, change), "DFFHQNx2_ASAP7_75t_R", "QN", "CLK")


def test_missing_kit_file_fails(tmp_path):
    tables = kit_tree(tmp_path)
    (tmp_path / "flow" / NLDM / "asap7sc7p5t_SIMPLE_RVT_TT_nldm_000000.lib").unlink()
    with pytest.raises(compare.CompareError, match="SIMPLE_RVT_TT.*no such file"):
        shipped_grid(tables, "NAND2xp5_ASAP7_75t_R", "Y", "A")


def test_garbled_kit_file_fails(tmp_path):
    tables = kit_tree(tmp_path, {"seq_TT": [("  cell (DHLx1", "  cell (DHLx1 {", 1)]})
    with pytest.raises(compare.CompareError, match="Liberty parse failed"):
        shipped_grid(tables, "DFFHQNx2_ASAP7_75t_R", "QN", "CLK")


def test_garbled_index_fails_for_that_cell_only(tmp_path):
    change = {"seq_TT": [(DFF_LOADS, '"1.44, 2.88, x"', 1)]}
    tables = kit_tree(tmp_path, change)
    with pytest.raises(GridError, match="index_2 .* is not one list of numbers"):
        shipped_grid(tables, "DFFHQNx2_ASAP7_75t_R", "QN", "CLK")
    assert shipped_grid(tables, "DHLx1_ASAP7_75t_R", "Q", "D") == (SLEW, X1)


def test_falling_index_fails(tmp_path):
    falling = '"1.44, 2.88, 5.76, 11.52, 46.08, 23.04, 92.16"'
    tables = kit_tree(tmp_path, {"seq_TT": [(DFF_LOADS, falling, 4)]})
    with pytest.raises(GridError, match="does not rise"):
        shipped_grid(tables, "DFFHQNx2_ASAP7_75t_R", "QN", "CLK")


def test_other_units_are_scaled_to_ps_and_ff(tmp_path):
    change = {"invbuf_TT": [('time_unit : "1ps";', 'time_unit : "1ns";', 1),
                            ("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,pf);", 1),
                            ('index_1 ("5, 10, 20, 40, 80, 160, 320");\n          index_2 ("0.72, 1.44, 2.88, '
                             '5.76, 11.52, 23.04, 46.08");',
                             'index_1 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16, 0.32");\n          index_2 '
                             '("0.00072, 0.00144, 0.00288, 0.00576, 0.01152, 0.02304, 0.04608");', 4)]}
    index_1, index_2 = shipped_grid(kit_tree(tmp_path, change), "INVx1_ASAP7_75t_R", "Y", "A")
    assert index_1 == pytest.approx(SLEW, rel=1e-12)
    assert index_2 == pytest.approx(X1, rel=1e-12)


# KEPT ON DISK

def test_kept_grid_is_read_without_parsing(tmp_path, monkeypatch):
    kit_tree(tmp_path)
    shipped_grid(compare.KitTables(tmp_path / "flow", tmp_path / "cache"), "INVx1_ASAP7_75t_R", "Y", "A")
    assert len(list((tmp_path / "cache").glob("grid-*.json"))) == 3
    monkeypatch.setattr(kitgrid, "_LOADED", {})
    monkeypatch.setattr(kitgrid, "read_kit_grids", lambda path: pytest.fail(f"{path} parsed again"))
    tables = compare.KitTables(tmp_path / "flow", tmp_path / "cache")
    assert shipped_grid(tables, "INVx1_ASAP7_75t_R", "Y", "A") == (SLEW, X1)


def test_garbled_kept_grid_is_read_anew(tmp_path, monkeypatch):
    kit_tree(tmp_path)
    shipped_grid(compare.KitTables(tmp_path / "flow", tmp_path / "cache"), "INVx1_ASAP7_75t_R", "Y", "A")
    for entry in (tmp_path / "cache").glob("grid-*.json"):
        entry.write_text("{garbled")
    monkeypatch.setattr(kitgrid, "_LOADED", {})
    tables = compare.KitTables(tmp_path / "flow", tmp_path / "cache")
    assert shipped_grid(tables, "INVx1_ASAP7_75t_R", "Y", "A") == (SLEW, X1)


def test_changed_kit_file_is_read_anew(tmp_path):
    kit_tree(tmp_path)
    tables = compare.KitTables(tmp_path / "flow", tmp_path / "cache")
    assert shipped_grid(tables, "INVx1_ASAP7_75t_R", "Y", "A") == (SLEW, X1)
    path = tmp_path / "flow" / NLDM / "asap7sc7p5t_INVBUF_RVT_TT_nldm_000000.lib"
    path.write_text(path.read_text().replace("46.08", "50"))
    tables = compare.KitTables(tmp_path / "flow", tmp_path / "cache")
    assert shipped_grid(tables, "INVx1_ASAP7_75t_R", "Y", "A")[1][-1] == 50.0
    assert len(list((tmp_path / "cache").glob("grid-*.json"))) == 4
