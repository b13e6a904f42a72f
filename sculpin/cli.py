import argparse
import sys
from pathlib import Path

from . import SculpinError, design, kits, netlist


def root():
    return Path.cwd()


def run_netlist(arguments):
    kit = kits.kit(arguments.kit)
    sized = design.load(design.design_path(root(), kit.name), kit.name)
    print(netlist.write(sized, root()))


def run_layout(arguments):
    kit = kits.kit(arguments.kit)
    from . import layout
    tech = layout.technology(kit.name)
    sized = design.load(design.design_path(root(), kit.name), kit.name)
    for path in layout.build(sized, root(), tech):
        print(path)


def run_tables(arguments):
    from . import tables
    listed = lambda text: None if text is None else [word for word in text.split(",") if word]
    print(tables.build(arguments.kit, root(), device=listed(arguments.device), corner=listed(arguments.corner),
                       jobs=arguments.jobs))


def run_size(arguments):
    from . import sizing
    result = sizing.size(kits.kit(arguments.kit).name, root())
    print(sizing.write(result, root()))


def run_proof(arguments):
    from . import proof
    print(proof.write(kits.kit(arguments.kit).name, root(), arguments.jobs))


def run_plot(arguments):
    from . import plots
    for path in plots.draw(arguments.kit, root(), arguments.overview):
        print(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sculpin", description="gm/ID tables, sizing, netlists and layouts of fully differential Miller OTAs")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, action, words in (("netlist", run_netlist, "write build/cells/KIT/fdota.spice from the committed sizes"),
                                ("layout", run_layout, "draw build/gds/KIT/fdota.gds from the committed sizes")):
        command = commands.add_parser(name, help=words)
        command.add_argument("--kit", default="sky130")
        command.set_defaults(action=action)
    command = commands.add_parser("tables", help="sweep the MOS and passive tables of a kit into build/tables/KIT")
    command.add_argument("--kit", required=True)
    command.add_argument("--device", help="comma-separated devices of the kit (default: both)")
    command.add_argument("--corner", help="comma-separated process corners of the limits file (default: all)")
    command.add_argument("--jobs", type=int, help="parallel ngspice runs (default: one per core)")
    command.set_defaults(action=run_tables)
    command = commands.add_parser("size", help="size fdota from the tables and designs/KIT/targets.toml into build/sizing/KIT")
    command.add_argument("--kit", required=True)
    command.set_defaults(action=run_size)
    command = commands.add_parser("proof", help="compare the sizing code's predictions with ngspice into build/proof/KIT")
    command.add_argument("--kit", required=True)
    command.add_argument("--jobs", type=int, help="parallel ngspice runs (default: one per core)")
    command.set_defaults(action=run_proof)
    command = commands.add_parser("plot", help="draw gm/ID charts of a kit's tables into build/plots/KIT")
    command.add_argument("--kit", required=True)
    command.add_argument("--overview", help="also write the overview chart to this path")
    command.set_defaults(action=run_plot)
    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except SculpinError as error:
        print(f"sculpin {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
