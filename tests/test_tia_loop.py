import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal
from scipy.optimize import brentq

from conftest import CASES, behavioural_run, only, spec_limit
from sculpin import SculpinError, design, netlist, spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = CASES / "tia_loop.sp"
CELL = "fdota_twopole_input.spice"
NODE_OHMS = 1e3
FEEDBACK_OHMS = 1e6
STEP_AMPS = 0.5e-6
LIMIT_DEG = spec_limit("phase_margin", "min")


def cell_parameters(a0, f1, f2, cin):
    return {"gm1": a0 / NODE_OHMS, "c1": 1 / (2 * math.pi * f1 * NODE_OHMS),
            "c2": 1 / (2 * math.pi * f2 * NODE_OHMS), "cin": cin}


def tia_run(folder, a0, f1, f2, cin):
    # the bench sits in tests/cases, and an absolute path passes unchanged through behavioural_run
    return behavioural_run(BENCH, CELL, folder, **cell_parameters(a0, f1, f2, cin))


def poles(f1, f2, cin):
    return f1, f2, 1 / (2 * math.pi * FEEDBACK_OHMS * cin)


def loop_by_hand(a0, f1, f2, cin):
    """Crossing in Hz and margin in degrees of a0/((1+s/p1)(1+s/p2)(1+s R cin)).

    The 2 pF loads sit on ideal outputs and drop out, and the input node of each side is R to
    the opposite output with cin to ground.
    """
    frequencies = poles(f1, f2, cin)

    def gain(f):
        return abs(a0) / math.prod(math.hypot(1, f / pole) for pole in frequencies)

    crossing = math.exp(brentq(lambda x: math.log(gain(math.exp(x))), math.log(f1), math.log(1e3 * max(frequencies)), xtol=1e-12))
    lag = sum(math.degrees(math.atan(crossing / pole)) for pole in frequencies) + (0 if a0 > 0 else 180)
    return crossing, 180 - lag % 360


def step_by_hand(a0, f1, f2, cin):
    """Final differential output in volts and overshoot in percent for the input current step.

    The input nodes give 2*istep = (1 + s R cin) vd/R + vod/R with vod = A vd, so
    vod = 2 istep R T/(1+T).
    """
    denominator = np.array([1.0])
    for pole in poles(f1, f2, cin):
        denominator = np.polymul(denominator, [1 / (2 * math.pi * pole), 1])
    denominator = np.polyadd(denominator, [a0])
    times, response = signal.step(signal.lti([a0], denominator), T=np.linspace(0, 3e-6, 300001))
    final = a0 / (1 + a0)
    return STEP_AMPS * FEEDBACK_OHMS * final, 100 * (response.max() / final - 1)


# a0, f1, f2, cin, margin above the limit
LOOP_CASES = {
    "above_limit": (1e3, 1e4, 40e6, 4.5e-15, True),
    "below_limit": (1e3, 1e4, 40e6, 5.5e-15, False),
}


@pytest.mark.usefixtures("no_models")
@pytest.mark.parametrize("case", LOOP_CASES)
def test_loop_figures_match_hand_calculation(case, tmp_path):
    a0, f1, f2, cin, above = LOOP_CASES[case]
    crossing, margin = loop_by_hand(a0, f1, f2, cin)
    final, overshoot = step_by_hand(a0, f1, f2, cin)
    assert (margin > LIMIT_DEG + 0.5) if above else (margin < LIMIT_DEG - 0.5)

    printed = tia_run(tmp_path, a0, f1, f2, cin)

    assert only(printed, "crossing_mhz") == pytest.approx(crossing / 1e6, rel=0.01)
    assert only(printed, "pm_deg") == pytest.approx(margin, abs=0.5)
    assert (only(printed, "pm_deg") > LIMIT_DEG) is above
    assert only(printed, "vfinal") == pytest.approx(final, rel=1e-3)
    assert only(printed, "overshoot_pct") == pytest.approx(overshoot, abs=0.2)


@pytest.mark.usefixtures("no_models")
def test_inverted_gain_prints_negative_margin(tmp_path):
    a0, f1, f2, cin = -1e3, 1e4, 40e6, 5.5e-15
    crossing, margin = loop_by_hand(a0, f1, f2, cin)

    printed = tia_run(tmp_path, a0, f1, f2, cin)

    assert only(printed, "crossing_mhz") == pytest.approx(crossing / 1e6, rel=0.01)
    assert only(printed, "pm_deg") < 0
    assert only(printed, "pm_deg") == pytest.approx(margin, abs=0.5)
    assert "overshoot_pct" not in printed


# cin, the step is run
EDGE_CASES = {
    "just_stable": (19e-15, True),
    "just_unstable": (27e-15, False),
}


@pytest.mark.usefixtures("no_models")
@pytest.mark.parametrize("case", EDGE_CASES)
def test_step_runs_only_on_a_positive_margin(case, tmp_path):
    # a third pole near the crossing takes a negative-feedback loop past 180 deg of lag
    a0, f1, f2 = 1e3, 1e4, 3e6
    cin, stable = EDGE_CASES[case]
    crossing, margin = loop_by_hand(a0, f1, f2, cin)
    assert 1 < abs(margin) < 5 and (margin > 0) is stable

    printed = tia_run(tmp_path, a0, f1, f2, cin)

    assert only(printed, "crossing_mhz") == pytest.approx(crossing / 1e6, rel=0.01)
    assert only(printed, "pm_deg") == pytest.approx(margin, abs=0.5)
    assert ("overshoot_pct" in printed) is stable


@pytest.mark.usefixtures("no_models")
def test_loop_without_a_crossing_fails(tmp_path):
    with pytest.raises(SculpinError, match="crossing"):
        tia_run(tmp_path, 0.5, 1e4, 40e6, 4.5e-15)


def test_committed_schematic_prints_its_margin(tmp_path):
    # the margin of the bare TIA connection is far below 60 deg, so only the figures are checked
    cell = tmp_path / "fdota.spice"
    cell.write_text(netlist.text(design.load(ROOT / "designs/sky130/fdota.toml", "sky130")))

    printed = spice.run(spice.deck(BENCH, [cell], "sky130", spice.Corner()), tmp_path / "run")

    assert math.isfinite(only(printed, "pm_deg"))
    assert math.isfinite(only(printed, "crossing_mhz"))
