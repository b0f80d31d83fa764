Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who were given only the specification, the plan and the limits. They
worked concrete cases through it and reported the faults below, each with a
failing case. A second reading of the plan and specification added the cases
R1 to R3; nothing was simulated for them. The table gives the fix and the test
or run that covers each finding, and the last column says whether that test
has been run on the current design.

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
     - Run on the schematic at tt, ss and ff by sign-off: the lowest frequency is 1.58 GHz (ff) and the highest 3.39 GHz (ss); at tt the bank spans 1.26 to 4.34 GHz. The div2 bench toggles at 5.5 GHz (and 10 GHz) at ff, -40 °C. Not yet run on an extracted ring.
   * - DR2
     - With 3 kΩ, 50 pF and 2 pF the zero moves to 1.73 MHz at ff, and the
       sampled phase margin falls to 54.7°.
     - high
     - C1/C2 of at least 30 with the zero placed for the ff resistor
       (3 kΩ, 75 pF, 2.5 pF), the pump current referenced to rsil, and the
       phase margin computed at each corner's passives with the trim error.
     - Row phase_margin at every corner, and a model test at ff with the
       pump code one and two steps off the trimmed code.
     - The filter is built with these values. The model is not built, so
       the row and the test are not run.
   * - DR3
     - A one-sided binary band search keeps a band that cannot reach the
       target (band b at 3.00 GHz, b+1 at 2.78 GHz at vmid, target 2.80 GHz).
     - high
     - Keep the nearer of the two bracketing bands, both already counted;
       set cal_fail when the target count is outside the chosen band's vlo
       and vhi counts; 64-cycle counts.
     - cocotb cases with the band grid shifted across one spacing; row
       lock_time.
     - The logic is not built. The loop bench's own band search keeps the
       nearer bracketing band (run at tt).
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
     - The vco bench, run at tt, ss and ff by sign-off, gives a gain of 710 to 847 MHz/V with a spread of at most 1.3 % over the window. The model test is not built.
   * - DR6
     - At a 4.2 MHz crossover the closed-loop -3 dB frequency is 6.2 to
       6.8 MHz, which fails the bandwidth row as datasheets read it.
     - medium
     - The bandwidth figures take the least and greatest of both the
       crossover and the -3 dB frequency; the crossover target is 3.5 MHz.
     - Rows bandwidth_low and bandwidth_high.
     - The model is not built, so the rows are not run.
   * - DR7
     - Two 128-cycle gain counts give the gain to ±13 %, and a ladder tap
       cannot settle 52 pF to half a count in 0.16 µs.
     - medium
     - 192-cycle gain counts, and a buffer in vcforce that is powered only
       during calibration.
     - A cocotb and model case with opposite ±1-count errors; the vcforce
       bench at ss reading vctrl 160 ns after each force step.
     - The vcforce bench at ss reads 0.82 mV (vlo) and 0.78 mV (vhi) of error 160 ns after each step, on the schematic. The logic and the model are not built, so the count-error case is not run.
   * - DR8
     - Nothing returned the logic to calibration after a rate write or a
       band drift with temperature.
     - medium
     - A rate write, or a loss of lock that persists for 64 cycles,
       restarts the sequence at the band search with the bias left on.
     - A cocotb case that locks at N = 20, writes N = 28 and expects lock
       within 15 µs; a model case that moves the band 2.5 % after lock.
     - The logic and the model are not built, so neither case is run.
   * - DR9
     - The current-steering pump draws 2 × Icp × vdda at all times, the
       whole of its budget line.
     - low
     - The budget line is 3.5 mW and the total 25.3 mW.
     - Row power at tt with the highest pump code.
     - The power row is met at tt on transistors (17.9 mW from the loop bench at the trimmed pump code 15). A static operating-point check of the pump alone (a hand deck, not committed) put code 31 at 1.54 mW against 1.37 mW at code 25, so the margin holds; the loop was not run at code 31.
   * - R1
     - Four binary counts from code 8 never count band 0. Slow silicon with
       band 1 at 2.75 GHz and band 0 at 3.09 GHz at vmid fails calibration
       at 2.8 GHz although band 1 is only 50 MHz away.
     - high
     - When the search ends between codes 0 and 1, count band 0 as well and
       keep the nearer band. The extra count fits in the lock-time margin.
     - A cocotb case with that band grid, which must lock without cal_fail.
     - The logic is not built; the rule is in its description and the case
       is on the pending list. The loop bench's own search counts both
       bracketing bands, band 0 included.
   * - R2
     - A frequency-count lock detector cannot see a loop that slips a cycle
       every 2 µs with vctrl at its limit, nor the 50 ps lock criterion.
     - high
     - A phase-window detector on the PFD's UP and DN with an output to the
       logic. Lock after consecutive cycles inside the window, and loss of
       lock on repeated slips even when they are not consecutive.
     - A cocotb case with the output 0.5 % slow, which must report loss of
       lock; a transistor case of the window detector.
     - The logic and the detector are not built; the rule is in the logic's
       description and the case is on the pending list.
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
     - The gain spread is at most 1.3 % at tt, ss and ff (vco bench). The bandwidth rows at the worst combination wait for the model.
