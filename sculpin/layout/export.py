"""laygo2 placement and routing of the drawn parts, its GDS export, and the klayout.db merge."""

import contextlib
import dataclasses
import io
import warnings

from .. import SculpinError


@dataclasses.dataclass
class Part:
    name: str
    places: list = dataclasses.field(default_factory=list)
    wires: list = dataclasses.field(default_factory=list)
    vias: list = dataclasses.field(default_factory=list)
    reason: str = ""

    def place(self, template, xy):
        self.places.append((template, (int(xy[0]), int(xy[1]))))

    def wire(self, grid, start, end):
        self.wires.append((grid, (int(start[0]), int(start[1])), (int(end[0]), int(end[1]))))

    def via(self, grid, xy):
        self.vias.append((grid, (int(xy[0]), int(xy[1]))))


@dataclasses.dataclass
class Label:
    net: str
    layer: str
    box: tuple


class CannotDraw(SculpinError):
    """A part that laygo2 cannot draw, as a position lies off its grid or the gdspy export would drop an instance transform."""


def on_grid(grid, xy, what):
    mn = grid.mn(list(xy))
    if mn is None or any(value is None for value in mn):
        raise CannotDraw(f"{what} at {xy} nm is off the {grid.name} grid")
    if tuple(int(v) for v in grid[int(mn[0]), int(mn[1])]) != tuple(xy):
        raise CannotDraw(f"{what} at {xy} nm is off the {grid.name} grid")
    return [int(mn[0]), int(mn[1])]


def laygo_objects(tech, templates, part):
    """Every laygo2 object of a part, or CannotDraw naming the first that laygo2 cannot make."""
    from laygo2.object.database import Design

    scratch = Design(name="scratch", libname="scratch")
    made = []
    for index, (template, xy) in enumerate(part.places):
        instance = templates[template].laygo.generate(name=f"{part.name}_I{index}")
        placed = scratch.place(inst=instance, grid=tech.placement, mn=on_grid(tech.placement, xy, template))
        made.append(placed)
    for grid_name, start, end in part.wires:
        grid = tech.grids[grid_name]
        route = scratch.route(grid=grid, mn=[on_grid(grid, start, "wire"), on_grid(grid, end, "wire")])
        made += route if isinstance(route, list) else [route]
    for grid_name, xy in part.vias:
        grid = tech.grids[grid_name]
        made.append(scratch.via(grid=grid, mn=on_grid(grid, xy, "via")))
    for item in made:
        if getattr(item, "transform", "R0") != "R0":
            raise CannotDraw(f"the gdspy export drops the {item.transform} transform of {item.name}")
    return made


def build_laygo(tech, templates, parts, cell, path):
    """Place and route every part in laygo2 and export it; parts that laygo2 cannot make get a reason."""
    import laygo2.interface
    from laygo2.object.database import Design, Library

    # only CannotDraw falls back, because any other error here is a fault of the generator
    design = Design(name=cell, libname="sculpin")
    for part in parts:
        try:
            objects = laygo_objects(tech, templates, part)
        except CannotDraw as error:
            part.reason = str(error)
            continue
        for item in objects:
            design.append(item)

    library = Library(name="sculpin")
    library.append(design)
    for via in tech.via_designs.values():
        library.append(via)
    layermap = path.with_suffix(".layermap")
    layermap.write_text(tech.layermap())
    import gdspy

    # gdspy keeps every cell it has seen in one global library, so a second export in a process clashes
    gdspy.current_library = gdspy.GdsLibrary()
    with warnings.catch_warnings(), contextlib.redirect_stdout(io.StringIO()):
        warnings.simplefilter("ignore")
        laygo2.interface.gdspy.export(library, filename=str(path), layermapfile=str(layermap))
    return [part for part in parts if part.reason]


def merge(tech, laygo_path, primitive_paths, fallback, labels, cell, path):
    """Merge the laygo2 export with the primitives, draw the fallback parts and the labels, write the GDS."""
    import klayout.db as kdb

    def read(layout, gds):
        try:
            layout.read(str(gds))
        except RuntimeError as error:
            raise SculpinError(f"{gds}: klayout cannot read it ({str(error).splitlines()[0]})") from None

    final = kdb.Layout()
    final.dbu = 0.001
    for primitive in primitive_paths:
        read(final, primitive)
    boundary = final.find_layer(*tech.gds_layer("boundary"))
    if boundary is not None:
        final.clear_layer(boundary)

    # laygo2 writes nm as um, so every coordinate is scaled by 1/1000
    source = kdb.Layout()
    read(source, laygo_path)
    scale = kdb.ICplxTrans(1.0 / 1000)
    for source_cell in source.each_cell():
        name = source_cell.name
        existing = final.cell(name)
        if existing is not None and name != cell:
            continue
        target = final.create_cell(name) if existing is None else existing
        for index in source.layer_indexes():
            shapes = source_cell.shapes(index)
            if shapes.is_empty():
                continue
            layer = final.layer(source.get_info(index))
            for shape in shapes.each():
                if shape.is_text():
                    continue
                target.shapes(layer).insert(shape.polygon.transformed(scale))
    top = final.cell(cell)
    source_top = source.cell(cell)
    if top is None or source_top is None:
        raise SculpinError(f"the laygo2 export holds no cell {cell}")
    for instance in source_top.each_inst():
        child = final.cell(source.cell(instance.cell_index).name)
        if child is None:
            raise SculpinError(f"the laygo2 export places {source.cell(instance.cell_index).name}, which was never drawn")
        trans = instance.trans
        if trans.disp.x % 1000 or trans.disp.y % 1000:
            raise SculpinError(f"{child.name} is placed off the 1 nm grid")
        top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(trans.rot, trans.is_mirror(), trans.disp.x // 1000, trans.disp.y // 1000)))

    for part in fallback:
        draw_part(tech, final, top, part)

    for label in labels:
        layer, datatype = tech.gds_layer(label.layer)
        x0, y0, x1, y1 = label.box
        top.shapes(final.layer(layer, datatype)).insert(kdb.Box(x0, y0, x1, y1))
        pin = final.layer(*tech.gds_layer(label.layer, "pin"))
        top.shapes(pin).insert(kdb.Box(x0, y0, x1, y1))
        text = final.layer(*tech.gds_layer(label.layer, "label"))
        top.shapes(text).insert(kdb.Text(label.net, kdb.Trans((x0 + x1) // 2, (y0 + y1) // 2)))

    options = kdb.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    final.write(str(path), options)
    return final


def draw_part(tech, layout, top, part):
    import klayout.db as kdb

    for template, (x, y) in part.places:
        child = layout.cell(template)
        if child is None:
            raise SculpinError(f"fallback part {part.name} places {template}, which was never drawn")
        top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(x, y)))
    for grid, (x0, y0), (x1, y1) in part.wires:
        direction = "vertical" if x0 == x1 else "horizontal"
        name, width, extension = tech.wire(grid, direction)
        layer = layout.layer(*tech.gds_layer(name))
        if direction == "vertical":
            box = kdb.Box(x0 - width // 2, min(y0, y1) - extension, x0 + width // 2, max(y0, y1) + extension)
        else:
            box = kdb.Box(min(x0, x1) - extension, y0 - width // 2, max(x0, x1) + extension, y0 + width // 2)
        top.shapes(layer).insert(box)
    for grid, (x, y) in part.vias:
        via = tech.grid_rules[grid]["via"]
        child = layout.cell(tech.via_designs[via].name)
        top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(x, y)))
