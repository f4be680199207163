# dac6 CI time

## 1 Measurement

.ci/run prints the time of each of its stages. The figures of this section come from `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a clean clone of commit 955d25e on 2026-12-23, held to two of the machine's eight cores, which is the size of the smallest machine that CI may get. Nothing else ran on those two cores. The run passed, and the sign-off ended SIGNOFF OPEN with only the specification's rows that have no bench yet open.

The table gives the stages of that run.

| stage | what it ran | time |
|---|---|---|
| installs | pip only | 7 s |
| build | tables, Pelgrom fit, sizing, decoupling and decoder sizing, netlists, the nine Magic layouts and their extraction | 319 s |
| test | 1,251 tests and 9 listed misses, of which the DC copy test of section 4.3 took 8.2 min | 692 s |
| signoff | lock, DRC, LVS and extraction of the nine cells, the 43 linearity runs, the goal and both faults | 2,012 s |
| total | | 3,030 s, 50.5 min |

The total lies 9.5 minutes under the 60 minutes of CI and past the 45-minute aim of the design document (dac6: 6-bit current-steering DAC and its sizing tool, section 7.6). The linearity runs carry the 1,985 s of the spec check, about two thirds of it.

## 2 Linearity bench

The linearity bench is a command bench of signoff (woolly_cells.benches.linearity). For each corner and mismatch sample it writes a DC copy of the extracted top, renders one deck from linearity.sp.j2 and runs one warm-started DC sweep of all 64 codes with CLK low, each bit decoded from the swept code inside the deck. It prints lsb_mv, dnl_lsb and inl_lsb against the end-point line through codes 0 and 63, the code of each extreme, the full scale and its error, the load current, the number of codes that fell back to a full operating point, and the seconds of loading and of the sweep.

The DC copy leaves out every capacitor, which carries no current in DC. It also replaces the VSSA wiring by a smaller network that gives the same DC voltages. The nodes of VSSA where current enters the wiring are kept: the drains and sources of devices that have a terminal off VSSA, and the bodies of those devices. The wiring between the kept nodes is replaced by its exact Schur complement. Every other VSSA terminal, a body of a logic or dummy device or a terminal of a shorted dummy, carries only leakage and hangs from the kept node that weighs most in its voltage, through its own driving-point resistance. At commit 005e358 the copy keeps 131 of the 2,280 VSSA nodes and 37,247 of the 66,741 resistors, and writing it takes about 1.2 s.

The sweep differs from a deck that signoff runs in three settings. The reason for each is given in the table below.

| setting | signoff's deck | linearity sweep | reason |
|---|---|---|---|
| ngbehavior | hsa | spe | under hs, ngspice-45 solves every point of a DC sweep from scratch, while spe keeps the trimming of unused binned models that makes hs load the kit in about 10 s instead of 85 s |
| noopiter | off | on | a point that falls back goes straight to gmin stepping, which saves the 100 direct iterations that fail first, and every fallback prints a note |
| gmin | 1e-12 S | 1e-11 S | at ff about half the codes fall back with the default and about a quarter with this value |

The sweep's notes and progress lines are read in the order in which ngspice printed them, so that each fallback is told to its code. A code that falls back costs about as much as eight warm codes, so a goal bounds the count at the worst corner at 20, through the stretch row sweep_fallbacks. The bench fails when a code is missing, a value is not a number, the full scale runs in the wrong sense, or V(63) - V(0) lies more than 5 % from twice the load current of the same run times the corner's load resistance from the design record.

## 3 Simulation rate of the extracted top

The benches of the specification run on signoff's RC extraction of the top. It holds 1,886 devices, 66,741 resistors and 26,199 capacitors, which ngspice solves as 19,701 equations. The first rates of that netlist were taken by the run `make rate` on 2026-12-23 at commit e6c1148, on one core with KLU. The table gives them.

| figure | value |
|---|---|
| loading of the deck, the netlist and the models | 11.2 s |
| operating point, CLK low, code 0 | 61.8 s |
| transient stepping at a largest step of 10 ps | 51.4 s per ns |
| DC sweep of 64 codes under signoff's start-up file | 60.1 s a code |

ngspice's default solver, Sparse 1.3, took 49 minutes for the same operating point, so every run of the top uses `.option klu`.

## 4 Linearity sweep

### 4.1 Runs of the levers

The levers of section 4.2 were tried on 2026-12-23 at commits 633780e to 8d868cf with local changes, on decks of the same form as the bench's, written by a scratch script outside the repository into a scratch folder. Each run was one ngspice process on one thread. Up to 13 ngspice processes ran on the eight cores at once, so seconds compare only between runs of one table, while iteration counts, fallbacks and output values do not depend on the load. The bench's own runs in signoff are those of section 1.

### 4.2 Levers

The table gives each lever at tt, in the order in which it was tried. Iterations are ngspice's count for the whole sweep, the first point included, and a factorization or a device load is the matrix time over the iteration count.

| lever | sweep of 64 codes (s) | iterations | factorization (ms) | device load (ms) | fill-in | output against the whole RC extraction |
|---|---|---|---|---|---|---|
| whole RC extraction under hsa, each point from scratch, 4 codes | 537 for 4 codes | 977 | 406 | 21.5 | | the reference |
| capacitors left out, default mode, warm sweep | 172 | 2,775 | 48 | 9.4 | 596,758 | within 0.24 nV at codes 0, 21, 42 and 63 |
| the same under spe | 256 | 3,291 | 48 | 22.2 | 596,758 | within 0.24 nV |
| and resistors under 1e-6, 1e-4 or 1e-3 of their nodes' conductance left out | | | 52, 53, 34 | | | within 0.001, 0.36 and 4.5 uV |
| and resistor-only nodes of up to 8 resistors eliminated exactly | | 3,324 | 46 | | | within 0.004 uV |
| and VSSA collapsed into one node, for scale only | 68 | 3,502 | 6.0 | 11.8 | 197,544 | 170 uV off, not usable |
| and the VSSA wiring reduced as in section 2, in a first form that kept 168 nodes | 102 | 3,634 | 11.5 | 14.4 | 249,923 | within 0.04 uV of the copy with capacitors left out |
| and VDDD and VSSD reduced the same way, with the supply pin kept alone | | | | | | the first point does not converge, even in source stepping |
| and VSSD alone reduced so | 74 | 2,741 | 11.1 | 14.6 | 199,555 | no gain in factorization |
| and `bypass=1` | 106 | 4,094 | 11.1 | 12.3 | 249,923 | no gain |

Loading took 70 to 97 s in the default mode, 11 s under spe and 10 s under hsa. On the netlist with VSSA collapsed, a device load took 6.7 ms in the default mode and 11.8 ms under spe. The default mode would thus gain about 5 ms an iteration and lose about 70 s of loading a run, so spe is kept.

The table below gives the orders and solver settings that were tried on the iterations and the fallbacks.

| lever | corner | codes | iterations | codes that fell back | kept |
|---|---|---|---|---|---|
| codes in binary order, capacitors left out, `itl2=300 noopiter` | tt | 64 | 3,347 | none | yes |
| Gray order | tt | 64 | 4,879 | 3 | no |
| rows in turn, each row's columns forth and back | tt | 64 | 3,996 | 2 | no |
| every code twice, VSSA collapsed | tt | 128 points | 5,260, against 3,502 once | 4 | no |
| `noopiter`, first point and one code | tt | 2 | 368, against 469 without | | yes |
| capacitors left out, `klu` alone, under spe | ff | 64 | 14,950 | 34 | |
| `oldlimit`, `abstol=1e-10`, `vntol=1e-5` or `reltol=1e-4` | ff | 12 | 2,823 to 3,640 | 7 of 11, as without | no |
| `itl2=200` | ff | 12 | stopped slower than the default at code 6 | 4 of 6 | no |
| `gshunt=1e-10` | ff | 64 | 6,331 | 15 | no, the output moves by 454 uV at tt |
| `gmin=1e-10` | ff | 64 | 6,607 | 15 | no, the output moves by 4.7 uV |
| `gmin=1e-11` | ff | 64 | 7,330 | 17 | yes, the output moves by 0.43 uV |
| `gmin=1e-11` | tt | 64 | 2,803, against 3,230 | 2, against 3 | yes |
| codes from 63 down to 0 | ff | 16, then stopped | | 13 of 15 | no |
| rows in turn, each row's columns forth and back | ff | 32 | 6,372 | 19 of 31 | no |
| the same with `gmin=1e-11` | ff | 32 | 5,500 | 16 of 31 | no |
| each row entered through its top code | ff | 28 points, then stopped | | 20 of 27 | no |
| `gminfactor=100` | tt | 2 | 233, against 587 | | no, a fallback at code 49 then made no progress in 150 s and the run was stopped |

At ff the codes that fall back are the row carries (8, 16 and on) and the low codes of three rows (1 to 3, 25 to 27 and 57 to 59). The column decoder alone, swept on its own extracted netlist, takes about 22 iterations a code at tt and falls back at 23 of 40 codes at ff, so the fallbacks come from its gate stacks, whose inner nodes only leakage ties at -40 C. A larger gmin gives those nodes a conductance, and the table shows what it costs. One sweep with `itl2=300 noopiter` read V(OUTN) - V(OUTP) = -0.11 uV at code 0 instead of -256.57 mV, a point that converged to a wrong solution, and every later code of that sweep was right. It was not seen again, and the bench's full-scale guard fails such a sweep.

### 4.3 Guard of the DC copy

The test tests/test_dc_copy_top.py holds the bench's sweep of its DC copy to the RC extraction under signoff's start-up file, where each of the codes 0, 21, 42 and 63 is solved from scratch. The limit is 1 uV. The reference leaves out the extraction's capacitors and nothing else, since a capacitor stamps nothing in DC. Magic's resistance extraction numbers the nodes afresh in each build, and in the CI run at commit 1db76c4 the reference with its capacitors in did not get past the first point at ff: dynamic gmin stepping had not finished after 40 minutes, and neither had the direct Newton start or source stepping after 8 minutes, while the same deck without the capacitors solved the four codes in 59 s. In the run of section 1 at commit 955d25e the copy lay within 0.37 uV of the whole extraction at tt and within 0.44 uV at ff.

### 4.4 Rate reached

The table gives the bench's own runs in signoff in the run of section 1.

| runs | sweep (s) | per code (s) | codes that fell back |
|---|---|---|---|
| tt | 59.0 | 0.92 | 0 |
| ss | 51.9 | 0.81 | 0 |
| ff | 189.2 | 2.96 | 17 |
| 40 samples at tt | 60.1 to 92.4, mean 74.7 | 0.94 to 1.44, mean 1.17 | 0 to 5, mean 2.4 |

Loading took 6.0 to 9.5 s a run, and the 43 runs took 3,594 s of ngspice in all, which the spec check spread over the two cores in 1,985 s. The same runs met the dnl and inl rows, with at most 0.041 LSB of DNL and 0.152 LSB of INL over the 40 samples, and they put the full scale 2.4 % to 3.3 % above twice the load current times the record's load, the wire resistance of the output paths.

The target of 0.3 s a code is not reached. A warm code still takes about 35 Newton iterations. Swept on their own extracted netlists, the column decoder takes about 22 iterations a code and the unit cell about 29 a change of its select, and each code of the block changes both. The same sweep at tt took 2,559 iterations in a run of section 4.1, so an iteration of the run above cost 23 ms. The first point of each run costs about 330 iterations of gmin stepping.

## 5 Transients

### 5.1 Step study

The study woolly_cells.benches.top_steps (`make steps`) takes settle_ns and the 10 MHz ripple of V(OUTN) - V(OUTP) on the RC extraction at tt, at each largest time step from 10 ps to 1 ns. The step run starts from an operating point with CLK low at code 0, launches code 63 at the CLK rising edge at 1 ns, opens the latches at 6 ns and runs to 36 ns. settle_ns runs from 6 ns to the last time in that CLK-low half period at which the output lies outside the final value +- 0.5 LSB, with the final value read at the end of the third CLK-low half period and the record's LSB at tt. It is thus read within the first CLK-low half period and against the CLK-low level alone, so it serves only to choose the time step. It is no figure of the settle row, which the block fails (design review table, DR20). The ripple run holds CLK low and code 32 and puts 50 mV of 10 MHz on VDDA for 200 ns, of which the last 100 ns give the tone's peak to peak by a single-bin DFT. All runs were made by `python3 -m woolly_cells.benches.top_steps` on 2026-12-23 at commit 633780e with local changes, with 1 to 13 ngspice processes on the eight cores. The table gives them.

| step (ps) | step run, stepping (s) | rate (s per ns) | settle_ns | ripple run, stepping (s) | rate (s per ns) | ripple (uV p-p) |
|---|---|---|---|---|---|---|
| 10 | 1,654.1 | 45.95 | 2.8035 | 6,753.2 | 33.77 | 29.81 |
| 12.5 | 1,353.4 | 37.60 | 2.8034 | 5,369.1 | 26.85 | 29.81 |
| 25 | 889.8 | 24.72 | 2.8024 | 2,593.9 | 12.97 | 29.81 |
| 50 | 489.2 | 13.59 | 2.8005 | 1,295.5 | 6.48 | 29.81 |
| 100 | 263.9 | 7.33 | 2.7998 | 679.9 | 3.40 | 29.81 |
| 200 | 186.8 | 5.19 | 2.7808 | 371.4 | 1.86 | 29.81 |
| 500 | 131.6 | 3.65 | 2.6796 | 204.6 | 1.02 | 29.81 |
| 1000 | 125.3 | 3.48 | 2.7740 | 106.5 | 0.53 | 29.81 |

A step holds for a figure while the figure at that step lies within 2 % of its row's limit of the figure at half the step, which is 0.08 ns for settle_ns and 0.005 LSB for the ripple. settle_ns moves by at most 0.019 ns from 25 ps up to 200 ps and by 0.094 ns from 500 ps to 1 ns, so its step is 200 ps. The ripple, 0.00375 LSB, moves by less than 1e-8 LSB at every step, so the ripple benches can run at 1 ns. The output while CLK is high lies 3.2 mV (0.41 LSB) above the output with CLK low in every step run, the shift of DR20 of the design review table.

### 5.2 Coupling capacitors grounded

woolly_cells.grounded writes copies of the RC extraction in which each coupling capacitor under a threshold, between two nets neither of which is VSSA, becomes one capacitor of the same value from each of its nodes to VSSA. Every resistor and device is kept, and every net keeps its total capacitance. Each copy ran the step run at 200 ps and was held to the same run on signoff's netlist, whose settle_ns is 2.7808 ns. The table gives the trials, from the same study.

| threshold | coupling capacitors moved | rate (s per ns) | fill-in | settle_ns | against signoff's netlist |
|---|---|---|---|---|---|
| none, signoff's netlist | 0 of 24,554 | 5.19 | 1,145,706 | 2.7808 | |
| 0.1 fF | 22,493 | 2.45 | 670,314 | 2.8427 | +0.062 ns, within 0.08 ns |
| 1 fF | 24,402 | | | | no figure, ngspice warned of a singular matrix at an OUTN node |
| 10 fF | 24,542 | 1.94 | 540,772 | 2.8830 | +0.102 ns, past 0.08 ns |
| all | 24,554 | 1.80 | 531,760 | 2.8847 | +0.104 ns, past 0.08 ns |

The 0.1 fF form halves the stepping and holds settle_ns, but it moves the output with CLK high by 2.57 mV (0.32 LSB) and the final value by 1.11 mV (0.14 LSB), and from 10 fF up the shift between the clock phases disappears. The coupling capacitors thus carry the clock into the output, and a grounded form would have to be held to the hold and linearity figures as well before it carried every bench. It is not used, and the block is signed off on signoff's own RC netlist.

## 6 Budget

The table gives every planned run on 2 cores. The linearity runs, the build, the tests and the layout checks are measured in the run of section 1. The transient benches are projected at the rates of section 5, with each operating point at 60 s and loading at 10 s, and with the simulated times of the design document's bench table: the step bench 46 ns with two further operating points for the LSB, the hold bench 20 ns, the power bench 61 ns at 200 ps, each ripple bench 200 ns at 1 ns with two further operating points, and the sfdr bench 336 ns at 200 ps. unit_source_halved reruns the 43 linearity runs after a rebuild and an RC extraction of the top, which are taken at an estimated 120 s from the 43 s of the top's extraction at commit e6c1148.

| stage or bench | runs | CPU time (s) | on 2 cores (min) | state |
|---|---|---|---|---|
| installs and build | | | 5.4 | measured |
| tests, with the DC copy test | 1,251 tests | | 11.5 | measured |
| signoff: lock, DRC, LVS and extraction of the nine cells | 9 cells | | 1.7 | measured |
| signoff: linearity at three corners and in 40 samples | 43 | 3,594 | 33.1 | measured |
| signoff: goal, cascode_spacing_cut and outputs_shorted | 2 faults | | 0.4 | measured |
| step, 46 ns at 200 ps | 3 | 927 | 7.7 | projected |
| hold, 20 ns at 200 ps | 3 | 522 | 4.4 | projected |
| power, 61 ns at 200 ps | 3 | 1,161 | 9.7 | projected |
| ripple_vddd, 200 ns at 1 ns | 3 | 890 | 7.4 | projected |
| ripple_vdda, 200 ns at 1 ns | 3 | 890 | 7.4 | projected |
| sfdr, 336 ns at 200 ps | 1 | 1,814 | 15.1 | projected, one run past signoff's default of 30 minutes, so the bench names its minutes |
| unit_source_halved: rebuild, RC extraction and the 43 linearity runs | 43 | about 3,710 | 30.9 | projected |
| guard_ring_deleted: the top redrawn and the KLayout check | 1 | about 10 | 0.1 | projected |
| pelgrom_area_inverted | | | | not built, not counted |
| total | | | 134.8 | |

The planned benches and faults thus take about 135 minutes on 2 cores, past the 60 of CI. The locked pending list admits no new row, so the reason of todo:fault:unit_source_halved, the fault with the largest share, carries the gap and its figure. The linearity runs and the fault that repeats them carry 64 minutes of it, about half. The next lever is the cost of a Newton iteration of the DC sweep, of which the device load under spe is about twice that of the default mode, then the transients, where the grounded form of section 5.2 halves the stepping once it holds the hold and linearity figures.
