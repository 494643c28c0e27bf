# A small fit input for the repeatability test: three areas, few samples

[run]
model = "sg13_hv_nmos"
process = "tt"
temp_c = 27
devices_per_deck = 20
seeds = [71, 72]
short_seeds = 1

[measure]
drain_v = 0.05
gate_start_v = 0.2
gate_stop_v = 2.0
gate_step_v = 0.005

[[geometry]]
name = "large"
w_um = 4
l_um = 4

[[geometry]]
name = "square_1"
w_um = 1
l_um = 1

[[geometry]]
name = "short"
w_um = 2
l_um = 0.45

[[geometry]]
name = "narrow"
w_um = 0.3
l_um = 2

[source]
w_um = 2.9
l_um = 2.7
drain_v = 1.65
overdrives_v = [0.3]
devices_per_deck = 20

[degeneration]
overdrive_v = 0.3
resistor = "rhigh"
resistor_w_um = 1
resistor_l_um = [27]
