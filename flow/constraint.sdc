current_design illorc_logic

# band 0 at code 1023 at fast, 36.71 MHz (model.dco_fmax_mhz of bench model, schematic), the fastest ck16 in any state
set period 27.24
create_clock -name ck16 -period $period [get_ports ck16]

# ring period jitter (about 60 ps rms) for setup, flop-to-flop skew alone for hold
set_clock_uncertainty -setup 0.30 [get_clocks ck16]
set_clock_uncertainty -hold 0.05 [get_clocks ck16]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port groups
set analog_inputs  [get_ports {d32 bit_wb bit_t}]
set analog_outputs [get_ports {band[*] fine[*] dither demod_pre cmp_ck int_rst bias_en out_en div_rst_n}]
set bus_inputs     [get_ports {bus_sel bus_we bus_addr[*] bus_wdata[*]}]
set bus_outputs    [get_ports {bus_rdata[*] locked holdover cal_fail}]
set async_inputs   [get_ports {rst_n ref_clk}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $analog_inputs $bus_inputs $async_inputs]
set_load 0.02 [all_outputs]

# The analog blocks are clocked by ck16 at the ring, ahead of this clock tree, so every budget counts from the
# ck16 port. d32 follows ck16 by 0.83 ns at fast and 1.35 ns at slow (div32 bench); bit_t and bit_wb come later
# from d32 and cmp_ck and are sampled a bit period after they move.
set_input_delay -max [expr {0.10 * $period}] -clock ck16 $analog_inputs
set_input_delay -min [expr {0.02 * $period}] -clock ck16 $analog_inputs

# phasegen retimes demod_pre on the next ck16 edge, and outbuf gates ck16 with out_en, which leaves on the falling edge
set_output_delay -max [expr {0.10 * $period}] -clock ck16 $analog_outputs
set_output_delay -min 0.0 -clock ck16 $analog_outputs

# The system bus runs on clk_out, ck16 after outbuf, so its master launches no earlier than ck16 here and gets
# half the period for its own paths either way.
set_input_delay -max [expr {0.50 * $period}] -clock ck16 $bus_inputs
set_input_delay -min 0.0 -clock ck16 $bus_inputs
set_output_delay -max [expr {0.50 * $period}] -clock ck16 $bus_outputs
set_output_delay -min 0.0 -clock ck16 $bus_outputs

# rst_n clears the reset synchroniser and ref_clk (1 MHz) enters the trim's synchroniser, both asynchronous to
# ck16. Bound their wires to one period and drop the hold check, which no synchroniser input can meet.
set_input_delay 0.0 -clock ck16 $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs $period
set_false_path -hold -from $async_inputs
