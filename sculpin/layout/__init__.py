"""Layout of fdota: kit primitives wrapped as laygo2 templates, placed and routed by laygo2, merged in klayout.db."""

import os
from pathlib import Path

from .. import SculpinError
from . import export, fdota
from .tech import technology


def output_paths(root, kit, cell="fdota"):
    folder = Path(root, "build", "gds", kit)
    return folder / f"{cell}.gds", folder / f"{cell}.fallback.txt"


def fallback_text(design, parts):
    lines = [f"# parts of {design.cell} ({design.kit}) that klayout.db drew because laygo2 could not",
             "# the port labels and pin shapes are placed by klayout.db in every run"]
    if not parts:
        lines.append("none")
    lines += [f"{part.name}: {part.reason}" for part in parts]
    return "\n".join(lines) + "\n"


def build(design, root, tech=None):
    """Draw the cell and return the paths written: the GDS and the fallback report."""
    if tech is None:
        tech = technology(design.kit)
    plan = fdota.Floorplan(design, tech).plan()

    run = Path(root, "build", "layout", design.kit)
    devices = plan.primitives()
    paths = tech.draw_primitives(devices, run / "primitives")
    templates = tech.templates(devices, paths)

    plan.place_rows(templates)
    plan.route(templates)
    rings = plan.ring_primitives()
    ring_paths = tech.draw_primitives(list(rings.values()), run / "rings")
    for name, path in ring_paths.items():
        paths[name] = path
    ring_templates = tech.templates(list(rings.values()), ring_paths)
    templates.update(ring_templates)
    parts = plan.parts_for(templates, rings)

    laygo_path = run / f"{design.cell}.laygo2.gds"
    fallback = export.build_laygo(tech, templates, parts, design.cell, laygo_path)
    scratch = run / f"{design.cell}.gds"
    export.merge(tech, laygo_path, sorted(set(paths.values())), fallback, plan.labels, design.cell, scratch)

    gds, report = output_paths(root, design.kit, design.cell)
    gds.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(fallback_text(design, fallback))
    os.replace(scratch, gds)
    return [gds, report]
