phasegen testbench
.param fck=16e6
.param tck={1/fck}
.csparam tck={tck}

* supplies
vdd vdd 0 {vdd}
vdd_pg vdd_pg 0 {vdd}
vss vss 0 0

* ck16, d32 and demod_pre through kit buffers, the data launched 1 ns after a rising ck16
* edge as the divider and the logic launch it
vck ck_src 0 pulse(0 {vdd} {0.25*tck} 150p 150p {0.5*tck-150p} {tck})
xck_buf ck_src vss vss vdd vdd ck16 sky130_fd_sc_hd__buf_2
cw_ck16_other ck16 vss 25f
vd32 d32_src 0 pulse(0 {vdd} {8.25*tck+1n} 150p 150p {16*tck-150p} {32*tck})
xd32_buf d32_src vss vss vdd vdd d32 sky130_fd_sc_hd__buf_2
c_d32_other d32 vss 15f
vdm dm_src 0 pulse(0 {vdd} {8.25*tck+1n} 150p 150p {16*tck-150p} {32*tck})
xdm_buf dm_src vss vss vdd vdd demod_pre sky130_fd_sc_hd__buf_2

xdut ck16 d32 demod_pre drive_p drive_n demod demod_n vdd_pg vss phasegen

* front end as the load, its virtual grounds and ota outputs held at common mode
vcm cm 0 {0.5*vdd}
vsense_p drive_p bridge_p 0
vsense_n drive_n bridge_n 0
xfe bridge_p bridge_n demod demod_n vg_p vg_n ota_p ota_n int1p int1n vdd vss frontend
* The extraction puts 0.4 to 1.9 fF between these four nodes, so they are held through 10 ohm
* rather than by sources, which would close loops of sources and capacitors and stall the step.
rvg_p vg_p cm 10
rvg_n vg_n cm 10
rota_p ota_p cm 10
rota_n ota_n cm 10
rint_p int1p cm 1g
rint_n int1n cm 1g

* modulator sampling switches, estimated
cw_demod demod vss 20f
cw_demod_n demod_n vss 20f

* start both slaves in the state that d32 low gives, to avoid a metastable operating point
.ic v(xdut.s_dr)={vdd} v(xdut.s_dm)={vdd}

* fit=1 measures only the corner's own delays, edges and drive resistance for the settling run
.param fit=0
.csparam fit={fit}

.options method=trap
.control
set wr_singlescale
set wr_vecnames
if fit = 1
  * the skew moved 6.8 ps from a 50 to a 25 ps limit and 1.6 ps from 25 to 12.5 ps
  tran 1n 1.7u 0 25p
  meas tran vsup avg v(vdd) from=0 to=1.7u
  let vh = vsup/2
  let vlo = 0.1*vsup
  let vhi = 0.9*vsup
  meas tran t_dp_r when v(drive_p)=$&vh rise=1 td=0.3u
  meas tran t_dp_f when v(drive_p)=$&vh fall=1 td=0.3u
  meas tran t_dn_f when v(drive_n)=$&vh fall=1 td=0.3u
  meas tran t_dn_r when v(drive_n)=$&vh rise=1 td=0.3u
  meas tran t_dm_r when v(demod)=$&vh rise=1 td=0.3u
  meas tran t_dm_f when v(demod)=$&vh fall=1 td=0.3u
  meas tran t_dmn_f when v(demod_n)=$&vh fall=1 td=0.3u
  meas tran t_dmn_r when v(demod_n)=$&vh rise=1 td=0.3u

  * the clocking ck16 edge is the last fall less than half a period before each output edge
  let half = 0.5*tck
  let td_r = t_dp_r - half
  let td_f = t_dp_f - half
  meas tran ck_r when v(ck16)=$&vh fall=1 td=$&td_r
  meas tran ck_f when v(ck16)=$&vh fall=1 td=$&td_f
  let fit_drive_p_rise_ps = (t_dp_r - ck_r)*1e12
  let fit_drive_p_fall_ps = (t_dp_f - ck_f)*1e12
  let fit_drive_n_fall_ps = (t_dn_f - ck_r)*1e12
  let fit_drive_n_rise_ps = (t_dn_r - ck_f)*1e12
  let fit_demod_rise_ps = (t_dm_r - ck_r)*1e12
  let fit_demod_fall_ps = (t_dm_f - ck_f)*1e12
  let fit_demod_n_fall_ps = (t_dmn_f - ck_r)*1e12
  let fit_demod_n_rise_ps = (t_dmn_r - ck_f)*1e12
  print fit_drive_p_rise_ps fit_drive_p_fall_ps fit_drive_n_rise_ps fit_drive_n_fall_ps
  print fit_demod_rise_ps fit_demod_fall_ps fit_demod_n_rise_ps fit_demod_n_fall_ps

  * setup, from the data's rise to the ck16 fall that samples it
  let td_d = t_dp_r - tck
  meas tran t_d32_r when v(d32)=$&vh rise=1 td=$&td_d
  meas tran t_pre_r when v(demod_pre)=$&vh rise=1 td=$&td_d
  let d32_setup_ps = (ck_r - t_d32_r)*1e12
  let demod_pre_setup_ps = (ck_r - t_pre_r)*1e12
  print d32_setup_ps demod_pre_setup_ps

  meas tran dp_rise trig v(drive_p) val=$&vlo td=0.3u rise=1 targ v(drive_p) val=$&vhi rise=1 td=0.3u
  meas tran dp_fall trig v(drive_p) val=$&vhi td=0.3u fall=1 targ v(drive_p) val=$&vlo fall=1 td=0.3u
  meas tran dm_rise trig v(demod) val=$&vlo td=0.3u rise=1 targ v(demod) val=$&vhi rise=1 td=0.3u
  meas tran dm_fall trig v(demod) val=$&vhi td=0.3u fall=1 targ v(demod) val=$&vlo fall=1 td=0.3u
  let fit_drive_rise_ps = dp_rise*1e12
  let fit_drive_fall_ps = dp_fall*1e12
  let fit_demod_edge_rise_ps = dm_rise*1e12
  let fit_demod_edge_fall_ps = dm_fall*1e12
  print fit_drive_rise_ps fit_drive_fall_ps fit_demod_edge_rise_ps fit_demod_edge_fall_ps

  * output resistance 5 to 6 ns after each drive edge, from the current into the bridge
  * The window averages out the step-to-step ripple that trap leaves on i(vsense).
  let t_hi = t_dp_r + 5n
  let t_lo = t_dp_f + 5n
  let t_hi_end = t_hi + 1n
  let t_lo_end = t_lo + 1n
  meas tran v_hi avg v(drive_p) from=$&t_hi to=$&t_hi_end
  meas tran i_hi avg i(vsense_p) from=$&t_hi to=$&t_hi_end
  meas tran v_lo avg v(drive_p) from=$&t_lo to=$&t_lo_end
  meas tran i_lo avg i(vsense_p) from=$&t_lo to=$&t_lo_end
  let fit_rout_high_ohm = (vsup - v_hi)/i_hi
  let fit_rout_low_ohm = -v_lo/i_lo
  print fit_rout_high_ohm fit_rout_low_ohm
else
set smax = -1e9
set smin = 1e9
set fmax = -1e9
set fmin = 1e9
foreach t -40 27 85
  foreach v 1.71 1.8 1.89
    alterparam vdd=$v
    reset
    option temp=$t
    tran 1n 1.7u 0 50p
    let vh = $v/2
    meas tran t_dp when v(drive_p)=$&vh rise=1 td=0.3u
    meas tran t_dm when v(demod)=$&vh rise=1 td=0.3u
    meas tran t_dpf when v(drive_p)=$&vh fall=1 td=0.3u
    meas tran t_dmf when v(demod)=$&vh fall=1 td=0.3u
    let skew = (t_dp-t_dm)*1e12
    let skew_fall = (t_dpf-t_dmf)*1e12
    echo "skew at $t C, $v V: rising $&skew ps, falling $&skew_fall ps"
    if skew gt $smax
      set smax = $&skew
    end
    if skew lt $smin
      set smin = $&skew
    end
    if skew_fall gt $fmax
      set fmax = $&skew_fall
    end
    if skew_fall lt $fmin
      set fmin = $&skew_fall
    end
    if $v = 1.8
      if $t = -40
        let phasegen_skew_cold_ps = skew
        print phasegen_skew_cold_ps
      end
      if $t = 85
        let phasegen_skew_hot_ps = skew
        print phasegen_skew_hot_ps
      end
    end
    if $t = 27
      if $v = 1.71
        let phasegen_skew_low_ps = skew
        print phasegen_skew_low_ps
      end
      if $v = 1.89
        let phasegen_skew_high_ps = skew
        print phasegen_skew_high_ps
      end
      if $v = 1.8
        meas tran t_dn when v(drive_n)=$&vh fall=1 td=0.3u
        let phasegen_skew_ps = skew
        let phasegen_skew_fall_ps = skew_fall
        let phasegen_pn_skew_ps = (t_dp-t_dn)*1e12
        meas tran dp_rise trig v(drive_p) val=0.18 td=0.3u rise=1 targ v(drive_p) val=1.62 rise=1 td=0.3u
        meas tran dm_rise trig v(demod) val=0.18 td=0.3u rise=1 targ v(demod) val=1.62 rise=1 td=0.3u
        let drive_rise_ps = dp_rise*1e12
        let demod_rise_ps = dm_rise*1e12
        print phasegen_skew_ps phasegen_skew_fall_ps phasegen_pn_skew_ps drive_rise_ps demod_rise_ps
      end
    end
  end
end
let phasegen_skew_drift_ps = $smax - $smin
let phasegen_skew_fall_drift_ps = $fmax - $fmin
print phasegen_skew_drift_ps phasegen_skew_fall_drift_ps

* power over the third drive period, total and into the bridge
alterparam vdd=1.8
reset
option temp=27
tran 1n 7u
meas tran vsup avg v(vdd) from=0 to=7u
let vh = vsup/2
meas tran t_hi_edge when v(drive_p)=$&vh rise=3
meas tran t_lo_edge when v(drive_p)=$&vh fall=3
let t_hi = t_hi_edge + 5n
let t_lo = t_lo_edge + 5n

* This run takes 1 ns steps, so the means run over 5 to 25 ns to average the trap ripple.
let t_hi_end = t_hi + 20n
let t_lo_end = t_lo + 20n
meas tran v_hi avg v(drive_p) from=$&t_hi to=$&t_hi_end
meas tran i_hi avg i(vsense_p) from=$&t_hi to=$&t_hi_end
meas tran v_lo avg v(drive_p) from=$&t_lo to=$&t_lo_end
meas tran i_lo avg i(vsense_p) from=$&t_lo to=$&t_lo_end
let drive_rout_high_ohm = (vsup - v_hi)/i_hi
let drive_rout_low_ohm = -v_lo/i_lo
print drive_rout_high_ohm drive_rout_low_ohm
meas tran t0 when v(drive_p)=$&vh rise=2
let t1 = t0 + 32/16e6
meas tran i_pg avg i(vdd_pg) from=$&t0 to=$&t1
* Each arm's current counts while its pin is high instead of being rectified, because trap
* leaves a step-to-step ripple on i(vsense) that rectifying would add up.
let i_arm = i(vsense_p)*(v(drive_p) gt vh) + i(vsense_n)*(v(drive_n) gt vh)
let q_arm = integ(i_arm)
meas tran q0 find q_arm at=$&t0
meas tran q1 find q_arm at=$&t1
let phasegen_power_uw = -i_pg*vsup*1e6
let phasegen_bridge_uw = (q1-q0)/(t1-t0)*vsup*1e6
let phasegen_core_uw = phasegen_power_uw - phasegen_bridge_uw
print phasegen_power_uw phasegen_bridge_uw phasegen_core_uw
wrdata phasegen_tt.txt v(ck16) v(d32) v(demod_pre) v(drive_p) v(drive_n) v(demod) v(demod_n) i(vsense_p) i(vsense_n)
end
rusage all
.endc
.end
