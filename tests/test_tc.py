import json
import re
import shutil
import sys
from pathlib import Path

import pytest

from sculpin import SculpinError, spice, tc

ROOT = Path(__file__).resolve().parents[1]
RZ = "XRZA d1 za vss sky130_fd_pr__res_xhigh_po_5p73 L=13 mult=1"
RS = "XRSA outp cms vss sky130_fd_pr__res_xhigh_po_0p35 L=34.4 mult=1"
MOS = "XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=8 m=1"


def lengths(text):
    return [float(value) for value in re.findall(r"(?i)\bl=(\S+)", text)]


# scaling the netlist

def test_scale_by_hand():
    text = "\n".join([".subckt fdota a b", MOS, RZ, RS, "X46 cms n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=17.2",
                      "X9 p q vss sky130_fd_pr__res_xhigh_po", "+ w=5.73 l=13", ".ends fdota"])
    # typ, 125 C: factor 1 - 2.47e-3*100 + 2.7e-6*100**2 = 0.78 on l - 0.0592, so 13 um becomes
    # 0.0592 + 0.78*12.9408 = 10.153024 um and 34.4 um becomes 0.0592 + 0.78*34.3408 = 26.845024 um
    scaled, listed = tc.scale(text, "sky130", "typ", 125)
    assert lengths(scaled) == pytest.approx([0.5, 10.153024, 26.845024, 0.0592 + 0.78 * 17.1408, 10.153024], rel=1e-7)
    assert [name for name, *_ in listed] == ["XRZA", "XRSA", "X46", "X9"]
    assert MOS in scaled and ".subckt fdota a b" in scaled and "mult=1" in scaled

    # high, -40 C: factor 1 + 2.62e-3*65 + 2.7e-6*65**2 = 1.1817075, so 13 um becomes 15.351440 um
    scaled, _ = tc.scale(RZ, "sky130", "high", -40)
    assert lengths(scaled) == pytest.approx([15.351440416], rel=1e-7)


@pytest.mark.parametrize("temp,ohms", [(125, 3601.86), (-40, 5397.51)])
def test_scaled_body_has_the_card_resistance_in_ngspice(temp, ohms, tmp_path):
    # 5.73 by 13 um at typ: body 2000*(13 - 0.0592)/(5.73 - 0.056) = 4561.43 ohm times 0.78 at 125 C or 1.1719575 at
    # -40 C; each head 188.2/(5.674 + 1.41) = 26.567 ohm times 1 - 4.3e-4 dT - 1.3e-5 dT**2 from 25 C, which ngspice
    # applies itself (0.827 and 0.973025)
    scaled, _ = tc.scale("xr a 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=13", "sky130", "typ", temp)
    deck = ["scaled nulling resistor", *spice.model_lines("sky130", spice.Corner("tt")), f".temp {temp}",
            "v1 a 0 0.1", scaled, ".control", "op", "let ohms = 0.1/(-i(v1))", "print ohms", ".endc", ".end", ""]
    printed = spice.run("\n".join(deck), tmp_path, "sky130")
    assert printed["ohms"][0] == pytest.approx(ohms, rel=2e-4)


BAD_NETLISTS = {
    "no_resistor": (MOS, "holds no instance"),
    "no_length": ("XR1 a b vss sky130_fd_pr__res_xhigh_po_5p73 mult=1", "gives l 0 times"),
    "two_lengths": ("XR1 a b vss sky130_fd_pr__res_xhigh_po_5p73 l=13 L=14", "gives l 2 times"),
    "unit": ("XR1 a b vss sky130_fd_pr__res_xhigh_po_5p73 l=13u", "no plain length"),
    "garbled": ("XR1 a b vss sky130_fd_pr__res_xhigh_po_5p73 l=1e", "no plain length"),
    "expression": ("XR1 a b vss sky130_fd_pr__res_xhigh_po_5p73 l={lz}", "no plain length"),
    "shorter_than_the_offset": ("XR1 a b vss sky130_fd_pr__res_xhigh_po_5p73 l=0.05", "within the 0.0592 um"),
    "subcircuit": (".subckt sky130_fd_pr__res_xhigh_po_5p73 r0 r1 sub l=1\n" + RZ, "no instance of it"),
    "other_element": ("R1 a b sky130_fd_pr__res_xhigh_po l=13", "no instance of it"),
}


@pytest.mark.parametrize("text,words", BAD_NETLISTS.values(), ids=BAD_NETLISTS)
def test_netlist_that_cannot_be_scaled_fails(text, words):
    with pytest.raises(SculpinError, match=re.escape(words)):
        tc.scale(text, "sky130", "typ", 125)


def test_kit_that_ngspice_scales_has_nothing_to_run(tmp_path):
    with pytest.raises(SculpinError, match="nothing to restore"):
        tc.run("sg13g2", ROOT, tmp_path)


# judging one signoff run

ROWS = {"gain": {"min": 60.0, "max": None, "unit": "dB"}, "error": {"min": None, "max": 20.0, "unit": "mV"}}
HEADER = "row,where,value,unit,netlist\n"


def csv_line(row, corner, vdd, value, netlist="schematic"):
    return f"{row},{corner} temp=125.0 vdd={vdd},{value},unit,{netlist}\n"


def signoff_output(gain="met", error="met", schematic=True):
    where = " on the schematic" if schematic else ""
    return (f"row gain, {gain}{where}: 1 dB (at least 60) at ss\n"
            f"row error, {error}{where}: 1 mV (at most 20) at ss\nNot a sign-off.\n")


def write_values(folder, gains, errors, netlist="schematic"):
    path = folder / "values.csv"
    lines = [csv_line("gain", corner, vdd, value, netlist) for (corner, vdd), values in gains.items() for value in values]
    lines += [csv_line("error", corner, vdd, value, netlist) for (corner, vdd), values in errors.items()
              for value in values]
    path.write_text(HEADER + "".join(lines))
    return path


def judge(folder, gains, errors, **output):
    path = write_values(folder, gains, errors)
    return tc.judge(signoff_output(**output), path, ROWS, ["ss", "ff"], 125, [1.62, 1.98], "schematic")


GOOD_GAINS = {("ss", 1.62): [70.0], ("ss", 1.98): [71.0], ("ff", 1.62): [60.0], ("ff", 1.98): [65.0]}
GOOD_ERRORS = {("ss", 1.62): [1.0, 2.0, 3.0], ("ss", 1.98): [20.0], ("ff", 1.62): [0.5], ("ff", 1.98): [3.0, 1.0]}


def test_judge_takes_the_worst_copy_of_each_combination(tmp_path):
    judged = judge(tmp_path, GOOD_GAINS, GOOD_ERRORS)
    assert judged["error", "ss", 1.62] == 3.0 and judged["error", "ff", 1.98] == 3.0
    assert judged["gain", "ff", 1.62] == 60.0

    # a least figure in either order of the copies
    for values in ([61.0, 59.0], [59.0, 61.0]):
        judged = judge(tmp_path, {**GOOD_GAINS, ("ss", 1.62): values}, GOOD_ERRORS, gain="missed")
        assert judged["gain", "ss", 1.62] == 59.0


@pytest.mark.parametrize("gain,error,missed", [(59.999, 20.0, "gain"), (60.0, 20.001, "error"), (60.0, 20.0, None)])
def test_limits_are_judged_at_their_edge(gain, error, missed, tmp_path):
    gains = {**GOOD_GAINS, ("ff", 1.98): [gain]}
    errors = {**GOOD_ERRORS, ("ff", 1.98): [error]}
    judged = judge(tmp_path, gains, errors, gain="missed" if missed == "gain" else "met",
                   error="missed" if missed == "error" else "met")
    assert [name for name in ROWS if tc.outside(ROWS[name], judged[name, "ff", 1.98])] == ([missed] if missed else [])


FAULTS = {
    "says_met_but_missed": ({"gain": "met"}, {("ff", 1.98): [59.0]}, "values in"),
    "says_missed_but_met": ({"error": "missed"}, {}, "values in"),
    "not_measured": ({"gain": "not measured"}, {}, "was not measured"),
    "other_netlist": ({"schematic": False}, {}, "another netlist"),
    "missing_combination": ({}, {("ff", 1.98): []}, "no value of row gain at ff, 125 C, 1.98 V"),
}


@pytest.mark.parametrize("output,gains,words", FAULTS.values(), ids=FAULTS)
def test_judge_refuses_what_does_not_add_up(output, gains, words, tmp_path):
    gains = {key: value for key, value in {**GOOD_GAINS, **gains}.items() if value}
    with pytest.raises(SculpinError, match=re.escape(words)):
        judge(tmp_path, gains, GOOD_ERRORS, **output)


def test_row_without_a_verdict_fails(tmp_path):
    path = write_values(tmp_path, GOOD_GAINS, GOOD_ERRORS)
    output = "row gain, met on the schematic: 60 dB (at least 60) at ff\n"
    with pytest.raises(SculpinError, match="no verdict on row error"):
        tc.judge(output, path, ROWS, ["ss", "ff"], 125, [1.62, 1.98], "schematic")
    with pytest.raises(SculpinError, match="printed row gain twice"):
        tc.judge(signoff_output() + output, path, ROWS, ["ss", "ff"], 125, [1.62, 1.98], "schematic")


def complete():
    return HEADER + "".join(csv_line(row, corner, vdd, 1.0 if row == "error" else 70.0) for row in ROWS
                            for corner in ("ss", "ff") for vdd in (1.62, 1.98))


# each garbled line comes beside a whole set of good values, so a line that is passed over is caught
GARBLED = {
    "missing": None,
    "header": "row,where,value\n",
    "value": csv_line("gain", "ss", 1.62, "seventy"),
    "nan": csv_line("gain", "ss", 1.62, "nan"),
    "where": "gain,ss at 125,70,dB,schematic\n",
    "temperature": "gain,ss temp=27.0 vdd=1.62,70,dB,schematic\n",
    "corner": csv_line("gain", "tt", 1.62, 70),
    "netlist": csv_line("gain", "ss", 1.62, 70, "layout"),
}


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED)
def test_garbled_values_fail(text, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(complete())
    tc.judge(signoff_output(), path, ROWS, ["ss", "ff"], 125, [1.62, 1.98], "schematic")

    if text is None:
        path.unlink()
    elif text.startswith("row,"):
        path.write_text(complete().replace(HEADER, text))
    else:
        path.write_text(complete() + text)
    with pytest.raises(SculpinError, match=re.escape(str(path))):
        tc.judge(signoff_output(), path, ROWS, ["ss", "ff"], 125, [1.62, 1.98], "schematic")


# rows of the project's configuration

def test_rows_of_the_project():
    rows = tc.spec_rows(ROOT, "signoff/ota_sky130.toml")
    # the limits of signoff/ota_sky130.limits.toml and signoff/ota_sky130.toml, less the mismatch rows
    assert rows == {
        "dc_gain": {"min": 60, "max": None, "unit": "dB"}, "ugbw": {"min": 20, "max": None, "unit": "MHz"},
        "phase_margin": {"min": 60, "max": None, "unit": "deg"},
        "cmfb_phase_margin": {"min": 50, "max": None, "unit": "deg"},
        "cm_error": {"min": None, "max": 20, "unit": "mV"}, "supply_current": {"min": None, "max": 400, "unit": "uA"},
        "output_offset": {"min": None, "max": 20, "unit": "mV"}}


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(SculpinError, match="no signoff configuration"):
        tc.spec_rows(tmp_path, "signoff/ota_sky130.toml")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/ota_sky130.toml").write_text('include = "signoff/ota_sky130.limits.toml"\n')
    with pytest.raises(SculpinError, match="no limits file"):
        tc.spec_rows(tmp_path, "signoff/ota_sky130.toml")


# the whole run against a stand-in for signoff

FAKE = r'''
import json, pathlib, sys
settings = json.loads(pathlib.Path("fake.json").read_text())
with open("fake.log", "a") as log:
    log.write(json.dumps(sys.argv[1:]) + "\n")
if sys.argv[1] == "extract":
    if not settings.get("extract_writes_nothing"):
        pathlib.Path("build/extracted").mkdir(parents=True, exist_ok=True)
        pathlib.Path("build/extracted/fdota.spice").write_text(pathlib.Path("build/cells/sky130/fdota.spice").read_text())
    sys.exit(settings.get("extract_code", 0))
argv = sys.argv[1:]
option = lambda name: [argv[k + 1] for k, word in enumerate(argv) if word == name]
corners = option("--corner")[0].split(",")
at = dict(word.split("=") for word in option("--at"))
netlists = dict(word.split("=", 1) for word in option("-D"))
schematic = "--schematic" in argv
card = "/card/" in netlists["schematic"]
out = pathlib.Path(option("--out")[0], "spec")
out.mkdir(parents=True, exist_ok=True)
lines, verdicts = ["row,where,value,unit,netlist"], {}
for row, value in settings["values"].items():
    verdicts[row] = "met"
    for corner in corners:
        for vdd in at["vdd"].split(","):
            figure = value
            if card and [row, corner, vdd] == settings.get("miss", [None])[:3]:
                figure, verdicts[row] = settings["miss"][3], "missed"
            lines.append(f"{row},{corner} temp={float(at['temp'])} vdd={vdd},{figure},x,"
                         + ("schematic" if schematic else "layout"))
if not settings.get("no_values"):
    (out / "values.csv").write_text("\n".join(lines) + "\n")
for row, verdict in verdicts.items():
    print(f"row {row}, {verdict}" + " on the schematic" * schematic + ": 1 x (limit) at somewhere")
missed = "missed" in verdicts.values()
sys.exit(settings.get("code", 1 if missed else 0))
'''
VALUES = {"dc_gain": 70, "ugbw": 25, "phase_margin": 65, "cmfb_phase_margin": 70, "cm_error": 2, "supply_current": 210,
          "output_offset": 0.001}


@pytest.fixture
def project(tmp_path):
    """A copy of the files that a tc run reads, and a stand-in for signoff."""
    for name in ("signoff/ota_sky130.toml", "signoff/ota_sky130.limits.toml", "designs/sky130/fdota.toml",
                 "build/tables/sky130/passive.json"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    # the committed schematic stands for the built one, which the sign-off holds equal to it and which CI writes
    # only after the tests
    (tmp_path / "build/cells/sky130").mkdir(parents=True)
    shutil.copy(ROOT / "cells/sky130/fdota.spice", tmp_path / "build/cells/sky130/fdota.spice")
    # an extraction of an earlier layout, which the run must not take for its own
    (tmp_path / "build/extracted").mkdir()
    (tmp_path / "build/extracted/fdota.spice").write_text(".subckt fdota\n.ends fdota\n")
    fake = tmp_path / "fake_signoff"
    fake.write_text(f"#!{sys.executable}\n{FAKE}")
    fake.chmod(0o755)
    return tmp_path, fake


def run(project, monkeypatch, **settings):
    root, fake = project
    (root / "fake.json").write_text(json.dumps({"values": VALUES, **settings}))
    monkeypatch.chdir(root)
    return tc.main(["--kit", "sky130", "--out", str(root / "out"), "--jobs", "1", "--signoff", str(fake)])


def test_run_with_every_row_met(project, monkeypatch, capsys):
    assert run(project, monkeypatch) == 0
    root, _ = project
    assert "0 figures missed" in capsys.readouterr().out
    report = (root / "out/report.md").read_text()
    assert "(missed)" not in report and "| ff | 125 | 1.62 | 65 | 65 | 65 | 65 |" in report

    # 1 extraction and 24 runs: 3 resistor corners at 2 temperatures, flat and card, schematic and extracted
    calls = [json.loads(line) for line in (root / "fake.log").read_text().split("\n") if line]
    assert calls[0][0] == "extract" and len(calls) == 25
    # the card's schematic at high, 125 C: 0.0592 + (1 - 2.62e-3*100 + 2.7e-6*100**2)*12.5408 = 9.652912 um
    run_at = next(call for call in calls[1:] if "temp=125" in call and "ss" in call and any(
        word.startswith("schematic=") and "/card/" in word for word in call))
    netlist = Path(next(word for word in run_at if word.startswith("schematic="))[len("schematic="):])
    assert "XRZA d1 za vss sky130_fd_pr__res_xhigh_po_5p73 L=9.652912 mult=1" in netlist.read_text()


def test_missed_row_is_listed_and_fails_the_run(project, monkeypatch, capsys):
    assert run(project, monkeypatch, miss=["phase_margin", "ff", "1.62", 59.99]) == 1
    printed = capsys.readouterr().out
    misses = [line for line in printed.split("\n") if line.startswith("sculpin:tc:sky130:")]
    assert len(misses) == 4
    assert ("sculpin:tc:sky130:phase_margin 59.99 deg (at least 60) at ff, 125 C, 1.62 V on the schematic with the "
            "card's resistor bodies") in misses
    assert "| ff | -40 | 1.62 | 65 | 59.99 (missed) | 65 | 59.99 (missed) |" in (project[0] / "out/report.md").read_text()


@pytest.mark.parametrize("settings,words", [
    ({"code": 2}, "exited with 2"),
    ({"code": 0, "miss": ["phase_margin", "ff", "1.62", 59.99]}, "against its own verdicts"),
    ({"code": 1}, "against its own verdicts"),
    ({"no_values": True}, "wrote no values"),
    ({"extract_code": 1}, "signoff extract exited with 1"),
    ({"extract_writes_nothing": True}, "signoff extract exited with 0 and wrote no"),
], ids=["error", "zero_on_a_miss", "one_without_a_miss", "no_values", "extraction_error", "extraction_missing"])
def test_run_that_cannot_be_judged_fails(settings, words, project, monkeypatch, capsys):
    earlier = project[0] / "out/report.md"
    earlier.parent.mkdir()
    earlier.write_text("an earlier report\n")
    assert run(project, monkeypatch, **settings) == 1
    assert words in capsys.readouterr().err
    assert not earlier.exists()


def test_run_without_a_schematic_fails(project, monkeypatch, capsys):
    (project[0] / "build/cells/sky130/fdota.spice").unlink()
    assert run(project, monkeypatch) == 1
    assert "no schematic" in capsys.readouterr().err
