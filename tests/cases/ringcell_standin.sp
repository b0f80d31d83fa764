* Stand-in cells for the ring cell deck

* fixed gate voltages and a resistive bias pin
.subckt vtoi vctrl vswing ibias bypass vtune vtail vdda vss
Rbias ibias vss 40k
Vtune vtune vss 0.7
Vtail vtail vss 0.9
.ends vtoi

* linear pair of gain 4 (2 mS into 1 kOhm a side) over a kit tail device
* With latch = 1, node s remembers the sign of the last input beyond about 80 mV and moves the
* tail by some 100 mV, so a point found from scratch differs from the same point reached by the sweep.
.subckt ring_stage inp inn outp outn vtune vtail h0 h1 h2 h3 vdda vss
Rp vdda outp 1k
Rn vdda outn 1k
Gpair outn outp inp inn 2m
XMtail tail vtail vss vss sg13_hv_nmos w=96u l=1u ng=8
Rtail vdda tail {rtail}
Rs s vss 1k
Bs vss s I = {latch} * (2m * tanh(5 * v(s)) + 20m * (v(inp) - v(inn)))
Bt vdda tail I = {latch} * 0.1m * v(s)
.ends ring_stage

* resistive load with its bias pin
.subckt cmlbuf inp inn outp outn ibias vdda vss
Rbias ibias vss 40k
Rp vdda outp 1k
Rn vdda outn 1k
.ends cmlbuf
