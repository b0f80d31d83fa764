* Ring core

* band bit level shifter
.subckt ring_shift b h vdda vss

* ratioed first stage, since ring_core has no 1.2 V supply for a complement
XMn1 hb b vss vss sg13_hv_nmos w=1u l=0.45u ; pulls down against the weak PMOS from 1.14 V up
XMp1 hb vss vdda vdda sg13_hv_pmos w=0.3u l=4u ; 1 to 2.5 uA while the bit is high

* output inverter
XMn2 h hb vss vss sg13_hv_nmos w=1u l=0.45u
XMp2 h hb vdda vdda sg13_hv_pmos w=2u l=0.45u
.ends ring_shift

.subckt ring_core vtune vtail b0 b1 b2 b3 o1p o1n o2p o2n o3p o3n o4p o4n vdda vss

* band bits to vdda
Xs0 b0 h0 vdda vss ring_shift
Xs1 b1 h1 vdda vss ring_shift
Xs2 b2 h2 vdda vss ring_shift
Xs3 b3 h3 vdda vss ring_shift

* four stages, crossed from stage 4 back to stage 1
* Each stage is two ring_stage cells in parallel: four npn13G2 a side, each its own area draw, halve
* the pair's offset variance, which set two thirds of the I/Q spread with two a side. Both cells
* keep vtoi's replica ratio, so vtune and vtail are unchanged and the stage runs at twice the current.
X1a o4n o4p o1p o1n vtune vtail h0 h1 h2 h3 vdda vss ring_stage
X1b o4n o4p o1p o1n vtune vtail h0 h1 h2 h3 vdda vss ring_stage
X2a o1p o1n o2p o2n vtune vtail h0 h1 h2 h3 vdda vss ring_stage
X2b o1p o1n o2p o2n vtune vtail h0 h1 h2 h3 vdda vss ring_stage
X3a o2p o2n o3p o3n vtune vtail h0 h1 h2 h3 vdda vss ring_stage
X3b o2p o2n o3p o3n vtune vtail h0 h1 h2 h3 vdda vss ring_stage
X4a o3p o3n o4p o4n vtune vtail h0 h1 h2 h3 vdda vss ring_stage
X4b o3p o3n o4p o4n vtune vtail h0 h1 h2 h3 vdda vss ring_stage
.ends ring_core
