# sculpin

sculpin sizes fully differential two-stage Miller OTAs with resistive-sense common-mode feedback by gm/ID, writes their netlists, draws their layouts with laygo2 and signs them off on open PDKs. The block it proves is `fdota`, the amplifier of a fully differential transimpedance amplifier behind a 100x inverted-current-mirror preamplifier. SKY130 is built; IHP SG13G2 follows.

## Use

    make          # builds fdota for SKY130 (netlist and layout) and signs it off
    make test     # runs the tests, then builds and signs off as above

Both commands do their own set-up: the first run installs the Python package and its dependencies (`pip install -e ".[test]"`). `make KIT=sky130` selects the kit; SKY130 is the default and the only kit built so far.

## Tools the project needs

| tool | used for |
|---|---|
| Python 3.11 with pip | the `sculpin` package (numpy, scipy, laygo2 0.6.9, gdspy, PyYAML, matplotlib, pytest) |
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
| `docs/` | design note, layout, budget and review tables |
| `build/` | everything generated; never committed |

## Commands

| command | writes |
|---|---|
| `python -m sculpin netlist --kit KIT` | `build/cells/KIT/fdota.spice` |
| `python -m sculpin layout --kit KIT` | `build/gds/KIT/fdota.gds` and `fdota.fallback.txt` |

The installed `sculpin` script runs the same commands.
