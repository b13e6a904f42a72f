"""Technology descriptions for laygo2, one folder a kit, and the laygo2 objects built from them."""

import dataclasses
import importlib
import importlib.util

from ... import SculpinError

LIBRARY = "sculpin_primitives"


@dataclasses.dataclass
class Primitive:
    name: str
    kind: str
    size: dict


@dataclasses.dataclass
class Template:
    primitive: Primitive
    laygo: object
    bbox: tuple
    pins: dict


def code(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


class Technology:
    def __init__(self, description):
        import laygo2.object as objects
        from laygo2.object.database import Design
        from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
        from laygo2.object.template import NativeInstanceTemplate

        self.description = description
        self.name = description.NAME
        self.layers = description.LAYERS
        self.floorplan = description.FLOORPLAN
        self.vias = description.VIAS
        self.grid_rules = description.GRIDS

        # via cells
        self.via_designs = {}
        self.via_templates = {}
        for name, via in self.vias.items():
            bottom, cut, top = via["layers"]
            design = Design(name=f"{self.name}_{name}", libname=LIBRARY)
            half = via["cut"] // 2
            design.append(objects.Rect(xy=[[-half, -half], [half, half]], layer=[cut, "drawing"]))
            for layer, (width, height) in ((bottom, via["bottom"]), (top, via["top"])):
                design.append(objects.Rect(xy=[[-width // 2, -height // 2], [width // 2, height // 2]], layer=[layer, "drawing"]))
            self.via_designs[name] = design
            width = max(via["bottom"][0], via["top"][0])
            height = max(via["bottom"][1], via["top"][1])
            self.via_templates[name] = NativeInstanceTemplate(
                libname=LIBRARY, cellname=design.name, bbox=[[-width // 2, -height // 2], [width // 2, height // 2]])

        # routing and placement grids
        self.grids = {}
        for name, rule in self.grid_rules.items():
            vlayer, vpitch, vwidth, vextension = rule["vertical"]
            hlayer, hpitch, hwidth, hextension = rule["horizontal"]
            via = self.via_templates[rule["via"]]
            self.grids[name] = RoutingGrid(
                name=name,
                vgrid=OneDimGrid(name=f"{name}_v", scope=[0, vpitch], elements=[0]),
                hgrid=OneDimGrid(name=f"{name}_h", scope=[0, hpitch], elements=[0]),
                vwidth=CircularMapping([vwidth]), hwidth=CircularMapping([hwidth]),
                vextension=CircularMapping([vextension]), hextension=CircularMapping([hextension]),
                vextension0=CircularMapping([vextension]), hextension0=CircularMapping([hextension]),
                vlayer=CircularMapping([[vlayer, "drawing"]], dtype=object),
                hlayer=CircularMapping([[hlayer, "drawing"]], dtype=object),
                pin_vlayer=CircularMapping([[vlayer, "pin"]], dtype=object),
                pin_hlayer=CircularMapping([[hlayer, "pin"]], dtype=object),
                viamap=CircularMappingArray(elements=[[via]], dtype=object),
                primary_grid="vertical")
        pitch = description.PLACEMENT_PITCH
        self.placement = PlacementGrid(name="placement",
                                       vgrid=OneDimGrid(name="placement_v", scope=[0, pitch], elements=[0]),
                                       hgrid=OneDimGrid(name="placement_h", scope=[0, pitch], elements=[0]))

    def layermap(self):
        return "".join(f"{name} {purpose} {layer} {datatype}\n" for (name, purpose), (layer, datatype) in self.layers.items())

    def gds_layer(self, name, purpose="drawing"):
        return self.layers[(name, purpose)]

    def wire(self, grid, direction):
        layer, pitch, width, extension = self.grid_rules[grid][direction]
        return layer, width, extension

    def primitive(self, kind, **size):
        if kind in ("nmos", "pmos"):
            name = f"{kind}_w{code(size['w'])}_l{code(size['l'])}_nf{size['nf']}"
        elif kind == "res":
            name = f"res_w{code(size['w'])}_l{code(size['l'])}_nx{size['nx']}"
        elif kind == "cap":
            name = f"mim_w{code(size['w'])}_l{code(size['l'])}"
        else:
            name = f"{kind}_{code(size['w'])}x{code(size['h'])}"
        return Primitive(f"{self.name}_{name}", kind, size)

    def draw_primitives(self, primitives, folder):
        unique = list({primitive.name: primitive for primitive in primitives}.values())
        return self.description.PRIMITIVES.generate(unique, folder)

    def templates(self, primitives, paths):
        """Wrap each drawn primitive as a laygo2 template, with pins read from its GDS."""
        import klayout.db as kdb
        from laygo2.object.physical import Pin
        from laygo2.object.template import NativeInstanceTemplate

        found = {}
        for primitive in {primitive.name: primitive for primitive in primitives}.values():
            layout = kdb.Layout()
            try:
                layout.read(str(paths[primitive.name]))
            except RuntimeError as error:
                raise SculpinError(f"{paths[primitive.name]}: klayout cannot read it ({str(error).splitlines()[0]})") from None
            cell = layout.cell(primitive.name)
            if cell is None:
                raise SculpinError(f"{paths[primitive.name]} holds no cell {primitive.name}")
            def shapes(name, purpose="drawing"):
                index = layout.find_layer(*self.gds_layer(name, purpose))
                if index is None:
                    return []
                boxes = []
                for shape in cell.shapes(index).each():
                    if not shape.is_text():
                        box = shape.bbox().transformed(kdb.CplxTrans(layout.dbu * 1000))
                        boxes.append(tuple(int(round(v)) for v in (box.left, box.bottom, box.right, box.top)))
                return boxes

            pins = self.read_pins(primitive, shapes)
            bbox = cell.bbox().transformed(kdb.CplxTrans(layout.dbu * 1000))
            bbox = tuple(int(round(v)) for v in (bbox.left, bbox.bottom, bbox.right, bbox.top))
            family = "mos" if primitive.kind in ("nmos", "pmos") else primitive.kind
            laygo_pins = {}
            for group, boxes in pins.items():
                if group.startswith("_"):
                    continue
                for index, box in enumerate(boxes):
                    laygo_pins[f"{group}{index}"] = Pin(xy=[[box[0], box[1]], [box[2], box[3]]],
                                                       layer=[self.description.PIN_LAYERS[family], "drawing"],
                                                       netname=f"{group}{index}")
            template = NativeInstanceTemplate(libname=LIBRARY, cellname=primitive.name,
                                              bbox=[[bbox[0], bbox[1]], [bbox[2], bbox[3]]], pins=laygo_pins)
            found[primitive.name] = Template(primitive, template, bbox, pins)
        return found

    def read_pins(self, primitive, shapes):
        kind = primitive.kind
        if kind in ("nmos", "pmos"):
            diff = shapes(self.description.DIFFUSION)
            if not diff:
                raise SculpinError(f"{primitive.name}: no diffusion drawn")
            bottom, top = min(b[1] for b in diff), max(b[3] for b in diff)
            metal = shapes(self.description.PIN_LAYERS["mos"])
            sd = sorted((b for b in metal if bottom <= (b[1] + b[3]) / 2 <= top), key=lambda b: b[0])
            gate = sorted((b for b in metal if (b[1] + b[3]) / 2 > top), key=lambda b: b[0])
            nf = primitive.size["nf"]
            if len(sd) != nf + 1 or len(gate) != nf:
                raise SculpinError(f"{primitive.name}: found {len(sd)} source/drain and {len(gate)} gate contacts, "
                                   f"expected {nf + 1} and {nf}")
            return {"sd": sd, "gate": gate, "_diff": [(min(b[0] for b in diff), bottom, max(b[2] for b in diff), top)]}
        if kind == "res":
            metal = sorted(shapes(self.description.PIN_LAYERS["res"]), key=lambda b: (b[0], b[1]))
            if len(metal) != 2 * primitive.size["nx"]:
                raise SculpinError(f"{primitive.name}: found {len(metal)} resistor heads, expected {2 * primitive.size['nx']}")
            return {"bottom": metal[0::2], "top": metal[1::2]}
        if kind == "cap":
            metal = sorted(shapes(self.description.PIN_LAYERS["cap"]), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]), reverse=True)
            if len(metal) != 2:
                raise SculpinError(f"{primitive.name}: found {len(metal)} plate connections, expected 2")
            return {"c0": metal[:1], "c1": metal[1:]}
        return {}


def technology(kit):
    for module in ("laygo2", "gdspy", "klayout.db"):
        if importlib.util.find_spec(module.split(".")[0]) is None:
            raise SculpinError(f"{module} is not installed, and the layout needs it")
    name = f"{__name__}.{kit}"
    try:
        description = importlib.import_module(name)
    except ModuleNotFoundError as error:
        if error.name != name:
            raise
        raise SculpinError(f"kit {kit!r} has no layout technology description yet") from None
    return Technology(description)
