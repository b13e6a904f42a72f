# Budget

The budgets of the architecture are wall time on a machine with 2 cores. The figures here were measured on an 8-core machine of the same kind and scaled to 2 cores by the CPU time, because every ngspice run uses one thread.

## Tables

Run T1 built the tables of both kits on commit d8eefc5 with `/usr/bin/time taskset -c 0,1 python3 -m sculpin tables --kit KIT --jobs 2`, one kit after the other, on two cores of the 8-core machine while little else ran. The budget is 3 min a kit on 2 cores.

| kit | sweeps | wall time on 2 cores | user and system CPU time |
|---|---|---|---|
| SKY130 | 10 MOS and 1 passive | 2 min 10 s | 4 min 11 s |
| SG13G2 | 10 MOS and 1 passive | 31 s | 1 min 1 s |

One SKY130 sweep of a device at one corner, with its three temperatures, takes about 10 s for the DC sweeps and 11 s for the noise analyses on one core (timed with `taskset -c 5 ngspice -b sweep.sp` in its run folder). Models load in a fraction of a second on both kits. The SG13G2 sweeps need no noise analyses, because PSP reports its noise densities at each operating point. An earlier trial with noise circuits of two lengths took 2 min 38 s for SKY130 on 2 cores. Circuits of four lengths cost about 15 % less per point, and the number of lengths to a noise circuit is four for that reason.

## Sizing

Run B1 timed `/usr/bin/time taskset -c 0 python3 -m sculpin size --kit sky130` on commit a3adaad from built tables, three times, with nothing else running: 10.6 to 11.7 s of wall time on one core, against the 10 s that the sizing issue asks for and the 30 s of the architecture's budget. Two runs after commit de1c0a4 took 9.3 and 10.2 s, and later runs of the same code 13 to 17 s while the machine ran slower (the page "Sizing", "Speed"). The step is one process on one core, so its time on 2 cores is the same.

## One run of each bench on the extracted netlist

Each time below is the user CPU time of one ngspice run of the bench on the extracted `fdota` at ss, 125 C and 1.62 V, on one thread, timed once with `/usr/bin/time ngspice -b run.sp` in a copy of its run folder with the start-up file that `signoff` wrote, while nothing else ran on the machine. The decks are those of commit 4dd3cca (runs C1, C2, R1 and R2 of the design note).

| bench | capacitance only | with wire resistance | what it simulates |
|---|---|---|---|
| `ac` | 0.59 s | 8.1 s | AC sweep from 1 Hz to 10 GHz |
| `cmfb` | 0.62 s | 8.2 s | AC sweep from 1 Hz to 10 GHz |
| `dc` | 5.8 s | 27.8 s | 5 us transient of three copies of the cell, steps of at most 10 ns, KLU |
| `startup` | 1.3 s | 25.6 s | 200 us ramp of the held outputs, steps of at most 400 ns |

The SKY130 models load in about 0.3 s, because `signoff` writes the corner's section out as plain `.include` lines. The extracted cell holds 133 transistors (the fingers of each device and 18 dummies) against 21 in the schematic. The extraction with wire resistance adds about 9800 resistors, most of them in meshes of the `vss` and `vdd` taps. KLU solves the `dc` bench with resistance about three times faster than the default sparse solver (50 s against 150 s of CPU time in a first trial on a shared machine, with the same figures), and is about 15 % slower than it on the capacitance-only netlist.

## Whole sign-off run

| part | runs | CPU time, capacitance only | CPU time, with wire resistance |
|---|---|---|---|
| `ac`, 45 combinations | 45 | 27 s | 365 s |
| `cmfb`, 45 combinations | 45 | 28 s | 369 s |
| `dc`, 45 combinations and 30 samples at each of the 9 combinations at tt | 315 | 1827 s | 8757 s |
| `startup`, the same | 315 | 410 s | 8064 s |
| faults `half_width_input_pair` and `half_width_input_pair_ugbw` (`ac`) | 90 | 53 s | 729 s |
| fault `reversed_cmfb_sense` (`dc`) | 45 | 261 s | 1251 s |
| total of the benches, estimated | 855 | 43 min | 5.4 h |

The rows of `dc` share their runs, and so do those of `startup`. The totals above take the time of one run at ss, 125 C and 1.62 V for every run of its bench, and they fall short of the measured whole run below, so the measured figures govern.

## Measured CI run

`.ci/run` on a fresh clone of commit dac4a56 (the sizing code's design), alone on the 8-core machine, took 26 min 33 s of wall time and 158 min 39 s of CPU time (user and system), which is about 79 min on 2 cores. It exited 0, with `SIGNOFF OPEN ota_sky130 (not signed off): 6 passed; open: faults; not applicable: lef, goals`. That is past the CI budget of 45 min and the CI limit of 60 min on 2 cores. The machine ran slow during that run: the same sizing step took 18 s against 10 to 12 s in run B1, and the SKY130 tables 8 min 20 s of CPU time against 5 min 34 s in the clone of 71d3d4f below, so about a third of the growth is the machine's.

| step | wall time on 8 cores | user CPU time |
|---|---|---|
| install | 16 s | |
| `sculpin tables --kit sky130` | 1 min 57 s | 8 min 20 s |
| `sculpin tables --kit sg13g2` | 26 s | 2 min 5 s |
| pytest (537 passed, 17 expected failures) | 2 min 55 s | 3 min 25 s |
| `sculpin size --kit sky130` | 18 s | 19 s |
| netlist and layout | 6 s | 7 s |
| `signoff run signoff/ota_sky130.toml` | 16 min 21 s | 109 min 24 s |
| `make rc` | 4 min 13 s | 29 min 43 s |

The whole sign-off of the same design in run C3 (the design note) took 14 min 5 s and 88 min of user CPU time. One run of the `dc` bench on the extracted cell, the bulk of it, took 13.4 s of CPU time at tt, 27 C and 1.8 V on the first extracted design of the sizing code (227 devices), against 7.1 s on the earlier design. The cut of the `dc` bench's cost that issue 9 asks for is not made here, so CI on 2 cores would now run past its limit.

## Earlier CI runs

`.ci/run` on a fresh clone of commit 71d3d4f, alone on the 8-core machine (8 cores of one thread each), took 14 min 55 s of wall time and 93 min 20 s of CPU time (user and system), which is about 47 min on 2 cores. It is within the CI limit of 60 min and past the CI budget of 45 min by about 2 min.

| step | wall time on 8 cores | user CPU time | on 2 cores |
|---|---|---|---|
| install | 7 s | | |
| `sculpin tables --kit sky130` | 1 min 9 s | 5 min 34 s | 2 min 10 s (run T1) |
| `sculpin tables --kit sg13g2` | 17 s | 1 min 34 s | 31 s (run T1) |
| pytest | 50 s | 61 s | about 1 min |
| netlist and layout | 4 s | 4 s | |
| `signoff run signoff/ota_sky130.toml` | 10 min 44 s | 71 min 29 s | about 37 min |
| `make rc` | 1 min 45 s | 10 min 23 s | about 5 min |

Eight sweeps at once on 8 cores take more CPU time each than two on 2 cores, so the 2-core times of the tables are those measured in run T1. The earlier clone of commit acbbf3a, without tables, took 13 min 38 s and 86 min 32 s.

A second clone, of commit 3a7c89e, took 18 min 30 s of wall time and 111 min 27 s of CPU time, about 56 min on 2 cores. Its sign-off step alone used 86 min 0 s of user CPU time against 71 min 29 s in the first run, for the same design and benches, and its tables and pytest steps grew by similar fractions. CPU time on this shared machine thus varies by about a fifth from run to run, and on 2 cores CI can come close to its limit of 60 min until the cost of the `dc` bench is cut.

The sign-off of one kit thus takes about 37 min on 2 cores, past its budget of 15 min. Most of it is the `dc` bench. One run of it at tt, 27 C and 1.8 V on today's extracted netlist takes 7.1 s of CPU time with the default solver and 10.1 s with KLU, and the `dc` bench of commit 50fc22e takes 8.6 s on the same netlist, so the 1.75 s that the budget of commit 9da1306 gave for it does not hold here. KLU is about three times faster than the default solver with wire resistance and about 40 % slower without it at that point, and at tt, 125 C and 1.62 V with mismatch it is 10 % faster (5.5 against 6.2 s). The cost of the `dc` bench must be cut before the second kit is signed off in the same CI run.

The run with wire resistance would take about 7 times the CPU time of the capacitance-only run, past the CI limit on 2 cores, so CI signs off with capacitance only and `make rc` simulates `ac`, `cmfb`, `dc` and `startup` with resistance at ss, ff and fs, 125 C, 1.62 and 1.98 V.

The whole runs of the design note were made while other runs shared the machine. Run C1 took 21 min 29 s of wall time and 74 min 42 s of user CPU time on 8 cores, and run R1 took 71 min 54 s and 414 min 38 s.
