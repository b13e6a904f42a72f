"""Global search of fdota's sizing variables for the least supply current at the worst combination."""

import dataclasses
import math
import sys

import numpy as np
from scipy.stats import qmc

from . import model, steps
from .predict import (LIMITED_BY, SEARCHED, TYPICAL, Unreachable, aim_of, among, evaluate, keys, predict, shortfall, sigma_of,
                      final_check, flat_bounds, flat_rows, cm_spread, worst)

# continuous variables, of which the first three span the Sobol set
VARIABLES = ("miller", "input_gm_id", "second_gm_id", "kappa", "bypass")
SOBOL_VARIABLES = VARIABLES[:3]
# variables that the refinement moves; the Miller and bypass capacitors follow from the inner steps at each point
REFINED_VARIABLES = ("input_gm_id", "second_gm_id", "kappa")
# variables searched on a logarithmic scale, because each spans a decade or more
LOGARITHMIC = ("miller", "kappa", "bypass")
# points of the unscrambled Sobol set (a power of two) and the best of them refined locally
POINTS = 32
REFINED = 2
# first step of a refinement as a fraction of each range, halved this many times
REFINE_STEP = 0.125
HALVINGS = 1
# moves of one refinement at each step size
MOVES = 4
# largest finger count of the tail and sink mirrors
FINGERS = 400
# supply currents closer than this are equal, and the tie-break decides
TIE_UA = 0.05
# least fraction of its ratio that a mirror of the bias diode carries, for a bound of the current without a build
LOWER_BOUND = 0.97
# least gm/ID of a searched group: below it a device only adds current
LEAST_GM_ID = 5.0
# a group's gm/ID range ends this far below the peak of the table's branch, where the width grows without bound,
# and where the transit frequency falls below FT_RATIO times the UGBW aimed for, because the gate capacitance of a
# slower group loads its node as much as the Miller capacitor or the load does
PEAK_GUARD_GM_ID = 1.0
FT_RATIO = 10.0
# the rows' scales for the thinnest margin of the tie-break, where the aim itself is no scale
MARGIN_SCALE = {"saturation": 100.0, "nulling_zero": 1.0}
# the tail, whose headroom under the input pair the pair's gm/ID sets, and the most tail fingers of its probe
HEADROOM = ("M5",)
PROBE_FINGERS = 8
# bypass multiples of the inner step, on a geometric grid over the range
BYPASS_STEPS = 25
# rounds of lengthening after a full check, each one grid step of one group
ROUNDS = 6
# groups that the search may lengthen, and the rows that they serve
LENGTHENED = {"dc_gain": ("input", "load", "second"), "cm_error_mismatch": ("load",)}


def least_index(fits, start, count):
    """The least index of range(count) that fits, for a test that holds from some index up; None where none does.

    The search gallops from start in steps that double, then halves the bracket.
    """
    known = {}

    def test(k):
        if k not in known:
            known[k] = fits(k)
        return known[k]

    start = min(max(start, 0), count - 1)
    step = 1
    if test(start):
        high, low = start, start - step
        while low >= 0 and test(low):
            high, step = low, step * 2
            low = high - step
        low = max(low, -1)
    else:
        low, high = start, start + step
        while high < count and not test(high):
            low, step = high, step * 2
            high = low + step
        if high >= count:
            if count - 1 == low or not test(count - 1):
                return None
            high = count - 1
    while high - low > 1:
        middle = (low + high) // 2
        if test(middle):
            high = middle
        else:
            low = middle
    return high


def sobol(dimensions, count):
    """The first count points of the unscrambled Sobol set in the unit cube; the same on every build of scipy."""
    return qmc.Sobol(dimensions, scramble=False).random_base2(int(math.log2(count)))


@dataclasses.dataclass(frozen=True)
class Space:
    """Range of each continuous variable and what sets each end of it."""
    ranges: dict
    sources: dict

    def value(self, name, unit):
        low, high = self.ranges[name]
        if name in LOGARITHMIC:
            return low * (high / low) ** unit
        return low + (high - low) * unit

    def unit(self, name, value):
        low, high = self.ranges[name]
        if name in LOGARITHMIC:
            return min(max(math.log(value / low) / math.log(high / low), 0.0), 1.0)
        return min(max((value - low) / (high - low), 0.0), 1.0)

    def at_edge(self, name, value):
        """'low', 'high' or None: whether a value lies at an end of its range, to a hundredth of the range."""
        low, high = self.ranges[name]
        if name in LOGARITHMIC:
            low, high, value = math.log(low), math.log(high), math.log(value)
        if value <= low + 0.01 * (high - low):
            return "low"
        if value >= high - 0.01 * (high - low):
            return "high"
        return None


def gm_id_range(m, polarity, length, vds, vsb, combinations, ft_hz):
    """gm/ID range of a group at tt and 27 C that keeps it on the tables' grid and fast enough.

    The top is the greatest gm/ID whose transit frequency reaches ft_hz, no closer than PEAK_GUARD_GM_ID to the peak
    of the table's branch, lowered where another corner or temperature could not carry that current density above
    the grid's lowest gate voltage. The bottom is LEAST_GM_ID or the gm/ID at the grid's highest gate voltage.
    Returns ((low, high), (what sets the low end, what sets the high end)).
    """
    table = m.device(polarity, "tt", 27).table
    ratios = np.array([table.value("gm_id", length, vgs, vds, vsb) for vgs in table.vgs])
    peak = int(np.argmax(ratios))
    high, top = float(ratios[peak]) - PEAK_GUARD_GM_ID, "the peak of the tables' gm/ID"
    fast = [k for k in range(peak, len(table.vgs)) if table.value("ft", length, table.vgs[k], vds, vsb) >= ft_hz]
    if not fast:
        return None, ("", f"no bias of the tables reaches a transit frequency of {ft_hz / 1e6:.0f} MHz")
    if ratios[fast[0]] < high:
        high, top = float(ratios[fast[0]]), f"a transit frequency of {FT_RATIO:g} times the UGBW aimed for"
    low = max(LEAST_GM_ID, float(ratios[-1]))
    floor = max(m.device(polarity, c.process, c.temp).table.value("id_w", length, table.vgs[0], vds, vsb)
                for c in combinations)
    while high > low and table.value("id_w", length, table.vgs_for(high, length, vds, vsb), vds, vsb) < 2 * floor:
        high, top = high - 0.5, "the tables' lowest gate voltage"
    if not high > low:
        return None, ("", top)
    return (round(low, 1), round(high, 1)), ("the least gm/ID searched" if low == LEAST_GM_ID else
                                             "the tables' highest gate voltage", top)


def space(m, targets, bounds, lengths, combinations):
    """Ranges of the continuous variables: the Miller capacitor from the load, the gm/ID of each searched group from
    the tables' grid at its length, the sense and bypass multiples from the targets file."""
    area = m.passive["capacitor"]["carea_ff_um2"]["typ"]["27"] * 1e-15
    load = targets.load_pf * 1e-12
    low, high = targets.miller
    chosen = {group: entry["l"] for group, entry in targets.groups.items()} | dict(lengths)
    ft_hz = FT_RATIO * aim_of(bounds, targets, "ugbw") * 1e6
    # the input pair's gate loads only the TIA's input, which the input-capacitance row bounds
    input_range, input_source = gm_id_range(m, "n", chosen["input"], 0.5, 0.2, combinations, 0.0)
    second_range, second_source = gm_id_range(m, "p", chosen["second"], 0.9, 0.0, combinations, ft_hz)
    for name, found, source in (("input pair", input_range, input_source), ("second stage", second_range, second_source)):
        if found is None:
            raise Unreachable({}, f"the {name} has no gm/ID range at its length: {source[1]}", final=True)
    ranges = {"miller": (steps.miller_side(low * load, area), steps.miller_side(high * load, area)),
              "input_gm_id": input_range, "second_gm_id": second_range,
              "kappa": targets.kappa, "bypass": targets.bypass}
    sources = {"miller": ("the targets' passives.miller times the load",) * 2, "input_gm_id": input_source,
               "second_gm_id": second_source, "kappa": ("the targets' passives.kappa",) * 2,
               "bypass": ("the targets' passives.bypass",) * 2}
    return Space(ranges, sources)


@dataclasses.dataclass(frozen=True)
class Candidate:
    """A choice that meets every searched row at its watched combinations, with what ranks it."""
    supply: float
    thinnest: float
    choice: steps.Choice
    sized: object

    @property
    def rank(self):
        # least current, then the largest margin on the thinnest row, then the longest sense resistor
        return (round(self.supply / TIE_UA), -round(self.thinnest, 6), -self.choice.kappa)


def thinnest(rows, bounds, targets, names):
    """The least margin left over the named rows, each as a fraction of its aim (or of its scale)."""
    least = math.inf
    for name in names:
        if name == "supply_current" or name not in bounds:
            continue
        low, high = bounds[name]
        lower, upper = keys(name)
        aim = aim_of(bounds, targets, name)
        if low is not None:
            left = worst(among(rows, name), lower, "min")[0] - aim
        else:
            left = aim - worst(among(rows, name), upper, "max")[0]
        least = min(least, left / MARGIN_SCALE.get(name, max(abs(aim), 1e-12)))
    return least


class Search:
    """Least supply current over the continuous variables, with the tail and sink counts found at each point."""

    def __init__(self, m, targets, bounds, combinations, out=sys.stderr, flat=None):
        self.m = m
        self.targets = targets
        self.bounds = bounds
        self.all = combinations
        self.watch = {name: [] for name in SEARCHED}
        self.out = out
        self.evaluations = 0
        self.points = 0
        self.best = None
        self.cache = {}
        # the best figure of each searched row over every candidate, with its combination and choice
        self.reached = {}
        self.met = set()
        self.reasons = []
        self.lengths = ()
        # variables held at a value, as the noise step holds the input pair's gm/ID
        self.pinned = {}
        # the same tables with the resistors as ngspice simulates them, shared by the searches of one sizing
        self.flat = flat or model.Model(m.kit, m.root, m.vcm_fraction, m.load_f, m.ibias, card=False)
        # the fewest rows that one candidate missed, with its supply current and those rows
        self.nearest = None
        self.space = None

    def combinations(self, names):
        return list(dict.fromkeys(c for name in names for c in self.watch[name]))

    def note(self, rows, names, choice):
        """Keep the best figure of each named row that any candidate reached."""
        for name in names:
            low, high = self.bounds[name]
            lower, upper = keys(name)
            sense = "min" if low is not None else "max"
            value, where = worst(among(rows, name), lower if low is not None else upper, sense)
            old = self.reached.get(name)
            better = old is None or (value > old[0] if sense == "min" else value < old[0])
            if better:
                self.reached[name] = (value, where, choice)

    def fits(self, choice, names):
        """(meets the named rows, sizes, rows or the error) of one candidate at the watched combinations."""
        key = (choice, names)
        if key in self.cache:
            return self.cache[key]
        self.evaluations += 1
        try:
            sized = steps.build(self.m, self.targets, choice, self.all)
            rows = evaluate(self.m, sized, self.combinations(names), names=names)
        except model.Infeasible as error:
            self.reasons.append(str(error))
            found = (False, None, error)
        else:
            missed = shortfall(rows, self.bounds, self.targets, names)
            self.note(rows, names, choice)
            self.met |= set(names) - set(missed)
            found = (not missed, sized, rows)
        self.cache[key] = found
        return found

    def least_supply(self, choice):
        """A lower bound of a candidate's supply current in uA from its mirror counts alone, without a build.

        The mirrors copy the bias diode at higher drain voltages, so each carries at least LOWER_BOUND of its ratio.
        """
        unit_ua = self.targets.ibias_ua / steps.bias_fingers(self.m, self.targets)
        return self.targets.ibias_ua + LOWER_BOUND * unit_ua * (choice.tail * (1 + self.targets.cm_ratio) + 2 * choice.sink)

    def pruned(self, choice):
        return self.best is not None and self.least_supply(choice) > self.best.supply + TIE_UA

    def choice_at(self, unit):
        """The choice at a point of the unit cube, with the closed-form tail and sink counts as a start."""
        values = {name: self.space.value(name, x) for name, x in zip(VARIABLES, unit)} | self.pinned
        targets, m = self.targets, self.m
        area = m.passive["capacitor"]["carea_ff_um2"]["typ"]["27"] * 1e-15
        side = steps._grid(values["miller"], steps.CAP_GRID_UM)
        aim = aim_of(self.bounds, targets, "ugbw") * 1e6
        unit_amps = targets.ibias_ua * 1e-6 / steps.bias_fingers(m, targets)
        input_gm_id, second_gm_id = round(values["input_gm_id"], 1), round(values["second_gm_id"], 1)
        tail = steps.mirror_fingers(2 * steps.input_pair_gm(aim, area * side ** 2) / input_gm_id, unit_amps)
        sink = steps.mirror_fingers(steps.second_stage_gm(aim, targets.load_pf * 1e-12, 2.0) / second_gm_id, unit_amps)
        return steps.Choice(side, min(tail, FINGERS), min(sink, FINGERS), self.lengths, input_gm_id,
                            float(f"{values['kappa']:.3g}"), float(f"{values['bypass']:.3g}"), second_gm_id)

    def least_count(self, choice, field, names):
        """The least count of one mirror that meets the named rows, from the choice's count.

        The counts end at FINGERS, and where they would draw more than the best candidate found (or, before one is
        found, twice the supply current aimed for), because no count above can be chosen.
        """
        limit = self.best.supply + TIE_UA if self.best else 2 * aim_of(self.bounds, self.targets, "supply_current")
        count = FINGERS
        while count > 1 and self.least_supply(dataclasses.replace(choice, **{field: count})) > limit:
            count = count * 3 // 4
        index = least_index(lambda k: self.fits(dataclasses.replace(choice, **{field: k + 1}), names)[0],
                            getattr(choice, field) - 1, count)
        return None if index is None else dataclasses.replace(choice, **{field: index + 1})

    def at(self, unit, inner=False):
        """The least-current candidate at one point, or None.

        The sinks are first the least count that meets the nulling-zero rule and the phase margin at the closed-form
        tail, found by bisection because both rise with the sinks. The tail is then the least count that meets the
        UGBW at those sinks, because the UGBW rises with it, the Miller capacitor the largest that keeps the UGBW at
        that tail, and the sinks the least that meet the two rows again. With inner, the sense resistor is the longest
        of its range. The bypass capacitor is the least of its grid that holds the CM loop there. The sinks are then scanned upward, because the
        CM loop, which the sinks load, is not met monotonically in the count, and the scan stops once its current
        passes the best candidate found (or twice the supply current aimed for, before one is found). A fit is then
        given the least tail and sinks that keep it.
        """
        self.points += 1
        choice = self.choice_at(unit)
        if inner and "kappa" not in self.pinned:
            choice = dataclasses.replace(choice, kappa=self.space.ranges["kappa"][1])
        for field, names in (("sink", ("nulling_zero", "phase_margin")), ("tail", ("ugbw",)),
                             ("sink", ("nulling_zero", "phase_margin"))):
            if self.pruned(choice):
                return None
            found = self.least_count(choice, field, names)
            if found is None:
                # every row's best is still wanted where a step fails first
                self.fits(choice, SEARCHED)
                return None
            choice = found
            if field == "tail" and "miller" not in self.pinned:
                choice = self.largest_miller(choice)
        if self.pruned(choice):
            return None
        if "bypass" not in self.pinned:
            choice = self.least_bypass(choice)
        aim = aim_of(self.bounds, self.targets, "supply_current")
        step = 1
        while choice.sink <= FINGERS and not self.pruned(choice):
            if self.best is None and self.least_supply(choice) > 2 * aim:
                return None
            fit, sized, rows = self.fits(choice, SEARCHED)
            if sized is None:
                return None
            supply = worst(rows, "idd_ua", "max")[0]
            missed = shortfall(rows, self.bounds, self.targets)
            self.nearest = min(self.nearest, (len(missed), supply, missed), key=lambda x: x[:2]) \
                if self.nearest else (len(missed), supply, missed)
            if fit:
                return self.tightened(choice)
            if set(missed) <= {"supply_current"}:
                # the least current that meets every other row names the supply current's best
                return None
            # past the supply aim the scan only looks for the least current that meets the other rows
            if self.least_supply(choice) > aim:
                step *= 2
            choice = dataclasses.replace(choice, sink=choice.sink + step)
        return None

    def largest_miller(self, choice):
        """The largest Miller capacitor on its grid, up to the top of its range, that keeps the UGBW at the present
        tail: at a given tail current the larger capacitor puts the crossing lower against the second stage's pole,
        so fewer sinks hold the phase margin."""
        high = steps._grid(self.space.ranges["miller"][1], steps.CAP_GRID_UM)
        count = int(round((high - choice.miller_um) / steps.CAP_GRID_UM))
        sides = [round(choice.miller_um + k * steps.CAP_GRID_UM, 6) for k in range(count + 1)]
        # the least index that misses, so the one below it is the largest that meets
        missing = least_index(lambda k: not self.fits(dataclasses.replace(choice, miller_um=sides[k]), ("ugbw",))[0],
                              min(len(sides) - 1, 4), len(sides))
        return dataclasses.replace(choice, miller_um=sides[-1 if missing is None else max(missing - 1, 0)])

    def least_bypass(self, choice):
        """The least bypass multiple on a geometric grid of its range that holds the CM loop margin at the present
        sinks, or the greatest where none does.

        Each bypass capacitor loads its output differentially, so it is no larger than the CM loop needs.
        """
        low, high = self.space.ranges["bypass"]
        grid = [float(f"{low * (high / low) ** (k / (BYPASS_STEPS - 1)):.3g}") for k in range(BYPASS_STEPS)]
        start = min(range(BYPASS_STEPS), key=lambda k: abs(grid[k] - choice.bypass))
        fit = least_index(lambda k: self.fits(dataclasses.replace(choice, bypass=grid[k]), ("cmfb_phase_margin",))[0],
                          start, BYPASS_STEPS)
        return dataclasses.replace(choice, bypass=grid[BYPASS_STEPS - 1 if fit is None else fit])

    def tightened(self, choice):
        """A fit with the least tail that keeps every row, then the least sinks below its own that keep every row at
        that tail, in turn until neither moves."""
        for _ in range(3):
            least = self.least_count(choice, "tail", SEARCHED) or choice
            while least.sink > 1 and self.fits(dataclasses.replace(least, sink=least.sink - 1), SEARCHED)[0]:
                least = dataclasses.replace(least, sink=least.sink - 1)
            if least == choice:
                break
            choice = least
        fit, sized, rows = self.fits(choice, SEARCHED)
        return Candidate(worst(rows, "idd_ua", "max")[0], thinnest(rows, self.bounds, self.targets, SEARCHED), choice,
                         sized)

    def unit_of(self, choice):
        values = (choice.miller_um, choice.input_gm_id, choice.second_gm_id, choice.kappa, choice.bypass)
        return [self.space.unit(name, value) for name, value in zip(VARIABLES, values)]

    def consider(self, candidate, where):
        if candidate is not None and (self.best is None or candidate.rank < self.best.rank):
            self.best = candidate
            c = candidate.choice
            print(f"sculpin size: {where}: Miller {c.miller_um:g} um, input gm/ID {c.input_gm_id:g}, second gm/ID "
                  f"{c.second_gm_id:g}, kappa {c.kappa:g}, bypass {c.bypass:g}, tail {c.tail}, sinks {c.sink}: "
                  f"{candidate.supply:.1f} uA", file=self.out)
        return candidate

    def refine(self, unit):
        """Moves of one step along each free variable, first improvement taken, the step halved HALVINGS times."""
        free = [k for k, name in enumerate(VARIABLES) if name in REFINED_VARIABLES and name not in self.pinned]
        here = np.array(unit, dtype=float)
        found = self.at(here)
        rank = found.rank if found else None
        step = REFINE_STEP
        for _ in range(HALVINGS + 1):
            for _ in range(MOVES):
                moved = False
                for k in free:
                    for sign in (1, -1):
                        trial = here.copy()
                        trial[k] = min(max(trial[k] + sign * step, 0.0), 1.0)
                        if trial[k] == here[k]:
                            continue
                        candidate = self.consider(self.at(trial), "refined")
                        if candidate is not None and (rank is None or candidate.rank < rank):
                            here, rank, moved = trial, candidate.rank, True
                            break
                    if moved:
                        break
                if not moved:
                    break
            step /= 2

    def run(self, lengths=None):
        """The least-current candidate at the given lengths, or at lengths that the matching step chooses."""
        self.best, self.cache = None, {}
        if lengths is None:
            self.lengths = ()
            self.space = space(self.m, self.targets, self.bounds, (), self.all)
            try:
                self.lengths = self.matching(self.choice_at([0.5] * len(VARIABLES)))
            except Unreachable as error:
                if error.missed:
                    raise
                # the centre of the space has no operating point at any load length; the search then names the rows
                # that its candidates reach, at the targets' lengths
                print(f"sculpin size: matching step skipped: {error}", file=self.out)
        else:
            self.lengths = lengths
        self.space = space(self.m, self.targets, self.bounds, self.lengths, self.all)
        self.space = self.headroom(self.space)
        self.watch_worst(steps.build(self.m, self.targets, self.choice_at([0.5] * len(VARIABLES)), self.all))
        self.space = self.input_load(self.space)
        start = self.choice_at([0.5] * len(VARIABLES))
        try:
            self.watch_worst(steps.build(self.m, self.targets, start, self.all))
        except model.Infeasible:
            # the centre has no operating point; each row is watched at every combination of its first worst
            self.watch = {name: list(self.all) for name in SEARCHED}
        # the Sobol set spans the Miller capacitor and the two gm/ID; the sense and bypass multiples come from the
        # inner step at each point and join the others in the refinement
        units = [np.concatenate((unit, [1.0, 0.5])) for unit in sobol(len(SOBOL_VARIABLES), POINTS)]
        for _ in range(3):
            self.best, self.cache, self.nearest = None, {}, None
            ranked = []
            for unit in units:
                candidate = self.consider(self.at(unit, inner=True), "point")
                if candidate is not None:
                    ranked.append((candidate.rank, tuple(self.unit_of(candidate.choice))))
            for _, unit in sorted(ranked)[:REFINED]:
                self.refine(unit)
            if self.best is None:
                raise self.unreachable()
            if not self.watch_worst(self.best.sized):
                break
        return self.best.supply, self.best.choice, self.best.sized

    def headroom(self, found):
        """The space with the input pair's least gm/ID raised to the least that keeps the tail saturated
        where the headroom is least, at the lowest supply and temperature of each corner.

        The pair's source sits at vcm - VGS, so a pair in stronger inversion leaves the tail too little voltage.
        """
        low, high = found.ranges["input_gm_id"]
        supply, cold = min(c.vdd for c in self.all), min(c.temp for c in self.all)
        tight = [c for c in self.all if c.vdd == supply and c.temp == cold]

        # the tail's and the pair's current densities, not the counts, set their saturation, so a probe of a few
        # fingers serves every candidate
        centre = self.choice_at([0.5] * len(VARIABLES))
        probe = dataclasses.replace(centre, tail=min(centre.tail, PROBE_FINGERS), sink=min(centre.sink, 4 * PROBE_FINGERS))

        def saturated(gm_id):
            choice = dataclasses.replace(probe, input_gm_id=round(gm_id, 1))
            try:
                sized = steps.build(self.m, self.targets, choice, self.all)
                return all(model.operating_point(self.m, sized, c)[1][name].saturation >= 0 for c in tight
                           for name in HEADROOM)
            except model.Infeasible:
                return None

        if saturated(low):
            return found
        # the top of the range may leave the grid at another combination; the bracket starts below it
        while high > low and saturated(high) is None:
            high = round(high - 1.0, 1)
        if not saturated(high):
            raise Unreachable({}, f"no input pair of gm/ID up to {high:g} /V keeps the tail saturated at "
                                  f"{supply:g} V and {cold:g} C", final=True)
        # the least saturated gm/ID to a tenth, by bisection
        while high - low > 0.1:
            middle = round((low + high) / 2, 2)
            low, high = (low, middle) if saturated(middle) is True else (middle, high)
        ranges = found.ranges | {"input_gm_id": (round(high, 1), found.ranges["input_gm_id"][1])}
        sources = found.sources | {"input_gm_id": ("the headroom of the tail at the lowest supply and temperature",
                                                   found.sources["input_gm_id"][1])}
        print(f"sculpin size: input pair from gm/ID {ranges['input_gm_id'][0]:g} /V, the least that leaves the tail "
              f"saturated at {supply:g} V and {cold:g} C", file=self.out)
        return Space(ranges, sources)

    def input_load(self, found):
        """The space with the input pair's greatest gm/ID lowered to the greatest whose gate capacitance, at the tail
        of the centre of the space, stays within the targets' input_cap_pf at the coldest temperature.

        The pair widens fast near the top of its range, and its gate capacitance loads the TIA's input node.
        """
        low, high = found.ranges["input_gm_id"]
        cold = min(c.temp for c in self.all)
        coldest = [c for c in self.all if c.temp == cold]
        bound = self.bounds["input_capacitance"][1]

        def within(gm_id):
            choice = self.least_count(dataclasses.replace(self.choice_at([0.5] * len(VARIABLES)),
                                                          input_gm_id=round(gm_id, 1)), "tail", ("ugbw",))
            if choice is None:
                return None
            try:
                sized = steps.build(self.m, self.targets, choice, self.all)
                return all(model.operating_point(self.m, sized, c)[1]["M1"].small["cgg"] * 1e15 <= bound
                           for c in coldest)
            except model.Infeasible:
                return None

        if within(high) is True:
            return found
        if within(low) is not True:
            return found
        while high - low > 0.1:
            middle = round((low + high) / 2, 2)
            low, high = (middle, high) if within(middle) is True else (low, middle)
        ranges = found.ranges | {"input_gm_id": (found.ranges["input_gm_id"][0], round(low, 1))}
        sources = found.sources | {"input_gm_id": (found.sources["input_gm_id"][0],
                                                   "the targets' input_cap_pf at the centre's tail")}
        print(f"sculpin size: input pair up to gm/ID {ranges['input_gm_id'][1]:g} /V, the greatest whose gate stays "
              f"within {bound:g} fF at the centre's tail", file=self.out)
        return Space(ranges, sources)

    def longer(self, group, lengths):
        """The next grid length of a group above its present one, or None at the tables' longest."""
        present = dict(lengths).get(group, self.targets.groups[group]["l"])
        polarity = "p" if group in ("load", "second") else "n"
        grid = [float(x) for x in self.m.device(polarity, "tt", 27).table.lengths]
        above = [x for x in grid if x > present + 1e-9]
        return above[0] if above else None

    def matching(self, start):
        """Least grid length of the first-stage loads and CM diodes that holds the CM error under mismatch.

        The CM error under mismatch is mostly the mismatch of the CM diode M10 against the loads it
        drives, referred to the error amplifier's input, so the loads are lengthened at their gm/ID.
        """
        if "cm_error_mismatch" not in self.bounds:
            return self.lengths
        present = dict(self.lengths).get("load", self.targets.groups["load"]["l"])
        lengths = [float(x) for x in self.m.device("p", "tt", 27).table.lengths if x >= present - 1e-9]
        typical = [c for c in self.all if c.corner == TYPICAL]
        watched = typical
        bound = self.bounds["cm_error_mismatch"][1] - self.targets.margins["cm_error_mismatch"]
        best = None
        for length in lengths:
            chosen = tuple(sorted((dict(self.lengths) | {"load": length}).items()))
            try:
                sized = steps.build(self.m, self.targets, dataclasses.replace(start, lengths=chosen), self.all)
                rows = [(cm_spread(self.m, sized, c, self.targets), c) for c in watched]
            except model.Infeasible as error:
                self.reasons.append(str(error))
                continue
            value, where = max(rows, key=lambda row: row[0])
            best = (value, where) if best is None or value < best[0] else best
            watched = [where]
            print(f"sculpin size: loads at L = {length:g} um: CM error under mismatch {value:.2f} mV at {where.name}",
                  file=self.out)
            if value <= bound:
                # the worst combination may move with the length, so the chosen one is checked at every combination
                value, where = max(((cm_spread(self.m, sized, c, self.targets), c) for c in typical), key=lambda r: r[0])
                if value <= bound:
                    return chosen
                watched = [where]
        if best is None:
            raise Unreachable({}, f"no load length holds its operating point: {self.reasons[-1]}", final=True)
        raise Unreachable({"cm_error_mismatch": (*best, bound)}, final=True)

    def limit(self, name, choice):
        """What limits a row's best candidate: a variable at an end of its range, with what sets that end."""
        if choice is None or self.space is None:
            return None
        ends = []
        # the sense and bypass multiples sit at an end of their range by the inner steps' own rule, so only the
        # variables whose ranges the load, the tables and the headroom set are named
        for variable, value in (("miller", choice.miller_um), ("input_gm_id", choice.input_gm_id),
                                ("second_gm_id", choice.second_gm_id)):
            edge = self.space.at_edge(variable, value)
            if edge and variable not in self.pinned:
                source = self.space.sources[variable][0 if edge == "low" else 1]
                ends.append(f"{variable} at the {edge} end of its range, set by {source}")
        for field in ("tail", "sink"):
            if getattr(choice, field) >= FINGERS:
                ends.append(f"the {field} fingers at their {FINGERS}")
        return "; ".join(ends) or None

    def unreachable(self):
        missed, limits = {}, {}
        for name in SEARCHED:
            if name not in self.met and name in self.reached:
                value, where, choice = self.reached[name]
                missed[name] = (value, where, aim_of(self.bounds, self.targets, name))
                if found := self.limit(name, choice):
                    limits[name] = f"{LIMITED_BY[name]}; {found}"
        if missed:
            return Unreachable(missed, limits=limits)
        if self.nearest:
            # every row was met by some candidate, so the rows of the nearest one are named
            return Unreachable({name: (value, where, aim) for name, (value, where, aim) in self.nearest[2].items()},
                               "each of these was met by another candidate, never all at once")
        if self.reasons:
            return Unreachable({}, f"no candidate holds its operating point: {self.reasons[-1]}")
        return Unreachable({}, "no candidate meets every searched row at once")

    def watch_worst(self, sized):
        """Watch the worst combination of each searched row; True when one was new."""
        rows = evaluate(self.m, sized, self.all)
        added = False
        for name in SEARCHED:
            lower, upper = keys(name)
            low = self.bounds[name][0]
            where = worst(rows, lower if low is not None else upper, "min" if low is not None else "max")[1]
            if where not in self.watch[name]:
                self.watch[name].append(where)
                added = True
        return added

    def quiet(self, choice, stretch, aim):
        """The least input-pair gm/ID, in steps of one from the chosen one, whose input noise meets aim at every
        corner, up to the top of the pair's range.

        Flicker noise dominates at 100 kHz, so the pair is widened at its tail current: a higher gm/ID
        at the same current means more gate area. Returns (gm/ID, noise) or (None, least noise).
        """
        least = (math.inf, None)
        gm_id = math.floor(choice.input_gm_id) + 1.0
        top = self.space.ranges["input_gm_id"][1]
        while gm_id <= top:
            trial = dataclasses.replace(choice, input_gm_id=gm_id)
            try:
                sized = steps.build(self.m, self.targets, trial, self.all)
                noise = max(model.figures(self.m, sized, c, None)[0]["noise_nv"] for c in stretch)
            except model.Infeasible as error:
                self.reasons.append(str(error))
                break
            print(f"sculpin size: input pair at gm/ID {gm_id:g}: {noise:.1f} nV/rtHz at 100 kHz", file=self.out)
            least = min(least, (noise, gm_id))
            if noise <= aim:
                return gm_id, noise
            gm_id += 1.0
        return None, least[0]


def settle(search, lengths=None):
    """Search and predict every row at every combination; where a missed row needs a longer group, search again
    with each group that serves it one grid step longer and keep the least current."""
    missed = {}
    for _ in range(ROUNDS):
        try:
            return attempt(search, lengths)
        except Unreachable as error:
            if error.final:
                raise
            missed = error.missed
            options = lengthen(search, missed, lengths if lengths is not None else search.lengths)
            if not options:
                raise
        if len(options) == 1:
            lengths = options[0]
            continue
        found, closest = [], []
        for option in options:
            trial = Search(search.m, search.targets, search.bounds, search.all, search.out, search.flat)
            trial.watch = {name: list(where) for name, where in search.watch.items()}
            trial.pinned = dict(search.pinned)
            try:
                found.append(attempt(trial, option))
            except Unreachable as error:
                if "dc_gain" in error.missed:
                    closest.append((error.missed["dc_gain"][0], option))
            search.evaluations += trial.evaluations
        if found:
            return min(found, key=lambda result: round(result[0] / TIE_UA))
        if not closest:
            raise Unreachable(missed, "no longer group meets the gain without missing another row")
        lengths = max(closest, key=lambda item: item[0])[1]
    raise Unreachable(missed, f"still missed after {ROUNDS} rounds of lengthening")


def attempt(search, lengths):
    """One search at the given lengths, or at the matching step's, with every row predicted and checked."""
    m, targets = search.m, search.targets
    supply, choice, sized = search.run(lengths)
    print(f"sculpin size: {search.evaluations} candidates at {search.points} points; predicting {len(search.all)} "
          f"combinations", file=search.out)
    rows = predict(m, sized, search.all, targets, sigma_of(m.kit, sized))
    final_check(rows, search.bounds, targets)
    # the sign-off simulates the kit as ngspice runs it, with the resistors' bodies flat over temperature
    final_check(flat_rows(search.flat, sized, search.all), flat_bounds(search.bounds), targets,
                "with the resistors' bodies flat over temperature, as ngspice simulates them")
    return supply, choice, sized, rows


def lengthen(search, missed, lengths):
    """The lengths to try next for the missed rows that a longer group serves, each one group one grid step longer:
    the loads for the CM error under mismatch, else each group that the gain depends on; empty where none serves."""
    lengths = dict(lengths)
    if "cm_error_mismatch" in missed:
        longer = search.longer("load", lengths)
        if longer is not None:
            print(f"sculpin size: cm_error_mismatch missed; loads lengthened to {longer:g} um", file=search.out)
            return [tuple(sorted((lengths | {"load": longer}).items()))]
    if "dc_gain" in missed:
        options = [tuple(sorted((lengths | {group: longer}).items())) for group in LENGTHENED["dc_gain"]
                   if (longer := search.longer(group, lengths)) is not None]
        print(f"sculpin size: dc_gain missed; trying lengths {[dict(option) for option in options]}", file=search.out)
        return options
    return []
