* pdsm with wien, div32 and phasegen, phase_select in d_cosim
.param fck=16e6
.param psel=7
.param t_settle=40u
.param nbits=200
.param t_stop={t_settle + nbits*32/fck + 1u}

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vdig vdig 0 {vdd}

* ck16 from a pulse source through a kit buffer
vck ck_src 0 pulse(0 {vdd} 0 100p 100p {0.5/fck-100p} {1/fck})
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
+ v(xpdsm.int2p) v(xpdsm.int2n) v(xpdsm.a) v(xpdsm.b) i(vdda) v(vdda)
.csparam t_stop={t_stop}
.csparam t_settle={t_settle}
.csparam t_window={nbits*32/fck}
.csparam t_max={1/(50*fck)}
.csparam vsup={vdd}
.control
set root = `git rev-parse --show-toplevel`
shell iverilog -g2012 -o pdsm_logic.vvp $root/rtl/phase_select.sv $root/benches/cosim/pdsm_logic.sv
set wr_singlescale
set wr_vecnames

tran $&t_max $&t_stop 0 $&t_max

* sinc2 (triangular) weight over the bit window
let t_end = t_settle + t_window
let mid = t_settle + t_window/2
let inside = (time ge t_settle) and (time le t_end)
let tri = inside*(1 - abs(time - mid)/(t_window/2))
let num = integ(tri*v(bit_q))
let den = integ(tri)
let last = length(time) - 1
let pdsm_density = num[last]/(den[last]*vsup)
print pdsm_density

let supply = integ(inside*i(vdda))
let pdsm_power_uw = -1e6*vsup*supply[last]/t_window
print pdsm_power_uw
wrdata pdsm_tran.dat v(bit_q) v(cmp_ck) v(demod) v(drive_p) v(xpdsm.int1p) v(xpdsm.int1n) v(xpdsm.int2p) v(xpdsm.int2n) v(bit_wb)
.endc
.end
