* ring_core, hand-written for tests/test_net_caps.py
.subckt ring_core vtune vtail b0 b1 b2 b3 o1p o1n o2p o2n o3p o3n o4p o4n vdda vss
X0 o1n x1_bn0 cap_cmim l=2.65u w=2.65u
X1 vdda vtune o1p vdda sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.45u pre_layout=0
Cw0 o1p vss 2e-15
Cw1 o1n vss 1.5e-15
Cw2 o2p vdda 3.25e-15
Cw3 o2n vss 8e-16
Cw4 o3p o3n 0.5f
Cw5 o3p vss 4.0e-15
Cw6 o3n vss 7.5e-16
Cw7 o4p vss 2.2e-15
Cw8 o4n 0 1.3fF
Cw9 o1p o2n 2.5e-16
Cw10 o2p__1 o2p 9e-15
Cw11 o2p__1 vss 5e-16
Cw12 vss vdda 7e-15
Rfloat0 net_47_4_0_6 0 1e15
.ends ring_core
