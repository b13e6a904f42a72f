# fdota on SKY130

`fdota` is a fully differential two-stage Miller OTA with resistive-sense common-mode feedback. It is the amplifier of the fully differential TIA that follows the inverted-current-mirror preamplifier of "A low noise current readout architecture with 160 dB transimpedance gain and 1.3 MHz bandwidth" (sections 2.1 and 2.5). The sizes below are the committed sizing results in `designs/sky130/fdota.toml`, from which `sculpin netlist --kit sky130` writes the schematic. They were set by hand from short ngspice sweeps over the locked corners, because the sizing code is not built yet.

## Circuit

An NMOS input pair with PMOS loads drives a PMOS common-source stage on each side, loaded by an NMOS current sink. Every NMOS current source mirrors the diode `MB0`, which carries the 10 uA that the testbench feeds into `ibias` from `vdd`. The Miller capacitor of each side has a nulling resistor in series. Two equal `res_xhigh_po` resistors, each bypassed by a MIM capacitor, average the outputs at the sense node `cms`. The CM error amplifier `M8`/`M9` compares `cms` with `vcm`. Its diode load `M10` sets the gate of the first-stage loads, so a high output common mode raises the load current, which lifts the first-stage outputs and turns the second stage down.

| device | role | nets (d g s) | W/L (um), fingers | current at tt, 27 C, 1.8 V | gm/ID (1/V) |
|---|---|---|---|---|---|
| MB0 | bias diode | ibias ibias vss | 8/1, 2 | 10.0 uA | 15.9 |
| M5 | input tail | tail ibias vss | 16/1, 4 | 18.8 uA | 15.9 |
| M1, M2 | input pair | d1/d2 inp/inn tail | 24/0.5, 6 | 9.4 uA | 21.5 |
| M3, M4 | first-stage loads | d1/d2 cmc vdd | 20/1, 4 | 9.4 uA | 13.4 |
| M6A, M6B | second stage | outp/outn d1/d2 vdd | 80/0.35, 16 | 92.2 uA | 13.5 |
| M7A, M7B | output sinks | outp/outn ibias vss | 72/1, 18 | 92.0 uA | 15.8 |
| M5C | CM error amplifier tail | ctail ibias vss | 16/1, 4 | 18.7 uA | 15.9 |
| M8, M9 | CM error amplifier pair | cmc/cmr cms/vcm ctail | 16/1, 4 | 9.4 uA | 19.0 |
| M10, M11 | CM error amplifier diodes | cmc/cmr cmc/cmr vdd | 20/1, 4 | 9.4 uA | 13.4 |
| M12 | start-up sense | su cmr vdd | 5/1, 1 | 2.4 uA | 13.4 |
| M15 | start-up mirror | sm cmc vdd | 5/1, 1 | 2.4 uA | 13.4 |
| M16 | start-up diode | sm sm vss | 2/1, 1 | 2.4 uA | 15.8 |
| M14 | start-up sink | su sm vss | 4/1, 2 | 2.4 uA (triode) | |
| M13A, M13B | start-up pull-downs | d1/d2 su vss | 1/0.5, 1 | off | |

| device | role | size |
|---|---|---|
| RZA, RZB | nulling resistors, `res_xhigh_po_1p41` | L = 2 um |
| CCA, CCB | Miller capacitors, `cap_mim_m3_1`, top plate on the resistor side | 20 x 20 um |
| RSA, RSB | CM sense resistors, `res_xhigh_po_0p35` | L = 68 um |
| CSA, CSB | sense bypass capacitors, `cap_mim_m3_1`, top plate on `cms` | 7 x 7 um |

The operating point above was printed by an `.op` of `benches/ac.sp` on the schematic at tt, 27 C and 1.8 V. The supply headroom is tightest at 1.62 V and -40 C, where the PMOS gate-source voltage of the second stage reaches about 1.2 V and the first-stage outputs sit near 0.42 V. The CM error amplifier pair is wide and 1 um long to keep its common source above 0.1 V there, so that its tail stays in saturation.

## Start-up

In the TIA the feedback resistors tie each input to the opposite output, so a cell that powers up with its outputs at 0 V also has its inputs at 0 V and its input pair off. If the first-stage outputs then sit high, the second stage is off and the sinks hold the outputs at 0 V. That state is stable without help. The start-up path detects it by comparing the currents of the two halves of the CM error amplifier. `M12` copies a quarter of the current of `M9` (the `vcm` side) into node `su`, and `M14` sinks half of a quarter of the current of `M8` (the sense side), through `M15` and `M16`. In normal operation both halves carry about the same current, so `su` is pulled low and `M13A`/`M13B` are off. With the outputs near 0 V, `M8` is off, nothing sinks from `su`, and the pull-downs drag the first-stage outputs down until the second stage lifts the outputs. The threshold is a ratio of two currents of the same tail, so it holds where the tail is starved at low supply and -40 C. A first version compared the sense current with a fixed sink from the bias mirror and failed to start in 3 of 30 mismatch samples at ss, -40 C and 1.62 V.

The `dc` bench starts three copies of the cell in the TIA connection (inputs biased only through 1 MOhm resistors from the opposite outputs): one with every node at 0 V while `vdd` ramps, one with the supply up, the outputs and inputs at 0 V and the first-stage outputs at `vdd` (the stuck state above), and one with the outputs and inputs at `vdd`. Without `M13A`/`M13B` the second copy stayed at an output common mode 836 mV below `vcm` at tt, 27 C and 1.8 V.

## Margins on the schematic

Each figure below is the worst of the 45 combinations of the five corners with supplies of 1.62, 1.8 and 1.98 V and temperatures of -40, 27 and 125 C, and for the mismatch row of 30 samples at each of the 9 combinations at tt. Runs: `signoff sim signoff/ota_sky130.toml ac --schematic`, and the same for `cmfb` and `dc`. The figures after extraction are in the sign-off report and `docs/signoff_sky130.md`.

| row | limit | worst on the schematic | where | margin |
|---|---|---|---|---|
| dc_gain | at least 60 dB | 69.9 dB | ff, 125 C, 1.62 V | 9.9 dB |
| ugbw | at least 20 MHz | 27.5 MHz | ss, 125 C, 1.62 V | 7.5 MHz |
| phase_margin | at least 60 deg | 72.4 deg | ff, 125 C, 1.98 V | 12.4 deg |
| cmfb_phase_margin | at least 50 deg | 60.0 deg | ff, 125 C, 1.98 V | 10.0 deg |
| cm_error | at most 20 mV | 2.7 mV | fs, 125 C, 1.62 V | 17.3 mV |
| cm_error_mismatch | at most 20 mV | 10.3 mV | tt, 125 C, 1.62 V, sample 18 | 9.7 mV |
| supply_current | at most 400 uA | 239 uA | fs, 125 C, 1.98 V | 161 uA |

The CM loop crosses unity at 10 to 18 MHz. Its margin is set by the pole at the gate of the first-stage loads, which the diode `M10` drives, so the loads and `M10` carry the same current (a mirror ratio of 1) to keep that pole high.

## Planted faults

| fault | patch | row | figure on the schematic | caught |
|---|---|---|---|---|
| `half_width_input_pair` | input fingers 6 to 3 at 4 um | dc_gain | worst 70.0 dB (good design 69.9 dB) | no |
| `half_width_input_pair_ugbw` | the same | ugbw | worst 25.3 MHz (good design 27.5 MHz) | no |
| `reversed_cmfb_sense` | `cms` and `vcm` swapped at M8/M9 | cm_error | 899 mV at every corner at 1.8 V | yes |

Halving the input pair at a fixed tail current raises its gm/ID, so its gm falls by only about 8 % here and the gain, which is set by the output resistances, does not fall at all. Both half-width faults therefore pass their rows, as finding R3 of the design review expects of a design with normal margin. They stay open in `signoff/pending` with these figures, and the design is not thinned to catch them. The figures were made by a sweep of `benches/ac.sp` on the schematic of the patched design at all 45 combinations (`build/scratch/sweep.py`, not committed) and are repeated by the fault runs of `signoff run`.
