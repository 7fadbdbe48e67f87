# CI time

CI must end within 60 minutes on the smallest machine it can get, 2 cores (architecture, Budgets). `.ci/run` takes its worker count from `nproc`, so it uses the cores it is given, and every ngspice run keeps one thread. We measure each release with `.ci/run` on a clean clone, with an empty HOME, under `taskset -c 0,1`, and project every step from the four central cells to the 23 cells of the plan by a count of its own.

## Measured

The CI run of commit f57d345 on a clean clone of main under `taskset -c 0,1` took 1099 s. The CI run of commit 6b93022, before the characterisation levers, took 1741 s.

| CI step | 6b93022 | f57d345 |
|---|---|---|
| `install-system` | 0 s | 0 s |
| `install-python` | 51 s | 46 s |
| `cells` | 4 s | 3 s |
| `extract` | 11 s | 10 s |
| `views` | 678 s | 330 s |
| `block` | 76 s | 156 s |
| `test` | 189 s | 89 s |
| `signoff` | 732 s | 465 s |
| Whole run | 1741 s | 1099 s |

`block` now holds the pin count of the routed test block, about 80 s, which signoff's bench `pins` ran at both corners before (Pin access, The result and the bench). `signoff` runs its checks side by side, so its step does not split exactly. `signoff run --only spec` alone, on the same clone under `taskset -c 0,1` with an empty screen store, took 156 s for the benches `pins`, `pg_load` and the four comparisons, which leaves about 310 s for signoff's own checks.

## Projection to the plan's library

Each row is scaled by its own count. The library of the plan has 12 X1 cells (the wire driver at X4 among them) and 11 X2 cells, and we take an X2 cell to cost 1.5 times its X1 cell wherever the work grows with the devices.

| Row of the budget | Measured (f57d345) | Count, four cells against 23 | Projected | Budget |
|---|---|---|---|---|
| Install (apt, pip) | 46 s | none | 1 min | 2 min |
| Generate and extract | 13 s | cell area, 34 X1 widths against 4 | 2 min | 2 min |
| Characterise (2 corners) | 330 s | table decks 43 against 185 and screened states 240 against 1,000 a corner (Characterisation, Time) | 28 min | 16 min |
| Test block, `ling_add32` and three `kit_add32` runs | 76 s of flow | four flow runs of at least the test block's time, the plan's figure | 6 to 8 min | 6 min |
| Tests | 89 s | 64 s in tests that do not grow (the fine-step runs, the energy and edge runs, the kit inverter, the OpenROAD geometry case, by pytest's durations in a run of the same tree), the other 25 s times 5.75 for the cells | 3.5 min | 3 min |
| `signoff run`, its own checks | about 310 s | each check's share of its time, `logic` by 4.3 times the input vectors, `arcs` by 3.8 times the arcs, the cell checks and `faults` by 5.75 times the cells, `routed` as today | 22 min | 24 min |
| `signoff run`, our benches, and the pin count of `block` | 156 s and 80 s | the comparison by its screened states, 267 against 1,089 a side with the X2 factor, the pin count by the masters, 6 against about 30 | 12 min and up to 7 min | 3 min |
| Total | 1099 s | | about 80 min | 56 min |

The projection misses the specification's 60 minutes by about a third, so `measure:ci-time` stays in `signoff/pending`. The characterisation and signoff's own checks are the largest rows. The characterisation came down to 0.43 of its earlier processor time per window against our aim of a quarter (Characterisation, Time), and it now also screens every side state of `ling_h_1`, which the tests did before. The comparison came down from about 430 s to 156 s with the pin count taken out, but it grows with the states of `ling_tg` and the X2 cells. The pin count on the routed adder is the least certain row, since we have not run it on a block of that size.

The characterisation row above is from before the side states were screened at three points. From the runs of commits 3aff51c and b586b63 on one day, that screen takes the characterisation's projection from 35 to 53 minutes (Characterisation, Time), so the total above is about 18 minutes short.

## Not measured

We did not run CI on a machine of more than 2 cores for this table. On the 8-core machine that the developers use, `.ci/run` takes 8 workers, and the step times above do not say how they shrink there.
