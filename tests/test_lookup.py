import json
import math

import numpy as np
import pytest

from sculpin import SculpinError, lookup, tables

NMOS = "sky130_fd_pr__nfet_01v8"
GRID = tables.Grid(4.0, (0.25, 0.5, 1.0, 2.0), (0.0, 0.3, 0.6), 1.0, step=0.05, noise_step=0.25)
SLOPE = 0.1
BEND = 5.0


def threshold(vsb, vds):
    # body effect and DIBL
    return 0.4 + 0.1 * vsb - 0.05 * vds


def current(length, vsb, vgs, vds):
    """A current whose logarithm is quadratic in every voltage, which the asinh-log interpolation reproduces, and
    whose gm/ID falls linearly with the overdrive."""
    overdrive = vgs - threshold(vsb, vds)
    return 1e-6 * np.exp(overdrive / SLOPE - BEND * overdrive ** 2 + 0.3 * vds) / length


def columns(scale=1.0):
    lengths, vsb, vgs, vds = np.meshgrid(GRID.lengths_um, GRID.vsb_v, GRID.voltages(), GRID.voltages(), indexing="ij")
    noise_vds = np.meshgrid(GRID.lengths_um, GRID.vsb_v, GRID.voltages(), GRID.noise_voltages(), indexing="ij")[3]
    noise_shape = noise_vds.shape
    drain = scale * current(lengths, vsb, vgs, vds)
    gm = drain * (1 / SLOPE - 2 * BEND * (vgs - threshold(vsb, vds)))
    return {"id_w": drain, "gm_w": gm, "gds_w": 0.01 * drain, "gmb_w": 0.2 * gm,
            "cgg_w": 1e-15 * (1 + vgs), "cgs_w": 0.7e-15 * (1 + vgs), "cgd_w": 0.2e-15 + 0 * vgs,
            "cdd_w": 0.4e-15 + 0.1e-15 * vds, "cdg_w": 0.3e-15 + 0.1e-15 * vgs, "cds_w": -0.1e-15 * (1 + vds),
            "csg_w": 0.6e-15 * (1 + vgs), "csd_w": -0.05e-15 * vds, "css_w": 0.9e-15 + 0.5e-15 * vgs - 0.1e-15 * vsb,
            "vth": threshold(vsb, vds) + 0 * vgs,
            "sth_w": np.full(noise_shape, 4e-24), "sfl_w": np.full(noise_shape, 1e-17), "ef": np.full(noise_shape, 0.9),
            "vth_slope": np.zeros(len(GRID.lengths_um))}


def write(root, corner="tt", temp=27, device=NMOS, scale=1.0, **changes):
    folder = root / "build" / "tables" / "sky130"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "index.json").write_text("{}\n")
    made = columns(scale)
    made.update(changes)
    path = folder / tables.table_name(device, corner, temp)
    tables.write_table(path, "sky130", device, corner, temp, GRID, made, "45")
    return path


@pytest.fixture
def built(tmp_path):
    write(tmp_path)
    return tmp_path


def test_interpolation_reproduces_an_exponential_between_grid_points(built):
    point = dict(L=0.7, vgs=0.537, vds=0.61, vsb=0.17)
    # threshold 0.4 + 0.017 - 0.0305 = 0.3865 V and overdrive 0.1505 V, so gm/ID = 10 - 10*0.1505 = 8.495 /V
    overdrive = 0.1505
    expected = 1e-6 * math.exp(overdrive / SLOPE - BEND * overdrive ** 2 + 0.3 * 0.61) / 0.7

    assert lookup.look("sky130", NMOS, "id_w", root=built, **point) == pytest.approx(expected, rel=1e-4, abs=0)
    assert lookup.look("sky130", NMOS, "gm_id", root=built, **point) == pytest.approx(8.495, rel=1e-4, abs=0)
    assert lookup.look("sky130", NMOS, "gm_gds", root=built, **point) == pytest.approx(849.5, rel=1e-4, abs=0)
    assert lookup.look("sky130", NMOS, "vth", root=built, **point) == pytest.approx(0.3865, rel=1e-6, abs=0)
    assert lookup.look("sky130", NMOS, "cgg_w", root=built, **point) == pytest.approx(1.537e-15, rel=1e-4, abs=0)
    assert lookup.look("sky130", NMOS, "css_w", root=built, **point) == pytest.approx(1.1515e-15, rel=1e-4, abs=0)
    # gm/Cgg is not exponential in vgs, so its interpolation is near but not exact
    assert lookup.look("sky130", NMOS, "ft", root=built, **point) == pytest.approx(
        expected * 8.495 / (2 * math.pi * 1.537e-15), rel=1e-3, abs=0)


@pytest.mark.parametrize("vds, vsb, vgs", [(0.5, 0.0, 0.575), (0.5, 0.45, 0.62), (0.9, 0.45, 0.6), (0.9, 0.17, 0.572)])
def test_gm_id_gives_the_gate_voltage_of_each_body_and_drain_voltage(built, vds, vsb, vgs):
    # gm/ID = 8 at an overdrive of 0.2 V above 0.4 + 0.1*vsb - 0.05*vds, where ID = 1e-6/L*exp(2 - 0.2 + 0.3*vds)
    found = lookup.table("sky130", NMOS, root=built)
    drain = 1e-6 * math.exp(1.8 + 0.3 * vds) / 0.7

    assert found.vgs_for(8.0, 0.7, vds, vsb) == pytest.approx(vgs, rel=0, abs=1e-6)
    assert lookup.look("sky130", NMOS, "vgs", L=0.7, gm_id=8.0, vds=vds, vsb=vsb, root=built) == pytest.approx(
        vgs, rel=0, abs=1e-6)
    assert lookup.look("sky130", NMOS, "id_w", L=0.7, gm_id=8.0, vds=vds, vsb=vsb, root=built) == pytest.approx(
        drain, rel=1e-4, abs=0)


def test_noise_adds_flicker_at_its_exponent(built):
    # 4e-24 + 1e-17 / 1000**0.9 = 4e-24 + 2.0e-20
    assert lookup.look("sky130", NMOS, "noise_w", L=0.5, vgs=0.5, vds=0.6, frequency=1e3, root=built) == pytest.approx(
        4e-24 + 1e-17 / 1e3 ** 0.9, rel=1e-6, abs=0)


@pytest.mark.parametrize("axis, inside, outside", [
    ("L", 0.25, 0.2499), ("L", 2.0, 2.001), ("vgs", 0.0, -0.001), ("vgs", 1.0, 1.001),
    ("vds", 0.0, -0.001), ("vds", 1.0, 1.001), ("vsb", 0.0, -0.001), ("vsb", 0.6, 0.601)])
def test_a_request_past_a_grid_edge_is_refused(built, axis, inside, outside):
    point = dict(L=0.5, vgs=0.5, vds=0.5, vsb=0.3)
    point[axis] = inside
    lookup.look("sky130", NMOS, "id_w", root=built, **point)
    point[axis] = outside

    with pytest.raises(SculpinError, match=f"{axis} = {outside:g} lies outside"):
        lookup.look("sky130", NMOS, "id_w", root=built, **point)


def ekv(length, vsb, vgs, vds):
    # gm/ID falls from 1/(2*0.05) at weak inversion towards zero in strong inversion
    x = np.exp((vgs - 0.4) / (2 * 0.05))
    return 1e-6 * np.log1p(x) ** 2 / length + 0 * vds + 0 * vsb


def ekv_gm(length, vsb, vgs, vds):
    x = np.exp((vgs - 0.4) / (2 * 0.05))
    return 1e-6 * 2 * np.log1p(x) * x / (1 + x) / (2 * 0.05) / length + 0 * vds + 0 * vsb


def test_gm_id_inverts_to_the_gate_voltage(tmp_path):
    axes = np.meshgrid(GRID.lengths_um, GRID.vsb_v, GRID.voltages(), GRID.voltages(), indexing="ij")
    write(tmp_path, id_w=ekv(*axes), gm_w=ekv_gm(*axes))
    found = lookup.table("sky130", NMOS, root=tmp_path)
    ratio = found.value("gm_id", 0.5, 0.55, 0.5)

    assert found.vgs_for(ratio, 0.5, 0.5) == pytest.approx(0.55, abs=1e-9)
    # between grid points the inverse is the gate voltage where the interpolated ratio meets the target
    target = 0.5 * (found.value("gm_id", 0.5, 0.6, 0.5) + found.value("gm_id", 0.5, 0.65, 0.5))
    vgs = found.vgs_for(target, 0.5, 0.5)
    assert 0.6 < vgs < 0.65
    assert found.value("gm_id", 0.5, vgs, 0.5) == pytest.approx(target, rel=1e-9, abs=0)
    assert lookup.look("sky130", NMOS, "vgs", L=0.5, gm_id=ratio, vds=0.5, root=tmp_path) == pytest.approx(0.55)


def test_gm_id_beyond_the_table_is_refused(tmp_path):
    axes = np.meshgrid(GRID.lengths_um, GRID.vsb_v, GRID.voltages(), GRID.voltages(), indexing="ij")
    write(tmp_path, id_w=ekv(*axes), gm_w=ekv_gm(*axes))
    found = lookup.table("sky130", NMOS, root=tmp_path)
    ratios = [found.value("gm_id", 0.5, vgs, 0.5) for vgs in found.vgs]

    for target in (max(ratios) * 1.001, ratios[-1] * 0.999):
        with pytest.raises(SculpinError, match="gm/ID = .* lies outside"):
            found.vgs_for(target, 0.5, 0.5)


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_spread_names_the_least_and_greatest_corner(tmp_path, first, second):
    for temp in tables.TEMPS:
        write(tmp_path, "ss", temp, scale=first * (1 + temp / 1000))
        write(tmp_path, "ff", temp, scale=second * (1 + temp / 1000))

    least, greatest = lookup.spread("sky130", NMOS, "id_w", ["ss", "ff"], root=tmp_path, L=0.5, vgs=0.5, vds=0.5)

    low, high = ("ss", "ff") if first < second else ("ff", "ss")
    assert least[1:] == (low, -40)
    assert greatest[1:] == (high, 125)
    assert greatest[0] / least[0] == pytest.approx(2 * 1.125 / 0.96, rel=1e-6, abs=0)


@pytest.mark.parametrize("rows, least, greatest", [
    ([(1.0, "ss", 27), (3.0, "ff", 27), (2.0, "tt", 27)], "ss", "ff"),
    ([(3.0, "ss", 27), (1.0, "ff", 27), (2.0, "tt", 27)], "ff", "ss")])
def test_worst_picks_by_value_in_either_order(rows, least, greatest):
    low, high = lookup.worst(rows)
    assert (low[1], high[1]) == (least, greatest)


def test_missing_table_names_the_command(tmp_path):
    with pytest.raises(SculpinError, match="no finished tables; run `sculpin tables --kit sky130`"):
        lookup.table("sky130", NMOS, root=tmp_path)


def test_missing_corner_is_refused(built):
    with pytest.raises(SculpinError, match="no table of .* at corner 'ss'"):
        lookup.table("sky130", NMOS, "ss", root=built)


@pytest.mark.parametrize("kit, device, temp, words", [
    ("nokit", NMOS, 27, "unknown kit 'nokit'"), ("sky130", "nomos", 27, "has no device 'nomos'"),
    ("sky130", NMOS, 26, "not 26 C")])
def test_bad_requests_are_refused(built, kit, device, temp, words):
    with pytest.raises(SculpinError, match=words):
        lookup.table(kit, device, "tt", temp, root=built)


def test_garbled_table_is_refused(built):
    path = built / "build/tables/sky130" / tables.table_name(NMOS, "tt", 27)
    path.write_bytes(b"PK\x03\x04 not a table")

    with pytest.raises(SculpinError, match="not a readable table"):
        lookup.table("sky130", NMOS, root=built)


def test_table_with_a_short_column_is_refused(tmp_path):
    made = columns()
    made["gm_w"] = made["gm_w"][:, :, :-1, :]
    path = write(tmp_path, gm_w=made["gm_w"])

    with pytest.raises(SculpinError, match="column gm_w does not fill its grid"):
        lookup.Table(path)


def test_table_without_the_width_slope_is_refused_in_one_line(tmp_path):
    path = write(tmp_path)
    with np.load(path) as data:
        kept = {name: data[name] for name in data.files if name != "vth_slope"}
    np.savez(path, **kept)

    with pytest.raises(SculpinError, match="no array vth_slope") as failure:
        lookup.Table(path)
    assert "\n" not in str(failure.value)
    assert "sculpin tables --kit sky130" in str(failure.value)


def test_width_moves_the_gate_by_the_slope(tmp_path):
    # 10 mV um at every length: 4 um against the table's 8 um raises the threshold by 10 * (1/4 - 1/8) = 1.25 mV
    write(tmp_path, vth_slope=np.full(len(GRID.lengths_um), 0.01))
    found = lookup.table("sky130", NMOS, root=tmp_path)
    point = dict(length=0.7, vds=0.61, vsb=0.17)

    assert found.shift(0.7, 4.0) == pytest.approx(1.25e-3, rel=1e-6, abs=0)
    assert found.shift(0.7, 8.0) == 0
    assert found.value("id_w", vgs=0.537, width=4.0, **point) == pytest.approx(
        found.value("id_w", vgs=0.537 - 1.25e-3, **point), rel=1e-6, abs=0)
    assert found.value("id_w", vgs=0.537, width=4.0, **point) < found.value("id_w", vgs=0.537, **point)
    assert found.value("vth", vgs=0.537, width=4.0, **point) == pytest.approx(0.3865 + 1.25e-3, rel=1e-6, abs=0)
    assert found.vgs_for(8.0, width=4.0, **point) == pytest.approx(found.vgs_for(8.0, **point) + 1.25e-3, abs=1e-9)
    assert lookup.look("sky130", NMOS, "vgs", L=0.7, gm_id=8.0, vds=0.61, vsb=0.17, width=4.0, root=tmp_path) == \
        pytest.approx(found.vgs_for(8.0, **point) + 1.25e-3, abs=1e-9)


def test_table_of_another_corner_is_refused(tmp_path):
    path = write(tmp_path, "ff")
    path.rename(path.with_name(tables.table_name(NMOS, "ss", 27)))

    with pytest.raises(SculpinError, match="holds .* at ff"):
        lookup.table("sky130", NMOS, "ss", root=tmp_path)


def test_file_says_what_made_it(built):
    with np.load(built / "build/tables/sky130" / tables.table_name(NMOS, "tt", 27)) as data:
        meta = json.loads(str(data["meta"]))
    assert meta["generator"].startswith("made by `sculpin tables`")
    assert (meta["kit"], meta["device"], meta["corner"], meta["temp_c"]) == ("sky130", NMOS, "tt", 27)
    assert (meta["width_um"], meta["finger_width_um"], meta["fingers"]) == (8.0, 4.0, 2)
    assert meta["units"]["vth_slope"] == "V um"
    assert meta["vth_slope"]["widths_um"] == [4.0, 8.0, 32.0, 128.0]
    assert meta["ngspice"] == "45"
