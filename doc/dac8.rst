dac8
====

dac8 is the whole 8-bit DAC: 15 thermometer cells of 16 units, binary cells of 8, 4, 2 and 1 units, a reference cell of 16 units, the bias and a switch driver for every cell. The 255 units of 4 uA steer into OUTP and OUTN, each loaded with 500 ohm to VDD. ``templates/dac8.spice.j2`` builds ``netlist/dac8.spice`` from ``design/dac8.json`` alone, and ``make netlist`` writes it. The block is held on its schematic until the array layout exists, so its cell in ``signoff/dac8.toml`` has a schematic and an empty layout. Every cell has two switches, to OUTP and to OUTN, and one driver of six devices. Every MSB cell carries its 4-bit trim, whose bits and complements are ports of the block. The calibration engine that will drive them comes later, and until then the benches hold every trim at code 8.

Circuit
-------

The MSB cells are ``dac8_cell``, the cell of dac8_msb with its trim, and the bias is ``dac8_bias``, the bias of dac8_msb. The reference cell is ``dac8_reference``, the same cell without trim, since a reference with a tied trim code would sit half a step off and put about 0.02 LSB of INL at codes 15 and 240 into every sample. The cell and the bias live in ``templates/dac8_parts.spice.j2``, which the dac8_msb template and the dac8 template include, so the signed-off cell and the block share one netlist of each. Every cell has the same two switches from its node Y, one to OUTP and one to OUTN. Calibration will measure a cell through OUTP while every other cell sits on OUTN ("Monotrim and dac8", Calibration), so no cell needs a third switch.

The reference cell always steers its current to REF. Its first switch goes to REF with its gate at VDD, and its second goes to OUTN with its gate at VSS, so its Y node carries the same switch load as an MSB cell's and REF carries the whole 64 uA (design review R3). Had both switches gone to OUTP and OUTN, REF would carry only leakage.

Each binary cell keeps the finger geometry of the tiles, and the half and quarter tiles keep the tile's four fingers and tie the unused ones off as a dummy. In dac8_lsb8 and dac8_lsb4 the cascode and switches are the MSB cell's, scaled in width to the cell's current at the MSB length, so that X and Y sit where they sit in an MSB cell (design review C3). In dac8_lsb2 and dac8_lsb1 that width would fall under the sizing's floor, so their devices keep W/L at a greater length instead. W/L sets the voltages only to first order, because the threshold moves with width and length, so X and Y of these two cells are not held to an MSB cell's.

.. list-table::
   :header-rows: 1

   * - Cell
     - Source
     - Cascode W / L / fingers
     - Switch W / L / fingers
   * - MSB and reference
     - 4 tiles, 16 fingers
     - 2.0 um / 0.5 um / 4
     - 1.9 um / 0.5 um / 2
   * - dac8_lsb8
     - 2 tiles, 8 fingers
     - 1.0 um / 0.5 um / 2
     - 0.95 um / 0.5 um / 1
   * - dac8_lsb4
     - 1 tile, 4 fingers
     - 0.5 um / 0.5 um / 1
     - 0.48 um / 0.5 um / 1
   * - dac8_lsb2
     - 2 fingers, 2 dummy
     - 0.3 um / 0.6 um / 1
     - 0.3 um / 0.64 um / 1
   * - dac8_lsb1
     - 1 finger, 3 dummy
     - 0.3 um / 1.2 um / 1
     - 0.3 um / 1.27 um / 1

W is the total width over all fingers, and the sizes are those of ``design/dac8.json``. The cascodes and switches of the MSB, reference, dac8_lsb8 and dac8_lsb4 cells are 0.5 um long. dac8_lsb2 and dac8_lsb1 sit at the 0.3 um minimum width with longer devices. Every source finger is 0.4 um by 3.3 um.

Switch drivers
--------------

Every cell, MSB or binary, has the same driver ``dac8_driver`` of six hv CMOS devices, with L = 0.45 um throughout. An inverter makes the complement of the switch line D. Two PMOS pull-ups of 3 um raise OUTP_ON while D is high and OUTN_ON while it is low. Each gate falls only through a long, weak pull-down (0.3 um by 6 um) whose gate is the other switch gate. So a gate cannot fall until the other has risen, and it then falls slowly against the new gate's pull-up. The complementary edges therefore cross high. The block has 19 drivers, 114 devices in all.

We chose this over a fixed delay offset. With 1 ns edges and the turning-off gate 0.3 ns late, both switches of a cell were off at ss_hot, where Y sits at 1.74 V and a switch needs about 2.75 V on its gate (design review C1). ``tests/test_drivers.py`` drives the driver of the netlist with an MSB cell, whose switches are the widest load, and with the 1-unit cell, which has the least current to recharge Y, through both hand-overs twice with 1 ns input edges. It holds the level at which the rising and the falling gate cross, and the higher gate at every instant, at VDD - 0.25 V or above. The same deck with ideal gate sources and a 0.3 ns offset must fail it, and it crosses at 1.95 V at ss_hot. The lowest crossings from the test's decks on 2026-12-23 were these.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - MSB cell, lowest crossing (V)
     - 1-unit cell, lowest crossing (V)
     - Least margin over VDD - 0.25 V (V)
   * - tt
     - 3.3
     - 3.255
     - 3.238
     - 0.188
   * - ss_hot
     - 3.0
     - 2.964
     - 2.967
     - 0.214
   * - ff_cold
     - 3.6
     - 3.522
     - 3.527
     - 0.172
   * - sf
     - 3.3
     - 3.261
     - 3.245
     - 0.195
   * - fs
     - 3.3
     - 3.246
     - 3.230
     - 0.180

The three-switch block had a driver of 14 devices on every MSB cell, and its lowest crossing was 0.132 V over the bound at ff_cold. The single driver keeps at least 0.172 V.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 3.3 V nominal, 3.0 V to 3.6 V
   * - IREF
     - input
     - 16 uA into the block, and VBN of the array
   * - OUTP, OUTN
     - output
     - differential current outputs, 500 ohm loads to VDD
   * - REF
     - output
     - current of the reference cell, for the comparator during calibration, tied to VDD in normal operation
   * - t0 to t14, b0 to b3
     - input
     - switch lines, 1 steers the cell to OUTP
   * - trim0[3:0] to trim14[3:0]
     - input
     - trim code of each MSB cell, 3.3 V levels, netlist nets trimK_0 to trimK_3
   * - trimn0[3:0] to trimn14[3:0]
     - input
     - complements of the trim bits, netlist nets trimnK_0 to trimnK_3

The calibration engine will drive each cell's trim as two 4-bit ports, its trim register's Q and QB, because d_cosim passes no port wider than 32 bits. With every trim at code 8, an MSB cell carries 16 units plus half a step (0.042 LSB) plus the offset of the window's middle, 0.048 LSB at tt.

Static bench
------------

Stepping all 256 codes on the extracted block would cost hours of CPU per CI run ("Monotrim and dac8", Run time), so ``benches/static.sp`` steps only the 21 codes that isolate every cell: 0, the binary weights 1, 2, 4 and 8, the major carries 16 m for m = 1 to 15, and 255. The codes come from a d_source file (``benches/static_codes.txt``, written by ``python -m monotrim.measure codes static --slot 1e-07``) into the d_cosim decoder, clocked by a d_osc at 10 MHz, and dac bridges with 1 ns edges put the 19 decoder lines on the switch lines. The circuit part of the bench is ``benches/dac8_bench.inc``, which the staircase and dynamic benches share. OUTP, OUTN and REF each have a 500 ohm load to VDD, as the calibration bench will have them, so every load current passes the VDD source and counts in the supply.

Each code holds for a 100 ns slot and is sampled at its end. We chose the slot from a run of the same bench at tt with 500 ns slots (codes written with ``--slot 5e-07``) on 2026-12-23. Counted from the clock edge that loads a code, every level stayed within 0.1 LSB of its final value after 2.1 ns and within 0.004 LSB after 18.6 ns, so 100 ns leaves a wide margin. The bench sets a 50 ns maximum step, reltol = 1e-4, ``set xtrtol = 3`` and the default vntol of 1 uV, which is a sixteenth of the 16 uV that 0.004 LSB is. The transient runs one slot past the last sample, to 2.25 us. The next section says how we chose that.

Time step
~~~~~~~~~

ngspice lowers trtol to 1 for any circuit that holds an XSPICE device, and every bench of dac8 has d_cosim and bridges, so ``option trtol`` does nothing here. ``set xtrtol = N`` in the control section is what acts. Each level must sit within 0.004 LSB of an operating point of the same code, or the rebuild drifts ("Monotrim and dac8", Static transfer). We ran the static bench of the two-switch schematic at every corner with each setting below and held all 21 levels against operating points of the block at the same 21 codes (the operating deck of ``tests/test_static_bench.py``, reltol = 1e-6). The runs were made on 2026-12-23 with a scratch script that calls the test's own deck, run and operating point functions, five runs at a time on a machine shared with other jobs, so the times compare with each other only roughly.

.. list-table::
   :header-rows: 1

   * - Setting
     - Worst level error over 5 corners (LSB)
     - Where
     - Timepoints at tt
     - Holds at every corner
   * - reltol 1e-4 (the setting before)
     - 0.0021
     - ss_hot, code 255
     - 2,543
     - yes
   * - reltol 1e-4, xtrtol 3
     - 0.0035
     - ff_cold, code 255
     - 1,877
     - yes
   * - reltol 1e-4, xtrtol 3, one slot longer (chosen)
     - 0.0026
     - sf, code 255
     - 1,879
     - yes
   * - reltol 1e-4, xtrtol 2
     - 0.0061
     - sf, code 96
     - 2,073
     - no
   * - reltol 1e-4, xtrtol 5
     - 0.0099
     - sf, code 255
     - 1,583
     - no
   * - reltol 1.5e-4, xtrtol 3
     - 0.0094
     - ff_cold, code 255
     - 1,639
     - no
   * - reltol 2e-4
     - 0.0061
     - sf, code 96
     - 2,072
     - no
   * - reltol 2e-4, xtrtol 3
     - 0.0078
     - ff_cold, code 255
     - 1,570
     - no
   * - reltol 2e-4, xtrtol 3, one slot longer
     - 0.0063
     - ss_hot, code 4
     - 1,572
     - no
   * - reltol 3e-4, xtrtol 3
     - 0.0165
     - ff_cold, code 255
     - 1,324
     - no
   * - reltol 1e-3, one slot longer
     - 0.0083
     - sf, code 96
     - 1,324
     - no

xtrtol 3 with reltol 2e-4 looked safe at tt, where it is 0.0026 LSB off, and it is the setting that the plan's run-time estimate rests on. At ff_cold it is 0.0078 LSB off, twice the bound, so we did not choose it. The looser settings do not fall in order, and the level at 255, reached from 240 by turning on the four binary cells, is the most sensitive in most of them. Ending the run one slot after the last sample costs two timepoints and brought the worst level of xtrtol 3 from 0.0035 to 0.0026 LSB, so we take both.

We held the chosen setting once more on a stand-in of the extracted block (design review R2). It is the dac8 schematic with each of the 15 MSB cells and the reference cell replaced by the extracted cell of dac8_msb: Magic's netlist of the built layout, with the nine extracted devices of the bias and the capacitors on bias nets left out, IREF taken as VBN and Magic's vbc as VBC. The cell has no VDD pin, so its few capacitors to VDD go to VSS, which is the same node for a transient. Each such cell has 24 devices (16 tile fingers, 4 cascode fingers and 2 fingers a switch) and 41 coupling capacitors, and the stand-in has 523 devices. Its worst level over the five corners was 0.0028 LSB, at sf on code 255, and 0.0013 LSB at tt (1,766 timepoints). The staircase bench uses the same setting.

The narrow unit of the overdrive search ("dac8_msb", Sizing) brought trapezoidal ringing with it. On the settled full-scale output OUTP - OUTN alternated by 0.24 mV from one time point to the next, so code 255 read 0.016 LSB off its operating point at tt and 0.0175 LSB at ff_cold, and the test failed at three corners. Dropping xtrtol 3 left two corners over the bound (0.0049 LSB at sf). With ``option method = gear`` beside xtrtol 3 the worst level over the five corners is 0.0016 LSB, at ss_hot on code 255, and a run takes 2,043 to 2,382 timepoints (2,278 at tt) against 1,629 to 1,845 with the ringing. These runs were made on 2026-12-23 on the schematic with the test's own operating points. The staircase bench uses Gear too. The stand-in of the extracted block has not been run again on the new cell.

Calibration pass
~~~~~~~~~~~~~~~~

The setting must also carry the line pattern of the coming calibration, in which each MSB cell sits alone on OUTP in turn while every other cell sits on OUTN. In a one-hot stand-in with its lines straight from a d_source, ngspice aborted at reltol 1e-4 with "Timestep too small" at node IREF whenever a bridge edge started exactly on the 100 ns slot grid, and the decoder's d_cosim delay of 0.3 ns keeps our benches off the grid ("Kit and sign-off notes", Time step of the dac8 static bench). The calibration engine will drive the lines through the same d_cosim top, so ``tests/test_calibration_pass.py`` does the same. A small Verilog module, ``tests/cases/onehot_pass.v``, puts each MSB cell on OUTP for six cycles of the 10 MHz clock, as the engine will hold it, with every other line low. The test builds it with vlnggen and runs it in place of the decoder in the static bench's circuit, with the static bench's own option lines, at every corner. A run that aborts fails. At the end of each cell's six cycles, the test holds the current into OUTP and into REF within 0.004 LSB (16 nA) of an operating point with cell 0 alone on OUTP, which at nominal stands for every MSB cell. The runs of 2026-12-23 gave these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Timepoints
     - Analysis (s)
     - Worst OUTP error (nA)
     - Worst REF error (nA)
   * - tt
     - 1,724
     - 6.0
     - 0.16
     - 0.01
   * - ss_hot
     - 1,504
     - 5.0
     - 0.05
     - 0.01
   * - ff_cold
     - 1,848
     - 7.6
     - 0.12
     - 0.01
   * - sf
     - 1,687
     - 6.4
     - 0.13
     - 0.01
   * - fs
     - 1,759
     - 6.2
     - 0.12
     - 0.00

A move of the selected cell cost 66 to 79 accepted timepoints (74 at tt), and a clock cycle that changes nothing cost 2. The cost of the calibration is in "Simulation cost".

``monotrim/measure.py`` rebuilds the 256-code transfer of OUTP - OUTN by superposition: each code is the level at 0 plus the cells that its decoder lines turn on, and each cell is the difference of two isolating levels. It rebuilds the supply current the same way. It prints ``inl_raw_lsb``, the largest endpoint INL of the rebuilt transfer, ``inl_mid_lsb``, the signed endpoint INL at code 128, and ``idd_ma``, the largest static supply current over all 256 codes, load currents included. The level measured at 255 is the endpoint and the check of the rebuild. When the rebuilt full scale differs from it by more than 10 levels' worth of error (0.04 LSB), the run prints no figure and fails. The difference itself is printed as ``rebuild_error_lsb``. This catches decoder errors that the 21 codes hide, such as binary lines dropped when the upper nibble is 15.

For example, code 37 is 32 + 4 + 1. Its lines are t0, t1, b2 and b0, so its rebuilt level is L(0) + (L(32) - L(0)) + (L(4) - L(0)) + (L(1) - L(0)).

Results with the searched unit and the trim
-------------------------------------------

The overdrive search of ``monotrim size`` ("dac8_msb", Sizing) changed every cell of dac8 to the 0.4 um by 3.3 um unit at 0.8 V, with narrower cascodes and switches, and the trim added 13 devices to every MSB cell. The first column comes from ``signoff run signoff/dac8.toml`` under ``make`` in the working tree of the trim on 2026-12-23, on the schematic of 448 devices with every trim at code 8. The second column is the searched unit before the trim, from the same command in the working tree of the search. The result sections below hold the 0.3 V design and were not run again, except where they say so.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - With trim
     - Searched unit before trim
     - 0.3 V design
   * - supply_static
     - at most 1.4 mA at 3.3 V
     - 1.1937 mA to 1.1956 mA
     - 1.1095 mA to 1.1111 mA
     - 1.1097 mA to 1.1105 mA
   * - inl_raw over 40 samples (stretch, a note)
     - at most 0.5 LSB
     - 0.121 LSB to 0.358 LSB
     - 0.118 LSB to 0.392 LSB
     - 0.110 LSB to 0.387 LSB
   * - settle_fs
     - at most 25 ns
     - 1.66 ns to 2.66 ns, ss_hot
     - 1.38 ns to 2.55 ns, ss_hot
     - up to 3.79 ns, fs
   * - settle_mid
     - at most 25 ns
     - 1.27 ns to 2.33 ns, ss_hot
     - 1.27 ns to 2.33 ns, ss_hot
     - up to 2.56 ns, ss_hot
   * - supply_dynamic
     - at most 1.4 mA at 3.3 V
     - 1.2010 mA to 1.2048 mA
     - 1.1168 mA to 1.1201 mA
     - up to 1.1213 mA
   * - glitch_mid (a note)
     - none
     - 7.1 pVs to 16.7 pVs, ss_hot
     - 6.3 pVs to 15.7 pVs, ss_hot
     - up to 25.1 pVs, ss_hot
   * - array_rout
     - at least 82 MOhm
     - 474 MOhm, b2 at ss_hot
     - 386 MOhm, b2 at ss_hot
     - 4665 MOhm, b0 at ff_cold

The supply rose by about 85 uA with the trim. The trim diode draws 16 steps, and every MSB cell draws all 15 steps of its sources from VDD, through the push or through its VDD switches. The static run at tt took 2,240 timepoints and 17.9 s of analysis on 448 devices, against 7.7 s to 8.0 s for the 251 devices before the trim ("Simulation cost").

The rebuild check now differs from the measured full scale by at most 0.0008 LSB over the 50 runs. The output resistance fell with the cascode's and the switches' gain, and the lowest cell is now the weight-4 cell b2 at ss_hot, whose cascode and switch are the smallest devices still at L = 0.5 um. Settling and glitch improved with the smaller switches, and we have not traced the glitch again. ``make mc`` has not been run on the new unit.

Results on the schematic
------------------------

These come from ``signoff run signoff/dac8.toml`` inside ``.ci/run`` in a clean clone of commit "dac8 on two switches a cell" on 2026-12-23, on the two-switch schematic, 50 runs of the static bench (5 corners, 40 samples at tt and the 5 runs at vdd = 3.3 V that the supply row adds).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Greatest
     - Worst corner or sample
   * - supply_static
     - at most 1.4 mA at 3.3 V
     - 1.1097 mA
     - 1.1105 mA
     - ff_cold at 3.3 V
   * - inl_raw (stretch, a note)
     - at most 0.5 LSB
     - 0.110 LSB
     - 0.387 LSB
     - tt sample 32

inl_raw is met on the schematic by every one of the 40 samples. The rebuild check differed from the measured full scale by at most 0.0039 LSB over the 50 runs, against its bound of 0.04 LSB. The six calibrated rows stand in ``signoff/pending`` on the schematic, because the static bench prints no calibrated figure before calibration exists. The three-switch block gave 1.1099 mA to 1.1103 mA and 0.157 LSB to 0.329 LSB, and the seeds no longer draw the same samples ("Monte Carlo over 500 samples").

Checks against a second view
----------------------------

``tests/test_static_bench.py`` runs the static bench and holds it against other simulations. The figures below were read from the run folders of that test on 2026-12-23, on the two-switch schematic with the chosen time step.

Levels against operating points. At each of the five corners the test solves an operating point at all 21 codes with the switch lines held by DC sources and reltol = 1e-6, and holds every bench level within 0.004 LSB of it. The worst level was 0.0018 LSB off at tt, 0.0018 at ss_hot, 0.0011 at ff_cold, 0.0026 at sf and 0.0019 at fs, each at code 255. The operating points cost about a second a code.

Reference current (design review R3). The same operating points hold the current into REF at every one of the 21 codes within 0.1 percent of 16 units of the cell bench. At tt it was 64.092 uA, 16 units of 4.0057 uA to within 7 parts in a million.

Rebuilt transfer against the staircase. ``benches/staircase.sp`` steps all 256 codes through the same decoder and bridges, and the test holds the rebuilt INL and DNL against the staircase's at every code. A rebuilt code draws on L(16 m) once, the four binary levels once and L(0) four times, and the staircase on one level. With 0.004 LSB a level and independent errors that is sqrt(1 + 4 + 16 + 1) x 0.004 = 0.019 LSB, so the tolerance is 0.02 LSB. The largest differences were 0.0015 LSB of INL at code 47 and 0.0010 LSB of DNL at code 63. The staircase took 23,310 timepoints and 81 s of analysis in that run, against 32,241 and 209 s to 237 s at the setting before. The staircase is not in the sign-off matrix, because no row reads it, and its test is its only run.

Cells against the dac8_msb cell bench. Each cell current, the difference of two levels over the 1 kOhm between the outputs, is held within 0.02 LSB of its weight times the unit current that the dac8_msb cell bench gives at tt (4.0057 uA). Every cell was within 0.0015 LSB, the 2-unit cell the furthest. With the MSB cascode on the binary cells, the segment came out 0.058 LSB heavy, and the 8-unit cell's share of that is about 0.03 LSB, beyond the tolerance.

Supply against its branches (design review O2). At code 0 the supply current is the 255 units of the array and the 16 of the reference cell, the two bias branches of one unit each, and IREF. That is 273 x 4.0057 uA + 16 uA = 1.1096 mA by hand, against 1.1099 mA from the bench. The test holds the two within 0.1 percent, and the bench within 1e-5 of the operating point. It also checks that the operating point's supply less the three loads and IREF leaves the two bias units.

Dynamic bench
-------------

``benches/dynamic.sp`` shares the static bench's circuit and drives the decoder the same way, with the codes 0, 255, 0, 127, 128 and 127, one 100 ns slot each (``benches/dynamic_codes.txt``, written by ``python -m monotrim.measure codes dynamic --slot 1e-07``). The outputs carry only the 500 ohm loads, with no capacitance of ours. The LSB is the end-of-slot difference between codes 255 and 0 over 255, about 4.006 mV.

The post script ``python -m monotrim.measure dynamic`` measures every step from its update edge, the rising clock edge on which the decoder's outputs take the new code, to the end of its slot, where the end-of-slot level is sampled on the next update edge. It prints these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``settle_fs_ns``
     - time from the update edge to the last exit from the band of 0.5 LSB around the end-of-slot level, the larger of 0 to 255 and 255 to 0
   * - ``settle_mid_ns``
     - the same for 127 to 128 and 128 to 127, the major carry where the four binary cells turn off and t7 turns on
   * - ``idd_avg_ma``
     - current from VDD averaged over the whole run, 0 to 650 ns, the three loads included
   * - ``glitch_mid_pvs``
     - glitch impulse of the mid-code step, the larger magnitude of the two directions
   * - ``lsb_mv``, ``settle_fs_rise_ns`` and the like
     - the LSB and each step on its own, for the datasheet

We take the glitch impulse as the net area of the differential output's departure from its end-of-slot level, from the update edge to the end of the slot. Positive and negative parts cancel, so a symmetric spike adds nothing and a skew between the binary and the thermometer drivers shows as a net area. The settled step itself counts too. A clean 1 LSB exponential step of time constant tau has a net area of 4 mV x tau, 4 pVs at 1 ns. By the end of the slot the output has long settled, so the last part of the slot adds nothing.

A step gives no figure when the output starts inside its band, because then no step was seen, or when it leaves the band later than half its slot. The end-of-slot level stands for the final level only if the output has stayed in the band for the second half of the slot at least. Half a slot is 50 ns, twice the 25 ns limit, so this never hides a figure that the row could pass.

The bench runs at reltol = 1e-4 with a maximum step of 1 ns and no xtrtol. On the two-switch block we held three settings against a run with a 0.2 ns maximum step at every corner, asking for the settling times within 0.1 ns and the glitch within 1 pVs (runs of ``signoff sim`` on 2026-12-23 with the bench's control lines changed in a scratch copy). A run at tt and ss_hot with a 0.1 ns step and reltol 5e-5 sat within 0.033 ns and 0.11 pVs of the 0.2 ns run, so that run serves as the reference.

.. list-table::
   :header-rows: 1

   * - Setting
     - Largest settling difference (ns)
     - Largest glitch difference (pVs)
     - Timepoints at tt
     - Holds at every corner
   * - reltol 1e-4, 1 ns step (kept)
     - 0.055, sf
     - 0.48, tt
     - 1,249
     - yes
   * - the same with xtrtol 3
     - 0.954, ss_hot
     - 1.02, ss_hot
     - 1,065
     - no, at ss_hot and sf
   * - xtrtol 3 with reltol 2e-4
     - 2.679, ss_hot
     - 0.99, sf
     - 972
     - no, at four corners
   * - reltol 1e-4, 0.2 ns step (reference)
     -
     -
     - 3,694
     -

With xtrtol the settled tail of the full-scale step rings about its final level and leaves the 0.5 LSB band late. At ss_hot, 0 to 255, it swings to -1.00, +0.24 and -0.55 LSB between 3.15 ns and 3.80 ns, where the reference stays between -0.12 and -0.27 LSB from 3.1 ns on. xtrtol 3 would save only 15 percent of the timepoints, so the bench keeps its setting. With slots of 200 ns the end-of-slot levels moved by at most 0.0015 LSB and the settling times by at most 0.006 ns (runs at tt on the three-switch block on 2026-12-23). ``tests/test_dynamic_bench.py`` repeats that comparison against 0.05 LSB and 0.1 ns, and holds the glitch and the settling times at tt within 1 pVs and 0.1 ns of a run with a 0.2 ns step. Its case that holds the glitch of the two slot lengths within 5 percent of each other fails on the two-switch block and stays in as a listed miss. The 1 ns step leaves the glitch about 0.5 pVs off the 0.2 ns run, low with 100 ns slots and high with 200 ns (15.84 and 16.80 pVs), while with a 0.2 ns step the two slot lengths give 16.32 and 16.34 pVs.

Results of the dynamic bench
----------------------------

These come from ``signoff sim signoff/dac8.toml dynamic --corner C --schematic --samples 0 -j 1`` at each corner on 2026-12-23, uncommitted work on top of d55c53c, on the two-switch schematic. The supply row is judged at 3.3 V, so the table gives ``idd_avg_ma`` at 3.3 V for every corner. The other figures are at the corner's own supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_fs_ns
     - settle_mid_ns
     - idd_avg_ma at 3.3 V
     - glitch_mid_pvs
   * - tt
     - 3.77
     - 1.70
     - 1.1199
     - 15.8
   * - ss_hot
     - 2.94
     - 2.56
     - 1.1191
     - 25.1
   * - ff_cold
     - 3.49
     - 1.34
     - 1.1213
     - 10.3
   * - sf
     - 3.64
     - 1.70
     - 1.1197
     - 14.3
   * - fs
     - 3.79
     - 1.71
     - 1.1202
     - 18.0

Both settling rows hold with a wide margin against their 25 ns, and the supply row with 0.28 mA to spare. The worst full-scale settling is 3.79 ns at fs and the worst mid-code settling 2.56 ns at ss_hot. The three-switch block gave 4.39 ns and 3.25 ns. The glitch row is a stretch row with no limit. It is largest at ss_hot, 25.1 pVs on the rising step 127 to 128, against 52.0 pVs on the three-switch block.

The drivers set the glitch, not the cells. Every cell has the same dac8_driver, and in a make-before-break hand-over the falling gate goes down only through the weak pull-down, so its edge slows with the gate load. t7's switches are 16 times as wide as b0's. At ss_hot, 127 to 128, n7 leaves VDD at 2.43 ns after the update edge and pb0 to pb3 at 1.71 ns to 2.06 ns, so t7 steers its current 0.30 ns after the binary cells (1.91 ns against 1.61 ns, each the time at which an instant switch would give the same area). That skew on t7's 32-unit step makes 19.0 of the 25.2 pVs, and 6.6 pVs is the 1 LSB step itself arriving 1.6 ns after the edge, which the figure counts by its definition. We showed it with the block's drivers removed and the switch gates driven from the edges recorded in a fine run of the block. With each cell's own edges the stand-in gave 25.16 pVs, the block's figure. With t7's edges on every cell it gave 7.65 pVs, and with t7's turn-on edges mirrored for the turn-off as well, 7.54 pVs, the step term alone. Y rises by up to 0.35 V and X by up to 16 mV while both gates of a cell are high, but with identical edges every cell steers within 0.005 ns of the others, so their recovery adds at most 1.3 pVs at any corner. At tt the driver's own asymmetry dominates instead. t7 steers at 1.32 ns when it turns on and 1.41 ns when it turns off, so 128 to 127 is the worse direction there (-16.2 pVs against +8.2). We did not trace why the three-switch block, with its 14-device MSB drivers, gave twice the figure at ss_hot, and we have not tried a driver sized to its cell.

The average supply current sits 0.9 percent above the static figure of 1.1099 mA at tt, from the charge that the drivers put on the switch gates. ``tests/test_dynamic_bench.py`` holds the settled supply at code 0 within 0.5 percent of the hand sum of 1.108 mA at a unit of 4 uA, and the average between that settled current and 2 percent above it. The settling and glitch measurements are held against an exponential of known time constant and a triangle of known area in ``tests/test_settling.py``.

Output resistance bench
-----------------------

``benches/rout.sp`` gives each of the 20 cells the figure of "Monotrim and dac8", Output resistance figure, the way the dac8_msb cell bench gives it to its one cell. It has no decoder. DC sources drive the 19 switch lines of dac8, so that exactly one cell steers into OUTP and every other cell into OUTN. The outputs are held by voltage sources hung from VDD, as in the cell bench, so the bench reads each output's current directly.

An ngspice control loop takes the lines t0 to t14 and b0 to b3 in turn. It sets the line to VDD, sweeps the drop of OUTP below VDD through 0, 0.255 V and 0.51 V, writes the currents of the three outputs to ``rout_<cell>.raw`` in the run folder and sets the line back to 0. The reference cell always steers into REF, so a last sweep moves REF with every line at 0. The sweeps run at reltol = 1e-6 like the cell bench's, because the figure rests on a current change of about 1 nA in 64 uA.

.. list-table::
   :header-rows: 1

   * - Output
     - Drop below VDD
   * - OUTP
     - swept from 0 to 0.51 V for t0 to b3, held at 0.255 V while REF is swept
   * - REF
     - held at 0.255 V, swept from 0 to 0.51 V for the reference cell
   * - OUTN
     - held at 0.255 V

The held drop of 0.255 V is the middle of the swing, where the cell bench holds OUTN, so an MSB cell of the block sees what the cell of dac8_msb sees.

The post script ``python -m monotrim.measure rout --stem rout`` reads the 20 raw files. For each cell it takes the current I_top at VDD and I_bottom at VDD - 0.51 V on the output that it swept, and computes

.. code-block:: text

   R_unit = I_cell x 0.51 V / (I_top - I_bottom) / 4 uA,   I_cell = (I_top + I_bottom) / 2

It prints this as ``rout_t0_mohm`` to ``rout_t14_mohm``, ``rout_b0_mohm`` to ``rout_b3_mohm`` and ``rout_ref_mohm``, and the lowest of the 20 as ``rout_unit_mohm``, the figure of the array_rout row, with a line that names its cell. I_cell is the cell's measured current and never its weight times the unit. A cell whose cascode gate is tied to its source carries femtoamperes, and its weight over its slope would read 3e7 MOhm or more, far over the limit (design review D1). With its own current it reads low. For example, a dead cell that carries 0.5 pA and falls by 0.051 pA over the swing reads 1.25 MOhm. We tried it on the block at tt with the cascode gate of t3's cell tied to its source in a scratch copy of the netlist. t3 then carried 0.62 pA, fell by 0.041 pA over the swing and read 1.9 MOhm, the lowest cell of the run, where its weight over its slope would have read 2e8 MOhm.

The post script prints no figure and exits non-zero when a cell's raw file is missing or garbled, when a sweep does not run from 0 to 0.51 V, or when a cell's current is not a positive number at either end. It does the same when a cell's current does not fall as its output falls. A current that rises as the output falls is a negative output conductance, which a cascoded current source does not have, so it means a sweep run the wrong way, the wrong trace read, or a cell that no longer works as a current source. We refuse it rather than read it as a very high resistance, and we refuse a current that does not move at all for the same reason.

Results of the output resistance bench
--------------------------------------

These come from ``signoff sim signoff/dac8.toml rout --schematic --samples 0 -j 2`` on 2026-12-23, uncommitted work on top of d55c53c, on the two-switch schematic. The three-switch block gave the same figures within 0.04 percent. array_rout is met at every corner with a wide margin. The lowest cell is b0 at every corner, and the least of all is 4664.9 MOhm at ff_cold, 57 times the limit of 82 MOhm. The schematic has no mismatch, so the 15 MSB cells agree within 0.01 MOhm at each corner and the table gives them one row. The last row is the dac8_msb cell bench (``benches/cell.sp`` on the schematic of dac8_msb, run the same day in the deck that the tests build).

.. list-table::
   :header-rows: 1

   * - Cell
     - tt (MOhm)
     - ss_hot (MOhm)
     - ff_cold (MOhm)
     - sf (MOhm)
     - fs (MOhm)
   * - t0 to t14
     - 9202.8
     - 11247.8
     - 6266.2
     - 9372.5
     - 8999.9
   * - b3
     - 9202.5
     - 11239.5
     - 6266.6
     - 9372.1
     - 8999.7
   * - b2
     - 8905.6
     - 10861.5
     - 5791.1
     - 9080.7
     - 8696.1
   * - b1
     - 8311.0
     - 9883.3
     - 5562.0
     - 8474.4
     - 8115.6
   * - b0
     - 6835.0
     - 7979.3
     - 4664.9
     - 6961.1
     - 6680.7
   * - ref
     - 9203.2
     - 11255.8
     - 6266.2
     - 9373.0
     - 9000.2
   * - rout_unit_mohm
     - 6835.0 (b0)
     - 7979.3 (b0)
     - 4664.9 (b0)
     - 6961.1 (b0)
     - 6680.7 (b0)
   * - dac8_msb cell bench
     - 9203.2
     - 11255.8
     - 6266.2
     - 9373.0
     - 9000.2

The binary cells read lower the smaller they are, b0 about 26 percent under the MSB cells at tt. In the 0.3 V design their cascodes and switches were scaled in width to their current at the MSB length, so b0 had the narrowest devices of the array (0.85 um and 0.52 um). An operating point of b0 in the block, with OUTP at mid swing and b0 alone on, shows that its OUTP switch sets most of the loss and its cascode the rest. A cell's output resistance is the source's r0 times the gains of the cascode and the switch. At tt b0's switch has a gds over its current of 0.322 per volt against 0.249 in an MSB cell, 30 percent more, for a gm over current only 4 percent higher, so its gain (gm + gmb) / gds is 29.0 against 36.4. The cascode's is 49.3 against 54.4, and the source finger is the same in both cells. Measured over the rout sweep, the switch stage gives b0 0.802 of an MSB cell's gain, the cascode 0.908 and the source 1.020, which multiply to the bench's 0.743. With the MSB cell's switch drawn at a sixteenth in b0 the cell reads 0.926 of an MSB cell, with its cascode 0.801, and with both 0.999. The ratio is the same at every corner but ss_hot (0.709), so it is a narrow-width effect of the scaled devices and not leakage. Even b0 holds the row many times over.

The MSB cells of the block read within 0.005 percent of the cell bench at tt, ff_cold, sf and fs, and 0.071 percent under it at ss_hot. The two benches share the cell and bias subcircuits, the held voltages and the switch gate at VDD, and the gates on the shared bias draw no DC current. What differs is the 19 OUTP switches of the other cells, which are off and hang on OUTP in the block. Their leakage grows at 125 C, which is why ss_hot differs the most, and the reference cell, which has REF to itself, reads the same as the cell bench within 0.01 percent at every corner.

``tests/test_rout_bench.py`` runs the bench at tt and holds t7 against the cell bench within 1 percent. The leakage of the 19 off switches on OUTP, read from the sweep of the reference cell with every cell on OUTN, must stay under 0.02 percent of the cell's current change at tt, and the cell bench sits within 0.001 percent of an operating point printed to 12 digits, so 1 percent leaves the solver room and still fails a factor of 2. A swapped sense gives no figure at all. The test also holds each sweep's current against the cell's weight times the cell bench's unit of 4.0057 uA within 2 percent, and OUTN against the rest of the array, so that a line left on or never set shows. Every cell was within 0.07 percent. The bench's cost is in "Simulation cost", Output resistance bench.

Monte Carlo over 500 samples
----------------------------

``make mc`` runs the static bench over 500 mismatch samples at tt on the schematic and holds the spread of its INL against what Monotrim predicted when it sized the unit. It is the first comparison of the tool with the circuit it sized, and it is not part of ``make test``. The target runs

.. code-block:: text

   signoff sim signoff/dac8.toml static --corner tt --schematic --samples 500 -j $(MC_WORKERS) --out build/mc/signoff
   python -m monotrim.mc build/mc/signoff/spec/static --samples 500 --design design/dac8.json --out build/mc

MC_WORKERS defaults to the number of cores, and each run is one ngspice thread in a folder of its own. Sample N runs with seed N, so the first 40 samples are the 40 of the sign-off run. signoff empties its output folder before it starts, and its default folder is the sign-off's own ``build/signoff/dac8``, so the runs go to ``build/mc/signoff``. Without ``--corner tt`` it would also run every corner.

The figures of each sample are in ``post.log`` in its run folder ``build/mc/signoff/spec/static/tt_sample_N``, where signoff puts what the post script prints (``run.log`` holds ngspice's own output). ``monotrim/mc.py`` reads ``inl_raw_lsb``, ``inl_mid_lsb`` and ``idd_ma`` from each, writes them to ``build/mc/samples.csv`` and prints the summary, which it also writes to ``build/mc/summary.txt``. signoff sim exits 1 while the six calibrated rows print no figure, and make lets that pass. A missing run folder, a log without one of the three figures or a garbled figure line stops the summary with a message and exit 1, and no summary is left behind.

Sigma is the sample standard deviation (n - 1). The 95th percentile is numpy's default linear one, which interpolates between the sorted values at position 0.95 (n - 1). For 500 samples that lies 0.05 of the way from the 475th to the 476th smallest.

The run below is ``make mc MC_WORKERS=5`` on 2026-12-23 on the two-switch block, uncommitted work on top of d55c53c, with other simulations on the machine's other cores. It took 14 minutes of wall time ("Simulation cost", make mc).

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - 95th percentile
     - Largest
   * - inl_raw_lsb
     - 0.2403 LSB
     - 0.0722 LSB
     - 0.3662 LSB
     - 0.5157 LSB, sample 293
   * - inl_mid_lsb
     - -0.0058 LSB
     - 0.1405 LSB
     -
     -
   * - idd_ma
     - 1.1105 mA
     -
     -
     - 1.1474 mA, sample 190

498 of the 500 samples have their largest INL within 0.5 LSB. Samples 283 and 293 miss it, by 0.006 and 0.016 LSB. The supply stays 0.25 mA under its 1.4 mA limit in every sample. The first 40 samples are those of the sign-off run, and the largest of them is 0.387 LSB.

The three-switch block gave 0.1302 LSB for the sigma of inl_mid_lsb and 0.3723 LSB for the 95th percentile of inl_raw_lsb, with all 500 samples within 0.5 LSB. The seeds did not give the same draws on the new netlist. The first 40 samples now reach 0.387 LSB, where they reached 0.329 LSB at sample 9, so the two runs are two sets of 500 samples and not the same samples twice.

Against the prediction
~~~~~~~~~~~~~~~~~~~~~~

We compare like with like (design review D2). The relation of "Static linearity relations" gives the INL sigma at one code, so we hold the sigma of ``inl_mid_lsb`` against ``relations.random_inl_sigma`` at code 128 of 255 units. inl_raw is each sample's largest INL, which has a distribution of its own with about half the mid-code sigma, so we hold it against the largest INL of ``montecarlo.worst_inl``, 20,000 brute-force samples from seed 20261222. Both predictions use the unit sigma of ``design/dac8.json`` (1.675 percent) and its 4 + 4 segmentation, and the two statistics are never compared with each other. The ratio is measured over predicted. A ratio outside 0.8 to 1.25 is printed as a finding, and the summary still exits 0.

.. list-table::
   :header-rows: 1

   * - Figure
     - make mc
     - Predicted
     - Ratio
     - Prediction from
   * - sigma of inl_mid_lsb, code 128
     - 0.1405 LSB
     - 0.1337 LSB
     - 1.051
     - the relation, 0.01675 x sqrt(128 x 127 / 255)
   * - mean of inl_raw_lsb
     - 0.2403 LSB
     - 0.2355 LSB
     - 1.020
     - brute force
   * - 95th percentile of inl_raw_lsb
     - 0.3662 LSB
     - 0.3662 LSB
     - 1.000
     - brute force
   * - share within 0.5 LSB
     - 0.996
     - 0.9975
     - 0.998
     - brute force

All four ratios lie well inside 0.8 to 1.25, and the sigma and the mean also lie within about 1.6 times the sampling error of 500 samples. A sigma from 500 samples scatters by about 3 percent (1 / sqrt(2 x 499)), and the mean of inl_raw by 0.0032 LSB (0.0722 / sqrt(500)), against the differences of 5.1 percent and 0.0048 LSB. Brute force expects 1.25 of 500 samples over 0.5 LSB, and two or more come up with a probability of 0.36. So on the schematic the circuit's unit still behaves as the sizing assumed. The bias tile's error moves every cell together, a gain error that the endpoint line removes, so it enters neither statistic.

``tests/test_mc.py`` holds the summary against hand numbers on five samples written as run folders from the ``post.log`` of a real sample (``tests/cases/mc_post.txt``), with one sample just under 0.5 LSB and one just over, and the largest sample first and last. It also holds the relation at code 128 against 0.1337 LSB, and the brute-force share at the sizing's sigma against the 0.9975 that ``monotrim size`` wrote into the design file. A missing sample, a missing figure, a missing log and a garbled figure line must each fail.

Open points
-----------

- With the d_cosim default delay of 1 ns, 33 of 40 mismatch samples of the three-switch block stopped with "Timestep too small" just as a bridge began its edge. The bench sets the decoder's delay to 0.3 ns, with which every run went through. We did not find why.
- The mid-code glitch comes from the slower falling gate of the MSB drivers, which drive 16 times the switch width of b0 with the same driver. No driver has been sized to its cell.
- The static bench's time step was chosen on the schematic and on a stand-in built from the extracted dac8_msb. It has to be held again on the extracted block once the array layout exists.
- ``test_glitch_holds_with_slots_twice_as_long`` in ``tests/test_dynamic_bench.py`` is a listed miss (Dynamic bench).
- Not run yet: power-up with undefined inputs.
