"""Resistance per square and capacitance per area of the kit's passive devices, measured by ngspice."""

import ast
import functools
import json
import math
import operator
import re
import time
from pathlib import Path

import numpy as np

from . import SculpinError, design, kits, spice

RES_WIDTHS = {"sg13g2": (0.5, 1.0, 2.0)}
RES_LENGTHS_UM = (4.0, 16.0, 64.0)
CAP_SIDES_UM = (7.0, 14.0, 28.0)
BIAS_V = 0.1
FREQUENCY_HZ = 1e6
# the geometry of SG13G2 devices is given in metres, that of SKY130 devices in micrometres
UNITS = {"sky130": "", "sg13g2": "u"}
# largest relative distance of one measured point from the fitted line
LINEARITY = 1e-3
QUANTITIES = ("rsq", "carea")
SENSES = ("least", "greatest")
# ngspice drops the model's tc1 and tc2 from a resistor whose value is an expression of node voltages, as the
# body of res_xhigh_po is, so its table is flat over temperature and the card's coefficients are applied here
FLAT_BODIES = {"sky130_fd_pr__res_xhigh_po": "sky130"}
# ngspice applies the whole card of these itself (tests/test_passive.py)
CARD_APPLIED = {"rhigh"}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow}

RESISTOR_METHOD = (
    f"operating point with {BIAS_V:g} V across each resistor and its body tied to the low end, so that "
    "self-heating and the voltage coefficients do not matter; rsq_ohm is the slope of R against L/W over "
    "lengths_um at each width and rhead_ohm is half of the intercept, so R = rsq*L/W + 2*rhead")
PARASITIC_METHOD = (
    f"imaginary part of the current under a 1 V ac source at {FREQUENCY_HZ:g} Hz into both ends of each resistor "
    "with its body at ground; cpar_ff_um is the slope of that capacitance against L over lengths_um at each width "
    "and cpar0_ff its intercept, and the model file splits it equally between the two ends")
CAPACITOR_METHOD = (
    f"imaginary part of the current under a 1 V ac source at {FREQUENCY_HZ:g} Hz across square capacitors "
    "of side sizes_um, fitted as C = carea*W*L + cperim*2*(W + L)")


def widths(kit):
    """The resistor widths the design may use, which the table is measured at."""
    kits.kit(kit)
    if kit in design.RES_WIDTHS:
        return tuple(design.RES_WIDTHS[kit])
    if kit in RES_WIDTHS:
        return RES_WIDTHS[kit]
    raise SculpinError(f"kit {kit} has no list of resistor widths")


def corners(kit, kind):
    """The resistor ("res") or capacitor ("cap") corners that the kit's model files hold."""
    models = Path(kits.pdk_root(), kits.kit(kit).models)
    if kit == "sky130":
        folder = models.parent / "continuous"
        prefix = f"parameters_{kind}_"
        names = {path.name[len(prefix):-len(".spice")] for path in folder.glob(f"{prefix}*.spice")}
        # the nominal parameters are what sculpin.spice calls the typ corner
        return {"typ" if name == "nom" else name for name in names}
    library = models / f"corner{kind.upper()}.lib"
    if not library.is_file():
        raise SculpinError(f"{library}: no such model library")
    names = re.findall(rf"(?im)^\.lib\s+{kind}_(\w+)\s*$", library.read_text())
    return {name.lower() for name in names if not name.lower().endswith(("_mismatch", "_stat"))}


def sweep(kit, res_corners, cap_corners, temps, folder, progress=None):
    """Measure the resistor and capacitor of the kit at every corner and temperature.

    Resistor and capacitor corners are run in pairs, the first of each list together and so on,
    because the SKY130 library holds its passive corners as pairs (res_high__cap_low and the like).
    """
    parts = kits.kit(kit)
    res_widths = widths(kit)
    temps = _temperatures(temps)
    pairs = _pairs(kit, res_corners, cap_corners)

    table = {
        "resistor": {"device": parts.resistor, "widths_um": list(res_widths), "lengths_um": list(RES_LENGTHS_UM),
                     "bias_v": BIAS_V, "method": RESISTOR_METHOD, "rsq_ohm": {}, "rhead_ohm": {},
                     "parasitic_method": PARASITIC_METHOD, "cpar_ff_um": {}, "cpar0_ff": {}},
        "capacitor": {"device": parts.capacitor, "sizes_um": list(CAP_SIDES_UM), "method": CAPACITOR_METHOD,
                      "carea_ff_um2": {}, "cperim_ff_um": {}},
    }
    for res, cap in pairs:
        where = Path(folder, f"res_{res}_cap_{cap}")
        started = time.monotonic()
        measured = _measure(kit, res, cap, res_widths, temps, where)
        table["resistor"]["rsq_ohm"][res] = measured["rsq"]
        table["resistor"]["rhead_ohm"][res] = measured["rhead"]
        table["resistor"]["cpar_ff_um"][res] = measured["cpar"]
        table["resistor"]["cpar0_ff"][res] = measured["cpar0"]
        table["capacitor"]["carea_ff_um2"][cap] = measured["carea"]
        table["capacitor"]["cperim_ff_um"][cap] = measured["cperim"]
        if progress:
            progress(f"{kit} resistor corner {res}, capacitor corner {cap}: "
                     f"{len(temps)} temperatures in {time.monotonic() - started:.1f} s")
    _check(table, f"kit {kit} sweep")
    return table


def _temperatures(temps):
    temps = list(temps)
    if not temps:
        raise SculpinError("no temperature to sweep")
    for temp in temps:
        if not _number(temp):
            raise SculpinError(f"temperature {temp!r} is not a number")
    if len({_key(temp) for temp in temps}) != len(temps):
        raise SculpinError(f"temperatures {temps} repeat")
    # the deck is given each temperature as its key, so the figures are stored at what was simulated
    return [float(_key(temp)) for temp in temps]


def _pairs(kit, res_corners, cap_corners):
    res_corners, cap_corners = list(res_corners), list(cap_corners)
    if not res_corners or len(res_corners) != len(cap_corners):
        raise SculpinError(f"kit {kit}: give as many capacitor corners as resistor corners, and at least one "
                           f"(resistor {res_corners}, capacitor {cap_corners})")
    for kind, names, device in (("res", res_corners, "resistor"), ("cap", cap_corners, "capacitor")):
        known = corners(kit, kind)
        for name in names:
            if name not in known:
                raise SculpinError(f"kit {kit} has no {device} corner {name!r}; its model files hold "
                                   f"{', '.join(sorted(known))}")
        if len(set(names)) != len(names):
            raise SculpinError(f"kit {kit}: {device} corners {names} repeat")

    # every file that the pair's model lines name must exist, which a mixed pair on SKY130 breaks
    pairs = list(zip(res_corners, cap_corners))
    for res, cap in pairs:
        for line in spice.model_lines(kit, spice.Corner("tt", res=res, cap=cap)):
            words = line.split()
            if len(words) > 1 and words[0].lower() in (".include", ".lib") and not Path(words[1]).is_file():
                raise SculpinError(f"kit {kit}: resistor corner {res} with capacitor corner {cap} needs "
                                   f"{words[1]}, which the kit lacks")
    return pairs


def _deck(kit, res, cap, res_widths, temps):
    parts = kits.kit(kit)
    unit = UNITS[kit]
    lines = [f"passive sweep of {parts.resistor} at corner {res} and {parts.capacitor} at corner {cap}",
             *spice.model_lines(kit, spice.Corner("tt", res=res, cap=cap)), ".option seed=1"]

    # resistors
    for i, width in enumerate(res_widths):
        for j, length in enumerate(RES_LENGTHS_UM):
            lines += [f"vr{i}_{j} r{i}_{j} 0 {BIAS_V:g}",
                      f"xr{i}_{j} r{i}_{j} 0 0 {parts.resistor} w={width:g}{unit} l={length:g}{unit}",
                      f"vp{i}_{j} p{i}_{j} 0 dc 0 ac 1",
                      f"xp{i}_{j} p{i}_{j} p{i}_{j} 0 {parts.resistor} w={width:g}{unit} l={length:g}{unit}"]

    # capacitors
    for k, side in enumerate(CAP_SIDES_UM):
        lines += [f"vc{k} c{k} 0 dc 0 ac 1", f"xc{k} c{k} 0 {parts.capacitor} w={side:g}{unit} l={side:g}{unit}"]

    # temperatures looped inside the one process
    resistors = [f"res_{i}_{j}" for i in range(len(res_widths)) for j in range(len(RES_LENGTHS_UM))]
    capacitors = [f"cap_{k}" for k in range(len(CAP_SIDES_UM))]
    # each analysis makes a new current plot, so the figures are printed right after their own analysis
    lines += [".control", f"foreach t {' '.join(_key(temp) for temp in temps)}", "option temp=$t", "op",
              "let temp_c = $t"]
    lines += [f"let res_{i}_{j} = {BIAS_V:g}/(-i(vr{i}_{j}))"
              for i in range(len(res_widths)) for j in range(len(RES_LENGTHS_UM))]
    lines += [f"print temp_c {' '.join(resistors)}", f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}"]
    lines += [f"let cap_{k} = imag(-i(vc{k}))/(2*pi*{FREQUENCY_HZ:g})" for k in range(len(CAP_SIDES_UM))]
    parasitics = [f"par_{i}_{j}" for i in range(len(res_widths)) for j in range(len(RES_LENGTHS_UM))]
    lines += [f"let par_{i}_{j} = imag(-i(vp{i}_{j}))/(2*pi*{FREQUENCY_HZ:g})"
              for i in range(len(res_widths)) for j in range(len(RES_LENGTHS_UM))]
    lines += [f"print {' '.join(capacitors)}", f"print {' '.join(parasitics)}", "end", ".endc", ".end", ""]
    return "\n".join(lines)


def _measure(kit, res, cap, res_widths, temps, folder):
    def fail(words):
        raise SculpinError(f"kit {kit}, resistor corner {res}, capacitor corner {cap}: {words} (run folder {folder})")

    try:
        printed = spice.run(_deck(kit, res, cap, res_widths, temps), folder, kit)
    except SculpinError as error:
        raise SculpinError(f"kit {kit}, resistor corner {res}, capacitor corner {cap}: {error}") from None

    # ngspice names the temperature of every analysis in its log, and each temperature runs an op and an ac
    log = Path(folder, "run.log").read_text() if Path(folder, "run.log").is_file() else ""
    analysed = [float(value) for value in re.findall(rf"Doing analysis at TEMP = ({spice.NUMBER})", log)]
    expected = [temp for temp in temps for _ in range(2)]
    if len(analysed) != len(expected) or not all(_same(a, b) for a, b in zip(analysed, expected)):
        fail(f"analysis temperatures {analysed} in run.log, not {expected}")

    def series(name):
        values = printed.get(name, [])
        if len(values) != len(temps):
            fail(f"{name} printed {len(values)} times, not once per temperature")
        return values

    if not all(_same(a, b) for a, b in zip(series("temp_c"), temps)):
        fail(f"temperatures printed as {printed['temp_c']}, not {temps}")
    measured = {"rsq": {}, "rhead": {}, "cpar": {}, "cpar0": {}, "carea": {}, "cperim": {}}
    ohms = {(i, j): series(f"res_{i}_{j}") for i in range(len(res_widths)) for j in range(len(RES_LENGTHS_UM))}
    farads = [series(f"cap_{k}") for k in range(len(CAP_SIDES_UM))]
    parasitic = {(i, j): series(f"par_{i}_{j}") for i in range(len(res_widths)) for j in range(len(RES_LENGTHS_UM))}
    for index, temp in enumerate(temps):
        key = _key(temp)

        # resistance against squares at each width
        measured["rsq"][key], measured["rhead"][key] = [], []
        for i, width in enumerate(res_widths):
            squares = [length / width for length in RES_LENGTHS_UM]
            values = [ohms[i, j][index] for j in range(len(RES_LENGTHS_UM))]
            if min(values) <= 0:
                fail(f"resistance {min(values)} ohm at width {width:g} um and {key} C is not positive")
            (slope, intercept), worst = _fit(np.column_stack([squares, np.ones(len(squares))]), values)
            if worst > LINEARITY:
                fail(f"resistance at width {width:g} um and {key} C is not linear in L/W "
                     f"(a point lies {worst:.2%} off the line)")
            if slope <= 0:
                fail(f"resistance per square {slope} ohm at width {width:g} um and {key} C is not positive")
            measured["rsq"][key].append(float(slope))
            measured["rhead"][key].append(float(intercept / 2))

        # parasitic capacitance to the body against length at each width
        measured["cpar"][key], measured["cpar0"][key] = [], []
        for i, width in enumerate(res_widths):
            values = [parasitic[i, j][index] * 1e15 for j in range(len(RES_LENGTHS_UM))]
            if min(values) <= 0:
                fail(f"parasitic capacitance {min(values)} fF of the resistor at width {width:g} um and {key} C "
                     "is not positive")
            (slope, intercept), worst = _fit(np.column_stack([RES_LENGTHS_UM, np.ones(len(RES_LENGTHS_UM))]), values)
            if worst > LINEARITY or slope <= 0:
                fail(f"parasitic capacitance of the resistor at width {width:g} um and {key} C does not grow "
                     f"linearly with length (slope {slope:.4g} fF/um, a point {worst:.2%} off the line)")
            measured["cpar"][key].append(float(slope))
            measured["cpar0"][key].append(float(intercept))

        # capacitance against area and perimeter
        values = [farads[k][index] * 1e15 for k in range(len(CAP_SIDES_UM))]
        if min(values) <= 0:
            fail(f"capacitance {min(values)} fF at {key} C is not positive")
        (area, perimeter), worst = _fit(np.array([[side * side, 4 * side] for side in CAP_SIDES_UM]), values)
        if worst > LINEARITY:
            fail(f"capacitance at {key} C does not follow area and perimeter (a point lies {worst:.2%} off the fit)")
        if area <= 0:
            fail(f"capacitance per area {area} fF/um2 at {key} C is not positive")
        measured["carea"][key] = float(area)
        measured["cperim"][key] = float(perimeter)
    return measured


def _fit(matrix, values):
    values = np.asarray(values, dtype=float)
    solution = np.linalg.lstsq(matrix, values, rcond=None)[0]
    worst = float(np.max(np.abs(matrix @ solution - values) / np.abs(values)))
    return solution, worst


def load(path):
    """A table that sweep returned, from a JSON file (bare, or under the key "passive")."""
    path = Path(path)
    if not path.is_file():
        raise SculpinError(f"{path}: no passive table")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SculpinError(f"{path}: not valid JSON ({error})") from None
    if isinstance(data, dict) and "passive" in data and "resistor" not in data:
        data = data["passive"]
    _check(data, str(path))
    return data


def _check(table, where):
    def fail(words):
        raise SculpinError(f"{where}: {words}")

    def section(name, keys):
        part = table.get(name) if isinstance(table, dict) else None
        if not isinstance(part, dict):
            fail(f"no {name} section")
        for key in keys:
            if key not in part:
                fail(f"{name} has no {key}")
        return part

    def sizes(part, name, key):
        values = part[key]
        if not isinstance(values, list) or not values or not all(_number(value) and value > 0 for value in values):
            fail(f"{name} {key} is not a list of positive numbers")
        return values

    def by_corner(part, name, key, count, positive):
        corners_found = part[key]
        if not isinstance(corners_found, dict) or not corners_found:
            fail(f"{name} {key} holds no corner")
        for corner, series in corners_found.items():
            if not isinstance(series, dict) or not series:
                fail(f"{name} {key} {corner} holds no temperature")
            for temp, value in series.items():
                try:
                    float(temp)
                except ValueError:
                    fail(f"{name} {key} {corner} has temperature {temp!r}, which is no number")
                values = value if count else [value]
                if count and (not isinstance(value, list) or len(value) != count):
                    fail(f"{name} {key} {corner} at {temp} C does not hold one value per width")
                for number in values:
                    if not _number(number) or positive and number <= 0:
                        fail(f"{name} {key} {corner} at {temp} C holds {number!r}")
        return {corner: sorted(series) for corner, series in corners_found.items()}

    resistor = section("resistor", ("device", "widths_um", "lengths_um", "bias_v", "rsq_ohm", "rhead_ohm",
                                    "cpar_ff_um", "cpar0_ff"))
    count = len(sizes(resistor, "resistor", "widths_um"))
    sizes(resistor, "resistor", "lengths_um")
    held = by_corner(resistor, "resistor", "rsq_ohm", count, True)
    for key, positive in (("rhead_ohm", False), ("cpar_ff_um", True), ("cpar0_ff", False)):
        if by_corner(resistor, "resistor", key, count, positive) != held:
            fail(f"resistor rsq_ohm and {key} hold different corners or temperatures")
    capacitor = section("capacitor", ("device", "sizes_um", "carea_ff_um2", "cperim_ff_um"))
    sizes(capacitor, "capacitor", "sizes_um")
    if by_corner(capacitor, "capacitor", "carea_ff_um2", 0, True) != by_corner(capacitor, "capacitor",
                                                                               "cperim_ff_um", 0, False):
        fail("capacitor carea_ff_um2 and cperim_ff_um hold different corners or temperatures")


def resistance(table, corner, temp, w_um, l_um, card=True):
    """Resistance in ohm of a resistor of a listed width, interpolated in temperature, with its body at the
    card's temperature coefficients, or as ngspice simulates it with card=False."""
    rsq, head = _resistor_line(table, "rsq_ohm", "rhead_ohm", corner, temp, w_um, l_um)
    ohms = rsq * l_um / w_um + 2 * head
    if ohms <= 0:
        raise SculpinError(f"a resistor of {w_um:g} by {l_um:g} um has {ohms:.4g} ohm in the table, which is "
                           "no resistance; it is shorter than the fit holds for")

    if not card:
        return ohms

    # the table's body is rsq over the squares of the effective length, and only the body is scaled
    factor, offset = body_scale(table["resistor"]["device"], corner, temp)
    return ohms + (factor - 1) * rsq * (l_um - offset) / w_um


def body_scale(device, corner, temp):
    """Factor on the body resistance of a resistor at temp, which the passive table leaves out, and the
    length in um that the card takes off the drawn length to give the body's length."""
    if not _number(temp):
        raise SculpinError(f"temperature {temp!r} is not a number")
    if device in CARD_APPLIED:
        return 1.0, 0.0
    if device not in FLAT_BODIES:
        raise SculpinError(f"resistor {device!r} has no rule for its temperature coefficients; ngspice applies them "
                           f"to {', '.join(sorted(CARD_APPLIED))} and sculpin to {', '.join(sorted(FLAT_BODIES))}")
    found = body_card(FLAT_BODIES[device], corner)
    dt = temp - found["tnom"]
    return 1 + found["tc1"] * dt + found["tc2"] * dt ** 2, found["offset_um"]


def body_card(kit, corner):
    """tc1, tc2 and tnom of the body of the kit's resistor at a resistor corner, and the length offset_um that
    its card takes off the drawn length, read from the model files that a run at that corner loads."""
    if kit not in FLAT_BODIES.values():
        raise SculpinError(f"kit {kit}: ngspice applies the temperature coefficients of its resistor")
    return _body_card(kits.pdk_root(), kit, corner)


@functools.lru_cache(maxsize=None)
def _body_card(root, kit, corner):
    device = kits.kit(kit).resistor
    known = corners(kit, "res")
    if corner not in known:
        raise SculpinError(f"kit {kit} has no resistor corner {corner!r}; its model files hold {', '.join(sorted(known))}")
    lines = spice.model_lines(kit, spice.Corner("tt", res=corner))

    # parameters of the corner section and of its resistor parameter file
    names = {}
    for line in lines:
        match = re.fullmatch(r"(?i)\.param\s+(\w+)\s*=\s*(.+?)\s*", line)
        if match:
            names[match[1].lower()] = match[2]
    files = [Path(line.split()[1]) for line in lines if line.lower().startswith(".include ")]
    parameters = [path for path in files if path.name.startswith("parameters_res_")]
    cards = [path for path in files if path.name == "models_resistors.spice"]
    if len(parameters) != 1 or len(cards) != 1:
        raise SculpinError(f"kit {kit}, resistor corner {corner}: the model lines include {len(parameters)} resistor "
                           f"parameter files and {len(cards)} resistor cards, not one of each")
    for path in parameters + cards:
        if not path.is_file():
            raise SculpinError(f"{path}: no such model file")
    for match in re.finditer(r"(?im)^\.param\s+(\w+)\s*=\s*(.+?)\s*$", parameters[0].read_text()):
        names[match[1].lower()] = match[2]

    # the body element of the subcircuit and its model
    where = f"{cards[0]}, subcircuit {device}"
    text = re.search(rf"(?ims)^\.subckt\s+{device}\s.*?^\.ends\b", cards[0].read_text())
    if not text:
        raise SculpinError(f"{cards[0]}: no subcircuit {device}")
    text = re.sub(r"\n\+", " ", text[0])
    body = re.search(r"(?im)^rbody\s+\S+\s+\S+\s+(\w+)\s+r\s*=", text)
    if not body:
        raise SculpinError(f"{where}: no body element rbody with a model")
    model = re.search(rf"(?im)^\.model\s+{body[1]}\s+r\s+(.*)$", text)
    if not model:
        raise SculpinError(f"{where}: no model {body[1]} of the body")
    settings = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", model[1])}
    found = {}
    for key in ("tc1", "tc2", "tnom"):
        if key not in settings:
            raise SculpinError(f"{where}: the body model {body[1]} sets no {key}")
        found[key] = _evaluate(settings[key], names, where)

    # the body runs over leff = l - offset
    leff = re.search(r"(?i)\bleff\s*=\s*(\{[^}]*\})", text)
    if not leff:
        raise SculpinError(f"{where}: no effective length leff")
    short, long = (_evaluate(leff[1], {**names, "l": length}, where) for length in (0.0, 1.0))
    if not math.isclose(long - short, 1.0, rel_tol=1e-9):
        raise SculpinError(f"{where}: leff = {leff[1]} is not the drawn length less an offset")
    found["offset_um"] = -short
    return found


def _evaluate(text, names, where, seen=()):
    """A SPICE parameter expression of numbers, + - * / **, names and Monte Carlo draws, which count at their mean."""
    try:
        tree = ast.parse(text.replace("{", "(").replace("}", ")").strip(), mode="eval")
    except SyntaxError:
        raise SculpinError(f"{where}: cannot read the expression {text!r}") from None

    def value(node):
        if isinstance(node, ast.Constant) and _number(node.value):
            return float(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.Name):
            name = node.id.lower()
            if name in seen or name not in names:
                raise SculpinError(f"{where}: {text!r} names {node.id}, which is {'circular' if name in seen else 'not set'}")
            found = names[name]
            return float(found) if _number(found) else _evaluate(found, names, where, (*seen, name))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in ("gauss", "agauss") \
                and node.args:
            return value(node.args[0])
        raise SculpinError(f"{where}: cannot evaluate {text!r}")

    return value(tree.body)


def _resistor_line(table, slope, intercept, corner, temp, w_um, l_um):
    """A slope and intercept of the resistor table at a listed width, interpolated in temperature."""
    resistor = table["resistor"]
    index = _width_index(resistor["widths_um"], w_um)
    if not _number(l_um) or l_um <= 0:
        raise SculpinError(f"resistor length {l_um!r} um is not a positive number")
    return tuple(_interpolate(_series(resistor[key], corner, "resistor"), temp, index) for key in (slope, intercept))


def parasitic(table, corner, temp, w_um, l_um):
    """Capacitance in farad from a resistor of a listed width to its body, both ends together, interpolated in
    temperature."""
    slope, intercept = _resistor_line(table, "cpar_ff_um", "cpar0_ff", corner, temp, w_um, l_um)
    farads = (slope * l_um + intercept) * 1e-15
    if farads <= 0:
        raise SculpinError(f"a resistor of {w_um:g} by {l_um:g} um has {farads:.4g} F to its body in the table, "
                           "which is no capacitance; it is shorter than the fit holds for")
    return farads


def capacitance(table, corner, temp, w_um, l_um):
    """Capacitance in farad of a capacitor of w_um by l_um, interpolated in temperature."""
    for size in (w_um, l_um):
        if not _number(size) or size <= 0:
            raise SculpinError(f"capacitor size {size!r} um is not a positive number")
    capacitor = table["capacitor"]
    area = _interpolate(_series(capacitor["carea_ff_um2"], corner, "capacitor"), temp)
    perimeter = _interpolate(_series(capacitor["cperim_ff_um"], corner, "capacitor"), temp)
    return (area * w_um * l_um + perimeter * 2 * (w_um + l_um)) * 1e-15


def extreme(table, quantity, sense, w_um=None):
    """The least or greatest rsq (at width w_um, with the body at the card's temperature coefficients) or carea
    over every corner and temperature."""
    if sense not in SENSES:
        raise SculpinError(f"sense {sense!r} is neither 'least' nor 'greatest'")
    if quantity == "rsq":
        if w_um is None:
            raise SculpinError("rsq needs a resistor width")
        index = _width_index(table["resistor"]["widths_um"], w_um)
        device = table["resistor"]["device"]
        # the slope of R against L/W at the card's coefficients is the table's times the body's factor
        found = [(values[index] * body_scale(device, corner, float(temp))[0], corner, float(temp))
                 for corner, series in table["resistor"]["rsq_ohm"].items() for temp, values in series.items()]
    elif quantity == "carea":
        if w_um is not None:
            raise SculpinError("carea takes no width")
        found = [(value, corner, float(temp))
                 for corner, series in table["capacitor"]["carea_ff_um2"].items() for temp, value in series.items()]
    else:
        raise SculpinError(f"quantity {quantity!r} is none of {', '.join(QUANTITIES)}")
    pick = min if sense == "least" else max
    return pick(found, key=lambda item: item[0])


def _series(by_corner, corner, device):
    if corner not in by_corner:
        raise SculpinError(f"the passive table has no {device} corner {corner!r}; it holds "
                           f"{', '.join(by_corner)}")
    return by_corner[corner]


def _width_index(listed, w_um):
    for index, width in enumerate(listed):
        if _number(w_um) and math.isclose(width, w_um, rel_tol=1e-9, abs_tol=1e-12):
            return index
    raise SculpinError(f"resistor width {w_um!r} um is none of the table widths {listed}")


def _interpolate(series, temp, index=None):
    if not _number(temp):
        raise SculpinError(f"temperature {temp!r} is not a number")
    points = sorted((float(key), value if index is None else value[index]) for key, value in series.items())
    low, high = points[0][0], points[-1][0]
    if not low <= temp <= high:
        raise SculpinError(f"temperature {temp:g} C lies outside the table, which spans {low:g} to {high:g} C")
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= temp <= t1:
            return v0 + (v1 - v0) * (temp - t0) / (t1 - t0)
    return points[0][1]


def _same(first, second):
    return math.isclose(first, second, rel_tol=1e-6, abs_tol=1e-6)


def _key(temp):
    return f"{float(temp):g}"


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
