dac8 static bench, the 21 codes that isolate every cell

.include dac8_bench.inc

* codes 0, 1, 2, 4, 8, 16 m and 255, one 100 ns slot each
acode [c7 c6 c5 c4 c3 c2 c1 c0] codes
.model codes d_source input_file="$ROOT/benches/static_codes.txt"

.control
* Each level must sit within 0.004 LSB of its operating point at every corner. With xtrtol 3 and the
* run ended one slot after its last sample, the worst of 21 levels at five corners was 0.0016 LSB.
* trtol itself does nothing here, since ngspice lowers it to 1 for any circuit with XSPICE devices.
* Gear integration, because with the narrow unit the trapezoidal rule rang point to point on the
* settled outputs by 0.12 mV, 0.016 LSB at code 255.
option reltol = 1e-4
set xtrtol = 3
option method = gear
tran 1n 2.25u 0 50n

* levels for monotrim.measure, lines for benches/cost.py
write static.raw v(outp) v(outn) i(vdd)
write lines.raw v(vt0) v(vt1) v(vt2) v(vt3) v(vt4) v(vt5) v(vt6) v(vt7) v(vt8) v(vt9) v(vt10) v(vt11) v(vt12) v(vt13) v(vt14) v(vb0) v(vb1) v(vb2) v(vb3)

* cost report, read by benches/cost.py
rusage all
.endc
.end
