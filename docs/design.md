# fdota on SKY130

`fdota` is a fully differential two-stage Miller OTA with resistive-sense common-mode feedback. It is the amplifier of the fully differential TIA that follows the inverted-current-mirror preamplifier of "A low noise current readout architecture with 160 dB transimpedance gain and 1.3 MHz bandwidth" (sections 2.1 and 2.5). The sizes below are the committed sizing results in `designs/sky130/fdota.toml`, from which `sculpin netlist --kit sky130` writes the schematic. They were chosen from short ngspice sweeps of the whole cell over the locked corners, because the sizing code is not built yet.

## Circuit

An NMOS input pair with PMOS loads drives a PMOS common-source stage on each side, loaded by an NMOS current sink. Every NMOS current source mirrors the diode `MB0`, which carries the 10 uA that the testbench feeds into `ibias` from `vdd`. The Miller capacitor of each side has a nulling resistor in series. Two equal `res_xhigh_po` resistors, each bypassed by a MIM capacitor, average the outputs at the sense node `cms`. The CM error amplifier `M8`/`M9` compares `cms` with `vcm`. Its diode load `M10` sets the gate of the first-stage loads, so a high output common mode raises the load current, which lifts the first-stage outputs and turns the second stage down.

| device | role | nets (d g s) | W/L (um), fingers | current at tt, 27 C, 1.8 V | gm/ID (1/V) |
|---|---|---|---|---|---|
| MB0 | bias diode | ibias ibias vss | 8/1, 2 | 10.0 uA | 15.9 |
| M5 | input tail | tail ibias vss | 20/1, 5 | 23.5 uA | 15.9 |
| M1, M2 | input pair | d1/d2 inp/inn tail | 24/0.5, 6 | 11.7 uA | 21.1 |
| M3, M4 | first-stage loads | d1/d2 cmc vdd | 10/0.5, 2 | 11.7 uA | 12.5 |
| M6A, M6B | second stage | outp/outn d1/d2 vdd | 80/0.35, 16 | 92.2 uA | 13.5 |
| M7A, M7B | output sinks | outp/outn ibias vss | 72/1, 18 | 92.1 uA | 15.8 |
| M5C | CM error amplifier tail | ctail ibias vss | 20/1, 5 | 23.3 uA | 15.9 |
| M8, M9 | CM error amplifier pair | cmc/cmr cms/vcm ctail | 16/1, 4 | 11.8 uA | 18.2 |
| M10, M11 | CM error amplifier diodes | cmc/cmr cmc/cmr vdd | 10/0.5, 2 | 11.8 uA | 12.5 |
| M12 | start-up sense | su cmr vdd | 2.5/0.5, 1 | 3.6 uA | 11.6 |
| M15 | start-up mirror | sm cmc vdd | 2.5/0.5, 1 | 3.5 uA | 11.7 |
| M16 | start-up diode | sm sm vss | 2/1, 1 | 3.5 uA | 14.1 |
| M14 | start-up sink | su sm vss | 4/1, 2 | 3.6 uA (triode) | |
| M13A, M13B | start-up pull-downs | d1/d2 su vss | 1/0.5, 1 | off | |

| device | role | size |
|---|---|---|
| RZA, RZB | nulling resistors, `res_xhigh_po_5p73` | L = 8 um |
| CCA, CCB | Miller capacitors, `cap_mim_m3_1`, top plate on the resistor side | 20 x 20 um |
| RSA, RSB | CM sense resistors, `res_xhigh_po_0p35` | L = 68 um |
| CSA, CSB | sense bypass capacitors, `cap_mim_m3_1`, top plate on `cms` | 7 x 7 um |

The operating point above was printed by an `.op` of `benches/ac.sp` on the schematic at tt, 27 C and 1.8 V. The supply headroom is tightest at 1.62 V and -40 C, where the PMOS gate-source voltage of the second stage reaches about 1.2 V and the first-stage outputs sit near 0.42 V. The CM error amplifier pair is wide and 1 um long to keep its common source above 0.1 V there, so that its tail stays in saturation. The first-stage loads and the CM diodes are 0.5 um long, which lowers their gate-source voltage and keeps the pole at `cmc` high (see below).

The nulling resistors are wide and 8 um long rather than 1.41 um wide and 2 um long, for the same resistance. The kit's `res_xhigh_po` model has a negative quadratic voltage coefficient, so the resistance of its body turns negative once the voltage across it exceeds about 9.1/(1.304 Efac), where Efac is close to 1/L. For a 2 um body that is about 16 V. A Newton iterate of a fast transient can reach it, and the simulator then held a false state in which `za` ran hundreds of volts below ground and the outputs sat below ground. This was seen in the `dc` bench at steps of 4 ns and more, at some corners. At 8 um the turning point lies near 56 V (`tests/test_nulling_resistor.py` checks this figure, and checks the formula against the model at 10 V). A 10 ns step still threw the node past it in 2 of 270 mismatch runs on the extracted netlist, so the `dc` bench also holds a tight truncation tolerance, with which it gives the figures of 2 ns steps.

## Start-up

In the TIA the feedback resistors tie each input to the opposite output, so a cell that powers up with its outputs at 0 V also has its inputs at 0 V and its input pair off. If the first-stage outputs then sit high, the second stage is off and the sinks hold the outputs at 0 V. That state is stable without help. The start-up path detects it by comparing the currents of the two halves of the CM error amplifier. `M12` copies a quarter of the current of `M9` (the `vcm` side) into node `su`. `M15` copies a quarter of the current of `M8` (the sense side) into the diode `M16`, and `M14`, twice the size of `M16`, can sink half the current of `M8` from `su`. In normal operation both halves carry about the same current, so `su` is pulled low and `M13A`/`M13B` are off. With the outputs near 0 V, `M8` is off, nothing sinks from `su`, and the pull-downs drag the first-stage outputs down until the second stage lifts the outputs. The threshold is a ratio of two currents of the same tail, so it holds where the tail is starved at low supply and -40 C. A first version compared the sense current with a fixed sink from the bias mirror and failed to start in 3 of 30 mismatch samples at ss, -40 C and 1.62 V.

The `dc` bench starts three copies of the cell in the TIA connection (inputs biased only through 1 MOhm resistors from the opposite outputs): one with every node at 0 V while `vdd` ramps, one with the supply up, the outputs and inputs at 0 V and the first-stage outputs at `vdd` (the stuck state above), and one with the outputs and inputs at `vdd`. Without `M13A`/`M13B` the second copy stays 899 mV below `vcm` at tt, 27 C and 1.8 V, and at ss, -40 C and 1.62 V all three copies stay 447 to 809 mV below it; with them every copy settles within 2.5 mV at both points (`tests/test_startup.py`).

## Margins

Each figure below is the worst of the 45 combinations of the five corners with supplies of 1.62, 1.8 and 1.98 V and temperatures of -40, 27 and 125 C. The mismatch row takes 30 samples at each of the 9 combinations at tt, and each sample holds three copies of the cell with draws of their own. The schematic figures come from `signoff sim signoff/ota_sky130.toml BENCH --schematic` for `ac`, `cmfb` and `dc`, the extracted ones from the whole run `signoff run signoff/ota_sky130.toml` on the same design (SIGNOFF OPEN, with only the two half-width faults open).

| row | limit | schematic | after extraction | where (extracted) | margin after extraction |
|---|---|---|---|---|---|
| dc_gain | at least 60 dB | 67.21 dB | 67.21 dB | ff, 125 C, 1.62 V | 7.21 dB |
| ugbw | at least 20 MHz | 33.23 MHz | 31.14 MHz | ss, 125 C, 1.62 V | 11.14 MHz |
| phase_margin | at least 60 deg | 69.08 deg | 68.19 deg | ff, 125 C, 1.98 V | 8.19 deg |
| cmfb_phase_margin | at least 50 deg | 67.69 deg | 60.71 deg | ff, 125 C, 1.98 V | 10.71 deg |
| cm_error | at most 20 mV | 3.97 mV | 3.98 mV | fs, 125 C, 1.62 V | 16.02 mV |
| cm_error_mismatch | at most 20 mV | 13.77 mV | 13.75 mV | tt, 125 C, 1.62 V, sample 13 | 6.25 mV |
| supply_current | at most 400 uA | 251.7 uA | 250.2 uA | ff, 125 C, 1.98 V | 149.8 uA |

The layout is clean in DRC (the kit's KLayout deck and Magic's full rules), matches its schematic in LVS with sizes, and has an area of 13156 um2 and 569 fF of wiring capacitance in that run. The extracted cell carries wiring capacitance only (`parasitics = "c"`, the default of `signoff`), so wire resistance is not in these figures.

The margin of the CM loop is set by the pole at `cmc`, the gate of the first-stage loads, which the diode `M10` drives. The loads and `M10` carry the same current (a mirror ratio of 1) and are 0.5 um long, which put that pole high. With 1 um loads the CM margin after extraction was 53.5 deg. The mismatch row has the thinnest margin, because the CM error is set by the offset of the error amplifier, whose 0.5 um diodes match less well than longer ones would.

## Planted faults

| fault | patch | row | faulted worst after extraction | good design | caught |
|---|---|---|---|---|---|
| `half_width_input_pair` | input fingers 6 to 3 at 4 um | dc_gain | 67.04 dB | 67.21 dB | no |
| `half_width_input_pair_ugbw` | the same | ugbw | 28.24 MHz | 31.14 MHz | no |
| `reversed_cmfb_sense` | `cms` and `vcm` swapped at M8/M9 | cm_error | 989 mV (all 45 combinations fail) | 3.98 mV | yes |

Halving the input pair at a fixed tail current raises its gm/ID, so its gm falls by only about 9 % here, and the gain, which the output resistances set, falls by 0.2 dB. Both half-width faults therefore pass their rows, as finding R3 of the design review expects of a design with normal margin. They stay open in `signoff/pending` with these figures, and the design is not thinned to catch them. The figures are those of the fault runs of the whole sign-off run above.
