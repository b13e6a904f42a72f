import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = tomllib.loads((ROOT / "signoff/ota_sky130.toml").read_text())
FAULTS = {fault["name"]: fault for fault in CONFIG["fault"]}


def test_every_architecture_fault_has_an_entry():
    assert FAULTS["half_width_input_pair"]["fails"] == "spec:dc_gain"
    assert FAULTS["half_width_input_pair_ugbw"]["fails"] == "spec:ugbw"
    assert FAULTS["reversed_cmfb_sense"]["fails"] == "spec:cm_error"


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_patch_applies_and_says_what_it_is(name, tmp_path):
    patch = ROOT / FAULTS[name]["patch"]
    assert patch.read_text().startswith("deliberate test bug")
    for part in ("designs", "sculpin"):
        shutil.copytree(ROOT / part, tmp_path / part, ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_half_width_patch_halves_the_input_fingers_only(tmp_path):
    shutil.copytree(ROOT / "designs", tmp_path / "designs")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / FAULTS["half_width_input_pair"]["patch"])], cwd=tmp_path, check=True)
    good = tomllib.loads((ROOT / "designs/sky130/fdota.toml").read_text())
    bad = tomllib.loads((tmp_path / "designs/sky130/fdota.toml").read_text())
    assert bad["mos"]["input"]["nf"] * 2 == good["mos"]["input"]["nf"]
    assert bad["mos"]["input"]["w"] == good["mos"]["input"]["w"]
    # compared as text, because the predictions hold nan where no mismatch figure is predicted
    changed = [(old, new) for old, new in zip((ROOT / "designs/sky130/fdota.toml").read_text().split("\n"),
                                              (tmp_path / "designs/sky130/fdota.toml").read_text().split("\n")) if old != new]
    assert changed == [(f"nf = {good['mos']['input']['nf']}", f"nf = {bad['mos']['input']['nf']}")]


def test_reversed_sense_patch_swaps_the_error_amplifier_gates(tmp_path):
    shutil.copytree(ROOT / "sculpin", tmp_path / "sculpin", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / FAULTS["reversed_cmfb_sense"]["patch"])], cwd=tmp_path, check=True)
    done = subprocess.run(["python3", "-c", "from sculpin import circuit; print({t[0]: t[4] for t in circuit.TRANSISTORS}['M8'], {t[0]: t[4] for t in circuit.TRANSISTORS}['M9'])"],
                          cwd=tmp_path, capture_output=True, text=True, check=True)
    assert done.stdout.split() == ["vcm", "cms"]
