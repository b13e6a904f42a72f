import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from sculpin import sizing, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def committed_targets():
    return sizing.load_targets(sizing.targets_path(ROOT, "sky130"), "sky130")


def only(printed, name):
    """The value of a figure that a bench may print more than once (meas and print)."""
    found = set(printed.get(name, []))
    assert len(found) == 1, f"{name} printed as {printed.get(name)}"
    return found.pop()


def spec_limit(name, key):
    """A bound of one row of the copied SKY130 limits file."""
    path = ROOT / "signoff/ota_sky130.limits.toml"
    rows = [row for row in tomllib.loads(path.read_text()).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or key not in rows[0]:
        raise LookupError(f"{path}: no single spec row {name!r} with a {key!r}")
    return rows[0][key]


def sculpin(folder, *arguments, package=ROOT, unset=(), **variables):
    """Run the command line in folder, importing the package from the tree at package."""
    paths = [str(package), *filter(None, os.environ.get("PYTHONPATH", "").split(os.pathsep))]
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(paths), **variables)
    for name in unset:
        environment.pop(name, None)
    return subprocess.run([sys.executable, "-m", "sculpin", *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)


def behavioural_run(bench, cell, folder, **parameters):
    """Run a bench on a behavioural cell from tests/cases with its global parameters set."""
    folder.mkdir(parents=True, exist_ok=True)
    given = folder / "parameters.spice"
    given.write_text("".join(f".param {name}={value:.12g}\n" for name, value in parameters.items()))
    text = spice.deck(ROOT / "benches" / bench, [CASES / cell, given], "sky130", spice.Corner())
    return spice.run(text, folder / "run")


@pytest.fixture
def no_models(monkeypatch):
    # behavioural cells use no kit device, so the deck is built without the model section
    monkeypatch.setattr(spice, "model_lines", lambda *arguments, **options: [])
