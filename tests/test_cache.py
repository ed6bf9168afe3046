import json
import shutil
from pathlib import Path

import pytest

from alder import cache as cachemod, decks, kit as kitmod, ngspice
from alder.measure import leakage
from alder.corners import load_corners

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {c.name: c for c in load_corners(ROOT / "signoff/alder.limits.toml")}
CELLS = ["INVx1_ASAP7_75t_R"]
INVERTER = "INVx1_ASAP7_75t_R"

DIVIDER = """* divider
.include "{include}"
r1 in out 1k
r2 out 0 {lower}
vin in 0 1
.control
op
echo "alder state 0 begin"
print v(out)
echo "alder state 0 end"
quit
.endc
.end
"""


@pytest.fixture
def parts(tmp_path):
    included = tmp_path / "parts.inc"
    included.write_text("* nothing but a comment\n")
    return included


def _divider(parts, lower="1k"):
    return DIVIDER.format(include=parts, lower=lower)


def _osdi():
    return kitmod.Kit().osdi()


def _key(text, parts, init=""):
    return cachemod.key("divider.sp", text, init, parts.parent, ngspice.executable())


# KEY

def test_key_follows_deck_text(parts):
    assert _key(_divider(parts), parts) == _key(_divider(parts), parts)
    assert _key(_divider(parts), parts) != _key(_divider(parts, "2k"), parts)


def test_changed_included_file_changes_key_with_the_same_deck_text(parts):
    text = _divider(parts)
    before = _key(text, parts)
    parts.write_text("* nothing but a comment.\n")
    assert _key(text, parts) != before


def test_nested_include_is_followed(parts, tmp_path):
    inner = tmp_path / "inner.inc"
    inner.write_text("* inner\n")
    parts.write_text(f'.include "{inner}"\n')
    text = _divider(parts)
    before = _key(text, parts)
    inner.write_text("* inner, edited\n")
    assert _key(text, parts) != before


def test_osdi_bytes_are_in_the_key(parts, tmp_path):
    library = tmp_path / "model.osdi"
    library.write_bytes(b"\x7fELF one")
    init = ngspice.SPICEINIT.format(osdi=library)
    before = _key(_divider(parts), parts, init)
    library.write_bytes(b"\x7fELF two")
    assert _key(_divider(parts), parts, init) != before


def test_changed_version_output_changes_key(parts, tmp_path, monkeypatch):
    program = tmp_path / "ngspice"
    version = tmp_path / "version"
    program.write_text(f"#!/bin/sh\ncat {version}\n")
    program.chmod(0o755)
    version.write_text("** ngspice-45\n")
    text = _divider(parts)
    first = cachemod.key("divider.sp", text, "", tmp_path, program)
    version.write_text("** ngspice-46\n")
    # the -v output is read once a process for an unchanged executable
    cachemod._version.cache_clear()
    assert cachemod.key("divider.sp", text, "", tmp_path, program) != first


def test_changed_executable_changes_key(parts, tmp_path):
    program = tmp_path / "ngspice"
    program.write_text("#!/bin/sh\necho '** ngspice-45'\n")
    program.chmod(0o755)
    text = _divider(parts)
    first = cachemod.key("divider.sp", text, "", tmp_path, program)
    program.write_text("#!/bin/sh\necho '** ngspice-45'\n# rebuilt\n")
    assert cachemod.key("divider.sp", text, "", tmp_path, program) != first


def test_missing_included_file_is_an_error(tmp_path):
    with pytest.raises(cachemod.CacheError, match="missing"):
        cachemod.included('.include "/nonexistent/nokit.pm"\n', tmp_path)


def test_library_section_line_reads_no_file(tmp_path):
    assert cachemod.included(".lib tt\n.endl\n", tmp_path) == []


# RUNS THROUGH THE CACHE

def _run(store, folder, text):
    return ngspice.run(folder, "divider.sp", text, _osdi(), cache=store)


def test_second_run_hits_and_refreshes_the_run_folder(parts, tmp_path):
    store = cachemod.Cache(tmp_path / "cache", "first")
    text = _divider(parts)
    fresh = _run(store, tmp_path / "a", text)
    assert not fresh.cached and store.counts()["miss"] == 1
    (tmp_path / "a" / "divider.log").unlink()
    again = _run(store, tmp_path / "a", text)
    assert again.cached and store.counts()["hit"] == 1
    assert again.log == fresh.log and again.cpu_s == pytest.approx(fresh.cpu_s, abs=1e-6)
    assert (tmp_path / "a" / "divider.log").read_text() == fresh.log
    outcomes = [row["outcome"] for row in cachemod.record_lines(tmp_path / "cache")]
    assert outcomes == ["miss", "hit"]


def _entry(store, text, parts):
    key = cachemod.key("divider.sp", text, ngspice.SPICEINIT.format(osdi=_osdi()), parts.parent,
                       ngspice.executable())
    return store.path(key)


@pytest.mark.parametrize("damage", ["truncated log", "no end marker", "garbled record", "missing log",
                                    "other deck"])
def test_damaged_entry_is_reported_and_rerun(parts, tmp_path, damage, capsys):
    store = cachemod.Cache(tmp_path / "cache", "first")
    text = _divider(parts)
    fresh = _run(store, tmp_path / "run", text)
    entry = _entry(store, text, parts)
    log = entry / "divider.log"
    if damage == "truncated log":
        log.write_bytes(log.read_bytes()[:-20])
    elif damage == "no end marker":
        # the stored size and digest follow, so only the marker check can see it
        cut = log.read_text().replace("alder state 0 end", "alder state 0")
        log.write_text(cut)
        meta = json.loads((entry / "entry.json").read_text())
        meta.update(log_bytes=len(cut.encode()), log_sha256=cachemod.digest(cut.encode()))
        (entry / "entry.json").write_text(json.dumps(meta))
    elif damage == "garbled record":
        (entry / "entry.json").write_text("{ not json")
    elif damage == "missing log":
        log.unlink()
    else:
        (entry / "divider.sp").write_text(text + "* other\n")
    again = _run(store, tmp_path / "run", text)
    assert not again.cached
    assert again.log == fresh.log
    counts = store.counts()
    assert (counts["hit"], counts["unreadable"]) == (0, 1)
    assert "running it again" in capsys.readouterr().err
    # the rerun replaced the entry, so the next lookup hits
    assert _run(store, tmp_path / "run", text).cached


def test_job_error_is_never_cached(parts, tmp_path):
    store = cachemod.Cache(tmp_path / "cache", "first")
    text = _divider(parts).replace("r2 out 0", "m2 out in 0 0 nomodel\nr2 out 0")
    for _ in range(2):
        with pytest.raises(ngspice.JobError):
            _run(store, tmp_path / "run", text)
    assert store.counts()["hit"] == 0
    assert not list((tmp_path / "cache").glob("??/*"))


def test_garbled_record_line_fails(tmp_path):
    record = tmp_path / "record"
    record.mkdir()
    (record / "host-1.tsv").write_text("run\thit\tkey\n")
    with pytest.raises(cachemod.CacheError, match="garbled"):
        cachemod.record_lines(tmp_path)


# ACCEPTANCE .OP DECKS

def test_edited_op_template_misses_every_op_entry_alone(tmp_path, netlists, kit):
    """Design review row 18: the .op decks have keys of their own."""
    corner = CORNERS["tt_0p70v_25c"]
    store = cachemod.Cache(tmp_path / "cache", "first")
    with ngspice.caching(store):
        first = leakage.characterise(INVERTER, corner, kit, netlists, tmp_path / "runs", tmp_path / "results",
                                     progress=lambda line: None)
    templates = tmp_path / "templates"
    shutil.copytree(decks.TEMPLATES, templates)
    op = templates / "op.sp"
    op.write_text(op.read_text().replace(".control\n", ".option klu\n.control\n"))
    second = cachemod.Cache(tmp_path / "cache", "second")
    with ngspice.caching(second):
        again = leakage.characterise(INVERTER, corner, kit, netlists, tmp_path / "runs", tmp_path / "results",
                                     progress=lambda line: None, template_root=templates)
    rows = [row for row in cachemod.record_lines(tmp_path / "cache") if row["run"] == "second"]
    by_deck = {}
    for row in rows:
        by_deck.setdefault(row["deck"], set()).add(row["outcome"])
    assert by_deck == {"leakage.sp": {"hit"}, "op.sp": {"miss"}, "closure.sp": {"hit"}}
    assert sum(row["deck"] == "op.sp" for row in rows) == len(first["states"])
    assert [s["leakage_pw"] for s in again["states"]] == [s["leakage_pw"] for s in first["states"]]
