pump bench: pfd and cpump at code 25, held vctrl and loop filter

* supplies and taps
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_logic}
vmid vmid 0 0.80
vlo vlo 0 0.55
vhi vhi 0 1.05
.param tedge=50p period=10n shift=2n

* release the flip-flops after the operating point
ven ens 0 pulse(0 {vdd_logic} 0.5n {tedge} {tedge} 1 2)
ren ens en 200

* pfd and pump at code 25, with its own 20 uA bias source
.subckt pump_leg ref fb en vctrl vdda vddd vss
xpfd ref fb en up upb dn dnb qup qdn vddd vss pfd
xlockdet qup qdn ref inwin vddd vss lockdet
xcp up upb dn dnb vddd vss vss vddd vddd vddd ib vctrl vdda vddd vss cpump
iib vdda ib 20u
.ends pump_leg

* reference, one edge every 10 ns from 2 ns
vref refs 0 pulse(0 {vdd_logic} 2n {tedge} {tedge} {period/2-tedge} {period})

* feedback in pairs of cycles: late by shift (UP), on time, early by shift (DN)
* Only the second cycle of each pair is measured, so the dump node has settled to that pattern.
vfb fbs 0 pwl(0 0
+ {2n+shift} 0 {2n+shift+tedge} {vdd_logic} {7n+shift} {vdd_logic} {7n+shift+tedge} 0
+ {12n+shift} 0 {12n+shift+tedge} {vdd_logic} {17n+shift} {vdd_logic} {17n+shift+tedge} 0
+ {22n} 0 {22n+tedge} {vdd_logic} {27n} {vdd_logic} {27n+tedge} 0
+ {32n} 0 {32n+tedge} {vdd_logic} {37n} {vdd_logic} {37n+tedge} 0
+ {42n-shift} 0 {42n-shift+tedge} {vdd_logic} {47n-shift} {vdd_logic} {47n-shift+tedge} 0
+ {52n-shift} 0 {52n-shift+tedge} {vdd_logic} {57n-shift} {vdd_logic} {57n-shift+tedge} 0)

* feedback on time for the locked pump
vfbz fbzs 0 pulse(0 {vdd_logic} 2n {tedge} {tedge} {period/2-tedge} {period})

* pumps into vctrl held at 0.3, 0.8 and 1.3 V
rr03 refs r03 200
rf03 fbs f03 200
x03 r03 f03 en o03 vdda vddd 0 pump_leg
vh03 o03 0 0.3
rr08 refs r08 200
rf08 fbs f08 200
x08 r08 f08 en o08 vdda vddd 0 pump_leg
vh08 o08 0 0.8
rr13 refs r13 200
rf13 fbs f13 200
x13 r13 f13 en o13 vdda vddd 0 pump_leg
vh13 o13 0 1.3

* locked pump into the loop filter and the idle force, on its own supplies for its power
vlocka vlocka 0 {vdd}
vlockd vlockd 0 {vdd_logic}
rrlk refs rlk 200
rflk fbzs flk 200
xlock rlk flk en vctrl vlocka vlockd 0 pump_leg
xfilt vctrl vz 0 lfilter
xforce vctrl vz vmid vlo vhi 0 0 0 vlocka 0 vcforce
xwvc vctrl 0 cparasitic c=30f ; route to vtoi
.ic v(vctrl)=0.8 v(vz)=0.8

.option method=trap reltol=1e-4
.tran 10p 58n 0 50p

.control
run

* stop on a run cut short
let tend = time[length(time)-1]
if tend < 57.9n
  echo pump: the transient stopped early
  quit 1
end

* A failed measure keeps its old value, so every measure starts from a value no run can give.
let qa03 = 1e30
let qb03 = 1e30
let qc03 = 1e30
let qa08 = 1e30
let qb08 = 1e30
let qc08 = 1e30
let qa13 = 1e30
let qb13 = 1e30
let qc13 = 1e30
let vmax = 1e30
let vmin = 1e30
let ac1 = 1e30
let as1 = 1e30
let pavg = 1e30

* charge in the second UP, on-time and DN cycles
let shift = 2n
let ta = 8n
let tb = 28n
let tc = 48n
let ta2 = 18n
let tb2 = 38n
let tc2 = 58n
meas tran qa03 integ i(vh03) from=ta to=ta2
meas tran qb03 integ i(vh03) from=tb to=tb2
meas tran qc03 integ i(vh03) from=tc to=tc2
meas tran qa08 integ i(vh08) from=ta to=ta2
meas tran qb08 integ i(vh08) from=tb to=tb2
meas tran qc08 integ i(vh08) from=tc to=tc2
meas tran qa13 integ i(vh13) from=ta to=ta2
meas tran qb13 integ i(vh13) from=tb to=tb2
meas tran qc13 integ i(vh13) from=tc to=tc2

* ripple and power of the locked pump over its last cycle
let vcos = v(vctrl)*cos(2*pi*100e6*time)
let vsin = v(vctrl)*sin(2*pi*100e6*time)
let plock = -i(vlocka)*v(vlocka) - i(vlockd)*v(vlockd)
meas tran vmax max v(vctrl) from=tc to=tc2
meas tran vmin min v(vctrl) from=tc to=tc2
meas tran ac1 integ vcos from=tc to=tc2
meas tran as1 integ vsin from=tc to=tc2
meas tran pavg avg plock from=tc to=tc2

* stop on a measure that failed
let missing = (qa03 gt 1e29) + (qb03 gt 1e29) + (qc03 gt 1e29) + (qa08 gt 1e29) + (qb08 gt 1e29) + (qc08 gt 1e29)
let missing = missing + (qa13 gt 1e29) + (qb13 gt 1e29) + (qc13 gt 1e29)
let missing = missing + (vmax gt 1e29) + (vmin gt 1e29) + (ac1 gt 1e29) + (as1 gt 1e29) + (pavg gt 1e29)
if missing > 0
  echo pump: a measure failed
  quit 1
end

* UP and DN currents from the charge steps
let up03 = (qa03 - qb03)/shift
let dn03 = (qb03 - qc03)/shift
let up08 = (qa08 - qb08)/shift
let dn08 = (qb08 - qc08)/shift
let up13 = (qa13 - qb13)/shift
let dn13 = (qb13 - qc13)/shift

* stop on a dead pump rather than print a ratio of noise
if (up03 < 1u) | (dn03 < 1u) | (up08 < 1u) | (dn08 < 1u) | (up13 < 1u) | (dn13 < 1u)
  echo pump: no pump current in one of the legs
  quit 1
end

* mismatch, UP minus DN, worst over vctrl
let mis03 = 200*(up03 - dn03)/(up03 + dn03)
let mis08 = 200*(up08 - dn08)/(up08 + dn08)
let mis13 = 200*(up13 - dn13)/(up13 + dn13)
let worst = abs(mis03)
if abs(mis08) > worst
  let worst = abs(mis08)
end
if abs(mis13) > worst
  let worst = abs(mis13)
end

* figures
echo "pump.mismatch_pct = $&worst"
echo "pump.up_minus_dn_pct_0v3 = $&mis03"
echo "pump.up_minus_dn_pct_0v8 = $&mis08"
echo "pump.up_minus_dn_pct_1v3 = $&mis13"
let m = 0.5e6*(up08 + dn08)
echo "pump.icp_ua = $&m"
let m = 1e15*abs(qb08)
echo "pump.charge_fc = $&m"
let m = 1e3*(vmax - vmin)
echo "pump.ripple_mv = $&m"
let m = 1e3*2/(tc2 - tc)*sqrt(ac1^2 + as1^2)
echo "pump.ripple_100mhz_mv = $&m"
let m = 1e3*pavg
echo "pump.power_mw = $&m"
.endc
.end
