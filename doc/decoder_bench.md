# Decoder strip bench

This file is written by woolly_cells.benches.decoders (`make bench`). Do not edit it.

## 1 Bench

Each run drives one strip at tt, ss and ff with VDDD at the corner's supply and VSSD and VSSA at ground. The B inputs step through the codes 0, 1, 2, 3, 4, 5, 6, 7, 6, 5, 4, 3, 2, 1, 0, 7, 0 in slots of 5 ns, half a clock period at 100 MS/s, with edges of 100 ps. On the column strip CLK rises with every odd change of the code and falls with every even one. Every line and CLK_LATCH carry the record's load of the matrix as one capacitor, which the sizing datasheet (section 12) gives. An extracted strip carries its own wiring, so its row lines take that load less the estimated wire inside the strip. The figures come from the run `make bench` on 2026-12-23 at commit 8df6257.

The runs cover the schematic strips and the extracted ones (build/extracted/row_decoder.spice and build/extracted/column_decoder.spice), whose wiring inside the strip is extracted.

## 2 Truth

At the end of each slot every line must read the thermometer value of the code, a one above 90 % of VDDD and a zero below 10 %. The table counts the codes that read wrong.

| netlist | strip | corner | codes | wrong |
|---|---|---|---|---|
| schematic | row | tt | 17 | 0 |
| schematic | row | ss | 17 | 0 |
| schematic | row | ff | 17 | 0 |
| schematic | column | tt | 17 | 0 |
| schematic | column | ss | 17 | 0 |
| schematic | column | ff | 17 | 0 |
| extracted | row | tt | 17 | 0 |
| extracted | row | ss | 17 | 0 |
| extracted | row | ff | 17 | 0 |
| extracted | column | tt | 17 | 0 |
| extracted | column | ss | 17 | 0 |
| extracted | column | ff | 17 | 0 |

## 3 Paths and clock

A path runs from the 50 % point of a B change to the 50 % point of a line that it changes, at the line's pin. The table gives the shortest and longest paths of each strip and the insertion delay of the clock buffer, CLK to CLK_LATCH at 50 %, the longer of its two senses.

| netlist | corner | row shortest (ps) | row longest (ps) | column shortest (ps) | column longest (ps) | clock insertion (ps) |
|---|---|---|---|---|---|---|
| schematic | tt | 374 | 639 | 337 | 600 | 158 |
| schematic | ss | 597 | 929 | 551 | 873 | 206 |
| schematic | ff | 260 | 457 | 231 | 431 | 126 |
| extracted | tt | 621 | 1188 | 538 | 1370 | 175 |
| extracted | ss | 962 | 1713 | 837 | 1989 | 234 |
| extracted | ff | 429 | 847 | 370 | 946 | 137 |

The latch closing time of the extracted unit cell, from its bench report, is -341 ps at ff and -540 ps at ss. The hold margin is the shortest path of both strips at ff less the insertion delay and the closing time, with no credit for a negative closing time. The setup margin is the 5 ns half period less the longest path and the latch's write window at ss, taken as the magnitude of its closing time there. The table gives both with the insertion delay against its 300 ps limit at ss.

| netlist | hold margin (ps) | setup margin (ps) | insertion at ss (ps) | holds |
|---|---|---|---|---|
| schematic | 105 | 3531 | 206 | yes |
| extracted | 233 | 2471 | 234 | yes |

## 4 Edges against their prediction

Each decoder output, line driver and clock stage has a predicted 10-90 % rise and fall (sizing datasheet, section 14). The run takes the longest of each over the codes. The schematic strips are held to the prediction made before layout, with its estimate of the wire on each node, and the extracted strips to the one made from their extracted wiring. The table gives, for each strip and corner, the range of predicted over measured and the edges outside 30 %. The schematic strips carry no wire and no drain areas, so the estimate before layout runs long there.

| netlist | strip | corner | edges | least ratio | greatest ratio | outside |
|---|---|---|---|---|---|---|
| schematic | row | tt | 70 | 0.98 | 1.60 | 13 |
| schematic | row | ss | 70 | 0.93 | 1.60 | 4 |
| schematic | row | ff | 70 | 0.98 | 1.71 | 23 |
| schematic | column | tt | 46 | 1.04 | 1.61 | 8 |
| schematic | column | ss | 46 | 0.94 | 1.62 | 5 |
| schematic | column | ff | 46 | 1.09 | 1.74 | 13 |
| extracted | row | tt | 70 | 0.75 | 1.17 | 0 |
| extracted | row | ss | 70 | 0.65 | 1.13 | 1 |
| extracted | row | ff | 70 | 0.75 | 1.31 | 1 |
| extracted | column | tt | 46 | 0.83 | 1.48 | 1 |
| extracted | column | ss | 46 | 0.71 | 1.30 | 1 |
| extracted | column | ff | 46 | 0.92 | 1.74 | 2 |

The edges of the extracted strips outside the agreement are:

- extracted row strip at ss: DRIVE_R4_1 rise predicted 0.65 times the run
- extracted row strip at ff: T3_3 rise predicted 1.31 times the run
- extracted column strip at tt: T1_3 fall predicted 1.48 times the run
- extracted column strip at ss: T1_3 fall predicted 1.30 times the run
- extracted column strip at ff: T1_3 fall predicted 1.74 times the run
- extracted column strip at ff: T7_3 rise predicted 1.43 times the run

## 5 Run time

The 12 runs went side by side, one thread each, in 57 s of wall time.

## 6 Verdict

Both strips read every code at every corner, and the hold, setup and insertion limits hold on the schematic and on the extracted strips.
