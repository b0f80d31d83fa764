pump in lock: pfd, pump, bias, loop filter and idle force

* supplies and settings
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_logic}
.param code=18 vstart=0.85 offset=0 shift=0.5n tedge=50p
.csparam shift_s = {shift}

* bias, with a diode load on every current the pump does not use
vben ben 0 {vdd_logic}
xbias ben ib_ring ib_vtoi ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_div1 ib_div2 ib_c2c ib_cp
+ vswing vmid vlo vhi vdda 0 bias
xlring ib_ring ib_ring 0 0 sg13_hv_nmos w=10u l=1u ng=2
xlvtoi ib_vtoi ib_vtoi 0 0 sg13_hv_nmos w=10u l=1u ng=2
xlbuf1 ib_buf1 ib_buf1 0 0 sg13_hv_nmos w=10u l=1u ng=2
xlbuf2 ib_buf2 ib_buf2 0 0 sg13_hv_nmos w=10u l=1u ng=2
xlbuf3 ib_buf3 ib_buf3 0 0 sg13_hv_nmos w=10u l=1u ng=2
xlbuf4 ib_buf4 ib_buf4 0 0 sg13_hv_nmos w=10u l=1u ng=2
xldiv1 ib_div1 ib_div1 0 0 sg13_hv_nmos w=10u l=1u ng=2
xldiv2 ib_div2 ib_div2 0 0 sg13_hv_nmos w=10u l=1u ng=2
xlc2c ib_c2c ib_c2c 0 0 sg13_hv_nmos w=10u l=1u ng=2
xgswing 0 vswing vdda vdda sg13_hv_pmos w=10u l=1u

* pump code
vic0 ic0 0 {vdd_logic*(code - 2*floor(code/2))}
vic1 ic1 0 {vdd_logic*(floor(code/2) - 2*floor(code/4))}
vic2 ic2 0 {vdd_logic*(floor(code/4) - 2*floor(code/8))}
vic3 ic3 0 {vdd_logic*(floor(code/8) - 2*floor(code/16))}
vic4 ic4 0 {vdd_logic*(floor(code/16) - 2*floor(code/32))}

* release the flip-flops after the operating point
ven ens 0 pulse(0 {vdd_logic} 0.5n {tedge} {tedge} 1 2)
ren ens en 200

* reference every 10 ns from 2 ns
vref refs 0 pulse(0 {vdd_logic} 2n {tedge} {tedge} 4.95n 10n)
rref refs ref 200

* feedback at offset from the reference, the last cycle late by shift
vfb fbs 0 pulse(0 {vdd_logic} {2n + offset} {tedge} {tedge} 4.95n 10n 8)
vfbl fbl 0 pulse(0 {vdd_logic} {82n + offset + shift} {tedge} {tedge} 4.95n 10n 1)
bfb fbsum 0 v = v(fbs) + v(fbl)
rfb fbsum fb 200

* pfd and pump, the pump output sensed
xpfd ref fb en up upb dn dnb qup qdn vddd 0 pfd
xlockdet qup qdn ref inwin vddd 0 lockdet
xcp up upb dn dnb ic0 ic1 ic2 ic3 ic4 vddd ib_cp pout vdda vddd 0 cpump
vpump pout vctrl 0

* loop filter and the idle force, its two outputs sensed
xfilt vctrl vz 0 lfilter
vforcec vctrl forcec 0
vforcez vz forcez 0
xforce forcec forcez vmid vlo vhi 0 0 0 vdda 0 vcforce
xwvc vctrl 0 cparasitic c=30f ; route to vtoi
.ic v(vctrl)={vstart} v(vz)={vstart}

.option method=trap reltol=1e-4
.tran 10p 90n 0 10p

.control
echo "pump_lock: transient to 90 ns"
run
echo "pump_lock: transient done, measuring"
wrdata pump_lock.txt v(vctrl) v(vz) i(vpump) v(up) v(dn)

* stop on a run cut short
let tend = time[length(time)-1]
if tend < 89.9n
  echo pump_lock: the transient stopped early
  quit 1
end

* A failed measure keeps its old value, so every measure starts from a value no run can give.
let q6 = 1e30
let q7 = 1e30
let q8 = 1e30
let iquiet = 1e30
let iforce = 1e30
let izforce = 1e30
let v1 = 1e30
let v2 = 1e30
let vz1 = 1e30
let vz2 = 1e30
let vmax = 1e30
let vmin = 1e30
let ac1 = 1e30
let as1 = 1e30

* pump charge in two on-time cycles and one late by shift
meas tran q6 integ i(vpump) from=60n to=70n
meas tran q7 integ i(vpump) from=70n to=80n
meas tran q8 integ i(vpump) from=80n to=90n

* currents between the pulses of the last on-time cycle
meas tran iquiet avg i(vpump) from=74n to=79.5n
meas tran iforce avg i(vforcec) from=74n to=79.5n
meas tran izforce avg i(vforcez) from=74n to=79.5n
meas tran v1 find v(vctrl) at=74n
meas tran v2 find v(vctrl) at=79.5n
meas tran vz1 find v(vz) at=74n
meas tran vz2 find v(vz) at=79.5n

* ripple over the last on-time cycle
let vcos = v(vctrl)*cos(2*pi*100e6*time)
let vsin = v(vctrl)*sin(2*pi*100e6*time)
meas tran vmax max v(vctrl) from=70n to=80n
meas tran vmin min v(vctrl) from=70n to=80n
meas tran ac1 integ vcos from=70n to=80n
meas tran as1 integ vsin from=70n to=80n

* stop on a measure that failed
let missing = (q6 gt 1e29) + (q7 gt 1e29) + (q8 gt 1e29) + (iquiet gt 1e29) + (iforce gt 1e29)
let missing = missing + (izforce gt 1e29) + (v1 gt 1e29) + (v2 gt 1e29) + (vz1 gt 1e29) + (vz2 gt 1e29)
let missing = missing + (vmax gt 1e29) + (vmin gt 1e29) + (ac1 gt 1e29) + (as1 gt 1e29)
if missing > 0
  echo pump_lock: a measure failed
  quit 1
end

* pump current from the late cycle
let icp = (q8 - q7)/shift_s
if icp < 1u
  echo pump_lock: no pump current from the late cycle
  quit 1
end

* current into C2 and the wire loads between the pulses, from the slope of vctrl
* The 2.555 pF are C2 and the wire loads at typical, so the figure is a cross-check of the sensed
* currents and the drop across the zero resistor, not a corner figure.
let ic2 = 2.555e-12*(v2 - v1)/5.5n

* figures
* A positive offset is UP-like charge, which the loop cancels by settling with fdiv that much early.
let m = 1e15*q7
echo "pump_lock.charge_fc = $&m"
let m = 1e12*q7/icp
echo "pump_lock.offset_ps = $&m"
let m = 1e15*(q7 - q6)
echo "pump_lock.drift_fc = $&m"
let m = 1e6*icp
echo "pump_lock.icp_ua = $&m"
let m = 1e6*iquiet
echo "pump_lock.quiet_ua = $&m"
let m = -1e9*iforce
echo "pump_lock.force_na = $&m"
let m = -1e9*izforce
echo "pump_lock.force_vz_na = $&m"
let m = 1e6*ic2
echo "pump_lock.slope_ua = $&m"
let m = 1e3*(0.5*(v1 + v2 - vz1 - vz2))
echo "pump_lock.above_vz_mv = $&m"
let m = 0.5*(vmax + vmin)
echo "pump_lock.vctrl_v = $&m"
let m = 1e3*(vmax - vmin)
echo "pump_lock.ripple_mv = $&m"
let m = 1e3*2/10n*sqrt(ac1^2 + as1^2)
echo "pump_lock.ripple_100mhz_mv = $&m"
rusage time
.endc
.end
