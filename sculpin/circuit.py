"""The fdota topology: every device, the group that sizes it, and its nets."""

import dataclasses

PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias")

# name, group, polarity, drain, gate, source
TRANSISTORS = (
    ("MB0", "bias", "n", "ibias", "ibias", "vss"),
    ("M5", "tail", "n", "tail", "ibias", "vss"),
    ("M1", "input", "n", "d1", "inp", "tail"),
    ("M2", "input", "n", "d2", "inn", "tail"),
    ("M3", "load", "p", "d1", "cmc", "vdd"),
    ("M4", "load", "p", "d2", "cmc", "vdd"),
    ("M6A", "second", "p", "outp", "d1", "vdd"),
    ("M6B", "second", "p", "outn", "d2", "vdd"),
    ("M7A", "sink", "n", "outp", "ibias", "vss"),
    ("M7B", "sink", "n", "outn", "ibias", "vss"),
    ("M5C", "cm_tail", "n", "ctail", "ibias", "vss"),
    ("M8", "cm_pair", "n", "cmc", "cms", "ctail"),
    ("M9", "cm_pair", "n", "cmr", "vcm", "ctail"),
    ("M10", "cm_load", "p", "cmc", "cmc", "vdd"),
    ("M11", "cm_load", "p", "cmr", "cmr", "vdd"),
    ("M12", "start_sense", "p", "su", "cmr", "vdd"),
    ("M15", "start_mirror", "p", "sm", "cmc", "vdd"),
    ("M16", "start_diode", "n", "sm", "sm", "vss"),
    ("M14", "start_sink", "n", "su", "sm", "vss"),
    ("M13A", "start_pull", "n", "d1", "su", "vss"),
    ("M13B", "start_pull", "n", "d2", "su", "vss"),
)

# name, group, first terminal, second terminal; a MIM capacitor's top plate is the first
RESISTORS = (
    ("RZA", "nulling", "d1", "za"),
    ("RZB", "nulling", "d2", "zb"),
    ("RSA", "sense", "outp", "cms"),
    ("RSB", "sense", "outn", "cms"),
)
CAPACITORS = (
    ("CCA", "miller", "za", "outp"),
    ("CCB", "miller", "zb", "outn"),
    ("CSA", "bypass", "cms", "outp"),
    ("CSB", "bypass", "cms", "outn"),
)

MOS_GROUPS = tuple(dict.fromkeys(group for _, group, *_ in TRANSISTORS))
RESISTOR_GROUPS = tuple(dict.fromkeys(group for _, group, *_ in RESISTORS))
CAPACITOR_GROUPS = tuple(dict.fromkeys(group for _, group, *_ in CAPACITORS))


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    group: str
    kind: str
    nets: tuple
    size: dict

    @property
    def terminals(self):
        return dict(zip({"nmos": "dgsb", "pmos": "dgsb", "res": ("r0", "r1", "sub"), "cap": ("c0", "c1")}[self.kind], self.nets))


def devices(design):
    """Every device of the cell with its nets and its group's sizes."""
    found = []
    for name, group, polarity, drain, gate, source in TRANSISTORS:
        body = "vss" if polarity == "n" else "vdd"
        found.append(Device(name, group, polarity + "mos", (drain, gate, source, body), design.mos[group]))
    for name, group, first, second in RESISTORS:
        found.append(Device(name, group, "res", (first, second, "vss"), design.res[group]))
    for name, group, top, bottom in CAPACITORS:
        found.append(Device(name, group, "cap", (top, bottom), design.cap[group]))
    return found


def nets():
    inner = {net for device in TRANSISTORS for net in device[3:]} | {net for device in RESISTORS + CAPACITORS for net in device[2:]}
    return list(PORTS) + sorted(inner - set(PORTS))
