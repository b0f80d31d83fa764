ringcell: one ring stage between a driving stage and its loads

* supplies and bias
Vdda vdda 0 {vdd}
Vlevel vctrl ctrlpath 0.8
Vswing vswing 0 {vdd-0.35}
Ivtoi vdda ibvtoi 20u
Ibuf vdda ibbuf 20u
.nodeset v(ibvtoi)=0.8 v(ibbuf)=0.8
Xvtoi vctrl vswing ibvtoi vtune vtail vdda 0 vtoi

* driving stage with balanced inputs, so the cell sees the ring's own common mode
Vcm cm 0 {vdd-0.175}
Xdrv cm cm drvp drvn vtune vtail 0 0 0 0 vdda 0 ring_stage

* half the differential input on each side
Vhalf inp halfpath 0
Ehalf inn drvn inp drvp -1

* one path through the control window and the input swing, parked at -1 for the gain sweep
* At each control voltage the input goes 0, +0.35, -0.35 and back to 0 V in 12.5 mV steps, so no DC point is far from the last.
Vpath path 0 -1
Bctrl ctrlpath 0 V = pwl(v(path), -1, 0, 0, 0.3, 112, 0.3, 117, 0.55, 229, 0.55, 234, 0.8, 346, 0.8,
+ 351, 1.05, 463, 1.05, 468, 1.3, 580, 1.3)
Bhalf halfpath drvp V = pwl(v(path), -1, 0, 0, 0, 28, 0.175, 84, -0.175, 112, 0, 117, 0, 145, 0.175,
+ 201, -0.175, 229, 0, 234, 0, 262, 0.175, 318, -0.175, 346, 0, 351, 0, 379, 0.175,
+ 435, -0.175, 463, 0, 468, 0, 496, 0.175, 552, -0.175, 580, 0)

* cell under test, loaded by the next stage and a buffer
Xdut inp inn outp outn vtune vtail 0 0 0 0 vdda 0 ring_stage
Xnext outp outn nextp nextn vtune vtail 0 0 0 0 vdda 0 ring_stage
Xbuf outp outn bufp bufn ibbuf vdda 0 cmlbuf

.save v(inp) v(inn) v(outp) v(outn) v(xdut.tail) @n.xdut.xmtail.nsg13_hv_nmos[vdss]

.options itl2=200

.control
set noaskquit

* gain at zero input, from 4 mV across the cell at five control voltages
let points = 0
dc Vhalf -0.001 0.001 0.001 Vlevel 0.3 1.3 0.25
let points = length(v(inp))
if points ne 15
  echo ringcell: the gain sweep has $&points points, 15 expected
  quit 1
end
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let gains = vector(5)
let k = 0
while k lt 5
  let gains[k] = (vout[3*k + 2] - vout[3*k]) / (vin[3*k + 2] - vin[3*k])
  let k = k + 1
end
let gain = vecmin(gains)
set gain = $&gain
echo ringcell: gain at vctrl 0.3 to 1.3 V is $&gains

* tail margin along the path
alter Vlevel dc=0
dc Vpath 0 580 1
let points = length(v(inp))
if points ne 581
  echo ringcell: the swing sweep has $&points points, 581 expected
  quit 1
end
let swing = vecmax(abs(v(inp) - v(inn)))
let margin = 1000 * (v(xdut.tail) - @n.xdut.xmtail.nsg13_hv_nmos[vdss])
let worst = vecmin(margin)
echo ringcell: input reaches $&swing V, tail at least $&worst mV above its model vdss

echo ringcell.dc_gain = $gain
echo ringcell.tail_margin_mv = $&worst
.endc
.end
