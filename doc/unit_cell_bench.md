# Unit cell bench

This file is written by woolly_cells.benches.unit_cell (`make bench`). Do not edit it.

## 1 Benches

Each bench drives one unit cell at tt, ss and ff with VDDD at the corner's supply, VSSD and VSSA at ground, OUTP and OUTN held at the corner's lowest output and VB_SRC and VB_CAS at the voltages of the sizing step. The inputs are ideal sources whose edges ramp over 100 ps, 0 to 100 %. The figures below come from the run `make bench` on 2026-12-23 at commit 8df6257.

The benches ran on the schematic (unit_cell with its current_core) and the extracted cell (build/extracted/unit_cell.spice). The CLK edge at the cell's pin is that of the bench, and in the matrix the clock buffer of the column strip sets it.

## 2 Transition

With ROW high and ROW_NEXT low, COLUMN steps while CLK is high, and the latch writes at the next falling CLK edge, once with GATEP rising and once with GATEN rising. The latch delay runs from that edge (50 % of VDDD at the cell's CLK pin) to the crossing of GATEP and GATEN. The lowest COMMON is taken from the same edge until CLK rises again, and SEL's 10-90 % time from its own edge, rising with GATEP and falling with GATEN. The step is fixed at 1 ps.

The table gives the figures of each direction.

| netlist | corner | direction | crossing (V) | latch delay (ps) | lowest COMMON (V) | SEL 10-90 % (ps) |
|---|---|---|---|---|---|---|
| schematic | tt | gatep rising | 1.5308 | 171.4 | 0.6808 | 39.6 |
| schematic | tt | gaten rising | 1.5304 | 170.4 | 0.6806 | 42.1 |
| schematic | ss | gatep rising | 1.4373 | 200.8 | 0.5818 | 61.1 |
| schematic | ss | gaten rising | 1.4368 | 200.0 | 0.5817 | 67.3 |
| schematic | ff | gatep rising | 1.5973 | 152.4 | 0.7858 | 30.0 |
| schematic | ff | gaten rising | 1.5972 | 152.2 | 0.7857 | 31.1 |
| extracted | tt | gatep rising | 1.5326 | 275.1 | 0.7020 | 75.2 |
| extracted | tt | gaten rising | 1.5352 | 269.7 | 0.7013 | 77.5 |
| extracted | ss | gatep rising | 1.4408 | 332.1 | 0.5872 | 118.2 |
| extracted | ss | gaten rising | 1.4426 | 325.6 | 0.5874 | 121.8 |
| extracted | ff | gatep rising | 1.5974 | 240.6 | 0.8387 | 55.4 |
| extracted | ff | gaten rising | 1.6011 | 235.9 | 0.8354 | 57.1 |

The table holds the worse direction of each figure against its bound: the crossing at least the record's least crossing, COMMON at least the lowest node that keeps the cascode saturated, and the latch delay at most 400 ps at ss, from the settling budget.

| netlist | corner | least crossing (V) | bound (V) | lowest COMMON (V) | common_min (V) | longest delay (ps) | limit (ps) | holds |
|---|---|---|---|---|---|---|---|---|
| schematic | tt | 1.5304 | 1.2684 | 0.6806 | 0.4547 | 171.4 | none | yes |
| schematic | ss | 1.4368 | 1.3864 | 0.5817 | 0.5451 | 200.8 | 400.0 | yes |
| schematic | ff | 1.5972 | 1.1548 | 0.7857 | 0.3776 | 152.4 | none | yes |
| extracted | tt | 1.5326 | 1.2684 | 0.7013 | 0.4547 | 275.1 | none | yes |
| extracted | ss | 1.4408 | 1.3864 | 0.5872 | 0.5451 | 332.1 | 400.0 | yes |
| extracted | ff | 1.5974 | 1.1548 | 0.8354 | 0.3776 | 240.6 | none | yes |

## 3 Second simulation of the crossing

At tt, on the schematic with GATEP rising, the same deck runs again with gear integration and a 0.25 ps step, and ngspice measures the crossing itself with .meas. The two agree when they differ by at most 10 mV.

| corner | bench (V) | ngspice .meas (V) | difference (mV) | agrees |
|---|---|---|---|---|
| tt | 1.5308 | 1.5308 | -0.02 | yes |

## 4 Closing time

CLK rises with the latch holding one state, and COLUMN then changes to write the other. The skew is the time from the CLK edge (50 %) to the first of SEL and SELB to pass 50 %. The latch keeps its old state when its two outputs never cross and end on their old rails. A flip that recovers counts as taking the new data. Both ends of a span of COLUMN offsets, -0.8 ns to +0.4 ns, are run first, then 8 bisections. The closing time is the least skew found to keep the state, and the last skew found to take the new data is beside it.

The table gives the closing time of each held state and the later of the two. The hold budget takes the ff figure. A negative closing time means that a change of the data must reach the write gates that long before the CLK edge to be taken, so the latch itself asks for no hold time after the edge.

| netlist | corner | GATEP held: keeps (ps) | takes (ps) | GATEN held: keeps (ps) | takes (ps) | closing time (ps) |
|---|---|---|---|---|---|---|
| schematic | tt | -293.5 | -298.1 | -282.6 | -287.3 | -282.6 |
| schematic | ss | -393.3 | -398.0 | -368.9 | -373.6 | -368.9 |
| schematic | ff | -238.8 | -243.5 | -232.9 | -237.6 | -232.9 |
| extracted | tt | -438.9 | -443.6 | -413.1 | -417.8 | -413.1 |
| extracted | ss | -586.3 | -591.0 | -539.8 | -544.5 | -539.8 |
| extracted | ff | -352.1 | -356.8 | -341.0 | -345.7 | -341.0 |

## 5 Truth table

One transient steps through 28 slots of 5 ns: all eight combinations of ROW, ROW_NEXT and COLUMN with CLK low, then all eight with CLK high after writing a one, and again after writing a zero. At the end of each slot SEL must equal ROW and (ROW_NEXT or COLUMN) and SELB its complement. GATEP must equal SEL with CLK low and the value written before with CLK high, and GATEN its complement. A slot lasts half a clock period at 100 MS/s. A logic one is above 90 % of VDDD, a zero below 10 %.

The table counts the slots that hold.

| netlist | corner | slots | holding | failing slots |
|---|---|---|---|---|
| schematic | tt | 28 | 28 | none |
| schematic | ss | 28 | 28 | none |
| schematic | ff | 28 | 28 | none |
| extracted | tt | 28 | 28 | none |
| extracted | ss | 28 | 28 | none |
| extracted | ff | 28 | 28 | none |

## 6 Run time

The table gives the wall time of each bench over its three corners, whose runs go side by side, one thread each.

| netlist | bench | ngspice runs | wall time (s) |
|---|---|---|---|
| schematic | transition | 3 | 1.0 |
| schematic | closing | 60 | 10.9 |
| schematic | truth | 3 | 1.8 |
| extracted | transition | 3 | 1.7 |
| extracted | closing | 60 | 12.5 |
| extracted | truth | 3 | 1.7 |
| schematic | second simulation | 1 | 1.7 |

## 7 Verdict

Every bound holds at every corner, and the truth table and the second simulation hold.
