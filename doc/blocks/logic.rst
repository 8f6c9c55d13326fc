Loop logic
==========

The loop logic closes the frequency-locked loop in the digital domain and runs the oscillator from reset to lock. Everything runs on ck16, with enables at the bit rate (500 kHz at 16 MHz) and the update rate (15.625 kHz). ref_clk is used only by the trim and is synchronised by two flops.

The phase selector (``phase_select``) samples bit_wb and bit_t once a drive period and gives a one-cycle strobe, bit_valid. A sinc³ decimator turns 32 bits into a count at each update, and the loop filter integrates the count error into the 10-bit fine code with 6 fractional bits. A first-order delta-sigma modulator on those fractional bits drives the DAC's dither cell at the bit rate, so the mean code carries the fraction. The sequencer starts the ring in band 0 at code 1023, waits for the first temperature reading and for a loaded trim, runs the band search and enables the loop. Lock detection, holdover, the temperature decimator, the target computation (``tcomp``), the two-point trim, the register block and the output clock gate complete the logic. The spread generator (doc/blocks/spread.rst) adds a 1% triangular downspread after the integrator and lowers the target by the profile's mean.

The top is ``rtl/illorc_logic.sv``. It contains ``regs``, ``sequencer``, ``phase_select``, ``decimator``, ``band_search``, ``holdover``, ``loop_filter``, ``spread`` (with ``sinc3``), ``lock_detect``, ``tsense_decim``, ``tcomp`` (with ``shape``), ``trim`` (with ``divider``) and ``clkgate``, one module a file in ``rtl/``. The trim borrows tcomp's shape unit for one round at its second point. The logic passes ``read_slang rtl/*.sv; synth -top illorc_logic; check -assert`` in Yosys and compiles in Icarus with ``-g2012``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Description
   * - ck16
     - input
     - ring output, the only clock of the logic
   * - rst_n
     - input
     - active-low reset, asserted asynchronously, released on the second ck16 rising edge after it goes high
   * - ref_clk
     - input
     - trim reference, 1 MHz, synchronised
   * - d32
     - input
     - divider output (500 kHz), read by the phase selector
   * - bit_wb
     - input
     - modulator bit
   * - bit_t
     - input
     - temperature sensor bit
   * - bus_sel, bus_we, bus_addr[3:0], bus_wdata[15:0]
     - input
     - register bus
   * - bus_rdata[15:0]
     - output
     - register read data
   * - band[4:0]
     - output
     - ring capacitor band, 0 is the fastest
   * - fine[9:0]
     - output
     - fine DAC code
   * - dither
     - output
     - DAC dither cell, one LSB, changes once a bit period
   * - demod_pre
     - output
     - demodulator phase, retimed in phasegen
   * - cmp_ck
     - output
     - modulator comparator clock
   * - int_rst
     - output
     - high for 8 ck16 cycles at every band change and decimator clear, resets both modulator integrators
   * - bias_en, out_en
     - output
     - bias and output buffer enables. out_en changes only on the falling edge of ck16.
   * - div_rst_n
     - output
     - divider reset, low during reset and while div_run is low
   * - locked, holdover, cal_fail
     - output
     - status

Every output comes from a flop, and every flop is cleared by the synchronised reset, so no output is unknown once rst_n has been asserted. The reset state runs the oscillator in band 0 at fine code 1023 with the bias, the output buffer and the divider on. That is the fastest setting, which the ring's range puts at 17.3 MHz or more at every corner, so every timer below ends no later than it would at 16 MHz.

Start-up and normal operation
-----------------------------

The sequencer has two modes. In automatic mode (control bit 4 high, the reset value) it owns the band, the code and the loop enable. In manual mode the band, fine preset, target and loop enable come from the registers, which is how the settling run of the loop bench presets the logic. The trim engine takes over band, code and phase_sel while it runs, in either mode.

.. list-table:: Sequencer in automatic mode
   :header-rows: 1
   :widths: 16 20 64

   * - State
     - Band and code
     - Leaves when
   * - START
     - band 0, code 1023
     - 2048 ck16 cycles have passed (the bias starts in under 20 µs)
   * - TEMPERATURE
     - band 0, code 1023
     - the first temperature reading is ready (1024 bits)
   * - WAIT_TRIM
     - band 0, code 1023
     - the trim-loaded bit is set
   * - SEARCH
     - searched band, code 512
     - the band search ends, to LOOP, or to RETRY when its final count is 0 or 32
   * - LOOP
     - found band, integrator, band steps
     - a trim-loaded command or a trim start
   * - TRIM
     - trim engine
     - the trim engine ends a point
   * - RETRY
     - band 0, code 1023
     - 16384 ck16 cycles have passed, then the search is repeated

A trim-loaded command (command bit 2, or the end of a successful trim) restarts the search from band 16 in WAIT_TRIM, SEARCH, LOOP or RETRY, so trim values restored by firmware after power-up take effect and the band is never left on reset values. In the loop the accumulator starts at code 512 and integrates only once the decimator holds a full window, three updates after the last band change.

Lock time
~~~~~~~~~

Timers in bits run at the drive rate. In band 0 the ring is at 16 MHz or faster, so the figures below, taken at 16 MHz, are upper bounds until the search starts.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Step
     - Count
     - Time at 16 MHz
   * - bias and ring start
     - 2048 ck16 cycles
     - 0.13 ms (0.1 ms planned)
   * - first temperature reading
     - 1024 bits
     - 2.05 ms
   * - band search, 5 steps of 32 settling and 32 counted bits
     - 320 bits
     - 0.64 ms
   * - decimator fill after the last band change
     - 3 updates
     - 0.2 ms
   * - integrator from one band step to 200 ppm at 300 Hz
     -
     - 2.9 ms
   * - total
     -
     - 5.9 ms against 8 ms

Band search
~~~~~~~~~~~

The search is a successive approximation over the five band bits, starting with band 16 from the reset band 0. At each step the band changes, the decimator is cleared and int_rst resets both modulator integrators. The first 32 bits after the change are ignored, and the next 32 are counted with triangular weights that rise from 1 to 16 and fall back to 1, 272 in all. The ring is taken as fast at that band and code 512 when the weighted density exceeds the target by half a count of 32:

.. math::

   \frac{\mathrm{weighted}}{272} > \frac{\mathrm{target} + 512}{32768},
   \quad\text{computed as}\quad 2048 \cdot \mathrm{weighted} > 17\,(\mathrm{target} + 512)

A fast band keeps its bit and the search moves to slower bands. The result is the slowest band that is fast by the margin, about 0.9% of frequency at Kµ = 1.7, so the lock code lies between about code 470 and one band step below it (codes 270 to 410 at the fitted plants).

A plain count of 32 bits misses the density by up to 1.2 counts after full settling, because the window cuts the modulator's pattern at any phase, and one count is about one band step in the upper bands. With the threshold at the target itself, the band two steps slower than the one that holds the target at code 400 lies only 0.4 to 0.7 count below it, and a high count there ended the search two bands slow. Near the threshold the triangular weights keep the error within 0.43 count at the fitted plants, and the margin leaves 0.9 to 2.0 counts between the threshold and any band whose wrong decision would end the search more than one band from the target. A larger margin moves the lock code further from the trim's code, where K_DCO and so the spread's depth differ more. With a margin of 3/4 count the model's cold start at the slow plant and −40 °C ended in band 0 at code 255 instead of band 1 at code 447, and the spread there was 1.125% deep.

The 32 settling bits cover the modulator's recovery after a reset, which the fitted plants put at 1, 5 and 5 bits at tt, slow and fast. They would not cover a recovery from saturation without the reset, which took 64 to 320 bits in the first closed loop.

A search whose final count (the plain count of the last step) is saturated, 0 or 32, ends with search_fail set in the status register. The band returns to 0, the code to 1023 and the loop stays disabled. The sequencer waits 16384 ck16 cycles in RETRY, no more than 1.02 ms because band 0 runs at 16 MHz or faster, and then repeats the search from its start. search_fail shows the result of the last search that ended, so it stays set through the repeats and clears when a search ends with any other count. It also clears in manual mode.

The last trial band lies within a band step of 16 MHz at code 512, so its density lies within about 0.08 of the target. At a target of 0.14 or 0.86 a second-order modulator gives counts of 1 or 31 there, and a narrower limit (an earlier form failed counts outside 2 to 30) would fail a healthy die and repeat the search in the same band without end. A stuck bitstream gives 0 or 32.

Within a search step a stuck bitstream cannot be told from a healthy modulator that saturates in a far band. At the slow corner the first trial band runs about 41% slow, and with a target density of 0.27 or less the next trial saturates on the same side, so no run-length rule applies during the search. Only the final count, taken in a band next to the result, is judged. A bitstream that sticks inside the last step can leave that count inside the range, and the loop then starts and holdover catches it with the code at 512.

Loop filter and dither
~~~~~~~~~~~~~~~~~~~~~~

At each update the loop filter forms ``e = target − cnt`` as a 17-bit signed number. When the loop is enabled, the decimator is full and holdover has not frozen the integrator, the 16-bit accumulator ``acc`` (the code with 6 fractional bits) is stepped and clamped:

.. math::

   \mathrm{acc} \leftarrow \min\left(\max\left(\mathrm{acc} + \left\lfloor \frac{K_I\, e + 512}{1024} \right\rfloor,\ \mathrm{floor}\right),\ 1023 \cdot 64\right)

The floor is 0 with the spread off. With the spread on it is one LSB above the spread's depth in whole LSB, ((depth / 64) + 1) · 64 in acc, so the code plus the spread never falls below 0, even at the deepest rounded step of the triangle. The spread only lowers the code, so the top stays at 1023. The division is an arithmetic shift, and the 512 added before it rounds the step to the integrator's unit. A floored step would leave a mean error of 511.5/K_I counts, −10 to −12 ppm at the trimmed K_I of the fitted plants. K_I carries 6 fractional bits and a count unit is 1024 in cnt, so ``K_I e / 1024`` is the step in 1/64 of a fine LSB. The product comes from a shift-and-add multiplier started by the update strobe. The accumulator takes the new value 17 ck16 cycles after the strobe and fine follows one cycle later. While the loop is disabled the accumulator holds the preset, so the loop starts without a step. The driven code is ``fine = acc / 64`` (truncated) plus the spread, clamped to 0 to 1023.

The count comes from three running sums instead of the usual integrators and combs. A bit at phase p of the 32-bit period weighs T(32 − p) in the count of its own period, 1024 − T(32 − p) − T(p − 1) in the next and T(p − 1) in the one after, with T(k) = k(k + 1)/2, which is the sinc³ window. Each sum holds at most 32768, so 16 bits hold it, and the count lands in the same cycle as it would from the combs.

The spread generator forms its depth, min(k_i · 1843 / 512, 255 · 64), which also sets the integrator's floor, and then the spread, (level · depth + 256) / 512, in 16 steps of one shift-and-add multiplier after each bit strobe. The spread reaches fine 18 cycles after the strobe, well before the comparator clock of the next bit. A k_i written while the spread runs changes the depth within one bit, and that bit sees a depth between the old and the new.

The dither modulator adds the 6 fractional bits of acc into a 6-bit phase at every bit strobe and drives the carry to dither, one bit later. The mean of dither is the fraction over 64, so the mean frequency sits on the integrator's value and not up to one LSB below it. The dither cell adds one unit on top of the segmented code, so at code 1023 it still has effect.

Band step
~~~~~~~~~

In the loop the integrator can reach a clamp because the search ended in a band whose fine range misses 16 MHz (a disturbance during a search step can do that), or because drift has carried the lock beyond the fine range. band_search then moves the band by one. An update is held when the integrator step would pass the floor or the top and the clamp takes it there. After 16 held updates in a row on the same side the step is armed, and at the next update the band moves by one toward that side, to a slower band when held at the floor and to a faster band when held at the top. The decision waits that one update because a bitstream that sticks within an update reaches the integrator's count before the run-length counter reaches 24 bits. A run that began in the sixteenth update freezes the integrator before the next one, and the freeze clears the count.

The integrator and its two holdover copies are loaded with the code that keeps the frequency, the rail moved by the trim's band step (the band_step field, in fine codes):

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Held at
     - New band
     - New acc
   * - floor
     - band + 1
     - floor + 58 · band_step
   * - top
     - band − 1
     - 1023 · 64 − 80 · band_step

The trim measures K_DCO and the band step near the lock code, where K_DCO is about 10% lower than between code 0 and the preset and about 20% higher than between the preset and 1023, so the step is taken as 58/64 and 80/64 of band_step. Over the fitted plants the output then moves by less than 0.45% at a band step within two bands of the trim's band (0.04 to 0.36% in the logic bench). The plants' bank has a larger step at its binary carries (band 15 to 16 is 3.04% against 2.38 to 2.51% beside it at tt), and a step there moves the output by up to 0.6%.

The band change clears the decimator, pulses int_rst and blanks holdover's counter as in the search, so locked drops at every band step and the loop takes up again three updates later. The rule is blocked, and its count cleared, by the freeze (any run of 24 equal bits, held through the eight quiet updates that clear holdover), by holdover, by manual mode, by the trim and whenever the loop is disabled. A bitstream that sticks within the last 23 bits before the move cannot yet be told from a healthy one, so the band moves and holdover then holds the new band and code, which keep the frequency from before the fault as closely as any band step does.

At band 0 held at the top, or band 31 held at the floor, no band lies beyond. The code stays at its rail and status bit 12 (band_end) is set while the count stays armed. Status bit 13 (band_stepped) is set at every band step and kept until command bit 3.

Lock detection
~~~~~~~~~~~~~~

lock_detect judges the loop filter's error e one cycle after each update while the loop integrates. locked is set after 8 updates in a row under 32 (about 540 ppm with Kµ = 1.8), and cleared after 4 updates in a row at or over it. It is cleared while the integrator is frozen and whenever the loop is disabled.

Temperature and target
~~~~~~~~~~~~~~~~~~~~~~

tsense_decim is a sinc² filter of bit_t. The first reading is decimated by 512 and is ready after 1024 bits (1023 bits of window). The filter is then cleared and decimates by 2048, giving a reading every 2048 bits from 4096 bits after the restart. The reading µT is the density of ones times 65536, clipped to 65535. Two running sums replace the integrators and combs. At phase p of a period of N bits a one adds N − 1 − p to the window that ends with this period and p + 1 to the next, so the bit that ends a period weighs N in the next window.

tcomp forms

.. math::

   \mathrm{target} = a_0 + \frac{a_1\, s(\mu_T - \mu_{T0})}{4096} + \mathrm{offset}

with a1 signed and 12 fractional bits, the quotient truncated towards zero and the sum clamped to 0 to 32768. The reading is shaped so that the line through the two trim points follows the bridge's curvature (Loop model, Frequency error). ``shape`` forms s(u) = (e^{bx} − 1)/b in reading counts, x = u/65536 and b = 2.1, by Horner's rule on the series to x⁶:

.. math::

   h_5 = C_5,\quad h_k = C_k \pm \lfloor |u|\,h_{k+1} / 2^{16} \rfloor,\quad s = \pm\min(\lfloor |u|\,h_0 / 2^{14} \rfloor, 65535)

with |u| clipped to 65535, the sign of u, and C = 16384, 17203, 12042, 6322, 2655 and 929 (b^k/(k+1)! in 14 fractional bits). One shift-and-add multiplier serves the six products in 96 cycles and then the slope product |a1| · s as a seventh. tcomp runs shape without end and writes the target's base one cycle after each result, one result every 114 cycles, so a new reading reaches the target 115 to 228 cycles after the edge that moves µT, and the loop updates of those bits still use the old target. At the trim's second point the trim takes one round of the unit for s(µT2 − µT1) without the seventh product. That round leaves the target alone, so a reading can then take up to 97 cycles longer to reach it. The offset is the spread's. It is added after the register, so it acts in the same update as the count.

Holdover
--------

holdover runs a run-length counter on the bits taken at each bit strobe. The counter is held at zero for the first 32 bits after every band change, the same bits that the search ignores, because the modulator holds its last bit for a while after a reset. Its thresholds act only while the loop is enabled, before lock as well as in lock, so holdover always means a held code. Freeze and holdover clear whenever the loop is disabled. The search and the trim saturate a healthy modulator for whole steps and windows, so the counter is not armed in either, and a stuck search is reported by search_fail instead.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Event
     - Action
   * - 24 equal bits
     - the integrator freezes, and acc returns to its value before the last two integrator steps
   * - 64 equal bits (128 µs at 16 MHz)
     - holdover is set, and the sticky stuck bit in the status register with it
   * - 8 updates in a row without a run of 24
     - freeze and holdover clear, and the loop continues from the restored code

The sinc³ window spans 94 bits, so a count saturates only three updates after the bitstream sticks. 24 equal bits take 48 µs, less than one update, so at most one step of partly stuck counts reaches the accumulator before the freeze, and the restored value predates it. In normal lock, runs stay under 10 bits. The dither keeps running from the restored fraction, so holdover keeps the mean frequency, and the output never stops.

Trim
----

The two-point trim runs on command, once at each trim temperature. Firmware holds the die at the first temperature and writes command bit 0, then at the second temperature writes command bit 1. A second point without a first one sets cal_fail.

At each point the engine:

1. finds the band by successive approximation with the code at 512, counting ck16 over 256 ref_clk periods against 4133, 0.9% above 16 MHz. That is the search's margin at Kµ = 1.72, so the trim ends in the band that the search will choose and measures K_DCO near the code at which the loop runs; with the threshold at 4096 it ended one band slower, where K_DCO at tt was 4% lower and the spread's depth 4% too deep,
2. finds the code to a quarter LSB by successive approximation over acc bits 15 to 4, counting over 256 periods for the integer bits and 1024 for the two fractional bits, and sets acc bit 3,
3. counts over 4096 periods and keeps the offset from 65536, or sets cal_fail when it exceeds 64 (about 1000 ppm),
4. counts over 1024 periods at two codes 64 apart around the found code (moved inward near the ends) and keeps the difference, K_DCO in counts, or sets cal_fail when it is not positive,
5. counts over 1024 periods at the found code in the band that differs from the found band in the lowest bit, and keeps the difference from 16384 plus a quarter of step 3's offset, the band step in counts (limited to 2047),
6. steps phase_sel over all 32 windows with the ring held at the found code. Each step clears the decimator and pulses int_rst, and skips the first full count, which still holds bits from the reset. Two counts give the density, and a window whose density lies within 0.3125 of 0.5 is measured again over sixteen counts. Each density is referred to exactly 16 MHz by subtracting 0.9 times the offset of step 3 (Kµ = 1.8), computed as ⌊115 · offset / 128⌋, which equals ⌊29491 · offset / 32768⌋ for every offset that step 3 passes,
7. records µT at the end.

Every count window starts two ref_clk edges after a change. At the first point the engine keeps the index and density of the first two windows, in phase_sel order, whose density lies within 0.3125 of 0.5 (the legal 0.25 to 0.75 widened by 0.0625 for the temperature swing between the points). At the second point each kept window is scored by the larger distance of its two densities from 0.5, and the window with the lowest score, the first on a tie, is taken for both points. cal_fail is set when no window was kept, when the lowest score exceeds 0.3125, or when the two readings of µT lie less than 2048 apart. The readings are compared when tcomp's shape unit takes the second, up to 114 cycles after the scan ends, and µT2 below is that reading. Otherwise the engine writes

.. math::

   a_0 = d_1,\quad \mu_{T0} = \mu_{T1},\quad a_1 = \frac{4096\,(d_2 - d_1)}{s(\mu_{T2} - \mu_{T1})},\quad k_i = \frac{186414}{\bar{\Delta}},\quad \mathrm{band\_step} = \frac{64\, S_2}{\bar{\Delta}}

with S₂ the band step count of the second point, band_step limited to 255, d the two densities of the chosen window times 32768, s the shaped reading of tcomp (formed by tcomp's shape unit in the borrowed round), Δ̄ the mean of the two K_DCO counts, the quotients truncated and a1 clipped to ±32767. The constant gives a loop gain G = K_I · K_DCO · 32 · Kµ of 0.16 for Kµ = 1.8, which puts the closed-loop bandwidth near 500 Hz (Loop model, Loop gain and bandwidth). The write sets the trim-loaded bit, which restarts the search. A point takes about 21 ms, of which the window scan takes 8 ms and step 3 4 ms. Step 3 and the sixteen counts are there because the code found by counting lies up to a quarter LSB and one count (about 110 ppm) below 16 MHz, and two counts scatter by about 85 ppm.

A third window legal at the first point is not kept and cannot be chosen. That never changes the choice where the density falls by more than 0.3125 a window, because no three windows then fit into the legal span of 0.625, and the fitted plants fall by 0.50 to 0.51 a window (the modulator's gain times 2π/32). The trim's Icarus test checks the RTL against the replica with three legal windows at the first point.

Every count window times out after twice its length in ck16 cycles at 16 MHz, counted from its start, and the window scan times out when ref_clk gives no edge for 8192 ck16 cycles, although it counts no ref_clk. A timeout ends the point with cal_fail set.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Window
     - Length
     - Timeout
   * - 256 ref_clk periods (steps 1 and 2)
     - 4096 cycles
     - 8192 cycles
   * - 1024 ref_clk periods (steps 2 and 4)
     - 16384 cycles
     - 32768 cycles
   * - 4096 ref_clk periods (step 3)
     - 65536 cycles
     - 131072 cycles
   * - window scan (step 5), between ref_clk edges
     - 16 cycles
     - 8192 cycles

With ref_clk present a window reaches its timeout only if ck16 runs above about 31.5 MHz, because each window also waits for the two skipped edges. The trial bands of the plant files, with the ring scaled by 0.8 to 1.25, stay under 27 MHz.

A point that ends with cal_fail, whatever the cause, leaves the trim registers and the trim-loaded bit as they were before the command, and drops trim busy. In automatic mode the sequencer then leaves TRIM as it does after a good first point. With the trim-loaded bit set it restarts the search from band 16 and closes the loop on the stored phase_sel, k_i, a0, a1 and mu_t0. Without it the ring waits at band 0 and code 1023, in WAIT_TRIM once the first temperature reading is ready, until a trim is loaded.

Output clock gate
-----------------

clkgate registers the output enable on the falling edge of ck16. The output buffer gates ck16 with out_en, so out_en only changes while ck16 is low and clk_out has no runt pulse. The asynchronous reset sets out_en high. A reset asserted while the output is disabled and ck16 is high gives one short pulse, which is the only exception.

Registers
---------

A write takes place at the ck16 rising edge where bus_sel and bus_we are both high. A read is taken at the rising edge where bus_sel is high and bus_we is low, and its data appear on bus_rdata after that edge. Writes to read-only or unlisted addresses are ignored. A write to a trim value clears the trim-loaded bit.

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
     - bit 0 loop_en (manual mode), bit 1 bias_en, bit 2 out_en, bit 3 div_run (releases the divider reset), bit 4 automatic mode, bit 5 spread_en (1% downspread while the loop runs)
   * - 0x1
     - band
     - [4:0]
     - rw
     - 0
     - band in manual mode. Every write clears the decimator and pulses int_rst.
   * - 0x2
     - fine
     - [9:0]
     - rw
     - 1023
     - preset code in manual mode, held by the integrator while loop_en is low
   * - 0x3
     - phase_sel
     - [15:8], [4:0]
     - rw
     - 7
     - trim values, bits 4:0 the demodulation pair (k, k+2), bits 15:8 band_step, the band step in fine codes
   * - 0x4
     - target
     - [15:0]
     - rw
     - 16384
     - target count in manual mode, density × 32768
   * - 0x5
     - k_i
     - [15:0]
     - rw
     - 768
     - trim value, integrator gain in fine LSB per count unit with 6 fractional bits (768 is 12.0)
   * - 0x6
     - a0
     - [15:0]
     - rw
     - 16384
     - trim value, target at µT0
   * - 0x7
     - a1
     - [15:0]
     - rw
     - 0
     - trim value, signed slope with 12 fractional bits
   * - 0x8
     - mu_t0
     - [15:0]
     - rw
     - 0
     - trim value, sensor reading at the first trim point
   * - 0x9
     - command
     - [3:0]
     - w
     -
     - bit 0 trim at the first point, bit 1 trim at the second point, bit 2 trim loaded (restarts the search), bit 3 clears the stuck and band_stepped bits
   * - 0xA
     - mu_t
     - [15:0]
     - r
     - 0
     - latest sensor reading
   * - 0xB
     - target_live
     - [15:0]
     - r
     - 16384
     - target in use
   * - 0xC
     - fine_live
     - [9:0]
     - r
     - 1023
     - code driven to the DAC
   * - 0xD
     - cnt
     - [15:0]
     - r
     - 0
     - last decimator count
   * - 0xE
     - status
     - [13:0]
     - r
     - 0
     - bit 0 full, 1 locked, 2 holdover, 3 cal_fail, 4 stuck (sticky), 5 trim loaded, 6 freeze, 7 trim busy, bits 10:8 sequencer state (START 0, TEMPERATURE 1, WAIT_TRIM 2, SEARCH 3, LOOP 4, TRIM 5, MANUAL 6, RETRY 7), bit 11 search_fail (the last search ended with a saturated final count), bit 12 band_end (held at the floor in band 31 or at the top in band 0 for 16 updates), bit 13 band_stepped (sticky, a band step has taken place)
   * - 0xF
     - kdco
     - [15:0]
     - r
     - 0
     - K_DCO count of the last trim point

cal_fail stays set until the next trim start. The status shows it from the cycle in which trim busy falls. A write to phase_sel does not clear the decimator. Software that changes the pair while the loop runs should follow it with a trim-loaded command.

Co-simulation wrapper
---------------------

``benches/cosim/loop_logic.sv`` wraps the top for d_cosim. It writes the control word with bit 4 low, so the settling run uses manual mode. Note that holdover also acts in manual mode while loop_en is high, so a modulator that starts saturated for 24 bits or more freezes the integrator until 8 quiet updates have passed.

Synthesis
---------

The logic is kept small so that the routed flow stays cheap. Storage is limited to what a decision can use (two windows in the trim), one multiplier serves several products where the time allows (the shape unit, the spread generator), and the decimators run on weighted sums instead of integrators and combs. The figures below are Yosys generic cells with each module synthesised as its own top, its submodules included (``read_slang --top``, ``synth -top``). The loop_filter, band_search, trim, regs and spread rows come from run h_recovery, with the band step, and the others from run synth_after. The trim's figure includes its divider but not the shape unit that it borrows from tcomp. ``make synth`` on the whole logic gives 8,814 cells and 1,196 registers (run h_recovery), against 8,149 cells and 1,159 registers before the band step. The band step's share is the spread's floor and the rail's preset in the loop filter (338 cells), the held count in band_search (103) and the step count, its state and its division in the trim (256). Before the band step, the same netlist mapped to sky130_fd_sc_hd at tt (``dfflibmap`` and ``abc`` with the Liberty file, not the flow's script) gave 7,451 cells and 67,579 µm², and the flow's own synthesis script, with its buffering and its sky130hd mapping, gave 8,393 cells and 77,557 µm² (bench flow in the clean-clone CI run of commit 7731e55), and with the band step 9,085 cells and 82,743 µm² (CI run of commit 1d69673, doc/flow.rst). Neither has been run with the band step.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Module
     - Cells
     - Registers
   * - trim (with divider)
     - 2,782
     - 398
   * - spread (with sinc3)
     - 1,346
     - 180
   * - tcomp (with shape)
     - 1,030
     - 84
   * - loop_filter
     - 1,055
     - 122
   * - regs
     - 664
     - 140
   * - decimator
     - 524
     - 74
   * - tsense_decim
     - 429
     - 76
   * - band_search
     - 406
     - 46
   * - sequencer
     - 137
     - 21
   * - holdover
     - 104
     - 22
   * - phase_select
     - 81
     - 10
   * - lock_detect
     - 77
     - 10

Tests
-----

``tests/logic/run_logic_bench.sh`` runs all of the logic's tests and prints ``reset_unknowns``, ``stuck_flag_us``, ``holdover_code_steps``, ``runt_pulses`` and ``failures``, with one ``miss:`` line for each failed check. It exits non-zero when a test cannot run, a plant file is missing or a figure is not printed.

The reset test (``tests/logic/reset_tb.sv``) runs in Icarus. It holds reset with unknown inputs, releases it and drives random inputs and random bus traffic for 4000 cycles, and counts the output bits ever seen X or Z. The loop check (``tests/logic/loop_tb.sv``) runs in Icarus in manual mode with a first-order modulator as bit source. It checks the count, every integrator step against a reference, the clamps, the hold before full and the read-back, and its failures count in ``failures``.

The closed-loop bench (``tests/logic/run_bench.py``, with ``bench_top.sv``, ``logic_bench.py`` and ``logic_checks.py``) drives the RTL from the model's plant (``illorc.plant``) under cocotb, with the parameter files ``tests/cases/plant_tt.json``, ``plant_slow.json`` and ``plant_fast.json``. At every comparator clock the plant reads band, fine, dither and phase_sel, sets the ck16 period for the next bit, and gives bit_wb from the fitted second-order modulator with its recovery (a reset when int_rst has pulsed) and bit_t from the sensor. The bench's divider gives d32 and the gated output is ``ck16 & out_en``, as in outbuf. The bench runs on Verilator where it is installed and on Icarus otherwise (``LOGIC_SIM`` chooses). The two give the same figures, and Verilator needs about 40% of the CPU time of Icarus, build included.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Check
   * - cold start at tt, slow and fast
     - trim words from the plant restored after reset, locked by 8 ms, mean frequency over the last 128 bits within 200 ppm of the frequency at which the plant gives the target density, no freeze
   * - lock loss
     - a 3% step of the ring in lock clears locked, which is set again within 6 ms, and the error is back within 200 ppm. out_en is then toggled three times.
   * - trim written after power-up
     - no search before the trim is loaded, lock after it, and a rewrite restarts the search and locks to the new target within 200 ppm
   * - band sweep at tt, slow and fast
     - the target placed in each of the 32 bands (at code 400) at densities 0.25, 0.5 and 0.75: the search ends within one band of it, in a band whose code range reaches it
   * - stuck bitstream
     - stuck at 0 and at 1 at densities 0.25, 0.5 and 0.75, applied from reset, in lock, during the search and before lock: flagged (by search_fail from reset and during the search), holdover never set with the loop disabled, code frozen within one LSB of the code at the onset, lock again after the bitstream recovers
   * - stuck in the search
     - stuck at 0 and at 1 from the search's start and from the middle of each step's count (tt): flagged by search_fail, or by holdover once the loop runs with the code held within one LSB of 512, holdover never set with the loop disabled, band 0 and code 1023 while the search waits to repeat, lock again after the bitstream recovers. The flag's time, band and code are logged.
   * - stuck at each update position
     - stuck at 0 and at 1 in lock at each of the 32 bit positions of the update frame (tt): flagged by holdover, code frozen within one LSB of the code at the onset, lock again
   * - band sweep at low and high density
     - the band sweep at the slow and fast plants with targets at densities 0.14 and 0.86: search_fail never set, and the search ends within one band of the target in a band whose code range reaches it
   * - toggling in lock
     - a bitstream that toggles every 23 bits for 3 ms in lock (tt): holdover never set, lock again afterwards
   * - calibration out of reach
     - a ring scaled by 0.5 cannot reach 16 MHz, and the trim sets cal_fail
   * - ref_clk lost
     - ref_clk absent from the trim command (with and without a stored trim) and stopped in each trim step (BAND, FINE, CHECK, KDCO_LOW, KDCO_HIGH, WINDOW): trim busy clear, cal_fail set, the search restarted and the loop locked within 200 ppm on the stored trim, or the ring waiting in WAIT_TRIM without one. This group runs after the trims, because the trim figures move with the ref_clk phase at their start. The cases stuck in the search, stuck at each update position, the band sweep at low and high density and toggling in lock run last.
   * - trim at slow and fast
     - two points at 25 and 85 °C, no cal_fail, lock within 300 ppm of 16 MHz at 85 °C and again at 25 °C after the sensor has settled
   * - trim across a window edge
     - the tt plant with a phase offset for which each point alone would choose another window: the common window is chosen, and the lock lies within 300 ppm of 16 MHz at both temperatures
   * - cold start with the spread on
     - locked by 8 ms with spread_en set before the search
   * - spread with K_DCO × 1, 0.75 and 1.25
     - depth 0.95 to 1.05% of frequency, top of the spread within 300 ppm of the lock without spread, mean code shift within 1.5 LSB, lock kept with no freeze (doc/blocks/spread.rst)
   * - band step
     - run last, every plant scaled so that 16 MHz lies at code 400 of band 12 at its own temperature except in the stuck search. Each case must lock within 20 ms of the disturbance's end, with no freeze or holdover on a healthy bitstream, and every band step with the loop running must move the clock by less than 0.5% (the frequency before and after is logged):

       - stuck at 0 from the start of the search's last count, and from the middle of its last settling, released 2 ms later or in the third count of a repeated search (tt, unscaled),
       - the loop enabled in band 12 with 16 MHz one and three band steps beyond its fine range on either side (code 60 or 980 of the band beyond), at the slow and fast plants,
       - flat targets 0.14 and 0.86 with the last search trial slower by the band step less the search's margin (0.14) or a full band step faster (0.86), at the slow and fast plants: no search_fail,
       - stuck at 0 and at 1 from the middle of the update after the code has been held at the floor for 15 updates (tt): band unchanged, holdover set, code frozen within one LSB of the onset's,
       - the spread on with the lock moved to code 30 and code 1000 once the loop runs (tt): code plus spread never at 0 or above 1023 in lock

stuck_flag_us is the longest time from the fault to holdover over the stuck cases flagged by holdover, counted from the loop enable when the fault came earlier. A case that is never flagged counts with its whole wait. holdover_code_steps counts changes of the code while holdover is set. runt_pulses counts high or low phases of the gated output shorter than 40% of the period, and ck16 edges without an output edge while the output is expected.

The logic fault ``tests/faults/holdover_in_lock.patch`` lets the run-length counter act only in lock, the failing case of the design review's finding S4. The bench then misses every stuck case before lock and in lock.

Results
-------

The figures below come from ``sh tests/logic/run_logic_bench.sh`` on Verilator (run logic_size, and run h_recovery for the band step, whose whole bench took 106.5 s of CPU against 101.0 s without the band step cases on the same machine, with ``LOGIC_BENCH_LOG`` kept for the figures of single cases) with the committed plant files, fitted to simulations of the schematic blocks at each corner. Lock times and errors are the RTL's own behaviour around that plant. The specification's lock-time row is judged by the model's cold start, not by this bench.

.. list-table::
   :header-rows: 1
   :widths: 50 30 20

   * - Figure
     - Value
     - Limit
   * - failures
     - 0
     - 0
   * - stuck_flag_us
     - 145.5 µs
     - 256 µs
   * - holdover_code_steps
     - 0
     - 0
   * - runt_pulses
     - 0
     - 0
   * - reset_unknowns
     - 0
     - 0
   * - locked after reset, tt / slow / fast
     - 3.84 / 4.52 / 3.26 ms
     - 8 ms
   * - mean error over 4 updates at 8 ms, tt / slow / fast
     - −1.8 / −3.4 / +2.7 ppm
     - 200 ppm
   * - error after trim at 85 / 25 °C, slow plant
     - −42.6 / +1.6 ppm
     - 300 ppm
   * - error after trim at 85 / 25 °C, fast plant
     - −49.7 / −17.8 ppm
     - 300 ppm
   * - error after trim across a window edge at 85 / 25 °C
     - −12.4 / −3.5 ppm
     - 300 ppm
   * - cal_fail after ref_clk stopped, in BAND / FINE / CHECK / KDCO_LOW / KDCO_HIGH / WINDOW
     - 404.3 / 485.6 / 7187.4 / 1763.4 / 1731.9 / 512.0 µs
     - a timeout
   * - search_fail after a stuck bitstream from reset / during the search, over densities 0.25 to 0.75
     - 1474 to 2325 / 313 to 519 µs
     - a repeat
   * - holdover after a stuck bitstream in the last search step, at 0 / at 1
     - 216.2 / 220.9 µs, code 512
     - 256 µs
   * - holdover after a stuck bitstream at each of the 32 update positions
     - 124.0 to 128.0 µs
     - 256 µs
   * - holdover and freeze with a bitstream toggling every 23 bits in lock
     - 0 / 265 bits
     - 0 / none
   * - band step cases, lock after the disturbance's end (run h_recovery)
     - 1.28 to 7.08 ms
     - 20 ms
   * - band step cases, clock moved by a band step (run h_recovery)
     - +0.006 to +0.363%
     - 0.5%
   * - band step cases, stuck one update short of the step at 0 / at 1
     - band unchanged, code frozen at 0 / 0
     - code at the onset
   * - simulated time and wall time of the whole bench
     - 865 ms, 115 s (run logic_size, without the band step cases)
     -

The freeze in the toggling case is set once, at the onset. The pattern starts with 23 zeros, and at the tt lock (band 12, code 378) the last two bits before it were zeros, so the first run reached 25 bits. It clears after eight quiet updates, and the case checks only holdover and the lock afterwards.

The errors are means over four updates in lock, so they carry the loop's own wander as well as the trim's error. With the fault applied to a copy, the bench gives failures = 78 and stuck_flag_us = 300 (the wait, as the cases before lock and in lock, the 64 update positions among them, are never flagged).
