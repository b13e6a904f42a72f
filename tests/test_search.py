import dataclasses

import numpy as np
import pytest

from conftest import ROOT, committed_targets
from sculpin import design, model, predict, search, sizing, steps

TT = model.Combination("tt", "tt", 1.8, 27)
SS = model.Combination("ss", "ss", 1.62, 125, "high", "high")
FF = model.Combination("ff", "ff", 1.98, -40, "low", "low")
DESIGN = design.design_path(ROOT, "sky130")
# the committed design's choice: Miller side, tail and sinks, loads lengthened, gm/ID, sense and bypass multiples
CHOICE = steps.Choice(16.8, 4, 24, (("load", 1.0),), 21.4, 8.0, 0.692, 12.2)


# least index of a monotone test

@pytest.mark.parametrize("answer, start", [(6, 2), (6, 6), (6, 9), (6, -3), (6, 15), (0, 0), (0, 5), (1, 0), (1, 2),
                                           (9, 0), (9, 9)])
def test_least_index_from_below_at_and_above_the_answer(answer, start):
    assert search.least_index(lambda k: k >= answer, start, 10) == answer


@pytest.mark.parametrize("start", [0, 5, 9])
def test_least_index_where_none_fits_is_none(start):
    assert search.least_index(lambda k: False, start, 10) is None


@pytest.mark.parametrize("start", [0, 5, 9])
def test_least_index_where_all_fit_is_the_first(start):
    assert search.least_index(lambda k: True, start, 10) == 0


def test_least_index_of_one_index():
    assert search.least_index(lambda k: True, 0, 1) == 0
    assert search.least_index(lambda k: False, 0, 1) is None


def test_least_index_gallops_and_bisects():
    # from 3 the gallop tries 4, 6, 10, 18, 34, 66, 130 and 258, and the bisection of 130 to 258 seven more
    tried = []
    assert search.least_index(lambda k: tried.append(k) or k >= 150, 3, 400) == 150
    assert len(tried) == len(set(tried)) == 16


# Sobol points

def test_sobol_points_are_the_unscrambled_set():
    points = search.sobol(3, 32)
    assert points.shape == (32, 3)
    assert points[:4].tolist() == [[0, 0, 0], [0.5, 0.5, 0.5], [0.75, 0.25, 0.25], [0.25, 0.75, 0.75]]


def test_sobol_points_are_the_same_on_every_call():
    assert np.array_equal(search.sobol(3, 32), search.sobol(3, 32))


# ranges of the variables

SPACE = search.Space({"input_gm_id": (20.0, 24.0), "miller": (10.0, 40.0)},
                     {"input_gm_id": ("the headroom", "the input capacitance"), "miller": ("the load", "the load")})


@pytest.mark.parametrize("name, unit, value", [("input_gm_id", 0.0, 20.0), ("input_gm_id", 0.25, 21.0),
                                               ("input_gm_id", 1.0, 24.0), ("miller", 0.0, 10.0),
                                               ("miller", 0.5, 20.0), ("miller", 1.0, 40.0)])
def test_space_value_and_unit_are_inverses(name, unit, value):
    # linear over 20 to 24 /V; logarithmic over 10 to 40 um, whose middle is sqrt(10 x 40)
    assert SPACE.value(name, unit) == pytest.approx(value, rel=1e-12)
    assert SPACE.unit(name, value) == pytest.approx(unit, abs=1e-12)


@pytest.mark.parametrize("name, low, high", [("input_gm_id", 19.0, 25.0), ("miller", 5.0, 50.0)])
def test_space_unit_of_a_value_outside_its_range_is_clipped(name, low, high):
    assert SPACE.unit(name, low) == 0.0 and SPACE.unit(name, high) == 1.0


# a hundredth of the range: 0.04 /V of 20 to 24, and a factor 4 ** 0.01 = 1.01396 of 10 to 40 um
@pytest.mark.parametrize("name, value, edge", [("input_gm_id", 20.03, "low"), ("input_gm_id", 20.05, None),
                                               ("input_gm_id", 22.0, None), ("input_gm_id", 23.95, None),
                                               ("input_gm_id", 23.97, "high"), ("miller", 10.13, "low"),
                                               ("miller", 10.15, None), ("miller", 39.44, None),
                                               ("miller", 39.46, "high")])
def test_space_names_an_edge_within_a_hundredth_of_the_range(name, value, edge):
    assert SPACE.at_edge(name, value) == edge


# rank of the candidates

def candidate(supply, thinnest=0.1, kappa=8.0):
    return search.Candidate(supply, thinnest, dataclasses.replace(CHOICE, kappa=kappa), None)


# pairs of which the first ranks ahead
RANKED = {
    "lower_current": (candidate(200.0, 0.01), candidate(200.1, 0.5)),
    "lower_current_just_past_the_tie": (candidate(200.0, 0.01), candidate(200.06, 0.5)),
    "tie_larger_margin": (candidate(200.02, 0.5), candidate(200.0, 0.1)),
    "tie_equal_margin_longer_sense": (candidate(200.0, 0.1, 8.0), candidate(200.0, 0.1, 2.0)),
}


@pytest.mark.parametrize("order", ["forward", "reversed"])
@pytest.mark.parametrize("case", RANKED)
def test_candidate_rank(case, order):
    first, second = RANKED[case]
    pair = [first, second] if order == "forward" else [second, first]
    assert min(pair, key=lambda found: found.rank) is first


@pytest.mark.xfail(strict=True, reason="search.Candidate.rank rounds the current to buckets of TIE_UA, so two currents "
                                       "0.002 uA apart on either side of a bucket's edge are not tied, though TIE_UA "
                                       "is documented as the difference below which currents are equal")
@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_candidate_rank_ties_currents_closer_than_the_tie_at_a_bucket_edge(order):
    # 200.024 / 0.05 = 4000.48 and 200.026 / 0.05 = 4000.52
    first, second = candidate(200.026, 0.5), candidate(200.024, 0.01)
    pair = [first, second] if order == "forward" else [second, first]
    assert min(pair, key=lambda found: found.rank) is first


# one search of the committed targets before it runs, and one after

def another(found):
    """A search of the same targets that shares the model, with what a run set: its space, lengths and watch."""
    trial = search.Search(found.m, found.targets, found.bounds, found.all, out=found.out, flat=found.flat)
    trial.space, trial.lengths = found.space, found.lengths
    trial.watch = {name: list(where) for name, where in found.watch.items()}
    return trial


@pytest.fixture(scope="module")
def fresh():
    targets = committed_targets()
    m = model.Model("sky130", ROOT, 0.5, targets.load_pf * 1e-12, targets.ibias_ua * 1e-6)
    return search.Search(m, targets, sizing.limits("sky130", ROOT, targets), model.combinations("sky130", ROOT),
                         out=open("/dev/null", "w"))


@pytest.fixture(scope="module")
def finished(fresh):
    found = another(fresh)
    found.run()
    return found


# the best figure of each row

# each candidate's worst figure of one row and its combination; the second candidate's is the better
NOTED = {"ugbw": ("ugbw_mhz", (21.0, SS), (23.0, FF)), "supply_current": ("idd_ua", (380.0, SS), (360.0, FF))}


def noted(fresh, name, order):
    key, worse, better = NOTED[name]
    trial = another(fresh)
    # each candidate is also given a figure at tt that is not its worst
    typical = 30.0 if name == "ugbw" else 300.0
    entries = [(worse, CHOICE), (better, dataclasses.replace(CHOICE, tail=5))]
    for (value, where), choice in entries if order == "forward" else entries[::-1]:
        trial.note([({key: value}, where), ({key: typical}, TT)], (name,), choice)
    return trial, better, entries[1][1]


@pytest.mark.parametrize("order", ["forward", "reversed"])
@pytest.mark.parametrize("name", NOTED)
def test_note_keeps_the_best_figure_reached(fresh, name, order):
    trial, (value, where), choice = noted(fresh, name, order)
    assert trial.reached[name] == (value, where, choice)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_unreachable_names_the_best_figure_of_a_row_never_met(fresh, order):
    trial, _, _ = noted(fresh, "ugbw", order)
    trial.space = None
    error = trial.unreachable()
    assert error.missed == {"ugbw": (23.0, FF, 24.0)}
    assert f"no candidate meets ugbw (best 23 at ff, -40 C, 1.98 V against 24; limited by " \
           f"{predict.LIMITED_BY['ugbw']})" in str(error), str(error)


def test_unreachable_leaves_out_a_row_that_a_candidate_met(fresh):
    trial, _, _ = noted(fresh, "ugbw", "forward")
    trial.note([({"idd_ua": 360.0}, FF)], ("supply_current",), CHOICE)
    trial.met = {"supply_current"}
    trial.space = None
    assert set(trial.unreachable().missed) == {"ugbw"}


def test_unreachable_names_a_variable_at_the_end_of_its_range(fresh):
    trial, _, _ = noted(fresh, "ugbw", "forward")
    ranges = {"miller": (10.0, 16.8), "input_gm_id": (20.0, 24.0), "second_gm_id": (5.0, 16.0), "kappa": (2.0, 8.0),
              "bypass": (0.2, 3.0)}
    trial.space = search.Space(ranges, {name: ("its least", "its greatest") for name in ranges})
    trial.reached["ugbw"] = (23.0, FF, dataclasses.replace(CHOICE, tail=search.FINGERS))
    message = str(trial.unreachable())
    assert "miller at the high end of its range, set by its greatest; the tail fingers at their 400)" in message, message


# candidates that the search refuses

@pytest.mark.parametrize("field, value", [("input_gm_id", 60.0), ("second_gm_id", 60.0), ("second_gm_id", 1.0)])
def test_a_candidate_off_the_tables_grid_is_refused_not_raised(fresh, field, value):
    # the tables span 0.65 to 27.8 /V for the input pair and 1.44 to 30.1 /V for the second stage at tt, 27 C
    trial = another(fresh)
    choice = dataclasses.replace(CHOICE, **{field: value})
    fit, sized, error = trial.fits(choice, ("ugbw",))
    assert fit is False and sized is None and isinstance(error, model.Infeasible)
    assert trial.reasons == [str(error)] and f"gm/ID = {value:g} /V lies outside" in str(error)
    assert trial.fits(choice, ("ugbw",))[2] is error and trial.evaluations == 1


def test_least_supply_is_a_lower_bound_near_the_supply_current(fresh):
    sized = design.load(DESIGN, "sky130")
    mos = sized.mos
    choice = steps.Choice(sized.cap["miller"]["w"], mos["tail"]["nf"], mos["sink"]["nf"])
    # 10 uA + 0.97 unit (tail (1 + cm ratio) + 2 sinks); on the committed sizes 10 + 0.97 (10/3) (4 x 3 + 2 x 24)
    # = 204.0 uA
    hand = 10.0 + 0.97 * (10.0 / mos["bias"]["nf"]) * (mos["tail"]["nf"] * 3 + 2 * mos["sink"]["nf"])
    rows = predict.evaluate(fresh.m, sized, fresh.all, names=("supply_current",))
    worst = predict.worst(rows, "idd_ua", "max")[0]

    assert fresh.least_supply(choice) == pytest.approx(hand, rel=1e-12)
    # the bound leaves out the start-up copies M12 and M15 (2 (10/3) (8/2) / 4 = 6.7 uA) and 3 % of every mirror,
    # and the mirrors copy above their ratio where the current is greatest, so the bound lies 8.3 % below the
    # model's 222.4 uA at fs, 125 C, 1.98 V on the committed sizes
    assert 0.9 * worst <= hand < worst


# steps of one point

def test_sinks_at_the_committed_gm_id_meet_every_row_with_one_to_spare(finished):
    # the Sobol point whose gm/ID round to the committed design's, 21.4 and 12.2 /V; its Miller capacitor starts at
    # the unit 0.375 of the set, below the committed 16.8 um
    trial = another(finished)
    unit = [0.375, trial.space.unit("input_gm_id", 21.4), trial.space.unit("second_gm_id", 12.2), 1.0, 0.5]
    found = trial.at(unit, inner=True)
    assert found is not None
    choice = found.choice
    assert (choice.input_gm_id, choice.second_gm_id) == (21.4, 12.2)
    assert trial.fits(choice, predict.SEARCHED)[0]
    assert not trial.fits(dataclasses.replace(choice, sink=choice.sink - 1), predict.SEARCHED)[0]

    # the nulling zero's bound on the sinks, as for the sized design: Rz gm6 = zeta where the resistance is least and
    # hot, and Rz < 1/gm1 + 1/gm6 where it is greatest and cold, give I6 > I1 (gm/ID)1c (zeta rho/(gm/ID)6h -
    # 1/(gm/ID)6c); here 6.67 uA 24.8 (2.5 2.01/10.3 - 1/14.1) = 68.9 uA, 20.7 fingers, against 144 or 186 from a
    # broken bisection of the sinks
    m, sized = trial.m, found.sized
    unit_amps = 10e-6 / sized.mos["bias"]["nf"]
    hot, cold = steps.passive_worst(m, tuple(trial.all))[-1], steps.passive_cold(m, tuple(trial.all))[-1]
    rho = m.resistance(cold, 5.73, 100.0) / m.resistance(hot, 5.73, 100.0)
    warm, chill = (model.operating_point(m, sized, c)[1] for c in (hot, cold))
    current = choice.tail * unit_amps / 2 * chill["M1"].gm_id * (2.5 * rho / warm["M6A"].gm_id - 1 / chill["M6A"].gm_id)
    assert current / unit_amps <= choice.sink <= 1.25 * current / unit_amps


@pytest.mark.xfail(strict=True, reason="Search.at keeps the tail that it chose before largest_miller grew the Miller "
                                       "capacitor: from 16.8 um the tail step takes 5 fingers at 19 sinks, the Miller "
                                       "capacitor grows to 18.4 um, and every sink count then misses the saturation row "
                                       "at fs, -40 C, 1.62 V, so the point gives no candidate")
def test_the_committed_design_s_own_point_gives_a_candidate(finished):
    # the committed design (tail 4, 24 sinks) fits at this point
    trial = another(finished)
    unit = [trial.space.unit(name, value) for name, value in (("miller", 16.8), ("input_gm_id", 21.4),
                                                              ("second_gm_id", 12.2))] + [1.0, 0.5]
    assert trial.fits(dataclasses.replace(finished.best.choice, miller_um=16.8), predict.SEARCHED)[0]
    found = trial.at(unit, inner=True)
    assert found is not None and found.supply <= finished.best.supply + search.TIE_UA


@pytest.mark.parametrize("start", ["low", "high"])
def test_least_bypass_holds_the_cm_loop_margin_and_one_step_less_does_not(finished, start):
    trial = another(finished)
    low, high = trial.space.ranges["bypass"]
    # 25 steps of a factor (3.0 / 0.2) ** (1/24) = 1.119, to three digits
    grid = [float(f"{low * (high / low) ** (k / 24):.3g}") for k in range(25)]
    given = dataclasses.replace(finished.best.choice, bypass=low if start == "low" else high)
    chosen = trial.least_bypass(given)
    step = grid.index(chosen.bypass)
    assert step > 0
    assert trial.fits(chosen, ("cmfb_phase_margin",))[0]
    assert not trial.fits(dataclasses.replace(chosen, bypass=grid[step - 1]), ("cmfb_phase_margin",))[0]


# lengths

@pytest.mark.parametrize("group, present, expected", [("input", 0.5, 0.75), ("load", 1.0, 2.0), ("second", 2.0, 4.0),
                                                      ("second", 4.0, None)])
def test_longer_steps_to_the_next_grid_length(fresh, group, present, expected):
    assert fresh.longer(group, ((group, present),)) == expected


def test_longer_starts_from_the_targets_length(fresh):
    assert fresh.targets.groups["input"]["l"] == 0.5 and fresh.longer("input", ()) == 0.75


def test_matching_refuses_a_bound_no_length_meets_and_names_the_best(fresh):
    # a 19.9 mV margin leaves 0.1 mV for the CM error under mismatch, far below any length's
    tight = dataclasses.replace(fresh.targets, margins=fresh.targets.margins | {"cm_error_mismatch": 19.9})
    trial = search.Search(fresh.m, tight, fresh.bounds, fresh.all, out=fresh.out, flat=fresh.flat)
    trial.space = search.space(trial.m, tight, trial.bounds, (), trial.all)
    with pytest.raises(predict.Unreachable) as error:
        trial.matching(trial.choice_at([0.5] * len(search.VARIABLES)))
    value, where, aim = error.value.missed["cm_error_mismatch"]
    assert error.value.final and aim == pytest.approx(0.1) and 5 < value < 30 and where.corner == "tt"
    assert "cm_error_mismatch (best" in str(error.value) and "length of the loads" in str(error.value)


def test_lengthen_takes_the_loads_one_step_for_the_cm_error_under_mismatch(fresh):
    missed = {"cm_error_mismatch": (19.0, TT, 18.0), "dc_gain": (62.0, SS, 63.0)}
    assert search.lengthen(fresh, missed, (("input", 0.75), ("load", 1.0))) == [(("input", 0.75), ("load", 2.0))]


def test_lengthen_for_the_gain_offers_each_group_one_step_longer(fresh):
    options = search.lengthen(fresh, {"dc_gain": (62.0, SS, 63.0)}, (("load", 1.0),))
    assert options == [(("input", 0.75), ("load", 1.0)), (("load", 2.0),), (("load", 1.0), ("second", 0.5))]


def test_lengthen_for_the_gain_leaves_out_a_group_at_the_longest(fresh):
    options = search.lengthen(fresh, {"dc_gain": (62.0, SS, 63.0)}, (("load", 4.0), ("second", 0.5)))
    assert options == [(("input", 0.75), ("load", 4.0), ("second", 0.5)), (("load", 4.0), ("second", 0.75))]


def test_lengthen_has_nothing_for_a_row_that_no_length_serves(fresh):
    assert search.lengthen(fresh, {"ugbw": (19.0, SS, 24.0)}, ()) == []
    assert search.lengthen(fresh, {"cm_error_mismatch": (19.0, TT, 18.0)}, (("load", 4.0),)) == []
