# Sizing

`sculpin size --kit KIT` designs `fdota` from the gm/ID tables of the kit (see the tables reference) and the designer's choices in a targets file, by default `designs/KIT/targets.toml`. It writes `fdota.toml` into the output folder, by default `build/sizing/KIT`. The file holds the sizes in the format that the netlist and layout steps read, followed by the targets it was sized for, every predicted figure at each combination of corner, supply and temperature that the limits file signs off, the worst of each row with where it falls, the same worst figures with the resistors as ngspice simulates them, the noise step and the predicted figures of the planted faults. The committed `designs/KIT/fdota.toml` is a copy of the file sized from the committed targets, and signoff's `[[rebuilt]]` entry compares the two, so a committed size that the code would not choose fails the sign-off. `make sizing` runs the command for every kit with a targets file, and the sign-off target depends on it.

| option | meaning |
|---|---|
| `--targets FILE` | the targets file (default `designs/KIT/targets.toml`) |
| `--out DIR` | the output folder (default `build/sizing/KIT`); its earlier `fdota.toml` is removed before the search starts, so a failed run leaves no design behind |
| `--verbose` | print the progress of the search on stderr; without it a refusal is one line |

The limits and corners are read from `signoff/ota_KIT.limits.toml` and the project's own rows from `signoff/ota_KIT.toml`, never from the targets file, and a missing or garbled file of either ends the command with one line. Each row is judged at the 45 combinations (five corners at 1.62, 1.8 and 1.98 V and -40, 27 and 125 C on SKY130), and the mismatch rows at the 9 combinations of the typical corner, where the sign-off samples them.

## Targets

| key | committed SKY130 value | meaning |
|---|---|---|
| `load_pf` | 2.0 | load on each output; the proof simulates this load |
| `ibias_ua` | 10.0 | bias current fed into `ibias` |
| `vcm` | `vdd/2` | output and input common mode of the benches |
| `finger_um` | 4.0 | width of every finger, the width that the tables were swept at (inside one SKY130 bin) |
| `margins.ROW` | 3 dB, 4 MHz, 7.5 deg, 9 deg, 5 mV, 2 mV, 50 uA, ... | margin aimed for beyond each bound at its worst combination; every row needs one |
| `margins.sigmas` | 4 | a mismatch row is met when the systematic figure plus 4 standard deviations is |
| `groups.G` | `l` and `gm_id` | starting length and gm/ID of each group (bias mirrors, input pair, loads, second stage, CM pair, start-up) |
| `ratios.cm` | 2 | CM diodes and CM tail at this multiple of the first-stage loads and tail |
| `ratios.trip` | 3 | fingers of the detector sink `M14` against its diode `M16` |
| `passives.zeta` | 2.5 | Rz gm6 where it is least |
| `passives.kappa` | 2 to 8 | range of each sense resistor as a multiple of the output resistance where that is highest |
| `passives.bypass` | 0.2 to 3 | range of each bypass capacitor as a multiple of the gate capacitance of the sense device |
| `passives.miller_um` | 8 to 30 | range of the side of the square Miller capacitor searched |
| `objective` | least supply current, 30 nV/rtHz, 0.25 | objective, noise aimed for at 100 kHz, and the fraction of current that the noise may cost |

The CM loop margin aims 9 deg beyond its bound. On the first design with the smaller bypass capacitors the extraction took 6.2 deg of the CM loop margin (56.5 deg on the schematic, 50.4 deg after extraction, at ff, 125 C and 1.8 V), against about 3 deg with the larger ones before, and the prediction lies 2 to 3 % above ngspice. The sense network's wiring and the capacitance of the long sense resistors are not in the prediction, which is an item of the next sizing issue.

## Prediction

The prediction evaluates the cell as a circuit rather than by the textbook two-pole formulas, because the benches' figures depend on the nulling zero, the pole at the first-stage outputs and the sense network at once.

The operating point takes every current as a ratio of `ibias`. The bias diode `MB0` is solved first, and each mirror carries its table current at its own drain voltage. The second stage carries the sink current, which sets the first-stage outputs. The tail sets the input pair, whose gate-source voltage sets the tail node, and the loads carry half the tail, which sets `cmc`. The CM diode `M10` at that gate voltage fixes the current of `M8`, `M9` takes the rest of the CM tail, and the error amplifier's input settles where the two currents flow. The difference between that input and `vcm` is the systematic CM error. The start-up detector is solved last, and a candidate whose `M14` cannot sink `M12` at the balanced point is refused. Every value comes from `sculpin.model.Device`, which reads the tables at grid lengths with the interpolation of `sculpin.lookup` and refuses any bias outside the grid.

The small-signal network stamps gm, gds, gmb, Cgs, Cgd, the rest of Cgg and the junction part of Cdd of every transistor, the resistors and capacitors at their passive corner and temperature from the passive tables, the targets' load and the benches' surroundings. The source junction is taken equal to the drain junction. The crossing and phase margin are read as the `ac` and `cmfb` benches read them, on 20 points a decade. The network is solved at every fourth of those points first, and again at the points between the two that bracket the first fall through unity. A dip through unity and back between two coarse points would be missed, which no response of the cell shows, and the predictions of the committed design were the same to every printed digit with the whole grid.

| figure | surroundings, as in the bench |
|---|---|
| gain, UGBW, phase margin | `ac`: inputs driven differentially, 1e9 H from each output to the opposite input |
| CM loop phase margin | `cmfb`: 1 V on `vcm`, T = H/(1-H) |
| input noise at 100 kHz | `noise`: the thermal and flicker densities of the tables at each transistor's bias, 4kT/R of each resistor, referred to the differential input |
| CM error, its spread and the offset spread | `dc`: 1 MOhm from each output to the opposite input, 1 uA into each output, and the DC sensitivity of both outputs to a current in each transistor, weighted by gm times its threshold spread from the kit's mismatch parameters |
| start-up trip point and its spread | `startup`: inputs at `vss`, the drop of `cms` below `vcm` where `M12` carries what `M14` sinks with `su` at a quarter of the supply |
| supply current | the sum of every branch from `vdd`, `ibias` included |

The saturation margin of each device that must be saturated is its drain voltage above 2/(gm/ID), which is the saturation voltage in strong inversion and about 4 kT/q in weak inversion. A design rule of the sizing code keeps the nulling zero 1/(2 pi Cc (Rz - 1/gm6)) above the crossing, because a larger Rz decouples the Miller capacitor and the search would otherwise trade the second stage for a doublet below the crossing.

The body of `res_xhigh_po` is taken at the card's temperature coefficients, which ngspice leaves out (the tables reference, "Resistor temperature coefficients"): about 0.78 of its 27 C value at 125 C and 1.17 at -40 C. The sizing code thus designs for the resistor of silicon. The sign-off simulates the kit as ngspice runs it, so the loop rows are predicted again with the bodies flat (`[prediction.ngspice]` of the design file), and a design that misses one of them there is refused as well. The proof compares ngspice with the flat prediction, and `make tc` simulates the design with the bodies scaled to the card (the design note, "Temperature coefficients of the resistors").

## Design steps

The steps run in this order, each a function of `sculpin/sizing.py` tested against a hand calculation or a case just past its bound in `tests/test_sizing.py`.

1. gm/ID and length of each group come from the targets, with the lengths that the search has raised (below). The bias diode gets the whole fingers that carry 10 uA at the bias gm/ID, three on SKY130, so every mirror finger carries 3.33 uA (`bias_fingers`).
2. Input pair: gm1 = 2 pi f Cc for the UGBW aimed for (`input_pair_gm`). The tail fingers are the least whole number that carries 2 gm1 / (gm/ID)1 (`mirror_fingers`), and the pair gets the fingers of its gm/ID at half the tail, rounded to an even count so that it interleaves about its centre.
3. Second stage: gm6 = 2 pi 2 f CL puts the non-dominant pole twice above the crossing as a start (`second_stage_gm`). The sinks get the least fingers that carry gm6 / (gm/ID)6, and the second stage the fingers of its gm/ID.
4. Nulling resistor: its length gives Rz gm6 = zeta where the product is least, at the least resistance and the highest temperature (`nulling_length`, `passive_worst`), and no more than keeps the zero above the crossing where the resistance is greatest, at the lowest temperature (`zero_length`, `passive_cold`). The zero lies above the crossing gm1/(2 pi Cc) while Rz < 1/gm1 + 1/gm6. With the card's coefficients the body's resistance at -40 C is about 1.5 times that at 125 C, so both bounds can bind. `res_xhigh_po` of 5.73 um is used, because its negative voltage coefficient turns the body's resistance at about 7 V per um of length.
5. Sinks, tail and mirror ratios are whole fingers of the bias mirror.
6. CM error amplifier: its diodes and tail are `ratios.cm` times the loads and tail, and its pair has the fingers of its gm/ID. Each sense resistor is `kappa` times the output resistance where that is highest, at the least resistance per square (`sense_length`), and each bypass capacitor is `bypass` times the gate capacitance of `M8` (`bypass_side`). Both multiples are variables of the search.
7. Start-up path: `M12` and `M15` are one finger against the four of the CM diodes, and `M14` has `ratios.trip` fingers against the one of `M16`. `M12` thus carries a quarter of the current of `M9` and `M14` can sink three quarters of that of `M8`, so the detector fires once the sense side carries less than a third of the vcm side.

### Search

The objective is the least supply current at the worst combination. For each Miller capacitor the tail is stepped to the least count that meets `ugbw`. The sinks are then stepped to the least count that meets `phase_margin`, `cmfb_phase_margin` and the nulling-zero rule, and at each sink count the bypass multiple is the least of a geometric grid of 25 over the targets' range that holds the CM loop margin there (`least_bypass`). Each bypass capacitor sits on its output as a differential load, so it is no larger than the CM loop needs, and the two are sized together because each trades against the other. Tail and sinks are repeated until they settle. scipy's bounded scalar minimisation searches the Miller capacitor's side over the targets' range. A capacitor whose least candidate meets every row but draws too much current still returns that current to the minimisation, so that it can move towards less current. Each count is judged only at the combinations where its rows were worst for a first design, and only with the parts of the prediction that judge those rows. Once a choice is found, every combination is predicted, and a row missed at a combination not watched adds it and starts the search again near the last choice.

At the best Miller capacitor the sense resistance is searched over the targets' range in steps of two (`Search.sense`). A longer resistor loads the outputs less, so the gain and both margins gain by it and its thermal noise falls, while the bypass step sizes the capacitor to the CM loop. Of equal currents, which whole fingers make common, the longest resistor is kept. On the committed targets that is the greatest multiple, 8 (75.6 um).

### Lengths

Matching comes before the search. The CM error under mismatch is mostly the mismatch of the diode `M10` against the loads that it drives, referred to the error amplifier's input, so the loads, CM diodes and detector mirrors are given the least grid length, from the targets' length up, at which the systematic CM error plus 4 standard deviations is within the bound less its margin at every typical combination. On SKY130 that is 1 um (25.3, 20.1 and 17.4 mV predicted at 0.5, 0.75 and 1 um).

After the search every row is predicted at every combination (`settle`). Where the CM error under mismatch is missed there, because the final candidate differs from the one that the matching step judged, the loads are lengthened one grid step and the search runs again. Where the gain is missed, by the search or the final check, the search runs once with each of the input pair, the loads and the second stage one grid step longer, and the least current of those that meet every row is kept. Where none does, the one that came nearest the gain is lengthened further, for up to six rounds. The `high_gain` target case (70 dB at the worst combination, where the committed targets reach 69.4 dB) is met this way with the input pair at 0.75 um at the same supply current (`tests/test_sizing.py`).

### Refusals

A target that no candidate meets ends the command with one line that names every row missed, the best figure reached with its combination, the aim, and the group or variable that limits it, and writes nothing. Where every row was met by some candidate but never all at once, the rows of the candidate that missed fewest are named. For example:

    sculpin size: no candidate meets supply_current (best 236.1 at sf, 125 C, 1.98 V against 160; limited by the tail and sink currents that the bandwidth and the margins need)

The final check of every row, including those that the search does not size (the CM error, the output offset and the start-up rows), refuses in the same way, and a garbled or missing targets file, a missing margin, missing tables, a missing sign-off configuration and an unknown kit end the command with one line.

### Noise

The input noise of the least-current design is predicted at every corner of the limits file. Where it misses the aim, the input pair's gm/ID is raised in steps of one (more gate area at the same current, because flicker noise dominates at 100 kHz), and the quiet pair is searched again. The quiet design is kept only if its supply current is within the targets' allowance of the least.

## The SKY130 design

The committed design is the output of run Z4, `python3 -m sculpin size --kit sky130` on commit 7fc5670. It is given with its operating points in the design note. The predicted worst figures, with the resistors at the card's coefficients, are:

| row | bound | predicted worst | where | margin aimed for | left beyond it | with flat resistors, as ngspice |
|---|---|---|---|---|---|---|
| dc_gain | at least 60 dB | 69.43 dB | ff, 125 C, 1.62 V | 3 | 6.43 | 69.62 dB |
| ugbw | at least 20 MHz | 24.19 MHz | ss, 125 C, 1.62 V | 4 | 0.19 | 25.19 MHz |
| phase_margin | at least 60 deg | 69.35 deg | ff, 125 C, 1.98 V | 7.5 | 1.85 | 72.89 deg |
| cmfb_phase_margin | at least 50 deg | 59.38 deg | ff, 125 C, 1.98 V | 9 | 0.38 | 61.49 deg (1.8 V) |
| cm_error | at most 20 mV | 1.853 mV | fs, 125 C, 1.62 V | 5 | 13.2 | |
| cm_error_mismatch (4 sigma) | at most 20 mV | 14.64 mV | tt, 125 C, 1.62 V | 2 | 3.36 | |
| supply_current | at most 400 uA | 222.2 uA | sf, 125 C, 1.98 V | 50 | 128 | |
| output_offset_mismatch (4 sigma) | at most 20 mV | 8.748 mV | tt, -40 C, 1.62 V | 5 | 6.25 | |
| startup_trip | at least 20 mV | 44.96 mV | fs, -40 C, 1.62 V | 5 | 20.0 | |
| startup_trip | at most 400 mV | 65.77 mV | sf, 125 C, 1.98 V | 5 | 329 | |
| startup_trip_mismatch (4 sigma) | at least 20 mV | 32.15 mV | tt, -40 C, 1.62 V | 2 | 10.2 | |
| startup_trip_mismatch (4 sigma) | at most 400 mV | 78.52 mV | tt, 125 C, 1.98 V | 2 | 320 | |
| nulling zero over the crossing (rule) | at least 1 | 1.030 | ss, -40 C, 1.98 V | 0 | 0.030 | |
| least saturation margin (rule) | at least 0 mV | 7.228 mV | fs, -40 C, 1.62 V | 0 | 7.23 | |

Against the design of commit a3adaad, the bypass capacitors shrank from 17.4 to 7.1 um a side (about 0.5 of the gate capacitance of `M8`, against 3), the sense resistors grew from 34.4 to 75.6 um (8 output resistances against 4), the sinks from 21 to 24 fingers, the tail from 5 to 4, and the nulling resistor from 13.0 to 11.9 um. The search took 518 candidates.

### Figure of merit

The figure of merit UGBW x CL / Idd, in the `ac` bench and the `dc` bench's supply current at tt, 27 C and 1.8 V, is 321.7 MHz pF/mA predicted, 326.8 on the schematic in ngspice (35.36 MHz, 216.4 uA) and 303.8 after extraction (run C6 of the design note). At its worst combination (ss, 125 C, 1.62 V) it is 223.2 predicted and 219.8 after extraction. The design of the tree before the sizing code gave about 372 at tt, the previous sizing code's design 345, and the best public SKY130 fully differential OTA measured in the same bench about 420. The aim of passing 420 is missed.

The sense network was the first cause. In a run of the code of this page before the card's coefficients were added and with a CM loop margin of 5 deg (in the working tree, not committed, and not simulated), the searched bypass capacitors and sense resistors gave a design of 173.7 uA at its worst combination and a predicted 430 at tt. Taking the card's temperature coefficients of `res_xhigh_po` then cost that back: the nulling resistor at -40 C is about 1.5 times its value at 125 C, and the nulling zero must stay above the crossing at -40 C while it gives its lead at 125 C. That needs gm6 of about 3.5 times gm1 wherever the zero is lowest, so 24 sinks against 17 and 222 against 174 uA. `zeta` of 2.5 was chosen from runs of 2.0, 2.5, 3.0 and 3.5 of the same code with the CM loop margin of 5 deg, which gave 227, 222, 264 and 230 uA at the worst combination. A nulling resistor that tracks gm6, such as a transistor in triode, or a resistor with a smaller temperature coefficient would remove most of that cost, and neither is in the topology.

## Input noise

The stretch row asks for at most 30 nV/rtHz at 100 kHz. The least-current design predicts 58.1 nV/rtHz at tt and 64.8 at ss, 125 C and 1.62 V (run Z4, and 64.79 after extraction in run C6), mostly flicker noise of the input pair and the loads. Against the earlier design the pair has 6 fingers against 8. The noise step raised the input pair's gm/ID from 22 to 25 (64.8, 50.8, 39.4 and 32.2 nV/rtHz at the worst corner for 22 to 25); at 26 the pair leaves the tables' range at the tail's current, so no quiet design was found and the least-current design is kept. The row stays open in `signoff/pending`.

## Proof

`sculpin proof --kit KIT` compares the predictions for a design with ngspice on its schematic at tt, 27 C and 1.8 V and at the two extreme corners of the limits file, with the load of its targets. Its options are `--targets FILE` and `--design FILE` (by default the committed pair) and `--out DIR` (by default `build/proof/KIT`). The design file records the digest of the parsed targets it was sized for, and the proof refuses, in one line naming both files, a design whose targets differ from those it is given, or one without that record. Every bench takes the load as the parameter `cload` (2 pF by default, which the sign-off keeps, as the specification states its rows with 2 pF), and the proof sets it to the targets' load in every deck it runs. The predictions are made with the resistors flat, as ngspice simulates them.

Run P4, `python3 -m sculpin proof --kit sky130 --jobs 4` on the files of commit 7fc5670, compares the committed design. gm and the supply current come from `.op` in the `ac` bench's surroundings, gain, UGBW and phase margin from `benches/ac.sp`, the CM loop margin from `benches/cmfb.sp`, the noise from `benches/noise.sp` and the trip point from `benches/startup.sp`. The spreads come from 30 mismatch samples, ten copies of the cell in each of three runs of an operating point in the `dc` bench's surroundings with seeds 1 to 3. The gain is compared as a voltage ratio. The pull-downs `M13A` and `M13B` are off, so their gm is not compared.

| figure | tt, 27 C, 1.8 V: predicted, ngspice, error | ss, 125 C, 1.62 V: predicted, ngspice, error | ff, -40 C, 1.98 V: predicted, ngspice, error |
|---|---|---|---|
| gm_MB0_us | 175.2, 175.2, -0.0 % | 145.3, 145.3, -0.0 % | 202.2, 202.2, -0.0 % |
| gm_M5_us | 222.1, 222.1, -0.0 % | 182.8, 183, -0.1 % | 257.3, 256.9, +0.2 % |
| gm_M1_us | 139.4, 139.9, -0.4 % | 111.8, 112, -0.2 % | 161.8, 162, -0.1 % |
| gm_M2_us | 139.4, 139.9, -0.4 % | 111.8, 112, -0.2 % | 161.8, 162, -0.1 % |
| gm_M3_us | 72.45, 72.47, -0.0 % | 60.08, 60.14, -0.1 % | 86.02, 85.94, +0.1 % |
| gm_M4_us | 72.45, 72.47, -0.0 % | 60.08, 60.14, -0.1 % | 86.02, 85.94, +0.1 % |
| gm_M6A_us | 1065, 1065, -0.0 % | 870.6, 874.1, -0.4 % | 1289, 1283, +0.5 % |
| gm_M6B_us | 1065, 1065, -0.0 % | 870.6, 874.1, -0.4 % | 1289, 1283, +0.5 % |
| gm_M7A_us | 1432, 1432, -0.0 % | 1180, 1185, -0.4 % | 1666, 1657, +0.5 % |
| gm_M7B_us | 1432, 1432, -0.0 % | 1180, 1185, -0.4 % | 1666, 1657, +0.5 % |
| gm_M5C_us | 442, 442, -0.0 % | 360.8, 361.9, -0.3 % | 513.4, 511.4, +0.4 % |
| gm_M8_us | 255.1, 255.8, -0.3 % | 208.5, 209.7, -0.6 % | 294.8, 293.8, +0.3 % |
| gm_M9_us | 252.3, 252.7, -0.2 % | 203.7, 205, -0.6 % | 292.8, 291, +0.6 % |
| gm_M10_us | 145.3, 145.3, -0.0 % | 120.6, 120.9, -0.2 % | 172.4, 172, +0.2 % |
| gm_M11_us | 143.9, 143.9, -0.0 % | 118.4, 118.7, -0.3 % | 171.3, 170.7, +0.4 % |
| gm_M12_us | 36.41, 36.42, -0.0 % | 29.95, 29.94, +0.0 % | 43.41, 43.44, -0.1 % |
| gm_M15_us | 36.34, 36.35, -0.0 % | 30.15, 30.12, +0.1 % | 43.19, 43.27, -0.2 % |
| gm_M16_us | 55.96, 55.97, -0.0 % | 46.35, 46.29, +0.1 % | 64.65, 64.78, -0.2 % |
| gm_M14_us | 41.86, 42.1, -0.6 % | 33.86, 33.73, +0.4 % | 49.52, 50.12, -1.2 % |
| idd_ua | 218.4, 218.4, +0.0 % | 216.8, 217.8, -0.4 % | 220.5, 219.2, +0.6 % |
| gain_db | 72.46, 72.46, -0.0 % | 71.21, 71.21, +0.0 % | 72.77, 72.75, +0.2 % |
| ugbw_mhz | 35.18, 35.36, -0.5 % | 25.19, 25.29, -0.4 % | 45.39, 45.49, -0.2 % |
| pm_deg | 82.82, 80.89, +2.4 % | 85, 83.49, +1.8 % | 79.64, 77.24, +3.1 % |
| cmfb_pm_deg | 68.23, 66.56, +2.5 % | 72.11, 70.53, +2.2 % | 64.4, 62.65, +2.8 % |
| noise_nv | 58.08, 58.06, +0.0 % | 64.76, 64.77, -0.0 % | 55.83, 55.9, -0.1 % |
| trip_mv | 53.1, 53.15, -0.1 % | 65.33, 66.05, -1.1 % | 45.97, 45.37, +1.3 % |
| cm_sigma_mv | 3.193, 4.212, -24.2 % | 3.249, 4.313, -24.7 % | 3.233, 4.275, -24.4 % |
| offset_sigma_mv | 2.137, 2.013, +6.2 % | 2.174, 2.049, +6.1 % | 2.163, 2.033, +6.4 % |

Every figure is within 4 % of ngspice except the two spreads. The spread of the CM error is 24 to 25 % below ngspice at every point, past the 20 % of the specification, as on the earlier design (run P3 took 200 samples of that design and gave a figure 4 % off, so most of the gap was the estimate from 30 samples). The miss stays in `signoff/pending` (`sculpin:proof:prediction`). The phase margins are predicted 1.8 to 3.1 % high and the CM loop margins 2.2 to 2.8 % high, which the margins aimed for cover and which the next sizing issue takes up.

`tests/test_sizing_proof.py` holds each figure to 20 % (the CM error spread as an expected failure), checks that a factor of 2 and a gain 6 dB high fail the bound, and checks the refusal of a design sized for other targets (another load, another margin, another ratio, a changed digest, a missing record) and the load in every deck of a 0.5 pF proof.

## Target cases

`tests/cases/targets/` holds ten targets files that differ from the committed one in load (0.5 to 5 pF), UGBW, gain and supply current, each described in its first line. `unreachable` asks for 200 MHz into 5 pF and must be refused. `make cases` sizes each into `build/cases/NAME`, records a refusal with its line, and otherwise writes its schematic, runs the proof with its load, and simulates the schematic by `signoff sim` at every combination of the specification with its load (`--at cload`), with the 30 mismatch samples at tt. The `startup` bench holds its outputs with sources, takes no load and runs apart. A case is judged from signoff's `values.csv`: the worst figure of each row over every combination and sample against its bound and against its aim, the bound moved inward by the case's margin. Every combination and sample must be present and agree with the verdicts that signoff prints, and a case that cannot be judged fails the command; a missed row or a refusal is a result. The table is written to `build/cases/table.md`.

Run K1, `make cases` on the files of commit 7fc5670 with the case files as they are committed beside this page (each with the CM loop margin of 9 deg of the committed targets), took 8 min of wall time and 24 min of CPU time with 4 cores for each `signoff sim`.

| case | load | aims beyond the committed targets | sizing | ngspice at every combination | figure of merit at tt (schematic) |
|---|---|---|---|---|---|
| `light_load` | 0.5 pF | | sized | every bound and aim met | 58.4 |
| `gain_light_power` | 1 pF | 68 dB, at most 300 uA | sized | every bound and aim met | 177.3 |
| `high_gain` | 2 pF | 70 dB | sized, input pair at 0.75 um | every bound and aim met | 338.7 |
| `fast` | 2 pF | 32 MHz | sized | every bound and aim met | 315.3 |
| `fast_full_supply` | 2 pF | 28 MHz, at most 400 uA | sized | every bound and aim met | 264.1 |
| `low_power` | 1 pF | at most 160 uA | refused: supply current at least 236.1 uA | missed | |
| `mid_load` | 3.5 pF | | refused: supply current at least 434.8 uA against 350 | missed | |
| `heavy_load` | 5 pF | 20.5 MHz, at most 390 uA | refused: supply current at least 518 uA | missed | |
| `light_fast_gain` | 0.5 pF | 60 MHz, 68 dB | refused: UGBW at most 44.67 MHz at ss, 125 C, 1.62 V | missed | |
| `unreachable` | 5 pF | 200 MHz | refused: UGBW at most 135 MHz, as it must be | | |

Every sized case meets every bound and aim in ngspice on its schematic at every combination, and the largest error of each proof is the CM error spread (about -25 %), as for the committed design. Four cases are refused and stand in `signoff/pending` as `sculpin:sizing:CASE` with their figures. The two heavier loads are refused on current: a 3.5 or 5 pF load needs the non-dominant pole and the CM loop at the fast corner, where the crossing is nearly twice that at ss and 125 C, so the sinks grow with the load and the CM loop margin of 9 deg costs more again. `low_power` shows that a lighter load saves little, because the nulling-zero rule (gm6 about 3.5 times gm1, step 4) and the CM error amplifier, not the load, set the second stage's current at 1 pF, and the light-load figure of merit is low for the same reason. `light_fast_gain` asks for more bandwidth than the input tail can give at the targets' gm/ID before the phase margin runs out. The search is no global optimum: `fast_full_supply` asks for less bandwidth than `fast` and yet draws 331.9 against 318.1 uA at its worst combination, because the minimisation over the Miller capacitor settled in another local least of the whole-finger currents.

## Planted faults

| fault | row | predicted worst, before the fault run (flat resistors, schematic) | fault run of C6, after extraction | good design (C6) | caught |
|---|---|---|---|---|---|
| `half_width_input_pair` | dc_gain | 69.75 dB at ff, 125 C, 1.62 V | 69.76 dB at ff, 125 C, 1.62 V | 69.61 dB | no |
| `half_width_input_pair_ugbw` | ugbw | 23.66 MHz at ss, 125 C, 1.62 V | 22.25 MHz at ss, 125 C, 1.62 V | 23.61 MHz | no |
| `reversed_cmfb_sense` | cm_error | CM loop gain of at least 11 at DC (fs, -40 C, 1.62 V), so the swapped loop is regenerative everywhere | 796 to 989 mV at every combination | 1.87 mV | yes |

The patch of the half-width faults now halves 6 fingers to 3 a side, which the layout orders ABBAAB. Halving the input pair at a fixed tail current raises its gm/ID and lowers its gm by only a few per cent, and its output conductance falls with it, so the gain barely moves. The prediction says that neither half-width fault can fail its row without a design of less margin, and the design is not thinned to catch them. The prediction of the halved UGBW is the schematic's; the extraction lowers it by about 1.5 MHz, as it does for the good design.

## Sign-off

The committed design went through netlist, layout and the whole `signoff run` (run C6 of the design note, on commit 7fc5670): every row of the specification and of the project's own configuration is met after extraction, and only the two half-width faults are open. The design note ("Margins") gives every row from the schematic and the extraction with the prediction beside them, and the figures of `make tc` with the card's resistor coefficients. The CM loop margin keeps 4.0 deg after extraction (2.2 deg with the card's coefficients) and the UGBW 3.6 MHz (2.7 MHz), the thinnest margins.

## Speed

`make speed` times `python3 -m sculpin size --kit sky130` on one core (`taskset -c 0`) from built tables, three times, each beside a fixed Python loop on the same core (`sum(k * k for k in range(10 ** 7))`), whose time gives the speed of the machine at that moment. Run B5, `make speed` on commit 0a79aaf with nothing else running, gave 7.76, 9.29 and 8.17 s for the sizing against 1.16, 0.66 and 0.76 s for the loop, that is 6.7, 14.1 and 10.8 loops. The sizing is within the 10 s aimed for, though the machine's speed moved by 1.8 times within the run, so the ratio is the steadier figure: about 11 loops on a quiet core. Run B1 of commit a3adaad took 10.6 to 11.7 s for 75 candidates, where this search takes 518, because the tables are read with the weights of each bias kept, every quantity of a device read in one step, the loops solved at a quarter of the frequencies first, each candidate judged only by the parts of the prediction that its rows need, and the passive resistances kept. The budget of the architecture is 30 s a kit on 2 cores.
