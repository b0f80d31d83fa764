* Force level shifter

* A strong NMOS against a long, weak PMOS pulls low from a 1.14 V input; en in series cuts the static current.
.subckt vcforce_shift in en outn out vdda vss
xn1 outn in mid vss sg13_hv_nmos w=2u l=0.45u
xn2 mid en vss vss sg13_hv_nmos w=2u l=0.45u
xp1 outn in vdda vdda sg13_hv_pmos w=0.3u l=4u ; leaks well under 1 uA with the input high
xin out outn vss vss sg13_hv_nmos w=1u l=0.45u
xip out outn vdda vdda sg13_hv_pmos w=2u l=0.45u
.ends vcforce_shift
