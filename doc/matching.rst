Matching of sg13_hv_nmos
========================

Monotrim sizes the unit source of dac8 from the matching of sg13_hv_nmos. We measure that matching the way a test chip would, on the simulated I-V of single devices from the kit's Monte Carlo, and fit the Pelgrom area law to it. This page describes the measurement, the fit, how the fit compares with the statistics the kit states, and the check of the lecture's current-source relation ("Current Source Mismatch") against a Monte Carlo of the same sources.

Every figure here comes from one run of ``make fit`` on 2026-12-22, which wrote ``design/sg13_hv_nmos_fit.json`` and ``doc/matching_fit.png``. The inputs are in ``design/sg13_hv_nmos_fit.in.toml``.

Measurement
-----------

Each device is a test structure in the linear region. The drain sits at 50 mV and the gate is swept from 0.2 V to 2.0 V in 5 mV steps, at 27 C with the mos_tt_mismatch section of cornerMOShv.lib. From every sample's Id(Vgs) we extract two figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Method
   * - VT
     - maximum-slope linear extrapolation, VT = Vgs(gm max) - Id / gm max - Vds / 2
   * - beta
     - current factor at the same point, gm max / Vds

We never read the model's parameters back. The kit draws its mismatch per instance, so one deck holds 100 devices of each of the nine geometries below, and each deck has its own fixed seed (1101 to 1110). Ten decks give 1,000 samples a geometry. Every device is one finger (ng = 1) with m = 1.

The extraction is held against known shifts in ``tests/test_fit.py``. A delvto of 10 mV set on one nominal device moves its extracted VT by 10.05 mV and leaves beta alone. A factuo of 1.02 moves beta by 1.86 percent at 1 by 1 um, not by 2 percent, because the series resistance takes part of a mobility step.

Shifts only show a method's slope, so the extraction is also held against absolute values. A square-law device with VT = 0.6 V and beta = 200 uA/V2, at the same 50 mV of drain and with a mild mobility degradation of 0.05 /V, gives back VT within 2 mV and beta within 2 percent. Leaving out the Vds / 2 term would put VT 25 mV off, and gm / (2 Vds) would halve beta.

Geometries
----------

The geometries span the model's range (W 0.3 to 10 um a finger, L 0.45 to 10 um), with two short devices at L = 0.45 um and two narrow ones at W = 0.3 um. The sigmas carry their 95 percent chi-square intervals, and the residual is the measured sigma against the fitted one.

.. list-table::
   :header-rows: 1

   * - Geometry
     - W (um)
     - L (um)
     - Area (um2)
     - sigma VT (mV)
     - Residual (%)
     - sigma beta (%)
     - Residual (%)
   * - large
     - 10
     - 10
     - 100
     - 0.68 (0.65 to 0.71)
     - -2.4
     - 0.067 (0.064 to 0.070)
     - +2.6
   * - square_4
     - 4
     - 4
     - 16
     - 1.74 (1.66 to 1.82)
     - -0.2
     - 0.160 (0.154 to 0.168)
     - -1.3
   * - square_2
     - 2
     - 2
     - 4
     - 3.45 (3.30 to 3.60)
     - -1.0
     - 0.328 (0.314 to 0.343)
     - +0.9
   * - square_1
     - 1
     - 1
     - 1
     - 6.91 (6.62 to 7.23)
     - -0.7
     - 0.679 (0.650 to 0.710)
     - +4.4
   * - small
     - 0.5
     - 0.5
     - 0.25
     - 14.44 (13.83 to 15.10)
     - +3.7
     - 1.255 (1.203 to 1.313)
     - -3.4
   * - short_wide
     - 10
     - 0.45
     - 4.5
     - 3.49 (3.34 to 3.65)
     - +6.3
     - 0.880 (0.843 to 0.921)
     - +4.9
   * - short
     - 2
     - 0.45
     - 0.9
     - 7.12 (6.82 to 7.45)
     - -2.9
     - 0.914 (0.875 to 0.955)
     - -5.3
   * - narrow_long
     - 0.3
     - 10
     - 3
     - 3.90 (3.74 to 4.08)
     - -3.0
     - 0.796 (0.763 to 0.833)
     - -1.0
   * - narrow
     - 0.3
     - 2
     - 0.6
     - 9.26 (8.87 to 9.68)
     - +3.0
     - 1.013 (0.971 to 1.060)
     - +1.4

Fit
---

The threshold follows the area law alone, sigma VT = A_VT / sqrt(W L). The current factor gets a width and a length term beside it, (sigma beta / beta)^2 = A_beta^2 / (W L) + (S_W / W)^2 + (S_L / L)^2, because the kit draws an absolute 3 nm spread of W and L on every instance. Both fits are weighted least squares on the variances, each weighted by its own sampling variance. The standard errors are scaled by the reduced chi-square, which is 2.0 for VT and 3.2 for beta, so the errors below are wider than the sampling alone would give.

All four coefficients are single-device figures, the spread of one device around the mean. The sigma of a pair difference is sqrt(2) times larger.

.. list-table::
   :header-rows: 1

   * - Coefficient
     - Fitted
     - Kit
     - Ratio
     - Tolerance
   * - A_VT (mV um)
     - 6.960 +- 0.074
     - 7 (sg13g2_hv_nmos_delvto_mm)
     - 0.994
     - 10 percent, met
   * - A_beta (percent um)
     - 0.489 +- 0.021
     - 0.5 (sg13g2_hv_nmos_factuo_mm)
     - 0.979
     - 10 percent, met
   * - S_W (nm)
     - 2.26 +- 0.10
     - 3 (sg13g2_hv_nmos_dw_mm)
     - 0.75
     - reported only
   * - S_L (nm)
     - 3.63 +- 0.15
     - 3 (sg13g2_hv_nmos_dl_mm)
     - 1.21
     - reported only

The code reads the kit's figures from sg13g2_moshv_mismatch.lib. The two area coefficients land within 2.1 percent of the kit's, well inside the 10 percent the fit is held to.

The width and length terms are not the kit's 3 nm. The width term comes out at 2.26 nm and the length term at 3.63 nm, and the VT of short_wide sits 6.3 percent over the area law. We have not traced these to the model's own width and length dependences, and the kit gives no figure to hold them to, so they are reported and not gated. They describe the extracted current factor of real instances, which is what the sizing needs.

.. image:: matching_fit.png
   :alt: sigma VT and sigma beta against 1 / sqrt(W L), with 95 percent intervals, the fitted law and the kit's line

``make fit`` draws this plot from the json it writes. It puts each geometry's sigma against 1 / sqrt(W L). The lines are the fitted area law and the kit's figure. On the right, the open squares are the full fit with its width and length terms, which is why the short and narrow points sit well above the area line.

Current-source relation
-----------------------

``monotrim/relations.py`` holds the lecture's relation in two forms. Without degeneration, (dI/I)^2 = (dbeta/beta)^2 + (2 dVT / VOV)^2. With a source resistor Rs, both terms are divided by (1 + gm Rs)^2, and the resistor's own relative sigma enters with the weight (gm Rs / (1 + gm Rs))^2. We take VOV as the effective overdrive 2 Id / gm, which makes the threshold term exact to first order.

We hold both against an ngspice Monte Carlo of the same source, a 2.9 by 2.7 um sg13_hv_nmos (the dac8 unit of the first sizing, at 0.3 V of overdrive) at 1.65 V of drain-source voltage, 2,000 samples a case. The relation takes dbeta/beta and dVT from the fitted coefficients. The degenerated source uses the kit's rhigh resistor, 1 um wide, with the res_typ_mismatch section of cornerRES.lib, and its bulk is tied to its source, so gm carries no body term. The resistor's sigma is measured on the same resistor alone in the same run. Nominal copies with mm_ok=0 give the operating point, and copies at 1 mV either side of the gate give the stage transconductance, from which gm and gm Rs follow.

.. list-table::
   :header-rows: 1

   * - Case
     - Id (uA)
     - VOV (V)
     - gm Rs
     - Rs sigma (%)
     - Relation (%)
     - Monte Carlo (%)
     - Error (%)
   * - plain
     - 0.620
     - 0.150
     - 0
     - none
     - 3.324
     - 3.284 (3.185 to 3.389)
     - +1.2
   * - plain
     - 3.962
     - 0.300
     - 0
     - none
     - 1.675
     - 1.664 (1.614 to 1.717)
     - +0.6
   * - plain
     - 20.38
     - 0.600
     - 0
     - none
     - 0.861
     - 0.873 (0.847 to 0.901)
     - -1.3
   * - degenerated, Rs 40.4 kOhm (L 27 um)
     - 3.962
     - 0.301
     - 1.06
     - 1.020
     - 0.965
     - 0.954 (0.925 to 0.984)
     - +1.1
   * - degenerated, Rs 119 kOhm (L 80 um)
     - 3.962
     - 0.303
     - 3.11
     - 0.590
     - 0.602
     - 0.600 (0.582 to 0.619)
     - +0.2

The worst error is 1.3 percent, at 0.6 V of overdrive, against the 10 percent that the check allows. The resistor sigma agrees with a hand figure from the kit's r3_cmc parameters (5 percent um of sheet resistance and 0.01 um^1.5 of width over the 0.96 by 27 um body gives 1.00 percent, and 0.58 percent at 80 um).

Use in dac8
-----------

``design/dac8.in.toml`` names the fit, and ``monotrim size`` takes its four coefficients into ``design/dac8.json``. The unit is sized by the area law first and then grown until the full relation, width and length terms included, meets the target sigma. At 0.3 V of overdrive the 2.9 by 2.7 um unit has a sigma of 1.675 percent against the 1.684 percent target. The kit's own figures gave the same size and 1.677 percent, so the netlist and layout of dac8_msb did not change.

Cost and CI
-----------

The full fit simulates 9,000 devices and 10,000 sources in 21 ngspice runs, one thread a run. On two cores (``taskset -c 0,1 make fit``) it took 147 s of ngspice CPU and 87 s of wall time. A second run of the same command wrote the same json and plot byte for byte, in 159 s of ngspice CPU.

CI does not run the full fit. ``tests/test_fit.py`` runs the same code on the first two seeds only, 200 samples a geometry and 400 a source case, which took 31 s of ngspice CPU and 19 s on two cores. Every committed sigma must lie inside the short run's confidence band. There are 23 bands, 18 geometry sigmas and 5 source cases, so each band is taken at 1 - 0.05 / 23 and the whole set holds at 95 percent. The same file holds the committed fit to its 10 percent tolerances, and a small input in ``tests/cases/fit_small.in.toml`` shows that two runs from the same seed list write the same json.

The short run also holds the current-source relation itself. Each of its five cases must agree with its own 400-sample Monte Carlo within the 10 percent of the check, and the two degenerated cases must sit at gm Rs of 1.06 and 3.11 within 2 percent, at 0.3 V of overdrive. In the run of 2026-12-23 the errors were -1.1, -0.03 and -5.3 percent for the plain sources at 0.15, 0.3 and 0.6 V, and -3.7 and -0.2 percent for the degenerated ones. A sign slip in the loop gain, gm = stage gm / (1 + gm Rs), gives gm Rs = 0.34 and an error near -50 percent, and both tests then fail.
