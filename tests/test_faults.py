import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = sorted((ROOT / "signoff").glob("*.toml"))
FAULTS = [(config.stem, fault)
          for config in CONFIGS if not config.name.endswith(".limits.toml")
          for fault in tomllib.loads(config.read_text()).get("fault", [])]


def test_every_kit_has_the_dummy_fault():
    names = {(kit, fault["name"]) for kit, fault in FAULTS}
    assert {("sky130", "deleted_dummy_switch"), ("sg13g2", "deleted_dummy_switch")} <= names


@pytest.mark.parametrize("kit, fault", FAULTS, ids=[f"{k}-{f['name']}" for k, f in FAULTS])
def test_fault_patch_applies_to_a_copy(kit, fault, tmp_path):
    patch = ROOT / fault["patch"]
    assert patch.read_text().splitlines()[0].lower().startswith("deliberate test bug")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "centroidcells", copy / "centroidcells")
    done = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "fuzz" not in done.stdout
