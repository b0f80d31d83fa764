two-pole loop with a probe as in vtoi

* the loop in a subcircuit, broken at b by a probe like vtoi's
* From b: -100 with a 1 MHz pole, then 10 with a 100 MHz pole, through 1 kOhm into a, which
* carries 10 kOhm to ground and feeds the 10 kOhm load at b, so T(0) = 1000 x 5/6.
.subckt twopole vss
Vla a b 0
Ila vss b 0
Rl b vss 10k
G1 x vss b vss 1m
R1 x vss 100k
C1 x vss 1.5915494p
G2 vss y x vss 1m
R2 y vss 10k
C2 y vss 159.15494f
E3 y2 vss y vss 1
Ro y2 a 1k
Ra a vss 10k
.ends twopole

x1 0 twopole

.control
set wr_singlescale
set wr_vecnames
alter @v.x1.vla[acmag] = 1
ac dec 40 1e3 1e10
wrdata amp_0_v.txt real(v(x1.a)) imag(v(x1.a)) real(v(x1.b)) imag(v(x1.b))
alter @v.x1.vla[acmag] = 0
alter @i.x1.ila[acmag] = 1
ac dec 40 1e3 1e10
wrdata amp_0_i.txt real(i(v.x1.vla)) imag(i(v.x1.vla))
.endc
.end
