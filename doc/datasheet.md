# Tekquad datasheet

Tekquad is an integer-N charge-pump PLL on IHP SG13G2 that makes 2.0, 2.4 or
2.8 GHz from a 100 MHz reference and drives four quadrature phases to the
DRAM strobe path. A four-stage npn13G2 CML ring gives I and Q at the taps of
stages 1 and 3, a V-to-I sets its triode PMOS loads and its tail current from
the control voltage, and a 4-bit cap_cmim bank in each stage picks one of 16
bands. pll_ctrl, a small controller at the reference rate, searches the band,
measures the oscillator gain, trims the pump current to it and watches lock.

Every figure below names the run that made it and whether it comes from the
model, the schematic or an extracted layout. The ring core is the one drawn
block, and every bench simulates its extracted netlist (capacitance only).
The other blocks are schematics with estimated wire loads. The loop model is
fitted at each corner to the block benches of the same run. Jitter and
phase noise are estimates from simulated sensitivities and device noise.

## Operating conditions

| Parameter | Value |
|---|---|
| Analog supply vdda | 1.8 V ± 5 % |
| Logic supply vddd | 1.2 V ± 5 % |
| Temperature | -40 to 110 °C |
| Reference | 100 MHz, 1.2 V CMOS |
| Division N | 20, 24 or 28 (nsel 00, 01, 10, times 4) |
| Corners | tt (27 °C, 1.8 V, 1.2 V); ss (110 °C, 1.71 V, 1.14 V, slow passives and npn13G2); ff (-40 °C, 1.89 V, 1.26 V, fast passives and npn13G2) |

## Ports of the top level

| Port | Direction | Level | Function |
|---|---|---|---|
| ref | in | 1.2 V CMOS | 100 MHz reference |
| fdiv | out | 1.2 V CMOS | Divided clock, to the logic |
| inwin | out | 1.2 V CMOS | Lock detector's decision for the last reference cycle, to the logic |
| bias_en | in | 1.2 V CMOS | Bias and reference enable |
| bypass | in | 1.2 V CMOS | Closes the switches across vtoi's three gate filters, from pll_ctrl's filter_bypass (high in BIAS and RING) |
| loop_en | in | 1.2 V CMOS | PFD enable; the pump's arrays follow bias_en |
| b3..b0 | in | 1.2 V CMOS | Band code, 0 is the fastest band |
| ic4..ic0 | in | 1.2 V CMOS | Pump code, Icp = code × 16.5 µA |
| nsel1, nsel0 | in | 1.2 V CMOS | Counter ratio, 00 = 5, 01 = 6, 10 = 7 |
| force, sel1, sel0 | in | 1.2 V CMOS | Calibration force of vctrl to vmid (00), vlo (01) or vhi (10) |
| ip, in, qp, qn | out | CML, about vdda - 0.4 V common mode, 0.4 V swing | I (stage 1) and Q (stage 3) |
| vctrl | analog | 0.3 to 1.3 V | Control voltage, for test |
| vdda, vddd, vss | supply | | |

## Registers of pll_ctrl

pll_ctrl is written and read over its register bus on the rising clk edge
(doc/logic.md gives its ports and sequence). The lengths, the settling time
and the trim constant are read at every step, so write them while enable is
low or follow them with a rate write.

| Address | Name | Access | Reset | Function |
|---|---|---|---|---|
| 0x0 | rate | read, write | 0x02 | nsel. A write restarts calibration at the band search. A write of 3 is ignored. |
| 0x1 | status | read | 0x00 | Bit 0 lock, bit 1 lol, bit 2 cal_fail, bits 7:4 the state code of the sequence |
| 0x2 | band | read | 0x08 | Band code |
| 0x3 | icp | read | 0x01 | Pump code |
| 0x4, 0x5 | count_vlo | read | 0 | Last gain count at vlo in fdiv edges, bits 7:0 and 11:8 |
| 0x6, 0x7 | count_vhi | read | 0 | Last gain count at vhi in fdiv edges, bits 7:0 and 11:8 |
| 0x8 | search_len | read, write | 64 | Reference cycles of a band search count |
| 0x9 | gain_len | read, write | 48 | Gain count length in units of four reference cycles (192 cycles) |
| 0xA, 0xB | trim | read, write | 825 | Trim constant for counts of both edges, bits 7:0 and 11:8 |
| 0xC | settle | read, write | 16 | Settling cycles after each band or tap change |

## Results

Every figure below comes from the sign-off run of commit 33459c5 in a clean
clone with an empty HOME (`bash .ci/run`, which runs `signoff run
signoff/tekquad.toml` and `signoff run signoff/ring_core.toml`) on an
otherwise idle machine. Measured figures come from the extracted ring with
the other blocks' schematics, model figures from the loop model fitted to
them at that corner. The ringcell rows come from the ring stage's
schematic, the lock detector rows from the schematics of the PFD and
lockdet, and the flow rows from the routed pll_ctrl with the flow's own RC
extraction.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest output frequency, any band (GHz) | at most 1.9 | 1.302 | 1.072 | 1.579 | extracted ring, oscillator bench |
| Highest output frequency, any band (GHz) | at least 2.9 | 4.313 | 3.387 | 5.397 | extracted ring, oscillator bench |
| Adjacent band overlap, share of spacing | at least 0.2 | 1.710 | 1.704 | 1.807 | extracted ring, oscillator bench |
| Drift margin, the search's band at one end of -40 to 110 °C, vctrl at the other (mV) | at least 50 | 393.5 | 163.2 | 370.3 | extracted ring, oscillator bench |
| Ring cell DC gain, -40 / 110 °C | at least 1.41 | 6.12 / 4.11 | 6.04 / 4.07 | 6.22 / 4.14 | schematic, ringcell deck |
| Ring cell tail margin, -40 / 110 °C (mV) | at least 0 | 527 / 572 | 438 / 486 | 611 / 652 | same |
| Quadrature, ring core alone (°) | at most 1 | 0.016 | 0.019 | 0.006 | extracted ring, ringosc bench |
| vtoi's least loop margin (°), the project's own row | at least 45 | 69.5 | 72.3 | 60.1 | schematic of bias and vtoi, extracted ring, vtoi bench |
| Start-up error at the first band count, share of the band spacing, the project's own row | at most 0.1 | 0.0042 | 0.0208 | 0.0038 | schematics of bias, vtoi and force, extracted ring, start-up bench |
| Phase margin at the trim's aimed loop gain, no loop delay (°), the project's own row | at least 55 | 72.5 | 70.7 | 67.2 | model, the filter bench's fits of bias, pump, filter and vtoi |
| Bandwidth after trim, least over N (MHz) | at least 3 | 3.225 | 3.348 | 3.461 | model, worst trim combination |
| Bandwidth after trim, greatest over N (MHz) | at most 6 | 4.648 | 5.571 | 5.031 | model, worst trim combination |
| Phase margin after trim, least over N (°) | at least 55 | 71.3 | 67.3 | 67.5 | model, worst trim combination |
| Phase margin at the far temperature end, least over N (°), the project's own row | at least 55 | 70.1 | 71.8 | 70.1 | model, near end's band and pump code |
| Lock from enable (µs) | at most 15 | 10.44 | 10.82 | 10.24 | model, with pll_ctrl in cocotb and lockdet's measured window |
| Jitter, 10 kHz to 50 MHz, estimate (ps rms) | under 7, stretch 5 | 3.84 | 4.85 | 3.40 | model, impulse sensitivity and .noise |
| Reference spur (dBc) | under -32, at ss |  | -58.6 |  | extracted ring's gain, pump bench with lockdet on the PFD |
| I/Q phase error, worst of 30 samples (°) | under 5 | 3.353 |  |  | extracted ring, iq bench |
| Duty cycle (%) | 48 to 52 | 49.997 | 50.005 | 49.996 | extracted ring, buffer bench |
| Duty cycle, 30 samples (%) | 48 to 52 | 49.34 to 50.79 |  |  | extracted ring, buffer bench |
| Lock on transistors, last 20 cycles (ps) | at most 50 | 2.61 | 30.04 | 5.24 | extracted ring, settling run |
| Ten transistor cycles, count error | 0 | 0 | 0 | 0 | extracted ring, ten transistor cycles |
| Ten transistor cycles, step removed (%) | at least 0 | 100.6 | 132.0 | 100.2 | extracted ring, ten transistor cycles |
| Model against transistors (% of the step) | at most 20 | 6.52 | 7.21 | 4.94 | model and both loop runs |
| Power (mW) | at most 30, at tt | 23.15 | 19.54 | 26.79 | extracted ring, ten transistor cycles |
| Logic bench failures | 0 | 0 |  |  | pll_ctrl in Icarus under cocotb, the tt, ss and ff parameter files |
| Outputs unknown after reset | 0 | 0 |  |  | pll_ctrl in Icarus, the reset test in the logic bench |
| Detailed-route violations | 0 | 0 |  |  | routed pll_ctrl, stock OpenROAD flow |
| Setup slack, slow / fast corner, 5 % derate (ns) | at least 0 | 0.381 / 2.048 |  |  | routed pll_ctrl, flow's RC extraction |
| Hold slack, slow / fast corner, 5 % derate (ns) | at least 0 | 0.281 / 0.106 |  |  | routed pll_ctrl, flow's RC extraction |
| lockdet's wrong decisions, the project's own row | 0 | 0 | 0 | 0 | schematic, lock detector bench |
| lockdet's window in the logic's model (ps), the project's own row | at most 2.5 | 0.03 | 0.05 | 0.04 | schematic, lock detector bench |
| inwin steady at a clk edge (ns), the project's own row | at least 2 | 4.73 | 4.62 | 4.81 | schematic, lock detector bench |
| PFD skew with lockdet (ps), the project's own row | at most 6 | 3.78 | 1.54 | 2.63 | schematic, lock detector bench |
| ring_core area (µm²) | reported | 24386 |  |  | extracted layout |
| Lane interpolator rows (DNL, INL, duty cycle, DNL under mismatch, power) | the specification's | not built |  |  | signoff/pending |

Power is a row at tt only; the ss and ff figures are printed by the same
bench. The step removed is net of the open-loop drift that each run's
measured starting error gives, so a loop that also pulls in that drift reads
over 100 %. The flow rows sit at tt in the limits file because the flow
sets its own slow and fast corners.

Every limited row that is built was met at every corner (spec, 36 of 41,
2053 s). The five rows of the lane interpolator are not built, fail as not
measured and stand on signoff/pending, so the configuration ended `SIGNOFF
OPEN`. The faults check caught all five planted faults in 359 s, and
`signoff run signoff/ring_core.toml` ended `SIGNOFF PASS`. The jitter
estimate meets the stretch goal of 5 ps at every corner with sign-off's 20
kicks. The 60-kick figure of `make sweep` (5.011 ps at ss on commit
9a76313) was not made again, so the stretch goal stays on signoff/pending
(Long sweeps).

The lock error at ss, 30.04 ps, is the settling run's slow tail: its error
every ten cycles falls from -42.7 to -23.9 ps over the last 50 of the 100
cycles (Loop verification), at the lock point in band 1 at 0.729 V that
vtoi's temperature share moved it to (16.20 ps in band 0 at 0.927 V
before). The step removed there reads 132 %, and
why it rose from 106.6 % was not traced. The power at tt
rose from 21.5 to 23.15 mW, 0.72 mW of it in vtoi, whose temperature share
draws some 0.4 mA from vdda through XRsd and XRsk.

vtoi's gate filters added devices that the fixed-seed mismatch run draws
for, so every sample of the iq and buffer runs drew other mismatch than in
earlier runs. `make mismatch-tables` gives 200 samples at tt and 30 at ss
and ff (I/Q, duty cycle and reference spur).

The filter bench fits the bias taps, pump, filter and vtoi at its corner
with no band sweep, and gives the loop model's least phase margin over the
pump codes at the loop gain that the trim aims for, with no loop delay. The
filter fault (zero resistor's legs in parallel) took it to 0.22, -0.10 and
0.36° at tt, ss and ff (by hand on the patched copy, with C2 at 2.5 pF), so that fault runs a
bench of under half a CPU-minute in place of the model bench.

## Power by block

The loop bench feeds every block's supply pins through a 0 V meter of its
own in both transistor decks, and prints each block's power beside the total
(the meters must add up to the supplies within 1 %). The figures are the
ten transistor cycles of the sign-off run of commit 33459c5, every block on
transistors with the extracted ring, in lock at 2.8 GHz. vcforce is off
after calibration.

| Block | tt (mW) | ss (mW) | ff (mW) |
|---|---|---|---|
| ring_core | 8.191 | 7.152 | 8.898 |
| vtoi | 1.678 | 1.312 | 2.031 |
| cmlbuf, each of four | 1.627 | 1.384 | 1.921 |
| div2, first and second | 1.608, 1.610 | 1.362, 1.364 | 1.900, 1.902 |
| div2_dummy | 1.060 | 0.896 | 1.252 |
| cml2cmos | 0.641 | 0.528 | 0.791 |
| div567 | 0.026 | 0.024 | 0.030 |
| pfd | 0.053 | 0.048 | 0.059 |
| cpump | 1.124 | 0.785 | 1.441 |
| lockdet | 0.028 | 0.025 | 0.031 |
| bias | 0.623 | 0.512 | 0.772 |
| Total | 23.150 | 19.544 | 26.790 |

vtoi draws 0.72 mW more at tt than in the run of commit 3f8682e (0.958 mW),
which is its temperature share's current through XRsd and XRsk (design
review DR60). The ring draws 0.81 mW more at tt, locked in band 4 at
0.80 V. Its tails follow the load conductance, and the lock point of the
earlier run was not compared, so that share was not traced.

pll_ctrl's power is not simulated; the flow does not report it.

## CPU time

Each bench prints its own CPU time. The table gives them from the CI run of
commit 33459c5 on an otherwise idle 8-core machine, against the plan's
budget, with the CI run of commit 3f8682e in brackets. The machine ran
about a quarter slower in that run than in the run of commit 34b6e95 on
the same day (pytest 124 s for 792 tests against 98 s for 790), so each figure
is some 1.25 times what the machine gave before.

| Bench | tt | ss | ff | Budget |
|---|---|---|---|---|
| loop (CPU-minutes) | 19.3 (18.5) | 20.6 (19.7) | 24.3 (21.8) | 25 a corner |
| model (CPU-minutes), far end included | 18.6 (9.2) | 16.4 (10.8) | 20.1 (14.3) | 6 a corner |
| model's far end (CPU-minutes) | 4.02 | 2.39 | 1.29 | |
| vco (CPU-minutes), drift runs included | 16.2 (7.1) | 16.2 (8.3) | 19.3 (9.5) | 6 a corner |
| vco's drift runs (CPU-minutes) | 7.06 | 5.22 | 5.83 | |
| startup (CPU-minutes) | 2.18 | 2.96 | 2.27 | |
| filter (CPU-minutes) | 0.24 (0.23) | 0.30 (0.29) | 0.25 (0.25) | |
| vtoi, fifteen broken loops (CPU-seconds, ngspice's analysis time) | 80 (64) | 72 (66) | 138 (78) | |
| pump (CPU-minutes) | | 2.72 (2.2) | | |
| lockdet (CPU-minutes) | 0.94 (1.06) | 0.92 (1.06) | 0.95 (1.10) | |
| iq, 30 samples (CPU-seconds, worst sample; all) | 19.5; 402 (21.7; 456) | | | 20 a sample |
| buffer, 30 samples and three corners (CPU-seconds, worst run; all) | 22.4; 512 (20.6; 487) | | | 20 a sample |
| logic bench and reset test (CPU-seconds) | 12.2 (11.5) | | | 3 minutes |
| flow (CPU-seconds) | 437 (390) | | | 10 minutes |

Each iq and buffer sample now takes one measuring run, because the phase
benches start at the points that the current circuit reaches 2.8 GHz at
(failure notes, CI cost). Before, every sample took two.

In that run pytest took 124 seconds (792 tests), the spec checks 2053
seconds and the faults check 359 seconds of wall time, and the whole run
43.1 minutes and 228 CPU-minutes (2587 s of wall time, 13556 s user and
102 s system time by `/usr/bin/time` around `.ci/run`). That is over the
aim of 30 minutes and the 200 CPU-minutes that a CI run must stay under.
The run of commit 34b6e95 on the faster machine took 39.1 minutes and 202
CPU-minutes, and that of commit 3f8682e 30.1 minutes and 159 CPU-minutes.
The oscillator bench's drift runs, the model bench's far end and the
start-up bench with its fault (design review DR59 and DR60) added some 34
CPU-minutes on the faster machine. The faults check is held up by the
start-up fault, which reruns that bench at three corners on one core.

Sign-off starts its runs in the order of the limits file's rows, and the
loop bench's rows come last. In this run the oscillator and model benches
held six of the eight workers for 13 to 20 minutes, the mismatch samples
drained through the others, and the loop bench started 12 to 13 minutes in
and ended at about 34 minutes, so it sets the spec check's wall time. The
loop bench's own band search, fit and open run take some 7 minutes of it
before its two transistor runs start side by side.

Three changes took the cost back earlier (design review DR54). The filter
fault runs the filter bench in place of the model bench at three corners,
which took the faults check from 1300 to 50 seconds. The model's fit sweeps
bands 0 to the highest that the logic's band search reads, in the full
sweep's order, so every band it holds reads as before. The loop bench's
first pre-roll lands at every corner, because the preset's ring run takes
the ten cycles' own step.

## Ring core layout

ring_core is the one drawn block. layout/ring_core.py draws it with the
kit's PCells and the kit's npn13G2 cell, and `make ring_gds` writes the GDS
to build/gds/, renders the plot below, runs `signoff run
signoff/ring_core.toml` and prints each output's extracted capacitance
(layout/net_caps.py). One ring_stage cell with its band bank is drawn once.
Each stage is two copies of it, one 56 µm pitch apart and strapped in
parallel on Metal5 down their pin columns, and the four stages form a 2 × 2
ring at the same pitch, so the row and column links have the same length.
The crossed return from stage 4 is crossed by pin order, and a 12.5 µm stub
on stage 4's outputs evens their wiring with the others. The four band-bit
level shifters sit on the left beside the supply and bias lines.

![ring_core, drawn layout](plots/ring_core_layout.png)

| Figure | Value | Run |
|---|---|---|
| Area (µm²) | 24386 | `signoff run signoff/ring_core.toml` of commit dd16563, by hand, extracted layout |
| Wiring capacitance (fF) | 2029 | same run |
| Wiring on each output, o1p to o4n (fF) | 40.28, 40.34, 40.59, 40.43, 40.45, 40.32, 40.42, 40.57 (spread 0.31) | layout/net_caps.py on sign-off's extraction of the same layout |
| DRC errors, LVS | 0, match (280 devices) | same run |
| Quadrature error, ring core alone (°), tt / ss / ff | 0.023 / 0.012 / 0.011 | `signoff run signoff/ring_core.toml` in the CI run of commit 6f3d646, extracted layout |

The first drawing, with one stage cell a stage, had 12075 µm², about 16 fF
on each output and 148 devices. Each output's wiring now holds some 5 fF of
coupling to the neighbouring phases' straps, which run 1 µm apart.
The layout fault (tests/faults/ring_core_layout.patch) removes the via that
joins bit 0's capacitor plates to their switch, and LVS catches it.

## Jitter

The jitter figure is an estimate from simulated sensitivities and device
noise. ngspice has no periodic noise analysis and its devices are silent in
a transient, so no figure here comes from a noiseless transient. The model
bench makes the estimate at its corner in three parts:

1. The ring's impulse sensitivity. One transient of the ring with its bias,
   vtoi and real loads settles for 32 cycles on a coarse step and then takes
   20 charge kicks of 1 fC into o1p, 1.55 cycles apart, at 200 steps a
   cycle. Each kick's phase shift, fitted from the edges around it, gives
   the impulse sensitivity at that phase. Every output node is taken to
   have the same function shifted by its phase, which a check by hand on
   o1n and o2p at tt bore out within 0.02 rms.
2. The sources. `.noise` at eight points of the ring's cycle gives each
   ring device's noise current at its output node, white at the carrier and
   flicker fitted from 1 kHz to 100 MHz. vtoi's and the bias block's noise
   reach the ring as frequency modulation through df/dvtune and df/dvtail.
   Each is measured from two runs 10 mV either side of the operating point
   with vtune and vtail held by ideal sources, and weighted by vtoi's DC
   gains they must add up to within 10 % of the oscillator's gain with vtoi
   driving the ring, or the bench fails. The pump, the filter resistor (4kTR), the PFD, the
   dividers and the buffers come from their own `.noise` runs in the fit.
3. The loop. Each source is shaped by its transfer through the sampled loop
   fitted at that corner (oscillator sources by 1/(1 + G), reference-side
   sources by N G/(1 + G)) and integrated from 10 kHz to 50 MHz at 2.8 GHz.
   The reference is taken as a 100 MHz source with a -150 dBc/Hz floor,
   which is an assumption, not a measurement.

Jitter estimate from the sign-off run of commit 33459c5 (model fitted to
the extracted ring with two cells a stage and the block schematics), at
2.8 GHz from 10 kHz to 50 MHz:

| Figure | tt | ss | ff |
|---|---|---|---|
| Integrated jitter, estimate (ps rms) | 3.84 | 4.85 | 3.40 |
| Phase noise at 0.1, 1 and 10 MHz, estimate (dBc/Hz) | -103.8, -93.6, -103.4 | -97.9, -91.4, -101.1 | -108.4, -96.2, -104.4 |

Each source's share of the jitter variance, and the jitter it gives alone
(ps rms), in the same run:

| Source | tt | ss | ff |
|---|---|---|---|
| vtoi, through vtune and vtail | 61.8 %, 3.02 | 61.1 %, 3.79 | 58.0 %, 2.59 |
| Bias block, through vtoi | 0.3 %, 0.22 | 6.5 %, 1.23 | 3.1 %, 0.59 |
| Ring npn13G2 pairs | 11.9 %, 1.33 | 8.7 %, 1.43 | 14.3 %, 1.29 |
| Ring tails | 8.6 %, 1.13 | 7.6 %, 1.34 | 8.6 %, 1.00 |
| Ring rppd loads | 7.1 %, 1.02 | 6.7 %, 1.25 | 7.0 %, 0.90 |
| Ring load PMOS | 7.2 %, 1.03 | 6.3 %, 1.22 | 6.7 %, 0.88 |
| Ring band bank | 1.0 %, 0.39 | 0.6 %, 0.39 | 0.8 %, 0.30 |
| Pump | 0.7 %, 0.31 | 0.9 %, 0.47 | 0.4 %, 0.21 |
| Filter resistor | 0.4 %, 0.24 | 0.4 %, 0.32 | 0.3 %, 0.19 |
| Buffer inputs on the ring | 0.4 %, 0.23 | 0.6 %, 0.36 | 0.2 %, 0.17 |
| Bias block, through the pump | 0.3 %, 0.21 | 0.4 %, 0.31 | 0.2 %, 0.14 |
| Reference, assumed -150 dBc/Hz floor | 0.2 %, 0.19 | 0.1 %, 0.19 | 0.4 %, 0.20 |
| PFD, dividers and buffers | under 0.1 % | under 0.1 % | under 0.1 % |

Until commit 51831db the ring run stepped vtune and vtail through a source
in series with vtoi's high-impedance outputs, so the ring saw about a fifth
of each step, and it read df/dvtune and df/dvtail some five times too small
(failure notes). The estimate then read 2.65, 2.99 and 2.43 ps (sign-off
run of commit 6f3d646), with vtoi and the bias block through it at under
13 % of the variance. With the sensitivities measured with vtune and vtail
held, vtoi's own noise made some 55 % of the variance at every corner and
the bias block's through vtoi another 7 to 23 %, and the estimate read
4.74, 6.17 and 3.69 ps (CI run of commit a241c2f). Three RC filters in vtoi
now keep the bias block's noise out (vtoi's loops, design review DR58), and
the smaller C2 lowered the loop's peaking at ss (DR57). The bias block's
share through vtoi is 0.3 to 6.5 %, and vtoi's own copy path and replica
make 58 to 62 %, so a quieter V-to-I copy is where a lower figure would
come from. The limit of 7 ps is met at every corner, and the stretch goal
of 5 ps with sign-off's 20 kicks. With 60 kicks the estimate at ss reads
5.011 ps (Long sweeps), so the stretch goal stays on signoff/pending. The
ring's own device groups give the same jitter alone as before. The plot
below and the others in this datasheet come from the same run (`make
plots`).

![Phase noise by source at tt](plots/phase_noise.png)

## I/Q, duty cycle and reference spur

The iq and buffer benches run the extracted ring with its bias, vtoi, the
four buffers and their real loads (60 fF a side on I and Q, div2 on stage 2,
div2_dummy on stage 4) near 2.8 GHz, with the band and vctrl found by a short
search in the bench. They measure 3.5 cycles after a 0.45 ns settle at 100
steps a cycle. The I/Q figure is the worse of the rising-edge and the
falling-edge errors, since the strobe uses both edges. The mismatch rows take
30 samples at tt with fixed seeds, in the kit's mismatch models. The kit
draws every npn13G2's emitter area on its own with 10 % sigma whatever its
size, so every stage of the ring is two ring_stage cells (four unit devices
a side) and each buffer has eight a side, each its own draw (the failure
notes give the variance split and the attempts).

`make mismatch-tables` runs both benches over 200 samples at tt and 30 at
ss and at ff on the extracted ring, prints each corner's worst sample beside
the sample mean and sigma, and writes doc/mismatch.md from the runs with
their commit (benches/mismatch_table.py). `make mismatch CORNER=C
SAMPLES=N` runs one corner by hand. On commit acbec10 (extracted ring,
doc/mismatch.md) the worst I/Q error is 3.833° of 200 samples at tt
(sigma 1.30° at the rising edges), 4.204° of 30 at ss and 2.595° of 30 at
ff, and the duty cycle spans 48.53 to 51.49 % at tt (sigma 0.48 %). The
200 samples at tt took 61.6 CPU-minutes for both benches, 18.5 CPU-seconds
a sample, with two benches at a time beside the other table runs.

The pump bench holds the PFD, pump, filter, vcforce and bias on transistors
in lock at ss: the reference and fdiv edges sit at the offset where the net
charge a cycle is zero, and the 100 MHz part of vctrl's ripple, times the
ring's measured gain at 2.8 GHz and vtoi's measured gain at 100 MHz, gives
the spur by narrowband FM.

Figures of the sign-off run of commit 6f3d646 (extracted ring):

| Figure | tt | ss | ff |
|---|---|---|---|
| I/Q phase error, worst of 30 samples (°) | 2.621 (sample 10) | | |
| Duty cycle, no mismatch (%) | 49.999 | 50.005 | 49.994 |
| Duty cycle, 30 samples (%) | 49.01 to 51.07 | | |
| Reference spur (dBc) | | -72.0 | |
| vctrl ripple at 100 MHz, peak (µV) | | 206.6 | |
| Static offset in lock (ps), ring gain (MHz/V), with vtoi at 100 MHz | | +7.3, 817, 242 | |

Sign-off runs the iq bench only with mismatch. The ripple is some nine times
that of the ring with one cell a stage (23 µV), because the loop now locks
in band 0 at 0.93 V at ss, where the static offset and the pump's charge
differ; the spur keeps 40 dB of margin. In the CI run of commit a241c2f
the pump bench reads +8.03 ps, 198.9 µV and -67.93 dBc. The ripple is the
same, and the spur is 4.4 dB higher because the ring's gain through vtoi at
100 MHz rose from 242 to 403 MHz/V with vtoi's faster vtune loop (design
review DR51). The spur keeps 36 dB of margin. In the CI run of commit
3f8682e, with C2 at 1.25 pF (design review DR57), the pump bench reads
+8.93 ps, 322.8 µV and -63.09 dBc at a gain through vtoi of 434 MHz/V at
100 MHz. The spur keeps 31 dB of margin. With the PFD's transmission gates
resized (lock detector) the pump bench reads +8.23 ps, 305.9 µV and
-63.55 dBc at ss (`signoff sim signoff/tekquad.toml pump --corner ss` by
hand on commit b8fb99f, 1.78 CPU-minutes). With vtoi's temperature share
the loop locks in band 1 at 0.724 V at ss, and the pump bench reads
-7.31 ps, 529.2 µV and -58.62 dBc (extracted column of `make comparison`
on commit acbec10, 2.56 CPU-minutes). The spur keeps 26.6 dB of margin.
At the four crossings it reads -48.6 to -56.5 dBc (doc/crossings.md).

The offset and the ripple follow the vctrl at which the loop locks, through
the switching charge of the pump's PMOS steering pair, whose source follows
vctrl. Leakage on vctrl gives less than 0.1 ps, and the pump's UP and DN
currents differ by 4.8 to 4.9 µA all over the window. The redrawn ring
raised the lock point at ss from about 0.857 to 0.927 V in the same band and
code. The pump bench's lock deck with its vctrl moved (benches/spur_trace.py
at ss and code 15, by hand on commit 398bffc, schematic PFD, pump, filter,
vcforce, bias and lockdet, spur at the bench's 242 MHz/V) reads:

| Lock vctrl at ss (V) | 0.55 | 0.80 | 0.857 | 0.927 | 1.00 | 1.05 | 1.25 |
|---|---|---|---|---|---|---|---|
| Static offset (ps) | -18.1 | -2.0 | +3.2 | +8.0 | +10.2 | +9.6 | -10.7 |
| 100 MHz ripple (µV) | 541 | 148 | 45 | 200 | 430 | 616 | 1651 |
| Reference spur (dBc) | -63.7 | -74.9 | -85.3 | -72.3 | -65.7 | -62.6 | -54.0 |

## Schematic against extracted ring

`make comparison` runs the ring-dependent benches of signoff/tekquad.toml
(vtoi, vco, iq, buffer, pump, model and loop) and the ring core's ringosc
bench as sign-off runs them at tt, ss and ff, once with `--schematic` on the
bare schematic of the drawn ring and once on sign-off's extraction of it.
benches/comparison_table.py then writes doc/comparison.md, which gives each
row's worst figure over its corners and samples in both columns with the
commit of the runs. The bare schematic of the drawn ring carries no wire
load at all, because a drawn block loses its estimated wire loads, so its
column answers a lighter circuit than the one that is built. The extracted
ring runs at 0.77 of the bare schematic's highest frequency at ss, and most
of the other differences follow from the slower bands that it needs.

doc/comparison.md holds the whole run of `make comparison` on commit
acbec10 (317.2 CPU-minutes for both columns, beside the other table runs).
Every row is met on both, except that the jitter estimate on the bare
schematic, 5.30 ps at ss, misses the stretch goal that the extracted ring
meets with 4.85 ps. The bare schematic's ring is faster (4.39 against
3.39 GHz at the top of band 0 at ss). Which of its sources raise the
estimate was not traced, because the built circuit is the extracted one.

## Loop verification

The loop bench (`python3 benches/loop.py`, or `make loop-two`) first finds
its band and control voltage on the oscillator bench's circuit (bias block
and real loads) at its own corner: a binary search at vmid that keeps the
nearer bracketing band, then vlo and vhi in that band, through which a
parabola gives the preset. One more ring run at that preset moves the
parabola to the settled ring. It takes the ten cycles' own step (50 a
target period) and times the ring over the pre-roll's own window, 28
periods from the first edge after 21.0 ns, because trapezoidal integration
slows the ring by an amount that grows as the square of the step. The pump code is the
one the logic's trim rule gives for those gains. The bench then runs the
specification's two-run substitute at every corner. With `--lock-run whole`
(`make loop-two LOCK_RUN=whole`) it runs the whole transistor loop in place of
the settling run: every block on transistors from the preset with the
reference 1 ns ahead of fdiv for 70 reference cycles, started as soon as the
preset is known, beside the fits and the ten cycles. In an idle CI run of
commit 0939197, where the bench ran it at tt, the whole loop took 31.9 minutes
of wall time, about 30 CPU-minutes by its progress after the other benches
had ended. That is over the specification's 30 minutes a corner, so sign-off
runs the settling run at tt as well.

1. Settling run. The oscillator and dividers are one
   behavioural stand-in (benches/behavioural.sp), fitted to that parabola, to
   the single pole with vtoi's measured lag at 3.3 MHz and to the divider
   bench's fdiv edge, which integrates the phase in excess of N times the
   reference and makes the divided edge from it. pfd, cpump, lfilter,
   vcforce and bias are transistors. It starts at the preset with the
   reference 1 ns ahead of fdiv and runs 100 reference cycles.
   loop.lock_error_ps is the largest error over the last 20.
2. Ten transistor cycles. Every block is on transistors. The dividers and
   the fdiv counter start from a held state, and the loop stays open for
   about three fdiv periods. The ring's own last N cycles before the loop
   closes give its frequency error, and the run stops there and starts again
   with vctrl corrected while that error would drift the fdiv edges by more
   than a tenth of the 100 ps step over the ten cycles (1 ps a period, up to
   four pre-rolls). The fdiv period itself is not used for this, because the
   dividers' delay still settles from its held start (7 ps short of N ring
   periods at ss and -40 °C). Then the loop closes with the reference about
   100 ps ahead. loop.count_error is the ring cycles between reference edges
   1 and 11 less 10 N, loop.correction_pct the share of the first edge's
   error removed after ten cycles net of the ring's own drift, and
   loop.power_mw the power from vdda and vddd over those cycles. The run
   ends half a reference period and 0.1 ns after the eleventh reference
   edge.

loop.model_error_pct is the worst of the model against each run, edge by
edge, as a share of that run's first error. The model starts from each run's
measured open-loop frequency, with the pump current, filter, vtoi's measured
response and divider delay fitted in the same bench, and the pump's net charge
a cycle at zero phase error from an open run: the settling run's deck for 16
cycles with the stand-in held at the target and its edges on the reference's,
the charge read from vctrl's drift times C1 + C2. Every loop deck starts the
npn13G2 thermal nodes at zero temperature rise, and runs once more from the
fallback solution's thermal nodes if gmin and source stepping fail. Every
loop run checks its own start and stops with a plain message when it is
wrong: vctrl at loop close within 2 mV of its preset, the ring's open-loop
period within 0.5 % of the reference's (a tenth of the step over the ten
cycles in the ten cycles), and no gmin or source stepping failure in its
log.

Figures of the loop bench at 2.8 GHz in the sign-off run of commit
33459c5 (extracted ring, the other blocks' schematics):

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, pump code, preset vctrl (V) | 4, 14, 0.8013 | 1, 15, 0.7290 | 7, 13, 0.6895 |
| Settled ring against the parabola at the first preset, over 28 periods from 21.0 ns (%) | -0.126 | -0.237 | +0.072 |
| Fitted pump current at that code (µA) | 232.2 | 175.9 | 313.4 |
| Fitted R (Ω), C1 (pF), C2 (pF) | 3000, 75.1, 1.36 | 4306, 82.7, 1.49 | 2048, 67.6, 1.24 |
| vtoi's single pole for the stand-in (MHz), divider delay (ps) | 108.3, 541 | 42.7, 744 | 261.5, 398 |
| fdiv rise, 20 to 80 % (ps) | 27.3 | 37.7 | 19.9 |
| Pump charge at zero phase error, open run (fC a cycle) | -1.10 | +2.77 | -2.72 |
| Settling run, error every ten cycles from the 1 ns step (ps) | 973.9, -34.2, -128.0, -85.2, -46.1, -22.3, -10.6, -2.8, 0.3, 1.8, 2.6 | 974.2, -47.7, -118.2, -92.6, -70.7, -53.6, -42.7, -35.2, -30.4, -26.7, -23.9 | 974.8, -102.4, -144.8, -56.6, -11.9, 3.3, 5.2, 5.3, 5.2, 5.2, 5.2 |
| Model against the settling run (% of the step) | 6.52 | 6.05 | 4.94 |
| Ring's start error at the pre-roll (mV of vctrl) | -0.01 | -0.09 | +0.03 |
| Pre-rolls, the ring's own drift over the ten cycles (ps) | 1, +0.0 | 1, +2.8 | 1, -1.0 |
| Ten transistor cycles, error at each edge (ps) | 74.3, 63.2, 48.8, 36.8, 27.4, 19.8, 13.8, 9.0, 5.2, 2.2, -0.1 | 76.4, 71.2, 55.2, 37.2, 21.0, 7.8, -2.4, -9.9, -15.3, -19.2, -21.8 | 73.7, 55.9, 42.9, 32.7, 24.2, 17.3, 11.6, 7.1, 3.7, 1.0, -1.1 |
| Ring cycles between edges 1 and 11, less 10 N | +0.209 | +0.276 | +0.210 |
| Model against the ten cycles (% of the step) | 4.99 | 7.21 | 4.54 |
| Loop bench CPU time (minutes) | 19.3 | 20.6 | 24.3 |

The stand-in's single pole is the one with vtoi's measured lag at 3.3 MHz.
With vtoi's whole-load replica that lag is small (0.27° at ff), so the pole
sits far above the loop and hardly matters there.

The loop bench at 2.0 and 2.4 GHz (`make loop-two`, by hand, commit 0939197,
on a machine that was running other benches at the same time, so the CPU
times are high; extracted ring and block schematics). That commit ran the
whole loop at tt, so there lock_error_ps comes from the whole loop and the
CPU time includes it, and at ss and ff from the settling run:

| Figure | tt, 2.0 | tt, 2.4 | ss, 2.0 | ss, 2.4 | ff, 2.0 | ff, 2.4 |
|---|---|---|---|---|---|---|
| Band, pump code, preset vctrl (V) | 8, 13, 0.8096 | 6, 13, 0.8829 | 5, 13, 0.8544 | 2, 13, 0.7675 | 13, 13, 0.8326 | 9, 13, 0.7661 |
| Lock error over the last 20 cycles (ps) | 17.79 | 15.47 | 19.45 | 26.66 | 6.21 | 6.62 |
| Pre-rolls, ring's own drift over the ten cycles (ps) | 2, -1.3 | 1, -0.3 | 1, +7.5 | 1, +1.1 | 2, -2.8 | 2, -3.4 |
| Count error | 0 | 0 | 0 | 0 | 0 | 0 |
| Step removed after ten cycles (%) | 103.6 | 101.0 | 127.1 | 136.7 | 99.0 | 100.3 |
| Model against the runs, worst (% of the step) | 6.05 | 5.65 | 10.06 | 11.76 | 4.04 | 5.37 |
| Power (mW) | 17.86 | 18.03 | 15.12 | 14.99 | 21.49 | 21.29 |
| CPU time (minutes) | 27.8 | 30.6 | 10.6 | 11.0 | 13.1 | 14.2 |

The loop bench at the two crossings (`signoff sim signoff/tekquad.toml loop`
with `--at temp=-40` at ss, and `--at temp=110 --at vdd=1.71 --at
vdd_logic=1.14` at ff, by hand, commit 0939197, same busy machine):

| Figure | ss, -40 °C | ff, 110 °C, 1.71 V |
|---|---|---|
| Band, pump code, preset vctrl (V) | 3, 13, 0.8771 | 5, 13, 0.8433 |
| Settling run, lock error over the last 20 cycles (ps) | 12.94 | 19.22 |
| Pre-rolls, ring's own drift over the ten cycles (ps) | 1, +7.0 | 1, +5.6 |
| Count error | 0 | 0 |
| Step removed after ten cycles (%) | 131.1 | 134.5 |
| Model against the settling run, the ten cycles (% of the step) | 4.26, 7.18 | 5.26, 4.21 |
| Power (mW) | 15.32 | 18.52 |
| CPU time (minutes) | 13.2 | 11.6 |

Every row holds in these runs. At ss and -40 °C the first run of this
release, whose pre-roll still timed fdiv, missed model_agreement with
27.99 %: the failure notes give the cause.

`make loop` runs the whole transistor loop from the preset with a 1 ns phase
error on the extracted ring and prints the phase error and vctrl every ten
reference cycles. Its three runs at 2.8 GHz (by hand, commit 7694f0e, whose
loop decks differ from 0939197's only in how the pre-roll times the ring,
which the whole loop's start check does not use; the three ran side by side
with other benches, so the CPU times are high):

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, pump code, preset vctrl (V) | 4, 14, 0.9816 | 0, 15, 0.8567 | 7, 13, 0.7581 |
| Phase error every ten cycles from cycle 10 (ps) | -57.9, -126.9, -73.9, -35.0, -13.4, -1.7, +4.6 | -98.8, -118.8, -80.4, -59.4, -44.6, -33.9, -26.3 | -103.0, -144.8, -54.2, -7.0, +6.5, +9.2, +9.3 |
| Lock error over the last 20 cycles (ps) | 10.43 | 42.24 | 9.30 |
| Power over the last 20 cycles (mW) | 18.20 | 15.19 | 21.28 |
| CPU time (minutes) | 46.6 | 46.6 | 58.4 |

At ss the loop is still settling at cycle 70, because the filter's zero is
slowest there (about 0.36 µs), as the settling run shows over 100 cycles.

## Loop model

The model bench (`python3 benches/model.py`, or `make fit`, `make cocotb` and
`make model`) fits the model at its corner to the block benches, runs
pll_ctrl in Icarus against it under cocotb to take the band, the pump code
and the sequence timing that the logic chooses, and then evaluates the
sampled loop. The PFD and pump act as a charge each reference cycle, the
filter is the corner's measured R, C1 and C2, vtoi is the rational fits of
its measured vtune and vtail responses to vctrl, weighted by the ring's
df/dvtune and df/dvtail at the 2.8 GHz point and normalised at DC (vtoi's
loops above), and the divider delay
is the loop delay. The bandwidth
and phase margin are taken at the worst combination of one count error at
each end of the two gain counts, the logic's code rounding and the local
gain over the control window.

Crossover, -3 dB frequency and phase margin at each rate, for the nominal
trim and the two ends of the worst trim combination, from the model bench in
the extracted column of `make comparison` on commit acbec10 (model fitted to
the extracted ring and the block schematics, doc/comparison.md):

| Corner, N | Band, code (nominal) | Gain (MHz/V) | Crossover (MHz) | -3 dB (MHz) | Phase margin (°) | Enable to lock (µs) |
|---|---|---|---|---|---|---|
| tt, 20 | 9, 14 | 624 | 3.23 to 3.46 | 4.32 to 4.65 | 71.3 | 10.44 |
| tt, 24 | 7, 14 | 735 | 3.40 | 4.56 | 71.6 | 10.40 |
| tt, 28 | 4, 14 | 855 | 3.39 | 4.55 | 71.6 | 10.14 |
| ss, 20 | 6, 14 | 607 | 3.35 | 5.16 | 67.7 | 10.39 |
| ss, 24 | 3, 14 | 741 | 3.41 | 5.27 | 67.6 | 10.82 |
| ss, 28 | 1, 15 | 792 | 3.35 to 3.56 | 5.14 to 5.57 | 67.3 | 10.67 |
| ff, 20 | 13, 13 | 651 | 3.46 to 3.71 | 4.71 to 5.03 | 67.5 | 10.20 |
| ff, 24 | 9, 13 | 799 | 3.54 | 4.81 | 67.7 | 10.20 |
| ff, 28 | 7, 13 | 939 | 3.56 | 4.84 | 67.8 | 10.24 |

The -3 dB frequency is 1.34 to 1.57 times the crossover, highest at ss,
where vtune lags most at the crossover and vtail lags more. With C2 at
2.5 pF it was up to 1.74 times, because the third pole sat at 12.9 MHz at
ss, where rsil is at the top of its spread (design review DR57). The model
settles within 50 ps of a 1 ns step in 0.34 to 0.44 µs. The phase margin
in the table is the least over the three trims of that rate. At ss,
2.8 GHz falls in band 1 near 0.73 V. The trim constant is 825 (logic
description, trim). The greatest -3 dB frequency, 5.57 MHz at ss and
N = 28, is 7.2 % inside its limit and the least crossover, 3.23 MHz at tt
and N = 20, 7.5 % inside, so both ends hold the 5 % aimed at (design
review DR51). The least crossover is set by the pump code's step at N = 20.
The model takes vtoi's response and the ring's sensitivities at the 2.8 GHz
point for every N. Fitted again at each N's own band and lock point, by
hand (commit 9a76313 at tt and ff, 7d2df96 at ss), they moved the rows over
N by under 0.4 %, and the single point leaves the greatest bandwidth on the
high side (design review DR52).

### At the far temperature end

pll_ctrl calibrates once, so a die that calibrated at one end of the
temperature range keeps its band and pump code when it moves to the other
end. The model bench therefore also evaluates the loop at the far end, at
-40 °C for ss (calibrated at 110 °C), at 110 °C for ff (calibrated at
-40 °C), and at both ends for tt (calibrated at 27 °C), where the worse is
kept. For each N it keeps the band and code that cocotb chose at the
corner's own temperature. The oscillator bench's circuit is run in that
band at the far temperature (a `.temp` line after the corner's header), a
pair of runs about the expected lock point and then single runs until the
points bracket it. The far-end vctrl is interpolated on those runs, and the
gain is the slope of the segment that holds it (0.2 to 0.3 V wide in these
runs, where the near end's model takes the straight line from 0.3 to
1.3 V). The
filter, the pump table and vtoi's vtune and vtail responses are fitted again
from the fit's own runs at the far temperature, so R and the rsil-referenced
pump current come from simulation and not from the kit's temperature
coefficients. The ring's df/dvtune and df/dvtail and the divider delay are
kept from the near end, and the trim's count errors are not applied there.

The project's own row far_end_margin holds the least phase margin over N,
and over both ends at tt, at 55° or more. A lock point outside 0.3 to 1.3 V
gives no margin, so the bench prints the reason and no far_end_margin_deg,
and the row fails as not measured. The least and greatest far-end
bandwidth (crossover or -3 dB frequency) are printed and gate nothing.

Far-end figures from the same model runs (the extracted column of `make
comparison` on commit acbec10). Near-end figures are in brackets, and the
near end's gain is the model's straight line across the window. R and the
pump current are given as far over near.

| Corner, far end, N | Band, code | vctrl (V) | Gain (MHz/V) | R | Pump current | Crossover (MHz) | -3 dB (MHz) | Phase margin (°) |
|---|---|---|---|---|---|---|---|---|
| tt, -40 °C, 20 | 9, 14 | 0.784 (0.750) | 663 (624) | 0.794 | 1.255 | 3.705 | 4.949 | 71.0 |
| tt, -40 °C, 24 | 7, 14 | 0.857 (0.841) | 782 (735) | 0.794 | 1.255 | 3.645 | 4.870 | 70.9 |
| tt, -40 °C, 28 | 4, 14 | 0.775 (0.799) | 930 (855) | 0.794 | 1.255 | 3.713 | 4.960 | 71.0 |
| tt, 110 °C, 20 | 9, 14 | 0.776 (0.750) | 573 (624) | 1.259 | 0.797 | 3.165 | 4.449 | 70.1 |
| tt, 110 °C, 24 | 7, 14 | 0.895 (0.841) | 676 (735) | 1.259 | 0.797 | 3.113 | 4.368 | 70.1 |
| tt, 110 °C, 28 | 4, 14 | 0.905 (0.799) | 761 (855) | 1.259 | 0.797 | 3.008 | 4.204 | 70.1 |
| ss, -40 °C, 20 | 6, 14 | 0.705 (0.761) | 705 (607) | 0.630 | 1.567 | 3.919 | 5.329 | 71.8 |
| ss, -40 °C, 24 | 3, 14 | 0.491 (0.625) | 899 (741) | 0.630 | 1.567 | 4.160 | 5.690 | 71.9 |
| ss, -40 °C, 28 | 1, 15 | 0.463 (0.730) | 1033 (792) | 0.630 | 1.568 | 4.383 | 6.030 | 72.0 |
| ff, 110 °C, 20 | 13, 13 | 0.681 (0.753) | 563 (651) | 1.587 | 0.633 | 2.913 | 3.930 | 70.1 |
| ff, 110 °C, 24 | 9, 13 | 0.669 (0.695) | 681 (799) | 1.587 | 0.633 | 2.938 | 3.965 | 70.1 |
| ff, 110 °C, 28 | 7, 13 | 0.706 (0.695) | 794 (939) | 1.587 | 0.633 | 2.936 | 3.961 | 70.1 |

The row is met at every corner, with 70.1° at tt (N = 28 at 110 °C), 71.8°
at ss and 70.1° at ff. Every far-end lock point now lies inside 0.3 to
1.3 V, the least 163 mV from an end (N = 28 at ss and -40 °C), where
before vtoi's temperature share N = 28 had none at ss and ff (design
review DR60). R and the pump current move in opposite directions, so their
product holds within 0.4 %, while the zero moves with R. The gain still
moves some 6 to 30 % with temperature, because the share holds the lock
point rather than the slope, so the hot end's crossover falls to 2.91 MHz
at ff and 3.01 MHz at tt and the cold end's -3 dB frequency reaches
6.03 MHz at ss. These far-end bandwidths are printed and gate nothing. The
bandwidth rows hold after trim at the calibration temperature.

The far-end case took 4.02, 2.39 and 1.29 CPU-minutes at tt, ss and ff in
the CI run of commit 33459c5 (CPU time). tt pays for both ends. The runs
at -40 °C cost about twice those at 110 °C, because the ring's transient
there takes about twice the time a step.

## vtoi's loops

vtoi holds three loops: the rail-to-rail error amplifier that forces vctrl
onto the slope resistor, the common-gate loop that sets vtune from the
replica, and the amplifier that sets vtail from the load replica. The vtoi
bench (benches/vtoi.sp, with benches/vtoi_margin.py after it) breaks each loop
in turn at a probe in vtoi's netlist, a 0 V source in series and a 0 A source
into the node, with the bias block, vtoi and the extracted ring core at their
operating point. One AC run drives the voltage source and one the current
source, and the loop gain follows from both runs with the loading of both
sides kept (Middlebrook's double injection). The bench repeats this at vctrl
0.3 V, at the bias block's vlo, vmid and vhi taps and at 1.3 V, prints every
loop's unity-gain frequency and phase margin at each point, and gives the
least margin as vtoi.vtoi_margin_deg, the project's own row vtoi_margin (at
least 45°). tests/test_vtoi_margin.py checks the measurement on a two-pole
loop whose margin follows from its poles, in Python and in ngspice.

The six probe sources stay in vtoi's netlist, as stability probes do in a
schematic, and carry nothing outside the vtoi bench. vtoi has not been
drawn. When it is, its LVS must short the three 0 V sources (Vla, Vlt, Vlv)
and drop the three 0 A sources (Ila, Ilt, Ilv), since the layout holds a
plain wire at each probe.

Least phase margin of each loop over the five control voltages, with its
unity-gain frequency, from the schematics of bias and vtoi with the extracted
ring (by hand with `signoff sim`, `--at` for the crossings, on the vtoi
netlist of commit 7694f0e and the ring with one cell a stage; the sign-off
run of commit c2c4a1b gave the same least margins at tt, ss and ff, 60.83,
65.54 and 57.47°, and that of commit 6f3d646, with two ring cells a stage
and so twice the gate load on vtune and vtail, 69.2, 72.2 and 59.6°; the
CI run of commit a241c2f, with vtoi's whole-load replica, 69.5, 72.3 and
60.2°, and that of commit 3f8682e, with the gate filters, 69.5, 72.3 and
60.1°, which the table below does not yet give loop by loop):

| Loop | tt | ss | ff | ss, -40 °C | ff, 110 °C, 1.71 V |
|---|---|---|---|---|---|
| Error amplifier | 69.3° at 35.2 MHz | 72.1° at 23.3 MHz | 59.6° at 85.7 MHz | 73.8° at 38.4 MHz | 63.6° at 46.7 MHz |
| vtune loop | 82.2° at 75.0 MHz | 83.2° at 60.0 MHz | 81.1° at 90.7 MHz | 81.5° at 83.8 MHz | 83.2° at 65.9 MHz |
| vtail loop | 60.8° at 53.5 MHz | 65.5° at 37.1 MHz | 57.5° at 70.2 MHz | 57.5° at 62.5 MHz | 66.1° at 40.2 MHz |

The error amplifier's unity-gain frequency is least at ss with -40 °C, where
it falls to 13.1 MHz at vhi and 13.3 MHz at 1.3 V, about four times the
loop's crossover where the plan asks for ten. At ss it is 22.8 to 29.7 MHz.
The model takes this in through vtoi's measured response. The failure notes
give the first compensation's 32.5° at ff and the attempts that led to the
present 242 fF and 10.5 kΩ.

The vtune loop's replica is one load PMOS of a ring_stage cell, so the
loop's unity gain is 44 to 97 MHz over the corners (it was half a load, 25
to 53 MHz, once the ring had two cells a stage). vtune's response to vctrl
rises up to 2.53 dB near 35 MHz at tt and 2.56 dB at ff and stays within
+1.58 and -0.95 dB at ss (`python3 benches/vtoi_response.py`, by hand on
commit 9a76313). The rise is the slope node's charging current, which the
copy carries into the replica and which also keeps vtune's lag at the
crossover low. The specification does not limit it, but a response flat
within 1 dB to ten times the crossover was aimed for and is not met. It
stands on signoff/pending as vtune_flatness, and the failure notes give
eighteen attempts.

Three RC filters of 100 kΩ (rppd) and 4 pF keep the bias block's noise out
of the ring. They sit on the gates of the mirrors that copy ibias, on the
gate of the common-gate device XMcg and on vswing where it enters the vtail
amplifier. Each feeds gates only, so no DC point moves, and their corner
near 400 kHz is far below vtoi's loops, whose responses and margins moved
by under 0.2° (design review DR58). fit_vtoi fits both vtune's and vtail's
response to vctrl by a rational function up to 300 MHz and fails when the
fit misses by over 2 % or 2° below 30 MHz. The model weights the two by the
ring's df/dvtune and df/dvtail (Jitter, item 2).

## Logic flow

pll_ctrl runs through OpenROAD-flow-scripts' stock flow for ihp-sg13g2 by
one script (flow/run.py, `make flow`), timed and repaired at the kit's slow
(1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners at once, with a
derate of 0.95 early and 1.05 late on every cell and net. doc/logic.md gives
the settings and the constraints with their reasons.

| Figure | Value | Row |
|---|---|---|
| Detailed-route violations | 0 | at most 0 |
| Setup slack, slow corner (ns) | 0.537 | at least 0 |
| Hold slack, slow corner (ns) | 0.279 | at least 0 |
| Setup slack, fast corner (ns) | 2.107 | at least 0 |
| Hold slack, fast corner (ns) | 0.097 | at least 0 |
| Die (µm) | 418.54 × 418.54 | reported |
| Cells | 2827 without fill, 277 registers | reported |

The figures come from the routed layout with the flow's own RC extraction,
in the run of `make flow` on commit e80f14c with inwin timed from the
falling clk edge (383 CPU-seconds on a busy machine). The flow's `make lvs`
fails as installed, so it is left out.

## Long sweeps

`make sweep` runs what CI cannot fit and records every result, failures
included, in doc/sweeps.md with its command, commit and CPU time. All its
runs simulate the extracted ring.

| Run | Result | Source |
|---|---|---|
| Jitter, 60 kicks, tt / ss / ff (ps rms) | 4.372 / 5.011 / 3.505 | model, estimate, commit 9a76313 |
| Jitter, 60 kicks, the four crossings (ps rms) | 3.891 to 4.828 | model, estimate, commit 9a76313 |
| Whole loop, tt at 2.0 / 2.4 / 2.8 GHz, 70 cycles, lock error (ps) | 16.85 / 20.31 / 20.47, under 50 ps from cycle 39, 38 and 38 | extracted ring, commit 9a76313 |
| Whole loop, ff at 2.8 GHz, 70 cycles, lock error (ps) | 11.94, under 50 ps from cycle 33 | extracted ring, commit 9a76313 |
| Whole loop, ss at 2.8 GHz, 140 cycles, lock error (ps) | 3.85, under 50 ps from cycle 44 | extracted ring, commit 9a76313 |

The jitter estimates with 60 kicks are estimates from simulated
sensitivities and device noise, with the ring's frequency sensitivities
measured with vtune and vtail held (design review DR52), C2 of 1.25 pF
(DR57) and vtoi's gate filters (DR58). At ss the estimate reads 5.011 ps,
just over the stretch goal of 5 ps, which stays on signoff/pending. The
limit of 7 ps is met at every point.

The whole-loop runs start with the reference 1 ns ahead and give the
largest error over the last 20 reference cycles. They were made on commit
9a76313, and the later commits change no circuit. At tt the loop is still settling at
cycle 70 (-5.5 ps at 2.8 GHz), so the 70-cycle lock error is mostly the
tail of the step. At ff the error holds near +12 ps from cycle 50, the
static offset there. At ss the loop runs 140 cycles and ends within
3.85 ps, -2.1 ps at the last cycle. The mismatch runs have left the sweep
for `make mismatch-tables` (I/Q, duty cycle and reference spur). The sweep
took 348 CPU-minutes and 102 minutes of wall time on 8 cores,
the ss loop 90.8 CPU-minutes, with a few short runs by hand beside it.

## Lock detector

lockdet tells the logic once each reference cycle whether the PFD's two
pulses both came and their leading edges stayed within a window. It senses
the PFD's state flops (qup, qdn) through one inv_1 each. The earlier of the
two edges, delayed by two dlygate4sd1 cells, clocks a flop that samples
whether both are high, so the window is a difference of cell delays and
never depends on the pulses' widths. The flop is cleared while ref is low,
and a second flop captures its result on the falling ref edge, so inwin is
steady around every rising clk edge and a cycle with a missing pulse reads
outside. lockdet adds 96 MOSFETs, all in kit standard cells.

The window follows the cells' delay, which grows about 2 times from ff to
ss, so it cannot sit inside the plan's 100 to 200 ps at both ends (failure
notes). The logic's model takes the window measured at its own corner from
the parameter files, and the bench's lockdet_model row holds those files to
the circuit.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| Window, fdiv early (ps) | 137.3 | 197.2 | 94.9 | reported |
| Window, fdiv late (ps) | 144.4 | 206.7 | 102.1 | reported |
| Wrong decisions of 20 judged cycles | 0 | 0 | 0 | at most 0 |
| inwin steady either side of a clk edge (ns) | 4.73 | 4.62 | 4.81 | at least 2 |
| Model's window against the measured one (ps) | 0.03 | 0.05 | 0.04 | at most 2.5 |
| UP against upb, DN against dnb, worst skew (ps) | 3.78 | 1.54 | 2.63 | at most 6 |

The figures come from `signoff sim signoff/tekquad.toml lockdet`, run by
hand on commit b8fb99f (schematics of pfd and lockdet, the PFD loaded by the
pump's input inverters), which took 2.91 CPU-minutes for the three corners
on a machine running other simulations beside it. The 20 judged cycles hold
phase errors of 0 and ±50 ps, ±300 ps, ±1 ns and ±3 ns, a missing fdiv edge
and two cycles with the PFD disabled. That commit resized the PFD's
transmission gates for the skew at ss and -40 °C (failure notes). Before it
the skew was 5.22, 3.58 and 3.51 ps in the CI run of commit 3f8682e. The
resizing moved the window at ss by one step of the bench's fine sweep
(2.5 ps), so the model's window read 2.48 ps off. The parameter file of ss
took the new window by hand (`python3 benches/lockdet.py --corner ss
--params-out tests/cases/params_ss.json`, committed as ff8a501), and that
run reads the model's window 0.05 ps off, the figure in the table. With
lockdet on UP and DN themselves the skew was
8.7, 8.7 and 6.1 ps, and the pump bench's lock offset at ss moved from +7.3
to -27.0 ps (design review DR55).

At the four crossings of the corner ranges (`make crossings` on commit
e20db29, doc/crossings.md, schematics of pfd and lockdet) every one of the
20 cycles was read right. The model's window there is still the one of the
crossing's own process corner, so its difference is no check of the
circuit. Before the resizing the skew at ss and -40 °C read 8.86 ps (by
hand on commits fee44f2 and 13a5966). It now stays under 6 ps at every
crossing, with under 0.4 ps to spare at ss and -40 °C and at ff, 110 °C and
1.71 V.

| Figure | tt, wcs | tt, bcs | ss, -40 °C | ff, 110 °C, 1.71 V |
|---|---|---|---|---|
| Window, fdiv early and late (ps) | 139.6, 146.7 | 137.4, 142.2 | 184.7, 195.2 | 122.1, 126.5 |
| Wrong decisions of 20 judged cycles | 0 | 0 | 0 | 0 |
| inwin steady either side of a clk edge (ns) | 4.72 | 4.74 | 4.63 | 4.77 |
| UP against upb, DN against dnb, worst skew (ps) | 3.22 | 4.36 | 5.64 | 5.81 |

## Temperature drift

pll_ctrl calibrates once, so the loop holds lock in the band that it kept
while the die crosses the temperature range. vtoi draws a share of the
replica current that grows as the die warms (XMtc, XRsd and XRsk,
design review DR60). rsil from vdda to XMtc's source loses current as it
warms, and the rppd sink beside it does not, so XMtc takes some 60 µA more
from the replica drain at 110 °C than at -40 °C at tt. That adds to the
offset current and leaves the slope current, and so the oscillator gain, as
it was. XMtc is a cascode, so the resistors do not load the replica drain.

The oscillator bench prints vco.drift_margin_mv. For every N and both
directions it takes the band that pll_ctrl's search keeps at one end of the
range (-40 or 110 °C) and the vctrl that the loop needs in that band at the
other end, from that band's runs there, and prints the least distance of
that vctrl from 0.3 and 1.3 V. Runs at a moved temperature keep the corner's
process, supply and passives.

| drift_margin (mV), at least 50 | tt | ss | ff |
|---|---|---|---|
| Commit c2834b0, with XMtc | 393.5 | 163.2 | 370.3 |
| Commit 13a5966, before | -84.4 | -51.1 | 82.2 |

Both rows come from the extracted ring with the other blocks' schematics
(`signoff sim` by hand). The clean-clone CI run of commit 34b6e95 and the
extracted column of `make comparison` on commit acbec10 read the same
figures with XMtc. At the four crossings of the corner ranges the least
margin is 163.2 mV at ss and -40 °C (doc/crossings.md). The failure notes
give each N and direction.

## Block figures

All block figures come from schematics with estimated wire loads. Each
bench was run by hand with `python3 benches/run_deck.py DECK --corner C`, or
with the script named, unless the row names the sign-off run. The bias, div2,
div567, cml2cmos, pump and vcforce rows were not run again after the first
loop.

| Block | Figure | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| bias | ib_ring (µA) | 20.02 | 17.99 | 22.38 | benches/bias.sp |
| bias | ib_cp, rsil-referenced (µA) | 20.00 | 14.02 | 29.15 | benches/bias.sp |
| bias | vdda - vswing (mV) | 350.0 | 351.3 | 349.4 | benches/bias.sp |
| bias | vref drift (ppm/K) | 9.0 | 15.6 | 15.2 | benches/bias.sp |
| bias | power (mW) | 0.62 | 0.51 | 0.77 | benches/bias.sp |
| div2 | toggles at 1.4 to 5.5 GHz in | yes | yes | yes | benches/div2.py |
| div2 | clock-pair Vbc, worst (V) | 0.285 | 0.173 (0.346 at -40 °C) | 0.353 | benches/div2.py |
| div2 | tail drain, lowest (V) | 0.355 | 0.303 (0.210 at -40 °C) | 0.398 | benches/div2.py |
| div2 | two dividers and the dummy (mW) | 4.77 | 4.06 | 5.61 | benches/div2.py |
| div567 | ratios at 700 MHz and 1.4 GHz | 5, 6, 7 | 5, 6, 7 | 5, 6, 7 | benches/div567.sp |
| div567 | ck to fdiv delay (ns) | 0.211 | 0.297 | 0.150 | benches/div567.sp |
| cml2cmos | ck duty at 1.4 GHz (%) | 50.71 | 51.24 | 50.59 | benches/div567.sp |
| cpump | Icp at code 25 (µA) | 410.5 | 409.8 | 410.6 | benches/pump.sp |
| cpump | UP/DN mismatch, worst over vctrl 0.3 to 1.3 V (%) | 2.96 | 2.21 | 2.08 | benches/pump.sp |
| cpump | 100 MHz ripple on vctrl (mV) | 0.29 | 0.33 | 0.42 | benches/pump.sp |
| pfd, cpump, idle vcforce | power (mW) | 1.53 | 1.45 | 1.63 | benches/pump.sp |
| vcforce | error 160 ns after a step to vlo / vhi (mV) | 0.31 / 0.52 | 0.82 / 0.78 | 0.26 / 0.47 | benches/vcforce.sp |
| oscillator | gain at 2.8 GHz over vctrl 0.3 to 1.3 V (MHz/V) | 802.8 to 811.2 | 751.8 to 778.5 | 862.2 to 880.3 | benches/vco.py, sign-off run of commit 453472d |
| oscillator | gain spread over the window (%) | 0.53 | 2.26 | 1.36 | benches/vco.py, same run |
| oscillator | least tuning of a band (%) | 25.5 | 25.0 | 26.2 | benches/vco.py, same run |
| oscillator | band holding 2.8 GHz | 4 | 1 | 7 | benches/vco.py, same run |
| bias | vlo, vmid, vhi taps (V) | 0.550, 0.801, 1.051 | 0.553, 0.804, 1.056 | 0.548, 0.798, 1.048 | model/fit.py, by hand |
| lfilter | R (Ω), C1 (pF), C2 (pF), fitted | 3000, 75.2, 1.36 | 4306, 82.7, 1.49 | 2048, 67.6, 1.24 | model/fit.py, in the filter bench by hand on commit fd144d5 |
| cpump | current at code 1 and 31 (µA), UP and DN mean | 16.7, 503.6 | 11.8, 350.6 | 24.2, 737.0 | model/fit.py, by hand |
| cpump | net charge with ref and fdiv together, code 15 or 18 (fC a cycle) | -1.37 | -0.12 | -2.30 | benches/pump_lock.sp, by hand |
| vtoi | pole fitted to vtune's response (MHz), peak of the response | 101.4, 1.92 | 52.5, 1.38 | 158.2, 2.07 | model/fit.py, by hand |
| dividers | stage 2 crossing to fdiv edge (ps) | 524 | 724 | 387 | model/fit.py, by hand |
| pfd | UP and DN both on each cycle (ps) | 555 | 782 | 400 | model/fit.py, by hand |

At the ff, 110 °C, 1.71 V crossing the oscillator bench gives a gain spread
of 5.85 % (820.8 to 901.5 MHz/V), which the failure notes list.

## Start-up

vtoi's three gate filters are bypassed while pll_ctrl's filter_bypass is
high (BIAS and RING), so each filter node starts from its final value when
the band search begins. force is asserted with vsel at vmid from the start
of RING, so vcforce is powered and holds vctrl and vz at vmid for 50 cycles
before the first count. The start-up bench (benches/startup.py, row
startup_error) runs the bias block, vtoi, the extracted ring with its real
loads, the loop filter and the force from bias_en rising on pll_ctrl's
timing, which it reads from the RTL, with vctrl and vz at 0 V as after
power-up. Its figure is the ring's frequency at the first band count
(1.68 µs after bias_en, band 8) against band 8's settled frequency with
vctrl at vmid, because the search judges every count as if vctrl sat
there. It is given as a share of the spacing of the adjacent bands nearest
2.8 GHz at vmid. vtune and vtail come from the transient and are turned
into frequency with df/dvtune and df/dvtail from short ring runs in the
same bench, and a whole-ring run from the state at the first count must
oscillate. The bench also prints the part that vtoi and the ring leave
alone, against band 8 settled at the vctrl that the force has reached. The
long transient holds the ring at its balanced point with 50 Ω across each
stage's outputs, so that the ring's gates load vtune and vtail while the
run takes coarse steps.

| Corner | vctrl from vmid (mV) | Error against vmid (%) | Spacing (%) | Share (at most 0.1) | vtoi and ring alone, share | CPU-minutes |
|---|---|---|---|---|---|---|
| tt | +0.4 | -0.047 | 11.24 (bands 3, 4) | 0.0042 | 0.0054 | 2.18 |
| ss | +0.1 | +0.154 | 7.42 (bands 1, 2) | 0.0208 | 0.0203 | 2.96 |
| ff | -0.1 | -0.042 | 10.88 (bands 7, 8) | 0.0038 | 0.0034 | 2.27 |

These figures come from the CI run of commit 33459c5 (extracted ring,
schematics of vtoi, bias and vcforce), with vtoi's temperature share. On
commit f6eba30, before the share, the bench read 0.0027, 0.0139 and 0.0088
(by hand, at a load of about 2.5 to 3.5 on the 8-core machine, the
CPU-minutes those of `time` around signoff sim).

Before force was
asserted in RING and BIAS was lengthened to 100 cycles (commit ce14118),
the row's older figure, against the settled frequency at the vctrl
reached, read 0.041, 0.222 and 0.037, and against vmid the count read
0.81, 0.55 and 0.30 of the spacing, with vctrl 266, -118 and 47 mV from
vmid. The failure notes give the steps between. The planted fault
filter_bypass_open (bypass tied to vss at the top level) reads
5.41 at tt under `signoff sim` on a patched copy of commit f6eba30
(2.08 CPU-minutes). It reruns the bench at three corners on one core, and
the faults check of the CI run of commit 33459c5 took 359 s, held up by it.

The longer BIAS state delays every lock from enable by about 0.5 µs. In
the CI run of commit 33459c5 the model bench locks in at most 10.44, 10.82
and 10.24 µs at tt, ss and ff (Loop model).

## Crossings of the corner ranges

`make crossings` runs each block's shortest bench once, outside CI, on the
extracted ring at each crossing that the specification's ranges allow: slow
transistors and passives at -40 °C, fast ones at 110 °C with both supplies
at their low end (1.71 V and 1.14 V), and typical transistors with
worst-case and with best-case resistors and capacitors. The benches are
ringcell, vtoi, vco, ringosc, iq, buffer, pump, filter, model and lockdet,
run through `signoff sim` on the configurations in benches/crossings/,
which share sign-off's benches and cells. benches/crossings_table.py then
writes doc/crossings.md from the runs: every figure at every crossing
against the row of the same figure, met or missed, with the commit of the
runs and their CPU time. A figure that a run did not print is shown as
missing and fails the target.

doc/crossings.md holds the whole run of `make crossings` on commit acbec10
(119.3 CPU-minutes for the four crossings, two or three benches at a time
beside the other table runs). Every figure with a row met it at every
crossing. The least margins are a drift margin of 163.2 mV, a spur of
-48.6 dBc and a bandwidth of 3.22 MHz at ss and -40 °C, a greatest
bandwidth of 5.01 MHz and a PFD skew of 5.81 ps at ff and 110 °C, and a
vtoi margin of 63.8° there. The jitter estimate with sign-off's 20 kicks is
3.66 to 4.27 ps. The oscillator gain spread at ff, 110 °C and 1.71 V, which
the failure notes list as an open case, is not a figure of the oscillator
bench and was not read again.

## What was not run

Only the ring core is drawn. The buffers, dividers, pump, filter, lock
detector and bias are schematics with estimated wire loads, and the ring
core's extraction is of capacitance only, so IR drop on its rails and straps
is not in any figure. pll_ctrl is placed and routed by the stock flow, but
its layout has had neither the flow's DRC nor an LVS, because the flow's
`make lvs` fails as installed. The mismatch rows take their 30 samples at tt
under sign-off, and `make mismatch-tables` takes 200 at tt and 30 at ss
and ff (doc/mismatch.md). No mismatch run was
made at the crossings, and no gradient across the ring was simulated. The
model takes vtoi's response and the ring's frequency sensitivities at the
2.8 GHz point for every N (design review DR52). The loop at the far temperature end keeps the
near end's divider delay and the ring's df/dvtune and df/dvtail, applies no
trim count error, and was run only at the far ends of the three corners'
own process and supply and at the four crossings. The ring's supply
pushing is not held by any row, and the jitter estimate takes no supply
noise (failure notes, supply pushing of the temperature share).
