* TSPC flip-flop

* q is the inverse of d at the rising edge.
.subckt div567_flop d ck q vddd vss
XM1 stack1 d vddd vddd sg13_lv_pmos w=1u l=0.13u ; two in series, twice the NMOS
XM2 x ck stack1 vddd sg13_lv_pmos w=1u l=0.13u
XM3 x d vss vss sg13_lv_nmos w=0.5u l=0.13u
XM4 y ck vddd vddd sg13_lv_pmos w=1u l=0.13u
XM5 y x stack2 vss sg13_lv_nmos w=1u l=0.13u ; strong evaluate keeps the dip on a held-high q small
XM6 stack2 ck vss vss sg13_lv_nmos w=1u l=0.13u
XM7 q y vddd vddd sg13_lv_pmos w=1u l=0.13u
XM8 q y stack3 vss sg13_lv_nmos w=0.6u l=0.13u ; weaker than XM5 and XM6 for the same reason
XM9 stack3 ck vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends div567_flop
