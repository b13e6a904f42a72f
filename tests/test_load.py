import re

import pytest

from conftest import ROOT

BENCHES = ROOT / "benches"
# capacitors from an output to ground, counted in each bench: one on each output of each copy of the
# cell; the start-up bench holds its outputs with sources and has none
LOADS = {"ac.sp": 2, "cmfb.sp": 2, "dc.sp": 6, "noise.sp": 2, "startup.sp": 0}


def loads(text):
    """The value of every capacitor between an output node and ground, whatever its name."""
    found = []
    for line in text.split("\n"):
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        nodes = {words[1].lower(), words[2].lower()}
        if any(node.startswith("out") for node in nodes) and nodes & {"0", "gnd", "vss"}:
            found.append(words[3])
    return found


def parameters(text, name):
    return re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)\s*$", text)


def test_every_bench_is_listed():
    assert sorted(path.name for path in BENCHES.glob("*.sp")) == sorted(LOADS)


@pytest.mark.parametrize("bench", sorted(LOADS))
def test_every_load_capacitor_takes_cload(bench):
    found = loads((BENCHES / bench).read_text())

    assert len(found) == LOADS[bench]
    assert found == ["{cload}"] * LOADS[bench]


@pytest.mark.parametrize("bench", [name for name, count in LOADS.items() if count])
def test_bench_sets_the_specified_load_once(bench):
    assert parameters((BENCHES / bench).read_text(), "cload") == ["2p"]


@pytest.mark.parametrize("line, value", [("cloadp outp 0 2p", "2p"), ("c1 0 outnup 2p", "2p"), ("CLOADN OUTN VSS 2P", "2P"),
                                         ("cx outp 0 {cload*4}", "{cload*4}")])
def test_a_fixed_or_renamed_load_is_found(line, value):
    assert loads(f"title\n{line}\ncinp inp sp 1\n") == [value]


def test_feedback_and_coupling_capacitors_are_no_load():
    assert loads("title\ncfbpup outnup inpup {cfb}\ncinp inp sp 1\n* cload outp 0 2p\n") == []
