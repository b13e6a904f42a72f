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
| `margins.ROW` | 3 dB, 4 MHz, 5.5 deg, 7.5 deg, 5 mV, 2 mV, 50 uA, ... | margin aimed for beyond each bound at its worst combination; every row needs one |
| `margins.sigmas` | 4 | a mismatch row is met when the systematic figure plus 4 standard deviations is |
| `input_cap_pf` | 0.2 | greatest gate capacitance of each input device, which loads the TIA's input node |
| `groups.G` | `l` and `gm_id` | starting length of each group and the gm/ID of the bias mirrors, loads, CM pair and start-up devices; the input pair and the second stage give their length only, because the search chooses their gm/ID |
| `ratios.cm` | 2 | CM diodes and CM tail at this multiple of the first-stage loads and tail |
| `ratios.trip` | 3 | fingers of the detector sink `M14` against its diode `M16` |
| `passives.zeta` | 2.5 | Rz gm6 where it is least |
| `passives.kappa` | 2 to 8 | range of each sense resistor as a multiple of the output resistance where that is highest |
| `passives.bypass` | 0.2 to 3 | range of each bypass capacitor as a multiple of the gate capacitance of the sense device |
| `passives.miller` | 0.1 to 1 | range of the Miller capacitance as a fraction of the load, so that the range follows the load |
| `objective` | least supply current, 30 nV/rtHz, 0.25 | objective, noise aimed for at 100 kHz, and the fraction of current that the noise may cost |

The CM loop margin aims 7.5 deg beyond its bound, which covers the extraction. On the first design with the smaller bypass capacitors the extraction took 6.2 deg of the CM loop margin (56.5 deg on the schematic, 50.4 deg after extraction, at ff, 125 C and 1.8 V), against about 3 deg with the larger ones before. The phase margin aims 5.5 deg beyond its bound, for the extraction and the card's coefficients at 125 C. Both margins were 2 and 1.5 deg larger (7.5 and 9 deg) while the prediction lay 2 to 3 % above ngspice. That bias came from the network model (section "Prediction"), and with it gone the margins were lowered by what it had cost, so the committed design keeps its transistors and moved only its Miller and bypass capacitors (section "The SKY130 design").

## Prediction

The prediction evaluates the cell as a circuit rather than by the textbook two-pole formulas, because the benches' figures depend on the nulling zero, the pole at the first-stage outputs and the sense network at once.

The operating point takes every current as a ratio of `ibias`. The bias diode `MB0` is solved first, and each mirror carries its table current at its own drain voltage. The second stage carries the sink current, which sets the first-stage outputs. The tail sets the input pair, whose gate-source voltage sets the tail node, and the loads carry half the tail, which sets `cmc`. The CM diode `M10` at that gate voltage fixes the current of `M8`, `M9` takes the rest of the CM tail, and the error amplifier's input settles where the two currents flow. The difference between that input and `vcm` is the systematic CM error. The start-up detector is solved last, and a candidate whose `M14` cannot sink `M12` at the balanced point is refused. Every value comes from `sculpin.model.Device`, which reads the tables at grid lengths with the interpolation of `sculpin.lookup` and refuses any bias outside the grid.

The small-signal network stamps gm, gds and gmb of every transistor and the charge derivatives among its gate, drain and source with the body at its rail (the tables reference, "Columns"): Cgg, Cdd and Css on the diagonal and Cgs, Cgd, Cdg, Cds, Csg and Csd off it, each with its overlap and junction parts. In saturation the drain charge follows the gate (Cdg is about 0.37 of the intrinsic Cgs on SKY130) while the gate charge barely follows the drain, so the two are not one capacitance. Each resistor has its capacitance to its body split between its ends, as the kit's model places it, and each capacitor its value at its corner and temperature from the passive tables. The targets' load and the benches' surroundings close the network. The crossing and phase margin are read as the `ac` and `cmfb` benches read them, on 20 points a decade. The network is solved at every fourth of those points first, and again at the points between the two that bracket the first fall through unity. A dip through unity and back between two coarse points would be missed, which no response of the cell shows, and the predictions of the committed design were the same to every printed digit with the whole grid.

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

The steps run in this order, each a function of `sculpin/steps.py` tested against a hand calculation or a case just past its bound in `tests/test_steps.py`. The search is `sculpin/search.py` (`tests/test_search.py`), and the prediction, the judgement of every row and the written file are `sculpin/predict.py` (`tests/test_predict.py`). `sculpin/sizing.py` reads the targets and the bounds and runs the steps of one sizing in order.

1. Length of each group comes from the targets, with the lengths that the search has raised (below), and the gm/ID of the input pair and the second stage from the search. The bias diode gets the whole fingers that carry 10 uA at the bias gm/ID, three on SKY130, so every mirror finger carries 3.33 uA (`bias_fingers`).
2. Input pair: gm1 = 2 pi f Cc for the UGBW aimed for (`input_pair_gm`). The tail fingers are the least whole number that carries 2 gm1 / (gm/ID)1 (`mirror_fingers`), and the pair gets the fingers of its gm/ID at half the tail, rounded to an even count so that it interleaves about its centre.
3. Second stage: gm6 = 2 pi 2 f CL puts the non-dominant pole twice above the crossing as a start (`second_stage_gm`). The sinks get the least fingers that carry gm6 / (gm/ID)6, and the second stage the fingers of its gm/ID.
4. Nulling resistor: its length gives Rz gm6 = zeta where the product is least, at the least resistance and the highest temperature (`nulling_length`, `passive_worst`), and no more than keeps the zero above the crossing where the resistance is greatest, at the lowest temperature (`zero_length`, `passive_cold`). The zero lies above the crossing gm1/(2 pi Cc) while Rz < 1/gm1 + 1/gm6. With the card's coefficients the body's resistance at -40 C is about 1.5 times that at 125 C, so both bounds can bind. `res_xhigh_po` of 5.73 um is used, because its negative voltage coefficient turns the body's resistance at about 7 V per um of length.
5. Sinks, tail and mirror ratios are whole fingers of the bias mirror.
6. CM error amplifier: its diodes and tail are `ratios.cm` times the loads and tail, and its pair has the fingers of its gm/ID. Each sense resistor is `kappa` times the output resistance where that is highest, at the least resistance per square (`sense_length`), and each bypass capacitor is `bypass` times the gate capacitance of `M8` (`bypass_side`). Both multiples are variables of the search.
7. Start-up path: `M12` and `M15` are one finger against the four of the CM diodes, and `M14` has `ratios.trip` fingers against the one of `M16`. `M12` thus carries a quarter of the current of `M9` and `M14` can sink three quarters of that of `M8`, so the detector fires once the sense side carries less than a third of the vcm side.

### Search

The objective is the least supply current at the worst combination. The continuous variables are the Miller capacitor, the gm/ID of the input pair and of the second stage, and the sense and bypass multiples. Their ranges follow from the load, the tables and the targets file (`search.space`):

| variable | range | set by |
|---|---|---|
| Miller capacitor | `passives.miller` times the load, as the side of a square on the 0.1 um grid | the load |
| input pair gm/ID | from the least that keeps the tail saturated at the lowest supply and temperature of every corner (`Search.headroom`) to the greatest whose gate capacitance at the centre's tail stays within `input_cap_pf` (`Search.input_load`), inside the tables' branch | the headroom, the TIA's input and the tables |
| second stage gm/ID | from 5 /V to the greatest whose transit frequency reaches 10 times the UGBW aimed for, no closer than 1 /V to the peak of the tables' branch (`gm_id_range`) | the tables |
| sense multiple | `passives.kappa` | the targets |
| bypass multiple | `passives.bypass`, on a geometric grid of 25 | the targets |

The second stage's gate sits on the first-stage output, so a slower device there loads that node as much as the Miller capacitor does, and the SKY130 PMOS tables flatten near 16.5 /V, past which the width grows by decades for little gm. The input pair's gate loads only the TIA's input node. The bound of 0.2 pF a side is a fifth of the 0.9 pF per input that the preamplifier may have for both stretch rows of the TIA to hold (architecture, "Readout around the amplifier", and finding R17 of the design review), so the amplifier adds at most about a fifth to the capacitance that the feedback capacitor is sized against. On the committed targets the range runs from 20.3 to 23.2 /V.

The search draws the first 32 points of the unscrambled Sobol set (`scipy.stats.qmc.Sobol` with `scramble=False`, which has no random stream) over the Miller capacitor and the two gm/ID, with the sense resistor at the top of its range. At each point (`Search.at`):

1. the sinks are the least count that meets the nulling-zero rule and the phase margin at the closed-form tail, by gallop and bisection, because both rise with the sinks;
2. the tail is the least count that meets the UGBW, by gallop and bisection, because the UGBW rises with it, and the Miller capacitor the largest on its grid that keeps the UGBW at that tail (`largest_miller`), because at a given tail current the larger capacitor puts the crossing lower against the second stage's pole;
3. the sinks are bisected again from there, and the bypass multiple is the least of its grid that holds the CM loop margin at those sinks (`least_bypass`), because each bypass capacitor sits on its output as a differential load;
4. the sinks are scanned upward one count at a time and every searched row judged, because the CM loop, which the sinks load, is not met monotonically in the count; the scan stops at the first count that meets every row, or once the current passes the best candidate found (before one is found, twice the supply current aimed for);
5. a fit is given the least tail and then the least sinks below its own that still meet every row (`tightened`).

A count is priced before it is built by a lower bound of its supply current from the mirror ratios alone (`least_supply`, 0.97 of each ratio), so a point that cannot beat the best candidate ends early. The best two points are then refined by moves of an eighth and a sixteenth of each range along the two gm/ID and the sense multiple, first improvement taken, with the same inner steps. Candidates are ranked by the least supply current, currents within 0.05 uA being equal, then by the largest margin left on the thinnest searched row (each as a fraction of its aim), then by the longest sense resistor. Every candidate is built inside the search's handling of infeasible points, so a bias off the tables' grid refuses that candidate and never ends the run. Each count is judged only at the combinations where its rows were worst for a first design, and only with the parts of the prediction that judge those rows. Once a choice is found, every combination is predicted, and a row missed at a combination not watched adds it and the search runs again.

The searched rows are the UGBW, both loop margins, the nulling-zero rule, the gain, the supply current, the saturation rule and the input capacitance. The bisection of step 1 assumes that the phase margin rises with the sinks, which it does on every case of this page. The search replaced a bounded scalar minimisation over the Miller capacitor alone, which settled in the first basin it met (design review, R23).

### Lengths

Matching comes before the search. The CM error under mismatch is mostly the mismatch of the diode `M10` against the loads that it drives, referred to the error amplifier's input, so the loads, CM diodes and detector mirrors are given the least grid length, from the targets' length up, at which the systematic CM error plus 4 standard deviations is within the bound less its margin at every typical combination. On SKY130 that is 1 um (25.3, 20.1 and 17.4 mV predicted at 0.5, 0.75 and 1 um).

After the search every row is predicted at every combination (`settle`). Where the CM error under mismatch is missed there, because the final candidate differs from the one that the matching step judged, the loads are lengthened one grid step and the search runs again. Where the gain is missed, by the search or the final check, the search runs once with each of the input pair, the loads and the second stage one grid step longer, and the least current of those that meet every row is kept. Where none does, the one that came nearest the gain is lengthened further, for up to six rounds. The `high_gain` target case (70 dB at the worst combination, where the committed targets reach 69.4 dB) is met this way (`tests/test_sizing.py`); in run K3 the second stage went to 0.5 um, at 289.6 uA against the 222.5 uA of the committed targets (section "Target cases").

### Refusals

A target that no candidate meets ends the command with one line that names every row that no candidate met, the best figure that any candidate reached with its combination, the aim, and the group or variable that limits it, and writes nothing. A candidate that fails a step is still judged on every searched row, so a refusal names every row, also where the UGBW step fails first. Where the best candidate of a row sits at an end of the Miller capacitor's or a gm/ID range, or at the largest finger count, the line names that end and what sets it (the load, the tables' grid, the headroom or the targets file). Where every row was met by some candidate but never all at once, the rows of the candidate that missed fewest are named. For example, `unreachable` (200 MHz into 5 pF) gives:

    sculpin size: no candidate meets ugbw (best 145.6 at ss, 125 C, 1.62 V against 200; limited by the tail fingers (at most 400), the input pair's gm/ID and the Miller capacitor); phase_margin (...); cmfb_phase_margin (...); supply_current (...); input_capacitance (...)

The final check of every row, including those that the search does not size (the CM error, the output offset and the start-up rows), refuses in the same way, and a garbled or missing targets file, a missing margin, missing tables, a missing sign-off configuration and an unknown kit end the command with one line.

### Noise

The input noise of the least-current design is predicted at every corner of the limits file. Where it misses the aim, the input pair's gm/ID is raised in steps of one up to the top of its range (more gate area at the same current, because flicker noise dominates at 100 kHz), and the whole search runs again with the quiet pair's gm/ID held. The quiet design is kept only if its supply current is within the targets' allowance of the least.

## The SKY130 design

The committed design is the output of run Z7, `python3 -m sculpin size --kit sky130` on commit 049f27a (the global search of this page and the tables with the body axis to 1.0 V), which took 1524 candidates at 108 points. The search chose an input pair at gm/ID 21.4 /V with 4 fingers a side, a second stage at 12.2 /V with 12 fingers, 4 tail fingers and 24 sinks, Miller capacitors of 16.8 um, bypass capacitors of 7.5 um, sense resistors of 77.7 um (the longest of the range) and nulling resistors of 12.6 um. It draws 222.4 uA at its worst combination, against 222.5 uA for the design that the bounded minimisation over the Miller capacitor had found (6 input fingers, 15 second-stage fingers, the same tail and sinks). The predicted worst figures, with the resistors at the card's coefficients, are:

| row | bound | predicted worst | where | margin aimed for | left beyond it | with flat resistors, as ngspice |
|---|---|---|---|---|---|---|
| dc_gain | at least 60 dB | 69.16 dB | ff, 125 C, 1.62 V | 3 | 6.17 | 69.35 dB |
| ugbw | at least 20 MHz | 24.44 MHz | ss, 125 C, 1.62 V | 4 | 0.44 | 25.49 MHz |
| phase_margin | at least 60 deg | 67.66 deg | ff, 125 C, 1.98 V | 5.5 | 2.16 | 71.26 deg (1.8 V) |
| cmfb_phase_margin | at least 50 deg | 58.55 deg | ff, 125 C, 1.8 V | 7.5 | 1.05 | 60.64 deg |
| cm_error | at most 20 mV | 2.49 mV | fs, -40 C, 1.62 V | 5 | 12.5 | |
| cm_error_mismatch (4 sigma) | at most 20 mV | 13.83 mV | tt, 125 C, 1.62 V | 2 | 4.17 | |
| supply_current | at most 400 uA | 222.4 uA | fs, 125 C, 1.98 V | 50 | 128 | |
| output_offset_mismatch (4 sigma) | at most 20 mV | 9.942 mV | tt, -40 C, 1.62 V | 5 | 5.06 | |
| startup_trip | at least 20 mV | 44.0 mV | sf, -40 C, 1.62 V | 5 | 19.0 | |
| startup_trip | at most 400 mV | 67.28 mV | fs, 125 C, 1.98 V | 5 | 328 | |
| startup_trip_mismatch (4 sigma) | at least 20 mV | 31.99 mV | tt, -40 C, 1.62 V | 2 | 9.99 | |
| startup_trip_mismatch (4 sigma) | at most 400 mV | 78.65 mV | tt, 125 C, 1.98 V | 2 | 319 | |
| nulling zero over the crossing (rule) | at least 1 | 1.018 | ss, -40 C, 1.98 V | 0 | 0.018 | |
| least saturation margin (rule) | at least 0 mV | 1.831 mV | fs, -40 C, 1.62 V | 0 | 1.83 | |
| input capacitance (rule) | at most 200 fF | 45.14 fF | sf, -40 C, 1.62 V | 0 | 155 | |

The smaller input pair costs input noise (75.3 nV/rtHz at ss after extraction in run C11, against 64.8 for 6 fingers) and leaves a thinner saturation margin, 1.8 mV at the tail at fs, -40 C and 1.62 V. Neither is a binding row, and the tie-break does not weigh them, because the least current comes first.

### Figure of merit

The figure of merit UGBW x CL / Idd, in the `ac` bench and the `dc` bench's supply current at tt, 27 C and 1.8 V, is 323.2 MHz pF/mA predicted and 303.7 after extraction (32.85 MHz and 216.3 uA, run C11). At its worst combination (ss, 125 C, 1.62 V) it is 224.6 predicted and 221.4 after extraction (23.77 MHz, 214.7 uA). The schematic was not simulated for this figure. The design of the tree before the sizing code gave about 372 at tt, the previous sizing code's design 345 at the last review and 321 in the peer bench, and the best public SKY130 fully differential OTA measured in the same bench about 420. The aim of passing 420 is missed, and `make tc` (run T5) gives the margins with the card's coefficients.

The sense network was the first cause. In a run of the code of this page before the card's coefficients were added and with a CM loop margin of 5 deg (in the working tree, not committed, and not simulated), the searched bypass capacitors and sense resistors gave a design of 173.7 uA at its worst combination and a predicted 430 at tt. Taking the card's temperature coefficients of `res_xhigh_po` then cost that back: the nulling resistor at -40 C is about 1.5 times its value at 125 C, and the nulling zero must stay above the crossing at -40 C while it gives its lead at 125 C. That needs gm6 of about 3.5 times gm1 wherever the zero is lowest, so 24 sinks against 17 and 222 against 174 uA. `zeta` of 2.5 was chosen from runs of 2.0, 2.5, 3.0 and 3.5 of the same code with the CM loop margin of 5 deg, which gave 227, 222, 264 and 230 uA at the worst combination. A nulling resistor that tracks gm6, such as a transistor in triode, or a resistor with a smaller temperature coefficient would remove most of that cost, and neither is in the topology.

## Input noise

The stretch row asks for at most 30 nV/rtHz at 100 kHz. The least-current design predicts 58.1 nV/rtHz at tt and 64.8 at ss, 125 C and 1.62 V (run Z6, and 64.79 after extraction in run C8), mostly flicker noise of the input pair and the loads. Against the earlier design the pair has 6 fingers against 8. The noise step raised the input pair's gm/ID from 22 to 25 (64.8, 50.8, 39.4 and 32.2 nV/rtHz at the worst corner for 22 to 25); at 26 the pair leaves the tables' range at the tail's current, so no quiet design was found and the least-current design is kept. The row stays open in `signoff/pending`.

## Proof

`sculpin proof --kit KIT` compares the predictions for a design with ngspice on its schematic at every corner of the limits file, each at its own supply and temperature (tt, ss, ff, sf and fs on SKY130), with the load of its targets. Its options are `--targets FILE` and `--design FILE` (by default the committed pair), `--out DIR` (by default `build/proof/KIT`) and `--jobs N`. The design file records the digest of the parsed targets it was sized for, and the proof refuses, in one line naming both files, a design whose targets differ from those it is given, or one without that record. Every bench takes the load as the parameter `cload` (2 pF by default, which the sign-off keeps, as the specification states its rows with 2 pF), and the proof sets it to the targets' load in every deck it runs. The predictions are made with the resistors flat, as ngspice simulates them.

| figure | ngspice run |
|---|---|
| gm of every transistor, supply current, saturation margin and its device | `.op` in the `ac` bench's surroundings, with gm, drain current and drain voltage of each device; the margin is formed as the prediction forms it, the drain voltage above the larger of 2 ID/gm and 0.1 V, over the devices that must be saturated |
| gain, UGBW, phase margin | `benches/ac.sp` |
| CM loop margin | `benches/cmfb.sp` |
| input noise | `benches/noise.sp` |
| trip point | `benches/startup.sp` |
| systematic CM error | one cell in the `dc` bench's surroundings at DC, without mismatch |
| CM error and offset spreads | 250 samples at tt: 10 runs of 25 cells in the `dc` bench's surroundings, seeds 1 to 10 |
| trip-point spread | 250 samples at tt: 25 runs of 10 cells on the `startup` bench's ramp, each with its own held outputs, seeds 11 to 35 |
| worst-case spreads | the CM error, offset and trip point formed from the samples' mean and standard deviation with `margins.sigmas`, as the sizing code forms them |

Every operating-point deck holds the nodeset and options of the `ac` bench, and a run that falls back to ngspice's transient operating point, or a cell that settles more than 200 mV from `vcm`, is refused. A standard deviation of 250 samples is known to about 4.5 % (1/sqrt(2 x 249)). The gain is compared as a voltage ratio. The pull-downs `M13A` and `M13B` are off, so their gm is not compared.

Run P6, `python3 -m sculpin proof --kit sky130 --jobs 3 --out build/proof/P6` on commit 2a77ddc, compares the committed design (the 30-sample figures, the first three runs' worth, are in parentheses):

| figure | tt, 27 C, 1.8 V: predicted, ngspice, error | ss, 125 C, 1.62 V: predicted, ngspice, error | ff, -40 C, 1.98 V: predicted, ngspice, error | sf, 27 C, 1.8 V: predicted, ngspice, error | fs, 27 C, 1.8 V: predicted, ngspice, error |
|---|---|---|---|---|---|
| gm_MB0_us | 175.2, 175.2, -0.0 % | 145.3, 145.3, -0.0 % | 202.2, 202.2, -0.0 % | 175.3, 175.3, -0.0 % | 175.2, 175.2, -0.0 % |
| gm_M5_us | 222.1, 222.1, -0.0 % | 183, 183, -0.0 % | 256.9, 256.9, -0.0 % | 223.3, 223.4, -0.0 % | 220.5, 220.5, -0.0 % |
| gm_M1_us | 139.4, 139.9, -0.4 % | 112, 112, -0.0 % | 161.5, 162, -0.3 % | 140.8, 140.9, -0.1 % | 138, 138.9, -0.7 % |
| gm_M2_us | 139.4, 139.9, -0.4 % | 112, 112, -0.0 % | 161.5, 162, -0.3 % | 140.8, 140.9, -0.1 % | 138, 138.9, -0.7 % |
| gm_M3_us | 72.45, 72.47, -0.0 % | 60.14, 60.14, -0.0 % | 85.9, 85.94, -0.0 % | 72.59, 72.59, +0.0 % | 72.26, 72.29, -0.0 % |
| gm_M4_us | 72.45, 72.47, -0.0 % | 60.14, 60.14, -0.0 % | 85.9, 85.94, -0.0 % | 72.59, 72.59, +0.0 % | 72.26, 72.29, -0.0 % |
| gm_M6A_us | 1065, 1065, -0.0 % | 874, 874.1, -0.0 % | 1283, 1283, +0.0 % | 1058, 1059, -0.0 % | 1071, 1071, +0.0 % |
| gm_M6B_us | 1065, 1065, -0.0 % | 874, 874.1, -0.0 % | 1283, 1283, +0.0 % | 1058, 1059, -0.0 % | 1071, 1071, +0.0 % |
| gm_M7A_us | 1432, 1432, -0.0 % | 1185, 1185, -0.0 % | 1657, 1657, -0.0 % | 1424, 1424, -0.0 % | 1440, 1440, +0.0 % |
| gm_M7B_us | 1432, 1432, -0.0 % | 1185, 1185, -0.0 % | 1657, 1657, -0.0 % | 1424, 1424, -0.0 % | 1440, 1440, +0.0 % |
| gm_M5C_us | 442, 442, -0.0 % | 361.9, 361.9, -0.0 % | 511.3, 511.4, -0.0 % | 443, 443.1, -0.0 % | 440.3, 440.4, -0.0 % |
| gm_M8_us | 255.1, 255.8, -0.3 % | 209.1, 209.7, -0.3 % | 293.7, 293.8, -0.1 % | 258.4, 258.8, -0.2 % | 251.5, 252.6, -0.4 % |
| gm_M9_us | 252.3, 252.7, -0.2 % | 204.4, 205, -0.3 % | 291.3, 291, +0.1 % | 250.5, 250.7, -0.1 % | 253.7, 254.3, -0.2 % |
| gm_M10_us | 145.3, 145.3, -0.0 % | 120.8, 120.9, -0.0 % | 171.9, 172, -0.0 % | 146.2, 146.2, -0.0 % | 144.3, 144.3, -0.0 % |
| gm_M11_us | 143.9, 143.9, -0.0 % | 118.7, 118.7, -0.0 % | 170.7, 170.7, -0.0 % | 142.6, 142.6, -0.0 % | 145.1, 145.1, +0.0 % |
| gm_M12_us | 36.41, 36.42, -0.0 % | 29.94, 29.94, +0.0 % | 43.43, 43.44, -0.0 % | 35.54, 35.54, +0.0 % | 37.26, 37.26, -0.0 % |
| gm_M15_us | 36.34, 36.35, -0.0 % | 30.12, 30.12, -0.0 % | 43.25, 43.27, -0.0 % | 36.05, 36.04, +0.0 % | 36.6, 36.62, -0.0 % |
| gm_M16_us | 55.96, 55.97, -0.0 % | 46.29, 46.29, -0.0 % | 64.77, 64.78, -0.0 % | 55.58, 55.59, -0.0 % | 56.31, 56.32, -0.0 % |
| gm_M14_us | 41.86, 42.1, -0.6 % | 33.72, 33.73, -0.1 % | 49.85, 50.12, -0.5 % | 40.87, 41.14, -0.6 % | 42.81, 43.02, -0.5 % |
| idd_ua | 218.4, 218.4, +0.0 % | 217.8, 217.8, -0.0 % | 219.2, 219.2, +0.0 % | 217.1, 217.1, -0.0 % | 219.7, 219.7, +0.0 % |
| gain_db | 72.46, 72.47, -0.0 % | 71.21, 71.21, -0.0 % | 72.78, 72.76, +0.2 % | 71.91, 71.9, +0.1 % | 72.85, 72.87, -0.1 % |
| ugbw_mhz | 34.98, 35.06, -0.2 % | 25.08, 25.05, +0.1 % | 45.04, 45.1, -0.1 % | 35.25, 35.22, +0.1 % | 34.67, 34.85, -0.5 % |
| pm_deg | 81.41, 81.25, +0.2 % | 83.93, 83.81, +0.1 % | 77.83, 77.64, +0.2 % | 81.22, 81.09, +0.2 % | 81.58, 81.4, +0.2 % |
| cmfb_pm_deg | 66.82, 66.76, +0.1 % | 70.78, 70.71, +0.1 % | 62.91, 62.87, +0.1 % | 66.82, 66.77, +0.1 % | 66.82, 66.76, +0.1 % |
| noise_nv | 58.08, 58.06, +0.0 % | 64.75, 64.77, -0.0 % | 55.84, 55.9, -0.1 % | 57.9, 57.93, -0.0 % | 58.26, 58.18, +0.1 % |
| trip_mv | 53.1, 53.15, -0.1 % | 66.04, 66.05, -0.0 % | 45.28, 45.37, -0.2 % | 51.57, 51.66, -0.2 % | 54.7, 54.68, +0.0 % |
| cm_error_mv | 0.6484, 0.7157, -9.4 % | 1.569, 1.579, -0.7 % | 0.4135, 0.4885, -15.4 % | 1.819, 1.852, -1.8 % | -0.501, -0.3988, -25.6 % |
| saturation_mv | 126.6, 126.7, -0.1 % | 62.44, 62.52, -0.1 % | 191.1, 191.1, +0.0 % | 149.8, 149.8, -0.0 % | 103.4, 103.5, -0.2 % |
| cm_sigma_mv | 3.193, 3.103, +2.9 % (30 samples: 4.255, -25.0 %) |  |  |  |  |
| offset_sigma_mv | 2.137, 2.269, -5.8 % (30 samples: 1.869, +14.4 %) |  |  |  |  |
| trip_sigma_mv | 3.209, 3.383, -5.1 % (30 samples: 2.879, +11.4 %) |  |  |  |  |
| cm_error_spread_mv | 13.42, 13.32, +0.8 % (30 samples: 18.34, -26.8 %) |  |  |  |  |
| offset_spread_mv | 8.55, 9.076, -5.8 % (30 samples: 7.475, +14.4 %) |  |  |  |  |
| trip_spread_low_mv | 40.27, 39.71, +1.4 % (30 samples: 40.38, -0.3 %) |  |  |  |  |
| trip_spread_high_mv | 65.94, 66.77, -1.2 % (30 samples: 63.41, +4.0 %) |  |  |  |  |
| saturation_device | M5C, M5C, same device | M5C, M5C, same device | M5C, M5C, same device | M5C, M5C, same device | M5C, M5C, same device |

Every figure is within 20 % of ngspice except the systematic CM error at fs, and within the 2 % aim except the CM error at tt, ff and fs and four of the spreads (2.9 to 5.8 %, against the 4.5 % that 250 samples resolve). The phase margin lies within 0.2 % and the CM loop margin within 0.1 % at every corner, and the supply current, the gain, the noise, the trip point and the saturation margin within 0.5 %.

The systematic CM error is about a millivolt, the difference of the gate voltages of `M8` and `M9`, so a mirror ratio 1 % off moves it by half a millivolt. The kit's corner models shift the threshold by an amount that depends on the total width of each device (the tables reference, "Threshold against width"), which the tables, swept at 8 um, left out until commit a8040dd. Run P5, the same proof on commit a970072 without it, read the CM error 1.2 mV low at sf and 1.1 mV high at fs, the gm of the one-finger start-up devices 2 to 3 % off, and the trip point and supply current 3 and 1 % off, each with opposite signs at sf and fs. With the width the skewed corners agree within 0.1 mV. What remains, 0.07 mV at tt, 0.08 mV at ff and 0.10 mV at fs, is of the size of the lookup's error on a gate voltage; at fs it is 25.6 % of a figure of 0.4 mV, so `sculpin:proof:prediction` stays open in `signoff/pending` with that figure.

Run P4, the proof of commit 7fc5670 at tt, ss and ff with 30 samples, put the spread of the CM error 24 % below ngspice. With 250 samples the prediction lies within 2.9 % (3.19 against 3.10 mV), while the first 30 of the same samples read 4.26 mV, 25 % above it, so the miss of P4 was the estimate's own error.

The phase-margin bias of run P4 (1.8 to 3.1 % high, and the CM loop margin 2.2 to 2.8 %) came from the network. It took the drain charge's derivative against the gate voltage to be Cgd, while in saturation Cdg is about 0.37 of the intrinsic Cgs, so the feedforward through each transistor, and through `M6A` and `M6B` most of all, was missing. Run X1, a script (not committed) that predicted the design of commit 7fc5670 on the tables and passive table of commit e1e4df3 with each part of the network switched in turn, gave the predictions of P4 to the printed digit with the earlier network, and with the full network margins within 0.4 % of the ngspice figures of P4. The charge derivatives alone take 1.5 to 2.4 % off the predicted phase margin and 1.4 to 1.9 % off the CM loop margin at the three points of P4, and the body capacitance of the resistors (2.4 fF for each sense resistor and 8.4 fF for each nulling resistor, half at each end) a further 0.3 and 0.7 %.

`tests/test_sizing_proof.py` runs the proof at the five corners in about 57 s of CPU time (21 s of wall time on 3 cores). It holds every figure at every corner to the 20 % of the specification and, in a second test, to the 2 % aim, each figure past either a strict expected failure that names its error. Each spread must lie within twice the standard error of its own estimate in either direction, and the device of the least saturation margin must be the predicted one. Each of these plausible bugs, planted on a copy, failed at least one test: twice the load in the model, the body-effect term of `M8` and `M9` with the wrong sign, twice the gm of the CM pair, `ibias` left out of the supply current, the detector read at half the supply, the CM spread predicted 25 % high or 75 % low, the least saturation margin taken as the greatest, the PMOS table read at the reversed skewed corner, the CM error with the sense node and `vcm` swapped, the saturation voltage taken as ID/gm, the trip spread without `M12` and `M14`, the upper trip spread without `margins.sigmas`, and the CM error spread formed with the offset's standard deviation. A trip spread that took the threshold mismatch of `M8` alone moved the spread by 1.8 % and passed, below what 250 samples resolve. The test also checks the refusal of a design sized for other targets (another load, another margin, another ratio, a changed digest, a missing record) and the load in every deck of a 0.5 pF proof.

### Target cases

Run K3, `make cases` on commit 2a77ddc (the design and search before this page's), proved each then sized target case at the five corners with its own load; the proof of the cases of run K5 is in `build/cases/proof.md` of that run and is not copied here. The phase margin lies within 0.2 % and the CM loop margin within 0.1 % of ngspice on each of them at every corner. Every figure's error:

#### gain_light_power

| figure | tt, 27 C, 1.8 V: error | ss, 125 C, 1.62 V: error | ff, -40 C, 1.98 V: error | sf, 27 C, 1.8 V: error | fs, 27 C, 1.8 V: error |
|---|---|---|---|---|---|
| gm_MB0_us | -0.0 % | -0.0 % | -0.0 % | -0.0 % | -0.0 % |
| gm_M5_us | -0.0 % | -0.0 % | -0.0 % | -0.0 % | -0.0 % |
| gm_M1_us | -0.4 % | -0.0 % | -0.3 % | -0.1 % | -0.7 % |
| gm_M2_us | -0.4 % | -0.0 % | -0.3 % | -0.1 % | -0.7 % |
| gm_M3_us | -0.0 % | -0.0 % | -0.0 % | +0.0 % | -0.0 % |
| gm_M4_us | -0.0 % | -0.0 % | -0.0 % | +0.0 % | -0.0 % |
| gm_M6A_us | -0.0 % | -0.0 % | -0.0 % | -0.0 % | -0.0 % |
| gm_M6B_us | -0.0 % | -0.0 % | -0.0 % | -0.0 % | -0.0 % |
| gm_M7A_us | -0.0 % | -0.0 % | -0.0 % | -0.0 % | +0.0 % |
| gm_M7B_us | -0.0 % | -0.0 % | -0.0 % | -0.0 % | +0.0 % |
| gm_M5C_us | -0.0 % | -0.0 % | -0.0 % | -0.0 % | -0.0 % |
| gm_M8_us | -0.3 % | -0.3 % | -0.1 % | -0.2 % | -0.4 % |
| gm_M9_us | -0.2 % | -0.3 % | +0.1 % | -0.1 % | -0.2 % |
| gm_M10_us | -0.0 % | -0.0 % | -0.0 % | -0.0 % | -0.0 % |
| gm_M11_us | -0.0 % | -0.0 % | -0.0 % | -0.0 % | +0.0 % |
| gm_M12_us | -0.0 % | +0.0 % | -0.0 % | +0.0 % | -0.0 % |
| gm_M15_us | -0.0 % | -0.0 % | -0.0 % | +0.0 % | -0.0 % |
| gm_M16_us | -0.0 % | -0.0 % | -0.0 % | -0.0 % | -0.0 % |
| gm_M14_us | -0.6 % | -0.1 % | -0.5 % | -0.6 % | -0.5 % |
| idd_ua | +0.0 % | -0.0 % | -0.0 % | -0.0 % | +0.0 % |
| gain_db | -0.0 % | -0.0 % | +0.2 % | +0.1 % | -0.1 % |
| ugbw_mhz | -0.2 % | +0.1 % | -0.2 % | +0.1 % | -0.6 % |
| pm_deg | +0.1 % | +0.1 % | +0.2 % | +0.1 % | +0.1 % |
| cmfb_pm_deg | +0.0 % | +0.1 % | +0.0 % | +0.0 % | +0.0 % |
| noise_nv | +0.0 % | -0.0 % | -0.1 % | -0.0 % | +0.1 % |
| trip_mv | -0.1 % | -0.0 % | -0.2 % | -0.2 % | +0.0 % |
| cm_error_mv | -9.5 % | -0.7 % | -15.4 % | -1.8 % | -25.4 % |
| saturation_mv | -0.1 % | -0.1 % | +0.0 % | -0.0 % | -0.2 % |
| cm_sigma_mv | +2.9 % (30 samples: -25.0 %) |  |  |  |  |
| offset_sigma_mv | -5.8 % (30 samples: +14.4 %) |  |  |  |  |
| trip_sigma_mv | -5.1 % (30 samples: +11.4 %) |  |  |  |  |
| cm_error_spread_mv | +0.8 % (30 samples: -26.8 %) |  |  |  |  |
| offset_spread_mv | -5.8 % (30 samples: +14.4 %) |  |  |  |  |
| trip_spread_low_mv | +1.4 % (30 samples: -0.3 %) |  |  |  |  |
| trip_spread_high_mv | -1.2 % (30 samples: +4.0 %) |  |  |  |  |
| saturation_device | same device | same device | same device | same device | same device |

#### high_gain

| figure | tt, 27 C, 1.8 V: error | ss, 125 C, 1.62 V: error | ff, -40 C, 1.98 V: error | sf, 27 C, 1.8 V: error | fs, 27 C, 1.8 V: error |
|---|---|---|---|---|---|
| gm_MB0_us | -0.0 % | -0.0 % | -0.0 % | -0.0 % | -0.0 % |
| gm_M5_us | -0.0 % | -0.0 % | -0.0 % | -0.0 % | -0.0 % |
| gm_M1_us | -0.3 % | +0.0 % | -0.3 % | -0.1 % | -0.6 % |
| gm_M2_us | -0.3 % | +0.0 % | -0.3 % | -0.1 % | -0.6 % |
| gm_M3_us | -0.0 % | -0.0 % | -0.0 % | -0.0 % | -0.0 % |
| gm_M4_us | -0.0 % | -0.0 % | -0.0 % | -0.0 % | -0.0 % |
| gm_M6A_us | -0.0 % | -0.0 % | -0.0 % | -0.0 % | -0.0 % |
| gm_M6B_us | -0.0 % | -0.0 % | -0.0 % | -0.0 % | -0.0 % |
| gm_M7A_us | -0.0 % | -0.0 % | -0.0 % | -0.0 % | +0.0 % |
| gm_M7B_us | -0.0 % | -0.0 % | -0.0 % | -0.0 % | +0.0 % |
| gm_M5C_us | -0.0 % | -0.0 % | -0.0 % | -0.0 % | -0.0 % |
| gm_M8_us | -0.3 % | -0.3 % | -0.1 % | -0.1 % | -0.4 % |
| gm_M9_us | -0.2 % | -0.3 % | +0.1 % | -0.1 % | -0.2 % |
| gm_M10_us | -0.0 % | -0.0 % | -0.0 % | -0.0 % | -0.0 % |
| gm_M11_us | +0.0 % | -0.0 % | +0.0 % | -0.0 % | +0.0 % |
| gm_M12_us | +0.0 % | +0.0 % | -0.0 % | +0.0 % | -0.0 % |
| gm_M15_us | -0.0 % | -0.0 % | -0.0 % | +0.0 % | -0.0 % |
| gm_M16_us | -0.0 % | +0.0 % | -0.0 % | +0.0 % | -0.1 % |
| gm_M14_us | -0.3 % | +0.1 % | -0.3 % | -0.4 % | -0.3 % |
| idd_ua | +0.0 % | -0.0 % | -0.0 % | -0.0 % | +0.0 % |
| gain_db | -0.1 % | -0.1 % | +0.2 % | +0.1 % | -0.2 % |
| ugbw_mhz | -0.2 % | +0.1 % | -0.2 % | +0.1 % | -0.5 % |
| pm_deg | +0.1 % | +0.1 % | +0.2 % | +0.1 % | +0.2 % |
| cmfb_pm_deg | +0.1 % | +0.0 % | +0.0 % | +0.0 % | +0.1 % |
| noise_nv | +0.0 % | -0.0 % | -0.1 % | -0.0 % | +0.1 % |
| trip_mv | -0.0 % | +0.0 % | -0.1 % | -0.1 % | +0.1 % |
| cm_error_mv | -8.7 % | -0.6 % | -18.1 % | -1.5 % | -42.8 % |
| saturation_mv | -0.1 % | -0.1 % | +0.0 % | -0.0 % | -0.2 % |
| cm_sigma_mv | +2.6 % (30 samples: -25.2 %) |  |  |  |  |
| offset_sigma_mv | -5.7 % (30 samples: +14.6 %) |  |  |  |  |
| trip_sigma_mv | -6.7 % (30 samples: +10.5 %) |  |  |  |  |
| cm_error_spread_mv | +0.4 % (30 samples: -27.0 %) |  |  |  |  |
| offset_spread_mv | -5.7 % (30 samples: +14.6 %) |  |  |  |  |
| trip_spread_low_mv | +1.9 % (30 samples: +0.1 %) |  |  |  |  |
| trip_spread_high_mv | -1.4 % (30 samples: +3.7 %) |  |  |  |  |
| saturation_device | same device | same device | same device | same device | same device |

## Target cases

`tests/cases/targets/` holds ten targets files that differ from the committed one in load (0.5 to 5 pF), UGBW, gain and supply current, each described in its first line. `unreachable` asks for 200 MHz into 5 pF and must be refused. `make cases` sizes each into `build/cases/NAME`, records a refusal with its line, and otherwise writes its schematic, runs the proof with its load, and simulates the schematic by `signoff sim` at every combination of the specification with its load (`--at cload`), with the 30 mismatch samples at tt. The `startup` bench holds its outputs with sources, takes no load and runs apart. A case is judged from signoff's `values.csv`: the worst figure of each row over every combination and sample against its bound and against its aim, the bound moved inward by the case's margin. Every combination and sample must be present and agree with the verdicts that signoff prints, and a case that cannot be judged fails the command; a missed row or a refusal is a result. The table is written to `build/cases/table.md`.

Run K5, `python3 -m sculpin.cases --kit sky130 --jobs 3` on commit 79ac4e5 (the global search, the design of 049f27a and the `dc` bench with Gear integration), took about 19 min of wall time (03:47 to 04:06) while other runs shared the machine. Each case file carries the margins of the committed targets. The supply current is the predicted worst, and the figure of merit is the `ac` bench's UGBW times the load over the `dc` bench's supply current on the schematic. K3 is the same command on commit 2a77ddc, with the bounded minimisation over the Miller capacitor.

| case | load | aims beyond the committed targets | sizing (K5) | ngspice at every combination (K5) | merit at tt, 27 C, 1.8 V | merit at the worst combination | K3 |
|---|---|---|---|---|---|---|---|
| `light_load` | 0.5 pF | | refused: the matching step finds no load length that holds `cm_error_mismatch` at the centre of the ranges (19.05 mV against 18) | | | | refused, 350.6 uA against 350 |
| `gain_light_power` | 1 pF | 68 dB, at most 300 uA | refused: `cmfb_phase_margin` at most 51.86 deg against 57.5, every row met by some candidate | | | | sized, 236.4 uA |
| `high_gain` | 2 pF | 70 dB | sized, 215.5 uA, input pair at 0.75 um | every bound and aim met | 333.8 | 243.2 | sized, 289.6 uA |
| `fast` | 2 pF | 32 MHz | refused: supply current at least 366.2 uA against 350 | | | | refused, 522.9 uA |
| `fast_full_supply` | 2 pF | 28 MHz, at most 400 uA | sized, 292.2 uA | every bound and aim met | 281.2 | 201.6 | refused, 406.2 uA |
| `low_power` | 1 pF | at most 160 uA | refused: UGBW at most 23.26 MHz against 24 and `cmfb_phase_margin` at most 51.26 deg, every row met by some candidate | | | | refused, 236.4 uA |
| `mid_load` | 3.5 pF | | refused: `cmfb_phase_margin` at most 53.99 deg and supply current at least 481 uA | | | | refused, 378.3 uA |
| `heavy_load` | 5 pF | 20.5 MHz, at most 390 uA | refused: supply current at least 492.8 uA against 390 | | | | refused, UGBW at most 20.28 MHz |
| `light_fast_gain` | 0.5 pF | 60 MHz, 68 dB | sized, 310.5 uA | every bound and aim met | 147.2 | 104.3 | refused, UGBW at most 44.84 MHz |
| `unreachable` | 5 pF | 200 MHz | refused: UGBW at most 184.1 MHz, as it must be, with every other row named | | | | refused, 136.8 MHz |

Three cases are sized against two in K3, and every sized case meets every bound and aim in ngspice on its schematic at every combination. `fast_full_supply` and `light_fast_gain` are new, and `high_gain` draws 215.5 uA against 289.6 uA. `gain_light_power`, which K3 sized, is refused. `Search.at` at the point of input gm/ID 22 and second-stage gm/ID 16 with loads of 1 um finds a candidate of 167.2 uA for it that meets every searched row (a script on commit 049f27a, not committed); the final check, with the CM error under mismatch, was not run on that candidate. The matching step judges the loads at the centre of the search's ranges, whose tail and input pair are small, and there it lengthens the loads to 2 um, which costs the CM loop its margin. The same step refuses `light_load` before the search runs. A matching step at the centre's least tail for the UGBW was tried in the working tree on commit 7b12328 (not committed): it kept `gain_light_power` refused and moved the committed design to 229.1 uA with loads of 0.75 um, because the start-up copies `M12` and `M15` follow the loads' length and carry more current when shorter. Raising the Sobol points to 64 and the refined points to 3 was tried the same way and changed none of the refusals. A third attempt on commit 7d9e0db (not committed) shortened the loads one grid step wherever the CM loop margin was missed with loads longer than the targets', and let the matching step start from its nearest length instead of refusing: `gain_light_power` then finds a design at 1 um loads that misses `cm_error_mismatch` (19.52 mV at tt, 125 C, 1.62 V against the 18 mV aimed for), so the loads alternate between 1 and 2 um for the six rounds of lengthening and the case is refused. That case lies between the CM error under mismatch, which longer loads or a larger tail hold, and the CM loop margin, which shorter loads hold, at the least current, and the search does not judge the CM error under mismatch at its points, so it does not raise the tail for it. `light_load` misses the CM loop margin at every length from 4 um down in the same attempt. A fourth attempt, on a copy of commit 75a0488 (not committed), added the CM error under mismatch to the rows that the search judges at its points, with the shortening of the third: the committed targets gave the same design (1528 candidates against 1524), and `gain_light_power` and `low_power` were refused on `cm_error_mismatch` at 19.52 mV after six rounds, `mid_load` on its supply current (395.3 uA against 350) and `light_load` as before. Every refused case stands in `signoff/pending` as `sculpin:sizing:CASE` with its figures; no hand calculation shows any of them out of the topology's reach.

The largest proof error of each sized case is again the systematic CM error at fs or ff (-91.3 % for `fast_full_supply` at fs, 27 C, 1.8 V, of a figure below 3 mV), as for the committed design.

## Planted faults

| fault | row | predicted worst, before the fault run (flat resistors, schematic) | fault run of C11, after extraction | good design (C11) | caught |
|---|---|---|---|---|---|
| `half_width_input_pair` | dc_gain | 69.41 dB at ff, 125 C, 1.62 V | 69.40 dB at ff, 125 C, 1.62 V | 69.34 dB | no |
| `half_width_input_pair_ugbw` | ugbw | 23.45 MHz at ss, 125 C, 1.62 V | 21.97 MHz at ss, 125 C, 1.62 V | 23.77 MHz | no |
| `reversed_cmfb_sense` | cm_error | CM loop gain of at least 11.13 at DC (fs, -40 C, 1.62 V), so the swapped loop is regenerative everywhere | 792 to 989 mV at every combination | 0.93 mV | yes |

The patch of the half-width faults halves 4 fingers to 2 a side, which the layout orders ABBA. Halving the input pair at a fixed tail current raises its gm/ID and lowers its gm by only a few per cent, and its output conductance falls with it, so the gain barely moves. The prediction says that neither half-width fault can fail its row without a design of less margin, and the design is not thinned to catch them. The prediction of the halved UGBW is the schematic's; the extraction lowers it by about 1.5 MHz, as it does for the good design.

## Sign-off

The committed design went through netlist, layout and the whole `signoff run` (run C11 of the design note, on the files of commit 049f27a with the `dc` bench of commit 79ac4e5): every row of the specification and of the project's own configuration is met after extraction, and only the two half-width faults are open. The run before it, C10, without the Gear integration of the `dc` bench, failed the CM error, the supply current and the output offset at one combination (sf, 27 C, 1.62 V) in copy `up` (the design note, "Circuit"). The design note ("Margins") gives every row after extraction with the prediction beside it, and the figures of `make tc` (run T6) with the card's resistor coefficients. The CM loop margin keeps 4.72 deg after extraction (2.87 deg with the card's coefficients) and the UGBW 3.77 MHz (2.81 MHz), the thinnest margins.

## Speed

`make speed` times `python3 -m sculpin size` on one core (`taskset -c 0`) from built tables, three times, for the committed targets, the refused `unreachable` case (which must exit 1) and the `high_gain` case, which needs longer groups. Each run follows a fixed Python loop on the same core (`sum(k * k for k in range(10 ** 7))`), whose time gives the speed of the machine at that moment, and is printed as a ratio to it.

Run B17, `make speed` on commit ac2b59e (the search of commit 049f27a), gave:

| targets | first round | second round | third round |
|---|---|---|---|
| committed | 25.78 s, 29.0 loops | 34.78 s, 25.6 loops | 30.35 s, 32.3 loops |
| `unreachable` (refused) | 9.85 s, 11.6 loops | 11.40 s, 10.9 loops | 11.57 s, 12.6 loops |
| `high_gain` (longer groups) | 171.3 s, 194.7 loops | 170.1 s, 191.2 loops | 180.3 s, 158.1 loops |

The first round ran with nothing else on the machine; pytest shared it during the others. The committed targets take about 26 to 35 s, against the 30 s of the budget and the about 10 loops aimed for, which are missed: the bounded minimisation took 413 candidates in about 7.5 s (run B6), where the global search takes 1524 candidates at 108 points, two passes of the Sobol set because the first design's worst combinations added new ones. `high_gain` runs the whole search once for each group that the gain lengthens, three times in its first round. The step is one process on one core, so its time on 2 cores is the same.
