import math

import pytest
from scipy import constants

from conftest import CASES, ROOT, behavioural_run, only
from sculpin import SculpinError, design, netlist, spice

CELL = "fdota_noisy.spice"
NODE_OHMS = 1e3
GAIN = 1e3
POLE_HZ = 1e4
KELVIN = constants.zero_Celsius + spice.Corner().temp
IBIAS_AMPS = 10e-6


def noisy_run(folder, rp, rn, ro, cell=CELL):
    c1 = 1 / (2 * math.pi * POLE_HZ * NODE_OHMS)
    return behavioural_run("noise.sp", cell, folder, rp=rp, rn=rn, ro=ro, gm1=GAIN / NODE_OHMS, c1=c1)


def density_nv(rp, rn, ro, frequency):
    """Input-referred density of the behavioural cell in nV/rtHz.

    The input resistors sit in series with the differential input. Half of the noise of ro
    reaches the differential output, and the gain in front of it falls above the pole.
    """
    gain = GAIN / math.hypot(1, frequency / POLE_HZ)
    power = 4 * constants.k * KELVIN * (rp + rn + ro / (2 * gain) ** 2)
    return 1e9 * math.sqrt(power)


# ohms in series with inp, with inn and ahead of the outp source
NOISE_CASES = {
    "inp_only": (10e3, 1, 1),
    "inn_only": (1, 10e3, 1),
    "both_equal": (10e3, 10e3, 1),
    "unequal": (10e3, 40e3, 1),
    "after_the_gain": (1, 1, 10e6),
}


@pytest.mark.usefixtures("no_models")
@pytest.mark.parametrize("case", NOISE_CASES)
def test_noise_matches_hand_calculation(case, tmp_path):
    rp, rn, ro = NOISE_CASES[case]

    printed = noisy_run(tmp_path, rp, rn, ro)

    assert only(printed, "vn_nv") == pytest.approx(density_nv(rp, rn, ro, 1e5), rel=0.02)
    assert only(printed, "vn_1m_nv") == pytest.approx(density_nv(rp, rn, ro, 1e6), rel=0.02)


@pytest.mark.usefixtures("no_models")
def test_missing_cell_fails(tmp_path):
    with pytest.raises(SculpinError, match="ngspice failed"):
        noisy_run(tmp_path, 10e3, 1, 1, cell=tmp_path / "absent.spice")


@pytest.mark.usefixtures("no_models")
def test_cell_without_its_end_fails(tmp_path):
    garbled = tmp_path / "fdota_cut.spice"
    garbled.write_text((CASES / CELL).read_text().replace(".ends fdota", ""))

    with pytest.raises(SculpinError, match="ngspice failed"):
        noisy_run(tmp_path / "cut", 10e3, 1, 1, cell=garbled)


@pytest.mark.usefixtures("no_models")
def test_negative_noise_power_voids_the_run(tmp_path):
    # a negative resistance gives a negative thermal noise power, as the kit's fully-on 5 V
    # switch does, and the density then prints as nan
    with pytest.raises(SculpinError, match="no number"):
        noisy_run(tmp_path, -10e3, 1, 1)


def pair_floor_nv(sized):
    """Least input-referred density of the input pair at its tail current, in nV/rtHz.

    Each input device at drain current i refers 4 k T gamma / gm to its gate, with gamma at least
    1/2 and gm at most i/UT, which is at least 2 q UT^2 / i, and the two devices add at the
    differential input. The tail current is the bias current times the mirror ratio, taken 1.5
    times larger to allow for the mirror's error.
    """
    bias, tail = sized.mos["bias"], sized.mos["tail"]
    assert bias["l"] == tail["l"], "tail and bias devices of unequal length"
    current = 1.5 * IBIAS_AMPS * tail["w"] * tail["nf"] / (bias["w"] * bias["nf"])
    thermal_volts = constants.k * KELVIN / constants.e
    return 1e9 * math.sqrt(2 * 2 * constants.e * thermal_volts**2 / (current / 2))


def test_committed_schematic_prints_its_noise(tmp_path):
    sized = design.load(ROOT / "designs/sky130/fdota.toml", "sky130")
    cell = tmp_path / "fdota.spice"
    cell.write_text(netlist.text(sized))

    printed = spice.run(spice.deck(ROOT / "benches/noise.sp", [cell], "sky130", spice.Corner()), tmp_path / "run")

    assert only(printed, "vn_nv") > pair_floor_nv(sized)
    assert only(printed, "vn_1m_nv") > pair_floor_nv(sized)
