* illorc operating point with the logic's outputs held at static levels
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

* static logic levels through the kit buffers
vband4 band4_l 0 {vdd*(floor(band/16)-2*floor(band/32))}
vband3 band3_l 0 {vdd*(floor(band/8)-2*floor(band/16))}
vband2 band2_l 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband1 band1_l 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband0 band0_l 0 {vdd*(floor(band/1)-2*floor(band/2))}
vfine9 fine9_l 0 {vdd*(floor(code/512)-2*floor(code/1024))}
vfine8 fine8_l 0 {vdd*(floor(code/256)-2*floor(code/512))}
vfine7 fine7_l 0 {vdd*(floor(code/128)-2*floor(code/256))}
vfine6 fine6_l 0 {vdd*(floor(code/64)-2*floor(code/128))}
vfine5 fine5_l 0 {vdd*(floor(code/32)-2*floor(code/64))}
vfine4 fine4_l 0 {vdd*(floor(code/16)-2*floor(code/32))}
vfine3 fine3_l 0 {vdd*(floor(code/8)-2*floor(code/16))}
vfine2 fine2_l 0 {vdd*(floor(code/4)-2*floor(code/8))}
vfine1 fine1_l 0 {vdd*(floor(code/2)-2*floor(code/4))}
vfine0 fine0_l 0 {vdd*(floor(code/1)-2*floor(code/2))}
vdither dither_l 0 0
vdemod_pre demod_pre_l 0 0
vcmp_ck cmp_ck_l 0 0
vint_rst int_rst_l 0 0
vbias_en bias_en_l 0 {vdd}
vout_en out_en_l 0 {vdd}
vdiv_rst_n div_rst_n_l 0 0
xbuf_band4 band4_l 0 0 vdig vdig band4 sky130_fd_sc_hd__buf_2
xbuf_band3 band3_l 0 0 vdig vdig band3 sky130_fd_sc_hd__buf_2
xbuf_band2 band2_l 0 0 vdig vdig band2 sky130_fd_sc_hd__buf_2
xbuf_band1 band1_l 0 0 vdig vdig band1 sky130_fd_sc_hd__buf_2
xbuf_band0 band0_l 0 0 vdig vdig band0 sky130_fd_sc_hd__buf_2
xbuf_fine9 fine9_l 0 0 vdig vdig fine9 sky130_fd_sc_hd__buf_2
xbuf_fine8 fine8_l 0 0 vdig vdig fine8 sky130_fd_sc_hd__buf_2
xbuf_fine7 fine7_l 0 0 vdig vdig fine7 sky130_fd_sc_hd__buf_2
xbuf_fine6 fine6_l 0 0 vdig vdig fine6 sky130_fd_sc_hd__buf_2
xbuf_fine5 fine5_l 0 0 vdig vdig fine5 sky130_fd_sc_hd__buf_2
xbuf_fine4 fine4_l 0 0 vdig vdig fine4 sky130_fd_sc_hd__buf_2
xbuf_fine3 fine3_l 0 0 vdig vdig fine3 sky130_fd_sc_hd__buf_2
xbuf_fine2 fine2_l 0 0 vdig vdig fine2 sky130_fd_sc_hd__buf_2
xbuf_fine1 fine1_l 0 0 vdig vdig fine1 sky130_fd_sc_hd__buf_2
xbuf_fine0 fine0_l 0 0 vdig vdig fine0 sky130_fd_sc_hd__buf_2
xbuf_dither dither_l 0 0 vdig vdig dither sky130_fd_sc_hd__buf_2
xbuf_demod_pre demod_pre_l 0 0 vdig vdig demod_pre sky130_fd_sc_hd__buf_2
xbuf_cmp_ck cmp_ck_l 0 0 vdig vdig cmp_ck sky130_fd_sc_hd__buf_2
xbuf_int_rst int_rst_l 0 0 vdig vdig int_rst sky130_fd_sc_hd__buf_2
xbuf_bias_en bias_en_l 0 0 vdig vdig bias_en sky130_fd_sc_hd__buf_2
xbuf_out_en out_en_l 0 0 vdig vdig out_en sky130_fd_sc_hd__buf_2
xbuf_div_rst_n div_rst_n_l 0 0 vdig vdig div_rst_n sky130_fd_sc_hd__buf_2

.ic v(xtop.xring.n1)=0
.control
op
print all
.endc
.end
