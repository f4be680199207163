# dac6 design review table

## 1 Scope

The design review of the dac6 plan upheld ten findings, DR1 to DR10. This table names, for each, the test or run that answers it and its state. A finding is answered when the named test or run exists and passes in CI. It is open when the part that will answer it is not built yet, and the table names that part.

## 2 Findings

The table below is kept in the order of the review.

| id | finding | answered by | state |
|---|---|---|---|
| DR1 | gm/ID grid too small for the switch and the ff supply | tests/test_tables.py: test_grid_reaches_the_switch_and_supply_range, test_lookup_at_both_edges_works, test_lookup_just_past_an_edge_raises, test_length_not_swept_raises | answered |
| DR2 | a crossing of 0.75 VDDD drives the cascode out of saturation | the unit cell's crossing and common-node benches at tt, ss and ff; the sizing datasheet already gives the cascode margin at every corner | open, with the unit cell |
| DR3 | settling over 4 ns at ss | switch drains drawn at the current core's edges for sharing (current_core layout); the latch delay, the clock buffer sized for its extracted load, the settle prediction and the step bench on the extracted top | open, with the unit cell, the column decoder and the top |
| DR4 | rL comparison below the simulator's noise; rL must include the switch | rL is computed for the whole stack in woolly_cells.sizing (tests/test_sizing.py: test_cascode_gain_multiplies_the_lower_resistance) and compared with the extracted current core at tt (tests/test_bench.py: test_extracted_core_matches_the_prediction_at_tt); the INL comparison at two points with reltol 1e-7 against ideal sources | open for the INL comparison (todo:predict:rl_inl), with the matrix schematic |
| DR5 | ripple benches never measure the LSB | the ripple benches with codes 0 and 63 in the same run | open, with the top |
| DR6 | hold is a race on the launch edge | the B delay buffers and the hold bench on the extracted top | open, with the decoders and the top |
| DR7 | unit_source_halved planted in the shared record misses | the fault as a one-cell variant at a named position | open, with the matrix and the dnl row |
| DR8 | a fault whose target still fails breaks CI | only cascode_spacing_cut is planted, because drc:current_core passes; every other fault keeps its todo row in signoff/pending | answered |
| DR9 | CI time has no slack | .ci/run prints each stage's time, and the CI times record compares them with the stage budget | answered for the stages built so far |
| DR10 | the bias lines are kicked by a full-scale step | decoupling sized from the kicked charge, shown by the step bench | open, with the bias generator |
