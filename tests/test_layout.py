import shutil
import subprocess
import tomllib
import types
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import sculpin
from sculpin import circuit, cli, design, layout
from sculpin.layout import export, fdota, rows
from sculpin.layout.tech import technology

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def sized():
    return design.load(design.design_path(ROOT, "sky130"), "sky130")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("layout")
    return layout.build(sized(), root)


def work_copy(folder):
    shutil.copytree(ROOT / "designs", folder / "designs")
    return folder


def assert_fails_with_one_line(done, folder, words):
    lines = done.stderr.strip().split("\n")
    assert done.returncode == 1, done.stderr
    assert len(lines) == 1 and lines[0].startswith("sculpin layout: "), done.stderr
    assert words in lines[0]
    assert done.stdout == ""
    assert not (folder / "build").exists()


def trunk_positions(root):
    """The trunk x of each net, planned again on the primitives that the build in root has drawn."""
    tech = technology("sky130")
    plan = fdota.Floorplan(sized(), tech).plan()
    devices = plan.primitives()
    folder = Path(root, "build", "layout", "sky130", "primitives")
    templates = tech.templates(devices, {device.name: folder / f"{device.name}.gds" for device in devices})
    plan.place_rows(templates)
    plan.route(templates)
    return plan.trunks


def test_garbled_design_fails_with_one_line_and_writes_nothing(tmp_path, monkeypatch, capsys):
    target = design.design_path(tmp_path, "sky130")
    target.parent.mkdir(parents=True)
    target.write_text('kit = "sky130"\n[mos.input\nw = 4.0\n')
    monkeypatch.chdir(tmp_path)

    assert cli.main(["layout", "--kit", "sky130"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("sculpin layout: ") and error.count("\n") == 1
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("kit, words", [("nokit", "unknown kit 'nokit'"),
                                       ("sg13g2", "kit 'sg13g2' has no layout technology description yet")])
def test_kit_without_layout_fails_with_one_line(kit, words, tmp_path):
    done = sculpin(work_copy(tmp_path), "layout", "--kit", kit)

    assert_fails_with_one_line(done, tmp_path, words)


def test_unset_pdk_root_fails_with_one_line(tmp_path):
    done = sculpin(work_copy(tmp_path), "layout", "--kit", "sky130", unset=["PDK_ROOT"])

    assert_fails_with_one_line(done, tmp_path, "PDK_ROOT is not set")


def test_empty_pdk_root_fails_with_one_line(tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    work = work_copy(tmp_path / "work")
    done = sculpin(work, "layout", "--kit", "sky130", PDK_ROOT=str(empty))

    assert_fails_with_one_line(done, work, f"PDK_ROOT={empty} holds no sky130A/libs.tech/magic/sky130A.magicrc")


def test_every_port_is_labelled_once_on_its_own_trunk(built):
    gds = Path(built[0])
    assert gds.name == "fdota.gds"
    read = kdb.Layout()
    read.read(str(gds))
    top = read.top_cell()
    assert top.name == "fdota"

    # labels of the top cell
    tech = technology("sky130")
    labels = {}
    for index in read.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text.string, []).append((read.get_info(index), shape.text.trans.disp))
    assert sorted(labels) == sorted(circuit.PORTS)
    assert all(len(found) == 1 for found in labels.values()), labels

    # the merge draws metal and a pin box under every label, so those boxes are left out
    layer = tech.description.LABEL_LAYER
    metal = read.find_layer(*tech.gds_layer(layer))
    pin = read.find_layer(*tech.gds_layer(layer, "pin"))
    pin_boxes = {shape.bbox() for shape in top.shapes(pin).each()}
    trunks = kdb.Region()
    for shape in top.shapes(metal).each():
        if shape.bbox() not in pin_boxes:
            trunks.insert(shape.polygon)
    trunks.merge()

    planned = trunk_positions(gds.parents[3])
    for net, [(info, point)] in labels.items():
        assert (info.layer, info.datatype) == tech.gds_layer(layer, "label"), net
        under = [polygon for polygon in trunks.each() if polygon.inside(point)]
        assert len(under) == 1, f"{net} label at {point} lies on {len(under)} trunks"
        assert under[0].bbox().center().x == planned[net], f"{net} label lies on the trunk at x = {under[0].bbox().center().x}"


def test_committed_design_draws_every_part_in_laygo2(built):
    report = Path(built[1])
    assert report.name == "fdota.fallback.txt"
    lines = report.read_text().splitlines()
    assert lines[0].startswith("#")
    assert [line for line in lines if not line.startswith("#")] == ["none"]


@pytest.mark.parametrize("xy, words", [((130, 0), "(130, 0) nm is off the trunk grid"),
                                       ((405, 0), "(405, 0) nm is off the trunk grid"),
                                       ((400, 3), "(400, 3) nm is off the trunk grid")])
def test_off_grid_part_falls_back_to_klayout(xy, words, tmp_path):
    tech = technology("sky130")
    good = export.Part("good")
    good.wire("stub", (0, 0), (0, 2000))
    good.via("trunk", (400, 0))
    bad = export.Part("bad")
    bad.via("trunk", xy)
    fallback = export.build_laygo(tech, {}, [good, bad], "probe", tmp_path / "probe.gds")
    assert [part.name for part in fallback] == ["bad"]
    assert words in bad.reason

    merged = export.merge(tech, tmp_path / "probe.gds", [], fallback, [], "probe", tmp_path / "merged.gds")
    cell = merged.cell("probe")
    assert sorted((instance.trans.disp.x, instance.trans.disp.y) for instance in cell.each_inst()) == sorted([(400, 0), xy])


def test_mirrored_instance_falls_back_to_klayout(tmp_path):
    from laygo2.object.template import NativeInstanceTemplate

    tech = technology("sky130")
    native = NativeInstanceTemplate(libname="probe", cellname="probe_cell", bbox=[[0, 0], [100, 100]])
    mirrored = types.SimpleNamespace(generate=lambda name: native.generate(name=name, transform="MX"))
    part = export.Part("mirrored")
    part.place("probe_cell", (0, 0))
    fallback = export.build_laygo(tech, {"probe_cell": types.SimpleNamespace(laygo=mirrored)}, [part],
                                  "probe", tmp_path / "probe.gds")

    assert fallback == [part]
    assert "drops the MX transform" in part.reason


def test_other_error_in_a_part_ends_the_build(tmp_path):
    part = export.Part("stray")
    part.place("undrawn_cell", (0, 0))

    with pytest.raises(KeyError, match="undrawn_cell"):
        export.build_laygo(technology("sky130"), {}, [part], "probe", tmp_path / "probe.gds")
    assert not (tmp_path / "probe.gds").exists()


def test_programming_error_in_laygo2_step_fails_the_command(tmp_path):
    tree = tmp_path / "tree"
    for folder in ("sculpin", "designs"):
        shutil.copytree(ROOT / folder, tree / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(CASES / "layout_place_type_error.patch")], cwd=tree, check=True,
                   capture_output=True)

    done = sculpin(tree, "layout", "--kit", "sky130", package=tree)

    assert done.returncode != 0
    assert "TypeError: on_grid()" in done.stderr, done.stderr
    assert str(tree / "sculpin" / "layout" / "export.py") in done.stderr
    assert not any(path.exists() for path in layout.output_paths(tree, "sky130"))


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
