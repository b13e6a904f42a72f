import re
from pathlib import Path

import pytest

from conftest import only, spec_limit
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


# faults that weaken the detector mirror: the ratio at which it fires moves from a third of the
# vcm-side current to a sixth (M16 at half its width or twice its length, M12 at half its width) or
# to two thirds (M14 at twice its length)
WEAKENED = {"double_l_XM14": ("M14", "L", 2), "double_l_XM16": ("M16", "L", 2), "halve_w_XM16": ("M16", "W", 0.5),
            "halve_w_XM12": ("M12", "W", 0.5)}

# bounds on the move of the trip point at ss, -40 C, 1.62 V, from the CM pair M8/M9 taken from a
# current ratio of 3 to 6 or to 1.5. In weak inversion the drop is n*UT*ln(ratio), so doubling the
# ratio adds n*UT*ln 2, 14 to 18 mV for n from 1 to 1.3 at -40 C, and a square-law pair at an
# overdrive of 2/(gm/ID), 100 mV, adds 26 mV; halving it takes off the same weak-inversion 14 to
# 18 mV, or 42 mV in square law. The bounds leave about a third below the least figure and half as
# much again above the greatest for the mirror error of a device moved to another length or width
# than its partner.
TRIP_MOVE_MV = {"double_l_XM14": (-45, -10), "double_l_XM16": (10, 40), "halve_w_XM16": (10, 40),
                "halve_w_XM12": (10, 40)}


def weakened_cell(tmp_path, case):
    lines = scaled(cell_netlist(tmp_path, drop_pull_downs=False).read_text().split("\n"), *WEAKENED[case])
    cell = tmp_path / "weakened.spice"
    cell.write_text("\n".join(lines))
    return cell


@pytest.mark.parametrize("case", WEAKENED)
def test_every_copy_starts_with_a_weakened_detector(case, tmp_path):
    cell = weakened_cell(tmp_path, case)

    printed = spice.run(spice.deck(ROOT / "benches/dc.sp", [cell], "sky130", CORNERS["slow_cold_low"]), tmp_path / "run")

    assert len(printed["vocm_err_mv"]) == 3
    assert max(printed["vocm_err_mv"]) < LIMIT_MV, printed


@pytest.fixture(scope="module")
def good_trip_mv(tmp_path_factory):
    folder = tmp_path_factory.mktemp("good")
    cell = cell_netlist(folder, drop_pull_downs=False)
    printed = spice.run(spice.deck(ROOT / "benches/startup.sp", [cell], "sky130", CORNERS["slow_cold_low"]), folder / "run")
    return only(printed, "trip_mv")


@pytest.mark.parametrize("case", WEAKENED)
def test_weakened_detector_moves_the_trip_point(case, good_trip_mv, tmp_path):
    cell = weakened_cell(tmp_path, case)

    printed = spice.run(spice.deck(ROOT / "benches/startup.sp", [cell], "sky130", CORNERS["slow_cold_low"]), tmp_path / "run")

    low, high = TRIP_MOVE_MV[case]
    assert low < only(printed, "trip_mv") - good_trip_mv < high, (only(printed, "trip_mv"), good_trip_mv)
