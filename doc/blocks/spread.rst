Spread generator (spread)
=========================

Design
------

The spread generator (``rtl/spread.sv``) adds a triangular downspread of 1% to the fine code after the loop's integrator. The triangle steps once a bit (at bit_valid) and repeats every 16 bits, which is 512 ck16 cycles or 31.25 kHz at 16 MHz. Its level runs 0, 1, ..., 8, 7, ..., 1, and the spread added to the code is

.. math::

   \mathrm{spread} = -\mathrm{round}\left(\frac{\mathrm{level}\cdot\mathrm{depth}}{8}\right),\qquad
   \mathrm{depth} = 0.05625\,k_i\ \mathrm{LSB}

with the depth held in 1/64 LSB and clamped to 255 LSB. Level 0 is the top of the triangle, where the code is the integrator's own. The loop filter adds the spread to the truncated code and clamps the sum to 0 to 1023, and the dither still carries the integrator's fraction.

The sinc³/32 decimator has its notches at every multiple of 15.625 kHz. The triangle's fundamental and all of its harmonics are multiples of 31.25 kHz, and every 32-bit window of the decimator holds exactly two triangles, so each count sees only the profile's mean and the integrator is never driven by the modulation. Sixteen steps a period cost nothing in emission: the 7th harmonic of the stepped triangle reads 9.27 dB down in a 100 kHz RBW, against 9.01 dB for a smooth triangle of the same depth (``tests/test_spectrum.py``).

Depth scaling
-------------

The trim measures Δ, the difference in ck16 counts between two fine codes 64 apart over 1024 ref_clk periods, and sets k_i = 186414 / Δ. One percent of the frequency is 0.01 · 64 · 16384 / Δ = 10485.76 / Δ LSB, which is 0.05625 k_i. The depth therefore follows K_DCO in the same way as the loop gain and needs no divider of its own. Note that a k_i written over the bus scales the depth with it.

Target offset
-------------

The loop holds the mean count at the target, so without an offset the mean of the spread would sit at the frequency of the target and the top 0.5% above it. The target is lowered by half the depth in counts, Kµ · 0.005 · 32768 = 279 at Kµ = 1.7. The offset is not switched as a step. The level is passed through a second sinc³/32 decimator that is cleared and strobed together with the bitstream's, and the offset is −279 · S / 131072, where S is the level's count (131072 when the window holds whole triangles). The offset thus changes at each update exactly as the count does when the spread starts or stops, and neither the integrator nor lock detection sees a step. A first design that switched the offset as a step lost lock 213 to 406 µs after the spread was switched on in every logic bench case.

tcomp adds the offset after its own register, so the offset acts at the update where the count changes. A new sensor reading takes 115 to 228 cycles to reach the target, because tcomp shapes it first.

The offset assumes Kµ = 1.7, and the top of the spread lands 0.5% · (1 − 1.7/Kµ) above the lock without spread, plus half of the depth's own error. The transistor modulator's mean density moves by 1.82, 1.96 and 1.99 per unit of ln f at tt, slow and fast (``make deadband``, runs sweep_tt, sweep_slow and sweep_fast, schematic blocks with the extracted front end; doc/blocks/frontend.rst, Dead bands), which puts the first term at +330, +660 and +730 ppm. The model's plants take Kµ = 1.71 to 1.75 from the slope of the bridge's fundamental phase, which puts it within +140 ppm, and the model's figures below are at those gains.

Control
-------

The spread runs while control bit 5 (spread_en) is set and the loop is enabled, so the band search and the trim never see it. With spread_en low, the spread and the offset are zero and the loop is unchanged. In manual mode the target register is used as written, and the offset must be subtracted from it by the writer.

.. list-table::
   :header-rows: 1
   :widths: 8 12 8 8 10 54

   * - Address
     - Name
     - Bits
     - Access
     - Reset
     - Function
   * - 0x0
     - control
     - [5:0]
     - rw
     - 0x1E
     - bit 5 spread_en, the 1% triangular downspread while the loop runs (bits 0 to 4 as before)

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Port
     - Direction
     - Description
   * - enable
     - input
     - spread_en and the loop enable
   * - clear
     - input
     - band_change, clears the level decimator with the bitstream's
   * - bit_strobe
     - input
     - bit_valid, one step of the triangle and of the level decimator
   * - k_i
     - input
     - integrator gain register, sets the depth
   * - spread[9:0]
     - output
     - signed spread in fine LSB, 0 to −255, to the loop filter
   * - offset[15:0]
     - output
     - signed target offset in counts, −279 once the level decimator's window holds whole triangles, to tcomp

Verification
------------

``tests/test_model.py`` compares the replica's spread, offset, code and lock with the RTL in Icarus at every bit of a cold start with the spread on (case spread of the top comparison). The logic bench locks the tt plant without spread, switches the spread on and compares 16 whole triangle periods taken 2 ms later with 16 taken before. The plant's fine slope is scaled about code 512 by 1, 0.75 and 1.25, with k_i set from the scaled K_DCO. Each case must keep lock without a freeze, hold the top within 300 ppm of the lock without spread (half of the depth's 5%, plus 50 ppm for the plant's Kµ against 1.7), hold the depth within 0.95 to 1.05%, and hold the mean code within 1.5 LSB of the code without spread plus the mean spread.

The model runs a cold start with the spread bit set next to one without, and takes its figures from the last 64 triangle periods. The 7th harmonic's peak is read through a Gaussian RBW (``illorc/spectrum.py``), and the top is the frequency of each bit's code without its spread. doc/model.rst gives the definitions.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 30

   * - Figure
     - tt
     - slow
     - fast
     - Source and run
   * - h7_drop_db (limit ≥ 8 dB)
     - 9.13
     - 9.30
     - 9.22
     - model, ``python3 -m illorc.model report tests/cases/plant_CORNER.json`` (logic with the weighted band search)
   * - spread_top_ppm, top against the lock without spread
     - +54
     - +252
     - +106
     - model, same run
   * - spread_depth_pct
     - 1.004
     - 1.047
     - 0.993
     - model, same run
   * - depth at −40 / 85 °C (%)
     - 1.002 / 1.008
     - 0.998 / 1.047
     - 0.993 / 1.000
     - model, same run
   * - h7 drop at −40 / 85 °C (dB)
     - 9.06 / 9.08
     - 9.06 / 9.30
     - 9.22 / 9.27
     - model, same run

The top against 16 MHz itself also carries the trim's error at the corner's temperature (+3609, −3914 and −4095 ppm with the spread, against +3555, −4165 and −4200 ppm without), which is the frequency-error row's and not the spread's.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Logic bench case (tt plant)
     - Top (ppm)
     - Top against 16 MHz (ppm)
     - Depth (%)
     - Mean code shift (LSB)
   * - K_DCO × 1
     - +15
     - +287
     - 1.002
     - +0.07
   * - K_DCO × 0.75
     - +47
     - +330
     - 1.011
     - +0.29
   * - K_DCO × 1.25
     - +45
     - +311
     - 1.008
     - +0.16

These come from ``bash tests/logic/run_logic_bench.sh`` (Verilator, RTL around the model's plant), which prints spread_top_ppm, spread_depth_pct_min and spread_depth_pct_max. The lock without spread sits about +272 ppm from 16 MHz there, because the bench's trim words are taken at 25 and 85 °C and the plant runs at 27 °C.

Settling run with the spread
----------------------------

One settling run at tt (``make loop-spread``, extracted front end) closes the loop with the spread on. The deck is the settling deck of bench loop: bias, front end and modulator on transistors, the ring, divider and retiming behavioural and fitted at tt, and the RTL in d_cosim. It starts in lock at code 488 with spread_en set, k_i at 589 (9.20) and the target written 279 counts low, as manual mode requires, and runs 12 updates. The figures come from the oscillator's control over the last 16 triangle periods, with the top taken as the time within half a level step of each period's highest frequency.

.. list-table::
   :header-rows: 1
   :widths: 46 18 36

   * - Figure
     - Settling run
     - Model at tt (bench model, CI run)
   * - Top against the loop's target frequency (ppm)
     - +242
     - +193 against the lock without spread
   * - Depth (%)
     - 0.972
     - 1.028
   * - Mean against the loop's target frequency (ppm)
     - −4,620
     -
   * - Share of time at the top (%)
     - 5.9
     - 6.25 (one bit in 16)

The top lies 49 ppm above the model's. The depth is lower because bench loop sets k_i from its own K_DCO (216.9 ppm/LSB) and a Kµ of 1.88, so 0.075·k_i (the depth constant of the loop gain of 0.12 then in use) gives 44.2 LSB, which is 0.96% at that K_DCO, while the model's trim sets k_i from its measured Δ. The mean sits at the top less half the depth, as it should. The integrator's code moved from 488 to 489 during the run.
