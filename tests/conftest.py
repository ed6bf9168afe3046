import os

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


@pytest.fixture(scope="session", autouse=True)
def own_cache(tmp_path_factory):
    # commands that tests start must not read or fill the project's build/cache
    folder = tmp_path_factory.mktemp("cache")
    previous = os.environ.get("ALDER_CACHE")
    os.environ["ALDER_CACHE"] = str(folder)
    yield folder
    if previous is None:
        os.environ.pop("ALDER_CACHE", None)
    else:
        os.environ["ALDER_CACHE"] = previous
