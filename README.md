# sculpin

sculpin sweeps gm/ID tables of an open PDK's transistors and passives, sizes a fully differential two-stage Miller OTA with resistive-sense common-mode feedback from them, writes its netlist and layout, and signs it off. The block is `fdota`, the amplifier of a fully differential transimpedance amplifier behind a 100x inverted-current-mirror preamplifier.

What is built today is the SKY130 `fdota`, sized by the sizing code from the gm/ID tables of SKY130, and the tables of SKY130 and IHP SG13G2. `sculpin size` writes the sizes and every predicted figure into `designs/sky130/fdota.toml` (`doc/sizing.md`), the netlist and the laygo2 layout are generated from them, and `signoff` checks all three. The tables (`doc/tables.md`) and the sizes are rebuilt from source on every CI run. The views (symbol, LEF, Verilog-A model, datasheet), the readout cells around the amplifier and the design on SG13G2 are not built yet. They stand as open items in `signoff/pending`.

## Use

    make          # sizes fdota for SKY130, builds its netlist and layout and signs it off
    make tables   # sweeps the gm/ID and passive tables of both kits into build/tables
    make sizing   # sizes fdota from the tables and designs/KIT/targets.toml into build/sizing
    make plots    # charts the tables into doc/gmid_KIT.png
    make test     # sweeps the tables, runs the tests, signs off as above, then runs make rc and make tc
    make rc       # simulates the worst combinations with wire resistance extracted
    make tc       # simulates the hottest and coldest combinations with the resistors' temperature coefficients
    make cases    # sizes every target case of tests/cases/targets, proves it and simulates it at every combination
    make speed    # times the sizing on one core beside a fixed Python loop

The sign-off of `make` extracts wiring capacitance only. `signoff run signoff/ota_sky130.toml -D parasitics=rc` extracts wire resistance as well, and takes about 7 times the CPU time, hours on 2 cores, past the CI limit, so CI runs it only at the combinations of `make rc`. That item stays open in `signoff/pending`.

Each command does its own set-up: the first run installs the Python package and its dependencies (`pip install -e ".[test]"`). `make KIT=sky130` selects the kit; SKY130 is the default and the only kit built so far.

## Tools the project needs

| tool | used for |
|---|---|
| Python 3.11 with pip | the `sculpin` package (numpy, scipy, matplotlib, and laygo2 0.6.9 with PyYAML and gdspy), and pytest for the tests |
| ngspice 45 | every simulation, in batch mode, with the kit's compiled PSP model (OSDI) on SG13G2 |
| Magic 8.3 | the kit's device generators for the layout primitives |
| KLayout's Python module (`klayout.db`) | merging the laygo2 export with the primitives and placing pin labels |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the benches over corners and mismatch |
| process kits under `PDK_ROOT` | `sky130A`, and `ihp-sg13g2` for its tables |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the list of open items.

Every package that the architecture names is served by PyPI here, so no stand-in is used.

## Layout of the tree

| folder | contents |
|---|---|
| `sculpin/` | the package: kits, tables and lookup, mismatch, prediction model, sizing, proof, topology, netlist writer, layout generator, command line |
| `designs/KIT/` | the sizing targets (`targets.toml`) and the committed sizing results (`fdota.toml`) |
| `cells/KIT/` | the committed netlists, compared by sign-off with the ones built under `build/` |
| `benches/` | ngspice testbench decks shared by the kits |
| `signoff/` | sign-off configurations, the copied limits files and `pending` |
| `tests/` | pytest suite, `tests/cases/` (inputs the project writes), `tests/faults/` (deliberate test bug patches) |
| `doc/` | design note, sizing, tables, layout, budget and the review table |
| `build/` | everything generated; never committed |

## Commands

| command | writes |
|---|---|
| `python -m sculpin tables --kit KIT` | `build/tables/KIT/`: MOS tables of each device, corner and temperature, `passive.json` and `index.json` |
| `python -m sculpin plot --kit KIT [--overview PATH]` | `build/plots/KIT/overview.png`, and a copy at PATH |
| `python -m sculpin size --kit KIT [--targets FILE] [--out DIR] [--verbose]` | `fdota.toml` in DIR (default `build/sizing/KIT`), sized from FILE (default `designs/KIT/targets.toml`): the sizes and every predicted figure at each combination |
| `python -m sculpin proof --kit KIT [--targets FILE] [--design FILE] [--out DIR] [--jobs N]` | `table.md` in DIR (default `build/proof/KIT`): the predictions for a design (default the committed one) against ngspice with the load of its targets |
| `python -m sculpin.tc --kit KIT` | `build/tc/KIT/report.md`: the `ac`, `cmfb` and `dc` rows with the resistors' bodies at the card's temperature coefficients |
| `python -m sculpin.cases --kit KIT` | `build/cases/table.md`: every target case sized, proved and simulated |
| `python -m sculpin netlist --kit KIT` | `build/cells/KIT/fdota.spice` |
| `python -m sculpin layout --kit KIT` | `build/gds/KIT/fdota.gds` and `fdota.fallback.txt` |

The installed `sculpin` script runs the same commands.
