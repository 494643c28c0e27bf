dac8 dynamic bench, full-scale and mid-code steps

.include dac8_bench.inc

* codes 0, 255, 0, 127, 128, 127, one 100 ns slot each
acode [c7 c6 c5 c4 c3 c2 c1 c0] codes
.model codes d_source input_file="$ROOT/benches/dynamic_codes.txt"

.control
option reltol = 1e-4
tran 1n 650n 0 1n

* steps for monotrim.measure, lines for benches/cost.py
write dynamic.raw v(outp) v(outn) i(vdd)
write lines.raw v(vt0) v(vt1) v(vt2) v(vt3) v(vt4) v(vt5) v(vt6) v(vt7) v(vt8) v(vt9) v(vt10) v(vt11) v(vt12) v(vt13) v(vt14) v(vb0) v(vb1) v(vb2) v(vb3)

* cost report, read by benches/cost.py
rusage all
.endc
.end
