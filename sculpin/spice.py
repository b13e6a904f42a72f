"""Running a bench deck in batch ngspice, for design work and the project's own tests."""

import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

from . import SculpinError, kits

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPICEINIT = {
    "sky130": ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"],
    "sg13g2": ["set num_threads=1", "set ng_nomodcheck"],
}
# compiled Verilog-A models that the SG13G2 cards name (PSP 103 for the MOS devices)
OSDI = {"sg13g2": ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]}


def spiceinit(kit):
    """The lines of the .spiceinit that a run on this kit needs."""
    lines = list(SPICEINIT[kits.kit(kit).name])
    if kit in OSDI:
        folder = Path(kits.pdk_root(), kits.kit(kit).models).parent / "osdi"
        for name in OSDI[kit]:
            if not (folder / name).is_file():
                raise SculpinError(f"{folder / name}: no such compiled model")
            lines.append(f"osdi '{folder / name}'")
    return lines


@dataclasses.dataclass(frozen=True)
class Corner:
    process: str = "tt"
    vdd: float = 1.8
    temp: float = 27
    res: str = "typ"
    cap: str = "typ"


def model_lines(kit, corner, mismatch=False):
    """The model cards of the corner's section with every nested .lib written out.

    ngspice reads a whole library file for each .lib line, which takes seconds on SKY130, while
    the same models given as plain .include lines load in a fraction of a second.
    """
    if kit == "sg13g2":
        return _sg13g2_lines(corner, mismatch)
    if kit != "sky130":
        raise SculpinError(f"kit {kit}: model loading is not built yet")
    folder = Path(kits.pdk_root(), kits.kit(kit).models).parent
    section = corner.process + ("_mm" if mismatch else "")
    lines = list(_section(folder / "sky130.lib.spice", section))
    if corner.res != "typ" or corner.cap != "typ":
        # the kit pairs passive corners with typical transistors only, so they are swapped in here
        swaps = (("res_nom", f"res_{corner.res}"), ("cap_nom", f"cap_{corner.cap}"),
                 ("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}"))
        for old, new in swaps:
            lines = [line.replace(old, new) for line in lines]
    return lines


def _sg13g2_lines(corner, mismatch):
    # the kit keeps transistor, resistor and capacitor corners in separate libraries, each small
    folder = Path(kits.pdk_root(), kits.kit("sg13g2").models)
    tail = "_mismatch" if mismatch else ""
    lines = []
    for library, section in (("cornerMOSlv.lib", f"mos_{corner.process}"), ("cornerRES.lib", f"res_{corner.res}"),
                             ("cornerCAP.lib", f"cap_{corner.cap}")):
        path = folder / library
        if not path.is_file():
            raise SculpinError(f"{path}: no such model library")
        if not re.search(rf"^\.lib {section}{tail}[ \t]*$", path.read_text(), re.M | re.I):
            raise SculpinError(f"{path}: no section {section}{tail}")
        lines.append(f".lib {path} {section}{tail}")
    return lines


def _section(path, name):
    if not path.is_file():
        raise SculpinError(f"{path}: no such model library")
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise SculpinError(f"{path}: no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def deck(bench, cells, kit, corner, mismatch=False, seed=1, params=None):
    """The bench with its title first, then models, temperature, cells, supply and the given parameters.

    The supply and the parameters follow the body, since a later .param replaces an earlier one.
    """
    lines = Path(bench).read_text().split("\n")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    head = [lines[0], *model_lines(kit, corner, mismatch), f".option seed={seed}", f".temp {corner.temp}"]
    head += [f".include {Path(cell).resolve()}" for cell in cells]
    tail = [f".param vdd={corner.vdd}", *(f".param {name}={value}" for name, value in (params or {}).items())]
    return "\n".join(head + body + tail + [".end", ""])


def execute(text, folder, kit="sky130"):
    """Run one deck in its own folder and return what ngspice printed, failing on any error it names."""
    if not shutil.which("ngspice"):
        raise SculpinError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(spiceinit(kit)) + "\n")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    check(output, folder / "run.log", done.returncode)
    return output


def run(text, folder, kit="sky130"):
    """Run one deck in its own folder and return every 'name = number' it printed."""
    return values(execute(text, folder, kit), Path(folder) / "run.log")


def check(output, log="ngspice", code=0):
    # a failed gmin step is only a warning, since ngspice goes on with source stepping
    errors = [line for line in output.split("\n") if re.match(r"\s*error\b", line, re.I)
              or re.search(r"failed!|aborted|timestep too small|no such", line, re.I)]
    if code or errors:
        raise SculpinError(f"ngspice failed ({errors[0].strip() if errors else f'exit {code}'}); see {log}")


def values(output, log="ngspice", code=0):
    check(output, log, code)
    found = {}
    for name, value, rest in re.findall(r"(?m)^\s*([A-Za-z]\w*)\s*=\s*(\S+)(.*)$", output):
        if not re.fullmatch(NUMBER, value) or rest.strip() and not re.match(r"\s+(at|from|targ|trig|with)\s*=", rest, re.I):
            raise SculpinError(f"ngspice printed {name} = {value}{rest.rstrip()}, which is no number; see {log}")
        found.setdefault(name.lower(), []).append(float(value))
    if not found:
        raise SculpinError(f"ngspice printed no figure; see {log}")
    return found
