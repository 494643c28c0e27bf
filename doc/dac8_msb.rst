dac8_msb
========

dac8_msb is the bias of dac8 with one of its 16-unit MSB cells. It is the cell that we sign off first, because it carries the unit current, the output resistance and the headroom of every cell of the array. Its sizes come from ``monotrim size`` and stand in ``design/dac8.json``, and its netlist and layout are built from that file.

Circuit
-------

IREF, 16 uA from the testbench, flows into a diode-connected tile XMB with its own cascode XMBC. The IREF pin is therefore VBN, the gate of every tile. This is the wide-swing arrangement: XMB's gate is tied to the cascode's drain, so XMB sits at the same drain voltage as the tiles of the cell, and their currents match.

VBC comes from a second branch. XMR, one unit finger on VBN, sinks about 4 uA from the PMOS diode XMP1. XMP2 mirrors that current into XMD, a long and narrow NMOS diode (0.45 um by 10 um) whose gate voltage is VBC. The sizing chooses XMD's width so that VBC places node X where the margins of M1 and M2 are shared at the worst corner. XMP1's gate is VBP, the bias of the trim's PMOS devices.

The MSB cell is four tiles XM1A to XM1D in parallel (16 units, 64 uA), the cascode XM2 and two switches XSP and XSN from node Y to OUTP and OUTN. The switch gates are pins of this cell. In dac8 a six-device hv CMOS driver drives them, and calibration measures a cell through OUTP, so the cell has no third switch.

Trim
~~~~

Every MSB cell has a 4-bit trim on node X. Four NMOS sources XMT1, XMT2, XMT4 and XMT8 carry 1, 2, 4 and 8 steps. Each has a switch pair, XSXk into X and XSVk to VDD, whose gates are the trim bit TRIMk and its complement TRIMNk from outside the cell, so the cell holds no inverter. A source that is not steered into X still runs, into VDD, so its drain never collapses (kit notes, "Trim toggles in a transient"). A toggle still moves X and the output briefly, though. The idle source's drain sits near VDD less a threshold through its switch to VDD, well above X, and steering it into X dumps that charge onto X. So the calibration engine must compare a cell only after the output has settled from a trim change. We have not measured that settling time. The PMOS XMTP on VBP pushes a fixed 7.5 steps into X. At trim code c the cell carries 16 units plus (c - 7.5) steps, so code 0 takes 7.5 steps off and code 15 adds 7.5.

The trim sources take their gate from VBT, the diode XMTD of the trim bias, and not from VBN. XMPT, a PMOS on VBP, feeds XMTD with 16 steps, and XMTD is 16 fingers of the one-step source, so each source finger copies one sixteenth of the diode's current. The diode runs at about 0.3 V of overdrive, which keeps the one-step source a single 10 um finger. At VBN it would need about 53 um of length, six fingers in series and about 21 trim devices a cell (design review R1). Because both XMPT and XMTP hang from XMR, the step and the push follow the unit current together.

The reference cell of dac8 has no trim, so it is a subcircuit of its own, dac8_reference, with the four tiles, the cascode and the switches only.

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
     - 0.5 um / 0.5 um / 1
   * - XM2
     - cell cascode
     - 2.0 um / 0.5 um / 4
   * - XSP, XSN
     - switches
     - 1.9 um / 0.5 um / 2
   * - XMR
     - unit finger mirror for VBP
     - 0.4 um / 3.3 um / 1
   * - XMP1, XMP2
     - PMOS mirror
     - 4 um / 4 um / 1
   * - XMD
     - VBC diode
     - 0.45 um / 10 um / 1
   * - XMPT
     - PMOS feeding the trim diode
     - 5.36 um / 4 um / 1
   * - XMTD
     - trim diode, VBT
     - 16.96 um / 10 um / 16
   * - XMT1, XMT2, XMT4, XMT8
     - trim sources of 1, 2, 4 and 8 steps
     - 1.06 um / 10 um a finger, 1, 2, 4 and 8 fingers
   * - XSX1 to XSX8, XSV1 to XSV8
     - trim steering switches
     - 0.3 um / 0.5 um / 1
   * - XMTP
     - trim push, 7.5 steps
     - 2.41 um / 4 um / 1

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
   * - TRIM0 to TRIM3
     - input
     - trim code, bit k steers the source of 2^k steps into X, 3.3 V logic
   * - TRIMN0 to TRIMN3
     - input
     - complements of the trim bits, bit k high steers that source to VDD

Sizing
------

Unit sigma
~~~~~~~~~~

The unit is sized for the stretch row inl_raw. That row asks all 40 samples to pass, so ``monotrim size`` targets a 90 percent chance of that, which is 99.74 percent a sample. Its brute-force Monte Carlo of the 4 plus 4 segmentation gives a unit sigma of 1.68 percent for that yield, where the relation of van den Bosch et al. would ask for 1.04 percent. The single-device coefficients that ``make fit`` measured are 6.96 mV um and 0.489 percent um, with a width and a length term ("Matching of sg13_hv_nmos").

The threshold term of the unit's sigma falls with the overdrive (the lecture's "Current Source Mismatch"), so the same sigma needs less gate area at a higher overdrive, roughly with its square. The price is headroom. At 0.3 V (2 Id / gm), the overdrive of the first sizing, the unit was 2.9 um by 2.7 um, 7.83 um2. The sizing now chooses the overdrive itself, and at 0.8 V the unit is 0.4 um by 3.3 um, 1.32 um2, with a sigma of 1.675 percent. The width comes from the sigma and the simulated current density of 1 um wide fingers, and the beta term has grown from 0.23 to 0.72 percent through the width term of the fit.

Overdrive search
~~~~~~~~~~~~~~~~

``monotrim size`` searches the unit, cascode and switch overdrives on a 50 mV grid (0.3 V to 1.2 V for the unit, 0.15 V to 1.0 V for the cascode and 0.2 V to 1.0 V for the switch) and the width of the cascode diode XMD at 10 um length. It keeps the candidate with the least gate area of an MSB cell, the 16 unit fingers, the cascode and both switches, that holds 100 mV of saturation margin on M1, M2 and the OUTP switch at every corner of the limits file and at the eight crossings of ``signoff/dac8_crossings.toml``, with OUTP on at VDD - 0.51 V. The runs hold the trim at code 15, where M2 and the switch carry 7.5 steps more than the mean and X sits lowest, with the trim devices projected at a sixteenth of a unit a step. The input may narrow each range with ``min_overdrive_v`` and ``max_overdrive_v``, and dac8's input gives none.

Every device that follows from a candidate must lie inside the model (W from 0.3 um to 10 um a finger, L from 0.45 um to 10 um), and an overdrive that breaks this is dropped with its reason. For example, the cascode above 0.8 V needs fingers narrower than 0.3 um. The unit is held at least 0.4 um wide, so that the msb_width_cut fault, which draws it 25 percent narrower, still gets the 0.3 um that the tile draws clean ("Layout"). A binary cell's cascode or switch that would come out under 0.3 um wide is drawn 0.3 um wide and longer by the same ratio, so that its W/L holds.

The diode decides where X sits. With the old 1 um by 8 um diode, X stayed near 0.55 V whatever the unit, and the slack sat on M2. The search tries 16 diode widths and takes for each candidate the one whose worst margin is greatest. It predicts every candidate's margins from tables of operating points, one run for each unit, cascode, switch and diode size with the other devices at reference sizes, because Y is set by the switch alone (its gate sits at VDD) and X by the diode and the cascode. Then it runs candidates whole in order of area, eight at a time, and takes the first that keeps every margin. A candidate whose predicted margin is short by more than 20 mV is not run. At the chosen design the prediction was 2 mV low (0.102 V against 0.104 V for M2 at ss_hot). The search took about a minute on two cores.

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
     - 0.55 V
   * - Switch overdrive
     - 0.25 V
     - 0.55 V
   * - Unit finger
     - 2.9 um by 2.7 um, 7.83 um2
     - 0.4 um by 3.3 um, 1.32 um2
   * - Cascode diode XMD
     - 1 um by 8 um
     - 0.45 um by 10 um
   * - VBC at tt
     - 1.453 V
     - 2.013 V
   * - Gate area of an MSB cell
     - 140.4 um2
     - 24.0 um2
   * - Worst margin
     - 0.278 V, M1 at ss_cold_3v0
     - 0.102 V, M2 at ss_hot

What stops each overdrive is in the ``search`` section of ``design/dac8.json``. One step up, the unit at 0.85 V keeps its margins but is larger (the 0.4 um width holds and L grows to 3.35 um). The cascode at 0.6 V leaves M1 0.075 V at ss_hot, and the switch at 0.6 V leaves M1 0.067 V there with its own best diode. So ss_hot binds, with the slow devices at the low supply.

Before the trim, the search chose a 0.5 V cascode and a 0.6 V switch on a 0.5 um diode. The trim at code 15 adds 7.5 steps to M2, which lowers X and costs M1 headroom at ss_hot, and the search moved to a slower cascode and switch on a narrower diode, with 0.2 um2 more gate area.

The binary cells follow. The weight-2 cell's cascode and switch are 0.3 um by 0.6 um and 0.3 um by 0.64 um, and the weight-1 cell's are 0.3 um by 1.2 um and 0.3 um by 1.27 um.

Trim window
~~~~~~~~~~~

``monotrim size`` sizes the trim after the search, from the fitted mismatch, and writes the step, the range, the coverage they reach and every input to the ``trim`` section of ``design/dac8.json``. Calibration sets each MSB cell against the reference cell, so the window must cover the error of a cell of 16 units against another of 16 units. Its sigma is sqrt(2) times that of a cell, sqrt(32) unit sigmas, 0.095 LSB at the unit's 1.675 percent.

The overdrive of every cell falls at the cold corners, and the threshold share of the error grows with it. The stack runs give the unit's 2 Id / gm at every corner, and it is least at ff_cold, 0.635 V against 0.815 V at tt. The threshold term, 1.514 percent at tt, therefore grows by 1.283 to 1.943 percent, and with the beta term of 0.715 percent the unit sigma becomes 2.07 percent and the cell's error against the reference 0.117 LSB. The calibrated sample rows ask all 40 samples to pass, so we take the same 90 percent for 40 samples as for the unit. That is 99.74 percent a sample, and 99.982 percent for each of the 15 cells, which both ends of the window reach at 3.75 sigma. Adding the comparator's 200 nA, 0.05 LSB, the window must reach 0.489 LSB each way.

Three things shrink what a drawn window delivers, and the sizing takes each into the step.

- The trim diode, XMR and a cell's own sources scale every step of a cell alike, by 2.15 percent (one sigma) together. XMR is one unit finger and brings 2.07 percent of it. We take them at 2.79 sigma, the one-sided share of a sample's 99.74 percent.
- The step comes from simulation to within 2 percent of its target.
- The step is least at ss_hot, 0.978 of its value at tt in the sizing's runs over all 13 corners.

The window's middle may also sit a step off 16 units, which is the limit of the trim_centre row. So 7.5 steps times those three factors, less one step, must reach 0.489 LSB. This gives a step of 0.0850 LSB, 0.340 uA, and a half range of 0.637 LSB. Half a step and the offset come to 0.092 LSB, inside the 0.25 LSB that the error budget gives random mismatch after calibration ("Monotrim and dac8", Error budget). That line also carries the reference cell's error and the binary cells' mismatch, which the sizing does not check here. The PMOS devices XMPT and XMTP have mismatch of their own, and it is not in the window, because the fit covers sg13_hv_nmos only.

At ss_hot, with the trim bias at its 2.79 sigma and the middle at its limit, the simulated window reaches 0.452 LSB past the offset, 3.86 sigma of a cell's error against 3.75 asked. That is a 99.83 percent chance a sample that all 15 cells fall inside.

Trim devices
~~~~~~~~~~~~

The one-step finger is 1.06 um wide at 10 um, from the current density of the reference fingers at 0.3 V. Narrow or very long devices do not carry their drawn share of a unit (design review B1), so the sizing does not scale the PMOS devices by their nominal ratios. It runs dac8_msb at trim codes 0 and 15 at tt, reads the mean step (I15 - I0) / 15 and the push, and scales XMPT and XMTP by their shortfall until both are within 2 percent. The first round from the nominal ratios came out 1.5 percent over on the step and 4.3 percent over on the push, because XMR, with its drain at VBP, carries a little more than a unit. The second round gave 0.3401 uA and 7.51 steps.

The mean step is 2.2 percent under the current of a source finger (0.3401 uA against 0.3476 uA at tt), because X falls as the code rises and the tiles lose current through their output resistance. Across all 13 corners the step runs from 0.3328 uA at ss_hot to 0.3452 uA at ff_cold, the push from 7.50 to 7.57 steps and the trim diode's overdrive from 0.27 V to 0.37 V.

Device budget
~~~~~~~~~~~~~

The search also counts the merged devices of dac8 from the design file, where the tiles of a cell merge into one device and the dummies of the small binary cells drop out as LVS leaves them out. The bias has 6, the 16 MSB and reference cells and the 4 binary cells have 4 each, and the 19 drivers have 6 each, which is 200 without trim. The trim adds 13 devices to each of the 15 MSB cells (4 sources, 8 switches and the push) and 2 for its bias, so dac8 comes to 397 against the budget of 500, and a design over 500 is refused. ``tests/test_search.py`` holds both counts against the merged count of ``netlist/dac8.spice``, with and without its trim devices.

Headroom
~~~~~~~~

The table is the ``operating_points`` section that ``make size`` writes into ``design/dac8.json``, from a run of the whole cell with its sized trim at code 15, and ``tests/test_rebuild.py`` holds the committed file against a fresh ``monotrim size``. The margins are the drain-source voltage above the model's saturation voltage.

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
     - 0.753
     - 1.859
     - 2.013
     - 0.191
     - 0.735
     - 0.545
   * - ss_hot
     - 0.847
     - 1.449
     - 2.317
     - 0.131
     - 0.102
     - 0.539
   * - ff_cold
     - 0.712
     - 2.259
     - 1.812
     - 0.255
     - 1.257
     - 0.527
   * - sf
     - 0.754
     - 1.822
     - 2.057
     - 0.186
     - 0.694
     - 0.579
   * - fs
     - 0.751
     - 1.896
     - 1.966
     - 0.194
     - 0.779
     - 0.511
   * - ss_cold_3v0
     - 0.688
     - 1.579
     - 1.973
     - 0.213
     - 0.586
     - 0.599
   * - ff_hot_3v0
     - 0.841
     - 1.595
     - 2.118
     - 0.154
     - 0.279
     - 0.407
   * - ff_cold_3v0
     - 0.691
     - 1.723
     - 1.806
     - 0.235
     - 0.738
     - 0.463
   * - ss_hot_3v6
     - 0.889
     - 1.974
     - 2.326
     - 0.174
     - 0.602
     - 0.610
   * - sf_hot_3v0
     - 0.848
     - 1.486
     - 2.269
     - 0.139
     - 0.144
     - 0.506
   * - fs_cold_3v0
     - 0.691
     - 1.687
     - 1.847
     - 0.229
     - 0.700
     - 0.497
   * - ss_hot_bcs
     - 0.847
     - 1.449
     - 2.317
     - 0.131
     - 0.102
     - 0.539
   * - ff_cold_wcs
     - 0.712
     - 2.259
     - 1.812
     - 0.255
     - 1.257
     - 0.527

At 0.8 V of overdrive the square law no longer gives the saturation voltage. At tt M1 has VGS - VT = 0.783 V and a vdss of 0.562 V, so VDS = 0.753 V would put it in triode by the square law. The body factor n = 1 + gmb / gm accounts for most of the difference, and (VGS - VT) / n lies within 60 mV of the model's vdss for all three devices (``test_headroom_margin_against_hand_saturation_voltage`` in ``tests/test_cross_checks.py``).

Layout
------

``layout/dac8_msb.py`` draws the cell with the kit's nmosHV and pmosHV PCells. XMB and the four cell tiles sit side by side at the tile pitch of the array, 17 um by 3.5 um for the 0.4 um by 3.3 um unit. The switch row with XM2, the switches and the NMOS bias devices sits above them. Right of the switches the PMOS devices XMP1, XMP2, XMPT and XMTP share one NWell with an ntap at each end, and right of the well the eight trim switches stand in four pairs. The outputs, the switch gates and the eight trim pins leave on Metal3 to labels at the top.

The 10 um trim fingers take four rows of their own above the VBC and VBP tracks. Each trim source sits at the right end of a row, XMT8 at the bottom and XMT1 at the top, and the trim diode XMTD fills the rows from the left in parts of 4, 6 and 6 fingers, which LVS joins back into one device. Two rows share each VSS band, with their VBT gate bars outside, and a Metal1 strap joins the bars at the left edge. The generator takes every size from the design file and refuses a trim diode whose finger differs from the sources'. One closed ptap ring on VSS surrounds every device. The cell is 88.8 um by 28.5 um, 2532 um2 against 1390 um2 before the trim, and most of its extracted wiring capacitance now sits on VBT.

The narrow unit needed a tile of its own. The old tile put its source and drain bands on Metal2 over the Activ, two to a finger, so a band's height came from the finger width. At 0.4 um it came out at -0.25 um, the bands overlapped, DRC failed and LVS shorted X to VSS (design review E2). ``Drawing.tile`` in ``layout/sg13.py`` now builds on ``Drawing.carried_mos``, which carries each Metal1 strip past the Activ to a Metal2 band 0.5 um high and 0.2 um outside it, sources below and drains above. The poly fingers run on past the band to the gate bar. The band height no longer depends on the finger, and the switch row uses the same carried devices. The narrowest finger that the tile draws clean is 0.3 um, the model's own floor, and the library refuses anything narrower (``TILE_MIN_FINGER``), since the kit's PCell draws 0.295 um without contacts. The sizing holds the unit at 0.4 um or more so that the 25 percent width cut still draws.

Before the trim, we ran whole dac8_msb layouts through ``signoff run --only drc,lvs`` on 2026-12-23: unit fingers from 0.3 um to 3.5 um at L from 0.45 um to 10 um (91 sizes), cascode fingers from 0.5 um to 3.5 um against switch fingers from 1 um to 4.2 um at L from 0.45 um to 1.5 um (63), and XMD from 0.3 um to 1.5 um at 10 um (12). All were clean. With the trim drawn, the same run was clean for trim fingers from 0.78 um to 1.5 um, trim lengths of 4 um and 7 um, XMPT and XMTP from 3.0 um and 1.2 um up to 5.7 um and 2.6 um, and 0.6 um by 1.0 um trim switches, and ``test_moved_trim_sizes_pass_drc_and_lvs`` holds the trim finger and both trim PMOS widths moved 5 to 7 percent either way. ``test_narrow_fingers_pass_drc_and_lvs`` in ``tests/test_layout.py`` holds the 0.4 um unit and its 0.3 um cut, both at 3.3 um, through the same signoff run in CI. A finger off the 10 nm grid, such as 0.305 um, draws clean but fails LVS, because ``templates/mos.j2`` prints W with two decimals. The sizing keeps every width on that grid. The bands outside the Activ cost area at wide fingers. The old 2.9 um unit now draws in 1486 um2 against 1346 um2 before.

``make layout`` runs KLayout with TMPDIR set to ``build/layout/tmp``. The kit's PCell library writes its preprocessed modules to fixed names such as ``rfpmos_code_pre.py`` in the temporary folder and deletes them once loaded, so two KLayout runs that start together can delete each other's file. That happened in CI on 2026-12-23, when signoff built the two cascode_gate_tied faults at once, and the fault build failed with a missing ``/tmp/rfpmos_code_pre.py``. In a trial the same day, four copies of the layout build started together three times over lost 2 of 12 runs with the shared folder and none with a folder each. We did not change the temporary folder of the KLayout runs that signoff starts itself.

Results
-------

These come from ``signoff run signoff/dac8.toml`` under ``make`` in the working tree of the trim on 2026-12-23, on Magic's extracted netlist of the cell with its trim, the trim at code 8 in the cell bench. DRC, LVS, extraction and the cascode_gate_tied fault pass. The fault, whose patch ties XM2's gate to X in the template and the layout alike, brings msb_rout down to 3.98 MOhm at sf and 19.5 MOhm at most over the five corners. Before the trim the cell gave 3.9933 uA to 4.0123 uA, 430 MOhm or more, and 3.9554 uA to 4.1294 uA over its 40 samples. The trim rows are the project's own, and each limit is the one in ``trim.rows`` of the design file.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Greatest
     - Worst corner or sample
   * - msb_unit_current
     - 3.8 uA to 4.2 uA
     - 4.0109 uA
     - 4.0251 uA
     - ff_cold, 0.17 uA inside
   * - msb_rout
     - at least 82 MOhm
     - 521 MOhm
     - 3469 MOhm
     - ss_hot
   * - msb_unit_current_mc
     - 3.8 uA to 4.2 uA
     - 3.9481 uA
     - 4.1030 uA
     - tt sample 9, 0.097 uA inside
   * - trim_half_range
     - at least 0.5743 LSB
     - 0.6240 LSB
     - 0.6475 LSB
     - ss_hot
   * - trim_half_range_mc
     - at least 0.5743 LSB
     - 0.6002 LSB
     - 0.6617 LSB
     - tt sample 31
   * - trim_steps
     - -1 to 1
     - -0.0065
     - -0.0049
     - fs
   * - trim_steps_mc
     - -1 to 1
     - -0.120
     - 0.130
     - tt sample 20
   * - trim_centre, tt only
     - -0.085 LSB to 0.085 LSB
     - 0.0480 LSB
     - 
     - tt

The unit current now reads about half a step over 16 units a cell, since the cell bench holds the trim at code 8. The window's middle sits 0.048 LSB over 16 units of 4 uA at tt. Of that, 0.021 LSB is the tiles' own gain, 64.085 uA in the sizing's run, which the reference cell of dac8 shares, and 0.027 LSB is the window against the tiles. The cell's ports cannot tell the tiles from the push, so the row holds the whole offset against nominal units.

The output resistance is far below the 0.3 V design's 6267 MOhm, because the cascode and the switches now run at 0.55 V of overdrive with less gain, and it is least at ss_hot, where M2 keeps only its 100 mV margin. It stays six times over its limit. The 40 samples are other draws than before, because the netlist changed.

With the cell on OUTN, OUTN carries the whole cell current and OUTP only the leakage of its switch. This is how calibration leaves every cell but the one it measures, so that leakage adds to the measured cell 19 times over. ``tests/test_cell_bench.py`` runs that case on the extracted netlist at every corner and holds the leakage under 1 nA.

The switching bench (``benches/switching.sp``) steers the cell between OUTP and OUTN into 500 ohm loads with 0.2 ns gate edges and 0.3 ns of overlap. Each settling time runs from the first gate edge of its transition, so the one after OUTP turns off includes the 0.3 ns overlap. On the extracted netlist, ``signoff sim signoff/dac8_crossings.toml switching`` gave a 32.0 mV output step that settles to 0.5 LSB (1 mV) within 0.575 ns to 0.625 ns when OUTP turns on and 0.515 ns to 0.575 ns when it turns off, over the five corners ("Crossings of dac8_msb", Switching bench). That is the cell alone, without the wiring and the switches of the other cells on the output, so it is a floor for the dynamic rows and not a figure for them. No row uses this bench yet, so ``signoff run`` does not run it.

Trim results
~~~~~~~~~~~~

``benches/trim.sp`` holds OUTP at mid swing and steps the trim code from 0 to 15 and back to 0, one 200 ns slot a code, with the bits and their complements from a d_source file through dac bridges, as the calibration engine will drive them. It runs at the static bench's reltol of 1e-4 with xtrtol 3 and Gear. Its 52 bit toggles are more than the 40 that we ask, and a run that stops early prints no figure. The post script ``python -m monotrim.measure trim`` reads the cell current at the end of each slot, so the bench does not look at the output during a toggle.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - trim_step_ua
     - mean step, (I15 - I0) / 15
   * - trim_half_range_lsb
     - (I15 - I0) / 2, in LSB of 4 uA
   * - trim_centre_lsb
     - (I15 + I0) / 2 against 16 units of 4 uA
   * - trim_dnl_step
     - the step farthest from the mean step, over the mean step, minus 1
   * - trim_repeat_lsb
     - largest difference between a code's level on the way up and on the way down
   * - trim_points_per_toggle
     - accepted timepoints from the first code change on, over the bit toggles

On the extracted cell at tt the step is 0.3402 uA, the half range 0.638 LSB and the worst step 0.6 percent under the mean, and the levels of the two ways agree within 0.0005 LSB. A toggle costs 19.3 to 21.9 timepoints over the five corners, against the 30 that the plan's run-time estimate takes for one, and a run takes about 1.4 s of analysis.

We ran the bench once at the eight crossings and 40 samples at ff_cold on the extracted cell, with ``signoff sim signoff/dac8_crossings.toml trim --corner $C --samples 0 -j 2`` and ``signoff sim signoff/dac8.toml trim --corner ff_cold --samples 40 -j 2`` on 2026-12-23. Over all 13 corners the half range runs from 0.624 LSB at ss_hot and ss_hot_bcs to 0.647 LSB at ff_cold, every step is within 0.7 percent of the mean, and the middle moves from 0.001 LSB at ss_hot to 0.060 LSB at ss_hot_3v6. The 40 samples at ff_cold give half ranges from 0.603 LSB to 0.678 LSB against the row's 0.5743 LSB, and worst steps from -0.136 to 0.148. No run stopped early.

Two second simulations stand behind the figures. ``tests/test_trim_bench.py`` holds the mean step at tt against the hand sum of the four sources' currents at code 15 over 15, within 5 percent, since the tiles lose about 2 percent of a step as X falls, and the half range within 1 percent of the figure that ``monotrim size`` wrote.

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
