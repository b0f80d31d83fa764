vtoi: each of vtoi's three loops broken in turn at its probe, at five control voltages

* supplies and bias, as in the top level
Vdda vdda 0 {vdd}
Ven ens 0 {vdd_logic}
Ren ens en 1k
Xbias en ib_ring ib_vtoi ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_div1 ib_div2 ib_c2c ib_cp
+ vswing vmid vlo vhi vdda 0 bias

* a diode-connected NMOS receives each bias current that this bench does not use
XLring ib_ring ib_ring 0 0 sg13_hv_nmos w=10u l=1u ng=2
XLbuf1 ib_buf1 ib_buf1 0 0 sg13_hv_nmos w=10u l=1u ng=2
XLbuf2 ib_buf2 ib_buf2 0 0 sg13_hv_nmos w=10u l=1u ng=2
XLbuf3 ib_buf3 ib_buf3 0 0 sg13_hv_nmos w=10u l=1u ng=2
XLbuf4 ib_buf4 ib_buf4 0 0 sg13_hv_nmos w=10u l=1u ng=2
XLdiv1 ib_div1 ib_div1 0 0 sg13_hv_nmos w=10u l=1u ng=2
XLdiv2 ib_div2 ib_div2 0 0 sg13_hv_nmos w=10u l=1u ng=2
XLc2c ib_c2c ib_c2c 0 0 sg13_hv_nmos w=10u l=1u ng=2
XLcp ib_cp ib_cp 0 0 sg13_hv_nmos w=10u l=1u ng=2

* vtoi from an ideal control voltage: the loop filter is far below vtoi's loops in impedance
Vctrl vctrl 0 dc 0.8
* filter bypass open, low through 1 kOhm
Vbypass bypasss 0 0
Rbypass bypasss bypass 1k
Xvtoi vctrl vswing ib_vtoi bypass vtune vtail vdda 0 vtoi

* the ring core loads vtune with its eight load gates and vtail with its four tails
* Band 4 is the 2.8 GHz band at tt; the band bits switch only the ring's capacitor bank.
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 {vdd_logic}
Vb3 b3 0 0
Xring vtune vtail b0 b1 b2 b3 o1p o1n o2p o2n o3p o3n o4p o4n vdda 0 ring_core

.control
set wr_singlescale
set wr_vecnames
op
echo "vtoi: operating point at 0.8 V: vtune $&v(vtune) V, vtail $&v(vtail) V, vswing $&v(vswing) V"
* 0.3 V, the bias block's vlo, vmid and vhi taps, and 1.3 V, kept in the const plot,
* which every analysis's plot sees
setplot const
let taps = vector(5)
let taps[0] = 0.3
let taps[1] = op1.v(vlo)
let taps[2] = op1.v(vmid)
let taps[3] = op1.v(vhi)
let taps[4] = 1.3
let k = 0
while k < 5
  setplot const
  let value = taps[k]
  alter vctrl dc = $&value
  set idx = "$&k"
  echo "vtoi: point $&k vctrl $&value"

  * error amplifier, at its feedback input n
  alter @v.xvtoi.vla[acmag] = 1
  ac dec 40 1e3 1e10
  wrdata amp_{$idx}_v.txt real(v(xvtoi.n)) imag(v(xvtoi.n)) real(v(xvtoi.nf)) imag(v(xvtoi.nf))
  alter @v.xvtoi.vla[acmag] = 0
  alter @i.xvtoi.ila[acmag] = 1
  ac dec 40 1e3 1e10
  wrdata amp_{$idx}_i.txt real(i(v.xvtoi.vla)) imag(i(v.xvtoi.vla))
  alter @i.xvtoi.ila[acmag] = 0

  * vtune common-gate loop, at the replica's gate
  alter @v.xvtoi.vlt[acmag] = 1
  ac dec 40 1e3 1e10
  wrdata tune_{$idx}_v.txt real(v(vtune)) imag(v(vtune)) real(v(xvtoi.tf)) imag(v(xvtoi.tf))
  alter @v.xvtoi.vlt[acmag] = 0
  alter @i.xvtoi.ilt[acmag] = 1
  ac dec 40 1e3 1e10
  wrdata tune_{$idx}_i.txt real(i(v.xvtoi.vlt)) imag(i(v.xvtoi.vlt))
  alter @i.xvtoi.ilt[acmag] = 0

  * vtail loop, at the replica tail's gate
  alter @v.xvtoi.vlv[acmag] = 1
  ac dec 40 1e3 1e10
  wrdata tail_{$idx}_v.txt real(v(vtail)) imag(v(vtail)) real(v(xvtoi.af)) imag(v(xvtoi.af))
  alter @v.xvtoi.vlv[acmag] = 0
  alter @i.xvtoi.ilv[acmag] = 1
  ac dec 40 1e3 1e10
  wrdata tail_{$idx}_i.txt real(i(v.xvtoi.vlv)) imag(i(v.xvtoi.vlv))
  alter @i.xvtoi.ilv[acmag] = 0

  setplot const
  let k = k + 1
end
rusage time
.endc
.end
