"""gm/ID charts of a kit's tables: transit frequency, intrinsic gain and current density."""

from pathlib import Path

import numpy as np

from . import SculpinError, kits, lookup, tables

LENGTHS = {"sky130": (0.15, 0.5, 2.0), "sg13g2": (0.13, 0.5, 2.0)}
# drain at half the nominal supply, source and body together
VDS = {"sky130": 0.9, "sg13g2": 0.6}
FLOOR = 1e-9
CHARTS = (("ft", "transit frequency (Hz)"), ("gm_gds", "intrinsic gain gm/gds"), ("id_w", "current density (A/um)"))


def curves(kit, device, corner, temp, root, length):
    """gm/ID and each charted quantity along the gate grid, above the gm/ID peak."""
    found = lookup.table(kit, device, corner, temp, root)
    vds = VDS[kit]
    ratio = np.array([found.value("gm_id", length, vgs, vds) for vgs in found.vgs])
    density = np.array([found.value("id_w", length, vgs, vds) for vgs in found.vgs])
    # deep weak inversion, below 1 nA/um, is left out
    start = max(int(np.argmax(ratio)), int(np.argmax(density >= FLOOR)))
    keep = slice(start, None)
    values = {name: np.array([found.value(name, length, vgs, vds) for vgs in found.vgs[keep]]) for name, _ in CHARTS}
    return ratio[keep], values


def spread(kit, device, root, length, axis, corners):
    """Least and greatest of each charted quantity at every gm/ID of axis, over corners and temperatures."""
    rows = {name: [] for name, _ in CHARTS}
    for corner in corners:
        for temp in tables.TEMPS:
            ratio, values = curves(kit, device, corner, temp, root, length)
            order = np.argsort(ratio)
            for name in rows:
                inside = (axis >= ratio.min()) & (axis <= ratio.max())
                line = np.full(axis.size, np.nan)
                line[inside] = np.interp(axis[inside], ratio[order], values[name][order])
                rows[name].append(line)
    return {name: (np.nanmin(lines, axis=0), np.nanmax(lines, axis=0)) for name, lines in rows.items()}


def draw(kit, root, overview=None):
    """Charts of each device at tt and 27 C with the corner and temperature spread shaded."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    kits.kit(kit)
    process, _, _ = tables.corners(kit, root)
    if "tt" not in process:
        raise SculpinError(f"kit {kit}: the limits file has no tt corner to chart")
    out = Path(root, "build", "plots", kit)
    out.mkdir(parents=True, exist_ok=True)
    devices = list(tables.devices(kit))
    figure, panes = pyplot.subplots(len(devices), len(CHARTS), figsize=(10, 5.6), squeeze=False)
    for row, device in enumerate(devices):
        for length, colour in zip(LENGTHS[kit], ("tab:blue", "tab:orange", "tab:green")):
            ratio, values = curves(kit, device, "tt", 27, root, length)
            axis = np.linspace(max(3.0, ratio.min()), ratio.max(), 60)
            band = spread(kit, device, root, length, axis, process)
            for column, (name, label) in enumerate(CHARTS):
                pane = panes[row][column]
                pane.fill_between(axis, *band[name], color=colour, alpha=0.2, linewidth=0)
                pane.plot(ratio, values[name], color=colour, label=f"L = {length:g} um")
                pane.set_yscale("log")
                pane.set_xlabel("gm/ID (1/V)")
                pane.set_ylabel(label)
                pane.grid(True, which="both", alpha=0.3)
        panes[row][0].set_title(device, loc="left", fontsize=9)
    panes[0][0].legend(fontsize=7)
    figure.suptitle(f"{kit}: tt 27 C, VDS = {VDS[kit]:g} V, VSB = 0; shaded: {', '.join(process)} at "
                    f"{', '.join(f'{t} C' for t in tables.TEMPS)}", fontsize=9)
    figure.tight_layout()
    written = [out / "overview.png"]
    # the PNG record names the command that made it
    stamp = {"Software": "sculpin", "Description": f"made by `sculpin plot --kit {kit}` from build/tables/{kit}"}
    figure.savefig(written[0], dpi=72, metadata=stamp)
    if overview is not None:
        figure.savefig(overview, dpi=72, metadata=stamp)
        written.append(Path(overview))
    pyplot.close(figure)
    return written
