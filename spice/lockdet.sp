* Lock detector

.subckt lockdet up dn ref inwin vddd vss

* buffer the PFD's flip-flop outputs
* up and dn are the PFD's state flops (qup, qdn), ahead of its split into true and complement, so
* this load delays UP and upb alike. One inv_1 on UP and DN themselves moved UP 5.8 ps against upb
* at ss and the lock offset from +7.3 to -27.0 ps, because the pump steers on both. Gates on up and
* dn directly (nor2_2 and and2_1) moved UP 10 ps against upb at tt.
xupn upn up vddd vss sg13g2_inv_1 ; smallest load on the state flop, one gate
xdnn dnn dn vddd vss sg13g2_inv_1 ; as on up, so both flops see the same load

* first edge and both high
xfirst first upn dnn vddd vss sg13g2_nand2_1 ; rises at the earlier of UP and DN
xboth both upn dnn vddd vss sg13g2_nor2_2 ; rises once both are high, nor2_1 left the window 20 ps narrower at ff

* window delay
* The first edge, delayed by two dlygate4sd1 cells, clocks the sample flop, so it reads both pulses
* high only when the second came within the window. This gives about 100 ps at ff and 200 ps at ss.
* A third stage, or dlygate4sd2 in place of one, widened it by 45 ps at ff.
xdelay1 middle first vddd vss sg13g2_dlygate4sd1_1 ; first half of the window delay
xdelay2 sample middle vddd vss sg13g2_dlygate4sd1_1 ; second half, two give about 100 ps at ff

* reference phases
xrefb refb ref vddd vss sg13g2_inv_1 ; one gate on ref, clocks the capture
xrefd refd refb vddd vss sg13g2_inv_1 ; clear one inverter after the capture clock, its hold margin

* sample, cleared while ref is low
* The clear is released two inverters after the rising ref edge, well before the earliest sample
* inside the window, which comes after UP's own delay through the PFD (about 350 ps at tt).
xhit hit sample both refd vddd vss sg13g2_dfrbpq_1 ; smallest kit flop with a clear

* capture on the falling ref edge
* The sample is taken half a reference period after the edge that made it, so inwin is steady around
* every rising clk edge. refb leads the clear by one inverter, which is the capture's hold margin.
xcapture inwin refb hit vddd vddd vss sg13g2_dfrbpq_1 ; drives only the 20 fF route to pll_ctrl

* wire loads
xwup up vss cparasitic c=2f ; branch from the PFD outputs, the detector placed beside the PFD
xwdn dn vss cparasitic c=2f
xwupn upn vss cparasitic c=2f
xwdnn dnn vss cparasitic c=2f
xwfirst first vss cparasitic c=2f
xwmiddle middle vss cparasitic c=2f
xwsample sample vss cparasitic c=3f
xwboth both vss cparasitic c=3f
xwrefb refb vss cparasitic c=3f
xwrefd refd vss cparasitic c=3f
xwhit hit vss cparasitic c=2f
xwinwin inwin vss cparasitic c=20f ; route to pll_ctrl

.ends lockdet
