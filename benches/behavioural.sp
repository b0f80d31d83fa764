* Behavioural stand-ins for the settling run
* These subcircuits hold ideal sources. They serve the loop bench's settling
* run in place of vtoi, the ring, the buffers and the dividers, and never
* enter spice/.

* oscillator and dividers, fitted at the corner
* f(v) = fc + k1 (v - v0) + k2 (v - v0)^2 of the chosen band, behind vtoi's
* pole tp. Only the excess phase over N x fref is integrated, in ring cycles,
* so the node stays near zero and keeps its precision over a long run.
* The integrator's source is off at the operating point, where the 1 F node
* has no DC path but the bench's rshunt.
.subckt bosc vctrl fdiv vddd vss n=28 fref=1e8 fc=2.8e9 v0=0.8 k1=800e6 k2=0 tp=2.6e-9 tf=5e-9 sharp=40
bvin vin vss v={v(vctrl, vss)}
rpole vin vf 1k
cpole vf vss {tp/1k}
bexcess vss excess i={time > 0 ? fc + k1*(v(vf, vss) - v0) + k2*(v(vf, vss) - v0)*(v(vf, vss) - v0) - n*fref : 0}
cexcess excess vss 1

* divided edge where the divided phase is whole, through 100 Ohm
* sharp sets the edge: its 20 to 80 % rise takes ln(4)/(2 pi fref sharp), fitted to the divider's fdiv.
bfdiv fx vss v={v(vddd, vss)*(0.5 + 0.5*tanh(sharp*sin(6.283185307*(fref*(time - tf) + v(excess, vss)/n))))}
rfdiv fx fdiv 100
.ends bosc

* bias output receiver
* A diode-connected copy of the receiving mirror's reference (div2's XMref),
* on each bias output whose block the settling run leaves out.
.subckt breceiver in vss
xm in in vss vss sg13_hv_nmos w=10u l=1u ng=2
.ends breceiver
