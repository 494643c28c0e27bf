dac8_msb trim bench, trim code 0 to 15 and back to 0

.csparam vdd={vdd}

VDD VDD 0 {vdd}
IREF VDD IREF 16u
Xdut VDD 0 IREF OUTP OUTN OUTP_ON OUTN_ON
+ vtrim0 vtrim1 vtrim2 vtrim3 vtrimn0 vtrimn1 vtrimn2 vtrimn3 dac8_msb

* switch gates, OUTP on
VON_P OUTP_ON 0 {vdd}
VON_N OUTN_ON 0 0

* outputs held at mid swing, so that i(voutp) is the cell current
VOUTP VDD OUTP 0.255
VOUTN VDD OUTN 0.255

* trim bits and complements, one 200 ns slot a code
* At tt every level sat within 0.15 percent of a step of its end value 100 ns into its slot, and
* within 0.11 percent of an operating point at its end. The edges start on the slot grid, without
* the 0.3 ns that d_cosim adds in the block, and the runs at the five corners and of the 40 samples
* at tt went through.
atrim [trim3 trim2 trim1 trim0 trimn3 trimn2 trimn1 trimn0] codes
.model codes d_source input_file="$ROOT/benches/trim_codes.txt"
abridge [trim3 trim2 trim1 trim0 trimn3 trimn2 trimn1 trimn0]
+ [vtrim3 vtrim2 vtrim1 vtrim0 vtrimn3 vtrimn2 vtrimn1 vtrimn0] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

.control
* integration as in the static bench
option reltol = 1e-4
set xtrtol = 3
option method = gear
tran 1n 6.2u 0 50n

* cell current for monotrim.measure, bridge outputs for benches/cost.py
write trim.raw i(voutp)
write bits.raw v(vtrim0) v(vtrim1) v(vtrim2) v(vtrim3) v(vtrimn0) v(vtrimn1) v(vtrimn2) v(vtrimn3)

* cost report, read by benches/cost.py
rusage all
.endc
.end
