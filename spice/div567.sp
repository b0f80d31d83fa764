* Divide by 5, 6 or 7

.subckt div567 ck nsel0 nsel1 fdiv vddd vss

* Shift register with a NOR feedback. With s1 to s4 the stored bits, flops 2 and 4 hold
* the inverse (q2 = not s2, q4 = not s4) and s1 takes NOR(s3, tap). Every one of the 16
* states joins the count within 5 clocks, in each setting of nsel.
Xflop1 q3 tap ck q1 vddd vss div567_norflop
Xflop2 q1 ck q2 vddd vss div567_flop
Xflop3 q2 ck q3 vddd vss div567_flop
Xflop4 q3 ck q4 vddd vss div567_flop

* tap select: s2 for 5, s2 and not s1 for 6, s4 for 7 and for nsel 11
XMselp nsel1b nsel1 vddd vddd sg13_lv_pmos w=0.5u l=0.13u
XMseln nsel1b nsel1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMt2n tap nsel1b t2 vss sg13_lv_nmos w=0.6u l=0.13u ; two in series
XMt2m t2 q2 vss vss sg13_lv_nmos w=0.6u l=0.13u
XMt1n tap nsel0 t1 vss sg13_lv_nmos w=0.6u l=0.13u
XMt1m t1 q1 vss vss sg13_lv_nmos w=0.6u l=0.13u
XMt4n tap nsel1 t4 vss sg13_lv_nmos w=0.6u l=0.13u
XMt4m t4 q4 vss vss sg13_lv_nmos w=0.6u l=0.13u
XMu2a u2 nsel1b vddd vddd sg13_lv_pmos w=1.5u l=0.13u ; three in series
XMu2b u2 q2 vddd vddd sg13_lv_pmos w=1.5u l=0.13u
XMu1a u1 nsel0 u2 vddd sg13_lv_pmos w=1.5u l=0.13u
XMu1b u1 q1 u2 vddd sg13_lv_pmos w=1.5u l=0.13u
XMu4a tap nsel1 u1 vddd sg13_lv_pmos w=1.5u l=0.13u
XMu4b tap q4 u1 vddd sg13_lv_pmos w=1.5u l=0.13u

* Take fdiv from flop 1 in every ratio, so the clock-to-fdiv delay does not change with nsel.
Xbuf1 q1b q1 vddd vss sg13g2_inv_1
Xbuf2 fdiv q1b vddd vss sg13g2_inv_2

* wire loads
Xwireck ck vss cparasitic c=5f
Xwireq1 q1 vss cparasitic c=2f
Xwireq2 q2 vss cparasitic c=1f
Xwireq3 q3 vss cparasitic c=2f
Xwireq4 q4 vss cparasitic c=1f
Xwiretap tap vss cparasitic c=1f
Xwirefdiv fdiv vss cparasitic c=5f

.ends div567
