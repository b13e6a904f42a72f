"""Closed-form design steps of fdota: fingers, capacitors and resistors from gm/ID, currents and the passive tables."""

import dataclasses
import functools
import math

from . import circuit, design, lookup, model

CAP_GRID_UM = 0.1
RES_GRID_UM = 0.1
NULLING_WIDTH = {"sky130": 5.73}
SENSE_WIDTH = {"sky130": 0.35}


def unit_current(targets, sizes):
    """Current of one finger of a mirror of the bias diode."""
    return targets.ibias_ua * 1e-6 / sizes["bias"]["nf"]


def fingers_for(m, targets, polarity, group, amps, vds=0.9, vsb=0.0, length=None, gm_id=None):
    """Fingers that carry amps at the group's gm/ID and length, at tt and 27 C."""
    chosen = targets.groups[group]
    length = chosen["l"] if length is None else length
    gm_id = chosen["gm_id"] if gm_id is None else gm_id
    return max(1, round(amps / (_density(m, polarity, length, gm_id, vds, vsb) * targets.finger_um)))


@functools.lru_cache(maxsize=1024)
def _density_cached(m, polarity, length, gm_id, vds, vsb):
    device = m.device(polarity, "tt", 27)
    try:
        vgs = device.table.vgs_for(gm_id, length, vds, vsb)
    except lookup.OffGrid as error:
        raise model.Infeasible(str(error)) from None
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
    # gm/ID of the input pair, sense resistance and bypass capacitance as multiples, gm/ID of the second stage
    input_gm_id: float = 0.0
    kappa: float = 0.0
    bypass: float = 0.0
    second_gm_id: float = 0.0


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
    input_gm_id = choice.input_gm_id
    sizes["input"]["nf"] = 2 * max(1, round(fingers_for(m, targets, "n", "input", tail / 2, vds=0.5, vsb=0.2,
                                                        length=lengths["input"], gm_id=input_gm_id) / 2))
    sizes["load"]["nf"] = fingers_for(m, targets, "p", "load", tail / 2, vds=0.8, length=lengths["load"])

    # second stage and sinks
    sizes["sink"]["nf"] = choice.sink
    sizes["second"]["nf"] = fingers_for(m, targets, "p", "second", choice.sink * unit, vds=0.9, length=lengths["second"],
                                        gm_id=choice.second_gm_id)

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

