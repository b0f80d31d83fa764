* Force switch

.subckt vcforce_gate a b on off well vss wn=2u wp=4u
xn a on b vss sg13_hv_nmos w={wn} l=0.45u
xp a off b well sg13_hv_pmos w={wp} l=0.45u
.ends vcforce_gate
