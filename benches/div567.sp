Divider chain from CML clock to fdiv

* Ramp the supplies and start from zero rather than from an operating point. The TSPC
* nodes float while ck is static, and the DC solution fails at ss and -40 C.
Vdda_slow vdda_slow 0 pwl(0 0 2n {vdd})
Vddd_slow vddd_slow 0 pwl(0 0 2n {vdd_logic})
Vdda_fast vdda_fast 0 pwl(0 0 2n {vdd})
Vddd_fast vddd_fast 0 pwl(0 0 2n {vdd_logic})
Vddd vddd 0 pwl(0 0 2n {vdd_logic})
Ibslow vdda_slow ibslow 20u
Ibfast vdda_fast ibfast 20u

* CML clocks at cmlbuf levels, 1 kOhm source
.param tedge=60p
.param fslow=700e6
.param ffast=1.4e9
Vslowp srcslowp 0 pulse({vdd-0.6} {vdd-0.2} 0 {tedge} {tedge} {0.5/fslow-tedge} {1/fslow})
Vslown srcslown 0 pulse({vdd-0.2} {vdd-0.6} 0 {tedge} {tedge} {0.5/fslow-tedge} {1/fslow})
Vfastp srcfastp 0 pulse({vdd-0.6} {vdd-0.2} 0 {tedge} {tedge} {0.5/ffast-tedge} {1/ffast})
Vfastn srcfastn 0 pulse({vdd-0.2} {vdd-0.6} 0 {tedge} {tedge} {0.5/ffast-tedge} {1/ffast})
Rslowp srcslowp inslowp 1k
Rslown srcslown inslown 1k
Rfastp srcfastp infastp 1k
Rfastn srcfastn infastn 1k

* ratio steps: divide by 5, then 6 from 70 ns, then 7 from 120 ns
Vnsel0 srcnsel0 0 pwl(0 0 70n 0 70.1n {vdd_logic} 120n {vdd_logic} 120.1n 0)
Vnsel1 srcnsel1 0 pwl(0 0 120n 0 120.1n {vdd_logic})
Rslow0 srcnsel0 nselslow0 1k
Rslow1 srcnsel1 nselslow1 1k
Rfast0 srcnsel0 nselfast0 1k
Rfast1 srcnsel1 nselfast1 1k

* 700 MHz chain, loaded by a PFD flip-flop
Xc2cslow inslowp inslown ck_slow ibslow vdda_slow vddd_slow 0 cml2cmos
Xdivslow ck_slow nselslow0 nselslow1 fdiv_slow vddd_slow 0 div567
Xpfdslow pfdqslow pfdqnslow fdiv_slow pfdqnslow vddd vddd 0 sg13g2_dfrbp_1
Cslow fdiv_slow 0 20f

* 1.4 GHz chain
Xc2cfast infastp infastn ck_fast ibfast vdda_fast vddd_fast 0 cml2cmos
Xdivfast ck_fast nselfast0 nselfast1 fdiv_fast vddd_fast 0 div567
Xpfdfast pfdqfast pfdqnfast fdiv_fast pfdqnfast vddd vddd 0 sg13g2_dfrbp_1
Cfast fdiv_fast 0 20f

.options method=trap

.control
tran 14p 180n 0 14p uic
meas tran vlogic avg v(vddd) from=10n to=180n > /dev/null
let vth = vlogic/2
let failures = 0

* Every crossing below is searched after td. A measure that fails keeps its old value, so
* each is preset to -1 and any negative time counts as a failure.
* The coupling into cml2cmos settles within about 35 ns of power-up at ss and -40 C, so
* the clock is measured late in the run and the first ratio step starts 35 ns in.
foreach copy slow fast

  * clock period over 20 cycles
  let tck_a = -1
  let tck_b = -1
  meas tran tck_a when v(ck_$copy)=$&vth rise=1 td=135n > /dev/null
  meas tran tck_b when v(ck_$copy)=$&vth rise=21 td=135n > /dev/null
  if (tck_a < 0) | (tck_b < 0)
    let failures = failures + 1
  end
  let period_$copy = (tck_b - tck_a)/20

  * clock duty over 10 cycles
  let high = 0
  let k = 1
  while k <= 10
    let tup = -1
    let tdown = -1
    meas tran tup when v(ck_$copy)=$&vth rise=$&k td=135n > /dev/null
    meas tran tdown when v(ck_$copy)=$&vth fall=1 td=$&tup > /dev/null
    if (tup < 0) | (tdown < 0)
      let failures = failures + 1
    end
    let high = high + tdown - tup
    let k = k + 1
  end
  let duty_$copy = 100*high/(10*period_$copy)

  * output period over 3 cycles, 15 ns after each ratio step
  foreach ratio 5 6 7
    let start = 50n*($ratio - 5) + 35n
    let tdiv_a = -1
    let tdiv_b = -1
    meas tran tdiv_a when v(fdiv_$copy)=$&vth rise=1 td=$&start > /dev/null
    meas tran tdiv_b when v(fdiv_$copy)=$&vth rise=4 td=$&start > /dev/null
    if (tdiv_a < 0) | (tdiv_b < 0)
      let failures = failures + 1
    end
    let ratio$ratio$copy = (tdiv_b - tdiv_a)/(3*period_$copy)
  end
end

* The launching edge is taken as the last ck rise before the fdiv rise, so this reads
* correctly only for delays under one 700 MHz period (1.43 ns).
let delay = 0
foreach start 35n 85n 135n
  let tdiv = -1
  let tck = -1
  meas tran tdiv when v(fdiv_slow)=$&vth rise=1 td=$start > /dev/null
  let before = tdiv - period_slow
  meas tran tck when v(ck_slow)=$&vth rise=1 td=$&before > /dev/null
  if (tdiv < 0) | (tck < 0)
    let failures = failures + 1
  end
  if tdiv - tck > delay
    let delay = tdiv - tck
  end
end

* supply power at 700 MHz, divide by 7
let supply = -(v(vdda_slow)*i(vdda_slow) + v(vddd_slow)*i(vddd_slow))
let power = -1
meas tran power avg supply from=135n to=175n > /dev/null
if power < 0
  let failures = failures + 1
end

if failures > 0
  echo "div567: $&failures measurements failed"
  quit 1
end

* report
let delay_ns = delay*1e9
let power_mw = power*1e3
echo "div567.ratio_5 = $&ratio5slow"
echo "div567.ratio_6 = $&ratio6slow"
echo "div567.ratio_7 = $&ratio7slow"
echo "div567.duty_c2c_pct = $&duty_slow"
echo "div567.delay_ns = $&delay_ns"
echo "div567.power_mw = $&power_mw"
echo "div567.fast_ratio_5 = $&ratio5fast"
echo "div567.fast_ratio_6 = $&ratio6fast"
echo "div567.fast_ratio_7 = $&ratio7fast"
echo "div567.fast_duty_c2c_pct = $&duty_fast"
.endc

.end
