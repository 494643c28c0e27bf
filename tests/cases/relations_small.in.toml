# A short monotrim check for tests: one 6-bit proof case, small yield and gradient runs

[proof]
unit_sigmas_pct = [1.0, 2.0]
plot_bits = 6

[[proof.case]]
bits = 6
thermometer_bits = 3
samples = 400
seed = 6100

[yield]
bits = 6
thermometer_bits = 3
samples = 400
seed = 8200
inl_limit_lsb = 0.5
unit_sigmas_pct = [2.0]
design = "design/dac8.json"

[output_resistance]
units = 31
load_ohm = 500
rout_ohm = 82e6
weak_rout_ohm = 8.2e6
unit_current_ua = 4
vdd = 3.3

[gradient]
bits = 6
total_pct = 1.0
