# Tekquad datasheet

Tekquad is an integer-N charge-pump PLL on IHP SG13G2 that makes 2.0, 2.4 or
2.8 GHz from a 100 MHz reference and drives four quadrature phases to the
DRAM strobe path. A four-stage npn13G2 CML ring gives I and Q at the taps of
stages 1 and 3, a V-to-I sets its triode PMOS loads and its tail current from
the control voltage, and a 4-bit cap_cmim bank in each stage picks one of 16
bands. pll_ctrl, a small controller at the reference rate, searches the band,
measures the oscillator gain, trims the pump current to it and watches lock.

Every figure below names the run that made it and whether it comes from the
model, the schematic or an extracted layout. No layout is drawn yet, so no
figure is extracted. The loop model is fitted at each corner to the block
benches, which sign-off runs on the schematic.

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
| bias_en | in | 1.2 V CMOS | Bias and reference enable |
| loop_en | in | 1.2 V CMOS | PFD enable; the pump's arrays follow bias_en |
| b3..b0 | in | 1.2 V CMOS | Band code, 0 is the fastest band |
| ic4..ic0 | in | 1.2 V CMOS | Pump code, Icp = code × 16.5 µA |
| nsel1, nsel0 | in | 1.2 V CMOS | Counter ratio, 00 = 5, 01 = 6, 10 = 7 |
| force, sel1, sel0 | in | 1.2 V CMOS | Calibration force of vctrl to vmid (00), vlo (01) or vhi (10) |
| ip, in, qp, qn | out | CML, about vdda - 0.4 V common mode, 0.4 V swing | I (stage 1) and Q (stage 3) |
| vctrl | analog | 0.3 to 1.3 V | Control voltage, for test |
| vdda, vddd, vss | supply | | |

## Results

Every figure below comes from the sign-off run (`signoff run
signoff/tekquad.toml`) of commit 8500805 in a clean clone. Measured figures come from the
schematic with estimated wire loads, model figures from the loop model fitted
to the schematic at that corner. Rows that have no bench yet stand on
signoff/pending.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest output frequency, any band (GHz) | at most 1.9 | 1.256 | 1.011 | 1.584 | schematic, oscillator bench |
| Highest output frequency, any band (GHz) | at least 2.9 | 4.352 | 3.441 | 5.485 | schematic, oscillator bench |
| Adjacent band overlap, share of spacing | at least 0.2 | 1.626 | 1.661 | 1.670 | schematic, oscillator bench |
| Ring cell DC gain, -40 / 110 °C | at least 1.41 | 4.91 / 3.59 | 4.76 / 3.50 | 5.10 / 3.67 | schematic, ringcell deck |
| Ring cell tail margin, -40 / 110 °C (mV) | at least 0 | 511 / 566 | 420 / 473 | 600 / 654 | schematic, ringcell deck |
| Bandwidth after trim, least over N (MHz) | at least 3 | 3.297 | 3.193 | 3.410 | model, worst trim combination |
| Bandwidth after trim, greatest over N (MHz) | at most 6 | 5.306 | 5.675 | 5.558 | model, worst trim combination |
| Phase margin after trim, least over N (°) | at least 55 | 66.2 | 63.4 | 63.1 | model, worst trim combination |
| Lock from enable (µs) | at most 15 | 9.85 | 10.29 | 9.73 | model, with pll_ctrl in cocotb |
| Lock on transistors, last 20 cycles (ps) | at most 50 | 2.3 | 33.1 | 5.7 | schematic, settling run |
| Ten transistor cycles, count error | 0 | 0 | 0 | 0 | schematic, ten transistor cycles |
| Ten transistor cycles, step removed (%) | at least 0 | 120.4 | 151.8 | 119.2 | schematic, ten transistor cycles |
| Model against transistors (% of the step) | at most 20 | 7.9 | 9.3 | 10.1 | model and both loop runs |
| Power (mW) | at most 30, at tt | 17.9 | 14.9 | 20.9 | schematic, ten transistor cycles |
| Logic bench failures | 0 | 0 | | | pll_ctrl in Icarus under cocotb, the tt, ss and ff parameter files |
| Outputs unknown after reset | 0 | 0 | | | pll_ctrl in Icarus, the reset test in the logic bench |

The step removed is net of the open-loop drift that each run's measured
starting error gives, so a loop that also pulls in that drift reads over
100 %. Jitter, the reference spur, I/Q error, duty cycle, the flow's route and
slack rows and the ring core's area are not measured yet.

## Loop verification

The whole transistor loop costs about 27 ms a step, some 70 CPU-minutes a
corner, so sign-off runs the specification's two-run substitute at every
corner, in the loop bench (`python3 benches/loop.py`, or `make loop-two`).
The bench first finds its band and control voltage on the oscillator bench's
circuit (bias block and real loads) at its own corner: a binary search at
vmid that keeps the nearer bracketing band, then vlo and vhi in that band,
through which a parabola gives the preset. One more ring run at that preset,
timed after a 20 ns settle as the pre-roll times it, moves the parabola to
the settled ring. The pump code is the one the logic's trim rule gives for
those gains.

1. Settling run. The oscillator and dividers are one behavioural stand-in
   (benches/behavioural.sp), fitted to that parabola, to vtoi's measured
   pole and to the divider bench's fdiv edge (20 to 80 % rise, with the
   PFD's input as load), which integrates the phase in excess of N times the
   reference and makes the divided edge from it. pfd, cpump, lfilter,
   vcforce and bias are transistors. It starts at the preset with the
   reference 1 ns ahead of fdiv and runs 100 reference cycles.
   loop.lock_error_ps is the largest error over the last 20.
2. Ten transistor cycles. Every block is on transistors. The dividers start
   from a known state, and the loop stays open for about three fdiv periods.
   The last open fdiv period gives the ring's own frequency error. Over
   2 mV of vctrl the run stops there, vctrl is corrected and the pre-roll is
   run again. Then the loop closes with the reference about 100 ps ahead.
   loop.count_error is the ring cycles between reference edges 1 and 11 less
   10 N, loop.correction_pct the share of the first edge's error removed
   after ten cycles net of the open-loop drift, and loop.power_mw the power
   from vdda and vddd over those cycles.

loop.model_error_pct is the worse of the model against each run, edge by
edge, as a share of that run's first error. The model starts from each run's
measured open-loop frequency, with the pump current, filter, vtoi pole and
divider delay fitted in the same bench, and the pump's net charge a cycle at
zero phase error from an open run: the settling run's deck for 16 cycles
with the stand-in held at the target and its edges on the reference's, the
charge read from vctrl's drift times C1 + C2. Every loop deck starts the
npn13G2 thermal nodes at zero temperature rise, and runs once more from the
fallback solution's thermal nodes when gmin and source stepping fail. Every
loop run checks its own start and stops with a plain message when it is
wrong: vctrl at loop close within 2 mV of its preset, the open fdiv period
within 0.5 % of the reference (2 mV of vctrl in the ten cycles), and no gmin
or source stepping failure in its log.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, pump code, preset vctrl (V) | 4, 16, 0.7790 | 1, 16, 0.6868 | 7, 14, 0.6349 |
| Settled ring against the parabola at the first preset (%) | -0.026 | -0.169 | +0.164 |
| Fitted pump current at that code (µA) | 265.1 | 187.4 | 337.4 |
| Fitted R (Ω), C1 (pF), C2 (pF) | 3000, 75.1, 2.61 | 4306, 82.7, 2.86 | 2048, 67.6, 2.36 |
| Fitted vtoi pole (MHz), divider delay (ps) | 101.3, 529 | 52.6, 730 | 155.7, 391 |
| fdiv rise, 20 to 80 % (ps) | 27.1 | 37.9 | 19.6 |
| Pump charge at zero phase error, open run (fC a cycle) | -0.35 | +3.94 | -2.89 |
| Settling run, error every ten cycles from the 1 ns step (ps) | 974, -82, -124, -74, -39, -21, -12, -6, -3, -1, 0 | 975, -98, -125, -90, -70, -55, -45, -38, -33, -30, -28 | 976, -125, -144, -53, -10, 4, 6, 6, 6, 6, 6 |
| Model against the settling run (% of the step) | 2.7 | 2.3 | 1.8 |
| Ring's start at the pre-roll (mV of vctrl) | -0.31 | -0.36 | -0.37 |
| Pre-rolls | 1 | 1 | 1 |
| Ten transistor cycles, error at each edge (ps) | 74.0, 63.2, 48.7, 35.0, 23.5, 14.5, 7.5, 2.3, -1.4, -4.2, -6.1 | 74.9, 70.2, 55.6, 38.4, 21.6, 6.8, -5.3, -14.5, -21.2, -25.9, -28.8 | 73.9, 60.2, 46.2, 34.2, 24.6, 16.8, 10.8, 6.0, 2.4, -0.3, -2.2 |
| Ring cycles between edges 1 and 11, less 10 N | +0.225 | +0.291 | +0.213 |
| Model against the ten cycles (% of the step) | 7.9 | 9.3 | 10.1 |
| Loop bench CPU time (minutes) | 25.7 | 26.5 | 28.6 |

The charge at zero phase error depends on the fdiv edge that the PFD sees:
with the stand-in's earlier fixed edge (55 ps from 20 to 80 %) the loop
settled near -15, -36 and -9 ps, and with the divider's own edge near 0, -28
and +6 ps. The failure notes give the four attempts at the model's
agreement and the oscillator bench's start-up error that the settled preset
run takes out.

`make loop` runs the whole transistor loop from the preset with a 1 ns phase
error and prints the phase error and vctrl every ten reference cycles.

`make loop CORNER=ss` (schematic, by hand, band 1, code 16, preset 0.6807 V,
80 cycles from a 973 ps error) started 0.03 mV from its preset with the open
fdiv period 0.17 % long, and settled to a largest error of 32.8 ps over the
last 20 cycles (-27.4 ps at the end) at 14.9 mW, in 75 CPU-minutes. That run
was made before the preset's settled timing and the thermal nodeset, and was
not repeated. The settling run at ss now ends near -28 ps (33.1 ps over its
last 20 cycles), so both runs settle to a similar offset, and neither shows
the -85 ps plateau of the first loop. tt and ff were not run with `make loop`
in this release.

## Loop model

The model bench (`python3 benches/model.py`, or `make fit`, `make cocotb` and
`make model`) fits the model at its corner to the block benches, runs
pll_ctrl in Icarus against it under cocotb to take the band, the pump code
and the sequence timing that the logic chooses, and then evaluates the
sampled loop. The PFD and pump act as a charge each reference cycle, the
filter is the corner's measured R, C1 and C2, vtoi is one pole fitted to its
measured response, and the divider delay is the loop delay. The bandwidth
and phase margin are taken at the worst combination of one count error at
each end of the two gain counts, the logic's code rounding and the local
gain over the control window.

Crossover, -3 dB frequency and phase margin at each rate, for the nominal
trim and the two ends of the worst trim combination, from the sign-off run of
commit 8500805 (model fitted to the schematic):

| Corner, N | Code (nominal) | Gain (MHz/V) | Crossover (MHz) | -3 dB (MHz) | Phase margin (°) | Enable to lock (µs) |
|---|---|---|---|---|---|---|
| tt, 20 | 15 | 608 | 3.30 to 3.52 | 4.88 to 5.25 | 66.2 | 9.64 |
| tt, 24 | 15 | 731 | 3.31 to 3.52 | 4.89 to 5.26 | 66.2 | 9.85 |
| tt, 28 | 15 | 807 | 3.34 to 3.55 | 4.95 to 5.31 | 66.2 | 9.72 |
| ss, 20 | 15 | 598 | 3.19 to 3.40 | 5.11 to 5.52 | 63.6 | 9.94 |
| ss, 24 | 15 | 713 | 3.38 | 5.47 | 63.7 | 10.29 |
| ss, 28 | 16 | 760 | 3.29 to 3.48 | 5.30 to 5.68 | 63.4 | 10.26 |
| ff, 20 | 14 | 634 | 3.55 to 3.78 | 5.20 to 5.56 | 63.5 | 9.73 |
| ff, 24 | 15 | 728 | 3.41 to 3.63 | 4.99 to 5.33 | 63.1 | 9.61 |
| ff, 28 | 14 | 875 | 3.50 to 3.73 | 5.13 to 5.48 | 63.4 | 9.64 |

The -3 dB frequency is 1.47 to 1.63 times the crossover. The model settles
within 50 ps of a 1 ns step in 0.39 to 0.40 µs at tt. The phase margin in
the table is the least over the three trims of that rate.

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
| lfilter | R (Ω), C1 (pF), C2 (pF), fitted | 3000, 75.2, 2.61 | 4306, 82.7, 2.86 | 2048, 67.6, 2.36 | model/fit.py, by hand |
| cpump | current at code 1 and 31 (µA), UP and DN mean | 16.7, 503.6 | 11.8, 350.6 | 24.2, 737.0 | model/fit.py, by hand |
| cpump | net charge with ref and fdiv together, code 15 or 18 (fC a cycle) | -1.37 | -0.12 | -2.30 | benches/pump_lock.sp, by hand |
| vtoi | pole fitted to vtune's response (MHz), peak of the response | 101.4, 1.92 | 52.5, 1.38 | 158.2, 2.07 | model/fit.py, by hand |
| dividers | stage 2 crossing to fdiv edge (ps) | 524 | 724 | 387 | model/fit.py, by hand |
| pfd | UP and DN both on each cycle (ps) | 555 | 782 | 400 | model/fit.py, by hand |

At the ff, 110 °C, 1.71 V crossing the oscillator bench gives a gain spread
of 5.85 % (820.8 to 901.5 MHz/V), which the failure notes list.

## What was not run

No layout was drawn, so no DRC, LVS or extracted figure exists and no figure
moves from schematic to extracted ring yet. The jitter estimate (device noise
and the ring's impulse sensitivity), the reference spur, the I/Q and
duty-cycle mismatch benches, the lock detector's circuit, the logic's flow
and the long sweeps are not built. No mismatch or noise analysis was run on
any block. The whole transistor loop (`make loop`) was run by hand at ss
only. The operating-point sweep (`make opsweep`, by hand, with the thermal
nodeset and the second start) converged at every band and rate at tt, ss
and ff, one of 144 points at the second start; the failure notes give the
cause of the earlier failures at ff.
