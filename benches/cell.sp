dac8_msb cell bench

VDD VDD 0 {vdd}
IREF VDD IREF 16u
* trim at code 8, the code of the raw transfer
Xdut VDD 0 IREF OUTP OUTN OUTP_ON OUTN_ON 0 0 0 VDD VDD VDD VDD 0 dac8_msb

* switch gates, OUTP on
VON_P OUTP_ON 0 {vdd}
VON_N OUTN_ON 0 0

* outputs held below VDD
VOUTP VDD OUTP 0.255
VOUTN VDD OUTN 0.255

.control
* rout is a difference of about 1 nA in 64 uA, which the default reltol leaves 2 percent off
option reltol = 1e-6
* output at VDD, at mid swing and at VDD - 0.51 V
dc VOUTP 0 0.51 0.255
let i_high = i(VOUTP)[0]
let i_mid = i(VOUTP)[1]
let i_low = i(VOUTP)[2]
let unit_ua = i_mid / 16 * 1e6
let rout_unit_mohm = (i_low + i_high) / 2 * 0.51 / (i_high - i_low) / 4e-6 / 1e6
let i_low_ua = i_low * 1e6
let delta_na = (i_high - i_low) * 1e9
echo "unit_ua = $&unit_ua"
echo "rout_unit_mohm = $&rout_unit_mohm"
echo "i_low_ua = $&i_low_ua"
echo "delta_na = $&delta_na"

* cell on OUTN, where calibration parks every cell but the one it measures through OUTP
let gate_high = v(VDD)[0]
alter VON_P dc = 0
alter VON_N dc = gate_high
op
let outn_ua = i(VOUTN) * 1e6
let leak_outp_na = abs(i(VOUTP)) * 1e9
echo "outn_ua = $&outn_ua"
echo "leak_outp_na = $&leak_outp_na"

* cost report, read by benches/cost.py
rusage all
.endc
.end
