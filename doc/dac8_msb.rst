dac8_msb
========

dac8_msb is the bias of dac8 with one of its 16-unit MSB cells. It is the cell that we sign off first, because it carries the unit current, the output resistance and the headroom of every cell of the array. Its sizes come from ``monotrim size`` and stand in ``design/dac8.json``, and its netlist and layout are built from that file.

Circuit
-------

IREF, 16 uA from the testbench, flows into a diode-connected tile XMB with its own cascode XMBC. The IREF pin is therefore VBN, the gate of every tile. This is the wide-swing arrangement: XMB's gate is tied to the cascode's drain, so XMB sits at the same drain voltage as the tiles of the cell, and their currents match.

VBC comes from a second branch. XMR, one unit finger on VBN, sinks 4 uA from the PMOS diode XMP1. XMP2 mirrors it into XMD, a long NMOS diode (1 um by 8 um) whose gate voltage is VBC. The two PMOS devices also give VBP, which the trim push will use later.

The MSB cell is four tiles XM1A to XM1D in parallel (16 units, 64 uA), the cascode XM2 and two switches XSP and XSN from node Y to OUTP and OUTN. The switch gates are pins of this cell. In dac8 a six-device hv CMOS driver drives them, and calibration measures a cell through OUTP, so the cell has no third switch. An earlier cell had a third switch XSC to a CAL pin.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - W / L / fingers
   * - XMB, XM1A to XM1D
     - tiles, one unit a finger
     - 11.6 um / 2.7 um / 4
   * - XMBC
     - bias cascode, one finger of XM2
     - 3.4 um / 0.5 um / 1
   * - XM2
     - cell cascode
     - 13.6 um / 0.5 um / 4
   * - XSP, XSN
     - switches
     - 8.3 um / 0.5 um / 2
   * - XMR
     - unit finger mirror for VBP
     - 2.9 um / 2.7 um / 1
   * - XMP1, XMP2
     - PMOS mirror
     - 4 um / 4 um / 1
   * - XMD
     - VBC diode
     - 1 um / 8 um / 1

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
     - cell current, 64 uA on the selected one
   * - OUTP_ON, OUTN_ON
     - input
     - switch gates, 0 V or VDD

Sizing
------

The unit is sized for the stretch row inl_raw. That row asks all 40 samples to pass, so ``monotrim size`` targets a 90 percent chance of that, which is 99.74 percent a sample. Its brute-force Monte Carlo of the 4 plus 4 segmentation gives a unit sigma of 1.68 percent for that yield, where the relation of van den Bosch et al. would ask for 1.04 percent. With the single-device coefficients that ``make fit`` measured (6.96 mV um and 0.489 percent um, with a width and a length term, "Matching of sg13_hv_nmos") and an overdrive of 0.3 V (2 Id / gm), this needs 7.8 um2 of gate, and the tool finds 2.9 um by 2.7 um from the simulated current density of 1 um wide fingers. The unit sigma is then 1.675 percent. The kit's own figures of 7 mV um and 0.5 percent um, which the first sizing used, gave the same size. The cascode and the switches are sized from the same curves for overdrives of 0.2 V and 0.25 V at L = 0.5 um, and target no yield.

The sizing checks the headroom at every corner with OUTP at VDD - 0.51 V. The margins are the drain-source voltage above the model's saturation voltage.

The table is the ``operating_points`` section that ``make size`` writes into ``design/dac8.json``, and ``tests/test_rebuild.py`` holds the committed file against a fresh ``monotrim size``. The headroom bench of the crossings gives the same figures within 0.5 mV at all five corners ("Crossings of dac8_msb", Headroom).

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

Layout
------

``layout/dac8_msb.py`` draws the cell with the kit's nmosHV and pmosHV PCells. XMB and the four cell tiles sit side by side at the tile pitch of the array, 14.5 um by 4.5 um. The switch row with XM2, the switches and the NMOS bias devices sits above them, and the PMOS mirror sits to the right of the switches in its own NWell with an ntap to VDD. One closed ptap ring on VSS surrounds every device, the PMOS well included. The outputs and the switch gates leave on Metal3 to labels at the top, away from the bias lines. The cell is 1346 um2 with 78.8 fF of extracted wiring capacitance (82.5 fF with the third switch). Without it the PMOS mirror moves left, and the width of the tile row still sets the outline.

``make layout`` runs KLayout with TMPDIR set to ``build/layout/tmp``. The kit's PCell library writes its preprocessed modules to fixed names such as ``rfpmos_code_pre.py`` in the temporary folder and deletes them once loaded, so two KLayout runs that start together can delete each other's file. That happened in CI on 2026-12-23, when signoff built the two cascode_gate_tied faults at once, and the fault build failed with a missing ``/tmp/rfpmos_code_pre.py``. In a trial the same day, four copies of the layout build started together three times over lost 2 of 12 runs with the shared folder and none with a folder each. We did not change the temporary folder of the KLayout runs that signoff starts itself.

Results
-------

These come from ``signoff run signoff/dac8.toml`` inside ``.ci/run`` in a clean clone of commit "dac8 on two switches a cell" on 2026-12-23, on Magic's extracted netlist of the two-switch cell. DRC, LVS, extraction and the cascode_gate_tied fault pass. The fault, whose patch ties XM2's gate to X in the template and the layout alike, brings msb_rout down to 9.9 MOhm at ff_cold and 27.8 MOhm at most over the five corners. The three-switch cell gave the same figures within 0.002 uA and 1 MOhm at the corners, and its 40 samples ran from 3.9285 uA to 4.0850 uA.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Greatest
     - Worst corner or sample
   * - msb_unit_current
     - 3.8 uA to 4.2 uA
     - 4.0043 uA
     - 4.0082 uA
     - ff_cold, 0.19 uA inside
   * - msb_rout
     - at least 82 MOhm
     - 6267 MOhm
     - 11256 MOhm
     - ff_cold
   * - msb_unit_current_mc
     - 3.8 uA to 4.2 uA
     - 3.9303 uA
     - 4.0814 uA
     - tt sample 12, 0.12 uA inside

With the cell on OUTN, OUTN carries the whole cell current and OUTP only the leakage of its switch. This is how calibration leaves every cell but the one it measures, so that leakage adds to the measured cell 19 times over. ``tests/test_cell_bench.py`` runs that case on the extracted netlist at every corner and holds the leakage under 1 nA.

The switching bench (``benches/switching.sp``) steers the cell between OUTP and OUTN into 500 ohm loads with 0.2 ns gate edges and 0.3 ns of overlap. Each settling time runs from the first gate edge of its transition, so the one after OUTP turns off includes the 0.3 ns overlap. On the extracted netlist, ``signoff sim signoff/dac8_crossings.toml switching`` gave a 32.0 mV output step that settles to 0.5 LSB (1 mV) within 0.575 ns to 0.625 ns when OUTP turns on and 0.515 ns to 0.575 ns when it turns off, over the five corners ("Crossings of dac8_msb", Switching bench). That is the cell alone, without the wiring and the switches of the other cells on the output, so it is a floor for the dynamic rows and not a figure for them. No row uses this bench yet, so ``signoff run`` does not run it.

What the output resistance row measures
---------------------------------------

msb_rout divides V_A, the cell current over its slope across the 0.51 V swing, by the nominal unit current of 4 uA. A cell that carries less than its share therefore reads low through its missing current. The cascode_gate_tied fault fails the row that way, because its cell carries only leakage, and not through a larger output conductance. The row does not prove that the cascode works. With XM2's drain tied to its source the cell still reads 386 MOhm to 554 MOhm a unit, far above 82 MOhm, because the saturated switch XSP cascodes the tiles. The plan quotes 386 MOhm to 555 MOhm from an earlier run ("Monotrim and dac8", Output resistance figure). What does move is the current. The tile drains then sit at Y, about 2 V, and no longer match XMB, so the unit current rises by 3 to 6 percent and goes over the 4.2 uA limit of msb_unit_current at ff_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Unit current (uA)
     - Output resistance (MOhm)
   * - tt
     - 4.1825
     - 477
   * - ss_hot
     - 4.1164
     - 554
   * - ff_cold
     - 4.2489
     - 386
   * - sf
     - 4.1780
     - 486
   * - fs
     - 4.1874
     - 467

These come from the schematic with node Y renamed to X, so XM2's drain joins its source and the switches hang from X. We made that netlist and ran it on 2026-12-22, with the cell bench at its tighter reltol (commit "Second simulations behind rout and the headroom margins"), with

.. code-block:: sh

   sed 's/ Y / X /' netlist/dac8_msb.spice > build/dac8_msb_cascode_shorted.spice
   signoff sim signoff/dac8_crossings.toml cell --schematic --corner tt,ss_hot,ff_cold,sf,fs --samples 0 \
       -D msb_schematic=build/dac8_msb_cascode_shorted.spice -j 3 --out build/runs/cascode_shorted

Mismatch and the bias tile
--------------------------

Most of the spread of msb_unit_current_mc comes from XMB, the 4-unit diode tile that sets VBN. Its error moves the current of every cell by the same factor, so in dac8 it is a gain error common to the whole array and not INL. We measured its share at tt on the schematic, once with every device varying and once with ``mm_ok=0`` on XMB, the kit's instance switch that holds one device at nominal while the others vary. Samples keep their seeds from run to run, so the first 150 samples of the 300-sample run have the seeds of the held run.

.. list-table::
   :header-rows: 1

   * - Netlist
     - XMB
     - Samples
     - Least (uA)
     - Greatest (uA)
     - Sigma over mean
   * - schematic
     - varying
     - 300
     - 3.9118
     - 4.1399
     - 0.96 percent
   * - schematic
     - varying
     - first 150 of the 300
     - 3.9274
     - 4.1093
     - 0.89 percent
   * - schematic
     - held at nominal
     - 150
     - 3.9587
     - 4.0597
     - 0.44 percent
   * - extracted
     - varying
     - 300
     - 3.9192
     - 4.1387
     - 0.99 percent

In quadrature XMB alone gives 0.78 percent against the 150 samples and 0.85 percent against the 300, which is about three quarters of the variance and close to the 0.85 percent that the plan expects of a 4-unit tile ("Monotrim and dac8", Bias). What is left, 0.44 percent, is the spread of the cell itself. Every sample of the four runs stays inside 3.8 uA to 4.2 uA. The held netlist and the runs come from these commands on 2026-12-22, at commit "Crossings configuration and a full-scale headroom bench of dac8_msb", before the cell bench tightened its reltol, which moves the output resistance and not the unit current.

.. code-block:: sh

   sed 's/^XMB .*/& mm_ok=0/' netlist/dac8_msb.spice > build/dac8_msb_xmb_nominal.spice
   signoff sim signoff/dac8_crossings.toml cell --schematic --corner tt --samples 300 -j 3 --out build/runs/mc300_schematic
   signoff sim signoff/dac8_crossings.toml cell --schematic --corner tt --samples 150 \
       -D msb_schematic=build/dac8_msb_xmb_nominal.spice -j 3 --out build/runs/mc150_xmb_nominal
   signoff sim signoff/dac8.toml cell --corner tt --samples 300 -j 3 --out build/runs/mc300_extracted

The sigma over mean is taken over the samples of the msb_unit_current_mc row in each run's ``spec/values.csv``.
