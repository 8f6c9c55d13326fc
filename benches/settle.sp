* illorc settling run: behavioural oscillator, divider and retiming around the transistor bias, front end and modulator
.param div_delay=0.2n
.param dp_rise=0.3n dp_fall=0.3n dn_rise=0.3n dn_fall=0.3n
.param dm_rise=0.3n dm_fall=0.3n dmn_rise=0.3n dmn_fall=0.3n
.param drive_rise=0.1n drive_fall=0.1n demod_rise=0.1n demod_fall=0.1n
.param r_high=80 r_low=50
* dither_on=0 records the loop without the LSB dither
.param dither_on=1
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* transistor blocks of the loop
xbias bias_en istarve idac ipdsm itsense vdd 0 bias
xfe drive_p drive_n demod demod_n vg_p vg_n ota_p ota_n int1p int1n vdd 0 frontend
xpdsm vg_p vg_n ota_p ota_n int1p int1n demod demod_n cmp_ck int_rst ipdsm bit_wb vdd 0 pdsm
xstarve istarve istarve 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xidac idac idac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xitsense itsense itsense 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* oscillator fitted to the ring bench at this corner
* The dither cell is taken as one more unit of the code.
afine [fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d dither_d]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 dither_a] bridge_code
.model bridge_code dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
bcode code 0 v=512*v(code9) + 256*v(code8) + 128*v(code7) + 64*v(code6) + 32*v(code5)
+ + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0) + {dither_on}*v(dither_a)
rcode code 0 1meg
aband [band4_d band3_d band2_d band1_d band0_d] [band4_a band3_a band2_a band1_a band0_a] bridge_code
bband band 0 v=16*v(band4_a) + 8*v(band3_a) + 4*v(band2_a) + 2*v(band1_a) + v(band0_a)
rband band 0 1meg
.include dco.spice
rctl ctl 0 1meg
aosc ctl ck16_d oscillator
.model oscillator d_osc(cntl_array=[0 1 100] freq_array=[1e6 1e6 100e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)

* divider, its five stages sharing the delay of the div32 bench
* Each stage toggles on the rising edge of the one before, as in div32, so d32 rises on the
* first ck16 edge after div_rst_n and the drive starts in the same period as on transistors.
ainv div_rst_n_d div_clear not
.model not d_inverter(rise_delay=1e-12 fall_delay=1e-12)
adiv1 q1b ck16_d null div_clear q1 q1b toggle
adiv2 q2b q1 null div_clear q2 q2b toggle
adiv3 q3b q2 null div_clear q3 q3b toggle
adiv4 q4b q3 null div_clear q4 q4b toggle
adiv5 q5b q4 null div_clear d32_d q5b toggle
.model toggle d_dff(clk_delay={div_delay} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12
+ fall_delay=1e-12)

* retiming flops on the falling ck16 edge, with the phasegen bench's delays to the middle
* of each output edge
ack16_fall ck16_d ck16_fall_d not
adrive d32_d ck16_fall_d null null drive_q driveb_q retime
ademod demod_pre_d ck16_fall_d null null demod_q demodb_q retime
.model retime d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12
+ fall_delay=1e-12)
adp drive_q drive_d delay_dp
adn driveb_q driveb_d delay_dn
adm demod_q demod_d delay_dm
admn demodb_q demodb_d delay_dmn
.model delay_dp d_buffer(rise_delay={dp_rise} fall_delay={dp_fall})
.model delay_dn d_buffer(rise_delay={dn_rise} fall_delay={dn_fall})
.model delay_dm d_buffer(rise_delay={dm_rise} fall_delay={dm_fall})
.model delay_dmn d_buffer(rise_delay={dmn_rise} fall_delay={dmn_fall})
adrive_out [drive_d driveb_d] [drive_i driveb_i] bridge_drive
.model bridge_drive dac_bridge(out_low=0 out_high={vdd} t_rise={drive_rise} t_fall={drive_fall})
ademod_out [demod_d demodb_d] [demod demod_n] bridge_demod
.model bridge_demod dac_bridge(out_low=0 out_high={vdd} t_rise={demod_rise} t_fall={demod_fall})

* drive output resistance, high and low as the phasegen bench measures them
bdrive drive_i drive_p i=v(drive_i, drive_p)/({r_low} + ({r_high} - {r_low})*v(drive_i)/{vdd})
bdriveb driveb_i drive_n i=v(driveb_i, drive_n)/({r_low} + ({r_high} - {r_low})*v(driveb_i)/{vdd})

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
+ fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d dither_d
+ demod_pre_d cmp_ck_d int_rst_d bias_en_d out_en_d div_rst_n_d full_d update_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["loop_logic.vvp"]
aout [cmp_ck_d int_rst_d bias_en_d] [cmp_ck_l int_rst_l bias_en_l] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)
xbuf_cmp_ck cmp_ck_l 0 0 vdig vdig cmp_ck sky130_fd_sc_hd__buf_2
xbuf_int_rst int_rst_l 0 0 vdig vdig int_rst sky130_fd_sc_hd__buf_2
xbuf_bias_en bias_en_l 0 0 vdig vdig bias_en sky130_fd_sc_hd__buf_2

.include ic.spice
.save v(drive_p) v(ctl) v(cmp_ck) v(bit_wb) v(int1p) v(int1n) v(int_rst)
.options method=trap
.csparam t_stop={t_stop}
.csparam t_max={t_max}
.control
tran 1n $&t_stop 0 $&t_max
let steps = length(time)
print steps
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(drive_p) v(ctl) v(cmp_ck) v(bit_wb) v(int1p) v(int1n) v(int_rst)
rusage all
.endc
.end
