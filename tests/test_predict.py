import dataclasses

import pytest

from conftest import committed_targets
from sculpin import SculpinError, model, predict

TT = model.Combination("tt", "tt", 1.8, 27)
SS = model.Combination("ss", "ss", 1.62, 125, "high", "high")
FF = model.Combination("ff", "ff", 1.98, -40, "low", "low")


def with_margins(**margins):
    return dataclasses.replace(committed_targets(), margins=margins)


def test_figure_of_merit():
    # 20 MHz x 2 pF / 0.25 mA
    assert predict.figure_of_merit(20.0, 2.0, 250.0) == pytest.approx(160.0)


# worst

@pytest.mark.parametrize("order", ["forward", "reversed"])
@pytest.mark.parametrize("sense, value, where", [("min", 1.0, TT), ("max", 2.0, SS)])
def test_worst_returns_the_value_with_its_combination(order, sense, value, where):
    rows = [({"x": 1.0}, TT), ({"x": 2.0}, SS)]
    rows = rows if order == "forward" else rows[::-1]
    assert predict.worst(rows, "x", sense) == (value, where)


def test_worst_of_no_rows_fails():
    with pytest.raises(SculpinError):
        predict.worst([], "x", "min")


def test_worst_refuses_an_unknown_sense():
    with pytest.raises(SculpinError):
        predict.worst([({"x": 1.0}, TT), ({"x": 2.0}, SS)], "x", "least")


# shortfall and checked

BOUNDS = {"ugbw": (20.0, None), "supply_current": (None, 400.0)}
MARGINS = {"ugbw": 4.0, "supply_current": 50.0}


def rows_of(ugbw, idd, order="forward"):
    # the other combination holds figures well inside the bounds
    rows = [({"ugbw_mhz": ugbw, "idd_ua": idd}, SS), ({"ugbw_mhz": 100.0, "idd_ua": 100.0}, FF)]
    return rows if order == "forward" else rows[::-1]


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_shortfall_passes_figures_exactly_at_bound_and_margin(order):
    assert predict.shortfall(rows_of(24.0, 350.0, order), BOUNDS, with_margins(**MARGINS), ("ugbw", "supply_current")) == {}


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_shortfall_reports_a_min_row_just_past_its_margin(order):
    missed = predict.shortfall(rows_of(24.0 - 1e-6, 350.0, order), BOUNDS, with_margins(**MARGINS),
                              ("ugbw", "supply_current"))
    assert set(missed) == {"ugbw"}
    value, where, aim = missed["ugbw"]
    assert value == pytest.approx(24.0 - 1e-6, abs=1e-9) and where == SS and aim == pytest.approx(24.0)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_shortfall_reports_a_max_row_just_past_its_margin(order):
    missed = predict.shortfall(rows_of(24.0, 350.0 + 1e-6, order), BOUNDS, with_margins(**MARGINS),
                              ("ugbw", "supply_current"))
    assert set(missed) == {"supply_current"}
    value, where, aim = missed["supply_current"]
    assert value == pytest.approx(350.0 + 1e-6, abs=1e-9) and where == SS and aim == pytest.approx(350.0)


def test_shortfall_judges_only_the_named_rows():
    assert predict.shortfall(rows_of(1.0, 350.0), BOUNDS, with_margins(**MARGINS), ("supply_current",)) == {}


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_checked_leaves_no_margin_exactly_at_bound_and_margin(order):
    found = predict.checked(rows_of(24.0, 350.0, order), BOUNDS, with_margins(**MARGINS))
    assert set(found) == {"ugbw/min", "supply_current/max"}
    assert found["ugbw/min"][:3] == (24.0, SS, 20.0) and found["ugbw/min"][3] >= 0
    assert found["supply_current/max"][:3] == (350.0, SS, 400.0) and found["supply_current/max"][3] >= 0


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_checked_reports_rows_just_past_their_margin(order):
    found = predict.checked(rows_of(24.0 - 1e-6, 350.0 + 1e-6, order), BOUNDS, with_margins(**MARGINS))
    assert found["ugbw/min"][1] == SS and found["ugbw/min"][3] == pytest.approx(-1e-6, rel=1e-3)
    assert found["supply_current/max"][1] == SS and found["supply_current/max"][3] == pytest.approx(-1e-6, rel=1e-3)


# figures of each mismatch row, and its bounds
MISMATCH_ROWS = {
    "cm_error_mismatch": ({"cm_error_spread_mv": 10.0}, {"cm_error_spread_mv": 30.0}, (None, 20.0)),
    "output_offset_mismatch": ({"offset_spread_mv": 10.0}, {"offset_spread_mv": 30.0}, (None, 20.0)),
    "startup_trip_mismatch": ({"trip_spread_low_mv": 100.0, "trip_spread_high_mv": 200.0},
                              {"trip_spread_low_mv": 5.0, "trip_spread_high_mv": 600.0}, (20.0, 400.0)),
}


def test_mismatch_rows_are_the_three_sampled_ones():
    assert set(predict.MISMATCH) == set(MISMATCH_ROWS)


@pytest.mark.parametrize("name", MISMATCH_ROWS)
@pytest.mark.parametrize("order", ["forward", "reversed"])
@pytest.mark.parametrize("bad_at_tt", [False, True], ids=["bad_at_ss", "bad_at_tt"])
def test_checked_judges_mismatch_rows_at_tt_only(name, order, bad_at_tt):
    good, bad, bounds = MISMATCH_ROWS[name]
    rows = [(bad, TT), (good, SS)] if bad_at_tt else [(good, TT), (bad, SS)]
    found = predict.checked(rows if order == "forward" else rows[::-1], {name: bounds}, with_margins(**{name: 2.0}))
    assert found and all(where == TT for value, where, bound, left in found.values())
    assert all((left < 0) == bad_at_tt for value, where, bound, left in found.values())


@pytest.mark.parametrize("name", ["cm_error_mismatch", "output_offset_mismatch"])
def test_shortfall_counts_a_bad_mismatch_figure_at_tt(name):
    good, bad, bounds = MISMATCH_ROWS[name]
    missed = predict.shortfall([(bad, TT), (good, SS)], {name: bounds}, with_margins(**{name: 2.0}), (name,))
    assert set(missed) == {name} and missed[name][1] == TT


@pytest.mark.parametrize("name", ["cm_error_mismatch", "output_offset_mismatch"])
def test_shortfall_judges_mismatch_rows_at_tt_only(name):
    good, bad, bounds = MISMATCH_ROWS[name]
    assert predict.shortfall([(good, TT), (bad, SS)], {name: bounds}, with_margins(**{name: 2.0}), (name,)) == {}


def test_shortfall_reads_the_startup_trip_spreads():
    good, bad, bounds = MISMATCH_ROWS["startup_trip_mismatch"]
    missed = predict.shortfall([(bad, TT), (good, SS)], {"startup_trip_mismatch": bounds},
                              with_margins(startup_trip_mismatch=2.0), ("startup_trip_mismatch",))
    assert set(missed) == {"startup_trip_mismatch"}


FINAL_BOUNDS = {"dc_gain": (60.0, None), "supply_current": (None, 400.0)}


def final_rows(gain, idd, order):
    rows = [({"gain_db": gain, "idd_ua": 100.0}, SS), ({"gain_db": 80.0, "idd_ua": idd}, FF)]
    return rows if order == "forward" else rows[::-1]


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_final_check_passes_rows_exactly_at_their_margin(order):
    targets = with_margins(dc_gain=3.0, supply_current=50.0)
    results = predict.final_check(final_rows(63.0, 350.0, order), FINAL_BOUNDS, targets)
    assert results["dc_gain/min"][:2] == (63.0, SS) and results["supply_current/max"][:2] == (350.0, FF)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_final_check_names_every_row_just_past_its_margin(order):
    targets = with_margins(dc_gain=3.0, supply_current=50.0)
    with pytest.raises(predict.Unreachable) as error:
        predict.final_check(final_rows(62.99, 350.01, order), FINAL_BOUNDS, targets)
    assert error.value.missed == {"dc_gain": (62.99, SS, 63.0), "supply_current": (350.01, FF, 350.0)}
    message = str(error.value)
    assert "dc_gain (best 62.99 at ss, 125 C, 1.62 V against 63; limited by the lengths" in message, message
    assert "supply_current (best 350 at ff, -40 C, 1.98 V against 350; limited by the tail and sink" in message, message


def test_every_row_of_the_prediction_has_a_limit_named():
    assert set(predict.ROWS) <= set(predict.LIMITED_BY)


@pytest.mark.parametrize("name, bounds, aim", [("ugbw", (20.0, None), 24.0), ("supply_current", (None, 400.0), 350.0)])
def test_aim_is_the_bound_moved_inward_by_the_margin(name, bounds, aim):
    assert predict.aim_of({name: bounds}, with_margins(ugbw=4.0, supply_current=50.0), name) == aim


def test_a_limit_given_for_a_row_replaces_its_general_one():
    missed = {"ugbw": (19.5, SS, 24.0), "phase_margin": (61.0, FF, 65.5)}
    message = str(predict.Unreachable(missed, limits={"ugbw": "the Miller capacitor at the top of its range"}))
    assert "ugbw (best 19.5 at ss, 125 C, 1.62 V against 24; limited by the Miller capacitor at the top of its " \
           "range)" in message, message
    assert f"phase_margin (best 61 at ff, -40 C, 1.98 V against 65.5; limited by {predict.LIMITED_BY['phase_margin']})" \
        in message, message
