Crossings of dac8_msb
=====================

The specification signs dac8_msb off at five corners, but its ranges allow more combinations of process, supply and temperature than those five. Before we take the corners as closed, the plan ("Monotrim and dac8", Verification) asks for one run of the short benches at the crossings that the ranges allow, with the passive corners set against the transistor corners, and for the 40 mismatch samples at ff_cold, where the trim range is tightest. This page records that run for the cell bench, the switching bench and a full-scale headroom bench. Every crossing meets both rows of dac8_msb, and no row that holds at the sign-off corners misses at a crossing. The runs of the sections after the next were made on 2026-12-23 on the cell of the overdrive search, with two switches and the 0.4 um by 3.3 um unit, before the trim. The runs of 2026-12-22 on the cell of the 0.3 V design, with its third switch, are in the history of this page.

After the trim
--------------

The cell then gained its trim and the sizing chose a 0.55 V cascode and switch on a 0.45 um diode, so the tables below no longer hold the signed-off cell. We ran the cell bench and the headroom bench again at all 13 corners, the cell bench over 40 samples at ff_cold, and the new trim bench at all 13 corners and over 40 samples at ff_cold, with the commands of "Runs" below and the same two for the bench ``trim`` on 2026-12-23, on the extracted cell and, for the headroom bench, on the schematic. The switching bench was not run again.

.. list-table::
   :header-rows: 1

   * - Figure
     - Over 13 corners
     - 40 samples at ff_cold
   * - msb_unit_current
     - 4.0109 uA to 4.0258 uA, highest at ss_hot_3v6
     - 3.9415 uA to 4.1269 uA, sample 9 highest
   * - msb_rout
     - 521 MOhm at ss_hot to 3469 MOhm
     - 
   * - Least margin, from the headroom bench at trim code 15
     - M2 0.102 V at ss_hot and ss_hot_bcs
     - 
   * - trim_half_range_lsb
     - 0.624 LSB at ss_hot to 0.647 LSB
     - 0.603 LSB to 0.678 LSB
   * - trim_dnl_step
     - -0.0065 to -0.0047
     - -0.136 to 0.148

Every crossing meets the rows of dac8_msb and the project's trim rows. The headroom bench agrees with the ``operating_points`` of ``design/dac8.json`` within 0.5 mV at every corner.

Corners
-------

The crossings live in a scratch configuration, ``signoff/dac8_crossings.toml``. It includes the locked limits, lists the same cells as ``signoff/dac8.toml`` and adds eight corners under their own names. ``signoff validate`` accepts it. CI never runs its benches, but ``monotrim size`` reads its corners and holds the headroom at them ("dac8_msb", Sizing).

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

The last two are ss_hot and ff_cold with the passive corners swapped. They have nothing to act on in these benches. The extracted dac8_msb has no resistors, its coupling capacitors are plain capacitors from Magic that the kit's capacitor corners do not scale, and the 500 ohm loads of the switching bench are the testbench's own ideal resistors. Both corners therefore give the same figures as ss_hot and ff_cold to the last printed digit, in every bench. The passive corners start to matter only once a block holds kit resistors or capacitors.

Runs
----

All figures below come from one session on 2026-12-23, in the working tree of the overdrive search after ``make signoff``, with ``.venv/bin`` on PATH. The cell and switching benches ran on Magic's extracted netlist (33 devices), the default of ``signoff sim``. The headroom bench probes devices by name, and signoff renumbers the extracted devices, so it ran on the schematic. The five sign-off corners ran in the same commands, so the tables hold them too for comparison.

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
     - 4.0087
     - 0.191
     - 1912
     - 1830
   * - ss_hot
     - 3.9933
     - 0.193
     - 430
     - 348
   * - ff_cold
     - 4.0123
     - 0.188
     - 3102
     - 3020
   * - sf
     - 4.0075
     - 0.192
     - 1856
     - 1774
   * - fs
     - 4.0100
     - 0.190
     - 1953
     - 1871
   * - ss_cold_3v0
     - 4.0032
     - 0.197
     - 2224
     - 2142
   * - ff_hot_3v0
     - 4.0063
     - 0.194
     - 728
     - 646
   * - ss_hot_3v6
     - 4.0100
     - 0.190
     - 1383
     - 1301
   * - ff_cold_3v0
     - 4.0071
     - 0.193
     - 2466
     - 2384
   * - sf_hot_3v0
     - 3.9970
     - 0.197
     - 504
     - 422
   * - fs_cold_3v0
     - 4.0061
     - 0.194
     - 2421
     - 2339
   * - ss_hot_bcs
     - 3.9933
     - 0.193
     - 430
     - 348
   * - ff_cold_wcs
     - 4.0123
     - 0.188
     - 3102
     - 3020

Over the crossings the worst margin of msb_unit_current is 0.188 uA below the 4.2 uA limit at ff_cold_wcs, the same as at ff_cold. Among the crossings that change the transistors, ss_hot_3v6 and ff_cold_3v0 come closest at 4.010 uA and 4.0071 uA. The unit current moves by 19 nA over all 13 corners, because XMB is a tile of the same cell and tracks it. The worst margin of msb_rout is at ss_hot and ss_hot_bcs, 430 MOhm against 82 MOhm. Without the passive swap the lowest crossing is sf_hot_3v0 at 504 MOhm. With the new unit the hot, slow corners give the lowest output resistance, where M1 keeps the least margin. With the 0.3 V design it was the cold, fast ones.

The 40 samples at ff_cold all hold.

.. list-table::
   :header-rows: 1

   * - Run
     - Least (uA)
     - Greatest (uA)
     - Sigma over mean
     - Worst sample and margin
   * - 40 samples at ff_cold
     - 3.9422
     - 4.1476
     - 1.01 percent
     - sample 23, 0.052 uA below 4.2 uA

Sample 23 is the highest at tt as well, where it reads 4.1294 uA ("dac8_msb", Results), since the seeds are the same at every corner. The spread at ff_cold is 1.28 times the 0.79 percent of the same 40 samples at tt. The plan expects 1.15 from the lower overdrive at ff_cold ("Monotrim and dac8", Trim), and we have not traced the rest.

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
     - 32.071
     - 0.515
     - 0.500
   * - ss_hot
     - 31.950
     - 0.515
     - 0.500
   * - ff_cold
     - 32.099
     - 0.515
     - 0.500
   * - sf
     - 32.061
     - 0.515
     - 0.500
   * - fs
     - 32.081
     - 0.515
     - 0.500
   * - ss_cold_3v0
     - 32.026
     - 0.515
     - 0.500
   * - ff_hot_3v0
     - 32.052
     - 0.515
     - 0.500
   * - ss_hot_3v6
     - 32.082
     - 0.515
     - 0.500
   * - ff_cold_3v0
     - 32.057
     - 0.515
     - 0.500
   * - sf_hot_3v0
     - 31.979
     - 0.515
     - 0.500
   * - fs_cold_3v0
     - 32.050
     - 0.515
     - 0.500
   * - ss_hot_bcs
     - 31.950
     - 0.515
     - 0.500
   * - ff_cold_wcs
     - 32.099
     - 0.515
     - 0.500

Every edge settles in 0.515 ns when OUTP turns on and 0.5 ns when it turns off, at every corner, against 0.575 ns to 0.625 ns and 0.515 ns to 0.575 ns for the cell of the 0.3 V design, whose switches were five times wider. Every run printed its settling figures, so every edge left the band and came back before its final level was taken. Over the 40 samples at ff_cold the step ran from 31.54 mV to 33.18 mV, and both edges settled in the same times in every sample.

Headroom
--------

``benches/headroom.sp`` solves one operating point of dac8_msb at full scale. OUTP sits at VDD minus 0.51 V (255 units of 4 uA into 500 ohm) with its switch on, and OUTN sits at VDD with its switch off. A margin is the drain-source voltage of M1 (XM1A), M2 (XM2) or the OUTP switch (XSP) above the model's saturation voltage vdss, as the sizing computes it. The sizing asks for 100 mV on all three at every corner and crossing ("dac8_msb", Sizing).

.. list-table::
   :header-rows: 1

   * - Corner
     - X (V)
     - Y (V)
     - M1 margin (V)
     - M2 margin (V)
     - Switch margin (V)
   * - tt
     - 0.727
     - 1.825
     - 0.163
     - 0.749
     - 0.554
   * - ss_hot
     - 0.818
     - 1.408
     - 0.100
     - 0.118
     - 0.549
   * - ff_cold
     - 0.689
     - 2.231
     - 0.231
     - 1.269
     - 0.535
   * - sf
     - 0.728
     - 1.787
     - 0.159
     - 0.707
     - 0.589
   * - fs
     - 0.724
     - 1.863
     - 0.167
     - 0.793
     - 0.519
   * - ss_cold_3v0
     - 0.666
     - 1.547
     - 0.191
     - 0.594
     - 0.610
   * - ff_hot_3v0
     - 0.811
     - 1.557
     - 0.123
     - 0.298
     - 0.415
   * - ss_hot_3v6
     - 0.856
     - 1.932
     - 0.138
     - 0.621
     - 0.620
   * - ff_cold_3v0
     - 0.669
     - 1.695
     - 0.212
     - 0.749
     - 0.471
   * - sf_hot_3v0
     - 0.818
     - 1.445
     - 0.108
     - 0.161
     - 0.516
   * - fs_cold_3v0
     - 0.669
     - 1.658
     - 0.207
     - 0.710
     - 0.505
   * - ss_hot_bcs
     - 0.818
     - 1.408
     - 0.100
     - 0.118
     - 0.549
   * - ff_cold_wcs
     - 0.689
     - 2.231
     - 0.231
     - 1.269
     - 0.535

The worst M1 margin is 0.100 V and the worst M2 margin 0.118 V, both at ss_hot and ss_hot_bcs, and the worst switch margin 0.415 V at ff_hot_3v0. Among the crossings that change the transistors, sf_hot_3v0 comes closest, with 0.108 V on M1 and 0.161 V on M2. This is the search's own choice, which spends the stack down to 100 mV where it is least. The switch margin is least where the switch threshold is lowest and the supply low, because the switch gate sits at VDD and Y follows it up towards OUTP.

This is a second simulation of the margins that ``make size`` wrote into ``design/dac8.json`` for all 13 corners, and it agrees with them to within 0.5 mV on every node and margin, which is the rounding of that file. At ss_hot, for example, the bench gives M1 0.1003 V, M2 0.1183 V and switch 0.5495 V against 0.1, 0.118 and 0.549 V.

What we did not run
-------------------

The mismatch samples ran only at ff_cold. The headroom bench ran only on the schematic, because its device probes do not reach the renumbered extracted devices. Neither the crossings nor the headroom bench are part of ``signoff run``.
