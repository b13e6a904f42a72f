import re
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT, sculpin
from sculpin import SculpinError, cli, design, netlist, predict, proof, sizing

COMMITTED = design.design_path(ROOT, "sky130").read_text()

# sizes read from designs/sky130/fdota.toml and nets from circuit.py, with W as w times nf
EXPECTED_LINES = {
    "nmos": "XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4 m=1",
    "pmos": "XM6A outp d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=48 nf=12 m=1",
    "resistor": "XRSA outp cms vss sky130_fd_pr__res_xhigh_po_0p35 L=77.7 mult=1",
    "capacitor": "XCCA za outp sky130_fd_pr__cap_mim_m3_1 W=16.8 L=16.8 m=1",
}


def set_key(text, section, key, value):
    """The design text with one key of one section given a new value."""
    pattern = rf"(^\[{re.escape(section)}\]\n(?:(?!\[).*\n)*?){key} = .*$"
    edited, count = re.subn(pattern, rf"\g<1>{key} = {value}", text, flags=re.M)
    assert count == 1, f"no {key} in [{section}]"
    return edited


def set_top_key(text, key, value):
    edited, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", text, count=1, flags=re.M)
    assert count == 1 and edited.index(f"{key} =") < re.search(r"(?m)^\[", edited).start(), f"no top-level {key}"
    return edited


def drop_section(text, section):
    edited, count = re.subn(rf"^\[{re.escape(section)}\]\n(?:(?!\[).*\n)*", "", text, flags=re.M)
    assert count == 1, f"no [{section}]"
    return edited


GARBLED = {
    "bad_toml": (COMMITTED.replace("[mos.input]", "[mos.input", 1), "TOML"),
    "missing_group": (drop_section(COMMITTED, "mos.tail"), "mos.tail"),
    "negative_width": (set_key(COMMITTED, "mos.input", "w", "-4.0"), "mos.input.w"),
    "off_grid_length": (set_key(COMMITTED, "mos.second", "l", "0.352"), "grid"),
    "zero_fingers": (set_key(COMMITTED, "mos.load", "nf", "0"), "mos.load.nf"),
    "unknown_key": (COMMITTED.replace("[mos.input]\n", "[mos.input]\nm = 2\n", 1), "unknown key 'm'"),
    "missing_ibias": (COMMITTED.replace("ibias_ua = 10.0\n", "", 1), "ibias_ua is missing"),
    "other_kit": (set_top_key(COMMITTED, "kit", '"sg13g2"'), "kit is 'sg13g2', not 'sky130'"),
    "resistor_width_off_list": (set_key(COMMITTED, "res.sense", "w", "0.5"),
                                "res.sense.w = 0.5 is none of the resistor widths of kit sky130"),
}
IBIAS_REFUSED = {"zero": "0.0", "negative": "-10.0", "limit": "1000.0", "just_above_limit": "1000.001",
                 "boolean": "true", "text": '"10"'}
IBIAS_ACCEPTED = {"small": "0.001", "just_below_limit": "999.999"}


def tree(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def work_copy(folder, text=COMMITTED, kit="sky130"):
    target = design.design_path(folder, kit)
    target.parent.mkdir(parents=True)
    target.write_text(text)
    return folder


def assert_fails_cleanly(folder, arguments, words):
    before = tree(folder)
    done = sculpin(folder, *arguments)
    lines = done.stderr.strip().split("\n")
    assert done.returncode == 1, done.stderr
    assert len(lines) == 1 and lines[0].startswith("sculpin netlist: "), done.stderr
    assert words in lines[0]
    assert done.stdout == ""
    assert tree(folder) == before


def test_netlist_writes_one_line_of_each_device_kind(tmp_path):
    before = tree(work_copy(tmp_path))
    done = sculpin(tmp_path, "netlist", "--kit", "sky130")
    written = tmp_path / "build/cells/sky130/fdota.spice"

    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == str(written)
    after = tree(tmp_path)
    assert after.keys() - before.keys() == {written.relative_to(tmp_path)}
    assert {path: after[path] for path in before} == before
    lines = written.read_text().split("\n")
    missing = {kind: line for kind, line in EXPECTED_LINES.items() if line not in lines}
    assert not missing, missing


def test_capacitor_line_gives_width_before_length():
    sized = design.parse(tomllib.loads(set_key(COMMITTED, "cap.bypass", "l", "6.0")), "sky130")

    assert "XCSA cms outp sky130_fd_pr__cap_mim_m3_1 W=7.5 L=6 m=1" in netlist.text(sized).split("\n")


def test_unknown_kit_fails_with_one_line(tmp_path):
    assert_fails_cleanly(work_copy(tmp_path), ["netlist", "--kit", "nokit"], "'nokit'")


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_design_fails_with_one_line(case, tmp_path):
    text, words = GARBLED[case]
    assert text != COMMITTED
    assert_fails_cleanly(work_copy(tmp_path, text), ["netlist", "--kit", "sky130"], words)


@pytest.mark.parametrize("case", IBIAS_REFUSED)
def test_bias_current_out_of_range_fails_with_one_line(case, tmp_path):
    text = set_top_key(COMMITTED, "ibias_ua", IBIAS_REFUSED[case])
    assert_fails_cleanly(work_copy(tmp_path, text), ["netlist", "--kit", "sky130"],
                         "is not a number of microamperes above 0 and below 1000")


@pytest.mark.parametrize("case", IBIAS_ACCEPTED)
def test_bias_current_inside_range_is_accepted(case, tmp_path):
    text = set_top_key(COMMITTED, "ibias_ua", IBIAS_ACCEPTED[case])
    done = sculpin(work_copy(tmp_path, text), "netlist", "--kit", "sky130")

    assert done.returncode == 0, done.stderr
    assert (tmp_path / "build/cells/sky130/fdota.spice").is_file()


def test_design_read_for_another_kit_fails():
    with pytest.raises(SculpinError, match="kit is 'sky130', not 'sg13g2'"):
        design.parse(tomllib.loads(COMMITTED), "sg13g2")


def test_kit_without_resistor_widths_refuses_every_width(tmp_path):
    text = set_top_key(COMMITTED, "kit", '"sg13g2"')
    assert_fails_cleanly(work_copy(tmp_path, text, "sg13g2"), ["netlist", "--kit", "sg13g2"],
                         "kit sg13g2 has no list of resistor widths yet")


def test_committed_netlist_names_its_generator_first():
    first = (ROOT / "cells/sky130/fdota.spice").read_text().split("\n")[0]

    assert first.startswith("*") and "sculpin netlist --kit sky130" in first


def calls_of_size(monkeypatch):
    calls = []
    monkeypatch.setattr(predict, "clear", lambda folder: calls.append(("clear", Path(folder))))
    monkeypatch.setattr(sizing, "size", lambda kit, root, **options: calls.append(
        ("size", kit, Path(root), Path(options["targets_file"]))) or "result")
    monkeypatch.setattr(predict, "write", lambda result, root, folder=None: calls.append(
        ("write", result, Path(folder))) or Path(folder, "fdota.toml"))
    return calls


def test_size_reads_and_writes_the_given_files(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    calls = calls_of_size(monkeypatch)

    assert cli.main(["size", "--kit", "sky130", "--targets", "light.toml", "--out", "light"]) == 0
    assert calls == [("clear", Path("light")), ("size", "sky130", tmp_path, Path("light.toml")),
                     ("write", "result", Path("light"))]


def test_size_defaults_to_the_committed_targets_and_build_sizing(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    calls = calls_of_size(monkeypatch)

    assert cli.main(["size", "--kit", "sky130"]) == 0
    assert calls == [("clear", tmp_path / "build/sizing/sky130"),
                     ("size", "sky130", tmp_path, tmp_path / "designs/sky130/targets.toml"),
                     ("write", "result", tmp_path / "build/sizing/sky130")]


def calls_of_proof(monkeypatch):
    calls = []
    monkeypatch.setattr(proof, "write", lambda kit, root, targets, sized, folder, jobs=None: calls.append(
        (kit, Path(root), Path(targets), Path(sized), Path(folder), jobs)) or Path(folder, "table.md"))
    return calls


def test_proof_reads_and_writes_the_given_files(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    calls = calls_of_proof(monkeypatch)

    arguments = ["proof", "--kit", "sky130", "--targets", "light.toml", "--design", "light/fdota.toml", "--out", "proof"]
    assert cli.main(arguments + ["--jobs", "2"]) == 0
    assert calls == [("sky130", tmp_path, Path("light.toml"), Path("light/fdota.toml"), Path("proof"), 2)]


def test_proof_defaults_to_the_committed_files_and_build_proof(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    calls = calls_of_proof(monkeypatch)

    assert cli.main(["proof", "--kit", "sky130"]) == 0
    assert calls == [("sky130", tmp_path, tmp_path / "designs/sky130/targets.toml",
                      tmp_path / "designs/sky130/fdota.toml", tmp_path / "build/proof/sky130", None)]


def one_line_failure(done, command):
    lines = done.stderr.strip().split("\n")
    assert done.returncode == 1, done.stderr
    assert len(lines) == 1 and lines[0].startswith(f"sculpin {command}: "), done.stderr
    assert done.stdout == ""
    return lines[0]


def test_failed_sizing_leaves_no_earlier_design(tmp_path):
    earlier = tmp_path / "light" / "fdota.toml"
    earlier.parent.mkdir()
    earlier.write_text(COMMITTED)
    (tmp_path / "light" / "notes.txt").write_text("kept")
    garbled = tmp_path / "light.toml"
    garbled.write_text(sizing.targets_path(ROOT, "sky130").read_text().replace("[margins]", "[margins", 1))

    line = one_line_failure(sculpin(tmp_path, "size", "--kit", "sky130", "--targets", str(garbled), "--out", "light"), "size")

    assert "not valid TOML" in line and str(garbled) in line
    assert not earlier.exists()
    assert (tmp_path / "light" / "notes.txt").read_text() == "kept"


def test_proof_of_a_design_without_its_targets_fails_with_one_line(tmp_path):
    sized = tmp_path / "fdota.toml"
    sized.write_text(re.sub(r"(?m)^\[prediction\.targets\]\n(?:(?!\[).*\n)*", "", COMMITTED))
    targets = sizing.targets_path(ROOT, "sky130")

    done = sculpin(tmp_path, "proof", "--kit", "sky130", "--targets", str(targets), "--design", str(sized), "--out", "proof")
    line = one_line_failure(done, "proof")

    assert str(targets) in line and str(sized) in line
    assert not (tmp_path / "proof").exists()


def test_size_and_proof_of_a_targets_file_elsewhere(tmp_path):
    targets = tmp_path / "variant.toml"
    committed = sizing.targets_path(ROOT, "sky130")
    targets.write_text("# the committed targets under another name\n" + committed.read_text())
    kept = ROOT / "build/sizing/sky130/fdota.toml"
    before = kept.stat().st_mtime_ns if kept.exists() else None

    done = sculpin(ROOT, "size", "--kit", "sky130", "--targets", str(targets), "--out", str(tmp_path / "sized"))
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == str(tmp_path / "sized/fdota.toml")
    record = tomllib.loads((tmp_path / "sized/fdota.toml").read_text())["prediction"]["targets"]
    assert record["file"] == str(targets) and record["load_pf"] == 2.0
    assert record["digest"] == predict.targets_digest(sizing.load_targets(committed, "sky130"))
    assert (kept.stat().st_mtime_ns if kept.exists() else None) == before

    done = sculpin(ROOT, "proof", "--kit", "sky130", "--targets", str(targets), "--design", str(tmp_path / "sized/fdota.toml"),
                   "--out", str(tmp_path / "proof"), "--jobs", "3")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == str(tmp_path / "proof/table.md")
    assert (tmp_path / "proof/runs/tt_27_1.8/ac/deck.sp").is_file()
