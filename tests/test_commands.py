import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT
from sculpin import design, netlist

COMMITTED = design.design_path(ROOT, "sky130").read_text()


def set_key(text, section, key, value):
    """The design text with one key of one section given a new value."""
    pattern = rf"(^\[{re.escape(section)}\]\n(?:(?!\[).*\n)*?){key} = .*$"
    edited, count = re.subn(pattern, rf"\g<1>{key} = {value}", text, flags=re.M)
    assert count == 1, f"no {key} in [{section}]"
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
}


def sculpin(folder, *arguments):
    paths = [str(ROOT), *filter(None, os.environ.get("PYTHONPATH", "").split(os.pathsep))]
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(paths))
    return subprocess.run([sys.executable, "-m", "sculpin", *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=60)


def tree(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def work_copy(folder, text=COMMITTED):
    target = design.design_path(folder, "sky130")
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


def test_netlist_writes_the_committed_netlist(tmp_path):
    done = sculpin(work_copy(tmp_path), "netlist", "--kit", "sky130")

    assert done.returncode == 0, done.stderr
    assert (tmp_path / "build/cells/sky130/fdota.spice").read_text() == (ROOT / "cells/sky130/fdota.spice").read_text()


def test_unknown_kit_fails_with_one_line(tmp_path):
    assert_fails_cleanly(work_copy(tmp_path), ["netlist", "--kit", "nokit"], "'nokit'")


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_design_fails_with_one_line(case, tmp_path):
    text, words = GARBLED[case]
    assert text != COMMITTED
    assert_fails_cleanly(work_copy(tmp_path, text), ["netlist", "--kit", "sky130"], words)


def test_committed_netlist_is_rebuilt_exactly():
    rebuilt = netlist.text(design.load(design.design_path(ROOT, "sky130"), "sky130"))

    assert (ROOT / "cells/sky130/fdota.spice").read_text() == rebuilt


def test_committed_netlist_names_its_generator_first():
    first = (ROOT / "cells/sky130/fdota.spice").read_text().split("\n")[0]

    assert first.startswith("*") and "sculpin netlist --kit sky130" in first
