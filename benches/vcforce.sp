vcforce bench: force steps from vmid to vlo and vhi into the loop filter

* supplies and taps
vdda vdda 0 {vdd}
vmid vmid 0 0.80
vlo vlo 0 0.55
vhi vhi 0 1.05
.param tedge=100p tlo=400n thi=1200n tback=800n

* force from the start, sel0 for vlo at tlo, sel1 for vhi at thi
vforce forces 0 {vdd_logic}
vsel0 sel0s 0 pwl(0 0 {tlo} 0 {tlo+tedge} {vdd_logic} {tback} {vdd_logic} {tback+tedge} 0)
vsel1 sel1s 0 pwl(0 0 {thi} 0 {thi+tedge} {vdd_logic})
rforce forces force 1k
rsel0 sel0s sel0 1k
rsel1 sel1s sel1 1k

* forced filter
xforce vctrl vz vmid vlo vhi force sel0 sel1 vdda 0 vcforce
xfilt vctrl vz 0 lfilter
xwvc vctrl 0 cparasitic c=30f
.ic v(vctrl)=0.8 v(vz)=0.8

* idle copies holding vctrl and vz at both ends of the window, for leakage and supply current
vidle vidlea 0 {vdd}
vholdh holdh 0 1.3
vholdhz holdhz 0 1.3
xidleh holdh holdhz vmid vlo vhi 0 sel0s sel1s vidlea 0 vcforce
vholdl holdl 0 0.3
vholdlz holdlz 0 0.3
xidlel holdl holdlz vmid vlo vhi 0 sel0s sel1s vidlea 0 vcforce

.option method=trap reltol=1e-4
.tran 1n 1400n 0 2n

.control
run

* stop on a run cut short
let tend = time[length(time)-1]
if tend < 1399n
  echo vcforce: the transient stopped early
  quit 1
end

* A failed measure keeps its old value, so every measure starts from a value no run can give.
let vclo = 1e30
let vzlo = 1e30
let vchi = 1e30
let vzhi = 1e30
let ileakh = 1e30
let ileakl = 1e30
let ileakhz = 1e30
let ileaklz = 1e30
let iidle = 1e30
let ion = 1e30

* error to the tap 160 ns after each select edge, at tlo and thi plus half an edge
let t0 = 400.05n + 160n
let t1 = 1200.05n + 160n
meas tran vclo find v(vctrl) at=t0
meas tran vzlo find v(vz) at=t0
meas tran vchi find v(vctrl) at=t1
meas tran vzhi find v(vz) at=t1

* current through the open switches and from vdda, idle and forced
meas tran ileakh avg i(vholdh) from=1000n to=1400n
meas tran ileakl avg i(vholdl) from=1000n to=1400n
meas tran ileakhz avg i(vholdhz) from=1000n to=1400n
meas tran ileaklz avg i(vholdlz) from=1000n to=1400n
meas tran iidle avg i(vidle) from=1000n to=1400n
meas tran ion avg i(vdda) from=300n to=400n

* stop on a measure that failed
let missing = (vclo gt 1e29) + (vzlo gt 1e29) + (vchi gt 1e29) + (vzhi gt 1e29) + (ileakh gt 1e29)
let missing = missing + (ileakl gt 1e29) + (ileakhz gt 1e29) + (ileaklz gt 1e29) + (iidle gt 1e29) + (ion gt 1e29)
if missing > 0
  echo vcforce: a measure failed
  quit 1
end

* worst of vctrl and vz, and of both ends of the window
let elo = 1e3*abs(vclo - 0.55)
if 1e3*abs(vzlo - 0.55) > elo
  let elo = 1e3*abs(vzlo - 0.55)
end
let ehi = 1e3*abs(vchi - 1.05)
if 1e3*abs(vzhi - 1.05) > ehi
  let ehi = 1e3*abs(vzhi - 1.05)
end
let leak = abs(ileakh)
if abs(ileakl) > leak
  let leak = abs(ileakl)
end
let leakz = abs(ileakhz)
if abs(ileaklz) > leakz
  let leakz = abs(ileaklz)
end

* figures
echo "vcforce.error_mv_lo = $&elo"
echo "vcforce.error_mv_hi = $&ehi"
let m = 1e9*leak
echo "vcforce.leak_na = $&m"
let m = 1e9*leakz
echo "vcforce.leak_vz_na = $&m"
let m = 1e6*abs(iidle)/2
echo "vcforce.idle_ua = $&m"
let m = 1e6*abs(ion)
echo "vcforce.on_ua = $&m"
.endc
.end
