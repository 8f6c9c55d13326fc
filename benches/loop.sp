* illorc closed loop on the analog top with the logic in d_cosim
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

xtop band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dither
+ demod_pre cmp_ck int_rst bias_en out_en div_rst_n ck16 d32 bit_wb bit_t clk_out vdd 0 illorc
cload clk_out 0 2p

* analog outputs into the logic
xload_ck16 ck16 0 0 vdig vdig load_ck16 sky130_fd_sc_hd__inv_1
xload_d32 d32 0 0 vdig vdig load_d32 sky130_fd_sc_hd__inv_1
xload_bit_wb bit_wb 0 0 vdig vdig load_bit_wb sky130_fd_sc_hd__inv_1
xload_bit_t bit_t 0 0 vdig vdig load_bit_t sky130_fd_sc_hd__inv_1
vreset reset_a 0 pwl(0 0 {t_reset} 0 {t_reset+1n} {vdd})
ain [ck16 d32 bit_wb bit_t reset_a] [ck16_d d32_d bit_wb_d bit_t_d reset_d] bridge_in
.model bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})

* logic
alogic [ck16_d d32_d bit_wb_d bit_t_d reset_d] [band4_d band3_d band2_d band1_d band0_d
+ fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d dither_d
+ demod_pre_d cmp_ck_d int_rst_d bias_en_d out_en_d div_rst_n_d full_d update_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["loop_logic.vvp"]

* logic outputs into the analog
* Bits that hold still over the run drive their gates straight from the bridge, and the
* kit buffers stay on the clocks and resets, where their edges matter.
astatic [band4_d band3_d band2_d band1_d band0_d fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d
+ fine3_d fine2_d fine1_d fine0_d bias_en_d out_en_d]
+ [band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ bias_en out_en] bridge_out
aout [dither_d demod_pre_d cmp_ck_d int_rst_d div_rst_n_d]
+ [dither_l demod_pre_l cmp_ck_l int_rst_l div_rst_n_l] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)
xbuf_dither dither_l 0 0 vdig vdig dither sky130_fd_sc_hd__buf_2
xbuf_demod_pre demod_pre_l 0 0 vdig vdig demod_pre sky130_fd_sc_hd__buf_2
xbuf_cmp_ck cmp_ck_l 0 0 vdig vdig cmp_ck sky130_fd_sc_hd__buf_2
xbuf_int_rst int_rst_l 0 0 vdig vdig int_rst sky130_fd_sc_hd__buf_2
xbuf_div_rst_n div_rst_n_l 0 0 vdig vdig div_rst_n sky130_fd_sc_hd__buf_2

.include ic.spice
.save v(ck16) v(d32) v(cmp_ck) v(bit_wb) v(int_rst) v(xtop.int1p) v(xtop.int1n) i(vdd)
.options method=trap klu
.csparam t_step={t_step}
.csparam t_stop={t_stop}
.csparam t_max={t_max}
.control
tran $&t_step $&t_stop 0 $&t_max
let steps = length(time)
print steps
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(ck16) v(d32) v(cmp_ck) v(bit_wb) v(int_rst) v(xtop.int1p) v(xtop.int1n) i(vdd)
rusage all
.endc
.end
