* rc divider with one transient in its control section
v1 top 0 pulse(0 3.3 0 1n 1n 1 2)
r1 top mid 1k
r2 mid 0 2k
r3 mid out 1k
c1 out 0 1n
.control
tran 10n 10u
write rc_control.raw v(mid) v(out)
rusage all
.endc
.end
