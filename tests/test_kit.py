import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from alder import kit as kitmod
from alder.header import HeaderError, shipped_seq_libs
from alder.kit import (
    Kit, KitError, cell_area, check_fidelity, fidelity, instance_line, internal_nodes,
    read_subckt, spice_number, write_netlists,
)

FLOP = "DFFHQNx2_ASAP7_75t_R"
LATCH = "DHLx1_ASAP7_75t_R"
INVERTER = "INVx1_ASAP7_75t_R"
CELLS = [FLOP, LATCH, INVERTER]


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def written(kit, tmp_path_factory):
    out = tmp_path_factory.mktemp("netlists")
    return out, write_netlists(kit, CELLS, out)


def _copy(path, tmp_path, edit):
    text = path.read_text()
    changed = edit(text)
    assert changed != text
    target = tmp_path / path.name
    target.write_text(changed)
    return target


# KIT PATHS

def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_missing_roots_fail(tmp_path):
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit(pdk_root=tmp_path / "absent")
    with pytest.raises(KitError, match="FLOW_HOME"):
        Kit(flow_home=tmp_path / "absent")


@pytest.mark.parametrize("variable", ["PDK_ROOT", "FLOW_HOME"])
def test_unset_variable_is_named(monkeypatch, variable):
    monkeypatch.delenv(variable, raising=False)
    with pytest.raises(KitError, match=f"{variable} is not set"):
        Kit()
    monkeypatch.setenv(variable, " ")
    with pytest.raises(KitError, match=f"{variable} is not set"):
        Kit()


@pytest.mark.parametrize("variable", ["PDK_ROOT", "FLOW_HOME"])
def test_folder_without_the_kit_is_named(monkeypatch, tmp_path, variable):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv(variable, str(tmp_path / "nokit"))
    with pytest.raises(KitError, match=f"{variable} is .*nokit, which holds no"):
        Kit()
    monkeypatch.setenv(variable, str(tmp_path / "absent"))
    with pytest.raises(KitError, match=f"{variable} is .*absent"):
        Kit()


@pytest.mark.parametrize("variable", ["PDK_ROOT", "FLOW_HOME"])
def test_command_stops_naming_the_variable(tmp_path, variable):
    (tmp_path / "nokit").mkdir()
    env = dict(os.environ, **{variable: str(tmp_path / "nokit")})
    root = Path(__file__).resolve().parent.parent
    completed = subprocess.run([sys.executable, "-m", "alder", "--netlists", str(tmp_path / "netlists"), "netlists"],
                               cwd=root, capture_output=True, text=True, env=env)
    assert completed.returncode == 1
    assert f"alder: error: {variable} is {tmp_path / 'nokit'}, which holds no" in completed.stderr
    assert not (tmp_path / "netlists").exists()
    del env[variable]
    completed = subprocess.run([sys.executable, "-m", "alder", "netlists"], cwd=root, capture_output=True,
                               text=True, env=env)
    assert completed.returncode == 1 and f"{variable} is not set" in completed.stderr


def test_header_reader_names_flow_home(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(HeaderError, match="FLOW_HOME is .*nokit"):
        shipped_seq_libs()
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(HeaderError, match="FLOW_HOME is not set"):
        shipped_seq_libs()


def test_no_path_of_this_machine_in_code_or_readme():
    root = Path(__file__).resolve().parent.parent
    # spelled in parts so that this file does not match itself
    needles = ["/" + "opt/", "/" + "work/", "/" + "root/", "/usr/" + "local/"]
    files = [root / "README.md", root / "Makefile", root / ".ci" / "run"]
    for folder, pattern in (("alder", "*.py"), ("templates", "*.sp"), ("tests", "*.py"), ("signoff", "*.toml"),
                            ("doc", "*"), ("reports", "*.md")):
        files += sorted((root / folder).glob(pattern))
    found = [f"{path.relative_to(root)}: {needle}" for path in files for needle in needles
             if needle in path.read_text()]
    assert not found


def test_missing_osdi_fails(tmp_path):
    (tmp_path / "asap7" / "models" / "osdi").mkdir(parents=True)
    empty = Kit(pdk_root=tmp_path)
    with pytest.raises(KitError, match=re.escape(str(tmp_path / "asap7/models/osdi/bsimcmg.osdi"))):
        empty.osdi()
    with pytest.raises(KitError, match="7nm_TT.pm"):
        empty.models("tt")


def test_kit_paths(kit):
    assert kit.osdi().is_file()
    assert [kit.models(p).name for p in ("tt", "ff", "ss")] == ["7nm_TT.pm", "7nm_FF.pm", "7nm_SS.pm"]
    assert kit.netlist("R", "cdl").name == "asap7sc7p5t_28_R.cdl"
    assert kit.netlist("SL", "sp").name == "asap7sc7p5t_28_SL.sp"
    assert kit.lef("L").name == "asap7sc7p5t_28_L_1x_220121a.lef"
    for bad in (lambda: kit.models("tf"), lambda: kit.netlist("R", "spf"),
                lambda: kit.netlist("X", "cdl"), lambda: kit.lef("HVT")):
        with pytest.raises(KitError):
            bad()


# READING

def test_spice_numbers():
    for text in ("20n", "2e-08", "20e-9", "0.02u", "20N", "2E-8"):
        assert spice_number(text) == 2e-08
    assert spice_number("0.0052662f") == 0.0052662e-15
    assert spice_number("1meg") == 1e6
    for text in ("", "20q", "n20", "2e", "1..2"):
        with pytest.raises(KitError):
            spice_number(text)


def test_read_kit_subckts(kit):
    cdl = read_subckt(kit.netlist("R", "cdl"), FLOP)
    assert cdl.name == FLOP
    assert cdl.ports == ["CLK", "D", "QN", "VDD", "VSS"]
    assert len(cdl.devices) == 24
    first = cdl.devices[0]
    assert (first.name, first.model, first.terminals) == ("MM24", "nmos_rvt", ("QN", "net32", "VSS", "VSS"))
    assert first.params["L"] == 2e-08 and first.params["nfin"] == 6
    sp = read_subckt(kit.netlist("R", "sp"), FLOP)
    assert sp.ports == ["VSS", "VDD", "CLK", "D", "QN"]
    assert sp.devices[0].name == "M0" and sp.devices[0].params["L"] == 2e-08
    assert sp.devices[0].params["nfin"] == 2
    assert all(i.subckt.startswith(f"PM_{FLOP}%") for i in sp.instances)
    assert sp.text[0].startswith(".subckt") and sp.text[-1] == ".ends"
    assert any(line.startswith("+") for line in sp.text)


def test_read_subckt_case_and_continuation(tmp_path):
    path = tmp_path / "small.sp"
    path.write_text(
        "* small\n.SuBcKt CellA a b\n+ c vdd\nmp1 a b vdd vdd pmos_rvt L=0.02u\n+ nfin=2 $X=1\n"
        "R1 a c 12.5 $w=1e-08\n.EnDs\n")
    subckt = read_subckt(path, "cella")
    assert subckt.ports == ["a", "b", "c", "vdd"]
    assert subckt.devices[0].params == {"L": 2e-08, "nfin": 2}
    assert subckt.elements[0].value == 12.5
    assert subckt.text[1] == "+ c vdd" and len(subckt.text) == 6
    with pytest.raises(KitError, match="CellB"):
        read_subckt(path, "CellB")


@pytest.mark.parametrize("text", [
    ".subckt a x y\nmm1 x y x x nmos_rvt l=20n nfin=1\n",
    ".subckt a x y\nmm1 x y x x nmos_rvt l=2On nfin=1\n.ends\n",
    ".subckt a x y\nmm1 x y x x nmos_rvt l=20n nfin=1.5\n.ends\n",
    ".subckt a x y\nmm1 x y x x nmos_rvt l 20n\n.ends\n",
    ".subckt a x y\nq1 x y x pnp\n.ends\n",
    ".ends\n",
    "vdd x 0 1\n.subckt a x y\n.ends\n",
    ".subckt a x y\n$X=1\n.ends\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "garbled.cdl"
    path.write_text(text)
    with pytest.raises(KitError):
        read_subckt(path, "a")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(KitError):
        read_subckt(tmp_path / "absent.cdl", FLOP)


# WRITING

def test_write_netlists(kit, written):
    out, paths = written
    assert paths == [out / "R" / f"{cell}.{form}" for cell in CELLS for form in ("cdl", "sp")]
    for path in paths:
        lines = path.read_text().splitlines()
        mos = [line for line in lines if re.match(r"[MmNn]", line)]
        assert mos and all(line.startswith("NM") for line in mos)
        assert not any(re.search(r"\s[wW]=", line.split("$")[0]) for line in mos)
    sp = (out / "R" / f"{INVERTER}.sp").read_text()
    kit_text = kit.netlist("R", "sp").read_text()
    assert "NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3 $X=0.071 $Y=0.027\n" in sp
    for line in sp.splitlines()[1:]:
        if not line.startswith("NM") and " 0.001 " not in line:
            assert line in kit_text
    # parasitic subckts come before the cell in the kit and in the copy
    assert sp.index(f".subckt PM_{INVERTER}%A ") < sp.index(f".subckt {INVERTER} ")


def test_write_is_deterministic_and_renamed(kit, written, tmp_path, monkeypatch):
    _, first = written
    renames = []
    replace = os.replace

    def recording(source, target):
        renames.append((str(source), str(target)))
        replace(source, target)

    monkeypatch.setattr(kitmod.os, "replace", recording)
    again = write_netlists(kit, CELLS, tmp_path)
    assert [target for _, target in renames] == [str(path) for path in again]
    assert all(source != target and not os.path.exists(source) for source, target in renames)
    assert [p.read_bytes() for p in again] == [p.read_bytes() for p in first]
    assert sorted(p.name for p in (tmp_path / "R").iterdir()) == sorted(p.name for p in again)


# FIDELITY

def test_fidelity_of_written_copies(kit, written):
    _, paths = written
    for path in paths:
        assert fidelity(kit, path.stem, path, path.suffix[1:]) == []
        check_fidelity(kit, path.stem, path, path.suffix[1:])


@pytest.mark.parametrize("form,device,edit", [
    ("cdl", "MM24", lambda t: t.replace("NMM24 QN net32 VSS VSS nmos_rvt l=20n", "NMM24 QN net32 VSS VSS nmos_rvt l=40n")),
    ("sp", "M0", lambda t: t.replace("NM0 VSS N_M0_g N_M0_s VSS nmos_rvt L=2e-08", "NM0 VSS N_M0_g N_M0_s VSS nmos_rvt L=4e-08")),
])
def test_fidelity_doubled_length(kit, written, tmp_path, form, device, edit):
    out, _ = written
    copy = _copy(out / "R" / f"{FLOP}.{form}", tmp_path, edit)
    differences = fidelity(kit, FLOP, copy, form)
    assert len(differences) == 1
    assert differences[0].startswith(f"device {device} L")
    with pytest.raises(KitError, match=device):
        check_fidelity(kit, FLOP, copy, form)


@pytest.mark.parametrize("form,header", [
    ("cdl", f".SUBCKT {FLOP} CLK D QN VDD VSS"),
    ("sp", f".subckt {FLOP} VSS VDD CLK D QN"),
])
def test_fidelity_ports(kit, written, tmp_path, form, header):
    out, _ = written
    path = out / "R" / f"{FLOP}.{form}"
    dropped = _copy(path, tmp_path, lambda t: t.replace(header, header.replace(" QN", "")))
    assert any("QN" in text for text in fidelity(kit, FLOP, dropped, form))
    swapped = _copy(path, tmp_path, lambda t: t.replace(header, header.replace("CLK D", "D CLK")))
    differences = fidelity(kit, FLOP, swapped, form)
    assert len(differences) == 1 and "port order" in differences[0]


def test_fidelity_parasitics(kit, written, tmp_path):
    out, _ = written
    path = out / "R" / f"{INVERTER}.sp"
    value = _copy(path, tmp_path, lambda t: t.replace("cc_2 N_Y_8 N_A_3 0.0149941f", "cc_2 N_Y_8 N_A_3 0.0149942f"))
    assert fidelity(kit, INVERTER, value, "sp") == ["C cc_2 value: kit 1.49941e-17, copy 1.49942e-17"]
    dropped = _copy(path, tmp_path, lambda t: re.sub(r"\nr19 10 3 [^\n]*\n\+[^\n]*", "", t, count=1))
    differences = fidelity(kit, INVERTER, dropped, "sp")
    assert f"PM_{INVERTER}%A: R count: kit 19, copy 18" in differences
    assert f"PM_{INVERTER}%A: R r19 missing from the copy" in differences
    missing = _copy(path, tmp_path, lambda t: t.replace(f".subckt PM_{INVERTER}%Y ", f".subckt PM_{INVERTER}%Z "))
    differences = fidelity(kit, INVERTER, missing, "sp")
    assert f"subckt PM_{INVERTER}%Y missing from the copy" in differences
    assert f"subckt PM_{INVERTER}%Z not in the kit closure of {INVERTER}" in differences


def test_resistors_below_the_floor_are_raised(kit, written, tmp_path):
    out, _ = written
    path = out / "R" / f"{FLOP}.sp"
    kit_lines = kit.netlist("R", "sp").read_text().splitlines()
    raised = [line for line in path.read_text().splitlines() if re.match(r"r\S* \S+ \S+ 0\.001 ", line)]
    low = [line.replace(" 0.001 ", " 1e-05 ") for line in raised]
    assert len(low) == 3 and all(line in kit_lines for line in low)
    values = [kitmod.spice_number(line.split()[3]) for line in path.read_text().splitlines()
              if re.match(r"[rR]\S* ", line)]
    assert min(values) == kitmod.RESISTANCE_FLOOR_OHM
    assert kitmod.RESISTANCE_FLOOR_OHM not in [kitmod.spice_number(line.split()[3]) for line in kit_lines
                                               if re.match(r"[rR]\S* \S+ \S+ \S+", line)]
    # the kit's own value in the copy is a difference, as is any other value
    name = low[0].split()[0]
    restored = _copy(path, tmp_path, lambda t: t.replace(low[0].replace(" 1e-05 ", " 0.001 "), low[0]))
    differences = fidelity(kit, FLOP, restored, "sp")
    assert len(differences) == 1 and f"R {name} value" in differences[0]
    other = _copy(path, tmp_path, lambda t: t.replace(low[0].replace(" 1e-05 ", " 0.001 "),
                                                      low[0].replace(" 1e-05 ", " 0.002 ")))
    assert len(fidelity(kit, FLOP, other, "sp")) == 1
    # the plain netlist has no resistor and keeps its text
    assert " 0.001 " not in (out / "R" / f"{FLOP}.cdl").read_text()


def test_floor_needs_the_value_on_the_first_line():
    with pytest.raises(KitError, match="first line"):
        kitmod.floor_lines(["r1 a b", "+ 1e-05"])
    assert kitmod.floor_lines(["r1 a b 1e-05 $l=1", "r2 a b 0.5", "c1 a b 1e-20"]) == \
        ["r1 a b 0.001 $l=1", "r2 a b 0.5", "c1 a b 1e-20"]


def test_fidelity_needs_osdi_form(kit, written, tmp_path):
    out, _ = written
    path = out / "R" / f"{INVERTER}.cdl"
    plain = _copy(path, tmp_path, lambda t: t.replace("NMM0 ", "MM0 "))
    assert fidelity(kit, INVERTER, plain, "cdl") == ["device MM0 lacks the N prefix"]
    wide = _copy(path, tmp_path, lambda t: t.replace("NMM1 Y A VDD VDD pmos_rvt", "NMM1 Y A VDD VDD pmos_rvt w=81.0n"))
    assert fidelity(kit, INVERTER, wide, "cdl") == ["device NMM1 keeps W"]


def test_fidelity_command(kit, written, tmp_path, capsys):
    out, _ = written
    assert kitmod.main(["fidelity", str(out)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"{cell} ok" for cell in sorted(CELLS)]
    tree = tmp_path / "netlists"
    shutil.copytree(out, tree)
    target = tree / "R" / f"{INVERTER}.cdl"
    target.write_text(target.read_text().replace("nfin=3", "nfin=4", 1))
    (tree / "R" / f"{LATCH}.sp").unlink()
    assert kitmod.main(["fidelity", str(tree)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    assert lines[0] == f"{FLOP} ok"
    assert lines[1].startswith(f"{LATCH} FAIL") and "0 sp copies" in lines[1]
    assert lines[2].startswith(f"{INVERTER} FAIL") and "MM0 nfin" in lines[2]
    assert kitmod.main(["fidelity", str(tmp_path / "empty")]) == 1


# INSTANCES

NETS = {"CLK": "n_clk", "D": "n_d", "QN": "n_qn", "VDD": "n_vdd", "VSS": "n_vss"}


def test_instance_line_maps_by_name(written):
    out, _ = written
    cdl = read_subckt(out / "R" / f"{FLOP}.cdl", FLOP)
    sp = read_subckt(out / "R" / f"{FLOP}.sp", FLOP)
    assert cdl.ports != sp.ports
    cdl_line = instance_line(cdl, "x1", NETS).split()
    sp_line = instance_line(sp, "x1", NETS).split()
    assert cdl_line == ["x1", "n_clk", "n_d", "n_qn", "n_vdd", "n_vss", FLOP]
    assert sp_line == ["x1", "n_vss", "n_vdd", "n_clk", "n_d", "n_qn", FLOP]
    for port, net in NETS.items():
        assert cdl_line.index(net) == 1 + cdl.ports.index(port)
        assert sp_line.index(net) == 1 + sp.ports.index(port)


def test_instance_line_ignores_case(kit):
    cell = "DFFASRHQNx1_ASAP7_75t_R"
    nets = dict(NETS, RESETN="n_reset", SETN="n_set")
    for form in ("cdl", "sp"):
        subckt = read_subckt(kit.netlist("R", form), cell)
        words = instance_line(subckt, "x1", nets).split()
        spelled = {port.upper(): port for port in subckt.ports}
        assert "RESETn" in subckt.ports if form == "cdl" else "RESETN" in subckt.ports
        for port, net in nets.items():
            assert words[1 + subckt.ports.index(spelled[port])] == net


def test_instance_line_failures(kit):
    subckt = read_subckt(kit.netlist("R", "cdl"), FLOP)
    with pytest.raises(KitError, match="D left unmapped"):
        instance_line(subckt, "x1", {k: v for k, v in NETS.items() if k != "D"})
    with pytest.raises(KitError, match="RESETN not among"):
        instance_line(subckt, "x1", dict(NETS, RESETN="n_reset"))
    with pytest.raises(KitError, match="same port"):
        instance_line(subckt, "x1", dict(NETS, clk="n_clk2"))


def test_internal_nodes(kit):
    subckt = read_subckt(kit.netlist("R", "cdl"), FLOP)
    assert internal_nodes(subckt) == [
        "clkb", "clkn", "net15", "net29", "net32", "net37", "pd1", "pd2", "pd3", "pd4", "pd5", "pu1"]
    assert internal_nodes(read_subckt(kit.netlist("R", "cdl"), INVERTER)) == []


# AREA

def test_cell_area(kit):
    text = kit.lef("R").read_text()
    block = re.search(rf"MACRO {FLOP}\n(.*?)\nEND {FLOP}\n", text, re.S).group(1)
    width, height = re.search(r"SIZE (\S+) BY (\S+) ;", block).groups()
    area = cell_area(kit, "R", FLOP)
    assert area > 0 and area == float(width) * float(height)
    with pytest.raises(KitError, match="NOCELLx1"):
        cell_area(kit, "R", "NOCELLx1_ASAP7_75t_R")


def test_cell_area_garbled_lef(tmp_path):
    (tmp_path / "asap7").mkdir()
    lef = tmp_path / "platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef"
    lef.parent.mkdir(parents=True)
    lef.write_text(f"MACRO {FLOP}\n  SIZE 1.134 0.27 ;\nEND {FLOP}\n")
    with pytest.raises(KitError, match="SIZE"):
        cell_area(Kit(pdk_root=tmp_path, flow_home=tmp_path), "R", FLOP)
    lef.write_text(f"MACRO {FLOP}\n  CLASS CORE ;\nEND {FLOP}\n")
    with pytest.raises(KitError, match="0 SIZE"):
        cell_area(Kit(pdk_root=tmp_path, flow_home=tmp_path), "R", FLOP)


# NGSPICE LOAD

def _supply_current(kit, netlist, run):
    run.mkdir()
    (run / ".spiceinit").write_text(
        f"set ngbehavior=hsa\nset num_threads=1\nosdi {kit.osdi()}\n")
    subckt = read_subckt(netlist, INVERTER)
    x1 = instance_line(subckt, "x1", {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "vss"})
    (run / "deck.sp").write_text(
        f"* {INVERTER} {netlist.suffix}\n.include {kit.models('tt')}\n.include {netlist}\n.temp 25\n"
        f"vdd vdd 0 0.7\nvss vss 0 0\nva a 0 0\n{x1}\n"
        ".control\nop\nprint i(vdd)\n.endc\n.end\n")
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True,
        env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    values = re.findall(r"^i\(vdd\) = (\S+)$", result.stdout, re.M)
    assert len(values) == 1, result.stdout + result.stderr
    return float(values[0])


def test_written_inverter_runs_in_ngspice(kit, written, tmp_path):
    assert shutil.which("ngspice")
    out, _ = written
    cdl = _supply_current(kit, out / "R" / f"{INVERTER}.cdl", tmp_path / "cdl")
    sp = _supply_current(kit, out / "R" / f"{INVERTER}.sp", tmp_path / "sp")
    assert cdl < 0 and sp < 0
    assert abs(cdl - sp) <= 0.01 * max(abs(cdl), abs(sp))
