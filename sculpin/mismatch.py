"""Spread of one transistor's threshold voltage and current factor, read from the kit's mismatch models."""

import ast
import dataclasses
import functools
import math
import numbers
import re
from pathlib import Path

from . import SculpinError, kits, spice


@dataclasses.dataclass(frozen=True)
class Sigma:
    vth_v: float
    beta: float


def _sky130_instance(w_um, l_um, nf):
    # the kit's models run under scale=1u, so the subcircuit sees lengths in um
    return {"w": w_um * nf, "l": l_um, "nf": nf}


def _sg13g2_instance(w_um, l_um, nf):
    return {"w": w_um * nf * 1e-6, "l": l_um * 1e-6, "ng": nf}


INSTANCE = {"sky130": _sky130_instance, "sg13g2": _sg13g2_instance}

# device-line parameters that carry the draws: the threshold shift, and the factors of W/L times mobility
THRESHOLD = "delvto"
CURRENT_FACTOR = {"sky130": {}, "sg13g2": {"factuo": 1, "w": 1, "l": -1}}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}
FUNCTIONS = {"sqrt": math.sqrt, "max": max, "min": min, "abs": abs, "exp": math.exp, "log": math.log, "ln": math.log,
             "pow": math.pow, "floor": math.floor, "ceil": math.ceil, "int": int}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b, ast.Eq: lambda a, b: a == b,
             ast.NotEq: lambda a, b: a != b, ast.Lt: lambda a, b: a < b, ast.LtE: lambda a, b: a <= b,
             ast.Gt: lambda a, b: a > b, ast.GtE: lambda a, b: a >= b}
STEP = 1e-3


def sigma(kit, device, w_um, l_um, nf=1, corner="tt"):
    """Standard deviation of the threshold (V) and relative one of the current factor of one device.

    w_um is the width of one finger, and the device is written as sculpin writes it (total width
    w_um*nf with nf fingers, m=1).
    """
    model = _model_name(kit, device)
    for name, value in (("width", w_um), ("length", l_um)):
        if not isinstance(value, numbers.Real) or not 0 < value < math.inf:
            raise SculpinError(f"{name} {value!r} um is no positive size")
    if not isinstance(nf, numbers.Integral) or isinstance(nf, bool) or nf < 1:
        raise SculpinError(f"finger count {nf!r} is no positive whole number")
    return _sigma(kit, model, w_um, l_um, nf, corner, kits.pdk_root())


def current_sigma(kit, device, w_um, l_um, nf, gm_id, corner="tt"):
    """Relative standard deviation of the drain current of one device at a given gm/ID (1/V)."""
    if not isinstance(gm_id, numbers.Real) or not 0 <= gm_id < math.inf:
        raise SculpinError(f"gm/ID {gm_id!r} is no finite value of at least zero")
    spread = sigma(kit, device, w_um, l_um, nf, corner)
    return math.hypot(gm_id * spread.vth_v, spread.beta)


def _model_name(kit, device):
    found = kits.kit(kit)
    if kit not in INSTANCE:
        raise SculpinError(f"kit {kit}: mismatch is not built yet")
    names = {"n": found.nmos, "p": found.pmos}
    if device not in names:
        raise SculpinError(f"unknown device {device!r}; the devices are n and p")
    return names[device]


@functools.lru_cache(maxsize=4096)
def _sigma(kit, model, w_um, l_um, nf, corner, root):
    library = _library(kit, corner, root)
    if model not in library.subckts:
        raise SculpinError(f"{kit} {corner}: the mismatch models hold no subcircuit {model}")
    scope = _Scope(library, model, INSTANCE[kit](w_um, l_um, nf))
    device = scope.device_line()
    origin = f"{scope.model} in {scope.library.origin}"
    if THRESHOLD not in device:
        raise SculpinError(f"{origin}: the device line has no {THRESHOLD}")

    # every draw that any device-line parameter depends on
    nominal = {name: scope.evaluate(text, where, ("line", name)) for name, (text, where) in device.items()}
    threshold, factor = [], []
    for draw in sorted(scope.draws_seen):
        slopes = {}
        for name, (text, where) in device.items():
            high = scope.evaluate(text, where, ("line", name), {draw: STEP})
            low = scope.evaluate(text, where, ("line", name), {draw: -STEP})
            if high != low:
                slopes[name] = (high - low) / (2 * STEP)
        unknown = set(slopes) - {THRESHOLD, *CURRENT_FACTOR[kit]}
        if unknown:
            raise SculpinError(f"{origin}: {', '.join(sorted(unknown))} varies under mismatch, which sculpin does not model")
        shift = slopes.get(THRESHOLD, 0.0)
        relative = sum(power * slopes[name] / nominal[name] for name, power in CURRENT_FACTOR[kit].items() if name in slopes)
        if shift and relative:
            raise SculpinError(f"{origin}: one draw moves both threshold and current factor, which sculpin does not model")
        threshold.append(shift)
        factor.append(relative)

    vth = math.sqrt(sum(value ** 2 for value in threshold))
    if not vth > 0:
        raise SculpinError(f"{origin}: the device draws no threshold mismatch in this section")
    return Sigma(vth, math.sqrt(sum(value ** 2 for value in factor)))


# reading the model files

@dataclasses.dataclass
class _Library:
    origin: str
    params: dict
    subckts: dict


@functools.lru_cache(maxsize=16)
def _library(kit, corner, root):
    lines = spice.model_lines(kit, spice.Corner(process=corner), mismatch=True)
    library = _Library(f"the {kit} {corner} mismatch models", {}, {})
    _read(library, [(line, "model lines") for line in lines], Path(root), set())
    return library


def _statements(path):
    if not path.is_file():
        raise SculpinError(f"{path}: no such model file")
    statements = []
    for number, raw in enumerate(path.read_text(errors="replace").split("\n"), 1):
        line = re.split(r";|\s\$\s", raw.strip(), maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise SculpinError(f"{path}:{number}: continuation line without a statement")
            statements[-1] = (statements[-1][0] + " " + line[1:], statements[-1][1])
        else:
            statements.append((line, f"{path}:{number}"))
    return statements


def _section(path, name):
    statements = _statements(path)
    for i, (line, _) in enumerate(statements):
        if line.lower().split() == [".lib", name.lower()]:
            for j in range(i + 1, len(statements)):
                if statements[j][0].lower().startswith(".endl"):
                    return statements[i + 1:j]
            raise SculpinError(f"{path}: section {name} has no .endl")
    raise SculpinError(f"{path}: no section {name}")


def _read(library, statements, folder, visited):
    subckt = None
    skipping = False
    for line, origin in statements:
        words = line.split()
        keyword = words[0].lower()
        if skipping:
            skipping = not keyword.startswith(".endl")
            continue
        if keyword in (".include", ".inc") or keyword == ".lib" and len(words) == 3:
            if len(words) < 2:
                raise SculpinError(f"{origin}: {keyword} without a file")
            path = folder / words[1].strip("\"'")
            if keyword == ".lib":
                included = _section(path, words[2])
            else:
                key = path.resolve()
                if key in visited and subckt is None:
                    continue
                visited.add(key)
                included = _statements(path)
            if subckt is not None:
                subckt["body"].extend(included)
            else:
                _read(library, included, path.parent, visited)
        elif keyword == ".lib":
            # a section of a file that was included whole is not selected
            skipping = True
        elif keyword == ".subckt":
            if subckt is not None:
                raise SculpinError(f"{origin}: .subckt inside .subckt {subckt['name']}")
            if len(words) < 2:
                raise SculpinError(f"{origin}: .subckt without a name")
            head = " ".join(word for word in words[2:] if word.lower() != "params:")
            split = re.search(r"[\w.]+\s*=", head)
            header = _assignments(head[split.start():] if split else "", origin)
            subckt = {"name": words[1].lower(), "header": header, "body": [], "origin": origin}
        elif keyword == ".ends":
            if subckt is None:
                raise SculpinError(f"{origin}: .ends without .subckt")
            library.subckts[subckt["name"]] = subckt
            subckt = None
        elif subckt is not None:
            subckt["body"].append((line, origin))
        elif keyword == ".param":
            # kit files hold some lines that ngspice reads past, so a line is read as far as it goes
            # and the names after the unreadable rest fail only if a device needs them
            try:
                found = _assignments(line[len(words[0]):], origin)
            except _Unreadable as error:
                found = error.found
                for name in re.findall(r"(?<![\w.])([A-Za-z_]\w*)\s*=(?!=)", error.rest):
                    library.params[name.lower()] = (None, str(error))
            for name, expression in found.items():
                library.params[name] = (expression, origin)
    if subckt is not None:
        raise SculpinError(f"{subckt['origin']}: .subckt {subckt['name']} has no .ends")


def _assignments(text, origin):
    found = {}
    position = 0
    name_pattern = re.compile(r"\s*([A-Za-z_][\w.]*)\s*=\s*")
    while text[position:].strip():
        match = name_pattern.match(text, position)
        if not match or match.end() >= len(text):
            raise _Unreadable(f"{origin}: cannot read parameters from {text[position:].strip()[:60]!r}", found,
                              text[position:])
        start = match.end()
        if text[start] in "{'":
            end = _closing(text, start)
            if end is None:
                raise _Unreadable(f"{origin}: unclosed {text[start]} in {text[start:].strip()[:60]!r}", found,
                                  text[position:])
        else:
            end = re.compile(r"\S+").match(text, start).end()
        found[match[1].lower()] = text[start:end]
        position = end
    return found


class _Unreadable(SculpinError):
    def __init__(self, message, found, rest):
        super().__init__(message)
        self.found = found
        self.rest = rest


def _closing(text, start):
    if text[start] == "'":
        end = text.find("'", start + 1)
        return end + 1 if end > 0 else None
    depth = 0
    for i in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            return i + 1
    return None


# evaluating expressions

@functools.lru_cache(maxsize=4096)
def _parse(expression, origin):
    text = expression.strip()
    if text[:1] in "{'" and text[-1:] in "}'":
        text = text[1:-1]
    text = text.lower()

    def number(match):
        return repr(float(match[1]) * SUFFIXES.get(match[2] or "", 1.0))

    text = re.sub(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*(?![\w.])", number, text)
    # names get a prefix because spice parameters such as 'as' are python keywords
    text = re.sub(r"(?<![\w.])([a-z_][a-z0-9_]*)\b(?!\s*\()", r"p_\1", text)
    text = text.replace("^", "**").replace("&&", " and ").replace("||", " or ")
    ternary = re.compile(r"\(([^()?:]*)\?([^()?:]*):([^()?:]*)\)")
    while ternary.search(text):
        text = ternary.sub(r"((\2) if (\1) else (\3))", text)
    try:
        return ast.parse(text, mode="eval").body
    except SyntaxError:
        raise SculpinError(f"{origin}: cannot read the expression {expression.strip()[:80]!r}") from None


class _Scope:
    """Names as the kit's subcircuit sees them for one instance, with the draws of its agauss calls."""

    def __init__(self, library, model, instance):
        self.library = library
        self.model = model
        self.subckt = library.subckts[model]
        self.instance = instance
        self.local = {name: (text, self.subckt["origin"]) for name, text in self.subckt["header"].items()}
        self.draws_seen = set()
        self.draws = {}
        self.memo = {}
        self.stack = []
        self.line = None
        for line, origin in self._active():
            if line.lower().startswith(".param"):
                for name, text in _assignments(line[len(line.split()[0]):], origin).items():
                    self.local[name] = (text, origin)
            elif line[0].lower() in "mn":
                if self.line is not None:
                    raise SculpinError(f"{origin}: second device line in {model}, where sculpin reads one")
                self.line = (line, origin)
        if self.line is None:
            raise SculpinError(f"{self.subckt['origin']}: no device line in {model}")

    def _active(self):
        # .if blocks are decided by header and instance values, with no draw
        blocks, active = [], True
        for line, origin in self.subckt["body"]:
            keyword = line.split()[0].lower()
            if keyword == ".if":
                condition = active and bool(self.evaluate(line[3:], origin, ("if", origin)))
                blocks.append([active, condition])
                active = condition
            elif keyword in (".elseif", ".else", ".endif"):
                if not blocks:
                    raise SculpinError(f"{origin}: {keyword} without .if")
                outer, done = blocks[-1]
                if keyword == ".endif":
                    blocks.pop()
                    active = outer
                elif done or not outer:
                    active = False
                else:
                    active = keyword == ".else" or bool(self.evaluate(line[7:], origin, ("if", origin)))
                    blocks[-1][1] = active
            elif active:
                yield line, origin
        if blocks:
            raise SculpinError(f"{self.subckt['origin']}: .if without .endif in {self.model}")

    def device_line(self):
        line, origin = self.line
        match = re.match(r"\S+(?:\s+\S+){5}\s+(.*)$", line)
        if not match:
            raise SculpinError(f"{origin}: cannot read the device line of {self.model}")
        return {name: (text, origin) for name, text in _assignments(match[1], origin).items()}

    def evaluate(self, text, origin, owner, draws=None):
        self.draws = draws or {}
        self.memo = {}
        return self._value(_parse(text, origin), owner, origin)

    def _name(self, name, origin):
        if name in self.instance:
            return self.instance[name]
        if name in self.memo:
            return self.memo[name]
        if name in self.stack:
            raise SculpinError(f"{origin}: parameter {name} refers to itself")
        if name in self.local:
            text, where = self.local[name]
            owner = ("local", name)
        elif name in self.library.params:
            text, where = self.library.params[name]
            owner = ("global", name)
            if text is None:
                raise SculpinError(where)
        else:
            raise SculpinError(f"{origin}: parameter {name} is not defined in {self.library.origin}")
        self.stack.append(name)
        try:
            value = self._value(_parse(text, where), owner, where)
        finally:
            self.stack.pop()
        self.memo[name] = value
        return value

    def _value(self, node, owner, origin):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name) and node.id.startswith("p_"):
            return self._name(node.id[2:], origin)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd, ast.Not)):
            value = self._value(node.operand, owner, origin)
            return {ast.USub: -value, ast.UAdd: value, ast.Not: not value}[type(node.op)]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            left, right = self._value(node.left, owner, origin), self._value(node.right, owner, origin)
            try:
                return OPERATORS[type(node.op)](left, right)
            except (ZeroDivisionError, OverflowError):
                raise SculpinError(f"{origin}: arithmetic fails at {ast.unparse(node)}") from None
        if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in OPERATORS:
            left, right = self._value(node.left, owner, origin), self._value(node.comparators[0], owner, origin)
            return OPERATORS[type(node.ops[0])](left, right)
        if isinstance(node, ast.IfExp):
            return self._value(node.body if self._value(node.test, owner, origin) else node.orelse, owner, origin)
        if isinstance(node, ast.BoolOp):
            values = [self._value(value, owner, origin) for value in node.values]
            return all(values) if isinstance(node.op, ast.And) else any(values)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            arguments = [self._value(argument, owner, origin) for argument in node.args]
            if node.func.id == "agauss" and len(arguments) == 3:
                return self._draw(arguments, owner, node, origin)
            if node.func.id in FUNCTIONS:
                try:
                    return FUNCTIONS[node.func.id](*arguments)
                except (ValueError, TypeError, OverflowError):
                    raise SculpinError(f"{origin}: {ast.unparse(node)} cannot be evaluated") from None
        raise SculpinError(f"{origin}: sculpin cannot evaluate {ast.unparse(node)[:80]!r}")

    def _draw(self, arguments, owner, node, origin):
        nominal, variation, count = arguments
        if owner[0] == "global":
            # a global parameter is drawn once for the whole circuit, so it is process spread, not mismatch
            return nominal
        if count == 0:
            if variation:
                raise SculpinError(f"{origin}: agauss with a sigma count of zero")
            return nominal
        key = (owner, node.col_offset)
        self.draws_seen.add(key)
        return nominal + variation / count * self.draws.get(key, 0.0)
