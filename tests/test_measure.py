import math
import re

import pytest
from scipy.optimize import brentq

from conftest import CASES, ROOT, behavioural_run, only, spec_limit
from sculpin import SculpinError, spice

pytestmark = pytest.mark.usefixtures("no_models")

NODE_OHMS = 1e3
LIMIT_DEG = spec_limit("phase_margin", "min")
IBIAS_UA = 10


def two_pole(a0, f1, f2):
    """Unity-gain frequency in Hz and phase margin in degrees of a0/((1+s/p1)(1+s/p2))."""
    def gain(f):
        return abs(a0) / math.sqrt((1 + (f / f1) ** 2) * (1 + (f / f2) ** 2))

    crossing = math.exp(brentq(lambda x: math.log(gain(math.exp(x))), math.log(f1), math.log(1e3 * f2), xtol=1e-12))
    # an inverted gain starts at -180 deg, so its margin is negative
    phase = (0 if a0 > 0 else -180) - math.degrees(math.atan(crossing / f1) + math.atan(crossing / f2))
    return crossing, 180 + phase


def cell_parameters(a0, f1, f2):
    return {"gm1": a0 / NODE_OHMS, "c1": 1 / (2 * math.pi * f1 * NODE_OHMS), "c2": 1 / (2 * math.pi * f2 * NODE_OHMS)}


# a0, f1, f2, margin above the limit
AC_CASES = {
    "above_limit": (1e3, 1e4, 15.5e6, True),
    "below_limit": (1e3, 1e4, 14.5e6, False),
}


@pytest.mark.parametrize("case", AC_CASES)
def test_ac_figures_match_hand_calculation(case, tmp_path):
    a0, f1, f2, above = AC_CASES[case]
    crossing, margin = two_pole(a0, f1, f2)
    assert (margin > LIMIT_DEG + 0.5) if above else (margin < LIMIT_DEG - 0.5)

    printed = behavioural_run("ac.sp", "fdota_twopole.spice", tmp_path, **cell_parameters(a0, f1, f2))

    assert only(printed, "gain_db") == pytest.approx(20 * math.log10(a0), abs=0.01)
    assert only(printed, "ugbw_mhz") == pytest.approx(crossing / 1e6, rel=0.01)
    assert only(printed, "pm_deg") == pytest.approx(margin, abs=0.5)
    assert (only(printed, "pm_deg") > LIMIT_DEG) is above


def test_ac_inverted_gain_prints_negative_margin(tmp_path):
    a0, f1, f2 = -1e3, 1e4, 15.5e6
    crossing, margin = two_pole(a0, f1, f2)

    printed = behavioural_run("ac.sp", "fdota_twopole.spice", tmp_path, **cell_parameters(a0, f1, f2))

    assert only(printed, "gain_db") == pytest.approx(20 * math.log10(-a0), abs=0.01)
    assert only(printed, "ugbw_mhz") == pytest.approx(crossing / 1e6, rel=0.01)
    assert only(printed, "pm_deg") < 0
    assert only(printed, "pm_deg") == pytest.approx(margin, abs=0.5)


@pytest.mark.parametrize("sign", [1, -1], ids=["negative_loop", "reversed_loop"])
def test_cmfb_margin_matches_hand_calculation(sign, tmp_path):
    a0, f1, f2 = sign * 300, 3e4, 20e6
    _, margin = two_pole(a0, f1, f2)

    printed = behavioural_run("cmfb.sp", "fdota_cmloop.spice", tmp_path, eps=0, **cell_parameters(a0, f1, f2))

    assert only(printed, "pm_deg") == pytest.approx(margin, abs=0.5)
    assert (only(printed, "pm_deg") < 0) is (sign < 0)


# offset (V), vod (V), idd (A) of each copy, in the order that dc.sp prints them
COPIES = {"up": (4e-3, -3e-3, 40e-6), "lo": (-2.5e-3, 5e-3, 55e-6), "hi": (7e-3, 1.5e-3, 70e-6)}


def dc_copies_run(folder, copies):
    """The dc bench with each copy on the behavioural cell with its own offset, vod and idd."""
    text = (ROOT / "benches" / "dc.sp").read_text()
    for name, (offset, vod, idd) in copies.items():
        text, count = re.subn(rf"(?m)^(x{name} .* fdota)$", rf"\g<1> offset={offset} vod={vod} idd={idd}", text)
        assert count == 1, f"no single instance x{name}"
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "dc.sp"
    bench.write_text(text)
    return spice.run(spice.deck(bench, [CASES / "fdota_offset.spice"], "sky130", spice.Corner()), folder / "run")


@pytest.mark.parametrize("order", [("up", "lo", "hi"), ("hi", "up", "lo")], ids=["as_drawn", "rotated"])
def test_dc_figures_are_magnitudes_of_each_copy_in_order(order, tmp_path):
    # the figures of the copies are rotated between the two cases, so a slot that prints another
    # copy's figure fails in at least one of them
    copies = dict(zip(("up", "lo", "hi"), (COPIES[name] for name in order)))

    printed = dc_copies_run(tmp_path, copies)

    assert printed["vocm_err_mv"] == pytest.approx([1e3 * abs(offset) for offset, _, _ in copies.values()], rel=1e-3)
    assert printed["vod_mv"] == pytest.approx([1e3 * abs(vod) for _, vod, _ in copies.values()], rel=1e-3)
    assert printed["idd_ua"] == pytest.approx([1e6 * idd + IBIAS_UA for _, _, idd in copies.values()], rel=1e-3)


# trip (V), gain of the detector node (V/V), drop of cms below the average of the held outputs (V)
TRIP_CASES = {
    "typical": (0.04, 10, 0),
    "just_below_limit": (0.0195, 10, 0),
    "just_above_limit": (0.0205, 10, 0),
    "past_upper_limit": (0.45, 10, 0),
    "cms_below_outputs": (0.04, 10, 0.02),
    "cms_above_outputs": (0.04, 10, -0.02),
}


@pytest.mark.parametrize("case", TRIP_CASES)
def test_startup_trip_matches_the_detector(case, tmp_path):
    # the figure is the drop at cms, so a shift between the outputs and cms must not move it
    trip, gain, shift = TRIP_CASES[case]

    printed = behavioural_run("startup.sp", "fdota_detector.spice", tmp_path, trip=trip, gain=gain, shift=shift)

    assert only(printed, "trip_mv") == pytest.approx(1e3 * trip, abs=0.05)


@pytest.mark.parametrize("trip, gain", [(0.6, 10), (0.04, -10)], ids=["never_fires", "falls_instead"])
def test_startup_detector_that_does_not_rise_voids_the_run(trip, gain, tmp_path):
    with pytest.raises(SculpinError, match="trip"):
        behavioural_run("startup.sp", "fdota_detector.spice", tmp_path, trip=trip, gain=gain, shift=0)


@pytest.mark.parametrize("eps", [0.02, -0.02], ids=["vcm_heavier", "vcm_lighter"])
def test_cmfb_margin_survives_an_unequal_error_amplifier(eps, tmp_path):
    # with vcm weighed 2 % above the sense node the port loop gain h/(1-h) passes through
    # infinity below the crossing and changes sign, which once printed a margin of 420 deg
    a0, f1, f2 = 300, 3e4, 20e6
    _, margin = two_pole(a0, f1, f2)

    printed = behavioural_run("cmfb.sp", "fdota_cmloop.spice", tmp_path, eps=eps, **cell_parameters(a0, f1, f2))

    assert only(printed, "pm_deg") == pytest.approx(margin, abs=2)
