"""Predicted figures of a sized fdota from the gm/ID and passive tables, at one combination of corner, supply and temperature."""

import bisect
import dataclasses
import math
import tomllib

import numpy as np
from scipy.optimize import brentq

from . import SculpinError, circuit, kits, lookup, passive, tables

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
# half the frequency grid of the ac and cmfb benches
FREQUENCIES = np.logspace(0, 10, 201)
NOISE_HZ = 1e5
# the benches' surroundings
INDUCTOR_H = 1e9
FEEDBACK_OHM = 1e6
STEP_A = 1e-6


class Infeasible(SculpinError):
    """A device of the candidate cannot hold its current inside the table, or a loop has no crossing."""


@dataclasses.dataclass(frozen=True)
class Combination:
    corner: str
    process: str
    vdd: float
    temp: int
    res: str = "typ"
    cap: str = "typ"

    @property
    def name(self):
        return f"{self.corner}, {self.temp:g} C, {self.vdd:g} V"


def limits(kit, root):
    path = tables.limits_path(kit, root)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SculpinError(f"{path}: no limits file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SculpinError(f"{path}: {error}") from None


def combinations(kit, root):
    """Every corner of the limits file at every supply and temperature of its binding rows."""
    table = limits(kit, root)
    binding = [row for row in table.get("spec", []) if not row.get("stretch") and row.get("cell") == "fdota"]
    temps = sorted({float(t) for row in binding for t in _listed(row.get("at", {}).get("temp"))})
    supplies = sorted({float(v) for row in binding for v in _listed(row.get("at", {}).get("vdd"))})
    if not table.get("corner") or not temps or not supplies:
        raise SculpinError(f"{tables.limits_path(kit, root)}: no corners, supplies or temperatures of the binding rows")
    found = []
    for corner in table["corner"]:
        try:
            name, process = corner["name"], corner["process"]
        except KeyError as error:
            raise SculpinError(f"{tables.limits_path(kit, root)}: a [[corner]] has no {error}") from None
        for temp in temps:
            if temp not in tables.TEMPS:
                raise SculpinError(f"the limits file signs off {temp:g} C, which the tables do not hold")
            for vdd in supplies:
                found.append(Combination(name, process, vdd, int(temp), corner.get("res", "typ"), corner.get("cap", "typ")))
    return found


def corner_combinations(kit, root):
    """Each corner of the limits file at its own supply and temperature, where the stretch rows are judged."""
    return [Combination(c["name"], c["process"], float(c["vdd"]), int(c["temp"]), c.get("res", "typ"), c.get("cap", "typ"))
            for c in limits(kit, root).get("corner", [])]


def _listed(value):
    if value is None:
        return []
    return value if isinstance(value, list) else [value]


def _weights(axis, x, label):
    """Three grid points around x (two on a shorter axis) and their Lagrange weights."""
    if not axis[0] - lookup.EDGE <= x <= axis[-1] + lookup.EDGE:
        raise Infeasible(f"{label} = {x:.4g} lies outside the table's {axis[0]:g} to {axis[-1]:g}")
    x = min(max(x, axis[0]), axis[-1])
    if len(axis) == 2:
        a, b = axis
        return slice(0, 2), np.array(((b - x) / (b - a), (x - a) / (b - a)))
    k = min(max(bisect.bisect_left(axis, x) - 1, 0), len(axis) - 3)
    a, b, c = axis[k], axis[k + 1], axis[k + 2]
    return slice(k, k + 3), np.array(((x - b) * (x - c) / ((a - b) * (a - c)), (x - a) * (x - c) / ((b - a) * (b - c)),
                                      (x - a) * (x - b) / ((c - a) * (c - b))))


class Device:
    """One transistor table (device, process corner, temperature) read at grid lengths, in whole-device units."""

    def __init__(self, table):
        self.table = table
        self.length_index = {round(float(length), 6): k for k, length in enumerate(table.lengths)}
        self.axes = {name: [float(x) for x in getattr(table, name)] for name in ("vsb", "vgs", "vds", "noise_vds")}
        self._columns = {}
        self._scales = {}
        self._shifts = {}
        self._near = {name: {} for name in self.axes}

    def _weights(self, axis, x, label):
        # the search asks for the same biases many times over, so the weights are kept
        known = self._near[axis]
        if x not in known:
            known[x] = _weights(self.axes[axis], x, label)
        return known[x]

    def _column(self, name, k):
        """One quantity at the length of index k, in the asinh scale of the whole table where it spans decades; the
        scale is taken over every length, and only the lengths in use are transformed."""
        if (name, k) not in self._columns:
            values = self.table.arrays[name]
            if name in lookup.SPANNING:
                if name not in self._scales:
                    self._scales[name] = max(float(np.max(np.abs(values))), 1e-300) * 1e-12
                scale = self._scales[name]
                self._columns[name, k] = (np.arcsinh(values[k] / scale), scale)
            else:
                self._columns[name, k] = (values[k], None)
        return self._columns[name, k]

    def _length(self, length):
        k = self.length_index.get(round(float(length), 6))
        if k is None:
            raise SculpinError(f"L = {length:g} um is no grid length of the tables "
                               f"({', '.join(f'{x:g}' for x in self.table.lengths)})")
        return k

    def shift(self, length, width):
        """sculpin.lookup's threshold shift of a device of total width W (um), kept for each grid length and width."""
        key = (self._length(length), width)
        if key not in self._shifts:
            self._shifts[key] = self.table.shift(length, width)
        return self._shifts[key]

    def _gate(self, vgs, shift):
        # a shifted gate a few mV past the grid's edge is read at the edge, and a gate past it is refused
        low, high = self.axes["vgs"][0], self.axes["vgs"][-1]
        return min(max(vgs - shift, low), high) if low <= vgs <= high else vgs

    def value(self, name, length, vgs, vds, vsb=0.0, width=None):
        """A table quantity per um at one bias, interpolated as sculpin.lookup does, of a device of total width W
        (um) where given."""
        values, scale = self._column(name, self._length(length))
        shift = self.shift(length, width)
        axis = "noise_vds" if name in lookup.NOISE else "vds"
        bodies, wb = self._weights("vsb", vsb, "vsb")
        gates, wg = self._weights("vgs", self._gate(vgs, shift), "vgs")
        near, wd = self._weights(axis, vds, "vds")
        result = float(wb @ ((values[bodies, gates, near] @ wd) @ wg))
        if name == "vth":
            return result + shift
        return scale * math.sinh(result) if scale else result

    def _stack(self, names, k):
        """The columns of names at one length side by side on a last axis, with their scales, for one lookup of
        them all."""
        if (names, k) not in self._columns:
            columns = [self._column(name, k) for name in names]
            scales = np.array([scale or 0.0 for _, scale in columns])
            self._columns[names, k] = (np.stack([values for values, _ in columns], axis=-1), scales, scales > 0)
        return self._columns[names, k]

    def values(self, names, length, vgs, vds, vsb=0.0, width=None):
        names = tuple(names)
        axes = {"noise_vds" if name in lookup.NOISE else "vds" for name in names}
        if len(axes) != 1 or "vth" in names:
            return {name: self.value(name, length, vgs, vds, vsb, width) for name in names}
        stacked, scales, spanning = self._stack(names, self._length(length))
        bodies, wb = self._weights("vsb", vsb, "vsb")
        gates, wg = self._weights("vgs", self._gate(vgs, self.shift(length, width)), "vgs")
        near, wd = self._weights(axes.pop(), vds, "vds")
        block = stacked[bodies, gates, near]
        result = np.einsum("i,j,k,ijkn->n", wb, wg, wd, block)
        result = np.where(spanning, scales * np.sinh(result), result)
        return dict(zip(names, result.tolist()))

    def gate_for(self, current_w, length, vds, vsb=0.0, width=None):
        """The gate voltage at which one um carries current_w, in saturation or triode; a device of total width W
        (um) needs shift(L, W) more than the table's."""
        values, scale = self._column("id_w", self._length(length))
        bodies, wb = self._weights("vsb", vsb, "vsb")
        near, wd = self._weights("vds", vds, "vds")
        # searched in the table's asinh scale, which keeps the order, so only two points are transformed back
        column = np.einsum("i,k,ijk->j", wb, wd, values[bodies, :, near])
        target = math.asinh(current_w / scale)
        if not column[0] < target < column[-1]:
            raise Infeasible(f"{current_w:.3g} A/um lies outside the table's {scale * math.sinh(column[0]):.3g} to "
                             f"{scale * math.sinh(column[-1]):.3g} A/um at L = {length:g} um, vds = {vds:.3f} V")
        j = int(np.searchsorted(column, target))
        below, above = scale * math.sinh(column[j - 1]), scale * math.sinh(column[j])
        low, high = self.table.vgs[j - 1], self.table.vgs[j]
        guess = low + (high - low) * math.log(current_w / below) / math.log(above / below)
        # one secant step on the quadratic interpolation, which the other quantities use
        found = self.value("id_w", length, guess, vds, vsb)
        step = (high - low) * math.log(current_w / found) / math.log(above / below)
        return float(min(max(guess + step, self.table.vgs[0]), self.table.vgs[-1])) + self.shift(length, width)


@dataclasses.dataclass
class Point:
    """Bias of one transistor; voltages are magnitudes, source to gate and drain for a PMOS."""
    name: str
    group: str
    polarity: str
    vgs: float
    vds: float
    vsb: float
    current: float
    small: dict = dataclasses.field(default_factory=dict)
    noise: object = None

    @property
    def gm_id(self):
        return self.small["gm"] / self.current if self.current > 0 else 0.0

    @property
    def saturation(self):
        """Drain voltage above the saturation voltage, taken as 2 ID/gm (at least 4 kT/q)."""
        return self.vds - max(2 / max(self.gm_id, 1e-9), 0.1)


class Model:
    """Tables of one kit, the sized cell and the surroundings of the benches."""

    def __init__(self, kit, root, vcm_fraction=0.5, load_f=2e-12, ibias=10e-6, card=True):
        self.kit = kits.kit(kit).name
        # the resistors' bodies at the card's temperature coefficients, as in silicon, or flat, as ngspice runs them
        self.card = card
        self._resistances = {}
        self.root = root
        self.vcm_fraction = vcm_fraction
        self.load_f = load_f
        self.ibias = ibias
        self.models = {value: key for key, value in tables.devices(kit).items()}
        self.passive = passive.load(lookup.folder(kit, root) / "passive.json")
        self._devices = {}
        self.points = {}

    def device(self, polarity, process, temp):
        key = (polarity, process, temp)
        if key not in self._devices:
            self._devices[key] = Device(lookup.table(self.kit, self.models[polarity], process, temp, self.root))
        return self._devices[key]

    def resistance(self, combination, w_um, l_um):
        key = (combination.res, combination.temp, w_um, l_um)
        if key not in self._resistances:
            self._resistances[key] = passive.resistance(self.passive, combination.res, combination.temp, w_um, l_um,
                                                        card=self.card)
        return self._resistances[key]

    def capacitance(self, combination, w_um, l_um):
        return passive.capacitance(self.passive, combination.cap, combination.temp, w_um, l_um)

    def parasitic(self, combination, w_um, l_um):
        return passive.parasitic(self.passive, combination.res, combination.temp, w_um, l_um)


def _width(size):
    return size["w"] * size["nf"]


def operating_point(model, design, combination, vout=None):
    key = (repr(sorted((group, tuple(sorted(size.items()))) for group, size in design.mos.items())), combination, vout)
    if key not in model.points:
        model.points[key] = _operating_point(model, design, combination, vout)
    return model.points[key]


def _noise(device, size, vgs, vds, vsb):
    """Drain current noise density of a device at a frequency, looked up only when noise is predicted."""
    def density(frequency):
        width = _width(size)
        found = device.values(("sth_w", "sfl_w", "ef"), size["l"], vgs, min(vds, device.axes["noise_vds"][-1]), vsb, width)
        return (found["sth_w"] + found["sfl_w"] / frequency ** found["ef"]) * width
    return density


def _operating_point(model, design, combination, vout=None):
    """Node voltages and device biases of the balanced cell, every current a ratio of ibias.

    The currents follow the mirrors, and each node is where its device carries its branch current.
    The CM loop makes the first-stage loads carry half the tail, so the diode M10 sets the current of
    M8, and the error amplifier settles its input where M8 and M9 share the CM tail that way.
    """
    n = model.device("n", combination.process, combination.temp)
    p = model.device("p", combination.process, combination.temp)
    mos = design.mos
    vdd = combination.vdd
    vcm = model.vcm_fraction * vdd
    ibias = model.ibias

    def current(device, group, vgs, vds, vsb=0.0):
        width = _width(mos[group])
        return device.value("id_w", mos[group]["l"], vgs, vds, vsb, width) * width

    def gate(device, group, amps, vds, vsb=0.0):
        width = _width(mos[group])
        return device.gate_for(amps / width, mos[group]["l"], vds, vsb, width)

    def diode(device, group, amps, vgs=0.6):
        # a diode's drain follows its gate; its current moves little with the drain, so this settles fast
        for _ in range(6):
            last, vgs = vgs, gate(device, group, amps, vgs)
            if abs(vgs - last) < 1e-6:
                break
        return vgs

    vbias = diode(n, "bias", ibias)
    out = vcm if vout is None else vout
    for _ in range(2):
        sink = current(n, "sink", vbias, out)
        vsg6 = gate(p, "second", sink, vdd - out)
        d1 = vdd - vsg6
        tail_node = out - 0.6
        for _ in range(4):
            if tail_node <= 0:
                raise Infeasible(f"the input tail has {tail_node * 1e3:.0f} mV across it")
            tail = current(n, "tail", vbias, tail_node)
            vgs1 = gate(n, "input", tail / 2, d1 - tail_node, tail_node)
            tail_node = out - vgs1
        vsg3 = gate(p, "load", tail / 2, vdd - d1)
        cmc = vdd - vsg3
        i8 = current(p, "cm_load", vsg3, vsg3)
        ctail = vcm - 0.6
        vsg11 = vsg3
        for _ in range(5):
            if ctail <= 0:
                raise Infeasible(f"the CM tail has {ctail * 1e3:.0f} mV across it")
            cm_tail = current(n, "cm_tail", vbias, ctail)
            i9 = cm_tail - i8
            if i9 <= 0:
                raise Infeasible("the loads' mirror takes the whole CM tail into M8")
            vsg11 = diode(p, "cm_load", i9, vsg11)
            cmr = vdd - vsg11
            vgs9 = gate(n, "cm_pair", i9, cmr - ctail, ctail)
            ctail = vcm - vgs9
        vgs8 = gate(n, "cm_pair", i8, cmc - ctail, ctail)
        cms = ctail + vgs8
        if vout is not None:
            break
        out = cms

    # start-up detector: M15 copies M10 into the diode M16, M12 copies M11 into su against M14
    sm = 0.6
    for _ in range(4):
        i15 = current(p, "start_mirror", vsg3, vdd - sm)
        sm = diode(n, "start_diode", i15, sm)
    i12 = current(p, "start_sense", vsg11, vdd - 0.05)
    capacity = current(n, "start_sink", sm, vdd / 4)
    if capacity <= i12:
        raise Infeasible("the start-up detector fires at the balanced point (M14 cannot sink M12)")
    su = brentq(lambda v: current(n, "start_sink", sm, v) - i12, 1e-6, vdd / 4, xtol=1e-7)
    i12 = current(p, "start_sense", vsg11, vdd - su)

    nodes = {"vdd": vdd, "vss": 0.0, "vcm": vcm, "ibias": vbias, "tail": tail_node, "d1": d1, "d2": d1, "za": d1,
             "zb": d1, "outp": out, "outn": out, "inp": out, "inn": out, "cmc": cmc, "cmr": cmr, "ctail": ctail,
             "cms": cms, "sm": sm, "su": su}
    points = {}
    for name, group, polarity, drain, gate_net, source in circuit.TRANSISTORS:
        if polarity == "n":
            vgs, vds, vsb = nodes[gate_net] - nodes[source], nodes[drain] - nodes[source], nodes[source]
        else:
            vgs, vds, vsb = nodes[source] - nodes[gate_net], nodes[source] - nodes[drain], vdd - nodes[source]
        device = n if polarity == "n" else p
        size = mos[group]
        if vds < 0:
            raise Infeasible(f"{name} has {vds * 1e3:.0f} mV across it")
        names = ("gm_w", "gds_w", "gmb_w", *CHARGES, "id_w")
        width = _width(size)
        small = {key[:-2]: value * width for key, value in device.values(names, size["l"], vgs, vds, vsb, width).items()}
        points[name] = Point(name, group, polarity, vgs, vds, vsb, small["id"], small, _noise(device, size, vgs, vds, vsb))
    supply = ibias + 2 * points["M3"].current + points["M10"].current + points["M11"].current \
        + points["M6A"].current + points["M6B"].current + points["M12"].current + points["M15"].current
    return nodes, points, supply


# charge derivatives of the tables among gate, drain and source
CHARGES = ("cgg_w", "cgs_w", "cgd_w", "cdg_w", "cdd_w", "cds_w", "csg_w", "csd_w", "css_w")


class Network:
    """Small-signal nodal equations of the cell in one bench's surroundings."""

    def __init__(self, model, design, combination, points):
        self.nets = [net for net in circuit.nets() if net not in ("vdd", "vss")]
        self.index = {net: k for k, net in enumerate(self.nets)}
        size = len(self.nets)
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))
        self.noise = []
        kelvin = combination.temp + KELVIN
        for name, group, polarity, drain, gate, source in circuit.TRANSISTORS:
            s = points[name].small
            self._transconductance(drain, source, gate, source, s["gm"])
            self._transconductance(drain, source, source, None, -s["gmb"])
            self._admittance(self.g, drain, source, s["gds"])
            self._charges(gate, drain, source, s)
            self.noise.append((name, drain, source, points[name].noise))
        for name, group, first, second in circuit.RESISTORS:
            size = design.res[group]
            ohms = model.resistance(combination, size["w"], size["l"])
            self._admittance(self.g, first, second, 1 / ohms)
            # the model file splits the capacitance to the body equally between the two ends
            body = model.parasitic(combination, size["w"], size["l"]) / 2
            self._admittance(self.c, first, None, body)
            self._admittance(self.c, second, None, body)
            self.noise.append((name, first, second, lambda frequency, ohms=ohms: 4 * BOLTZMANN * kelvin / ohms))
        for name, group, top, bottom in circuit.CAPACITORS:
            size = design.cap[group]
            self._admittance(self.c, top, bottom, model.capacitance(combination, size["w"], size["l"]))
        for net in ("outp", "outn"):
            self._admittance(self.c, net, None, model.load_f)

    def _admittance(self, matrix, a, b, value):
        for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if x in self.index and y in self.index:
                matrix[self.index[x], self.index[y]] += sign * value

    def _charges(self, gate, drain, source, small):
        """The charge derivatives among gate, drain and source with the body at a rail; cij of the tables is
        -dQi/dVj, so it enters row i and column j with a minus sign."""
        terminals = {"g": gate, "d": drain, "s": source}
        for row, net in terminals.items():
            if net not in self.index:
                continue
            for column, other in terminals.items():
                if other not in self.index:
                    continue
                value = small[f"c{row}{column}"]
                self.c[self.index[net], self.index[other]] += value if row == column else -value

    def _transconductance(self, out_from, out_to, control_plus, control_minus, value):
        # current value*(v(control_plus)-v(control_minus)) flows from out_from through the device to out_to
        for out, sign in ((out_from, 1), (out_to, -1)):
            for control, factor in ((control_plus, 1), (control_minus, -1)):
                if out in self.index and control in self.index:
                    self.g[self.index[out], self.index[control]] += sign * factor * value

    def solve(self, frequencies, driven, extra=(), injected=None):
        """Node voltages at each frequency with the driven nets held; extra adds (a, b, admittance(s))."""
        s = 2j * math.pi * np.asarray(frequencies, dtype=float)
        y = self.g[None] + s[:, None, None] * self.c[None]
        y = y.astype(complex)
        for a, b, admittance in extra:
            values = admittance(s)
            for x, z, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if x in self.index and z in self.index:
                    y[:, self.index[x], self.index[z]] += sign * values
        held = [self.index[net] for net in driven]
        free = [k for k in range(len(self.nets)) if k not in held]
        values = np.array([driven[net] for net in driven], dtype=complex)
        right = -y[:, free][:, :, held] @ values
        if injected is not None:
            right = right + np.array([injected.get(self.nets[k], 0.0) for k in free])[None]
        found = np.linalg.solve(y[:, free][:, :, free], right[..., None])[..., 0]
        voltages = np.zeros((len(s), len(self.nets)), dtype=complex)
        voltages[:, free] = found
        voltages[:, held] = values
        return voltages

    def sensitivity(self, frequency, driven, extra, plus, minus):
        """v(plus) - v(minus) per unit current injected into each net, by one solve of the adjoint network."""
        s = 2j * math.pi * frequency
        y = (self.g + s * self.c).astype(complex)
        for a, b, admittance in extra:
            value = admittance(np.array([s]))[0]
            for x, z, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if x in self.index and z in self.index:
                    y[self.index[x], self.index[z]] += sign * value
        free = [k for k in range(len(self.nets)) if self.nets[k] not in driven]
        probe = np.array([(self.nets[k] == plus) - (self.nets[k] == minus) for k in free], dtype=complex)
        found = np.linalg.solve(y[np.ix_(free, free)].T, probe)
        weights = {net: 0.0 for net in self.nets}
        weights.update({self.nets[k]: value for k, value in zip(free, found)})
        return weights

    def v(self, voltages, net):
        return voltages[:, self.index[net]]


def _inductors():
    return (("outn", "inp", lambda s: 1 / (s * INDUCTOR_H)), ("outp", "inn", lambda s: 1 / (s * INDUCTOR_H)))


def _feedback():
    return (("outn", "inp", lambda s: np.full(s.shape, 1 / FEEDBACK_OHM)),
            ("outp", "inn", lambda s: np.full(s.shape, 1 / FEEDBACK_OHM)))


def crossing(frequencies, response):
    """Unity crossing (falling) and phase margin as the ac and cmfb benches measure them."""
    magnitude = 20 * np.log10(np.abs(response))
    phase = np.degrees(np.unwrap(np.angle(response)))
    below = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if below.size == 0:
        raise Infeasible("the loop gain does not fall through unity between 1 Hz and 10 GHz")
    k = int(below[0])
    fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    log_f = math.log10(frequencies[k]) + fraction * (math.log10(frequencies[k + 1]) - math.log10(frequencies[k]))
    phase_u = phase[k] + fraction * (phase[k + 1] - phase[k])
    lag = -phase_u - 360 * math.floor(-phase_u / 360)
    return 10 ** log_f, 180 - lag


# the crossing is bracketed on every COARSE-th point of the grid first, and read on the points inside the bracket
COARSE = 4


def loop_crossing(network, driven, response):
    """crossing() of a response on the benches' grid, solved at the points that bracket it; also the value at 1 Hz.

    A dip through unity and back between two coarse points would be missed, which no response of the cell shows.
    """
    coarse = FREQUENCIES[::COARSE]
    found = response(network.solve(coarse, driven, _inductors()))
    magnitude = np.abs(found)
    below = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if below.size == 0:
        raise Infeasible("the loop gain does not fall through unity between 1 Hz and 10 GHz")
    k = int(below[0]) * COARSE
    fine = FREQUENCIES[k:k + COARSE + 1]
    return crossing(fine, response(network.solve(fine, driven, _inductors()))), found[0]


# the parts of a prediction: the differential loop, the CM loop, and the dc bench with the operating point's figures
PARTS = ("ac", "cm", "dc")


def figures(model, design, combination, sigma=None, noise=True, parts=PARTS):
    """Every predicted figure of one combination, or those of the named parts; sigma(point) gives (sigma_vth,
    sigma_beta) for mismatch."""
    nodes, points, supply = operating_point(model, design, combination)
    # the operating point alone judges the current, the saturation and the input capacitance
    network = Network(model, design, combination, points) if parts or noise else None
    result = {"idd_ua": supply * 1e6}
    result["saturation_mv"], result["saturation_device"] = min(
        (point.saturation * 1e3, name) for name, point in points.items() if name in SATURATED)
    # gate capacitance of each input, which loads the TIA's input node
    result["cin_ff"] = points["M1"].small["cgg"] * 1e15
    held = {"inp": 0.5, "inn": -0.5, "vcm": 0.0}
    if "ac" in parts:
        _differential(result, model, design, combination, network, points, held)
    if "cm" in parts:
        _common_mode(result, network)
    if noise:
        result["noise_nv"] = input_noise(network, held) * 1e9
    if "dc" in parts:
        _direct(result, network, nodes, points, sigma)
    return result, nodes, points


def _differential(result, model, design, combination, network, points, held):
    differential = lambda voltages: network.v(voltages, "outp") - network.v(voltages, "outn")
    (ugbw, pm), at_dc = loop_crossing(network, held, differential)
    result["gain_db"] = float(20 * math.log10(abs(at_dc)))
    result["ugbw_mhz"], result["pm_deg"] = ugbw / 1e6, pm

    gm6 = points["M6A"].small["gm"]
    nulling = model.resistance(combination, design.res["nulling"]["w"], design.res["nulling"]["l"])
    miller = model.capacitance(combination, design.cap["miller"]["w"], design.cap["miller"]["l"])
    # the nulling zero 1/(Cc (Rz - 1/gm6)) must stay above the crossing, or Rz decouples the Miller capacitor
    above = nulling * gm6 - 1
    result["zero_ratio"] = gm6 / (2 * math.pi * miller * above) / ugbw if above > 0 else math.inf


def _common_mode(result, network):
    def loop(voltages):
        h = (network.v(voltages, "outp") + network.v(voltages, "outn")) / 2
        return h / (1 - h)
    (_, result["cmfb_pm_deg"]), _ = loop_crossing(network, {"inp": 0.0, "inn": 0.0, "vcm": 1.0}, loop)


def _direct(result, network, nodes, points, sigma):
    # dc bench: TIA connection, then 1 uA into each output
    dc = network.solve([0.0], {"vcm": 0.0}, _feedback(), injected={"outp": STEP_A, "outn": STEP_A})
    step = float(((network.v(dc, "outp") + network.v(dc, "outn")) / 2)[0].real)
    result["cm_error_mv"] = (nodes["cms"] - nodes["vcm"] + step) * 1e3
    result["cm_error_abs_mv"] = abs(result["cm_error_mv"])
    if sigma is not None:
        cm, offset = mismatch(network, points, sigma)
        result["cm_sigma_mv"], result["offset_sigma_mv"] = cm * 1e3, offset * 1e3
    for name, point in points.items():
        result[f"gm_{name}_us"] = point.small["gm"] * 1e6


# devices that must be saturated; the diodes are, the detector sink and pull-downs are not
SATURATED = ("M5", "M1", "M2", "M3", "M4", "M6A", "M6B", "M7A", "M7B", "M5C", "M8", "M9", "M15", "M12")


def input_noise(network, held, frequency=NOISE_HZ):
    """Input-referred differential noise density (V/rtHz) in the ac bench's surroundings."""
    voltages = network.solve([frequency], held, _inductors())
    gain = abs((network.v(voltages, "outp") - network.v(voltages, "outn"))[0])
    # a noise current from a to b reaches the differential output with the adjoint weights of both nets
    weights = network.sensitivity(frequency, {net: 0.0 for net in held}, _inductors(), "outp", "outn")
    total = 0.0
    for name, a, b, density in network.noise:
        transfer = weights.get(b, 0.0) - weights.get(a, 0.0)
        total += abs(transfer) ** 2 * density(frequency)
    return math.sqrt(total) / gain


def mismatch(network, points, sigma):
    """Standard deviation of the output CM error and of the differential offset in the dc bench's surroundings."""
    cm = offset = 0.0
    for name, point in points.items():
        drain, source = _terminals(name)
        out = network.solve([0.0], {"vcm": 0.0}, _feedback(), injected={drain: -1.0, source: 1.0})
        to_cm = float(((network.v(out, "outp") + network.v(out, "outn")) / 2)[0].real)
        to_offset = float((network.v(out, "outp") - network.v(out, "outn"))[0].real)
        vth, beta = sigma(point)
        amps = math.hypot(point.small["gm"] * vth, point.current * beta)
        cm += (to_cm * amps) ** 2
        offset += (to_offset * amps) ** 2
    return math.sqrt(cm), math.sqrt(offset)


def _terminals(name):
    for device, group, polarity, drain, gate, source in circuit.TRANSISTORS:
        if device == name:
            return drain, source
    raise SculpinError(f"no transistor {name}")


def trip(model, design, combination, sigma=None):
    """Drop of the sense node below vcm at which the start-up detector fires, as the startup bench reads it.

    The inputs sit at vss, so only the CM error amplifier runs. The detector fires where M12, a copy
    of M11, carries what M14, a copy of M16 fed by M15 from M10, can sink with su at a quarter of the
    supply. Returns (drop in V, its standard deviation over mismatch or None).
    """
    n = model.device("n", combination.process, combination.temp)
    p = model.device("p", combination.process, combination.temp)
    mos = design.mos
    vdd = combination.vdd
    vcm = model.vcm_fraction * vdd
    su = vdd / 4

    def current(device, group, vgs, vds, vsb=0.0):
        width = _width(mos[group])
        return device.value("id_w", mos[group]["l"], vgs, vds, vsb, width) * width

    def diode(device, group, amps, vgs=0.6):
        width = _width(mos[group])
        for _ in range(6):
            last, vgs = vgs, device.gate_for(amps / width, mos[group]["l"], vgs, width=width)
            if abs(vgs - last) < 1e-6:
                break
        return vgs

    vbias = diode(n, "bias", model.ibias)

    def halves(drop):
        cmc = cmr = vdd - 0.8
        for _ in range(2):
            def excess(ctail):
                return current(n, "cm_pair", max(vcm - drop - ctail, 0.0), max(cmc - ctail, 0.0), ctail) + \
                    current(n, "cm_pair", vcm - ctail, max(cmr - ctail, 0.0), ctail) - current(n, "cm_tail", vbias, ctail)
            ctail = brentq(excess, 0.02, min(n.axes["vsb"][-1], vcm - 0.25), xtol=1e-6)
            i8 = current(n, "cm_pair", max(vcm - drop - ctail, 0.0), max(cmc - ctail, 0.0), ctail)
            i9 = current(n, "cm_pair", vcm - ctail, max(cmr - ctail, 0.0), ctail)
            vsg10, vsg11 = diode(p, "cm_load", i8, vdd - cmc), diode(p, "cm_load", i9, vdd - cmr)
            cmc, cmr = vdd - vsg10, vdd - vsg11
        return vsg10, vsg11

    def fired(drop, factor=1.0):
        vsg10, vsg11 = halves(drop)
        sm = 0.6
        for _ in range(4):
            i15 = current(p, "start_mirror", vsg10, vdd - sm)
            sm = diode(n, "start_diode", i15, sm)
        return current(p, "start_sense", vsg11, vdd - su) * factor - current(n, "start_sink", sm, su)

    low, high = 0.0, 0.5
    try:
        if fired(low) >= 0:
            raise Infeasible("the start-up detector fires with the outputs at vcm")
        # most detectors fire within 0.2 V, which brackets the root more tightly
        if fired(0.2) > 0:
            high = 0.2
        elif fired(high) <= 0:
            raise Infeasible("the start-up detector does not fire within 0.5 V below vcm")
    except ValueError:
        raise Infeasible("the CM error amplifier finds no operating point in the start-up bench") from None
    drop = brentq(fired, low, high, xtol=1e-5)
    if sigma is None:
        return drop, None
    step = 0.01
    slope = (brentq(lambda d: fired(d, 1 + step), low, high, xtol=1e-6) - drop) / step
    nodes, points, _ = operating_point(model, design, combination)
    pair = sum(sigma(points[name])[0] ** 2 for name in ("M8", "M9"))
    ratios = sum(relative(points[name], sigma) ** 2 for name in ("M10", "M11", "M12", "M14", "M15", "M16"))
    return drop, math.sqrt(pair + slope ** 2 * ratios)


def relative(point, sigma):
    """Relative standard deviation of a device's current at its own gm/ID."""
    vth, beta = sigma(point)
    return math.hypot(point.gm_id * vth, beta)
