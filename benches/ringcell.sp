ringcell: one ring stage between a driving stage and its loads

* supplies and bias
Vdda vdda 0 {vdd}
Vlevel vctrl ctrlpath 0.8
Vswing vswing 0 {vdd-0.35}
Ivtoi vdda ibvtoi 20u
Ibuf vdda ibbuf 20u
.nodeset v(ibvtoi)=0.8 v(ibbuf)=0.8
* filter bypass open, low through 1 kOhm
Vbypass bypasss 0 0
Rbypass bypasss bypass 1k
Xvtoi vctrl vswing ibvtoi bypass vtune vtail vdda 0 vtoi

* driving stage with balanced inputs, so the cell sees the ring's own common mode
Vcm cm 0 {vdd-0.175}
Xdrv cm cm drvp drvn vtune vtail 0 0 0 0 vdda 0 ring_stage

* half the differential input on each side
Vhalf inp halfpath dc 0 ac 0.5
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

* start every npn13G2 thermal node at zero rise
* From ngspice's own first guess the self-heating node reached NaN at ff and 110 C, and every
* stepping failed; from zero rise the point converges. Keep the names in step with the instances.
.nodeset v(xdrv.xqp1.t)=0 v(xdrv.xqp2.t)=0 v(xdrv.xqn1.t)=0 v(xdrv.xqn2.t)=0 v(xdut.xqp1.t)=0
+ v(xdut.xqp2.t)=0 v(xdut.xqn1.t)=0 v(xdut.xqn2.t)=0 v(xnext.xqp1.t)=0 v(xnext.xqp2.t)=0
+ v(xnext.xqn1.t)=0 v(xnext.xqn2.t)=0 v(xbuf.xqp1.t)=0 v(xbuf.xqp2.t)=0 v(xbuf.xqp3.t)=0
+ v(xbuf.xqp4.t)=0 v(xbuf.xqp5.t)=0 v(xbuf.xqp6.t)=0 v(xbuf.xqp7.t)=0 v(xbuf.xqp8.t)=0
+ v(xbuf.xqn1.t)=0 v(xbuf.xqn2.t)=0 v(xbuf.xqn3.t)=0 v(xbuf.xqn4.t)=0 v(xbuf.xqn5.t)=0
+ v(xbuf.xqn6.t)=0 v(xbuf.xqn7.t)=0 v(xbuf.xqn8.t)=0

.save v(inp) v(inn) v(outp) v(outn) v(xdut.tail) @n.xdut.xmtail.nsg13_hv_nmos[vdss]
+ @n.xdut.xmtail.nsg13_hv_nmos[ids]

* Allow 100 iterations a DC point. A failed gmin step spends the whole limit, and with 400 a
* broken stage took 2.8 CPU-minutes at ff and -40 C against 1.1 with 100.
* The 1 TOhm shunt on every node keeps the sweep's Newton steps from stalling (at tt and -40 C
* one point needed a fallback without it), and it moves no figure by more than 0.1 mV.
.options itl2=100 rshunt=1e12

.control
set noaskquit

* operating points by Newton, gmin stepping, source stepping and at last a supply ramp
* At 110 C the cell needs gmin stepping, and a broken stage (a tail far too wide, say) at -40 C
* needs source stepping. ngspice scales the sources by (1 - cos(pi t / ramp)) / 2 in the ramp, which
* falls again after the ramp time, so the ramp ends exactly at the run's end.
optran 0 1 1 10n 5u 5u

* gain at zero input at five control voltages
* An AC run at 1 kHz gives the DC slope from the operating point itself, self-heating included,
* and is free of the DC solver's tolerance on a few millivolts of difference.
let gains = vector(5)
let acvds = vector(5)
let acids = vector(5)
let k = 0
foreach level 0.3 0.55 0.8 1.05 1.3
  alter Vlevel dc=$level
  let found = 0
  ac lin 1 1k 1k
  let found = length(frequency)
  if found ne 1
    echo ringcell: the AC run at vctrl $level V did not run
    quit 1
  end
  let gain = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
  set gainvalue = $&gain
  let tailvds = @n.xdut.xmtail.nsg13_hv_nmos[vds]
  set tailvalue = $&tailvds
  let tailids = @n.xdut.xmtail.nsg13_hv_nmos[ids]
  set idsvalue = $&tailids
  setplot const
  let gains[k] = $gainvalue
  let acvds[k] = $tailvalue
  let acids[k] = $idsvalue
  let k = k + 1
end
let gain = vecmin(gains)
set gain = $&gain
echo ringcell: gain at vctrl 0.3 to 1.3 V is $&gains

* tail margin along the path
alter Vlevel dc=0
let points = 0
dc Vpath 0 580 1
let points = length(v(inp))
if points ne 581
  echo ringcell: the swing sweep has $&points points where 581 are expected
  quit 1
end
let swing = vecmax(abs(v(inp) - v(inn)))
let margin = 1000 * (v(xdut.tail) - @n.xdut.xmtail.nsg13_hv_nmos[vdss])
let worst = vecmin(margin)
echo ringcell: input reaches $&swing V and the tail stays $&worst mV or more above its model vdss

* compare each gain point with the sweep's zero-input point at the same control voltage
* The sweep returns to zero input at the end of each level, so these points come by continuation.
* Points found by Newton lie within 0.005 mV of the sweep. Points from a transient start were seen
* 0.13 to 7 mV off, with an AC gain about 1 % off, so beyond 0.05 mV (or 0.01 % of the tail current)
* the gain is withheld and the cell gain reads as not measured.
let ends = vector(5) * 117 + 112
let tailvoltage = v(xdut.tail)
let tailcurrent = @n.xdut.xmtail.nsg13_hv_nmos[ids]
let sweepvds = vector(5)
let sweepids = vector(5)
let k = 0
while k < 5
  let index = ends[k]
  let sweepvds[k] = tailvoltage[index]
  let sweepids[k] = tailcurrent[index]
  let k = k + 1
end
let vdsstep = vecmax(abs(const.acvds - sweepvds)) * 1000
let idsstep = vecmax(abs(const.acids - sweepids) / abs(sweepids))
echo ringcell: tail voltage at the gain points $&const.acvds V and in the sweep $&sweepvds V
echo ringcell: gain points lie $&vdsstep mV and $&idsstep of the tail current from the sweep
let offpoint = (vdsstep gt 0.05) or (idsstep gt 1e-4)
if offpoint
  echo ringcell: gain withheld because a gain point is off the DC solution
else
  echo dc_gain = $gain
end
echo tail_margin_mv = $&worst
rusage time
.endc
.end
