Decoder
=======

``rtl/dac8_decoder.v`` is the binary-to-thermometer decoder of dac8. It takes the 8-bit code, turns the upper 4 bits into 15 thermometer lines and passes the lower 4 bits through as binary lines. All 19 lines leave one register on the rising clock edge, so the thermometer and binary switches of the array change together. Thermometer line j is high when the upper code is above j, so line 0 turns on first, at code 16. A 1 on a line steers its cell to OUTP.

For example, code 0x5A has the upper code 5 and the lower code 1010. Lines t[0] to t[4] are high, t[5] to t[14] are low, and b is 1010. The array then steers 5 x 16 + 10 = 90 units to OUTP.

The decoder is plain Verilog-2005. It is parameterised, so the same source also runs the lecture's 3-bit table (M = 3) in the tests.

Ports and parameters
--------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width (dac8)
     - Description
   * - clk
     - input
     - 1
     - the DAC clock, outputs change on its rising edge
   * - rst_n
     - input
     - 1
     - asynchronous reset, low clears every line
   * - code
     - input
     - M + B (8)
     - the DAC code, upper M bits thermometer, lower B bits binary
   * - t
     - output
     - 2^M - 1 (15)
     - thermometer lines, one a 16-unit MSB cell
   * - b
     - output
     - B (4)
     - binary lines, b[k] drives the cell of 2^k units

.. list-table::
   :header-rows: 1

   * - Parameter
     - dac8
     - Range
     - Meaning
   * - M
     - 4
     - 1 to 8
     - thermometer bits
   * - B
     - 4
     - 1 to 8
     - binary bits

A parameter outside its range stops Icarus, Verilator and yosys at elaboration with a message that names it, for example ``dac8_decoder_parameter_B_outside_1_to_8``. Verilog-2005 has no ``$error``, so the check instantiates that module, which does not exist, inside a generate branch. The d_cosim shim of ngspice 45 masks each port bit with a shift of an ``int``, so we expect ports wider than 32 bits (M of 6 or more) not to pass through d_cosim. We read this in the shim's source and have not run it.

Timing
------

The code is sampled on the rising edge of clk, and every line takes its new value on that same edge. In the d_cosim bench the lines then reach the dac bridges 1 ns later (the default delay of d_cosim) and ramp in 1 ns. The decoder adds one clock period of latency, so the dynamic bench times settling from the update edge, the clock edge that loads the new code, and not from the code change at the decoder's input.

rst_n acts at once and does not wait for the clock. While it is low, every line is 0 and every cell steers to OUTN, which is code 0.

Synthesis
---------

``yosys -p "read_slang rtl/dac8_decoder.v; synth -top dac8_decoder; stat"`` reads the source with no warning and maps it to 41 cells: 19 flip-flops with an asynchronous reset to 0 (``$_DFF_PN0_``), 11 ``$_AND_`` and 11 ``$_OR_``. There is no latch. This is yosys 0.69 on 2026-12-23, and ``test_yosys_maps_to_one_register_and_gates`` repeats the check on every run without holding the gate count.

Tests
-----

``tests/test_decoder.py`` runs the decoder in Icarus and in ngspice.

.. list-table::
   :header-rows: 1

   * - Test
     - What it runs
     - What it holds
   * - ``test_every_code_of_dac8``
     - ``tests/decoder_tb.v`` in Icarus, M = 4, B = 4
     - all 256 codes against a model computed in the test
   * - ``test_outputs_change_only_on_the_clock_edge``
     - the same run
     - every output change falls on a rising clock edge or on the fall of rst_n. The bench sets each code on the falling edge, so a decoder without its register changes there.
   * - ``test_reset_state_is_every_line_low``
     - the same run
     - all lines low, once in reset with every code bit high across two edges, once when rst_n falls between edges
   * - ``test_lecture_table_against_the_decoder_at_three_bits``
     - the bench with M = 3, B = 1
     - the thermometer lines of all 16 codes against the lecture's table (``tests/fixtures/lecture_thermometer_3bit.txt``), with the lecture's T1 as our t[0] and the binary line left out
   * - ``test_decoder_bench_counts_no_mismatch``
     - ``benches/decoder.sp`` in ngspice with the library of ``make rtl``
     - no mismatched code, and fewer than 20 timepoints a code

The lecture table is extracted from the lecture text by ``tests/fixtures/lecture_thermometer_3bit.awk``, with the command given in ``tests/fixtures/README.md``. The tests also refuse a table with a short row, a missing table, a parameter outside its range and an Icarus output that leaves out a code or holds a line they cannot read.

The d_cosim bench
-----------------

``make rtl`` builds ``build/rtl/dac8_decoder.so`` with ngspice's vlnggen script and Verilator, from relative paths inside ``build/rtl``. ``make build`` runs it, so the library is there before ``signoff run`` and before pytest. vlnggen exits 0 even when Verilator fails, so the target deletes the old library first and fails when no new one appears.

``benches/decoder.sp`` drives all 256 codes through the decoder with a 10 MHz clock. The clock comes from ``d_osc``, rst_n from ``d_source`` (``benches/decoder_reset.txt``), and the code from a ripple counter of ``d_tff`` that counts down from 255 on the falling clock edges. Counting down loads 255 first, away from the reset state, and code 0 last, after code 1. Only the 19 output lines go through dac bridges to 0 V and vdd. The deck samples each line half a period after the edge that loaded it and prints one figure, ``mismatches``, the number of codes at which any line differs from the pattern that the deck computes itself. The deck loads the library as ``$ROOT/build/rtl/dac8_decoder.so``, which signoff and our test both replace with the project's root, so a patched copy loads its own library.

ngspice exits 0 when d_cosim cannot load its library. It prints "d_cosim failed to load simulation binary" and the lines stay low, so the test reads the log for that message and for any error line and fails on either. ``test_decoder_bench_without_its_library_fails`` runs the deck without a library to show it.

The planted fault
-----------------

Two thermometer lines have the same weight, so swapping two of them changes nothing. The planted fault of the specification swaps lines of different weight instead, b[3] (8 units) and t[7] (16 units). ``tests/faults/decoder_swap.patch`` puts it into the output register. The lines differ at the 128 codes where code bit 3 and "code at least 128" disagree.

.. list-table::
   :header-rows: 1

   * - Run
     - Clean decoder
     - Swapped decoder
   * - Icarus, codes that differ from the model
     - 0
     - 128, exactly the codes above (``test_swap_fault_fails_on_the_codes_whose_weight_moved``)
   * - d_cosim bench, ``mismatches``
     - 0
     - 128 (``test_decoder_bench_on_the_swapped_copy``, on a copy that ran ``make rtl`` itself)

The ``[[fault]]`` entry of signoff comes with the calibrated static bench, because the row that it targets, spec:dnl_cal, needs calibration. Until then ``monotrim:fault:decoder_swap`` stays in ``signoff/pending``. Its build will be ``make rtl netlist layout``.

Run cost
--------

The static bench of dac8 will carry this decoder, so we measured what it costs on its own. These figures come from ``test_decoder_bench_counts_no_mismatch`` run three times on 2026-12-23 with ngspice 45 on one thread.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
   * - Transient timepoints, 256 codes
     - 2,311 (9.0 a code, against our budget of 20)
   * - Accepted timepoints
     - 2,055
   * - Total elapsed time of the run (ngspice's rusage)
     - 0.043 s to 0.046 s
   * - ``make rtl``, vlnggen and Verilator from a clean build/rtl
     - 7.7 s to 9.5 s
   * - Icarus, compile and all 256 codes
     - 0.03 s and 0.01 s

The 10 MHz clock reaches no analog node, and the kit notes ("Kit and sign-off notes", Transient cost of large decks) found that such a clock adds no timepoints. We have not run this bench without its bridges to confirm it here. Each code change moves the 19 lines at one instant, and the dac bridges ramp them together.
