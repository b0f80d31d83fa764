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
| loop_en | in | 1.2 V CMOS | PFD and pump enable |
| b3..b0 | in | 1.2 V CMOS | Band code, 0 is the fastest band |
| ic4..ic0 | in | 1.2 V CMOS | Pump code, Icp = code × 16.5 µA |
| nsel1, nsel0 | in | 1.2 V CMOS | Counter ratio, 00 = 5, 01 = 6, 10 = 7 |
| force, sel1, sel0 | in | 1.2 V CMOS | Calibration force of vctrl to vmid (00), vlo (01) or vhi (10) |
| ip, in, qp, qn | out | CML, about vdda - 0.4 V common mode, 0.4 V swing | I (stage 1) and Q (stage 3) |
| vctrl | analog | 0.3 to 1.3 V | Control voltage, for test |
| vdda, vddd, vss | supply | | |

## Results

SPEC_TABLE

## Swap sequence of the first loop

The loop was first closed on behavioural blocks around the kit-device loop
filter, then blocks were swapped for transistors one at a time
(`python3 benches/loop.py --behavioural LIST`, tt, 2.8 GHz).

SWAP_TABLE

## Block figures

BLOCK_TABLE

## What was not run

No layout was drawn, so no DRC, LVS or extracted figure exists and no figure
moves from schematic to extracted ring yet. The loop model, the logic, the
jitter and spur estimates, the I/Q and duty-cycle mismatch benches and the
long sweeps are not built. No mismatch or noise analysis was run on any block.
The transistor loop was run at tt by sign-off and at the other corners by
hand only, as the results table says.
