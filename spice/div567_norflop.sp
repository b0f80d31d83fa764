* TSPC flip-flop with NOR input

* q is NOR(a, b) at the rising edge.
.subckt div567_norflop a b ck q vddd vss
XM1 stack1 a vddd vddd sg13_lv_pmos w=2u l=0.13u ; three in series
XM1b stack1b b stack1 vddd sg13_lv_pmos w=2u l=0.13u
XM2 x ck stack1b vddd sg13_lv_pmos w=2u l=0.13u
XM3 x a vss vss sg13_lv_nmos w=0.5u l=0.13u
XM3b x b vss vss sg13_lv_nmos w=0.5u l=0.13u
XM4 y ck vddd vddd sg13_lv_pmos w=1u l=0.13u
XM5 y x stack2 vss sg13_lv_nmos w=1u l=0.13u
XM6 stack2 ck vss vss sg13_lv_nmos w=1u l=0.13u
XM7 q y vddd vddd sg13_lv_pmos w=1u l=0.13u
XM8 q y stack3 vss sg13_lv_nmos w=0.6u l=0.13u
XM9 stack3 ck vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends div567_norflop
