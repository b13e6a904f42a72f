# Budget

The budgets of the architecture are wall time on a machine with 2 cores. The figures here were measured on an 8-core machine of the same kind and scaled to 2 cores by the CPU time, because every ngspice run uses one thread.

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
| total of the benches | 855 | 43 min | 5.4 h |

The rows of `dc` share their runs, and so do those of `startup`. The totals take the time of one run at ss, 125 C and 1.62 V for every run of its bench, so they are estimates. On 2 cores the capacitance-only sign-off takes about 22 min for the benches, plus DRC, LVS, extraction and three fault builds of about 5 s each. That is past the budget of 15 min for one kit. Most of it is the `dc` bench, whose one run at tt, 27 C and 1.8 V took 1.75 s in the budget of commit 9da1306 and here takes 5.8 s at ss, 125 C and 1.62 V with KLU, and the new `startup` rows add about 7 min of CPU time. The run with wire resistance would take about 2.7 h on 2 cores, past the CI limit of 60 min, so CI signs off with capacitance only and `make rc` simulates `ac`, `cmfb`, `dc` and `startup` with resistance at ss, ff and fs, 125 C, 1.62 and 1.98 V. Those 24 runs take about 7 min of CPU time, 3.5 min on 2 cores.

The whole runs of the design note were made while other runs shared the machine, so their times are upper bounds. Run C1 took 21 min 29 s of wall time and 74 min 42 s of user CPU time on 8 cores, and run R1 took 71 min 54 s and 414 min 38 s, with C1 and later other simulations running beside it.

The whole CI run (set-up, tests, build, capacitance-only sign-off and `make rc`) is estimated at about 28 min on 2 cores, within the CI budget of 45 min.
