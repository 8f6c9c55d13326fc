* pdsm and frontend at a fixed drive frequency and phase, windows (psel, psel+2) chosen by bit_wb
.param f_ck=16e6
.param psel=7
.param drive_delay=0
.param nskip=8
.param nbits=48
.param n_reset=4
.param cvg=0
.param force=0
.param vlogic={vdd}
.param pattern_phase=0
.param t_step=5n
.param tck={1/f_ck}
.param tdrive={32*tck}
.param t_count={(nskip*32 + psel - 4)*tck + 20n}
.param t_stop={t_count + nbits*tdrive}

vdd vdd 0 {vdd}
vpdsm vdd_pdsm 0 {vdd}
vdig vdig 0 {vlogic}

* bias, with the other outputs loaded as in the product
vbias_en bias_en_src 0 {vdd}
xbuf_bias_en bias_en_src 0 0 vdig vdig bias_en sky130_fd_sc_hd__buf_2
xbias bias_en istarve idac ipdsm_src itsense vdd 0 bias
vmeas_ipdsm ipdsm_src ipdsm 0
xstarve istarve istarve 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xidac idac idac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xitsense itsense itsense 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ck16, d32 and the window pick through kit buffers, launched 1 ns after a rising ck16 edge
* as the divider and the logic launch them, and retimed by phasegen on the falling edge
* ck16 is pulsed only in the cycles whose falling edge moves drive or demod. phasegen's
* outputs are the same as with a free-running clock, and the run takes about a third of the
* steps. The first falling edge is at drive_delay, so the drive rises there from an
* operating point with drive_p low, as a free drive source would.
vck_drive ck_drive 0 pulse({vdd} 0 {drive_delay} 100p 100p {15.5*tck - 100p} {16*tck})
vck_early ck_early 0 pulse(0 {vdd} {(psel - 0.5)*tck} 100p 100p {0.5*tck - 100p} {16*tck})
vck_late ck_late 0 pulse(0 {vdd} {(psel + 1.5)*tck} 100p 100p {0.5*tck - 100p} {16*tck})
bck ck_src 0 v = max(v(ck_drive), max(v(ck_early), v(ck_late)))
xbuf_ck ck_src 0 0 vdig vdig ck16 sky130_fd_sc_hd__buf_2
cw_ck16_other ck16 0 25f
vd32 d32_src 0 pulse({vdd} 0 {drive_delay + 15.5*tck + 1n} 100p 100p {16*tck - 100p} {tdrive})
xbuf_d32 d32_src 0 0 vdig vdig d32 sky130_fd_sc_hd__buf_2
c_d32_other d32 0 15f
xpg ck16 d32 demod_pre drive_p_pg drive_n_pg demod demod_n vdig 0 phasegen
vmeas_drive_p drive_p_pg drive_p 0
vmeas_drive_n drive_n_pg drive_n 0

* windows psel and psel + 2, picked by the decision of the frame
* With force=1 the pick alternates from frame to frame instead, which opens the loop and
* leaves the integrator's charge a frame to be read.
vpattern pattern 0 pulse(0 {vdd} {(psel - 4 + 32 + 32*pattern_phase)*tck + 10n} 100p 100p {tdrive - 100p} {2*tdrive})
bsel sel 0 v = {force} > 0.5 ? v(pattern) : v(bit_wb)
* Both candidates are low while the pick changes, so it never glitches.
vearly early 0 pulse(0 {vdd} {(psel - 0.5)*tck + 1n} 100p 100p {16*tck - 100p} {tdrive})
vlate late 0 pulse(0 {vdd} {(psel + 1.5)*tck + 1n} 100p 100p {16*tck - 100p} {tdrive})
bdemod demod_src 0 v = v(sel) > {0.5*vdd} ? v(late) : v(early)
xbuf_demod demod_src 0 0 vdig vdig demod_pre sky130_fd_sc_hd__buf_2

* comparator clock from edge psel - 4 to psel - 2, reset over the first n_reset cycles
vcmp cmp_src 0 pulse(0 {vdd} {(psel - 4 + 32)*tck} 100p 100p {2*tck - 100p} {tdrive})
xbuf_cmp cmp_src 0 0 vdig vdig cmp_ck sky130_fd_sc_hd__buf_2
vrst rst_src 0 pwl(0 {vdd} {n_reset*tck} {vdd} {n_reset*tck + 100p} 0)
xbuf_rst rst_src 0 0 vdig vdig int_rst sky130_fd_sc_hd__buf_2

* blocks
xfe drive_p drive_n demod demod_n vg_p vg_n ota_p ota_n int1p int1n vdd 0 frontend
xpdsm vg_p vg_n ota_p ota_n int1p int1n demod demod_n cmp_ck int_rst ipdsm bit_wb vdd_pdsm 0 pdsm
cvg_p vg_p 0 {cvg + 1e-18}
cvg_n vg_n 0 {cvg + 1e-18}
xload_bit_wb bit_wb 0 0 vdig vdig load_bit_wb sky130_fd_sc_hd__inv_1

* phasegen's slaves start with drive_p and demod low, to avoid a metastable operating point
.ic v(xpg.s_dr)={vlogic} v(xpg.s_dm)={vlogic}

.options method=trap
.save v(sel) v(bit_wb) v(demod) v(cmp_ck) v(int_rst) v(drive_p) v(drive_n) v(int1p) v(int1n)
+ v(ota_p) v(ota_n) v(vg_p) v(vg_n) v(xpdsm.int2p) v(xpdsm.int2n) v(xpdsm.hp) v(xpdsm.hn)
+ v(xpdsm.vcm) i(vpdsm) i(vmeas_ipdsm) i(vmeas_drive_p) i(vmeas_drive_n)
.csparam vsup={vdd}
.csparam t_step={t_step}
.csparam t_stop={t_stop}
.csparam t_count={t_count}
.csparam n_bits={nbits}
.csparam n_skip={nskip}
.control
set wr_singlescale
set wr_vecnames
option numdgt=8

tran $&t_step $&t_stop 0 $&t_step
if length(time) < 10
  echo "pdsm_error: transient did not run"
  quit 1
end

* ones over the counted frames, the pick held from cmp_ck to the next cmp_ck
let last = length(time) - 1
let inside = time ge t_count
let ones = integ(inside*v(sel))
let pdsm_density = ones[last]/(vsup*(t_stop - t_count))
let pdsm_bits = n_bits
print pdsm_density pdsm_bits

* int1 a few ns before each counted demod edge
let half = 0.5*vsup
let rise_d = vector(n_bits)
let fall_d = vector(n_bits)
let rise_p = vector(n_bits)
let rise_n = vector(n_bits)
let n = 0
while n < n_bits
  let k = n + n_skip + 1
  meas tran t_rise when v(demod)=$&half rise=$&k
  meas tran t_fall when v(demod)=$&half fall=$&k
  if t_rise < 0 or t_fall < t_rise
    echo "pdsm_error: demod edge $&k not found"
    quit 1
  end
  let t_a = t_rise - 2n
  let t_b = t_fall - 2n
  meas tran v_rp find v(int1p) at=$&t_a
  meas tran v_rn find v(int1n) at=$&t_a
  meas tran v_cm find v(xpdsm.vcm) at=$&t_a
  meas tran v_fp find v(int1p) at=$&t_b
  meas tran v_fn find v(int1n) at=$&t_b
  let rise_d[n] = v_rp - v_rn
  let fall_d[n] = v_fp - v_fn
  let rise_p[n] = v_rp - v_cm
  let rise_n[n] = v_rn - v_cm
  let t_rise = -1
  let t_fall = -1
  let n = n + 1
end
let pdsm_int1_rise_mean_mv = 1e3*mean(rise_d)
let pdsm_int1_rise_rms_mv = 1e3*sqrt(mean(rise_d*rise_d))
let pdsm_int1_fall_mean_mv = 1e3*mean(fall_d)
let pdsm_int1_fall_rms_mv = 1e3*sqrt(mean(fall_d*fall_d))
let pdsm_int1_flip_max_mv = 1e3*max(vecmax(abs(rise_d)), vecmax(abs(fall_d)))
let pdsm_int1p_rise_mean_mv = 1e3*mean(rise_p)
let pdsm_int1n_rise_mean_mv = 1e3*mean(rise_n)
let pdsm_int1p_rise_max_mv = 1e3*vecmax(abs(rise_p))
let pdsm_int1n_rise_max_mv = 1e3*vecmax(abs(rise_n))
print pdsm_int1_rise_mean_mv pdsm_int1_rise_rms_mv pdsm_int1_fall_mean_mv pdsm_int1_fall_rms_mv
print pdsm_int1_flip_max_mv pdsm_int1p_rise_mean_mv pdsm_int1n_rise_mean_mv
print pdsm_int1p_rise_max_mv pdsm_int1n_rise_max_mv

* supply power over the counted frames
let e_pdsm = integ(inside*(i(vpdsm) + i(vmeas_ipdsm)))
let pdsm_power_uw = -1e6*vsup*e_pdsm[last]/(t_stop - t_count)
let e_drive = integ(inside*(v(drive_p)*i(vmeas_drive_p) + v(drive_n)*i(vmeas_drive_n)))
let frontend_drive_power_uw = 1e6*e_drive[last]/(t_stop - t_count)
print pdsm_power_uw frontend_drive_power_uw

* common-mode levels over the counted frames
let span = t_stop - t_count
let s_vg = integ(inside*(v(vg_p) + v(vg_n)))
let s_ota = integ(inside*(v(ota_p) + v(ota_n)))
let s_int2 = integ(inside*(v(xpdsm.int2p) + v(xpdsm.int2n)))
let pdsm_vg_cm_v = 0.5*s_vg[last]/span
let pdsm_ota_cm_v = 0.5*s_ota[last]/span
let pdsm_int2_cm_v = 0.5*s_int2[last]/span
print pdsm_vg_cm_v pdsm_ota_cm_v pdsm_int2_cm_v

wrdata pdsm_tran.dat v(sel) v(bit_wb) v(demod) v(cmp_ck) v(int1p) v(int1n) v(xpdsm.int2p) v(xpdsm.int2n)
+ v(xpdsm.hp) v(xpdsm.hn) v(ota_p) v(ota_n) v(vg_p) v(vg_n) v(xpdsm.vcm)
rusage all
.endc
.end
