# Tekquad datasheet

Tekquad is an integer-N charge-pump PLL on IHP SG13G2 that makes 2.0, 2.4 or
2.8 GHz from a 100 MHz reference and drives four quadrature phases to the
DRAM strobe path. Every figure below names the run that made it and whether
it comes from the model, the schematic or an extracted layout. This release
has schematics only. No layout is drawn, so no figure is extracted, and the
loop model is not built.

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

The table is sign-off's own (`signoff run signoff/tekquad.toml`, spec/table.md
of the CI run). Every measured figure there comes from the schematic. Rows that
read "not measured" have no bench yet, or, for the transistor loop at ss and
ff, are not run under sign-off because of CPU time; all of them stand on
signoff/pending. Hand runs of `make loop` outside sign-off gave a lock error of
16.3 ps and 22.0 mW at ff (82 CPU-minutes), and 83.8 ps at ss (68 CPU-minutes,
not settled after 70 cycles, so unmet).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest output frequency, any band | at most 1.9 | 1.5788 | GHz | ff | 1.0146 | 1.5788 | met on the schematic |
| Highest output frequency, any band | at least 2.9 | 3.3853 | GHz | ss | 3.3853 | 5.553 | met on the schematic |
| Adjacent band overlap, share of spacing | at least 0.2 | 1.535 |  | ss | 1.535 | 1.8043 | met on the schematic |
| Ring cell DC gain | at least 1.41 | 3.4979 |  | ss temp=110 | 3.4979 | 5.1 | met on the schematic |
| Ring cell tail margin to saturation | at least 0 | 419.77 | mV | ss temp=-40 | 419.77 | 653.74 | met on the schematic |
| Loop bandwidth after trim, least over N | at least 3 |  | MHz |  |  |  | not measured |
| Loop bandwidth after trim, greatest over N | at most 6 |  | MHz |  |  |  | not measured |
| Phase margin after trim, least over N | at least 55 |  | deg |  |  |  | not measured |
| Lock from enable, with band search and trim | at most 15 |  | us |  |  |  | not measured |
| Integrated jitter, 10 kHz to 50 MHz, estimate | at most 7 |  | ps |  |  |  | not measured |
| Integrated jitter, stretch | at most 5 |  | ps |  |  |  | not measured (stretch) |
| Reference spur | at most -32 |  | dBc |  |  |  | not measured |
| I/Q phase error, untrimmed, mismatch | at most 5 |  | deg |  |  |  | not measured |
| Output duty cycle, untrimmed | at least 48, at most 52 |  | % |  |  |  | not measured |
| Output duty cycle, untrimmed, mismatch | at least 48, at most 52 |  | % |  |  |  | not measured |
| Lock on transistors, typical | at most 50 | 36.11 | ps | tt | 36.11 | 36.11 | met on the schematic |
| Lock on transistors, every corner | at most 50 |  | ps |  |  |  | not measured |
| Model against transistors, phase step | at most 20 |  | % |  |  |  | not measured |
| Power, transistor run | at most 30 | 17.88 | mW | tt | 17.88 | 17.88 | met on the schematic |
| Logic bench failures | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Detailed-route violations | at most 0 |  |  |  |  |  | not measured |
| Setup slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Setup slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Ring core area, reported only | no limit |  | um2 |  |  |  | not measured (stretch) |

## Swap sequence of the first loop

The loop was first closed on behavioural blocks around the kit-device loop
filter, then blocks were swapped for transistors one at a time
(`python3 benches/loop.py --behavioural LIST`, tt, 2.8 GHz).

| Stage | Behavioural stand-ins | Result | CPU |
|---|---|---|---|
| 1 | bias, pfd, pump, vcforce, divider, oscillator | locked, 24.6 ps over the last 20 of 70 cycles | 1.5 min |
| 2 | bias, pump, vcforce, divider, oscillator | locked, 19.1 ps over the last 20 of 100 cycles | 14 min |
| 3 | divider, oscillator | did not run: the operating point failed with the behavioural oscillator's phase node | |
| 4 | oscillator | did not run: convergence failed at the stop that places the reference edge | |
| 5 | none, every block on transistors | locked, 34.1 ps over the last 20 of 70 cycles | 68 min |

Stages 3 and 4 failed in the stand-ins, not in the blocks, and were not
repaired because stage 5 ran with every block on transistors. The failure
notes describe both.

## Block figures

All block figures come from schematics with estimated wire loads. Each
bench was run by hand with `python3 benches/run_deck.py DECK --corner C`, or
the bench script named.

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
| oscillator | gain at 2.8 GHz (MHz/V) | 800 to 810 | 709 to 720 | 831 to 847 | benches/vco.py |
| oscillator | gain spread over vctrl 0.3 to 1.3 V (%) | 0.70 | 0.83 | 1.30 | benches/vco.py |
| oscillator | least tuning of a band (%) | 25.5 | 23.5 | 27.6 | benches/vco.py |

## What was not run

No layout was drawn, so no DRC, LVS or extracted figure exists and no figure
moves from schematic to extracted ring yet. The loop model, the logic, the
jitter and spur estimates, the I/Q and duty-cycle mismatch benches and the
long sweeps are not built. No mismatch or noise analysis was run on any block.
The transistor loop was run at tt by sign-off and at the other corners by
hand only, as the results table says.
