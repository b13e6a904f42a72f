# fdota on SKY130

`fdota` is a fully differential two-stage Miller OTA with resistive-sense common-mode feedback. It is the amplifier of the fully differential TIA that follows the inverted-current-mirror preamplifier of "A low noise current readout architecture with 160 dB transimpedance gain and 1.3 MHz bandwidth" (sections 2.1 and 2.5). The sizes below are the committed sizing results in `designs/sky130/fdota.toml`, from which `sculpin netlist --kit sky130` writes the schematic. They were chosen from short ngspice sweeps of the whole cell over the locked corners, because the sizing code is not built yet.

## Circuit

An NMOS input pair with PMOS loads drives a PMOS common-source stage on each side, loaded by an NMOS current sink. Every NMOS current source mirrors the diode `MB0`, which carries the 10 uA that the testbench feeds into `ibias` from `vdd`. The Miller capacitor of each side has a nulling resistor in series. Two equal `res_xhigh_po` resistors, each bypassed by a MIM capacitor, average the outputs at the sense node `cms`. The CM error amplifier `M8`/`M9` compares `cms` with `vcm`. Its diode load `M10` sets the gate of the first-stage loads, so a high output common mode raises the load current, which lifts the first-stage outputs and turns the second stage down.

| device | role | nets (d g s) | W/L (um), fingers | current | gm/ID (1/V) |
|---|---|---|---|---|---|
| MB0 | bias diode | ibias ibias vss | 8/1, 2 | 10.0 uA | 15.9 |
| M5 | input tail | tail ibias vss | 20/1, 5 | 23.5 uA | 15.9 |
| M1, M2 | input pair | d1/d2 inp/inn tail | 24/0.5, 6 | 11.7 uA | 21.1 |
| M3, M4 | first-stage loads | d1/d2 cmc vdd | 10/0.5, 2 | 11.7 uA | 12.5 |
| M6A, M6B | second stage | outp/outn d1/d2 vdd | 80/0.35, 16 | 92.2 uA | 13.5 |
| M7A, M7B | output sinks | outp/outn ibias vss | 72/1, 18 | 92.0 uA | 15.8 |
| M5C | CM error amplifier tail | ctail ibias vss | 20/1, 5 | 23.3 uA | 15.9 |
| M8 | CM error amplifier, sense side | cmc cms ctail | 16/1, 4 | 11.8 uA | 18.2 |
| M9 | CM error amplifier, `vcm` side | cmr vcm ctail | 16/1, 4 | 11.5 uA | 18.2 |
| M10 | CM error amplifier diode, sense side | cmc cmc vdd | 10/0.5, 2 | 11.8 uA | 12.5 |
| M11 | CM error amplifier diode, `vcm` side | cmr cmr vdd | 10/0.5, 2 | 11.5 uA | 12.6 |
| M12 | start-up sense | su cmr vdd | 2.5/0.5, 1 | 3.6 uA | 11.6 |
| M15 | start-up mirror | sm cmc vdd | 2.5/0.5, 1 | 3.5 uA | 11.7 |
| M16 | start-up diode | sm sm vss | 2/1, 1 | 3.5 uA | 14.1 |
| M14 | start-up sink | su sm vss | 4/1, 2 | 3.6 uA (triode) | |
| M13A, M13B | start-up pull-downs | d1/d2 su vss | 1/0.5, 1 | off (0.36 pA) | |

| device | role | size |
|---|---|---|
| RZA, RZB | nulling resistors, `res_xhigh_po_5p73` | L = 8 um |
| CCA, CCB | Miller capacitors, `cap_mim_m3_1`, top plate on the resistor side | 20 x 20 um |
| RSA, RSB | CM sense resistors, `res_xhigh_po_0p35` | L = 68 um |
| CSA, CSB | sense bypass capacitors, `cap_mim_m3_1`, top plate on `cms` | 7 x 7 um |

The currents and gm/ID above are those of run A (see "Schematic runs" below), the operating point of the schematic at tt, 27 C and 1.8 V in the surroundings of `benches/ac.sp`. M14 runs in triode there, with 49 mV across it against a saturation voltage of 119 mV.

The supply headroom is tightest at 1.62 V and -40 C (run B, all five corners). The source-gate voltage of the second stage is largest at sf, where it reaches 1.20 V and the first-stage outputs sit at 0.43 V. The CM error amplifier pair is wide and 1 um long to keep its common source above the saturation voltage of its tail `M5C`, and the two come closest at fs (88 mV against 80 mV). The first-stage loads and the CM diodes are 0.5 um long, which lowers their gate-source voltage and keeps the pole at `cmc` high.

The nulling resistors are wide and 8 um long rather than 1.41 um wide and 2 um long, for the same resistance. The kit's `res_xhigh_po` model has a negative quadratic voltage coefficient, so the resistance of its body turns negative once the voltage across it exceeds about 9.1/(1.304 Efac), where Efac is close to 1/L. That is 16.3 V for a 2 um body and 56.2 V for the 8 um body (`turning_volts` in `tests/test_nulling_resistor.py`, which holds the first between 15 and 18 V and the second above 40 V, and checks the formula against the model at 10 V). The 2 um body was used in the designs before commit 2c2a8de. There a Newton iterate of a fast transient reached that voltage in the `dc` bench at steps of 4 ns and more, at some corners, and the simulator then held a false state in which `za` ran hundreds of volts below ground and the outputs sat below ground. With the 8 um body, the `dc` bench of commit 2c2a8de (10 ns steps at the default truncation tolerance) still threw the node past it in 2 of 270 mismatch runs on the extracted netlist. Commit 21a0499 replaced that bench with the present one, which holds a tight truncation tolerance (`trtol=1`). Neither the 2 um design nor the earlier bench is in the tree.

## Start-up

In the TIA the feedback resistors tie each input to the opposite output, so a cell that powers up with its outputs at 0 V also has its inputs at 0 V and its input pair off. If the first-stage outputs then sit high, the second stage is off and the sinks hold the outputs at 0 V. That state is stable without help. The start-up path detects it by comparing the currents of the two halves of the CM error amplifier. `M12` copies a quarter of the current of `M9` (the `vcm` side) into node `su`. `M15` copies a quarter of the current of `M8` (the sense side) into the diode `M16`, and `M14`, twice the size of `M16`, can sink half the current of `M8` from `su`. In normal operation both halves carry about the same current, so `su` is pulled low and `M13A`/`M13B` are off. With the outputs near 0 V, `M8` is off, nothing sinks from `su`, and the pull-downs drag the first-stage outputs down until the second stage lifts the outputs. The threshold is a ratio of two currents of the same tail, so it holds where the tail is starved at low supply and -40 C.

A first version of the path compared the sense current with a fixed sink mirrored from the bias (`M14` with its gate on `ibias`, the topology of commit 47bbd7c, replaced in commit 3efb62a). It failed to start in 3 of 30 mismatch samples at ss, -40 C and 1.62 V. That design and the bench of that run are no longer in the tree.

The `dc` bench starts three copies of the cell in the TIA connection (inputs biased only through 1 MOhm resistors from the opposite outputs): one with every node at 0 V while `vdd` ramps, one with the supply up, the outputs and inputs at 0 V and the first-stage outputs at `vdd` (the stuck state above), and one with the outputs and inputs at `vdd`. Run C gives the figures below. `tests/test_startup.py` runs the same four cases and requires every copy to settle within the 20 mV of the `cm_error` row with the pull-downs in place, and the stuck copy to stay more than 400 mV off without them.

| point | pull-downs | output common-mode error of the copies (up, stuck, high) |
|---|---|---|
| tt, 27 C, 1.8 V | in place | 1.3, 1.3, 1.3 mV |
| tt, 27 C, 1.8 V | removed | 1.3, 899, 1.3 mV |
| ss, -40 C, 1.62 V | in place | 2.5, 2.5, 2.5 mV |
| ss, -40 C, 1.62 V | removed | 443, 809, 578 mV |

Each copy that stays off sits below `vcm`.

The trip point of the detector is a figure of its own (`startup.trip_mv`, see "Rows of the project's own configuration"). `tests/test_startup.py` also starts the three copies at ss, -40 C and 1.62 V with the detector weakened in each of three ways (`M14` at twice its length, `M16` at twice its length, `M16` at half its width), and requires every copy to settle within the 20 mV of the `cm_error` row.

## Input common mode in the TIA

A preamplifier with one output mirror would feed one TIA input only. Both inputs then settle near `vcm - I*RF/2`, and the input pair takes its tail node down with them. Run D draws 500 nA from `inp` through 1 MOhm feedback resistors (`tests/cases/single_ended_input.sp`).

| point | input common mode, 500 nA drawn | input tail node | input common mode, 500 nA fed |
|---|---|---|---|
| ss, -40 C, 1.62 V | 0.52 V | 0.52 mV | 1.07 V |
| tt, 27 C, 1.62 V | 0.52 V | 5.8 mV | 1.07 V |

The input common mode should be 0.81 V at 1.62 V. With the tail collapsed, the first stage runs on its residual current. The preamplifier of the readout, which is not built yet, must therefore drive `inp` and `inn` with equal and opposite currents, each 50 times the input current, so the transimpedance stays 100 times RF and the input common mode stays at `vcm`.

## TIA connection

In the readout each output drives the opposite input through the 1 MOhm feedback resistor, and the preamplifier feeds the inputs as a current source. The pole of that resistor with the input capacitance of the pair (Cgg of `M1` is 53 fF at tt, 27 C and 1.8 V, a pole near 3 MHz) lies far inside the crossover of the amplifier, so the TIA loop has much less margin than the `ac` bench shows at unity feedback. `tests/cases/tia_loop.sp` holds `fdota` in that connection with 2 pF on each output and no feedback capacitor, measures the differential loop gain by voltage injection in both feedback paths, and steps the input current by 0.5 uA differentially, which gives 0.5 V at the outputs. `tests/test_tia_loop.py` checks the deck against a hand calculation on a behavioural two-pole cell with an input capacitance.

| point | crossing | phase margin | overshoot of the 0.5 V step |
|---|---|---|---|
| tt, 27 C, 1.8 V | 10.2 MHz | 11.3 deg | 71 % |
| ss, 125 C, 1.62 V, high resistors and capacitors | 8.7 MHz | 14.1 deg | 65 % |
| ff, -40 C, 1.98 V, low resistors and capacitors | 11.4 MHz | 9.0 deg | 76 % |

The figures come from the deck on the schematic of commit 50fc22e, run through `sculpin.spice` as in "Schematic runs" below with `spice.Corner()`, `spice.Corner("ss", 1.62, 125, "high", "high")` and `spice.Corner("ff", 1.98, -40, "low", "low")`. This is an open case of the design review. The amplifier is not changed for it, because the cure is the feedback capacitor of the `tia` cell, sized with the output capacitance of the preamplifier at the inputs, and the `tia` bench will print the loop margin at every corner.

## Common-mode loop measurement

The `cmfb` bench measures the CM loop through the ports, because a testbench cannot break a net inside the flat extracted netlist. An AC source on `vcm` gives the closed-loop transfer H to the output common mode, and the loop gain is T = H/(1-H). `tests/test_cmfb_probe.py` compares this with a loop-gain probe written into a copy of the schematic at the gate of `M8`, at tt, 27 C and 1.8 V, and requires the two margins to agree within 2 deg. Run E gave 74.86 deg by the ports and 74.40 deg by the probe.

## Schematic runs

Runs A to F were made on the design files of commit 50fc22e, from the top of the tree. Runs A to D use `sculpin.spice` in the same way as `tests/test_startup.py`, with the deck, the cell and the corner of the table below.

    python3 -c "from sculpin import spice; print(spice.run(spice.deck(DECK, [CELL], 'sky130', CORNER), 'build/runs/NAME'))"

| run | DECK | CELL | CORNER |
|---|---|---|---|
| A | `tests/cases/op_fdota.sp` | `cells/sky130/fdota.spice` | `spice.Corner()` |
| B | `tests/cases/op_fdota.sp` | `cells/sky130/fdota.spice` | `spice.Corner(P, 1.62, -40)` for P in tt, sf and fs, `spice.Corner("ss", 1.62, -40, "high", "high")`, `spice.Corner("ff", 1.62, -40, "low", "low")` |
| C | `benches/dc.sp` | `cells/sky130/fdota.spice`, then `build/fdota_no_pull_downs.spice` | `spice.Corner()`, `spice.Corner("ss", 1.62, -40, "high", "high")` |
| D | `tests/cases/single_ended_input.sp` | `cells/sky130/fdota.spice` | `spice.Corner("ss", 1.62, -40, "high", "high")`, `spice.Corner("tt", 1.62, 27)` |

The cell without the pull-downs of run C is written by `grep -v '^XM13' cells/sky130/fdota.spice > build/fdota_no_pull_downs.spice`, which drops the same two lines as `tests/test_startup.py`. Run E is `python3 -m pytest -q -s tests/test_cmfb_probe.py`, which prints both margins.

Every run loads the corner's model section of the kit's combined library as plain `.include` lines, as `signoff` writes it into its own decks. Run F timed `ngspice -b` on one thread in a folder with the `.spiceinit` of `sculpin.spice`, five times for each deck. The machine was shared with other simulations at the time, so the table gives the fastest of the five as user CPU time. The plan's figure of about 8 s for each load of the models was for a `.lib` line, which the sign-off path does not use.

| deck of run F | user CPU time |
|---|---|
| the model lines of tt alone, as written by `spice.model_lines("sky130", spice.Corner())` | 0.29 s |
| `benches/ac.sp` on the schematic, as written by `spice.deck` | 0.43 s |
| one `.lib` line for tt of `libs.tech/combined/sky130.lib.spice` | 6.8 s |
| one `.lib` line for tt of `libs.tech/ngspice/sky130.lib.spice` | 32 s |

## Margins

Each figure below is the worst of the 45 combinations of the five corners with supplies of 1.62, 1.8 and 1.98 V and temperatures of -40, 27 and 125 C. A mismatch row takes 30 samples at each of the 9 combinations at tt, and each `dc` sample holds three copies of the cell with draws of their own. The design is the same in every run below. The `dc` bench did not change between commits 851d551 and 4dd3cca, while `ac` and `cmfb` gained a nodeset on the sense node and `startup` was changed to hold the inputs at `vss` (see "Rows of the project's own configuration"). The figures of `ac`, `cmfb` and `startup` therefore come from the runs on 4dd3cca.

| run | commit | command | verdict |
|---|---|---|---|
| S1 | 851d551 | `signoff sim signoff/ota_sky130.toml ac cmfb dc startup --schematic` | every row met |
| S2 | 4dd3cca | `signoff sim signoff/ota_sky130.toml startup --schematic` | every row met |
| C1 | 851d551 | `signoff run signoff/ota_sky130.toml`, the sign-off of CI | SIGNOFF OPEN, with only the two half-width faults open |
| C2 | 4dd3cca | `signoff sim signoff/ota_sky130.toml ac cmfb startup` | every row met |
| R1 | 851d551 | `signoff run signoff/ota_sky130.toml -D parasitics=rc` | SIGNOFF FAIL on `cmfb_phase_margin` and `startup_trip_mismatch`, see below |
| R2 | 4dd3cca | `signoff sim signoff/ota_sky130.toml ac cmfb startup -D parasitics=rc` | every row met |

| row | limit | schematic | capacitance only | with wire resistance | where (with wire resistance) | margin with wire resistance |
|---|---|---|---|---|---|---|
| dc_gain | at least 60 dB | 67.21 dB (S1) | 67.21 dB (C2) | 67.19 dB (R2) | ff, 125 C, 1.62 V | 7.19 dB |
| ugbw | at least 20 MHz | 33.23 MHz (S1) | 31.14 MHz (C2) | 31.12 MHz (R2) | ss, 125 C, 1.62 V | 11.12 MHz |
| phase_margin | at least 60 deg | 69.08 deg (S1) | 68.19 deg (C2) | 67.93 deg (R2) | ff, 125 C, 1.98 V | 7.93 deg |
| cmfb_phase_margin | at least 50 deg | 67.69 deg (S1) | 60.71 deg (C2) | 60.42 deg (R2) | ff, 125 C, 1.98 V | 10.42 deg |
| cm_error | at most 20 mV | 3.97 mV (S1) | 3.98 mV (C1) | 4.86 mV (R1) | fs, 125 C, 1.62 V | 15.14 mV |
| cm_error_mismatch | at most 20 mV | 13.77 mV (S1) | 13.75 mV (C1) | 14.71 mV (R1) | tt, 125 C, 1.62 V, sample 13 | 5.29 mV |
| supply_current | at most 400 uA | 251.7 uA (S1) | 250.2 uA (C1) | 247.8 uA (R1) | ff, 125 C, 1.98 V | 152.2 uA |
| output_offset (own) | at most 20 mV | below 1 nV (S1) | 0.3 uV (C1) | 0.33 mV (R1) | ff, 125 C, 1.98 V | 19.67 mV |
| output_offset_mismatch (own) | at most 20 mV | 5.76 mV (S1) | 7.26 mV (C1) | 6.91 mV (R1) | tt, -40 C, 1.62 V, sample 7 | 13.09 mV |
| startup_trip (own) | 20 to 400 mV | 30.14 mV (S2) | 31.86 mV (C2) | 30.28 mV (R2) | fs, -40 C, 1.62 V | 10.28 mV |
| startup_trip_mismatch (own) | 20 to 400 mV | 21.79 mV (S2) | 22.68 mV (C2) | 21.17 mV (R2) | tt, -40 C, 1.62 V, sample 19 | 1.17 mV |

The layout is clean in DRC (the kit's KLayout deck and Magic's full rules) and matches its schematic in LVS with sizes, with an area of 13156 um2. The capacitance-only extraction holds 569 fF of wiring capacitance and no resistor. The extraction with wire resistance holds about 9800 resistors, most of them in meshes of the `vss` and `vdd` taps. Wire resistance gives the cell a systematic output offset of 0.33 mV, which the capacitance-only netlist does not show. It moves the CM error by up to 1 mV, the phase margins by less than 0.3 deg and the trip point of the detector by up to 1.6 mV, toward its bound.

R1 failed two items, and both were benches at fault rather than the design. At tt, -40 C and 1.62 V the operating point of `cmfb` stopped in a false state with the sense node at -411 V, where the kit's `res_xhigh_po` model turns negative, so the loop gain read -66 dB at every frequency and no crossing was found. `ac` and `cmfb` now point the search at the balanced sense node as well. The `startup` bench of 851d551 held the inputs at `vcm`, so the CM loop drove the second stage to about 5 mA against the held outputs. The drop of that current in the wiring moved the trip point read at the sense node by about 8 mV (43.0 against 51.4 mV at ss, 125 C and 1.62 V), and under mismatch it fell to 16.7 mV at the worst sample. Runs C2 and R2 use the present benches.

The thinnest margins are those of the mismatch rows. The CM error under mismatch is set by the offset of the error amplifier, whose 0.5 um diodes match less well than longer ones would. The trip point of the detector under mismatch lies within 1 to 3 mV of its 20 mV bound, because a quarter of the current of `M9` is compared with half the current of `M8` in small mirrors (2.5/0.5 and 2/1 um). A wider detector ratio, for example three fingers in `M14`, would move the trip point away from the bound. That change is left to the sizing code, and the row holds as it stands. Over the 810 copies of the mismatch row of C1 the differential output offset is 2.7 mV rms.

The margin of the CM loop is set by the pole at `cmc`, the gate of the first-stage loads, which the diode `M10` drives. The loads and `M10` carry the same current (a mirror ratio of 1) and are 0.5 um long, which put that pole high. The design before commit 5698701 had 1 um loads, and its CM margin after extraction was 53.5 deg. That design is no longer in the tree.

## Rows of the project's own configuration

`signoff/ota_sky130.toml` adds four rows to the specification. Each holds at every one of the 45 combinations, and the mismatch rows at the 30 samples of each of the 9 combinations at tt, as the binding rows do.

| row | figure | limit | reason |
|---|---|---|---|
| `output_offset`, `output_offset_mismatch` | `dc.vod_mv`, the differential output offset of each `dc` copy | at most 20 mV | In the TIA connection the offset reaches the output at a gain of one and reads as an input current of the offset over 100 RF (1e8 Ohm). 20 mV is the bound that the specification sets on the output common-mode error. It takes 4 % of the 0.5 V differential output at the largest test current of the readout (5 nA, section 3 of "A low noise current readout architecture"), and reads as 200 pA at the input, a static term that the readout must take off. |
| `startup_trip`, `startup_trip_mismatch` | `startup.trip_mv`, the drop of the sense node `cms` below `vcm` at which the detector output `su` crosses a quarter of the supply | 20 to 400 mV | The pull-downs must stay off while the output common mode is within the 20 mV that the `cm_error` row allows, and the detector must fire before the output common mode has fallen half of the way to the stuck state at the lowest supply (810 mV below `vcm` at 1.62 V). |

The `startup` bench holds the inputs at `vss`, as they are in the stuck state that the detector serves, so the first and the second stage are off. It holds both outputs at one voltage and ramps them down from `vcm` by 0.5 V in 200 us, and reads the drop of `cms` below `vcm` at the moment that `su` rises through a quarter of the supply, below the threshold of the pull-downs. A detector that does not fire within 0.5 V voids the run, so the row fails. The figure is read at `cms` rather than at the ports so that no drop in the output wiring enters it. The first version of the bench held the inputs at `vcm`, where the CM loop drives the second stage to about 5 mA against the held outputs, and read the trip where `su` crosses half the supply, where the pull-downs have turned the second stage on again. With that version the slow ramp read 0.2 mV above a dc sweep of the same drop, the lag of the detector, and the dc sweep fell back to gmin stepping at most points and took about 17 times the CPU time of the ramp.

## Planted faults

| fault | patch | row | faulted worst, capacitance only | faulted worst, with wire resistance | good design, with wire resistance | caught |
|---|---|---|---|---|---|---|
| `half_width_input_pair` | input fingers 6 to 3 at 4 um | dc_gain | 67.04 dB | 67.01 dB | 67.19 dB | no |
| `half_width_input_pair_ugbw` | the same | ugbw | 28.24 MHz | 28.19 MHz | 31.12 MHz | no |
| `reversed_cmfb_sense` | `cms` and `vcm` swapped at M8/M9 | cm_error | 989 mV, every combination fails | 989 mV, every combination fails | 4.86 mV | yes |

Halving the input pair at a fixed tail current doubles its current density, so its gm/ID falls from 21.1 to 19.3 1/V and its gm falls by only 9.3 % (an operating point of the schematic with the patch, at tt, 27 C and 1.8 V, through `tests/cases/op_fdota.sp`). The gain, which the output resistances set, falls by 0.2 dB. Both half-width faults therefore pass their rows, as finding R3 of the design review expects of a design with normal margin. They stay open in `signoff/pending` with these figures, and the design is not thinned to catch them. The figures are those of the fault runs of C1 and R1 above, and the good design's of R1 and R2.

## Fault draw

Eight faults were drawn with seed 20261221 from a list of widths halved, lengths doubled, devices opened, gate pairs swapped and passives cut, and each was run through every bench at every corner on the schematic (`signoff sim --schematic`). Three were caught by the rows of the specification (`M4` opened, `CCA` at a quarter of its area and `M2` at half its width). The five survivors were run again on copies of the schematic with the new figures, at ss, -40 C and 1.62 V with high resistors and capacitors, and at tt, 27 C and 1.8 V.

| fault | what it does | figure, good design | figure, fault | caught |
|---|---|---|---|---|
| `M2` alone at twice its length | unbalances the input pair | `vod_mv` 0.0 and 0.0 mV | 4.7 and 3.9 mV | no |
| `M7A` alone at twice its length | halves one output sink | `vod_mv` 0.0 and 0.0 mV, `idd_ua` 241 and 246 uA | 0.3 and 0.3 mV, 213 and 218 uA | no |
| `M14` at twice its length | halves the sink of the detector | `trip_mv` 33.1 and 38.4 mV | 12.9 and 14.5 mV | yes, by `startup_trip` |
| `M16` at twice its length | doubles the mirror ratio into the detector sink | `trip_mv` 33.1 and 38.4 mV | 52.2 and 61.4 mV | no |
| `M16` at half its width | the same | `trip_mv` 33.1 and 38.4 mV | 79.8 and 82.2 mV | no |

Each copy changes one line of the schematic that `sculpin netlist` writes and runs `benches/dc.sp` and `benches/startup.sp` through `sculpin.spice`. `signoff sim signoff/ota_sky130.toml startup --schematic --samples 0` on the copy with `M14` at twice its length misses `startup_trip` at 35 of the 45 combinations (8.9 to 23.8 mV) and exits 1.

`M2` at twice its length gives an offset of a few mV, which lies inside the random offset of the good design (2.7 mV rms over the 810 copies of the mismatch row after extraction, see "Margins"). No limit that the good design meets under mismatch can catch it, and it stays in `signoff/pending`. `M7A` at twice its length moves no figure of any row beyond what corners move, and stays too. Both `M16` faults make the detector less sensitive without stopping it, and `tests/test_startup.py` shows that every `dc` copy still starts with each of the three weakened detectors at ss, -40 C and 1.62 V. They stay in `signoff/pending` with their figures. The design was not changed to catch any of them.
