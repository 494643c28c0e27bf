dac8 staircase bench, all 256 codes

.include dac8_bench.inc

* codes 0 to 255, one 100 ns slot each
acode [c7 c6 c5 c4 c3 c2 c1 c0] codes
.model codes d_source input_file="$ROOT/benches/staircase_codes.txt"

.control
* Each level must sit within 0.004 LSB of its operating point at every corner. With xtrtol 3 and the
* run ended one slot after its last sample, the worst of 21 levels at five corners was 0.0026 LSB.
* trtol itself does nothing here, since ngspice lowers it to 1 for any circuit with XSPICE devices.
option reltol = 1e-4
set xtrtol = 3
* Gear as in the static bench, whose levels this staircase checks
option method = gear
tran 1n 25.75u 0 50n

* levels for monotrim.measure, lines for benches/cost.py
write staircase.raw v(outp) v(outn) i(vdd)
write lines.raw v(vt0) v(vt1) v(vt2) v(vt3) v(vt4) v(vt5) v(vt6) v(vt7) v(vt8) v(vt9) v(vt10) v(vt11) v(vt12) v(vt13) v(vt14) v(vb0) v(vb1) v(vb2) v(vb3)

* cost report, read by benches/cost.py
rusage all
.endc
.end
