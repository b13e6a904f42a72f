import shutil
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from sculpin import SculpinError, circuit, cli, design, layout
from sculpin.layout import export, fdota, rows
from sculpin.layout.tech import technology

ROOT = Path(__file__).resolve().parents[1]


def sized():
    return design.load(design.design_path(ROOT, "sky130"), "sky130")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("layout")
    return layout.build(sized(), root)


def test_garbled_design_fails_with_one_line_and_writes_nothing(tmp_path, monkeypatch, capsys):
    target = design.design_path(tmp_path, "sky130")
    target.parent.mkdir(parents=True)
    target.write_text('kit = "sky130"\n[mos.input\nw = 4.0\n')
    monkeypatch.chdir(tmp_path)

    assert cli.main(["layout", "--kit", "sky130"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("sculpin layout: ") and error.count("\n") == 1
    assert not (tmp_path / "build").exists()


def test_unknown_kit_fails_before_drawing(tmp_path):
    with pytest.raises(SculpinError, match="no layout technology"):
        technology("nokit")
    assert not (tmp_path / "build").exists()


def test_every_port_is_labelled_on_metal_in_the_top_cell(built):
    gds = Path(built[0])
    assert gds.name == "fdota.gds"
    read = kdb.Layout()
    read.read(str(gds))
    top = read.top_cell()
    assert top.name == "fdota"

    tech = technology("sky130")
    metals = {number: name for (name, purpose), (number, datatype) in tech.layers.items()
              if name.startswith("met") and purpose == "drawing"}
    found = set()
    for index in read.layer_indexes():
        info = read.get_info(index)
        for shape in top.shapes(index).each():
            if not shape.is_text() or info.layer not in metals:
                continue
            drawing = read.find_layer(info.layer, tech.gds_layer(metals[info.layer])[1])
            point = shape.text.trans.disp
            under = top.shapes(drawing).each_touching(kdb.Box(point, point)) if drawing is not None else []
            if any(True for _ in under):
                found.add(shape.text.string)
    assert found >= set(circuit.PORTS)


def test_fallback_report_names_every_part_or_none(built):
    report = Path(built[1])
    assert report.name == "fdota.fallback.txt"
    lines = report.read_text().splitlines()
    assert lines[0].startswith("#")
    parts = [line for line in lines if not line.startswith("#")]
    assert parts == ["none"] or (parts and all(": " in line for line in parts))


def test_off_grid_part_falls_back_to_klayout(tmp_path):
    tech = technology("sky130")
    good = export.Part("good")
    good.wire("stub", (0, 0), (0, 2000))
    bad = export.Part("bad")
    bad.via("trunk", (130, 0))
    fallback = export.build_laygo(tech, {}, [good, bad], "probe", tmp_path / "probe.gds")
    assert [part.name for part in fallback] == ["bad"]
    assert "off the trunk grid" in bad.reason

    merged = export.merge(tech, tmp_path / "probe.gds", [], fallback, [], "probe", tmp_path / "merged.gds")
    cell = merged.cell("probe")
    assert [instance.trans.disp.x for instance in cell.each_inst()] == [130]


def test_input_pair_is_common_centroid_with_shared_source():
    order = rows.interleave(["A"] * 4, ["B"] * 4)
    assert "".join(order) == "ABBAABBA"
    fingers = [rows.Finger(name, "g" + name, ("d" + name, "tail"), (4.0, 0.5)) for name in order]
    strips = rows.strips(fingers)
    assert len(strips) == 1
    shared = strips[0].diffusions[1:-1]
    assert all(net == "tail" for net in shared[::2])


def test_gate_wiring_follows_the_topology(monkeypatch):
    swapped = tuple((name, group, polarity, drain, {"cms": "vcm", "vcm": "cms"}[gate] if name in ("M8", "M9") else gate, source)
                    for name, group, polarity, drain, gate, source in circuit.TRANSISTORS)
    monkeypatch.setattr(circuit, "TRANSISTORS", swapped)
    plan = fdota.Floorplan(sized(), technology("sky130")).plan()
    gates = {}
    for group in plan.groups:
        for strip in group.strips:
            for device, gate in zip(strip.devices, strip.gates):
                gates.setdefault(device, set()).add(gate)
    assert gates["M8"] == {"vcm"} and gates["M9"] == {"cms"}


@pytest.mark.parametrize("length, segments", [(68.0, 4), (68.27, 4), (12.0, 1)])
def test_sense_resistors_are_cut_into_segments_of_their_length(length, segments):
    table = tomllib.loads(design.design_path(ROOT, "sky130").read_text())
    table["res"]["sense"]["l"] = length
    plan = fdota.Floorplan(design.parse(table, "sky130"), technology("sky130")).plan()
    group = next(group for group in plan.groups if group.kind == "res")
    sense = next(primitive for primitive in group.primitives if primitive.size["nx"] > 1)
    assert sense.size["nx"] == 2 * segments + 2
    assert abs(sense.size["l"] * segments - length) <= 0.0025 * segments + 1e-9


def test_magic_is_installed():
    assert shutil.which("magic"), "batch Magic draws the SKY130 primitives"
