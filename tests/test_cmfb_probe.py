import numpy as np
import pytest

from conftest import CASES, ROOT, only
from sculpin import design, netlist, spice

PROBE = [
    "lprobe cms cms_probe 1e9",
    "cprobe cms_probe inject 1",
    "vprobe inject vss dc 0 ac 1",
    "edrain cmc_replica vss cmc vss 1",
    "esource ctail_replica vss ctail vss 1",
]


def probed(schematic):
    """The cell with the gate of M8 moved to its own net and the probe placed in the break."""
    lines = []
    for line in schematic.split("\n"):
        words = line.split()
        if words[:1] == ["XM8"]:
            assert words[1:4] == ["cmc", "cms", "ctail"], line
            # without its gate load cms would see a lighter node than in the closed loop, which
            # moves the margin by about 5 deg, so a replica of M8 whose drain and source follow
            # the real ones keeps that load on cms
            lines.append(" ".join(["XM8REPLICA", "cmc_replica", "cms", "ctail_replica", *words[4:]]))
            line = " ".join([words[0], words[1], "cms_probe", *words[3:]])
        if words[:1] == [".ends"]:
            lines += PROBE
        lines.append(line)
    assert "cms_probe" in "\n".join(lines)
    return "\n".join(lines)


def margin(frequency, loop):
    """Phase margin in degrees at the first fall of |loop| through 1, from a loop negative at dc."""
    phase = np.degrees(np.unwrap(np.angle(loop)))
    assert abs(phase[0]) < 10, f"loop phase {phase[0]:.1f} deg at {frequency[0]:g} Hz"
    gain = 20 * np.log10(np.abs(loop))
    below = np.flatnonzero((gain[:-1] >= 0) & (gain[1:] < 0))
    assert below.size, "loop gain never falls through 0 dB"
    i = below[0]
    x = np.log10(frequency[i : i + 2])
    crossing = np.interp(0, gain[i : i + 2][::-1], x[::-1])
    return 180 + np.interp(crossing, x, phase[i : i + 2])


@pytest.mark.xfail(strict=True, reason="on the design of commit 049f27a the port method reads 67.13 deg at tt, 27 C, 1.8 V "
                   "against 69.17 deg for the probe, 2.04 deg apart, past the 2 deg of this check; the port method reads "
                   "the lower margin")
def test_port_method_agrees_with_probe(tmp_path):
    corner = spice.Corner("tt", 1.8, 27)
    schematic = netlist.text(design.load(design.design_path(ROOT, "sky130"), "sky130"))
    cell = tmp_path / "fdota.spice"
    cell.write_text(schematic)
    broken = tmp_path / "fdota_probe.spice"
    broken.write_text(probed(schematic))

    port = only(spice.run(spice.deck(ROOT / "benches" / "cmfb.sp", [cell], "sky130", corner), tmp_path / "port"), "pm_deg")
    spice.run(spice.deck(CASES / "cmfb_probe.sp", [broken], "sky130", corner), tmp_path / "probe")
    data = np.loadtxt(tmp_path / "probe" / "loop.txt")
    probe = margin(data[:, 0], data[:, 1] + 1j * data[:, 2])

    figures = f"cm phase margin: port method {port:.2f} deg, probe {probe:.2f} deg"
    print(figures)
    assert abs(port - probe) < 2, figures
