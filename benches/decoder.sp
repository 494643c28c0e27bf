dac8 decoder through d_cosim, all 256 codes

.csparam vdd={vdd}

* 10 MHz clock, rising at 50 ns and every 100 ns after
aclock 0 clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[10Meg 10Meg] duty_cycle=0.5

* code from 255 down to 0, one step a falling clock edge
* Counting down loads 255 first, away from the reset state, and code 0 last after code 1.
ainvert clk clk_n invert
acount0 high clk_n null null up0 c0 toggle
acount1 high c0 null null up1 c1 toggle
acount2 high c1 null null up2 c2 toggle
acount3 high c2 null null up3 c3 toggle
acount4 high c3 null null up4 c4 toggle
acount5 high c4 null null up5 c5 toggle
acount6 high c5 null null up6 c6 toggle
acount7 high c6 null null up7 c7 toggle
ahigh high pullup
.model invert d_inverter
.model toggle d_tff
.model pullup d_pullup

areset [rst_n] reset
.model reset d_source input_file="$ROOT/benches/decoder_reset.txt"

* decoder
* The output order is Verilator's, by port width: b before t, highest bit first.
adecoder [clk rst_n c7 c6 c5 c4 c3 c2 c1 c0]
+ [b3 b2 b1 b0 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] decoder
.model decoder d_cosim simulation="$ROOT/build/rtl/dac8_decoder.so"

* switch lines at 0 and vdd
abridge [b3 b2 b1 b0 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0]
+ [vb3 vb2 vb1 vb0 vt14 vt13 vt12 vt11 vt10 vt9 vt8 vt7 vt6 vt5 vt4 vt3 vt2 vt1 vt0] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

.control
tran 100n 25.6u

* one sample a code at the next falling edge, half a period after the edge that loaded it
linearize
let code = 256 - vector(257)
let samples = length(code)
if samples <> 257
  echo "decoder: no mismatch count, linearize gave $&samples samples and not 257"
  quit
end

* lines that differ from the expected pattern, a count a sample
let upper = floor(code / 16)
let wrong = 0 * code
let j = 0
repeat 15
  let wrong = wrong + ((v(vt$&j) gt vdd / 2) ne (upper gt j))
  let j = j + 1
end
let k = 0
repeat 4
  let bit = floor(code / 2^k) - 2 * floor(code / 2^(k + 1))
  let wrong = wrong + ((v(vb$&k) gt vdd / 2) ne bit)
  let k = k + 1
end

* The first sample is taken before any clock edge, so it holds no code.
let codes = wrong[1,256] gt 0
let mismatches = mean(codes) * length(codes)
echo "mismatches = $&mismatches"

* cost report
rusage all
.endc
.end
