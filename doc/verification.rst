Verification
============

Illorc is signed off by ``signoff run`` on the two configurations in ``signoff/``, which ``make test`` runs in CI after the logic has been synthesised and the front end drawn and extracted. ``signoff/frontend.toml`` (kind analog) checks the drawn front end for DRC, LVS and extraction and holds its phase slope to the specification. ``signoff/illorc.toml`` (kind models) runs benches model, loop, logic, flow and crossing, holds every figure to the locked rows of the specification and to the project's own rows, and checks that each planted fault is caught. Benches model and loop run at tt, slow and fast, and bench model also runs at five mismatch samples at tt for the sampled rows. Runs that take too long for CI are make targets, and their records are kept below.

Every figure names its source. Schematic means transistor-level blocks on the kit's models with estimated wire loads, extracted means the drawn front end from its capacitance-only extraction with the other blocks as schematic, and model means the loop model with its parameters from block simulations at the same corner. Benches model and loop simulate the front end's extraction. Random jitter and phase noise are estimates from simulated sensitivities and device noise. "CI run" means the clean-clone run of commit 1d69673 recorded under CI record.

Benches
-------

Bench model measures the blocks at the corner through the short analyses of ``illorc/fits.py``: the tuning points looped in one ngspice session, the bridge by ``.ac``, the sensor by ``.dc`` and one transient, and the modulator and phasegen by one short transient each. It then runs the loop model (``illorc/model.py``, a bit-true replica of the logic around the fitted blocks) and, at the corners, the jitter estimate (``illorc/noise.py``). At a mismatch sample it runs only the range sweep, the front end, the modulator and the sensor, which the sampled rows need. Each part prints its CPU time.

Bench loop uses two runs in place of one closed loop on transistors, because the deck with every block on transistors costs 14 to 32 ms of CPU a time step (lightly and heavily loaded machine). The settling run keeps the bias, front end and modulator on transistors with the logic in d_cosim, and replaces the ring, DAC, divider and retiming by behavioural models fitted at the corner. The oscillator is a cubic through the tuning points of every code that the run visits, and the divider and retiming take their rise and fall delays, edges and drive resistance from the div32 and phasegen benches, the latter loaded by the front end. The settling run starts 44 codes from lock and runs 30 update periods, of which 29 updates end inside the run (a 44-code step settles within 0.1 code in 18 updates at G = 0.16). Its lock figure is the mean frequency over the last four updates against the frequency at which the same front end and modulator, held open loop, give the target density. The settling run starts from the open-loop density recorded at 2.5 ns (bench loop at tt, the 16 MHz points of ``make deadband`` at slow and fast), and it is run again when the open-loop run differs from it by more than 0.0003. Both runs take a 2.5 ns step limit.

Ten reference cycles (drive periods) with every block on transistors start in lock at every corner, the last two after a step of the code, beside a settling-run twin started from the same state. Both decks start the drive on the same ck16 edge, and the twin's logic takes the decisions that the transistor deck's logic recorded, so both integrate the same windows in every cycle, while the twin's own comparator must give within 2 ones of the transistors'. The transistor deck starts the ring running with its band groups' bottom plates at their running level, as the ring bench does. The twin runs at a 2.5 ns step limit and the transistor deck at 0.3125 ns, the limits at which halving the step moves the compared charge by under 20 ppm (Design failures, Twin not converged at 20 ns, Transistor deck step limit and Twin one cycle behind at slow after the amplifier's raise). Both must count 32 ck16 edges a period, the step must move the first integrator the right way in both and by amounts within a factor of 2, and the net charge over the eight cycles before the step must agree with the twin within 100 ppm (about 0.38 mV at tt). lock_ppm is printed only where they agree, and the tt deck gives the power row. The transistor deck drives the logic's static bits (band, fine, bias_en and out_en) straight from the bridge and keeps kit buffers on the clocks, resets and dither. Every deck includes the drawn front end's extraction with its parallel fingers joined into one instance each (Design failures, Cost of bench loop with the reference cycles at every corner). The reference cycles and the open-loop run run beside the settling run, each in its own ngspice process, and the transistor deck starts before the clock path fit ends.

The logic bench (``tests/logic/run_logic_bench.sh``) drives the RTL in Verilator through cocotb from the model's plant, fitted at tt, slow and fast (``tests/cases/plant_*.json``, written by ``make plant``), and counts failed checks. The reset test runs in Icarus and fails on any unknown output.

Bench flow places and routes the logic with the stock OpenROAD flow and compares the routed layout with its netlist (Logic place and route). Bench crossing runs the divider at ff, 1.71 V and 85 °C with res and cap low, where its dynamic stages once failed, and requires a count of 32 at 12, 16, 30 and 32 MHz.

Specification rows
------------------

The table gives the row names of the locked limits behind the README's table and how each figure is taken.

.. list-table::
   :header-rows: 1
   :widths: 26 14 60

   * - Rows
     - Bench
     - Figure
   * - osc_low_end, osc_high_end, band_overlap
     - model
     - ck16 of every band at codes 0 and 1023 (schematic). The overlap is also held at the five samples at tt.
   * - freq_error
     - model
     - Worst error from −40 to 85 °C after the two-point trim at −10 and 75 °C, with the sensor reading shaped as (e^{bx} − 1)/b (b = 2.1), at the corners and the samples.
   * - freq_error_batch
     - model
     - The same with the batch polynomial, fitted at tt with the present blocks. A stretch row, printed and not binding.
   * - lock_time
     - model
     - Cold start to within 200 ppm, band search included.
   * - bandwidth
     - model
     - Closed-loop bandwidth at the lock code. Peaking is 0 dB at the highest K_DCO of the temperature and supply sweep.
   * - jitter
     - model
     - Random period jitter, spread off, an estimate from .noise and the ISF of the schematic ring.
   * - spread_h7
     - model
     - Drop of the 7th harmonic's peak in a 100 kHz Gaussian RBW with the spread on.
   * - temp_tracking
     - model
     - Least headroom of the fine code to either end of its range from −40 to 85 °C and over the supply range, in the band that a cold start at either end of the temperature range finds, with the spread's depth included.
   * - lock_typical, lock_corners
     - loop
     - The settling-run lock error (29 updates at G = 0.16), printed as lock_ppm where the reference cycles agree with their twin (extracted).
   * - model_agreement
     - loop
     - Largest difference of the normalised code responses of the model and the settling run from the same preset.
   * - power
     - loop
     - Supply power over the eight cycles before the step of the tt reference cycles (extracted).
   * - logic_bench, logic_reset, stuck_flag, stuck_frozen, stuck_no_runt
     - logic
     - RTL around the model's plant, and the reset test in Icarus.
   * - flow_setup, flow_hold, flow_drc, flow_antenna
     - flow
     - Worst slack at the slow and fast corners with a 5% derate, and violations after detailed routing.
   * - frontend_slope
     - frontend
     - Phase slope of the front end's output current against ln f at 500 kHz (extracted).

Block-level results
-------------------

These figures are not rows of the specification. They are the project's own rows, planned values that verification needs, and the records of runs outside CI.

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 10 12 14 16

   * - Figure
     - tt
     - slow
     - fast
     - Limit
     - Source
     - Run
   * - Largest band step (%)
     - 3.65
     - 4.07
     - 3.25
     - 4.5 planned
     - schematic
     - bench model, CI run
   * - Modulator gain Kµ at the trimmed window
     - 1.72
     - 1.71
     - 1.76
     - 1.7 planned
     - model (extracted front end)
     - bench model, CI run: the modulator's gain per radian for a step of the drive's delay, times the slope of the bridge's fundamental phase
   * - Modulator gain of the transistor modulator, slope of the mean density over ln f
     - 1.82
     - 1.96
     - 1.99
     - 1.7 planned
     - schematic blocks, extracted front end
     - ``make deadband``, runs sweep_tt, sweep_slow and sweep_fast (doc/blocks/frontend.rst, Dead bands)
   * - Target density over temperature
     - 0.422 to 0.527
     - 0.383 to 0.488
     - 0.389 to 0.496
     - 0.14 to 0.86 planned
     - model
     - bench model, CI run
   * - Top of the spread against the lock without it (ppm)
     - +230
     - +90
     - +108
     -
     - model
     - bench model, CI run, at the model's Kµ of 1.71 to 1.76. The logic bench gives +118 to +207 at tt with K_DCO scaled by 0.75 to 1.25. The target offset's term 0.5% · (1 − 1.7/Kµ) alone is +330, +660 and +730 ppm at the transistor modulator's 1.82, 1.96 and 1.99 (``make deadband``; Spread generator, Target offset).
   * - Top of the spread against the loop's target, and depth, in the settling run (ppm, %)
     - +242, 0.972
     -
     -
     -
     - extracted, settling run
     - ``make loop-spread`` at tt (Spread generator), first amplifier before its raise
   * - Open-loop density at 16 MHz
     - 0.4685
     - 0.4847
     - 0.3871
     -
     - extracted
     - bench loop, CI run
   * - Settling-run lock error (ppm)
     - −55.7
     - −4.4
     - −45.9
     - ≤ 200 (lock rows)
     - extracted, settling run
     - bench loop, CI run (29 updates at G = 0.16, 2.5 ns step limit)
   * - Transistor cycles against their twin (ppm of charge)
     - +63.3
     - +74.9
     - +51.3
     - ≤ 100 (own tolerance)
     - extracted
     - bench loop, CI run (twin at 2.5 ns taking the transistors' decisions, transistor deck at 0.3125 ns)
   * - Divider at ff, 1.71 V, 85 °C, res and cap low (div32_hot_fast_low)
     - div32_ok = 1
     -
     -
     - 1
     - schematic
     - bench crossing, CI run
   * - Routed logic against its netlist, Magic extraction and netgen (flow_lvs)
     - 0 differences
     -
     -
     - 0
     - routed logic
     - bench flow, CI run
   * - Logic after synthesis: cells, registers
     - 9,085, 1,196
     -
     -
     -
     - synthesis
     - bench flow, CI run (Logic place and route)
   * - Fastest band at code 1023 at ss, 1.71 V, −40 °C; slowest at code 0 at ff, 1.71 V, 85 °C (MHz)
     - 18.42; 14.45
     -
     -
     - ≥ 18.17 and ≤ 14.7 planned
     - schematic
     - ring bench with the header's temperature and supply edited
   * - First integrator's leak a frame (%)
     - 0.45
     - 0.60
     - 0.42
     - under 1
     - schematic, extracted front end
     - ``make modulator-leak`` (runs under final2)
   * - Modulator offset (ppm per mV at the input pair)
     - −31.2
     - +24.7
     - +90.0
     - 100 planned
     - schematic, extracted front end
     - ``make modulator-offset`` (Kµ 1.977 of an earlier candidate)
   * - Density shift for 1.71 / 1.89 V at a fixed drive phase (ppm)
     - −58 / −168
     - −336
     - −2,682
     - 100, unmet
     - schematic, extracted front end, phasegen driving
     - ``make modulator-supply`` (runs supply_tt, supply_slow and supply_fast). Slow and fast give the larger of the two shifts.
   * - Density shift for 0.2 pF on each virtual ground (ppm)
     - +424
     -
     -
     -
     - schematic, front end with wire estimates, first amplifier before its raise
     - ``make modulator-supply``
   * - int1p − int1n at the chopper flips, mean and rms (mV)
     - +5.5 and 61
     -
     -
     -
     - schematic, front end with wire estimates, first amplifier before its raise
     - ``make modulator-supply``
   * - Bits to recover after 320 saturated bits, without and after int_rst
     - 5, 0
     - 10, 4
     - 3, 0
     -
     - schematic, front end with wire estimates, first amplifier before its raise
     - ``make modulator-recovery``. With the raise, 6 bits after 64 saturated bits at tt. After int_rst the counts wander between 13 and 17 against 15.15, so no figure is given.
   * - Fine DAC DNL (LSB)
     - −0.04 to +0.04
     - −0.12 to +0.04
     - −0.03 to +0.04
     - within ±0.5
     - schematic
     - ``make dco``. −0.34 at worst over five samples at tt.
   * - Dithered DAC mean against static (LSB)
     - ≤ 0.009
     - ≤ 0.009
     - ≤ 0.009
     - ≤ 0.25
     - schematic
     - ``make dco``
   * - Ring drift at a fixed band and code, −40 to 85 °C (%)
     - 2.12
     - 4.26
     - 1.71
     - ±4 planned
     - schematic
     - ``make dco`` (before the starving-gate filters)

Rows not yet met, and parts not yet built, are listed in ``signoff/pending``, which CI prints with the reason and the best figure of each.

Loop at the converged step limit
--------------------------------

Bench loop's settling and open-loop runs take a 2.5 ns step limit. ``make loop-repeat`` repeats the open-loop run and fifteen settling updates started at the fitted lock code, at bench loop's limit and at half of it (1.25 ns by default, ``--t-max`` to change it), and judges the last eight updates (schematic blocks, extracted front end). It has not been run at 2.5 against 1.25 ns. At tt the open-loop run at 1.25 ns gave the 2.5 ns bits exactly (density 0.468533), and at fast so did the 16 MHz point of ``make deadband`` (run conv_fast), while points at the edge of a dead band differ in 2 to 30 of 386 decisions (doc/blocks/frontend.rst, Dead bands). The settling run itself has not been run at 1.25 ns.

The record below was made with the first amplifier before its raise, when bench loop still ran at 20 ns, and compares 20 with 2.5 ns. 2.5 ns is the limit at which halving the step moved the twin's charge by under 20 ppm a cycle (Design failures, Twin not converged at 20 ns). The run at fast is repeat_fast. At tt and slow the target and code came from runs repeat_tt and repeat_slow, whose 2.5 ns settling decks failed to compile while the logic sources were being edited. Those decks were run again from the open-loop traces of the same runs (runs repeat_tt_resume and repeat_slow_resume).

.. list-table::
   :header-rows: 1

   * - Corner
     - Open-loop density, 20 / 2.5 ns
     - Bitstream period, 20 / 2.5 ns (frames)
     - Lock from the lock code, 20 / 2.5 ns (ppm)
     - CPU at 2.5 ns, open / settling (s)
   * - tt
     - 0.474396 / 0.473677
     - none / 19
     - −10.2 / −34.6
     - 1,287 / 1,491
   * - slow
     - 0.490723 / 0.490143
     - none / 51
     - +22.2 / −9.5
     - 1,240 / 1,443
   * - fast
     - 0.392846 / 0.392483
     - 28 / none
     - −86.3 / −6.4
     - 1,331 / 1,517

The open-loop density moves by −382, −308 and −193 ppm of frequency from 20 to 2.5 ns, and the lock moves by −24, −32 and +80 ppm. The period is the shortest that the last 256 bits repeat with, up to 64. At 2.5 ns the tt and slow bitstreams repeat every 19 and 51 frames, at densities next to 9/19 and 25/51, so limit cycles are not peculiar to the fast corner or to the 20 ns limit (Design failures, Settling run at fast one code low).

CI record
---------

CI on a clean clone of commit 1d69673 (``.ci/run`` with an empty HOME under ``/usr/bin/time -v``, on an 8-core machine with nothing else running) passed with signoff/frontend.toml and signoff/illorc.toml both at SIGNOFF PASS. signoff/illorc.toml met 24 of 24 items of its spec check (the specification's 22 binding rows, with the stretch row freq_error_batch printed apart, and the project's flow_lvs and div32_hot_fast_low) and caught 3 of 3 faults. The items of ``signoff/pending`` are the project's own open items, under keys with no colon. The run took 26.1 minutes of wall time and 159.0 core-minutes by GNU time (user 9,373 s, system 167 s), against 45 minutes and 180 core-minutes. The benches' own CPU figures (each ngspice, flow stage and tool process as its parent reaped it) add up to 10,158 s, 169.3 core-minutes, before the parts that were not timed one by one (the build, pytest, the logic bench, the crossing, the front end's check and two of the faults, a few hundred seconds), which is more than GNU time counts. The difference was not traced. Held against the larger figure the margin to 180 core-minutes is thin, under 5%, and a 2-core machine would need about 88 minutes against CI's 120. In wall time the build, pytest and the front end's check took about 56 s, the spec check 1,173 s and the fault check 336 s. In CPU, bench loop took 1,873, 1,795 and 1,993 s at tt, slow and fast (94 core-minutes) with its settling and open-loop runs at 2.5 ns: the transistor deck 731, 705 and 799 s, the settling run 702 to 747 s, the open-loop run 289 to 295 s, the tuning 43 to 93 s, the clock path fit 41 to 43 s and the twin 12 to 13 s. Bench model took 320, 322 and 366 s at the corners (the sensor's converter fit 119 to 138 s of it, the jitter estimate 45 to 48 s) and 233 to 246 s at each of the five samples (the converter fit 117 to 127 s), 2,206 s in all. Bench flow took about 1,320 s (1,265 s for place and route by its stage logs, about 55 s for Magic and netgen) and 16.1 minutes of wall time beside benches loop and model. The fault ring_band4_units reruns bench model at the three corners, 972 s. The run of commit 7731e55, with the settling and open-loop runs at 20 ns and before the band step, took 23.5 minutes and 121.8 core-minutes by GNU time (132.5 by the benches' own figures) on the same machine, bench loop 1,212, 1,196 and 1,310 s and bench flow about 1,170 s. The commits after 1d69673 change documents and plots, and move the shared corner set-up of ``make loop-repeat`` and ``make deadband`` (outside CI) into one function. CI on a clean clone of commit 3c4a0bc, which holds them, passed on the same machine in 26.4 minutes and 158.6 core-minutes by GNU time (user 9,353 s, system 163 s), both configurations at SIGNOFF PASS, with every figure of values.csv as in the run of 1d69673. The one commit after it that touches CI gives the logic bench's two plant wrappers a common base class, and the logic bench run on its own after it printed the same figures and case lines as in that CI run. CI on a clean clone of that commit (6c7be07) passed in 26.7 minutes and 166.7 core-minutes by GNU time (user 9,826 s, system 173 s) on the same machine, both configurations at SIGNOFF PASS with the same values.csv; its CPU is 8 core-minutes above the run before with the same benches, which shows how much the same run varies here.

CI on a clean clone of commit c330069 (``.ci/run`` with an empty HOME under ``/usr/bin/time -v``), whose change from 6c7be07 is in documents alone, passed on an 8-core KVM machine (Intel Xeon at 2.00 GHz, nothing else running) with signoff/frontend.toml and signoff/illorc.toml both at SIGNOFF PASS, 24 of 24 spec items and 3 of 3 faults. Every figure of its values.csv agrees with the README's table of the run of 1d69673 at the table's rounding. It took 60.1 minutes of wall time and 342.4 core-minutes by GNU time (user 20,257 s, system 289 s), against 45 minutes and 180 core-minutes, so CI's budget is not met on this machine and stands in ``signoff/pending`` (ci_budget). The runs above were made on a machine whose processor was not recorded, and each part of this run took 1.8 to 2.9 times the CPU recorded for it there. Bench loop took 4,100, 3,975 and 4,275 s at tt, slow and fast (206 core-minutes): the transistor deck 1,964, 1,847 and 2,056 s, the settling run 1,341 to 1,387 s and the open-loop run 552 to 569 s. Bench model took 810, 829 and 927 s at the corners and 654 to 725 s at each of the five samples (6,032 s in all, by the sum of its printed CPU figures), bench flow 2,449 s for place and route by its stage logs, and the fault ring_band4_units 1,772 s. In wall time pytest took 76 s, the spec check 2,902 s and the fault check 575 s. On 2 cores of this machine the run would need about 170 minutes, against CI's 120.

Release check
-------------

The release check (``signoff run CONFIG --release``) was run on the clean clone of commit 1d69673 after its CI run, on the same machine with nothing else running. signoff/frontend.toml ended SIGNOFF PASS, and signoff/illorc.toml ended SIGNOFF PASS with every spec item met (24 of 24), lock 2 of 2 and faults 3 of 3, in 24.2 minutes and 152.6 core-minutes by GNU time (user 8,995 s, system 160 s). Nothing stopped a SIGNOFF PASS at that commit. The items that stand in ``signoff/pending`` are the project's own, under keys with no colon (block-level figures and review findings that signoff does not judge), and are listed there with their reasons. The same check on the clean clone of commit 7731e55 also ended SIGNOFF PASS on both configurations (27.5 minutes and 146 core-minutes beside other jobs). The check before those, before the reference cycles and the flow entered CI, ended SIGNOFF FAIL on the seven items that then stood in ``signoff/pending`` under colon keys, because at a release a pending row may stand only where the locked row carries its three attempts as out of reach.

Plots
-----

``make plots RUN=DIR`` draws the plots from the outputs that ``signoff run signoff/illorc.toml`` left in DIR (default ``build/signoff/illorc``), and the layout plot from the GDS that ``make gds`` writes. A CI run keeps no trace or plant file of the loop model, so the spread and cold-start plots rebuild bench model's parameters at tt from the logs and traces that the run kept, with the bench's own parsing code and without a simulation, and run the model again. The scripts fail unless the 7th-harmonic drop and the lock time come out as the run printed them. The plots below come from the CI run of commit 1d69673.

.. image:: img/tuning_tt.png

Tuning of the ring and fine DAC at tt (schematic, ``benches/fit_tuning.sp``), CI run of commit 1d69673 (``plots/tuning.py``). Every band at codes 0 and 1023 and the lock band's curve come from bench model's range and fine sweeps, the coarse bands at code 512 and the codes around lock from bench loop. The run keeps no other codes of the other bands.

.. image:: img/lock_tt.png

Lock transient of bench loop's settling run at tt (transistor bias and modulator, extracted front end, behavioural oscillator and divider), CI run of commit 1d69673, with the loop model's codes from the same preset (``plots/lock.py``).

.. image:: img/phase_noise_tt.png

Impulse sensitivity and phase noise by source at tt, bench model's jitter estimate from .noise and the ISF of the schematic ring, CI run of commit 1d69673 (``plots/noise.py``).

.. image:: img/spread_tt.png

The 7th harmonic in a 100 kHz Gaussian RBW with the spread on and off, the loop model at tt rerun from bench model's parameters of the CI run of commit 1d69673 (``plots/spread.py``).

.. image:: img/model_tt.png

Cold start at 27 °C and frequency error over temperature after the two-point trim, the loop model at tt rerun from bench model's parameters of the CI run of commit 1d69673 (``plots/model_cold_start.py``).

.. image:: img/layout_frontend.png

Layout of the front end, 211.7 × 194.1 µm, drawn by ``layout/plot.py`` from the GDS of ``layout/frontend.py`` at commit 1d69673.

Runs outside CI
---------------

``make loop CORNER=slow`` runs bench loop at one corner, ``make model CORNER=tt`` bench model, and ``make bench B=ring CORNER=tt`` one block bench. The longer runs below are kept out of CI, and their results are recorded in this chapter and the block notes.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Target
     - Run
   * - ``make dco``
     - DAC linearity, dithered mean, ring drift and range at tt, slow and fast, DAC at five mismatch samples
   * - ``make frontend``, ``make modulator-offset``, ``make modulator-supply``, ``make modulator-recovery``
     - bridge phase, modulator offset, supply and recovery runs at ``CORNER``
   * - ``make noise``
     - jitter estimate at ``CORNER``
   * - ``make plant``
     - plant files of the logic bench, from block simulations at tt, slow and fast
   * - ``make model-report``, ``make model-batch``, ``make model-plots``
     - model rows from a committed plant file, the batch polynomial, a cold-start plot
   * - ``make loop-check``
     - the transistor cycles against their twin at tt, slow and fast
   * - ``make loop-fault``
     - the transistor check at tt on a copy with 1 ns added to the demodulation route (``tests/faults/demod_delay.patch``)
   * - ``make loop-open``
     - the open-loop density at 16 MHz at tt, slow and fast, at bench loop's step limit, from which its settling run starts (``EXPECTED_DENSITY`` in ``illorc/loop.py``)
   * - ``make loop-repeat``
     - at tt, slow and fast, the open-loop run and the last eight of fifteen settling updates from the fitted lock code, at bench loop's 2.5 ns step limit and at half of it side by side (``illorc/loop_repeat.py``)
   * - ``make deadband``
     - at ``DEADBAND_CORNERS`` (tt, slow and fast), the open-loop count at 13 drive frequencies from −150 to +150 ppm at 2.5 ns, one ngspice process a point, and the widest band over which it holds within ±3 (``illorc/loop_deadband.py``, doc/blocks/frontend.rst, Dead bands)
   * - ``make loop-spread``
     - a settling run in lock with the spread on at ``CORNER`` (Spread generator)
   * - ``make band-change``, ``make loop-dither``
     - a settling run from a band change with the integrator reset, and the settling run without dither and with the target in the middle of a code step
   * - ``make gds``, ``make extract``, ``make layout-plot``, ``make frontend-slope``
     - the front end's GDS in build/gds, its extraction in build/extracted, the layout plot, and its phase slope from the extraction
   * - ``make crossings``
     - each block's shortest bench at the crossings of the supply, temperature and passive ranges (Crossing runs)
   * - ``make closing``
     - the record of closing the loop block by block
   * - ``make plots``
     - the plots above, from a CI run's outputs
