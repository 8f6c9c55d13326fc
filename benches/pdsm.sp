* pdsm with wien, div32 and phasegen, phase_select in d_cosim, ck16 stepped through five frequencies
.param psel=7
.param nbits=200
.param nsettle=12
.param f_mid=16.0e6
.param f_up=16.4e6
.param f_down=15.6e6
.param f_hi=18.1e6
.param f_lo=14.0e6
.param t_start=1u
.param s1={t_start + 10*32/f_mid}
.param e1={s1 + (nsettle + nbits)*32/f_mid}
.param e2={e1 + (nsettle + nbits)*32/f_up}
.param e3={e2 + (nsettle + nbits)*32/f_hi}
.param e4={e3 + (nsettle + nbits)*32/f_down}
.param e5={e4 + (nsettle + nbits)*32/f_lo}

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vdig vdig 0 {vdd}

* ck16, one pulse source a segment, selected in turn and buffered by a kit cell
vck1 ck1 0 pulse(0 {vdd} 0 100p 100p {0.5/f_mid-100p} {1/f_mid})
vck2 ck2 0 pulse(0 {vdd} 0 100p 100p {0.5/f_up-100p} {1/f_up})
vck3 ck3 0 pulse(0 {vdd} 0 100p 100p {0.5/f_hi-100p} {1/f_hi})
vck4 ck4 0 pulse(0 {vdd} 0 100p 100p {0.5/f_down-100p} {1/f_down})
vck5 ck5 0 pulse(0 {vdd} 0 100p 100p {0.5/f_lo-100p} {1/f_lo})
bsel ck_src 0 v = time < {e1} ? v(ck1) : time < {e2} ? v(ck2) : time < {e3} ? v(ck3) : time < {e4} ? v(ck4) : v(ck5)
xbuf_ck ck_src 0 0 vdig vdig ck16 sky130_fd_sc_hd__buf_2

* reset for the divider and the logic
vrst rst_src 0 pwl(0 0 200n 0 200.2n {vdd})
xbuf_rst rst_src 0 0 vdig vdig rst_n sky130_fd_sc_hd__buf_2

* phase_sel as static levels
vps4 ps4_a 0 {vdd*(floor(psel/16) - 2*floor(psel/32))}
vps3 ps3_a 0 {vdd*(floor(psel/8) - 2*floor(psel/16))}
vps2 ps2_a 0 {vdd*(floor(psel/4) - 2*floor(psel/8))}
vps1 ps1_a 0 {vdd*(floor(psel/2) - 2*floor(psel/4))}
vps0 ps0_a 0 {vdd*(psel - 2*floor(psel/2))}

* product path
xdiv ck16 rst_n d2 d4 d8 d16 d32 vdd 0 div32
xphase ck16 d32 demod_pre drive_p drive_n demod demod_n vdd 0 phasegen
xwien drive_p drive_n out_p out_n vdd 0 wien
xpdsm out_p out_n demod demod_n cmp_ck ipdsm bit_wb vdda 0 pdsm
iref vdda ipdsm 5u

* analog outputs into the logic
xload_ck16 ck16 0 0 vdig vdig load_ck16 sky130_fd_sc_hd__inv_1
xload_d32 d32 0 0 vdig vdig load_d32 sky130_fd_sc_hd__inv_1
xload_bit_wb bit_wb 0 0 vdig vdig load_bit_wb sky130_fd_sc_hd__inv_1
ain [ck16 rst_n d32 bit_wb ps4_a ps3_a ps2_a ps1_a ps0_a] [ck16_d rst_d d32_d bit_wb_d ps4_d ps3_d ps2_d ps1_d ps0_d] bridge_in
.model bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})

* logic
alogic [ck16_d rst_d d32_d bit_wb_d ps4_d ps3_d ps2_d ps1_d ps0_d] [demod_pre_d cmp_ck_d bit_valid_d bit_q_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["pdsm_logic.vvp"]

* logic outputs into the analog
aout [demod_pre_d cmp_ck_d bit_valid_d bit_q_d] [demod_pre_l cmp_ck_l bit_valid_l bit_q_l] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)
xbuf_demod_pre demod_pre_l 0 0 vdig vdig demod_pre sky130_fd_sc_hd__buf_2
xbuf_cmp_ck cmp_ck_l 0 0 vdig vdig cmp_ck sky130_fd_sc_hd__buf_2
xbuf_bit_q bit_q_l 0 0 vdig vdig bit_q sky130_fd_sc_hd__buf_2

* integrators preset at their lock level
.ic v(xpdsm.int1p)={0.5*vdd} v(xpdsm.int1n)={0.5*vdd} v(xpdsm.int2p)={0.5*vdd} v(xpdsm.int2n)={0.5*vdd}

.options method=trap
.save v(bit_q) v(bit_wb) v(cmp_ck) v(demod) v(drive_p) v(xpdsm.int1p) v(xpdsm.int1n)
+ v(xpdsm.int2p) v(xpdsm.int2n) v(xpdsm.a) v(xpdsm.b) v(xpdsm.qn) v(xpdsm.qp) i(vdda) v(vdda)
.csparam vsup={vdd}
.csparam t_max={1/(50*f_hi)}
.csparam t_stop={e5}
.csparam psel={psel}
.csparam f_1={f_mid}
.csparam f_2={f_up}
.csparam f_3={f_hi}
.csparam f_4={f_down}
.csparam f_5={f_lo}
.csparam ws_1={s1 + nsettle*32/f_mid}
.csparam ws_2={e1 + nsettle*32/f_up}
.csparam ws_3={e2 + nsettle*32/f_hi}
.csparam ws_4={e3 + nsettle*32/f_down}
.csparam ws_5={e4 + nsettle*32/f_lo}
.csparam we_1={e1}
.csparam we_2={e2}
.csparam we_3={e3}
.csparam we_4={e4}
.csparam we_5={e5}
.control
set root = `git rev-parse --show-toplevel`
shell iverilog -g2012 -o pdsm_logic.vvp $root/rtl/phase_select.sv $root/benches/cosim/pdsm_logic.sv
set wr_singlescale
set wr_vecnames

tran $&t_max $&t_stop 0 $&t_max

* sinc2 (triangular) weight over each segment's bits
let f_list = vector(5)
let w_start = vector(5)
let w_stop = vector(5)
let f_list[0] = f_1
let f_list[1] = f_2
let f_list[2] = f_3
let f_list[3] = f_4
let f_list[4] = f_5
let w_start[0] = ws_1
let w_start[1] = ws_2
let w_start[2] = ws_3
let w_start[3] = ws_4
let w_start[4] = ws_5
let w_stop[0] = we_1
let w_stop[1] = we_2
let w_stop[2] = we_3
let w_stop[3] = we_4
let w_stop[4] = we_5
let density = vector(5)
let last = length(time) - 1
let n = 0
while n < 5
  let t_a = w_start[n]
  let t_b = w_stop[n]
  let inside = (time ge t_a) and (time le t_b)
  let tri = inside*(1 - abs(time - (t_a + t_b)/2)/((t_b - t_a)/2))
  let num = integ(tri*v(bit_q))
  let den = integ(tri)
  let density[n] = num[last]/(den[last]*vsup)
  let n = n + 1
end

let pdsm_density_1 = density[3]
let pdsm_density_2 = density[0]
let pdsm_density_3 = density[1]
let pdsm_f_1_mhz = f_list[3]/1e6
let pdsm_f_2_mhz = f_list[0]/1e6
let pdsm_f_3_mhz = f_list[1]/1e6
let pdsm_kmu = (density[1] - density[3])/((f_list[1] - f_list[3])/f_list[0])
let pdsm_density_hi = density[2]
let pdsm_density_lo = density[4]
let pdsm_f_hi_mhz = f_list[2]/1e6
let pdsm_f_lo_mhz = f_list[4]/1e6
let pdsm_phase_sel = psel
print pdsm_phase_sel
print pdsm_f_1_mhz pdsm_density_1 pdsm_f_2_mhz pdsm_density_2 pdsm_f_3_mhz pdsm_density_3
let pdsm_kmu_wide = (density[2] - density[4])/((f_list[2] - f_list[4])/f_list[0])
print pdsm_kmu pdsm_kmu_wide
print pdsm_f_lo_mhz pdsm_density_lo pdsm_f_hi_mhz pdsm_density_hi

* comparator decision, one of qn and qp falls after the fourth ck rise
let half = 0.5*vsup
let three_half = 1.5*vsup
let latch_sum = v(xpdsm.qn) + v(xpdsm.qp)
meas tran t_ck when v(cmp_ck)=$&half rise=4
meas tran t_bit when latch_sum=$&three_half fall=4
let pdsm_decision_ns = 1e9*(t_bit - t_ck)
print pdsm_decision_ns

* supply power over the 16 MHz segment, ipdsm included
let inside = (time ge w_start[0]) and (time le w_stop[0])
let supply = integ(inside*i(vdda))
let pdsm_power_uw = -1e6*vsup*supply[last]/(w_stop[0] - w_start[0])
print pdsm_power_uw

wrdata pdsm_tran.dat v(bit_q) v(cmp_ck) v(demod) v(drive_p) v(xpdsm.int1p) v(xpdsm.int1n) v(xpdsm.int2p) v(xpdsm.int2n) v(bit_wb) v(xpdsm.a) v(xpdsm.b)
.endc
.end
