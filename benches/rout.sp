dac8 output resistance bench, one cell at a time on OUTP or REF

.csparam vdd={vdd}

VDD VDD 0 {vdd}
IREF VDD IREF 16u
* every MSB cell's trim at code 8, bit 3 set and its complement clear
* The high trim lines take a net of their own, because with .param vdd in the deck ngspice gave the
* VDD nodes past the 100th of this line a new node {vdd} that nothing drove.
Vtrim_high trim_high VDD 0
Xdut VDD 0 IREF OUTP OUTN REF
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ b0 b1 b2 b3
+ 0 0 0 trim_high
+ 0 0 0 trim_high
+ 0 0 0 trim_high
+ 0 0 0 trim_high
+ 0 0 0 trim_high
+ 0 0 0 trim_high
+ 0 0 0 trim_high
+ 0 0 0 trim_high
+ 0 0 0 trim_high
+ 0 0 0 trim_high
+ 0 0 0 trim_high
+ 0 0 0 trim_high
+ 0 0 0 trim_high
+ 0 0 0 trim_high
+ 0 0 0 trim_high
+ trim_high trim_high trim_high 0
+ trim_high trim_high trim_high 0
+ trim_high trim_high trim_high 0
+ trim_high trim_high trim_high 0
+ trim_high trim_high trim_high 0
+ trim_high trim_high trim_high 0
+ trim_high trim_high trim_high 0
+ trim_high trim_high trim_high 0
+ trim_high trim_high trim_high 0
+ trim_high trim_high trim_high 0
+ trim_high trim_high trim_high 0
+ trim_high trim_high trim_high 0
+ trim_high trim_high trim_high 0
+ trim_high trim_high trim_high 0
+ trim_high trim_high trim_high 0
+ dac8

* switch lines, every cell on OUTN
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Vt6 t6 0 0
Vt7 t7 0 0
Vt8 t8 0 0
Vt9 t9 0 0
Vt10 t10 0 0
Vt11 t11 0 0
Vt12 t12 0 0
Vt13 t13 0 0
Vt14 t14 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0

* outputs held at mid swing, hung from VDD
VOUTP VDD OUTP 0.255
VOUTN VDD OUTN 0.255
VREF VDD REF 0.255

.control
* rout is a difference of about 1 nA in 64 uA, which the default reltol leaves 2 percent off
option reltol = 1e-6

* each cell on OUTP in turn, OUTP at VDD, at mid swing and at VDD - 0.51 V
foreach cell t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3
  alter v$cell dc = $&vdd
  dc VOUTP 0 0.51 0.255
  * The braces end the variable's name, which would otherwise take in ".raw".
  write rout_{$cell}.raw i(voutp) i(voutn) i(vref)
  alter v$cell dc = 0
end

* reference cell, always on REF
dc VREF 0 0.51 0.255
write rout_ref.raw i(voutp) i(voutn) i(vref)

* cost report, read by benches/cost.py
rusage all
.endc
.end
