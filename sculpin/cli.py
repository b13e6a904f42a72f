import argparse
import os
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
    from . import predict, sizing
    kit = kits.kit(arguments.kit).name
    targets = Path(arguments.targets) if arguments.targets else sizing.targets_path(root(), kit)
    folder = Path(arguments.out) if arguments.out else Path(root(), "build", "sizing", kit)
    # an earlier design is removed first, so that a failed run leaves none to be taken for its own
    predict.clear(folder)
    # the search's progress is printed with --verbose only, so that a refusal is one line
    with open(os.devnull, "w") as quiet:
        result = sizing.size(kit, root(), out=sys.stderr if arguments.verbose else quiet, targets_file=targets)
    print(predict.write(result, root(), folder=folder))


def run_proof(arguments):
    from . import proof, sizing
    kit = kits.kit(arguments.kit).name
    targets = Path(arguments.targets) if arguments.targets else sizing.targets_path(root(), kit)
    sized = Path(arguments.design) if arguments.design else design.design_path(root(), kit)
    folder = Path(arguments.out) if arguments.out else Path(root(), "build", "proof", kit)
    print(proof.write(kit, root(), targets, sized, folder, arguments.jobs))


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
    command = commands.add_parser("size", help="size fdota from the tables and a targets file into fdota.toml")
    command.add_argument("--kit", required=True)
    command.add_argument("--targets", metavar="FILE", help="targets file (default: designs/KIT/targets.toml)")
    command.add_argument("--out", metavar="DIR",
                         help="folder of the result, whose earlier fdota.toml is removed first (default: build/sizing/KIT)")
    command.add_argument("--verbose", action="store_true", help="print the search's progress on stderr")
    command.set_defaults(action=run_size)
    command = commands.add_parser("proof", help="compare the sizing code's predictions with ngspice, with the load "
                                                "of the targets")
    command.add_argument("--kit", required=True)
    command.add_argument("--targets", metavar="FILE",
                         help="targets file that the design was sized for (default: designs/KIT/targets.toml)")
    command.add_argument("--design", metavar="FILE", help="sized design file (default: designs/KIT/fdota.toml)")
    command.add_argument("--out", metavar="DIR", help="folder of table.md and the runs (default: build/proof/KIT)")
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
