Crossings of dac8_msb
=====================

The specification signs dac8_msb off at five corners, but its ranges allow more combinations of process, supply and temperature than those five. Before we take the corners as closed, the plan ("Monotrim and dac8", Verification) asks for one run of the short benches at the crossings that the ranges allow, with the passive corners set against the transistor corners, and for the 40 mismatch samples at ff_cold, where the trim range is tightest. This page records that run for the cell bench, the switching bench and a full-scale headroom bench. Every crossing meets both rows of dac8_msb, and no row that holds at the sign-off corners misses at a crossing. The runs were made on 2026-12-22 on the cell of that day, which had a third switch to a CAL pin. The cell now has two switches, and the crossings have not been run on it yet.

Corners
-------

The crossings live in a scratch configuration, ``signoff/dac8_crossings.toml``. It includes the locked limits, lists the same cells as ``signoff/dac8.toml`` and adds eight corners under their own names. ``signoff validate`` accepts it. CI never runs it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_3v0
     - ss
     - 3.0
     - -40
     - typical
   * - ff_hot_3v0
     - ff
     - 3.0
     - 125
     - typical
   * - ss_hot_3v6
     - ss
     - 3.6
     - 125
     - typical
   * - ff_cold_3v0
     - ff
     - 3.0
     - -40
     - typical
   * - sf_hot_3v0
     - sf
     - 3.0
     - 125
     - typical
   * - fs_cold_3v0
     - fs
     - 3.0
     - -40
     - typical
   * - ss_hot_bcs
     - ss
     - 3.0
     - 125
     - bcs
   * - ff_cold_wcs
     - ff
     - 3.6
     - -40
     - wcs

The last two are ss_hot and ff_cold with the passive corners swapped. They have nothing to act on in these benches. The extracted dac8_msb has no resistors, its 71 coupling capacitors are plain capacitors from Magic that the kit's capacitor corners do not scale, and the 500 ohm loads of the switching bench are the testbench's own ideal resistors. Both corners therefore give the same figures as ss_hot and ff_cold to the last printed digit, in every bench. The passive corners start to matter only once a block holds kit resistors or capacitors.

Runs
----

All figures below come from one session on 2026-12-22, in a clone at commit "Crossings configuration and a full-scale headroom bench of dac8_msb" after ``make build``, with ``.venv/bin`` on PATH. The cell bench then ran again, with the same commands, once it had tightened its reltol for the output resistance (commit "Second simulations behind rout and the headroom margins"), and its table holds those figures. The unit currents did not move in the printed digits, and the output resistances fell by 1 to 4 percent. The cell and switching benches ran on Magic's extracted netlist (35 devices), the default of ``signoff sim``. The headroom bench probes devices by name, and signoff renumbers the extracted devices, so it ran on the schematic. The five sign-off corners ran in the same commands, so the tables hold them too for comparison.

.. code-block:: sh

   C=tt,ss_hot,ff_cold,sf,fs,ss_cold_3v0,ff_hot_3v0,ss_hot_3v6,ff_cold_3v0,sf_hot_3v0,fs_cold_3v0,ss_hot_bcs,ff_cold_wcs
   signoff validate signoff/dac8_crossings.toml
   signoff sim signoff/dac8_crossings.toml cell --corner $C --samples 0 -j 3 --out build/crossings/cell
   signoff sim signoff/dac8_crossings.toml switching --corner $C --samples 0 -j 3 --out build/crossings/switching
   signoff sim signoff/dac8_crossings.toml headroom --schematic --corner $C -j 3 --out build/crossings/headroom
   signoff sim signoff/dac8.toml cell --corner ff_cold --samples 40 -j 3 --out build/crossings/cell_ff_cold_mc
   signoff sim signoff/dac8.toml switching --corner ff_cold --samples 40 -j 3 --out build/crossings/switching_ff_cold_mc

Cell bench
----------

The margin is the distance to the nearer limit of the row, msb_unit_current (3.8 uA to 4.2 uA) and msb_rout (at least 82 MOhm).

.. list-table::
   :header-rows: 1

   * - Corner
     - Unit current (uA)
     - Margin (uA)
     - Output resistance (MOhm)
     - Margin (MOhm)
   * - tt
     - 4.0057
     - 0.194
     - 9203
     - 9121
   * - ss_hot
     - 4.0043
     - 0.196
     - 11256
     - 11174
   * - ff_cold
     - 4.0082
     - 0.192
     - 6267
     - 6185
   * - sf
     - 4.0054
     - 0.195
     - 9373
     - 9291
   * - fs
     - 4.0061
     - 0.194
     - 9000
     - 8918
   * - ss_cold_3v0
     - 4.0042
     - 0.196
     - 8432
     - 8350
   * - ff_hot_3v0
     - 4.0067
     - 0.193
     - 10543
     - 10461
   * - ss_hot_3v6
     - 4.0060
     - 0.194
     - 11269
     - 11187
   * - ff_cold_3v0
     - 4.0057
     - 0.194
     - 7952
     - 7870
   * - sf_hot_3v0
     - 4.0047
     - 0.195
     - 11122
     - 11040
   * - fs_cold_3v0
     - 4.0053
     - 0.195
     - 8082
     - 8000
   * - ss_hot_bcs
     - 4.0043
     - 0.196
     - 11256
     - 11174
   * - ff_cold_wcs
     - 4.0082
     - 0.192
     - 6267
     - 6185

Over the crossings the worst margin of msb_unit_current is 0.192 uA below the 4.2 uA limit at ff_cold_wcs, the same as at ff_cold. Among the crossings that change the transistors, ff_hot_3v0 comes closest at 0.193 uA. The unit current moves by only 4 nA over all 13 corners, because XMB is a tile of the same cell and tracks it. The worst margin of msb_rout is at ff_cold_wcs too, 6267 MOhm against 82 MOhm, again the same as ff_cold. Without the passive swap the lowest crossing is ff_cold_3v0 at 7952 MOhm. Cold, fast devices give the lowest output resistance, and the higher supply at ff_cold takes it lower still.

The 40 samples at ff_cold all hold.

.. list-table::
   :header-rows: 1

   * - Run
     - Least (uA)
     - Greatest (uA)
     - Sigma over mean
     - Worst sample and margin
   * - 40 samples at ff_cold
     - 3.9190
     - 4.0999
     - 1.16 percent
     - sample 19, 0.100 uA below 4.2 uA

Sample 19 is the highest at tt as well, where it reads 4.0850 uA ("dac8_msb", Results), since the seeds are the same at every corner. The spread at ff_cold is 1.15 times the 1.01 percent of the same 40 samples at tt (the first 40 of the extracted 300-sample run in "dac8_msb", Mismatch and the bias tile). That is the growth of the threshold share that the plan derives from the lower overdrive at ff_cold ("Monotrim and dac8", Trim).

Switching bench
---------------

No row uses the switching bench, so it has no limit. It steers the cell between OUTP and OUTN into the 500 ohm loads, and we give its step and its settling to 0.5 LSB (1 mV) after OUTP turns on and off. The settling figures are read on the transient's time points, which are at most 50 ps apart.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Settling, OUTP on (ns)
     - Settling, OUTP off (ns)
   * - tt
     - 32.046
     - 0.575
     - 0.515
   * - ss_hot
     - 32.034
     - 0.625
     - 0.575
   * - ff_cold
     - 32.066
     - 0.575
     - 0.575
   * - sf
     - 32.043
     - 0.575
     - 0.535
   * - fs
     - 32.049
     - 0.575
     - 0.515
   * - ss_cold_3v0
     - 32.034
     - 0.575
     - 0.515
   * - ff_hot_3v0
     - 32.054
     - 0.575
     - 0.575
   * - ss_hot_3v6
     - 32.048
     - 0.625
     - 0.575
   * - ff_cold_3v0
     - 32.045
     - 0.575
     - 0.515
   * - sf_hot_3v0
     - 32.038
     - 0.575
     - 0.575
   * - fs_cold_3v0
     - 32.042
     - 0.575
     - 0.515
   * - ss_hot_bcs
     - 32.034
     - 0.625
     - 0.575
   * - ff_cold_wcs
     - 32.066
     - 0.575
     - 0.575

The slowest edge is OUTP turning on at the slow, hot corners, 0.625 ns at ss_hot, ss_hot_3v6 and ss_hot_bcs. Every run printed its settling figures, so every edge left the band and came back before its final level was taken. Over the 40 samples at ff_cold the step ran from 31.35 mV to 32.80 mV, and both edges settled in 0.575 ns in every sample.

Headroom
--------

``benches/headroom.sp`` solves one operating point of dac8_msb at full scale. OUTP sits at VDD minus 0.51 V (255 units of 4 uA into 500 ohm) with its switch on, and OUTN sits at VDD with its switch off (CAL did the same on the cell of these runs). A margin is the drain-source voltage of M1 (XM1A), M2 (XM2) or the OUTP switch (XSP) above the model's saturation voltage vdss, as the sizing computes it. The plan asks for 100 mV on M1 and M2 at every corner ("Monotrim and dac8", Bias).

.. list-table::
   :header-rows: 1

   * - Corner
     - X (V)
     - Y (V)
     - M1 margin (V)
     - M2 margin (V)
     - Switch margin (V)
   * - tt
     - 0.552
     - 2.077
     - 0.301
     - 1.341
     - 0.486
   * - ss_hot
     - 0.622
     - 1.744
     - 0.322
     - 0.887
     - 0.462
   * - ff_cold
     - 0.525
     - 2.416
     - 0.303
     - 1.740
     - 0.482
   * - sf
     - 0.552
     - 2.044
     - 0.299
     - 1.308
     - 0.517
   * - fs
     - 0.551
     - 2.110
     - 0.302
     - 1.376
     - 0.455
   * - ss_cold_3v0
     - 0.508
     - 1.754
     - 0.278
     - 1.091
     - 0.541
   * - ff_hot_3v0
     - 0.617
     - 1.873
     - 0.325
     - 1.026
     - 0.340
   * - ss_hot_3v6
     - 0.637
     - 2.270
     - 0.336
     - 1.399
     - 0.534
   * - ff_cold_3v0
     - 0.512
     - 1.882
     - 0.289
     - 1.219
     - 0.417
   * - sf_hot_3v0
     - 0.622
     - 1.776
     - 0.323
     - 0.921
     - 0.432
   * - fs_cold_3v0
     - 0.511
     - 1.850
     - 0.286
     - 1.187
     - 0.448
   * - ss_hot_bcs
     - 0.622
     - 1.744
     - 0.322
     - 0.887
     - 0.462
   * - ff_cold_wcs
     - 0.525
     - 2.416
     - 0.303
     - 1.740
     - 0.482

The worst M1 margin is 0.278 V at ss_cold_3v0, the worst M2 margin 0.887 V at ss_hot and ss_hot_bcs, and the worst switch margin 0.340 V at ff_hot_3v0. Among the crossings that change the transistors, sf_hot_3v0 has the lowest M2 margin at 0.921 V. The switch margin is least where the switch threshold is lowest and the supply low, because the switch gate sits at VDD and Y follows it up towards OUTP. All three stay well above 100 mV, and the figures agree with the smallest margins that the plan's design review reports over its eight corners ("dac8 design review", Review of dac8_msb and the way to dac8).

At the five sign-off corners the bench agrees with the operating points that ``make size`` wrote into ``design/dac8.json`` to within 0.5 mV on every node and margin, which is the rounding of that file. At tt, for example, the bench gives M1 0.3009 V, M2 1.3412 V and switch 0.4862 V against 0.301 V, 1.341 V and 0.486 V.

What we did not run
-------------------

The mismatch samples ran only at ff_cold. The headroom bench ran only on the schematic, because its device probes do not reach the renumbered extracted devices. Neither the crossings nor the headroom bench are part of ``signoff run``.
