"""Reading and checking the committed sizing results of a cell."""

import dataclasses
import math
import tomllib
from pathlib import Path

from . import SculpinError, circuit

GRID_UM = 0.005
MOS_KEYS = {"w": float, "l": float, "nf": int}
RES_KEYS = {"w": float, "l": float}
CAP_KEYS = {"w": float, "l": float}
RES_WIDTHS = {"sky130": (0.35, 0.69, 1.41, 2.85, 5.73)}


@dataclasses.dataclass(frozen=True)
class Design:
    kit: str
    cell: str
    ibias_ua: float
    mos: dict
    res: dict
    cap: dict
    path: str = ""


def design_path(root, kit, cell="fdota"):
    return Path(root, "designs", kit, f"{cell}.toml")


def read_toml(path, missing):
    """The table of a TOML file; a missing or garbled file ends the command with one line."""
    path = Path(path)
    if not path.is_file():
        raise SculpinError(f"{path}: {missing}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SculpinError(f"{path}: not valid TOML ({error})") from None


def load(path, kit):
    return parse(read_toml(path, f"no sizing results for kit {kit}"), kit, str(path))


def parse(table, kit, where="design"):
    def fail(words):
        raise SculpinError(f"{where}: {words}")

    # the sizing code writes its predictions after the sizes; nothing here reads them
    known = {"kit", "cell", "ibias_ua", "mos", "res", "cap", "prediction"}
    if unknown := sorted(set(table) - known):
        fail(f"unknown key {unknown[0]!r}")
    if table.get("kit") != kit:
        fail(f"kit is {table.get('kit')!r}, not {kit!r}")
    if table.get("cell") != "fdota":
        fail(f"cell is {table.get('cell')!r}, not 'fdota'")
    if not isinstance(table.get("prediction", {}), dict):
        fail("prediction is not a table")
    ibias = table.get("ibias_ua")
    if ibias is None:
        fail("ibias_ua is missing")
    if not isinstance(ibias, (int, float)) or isinstance(ibias, bool) or not 0 < ibias < 1000:
        fail(f"ibias_ua = {ibias!r} is not a number of microamperes above 0 and below 1000")

    def section(name, groups, keys):
        given = table.get(name)
        if given is None:
            fail(f"[{name}] is missing")
        if not isinstance(given, dict):
            fail(f"{name} is not a table")
        if extra := sorted(set(given) - set(groups)):
            fail(f"[{name}.{extra[0]}] is no group of the cell")
        sizes = {}
        for group in groups:
            entry = given.get(group)
            if entry is None:
                fail(f"[{name}.{group}] is missing")
            if not isinstance(entry, dict):
                fail(f"{name}.{group} is not a table")
            if extra := sorted(set(entry) - set(keys)):
                fail(f"[{name}.{group}] has an unknown key {extra[0]!r}")
            sizes[group] = {}
            for key, kind in keys.items():
                value = entry.get(key)
                if value is None:
                    fail(f"{name}.{group}.{key} is missing")
                if kind is int and (not isinstance(value, int) or isinstance(value, bool) or value < 1):
                    fail(f"{name}.{group}.{key} must be a whole number of 1 or more")
                if kind is float:
                    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
                        fail(f"{name}.{group}.{key} must be a finite length in um above 0")
                    if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
                        fail(f"{name}.{group}.{key} = {value} is off the {GRID_UM} um grid")
                sizes[group][key] = value
        return sizes

    mos = section("mos", circuit.MOS_GROUPS, MOS_KEYS)
    res = section("res", circuit.RESISTOR_GROUPS, RES_KEYS)
    cap = section("cap", circuit.CAPACITOR_GROUPS, CAP_KEYS)
    for group, size in res.items():
        if kit not in RES_WIDTHS:
            fail(f"res.{group}.w = {size['w']} cannot be accepted, because kit {kit} has no list of resistor widths yet")
        if size["w"] not in RES_WIDTHS[kit]:
            fail(f"res.{group}.w = {size['w']} is none of the resistor widths of kit {kit} {RES_WIDTHS[kit]}")
    return Design(kit, "fdota", float(ibias), mos, res, cap, where)
