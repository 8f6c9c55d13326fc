Illorc datasheet
================

Illorc generates a 16 MHz system clock on a SKY130 die without a crystal. A current-starved ring oscillator is locked in frequency to the phase of an on-chip Wien bridge of res_high_po and cap_mim_m3_1. The ring's output is divided by 32 and drives the bridge at 500 kHz. A chopped second-order phase-domain delta-sigma modulator compares the bridge's output current with a pair of demodulation phases, and the logic integrates the decimated bitstream into the ring's 10-bit fine code. A Wheatstone-bridge temperature sensor shifts the loop's target through a linear fit in its reading, which a two-point trim against a reference clock sets. The logic shapes the reading as (e^{bx} − 1)/b about the reading at the first trim point before the fit, so that the line follows the curvature of the bridge's frequency with temperature. A 1% triangular downspread at 31.25 kHz can be added for lower emissions.

The IP consists of the analog top (``blocks/illorc.sp``, transistor-level subcircuits on the kit's devices, with the front end drawn in ``layout/frontend.py``) and the logic (``rtl/illorc_logic.sv``, synthesisable SystemVerilog for sky130_fd_sc_hd).


Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Value
     - Note
   * - Supply vdd
     - 1.71 to 1.89 V
     - one supply for the analog top and the logic
   * - Junction temperature
     - −40 to 85 °C
     -
   * - Output load
     - 2 pF
     - clk_out
   * - Trim reference ref_clk
     - 1 MHz
     - needed only while the trim runs
   * - Process corners simulated
     - tt, slow (ss, 1.71 V, 85 °C, res and cap high), fast (ff, 1.89 V, −40 °C, res and cap low)
     - the signoff configuration's corners

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - Port
     - Direction
     - Description
   * - clk_out
     - output
     - 16 MHz clock, gated glitch-free by out_en
   * - rst_n
     - input
     - active-low reset of the logic
   * - ref_clk
     - input
     - trim reference
   * - bus_sel, bus_we, bus_addr[3:0], bus_wdata[15:0]
     - input
     - register bus, sampled on ck16
   * - bus_rdata[15:0]
     - output
     - register read data
   * - locked, holdover, cal_fail
     - output
     - status, also readable in the status register
   * - vdd, vss
     - supply
     - 1.8 V and ground

The ports between the analog top and the logic (band, fine, dither, demod_pre, cmp_ck, int_rst, bias_en, out_en, div_rst_n, ck16, d32, bit_wb, bit_t) are internal to the IP and are described in doc/blocks/logic.rst.

Operation
---------

After reset the sequencer enables the bias and starts the ring in band 0 at code 1023, the fastest setting. It waits for the first temperature reading and for the trim-loaded bit, then searches the 32 capacitor bands by the sign of a triangular-weighted 32-bit count against the target, resetting the modulator's integrators at each band change, and enables the loop. The loop filter integrates the error between the decimated count and the target into the fine code, and a first-order delta-sigma on its six fractional bits drives the DAC's dither cell. Lock is flagged after eight updates with a small error. A bitstream stuck for 24 bits in the loop freezes the code at its value from two updates earlier, and 64 equal bits set holdover. A search whose final count is saturated (0 or 32, which only a stuck bitstream gives) sets search_fail (status bit 11), returns the ring to band 0 at code 1023 and repeats after 16384 ck16 cycles.

In lock the fine code follows temperature and supply within one ring band. If the code reaches either end of its range and the loop still pushes outward for 16 updates (about 1 ms), the logic moves the ring by one band in that direction and loads the fine code that keeps the output frequency, from the band step and K_DCO measured at trim. The output moves by less than 0.5% within two bands of the trimmed band, by up to 0.6% across the bank's binary steps (band 15 to 16), and by 1 to 1.7% seven or more bands away. locked drops at the step and returns within a few milliseconds. The same rule recovers a search that ended in a band whose range misses 16 MHz. It never acts in manual mode, during the trim, while the code is frozen or in holdover, and a run of 24 equal bits clears its count. With the spread on, the code is held at least the spread's depth above code 0, so the spread never clips. Status bit 12 (band_end) shows the code held at a rail with no band beyond (band 0 or 31), and status bit 13 (band_stepped) records that a band step has occurred until command bit 3 clears it.

The trim runs once at each of two die temperatures. Firmware holds the die at the first temperature and writes command bit 0, then at the second writes command bit 1. At each point the engine locks the ring to 16 MHz against ref_clk by counting, measures K_DCO from two fine codes, chooses one demodulation pair for both points and records the density and the sensor reading. It also counts the neighbouring band at the found code for the band step in fine codes. It then writes a0, a1, µT0, k_i, and phase_sel with the band step (one word), and sets the trim-loaded bit. Firmware stores these five words and writes them back after each power-up, followed by command bit 2. The frequency-error figures assume trim points at −10 and 75 °C. cal_fail is set when 16 MHz or a legal density is out of reach.

Spread spectrum is enabled by control bit 5. The triangle's depth is 0.05625·k_i fine LSB, which is 1% of the frequency for the K_DCO that the trim measured, and the target is lowered by half the depth so that the top of the spread stays within about 0.07% above the frequency held without it.

Registers
---------

A register is written at the ck16 rising edge where bus_sel and bus_we are both high, and read at the edge where bus_sel is high and bus_we low. Writing a trim value clears the trim-loaded bit.

.. include:: blocks/logic.rst
   :start-after: A write to a trim value clears the trim-loaded bit.
   :end-before: cal_fail stays set until the next trim start.

Performance
-----------

The table gives every row of the specification and the figures that verification needs, at the three corners. Schematic means transistor-level blocks on the kit's models with estimated wire loads, extracted means the drawn front end from its capacitance-only extraction with the other blocks as schematic, and model means the loop model with its parameters from block simulations at the same corner. Random jitter and phase noise are estimates from simulated sensitivities and device noise. "CI run" is the clean-clone run of ``signoff run`` on commit 1d69673, recorded in the verification chapter (Verification, CI record).

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 12 13 15

   * - Figure
     - tt
     - slow
     - fast
     - Limit
     - Source
     - Run
   * - Slowest band at code 0 (MHz)
     - 9.75
     - 6.90
     - 14.33
     - ≤ 14.7
     - schematic
     - bench model, CI run
   * - Fastest band at code 1023 (MHz)
     - 26.43
     - 19.48
     - 36.71
     - ≥ 17.3
     - schematic
     - bench model, CI run
   * - Least band overlap (%)
     - 20.2
     - 18.3
     - 21.4
     - ≥ 1
     - schematic
     - bench model, CI run; 17.0 to 23.2 at the five samples at tt
   * - Largest band step (%)
     - 3.65
     - 4.07
     - 3.25
     - 4.5 planned
     - schematic
     - bench model, CI run
   * - Frequency error after two-point trim (ppm)
     - 190
     - 165
     - 91
     - ≤ 2000
     - model
     - bench model, CI run; 118 to 190 at the samples; reading shaped as (e^{bx} − 1)/b, trim at −10 and 75 °C. These are the model's figures, whose modulator has one gain and no temperature behaviour of its own. The transistor modulator departs from it at the cold end, most at slow, so the circuit's error at −40 °C is larger than the model's, and the project has not measured it.
   * - Frequency error with the batch polynomial (ppm)
     - 66
     - 308
     - 141
     - ≤ 500, stretch
     - model
     - bench model, CI run; 45 to 237 at the samples; the polynomial was fitted at tt with the present blocks. These are the model's figures, on the same modulator as the row above, so the circuit's error at −40 °C is larger than the model's, most at slow, and the project has not measured it.
   * - Lock from cold start (ms)
     - 3.58
     - 4.07
     - 2.94
     - ≤ 8
     - model
     - bench model, CI run
   * - Closed-loop bandwidth (Hz)
     - 536
     - 523
     - 512
     - 300 to 800
     - model
     - bench model, CI run; 0 dB of peaking at the highest K_DCO of the temperature and supply sweep. These are the model's figures at its Kµ of 1.71 to 1.76. The transistor modulator's slope (row below) puts the loop gain at about 0.165 to 0.18, about 570 to 660 Hz by the table in doc/model.rst, Loop gain and bandwidth.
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
   * - Random period jitter (ps rms, estimate)
     - 57.7
     - 53.1
     - 62.5
     - ≤ 100
     - model (.noise and ISF of the schematic ring)
     - bench model, CI run
   * - Fine headroom over temperature and supply (%)
     - 11.5
     - 3.8
     - 29.6
     - ≥ 0
     - model
     - bench model, CI run
   * - Target density over temperature
     - 0.422 to 0.527
     - 0.383 to 0.488
     - 0.389 to 0.496
     - 0.14 to 0.86 planned
     - model
     - bench model, CI run
   * - 7th-harmonic drop with the spread on, 100 kHz Gaussian RBW (dB)
     - 9.36
     - 9.29
     - 9.34
     - ≥ 8
     - model
     - bench model, CI run
   * - Top of the spread against the lock without it (ppm)
     - +230
     - +90
     - +108
     - 
     - model
     - bench model, CI run, at the model's Kµ of 1.71 to 1.76; the logic bench gives +118 to +207 at tt with K_DCO scaled by 0.75 to 1.25. The target offset assumes Kµ = 1.7, and its term 0.5% · (1 − 1.7/Kµ) alone is +330, +660 and +730 ppm at the transistor modulator's 1.82, 1.96 and 1.99 (``make deadband``; doc/blocks/spread.rst, Target offset)
   * - Top of the spread against the loop's target, and depth, in the settling run (ppm, %)
     - +242, 0.972
     - 
     - 
     - 
     - extracted, settling run
     - ``make loop-spread`` at tt (doc/blocks/spread.rst), first amplifier before its raise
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
     - extracted, two-run arrangement
     - bench loop, CI run (29 updates at G = 0.16, 2.5 ns step limit)
   * - Closed-loop lock on transistors (lock_ppm)
     - 55.7
     - 4.4
     - 45.9
     - ≤ 200
     - extracted
     - bench loop, CI run: the settling-run figure, printed where the reference cycles agree with their twin
   * - Transistor cycles against their twin (ppm of charge)
     - +63.3
     - +74.9
     - +51.3
     - ≤ 100 (own tolerance)
     - extracted
     - bench loop, CI run (twin at 2.5 ns taking the transistors' decisions, transistor deck at 0.3125 ns)
   * - Model against settling run, step response (%)
     - 2.3
     - 2.3
     - 2.3
     - ≤ 20
     - model and extracted
     - bench loop, CI run
   * - Power at tt into 2 pF, logic excluded (mW)
     - 0.396
     - 
     - 
     - ≤ 0.8
     - extracted
     - the eight cycles before the step of the tt reference cycles, bench loop, CI run
   * - Front end phase slope at 500 kHz (rad)
     - 0.6758
     - 0.6790
     - 0.6768
     - ≥ 0.6
     - extracted
     - signoff/frontend.toml, CI run
   * - Divider at ff, 1.71 V, 85 °C, res and cap low
     - div32_ok = 1
     - 
     - 
     - 1
     - schematic
     - bench crossing, CI run
   * - Logic bench failures
     - 0
     - 
     - 
     - 0
     - RTL around the model's plant
     - bench logic, CI run
   * - Stuck bitstream flagged (µs)
     - 145.5
     - 
     - 
     - ≤ 256
     - RTL around the model's plant
     - bench logic, CI run
   * - Code steps in holdover, runt pulses
     - 0, 0
     - 
     - 
     - 0, 0
     - RTL around the model's plant
     - bench logic, CI run
   * - Unknown outputs after reset
     - 0
     - 
     - 
     - 0
     - RTL in Icarus
     - bench logic, CI run
   * - Setup and hold slack of the routed logic at slow and fast, 5% derate (ns)
     - 
     - 1.450, 0.124
     - 9.344, 0.143
     - ≥ 0
     - routed logic
     - bench flow, CI run
   * - Routing and antenna violations of the routed logic
     - 0, 0
     - 
     - 
     - 0, 0
     - routed logic
     - bench flow, CI run
   * - Routed logic against its netlist (Magic extraction, netgen)
     - 0 differences
     - 
     - 
     - 0
     - routed logic
     - bench flow, CI run (row flow_lvs)
   * - Logic after synthesis: cells, registers, area (µm²)
     - 9,085, 1,196, 82,743
     - 
     - 
     - 
     - synthesis for sky130_fd_sc_hd
     - bench flow, CI run; 457 × 457 µm die at 45 % utilisation (doc/flow.rst)

The frequency error after the two-point trim at −10 and 75 °C comes from the model with the block fits of each corner and sample. The shaping of the sensor reading sits in the logic (tcomp and the trim engine), not in the converter, and its constant b = 2.1 was chosen over the corners and the five mismatch samples (doc/model.rst, Frequency error). The batch polynomial, fitted once at tt against the shaped curve, is a stretch row. The closed loop on transistors locks at −55.7, −4.4 and −45.9 ppm at tt, slow and fast in bench loop's settling runs at a 2.5 ns step limit (CI run; at 20 ns the same runs gave −54.0, −90.7 and −74.6 ppm), and bench loop prints that figure wherever the ten transistor cycles agree with their settling-run twin, which CI checks at every corner. In the last CI run they agree at every corner (+63, +75 and +51 ppm of charge against 100 ppm), with the twin taking the transistor deck's decisions (doc/failures.rst, Twin one cycle behind at slow after the amplifier's raise). With the spread on, a settling run at tt holds the top of the spread 242 ppm above the loop's target frequency with a depth of 0.972%, against +193 ppm and 1.028% in the model (``make loop-spread``, doc/blocks/spread.rst). Rows not met and parts not built are listed in ``signoff/pending``.

With the first amplifier before its raise, the modulator's first integrator leaked about 1.05% of its state a frame, so near a short cycle of the bitstream its count stayed fixed over a band of drive frequency, and the loop could lock anywhere inside that band. At fast the 16 MHz density lay next to 11/28, and the settling run locked at −207 ppm. Open-loop runs at the settling run's 20 ns step limit held the count from about −250 to +50 ppm, and at the converged 2.5 ns limit from about +100 to beyond +300 ppm (schematic blocks, extracted front end, runs deadband_fast and deadband_fast_2n5). The raised amplifier leaks 0.42 to 0.60% a frame. Its open-loop count at 2.5 ns, swept in 25 ppm steps over ±150 ppm of 16 MHz, holds on a short cycle over 50 ppm at tt (15/32) and at fast (12/31, up to 75 ppm at 1.25 ns) and nowhere at slow (``make deadband``, runs sweep_tt, sweep_slow and sweep_fast, schematic blocks with the extracted front end). Half of 75 ppm is counted in the lock and frequency-error budgets (doc/model.rst, Frequency error).

Plots
-----

Every plot is drawn by ``make plots`` from the CI run of commit 1d69673 (Verification, Plots).

Tuning of the ring at tt from the tuning points of benches model and loop (schematic, ``plots/tuning.py``):

.. image:: img/tuning_tt.png

Lock transient of bench loop's settling run at tt with the extracted front end, and the model's codes from the same preset (``plots/lock.py``):

.. image:: img/lock_tt.png

Phase noise by source at tt, bench model's estimate from .noise and the ring's impulse sensitivity (``plots/noise.py``):

.. image:: img/phase_noise_tt.png

The 7th harmonic in a 100 kHz Gaussian RBW with the spread on and off, the loop model at tt rerun from bench model's parameters (``plots/spread.py``):

.. image:: img/spread_tt.png

Layout of the front end, 211.7 × 194.1 µm, from the GDS of ``layout/frontend.py`` at the same commit (``layout/plot.py``):

.. image:: img/layout_frontend.png
