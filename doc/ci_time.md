# dac6 CI time

## 1 Measurement

.ci/run prints the time of each of its stages. The figures below come from `bash .ci/run` with CI=true and an empty HOME, on a clean clone of commit fa96a6c on 2026-12-22. The run was held to two of the machine's cores with `taskset -c 0,1`, which is the size of the smallest machine that CI may get.

Every view is a file target of the Makefile, so it is made once. In that run the build stage drew each cell once in Magic, wrote its schematic once and extracted it once, and the test and signoff stages remade nothing before pytest and `signoff run`. Before this change each of the three stages remade every netlist and layout, and the test stage extracted both cells again. A clean clone of commit 79d1374, which still did so, took 6 s, 32 s, 7 s and 12 s for the four stages on the same two cores.

## 2 Stages against the budget

The table sets each measured stage beside the budget of the stage table, on two cores. The build covers the gm/ID tables (three ngspice runs), the Pelgrom runs (four), the sizing with its resistor runs and one confirming mismatch run, the netlists, the two Magic layouts and their extraction.

| stage | runs now | budget | measured |
|---|---|---|---|
| installs | pip only | 3 min | 5 s |
| tables, sizing, netlists, layout, extraction | 3 table runs, 4 Pelgrom runs, 3 resistor runs, 1 mismatch run, 2 Magic runs, 2 extractions | 6 min | 33 s |
| pytest | 235 tests, a few of them short ngspice runs | 8 min | 5 s |
| signoff: DRC, LVS and extraction of every cell | 2 cells | 8 min | 10 s with the faults |
| signoff: benches of the specification | none yet | 12 min | not run |
| signoff: faults | cascode_spacing_cut, one redraw of both layouts and one DRC run | 8 min | within the 10 s above |
| total | | 45 min | 53 s |

The benches of the specification and the top's RC extraction are not built yet, so the total says nothing yet about the 45-minute aim. The simulation rate that the transient budget rests on is measured when the top lands.
