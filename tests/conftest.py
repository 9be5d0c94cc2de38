import os
import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="session")
def pdk():
    from diggmid.pdk import Pdk

    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the tests need the sky130A kit")
    return Pdk()


@pytest.fixture
def fake_kit(tmp_path):
    """A kit folder whose model file is replaced by a case file."""

    def make(model_case=None):
        folder = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined" / "continuous"
        folder.mkdir(parents=True)
        if model_case is not None:
            shutil.copy(CASES / model_case, folder / "models_fet.spice")
        return tmp_path / "pdk"

    return make


@pytest.fixture(scope="session")
def kit(pdk):
    """The gm/ID tables of both lvt flavours, as make tables writes them."""
    from diggmid.analysis.ota import Kit
    from diggmid.gmid.sweep import TableError

    try:
        return Kit.load(ROOT / "build" / "tables", pdk)
    except TableError as error:
        pytest.fail(f"{error}; these tests read the tables that make tables writes")


@pytest.fixture(scope="session")
def size():
    """The committed sized design."""
    from diggmid.sizing import sized

    return sized.read(ROOT / "designs" / "ota.sized.toml")
