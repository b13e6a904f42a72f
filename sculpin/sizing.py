"""Sizing of fdota from the gm/ID tables: the design steps, the search for the least supply current and the predictions."""

import dataclasses
import functools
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
# rows the search sizes against; the rest are checked on the final design
SEARCHED = ("ugbw", "phase_margin", "cmfb_phase_margin", "nulling_zero", "dc_gain", "supply_current")


class Unreachable(SculpinError):
    """No candidate of the search meets a row with the targets' margin."""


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
    kappa: float
    bypass_ratio: float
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
    miller = passives["miller_um"]
    if not isinstance(miller, list) or len(miller) != 2:
        fail("passives.miller_um must be [least, greatest] side in um")
    low, high = (number("passives.miller_um", side, 1, 200) for side in miller)
    if not low < high:
        fail("passives.miller_um must be [least, greatest] with least below greatest")
    return Targets(kit, number("load_pf", table["load_pf"], 0.01, 100), number("ibias_ua", table["ibias_ua"], 0.1, 999),
                   0.5, number("finger_um", table["finger_um"], 0.1, 100),
                   {key: float(margins[key]) for key in MARGIN_ROWS}, number("margins.sigmas", margins["sigmas"], 0, 10),
                   chosen, whole("ratios.cm", ratios["cm"], 1, 4), whole("ratios.trip", ratios["trip"], 2, 8),
                   number("passives.zeta", passives["zeta"], 0.5, 10), number("passives.kappa", passives["kappa"], 1, 100),
                   number("passives.bypass", passives["bypass"], 0.5, 50), (low, high),
                   number("objective.noise_nv", objective["noise_nv"], 0, 1000),
                   number("objective.noise_allowance", objective["noise_allowance"], 0, 10), str(path))


def limits(kit, root):
    """Bounds of every predicted row, from the copied limits file and the project's own configuration."""
    found = {}
    rows = list(model.limits(kit, root).get("spec", []))
    own = Path(root, "signoff", f"ota_{kit}.toml")
    if own.is_file():
        try:
            rows += tomllib.loads(own.read_text()).get("spec", [])
        except tomllib.TOMLDecodeError as error:
            raise SculpinError(f"{own}: {error}") from None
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
    load_l: float = 0.0
    input_gm_id: float = 0.0


def build(m, targets, choice, combinations):
    """The sizes of one candidate: every step but the search, in the order of the design note."""
    finger = targets.finger_um
    group = targets.groups
    sizes = {name: {"w": finger, "l": 1.0, "nf": 1} for name in circuit.MOS_GROUPS}

    # gm/ID and length of each group
    for name, chosen in (("bias", "bias"), ("tail", "bias"), ("sink", "bias"), ("cm_tail", "bias"), ("input", "input"),
                         ("load", "load"), ("cm_load", "load"), ("second", "second"), ("cm_pair", "cm_pair"),
                         ("start_sense", "load"), ("start_mirror", "load"), ("start_diode", "start"),
                         ("start_sink", "start"), ("start_pull", "start")):
        sizes[name]["l"] = group[chosen]["l"]
    if choice.load_l:
        for name in ("load", "cm_load", "start_sense", "start_mirror"):
            sizes[name]["l"] = choice.load_l
    sizes["bias"]["nf"] = bias_fingers(m, targets)
    unit = unit_current(targets, sizes)

    # input pair and tail
    sizes["tail"]["nf"] = choice.tail
    tail = choice.tail * unit
    # an even count, so that the pair interleaves about its centre and the half-width fault halves it exactly
    input_gm_id = choice.input_gm_id or group["input"]["gm_id"]
    sizes["input"]["nf"] = 2 * max(1, round(fingers_for(m, targets, "n", "input", tail / 2, vds=0.5, vsb=0.2,
                                                        gm_id=input_gm_id) / 2))
    sizes["load"]["nf"] = fingers_for(m, targets, "p", "load", tail / 2, vds=0.8, length=sizes["load"]["l"])

    # second stage and sinks
    sizes["sink"]["nf"] = choice.sink
    sizes["second"]["nf"] = fingers_for(m, targets, "p", "second", choice.sink * unit, vds=0.9)

    # CM error amplifier and start-up path
    sizes["cm_load"]["nf"] = sizes["load"]["nf"] * targets.cm_ratio
    sizes["cm_tail"]["nf"] = choice.tail * targets.cm_ratio
    sizes["cm_pair"]["nf"] = fingers_for(m, targets, "n", "cm_pair", sizes["cm_tail"]["nf"] * unit / 2, vds=0.5, vsb=0.2)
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
    for combination in passive_worst(m, combinations):
        nodes, points, supply = model.operating_point(m, draft, combination)
        rsq = m.resistance(combination, res["nulling"]["w"], 100.0) / 100.0
        products.append((rsq, points["M6A"].small["gm"]))
        outputs.append((points["M6A"].small["gds"] + points["M7A"].small["gds"], combination))
        gates.append(points["M8"].small["cgg"])
    res["nulling"]["l"] = nulling_length(targets.zeta, products)
    least_rsq = min(m.resistance(c, res["sense"]["w"], 100.0) / 100.0 * res["sense"]["w"] for c in combinations)
    res["sense"]["l"] = sense_length(targets.kappa, res["sense"]["w"], least_rsq, 1 / min(g for g, _ in outputs))
    side = bypass_side(targets.bypass_ratio, max(gates), tt_area)
    cap["bypass"] = {"w": side, "l": side}
    return design.Design(targets.kit, "fdota", targets.ibias_ua, sizes, res, cap)


def passive_worst(m, combinations):
    """Combinations of the least nulling resistance at the highest temperature, at every supply."""
    width = NULLING_WIDTH[m.kit]
    hottest = max(c.temp for c in combinations)
    hot = [c for c in combinations if c.temp == hottest]
    least = min(m.resistance(c, width, 100.0) for c in hot)
    return [c for c in hot if math.isclose(m.resistance(c, width, 100.0), least, rel_tol=1e-9)]


# search

def worst(rows, key, sense):
    """The least ("min") or greatest ("max") of a figure over (figures, combination) rows, with its combination."""
    if sense not in ("min", "max"):
        raise SculpinError(f"sense {sense!r} is neither 'min' nor 'max'")
    if not rows:
        raise SculpinError("no combination to compare")
    pick = min if sense == "min" else max
    return pick(((row[key], combination) for row, combination in rows), key=lambda item: item[0])


def evaluate(m, sized, combinations, full=False, sigma=None):
    rows = []
    for combination in combinations:
        figures, nodes, points = model.figures(m, sized, combination, sigma if full else None, noise=full)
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
        margin = targets.margins.get(name, 0.0)
        if low is not None:
            value, where = worst(judged, lower, "min")
            if value < low + margin:
                missed[name] = (value, where, low + margin)
        if high is not None:
            value, where = worst(judged, upper, "max")
            if value > high - margin:
                missed[name] = (value, where, high - margin)
    return missed


class Search:
    """Least supply current over the Miller capacitor, with the tail and sink fingers searched for each."""

    def __init__(self, m, targets, bounds, combinations, out=sys.stderr):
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

    def combinations(self, names):
        return list(dict.fromkeys(c for name in names for c in self.watch[name]))

    def fits(self, choice, names):
        self.evaluations += 1
        sized = build(self.m, self.targets, choice, self.all)
        try:
            rows = evaluate(self.m, sized, self.combinations(names))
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

    def least(self, choice, field, names, limit=400):
        """The least finger count of one mirror that meets the named rows, stepping from the given count."""
        count = getattr(choice, field)
        fit = self.fits(choice, names)[0]
        step = max(1, count // 8)
        low, high = (None, count) if fit else (count, None)
        while high is None or low is None:
            count = count + step if high is None else count - step
            if count < 1:
                low = 0
                break
            if count > limit:
                return None
            fit = self.fits(dataclasses.replace(choice, **{field: count}), names)[0]
            if fit:
                high = count if high is None or count < high else high
            else:
                low = count if low is None or count > low else low
            step *= 2
        while high - low > 1:
            middle = (low + high) // 2
            if self.fits(dataclasses.replace(choice, **{field: middle}), names)[0]:
                high = middle
            else:
                low = middle
        return dataclasses.replace(choice, **{field: high})

    def initial(self, side):
        targets, m = self.targets, self.m
        area = m.passive["capacitor"]["carea_ff_um2"]["typ"]["27"] * 1e-15
        aim = (self.bounds["ugbw"][0] + targets.margins["ugbw"]) * 1e6
        unit = targets.ibias_ua * 1e-6 / bias_fingers(m, targets)
        gm1 = input_pair_gm(aim, area * side ** 2)
        tail = mirror_fingers(2 * gm1 / targets.groups["input"]["gm_id"], unit)
        gm6 = second_stage_gm(aim, targets.load_pf * 1e-12, 2.0)
        sink = mirror_fingers(gm6 / targets.groups["second"]["gm_id"], unit)
        return Choice(side, tail, sink)

    def for_miller(self, side):
        """Least-current choice for one Miller capacitor: tail from the bandwidth, sinks from the margins."""
        if side in self.tried:
            return self.tried[side]
        choice = dataclasses.replace(self.initial(side), load_l=self.load_l, input_gm_id=self.input_gm_id)
        # start from the counts found for the nearest capacitor already tried, which are nearly right
        near = [(abs(side - other), found) for other, found in self.found.items()]
        if near:
            found = min(near, key=lambda item: item[0])[1]
            choice = dataclasses.replace(choice, tail=found.tail, sink=found.sink)
        supply = None
        seen = set()
        for _ in range(4):
            if choice in seen:
                break
            seen.add(choice)
            choice = self.least(choice, "tail", ("ugbw",))
            if choice is None:
                break
            choice = self.least(choice, "sink", ("phase_margin", "cmfb_phase_margin", "nulling_zero"))
            if choice is None:
                break
            fit, sized, rows = self.fits(choice, SEARCHED)
            if fit:
                self.found[side] = choice
                supply = worst(rows, "idd_ua", "max")[0]
                if self.best is None or supply < self.best[0]:
                    self.best = (supply, choice, sized)
                break
        self.tried[side] = supply
        print(f"sculpin size: Miller capacitor {side:g} um: "
              + ("no fit" if supply is None else f"tail {choice.tail}, sinks {choice.sink}, {supply:.1f} uA"),
              file=self.out)
        return supply

    def run(self, input_gm_id=0.0, load_l=None):
        low, high = self.targets.miller_um
        self.input_gm_id = input_gm_id
        self.best, self.tried, self.found = None, {}, {}
        # rows are first watched where a closed-form start is worst, and again wherever a full check misses one
        start = dataclasses.replace(self.initial((low + high) / 2), input_gm_id=input_gm_id)
        self.load_l = self.matching(start) if load_l is None else load_l
        start = dataclasses.replace(start, load_l=self.load_l)
        self.watch_worst(build(self.m, self.targets, start, self.all))
        for _ in range(2):
            self.best, self.tried = None, {}

            def cost(side):
                found = self.for_miller(_grid(side, CAP_GRID_UM))
                return 1e9 if found is None else found

            minimize_scalar(cost, bounds=(low, high), method="bounded", options={"xatol": 0.5, "maxiter": 12})
            if self.best is None:
                raise self.unreachable()
            if not self.watch_worst(self.best[2]):
                return self.best
            # a row was missed where it was not watched: search again near the last best
            side = self.best[1].miller_um
            low, high = max(low, side - 3.0), min(high, side + 3.0)
        return self.best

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

    def matching(self, start):
        """Least grid length of the first-stage loads and CM diodes that holds the CM error under mismatch.

        The CM error under mismatch is mostly the mismatch of the CM diode M10 against the loads it
        drives, referred to the error amplifier's input, so the loads are lengthened at their gm/ID.
        """
        if "cm_error_mismatch" not in self.bounds:
            return self.targets.groups["load"]["l"]
        lengths = [float(x) for x in self.m.device("p", "tt", 27).table.lengths if x >= self.targets.groups["load"]["l"] - 1e-9]
        typical = [c for c in self.all if c.corner == TYPICAL]
        watched = typical
        for length in lengths:
            sized = build(self.m, self.targets, dataclasses.replace(start, load_l=length), self.all)
            try:
                rows = [(cm_spread(self.m, sized, c, self.targets), c) for c in watched]
            except model.Infeasible as error:
                self.reasons.append(str(error))
                continue
            value, where = max(rows, key=lambda row: row[0])
            watched = [where]
            bound = self.bounds["cm_error_mismatch"][1] - self.targets.margins["cm_error_mismatch"]
            print(f"sculpin size: loads at L = {length:g} um: CM error under mismatch {value:.2f} mV at {where.name}",
                  file=self.out)
            if value <= bound:
                # the worst combination may move with the length, so the chosen one is checked at every combination
                value, where = max(((cm_spread(self.m, sized, c, self.targets), c) for c in typical), key=lambda r: r[0])
                if value <= bound:
                    return length
                watched = [where]
        raise Unreachable(f"no load length meets cm_error_mismatch; the longest gives {value:.4g} mV at {where.name}")

    def unreachable(self):
        for name in SEARCHED:
            if name not in self.met and name in self.reached:
                value, where = self.reached[name]
                low, high = self.bounds[name]
                aim = low + self.targets.margins.get(name, 0.0) if low is not None else high - self.targets.margins.get(name, 0.0)
                return Unreachable(f"no candidate meets {name}: the best reached is {value:.4g} at {where.name}, "
                                   f"against {aim:.4g} with the targets' margin")
        if self.reasons:
            return Unreachable(f"no candidate holds its operating point: {self.reasons[-1]}")
        return Unreachable("no candidate meets every searched row at once")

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
        margin = targets.margins.get(name, 0.0)
        lower, upper = keys(name)
        judged = among(rows, name)
        if low is not None:
            value, where = worst(judged, lower, "min")
            found[f"{name}/min"] = (value, where, low, value - low - margin)
        if high is not None:
            value, where = worst(judged, upper, "max")
            found[f"{name}/max"] = (value, where, high, high - margin - value)
    return found


def size(kit, root, out=sys.stderr):
    """Size fdota for one kit from its tables and targets; returns the design and its predictions."""
    kits.kit(kit)
    targets = load_targets(targets_path(root, kit), kit)
    bounds = limits(kit, root)
    combinations = model.combinations(kit, root)
    stretch = model.corner_combinations(kit, root)
    m = model.Model(kit, root, targets.vcm_fraction, targets.load_pf * 1e-12, targets.ibias_ua * 1e-6)
    search = Search(m, targets, bounds, combinations, out)
    supply, choice, sized = search.run()
    noise = max(model.figures(m, sized, c, None)[0]["noise_nv"] for c in stretch)
    record = {"least_supply_ua": supply, "least_supply_noise_nv": noise, "aim_nv": targets.noise_nv}
    if noise > targets.noise_nv:
        gm_id, found = search.quiet(choice, stretch, targets.noise_nv)
        record["input_gm_id"] = gm_id
        if gm_id is None:
            record["least_noise_nv"] = found
        else:
            # first the base capacitor with the base counts as the start, which prices the quiet pair
            quiet = Search(m, targets, bounds, combinations, out)
            quiet.watch = {name: list(found) for name, found in search.watch.items()}
            quiet.input_gm_id, quiet.load_l = gm_id, search.load_l
            quiet.found = {choice.miller_um: choice}
            quiet_supply = quiet.for_miller(choice.miller_um)
            if quiet_supply is not None and quiet_supply <= supply * (1 + targets.noise_allowance):
                try:
                    quiet_supply, quiet_choice, quiet_sized = quiet.run(gm_id)
                except Unreachable as error:
                    record["quiet"] = f"not reached: {error}"
                else:
                    record["quiet_noise_nv"] = max(model.figures(m, quiet_sized, c, None)[0]["noise_nv"] for c in stretch)
                    supply, choice, sized = quiet_supply, quiet_choice, quiet_sized
            record["quiet_supply_ua"] = math.nan if quiet_supply is None else quiet_supply
            record["allowed_supply_ua"] = record["least_supply_ua"] * (1 + targets.noise_allowance)
    record["chosen"] = "quiet" if choice.input_gm_id else "least supply"
    print(f"sculpin size: {search.evaluations} candidates; predicting {len(combinations)} combinations", file=out)
    sigma = sigma_of(kit, sized)
    rows = predict(m, sized, combinations, targets, sigma)
    results = checked(rows, bounds, targets)
    for name, (value, where, bound, left) in results.items():
        if left < 0:
            raise Unreachable(f"{name.split('/')[0]} is missed with the targets' margin: {value:.4g} at {where.name} "
                              f"against {bound:g} and a margin of {targets.margins.get(name.split('/')[0], 0):g}")
    faults = predict_faults(m, sized, combinations, targets)
    return Result(kit, targets, sized, choice, rows, results, faults, search.evaluations, record)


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
    lines = [f"# generated by 'sculpin size --kit {kit}' from designs/{kit}/targets.toml and the gm/ID tables;",
             "# edit the targets, not this file. The prediction tables below are read by no other step.",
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
    lines.append("[prediction.noise]")
    lines += [f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {_number(value) if value is not None else 'nan'}"
              for key, value in result.noise.items()]
    lines.append("")
    for name, (value, where, bound, left) in result.results.items():
        lines += [f'[prediction.worst."{name}"]', f"value = {_number(value)}", f'at = "{where.name}"', f"bound = {bound:g}",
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


def write(result, root):
    path = Path(root, "build", "sizing", result.kit, "fdota.toml")
    body = text(result)
    design.parse(tomllib.loads(body), result.kit, str(path))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(body)
    return path
