# Current core bench

This file is written by woolly_cells.benches.current_core (`make bench`). Do not edit it.

## 1 Bench

The current core sits with OUTP at the lowest output voltage of its corner, GATEP at the supply, GATEN
at ground and its bias lines at the voltages of the design record, which are those of the drawn
devices. An operating point gives the unit current and a small-signal analysis at 1 Hz gives the
output resistance rL of the whole stack. The bench runs on the schematic (build/netlist/current_core.spice)
and on the extracted cell (build/extracted/current_core.spice). The figures below come from the run `make bench` on 2026-12-23 at commit 8df6257.

## 2 Results

The table compares the bench with the tool's prediction at each corner.

| netlist | corner | lowest output (V) | predicted current (uA) | measured current (uA) | error | predicted rL (Mohm) | measured rL (Mohm) | ratio |
|---|---|---|---|---|---|---|---|---|
| schematic | tt | 1.550 | 10.00 | 10.001 | +0.01 % | 811.2 | 1068.4 | 1.32 |
| schematic | ss | 1.320 | 10.00 | 9.996 | -0.04 % | 461.1 | 519.0 | 1.13 |
| schematic | ff | 1.772 | 10.00 | 10.004 | +0.04 % | 731.1 | 1037.3 | 1.42 |
| extracted | tt | 1.550 | 10.00 | 10.001 | +0.01 % | 811.2 | 1068.4 | 1.32 |
| extracted | ss | 1.320 | 10.00 | 9.996 | -0.04 % | 461.1 | 519.0 | 1.13 |
| extracted | ff | 1.772 | 10.00 | 10.004 | +0.04 % | 731.1 | 1037.3 | 1.42 |

The comparison holds when the current is within 1 % of the prediction and rL
within a factor of 1.5 of it. The test suite holds the schematic's current at every corner, and
the extracted cell's current and rL at tt.
