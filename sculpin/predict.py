"""Prediction of every row at every combination, the judgement of a design, and the written sizing result."""

import dataclasses
import hashlib
import json
import math
import tomllib
from pathlib import Path

from . import SculpinError, circuit, design, model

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
    "input_capacitance": ("cin_ff", "max"),
}
# rows over mismatch, which the sign-off samples at the typical corner only
MISMATCH = ("cm_error_mismatch", "output_offset_mismatch", "startup_trip_mismatch")
TYPICAL = "tt"

# design rules of the sizing code, not rows of the specification: the nulling zero above the crossing, and
# every device that must be saturated saturated; the input capacitance takes its bound from the targets
DESIGN_RULES = {"nulling_zero": (1.0, None), "saturation": (0.0, None)}
# the nulling-zero and input-capacitance rules have no margin of the targets; every other row has one there
RULE_MARGINS = {"nulling_zero": 0.0, "input_capacitance": 0.0}
# rows the search sizes against; the rest are checked on the final design
SEARCHED = ("ugbw", "phase_margin", "cmfb_phase_margin", "nulling_zero", "dc_gain", "supply_current", "saturation",
            "input_capacitance")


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
            "cmfb_phase_margin": ("cm",), "supply_current": (), "saturation": (), "input_capacitance": ()}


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
    "ugbw": "the tail fingers (at most 400), the input pair's gm/ID and the Miller capacitor",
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
    "input_capacitance": "the input pair's gate area against the targets' input_cap_pf",
}


class Unreachable(SculpinError):
    """No candidate of the search meets one or more rows with the targets' margin."""

    def __init__(self, missed, reason="", final=False, limits=None):
        self.missed = missed
        # no longer group can help: every length was tried
        self.final = final
        limits = limits or {}
        words = [f"{name} (best {value:.4g} at {where.name} against {aim:.4g}; limited by "
                 f"{limits.get(name, LIMITED_BY[name])})" for name, (value, where, aim) in missed.items()]
        if reason:
            words.append(reason)
        super().__init__("no candidate meets " + "; ".join(words) if missed else reason)


def aim_of(bounds, targets, name):
    """The bound of a row moved inward by the targets' margin."""
    low, high = bounds[name]
    return low + targets.margins[name] if low is not None else high - targets.margins[name]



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
           "offset_sigma_mv", "trip_mv", "trip_sigma_mv", "saturation_mv", "cin_ff", "fom")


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
