# pll_ctrl, the loop controller (not built yet)

pll_ctrl runs on the 100 MHz reference and starts, calibrates and watches the
loop. This page is its description. The logic itself, its self-checking
cocotb bench and its flow script are not built yet and stand on the pending
list.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | in | Reference clock and reset |
| fdiv | in | Divided clock from div567 |
| enable | in | Starts the sequence |
| sel, we, addr[3:0], wdata[7:0], rdata[7:0] | bus | Register block, the rate is a register |
| bias_en, ring_en, loop_en | out | Enables |
| band[3:0], icp[4:0], nsel[1:0] | out | Band, pump code and counter ratio |
| force, vsel[1:0] | out | Calibration force of vctrl |
| lock, lol, cal_fail | out | Status |

## Sequence

1. Bias start, then ring start.
2. Band search at vmid with 64-cycle counts of fdiv. The search is binary
   from code 8. It keeps whichever of the two bands that bracket the target
   has the nearer count, because a band reaches only half its tuning range
   from vmid. When the search ends between codes 0 and 1, band 0 is counted
   as well before the nearer band is kept, so slow silicon whose band 0 is
   needed is not lost.
3. Gain count of 192 cycles at vlo and at vhi in the chosen band. If the
   target count is not between the two, cal_fail is set and the sequence
   stops.
4. Pump trim: icp is set in proportion to N over the measured gain.
5. Release at vmid, acquisition and lock monitoring.

A write to the rate register, or a loss of lock that persists for 64 cycles,
restarts the sequence at the band search with the bias left on.

## Lock detection

Lock and loss of lock come from a phase window on the PFD's UP and DN, not
from a frequency count alone. A count of fdiv cannot see a loop that slips a
cycle every 2 µs with vctrl at its limit, because a 64-cycle count then reads
63 or 64. lock is asserted after a run of consecutive reference cycles inside
the window, and repeated slips count towards loss of lock even when they are
not consecutive.

## Frequency counter

The counter is clocked by fdiv itself and gated by a window from the clk
domain through a two-flop synchroniser. Its value is read only after the gate
has been closed for four clk cycles. fdiv reaches about 280 MHz in the fastest
band at ff, so it cannot be counted by sampling with clk, and the flow
constrains it at 300 MHz.

## Calibration accuracy

A 192-cycle count can be wrong by almost one count at each end, code rounding
adds about 2 %, and the local gain at lock can differ from the chord between
vlo and vhi. The bandwidth and phase-margin rows are to be computed at the
worst combination of count error, code rounding and control voltage, not at
one trim result, and the oscillator gain is held to ±5 % over the control
window.
