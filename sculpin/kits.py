import dataclasses
import os
from pathlib import Path

from . import SculpinError


@dataclasses.dataclass(frozen=True)
class Kit:
    name: str
    nmos: str
    pmos: str
    resistor: str
    capacitor: str
    models: str


KITS = {
    "sky130": Kit("sky130", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
                  "sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__cap_mim_m3_1", "sky130A/libs.tech/combined/sky130.lib.spice"),
    "sg13g2": Kit("sg13g2", "sg13_lv_nmos", "sg13_lv_pmos", "rhigh", "cap_cmim",
                  "ihp-sg13g2/libs.tech/ngspice/models"),
}


def kit(name):
    if name not in KITS:
        raise SculpinError(f"unknown kit {name!r}; the kits are {', '.join(KITS)}")
    return KITS[name]


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise SculpinError("PDK_ROOT is not set")
    if not Path(root).is_dir():
        raise SculpinError(f"PDK_ROOT={root} is not an existing folder")
    return root
