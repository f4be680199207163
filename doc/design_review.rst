..
   ----------------------------------------------------------------------------
   design_review.rst: review findings of dac6 with their fixes and tests
   ----------------------------------------------------------------------------

========================
dac6 design review table
========================

1 Design
========

dac6 is a 6-bit current-steering DAC on SKY130 1.8 V devices, sized and drawn
by woolly-cells. Its plan went through three design reviews and one finding by
measurement. The first review upheld ten findings, DR1 to DR10, corrected the
supply current budget and did not uphold one finding. The second, of the
sizing's operating point and of the step, hold and supply benches, upheld four
findings, DR11 to DR14, and noted one minor point. The third, of the simulation
budget and the linearity bench, upheld five findings, DR15 to DR19, and noted
three minor points. A measurement of the block's full-scale step at the same
review gave DR20. This document holds the result. For each finding it gives the case that
fails, its severity, the fix or the reason for none, and the test or run that
covers it with its state.

2 Severity
==========

Each finding carries one of the severities below.

* High means that without the fix a binding row of the specification fails on
  the block, or passes in signoff while the block misses it.
* Medium means that the block is unaffected, but a check, a fault or CI itself
  fails or decides nothing.
* Low means that a budget figure changes while its row still holds.
* None means that the finding was not upheld.

3 Findings
==========

The table below lists the upheld findings DR1 to DR10 in the order of the first
review, then the corrected budget as B1 and the finding not upheld as N1, then
DR11 to DR14 of the second review and its minor point as M1, then DR15 to DR19
of the third review with its minor points M2 to M4, and DR20. The figures in the
failing cases are those of the dac6 design review record (sections 2 to 5),
from its readings and short ngspice checks (sections 2 to 7). This project
has not rerun them. Its own figures come from the tests and runs named in the
last column.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by and state

   * - DR1
     - At ff the switch source rises to 1.25 V and the supply to 1.98 V, while
       the gm/ID tables stopped at VSB 0.9 V and at VGS and VDS 1.8 V. The
       switch and headroom look-ups ran off the grid and extrapolated without
       a warning.
     - high
     - The tables reach VSB 1.5 V and VGS and VDS 2.0 V at every corner. A
       look-up off the grid raises an error instead of extrapolating.
     - These pass in CI:

       * ``tests/test_tables.py::test_grid_reaches_the_switch_and_supply_range[ff]``
       * ``tests/test_tables.py::test_lookup_at_both_edges_works``
       * ``tests/test_tables.py::test_lookup_just_past_an_edge_raises``
       * ``tests/test_tables.py::test_lookup_of_an_array_with_one_point_off_grid_raises``
       * ``tests/test_tables.py::test_length_not_swept_raises``

   * - DR2
     - At ss, with both switch gates at 0.75 VDDD, the common node drops to
       about 0.40 V and leaves the cascode 0.085 V of VDS against a saturation
       voltage of 0.25 V (1/0.15 um switch). Even with the gates at VDDD the
       node is only 0.68 V to 0.74 V, and bare saturation needs a crossing
       near 0.81 VDDD.
     - high
     - The lowest crossing is derived at each corner from the cascode's
       saturation and the VGS of one switch at half the unit current. The
       switch, the cascode and RB are sized against it, and the cell bench
       checks the common node through every transition.
     - These pass in CI:

       * ``tests/test_record.py::test_every_margin_is_positive`` holds the
         cascode margin with the switch gate at the supply at every corner.
       * ``tests/test_logic.py::test_bound_agrees_with_an_operating_point``
         holds the derived bound to an operating point of the current core
         with both switch gates at it.
       * ``tests/test_bench_unit_cell.py::test_transition_holds_the_bounds`` and
         ``tests/test_bench_unit_cell.py::test_extracted_cell_holds_the_bounds``
         hold the crossing and the lowest common node of every transition to
         the bound at tt, ss and ff, on the schematic and on the extracted
         unit cell.
       * ``tests/test_bench_unit_cell.py::test_crossing_agrees_with_a_second_simulation``
         checks the measured crossing against ngspice's own measurement.

       The unit cell bench report and the sizing datasheet (section 11) give
       the figures. Since the record's bias point is that of the drawn
       devices (DR11), the run ``make bench`` at commit 0ad6ab9 gives a bound
       of 1.386 V at ss, 0.856 of VDDD. The extracted unit cell crosses at
       1.441 V there at the least, and its common node falls to 0.587 V
       against a floor of 0.545 V. The latch chosen is the same as before.

   * - DR3
     - At ss and 125 C the load is about 480 ohm rather than 453 ohm, and each
       output carries about 0.3 pF rather than 0.15 pF. With the clock
       insertion delay counted, the full-scale step settles in 4.1 ns to
       4.3 ns against the 4 ns limit.
     - high
     - B is launched at CLK rising and the step is timed from the falling edge
       at the pin, which brings the budget to 3.7 ns. OUTP and OUTN run
       shielded, mirrored neighbours share their switch drains, the clock
       buffer is sized for its extracted load, and a test holds a settle
       prediction to the step bench.
     - These pass in CI:

       * ``tests/test_record.py::test_load_rises_at_the_slow_hot_corner``
       * ``tests/test_layout.py::test_drains_lie_on_the_side_edges_of_the_abutment_box``
       * ``tests/test_bench_unit_cell.py::test_extracted_cell_holds_the_bounds``
         holds the latch delay from the CLK falling edge to the crossing to
         its 0.4 ns share at ss on the extracted unit cell.

       * ``tests/test_bench_decoders.py::test_clock_insertion_holds_its_limit_at_the_slow_corner``
         holds the insertion delay of the extracted column strip's clock
         buffer, loaded with the CLK inputs of 64 extracted unit cells and
         the estimated clock wire, to 0.3 ns at ss.

       The sizing datasheet (section 13) gives the clock buffer options that
       the tool ran and the one it chose.

       In the top layout the outputs leave the matrix on shared drain straps
       and run on metal 2 buses between VSSA shields, above the bias buses.
       These pass in CI:

       * ``tests/test_layout_dac6.py::test_odd_columns_are_mirrored_and_the_lower_ring_rows_flipped``
       * ``tests/test_layout_dac6.py::test_the_buses_keep_the_outputs_between_shields_above_the_bias_lines``
       * ``tests/test_layout_dac6.py::test_every_mesh_strap_lies_over_a_shield_and_no_output_strap``

       The step bench and the settle prediction are open in
       ``dac6:spec:settle``.

   * - DR4
     - At the design point the single-ended INL due to rL is about 0.001 LSB,
       3 uV to 12 uV, below ngspice's default tolerance, so a comparison within
       a factor of 2 passes or fails by chance. A model of rL that leaves out
       the saturated switch is low by a factor of about 36.
     - medium
     - rL is the output resistance of the whole stack, switch included. The
       INL comparison subtracts a deck with ideal unit sources at reltol 1e-7,
       at two points where the effect is at least 0.05 LSB.
     - These pass in CI:

       * ``tests/test_sizing.py::test_cascode_gain_multiplies_the_lower_resistance``
       * ``tests/test_bench_current_core.py::test_rl_of_the_prediction_is_the_whole_stack``
       * ``tests/test_bench_current_core.py::test_extracted_core_matches_the_prediction_at_tt``

       The INL comparison is open in ``todo:predict:rl_inl`` until the matrix
       schematic exists.

   * - DR5
     - The ripple benches ran at code 32 alone, so the end-point LSB was never
       measured. At ff the LSB is 6.77 mV, and a true 0.29 LSB divided by the
       nominal 7.94 mV reads as a passing 0.25 LSB.
     - high
     - Every bench that prints a figure in LSB holds codes 0 and 63 in the
       same run and sample, and its post script fails when that LSB is
       missing.
     - The loads bench takes the LSB of each mismatch sample from that
       sample's own two loads
       (``tests/test_bench_loads.py::test_gain_error_of_two_given_loads``).
       The linearity bench takes its LSB from codes 0 and 63 of the same sweep.
       Open in ``dac6:spec:ripple_vddd`` and ``dac6:spec:ripple_vdda`` until
       the block and its ripple benches are built.

   * - DR6
     - At ff a new B, launched at CLK rising, reaches a latch through one
       buffer because T4 is B2, while the latch closes only after the clock
       insertion delay. The latch then takes the new code on the edge that
       launched it. Subcells have no clock tree, so a hold check on them
       cannot show this.
     - high
     - Each B input passes a delay buffer sized against the insertion delay
       and the latch closing time at ff with 1.98 V and -40 C. A hold bench on
       the extracted top measures the margin from the pins.
     - The latch closing time, which the delay buffers are sized against,
       is measured on the unit cell at every corner
       (``tests/test_bench_unit_cell_closing.py::test_closing_time_at_ff_is_bracketed_to_the_bisection_step``
       passes in CI, and the unit cell bench report gives the figures).

       Every B input passes a delay buffer whose first inverter the tool
       lengthens until the shortest path from a B pin to a line outlasts
       the clock insertion delay at ff by 100 ps on the schematic strips,
       with no credit for the negative closing time. The sizing datasheet
       (section 13) gives the lengths tried.
       ``tests/test_bench_decoders.py::test_shortest_path_outlasts_the_clock_insertion_at_the_fast_corner``
       holds the extracted strips to it at ff with the extracted cell's
       closing time, and passes in CI.

       In the top layout CLK_LATCH runs from the column strip's clock buffer
       to every row, and the B pins reach only the strips' inputs
       (``tests/test_layout_dac6.py::test_the_clock_turns_from_the_column_strip_to_its_trunk``
       and ``tests/test_layout_dac6.py::test_every_pin_is_labelled_on_metal_3_or_4_at_the_block_edge``
       pass in CI). The hold bench from the pins of the extracted top is not
       built yet. It lands with the step bench, which is open in
       ``dac6:spec:settle``.

   * - DR7
     - Halving the one unit size in the design record scales all 63 active
       cells alike, so the end-point DNL stays where it was. Halving cell
       (7,0), which is never selected, or a dummy moves nothing either, and
       the fault is never caught.
     - medium
     - The patch turns one active cell at a named position into a variant
       whose source W is halved, in schematic and layout, and leaves the
       shared unit size as it is.
     - Open in ``todo:fault:unit_source_halved``. Its target, the dnl row,
       is met by ``signoff run`` in CI.

   * - DR8
     - A fault has to turn a passing item into a failing one. Planting
       unit_source_halved while dnl still fails makes the faults check fail.
       The locked pending list has no row that could hold that failure, so CI
       fails.
     - medium
     - Each fault entry lands in the change that makes its target pass, and
       its todo row stays in the pending list until then.
     - ``faults:cascode_spacing_cut`` and ``faults:outputs_shorted`` pass in
       CI, caught by ``drc:current_core`` and ``lvs:loads``.

       The other three faults are open in ``todo:fault:unit_source_halved``,
       ``todo:fault:guard_ring_deleted`` and
       ``todo:fault:pelgrom_area_inverted``.

   * - DR9
     - On 2 cores the stage table added up to 59 of the 60 minutes. About
       2,300 ns of transients on a 1,316-device schematic at 2.5 s per ns
       take 48 minutes before extraction, and unit_source_halved alone reruns
       a rebuild, an RC extraction and 43 linearity runs.
     - medium
     - Each stage is budgeted as its runs times a measured run time, toward
       45 minutes. Linearity is one DC sweep a run, transients simulate only
       what each figure needs, and layout faults are planted in the smallest
       cell that shows them. No stage is limited in seconds.
     - ``bash .ci/run`` prints each stage's time in CI, and section 1 of the
       dac6 CI time record gives the stages of a run on two cores.

       The RC extraction of the top runs in the sign-off stage. Its
       simulation rates and the time that they project for every bench and
       fault are in sections 3 to 6 of the dac6 CI time record. The
       projection is past 60 minutes on two cores. The benches that are not
       built yet are open in the specification's rows.

   * - DR10
     - VB_SRC sees about 10 kohm against a few pF, so after a full-scale step
       it recovers over tens of ns. A kick of 1 mV shifts every unit current
       by about 1 %, which is 0.6 LSB at code 63, and it has not decayed by
       4 ns.
     - high
     - The decoupling of VB_SRC and VB_CAS is sized from the charge that a
       full-scale step leaves on the lines, for at most 0.1 LSB of error 4 ns
       after the step at ss. The sources and cascodes end the step at the node
       voltages they began with, so their capacitances give their charge
       back. The lasting charge came from the output straps, which ran beside
       the bias straps in the current core, and VSSA shields between them now
       remove it. The sizing datasheet (section 7) gives the model and the
       capacitors.
     - Answered for the bias generator with 63 extracted current cores by
       ``tests/test_bench_bias_generator.py::test_kick_of_the_design_holds_the_limit_at_ss``
       and
       ``tests/test_bench_bias_generator.py::test_kick_derivation_agrees_with_the_bench_at_ss``.
       Open in ``dac6:spec:settle`` for the step bench on the whole block.

   * - B1
     - At ff with 1.98 V and codes 0 and 63 alternating at 100 MS/s, VDDD
       draws about 0.65 mA where 0.4 mA was budgeted. The total of about
       1.3 mA stays below the 2 mA limit.
     - low
     - The supply current budget now carries at most 650 uA on VDDD and at
       most 1.3 mA in all.
     - Open in ``dac6:spec:supply_current`` until the block and its power
       bench are built.

   * - N1
     - With the kit's legacy model files the head resistance of a narrow
       res_high_po depends on voltage, and one 2p85 load gave 0.54 LSB of
       single-ended INL.
     - none
     - No fix. The tool and signoff load the combined sky130.lib.spice, in
       which res_high_po_2p85 and res_high_po_5p73 stay flat to 0.01 % from
       5 mV to 255 mV at 27 C and -40 C. The loads are sized from that
       library with its temperature coefficients.
     - ``tests/test_spice.py::test_resistor_corner_and_temperature`` passes in
       CI.

       The INL of the loaded block is measured by the linearity bench, and
       ``signoff run`` meets the inl row in CI.

   * - DR11
     - The gm/ID tables are swept at W = 1 um, and the kit's models are binned
       by width. The schematic current core at the record's VB_SRC and VB_CAS
       carried 11.13 uA at tt, 10.91 uA at ss and 10.89 uA at ff, so the latch
       sizing, the crossing bound and every bench driven from the record ran
       about 10 % above the unit current.
     - medium
     - The sizing corrects the table current of each device by an operating
       point of the device as drawn, at its own terminal voltages, and solves
       the node voltages again until the ratios settle. Every candidate source
       and cascode is judged with its own ratios, and RB enters at its drawn
       length. The sizing datasheet (section 6) gives the method and the
       ratios. The unit source moved from 2.76 um to 2.42 um wide, and the
       latch and the switch stayed as they were.
     - These pass in CI:

       * ``tests/test_bench_current_core.py::test_schematic_core_carries_the_unit_current_at_the_record_bias``
         holds the schematic core's current within 1 % at tt, ss and ff.
       * ``tests/test_bench_bias_generator.py::test_extracted_generator_gives_the_record_lines``
         holds VB_SRC and VB_CAS of the extracted generator, fed with the
         unit current, within 5 mV of the record at every corner.
       * ``tests/test_drawn.py::test_record_factors_are_those_of_its_drawn_devices``
         and ``tests/test_drawn.py::test_device_at_the_table_width_has_a_factor_of_one``
         check the ratios themselves.

       In the run ``make bench`` at commit 0ad6ab9 the schematic and the
       extracted core carry 10.00 uA within 0.04 % at every corner, and the
       lines lie within 0.2 mV of the record.

   * - DR12
     - With CLK high both write stacks of a latch are off and it is a
       bistable pair, so an operating point leaves every latch undefined. An
       8 x 8 matrix at ff, code 63, gave V(OUTN) - V(OUTP) = 0.048 V instead
       of 0.227 V, and at ss code 63 read the same as code 0.
     - high
     - Every operating point is taken with CLK low, the ripple benches hold
       CLK low, and a post script fails when V(63) - V(0) is more than a few
       LSB off its ideal. The unit cell benches start every run with CLK low.
     - The linearity bench sweeps with CLK low and fails when V(63) - V(0)
       lies more than 5 % from its expected value
       (``tests/test_bench_linearity.py::test_full_scale_just_past_the_guard_fails``
       passes in CI). Open in ``dac6:spec:ripple_vddd`` and
       ``dac6:spec:ripple_vdda`` until the ripple benches are built.

   * - DR13
     - With three unit cells at tt and 50 mV at 10 MHz on VDDD, the
       transient's 10 MHz component is 1.598 uV in amplitude and 3.196 uV
       peak to peak, while the AC run gives 1.598 uV. A check tight enough to
       catch a factor of 2 fails a correct bench.
     - medium
     - The check compares the peak to peak with 2 \|H(10 MHz)\| A, where A is
       the amplitude. The 50 mV of the ripple rows is the sine's amplitude.
     - Open in ``dac6:spec:ripple_vddd`` and ``dac6:spec:ripple_vdda`` until
       the ripple benches and their AC check are built.

   * - DR14
     - .ci/run runs the tests before ``signoff run``, which empties its
       folder at every run, so on a clean clone a comparison that needs a
       bench figure finds none. Rerunning the benches inside pytest would
       repeat at least 230 s of one core.
     - medium
     - The comparisons that need a bench figure run after ``signoff run`` as
       their own stage, ``make compare``, read the report and fail when the
       report or a figure is missing.
     - Open in ``dac6:spec:settle`` until the step bench and its settle
       prediction are built.

   * - M1
     - A power bench that feeds IBIAS from VDDA counts it twice in
       supply_ma, about 0.5 %.
     - low
     - IBIAS comes from its own source in the power bench, so it is counted
       once.
     - Open in ``dac6:spec:supply_current`` until the power bench is built.

   * - DR15
     - The linearity stage could not fit its budget. The capacitor-free
       sweep took 169 s at tt, 162 s at ss, 653 s at ff and 223 s for each
       of 40 samples, 9,904 CPU seconds or 82.5 minutes on 2 cores, against
       12 minutes.
     - medium
     - The stage is budgeted in CPU seconds, with a target of 0.3 s a code,
       and the levers are tried in order and recorded with their figures,
       the failed ones too. The gap stands in the CI time record while it
       lasts.
     - ``signoff run`` measures the linearity bench at every corner and in
       the 40 samples in every CI run, and ``bash .ci/run`` prints the
       stage's time. Sections 4 and 6 of the dac6 CI time record give the
       levers, the rate reached and the gap. The locked pending list admits
       no new row, so the gap is carried by the reason of
       ``todo:fault:unit_source_halved``, the fault that reruns the
       linearity runs.

   * - DR16
     - The fault unit_source_halved makes signoff simulate the dnl row again
       in a planted copy, 43 sweeps and a rebuild of the top, inside a
       faults stage budgeted at a few minutes.
     - medium
     - The faults stage is budgeted as a second linearity stage.
     - Section 6 of the dac6 CI time record counts it. Open in
       ``todo:fault:unit_source_halved`` until the fault lands.

   * - DR17
     - The planned transients simulate about 1,820 ns, 102 minutes on 2
       cores at 6.7 s per ns, and the sfdr run alone passes signoff's
       30-minute default for one run.
     - medium
     - Each transient bench names its largest step, proved by a run at half
       that step. The ripple benches run with CLK low, the benches that time
       an edge aim at 2 s per ns, and a bench that can pass 30 minutes names
       its minutes.
     - Section 5 of the dac6 CI time record gives each figure at every step
       from 10 ps to 1 ns with its half-step partner, the step that holds
       and its cost. Open in ``dac6:spec:settle``,
       ``dac6:spec:ripple_vddd`` and ``dac6:spec:ripple_vdda`` until the
       benches are built.

   * - DR18
     - signoff's ``extracted`` key belongs to the cell, so a lighter
       extraction for some benches would carry the step and hold benches too.
       A netlist with resistance on the analog nets alone moved the
       full-scale step by up to 66 mV.
     - medium
     - A project extraction keeps every resistance of Magic's and moves only
       coupling capacitors under a stated size to ground, with each net's
       total kept, and only while the step bench at tt on it stays within 2 %
       of the settle limit of the same bench on signoff's own netlist, in
       every CI run.
     - The form was tried (section 5 of the dac6 CI time record) and is not
       used. The block is signed off on signoff's own RC netlist.

   * - DR19
     - The end-point guard compared V(63) - V(0) with 63 times the tt LSB,
       so at ss (loads near 480 ohm) and ff (LSB 6.77 mV) it rejected a
       correct design by 9 to 13 LSB.
     - medium
     - The expected full scale is that of the run's corner, twice the load
       current times the corner's load from the design record, within 5 %.
       The first 40-sample run of the linearity bench on the block put two
       samples 6.8 % above 2 x 63 x 10 uA x the record's load, because the
       bias generator's own mismatch moves every unit current of a sample
       together. The guard therefore takes the load current from VDDA in the
       same run, so that a sample's own bias sets its expected full scale,
       while a latch state chosen by the solver still fails it.
     - ``tests/test_bench_linearity.py::test_full_scale_just_past_the_guard_fails``,
       ``tests/test_bench_linearity.py::test_full_scale_just_inside_the_guard_holds``
       and
       ``tests/test_bench_linearity.py::test_expected_full_scale_is_every_unit_on_both_outputs``
       pass in CI, and ``signoff run`` meets the dnl and inl rows with the
       guard at every corner and in the 40 samples.

   * - M2
     - A flat sweep passes even when the real ff sweep falls back at half its
       codes.
     - low
     - The linearity bench prints how many codes fell back to a full
       operating point, and a goal bounds the count at the worst corner.
     - The stretch row ``sweep_fallbacks`` and its goal in
       signoff/dac6.toml, judged by ``signoff run`` in CI. At ff about half
       the codes still fall back (section 4 of the dac6 CI time record).

   * - M3
     - The capacitor-free DC copy is a netlist that signoff did not hold to
       the schematic.
     - low
     - It is the one such netlist a bench may run, and a test holds it to the
       whole RC extraction.
     - ``tests/test_dc_copy_top.py::test_copy_reads_the_extraction_within_a_microvolt``
       holds the copy within 1 uV of the RC extraction at four codes at tt
       and ff in CI, each code solved from scratch under signoff's start-up
       file. The reference leaves out only the capacitors, which stamp
       nothing in DC, because with them the first point at ff of one
       extraction had not converged after 40 minutes of gmin stepping.

   * - M4
     - The runs that prove the solver levers need signoff's RC netlist.
     - low
     - They run in pytest after ``make extract`` and are counted in the test
       stage.
     - ``tests/test_dc_copy_top.py::test_copy_reads_the_extraction_within_a_microvolt``
       in CI.

   * - DR20
     - With no change of code, the full scale grows by about 0.4 LSB while
       CLK is high, so a final value taken in one clock phase lies 0.4 LSB
       from the other. On the extracted block the clock and the decoder and
       cell lines kick the bias lines, and after a full-scale step the output
       does not stay within 0.5 LSB of its level from 4 ns.
     - high
     - The step bench runs at least three clock periods after the step and
       takes one final value per code, its own level, since a final value per
       clock phase leaves the clock's step out of the settle figure. It prints
       phase_shift_lsb, which a goal bounds at 0.1 LSB. The coupling is to be
       mended in the cell, the bias decoupling or the clock routing.
     - Open in ``dac6:spec:settle``. The built block fails the row, and the
       step bench is not built.

4 Coverage
==========

A named pytest test runs in ``make test`` and a named signoff item in
``make signoff``, and CI runs both. Passes in CI means that the item passes
there now. An open item is held by its row in the pending list until the part
that answers it lands, and the row leaves the list in the change that makes the
item pass.

The test module test_design_review.py reads this table and fails when a pytest
test named here is no longer defined under tests/.
