Simulation cost
===============

dac8_msb is the bias of dac8 with one 16-unit MSB cell, its cascode and its three switches. Magic extracts one device for every finger, so its 14 drawn devices become 35 extracted ones with 71 coupling capacitors. The static bench of the whole dac8 will simulate hundreds of such devices about 60 times in every CI run, so we treat run time as a budget that we measure ("Monotrim and dac8", Run time). This page gives what the benches of dac8_msb cost on the extracted netlist, what CI took, and what that tells us about the static bench of dac8.

Every bench ends with ``rusage all``, and its post script ``benches/cost.py`` prints the device count of the netlist it ran (``bench_devices``), the elapsed time of the run (``bench_seconds``), the time spent in the analyses (``bench_analysis_seconds``), the Newton iterations and the transient timepoints. A transient bench also writes its stimulus traces, as the simulator saw them, to a raw file in its run folder and names that file to the post script with ``--stimulus``. The post script then prints ``bench_events``, the number of moves between the lower and upper quarter of each trace's range. We count events from the simulation and not from the deck's text, because the dac8 benches drive their codes through d_cosim and dac bridges, whose edges the deck does not show. A DC bench such as the cell bench prints no event count. Each run uses one thread, so we take its elapsed time as its CPU time.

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

The schematic of dac8 has 387 devices: the bias (6), 16 cells of 8 (the 15 MSB cells and the reference cell), binary cells of 5, 4, 5 and 5, 15 MSB drivers of 14 and 4 binary drivers of 6. ``benches/cost.py`` counts them by expanding every subcircuit instance, and ``tests/test_cost.py`` holds the count against that sum. The drivers alone are 234 of the 387.

Each static run steps 21 codes and makes about 2,500 timepoints, of which about 1,950 are accepted. A code change costs about 96 accepted points, a binary line about as much as a thermometer line, and a settled slot costs 2. In the slot of code 32 at tt, 50 of the 96 points fall between 0.3 ns and 1.3 ns after the clock edge, at steps of 10 to 40 ps while the bridge ramps and the drivers switch, and the rest spread over the settling tail up to 66 ns. The 50 runs of ``signoff run signoff/dac8.toml`` in the working tree on 2026-12-23 ranged from 2,350 to 2,684 timepoints (mean 2,531) and took 1,403 s of CPU together, on 8 cores shared with pytest. One tt run on a core of its own (``taskset -c 6``, with another run on core 7) took 20.4 s of analysis for 2,512 timepoints, which is 21 us a device and timepoint. That is more than the 15 us of the stand-in in the plan and the 9.1 us of the switching bench above. The run took 3.4 Newton iterations a timepoint, and we have not looked further into the difference.

.. list-table::
   :header-rows: 1

   * - Run
     - Devices
     - Timepoints
     - Analysis (s)
   * - static at tt, reltol = 1e-4, own core
     - 387
     - 2512
     - 20.4
   * - static at tt, reltol = 2e-4, own core
     - 387
     - 2135
     - 15.7
   * - staircase at tt, in ``tests/test_static_bench.py``
     - 387
     - 32241
     - 209 to 237

A calibration cycle costs what it changes. The same bench with one select line toggled every 100 ns and the code held at 128 took 92 to 103 accepted points for each change of the selected cell, the same as a code change. A trim bit drives a switch pair like a binary line does, so we expect a decision that moves one trim bit to cost about 100 accepted points (about 125 with the rejected ones), and a cycle that changes nothing costs 2.

make mc
~~~~~~~

``make mc MC_WORKERS=6`` ran the static bench 502 times on the schematic, the 500 samples at tt and the two runs at tt without mismatch that signoff adds for the rows without samples. On 2026-12-23 it took 24 min 7 s of wall time and 140 min of CPU (139 min user, 1.3 min system), on 6 of the machine's 8 cores with CI and other simulations on the rest (a load average of 7 to 8). A sample took 14.7 s to 23.6 s (mean 16.7 s) by its ``bench_seconds``, which is about 17 s of CPU a sample.

The plan expects about 8 CPU hours for 500 samples ("Monotrim and dac8", Beyond one machine), for the calibrated bench on the extracted block. The schematic without calibration takes 2.3 hours. We measure it again once calibration makes the static run longer.

Projection to the extracted block
---------------------------------

Magic extracts one device for every finger. The schematic holds 692 fingers, and the array layout will add a ring of 38 dummy tiles and 3 spare tiles in the centre row, 164 fingers, and about 15 trim devices for each MSB cell ("Monotrim and dac8", Trim), 225 in all. That gives about 1,080 extracted devices. After the merge that the plan makes for the simulated netlist, with the parallel fingers of a device in one instance and the shorted dummies left out, the count is this.

.. list-table::
   :header-rows: 1

   * - Part
     - Merged devices
   * - bias
     - 6
   * - 15 MSB cells and the reference cell, 5 each
     - 80
   * - binary cells, 4 each
     - 16
   * - trim, about 15 for each MSB cell
     - 225
   * - MSB drivers, 15 of 14
     - 210
   * - binary drivers, 4 of 6
     - 24
   * - total
     - 561

That is 61 devices over the budget of 500. The drivers (234) and the trim (225) carry 82 percent of the count, and neither merges. The sources, cascodes and switches of the whole array are only 96.

The calibrated static run will have 142 slots, two transfers of 21 codes and about 100 calibration cycles. At about 125 timepoints for each slot that changes something, that is about 17,800 timepoints. At 21 us a device and timepoint and 561 devices, one run would cost about 210 s, against the 60 s a run of the plan. Signoff makes 50 static runs plus 5 for each fault that targets a static row, 60 once msb_width_cut and decoder_swap are in, so the static runs would take about 210 minutes of CPU, or 105 minutes on 2 cores, against 45 minutes for the whole CI. The staircase at tt on the extracted block would take 300 s to 340 s by the same scaling, against its 3 minutes. The figure that moved the most from the plan is the cost of a code change, about 125 timepoints instead of 70, followed by the drivers. Both must come down before the calibration bench runs on the extracted block. The calibration engine must change as few analog lines a cycle as it can, and the drivers must be drawn with fewer devices.

Dynamic bench of dac8
---------------------

The dynamic bench steps 0, 255, 0, 127, 128 and 127 through the decoder with a maximum step of 1 ns over its 650 ns, at reltol = 1e-4. At tt on the schematic of 387 devices it took 1,301 timepoints, 3,862 iterations and 7.5 s of CPU, in ``signoff sim signoff/dac8.toml dynamic --schematic -j 2`` on 2026-12-23 with the rest of the machine partly busy. The five corners ranged from 1,185 to 1,370 timepoints and 6.9 s to 9.9 s. That is 15 us a device and timepoint, close to the static bench's 21 us. About half the points come from the 1 ns maximum step and half from the five code changes. A maximum step of 0.2 ns gave 3,744 timepoints and 17.5 s for figures within 0.06 ns, so we keep 1 ns.

On the extracted block, at 561 merged devices and 21 us a device and timepoint, a run would take about 15 s at each corner. The plan gives the dynamic, rout and sfdr benches 60 s together at each corner ("Monotrim and dac8", Run time), so the dynamic bench leaves 45 s for the other two.

Output resistance bench
-----------------------

The rout bench of dac8 makes 20 DC sweeps of three points each at reltol = 1e-6 and no transient, so it has no timepoints. In the run of ``signoff sim signoff/dac8.toml rout -j 2`` on 2026-12-23, on the schematic of 387 devices, the tt run took 7,290 iterations and 13.1 s of analysis (14.0 s in all), with the machine busy with other jobs (a load of about 8 on 8 cores). Two more tt runs held to core 5 with ``taskset -c 5`` took 13.3 s and 13.5 s of analysis. Over the five corners the runs went from 1,598 iterations and 3.6 s at sf to 7,580 iterations and 12.1 s at ff_cold, 52 s of CPU together.

Most of the cost is the first point of each sweep. ngspice solves it afresh, and at this reltol the direct Newton solve of the block runs out of its 100 iterations before gmin stepping finds the point. That comes to about 360 iterations a sweep at tt, while the other two points take about 3 each. ``option noopiter``, which skips the direct solve, cut the tt run from 7,290 to 5,250 iterations (13.1 s to 9.3 s) with the same figures. It raised ss_hot from 3,474 to 5,560 iterations, though, and saved only 11 percent of the analysis time over the five corners, so the bench does without it.

A DC solve has no capacitors to integrate, so the extracted block's wiring capacitance costs nothing here, and the device count sets the cost. If the time grows in proportion to it, a run on the merged block of about 500 devices takes about 17 s at tt, the costliest corner, and one on the 561 devices of the count above about 19 s. With the dynamic bench at about 15 s, the two take about 34 s of the 60 s that the plan gives the dynamic, rout and sfdr benches at each corner ("Monotrim and dac8", Run time), which leaves about 26 s for sfdr. If that is too little, noopiter is the first lever for the rout bench.

CI
--

These times come from ``.ci/run`` in a clean clone of commit "Layout build: a temporary folder of its own for KLayout" on 2026-12-23, with an empty HOME and held to two cores with ``taskset -c 0,1``. ``make test`` makes the venv itself, so its time includes the Python packages. The spec step ran 110 bench runs on two workers: 50 of the static bench (803 s of CPU by their own ``bench_seconds``), 10 of the dynamic bench (81 s), 5 of the rout bench (50 s) and 45 of the cell bench (11 s). The faults step builds a copy of the project for each of the two cascode_gate_tied entries and runs the cell and rout benches in them. pytest now holds the staircase at tt, the dynamic bench twice at tt and the rout bench at tt, besides the short matching fit and one full run of ``monotrim check``. The commit before it, "dac8 on schematic", took 760 s in the same way with 391 tests.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - DRC of dac8_msb
     - 8 s
   * - Spec rows on the schematic of dac8 and the extracted dac8_msb
     - 501 s
   * - The two cascode_gate_tied faults
     - 58 s
   * - pytest, 475 tests
     - 319 s
   * - ``make test`` (venv, build, sign-off, pytest, check)
     - 914 s

That is 15 minutes against the 45 minutes of the plan and the 60 minute limit. ``make mc`` is not part of it.
