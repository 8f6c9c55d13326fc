Loop logic
==========

The loop logic closes the frequency-locked loop in the digital domain. It runs entirely on ck16. The phase selector (``phase_select``) samples bit_wb once per drive period and gives the bit with a one-cycle strobe at 500 kHz. A sinc³ decimator turns 32 of these bits into a count at 15.625 kHz, and the loop filter integrates the count error into the 10-bit fine code. A register block on a synchronous bus presets the band, the fine code, the phase pair, the target and the gain, and reads back the live code and the last count.

The sequencer, band search, lock detection, holdover, temperature path, trim and spread generator are not part of this logic yet. Their outputs (locked, holdover, cal_fail) are held low, ref_clk and bit_t are unused, and the spread input of the loop filter is tied to zero.

The top is ``rtl/illorc_logic.sv``. It contains ``regs``, ``phase_select``, ``decimator`` and ``loop_filter``, one module a file in ``rtl/``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Port
     - Direction
     - Description
   * - ck16
     - input
     - ring output, the only clock
   * - rst_n
     - input
     - active-low reset, asserted asynchronously, released on the second ck16 rising edge after it goes high
   * - ref_clk
     - input
     - trim reference, unused
   * - d32
     - input
     - divider output (500 kHz), read by the phase selector
   * - bit_wb
     - input
     - modulator bit
   * - bit_t
     - input
     - temperature sensor bit, unused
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
     - fine DAC code, registered
   * - demod_pre
     - output
     - demodulator phase, retimed in phasegen
   * - cmp_ck
     - output
     - modulator comparator clock
   * - bias_en, out_en
     - output
     - bias and output buffer enables
   * - div_rst_n
     - output
     - divider reset, low during reset and while div_run is low
   * - locked, holdover, cal_fail
     - output
     - status, held low

Every output is driven from a flop or a constant, and every flop is cleared by the synchronised reset, so no output is unknown once rst_n has been asserted. The reset values start the oscillator in band 0 at fine code 1023 with the bias, the output buffer and the divider running. That is the fastest setting, which the ring's range goal puts at 17.3 MHz or more at every corner.

Registers
---------

A write takes place at the ck16 rising edge where bus_sel and bus_we are both high. A read is taken at the rising edge where bus_sel is high and bus_we is low, and its data appear on bus_rdata after that edge and are held until the next read. Writes to read-only or unlisted addresses are ignored, and unlisted addresses read as zero.

.. list-table::
   :header-rows: 1
   :widths: 8 12 12 8 12 48

   * - Address
     - Name
     - Bits
     - Access
     - Reset
     - Function
   * - 0x0
     - control
     - [3:0]
     - rw
     - 0x000E
     - bit 0 loop_en, bit 1 bias_en, bit 2 out_en, bit 3 div_run (releases the divider reset)
   * - 0x1
     - band
     - [4:0]
     - rw
     - 0
     - ring band. Every write is a band change and clears the decimator, whether or not the value changes.
   * - 0x2
     - fine
     - [9:0]
     - rw
     - 1023
     - preset fine code, followed by the integrator while loop_en is low
   * - 0x3
     - phase_sel
     - [4:0]
     - rw
     - 0
     - demodulation pair (k, k+2)
   * - 0x4
     - target
     - [15:0]
     - rw
     - 16384
     - target count, density × 32768
   * - 0x5
     - k_i
     - [15:0]
     - rw
     - 768
     - integrator gain in fine LSB per count unit, 6 fractional bits (768 is 12.0)
   * - 0xC
     - fine_live
     - [9:0]
     - r
     - 1023
     - fine code driven to the DAC
   * - 0xD
     - cnt
     - [15:0]
     - r
     - 0
     - last decimator count
   * - 0xE
     - status
     - [0]
     - r
     - 0
     - bit 0 full (the decimator holds a whole window)

A write to phase_sel does not clear the decimator. Software that changes the pair while the loop runs should follow it with a band write.

Loop arithmetic
---------------

The decimator is a sinc³ filter of the bits taken at each bit_valid strobe, with three integrators and three combs of 16 bits and decimation by 32. Its count ``cnt`` is the weighted sum of the last 94 bits, whose weights add up to 32768, so the count is the density of ones times 32768 and lies in 0 to 32768. The wrap-around arithmetic is exact because that range fits in 16 bits. An output and its one-cycle ``update`` strobe come every 32 bits (64 µs at 16 MHz). A clear (a band write) empties the filter and restarts the 32-bit phase. The ``full`` flag is asserted with the third output after a clear, the first whose whole window lies after it, and stays asserted until the next clear.

At each update the loop filter forms

.. math::

   e = \mathrm{target} - \mathrm{cnt}

as a 17-bit signed number. When loop_en is high and the decimator is full, the 16-bit accumulator ``acc`` (the fine code with 6 fractional bits) is stepped and clamped:

.. math::

   \mathrm{acc} \leftarrow \min\left(\max\left(\mathrm{acc} + \left\lfloor \frac{K_I\, e}{1024} \right\rfloor,\ 0\right),\ 1023 \cdot 64\right)

The division is an arithmetic shift, so it rounds towards minus infinity. A count unit is 1/32 of density (1024 in cnt), and K_I carries 6 fractional bits, so K_I e / 1024 is the step in 1/64 of a fine LSB. The driven code is

.. math::

   \mathrm{fine} = \min\left(\max\left(\left\lfloor \mathrm{acc} / 64 \right\rfloor + \mathrm{spread},\ 0\right),\ 1023\right)

with the fraction truncated and the spread (signed, in fine LSB, held at zero) added after the integrator. The truncation offsets the code by half an LSB on average, which the integrator removes.

The modulator's density of ones rises with the drive frequency and a higher code raises the frequency. A count above the target therefore gives a negative error and lowers the code, which is negative feedback.

The product K_I e is formed by a shift-and-add multiplier, one bit of K_I a cycle, started by the update strobe. The accumulator takes the new value 17 ck16 cycles after the strobe and fine follows one cycle later. This is 1 µs against a 64 µs update period and adds nothing of note to the loop delay. While loop_en is low the accumulator holds the fine preset times 64, so the loop starts from the preset without a step when it is enabled. Before the decimator is full the accumulator holds its value whether the loop is enabled or not.

With K_I = 12 LSB per count unit, a fine LSB of 180 ppm and a modulator gain of 1.7, the loop gain K_I · K_DCO · 32 · Kµ is about 0.12.

Co-simulation wrapper
---------------------

``benches/cosim/loop_logic.sv`` wraps the top for d_cosim with Icarus (``simulation="ivlng"``). It is compiled with ``iverilog -g2012 -o loop_logic.vvp benches/cosim/loop_logic.sv rtl/*.sv``. It has one input vector and one output vector, and d_cosim maps each to its node list most significant bit first. The node lists are therefore written in the order of the tables below.

.. list-table:: Input vector ``in_vec[4:0]``
   :header-rows: 1
   :widths: 15 20 65

   * - Bit
     - Signal
     - Note
   * - 4
     - ck16
     -
   * - 3
     - d32
     -
   * - 2
     - bit_wb
     -
   * - 1
     - bit_t
     - unused
   * - 0
     - rst_n
     - must be pulled low once at the start

.. list-table:: Output vector ``out_vec[21:0]``
   :header-rows: 1
   :widths: 15 20 65

   * - Bits
     - Signal
     - Note
   * - 21 to 17
     - band[4:0]
     - band4 first
   * - 16 to 7
     - fine[9:0]
     - fine9 first
   * - 6
     - demod_pre
     -
   * - 5
     - cmp_ck
     -
   * - 4
     - bias_en
     -
   * - 3
     - out_en
     -
   * - 2
     - div_rst_n
     -
   * - 1
     - full
     - monitor
   * - 0
     - update
     - monitor, one ck16 cycle per update

An instance line reads ``alogic [ck16 d32 bit_wb bit_t rst_n] [band4 band3 band2 band1 band0 fine9 ... fine0 demod_pre cmp_ck bias_en out_en div_rst_n full update] vlog``.

The wrapper reads six decimal values, one a line, from ``preset.txt`` in the run folder: band, fine, phase_sel, target, k_i and the control word. It stops the simulation with an error if the file is missing or short. Four ck16 cycles after rst_n rises it writes them in that order (the band write clears the decimator) and then writes the control word again with loop_en set. Because of the full flag the integrator first acts at the third update after the band write.

For each update the wrapper appends one line to ``logic_trace.txt``, with the values separated by spaces:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Content
   * - 1
     - time of the update strobe in ns
   * - 2
     - cnt
   * - 3
     - error (target − cnt)
   * - 4
     - fine code after the update has been applied

Tests
-----

Both tests run in Icarus and take the sources from ``rtl/``.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Script
     - Figure
     - Check
   * - tests/logic/run_tb.sh reset_tb reset_unknowns
     - reset_unknowns
     - output bits of illorc_logic seen X or Z during reset with unknown inputs and over 4000 cycles after release with random inputs and random bus traffic
   * - tests/logic/run_tb.sh loop_tb loop_check_failures
     - loop_check_failures
     - count accuracy, integrator arithmetic and direction, hold before full, clamps, preset tracking, reset values and read-back

Both scripts exit non-zero when compilation or simulation fails. The loop test drives bit_wb from a first-order delta-sigma modulator of a constant density and compares every full count with the density. The tolerance is one count unit (1024). For a first-order modulator the count error is bounded by the peak sinc³ weight (768). The test checks every integrator step exactly against a reference with K_I = 768 at densities 0.55 and 0.45 around a target of 0.5, drives the code into both clamps with K_I = 65535, checks that the code does not move during the first two updates after a band write, and checks the count at densities 0.1 and 0.9.
