div32 testbench
.param fck=16e6
.param tck={1/fck}

* supplies
vdd vdd 0 {vdd}
vdd_div vdd_div 0 {vdd}
vss vss 0 0

* ck16 and rst_n through kit buffers
vck ck_src 0 pulse(0 {vdd} {0.25*tck} 150p 150p {0.5*tck-150p} {tck})
xck_buf ck_src vss vss vdd vdd ck16 sky130_fd_sc_hd__buf_2
cw_ck16_other ck16 vss 25f
vrst rst_src 0 pwl(0 0 {3.1*tck} 0 {3.1*tck+150p} {vdd})
xrst_buf rst_src vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2

xdut ck16 rst_n d2 d4 d8 d16 d32 vdd_div vss div32

* loads: logic inputs, phasegen and tsense
xl_d2 d2 vss vss vdd vdd l_d2 sky130_fd_sc_hd__inv_1
xl_d4 d4 vss vss vdd vdd l_d4 sky130_fd_sc_hd__inv_1
xl_d8 d8 vss vss vdd vdd l_d8 sky130_fd_sc_hd__inv_1
xl_d16 d16 vss vss vdd vdd l_d16 sky130_fd_sc_hd__inv_1
xl_d32 d32 vss vss vdd vdd l_d32 sky130_fd_sc_hd__inv_1
c_tsense d32 vss 10f
xpg ck16 d32 vss drive_p drive_n demod demod_n vdd vss phasegen
c_dp drive_p vss 21f
c_dn drive_n vss 21f
c_dm demod vss 42f
c_dmn demod_n vss 40f

* fit=1 measures only the corner's own delays at 16 MHz for the settling run
.param fit=0
.csparam fit={fit}

.options method=trap
.control
set wr_singlescale
set wr_vecnames
if fit = 1
  let tc = 1/16e6
  let tstop = 40*tc
  let tstep = tc/50
  tran $&tstep $&tstop
  meas tran vsup avg v(vdd) from=0 to=$&tstop
  let vh = vsup/2
  meas tran t32r when v(d32)=$&vh rise=1
  meas tran t32f when v(d32)=$&vh fall=1
  let td_r = t32r - tc/2
  let td_f = t32f - tc/2
  meas tran ck_r when v(ck16)=$&vh rise=1 td=$&td_r
  meas tran ck_f when v(ck16)=$&vh rise=1 td=$&td_f
  let fit_d32_rise_ps = (t32r - ck_r)*1e12
  let fit_d32_fall_ps = (t32f - ck_f)*1e12
  print fit_d32_rise_ps fit_d32_fall_ps
else
foreach f 16e6 30e6 12e6 32e6
  alterparam fck=$f
  reset
  let tstep = 1/$f/50
  let tstop = 110/$f
  tran $&tstep $&tstop
  let tc = 1/$f
  meas tran vsup avg v(vdd) from=0 to=$&tstop
  let vh = vsup/2
  meas tran rst_hi when v(rst_n)=$&vh rise=1
  meas tran t32a when v(d32)=$&vh rise=2
  meas tran t32b when v(d32)=$&vh rise=3
  meas tran t32f when v(d32)=$&vh fall=2
  meas tran t16a when v(d16)=$&vh rise=2
  meas tran t16b when v(d16)=$&vh rise=3
  meas tran t2a when v(d2)=$&vh rise=10
  meas tran t2b when v(d2)=$&vh rise=11
  meas tran d32_max_rst max v(d32) from=0 to=$&rst_hi
  let ratio32 = (t32b-t32a)/tc
  let ratio16 = (t16b-t16a)/tc
  let ratio2 = (t2b-t2a)/tc
  let duty32 = (t32f-t32a)/(t32b-t32a)
  let ok = (abs(ratio32-32) lt 0.2) and (abs(ratio16-16) lt 0.2) and (abs(ratio2-2) lt 0.05) and (d32_max_rst lt 0.1*vsup)
  print ratio32 ratio16 ratio2 duty32 ok
  if $f = 16e6
    set ok16 = $&ok
    let t_before = t32a - tc
    meas tran ck_edge when v(ck16)=$&vh rise=1 td=$&t_before
    let div32_delay_ps = (t32a-ck_edge)*1e12
    let t0 = t32a
    let t1 = t32b + 32*tc
    meas tran i_avg avg i(vdd_div) from=$&t0 to=$&t1
    let div32_power_uw = -i_avg*vsup*1e6
    print div32_delay_ps div32_power_uw
    wrdata div32_16mhz.txt v(ck16) v(rst_n) v(d2) v(d4) v(d8) v(d16) v(d32)
  end
  if $f = 30e6
    set ok30 = $&ok
  end
  if $f = 12e6
    let div32_ok_12mhz = ok
    print div32_ok_12mhz
  end
  if $f = 32e6
    let div32_ok_32mhz = ok
    print div32_ok_32mhz
  end
end
let div32_ok = $ok16 * $ok30
print div32_ok
end
rusage all
.endc
.end
