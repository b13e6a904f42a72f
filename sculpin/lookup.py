"""Interpolation in the gm/ID tables, in the manner of the gm/ID starter kit's look_up."""

import functools
import json
import math
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from . import SculpinError, kits, tables

# quantities that span decades are interpolated as asinh(q/q0), which is logarithmic well above
# q0 and linear near zero, where drain current and flicker noise vanish at zero drain voltage
SPANNING = {"id_w", "gm_w", "gds_w", "gmb_w", "sth_w", "sfl_w", "gm_cgg", "ft", "gm_gds"}
DERIVED = {"gm_id": "1/V", "gm_cgg": "rad/s", "ft": "Hz", "gm_gds": "1"}
NOISE = {"sth_w", "sfl_w", "ef"}
QUANTITIES = (*tables.COLUMNS, *tables.NOISE_COLUMNS, *DERIVED, "noise_w")
EDGE = 1e-9


class OffGrid(SculpinError):
    """A bias or gm/ID that lies outside a table's grid."""


def _quadratic(axis, x):
    """Three grid points around x (two on a shorter axis) and their Lagrange weights."""
    count = min(3, axis.size)
    k = int(np.clip(np.searchsorted(axis, x) - 1, 0, axis.size - count))
    nodes = axis[k:k + count]
    weights = [np.prod([(x - nodes[m]) / (nodes[n] - nodes[m]) for m in range(count) if m != n]) for n in range(count)]
    return nodes, np.array(weights)


class Table:
    """One device at one corner and temperature, per unit width."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            with np.load(self.path, allow_pickle=False) as data:
                self.meta = json.loads(str(data["meta"]))
                if "vth_slope" not in data.files:
                    raise SculpinError(f"{self.path}: no array vth_slope, so the table predates the width runs; "
                                       f"run `sculpin tables --kit {self.meta.get('kit', 'KIT')}` again")
                self.vth_slope = np.asarray(data["vth_slope"], dtype=float)
                arrays = {name: np.asarray(data[name], dtype=float) for name in (*tables.COLUMNS, *tables.NOISE_COLUMNS)}
        except FileNotFoundError:
            raise SculpinError(f"{self.path}: no such table; run `sculpin tables --kit KIT` first") from None
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
            raise SculpinError(f"{self.path}: not a readable table ({error})") from None
        try:
            self.lengths = np.array(self.meta["lengths_um"], dtype=float)
            self.vsb = np.array(self.meta["vsb_v"], dtype=float)
            self.vgs = np.array(self.meta["vgs_v"], dtype=float)
            self.vds = np.array(self.meta["vds_v"], dtype=float)
            self.noise_vds = np.array(self.meta["noise_vds_v"], dtype=float)
            self.width = float(self.meta["width_um"])
        except (KeyError, TypeError, ValueError) as error:
            raise SculpinError(f"{self.path}: its grid is not complete ({error})") from None
        shape = (self.lengths.size, self.vsb.size, self.vgs.size, self.vds.size)
        noise_shape = shape[:3] + (self.noise_vds.size,)
        for name, values in arrays.items():
            expected = noise_shape if name in NOISE else shape
            if values.shape != expected or not np.all(np.isfinite(values)):
                raise SculpinError(f"{self.path}: column {name} does not fill its grid {expected}")
        for axis in (self.lengths, self.vsb, self.vgs, self.vds, self.noise_vds):
            if axis.size < 2 or np.any(np.diff(axis) <= 0):
                raise SculpinError(f"{self.path}: a grid axis is not increasing")
        if self.vth_slope.shape != self.lengths.shape or not np.all(np.isfinite(self.vth_slope)):
            raise SculpinError(f"{self.path}: vth_slope does not hold one finite slope for each length")
        with np.errstate(divide="ignore", invalid="ignore"):
            arrays["gm_id"] = np.where(arrays["id_w"] > 0, arrays["gm_w"] / arrays["id_w"], 0.0)
            arrays["gm_cgg"] = arrays["gm_w"] / arrays["cgg_w"]
            arrays["ft"] = arrays["gm_cgg"] / (2 * math.pi)
            arrays["gm_gds"] = np.where(arrays["gds_w"] > 0, arrays["gm_w"] / arrays["gds_w"], 0.0)
        self.arrays = arrays
        self._interpolators = {}

    def _interpolator(self, name):
        if name not in self._interpolators:
            values = self.arrays[name]
            drains = self.noise_vds if name in NOISE else self.vds
            if name in SPANNING:
                scale = max(float(np.max(np.abs(values))), 1e-300) * 1e-12
                values = np.arcsinh(values / scale)
            else:
                scale = None
            grid = (np.log(self.lengths), self.vsb, self.vgs, drains)
            self._interpolators[name] = (RegularGridInterpolator(grid, values, method="linear"), scale)
        return self._interpolators[name]

    def _check(self, name, value, axis):
        if not axis[0] - EDGE <= value <= axis[-1] + EDGE:
            raise OffGrid(f"{self.path.name}: {name} = {value:g} lies outside the table's {axis[0]:g} to {axis[-1]:g}")
        return min(max(value, axis[0]), axis[-1])

    def shift(self, length, width=None):
        """Threshold of a device of total width W (um) less that of the table's own width, in V.

        The slope in 1/W is interpolated linearly in log L, as the columns are. No width means the
        table's own device.
        """
        if width is None:
            return 0.0
        if not width > 0:
            raise SculpinError(f"W = {width:g} um: the width must be positive")
        slope = np.interp(math.log(length), np.log(self.lengths), self.vth_slope)
        return float(slope) * (1 / width - 1 / self.width)

    def value(self, name, length, vgs, vds, vsb=0.0, width=None):
        """One quantity at one bias point; never extrapolated.

        Between grid points the value is linear in log L and quadratic through three grid points in
        body, gate and drain voltage, because the body grid is coarse and the body effect bends every
        column, and because the capacitances bend sharply where the drain leaves triode. A device of
        total width W (um) is read at its gate voltage less shift(L, W), and its vth is raised by it.
        """
        if name not in self.arrays:
            raise SculpinError(f"no quantity {name!r}; the quantities are {', '.join(QUANTITIES)}")
        drains = self.noise_vds if name in NOISE else self.vds
        length = self._check("L", length, self.lengths)
        vsb = self._check("vsb", vsb, self.vsb)
        vgs = self._check("vgs", vgs, self.vgs)
        vds = self._check("vds", vds, drains)
        shift = self.shift(length, width)
        # a shifted gate a few mV past the grid's edge is read at the edge
        vgs = min(max(vgs - shift, self.vgs[0]), self.vgs[-1])
        bodies, body_weights = _quadratic(self.vsb, vsb)
        gates, gate_weights = _quadratic(self.vgs, vgs)
        drains_near, drain_weights = _quadratic(drains, vds)
        points = np.array([(math.log(length), body, gate, drain) for body in bodies for gate in gates for drain in drains_near])
        interpolator, scale = self._interpolator(name)
        weights = np.einsum("i,j,k->ijk", body_weights, gate_weights, drain_weights).ravel()
        result = float(weights @ interpolator(points))
        if name == "vth":
            return result + shift
        return scale * math.sinh(result) if scale else result

    def noise(self, length, vgs, vds, vsb, frequency, width=None):
        """Drain current noise density per unit width (A^2/Hz/um) at a frequency."""
        if not frequency > 0:
            raise SculpinError(f"noise at {frequency} Hz: the frequency must be positive")
        thermal = self.value("sth_w", length, vgs, vds, vsb, width)
        flicker = self.value("sfl_w", length, vgs, vds, vsb, width)
        return thermal + flicker / frequency ** self.value("ef", length, vgs, vds, vsb, width)

    def vgs_for(self, gm_id, length, vds, vsb=0.0, width=None):
        """The gate voltage that gives gm/ID, on the branch above the gm/ID peak; a device of total width W (um)
        needs shift(L, W) more than the table's."""
        ratio = np.array([self.value("gm_id", length, vgs, vds, vsb) for vgs in self.vgs])
        peak = int(np.argmax(ratio))
        branch = ratio[peak:]
        if not branch[-1] <= gm_id <= branch[0]:
            raise OffGrid(f"{self.path.name}: gm/ID = {gm_id:g} /V lies outside the table's {branch[-1]:.3g} to "
                               f"{branch[0]:.3g} /V at L = {length:g} um, vds = {vds:g} V, vsb = {vsb:g} V")
        # first crossing downwards, then the root of the interpolated ratio between those grid points
        k = peak + int(np.nonzero(branch <= gm_id)[0][0])
        if k == peak:
            return float(self.vgs[peak]) + self.shift(length, width)
        found = brentq(lambda vgs: self.value("gm_id", length, vgs, vds, vsb) - gm_id, self.vgs[k - 1], self.vgs[k],
                       xtol=1e-9)
        return float(found) + self.shift(length, width)

    def __call__(self, quantity, length, vgs=None, vds=None, vsb=0.0, gm_id=None, frequency=None, width=None):
        if vds is None or (vgs is None) == (gm_id is None):
            raise SculpinError("give L, vds and exactly one of vgs and gm_id")
        if gm_id is not None:
            vgs = self.vgs_for(gm_id, length, vds, vsb, width)
        if quantity == "noise_w":
            if frequency is None:
                raise SculpinError("noise_w needs a frequency")
            return self.noise(length, vgs, vds, vsb, frequency, width)
        if quantity == "vgs":
            return vgs
        return self.value(quantity, length, vgs, vds, vsb, width)


def folder(kit, root="."):
    return Path(root, "build", "tables", kits.kit(kit).name)


@functools.lru_cache(maxsize=64)
def _load(path, stamp):
    return Table(path)


def table(kit, device, corner="tt", temp=27, root="."):
    """The table of one device, corner and temperature of a built kit."""
    if device not in tables.devices(kit):
        raise SculpinError(f"kit {kit} has no device {device!r}; its devices are {', '.join(tables.devices(kit))}")
    if temp not in tables.TEMPS:
        raise SculpinError(f"the tables hold {', '.join(map(str, tables.TEMPS))} C, not {temp} C")
    path = folder(kit, root) / tables.table_name(device, corner, temp)
    if not (folder(kit, root) / "index.json").is_file():
        raise SculpinError(f"{folder(kit, root)}: no finished tables; run `sculpin tables --kit {kit}`")
    if not path.is_file():
        raise SculpinError(f"{path}: no table of {device} at corner {corner!r} and {temp} C")
    found = _load(str(path), path.stat().st_mtime_ns)
    meta = found.meta
    if (meta.get("kit"), meta.get("device"), meta.get("corner"), meta.get("temp_c")) != (kit, device, corner, temp):
        raise SculpinError(f"{path}: holds {meta.get('device')} of {meta.get('kit')} at {meta.get('corner')} "
                           f"and {meta.get('temp_c')} C")
    return found


def look(kit, device, quantity, corner="tt", temp=27, root=".", **bias):
    """One short call: look("sky130", NMOS, "id_w", L=0.5, gm_id=15, vds=0.9); width=W (um) reads a device of that
    total width instead of the table's."""
    length = bias.pop("L", None)
    if length is None:
        raise SculpinError("give the length L in um")
    return table(kit, device, corner, temp, root)(quantity, length, **bias)


def spread(kit, device, quantity, corners, temps=tables.TEMPS, root=".", **bias):
    """The least and greatest of a quantity over corners and temperatures, with where each falls."""
    found = [(look(kit, device, quantity, corner, temp, root, **bias), corner, temp) for corner in corners for temp in temps]
    if not found:
        raise SculpinError("no corner or temperature to compare")
    return worst(found)


def worst(found):
    """(least, greatest) of (value, corner, temp) rows; the first row wins a tie."""
    return min(found, key=lambda row: row[0]), max(found, key=lambda row: row[0])
