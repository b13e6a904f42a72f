import dataclasses
import math
import os
import re
import shutil
import tomllib

import numpy as np
import pytest

from conftest import CASES, ROOT, committed_targets, sculpin
from sculpin import SculpinError, circuit, design, kits, lookup, model, predict, sizing, steps

TARGETS = sizing.targets_path(ROOT, "sky130")
TT = model.Combination("tt", "tt", 1.8, 27)
SS = model.Combination("ss", "ss", 1.62, 125, "high", "high")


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
    assert targets.input_cap_pf == table["input_cap_pf"]
    assert targets.margins == {name: float(table["margins"][name]) for name in sizing.MARGIN_ROWS} | predict.RULE_MARGINS
    # the search chooses the gm/ID of the input pair and the second stage, so the targets give only their length
    assert targets.groups == {name: {key: float(value) for key, value in group.items()}
                              for name, group in table["groups"].items()}
    assert set(targets.groups["input"]) == set(targets.groups["second"]) == {"l"}
    assert all(set(targets.groups[name]) == {"l", "gm_id"} for name in ("bias", "load", "cm_pair", "start"))
    assert targets.miller == tuple(table["passives"]["miller"])
    assert targets.miller[0] < targets.miller[1]


REFUSED = {
    "unknown_key": (lambda: "extra = 1\n" + COMMITTED, ": unknown key 'extra'"),
    "unknown_section_key": (lambda: COMMITTED + "\nextra = 1\n", "[objective] has an unknown key 'extra'"),
    "missing_key": (lambda: COMMITTED.replace(line_of(COMMITTED, "load_pf"), ""), "load_pf is missing"),
    "wrong_kit": (lambda: edited('kit = "sky130"', 'kit = "nokit"'), "kit is 'nokit', not 'sky130'"),
    "margin_above_range": (lambda: COMMITTED.replace(line_of(COMMITTED, "ugbw"), "ugbw = 100000.001\n"), "margins.ugbw"),
    "margin_below_range": (lambda: COMMITTED.replace(line_of(COMMITTED, "ugbw"), "ugbw = -0.001\n"), "margins.ugbw"),
    "margin_as_text": (lambda: COMMITTED.replace(line_of(COMMITTED, "ugbw"), 'ugbw = "4"\n'), "margins.ugbw"),
    "miller_reversed": (lambda: COMMITTED.replace(line_of(COMMITTED, "miller"), "miller = [1.0, 0.1]\n"),
                        "passives.miller must be [least, greatest] with least below greatest"),
    "miller_equal": (lambda: COMMITTED.replace(line_of(COMMITTED, "miller"), "miller = [0.5, 0.5]\n"),
                     "passives.miller must be [least, greatest] with least below greatest"),
    "miller_below_range": (lambda: COMMITTED.replace(line_of(COMMITTED, "miller"), "miller = [0.0099, 1.0]\n"),
                           "passives.miller = 0.0099 must be a number from 0.01 to 10"),
    "miller_above_range": (lambda: COMMITTED.replace(line_of(COMMITTED, "miller"), "miller = [0.1, 10.001]\n"),
                           "passives.miller = 10.001 must be a number from 0.01 to 10"),
    "miller_in_um": (lambda: COMMITTED.replace(line_of(COMMITTED, "miller"), "miller_um = [8.0, 30.0]\n"),
                     "[passives] has an unknown key 'miller_um'"),
    "input_cap_missing": (lambda: COMMITTED.replace(line_of(COMMITTED, "input_cap_pf"), ""), "input_cap_pf is missing"),
    "input_cap_below_range": (lambda: COMMITTED.replace(line_of(COMMITTED, "input_cap_pf"), "input_cap_pf = 0.0009\n"),
                              "input_cap_pf = 0.0009 must be a number from 0.001 to 10"),
    "input_cap_above_range": (lambda: COMMITTED.replace(line_of(COMMITTED, "input_cap_pf"), "input_cap_pf = 10.01\n"),
                              "input_cap_pf = 10.01 must be a number from 0.001 to 10"),
    "vcm_number": (lambda: COMMITTED.replace(line_of(COMMITTED, "vcm"), "vcm = 0.9\n"), "vcm = 0.9"),
    "vcm_other_text": (lambda: COMMITTED.replace(line_of(COMMITTED, "vcm"), 'vcm = "vdd/3"\n'), "vcm = 'vdd/3'"),
    "objective_other": (lambda: COMMITTED.replace(line_of(COMMITTED, "minimise"), 'minimise = "area"\n'),
                        "objective.minimise = 'area'"),
    "group_extra_key": (lambda: COMMITTED.replace(line_of(COMMITTED, "load"), "load = {l = 0.5, gm_id = 11.0, nf = 4}\n"),
                        "groups.load must give exactly l and gm_id"),
    "group_without_gm_id": (lambda: COMMITTED.replace(line_of(COMMITTED, "load"), "load = {l = 0.5}\n"),
                            "groups.load must give exactly l and gm_id"),
    "searched_input_with_gm_id": (lambda: COMMITTED.replace(line_of(COMMITTED, "input"),
                                                            "input = {l = 0.5, gm_id = 22.0}\n"),
                                  "groups.input must give exactly l; the search chooses its gm/ID"),
    "searched_second_with_gm_id": (lambda: COMMITTED.replace(line_of(COMMITTED, "second"),
                                                             "second = {l = 0.35, gm_id = 12.0}\n"),
                                   "groups.second must give exactly l; the search chooses its gm/ID"),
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


@pytest.mark.parametrize("ugbw, sides, input_cap", [("0.0", "[0.01, 0.01001]", "0.001"),
                                                     ("100000.0", "[0.01, 10.0]", "10.0")])
def test_load_targets_takes_the_edges_of_its_ranges(ugbw, sides, input_cap, tmp_path):
    path = tmp_path / "targets.toml"
    text = COMMITTED.replace(line_of(COMMITTED, "ugbw"), f"ugbw = {ugbw}\n")
    text = text.replace(line_of(COMMITTED, "input_cap_pf"), f"input_cap_pf = {input_cap}\n")
    path.write_text(text.replace(line_of(COMMITTED, "miller"), f"miller = {sides}\n"))
    targets = sizing.load_targets(path, "sky130")
    assert targets.margins["ugbw"] == float(ugbw) and list(targets.miller) == tomllib.loads(f"x = {sides}")["x"]
    assert targets.input_cap_pf == float(input_cap)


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


# bounds

def test_limits_bound_the_input_capacitance_by_the_targets():
    targets = committed_targets()
    bounds = sizing.limits("sky130", ROOT, targets)
    # 0.2 pF in the committed targets
    assert bounds["input_capacitance"] == (None, 200.0)
    assert bounds["nulling_zero"] == (1.0, None) and bounds["saturation"] == (0.0, None)
    larger = dataclasses.replace(targets, input_cap_pf=0.35)
    low, high = sizing.limits("sky130", ROOT, larger)["input_capacitance"]
    assert low is None and high == pytest.approx(350.0)


def test_limits_without_a_searched_row_fail(tmp_path):
    root = limits_root(tmp_path, CORNER + ROW.replace("TEMPS", "27"))
    shutil.copy(ROOT / "signoff" / "ota_sky130.toml", root / "signoff" / "ota_sky130.toml")
    with pytest.raises(SculpinError, match="ota_sky130.limits.toml: no row phase_margin"):
        sizing.limits("sky130", root, committed_targets())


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
def unreachable_200mhz(tmp_path_factory):
    # 20 MHz bound and 180 MHz margin: 200 MHz with 2 pF loads, past what the tail can drive through the least
    # Miller capacitor of the targets' range
    folder = tmp_path_factory.mktemp("unreachable")
    return folder, unreachable(folder, "180.0")


def test_cli_unreachable_ugbw_of_200_mhz_names_the_best_figure(unreachable_200mhz):
    folder, done = unreachable_200mhz
    assert_fails_in_one_line(done, folder, ["ugbw (best"])
    found = re.match(r"sculpin size: no candidate meets ugbw \(best (\S+) at (tt|ss|ff|sf|fs), -?\d+ C, [\d.]+ V "
                     r"against 200; limited by the tail fingers \(at most 400\)", done.stderr)
    assert found, done.stderr
    assert 0 < float(found[1]) < 200


def test_cli_ugbw_of_2_ghz_is_refused_for_the_transit_frequency_of_the_second_stage(tmp_path):
    # 2 GHz asks the second stage for 10 x 2 GHz, which no bias of the tables reaches at its length
    done = unreachable(tmp_path, "1980.0")
    assert_fails_in_one_line(done, tmp_path, ["the second stage has no gm/ID range at its length: no bias of the "
                                              "tables reaches a transit frequency of 20000 MHz"])


# written file

@pytest.fixture(scope="module")
def sized_result(tmp_path_factory):
    # sized as the command line sizes, in this process, so that the search's choice can be read
    folder = size_folder(tmp_path_factory.mktemp("sized"))
    with open(os.devnull, "w") as quiet:
        result = sizing.size("sky130", folder, out=quiet)
    return result, predict.write(result, folder)


@pytest.fixture(scope="module")
def sized(sized_result):
    return sized_result[1]


def test_cli_sizes_the_same_file_in_another_folder(sized, tmp_path):
    folder = size_folder(tmp_path)
    done = sculpin(folder, "size", "--kit", "sky130")
    assert done.returncode == 0, done.stderr
    path = folder / "build" / "sizing" / "sky130" / "fdota.toml"
    assert done.stdout.strip() == str(path)
    assert path.read_bytes() == sized.read_bytes()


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
def test_sized_groups_sit_at_their_gm_id_at_tt(sized_result, sized_at_tt, group, device):
    # whole fingers and the bias point of the design step (0.5 V across, 0.2 V under the body) keep each group
    # within a few per cent of its gm/ID, which the search chooses for the input pair and the second stage and the
    # targets give for the rest
    choice = sized_result[0].choice
    chosen = {"input": choice.input_gm_id, "second": choice.second_gm_id}
    target = chosen[group] if group in chosen else committed_targets().groups[group]["gm_id"]
    _, _, _, points = sized_at_tt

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
    # sizes gm1 = 108.4 uS and Cc = 16.8 um squared, 0.648 pF at the high corner, give 26.6 MHz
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
    # sizes 2 pi 24 MHz 0.648 pF = 97.7 uS at 17.3 /V is 5.64 uA a side, 3.4 fingers, so 4
    slow = points(SS)
    miller = m.capacitance(SS, found.cap["miller"]["w"], found.cap["miller"]["l"])
    needed = 2 * 2 * math.pi * 24e6 * miller / slow["M1"].gm_id / unit
    assert math.ceil(needed) <= found.mos["tail"]["nf"] <= math.ceil(needed) + 1

    # sinks: Rz gm6 = zeta where the resistance is least and hot, and the zero above the crossing where it is
    # greatest and cold, Rz < 1/gm1 + 1/gm6, give I6 > I1 (gm/ID)1c (zeta rho/(gm/ID)6h - 1/(gm/ID)6c) with rho the
    # ratio of the two resistances; on the committed sizes 6.67 uA 24.8 (2.5 2.01/10.3 - 1/14.1) = 68.9 uA, 20.7
    # fingers, and the phase margin at ff, 125 C asks for a few more
    hot, cold = steps.passive_worst(m, combinations)[-1], steps.passive_cold(m, combinations)[-1]
    rho = m.resistance(cold, 5.73, 100.0) / m.resistance(hot, 5.73, 100.0)
    warm, chill = points(hot), points(cold)
    current = half_tail * chill["M1"].gm_id * (2.5 * rho / warm["M6A"].gm_id - 1 / chill["M6A"].gm_id)
    assert current / unit <= found.mos["sink"]["nf"] <= 1.25 * current / unit


# refusals of the targets and the sense network's ranges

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


def test_the_design_rules_alone_have_no_margin_of_the_targets():
    margins = committed_targets().margins
    assert set(margins) == set(sizing.MARGIN_ROWS) | {"nulling_zero", "input_capacitance"}
    assert margins["nulling_zero"] == margins["input_capacitance"] == 0.0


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


def test_a_gain_past_the_targets_lengths_is_reached_by_longer_groups():
    # 70 dB: the committed design, the least current at the targets' lengths, gives 69.16 dB at ff, 125 C, 1.62 V
    path = CASES / "targets" / "high_gain.toml"
    result = sizing.size("sky130", ROOT, out=open("/dev/null", "w"), targets_file=path)
    value, where, bound, left = result.results["dc_gain/min"]
    assert value >= 70.0 and left >= 0
    targets = sizing.load_targets(path, "sky130")
    lengthened = {group for group, length in result.choice.lengths if length > targets.groups[group]["l"]}
    assert lengthened - {"load"}, result.choice.lengths


