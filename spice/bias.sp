* Bias and bandgap reference

.subckt bias en ib_ring ib_vtoi ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_div1 ib_div2 ib_c2c ib_cp
+ vswing vmid vlo vhi vdda vss

* enable level shift
XMls dis en vss vss sg13_hv_nmos w=2u l=1u ; beats the keeper with en at 1.14 V
XMkeep dis vss vdda vdda sg13_hv_pmos w=1u l=20u ; weak keeper, the shifter draws under 1 uA when on
XMonn on dis vss vss sg13_hv_nmos w=1u l=1u
XMonp on dis vdda vdda sg13_hv_pmos w=2u l=1u

* off switches
XMoff pg on vdda vdda sg13_hv_pmos w=2u l=1u ; lifts pg to vdda, so every mirror is off
XMoffc pgc on vdda vdda sg13_hv_pmos w=2u l=1u

* start-up
* Release is taken from a copy of the Q1 current rather than from the mirror current. With both
* bipolars off the core also balances (VA = VB on R1 alone), and a sweep at ss settled there at half current.
XQ3 s1 a vss vss npn13G2 Nx=1 ; same as Q1
XMs1 s1 s1 vdda vdda sg13_hv_pmos w=4u l=2u ; keeps the Q3 collector within 0.2 V of its base
XMs2 x s1 vdda vdda sg13_hv_pmos w=16u l=2u ; four times XMs1, so a running core beats the keeper threefold
XMxk x vdda vss vss sg13_hv_nmos w=1u l=40u ; keeper, 1 to 3 uA over the corners
XMkp1 k1 dis vdda vdda sg13_hv_pmos w=2u l=1u
XMkp2 kick x k1 vdda sg13_hv_pmos w=2u l=1u
XMkn1 kick x vss vss sg13_hv_nmos w=1u l=1u
XMkn2 kick dis vss vss sg13_hv_nmos w=1u l=1u
XMst pg kick vss vss sg13_hv_nmos w=1u l=5u ; weak, so pg is not overdriven before release

* core mirror
XMa a pg vdda vdda sg13_hv_pmos w=12u l=2u ; half unit, 10 uA at |Vgs| near 1.0 V
XMb b pg vdda vdda sg13_hv_pmos w=12u l=2u

* core, 1 to 8 emitters
XQ1 a a vss vss npn13G2 Nx=1 ; unit emitter, centre of a 3 x 3 array
XQ2a q2 q2 vss vss npn13G2 Nx=1
XQ2b q2 q2 vss vss npn13G2 Nx=1
XQ2c q2 q2 vss vss npn13G2 Nx=1
XQ2d q2 q2 vss vss npn13G2 Nx=1
XQ2e q2 q2 vss vss npn13G2 Nx=1
XQ2f q2 q2 vss vss npn13G2 Nx=1
XQ2g q2 q2 vss vss npn13G2 Nx=1
XQ2h q2 q2 vss vss npn13G2 Nx=1
XR0 b q2 vss rppd w=1u l=64.2u ; 16.6 kOhm, length set for the flattest vref at tt
XR1a a at vss rppd w=1u l=202.5u ; 104 kOhm a side, so each branch carries Vbg/R1 = 10 uA
XR1b at vss vss rppd w=1u l=202.5u ; midpoint tap keeps the amplifier inputs at Vbe/2
XR1c b bt vss rppd w=1u l=202.5u
XR1d bt vss vss rppd w=1u l=202.5u

* core amplifier
XMt1 t1 pg vdda vdda sg13_hv_pmos w=12u l=2u ; half unit, 10 uA tail
XMi1 d1 at t1 t1 sg13_hv_pmos w=20u l=2u ; bulk on the tail, large area for low offset
XMi2 d2 bt t1 t1 sg13_hv_pmos w=20u l=2u
XMd1 d1 d1 vss vss sg13_hv_nmos w=16u l=2u ; low Vgs keeps the input pair saturated at 110 C
XMd2 d2 d2 vss vss sg13_hv_nmos w=16u l=2u
XMm1 p1 d1 vss vss sg13_hv_nmos w=16u l=2u
XMm2 pg d2 vss vss sg13_hv_nmos w=16u l=2u
XMp1 p1 p1 vdda vdda sg13_hv_pmos w=6u l=2u ; quarter unit at 5 uA, so p1 sits at pg and the offset cancels
XMp2 pg p1 vdda vdda sg13_hv_pmos w=6u l=2u
XCpg pg vdda cap_cmim w=36u l=36u ; 1.9 pF, dominant pole, and pg follows vdda

* reference voltage
XMref vref pg vdda vdda sg13_hv_pmos w=12u l=2u
XR2a vref vcp vss rppd w=1u l=307.7u ; string as long as R1, so vref is Vbg
XR2b vcp vss vss rppd w=1u l=97.3u ; 0.25 V tap for the rsil converter

* rsil converter
XMt2 t2 pg vdda vdda sg13_hv_pmos w=12u l=2u ; same amplifier as the core
XMi3 d3 vcp t2 t2 sg13_hv_pmos w=20u l=2u
XMi4 d4 vr t2 t2 sg13_hv_pmos w=20u l=2u
XMd3 d3 d3 vss vss sg13_hv_nmos w=16u l=2u
XMd4 d4 d4 vss vss sg13_hv_nmos w=16u l=2u
XMm3 p3 d3 vss vss sg13_hv_nmos w=16u l=2u
XMm4 pgc d4 vss vss sg13_hv_nmos w=16u l=2u
XMp3 p3 p3 vdda vdda sg13_hv_pmos w=6u l=2u
XMp4 pgc p3 vdda vdda sg13_hv_pmos w=6u l=2u
XMc vr pgc vdda vdda sg13_hv_pmos w=48u l=2u ng=4 ; two units, 40 uA
XRs1 vr rs1 vss rsil w=1u l=226.3u ; 6.25 kOhm in four pieces, 0.25 V at 40 uA
XRs2 rs1 rs2 vss rsil w=1u l=226.3u
XRs3 rs2 rs3 vss rsil w=1u l=226.3u
XRs4 rs3 vss vss rsil w=1u l=226.3u
XCpgc pgc vdda cap_cmim w=26u l=26u ; 1 pF

* swing reference
XMsw nd pg vdda vdda sg13_hv_pmos w=12u l=2u
XMnd nd nd vss vss sg13_hv_nmos w=16u l=8u ; long, so the sink at 1.45 V copies within 1%
XMns vswing nd vss vss sg13_hv_nmos w=16u l=8u
XRsw vdda vswing vss rppd w=1u l=135.3u ; 0.35 V at 10 uA
XCsw vswing vdda cap_cmim w=26u l=26u ; 1 pF, vswing follows vdda at high frequency

* mid, low and high taps
XMlad vhi pg vdda vdda sg13_hv_pmos w=12u l=2u
XRl1 vhi vmid vss rppd w=1u l=97.3u ; 25 kOhm, 0.25 V a step
XRl2 vmid vlo vss rppd w=1u l=97.3u
XRl3 vlo vss vss rppd w=1u l=214.0u

* outputs, 20 uA each
XMo1 ib_ring pg vdda vdda sg13_hv_pmos w=24u l=2u ng=2 ; unit, two half-unit fingers
XMo2 ib_vtoi pg vdda vdda sg13_hv_pmos w=24u l=2u ng=2
XMo3 ib_buf1 pg vdda vdda sg13_hv_pmos w=24u l=2u ng=2
XMo4 ib_buf2 pg vdda vdda sg13_hv_pmos w=24u l=2u ng=2
XMo5 ib_buf3 pg vdda vdda sg13_hv_pmos w=24u l=2u ng=2
XMo6 ib_buf4 pg vdda vdda sg13_hv_pmos w=24u l=2u ng=2
XMo7 ib_div1 pg vdda vdda sg13_hv_pmos w=24u l=2u ng=2
XMo8 ib_div2 pg vdda vdda sg13_hv_pmos w=24u l=2u ng=2
XMo9 ib_c2c pg vdda vdda sg13_hv_pmos w=24u l=2u ng=2
XMo10 ib_cp pgc vdda vdda sg13_hv_pmos w=24u l=2u ng=2 ; half the rsil converter current

* wire loads
XCw1 pg vss cparasitic c=25f
XCw2 pgc vss cparasitic c=5f
XCw3 a vss cparasitic c=3f
XCw4 b vss cparasitic c=3f
XCw5 at vss cparasitic c=2f
XCw6 bt vss cparasitic c=2f
XCw7 q2 vss cparasitic c=3f
XCw8 vref vss cparasitic c=3f
XCw9 vcp vss cparasitic c=2f
XCw10 vr vss cparasitic c=5f
XCw11 nd vss cparasitic c=3f
XCw12 kick vss cparasitic c=2f
XCw13 x vss cparasitic c=2f
XCw14 s1 vss cparasitic c=2f
XCw15 dis vss cparasitic c=2f
XCw16 on vss cparasitic c=3f
XCw17 en vss cparasitic c=3f
XCw18 vswing vss cparasitic c=10f
XCw19 vmid vss cparasitic c=10f
XCw20 vlo vss cparasitic c=10f
XCw21 vhi vss cparasitic c=10f
XCw22 ib_ring vss cparasitic c=10f
XCw23 ib_vtoi vss cparasitic c=10f
XCw24 ib_buf1 vss cparasitic c=10f
XCw25 ib_buf2 vss cparasitic c=10f
XCw26 ib_buf3 vss cparasitic c=10f
XCw27 ib_buf4 vss cparasitic c=10f
XCw28 ib_div1 vss cparasitic c=10f
XCw29 ib_div2 vss cparasitic c=10f
XCw30 ib_c2c vss cparasitic c=10f
XCw31 ib_cp vss cparasitic c=10f

.ends bias
