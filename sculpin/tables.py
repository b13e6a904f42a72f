"""gm/ID tables of the kit's MOS devices and passives, swept in batch ngspice."""

import concurrent.futures
import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from . import SculpinError, kits, spice

TEMPS = (-40, 27, 125)
NOISE_FREQUENCIES = (1e3, 1e5)
COLUMNS = ("id_w", "gm_w", "gds_w", "gmb_w", "cgg_w", "cgs_w", "cgd_w", "cdd_w", "cdg_w", "cds_w", "csg_w", "csd_w",
           "css_w", "vth")
NOISE_COLUMNS = ("sth_w", "sfl_w", "ef")
UNITS = {"id_w": "A/um", "gm_w": "S/um", "gds_w": "S/um", "gmb_w": "S/um", "cgg_w": "F/um", "cgs_w": "F/um",
         "cgd_w": "F/um", "cdd_w": "F/um", "cdg_w": "F/um", "cds_w": "F/um", "csg_w": "F/um", "csd_w": "F/um",
         "css_w": "F/um", "vth": "V", "sth_w": "A^2/Hz/um", "sfl_w": "A^2/Hz/um at 1 Hz", "ef": "1", "vth_slope": "V um"}
# finger counts of the width runs, each finger as wide as the grid's
WIDTH_FINGERS = (1, 2, 8, 32)
# a threshold of the width runs may lie this far off its line in 1/W, which moves the current by 0.2 % at gm/ID = 20 /V
LINEARITY_V = 1e-4
# kits whose MOS model gives no noise density at its operating point, so a noise analysis is run
NOISE_RUNS = {"sky130"}
# A noise circuit holds at most 15 transistors. With 20 (four lengths of five body voltages) glibc trimmed the top
# of ngspice's heap each time a noise plot was destroyed, and the page faults took 9.6 of the 38 s of one device
# and corner.
NOISE_TRANSISTORS = 15
GENERATOR = "made by `sculpin tables`; a build product, not to be edited"


@dataclasses.dataclass(frozen=True)
class Grid:
    width_um: float
    lengths_um: tuple
    vsb_v: tuple
    vmax: float
    step: float = 0.025
    noise_step: float = 0.025
    fingers: int = 2

    @property
    def total_um(self):
        return self.width_um * self.fingers

    def voltages(self):
        return np.round(np.arange(round(self.vmax / self.step) + 1) * self.step, 6)

    def noise_voltages(self):
        return np.round(np.arange(round(self.vmax / self.noise_step) + 1) * self.noise_step, 6)

    def width_bias(self):
        # gate and drain of the width runs, in saturation for both polarities at every corner and temperature
        return round(0.6 * self.vmax, 3)

    def widths(self):
        return [self.width_um * fingers for fingers in sorted({*WIDTH_FINGERS, self.fingers})]


# The swept transistor has two fingers of 4 um with the drain between them, as the design draws its
# devices. ngspice bins SKY130 devices by the width of one finger, and 4 um lies inside the 3 to 5 um
# bins of both, so each length of the grid is evaluated in the bin that the design's fingers use.
# Its noise columns come from a noise analysis at every point, which costs about ten DC points, so
# they are swept on a 200 mV drain grid to stay within the sweep budget.
# The body axis runs to vcm of the highest supply (0.99 V on SKY130, 0.66 V on SG13G2) or just past it,
# because the source of the input pair sits no higher.
GRIDS = {
    "sky130": Grid(4.0, (0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0, 4.0), (0.0, 0.25, 0.5, 0.75, 1.0), 2.0, noise_step=0.2),
    "sg13g2": Grid(4.0, (0.13, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0, 4.0), (0.0, 0.2, 0.4, 0.6, 0.8), 1.35),
}


@dataclasses.dataclass(frozen=True)
class Job:
    kit: str
    device: str
    corner: str

    @property
    def name(self):
        return f"{self.device}.{self.corner}"


def limits_path(kit, root):
    return Path(root, "signoff", f"ota_{kit}.limits.toml")


def corners(kit, root):
    """Process, resistor and capacitor corners that the kit's limits file signs off."""
    path = limits_path(kit, root)
    try:
        rows = tomllib.loads(path.read_text()).get("corner", [])
    except FileNotFoundError:
        raise SculpinError(f"{path}: no limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise SculpinError(f"{path}: {error}") from None
    typical = "typ"
    process = list(dict.fromkeys(row["process"] for row in rows if "process" in row))
    res = list(dict.fromkeys([typical, *(row["res"] for row in rows if "res" in row)]))
    cap = list(dict.fromkeys([typical, *(row["cap"] for row in rows if "cap" in row)]))
    if not process:
        raise SculpinError(f"{path}: no [[corner]] with a process")
    return process, res, cap


def devices(kit):
    found = kits.kit(kit)
    return {found.nmos: "n", found.pmos: "p"}


def instance_path(kit, device, name):
    """ngspice's path of the transistor inside the kit's subcircuit."""
    return {"sky130": f"m.{name}.m{device}", "sg13g2": f"n.{name}.n{device}"}[kit]


SAVED = {
    "sky130": ("id", "gm", "gds", "gmbs", "vth", "cgg", "cgs", "cgd", "cdd", "cdg", "cds", "csg", "csd", "css", "cgso",
               "cgdo", "cgbo", "capbd", "capbs"),
    "sg13g2": ("ids", "gm", "gds", "gmb", "vth", "cgg", "cgs", "cgd", "cdd", "cdg", "cds", "csg", "csd", "css", "cgsol",
               "cgdol", "cjd", "cjs", "sid", "sfl", "lp_ef"),
}


def columns(kit, saved):
    """Table columns of the whole instance from its saved device outputs; _w columns are divided by width later.

    The capacitance columns are the charge derivatives among gate, drain and source with the body held:
    cgg, cdd and css are dQ/dV of a terminal's own charge, and cij (i not j) is -dQi/dVj, each with the
    overlap and junction capacitances that belong to it. In saturation the channel's drain charge follows
    the gate while the gate's charge barely follows the drain, so cdg differs from cgd by tens of percent
    of cgs, and a network that took the two as one capacitance would miss a feedforward path through each
    transistor. BSIM4 in ngspice gives the intrinsic derivatives as dQi/dVj, so those of i not j are negated;
    PSP gives them as -dQi/dVj already. Neither includes the overlaps or junctions.
    """
    s = saved
    if kit == "sky130":
        return {"id_w": np.abs(s["id"]), "gm_w": s["gm"], "gds_w": s["gds"], "gmb_w": s["gmbs"], "vth": np.abs(s["vth"]),
                "cgg_w": s["cgg"] + s["cgso"] + s["cgdo"] + s["cgbo"], "cgs_w": s["cgso"] - s["cgs"],
                "cgd_w": s["cgdo"] - s["cgd"], "cdd_w": s["cdd"] + s["cgdo"] + s["capbd"],
                "cdg_w": s["cgdo"] - s["cdg"], "cds_w": -s["cds"], "csg_w": s["cgso"] - s["csg"], "csd_w": -s["csd"],
                "css_w": s["css"] + s["cgso"] + s["capbs"]}
    return {"id_w": np.abs(s["ids"]), "gm_w": s["gm"], "gds_w": s["gds"], "gmb_w": s["gmb"], "vth": np.abs(s["vth"]),
            "cgg_w": s["cgg"] + s["cgsol"] + s["cgdol"], "cgs_w": s["cgs"] + s["cgsol"], "cgd_w": s["cgd"] + s["cgdol"],
            "cdd_w": s["cdd"] + s["cgdol"] + s["cjd"], "cdg_w": s["cdg"] + s["cgdol"], "cds_w": s["cds"],
            "csg_w": s["csg"] + s["cgsol"], "csd_w": s["csd"], "css_w": s["css"] + s["cgsol"] + s["cjs"],
            "sth_w": s["sid"], "sfl_w": s["sfl"], "ef": s["lp_ef"]}


def _number(value):
    return f"{value:.6g}"


def _instance(kit, device, name, drain, body, width, length, fingers):
    scale, count = ("u", "ng") if kit == "sg13g2" else ("", "nf")
    return f"{name} {drain} g 0 {body} {device} w={_number(width)}{scale} l={_number(length)}{scale} {count}={fingers}"


def _instance_lines(kit, device, grid, noise):
    lines = []
    for i, length in enumerate(grid.lengths_um):
        for j in range(len(grid.vsb_v)):
            name = f"x{i}_{j}"
            lines.append(_instance(kit, device, name, f"d{i}_{j}", f"b{j}", grid.total_um, length, grid.fingers))
            lines.append(f"vs{i}_{j} d d{i}_{j} 0")
            if noise:
                lines.append(f"f{i}_{j} 0 out vs{i}_{j} 1")
    return lines


def _sources(polarity, grid):
    # every source value is a magnitude from the source terminal, for either polarity
    if polarity == "n":
        return ["vg g 0 0", "vd d 0 0", *(f"vb{j} 0 b{j} {_number(vsb)}" for j, vsb in enumerate(grid.vsb_v))]
    return ["vg 0 g 0", "vd 0 d 0", *(f"vb{j} b{j} 0 {_number(vsb)}" for j, vsb in enumerate(grid.vsb_v))]


def sweep_deck(kit, device, corner, grid, groups=()):
    """The sweep deck of one device and corner; the temperatures loop inside it."""
    polarity = devices(kit)[device]
    head = [f"* gm/ID sweep of {device} at {corner}", *spice.model_lines(kit, spice.Corner(process=corner))]
    body = _sources(polarity, grid) + _instance_lines(kit, device, grid, noise=False)
    for i in range(len(grid.lengths_um)):
        for j in range(len(grid.vsb_v)):
            path = instance_path(kit, device, f"x{i}_{j}")
            body.append(".save " + " ".join(f"@{path}[{name}]" for name in SAVED[kit]))
    vmax, step = _number(grid.vmax), _number(grid.step)
    control = [".control", "set filetype=binary"]
    for k, temp in enumerate(TEMPS):
        control += [f"option temp={temp}", f"dc vd 0 {vmax} {step} vg 0 {vmax} {step}", f"write dc{k}.raw", "destroy all"]
    if groups:
        control += noise_control(kit, device, grid, groups)
    return "\n".join(head + body + control + [".endc", ".end", ""])


def width_deck(kit, device, corner, grid):
    """Every grid length at several total widths of the grid's fingers, at one bias in saturation with the body at
    the source, for the threshold against width at each temperature."""
    polarity = devices(kit)[device]
    bias = _number(grid.width_bias())
    lines = [f"* threshold against width of {device} at {corner}", *spice.model_lines(kit, spice.Corner(process=corner))]
    lines += [f"vg g 0 {bias}", f"vd d 0 {bias}"] if polarity == "n" else [f"vg 0 g {bias}", f"vd 0 d {bias}"]
    saved = []
    for i, length in enumerate(grid.lengths_um):
        for j, width in enumerate(grid.widths()):
            name = f"xw{i}_{j}"
            lines.append(_instance(kit, device, name, "d", "0", width, length, round(width / grid.width_um)))
            saved.append(f"@{instance_path(kit, device, name)}[vth]")
    lines.append(".save " + " ".join(saved))
    control = [".control", "set filetype=binary"]
    for k, temp in enumerate(TEMPS):
        control += [f"option temp={temp}", "op", f"write width{k}.raw", "destroy all"]
    return "\n".join(lines + control + [".endc", ".end", ""])


def width_slopes(widths, own_width, thresholds, lengths, where, tolerance=None):
    """Slope (V um) of the threshold against 1/W at each length, fitted through the table's own width.

    thresholds holds one row per length and one column per width. A point that lies more than the
    tolerance (LINEARITY_V unless given) off its line is refused, because the model moves the gate by
    the line alone.
    """
    tolerance = LINEARITY_V if tolerance is None else tolerance
    widths = np.asarray(widths, dtype=float)
    own = np.nonzero(np.isclose(widths, own_width))[0]
    if own.size != 1 or widths.size < 3:
        raise SculpinError(f"{where}: the width runs need the table's {own_width:g} um and two other widths")
    reciprocal = 1 / widths - 1 / own_width
    rise = thresholds - thresholds[:, own]
    slopes = rise @ reciprocal / (reciprocal @ reciprocal)
    residual = rise - slopes[:, None] * reciprocal
    if not np.all(np.isfinite(residual)):
        raise SculpinError(f"{where}: a threshold of the width runs is not finite")
    i, j = np.unravel_index(np.argmax(np.abs(residual)), residual.shape)
    if abs(residual[i, j]) > tolerance:
        raise SculpinError(f"{where}: the threshold at L = {lengths[i]:g} um and W = {widths[j]:g} um lies "
                           f"{residual[i, j] * 1e3:+.3f} mV off its line in 1/W, past the {tolerance * 1e3:g} mV allowed")
    return slopes


def _width_run(job, grid, folder):
    """{temp: vth_slope per length} of one device and corner, from a small run of its own."""
    kit, device = job.kit, job.device
    spice.execute(width_deck(kit, device, job.corner, grid), folder, kit)
    widths = grid.widths()
    found = {}
    for k, temp in enumerate(TEMPS):
        path = folder / f"width{k}.raw"
        plots = read_raw(path)
        if len(plots) != 1:
            raise SculpinError(f"{path}: {len(plots)} plots instead of one")
        thresholds = np.empty((len(grid.lengths_um), len(widths)))
        for i in range(len(grid.lengths_um)):
            for j in range(len(widths)):
                name = f"@{instance_path(kit, device, f'xw{i}_{j}')}[vth]"
                vector = plots[0][1].get(name)
                if vector is None or vector.size != 1:
                    raise SculpinError(f"{path}: no vector {name}")
                thresholds[i, j] = abs(vector[0])
        found[temp] = width_slopes(widths, grid.total_um, thresholds, grid.lengths_um, f"{path} at {temp} C")
    return found


def noise_deck(kit, device, corner, grid, group):
    """A small circuit for the noise analysis of a few lengths; noise1 keeps each generator apart.

    Each drain current flows through its own sense source and is copied into a 1 ohm output, so the
    contribution of every channel generator to the output reads in A/sqrt(Hz).
    """
    polarity = devices(kit)[device]
    part = dataclasses.replace(grid, lengths_um=tuple(grid.lengths_um[i] for i in group))
    lines = [f"* noise of {device} at {corner}", *spice.model_lines(kit, spice.Corner(process=corner))]
    lines += _sources(polarity, part) + ["vin in 0 dc 0 ac 1", "rin in 0 1k noisy=0", "rout out 0 1 noisy=0"]
    lines += _instance_lines(kit, device, part, noise=True)
    return "\n".join(lines + [".end", ""])


def noise_vectors(kit, device, grid, group):
    names = []
    for i in range(len(group)):
        for j in range(len(grid.vsb_v)):
            path = instance_path(kit, device, f"x{i}_{j}")
            names += [f"onoise.{path}.id", f"onoise.{path}.1overf"]
    return names


def noise_control(kit, device, grid, groups):
    """Noise analyses over the gate and drain grids, one small circuit after another."""
    lines = ["set appendwrite", "unset sqrnoise"]
    gates = " ".join(_number(v) for v in grid.voltages())
    drains = " ".join(_number(v) for v in grid.noise_voltages())
    low, high = NOISE_FREQUENCIES
    for k, group in enumerate(groups):
        lines.append(f"source noise{k}.cir")
        for temp in TEMPS:
            lines += [f"option temp={temp}", f"foreach vgs {gates}", "alter vg dc = $vgs", f"foreach vds {drains}",
                      "alter vd dc = $vds", f"noise v(out) vin lin 2 {_number(low)} {_number(high)} 1",
                      "setplot previous", f"write noise{k}.raw", "destroy all",
                      "end", "end"]
    return lines


def noise_drains(kit, grid):
    """Drain voltages of the noise columns: PSP gives its noise densities at every DC point."""
    return grid.noise_voltages() if kit in NOISE_RUNS else grid.voltages()


def noise_groups(grid, transistors=NOISE_TRANSISTORS):
    # as many lengths to a circuit as fit: fewer mean more noise runs, more make each run slower
    size = max(1, transistors // len(grid.vsb_v))
    indices = list(range(len(grid.lengths_um)))
    return [tuple(indices[k:k + size]) for k in range(0, len(indices), size)]


def read_raw(path, keep=None):
    """The plots of a binary ngspice raw file as (plot name, {vector name: array}), vectors limited to keep."""
    try:
        data = Path(path).read_bytes()
    except FileNotFoundError:
        raise SculpinError(f"{path}: ngspice wrote no raw file") from None
    plots = []
    offset = 0
    layout = {}
    while offset < len(data):
        mark = data.find(b"Binary:\n", offset)
        if mark < 0:
            raise SculpinError(f"{path}: no binary section after byte {offset}")
        header = data[offset:mark].decode(errors="replace")
        if header not in layout:
            layout[header] = _raw_header(path, header, keep)
        plot, count, points, columns = layout[header]
        size = count * points * 8
        if mark + 8 + size > len(data):
            raise SculpinError(f"{path}: raw file ends early")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=mark + 8).reshape(points, count)
        plots.append((plot, {name: values[:, k] for name, k in columns}))
        offset = mark + 8 + size
    return plots


def _raw_header(path, header, keep):
    fields = dict(re.findall(r"^(Plotname|Flags|No\. Variables|No\. Points):\s*(.*)$", header, re.M))
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", header.split("Variables:\n", 1)[-1], re.M)
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SculpinError(f"{path}: unreadable raw header") from None
    if len(names) != count or "complex" in fields.get("Flags", ""):
        raise SculpinError(f"{path}: unreadable raw header")
    # ngspice wraps a saved device current or voltage as i(@...) or v(@...)
    names = [re.sub(r"^[iv]\((@.*)\)$", r"\1", name.lower()) for name in names]
    columns = [(name, k) for k, name in enumerate(names) if keep is None or name in keep]
    return fields.get("Plotname", ""), count, points, columns


def ngspice_version():
    if not shutil.which("ngspice"):
        raise SculpinError("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    found = re.search(r"ngspice-(\S+)", done.stdout + done.stderr)
    if not found:
        raise SculpinError("ngspice -v printed no version")
    return found[1]


def run_job(job, grid, folder):
    """Sweep one device at one corner; return {temp: {column: array (length, vsb, vgs, vds)}}."""
    # a fresh folder, because the noise plots are appended to their files
    folder.mkdir(parents=True)
    kit, device = job.kit, job.device
    slopes = _width_run(job, grid, folder / "width")
    groups = noise_groups(grid) if kit in NOISE_RUNS else []
    deck = sweep_deck(kit, device, job.corner, grid, groups)
    for k, group in enumerate(groups):
        (folder / f"noise{k}.cir").write_text(noise_deck(kit, device, job.corner, grid, group))
    spice.execute(deck, folder, kit)
    noise = _noise(job, grid, folder, groups) if groups else {temp: {} for temp in TEMPS}
    return {temp: {**_collect(job, grid, folder, k, noise[temp]), "vth_slope": slopes[temp]} for k, temp in enumerate(TEMPS)}


def _collect(job, grid, folder, k, noise):
    kit, device = job.kit, job.device
    plots = read_raw(folder / f"dc{k}.raw")
    if len(plots) != 1:
        raise SculpinError(f"{folder / f'dc{k}.raw'}: {len(plots)} plots instead of one")
    plot = plots[0][1]
    voltages = grid.voltages()
    shape = (len(voltages), len(voltages))
    swept = plot.get("v(v-sweep)")
    if swept is None or swept.size != voltages.size ** 2 or not np.allclose(swept.reshape(shape)[0], voltages, atol=1e-6):
        raise SculpinError(f"{folder / f'dc{k}.raw'}: the drain sweep is not the grid's")
    table = {}
    for i in range(len(grid.lengths_um)):
        for j in range(len(grid.vsb_v)):
            path = instance_path(kit, device, f"x{i}_{j}")
            saved = {}
            for name in SAVED[kit]:
                vector = plot.get(f"@{path}[{name}]")
                if vector is None:
                    raise SculpinError(f"{folder / f'dc{k}.raw'}: no vector @{path}[{name}]")
                saved[name] = vector.reshape(shape)
            for column, values in columns(kit, saved).items():
                table.setdefault(column, np.empty((len(grid.lengths_um), len(grid.vsb_v), *shape)))[i, j] = values
    table.update(noise)
    for column, values in table.items():
        if not np.all(np.isfinite(values)):
            raise SculpinError(f"{folder}: column {column} at {TEMPS[k]} C holds values that are not finite")
        if column == "cgg_w" and np.any(values <= 0):
            raise SculpinError(f"{folder}: the gate capacitance at {TEMPS[k]} C is not positive everywhere")
    return {column: values / grid.total_um if column.endswith("_w") else values for column, values in table.items()}


def _noise(job, grid, folder, groups):
    """The noise columns at every temperature, read once from the appended noise plots."""
    gates, drains = grid.voltages(), grid.noise_voltages()
    shape = (len(TEMPS), gates.size, drains.size)
    sth = np.empty((len(TEMPS), len(grid.lengths_um), len(grid.vsb_v), gates.size, drains.size))
    flicker = [np.empty_like(sth), np.empty_like(sth)]
    for g, group in enumerate(groups):
        path = folder / f"noise{g}.raw"
        names = noise_vectors(job.kit, job.device, grid, group)
        plots = [plot for name, plot in read_raw(path, keep={"frequency", *names}) if name.startswith("Noise Spectral")]
        if len(plots) != np.prod(shape):
            raise SculpinError(f"{path}: {len(plots)} noise analyses instead of {np.prod(shape)}")
        for plot in plots:
            if set(plot) != {"frequency", *names} or not np.allclose(plot["frequency"], NOISE_FREQUENCIES, rtol=1e-9):
                raise SculpinError(f"{path}: a noise analysis without the channel generators at {NOISE_FREQUENCIES} Hz")
        for n, i in enumerate(group):
            for j in range(len(grid.vsb_v)):
                generator = instance_path(job.kit, job.device, f"x{n}_{j}")
                # the output is the drain current through 1 ohm, in V/sqrt(Hz); rows run temperature, gate, drain
                thermal = np.array([plot[f"onoise.{generator}.id"] for plot in plots]) ** 2
                pink = np.array([plot[f"onoise.{generator}.1overf"] for plot in plots]) ** 2
                sth[:, i, j] = thermal[:, 1].reshape(shape)
                flicker[0][:, i, j] = pink[:, 0].reshape(shape)
                flicker[1][:, i, j] = pink[:, 1].reshape(shape)
    low, high = NOISE_FREQUENCIES
    valid = (flicker[0] > 0) & (flicker[1] > 0)
    if not valid.any():
        raise SculpinError(f"{folder}: no flicker noise at any point")
    ef = np.full_like(sth, np.nan)
    ef[valid] = np.log(flicker[0][valid] / flicker[1][valid]) / math.log(high / low)
    # where the drain carries no current there is no flicker noise, and its exponent is the device's
    ef[~valid] = np.median(ef[valid])
    return {temp: {"sth_w": sth[k], "sfl_w": flicker[0][k] * low ** ef[k], "ef": ef[k]} for k, temp in enumerate(TEMPS)}


def table_name(device, corner, temp):
    return f"{device}.{corner}.t{temp}.npz"


def write_table(path, kit, device, corner, temp, grid, table, version):
    meta = {"generator": GENERATOR, "kit": kit, "device": device, "polarity": devices(kit)[device], "corner": corner,
            "temp_c": temp, "width_um": grid.total_um, "finger_width_um": grid.width_um, "fingers": grid.fingers,
            "lengths_um": list(grid.lengths_um), "vsb_v": list(grid.vsb_v),
            "vgs_v": grid.voltages().tolist(), "vds_v": grid.voltages().tolist(),
            "noise_vds_v": noise_drains(kit, grid).tolist(), "noise_frequencies_hz": list(NOISE_FREQUENCIES),
            "units": UNITS, "ngspice": version,
            "voltages": "magnitudes from the source: VGS, VDS and VSB of an NMOS, VSG, VSD and VBS of a PMOS",
            "vth_slope": {"widths_um": grid.widths(), "vgs_v": grid.width_bias(), "vds_v": grid.width_bias(), "vsb_v": 0.0,
                          "tolerance_v": LINEARITY_V,
                          "method": "slope of the threshold magnitude against 1/W at each length, fitted by least squares "
                                    "through the table's own width over devices of the listed total widths; a device of "
                                    "total width W behaves as the table's with its gate lowered by "
                                    "vth_slope*(1/W - 1/width_um)"}}
    arrays = {column: np.asarray(table[column]).astype(np.float32) for column in (*COLUMNS, *NOISE_COLUMNS, "vth_slope")}
    np.savez(path, meta=json.dumps(meta), **arrays)


def plan(kit, root, device=None, corner=None):
    """Check every request before anything runs; return the jobs and passive corners."""
    kits.kit(kit)
    if kit not in GRIDS:
        raise SculpinError(f"kit {kit}: no table grid")
    process, res, cap = corners(kit, root)
    chosen_devices = list(devices(kit))
    if device is not None:
        for name in device:
            if name not in chosen_devices:
                raise SculpinError(f"kit {kit} has no device {name!r}; its devices are {', '.join(chosen_devices)}")
        chosen_devices = list(device)
    chosen = process
    if corner is not None:
        for name in corner:
            if name not in process:
                raise SculpinError(f"kit {kit}: corner {name!r} is not one of the limits file's {', '.join(process)}")
        chosen = list(corner)
    return [Job(kit, d, c) for d in chosen_devices for c in chosen], res, cap


def build(kit, root, device=None, corner=None, jobs=None, grid=None, passives=True, out=sys.stderr):
    """Sweep every device and corner of the kit into build/tables/KIT, or leave no table there."""
    work, res, cap = plan(kit, root, device, corner)
    grid = grid or GRIDS[kit]
    version = ngspice_version()
    spice.spiceinit(kit)
    final = Path(root, "build", "tables", kit)
    partial = final.with_name(f"{kit}.partial")
    failed = final.with_name(f"{kit}.failed")
    for folder in (partial, failed):
        shutil.rmtree(folder, ignore_errors=True)
    partial.mkdir(parents=True)
    workers = jobs or os.cpu_count() or 1
    started = time.monotonic()
    total = len(work) + bool(passives)
    done = 0
    error = None
    print(f"tables {kit}: {total} sweeps on {workers} workers", file=out, flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, job, grid, partial / "runs" / job.name): job for job in work}
        if passives:
            from . import passive
            futures[pool.submit(passive.sweep, kit, res, cap, list(TEMPS), partial / "runs" / "passive")] = None
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            label = "passives" if job is None else f"{job.device} at corner {job.corner}"
            try:
                result = future.result()
            except SculpinError as failure:
                if error is None:
                    error = (label, failure)
                    for other in futures:
                        other.cancel()
                continue
            if error is not None:
                continue
            if job is None:
                (partial / "passive.json").write_text(json.dumps(
                    {"generator": GENERATOR, "kit": kit, "ngspice": version, "passive": result}, indent=1) + "\n")
            else:
                for temp, table in result.items():
                    write_table(partial / table_name(job.device, job.corner, temp), kit, job.device, job.corner, temp,
                                grid, table, version)
                shutil.rmtree(partial / "runs" / job.name)
            done += 1
            print(f"tables {kit}: {done}/{total} sweeps done ({label}), {time.monotonic() - started:.0f} s",
                  file=out, flush=True)
    if error is not None:
        label, failure = error
        shutil.rmtree(final, ignore_errors=True)
        partial.rename(failed)
        raise SculpinError(f"sweep of {label} failed, so no table of kit {kit} is left: "
                           f"{str(failure).replace(str(partial), str(failed))}")
    shutil.rmtree(partial / "runs", ignore_errors=True)
    index = {"generator": GENERATOR, "kit": kit, "ngspice": version, "temps_c": list(TEMPS),
             "corners": sorted({job.corner for job in work}), "devices": sorted({job.device for job in work}),
             "tables": sorted(path.name for path in partial.glob("*.npz")),
             "seconds": round(time.monotonic() - started, 1), "workers": workers}
    (partial / "index.json").write_text(json.dumps(index, indent=1) + "\n")
    shutil.rmtree(final, ignore_errors=True)
    partial.rename(final)
    return final
