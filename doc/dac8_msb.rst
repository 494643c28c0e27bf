dac8_msb
========

dac8_msb is the bias of dac8 with one of its 16-unit MSB cells. It is the cell that we sign off first, because it carries the unit current, the output resistance and the headroom of every cell of the array. Its sizes come from ``monotrim size`` and stand in ``design/dac8.json``, and its netlist and layout are built from that file.

Circuit
-------

IREF, 16 uA from the testbench, flows into a diode-connected tile XMB with its own cascode XMBC. The IREF pin is therefore VBN, the gate of every tile. This is the wide-swing arrangement: XMB's gate is tied to the cascode's drain, so XMB sits at the same drain voltage as the tiles of the cell, and their currents match.

VBC comes from a second branch. XMR, one unit finger on VBN, sinks 4 uA from the PMOS diode XMP1. XMP2 mirrors it into XMD, a long and narrow NMOS diode (0.5 um by 10 um) whose gate voltage is VBC. The sizing chooses XMD's width so that VBC places node X where the margins of M1 and M2 are shared at the worst corner. The two PMOS devices also give VBP, which the trim push will use later.

The MSB cell is four tiles XM1A to XM1D in parallel (16 units, 64 uA), the cascode XM2 and two switches XSP and XSN from node Y to OUTP and OUTN. The switch gates are pins of this cell. In dac8 a six-device hv CMOS driver drives them, and calibration measures a cell through OUTP, so the cell has no third switch. An earlier cell had a third switch XSC to a CAL pin.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - W / L / fingers
   * - XMB, XM1A to XM1D
     - tiles, one unit a finger
     - 1.6 um / 3.3 um / 4
   * - XMBC
     - bias cascode, one finger of XM2
     - 0.55 um / 0.5 um / 1
   * - XM2
     - cell cascode
     - 2.2 um / 0.5 um / 4
   * - XSP, XSN
     - switches
     - 1.6 um / 0.5 um / 2
   * - XMR
     - unit finger mirror for VBP
     - 0.4 um / 3.3 um / 1
   * - XMP1, XMP2
     - PMOS mirror
     - 4 um / 4 um / 1
   * - XMD
     - VBC diode
     - 0.5 um / 10 um / 1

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

Unit sigma
~~~~~~~~~~

The unit is sized for the stretch row inl_raw. That row asks all 40 samples to pass, so ``monotrim size`` targets a 90 percent chance of that, which is 99.74 percent a sample. Its brute-force Monte Carlo of the 4 plus 4 segmentation gives a unit sigma of 1.68 percent for that yield, where the relation of van den Bosch et al. would ask for 1.04 percent. The single-device coefficients that ``make fit`` measured are 6.96 mV um and 0.489 percent um, with a width and a length term ("Matching of sg13_hv_nmos").

The threshold term of the unit's sigma falls with the overdrive (the lecture's "Current Source Mismatch"), so the same sigma needs less gate area at a higher overdrive, roughly with its square. The price is headroom. At 0.3 V (2 Id / gm), the overdrive of the first sizing, the unit was 2.9 um by 2.7 um, 7.83 um2. The sizing now chooses the overdrive itself, and at 0.8 V the unit is 0.4 um by 3.3 um, 1.32 um2, with a sigma of 1.675 percent. The width comes from the sigma and the simulated current density of 1 um wide fingers, and the beta term has grown from 0.23 to 0.72 percent through the width term of the fit.

Overdrive search
~~~~~~~~~~~~~~~~

``monotrim size`` searches the unit, cascode and switch overdrives on a 50 mV grid (0.3 V to 1.2 V for the unit, 0.15 V to 1.0 V for the cascode and 0.2 V to 1.0 V for the switch) and the width of the cascode diode XMD at 10 um length. It keeps the candidate with the least gate area of an MSB cell, the 16 unit fingers, the cascode and both switches, that holds 100 mV of saturation margin on M1, M2 and the OUTP switch at every corner of the limits file and at the eight crossings of ``signoff/dac8_crossings.toml``, with OUTP on at VDD - 0.51 V. The input may narrow each range with ``min_overdrive_v`` and ``max_overdrive_v``, and dac8's input gives none.

Every device that follows from a candidate must lie inside the model (W from 0.3 um to 10 um a finger, L from 0.45 um to 10 um), and an overdrive that breaks this is dropped with its reason. For example, the cascode above 0.8 V needs fingers narrower than 0.3 um. The unit is held at least 0.4 um wide, so that the msb_width_cut fault, which draws it 25 percent narrower, still gets the 0.3 um that the tile draws clean ("Layout"). A binary cell's cascode or switch that would come out under 0.3 um wide is drawn 0.3 um wide and longer by the same ratio, so that its W/L holds.

The diode decides where X sits. With the old 1 um by 8 um diode, X stayed near 0.55 V whatever the unit, and the slack sat on M2. The search tries 16 diode widths and takes for each candidate the one whose worst margin is greatest. It predicts every candidate's margins from tables of operating points, one run for each unit, cascode, switch and diode size with the other devices at reference sizes, because Y is set by the switch alone (its gate sits at VDD) and X by the diode and the cascode. Then it runs candidates whole in order of area, eight at a time, and takes the first that keeps every margin. A candidate whose predicted margin is short by more than 20 mV is not run. At the chosen design the prediction was 16 mV high (0.116 V against 0.100 V for M1 at ss_hot). The search took 45 s on two cores.

.. list-table::
   :header-rows: 1

   * - 
     - 0.3 V design
     - Chosen
   * - Unit overdrive
     - 0.3 V
     - 0.8 V
   * - Cascode overdrive
     - 0.2 V
     - 0.5 V
   * - Switch overdrive
     - 0.25 V
     - 0.6 V
   * - Unit finger
     - 2.9 um by 2.7 um, 7.83 um2
     - 0.4 um by 3.3 um, 1.32 um2
   * - Cascode diode XMD
     - 1 um by 8 um
     - 0.5 um by 10 um
   * - VBC at tt
     - 1.453 V
     - 1.947 V
   * - Gate area of an MSB cell
     - 140.4 um2
     - 23.8 um2
   * - Worst margin
     - 0.278 V, M1 at ss_cold_3v0
     - 0.100 V, M1 at ss_hot

What stops each overdrive is in the ``search`` section of ``design/dac8.json``. One step up, the unit at 0.85 V is no smaller (the 0.4 um width holds and L grows to 3.35 um) and leaves M1 0.094 V at ss_hot. The cascode at 0.55 V leaves M1 0.076 V at ss_hot, and the switch at 0.65 V leaves M2 0.098 V at ss_hot. So ss_hot binds, with the slow devices at the low supply, and there M1 and M2 share the stack within 18 mV.

The binary cells follow. The weight-2 cell's cascode and switch are 0.3 um by 0.55 um and 0.3 um by 0.75 um, and the weight-1 cell's are 0.3 um by 1.1 um and 0.3 um by 1.5 um.

Device budget
~~~~~~~~~~~~~

The search also counts the merged devices of dac8 from the design file, where the tiles of a cell merge into one device and the dummies of the small binary cells drop out as LVS leaves them out. The bias has 6, the 16 MSB and reference cells and the 4 binary cells have 4 each, and the 19 drivers have 6 each, which is 200. The trim of the plan adds 13 devices to each of the 15 MSB cells and 2 for its bias, so dac8 comes to 397 against the budget of 500, and a design over 500 is refused. ``tests/test_search.py`` holds the 200 against the merged count of ``netlist/dac8.spice``. Until the trim is drawn the sizing projects its one-step finger, 0.25 uA at 0.3 V of overdrive from a trim diode, and holds it inside the model (0.78 um by 10 um).

Headroom
~~~~~~~~

The table is the ``operating_points`` section that ``make size`` writes into ``design/dac8.json``, and ``tests/test_rebuild.py`` holds the committed file against a fresh ``monotrim size``. The margins are the drain-source voltage above the model's saturation voltage. The headroom bench of the crossings gives the same figures within 0.5 mV at all 13 corners ("Crossings of dac8_msb", Headroom).

.. list-table::
   :header-rows: 1

   * - Corner
     - X (V)
     - Y (V)
     - VBC (V)
     - M1 margin (V)
     - M2 margin (V)
     - Switch margin (V)
   * - tt
     - 0.727
     - 1.825
     - 1.947
     - 0.163
     - 0.749
     - 0.554
   * - ss_hot
     - 0.818
     - 1.408
     - 2.236
     - 0.100
     - 0.118
     - 0.549
   * - ff_cold
     - 0.689
     - 2.231
     - 1.758
     - 0.231
     - 1.269
     - 0.535
   * - sf
     - 0.728
     - 1.787
     - 1.991
     - 0.159
     - 0.707
     - 0.589
   * - fs
     - 0.724
     - 1.863
     - 1.902
     - 0.167
     - 0.793
     - 0.519
   * - ss_cold_3v0
     - 0.666
     - 1.547
     - 1.915
     - 0.191
     - 0.594
     - 0.610
   * - ff_hot_3v0
     - 0.811
     - 1.557
     - 2.042
     - 0.123
     - 0.298
     - 0.415
   * - ff_cold_3v0
     - 0.669
     - 1.695
     - 1.752
     - 0.212
     - 0.749
     - 0.471
   * - ss_hot_3v6
     - 0.856
     - 1.932
     - 2.244
     - 0.138
     - 0.621
     - 0.620
   * - sf_hot_3v0
     - 0.818
     - 1.445
     - 2.189
     - 0.108
     - 0.161
     - 0.516
   * - fs_cold_3v0
     - 0.669
     - 1.658
     - 1.792
     - 0.207
     - 0.710
     - 0.505
   * - ss_hot_bcs
     - 0.818
     - 1.408
     - 2.236
     - 0.100
     - 0.118
     - 0.549
   * - ff_cold_wcs
     - 0.689
     - 2.231
     - 1.758
     - 0.231
     - 1.269
     - 0.535

At 0.8 V of overdrive the square law no longer gives the saturation voltage. At tt M1 has VGS - VT = 0.784 V and a vdss of 0.563 V, so VDS = 0.727 V would put it in triode by the square law. The body factor n = 1 + gmb / gm accounts for most of the difference, and (VGS - VT) / n lies within 60 mV of the model's vdss for all three devices (``test_headroom_margin_against_hand_saturation_voltage`` in ``tests/test_cross_checks.py``).

Layout
------

``layout/dac8_msb.py`` draws the cell with the kit's nmosHV and pmosHV PCells. XMB and the four cell tiles sit side by side at the tile pitch of the array, 17 um by 3.5 um for the 0.4 um by 3.3 um unit. The switch row with XM2, the switches and the NMOS bias devices sits above them, and the PMOS mirror sits to the right of the switches in its own NWell with an ntap to VDD. One closed ptap ring on VSS surrounds every device, the PMOS well included. The outputs and the switch gates leave on Metal3 to labels at the top, away from the bias lines. The cell is 1390 um2 with 68.2 fF of extracted wiring capacitance.

The narrow unit needed a tile of its own. The old tile put its source and drain bands on Metal2 over the Activ, two to a finger, so a band's height came from the finger width. At 0.4 um it came out at -0.25 um, the bands overlapped, DRC failed and LVS shorted X to VSS (design review E2). ``Drawing.tile`` in ``layout/sg13.py`` now builds on ``Drawing.carried_mos``, which carries each Metal1 strip past the Activ to a Metal2 band 0.5 um high and 0.2 um outside it, sources below and drains above. The poly fingers run on past the band to the gate bar. The band height no longer depends on the finger, and the switch row uses the same carried devices. The narrowest finger that the tile draws clean is 0.3 um, the model's own floor, and the library refuses anything narrower (``TILE_MIN_FINGER``), since the kit's PCell draws 0.295 um without contacts. The sizing holds the unit at 0.4 um or more so that the 25 percent width cut still draws.

We ran whole dac8_msb layouts through ``signoff run --only drc,lvs`` on 2026-12-23: unit fingers from 0.3 um to 3.5 um at L from 0.45 um to 10 um (91 sizes), cascode fingers from 0.5 um to 3.5 um against switch fingers from 1 um to 4.2 um at L from 0.45 um to 1.5 um (63), and XMD from 0.3 um to 1.5 um at 10 um (12). All were clean. ``test_narrow_fingers_pass_drc_and_lvs`` in ``tests/test_layout.py`` holds the 0.4 um unit and its 0.3 um cut, both at 3.3 um, through the same signoff run in CI. A finger off the 10 nm grid, such as 0.305 um, draws clean but fails LVS, because ``templates/mos.j2`` prints W with two decimals. The sizing keeps every width on that grid. The bands outside the Activ cost area at wide fingers. The old 2.9 um unit now draws in 1486 um2 against 1346 um2 before.

``make layout`` runs KLayout with TMPDIR set to ``build/layout/tmp``. The kit's PCell library writes its preprocessed modules to fixed names such as ``rfpmos_code_pre.py`` in the temporary folder and deletes them once loaded, so two KLayout runs that start together can delete each other's file. That happened in CI on 2026-12-23, when signoff built the two cascode_gate_tied faults at once, and the fault build failed with a missing ``/tmp/rfpmos_code_pre.py``. In a trial the same day, four copies of the layout build started together three times over lost 2 of 12 runs with the shared folder and none with a folder each. We did not change the temporary folder of the KLayout runs that signoff starts itself.

Results
-------

These come from ``signoff run signoff/dac8.toml`` under ``make signoff`` in the working tree of the overdrive search on 2026-12-23, on Magic's extracted netlist of the cell with the 0.4 um by 3.3 um unit. DRC, LVS, extraction and the cascode_gate_tied fault pass. The fault, whose patch ties XM2's gate to X in the template and the layout alike, brings msb_rout down to 4.4 MOhm at sf and 21.4 MOhm at most over the five corners. The cell of the 0.3 V design gave 4.0043 uA to 4.0082 uA, 6267 MOhm or more, and 3.9303 uA to 4.0814 uA over its 40 samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Greatest
     - Worst corner or sample
   * - msb_unit_current
     - 3.8 uA to 4.2 uA
     - 3.9933 uA
     - 4.0123 uA
     - ff_cold, 0.19 uA inside
   * - msb_rout
     - at least 82 MOhm
     - 430 MOhm
     - 3102 MOhm
     - ss_hot
   * - msb_unit_current_mc
     - 3.8 uA to 4.2 uA
     - 3.9554 uA
     - 4.1294 uA
     - tt sample 23, 0.071 uA inside

The output resistance fell by a factor of 2.6 to 15 against the 0.3 V design, because the cascode and the switches now run at 0.5 V and 0.6 V of overdrive with less gain, and it is least at ss_hot, where M1 keeps only its 100 mV margin. It stays five times over its limit. The 40 samples have a sigma of 0.79 percent of their mean, against 0.96 percent for the 300 samples of the old cell below. They are other draws than before, because the netlist changed, and sample 23 sits 2.8 sigma above their mean.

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

The runs of this section and the one before were made on the cell of the 0.3 V design, with its 2.9 um by 2.7 um unit, and have not been repeated on the new unit.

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
