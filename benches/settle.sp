* illorc settling run: behavioural oscillator, divider and retiming around the transistor bias, bridge and modulator
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* transistor blocks of the loop
xbias bias_en istarve idac ipdsm itsense vdd 0 bias
xwien drive_p drive_n out_p out_n vdd 0 wien
xpdsm out_p out_n demod demod_n cmp_ck ipdsm bit_wb vdd 0 pdsm
xstarve istarve istarve 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xidac idac idac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xitsense itsense itsense 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* oscillator fitted to the ring bench at this corner
afine [fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] bridge_code
.model bridge_code dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
bcode code 0 v=512*v(code9) + 256*v(code8) + 128*v(code7) + 64*v(code6) + 32*v(code5)
+ + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)
rcode code 0 1meg
.include dco.spice
rctl ctl 0 1meg
aosc ctl ck16_d oscillator
.model oscillator d_osc(cntl_array=[0 1 100] freq_array=[1e6 1e6 100e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)

* divider and retiming flops, delays from the clock-path benches
ainv div_rst_n_d div_clear not
.model not d_inverter(rise_delay=1e-12 fall_delay=1e-12)
adiv1 q1b ck16_d null div_clear q1 q1b toggle
adiv2 q2b q1b null div_clear q2 q2b toggle
adiv3 q3b q2b null div_clear q3 q3b toggle
adiv4 q4b q3b null div_clear q4 q4b toggle
adiv5 q5b q4b null div_clear d32_d q5b toggle
.model toggle d_dff(clk_delay={div_delay} set_delay=1e-12 reset_delay=1e-12)
adrive d32_d ck16_d null null drive_d driveb_d retime
ademod demod_pre_d ck16_d null null demod_d demodb_d retime
.model retime d_dff(clk_delay={retime_delay} set_delay=1e-12 reset_delay=1e-12)
aphase [drive_d driveb_d demod_d demodb_d] [drive_i driveb_i demod demod_n] bridge_phase
.model bridge_phase dac_bridge(out_low=0 out_high={vdd} t_rise={edge} t_fall={edge})
rdrive drive_i drive_p {r_drive}
rdriveb driveb_i drive_n {r_drive}

* logic, with kit cells where it meets transistor blocks
xload_bit_wb bit_wb 0 0 vdig vdig load_bit_wb sky130_fd_sc_hd__inv_1
vreset reset_a 0 pwl(0 0 {t_reset} 0 {t_reset+1n} {vdd})
ain [bit_wb reset_a] [bit_wb_d reset_d] bridge_in
.model bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
abit_t zero_d bit_t_d buffer
azero zero_d constant_zero
.model constant_zero d_pulldown
.model buffer d_buffer
alogic [ck16_d d32_d bit_wb_d bit_t_d reset_d] [band4_d band3_d band2_d band1_d band0_d
+ fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+ demod_pre_d cmp_ck_d bias_en_d out_en_d div_rst_n_d full_d update_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["loop_logic.vvp"]
aout [cmp_ck_d bias_en_d] [cmp_ck_l bias_en_l] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)
xbuf_cmp_ck cmp_ck_l 0 0 vdig vdig cmp_ck sky130_fd_sc_hd__buf_2
xbuf_bias_en bias_en_l 0 0 vdig vdig bias_en sky130_fd_sc_hd__buf_2

.include ic.spice
.save v(drive_p) v(ctl) v(xpdsm.int1p) v(xpdsm.int1n) v(xpdsm.int2p) v(xpdsm.int2n)
.options method=trap
.csparam t_stop={t_stop}
.csparam t_max={t_max}
.control
tran 1n $&t_stop 0 $&t_max
let steps = length(time)
print steps
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(drive_p) v(ctl) v(xpdsm.int1p) v(xpdsm.int1n) v(xpdsm.int2p) v(xpdsm.int2n)
rusage all
.endc
.end
