import math
import os
import re
from pathlib import Path

import pytest

from sculpin import design, spice

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/combined/continuous/models_resistors.spice")


def coefficients():
    body = re.search(r"(?s)\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?\.ends", MODELS.read_text())[0]
    return {name: float(re.search(rf"\b{name}\s*=\s*([-\d.e]+)", body)[1]) for name in ("bp2", "bq2", "bp22", "bp23")}


def field(width, length, k):
    leff = length - 0.0592
    return (1 + k["bp22"] / width + k["bp23"] * min(0.2, leff - 0.5) * math.log(leff / width)) / leff


def turning_volts(width, length):
    """Body voltage at which the model's quadratic voltage coefficient takes its resistance to zero."""
    k = coefficients()
    return math.sqrt(((1 - k["bp2"]) / k["bp2"]) ** 2 - 1) / (k["bq2"] * field(width, length, k))


def ratio_by_hand(width, length, volts, low_ohms):
    # heads carry no voltage coefficient; the body voltage is found by iteration
    k = coefficients()
    head = 2 * 188.2 / (width - 0.056 + 1.41)
    body = low_ohms - head
    across = volts
    for _ in range(50):
        factor = 1 - k["bp2"] + k["bp2"] * math.sqrt(1 + (k["bq2"] * across * field(width, length, k)) ** 2)
        across = volts * body * factor / (body * factor + head)
    return (head + body * factor) / low_ohms


def simulated(tmp_path, width, length):
    deck = (ROOT / "tests/cases/resistor_sweep.sp").read_text()
    deck = deck.replace(".param rw=5.73", f".param rw={width}").replace(".param rl=8", f".param rl={length}")
    bench = tmp_path / "sweep.sp"
    bench.write_text(deck)
    printed = spice.run(spice.deck(bench, [], "sky130", spice.Corner()), tmp_path / "run")
    return printed["low_ohms"][0], printed["high_ohms"][0]


@pytest.mark.parametrize("size", [(1.41, 2.0), (5.73, 8.0)], ids=["short", "long"])
def test_voltage_coefficient_by_hand_matches_the_model(size, tmp_path):
    low, high = simulated(tmp_path, *size)
    assert high / low == pytest.approx(ratio_by_hand(*size, 10, low), rel=0.001)


def test_short_resistor_turns_near_16_volts():
    assert 15 < turning_volts(1.41, 2.0) < 18


def test_committed_nulling_resistor_turns_far_above_the_supply():
    # a Newton iterate of a fast transient reached the turning voltage of a 2 um body and the
    # simulator then held a false state with za hundreds of volts below ground
    size = design.load(ROOT / "designs/sky130/fdota.toml", "sky130").res["nulling"]
    assert turning_volts(size["w"], size["l"]) > 40
