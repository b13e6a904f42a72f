# gm/ID tables

The sizing code reads the small-signal behaviour of each transistor from tables rather than from the model cards. Each MOS table holds one device of a kit at one process corner and one temperature, per unit width, on a grid of length, gate, drain and body voltage. The passive tables hold the resistance per square of the kit's high-resistance poly and the capacitance per area of its MIM capacitor at every resistor and capacitor corner and temperature. Both are swept in batch ngspice by `sculpin tables --kit KIT` into `build/tables/KIT/`, which CI rebuilds from source on every run.

## Grid

| | SKY130 | SG13G2 |
|---|---|---|
| devices | `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` | `sg13_lv_nmos`, `sg13_lv_pmos` |
| swept transistor | 2 fingers of 4 um (`nf=2`) | 2 fingers of 4 um (`ng=2`) |
| lengths (um) | 0.15, 0.25, 0.35, 0.5, 0.75, 1, 2, 4 | 0.13, 0.25, 0.35, 0.5, 0.75, 1, 2, 4 |
| gate and drain voltage | 0 to 2.0 V in steps of 25 mV | 0 to 1.35 V in steps of 25 mV |
| body voltage | 0 to 1.0 V in steps of 0.25 V | 0 to 0.8 V in steps of 0.2 V |
| drain voltage of the noise columns | 0 to 2.0 V in steps of 200 mV | as the other columns |
| process corners | tt, ss, ff, sf, fs | tt, ss, ff, sf, fs |
| temperatures | -40, 27 and 125 C | -40, 27 and 125 C |

The process corners are read from the `[[corner]]` entries of the copied limits file, so the tables follow the specification. Resistors and capacitors are typical in the MOS tables. Every voltage is a magnitude taken from the source, so a PMOS table is indexed by its source-gate, source-drain and body-source voltages.

The body axis reaches vcm at the highest supply of the limits file, 0.99 V of 1.98 V on SKY130 and 0.66 V of 1.32 V on SG13G2. The body voltage of an input pair is vcm less the pair's gate-source voltage, so it never lies past that point, but it comes close in weak inversion at a fast corner: an SG13G2 NMOS pair at gm/ID 27 has its source at 0.51 V at ff, 125 C and 1.32 V. The lookup refuses a body voltage past the axis, and `tests/test_tables.py` checks the top of the axis against the limits file. The lookup interpolates quadratically through three body points, so the axis keeps steps of 0.25 and 0.2 V, at which the proof below holds its bounds.

The swept transistor is drawn as the design draws its devices, with fingers of 4 um and the drain between two of them. ngspice selects a SKY130 model bin by the width of one finger, and 4 um lies inside the 3 to 5 um bins of both devices, so every length of the grid is evaluated in the bin that the design's fingers use. A finger width outside that bin needs a table of its own.

The noise columns of SKY130 are swept on a drain grid of 200 mV, not 25 mV. BSIM4 in ngspice gives no noise density at an operating point, so each point of those columns is a noise analysis of its own, which costs about ten points of the DC sweep. A noise analysis of one drain voltage over the whole gate grid takes about 2 s for the eight lengths and five body voltages of one device and corner, so the 81 drain voltages of the 25 mV grid would take the SKY130 tables to about 15 min on 2 cores against their budget of 3 min (see "Budget"). This is an open item (`sculpin:tables:sky130` in `signoff/pending`). These ways were timed on one core for the SKY130 NMOS at tt:

| attempt | cost |
|---|---|
| a noise analysis a point in circuits of two lengths, the chosen generators written as text (`wrdata`) | 1.6 ms an analysis, 46 s a device and corner on a 100 mV drain grid |
| one circuit holding every gate voltage at once (6 lengths, 3 body voltages, 81 gate voltages: 1458 transistors), one noise analysis a drain voltage | 0.9 ms a transistor and point, about four times the cost of small circuits |
| circuits of four lengths, the whole noise plot written in binary, with three body voltages | about 1 s a drain voltage, 11 s a device and corner on the 200 mV grid |
| the same with five body voltages (20 transistors a circuit) | 30 s a device and corner, 12.5 s of it in the kernel |
| circuits of three lengths of five body voltages (15 transistors), as built | about 2 s a drain voltage, 21 s a device and corner |

The last three rows were timed one after the other with `taskset -c 5 ngspice -b` on the noise part of the sweep deck, while other work ran on the machine. With 20 transistors a circuit, glibc gave the top of ngspice's heap back to the kernel each time a noise plot was destroyed and took it again for the next, so a noise circuit holds at most 15 transistors (`NOISE_TRANSISTORS` in `sculpin/tables.py`). Raising glibc's trim threshold (`MALLOC_TRIM_THRESHOLD_`) in the environment of ngspice removed the cost as well.

The DC sweep cannot carry the noise, because the BSIM4 model of ngspice lists no noise density among its operating-point outputs. PSP, the SG13G2 model, gives its noise densities at every operating point, so those columns share the full grid.

## Columns

| column | unit | taken from the model outputs |
|---|---|---|
| `id_w` | A/um | drain current |
| `gm_w`, `gds_w`, `gmb_w` | S/um | transconductance, output conductance, body transconductance |
| `cgg_w` | F/um | gate capacitance: intrinsic `cgg` plus the gate-source, gate-drain and gate-body overlaps |
| `cgs_w`, `cgd_w` | F/um | gate-source and gate-drain capacitance, intrinsic plus overlap, as capacitances (positive) |
| `cdd_w` | F/um | drain capacitance: intrinsic, gate-drain overlap and drain junction |
| `css_w` | F/um | source capacitance: intrinsic, gate-source overlap and source junction |
| `cdg_w`, `csg_w` | F/um | minus the derivative of the drain (source) charge against the gate voltage, intrinsic plus overlap |
| `cds_w`, `csd_w` | F/um | minus the derivative of the drain charge against the source voltage, and of the source charge against the drain voltage, intrinsic only; negative in saturation |
| `vth` | V | threshold voltage, as a magnitude |
| `sth_w` | A^2/Hz/um | thermal noise density of the drain current |
| `sfl_w` | A^2/Hz/um | flicker noise density of the drain current at 1 Hz |
| `ef` | | flicker exponent, so the flicker density at f is `sfl_w / f**ef` |

The capacitance columns are the charge derivatives among gate, drain and source with the body held: the diagonal ones as dQ/dV of a terminal's own charge, the others as -dQi/dVj. Both models report their intrinsic capacitances apart from the overlap and junction capacitances, so a table that stored `cgg` alone would be about 20 % short of the gate capacitance that the Miller and input poles see. BSIM4 in ngspice gives the intrinsic derivatives as dQi/dVj (so `cgs` and `cgd` are negative), while PSP gives -dQi/dVj. The charge model is not reciprocal: in saturation the drain charge follows the gate, with Cdg about 0.37 of the intrinsic Cgs on SKY130, while Cgd holds little more than the overlap. A network that took Cdg as Cgd, as the sizing code's did before these columns, misses a feedforward path through each transistor, which read the phase margins of `fdota` 2 to 3 % high. `tests/test_table_proof.py` compares the columns with the currents of an AC run.

The SKY130 noise analyses keep each generator apart. The drain current of every transistor flows through its own sense source and is copied into a 1 ohm output, so the contribution of the channel thermal generator (`id`) and of the flicker generator (`1overf`) reads directly as a current density. They are taken at 1 kHz and 100 kHz, and the flicker exponent follows from the two. On SG13G2 the columns are PSP's `sid`, `sfl` and its flicker exponent.

## Threshold against width

The swept transistor has one total width, 8 um, while the design's devices have 1 to 24 fingers. At the skewed corners the SKY130 transistor subcircuits (`continuous/models_fet.spice`) shift `vth0` by a `delvto` that falls with the total width W, for the NMOS `sw_vth0 (0.008·8/L + 0.992) (0.035·7/W + 0.965) (0.001·56/(W L) + 0.999)` and for the PMOS `sw_vth0 (0.023·8/L + 0.977) (0.028·7/W + 0.972) (0.0005·56/(W L) + 0.9995)`, with `sw_vth0` from the corner's `parameters_fet_CORNER.spice` (0 at tt). At sf and L = 1 um one finger of the NMOS has a threshold 1.08 mV below the table's and carries 1.0 % more current per um at VGS = 0.75 V, and 24 fingers carry 0.9 % less.

Each device and corner therefore has a second, small run. It holds every grid length at total widths of 1, 2, 8 and 32 fingers of 4 um (4 to 128 um), with gate and drain at 0.6 of the grid's top voltage (1.2 V on SKY130, 0.81 V on SG13G2) and the body at the source, and reads the `vth` output of each at every temperature of the tables. The table's array `vth_slope` (V um, one value for each length) is the least-squares slope of the threshold magnitude against 1/W through the point of the table's own width. A device of total width W behaves as the table's device with its gate voltage lowered by `vth_slope (1/W - 1/8 um)`. A point that lies more than 0.1 mV off its line fails the sweep of that device and corner, because the model moves the gate by the line alone. The largest distance in the built SKY130 tables is 0.06 mV, at L = 0.15 um, where the product of the two width terms of `delvto` bends the line most.

| | L = 0.15 um | L = 0.5 um | L = 1 um | L = 4 um |
|---|---|---|---|---|
| SKY130 NMOS, sf and fs | -23.9 and +23.9 mV um | -10.8 and +10.8 mV um | -8.6 and +8.6 mV um | -7.0 and +7.0 mV um |
| SKY130 NMOS, ss and ff | +13.3 and -13.3 mV um | +6.0 and -6.0 mV um | +4.8 and -4.8 mV um | +3.9 and -3.9 mV um |
| SKY130 PMOS, sf and fs | +31.1 and -31.0 mV um | +12.6 and -12.6 mV um | +9.6 and -9.6 mV um | +7.7 and -7.7 mV um |
| SKY130 PMOS, ss and ff | +8.4 and -8.4 mV um | +3.4 and -3.4 mV um | +2.6 and -2.6 mV um | +2.1 and -2.1 mV um |

These are the slopes at 27 C; at -40 and 125 C they differ by less than 0.07 mV um. At tt no SKY130 slope reaches 0.001 mV um, and every SG13G2 slope is zero at every corner, because PSP's corner shifts do not depend on the total width. The width runs take about 0.27 s of one core for each SKY130 device and corner and 0.17 s for each of SG13G2, 2.7 and 1.7 s of a kit's tables, whose whole sweep takes about 150 and 47 s of CPU time.

## Files

| file | contents |
|---|---|
| `DEVICE.CORNER.tTEMP.npz` | one float32 array per column, indexed (length, body, gate, drain), the array `vth_slope` indexed by length, and `meta`, a JSON record of the kit, device, corner, temperature, width, fingers, grid, units, ngspice version and the widths, bias and tolerance of the width runs |
| `passive.json` | the passive tables, with the method of each measurement |
| `index.json` | what was swept, in how many seconds and on how many workers |

`index.json` is written last, and the folder is renamed into place only when every sweep has finished. A sweep that fails names its device and corner, removes the kit's tables and leaves its runs in `build/tables/KIT.failed/`.

## Lookup

`sculpin.lookup.look` gives one quantity at one bias point in a single call, in the manner of the gm/ID starter kit's `look_up`:

    from sculpin import lookup
    lookup.look("sky130", "sky130_fd_pr__nfet_01v8", "id_w", L=0.5, gm_id=15, vds=0.9)
    lookup.look("sky130", "sky130_fd_pr__nfet_01v8", "ft", corner="ss", temp=125, L=0.5, vgs=0.7, vds=0.9, vsb=0.2)

The quantities are the columns above and `gm_id` (1/V), `gm_cgg` (rad/s), `ft` (Hz), `gm_gds`, `noise_w` (A^2/Hz/um at a given `frequency`) and `vgs`. With `gm_id` in place of `vgs`, the gate voltage is found first on the branch above the peak of gm/ID. `lookup.spread` gives the least and greatest of a quantity over corners and temperatures and where each falls. With `width` (the total width in um) the quantity is that of a device of that width: every column is read at the gate voltage less the threshold shift, `vth` is raised by the shift, and the gate voltage found from `gm_id` is raised by it. Without `width` the table's own device is read.

Between grid points the value is interpolated linearly in log L and quadratically through three grid points in body, gate and drain voltage. Quantities that span decades are interpolated as asinh of the value over a small scale, which is logarithmic where they are large and linear near zero. A request outside the grid in any of the four voltages or in length is refused, as is a temperature or corner that the tables do not hold, a missing or damaged file, a file without `vth_slope` (written before the width runs) and a file whose record names another device, corner or temperature.

## Passive tables

The resistance per square is the slope of resistance against L/W over lengths of 4, 16 and 64 um at each resistor width that the design may use, with 0.1 V across the resistor, and the head resistance is half the intercept. The capacitance from the resistor to its body comes from the AC current into both ends at once at 1 MHz, as the slope against length (`cpar_ff_um`) and the intercept (`cpar0_ff`) at each width. The kits' models place half of it at each end, which the sizing code's network does too. On SKY130 it is the poly-to-substrate capacitance of the combined library, 0.106 fF/um² over the effective width and the length plus 2.08 um, so 2.4 fF for each 75.9 um sense resistor and 8.4 fF for each 11.9 um nulling resistor. On SG13G2 `rhigh` has its own area and perimeter terms. `tests/test_passive.py` compares the table with both formulas, read from the model files, and `tests/test_table_proof.py` compares the built table with them. The sweep runs each resistor corner with the capacitor corner of its pair, and the SKY130 poly capacitance follows the capacitor corner's `sw_fox_poly_cap`, so the table holds it under the resistor corner of the pair; a limits file that paired a high resistor with a low capacitor would read the wrong body capacitance. The MIM capacitance per area and per perimeter come from the AC current of squares of 7, 14 and 28 um at 1 MHz. `tests/test_passive.py` compares both with the sheet resistance and capacitance density that the kits' model files state, at every corner, and `tests/test_table_proof.py` does so for the built `passive.json` at the typical corner.

ngspice does not apply the temperature coefficients of the `res_xhigh_po` model card to its body, because the body resistance is an expression of node voltages, so the SKY130 table holds the same resistance per square at -40, 27 and 125 C. The heads are constant resistors, and ngspice applies their own coefficients to them. The table keeps what ngspice simulates, and `passive.resistance` (and with it `Model.resistance` of the sizing code) scales the body to the card. The body is the table's resistance per square over the squares of the effective length, l - 0.0592 um, and it is multiplied by 1 + tc1 dT + tc2 dT² about tnom. The coefficients are read from the card of the resistor corner when the process first asks for them.

| resistor corner | rs (ohm) | tc1 = -1.47e-3 - 5e-7 rs (1/K) | tc2 (1/K²) | tnom (C) | body at -40 C | body at 27 C | body at 125 C |
|---|---|---|---|---|---|---|---|
| low | 1700 | -2.32e-3 | 2.7e-6 | 25 | 1.1622 | 0.9954 | 0.7950 |
| typ | 2000 | -2.47e-3 | 2.7e-6 | 25 | 1.1720 | 0.9951 | 0.7800 |
| high | 2300 | -2.62e-3 | 2.7e-6 | 25 | 1.1817 | 0.9948 | 0.7650 |

The sizing code therefore designs for the resistor that silicon has, while the sign-off simulates the flat resistor that ngspice gives. The slope that `passive.extreme` reports for rsq is scaled in the same way. `passive.resistance(..., card=False)` gives the flat resistance, for a comparison with ngspice. The SG13G2 `rhigh` needs no such step, because its r3_cmc model applies tc1 = -2.3e-3 and tc2 = 2.1e-6 about 27 C to the body and to the contacts in ngspice. A 0.5 by 10 um and a 2 by 40 um `rhigh`, swept from -40 to 125 C at 0.1 V, followed 1 + tc1 dT + tc2 dT² to 5 digits (1.16353 at -40 C and 0.79477 at 125 C).

`tests/test_passive.py` holds the coefficients read off the card, a resistance by hand at each end of the temperature range, and the lookup of a swept table against the card at -40 and 125 C for both kits. The two cases that expect the swept SKY130 table itself to follow the card stay in as expected failures.

### Temperature run

`make tc` runs the `ac`, `cmfb` and `dc` benches through `signoff sim` at the hottest and coldest temperature of the limits file (125 and -40 C), at every corner and supply, with the bodies scaled to the card and again flat, on the schematic and on the extracted layout. The bodies are scaled through the instance length, which is set to 0.0592 + f (l - 0.0592) um for the body factor f of the corner's resistor corner, because signoff matches the given extracted netlist with the schematic by size and the subcircuit offers no other handle on the body. The poly capacitance of the ends follows the length, by less than 1 fF on the present design. Each resistor corner and temperature is one run, so 24 runs in all, which take about 2.5 min on 4 cores.

`signoff/ota_sky130.toml` takes the schematic and the extracted netlist from the variables `schematic` and `extracted`, whose defaults are the built schematic and Magic's own extraction, so the run sets both with `-D`. The run extracts the layout with `signoff extract`, writes the netlists and runs to `build/tc/KIT/`, and gives every figure, flat and scaled, in `build/tc/KIT/report.md`. It prints each missed figure as `sculpin:tc:KIT:ROW` with its value, limit and combination, and exits 1 once the report is written, as `signoff sim` does for a missed row, so `make test` and CI fail on it. It also fails where a run cannot be judged: a missing netlist, a failed extraction, a signoff error, a row without a verdict, a value that is missing or cannot be read, or a verdict of signoff that its own values or exit code contradict. `tests/test_tc.py` covers these with a stand-in for signoff.

## Proof

At one bias point of each device, in saturation and between grid points in gate, drain and body voltage, the lookup is compared with a direct ngspice run of a transistor of four fingers of 4 um, twice the table's, as the design draws its devices, at -40, 27 and 125 C. The drain current, gm, gmb, gds and the threshold voltage come from `.op`, the noise density from `.noise` of the lone transistor at 1 kHz, 100 kHz and 10 MHz, and the capacitances from three AC runs at 1 MHz that drive the gate, the drain and the source in turn: Im(I)/(2 pi f V) at each terminal gives a column of the charge matrix. The noise output is the drain current through a CCVS of 1 ohm, which the table sweeps do not use. The bounds are 2 % for current, conductances, threshold and noise, and 5 % for the capacitances, in saturation and in triode (VDS = 60 mV) at two and four fingers. In saturation Csd is a residual of about 0.1 % of Css, so it is held to 1 % of Css instead. A further test reads every table of both kits: Cgg, Cdd and Css must be positive everywhere, and Cgs, Cgd, Cdg and Csg must not be negative in saturation (VDS above VGS - Vth by 0.15 V, four kT/q at 125 C); Cds and Csd change sign with the bias and are only required to be finite.

Run P6, `python3 -m pytest -q tests/test_table_proof.py` on the tables of commit e1e4df3, gave these errors of the new columns in percent, in saturation at two and four fingers and in triode at two and four:

| device | Cgs | Cdg | Cds | Csg | Css |
|---|---|---|---|---|---|
| `sky130_fd_pr__nfet_01v8` | +0.2, +0.2, +0.2, +0.2 | -0.2, -0.1, -0.4, -0.4 | -0.4, -0.4, -0.8, -0.8 | +0.5, +0.4, +0.1, +0.1 | +0.6, +0.7, +0.5, +0.5 |
| `sky130_fd_pr__pfet_01v8` | +0.1, +0.1, -0.5, -0.5 | +0.1, +0.1, +0.7, +0.7 | +0.3, +0.3, -1.7, -1.7 | +0.1, +0.1, +0.3, +0.3 | +0.2, +0.2, -0.1, -0.1 |
| `sg13_lv_nmos` | 0.0, +1.5, 0.0, +1.8 | -0.7, +2.5, -0.2, +1.8 | -0.8, -0.8, -0.3, -0.3 | +0.5, +2.9, +0.2, +2.2 | +0.4, +5.5, +0.2, +5.6 |
| `sg13_lv_pmos` | 0.0, +0.8, +0.1, +0.9 | 0.0, +1.7, 0.0, +1.0 | 0.0, 0.0, +0.2, +0.2 | 0.0, +1.2, 0.0, +1.0 | 0.0, +3.9, +0.1, +4.2 |

The threshold voltage agrees within 0.05 % everywhere. On the body grid of 0, 0.3 and 0.6 V of that run, gmb agreed within 1.6 % (the SKY130 devices at -40 C) and the SKY130 PMOS noise at -40 C lay 2.19 % high at 100 kHz and 10 MHz, from the body voltage between grid points. On the grid of 0.25 V steps, on the tables of commit 1cbca24, they lie within 0.97 and 1.35 %. The SKY130 PMOS Csd in triode is 6.7 % off, from the drain and body voltages between grid points, and stays in as an expected failure. On SG13G2 the four-finger Css lies 5.5 % above the table in saturation and triode, as Cgd and Cdd do (below). The sign test found three places where the model itself, checked by an AC drive, gives a capacitance of the wrong sign: the SKY130 Css near VDS = 0 at long lengths (down to -0.60 fF/um for the PMOS), and the SKY130 PMOS Cgd at 0.15 um and high drain voltage (-3 % of Cgg). They stay in as expected failures. The lookup interpolates through the VDS = 0 row, so a device biased within a few millivolts of it would read a wrong Css; no device of `fdota` sits there.

The figures below are the errors of the earlier columns in percent, from run P1, the lookup of commit d8eefc5 on the tables of run T1 (see the budget note), against the direct runs of `tests/test_table_proof.py`. The last two columns compare with a transistor of two fingers.

| device | id | gm | gds | noise 1 kHz | noise 100 kHz | noise 10 MHz | Cgg | Cgd | Cdd | Cgd, 2 fingers | Cdd, 2 fingers |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `sky130_fd_pr__nfet_01v8` | -0.50 | -0.60 | -0.26 | -0.89 | -0.90 | -1.06 | +0.16 | -0.01 | -0.02 | -0.01 | +0.00 |
| `sky130_fd_pr__pfet_01v8` | +0.82 | +0.95 | +0.82 | +1.03 | +1.53 | +1.60 | +0.06 | +0.00 | +0.03 | +0.00 | +0.03 |
| `sg13_lv_nmos` | +0.00 | -0.00 | +0.00 | +0.00 | -0.01 | -0.26 | +2.51 | +10.94 | +7.67 | +0.00 | -0.21 |
| `sg13_lv_pmos` | +0.05 | +0.04 | +0.07 | +0.09 | +0.09 | +0.05 | +1.15 | +6.20 | +4.48 | +0.00 | +0.00 |

The bias points are (L = 0.5 um, VGS = 0.71 V, VDS = 0.93 V, VSB = 0.1 V) for the SKY130 NMOS, VSG 0.83 V with the same other voltages for its PMOS, and (0.5 um, 0.47 V, 0.61 V, 0.1 V) and (0.5 um, 0.53 V, 0.61 V, 0.1 V) for the SG13G2 NMOS and PMOS. The SKY130 errors come mostly from the coarse body grid. With linear interpolation in body voltage they reached 3 % in gm and 5 % in noise at the same points, which is why the body and gate axes are interpolated quadratically.

Between grid lengths the lookup is linear in log L. At 0.6 and 1.5 um, with the other voltages of the bias points, SKY130 current, gm and noise were off by 1 to 6 % and gds by up to 19 % (the NMOS at 0.6 um), because the model's length bins change its parameters from bin to bin. SG13G2 agreed within 2 % except the NMOS noise at 0.6 um, 2.03 % low. The sizing code must choose lengths of the grid on SKY130. These cases stay in `tests/test_table_proof.py` as expected failures, and quadratic interpolation in log L, tried on the same points, did not bring gds within 2 %.

In saturation PSP gives less gate-drain and drain capacitance per um at four fingers than at two, so the table overstates the SG13G2 Cgd of a four-finger transistor by 6 to 11 % and its Cdd by 4 to 8 %, and its Cgg by 1 to 2.5 %. The two Cgd and Cdd cases stay in `tests/test_table_proof.py` as expected failures. With two fingers, as swept, every capacitance agrees within 0.3 %. The SKY130 devices scale with finger count within 0.1 %.

### High body voltage and weak inversion

Further points of `tests/test_table_proof.py` lie high on the body axis and in weak inversion, with the transistor of four fingers and the drain voltages of the bias points (0.93 V on SKY130, 0.61 V on SG13G2), under the same bounds. The body points lie between and on the upper grid points, at vcm of the highest supply and at the top of the axis (0.62, 0.75, 0.87, 0.99 and 1.0 V on SKY130, 0.51, 0.6, 0.66, 0.73 and 0.8 V on SG13G2), at -40, 27 and 125 C, with the gate as far from the threshold as at the bias points. The weak-inversion points lie about 0.13 V below the threshold at -40 and 125 C, at VSB = 0.1 V and at one body voltage high on the axis (0.87 V on SKY130, 0.51 V on SG13G2), where gm/ID is 82 to 100 % of the top of the device's range. The SKY130 PMOS reaches only about 60 % there, so four more of its points lie deeper, at 86 to 91 %.

The largest errors in percent, on the tables of commit 1cbca24, against the direct runs of the test (compared by a script that is not committed), were:

| device | high body: id, gm, gds, gmb, vth | high body: noise | weak inversion: id, gm, gds, gmb, vth | weak inversion: noise | gm/ID in weak inversion (1/V) |
|---|---|---|---|---|---|
| `sky130_fd_pr__nfet_01v8` | 0.47 | 0.71 | 0.25 | 0.67 | 18.7 to 31.0 |
| `sky130_fd_pr__pfet_01v8` | 0.45 | 0.59 | 0.63 | 1.39, and 17.7 at one point | 14.9 to 32.3 |
| `sg13_lv_nmos` | 0.05 | 0.33 | 0.15 | 0.21 | 23.0 to 40.4 |
| `sg13_lv_pmos` | 0.18 | 0.21 | 0.85 | 0.54 | 22.7 to 41.3 |

The one miss is the noise of the SKY130 PMOS at -40 C, VSB = 0.1 V and VSG = 0.743 V (gm/ID 31.5, 45 pA/um), 16.3 % high at 1 kHz and 17.7 % at 100 kHz and 10 MHz, and it stays in as an expected failure. There the model's channel noise, against 2qI, peaks at a gate voltage that moves with the body voltage (VSG of about 0.675 V at VSB = 0, 0.7 V at 0.1 V and 0.74 V at 0.25 V), so between grid points the lookup is off by up to 30 %, while on them it agrees within 0.01 %. With the body grid of 0, 0.3 and 0.6 V the same point was 21.4 % high.

## Mismatch

`sculpin.mismatch.sigma(kit, device, w_um, l_um, nf, corner)` gives the standard deviation of the threshold voltage of one transistor (`vth_v`, in V) and the relative standard deviation of its current factor (`beta`). The device is taken as the netlist writes it, with fingers of width `w_um`, a total width of `w_um*nf` and `m=1`. `current_sigma` combines both at a given gm/ID into the relative standard deviation of the drain current, sqrt((gm/ID σVth)² + σβ²). The spread of the difference of two equal devices is sqrt(2) times these figures.

The figures are read from the mismatch section of the kit's models when a process first asks for them, and no slope is written into sculpin. Each `agauss` call that the device's subcircuit evaluates per instance is one independent draw. The parameters of the device line are evaluated at a small step either side of each draw, and the slopes give the spread. A draw that moves `delvto` counts to the threshold. A draw that moves the mobility factor, the width or the length counts to the current factor. A global `agauss` is drawn once for the whole circuit, so it is process spread and is held at its mean. A call fails with a `SculpinError` of one line on a missing model file, a parameter that cannot be read or is not defined, any other device parameter that moves with a draw, and a draw that moves both the threshold and the current factor.

### SKY130

The corner's `_mm` section of `sky130A/libs.tech/combined/sky130.lib.spice` sets `MC_MM_SWITCH=1` and `mismatch_factor=1`. The device cards are in `continuous/models_fet.spice` and the slopes in `continuous/models_global.spice`. The models run under a scale of 1u, so W (total width) and L below are in um.

| device | spread of the threshold shift | slope parameter | value |
|---|---|---|---|
| `nfet_01v8` | A/sqrt(W L) (0.008·8/L + 0.992) (0.035·7/W + 0.965) (0.001·56/(W L) + 0.999) | `sw_mm_vth0_sky130_fd_pr__nfet_01v8` | 3.356 mV um |
| `pfet_01v8` | A/sqrt(W L) | `sw_mm_vth0_sky130_fd_pr__pfet_01v8` | 5.856 mV um |

The NMOS card multiplies its whole threshold shift, the mismatch term included, by the geometry factor of its corner shift. The factor is 1.06 at 8/1 um and 1.59 at 4/0.15 um, so short NMOS devices match worse than the area law predicts. The kit gives these devices no current-factor mismatch (its oxide term is commented out), so `beta` is 0.

The area in the slope is multiplied by the subcircuit's own `mult`, which stays 1 when an instance is given `m`. A device written with `m=4` therefore gets the spread of one unit in ngspice (1.27 mV measured over 192 draws of an 8/1 um NMOS with `m=4`, against 1.25 mV predicted for one unit and 0.61 mV for four). The netlist writes `m=1`, so sculpin's designs are not affected.

### SG13G2

The section `mos_<corner>_mismatch` of `ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib` includes the slopes (`sg13g2_moslv_mismatch.lib`) and the subcircuits (`sg13g2_moslv_mod_mismatch.lib`). Every device line draws four values. W is the total width and L the length, both in um in the table.

| device parameter | spread | `sg13_lv_nmos` | `sg13_lv_pmos` |
|---|---|---|---|
| `delvto` | A/sqrt(W L) | 3.9 mV um | 2.2 mV um |
| `factuo` | A/sqrt(W L), relative | 0.005 um | 0.0033 um |
| `w` | absolute | 4 nm | 4 nm |
| `l` | absolute | 2 nm | 2 nm |

The current factor is proportional to `factuo` W/L, so σβ = sqrt((Aβ/sqrt(W L))² + (σW/W)² + (σL/L)²). The length term does not fall with width. At 8/1 um it is 0.20 % against 0.18 % for the mobility term, and at L = 0.13 um it reaches 1.5 %.

### Comparison with Monte Carlo

`tests/test_mismatch.py` runs the decks `tests/cases/mismatch_sky130.sp` and `tests/cases/mismatch_sg13g2.sp` through `sculpin.spice.deck` with mismatch at seeds 1 to 17, and once without mismatch for gm/ID and the nominal current. Each deck holds twelve copies of each of six devices, so every group has 204 draws. The gates and drains are held at fixed voltages (SKY130 NMOS at VGS = 0.7 V and PMOS at VSG = 1.1 V, SG13G2 NMOS at 0.45 V and PMOS at 0.55 V, every drain at 0.9 V on SKY130 and 0.6 V on SG13G2). The threshold is the device's `vth` output. The current-factor column of the measurement is the spread of what the threshold does not explain, ΔI/I + gm/ID ΔVth. The command is `python3 -m pytest -q tests/test_mismatch.py -p no:cacheprovider`, which takes about 25 s on one core.

| kit | device | W/L (um), fingers | gm/ID (1/V) | σVth measured (mV) | σVth predicted (mV) | σI/I measured (%) | σI/I predicted (%) | σβ measured (%) | σβ predicted (%) |
|---|---|---|---|---|---|---|---|---|---|
| SKY130 | n | 8/1, 2 | 13.8 | 1.363 | 1.255 | 1.87 | 1.73 | 0.018 | 0 |
| SKY130 | n | 16/2, 4 | 12.9 | 0.568 | 0.596 | 0.73 | 0.77 | 0.004 | 0 |
| SKY130 | p | 8/1, 2 | 12.9 | 2.206 | 2.070 | 2.86 | 2.68 | 0.045 | 0 |
| SKY130 | p | 16/2, 4 | 13.9 | 1.066 | 1.035 | 1.49 | 1.43 | 0.019 | 0 |
| SKY130 | n | 4/0.15, 1 | 17.0 | 6.291 | 6.890 | 10.34 | 11.69 | 0.674 | 0 |
| SKY130 | p | 4/0.15, 1 | 4.5 | 7.484 | 7.560 | 2.79 | 3.40 | 0.581 | 0 |
| SG13G2 | n | 8/1, 2 | 8.6 | 1.455 | 1.379 | 1.23 | 1.21 | 0.274 | 0.272 |
| SG13G2 | n | 16/2, 4 | 8.0 | 0.658 | 0.689 | 0.54 | 0.57 | 0.130 | 0.136 |
| SG13G2 | p | 8/1, 2 | 9.0 | 0.769 | 0.778 | 0.73 | 0.74 | 0.223 | 0.237 |
| SG13G2 | p | 16/2, 4 | 8.8 | 0.378 | 0.389 | 0.36 | 0.36 | 0.128 | 0.118 |
| SG13G2 | n | 4/0.13, 1 | 17.6 | 5.618 | 5.408 | 10.07 | 9.64 | 1.027 | 1.690 |
| SG13G2 | p | 4/0.13, 1 | 11.0 | 3.295 | 3.051 | 4.02 | 3.73 | 2.861 | 1.608 |

A standard deviation estimated from 204 draws is good to about 5 %. The test holds every threshold spread within 20 % of the prediction and every current spread within 25 %. The copies of one run draw apart. Their values differ in every run, and the spread inside the runs matches the prediction as the spread over all runs does.

At the shortest length the current does not follow the split into threshold and current factor. On SKY130 a threshold shift also changes the BSIM4 mobility term, so in strong inversion the current moves less than gm/ID ΔVth, and `current_sigma` is 18 % high for the 4/0.15 um PMOS at gm/ID = 4.5. On SG13G2 the length draw moves the threshold as well as W/L. The measured current-factor spread is then 39 % below the prediction for the NMOS and 78 % above it for the PMOS, while the drain-current spread is within 8 %. These four cases are listed as expected failures in the test.

## Charts

`sculpin plot --kit KIT --overview doc/gmid_KIT.png` draws transit frequency, intrinsic gain and current density against gm/ID for both devices at tt and 27 C, VDS at half the nominal supply and VSB = 0, for three lengths, with the spread over every corner and temperature shaded. `make plots` draws both kits. The committed charts are `doc/gmid_sky130.png` and `doc/gmid_sg13g2.png`.

The SKY130 PMOS curves of 0.15 and 0.5 um fold back between gm/ID of about 14 and 17, where gm/ID of the model is not monotonic in VSG. `vgs` from `gm_id` takes the first crossing above the peak. Its 2 um curve steps in intrinsic gain near gm/ID of 18.

## Budget

See "Tables" in the budget note.
