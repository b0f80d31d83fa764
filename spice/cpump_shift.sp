* Pump level shifter

.subckt cpump_shift in inb out outb vdda vss
xn1 outb in vss vss sg13_hv_nmos w=2u l=0.45u ; flips against the PMOS from a 1.14 V input at ss
xn2 out inb vss vss sg13_hv_nmos w=2u l=0.45u
xp1 outb out vdda vdda sg13_hv_pmos w=0.6u l=0.45u
xp2 out outb vdda vdda sg13_hv_pmos w=0.6u l=0.45u
.ends cpump_shift
