Design review
=============

dac8 is an 8-bit segmented current-steering DAC with 15 thermometer cells of 16 units, binary cells of 8, 4, 2 and 1 units, a 4 uA unit and 500 ohm loads to 3.3 V, with a calibrated 4-bit trim on every MSB cell. Today the repository signs off dac8_msb, the bias with one MSB cell of two switches, has the decoder with its Icarus and d_cosim tests, and holds the whole dac8 on its schematic with static, dynamic and output resistance benches and the 500-sample run of ``make mc``. dac8_msb and the schematic of dac8 carry the 4-bit trim of every MSB cell, which ``monotrim size`` sizes. Calibration and the array layout are open in signoff/pending.

The "dac8 design review" read the plan, "Monotrim and dac8", for ordinary operation (O), limits and mode changes (L) and budgets (B). Its later sections read the landed dac8_msb as a circuit, as code and by runs at the crossings (C), and tried the next four work orders against signoff (W). A further section read the orders for the release 2 benches, the trim and the calibration (D), another the layout orders (E), and the last one the two-switch cell and calibration through the output (R). This page lists each finding with the test or run that shows its fix, or says that the part that will hold it is not built yet.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 22 10 34 34

   * - Finding
     - Severity
     - Fix
     - Shown by
   * - O1, array over the run-time budget
     - serious
     - Run time is a measured budget, every bench reports its cost.
     - ``doc/cost.rst`` for dac8_msb and for the static bench of dac8 on its schematic, with the projection to the extracted block.
   * - O2, supply without REF and CAL
     - minor
     - The cell has no CAL pin any more, and REF has a 500 ohm load from VDD like OUTP and OUTN.
     - ``benches/dac8_bench.inc``. ``test_supply_against_the_sum_of_its_branches`` in ``tests/test_static_bench.py`` holds the supply at code 0 against the hand sum of loads, reference cell, bias and IREF (1.1096 mA against 1.1099 mA at tt) and against an operating point.
   * - O3, degeneration relation misstated
     - minor
     - Both terms over (1 + gm Rs)^2, resistor term added.
     - Both forms in ``monotrim/relations.py``, held against an ngspice Monte Carlo with the kit's rhigh in ``doc/matching.rst``. CI runs the short fit and holds both degenerated cases, at gm Rs of 1.06 and 3.11, to 10 percent (``test_short_form_holds_every_source_relation`` and ``test_short_form_degenerated_sources_at_their_loop_gain`` in ``tests/test_fit.py``).
   * - O4, width cut regenerated away
     - minor
     - Sizing is a make target of its own, the build only reads the design file.
     - ``tests/test_rebuild.py``. The msb_width_cut fault is not built yet.
   * - O5, offset and reference error out of the budgets
     - minor
     - The trim window covers the cell's error against the reference plus the 200 nA offset, and half a step plus the offset must stay inside the error budget's residual after calibration.
     - ``test_window_against_hand_calculation`` and ``test_offset_just_past_the_residual_refused`` in ``tests/test_trim_sizing.py``. The window asks 0.489 LSB, 0.05 LSB of it the offset, and half a step plus the offset comes to 0.092 LSB against 0.25 LSB ("dac8_msb", Trim window). The reference cell's share of the INL budget is not checked by the sizing yet.
   * - L1, CAL switch beside an output switch
     - serious
     - The CAL switch is gone. Calibration measures a cell through OUTP with every other cell on OUTN.
     - ``test_cell_on_outn_leaves_outp_with_leakage`` in ``tests/test_cell_bench.py``, at five corners on the extracted cell. ``tests/test_drivers.py`` drives the one driver of dac8 with an MSB cell and with the 1-unit cell through both hand-overs at five corners, and ``tests/test_calibration_pass.py`` runs each MSB cell alone on OUTP at five corners.
   * - L2, faults missing the simulated view
     - serious
     - Every fault build remakes what its patch touches.
     - The cascode_gate_tied fault, whose patch now draws the tie itself in template and layout. For the decoder, ``test_decoder_bench_on_the_swapped_copy`` in ``tests/test_decoder.py`` applies ``tests/faults/decoder_swap.patch`` to a copy, runs ``make rtl`` there and counts 128 mismatched codes in the d_cosim bench, which loads the copy's library through ``$ROOT``. The decoder_swap ``[[fault]]`` entry is not built yet (it comes with the calibrated static bench).
   * - L3, calibration length without done
     - serious
     - Length from the rising edge of done, no edge voids the run.
     - Not built yet (calibration engine).
   * - L4, gradient test comparing zero with zero
     - serious
     - Sequential order in raster over the whole matrix.
     - Not built yet (array layout).
   * - B1, narrow trim sources
     - minor
     - The trim devices are sized from simulation, not by their drawn share. The trim PMOS devices are scaled until the simulated mean step at tt is within 2 percent of its target and the push within 2 percent of 7.5 steps. (Unit-width fingers in series, the first fix, gave way to R1.)
     - ``test_step_tolerance_each_side`` in ``tests/test_trim_sizing.py``. The trim bench holds every step between 0 and 2 mean steps at every corner and over 40 samples (rows trim_steps and trim_steps_mc), and ``tests/test_trim_bench.py`` holds the mean step against the hand sum of the four sources' currents at tt.
   * - B2, trim range sized at tt
     - minor
     - The threshold share of the cell's error is grown at the corner of least overdrive, from the unit's simulated 2 Id / gm at every corner, and the step at its weakest corner.
     - ``test_lowest_overdrive_found_either_order`` in ``tests/test_trim_sizing.py``. The growth is 1.283 at ff_cold for the 0.8 V unit. The trim rows hold the half range at every corner and over 40 samples, and the 40 samples at ff_cold ran once ("dac8_msb", Trim results).
   * - B3, stretch sizing at the wrong yield
     - minor
     - Sized for 40 of 40 samples from brute force.
     - ``tests/test_sizing.py``, and the yield lines of ``make check``, which put the relation (0.938) beside the brute-force share (0.998) at the sizing's unit sigma (``doc/relations.rst``). The inl_raw row is not run yet.
   * - B4, run-time table short
     - minor
     - Faulted layouts counted, events next to timepoints.
     - ``doc/cost.rst`` (Static bench of dac8) counts the 60 runs with the faults. The faulted layouts are counted once the array layout exists.

dac8_msb
--------

.. list-table::
   :header-rows: 1
   :widths: 22 10 34 34

   * - Finding
     - Severity
     - Fix
     - Shown by
   * - C1, fixed offset leaves both switches off
     - moderate
     - Complementary edges that cross high.
     - ``tests/test_drivers.py``: every crossing at VDD - 0.25 V or above at five corners (lowest margin 0.132 V, at ff_cold), and the 0.3 ns offset fails at ss_hot.
   * - C2, trim of unit-length fingers
     - serious
     - Long fingers at a low overdrive from a trim diode of their own (R1), 13 devices a cell.
     - ``test_device_count_against_the_netlist`` in ``tests/test_search.py``, and ``doc/cost.rst``.
   * - C3, LSB cells heavy
     - minor
     - LSB cascode and switches scaled to their current.
     - ``test_cells_against_the_msb_cell_bench`` in ``tests/test_static_bench.py``: every cell within 0.0015 LSB of its weight at tt, held to 0.02 LSB.
   * - C4, XMR shifts the trim push
     - minor
     - XMR stays without a cascode. A cascode on VBC gave the bias loop a second operating point with no current, with VBC low and that cascode off. One tt sample of the static bench settled there with IREF at 14.3 V, in a run where some trim gates of the bench also floated. The trim diode's PMOS and the push both hang from XMR now, so its excess current scales the step and the push alike and does not move the window's middle.
     - The trim_centre row at tt, and the sizing's runs, which put the push at 7.50 to 7.57 steps over all 13 corners ("dac8_msb", Trim devices).
   * - C5, rout reads a dead cell through its current
     - minor
     - None to the locked figure. The cell note says what it measures.
     - ``doc/dac8_msb.rst``, with the shorted-cascode run.
   * - C6, figures printed when undecided
     - serious
     - No figure, or an error.
     - ``tests/test_switching_bench.py`` (no current, output still moving), ``tests/test_cost.py`` (stimulus as simulated), ``tests/test_montecarlo.py`` (yield search at its bound).
   * - C7, cross-checks blind to a factor of 2
     - serious
     - Second simulations and exact edges.
     - ``tests/test_cross_checks.py`` (rout, headroom) and ``tests/test_switching_bench.py`` (a 0.2 ns late edge fails).
   * - C8, fault switch in the layout
     - serious
     - The patch adds the tie itself.
     - ``tests/faults/cascode_gate_tied.patch``, run whole by signoff.
   * - C9, sizing hard-codes dac8
     - serious
     - Corners from the limits file, numbers from the input, named refusals.
     - ``tests/test_sizing.py``, 10-bit copies.
   * - C10, own checks repeat sign-off
     - moderate
     - Metal short check and port label test removed.
     - Removed in the repairs of dac8_msb.
   * - C11, B2's overdrive ratio estimated
     - minor
     - The sizing measures the ratio itself, from the unit's 2 Id / gm in its runs at every corner.
     - The ``trim.window.lowest_overdrive`` section of ``design/dac8.json``. For the 0.8 V unit the ratio is 0.78 at ff_cold (0.635 V against 0.815 V), not the 0.87 of the 0.3 V unit, so the threshold share grows by 1.283.

Work orders
-----------

.. list-table::
   :header-rows: 1
   :widths: 22 10 34 34

   * - Finding
     - Severity
     - Fix
     - Shown by
   * - W1, six calibrated rows open on the schematic
     - serious
     - Their ROW/schematic rows go back into pending.
     - ``signoff/pending``, six rows ending in /schematic.
   * - W2, decoder library missing at sign-off
     - serious
     - build runs rtl, tests read the log for the load error.
     - ``make build`` runs ``make rtl``. ``test_decoder_bench_without_its_library_fails`` in ``tests/test_decoder.py`` runs the bench with no library, sees ngspice exit 0 and fails on the message in the log.
   * - W3, two-sided yield tolerance
     - serious
     - One-sided check within the binomial error.
     - ``make check`` at unit sigmas of 1, 1.675 (the sizing's) and 2 percent, gating from the start, with ``tests/test_relations.py``.
   * - W4, analog clock in the static bench
     - serious
     - Digital clock and codes, bridges on the 19 lines only.
     - ``benches/dac8_bench.inc``.
   * - W5, 10-bit sizing test could not pass
     - serious
     - Derived numbers without ngspice, named refusals.
     - ``tests/test_sizing.py``.
   * - W6, static bench costs hours
     - serious
     - 21 codes rebuilt by superposition, merged netlist.
     - ``benches/static.sp`` and ``monotrim/measure.py``, with ``test_rebuild_against_the_staircase`` (0.0015 LSB at most against 0.02 LSB). The merged netlist waits for the array layout.
   * - W7, rebuild multiplies the level error
     - serious
     - Levels within 0.004 LSB of an operating point.
     - ``test_levels_against_operating_points`` at codes 1, 128 and 255 (0.002 LSB at most).
   * - W8, merged netlist stale in fault copies
     - serious
     - make runs the extraction and the merge in every fault build.
     - Not built yet (array layout).
   * - W9, budget inputs short
     - serious
     - Faults, reltol, trim and drivers counted.
     - ``doc/cost.rst`` (Projection to the extracted block). The count lands at about 561 devices against 500, and a calibrated run at about 210 s against 60 s.
   * - W10, decoder errors outside the 21 codes
     - serious
     - Level at 255 checks the rebuild, Icarus test of all codes.
     - ``test_every_code_of_dac8`` in ``tests/test_decoder.py`` holds all 256 codes against a model in the test, and the d_cosim bench counts mismatches over all 256. The level at 255 checks the rebuild in every static run, and ``test_binary_lines_dropped_at_the_top_fail_the_rebuild_check`` in ``tests/test_measure.py`` shows it failing on such a decoder.

Release 2 benches
-----------------

.. list-table::
   :header-rows: 1
   :widths: 22 10 34 34

   * - Finding
     - Severity
     - Fix
     - Shown by
   * - D1, the array rout figure could not see a dead cell
     - serious
     - Each cell's figure uses its measured current, not its weight.
     - ``test_dead_cell_reads_under_the_limit`` in ``tests/test_measure.py``: a cell of 0.5 pA that falls by 0.051 pA over the swing reads 1.25 MOhm, under the 82 MOhm of array_rout. ``tests/test_rout_bench.py`` holds an MSB cell of the block against the dac8_msb cell bench at tt.
   * - D2, make mc compared two different statistics
     - serious
     - The sigma of inl_mid_lsb is held against the relation at code 128, and the distribution of inl_raw against the brute-force largest INL at the same unit sigma.
     - ``test_relation_against_hand_number`` and ``test_mid_sigma_is_held_against_the_relation_only`` in ``tests/test_mc.py``. The run of ``make mc MC_WORKERS=6`` on 2026-12-23 ("dac8", Monte Carlo over 500 samples) gave a ratio of 0.974 for the mid-code sigma, and 0.990, 1.017 and 1.003 for the mean, 95th percentile and share within 0.5 LSB of inl_raw.
   * - D3, trim range rows over samples could not hold
     - serious
     - The rows hold the half range against the asked range with the centre allowance at every corner and over 40 samples, and the window's middle against 16 units at tt only.
     - The trim rows in ``signoff/dac8.toml``, whose limits ``tests/test_trim_rows.py`` holds equal to the ``trim.rows`` of the design file.
   * - D5, the overdrive search could draw devices outside the model
     - serious
     - Every device that follows from a candidate is held inside the model, the unit's 25 percent cut included. Binary cascodes and switches under 0.3 um are drawn 0.3 um wide and longer at the same W/L. The search counts the merged devices of dac8 and refuses more than 500.
     - ``test_binary_width_floor_each_side``, ``test_unit_length_bound_each_side``, ``test_device_budget_each_side`` and ``test_device_count_against_the_netlist`` in ``tests/test_search.py``. The chosen design scales the weight-1 switch to 0.3 um by 1.27 um and counts 397 devices with its trim ("dac8_msb", Sizing).

Layout orders
-------------

.. list-table::
   :header-rows: 1
   :widths: 22 10 34 34

   * - Finding
     - Severity
     - Fix
     - Shown by
   * - E2, the chosen unit could not be drawn
     - serious
     - A tile of carried strips in ``layout/sg13.py``, whose Metal2 bands sit outside the Activ, and the sizing bounded by its 0.3 um floor, with the unit at 0.4 um or more so that its 25 percent cut draws.
     - ``test_narrow_fingers_pass_drc_and_lvs`` in ``tests/test_layout.py`` runs dac8_msb with a 0.4 um and a 0.3 um unit at 3.3 um through signoff's DRC and LVS, and ``test_drawing_refusals`` refuses 0.295 um. The signed-off dac8_msb now has the 0.4 um by 3.3 um unit ("dac8_msb", Layout).

Two-switch cell and calibration through the output
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 10 34 34

   * - Finding
     - Severity
     - Fix
     - Shown by
   * - R1, trim over its device budget
     - serious
     - Trim sources on a trim diode of their own at a low overdrive. The 1-step source is one 1.06 um by 10 um finger and the larger steps are 2, 4 and 8 copies, so a cell's trim is 13 devices.
     - ``test_device_count_against_the_netlist`` in ``tests/test_search.py`` counts 397 merged devices for dac8 with its trim and 200 without, against the budget of 500. The trim diode's mismatch is one of the three terms that scale the window (``test_window_against_hand_calculation``).
   * - R2, run-time estimate on an untested setting
     - serious
     - The static bench's setting is chosen by runs at every corner against operating points, and held on a stand-in of the extracted block.
     - ``test_levels_against_operating_points`` in ``tests/test_static_bench.py`` holds all 21 levels against operating points at five corners. The study of eleven settings and the extracted stand-in are in "dac8", Time step. xtrtol 3 with reltol 2e-4, the plan's setting, missed at three corners (0.0078 LSB at ff_cold), so the bench runs xtrtol 3 at reltol 1e-4. "Simulation cost" projects the calibrated run from it.
   * - R3, reference cell wired to OUTP and OUTN
     - serious
     - The reference cell's switches go to REF with the gate at VDD and to OUTN with the gate at VSS.
     - ``test_reference_carries_sixteen_units`` in ``tests/test_static_bench.py`` holds the REF current at all 21 codes within 0.1 percent of 16 units of the cell bench at tt (64.092 uA).
   * - R4, decoder fault rebuilding an unused library
     - serious
     - The fault build runs vlnggen on the digital top.
     - Not built yet (the digital top comes with the calibration engine).
