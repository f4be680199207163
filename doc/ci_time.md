# dac6 CI time

## 1 Measurement

.ci/run prints the time of each of its stages. The first figures below come from `bash .ci/run` with CI=true and an empty HOME, on a clean clone of commit 79d1374 on 2026-12-22. The run was held to two of the machine's cores with `taskset -c 0,1`, which is the size of the smallest machine that CI may get. A clean clone of commit 0c0c0ef, one change earlier, took 6 s, 30 s, 7 s and 12 s for the four stages on all eight cores.

## 2 Stages against the budget

The table sets each measured stage beside the budget of the stage table, on two cores. The build covers the gm/ID tables (three ngspice runs), the Pelgrom runs (four), the sizing with its resistor runs and one confirming mismatch run, the netlists, the two Magic layouts and their extraction.

| stage | runs now | budget | measured |
|---|---|---|---|
| installs | pip only | 3 min | 6 s |
| tables, sizing, netlists, layout, extraction | 3 table runs, 4 Pelgrom runs, 3 resistor runs, 1 mismatch run, 2 Magic runs | 6 min | 32 s |
| pytest | 217 tests, a few of them short ngspice runs | 8 min | 7 s |
| signoff: DRC, LVS and extraction of every cell | 2 cells | 8 min | 12 s with the faults |
| signoff: benches of the specification | none yet | 12 min | not run |
| signoff: faults | cascode_spacing_cut, one DRC of current_core | 8 min | within the 12 s above |
| total | | 45 min | 57 s |

The benches of the specification and the top's RC extraction are not built yet, so the total says nothing yet about the 45-minute aim. The rate that the plan's transient estimate rests on is measured when the top lands.
