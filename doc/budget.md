# Budget

The budgets of the architecture are wall time on a machine with 2 cores. The figures here were measured on an 8-core machine of the same kind and scaled to 2 cores by the CPU time, because every ngspice run uses one thread.

## Tables

Run T1 built the tables of both kits on commit d8eefc5 with `/usr/bin/time taskset -c 0,1 python3 -m sculpin tables --kit KIT --jobs 2`, one kit after the other, on two cores of the 8-core machine while little else ran. The budget is 3 min a kit on 2 cores.

| kit | sweeps | wall time on 2 cores | user and system CPU time |
|---|---|---|---|
| SKY130 | 10 MOS and 1 passive | 2 min 10 s | 4 min 11 s |
| SG13G2 | 10 MOS and 1 passive | 31 s | 1 min 1 s |

One SKY130 sweep of a device at one corner, with its three temperatures, takes about 10 s for the DC sweeps and 11 s for the noise analyses on one core (timed with `taskset -c 5 ngspice -b sweep.sp` in its run folder). Models load in a fraction of a second on both kits. The SG13G2 sweeps need no noise analyses, because PSP reports its noise densities at each operating point. An earlier trial with noise circuits of two lengths took 2 min 38 s for SKY130 on 2 cores. Circuits of four lengths cost about 15 % less per point than circuits of two with three body voltages. With five body voltages a noise circuit holds three lengths (the page "gm/ID tables", "Grid").

The body axis of five points (the page "gm/ID tables", "Grid") was timed with `/usr/bin/time taskset -c 5,6 python3 -m sculpin tables --kit KIT --jobs 2` on the code of commit 1cbca24, against the three points of commit 507026f run the same way. The first pair ran at separate times, the old one while little else ran. The next two pairs ran old and new back to back while other work loaded the machine (load average 2.3 to 13), which slowed both alike.

| kit | three body points (507026f) | five body points (1cbca24) | ratio |
|---|---|---|---|
| SKY130, apart | 1 min 16 s (144 s user, 8 s system) | 2 min 13 s (245 s user, 16 s system) | 1.74 |
| SKY130, loaded | 1 min 43 s and 1 min 45 s | 3 min 0 s and 2 min 43 s | 1.75 and 1.55 |
| SG13G2, apart | 27 s (51 s user, 1 s system) | 43 s (84 s user, 2 s system) | 1.63 |
| SG13G2, loaded | 34 s and 30 s | 57 s and 58 s | 1.68 and 1.92 |

Two more runs of commit 1cbca24, one kit after the other, took 2 min 38 s and 3 min 2 s for SKY130 and 54 s and 52 s for SG13G2, so the SKY130 tables take 2 min 13 s to 3 min 2 s of their 3 min and meet the budget only while the machine runs at the faster end of its range. With four lengths to a noise circuit (20 transistors) the SKY130 run took 2 min 50 s with 85 s of system time, from glibc trimming ngspice's heap after each noise plot.

## Sizing

`.ci/run` on a fresh clone of commit 7d9e0db (run B18), started with `HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run` on the 8-core machine while nothing else ran, exited 0 in 18 min 59 s of wall time with 62 min 32 s of CPU time (3565 s user, 187 s system), which is about 31 min on 2 cores, within the 45 min of the budget. Its steps took, as the Makefile times them: tables 1 min 31 s (SKY130) and 26 s (SG13G2) on 8 workers, pytest 8 min 49 s (1464 passed, 37 xfailed), sizing 29.5 s, netlist and layout 3 s, the sign-off 4 min 24 s ending `SIGNOFF OPEN ota_sky130 (not signed off): 6 passed; open: faults; not applicable: lef, goals`, `make rc` 50 s with every row met and `make tc` 2 min 19 s with no figure missed. Pytest is past its 3 min row, and the sign-off and the table step were not timed on 2 cores.

Run B17 timed `make speed` on commit ac2b59e, with the global search: `python3 -m sculpin size --kit sky130` took 25.78, 34.78 and 30.35 s beside a loop of 0.89, 1.36 and 0.94 s (29.0, 25.6 and 32.3 loops), the refused `unreachable` case 9.85 to 11.57 s and the lengthening `high_gain` case 170 to 180 s (the page "Sizing", "Speed"). The committed targets thus lie about at the 30 s of the budget, past it in two of three rounds while pytest shared the machine. The full pytest on commit ac2b59e took 472.6 s while `make speed` and `make rc` shared the machine, against the 3 min of its budget row, because eight of its tests size a targets file whole, the `high_gain` case of `tests/test_sizing.py` alone for about 3 min. Earlier, run B6 timed `make speed` on commit f1b2d24 from built tables with nothing else running: `python3 -m sculpin size --kit sky130` took 7.74, 7.31 and 7.52 s beside a loop of 0.74, 0.69 and 0.62 s. Run B5 timed `make speed` on commit 0a79aaf from built tables with nothing else running: `python3 -m sculpin size --kit sky130` on one core took 7.76, 9.29 and 8.17 s of wall time, beside a fixed Python loop of 1.16, 0.66 and 0.76 s on the same core (the page "Sizing", "Speed"), against the 10 s that the sizing issue asks for and the 30 s of the architecture's budget. The step is one process on one core, so its time on 2 cores is the same. Run B1 of commit a3adaad had taken 10.6 to 11.7 s.

## Whole CI run

`.ci/run` on a fresh clone of commit f1b2d24 (run B11), started with `HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run` on the 8-core machine while nothing else ran, exited 0 in 9 min 33 s of wall time with 40 min 9 s of CPU time (2156 s user, 253 s system), which is about 20 min on 2 cores. Its sign-off ended `SIGNOFF OPEN ota_sky130 (not signed off): 6 passed; open: faults; not applicable: lef, goals`, and `make tc` missed no figure. The table gives each step as the Makefile times it (bash `time`, children included). The 2-core figure is the CPU time over two for the steps that run in parallel, and the wall time for the steps that run on one core. The last column is run B7, on commit 513e4fc.

| step | wall time on 8 cores | user and system CPU time | on 2 cores | budget on 2 cores | B7 on 2 cores |
|---|---|---|---|---|---|
| install | 6 s | | 6 s | | 5 s |
| `sculpin tables --kit sky130` | 34 s | 2 min 35 s | about 1 min 18 s | 3 min | about 1 min 10 s |
| `sculpin tables --kit sg13g2` | 10 s | 53 s | about 27 s | 3 min | about 23 s |
| pytest (1227 passed, 30 expected failures) | 2 min 26 s | 4 min 23 s | about 2 min 26 s | 3 min | about 2 min 14 s |
| `sculpin size --kit sky130` | 8 s | 10 s | 8 s | 30 s | 8 s |
| netlist and layout | 3 s | 4 s | 3 s | 2 min | 4 s |
| `signoff run signoff/ota_sky130.toml` | 3 min 19 s | 22 min 34 s | about 11 min 17 s | 12 min | about 11 min |
| `make rc` | 30 s | 2 min 49 s | about 1 min 24 s | 3 min for both | about 1 min 37 s |
| `make tc` (4 cores a run) | 2 min 18 s | 6 min 36 s | about 3 min 18 s | | about 3 min 34 s |
| whole run | 9 min 33 s | 40 min 9 s | about 20 min | 45 min for both kits | about 19 min 30 s |

The tables grew by five capacitance columns, the resistor's body capacitance and a small run of each device and corner for the threshold against width (about 3 s of CPU time in all). pytest grew from 751 to 1227 cases. Its proof of the committed design now runs at five corners with 250 mismatch samples at tt and takes about 57 s of CPU time, against about 15 s at three corners with 30 samples, and the table tests run three AC drives a bias point. The whole run of one kit takes about 20 of the 45 min that both kits share. The wire-resistance and temperature-coefficient runs take about 4 min 40 s on 2 cores together against their 3 min, the miss of B7 again.

Run B10, the clone of commit ec49c4f with the design of commit e1e4df3 (Miller and bypass capacitors of 16.9 and 7.5 um), exited 0 in 12 min 8 s of wall time with 51 min 50 s of CPU time, about 26 min on 2 cores, while a helper's runs of up to 3 cores went on beside it. Its `make rc` took 2 min 48 s of wall time and 14 min 31 s of CPU time. Almost all of that was the `startup` bench on the netlist extracted with wire resistance: one run at ss, 125 C and 1.62 V took 151 s of user CPU time, against 3.8 s for `ac`, 4.2 s for `cmfb` and 18 s for `dc` (each timed with `/usr/bin/time ngspice -b run.sp` in its run folder of B10). The layouts of commits f6b4842 and 2a77ddc extract to the same 13397 resistors, and their `startup` runs at that combination took 9.5 s (extraction included) and 9.2 s, so the cost came with those capacitors and not with the size of the netlist. In the slow run the first-stage output `d1` started 11.6 mV above the supply and the transient took about 170 steps before the detector fired; a nodeset of `d1`, `d2`, `za` and `zb` at the supply put the start right but took 195 s. The cause was not found in this issue.

Most of the sign-off's CPU time is in the 360 `dc` runs (45 combinations, 270 mismatch samples and 45 for `reversed_cmfb_sense`), of which each spends 1.2 to 1.4 s reading and expanding the three extracted copies before its transient starts (`rusage` of the run: 0.24 s to load the netlist, 0.9 s to expand the subcircuits, 0.34 s to parse). The extracted cell holds every finger and every dummy as a transistor of its own, 160 a copy and 480 a run, and each of them is an instance of the kit's transistor subcircuit with its parameter expressions. An extraction that merged the fingers of each device would shorten that part (not measured here), but the extraction is made by `signoff`. The transient of three copies needs about 800 Newton iterations at a truncation tolerance of 1 (see below), and looser settings let a copy fall into the false state of the nulling resistor.

## One run of each bench on the extracted netlist

Each time below is the user CPU time of one ngspice run at ss, 125 C and 1.62 V, on one thread, timed with `/usr/bin/time ngspice -b run.sp` in a copy of the run folder that `signoff` wrote in run B2, with its start-up file, one run after the other while little else ran. The machine's speed varied from run to run, so the table gives the least and the median of five runs. The decks are those of commit 4254b0f (the same as 3761bf5 but for the gmin steps of `startup`), and the earlier figures are those of this page before the cut (the decks of commit 4dd3cca on the earlier design).

| bench | capacitance only, least and median of five | earlier | bound | with wire resistance, least of three | earlier |
|---|---|---|---|---|---|
| `dc` | 1.83 to 1.87 s, median 1.9 to 2.6 s in two series | 5.8 s (13.4 s on the first extracted design of the sizing code) | 2 s | 14.8 s | 27.8 s |
| `startup` | 0.51 s, median 0.56 s | 1.3 s | 1 s | 8.1 s | 25.6 s |
| `ac` | 0.61 s, median 0.71 s (3761bf5) | 0.59 s | | 3.5 s | 8.1 s |
| `cmfb` | 0.85 s, median 0.92 s (3761bf5) | 0.62 s | | 3.7 s | 8.2 s |

The `dc` run meets its bound of 2 s only in the least of each series, and its median lay between 1.9 and 2.6 s, so the bound is not held with margin on this machine. Its cost fell for three reasons. The feedback capacitor of the `tia` cell (150 fF across each feedback resistor) damps the 8 MHz ringing of the TIA loop, which had set the time step. The copies then settle within about 1.5 us, so the run ends at 2.6 us instead of 5 us, with steps of up to 200 ns once they have settled. A truncation tolerance of 1 is kept, because at 3 to 7 the start of copy "hi" or "up" fell into the false state of the nulling resistor at 2 or 3 of the 45 combinations of the extracted netlist, and a tolerance of 2, which did not, saved only about a sixth of the Newton iterations. Gear integration, a charge tolerance of 1e-13, a limit of 5 Newton iterations a step and a trapezoidal rule mixed with backward Euler (xmu of 0.2 and 0.3) each fell into the false state too.

The `startup` run stops its ramp once `su` has passed half the supply, which cut its Newton iterations to about a sixth with the same trip point, and factors with KLU. The `ac` and `cmfb` runs now read the circuit twice, to set their nodeset from the temperature, and all four benches factor with KLU, which is 2.5 to 4 times faster with wire resistance and no slower without it.

## Earlier CI runs

`.ci/run` on a fresh clone of commit dac4a56 (the sizing code's design, before the cut) took 26 min 33 s of wall time and 158 min 39 s of CPU time, about 79 min on 2 cores: 8 min 20 s for the SKY130 tables, 3 min 25 s for pytest, 109 min 24 s for the sign-off and 29 min 43 s for `make rc`. The whole sign-off of the same design in run C3 (the design note) took 14 min 5 s and 88 min of user CPU time. Clones of commits 71d3d4f and 3a7c89e, of the design before the sizing code, took 93 min 20 s and 111 min 27 s of CPU time for the same work, so CPU time on this shared machine varies by about a fifth from run to run.

The run with wire resistance would take about 2.9 h of CPU time with the present benches (the `sculpin:rc:sky130` row of `signoff/pending`), past the CI limit on 2 cores, so CI signs off with capacitance only and `make rc` simulates `ac`, `cmfb`, `dc` and `startup` with resistance at ss, ff and fs, 125 C, 1.62 and 1.98 V.
