* Behavioural stand-ins for the loop bench
* These subcircuits hold ideal sources and XSPICE gates. They serve the
* loop bench while blocks are swapped to transistors, and never enter spice/.

* oscillator, four differential phases at ring levels
.subckt bvco vctrl o1p o1n o2p o2n o3p o3n o4p o4n phi vdda vss f0=2.8e9 kvco=600e6 vc0=0.8
bphase vss phi i={f0 + kvco*(v(vctrl, vss) - vc0)}
cphase phi vss 1
bo1 o1x vss v={v(vdda) - 0.175 + 0.175*tanh(3*sin(6.283185307*v(phi)))}
bo1n o1y vss v={v(vdda) - 0.175 - 0.175*tanh(3*sin(6.283185307*v(phi)))}
bo2 o2x vss v={v(vdda) - 0.175 + 0.175*tanh(3*sin(6.283185307*(v(phi) - 0.125)))}
bo2n o2y vss v={v(vdda) - 0.175 - 0.175*tanh(3*sin(6.283185307*(v(phi) - 0.125)))}
bo3 o3x vss v={v(vdda) - 0.175 + 0.175*tanh(3*sin(6.283185307*(v(phi) - 0.25)))}
bo3n o3y vss v={v(vdda) - 0.175 - 0.175*tanh(3*sin(6.283185307*(v(phi) - 0.25)))}
bo4 o4x vss v={v(vdda) - 0.175 + 0.175*tanh(3*sin(6.283185307*(v(phi) - 0.375)))}
bo4n o4y vss v={v(vdda) - 0.175 - 0.175*tanh(3*sin(6.283185307*(v(phi) - 0.375)))}
r1p o1x o1p 400
r1n o1y o1n 400
r2p o2x o2p 400
r2n o2y o2n 400
r3p o3x o3p 400
r3n o3y o3n 400
r4p o4x o4p 400
r4n o4y o4n 400
.ends bvco

* divider from the oscillator phase, rising where phi/N is whole
.subckt bdivider phi fdiv vddd vss n=28
bfdiv fx vss v={v(vddd)*(0.5 + 0.5*tanh(40*sin(6.283185307*v(phi)/n)))}
rfdiv fx fdiv 100
.ends bdivider

* tri-state PFD with a 200 ps reset delay
.subckt bpfd ref fb en up upb dn dnb vddd vss
aref [ref] [refd] sense
afb [fb] [fbd] sense
aen [en] [end] sense
.model sense adc_bridge(in_low=0.55 in_high=0.6 rise_delay=1p fall_delay=1p)
ahigh one pull
.model pull d_pullup
aset nset low
.model low d_pulldown
aup one refd nset rst upd upbd flop
adn one fbd nset rst dnd dnbd flop
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
aboth [upd dnd] both and2
.model and2 d_and(rise_delay=200p fall_delay=20p)
aoff end off inv1
.model inv1 d_inverter(rise_delay=20p fall_delay=20p)
arst [both off] rst or2
.model or2 d_or(rise_delay=20p fall_delay=20p)
aout [upd upbd dnd dnbd] [up upb dn dnb] drive
.model drive dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends bpfd

* pump, code x 16.5 uA, on while en is high
.subckt bpump up upb dn dnb ic0 ic1 ic2 ic3 ic4 en ibias vctrl vdda vddd vss
bcode code vss v={(v(ic0) + 2*v(ic1) + 4*v(ic2) + 8*v(ic3) + 16*v(ic4))/v(vddd)}
bpump vss vctrl i={16.5e-6*floor(v(code) + 0.5)*(v(en) > 0.6 ? 1 : 0)*(v(up) - v(dn))/1.2}
rload ibias vss 40k
.ends bpump

* bias, ideal currents and levels
.subckt bbias en ib_ring ib_vtoi ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_div1 ib_div2 ib_c2c ib_cp
+ vswing vmid vlo vhi vdda vss
i1 vdda ib_ring 20u
i2 vdda ib_vtoi 20u
i3 vdda ib_buf1 20u
i4 vdda ib_buf2 20u
i5 vdda ib_buf3 20u
i6 vdda ib_buf4 20u
i7 vdda ib_div1 20u
i8 vdda ib_div2 20u
i9 vdda ib_c2c 20u
i10 vdda ib_cp 20u
bswing vswing vss v={v(vdda) - 0.35}
vtapmid vmid vss 0.80
vtaplo vlo vss 0.55
vtaphi vhi vss 1.05
* receiver stand-ins, so an unused output is not left floating
rl1 ib_ring vss 40k
rl2 ib_vtoi vss 40k
rl3 ib_buf1 vss 40k
rl4 ib_buf2 vss 40k
rl5 ib_buf3 vss 40k
rl6 ib_buf4 vss 40k
rl7 ib_div1 vss 40k
rl8 ib_div2 vss 40k
rl9 ib_c2c vss 40k
rl10 ib_cp vss 40k
.ends bbias

* calibration force, switches open
.subckt bvcforce vctrl vz vmid vlo vhi force sel0 sel1 vdda vss
rleak vctrl vss 1e12
.ends bvcforce
