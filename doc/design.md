# fdota on SKY130

`fdota` is a fully differential two-stage Miller OTA with resistive-sense common-mode feedback. It is the amplifier of the fully differential TIA that follows the inverted-current-mirror preamplifier of "A low noise current readout architecture with 160 dB transimpedance gain and 1.3 MHz bandwidth" (sections 2.1 and 2.5). The sizes below are the committed sizes in `designs/sky130/fdota.toml`, which `python3 -m sculpin size --kit sky130` writes from the gm/ID tables and the targets in `designs/sky130/targets.toml`, and from which `sculpin netlist --kit sky130` writes the schematic. The page "Sizing" describes how the sizing code reaches them. The present sizes were written in commit a3adaad, after the target gm/ID of the CM pair was lowered from 22 to 20 1/V. The first design of the sizing code, in commit 900932e, replaced an earlier design that had been chosen from short ngspice sweeps of the whole cell and was last changed in commit 2c2a8de. Figures of an earlier design are marked as such, with their commit.

## Circuit

An NMOS input pair with PMOS loads drives a PMOS common-source stage on each side, loaded by an NMOS current sink. Every NMOS current source mirrors the diode `MB0`, which carries the 10 uA that the testbench feeds into `ibias` from `vdd`. Every transistor is drawn in fingers 4 um wide. The Miller capacitor of each side has a nulling resistor in series. Two equal `res_xhigh_po` resistors, each bypassed by a MIM capacitor, average the outputs at the sense node `cms`. The CM error amplifier `M8`/`M9` compares `cms` with `vcm`. Its tail `M5C` has twice the fingers of the input tail `M5`, so it runs at twice the current of the first stage. Its diode load `M10` sets the gate of the first-stage loads, which copy half of its current (two fingers against four). A high output common mode therefore raises the load current, which lifts the first-stage outputs and turns the second stage down.

| device | role | nets (d g s) | W/L (um), fingers | current | gm/ID (1/V) |
|---|---|---|---|---|---|
| MB0 | bias diode | ibias ibias vss | 12/1, 3 | 10.0 uA | 17.5 |
| M5 | input tail | tail ibias vss | 20/1, 5 | 15.7 uA | 17.6 |
| M1, M2 | input pair | d1/d2 inp/inn tail | 32/0.5, 8 | 7.9 uA | 22.3 |
| M3, M4 | first-stage loads | d1/d2 cmc vdd | 8/1, 2 | 7.9 uA | 10.7 |
| M6A, M6B | second stage | outp/outn d1/d2 vdd | 52/0.35, 13 | 72.0 uA | 12.9 |
| M7A, M7B | output sinks | outp/outn ibias vss | 84/1, 21 | 71.9 uA | 17.4 |
| M5C | CM error amplifier tail | ctail ibias vss | 40/1, 10 | 31.3 uA | 17.6 |
| M8 | CM error amplifier, sense side | cmc cms ctail | 40/1, 10 | 15.8 uA | 20.3 |
| M9 | CM error amplifier, `vcm` side | cmr vcm ctail | 40/1, 10 | 15.5 uA | 20.3 |
| M10 | CM error amplifier diode, sense side | cmc cmc vdd | 16/1, 4 | 15.8 uA | 10.7 |
| M11 | CM error amplifier diode, `vcm` side | cmr cmr vdd | 16/1, 4 | 15.5 uA | 10.7 |
| M12 | start-up sense | su cmr vdd | 4/1, 1 | 3.9 uA | 10.7 |
| M15 | start-up mirror | sm cmc vdd | 4/1, 1 | 3.9 uA | 10.7 |
| M16 | start-up diode | sm sm vss | 4/1, 1 | 3.9 uA | 16.9 |
| M14 | start-up sink | su sm vss | 12/1, 3 | 3.9 uA (triode) | |
| M13A, M13B | start-up pull-downs | d1/d2 su vss | 4/1, 1 | off (0.41 pA) | |

| device | role | size |
|---|---|---|
| RZA, RZB | nulling resistors, `res_xhigh_po_5p73` | W = 5.73 um, L = 13.0 um |
| CCA, CCB | Miller capacitors, `cap_mim_m3_1`, top plate on the resistor side | 18.8 x 18.8 um |
| RSA, RSB | CM sense resistors, `res_xhigh_po_0p35` | W = 0.35 um, L = 34.4 um |
| CSA, CSB | sense bypass capacitors, `cap_mim_m3_1`, top plate on `cms` | 17.4 x 17.4 um |

The currents and gm/ID above are those of run A (see "Schematic runs" below), the operating point of the schematic at tt, 27 C and 1.8 V in the surroundings of `benches/ac.sp`. `M14` runs in triode there, with 22 mV across it against a saturation voltage of 92 mV.

Run B takes the same operating point at 1.62 V and -40 C at all five corners, where the prediction in the design file puts the least saturation margin. The source-gate voltage of the second stage is largest at sf, where it reaches 1.20 V and the first-stage outputs sit at 0.42 V. Both tails come closest to their saturation voltage at fs. There the common source of the CM error amplifier sits at 108 mV against a saturation voltage of 69 mV for `M5C`, and the input tail node at 118 mV against 69 mV for `M5`. `M14` stays in triode at all five corners, with 18 mV across it.

The first-stage loads, the CM diodes and the start-up copies `M12` and `M15` are 1 um long. The sizing code lengthens them from the 0.5 um of the targets to the least length of the tables at which the CM error under mismatch holds with the targets' margin (18 mV against the bound of 20 mV), because that error is set mostly by the mismatch of `M10` against the loads that it drives. Its matching step predicts 25.3 mV at 0.5 um, 20.1 mV at 0.75 um and 17.4 mV at 1 um, each at tt, 125 C and 1.62 V (see "Schematic runs").

The nulling resistors are 5.73 um wide and 13.0 um long. The kit's `res_xhigh_po` model has a negative quadratic voltage coefficient, so the resistance of its body turns negative once the voltage across it exceeds about 9.09/(1.304 Efac), where Efac is close to 1/L. That is 87.1 V for the 13.0 um body, against 16.3 V for a 2 um body, 56.2 V for the 8 um body of the earlier design and 71.8 V for the 10.5 um body of commit 900932e (`turning_volts` in `tests/test_nulling_resistor.py`, see "Schematic runs"). The test requires the committed body to turn above 40 V and a body 1.41 um wide and 2 um long to turn between 15 and 18 V, and checks the formula against the model at 10 V on the 2 um and 8 um bodies. The 2 um body was used in the designs before commit 2c2a8de. There a Newton iterate of a fast transient reached that voltage in the `dc` bench at steps of 4 ns and more, at some corners, and the simulator then held a false state in which `za` ran hundreds of volts below ground and the outputs sat below ground. With the 8 um body of the earlier design, the `dc` bench of commit 2c2a8de (10 ns steps at the default truncation tolerance) still threw the node past it in 2 of 270 mismatch runs on the extracted netlist. Commit 21a0499 replaced that bench with the present one, which holds a tight truncation tolerance (`trtol=1`). Neither the 2 um design nor the earlier bench is in the tree.

## Start-up

In the TIA the feedback resistors tie each input to the opposite output, so a cell that powers up with its outputs at 0 V also has its inputs at 0 V and its input pair off. If the first-stage outputs then sit high, the second stage is off and the sinks hold the outputs at 0 V. That state is stable without help. The start-up path detects it by comparing the currents of the two halves of the CM error amplifier. `M12` copies a quarter of the current of the `vcm`-side diode `M11`, which carries the current of `M9`, into node `su` (one finger against four at the same length). `M15` copies a quarter of the current of the sense-side diode `M10`, which carries the current of `M8`, into the diode `M16`. `M14` has three fingers against the one of `M16`, so it can sink three quarters of the current of `M8` from `su`. The detector fires once three quarters of the sense-side current fall below a quarter of the `vcm`-side current, that is once `M8` carries less than a third of the current of `M9`, or a quarter of the tail current. The earlier design had `M14` at twice the size of `M16` and fired once the sense side fell below half of the `vcm` side.

In normal operation both halves carry about the same current, so `M14` could sink about three times what `M12` feeds (11.8 against 3.9 uA in run A, from three times the 3.9 uA of `M16`). `su` is then pulled low and `M13A`/`M13B` are off. With the outputs near 0 V, `M8` is off, nothing sinks from `su`, and the pull-downs drag the first-stage outputs down until the second stage lifts the outputs. The threshold is a ratio of two currents of the same tail, so it holds where the tail is starved at low supply and -40 C.

A first version of the path compared the sense current with a fixed sink mirrored from the bias (`M14` with its gate on `ibias`, the topology of commit 47bbd7c, replaced in commit 3efb62a). It failed to start in 3 of 30 mismatch samples at ss, -40 C and 1.62 V. That design and the bench of that run are no longer in the tree.

The `dc` bench starts three copies of the cell in the TIA connection (inputs biased only through 1 MOhm resistors from the opposite outputs): one with every node at 0 V while `vdd` ramps, one with the supply up, the outputs and inputs at 0 V and the first-stage outputs at `vdd` (the stuck state above), and one with the outputs and inputs at `vdd`. Run C gives the figures below. `tests/test_startup.py` runs the same four cases and requires every copy to settle within the 20 mV of the `cm_error` row with the pull-downs in place, and the stuck copy to stay more than 400 mV off without them.

| point | pull-downs | output common-mode error of the copies (up, stuck, high) |
|---|---|---|
| tt, 27 C, 1.8 V | in place | 0.82, 0.82, 0.82 mV |
| tt, 27 C, 1.8 V | removed | 0.82, 899, 0.82 mV |
| ss, -40 C, 1.62 V | in place | 1.06, 1.06, 1.06 mV |
| ss, -40 C, 1.62 V | removed | 409, 809, 538 mV |

Each copy that stays off sits below `vcm`.

The trip point of the detector is a figure of its own (`startup.trip_mv`, see "Rows of the project's own configuration"). `tests/test_startup.py` also starts the three copies at ss, -40 C and 1.62 V with the detector weakened in each of three ways (`M14` at twice its length, `M16` at twice its length, `M16` at half its width), and requires every copy to settle within the 20 mV of the `cm_error` row. Every copy of the design of commit a3adaad starts in all three cases.

## Input common mode in the TIA

A preamplifier with one output mirror would feed one TIA input only. Both inputs then settle near `vcm - I*RF/2`, and the input pair takes its tail node down with them. Run D draws 500 nA from `inp` through 1 MOhm feedback resistors (`tests/cases/single_ended_input.sp`).

| point | input common mode, 500 nA drawn | input tail node | input common mode, 500 nA fed |
|---|---|---|---|
| ss, -40 C, 1.62 V | 0.51 V | 0.67 mV | 1.07 V |
| tt, 27 C, 1.62 V | 0.51 V | 7.4 mV | 1.07 V |

The input common mode should be 0.81 V at 1.62 V. With the tail collapsed, the first stage runs on its residual current. The preamplifier of the readout, which is not built yet, must therefore drive `inp` and `inn` with equal and opposite currents, each 50 times the input current, so the transimpedance stays 100 times RF and the input common mode stays at `vcm`.

## TIA connection

In the readout each output drives the opposite input through the 1 MOhm feedback resistor, and the preamplifier feeds the inputs as a current source. The pole of that resistor with the input capacitance of the pair (Cgg of `M1` is 67 fF at tt, 27 C and 1.8 V in run H, a pole near 2.4 MHz) lies far inside the crossover of the amplifier, so the TIA loop has much less margin than the `ac` bench shows at unity feedback. `tests/cases/tia_loop.sp` holds `fdota` in that connection with 2 pF on each output and no feedback capacitor, measures the differential loop gain by voltage injection in both feedback paths, and steps the input current by 0.5 uA differentially, which gives 0.5 V at the outputs. `tests/test_tia_loop.py` checks the deck against a hand calculation on a behavioural two-pole cell with an input capacitance.

| point | crossing | phase margin | overshoot of the 0.5 V step |
|---|---|---|---|
| tt, 27 C, 1.8 V | 8.0 MHz | 10.5 deg | 72 % |
| ss, 125 C, 1.62 V, high resistors and capacitors | 6.9 MHz | 13.1 deg | 67 % |
| ff, -40 C, 1.98 V, low resistors and capacitors | 9.0 MHz | 8.3 deg | 77 % |

The figures are those of run G. At the same points the earlier design gave margins of 9.0 to 14.1 deg (commit 50fc22e), and the design of commit 900932e 7.8 to 12.0 deg. This is an open case of the design review. The amplifier is not changed for it, because the cure is the feedback capacitor of the `tia` cell, sized with the output capacitance of the preamplifier at the inputs, and the `tia` bench will print the loop margin at every corner.

## Common-mode loop measurement

The `cmfb` bench measures the CM loop through the ports, because a testbench cannot break a net inside the flat extracted netlist. An AC source on `vcm` gives the closed-loop transfer H to the output common mode, and the loop gain is T = H/(1-H). `tests/test_cmfb_probe.py` compares this with a loop-gain probe written into a copy of the schematic at the gate of `M8`, at tt, 27 C and 1.8 V, and requires the two margins to agree within 2 deg. Run E gave 77.84 deg by the ports and 77.67 deg by the probe.

## Schematic runs

Runs A to I were made on the files of commit a3adaad, from the top of the tree. Runs A to D and G to I use `sculpin.spice` in the same way as `tests/test_startup.py`, with the deck, the cell and the corner of the table below.

    python3 -c "from sculpin import spice; print(spice.run(spice.deck(DECK, [CELL], 'sky130', CORNER), 'build/runs/NAME'))"

| run | DECK | CELL | CORNER |
|---|---|---|---|
| A | `tests/cases/op_fdota.sp` | `cells/sky130/fdota.spice` | `spice.Corner()` |
| B | `tests/cases/op_fdota.sp` | `cells/sky130/fdota.spice` | `spice.Corner(P, 1.62, -40)` for P in tt, sf and fs, `spice.Corner("ss", 1.62, -40, "high", "high")`, `spice.Corner("ff", 1.62, -40, "low", "low")` |
| C | `benches/dc.sp` | `cells/sky130/fdota.spice`, then `build/fdota_no_pull_downs.spice` | `spice.Corner()`, `spice.Corner("ss", 1.62, -40, "high", "high")` |
| D | `tests/cases/single_ended_input.sp` | `cells/sky130/fdota.spice` | `spice.Corner("ss", 1.62, -40, "high", "high")`, `spice.Corner("tt", 1.62, 27)` |
| G | `tests/cases/tia_loop.sp` | `cells/sky130/fdota.spice` | `spice.Corner()`, `spice.Corner("ss", 1.62, 125, "high", "high")`, `spice.Corner("ff", 1.98, -40, "low", "low")` |
| H | `build/op_cgg.sp` | `cells/sky130/fdota.spice` | `spice.Corner()` |
| I | `tests/cases/op_fdota.sp` | `cells/sky130/fdota.spice`, then the netlist that `sculpin netlist` writes with the input fingers halved as `tests/faults/half_width_input_pair.patch` halves them | `spice.Corner()` |

The cell without the pull-downs of run C is written by `grep -v '^XM13' cells/sky130/fdota.spice > build/fdota_no_pull_downs.spice`, which drops the same two lines as `tests/test_startup.py`. The deck of run H is `tests/cases/op_fdota.sp` with the lines `let cgg_m1_ff = 1e15*@m.xdut.xm1.msky130_fd_pr__nfet_01v8[cgg]` and `print cgg_m1_ff` added before `.endc`. Run E is `python3 -m pytest -q -s tests/test_cmfb_probe.py`, which prints both margins. The turning voltages of the nulling resistor body are `turning_volts(5.73, 13.0)`, `turning_volts(5.73, 10.5)`, `turning_volts(5.73, 8.0)` and `turning_volts(1.41, 2.0)` of `tests/test_nulling_resistor.py`, evaluated with `tests` on the Python path. The predictions of the load lengths are the lines that the `matching` method of `sculpin.sizing.Search` prints for the start candidate of `Search.run` (`initial` at the middle of the targets' Miller range), called alone on the same commit, so that no design file is written.

Every run loads the corner's model section of the kit's combined library as plain `.include` lines, as `signoff` writes it into its own decks. Run F timed `ngspice -b` on one thread in a folder with the `.spiceinit` of `sculpin.spice`, five times for each deck, with the user CPU time of each child process read from `getrusage`. The machine was shared with other simulations at the time (a load average of about 9 on its 8 cores), so the table gives the fastest of the five, and the spread of the five was up to 1.7 times. A deck of model lines alone ends in one source, one resistor and `.op`, because ngspice stops with "incomplete or empty netlist" on the model lines of the kit without an analysis. The plan's figure of about 8 s for each load of the models was for a `.lib` line, which the sign-off path does not use.

| deck of run F | user CPU time |
|---|---|
| the model lines of tt, as written by `spice.model_lines("sky130", spice.Corner())` | 0.20 s |
| `benches/ac.sp` on the schematic, as written by `spice.deck` | 0.49 s |
| one `.lib` line for tt of `libs.tech/combined/sky130.lib.spice` | 6.9 s |
| one `.lib` line for tt of `libs.tech/ngspice/sky130.lib.spice` | 31 s |

## Margins

Each figure below is the worst of the 45 combinations of the five corners with supplies of 1.62, 1.8 and 1.98 V and temperatures of -40, 27 and 125 C. A mismatch row takes 30 samples at each of the 9 combinations at tt, and each `dc` sample holds three copies of the cell with draws of their own. Every run below is of commit a3adaad, with its design and benches. The run with wire resistance covers the combinations of `make rc` (ss, ff and fs at 125 C and 1.62 and 1.98 V, without mismatch), so it has no figure for the mismatch rows.

| run | command | verdict |
|---|---|---|
| S3 | `signoff sim signoff/ota_sky130.toml ac cmfb dc startup noise --schematic` | every binding row met, `input_noise` missed (stretch) |
| C3 | `signoff run signoff/ota_sky130.toml`, the sign-off of CI | SIGNOFF OPEN, with only the two half-width faults open |
| R3 | `make rc`, that is `signoff sim ... ac cmfb dc startup -D parasitics=rc --corner ss,ff,fs --at temp=125 --at vdd=1.62,1.98 --samples 0` | every row met |

| row | limit | predicted (schematic) | schematic (S3) | capacitance only (C3) | where (C3) | margin (C3) | with wire resistance (R3) |
|---|---|---|---|---|---|---|---|
| dc_gain | at least 60 dB | 68.53 dB | 68.51 dB | 68.51 dB | ff, 125 C, 1.62 V | 8.51 dB | 68.47 dB |
| ugbw | at least 20 MHz | 25.75 MHz | 25.86 MHz | 24.18 MHz | ss, 125 C, 1.62 V | 4.18 MHz | 24.08 MHz |
| phase_margin | at least 60 deg | 69.23 deg | 67.18 deg | 65.69 deg | ff, 125 C, 1.8 V | 5.69 deg | 65.34 deg |
| cmfb_phase_margin | at least 50 deg | 71.87 deg | 70.44 deg | 67.13 deg | ff, 125 C, 1.98 V | 17.13 deg | 66.69 deg |
| cm_error | at most 20 mV | 2.07 mV | 2.63 mV | 2.09 mV | fs, 125 C, 1.62 V | 17.91 mV | 2.20 mV |
| cm_error_mismatch | at most 20 mV | 13.74 mV (4 sigma) | 9.83 mV | 9.07 mV | tt, 125 C, 1.62 V, sample 22 | 10.93 mV | |
| supply_current | at most 400 uA | 212.9 uA | 211.0 uA | 210.9 uA | sf, 125 C, 1.98 V | 189.1 uA | 208.5 uA |
| output_offset (own) | at most 20 mV | 0 | below 1 nV | 9.9 uV | ff, 125 C, 1.98 V | 19.99 mV | 17.5 uV |
| output_offset_mismatch (own) | at most 20 mV | 7.81 mV (4 sigma) | 4.24 mV | 5.50 mV | tt, 125 C, 1.62 V, sample 20 | 14.50 mV | |
| startup_trip (own) | 20 to 400 mV | 45.06 mV | 44.09 mV | 44.85 mV | fs, -40 C, 1.62 V | 24.85 mV | 63.98 mV |
| startup_trip_mismatch (own) | 20 to 400 mV | 33.26 mV (4 sigma) | 40.14 mV | 41.02 mV | tt, -40 C, 1.62 V, sample 21 | 21.02 mV | |
| input_noise (stretch) | at most 30 nV/rtHz | 56.62 nV/rtHz | 56.62 nV/rtHz | 56.64 nV/rtHz | ss | missed by 26.6 nV/rtHz | |

The predicted column is the worst of the sizing code's prediction in `designs/sky130/fdota.toml`, with the mismatch rows at the systematic figure plus 4 standard deviations. The thinnest margins are now those of the phase margin (5.7 deg) and of the UGBW (4.2 MHz), both at 125 C, which the sizing code sized with margins of 7.5 deg and 4 MHz aimed for on the schematic; the extraction takes 1.5 deg and 1.7 MHz of them. The mismatch rows, the thinnest margins of the earlier design (5.29 mV for the CM error and 1.17 mV for the trip point with wire resistance, on commit 4dd3cca), now keep 10.9 mV and 21.0 mV, because the CM diodes and loads are 1 um long and the detector compares a quarter of the current of `M9` with three quarters of that of `M8`.

The layout is clean in DRC (the kit's KLayout deck and Magic's full rules) and matches its schematic in LVS with sizes, with an area of 16106 um2 against 13156 um2 for the earlier design. The capacitance-only extraction holds 688 fF of wiring capacitance and no resistor. At the combinations of R3, wire resistance moves the phase margins by less than 0.5 deg, the UGBW by up to 0.16 MHz, the CM error by 0.11 mV and the trip point of the detector by 1.2 mV, and lowers the supply current by 2.1 uA.

The CM loop margin is set by the pole at `cmc`, the gate of the first-stage loads, which the CM diode `M10` drives. `M10` has twice the fingers of each load and carries twice its current, which keeps that pole above the crossing while the loads are 1 um long for matching.

## Rows of the project's own configuration

`signoff/ota_sky130.toml` adds four rows to the specification. Each holds at every one of the 45 combinations, and the mismatch rows at the 30 samples of each of the 9 combinations at tt, as the binding rows do.

| row | figure | limit | reason |
|---|---|---|---|
| `output_offset`, `output_offset_mismatch` | `dc.vod_mv`, the differential output offset of each `dc` copy | at most 20 mV | In the TIA connection the offset reaches the output at a gain of one and reads as an input current of the offset over 100 RF (1e8 Ohm). 20 mV is the bound that the specification sets on the output common-mode error. It takes 4 % of the 0.5 V differential output at the largest test current of the readout (5 nA, section 3 of "A low noise current readout architecture"), and reads as 200 pA at the input, a static term that the readout must take off. |
| `startup_trip`, `startup_trip_mismatch` | `startup.trip_mv`, the drop of the sense node `cms` below `vcm` at which the detector output `su` crosses a quarter of the supply | 20 to 400 mV | The pull-downs must stay off while the output common mode is within the 20 mV that the `cm_error` row allows, and the detector must fire before the output common mode has fallen half of the way to the stuck state at the lowest supply (810 mV below `vcm` at 1.62 V). |

The `startup` bench holds the inputs at `vss`, as they are in the stuck state that the detector serves, so the first and the second stage are off. It holds both outputs at one voltage and ramps them down from `vcm` by 0.5 V in 200 us, and reads the drop of `cms` below `vcm` at the moment that `su` rises through a quarter of the supply, below the threshold of the pull-downs. A detector that does not fire within 0.5 V voids the run, so the row fails. The figure is read at `cms` rather than at the ports so that no drop in the output wiring enters it. The first version of the bench held the inputs at `vcm`, where the CM loop drives the second stage to about 5 mA against the held outputs, and read the trip where `su` crosses half the supply, where the pull-downs have turned the second stage on again. On the earlier design, with that version of the bench (commits 5567033 to 851d551), the slow ramp read 0.2 mV above a dc sweep of the same drop, the lag of the detector, and the dc sweep fell back to gmin stepping at most points and took about 17 times the CPU time of the ramp. Neither figure was rerun on the present design.

## Planted faults

The sizing code predicts the figure of each fault's row at its worst combination before the fault run (`[prediction.fault.*]` of `designs/sky130/fdota.toml`, the page "Sizing"). The runs are the fault runs of C3.

| fault | patch | row | predicted worst (schematic) | faulted worst, capacitance only (C3) | good design (C3) | caught |
|---|---|---|---|---|---|---|
| `half_width_input_pair` | input fingers 8 to 4 at 4 um | dc_gain | 68.66 dB at ff, 125 C, 1.62 V | 68.66 dB at ff, 125 C, 1.62 V | 68.51 dB | no |
| `half_width_input_pair_ugbw` | the same | ugbw | 24.32 MHz at ss, 125 C, 1.62 V | 22.19 MHz at tt, 125 C, 1.62 V | 24.18 MHz | no |
| `reversed_cmfb_sense` | `cms` and `vcm` swapped at M8/M9 | cm_error | the CM loop gain is at least 11 at DC at every combination, so the swapped loop is regenerative and the output common mode runs to a rail | 796 to 989 mV, every combination fails | 2.09 mV | yes |

Halving the input pair at a fixed tail current doubles its current density, so its gm/ID falls from 22.3 to 21.1 1/V and its gm falls by only 6 % (run I, `tests/cases/op_fdota.sp` at tt, 27 C and 1.8 V on the schematic with and without the patch, commit a3adaad). The gain, which the output resistances set, rises by 0.15 dB, because the halved pair's output conductance falls more than its gm. Both half-width faults therefore pass their rows, as the prediction said and as finding R3 of the design review expects of a design with normal margin. They stay open in `signoff/pending` with these figures, and the design is not thinned to catch them. The prediction of the halved UGBW is the schematic's, and the extraction lowers it by about 1.5 MHz, as it does for the good design.

## Fault draw

The fault draw belongs to the earlier design and was not rerun on the present one. Eight faults were drawn with seed 20261221 (first recorded in commit 0feac65) from a list of widths halved, lengths doubled, devices opened, gate pairs swapped and passives cut, and each was run through every bench at every corner on the schematic of the earlier design (`signoff sim --schematic`). Three were caught by the rows of the specification (`M4` opened, `CCA` at a quarter of its area and `M2` at half its width). The five survivors were run again on copies of that schematic with the benches of commit 4dd3cca, at ss, -40 C and 1.62 V with high resistors and capacitors, and at tt, 27 C and 1.8 V. The table below gives those figures as they entered this note in commit acbbf3a.

| fault | what it does in the earlier design | figure, earlier good design | figure, fault | caught |
|---|---|---|---|---|
| `M2` alone at twice its length | unbalances the input pair | `vod_mv` 0.0 and 0.0 mV | 4.7 and 3.9 mV | no |
| `M7A` alone at twice its length | halves one output sink | `vod_mv` 0.0 and 0.0 mV, `idd_ua` 241 and 246 uA | 0.3 and 0.3 mV, 213 and 218 uA | no |
| `M14` at twice its length | halves the sink of the detector | `trip_mv` 33.1 and 38.4 mV | 12.9 and 14.5 mV | yes, by `startup_trip` |
| `M16` at twice its length | doubles the mirror ratio into the detector sink | `trip_mv` 33.1 and 38.4 mV | 52.2 and 61.4 mV | no |
| `M16` at half its width | the same | `trip_mv` 33.1 and 38.4 mV | 79.8 and 82.2 mV | no |

Each copy changed one line of the schematic that `sculpin netlist` wrote and ran `benches/dc.sp` and `benches/startup.sp` through `sculpin.spice`. On the earlier design, `signoff sim signoff/ota_sky130.toml startup --schematic --samples 0` on the copy with `M14` at twice its length missed `startup_trip` at 35 of the 45 combinations (8.9 to 23.8 mV) and exited 1.

`M2` at twice its length gave an offset of a few mV, which lay inside the random offset of the earlier design (2.7 mV rms over the 810 copies of the mismatch row of its capacitance-only sign-off at commit 851d551). No limit that such a design meets under mismatch can catch it, and it stays in `signoff/pending`. `M7A` at twice its length moved no figure of any row beyond what corners move, and stays too. Both `M16` faults made the detector of the earlier design less sensitive without stopping it. They stay in `signoff/pending` with the figures of the earlier design. The earlier design was not changed to catch any of them. On the present design, `tests/test_startup.py` starts every `dc` copy with each of the three weakened detectors of the table at ss, -40 C and 1.62 V (see "Start-up"), but the trip points of the faults are not known until the draw is run again.
