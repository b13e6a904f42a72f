import copy
import json
import os
import re
from pathlib import Path

import pytest

from sculpin import SculpinError, model, passive, spice

PDK = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
SKY130 = PDK / "sky130A/libs.tech/combined"
SG13G2 = PDK / "ihp-sg13g2/libs.tech"
CORNERS = {"sky130": ["typ", "high", "low"], "sg13g2": ["typ", "wcs", "bcs"]}
TEMPS = [-40, 27, 125]
NUMBER = r"[-+]?[\d.]+(?:[eE][-+]?\d+)?"


def grab(pattern, text, count=1):
    match = re.search(pattern, text)
    assert match, f"no match for {pattern}"
    values = [float(value) for value in match.groups()]
    return values[0] if count == 1 else values


# sky130 model files

def sky130_corner_file(kind, corner):
    return SKY130 / "continuous" / f"parameters_{kind}_{'nom' if corner == 'typ' else corner}.spice"


def sky130_param(path, name):
    # corner files write each parameter as {base+corner_factor*step}, and the tt section sets corner_factor
    tt = re.search(r"(?sm)^\.lib tt\s*$(.*?)^\.endl", (SKY130 / "sky130.lib.spice").read_text())[1]
    factor = grab(r"\.param corner_factor\s*=\s*(\S+)", tt)
    base, step = grab(rf"\.param {name}\s*=\s*\{{({NUMBER})\+corner_factor\*({NUMBER})\}}", path.read_text(), 2)
    return base + factor * step


def xhigh_po():
    text = (SKY130 / "continuous/models_resistors.spice").read_text()
    body = re.search(r"(?s)\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?\.ends", text)[0]
    card = {}
    card["dl"] = grab(r"leff = \{l-([\d.]+)\}", body)
    card["dw"] = grab(r"weff = \{w-([\d.]+)\+2\*sw_polycd\}", body)
    card["crowding"], card["crowding_w"] = grab(r"rbody0 = \{\w+\*leff/\(weff-([\d.]+)\*max\(([\d.]+)-w,0\)\)\}", body, 2)
    card["head"], card["head_w"] = grab(r"rhead0 = \{([\d.]+)/\(weff-[\d.]+\*max\([\d.]+-w,0\)\+([\d.]+)\)\}", body, 2)
    card["tc1"], card["tc1_rs"], card["tc2"], card["tnom"] = grab(
        rf"\.model resbody r tc1 = \{{({NUMBER})({NUMBER})\*sw_sky130_fd_pr__res_xhigh_po_rs\}} tc2 = ({NUMBER}) "
        rf"tnom = ({NUMBER})", body, 4)
    card["head_tc1"], card["head_tc2"], card["head_tnom"] = grab(
        rf"\.model reshead r tc1 = ({NUMBER}) tc2 = ({NUMBER}) tnom = ({NUMBER})", body, 3)
    return card


def sky130_resistor(corner, width, temp):
    """Sheet resistance per drawn square and the two ends of sky130_fd_pr__res_xhigh_po, from its model card."""
    card = xhigh_po()
    rs = sky130_param(sky130_corner_file("res", corner), "sw_sky130_fd_pr__res_xhigh_po_rs")
    head_scale = sky130_param(sky130_corner_file("res", corner), "sw_poly_head_res")
    polycd = sky130_param(SKY130 / "continuous/parameters_fet_tt.spice", "sw_polycd")
    weff = width - card["dw"] + 2 * polycd - card["crowding"] * max(card["crowding_w"] - width, 0)
    body_t = temp - card["tnom"]
    tc1 = card["tc1"] + card["tc1_rs"] * rs
    head_t = temp - card["head_tnom"]

    # body rs*(L - dl)/weff and two heads, so R against L/W has the slope rs*W/weff
    rsq = rs * width / weff * (1 + tc1 * body_t + card["tc2"] * body_t ** 2)
    heads = 2 * card["head"] * head_scale / (weff + card["head_w"]) * (
        1 + card["head_tc1"] * head_t + card["head_tc2"] * head_t ** 2)
    return rsq, heads - rsq * card["dl"] / width


def sky130_capacitance(corner, w_um, l_um):
    # ca*(W + dw)*(L + dw) with no temperature coefficient, so the perimeter term is ca*dw/2
    ca = sky130_param(sky130_corner_file("cap", corner), "sw_cap_mim_ca") * 1e15
    dw = sky130_param(sky130_corner_file("cap", corner), "sw_cap_mim_dw") * 1e6
    return ca, ca * dw / 2, ca * (w_um + dw) * (l_um + dw)


# sg13g2 model files

def sg13g2_section(library, section):
    text = (SG13G2 / "ngspice/models" / library).read_text()
    return re.search(rf"(?ims)^\.lib {section}\s*$(.*?)^\.endl", text)[1]


def product(expression):
    result = 1.0
    for factor in expression.split("*"):
        result *= float(factor)
    return result


def sg13g2_resistor(corner, width, temp):
    """Sheet resistance per drawn square and the two ends of rhigh, from its card and the r3_cmc defaults."""
    rsh = grab(r"\.param rsh_rhigh\s*=\s*(\S+)", sg13g2_section("cornerRES.lib", f"res_{corner}"))
    text = (SG13G2 / "ngspice/models/resistors_mod.lib").read_text()
    subckt = re.search(r"(?s)\.subckt rhigh .*?\.ends rhigh", text)[0]
    offset = grab(r"\+weff=w-(\S+)", subckt) * 1e6
    rzspec = grab(r"\+rzspec=(\S+)", subckt)
    xw = grab(r"\+xw=(\S+)", subckt)
    tc1, tc2 = grab(r"\+tc1=(\S+)", subckt), grab(r"\+tc2=(\S+)", subckt)
    tc1rc, tc2rc = grab(r"\+tc1rc=(\S+)", subckt), grab(r"\+tc2rc=(\S+)", subckt)
    # the card sets no tnom, so the default of the r3_cmc source holds
    tnom = grab(rf"`MPRcc\(\s*tnom\s*,\s*({NUMBER})", (SG13G2 / "verilog-a/r3_cmc/r3_cmc.va").read_text())
    dt = temp - tnom

    # the subcircuit passes w - offset, and the model adds xw (um) to it
    rsq = rsh * width / (width - offset + xw) * (1 + tc1 * dt + tc2 * dt ** 2)
    heads = 2 * rzspec / (width * 1e-6) * (1 + tc1rc * dt + tc2rc * dt ** 2)
    return rsq, heads


def sg13g2_capacitance(corner, w_um, l_um, temp):
    # the corner sections write carea as a product such as 0.9*1.5E-15
    section = sg13g2_section("cornerCAP.lib", f"cap_{corner}")
    ca = product(re.search(r"(?m)^\.param cap_carea\s*=\s*(\S+)", section)[1]) * 1e15
    card = re.search(r"\.model cmim_core C \((.*?)\)", (SG13G2 / "ngspice/models/capacitors_mod.lib").read_text())[1]
    cjsw = grab(r"CJSW=(\S+)", card) * 1e15
    tc1, tc2, tnom = grab(r"TC1=(\S+)", card), grab(r"TC2=(\S+)", card), grab(r"TNOM=(\S+)", card)
    dt = temp - tnom
    factor = 1 + tc1 * dt + tc2 * dt ** 2
    return ca * factor, cjsw * factor, (ca * w_um * l_um + cjsw * 2 * (w_um + l_um)) * factor


def sky130_parasitic(corner, w_um, l_um):
    """Capacitance in fF of res_xhigh_po to its body, from the parasitic capacitor that its card places at each end.

    The scale sw_fox_poly_cap comes from the capacitor corner's parameter file, and the sweep runs each resistor
    corner with the capacitor corner of the same name.
    """
    card = re.search(r"(?s)\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?\.ends",
                     (SKY130 / "continuous/models_resistors.spice").read_text())[0]
    dw = grab(r"weff = \{w-([\d.]+)\+2\*sw_polycd\}", card)
    ends = re.findall(r"(?m)^xc\d \S+ sub sky130_fd_pr__model__parasitic__cap_p2ps w = \{weff\} "
                      rf"l = \{{l\+({NUMBER})\}} m = ({NUMBER})\s*$", card)
    assert len(ends) == 2, ends
    cap = re.search(r"(?s)\.subckt\s+sky130_fd_pr__model__parasitic__cap_p2ps\s.*?\.ends",
                    (SKY130 / "continuous/models_capacitors.spice").read_text())[0]
    crpf = grab(rf"crpf_precision = ({NUMBER})", cap)
    assert re.search(r"c = \{l\*w\*crpf_precision\*1e-12\*sw_fox_poly_cap\}", cap)
    fox = sky130_param(sky130_corner_file("cap", corner), "sw_fox_poly_cap")
    polycd = sky130_param(SKY130 / "continuous/parameters_fet_tt.spice", "sw_polycd")
    weff = w_um - dw + 2 * polycd

    # crpf is in F/m2 and the lengths in um
    return sum(float(m) * crpf * 1e3 * fox * weff * (l_um + float(extension)) for extension, m in ends)


def sg13g2_parasitic(w_um, l_um):
    """Capacitance in fF of rhigh to its body: ca on the area and cp on the perimeter that its card gives each end."""
    subckt = re.search(r"(?s)\.subckt rhigh .*?\.ends rhigh", (SG13G2 / "ngspice/models/resistors_mod.lib").read_text())[0]
    head = grab(r"\+lhead=(\S+)", subckt) * 1e6
    assert re.search(r"\+a0=0\.5\*\(leff\+lhead\)\*w-", subckt) and re.search(r"\+p0=leff\+lhead\+w-", subckt)
    assert re.search(r"\+ca=cax\s", subckt) and re.search(r"\+cp=cpx\s", subckt)
    assert not re.search(r"\+cj[ap]=", subckt)
    # r3_cmc reads ca in F/um2 and cp in F/um
    ca, cp = grab(r"\+cax=(\S+)", subckt) * 1e15, grab(r"\+cpx=(\S+)", subckt) * 1e15
    # with no bends (b = 0) leff is the drawn length
    area, perimeter = 0.5 * (l_um + head) * w_um, l_um + head + w_um
    return 2 * (ca * area + cp * perimeter)


def parasitic_by_hand(kit, corner, w_um, l_um):
    return sky130_parasitic(corner, w_um, l_um) if kit == "sky130" else sg13g2_parasitic(w_um, l_um)


def resistor_by_hand(kit, corner, width, temp):
    return sky130_resistor(corner, width, temp) if kit == "sky130" else sg13g2_resistor(corner, width, temp)


def capacitor_by_hand(kit, corner, w_um, l_um, temp):
    if kit == "sky130":
        return sky130_capacitance(corner, w_um, l_um)
    return sg13g2_capacitance(corner, w_um, l_um, temp)


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    return {kit: passive.sweep(kit, corners, corners, TEMPS, tmp_path_factory.mktemp(kit)) for kit, corners in
            CORNERS.items()}


# measured against the model files

def test_hand_calculation_of_one_case():
    # sky130 typ, W = 1.41 um, 27 C: weff = 1.41 - 0.056 = 1.354 um, rs = 2000 ohm,
    # tc1 = -1.47e-3 - 5e-7*2000 = -2.47e-3 /K from tnom 25 C, so
    # rsq = 2000*1.41/1.354*(1 - 2.47e-3*2 + 2.7e-6*4) = 2082.7*0.99507 = 2072.4 ohm
    assert sky130_resistor("typ", 1.41, 27)[0] == pytest.approx(2072.4, abs=0.1)
    # sg13g2 typ, W = 0.5 um, 27 C: rsh = 1360 ohm over 0.5 - 0.04 - 0.04 = 0.42 um, so 1619.0 ohm
    assert sg13g2_resistor("typ", 0.5, 27)[0] == pytest.approx(1619.05, abs=0.01)
    # sky130 typ, W = 1.41 um, L = 10 um: two ends of 0.5*1.06e-4 F/m2 over 1.354 by 12.08 um, so 1.7338 fF
    assert sky130_parasitic("typ", 1.41, 10) == pytest.approx(1.7338, abs=1e-4)
    # sg13g2, W = 0.5 um, L = 10 um: 0.09 fF/um2 on 10.86*0.5 um2 and 0.025 fF/um on 2*(10.86 + 0.5) um
    assert sg13g2_parasitic(0.5, 10) == pytest.approx(0.4887 + 0.568, abs=1e-4)


@pytest.mark.parametrize("kit,corner", [(kit, corner) for kit in CORNERS for corner in CORNERS[kit]])
def test_sheet_resistance_matches_the_model_files(tables, kit, corner):
    resistor = tables[kit]["resistor"]
    for index, width in enumerate(resistor["widths_um"]):
        rsq, _ = resistor_by_hand(kit, corner, width, 27)
        assert resistor["rsq_ohm"][corner]["27"][index] == pytest.approx(rsq, rel=0.02), f"W = {width} um"


@pytest.mark.parametrize("kit,corner", [(kit, corner) for kit in CORNERS for corner in CORNERS[kit]])
def test_resistance_with_heads_matches_the_model_files(tables, kit, corner):
    for width in tables[kit]["resistor"]["widths_um"]:
        rsq, heads = resistor_by_hand(kit, corner, width, 27)
        for length in (1.0, 10.0, 68.0):
            wanted = rsq * length / width + heads
            got = passive.resistance(tables[kit], corner, 27, width, length)
            assert got == pytest.approx(wanted, rel=0.02), f"W = {width} um, L = {length} um"


SKY130_FLAT = pytest.mark.xfail(
    strict=True, reason="ngspice applies no model tc1 or tc2 to a resistor whose value is an expression of node "
    "voltages, so the body of res_xhigh_po stays flat over temperature (skywater-pdk issue 'ngspice does not apply "
    "tc1, tc2 to resistors with equation for r')")


@pytest.mark.parametrize("kit,temp", [pytest.param("sky130", -40, marks=SKY130_FLAT),
                                      pytest.param("sky130", 125, marks=SKY130_FLAT),
                                      ("sg13g2", -40), ("sg13g2", 125)])
def test_sheet_resistance_follows_the_temperature_coefficients(tables, kit, temp):
    resistor = tables[kit]["resistor"]
    for index, width in enumerate(resistor["widths_um"]):
        rsq, _ = resistor_by_hand(kit, "typ", width, temp)
        assert resistor["rsq_ohm"]["typ"][str(temp)][index] == pytest.approx(rsq, rel=0.02), f"W = {width} um"


@pytest.mark.parametrize("kit,temp", [(kit, temp) for kit in CORNERS for temp in (-40, 125)])
def test_resistance_follows_the_card_over_temperature(tables, kit, temp):
    for width in tables[kit]["resistor"]["widths_um"]:
        rsq, heads = resistor_by_hand(kit, "typ", width, temp)
        for length in (10.0, 68.0):
            got = passive.resistance(tables[kit], "typ", temp, width, length)
            assert got == pytest.approx(rsq * length / width + heads, rel=0.02), f"W = {width} um, L = {length} um"


@pytest.mark.parametrize("kit,corner", [(kit, corner) for kit in CORNERS for corner in CORNERS[kit]])
def test_parasitic_capacitance_matches_the_model_files(tables, kit, corner):
    for width in tables[kit]["resistor"]["widths_um"]:
        for length in (1.0, 10.0, 68.0):
            got = passive.parasitic(tables[kit], corner, 27, width, length) * 1e15
            assert got == pytest.approx(parasitic_by_hand(kit, corner, width, length), rel=0.02), \
                f"W = {width} um, L = {length} um"


@pytest.mark.parametrize("temp", TEMPS)
@pytest.mark.parametrize("kit,corner", [(kit, corner) for kit in CORNERS for corner in CORNERS[kit]])
def test_capacitance_matches_the_model_files(tables, kit, corner, temp):
    carea, cperim, _ = capacitor_by_hand(kit, corner, 1, 1, temp)
    assert tables[kit]["capacitor"]["carea_ff_um2"][corner][str(temp)] == pytest.approx(carea, rel=0.02)
    assert tables[kit]["capacitor"]["cperim_ff_um"][corner][str(temp)] == pytest.approx(cperim, rel=0.02)
    for size in ((7.0, 7.0), (20.0, 20.0), (7.0, 40.0)):
        *_, femtofarads = capacitor_by_hand(kit, corner, *size, temp)
        # in femtofarads, since the default absolute margin of approx (1e-12) would swallow farads
        assert passive.capacitance(tables[kit], corner, temp, *size) * 1e15 == pytest.approx(femtofarads, rel=0.02)


@pytest.mark.parametrize("kit", CORNERS)
def test_corners_keep_the_order_of_the_model_files(tables, kit):
    table = tables[kit]
    widths = table["resistor"]["widths_um"]
    by_file = sorted(CORNERS[kit], key=lambda corner: resistor_by_hand(kit, corner, widths[-1], 27)[0])
    assert by_file[0] != by_file[-1]
    for temp in map(str, TEMPS):
        for index in range(len(widths)):
            values = [table["resistor"]["rsq_ohm"][corner][temp][index] for corner in by_file]
            assert values == sorted(values) and len(set(values)) == len(values), f"{temp} C, {by_file}: {values}"
    by_file = sorted(CORNERS[kit], key=lambda corner: capacitor_by_hand(kit, corner, 1, 1, 27)[0])
    for temp in map(str, TEMPS):
        values = [table["capacitor"]["carea_ff_um2"][corner][temp] for corner in by_file]
        assert values == sorted(values) and len(set(values)) == len(values), f"{temp} C, {by_file}: {values}"


def test_table_survives_json_and_load(tables, tmp_path):
    path = tmp_path / "passive.json"
    path.write_text(json.dumps(tables["sg13g2"]))
    assert passive.load(path) == tables["sg13g2"]


# sweep failures, with ngspice replaced by a line of known slope

def fake_run(rsq=1000.0, head=50.0, carea=2.0, cperim=0.1, cpar=0.2, cpar0=0.4, change=None):
    """A stand-in for spice.run that answers the sweep deck from straight lines."""
    def run(text, folder, kit):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        temps = re.search(r"(?m)^foreach t (.*)$", text)[1].split()
        resistors = re.findall(r"(?m)^xr(\d+_\d+) .* w=([\d.]+)u? l=([\d.]+)u?$", text)
        capacitors = re.findall(r"(?m)^xc(\d+) .* w=([\d.]+)u? l=([\d.]+)u?$", text)
        parasitics = re.findall(r"(?m)^xp(\d+_\d+) .* w=([\d.]+)u? l=([\d.]+)u?$", text)
        assert len(parasitics) == len(resistors)
        log, printed = [], []
        for temp in temps:
            log += [f"Doing analysis at TEMP = {float(temp):f} and TNOM = 27.000000"] * 2
            printed.append(f"temp_c = {float(temp):e}")
            for name, width, length in resistors:
                printed.append(f"res_{name} = {rsq * float(length) / float(width) + 2 * head:e}")
            for name, width, length in capacitors:
                area, perimeter = float(width) * float(length), 2 * (float(width) + float(length))
                printed.append(f"cap_{name} = {(carea * area + cperim * perimeter) * 1e-15:e}")
            for name, width, length in parasitics:
                printed.append(f"par_{name} = {(cpar * float(length) + cpar0) * 1e-15:e}")
        output = "\n".join(log + printed) + "\n"
        if change:
            output = change(output)
        (folder / "run.log").write_text(output)
        return spice.values(output, folder / "run.log")
    return run


def test_fit_recovers_straight_lines(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(rsq=1000.0, head=50.0, carea=2.0, cperim=0.1, cpar=0.2, cpar0=0.4))
    table = passive.sweep("sg13g2", ["typ"], ["typ"], [27, 125], tmp_path)

    for temp in ("27", "125"):
        assert table["resistor"]["rsq_ohm"]["typ"][temp] == pytest.approx([1000.0] * 3, rel=1e-6)
        assert table["resistor"]["rhead_ohm"]["typ"][temp] == pytest.approx([50.0] * 3, rel=1e-4)
        assert table["resistor"]["cpar_ff_um"]["typ"][temp] == pytest.approx([0.2] * 3, rel=1e-6)
        assert table["resistor"]["cpar0_ff"]["typ"][temp] == pytest.approx([0.4] * 3, rel=1e-4)
        assert table["capacitor"]["carea_ff_um2"]["typ"][temp] == pytest.approx(2.0, rel=1e-6)
        assert table["capacitor"]["cperim_ff_um"]["typ"][temp] == pytest.approx(0.1, rel=1e-4)
    assert table["resistor"]["bias_v"] == 0.1 and "0.1 V" in table["resistor"]["method"]


def first(pattern, replacement):
    return lambda output: re.sub(pattern, replacement, output, count=1, flags=re.M)


CHANGES = {
    "negative_resistance": (first(r"^res_0_0 = ", "res_0_0 = -"), "not positive"),
    "missing_value": (first(r"^cap_1 = .*\n", ""), "cap_1 printed 1 times"),
    "bent_line": (first(r"^res_1_1 = (\S+)", lambda m: f"res_1_1 = {float(m[1]) * 1.01:e}"), "not linear"),
    "wrong_temperature": (first(r"TEMP = 125", "TEMP = 27"), "analysis temperatures"),
    "ngspice_error": (lambda output: output + "Error: no such vector res_0_0\n", "ngspice failed"),
    "negative_capacitance": (first(r"^cap_0 = ", "cap_0 = -"), "not positive"),
    "bent_parasitic": (first(r"^par_2_1 = (\S+)", lambda m: f"par_2_1 = {float(m[1]) * 1.01:e}"),
                       "does not grow linearly"),
    "negative_parasitic": (first(r"^par_0_2 = ", "par_0_2 = -"), "not positive"),
}


@pytest.mark.parametrize("change", CHANGES)
def test_bad_measurement_fails_naming_kit_corner_and_folder(change, tmp_path, monkeypatch):
    edit, words = CHANGES[change]
    monkeypatch.setattr(spice, "run", fake_run(change=edit))

    with pytest.raises(SculpinError) as error:
        passive.sweep("sg13g2", ["wcs"], ["wcs"], [27, 125], tmp_path)
    message = str(error.value)
    assert words in message
    assert "kit sg13g2" in message and "resistor corner wcs" in message and str(tmp_path / "res_wcs_cap_wcs") in message


@pytest.mark.parametrize("kit,res,cap,words", [
    ("sky130", ["typ", "nocorner"], ["typ", "high"], "no resistor corner 'nocorner'"),
    ("sky130", ["typ", "high"], ["typ", "nocorner"], "no capacitor corner 'nocorner'"),
    ("sg13g2", ["nocorner"], ["typ"], "no resistor corner 'nocorner'"),
    ("sg13g2", ["typ"], ["nocorner"], "no capacitor corner 'nocorner'"),
    ("sky130", ["typ", "high"], ["high", "typ"], "resistor corner typ with capacitor corner high"),
    ("sky130", ["typ", "high"], ["typ"], "as many capacitor corners"),
    ("nokit", ["typ"], ["typ"], "unknown kit 'nokit'"),
], ids=["sky130_res", "sky130_cap", "sg13g2_res", "sg13g2_cap", "sky130_mixed_pair", "unequal", "nokit"])
def test_unknown_corner_fails_before_any_run(kit, res, cap, words, tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(spice, "run", lambda *arguments: runs.append(arguments))

    with pytest.raises(SculpinError, match=re.escape(words)):
        passive.sweep(kit, res, cap, [27], tmp_path)
    assert runs == []
    assert list(tmp_path.iterdir()) == []


# lookups on a made-up table

def made_up():
    return {
        "resistor": {
            "device": "rhigh", "widths_um": [0.35, 5.73], "lengths_um": [4.0, 16.0, 64.0],
            "bias_v": 0.1,
            "rsq_ohm": {"typ": {"-40": [2600.0, 2100.0], "27": [2580.0, 2000.0], "125": [2400.0, 1900.0]},
                        "high": {"-40": [3000.0, 2400.0], "27": [2900.0, 2300.0], "125": [2800.0, 2200.0]}},
            "rhead_ohm": {"typ": {"-40": [-100.0, 20.0], "27": [-110.0, 16.0], "125": [-120.0, 12.0]},
                          "high": {"-40": [-120.0, 22.0], "27": [-125.0, 18.0], "125": [-140.0, 14.0]}},
            "cpar_ff_um": {"typ": {"-40": [0.03, 0.6], "27": [0.03, 0.6], "125": [0.05, 0.7]},
                           "high": {"-40": [0.04, 0.7], "27": [0.04, 0.7], "125": [0.04, 0.7]}},
            "cpar0_ff": {"typ": {"-40": [0.06, 1.2], "27": [0.06, 1.2], "125": [0.08, 1.4]},
                         "high": {"-40": [-0.5, 1.4], "27": [-0.5, 1.4], "125": [-0.5, 1.4]}},
        },
        "capacitor": {
            "device": "sky130_fd_pr__cap_mim_m3_1", "sizes_um": [7.0, 14.0, 28.0],
            "carea_ff_um2": {"typ": {"-40": 2.0, "27": 2.1, "125": 2.3}, "high": {"-40": 2.2, "27": 2.25, "125": 2.4}},
            "cperim_ff_um": {"typ": {"-40": 0.15, "27": 0.15, "125": 0.16}, "high": {"-40": 0.2, "27": 0.2, "125": 0.3}},
        },
    }


def test_lookup_interpolates_in_temperature_by_hand():
    table = made_up()
    # midway between 27 and 125 C: rsq 1950 ohm and head 14 ohm, so 1950*10 + 2*14
    assert passive.resistance(table, "typ", 76, 5.73, 57.3) == pytest.approx(19528.0)
    # a quarter of the way from -40 to 27 C: carea 2.025 fF/um2 and cperim 0.15 fF/um
    assert passive.capacitance(table, "typ", -23.25, 10.0, 20.0) * 1e15 == pytest.approx(2.025 * 200 + 0.15 * 60)
    assert passive.resistance(table, "high", -40, 0.35, 3.5) == pytest.approx(3000.0 * 10 - 240.0)
    assert passive.capacitance(table, "high", 125, 1.0, 1.0) * 1e15 == pytest.approx(2.4 + 0.3 * 4)
    # midway between 27 and 125 C: 0.65 fF/um and 1.3 fF at 5.73 um, so 0.65*20 + 1.3
    assert passive.parasitic(table, "typ", 76, 5.73, 20.0) * 1e15 == pytest.approx(14.3)
    assert passive.parasitic(table, "high", -40, 0.35, 20.0) * 1e15 == pytest.approx(0.04 * 20 - 0.5)


@pytest.mark.parametrize("temp", [-40.01, 125.01])
@pytest.mark.parametrize("lookup", [passive.resistance, passive.capacitance])
def test_temperature_past_either_end_fails(lookup, temp):
    with pytest.raises(SculpinError, match="outside the table"):
        lookup(made_up(), "typ", temp, 5.73, 10.0)


@pytest.mark.parametrize("lookup", [passive.resistance, passive.capacitance])
def test_unknown_corner_in_lookup_fails(lookup):
    with pytest.raises(SculpinError, match="no (resistor|capacitor) corner 'low'"):
        lookup(made_up(), "low", 27, 5.73, 10.0)


@pytest.mark.parametrize("width", [1.41, 0.3499, "5.73"])
def test_unlisted_width_fails(width):
    with pytest.raises(SculpinError, match="none of the table widths"):
        passive.resistance(made_up(), "typ", 27, width, 10.0)
    with pytest.raises(SculpinError, match="none of the table widths"):
        passive.extreme(made_up(), "rsq", "least", width)


def test_resistor_shorter_than_its_heads_fails():
    with pytest.raises(SculpinError, match="no resistance"):
        passive.resistance(made_up(), "typ", 27, 0.35, 0.01)


@pytest.mark.parametrize("width,length,words", [
    (1.41, 10.0, "none of the table widths"), ("5.73", 10.0, "none of the table widths"),
    (5.73, 0.0, "not a positive number"), (5.73, -10.0, "not a positive number"),
    (5.73, "10", "not a positive number"), (0.35, 12.0, "no capacitance")])
def test_parasitic_refuses_what_the_table_does_not_hold(width, length, words):
    # the made-up high corner has an intercept of -0.5 fF at 0.35 um, so 12 um gives -0.02 fF
    with pytest.raises(SculpinError, match=words):
        passive.parasitic(made_up(), "high", 27, width, length)


@pytest.mark.parametrize("order", ["typ_lower", "high_lower"])
def test_extreme_picks_the_right_corner_and_temperature(order):
    table = made_up()
    if order == "high_lower":
        table["resistor"]["rsq_ohm"]["typ"], table["resistor"]["rsq_ohm"]["high"] = (
            table["resistor"]["rsq_ohm"]["high"], table["resistor"]["rsq_ohm"]["typ"])
        table["capacitor"]["carea_ff_um2"]["typ"], table["capacitor"]["carea_ff_um2"]["high"] = (
            table["capacitor"]["carea_ff_um2"]["high"], table["capacitor"]["carea_ff_um2"]["typ"])
    low, high = ("typ", "high") if order == "typ_lower" else ("high", "typ")

    assert passive.extreme(table, "rsq", "least", 5.73) == (1900.0, low, 125.0)
    assert passive.extreme(table, "rsq", "greatest", 5.73) == (2400.0, high, -40.0)
    assert passive.extreme(table, "rsq", "least", 0.35) == (2400.0, low, 125.0)
    assert passive.extreme(table, "rsq", "greatest", 0.35) == (3000.0, high, -40.0)
    assert passive.extreme(table, "carea", "least") == (2.0, low, -40.0)
    assert passive.extreme(table, "carea", "greatest") == (2.4, high, 125.0)


@pytest.mark.parametrize("quantity,sense,width", [("rsq", "least", None), ("carea", "least", 5.73),
                                                  ("cperim", "least", None), ("carea", "lowest", None)],
                         ids=["rsq_without_width", "carea_with_width", "unknown_quantity", "unknown_sense"])
def test_extreme_with_a_bad_request_fails(quantity, sense, width):
    with pytest.raises(SculpinError):
        passive.extreme(made_up(), quantity, sense, width)


# loading

def test_load_reads_the_bare_and_the_wrapped_table(tmp_path):
    bare, wrapped = tmp_path / "bare.json", tmp_path / "wrapped.json"
    bare.write_text(json.dumps(made_up()))
    wrapped.write_text(json.dumps({"kit": "sky130", "passive": made_up()}))

    assert passive.load(bare) == made_up()
    assert passive.load(wrapped) == made_up()


def broken(edit):
    table = copy.deepcopy(made_up())
    edit(table)
    return json.dumps(table)


GARBLED = {
    "truncated": json.dumps(made_up())[:-20],
    "not_json": "resistor: 2000\n",
    "binary": "\x00\x1b[0m",
    "list": "[1, 2]",
    "no_rsq": broken(lambda table: table["resistor"].pop("rsq_ohm")),
    "no_capacitor": broken(lambda table: table.pop("capacitor")),
    "short_width_list": broken(lambda table: table["resistor"]["rsq_ohm"]["typ"]["27"].pop()),
    "zero_rsq": broken(lambda table: table["resistor"]["rsq_ohm"]["typ"]["27"].__setitem__(0, 0.0)),
    "negative_carea": broken(lambda table: table["capacitor"]["carea_ff_um2"]["high"].__setitem__("27", -2.0)),
    "text_value": broken(lambda table: table["capacitor"]["cperim_ff_um"]["typ"].__setitem__("27", "0.15")),
    "word_temperature": broken(lambda table: table["capacitor"]["carea_ff_um2"]["typ"].__setitem__("hot", 2.0)),
    "head_corner_missing": broken(lambda table: table["resistor"]["rhead_ohm"].pop("high")),
}


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED)
def test_garbled_table_fails(text, tmp_path):
    path = tmp_path / "passive.json"
    path.write_text(text)

    with pytest.raises(SculpinError, match=re.escape(str(path))):
        passive.load(path)


PARASITIC_DAMAGE = {
    "made_before_the_columns": (lambda resistor: [resistor.pop(key) for key in ("cpar_ff_um", "cpar0_ff")],
                                "resistor has no cpar_ff_um"),
    "corner_missing": (lambda resistor: resistor["cpar_ff_um"].pop("high"),
                       "rsq_ohm and cpar_ff_um hold different corners"),
    "corner_extra": (lambda resistor: resistor["cpar0_ff"].__setitem__("low", resistor["cpar0_ff"]["typ"]),
                     "rsq_ohm and cpar0_ff hold different corners"),
    "temperature_missing": (lambda resistor: resistor["cpar0_ff"]["typ"].pop("125"),
                            "rsq_ohm and cpar0_ff hold different corners or temperatures"),
    "zero_slope": (lambda resistor: resistor["cpar_ff_um"]["typ"]["27"].__setitem__(1, 0.0),
                   "cpar_ff_um typ at 27 C holds 0.0"),
}


@pytest.mark.parametrize("edit,words", PARASITIC_DAMAGE.values(), ids=PARASITIC_DAMAGE)
def test_parasitic_columns_that_do_not_match_the_resistance_fail(edit, words, tmp_path):
    path = tmp_path / "passive.json"
    path.write_text(broken(lambda table: edit(table["resistor"])))

    with pytest.raises(SculpinError, match=re.escape(words)):
        passive.load(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SculpinError, match="no passive table"):
        passive.load(tmp_path / "passive.json")


# the card's temperature coefficients of the res_xhigh_po body

def test_card_coefficients_of_the_sky130_body():
    # read off models_resistors.spice: tc1 = -1.47e-3 - 5e-7*rs, tc2 = 2.7e-6, tnom = 25, leff = l - 0.0592,
    # with rs 2000 ohm at typ and 2000 +- 300 at high and low (corner_factor is 1)
    for corner, tc1 in (("typ", -2.47e-3), ("high", -2.62e-3), ("low", -2.32e-3)):
        card = passive.body_card("sky130", corner)
        assert card["tc1"] == pytest.approx(tc1, rel=1e-9), corner
        assert card["tc2"] == pytest.approx(2.7e-6, rel=1e-9)
        assert card["tnom"] == 25
        assert card["offset_um"] == pytest.approx(0.0592, rel=1e-9)


def flat_sky130():
    table = made_up()
    table["resistor"]["device"] = "sky130_fd_pr__res_xhigh_po"
    table["resistor"]["rsq_ohm"] = {"typ": {temp: [2600.0, 2000.0] for temp in ("-40", "27", "125")},
                                    "high": {temp: [3000.0, 2300.0] for temp in ("-40", "27", "125")}}
    table["resistor"]["rhead_ohm"] = {"typ": {temp: [-100.0, 16.0] for temp in ("-40", "27", "125")},
                                      "high": {temp: [-120.0, 18.0] for temp in ("-40", "27", "125")}}
    return table


def test_resistance_at_the_card_coefficients_by_hand():
    table = flat_sky130()
    # typ, 125 C: factor 1 - 2.47e-3*100 + 2.7e-6*100**2 = 0.78; the body 2000*(57.3 - 0.0592)/5.73 = 19979.34 ohm
    # loses 22 % of itself from the flat 2000*10 + 2*16 = 20032 ohm
    assert passive.resistance(table, "typ", 125, 5.73, 57.3) == pytest.approx(15636.546, rel=1e-6)
    assert passive.resistance(table, "typ", 125, 5.73, 57.3, card=False) == pytest.approx(20032.0, rel=1e-9)
    # high, -40 C: factor 1 + 2.62e-3*65 + 2.7e-6*65**2 = 1.1817075 on the body 2300*57.2408/5.73 = 22976.24 ohm,
    # added to the flat 2300*10 + 2*18 = 23036 ohm
    assert passive.resistance(table, "high", -40, 5.73, 57.3) == pytest.approx(27210.955, rel=1e-6)
    # at tnom the card and the flat table agree
    assert passive.resistance(table, "typ", 25, 5.73, 57.3) == pytest.approx(20032.0, rel=1e-9)


@pytest.mark.parametrize("order", ["rising_at_typ", "rising_at_high"])
def test_extreme_takes_the_card_coefficients(order):
    # one corner flat at 2300 ohm and one at 2000 ohm that the table lifts to 2500 ohm at 125 C, so the table
    # alone would put the greatest at 125 C and the least at -40 C
    table = flat_sky130()
    rising, flat = ("typ", "high") if order == "rising_at_typ" else ("high", "typ")
    table["resistor"]["rsq_ohm"][rising] = {"-40": [2600.0, 2000.0], "27": [2600.0, 2000.0], "125": [2600.0, 2500.0]}
    table["resistor"]["rsq_ohm"][flat] = {temp: [3000.0, 2300.0] for temp in ("-40", "27", "125")}

    # factors at -40 and 125 C: 1.1719575 and 0.78 at typ, 1.1817075 and 1 - 0.262 + 0.027 = 0.765 at high; the
    # rising corner reaches 2000*1.18 = 2363 ohm at most and 2500*0.765 = 1912.5 ohm at least
    greatest = 2300 * (1.1817075 if flat == "high" else 1.1719575)
    least = 2300 * (0.765 if flat == "high" else 0.78)
    found = passive.extreme(table, "rsq", "greatest", 5.73)
    assert found[0] == pytest.approx(greatest, rel=1e-9) and found[1:] == (flat, -40.0)
    found = passive.extreme(table, "rsq", "least", 5.73)
    assert found[0] == pytest.approx(least, rel=1e-9) and found[1:] == (flat, 125.0)


@pytest.mark.parametrize("combination,ohms", [
    # low, 125 C: body 1700*(13 - 0.0592)/5.674 = 3877.22 ohm times 1 - 2.32e-3*100 + 0.027 = 0.795, and heads of
    # 2*188.2*0.875/(5.674 + 1.41) = 46.49 ohm times 1 - 4.3e-4*100 - 1.3e-5*100**2 = 0.827
    (model.Combination("ff", "ff", 1.98, 125, "low", "low"), 3120.84),
    # high, -40 C: body 2300*12.9408/5.674 = 5245.65 ohm times 1.1817075, heads 2*188.2*1.125/7.084 = 59.78 ohm
    # times 1 + 4.3e-4*65 - 1.3e-5*65**2 = 0.973025
    (model.Combination("ss", "ss", 1.62, -40, "high", "high"), 6256.99),
], ids=["low_hot", "high_cold"])
def test_sizing_model_takes_the_card_coefficients(combination, ohms):
    found = model.Model("sky130", Path(__file__).resolve().parents[1]).resistance(combination, 5.73, 13.0)
    assert found == pytest.approx(ohms, rel=2e-3)


def test_resistor_without_a_rule_fails():
    table = made_up()
    table["resistor"]["device"] = "sky130_fd_pr__res_high_po"
    with pytest.raises(SculpinError, match="no rule for its temperature coefficients"):
        passive.resistance(table, "typ", 27, 5.73, 10.0)


def test_unknown_corner_of_the_card_fails():
    with pytest.raises(SculpinError, match="no resistor corner 'slow'"):
        passive.body_card("sky130", "slow")


CARD = """.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param  leff = {l-0.1}
+ rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/w}
rend1 r0 t1 reshead r = {10}
rend2 t2 r1 reshead r = {10}
rbody t1 t2 resbody r = {rbody0*(1+v(t1,t2)*0)}
.model resbody r tc1 = {-1e-3-1e-6*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 3e-6 tnom = 30
.model reshead r tc1 = 0 tc2 = 0 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
"""


def fake_kit(root, card=CARD, parameters=".param sw_sky130_fd_pr__res_xhigh_po_rs = {1000.0+corner_factor*0.0}\n"):
    folder = root / "sky130A/libs.tech/combined"
    (folder / "continuous").mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text(
        ".lib tt\n.param corner_factor=1\n.include continuous/parameters_res_nom.spice\n"
        ".include continuous/models_resistors.spice\n.endl tt\n")
    if parameters is not None:
        (folder / "continuous/parameters_res_nom.spice").write_text(parameters)
    if card is not None:
        (folder / "continuous/models_resistors.spice").write_text(card)


def test_card_is_read_not_assumed(tmp_path, monkeypatch):
    fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    # tc1 = -1e-3 - 1e-6*1000
    assert passive.body_card("sky130", "typ") == pytest.approx(
        {"tc1": -2e-3, "tc2": 3e-6, "tnom": 30.0, "offset_um": 0.1})


BROKEN_CARDS = {
    "no_tc1": (CARD.replace("tc1 = {-1e-3-1e-6*sw_sky130_fd_pr__res_xhigh_po_rs} ", ""), "sets no tc1"),
    "no_tnom": (CARD.replace(" tnom = 30", ""), "sets no tnom"),
    "unset_name": (CARD.replace("1e-6*sw_sky130", "1e-6*sw_nothing_sky130"), "not set"),
    "garbled_tc1": (CARD.replace("{-1e-3-1e-6*", "{-1e-3-*"), "cannot read"),
    "unit_suffix": (CARD.replace("tc2 = 3e-6", "tc2 = 3u"), "cannot read"),
    "scaled_leff": (CARD.replace("{l-0.1}", "{l*0.9}"), "not the drawn length less an offset"),
    "no_leff": (CARD.replace(".param  leff = {l-0.1}", ".param  lbody = {l-0.1}"), "no effective length"),
    "no_body_model": (CARD.replace(".model resbody", ".model resother"), "no model resbody"),
    "no_body": (CARD.replace("rbody t1", "rmain t1"), "no body element"),
    "no_subcircuit": (CARD.replace("xhigh_po r0", "xhigh_pox r0"), "no subcircuit"),
}


@pytest.mark.parametrize("card,words", BROKEN_CARDS.values(), ids=BROKEN_CARDS)
def test_garbled_card_fails(card, words, tmp_path, monkeypatch):
    fake_kit(tmp_path, card)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SculpinError, match=words):
        passive.body_card("sky130", "typ")


@pytest.mark.parametrize("missing", ["card", "parameters"])
def test_missing_model_file_fails(missing, tmp_path, monkeypatch):
    fake_kit(tmp_path, **{missing: None})
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SculpinError):
        passive.body_card("sky130", "typ")
