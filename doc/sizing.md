# Sizing

`sculpin size --kit KIT` designs `fdota` from the gm/ID tables of the kit (see the tables reference) and the designer's choices in `designs/KIT/targets.toml`. It writes `build/sizing/KIT/fdota.toml`, which holds the sizes in the format that the netlist and layout steps read, followed by every predicted figure at each combination of corner, supply and temperature that the limits file signs off, the worst of each row with where it falls, the noise step and the predicted figures of the planted faults. The committed `designs/KIT/fdota.toml` is a copy of that file, and signoff's `[[rebuilt]]` entry compares the two, so a committed size that the code would not choose fails the sign-off. `make sizing` runs the command for every kit with a targets file, and the sign-off target depends on it.

The limits and corners are read from `signoff/ota_KIT.limits.toml` and the project's own rows from `signoff/ota_KIT.toml`, never from the targets file. Each row is judged at the 45 combinations (five corners at 1.62, 1.8 and 1.98 V and -40, 27 and 125 C on SKY130), and the mismatch rows at the 9 combinations of the typical corner, where the sign-off samples them.

## Targets

| key | committed SKY130 value | meaning |
|---|---|---|
| `load_pf` | 2.0 | load on each output in the benches |
| `ibias_ua` | 10.0 | bias current fed into `ibias` |
| `vcm` | `vdd/2` | output and input common mode of the benches |
| `finger_um` | 4.0 | width of every finger, the width that the tables were swept at (inside one SKY130 bin) |
| `margins.ROW` | 3 dB, 4 MHz, 7.5 deg, 5 deg, 5 mV, 2 mV, 50 uA, ... | margin aimed for beyond each bound at its worst combination |
| `margins.sigmas` | 4 | a mismatch row is met when the systematic figure plus 4 standard deviations is |
| `groups.G` | `l` and `gm_id` | length and gm/ID of each group (bias mirrors, input pair, loads, second stage, CM pair, start-up) |
| `ratios.cm` | 2 | CM diodes and CM tail at this multiple of the first-stage loads and tail |
| `ratios.trip` | 3 | fingers of the detector sink `M14` against its diode `M16` |
| `passives.zeta` | 3.0 | Rz gm6 where it is least |
| `passives.kappa` | 4.0 | each sense resistor at this multiple of the output resistance where that is highest |
| `passives.bypass` | 3.0 | each bypass capacitor at this multiple of the gate capacitance of the sense device |
| `passives.miller_um` | 8 to 30 | range of the side of the square Miller capacitor searched |
| `objective` | least supply current, 30 nV/rtHz, 0.25 | objective, noise aimed for at 100 kHz, and the fraction of current that the noise may cost |

## Prediction

The prediction evaluates the cell as a circuit rather than by the textbook two-pole formulas, because the benches' figures depend on the nulling zero, the pole at the first-stage outputs and the sense network at once.

The operating point takes every current as a ratio of `ibias`. The bias diode `MB0` is solved first, and each mirror carries its table current at its own drain voltage. The second stage carries the sink current, which sets the first-stage outputs. The tail sets the input pair, whose gate-source voltage sets the tail node, and the loads carry half the tail, which sets `cmc`. The CM diode `M10` at that gate voltage fixes the current of `M8`, `M9` takes the rest of the CM tail, and the error amplifier's input settles where the two currents flow. The difference between that input and `vcm` is the systematic CM error. The start-up detector is solved last, and a candidate whose `M14` cannot sink `M12` at the balanced point is refused. Every value comes from `sculpin.model.Device`, which reads the tables at grid lengths with the interpolation of `sculpin.lookup` and refuses any bias outside the grid.

The small-signal network stamps gm, gds, gmb, Cgs, Cgd, the rest of Cgg and the junction part of Cdd of every transistor, the resistors and capacitors at their passive corner and temperature from the passive tables, the 2 pF loads and the benches' surroundings. The source junction is taken equal to the drain junction. It is solved at the 20 points a decade of the `ac` and `cmfb` benches, and the crossing and phase margin are read as those benches read them.

| figure | surroundings, as in the bench |
|---|---|
| gain, UGBW, phase margin | `ac`: inputs driven differentially, 1e9 H from each output to the opposite input |
| CM loop phase margin | `cmfb`: 1 V on `vcm`, T = H/(1-H) |
| input noise at 100 kHz | `noise`: the thermal and flicker densities of the tables at each transistor's bias, 4kT/R of each resistor, referred to the differential input |
| CM error, its spread and the offset spread | `dc`: 1 MOhm from each output to the opposite input, 1 uA into each output, and the DC sensitivity of both outputs to a current in each transistor, weighted by gm times its threshold spread from the kit's mismatch parameters |
| start-up trip point and its spread | `startup`: inputs at `vss`, the drop of `cms` below `vcm` where `M12` carries what `M14` sinks with `su` at a quarter of the supply |
| supply current | the sum of every branch from `vdd`, `ibias` included |

The saturation margin of each device that must be saturated is its drain voltage above 2/(gm/ID), which is the saturation voltage in strong inversion and about 4 kT/q in weak inversion. A design rule of the sizing code keeps the nulling zero 1/(2 pi Cc (Rz - 1/gm6)) above the crossing, because a larger Rz decouples the Miller capacitor and the search would otherwise trade the second stage for a doublet below the crossing.

## Design steps

The steps run in this order, each a function of `sculpin/sizing.py` tested against a hand calculation in `tests/test_sizing.py`.

1. gm/ID and length of each group come from the targets. The bias diode gets the whole fingers that carry 10 uA at the bias gm/ID, three on SKY130, so every mirror finger carries 3.33 uA (`bias_fingers`).
2. Input pair: gm1 = 2 pi f Cc for the UGBW aimed for (`input_pair_gm`). The tail fingers are the least whole number that carries 2 gm1 / (gm/ID)1 (`mirror_fingers`), and the pair gets the fingers of its gm/ID at half the tail, rounded to an even count so that it interleaves about its centre and the half-width fault halves it exactly.
3. Second stage: gm6 = 2 pi 2 f CL puts the non-dominant pole twice above the crossing as a start (`second_stage_gm`). The sinks get the least fingers that carry gm6 / (gm/ID)6, and the second stage the fingers of its gm/ID.
4. Nulling resistor: its length gives Rz gm6 = zeta where the product is least, at the least resistance of the passive tables and the highest temperature (`nulling_length`, `passive_worst`). On SKY130 that is the ff corner with low resistors at 125 C. `res_xhigh_po` of 5.73 um is used, because its negative voltage coefficient turns the body's resistance at about 7 V per um of length.
5. Sinks, tail and mirror ratios are whole fingers of the bias mirror.
6. CM error amplifier: its diodes and tail are `ratios.cm` times the loads and tail, and its pair has the fingers of its gm/ID. Each sense resistor is `kappa` times the output resistance where that is highest, at the least resistance per square (`sense_length`), so that it loads the output little. Each bypass capacitor is `bypass` times the gate capacitance of `M8` (`bypass_side`), so the sense network is a capacitive divider above its pole.
7. Start-up path: `M12` and `M15` are one finger against the four of the CM diodes, and `M14` has `ratios.trip` fingers against the one of `M16`. `M12` thus carries a quarter of the current of `M9` and `M14` can sink three quarters of that of `M8`, so the detector fires once the sense side carries less than a third of the vcm side. A wider ratio moves the trip point away from its 20 mV bound under mismatch, which the earlier design met by 1.2 mV.

Where a closed form does not hold at every combination, the search takes over. The objective is the least supply current at the worst combination. For each Miller capacitor the tail is stepped to the least count that meets `ugbw`, then the sinks to the least count that meets `phase_margin`, `cmfb_phase_margin` and the nulling-zero rule, and both are repeated until they settle. scipy's bounded scalar minimisation searches the Miller capacitor's side over the targets' range. Each count is judged only at the combinations where its rows were worst for a first design. Once a choice is found, every combination is predicted, and a row that is missed at a combination not watched adds it and starts the search again near the last choice.

Two steps come before and after the search. Matching: the CM error under mismatch is mostly the mismatch of the diode `M10` against the loads that it drives, referred to the error amplifier's input, so the loads, CM diodes and detector mirrors are given the least grid length, from the targets' length up, at which the systematic CM error plus 4 standard deviations is within the bound less its margin at every typical combination. On SKY130 that is 1 um (25.3, 20.1 and 17.4 mV predicted at 0.5, 0.75 and 1 um). Noise: the input noise of the least-current design is predicted at every corner of the limits file. Where it misses the aim, the input pair's gm/ID is raised in steps of one (more gate area at the same current, because flicker noise dominates at 100 kHz), and the quiet pair is searched again. The quiet design is kept only if its supply current is within the targets' allowance of the least.

An unreachable target ends the command with the row that no candidate met and the best figure reached, and writes nothing. A garbled or missing targets file, missing tables and an unknown kit end it with one line.

## The SKY130 design

The committed design is the output of run Z1, `python3 -m sculpin size --kit sky130` on commit a3adaad. It is given with its operating points in the design note. The predicted worst figures are:

| row | bound | predicted worst | where | margin aimed for | left beyond it |
|---|---|---|---|---|---|
| dc_gain | at least 60 dB | 68.53 dB | ff, 125 C, 1.62 V | 3 | 5.53 |
| ugbw | at least 20 MHz | 25.75 MHz | ss, 125 C, 1.62 V | 4 | 1.75 |
| phase_margin | at least 60 deg | 69.23 deg | ff, 125 C, 1.8 V | 7.5 | 1.73 |
| cmfb_phase_margin | at least 50 deg | 71.87 deg | ff, 125 C, 1.98 V | 5 | 16.9 |
| cm_error | at most 20 mV | 2.071 mV | fs, 125 C, 1.62 V | 5 | 12.9 |
| cm_error_mismatch (4 sigma) | at most 20 mV | 13.74 mV | tt, 125 C, 1.62 V | 2 | 4.26 |
| supply_current | at most 400 uA | 212.9 uA | sf, 125 C, 1.98 V | 50 | 137 |
| output_offset_mismatch (4 sigma) | at most 20 mV | 7.811 mV | tt, 125 C, 1.62 V | 5 | 7.19 |
| startup_trip | at least 20 mV | 45.06 mV | fs, -40 C, 1.62 V | 5 | 20.1 |
| startup_trip | at most 400 mV | 65.73 mV | sf, 125 C, 1.98 V | 5 | 329 |
| startup_trip_mismatch (4 sigma) | at least 20 mV | 33.26 mV | tt, -40 C, 1.62 V | 2 | 11.3 |
| startup_trip_mismatch (4 sigma) | at most 400 mV | 77.62 mV | tt, 125 C, 1.98 V | 2 | 320 |
| nulling zero over the crossing (rule) | at least 1 | 1.006 | ss, -40 C, 1.98 V | 0 | 0.00622 |
| least saturation margin (rule) | at least 0 mV | 7.205 mV | fs, -40 C, 1.62 V | 0 | 7.21 |

The figure of merit UGBW x CL / Idd is 344 MHz pF/mA at tt, 27 C and 1.8 V and 248 at its worst (ss, 125 C, 1.62 V). The design of the tree before the sizing code gave about 372 at tt, and the best public SKY130 fully differential OTA measured in the same bench about 420, so the aim of passing it is missed. Three choices of the targets cost current against that design. The CM error amplifier runs at twice the first-stage current (33 against 17 uA), because the CM error under mismatch is sized to 4 standard deviations within 18 mV. The phase margin aimed for is 7.5 deg, because the prediction is 2 to 4 % above ngspice and the extraction costs about 3.5 deg more. The UGBW aimed for is 24 MHz at ss, 125 C and 1.62 V.

## Input noise

The stretch row asks for at most 30 nV/rtHz at 100 kHz. The least-current design predicts 50.7 nV/rtHz at tt and 56.6 at ss, 125 C and 1.62 V (run Z1), mostly flicker noise of the input pair and the loads. The noise step raised the input pair's gm/ID from 22 to 25 before every corner was predicted within 30 nV/rtHz (44.5, 35.0 and 29.0 nV/rtHz at the worst corner for 23, 24 and 25). With that pair the search found no design that holds the phase margin at the least design's Miller capacitor, because the pair's gate capacitance lowers the pole at the first-stage outputs, so no quiet design is within the 25 % current allowance and the least-current design is kept. A run of the same code with the input gm/ID of the targets set to 24 (run Z3, 36 input fingers against 8) predicts 28.2 nV/rtHz at tt and 33.8 at ss, 125 C and 1.62 V, with a worst supply current of 235.8 uA against 212.9 uA (11 % more) and a figure of merit of 319 at tt. Meeting the stretch row at tt thus costs about a tenth more supply current, and meeting it at every corner more than the quarter that the targets allow. The row stays open in `signoff/pending`.

## Proof

Run P2, `python3 -m sculpin proof --kit sky130` on commit a3adaad, compares the predictions for the committed design with ngspice on the schematic at tt, 27 C and 1.8 V and at the two extreme corners of the limits file. gm and the supply current come from `.op` in the `ac` bench's surroundings, gain, UGBW and phase margin from `benches/ac.sp`, the CM loop margin from `benches/cmfb.sp`, the noise from `benches/noise.sp` and the trip point from `benches/startup.sp`. The spreads come from 30 mismatch samples, ten copies of the cell in each of three runs of an operating point in the `dc` bench's surroundings with seeds 1 to 3. The gain is compared as a voltage ratio. The pull-downs `M13A` and `M13B` are off, so their gm is not compared.

| figure | tt, 27 C, 1.8 V: predicted, ngspice, error | ss, 125 C, 1.62 V: predicted, ngspice, error | ff, -40 C, 1.98 V: predicted, ngspice, error |
|---|---|---|---|
| gm_MB0_us | 175.2, 175.2, -0.0 % | 145.3, 145.3, -0.0 % | 202.2, 202.2, -0.0 % |
| gm_M5_us | 277.7, 277.7, -0.0 % | 228.7, 229.2, -0.2 % | 321.8, 321, +0.3 % |
| gm_M1_us | 175.3, 175.8, -0.3 % | 140.4, 140.7, -0.2 % | 203.4, 203.4, +0.0 % |
| gm_M2_us | 175.3, 175.8, -0.3 % | 140.4, 140.7, -0.2 % | 203.4, 203.4, +0.0 % |
| gm_M3_us | 83.85, 83.85, -0.0 % | 69.87, 69.99, -0.2 % | 98.92, 98.74, +0.2 % |
| gm_M4_us | 83.85, 83.85, -0.0 % | 69.87, 69.99, -0.2 % | 98.92, 98.74, +0.2 % |
| gm_M6A_us | 929.8, 930.1, -0.0 % | 760.1, 763.3, -0.4 % | 1125, 1124, +0.0 % |
| gm_M6B_us | 929.8, 930.1, -0.0 % | 760.1, 763.3, -0.4 % | 1125, 1124, +0.0 % |
| gm_M7A_us | 1253, 1253, -0.0 % | 1033, 1037, -0.4 % | 1458, 1450, +0.5 % |
| gm_M7B_us | 1253, 1253, -0.0 % | 1033, 1037, -0.4 % | 1458, 1450, +0.5 % |
| gm_M5C_us | 552.5, 552.5, -0.0 % | 451, 452.6, -0.3 % | 641.7, 638.9, +0.4 % |
| gm_M8_us | 319.1, 320, -0.3 % | 261, 262.6, -0.6 % | 368.7, 367.3, +0.4 % |
| gm_M9_us | 315, 315.5, -0.2 % | 254.2, 255.9, -0.7 % | 365.8, 363.5, +0.6 % |
| gm_M10_us | 168.2, 168.2, -0.0 % | 140.3, 140.7, -0.3 % | 198.3, 197.7, +0.3 % |
| gm_M11_us | 166.5, 166.5, +0.0 % | 137.6, 138, -0.3 % | 197, 196.3, +0.4 % |
| gm_M12_us | 42.1, 42.09, +0.0 % | 34.8, 34.79, +0.0 % | 49.87, 49.88, -0.0 % |
| gm_M15_us | 42.04, 42.04, -0.0 % | 35.05, 35.04, +0.0 % | 49.65, 49.69, -0.1 % |
| gm_M16_us | 66.52, 66.55, -0.0 % | 55.37, 55.34, +0.0 % | 76.95, 77.03, -0.1 % |
| gm_M14_us | 48.79, 48.96, -0.3 % | 39.55, 39.35, +0.5 % | 57.81, 58.38, -1.0 % |
| idd_ua | 208.8, 208.8, +0.0 % | 207.4, 208.3, -0.4 % | 210.7, 209.5, +0.6 % |
| gain_db | 71.56, 71.56, +0.0 % | 70.3, 70.29, +0.0 % | 71.87, 71.84, +0.3 % |
| ugbw_mhz | 35.9, 36.07, -0.5 % | 25.75, 25.86, -0.4 % | 46.19, 46.19, +0.0 % |
| pm_deg | 80.05, 77.86, +2.8 % | 81.89, 80.17, +2.1 % | 77.22, 74.57, +3.6 % |
| cmfb_pm_deg | 79.42, 77.84, +2.0 % | 82.58, 81.18, +1.7 % | 76.24, 74.46, +2.4 % |
| noise_nv | 50.65, 50.64, +0.0 % | 56.62, 56.62, -0.0 % | 48.6, 48.67, -0.1 % |
| trip_mv | 53.15, 53.16, -0.0 % | 65.36, 66.03, -1.0 % | 46, 45.39, +1.3 % |
| cm_sigma_mv | 2.915, 3.866, -24.6 % | 2.977, 3.975, -25.1 % | 2.941, 3.906, -24.7 % |
| offset_sigma_mv | 1.908, 1.786, +6.8 % | 1.949, 1.826, +6.8 % | 1.925, 1.803, +6.7 % |

Every figure is within 5 % of ngspice except the spread of the CM error, which the 30 samples put 25 % above the prediction at every point, past the 20 % of the specification, and the offset spread, 7 % below. The seeds draw the same devices at the three points. Run P3 took 200 samples of the same cell at tt, 27 C and 1.8 V (seeds 1 to 20, on commit a3adaad) and gave 3.05 mV for the CM error and 2.07 mV for the offset, against 2.92 and 1.91 mV predicted, that is -4 % and -8 %. A standard deviation estimated from 30 samples is good to about 13 %, and the first 30 of the 200 gave 3.87 mV. The miss stays in `signoff/pending` (`sculpin:proof:prediction`) with its figure. The phase margins are predicted 2 to 4 % high and the CM loop margins 2 to 2.5 % high, which the margins aimed for cover.

`tests/test_sizing_proof.py` holds each figure to 20 % (the CM error spread as an expected failure) and checks that a factor of 2 and a gain 6 dB high fail the bound. On a copy of the tree of commit a3adaad with every gm doubled in the model, 68 of its cases failed.

## Planted faults

| fault | row | predicted worst, before the fault run (schematic) | fault run of C3, after extraction | caught |
|---|---|---|---|---|
| `half_width_input_pair` | dc_gain | 68.66 dB at ff, 125 C, 1.62 V | 68.66 dB at ff, 125 C, 1.62 V | no |
| `half_width_input_pair_ugbw` | ugbw | 24.32 MHz at ss, 125 C, 1.62 V | 22.19 MHz at tt, 125 C, 1.62 V | no |
| `reversed_cmfb_sense` | cm_error | CM loop gain of at least 11 at DC (fs, -40 C, 1.62 V), so the swapped loop is regenerative everywhere | 796 to 989 mV at every combination | yes |

Halving the input pair at a fixed tail current raises its gm/ID and lowers its gm by only a few per cent, and its output conductance falls with it, so the gain barely moves. The prediction says that neither half-width fault can fail its row without a design of less margin, and the design is not thinned to catch them.

## Sign-off

The tool's design went through netlist, layout and the whole `signoff run` (run C3 of the design note, commit a3adaad): every row of the specification and of the project's own configuration is met after extraction, and only the two half-width faults are open, as on the earlier design. The design note ("Margins") gives every row from the schematic, the capacitance-only extraction and the wire-resistance runs of `make rc`, with the prediction beside them. The phase margin keeps 5.7 deg and the UGBW 4.2 MHz, the thinnest margins.

The sizing code's first design (commit 900932e) and a draft before it voided 1 to 5 of the 90 `ac` and `cmfb` runs of a sign-off: the operating point search stopped in false states where the kit's `res_xhigh_po` model is negative, far beyond the rails. Those benches now point every inner node at a fraction of the supply, step the sources instead of gmin after a failed Newton search, and repeat the search by gmin stepping where the first one ends with the sense node away from `vcm` or the start-up detector fired. With them every run of `signoff sim signoff/ota_sky130.toml ac cmfb noise --samples 0` was valid on the committed design and on a variant with 60 um sense resistors.

## Speed

Run B1 timed `/usr/bin/time taskset -c 0 python3 -m sculpin size --kit sky130` three times on commit a3adaad, with nothing else running on the 8-core machine: 11.7, 10.6 and 11.1 s of wall time (10.0 to 10.6 s of user CPU time), past the 10 s aimed for. The search takes about 60 % of it (75 candidates), the predictions at the 45 combinations with noise, mismatch and the trip point about 25 %, and the noise step and the fault predictions the rest. After the trip point's diodes were warm-started (commit de1c0a4) two runs took 10.2 and 9.3 s of wall time. Later runs of the same code on the same core took 13 to 17 s while a fixed Python loop, timed between them, took 0.6 to 1.0 s against its earlier 0.6 s, so the speed of this shared machine varies by up to a factor of 2 within minutes and the figure is not firm. The budget of the architecture is 30 s a kit on 2 cores. The budget note gives the figure with the other steps.
