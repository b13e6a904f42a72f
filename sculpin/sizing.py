"""Sizing of fdota from the gm/ID tables: the targets, the bounds, and the steps of one sizing in order."""

import dataclasses
import math
import sys
from pathlib import Path

from . import SculpinError, design, kits, model, tables
from .predict import (DESIGN_RULES, ROWS, RULE_MARGINS, SEARCHED, Unreachable, checked, final_check, flat_bounds,
                      flat_rows, predict_faults)
from .search import Search, settle
from .steps import Choice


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
    # the Miller capacitance as fractions of the load
    miller: tuple
    noise_nv: float
    noise_allowance: float
    input_cap_pf: float
    path: str = ""


MARGIN_ROWS = ("dc_gain", "ugbw", "phase_margin", "cmfb_phase_margin", "cm_error", "cm_error_mismatch", "supply_current",
               "output_offset_mismatch", "startup_trip", "startup_trip_mismatch", "saturation")
GROUP_KEYS = {"l", "gm_id"}
CHOSEN = ("bias", "input", "load", "second", "cm_pair", "start")
# groups whose gm/ID the search chooses over the range that the tables allow, so the targets give only their length
SEARCHED_GROUPS = ("input", "second")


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

    known = {"kit", "cell", "load_pf", "ibias_ua", "vcm", "finger_um", "input_cap_pf", "margins", "groups", "ratios",
             "passives", "objective"}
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
        if group in SEARCHED_GROUPS:
            if not isinstance(entry, dict) or set(entry) != {"l"}:
                fail(f"groups.{group} must give exactly l; the search chooses its gm/ID")
            chosen[group] = {"l": number(f"groups.{group}.l", entry["l"], 0.1, 10)}
            continue
        if not isinstance(entry, dict) or set(entry) != GROUP_KEYS:
            fail(f"groups.{group} must give exactly l and gm_id")
        chosen[group] = {"l": number(f"groups.{group}.l", entry["l"], 0.1, 10),
                         "gm_id": number(f"groups.{group}.gm_id", entry["gm_id"], 3, 30)}
    ratios = section("ratios", ("cm", "trip"))
    passives = section("passives", ("zeta", "kappa", "bypass", "miller"))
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

    low, high = span("miller", 0.01, 10, "fraction of the load")
    return Targets(kit, number("load_pf", table["load_pf"], 0.01, 100), number("ibias_ua", table["ibias_ua"], 0.1, 999),
                   0.5, number("finger_um", table["finger_um"], 0.1, 100),
                   {**RULE_MARGINS, **{key: float(margins[key]) for key in MARGIN_ROWS}}, number("margins.sigmas", margins["sigmas"], 0, 10),
                   chosen, whole("ratios.cm", ratios["cm"], 1, 4), whole("ratios.trip", ratios["trip"], 2, 8),
                   number("passives.zeta", passives["zeta"], 0.5, 10),
                   span("kappa", 1, 100, "multiple of the output resistance"),
                   span("bypass", 0.1, 50, "multiple of the sense device's gate capacitance"), (low, high),
                   number("objective.noise_nv", objective["noise_nv"], 0, 1000),
                   number("objective.noise_allowance", objective["noise_allowance"], 0, 10),
                   number("input_cap_pf", table["input_cap_pf"], 0.001, 10), str(path))


def limits(kit, root, targets):
    """Bounds of every predicted row, from the copied limits file, the project's own configuration and the targets'
    input capacitance."""
    found = {}
    rows = list(model.limits(kit, root).get("spec", []))
    own = Path(root, "signoff", f"ota_{kit}.toml")
    # the project's own rows (output offset, start-up trip) are sized against too, so a missing file is an error
    rows += design.read_toml(own, "no sign-off configuration, whose own rows the sizing covers").get("spec", [])
    for row in rows:
        if row.get("name") in ROWS and not row.get("stretch"):
            found[row["name"]] = (row.get("min"), row.get("max"))
    found.update(DESIGN_RULES)
    found["input_capacitance"] = (None, targets.input_cap_pf * 1e3)
    for name in SEARCHED:
        if name not in found:
            raise SculpinError(f"{tables.limits_path(kit, root)}: no row {name}")
    return found



def size(kit, root, out=sys.stderr, targets_file=None):
    """Size fdota for one kit from its tables and targets; returns the design and its predictions."""
    kits.kit(kit)
    path = Path(targets_file or targets_path(root, kit))
    targets = load_targets(path, kit)
    # the design file names its targets file from the project's root where it lies inside it
    shown = path.resolve().relative_to(Path(root).resolve()) if path.resolve().is_relative_to(Path(root).resolve()) else path
    targets = dataclasses.replace(targets, path=str(shown))
    bounds = limits(kit, root, targets)
    combinations = model.combinations(kit, root)
    stretch = model.corner_combinations(kit, root)
    m = model.Model(kit, root, targets.vcm_fraction, targets.load_pf * 1e-12, targets.ibias_ua * 1e-6)
    search = Search(m, targets, bounds, combinations, out)
    supply, choice, sized, rows = settle(search)
    noise = max(model.figures(m, sized, c, None)[0]["noise_nv"] for c in stretch)
    record = {"least_supply_ua": supply, "least_supply_noise_nv": noise, "aim_nv": targets.noise_nv,
              "chosen": "least supply"}
    if noise > targets.noise_nv:
        gm_id, found = search.quiet(choice, stretch, targets.noise_nv)
        record["input_gm_id"] = math.nan if gm_id is None else gm_id
        if gm_id is None:
            record["least_noise_nv"] = found
        else:
            # the whole search again with the quiet pair's gm/ID held
            quiet = Search(m, targets, bounds, combinations, out, search.flat)
            quiet.watch = {name: list(where) for name, where in search.watch.items()}
            quiet.pinned = {"input_gm_id": gm_id}
            try:
                quiet_supply, quiet_choice, quiet_sized, quiet_rows = settle(quiet, choice.lengths)
            except Unreachable as error:
                record["quiet"] = f"not reached: {error}"
                quiet_supply = None
            else:
                record["quiet_noise_nv"] = max(model.figures(m, quiet_sized, c, None)[0]["noise_nv"] for c in stretch)
                if quiet_supply <= supply * (1 + targets.noise_allowance):
                    supply, choice, sized, rows = quiet_supply, quiet_choice, quiet_sized, quiet_rows
                    record["chosen"] = "quiet"
            search.evaluations += quiet.evaluations
            record["quiet_supply_ua"] = math.nan if quiet_supply is None else quiet_supply
            record["allowed_supply_ua"] = record["least_supply_ua"] * (1 + targets.noise_allowance)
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
