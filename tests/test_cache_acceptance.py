import re
import shutil
from pathlib import Path

import pytest

from alder import cache as cachemod, checks, cli, kit as kitmod, liberty
from alder.measure import capacitance
from alder.corners import load_corners

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["INVx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R"]
TT, FF = "tt_0p70v_25c", "ff_0p77v_125c"
RECORD = re.compile(r"\(record (\S+)\)")


# The specification's acceptance of the cache: a copied model folder, two
# corners, then one edit each of an FF model card, a netlist copy and the OSDI
# file, each judged from the cache's own record.

@pytest.fixture(scope="module")
def project(tmp_path_factory):
    top = tmp_path_factory.mktemp("cache_acceptance")
    real = kitmod.Kit().osdi().parents[2]
    models = top / "pdk" / "asap7" / "models"
    shutil.copytree(real / "models" / "ngspice", models / "ngspice")
    shutil.copytree(real / "models" / "osdi", models / "osdi")
    (top / "pdk" / "asap7" / "netlist").symlink_to(real / "netlist")
    (top / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "alder.limits.toml", top / "signoff")
    cell_list = ", ".join(f'"{cell}"' for cell in CELLS)
    (top / "signoff" / "cache.toml").write_text(
        f'include = "signoff/alder.limits.toml"\n\n[library]\ncells = [{cell_list}]\n')
    return top


def alder(project, capsys, *command):
    """One command in this process: one worker, so the copied kit's PDK_ROOT reaches every job."""
    folders = ["--config", str(project / "signoff" / "cache.toml"), "--netlists", str(project / "netlists"),
               "--runs", str(project / "runs"), "--results", str(project / "results"), "--lib",
               str(project / "lib"), "--reports", str(project / "reports")]
    status = cli.main([*folders, *command])
    output = capsys.readouterr()
    assert status == 0, output.out[-2000:] + output.err[-2000:]
    return output.out


def characterise(project, capsys):
    """Leakage and capacitance; each command's record lines."""
    rows = []
    for command in ("leakage", "capacitance"):
        output = alder(project, capsys, command)
        run = RECORD.findall(output)
        assert len(run) == 1, output
        rows += [row for row in cachemod.record_lines(project / "cache") if row["run"] == run[0]]
    assert rows
    return rows


def tally(step, rows):
    """Lookups by corner and outcome, printed for the method note."""
    counts = {}
    for row in rows:
        corner = TT if f"/{TT}/" in row["folder"] else FF
        counts[corner, row["outcome"]] = counts.get((corner, row["outcome"]), 0) + 1
    print(f"cache acceptance: {step}: " + ", ".join(f"{corner} {outcome} {count}"
                                                    for (corner, outcome), count in sorted(counts.items())))


def outcomes(rows, part):
    return {row["outcome"] for row in rows if f"/{part}/" in row["folder"]}


@pytest.fixture(scope="module")
def header():
    return cli.shipped_header()


def libraries(project, header, folder):
    """Each cell's Liberty, written from the results as lib writes it."""
    # lib itself gates each flavour on 20 states against the kit, more than two small cells hold
    kit = kitmod.Kit()
    written = {}
    for corner in load_corners(project / "signoff" / "alder.limits.toml"):
        for cell in CELLS:
            result = checks.load_result(project / "results" / corner.name / f"{cell}.json")
            cap = capacitance.load_result(capacitance.result_path(project / "results", corner, cell))
            path = project / folder / corner.name / f"{cell}.lib"
            liberty.write_cell_library(path, result, cap, cli.units_of(header), header.convention, corner,
                                       kitmod.cell_area(kit, "R", cell))
            written[path.relative_to(project / folder)] = path.read_bytes()
    return written


def edit(path, old, new):
    text = path.read_text()
    assert old in text, (path, old)
    path.write_text(text.replace(old, new, 1))


def test_cache_invalidates_exactly(project, header, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(project / "pdk"))
    monkeypatch.setenv("ALDER_CACHE", str(project / "cache"))
    monkeypatch.setenv("ALDER_JOBS", "1")
    monkeypatch.delenv("ALDER_SCHEDULER", raising=False)
    alder(project, capsys, "netlists")
    first = characterise(project, capsys)
    steps = [("first run", first)]
    assert {row["outcome"] for row in first} == {"miss"}
    written = libraries(project, header, "lib_first")
    assert len(written) == 2 * len(CELLS)

    # nothing changed: every session and every .op hits, and the Liberty is the same to the byte
    second = characterise(project, capsys)
    steps.append(("nothing changed", second))
    assert {row["outcome"] for row in second} == {"hit"}
    assert len(second) == len(first)
    assert libraries(project, header, "lib_second") == written

    # one parameter of the FF card
    edit(project / "pdk/asap7/models/ngspice/7nm_FF.pm", "phig    = 4.372", "phig    = 4.373")
    third = characterise(project, capsys)
    steps.append(("FF card edited", third))
    assert outcomes(third, FF) == {"miss"}
    assert outcomes(third, TT) == {"hit"}

    # one cell's netlist copies: leakage reads the .cdl, capacitance the .sp
    edit(project / "netlists/R/INVx1_ASAP7_75t_R.cdl", "nfin=3", "nfin=2")
    fourth = characterise(project, capsys)
    steps.append(("INVx1_R .cdl copy edited", fourth))
    inverter = [row for row in fourth if "/INVx1_ASAP7_75t_R/" in row["folder"]]
    assert {row["outcome"] for row in inverter if row["deck"] != "capacitance.sp"} == {"miss"}
    assert {row["outcome"] for row in inverter if row["deck"] == "capacitance.sp"} == {"hit"}
    assert outcomes(fourth, "BUFx2_ASAP7_75t_R") == {"hit"}
    edit(project / "netlists/R/INVx1_ASAP7_75t_R.sp", "nfin=3", "nfin=2")
    fifth = characterise(project, capsys)
    steps.append(("INVx1_R .sp copy edited", fifth))
    inverter = [row for row in fifth if "/INVx1_ASAP7_75t_R/" in row["folder"]]
    assert {row["outcome"] for row in inverter if row["deck"] == "capacitance.sp"} == {"miss"}
    assert {row["outcome"] for row in inverter if row["deck"] != "capacitance.sp"} == {"hit"}
    assert outcomes(fifth, "BUFx2_ASAP7_75t_R") == {"hit"}

    # the OSDI file: every entry
    osdi = project / "pdk/asap7/models/osdi/bsimcmg.osdi"
    osdi.write_bytes(osdi.read_bytes() + b"\0")
    last = characterise(project, capsys)
    steps.append(("OSDI file edited", last))
    with capsys.disabled():
        for step, rows in steps:
            tally(step, rows)
    assert {row["outcome"] for row in last} == {"miss"}
    assert len(last) == len(first)
