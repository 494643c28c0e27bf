dac8_msb
========

dac8_msb is the bias of dac8 with one of its 16-unit MSB cells. It is the cell that we sign off first, because it carries the unit current, the output resistance and the headroom of every cell of the array. Its sizes come from ``monotrim size`` and stand in ``design/dac8.json``, and its netlist and layout are built from that file.

Circuit
-------

IREF, 16 uA from the testbench, flows into a diode-connected tile XMB with its own cascode XMBC. The IREF pin is therefore VBN, the gate of every tile. This is the wide-swing arrangement: XMB's gate is tied to the cascode's drain, so XMB sits at the same drain voltage as the tiles of the cell, and their currents match.

VBC comes from a second branch. XMR, one unit finger on VBN, sinks 4 uA from the PMOS diode XMP1. XMP2 mirrors it into XMD, a long NMOS diode (1 um by 8 um) whose gate voltage is VBC. The two PMOS devices also give VBP, which the trim push will use later.

The MSB cell is four tiles XM1A to XM1D in parallel (16 units, 64 uA), the cascode XM2 and three switches XSP, XSN and XSC from node Y to OUTP, OUTN and CAL. The switch gates are pins of this cell. In dac8 the hv CMOS drivers will drive them one-hot.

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
   * - XSP, XSN, XSC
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
   * - OUTP, OUTN, CAL
     - output
     - cell current, 64 uA on the selected one
   * - OUTP_ON, OUTN_ON, CAL_ON
     - input
     - switch gates, 0 V or VDD

Sizing
------

The unit is sized for the stretch row inl_raw. That row asks all 40 samples to pass, so ``monotrim size`` targets a 90 percent chance of that, which is 99.74 percent a sample. Its brute-force Monte Carlo of the 4 plus 4 segmentation gives a unit sigma of 1.68 percent for that yield, where the relation of van den Bosch et al. would ask for 1.04 percent. With the kit's single-device figures of 7 mV um and 0.5 percent um and an overdrive of 0.3 V (2 Id / gm), this needs 7.8 um2 of gate, and the tool finds 2.9 um by 2.7 um from the simulated current density of 1 um wide fingers. The cascode and the switches are sized from the same curves for overdrives of 0.2 V and 0.25 V at L = 0.5 um, and target no yield.

The sizing checks the headroom at every corner with OUTP at VDD - 0.51 V. The margins are the drain-source voltage above the model's saturation voltage.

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

``layout/dac8_msb.py`` draws the cell with the kit's nmosHV and pmosHV PCells. XMB and the four cell tiles sit side by side at the tile pitch of the array, 14.5 um by 4.5 um. The switch row with XM2, the switches and the NMOS bias devices sits above them, and the PMOS mirror sits to the right of the switches in its own NWell with an ntap to VDD. One closed ptap ring on VSS surrounds every device, the PMOS well included. The outputs and the switch gates leave on Metal3 to labels at the top, away from the bias lines. The cell is 1346 um2 with 82.5 fF of extracted wiring capacitance.

Results
-------

These come from ``signoff run signoff/dac8.toml`` in a clean clone of commit "dac8_msb layout: guard ring around the PMOS well as well" on 2026-12-22, on Magic's extracted netlist. DRC, LVS, extraction and the cascode_gate_tied fault pass.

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
     - 6353 MOhm
     - 11577 MOhm
     - ff_cold
   * - msb_unit_current_mc
     - 3.8 uA to 4.2 uA
     - 3.9285 uA
     - 4.0850 uA
     - tt sample 19, 0.11 uA inside

With CAL selected, CAL carries 64.07 uA to 64.13 uA over the five corners and each output carries at most 0.19 pA, at ss_hot. ``tests/test_cell_bench.py`` runs that case on the extracted netlist at every corner.

The switching bench (``benches/switching.sp``) steers the cell between OUTP and OUTN into 500 ohm loads with 0.2 ns gate edges and 0.3 ns of overlap. On the extracted netlist, ``signoff sim signoff/dac8.toml switching`` gave a 32.0 mV output step that settles to 0.5 LSB (1 mV) within 0.58 ns to 0.63 ns when OUTP turns on and 0.42 ns to 0.48 ns when it turns off, over the five corners. That is the cell alone, without the wiring and the switches of the other cells on the output, so it is a floor for the dynamic rows and not a figure for them. No row uses this bench yet, so ``signoff run`` does not run it.
