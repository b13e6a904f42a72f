from pathlib import Path

import pytest

from sculpin import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def only(printed, name):
    """The value of a figure that a bench may print more than once (meas and print)."""
    found = set(printed.get(name, []))
    assert len(found) == 1, f"{name} printed as {printed.get(name)}"
    return found.pop()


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
