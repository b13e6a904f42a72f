import dataclasses
import math
import re
import shutil
import tomllib

import numpy as np
import pytest

from conftest import CASES, ROOT, sculpin
from sculpin import SculpinError, circuit, design, kits, lookup, model, sizing

TARGETS = sizing.targets_path(ROOT, "sky130")
TT = model.Combination("tt", "tt", 1.8, 27)
SS = model.Combination("ss", "ss", 1.62, 125, "high", "high")
FF = model.Combination("ff", "ff", 1.98, -40, "low", "low")


def committed_targets():
    return sizing.load_targets(TARGETS, "sky130")


def with_margins(**margins):
    return dataclasses.replace(committed_targets(), margins=margins)


# design steps

def test_input_pair_gm_is_two_pi_f_cc():
    # 2 pi x 20 MHz x 1 pF
    assert sizing.input_pair_gm(20e6, 1e-12) == pytest.approx(125.6637e-6, rel=1e-6)


def test_second_stage_gm_puts_the_pole_ratio_times_above_the_crossing():
    # 2 pi x 2 x 20 MHz x 2 pF
    assert sizing.second_stage_gm(20e6, 2e-12, 2.0) == pytest.approx(502.6548e-6, rel=1e-6)
    assert sizing.second_stage_gm(20e6, 2e-12, 3.0) == pytest.approx(753.9822e-6, rel=1e-6)


@pytest.mark.parametrize("amps, fingers", [
    (30e-6, 3),
    (30e-6 * (1 + 1e-6), 4),
    (30e-6 * (1 - 1e-6), 3),
    (25e-6, 3),
    (21e-6, 3),
    (1e-9, 1),
])
def test_mirror_fingers_round_up_to_whole_unit_currents(amps, fingers):
    assert sizing.mirror_fingers(amps, 10e-6) == fingers


# (rsq per um, gm6) of three combinations: the least rsq and the least gm6 both give 1.2, the least product is 0.8
PRODUCTS = [(1000.0, 1.2e-3), (2000.0, 0.4e-3), (4000.0, 0.3e-3)]


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_nulling_length_follows_the_least_product(order):
    products = PRODUCTS if order == "forward" else PRODUCTS[::-1]
    # 3 / 0.8 = 3.75 um, up to the 0.1 um grid
    assert sizing.nulling_length(3.0, products) == pytest.approx(3.8)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_nulling_length_of_two_unequal_products(order):
    products = [(1500.0, 1e-3), (1000.0, 1e-3)]
    products = products if order == "forward" else products[::-1]
    assert sizing.nulling_length(3.0, products) == pytest.approx(3.0)


def test_sense_length_is_kappa_times_the_output_resistance():
    # 4 x 50 kohm x 0.35 um / 2000 ohm per square
    assert sizing.sense_length(4.0, 0.35, 2000.0, 50e3) == pytest.approx(35.0)
    # 35.07 um goes up to 35.1
    assert sizing.sense_length(4.0, 0.35, 2000.0, 50.1e3) == pytest.approx(35.1)


def test_bypass_side_is_the_square_of_ratio_times_the_gate():
    # sqrt(3 x 100 fF / 2 fF per um2) = 12.25 um
    assert sizing.bypass_side(3.0, 100e-15, 2e-15) == pytest.approx(12.3)


def test_miller_side_of_an_exact_square_stays_on_its_grid_point():
    # sqrt(800 fF / 2 fF per um2) = 20 um
    assert sizing.miller_side(800e-15, 2e-15) == pytest.approx(20.0)
    assert sizing.miller_side(802e-15, 2e-15) == pytest.approx(20.1)


def test_figure_of_merit():
    # 20 MHz x 2 pF / 0.25 mA
    assert sizing.figure_of_merit(20.0, 2.0, 250.0) == pytest.approx(160.0)


@pytest.mark.parametrize("value, grid, expected", [
    (1.0, 0.1, 1.0),
    (1.01, 0.1, 1.1),
    (1.09, 0.1, 1.1),
    (0.3, 0.1, 0.3),
    (0.351, 0.005, 0.355),
    (12.0001, 0.1, 12.1),
    # grid points whose quotient lands a hair above the whole number in floating point
    (0.035, 0.005, 0.035),
    (1.11, 0.005, 1.11),
])
def test_grid_rounds_up(value, grid, expected):
    assert sizing._grid(value, grid) == pytest.approx(expected, abs=1e-9)


# worst

@pytest.mark.parametrize("order", ["forward", "reversed"])
@pytest.mark.parametrize("sense, value, where", [("min", 1.0, TT), ("max", 2.0, SS)])
def test_worst_returns_the_value_with_its_combination(order, sense, value, where):
    rows = [({"x": 1.0}, TT), ({"x": 2.0}, SS)]
    rows = rows if order == "forward" else rows[::-1]
    assert sizing.worst(rows, "x", sense) == (value, where)


def test_worst_of_no_rows_fails():
    with pytest.raises(SculpinError):
        sizing.worst([], "x", "min")


def test_worst_refuses_an_unknown_sense():
    with pytest.raises(SculpinError):
        sizing.worst([({"x": 1.0}, TT), ({"x": 2.0}, SS)], "x", "least")


# shortfall and checked

BOUNDS = {"ugbw": (20.0, None), "supply_current": (None, 400.0)}
MARGINS = {"ugbw": 4.0, "supply_current": 50.0}


def rows_of(ugbw, idd, order="forward"):
    # the other combination holds figures well inside the bounds
    rows = [({"ugbw_mhz": ugbw, "idd_ua": idd}, SS), ({"ugbw_mhz": 100.0, "idd_ua": 100.0}, FF)]
    return rows if order == "forward" else rows[::-1]


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_shortfall_passes_figures_exactly_at_bound_and_margin(order):
    assert sizing.shortfall(rows_of(24.0, 350.0, order), BOUNDS, with_margins(**MARGINS), ("ugbw", "supply_current")) == {}


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_shortfall_reports_a_min_row_just_past_its_margin(order):
    missed = sizing.shortfall(rows_of(24.0 - 1e-6, 350.0, order), BOUNDS, with_margins(**MARGINS),
                              ("ugbw", "supply_current"))
    assert set(missed) == {"ugbw"}
    value, where, aim = missed["ugbw"]
    assert value == pytest.approx(24.0 - 1e-6, abs=1e-9) and where == SS and aim == pytest.approx(24.0)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_shortfall_reports_a_max_row_just_past_its_margin(order):
    missed = sizing.shortfall(rows_of(24.0, 350.0 + 1e-6, order), BOUNDS, with_margins(**MARGINS),
                              ("ugbw", "supply_current"))
    assert set(missed) == {"supply_current"}
    value, where, aim = missed["supply_current"]
    assert value == pytest.approx(350.0 + 1e-6, abs=1e-9) and where == SS and aim == pytest.approx(350.0)


def test_shortfall_judges_only_the_named_rows():
    assert sizing.shortfall(rows_of(1.0, 350.0), BOUNDS, with_margins(**MARGINS), ("supply_current",)) == {}


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_checked_leaves_no_margin_exactly_at_bound_and_margin(order):
    found = sizing.checked(rows_of(24.0, 350.0, order), BOUNDS, with_margins(**MARGINS))
    assert set(found) == {"ugbw/min", "supply_current/max"}
    assert found["ugbw/min"][:3] == (24.0, SS, 20.0) and found["ugbw/min"][3] >= 0
    assert found["supply_current/max"][:3] == (350.0, SS, 400.0) and found["supply_current/max"][3] >= 0


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_checked_reports_rows_just_past_their_margin(order):
    found = sizing.checked(rows_of(24.0 - 1e-6, 350.0 + 1e-6, order), BOUNDS, with_margins(**MARGINS))
    assert found["ugbw/min"][1] == SS and found["ugbw/min"][3] == pytest.approx(-1e-6, rel=1e-3)
    assert found["supply_current/max"][1] == SS and found["supply_current/max"][3] == pytest.approx(-1e-6, rel=1e-3)


# figures of each mismatch row, and its bounds
MISMATCH_ROWS = {
    "cm_error_mismatch": ({"cm_error_spread_mv": 10.0}, {"cm_error_spread_mv": 30.0}, (None, 20.0)),
    "output_offset_mismatch": ({"offset_spread_mv": 10.0}, {"offset_spread_mv": 30.0}, (None, 20.0)),
    "startup_trip_mismatch": ({"trip_spread_low_mv": 100.0, "trip_spread_high_mv": 200.0},
                              {"trip_spread_low_mv": 5.0, "trip_spread_high_mv": 600.0}, (20.0, 400.0)),
}


def test_mismatch_rows_are_the_three_sampled_ones():
    assert set(sizing.MISMATCH) == set(MISMATCH_ROWS)


@pytest.mark.parametrize("name", MISMATCH_ROWS)
@pytest.mark.parametrize("order", ["forward", "reversed"])
@pytest.mark.parametrize("bad_at_tt", [False, True], ids=["bad_at_ss", "bad_at_tt"])
def test_checked_judges_mismatch_rows_at_tt_only(name, order, bad_at_tt):
    good, bad, bounds = MISMATCH_ROWS[name]
    rows = [(bad, TT), (good, SS)] if bad_at_tt else [(good, TT), (bad, SS)]
    found = sizing.checked(rows if order == "forward" else rows[::-1], {name: bounds}, with_margins(**{name: 2.0}))
    assert found and all(where == TT for value, where, bound, left in found.values())
    assert all((left < 0) == bad_at_tt for value, where, bound, left in found.values())


@pytest.mark.parametrize("name", ["cm_error_mismatch", "output_offset_mismatch"])
def test_shortfall_counts_a_bad_mismatch_figure_at_tt(name):
    good, bad, bounds = MISMATCH_ROWS[name]
    missed = sizing.shortfall([(bad, TT), (good, SS)], {name: bounds}, with_margins(**{name: 2.0}), (name,))
    assert set(missed) == {name} and missed[name][1] == TT


@pytest.mark.parametrize("name", ["cm_error_mismatch", "output_offset_mismatch"])
def test_shortfall_judges_mismatch_rows_at_tt_only(name):
    good, bad, bounds = MISMATCH_ROWS[name]
    assert sizing.shortfall([(good, TT), (bad, SS)], {name: bounds}, with_margins(**{name: 2.0}), (name,)) == {}


def test_shortfall_reads_the_startup_trip_spreads():
    good, bad, bounds = MISMATCH_ROWS["startup_trip_mismatch"]
    missed = sizing.shortfall([(bad, TT), (good, SS)], {"startup_trip_mismatch": bounds},
                              with_margins(startup_trip_mismatch=2.0), ("startup_trip_mismatch",))
    assert set(missed) == {"startup_trip_mismatch"}


# targets

COMMITTED = TARGETS.read_text()


def edited(old, new, text=COMMITTED):
    assert text.count(old) == 1, f"{old!r} is not once in {TARGETS}"
    return text.replace(old, new)


def line_of(text, key):
    found = re.findall(rf"^{re.escape(key)} = .*$", text, flags=re.M)
    assert len(found) == 1, f"no single line {key} in {TARGETS}"
    return found[0] + "\n"


def test_committed_targets_load():
    table = tomllib.loads(COMMITTED)
    targets = committed_targets()
    assert targets.kit == "sky130" and targets.vcm_fraction == 0.5
    assert targets.load_pf == table["load_pf"] and targets.finger_um == table["finger_um"]
    assert targets.margins == {name: float(table["margins"][name]) for name in sizing.MARGIN_ROWS} | {"nulling_zero": 0.0}
    assert targets.groups == {name: {"l": float(group["l"]), "gm_id": float(group["gm_id"])}
                              for name, group in table["groups"].items()}
    assert targets.miller_um == tuple(table["passives"]["miller_um"])
    assert targets.miller_um[0] < targets.miller_um[1]


REFUSED = {
    "unknown_key": (lambda: "extra = 1\n" + COMMITTED, ": unknown key 'extra'"),
    "unknown_section_key": (lambda: COMMITTED + "\nextra = 1\n", "[objective] has an unknown key 'extra'"),
    "missing_key": (lambda: COMMITTED.replace(line_of(COMMITTED, "load_pf"), ""), "load_pf is missing"),
    "wrong_kit": (lambda: edited('kit = "sky130"', 'kit = "nokit"'), "kit is 'nokit', not 'sky130'"),
    "margin_above_range": (lambda: COMMITTED.replace(line_of(COMMITTED, "ugbw"), "ugbw = 100000.001\n"), "margins.ugbw"),
    "margin_below_range": (lambda: COMMITTED.replace(line_of(COMMITTED, "ugbw"), "ugbw = -0.001\n"), "margins.ugbw"),
    "margin_as_text": (lambda: COMMITTED.replace(line_of(COMMITTED, "ugbw"), 'ugbw = "4"\n'), "margins.ugbw"),
    "miller_reversed": (lambda: COMMITTED.replace(line_of(COMMITTED, "miller_um"), "miller_um = [30.0, 8.0]\n"),
                        "passives.miller_um"),
    "miller_equal": (lambda: COMMITTED.replace(line_of(COMMITTED, "miller_um"), "miller_um = [8.0, 8.0]\n"),
                     "passives.miller_um"),
    "vcm_number": (lambda: COMMITTED.replace(line_of(COMMITTED, "vcm"), "vcm = 0.9\n"), "vcm = 0.9"),
    "vcm_other_text": (lambda: COMMITTED.replace(line_of(COMMITTED, "vcm"), 'vcm = "vdd/3"\n'), "vcm = 'vdd/3'"),
    "objective_other": (lambda: COMMITTED.replace(line_of(COMMITTED, "minimise"), 'minimise = "area"\n'),
                        "objective.minimise = 'area'"),
    "group_extra_key": (lambda: COMMITTED.replace(line_of(COMMITTED, "input"), "input = {l = 0.5, gm_id = 22.0, nf = 4}\n"),
                        "groups.input"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_load_targets_refuses(case, tmp_path):
    make, words = REFUSED[case]
    path = tmp_path / "targets.toml"
    path.write_text(make())
    with pytest.raises(SculpinError) as error:
        sizing.load_targets(path, "sky130")
    message = str(error.value)
    assert "\n" not in message and message.startswith(str(path)) and words in message, message


@pytest.mark.parametrize("ugbw, sides", [("0.0", "[8.0, 8.001]"), ("100000.0", "[1.0, 200.0]")])
def test_load_targets_takes_the_edges_of_its_ranges(ugbw, sides, tmp_path):
    path = tmp_path / "targets.toml"
    text = COMMITTED.replace(line_of(COMMITTED, "ugbw"), f"ugbw = {ugbw}\n")
    path.write_text(text.replace(line_of(COMMITTED, "miller_um"), f"miller_um = {sides}\n"))
    targets = sizing.load_targets(path, "sky130")
    assert targets.margins["ugbw"] == float(ugbw) and list(targets.miller_um) == tomllib.loads(f"x = {sides}")["x"]


def test_load_targets_of_a_missing_file_fails(tmp_path):
    with pytest.raises(SculpinError, match="no targets file"):
        sizing.load_targets(tmp_path / "targets.toml", "sky130")


def test_load_targets_of_garbled_toml_fails():
    with pytest.raises(SculpinError, match="not valid TOML") as error:
        sizing.load_targets(CASES / "targets_garbled.toml", "sky130")
    assert "\n" not in str(error.value)


def test_load_targets_for_another_kit_fails():
    with pytest.raises(SculpinError, match="kit is 'sky130', not 'nokit'"):
        sizing.load_targets(TARGETS, "nokit")


# combinations

def test_combinations_of_the_limits_file():
    found = model.combinations("sky130", ROOT)
    # 5 corners x 3 supplies x 3 temperatures of the binding rows
    assert len(found) == 45
    assert {(c.corner, c.vdd, c.temp) for c in found} == {
        (corner, vdd, temp) for corner in ("tt", "ss", "ff", "sf", "fs") for vdd in (1.62, 1.8, 1.98)
        for temp in (-40, 27, 125)}
    assert all(c.process == c.corner for c in found)
    passives = {c.corner: (c.res, c.cap) for c in found}
    assert passives == {"tt": ("typ", "typ"), "ss": ("high", "high"), "ff": ("low", "low"), "sf": ("typ", "typ"),
                        "fs": ("typ", "typ")}


ROW = """
[[spec]]
name = "ugbw"
figure = "ac.ugbw_mhz"
min = 20
cell = "fdota"
at = {temp = [TEMPS], vdd = [1.8]}
"""
CORNER = """
[[corner]]
name = "tt"
process = "tt"
"""


def limits_root(tmp_path, text):
    path = tmp_path / "signoff" / "ota_sky130.limits.toml"
    path.parent.mkdir()
    path.write_text('kind = "analog"\nkit = "sky130"\n' + text)
    return tmp_path


def test_combinations_of_a_small_limits_file(tmp_path):
    found = model.combinations("sky130", limits_root(tmp_path, CORNER + ROW.replace("TEMPS", "27, -40")))
    assert found == [model.Combination("tt", "tt", 1.8, -40), model.Combination("tt", "tt", 1.8, 27)]


def test_combinations_without_corners_fail(tmp_path):
    with pytest.raises(SculpinError, match="no corners"):
        model.combinations("sky130", limits_root(tmp_path, ROW.replace("TEMPS", "27")))


def test_combinations_at_a_temperature_the_tables_lack_fail(tmp_path):
    with pytest.raises(SculpinError, match="85 C"):
        model.combinations("sky130", limits_root(tmp_path, CORNER + ROW.replace("TEMPS", "27, 85")))


def test_combinations_of_a_corner_without_process_fail(tmp_path):
    with pytest.raises(SculpinError, match="process"):
        model.combinations("sky130", limits_root(tmp_path, CORNER.replace('process = "tt"\n', "") + ROW.replace("TEMPS", "27")))


# crossing

def test_crossing_of_one_pole():
    f = model.FREQUENCIES
    # 60 dB with its pole at 10 kHz crosses at 10 MHz with 90 deg left
    ugbw, margin = model.crossing(f, 1e3 / (1 + 1j * f / 1e4))
    assert ugbw == pytest.approx(1e7, rel=0.01)
    assert margin == pytest.approx(90.0, abs=0.5)


def test_crossing_of_two_poles():
    f = model.FREQUENCIES
    # 100 dB, poles at 100 Hz and 10 MHz: x = f/10 MHz meets x^2 (1 + x^2) = 1, x^2 = (sqrt 5 - 1)/2
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    ugbw, margin = model.crossing(f, 1e5 / ((1 + 1j * f / 100) * (1 + 1j * f / 1e7)))
    assert ugbw == pytest.approx(x * 1e7, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.5)


def test_crossing_margin_of_a_phase_past_one_turn():
    f = model.FREQUENCIES
    # the one-pole loop behind a delay of 405 deg at 10 MHz: the lag is 495 deg, one turn past 135 deg
    delay = np.exp(-2j * math.pi * f * 405 / 360 / 1e7)
    ugbw, margin = model.crossing(f, 1e3 / (1 + 1j * f / 1e4) * delay)
    assert ugbw == pytest.approx(1e7, rel=0.01)
    assert margin == pytest.approx(45.0, abs=0.5)


@pytest.mark.parametrize("gain, pole", [(0.5, 1e4), (1e12, 1.0)])
def test_crossing_needs_a_fall_through_unity(gain, pole):
    f = model.FREQUENCIES
    with pytest.raises(model.Infeasible):
        model.crossing(f, gain / (1 + 1j * f / pole))


# command line

def size_folder(folder, targets=None, tables=True):
    shutil.copytree(ROOT / "signoff", folder / "signoff")
    shutil.copytree(ROOT / "designs", folder / "designs")
    if targets is not None:
        (folder / "designs" / "sky130" / "targets.toml").write_text(targets)
    if tables:
        (folder / "build" / "tables").mkdir(parents=True)
        (folder / "build" / "tables" / "sky130").symlink_to(ROOT / "build" / "tables" / "sky130", target_is_directory=True)
    return folder


def assert_fails_in_one_line(done, folder, words):
    lines = done.stderr.splitlines()
    assert done.returncode == 1, done.stderr
    assert len(lines) == 1 and lines[0].startswith("sculpin size: "), done.stderr
    assert all(word in lines[0] for word in words), done.stderr
    assert done.stdout == ""
    assert not (folder / "build" / "sizing").exists()


def test_cli_unknown_kit(tmp_path):
    folder = size_folder(tmp_path)
    assert_fails_in_one_line(sculpin(folder, "size", "--kit", "nokit"), folder, ["unknown kit 'nokit'"])


def test_cli_missing_targets(tmp_path):
    folder = size_folder(tmp_path)
    (folder / "designs" / "sky130" / "targets.toml").unlink()
    assert_fails_in_one_line(sculpin(folder, "size", "--kit", "sky130"), folder, ["targets.toml", "no targets file"])


def test_cli_garbled_targets(tmp_path):
    folder = size_folder(tmp_path, (CASES / "targets_garbled.toml").read_text())
    assert_fails_in_one_line(sculpin(folder, "size", "--kit", "sky130"), folder, ["targets.toml", "not valid TOML"])


def test_cli_without_tables(tmp_path):
    folder = size_folder(tmp_path, tables=False)
    assert_fails_in_one_line(sculpin(folder, "size", "--kit", "sky130"), folder, ["build/tables/sky130"])


def unreachable(folder, margin):
    text = COMMITTED.replace(line_of(COMMITTED, "ugbw"), f"ugbw = {margin}\n")
    return sculpin(size_folder(folder, text), "size", "--kit", "sky130")


@pytest.fixture(scope="module")
def unreachable_2ghz(tmp_path_factory):
    # 20 MHz bound and 1980 MHz margin: 2 GHz with 2 pF loads
    folder = tmp_path_factory.mktemp("unreachable")
    return folder, unreachable(folder, "1980.0")


def test_cli_unreachable_ugbw_of_2_ghz_names_the_best_figure(unreachable_2ghz):
    folder, done = unreachable_2ghz
    assert done.returncode == 1, done.stderr
    assert done.stdout == ""
    assert not (folder / "build" / "sizing").exists()
    last = done.stderr.splitlines()[-1]
    found = re.fullmatch(r"sculpin size: no candidate meets ugbw \(best (\S+) at (tt|ss|ff|sf|fs), -?\d+ C, [\d.]+ V "
                         r"against 2000; limited by the tail fingers \(at most 400\) over the targets' Miller capacitor "
                         r"range\)", last)
    assert found, done.stderr
    assert 0 < float(found[1]) < 2000


def test_cli_unreachable_ugbw_of_2_ghz_fails_in_one_line(unreachable_2ghz):
    folder, done = unreachable_2ghz
    assert_fails_in_one_line(done, folder, ["ugbw (best", "limited by the tail fingers"])


# written file

@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = size_folder(tmp_path_factory.mktemp("sized"))
    done = sculpin(folder, "size", "--kit", "sky130")
    assert done.returncode == 0, done.stderr
    path = folder / "build" / "sizing" / "sky130" / "fdota.toml"
    assert done.stdout.strip() == str(path)
    return path


def test_written_file_names_its_generator(sized):
    first = sized.read_text().splitlines()[0]
    assert first.startswith("# generated by 'sculpin size --kit sky130'")


def test_written_file_holds_table_lengths_and_4um_fingers(sized):
    found = design.load(sized, "sky130")
    kit = kits.kit("sky130")
    lengths = {polarity: {round(float(x), 6) for x in lookup.table("sky130", device, "tt", 27, ROOT).lengths}
               for polarity, device in (("n", kit.nmos), ("p", kit.pmos))}
    polarity = {group: kind for _, group, kind, *_ in circuit.TRANSISTORS}
    assert set(found.mos) == set(circuit.MOS_GROUPS)
    for group, size in found.mos.items():
        assert size["w"] == 4.0, group
        assert round(size["l"], 6) in lengths[polarity[group]], group

    # resistor lengths and capacitor sides on the 0.1 um grid of the sizing code
    on_grid = [size["l"] for size in found.res.values()] + [size[key] for size in found.cap.values() for key in ("w", "l")]
    assert all(abs(value * 10 - round(value * 10)) < 1e-6 for value in on_grid), on_grid
    assert found.cap["miller"]["w"] == found.cap["miller"]["l"] and found.cap["bypass"]["w"] == found.cap["bypass"]["l"]


@pytest.fixture(scope="module")
def sized_at_tt(sized):
    found = design.load(sized, "sky130")
    m = model.Model("sky130", ROOT, 0.5, 2e-12, 10e-6)
    figures, _, points = model.figures(m, found, TT, noise=False)
    return found, m, figures, points


@pytest.mark.parametrize("group, device", [("bias", "MB0"), ("input", "M1"), ("load", "M3"), ("second", "M6A"),
                                           ("cm_pair", "M8")])
def test_sized_groups_sit_at_their_gm_id_at_tt(sized_at_tt, group, device):
    # whole fingers and the bias point of the design step (0.5 V across, 0.2 V under the body) keep each group
    # within a few per cent of the gm/ID of its target; a pair of twice the width would sit near 27 /V
    _, _, _, points = sized_at_tt
    target = committed_targets().groups[group]["gm_id"]

    assert points[device].gm_id == pytest.approx(target, rel=0.06)


def test_sized_supply_current_is_the_sum_of_the_mirrors(sized_at_tt):
    found, _, figures, _ = sized_at_tt
    mos = found.mos
    unit = 10.0 / mos["bias"]["nf"]
    # ibias, the tail, both sinks and the CM tail, and the start-up copies M12 and M15 of the CM loads, each of
    # which carries half the CM tail; on the committed sizes 10 + 10/3 (4 + 48 + 8) + 2 (40/3) / 4 = 216.7 uA
    expected = 10.0 + unit * (mos["tail"]["nf"] + 2 * mos["sink"]["nf"] + mos["cm_tail"]["nf"]) \
        + 2 * unit * mos["cm_tail"]["nf"] / 2 * mos["start_sense"]["nf"] / mos["cm_load"]["nf"]

    # the mirrors' drains sit above the diode's, so each copies about 1 % more than its ratio
    assert figures["idd_ua"] == pytest.approx(expected, rel=0.02)
    assert figures["idd_ua"] > expected


def test_sized_miller_capacitor_gives_the_bandwidth_at_the_slow_corner(sized):
    # gm1/(2 pi Cc) at ss, 125 C must reach the ugbw bound plus its margin (20 + 4 MHz), and the crossing of the
    # bench lies below it, so the search stops within a few steps of the tail above it; on the committed
    # sizes gm1 = 111.8 uS and Cc = 16.9 um squared at the high corner give about 27 MHz
    found = design.load(sized, "sky130")
    m = model.Model("sky130", ROOT, 0.5, 2e-12, 10e-6)
    _, _, points = model.figures(m, found, SS, noise=False, parts=())
    miller = m.capacitance(SS, found.cap["miller"]["w"], found.cap["miller"]["l"])
    crossing_mhz = points["M1"].small["gm"] / (2 * math.pi * miller) / 1e6

    assert 24.0 <= crossing_mhz <= 24.0 * 1.25



def test_sized_tail_and_sinks_follow_the_bandwidth_and_the_nulling_zero(sized):
    found = design.load(sized, "sky130")
    m = model.Model("sky130", ROOT, 0.5, 2e-12, 10e-6)
    combinations = tuple(model.combinations("sky130", ROOT))
    unit = 10e-6 / found.mos["bias"]["nf"]
    half_tail = found.mos["tail"]["nf"] * unit / 2

    def points(combination):
        return model.operating_point(m, found, combination)[1]

    # tail: gm1 = 2 pi (20 + 4 MHz) Cc at ss, 125 C, where the pair sits at its own gm/ID; on the committed
    # sizes 2 pi 24 MHz 0.655 pF = 98.8 uS at 17.7 /V is 5.6 uA a side, 3.3 fingers, so 4
    slow = points(SS)
    miller = m.capacitance(SS, found.cap["miller"]["w"], found.cap["miller"]["l"])
    needed = 2 * 2 * math.pi * 24e6 * miller / slow["M1"].gm_id / unit
    assert math.ceil(needed) <= found.mos["tail"]["nf"] <= math.ceil(needed) + 1

    # sinks: Rz gm6 = zeta where the resistance is least and hot, and the zero above the crossing where it is
    # greatest and cold, Rz < 1/gm1 + 1/gm6, give I6 > I1 (gm/ID)1c (zeta rho/(gm/ID)6h - 1/(gm/ID)6c) with rho the
    # ratio of the two resistances; on the committed sizes 6.67 uA 25.7 (2.5 2.01/10.8 - 1/15.2) = 68 uA, 20.4
    # fingers, and the phase margin at ff, 125 C asks for a few more
    hot, cold = sizing.passive_worst(m, combinations)[-1], sizing.passive_cold(m, combinations)[-1]
    rho = m.resistance(cold, 5.73, 100.0) / m.resistance(hot, 5.73, 100.0)
    warm, chill = points(hot), points(cold)
    current = half_tail * chill["M1"].gm_id * (2.5 * rho / warm["M6A"].gm_id - 1 / chill["M6A"].gm_id)
    assert current / unit <= found.mos["sink"]["nf"] <= 1.25 * current / unit


# refusals and the lengths and sense network of the search

def test_committed_targets_give_the_sense_network_ranges():
    table = tomllib.loads(COMMITTED)
    targets = committed_targets()
    assert list(targets.kappa) == table["passives"]["kappa"] and list(targets.bypass) == table["passives"]["bypass"]
    assert targets.kappa[0] < targets.kappa[1] and targets.bypass[0] < targets.bypass[1]


RANGES_REFUSED = {
    "kappa_reversed": ("kappa = [8.0, 2.0]\n", "passives.kappa"),
    "kappa_equal": ("kappa = [4.0, 4.0]\n", "passives.kappa"),
    "kappa_single": ("kappa = 4.0\n", "passives.kappa must be [least, greatest]"),
    "bypass_reversed": ("bypass = [3.0, 0.2]\n", "passives.bypass"),
    "bypass_below_range": ("bypass = [0.099, 3.0]\n", "passives.bypass"),
}


@pytest.mark.parametrize("case", RANGES_REFUSED)
def test_load_targets_refuses_a_bad_range(case, tmp_path):
    line, words = RANGES_REFUSED[case]
    key = line.split(" = ")[0]
    path = tmp_path / "targets.toml"
    path.write_text(COMMITTED.replace(line_of(COMMITTED, key), line))
    with pytest.raises(SculpinError) as error:
        sizing.load_targets(path, "sky130")
    assert words in str(error.value) and "\n" not in str(error.value), str(error.value)


@pytest.mark.parametrize("key", ["dc_gain", "cm_error", "saturation", "sigmas"])
def test_load_targets_refuses_a_margin_left_out(key, tmp_path):
    path = tmp_path / "targets.toml"
    path.write_text(COMMITTED.replace(line_of(COMMITTED, key), ""))
    with pytest.raises(SculpinError) as error:
        sizing.load_targets(path, "sky130")
    assert f"margins.{key} is missing" in str(error.value), str(error.value)


def test_the_nulling_rule_alone_has_no_margin_of_the_targets():
    assert set(committed_targets().margins) == set(sizing.MARGIN_ROWS) | {"nulling_zero"}
    assert committed_targets().margins["nulling_zero"] == 0.0


FINAL_BOUNDS = {"dc_gain": (60.0, None), "supply_current": (None, 400.0)}


def final_rows(gain, idd, order):
    rows = [({"gain_db": gain, "idd_ua": 100.0}, SS), ({"gain_db": 80.0, "idd_ua": idd}, FF)]
    return rows if order == "forward" else rows[::-1]


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_final_check_passes_rows_exactly_at_their_margin(order):
    targets = with_margins(dc_gain=3.0, supply_current=50.0)
    results = sizing.final_check(final_rows(63.0, 350.0, order), FINAL_BOUNDS, targets)
    assert results["dc_gain/min"][:2] == (63.0, SS) and results["supply_current/max"][:2] == (350.0, FF)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_final_check_names_every_row_just_past_its_margin(order):
    targets = with_margins(dc_gain=3.0, supply_current=50.0)
    with pytest.raises(sizing.Unreachable) as error:
        sizing.final_check(final_rows(62.99, 350.01, order), FINAL_BOUNDS, targets)
    assert error.value.missed == {"dc_gain": (62.99, SS, 63.0), "supply_current": (350.01, FF, 350.0)}
    message = str(error.value)
    assert "dc_gain (best 62.99 at ss, 125 C, 1.62 V against 63; limited by the lengths" in message, message
    assert "supply_current (best 350 at ff, -40 C, 1.98 V against 350; limited by the tail and sink" in message, message


def test_every_row_of_the_prediction_has_a_limit_named():
    assert set(sizing.ROWS) <= set(sizing.LIMITED_BY)


@pytest.fixture(scope="module")
def search():
    targets = committed_targets()
    found = sizing.Search(model.Model("sky130", ROOT, 0.5, targets.load_pf * 1e-12, targets.ibias_ua * 1e-6), targets,
                          sizing.limits("sky130", ROOT), model.combinations("sky130", ROOT), out=open("/dev/null", "w"))
    return found


@pytest.mark.parametrize("group, present, expected", [("input", 0.5, 0.75), ("load", 1.0, 2.0), ("second", 2.0, 4.0),
                                                      ("second", 4.0, None)])
def test_longer_steps_to_the_next_grid_length(search, group, present, expected):
    assert search.longer(group, ((group, present),)) == expected


def test_longer_starts_from_the_targets_length(search):
    assert search.targets.groups["input"]["l"] == 0.5 and search.longer("input", ()) == 0.75


def test_matching_refuses_a_bound_no_length_meets_and_names_the_best(search):
    # a 19.9 mV margin leaves 0.1 mV for the CM error under mismatch, far below any length's
    tight = dataclasses.replace(search.targets, margins=search.targets.margins | {"cm_error_mismatch": 19.9})
    trial = sizing.Search(search.m, tight, search.bounds, search.all, out=search.out)
    with pytest.raises(sizing.Unreachable) as error:
        trial.matching(trial.initial(16.0))
    value, where, aim = error.value.missed["cm_error_mismatch"]
    assert error.value.final and aim == pytest.approx(0.1) and 5 < value < 30 and where.corner == "tt"
    assert "cm_error_mismatch (best" in str(error.value) and "length of the loads" in str(error.value)


def test_least_bypass_holds_the_cm_loop_margin_and_a_tenth_less_does_not(search):
    start = search.initial(16.5)
    search.watch_worst(sizing.build(search.m, search.targets, start, search.all))
    chosen = search.least_bypass(dataclasses.replace(start, tail=4, sink=17))
    low, high = search.targets.bypass
    assert low < chosen.bypass < high
    assert search.fits(chosen, ("cmfb_phase_margin",))[0]
    assert not search.fits(dataclasses.replace(chosen, bypass=chosen.bypass / 1.1), ("cmfb_phase_margin",))[0]


def test_cli_without_the_signoff_configuration_fails_in_one_line(tmp_path):
    folder = size_folder(tmp_path)
    (folder / "signoff" / "ota_sky130.toml").unlink()
    assert_fails_in_one_line(sculpin(folder, "size", "--kit", "sky130"), folder,
                             ["signoff/ota_sky130.toml", "no sign-off configuration"])


def test_cli_with_a_margin_left_out_fails_in_one_line(tmp_path):
    folder = size_folder(tmp_path, COMMITTED.replace(line_of(COMMITTED, "cm_error_mismatch"), ""))
    assert_fails_in_one_line(sculpin(folder, "size", "--kit", "sky130"), folder, ["margins.cm_error_mismatch is missing"])


def test_cli_final_check_refuses_a_row_that_the_search_does_not_size(tmp_path):
    # output_offset_mismatch is judged only once the search is done: a 19.9 mV margin leaves 0.1 mV of its 20
    folder = size_folder(tmp_path, COMMITTED.replace(line_of(COMMITTED, "output_offset_mismatch"),
                                                     "output_offset_mismatch = 19.9\n"))
    done = sculpin(folder, "size", "--kit", "sky130")
    assert_fails_in_one_line(done, folder, ["no candidate meets output_offset_mismatch (best ", " against 0.1; limited by "
                                            "the areas of the input pair and the loads)"])
    assert "supply_current" not in done.stderr and "ugbw" not in done.stderr


def test_lengthen_takes_the_loads_one_step_for_the_cm_error_under_mismatch(search):
    missed = {"cm_error_mismatch": (19.0, TT, 18.0), "dc_gain": (62.0, SS, 63.0)}
    assert sizing.lengthen(search, missed, (("input", 0.75), ("load", 1.0))) == [(("input", 0.75), ("load", 2.0))]


def test_lengthen_for_the_gain_offers_each_group_one_step_longer(search):
    options = sizing.lengthen(search, {"dc_gain": (62.0, SS, 63.0)}, (("load", 1.0),))
    assert options == [(("input", 0.75), ("load", 1.0)), (("load", 2.0),), (("load", 1.0), ("second", 0.5))]


def test_lengthen_for_the_gain_leaves_out_a_group_at_the_longest(search):
    options = sizing.lengthen(search, {"dc_gain": (62.0, SS, 63.0)}, (("load", 4.0), ("second", 0.5)))
    assert options == [(("input", 0.75), ("load", 4.0), ("second", 0.5)), (("load", 4.0), ("second", 0.75))]


def test_lengthen_has_nothing_for_a_row_that_no_length_serves(search):
    assert sizing.lengthen(search, {"ugbw": (19.0, SS, 24.0)}, ()) == []
    assert sizing.lengthen(search, {"cm_error_mismatch": (19.0, TT, 18.0)}, (("load", 4.0),)) == []


def test_a_gain_past_the_targets_lengths_is_reached_by_longer_groups():
    # 70 dB: the least-current design at the targets' lengths gives about 69.4 dB at its worst combination
    path = CASES / "targets" / "high_gain.toml"
    result = sizing.size("sky130", ROOT, out=open("/dev/null", "w"), targets_file=path)
    value, where, bound, left = result.results["dc_gain/min"]
    assert value >= 70.0 and left >= 0
    targets = sizing.load_targets(path, "sky130")
    lengthened = {group for group, length in result.choice.lengths if length > targets.groups[group]["l"]}
    assert lengthened - {"load"}, result.choice.lengths


def sense_with(search, supplies, monkeypatch):
    """Search.sense with each multiple of the sense resistor priced by supplies[kappa] in place of a search."""
    trial = sizing.Search(search.m, search.targets, search.bounds, search.all, out=search.out)

    def priced(side):
        supply = supplies[trial.kappa]
        trial.best = (supply, dataclasses.replace(trial.initial(side), kappa=trial.kappa), f"design at {trial.kappa:g}")
        return supply
    monkeypatch.setattr(trial, "for_miller", priced)
    greatest = trial.targets.kappa[1]
    best = (supplies[greatest], dataclasses.replace(trial.initial(16.0), kappa=0.0), f"design at {greatest:g}")
    trial.best = best
    return trial.sense(best)


def test_sense_keeps_the_longest_resistor_of_equal_currents(search, monkeypatch):
    assert search.targets.kappa == (2.0, 8.0)
    assert sense_with(search, {2.0: 200.0, 4.0: 200.0, 8.0: 200.0}, monkeypatch)[2] == "design at 8"


@pytest.mark.parametrize("order", ["shorter_less", "longer_less"])
def test_sense_keeps_the_least_current(search, monkeypatch, order):
    supplies = {2.0: 199.0, 4.0: 200.0, 8.0: 200.5} if order == "shorter_less" else {2.0: 200.5, 4.0: 200.0, 8.0: 199.0}
    expected = "design at 2" if order == "shorter_less" else "design at 8"
    assert sense_with(search, supplies, monkeypatch)[2] == expected


def test_sense_passes_over_a_choice_that_draws_too_much(search, monkeypatch):
    trial = sizing.Search(search.m, search.targets, search.bounds, search.all, out=search.out)

    def too_much(side):
        trial.best = None
        return 150.0 if trial.kappa == 2.0 else None
    monkeypatch.setattr(trial, "for_miller", too_much)
    best = (200.0, dataclasses.replace(trial.initial(16.0), kappa=0.0), "design at 8")
    trial.best = best
    assert trial.sense(best) is best


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_zero_length_keeps_the_zero_above_the_crossing_where_it_is_lowest(order):
    # (1/gm1 + 1/gm6)/rsq: (1/100u + 1/400u)/1000 = 12.5 um and (1/200u + 1/400u)/500 = 15 um
    bounds = [(1000.0, 100e-6, 400e-6), (500.0, 200e-6, 400e-6)]
    assert sizing.zero_length(bounds if order == "forward" else bounds[::-1]) == 12.5


def test_zero_length_rounds_down_to_its_grid():
    # (1/100u + 1/300u)/1000 = 13.333 um, so 13.3 um on the 0.1 um grid
    assert sizing.zero_length([(1000.0, 100e-6, 300e-6)]) == 13.3


class Sheet:
    """A model whose nulling resistance is given at each combination."""
    kit = "sky130"

    def __init__(self, ohms):
        self.ohms = ohms

    def resistance(self, combination, w_um, l_um):
        return self.ohms[combination]


HOT_LOW = model.Combination("ff", "ff", 1.62, 125, "low", "low")
HOT_HIGH = model.Combination("ss", "ss", 1.62, 125, "high", "high")
COLD_LOW = model.Combination("ff", "ff", 1.62, -40, "low", "low")
COLD_HIGH = model.Combination("ss", "ss", 1.62, -40, "high", "high")


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_passive_combinations_take_the_extreme_resistance_at_the_extreme_temperature(order):
    ohms = {HOT_LOW: 3000.0, HOT_HIGH: 3600.0, COLD_LOW: 4100.0, COLD_HIGH: 5700.0}
    combinations = tuple(ohms) if order == "forward" else tuple(ohms)[::-1]
    m = Sheet(ohms)
    assert sizing.passive_worst(m, combinations) == [HOT_LOW]
    assert sizing.passive_cold(m, combinations) == [COLD_HIGH]
