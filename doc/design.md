# fdota on SKY130

`fdota` is a fully differential two-stage Miller OTA with resistive-sense common-mode feedback. It is the amplifier of the fully differential TIA that follows the inverted-current-mirror preamplifier of "A low noise current readout architecture with 160 dB transimpedance gain and 1.3 MHz bandwidth" (sections 2.1 and 2.5). The sizes below are the committed sizes in `designs/sky130/fdota.toml`, which `python3 -m sculpin size --kit sky130` writes from the gm/ID tables and the targets in `designs/sky130/targets.toml`, and from which `sculpin netlist --kit sky130` writes the schematic. The page "Sizing" describes how the sizing code reaches them. The present sizes were written in commit 2a77ddc by the sizing code whose network holds every charge derivative of the transistors and the body capacitance of the resistors, and whose tables give the threshold of each device at its own total width, with the phase-margin and CM loop margins of the targets lowered by the 2 and 1.5 deg that the earlier network's optimism had cost. Its transistors and nulling resistors are those of commit 7fc5670, the design of the sizing code that first searched the sense network, took the card's temperature coefficients of `res_xhigh_po` and lengthened groups where a row needed it. The Miller capacitors (17.2 to 17.3 um a side) and the sense resistors (75.6 to 75.9 um) moved a little, and the bypass capacitors kept their 7.1 um. Commit e1e4df3 held an intermediate design with Miller and bypass capacitors of 16.9 and 7.5 um, signed off in run C7. The design before that was written in commit a3adaad. The first design of the sizing code, in commit 900932e, replaced an earlier design that had been chosen from short ngspice sweeps of the whole cell and was last changed in commit 2c2a8de. Figures of an earlier design are marked as such, with their commit.

## Circuit

An NMOS input pair with PMOS loads drives a PMOS common-source stage on each side, loaded by an NMOS current sink. Every NMOS current source mirrors the diode `MB0`, which carries the 10 uA that the testbench feeds into `ibias` from `vdd`. Every transistor is drawn in fingers 4 um wide. The Miller capacitor of each side has a nulling resistor in series. Two equal `res_xhigh_po` resistors, each bypassed by a MIM capacitor, average the outputs at the sense node `cms`. The CM error amplifier `M8`/`M9` compares `cms` with `vcm`. Its tail `M5C` has twice the fingers of the input tail `M5`, so it runs at twice the current of the first stage. Its diode load `M10` sets the gate of the first-stage loads, which copy half of its current (two fingers against four). A high output common mode therefore raises the load current, which lifts the first-stage outputs and turns the second stage down.

| device | role | nets (d g s) | W/L (um), fingers | current | gm/ID (1/V) |
|---|---|---|---|---|---|
| MB0 | bias diode | ibias ibias vss | 12/1, 3 | 10.0 uA | 17.5 |
| M5 | input tail | tail ibias vss | 16/1, 4 | 12.6 uA | 17.6 |
| M1, M2 | input pair | d1/d2 inp/inn tail | 16/0.5, 4 | 6.3 uA | 21.5 |
| M3, M4 | first-stage loads | d1/d2 cmc vdd | 8/1, 2 | 6.3 uA | 11.5 |
| M6A, M6B | second stage | outp/outn d1/d2 vdd | 48/0.35, 12 | 82.2 uA | 12.2 |
| M7A, M7B | output sinks | outp/outn ibias vss | 96/1, 24 | 82.2 uA | 17.4 |
| M5C | CM error amplifier tail | ctail ibias vss | 32/1, 8 | 25.1 uA | 17.6 |
| M8 | CM error amplifier, sense side | cmc cms ctail | 32/1, 8 | 12.6 uA | 20.3 |
| M9 | CM error amplifier, `vcm` side | cmr vcm ctail | 32/1, 8 | 12.4 uA | 20.3 |
| M10 | CM error amplifier diode, sense side | cmc cmc vdd | 16/1, 4 | 12.6 uA | 11.5 |
| M11 | CM error amplifier diode, `vcm` side | cmr cmr vdd | 16/1, 4 | 12.4 uA | 11.6 |
| M12 | start-up sense | su cmr vdd | 4/1, 1 | 3.15 uA | 11.6 |
| M15 | start-up mirror | sm cmc vdd | 4/1, 1 | 3.16 uA | 11.5 |
| M16 | start-up diode | sm sm vss | 4/1, 1 | 3.16 uA | 17.7 |
| M14 | start-up sink | su sm vss | 12/1, 3 | 3.15 uA (triode) | |
| M13A, M13B | start-up pull-downs | d1/d2 su vss | 4/1, 1 | off | |

| device | role | size |
|---|---|---|
| RZA, RZB | nulling resistors, `res_xhigh_po_5p73` | W = 5.73 um, L = 12.6 um |
| CCA, CCB | Miller capacitors, `cap_mim_m3_1`, top plate on the resistor side | 16.8 x 16.8 um |
| RSA, RSB | CM sense resistors, `res_xhigh_po_0p35` | W = 0.35 um, L = 77.7 um |
| CSA, CSB | sense bypass capacitors, `cap_mim_m3_1`, top plate on `cms` | 7.5 x 7.5 um |

The sense resistors are eight times the output resistance where that is highest, and the bypass capacitors about half the gate capacitance of `M8`, against four times and three times on the design of commit a3adaad. Each bypass capacitor loads its output differentially, and on that design the two took 5 to 7 deg of the phase margin, so the sizing code now sizes them to the CM loop margin alone (the page "Sizing").

The currents and gm/ID above are those of run A3 (see "Schematic runs" below), the operating point of the schematic at tt, 27 C and 1.8 V in the surroundings of `benches/ac.sp`, on the design of commit 049f27a. The first-stage outputs sit at 0.753 V and the tail node at 0.243 V, against a saturation voltage of 87 mV for `M5`. `M14` runs in triode there, with 21 mV across it against a saturation voltage of 85 mV.

Run B, on the design of commit a3adaad and not repeated on the present one, took the same operating point at 1.62 V and -40 C at all five corners, where the prediction in the design file puts the least saturation margin. The source-gate voltage of the second stage is largest at sf, where it reaches 1.20 V and the first-stage outputs sit at 0.42 V. Both tails come closest to their saturation voltage at fs. There the common source of the CM error amplifier sits at 108 mV against a saturation voltage of 69 mV for `M5C`, and the input tail node at 118 mV against 69 mV for `M5`. `M14` stays in triode at all five corners, with 18 mV across it. The sizing code predicts the least saturation margin of the present design at 7.2 mV, at fs, -40 C and 1.62 V.

The first-stage loads, the CM diodes and the start-up copies `M12` and `M15` are 1 um long. The sizing code lengthens them from the 0.5 um of the targets to the least length of the tables at which the CM error under mismatch holds with the targets' margin (18 mV against the bound of 20 mV), because that error is set mostly by the mismatch of `M10` against the loads that it drives. Its matching step predicts 25.3 mV at 0.5 um, 20.1 mV at 0.75 um and 17.4 mV at 1 um, each at tt, 125 C and 1.62 V (see "Schematic runs").

The nulling resistors are 5.73 um wide and 12.6 um long. The kit's `res_xhigh_po` model has a negative quadratic voltage coefficient, so the resistance of its body turns negative once the voltage across it exceeds about 9.09/(1.304 Efac), where Efac is close to 1/L. That is 84.7 V for the 12.6 um body and 80.4 V for the 11.9 um body of commit 2a77ddc, against 16.3 V for a 2 um body, 56.2 V for the 8 um body of the earlier design, 71.8 V for the 10.5 um body of commit 900932e and 87.1 V for the 13.0 um body of commit a3adaad (`turning_volts` in `tests/test_nulling_resistor.py`, see "Schematic runs"). The test requires the committed body to turn above 40 V and a body 1.41 um wide and 2 um long to turn between 15 and 18 V, and checks the formula against the model at 10 V on the 2 um and 8 um bodies. The 2 um body was used in the designs before commit 2c2a8de. There a Newton iterate of a fast transient reached that voltage in the `dc` bench at steps of 4 ns and more, at some corners, and the simulator then held a false state in which `za` ran hundreds of volts below ground and the outputs sat below ground. With the 8 um body of the earlier design, the `dc` bench of commit 2c2a8de (10 ns steps at the default truncation tolerance) still threw the node past it in 2 of 270 mismatch runs on the extracted netlist. Commit 21a0499 replaced that bench with the present one, which holds a tight truncation tolerance (`trtol=1`). On the present design a trapezoidal step of copy `up` still threw the node past the turning voltage at sf, 27 C and 1.62 V in run C10 (a supply current of 17.4 mA and an output common-mode error of 1351 mV, the one run of C10 that missed a row), and the bench now integrates with the second-order Gear method, under which run C11 met every row. Neither the 2 um design nor the earlier bench is in the tree.

## Start-up

In the TIA the feedback resistors tie each input to the opposite output, so a cell that powers up with its outputs at 0 V also has its inputs at 0 V and its input pair off. If the first-stage outputs then sit high, the second stage is off and the sinks hold the outputs at 0 V. That state is stable without help. The start-up path detects it by comparing the currents of the two halves of the CM error amplifier. `M12` copies a quarter of the current of the `vcm`-side diode `M11`, which carries the current of `M9`, into node `su` (one finger against four at the same length). `M15` copies a quarter of the current of the sense-side diode `M10`, which carries the current of `M8`, into the diode `M16`. `M14` has three fingers against the one of `M16`, so it can sink three quarters of the current of `M8` from `su`. The detector fires once three quarters of the sense-side current fall below a quarter of the `vcm`-side current, that is once `M8` carries less than a third of the current of `M9`, or a quarter of the tail current. The earlier design had `M14` at twice the size of `M16` and fired once the sense side fell below half of the `vcm` side.

In normal operation both halves carry about the same current, so `M14` could sink about three times what `M12` feeds (about 9.5 against 3.15 uA in run A2, from three times the 3.16 uA of `M16`). `su` is then pulled low and `M13A`/`M13B` are off. With the outputs near 0 V, `M8` is off, nothing sinks from `su`, and the pull-downs drag the first-stage outputs down until the second stage lifts the outputs. The threshold is a ratio of two currents of the same tail, so it holds where the tail is starved at low supply and -40 C.

A first version of the path compared the sense current with a fixed sink mirrored from the bias (`M14` with its gate on `ibias`, the topology of commit 47bbd7c, replaced in commit 3efb62a). It failed to start in 3 of 30 mismatch samples at ss, -40 C and 1.62 V. That design and the bench of that run are no longer in the tree.

The `dc` bench starts three copies of the cell in the TIA connection (inputs biased only through the 1 MOhm feedback resistors from the opposite outputs, each with 150 fF across it): one with every node at 0 V while `vdd` ramps, one with the supply up, the outputs and inputs at 0 V and the first-stage outputs at `vdd` (the stuck state above), and one with the outputs and inputs at `vdd`. The capacitor is the feedback capacitor of the `tia` cell of the architecture. Without it the copies ring near 8 MHz with about 10 deg of loop margin (see "TIA connection"), and that ringing, not the settling, set the time step of the bench. With it every copy settles within about 1.5 us, so the bench applies its CM current step at 1.8 us and reads its figures from 2.2 to 2.6 us. Run C2 gives the figures below, on the design of commit 7fc5670. `tests/test_startup.py` runs the same four cases and requires every copy to settle within the 20 mV of the `cm_error` row with the pull-downs in place, and the stuck copy to stay more than 400 mV off without them.

| point | pull-downs | output common-mode error of the copies (up, stuck, high) |
|---|---|---|
| tt, 27 C, 1.8 V | in place | 0.72, 0.72, 0.72 mV |
| tt, 27 C, 1.8 V | removed | 0.72, 899, 702 mV |
| ss, -40 C, 1.62 V | in place | 0.83, 0.83, 0.83 mV |
| ss, -40 C, 1.62 V | removed | 447, 809, 804 mV |

Each copy that stays off sits below `vcm`. On the design of commit a3adaad the copy started high had come up without the pull-downs at tt, 27 C and 1.8 V (0.82 mV); on the present one it stays off there too.

The trip point of the detector is a figure of its own (`startup.trip_mv`, see "Rows of the project's own configuration"). `tests/test_startup.py` weakens the detector in four ways (`M14` at twice its length, `M16` at twice its length, `M16` at half its width, `M12` at half its width) and, at ss, -40 C and 1.62 V, requires every `dc` copy to settle within the 20 mV of the `cm_error` row and the `startup` bench to move the trip point within bounds taken from a hand calculation of the changed detector ratio. `M14` at twice its length halves the sink, so the detector fires once `M8` carries less than two thirds of the current of `M9`, and the other three fire at a sixth. In the weak-inversion limit the pair moves by n UT ln 2 for a doubled or halved ratio, 14 to 18 mV at -40 C, and a square-law pair at an overdrive of 100 mV (gm/ID of 20 1/V) moves by 26 mV up or 42 mV down. The test allows 10 to 40 mV up and 10 to 45 mV down, to leave room for the mirror error of a device moved off the length or width of its partner. The functions of that test, called alone on commit ed791e1 with the design of commit a3adaad, gave the trip points below. Run D3 (section "Fault draw") moved the trip point of the present design at ss, -40 C and 1.62 V from 45.8 to 31.9 mV with `M14` at twice its length.

| detector | trip point at ss, -40 C, 1.62 V | move |
|---|---|---|
| as designed | 45.8 mV | |
| `M14` at twice its length | 31.9 mV | -13.9 mV |
| `M16` at twice its length | 59.6 mV | +13.8 mV |
| `M16` at half its width | 78.3 mV | +32.5 mV |
| `M12` at half its width | 68.5 mV | +22.7 mV |

Every copy of the `dc` bench starts in all four cases.

## Input common mode in the TIA

A preamplifier with one output mirror would feed one TIA input only. Both inputs then settle near `vcm - I*RF/2`, and the input pair takes its tail node down with them. Run D draws 500 nA from `inp` through 1 MOhm feedback resistors (`tests/cases/single_ended_input.sp`).

| point | input common mode, 500 nA drawn | input tail node | input common mode, 500 nA fed |
|---|---|---|---|
| ss, -40 C, 1.62 V | 0.51 V | 0.67 mV | 1.07 V |
| tt, 27 C, 1.62 V | 0.51 V | 7.4 mV | 1.07 V |

The input common mode should be 0.81 V at 1.62 V. With the tail collapsed, the first stage runs on its residual current. The preamplifier of the readout, which is not built yet, must therefore drive `inp` and `inn` with equal and opposite currents, each 50 times the input current, so the transimpedance stays 100 times RF and the input common mode stays at `vcm`.

## TIA connection

In the readout each output drives the opposite input through the 1 MOhm feedback resistor, and the preamplifier feeds the inputs as a current source. The pole of that resistor with the input capacitance of the pair (Cgg of `M1` is 50.7 fF at tt, 27 C and 1.8 V in run H2, a pole near 3.1 MHz) lies far inside the crossover of the amplifier, so the TIA loop has much less margin than the `ac` bench shows at unity feedback. `tests/cases/tia_loop.sp` holds `fdota` in that connection with 2 pF on each output and no feedback capacitor, measures the differential loop gain by voltage injection in both feedback paths, and steps the input current by 0.5 uA differentially, which gives 0.5 V at the outputs. `tests/test_tia_loop.py` checks the deck against a hand calculation on a behavioural two-pole cell with an input capacitance.

| point | crossing | phase margin | overshoot of the 0.5 V step |
|---|---|---|---|
| tt, 27 C, 1.8 V | 9.0 MHz | 13.4 deg | 65 % |
| ss, 125 C, 1.62 V, high resistors and capacitors | 7.7 MHz | 16.8 deg | 58 % |
| ff, -40 C, 1.98 V, low resistors and capacitors | 10.2 MHz | 10.6 deg | 70 % |

The figures are those of run G4 on the design of commit 2a77ddc. At the same points the design of commit e1e4df3 gave 10.0 to 15.9 deg (run G3), that of commit 7fc5670 10.5 to 16.6 deg (run G2), the design of commit a3adaad 8.3 to 13.1 deg, the earlier design 9.0 to 14.1 deg (commit 50fc22e), and the design of commit 900932e 7.8 to 12.0 deg. This is an open case of the design review. The amplifier is not changed for it, because the cure is the feedback capacitor of the `tia` cell, sized with the output capacitance of the preamplifier at the inputs, and the `tia` bench will print the loop margin at every corner.

## Common-mode loop measurement

The `cmfb` bench measures the CM loop through the ports, because a testbench cannot break a net inside the flat extracted netlist. An AC source on `vcm` gives the closed-loop transfer H to the output common mode, and the loop gain is T = H/(1-H). `tests/test_cmfb_probe.py` compares this with a loop-gain probe written into a copy of the schematic at the gate of `M8`, at tt, 27 C and 1.8 V, and requires the two margins to agree within 2 deg. Run E gave 77.84 deg by the ports and 77.67 deg by the probe.

## Operating points of the small-signal benches

The `ac`, `cmfb` and `noise` benches hold the differential DC point with 1e9 H inductors, and the proof reads gm and the supply current from an operating point in the same surroundings. Newton converges there only from within about 0.1 V of the solution. The earlier nodeset put the first-stage outputs at 0.53 of the supply, while they sit a PMOS source-gate voltage of 0.8 to 1.3 V below it, a drop that grows by about 1.8 mV/K as the cell cools. At ss, -40 C and 1.62 V the first-stage outputs sit at 0.45 V against a nodeset of 0.86 V. Newton then failed, source stepping failed at some cold combinations, and ngspice fell back to its transient operating point. That fallback cannot settle the inductor loops and left 39 to 226 mV across the inductors. On the extracted netlist of commit a3adaad it happened in `ac` at fs, -40 C, 1.98 V, in `cmfb` at fs, -40 C, 1.62 and 1.98 V and at ss, -40 C, 1.62 V, and in `noise` at fs, -40 C, 1.62 V and ss, -40 C, 1.62 and 1.98 V.

The nodeset of every inner node is now a linear function of the supply and the temperature, fitted to the committed design and within 60 mV of the solution at the 45 combinations, with the tail nodes 20 mV low because the search tolerates less error above them. ngspice passes `.temp` to the deck only as the option `temp`, so each bench sets its `celsius` parameter from it and reads the circuit again before the operating point. `reltol` is 1e-4, because at the default the tail node settles only to about 0.4 mV, which moved the UGBW by up to 0.5 % with the path of the search. In runs C5 and S4 (`signoff sim signoff/ota_sky130.toml ac cmfb noise --samples 0`, extracted and `--schematic`, commit 3761bf5) no run falls back or steps its sources. Against the earlier decks the worst figures are unchanged (section "Margins"), and at single combinations the UGBW moves by up to 0.55 % (sf, -40 C, 1.98 V) and the margins by up to 0.05 deg, the error of the earlier operating points. The fit was made for the design of commit a3adaad. The present design's inner nodes lie close to those of that design, and no `ac`, `cmfb` or `noise` run of C8 stepped its sources or fell back. A resized design whose nodes lie further off can fall back again, and then `signoff` notes the fallback and the proof refuses the operating point.

`sculpin proof` prints the voltage across each inductor of its operating point (`lfbp_uv`, `lfbn_uv`) and refuses the point when either exceeds 1 uV, or when the log shows the transient fallback. A DC solution holds the inductors to rounding, about 1e-16 V. `tests/test_balance.py` holds cases at 0.99 and 1.01 uV of either sign on either inductor, the imbalance of a fallback, and a missing, garbled or repeated figure, and runs the operating point of the committed schematic at ss, -40 C and 1.62 V.

## Schematic runs

Runs A, B and D to I were made on the files of commit a3adaad, and run C on those of commit ed791e1, from the top of the tree. Runs A to D and G to I use `sculpin.spice` in the same way as `tests/test_startup.py`, with the deck, the cell and the corner of the table below.

    python3 -c "from sculpin import spice; print(spice.run(spice.deck(DECK, [CELL], 'sky130', CORNER), 'build/runs/NAME'))"

| run | DECK | CELL | CORNER |
|---|---|---|---|
| A | `tests/cases/op_fdota.sp` | `cells/sky130/fdota.spice` | `spice.Corner()` |
| B | `tests/cases/op_fdota.sp` | `cells/sky130/fdota.spice` | `spice.Corner(P, 1.62, -40)` for P in tt, sf and fs, `spice.Corner("ss", 1.62, -40, "high", "high")`, `spice.Corner("ff", 1.62, -40, "low", "low")` |
| C | `benches/dc.sp` (commit ed791e1) | `cells/sky130/fdota.spice`, then `build/fdota_no_pull_downs.spice` | `spice.Corner()`, `spice.Corner("ss", 1.62, -40, "high", "high")` |
| D | `tests/cases/single_ended_input.sp` | `cells/sky130/fdota.spice` | `spice.Corner("ss", 1.62, -40, "high", "high")`, `spice.Corner("tt", 1.62, 27)` |
| G | `tests/cases/tia_loop.sp` | `cells/sky130/fdota.spice` | `spice.Corner()`, `spice.Corner("ss", 1.62, 125, "high", "high")`, `spice.Corner("ff", 1.98, -40, "low", "low")` |
| H | `build/op_cgg.sp` | `cells/sky130/fdota.spice` | `spice.Corner()` |
| I | `tests/cases/op_fdota.sp` | `cells/sky130/fdota.spice`, then the netlist that `sculpin netlist` writes with the input fingers halved as `tests/faults/half_width_input_pair.patch` halves them | `spice.Corner()` |

Run A3 repeats A on the files of commit 049f27a and writes to `build/runs/A3`. Runs A2, C2, G2 and H2 repeat A, C, G and H on the files of commit 7fc5670, with the same decks and corners (C2 with the `dc` bench of that commit), and write to `build/runs/NAME`. Runs G3 and G4 repeat G on the files of commits e1e4df3 and 2a77ddc and write to `build/runs/G3_tt` and `G4_tt` and the like. Runs A2, C2 and H2 were not repeated on that design, whose transistors are the same.

The cell without the pull-downs of run C is written by `grep -v '^XM13' cells/sky130/fdota.spice > build/fdota_no_pull_downs.spice`, which drops the same two lines as `tests/test_startup.py`. The deck of run H is `tests/cases/op_fdota.sp` with the lines `let cgg_m1_ff = 1e15*@m.xdut.xm1.msky130_fd_pr__nfet_01v8[cgg]` and `print cgg_m1_ff` added before `.endc`. Run E is `python3 -m pytest -q -s tests/test_cmfb_probe.py`, which prints both margins. The turning voltages of the nulling resistor body are `turning_volts(5.73, 13.0)`, `turning_volts(5.73, 10.5)`, `turning_volts(5.73, 8.0)` and `turning_volts(1.41, 2.0)` of `tests/test_nulling_resistor.py`, evaluated with `tests` on the Python path. The predictions of the load lengths are the lines that the `matching` method of `sculpin.sizing.Search` prints for the start candidate of `Search.run` (`initial` at the middle of the targets' Miller range), called alone on the same commit, so that no design file is written.

Every run loads the corner's model section of the kit's combined library as plain `.include` lines, as `signoff` writes it into its own decks. Run F timed `ngspice -b` on one thread in a folder with the `.spiceinit` of `sculpin.spice`, five times for each deck, with the user CPU time of each child process read from `getrusage`. The machine was shared with other simulations at the time (a load average of about 9 on its 8 cores), so the table gives the fastest of the five, and the spread of the five was up to 1.7 times. A deck of model lines alone ends in one source, one resistor and `.op`, because ngspice stops with "incomplete or empty netlist" on the model lines of the kit without an analysis. The plan's figure of about 8 s for each load of the models was for a `.lib` line, which the sign-off path does not use.

| deck of run F | user CPU time |
|---|---|
| the model lines of tt, as written by `spice.model_lines("sky130", spice.Corner())` | 0.20 s |
| `benches/ac.sp` on the schematic, as written by `spice.deck` | 0.49 s |
| one `.lib` line for tt of `libs.tech/combined/sky130.lib.spice` | 6.9 s |
| one `.lib` line for tt of `libs.tech/ngspice/sky130.lib.spice` | 31 s |

## Margins

Each figure below is the worst of the 45 combinations of the five corners with supplies of 1.62, 1.8 and 1.98 V and temperatures of -40, 27 and 125 C. A mismatch row takes 30 samples at each of the 9 combinations at tt, and each `dc` sample holds three copies of the cell with draws of their own. Every run below is of the files of commit 2a77ddc. The run with wire resistance covers the combinations of `make rc` (ss, ff and fs at 125 C and 1.62 and 1.98 V, without mismatch), so it has no figure for the mismatch rows.

| run | command | verdict |
|---|---|---|
| C11 | `signoff run signoff/ota_sky130.toml` on the files of commit 049f27a with the `dc` bench of commit 79ac4e5, as CI runs it | SIGNOFF OPEN, with only the two half-width faults open |
| T6 | `python3 -m sculpin.tc --kit sky130 --jobs 3` on commit 7b12328 with the `as_printed` entry of the `dc` bench (section "Temperature coefficients of the resistors") | every row met, flat and with the card's coefficients |
| R8 | `make rc` on commit ac2b59e | every row met |

The schematic run of every bench (run S7) was made on the design of commit 2a77ddc and was not repeated on the present design.

| row | limit | predicted (card, flat) | capacitance only (C11) | where (C11) | margin (C11) | card's coefficients, extracted (T6) | with wire resistance (R8) |
|---|---|---|---|---|---|---|---|
| dc_gain | at least 60 dB | 69.16, 69.35 dB | 69.34 dB | ff, 125 C, 1.62 V | 9.34 dB | 69.15 dB | 69.31 dB |
| ugbw | at least 20 MHz | 24.44, 25.49 MHz | 23.77 MHz | ss, 125 C, 1.62 V | 3.77 MHz | 22.81 MHz | 23.66 MHz |
| phase_margin | at least 60 deg | 67.66, 71.26 deg | 69.95 deg | ff, 125 C, 1.98 V | 9.95 deg | 66.59 deg | 69.50 deg |
| cmfb_phase_margin | at least 50 deg | 58.55, 60.64 deg | 54.72 deg | ff, 125 C, 1.98 V | 4.72 deg | 52.87 deg | 54.32 deg |
| cm_error | at most 20 mV | 2.49 mV | 0.93 mV | fs, 125 C, 1.62 V | 19.07 mV | 0.93 mV | 0.96 mV |
| cm_error_mismatch | at most 20 mV | 13.83 mV (4 sigma) | 11.61 mV | tt, -40 C, 1.62 V, sample 16 | 8.39 mV | | |
| supply_current | at most 400 uA | 222.4 uA | 220.2 uA | sf, 125 C, 1.98 V | 179.8 uA | 220.2 uA | 217.3 uA |
| output_offset (own) | at most 20 mV | 0 | 0.73 uV | sf, -40 C, 1.98 V | 20.00 mV | 0.86 uV | 4.4 uV |
| output_offset_mismatch (own) | at most 20 mV | 9.94 mV (4 sigma) | 8.32 mV | tt, 125 C, 1.62 V, sample 5 | 11.68 mV | | |
| startup_trip (own) | 20 to 400 mV | 44.0 mV | 44.80 mV | fs, -40 C, 1.62 V | 24.80 mV | | 63.98 mV |
| startup_trip_mismatch (own) | 20 to 400 mV | 31.99 mV (4 sigma) | 37.73 mV | tt, -40 C, 1.62 V, sample 10 | 17.73 mV | | |
| input_noise (stretch) | at most 30 nV/rtHz | 75.26 nV/rtHz | 75.31 nV/rtHz | ss | missed by 45.3 nV/rtHz | | |

The predicted column is the worst of the sizing code's prediction in `designs/sky130/fdota.toml`, with the resistors' bodies at the card's temperature coefficients and, for the loop rows, flat as ngspice simulates them; the mismatch rows are the systematic figure plus 4 standard deviations. The flat prediction of the loop rows lies within 0.2 % of the schematic (S7), against 1.8 to 3.1 % above it for the network of commit 7fc5670. The T4 column is the worst of the 30 combinations at -40 and 125 C on the extracted netlist with every body scaled to the card, which is what silicon would do. The thinnest margins are those of the CM loop margin (4.21 deg, 2.40 deg with the card's coefficients) and of the UGBW (3.40 MHz, 2.45 MHz), both at 125 C. The extraction takes 5.9 deg of the CM loop margin, because the bypass capacitors are small (about half the gate capacitance of `M8`), so the wiring weighs more against them; the targets aim 7.5 deg beyond the CM loop bound for that reason (the page "Sizing", "Targets"). The design of commit e1e4df3 (Miller and bypass capacitors of 16.9 and 7.5 um) gave 24.24 MHz, 68.62 deg and 54.75 deg after extraction (run C7), and that of commit 7fc5670 (17.2 and 7.1 um) 23.61 MHz, 69.81 deg and 54.01 deg (run C6). The mismatch rows of the extraction drew other samples than C7's with the same seeds, because the extracted netlist changed.

The layout is clean in DRC (the kit's KLayout deck and Magic's full rules) and matches its schematic in LVS with sizes, with an area of 15000 um2 (C11) against 14916 um2 for the design of commit 2a77ddc (C8), 14907 um2 for that of commit 7fc5670 and 16106 um2 for that of commit a3adaad. The capacitance-only extraction of C8 holds 617 fF of wiring capacitance. At the combinations of R7, wire resistance moves the phase margins by less than 0.5 deg, the UGBW by up to 0.1 MHz and the CM error by up to 0.05 mV.

The CM loop margin is set by the pole at `cmc`, the gate of the first-stage loads, which the CM diode `M10` drives, and by the sense network. `M10` has twice the fingers of each load and carries twice its current, which keeps that pole above the crossing while the loads are 1 um long for matching.

## Temperature coefficients of the resistors

ngspice holds the body of `res_xhigh_po` flat over temperature, while the card moves it by 1 + tc1 dT + tc2 dT^2 about 25 C (tc1 = -2.32e-3 to -2.62e-3 /K over the resistor corners, tc2 = 2.7e-6 /K^2), a factor of 0.765 to 0.795 at 125 C and 1.162 to 1.182 at -40 C (the tables reference). The sizing code designs with the card's resistance. Run T4, `make tc` on the files of commit 2a77ddc, ran `ac`, `cmfb` and `dc` at every corner and supply at 125 and -40 C, with every body scaled to the card through its length and again flat, on the schematic and the extracted layout. It took 2 min 3 s of wall time and 5 min 44 s of CPU time with 4 cores, and no figure was missed.

| row | 125 C, extracted, flat | 125 C, extracted, card | -40 C, extracted, flat | -40 C, extracted, card |
|---|---|---|---|---|
| dc_gain | 69.62 dB (ff, 1.62 V) | 69.43 dB (ff, 1.62 V) | 70.01 dB (sf, 1.62 V) | 70.09 dB (sf, 1.62 V) |
| ugbw | 23.40 MHz (ss, 1.62 V) | 22.45 MHz (ss, 1.62 V) | 35.60 MHz (ss, 1.62 V) | 38.79 MHz (fs, 1.62 V) |
| phase_margin | 70.16 deg (ff, 1.98 V) | 66.87 deg (ff, 1.98 V) | 76.11 deg (ff, 1.8 V) | 79.11 deg (ff, 1.62 V) |
| cmfb_phase_margin | 54.21 deg (ff, 1.98 V) | 52.40 deg (ff, 1.98 V) | 56.80 deg (ff, 1.8 V) | 58.38 deg (ff, 1.8 V) |
| cm_error | 1.87 mV (fs, 1.62 V) | 1.87 mV (fs, 1.62 V) | 1.01 mV (fs, 1.62 V) | 1.01 mV (fs, 1.62 V) |
| supply_current | 220.2 uA (sf, 1.98 V) | 220.3 uA (sf, 1.98 V) | 218.9 uA (sf, 1.98 V) | 218.9 uA (sf, 1.98 V) |

On the schematic the card's coefficients move the worst phase margin from 71.33 to 67.85 deg at 125 C, where the nulling resistor is 22 % lower, and raise it from 77.51 to 80.74 deg at -40 C. The sizing code predicted 67.86 deg at 125 C with the card (section "Margins"). On the design of commit a3adaad, which the sizing code had sized with flat resistors, the same run gave 67.18 and 62.97 deg at 125 C on the schematic and 61.72 deg after extraction, and at -40 C moved the nulling zero below the crossing. The gain, CM error, supply current and offset move by less than 0.2 dB, 0.01 mV, 0.01 uA and 0.3 uV. The SG13G2 `rhigh` needs no such run: ngspice applies its tc1 of -2.3e-3 /K and tc2 of 2.1e-6 /K^2, and a swept resistor followed the card to five digits (1.16353 at -40 C, 0.79477 at 125 C).

## Rows of the project's own configuration

`signoff/ota_sky130.toml` adds four rows to the specification. Each holds at every one of the 45 combinations, and the mismatch rows at the 30 samples of each of the 9 combinations at tt, as the binding rows do.

| row | figure | limit | reason |
|---|---|---|---|
| `output_offset`, `output_offset_mismatch` | `dc.vod_mv`, the differential output offset of each `dc` copy | at most 20 mV | In the TIA connection the offset reaches the output at a gain of one and reads as an input current of the offset over 100 RF (1e8 Ohm). 20 mV is the bound that the specification sets on the output common-mode error. It takes 4 % of the 0.5 V differential output at the largest test current of the readout (5 nA, section 3 of "A low noise current readout architecture"), and reads as 200 pA at the input, a static term that the readout must take off. |
| `startup_trip`, `startup_trip_mismatch` | `startup.trip_mv`, the drop of the sense node `cms` below `vcm` at which the detector output `su` crosses a quarter of the supply | 20 to 400 mV | The pull-downs must stay off while the output common mode is within the 20 mV that the `cm_error` row allows, and the detector must fire before the output common mode has fallen half of the way to the stuck state at the lowest supply (810 mV below `vcm` at 1.62 V). |

The `startup` bench holds the inputs at `vss`, as they are in the stuck state that the detector serves, so the first and the second stage are off. It holds both outputs at one voltage and ramps them down from `vcm` by 0.5 V in 200 us, and reads the drop of `cms` below `vcm` at the moment that `su` rises through a quarter of the supply, below the threshold of the pull-downs. A detector that does not fire within 0.5 V voids the run, so the row fails. The ramp stops once `su` has risen through half the supply, because nothing after the trip is read. That cut the Newton iterations of a run to about a sixth and left the trip point the same to the printed digits at all 45 combinations of the extracted netlist (the deck before and after, run on the same netlists of commit ed791e1). The figure is read at `cms` rather than at the ports so that no drop in the output wiring enters it. The first version of the bench held the inputs at `vcm`, where the CM loop drives the second stage to about 5 mA against the held outputs, and read the trip where `su` crosses half the supply, where the pull-downs have turned the second stage on again. On the earlier design, with that version of the bench (commits 5567033 to 851d551), the slow ramp read 0.2 mV above a dc sweep of the same drop, the lag of the detector, and the dc sweep fell back to gmin stepping at most points and took about 17 times the CPU time of the ramp. Neither figure was rerun on the present design.

## Planted faults

The sizing code predicts the figure of each fault's row at its worst combination before the fault run, with the resistors flat as the sign-off simulates them (`[prediction.fault.*]` of `designs/sky130/fdota.toml`, the page "Sizing"). The runs are the fault runs of C8.

| fault | patch | row | predicted worst (schematic) | faulted worst, capacitance only (C8) | good design (C8) | caught |
|---|---|---|---|---|---|---|
| `half_width_input_pair` | input fingers 6 to 3 at 4 um | dc_gain | 69.75 dB at ff, 125 C, 1.62 V | 69.76 dB at ff, 125 C, 1.62 V | 69.62 dB | no |
| `half_width_input_pair_ugbw` | the same | ugbw | 23.53 MHz at ss, 125 C, 1.62 V | 22.05 MHz at ss, 125 C, 1.62 V | 23.40 MHz | no |
| `reversed_cmfb_sense` | `cms` and `vcm` swapped at M8/M9 | cm_error | the CM loop gain is at least 11 at DC at every combination, so the swapped loop is regenerative and the output common mode runs to a rail | 796 to 989 mV, every combination fails | 1.87 mV | yes |

Halving the input pair at a fixed tail current doubles its current density, so its gm/ID and gm fall by only a few per cent, and its output conductance falls with them, so the gain rises by 0.15 dB. On the design of commit a3adaad run I measured the fall of gm at 6 % (`tests/cases/op_fdota.sp` at tt, 27 C and 1.8 V). Both half-width faults therefore pass their rows, as the prediction said and as finding R3 of the design review expects of a design with normal margin. They stay open in `signoff/pending` with these figures, and the design is not thinned to catch them. The prediction of the halved UGBW is the schematic's, and the extraction lowers it by about 1.5 MHz, as it does for the good design. With three fingers a side the layout orders the halved pair ABBAAB, which still matches in LVS.

## Fault draw

Two draws of single-device faults have been made, each from a list of widths halved, lengths doubled, devices opened, gate pairs swapped and passives cut. The first (seed 20261221) was made on the design before the sizing code (commit 2c2a8de). Three of its eight faults were caught there, and five survived (`M2` alone and `M7A` alone at twice their length, `M14` and `M16` at twice their length, and `M16` at half its width). The second (seed 20261222) was made on the sizing code's design with every bench at every combination on the schematic (`signoff sim --schematic`, stretch rows not counted). It caught seven of eight faults (`M7B`, `MB0` and `M6B` opened, `M4` at twice its length, `M14` at half its width by `startup_trip`, the gates of `M1` and `M2` swapped by `phase_margin` and `output_offset`, and `RZA` opened). Its survivor was `M12` at half its width, which failed only the stretch row `input_noise`, as the good design does.

Run D2 drew the four survivors of the first draw that stood in `signoff/pending`, and the survivor of the second, again on the design of commit a3adaad. Run D3 drew the same five on the design of commit 7fc5670, whose transistors and nulling resistors are those of the present design (its Miller capacitors and sense resistors were 17.2 and 75.6 um against 17.3 and 75.9 um, and D3 was not repeated), each changing one line of the schematic that `sculpin netlist` writes, with a width halved at the same finger count. Each fault was run by `signoff sim signoff/ota_sky130.toml ac cmfb dc startup noise --schematic --samples 0` (45 combinations) and `signoff sim signoff/ota_sky130.toml dc startup --schematic --samples 30` (30 samples at each of the 9 combinations at tt), with the faulted netlist given by `-D schematic=`. The mismatch runs use the seeds of the good design, so a faulted sample differs from the good sample of the same seed by the fault alone. No fault misses a binding row or a row of the project's own configuration, every `dc` copy of every fault starts at every combination and sample, and no run was voided. The 15 runs took about 25 min of CPU time with 4 cores.

| fault | what it does | good design (D3) | fault (D3) |
|---|---|---|---|
| `M2` alone at twice its length | unbalances the input pair; the halved W/L and the lower threshold of the longer device give offsets of opposite sign that drift apart with temperature | `vod_mv` below 1 nV at the 45 combinations, at most 4.76 mV (2.09 mV rms) over the 810 mismatch copies | -7.1 to +13.7 mV over the 45 combinations, 9.2 to 13.7 mV at every combination at 125 C, up to 16.2 mV with mismatch |
| `M7A` alone at twice its length | the longer sink has a lower threshold and carries less, so `M6A` is turned down | `idd_ua` 211.0 to 220.5 uA, at least 202.8 uA with mismatch; `pm_deg` at least 71.0 deg | `idd_ua` 186.5 to 199.6 uA; `pm_deg` at least 67.5 deg; offset 0.20 to 0.33 mV |
| `M16` at twice its length | the longer diode has a lower threshold than `M14`, so the mirror into the detector sink gains more | `trip_mv` 43.9 to 67.4 mV, 39.6 to 72.9 mV with mismatch | 58.8 to 80.8 mV, 54.4 to 86.3 mV with mismatch |
| `M16` at half its width | the mirror gains about twice as much, so the detector fires at a sixth of the current of `M9` | as above | 72.7 to 110.6 mV, 69.8 to 115.1 mV with mismatch |
| `M12` at half its width | the sense copy carries less of the current of `M11`, so the detector fires later | as above | 65.4 to 98.0 mV, 60.6 to 104.5 mV with mismatch; supply current 1.1 to 1.3 uA lower |

The moves that D3 measures lie close to those that D2 measured on the design of commit a3adaad (the trip-point moves within 2 mV, the fall of the supply current 20 to 25 uA against 18 to 21 uA), so the reasons below hold for both. Each of the three detector faults still fires within 116 mV of `vcm`, far inside the 400 mV whose reason is the stuck state, and leaves normal operation unchanged. An upper bound on the trip point between the 78.5 mV that the sizing code predicts for the good design at four standard deviations and 98 mV would catch the two width faults, but the start-up gives no reason for such a bound, so none is set. The longer `M16` lies about four standard deviations of the good design's spread (3.6 mV) above it, so no bound separates it with margin on both sides.

`M2` at twice its length is the one fault that a printed figure separates well: a bound on `vod_mv` between the good design's 6.0 mV after extraction (C6, on the design of commit 7fc5670; 6.15 mV in C8) and the fault's 9.2 mV would catch it at every combination at 125 C. The reason of `output_offset` is the static error that the offset adds to the readout, which gives 20 mV, and a bound of 9 mV would lie close to the 8.7 mV that the sizing code predicts for the random offset at four standard deviations. The row keeps its 20 mV. `M7A` at twice its length is caught only by a lower bound on the supply current, which the specification does not have and which would also have to cover the tolerance of the external 10 uA reference, or by a bound on the phase margin within the 3.4 deg that it costs. All five stay in `signoff/pending` as `sculpin:draw:sky130:FAULT` with these figures, and the design was not changed to catch any of them.

`M14` at twice its length, which the first draw caught on the earlier design, was run in D3 with the `startup` bench alone at the 45 combinations: it moves the trip point by -13.6 to -15.8 mV, to 29.2 to 53.2 mV, inside the 20 to 400 mV of `startup_trip` by 9.2 mV at sf, -40 C and 1.62 V, so the present design does not catch it either. Its mismatch runs and its other benches were not run. In D3 the first operating point of 19 of the 45 nominal `startup` runs, of the good design as of the faults, printed singular-matrix warnings while stepping its sources, and three `dc` runs of `M12` at half its width (sample 1, tt, 125 C) printed them during dynamic gmin stepping; every one of those runs went on and printed figures within 0.3 mV of the good sample.
