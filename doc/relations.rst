Static linearity relations
==========================

Monotrim predicts the static linearity of a segmented current-steering DAC from a handful of the lecture's relations instead of from a Monte Carlo run. This page describes each relation, the computation we hold it against, and the release 1 proof that the predicted INL sigma agrees with brute force at 6, 8 and 10 bits.

Every figure here comes from one run of ``make check`` (``monotrim check design/relations.in.toml``) on 2026-12-22, which wrote ``design/relations.json``, ``doc/relations_inl_sigma.png`` and ``doc/relations_rout.png``. The inputs are in ``design/relations.in.toml``, and the relations are plain functions in ``monotrim/relations.py``.

The relations
-------------

**Random mismatch.** Every unit carries its own relative error of sigma_u. Code k turns on exactly k of the N units at full scale, whatever the segmentation, so with an endpoint line through code 0 and code N the INL at code k is a sum of unit errors with a sigma of sigma_u sqrt(k (N - k) / N) LSB. At mid code that is sqrt(N) / 2 sigma_u ("Random Mismatch in Resistor Ladder"). For a DAC of b bits, N is 2^b - 1. For example, at 8 bits and 1 percent the mid code has a sigma of 0.080 LSB.

**DNL of the segmented code.** A step from one code to the next turns some units on and others off, and its DNL sigma is sigma_u sqrt(on + off). Inside the binary word a step with t trailing ones switches 2^(t+1) - 1 units. The thermometer carry turns the 2^B - 1 binary units off and a thermometer cell of 2^B units on, which makes it the largest step, sqrt(31) sigma_u for dac8. The endpoint line removes 1/N of a unit variance from each step, which we leave out.

**Yield.** The relation of van den Bosch et al. ("Case Study for DAC Calibration") gives the share of samples whose largest INL stays within 0.5 LSB. It is conservative, so sizing takes its yield from brute force and the relation is only held to one side (below).

**Output resistance.** With k cells on, the output sees R1 in parallel with r0 / k, and the drop across R1 bows above its endpoint line by k (N - k) R1 / r0 LSB, at most N^2 R1 / (4 r0) ("Current Source Finite Output Impedance"). dac8 measures OUTP - OUTN, and its cells that are off steer into the other load. The square terms of the two sides then cancel. The cube terms leave (R1 / r0)^2 u (u^2 - N^2 / 4) LSB with u = k - N / 2, an odd profile whose peak is (R1 / r0)^2 N^3 / (12 sqrt 3) at u = N / (2 sqrt 3). This is the same slide carried one order further.

**Linear gradient.** Units switched in the order they sit, with unit j carrying 1 + j step, give the parabola -step k (N - k) / 2 LSB with its peak of step N^2 / 8 at mid code ("Reference Multiplication and Division", doping gradient example).

The checks
----------

Each relation is held against a computation that shares no code with it.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Relation
     - Reference
     - Tolerance
   * - Random-mismatch INL sigma
     - numpy brute force in ``monotrim/montecarlo.py``. It draws unit errors, builds the thermometer cells as sums of 2^B units and the binary cells as 2^j units, forms every code and takes the endpoint INL.
     - 20 percent
   * - DNL sigma
     - the same brute force, at every step of every proof case
     - 20 percent
   * - Yield
     - the brute-force share of samples within 0.5 LSB, 20,000 samples at 8 bits
     - one-sided, the relation at most one binomial error above the share
   * - Output resistance, single-ended and differential
     - a modified nodal analysis in numpy of all N cells and both loads, and an ngspice deck of the same circuit (``templates/rout_inl.spice.j2``), both at N = 255, R1 = 500 ohm and r0 = 82 MOhm
     - 5 percent at 82 MOhm, reported at 8.2 MOhm
   * - Linear gradient
     - a row of 255 units in sequential order through the brute-force transfer, 1 percent from the first unit to the last
     - 5 percent, at the peak and at the worst code

The tolerances are stated once, at the top of ``monotrim/check.py``. The ratio is always the relation over its reference, and a ratio from 0.8 to 1.2 lies within 20 percent. The output-resistance and gradient ratios are taken at the code where the reference peaks, so a relation of the wrong sign gives a negative ratio and misses.

The ngspice deck is a testbench, so ideal current sources, resistors and switches stand in for the cells. Its switches have 100 ohm on. With 1 ohm the differential bow came out 0.3 percent away from the nodal solution, and with 1 milliohm 6 percent, because the spread of conductances ate ngspice's precision. At 100 ohm it agrees to 0.01 percent.

Results
-------

.. list-table::
   :header-rows: 1

   * - Check
     - Relation
     - Reference
     - Ratio
     - Where
   * - Random INL sigma, mid code
     - 0.0798 LSB
     - 0.0802 LSB
     - 0.996
     - 8 bits, 4 + 4, 1 percent
   * - DNL sigma, worst step of all cases
     - 0.225 LSB
     - 0.212 LSB
     - 1.062
     - 12 bits, code 1087 to 1088, 2 percent
   * - DNL sigma, the thermometer carry
     - 0.0557 LSB
     - 0.0557 LSB
     - 0.999
     - 8 bits, code 15 to 16, 1 percent
   * - Yield at the sizing's 1.675 percent
     - 0.938
     - 0.998
     - 0.940
     - 8 bits, 0.5 LSB, 20,000 samples
   * - Output resistance, single-ended
     - 0.0991 LSB
     - 0.0990 LSB (nodal and ngspice)
     - 1.001
     - code 127, r0 = 82 MOhm
   * - Output resistance, differential
     - 2.966e-5 LSB
     - 2.962e-5 LSB (nodal and ngspice)
     - 1.002
     - code 54 and 201, r0 = 82 MOhm
   * - Output resistance, single-ended
     - 0.991 LSB
     - 0.984 LSB
     - 1.008
     - r0 = 8.2 MOhm, reported
   * - Output resistance, differential
     - 2.966e-3 LSB
     - 2.921e-3 LSB
     - 1.016
     - r0 = 8.2 MOhm, reported
   * - Gradient, peak
     - -0.320 LSB
     - -0.318 LSB
     - 1.005
     - code 127 against the relation's 127.5

The differential output leaves 3.0e-4 of the single-ended bow at 82 MOhm and 3.0e-3 at 8.2 MOhm. At dac8's r0 limit the bow is therefore no concern for OUTP - OUTN, while a single-ended reading would carry a tenth of an LSB. The relations run a little high at the weak r0 because they are first order in N R1 / r0, which is 0.016 there.

The brute-force gradient row sits under the parabola by the factor 1 + (N - 1) step / 2, because the endpoint line's LSB grows with the gradient. That is 1.005 at 1 percent across the row, so the 5 percent tolerance is reached at a 10 percent gradient, and ``tests/test_relations.py`` runs both sides of that edge.

Yield
~~~~~

.. list-table::
   :header-rows: 1

   * - Unit sigma
     - Relation
     - Brute force
     - Binomial error
   * - 1 percent
     - 0.9982
     - 1.0000
     - 0
   * - 1.675 percent (sizing)
     - 0.9379
     - 0.9981
     - 0.0003
   * - 2 percent
     - 0.8818
     - 0.9845
     - 0.0009

The relation stays below the brute-force share at all three sigmas, and the gap grows with the sigma. At the sizing's sigma the relation predicts 94 percent a sample, where 99.8 percent of the samples pass. This is why sizing takes the unit sigma from brute force (design review finding B3). The sizing's sigma is read from ``design/dac8.json``, so the line follows any new sizing.

The proof
---------

At each resolution we draw unit errors at unit sigmas of 1 and 2 percent, each sigma from its own fixed seed, and build both the segmented DAC and a unary DAC of the same units from another seed. We compare the INL sigma at every code whose predicted sigma is at least half of its largest value, plus the mid code, and report the worst ratio of prediction to brute force over those codes, both sigmas and both arrangements.

.. list-table::
   :header-rows: 1

   * - Resolution
     - Segmentation
     - Samples
     - Codes compared
     - Worst ratio
     - At
     - Segmented over unary, worst at 1 and 2 percent
   * - 6 bits
     - 3 + 3
     - 20,000
     - 54
     - 1.015
     - code 40, 1 percent, segmented
     - 0.981, 1.017
   * - 8 bits
     - 4 + 4
     - 20,000
     - 220
     - 0.984
     - code 108, 1 percent, segmented
     - 1.015, 0.980
   * - 10 bits
     - 5 + 5
     - 4,000
     - 886
     - 1.033
     - code 577, 1 percent, unary
     - 1.053, 1.039
   * - 12 bits (reported)
     - 6 + 6
     - 1,000
     - 3,546
     - 1.061
     - code 3469, 2 percent, segmented
     - 0.930, 0.940

Every gated resolution lies well within 20 percent, and 12 bits does too. The worst ratios grow as the sample count falls, since the sampling error of a sigma from n samples is about 1 / sqrt(2 n), 0.5 percent at 20,000 and 2.2 percent at 1,000, and the worst of hundreds of codes lands a few of those errors out. The segmented and unary runs agree to the same sampling error, which is the relation's claim that segmentation does not change the INL sigma.

.. figure:: relations_inl_sigma.png

   INL sigma of dac8's 4 + 4 segmentation at unit sigmas of 1 and 2 percent. The lines are the relation, the points the brute force, segmented and unary. Made by ``monotrim check design/relations.in.toml`` (``make check``).

.. figure:: relations_rout.png

   Output-resistance bow of 255 cells into 500 ohm. Left the drop across the OUTP load at r0 of 82 and 8.2 MOhm, then OUTN - OUTP at each r0 on a scale of its own. Lines are the relations, circles the nodal solution and crosses ngspice. Made by ``monotrim check design/relations.in.toml`` (``make check``).

Speed
~~~~~

The prediction of every code's INL sigma at 8 bits took 37 us and the brute force of one 20,000-sample run 0.39 s, a ratio of about 10,000, in the run above. ``monotrim check`` prints the ratio it measures each time. It stays out of ``design/relations.json``, which is the same on every run.

Running the check
-----------------

``make check`` runs every check and the proof in about 11 s of CPU, writes ``design/relations.json`` and the two plots, and prints one line per check with its figure, its reference, the ratio and its state. It exits with an error when a gated check misses and no row of ``signoff/pending`` holds it open. The rows are monotrim:relations:random_inl (INL and DNL sigma), monotrim:relations:rout_inl, monotrim:relations:gradient_inl and monotrim:proof:inl_sigma_6bit, 8bit and 10bit, and all six are met and dropped. The yield check has no row and gates from the start. The 12-bit proof and the output resistance at 8.2 MOhm are reported only.

``make test`` runs ``make check`` after pytest. One test runs the same check into a scratch file and requires it to equal the committed ``design/relations.json``, so a stale file fails CI.
