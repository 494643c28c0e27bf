Simulation cost
===============

The plan treats run time as a budget that we measure. This page gives what the benches of dac8_msb cost on the extracted netlist, what the CI run of this issue took, and what that tells us about the static bench of the whole dac8.

Every bench ends with ``rusage all``, and its post script ``benches/cost.py`` prints the device count of the netlist it ran (``bench_devices``), the elapsed time of the run (``bench_seconds``), the time spent in the analyses (``bench_analysis_seconds``), the Newton iterations and the transient timepoints. Each run uses one thread, so we take its elapsed time as its CPU time.

Cell bench
----------

The cell bench solves three DC points and one operating point, so it has no timepoints and no events. The figures below come from ``signoff run signoff/dac8.toml`` on 2026-12-22, on an 8-core machine with nothing else running. Magic extracts one device per finger, so the 14 drawn devices of dac8_msb become 35 extracted ones, with 56 coupling capacitors.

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
     - 389
     - 0.082
     - 0.44
   * - ss_hot
     - 35
     - 0
     - 389
     - 0.097
     - 0.46
   * - ff_cold
     - 35
     - 0
     - 605
     - 0.135
     - 0.46
   * - sf
     - 35
     - 0
     - 397
     - 0.101
     - 0.44
   * - fs
     - 35
     - 0
     - 393
     - 0.058
     - 0.28

The 40 mismatch samples at tt took 0.25 s to 0.50 s each (median 0.40 s) and 15.2 s together, of which 2.9 s was analysis. Most of a run is loading the kit's model files, so the cell bench is no guide to transient cost.

Transient cost per device
-------------------------

To get the cost of a timepoint we ran the switching bench (``benches/switching.sp``), which steers the 64 uA cell between OUTP and OUTN into 500 ohm loads with a 50 ps maximum step. No row uses it yet, so ``signoff run`` skips it and we ran it with ``signoff sim signoff/dac8.toml switching --corner tt``.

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
     - 0.50
     - 8.9 us
   * - extracted
     - 35
     - 4033
     - 2.1 to 2.3
     - 15 to 16 us

The plan assumed 11.5 us. On the extracted netlist, with its coupling capacitors, we measure about 15 us, and we use that below.

Projection to the static bench of dac8
--------------------------------------

The dac8 design review (Budgets, B4) counts about 6,150 timepoints for the static bench. At 15 us per device and timepoint, a run costs 0.092 s for each extracted device.

.. list-table::
   :header-rows: 1

   * - Device count
     - One static run
     - 57 runs on 2 cores
   * - 765, a tile counted as one device as in the plan
     - 71 s
     - 34 min
   * - 1,300, every finger counted as Magic extracts it
     - 120 s
     - 57 min

The 1,300 is a rough count, not a measurement. The 255 unit fingers, the 16 of the reference cell and a dummy ring of 38 tiles at four fingers each already give 423 devices, before cascodes, switches, trim sources and drivers. Both lines miss the plan's 45 s for one static run, and the second would use up the whole 45 minutes of CI on the static runs alone. This is the finding to carry into the array work. The levers are the ones the plan names (dummies, slot time and maximum step), and one more: Magic splits a multi-finger dummy row into one device a finger, so a dummy row drawn as one device does not stay one device after extraction. We must check what the extracted array really holds before we set the slot time.

CI of this issue
----------------

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - ``signoff run signoff/dac8.toml`` whole, with the fault run
     - 14 s
   * - ``make test`` (build, sign-off, 71 tests)
     - 35 s
   * - ``.ci/run`` on a clean clone, venv included
     - 2 min

These are from runs on 2026-12-22 on the 8-core machine. On 2 cores the sign-off takes longer, because it runs the 45 cell bench runs in parallel.
