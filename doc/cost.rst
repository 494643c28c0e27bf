Simulation cost
===============

dac8_msb is the bias of dac8 with one 16-unit MSB cell, its cascode and its two switches. Magic extracts one device for every finger, so its 13 drawn devices become 33 extracted ones with 55 coupling capacitors. Until 2026-12-23 the cell had a third switch to a CAL pin, 14 drawn and 35 extracted devices with 71 capacitors, and the sections on dac8_msb below were measured on that cell. The static bench of the whole dac8 will simulate hundreds of such devices about 60 times in every CI run, so we treat run time as a budget that we measure ("Monotrim and dac8", Run time). This page gives what the benches of dac8_msb cost on the extracted netlist, what CI took, and what that tells us about the static bench of dac8.

Every bench ends with ``rusage all``, and its post script ``benches/cost.py`` prints the device count of the netlist it ran (``bench_devices``), the elapsed time of the run (``bench_seconds``), the time spent in the analyses (``bench_analysis_seconds``), the Newton iterations and the transient timepoints. A transient bench also writes its stimulus traces, as the simulator saw them, to a raw file in its run folder and names that file to the post script with ``--stimulus``. The post script then prints ``bench_events``, the number of moves between the lower and upper quarter of each trace's range. We count events from the simulation and not from the deck's text, because the dac8 benches drive their codes through d_cosim and dac bridges, whose edges the deck does not show. A DC bench such as the cell bench prints no event count. Each run uses one thread, so we take its elapsed time as its CPU time. The post script also fails a run whose log names a node in braces, such as ``{vdd}``. That is a parameter that ngspice did not substitute, and with ``.param vdd`` in the deck it turned the VDD nodes past the 100th of dac8's long instance line into a node that nothing drove, so trim gates of the static bench floated.

Cell bench
----------

The cell bench solves three DC points and one operating point, so it has no timepoints and no events. Its output resistance is a difference of about 1 nA in 64 uA, so the bench sets reltol to 1e-6 for its DC sweep, which the default of 1e-3 left 2 percent off a second simulation. The figures below come from ``signoff run signoff/dac8.toml`` inside ``.ci/run`` in a clean clone of commit "Second simulations take the tt corner from the limits file" merged with the layout repairs, on 2026-12-22, with an empty HOME and held to two cores of the machine with ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Timepoints
     - Iterations
     - Analysis (s)
     - Run (s)
   * - tt
     - 35
     - 0
     - 405
     - 0.111
     - 0.57
   * - ss_hot
     - 35
     - 0
     - 407
     - 0.115
     - 0.57
   * - ff_cold
     - 35
     - 0
     - 625
     - 0.186
     - 0.68
   * - sf
     - 35
     - 0
     - 413
     - 0.166
     - 0.69
   * - fs
     - 35
     - 0
     - 409
     - 0.137
     - 0.63

The 40 mismatch samples at tt took 0.36 s to 0.94 s each (median 0.45 s) and 19.9 s together, of which 3.8 s was analysis. Most of a run is loading the kit's model files, so the cell bench is no guide to transient cost.

Transient cost per device
-------------------------

To get the cost of a timepoint we ran the switching bench (``benches/switching.sp``), which steers the 64 uA cell between OUTP and OUTN into 500 ohm loads. It has four gate edges and a 50 ps maximum step, so its 4,033 timepoints are set by the step and not by the edges. No row uses it yet, so ``signoff run`` skips it, and we ran it with ``taskset -c 2 signoff sim signoff/dac8.toml switching --corner tt``, three times on the extracted netlist and twice on the schematic, on 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Devices
     - Timepoints
     - Analysis (s)
     - Per device and timepoint
   * - schematic
     - 14
     - 4033
     - 0.48 to 0.49
     - 8.5 to 8.7 us
   * - extracted
     - 35
     - 4033
     - 1.28 to 1.76
     - 9.1 to 12.5 us

The plan assumed 11.5 us. Two of the three extracted runs gave 9.1 us and the first gave 12.5 us, and runs that shared their core with other jobs gave up to 15 us. We take 9.1 us for a core of its own, and keep in mind that a loaded machine costs a third more.

The switching bench has since taken its edge times from parameters and counts its events from the stimulus that the simulator saw. The same command on core 7 (``taskset -c 7``), run three times on the extracted netlist and twice on the schematic on 2026-12-22 while other simulations shared the machine, gave 4 events and 4,033 timepoints in every run, 1.85 s to 2.05 s of analysis extracted (13.1 to 14.5 us per device and timepoint) and 0.79 s to 0.81 s on the schematic (13.9 to 14.3 us). We could not tell whether other jobs slowed those runs, so they stand beside the figures above and do not replace them.

Projection to the static bench of dac8
--------------------------------------

The dac8 design review (Budgets, B4) counts about 6,150 timepoints for the static bench. At 9.1 us per device and timepoint, a run costs 0.056 s for each extracted device.

.. list-table::
   :header-rows: 1

   * - Device count
     - One static run
     - 57 runs on 2 cores
   * - 765, a tile counted as one device as in the plan
     - 43 s
     - 21 min
   * - 1,300, every finger counted as Magic extracts it
     - 73 s
     - 35 min

The 1,300 is a rough count, not a measurement. The 255 unit fingers, the 16 of the reference cell and a dummy ring of 38 tiles at four fingers each already give 423 devices, before cascodes, switches, trim sources and drivers. The first line just meets the plan's 45 s for one static run, and at 12.5 us it would not. The second misses it by 28 s and would take most of the 45 minutes of CI for the static runs alone. This is the finding to carry into the array work. The levers are the ones the plan names (dummies, slot time and maximum step), but one of them is weaker than the plan thinks. Magic splits a multi-finger device into one device a finger, as it did with our tiles, so a dummy row drawn as one device does not stay one device after extraction. We must count what the extracted array really holds before we set the slot time.

Static bench of dac8
--------------------

The schematic of dac8 has 448 devices: the bias (8, with the trim bias), 15 MSB cells of 20 (four tiles, a cascode, two switches and 13 trim devices), the reference cell of 7, binary cells of 5, 4, 5 and 5, and 19 drivers of 6. Before the trim it had 251, and the sections below that name 251 devices were measured then. ``benches/cost.py`` counts them by expanding every subcircuit instance, and ``tests/test_cost.py`` holds the count against that sum. The block had 387 devices while every MSB cell had a third switch to CAL and a driver of 14 devices, and its drivers alone were 234 of them. The one driver of six devices leaves 114.

Each static run steps 21 codes. At tt a code change now costs 69 accepted timepoints against 96 before, and a settled slot still costs 2. We ran the static bench at every corner with ``taskset -c N signoff sim signoff/dac8.toml static --corner C --schematic --samples 0 -j 1`` on 2026-12-23, before in a worktree of d55c53c (three switches, reltol = 1e-4) and after in the working tree (two switches, reltol = 1e-4 with xtrtol 3, "dac8", Time step). Each run had a core of its own, with other simulations on the machine's other cores. The run time is ngspice's total elapsed time of the run, which at one thread is its CPU time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Timepoints before
     - Run before (s)
     - Timepoints after
     - Run after (s)
   * - tt
     - 2,512
     - 14.9
     - 1,879
     - 7.7
   * - ss_hot
     - 2,350
     - 14.0
     - 1,670
     - 6.2
   * - ff_cold
     - 2,684
     - 20.8
     - 1,983
     - 8.6
   * - sf
     - 2,515
     - 15.3
     - 1,898
     - 7.4
   * - fs
     - 2,511
     - 14.8
     - 1,877
     - 7.1

A run takes about half its time before. The device count and xtrtol share the saving. The two-switch block at the old setting took 2,543 timepoints at tt in the time-step study, so the circuit change takes the cost of a timepoint down with its device count (14.5 us a device and timepoint before, 15.2 us after, at tt), and xtrtol 3 takes a quarter of the timepoints. An earlier tt run of the three-switch block took 20.4 s of analysis on a core of its own, so identical runs still vary by up to 40 percent.

With the unit of the overdrive search ("dac8_msb", Sizing) the bench integrates with Gear, since the trapezoidal rule rang on the settled outputs ("dac8", Time step). On the schematic at the five corners, with ``signoff sim ... static --schematic`` on 2026-12-23 and two runs at a time, a run took 2,043 to 2,382 timepoints (2,278 at tt) and 7.7 s to 10.9 s, against 1,629 to 1,845 timepoints with the ringing trapezoidal run of the same cell. That is about 25 percent more points a run. The projection below still rests on the figures of the 0.3 V design, and we have not redone it.

The staircase at tt took 23,310 timepoints and 81 s of analysis in its test, against 32,241 and 209 s to 237 s before, which brings it inside its 3 minutes.

make mc
~~~~~~~

``make mc MC_WORKERS=5`` ran the static bench 502 times on the two-switch schematic, the 500 samples at tt and the two runs at tt without mismatch that signoff adds for the rows without samples. On 2026-12-23 it took 14 min 21 s of wall time, on 5 of the machine's 8 cores with other simulations on the rest. The runs took 4,020 s of CPU together by their ``bench_seconds``, 8.0 s a sample on average. The three-switch block took 24 min 7 s with 6 workers and 140 min of CPU, 16.7 s a sample.

The plan expects about 8 CPU hours for 500 samples of the calibrated bench on the extracted block ("Monotrim and dac8", Beyond one machine). At the projection below, 56 s to 66 s a run, it would be 8 to 9 hours. We measure it again once calibration exists.

Calibrated static run on the extracted block
---------------------------------------------

The calibrated static run of the plan steps the 21 codes, runs the calibration and steps 17 codes again ("Monotrim and dac8", Verification). Its timepoints, at the chosen setting, come from measured parts.

.. list-table::
   :header-rows: 1

   * - Part
     - Timepoints
     - From
   * - first pass, 21 codes
     - 1,879
     - the static bench at tt
   * - 16 moves of the selected cell
     - 1,550
     - ``tests/test_calibration_pass.py`` at tt, 1,724 timepoints in all, 74 accepted a move and 2 a quiet cycle
   * - about 90 trim toggles, 6 a cell
     - 4,100
     - 39 to 44 accepted points a toggle at reltol 1e-4 in the trim stand-in ("Kit and sign-off notes", Trim toggles in a transient), 1.3 timepoints an accepted one as in our benches
   * - about 100 quiet cycles
     - 200
     - 2 a cycle
   * - second pass, 17 codes
     - 1,520
     - 17 of the 21 codes of the first pass
   * - total
     - about 9,200
     -

The merged extracted block counts 6 bias devices, 16 cells of 4 (the tiles of a cell merged into one device, its cascode and two switches), 4 binary cells of 4, 19 drivers of 6, 13 trim devices for each of the 15 MSB cells (4 sources, 8 steering switches and the push) and 2 for the trim bias ("Monotrim and dac8", Run time). ``monotrim size`` counts this from the design file and refuses a design over 500.

.. list-table::
   :header-rows: 1

   * - Part
     - Merged devices
   * - Bias
     - 6
   * - Reference, MSB and binary cells
     - 80
   * - Drivers
     - 114
   * - dac8 without trim
     - 200
   * - Trim, 15 cells of 13 and 2 for its bias
     - 197
   * - dac8 with trim
     - 397, against the budget of 500

``tests/test_search.py`` holds both totals against the merged count of ``netlist/dac8.spice`` (parallel devices joined and shorted dummies dropped, as LVS does), once as it is and once with its trim devices taken out.

The extracted stand-in that held the time step ("dac8", Time step) is the dac8 schematic with each of the 15 MSB cells and the reference cell replaced by the cell part of Magic's netlist of dac8_msb. A scratch script took Magic's netlist from ``signoff extract signoff/dac8.toml dac8_msb``, kept the devices whose drain or source is on the cell's X or Y (the 16 tile fingers, 4 cascode fingers and 2 switches of 2 fingers) and the coupling capacitors on the cell's nets, dropped the 9 bias devices and the capacitors on bias nets, renamed IREF to VBN and Magic's vbc to VBC, and put the few capacitors to VDD on VSS, since the cell has no VDD pin. The stand-in has 523 devices and no merge, and its binary cells, bias and drivers are the schematic's. At tt it took 1,766 timepoints and 16.8 s of analysis, beside four other runs.

A device and timepoint cost 15.2 us in the tt run above and 18 us on that stand-in, which carried Magic's wiring capacitance and ran beside four other runs. At 400 devices and 9,200 timepoints a run then takes 56 s to 66 s of CPU, against the 75 s a run of the plan. The three-switch block was projected at about 210 s. The 60 static runs of CI take 56 to 66 minutes of CPU, 28 to 33 minutes on 2 cores. The rest of ``make test`` took about 7 minutes in the last run (634 s less half of the 388 s of static runs, "CI" below), and about 8 with the dynamic and rout benches on 400 devices in place of 251. DRC, LVS and extraction of dac8 and its faulted layouts are budgeted at 2 minutes, so CI would take about 38 to 43 minutes on 2 cores against its 60. The estimate rests on two figures that we have not measured on this block, the trim toggles and the 13 trim devices a cell, and its budget line is set from the first measured calibrated run.

Dynamic bench of dac8
---------------------

The dynamic bench steps 0, 255, 0, 127, 128 and 127 through the decoder with a maximum step of 1 ns over its 650 ns, at reltol = 1e-4 and without xtrtol, which did not hold its settling times at ss_hot and sf ("dac8", Dynamic bench). On the two-switch schematic of 251 devices, with a core of its own in the runs above, it took 1,140 to 1,313 timepoints and 3.7 s to 5.0 s of CPU over the five corners, 4.2 s at tt. The three-switch block took 1,185 to 1,370 timepoints and 6.6 s to 10.2 s in the same runs, 7.0 s at tt. A maximum step of 0.2 ns costs about 3,700 timepoints.

On the merged extracted block of about 400 devices, at 15 to 18 us a device and timepoint, a run would take 8 s to 9 s at each corner. The plan gives the dynamic, rout and sfdr benches 60 s together at each corner ("Monotrim and dac8", Run time).

Output resistance bench
-----------------------

The rout bench of dac8 makes 20 DC sweeps of three points each at reltol = 1e-6 and no transient, so it has no timepoints. In the run of ``signoff sim signoff/dac8.toml rout -j 2`` on 2026-12-23, on the schematic of 387 devices, the tt run took 7,290 iterations and 13.1 s of analysis (14.0 s in all), with the machine busy with other jobs (a load of about 8 on 8 cores). Two more tt runs held to core 5 with ``taskset -c 5`` took 13.3 s and 13.5 s of analysis. Over the five corners the runs went from 1,598 iterations and 3.6 s at sf to 7,580 iterations and 12.1 s at ff_cold, 52 s of CPU together.

Most of the cost is the first point of each sweep. ngspice solves it afresh, and at this reltol the direct Newton solve of the block runs out of its 100 iterations before gmin stepping finds the point. That comes to about 360 iterations a sweep at tt, while the other two points take about 3 each. ``option noopiter``, which skips the direct solve, cut the tt run from 7,290 to 5,250 iterations (13.1 s to 9.3 s) with the same figures. It raised ss_hot from 3,474 to 5,560 iterations, though, and saved only 11 percent of the analysis time over the five corners, so the bench does without it.

Those runs were on the three-switch block. On the two-switch schematic of 251 devices, in ``signoff sim signoff/dac8.toml rout --schematic --samples 0 -j 2`` on 2026-12-23 with two runs at a time on two cores, the five corners took 5,598 to 7,540 iterations and 6.2 s to 9.6 s of analysis, 8.9 s at tt and 38.8 s together.

A DC solve has no capacitors to integrate, so the extracted block's wiring capacitance costs nothing here, and the device count sets the cost. If the time grows in proportion to it, a run on the merged block of about 400 devices takes about 15 s at sf, the costliest corner of that run. With the dynamic bench at 8 s to 9 s, the two take about 24 s of the 60 s that the plan gives the dynamic, rout and sfdr benches at each corner ("Monotrim and dac8", Run time), which leaves about 36 s for sfdr. If that is too little, noopiter is the first lever for the rout bench.

CI
--

These times come from ``.ci/run`` in a clean clone of commit "dac8 on two switches a cell" on 2026-12-23, with an empty HOME and held to two cores with ``taskset -c 0,1``. ``make test`` makes the venv itself, so its time includes the Python packages. The spec step ran 110 bench runs on two workers: 50 of the static bench (388 s of CPU by their own ``bench_seconds``), 10 of the dynamic bench (46 s), 5 of the rout bench (38 s) and 45 of the cell bench (13 s). The faults step builds a copy of the project for each of the two cascode_gate_tied entries and runs the cell and rout benches in them. pytest now also holds the static bench against operating points at all five corners, runs the one-hot calibration pass at all five corners and the dynamic bench once more with a 0.2 ns step. The commit before, "Layout build: a temporary folder of its own for KLayout", took the times in the last column on the three-switch block.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - Three-switch block
   * - DRC of dac8_msb
     - 9 s
     - 8 s
   * - Spec rows on the schematic of dac8 and the extracted dac8_msb
     - 270 s
     - 501 s
   * - The two cascode_gate_tied faults
     - 40 s
     - 58 s
   * - pytest
     - 285 s, 532 tests and one listed miss
     - 319 s, 475 tests
   * - ``make test`` (venv, build, sign-off, pytest, check)
     - 634 s
     - 914 s

That is under 11 minutes against the 60 minute limit. ``make mc`` is not part of it. With the calibrated static run on the extracted block the static runs alone would take 28 to 33 minutes on 2 cores (above).
