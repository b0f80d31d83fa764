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

**Stop and resume in a stand-in run.** The bench stops the transient with the
loop open, predicts the next fdiv edge and moves the reference and enable
edges there, then resumes. With the behavioural oscillator and the real
dividers, ngspice failed to converge at the stop point and later at the
operating point, so the intermediate swap stages with real dividers and a
behavioural oscillator did not complete. The full transistor loop does not
use stand-ins and ran through.

**CPU time.** The plan expected 430,000 steps in 30 minutes. The measured
cost is about 27 ms a step with roughly 560 PSP MOSFETs, 60 npn13G2 and 90
r3_cmc resistors, at four Newton iterations a step, so the 0.8 µs closed-loop
run at tt took 68 CPU-minutes. Tolerances, `bypass`, gear and KLU did not
change the iteration count. The band search was moved onto the oscillator
bench's smaller circuit and the separate start-up run was folded into the
closed run with stop and resume, which saved about 8 minutes. The run is
still over the 30-minute budget, so sign-off runs the transistor loop at tt
alone and the other corners run through `make loop`.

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

## Cases still open

**Oscillator gain spread at ff, 110 °C and 1.71 V.** At this crossing the gain
varies by 7.3 % over the control window (852 to 967 MHz/V), against the ±5 %
aim. The V-to-I mirror's two drains sit at different voltages. A 2 µm mirror
length cut it to about 4 % but halved the V-to-I unity gain at ss, so it was
not kept; a cascode on the copy device is the next attempt.

**ff top frequency at the divider rating.** Band 0 at 1.3 V reaches 5.55 GHz
at ff. The div2 bench toggles up to 10 GHz at ff, so the margin is in the
divider, not in the plan's 5.5 GHz figure.

**Loop at ss not settled in 70 cycles.** `make loop CORNER=ss` (band 1,
pump code 18) overshot to -347 ps and then crept from -90 to -74 ps over
the last 30 cycles, so its lock error is 83.8 ps. vctrl ended 30 mV below the
preset, because the preset comes from the oscillator bench's circuit with an
ideal bias, and the loop then walks vctrl through the filter zero's 225 ns
time constant. A preset taken from the loop's own bias, or a longer run, is
the next attempt.

**Tail fault not caught at ff.** The planted tail slip (each tail sized for
the whole ring) fails the tail margin at tt and ss, but at ff and -40 °C the
patched ringcell deck finds no operating point, and a crash is no catch. It
stays in as a listed miss. A second planted slip, the load resistors drawn a
decade short, fails the cell gain at every corner without a crash.

