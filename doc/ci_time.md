# dac6 CI time

## 1 Measurement

.ci/run prints the time of each of its stages. The figures below come from `bash .ci/run` with CI=true and an empty HOME, on a clean clone of commit ded34a1 on 2026-12-23. The run was held to two of the machine's cores with `taskset -c 0,1`, which is the size of the smallest machine that CI may get. It passed, and the sign-off ended SIGNOFF OPEN with only the specification's rows open.

Every view is a file target of the Makefile, so it is made once. In that run the build stage drew each cell once in Magic, wrote its schematic once and extracted it once, and the test and signoff stages remade nothing before pytest and `signoff run`. The bias generator is drawn after the current core is extracted, because its capacitors are sized from the core's extracted coupling, and the decoder strips after the unit cell is extracted, because their drivers are sized for its inputs.

## 2 Stages against the budget

The table sets each measured stage beside the budget of the stage table, on two cores. The build covers the gm/ID tables of both device types (six ngspice runs), the Pelgrom runs (four), the sizing with its resistor runs and the operating points of the drawn devices, one confirming mismatch run, three inverter runs for the process factors and the latch search on the schematic (20 latches at three corners), the decoupling step, the decoder sizing, the netlists, the seven Magic layouts and their extraction.

| stage | runs now | budget | measured |
|---|---|---|---|
| installs | pip only | 3 min | 6 s |
| tables, sizing, netlists, layout, extraction | 6 table runs, 4 Pelgrom runs, 8 resistor runs, 105 drawn-device operating points, 1 mismatch run, 3 inverter runs, 60 latch runs, 3 cell input runs, 6 clock buffer runs, 10 delay buffer runs, 6 strip runs at every corner, 12 inverter runs for the drain load and slope share, 7 Magic runs, 7 extractions | 6 min | 228 s |
| pytest | 884 tests and 7 listed misses; the longest are the four kick transients of 63 current cores at ss, the unit cell's closing bisection and the six runs of the extracted decoder strips | 8 min | 184 s |
| signoff: DRC, LVS and extraction of every cell | 7 cells | 8 min | 16 s with the faults |
| signoff: benches of the specification | none yet | 12 min | not run |
| signoff: faults | cascode_spacing_cut redraws the current core, outputs_shorted the loads, each with one check | 8 min | within the 16 s above |
| total | | 45 min | 434 s |

The benches of the specification and the top's RC extraction are not built yet, so the total says nothing yet about the 45-minute aim. The simulation rate that the transient budget rests on is measured when the top lands.
