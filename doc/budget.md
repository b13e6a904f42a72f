# Budget

The budgets of the architecture are wall time on a machine with 2 cores. The figures here were measured on an 8-core machine of the same kind and scaled to 2 cores by the CPU time, because every ngspice run uses one thread.

## One run of each bench on the extracted netlist

Each time below is one ngspice run of the bench on the extracted `fdota` at tt, 27 C and 1.8 V, on one thread. The decks were written by `signoff sim signoff/ota_sky130.toml BENCH --corner tt --at vdd=1.8 --at temp=27 -j 1`, and each was timed three times alone with `time ngspice -b run.sp` in its run folder, with the start-up file that `signoff` wrote. The table gives the longest of the three.

| bench | one run | what it simulates |
|---|---|---|
| `ac` | 0.31 s | AC sweep from 1 Hz to 10 GHz |
| `cmfb` | 0.31 s | AC sweep from 1 Hz to 10 GHz |
| `dc` | 1.75 s | 5 us transient of three copies of the cell, steps of at most 10 ns |

The SKY130 models load in about 0.3 s here, because `signoff` writes the corner's section out as plain `.include` lines. The extracted cell holds 133 transistors (the fingers of each device and 18 dummies) against 21 in the schematic, and the `dc` bench spends most of its time loading them into the matrix.

The `dc` bench first ran at steps of 2 ns and took 5.76 s. Coarser steps let the fast start of one copy throw the node between a nulling resistor and its Miller capacitor far beyond the rails, where the kit's `res_xhigh_po` model turns negative and holds a false state (see the design note). A tight truncation tolerance (`trtol=1`) rejects such steps, and at steps of at most 10 ns the bench gave the same figures as at 2 ns, within 1 uV, at all 360 points of the two `dc` rows on the extracted netlist.

## Whole sign-off run

| part | runs | CPU time |
|---|---|---|
| `ac`, 45 combinations | 45 | 14 s |
| `cmfb`, 45 combinations | 45 | 14 s |
| `dc`, 45 combinations | 45 | 79 s |
| `dc`, 30 mismatch samples at each of the 9 combinations at tt | 270 | 473 s |
| faults `half_width_input_pair` and `half_width_input_pair_ugbw` (`ac`) | 90 | 28 s |
| fault `reversed_cmfb_sense` (`dc`) | 45 | 79 s |
| total of the benches | 540 | 687 s |

The estimate for 2 cores is 687 s / 2 = 5.7 min for the benches, plus DRC, LVS, extraction and three fault builds of about 5 s each.

The measured whole run, `time signoff run signoff/ota_sky130.toml` on 8 cores, took 1 min 55 s of wall time and 11 min 14 s of CPU time (spec 75 s and faults 39 s of wall time). Its CPU time gives 5.6 min on 2 cores, within the budget of 15 min for one kit. The whole CI run (set-up, tests, build and sign-off of SKY130) is estimated at about 8 min on 2 cores, within the CI budget of 45 min.
