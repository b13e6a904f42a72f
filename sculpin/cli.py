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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sculpin", description="netlists and layouts of fully differential Miller OTAs from committed sizes")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, action, words in (("netlist", run_netlist, "write build/cells/KIT/fdota.spice from the committed sizes"),
                                ("layout", run_layout, "draw build/gds/KIT/fdota.gds from the committed sizes")):
        command = commands.add_parser(name, help=words)
        command.add_argument("--kit", default="sky130")
        command.set_defaults(action=action)
    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except SculpinError as error:
        print(f"sculpin {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
