"""Floorplan, placement and routing of fdota, written once for every kit with a technology description."""

import dataclasses
import math

from .. import SculpinError, circuit
from . import rows
from .export import Label, Part

# symmetric trunk pairs, A side left of the centre line
TRUNK_PAIRS = (("inp", "inn"), ("d1", "d2"), ("outp", "outn"), ("za", "zb"))
SEGMENT_MAX_UM = 20.0


@dataclasses.dataclass
class Pin:
    net: str
    box: tuple
    side: str

    @property
    def x(self):
        return snap((self.box[0] + self.box[2]) // 2)


@dataclasses.dataclass
class Group:
    name: str
    kind: str
    ring: str | None = None
    rail: str | None = None
    primitives: list = dataclasses.field(default_factory=list)
    items: list = dataclasses.field(default_factory=list)
    pins: list = dataclasses.field(default_factory=list)
    strips: list = dataclasses.field(default_factory=list)
    bodies: list = dataclasses.field(default_factory=list)
    tracks: dict = dataclasses.field(default_factory=dict)
    track_y: dict = dataclasses.field(default_factory=dict)
    box: tuple = ()
    ring_box: tuple = ()
    offset: int = 0


def snap(value, grid=5):
    return int(grid * math.floor(value / grid + 0.5))


def nm(value_um):
    return snap(round(value_um * 1000))


class Floorplan:
    def __init__(self, design, tech):
        self.design = design
        self.tech = tech
        self.rules = tech.floorplan
        self.devices = {device.name: device for device in circuit.devices(design)}
        self.groups = []
        self.labels = []
        self.parts = []

    # device lookup
    def take(self, name, count=None):
        """Fingers of a device not yet placed, or none when circuit.py has no such device."""
        device = self.devices.get(name)
        if device is None or device.kind not in ("nmos", "pmos") or name in self.placed:
            return []
        total = device.size["nf"]
        count = total if count is None else count
        if count >= total:
            self.placed.add(name)
        terminals = device.terminals
        size = (device.size["w"], device.size["l"])
        return [rows.Finger(name, terminals["g"], (terminals["d"], terminals["s"]), size)] * count

    def halves(self, name):
        device = self.devices.get(name)
        if device is None or name in self.placed:
            return [], []
        total = device.size["nf"]
        return self.take(name, total // 2), self.take(name, total)[total // 2:]

    def pair(self, first, second):
        return rows.interleave(self.take(first), self.take(second))

    def rail(self, names, terminal):
        nets = {self.devices[name].terminals[terminal] for name in names}
        if len(nets) != 1:
            raise SculpinError(f"devices {', '.join(names)} sit on more than one body or substrate net ({', '.join(sorted(nets))})")
        return nets.pop()

    # rows of the floorplan, bottom to top
    def mos_group(self, name, order, inner=()):
        """A row with a dummy at each end, and dummies around the fingers of the devices named in inner."""
        if not order:
            return
        polarity = self.devices[order[0].device].kind
        devices = sorted({finger.device for finger in order})
        if strays := [device for device in devices if self.devices[device].kind != polarity]:
            raise SculpinError(f"{strays[0]} is no {polarity} but sits in the {name} row")
        rail = self.rail(devices, "b")

        def dummy(finger):
            return rows.Finger(None, rail, (rail, rail), finger.size)

        marked = [index for index, finger in enumerate(order) if finger.device in inner]
        lead = trail = True
        if marked:
            first, last = marked[0], marked[-1]
            lead, trail = first > 0, last < len(order) - 1
            order = order[:first] + [dummy(order[first])] + order[first:last + 1] + [dummy(order[last])] + order[last + 1:]
        if lead:
            order = [dummy(order[0])] + order
        if trail:
            order = order + [dummy(order[-1])]

        group = Group(name, "mos", "ptap" if polarity == "nmos" else "ntap", rail)
        shortest = self.tech.description.SHARED_GATE_CONTACTS_MIN_L
        for strip in rows.strips(order, alone=lambda size: size[1] < shortest):
            width, length = strip.size
            group.primitives.append(self.tech.primitive(polarity, w=width, l=length, nf=len(strip.gates)))
            group.strips.append(strip)
        self.groups.append(group)

    def leftovers(self, polarity):
        return [finger for name, device in self.devices.items() if device.kind == polarity for finger in self.take(name)]

    def plan(self):
        self.placed = set()

        tail_left, tail_right = self.halves("M5")
        self.mos_group("sink", self.take("M7A") + self.take("M14") + tail_left + self.take("MB0") + tail_right
                       + self.take("M5C") + self.take("M7B"))
        self.mos_group("cm_pair", self.take("M13A") + self.pair("M8", "M9") + self.take("M13B"), inner=("M8", "M9"))
        self.mos_group("input_pair", self.pair("M1", "M2"))
        self.mos_group("nmos_other", self.leftovers("nmos"))

        self.mos_group("load", self.take("M10") + self.pair("M3", "M4") + self.take("M11") + self.take("M12"),
                       inner=("M3", "M4"))
        self.mos_group("second", self.take("M6A") + self.take("M6B"))
        self.mos_group("pmos_other", self.leftovers("pmos"))

        self.resistor_group()
        self.capacitor_group()
        return self

    def resistor_group(self):
        names = [name for name, device in self.devices.items() if device.kind == "res"]
        if not names:
            return
        substrate = self.rail(names, "sub")
        group = Group("resistors", "res", "ptap", substrate)

        def single(name):
            device = self.devices[name]
            group.primitives.append(self.tech.primitive("res", w=device.size["w"], l=device.size["l"], nx=1))
            group.bodies.append([(device.terminals["r0"], device.terminals["r1"])])

        nulling = [name for name in ("RZA", "RZB") if name in names]
        sense = [self.devices[name] for name in ("RSA", "RSB") if name in names]
        if nulling:
            single(nulling[0])
        if len(sense) == 2 and sense[0].size == sense[1].size:
            group.primitives.append(None)
            group.bodies.append(None)
            self.sense_resistors(group, sense, substrate)
        else:
            sense = []
        if len(nulling) > 1:
            single(nulling[1])
        for name in names:
            if name not in nulling and name not in [device.name for device in sense]:
                single(name)
        self.groups.append(group)

    def sense_resistors(self, group, sense, substrate):
        """The two sense resistors cut into equal series segments, interleaved, with a dummy at each end."""
        length = nm(sense[0].size["l"])
        fewest = max(1, math.ceil(sense[0].size["l"] / SEGMENT_MAX_UM))
        exact = [count for count in range(fewest, 4 * fewest + 1) if length % (count * 5) == 0]
        # a length that no count divides on the 5 nm grid keeps the fewest segments, rounded
        # to the grid, which moves the total by 2.5 nm a segment at most
        segments = exact[0] if exact else fewest
        segment = snap(length / segments)
        chains = []
        for device in sense:
            terminals = device.terminals
            nets = [terminals["r0"]] + [f"{device.name}_{index}" for index in range(1, segments)] + [terminals["r1"]]
            chains.append([(nets[index], nets[index + 1]) if index % 2 == 0 else (nets[index + 1], nets[index])
                           for index in range(segments)])
        bodies = [(substrate, substrate)] + rows.interleave(*chains) + [(substrate, substrate)]
        slot = group.primitives.index(None)
        group.primitives[slot] = self.tech.primitive("res", w=sense[0].size["w"], l=segment / 1000, nx=len(bodies))
        group.bodies[slot] = bodies

    def capacitor_group(self):
        names = [name for name in ("CCA", "CSA", "CSB", "CCB") if name in self.devices]
        names += [name for name, device in self.devices.items() if device.kind == "cap" and name not in names]
        if not names:
            return
        group = Group("capacitors", "cap")
        for name in names:
            device = self.devices[name]
            group.primitives.append(self.tech.primitive("cap", w=device.size["w"], l=device.size["l"]))
            group.bodies.append(device.terminals)
        self.groups.append(group)

    def primitives(self):
        return [primitive for group in self.groups for primitive in group.primitives]

    # placement inside each group, origin on the centre line
    def place_rows(self, templates):
        gap = {"mos": self.rules["strip_gap"], "res": self.rules["resistor_gap"]}
        for group in self.groups:
            if group.kind == "cap":
                continue
            cursor = 0
            placed = []
            for primitive in group.primitives:
                template = templates[primitive.name]
                x0, y0, x1, y1 = template.bbox
                base = template.pins["_diff"][0][1] if group.kind == "mos" else y0
                placed.append((primitive.name, (cursor - x0, -base)))
                cursor += x1 - x0 + gap[group.kind]
            shift = snap(-(cursor - gap[group.kind]) / 2)
            group.items = [(name, (x + shift, y)) for name, (x, y) in placed]

            for index, (name, (x, y)) in enumerate(group.items):
                pins = templates[name].pins

                def moved(box):
                    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)

                if group.kind == "mos":
                    strip = group.strips[index]
                    group.pins += [Pin(net, moved(box), "down") for net, box in zip(strip.diffusions, pins["sd"])]
                    group.pins += [Pin(net, moved(box), "up") for net, box in zip(strip.gates, pins["gate"])]
                else:
                    for (top, bottom), high, low in zip(group.bodies[index], pins["top"], pins["bottom"]):
                        group.pins += [Pin(top, moved(high), "up"), Pin(bottom, moved(low), "down")]

    def place_caps(self, templates, band):
        group = next((group for group in self.groups if group.kind == "cap"), None)
        if group is None:
            return
        gap = self.rules["cap_gap"]
        widths = [templates[p.name].bbox[2] - templates[p.name].bbox[0] for p in group.primitives]
        half = len(widths) // 2
        edge = band + self.rules["cap_gap"]
        positions = []
        cursor = -edge
        for index in reversed(range(half)):
            x0 = templates[group.primitives[index].name].bbox[0]
            positions.append((index, cursor - widths[index] - x0))
            cursor -= widths[index] + gap
        cursor = edge
        for index in range(half, len(widths)):
            x0 = templates[group.primitives[index].name].bbox[0]
            positions.append((index, cursor - x0))
            cursor += widths[index] + gap
        positions.sort()
        for index, x in positions:
            primitive = group.primitives[index]
            template = templates[primitive.name]
            y = -template.bbox[1]
            x = snap(x)
            group.items.append((primitive.name, (x, y)))
            for terminal in ("c0", "c1"):
                box = template.pins[terminal][0]
                group.pins.append(Pin(group.bodies[index][terminal], (box[0] + x, box[1] + y, box[2] + x, box[3] + y), "down"))

    # routing plan
    def channels(self):
        found = {}
        for group in self.groups:
            for pin in group.pins:
                found.setdefault(pin.net, set()).add((group.name, pin.side))
            if group.kind == "cap":
                for terminals in group.bodies:
                    for net in terminals.values():
                        found.setdefault(net, set()).add((group.name, "down"))
        return found

    def trunk_order(self):
        channels = self.channels()
        nets = [net for net in circuit.nets() if net in circuit.PORTS or len(channels.get(net, ())) > 1]
        paired = [pair for pair in TRUNK_PAIRS if pair[0] in nets and pair[1] in nets]
        used = {net for pair in paired for net in pair}
        centre = [net for net in nets if net not in used]
        left = [pair[0] for pair in reversed(paired)]
        right = [pair[1] for pair in paired]
        order = left + centre + right
        pitch = self.rules["trunk_pitch"]
        return {net: snap((index - (len(order) - 1) / 2) * pitch, 400) for index, net in enumerate(order)}

    def route(self, templates):
        rules = self.rules
        self.trunks = self.trunk_order()
        band = max(abs(x) for x in self.trunks.values()) + self.tech.grid_rules["trunk"]["vertical"][2]
        self.place_caps(templates, band)

        pitch = self.tech.grid_rules["bar"]["horizontal"][1]
        for group in self.groups:
            item_boxes = []
            for name, (x, y) in group.items:
                x0, y0, x1, y1 = templates[name].bbox
                item_boxes.append((x0 + x, y0 + y, x1 + x, y1 + y))
            top = max(box[3] for box in item_boxes)
            bottom = min(box[1] for box in item_boxes)
            left = min(box[0] for box in item_boxes)
            right = max(box[2] for box in item_boxes)

            for side in ("up", "down"):
                intervals = {}
                for pin in group.pins:
                    if pin.side == side:
                        low, high = intervals.get(pin.net, (pin.x, pin.x))
                        intervals[pin.net] = (min(low, pin.x), max(high, pin.x))
                for net, (low, high) in list(intervals.items()):
                    if net in self.trunks:
                        intervals[net] = (min(low, self.trunks[net]), max(high, self.trunks[net]))
                assigned = rows.tracks(intervals, rules["trunk_pitch"])
                group.tracks[side] = {net: (assigned[net], intervals[net]) for net in intervals}
                if side == "up":
                    base = max([pin.box[3] for pin in group.pins if pin.side == side] + [top]) + rules["pin_to_track"]
                    base = pitch * math.ceil(base / pitch)
                    group.track_y[side] = {net: base + index * pitch for net, (index, _) in group.tracks[side].items()}
                else:
                    base = min([pin.box[1] for pin in group.pins if pin.side == side] + [bottom]) - rules["pin_to_track"]
                    if group.kind == "cap":
                        base -= rules["cap_to_track"]
                    base = pitch * math.floor(base / pitch)
                    group.track_y[side] = {net: base - index * pitch for net, (index, _) in group.tracks[side].items()}
                for _, (low, high) in group.tracks[side].values():
                    left, right = min(left, low - 400), max(right, high + 400)

            up = list(group.track_y["up"].values())
            down = list(group.track_y["down"].values())
            ring_top = (max(up) if up else top) + rules["track_to_ring"]
            ring_bottom = (min(down) if down else bottom) - rules["track_to_ring"]
            if group.ring:
                half = snap(max(-left, right) + rules["device_to_ring"], 10)
                if (ring_top - ring_bottom) % 10:
                    ring_top += 5
                group.ring_box = (-half, ring_bottom, half, ring_top)
                group.box = (-half - 400, ring_bottom - 400, half + 400, ring_top + 400)
            else:
                group.box = (left, ring_bottom, right, top)

        # stack the groups
        cursor = 0
        for group in self.groups:
            # offsets on the track pitch keep every bar on the track grid
            group.offset = pitch * math.ceil((cursor - group.box[1]) / pitch)
            cursor = group.offset + group.box[3] + rules["group_gap"]
        self.bottom = min(group.box[1] + group.offset for group in self.groups)

    # drawing parts
    def parts_for(self, templates, ring_templates):
        grid_stub = "stub"
        overlap = self.rules["stub_overlap"]
        _, _, stub_extension = self.tech.wire("stub", "vertical")
        _, _, plate_extension = self.tech.wire("plate", "vertical")
        crossings = {net: [] for net in self.trunks}

        for group in self.groups:
            dy = group.offset
            devices = Part(f"{group.name} devices")
            for name, (x, y) in group.items:
                devices.place(name, (x, y + dy))
            if group.ring:
                x0, y0, x1, y1 = group.ring_box
                devices.place(ring_templates[group.name].name, ((x0 + x1) // 2, (y0 + y1) // 2 + dy))
            self.parts.append(devices)

            wiring = Part(f"{group.name} wiring")
            for pin in group.pins:
                track = group.track_y[pin.side][pin.net] + dy
                x = pin.x
                if group.kind == "cap":
                    start = pin.box[1] + dy + overlap - plate_extension
                    wiring.wire("plate", (x, start), (x, track))
                    wiring.via("plate", (x, track))
                    wiring.via("riser", (x, track))
                elif pin.side == "up":
                    start = pin.box[3] + dy - overlap + stub_extension
                    wiring.wire(grid_stub, (x, start), (x, track))
                    wiring.via("bar", (x, track))
                else:
                    start = pin.box[1] + dy + overlap - stub_extension
                    wiring.wire(grid_stub, (x, start), (x, track))
                    wiring.via("bar", (x, track))
            for side in ("up", "down"):
                for net, (index, (low, high)) in group.tracks[side].items():
                    y = group.track_y[side][net] + dy
                    if high == low:
                        high += 10
                    wiring.wire("bar", (low, y), (high, y))
                    if net in self.trunks:
                        crossings[net].append(y)
                        wiring.via("trunk", (self.trunks[net], y))
            if group.ring:
                if group.rail not in self.trunks:
                    raise SculpinError(f"the {group.name} ring ties to {group.rail}, which has no trunk")
                x = self.trunks[group.rail]
                for y in (group.ring_box[1] + dy, group.ring_box[3] + dy):
                    wiring.via(grid_stub, (x, y))
                    wiring.via("trunk", (x, y))
                    crossings[group.rail].append(y)
            self.parts.append(wiring)

        trunks = Part("trunks")
        for net, x in self.trunks.items():
            ys = crossings[net]
            if not ys:
                raise SculpinError(f"net {net} has a trunk but reaches no channel")
            low, high = min(ys), max(ys)
            if net in circuit.PORTS:
                low = self.bottom - self.rules["label_margin"]
                self.labels.append(Label(net, self.tech.description.LABEL_LAYER, (x - 200, low - 200, x + 200, low + 200)))
            if low == high:
                high += 10
            trunks.wire("trunk", (x, low), (x, high))
        self.parts.append(trunks)
        return self.parts

    def ring_primitives(self):
        found = {}
        for group in self.groups:
            if group.ring:
                x0, y0, x1, y1 = group.ring_box
                found[group.name] = self.tech.primitive(group.ring, w=(x1 - x0) / 1000, h=(y1 - y0) / 1000, well=0.3)
        return found
