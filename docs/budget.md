# Budget

The budgets of the architecture are wall time on a machine with 2 cores. The figures here were measured on an 8-core machine of the same kind and scaled to 2 cores by the CPU time, because every ngspice run uses one thread.

## One run of each bench on the extracted netlist

Each time below is one ngspice run of the bench on the extracted `fdota` at tt, 27 C and 1.8 V, on one thread. The decks were written by `signoff sim signoff/ota_sky130.toml BENCH --corner tt --at vdd=1.8 --at temp=27 -j 1`, and the run was timed again alone with `time ngspice -b run.sp` in its run folder, with the start-up file that `signoff` wrote.

| bench | one run | what it simulates |
|---|---|---|
| `ac` | 0.56 s | AC sweep from 1 Hz to 10 GHz |
| `cmfb` | 0.40 s | AC sweep from 1 Hz to 10 GHz |
| `dc` | 5.76 s | 5 us transient of three copies of the cell at 2 ns steps |

The SKY130 models load in about 0.3 s here, because `signoff` writes the corner's section out as plain `.include` lines. The extracted cell holds 133 transistors (the fingers of each device and 18 dummies) against 21 in the schematic, and the `dc` bench spends about 70 % of its time loading them into the matrix.

## Whole sign-off run

| part | runs | CPU time |
|---|---|---|
| `ac`, 45 combinations | 45 | 25 s |
| `cmfb`, 45 combinations | 45 | 18 s |
| `dc`, 45 combinations | 45 | 259 s |
| `dc`, 30 mismatch samples at each of the 9 combinations at tt | 270 | 1555 s |
| faults `half_width_input_pair` and `half_width_input_pair_ugbw` (`ac`) | 90 | 50 s |
| fault `reversed_cmfb_sense` (`dc`) | 45 | 259 s |
| total of the benches | 540 | 2167 s |

The estimate for 2 cores is 2167 s / 2 = 18.1 min for the benches, plus DRC, LVS, extraction and three fault builds of about 5 s each.

The measured whole run, `time signoff run signoff/ota_sky130.toml` on 8 cores, took 6 min 28 s of wall time and 37 min 7 s of CPU time (spec 248 s and faults 138 s of wall time). Its CPU time gives 18.6 min on 2 cores.

The budget for `signoff run` on one kit, faults included, is 15 min, so SKY130 is over it by about 3.6 min on 2 cores. The `dc` bench takes 85 % of the time. Its step is held at 2 ns because coarser steps let one copy jump to a false state at some corners (see the deck), and the run counts are fixed by the specification. The whole CI run (set-up, tests, build and sign-off of SKY130) is estimated at about 21 min on 2 cores, within the CI budget of 45 min.
