import functools
import json

import numpy as np
import pytest

from conftest import ROOT
from sculpin import lookup, model, passive, spice, tables
from test_passive import capacitor_by_hand, parasitic_by_hand, resistor_by_hand

# one bias point of each device, in saturation and off the grid in gate, drain and body voltage;
# the transistor has twice the fingers of the table's, each as wide, as the design's netlists draw them
POINTS = {
    ("sky130", "sky130_fd_pr__nfet_01v8"): dict(L=0.5, vgs=0.71, vds=0.93, vsb=0.1),
    ("sky130", "sky130_fd_pr__pfet_01v8"): dict(L=0.5, vgs=0.83, vds=0.93, vsb=0.1),
    ("sg13g2", "sg13_lv_nmos"): dict(L=0.5, vgs=0.47, vds=0.61, vsb=0.1),
    ("sg13g2", "sg13_lv_pmos"): dict(L=0.5, vgs=0.53, vds=0.61, vsb=0.1),
}
FINGERS = 4
FREQUENCIES = (1e3, 1e5, 1e7)
TERMINALS = ("g", "d", "s")
# output of the body transconductance in each kit's model
BODY = {"sky130": "gmbs", "sg13g2": "gmb"}


def built(kit):
    if not (ROOT / "build/tables" / kit / "index.json").is_file():
        pytest.fail(f"build/tables/{kit} is not built; `make tables` builds it")


def direct(kit, device, point, tmp_path, fingers=FINGERS, temp=27, corner="tt"):
    """One transistor biased at the point, with its drain current read through a CCVS of 1 ohm, under an ac drive
    of gate, drain and source in turn."""
    width = tables.GRIDS[kit].width_um * fingers
    unit = "u" if kit == "sg13g2" else ""
    fingers = f"ng={fingers}" if kit == "sg13g2" else f"nf={fingers}"
    n = tables.devices(kit)[device] == "n"
    path = tables.instance_path(kit, device, "x1")
    lines = [f"* direct check of {device}", f".temp {temp}",
             f"vg {'g 0' if n else '0 g'} dc {point['vgs']} ac 0",
             f"vd {'dd 0' if n else '0 dd'} dc {point['vds']} ac 0",
             f"vs {'s 0' if n else '0 s'} dc 0 ac 0",
             f"vb {'0 b' if n else 'b 0'} {point['vsb']}",
             "vsense dd d 0",
             f"x1 d g s b {device} w={width:g}{unit} l={point['L']:g}{unit} {fingers}",
             "h1 out 0 vsense 1",
             "vin in 0 dc 0 ac 1", "rin in 0 1k noisy=0",
             ".control", "op",
             "let drain_current = i(vsense)",
             f"let gm = @{path}[gm]", f"let gds = @{path}[gds]", f"let gmb = @{path}[{BODY[kit]}]",
             f"let vth = @{path}[vth]",
             "print drain_current gm gds gmb vth"]
    for drive in TERMINALS:
        lines += [f"alter @v{drive}[acmag] = 1", "ac lin 1 1e6 1e6"]
        lines += [f"let {sense}_by_{drive} = imag(i(v{sense})) / (2 * pi * 1e6)" for sense in TERMINALS]
        lines += [f"print {' '.join(f'{sense}_by_{drive}' for sense in TERMINALS)}", f"alter @v{drive}[acmag] = 0"]
    # one decade a point from 1 kHz to 10 MHz, so FREQUENCIES are points 0, 2 and 4
    lines += ["noise v(out) vin dec 1 1e3 1e7", "setplot previous"]
    for k in range(len(FREQUENCIES)):
        lines += [f"let frequency{k} = real(frequency[{2 * k}])", f"let density{k} = onoise_spectrum[{2 * k}]",
                  f"print frequency{k} density{k}"]
    lines += [".endc"]
    head = [lines[0], *spice.model_lines(kit, spice.Corner(process=corner))]
    text = "\n".join(head + lines[1:] + [".end", ""])
    printed = spice.run(text, tmp_path / "direct", kit)
    return {name: values[0] for name, values in printed.items()}, width


def capacitance(printed, sense, drive):
    """Column c{sense}{drive} of the tables from the current into one terminal under a drive on another."""
    # an NMOS terminal draws -i(v) under +1 V; a PMOS terminal sits at -1 V and draws i(v), so in both the
    # current that direct prints is -dQ/dV, which is cij itself and minus a self capacitance
    value = printed[f"{sense}_by_{drive}"]
    return -value if sense == drive else value


@pytest.fixture(scope="module")
def biased(tmp_path_factory):
    """The direct run of a device at its point, or at another drain voltage, finger count or temperature, run
    once for all the tests that read it."""
    @functools.cache
    def run(kit, device, vds, fingers, temp, vgs=None, vsb=None):
        point = dict(POINTS[(kit, device)], vds=vds or POINTS[(kit, device)]["vds"])
        point.update({name: value for name, value in (("vgs", vgs), ("vsb", vsb)) if value is not None})
        printed, width = direct(kit, device, point, tmp_path_factory.mktemp("direct"), fingers=fingers, temp=temp)
        return point, printed, width
    return run


def agrees_at_operating_point(kit, device, temp, point, printed, width):
    look = lambda quantity: lookup.look(kit, device, quantity, temp=temp, root=ROOT, **point)

    assert width * look("id_w") == pytest.approx(abs(printed["drain_current"]), rel=0.02, abs=0)
    assert width * look("gm_w") == pytest.approx(printed["gm"], rel=0.02, abs=0)
    assert width * look("gds_w") == pytest.approx(printed["gds"], rel=0.02, abs=0)
    assert width * look("gmb_w") == pytest.approx(printed["gmb"], rel=0.02, abs=0)
    assert look("vth") == pytest.approx(abs(printed["vth"]), rel=0.02, abs=0)


def agrees_in_noise(kit, device, temp, point, printed, width):
    for k, frequency in enumerate(FREQUENCIES):
        assert printed[f"frequency{k}"] == pytest.approx(frequency)
        # the output is the drain current through 1 ohm, in V/sqrt(Hz)
        table = width * lookup.look(kit, device, "noise_w", temp=temp, root=ROOT, frequency=frequency, **point)
        assert table == pytest.approx(printed[f"density{k}"] ** 2, rel=0.02, abs=0), frequency


@pytest.mark.parametrize("temp", tables.TEMPS)
@pytest.mark.parametrize("kit, device", list(POINTS))
def test_lookup_agrees_with_a_direct_operating_point(kit, device, temp, biased):
    built(kit)
    point, printed, width = biased(kit, device, None, FINGERS, temp)

    agrees_at_operating_point(kit, device, temp, point, printed, width)


@pytest.mark.parametrize("temp", tables.TEMPS)
@pytest.mark.parametrize("kit, device", list(POINTS))
def test_noise_agrees_with_a_direct_noise_analysis(kit, device, temp, biased):
    built(kit)
    point, printed, width = biased(kit, device, None, FINGERS, temp)

    agrees_in_noise(kit, device, temp, point, printed, width)


# between and on the body voltages of the upper part of the axis, at the source of the input pair at vcm of the
# highest supply (0.99 V on SKY130, 0.66 V on SG13G2) and at the top; each gate voltage lies as far from the model's
# threshold at 27 C as that of POINTS does at vsb 0.1 V
HIGH_BODY = {
    ("sky130", "sky130_fd_pr__nfet_01v8"): {0.62: 0.814, 0.75: 0.836, 0.87: 0.856, 0.99: 0.881, 1.0: 0.882},
    ("sky130", "sky130_fd_pr__pfet_01v8"): {0.62: 0.943, 0.75: 0.968, 0.87: 0.989, 0.99: 1.011, 1.0: 1.013},
    ("sg13g2", "sg13_lv_nmos"): {0.51: 0.513, 0.6: 0.519, 0.66: 0.529, 0.73: 0.533, 0.8: 0.539},
    ("sg13g2", "sg13_lv_pmos"): {0.51: 0.591, 0.6: 0.606, 0.66: 0.611, 0.73: 0.621, 0.8: 0.629},
}
# weak inversion, with the gate about 0.13 V below the model's threshold at that temperature and body voltage, where
# gm/ID is 82 to 100 % of the top of the device's range; the SKY130 PMOS reaches about 60 % there, so its last four
# points lie deeper, at 86 to 91 %
WEAK = {
    ("sky130", "sky130_fd_pr__nfet_01v8"): [(-40, 0.1, 0.583), (125, 0.1, 0.434), (-40, 0.87, 0.723), (125, 0.87, 0.589)],
    ("sky130", "sky130_fd_pr__pfet_01v8"): [(-40, 0.1, 0.983), (125, 0.1, 0.709), (-40, 0.87, 1.133), (125, 0.87, 0.882),
                                            (-40, 0.1, 0.743), (125, 0.1, 0.478), (-40, 0.87, 0.893), (125, 0.87, 0.643)],
    ("sg13g2", "sg13_lv_nmos"): [(-40, 0.1, 0.193), (125, 0.1, 0.088), (-40, 0.51, 0.238), (125, 0.51, 0.133)],
    ("sg13g2", "sg13_lv_pmos"): [(-40, 0.1, 0.281), (125, 0.1, 0.191), (-40, 0.51, 0.34), (125, 0.51, 0.257)],
}
HIGH_BODY_CASES = [pytest.param(kit, device, temp, vgs, vsb, id=f"{device}-vsb{vsb:g}-{temp}C")
                   for (kit, device), gates in HIGH_BODY.items() for vsb, vgs in gates.items() for temp in tables.TEMPS]
WEAK_CASES = [pytest.param(kit, device, temp, vgs, vsb, id=f"{device}-vsb{vsb:g}-vgs{vgs:g}-{temp}C")
              for (kit, device), points in WEAK.items() for temp, vsb, vgs in points]
# measured in a run of this module; on the gate and body grid the same noise agrees to 0.01 %
WEAK_NOISE = {
    ("sky130_fd_pr__pfet_01v8", -40, 0.1, 0.743):
        "sky130 pfet noise at -40 C, vsb 0.1 V and vsg 0.743 V (gm/ID 31.5) is 16.3 % high at 1 kHz and 17.7 % at "
        "100 kHz and 10 MHz, where the model's thermal noise bends sharply with gate and body voltage",
}


@pytest.mark.parametrize("kit, device, temp, vgs, vsb", HIGH_BODY_CASES)
def test_lookup_agrees_high_on_the_body_axis(kit, device, temp, vgs, vsb, biased):
    built(kit)

    agrees_at_operating_point(kit, device, temp, *biased(kit, device, None, FINGERS, temp, vgs, vsb))


@pytest.mark.parametrize("kit, device, temp, vgs, vsb", HIGH_BODY_CASES)
def test_noise_agrees_high_on_the_body_axis(kit, device, temp, vgs, vsb, biased):
    built(kit)

    agrees_in_noise(kit, device, temp, *biased(kit, device, None, FINGERS, temp, vgs, vsb))


@pytest.mark.parametrize("kit, device, temp, vgs, vsb", WEAK_CASES)
def test_lookup_agrees_in_weak_inversion(kit, device, temp, vgs, vsb, biased):
    built(kit)

    agrees_at_operating_point(kit, device, temp, *biased(kit, device, None, FINGERS, temp, vgs, vsb))


@pytest.mark.parametrize("kit, device, temp, vgs, vsb", WEAK_CASES)
def test_noise_agrees_in_weak_inversion(kit, device, temp, vgs, vsb, biased, request):
    built(kit)
    if (device, temp, vsb, vgs) in WEAK_NOISE:
        request.applymarker(pytest.mark.xfail(strict=True, reason=WEAK_NOISE[device, temp, vsb, vgs]))

    agrees_in_noise(kit, device, temp, *biased(kit, device, None, FINGERS, temp, vgs, vsb))


# measured in a run of this module; PSP gives less capacitance per um at four fingers than at two (the table's)
FINGER_COUNT = {
    ("sg13_lv_nmos", None, "cgd"): "+10.9 %", ("sg13_lv_nmos", None, "cdd"): "+7.7 %",
    ("sg13_lv_nmos", None, "css"): "+5.5 %", ("sg13_lv_nmos", 0.06, "css"): "+5.6 %",
    ("sg13_lv_pmos", None, "cgd"): "+6.2 %",
}
# off the grid in drain and body voltage near the edge of triode csd bends more than the interpolation follows;
# on the grid it agrees to 0.03 %
TRIODE_CSD = pytest.mark.xfail(strict=True, reason="sky130 pfet csd at vds 0.06 V is 6.7 % high at two and four "
                                                   "fingers (-0.573 against -0.537 fF at two)")


@pytest.mark.parametrize("sense, drive", [(sense, drive) for sense in TERMINALS for drive in TERMINALS],
                         ids=[f"c{sense}{drive}" for sense in TERMINALS for drive in TERMINALS])
@pytest.mark.parametrize("fingers", [tables.GRIDS["sky130"].fingers, FINGERS])
@pytest.mark.parametrize("vds", [None, 0.06])
@pytest.mark.parametrize("kit, device", list(POINTS))
def test_capacitances_agree_with_the_ac_currents(kit, device, vds, fingers, sense, drive, biased, request):
    built(kit)
    name = f"c{sense}{drive}"
    if fingers != tables.GRIDS[kit].fingers and (device, vds, name) in FINGER_COUNT:
        request.applymarker(pytest.mark.xfail(strict=True, reason=f"the sg13g2 table's {name} is "
                                                                  f"{FINGER_COUNT[device, vds, name]} off at four fingers"))
    if (device, vds, name) == ("sky130_fd_pr__pfet_01v8", 0.06, "csd"):
        request.applymarker(TRIODE_CSD)
    # in triode the intrinsic parts of cgd, csd and cds are large, so a wrong sign of one shows there
    point, printed, width = biased(kit, device, vds, fingers, 27)
    residual = 0.0
    if name == "csd" and vds is None:
        # in saturation the source charge hardly follows the drain: csd is near 0.1 % of Css, held to 1 % of it
        residual = 0.01 * capacitance(printed, "s", "s")

    table = width * lookup.look(kit, device, f"{name}_w", root=ROOT, **point)
    assert table == pytest.approx(capacitance(printed, sense, drive), rel=0.05, abs=residual)


SELF = ("cgg_w", "cdd_w", "css_w")
SATURATED = ("cgs_w", "cgd_w", "cdg_w", "csg_w")
# the channel transcapacitances cds and csd change sign with the bias, so they are only checked to be finite
SIGNED = ("cds_w", "csd_w")
# four kT/q at 125 C, so that past vgs - vth plus this the drain end of the channel is pinched off in weak
# inversion as well
PINCH_OFF_V = 0.15
# the least values of the built tables, each confirmed by the ac currents of direct at that point (two fingers)
SIGN_EXCEPTIONS = {
    ("sky130_fd_pr__nfet_01v8", "css_w"): "BSIM4 gives a negative Css near vds = 0 V, down to -3.8e-16 F/um (sf, "
                                          "125 C, L 4 um, vsb 1, vgs 0.175 V); a source drive reads -3.1 fF there "
                                          "and -2.0 fF at vds = 1 mV",
    ("sky130_fd_pr__pfet_01v8", "css_w"): "BSIM4 gives a negative Css near vds = 0 V, down to -6.0e-16 F/um (fs, "
                                          "125 C, L 4 um, vsb 0, vgs 0.375 V); a source drive reads -4.8 fF there "
                                          "and -2.9 fF at vds = 1 mV",
    ("sky130_fd_pr__pfet_01v8", "cgd_w"): "at L = 0.15 um and a high drain voltage BSIM4 gives a negative Cgd, "
                                          "down to -3.3 % of Cgg (ff, -40 C, vsb 1, vgs 1.45, vds 2.0 V); a drain "
                                          "drive reads -0.24 fF there against 8.8 fF of Cgg",
}


@functools.cache
def least(kit, device):
    """The least value of each capacitance column over every table of the device, with where it falls, and
    whether the column is finite; for SATURATED over the saturated points only."""
    found = {column: (np.inf, "", True) for column in SELF + SATURATED + SIGNED}
    for path in sorted((ROOT / "build/tables" / kit).glob(f"{device}.*.npz")):
        with np.load(path) as data:
            meta = json.loads(str(data["meta"]))
            columns = {column: np.asarray(data[column], dtype=float) for column in (*found, "vth")}
        vgs = np.array(meta["vgs_v"])[None, None, :, None]
        vds = np.array(meta["vds_v"])[None, None, None, :]
        saturated = vds > np.maximum(vgs - columns["vth"], 0) + PINCH_OFF_V
        for column, (value, where, finite) in found.items():
            values = np.where(saturated, columns[column], np.inf) if column in SATURATED else columns[column]
            k = np.unravel_index(np.argmin(values), values.shape)
            if values[k] < value:
                axes = ", ".join(f"{axis} {meta[key][i]:g}" for axis, key, i in
                                 zip(("L", "vsb", "vgs", "vds"), ("lengths_um", "vsb_v", "vgs_v", "vds_v"), k))
                value, where = values[k], f"{path.name} at {axes}"
            found[column] = (value, where, finite and bool(np.all(np.isfinite(columns[column]))))
    return found


@pytest.mark.parametrize("column", SELF + SATURATED + SIGNED)
@pytest.mark.parametrize("kit, device", list(POINTS))
def test_capacitance_columns_have_their_sign(kit, device, column, request):
    built(kit)
    if (device, column) in SIGN_EXCEPTIONS:
        request.applymarker(pytest.mark.xfail(strict=True, reason=SIGN_EXCEPTIONS[device, column]))
    value, where, finite = least(kit, device)[column]

    assert where, f"no table of {device} in build/tables/{kit}"
    assert finite, f"{column} holds values that are not finite"
    if column in SELF:
        assert value > 0, f"{column} = {value:.3g} F/um in {where}"
    elif column in SATURATED:
        assert value >= 0, f"{column} = {value:.3g} F/um in saturation in {where}"


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_passive_table_agrees_with_the_model_files(kit):
    built(kit)
    stored = passive.load(ROOT / "build/tables" / kit / "passive.json")
    width = stored["resistor"]["widths_um"][0]
    rsq = stored["resistor"]["rsq_ohm"]["typ"]["27"][0]
    carea = stored["capacitor"]["carea_ff_um2"]["typ"]["27"]
    parasitic = passive.parasitic(stored, "typ", 27, width, 20.0) * 1e15

    assert rsq == pytest.approx(resistor_by_hand(kit, "typ", width, 27)[0], rel=0.02, abs=0)
    assert carea == pytest.approx(capacitor_by_hand(kit, "typ", 1, 1, 27)[0], rel=0.02, abs=0)
    assert parasitic == pytest.approx(parasitic_by_hand(kit, "typ", width, 20.0), rel=0.02, abs=0)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_tables_cover_every_device_corner_and_temperature(kit):
    built(kit)
    index = json.loads((ROOT / "build/tables" / kit / "index.json").read_text())
    process, _, _ = tables.corners(kit, ROOT)

    assert sorted(index["corners"]) == sorted(process)
    assert index["tables"] == sorted(tables.table_name(device, corner, temp) for device in tables.devices(kit)
                                     for corner in process for temp in tables.TEMPS)


BETWEEN_LENGTHS = pytest.mark.xfail(strict=True, reason="between grid lengths the SKY130 lookup is off by 3 to 19 %, "
                                                       "because the model's length bins change its parameters")


@pytest.mark.parametrize("length", [0.6, 1.5])
@pytest.mark.parametrize("kit, device", list(POINTS))
def test_lookup_between_grid_lengths(kit, device, length, tmp_path, request):
    built(kit)
    if kit == "sky130":
        request.applymarker(BETWEEN_LENGTHS)
    if (device, length) == ("sg13_lv_nmos", 0.6):
        request.applymarker(pytest.mark.xfail(strict=True, reason="noise at 100 kHz 2.03 % low between 0.5 and 0.75 um"))
    point = dict(POINTS[(kit, device)], L=length)
    printed, width = direct(kit, device, point, tmp_path)
    look = lambda quantity, **extra: width * lookup.look(kit, device, quantity, root=ROOT, **point, **extra)

    assert look("id_w") == pytest.approx(abs(printed["drain_current"]), rel=0.02, abs=0)
    assert look("gm_w") == pytest.approx(printed["gm"], rel=0.02, abs=0)
    assert look("gds_w") == pytest.approx(printed["gds"], rel=0.02, abs=0)
    assert look("noise_w", frequency=1e5) == pytest.approx(printed["density1"] ** 2, rel=0.02, abs=0)


NMOS, PMOS = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"


def delvto(device, width, length):
    """The corner shift of vth0 of a SKY130 subcircuit at sf (continuous/models_fet.spice, with sw_vth0 of
    continuous/parameters_fet_sf.spice), W the total width and L in um."""
    if device == NMOS:
        return -0.027 * (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return -0.037 * (0.0230 * 8 / length + 0.9770) * (0.028 * 7 / width + 0.972) * (0.0005 * 56 / (width * length) + 0.9995)


@pytest.mark.parametrize("device, sign", [(NMOS, 1), (PMOS, -1)])
def test_width_shift_agrees_with_the_kit_formula_at_sf(device, sign):
    built("sky130")
    # one finger against the table's two at L = 1 um: -1.083 mV for the NMOS and +1.209 mV for the PMOS, whose
    # vth0 is negative, so the same sign of delvto moves its magnitude the other way
    by_hand = sign * (delvto(device, 4.0, 1.0) - delvto(device, 8.0, 1.0))
    table = lookup.table("sky130", device, "sf", 27, ROOT)

    assert table.shift(1.0, 4.0) == pytest.approx(by_hand, rel=0.02, abs=0)
    assert table.shift(1.0, 8.0) == 0


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_width_slope_vanishes_at_tt(kit):
    built(kit)
    for device in tables.devices(kit):
        for temp in tables.TEMPS:
            # the SKY130 NMOS at L = 0.15 um and -40 C keeps 0.3 uV um, which moves one finger by 40 nV
            assert np.all(np.abs(lookup.table(kit, device, "tt", temp, ROOT).vth_slope) < 1e-6), (device, temp)


@pytest.mark.parametrize("device, fingers, vgs", [(NMOS, 1, 0.75), (NMOS, 24, 0.75), (PMOS, 1, 1.1), (PMOS, 24, 1.1)])
def test_model_follows_the_total_width_at_sf(device, fingers, vgs, tmp_path):
    built("sky130")
    point = dict(L=1.0, vgs=vgs, vds=0.9, vsb=0.0)
    printed, width = direct("sky130", device, point, tmp_path, fingers=fingers, corner="sf")
    found = model.Model("sky130", ROOT).device(tables.devices("sky130")[device], "sf", 27)
    measured = abs(printed["drain_current"])

    assert found.value("id_w", 1.0, vgs, 0.9, 0.0, width) * width == pytest.approx(measured, rel=0.003, abs=0)
    # read at the table's own width the same device is 0.9 to 1.8 % off
    assert abs(found.value("id_w", 1.0, vgs, 0.9) * width / measured - 1) > 0.008
