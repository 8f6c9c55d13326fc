outbuf testbench
.param fck=16e6
.param tck={1/fck}

* supplies
vdd vdd 0 {vdd}
vdd_ob vdd_ob 0 {vdd}
vss vss 0 0

* ck16 and en through kit buffers, en drops after 30 cycles
vck ck_src 0 pulse(0 {vdd} {0.25*tck} 150p 150p {0.5*tck-150p} {tck})
xck_buf ck_src vss vss vdd vdd ck16 sky130_fd_sc_hd__buf_2
cw_ck16_other ck16 vss 25f
ven en_src 0 pwl(0 {vdd} {30.1*tck} {vdd} {30.1*tck+150p} 0)
xen_buf en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_2

xdut ck16 en clk_out vdd_ob vss outbuf
c_load clk_out vss 2p

.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 20p 2.4u
meas tran vsup avg v(vdd) from=0 to=2.4u
let vh = vsup/2
let v10 = 0.1*vsup
let v90 = 0.9*vsup
meas tran t0 when v(clk_out)=$&vh rise=4
meas tran t1 when v(clk_out)=$&vh rise=20
meas tran tf when v(clk_out)=$&vh fall=4
meas tran i_ob avg i(vdd_ob) from=$&t0 to=$&t1
meas tran tr10 when v(clk_out)=$&v10 rise=10
meas tran tr90 when v(clk_out)=$&v90 rise=10
meas tran tf90 when v(clk_out)=$&v90 fall=10
meas tran tf10 when v(clk_out)=$&v10 fall=10
meas tran t_in when v(ck16)=$&vh rise=10
meas tran t_out when v(clk_out)=$&vh rise=10
meas tran v_gated max v(clk_out) from=2.0u to=2.4u
let period = (t1-t0)/16
let outbuf_freq_mhz = 1e-6/period
let outbuf_power_uw = -i_ob*vsup*1e6
let outbuf_rise_ps = (tr90-tr10)*1e12
let outbuf_fall_ps = (tf10-tf90)*1e12
let outbuf_duty_pct = 100*(tf-t0)/period
let outbuf_delay_ps = (t_out-t_in)*1e12
let outbuf_gated_ok = v_gated lt v10
print outbuf_freq_mhz outbuf_power_uw outbuf_rise_ps outbuf_fall_ps outbuf_duty_pct outbuf_delay_ps outbuf_gated_ok
wrdata outbuf_tt.txt v(ck16) v(en) v(clk_out)
.endc
.end
