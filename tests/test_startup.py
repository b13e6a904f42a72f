import re
from pathlib import Path

import pytest

from conftest import spec_limit
from sculpin import circuit, design, netlist, spice

ROOT = Path(__file__).resolve().parents[1]


LIMIT_MV = spec_limit("cm_error", "max")
CORNERS = {
    "typical": spice.Corner(),
    "slow_cold_low": spice.Corner("ss", 1.62, -40, "high", "high"),
}


def cell_netlist(tmp_path, drop_pull_downs):
    sized = design.load(ROOT / "designs/sky130/fdota.toml", "sky130")
    lines = netlist.text(sized).split("\n")
    pull_downs = [f"X{name} " for name, group, *_ in circuit.TRANSISTORS if group == "start_pull"]
    if drop_pull_downs:
        lines = [line for line in lines if not line.startswith(tuple(pull_downs))]
    cell = tmp_path / "fdota.spice"
    cell.write_text("\n".join(lines))
    return cell


@pytest.mark.parametrize("corner", CORNERS)
def test_every_copy_starts_with_the_pull_downs(corner, tmp_path):
    cell = cell_netlist(tmp_path, drop_pull_downs=False)
    printed = spice.run(spice.deck(ROOT / "benches/dc.sp", [cell], "sky130", CORNERS[corner]), tmp_path / "run")
    assert len(printed["vocm_err_mv"]) == 3
    assert max(printed["vocm_err_mv"]) < LIMIT_MV, printed


@pytest.mark.parametrize("corner", CORNERS)
def test_the_stuck_copy_latches_without_the_pull_downs(corner, tmp_path):
    # the bench must see the latch of the TIA connection, so the copy started with its outputs
    # at 0 V and its first-stage outputs at vdd stays near 0 V once the pull-downs are gone
    cell = cell_netlist(tmp_path, drop_pull_downs=True)
    printed = spice.run(spice.deck(ROOT / "benches/dc.sp", [cell], "sky130", CORNERS[corner]), tmp_path / "run")
    assert printed["vocm_err_mv"][1] > 20 * LIMIT_MV, printed


def scaled(lines, device, key, factor):
    """The netlist lines with one size of one device multiplied by factor."""
    found = [index for index, line in enumerate(lines) if line.startswith(f"X{device} ")]
    assert len(found) == 1, device
    line = lines[found[0]]
    value = float(re.search(rf" {key}=([\d.]+)", line)[1])
    edited = list(lines)
    edited[found[0]] = re.sub(rf" {key}=[\d.]+", f" {key}={value * factor:g}", line)
    assert edited[found[0]] != line
    return edited


# faults of the draw of the earlier design that weaken the detector mirror (M14 at twice its length was
# caught there by startup_trip, the two M16 faults survived): the trip point moves, and the start from
# every rail must still hold at the slow, cold, low corner
WEAKENED = {"double_l_XM14": ("M14", "L", 2), "double_l_XM16": ("M16", "L", 2), "halve_w_XM16": ("M16", "W", 0.5)}


@pytest.mark.parametrize("case", WEAKENED)
def test_every_copy_starts_with_a_weakened_detector(case, tmp_path):
    lines = scaled(cell_netlist(tmp_path, drop_pull_downs=False).read_text().split("\n"), *WEAKENED[case])
    cell = tmp_path / "weakened.spice"
    cell.write_text("\n".join(lines))

    printed = spice.run(spice.deck(ROOT / "benches/dc.sp", [cell], "sky130", CORNERS["slow_cold_low"]), tmp_path / "run")

    assert len(printed["vocm_err_mv"]) == 3
    assert max(printed["vocm_err_mv"]) < LIMIT_MV, printed
