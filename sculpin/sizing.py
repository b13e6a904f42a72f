"""Sizing of fdota from the gm/ID tables: the design steps, the search for the least supply current and the predictions."""

import dataclasses
import functools
import hashlib
import json
import math
import sys
import tomllib
from pathlib import Path

from scipy.optimize import minimize_scalar

from . import SculpinError, circuit, design, kits, model, tables

CAP_GRID_UM = 0.1
RES_GRID_UM = 0.1
NULLING_WIDTH = {"sky130": 5.73}
SENSE_WIDTH = {"sky130": 0.35}

# rows of the limits file and of the project's own configuration that the prediction covers
ROWS = {
    "dc_gain": ("gain_db", "min"),
    "ugbw": ("ugbw_mhz", "min"),
    "phase_margin": ("pm_deg", "min"),
    "cmfb_phase_margin": ("cmfb_pm_deg", "min"),
    "cm_error": ("cm_error_abs_mv", "max"),
    "cm_error_mismatch": ("cm_error_spread_mv", "max"),
    "supply_current": ("idd_ua", "max"),
    "output_offset_mismatch": ("offset_spread_mv", "max"),
    "startup_trip": (("trip_mv", "trip_mv"), "both"),
    "startup_trip_mismatch": (("trip_spread_low_mv", "trip_spread_high_mv"), "both"),
    "nulling_zero": ("zero_ratio", "min"),
    "saturation": ("saturation_mv", "min"),
}
# rows over mismatch, which the sign-off samples at the typical corner only
MISMATCH = ("cm_error_mismatch", "output_offset_mismatch", "startup_trip_mismatch")
TYPICAL = "tt"
# the input pair is widened for noise up to this gm/ID, near the top of the tables' range at its length
NOISE_GM_ID_MAX = 26.0
# design rules of the sizing code, not rows of the specification: the nulling zero above the crossing, and
# every device that must be saturated saturated
DESIGN_RULES = {"nulling_zero": (1.0, None), "saturation": (0.0, None)}
# the nulling-zero rule has no margin of the targets; every other row has one there
RULE_MARGINS = {"nulling_zero": 0.0}
# rows the search sizes against; the rest are checked on the final design
SEARCHED = ("ugbw", "phase_margin", "cmfb_phase_margin", "nulling_zero", "dc_gain", "supply_current")


@dataclasses.dataclass(frozen=True)
class Targets:
    kit: str
    load_pf: float
    ibias_ua: float
    vcm_fraction: float
    finger_um: float
    margins: dict
    sigmas: float
    groups: dict
    cm_ratio: int
    trip_ratio: int
    zeta: float
    kappa: tuple
    bypass: tuple
    miller_um: tuple
    noise_nv: float
    noise_allowance: float
    path: str = ""


MARGIN_ROWS = ("dc_gain", "ugbw", "phase_margin", "cmfb_phase_margin", "cm_error", "cm_error_mismatch", "supply_current",
               "output_offset_mismatch", "startup_trip", "startup_trip_mismatch", "saturation")
GROUP_KEYS = {"l", "gm_id"}
CHOSEN = ("bias", "input", "load", "second", "cm_pair", "start")


def targets_path(root, kit):
    return Path(root, "designs", kit, "targets.toml")


def load_targets(path, kit):
    path = Path(path)
    table = design.read_toml(path, f"no targets file for kit {kit}")

    def fail(words):
        raise SculpinError(f"{path}: {words}")

    def number(where, value, low, high):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) \
                or not low <= value <= high:
            fail(f"{where} = {value!r} must be a number from {low:g} to {high:g}")
        return float(value)

    def whole(where, value, low, high):
        if not isinstance(value, int) or isinstance(value, bool) or not low <= value <= high:
            fail(f"{where} = {value!r} must be a whole number from {low} to {high}")
        return value

    known = {"kit", "cell", "load_pf", "ibias_ua", "vcm", "finger_um", "margins", "groups", "ratios", "passives",
             "objective"}
    if unknown := sorted(set(table) - known):
        fail(f"unknown key {unknown[0]!r}")
    if missing := sorted(known - set(table)):
        fail(f"{missing[0]} is missing")
    if table["kit"] != kit:
        fail(f"kit is {table['kit']!r}, not {kit!r}")
    if table["cell"] != "fdota":
        fail(f"cell is {table['cell']!r}, not 'fdota'")
    if table["vcm"] != "vdd/2":
        fail(f"vcm = {table['vcm']!r}; the benches hold vcm at 'vdd/2'")

    def section(name, keys):
        given = table[name]
        if not isinstance(given, dict):
            fail(f"{name} is not a table")
        if extra := sorted(set(given) - set(keys)):
            fail(f"[{name}] has an unknown key {extra[0]!r}")
        if missing := sorted(set(keys) - set(given)):
            fail(f"{name}.{missing[0]} is missing")
        return given

    margins = section("margins", (*MARGIN_ROWS, "sigmas"))
    for key in MARGIN_ROWS:
        number(f"margins.{key}", margins[key], 0, 1e5)
    groups = section("groups", CHOSEN)
    chosen = {}
    for group in CHOSEN:
        entry = groups[group]
        if not isinstance(entry, dict) or set(entry) != GROUP_KEYS:
            fail(f"groups.{group} must give exactly l and gm_id")
        chosen[group] = {"l": number(f"groups.{group}.l", entry["l"], 0.1, 10),
                         "gm_id": number(f"groups.{group}.gm_id", entry["gm_id"], 3, 30)}
    ratios = section("ratios", ("cm", "trip"))
    passives = section("passives", ("zeta", "kappa", "bypass", "miller_um"))
    objective = section("objective", ("minimise", "noise_nv", "noise_allowance"))
    if objective["minimise"] != "supply_current":
        fail(f"objective.minimise = {objective['minimise']!r}; the one objective is 'supply_current'")

    def span(key, low, high, words):
        given = passives[key]
        if not isinstance(given, list) or len(given) != 2:
            fail(f"passives.{key} must be [least, greatest] {words}")
        least, greatest = (number(f"passives.{key}", value, low, high) for value in given)
        if not least < greatest:
            fail(f"passives.{key} must be [least, greatest] with least below greatest")
        return least, greatest

    low, high = span("miller_um", 1, 200, "side in um")
    return Targets(kit, number("load_pf", table["load_pf"], 0.01, 100), number("ibias_ua", table["ibias_ua"], 0.1, 999),
                   0.5, number("finger_um", table["finger_um"], 0.1, 100),
                   {**RULE_MARGINS, **{key: float(margins[key]) for key in MARGIN_ROWS}}, number("margins.sigmas", margins["sigmas"], 0, 10),
                   chosen, whole("ratios.cm", ratios["cm"], 1, 4), whole("ratios.trip", ratios["trip"], 2, 8),
                   number("passives.zeta", passives["zeta"], 0.5, 10),
                   span("kappa", 1, 100, "multiple of the output resistance"),
                   span("bypass", 0.1, 50, "multiple of the sense device's gate capacitance"), (low, high),
                   number("objective.noise_nv", objective["noise_nv"], 0, 1000),
                   number("objective.noise_allowance", objective["noise_allowance"], 0, 10), str(path))


def limits(kit, root):
    """Bounds of every predicted row, from the copied limits file and the project's own configuration."""
    found = {}
    rows = list(model.limits(kit, root).get("spec", []))
    own = Path(root, "signoff", f"ota_{kit}.toml")
    # the project's own rows (output offset, start-up trip) are sized against too, so a missing file is an error
    rows += design.read_toml(own, "no sign-off configuration, whose own rows the sizing covers").get("spec", [])
    for row in rows:
        if row.get("name") in ROWS and not row.get("stretch"):
            found[row["name"]] = (row.get("min"), row.get("max"))
    found.update(DESIGN_RULES)
    for name in SEARCHED:
        if name not in found:
            raise SculpinError(f"{tables.limits_path(kit, root)}: no row {name}")
    return found


# design steps

def unit_current(targets, sizes):
    """Current of one finger of a mirror of the bias diode."""
    return targets.ibias_ua * 1e-6 / sizes["bias"]["nf"]


def fingers_for(m, targets, polarity, group, amps, vds=0.9, vsb=0.0, length=None, gm_id=None):
    """Fingers that carry amps at the group's gm/ID and length, at tt and 27 C."""
    chosen = targets.groups[group]
    length = chosen["l"] if length is None else length
    gm_id = chosen["gm_id"] if gm_id is None else gm_id
    return max(1, round(amps / (_density(m, polarity, length, gm_id, vds, vsb) * targets.finger_um)))


@functools.lru_cache(maxsize=256)
def _density_cached(m, polarity, length, gm_id, vds, vsb):
    device = m.device(polarity, "tt", 27)
    vgs = device.table.vgs_for(gm_id, length, vds, vsb)
    return device.value("id_w", length, vgs, vds, vsb)


def _density(m, polarity, length, gm_id, vds, vsb):
    return _density_cached(m, polarity, length, gm_id, vds, vsb)


def bias_fingers(m, targets):
    chosen = targets.groups["bias"]
    return _bias_fingers(m, chosen["l"], chosen["gm_id"], targets.ibias_ua, targets.finger_um)


@functools.lru_cache(maxsize=16)
def _bias_fingers(m, length, gm_id, ibias_ua, finger_um):
    chosen = {"l": length}
    device = m.device("n", "tt", 27)
    vgs = device.table.vgs_for(gm_id, chosen["l"], 0.6)
    vgs = device.table.vgs_for(gm_id, chosen["l"], vgs)
    per_um = device.value("id_w", chosen["l"], vgs, vgs)
    return max(1, round(ibias_ua * 1e-6 / (per_um * finger_um)))


def input_pair_gm(ugbw_hz, miller_f):
    """gm of each input device for a unity-gain bandwidth with a Miller capacitor (gm1 = 2 pi f Cc)."""
    return 2 * math.pi * ugbw_hz * miller_f


def second_stage_gm(ugbw_hz, load_f, ratio):
    """gm of each second-stage device that puts the non-dominant pole ratio times above the crossing."""
    return 2 * math.pi * ratio * ugbw_hz * load_f


def mirror_fingers(amps, unit):
    return max(1, math.ceil(amps / unit - 1e-9))


def nulling_length(zeta, products):
    """Body length that gives Rz*gm6 = zeta where rsq*gm6 is least; products are (ohm per um of length, gm6)."""
    least = min(rsq * gm for rsq, gm in products)
    return _grid(zeta / least, RES_GRID_UM)


def zero_length(bounds):
    """Longest body on the grid whose zero stays above the crossing at each of (ohm per um, gm1, gm6).

    The zero 1/(2 pi Cc (Rz - 1/gm6)) lies above the crossing gm1/(2 pi Cc) while Rz < 1/gm1 + 1/gm6, and the
    crossing in the benches falls below gm1/(2 pi Cc), so the bound holds there with room to spare.
    """
    least = min((1 / gm1 + 1 / gm6) / rsq for rsq, gm1, gm6 in bounds)
    return round(math.floor(least / RES_GRID_UM + 1e-6) * RES_GRID_UM, 6)


def sense_length(kappa, width_um, rsq, output_ohm):
    """Body length of each sense resistor at kappa times the output resistance, at its least rsq."""
    return _grid(kappa * output_ohm * width_um / rsq, RES_GRID_UM)


def bypass_side(ratio, gate_f, farad_per_um2):
    """Side of the square bypass capacitor of ratio times the gate capacitance of the sense device."""
    return _grid(math.sqrt(ratio * gate_f / farad_per_um2), CAP_GRID_UM)


def _grid(value, grid):
    return round(math.ceil(value / grid - 1e-6) * grid, 6)


def miller_side(farad, farad_per_um2):
    return _grid(math.sqrt(farad / farad_per_um2), CAP_GRID_UM)


@dataclasses.dataclass(frozen=True)
class Choice:
    miller_um: float
    tail: int
    sink: int
    # group lengths that the search has lengthened beyond the targets', as sorted (group, um) pairs
    lengths: tuple = ()
    input_gm_id: float = 0.0
    # sense resistance and bypass capacitance as multiples; 0 takes the greatest of the targets' range
    kappa: float = 0.0
    bypass: float = 0.0


# groups that the search may lengthen, and the rows that they serve
LENGTHENED = {"dc_gain": ("input", "load", "second"), "cm_error_mismatch": ("load",)}


def build(m, targets, choice, combinations):
    """The sizes of one candidate: every step but the search, in the order of the design note."""
    finger = targets.finger_um
    group = targets.groups
    sizes = {name: {"w": finger, "l": 1.0, "nf": 1} for name in circuit.MOS_GROUPS}

    # gm/ID and length of each group
    lengths = {name: chosen["l"] for name, chosen in group.items()} | dict(choice.lengths)
    for name, chosen in (("bias", "bias"), ("tail", "bias"), ("sink", "bias"), ("cm_tail", "bias"), ("input", "input"),
                         ("load", "load"), ("cm_load", "load"), ("second", "second"), ("cm_pair", "cm_pair"),
                         ("start_sense", "load"), ("start_mirror", "load"), ("start_diode", "start"),
                         ("start_sink", "start"), ("start_pull", "start")):
        sizes[name]["l"] = lengths[chosen]
    sizes["bias"]["nf"] = bias_fingers(m, targets)
    unit = unit_current(targets, sizes)

    # input pair and tail
    sizes["tail"]["nf"] = choice.tail
    tail = choice.tail * unit
    # an even count, so that the pair interleaves about its centre and the half-width fault halves it exactly
    input_gm_id = choice.input_gm_id or group["input"]["gm_id"]
    sizes["input"]["nf"] = 2 * max(1, round(fingers_for(m, targets, "n", "input", tail / 2, vds=0.5, vsb=0.2,
                                                        length=lengths["input"], gm_id=input_gm_id) / 2))
    sizes["load"]["nf"] = fingers_for(m, targets, "p", "load", tail / 2, vds=0.8, length=lengths["load"])

    # second stage and sinks
    sizes["sink"]["nf"] = choice.sink
    sizes["second"]["nf"] = fingers_for(m, targets, "p", "second", choice.sink * unit, vds=0.9, length=lengths["second"])

    # CM error amplifier and start-up path
    sizes["cm_load"]["nf"] = sizes["load"]["nf"] * targets.cm_ratio
    sizes["cm_tail"]["nf"] = choice.tail * targets.cm_ratio
    sizes["cm_pair"]["nf"] = fingers_for(m, targets, "n", "cm_pair", sizes["cm_tail"]["nf"] * unit / 2, vds=0.5, vsb=0.2,
                                         length=lengths["cm_pair"])
    sizes["start_sense"]["nf"] = sizes["start_mirror"]["nf"] = 1
    sizes["start_diode"]["nf"] = 1
    sizes["start_sink"]["nf"] = targets.trip_ratio
    sizes["start_pull"]["nf"] = 1

    cap_table = m.passive["capacitor"]
    tt_area = cap_table["carea_ff_um2"]["typ"]["27"] * 1e-15
    res = {"nulling": {"w": NULLING_WIDTH[targets.kit], "l": 1.0}, "sense": {"w": SENSE_WIDTH[targets.kit], "l": 1.0}}
    cap = {"miller": {"w": choice.miller_um, "l": choice.miller_um}, "bypass": {"w": 1.0, "l": 1.0}}
    draft = design.Design(targets.kit, "fdota", targets.ibias_ua, sizes, res, cap)

    # passives where the nulling zero is lowest: the least resistance at the hottest temperature
    products, outputs, gates = [], [], []
    for combination in passive_worst(m, tuple(combinations)):
        nodes, points, supply = model.operating_point(m, draft, combination)
        rsq = m.resistance(combination, res["nulling"]["w"], 100.0) / 100.0
        products.append((rsq, points["M6A"].small["gm"]))
        outputs.append((points["M6A"].small["gds"] + points["M7A"].small["gds"], combination))
        gates.append(points["M8"].small["cgg"])
    # and no longer than keeps the zero above the crossing where the resistance is greatest, in the cold
    bounds = []
    for combination in passive_cold(m, tuple(combinations)):
        nodes, points, supply = model.operating_point(m, draft, combination)
        rsq = m.resistance(combination, res["nulling"]["w"], 100.0) / 100.0
        bounds.append((rsq, points["M1"].small["gm"], points["M6A"].small["gm"]))
    res["nulling"]["l"] = min(nulling_length(targets.zeta, products), zero_length(bounds))
    least_rsq = least_sheet(m, res["sense"]["w"], tuple(combinations))
    res["sense"]["l"] = sense_length(choice.kappa or targets.kappa[1], res["sense"]["w"], least_rsq,
                                     1 / min(g for g, _ in outputs))
    side = bypass_side(choice.bypass or targets.bypass[1], max(gates), tt_area)
    cap["bypass"] = {"w": side, "l": side}
    return design.Design(targets.kit, "fdota", targets.ibias_ua, sizes, res, cap)


@functools.lru_cache(maxsize=64)
def least_sheet(m, width, combinations):
    """The least resistance per square of a width over the combinations."""
    return min(m.resistance(c, width, 100.0) / 100.0 * width for c in combinations)


def passive_cold(m, combinations):
    """Combinations of the greatest nulling resistance at the coldest temperature, at every supply."""
    return _passive_extreme(m, combinations, min, max)


def passive_worst(m, combinations):
    """Combinations of the least nulling resistance at the highest temperature, at every supply."""
    return _passive_extreme(m, combinations, max, min)


@functools.lru_cache(maxsize=64)
def _passive_extreme(m, combinations, temperature, resistance):
    width = NULLING_WIDTH[m.kit]
    extreme = temperature(c.temp for c in combinations)
    chosen = [c for c in combinations if c.temp == extreme]
    found = resistance(m.resistance(c, width, 100.0) for c in chosen)
    return [c for c in chosen if math.isclose(m.resistance(c, width, 100.0), found, rel_tol=1e-9)]


# search

def worst(rows, key, sense):
    """The least ("min") or greatest ("max") of a figure over (figures, combination) rows, with its combination."""
    if sense not in ("min", "max"):
        raise SculpinError(f"sense {sense!r} is neither 'min' nor 'max'")
    if not rows:
        raise SculpinError("no combination to compare")
    pick = min if sense == "min" else max
    return pick(((row[key], combination) for row, combination in rows), key=lambda item: item[0])


# the parts of the prediction that judge each searched row
PARTS_OF = {"ugbw": ("ac",), "phase_margin": ("ac",), "nulling_zero": ("ac",), "dc_gain": ("ac",),
            "cmfb_phase_margin": ("cm",), "supply_current": ()}


def evaluate(m, sized, combinations, full=False, sigma=None, names=None):
    """Figures at each combination; with names, only the parts of the prediction that judge those rows."""
    parts = model.PARTS if names is None else tuple({part for name in names for part in PARTS_OF[name]})
    rows = []
    for combination in combinations:
        figures, nodes, points = model.figures(m, sized, combination, sigma if full else None, noise=full, parts=parts)
        rows.append((figures, combination))
    return rows


def keys(name):
    """The figures that judge a row's lower and upper bound."""
    key, sense = ROWS[name]
    return key if sense == "both" else (key, key)


def among(rows, name):
    """The rows that judge a row: the mismatch rows are sampled at the typical corner only."""
    return [row for row in rows if row[1].corner == TYPICAL] if name in MISMATCH else rows


def shortfall(rows, bounds, targets, names=SEARCHED):
    """Rows missed with the aimed-for margins: {row: (worst figure, combination, bound)}."""
    missed = {}
    for name in names:
        if name not in bounds:
            continue
        low, high = bounds[name]
        lower, upper = keys(name)
        judged = among(rows, name)
        margin = targets.margins[name]
        if low is not None:
            value, where = worst(judged, lower, "min")
            if value < low + margin:
                missed[name] = (value, where, low + margin)
        if high is not None:
            value, where = worst(judged, upper, "max")
            if value > high - margin:
                missed[name] = (value, where, high - margin)
    return missed


# what limits each row when no candidate meets it
LIMITED_BY = {
    "ugbw": "the tail fingers (at most 400) over the targets' Miller capacitor range",
    "phase_margin": "the sink fingers (at most 400), the second stage's current",
    "cmfb_phase_margin": "the sink fingers and the bypass capacitors (the targets' passives.bypass)",
    "nulling_zero": "the nulling resistor (passives.zeta) against the Miller capacitor",
    "dc_gain": "the lengths of the input pair, loads and second stage, up to the tables' longest, and the sense "
               "resistors (passives.kappa)",
    "supply_current": "the tail and sink currents that the bandwidth and the margins need",
    "cm_error": "the CM diodes against the loads (ratios.cm) and the CM pair's gm/ID",
    "cm_error_mismatch": "the length of the loads and CM diodes, up to the tables' longest",
    "output_offset_mismatch": "the areas of the input pair and the loads",
    "startup_trip": "the detector ratio (ratios.trip)",
    "startup_trip_mismatch": "the detector ratio (ratios.trip) and the areas of the start-up devices",
    "saturation": "the groups' gm/ID against the supply",
}
# rounds of lengthening after a full check, each one grid step of one group
ROUNDS = 6
# bypass multiples searched, on a geometric grid over the targets' range
BYPASS_STEPS = 25


def least_index(fits, start, count):
    """The least index of range(count) that fits, for a test that holds from some index up; None where none does.

    The search gallops from start in steps that double, then halves the bracket.
    """
    known = {}

    def test(k):
        if k not in known:
            known[k] = fits(k)
        return known[k]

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


class Unreachable(SculpinError):
    """No candidate of the search meets one or more rows with the targets' margin."""

    def __init__(self, missed, reason="", final=False):
        self.missed = missed
        # no longer group can help: every length was tried
        self.final = final
        words = [f"{name} (best {value:.4g} at {where.name} against {aim:.4g}; limited by {LIMITED_BY[name]})"
                 for name, (value, where, aim) in missed.items()]
        if reason:
            words.append(reason)
        super().__init__("no candidate meets " + "; ".join(words) if missed else reason)


def aim_of(bounds, targets, name):
    """The bound of a row moved inward by the targets' margin."""
    low, high = bounds[name]
    return low + targets.margins[name] if low is not None else high - targets.margins[name]


class Search:
    """Least supply current over the Miller capacitor, with the tail, sink and sense network searched for each."""

    def __init__(self, m, targets, bounds, combinations, out=sys.stderr, flat=None):
        self.m = m
        self.targets = targets
        self.bounds = bounds
        self.all = combinations
        self.watch = {name: [] for name in SEARCHED}
        self.out = out
        self.evaluations = 0
        self.best = None
        self.tried = {}
        self.found = {}
        self.reached = {}
        self.met = set()
        self.reasons = []
        self.lengths = ()
        self.input_gm_id = 0.0
        self.kappa = 0.0
        # the same tables with the resistors as ngspice simulates them, shared by the searches of one sizing
        self.flat = flat or model.Model(m.kit, m.root, m.vcm_fraction, m.load_f, m.ibias, card=False)
        # the fewest rows that one candidate missed, with its supply current and those rows
        self.nearest = None

    def combinations(self, names):
        return list(dict.fromkeys(c for name in names for c in self.watch[name]))

    def fits(self, choice, names):
        self.evaluations += 1
        sized = build(self.m, self.targets, choice, self.all)
        try:
            rows = evaluate(self.m, sized, self.combinations(names), names=names)
        except model.Infeasible as error:
            self.reasons.append(str(error))
            return False, sized, error
        missed = shortfall(rows, self.bounds, self.targets, names)
        for name in names:
            low, high = self.bounds[name]
            lower, upper = keys(name)
            value, where = worst(among(rows, name), lower if low is not None else upper, "min" if low is not None else "max")
            better = (max if low is not None else min)
            old = self.reached.get(name)
            self.reached[name] = (value, where) if old is None else better(old, (value, where), key=lambda x: x[0])
            if name not in missed:
                self.met.add(name)
        return not missed, sized, rows

    def least(self, choice, field, names, limit=400, adjust=None):
        """The least finger count of one mirror that meets the named rows, stepping from the given count; adjust
        chooses the other variables of a candidate at each count."""
        made = {}

        def candidate(count):
            if count not in made:
                made[count] = dataclasses.replace(choice, **{field: count})
                if adjust is not None:
                    made[count] = adjust(made[count])
            return made[count]

        count = getattr(choice, field)
        fit = self.fits(candidate(count), names)[0]
        step = max(1, count // 8)
        low, high = (None, count) if fit else (count, None)
        while high is None or low is None:
            count = count + step if high is None else count - step
            if count < 1:
                low = 0
                break
            if count > limit:
                return None
            fit = self.fits(candidate(count), names)[0]
            if fit:
                high = count if high is None or count < high else high
            else:
                low = count if low is None or count > low else low
            step *= 2
        while high - low > 1:
            middle = (low + high) // 2
            if self.fits(candidate(middle), names)[0]:
                high = middle
            else:
                low = middle
        return candidate(high)

    def least_bypass(self, choice):
        """The least bypass multiple on a geometric grid of the targets' range that holds the CM loop margin at the
        present sinks, searched from the present multiple.

        Each bypass capacitor loads its output differentially, so it is no larger than the CM loop needs.
        The greatest of the range is kept where even that misses, and the sink step then makes up the margin.
        """
        low, high = self.targets.bypass
        grid = [round(low * (high / low) ** (k / (BYPASS_STEPS - 1)), 4) for k in range(BYPASS_STEPS)]
        start = min(range(BYPASS_STEPS), key=lambda k: abs(grid[k] - (choice.bypass or high)))
        fit = least_index(lambda k: self.fits(dataclasses.replace(choice, bypass=grid[k]), ("cmfb_phase_margin",))[0],
                          start, BYPASS_STEPS)
        return dataclasses.replace(choice, bypass=grid[BYPASS_STEPS - 1 if fit is None else fit])

    def initial(self, side):
        targets, m = self.targets, self.m
        area = m.passive["capacitor"]["carea_ff_um2"]["typ"]["27"] * 1e-15
        aim = (self.bounds["ugbw"][0] + targets.margins["ugbw"]) * 1e6
        unit = targets.ibias_ua * 1e-6 / bias_fingers(m, targets)
        gm1 = input_pair_gm(aim, area * side ** 2)
        gm_id = self.input_gm_id or targets.groups["input"]["gm_id"]
        tail = mirror_fingers(2 * gm1 / gm_id, unit)
        gm6 = second_stage_gm(aim, targets.load_pf * 1e-12, 2.0)
        sink = mirror_fingers(gm6 / targets.groups["second"]["gm_id"], unit)
        return Choice(side, tail, sink, self.lengths, self.input_gm_id, self.kappa)

    def for_miller(self, side):
        """Least-current choice for one Miller capacitor: tail from the bandwidth, bypass from the CM loop, sinks from
        the margins."""
        if side in self.tried:
            return self.tried[side]
        choice = self.initial(side)
        # start from the counts found for the nearest capacitor already tried, which are nearly right
        near = [(abs(side - other), found) for other, found in self.found.items()]
        if near:
            found = min(near, key=lambda item: item[0])[1]
            choice = dataclasses.replace(choice, tail=found.tail, sink=found.sink, bypass=found.bypass)
        supply = None
        seen = set()
        for _ in range(4):
            if choice in seen:
                break
            seen.add(choice)
            choice = self.least(choice, "tail", ("ugbw",))
            if choice is None:
                break
            # the bypass capacitors are sized to the CM loop at each sink count, since each trades against the other
            choice = self.least(choice, "sink", ("phase_margin", "cmfb_phase_margin", "nulling_zero"),
                                adjust=self.least_bypass)
            if choice is None:
                break
            fit, sized, rows = self.fits(choice, SEARCHED)
            if isinstance(rows, SculpinError):
                continue
            # a candidate that meets every row but the supply current still prices its capacitor, so that the
            # minimisation can move towards less current where every candidate draws too much
            missed = shortfall(rows, self.bounds, self.targets)
            self.nearest = min(self.nearest, (len(missed), worst(rows, "idd_ua", "max")[0], missed), key=lambda x: x[:2]) \
                if self.nearest else (len(missed), worst(rows, "idd_ua", "max")[0], missed)
            if set(missed) <= {"supply_current"}:
                self.found[side] = choice
                supply = worst(rows, "idd_ua", "max")[0]
                if fit and (self.best is None or supply < self.best[0]):
                    self.best = (supply, choice, sized)
                break
        self.tried[side] = supply
        print(f"sculpin size: Miller capacitor {side:g} um: "
              + ("no fit" if supply is None else f"tail {choice.tail}, sinks {choice.sink}, bypass {choice.bypass:g}, "
                                                 f"{supply:.1f} uA" + ("" if fit else " (too much)")), file=self.out)
        return supply

    def run(self, input_gm_id=0.0, lengths=None):
        """The least-current choice at the given lengths, or at lengths that the gain and matching steps choose."""
        low, high = self.targets.miller_um
        self.input_gm_id = input_gm_id
        self.best, self.tried, self.found = None, {}, {}
        # rows are first watched where a closed-form start is worst, and again wherever a full check misses one
        if lengths is None:
            self.lengths = ()
            self.lengths = self.matching(self.initial((low + high) / 2))
        else:
            self.lengths = lengths
        self.watch_worst(build(self.m, self.targets, self.initial((low + high) / 2), self.all))
        for _ in range(2):
            self.best, self.tried, self.nearest = None, {}, None

            def cost(side):
                found = self.for_miller(_grid(side, CAP_GRID_UM))
                return 1e9 if found is None else found

            minimize_scalar(cost, bounds=(low, high), method="bounded", options={"xatol": 0.5, "maxiter": 12})
            if self.best is None:
                raise self.unreachable()
            if not self.watch_worst(self.best[2]):
                break
            # a row was missed where it was not watched: search again near the last best
            side = self.best[1].miller_um
            low, high = max(low, side - 3.0), min(high, side + 3.0)
        return self.sense(self.best)

    def sense(self, best):
        """The sense resistance over the targets' range at the best Miller capacitor: least current, then the longest.

        A longer sense resistor loads the outputs less, so the gain and both margins gain by it, and the bypass
        step sizes its capacitor to the CM loop; of equal currents the longest resistor is kept.
        """
        least, greatest = self.targets.kappa
        side = best[1].miller_um
        kappas = [least]
        while kappas[-1] * 2 < greatest:
            kappas.append(kappas[-1] * 2)
        found = [(best[0], best[1].kappa or greatest, best)]
        for kappa in kappas:
            self.kappa = kappa
            self.tried.pop(side, None)
            previous, self.best = self.best, None
            supply = self.for_miller(side)
            # a choice that draws more current than the row allows prices its capacitor but is no design
            if supply is not None and self.best is not None:
                found.append((supply, kappa, self.best))
            self.best = previous
        self.kappa = 0.0
        # whole fingers make equal currents common; the longer resistor wins a tie, for its gain and noise
        return min(found, key=lambda item: (round(item[0], 6), -item[1]))[2]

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
            sized = build(self.m, self.targets, dataclasses.replace(start, lengths=chosen), self.all)
            try:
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

    def unreachable(self):
        missed = {}
        for name in SEARCHED:
            if name not in self.met and name in self.reached:
                value, where = self.reached[name]
                missed[name] = (value, where, aim_of(self.bounds, self.targets, name))
        if missed:
            return Unreachable(missed)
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
        """The least input-pair gm/ID, in steps of one from the targets', whose input noise meets aim at every corner.

        Flicker noise dominates at 100 kHz, so the pair is widened at its tail current: a higher gm/ID
        at the same current means more gate area. Returns (gm/ID, noise) or (None, least noise).
        """
        least = (math.inf, None)
        gm_id = self.targets.groups["input"]["gm_id"]
        while gm_id <= NOISE_GM_ID_MAX:
            trial = dataclasses.replace(choice, input_gm_id=gm_id)
            try:
                sized = build(self.m, self.targets, trial, self.all)
                noise = max(model.figures(self.m, sized, c, None)[0]["noise_nv"] for c in stretch)
            except (model.Infeasible, SculpinError) as error:
                self.reasons.append(str(error))
                break
            print(f"sculpin size: input pair at gm/ID {gm_id:g}: {noise:.1f} nV/rtHz at 100 kHz", file=self.out)
            least = min(least, (noise, gm_id))
            if noise <= aim:
                return gm_id, noise
            gm_id += 1.0
        return None, least[0]


def cm_spread(m, sized, combination, targets):
    """Systematic CM error plus the targets' multiple of its standard deviation over mismatch, in mV."""
    figures, nodes, points = model.figures(m, sized, combination, sigma_of(m.kit, sized), noise=False)
    return abs(figures["cm_error_mv"]) + targets.sigmas * figures["cm_sigma_mv"]


def sigma_of(kit, sized):
    """Mismatch of a device at its operating point, from the kit's mismatch parameters."""
    from . import mismatch

    groups = {name: group for name, group, *_ in circuit.TRANSISTORS}

    def sigma(point):
        size = sized.mos[groups[point.name]]
        found = mismatch.sigma(kit, point.polarity, size["w"], size["l"], size["nf"])
        return found.vth_v, found.beta
    return sigma


def predict(m, sized, combinations, targets, sigma):
    """Every figure at every combination, with the spreads over mismatch that the mismatch rows take."""
    rows = []
    for combination in combinations:
        # the mismatch rows are sampled at the typical corner only
        typical = combination.corner == TYPICAL
        figures, nodes, points = model.figures(m, sized, combination, sigma if typical else None)
        drop, spread = model.trip(m, sized, combination, sigma if typical else None)
        figures["trip_mv"] = drop * 1e3
        figures["trip_sigma_mv"] = spread * 1e3 if typical else math.nan
        if not typical:
            figures["cm_sigma_mv"] = figures["offset_sigma_mv"] = math.nan
        k = targets.sigmas
        figures["cm_error_spread_mv"] = abs(figures["cm_error_mv"]) + k * figures["cm_sigma_mv"]
        figures["offset_spread_mv"] = k * figures["offset_sigma_mv"]
        figures["trip_spread_low_mv"] = figures["trip_mv"] - k * figures["trip_sigma_mv"]
        figures["trip_spread_high_mv"] = figures["trip_mv"] + k * figures["trip_sigma_mv"]
        figures["fom"] = figure_of_merit(figures["ugbw_mhz"], targets.load_pf, figures["idd_ua"])
        rows.append((figures, combination))
    return rows


def figure_of_merit(ugbw_mhz, load_pf, idd_ua):
    """UGBW x CL / Idd in MHz pF/mA."""
    return ugbw_mhz * load_pf / (idd_ua * 1e-3)


def checked(rows, bounds, targets):
    """Worst of every row with its combination and the margin left after the targets' margin."""
    found = {}
    for name, (low, high) in bounds.items():
        margin = targets.margins[name]
        lower, upper = keys(name)
        judged = among(rows, name)
        if low is not None:
            value, where = worst(judged, lower, "min")
            found[f"{name}/min"] = (value, where, low, value - low - margin)
        if high is not None:
            value, where = worst(judged, upper, "max")
            found[f"{name}/max"] = (value, where, high, high - margin - value)
    return found


def targets_digest(targets):
    """sha256 of the parsed targets, so that a comment or the file's place does not change it."""
    fields = {key: value for key, value in dataclasses.asdict(targets).items() if key != "path"}
    return hashlib.sha256(json.dumps(fields, sort_keys=True).encode()).hexdigest()


# rows that the resistors' temperature coefficients move, judged again as ngspice simulates the resistors
FLAT_ROWS = ("dc_gain", "ugbw", "phase_margin", "cmfb_phase_margin")


def flat_bounds(bounds):
    return {name: bounds[name] for name in FLAT_ROWS if name in bounds}


def flat_rows(flat, sized, combinations):
    """The figures of the loops at every combination with the resistors as ngspice simulates them."""
    return evaluate(flat, sized, combinations, names=FLAT_ROWS)


def final_check(rows, bounds, targets, words=""):
    """The worst of every row; a row missed with the targets' margin ends the sizing, with every other one missed."""
    results = checked(rows, bounds, targets)
    missed = {}
    for key, (value, where, bound, left) in results.items():
        if left < 0:
            name = key.split("/")[0]
            missed[name] = (value, where, bound - targets.margins[name] if key.endswith("/max")
                            else bound + targets.margins[name])
    if missed:
        raise Unreachable(missed, words)
    return results


def settle(search, input_gm_id=0.0, lengths=None):
    """Search and predict every row at every combination; where a missed row needs a longer group, search again
    with each group that serves it one grid step longer and keep the least current."""
    missed = {}
    for _ in range(ROUNDS):
        try:
            return attempt(search, input_gm_id, lengths)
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
            trial.kappa = search.kappa
            try:
                found.append(attempt(trial, input_gm_id, option))
            except Unreachable as error:
                if "dc_gain" in error.missed:
                    closest.append((error.missed["dc_gain"][0], option))
            search.evaluations += trial.evaluations
        if found:
            return min(found, key=lambda result: result[0])
        if not closest:
            raise Unreachable(missed, "no longer group meets the gain without missing another row")
        lengths = max(closest, key=lambda item: item[0])[1]
    raise Unreachable(missed, f"still missed after {ROUNDS} rounds of lengthening")


def attempt(search, input_gm_id, lengths):
    """One search at the given lengths, or at the matching step's, with every row predicted and checked."""
    m, targets = search.m, search.targets
    supply, choice, sized = search.run(input_gm_id, lengths)
    print(f"sculpin size: {search.evaluations} candidates; predicting {len(search.all)} combinations", file=search.out)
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


def size(kit, root, out=sys.stderr, targets_file=None):
    """Size fdota for one kit from its tables and targets; returns the design and its predictions."""
    kits.kit(kit)
    path = Path(targets_file or targets_path(root, kit))
    targets = load_targets(path, kit)
    # the design file names its targets file from the project's root where it lies inside it
    shown = path.resolve().relative_to(Path(root).resolve()) if path.resolve().is_relative_to(Path(root).resolve()) else path
    targets = dataclasses.replace(targets, path=str(shown))
    bounds = limits(kit, root)
    combinations = model.combinations(kit, root)
    stretch = model.corner_combinations(kit, root)
    m = model.Model(kit, root, targets.vcm_fraction, targets.load_pf * 1e-12, targets.ibias_ua * 1e-6)
    search = Search(m, targets, bounds, combinations, out)
    supply, choice, sized, rows = settle(search)
    noise = max(model.figures(m, sized, c, None)[0]["noise_nv"] for c in stretch)
    record = {"least_supply_ua": supply, "least_supply_noise_nv": noise, "aim_nv": targets.noise_nv}
    if noise > targets.noise_nv:
        gm_id, found = search.quiet(choice, stretch, targets.noise_nv)
        record["input_gm_id"] = gm_id
        if gm_id is None:
            record["least_noise_nv"] = found
        else:
            # first the base capacitor with the base counts as the start, which prices the quiet pair
            quiet = Search(m, targets, bounds, combinations, out, search.flat)
            quiet.watch = {name: list(found) for name, found in search.watch.items()}
            quiet.input_gm_id, quiet.lengths, quiet.kappa = gm_id, choice.lengths, choice.kappa
            quiet.found = {choice.miller_um: choice}
            quiet_supply = quiet.for_miller(choice.miller_um)
            if quiet_supply is not None and quiet_supply <= supply * (1 + targets.noise_allowance):
                try:
                    quiet_supply, quiet_choice, quiet_sized, quiet_rows = settle(quiet, gm_id, choice.lengths)
                except Unreachable as error:
                    record["quiet"] = f"not reached: {error}"
                else:
                    record["quiet_noise_nv"] = max(model.figures(m, quiet_sized, c, None)[0]["noise_nv"] for c in stretch)
                    supply, choice, sized, rows = quiet_supply, quiet_choice, quiet_sized, quiet_rows
            record["quiet_supply_ua"] = math.nan if quiet_supply is None else quiet_supply
            record["allowed_supply_ua"] = record["least_supply_ua"] * (1 + targets.noise_allowance)
    record["chosen"] = "quiet" if choice.input_gm_id else "least supply"
    results = final_check(rows, bounds, targets)
    flat = checked(flat_rows(search.flat, sized, combinations), flat_bounds(bounds), targets)
    # the fault runs of the sign-off simulate the resistors flat, so their predictions do too
    faults = predict_faults(search.flat, sized, combinations, targets)
    return Result(kit, targets, sized, choice, rows, results, faults, search.evaluations, record, flat)


@dataclasses.dataclass
class Result:
    kit: str
    targets: Targets
    design: design.Design
    choice: Choice
    rows: list
    results: dict
    faults: dict
    evaluations: int
    noise: dict
    flat: dict = dataclasses.field(default_factory=dict)


def predict_faults(m, sized, combinations, targets):
    """Worst figure of each planted fault's row, before the sign-off fault run."""
    halved = dict(sized.mos)
    halved["input"] = dict(sized.mos["input"], nf=max(1, sized.mos["input"]["nf"] // 2))
    faulted = dataclasses.replace(sized, mos=halved)
    rows = []
    lost = []
    for combination in combinations:
        try:
            rows += evaluate(m, faulted, [combination])
        except model.Infeasible as error:
            lost.append((combination, str(error)))
    found = {}
    for name, key in (("half_width_input_pair", "gain_db"), ("half_width_input_pair_ugbw", "ugbw_mhz")):
        if lost:
            found[name] = (key, None, lost[0][0], lost[0][1])
        else:
            value, where = worst(rows, key, "min")
            found[name] = (key, value, where, "")
    # with the sense node and vcm swapped the CM loop gain changes sign: the loop is regenerative
    # wherever its DC gain exceeds one, and the output common mode runs to a rail
    loops = []
    for combination in combinations:
        nodes, points, _ = model.operating_point(m, sized, combination)
        network = model.Network(m, sized, combination, points)
        voltages = network.solve([1.0], {"inp": 0.0, "inn": 0.0, "vcm": 1.0}, model._inductors())
        h = ((network.v(voltages, "outp") + network.v(voltages, "outn")) / 2)[0]
        loops.append((abs(h / (1 - h)), combination, nodes["vcm"] - 0.2))
    gain, where, swing = min(loops, key=lambda item: item[0])
    found["reversed_cmfb_sense"] = ("cm_loop_gain", gain, where, swing)
    return found


FIGURES = ("idd_ua", "gain_db", "ugbw_mhz", "pm_deg", "cmfb_pm_deg", "zero_ratio", "noise_nv", "cm_error_mv", "cm_sigma_mv",
           "offset_sigma_mv", "trip_mv", "trip_sigma_mv", "saturation_mv", "fom")


def _length(value):
    written = f"{float(value):.6g}"
    return written if "." in written or "e" in written else written + ".0"


def _number(value):
    if math.isnan(value):
        return "nan"
    return f"{float(value):.4g}" if math.isfinite(value) else "inf"


def text(result):
    """The sizing result in the format of designs/KIT/fdota.toml, with every prediction after the sizes."""
    sized, kit = result.design, result.kit
    lines = [f"# generated by 'sculpin size --kit {kit}' from {result.targets.path} and the gm/ID tables;",
             "# edit the targets, not this file. Of the prediction tables below, the proof reads [prediction.targets].",
             f'kit = "{kit}"', 'cell = "fdota"', f"ibias_ua = {_length(sized.ibias_ua)}", ""]
    for section, groups in (("mos", circuit.MOS_GROUPS), ("res", circuit.RESISTOR_GROUPS), ("cap", circuit.CAPACITOR_GROUPS)):
        for group in groups:
            size = getattr(sized, section)[group]
            lines.append(f"[{section}.{group}]")
            lines += [f"{key} = {value}" if isinstance(value, int) else f"{key} = {_length(value)}" for key, value in size.items()]
            lines.append("")
    typical = [row for row in result.rows if row[1].corner == TYPICAL]
    nominal = min(typical, key=lambda row: (abs(row[1].temp - 27), abs(row[1].vdd - sum(c.vdd for _, c in typical) / len(typical))))
    lines += ["[prediction]", f"candidates = {result.evaluations}",
              f'fom_nominal = {_number(nominal[0]["fom"])}  # MHz pF/mA at {nominal[1].name}',
              f'fom_worst = {_number(worst(result.rows, "fom", "min")[0])}  # at {worst(result.rows, "fom", "min")[1].name}', ""]
    lines += ["[prediction.targets]", f'file = "{result.targets.path}"', f'digest = "{targets_digest(result.targets)}"',
              f"load_pf = {_number(result.targets.load_pf)}", ""]
    lines.append("[prediction.noise]")
    lines += [f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {_number(value) if value is not None else 'nan'}"
              for key, value in result.noise.items()]
    lines.append("")
    for name, (value, where, bound, left) in result.results.items():
        lines += [f'[prediction.worst."{name}"]', f"value = {_number(value)}", f'at = "{where.name}"', f"bound = {bound:g}",
                  f"margin_left = {_number(left)}", ""]
    for name, (value, where, bound, left) in result.flat.items():
        lines += [f'[prediction.ngspice."{name}"]', f"value = {_number(value)}", f'at = "{where.name}"', f"bound = {bound:g}",
                  f"margin_left = {_number(left)}", ""]
    for name, found in result.faults.items():
        lines.append(f"[prediction.fault.{name}]")
        if name == "reversed_cmfb_sense":
            key, gain, where, swing = found
            lines += [f'figure = "{key}"', f"least = {_number(gain)}", f'at = "{where.name}"', ""]
        else:
            key, value, where, reason = found
            lines += [f'figure = "{key}"', f"worst = {_number(value) if value is not None else 'nan'}", f'at = "{where.name}"']
            lines += [f'note = "{reason}"'] if reason else []
            lines.append("")
    for figures, combination in result.rows:
        lines += ["[[prediction.combination]]", f'corner = "{combination.corner}"', f"vdd = {combination.vdd:g}",
                  f"temp = {combination.temp}"]
        lines += [f"{key} = {_number(figures[key])}" for key in FIGURES]
        lines += [f"{key} = {_number(value)}" for key, value in figures.items() if key.startswith("gm_")]
        lines.append("")
    return "\n".join(lines)


def output_folder(root, kit, folder=None):
    return Path(folder) if folder else Path(root, "build", "sizing", kit)


def clear(folder):
    """Remove an earlier result, so that a failed run leaves none to be taken for its own."""
    Path(folder, "fdota.toml").unlink(missing_ok=True)


def write(result, root, folder=None):
    path = output_folder(root, result.kit, folder) / "fdota.toml"
    body = text(result)
    design.parse(tomllib.loads(body), result.kit, str(path))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(body)
    return path
