Design review
=============

The plan was reviewed before any circuit was designed, by readers who had only the requirements and the plan. A second reading of the plan and the requirements later added S1 to S4. Every finding below names a concrete failing case. The last column names the test or run that covers it, or the part that it will come with when that part is not built yet. Parts not built yet stand in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The bandwidth was taken as the loop's crossover. With 2 to 2.5 updates of delay a gain of 0.2 gives a closed-loop -3 dB point of 1.13 kHz, and the K_DCO spread of 25% moves it from 0.68 to 1.52 kHz.
     - serious
     - Loop gain G near 0.12, with K_I scaled from the K_DCO measured at trim. The bandwidth is the closed-loop -3 dB point with the real delays.
     - Row bandwidth (comes with the model). The loop bench sets K_I from the K_DCO of its own tuning sweep.
   * - R2
     - Abutting 11.25° windows put the tt lock phase across a window edge near 20 °C, so no phase_sel holds over temperature.
     - serious
     - Windows (k, k+2) of 22.5° in 11.25° steps, target density 0.25 to 0.75, Kµ about 1.7.
     - The modulator bench (``make modulator``) runs the transistor bias, bridge and modulator open loop from 14 to 18 MHz, out to densities near 0.25 and 0.75. The temperature sweep comes with the model.
   * - R3
     - A stuck bitstream saturates the sinc³ count only three updates later, so it is flagged after 384 to 446 µs and the code has already moved by 3 to 6%.
     - serious
     - A run-length counter on the raw bitstream freezes the integrator and restores the code from two updates earlier.
     - Rows stuck_flag, stuck_frozen and stuck_no_runt (come with the holdover logic).
   * - R4
     - A sinc² ÷1024 first temperature reading takes 4.1 ms, so lock comes after 8 ms.
     - serious
     - First reading ÷512 (2.05 ms), later ones ÷2048. The sequencer starts in band 0, the fastest.
     - Row lock_time (comes with the sequencer and the model).
   * - R5
     - A ring starved by the constant-gm current drifts about 0.5%/K, so the fine code clamps after 6 K of cooling or 13 K of heating.
     - serious
     - The starving current is a sum of PTAT and CTAT currents with a small net TC. Drift at a fixed band and code at most ±4%.
     - The ring drift bench (benches/ring_drift.sp) at -40, 27 and 85 °C at tt, schematic: 15.85, 16.14 and 16.32 MHz at band 12 and code 512, a drift of 1.8%. Row temp_tracking comes with the model.
   * - R6
     - A sinc³ count taken one update after a band change still holds 30 bits of the old band, so the band search can end 28% slow.
     - serious
     - The decimator is cleared at every band change. The search judges a plain 32-bit count taken after 32 bits of settling.
     - Decimator clear is built and exercised by the logic tests. The band sweep comes with the band search.
   * - R7
     - Untrimmed at high resistance and high capacitance the search locks near 12.6 MHz, and trimming a0 from there sets cal_fail on a good die.
     - serious
     - At each trim temperature the oscillator is first locked to 16 MHz against ref_clk by counting.
     - Comes with the trim logic and its bench.
   * - R8
     - The edge lines of triangular FM stand 2.8 dB above the flat level, so at 0.75% depth the 7th-harmonic drop is only 8.0 dB.
     - serious
     - The spread depth is scaled by the measured K_DCO.
     - Row spread_h7 (comes with the spread generator and the model).
   * - R9
     - A closed-loop run started with an empty decimator kicks the code by about 3% and takes 19 to 54 minutes a corner.
     - serious
     - The integrator waits for a full decimator window. The PDSM integrators and the code are preset. The CPU time is measured first.
     - Row lock_typical. The loop bench records the preset, the enable time and the CPU time of every run.
   * - R10
     - The target offset is half the nominal spread depth while the depth varies by 25%, so the top of the spread lands 1250 ppm off 16 MHz.
     - minor
     - K_DCO scaling as in R8.
     - Comes with the spread generator and the model.
   * - R11
     - CI would take 230 to 340 core-minutes.
     - minor
     - Faults aimed at short benches, CI budgeted at about 150 core-minutes.
     - CI time is recorded in the README's results.
   * - R12
     - The curvature of res_high_po leaves ±2100 ppm after a linear two-point fit even against a perfect thermometer.
     - serious, no fix within the technique
     - The sensor form with the smallest residual is kept and the batch polynomial removes the systematic curvature.
     - Rows freq_error (expected unmet) and freq_error_batch (come with the model).

Findings of the second reading
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Trim choosing phase_sel separately at each temperature can pick neighbouring windows at the two points. Both densities are legal, so cal_fail stays low while the slope has the wrong sign and the first point's target is 29% off in frequency.
     - serious
     - One common phase_sel for both trim points, chosen from the densities of the candidate windows recorded at both temperatures. The density limits and the modulator's range are widened by the temperature swing.
     - Comes with the trim logic and its bench.
   * - S2
     - The fine headroom budget omits the supply. A starved stage speeds up as the supply falls, so a cold start at 1.89 V followed by heating and a drop to 1.71 V can clamp the code.
     - serious
     - Headroom is budgeted from the search code to each end with supply and temperature moving together, and the headroom run moves the supply after lock.
     - The ring drift bench at tt (schematic) finds the opposite sign for this ring: its frequency rises 3.6% from 1.71 to 1.89 V at a fixed band and code, because the channel-length modulation of the starving mirrors outweighs the swing. The budget from the search code to each end with supply and temperature moving together still stands, and row temp_tracking with a supply step comes with the model.
   * - S3
     - After a power cycle the band search starts at about 2.2 ms with reset trim values, before firmware restores the trim, and the band cannot change afterwards.
     - serious
     - The sequencer waits for a trim-loaded bit before the search and restarts the search when trim is rewritten.
     - Comes with the sequencer and the register block's trim-loaded bit.
   * - S4
     - Holdover acts only in lock, so a bitstream that sticks before lock drives the code to its clamp and is never flagged.
     - serious
     - The run-length counter and the freeze act whenever the loop is enabled, and a bitstream still stuck at the end of the band search is flagged.
     - Comes with the holdover logic, whose bench applies the fault in every state.
