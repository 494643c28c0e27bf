dac8_msb switching bench

.param t_on=20n t_off=120n period=200n edge=0.2n overlap=0.3n
.csparam t_on={t_on}
.csparam t_off={t_off}
.csparam period={period}

VDD VDD 0 {vdd}
IREF VDD IREF 16u
* trim at code 8, the code of the raw transfer
Xdut VDD 0 IREF OUTP OUTN OUTP_ON OUTN_ON 0 0 0 VDD VDD VDD VDD 0 dac8_msb

* loads
RP VDD OUTP 500
RN VDD OUTN 500

* switch gates, make before break
* The gate that turns on starts at t_on or t_off, the one that turns off follows by the overlap.
VON_P OUTP_ON 0 PULSE(0 {vdd} {t_on} {edge} {edge} {t_off + overlap - t_on - edge} {period})
VON_N OUTN_ON 0 PULSE({vdd} 0 {t_on + overlap} {edge} {edge} {t_off - t_on - overlap - edge} {period})

.control
tran 20p 200n 0 50p

* stimulus as the simulator saw it, for benches/cost.py
write stimulus.raw v(OUTP_ON) v(OUTN_ON)

* final levels, the last 18 ns before each next edge
let on_from = t_off - 20n
let on_to = t_off - 2n
let off_from = period - 20n
let off_to = period - 2n
meas tran final_on avg v(OUTP) from=$&on_from to=$&on_to
meas tran final_off avg v(OUTP) from=$&off_from to=$&off_to

* half an LSB at the output is 2 uA into 500 ohm
let band = 4e-6 * 500 / 2
let step_mv = (final_off - final_on) * 1e3
let step_bands = abs(final_off - final_on) / band

* last time point outside the band after each edge, to the 50 ps step
let on_outside = (time ge t_on) * (time lt on_from) * (abs(v(OUTP) - final_on) gt band)
let off_outside = (time ge t_off) * (time lt off_from) * (abs(v(OUTP) - final_off) gt band)
let last_on = vecmax(on_outside * time)
let last_off = vecmax(off_outside * time)
let settle_on_ns = (last_on - t_on) * 1e9
let settle_off_ns = (last_off - t_off) * 1e9
echo "step_mv = $&step_mv"

* A figure only when the step is many bands tall, each edge leaves the band,
* and the output is back inside it before its final level is taken.
let decided = (step_bands ge 10) * (vecmax(on_outside) gt 0) * (vecmax(off_outside) gt 0)
let decided = decided * (last_on lt on_from - 1n) * (last_off lt off_from - 1n)
if decided
  echo "settle_on_ns = $&settle_on_ns"
  echo "settle_off_ns = $&settle_off_ns"
else
  echo "switching: no settling figure, the step is $&step_bands bands or an edge did not settle before its final level"
end

* cost report, read by benches/cost.py
rusage all
.endc
.end
