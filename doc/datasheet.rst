Illorc datasheet
================

Illorc generates a 16 MHz system clock on a SKY130 die without a crystal. A current-starved ring oscillator is locked in frequency to the phase of an on-chip Wien bridge of res_high_po and cap_mim_m3_1. The ring's output is divided by 32 and drives the bridge at 500 kHz. A chopped second-order phase-domain delta-sigma modulator compares the bridge's output current with a pair of demodulation phases, and the logic integrates the decimated bitstream into the ring's 10-bit fine code. A Wheatstone-bridge temperature sensor shifts the loop's target through a linear fit, which a two-point trim against a reference clock sets. A 1% triangular downspread at 31.25 kHz can be added for lower emissions.

The IP consists of the analog top (``blocks/illorc.sp``, transistor-level subcircuits on the kit's devices, with the front end drawn in ``layout/frontend.py``) and the logic (``rtl/illorc_logic.sv``, synthesisable SystemVerilog for sky130_fd_sc_hd).

.. image:: img/tuning_tt.png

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

After reset the sequencer enables the bias and starts the ring in band 0 at code 1023, the fastest setting. It waits for the first temperature reading and for the trim-loaded bit, then searches the 32 capacitor bands by the sign of a plain 32-bit count, resetting the modulator's integrators at each band change, and enables the loop. The loop filter integrates the error between the decimated count and the target into the fine code, and a first-order delta-sigma on its six fractional bits drives the DAC's dither cell. Lock is flagged after eight updates with a small error. A bitstream stuck for 24 bits freezes the code at its value from two updates earlier, and 64 equal bits set holdover.

The trim runs once at each of two die temperatures. Firmware holds the die at the first temperature and writes command bit 0, then at the second writes command bit 1. At each point the engine locks the ring to 16 MHz against ref_clk by counting, measures K_DCO from two fine codes, chooses one demodulation pair for both points and records the density and the sensor reading. It then writes a0, a1, µT0, k_i and phase_sel, and sets the trim-loaded bit. Firmware stores these five values and writes them back after each power-up, followed by command bit 2. cal_fail is set when 16 MHz or a legal density is out of reach.

Spread spectrum is enabled by control bit 5. The triangle's depth is 0.075·k_i fine LSB, which is 1% of the frequency for the K_DCO that the trim measured, and the target is lowered by half the depth so that the top of the spread stays at the frequency held without it.

Registers
---------

A register is written at the ck16 rising edge where bus_sel and bus_we are both high, and read at the edge where bus_sel is high and bus_we low. Writing a trim value clears the trim-loaded bit.

.. include:: blocks/logic.rst
   :start-after: A write to a trim value clears the trim-loaded bit.
   :end-before: cal_fail stays set until the next trim start.
