# Design failures

Each note gives what was seen, its cause and the fix. The runs are those of
the loop bench (`benches/loop.py`) and the block benches at tt unless a note
says otherwise.

## Loop bench

**Operating point of the whole loop.** The first transistor loop runs stopped
in gmin and source stepping, with Newton landing on NaN in the bias start-up
device. The cause was the divider chain: with no input the div2 latches and
cml2cmos sit at their metastable balance, which leaves the TSPC counter with
its clock at mid-rail and no unique operating point. The bench now holds the
div2 outputs and the counter clock at defined levels, and vctrl at its preset,
through `.ic` during the operating point only, and a 1 TΩ node shunt
(`rshunt`) settles the counter's dynamic nodes. Every band at tt then
converges.

**A preset that fought the operating point.** Holding vctrl at its preset
with a bench switch made the operating point fail where `.ic` alone later
worked, because the switch's on state during the first Newton iterations
disturbed the vtoi loops. The switch was removed.

**Segmentation fault with stand-in bias.** ngspice 45 crashed when the
behavioural bias drove current sources into pins that no block loaded (the
oscillator and divider stand-ins had removed their receivers). Each stand-in
output now has a 40 kΩ receiver.

**Stand-in oscillator at the operating point.** The first behavioural
oscillator integrated the ring's whole phase into a 1 F capacitor from a
current source. At the operating point the capacitor is open, so the phase
node had no DC path, and the swap stage with real dividers and a behavioural
oscillator failed there. The settling run's stand-in (`bosc` in
benches/behavioural.sp) integrates only the phase in excess of N times the
reference, with its source off at the operating point, and the bench's
1 TΩ rshunt gives the node its DC path. Its node then stays within a few
cycles, where the old one grew to hundreds of volts and reltol alone was a
large part of a cycle. The operating point of the settling run converges at
tt, ss and ff (`make opsweep`).

**Stop and resume in a stand-in run.** The first swap sequence stopped the
transient with the loop open to place the reference edge, and ngspice failed
to converge at that stop with the behavioural oscillator and real dividers.
The settling run needs no stop: its divided edge is made from the phase, so
the reference edges are placed before the run starts. The failure was not
reproduced, because no run of the new bench stops there.

**Settling run time step.** With a 50 ps maximum step the settling run's
phase errors moved by up to 13 ps against a 12.5 ps step, and by up to 16 ps
at 100 ps, because the stand-in's divided edge is an algebraic source that
does not bound the step across its edge. At 25 ps they stay within 2 ps of
the 12.5 ps run, so 25 ps is used. A 200 fF capacitor on the stand-in's
output, tried to hold the step fine across the edge, did not converge any
better and was removed.

**Pre-roll correction of the wrong sign.** The first ten-cycle run moved
vctrl up when the pre-roll's fdiv period was short, which is a fast ring, so
the second pre-roll at ff started twice as far off. The correction is now a
function with a test that a long period raises vctrl
(`loopcheck.preroll_correction`).

**Model started twice off in the ten transistor cycles.** After a pre-roll
correction the bench gave the model the corrected vctrl on the fitted curve
and, on top, the ring's measured start error, so the model started some
5 MHz off at ss and ff and disagreed by 65 % of the step. The model now
starts at the ring's measured open-loop frequency (`start_offset_hz`).

**Static phase offset at ss.** The settling run and the ten transistor cycles
at ss both settle near -35 ps, which a model with an ideal pump cannot
follow (41 % of the ten-cycle step). The pump-in-lock deck measures +2.3 fC a
cycle at ss, code 16 and 0.687 V, about +12 ps, and the loop bench now gives
that charge to the model (23 % of the step). The other 23 ps were not traced.
Candidates are the different edges of the bench reference and of fdiv at
the PFD and at the 0.57 V level where the bench times them.

**Operating points not judged by `op`.** A plain `op` of the whole loop
ignores `.ic`, so the divider chain sat at its metastable balance and took
minutes in gmin stepping. The operating-point sweep (`benches/opsweep.py`)
takes the transient's own operating point, as a loop run does, and checks
the log for gmin or source stepping failures and vctrl against its preset.

**CPU time.** The whole transistor loop costs about 27 ms a step (some 560
PSP MOSFETs, 60 npn13G2 and 90 r3_cmc resistors at four Newton iterations a
step), so 0.8 µs took 68 CPU-minutes at tt. Sign-off therefore runs the
specification's two-run substitute at every corner, and `make loop` keeps the
whole loop. Device evaluation at 110 °C costs about twice as much as at
27 °C for the same iterations (5.6 against 2.6 ms an iteration in one ss band
deck), so every bench at ss takes about twice its tt time.

**Pump switched on at release.** The first ten transistor cycles at tt moved
the phase the wrong way (correction -87 %), and the settling runs acquired
at about a third of the model's rate. The pump's arrays were gated by
loop_en, so they switched on 3 ns before the first reference edge. A pump
deck in lock-like pulses with the arrays switched on that way gave a charge
offset that grew for over 80 ns, to -33 fC a cycle at tt with fdiv on time,
against -1.2 fC with the arrays on from the start. With the arrays settled
the charge is linear in the phase error (243 fC/ns at code 14, against
232 µA from the DC fit). The top level now enables the pump's arrays with
bias_en, so they settle during calibration, and loop_en enables only the
PFD, which holds UP and DN low until release.

**Slow phase offset at ss (DR22).** `make loop CORNER=ss` of the first loop
held near -85 ps for 20 cycles while vctrl rose 6.3 mV between pump pulses.
A pump deck in lock-like pulses (benches/pump_lock.sp) found no leak: at ss
and code 18 the pump's net charge is -0.12 fC a cycle and its current between
pulses -0.03 µA. The same deck with fdiv 85 ps early reproduces the sawtooth
(-17.7 fC a cycle, vctrl 8 mV below vz between pulses), so the sawtooth is C2
relaxing through R toward vz. A behavioural loop with an ideal pump, started
30 mV off as the first loop was, repeats the review run's -362 ps overshoot
and 6 mV sawtooth. The 18 fC a cycle was the loop pulling C1 back from the
30 mV preset error of DR11. The fix is the preset from the product's own bias
block and loads (the oscillator bench's fidelity repair), which the loop
bench's band search and fit now use.

**The ten cycles' start at ss and -40 °C.** With the pre-roll's tolerance cut
from 2 mV of vctrl to a drift of a tenth of the step over the ten cycles
(1 ps a fdiv period), the loop bench at ss and -40 °C still missed
model_agreement with 27.99 %, although the pre-roll read its start as 0.3 ps
of drift. The run's errors lagged the model's by about one cycle. The ring's
own cycles showed why: N ring periods were 10.0070 ns before the loop closed,
while fdiv's period read 10.0000 ns, because the dividers' delay was still
settling from the held start of the operating point (the AC-coupled
cml2cmos among them) and shortened each fdiv period by some 7 ps. The
pre-roll had trimmed vctrl to that wrong period, which left the ring 0.07 %
slow, about 70 ps over the ten cycles, and told the model it started on
frequency. The same cause stopped the run at ss and 2.4 GHz, where Python's
check of the fdiv period read 10.0019 ns against the deck's 10.0001 ns.
The pre-roll and the start checks now time the ring's own last N cycles
before the loop closes (loopcheck.open_period, tested on a trace whose
dividers drift). At ss and -40 °C the bench then read a drift of +7.0 ps and
model_agreement 7.18 %, and at ss and 2.4 GHz it ran through (by hand,
commit 0939197).

## Blocks

**V-to-I without headroom.** A PMOS source follower on vctrl shifts 1.3 V
above vdda, and a pass device under a 0.35 V replica has no room. vtoi now
forces vctrl onto a 12.8 kΩ rppd with a rail-to-rail error amplifier and
mirrors that current into the replica.

**vtune amplifier in triode.** Its NMOS inputs sat at vdda - 0.175 V, so the
replica drain missed its reference by 44 mV. A common-gate loop matched to a
diode at the reference replaced it.

**Oscillator gain spread of 11 %.** With the replica at a 0.175 V drain the
load PMOS saturated at the bottom of the swing at low vctrl. The replica now
sits at the full 0.35 V drop, and the spread is 0.7 % at tt.

**Floating bank plates.** Open cap_cmim plates left the oscillator deck's
operating point without a solution. A weak PMOS (0.3u/5u) now holds each open
plate at vdda.

**Replica npn with its base at vdda.** Its self-heating temperature went NaN
at tt and -40 °C. An NMOS cascode with its gate at vdda replaced it.

**ringcell figures from partial sweeps.** The large-signal DC sweep once
aborted partway and printed a margin from partial data. The deck now checks
its point counts and exits 1, follows one smooth path in 12.5 mV steps, and
takes the gain from an AC run at 1 kHz, because self-heating nodes converge
loosely in a finite-difference DC gain.

**V-to-I loop stability.** The first loop had a 12 to 25 MHz unity gain, and
speeding it up left 30° of margin mid-window, where both input pairs add
gain. A tail-current switch between the pairs and 15.7 kΩ in series with the
Miller capacitor fixed it.

**A tail slip that did not leave saturation.** Because vtoi sets the tail's
gate voltage, tails two or three times too wide still kept a positive margin.
The planted fault sizes each tail for the whole ring instead.


**div2 clock pair in saturation.** At cmlbuf levels with a DC-coupled clock,
the clock pair of div2 reached a Vbc of about 0.69 V at ss and -40 °C,
because the data pair's emitters sit one Vbe (0.9 V) below vdda. The clock is
now AC-coupled through 30 fF cap_cmim and centred 0.6 V below vdda by an rppd
network.

**div2 common-mode glitches.** The first AC-coupled version (40 fF in series
with a differential shunt) still gave 0.48 V of Vbc and a 0.13 V tail at
ss, -40 °C and 5.5 GHz. The cmlbuf tail node recharges at every crossing and
its common-mode glitches passed the differential shunt. Single-ended 48 fF
shunts, 30 fF coupling and a 0.25 V latch swing at 0.3 mA fixed it.

**div2 bench bias.** An ideal 20 µA bias made the swings 10 % larger at
worst-case rppd. The bench now makes its bias as 0.5 V over rppd, like the
bias block.

**Bias amplifier at 110 °C.** A plain five-transistor OTA had only 0.16 V
across its input pair at 110 °C, so the core offset grew to 5 mV and bent
vref by 0.8 %. A symmetrical OTA with wide low-Vgs NMOS diodes replaced it.

**Bias start-up released in a false state.** Releasing start-up from the
mirror current let the core settle with both bipolars off at ss. Release now
comes from Q3, a copy of the Q1 current.

**Bias start-up retriggering at ff.** A 1:1 detector mirror lost to its
keeper, and a 50 mV supply step re-fired start-up every 0.65 µs. The detector
mirror gain is now 4.

**Bias start-up overshoot.** A w=2u, l=1u start-up device overshot the
current to 2.5 times its value. It is now w=1u, l=5u.

**DC sweep after a transient.** In one ngspice session a DC temperature sweep
run after a transient returned npn13G2 base currents of the wrong sign. The
bias deck runs its sweeps before its transient.

**Pump level shifters too slow.** hv cross-coupled level shifters on UP and DN
took over 500 ps to flip from a 1.2 V input, longer than the PFD's minimum
pulse. The steering gates are now driven from vddd between vss and vddd,
which cuts off the hv switches across the control window.

**Pump bits switched at their gates.** About 25 pF of gate load hung on the
20 µA bias for 1 µs after a code change. The bits are now switched in their
sources.

**Pump reference offset.** The reference diodes ran at Vds = Vgs while the
arrays ran at 0.35 V, which gave 2 to 4 % UP/DN offset. The references now
sit under scaled copies of the switch and cascode.

**Pump dump follower.** A ±130 µA follower on 1.9 pF let the dump node swing
hundreds of millivolts during one-sided pulses, giving 12 to 28 % dynamic
mismatch. A ±400 µA follower, a 20 pF dump capacitor and a source cascode
fixed it.

**Pump node named gnd.** ngspice treats a node called `gnd` as ground, which
shorted a dump-switch gate. The node was renamed.

**vcforce switches and offset.** Body effect made the switches about 700 Ω
at vhi (108 mV of error), and mirror Vds mismatch gave an 8 mV offset. The
switches were widened with wells that follow the output while forcing, and
the mirrors were cascoded.

**vcforce leakage and idle nodes.** A floating output leaked about 1 nA into
vctrl at 110 °C, and floating inner nodes broke the pump deck's operating
point. When idle, the output is parked at the selected tap, every inner node
is pinned, and the wells return to vdda.

**Tail slip with no operating point at ff (DR12).** Under the planted tail
slip, gmin stepping failed on the broken stage at ff and -40 °C and left NaN
in the device states, so ngspice's power-up fallback could not start either.
One clean sweep point at tt and -40 °C also needed that fallback. A 1 TΩ
rshunt on every node lets Newton and source stepping converge at every corner
and temperature, and `itl2` was cut from 400 to 100 because each failed gmin
step spent the whole limit. With source stepping alone every run at 110 °C
failed, so gmin stepping stays ahead of it. A supply ramp (`optran`) is kept
as the last resort, and it must end exactly at its final time, because the
ramp falls back to zero after twice its length. Any point reached from a
transient start gave an AC gain about 1 % off, so the deck now checks each AC
gain point against the DC sweep at the same vctrl and withholds the gain when
they differ.

**Oscillator bench edges at band 8.** A window of 5.0 cycles held only four
rising edges when the frequency sat at the low end of its guess. The window
stays at 5.5 cycles.

**Fit of the PFD at ss.** A reference edge 0.25 ns after enable, or after a
reset, was ignored at ss, so the fit found no pulse. The fit's events are now
3 ns apart and start 1.3 ns after enable.

**Fit of the divider delay.** Two fdiv edges gave delays 16 ps apart, because
cml2cmos is AC coupled (about 3 ns) and took 13 ns to settle from the held
state. The second div2 is now held only 40 mV off balance, and the front of
the chain is timed at the last two ck edges.

**Trimmed bandwidth below 3 MHz (DR16).** With 192-cycle rising-edge gain
counts the model's bandwidth_low read 2.94 MHz at tt and 2.87 MHz at ss at
the worst trim combination, because the -3 dB frequency is 1.46 to 1.64
times the crossover and one count at each end with code rounding spread the
crossover by about ±11 %. The trim study (model/trim_study.py) tried taps at
0.40 and 1.20 V, 384-cycle counts, both fdiv edges, a half-unit pump step, a
twice faster vtoi and C2 = 1.5 pF. The gain counts now count both fdiv edges,
with a second counter on the falling edge, and the trim constant is 856. That
holds 3.19 to 5.67 MHz over the corners with no lock-time or analog cost.

**Progress lines read as an ngspice error.** The loop bench failed any run
whose log held the word "error", and the progress lines of `make loop` print
"phase error", so the 80-cycle run at ss was thrown out after it finished.
The bench now fails only on lines that begin with ngspice's "Error", and the
saved waveform of that run was evaluated with the bench's own functions.

**Reset test under a bench of its own.** The reset test printed
`unknown_outputs` from a bench named logic_reset, but the row reads
logic.unknown_outputs, so the sign-off run of commit 453472d found no value
and never ran that bench. The logic bench now runs the reset test after its
cases and prints both figures.

**Model bench import.** benches/model.py shadowed the model package for any
script in benches/, so fit.py and the loop bench import the package first.

**Operating point at ff and -40 °C (DR23).** `make opsweep` after the pump's
arrays moved to bias_en found 7 of 16 bands at 2.0 GHz at ff (bands 3, 5, 6,
9, 10, 12 and 15) where gmin and source stepping both failed after "the
temperature limiting function received NaN", and ngspice's transient
fallback left vctrl at 0.346 V instead of its 0.8 V preset. The NaN comes
from the self-heating node of the kit's npn13G2 (a VBIC transistor whose
temperature rise is the internal node t): from ngspice's all-zero first
guess a Newton step drives some rise far enough for the model's limiting
function to fail. Which band fails is chaotic: turning self-heating off in
any one of the ring, cmlbuf, div2 or dummy blocks (tried on copies only)
let band 0 converge, and other option settings (itl1, gminsteps, srcsteps,
noopiter, gmin, tolerances) did not. Every loop deck now sets a nodeset of
zero rise on every npn13G2 thermal node, generated from the netlist
(benches/thermal.py), which changes the path to the operating point and not
the operating point. That left one of 48 points at ff failing (band 0 at
2.0 GHz). When stepping still fails, the loop bench runs the deck once more
with the thermal nodes started from the failed run's fallback solution,
whose temperature rises are of the right size even where it missed the
preset; that point then converged. `make opsweep` now converges at every
band and rate at tt, ss and ff (144 points and the settling deck at each
corner, one of them at the second start).

**Model's charge offset and the stand-in's edge (model_agreement).** The
model missed the ten transistor cycles at ss by 41 % with an ideal pump and
by 22.7 % with the pump's charge at zero phase error from the pump-in-lock
deck (+2.39 fC a cycle), whose reference and fdiv come through equal 200 Ω
sources with 50 ps edges. Both loop runs at ss headed for about -30 ps,
where that charge gives -12 ps. Attempt 3 took the charge from the settling
run's own deck held open (the stand-in oscillator at the target, its edges
on the reference's): +5.8 fC at ss, which met the row there (5.45 %), but
the model then missed by 16.9 % at tt and 20.3 % at ff, where the
pump-in-lock charge had given 9.7 and 4.0 % (all by hand). The charge at
zero error depends on the fdiv edge: the stand-in's tanh edge rose from 20 to
80 % in 55 ps at every corner, while div567's fdiv at the PFD rises in 27,
38 and 19.5 ps at tt, ss and ff (read from the ten transistor cycles), and
the reference's 50 ps ramp in 30 ps. Attempt 4 fits the stand-in's edge to the
divider bench's fdiv, now loaded by the PFD's input, and takes the open
run's charge with that edge: -0.35 fC at tt and -2.83 fC at ff. By hand the
model then agrees within 7.9, 9.3 and 9.9 % at tt, ss and ff.
The settling run moves with it: with the slow edge it settled near -15,
-36 and -9 ps at tt, ss and ff, with the fitted edge near 0, -28 and
+6 ps. The open run's charge depends on the settling run's time step (at tt
with the slow edge +3.5 fC at 25 ps, +7.3 fC at 50 ps, +2.9 fC at 10 and
5 ps; at ff with the fitted edge -2.9 fC at 25 ps, -2.6 fC at 10 ps), so
the settling run keeps its 25 ps step, about 1 to 2 ps of offset from
converged. The PFD's input on the divider fit's deck with its reference low
sent the operating point at ss into gmin and source stepping failure; with
the reference high every corner converged.

**Oscillator bench timed before the ring settles (DR17).** The ten
transistor cycles' pre-roll found the whole loop's ring 6.5 mV of vctrl
below the oscillator bench's preset at ss and 4.8 mV above it at ff, so each
needed a second pre-roll (3.7 CPU-minutes at ss). A ring run at the solved
preset, to take out the three-point fit's error, moved the preset the wrong
way at ff and was dropped. The oscillator bench times the ring over 5.5
cycles after a settle of under one cycle, within its first 2.5 ns. Run with
a 25 ns settle, the same band and vctrl read -0.065 % at ss and +0.256 % at
ff, within 0.015 % of the whole loop's open fdiv period. The npn13G2
thermal time constant is near 5 ns (rth times cth of the kit's model), but
the cause was not separated from the swing control's settling. The loop
bench now times its preset once more after a 20 ns settle and moves the
fitted curve by the difference; by hand the pre-roll then found the ring
within 0.4 mV at every corner. The range rows still come from the short
runs, so they carry this start-up error of at most a quarter of a percent.

## Ring, buffers and noise

**I/Q error and duty cycle under mismatch.** The first iq and buffer runs
(30 samples at tt, schematic) read an I/Q error of up to 9.50° and a duty
cycle of 46.63 to 52.38 %, so iq_error and duty_cycle_mismatch failed while
the nominal figures were within 0.01° and 0.01 %. The cause is the kit's
npn13G2 mismatch model, which draws each device's emitter area with 10 %
sigma whatever its size, so the smallest pair of one device a side carries
the whole offset. A variance split by device groups (30 samples each, the
other devices' mismatch off) gave the buffer pairs 2.15° and 0.76 % sigma
and the ring pairs 1.42° and 0.67 %, with every other group under 0.4° and
0.14 %. These attempts were recorded, each over the same 30 seeds:

| Attempt | Change | I/Q worst | Duty range | Result |
|---|---|---|---|---|
| 1 | cmlbuf four npn13G2 a side and 100 Ω emitter rppd | 7.31° | 47.89 to 52.25 % | missed, and the buffers' load put 2.8 GHz at ss in band 0 at 1.26 V (the highest frequency at ss fell to 2.83 GHz on the extracted ring) |
| 2 | cmlbuf two a side and 100 Ω | 5.92° | 47.73 to 51.66 % | missed, range kept (3.16 GHz at ss, extracted ring) |
| 3 | attempt 1's cmlbuf, ring stage two npn13G2 a side and no fixed 15 fF a node | 3.92° | 48.49 to 51.41 % | met on the schematic |

Emitter degeneration does not reduce the offset (the same draws moved by
under 0.1 %), but it lowers the Miller load of the larger pair on the ring.
Removing the fixed capacitance, the first remedy that the design review
gave for range_high at ss, wins back the speed that the extra devices cost.
The design carries attempt 3, and the sign-off run gives its figures on the
extracted ring.

**The phase benches' first guess.** The iq and buffer benches start their
search for 2.8 GHz from a band and vctrl fixed for each corner, and measure
3.5 cycles after a 0.45 ns settle. A first guess more than about 15 % slow
leaves two rising crossings in that window, so the bench stopped with a
plain message at ss after the ring was extracted and the buffers changed.
The guesses now come from the extracted ring. A miss within the window
costs one more run of some 12 CPU-seconds.

**Divider fit at ff.** With the extracted ring and the larger buffers the
divider deck of the model fit failed its operating point at ff and -40 °C
(gmin and source stepping failed after "the temperature limiting function
received NaN"), and so did the model bench. The same deck converged when its
npn13G2 thermal nodes started at 0.5 K instead of 0 K. Every fit deck now
runs once more from 0.5 K when both steppings fail, and says so in its log.

**A ring include that worked by accident.** The oscillator bench and the
model fit included spice/ring_core.sp after the cells that sign-off
supplies. With the drawn ring listed, ngspice kept the first definition (the
extracted ring) and only warned about the second, so the right ring ran by
the order of two lines. Both now take ring_core from the supplied cells
alone, which hold the schematic or the extracted ring as configured.

**Impulse sensitivity before vtoi settles.** The first kick run of the ring
read phase shifts that drifted from kick to kick. vtoi's vtail loop needs
about 30 ring cycles to settle after the ring starts, and the kicks began
inside that time. The ring noise run now settles on a coarse time step for
32 cycles and starts the fine run with 20 kicks from that state.

**Ringcell deck at ff and 110 °C with two devices a side.** In the sign-off
run of commit c17733d the ringcell deck found no operating point at ff and
110 °C once the ring stage had two npn13G2 a side: the self-heating node
reached NaN and every stepping failed, so the cell rows had no figure there.
The deck now starts every npn13G2 thermal node at zero rise, as the loop
decks do, and then reads a gain of 4.24 and a tail margin of 681 mV at that
point (by hand, every corner and temperature run again). The same run found
the planted tail fault's patch no longer applying, because its context held
the old single pair; the patch was refreshed, and on a patched copy the tail
margin reads -106 to -251 mV at every corner and temperature.

**I/Q error and duty cycle with no margin.** With two npn13G2 a side in the
ring and four in each buffer, the sign-off run's worst I/Q sample read
4.885° and the lowest duty cycle 48.38 % (30 samples at tt). To find where
the spread came from, benches/mismatch_split.py reran 60 samples of the iq
bench at tt (seeds 1 to 60, extracted ring of commit 6cf3106) once whole and
once for each device group with only that group's draws. The kit draws
every device's mismatch from one stream in instance order, and a device
with mm_ok=0 shifts every later draw (checked on a two-device deck), so the
script draws the whole sample and sets the other groups back to nominal
with `alter`. Each group keeps exactly its draws from the sample, and the
groups' errors add up to the whole within 0.1° in the worst sample.

| Group | I/Q sigma (°) | Share of variance | Duty sigma, I (%) |
|---|---|---|---|
| Whole sample | 1.694 | 1.00 | 0.589 |
| Ring pairs | 1.363 | 0.65 | 0.503 |
| Buffer pairs (I and Q) | 0.859 | 0.26 | 0.282 |
| Buffer resistors and tails | 0.438 | 0.07 | 0.151 |
| Ring loads (rppd) | 0.408 | 0.06 | 0.150 |
| Ring load PMOS | 0.201 | 0.01 | 0.066 |
| Buffers 2 and 4, ring tails, band bank, the rest | under 0.13 each | under 0.01 | under 0.01 |

In the worst sample (24, 4.885°) the ring pairs gave 2.19°, the buffer pairs
1.95° and the ring loads 0.64°. A fit of each sample's error on its drawn
areas explains the ring pairs' share to within 0.02°. It comes from each
stage's offset (the log ratio of its two sides' summed area), mostly of
stages 2 and 3, which lie between I and Q (9.7 and 7.1° per unit log ratio,
stages 1 and 4 2.0 and -3.0), while each stage's total area hardly counts.
These attempts were recorded, 60 samples at tt on the same seeds, on the
bare schematic of the ring:

| Attempt | Change | I/Q sigma | Worst | Ring pairs | Buffer pairs |
|---|---|---|---|---|---|
| 1 | two ring_stage cells a stage (four npn13G2 a side), buffers as before | 1.319° | 3.09° | 0.912° | 0.797° |
| 2 | attempt 1 and eight npn13G2 a side in every buffer, the same 0.9 mA, wider resistors | 1.193° | 2.87° | 0.936° | 0.727° |

Eight devices a side in the buffers gained less than the expected factor of
1.4. The same fit on the buffers' areas shows why: besides each buffer's
offset (8.5° per unit log ratio), the I and Q buffers' total areas set their
delay difference, and at half the current density a device that sensitivity
doubled (6.3 to 11.8° per unit log area). Twice the buffer current would win
it back for 6.5 mW, about 0.05° of sigma, so the buffers keep 0.9 mA.
The design carries attempt 2, drawn again (two copies of the stage cell at
each place of the 2 × 2 ring, strapped in parallel). On its extraction
(commit dd16563, by hand) `make mismatch` and a second iq run with the bench
that times both edges gave:

| Run | I/Q worst | I/Q sigma, rising / falling edges | Duty range | Duty sigma, I / Q |
|---|---|---|---|---|
| 200 samples at tt | 4.060° (sample 123) | 1.242° / 1.172° | 48.73 to 51.39 % | 0.428 % / 0.451 % |
| 30 samples at ss | 3.135° (sample 10) | 1.523° / 1.231° | 48.84 to 51.34 % | 0.490 % / 0.507 % |

The iq bench takes the worse of the two edges (design review), and the
duty rows are the unchanged buffer bench's. The
same split on the redrawn ring (samples 1 to 30 at tt, rising edges) now
shares the variance about equally between the ring pairs and the buffer
pairs:

| Group | I/Q sigma (°) | Share of variance | Duty sigma, I (%) |
|---|---|---|---|
| Whole sample | 1.267 | 1.00 | 0.406 |
| Ring pairs | 0.806 | 0.40 | 0.356 |
| Buffer pairs (I and Q) | 0.791 | 0.39 | 0.254 |
| Buffer resistors and tails | 0.285 | 0.05 | 0.103 |
| Ring loads (rppd) | 0.216 | 0.03 | 0.072 |
| Ring load PMOS | 0.163 | 0.02 | 0.053 |

The ss sigma is 1.23 times the tt one, close to the ratio of absolute
temperatures (1.28). The tap swing at 2.8 GHz is about 0.69 of the DC swing,
as four stages at 45° each give, so only a larger DC swing would make the
edges faster, and the pairs' base-collector forward bias equals that swing
(0.35 V). It was not raised.

**The ringcell deck after the buffers grew.** In the CI run of commit
6f3d646 the faults check missed the planted ring tail fault: on the faulted
copy the ringcell deck found no operating point at tt and 110 °C (timestep
too small at one swing point), so tail_saturation had no value there. The
deck starts every npn13G2 thermal node at zero rise, and its list still
named four buffer devices a side where cmlbuf now has eight. With all
sixteen named, the faulted copy reads a tail margin of -106 to -251 mV and
the load fault a gain of 0.79 to 1.38 at every corner and temperature, and
the unfaulted deck gives the same figures as before (by hand).

**CI time with two ring cells a stage.** The CI run of commit 6f3d646 took
about 52 minutes on 8 cores, against about 30 with one cell a stage, and
that of commit 19183b9 47.1 minutes and 194 CPU-minutes. Every bench that
simulates the ring costs 1.4 to 2.2 times as much, most at ss, where the
model bench took 22.2 CPU-minutes and the oscillator bench 18.4. The model
bench at ss set the length of the spec checks and, through the loop
filter's planted fault that runs it again at every corner, of the faults
check as well.

**The oscillator bench's nodeset at ss and ff.** Cause: the oscillator
bench, the model's band sweep and the loop bench's search start every run
after the first from the first run's operating point, a .nodeset of every
block node. At tt Newton reaches the operating point from it in some 70
iterations (1.2 s, against 2.8 s of gmin stepping with no nodeset). At ss
and ff Newton fails from it and falls back to gmin stepping. At ss its
first steps take an npn13G2 thermal node to NaN in the model's temperature
limiting, even when the nodeset is that run's own solution, and the gmin
stepping that follows costs about 26 ms an iteration against 5 ms with no
nodeset: 20 s an operating point at ss against 4 s, and a band deck of two
runs 52 s against 14 s at tt (one deck of the model bench at ss and tt, run
by hand with ngspice's rusage). At ff the operating point from the nodeset
took 4.0 s against 2.9 s with none; the NaN message was looked for only at
ss, not at ff. Thermal nodes alone at zero rise, as the spur bench presets,
cost 4.9 to 6.9 s here, more than no nodeset, in three runs made at once
while a CI run was using the machine, so that cost is rough.
Fix: the bench keeps the nodeset only if the second run, the first that has
it, needed no stepping, and decides once; and it sweeps the two ends of the
control window side by side, an ngspice each, since each end's guess needs
only its own two earlier bands. In a trial by hand (`signoff sim
signoff/tekquad.toml vco model`, every corner) every printed figure equals
that of the CI run of commit 19183b9, and at ss the oscillator bench took
6.4 CPU-minutes against 18.0 and the model bench 10.5 against 21.3. The CI
run of commit ef86bf6 took 39.8 minutes and 158 CPU-minutes, with every
figure as before. Still over about 30 minutes: sign-off starts the loop
bench about 8 minutes in, after the iq and buffer samples, and the faults
check runs the model bench for the filter fault two corners at a time.

**The loop bench's ten cycles beside its fits, taken back.** The ten
transistor cycles need only the band, code and preset, so commit 15dac63
started them beside the loop bench's fits rather than after them. Alone, at
tt (`signoff sim signoff/tekquad.toml loop --corner tt`, by hand), the bench
gave the same figures in 11.1 minutes of wall time, against 13.0 in the CI
run of commit ef86bf6. The CI run of commit 15dac63 took 45.5 minutes and
180 CPU-minutes, with every built row met (of its figures only its log
was kept, whose jitter figures are unchanged), and the loop bench 20.2, 21.8
and 24.3 CPU-minutes at tt, ss and ff against 16.1, 17.1 and 19.4. The
model bench, whose code had not changed, took the same CPU time in the spec
checks of both runs (8.7 to 11.9 against 9.0 to 12.0 minutes) but some 35 %
more in the faults check of commit 15dac63 (10.9 to 14.0 against 7.8 to
10.7, with at most four runs at once), so the machine itself was slower in
part of that run, and the run cannot tell the change's own effect.
The change was taken back, so that the code is that of the measured run of
commit ef86bf6, whose length the datasheet gives. The CI run of the commit
that took it back (118151c), with the bench code of commit ef86bf6, took
47.9 minutes and 188 CPU-minutes, and every bench was some 20 % slower
(the loop bench 18.9, 19.8 and 22.9 CPU-minutes, the oscillator bench 7.2,
8.5 and 10.0 against 5.9, 7.2 and 8.5), so the machine's speed moves by
that much between idle runs of the same code. The rows compared (range,
bandwidth, phase margin, lock, jitter, spur, model error, power, vtoi
margin, correction, and the I/Q and duty cycle extremes) equal those of
commit ef86bf6. No other printed figure was compared.

## vtoi's loops

**The error amplifier's loop at ff.** The vtoi bench breaks each of vtoi's
three loops at a probe by voltage and current injection and reads the loop
gain with both sides' loading kept. With the first compensation (120 fF
Miller capacitor and a 15.7 kΩ zero resistor) the error amplifier on the
slope resistor had 32.5° at ff and 46.4° at tt, both at vmid, where both
input pairs conduct and the loop gain is highest (unity gain at 119 and
76 MHz). The vtune and vtail loops had at least 57.5° everywhere. The
unity-gain frequency at ff hardly moves with the Miller capacitor (114 to
119 MHz from 120 to 365 fF), and a larger zero resistor cost margin, so the
attempts at ff (by hand, on copies of the netlist) traded capacitor against
resistor:

| Attempt | Least margin of the amplifier at ff |
|---|---|
| 180 fF, 15.7 kΩ | 42.4° |
| 242 fF, 15.7 kΩ | 48.2° |
| 365 fF, 15.7 kΩ | 53.7° |
| 120 fF, 7.8 kΩ | 32.4° |
| 120 fF, 31 kΩ | 14.0° |
| 365 fF, 10.5 kΩ | 75.7°, but 17.5 MHz unity gain at ss |
| 242 fF, 7.8 kΩ | 58.0° |
| 242 fF, 10.5 kΩ | 59.6° |

vtoi now has 242 fF and 10.5 kΩ. The vtoi bench reads at least 60.8° at tt,
65.5° at ss and 57.5° at ff over vctrl 0.3 V, vlo, vmid, vhi and 1.3 V
(every loop, signoff sim), and 57.5° at ss with -40 °C and 63.6° at ff with
110 °C and 1.71 V (by hand). The price is the amplifier's unity gain at ss,
down from about 47 MHz to 23 MHz at 0.3 V, some 7 times the loop's crossover.

**What makes vtune's peak.** vtune's response to vctrl still rises above its
DC value (1.19 at ss near 32 MHz, 2 to 5 % from 5 to 10 MHz) with every loop
at 57° or more. The cause below comes from the netlist and the measured
response's shape, not from a run that separates it. The replica's current is a copy of the slope device's, and
that device must also charge the slope node's capacitance, the Miller
capacitor included, while the node follows vctrl. The copied current thus
has a zero near 1/(2π 12.8 kΩ (Cc + Cn)), about 28 MHz, which the
amplifier's own roll-off turns into the peak. With the first compensation the
zero sat higher and the amplifier's poorer margin made the larger peaks of
1.3 to 2.5 near 100 MHz.

**Bandwidth at ss with vtoi's measured response.** The model took vtoi as one
pole fitted below the peak, which missed the rise at 5 to 10 MHz. With the
measured vtune response, fitted by a rational function (5 poles and 3 zeros
at ss, within 0.6 % and 0.9° up to 300 MHz), the -3 dB frequency is about
1.69 times the crossover at ss, and bandwidth_high read 6.04 MHz against
6 MHz there (model bench at ss, by hand). The trim constant was moved from
856 to 832 (logic description, trim), which gives 3.17 to 5.79 MHz over the
fitted tt, ss and ff. The model takes vtune's response alone: the ring's
frequency sensitivities to vtune and vtail, which would weight the vtail
response in, were not measured for this (see the open cases).

**Bandwidth at ss with two ring cells a stage.** With twice the gate load on
vtune and vtail, vtoi's response at ss moved, the loop's phase margin there
fell to about 60° and the -3 dB frequency rose to 1.79 times the crossover.
The model bench on the redrawn ring (tt, ss and ff by hand, commit dd16563)
read bandwidth_high 6.14 MHz at ss with the trim constant of 832 (N = 24 at
code 14, one above its nominal code). The model's trim study on the same
fits gives 3.10 to 5.95 MHz for every constant from 813 to 823, 6.14 MHz at
824 and above, and 3.04 MHz at 812 and below, so the constant moved to 820.
The margin to 6 MHz is 0.05 MHz, one pump code's step at N = 24 being
7 %. A faster vtoi (a smaller Miller capacitor, with its own loop margin at
ff 59.6°) would raise the loop's phase margin and is where more room would
come from. It was not tried.

## Operating points

**The loop decks at ff and 2.0 GHz.** `make opsweep` on the extracted ring
stopped at 10 points, all at ff and N = 20: at 9 of the 16 bands gmin
stepping, true gmin stepping, source stepping and the transient operating
point failed, and 5 of those had no fallback solution for a second start.
Every other band, rate and corner converged. The cause is the fdiv counter.
The loop decks hold the dividers and the counter's clock low for the
operating point, and with its clock low every TSPC stage's output floats on
the 1 TΩ shunt alone. At -40 °C, where leakage is least, that left Newton
with near-singular nodes, and which bands failed depended on the band bits
only by chance. The loop decks now hold the counter's four outputs low as
well. The second `make opsweep` converged at all 144 points of the
transistor loop deck (16 bands, 3 rates, 3 corners) and the settling run's
deck at every corner, each at its first start, in 67.4 CPU-minutes with
four points at once on a busy machine. The sweep now counts a point that
converges only at the second start as failed.

## Crossings

**PFD fit at ff, 110 °C and 1.71 V.** At this crossing the model bench
stopped in its PFD fit, which read UP 556 ps wider than DN with the
reference 500 ps ahead, against 500 ± 50 ps. The fit's inputs were 1 ns
pulses, so the leading input had fallen before the reset came, and a kit
flip-flop whose clock is low resets 48 ps later than one whose clock is
high. In the loop the reference is high for 5 ns and fdiv for more than the
PFD's overlap, so both clocks are high at every reset. The fit now drives
2.5 ns pulses 5 ns apart, and the same deck then reads UP 504 ps wider at
that crossing (by hand). The reset width it returns, from the event with
both inputs together, is unchanged.

**Pump bench's lock search at ff, 110 °C and 1.71 V.** The pump bench
stopped because its own check of the trace found the last three held
cycles carrying -0.44 to -0.54 fC against a 0.2 fC window, while the
search inside ngspice had read them as +0.07 to +0.01 fC. The filter's
voltages (C1 times vz's step plus C2 times vctrl's) agree with the trace's
integral. In this run, which stops and resumes every cycle, ngspice's
`meas tran ... integ` read up to 0.7 fC off the trace's integral (also in
the first cycles, before fdiv moved), and its windows of one trace did not
add up to the whole. The cause inside ngspice was not traced. ngspice's `integ()` of the same vector agreed
with the trace, so the search now takes each cycle's charge from it
(`benches/spur.py`). Nothing in the trace check was loosened.

**PFD skew at ss and -40 °C.** At this crossing the lock detector bench
read upb falling 8.9 ps after UP rose and dnb falling 8.2 ps after DN rose
(`signoff sim benches/crossings/ss_cold.toml lockdet` by hand on commits
fee44f2 and 13a5966), against the 6 ps that the project's own row holds at
tt, ss and ff. The edge pairs of the falling UP and DN stayed within
2.8 ps there. The skew is the PFD's
own, not lockdet's load: a copy of the bench's deck with six cycles read
8.8 ps with lockdet and 8.7 ps without it. upb passes a transmission gate
where UP passes an inv_1. Near the inverter's threshold both of the gate's
devices run at low overdrive, so its delay grows faster than the
inverter's towards slow and cold. The gate's rising edge, which makes upb
fall, is carried mostly by its PMOS, and the same holds for dnb. With the gate at 0.46 and 1.1 µm
this edge pair spread from -4.5 ps at ff, 110 °C and 1.71 V to +8.8 ps at ss
and -40 °C over the seven conditions of that deck (tt, ss, ff and the four
crossings), so no shift alone could hold it within 6 ps. A wider PMOS
narrows that spread and brings upb's falling edge in, and a narrower NMOS
holds back its rising edge, which the wider PMOS would otherwise bring too
far forward at ff, 110 °C and 1.71 V. The deck read 5.8 ps at worst with
0.44 and 1.16 µm, and 6.3 ps at ss and -40 °C with 0.435 and 1.165 µm; an
NMOS of 0.3 µm put the falling edge pair 33 ps apart at ss and -40 °C. The
lock detector bench with 0.44 and 1.16 µm reads 3.78, 1.54 and 2.63 ps at
tt, ss and ff and 5.64 ps at worst over the crossings (lock detector in the
datasheet). Each 0.01 µm moves an edge pair by about 1 ps, so the margin at
the hot and cold crossings is thin.

## Cases still open

**Oscillator gain spread at ff, 110 °C and 1.71 V.** At this crossing the gain
varies by 5.85 % over the control window (820.8 to 901.5 MHz/V) on the
oscillator bench with the bias block and real loads, against the ±5 % aim.
The first bench, with an ideal bias, read 7.3 %. The V-to-I copy device's
drain sits away from the slope resistor's. A 2 µm mirror length cut it to
about 4 % but halved the V-to-I unity gain at ss. A cascode on the copy
device, tried on a copy of vtoi with the first bench, cut the crossing to
3.43 % and left the vtoi loop's unity gain and margin as they were, but
raised the spread at ss from 0.83 to 3.06 % and at tt from 0.84 to 1.64 %.
That spread feeds the worst trim combination of the bandwidth rows, whose
margin is about 0.19 MHz, so the cascode was not put into vtoi. On the
current design and the extracted ring the crossing reads 6.81 % (`make
crossings`, by hand), while the model's bandwidth rows hold there (3.263 to
5.317 MHz, phase margin 66.1°, with vtoi's measured response and the trim of
832, commit 0939197 by hand).

**The ring's frequency sensitivities.** The ring run of the jitter estimate
steps vtune and vtail by 10 mV each with the other held, and reads df/dvtune
-479 MHz/V and df/dvtail -167 MHz/V at ss in band 0. Weighted by vtoi's DC
gains from vctrl (-0.362 and +0.058), they give about 164 MHz/V, against
825 MHz/V from the band's tuning curve. The two vtoi noise paths of the
jitter estimate agree (0.85 ps from the ring run, 0.92 ps from the fitted
vtune noise), so the difference was not traced, and the model does not
weight vtail's response in by these figures. It has since been traced to the
way the steps were applied (see the ring's frequency sensitivities below).

**PFD overlap and pump charge offset.** UP and DN are both on for 555, 781
and 400 ps each cycle at tt, ss and ff, far more than the delay line alone
gives. The pump's charge offset is small at the trimmed codes (under 7 ps at
vmid), but reaches +43 ps at vctrl = 0.3 V and -396 ps at code 1 at ss. It
comes from the dump follower's offset, the UP/DN mismatch away from code 25
(where the bias copies match the arrays) and the steering switches' charge.
These cancel near code 18 only by chance, so they must be fixed together,
which was not done here.

**ff top frequency at the divider rating.** Band 0 at 1.3 V reaches 5.48 GHz
at ff. The div2 bench toggles up to 10 GHz at ff, so the margin is in the
divider, not in the plan's 5.5 GHz figure.


**2.8 GHz at ss in the fastest band.** On the extracted ring 2.8 GHz at ss
falls in band 0 near 0.85 V, so no faster band is left. The band still tunes
about ±10 % around vmid. With two cells a stage and the larger buffers the
highest frequency at ss is 3.109 GHz against the 2.9 GHz limit (3.173 GHz
before, oscillator bench at ss by hand on commit dd16563's extraction).

**The pump bench on the bare schematic.** In the schematic run of the
ring-dependent rows (commit dd16563, by hand) the pump bench at ss stopped
in its band search at band 3, where ngspice warned of a singular matrix at
buffer 2's top node before gmin stepping found the operating point. The
bench counts any such warning as a failure, so that run gave no spur. On
the extracted ring the same bench read -72.0 dBc. The warning was not
traced.

**A gradient across the ring's columns.** Stages 1 and 4 sit in the left
column and stages 2 and 3 in the right, as in the first drawing, so a linear
gradient across the columns adds straight to the quadrature error (some
0.2° for a 0.5 % step of the loads). The kit's mismatch models hold no
gradient, and no gradient run or resistance extraction was made. Placing
each stage's two cells in both columns would cancel it.

**lockdet's window spread.** Every kit cell delay grows about 2.0 times from
ff to ss at these corners (dlygate4sd1, inv_1, nand2_1, nor2_1, and2_1 and
or2_1 measured 1.90 to 2.07 times with one inv_1 of load, by hand). The
window is a difference of such delays, so it spread 2.0 to 2.1 times in every
arrangement of the first-edge gate, the both-high gate and the delay cells
that was tried. It cannot sit inside 100 to 200 ps at both ends, and reads
97.4 ps (fdiv early) at ff and 206.7 ps (fdiv late) at ss. A MIM capacitor on
the both-high node brought the spread to 1.7 to 1.8 times, but only because
the slow corner pairs the slow process with worst-case capacitors, so it was
not kept. The model takes the window measured at each corner instead.

**Default tolerances in the lockdet bench.** With ngspice's default
tolerances and a 1 ns step limit the first arrangement's window read 155 to
167 ps at tt, with the decisions mixed over 13 ps, against 118 ps with
reltol 1e-5 (by hand). The sample flop's race is decided within a
picosecond, and the default truncation error lets the edges move by more.
The bench runs with reltol 3e-4 and trtol 2, within 2 ps of reltol 1e-5.

**lockdet's load on UP and DN.** Gates on up and dn directly (nor2_2 and
and2_1) moved UP's edges about 10 ps against upb's at tt, where the PFD keeps
them within 6 ps for the pump's steering gates. One inv_1 on each line left
the worst skew at 8.7 ps at tt and ss and 6.1 ps at ff, against 4.6, 2.9 and
2.9 ps without lockdet (by hand). The pump steers on both lines, so at ss it
took 4.2 to 4.9 fC more UP charge a cycle, and the pump bench's lock offset
moved from +7.28 to -27.02 ps and its spur from -72.04 to -68.92 dBc (the
pump bench at ss by hand, with and without lockdet on UP and DN, before
commit e80f14c). Dummy inv_1 loads on upb and dnb corrected the skew but
left the ss offset at +17.67 ps in the pump bench (-11.5 ps in a review run of the pump-in-lock
deck), because the charge also follows the pulses' own edges. The fix
brings the PFD's state flops (qup, qdn) out as ports and puts lockdet on
them, ahead of the split into true and complement, so its load delays UP
and upb alike: the skew is 5.2, 3.6 and 3.5 ps at tt, ss and ff, and the
pump bench at ss reads +8.04 ps and -72.34 dBc. Every deck that loads the
PFD now carries lockdet, and the lock detector bench holds the skew to 6 ps
as a row.

**Kick counts of the impulse sensitivity run.** The ring's charge kicks are
1.5 cycles plus one count-th of a cycle apart, so only a count that is a
multiple of four spreads them evenly through the cycle: 50 kicks land on 25
phases, twice each. The kick schedule now refuses such a count. Sign-off
keeps its 20 kicks, and the sweep's jitter runs take 60.

**A whole loop shorter than its lock window.** The loop bench takes the lock
error and the power over the last 20 reference cycles, and a whole loop run
with fewer cycles stopped on an index error instead of a plain message. The
bench now refuses `--cycles` under 20.

## Lock offset and spur at ss

**What sets the pump bench's lock offset (DR53).** The offset at ss and the
spur both follow the vctrl at which the loop locks, through the switching
charge of the pump's PMOS steering pair. Leakage on vctrl is negligible, and
the pump's UP/DN current mismatch is large but does not change over the
window. Every run below is `benches/spur_trace.py` at ss, code 15, by hand
on the circuits of commit 398bffc. It runs the pump bench's own lock deck on
the schematic PFD, pump, filter, vcforce, bias and lockdet with vtoi's input
of 75.0 fF, and gives the spur at the bench's gain of 242.02 MHz/V, so that
only the pump's side moves. A positive offset is fdiv late, which adds UP
charge.

The lock run with its start vctrl moved (`spur_trace.py lock --vctrl V`):

| vctrl (V) | Offset (ps) | Charge at zero offset (fC a cycle) | 100 MHz ripple (µV) | Spur (dBc) |
|---|---|---|---|---|
| 0.55 | -18.12 | +3.388 | 540.8 | -63.68 |
| 0.80 | -1.98 | +0.441 | 148.1 | -74.93 |
| 0.8567 | +3.17 | -0.493 | 45.0 | -85.29 |
| 0.9268 (the bench's lock point) | +8.04 | -1.260 | 199.7 | -72.34 |
| 1.00 | +10.17 | -1.532 | 429.6 | -65.68 |
| 1.05 | +9.60 | -1.332 | 615.7 | -62.56 |
| 1.25 | -10.67 | +1.711 | 1651.1 | -53.99 |

At 0.9268 V the run repeats the pump bench to the last digit. The pump bench
itself (`signoff sim signoff/tekquad.toml pump --corner ss`, commit 398bffc,
extracted ring) read +8.04 ps and -72.34 dBc in 2.42 CPU-minutes, as in the
clean-clone CI run of fd401d0. The same run with one part taken out:

| Variant | At 0.8567 V | At 0.9268 V |
|---|---|---|
| As the bench | +3.17 ps, 45.0 µV | +8.04 ps, 199.7 µV |
| Without vcforce (`--no-force`) | not run | +8.10 ps, 200.6 µV |
| Dump node an ideal copy of vctrl (`--ideal-follower`) | +6.15 ps, 39.2 µV | +10.76 ps, 217.8 µV |
| Without lockdet (`--no-lockdet`) | +1.60 ps, 26.0 µV | +7.28 ps, 206.6 µV |

The pump's DC currents into a held vctrl (`spur_trace.py currents`) are
178.31 µA UP and 173.44 µA DN at 0.9268 V, 2.8 % apart, and the difference
stays between 4.79 and 4.93 µA from 0.80 to 1.05 V. With both sides off the
pump gives +0.03 nA, and the filter alone passes a few fA. With the PFD's own
pulses at zero offset into a held vctrl (`spur_trace.py held`), and one side's
steering pair parked with its current to the dump node, each side's charge a
cycle is:

| vctrl (V) | Both sides (fC) | UP side alone (fC) | DN side alone (fC) | UP side, PMOS pair at half width (fC) |
|---|---|---|---|---|
| 0.80 | +0.638 | +136.819 | -137.419 | +142.617 |
| 0.8567 | -0.535 | +135.454 | -137.461 | not run |
| 0.9268 | -1.780 | +133.901 | -137.506 | +140.696 |
| 1.00 | -2.568 | +132.640 | -137.554 | +139.457 |

At the bench's lock point the charge at zero offset splits as follows, each
part over the pump's 175.9 µA (the mean of UP and DN), with the sign that
cancels it:

| Part | Charge a cycle (fC) | Offset (ps) |
|---|---|---|
| Leakage: pump off +0.03 nA, vcforce into vctrl and vz, filter | +0.003 | -0.02 |
| UP/DN mismatch, 4.86 µA over DN's 0.808 ns | +3.93 | -22.3 |
| Switching charge of both steering pairs, the rest | -5.19 | +29.5 |
| Total | -1.26 | +7.2 |

The bench reads +8.04 ps because its search stops once three cycles lie
within its 0.2 fC window, the last at -0.136 fC. Note that the bench zeroes
the charge that the pump and vcforce deliver, so the filter's own leakage
never enters its offset. From 0.8567 to 0.9268 V the charge at zero offset
moves by -0.77 fC (+4.4 ps expected, +4.87 ps in the bench). The mismatch
moves by -0.04 µA (+0.2 ps) and the leakage by a tenth of an attocoulomb,
while in the held runs the UP side's charge falls by 1.55 fC and the DN
side's grows by 0.05 fC.

The UP side moves because its steering pair is a triode switch whose source
follows vctrl, since its gates swing down to vss, so its channel charge and
its drive change with vctrl. The NMOS pair is a saturated cascode whose
source is set by its gate at vddd, and its charge stays put. Halving the
PMOS pair's width took about a quarter of the slope away (-3.16 against
-4.18 fC from 0.80 to 1.00 V), so the channel charge is part of it. The held
deck of the UP side, run again by hand with the pump's inner nodes written
out at 0.80 and 1.00 V, shows the pair's source node resting 81 and 41 mV
above vctrl, and both slow gate edges of the pair (the dump switch's
turn-off as UP starts, the vctrl switch's turn-off as it ends) crossing
mid-supply 24 ps later at 1.00 V. How the rest of the charge divides
between the source node, the cascode and the split of the current while
both switches conduct was not traced. The dump follower is not the cause,
because an ideal one moves the offset by about as much between the two
points (4.6 against 4.9 ps). Ideal 50 ps edges in place of the PFD's
(`spur_trace.py pulses`) give +5.4 fC a cycle for 0.8 ns pulses at 0.9268 V
and a charge that rises with vctrl, so the switching charge depends on the
PFD's own edges, and the split above uses only runs with the PFD.

The redrawn ring changed nothing in the pump's path. At ss 2.8 GHz still
falls in band 0 at code 15, and only the lock point rose from about 0.857 to
0.927 V. The run without lockdet at 0.8567 V reads +1.60 ps and 26.0 µV,
close to the one-cell ring's +1.3 ps and 23.4 µV, and at 0.9268 V exactly
the first two-cell run's +7.28 ps and 206.6 µV. The rest of the gap at
0.857 V was not traced (vtoi's input capacitance on the old ring was not
rerun). lockdet on the state flops widens both pulses by about 30 ps and
adds +0.8 ps at 0.9268 V. The spur rose by less than the ripple because
vtoi's response at 100 MHz fell from 0.74 to 0.296 of its DC value.

The ripple, and so the spur, comes from the shape of the pump's switching
current around the 0.81 ns overlap, not from the offset. Its 100 MHz part is
smallest near 0.86 V and grows both ways (148 µV at 0.80 V with only -2 ps
of offset), while an 8 ps offset alone, 1.4 fC moved within the overlap,
would make about 40 µV. From 0.55 to 1.25 V the spur stays under -54 dBc at
the bench's gain, so the -32 dBc limit keeps over 20 dB of margin wherever
the loop locks in that range.

No change to the pump is proposed. The offset is the difference of the
mismatch and the switching charge, so trimming either alone moves it
further (UP matched to DN would give about +30 ps at 0.93 V if the
switching charge stayed as it is). A PMOS pair whose charge does not follow
vctrl needs its gates driven to a bias rather than to vss, so that it works
as a cascode like the NMOS pair. That was not tried, because at ss it would
leave the source cascode and array little headroom at the top of the
window.

## The ring's frequency sensitivities

**Steps in series with vtoi's outputs.** The ring run of the jitter estimate
read df/dvtune -452.8 MHz/V and df/dvtail -412.1 MHz/V at tt in band 3 at
0.7205 V (sign-off run of commit fd401d0). With vtoi's DC gains from vctrl
these add up to some 125 MHz/V, against the oscillator's 956.6 MHz/V there
(loop bench, same run). The fit printed vtune's DC gain as +0.3225, but it
stores vtune's response negated, so vtune falls by 0.3225 V per volt of vctrl.
Operating points 20 mV either side of vctrl confirm -0.3225 for vtune and
+0.0515 for vtail (by hand, tt, commit 51831db, extracted ring).

The run put each 10 mV step in a voltage source between vtoi's output and
the ring. vtoi drives vtune and vtail from high-impedance nodes, so the
ring's load and tail gates pulled vtoi's side of the source down by most of
the step, and vtoi's loops brought it back only at their own speed, some tens
of nanoseconds. In that run's waveforms the ring's vtune averaged 2.0 mV
above its earlier level in the window after its step and was still rising by
some 2 mV a nanosecond, and vtail averaged 0.6 mV up in its own window, while
the frequency change was divided by the full 10 mV. vtail's window also
held vtune's further 2.1 mV, which gave df/dvtail the wrong sign. With the
gains measured with the ring held (below), the voltages the ring actually saw
predict -5.2 and -4.5 MHz in the two windows, against the -4.5 and -4.1 MHz
read (fd401d0's waveforms, by hand).

The ring run now takes each sensitivity from two runs 10 mV either side of
the operating point with vtune and vtail held by ideal sources and vtoi left
out. It also takes vtoi's DC gains from operating points 20 mV either side of
vctrl and the oscillator's gain from two runs with vtoi driving the ring as
the oscillator bench runs it, and fails when the sum departs from that gain
by more than 10 %. The known-answer tests run the same measurement on a
synthetic ring whose sensitivities are given. The model bench's figures,
with the extracted ring and the block schematics, are below (model bench by
hand under signoff sim, tt at commit 4781355, ss and ff at commit 6d50a64).

| Corner, band, vctrl | df/dvtune (MHz/V) | df/dvtail (MHz/V) | dvtune/dvctrl, dvtail/dvctrl | Sum (MHz/V) | Oscillator, driven (MHz/V) | Oscillator bench (MHz/V) |
|---|---|---|---|---|---|---|
| tt, 3, 0.7205 V | -2654.5 | +1838.6 | -0.3225, +0.0515 | 950.7 | 951.1 | 954.2 |
| ss, 0, 0.9233 V | -1871.7 | +2424.1 | -0.3593, +0.0578 | 812.7 | 814.2 | 820.5 |
| ff, 7, 0.8548 V | -3438.8 | -568.3 | -0.2795, +0.0456 | 935.3 | 935.3 | 939.2 |

df/dvtail changes sign between these points, so vtail's path can add to the
oscillator gain or take from it.

**vtail in the model.** The fit now measures the sensitivities at the
2.8 GHz point and stores them beside vtoi's two responses. The model takes
vtoi's response as (df/dvtune Hvtune(s) + df/dvtail Hvtail(s)) normalised to
its DC value. vtail carries 9.9 %, 17.2 % and -2.8 % of the gain at DC at
tt, ss and ff. vtail lags vtune at the crossover (18.3° against 7.4° at ss),
so where it adds to the gain the phase margin falls and the -3 dB frequency
rises. The rows, against the sign-off run of commit fd401d0:

| Row | tt | ss | ff |
|---|---|---|---|
| bandwidth_min_mhz | 3.1751 to 3.1731 | 3.1016 to 3.0922 | 3.2183 to 3.2189 |
| bandwidth_max_mhz (at most 6) | 5.2403 to 5.3296 | 5.9536 to 6.1080 | 5.0813 to 5.0678 |
| phase_margin_deg | 65.16 to 64.36 | 60.03 to 58.17 | 63.15 to 63.29 |

bandwidth_high now misses at ss, at N = 28 (band 0, code 15 of the worst
trim, 6.108 MHz) and N = 20 (band 4, code 13, 6.102 MHz). The earlier 5.95 MHz
rested on vtune's response alone. The sensitivities are measured at the
2.8 GHz point only and are applied at N = 20 and 24 as well, whose bands
differ. Both are left open.

**vtoi's noise in the jitter estimate.** The larger sensitivities raise
vtoi's noise through vtune and vtail and the bias block's through vtoi. The
estimates below (same runs, estimates from simulated sensitivities and
device noise) give each share of the variance and the jitter alone.

| Figure | tt | ss | ff |
|---|---|---|---|
| Integrated jitter, ps rms (fd401d0 in brackets) | 4.89 (2.65) | 6.57 (3.00) | 3.94 (2.43) |
| vtoi, through vtune and vtail | 59.3 %, 3.77 ps | 58.0 %, 5.01 ps | 62.3 %, 3.11 ps |
| Bias block, through vtoi | 12.8 %, 1.75 ps | 21.4 %, 3.04 ps | 5.6 %, 0.93 ps |
| Ring npn13G2 pairs | 8.2 %, 1.40 ps | 5.4 %, 1.53 ps | 11.4 %, 1.33 ps |
| Ring tails | 7.3 %, 1.32 ps | 5.0 %, 1.48 ps | 8.0 %, 1.12 ps |

The jitter row (7 ps) holds at every corner, and the stretch row (5 ps)
misses at ss. vtoi's own noise (183 µV rms on vtune from 10 kHz to 50 MHz at
tt) is now the largest source. The fitted vtune noise through df/dvtune
alone gives 3.40, 3.97 and 3.27 ps, close to the ring run's vtoi share.
With vtoi's whole-load replica as well, the clean-clone CI run of commit
a241c2f reads 4.74, 6.17 and 3.69 ps, so the stretch row still misses at ss
(signoff/pending). No attempt to lower vtoi's noise has been made yet.


## CI cost

**Fitting only the bands that the search reads.** The model fit ran every
band at both window ends (39 ring runs at tt in the CI run of commit
fd401d0), although the logic's band search reads four or five bands a rate.
A first attempt, not kept, ran only the bands that the search reads, each
guessed from the nearest band already measured. At tt it needed 14 ring
runs, and the model bench took 7.44 CPU-minutes (`signoff sim` by hand on a
busy machine), but every row moved in its fourth digit and the pump code at
N = 24 went from 12 to 13 (gain counts 357 and 422 against 357 and 423).
Each ring run is timed at 50 steps a cycle of its guessed frequency, and the
frequency it reads moves with that timing: band 3 at 0.3 V read 1.3e-6
lower with a guess 2 % higher and 8.0e-5 lower with one 3 % lower, and band
8 at 0.3 V, found first with a wide range, read 8e-4 higher. The oscillator
bench guesses each band from the two before it, so a band reads as in the
full sweep only when every band below it ran as there. The fit now runs
bands 0 to the highest band that the search reads, in the full sweep's
order, and follows both ways every count within one edge of a decision. At
tt that is bands 0 to 8 in 23 ring runs, and the model bench (`signoff sim`
at tt by hand, on the tree of commit 87866b6 before its CPU print was added)
printed the same bands, codes, counts, lock times and rows as the CI run of
commit fd401d0. Run back to back in one process at tt, one ngspice at a
time on a busy machine, the band runs took 4.48 CPU-minutes for bands 0 to
8 and 7.00 for all sixteen, and bands 0 to 8 read the same in both. The
band runs alone at ss and ff (by hand, the same way) read up to band 8 in 24
ring runs and up to band 14 in 37, each band exactly as in the CI run of
commit fd401d0 (40 and 39 ring runs there), so the fit saves little at ff.

**The filter fault's cost.** The planted filter fault (the zero resistor's
legs in parallel) failed the model bench's phase margin row, so the faults
check ran the whole model bench at tt, ss and ff, about 40 CPU-minutes. The
filter bench now fits the taps, the pump, the filter and vtoi of its corner
and gives the loop model's phase margin at the loop gain that the trim aims
for, and the fault fails that row. The divider's delay was left out of that
bench, because its fit alone took 59 CPU-seconds at tt (by hand, on a busy
machine), and 0.5 ns costs about 0.6 degrees at the 3.3 MHz crossover. The
model bench's phase margin row carries it. The filter bench reads 65.95,
62.03 and 63.91 degrees at tt, ss and ff, and on the patched copy 0.22,
-0.10 and 0.36 degrees, with R fitted at 46.5, 66.6 and 31.8 Ohm
(`signoff sim` by hand, commit b40ce37 and a copy of it with the patch
applied).

**The loop bench waiting behind the mismatch samples.** The clean-clone CI
run of commit 34b6e95 took 39.1 minutes and 202 CPU-minutes on an idle
8-core machine, against 30.1 and 159 for commit 3f8682e. The new benches
added about 34 CPU-minutes: the oscillator bench's drift runs (5.5, 4.1 and
5.4 CPU-minutes at tt, ss and ff), the model bench's far end (4.1, 2.5 and
1.2), the start-up bench (2.2, 2.9 and 2.2) and its fault (330 s of wall
time, the start-up bench at three corners on one core). Sign-off starts its
runs in the order of the limits file's rows. The oscillator and model
benches held six of the eight workers for 10 to 16 minutes, and the 30 iq
and 33 buffer runs drained through the other two, so the loop bench, whose
rows come last, started only 11.6 minutes in and ended at 30.9 minutes.
Every iq and buffer run took two measuring runs, because the phase benches'
first guess at tt (band 4 at 0.98 V) predated vtoi's temperature share and
read 2.94 GHz, outside the 3 % window. With the first guesses at the
points that run reached (band 4 at 0.80 V at tt, band 0 at 0.57 V at ss),
each sample takes one measuring run (30 of 30 at tt and at ss, `signoff
sim` of the iq bench by hand, commit acbec10).

## The loop bench's pre-roll

**The preset 1.1 ps off at every corner.** In the CI run of commit fd401d0
the first pre-roll of the ten transistor cycles read the ring's 28 periods
as 10.00110 ns at tt, ss and ff. That is over the 1 ps that a tenth of the
step allows over ten cycles, so each corner ran a second pre-roll (9.99992,
10.00010 and 10.00000 ns), and each failed one cost about 3.5 CPU-minutes.
The preset came from one ring run of the oscillator bench's deck, which
stepped 6.80 ps (52.5 steps a target period, the bench's step for its guess
plus 5 %) and timed the ring's four or five periods after 20 ns. The whole deck
steps 7.14 ps (50 a period). Trapezoidal integration slows an oscillator by
an amount that grows as the square of the step (about (2πfh)²/12 for a
sine), and both steps are fixed fractions of the target period, so the
two runs differ by the same amount at every corner. The CI run's preset run
at tt (band 3 at 0.7218 V), run on to 32 ns by hand with either step, gave
the following.

| Step | 28 periods from 21.0 ns | Mean period after 20 ns, times 28 | Scatter of single periods (rms) |
|---|---|---|---|
| 6.80 ps | 10.01002 ns | 10.00988 ns | 0.057 ps |
| 7.14 ps | 10.01076 ns | 10.01080 ns | 0.013 ps |

The larger step slows the ring by 0.7 to 0.9 ps over 28 periods. At 6.80 ps
the sampling phase slides through the period, and five periods read anywhere
from 10.0094 to 10.0105 ns (times 28), depending on where they start. The
same deck at 7.14 ps at the CI run's two presets (0.72469 and 0.72501 V)
read 10.00098 and 9.99989 ns over the pre-roll's window, against 10.0011 and
9.99992 ns in the whole deck. The whole deck's other loads, its supply
meters, lockdet and vcforce therefore move the ring by 0.1 ps at most. In
the whole deck (the CI run's second pre-roll) the ring's 28 periods still
moved by -0.26, +0.06 and -0.17 ps at tt, ss and ff between 20 to 22.5 ns
and the pre-roll's window.

Fix: the preset's ring run takes the whole deck's step and times the
pre-roll's own window, 28 periods from the first edge after 21.0 ns. The run
is 31.9 ns long against 22.1 ns. The pre-roll echoed its period to six
digits, that is to 0.1 ps, and that figure sets the start offset that
correction_pct and the model take. It now echoes the period less 10 ns in
fs, to the 10 fs that meas keeps. The ten cycles ran to 148.5 ns whatever
the close, which allows for a close up to 13.5 ns after the pause. They now
end half a reference period and 0.1 ns after the eleventh reference edge
(140.7 ns at tt), so every fdiv edge that can pair with that edge is still
in the trace.

Check: `signoff sim signoff/tekquad.toml loop --corner tt --out
build/preroll-tt` at commit fb39b9c, then ss and ff at commit bee797f
(extracted ring, block schematics, one corner at a time on a machine shared
with other runs). The first pre-roll landed at every corner, 0.11, 0.00 and
0.04 ps from 10 ns over the ring's 28 periods.

| Figure | tt | ss | ff | CI run of fd401d0 (tt, ss, ff) |
|---|---|---|---|---|
| Preset steady shift | -0.107 % | -0.217 % | +0.073 % | -0.099, -0.205, +0.084 % |
| Preset vctrl (V) | 0.72495 | 0.93227 | 0.85079 | 0.72469, 0.93186, 0.85046 |
| Pre-rolls | 1 | 1 | 1 | 2, 2, 2 |
| lock_error_ps | 2.58 | 15.01 | 6.46 | 2.54, 15.00, 6.50 |
| count_error | 0 | 0 | 0 | 0, 0, 0 |
| correction_pct | 113.96 | 115.30 | 98.74 | 112.36, 116.17, 98.19 |
| power_mw | 21.417 | 18.728 | 26.066 | 21.417, 18.728, 26.066 |
| model_error_pct | 8.75 | 7.04 | 4.29 | 8.77, 7.04, 4.30 |
| CPU-minutes | 23.8 | 27.2 | 29.1 | 25.8, 28.5, 32.4 |

correction_pct moves by up to 1.6 points because the ten cycles start from
a slightly different ring offset, and because the start offset is now read
to 10 fs rather than 0.1 ps. At ff, where the preset equals the CI run's
second one, the errors are the same to 0.1 ps and only the start offset's
digits move the figure (0.04 ps a period, 0.5 points). The machine ran the
same decks 5 to 20 % slower than in the CI run (the settling run took 334,
397 and 393 s against 330, 325 and 325 s), so the CPU time saved is taken
from the CI run's own run times: the failed pre-roll (212, 202 and 243 s)
and the 7 to 8 ns of tail (35 to 54 s), less 21 to 28 s for the longer preset
run, is about 3.8, 3.6 and 4.5 CPU-minutes at tt, ss and ff.

## vtune's response to vctrl

**What makes the rise, by run.** The hand-run bench
`benches/vtoi_response.py` drives vctrl with an AC source in the vtoi
bench's circuit (bias block, vtoi and the extracted ring core in band 4) at
0.3 V, vlo, vmid, vhi and 1.3 V, and reads vtune, vtail and the slope node n
against their DC values up to 35 MHz. Its `--variant` option replaces the
copy device XMv2 by an ideal current-controlled source that copies either
the slope resistor's current alone or the slope device's whole drain
current. On the vtoi netlist of commit 8da329e at tt (bench of commit
8e7f6e2, `--vtoi` pointing at that netlist):

| Replica's copy | vtune, greatest rise and fall up to 35 MHz | vtune's lag at 3.3 MHz |
|---|---|---|
| XMv2, as drawn | +1.14 dB (vmid), -0.43 dB (1.3 V) | 3.5 to 5.0° |
| Slope device's whole current, ideal | +0.75 dB, -0.58 dB | 3.2 to 4.5° |
| Slope resistor's current alone | no rise, -3.5 to -4.4 dB | 8.6 to 9.5° |

n itself never rises (-1.1 to -2.0 dB at 35 MHz, 4.1 to 5.2° at 3.3 MHz), so
the rise is the slope node's charging current, Miller capacitor included,
carried into the replica by the copy. This confirms the reading of the
netlist under vtoi's loops. The rest of the rise (0.4 dB) comes from XMv2
and the XMk mirror. The same runs show that this charging current is also
what keeps vtune fast: without it vtune lags twice as much, because the
common-gate loop that sets vtune has its unity gain at gm of the replica
over the ring's load gates, 35 to 43 MHz at tt and 25 to 33 MHz at ss (vtoi
bench). With the same bench and netlist, vtune fell 3.6 dB by 35 MHz at
1.3 V at ss and rose 1.6 dB at vmid at ff, and the resistor-only copy at ss
fell 8.0 dB and lagged 14.5° at 1.3 V.

**What sets the -3 dB frequency at ss.** With every other parameter and the
cocotb codes of the sign-off run of fd401d0, and vtoi's response replaced by
one pole (benches/model.py's rows, by hand), the greatest -3 dB frequency at
ss is 5.74 MHz with a 25 MHz pole, 5.41 MHz with 50 MHz and 5.09 MHz with
1 GHz. The measured response at ss lags 7.4° at 3.3 MHz, as a 25 MHz pole
does, and its 1 % rise near 12 MHz adds the other 0.2 MHz to 5.95 MHz. So
the ratio of -3 dB frequency to crossover follows vtune's lag at the
crossover first. The least bandwidth at ss (3.10 MHz at N = 20, code 12) is
the crossover itself and moves by less than 0.03 MHz over all these
responses. It is set by the trim's code step, not by vtoi.

**Attempts.** Each was a copy of the netlist run through the same circuit as
the bench (by hand, tt, ss and ff, five control voltages each). The greatest
-3 dB frequency at ss comes from model/fit.py's vtoi fit on the copy with
the rest of the fd401d0 parameters and codes, which gives the sign-off
figures exactly on the unchanged netlist.

| Attempt | vtune up to 35 MHz, tt / ss / ff (dB) | Lag at ss, vmid | Amplifier margin at ff | -3 dB at ss |
|---|---|---|---|---|
| Netlist of 8da329e | +1.14/-0.43, +0.46/-3.58, +1.62/0 | 6.4° | 59.6° | 5.954 MHz |
| Miller capacitor 180 fF | +0.98/-0.28, +0.37/-2.94, +1.18/0 | 6.5° | 48.2° | 5.913 MHz |
| 150 fF | +0.87/-0.26, +0.30/-2.56, +0.90/0 | 6.5° | 41.5° | |
| 120 fF | +0.68/-0.30, +0.21/-2.15, +0.61/0 | 6.5° | 33.6° | |
| 150 fF with 5.3, 7.9, 13 or 17 kΩ | | | 36.0, 39.7, 40.8, 35.9° | |
| Replica doubled, 180 fF | +2.43/0, +2.01/-0.07, +2.16/0 | 3.9° | 48.2° | 5.580 MHz |
| Same, RC pole on XMk2's gate (19.4 kΩ, 73 fF) | +0.65/-0.10, +0.26/-2.25, +0.78/0 | 8.0° | | 6.150 MHz |
| Same, RC pole (19.4 kΩ, 150 fF) | 0/-1.68, 0/-4.24, 0/-0.77 | 10.4° | | |
| Replica 1.5 times, 242 fF | +2.04/0, +1.09/-2.48, +2.31/0 | 5.1° | | |
| Replica 1.5 times, 180 fF | +1.93/0, +1.19/-1.83, +1.88/0 | 5.1° | | 5.773 MHz |
| Replica doubled, 180 fF, pb branch 5 µA | +2.41/0, +1.95/-0.17, +2.15/0 | 4.0° | 48.7° | 5.606 MHz |
| Same, 50 or 73 fF from gp to d | +2.39/0, +1.82/-0.35, +2.16/0 | 4.1° | | |
| Same, 150 fF from gp to k | +2.47/0, +1.32/-1.20, +2.33/0 | 6.5° | | |
| Same, dref branch at 4.5 µA | +2.42/0, +1.85/-0.65, +2.25/0 | 4.1° | | |
| Replica doubled, 242 fF, pb branch 5 µA (kept) | +2.56/0, +1.61/-0.82, +2.59/0 | 4.0° | 60.2° | 5.645 MHz |

A smaller Miller capacitor moves the charging zero up and speeds the
amplifier at ss, but below about 180 fF the amplifier's margin at ff, vmid
falls under 45°, and the zero resistor does not buy it back. A pole in the
copy path that cancels the zero flattens tt and ff but adds its lag at
3.3 MHz and raises the -3 dB frequency at ss. A capacitor from gp to d or to k
loads the amplifier's output and gained nothing. Only a faster common-gate
loop cuts the lag at ss, and its speed is the replica's gm over the ring's
gate load, which the ring's second cell a stage doubled while the replica
stayed at half a load.

**The replica made one whole load.** vtoi's replica is now one load PMOS of
a ring_stage cell (16 µm, four fingers), with twice the copied V-to-I
current (XMk2 at 1:2) and twice the offset (36 µA through XMcg and XMst).
The 20 µA branch that only holds pb drops to 5 µA. vtune and vtail at DC are
unchanged within 0.1 mV over the window at tt, and vtune's DC gain from
vctrl is +0.3226, +0.3594 and +0.2796 at tt, ss and ff (+0.3225, +0.3593 and
+0.2795 before, model's vtoi fit). vtoi draws 556 µA at vmid at tt against
490 µA (by hand, operating point of the vtoi bench's circuit). The vtune
loop's unity gain is now 62 to 78 MHz at tt, 44 to 61 MHz at ss and 82 to
97 MHz at ff, against 35 to 43, 25 to 33 and 47 to 53 MHz. The figures below
are sign-off runs on commit 6441d31 (schematic of vtoi and the bias block
with the extracted ring):

| Figure | tt | ss | ff | Before (fd401d0) |
|---|---|---|---|---|
| vtoi_margin (°), `signoff sim ... vtoi` | 69.5 | 72.3 | 60.2 | 69.3, 72.2, 59.6 |
| bandwidth_min_mhz, `signoff sim ... model` | 3.1766 | 3.1090 | 3.2407 | 3.1751, 3.1016, 3.2183 |
| bandwidth_max_mhz | 4.9956 | 5.6428 | 4.9707 | 5.2403, 5.9536, 5.0813 |
| phase_margin_deg | 67.26 | 62.80 | 64.48 | 65.16, 60.03, 63.15 |
| lock_time_us | 9.96 | 10.66 | 9.60 | 9.97, 10.59, 9.68 |
| jitter_ps, estimate from simulated sensitivities and device noise | 2.810 | 3.016 | 2.611 | 2.648, 2.996, 2.429 |
| vtune's lag at 3.3 MHz, model's vtoi fit | 1.79° | 4.69° | 0.34° | 3.65, 7.37, 1.85° |
| lock_error_ps, `signoff sim ... loop` | 2.67 | | | 2.54 at tt |
| model_error_pct, loop bench | 8.42 | | | 8.77 at tt |
| vtoi's power in lock (mW), loop bench | 0.957 | | | 0.848 at tt |
| vco rows fmin_ghz, fmax_ghz, overlap, `signoff sim ... vco` | | 0.9356, 3.1093, 2.035 | 1.4822, 5.1813, 1.953 | 0.9353, 3.1091, 2.036 at ss; 1.4814, 5.1811, 1.955 at ff |

The greatest bandwidth is now at least 5 % inside 6 MHz at every corner.
vtune's response is not flat within 1 dB: it rises up to +2.6 dB near 35 MHz
at tt and ff and spans +1.6 to -0.8 dB at ss (`vtoi_response.py`, commit
8e7f6e2), against +1.6 to -3.6 dB before. The rise is the charging zero, now
ahead of a faster common-gate loop, and it brings vtune's lag at ss down. A
response flat within 1 dB to 35 MHz with less than 5° of lag at 3.3 MHz at
ss needs vtoi's poles near 70 MHz at ss in both its vtune loop (now 44 to
61 MHz) and its error amplifier, whose unity gain at ss (23 to 30 MHz) is
held down by its margin at ff, and then the charging zero cancelled. A
replica three times the old one rose 2.9 dB (tt, ff) and still lagged
3.2° at ss, vmid (by hand, copy of the netlist), and with an RC pole on
XMk2's gate (5.2 kΩ, 54 fF) it rose 2.6 dB and lagged 4.6°, because n
itself falls 2.6 to 3.9 dB by 35 MHz at ss. The least bandwidth at ss
(3.109 MHz) stays below 3.15 MHz for the reason above.

The jitter estimate rose by 0.15 to 0.18 ps at every corner, through its
shares from vtoi and from the bias block through vtoi (0.51 to 0.78 ps and
0.44 to 0.76 ps alone at tt). vtune's own noise from 10 kHz to 50 MHz hardly
moved (vtoi 183.3 to 185.4 µV rms at tt, 246.6 to 260.2 µV at ss and 146.7
to 144.0 µV at ff, model's vtune noise fit). What moved is the ring run's
df/dvtune and df/dvtail, which weight those shares: -453 and -412 MHz/V at
tt before, -736 and -694 MHz/V now (-279 and -157 to -444 and -317 MHz/V at
ss, -671 and -792 to -1100 and -1162 MHz/V at ff). That run steps vtune and
vtail by 10 mV in series with vtoi's outputs and reads the frequency one
cycle later, while vtoi's own output node is still recovering from the
charge that the ring's gates drew, so its figures follow vtoi's output
speed. This is a likely part of the gap between those sensitivities and the
band's tuning curve (see the open cases), but no run has separated it. The
model runs took 13.2, 16.3 and 17.1 CPU-minutes at tt, ss and ff on a
shared machine.

**Two more attempts at flatness, after the filters below.** A capacitor
from vctrl into the replica's drain d, meant to take back the copied
charging current, made the rise worse: with 0.3 and 0.6 pF vtune rose up
to +4.04 and +5.84 dB at tt, +4.31 and +6.97 dB at ss and +3.32 and
+4.49 dB at ff. A capacitor from vctrl into k, the copy's diode, gave
+2.42 and +2.96 dB at tt, +1.03/-2.52 and +1.34/-2.27 dB at ss and +2.91
and +3.59 dB at ff with 0.15 and 0.3 pF (`vtoi_response.py` with `--vtoi`
on copies of the netlist of commit 7d2df96, by hand). Neither was kept, and
either would also have loaded vctrl like a larger C2. vtune's response is
still not flat within 1 dB. It stays on signoff/pending with its best figure.

## The ripple capacitor at ss

**Failure.** With vtoi's whole-load replica and vtail weighted into the
model, the clean-clone CI run of commit a241c2f read bandwidth_high
5.825 MHz and bandwidth_low 3.099 MHz at ss, 2.9 % and 3.3 % inside the
limits. The crossover itself spans one pump code step (3.099 to 3.341 MHz
at ss), so both ends can only clear 5 % if the -3 dB frequency stays under
about 1.68 times the crossover. It was 1.74 times at ss, against 1.47 at tt
and 1.41 at ff.

**Cause.** At ss rsil is at the top of its spread (R fitted at 4306 Ω), and
with C2 at 2.5 pF (2.86 pF fitted) the third pole sat at 12.9 MHz. It lagged
about 14° at the crossover, twice what vtune and vtail together add there.
The failure notes under vtune's response to vctrl followed vtoi's lag alone.

**Runs.** The model's rows with C2 scaled in the fitted parameters of the
CI run of a241c2f, with that run's codes (benches/model.py's corner rows,
by hand, trim constant 820):

| C2 against the fit | Least bandwidth, tt / ss / ff (MHz) | Greatest bandwidth, tt / ss / ff (MHz) | Least phase margin at ss |
|---|---|---|---|
| 1.0 (2.5 pF drawn) | 3.175 / 3.099 / 3.242 | 5.081 / 5.825 / 4.960 | 60.9° |
| 0.8 | 3.207 / 3.146 / 3.269 | 4.951 / 5.724 / 4.919 | 63.4° |
| 0.6 | 3.237 / 3.189 / 3.300 | 4.803 / 5.523 / 4.895 | 66.1° |
| 0.5 | 3.252 / 3.208 / 3.317 | 4.725 / 5.388 / 4.898 | 67.6° |
| 0.4 | 3.267 / 3.226 / 3.336 | 4.644 / 5.233 / 4.919 | 69.1° |

A smaller C2 lowers the greatest bandwidth and raises the least, because
the third pole's lag both crowds the -3 dB point and trims the loop gain at
the crossover.

**Fix.** C2 is now 1.25 pF (C1/C2 = 60). The filter bench fits 1.363,
1.489 and 1.236 pF at tt, ss and ff and puts the third pole at 39.6, 25.3
and 64.0 MHz. The trim constant stays at 820. The trim study's best
constant with C2 halved is 848, which leaves both ends 0.31 MHz inside over
the three corners, but 820 already holds both more than 5 % inside. The
model bench at ss (`signoff sim` by hand on commit fd144d5) reads 3.2045
and 5.4162 MHz, a phase margin of 67.27° and a jitter estimate of 5.79 ps
against 6.17 ps, from less peaking. The pump bench at ss on the same commit
reads a ripple of 323 µV and a spur of -63.72 dBc, against -67.9 dBc with
2.5 pF. The plan's C1/C2 of at least 30 still holds.

## vtoi's noise and the jitter stretch goal

**Failure.** The jitter estimate at ss was 6.17 ps against the 5 ps
stretch goal, with vtoi's own noise 54.6 % and the bias block's noise
through vtoi 23.3 % of the variance (CI run of commit a241c2f).

**Cause.** An ngspice .noise run of the model's vtune noise deck at ss
(whole oscillator with bias block, vctrl held), integrated from 1 to
50 MHz, gave 236 µV at vtune and 109 µV at vtail. Its device summary named
XMs2, the current source of the common-gate reference, first, ahead of the
V-to-I copy (XMv, XMv2, XMk) and the replica. The summary's per-device
figures for the PSP devices did not add up to the total in any way that was
tried, so only their order was used. Three paths carried the bias block's
noise straight into the ring. The mirrors from ibias set the 36 µA offset
into vtune, the reference of the common-gate loop and the vtail
amplifier's tail. XMcg's gate followed XMs2, XRd and XMg2, and the replica's
drain follows that gate. The vtail amplifier holds the replica's drop at
vswing, so vswing's noise went into the tails.

**Fix.** Three RC filters that feed gates only, each 100 kΩ of rppd and
4 pF of cap_cmim, with the corner near 400 kHz: one on the mirror gates
(XMbp, XMs2, XMst, XMt3), one between XMg2 and XMcg's gate, and one on
vswing into XM32. At ss the noise deck reads 199 µV at vtune and 72.7 µV at
vtail from 1 to 50 MHz. The filters carry no current, so vtoi's DC points
do not move. benches/vtoi_response.py at ss reads vtune within +1.58 and
-0.95 dB and lags of 3.8 to 6.5° at 3.3 MHz, as before within 0.2°, and
vtoi_margin reads 72.3° at ss and 60.08° at ff (`signoff sim` by hand). The
model bench at ss (`signoff sim` by hand on commit 7d2df96) reads a jitter
estimate of 4.92 ps, with vtoi's own noise 62.7 % and the bias block's
through vtoi 6.9 % of a smaller variance. With 400 kΩ in each filter the
noise deck read 198.9 and 71.6 µV, so the larger resistor was not kept. It
would also settle four times more slowly after enable.

**Not run: the filters' settling after enable.** Each filter's time constant
is 0.4 µs, and the logic gives the bias and the ring 1 µs (BIAS and RING)
plus 16 settling cycles before its first band count, by which time each
filter node is still some 5 % of its step short. No run starts vtoi and the
ring from enable on transistors. The loop benches start from an operating
point and the model's lock time takes vtoi as settled, so neither would
show a first search count that the filters move. The start-up bench has run
it since (see Start-up from enable).

**rhigh in the filters failed an operating point.** The filters were first
drawn with rhigh (100 kΩ in 36 µm). In `make sweep`'s jitter run at the
ff, 1.71 V, 110 °C crossing with bcs passives, the divider deck of the model
fit found no operating point from either start of the npn13G2 thermal nodes
(ngspice stopped on the bandgap's XQ3). The same deck converged with vtoi
as it was before the filters, with the filters' capacitors left out, with
the common-gate filter left out, and with rppd in place of rhigh. With rppd
the divider decks of tt, ss, ff and the four crossings converged from a
zero thermal start (by hand, each crossing's sign-off netlist with vtoi
replaced), and the noise deck at ss read the same 199.5 and 72.8 µV. The
filters use rppd, as the rest of vtoi does.

## Start-up from enable

**Failure.** The start-up bench (benches/startup.py) runs the bias block,
vtoi, the extracted ring with its buffers, first divider, dummy and strobe
load, the loop filter and the force from bias_en rising, on pll_ctrl's
timing: BIAS and RING with force low, then force high at vmid for the 18
settling cycles of the first SEARCH step, so the first count opens 1.18 µs
after bias_en in band 8. vctrl starts at 0 V, as after power-up. The bench
was run by hand (`python3 benches/startup.py --corner C`) on commit 5ad2f76,
before the switches, with vtoi and the bias block as schematics and the
ring extracted. Each voltage below is the distance from vtoi's settled
value at the vctrl that the force had reached. The error is the ring's
frequency at the first count against its settled frequency at that band and
vctrl, from df/dvtune and df/dvtail measured in the same bench, and the
spacing is that of the adjacent bands nearest 2.8 GHz at vmid.

| Corner | vtune (mV) | vtail (mV) | ibf, g2f, vsf (mV) | Error (%) | Spacing (%) | Share of the spacing | Whole ring from that state |
|---|---|---|---|---|---|---|---|
| tt | -543.4 | +48.4 | -89.2, +824.0, +52.3 | +56.08 | 11.28 (bands 3, 4) | 4.97 | 3.202 GHz |
| ss | -550.2 | -201.8 | -156.2, +1060.3, +113.6 | +31.73 | 5.11 (bands 0, 1) | 6.21 | no oscillation (4 mV swing) |
| ff | -731.2 | +93.1 | -44.2, +529.4, +24.7 | +87.44 | 4.75 (bands 6, 7) | 18.40 | 4.762 GHz |

**Cause.** Each of vtoi's three gate filters (100 kΩ and 4 pF, 0.4 µs)
starts from its power-down level, ibf near 0 V and g2f and vsf near vdda.
While g2f is high XMcg is off, so XMst holds vtune at 0 V, which turns
every load PMOS fully on. At ss the ring then does not oscillate at all, and
at tt and ff it runs 56 to 87 % fast, far outside a band spacing. With the
three filter resistors replaced by 1 Ω in a scratch copy of vtoi, the bench
reads 0.037 of the spacing at tt, so at tt the filters alone explain the
slow start. At ss they do not: the bias block reaches its final current only
about 0.7 µs after bias_en there, past the end of BIAS at 0.5 µs, and with
the filters shorted g2 (XMg2's diode, which carries XCgf) is still 37 mV
and vswing 9 mV above their settled values at the first count, and the
bench reads 0.266 of the spacing at ss.

**Fix.** A switch across each filter resistor, closed while the new vtoi
input bypass is high. pll_ctrl's filter_bypass drives it high through BIAS
and RING, so each filter node follows its source while the bias comes up
and holds its final value when the switch opens. ibf and g2f get a
transmission gate of 4 µm devices, because ibf sits near 0.8 V and g2 moves
from near vdda to 0.45 to 0.65 V. vsf, 0.35 V under vdda, gets a 2 µm PMOS.
A level shifter from the 1.2 V input drives the gates from vdda. On commit
ce14118 the bench reads:

| Corner | vtune (mV) | vtail (mV) | ibf, g2f, vsf (mV) | Error (%) | Spacing (%) | Share of the spacing | Whole ring from that state | CPU-minutes |
|---|---|---|---|---|---|---|---|---|
| tt | -4.1 | +1.7 | +0.2, -1.3, -3.1 | +0.459 | 11.26 | 0.041 | 2.122 GHz | 2.18 |
| ss | -24.2 | -13.1 | -0.7, +135.7, +23.7 | +1.131 | 5.10 | 0.222 | 1.514 GHz | 2.28 |
| ff | +1.2 | +0.9 | -0.8, -1.4, -1.1 | -0.177 | 4.74 | 0.037 | 2.494 GHz | 2.14 |

The CPU-minutes were taken with a load of four to five on the 8-core
machine. `signoff sim signoff/tekquad.toml startup --corner tt` on commit
888b400 read 0.0407 in 2.10 CPU-minutes at a load of about 2.5. Before the
switches the bench took 2.12, 2.63 and 2.42 CPU-minutes. The whole ring
run accepts a drifting frequency, because at ss vctrl is still rising
during it.

**Still slow at ss.** With the switches the first count at ss read 0.222 of
the spacing, against the row's 0.1. When the switches opened at 1.0 µs, g2
and vswing were still settling from the late bias start (g2 with XCgf on it
is slew-limited by XMs2's 18 µA), and g2f and vsf then kept that error
behind their 0.4 µs filters. A run by hand with bypass held high through the
first count still read 0.143, and with the filters shorted 0.266, so a
longer bypass alone would not have mended ss.

**vctrl at the first count.** The force is powered by force itself and
closed its output switches on the same edge, the first of SEARCH. From
vctrl at 0 V it left vctrl at 1.067 V at tt, 0.686 V at ss and 0.846 V at
ff at the first count, and in a run by hand at tt with vctrl started at
vmid it still reached 1.07 V at 1.15 µs and 0.911 V at the count, because
its input pairs pull the selected tap up as they power on. Against band 8
settled at vmid the first count then read +9.10 % at tt (0.81 of the
spacing), -2.81 % at ss (0.55) and +1.40 % at ff (0.30). The search judges
every count as if vctrl sat at vmid, so this error is a start-up fault as
well, and the row now takes the comparison at vmid as its figure. The
comparison at the vctrl reached, which is vtoi's and the ring's part, is
printed beside it.

**Force from the start of RING.** pll_ctrl now asserts force with vsel at
vmid from the first cycle of RING, so vcforce has 50 cycles to start and
to settle C1 and C2 from 0 V before the search. In the bench run by hand
at ss on commit c9b17f0 (`python3 benches/startup.py --corner ss`, BIAS
still 50 cycles, 2.59 CPU-minutes), vctrl and vz both read 0.8051 V at the first count, 0.8 mV above the
settled vctrl with the tie to vmid, so vcforce settles them in time and
needs no change. The count still read +4.96 % against vmid (0.972 of the
spacing) and +4.93 % against the vctrl reached (0.967). g2f was 135.9 mV
and vsf 23.6 mV high as before, but with vctrl at vmid rather than 0.686 V
the same g2f error moved vtune by -62.0 mV in place of -24.2 mV.

**Longer BIAS.** The bias block's late start is the cause at ss, so BIAS
was lengthened and the bench's long transient rerun alone at ss for each
length, by hand with BIAS_CYCLES set in the call (force from RING's start,
RING 50 cycles). The shares below use the
settled point and the sensitivities of the run above, which do not depend
on the timing (1.5438 GHz, -1246.3 MHz/V on vtune, +966.3 MHz/V on vtail,
spacing 5.104 %). Each run took 0.44 to 0.60 CPU-minutes.

| BIAS (cycles) | First count (µs) | vtune (mV) | vtail (mV) | g2f (mV) | vsf (mV) | Share against vmid |
|---|---|---|---|---|---|---|
| 50 | 1.18 | -62.0 | -0.7 | +135.9 | +23.6 | 0.972 |
| 70 | 1.38 | -13.4 | -2.5 | +43.1 | +10.6 | 0.181 |
| 80 | 1.48 | -6.9 | -2.0 | +24.0 | +7.0 | 0.084 |
| 100 | 1.68 | -1.8 | -1.2 | +7.0 | +3.3 | 0.014 |
| 150 | 2.18 | +0.3 | -0.3 | -0.2 | +0.7 | 0.009 |

80 cycles meets the row but not the aim of 0.05, so BIAS is now 100 cycles,
which adds 0.5 µs to every lock from enable and none to a restart. A
faster start of the bias block itself, and a bypass held longer, were not
tried. On commit f6eba30, `signoff sim signoff/tekquad.toml startup` reads
0.0027 at tt, 0.0139 at ss and 0.0088 at ff (the datasheet's Start-up
section gives the rest), and vctrl sits within 0.4 mV of vmid at the first
count at every corner.

## Temperature drift in the calibrated band

**Failure.** pll_ctrl searches the band and trims the pump once, so the loop
must hold lock in that band when the die warms or cools afterwards. The
oscillator bench's drift_margin (the least distance of the needed vctrl from
the 0.3 and 1.3 V ends, over N and both directions between -40 and 110 °C)
read -84.4, -51.1 and +82.2 mV at tt, ss and ff against 50 mV on the circuit
of commit 13a5966 (extracted ring, schematic blocks, `signoff sim` by hand;
tt with the bench of commit be6efa5, ss and ff with that of ea16438, which
differs only in the guess of the first run at the far end). The design
review's estimate of about -5 mV at ff was not reproduced.

| Margin (mV), N and the end where the band was kept | tt | ss | ff |
|---|---|---|---|
| 20, kept at -40 °C | 175.9 | 170.8 | 132.9 |
| 20, kept at 110 °C | 135.9 | 70.8 | 201.4 |
| 24, kept at -40 °C | 69.8 | -51.1 | 160.1 |
| 24, kept at 110 °C | 134.4 | 46.4 | 129.3 |
| 28, kept at -40 °C | -84.4 | -45.2 | 129.1 |
| 28, kept at 110 °C | 59.0 | -4.0 | 82.2 |

**Cause.** Every current in vtoi comes from the bandgap, so the load
conductance at a given vctrl barely moves with temperature while the ring
itself slows. By hand, band 4 at vmid fell 14.5 % from -40 to 110 °C at tt
and band 1 17.6 % at ss. The fast bands drift most, which fits the ring's
own device capacitance being a larger share of their load, but which devices
slow the ring was not traced.

**Fix.** A share of the replica current that rises with temperature is drawn
from d, vtoi's replica drain, which the common-gate loop holds 0.35 V below
vdda. It adds to the 36 µA offset and leaves the slope current, and so the
gain, alone. A temperature coefficient in the slope resistor was ruled out,
since it scales the gain while the pump code stays the one set cold. The
bias block's PTAT core current would have needed a new port on bias and
vtoi in every deck, so the term is made inside vtoi. "By hand" below means
one band at vmid at both ends of the corner's process and supply, and the
noise is vtune's from 1 to 50 MHz in the model's vtune noise deck at ss
(199.7 µV before).

| Attempt | What and why | Figures | Run, commit |
|---|---|---|---|
| 1 | Sixteen npn13G2 on d, their bases 89 mV below a diode at 80 µA (3 µA in 30 kΩ, 4 pF), for a share that grows exponentially with temperature | 16, 44 and 93 µA at -40, 27 and 110 °C at tt; drift by hand -1.1 % (tt), -7.5 % (ss, band 1), +4.2 % (ff, band 7); noise 264 µV, led by the level shift's resistor and current source; jitter 7.31 ps at ss | by hand and the model bench at ss, not committed |
| 2 | rsil (274 µm) from vdda to d and rppd from d to vss, so rsil's 3100 ppm/K across the fixed 0.35 V takes less out of the offset as the die warms | 74 µA more at 110 than at -40 °C at tt; drift by hand -1.1 % (tt), -6.2 % (ss), +1.9 % (ff); noise 200.5 µV | by hand, not committed |
| 3 | The same with 238 µm of rsil, for 85 µA | drift_margin 348.0 mV (tt) and 298.8 mV (ss); the 0.78 mS on d beside XMcg slowed the vtune loop (lag at 3.3 MHz 7.5 to 9.2° against 3.8 to 6.5° at ss, benches/vtoi_response.py); model bench at ss 3.185 and 5.955 MHz, 63.3°, 5.71 ps | vco and model benches, commit 931509b |
| 4 | The resistors behind a cascode, XMtc, whose gate is on vdda, so they no longer load d, and its gate voltage's own coefficient adds to rsil's | 14, 43 and 75 µA at -40, 27 and 110 °C at tt (5 to 52 µA at ss, 29 to 104 µA at ff); lag 4.3 to 7.0° at ss; noise 198.9 µV; figures below | vco, vtoi and model benches, commit c2834b0 |

Attempt 4 is kept. Its figures, from `signoff sim` by hand on commit
c2834b0 (the ff model bench on 587319e, below):

| Margin (mV), N and the end where the band was kept | tt | ss | ff |
|---|---|---|---|
| 20, kept at -40 °C | 477.2 | 461.7 | 382.1 |
| 20, kept at 110 °C | 484.0 | 405.6 | 409.8 |
| 24, kept at -40 °C | 448.0 | 304.5 | 370.3 |
| 24, kept at 110 °C | 405.6 | 190.9 | 392.5 |
| 28, kept at -40 °C | 393.5 | 310.5 | 407.2 |
| 28, kept at 110 °C | 475.2 | 163.2 | 393.7 |

| Figure, `signoff sim` by hand | tt | ss | ff |
|---|---|---|---|
| Lowest frequency (GHz), at most 1.805 here | 1.302 | 1.072 | 1.579 |
| Highest frequency (GHz), at least 3.045 here | 4.313 | 3.387 | 5.397 |
| Band overlap, at least 0.21 here | 1.710 | 1.704 | 1.807 |
| vtoi_margin (°), at least 45 | 69.5 | 72.3 | 60.08 |
| Bandwidth, least (MHz), at least 3.15 here | 3.158 | 3.125 | 3.306 |
| Bandwidth, greatest (MHz), at most 5.7 here | 4.648 | 5.270 | 4.839 |
| Phase margin (°), 71.1, 67.4 and 66.7 before | 71.2 | 67.6 | 66.8 |
| Jitter, estimate (ps), 4.30, 4.96 and 3.45 before | 3.84 | 4.85 | 3.40 |

The least bandwidth at ss, 3.125 MHz, meets the row's 3 MHz but not the 5 %
guard of 3.15 MHz. It is the trim's low case at N = 20, where the count
difference at ss now rounds to code 13. The clean-clone CI run of commit
34b6e95 read it again, 3.1245 MHz. **Fix:** the trim constant moved from
820 to 825 (logic description, trim), the middle of 824 to 826, which the
trim study on that run's fitted parameters gives as 3.225 to 5.571 MHz over
tt, ss and ff. The model bench at ss (`signoff sim` by hand on the tree of
this change) reads 3.348 and 5.571 MHz, a phase margin of 67.3° and a lock
time of 10.82 µs. The highest
frequency at ff rose from 5.181 to 5.397 GHz, because XMtc already draws
29 µA at -40 °C at ff, which the dividers must still pass. vtune's
flatness up to 35 MHz (benches/vtoi_response.py by hand) reads +2.49 and
-0.02 dB at tt, +1.51 and -1.35 dB at ss and +2.55 and -0.02 dB at ff,
against +2.53 and -0.02, +1.58 and -0.95 and +2.56 and -0.01 dB before.

**The divider deck's operating point at ff.** With attempts 3 and 4 the
model bench at ff stopped in the fit's divider deck: gmin and source
stepping failed from both thermal starts (0 and 0.5 K), at the first
divider's npn13G2. The same deck converged with vtoi as before, and failed
again with vtoi as before plus only a 1 MΩ rppd from vdda to vss inside
vtoi, or from d or k to vss, and with the thermal nodes at 0.7 to 2.5 K,
gminsteps or srcsteps at 100 or rshunt at 1 GΩ. With `.options klu` it
converged with no stepping, with and without attempt 4 (by hand, the deck
of the failed run cut to 20 ps). The failure follows the sparse solver's
pivot order rather than the circuit, so the fit now runs such a deck a
third time with KLU when both starts fail (commit 587319e). Noise decks
keep the sparse solver. The loop bench's decks were not run with attempt 4,
and whether they meet the same failure at ff is not known.

## Supply pushing of the temperature share

**Failure.** XMtc's gate sits on vdda and its source resistor XRsk runs from
j to vss, so the temperature share of the offset current follows vdda
through about 1/XRsk (2.1 kΩ). Band 4 at vmid at tt, vdda moved from 1.75
to 1.85 V with vctrl held (two ring runs each through the oscillator bench's
Bench class, by hand), read 2.5728 and 2.5614 GHz on commit 13a5966, a
pushing of -0.114 GHz/V (-0.08 % per % of supply), and 2.7766 and
2.8272 GHz on commit c2834b0, +0.507 GHz/V (+0.33 % per %). The pushing is
about half the oscillator gain at 2.8 GHz, so supply noise inside the loop's
bandwidth moves vctrl by about half as much, and a supply that moves 5 %
after calibration moves the lock point by some 45 mV.

**Status.** Not mended. No row holds the pushing and the jitter estimate
takes no supply noise. A share referenced to the bandgap on both sides, for
example the bias block's PTAT core current or a difference of its rppd and
rsil currents, would remove the vdda term, at the cost of a bias port in
every deck. It belongs with the quieter tuning path, whose changes to vtoi
come next.
