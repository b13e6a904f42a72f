import pytest

from sculpin import model, steps


def test_input_pair_gm_is_two_pi_f_cc():
    # 2 pi x 20 MHz x 1 pF
    assert steps.input_pair_gm(20e6, 1e-12) == pytest.approx(125.6637e-6, rel=1e-6)


def test_second_stage_gm_puts_the_pole_ratio_times_above_the_crossing():
    # 2 pi x 2 x 20 MHz x 2 pF
    assert steps.second_stage_gm(20e6, 2e-12, 2.0) == pytest.approx(502.6548e-6, rel=1e-6)
    assert steps.second_stage_gm(20e6, 2e-12, 3.0) == pytest.approx(753.9822e-6, rel=1e-6)


@pytest.mark.parametrize("amps, fingers", [
    (30e-6, 3),
    (30e-6 * (1 + 1e-6), 4),
    (30e-6 * (1 - 1e-6), 3),
    (25e-6, 3),
    (21e-6, 3),
    (1e-9, 1),
])
def test_mirror_fingers_round_up_to_whole_unit_currents(amps, fingers):
    assert steps.mirror_fingers(amps, 10e-6) == fingers


# (rsq per um, gm6) of three combinations: the least rsq and the least gm6 both give 1.2, the least product is 0.8
PRODUCTS = [(1000.0, 1.2e-3), (2000.0, 0.4e-3), (4000.0, 0.3e-3)]


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_nulling_length_follows_the_least_product(order):
    products = PRODUCTS if order == "forward" else PRODUCTS[::-1]
    # 3 / 0.8 = 3.75 um, up to the 0.1 um grid
    assert steps.nulling_length(3.0, products) == pytest.approx(3.8)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_nulling_length_of_two_unequal_products(order):
    products = [(1500.0, 1e-3), (1000.0, 1e-3)]
    products = products if order == "forward" else products[::-1]
    assert steps.nulling_length(3.0, products) == pytest.approx(3.0)


def test_sense_length_is_kappa_times_the_output_resistance():
    # 4 x 50 kohm x 0.35 um / 2000 ohm per square
    assert steps.sense_length(4.0, 0.35, 2000.0, 50e3) == pytest.approx(35.0)
    # 35.07 um goes up to 35.1
    assert steps.sense_length(4.0, 0.35, 2000.0, 50.1e3) == pytest.approx(35.1)


def test_bypass_side_is_the_square_of_ratio_times_the_gate():
    # sqrt(3 x 100 fF / 2 fF per um2) = 12.25 um
    assert steps.bypass_side(3.0, 100e-15, 2e-15) == pytest.approx(12.3)


def test_miller_side_of_an_exact_square_stays_on_its_grid_point():
    # sqrt(800 fF / 2 fF per um2) = 20 um
    assert steps.miller_side(800e-15, 2e-15) == pytest.approx(20.0)
    assert steps.miller_side(802e-15, 2e-15) == pytest.approx(20.1)


@pytest.mark.parametrize("value, grid, expected", [
    (1.0, 0.1, 1.0),
    (1.01, 0.1, 1.1),
    (1.09, 0.1, 1.1),
    (0.3, 0.1, 0.3),
    (0.351, 0.005, 0.355),
    (12.0001, 0.1, 12.1),
    # grid points whose quotient lands a hair above the whole number in floating point
    (0.035, 0.005, 0.035),
    (1.11, 0.005, 1.11),
])
def test_grid_rounds_up(value, grid, expected):
    assert steps._grid(value, grid) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_zero_length_keeps_the_zero_above_the_crossing_where_it_is_lowest(order):
    # (1/gm1 + 1/gm6)/rsq: (1/100u + 1/400u)/1000 = 12.5 um and (1/200u + 1/400u)/500 = 15 um
    bounds = [(1000.0, 100e-6, 400e-6), (500.0, 200e-6, 400e-6)]
    assert steps.zero_length(bounds if order == "forward" else bounds[::-1]) == 12.5


def test_zero_length_rounds_down_to_its_grid():
    # (1/100u + 1/300u)/1000 = 13.333 um, so 13.3 um on the 0.1 um grid
    assert steps.zero_length([(1000.0, 100e-6, 300e-6)]) == 13.3


class Sheet:
    """A model whose nulling resistance is given at each combination."""
    kit = "sky130"

    def __init__(self, ohms):
        self.ohms = ohms

    def resistance(self, combination, w_um, l_um):
        return self.ohms[combination]


HOT_LOW = model.Combination("ff", "ff", 1.62, 125, "low", "low")
HOT_HIGH = model.Combination("ss", "ss", 1.62, 125, "high", "high")
COLD_LOW = model.Combination("ff", "ff", 1.62, -40, "low", "low")
COLD_HIGH = model.Combination("ss", "ss", 1.62, -40, "high", "high")


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_passive_combinations_take_the_extreme_resistance_at_the_extreme_temperature(order):
    ohms = {HOT_LOW: 3000.0, HOT_HIGH: 3600.0, COLD_LOW: 4100.0, COLD_HIGH: 5700.0}
    combinations = tuple(ohms) if order == "forward" else tuple(ohms)[::-1]
    m = Sheet(ohms)
    assert steps.passive_worst(m, combinations) == [HOT_LOW]
    assert steps.passive_cold(m, combinations) == [COLD_HIGH]
