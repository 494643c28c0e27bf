dac8_msb headroom at full scale

VDD VDD 0 {vdd}
IREF VDD IREF 16u
* trim at code 15, where X sits lowest
Xdut VDD 0 IREF OUTP OUTN OUTP_ON OUTN_ON VDD VDD VDD VDD 0 0 0 0 dac8_msb

* OUTP on, OUTN off
VON_P OUTP_ON 0 {vdd}
VON_N OUTN_ON 0 0

* OUTP at the bottom of the full-scale swing, 255 units of 4 uA into 500 ohm
VOUTP VDD OUTP 0.51
VOUTN VDD OUTN 0

.control
save v(OUTP) v(xdut.xcell.x) v(xdut.xcell.y) i(VOUTP) @n.xdut.xcell.xm1a.nsg13_hv_nmos[vdss] @n.xdut.xcell.xm2.nsg13_hv_nmos[vdss] @n.xdut.xcell.xsp.nsg13_hv_nmos[vdss]
op

* drain-source voltage above the model's saturation voltage
let m1_margin_v = v(xdut.xcell.x) - @n.xdut.xcell.xm1a.nsg13_hv_nmos[vdss]
let m2_margin_v = v(xdut.xcell.y) - v(xdut.xcell.x) - @n.xdut.xcell.xm2.nsg13_hv_nmos[vdss]
let switch_margin_v = v(OUTP) - v(xdut.xcell.y) - @n.xdut.xcell.xsp.nsg13_hv_nmos[vdss]
let x_v = v(xdut.xcell.x)
let y_v = v(xdut.xcell.y)
let unit_ua = i(VOUTP) / 16 * 1e6
echo "m1_margin_v = $&m1_margin_v"
echo "m2_margin_v = $&m2_margin_v"
echo "switch_margin_v = $&switch_margin_v"
echo "x_v = $&x_v"
echo "y_v = $&y_v"
echo "unit_ua = $&unit_ua"
.endc
.end
