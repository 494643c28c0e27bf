* dac8 with its loads, supplies and decoder, shared by the static and staircase benches

.csparam vdd={vdd}

VDD VDD 0 {vdd}
IREF VDD IREF 16u
* every MSB cell's trim at code 8, bit 3 set and its complement clear
* The high trim lines take a net of their own, because with .param vdd in the deck ngspice gave the
* VDD nodes past the 100th of this line a new node {vdd} that nothing drove.
Vtrim_high trim_high VDD 0
Xdut VDD 0 IREF OUTP OUTN REF
+ vt0 vt1 vt2 vt3 vt4 vt5 vt6 vt7 vt8 vt9 vt10 vt11 vt12 vt13 vt14
+ vb0 vb1 vb2 vb3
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

* loads, REF's as well, all from VDD so that their currents count in the supply
RP VDD OUTP 500
RN VDD OUTN 500
RREF VDD REF 500

* 10 MHz clock, rising at 50 ns and every 100 ns after
aclock 0 clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[10Meg 10Meg] duty_cycle=0.5

areset [rst_n] reset
.model reset d_source input_file="$ROOT/benches/decoder_reset.txt"

* decoder
* The output order is Verilator's, by port width: b before t, highest bit first.
* With d_cosim's default delay of 1 ns, 33 of 40 mismatch samples stopped with "Timestep too small"
* just as a bridge began its edge. With 0.3 ns every run tried went through.
adecoder [clk rst_n c7 c6 c5 c4 c3 c2 c1 c0]
+ [b3 b2 b1 b0 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] decoder
.model decoder d_cosim simulation="$ROOT/build/rtl/dac8_decoder.so" delay=0.3n

* switch lines at 0 and vdd
abridge [b3 b2 b1 b0 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0]
+ [vb3 vb2 vb1 vb0 vt14 vt13 vt12 vt11 vt10 vt9 vt8 vt7 vt6 vt5 vt4 vt3 vt2 vt1 vt0] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
