# Illorc

Illorc is a crystal-less 16 MHz clock generator for SKY130 microcontroller-class systems on chip. It is a frequency-locked loop around an on-chip Wien bridge. A current-starved ring oscillator with a 5-bit capacitor band and a 10-bit segmented current DAC gives ck16. A static divide-by-32 drives a differential Wien bridge of res_high_po and cap_mim_m3_1 at 500 kHz. The bridge's output current is integrated by a chopped first integrator whose demodulator sits inside its feedback loop, followed by a switched-capacitor second integrator and a comparator, which together form a second-order phase-domain delta-sigma modulator. The logic decimates the bitstream by 32 (sinc³, 15.625 kHz), integrates the count error into the fine code and dithers the code's LSB with a first-order delta-sigma on the integrator's fractional bits. It also contains the start-up sequencer, the band search, lock detection, holdover, the temperature sensor's decimator and compensation, the two-point trim and a 1% triangular downspread at 31.25 kHz. Every analog block is a hand-written transistor-level SPICE subcircuit on the kit's devices, the front end (the Wien bridge, the first integrator's choppers and its capacitors) is drawn by a gdstk script and simulated from its extraction, and the logic is synthesisable SystemVerilog. doc/datasheet.rst is the reference manual.

```
          band[4:0]            ck16                     drive_p/n
  +------+  +-----------------+  +-------+  +----------+  +---------------------+
  | bias |->| ring + 5b band  |->| div32 |->| phasegen |->| frontend: Wien      |
  +------+  +-----------------+  +-------+  +----------+  | bridge, choppers,   |
     |           ^  ^ ifine          |            | demod | integrating caps    |
     |   +----------+                |            +------>+---------------------+
     +-->| fine DAC |<- fine[9:0],   |                       | vg, ota, int1
     |   +----------+   dither       |                 +---------------------+
     |                      ^        |                 | pdsm: OTA, SC second|
     +-> tsense (Wheatstone, 1st-order ΔΣ) -> bit_t    | integrator, latch   |
                            |        |                 +----------+----------+
                      +-----+--------v----------------------------v bit_wb -+
     ck16 -> outbuf   | logic: sinc³/32, loop filter with dither, band      |
     -> clk_out 2 pF  | search, sequencer, lock, holdover, tsense decimator,|
                      | tcomp, trim, registers, clock gate                  |
                      +-----------------------------------------------------+
```

## Results

Each figure names its source and the run that made it. Schematic means transistor-level blocks on the kit's models with estimated wire loads, extracted means the drawn front end from its capacitance-only extraction with the other blocks as schematic, and model means the loop model with its parameters from block simulations at the same corner. Benches model and loop simulate the front end's extraction. Random jitter and phase noise are estimates from simulated sensitivities and device noise. "CI run" is the clean-clone run of `signoff run` recorded below.

| Figure | tt | slow | fast | Limit | Source | Run |
|---|---|---|---|---|---|---|
| Slowest band at code 0 (MHz) | 9.75 | 6.90 | 14.33 | ≤ 14.7 | schematic | bench model, CI run |
| Fastest band at code 1023 (MHz) | 26.43 | 19.48 | 36.71 | ≥ 17.3 | schematic | bench model, CI run |
| Least band overlap (%) | 20.2 | 18.3 | 21.4 | ≥ 1 | schematic | bench model, CI run; 17.0 to 23.2 at the five samples at tt |
| Largest band step (%) | 3.65 | 4.07 | 3.25 | 4.5 planned | schematic | bench model, CI run |
| Frequency error after two-point trim (ppm) | 190 | 165 | 91 | ≤ 2000 | model | bench model, CI run; 118 to 190 at the samples; reading shaped as (e^{bx} − 1)/b, trim at −10 and 75 °C |
| Frequency error with the batch polynomial (ppm) | 66 | 308 | 141 | ≤ 500, stretch | model | bench model, CI run; 45 to 237 at the samples; the polynomial was fitted at tt with the present blocks |
| Lock from cold start (ms) | 3.58 | 4.07 | 2.94 | ≤ 8 | model | bench model, CI run |
| Closed-loop bandwidth (Hz) | 536 | 523 | 512 | 300 to 800 | model | bench model, CI run; 0 dB of peaking at the highest K_DCO of the temperature and supply sweep |
| Modulator gain Kµ at the trimmed window | 1.72 | 1.71 | 1.76 | 1.7 planned | model (extracted front end) | bench model, CI run |
| Random period jitter (ps rms, estimate) | 57.7 | 53.1 | 62.5 | ≤ 100 | model (.noise and ISF of the schematic ring) | bench model, CI run |
| Fine headroom over temperature and supply (%) | 11.5 | 3.8 | 29.6 | ≥ 0 | model | bench model, CI run |
| Target density over temperature | 0.422 to 0.527 | 0.383 to 0.488 | 0.389 to 0.496 | 0.14 to 0.86 planned | model | bench model, CI run |
| 7th-harmonic drop with the spread on, 100 kHz Gaussian RBW (dB) | 9.36 | 9.29 | 9.34 | ≥ 8 | model | bench model, CI run |
| Top of the spread against the lock without it (ppm) | +230 | +90 | +108 | | model | bench model, CI run; the logic bench gives +118 to +207 at tt with K_DCO scaled by 0.75 to 1.25 |
| Top of the spread against the loop's target, and depth, in the settling run (ppm, %) | +242, 0.972 | | | | extracted, settling run | `make loop-spread` at tt (doc/blocks/spread.rst), first amplifier before its raise |
| Open-loop density at 16 MHz | 0.4692 | 0.4852 | 0.3878 | | extracted | bench loop, CI run |
| Settling-run lock error (ppm) | −54.0 | −90.7 | −74.6 | ≤ 200 (lock rows) | extracted, two-run arrangement | bench loop, CI run (30 updates at G = 0.16) |
| Closed-loop lock on transistors (lock_ppm) | 54.0 | 90.7 | 74.6 | ≤ 200 | extracted | bench loop, CI run: the settling-run figure, printed where the reference cycles agree with their twin |
| Transistor cycles against their twin (ppm of charge) | +63.3 | +74.9 | +51.3 | ≤ 100 (own tolerance) | extracted | bench loop, CI run (twin at 2.5 ns taking the transistors' decisions, transistor deck at 0.3125 ns) |
| Model against settling run, step response (%) | 2.3 | 2.3 | 2.3 | ≤ 20 | model and extracted | bench loop, CI run |
| Power at tt into 2 pF, logic excluded (mW) | 0.396 | | | ≤ 0.8 | extracted | the eight cycles before the step of the tt reference cycles, bench loop, CI run |
| Front end phase slope at 500 kHz (rad) | 0.6765 | 0.6801 | 0.6772 | ≥ 0.6 | extracted | signoff/frontend.toml, CI run |
| Divider at ff, 1.71 V, 85 °C, res and cap low | div32_ok = 1 | | | 1 | schematic | bench crossing, CI run |
| Logic bench failures | 0 | | | 0 | RTL around the model's plant | bench logic, CI run |
| Stuck bitstream flagged (µs) | 145.5 | | | ≤ 256 | RTL around the model's plant | bench logic, CI run |
| Code steps in holdover, runt pulses | 0, 0 | | | 0, 0 | RTL around the model's plant | bench logic, CI run |
| Unknown outputs after reset | 0 | | | 0 | RTL in Icarus | bench logic, CI run |
| Setup and hold slack of the routed logic at slow and fast, 5% derate (ns) | | 1.386, 0.304 | 9.404, 0.099 | ≥ 0 | routed logic | bench flow, CI run |
| Routing and antenna violations of the routed logic | 0, 0 | | | 0, 0 | routed logic | bench flow, CI run |
| Routed logic against its netlist (Magic extraction, netgen) | 0 differences | | | 0 | routed logic | bench flow, CI run (row flow_lvs) |
| Logic after synthesis: cells, registers | 8,393, 1,159 | | | | synthesis | bench flow, CI run (doc/flow.rst) |
| Fastest band at code 1023 at ss, 1.71 V, −40 °C; slowest at code 0 at ff, 1.71 V, 85 °C (MHz) | 18.42; 14.45 | | | ≥ 18.17 and ≤ 14.7 planned | schematic | ring bench with the header's temperature and supply edited |
| First integrator's leak a frame (%) | 0.45 | 0.60 | 0.42 | under 1 | schematic, extracted front end | `make modulator-leak` (runs under final2) |
| Modulator offset (ppm per mV at the input pair) | −31.2 | +24.7 | +90.0 | 100 planned | schematic, extracted front end | `make modulator-offset` (Kµ 1.977 of an earlier candidate) |
| Density shift for 1.71 / 1.89 V at a fixed drive phase (ppm) | −58 / −168 | −336 | −2,682 | 100, unmet | schematic, extracted front end, phasegen driving | `make modulator-supply` (runs supply_tt, supply_slow and supply_fast; slow and fast give the larger of the two shifts) |
| Density shift for 0.2 pF on each virtual ground (ppm) | +424 | | | | schematic, front end with wire estimates, first amplifier before its raise | `make modulator-supply` |
| int1p − int1n at the chopper flips, mean and rms (mV) | +5.5 and 61 | | | | schematic, front end with wire estimates, first amplifier before its raise | `make modulator-supply` |
| Bits to recover after 320 saturated bits, without and after int_rst | 5, 0 | 10, 4 | 3, 0 | | schematic, front end with wire estimates, first amplifier before its raise | `make modulator-recovery`; with the raise, 6 bits after 64 saturated bits at tt, and after int_rst the counts wander between 13 and 17 against 15.15, so no figure |
| Fine DAC DNL (LSB) | −0.04 to +0.04 | −0.12 to +0.04 | −0.03 to +0.04 | within ±0.5 | schematic | `make dco`; −0.34 at worst over five samples at tt |
| Dithered DAC mean against static (LSB) | ≤ 0.009 | ≤ 0.009 | ≤ 0.009 | ≤ 0.25 | schematic | `make dco` |
| Ring drift at a fixed band and code, −40 to 85 °C (%) | 2.12 | 4.26 | 1.71 | ±4 planned | schematic | `make dco` (before the starving-gate filters) |

Rows not yet met, and parts not yet built, are listed in `signoff/pending`, which CI prints with the reason and the best figure of each.

CI on a clean clone of commit 7731e55 (`.ci/run` with an empty HOME under `/usr/bin/time -v`, on an 8-core machine with nothing else running) passed with signoff/frontend.toml at SIGNOFF PASS and signoff/illorc.toml at SIGNOFF PASS: 24 of 24 spec items met (the specification's 23 rows and the project's flow_lvs) and faults 3 of 3. The items of `signoff/pending` are the project's own open items, under keys with no colon. It took 23.5 minutes of wall time and 121.8 core-minutes by GNU time (user 7,185 s, system 121 s), against 45 minutes and 180 core-minutes. The benches' own CPU figures (each ngspice, flow stage and tool process as its parent reaped it) add up to 7,950 s, 132.5 core-minutes, more than GNU time counts. The difference was not traced, and the larger figure is the one held against the budget: a 2-core machine would need at least 66 minutes against CI's 120. Part by part in wall time: build, pytest and the front end's check about 65 s, the spec check 1,026 s and the fault check 315 s. In CPU: bench loop 1,212, 1,196 and 1,310 s at tt, slow and fast (62 core-minutes), of which the transistor deck 686, 649 and 725 s, the settling run 294 to 311 s, the open-loop run 121 to 125 s, the tuning 42 to 91 s, the clock path fit 40 to 43 s and the twin 11 to 14 s. Bench model 314, 308 and 359 s at the corners (the sensor's converter fit 121 to 143 s of it, the jitter estimate 43 to 44 s) and 224 to 240 s at each of the five samples (the converter fit 120 to 130 s), 2,150 s in all. Bench flow about 1,170 s (1,114 s for place and route by its stage logs, about 55 s for Magic and netgen) and 13.1 minutes of wall time beside benches loop and model. The fault ring_band4_units reruns bench model at the three corners, 915 s. Build, pytest, the logic bench, the crossing, the front end's check and the other two faults were not timed one by one. The run of commit 32791d7 (before the logic was made smaller and the flow entered CI) took 29.2 minutes and 121.5 core-minutes by GNU time on another 8-core machine, beside jobs that only edited files.

The release check (`signoff run CONFIG --release`) was run on the clean clone of commit 7731e55 after its CI run, on the same machine. signoff/frontend.toml ended SIGNOFF PASS, and signoff/illorc.toml ended SIGNOFF PASS with every spec item met (24 of 24), lock 2 of 2 and faults 3 of 3, in 27.5 minutes and 146 core-minutes (user 8,638 s, system 138 s, beside other jobs). Nothing stops a SIGNOFF PASS at this commit. The items that stand in `signoff/pending` are the project's own, under keys with no colon (block-level figures and review findings that signoff does not judge), and are listed there with their reasons.

![Ring tuning curves at tt](doc/img/tuning_tt.png)

The tuning curves come from `benches/fit_tuning.sp` at tt (schematic), drawn by `plots/tuning.py`. The lock transient is the settling run of bench loop at tt, drawn by `plots/lock.py`, and the phase noise by source comes from the jitter estimate at tt, drawn by `plots/noise.py`. The spread spectrum is the model's 7th harmonic at tt (`plots/spread.py`), and the layout plot is drawn from the front end's GDS by `layout/plot.py`.

![Lock transient at tt](doc/img/lock_tt.png)

![Phase noise by source at tt](doc/img/phase_noise_tt.png)

![7th harmonic with the spread on and off at tt](doc/img/spread_tt.png)

![Front end layout](doc/img/layout_frontend.png)

## Verification

Bench model measures the blocks at the corner through the short analyses of `illorc/fits.py` (tuning looped in one ngspice session, the bridge by `.ac`, the sensor by `.dc` and one transient, the modulator and phasegen by one short transient each), runs the loop model (`illorc/model.py`, a bit-true replica of the logic around the fitted blocks) and, at the corners, the jitter estimate (`illorc/noise.py`). At a mismatch sample it runs only the range sweep, the front end, the modulator and the sensor, which the sampled rows need. Each part prints its CPU time.

Bench loop uses the two-run arrangement, because the deck with every block on transistors costs 14 to 32 ms of CPU a time step (lightly and heavily loaded machine). The settling run keeps the bias, front end and modulator on transistors with the logic in d_cosim, and replaces the ring, DAC, divider and retiming by behavioural models fitted at the corner: the oscillator is a cubic through the tuning points of every code that the run visits, and the divider and retiming take their rise and fall delays, edges and drive resistance from the div32 and phasegen benches, the latter loaded by the front end. The settling run starts 44 codes from lock, runs 30 updates (a 44-code step settles within 0.1 code in 18 updates at G = 0.16), and its lock figure is the mean frequency over the last four updates against the frequency at which the same front end and modulator, held open loop, give the target density. Ten reference cycles (drive periods) with every block on transistors start in lock at every corner, the last two after a step of the code, beside a settling-run twin started from the same state. Both decks start the drive on the same ck16 edge, and the twin's logic takes the decisions that the transistor deck's logic recorded, so both integrate the same windows in every cycle, while the twin's own comparator must give within 2 ones of the transistors'. The transistor deck starts the ring running with its band groups' bottom plates at their running level, as the ring bench does. The twin runs at a 2.5 ns step limit and the transistor deck at 0.3125 ns, the limits at which halving the step moves the compared charge by under 20 ppm (doc/failures.rst, Twin not converged at 20 ns, Transistor deck step limit and Twin one cycle behind at slow after the amplifier's raise). They must count 32 ck16 edges a period, the step must move the first integrator the right way in both and by amounts within a factor of 2, and the net charge over the eight cycles before the step must agree with the twin within 100 ppm (about 0.38 mV at tt). lock_ppm is printed only where they agree, and the tt deck gives the power row. The transistor deck drives the logic's static bits (band, fine, bias_en and out_en) straight from the bridge and keeps kit buffers on the clocks, resets and dither, and every deck includes the drawn front end's extraction with its parallel fingers joined into one instance each (doc/failures.rst, Cost of bench loop with the reference cycles at every corner). The reference cycles and the open-loop run run beside the settling run, each in its own ngspice process, the transistor deck starting before the clock path fit ends, and the settling run starts from the density that `make loop-open` recorded and is run again when the open-loop run differs from it by more than 0.0003.

`make loop-repeat` repeats the open-loop run and fifteen settling updates started at the fitted lock code, once at the settling run's 20 ns step limit and once at the converged 2.5 ns, and judges the last eight updates (schematic blocks, extracted front end). The record below was made with the first amplifier before its raise and has not been repeated since. 2.5 ns is the limit at which halving the step moved the twin's charge by under 20 ppm a cycle (doc/failures.rst, Twin not converged at 20 ns); the open-loop density and the bitstream period were not run at 1.25 ns, so their own convergence at 2.5 ns is not shown. The run at fast is repeat_fast. At tt and slow the target and code came from runs repeat_tt and repeat_slow, whose 2.5 ns settling decks failed to compile while the logic sources were being edited and were run again from those runs' open-loop traces (runs repeat_tt_resume and repeat_slow_resume).

| Corner | Open-loop density, 20 / 2.5 ns | Bitstream period, 20 / 2.5 ns (frames) | Lock from the lock code, 20 / 2.5 ns (ppm) | CPU at 2.5 ns, open / settling (s) |
|---|---|---|---|---|
| tt | 0.474396 / 0.473677 | none / 19 | −10.2 / −34.6 | 1,287 / 1,491 |
| slow | 0.490723 / 0.490143 | none / 51 | +22.2 / −9.5 | 1,240 / 1,443 |
| fast | 0.392846 / 0.392483 | 28 / none | −86.3 / −6.4 | 1,331 / 1,517 |

The open-loop density moves by −382, −308 and −193 ppm of frequency from 20 to 2.5 ns, and the lock moves by −24, −32 and +80 ppm. The period is the shortest that the last 256 bits repeat with, up to 64. At 2.5 ns the tt and slow bitstreams repeat every 19 and 51 frames, at densities next to 9/19 and 25/51, so limit cycles are not peculiar to the fast corner or to the 20 ns limit (doc/failures.rst, Settling run at fast one code low).

The logic bench (`tests/logic/run_logic_bench.sh`) drives the RTL in Verilator through cocotb from the model's plant, fitted at tt, slow and fast (`tests/cases/plant_*.json`, written by `make plant`), and counts failed checks. The reset test runs in Icarus and fails on any unknown output.

## Commands

The test command builds the logic, runs the pytest suite and runs `signoff run` on every configuration in `signoff/`:

    make test

`make loop CORNER=slow` runs bench loop at a corner, `make model CORNER=tt` bench model, and `make bench B=ring CORNER=tt` one block bench. Longer runs are kept out of CI and their results are recorded in `doc/`:

| Target | Run |
|---|---|
| `make dco` | DAC linearity, dithered mean, ring drift and range at tt, slow and fast, DAC at five mismatch samples |
| `make frontend`, `make modulator-offset`, `make modulator-supply`, `make modulator-recovery` | bridge phase, modulator offset, supply and recovery runs at `CORNER` |
| `make noise` | jitter estimate at `CORNER` |
| `make plant` | plant files of the logic bench, from block simulations at tt, slow and fast |
| `make model-report`, `make model-batch`, `make model-plots` | model rows from a committed plant file, the batch polynomial, a cold-start plot |
| `make loop-check` | the transistor cycles against their twin at tt, slow and fast |
| `make loop-fault` | the transistor check at tt on a copy with 1 ns added to the demodulation route (`tests/faults/demod_delay.patch`) |
| `make loop-open` | the open-loop density at 16 MHz at tt, slow and fast, which bench loop's settling run starts from (`EXPECTED_DENSITY` in `illorc/loop.py`) |
| `make loop-repeat` | at tt, slow and fast, the open-loop run and the last eight of fifteen settling updates from the fitted lock code, at 20 ns and at the converged 2.5 ns step limit side by side (`illorc/loop_repeat.py`, record below) |
| `make loop-spread` | a settling run in lock with the spread on at `CORNER` (doc/blocks/spread.rst) |
| `make band-change`, `make loop-dither` | a settling run from a band change with the integrator reset, and the settling run without dither and with the target in the middle of a code step |
| `make gds`, `make extract`, `make layout-plot`, `make frontend-slope` | the front end's GDS in build/gds, its extraction in build/extracted, the layout plot, and its phase slope from the extraction |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive ranges (doc/crossings.rst) |
| `make closing` | the record of closing the loop block by block |
| `make plots` | redraws the plots in `doc/img` |

## Tools

The project needs `signoff`, the sign-off command installed on the machine: `signoff run` ends with its verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that everything that failed is on the pending list). It also needs ngspice 45 (with d_cosim and Icarus Verilog's libvvp), Icarus Verilog, Verilator, Yosys with read_slang, OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen and KLayout (which signoff drives for the drawn front end), Python 3.11 with NumPy, SciPy, Matplotlib, pytest, cocotb and gdstk, and the SKY130 kit under `$PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one subcircuit a block, and the analog top `illorc.sp` |
| benches/ | one ngspice deck a block, the fit decks of bench model, the settling and transistor loop decks, the bench-only behavioural library and the logic's d_cosim wrapper |
| rtl/ | the logic, one module a file, under `illorc_logic` |
| layout/ | the gdstk script that draws the front end, and its plot |
| flow/ | the OpenROAD flow's configuration, constraints and driver |
| illorc/ | the deck runner, the block analyses, the loop model, the jitter estimate, the loop bench and their measurement routines |
| tests/ | pytest suite, logic tests and bench, planted faults, and their inputs in tests/cases |
| signoff/ | the configurations, the copies of the locked limits, and the pending list |
| doc/ | design review, design failures, the loop model, block notes |
| plots/ | the scripts that draw the plots in doc/img |
