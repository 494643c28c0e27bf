Design review
=============

This page tracks the findings of the dac8 design review against the plan, "Monotrim and dac8". Each row gives the case that fails, how the plan handles it now, and the test or run that shows the fix works. Where that test does not exist yet, the row says "not built yet" and names the part of the work that will build it.

The ids follow the sections of the review. O rows come from "Ordinary operation", L rows from "Limits, errors and mode changes" and B rows from "Budgets".

.. list-table::
   :header-rows: 1
   :widths: 14 8 26 28 24

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - O1, extracted array over the run-time budget
     - serious
     - About 765 extracted devices and 57 static runs at 15,000 timepoints take about 60 minutes of CI on 2 cores before DRC and LVS even start.
     - Run time is a measured budget ("Monotrim and dac8", Run time). Every bench reports its devices, events, timepoints and CPU time. A dummy row is one multi-finger device, the static bench takes its slot time and maximum step from a measured settling time, and CI is held to 45 minutes.
     - ``doc/cost.rst``, the cost report of the cell bench (``benches/cell.sp``) on the extracted dac8_msb netlist. It gives devices, timepoints and CPU time per corner and per sample, measures the cost of a timepoint with the switching bench, and projects both to the extracted dac8 static bench, which meets the plan's 45 s at 765 devices and misses it at the 1,300 that Magic's one device a finger gives. The static bench's own cost report is not built yet (static bench, full dac8 work).
   * - O2, supply figure without the reference and calibration currents
     - minor
     - With REF and CAL held by sources to ground, the 64 uA of the reference cell never shows in idd_ma, although in normal operation it comes from VDD.
     - The REF and CAL sources hang from the VDD node, so every current of the block passes the VDD source ("Monotrim and dac8", Calibration).
     - Not built yet. The static bench and its supply case, which compares idd_ma with the sum of load, reference, bias and trim currents, come with the full dac8 work.
   * - O3, degeneration relation misstated
     - minor
     - A degenerated source sized from the old statement of the relation gets the wrong sigma for its current.
     - The plan states both mismatch terms divided by (1 + gm Rs)^2 in variance, plus the resistor's mismatch with the weight (gm Rs / (1 + gm Rs))^2 ("Monotrim and dac8", Monotrim).
     - ``monotrim/relations.py`` holds the plain form without degeneration. The ngspice Monte Carlo of a degenerated source is not built yet (the "monotrim fit" issue, relations part).
   * - O4, width-cut fault regenerated away
     - minor
     - If the fault build re-runs the sizing, it overwrites the patched ``design/dac8.json`` and msb_width_cut plants nothing.
     - Sizing is a make target of its own. The netlist and layout build reads ``design/dac8.json`` and never writes it, a test compares the committed file with a fresh ``monotrim size``, and the fault build runs only the netlist and layout steps ("Monotrim and dac8", Verification).
     - ``tests/test_rebuild.py`` compares the committed ``design/dac8.json`` and ``netlist/dac8_msb.spice`` with a fresh ``monotrim size`` and ``monotrim build``. The netlist and layout build reads ``design/dac8.json`` and never writes it. The msb_width_cut fault itself, which must turn spec:inl_cal from pass to fail, is not built yet (static bench and calibration work).
   * - O5, comparator offset and reference error left out of the budgets
     - minor
     - The 200 nA offset shifts every calibrated cell by about one trim step, and a reference error ε gives 14.1 ε LSB of INL at codes 15 and 240, yet neither appeared in the trim range or the INL budget.
     - The trim range covers the cell error at the yield target plus the offset, and the error budget after calibration carries the reference term, with σ_ref = σ_unit / 4 ("Monotrim and dac8", Trim and Error budget).
     - Not built yet. The sizing tests that recompute the range and the budget at one point come with the trim sizing (trim and calibration work).
   * - L1, calibration switch beside a conducting output switch
     - serious
     - With s = 1 and one output switch still on, the 64 uA splits about evenly, the comparator never asserts and every trim runs to code 15, while the nominal INL and DNL rows can still pass.
     - The three switches of an MSB cell are driven one-hot (OUTP = t and not s, OUTN = not t and not s, CAL = s), with make-before-break over all three ("Monotrim and dac8", Cell).
     - ``benches/cell.sp`` has a second case with CAL on and both outputs off, which prints cal_ua, leak_outp_na and leak_outn_na on the extracted netlist at every corner. ``tests/test_cell_bench.py`` runs the same case on Magic's extracted netlist at all five corners and asserts that both outputs carry under 1 nA and CAL the whole cell current. The one-hot drivers and the static bench's check that the trim codes after calibration are not all at one end are not built yet (trim and calibration work).
   * - L2, planted faults missing the simulated view
     - serious
     - A cascode tie patched only into the schematic template fails LVS instead of spec:msb_rout, and a decoder patch changes nothing unless the fault build re-runs vlnggen and loads its library by a relative path.
     - Every [[fault]] has a build that remakes, from relative paths, what its patch touches (netlist, layout and the Verilator library). The cascode tie goes into the template and the layout generator together ("Monotrim and dac8", Verification).
     - The [[fault]] cascode_gate_tied in ``signoff/dac8.toml``. Its patch ``tests/faults/cascode_gate_tied.patch`` ties the cascode gate to its source in ``templates/dac8_msb.spice.j2`` and ``layout/dac8_msb.py`` together, its build remakes the netlist and layout from relative paths, and it declares fails = "spec:msb_rout". CI runs it whole. The decoder_swap fault and its Verilator rebuild are not built yet (decoder work).
   * - L3, calibration length passing when calibration never ends
     - serious
     - A cycle count printed at the end of a fixed window reads, for example, 150 when done never rises, and a counter narrower than 11 bits can wrap below 2000.
     - The bench measures the length from the rising edge of done, as (t_done - t_start) times 10 MHz. A run without that edge has no figure, so the row fails, and the second staircase starts only after done ("Monotrim and dac8", Calibration).
     - Not built yet. The Icarus test of the engine with a cell stuck outside the range and the measure test with no done edge come with the calibration engine.
   * - L4, gradient test comparing zero with zero
     - serious
     - A sequential order drawn inside the quadrants cancels a linear gradient just as the double centroid does, so both INL figures are about zero and the comparison shows nothing.
     - Sequential placement is raster order over the whole matrix with each cell's tiles adjacent. The test holds its INL against the lecture's parabolic profile, requires a clearly lower double-centroid INL, and runs gradients along x, y and the diagonal ("Monotrim and dac8", Layout).
     - Not built yet. The gradient test of ``monotrim.placement`` on the generated GDS comes with the layout array work.
   * - B1, narrow trim sources not tracking the unit
     - minor
     - A 1-step source of 0.3 um by 6 um loses 20 percent of its width and gains about 48 mV of threshold, so the trim spans -7.5 to +5.5 steps with a gap of 2 steps between codes 7 and 8.
     - Every trim source and the PMOS push are built from fingers of the unit width, with fingers in series for length, and the step currents are checked in simulation ("Monotrim and dac8", Trim).
     - Not built yet. The trim bench, which shows the code monotonic and covering its range at every corner, comes with the trim and calibration work.
   * - B2, trim range sized at tt only
     - minor
     - At ff_cold the overdrive falls to 0.81 of its tt value, so a range of 2.93 sigma at tt covers only 2.36 sigma and 24 percent of 40-sample runs have a cell out of range, which CI at tt cannot see.
     - The range is sized at the corner with the lowest overdrive, and the 40 samples run once at ff_cold outside CI with the crossings study ("Monotrim and dac8", Trim and Verification).
     - Not built yet. The sizing test that recomputes the range at ff_cold and the ff_cold sample run come with the trim sizing.
   * - B3, stretch sizing at the wrong yield
     - minor
     - A unit sigma of 1.6 percent gives 95 percent yield a sample, but spec:inl_raw needs all 40 samples to pass, and 0.95^40 is only 13 percent.
     - Monotrim sizes for the yield the row asks and reports which yield each size targets. It takes the sigma from its brute-force Monte Carlo rather than from the relation, which is conservative, and the headroom at ss_hot is checked again on the resulting device ("Monotrim and dac8", Error budget).
     - ``monotrim size`` sizes the unit for a 90 percent chance that all 40 samples pass (99.74 percent a sample), takes the sigma from ``monotrim/montecarlo.py`` and writes the van den Bosch figure beside it in ``design/dac8.json``. ``tests/test_sizing.py`` recomputes the yield a sample and the unit sigma at one point. The spec:inl_raw row itself is not run yet (static bench).
   * - B4, run-time table short of lines and timepoints
     - minor
     - About 615 analog events at about ten points each need some 6,150 timepoints against the 5,590 that 45 s allows at 700 devices, and the faulted layouts had no line at all.
     - The table has a line for the faulted layouts and a CI total of 45 minutes. Every bench reports its events next to its timepoints, and the static bench merges edges rather than dropping samples ("Monotrim and dac8", Run time).
     - Not built yet. The cost report of the first extracted static run of dac8 comes with the static bench.
