import shutil
import subprocess
from pathlib import Path

from .... import SculpinError, design, kits

KIT = kits.kit("sky130")
MOS = {"nmos": KIT.nmos, "pmos": KIT.pmos}
RESISTOR = KIT.resistor
CAPACITOR = KIT.capacitor
RESISTOR_WIDTHS = design.RES_WIDTHS["sky130"]
GENERATOR = "Magic device generators (sky130A.tcl)"


def um(value):
    return f"{value:.3f}"


def width_code(width):
    return f"{width:.2f}".replace(".", "p")


def draw(primitive):
    kind, size = primitive.kind, primitive.size
    if kind in MOS:
        device = MOS[kind]
        extra = f"w {um(size['w'])} l {um(size['l'])} nf {size['nf']} m 1 guard 0 topc 1 botc 0"
        return [f"sky130::{device}_draw [dict merge [sky130::{device}_defaults] {{{extra}}}]"]
    if kind == "res":
        if size["w"] not in RESISTOR_WIDTHS:
            raise SculpinError(f"resistor width {size['w']} is none of the kit's xhigh_po widths {RESISTOR_WIDTHS}")
        device = f"{RESISTOR}_{width_code(size['w'])}"
        extra = f"w {um(size['w'])} l {um(size['l'])} nx {size['nx']} m 1 guard 0 snake 0"
        return [f"sky130::{device}_draw [dict merge [sky130::{device}_defaults] {{{extra}}}]"]
    if kind == "cap":
        extra = f"w {um(size['w'])} l {um(size['l'])} nx 1 ny 1"
        return [f"sky130::{CAPACITOR}_draw [dict merge [sky130::{CAPACITOR}_defaults] {{{extra}}}]"]
    if kind in ("ptap", "ntap"):
        ring_width, ring_height = size["w"], size["h"]
        tap = "psd psc psub" if kind == "ptap" else "nsd nsc nwell"
        diff, contact, substrate = tap.split()
        options = (f"plus_diff_type {diff} plus_contact_type {contact} sub_type {substrate} "
                   "full_metal 1 viagt 100 viagb 100 viagl 0 viagr 0")
        lines = [f"sky130::guard_ring {um(ring_width)} {um(ring_height)} [dict merge $sky130::ruleset {{{options}}}]"]
        if kind == "ntap":
            half_x, half_y = ring_width / 2 + size["well"], ring_height / 2 + size["well"]
            lines += [f"box -{um(half_x)}um -{um(half_y)}um {um(half_x)}um {um(half_y)}um", "paint nwell"]
        return lines
    raise SculpinError(f"no Magic generator for a primitive of kind {kind!r}")


def generate(primitives, folder):
    """Draw every primitive in one batch Magic run and return its GDS paths by cell name."""
    magic = shutil.which("magic")
    if not magic:
        raise SculpinError("magic is not on PATH, so the SKY130 primitives cannot be drawn")
    root = kits.pdk_root()
    rcfile = Path(root, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    if not rcfile.is_file():
        raise SculpinError(f"PDK_ROOT={root} holds no {rcfile.relative_to(root)}, so the SKY130 primitives cannot be drawn")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    lines = []
    for primitive in primitives:
        path = folder / f"{primitive.name}.gds"
        path.unlink(missing_ok=True)
        paths[primitive.name] = path
        lines += [f"load {primitive.name}", "box 0 0 0 0", *draw(primitive), f"gds write {path.name}"]
    lines.append("quit -noprompt")
    script = folder / "primitives.tcl"
    script.write_text("\n".join(lines) + "\n")

    log = folder / "magic.log"
    with log.open("w") as stream:
        done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                              cwd=folder, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    missing = [name for name, path in paths.items() if not path.is_file()]
    if done.returncode != 0 or missing:
        raise SculpinError(f"batch Magic failed (exit {done.returncode}, {len(missing)} primitives missing); see {log}")
    return paths
