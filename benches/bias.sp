Bias start-up, levels and power

* supplies, held for the DC analyses and ramped from 0 for the transient
Vdda vdda 0 pwl(0 {vdd} 1 {vdd})
Ven enb 0 pwl(0 {vdd_logic} 10u {vdd_logic} 10.002u 0 13u 0 13.002u {vdd_logic})
Ren enb en 1k
.csparam vdd_c = {vdd}

* block
Xbias en ib_ring ib_vtoi ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_div1 ib_div2 ib_c2c ib_cp
+ vswing vmid vlo vhi vdda 0 bias

* receivers, a diode-connected NMOS on every current
Vring ib_ring r1 0
XLring r1 r1 0 0 sg13_hv_nmos w=10u l=1u ng=2
Vvtoi ib_vtoi r2 0
XLvtoi r2 r2 0 0 sg13_hv_nmos w=10u l=1u ng=2
Vbuf1 ib_buf1 r3 0
XLbuf1 r3 r3 0 0 sg13_hv_nmos w=10u l=1u ng=2
Vbuf2 ib_buf2 r4 0
XLbuf2 r4 r4 0 0 sg13_hv_nmos w=10u l=1u ng=2
Vbuf3 ib_buf3 r5 0
XLbuf3 r5 r5 0 0 sg13_hv_nmos w=10u l=1u ng=2
Vbuf4 ib_buf4 r6 0
XLbuf4 r6 r6 0 0 sg13_hv_nmos w=10u l=1u ng=2
Vdiv1 ib_div1 r7 0
XLdiv1 r7 r7 0 0 sg13_hv_nmos w=10u l=1u ng=2
Vdiv2 ib_div2 r8 0
XLdiv2 r8 r8 0 0 sg13_hv_nmos w=10u l=1u ng=2
Vc2c ib_c2c r9 0
XLc2c r9 r9 0 0 sg13_hv_nmos w=10u l=1u ng=2
Vcp ib_cp r10 0
XLcp r10 r10 0 0 sg13_hv_nmos w=10u l=1u ng=2

* gate loads on the voltages
XGswing 0 vswing vdda vdda sg13_hv_pmos w=10u l=1u
XGmid 0 vmid 0 0 sg13_hv_nmos w=10u l=1u
XGlo 0 vlo 0 0 sg13_hv_nmos w=10u l=1u
XGhi 0 vhi 0 0 sg13_hv_nmos w=10u l=1u

.control
* Gear, not trap: trap rang on the stiff pin nodes after the en edge and put a false
* 1% on the output current for over 10 us, which also hid the off current.
option method=gear
option noinit

* operating point
echo "bias: operating point"
op
let iout = i(Vring) + i(Vvtoi) + i(Vbuf1) + i(Vbuf2) + i(Vbuf3) + i(Vbuf4) + i(Vdiv1) + i(Vdiv2) + i(Vc2c) + i(Vcp)
let ib_ring_ua = i(Vring) * 1e6
let ib_cp_ua = i(Vcp) * 1e6
let drop_mv = (v(vdda) - v(vswing)) * 1e3
let vref_v = v(xbias.vref)
let vmid_v = v(vmid)
let vlo_v = v(vlo)
let vhi_v = v(vhi)
let power_mw = -i(Vdda) * vdd_c * 1e3
let out_mw = iout * vdd_c * 1e3
let core_mw = power_mw - out_mw
let pin_v = v(ib_ring)
echo "bias.ib_ring_ua = $&ib_ring_ua"
echo "bias.ib_cp_ua = $&ib_cp_ua"
echo "bias.vswing_drop_mv = $&drop_mv"
echo "bias.vmid_v = $&vmid_v"
echo "bias.vlo_v = $&vlo_v"
echo "bias.vhi_v = $&vhi_v"
echo "bias.vref_v = $&vref_v"
echo "bias.power_mw = $&power_mw"
echo "bias.output_power_mw = $&out_mw"
echo "bias.core_power_mw = $&core_mw"
echo "bias.ib_ring_pin_v = $&pin_v"
set ring_dc = $&ib_ring_ua

* reference drift from -40 to 110 C
* Keep this sweep ahead of the transient. Run after it, ngspice gave npn13G2 base currents of
* the wrong sign and a false operating point, so the current is checked as well.
echo "bias: temperature sweep"
dc temp -40 110 5
let vref = v(xbias.vref)
let ib = i(Vring) * 1e6
let drift_ppm_k = (vecmax(vref) - vecmin(vref)) / mean(vref) / 150 * 1e6
if vecmax(ib) gt 1.2 * $ring_dc or vecmin(ib) lt 0.8 * $ring_dc
  echo "bias.vref_drift_ppm_k = false operating point in the sweep"
else
  echo "bias.vref_drift_ppm_k = $&drift_ppm_k"
end

* supply from 1.71 to 1.89 V
echo "bias: supply sweep"
dc Vdda 1.71 1.89 0.01
let ib = i(Vring) * 1e6
let supply_pct = (vecmax(ib) - vecmin(ib)) / $ring_dc * 100
echo "bias.ib_supply_pct = $&supply_pct"

* output pin from 0.4 to 1.0 V on one current
echo "bias: pin sweep"
dc Vbuf4 -1.0 0.6 0.002
let pin = v(ib_buf4)
let ib = i(Vbuf4) * 1e6
let inside = (pin ge 0.4) and (pin le 1.0)
let pin_pct = (vecmax(ib * inside) - vecmin(ib + 1e3 * (1 - inside))) / $ring_dc * 100
if vecmin(pin) gt 0.4 or vecmax(pin) lt 1.0
  echo "bias.ib_pin_pct = pin range not reached"
else
  echo "bias.ib_pin_pct = $&pin_pct"
end

* power-up from 0 V in 1 us, then en low from 10 to 13 us
echo "bias: power-up transient"
alter @Vdda[pwl] = [ 0 0 1e-6 $&vdd_c ]
tran 5n 20u 0 5n uic
let ib = i(Vring) * 1e6
let ring_dc = $ring_dc
let t90 = vecmin(time + (v(vdda) lt 0.9 * vdd_c))
let outside = abs(ib - ring_dc) gt 0.05 * ring_dc
let up_last = vecmax(outside * time * (time lt 10u))
let startup_us = (up_last - t90 + abs(up_last - t90)) / 2 * 1e6
let re_last = vecmax(outside * time)
let restart_us = (re_last - 13u) * 1e6
let off = (time gt 12.5u) * (time lt 13u)
let ib_off_na = vecmax(abs(ib) * off) * 1e3
let supply_off_na = vecmax(abs(i(Vdda)) * off) * 1e9
let peak = vecmax(ib * (time lt 10u))
echo "bias.startup_us = $&startup_us"
echo "bias.restart_us = $&restart_us"
echo "bias.ib_off_na = $&ib_off_na"
echo "bias.supply_off_na = $&supply_off_na"
echo "bias.ib_peak_ua = $&peak"
.endc
.end
