import json
import math

import pytest

from conftest import ROOT
from sculpin import SculpinError, lookup, passive, spice, tables
from test_passive import capacitor_by_hand, resistor_by_hand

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


def built(kit):
    if not (ROOT / "build/tables" / kit / "index.json").is_file():
        pytest.fail(f"build/tables/{kit} is not built; `make tables` builds it")


def direct(kit, device, point, tmp_path, drain_ac=0, gate_ac=0, fingers=FINGERS):
    """One transistor biased at the point, with its drain current read through a CCVS of 1 ohm."""
    width = tables.GRIDS[kit].width_um * fingers
    unit = "u" if kit == "sg13g2" else ""
    fingers = f"ng={fingers}" if kit == "sg13g2" else f"nf={fingers}"
    n = tables.devices(kit)[device] == "n"
    lines = [f"* direct check of {device}",
             f"vg {'g 0' if n else '0 g'} dc {point['vgs']} ac {gate_ac}",
             f"vd {'dd 0' if n else '0 dd'} dc {point['vds']} ac {drain_ac}",
             f"vb {'0 b' if n else 'b 0'} {point['vsb']}",
             "vsense dd d 0",
             f"x1 d g 0 b {device} w={width:g}{unit} l={point['L']:g}{unit} {fingers}",
             "h1 out 0 vsense 1",
             "vin in 0 dc 0 ac 1", "rin in 0 1k noisy=0",
             ".control", "op",
             "let drain_current = i(vsense)",
             f"let gm = @{tables.instance_path(kit, device, 'x1')}[gm]",
             f"let gds = @{tables.instance_path(kit, device, 'x1')}[gds]",
             "print drain_current gm gds",
             "ac lin 1 1e6 1e6",
             "let gate = imag(i(vg)) / (2 * pi * 1e6)", "let drain = imag(i(vd)) / (2 * pi * 1e6)",
             "print gate drain"]
    # one decade a point from 1 kHz to 10 MHz, so FREQUENCIES are points 0, 2 and 4
    lines += ["noise v(out) vin dec 1 1e3 1e7", "setplot noise1"]
    for k in range(len(FREQUENCIES)):
        lines += [f"let frequency{k} = real(frequency[{2 * k}])", f"let density{k} = onoise_spectrum[{2 * k}]",
                  f"print frequency{k} density{k}"]
    lines += [".endc"]
    head = [lines[0], *spice.model_lines(kit, spice.Corner())]
    text = "\n".join(head + lines[1:] + [".end", ""])
    printed = spice.run(text, tmp_path / "direct", kit)
    return {name: values[0] for name, values in printed.items()}, width


@pytest.mark.parametrize("kit, device", list(POINTS))
def test_lookup_agrees_with_a_direct_operating_point_and_noise(kit, device, tmp_path):
    built(kit)
    point = POINTS[(kit, device)]
    printed, width = direct(kit, device, point, tmp_path)
    look = lambda quantity, **extra: width * lookup.look(kit, device, quantity, root=ROOT, **point, **extra)

    assert look("id_w") == pytest.approx(abs(printed["drain_current"]), rel=0.02, abs=0)
    assert look("gm_w") == pytest.approx(printed["gm"], rel=0.02, abs=0)
    assert look("gds_w") == pytest.approx(printed["gds"], rel=0.02, abs=0)
    for k, frequency in enumerate(FREQUENCIES):
        assert printed[f"frequency{k}"] == pytest.approx(frequency)
        # the output is the drain current through 1 ohm, in V/sqrt(Hz)
        assert look("noise_w", frequency=frequency) == pytest.approx(printed[f"density{k}"] ** 2, rel=0.02, abs=0), frequency


@pytest.mark.parametrize("kit, device", list(POINTS))
def test_gate_capacitance_agrees_with_the_gate_current(kit, device, tmp_path):
    built(kit)
    point = POINTS[(kit, device)]
    printed, width = direct(kit, device, point, tmp_path, gate_ac=1)

    # an NMOS gate draws -i(vg); a PMOS gate sits at -vg and draws i(vg), so both read -Cgg
    assert width * lookup.look(kit, device, "cgg_w", root=ROOT, **point) == pytest.approx(-printed["gate"], rel=0.05, abs=0)


# in saturation PSP gives less gate-drain and drain capacitance per um at four fingers than at two
FINGER_COUNT = pytest.mark.xfail(strict=True, reason="sg13g2 Cgd and Cdd per um in saturation fall by about 10 and "
                                                    "7 % from two fingers (the table's) to four")


@pytest.mark.parametrize("fingers", [tables.GRIDS["sky130"].fingers, FINGERS])
@pytest.mark.parametrize("vds", [None, 0.06])
@pytest.mark.parametrize("kit, device", list(POINTS))
def test_drain_capacitances_agree_with_the_ac_currents(kit, device, vds, fingers, tmp_path, request):
    built(kit)
    if kit == "sg13g2" and fingers != tables.GRIDS[kit].fingers and vds is None:
        request.applymarker(FINGER_COUNT)
    point = dict(POINTS[(kit, device)])
    # in triode the intrinsic part of Cgd is large, so a wrong sign of it shows there
    point["vds"] = vds or point["vds"]
    printed, width = direct(kit, device, point, tmp_path, drain_ac=1, fingers=fingers)
    look = lambda quantity: width * lookup.look(kit, device, quantity, root=ROOT, **point)

    # the gate current is -jw Cgd times the drain voltage, and the drain current jw Cdd times it
    assert look("cgd_w") == pytest.approx(printed["gate"], rel=0.05, abs=0)
    assert look("cdd_w") == pytest.approx(-printed["drain"], rel=0.05, abs=0)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_passive_table_agrees_with_the_model_files(kit):
    built(kit)
    stored = passive.load(ROOT / "build/tables" / kit / "passive.json")
    width = stored["resistor"]["widths_um"][0]
    rsq = stored["resistor"]["rsq_ohm"]["typ"]["27"][0]
    carea = stored["capacitor"]["carea_ff_um2"]["typ"]["27"]

    assert rsq == pytest.approx(resistor_by_hand(kit, "typ", width, 27)[0], rel=0.02, abs=0)
    assert carea == pytest.approx(capacitor_by_hand(kit, "typ", 1, 1, 27)[0], rel=0.02, abs=0)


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
