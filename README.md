# sculpin

sculpin writes the netlist and the layout of a fully differential two-stage Miller OTA with resistive-sense common-mode feedback, and signs it off on an open PDK. The block is `fdota`, the amplifier of a fully differential transimpedance amplifier behind a 100x inverted-current-mirror preamplifier.

What is built today is the SKY130 `fdota`. Its netlist and its laygo2 layout are generated from the sizes committed in `designs/sky130/fdota.toml`, and `signoff` checks them. The gm/ID tables, the sizing code that will choose those sizes, the views (symbol, LEF, Verilog-A model, datasheet), the readout cells around the amplifier and the design on IHP SG13G2 are not built yet. They stand as open items in `signoff/pending`.

## Use

    make          # builds fdota for SKY130 (netlist and layout) and signs it off
    make test     # runs the tests, signs off as above, then runs make rc
    make rc       # simulates the worst combinations with wire resistance extracted

The sign-off of `make` extracts wiring capacitance only. `signoff run signoff/ota_sky130.toml -D parasitics=rc` extracts wire resistance as well, and takes about 7 times the CPU time, hours on 2 cores, past the CI limit, so CI runs it only at the combinations of `make rc`. That item stays open in `signoff/pending`.

Each command does its own set-up: the first run installs the Python package and its dependencies (`pip install -e ".[test]"`). `make KIT=sky130` selects the kit; SKY130 is the default and the only kit built so far.

## Tools the project needs

| tool | used for |
|---|---|
| Python 3.11 with pip | the `sculpin` package (laygo2 0.6.9 with numpy, PyYAML, matplotlib and gdspy), and pytest and scipy for the tests |
| ngspice 45 | every simulation, in batch mode |
| Magic 8.3 | the kit's device generators for the layout primitives |
| KLayout's Python module (`klayout.db`) | merging the laygo2 export with the primitives and placing pin labels |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the benches over corners and mismatch |
| a process kit under `PDK_ROOT` | `sky130A` |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the list of open items.

Every package that the architecture names is served by PyPI here, so no stand-in is used.

## Layout of the tree

| folder | contents |
|---|---|
| `sculpin/` | the package: kits, topology, sizing results, netlist writer, layout generator, command line |
| `designs/KIT/` | the committed sizing results (`fdota.toml`) |
| `cells/KIT/` | the committed netlists, compared by sign-off with the ones built under `build/` |
| `benches/` | ngspice testbench decks shared by the kits |
| `signoff/` | sign-off configurations, the copied limits files and `pending` |
| `tests/` | pytest suite, `tests/cases/` (inputs the project writes), `tests/faults/` (deliberate test bug patches) |
| `doc/` | design note, layout, budget and the review table |
| `build/` | everything generated; never committed |

## Commands

| command | writes |
|---|---|
| `python -m sculpin netlist --kit KIT` | `build/cells/KIT/fdota.spice` |
| `python -m sculpin layout --kit KIT` | `build/gds/KIT/fdota.gds` and `fdota.fallback.txt` |

The installed `sculpin` script runs the same commands.
