# Review table

One row for each finding of the design review of the architecture, with the test or run that covers it now. A finding whose part is not built yet says which part will cover it.

| finding | covered by | state |
|---|---|---|
| R1. The CM loop bench cannot break a net of the extracted netlist | `benches/cmfb.sp` measures the CM loop through the ports (T = H/(1-H)) and prints a negative margin for a loop of the wrong sign at DC. `tests/test_cmfb_probe.py` compares it at tt, 27 C and 1.8 V with a loop-gain probe written into a copy of the schematic, within 2 degrees (75.59 degrees by the ports against 75.03 by the probe on the committed design). `tests/test_measure.py` checks the printed margin against a hand calculation on a behavioural loop of either sign. | covered |
| R2. A DC operating point cannot see the CM loop sign, start-up or offset | `benches/dc.sp` starts three copies in the TIA connection (from 0 V with `vdd` ramping, from the stuck state with the outputs at 0 V, and from the outputs at `vdd`), applies a 1 uA CM current step and prints both figures as magnitudes. The `reversed_cmfb_sense` fault entry runs it on the patched layout. `tests/test_measure.py` checks that the printed figures are magnitudes. | covered |
| R3. Halving the input pair barely moves the DC gain | The patch halves the finger count at the same finger width. `docs/design.md` gives the faulted figures on the schematic, and the fault entries of `signoff run` measure them after extraction. Neither half-width fault is caught by the present design, and both stay open in `signoff/pending` with their figures. The prediction by the sizing code waits for that code (`sculpin:sizing:miller_cmfb`). | partly covered; sizing prediction not built |
| R4. Built netlists overwrote the committed ones | `sculpin netlist` writes under `build/` only. The `[[rebuilt]]` entry of `signoff/ota_sky130.toml` compares `cells/sky130/fdota.spice` with the built netlist, and `tests/test_commands.py` checks that the committed netlist equals the one written from the committed design. | covered |
| R5. Readout benches measured bias artefacts | The `tia` and `esd` benches are not built. The TIA rows and the ESD rows stay open as `sculpin:stretch:*` rows. | not covered; the readout issue will cover it |
| R6. Stability was sized at the wrong corner | The passive tables and the sizing code are not built. The sign-off corners already put the low-resistor, fast corner at 125 C through the rows' `at` lists, and the worst phase margin of the present design is found there (ff, 125 C, 1.98 V). | partly covered; the table issue covers the passive tables |
| R7. Wildcard pending rows excused rows already met | `signoff/pending` names each row, item and fault exactly, and `signoff lock` checks it against the locked list in every run. | covered |
| R8. CI did not fit in 60 minutes on 2 cores | CI prints the time of each step. The table sweep budget waits for the table tool. | partly covered; the table issue covers the sweep budget |
| R9. The sign-off budget was not measured, and fault builds could redo everything | `docs/budget.md` gives the time of one run of each bench on the extracted netlist, from `signoff sim`, multiplied by the run counts. Each fault entry builds with `make cell KIT=sky130`, which writes only the SKY130 netlist and `fdota` layout. | covered for SKY130 |
| R10. The TIA had no margin on transimpedance or bandwidth across corners | The `tia` cell is not built. | not covered; the readout issue will cover it |
