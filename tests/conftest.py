import pytest

from alder import kit as kitmod


@pytest.fixture(scope="module")
def kit():
    return kitmod.Kit()


@pytest.fixture(scope="module")
def netlists(request, kit, tmp_path_factory):
    # each test module names the cells it needs in CELLS
    folder = tmp_path_factory.mktemp("netlists")
    kitmod.write_netlists(kit, request.module.CELLS, folder)
    return folder
