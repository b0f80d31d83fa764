Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who were given only the specification, the plan and the limits. They
worked concrete cases through it and reported the faults below, each with a
failing case. A second reading of the plan and specification added the cases
R1 to R3. After the first transistor loop, its netlists, benches and runs
were read as a design review, and the revised plan was given to one
reviewer with only the specification, the plan, the limits and the measured
figures (DR10 to DR23). When the ring core was drawn and the ring and
buffers were changed for mismatch, the changed parts went to one more
reviewer with only the specification, the plan and a page of the changes,
who worked by hand and ran no simulator (DR24 to DR30). The drawn ring's
landing was then read again with its netlists, loop decks, waveforms and a
whole CI run on a clean clone, with review runs of the loop bench and of
`make loop` at points outside CI's, and the revised plan went to one fresh
reviewer with only the specification, the plan and the measured figures
(DR31 to DR40). When the ring and buffers were changed again for matching and
the ring was drawn a second time, the change and its measured figures went
to one more fresh reviewer with only the specification and the plan, who ran
no simulator (DR41 to DR50). A reading of the two-cell ring and vtoi's loops on
main at commit d206c20 added DR51 to DR54. When the lock detector and the logic's
flow were added, those parts went to one more fresh reviewer with only the
specification and the plan, who ran small decks of the PFD, lockdet and pump
(DR55 and DR56). Work on the loop's bandwidth margins and the jitter
estimate added DR57 and DR58. The plan's part beyond the specification went to
one more fresh reviewer with only the specification, the plan and the measured
figures, who also ran the oscillator bench at both temperature ends of each
corner (DR59 to DR65). The table gives the fix and the test or run that covers each
finding, and the last column says what has been run on the current design
and where it came from.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR1
     - A bank spanning 1.55 to 3.7 GHz at tt gives at least 1.93 GHz at the
       bottom at ff and -40 °C, and about 3.0 GHz at the top at ss and 110 °C,
       so both range rows fail. The ff top exceeds the 4.5 GHz divider rating.
     - high
     - The bank covers at most 1.45 GHz and at least 4.0 GHz at tt with
       estimated wire loads, each band tunes at least 18 % at every corner,
       and the dividers and the fdiv counter work up to about 5.5 GHz and
       280 MHz.
     - Rows range_low and range_high at every corner (vco bench); the div2
       bench at ff up to 5.5 GHz.
     - Run on the schematic with the oscillator bench, now fed by the bias block and loaded by the real next stages, in the sign-off run of commit 453472d: the lowest frequency is 1.58 GHz (ff) and the highest 3.44 GHz (ss), and at tt the bank spans 1.26 to 4.35 GHz. The div2 bench toggles at 5.5 GHz (and 10 GHz) at ff, -40 °C. On the extracted ring, in the sign-off run of commit c17733d, the lowest frequency is 1.514 GHz (ff) and the highest 3.173 GHz (ss), and at tt the bank spans 1.20 to 4.16 GHz; the top at ff is 5.40 GHz.
   * - DR2
     - With 3 kΩ, 50 pF and 2 pF the zero moves to 1.73 MHz at ff, and the
       sampled phase margin falls to 54.7°.
     - high
     - C1/C2 of at least 30 with the zero placed for the ff resistor
       (3 kΩ, 75 pF, 2.5 pF), the pump current referenced to rsil, and the
       phase margin computed at each corner's passives with the trim error.
     - Row phase_margin at every corner, and a model test at ff with the
       pump code one and two steps off the trimmed code.
     - The filter is built with these values, and the fit measures R = 3.0 kΩ, C1 = 75.2 pF and C2 = 2.61 pF at tt. The model bench gives a phase margin of 66.2° at tt, 63.4° at ss and 63.1° at ff at the worst trim combination (sign-off run of commit 453472d). The model test with the pump code one and two steps off runs in pytest (tests/test_model_loop.py).
   * - DR3
     - A one-sided binary band search keeps a band that cannot reach the
       target (band b at 3.00 GHz, b+1 at 2.78 GHz at vmid, target 2.80 GHz).
     - high
     - Keep the nearer of the two bracketing bands, both already counted;
       set cal_fail when the target count is outside the chosen band's vlo
       and vhi counts; 64-cycle counts.
     - cocotb cases with the band grid shifted across one spacing; row
       lock_time.
     - The logic bench (`benches/logic.py`) shifts the band grid across one spacing in four steps at each rate, with the tt, ss and ff parameter files; all 32 cases pass in the sign-off run of commit 453472d. The loop bench's own search also keeps the nearer bracketing band.
   * - DR4
     - A cmlbuf output high at vdda saturates div2's lower clock pair; an
       emitter-follower shift leaves -0.10 V for the tail at ss and -40 °C.
     - high
     - A common-mode resistor in all four cmlbuf loads drops the output
       about 0.4 V, identically on every stage.
     - The div2 bench driven by the real cmlbuf at ss, -40 °C and 1.71 V and
       at ff, -40 °C, up to the ff top frequency, reporting toggling, the
       clock pair's Vbc and the tail's drain voltage.
     - Run on the schematic with `benches/div2.py`: at ss, 1.71 V and -40 °C the worst clock-pair Vbc is 0.35 V and the lowest tail drain 0.21 V, and both dividers toggle from 1.4 to 5.5 GHz. The clock is AC-coupled inside div2, because the 0.4 V drop alone left a Vbc of 0.69 V.
   * - DR5
     - With vctrl on the load PMOS gates the tuning curve is strongly
       nonlinear, so the gain measured as a chord differs from the local gain
       at lock by more than the bandwidth window allows.
     - high
     - vtoi turns vctrl into a current that sets the load conductance through
       a triode replica and scales the tail with it.
     - The vco bench prints the gain at five points of the window; a model
       test checks the trimmed crossover against the local gain.
     - The oscillator bench with the bias block gives a gain spread of 0.53 % at tt, 2.26 % at ss and 1.36 % at ff, and 5.85 % at the ff, 110 °C, 1.71 V crossing, which is listed in the failure notes. The model's worst trim combination takes the local gain at its extremes between vlo and vhi.
   * - DR6
     - At a 4.2 MHz crossover the closed-loop -3 dB frequency is 6.2 to
       6.8 MHz, which fails the bandwidth row as datasheets read it.
     - medium
     - The bandwidth figures take the least and greatest of both the
       crossover and the -3 dB frequency; the crossover target is 3.5 MHz.
     - Rows bandwidth_low and bandwidth_high.
     - The model bench prints the crossover, -3 dB frequency and peaking for each N. At the worst trim combination the least and greatest of them are 3.30 and 5.31 MHz at tt, 3.19 and 5.67 MHz at ss, and 3.41 and 5.56 MHz at ff (model, sign-off run of commit 453472d). The -3 dB frequency is 1.46 to 1.64 times the crossover, which DR16 follows up.
   * - DR7
     - Two 128-cycle gain counts give the gain to ±13 %, and a ladder tap
       cannot settle 52 pF to half a count in 0.16 µs.
     - medium
     - 192-cycle gain counts, and a buffer in vcforce that is powered only
       during calibration.
     - A cocotb and model case with opposite ±1-count errors; the vcforce
       bench at ss reading vctrl 160 ns after each force step.
     - The vcforce bench at ss reads 0.82 mV (vlo) and 0.78 mV (vhi) of error 160 ns after each step, on the schematic. The cocotb cases with opposite count errors on the two gain counts pass, and the model's worst combination includes one count at each end.
   * - DR8
     - Nothing returned the logic to calibration after a rate write or a
       band drift with temperature.
     - medium
     - A rate write, or a loss of lock that persists for 64 cycles,
       restarts the sequence at the band search with the bias left on.
     - A cocotb case that locks at N = 20, writes N = 28 and expects lock
       within 15 µs; a model case that moves the band 2.5 % after lock.
     - The cocotb case that locks at N = 20, writes N = 28 and must lock again within 15 µs passes (8.7 µs with the first parameter set). The model case that moves the band 2.5 % after lock is not built.
   * - DR9
     - The current-steering pump draws 2 × Icp × vdda at all times, the
       whole of its budget line.
     - low
     - The budget line is 3.5 mW and the total 25.3 mW.
     - Row power at tt with the highest pump code.
     - The power row is met at tt on transistors (17.9 mW from the ten transistor cycles at the trimmed pump code 16, sign-off run of commit 453472d). A static operating-point check of the pump alone (a hand deck, not committed) put code 31 at 1.54 mW against 1.37 mW at code 25, so the margin holds; the loop was not run at code 31.
   * - R1
     - Four binary counts from code 8 never count band 0. Slow silicon with
       band 1 at 2.75 GHz and band 0 at 3.09 GHz at vmid fails calibration
       at 2.8 GHz although band 1 is only 50 MHz away.
     - high
     - When the search ends between codes 0 and 1, count band 0 as well and
       keep the nearer band. The extra count fits in the lock-time margin.
     - A cocotb case with that band grid, which must lock without cal_fail.
     - The cocotb case with band 1 at 2.75 GHz and band 0 at 3.09 GHz at vmid locks at 2.8 GHz without cal_fail, and a second case with band 0 the nearer one keeps band 0 (logic bench).
   * - R2
     - A frequency-count lock detector cannot see a loop that slips a cycle
       every 2 µs with vctrl at its limit, nor the 50 ps lock criterion.
     - high
     - A phase-window detector on the PFD's UP and DN with an output to the
       logic. Lock after consecutive cycles inside the window, and loss of
       lock on repeated slips even when they are not consecutive.
     - A cocotb case with the output 0.5 % slow, which must report loss of
       lock; a transistor case of the window detector.
     - The cocotb case with the output 0.5 % slow and vctrl at its limit sets lol 0.15 µs after the shift (logic bench). The logic takes lock from lockdet's inwin. lockdet is built of kit cells and placed on the PFD's UP and DN in the top level. Its bench reads every judged cycle right at tt, ss and ff, and the model in cocotb uses the window that bench measured at each corner (lock detector bench, commit 8aee8eb).
   * - R3
     - Count errors of one on each gain count, code rounding and a local gain
       10 % below the mean take the crossover to 2.92 MHz, and the row
       samples only one trim result.
     - medium
     - Hold the gain to ±5 % over the control window, and compute the
       bandwidth and phase-margin rows at the worst combination of count
       error, code rounding and control voltage.
     - The vco bench's gain spread; the model's bandwidth rows at the worst
       combination.
     - The model bench computes the bandwidth and phase-margin rows at the worst combination of one count at each end, the logic's own rounding and the local gain over the control window (model/trim.py). See DR16 for the figures.
   * - DR10
     - The whole transistor loop costs about 27 ms a step, 68 CPU-minutes at
       tt and 82 at ff, so lock on transistors cannot run at every corner
       under sign-off, and CI took 66 minutes with tt alone.
     - high
     - The specification's two-run substitute at every corner: a settling
       run with the oscillator and dividers behavioural and fitted at that
       corner, and ten reference cycles on transistors. `make loop` keeps the
       whole loop.
     - Rows lock_typical, lock_every_corner, lock_count, lock_correction and
       model_agreement at tt, ss and ff (loop bench); `make loop` at ss.
     - Both runs ran at tt, ss and ff in the sign-off run of commit 8500805 in a clean clone (schematic). Settling run: 2.3, 33.1 and 5.7 ps over the last 20 of 100 cycles. Ten transistor cycles: count error 0 at every corner, 120, 152 and 119 % of the step removed, 17.9 mW at tt. The model agrees within 7.9, 9.3 and 10.1 % at tt, ss and ff. The stand-in's fdiv edge is now fitted to the divider bench's; with the earlier fixed 55 ps edge the settling run read 16.9, 41.8 and 8.7 ps (sign-off run of commit 453472d). `make loop CORNER=ss`, by hand on an earlier design state (before the preset's settled timing and the thermal nodeset): 32.8 ps over the last 20 of 80 cycles, 75 CPU-minutes; not run again. `make sweep` now runs the whole loop at tt, ss and ff at 2.8 GHz (140 cycles at ss) and at tt at 2.0 and 2.4 GHz, and records the cycle from which the error stays under 50 ps. On commit 1ae7dfd, whose lock detector still sat on UP and DN (DR55), it read 19.00, 35.10 and 22.89 ps at tt at 2.8, 2.0 and 2.4 GHz and 1.22 ps at ff, and the ss run was stopped at cycle 90 of 140 at -46.6 ps. On commit 9a76313 it read 20.47, 16.85 and 20.31 ps at tt at 2.8, 2.0 and 2.4 GHz, 11.94 ps at ff and 3.85 ps at ss over the last 20 of 140 cycles, under 50 ps from cycle 44 there (Long sweeps).
   * - DR11
     - The oscillator bench fed vtoi from an ideal 20 µA and vswing and
       loaded stages 2 and 4 with 20 fF, so the range rows and the loop's
       preset were not those of the product (30 mV off at ss).
     - high
     - The oscillator bench is cut from the top level: the bias block feeds
       every current and vswing, stage 2's buffer drives div2 and stage 4's
       the dummy, and I and Q see the strobe path's 60 fF.
     - Rows range_low, range_high and band_overlap at every corner; the ten
       transistor cycles' measured start.
     - The range rows were run again with this bench in the sign-off run of commit 453472d in a clean clone (schematic): lowest 1.584 GHz (ff), highest 3.441 GHz (ss), overlap at least 1.63. The ten transistor cycles measured the ring in the whole loop 0.03 % from the bench's preset at tt and 0.15 to 0.18 % (4.8 to 6.5 mV) at ss and ff, so those corners needed a second pre-roll. The remaining difference is the bench's short settle and window, and is listed in the datasheet.
   * - DR12
     - The planted tail slip gave no operating point in the ringcell deck at
       ff and -40 °C, so the fault was not caught there.
     - medium
     - The deck reaches an operating point for any tail width: 1 TΩ rshunt,
       gmin then source stepping and a supply ramp as the last resort, and
       each AC gain point checked against the DC sweep.
     - Fault ring_tail_triode at every corner.
     - On patched copies with `signoff sim` (by hand) the tail margin reads -126 to -256 mV at tt, ss and ff at -40 and 110 °C, with no crash, and the load fault reads a gain of 0.69 to 1.16. The clean deck keeps its figures. In the sign-off run of commit 453472d the clean deck ran at every corner and temperature, and the faults check caught both ring slips, the filter slip and the logic slip.
   * - DR13
     - 2.8 GHz needs band 1 of 16 at ss, and an extracted ring runs slower.
     - medium
     - Remove the fixed 15 fF per node first, then the bank switches' off
       capacitance, if the extracted ring misses range_high at ss.
     - range_high at ss on the extracted ring.
     - The ring is drawn and extracted. The first drawing (one npn13G2 a side, 15 fF a node) read 3.286 GHz at ss, by hand. The buffers' mismatch fix then cost the ring about 14 % in speed, and the fixed 15 fF a node was removed as this row's first remedy, together with a second npn13G2 a side; the redrawn ring reads 3.173 GHz at ss in the sign-off run of commit c17733d (extracted ring). The switches' off capacitance was not touched.
   * - DR14
     - vtoi's amplifiers sit inside the loop, and the lock transient creeps
       back with the filter zero's time constant, so a model without them
       mispredicts peaking and settling.
     - low
     - The model includes vtoi's measured response and the zero, and prints
       the time to settle within 50 ps.
     - model_agreement at every corner.
     - The model takes vtoi as one pole fitted below its peak (101 MHz at tt, 53 MHz at ss, 158 MHz at ff) and prints 0.39 to 0.40 µs to settle within 50 ps at tt (sign-off run of commit 8500805). vtune's response peaks at 1.9 to 2.1 times its DC value at tt and ff, which the pole leaves out and the failure notes list. The model agrees with the settling run within 2.6, 3.7 and 2.7 % of the 1 ns step at tt, ss and ff in the sign-off run of commit 453472d in a clean clone (schematic). In the sign-off run of commit 8500805, with the model's charge offset from the open run and the stand-in's edge fitted to the divider's, it agrees within 2.7, 2.3 and 1.8 % with the settling run and 7.9, 9.3 and 10.1 % with the ten transistor cycles, where the transistor loop falls faster than the model at every corner; that remaining difference was not traced.
   * - DR15
     - `make loop` ran over an hour and printed nothing on the way.
     - low
     - It prints the phase error and vctrl every ten reference cycles.
     - Read in a run of `make loop`.
     - Read in `make loop CORNER=ss`, which printed a line every ten cycles with the phase error, vctrl and the CPU time so far.
   * - DR16
     - With the -3 dB frequency at 1.6 to 1.75 times the crossover, the
       bandwidth rows leave the crossover only about ±5 %, less than the
       trim's own errors.
     - high
     - The gain counts count both fdiv edges, which halves their
       quantisation, and the trim constant was set from the model's trim
       study to 856.
     - Rows bandwidth_low, bandwidth_high and phase_margin at the worst trim
       combination at tt, ss and ff.
     - The model measures the ratio at 1.46 to 1.64. With rising-edge counts bandwidth_low read 2.94 MHz at tt and 2.87 MHz at ss. The trim study's attempts are in the failure notes. With both edges the rows read 3.19 to 5.67 MHz over the corners (model, hand runs on the committed parameter files). Measured again in the sign-off run of commit 453472d in a clean clone (schematic): 3.297 to 5.306 MHz at tt, 3.193 to 5.674 MHz at ss and 3.410 to 5.558 MHz at ff, with a phase margin of at least 63.1°.
   * - DR17
     - The ten transistor cycles started at the settling run's vctrl begin
       where the fitted oscillator, not the ring, makes the target, and 1 mV
       leaves about 10 ps at the tenth edge.
     - high
     - One fdiv period of open-loop pre-roll from a known divider state
       measures the ring's own error, vctrl is corrected and the pre-roll run
       again while it is over 2 mV, and the model starts from the measured
       error.
     - model_agreement and lock_correction at tt, ss and ff.
     - In the sign-off run of commit 453472d the pre-roll found the ring 1.07 mV from the preset at tt (no correction) and 6.51 and 4.76 mV off at ss and ff, corrected in one more pre-roll each. The cause was the oscillator bench timing the ring within its first 2.5 ns, before it settles (failure notes); the loop bench now times the preset once more after a 20 ns settle, and in the sign-off run of commit 8500805 the ring started 0.31, 0.36 and 0.37 mV from the preset at tt, ss and ff, with one pre-roll each. The model starts from the ring's measured frequency. An early version added the measured error to the corrected curve and missed by 65 %; the failure notes record it. The pre-roll now stops at 32 ns, not 42, and the loop closes at the next fdiv edge that leaves 3 ns, which shortens each run by about 20 ns of 165. A ring run at the solved preset, to take out the three-point fit's error, was tried by hand at tt and ff and dropped: it moved the preset by +2.7 and +2.8 mV, while the whole loop's ring needed -1.4 and -7.4 mV from there, so the difference is between the oscillator bench and the whole loop, not in the fit.
   * - DR18
     - Ring cycles counted between fdiv edges are exactly N whenever the
       dividers work, so a count reads 0 for an open loop 1 % off.
     - medium
     - count_error counts ring cycles between reference edges 1 and 11 from
       interpolated crossings, less 10 N. correction_pct is net of the
       open-loop drift.
     - A test of the count on known traces, and lock_count at every corner.
     - tests/test_loopcheck.py runs in pytest: a locked ring reads 0, a ring 0.2 % off either way reads 1, a wrong ratio reads 10 or more, and an open loop 0.2 % off reads a correction of 0. lock_count reads 0 at tt, ss and ff in the sign-off run of commit 8500805 in a clean clone (schematic), with the unrounded difference +0.225, +0.291 and +0.213 cycles.
   * - DR19
     - The ten transistor cycles alone take 14 to 17.5 CPU-minutes, and the
       plan's caps came to 192 of 200 CPU-minutes before several benches.
     - medium
     - Band search, preset and fits share one set of ring runs in the loop
       bench, and every bench prints its CPU time.
     - Each bench's CPU time in the closing note.
     - CPU time in the sign-off run of commit 453472d in a clean clone (schematic): the loop bench took 26.9, 32.2 and 37.4 minutes at tt, ss and ff against the 25 planned, the oscillator bench 4.3, 10.7 and 5.5 against 6, and the model bench 5.2, 11.0 and 6.6 against 6. In the sign-off run of commit 8500805, with one pre-roll at every corner and the shorter pre-roll, the loop bench took 25.7, 26.5 and 28.6 minutes, still over the 25 planned, the oscillator bench 5.2, 11.5 and 6.8 and the model bench 6.6, 12.1 and 8.6 (the oscillator bench did not change, so some 20 % of spread comes from the machine's load). Device evaluation at 110 °C costs about twice as much as at 27 °C, which the plan did not allow for.
   * - DR20
     - Four stages in a row leave the crossed return on o4 about 16 fF longer,
       some 3.5° of quadrature error.
     - medium
     - Equal wiring on every stage output, a 2 × 2 ring or the order 1, 4,
       2, 3.
     - Row quadrature of the ring core, and iq_error.
     - The ring core is drawn as a 2 × 2 ring at a 56 µm pitch with an 8 µm stub on stage 4's outputs, and each output carries 16.0 to 16.4 fF of extracted wiring. The quadrature row reads 0.018, 0.001 and 0.032° at tt, ss and ff on the extracted ring, and iq_error 4.885° worst over 30 samples at tt, in the sign-off run of commit c17733d.
   * - DR21
     - With loop_en low the PFD gives no pulses, so a plain window reads in
       lock during calibration and through a recalibration.
     - medium
     - Lock counters run only while monitoring, every restart clears lock and
       the history, and lockdet reports outside without both pulses.
     - cocotb cases: lock low through calibration and dropping at a rate
       write.
     - Both cases pass in the logic bench, and every lock case also checks that lock is never high with loop_en low. lockdet reads outside in the cycle of a missing fdiv edge and the one after it, and in every cycle with the PFD disabled, at tt, ss and ff (lock detector bench, commit 8aee8eb).
   * - DR22
     - `make loop CORNER=ss` overshot to -366 ps and held near -85 ps while
       about 18 fC a cycle entered vctrl apart from the pump's phase charge.
     - high
     - The source was found with a pump deck in lock-like pulses
       (benches/pump_lock.sp): the pump's net charge at ss is -0.12 fC a
       cycle, and the 18 fC was the loop pulling C1 back from the 30 mV
       preset error of DR11. The preset now comes from the product's own
       bias and loads.
     - model_agreement, lock_every_corner and ref_spur at ss; the settling
       run at ss against `make loop` at ss.
     - The pump-in-lock deck was run at tt, ss and ff and at the crossings (by hand). The settling run at ss ended near -36 ps (41.8 ps over its last 20 cycles, sign-off run of commit 453472d) and `make loop CORNER=ss` near -27 ps (32.8 ps, by hand); neither shows the -85 ps plateau. With the stand-in's fdiv edge fitted to the divider's, the settling run at ss ends near -28 ps (33.1 ps, sign-off run of commit 8500805), so it now agrees more closely with `make loop`, which was not run again. A charge offset when the pump's arrays were switched on at release was found on the way and fixed by enabling them with the bias. The reference spur row is not built.
   * - DR23
     - When gmin and source stepping both fail, ngspice falls back to a
       transient operating point that need not honour `.ic`, and a loop run
       then reports a lock error from a slipping acquisition.
     - high
     - Every loop run checks its own start (vctrl at loop close within 2 mV
       of its preset, the open-loop fdiv period within 0.5 % of the
       reference, and 2 mV of vctrl for the ten transistor cycles) and fails
       plainly, and any stepping failure in its log fails the run.
     - A test of the start check on a deck whose preset is missed; the
       operating point at every band and rate at tt, ss and ff.
     - tests/test_loopcheck.py runs a deck whose leak pulls vctrl from its preset, and the check fails it. After the pump's arrays moved to bias_en, `make opsweep` (by hand) found 7 of 16 bands at ff and 2.0 GHz failing gmin and source stepping at -40 °C (an npn13G2 self-heating node reaching NaN), with the fallback leaving vctrl at 0.346 V. Every loop deck now starts the npn13G2 thermal nodes at zero rise and, when stepping still fails, runs once more from the fallback solution's thermal nodes (failure notes). `make opsweep` then converged at every band and rate at tt, ss and ff (144 points and the settling deck at each corner, one point at the second start), by hand on this design.
   * - DR24
     - The second npn13G2 a side in the ring adds about 10.6 fF a node and
       the four-unit buffers some 12 fF, so removing the 15 fF a node cannot
       win back the speed. The estimate put the highest frequency at ss near
       2.98 to 3.02 GHz, and under 2.9 GHz with 3 fF more wire, with 2.8 GHz
       at the top of band 0.
     - high
     - None beyond the change: the estimate was checked by simulation first.
     - range_high at ss on the extracted ring; the band search at ss in the
       loop and model benches with cal_fail low.
     - On the redrawn ring (two npn13G2 a side, no fixed 15 fF, four-unit buffers) the oscillator bench reads 3.173 GHz at ss in the sign-off run of commit c17733d (extracted ring), so the estimate of 2.98 to 3.02 GHz was pessimistic and range_high holds with about 9 % to spare. 2.8 GHz at ss does fall in band 0, near 0.85 V: pll_ctrl in the model bench chose it without cal_fail, and the loop bench's own search found the same band. The failure notes keep the band 0 case open.
   * - DR25
     - The wire from each ring_core port to its buffer lies outside the
       extracted cell and in no netlist once ring_stage lost its estimated
       wire loads.
     - medium
     - None needed: cmlbuf's schematic carries 3 fF of estimated wire on
       each input (and 5 fF on each output), which the review did not have.
     - The vco bench and the phase benches, which simulate the extracted
       ring with the buffers' schematics.
     - Read in spice/cmlbuf.sp. The buffers are not drawn, so the 3 fF is an estimate.
   * - DR26
     - The extracted capacitances and the 3.29 GHz at ss predate the second
       npn13G2 a side, so the drawn stage no longer matched its schematic.
     - medium
     - Redraw and re-extract ring_core with the change, and run every ring
       figure again on it.
     - LVS of ring_core in its own configuration; every ring row on the
       extracted ring.
     - ring_core was redrawn with the change; LVS matches 148 devices, and every ring row ran on the new extraction in the sign-off run of commit c17733d (each output 16.0 to 16.4 fF of wiring, 1009 fF in all).
   * - DR27
     - The I/Q and duty cycle spread comes from npn13G2 area offsets, whose
       voltage grows with absolute temperature (383/300 at 110 °C). Scaled
       from the tt figures the worst sample would read 4.7 to 5.0° and a
       duty cycle down to 48.1 % at ss, with the mismatch run only at tt.
     - high
     - The locked rows run their 30 samples at tt. A run at ss with the same
       seeds is needed before the margin is known.
     - iq.phase_error_deg and buffer.duty_pct with 30 samples at ss.
     - Not run: the sign-off rows hold their samples at tt, and a 30-sample run at ss (about 16 CPU-minutes) was not made in this round. It stays an open case in the failure notes.
   * - DR28
     - The CPU budget was not recounted for the new benches: the ring noise
       run in the model bench (and again under the model fault), the phase
       benches' samples and the extra npn13G2 put a sign-off run at 220 to
       256 CPU-minutes, over the 200 allowed.
     - medium
     - Recount from the measured CPU time of every bench, and cut the
       largest items.
     - The CPU time that every bench prints in the sign-off run.
     - Over budget. CPU-minutes in the sign-off run of commit c17733d: loop bench 32.0, 32.8 and 37.7 at tt, ss and ff, model bench 14.5, 26.1 and 17.4 (the ring noise run 3.5 to 4.1 of it), vco bench 9.2, 21.5 and 11.4, iq and buffer about 7 each for 30 samples, pump 2.4. Not cut in this round. That run shared the machine with other simulations. The CI run of commit b7eee56, on an otherwise idle machine, took 108 CPU-minutes and 27.6 minutes in all: loop bench 13.9, 14.1 and 17.1, model bench 4.8, 10.6 and 6.1, vco bench 3.1, 8.3 and 3.6, iq and buffer 2.6 each for their samples, pump 0.9 (datasheet, CPU time). The model bench at ss is still over its 6 CPU-minutes.
   * - DR29
     - The spur was measured with 2.8 GHz in band 1 at 0.8 V, before the
       ring and buffers changed.
     - low
     - The pump bench finds its own band and vctrl at its corner on the
       current ring.
     - pump.spur_dbc at ss.
     - The pump bench searched band 0 at 0.857 V at ss on the extracted ring and read -79.6 dBc (sign-off run of commit c17733d). With the lock search's charge taken from ngspice's integ() (failure notes, crossings) it reads -83.0 dBc there in the sign-off run of commit b7eee56, and -51.7 to -58.3 dBc at the four crossings (`make crossings`, by hand).
   * - DR30
     - The 100 Ω emitter resistors of the buffer are short rppd, whose
       mismatch adds about 1.2 mV of offset beside the pair's 1.8 mV.
     - low
     - None: the effect is inside the measured spread.
     - The buffer bench's mismatch run.
     - Inside the duty cycle and I/Q figures of the sign-off run; the resistors were not lengthened.
   * - DR31
     - Outside sign-off the make targets include the bare ring schematic,
       which carries no wire load since the ring was drawn: `make loop` at
       tt picks band 5 at 0.785 V where the extracted ring needs band 4 at
       0.981 V, and band 2 at ss where the extracted ring needs band 0.
     - high
     - Every make target that simulates the ring runs the extracted ring, and
       its first line says which ring it runs.
     - `make loop` at tt, ss and ff on the extracted ring; the sweep records,
       each naming the ring.
     - Fixed. benches/run_deck.py includes the extraction that `make extracted` takes through `signoff sim` into build/extracted/ whenever signoff/tekquad.toml gives ring_core a layout, fails when it is missing, and prints the ring on the first line (tests/test_run_deck.py). `make loop` at tt, ss and ff (by hand, commit 7694f0e) picked band 4 at 0.9816 V, band 0 at 0.8567 V and band 7 at 0.7581 V, as sign-off's extracted ring does, and `make opsweep` and the loop bench's hand runs at 2.0 and 2.4 GHz name the extracted ring.
   * - DR32
     - At a point outside CI's, at ff, the ten transistor cycles' operating
       point failed in gmin stepping, source stepping and the transient
       operating point (trouble at the bias block's npn13G2 xq3), so the
       fallback of DR23 had no solution to start from.
     - high
     - The loop decks reach their operating point at every band and rate at
       tt, ss and ff on the extracted ring, mended at the cause.
     - `make opsweep` on the extracted ring for both loop decks at every band
       and rate; the loop bench at 2.0 and 2.4 GHz at every corner.
     - Fixed at the cause. The first `make opsweep` on the extracted ring failed 9 bands at ff and N = 20: with the counter's clock held low every TSPC output floats on its 1 TΩ shunt, and at -40 °C Newton failed. The loop decks now hold the counter's outputs as well, and the second sweep converged at all 144 points and the settling deck at every corner at the first start (failure notes, operating points). The sweep counts a second start as a failure. The loop bench at 2.0 and 2.4 GHz at every corner is in the datasheet (loop verification).
   * - DR33
     - vtune's response to vctrl peaks at 1.52, 1.30 and 2.53 times its DC
       value near 100 MHz at tt, ss and ff (2.9 at another rate at ff), so
       one of vtoi's loops has some 25° of margin, and peaking at vtune
       cannot judge all three loops.
     - high
     - Each of vtoi's loops keeps at least 45° of phase margin, measured by
       breaking it in an AC run at five control voltages, at tt, ss, ff and
       the crossings, and the model takes the measured vtune and vtail
       responses.
     - A vtoi bench printing each loop's least margin; the bandwidth and
       phase margin rows again at ss.
     - Fixed. The vtoi bench (benches/vtoi.sp) breaks each loop at a probe by double injection; the first compensation left the error amplifier 32.5° at ff. With 242 fF and 10.5 kΩ the least margin is 60.8°, 65.5° and 57.5° at tt, ss and ff (row vtoi_margin, signoff sim) and 57.5° and 63.6° at the two crossings (by hand). The peak that remains is the slope node's charging current in the replica's copy (failure notes). The model takes vtune's measured response as a rational fit, and vtail's is fitted and stored but not weighted in. With it bandwidth_high read 6.04 MHz at ss, and the trim constant moved from 856 to 832.
   * - DR34
     - I/Q error and duty cycle under mismatch have no margin: two 30-sample
       draws at tt each held one sample at 4.75 and 4.89° against 5°, and
       the offsets grow with absolute temperature at ss.
     - high
     - Design to a sigma of about 1.2° at tt on the extracted ring with more
       unit devices and a larger swing, paid from the power headroom.
     - iq and buffer with 30 samples at ss and 200 at tt, printing the sample
       sigma; the locked 30-sample rows.
     - Fixed. A variance split on the extracted ring put 65 % of the I/Q variance on the ring pairs and 26 % on the buffer pairs. Each stage is now two ring_stage cells (four npn13G2 a side) and each buffer has eight a side. `make mismatch` on the redrawn ring with the iq bench timing both edges gave a worst of 4.060°, a sample sigma of 1.242° at rising and 1.172° at falling edges, and a duty cycle of 48.73 to 51.39 % over 200 samples at tt, and 3.135° and 48.84 to 51.34 % over 30 at ss (datasheet, I/Q; failure notes). The tap swing was not raised (failure notes give why). `make sweep` ran both benches again on commit 2eb3e55, 200 samples at tt and 30 at ss with the same seeds, and gave the same figures (Long sweeps).
   * - DR35
     - `make loop` under `signoff sim` would print nothing until it ends, and
       a bench's `minutes` is a wall-clock time-out that the whole loop can
       pass on a busy machine.
     - medium
     - `make loop` keeps its progress lines and no short time-out.
     - A run of `make loop CORNER=ff` read for its first line, a line every
       ten cycles and the figures.
     - Fixed. `make loop` runs benches/loop.py directly on the extracted ring with no time-out. Its run at ff (by hand, commit 7694f0e) printed the ring on its first line, a progress line every ten cycles and the figures at the end.
   * - DR36
     - The CPU budget was judged from a CI run on a busy machine, where the
       same benches took 2 to 2.6 times the CPU time and the run took
       75 minutes.
     - medium
     - Judge the budget from an idle run, and make the final CI run of a
       change with nothing else running.
     - Every bench's CPU time from an idle CI run in the closing note.
     - The CI runs of commits b7eee56 and c2c4a1b in clean clones were made with nothing else running: 27.6 minutes and 108 CPU-minutes, and 29.2 minutes and 115 CPU-minutes (datasheet, CPU time). The run of commit 0939197, with the whole loop at tt, took 50.1 minutes and 140 CPU-minutes.
   * - DR37
     - The PFD holds UP and DN both on for 555, 781 and 400 ps each cycle at
       tt, ss and ff, far beyond its delay line's design.
     - low
     - lockdet judges the difference of UP and DN, never their widths; the
       overlap is shortened only when a row or the jitter needs it.
     - lockdet's deck at tt, ss and ff.
     - lockdet clocks its sample with the first pulse's delayed edge and samples whether both pulses are high, so the overlap does not enter. Its window measured 139.6 and 144.4 ps at tt, 197.2 and 206.7 ps at ss and 97.4 and 102.1 ps at ff (fdiv early and late) with the overlap unchanged (lock detector bench, commit 8aee8eb).
   * - DR38
     - The fit and code files that `make model` reads have no prerequisites,
       so after a block or pll_ctrl changes it prints rows for the old
       netlist and codes.
     - low
     - Both depend on spice/, rtl/ and the drawn ring.
     - Change a block, run `make model`, see it refit.
     - Fixed. The parameter file depends on spice/, the extracted ring and model/fit.py, and the codes file on the parameter file, rtl/ and the logic bench; `make -n model` after a block's change shows the fit, the cocotb run and the model running again.
   * - DR39
     - The whole transistor loop at tt took 25.6 CPU-minutes in a review run,
       under the specification's 30 minutes a corner, so at tt the whole
       loop itself should give the lock row.
     - medium
     - At tt the loop bench runs the whole loop on the extracted ring for
       lock_typical and lock_every_corner, beside the ten transistor cycles;
       the two runs stay at ss and ff.
     - lock_typical from the whole loop at tt in the sign-off run.
     - Measured and not taken into sign-off. In the idle CI run of commit 0939197 the loop bench ran the whole loop at tt on the extracted ring beside the ten cycles: lock_typical 10.43 ps, the model against it 6.38 %, but 31.9 minutes of wall time (about 30 CPU-minutes by its progress once the other benches had ended), over the specification's 30 minutes a corner, and the CI run took some 50 minutes. Sign-off therefore keeps the two runs at every corner. The whole loop stays in `make loop` (tt, ss and ff by hand: 10.43, 42.24 and 9.30 ps) and in `make loop-two LOCK_RUN=whole`.
   * - DR40
     - At a crossing the pre-roll accepted a start 1.9 mV of vctrl off, a ring
       drift of some 60 ps over the ten cycles against an 80 ps step, and
       model_agreement read 28.6 %.
     - high
     - Start the ten transistor cycles so that the ring's own drift stays
       under a tenth of the step, and run the loop bench at both crossings.
     - The loop bench at ss with -40 °C and at ff with 110 °C and 1.71 V;
       model_agreement at every corner.
     - Fixed, with a different cause. The ten cycles now start only when the ring's own drift over them is under a tenth of the step (loopcheck.drift_tolerance and open_drift, tested on traces with a known drift). At ss and -40 °C that alone left model_agreement at 27.99 %, because the pre-roll timed fdiv while the dividers' delay still settled from its held start. The pre-roll now times the ring's own last N cycles, and the loop bench at both crossings (by hand, commit 0939197) meets every row, model_agreement 7.18 % and 5.26 % (datasheet, loop verification; failure notes).
   * - DR41
     - I/Q and duty cycle at ss were not measured when the change was read,
       and a tt sigma of 1.24° scaled by 383/300 gives about 1.6° at ss,
       where a 30-sample draw would pass 5° with some 5 % chance.
     - high
     - Run 30 samples at ss on the extracted ring and print the sigma and
       mean beside the worst; add a third cell a stage if the ss sigma is
       over about 1.45°.
     - `make mismatch CORNER=ss`.
     - Run. On the redrawn ring (commit dd16563, by hand) 30 samples at ss gave a worst of 3.135°, a sigma of 1.523° at the rising edges and 1.231° at the falling edges, and a duty cycle of 48.84 to 51.34 % (sigma 0.49 and 0.51 %). A third cell was not added, so the margin at ss rests on this one draw of 30 samples.
   * - DR42
     - vtune and vtail now drive twice the gate capacitance, which moves
       vtoi's poles, and the loop's bandwidth and trim were not rerun.
     - high
     - Rerun vtoi's three loops at every corner and the model's bandwidth
       and phase margin rows.
     - vtoi_margin, bandwidth_low, bandwidth_high and phase_margin at tt, ss
       and ff.
     - Run in the sign-off run of commit 6f3d646: vtoi's least loop margin 69.2, 72.2 and 59.6° at tt, ss and ff. With the trim constant of 832 the model read 6.14 MHz at ss, so the constant moved to 820 (failure notes), and the run gives 3.10 to 5.95 MHz and a phase margin of at least 60.0°. The crossings were not run.
   * - DR43
     - The ring has twice the devices and extracted nodes, so every bench
       that simulates it costs more, and the CI budget was not measured.
     - medium
     - Measure every bench's CPU time on an idle machine.
     - The CPU time each bench prints in the idle CI run.
     - Measured, and over the aim. In the CI run of commit 6f3d646 the loop bench took 18.0 to 21.4 CPU-minutes a corner, the model bench 8.9 to 22.2 and the oscillator bench 6.1 to 18.4, and the whole run about 52 minutes against about 30. Most of the cost at ss was the oscillator bench's nodeset, from which Newton failed at ss and ff (failure notes); with it kept only where Newton converges, and the band sweep's two ends run side by side, the CI run of commit ef86bf6 took 39.8 minutes and 158 CPU-minutes, the model bench 9.0 to 12.0 and the oscillator bench 5.9 to 8.5 CPU-minutes (datasheet, CPU time). The run of commit 118151c, with the same benches, took 47.9 minutes and 188 CPU-minutes, every bench some 20 % slower. Still over about 30 minutes, because sign-off starts the loop bench after the mismatch samples and runs the filter fault's model bench two corners at a time. A filter fault on a cheaper bench was not done.
   * - DR44
     - The iq bench timed rising edges only, and a pair's offset moves the
       rising and falling crossings apart, while the strobe uses both edges.
     - medium
     - Take the worse of the rising-to-rising and falling-to-falling errors,
       with tests of a delay (both edges alike) and of a duty error (the two
       edges opposite).
     - tests/test_phases.py; the iq bench in sign-off and in `make mismatch`.
     - Fixed. The iq figure is the worse of the two edges and the bench prints both lags; the tests cover a delay, a duty error on either output and both together.
   * - DR45
     - The two recorded attempts differ by about one standard error of a
       60-sample sigma, and they ran on the bare schematic, so they alone do
       not show that eight devices a side in the buffers pay.
     - medium
     - Compare the buffer variants on the extracted ring with more samples,
       or show the mechanism.
     - The variance split and the fit of each sample's error on its drawn
       areas (failure notes).
     - Partly. The fit explains the buffer pairs' share to 0.01°: their offset term falls by the square root of two, and the term from the I and Q buffers' total areas doubles in sensitivity at half the current density. Eight a side at 1.8 mA and four a side with the wider resistors were not run.
   * - DR46
     - At half the current density a device the buffers are slower, and
       stage 2's buffer clocks the first div2 up to the fastest band at ff.
     - medium
     - Run div2 behind the new buffer at ff in band 0.
     - A transient of the phase bench's circuit at ff, band 0, 1.3 V.
     - Run by hand: the ring at 5.184 GHz and div2's output at 2.591 GHz (ratio 2.0007). The ff crossing at 110 °C and 1.71 V, which is slower, was not run.
   * - DR47
     - Power was estimated, not measured, and the ring now runs about
       2 mA more at tt.
     - low
     - Measure power at tt in lock.
     - power at tt.
     - Measured: 21.4 mW at tt in the sign-off run of commit 6f3d646 (18.2 mW with one cell a stage).
   * - DR48
     - The jitter estimate and the spur were not rerun after the ring's
       current and gain changed.
     - low
     - Refit the ring's noise and sensitivity and rerun the spur at ss.
     - jitter and reference_spur in the sign-off run.
     - Run in the sign-off run of commit 6f3d646: the jitter estimate reads 2.65, 2.99 and 2.43 ps at tt, ss and ff (3.64, 4.04 and 3.37 ps before), and the spur at ss -72.0 dBc (-85.0 dBc before), with 207 µV of 100 MHz ripple against 23 µV, because the loop now locks in band 0 at 0.93 V.
   * - DR49
     - Stages 1 and 4 sit in one column and 2 and 3 in the other, so a
       linear gradient across the columns adds straight to t2 + t3 - t1 - t4
       (a 0.5 % step of the loads is some 0.2°), and random mismatch does not
       model it. Equal extracted capacitance does not show equal resistance.
     - low
     - Place each stage's two cells in both columns, or run the ring core
       once with a gradient, and extract resistance once.
     - ringosc with a gradient; an RC extraction.
     - Open. The columns are those of the first drawing; neither the gradient run nor an RC extraction was made.
   * - DR50
     - The band plan, the preset, the codes and the planted faults all hang
       on the ring, which changed at every corner.
     - medium
     - Rerun the oscillator bench at every corner, the cocotb codes and the
       model's lock time, and check that every fault still applies and is
       caught.
     - range_low, range_high, band_overlap, lock_time and the faults in the
       sign-off run.
     - Run in the sign-off run of commit 6f3d646: lowest frequency 1.481 GHz at ff, highest 3.109 GHz at ss, least overlap 1.947, lock from enable at most 10.68 µs. In that run the ring tail fault was not caught, because the ringcell deck started only four of the buffer's eight thermal nodes a side at zero rise and found no operating point at tt and 110 °C on the faulted copy. The deck now names all sixteen, and on the faulted copies both ring faults are caught at every corner and temperature (by hand).
   * - DR51
     - The greatest -3 dB bandwidth at ss reads 5.954 MHz against 6 MHz,
       because vtune's response to vctrl rises above its DC value below the
       -3 dB frequency, and the trim constant was moved twice to stay inside.
     - medium
     - Flatten vtune's response within 1 dB to ten times the crossover at
       every corner and hold both bandwidth ends 5 % inside their limits.
     - bandwidth_low and bandwidth_high at tt, ss and ff; vtoi's AC run.
     - Partly fixed. benches/vtoi_response.py, which copies the slope
       resistor's current alone into the replica in a copy of the deck,
       shows that vtune's rise is the slope node's charging current, and
       that the same current keeps vtune's lag low. The -3 dB frequency at
       ss follows vtune's lag at the crossover, which the vtune
       common-gate loop set (the replica's gm over the ring's gate load,
       25 to 33 MHz at ss, since the second ring cell a stage doubled that
       load). The replica is now one whole load PMOS, and vtoi draws some
       0.11 mW more at tt. With the trim constant unchanged at 820 and
       vtune's response alone in the model (commit 6441d31, `signoff sim`
       by hand), bandwidth_high read 4.996, 5.643 and 4.971 MHz and
       bandwidth_low 3.177, 3.109 and 3.241 MHz at tt, ss and ff, and
       vtoi_margin 69.5, 72.3 and 60.2°. With vtail weighted in as well
       (DR52, commit 452b8e6, ss by hand) bandwidth_high reads 5.825 MHz
       and bandwidth_low 3.099 MHz at ss, so the high end is 2.9 % inside
       its limit, short of the 5 % aimed at. Still open: vtune rises up to
       2.6 dB near 35 MHz at tt and ff, which a flat response would need
       about three times the replica's current to avoid (failure notes,
       sixteen attempts), and bandwidth_low at ss is the crossover at
       N = 20, set by the pump code's step. Both ends are now more than
       5 % inside at every corner, through the ripple capacitor (DR57):
       the jitter runs of `make sweep` on commit 9a76313, which run the
       model bench whole, read bandwidth_low 3.249, 3.204 and 3.315 MHz
       and bandwidth_high 4.739, 5.387 and 4.910 MHz at tt, ss and ff.
       vtune's response is still not flat within 1 dB (+2.53, +1.58/-0.95
       and +2.56 dB at tt, ss and ff, `vtoi_response.py` by hand on that
       commit). Two feedforward
       capacitors were tried on top and made it worse (failure notes,
       eighteen attempts in all), so it stands on signoff/pending as
       vtune_flatness with its best figure.
   * - DR52
     - df/dvtune and df/dvtail from the jitter bench's ring run add up to
       about a fifth of the oscillator gain, and vtail is not weighted into
       the model, so the vtune and vtail jitter shares rest on an unexplained
       factor.
     - medium
     - Trace and mend the sensitivity measurement or the model, with a
       known-answer test, and weight vtail in.
     - The model bench's ring run against the oscillator bench's gain.
     - Fixed. The ring run put its 10 mV steps in series with vtoi's
       high-impedance outputs, so the ring saw about 2 mV of each, and
       vtail's window also held vtune's rise. The fit also printed vtune's
       DC gain with the sign of its stored, negated response (failure
       notes). The fit and the ring run now take df/dvtune and df/dvtail
       with vtune and vtail held by ideal sources 10 mV either side, and
       fail when the sum weighted by vtoi's DC gains departs by more than
       10 % from the oscillator's gain with vtoi driving the ring.
       tests/test_ringnoise.py gives a synthetic ring's known answer and
       fails a halved, sign-flipped or swapped gain. By hand under
       `signoff sim` (commits 4781355 at tt and 6d50a64 at ss and ff) the
       sum reads 950.7, 812.7 and 935.3 MHz/V, within 1.0 % of the
       oscillator bench's gain. The model takes vtoi's response as vtune's
       and vtail's weighted by these sensitivities (vtail 9.9, 17.2 and
       -2.8 % of the gain at DC). With that weight, and before vtoi's
       change of DR51, bandwidth_high read 6.108 MHz at ss and the jitter
       estimate 4.89, 6.57 and 3.94 ps, with vtoi's own noise some 60 % of
       the variance at every corner. The clean-clone CI run of commit
       a241c2f, with DR51's replica too, reads 4.74, 6.17 and 3.69 ps, so
       the stretch goal is missed at ss (signoff/pending). The
       sensitivities and vtoi's responses are measured at the 2.8 GHz point
       only and are applied at N = 20 and 24 too, whose bands differ. By
       hand, with both fitted again at each N's own band and lock point and
       the rest of each corner's fit and codes kept (at tt and ff the
       parameters of the jitter runs of `make sweep` on commit 9a76313, at
       ss those of the model bench on commit 7d2df96, whose vtoi differs
       only in the filters' resistor material), the least
       bandwidth of each N moves by at most 0.003 MHz and the greatest
       falls by up to 0.12 MHz (N = 20 at ss), while N = 28 reads the same.
       So the rows over N move by under 0.4 %, and the single point leaves
       the greatest bandwidth on the high side. The model keeps the one
       point.
   * - DR53
     - The lock offset grew from 1.3 to 7.3 ps and the spur from -85 to
       -72 dBc with the two-cell ring, cause not traced.
     - medium
     - Tell the pump's mismatch, leakage and the band-0 operating point apart.
     - The pump bench at ss.
     - Traced, with no change to the pump. benches/spur_trace.py at ss and
       code 15 (by hand on the circuits of commit 398bffc, schematic PFD,
       pump, filter, vcforce, bias and lockdet, failure notes): the offset
       and the spur follow the lock vctrl through the switching charge of
       the pump's PMOS steering pair, whose source follows vctrl. With
       vctrl moved from 0.857 to 0.927 V the lock run goes from +3.17 to
       +8.04 ps and from 45.0 to 199.7 µV of ripple, and with the PFD's
       pulses into a held vctrl the UP side's charge falls by 1.55 fC while
       the DN side's moves by 0.05 fC. The UP/DN mismatch is 4.86 µA
       (2.8 %) and stays within 0.14 µA from 0.80 to 1.05 V. It stands for
       -22.3 ps at the lock point, against +29.5 ps of switching charge.
       Leakage (pump off 0.03 nA, vcforce, filter) accounts for -0.02 ps,
       and the run without vcforce reads +8.10 ps. The redrawn ring moved
       only the lock point, with band 0 and code 15 at ss both times.
       Without lockdet the run at 0.857 V reads +1.60 ps and 26.0 µV,
       against the one-cell ring's +1.3 ps and 23.4 µV. From 0.55 to
       1.25 V the spur stays under -54 dBc at the bench's gain. The pump
       bench at ss (commit 398bffc) reads +8.04 ps and -72.34 dBc.
   * - DR54
     - CI takes 45 minutes and 177 CPU-minutes against the 30-minute aim,
       mostly the sixteen-band sweeps and the filter fault's three reruns of
       the model bench.
     - medium
     - Cut the cost without weakening a bench.
     - Every bench's CPU time in an idle clean-clone CI run.
     - Open. The logic's flow (about 8 CPU-minutes) and the lock detector
       bench (about 3.3) came in since, and lockdet made the whole transistor
       deck some 14 % and the settling deck some 35 % dearer (by hand at
       tt). The idle CI run of commit fd401d0 took 61.9 minutes and 238
       CPU-minutes, the loop bench 25.8, 28.5 and 32.4 CPU-minutes at tt, ss
       and ff (datasheet, CPU time), so the run is over 200 CPU-minutes.
       Fixed in three parts. The filter fault now fails the filter bench's
       own row filter_margin, the loop model's phase margin at the trim's
       aimed gain from that corner's fitted bias taps, pump, filter and
       vtoi (68.0, 64.6 and 65.1° clean, 0.22, -0.10 and 0.36° on the
       patched copy, by hand), in place of three reruns of the model
       bench. The model's fit sweeps bands 0 to the highest that the
       logic's band search reads, in the full sweep's order, so every band
       it holds reads as before (by hand at tt on commit 87866b6, the
       bands, codes, lock times and rows of the run of fd401d0 to the last
       digit). The loop bench's first pre-roll missed by 1.1 ps at every
       corner, because the preset's ring run took 52.5 steps a target
       period against the whole deck's 50 and timed only four or five
       periods; it now takes the whole deck's step and the pre-roll's own
       window, and the ten cycles end half a reference period after their
       eleventh reference edge (failure notes). The idle clean-clone CI run
       of commit a241c2f took 31.8 minutes and 169 CPU-minutes, the faults
       check 50 s against 1300 s, the loop bench 20.4, 22.1 and 24.5
       CPU-minutes with one pre-roll at every corner, and the model bench
       9.7, 12.0 and 15.4 CPU-minutes, the last grown by the ring
       sensitivity runs of DR52. Every row was met. vtoi's change (DR51)
       and the ring gains (DR52) moved the model and loop rows in the same
       run, and the pre-roll's finer period reading alone moved
       correction_pct by 0.5 points at ff (by hand), so the run does not
       separate each change's own effect on every figure. The model and
       oscillator benches stay over the plan's 6 CPU-minutes a corner.
   * - DR55
     - lockdet's first input inverters sat on UP and DN, which slowed them
       against upb and dnb: at ss UP to upb grew from 2.6 to 8.0 ps, the
       pump took 4.2 to 4.9 fC more UP charge a cycle, and the static lock
       offset moved by 22 to 33 ps at the codes the ss loops use. No pump
       bench carried lockdet, so the spur figure described another circuit.
     - high
     - The PFD brings out its state flops (qup, qdn) ahead of the split into
       true and complement, and lockdet senses those, so its load delays UP
       and upb alike. Every deck that loads the PFD carries lockdet.
     - Row lockdet_pfd_skew (UP against upb and DN against dnb at most
       6 ps) at tt, ss and ff; the pump bench at ss.
     - Fixed in commit e80f14c. By hand: skew 5.2, 3.6 and 3.5 ps at tt, ss
       and ff (8.7, 8.7 and 6.1 ps on UP and DN). The pump bench at ss reads
       a lock offset of +8.04 ps and -72.34 dBc, against -27.02 ps and
       -68.92 dBc with lockdet on UP and DN and +7.28 ps and -72.04 dBc
       without lockdet. The PFD's ports grew by qup and qdn, which the plan's
       block table does not list. At the four crossings (by hand on commit fee44f2,
       datasheet, Lock detector) the skew is 4.76, 5.67, 8.86 and 5.91 ps
       at tt with wcs, tt with bcs, ss at -40 °C and ff at 110 °C. The
       8.86 ps at ss and -40 °C is over the row's 6 ps, which holds only at
       tt, ss and ff. It was not traced. The pump bench ran at the four
       crossings with lockdet attached (datasheet, Crossings of the corner
       ranges), but not again with C2 at 1.25 pF.
   * - DR56
     - inwin changes 0.19 to 0.38 ns after the falling ref edge, but the
       logic's constraints gave it the register bus's 2.0 ns after the rising
       clk edge, so its setup was checked some 3.3 ns too optimistically.
     - low
     - Time inwin from the falling clk edge, 0.6 ns late and 0.15 ns early.
     - The flow bench's slack rows.
     - Fixed in flow/constraint.sdc; the flow bench's figures with it are
       in the datasheet.
   * - DR57
     - The greatest -3 dB bandwidth at ss was 1.74 times the crossover,
       against 1.47 at tt and 1.41 at ff, so one pump code step of
       crossover could not fit 5 % inside both ends. At ss rsil is at
       1.44 of typical, and the plan's C2 of 2.5 pF put the third pole at
       12.9 MHz, some 14° of lag at the crossover.
     - medium
     - C2 of 1.25 pF (C1/C2 = 60, inside the plan's at least 30), which
       puts the third pole at 39.6, 25.3 and 64.0 MHz at tt, ss and ff.
       The trim constant stays at 820.
     - bandwidth_low, bandwidth_high, phase_margin and filter_margin at tt,
       ss and ff; ref_spur at ss.
     - Fixed. The model's rows with C2 scaled from 1.0 to 0.4 of the fit
       (failure notes, by hand) and the model bench at ss on commit
       fd144d5 (3.2045 and 5.4162 MHz, 67.27°) agree. The spur at ss rose
       from -67.9 to -63.72 dBc with 323 µV of ripple (pump bench by hand,
       same commit). The clean-clone CI run of commit 3f8682e reads
       bandwidth_low 3.249, 3.204 and 3.315 MHz, bandwidth_high 4.739,
       5.387 and 4.910 MHz, phase_margin 71.1, 67.4 and 66.7°,
       filter_margin 72.7, 71.3 and 67.2° at tt, ss and ff, and ref_spur
       -63.09 dBc at ss.
   * - DR58
     - The bias block's noise went straight into the ring through vtoi:
       the mirrors from ibias set vtune's offset current, the common-gate
       reference and the vtail amplifier's tail, XMcg's gate followed its
       reference branch, and the vtail amplifier followed vswing. With vtoi's
       own noise, that made 78 % of the jitter variance at ss, and the
       estimate missed the 5 ps stretch goal at 6.17 ps.
     - low
     - RC filters of 100 kΩ rppd and 4 pF on the mirror gates, on XMcg's
       gate and on vswing into the vtail amplifier, each feeding gates only,
       with the corner near 400 kHz.
     - jitter and jitter_stretch at tt, ss and ff; the jitter runs of
       `make sweep`; vtoi_margin.
     - Fixed for the bias block's share, which fell from 23.3 % to 6.9 % of
       the variance at ss (model bench by hand on commit 7d2df96, which
       drew the filters' resistors in rhigh). rhigh left the ff, 110 °C
       crossing's divider deck without an operating point, so the filters
       are rppd (failure notes). The jitter runs of `make sweep` on commit
       9a76313 (60 kicks) read 4.37, 5.01 and 3.50 ps at tt, ss and ff and
       3.89 to 4.83 ps at the four crossings, estimates from simulated
       sensitivities and device noise, so the stretch goal is still missed
       at ss by 0.01 ps and stands on signoff/pending. The clean-clone CI
       run of commit 3f8682e (20 kicks) reads 4.30, 4.96 and 3.45 ps, the
       bias block's share through vtoi 8.1, 7.9 and 2.8 %, and vtoi_margin
       69.5, 72.3 and 60.1°. Not run: the filters' settling after enable.
       Their 0.4 µs time constant leaves each node some 5 % of its step
       short when the logic's first band count starts, and no run starts
       vtoi from enable on transistors (failure notes).
   * - DR59
     - Start-up: vtoi's gate filters (0.4 µs) were still charging at the
       first band count, so vtune was near 0 V there and the first counts
       read a ring far from its settled frequency, or no oscillation, with
       a band spacing of 5 to 11 % at 2.8 GHz. The force, powered by force
       itself, also left vctrl 266, -118 and 47 mV from vmid at that count,
       and at ss the bias block settles only about 0.7 µs after bias_en.
     - high
     - A switch across each filter resistor, closed by pll_ctrl's new
       output filter_bypass in BIAS and RING; force held at vmid from the
       start of RING; BIAS lengthened from 50 to 100 cycles, so the first
       count opens 1.68 µs after bias_en.
     - The start-up bench (benches/startup.py) and the project's row
       startup_error (under a tenth of the band spacing at 2.8 GHz) at tt,
       ss and ff; the planted fault filter_bypass_open; the logic bench's
       start-up case and the reset test.
     - Before the fix the bench read 4.97, 6.21 (no oscillation) and 18.4
       spacings at tt, ss and ff (commit 5ad2f76). With the switches, the
       force in RING and BIAS of 100 cycles it read 0.0027, 0.0139 and
       0.0088 (`signoff sim` by hand on commit f6eba30, before vtoi's
       temperature share), and the fault read 5.41 at tt. In the
       clean-clone CI run of commit 33459c5, with the share, the row reads
       0.0042, 0.0208 and 0.0038 and the fault is caught. Lock from enable
       10.44, 10.82 and 10.24 µs at tt, ss and ff in that run.
   * - DR60
     - Temperature drift: the ring fell some 14 % from -40 to 110 °C at a
       fixed band and vctrl, and the least drift margins were -84.4, -51.1
       and +82.2 mV at tt, ss and ff (the review's -5 mV at ff was not
       reproduced).
     - high
     - A temperature share of vtoi's offset current, drawn from the
       replica drain through a cascode (XMtc) over rsil and rppd, which
       leaves the gain alone. The model runs at the far end's gain with
       the near end's pump code.
     - Row drift_margin at tt, ss and ff; the project's row far_end_margin
       on the model bench; the drift arithmetic's tests.
     - drift_margin 393.5, 163.2 and 370.3 mV at tt, ss and ff
       (`signoff sim` by hand on commit c2834b0), after four recorded
       attempts (failure notes), and the same in the clean-clone CI run
       of commit 33459c5 and at the four crossings (least 163.2 mV at ss
       and -40 °C). On that circuit the least bandwidth at ss first read
       3.125 MHz, inside the 3 MHz row but not 5 % inside it, so the trim
       constant moved from 820 to 825: the CI run reads 3.225 to
       5.571 MHz. far_end_margin reads 70.1, 71.8 and 70.1° at tt, ss and
       ff in that run, where before the share N = 28 had no lock point at
       ss and ff. The share's supply pushing (+0.51 GHz/V against -0.11
       before) and its 0.72 mW at tt are open failure notes, and the
       pushing stands on signoff/pending.
   * - DR61
     - A lower oscillator gain is bounded by range_high at ss, the gain
       count's resolution and the pump's code range.
     - high
     - Belongs to the quieter tuning path, not yet built.
     - range_high at ss; a cocotb case with a halved band grid; both
       bandwidth rows 5 % inside.
     - Open. Nothing was run for it.
   * - DR62
     - Interpolator banks driven at full swing switch hard and give a
       staircase (|DNL| of 2 to 3.7 LSB in a first-order model).
     - high
     - Belongs to the lane interpolator, not yet built.
     - pi_dnl at 2.0 GHz at tt, ss and ff.
     - Open. The interpolator rows stand on signoff/pending.
   * - DR63
     - Interpolator benches with the ring would cost some 61 CPU-minutes
       in CI and pimatch about 200.
     - high
     - Belongs to the lane interpolator, not yet built.
     - Each bench's CPU time from an idle clean-clone run.
     - Open.
   * - DR64
     - Stale tables: the crossings, the mismatch sweeps and the schematic
       against extracted ring predate the current circuit, and lockdet's
       PFD skew at the ss, -40 °C crossing read 8.86 ps against 6 ps.
     - medium
     - Each table is written by a generator from its make target's runs
       (`make crossings`, `make mismatch-tables`, `make comparison`). The
       PFD's transmission gates were resized for the skew.
     - The three targets and their generators' tests; the lockdet bench
       at tt, ss, ff and the four crossings.
     - The PFD skew now reads 3.78, 1.54 and 2.63 ps at tt, ss and ff
       and 5.64 ps at the ss, -40 °C crossing (lockdet bench by hand, and
       again in `make crossings`). The three targets ran whole on commit
       acbec10: the crossings in 119 CPU-minutes, every row met at every
       crossing; 200 mismatch samples at tt and 30 at ss and ff in 86
       CPU-minutes, I/Q worst 3.83° at tt (sigma 1.30°); both columns of
       the comparison in 317 CPU-minutes, every row met on both, the
       stretch goal missed on the bare schematic only.
   * - DR65
     - CI cost on a slower host: 40.9 minutes and 211 CPU-minutes against
       30.1 and 159 here.
     - medium
     - Each new bench is priced before it enters sign-off.
     - Each bench's CPU time from an idle clean-clone run.
     - Priced by hand on a loaded machine: the start-up bench 2.1 to 2.5
       CPU-minutes a corner and its fault about 7 in all, the oscillator
       bench's drift runs 3.4 to 4.4 a corner, the model bench's far end
       1.5 to 3.7 a corner. The clean-clone CI run of commit 34b6e95 took
       39.1 minutes and 202 CPU-minutes, and that of commit 33459c5 43.1
       and 228 on a machine that ran about a quarter slower (datasheet, CPU
       time, with each bench's figure). The phase benches now start at
       today's 2.8 GHz points, which halves the mismatch samples' runs.
       Not met: CI is over the aim of 30 minutes and over 200
       CPU-minutes. The loop bench, whose rows come last, sets the wall
       time.
