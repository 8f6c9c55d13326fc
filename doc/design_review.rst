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
     - The decimator is cleared at every band change. The search judges a 32-bit count taken after 32 bits of settling (triangular-weighted since run search2).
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
     - Row spread_h7 at every corner: 8.99, 9.30 and 9.17 dB at tt, slow and fast (model, ``python3 -m illorc.model report tests/cases/plant_*.json``), and the spectrum routine's test against the Bessel lines of a sinusoidal FM tone.
   * - R9
     - A closed-loop run started with an empty decimator kicks the code by about 3% and takes 19 to 54 minutes a corner.
     - serious
     - The integrator waits for a full decimator window. The PDSM integrators and the code are preset. The CPU time is measured first.
     - Row lock_typical. The loop bench records the preset, the enable time and the CPU time of every run.
   * - R10
     - The target offset is half the nominal spread depth while the depth varies by 25%, so the top of the spread lands 1250 ppm off 16 MHz.
     - minor
     - K_DCO scaling as in R8.
     - The model prints spread_top_ppm at every corner (-41, +251 and +104 ppm against the lock without spread, model), and the logic bench's spread cases hold the top within 300 ppm.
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

Findings on the first closed loop
---------------------------------

The landed loop was read as a designer would, with hand and NumPy calculation and short simulations in a scratch copy. L9 to L12 come from a second reading of the revised plan, which found faults in the fixes of L1, L5, L6 and L8. The figures in the last column are schematic simulations or the model, as named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The demodulator switches sat ahead of a plain OTA, so its offset reached the bridge as a square wave. A 2 mV step at the input pair moved the open-loop density by 2,880 ppm per mV.
     - serious
     - The first OTA senses the bridge outputs directly, and the demodulator is a pair of choppers inside its feedback loop (one between the virtual grounds and the integrating capacitors, one at the OTA output), split out as the leaf block frontend.
     - The offset run (``make modulator-offset CORNER=...``): 2 mV at the input pair moves the density by −75.5, −46.9 and +95.3 ppm per mV at tt, slow and fast.
   * - L2
     - The ring's top end rested on 1 fF of wiring a stage node. With a floorplan estimate band 0 at code 1023 fell to 16.2 MHz at slow and 15.4 MHz at ss, 1.71 V, −40 °C.
     - serious
     - 7.5 fF a stage node and each open group's met3 bottom plate as wire loads, base load cut to 14 units, 4:1 stage mirror. The ring bench uses 50 steps a cycle at the fastest band.
     - Ring bench: band 0 at code 1023 gives 19.68 MHz at slow and 18.69 MHz at ss, 1.71 V, −40 °C; band 31 at code 0 gives 14.40 MHz at ff, 1.71 V, 85 °C. Bench model prints the range rows at every corner.
   * - L3
     - The DAC's upper bits carried 65 to 523 units, so the steps at 255/256, 511/512 and 767/768 were 3 to 4 units and the loop limit-cycled by up to 428 ppm around them.
     - serious
     - Six binary bits and 15 thermometer segments of 64 units. The settling run's oscillator is fitted through every code that the run visits.
     - ``make dco``: DNL within −0.12 and +0.04 LSB at tt, slow and fast, −0.34 LSB at worst over seeds 1 to 5 at tt, monotonic everywhere, with every segment boundary in the sweep.
   * - L4
     - The ten transistor cycles were judged on a bit count that resolves about 10% in frequency, and the settling run drove the bridge through a fixed 300 Ω with zero skew.
     - moderate
     - Divider and retiming delays, edges and drive resistance fitted from their benches at the corner. The transistor cycles are judged on the first integrator's net charge against a settling-run twin.
     - Bench loop fits the clock path at every corner (tt: drive 307/381 ps and demod 310/386 ps after ck16, drive 86/47 Ω). The charge check is unmet at every corner, so lock_ppm is withheld (``signoff/pending``, loop_transistor_agreement). The first cause, a time-step artefact that let phasegen pass falling edges half a ck16 period early, is removed by chgtol = 2e-15 in the transistor deck. With it the transistor cycles still gain 0.2 to 0.8 mV a cycle on the twin in both windows: +699, +1,114 and +1,277 ppm at tt, slow and fast against 100 ppm (``python3 -m illorc.loop check``, chgtol = 1e-15, doc/failures.rst, Transistor cycles against the twin). The planted 1 ns demodulation delay (``make loop-fault``) moves the figure to +1,965 ppm at tt and the check fails, so the check resolves 1 ns of skew as about 1,270 ppm.
   * - L5
     - The old second integrator pinned int2n near 0.92 to 1.0 V, and at slow and fast the modulator needed about ten updates to leave saturation.
     - serious
     - The common-mode sense of the old second integrator was linear over only 0.1 V a side while int2 held about 0.3 V of offset, and at slow and fast its common-mode loop collapsed toward vss from a mid-supply start. The rebuilt second integrator is switched-capacitor with a resistive common-mode sense, and both integrators are reset at each band change.
     - Recovery run (``make modulator-recovery``): after 320 saturated bits the bits recover in 5, 10 and 3 bits at tt, slow and fast without a reset, and in 0, 4 and 0 bits after int_rst. The model and the logic bench carry the fitted recovery.
   * - L6
     - Only the integer code reached the DAC, so the four-update lock figure could sit 0.5 LSB (110 to 120 ppm) off.
     - moderate
     - A first-order ΔΣ on the integrator's six fractional bits drives a steered dither cell of the DAC at the bit rate.
     - The settling runs lock at −17.9, −11.3 and −38.8 ppm at tt, slow and fast with the dither, and at +49, −121 and −77 ppm without it (``make loop-dither``, schematic with the front end's wire estimates; the runs without dither took their target from an open-loop run of 8 updates, whose density lies about 33 ppm from that of the 12-update run). The run with 16 MHz in the middle of a code step locks at +20 ppm at tt with the dither.
   * - L7
     - The jitter budget gave the starving mirror, which is common to all seven stages, 40 ps, while by hand it alone gives about 60 ps.
     - moderate
     - The estimate counts every device of the ring, the starving mirror, the bias and the DAC, each weighted by the impulse sensitivity of the node it drives.
     - Row jitter (model, estimate from .noise and the impulse sensitivity): 57.2, 50.8 and 61.9 ps at tt, slow and fast, after low-pass filters on the shared starving-gate lines. Without them the starving mirror and bias gave 108.8 ps at tt. ``doc/img/phase_noise_tt.png`` shows the sources.
   * - L8
     - The landed CI took 42 minutes on 8 cores with benches model and loop alone, and timed out on a loaded machine.
     - serious
     - Model parameters from the cheapest analysis that gives each, one transistor deck a corner, faults aimed at short benches, and each bench's time limit at least three times its unloaded time.
     - Half met (``signoff/pending``, ci_budget): the last CI run took 146 core-minutes and 38.4 minutes on 8 cores. Bench loop runs its open-loop run and a two-cycle power deck beside the settling run (1,110 s of CPU at tt), and the ten-cycle deck runs outside CI (``make loop-check``) while its charge check is unmet. The attempts are in doc/failures.rst, Cost of bench loop, and the README records the CPU and wall time of each CI run.
   * - L9
     - With the demodulator inside the loop, a continuous second integrator left int1 at about ±61 mV a side at the chopper flips, and the OTA slewed there.
     - serious
     - The second integrator samples int1 at the rising demodulation edge, and the comparator decides on int1 held from the falling edge plus int2, so the loop holds int1 near zero at the flips.
     - Fixed-phase run at tt (``make modulator-supply``): int1p − int1n at the flips has a mean of +5.5 mV and an rms of 61 mV differential (31 to 33 mV a side). The supply moves the density by +293 and −225 ppm at 1.71 and 1.89 V, and 0.2 pF on each virtual ground by +424 ppm, against the plan's 50 ppm. That part is unmet and stands in ``signoff/pending`` (pdsm_supply).
   * - L10
     - Series switches let an off unit's drain fall to 0 V, so toggling 63/64 read 2,300 ppm high.
     - serious
     - Every unit steers its current to the sum node or to a dummy diode of the same size, and the dither drives one dedicated steered unit.
     - ``make dco``: dithered at 500 kHz across a segment boundary at fractions 0.25, 0.5 and 0.75, the mean lies within 0.009 LSB of the static value at tt, slow and fast.
   * - L11
     - Settling 320 bits a search step would push the cold start to 8.77 ms.
     - serious
     - int_rst resets both integrators for 8 ck16 cycles at every band change, and the search counts 32 bits after 32 bits of settling.
     - Row lock_time (model): 2.89, 4.84 and 3.41 ms at tt, slow and fast. The run from a band change on the transistor front end and modulator (``make band-change``, settling arrangement, schematic) gives the search's first count after int_rst within 0.57, 0 and 0.5 of the settled count at tt, slow and fast.
   * - L12
     - One coarse model bench would cost 100 to 247 core-minutes over its eight runs.
     - serious
     - Bench model runs each analysis as its own short simulation and prints its CPU, and at a mismatch sample runs only the range sweep, the front end, the modulator and the sensor.
     - Bench model prints each part's CPU: 267, 244 and 289 s at tt, slow and fast and 154 to 163 s a sample in the last CI run, inside 5 CPU-minutes, after the tuning deck stopped saving every node (doc/failures.rst, Cost of the tuning points).

Findings on the drawn front end
-------------------------------

The front end was drawn, checked in Magic and netgen and extracted (doc/blocks/frontend_layout.rst), and its extraction replaced the schematic in benches model and loop. The crossing runs (doc/crossings.rst) were read at the same time.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A full met4 sheet over each MIM plate was counted by Magic as met4-to-met3 wiring, 842 fF on each 20 pF capacitor and 213 to 226 fF on the 5 pF ones.
     - moderate
     - Each plate is contacted by one row of via3 under a met4 bar.
     - ``signoff run signoff/frontend.toml``: 15.9 fF of such wiring remains.
   * - D2
     - Each arm is four drawn segments, each with its own heads, so the extracted arm carries about 0.66 kΩ more than the schematic's single device, and the bridge reads about 1% slower.
     - minor
     - Kept: the trim takes up a shift of the bridge's phase.
     - The open-loop density at 16 MHz moved from 0.4437, 0.4597 and 0.3609 to 0.4746, 0.4909 and 0.3931 at tt, slow and fast (bench loop, schematic against extracted front end).
   * - D3
     - The extracted virtual grounds carry 34 fF and the capacitor top plates 50 fF, against the estimates of 20 and 10 fF, most of it coupling across the choppers.
     - minor
     - Kept. 0.2 pF on each virtual ground moves the density by +424 ppm at a fixed drive phase, which the trim takes up, but it adds to the supply dependence listed as pdsm_supply.
     - The settling runs locked at −69, −86 and −58 ppm at tt, slow and fast with the extracted front end (bench loop, in the CI run before the clock path was fitted under the front end's load), against −17.9, −11.3 and −38.8 ppm with the schematic (bench loop).
   * - D4
     - The divider's TSPC stages held their dynamic nodes for up to 500 ns, and at ff, 1.71 V and 85 °C leakage flipped them: d32 repeated every 2.63 ck16 periods at 16 MHz.
     - serious
     - Every divider stage is a static master-slave toggle.
     - Row div32_hot_fast_low of ``signoff/illorc.toml`` (the divider at that crossing in CI); ``make crossings``.
   * - D5
     - At tt with res and cap low, band 31 at code 0 runs at 14.96 MHz, above the 14.7 MHz that the range row asks for at the corners.
     - minor
     - Not mended: starving devices 2.5% narrower give 14.64 MHz there, but band 0 at code 1023 then falls to 18.08 MHz at ss, 1.71 V, −40 °C, under the 18.17 MHz that L2 asks for.
     - ``make crossings``; ``signoff/pending``, crossing_ring_low_end.
   * - D6
     - Bench loop fitted its divider and retiming to ``benches/phasegen.sp``, which loaded demod and demod_n with 42 and 40 fF, while the front end's chopper gates put about 0.4 pF on each. Under the real load demod switches 31 ps later at tt, and the drive-to-demodulation skew is −38 ps instead of −3.1 ps.
     - minor
     - The phasegen bench is loaded by the extracted front end, as the fit of bench model was.
     - loop_skew_ps of bench loop at every corner (CI); the phasegen rows of ``make crossings``.

Findings on the built specification
-----------------------------------

The built design was read again as a designer would, with CI rerun on a clean clone and independent decks run in a scratch copy. M1 to M12 are its findings, and M13 to M16 come from a second reading of the revised plan. Rows whose part is not built yet name the part that they come with, and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A reading linear in temperature leaves about ±2,140 ppm, and every divider-ratio form of the two resistors curves against the bridge, so the landed sensor leaves 4,164 ppm after trim.
     - serious
     - tcomp and the trim fit a line in the shaped reading (e^{bx} − 1)/b, x the reading less the first trim point's, b = 2.1, which curves as the bridge does (the power form of N13 rather than a pole). The trim moved to −10 and 75 °C. The sensor table of the model now comes from the converter on transistors at −40, 27 and 85 °C as well as the balance.
     - Row freq_error at tt, slow, fast and the five samples in CI, with sensor_shape_b and the range of x printed. ``tests/test_model.py``: the shape's coefficients and values against the closed form, known answers of shape, tcomp and the trim, and shape.sv, tcomp.sv and trim.sv against the replica in Icarus.
   * - M2
     - With ref_clk absent from the trim command, or stopped in a trim step, the trim hangs with cal_fail low and the loop off.
     - serious
     - Every ref_clk count window times out after twice its length, counted on ck16, and the window scan after 8192 ck16 cycles without a ref_clk edge. A timeout ends the point with cal_fail set, and the sequencer restarts the search on the stored trim (doc/blocks/logic.rst, Trim). The status shows cal_fail in the cycle in which trim busy falls.
     - Logic bench group ref_loss: ref_clk absent from the command (with and without a stored trim) and stopped in each of the six trim steps. Every case ends with cal_fail set and, with a stored trim, lock within 7 ppm (run logic2).
   * - M3
     - A stuck bitstream before lock set holdover while the repeated search moved the band.
     - minor
     - A final search count outside 2 to 30 sets search_fail and the search repeats from band 0. Holdover is armed in closed loop only.
     - Logic bench (run logic3): stuck at 0 and 1 from reset and during the search set search_fail after 244 to 2,291 µs, holdover is never set with the loop disabled, and a stuck bitstream in the last search step is caught by holdover within 223 µs at code 512. ``tests/test_model.py`` holds the replica against the RTL on a case with two failed searches.
   * - M4
     - The integrator floored error·k_i, a mean error of −511.5/k_i counts (about −15 ppm).
     - moderate
     - The serial multiply starts from half the integrator's unit, so the step is rounded, in the RTL and the replica.
     - ``tests/test_model.py``: known-answer test of the mean error (floor −511.5/k_i, rounded under 0.05 counts), and the replica against the RTL.
   * - M5
     - The twin ran at a 20 ns step limit, at which its charge moved by −295 ppm a cycle against 1 ns at tt, and its bits ran one cycle behind the transistors', so the summed cycles compared shifted sequences.
     - serious
     - The twin runs at 2.5 ns (halving it moves the charge by under 13 ppm at every corner), and its divider counts as div32 does, so both decks start the drive on the same ck16 edge. After the first amplifier's raise the twin at slow ran one cycle behind again, on a decision taken during the reset, and a closed twin cannot be held to the transistors' decisions near the comparator's threshold. The twin's logic therefore takes the transistor deck's recorded decisions, and the transistor deck starts the ring with its band plates at their running level, so that its frequency is settled in the counted cycles.
     - The check at every corner in bench loop: the transistor cycles agree with their twin within +51, +89 and +56 ppm at tt, slow and fast, with the same bits in both decks (``python3 -m illorc.loop check``, extracted front end, falling-edge phasegen). The planted 1 ns demodulation delay (``make loop-fault``, at tt) gives +920 ppm and fails it. Ladders in doc/failures.rst, Twin one cycle behind the transistor cycles and Twin not converged at 20 ns. With the recorded decisions and the settled ring: +59 ppm at slow (run check_slow3), moved by −2.8 and +15.9 ppm by halving the twin's and the transistor deck's step limits, the planted delay +961 ppm at tt (run fault_tt, +956 ppm at 0.3125 ns in run fault2_tt), and +63.3, +74.9 and +51.3 ppm at tt, slow and fast with the transistor deck at 0.3125 ns (clean-clone CI run of commit 8f123a4, lock_ppm printed at every corner). Halving 0.3125 ns moved the charge by +4.6 ppm at tt and +10.9 ppm at fast (runs halve2_tr_tt and halve2_tr_fast).
   * - M6
     - The settling runs' step limit was never checked, and the fast corner's −208 ppm had no cause.
     - serious
     - The settling and open-loop runs are repeated near lock at the converged step limit (2.5 ns) beside the 20 ns runs, by ``make loop-repeat`` outside CI (``illorc/loop_repeat.py``). The fast offset is traced to a limit cycle of the modulator (11 ones in 28 at fast) whose density holds over a band about 300 ppm wide, which a first integrator leaking 2 to 5% a frame allows. The 20 ns limit places that band across the target (−250 to +50 ppm), the converged 2.5 ns limit above it (+100 ppm and up), so the settling run's figure rests on the limit after all (doc/failures.rst, Settling run at fast one code low). A decision dither at three strengths and a first amplifier with three times the first stage's current were tried and not kept. The mend kept is a first amplifier with 25 µA in its input pair and less Miller capacitance, whose first integrator leaks 0.42 to 0.60% a frame against about 1.05% before (M11).
     - Open-loop runs at fast from −400 to +300 ppm at 20 ns (runs deadband_fast): 12,873 ± 3 counts from −200 to 0 ppm; at 2.5 ns (runs deadband_fast_2n5) the same count from +100 to +300 ppm. ``make loop-repeat`` at fast: lock −86 ppm at 20 ns and −6.4 ppm at 2.5 ns from the lock code. With the old amplifier the settling run in CI locked at −207 ppm at fast (−45 and −20 ppm at tt and slow). With the raised one the settling runs lock at −54, +11 and −73 ppm (runs settle_amp_tt, settle_amp_slow and settle_amp_fast). The open-loop sweep and ``make loop-repeat`` were not rerun with it (``signoff/pending``, modulator_limit_cycles). The repeats with the old amplifier are in the README's record of ``make loop-repeat``.
   * - M7
     - The retiming flops sampled data launched on their own clock edge, so the transistor deck needed chgtol = 2e-15.
     - moderate
     - Both phasegen flops retime on the falling ck16 edge.
     - The phasegen bench and its crossings (skew shift at most 3 ps against 50). The transistor deck runs at the default chgtol with a 0.625 ns limit, where every drive period counts 32 ck16 edges, and at 0.3125 ns since the ring starts at its running level (doc/failures.rst, Transistor deck step limit). At 1.25 ns and the default chgtol the divider's own toggle stages passed extra edges (24 to 29 a period), a simulator artefact of the same kind (doc/failures.rst, Transistor deck step limit).
   * - M8
     - The bandwidth stood at 358 to 363 Hz, near the low limit, because G = 0.12 gives about 1.23 times the crossover.
     - moderate
     - G = 0.16, and the settling run shortened from 44 to 30 updates.
     - Row bandwidth (model): 531, 535 and 526 Hz at tt, slow and fast (bench model before the falling-edge retiming). bw_peaking_db of bench model is 0 dB at the highest K_DCO of its temperature and supply sweep and at 1.25 times the lock code's K_DCO.
   * - M9
     - The ten-cycle decks at every corner and the flow would take CI to about 270 core-minutes.
     - serious
     - Default chgtol, the power row from the tt ten-cycle deck, a shorter settling run, and a budget of 180 core-minutes and 45 minutes on 8 cores.
     - CI's CPU and wall time recorded part by part in the README; the budget is not met (``signoff/pending``, ci_budget).
   * - M10
     - The logic bench's plant files were older than the blocks.
     - minor
     - Plant files regenerated with each block change, each naming the digest of its blocks, with a test.
     - tests/cases/plant_*.json carry sources_digest, the SHA-256 of blocks/*.sp, layout/frontend.py and benches/fit_*.sp, and ``tests/test_fits.py`` fails when it differs from the present files (plants regenerated by ``make plant``).
   * - M11
     - The modulator moves by +293 and −225 ppm for ±5% supply at a fixed drive phase.
     - moderate
     - The first stage's current raised within the power budget.
     - ``make modulator-supply``, with the modulator bench now driven by phasegen (the kit buffers that drove it before added +199/−161 ppm at tt): −58 and −168 ppm at 1.71 and 1.89 V at tt, −336 ppm at slow and −2,682 ppm at fast (runs supply_tt, supply_slow and supply_fast), against 100 ppm. The first amplifier's input pair raised from 15 to 25 µA lowered the first integrator's leak from about 1.05% to 0.42 to 0.60% a frame (``make modulator-leak``); an ideal amplifier left +218/−144 ppm, so most of the shift lies elsewhere, chiefly in the front end's transmission gates at vdd/2 (run tg_sweep). Three attempts on the common modes failed (runs c1, c2 and c3, doc/failures.rst, Supply shift with phasegen driving), so the row stays unmet in ``signoff/pending``, pdsm_supply.
   * - M12
     - A late comparator decision repeats the previous bit.
     - minor
     - phase_select registers bit_wb at w − 1, a ck16 period after cmp_ck falls, and that edge takes the window of the frame from bit_wb itself.
     - The modulator bench (``make modulator``) counts late decisions and the least margin to the register edge: none at tt, slow and fast, 164 ns at least (runs mod_tt, mod_slow and mod_fast). The loop check at tt still agrees at +63.3 ppm (run check_tt). ``tests/test_measure.py`` holds the count's known answers and garbled inputs. An open-loop deck with −5 mV at the first amplifier's input gave no late frame with the old register either (123 ns of margin), so the review's case was not reproduced.
   * - M13
     - A run-length rule armed in the search would freeze a healthy chip in a far band.
     - critical
     - No run-length rule in the search or the trim. A saturated final search count sets search_fail.
     - Logic bench (run search2): the band sweeps at the slow and fast plants with targets at densities 0.14 and 0.86 never set search_fail and end within one band of the target. The sweep at fast and 0.14 first ended two bands off (run logic3), which the search's weighted count mends (doc/failures.rst, Band search two bands off at density 0.14).
   * - M14
     - A fixed pole moves with the res corners, and then leaves 2,107 to 4,541 ppm at one corner.
     - high
     - No pole. The exponential is taken about the die's own reading at the first trim point, so a corner's or a sample's scale of the resistor ratio moves only the two trimmed coefficients. b was chosen over tt, slow, fast and the five samples (doc/model.rst, Frequency error).
     - Row freq_error at every corner and sample, with b and the range of x printed at each.
   * - M15
     - The plan let each trim point pick its own window, and claimed targets within 0.25 to 0.75.
     - high (plan text)
     - The plan states the common window and the 0.14 to 0.86 range. The landed trim already picks one common pair.
     - The logic bench's trim with points that straddle a window edge (S1).
   * - M16
     - The CI budget left no room for the ten-cycle decks.
     - moderate
     - Bench loop is budgeted at about 40 core-minutes a corner with its deck, and step limits are fixed by halving studies outside CI.
     - CI's CPU recorded part by part in the README. With the front end's fingers joined, the static logic bits off the kit buffers and the reference cycles cut to 25 µs, bench loop costs 37 to 42 core-minutes a corner, and all of CI 169 core-minutes and 39 minutes (clean-clone run of commit a486695), against 337 and 80 before. The clean-clone run of commit 8f123a4, on a machine about 1.7 times as fast a step and with the transistor deck at 0.3125 ns, took 111 core-minutes and 25.7 minutes, bench loop 24 to 27 core-minutes a corner. With the routed flow in CI (bench flow, about 19.5 core-minutes), the clean-clone run of commit 7731e55 took 23.5 minutes and 122 core-minutes by GNU time (133 core-minutes by the benches' own CPU figures), and bench loop 20 to 22 core-minutes a corner. With the settling and open-loop runs at 2.5 ns and the band step, the run of commit 1d69673 took 26.1 minutes and 159 core-minutes by GNU time (169 core-minutes by the benches' own figures before the untimed parts), bench loop 30 to 33 core-minutes a corner (Verification, CI record).

Findings on the lock at every corner
------------------------------------

The design was read again with CI rerun on a clean clone, an RTL bench of the recovery from a disturbance and open-loop runs at the converged step limit (N1 to N7), then the logic's modes with the band step of N1 in them (N8 to N12), and the sensor calculation (N13). N14 (the supply pushing in the datasheet) is not built and stands in ``signoff/pending`` under review_lock_corners.

.. list-table::
   :header-rows: 1
   :widths: 6 24 10 30 30

   * - #
     - Finding
     - Severity
     - Fix
     - Test or run that covers it
   * - N1
     - The loop can be stranded in a wrong band: a bitstream released in the middle of a repeated search left the loop in band 7 with the code pinned at 0.
     - serious
     - In closed loop an integrator held at its clamp for 16 updates with the error pushing outward moves the band by one toward that side, with the code that keeps the frequency (N8), and status bit 13 records it (doc/blocks/logic.rst, Band step).
     - Logic bench, band step cases: the stuck bitstream released in the last count, in the last settling and in the third count of a repeated search (locked 2.3 to 3.4 ms after the release), and the loop enabled one and three bands off on each side at the slow and fast plants, where 16 MHz lies beyond the enabled band's whole fine range (locked 3.3 to 7.1 ms after, every step under 0.37%) (run band_step3, RTL). The exact wrong-band ending of the review was not reproduced in three stuck timings, since every repeated search ended in the right band.
   * - N2
     - freq_error's pending row repeated a floor that M1 disproved.
     - moderate
     - The shaped sensor reading (M1, M14) was built before the row was judged.
     - Row freq_error at every corner and the five samples: 91 to 190 ppm (bench model, CI runs of commits 7731e55 and 1d69673). The row is met and gone from ``signoff/pending``.
   * - N3
     - Dead bands remain next to short cycles.
     - moderate
     - Measured at every corner, and half of the widest band counted in the lock and frequency-error budgets (doc/model.rst).
     - ``make deadband`` (``illorc/loop_deadband.py``), 13 open-loop points from −150 to +150 ppm at 2.5 ns at each corner: the count holds 15,360 (15/32) over 50 ppm at tt (+75 to +125 ppm), 12,684 ± 1 (12/31) over 50 ppm at fast (−25 to +25 ppm) and nowhere at slow (runs sweep_tt, sweep_slow and sweep_fast, extracted front end). At 1.25 ns the band edges move by up to one step, so the fast band may reach 75 ppm (runs conv_fast, conv_fast2 and conv_tt). Every band is under 100 ppm, so modulator_limit_cycles has left ``signoff/pending``, and half of 75 ppm is counted in the budgets (doc/blocks/frontend.rst, Dead bands; doc/model.rst, Frequency error).
   * - N4
     - The lock figures in CI came from 20 ns decks.
     - moderate
     - The settling and open-loop runs of bench loop run at 2.5 ns (``illorc/loop_settings.py``), and ``make loop-repeat`` compares them with runs at 1.25 ns.
     - Bench loop at tt at 2.5 ns: lock −55.7 ppm against −54.0 ppm at 20 ns, open-loop density 0.468533, the 1.25 ns figure of the review exactly, 1,821 s of CPU against 1,212 s (run loop_tt_2n5_rule, extracted front end). In CI (commit 1d69673) the 2.5 ns runs lock at −55.7, −4.4 and −45.9 ppm at tt, slow and fast, against −54.0, −90.7 and −74.6 ppm at 20 ns, and settle_step_limit has left ``signoff/pending``. The settling run itself has not been run at 1.25 ns; the open-loop run at 1.25 ns gave the 2.5 ns bits at tt and at fast (run conv_fast).
   * - N5
     - The lock plot was older than the loop it showed.
     - minor
     - ``make plots RUN=DIR`` draws every plot from a CI run's own outputs, each caption naming its run.
     - The plots in doc/img from the CI run of commit 1d69673 (Verification, Plots); the spread and cold-start scripts fail unless their figures match the run's.
   * - N6
     - The README read as a run log.
     - minor
     - The README keeps the front page (what the IP is, its diagram, the specification's rows, the commands and the tools) in under 8,000 characters, and the run records moved to the verification chapter.
     - README.md, 7,938 characters at the merge.
   * - N7
     - The logic is three times the size that a controller of this kind needs: 11,857 cells and 1,780 registers after synthesis, so the flow cost 36 to 77 core-minutes and stayed out of CI.
     - moderate
     - The trim stores the two windows that the common-window choice needs and borrows tcomp's shape unit, the spread's depth is computed serially, the decimators are weighted sums and lock detection reads the loop filter's error (doc/blocks/logic.rst).
     - Bench flow in CI: 8,393 cells and 1,159 registers after the flow's synthesis, the flow and its layout-versus-schematic comparison about 19.5 core-minutes, and the four flow rows and flow_lvs met (clean-clone CI run of commit 7731e55, doc/flow.rst). The logic bench still gives 0 failures.
   * - N8
     - A band step with the code preset to mid-range hops the clock the wrong way.
     - critical
     - The preset is the rail moved by the trim's band step, taken as 58/64 of it at the floor and 80/64 at the top where K_DCO differs from the trim's figure, and locked drops at every band change.
     - Logic bench, band step cases with the frequency before and after each step printed: 0.006 to 0.36% over the slow and fast plants, no freeze and no holdover on a healthy bitstream (run band_step3, RTL). Up to 0.6% at the bank's binary carry (band 15 to 16), which stays in ``signoff/pending`` (band_step_jump).
   * - N9
     - The fine range's budget for drift did not close in the plan.
     - moderate
     - The band step carries drift beyond the fine range, and the model's cold start and headroom sweep run with the rule in the replica.
     - Bench model's report at tt, slow and fast with the rule in the replica: lock 3.59, 4.07 and 2.94 ms, headroom 11.5, 3.8 and 29.6%, no band step in any cold start or in the headroom sweep (``python3 -m illorc.model report`` on the plant files, run h_recovery, model).
   * - N10
     - The search's 2-to-30 check could fail a healthy die.
     - moderate
     - search_fail only on a saturated final count, 0 or 32.
     - Logic bench: targets 0.14 and 0.86 at the slow and fast plants locked in 1.4 to 2.6 ms with search_fail never set (run band_step3, RTL).
   * - N11
     - The spread was added after the only clamp.
     - moderate
     - With the spread on, the integrator's floor sits one LSB above the spread's depth, so the sum never clips, and the band step watches that floor. The top clamp stays at 1023, since the downspread only lowers the code.
     - Logic bench: the spread on with the lock moved to code 30 (one band step, +0.28%, no clipping) and to code 1000 (no step, no clipping) (run band_step3, RTL), and the replica case band_step_spread in ``tests/test_model.py``.
   * - N12
     - The freeze did not block the band step.
     - moderate
     - Any run of 24 equal bits, the freeze, holdover, manual mode and the trim block the rule and clear its count.
     - Logic bench: stuck at 0 and at 1 with the code pinned one update short of the rule, band unchanged through the fault, code frozen and holdover set, and one step after the release (run band_step3, RTL). A bitstream that sticks within the 23 bits before an armed step still moves the band (``signoff/pending``, band_step_stuck_onset).
   * - N13
     - A power of the ratio needs no pole placement.
     - serious (for freq_error)
     - The reading is shaped as (e^{bx} − 1)/b about the die's own reading at the first trim point, in tcomp and the trim (M14), which like r^n keeps its shape when a corner scales r.
     - Row freq_error at every corner and the five samples, with b and the range of x printed at each (bench model, CI run).
