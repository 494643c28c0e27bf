* Output resistance bow of {{ units }} cells steered between two loads
* Testbench only: ideal current sources, ideal resistors and switches stand in for the cells.

.param iunit={{ unit_current_a }}
vsupply vdd 0 {{ vdd }}
rloadp vdd outp {{ load_ohm }}
rloadn vdd outn {{ load_ohm }}

* code sweep, cell j on for codes above j
* The switches' 100 ohm adds 1.2e-6 to r0 and keeps the matrix within ngspice's precision.
* At 1 milliohm the differential bow came out 6 percent off the nodal solution, at 1 ohm 0.3 percent.
vcode code 0 0
.model steer sw vt=0 vh=0 ron=100 roff=1e15
{% for cell in range(units) %}
vthreshold{{ cell }} threshold{{ cell }} 0 {{ cell + 0.5 }}
icell{{ cell }} tail{{ cell }} 0 {iunit}
rcell{{ cell }} tail{{ cell }} 0 {{ rout_ohm }}
sonp{{ cell }} tail{{ cell }} outp code threshold{{ cell }} steer
sonn{{ cell }} tail{{ cell }} outn threshold{{ cell }} code steer
{% endfor %}

.save v(outp) v(outn)
.dc vcode 0 {{ units }} 1
.end
