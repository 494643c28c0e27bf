dac8
====

dac8 is the whole 8-bit DAC: 15 thermometer cells of 16 units, binary cells of 8, 4, 2 and 1 units, a reference cell of 16 units, the bias and a switch driver for every cell. The 255 units of 4 uA steer into OUTP and OUTN, each loaded with 500 ohm to VDD. ``templates/dac8.spice.j2`` builds ``netlist/dac8.spice`` from ``design/dac8.json`` alone, and ``make netlist`` writes it. The block is held on its schematic until the array layout exists, so its cell in ``signoff/dac8.toml`` has a schematic and an empty layout. Trim and the calibration engine come later, and the schematic has no trim ports yet.

Circuit
-------

The MSB cells and the reference cell are ``dac8_cell``, the cell of dac8_msb, and the bias is ``dac8_bias``, the bias of dac8_msb. Both subcircuits live in ``templates/dac8_parts.spice.j2``, which the dac8_msb template and the dac8 template include, so the signed-off cell and the block share one netlist of each. The reference cell always steers its current to REF. Its OUTP and OUTN gates sit at VSS and its third switch is on.

Each binary cell keeps the finger geometry of the tiles. Its cascode and switches are scaled to its current at the MSB length, so that X and Y sit where they sit in an MSB cell (design review C3). The half and quarter tiles keep the tile's four fingers and tie the unused ones off as a dummy.

.. list-table::
   :header-rows: 1

   * - Cell
     - Source
     - Cascode W / fingers
     - Switch W
   * - MSB and reference
     - 4 tiles, 16 fingers
     - 13.6 um / 4
     - 8.3 um, 2 fingers
   * - dac8_lsb8
     - 2 tiles, 8 fingers
     - 6.8 um / 2
     - 4.15 um
   * - dac8_lsb4
     - 1 tile, 4 fingers
     - 3.4 um / 1
     - 2.08 um
   * - dac8_lsb2
     - 2 fingers, 2 dummy
     - 1.7 um / 1
     - 1.04 um
   * - dac8_lsb1
     - 1 finger, 3 dummy
     - 0.85 um / 1
     - 0.52 um

Every cascode and switch is 0.5 um long and every source finger is 2.9 um by 2.7 um.

Switch drivers
--------------

The drivers are hv CMOS at transistor level, with L = 0.45 um throughout. An MSB driver (``dac8_driver_msb``, 14 devices) takes t and s and drives the three switch gates one-hot: OUTP_ON for t and not s, OUTN_ON for not t and not s, CAL_ON for s. Each output has a PMOS pull-up that turns on for its own state, and it falls only through long, weak pull-downs (0.3 um by 6 um) whose gates are the other two outputs. So an output cannot fall until another has risen, and it then falls slowly against the new output's pull-up. The complementary edges therefore cross high. A binary driver (``dac8_driver_lsb``, 6 devices) is the same idea with two outputs.

We chose this over a fixed delay offset. With 1 ns edges and the turning-off gate 0.3 ns late, both switches of a cell were off at ss_hot, where Y sits at 1.74 V and a switch needs about 2.75 V on its gate (design review C1). ``tests/test_drivers.py`` drives one MSB driver and cell of the netlist through all seven hand-overs between OUTP, OUTN and CAL with 1 ns input edges, and holds the level at which the rising and the falling gate cross, and the highest gate at every instant, at VDD - 0.25 V or above. The same deck with ideal gate sources and a 0.3 ns offset must fail it. The lowest crossings from that deck on 2026-12-23 were these.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Lowest crossing (V)
     - Margin over VDD - 0.25 V (V)
   * - tt
     - 3.3
     - 3.231
     - 0.181
   * - ss_hot
     - 3.0
     - 2.957
     - 0.207
   * - ff_cold
     - 3.6
     - 3.482
     - 0.132
   * - sf
     - 3.3
     - 3.240
     - 0.190
   * - fs
     - 3.3
     - 3.218
     - 0.168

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
   * - CAL, REF
     - output
     - current of the selected MSB cell and of the reference cell, tied to VDD in normal operation
   * - t0 to t14, b0 to b3
     - input
     - switch lines from the decoder, 1 steers the cell to OUTP
   * - s0 to s14
     - input
     - calibration select, 1 steers the MSB cell to CAL

Static bench
------------

Stepping all 256 codes on the extracted block would cost hours of CPU per CI run ("Monotrim and dac8", Run time), so ``benches/static.sp`` steps only the 21 codes that isolate every cell: 0, the binary weights 1, 2, 4 and 8, the major carries 16 m for m = 1 to 15, and 255. The codes come from a d_source file (``benches/static_codes.txt``, written by ``python -m monotrim.measure codes static --slot 1e-07``) into the d_cosim decoder, clocked by a d_osc at 10 MHz, and dac bridges with 1 ns edges put the 19 decoder lines on the switch lines. The circuit part of the bench, with the loads and the REF and CAL sources hung from VDD, is ``benches/dac8_bench.inc``, which the staircase shares.

Each code holds for a 100 ns slot and is sampled at its end. We chose the slot from a run of the same bench at tt with 500 ns slots (codes written with ``--slot 5e-07``) on 2026-12-23. Counted from the clock edge that loads a code, every level stayed within 0.1 LSB of its final value after 2.1 ns and within 0.004 LSB after 18.6 ns, so 100 ns leaves a wide margin. The bench sets a 50 ns maximum step, reltol = 1e-4 and the default vntol of 1 uV, which is a sixteenth of the 16 uV that 0.004 LSB is. It does not use xtrtol.

``monotrim/measure.py`` rebuilds the 256-code transfer of OUTP - OUTN by superposition: each code is the level at 0 plus the cells that its decoder lines turn on, and each cell is the difference of two isolating levels. It rebuilds the supply current the same way. It prints ``inl_raw_lsb``, the largest endpoint INL of the rebuilt transfer, and ``idd_ma``, the largest static supply current over all 256 codes, load currents included. The level measured at 255 is the endpoint and the check of the rebuild. When the rebuilt full scale differs from it by more than 10 levels' worth of error (0.04 LSB), the run prints no figure and fails. The difference itself is printed as ``rebuild_error_lsb``. This catches decoder errors that the 21 codes hide, such as binary lines dropped when the upper nibble is 15.

For example, code 37 is 32 + 4 + 1. Its lines are t0, t1, b2 and b0, so its rebuilt level is L(0) + (L(32) - L(0)) + (L(4) - L(0)) + (L(1) - L(0)).

Results on the schematic
------------------------

These come from ``signoff run signoff/dac8.toml`` in the working tree on 2026-12-23, on the schematic, 50 runs of the static bench (5 corners, 40 samples at tt and the 5 runs at vdd = 3.3 V that the supply row adds).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Greatest
     - Worst corner or sample
   * - supply_static
     - at most 1.4 mA at 3.3 V
     - 1.1099 mA
     - 1.1103 mA
     - ff_cold at 3.3 V
   * - inl_raw (stretch, a note)
     - at most 0.5 LSB
     - 0.157 LSB
     - 0.329 LSB
     - tt sample 9

inl_raw is met on the schematic by every one of the 40 samples. The rebuild check differed from the measured full scale by at most 0.0024 LSB over the 50 runs. The six calibrated rows stand in ``signoff/pending`` on the schematic, because the static bench prints no calibrated figure before calibration exists.

Checks against a second view
----------------------------

``tests/test_static_bench.py`` runs the static bench at tt and holds it against three other simulations. The figures below were read from the run folders of that test on 2026-12-23, except the levels against operating points, which come from signoff's tt deck of the static bench rerun on a core of its own beside the test's operating point deck.

Levels against operating points. The test solves an operating point at codes 1, 128 and 255 with the switch lines held by DC sources and reltol = 1e-6, and holds each bench level within 0.004 LSB of it. The bench levels were off by 0.0001, 0.00001 and 0.002 LSB. At reltol = 2e-4 the three levels were off by the same amounts, with 15 percent fewer timepoints and 23 percent less CPU (15.7 s against 20.4 s, each on a core of its own). We keep 1e-4, because the 50 sign-off runs and their rebuild check were made at that setting.

Rebuilt transfer against the staircase. ``benches/staircase.sp`` steps all 256 codes through the same decoder and bridges, and the test holds the rebuilt INL and DNL against the staircase's at every code. A rebuilt code draws on L(16 m) once, the four binary levels once and L(0) four times, and the staircase on one level. With 0.004 LSB a level and independent errors that is sqrt(1 + 4 + 16 + 1) x 0.004 = 0.019 LSB, so the tolerance is 0.02 LSB. The largest differences were 0.0015 LSB of INL at code 47 and 0.0010 LSB of DNL at code 79. The staircase is not in the sign-off matrix, because no row reads it, and its test is its only run.

Cells against the dac8_msb cell bench. Each cell current, the difference of two levels over the 1 kOhm between the outputs, is held within 0.02 LSB of its weight times the unit current that the dac8_msb cell bench gives at tt (4.0057 uA). Every cell was within 0.0015 LSB, the 2-unit cell the furthest. With the MSB cascode on the binary cells, the segment came out 0.058 LSB heavy, and the 8-unit cell's share of that is about 0.03 LSB, beyond the tolerance.

Supply against its branches (design review O2). At code 0 the supply current is the 255 units of the array and the 16 of the reference cell, the two bias branches of one unit each, and IREF. That is 273 x 4.0057 uA + 16 uA = 1.1096 mA by hand, against 1.1099 mA from the bench. The test holds the two within 0.1 percent, and the bench within 1e-5 of the operating point. It also checks that the operating point's supply less the loads, REF and IREF leaves the two bias units.

Open points
-----------

- The drivers are 234 of the block's 387 devices, over what the run-time budget of the plan allowed for them ("Simulation cost", Static bench).
- The staircase took 209 s and 237 s at tt in two runs of its test on 2026-12-23, over the 3 minutes that the plan allows for it.
- With the d_cosim default delay of 1 ns, 33 of 40 mismatch samples stopped with "Timestep too small" just as a bridge began its edge. The bench sets the decoder's delay to 0.3 ns, with which every run went through. We did not find why.
- Not run yet: the glitch of MSB against binary drivers at a major carry, and power-up with undefined inputs.
