dac8_msb switching bench

VDD VDD 0 {vdd}
IREF VDD IREF 16u
Xdut VDD 0 IREF OUTP OUTN CAL OUTP_ON OUTN_ON CAL_ON dac8_msb

* loads
RP VDD OUTP 500
RN VDD OUTN 500
VCAL VDD CAL 0.25

* switch gates, make before break by 0.3 ns
VON_P OUTP_ON 0 PULSE(0 {vdd} 20n 0.2n 0.2n 100n 200n)
VON_N OUTN_ON 0 PULSE({vdd} 0 20.3n 0.2n 0.2n 99.4n 200n)
VON_C CAL_ON 0 0

.control
tran 20p 200n 0 50p
meas tran final_on avg v(OUTP) from=100n to=118n
meas tran final_off avg v(OUTP) from=190n to=200n
* half an LSB at the output is 2 uA into 500 ohm
let band = 4e-6 * 500 / 2

* last time point outside the band after each edge, to the 50 ps step
let on_window = (time ge 20n) * (time le 118n)
let off_window = (time ge 120n) * (time le 200n)
let on_outside = on_window * (abs(v(OUTP) - final_on) gt band)
let off_outside = off_window * (abs(v(OUTP) - final_off) gt band)
let settle_on_ns = (vecmax(on_outside * time) - 20n) * 1e9
let settle_off_ns = (vecmax(off_outside * time) - 120n) * 1e9
let step_mv = (final_off - final_on) * 1e3
echo "settle_on_ns = $&settle_on_ns"
echo "settle_off_ns = $&settle_off_ns"
echo "step_mv = $&step_mv"

* cost report, read by benches/cost.py
rusage all
.endc
.end
