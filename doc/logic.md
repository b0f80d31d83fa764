# pll_ctrl, the loop controller

pll_ctrl (rtl/pll_ctrl.sv) runs on the 100 MHz reference. It starts the bias
and the ring, picks a band by counting the divided clock, measures the
oscillator gain in that band, trims the pump current to it, closes the loop
and watches lock. It is plain synthesisable SystemVerilog that Yosys (with
read_slang) and Icarus Verilog both read.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | in | Reference clock, and reset (asserted low, released through a two-flop synchroniser) |
| fdiv | in | Divided clock from div567, counted on both edges in its own clock domain |
| enable | in | Starts the sequence while high, and returns every output to its idle value when low |
| inwin | in | From lockdet: the last reference cycle had both PFD pulses and a phase error inside the window |
| sel, we, addr[3:0], wdata[7:0] | in | Register bus, written on the rising clk edge when sel and we are high |
| rdata[7:0] | out | Register read, combinational from addr while sel is high, 0 otherwise |
| bias_en, ring_en, loop_en | out | Enables of the bias (with the pump's arrays), the ring and the PFD |
| filter_bypass | out | High in BIAS and RING, closes the switches across vtoi's gate filter resistors (vtoi's bypass input) |
| band[3:0] | out | Band code, 0 is the fastest band |
| icp[4:0] | out | Pump current code |
| nsel[1:0] | out | Counter ratio: 00 for N = 20, 01 for 24, 10 for 28 |
| force, vsel[1:0] | out | vcforce holds vctrl and vz at a tap while force is high (from RING to TRIM): vsel 00 vmid, 01 vlo, 10 vhi |
| lock, lol, cal_fail | out | Status |

force is a Verilog keyword, so the port is declared as the escaped identifier
`\force`. An instance connects it as `.\force (net)`, with a space before the
parenthesis.

## Registers

The lengths, the settling time and the trim constant are read at every step,
so write them while enable is low, or follow them with a rate write.

| Address | Name | Access | Reset | Function |
|---|---|---|---|---|
| 0x0 | rate | read, write | 0x02 | nsel. A write restarts calibration at the band search. A write of 3 is ignored. |
| 0x1 | status | read | 0x00 | Bit 0 lock, bit 1 lol, bit 2 cal_fail, bits 7:4 the state code of the sequence table |
| 0x2 | band | read | 0x08 | Band code |
| 0x3 | icp | read | 0x01 | Pump code |
| 0x4, 0x5 | count_vlo | read | 0 | Last gain count at vlo in fdiv edges (rising and falling), bits 7:0 and 11:8 |
| 0x6, 0x7 | count_vhi | read | 0 | Last gain count at vhi in fdiv edges (rising and falling), bits 7:0 and 11:8 |
| 0x8 | search_len | read, write | 64 | Reference cycles of a band search count |
| 0x9 | gain_len | read, write | 48 | Gain count length in units of four reference cycles (192 cycles) |
| 0xA, 0xB | trim | read, write | 825 | Trim constant for counts of both edges, bits 7:0 and 11:8 |
| 0xC | settle | read, write | 16 | Settling cycles after each band or tap change |

## Sequence

Durations are in reference cycles with the reset values of the registers. A
measuring step spends settle + 2 cycles settling, counts for its window, waits
four cycles with the gate closed and then judges the count in one cycle.

| Code | State | Duration | Outputs |
|---|---|---|---|
| 0 | IDLE | until enable | enables, filter_bypass, force and status low, band 8 |
| 1 | BIAS | 100 | bias_en, filter_bypass |
| 2 | RING | 50 | bias_en, ring_en, filter_bypass, force, vsel 00 |
| 3 | SEARCH | four steps of 87 | bias_en, ring_en, force, vsel 00, band under test |
| 4 | ZERO | 87, only when the search ends between codes 0 and 1 | as SEARCH, band 0 |
| 5 | GAIN_LOW | 215 | bias_en, ring_en, force, vsel 01, chosen band, both fdiv edges counted |
| 6 | GAIN_HIGH | 215 | bias_en, ring_en, force, vsel 10, chosen band, both fdiv edges counted |
| 7 | TRIM | 17 | bias_en, ring_en, force, vsel 00 |
| 8 | ACQUIRE | until lock, at most 1000 | bias_en, ring_en, loop_en, icp |
| 9 | LOCKED | while in lock | as ACQUIRE, lock |
| 10 | LOST | at most 64 | as ACQUIRE, lol |
| 11 | FAILED | until a rate write or enable low | bias_en, ring_en, cal_fail |

Calibration therefore takes 150 + 348 + 430 + 17 = 945 cycles (9.45 µs) from
enable, or 87 cycles more when band 0 is counted. A restart skips BIAS and
RING, so calibration after a rate write takes 795 cycles before acquisition.

### Start-up

Each of vtoi's three gate filters (100 kΩ of rppd and 4 pF, on ibf, g2f and
vsf) is still charging at the first band count when it starts from zero, so
that count would read a ring far from its settled frequency. filter_bypass
therefore closes a switch across each filter resistor from the cycle in which
bias_en rises until RING ends. The filter nodes then follow the bias and
start the band search at their final value, and the settling cycles before
the first count cover the step that the switches leave when they open.

filter_bypass falls at the clk edge where SEARCH begins. With the reset
values, the gate of the first band count opens 168 reference cycles
(1.68 µs) after bias_en rises: 100 in BIAS, 50 in RING and settle + 2 = 18 in
SEARCH. The counters follow two fdiv edges later, through their
synchronisers. A restart skips BIAS and RING, so filter_bypass stays low
then. It falls with enable at the next clk edge and at once with reset.
filter_bypass is a register loaded from the next state, because a restart
changes several state bits at once and a decode of the state could pulse
the switches.

BIAS lasts 100 cycles because at ss the bias block reaches its final current
only about 0.7 µs after bias_en, and vtoi's g2 and the swing reference follow
it slowly while the filter capacitors hang on them. With 50 cycles g2f was
still 136 mV high at the first count at ss, and that count read the ring
about one band spacing fast.

force is asserted, with vsel at vmid, from the first cycle of RING. vcforce is
powered by force itself, so it then has RING's 50 cycles to start and to pull
vctrl and vz from wherever power-up left them (0 V after power-up) to vmid
before the first count. The search judges every count as if vctrl sat at
vmid. loop_en stays low until TRIM ends, so the pump is off throughout. A
restart skips RING, so force then rises as SEARCH begins.

### Band search

The search counts the rising edges of fdiv for 64 cycles with vctrl forced to
vmid, so a band at the target reads 64 whatever the rate. It is a successive approximation from
code 8: a bit is kept while the band is fast enough (count at least 64). After
four counts the search has counted the fastest band that is too slow and the
slowest band that is fast enough, because those are the last failing and the
last passing trials. It keeps whichever of the two counts is nearer 64, with
the faster band on a tie. A band reaches only half its tuning range from vmid,
so the farther band may not reach the target at all.

When every trial was too slow, the search ends between codes 0 and 1 without
having counted band 0. Band 0 is then counted as well (state ZERO) and the
nearer of bands 0 and 1 is kept. If even band 0 is too slow, band 0 is kept
and the gain check below sets cal_fail. When every trial was fast enough,
band 15 is kept.

### Gain measurement and pump trim

fdiv is counted on both its rising and its falling edges for 192 cycles at
vlo and at vhi in the chosen band, so a band at the target reads 384. If
that target is not between the two counts, cal_fail is set, the sequence
stops in FAILED with the pump off and the force released. Only a rate write,
or enable taken low and high again, starts it again.

| Count | Edges | Window | Target |
|---|---|---|---|
| Band search | rising | search_len cycles (64) | search_len (64) |
| Gain, vlo and vhi | rising and falling | 4 gain_len cycles (192) | 8 gain_len (384) |

Counting both edges halves the quantisation of the window ends. A rising
count is always less than one edge from the exact count. With fdiv high for
a fraction d of its period the sum is less than 2 max(d, 1 - d) edges from
it, and div567 holds fdiv high for 2 of 5, 3 of 6 and 3 of 7 of its clocks,
so the bound is 1.2, 1.0 and 1.14 edges at N = 20, 24 and 28 against 2 for
twice a rising count.

With c the fdiv edges in a window of W reference cycles, the oscillator gain
is Kvco = (c_hi - c_lo) N f_ref / (2 W (v_hi - v_lo)). The crossover of the
loop is about Icp R Kvco C1 / (2π N (C1 + C2)), so the pump code for a given
crossover does not depend on N:

code = trim / (c_hi - c_lo), rounded to nearest and clipped to 1 to 31

with trim = 4π f_c W (v_hi - v_lo) (C1 + C2) / (f_ref R I_unit C1). The reset
value 825 gives f_c = 3.33 MHz by this formula with W = 192,
v_hi - v_lo = 0.5 V, R = 3 kΩ, I_unit = 16.5 µA, C1 = 75 pF and C2 = 1.25 pF.
It was chosen with the model's trim study, which places the lowest crossover
or -3 dB frequency and the highest one of the worst trim combinations as far
inside the bandwidth limits as it can over the fitted corners. Once the
model took vtoi's measured response, the -3 dB frequency rose to about 1.69
times the crossover at ss, and the earlier value 856 gave 6.04 MHz there, so
it moved to 832. With two ring cells a stage, vtoi drives twice the gate
load and the ratio reached 1.79 at ss, where 832 gave 6.14 MHz. On the
model bench's own fits of tt, ss and ff for that ring (by hand, commit
dd16563) 820 gave 3.10 to 5.95 MHz, and every value from 813 to 823 gave
the same codes. With vtoi's temperature share, the clean-clone CI run of
34b6e95 read 3.124 MHz at ss with 820, under the 3.15 MHz that keeps the
least bandwidth 5 % inside its limit. The trim study on that run's fitted
tt, ss and ff parameters (model/trim_study.py, by hand) gives 3.124 and
5.571 MHz for 822 and 823, 3.225 and 5.571 MHz for 824 to 826, 3.225 and
5.617 MHz for 827 to 836, and 3.348 and 5.617 MHz for 838 to 840. The reset
value is now 825, the middle of the window that holds both ends most
inside: 7.5 % above 3 MHz and 7.2 % under 6 MHz. Because the
pump unit is referenced to rsil, R I_unit and so the trim hold at every
corner. If you change gain_len, scale trim with it.

The division is sequential: one cycle tests for a quotient of 32 or more,
which saturates the code at 31, and five restoring steps give the quotient
of floor((2 trim + d) / (2 d)) with d = c_hi - c_lo. A quotient of 0 becomes
code 1. The divider works while vctrl settles back to vmid in TRIM.

### Release, lock and loss of lock

TRIM ends with force low and loop_en high, and the loop acquires from vmid.
lock is asserted after 32 consecutive cycles with inwin high. From then on,
a 64-cycle history of inwin counts the cycles outside the window, and lock
is lost when 8 of the last 64 cycles were outside, consecutive or not. This
catches a loop that slips one cycle every 2 µs with vctrl at its limit,
which a 64-cycle frequency count would read as 63 or 64.

On a loss of lock, lock falls and lol rises. If 32 consecutive cycles inside
the window follow within 64 cycles, lock returns and lol clears. Otherwise
calibration restarts at the band search with the bias and the ring left on.
If lock is not reached within 1000 cycles of release, lol is set and
calibration restarts in the same way. lol stays set until lock is next
asserted, a rate write is made or enable falls.

The lock counters and the history run only after release, and every restart
clears lock and the history. With loop_en low the PFD gives no pulses, so a
window detector alone would read in lock during calibration. lockdet itself
also reports outside in any cycle without both pulses.

lockdet samples both PFD pulses once each reference cycle and holds its
decision from the falling ref edge, so inwin is steady at the next rising clk
edge, where pll_ctrl registers it. Its circuit and measured window are
described under Lock detector below.

## Frequency counters

fdiv reaches about 280 MHz in the fastest band at ff, so it cannot be counted
by sampling with clk. Two 12-bit counters are clocked by fdiv itself, one on
its rising and one on its falling edge. The gate from the clk domain reaches
each of them through its own two-flop synchroniser, clocked on the same edge
as its counter. The falling counter must not take the rising synchroniser's
output, because both counters would then open and close on rising edges and
the sum would be exactly twice the rising count. The band search reads the
rising counter alone, and the gain steps read the sum of the two, which
saturates at 4095 (it reaches about 1100 at the reset gain_len).

Both counters are cleared asynchronously from the clk domain while the gate
is closed, so a stopped fdiv cannot leave a stale count, and the clear is
released one cycle before the gate opens. The counts are read after the gate
has been closed for four clk cycles. The last count of either counter can
land two fdiv periods after the gate closes, so the read is safe for fdiv
above 50 MHz (1.4 GHz at N = 28). For timing, fdiv is a 300 MHz clock on
both edges, and the crossings between clk and fdiv keep a bound on their
delay but no hold check (see Flow).

## Lock detector

lockdet (spice/lockdet.sp) is built of kit standard cells on vddd and sits
beside the PFD on its UP and DN outputs. Each line enters through one inv_1,
which is all the load it adds to the PFD. The earlier of the two pulses,
delayed by two dlygate4sd1 cells, clocks a sample flop whose data input is
high while both pulses are high. The sample therefore reads high only when
the second pulse rose within the window after the first, whatever the pulse
widths, which the PFD's reset holds at 400 to 780 ps. The sample flop is
cleared while ref is low, so a cycle without an UP or a DN pulse reads
outside. A second flop takes the sample on the falling ref edge and drives
inwin. It holds 96 MOSFETs.

| Port | Direction | Function |
|---|---|---|
| up, dn | in | PFD outputs |
| ref | in | Reference clock, the logic's clk |
| inwin | out | Set just after each falling ref edge, high when the cycle that began at the rising edge before it had both pulses within the window |
| vddd, vss | supply | 1.2 V logic supply and ground |

A missing fdiv edge leaves UP high into the next cycle, which then has no
fresh UP pulse, so two cycles read outside. With loop_en low every cycle
reads outside.

The window is not symmetric, because the cells' two inputs differ. A phase
error e is the fdiv edge less the reference edge at the PFD's inputs, so it is
positive when fdiv is late. The cycle reads inside for -early < e < late.

| Corner | early (ps) | late (ps) | Wrong decisions | inwin steady before and after a clk edge (ns) | CPU (minutes) |
|---|---|---|---|---|---|
| tt | 139.6 | 144.4 | 0 of 20 | 4.73 | 1.00 |
| ss | 197.2 | 206.7 | 0 of 20 | 4.62 | 1.02 |
| ff | 97.4 | 102.1 | 0 of 20 | 4.81 | 1.10 |

These come from `signoff sim signoff/tekquad.toml lockdet --corner CORNER`
on commit 8aee8eb, on the pfd and lockdet schematics with estimated wire
loads. With reltol 1e-5 and trtol 1 in place of the bench's tolerances the
late edges read 1.8 ps and 1.5 ps lower at tt and ss and the early edges
the same (by hand). The spread of about 2 to 1 from ff to ss is that of
every kit cell delay at these corners, so the window reaches 2.6 % below
100 ps at ff and 3.4 % above 200 ps at ss.

The lock detector bench (benches/lockdet.py) drives the real PFD from ref and
fdiv sources through 200 Ω with 50 ps edges and loads UP, upb, DN and dnb with
the pump's input inverters. It judges 20 cycles. Ten must read inside: fdiv
with the reference and 50 ps either side of it, and the centred cycles that
follow each disturbance. Six must read outside: fdiv 300 ps, 1 ns and 3 ns
early and late. Four have missing pulses and must read outside: a missing
fdiv edge with the cycle after it, and two cycles with the PFD disabled. Each
decision is inwin at the next rising ref edge. It then finds each edge of the
window by stepping the phase error from 40 to 280 ps in 20 ps steps and again
in 2.5 ps steps between the last inside and the first outside step, and
takes the mid-point. Its rows are the wrong decisions (none), the time from
any inwin transition to a clk edge (at least 2 ns), and the difference of the
model's window from the measured one (at most 2.5 ps).

The model takes the window from the parameter file's lockdet group. The
bench writes it there with `--params-out tests/cases/params_CORNER.json`, the
fit carries it from those files into its own, and the bench's model row
compares them at every corner. A change to lockdet or the PFD that moves the
window by more than 2.5 ps therefore fails that row until you write the files
again with `python3 benches/lockdet.py --corner CORNER --params-out
tests/cases/params_CORNER.json` at tt, ss and ff.

## Verification

Three checks run on the logic. None of them depends on the corner.

| Bench | Command | Figure |
|---|---|---|
| logic | `python3 benches/logic.py` | failures, the number of failed cases, and unknown_outputs from the reset test |
| reset test alone | `python3 benches/logic_reset.py` | unknown_outputs, output ports that were X or Z after reset |
| make cocotb | `python3 tests/logic/run_cocotb.py --params FILE --out FILE.json` | what the logic chose at N = 20, 24 and 28 |

The logic bench runs pll_ctrl in Icarus Verilog under cocotb, with the loop
closed around the analog model (model/analog.py) of the parameter files
tests/cases/params_tt.json, params_ss.json and params_ff.json. Each reference
cycle the model takes the logic's outputs, runs the oscillator, the dividers,
the PFD, the pump and the filter for 10 ns, and gives back the fdiv rising
edges, which the testbench replays in the next cycle, and inwin, which it
drives one cycle later. inwin is high when the cycle's phase error lies
inside lockdet's window as the lock detector bench measured it at that
corner, which the parameter file carries in its lockdet group (early_s and
late_s, fdiv early and fdiv late). Each pulse stays high for div567's
high time at the oscillator frequency of the moment (8 oscillator cycles at
N = 20 and 12 at N = 24 and 28), so the falling edges fall where the divider
puts them and the falling count differs from the rising one. The bench prints each
case's result and counts the failures. A case that fails stays in the list.

| Case | What must happen |
|---|---|
| registers | Reset values read back, writable registers take a write, read-only ones keep their value, a rate of 3 is ignored |
| lock_{tt,ss,ff}_n{20,24,28} | Lock within 15 µs of enable without cal_fail and hold for 2 µs, the nearer bracketing band kept, both gain counts within 1.25 edges of the model's, each the sum of a rising and a falling count at most one apart, icp equal to the trim rule on the counts read back, lock never high with loop_en low, filter_bypass high in BIAS and RING and in no other state, force high from RING to TRIM and in no other state with vsel 00 except in the gain steps |
| grid_n{20,24,28}_step{0..3} | As above at tt with the band grid raised by 0, ¼, ½ and ¾ of the band spacing at the target |
| r1_band_zero_counted | Band 0 at 3.09 GHz and band 1 at 2.75 GHz at vmid: band 1 kept, lock at 2.8 GHz without cal_fail |
| r1_band_zero_kept | Band 0 at 2.86 GHz and band 1 at 2.62 GHz at vmid: band 0 kept, lock |
| cal_fail_too_slow, cal_fail_too_fast | Every band too slow, or too fast: cal_fail, the sequence stays in FAILED with loop_en and force low, no lock |
| r2_slip_sets_lol | After lock, the output 0.5 % slow with vctrl held at its limit: lol within 4 µs, lock low, restart at the band search with the bias on and filter_bypass low |
| acquire_limit_sets_lol | From release, the output 4 % slow with vctrl held at vmid or below: no lock, lol 1000 cycles after release, restart |
| dr8_rate_write | Lock at N = 20, then a rate write for N = 28: lock drops within 3 cycles and returns within 15 µs of the write, the bias stays on |
| dr7_count_error_low_up, dr7_count_error_low_down | One fdiv pulse (two edges) added in the low time to one gain count and removed from the other (both ways) at ff, N = 28: the counts move by exactly two, icp follows the rule, lock |
| dr21_lock_low_in_calibration | inwin driven high whenever loop_en is low: lock stays low until 30 cycles after release, then lock |
| dr59_filter_bypass | filter_bypass low after reset and in IDLE, rising with bias_en and falling as SEARCH begins, low in the first settling and through calibration to lock, the first band count's gate opening 168 cycles after bias_en rises, filter_bypass low through a rate-write restart and relock, falling with enable in RING, and low 1 ns after a reset in RING. force low after reset, in IDLE and in BIAS, rising as RING begins with vsel 00, high with vmid through RING, rising with SEARCH after a rate write (no RING then), falling with enable in RING, and low 1 ns after a reset in RING |

The analog model has no gate filters, so filter_bypass does not enter it and
is checked against the state alone.

A chosen band passes when it is the nearer of the two bands that bracket the
target at vmid in the model, or either of them when their distances from the
target differ by less than two counts.

The model bench's fit runs bands 0 to the highest band that the search can
read at its corner, so its parameter file may hold fewer than sixteen bands.
The analog model fails with the band's number when the logic selects a band
that the file does not hold. The shifted grids and the band 0 cases need
every band, so the files in tests/cases are written with `python3
model/fit.py --corner CORNER --out tests/cases/params_CORNER.json
--every-band`.

The reset test (tests/logic/reset_tb.sv) drives every input, holds rst_n low,
releases it with enable low and then high, resets again in the middle of the
band search, and flags every output port that is X or Z in any clk cycle
after each release (620 cycles in all).

`run_cocotb.py` (the function `record(params_path, out_path=None, work=None)`)
locks the logic at N = 20, 24 and 28 around the model of one parameter file
and writes the band, the pump code, the two gain counts, cal_fail and the time
from enable to the end of each sequence step and to lock. It is written for
`make cocotb` and for the model bench, which takes the lock time and the
trimmed codes from it.

The planted fault tests/faults/logic_far_band.patch makes the band search keep
the farther of the two bracketing bands. The logic bench must report failures
above zero on the patched copy.

## Flow

pll_ctrl is placed and routed by OpenROAD-flow-scripts' stock flow for
ihp-sg13g2 ($FLOW_HOME). You run it with `make flow` or
`python3 benches/flow.py`, which is also the sign-off bench flow. The bench
starts flow/run.py, which clears build/flow and runs the flow's Makefile with
flow/config.mk from Yosys synthesis (read_verilog -sv) to the final report,
with all results, logs and reports in build/flow. The bench then reads its
figures from the flow's own reports and exits non-zero when the flow fails or
a report is missing or cannot be parsed. At the end it prints the CPU time of
the flow and all its child processes.

| Figure | Report it is read from |
|---|---|
| route_violations | The detailed router's last violation count in logs/.../5_2_route.log, which must equal the markers in reports/.../5_route_drc.rpt, plus the nets that the antenna check after routing finds |
| setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns | reports/.../6_corner_slack.rpt, the worst path of each path group at each corner, written by flow/corner_slack.tcl at the end of the final report on the extracted parasitics |

The flow times and repairs both corners of the standard cells at once
(CORNERS = slow fast, with the kit's Liberty for 1.08 V and 125 °C and for
1.32 V and -40 °C). Repair works to a margin of 0.1 ns on hold and on setup.
The derate of 0.95 early and 1.05 late on every cell and net delay is part of
the constraints, so that repair sees it as well, and the bench fails unless
the constraints that the final report read still carry it.

| Setting | Value | Reason |
|---|---|---|
| CORE_UTILIZATION, PLACE_DENSITY | 25 %, 0.35 | Detailed routing takes most of the CPU time and runs shortest in a sparse core. In trials the whole flow took 426 CPU-seconds at 25 %, 445 at 35 % and 543 at 50 % |
| MAKE_TRACKS | 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5 | The platform's tracks miss the cells' grid. In a trial at 35 % utilisation they made pin access take 4.2 CPU-minutes in place of 0.6, and left 1685 violations after the first routing pass in place of 881 |
| FASTROUTE_TCL | Layer adjustment 0.3 on Metal2 to Metal5 | Shorter detailed routing |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | Liberty's fanout limit of 8 binds the clock nets too |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | Decap cells break the kit's rule M1.b |
| NUM_CORES | 2 | |

The constraints are in flow/constraint.sdc.

| Constraint | Value | Reason |
|---|---|---|
| clk | 10 ns | The 100 MHz reference |
| fdiv | 3.333 ns | fdiv reaches about 280 MHz in the fastest band at ff |
| Clock uncertainty | 0.2 ns setup, 0.05 ns hold | |
| Inputs enable, sel, we, addr, wdata | 2.0 ns late and 0.1 ns early on clk, driven by sg13g2_buf_4 | They come from logic clocked by the reference |
| Input inwin | 0.6 ns late and 0.15 ns early on the falling clk edge | lockdet's capture flop changes it 0.19 to 0.38 ns after the falling reference edge, ff to ss |
| Outputs | 2.0 ns late and 0 ns early on clk, 10 fF | |
| rst_n | 5 ns path delay, no hold check | It is asserted at any time and released through the reset synchroniser. Its zero input delay on clk only clocks it |
| clk to fdiv | One fdiv period of path delay without clock latency, no hold check | The gate goes through the two-flop synchronisers, and the counter clear is released a clk cycle before the gate opens |
| fdiv to clk | One clk period of path delay without clock latency, no hold check | The counts are read only after the gate has been shut for four clk cycles |

Port delays count from the clock ports, not from the mean arrival of the
clock tree, so every input's hold check and every output's setup check carry
the tree's whole latency.

The figures below come from the routed layout with the flow's own RC
extraction, in the run of `make flow` on commit 49c49c0, the first with
filter_bypass. inwin is timed from the falling clk edge (design review DR56),
and it reaches inwin_q's D pin 5.64 ns after the rising clk edge at the fast
corner.

| Figure | Value | Worst path |
|---|---|---|
| route_violations | 0 | |
| setup_slack_slow_ns | 0.555 | Rising-edge fdiv counter, bit 0 to bit 10 |
| hold_slack_slow_ns | 0.289 | enable to slow_found |
| setup_slack_fast_ns | 2.125 | Rising-edge fdiv counter, bit 0 to bit 10 |
| hold_slack_fast_ns | 0.096 | The history shift register |
| Die | 414.81 µm × 414.81 µm | |
| Cells | 2753 without fill, 278 of them registers | |

That run took 350 CPU-seconds (5.8 CPU-minutes) and 214 s on a machine with
other jobs running (load average 6 to 8 on 8 cores). The run of commit
e80f14c, before filter_bypass, gave 0.537 and 0.279 ns at the slow corner,
2.107 and 0.097 ns at the fast corner and 2827 cells in 383 CPU-seconds. The
run of commit 50466e8, with inwin timed as a bus input, gave the same setup
slacks as e80f14c, 0.282 and 0.099 ns of hold slack and 2829 cells in 508
CPU-seconds.

The run of `make flow` on commit f6eba30, with BIAS at 100 cycles and force
asserted in RING, gave no route violation, 0.521 and 0.333 ns of setup and
hold slack at the slow corner, 2.100 and 0.108 ns at the fast corner and
2717 cells on a die of 417.89 µm square, in 317 CPU-seconds and 188 s at a
load of about 2.5 on 8 cores.

The flow's own `make lvs` fails as installed, so the script leaves it out,
and neither the flow's DRC nor an LVS of the block was run.
