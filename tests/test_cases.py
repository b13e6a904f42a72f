import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sculpin import SculpinError, cases, cli, model, predict, proof

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "cases" / "judge"
FAULT = ROOT / "tests" / "faults" / "verdict_single_miss.patch"
LOADED = ("dc_gain", "ugbw", "supply_current", "cm_error_mismatch", "output_offset")


@pytest.fixture
def rows():
    found, typical = cases.spec_rows(FIXTURES, "ota.toml")
    assert typical == ("tt", 27.0, 1.8)
    return found


def loaded(rows):
    return {name: rows[name] for name in LOADED}


def values_file(folder, edits=(), drop=None, reverse=False, source="values.csv"):
    """The fixture with some lines changed, some taken out or every line after the header in reverse order."""
    header, *lines = (FIXTURES / source).read_text().splitlines()
    for old, new in edits:
        assert lines.count(old) == 1, old
        lines[lines.index(old)] = new
    lines = [line for line in lines if not (drop and line.startswith(drop + ","))]
    path = folder / "values.csv"
    path.write_text("\n".join([header, *(lines[::-1] if reverse else lines)]) + "\n")
    return path


def judged(rows, path):
    _, aims = cases.read_targets(FIXTURES / "targets.toml", rows)
    chosen = loaded(rows)
    return cases.judge(chosen, aims, cases.read_values(path, chosen, "2p"))


# the rows and the aims

def test_rows_of_the_fixture(rows):
    assert set(rows) == {*LOADED, "startup_trip"}
    assert rows["cm_error_mismatch"].corners == ("tt",) and rows["cm_error_mismatch"].samples == 2
    assert rows["dc_gain"].corners == ("tt", "ss") and rows["dc_gain"].supplies == (1.62, 1.8)
    assert rows["startup_trip"].bench == "startup" and (rows["startup_trip"].low, rows["startup_trip"].high) == (20, 400)


def test_mismatch_rows_of_the_sign_off_are_sampled_at_the_typical_corner():
    # signoff/ota_sky130.toml and its limits file give the three rows samples = 30, and tt is the one typical corner
    found, typical = cases.spec_rows(ROOT, "signoff/ota_sky130.toml")
    sampled = {name: (row.samples, row.corners) for name, row in found.items() if row.samples}
    assert sampled == {name: (30, ("tt",)) for name in
                       ("cm_error_mismatch", "output_offset_mismatch", "startup_trip_mismatch")}
    assert typical == ("tt", 27.0, 1.8)
    assert "input_noise" not in found and found["startup_trip"].bench in cases.UNLOADED


def test_aims_are_the_bounds_moved_inward(rows):
    load, aims = cases.read_targets(FIXTURES / "targets.toml", rows)
    assert load == 2.0
    assert aims["dc_gain"] == (63.0, None, 3.0)
    assert aims["supply_current"] == (None, 350.0, 50.0)
    assert aims["startup_trip"] == (25.0, 395.0, 5.0)
    # the targets give output_offset no margin, so its aim is its bound
    assert aims["output_offset"] == (None, 20, None)


@pytest.mark.parametrize("text,words", [
    ("load_pf = 2.0\n[margins]\nugbw = 4.0\nsupply_current = 50.0\ncm_error_mismatch = 2.0\nstartup_trip = 5.0\n",
     "margins.dc_gain is missing"),
    ("load_pf = '2p'\n[margins]\ndc_gain = 3.0\n", "no load in pF"),
    ("load_pf = 2.0\n", "no [margins] table"),
    ("load_pf = 2.0\n[margins]\ndc_gain = -3.0\nugbw = 4.0\nsupply_current = 50.0\ncm_error_mismatch = 2.0\n"
     "startup_trip = 5.0\n", "margins.dc_gain = -3.0 is no margin"),
    ("load_pf = 2.0\n[margins\n", "not valid TOML"),
])
def test_targets_that_cannot_give_aims_fail(rows, tmp_path, text, words):
    path = tmp_path / "targets.toml"
    path.write_text(text)
    with pytest.raises(SculpinError, match=re.escape(words)):
        cases.read_targets(path, rows)


def test_missing_targets_file_fails(rows, tmp_path):
    with pytest.raises(SculpinError, match="no targets file"):
        cases.read_targets(tmp_path / "none.toml", rows)


# judging the values

def test_worst_of_every_row(rows, tmp_path):
    found = judged(rows, values_file(tmp_path))
    assert (found["dc_gain"].value, found["dc_gain"].where) == (66.0, "ss cload=2p temp=27 vdd=1.62")
    assert (found["ugbw"].value, found["supply_current"].value, found["output_offset"].value) == (30.0, 310.0, 19.5)
    assert found["cm_error_mismatch"].where == "tt cload=2p temp=27 vdd=1.8 sample 1"
    assert all(one.met and one.aimed for one in found.values())


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_in_either_order_of_the_lines(rows, tmp_path, reverse):
    # 62.5 dB at tt, 1.8 V against 66 dB at ss, 1.62 V; 380 uA at tt, 1.62 V against 310 uA at ss, 1.8 V
    edits = [("dc_gain,tt cload=2p temp=27 vdd=1.8,71.0,dB,schematic", "dc_gain,tt cload=2p temp=27 vdd=1.8,62.5,dB,schematic"),
             ("supply_current,tt cload=2p temp=27 vdd=1.62,240.0,uA,schematic",
              "supply_current,tt cload=2p temp=27 vdd=1.62,380.0,uA,schematic")]
    found = judged(rows, values_file(tmp_path, edits, reverse=reverse))
    assert (found["dc_gain"].value, found["dc_gain"].where) == (62.5, "tt cload=2p temp=27 vdd=1.8")
    assert (found["supply_current"].value, found["supply_current"].where) == (380.0, "tt cload=2p temp=27 vdd=1.62")
    assert found["dc_gain"].met and not found["dc_gain"].aimed
    assert found["supply_current"].met and not found["supply_current"].aimed
    # and the worst sample of the mismatch row, whichever comes first
    assert found["cm_error_mismatch"].value == 7.0


GAIN = "dc_gain,ss cload=2p temp=27 vdd=1.62,66.0,dB,schematic"
CURRENT = "supply_current,ss cload=2p temp=27 vdd=1.8,310.0,uA,schematic"


@pytest.mark.parametrize("row,line,value,met,aimed", [
    ("dc_gain", GAIN, 59.99, False, False),
    ("dc_gain", GAIN, 60.0, True, False),
    ("dc_gain", GAIN, 62.99, True, False),
    ("dc_gain", GAIN, 63.0, True, True),
    ("supply_current", CURRENT, 400.01, False, False),
    ("supply_current", CURRENT, 400.0, True, False),
    ("supply_current", CURRENT, 350.01, True, False),
    ("supply_current", CURRENT, 350.0, True, True),
])
def test_bound_and_aim_at_their_edge(rows, tmp_path, row, line, value, met, aimed):
    changed = re.sub(r",[\d.]+,", f",{value},", line)
    found = judged(rows, values_file(tmp_path, [(line, changed)]))[row]
    assert (found.value, found.met, found.aimed) == (value, met, aimed)


def test_two_sided_row(rows, tmp_path):
    # 396 mV lies 4 mV inside 400 and 1 mV past the aim of 395; 30 mV lies 10 mV inside 20
    chosen = {"startup_trip": rows["startup_trip"]}
    _, aims = cases.read_targets(FIXTURES / "targets.toml", rows)
    found = cases.judge(chosen, aims, cases.read_values(FIXTURES / "values_startup.csv", chosen, None))
    one = found["startup_trip"]
    assert (one.value, one.where, one.met, one.aimed) == (396.0, "ss temp=27 vdd=1.62", True, False)


@pytest.mark.parametrize("change,words", [
    ({"drop": "supply_current"}, "row supply_current has 0 of 1 runs at tt, 27 C, 1.62 V"),
    ({"edits": [("cm_error_mismatch,tt cload=2p temp=27 vdd=1.8 sample 2,4.0,mV,schematic", "")]},
     "row cm_error_mismatch has 1 of 2 samples at tt, 27 C, 1.8 V"),
    ({"edits": [("ugbw,ss cload=2p temp=27 vdd=1.8,32.0,MHz,schematic", "ugbw,ss cload=0.5p temp=27 vdd=1.8,32.0,MHz,schematic")]},
     "is not of this run"),
    ({"edits": [("ugbw,ss cload=2p temp=27 vdd=1.8,32.0,MHz,schematic", "ugbw,ss cload=2p temp=27 vdd=1.8,32.0,MHz,layout")]},
     "is not of this run"),
    ({"edits": [("ugbw,ss cload=2p temp=27 vdd=1.8,32.0,MHz,schematic", "ugbw,ff cload=2p temp=27 vdd=1.8,32.0,MHz,schematic")]},
     "is not of this run"),
    ({"edits": [("ugbw,ss cload=2p temp=27 vdd=1.8,32.0,MHz,schematic", "ugbw,ss cload=2p temp=27 vdd=1.8,nan,MHz,schematic")]},
     "is not of this run"),
    ({"edits": [("ugbw,ss cload=2p temp=27 vdd=1.8,32.0,MHz,schematic", "ugbw,ss cload=2p temp=27 vdd=1.8,32.0,MHz")]},
     "line 9: cannot read"),
    ({"edits": [("ugbw,ss cload=2p temp=27 vdd=1.8,32.0,MHz,schematic", "ugbw,ss cload=2p vdd=1.8,32.0,MHz,schematic")]},
     "line 9: cannot read"),
])
def test_values_that_cannot_be_judged_fail(rows, tmp_path, change, words):
    with pytest.raises(SculpinError, match=re.escape(words)):
        cases.read_values(values_file(tmp_path, **change), loaded(rows), "2p")


def test_garbled_line_fails(rows):
    chosen = {"dc_gain": rows["dc_gain"]}
    with pytest.raises(SculpinError, match=r"values_garbled.csv, line 3: cannot read"):
        cases.read_values(FIXTURES / "values_garbled.csv", chosen, "2p")


def test_missing_or_headless_values_fail(rows, tmp_path):
    with pytest.raises(SculpinError, match="signoff wrote no values"):
        cases.read_values(tmp_path / "values.csv", loaded(rows), "2p")
    (tmp_path / "values.csv").write_text("dc_gain,tt cload=2p temp=27 vdd=1.62,70.0,dB,schematic\n")
    with pytest.raises(SculpinError, match="columns"):
        cases.read_values(tmp_path / "values.csv", loaded(rows), "2p")


def test_judge_refuses_a_row_without_values(rows, tmp_path):
    _, aims = cases.read_targets(FIXTURES / "targets.toml", rows)
    values = cases.read_values(values_file(tmp_path), loaded(rows), "2p")
    del values["ugbw"]
    with pytest.raises(SculpinError, match="no value of row ugbw"):
        cases.judge(loaded(rows), aims, values)


# signoff's own verdicts

def output(statuses, where=" on the schematic"):
    return "".join(f"row {name}, {status}{where}: 1 (at least 0) at tt\n" for name, status in statuses.items()) + \
        "Not a sign-off.\n"


def test_verdicts_that_agree_pass(rows, tmp_path):
    found = judged(rows, values_file(tmp_path))
    cases.check_output(output({name: "met" for name in LOADED}), 0, loaded(rows), found)
    missed = judged(rows, values_file(tmp_path, [(GAIN, GAIN.replace("66.0", "59.0"))]))
    cases.check_output(output({name: "missed" if name == "dc_gain" else "met" for name in LOADED}), 1, loaded(rows),
                       missed)


@pytest.mark.parametrize("statuses,returncode,where,words", [
    ({"dc_gain": "not measured"}, 1, " on the schematic", "row dc_gain was not measured"),
    ({}, 0, "", "row dc_gain was judged on another netlist than the schematic"),
    ({"ugbw": None}, 0, " on the schematic", "no verdict on row ugbw"),
    ({"dc_gain": "missed"}, 1, " on the schematic", "signoff says row dc_gain was missed, and its values say met"),
    ({}, 1, " on the schematic", "exited with 1 with no row missed"),
    ({}, 2, " on the schematic", "exited with 2"),
])
def test_verdicts_that_cannot_be_taken_fail(rows, tmp_path, statuses, returncode, where, words):
    found = judged(rows, values_file(tmp_path))
    given = {name: "met" for name in LOADED} | statuses
    with pytest.raises(SculpinError, match=re.escape(words)):
        cases.check_output(output({k: v for k, v in given.items() if v}, where), returncode, loaded(rows), found)


def test_missed_row_with_exit_0_fails(rows, tmp_path):
    missed = judged(rows, values_file(tmp_path, [(GAIN, GAIN.replace("66.0", "59.0"))]))
    text = output({name: "missed" if name == "dc_gain" else "met" for name in LOADED})
    with pytest.raises(SculpinError, match="exited with 0 with a row missed"):
        cases.check_output(text, 0, loaded(rows), missed)


# the figure of merit

def test_figure_of_merit_by_hand(rows, tmp_path):
    # tt, 27 C, 1.8 V: 42 MHz x 2 pF / 0.25 mA (the greater copy) = 336; the least is ss, 27 C, 1.62 V with
    # 30 x 2 / 0.3 = 200, against 32 x 2 / 0.31 = 206.5 at ss, 1.8 V and 40 x 2 / 0.25 = 320 at tt, 1.62 V
    values = cases.read_values(values_file(tmp_path), loaded(rows), "2p")
    assert cases.figure_of_merit(rows, values, 2.0, ("tt", 27.0, 1.8)) == (pytest.approx(336), pytest.approx(200),
                                                                          ("ss", 27.0, 1.62))


def test_figure_of_merit_without_the_typical_point_fails(rows, tmp_path):
    values = cases.read_values(values_file(tmp_path), loaded(rows), "2p")
    with pytest.raises(SculpinError, match="no ugbw and supply_current at tt, 125 C, 1.8 V"):
        cases.figure_of_merit(rows, values, 2.0, ("tt", 125.0, 1.8))


# the verdict of a judged case

MET = "every row met at every combination"
WHERE = "at ss cload=2p temp=27 vdd=1.62"
VERDICTS = [
    # 59 dB lies 1 dB past the bound of 60, and 62 dB meets 60 but lies 1 dB short of the aim of 63
    (59.0, "missed", f"dc_gain 59 dB (>= 60 dB) {WHERE}", "none"),
    (62.0, MET, "none", f"dc_gain 62 dB (aim >= 63 dB) {WHERE}"),
    (66.0, MET, "none", "none"),
]


def check_verdict(module, rows, folder, reverse, gain, verdict, bounds, aims):
    """The verdict and miss cells of a case whose worst dc_gain is gain, judged with dc_gain first or last."""
    chosen = dict(reversed(loaded(rows).items())) if reverse else loaded(rows)
    _, given = module.read_targets(FIXTURES / "targets.toml", rows)
    values = module.read_values(values_file(folder, [(GAIN, GAIN.replace("66.0", f"{gain}"))]), chosen, "2p")
    case = module.Case("one", 2.0, given, sized=True, judged=module.judge(chosen, given, values))
    assert list(case.judged).index("dc_gain") == (len(chosen) - 1 if reverse else 0)
    assert module.verdict_text(case, chosen) == verdict
    assert (module.misses_text(case, chosen, "bound"), module.misses_text(case, chosen, "aim")) == (bounds, aims)
    line = module.table([case], chosen, ("tt", 27.0, 1.8)).splitlines()[6]
    assert f"| sized | {verdict} | {bounds} | {aims} |" in line


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("gain,verdict,bounds,aims", VERDICTS)
def test_verdict_of_a_judged_case(rows, tmp_path, reverse, gain, verdict, bounds, aims):
    check_verdict(cases, rows, tmp_path, reverse, gain, verdict, bounds, aims)


def patched_cases(folder, monkeypatch):
    """sculpin.cases with the fault applied to a copy, imported as a module of the package."""
    (folder / "sculpin").mkdir(parents=True)
    shutil.copy(ROOT / "sculpin" / "cases.py", folder / "sculpin" / "cases.py")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=folder, check=True)
    spec = importlib.util.spec_from_file_location("sculpin.cases_with_fault", folder / "sculpin" / "cases.py")
    module = importlib.util.module_from_spec(spec)
    monkeypatch.setitem(sys.modules, spec.name, module)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("reverse", [False, True])
def test_verdict_catches_a_single_missed_row_read_as_met(rows, tmp_path, monkeypatch, reverse):
    assert FAULT.read_text().startswith("deliberate test bug")
    patched = patched_cases(tmp_path / "copy", monkeypatch)
    with pytest.raises(AssertionError, match="== 'missed'"):
        check_verdict(patched, rows, tmp_path, reverse, *VERDICTS[0])
    # the fault leaves a case with no missed bound as it was
    for expected in VERDICTS[1:]:
        check_verdict(patched, rows, tmp_path, reverse, *expected)


# a case that the sizing refuses

REFUSAL = "sculpin size: no candidate meets ugbw (best 135 at ss, 125 C, 1.62 V against 200)"


def test_table_of_a_refused_case(rows):
    case = cases.Case("unreachable", 5.0, {"ugbw": (24.0, None, 4.0), "output_offset": (None, 20, None)},
                      refusal=REFUSAL, seconds={"size": 3.94})
    lines = cases.table([case], rows, ("tt", 27.0, 1.8)).splitlines()
    assert lines[6] == (f"| unreachable | 5 | ugbw >= 24 MHz | refused: {REFUSAL} | not simulated (refused) "
                        "|  |  |  |  |  | size 4 |")
    assert len(lines) == 7


def test_refusal_is_a_result_and_runs_nothing_else(monkeypatch, tmp_path):
    def refuse(arguments):
        raise predict.Unreachable({}, "no load length holds its operating point")

    monkeypatch.setattr(cli, "run_size", refuse)
    folder = tmp_path / "case"
    case = cases.run_case("sky130", ROOT, FIXTURES / "refused.toml", folder,
                          signoff=str(tmp_path / "no_signoff"))
    assert case.refusal == "sculpin size: no load length holds its operating point"
    assert not case.errors and not case.sized and case.load_pf == 5.0
    assert sorted(path.name for path in folder.iterdir()) == []


def test_sizing_error_is_no_refusal(monkeypatch, tmp_path):
    def fail(arguments):
        raise SculpinError("build/tables/sky130/index.json: no tables")

    monkeypatch.setattr(cli, "run_size", fail)
    case = cases.run_case("sky130", ROOT, FIXTURES / "refused.toml", tmp_path / "case")
    assert case.errors == ["build/tables/sky130/index.json: no tables"] and not case.refusal
    assert cases.verdict_text(case, {}).startswith("not judged")


def test_flow_fails_when_a_case_cannot_be_judged(monkeypatch, tmp_path):
    (tmp_path / "targets").mkdir()
    (tmp_path / "targets" / "broken.toml").write_text("load_pf = 2.0\n")
    monkeypatch.chdir(ROOT)
    code = cases.main(["--targets", str(tmp_path / "targets"), "--out", str(tmp_path / "out")])
    assert code == 1
    assert "not judged: " in (tmp_path / "out" / "table.md").read_text()


def proved():
    slow, typical = model.Combination("ss", "ss", 1.62, 125), model.Combination("tt", "tt", 1.8, 27)
    return [proof.Row(slow, "ugbw_mhz", 22.0, 20.0, 0.1), proof.Row(slow, "gain_db", 70.0, 69.0, 0.12),
            proof.Row(typical, "ugbw_mhz", 36.0, 40.0, -0.1), proof.Row(typical, "gain_db", 70.0, 71.0, -0.2),
            proof.Row(typical, "cm_sigma_mv", 3.0, 3.1, -0.1 / 3.1, 0.045, 4.0),
            proof.Row(typical, "saturation_device", "M5C", "M9", None)]


def test_proof_errors_of_every_proved_case():
    cases_of = [cases.Case("fast", 2.0, proved=proved()), cases.Case("unreachable", 5.0, refusal=REFUSAL),
                cases.Case("light_load", 0.5, proved=proved()[:2])]
    lines = cases.proof_text(cases_of).splitlines()
    assert [line for line in lines if line.startswith("## ")] == ["## fast", "## light_load"]
    first = lines.index("## fast")
    assert lines[first + 2] == "| figure | ss, 125 C, 1.62 V: error | tt, 27 C, 1.8 V: error |"
    assert lines[first + 4:first + 8] == ["| ugbw_mhz | +10.0 % | -10.0 % |", "| gain_db | +12.0 % | -20.0 % |",
                                          "| cm_sigma_mv |  | -3.2 % (30 samples: -25.0 %) |",
                                          "| saturation_device |  | other device |"]
    assert lines[-4:] == ["| figure | ss, 125 C, 1.62 V: error |", "|---|---|", "| ugbw_mhz | +10.0 % |",
                          "| gain_db | +12.0 % |"]


def test_case_through_every_step(monkeypatch, tmp_path):
    # the design is the committed one, the proof gives one figure and signoff sim is tests/cases/judge/signoff.py,
    # which prints every row midway inside its bounds: ugbw 2 x 20 MHz and Idd 400/2 uA, so the figure of merit is
    # 40 MHz x 2 pF / 0.2 mA = 400 at every place
    def size(arguments):
        Path(arguments.out, "fdota.toml").write_text((ROOT / "designs/sky130/fdota.toml").read_text())

    def compare(kit, root, folder, targets, sized, jobs):
        return proved()

    monkeypatch.setattr(cli, "run_size", size)
    monkeypatch.setattr(proof, "compare", compare)
    stand_in = tmp_path / "signoff"
    stand_in.write_text(f"#!/bin/sh\nexec {sys.executable} {FIXTURES / 'signoff.py'} \"$@\"\n")
    stand_in.chmod(0o755)
    case = cases.run_case("sky130", ROOT, FIXTURES / "sized.toml", tmp_path / "case", signoff=str(stand_in))
    assert not case.errors and case.sized and not case.refusal
    assert len(case.judged) == 11 and all(one.met and one.aimed for one in case.judged.values())
    assert case.proof == (-0.2, "gain_db", "tt, 27 C, 1.8 V") and case.proved == proved()
    assert (tmp_path / "case" / "proof" / "table.md").read_text().splitlines()[1:] == proof.table(proved()).splitlines()
    assert case.merit == (pytest.approx(400), pytest.approx(400), ("tt", -40.0, 1.62))
    assert (tmp_path / "case" / "fdota.spice").read_text().startswith("* generated by")
    commands = (tmp_path / "case" / "commands.txt").read_text().splitlines()
    cells = f"-D schematic={tmp_path / 'case'}/{{cell}}.spice"
    assert commands == [f"sim signoff/ota_sky130.toml ac cmfb dc --schematic {cells} --out {tmp_path / 'case' / 'signoff'} "
                        "-j 4 --at cload=2p",
                        f"sim signoff/ota_sky130.toml startup --schematic {cells} --out "
                        f"{tmp_path / 'case' / 'signoff_startup'} -j 4"]
