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

``monotrim/measure.py`` rebuilds the 256-code transfer of OUTP - OUTN by superposition: each code is the level at 0 plus the cells that its decoder lines turn on, and each cell is the difference of two isolating levels. It rebuilds the supply current the same way. It prints ``inl_raw_lsb``, the largest endpoint INL of the rebuilt transfer, ``inl_mid_lsb``, the signed endpoint INL at code 128, and ``idd_ma``, the largest static supply current over all 256 codes, load currents included. The level measured at 255 is the endpoint and the check of the rebuild. When the rebuilt full scale differs from it by more than 10 levels' worth of error (0.04 LSB), the run prints no figure and fails. The difference itself is printed as ``rebuild_error_lsb``. This catches decoder errors that the 21 codes hide, such as binary lines dropped when the upper nibble is 15.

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
     - current from VDD averaged over the whole run, 0 to 650 ns, loads, REF and CAL included
   * - ``glitch_mid_pvs``
     - glitch impulse of the mid-code step, the larger magnitude of the two directions
   * - ``lsb_mv``, ``settle_fs_rise_ns`` and the like
     - the LSB and each step on its own, for the datasheet

We take the glitch impulse as the net area of the differential output's departure from its end-of-slot level, from the update edge to the end of the slot. Positive and negative parts cancel, so a symmetric spike adds nothing and a skew between the binary and the thermometer drivers shows as a net area. The settled step itself counts too. A clean 1 LSB exponential step of time constant tau has a net area of 4 mV x tau, 4 pVs at 1 ns. By the end of the slot the output has long settled, so the last part of the slot adds nothing.

A step gives no figure when the output starts inside its band, because then no step was seen, or when it leaves the band later than half its slot. The end-of-slot level stands for the final level only if the output has stayed in the band for the second half of the slot at least. Half a slot is 50 ns, twice the 25 ns limit, so this never hides a figure that the row could pass.

The bench runs at reltol = 1e-4 with a maximum step of 1 ns. In a run at tt with a maximum step of 0.2 ns the settling times moved by at most 0.06 ns and the glitch by 0.2 pVs, for 2.9 times the timepoints (3744 against 1301). At the default reltol of 1e-3 the full-scale settling moved by 0.35 ns. With slots of 200 ns the end-of-slot levels moved by at most 0.0015 LSB and the settling times by at most 0.006 ns (runs at tt on 2026-12-23). ``tests/test_dynamic_bench.py`` repeats that comparison against 0.05 LSB.

Results of the dynamic bench
----------------------------

These come from ``signoff sim signoff/dac8.toml dynamic --schematic -j 2`` on 2026-12-23, uncommitted work on top of 854ecb1, on the schematic. The supply row is judged at 3.3 V, so the table gives ``idd_avg_ma`` at 3.3 V for every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_fs_ns
     - settle_mid_ns
     - idd_avg_ma at 3.3 V
     - glitch_mid_pvs
   * - tt
     - 4.33
     - 1.89
     - 1.1224
     - 18.2
   * - ss_hot
     - 3.70
     - 3.25
     - 1.1216
     - 52.0
   * - ff_cold
     - 3.79
     - 1.43
     - 1.1238
     - 12.7
   * - sf
     - 4.33
     - 1.91
     - 1.1221
     - 19.5
   * - fs
     - 4.39
     - 1.86
     - 1.1226
     - 18.5

Both settling rows hold with a wide margin against their 25 ns, and the supply row with 0.28 mA to spare. The worst full-scale settling is 4.39 ns at fs and the worst mid-code settling 3.25 ns at ss_hot. The glitch row is a stretch row with no limit. It is largest at ss_hot, where the rising step 127 to 128 gives 52.0 pVs and the falling one 19.7 pVs. The sign says that OUTP briefly carries less current than it should as the four binary cells hand over to t7. The binary cells have drivers of their own (dac8_driver_lsb, without the CAL leg) and switches scaled to their currents, so the two sets of edges can differ, but we have not yet looked at them side by side.

The average supply current sits 1.1 percent above the static figure of 1.1099 mA at tt, from the charge that the drivers put on the switch gates. ``tests/test_dynamic_bench.py`` holds the settled supply at code 0 within 0.5 percent of the hand sum of 1.108 mA at a unit of 4 uA, and the average between that settled current and 2 percent above it. The settling and glitch measurements are held against an exponential of known time constant and a triangle of known area in ``tests/test_settling.py``.

Output resistance bench
-----------------------

``benches/rout.sp`` gives each of the 20 cells the figure of "Monotrim and dac8", Output resistance figure, the way the dac8_msb cell bench gives it to its one cell. It has no decoder. DC sources drive the 19 switch lines and the 15 calibration selects of dac8, so that exactly one cell steers into OUTP and every other cell into OUTN, with every select at 0. The outputs are held by voltage sources hung from VDD, as in the cell bench, so the bench reads each output's current directly.

An ngspice control loop takes the lines t0 to t14 and b0 to b3 in turn. It sets the line to VDD, sweeps the drop of OUTP below VDD through 0, 0.255 V and 0.51 V, writes the currents of the four outputs to ``rout_<cell>.raw`` in the run folder and sets the line back to 0. The reference cell always steers into REF, so a last sweep moves REF with every line at 0. The sweeps run at reltol = 1e-6 like the cell bench's, because the figure rests on a current change of about 1 nA in 64 uA.

.. list-table::
   :header-rows: 1

   * - Output
     - Drop below VDD
   * - OUTP
     - swept from 0 to 0.51 V for t0 to b3, held at 0.255 V while REF is swept
   * - REF
     - held at 0.255 V, swept from 0 to 0.51 V for the reference cell
   * - OUTN, CAL
     - held at 0.255 V

The held drop of 0.255 V is the middle of the swing, where the cell bench holds OUTN and CAL, so an MSB cell of the block sees what the cell of dac8_msb sees.

The post script ``python -m monotrim.measure rout --stem rout`` reads the 20 raw files. For each cell it takes the current I_top at VDD and I_bottom at VDD - 0.51 V on the output that it swept, and computes

.. code-block:: text

   R_unit = I_cell x 0.51 V / (I_top - I_bottom) / 4 uA,   I_cell = (I_top + I_bottom) / 2

It prints this as ``rout_t0_mohm`` to ``rout_t14_mohm``, ``rout_b0_mohm`` to ``rout_b3_mohm`` and ``rout_ref_mohm``, and the lowest of the 20 as ``rout_unit_mohm``, the figure of the array_rout row, with a line that names its cell. I_cell is the cell's measured current and never its weight times the unit. A cell whose cascode gate is tied to its source carries femtoamperes, and its weight over its slope would read 3e7 MOhm or more, far over the limit (design review D1). With its own current it reads low. For example, a dead cell that carries 0.5 pA and falls by 0.051 pA over the swing reads 1.25 MOhm. We tried it on the block at tt with the cascode gate of t3's cell tied to its source in a scratch copy of the netlist. t3 then carried 0.62 pA, fell by 0.041 pA over the swing and read 1.9 MOhm, the lowest cell of the run, where its weight over its slope would have read 2e8 MOhm.

The post script prints no figure and exits non-zero when a cell's raw file is missing or garbled, when a sweep does not run from 0 to 0.51 V, or when a cell's current is not a positive number at either end. It does the same when a cell's current does not fall as its output falls. A current that rises as the output falls is a negative output conductance, which a cascoded current source does not have, so it means a sweep run the wrong way, the wrong trace read, or a cell that no longer works as a current source. We refuse it rather than read it as a very high resistance, and we refuse a current that does not move at all for the same reason.

Results of the output resistance bench
--------------------------------------

These come from ``signoff sim signoff/dac8.toml rout -j 2`` on 2026-12-23, uncommitted work on top of 854ecb1, on the schematic. array_rout is met at every corner with a wide margin. The lowest cell is b0 at every corner, and the least of all is 4664.9 MOhm at ff_cold, 57 times the limit of 82 MOhm. The schematic has no mismatch, so the 15 MSB cells agree within 0.01 MOhm at each corner and the table gives them one row. The last row is the dac8_msb cell bench (``benches/cell.sp`` on the schematic of dac8_msb, run the same day in the deck that the tests build).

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
     - 11247.4
     - 6266.2
     - 9372.5
     - 8999.9
   * - b3
     - 9202.5
     - 11238.7
     - 6266.6
     - 9372.1
     - 8999.6
   * - b2
     - 8905.5
     - 10860.1
     - 5791.1
     - 9080.6
     - 8696.0
   * - b1
     - 8310.9
     - 9880.9
     - 5562.0
     - 8474.3
     - 8115.6
   * - b0
     - 6834.9
     - 7976.2
     - 4664.9
     - 6960.9
     - 6680.5
   * - ref
     - 9203.2
     - 11255.8
     - 6266.2
     - 9373.0
     - 9000.2
   * - rout_unit_mohm
     - 6834.9 (b0)
     - 7976.2 (b0)
     - 4664.9 (b0)
     - 6960.9 (b0)
     - 6680.5 (b0)
   * - dac8_msb cell bench
     - 9203.2
     - 11255.8
     - 6266.2
     - 9373.0
     - 9000.2

The binary cells read lower the smaller they are, b0 about 26 percent under the MSB cells at tt. Their cascodes and switches are scaled in width to their current at the MSB length, so b0 has the narrowest devices of the array (0.85 um and 0.52 um). We have not looked further into it, because even b0 holds the row many times over.

The MSB cells of the block read within 0.005 percent of the cell bench at tt, ff_cold, sf and fs, and 0.075 percent under it at ss_hot. The two benches share the cell and bias subcircuits, the held voltages and the switch gate at VDD, and the gates on the shared bias draw no DC current. What differs is the 19 OUTP switches of the other cells, which are off and hang on OUTP in the block. Their leakage grows at 125 C, which is why ss_hot differs the most, and the reference cell, which has REF to itself, reads the same as the cell bench within 0.01 percent at every corner.

``tests/test_rout_bench.py`` runs the bench at tt and holds t7 against the cell bench within 1 percent. The leakage of the off switches is under 0.02 percent of the cell's current change at tt, and the cell bench sits within 0.001 percent of an operating point printed to 12 digits, so 1 percent leaves the solver room and still fails a factor of 2. A swapped sense gives no figure at all. The test also holds each sweep's current against the cell's weight times the cell bench's unit of 4.0057 uA within 2 percent, and OUTN against the rest of the array, so that a line left on or never set shows. Every cell was within 0.07 percent. The bench's cost is in "Simulation cost", Output resistance bench.

Monte Carlo over 500 samples
----------------------------

``make mc`` runs the static bench over 500 mismatch samples at tt on the schematic and holds the spread of its INL against what Monotrim predicted when it sized the unit. It is the first comparison of the tool with the circuit it sized, and it is not part of ``make test``. The target runs

.. code-block:: text

   signoff sim signoff/dac8.toml static --corner tt --schematic --samples 500 -j $(MC_WORKERS) --out build/mc/signoff
   python -m monotrim.mc build/mc/signoff/spec/static --samples 500 --design design/dac8.json --out build/mc

MC_WORKERS defaults to the number of cores, and each run is one ngspice thread in a folder of its own. Sample N runs with seed N, so the first 40 samples are the 40 of the sign-off run. signoff empties its output folder before it starts, and its default folder is the sign-off's own ``build/signoff/dac8``, so the runs go to ``build/mc/signoff``. Without ``--corner tt`` it would also run every corner.

The figures of each sample are in ``post.log`` in its run folder ``build/mc/signoff/spec/static/tt_sample_N``, where signoff puts what the post script prints (``run.log`` holds ngspice's own output). ``monotrim/mc.py`` reads ``inl_raw_lsb``, ``inl_mid_lsb`` and ``idd_ma`` from each, writes them to ``build/mc/samples.csv`` and prints the summary, which it also writes to ``build/mc/summary.txt``. signoff sim exits 1 while the six calibrated rows print no figure, and make lets that pass. A missing run folder, a log without one of the three figures or a garbled figure line stops the summary with a message and exit 1, and no summary is left behind.

Sigma is the sample standard deviation (n - 1). The 95th percentile is numpy's default linear one, which interpolates between the sorted values at position 0.95 (n - 1). For 500 samples that lies 0.05 of the way from the 475th to the 476th smallest.

The run below is ``make mc MC_WORKERS=6`` on 2026-12-23, uncommitted work on top of 854ecb1, with CI and other simulations on the machine's other cores. It took 24 minutes of wall time ("Simulation cost", make mc).

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - 95th percentile
     - Largest
   * - inl_raw_lsb
     - 0.2331 LSB
     - 0.0715 LSB
     - 0.3723 LSB
     - 0.4738 LSB, sample 409
   * - inl_mid_lsb
     - -0.0053 LSB
     - 0.1302 LSB
     -
     -
   * - idd_ma
     - 1.1101 mA
     -
     -
     - 1.1480 mA, sample 190

All 500 samples have their largest INL within 0.5 LSB, and the supply stays 0.25 mA under its 1.4 mA limit in every sample. The first 40 samples repeat the sign-off run above, from 0.157 LSB to 0.329 LSB with the largest at sample 9.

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
     - 0.1302 LSB
     - 0.1337 LSB
     - 0.974
     - the relation, 0.01675 x sqrt(128 x 127 / 255)
   * - mean of inl_raw_lsb
     - 0.2331 LSB
     - 0.2355 LSB
     - 0.990
     - brute force
   * - 95th percentile of inl_raw_lsb
     - 0.3723 LSB
     - 0.3662 LSB
     - 1.017
     - brute force
   * - share within 0.5 LSB
     - 1.000
     - 0.9975
     - 1.003
     - brute force

All four ratios lie well inside 0.8 to 1.25, and the sigma and the mean also lie within the sampling error of 500 samples. A sigma from 500 samples scatters by about 3 percent (1 / sqrt(2 x 499)), and the mean of inl_raw by 0.0032 LSB (0.0715 / sqrt(500)), against the differences of 2.6 percent and 0.0024 LSB. The share says little at this yield. Brute force expects 1.25 of 500 samples over 0.5 LSB, and 500 of 500 within has a probability of 0.9975^500 = 0.29. So on the schematic the circuit's unit behaves as the sizing assumed. The bias tile's error moves every cell together, a gain error that the endpoint line removes, so it enters neither statistic.

``tests/test_mc.py`` holds the summary against hand numbers on five samples written as run folders from the ``post.log`` of a real sample (``tests/cases/mc_post.txt``), with one sample just under 0.5 LSB and one just over, and the largest sample first and last. It also holds the relation at code 128 against 0.1337 LSB, and the brute-force share at the sizing's sigma against the 0.9975 that ``monotrim size`` wrote into the design file. A missing sample, a missing figure, a missing log and a garbled figure line must each fail.

Open points
-----------

- The drivers are 234 of the block's 387 devices, over what the run-time budget of the plan allowed for them ("Simulation cost", Static bench).
- The staircase took 209 s and 237 s at tt in two runs of its test on 2026-12-23, over the 3 minutes that the plan allows for it.
- With the d_cosim default delay of 1 ns, 33 of 40 mismatch samples stopped with "Timestep too small" just as a bridge began its edge. The bench sets the decoder's delay to 0.3 ns, with which every run went through. We did not find why.
- The mid-code glitch is measured, 52.0 pVs at ss_hot against 18.2 pVs at tt, but we have not looked at the binary and the thermometer edges side by side to find where it comes from.
- Not run yet: power-up with undefined inputs.
