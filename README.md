# woolly-cells

woolly-cells is a Python tool that sizes current-steering DACs and their bias on SKY130 1.8 V devices, and draws them. Its first product is dac6, a 6-bit double-segmented thermometer DAC (3 row bits and 3 column bits) meant to sit beside a noisy digital core on a shuttle die. The tool builds gm/ID tables and a Pelgrom fit from its own ngspice runs, sizes every device from them into one design record, and renders the schematics, benches and Magic layouts from that record.

## 1 Set-up

Two commands do all the set-up on a fresh machine of the project's kind, from the root of a clone:

    make signoff      # builds everything from source and runs the sign-off of dac6
    make test         # builds what the tests need and runs them

Both install the Python package and its dependencies (numpy, scipy, pandas, jinja2, docutils and pytest, all from PyPI) into the current python3 first. `bash .ci/run` does both in order, prints each stage's time and the open items, and fails when either fails.

## 2 Tools

The project needs the tools below on PATH. They come with the machine and are not installed by the project.

| tool | use |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction, the specification table and the faults |
| ngspice | every simulation, with the kit's combined sky130.lib.spice |
| magic, netgen | layout generation in batch, and the extraction and matching that signoff runs |
| klayout | the kit's DRC deck, run by signoff |

The sky130A kit must lie under PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run signoff/dac6.toml` means that dac6 is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is the one list of what is not met yet.

## 3 Flow

The table below lists the make targets. Each writes only under build/, which is never committed, except bench and doc, which also write their reports and the sizing datasheet in doc/.

| target | what it makes |
|---|---|
| tables | gm/ID tables of nfet_01v8 and pfet_01v8 at tt, ss and ff (build/tables) |
| pelgrom | the Pelgrom fit from 200-device mismatch runs (build/pelgrom) |
| record | the design record build/design/dac6.json, from the tables, the fit and operating points of the drawn devices |
| build/design/bias_generator.json | the record with the bias line capacitors, sized from the extracted current core |
| decoders | the record build/design/decoders.json with the decoder strips, line drivers, clock buffer and hold delay buffers, sized for the inputs of the extracted unit cell |
| netlist | schematic netlists of the cells and of the block (build/netlist) |
| layout | Magic scripts and GDS of the cells and of the block (build/layout, build/gds) |
| extract | extracted netlists from signoff (build/extracted), with wire resistance for the block |
| bench | the benches of the current core, unit cell, bias generator, loads and decoder strips, and their reports in doc/ |
| doc | the sizing datasheet doc/sizing.md, rendered from the bias generator's and the decoders' records |
| rate | one timed transient and one timed DC sweep of the extracted top at tt (build/bench/top_rate.json), outside CI |
| steps | the transient step study of the extracted top: cost, settling and ripple at each largest time step (build/bench/top_steps.json), outside CI |

The sign-off runs the linearity bench, woolly_cells.benches.linearity, as a command at every corner and in the 40 mismatch samples. It writes a capacitor-free DC copy of signoff's RC netlist of the top, with the VSSA wiring reduced to the nodes that carry current, and sweeps all 64 codes in one warm-started DC run under ngspice's spe mode. The dac6 CI time record (section 2) gives its settings and why they differ from signoff's, and tests/test_dc_copy_top.py holds the copy within 1 uV of the whole RC netlist. The bench needs stdbuf from coreutils.

Every view is a file that make remakes only when the design record or its own generator has changed, so the stages of .ci/run build each view once. A cell alone is drawn with `python3 -m woolly_cells.layout build/design/dac6.json CELL`, and the same form of woolly_cells.netlist writes its schematic. The bias generator is drawn from build/design/bias_generator.json and the two decoder strips from build/design/decoders.json. The block, dac6, takes both: `python3 -m woolly_cells.layout build/design/bias_generator.json build/design/decoders.json dac6` places the drawn GDS of its subcells, so they are drawn first. Cell (7,0) of the matrix, which is never selected, is the cell unit_cell_off, whose source gate is on VSSA.

## 4 Repository

The folders below hold the project.

| folder | contents |
|---|---|
| woolly_cells/ | the tool: runner, tables, Pelgrom fit, drawn-device correction, sizing, decoder sizing, floorplan of the current core and unit cell, matrix switching sequence, netlist writer, the capacitor-free DC copy of an extracted netlist, and a copy of the extraction with its small coupling capacitors grounded, which the step study tries (`python3 -m woolly_cells.grounded 0.1`) |
| woolly_cells/benches/ | the benches: shared waveform readers and report helpers, one module for each cell, one for each of the unit cell's transition, closing and truth benches, the ports and stimulus of the extracted top, its linearity bench, which signoff runs, and the rate and step studies of the extracted top |
| woolly_cells/layout/ | the layout writer: drawing pieces and the Magic runner, the gate rows and routing of the decoder strips, and one module for each cell |
| woolly_cells/templates/ | Jinja2 templates of schematics, decks and the sizing datasheet |
| signoff/ | dac6.toml, the locked limits copied from the specification, and the pending list |
| doc/ | sizing datasheet, bench reports, design review table and CI times |
| tests/ | pytest, with own inputs in tests/cases and fault patches in tests/faults |
| .ci/run | installs, builds, runs the tests and the sign-off |

## 5 Known misses

A test case that fails stays in the suite, marked as an expected failure with strict=True, so that CI reports it as a miss and fails once it starts to pass. The cases below are listed misses. The decoder strip ratios are those of the decoder bench report, which names its run.

| test | what misses |
|---|---|
| tests/test_tables.py::test_pfet_lookup_agrees_with_an_operating_point[short_strong] | the tables hold the model's own gm, and a short pfet in strong inversion has a terminal gm about 5 % lower through its series resistance |
| tests/test_bench_unit_cell_truth.py::test_extracted_truth_table_holds[ss-1e-09] | with CLK low, the latch outputs of the extracted unit cell take about 1.4 ns after an input edge to settle within 10 % of the rails at ss, so slots of 1 ns are too short there. The bench uses slots of half a clock period. |
| tests/test_bench_decoders.py::test_predicted_edges_agree_with_the_extracted_strip[row-ss] | the rise of DRIVE_R4_1 is predicted at 0.65 times the run. Its input comes from the long delay stage, and a slow input stretches the edge more than the slope share of the inverter bench where the gate's own edge is short against it |
| tests/test_bench_decoders.py::test_predicted_edges_agree_with_the_extracted_strip[row-ff] | the rise of T3_3 is predicted at 1.31 times the run |
| tests/test_bench_decoders.py::test_predicted_edges_agree_with_the_extracted_strip[column-tt] | the fall of T1_3 is predicted at 1.48 times the run. The prediction takes the slower input's edge, while the faster input can end the race |
| tests/test_bench_decoders.py::test_predicted_edges_agree_with_the_extracted_strip[column-ss] | the fall of T1_3 is predicted at 1.30 times the run |
| tests/test_bench_decoders.py::test_predicted_edges_agree_with_the_extracted_strip[column-ff] | the fall of T1_3 is predicted at 1.74 times and the rise of T7_3 at 1.43 times the run |
| tests/test_layout_dac6.py::test_the_block_is_drawn_for_other_segmentations[4-3] | the row decoder strip's router finds no free place for the m3 trunk of a 4-bit decoder's line T2_3, so a block with 4 row bits is not drawn yet |
| tests/test_layout_dac6.py::test_the_block_is_drawn_for_other_segmentations[2-4] | the column decoder strip's router finds no free m2 track for a delay stage of a 4-bit column decoder, so a block with 4 column bits is not drawn yet |
