* Tekquad top level

.subckt tekquad ref fdiv inwin bias_en bypass loop_en b0 b1 b2 b3 ic0 ic1 ic2 ic3 ic4 nsel0 nsel1
+ force sel0 sel1 ip in qp qn vctrl vdda vddd vss

* bias
xbias bias_en ib_ring ib_vtoi ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_div1 ib_div2 ib_c2c ib_cp
+ vswing vmid vlo vhi vdda vss bias

* oscillator
xvtoi vctrl vswing ib_vtoi bypass vtune vtail vdda vss vtoi
xring vtune vtail b0 b1 b2 b3 o1p o1n o2p o2n o3p o3n o4p o4n vdda vss ring_core

* phase buffers, stage 1 is I and stage 3 is Q
xbuf1 o1p o1n ip in ib_buf1 vdda vss cmlbuf
xbuf2 o2p o2n c2p c2n ib_buf2 vdda vss cmlbuf
xbuf3 o3p o3n qp qn ib_buf3 vdda vss cmlbuf
xbuf4 o4p o4n c4p c4n ib_buf4 vdda vss cmlbuf

* feedback divider, N = 4 x (5, 6 or 7)
xdiv1 c2p c2n d1p d1n ib_div1 vdda vss div2
xdiv2 d1p d1n d2p d2n ib_div2 vdda vss div2
xdummy c4p c4n ib_ring vdda vss div2_dummy
xc2c d2p d2n ck ib_c2c vdda vddd vss cml2cmos
xdiv567 ck nsel0 nsel1 fdiv vddd vss div567

* phase detector, pump and filter
* The pump's arrays are enabled with the bias, not with the loop, so they have settled by release.
* Switching them on with loop_en left a charge offset that grew for over 80 ns (-33 fC a cycle at tt).
xpfd ref fdiv loop_en up upb dn dnb qup qdn vddd vss pfd
xpump up upb dn dnb ic0 ic1 ic2 ic3 ic4 bias_en ib_cp vctrl vdda vddd vss cpump
xfilter vctrl vz vss lfilter
xforce vctrl vz vmid vlo vhi force sel0 sel1 vdda vss vcforce

* lock detector
xlockdet qup qdn ref inwin vddd vss lockdet
.ends tekquad
