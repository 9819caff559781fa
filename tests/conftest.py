import shutil

import pytest

from centroidcells.kits import KITS, load_kit


@pytest.fixture(params=KITS)
def kit(request):
    return load_kit(request.param)


@pytest.fixture
def needs_magic():
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
