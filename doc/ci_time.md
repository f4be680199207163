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

The benches of the specification were not built in that run, so its total says nothing about the 45-minute aim. Sections 3 to 5 give the simulation rate of the extracted top and the projection that it gives.

## 3 Simulation rate of the extracted top

The benches of the specification run on the RC-extracted top, so their time rests on its simulation rate. The extracted netlist holds 1,886 devices, 68,829 resistors and 26,218 capacitors, and ngspice solves it as 19,724 equations in a transient. The figures below come from the run `make rate` on 2026-12-23 at commit e6c1148, on one core with no other ngspice run on the machine. That run is one 20 ns transient at tt with the clock at 100 MS/s and the code stepping at every rising edge (0, 63, 32 and on), CLK low for the operating point, and one DC sweep of all 64 codes with CLK low. Both use KLU, with the largest time step at 10 ps. The rate check holds each read code within 3 LSB of its ideal value and the transient within 1 LSB of the sweep, and both held.

The table below sets the measured figures beside the rate that the CI time budget of the design document (dac6: 6-bit current-steering DAC and its sizing tool, section 7.6) took from a schematic without parasitics.

| figure | measured | budget |
|---|---|---|
| netlist loading | 11.2 s | |
| operating point | 61.8 s | |
| transient stepping | 51.4 s per ns | 2.6 s per ns |
| whole transient run | 56.2 s per ns | |
| DC sweep | 60.1 s per code, 3,848 s for 64 codes | |

## 4 Projection on two cores

The projection below takes each bench's runs from the same design document (sections 9 and 10), its simulated time as stated, and the rates of section 3, and halves the CPU time for two cores. A run costs its loading and operating point (73 s) plus its simulated time at the transient rate, and every extra operating point for the LSB costs 62 s. The simulated times are assumptions, because no bench of the specification is built yet: the step bench 31 ns (two full-scale steps of one period each and the 31 to 32 step), the hold bench 12 ns, each ripple bench 200 ns (one settling period and one period of the 10 MHz tone), the power bench 60 ns (6 cycles) and the sfdr bench 330 ns (32 samples and one settling cycle).

| bench or fault | runs | CPU time | on two cores |
|---|---|---|---|
| linearity, 3 corners and 40 samples, one sweep each | 43 | 165,900 s | 1,382 min |
| step | 3 | 5,400 s | 45 min |
| hold | 3 | 2,100 s | 17 min |
| ripple_vddd | 3 | 31,500 s | 262 min |
| ripple_vdda | 3 | 31,500 s | 262 min |
| power | 3 | 9,500 s | 79 min |
| sfdr | 1 | 17,000 s | 142 min |
| unit_source_halved: rebuild, RC extraction and the dnl row again | 43 | about 166,000 s | about 1,385 min |
| cascode_spacing_cut, outputs_shorted | 2 | 18 s in the clean-clone run at 8df6257 | under 1 min |
| guard_ring_deleted: the top redrawn and the KLayout script, estimated | 1 | under 1 min | under 1 min |

The total is about 3,500 minutes on two cores, far past the 45-minute aim. The linearity sweeps and the fault that repeats them carry four fifths of it.

## 5 Levers tried

The levers of the CI time budget were tried on the same netlist and machine, and each run's reads were compared with the default run at the same instants. No sample, corner or row was dropped. The table below gives what each did. The runs are `python -m woolly_cells.benches.top_rate` with the label named, on 2026-12-23 at commit e6c1148 with local changes to the README only, except klu, which ran at commit 54820d6 with the rate bench not yet committed, and the Sparse deck, a plain ngspice run of the same operating point on the same netlist.

| lever | run | rate | effect on the figures |
|---|---|---|---|
| KLU in place of ngspice's default Sparse solver | klu, and a deck of the same operating point with Sparse | operating point 57 s with KLU and 49 min with Sparse | none; every other run uses KLU |
| largest time step 50 ps | step50 | 10.7 s per ns | reads within 5 uV, 0.05 % of the default run at code 32 |
| largest time step 100 ps | step100 | 6.7 s per ns | reads within 7 uV, 0.13 % of the default run at code 32, under 0.001 LSB |
| capacitance-only extraction of the top | c_only | 2.5 s per ns at a 10 ps step | full scale 6.6 mV (0.8 LSB) lower at codes 0 and 63, because the wire resistance of the load path is gone, and its DC sweep stops on a singular matrix at a cell's common node |

A largest step of 100 ps brings the transient benches together to about 122 minutes on two cores, still past the aim, and leaves the linearity sweeps as they are. A capacitance-only top cannot carry the linearity rows, which need the VSSA drop, and it does not converge in a DC sweep as extracted. The DC sweep, at one minute a code, is what the linearity work must bring down, and a run of ngspice's DC options on it was still going when this record was written. The projection stays open until the benches exist and CI prints their real times.
