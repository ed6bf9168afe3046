import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = sorted((ROOT / "signoff").glob("alder*.toml"))


def fault_entries():
    entries = []
    for path in CONFIGURATIONS:
        if path.name.endswith((".limits.toml", ".arcs.toml")):
            continue
        for entry in tomllib.loads(path.read_text()).get("fault", []):
            entries.append(pytest.param(entry, id=f"{path.stem}:{entry['name']}"))
    return entries


# Sign-off applies each patch to a copy of the project; one that no longer
# applies fails sign-off late, so it is caught here first
@pytest.mark.parametrize("entry", fault_entries())
def test_every_fault_patch_applies_to_the_tree(entry, tmp_path):
    patch = ROOT / entry["patch"]
    first = patch.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug"), f"{patch.name} must say first that it is a deliberate test bug"
    for folder in ("alder", "templates", "tests"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    completed = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=tmp_path,
                               capture_output=True, text=True)
    assert completed.returncode == 0, completed.stdout + completed.stderr


def test_fault_list_is_not_empty():
    assert len(fault_entries()) >= 6
