* pdsm recovery: n_sat frames with the drive sat_shift ck16 cycles off, then the nominal drive, with or without int_rst at the step
.param f_ck=16e6
.param psel=7
.param n_sat=320
.param n_after=192
.param sat_shift=4
.param reset_step=0
.param n_reset=4
.param cvg=0
.param t_step=5n
.param tck={1/f_ck}
.param tdrive={32*tck}
.param t_step_drive={(n_sat*32 + 8)*tck}
.param t_stop={t_step_drive + n_after*tdrive}

vdd vdd 0 {vdd}
vpdsm vdd_pdsm 0 {vdd}
vdig vdig 0 {vdd}

* bias, with the other outputs loaded as in the product
vbias_en bias_en_src 0 {vdd}
xbuf_bias_en bias_en_src 0 0 vdig vdig bias_en sky130_fd_sc_hd__buf_2
xbias bias_en istarve idac ipdsm_src itsense vdd 0 bias
vmeas_ipdsm ipdsm_src ipdsm 0
xstarve istarve istarve 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xidac idac idac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xitsense itsense itsense 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drive at f_ck/32, four kit buffers in parallel a side for about the phasegen output resistance
* The step falls 8 cycles into a frame, where the nominal and the shifted drive are both high
* for a shift of up to 4 cycles either way.
vnom_p nom_p 0 pulse(0 {vdd} 0 100p 100p {16*tck - 100p} {tdrive})
vnom_n nom_n 0 pulse({vdd} 0 0 100p 100p {16*tck - 100p} {tdrive})
vsat_p sat_p 0 pulse(0 {vdd} {sat_shift*tck + (sat_shift < 0 ? tdrive : 0)} 100p 100p {16*tck - 100p} {tdrive})
vsat_n sat_n 0 pulse({vdd} 0 {sat_shift*tck + (sat_shift < 0 ? tdrive : 0)} 100p 100p {16*tck - 100p} {tdrive})
bdrive_p drive_p_src 0 v = time < {t_step_drive} ? v(sat_p) : v(nom_p)
bdrive_n drive_n_src 0 v = time < {t_step_drive} ? v(sat_n) : v(nom_n)
xdrp1 drive_p_src 0 0 vdig vdig drive_p_buf sky130_fd_sc_hd__buf_2
xdrp2 drive_p_src 0 0 vdig vdig drive_p_buf sky130_fd_sc_hd__buf_2
xdrp3 drive_p_src 0 0 vdig vdig drive_p_buf sky130_fd_sc_hd__buf_2
xdrp4 drive_p_src 0 0 vdig vdig drive_p_buf sky130_fd_sc_hd__buf_2
xdrn1 drive_n_src 0 0 vdig vdig drive_n_buf sky130_fd_sc_hd__buf_2
xdrn2 drive_n_src 0 0 vdig vdig drive_n_buf sky130_fd_sc_hd__buf_2
xdrn3 drive_n_src 0 0 vdig vdig drive_n_buf sky130_fd_sc_hd__buf_2
xdrn4 drive_n_src 0 0 vdig vdig drive_n_buf sky130_fd_sc_hd__buf_2
vmeas_drive_p drive_p_buf drive_p 0
vmeas_drive_n drive_n_buf drive_n 0

* demodulation windows psel and psel + 2, picked by the decision of the frame, driven like
* the drive so that both see the phasegen output resistance
bsel sel 0 v = v(bit_wb)
* Both candidates are low while the pick changes, so it never glitches.
vearly early 0 pulse(0 {vdd} {psel*tck} 100p 100p {16*tck - 100p} {tdrive})
vlate late 0 pulse(0 {vdd} {(psel + 2)*tck} 100p 100p {16*tck - 100p} {tdrive})
vearly_n early_n 0 pulse({vdd} 0 {psel*tck} 100p 100p {16*tck - 100p} {tdrive})
vlate_n late_n 0 pulse({vdd} 0 {(psel + 2)*tck} 100p 100p {16*tck - 100p} {tdrive})
bdemod demod_src 0 v = v(sel) > {0.5*vdd} ? v(late) : v(early)
bdemod_n demod_n_src 0 v = v(sel) > {0.5*vdd} ? v(late_n) : v(early_n)
xdm1 demod_src 0 0 vdig vdig demod sky130_fd_sc_hd__buf_2
xdm2 demod_src 0 0 vdig vdig demod sky130_fd_sc_hd__buf_2
xdm3 demod_src 0 0 vdig vdig demod sky130_fd_sc_hd__buf_2
xdm4 demod_src 0 0 vdig vdig demod sky130_fd_sc_hd__buf_2
xdmn1 demod_n_src 0 0 vdig vdig demod_n sky130_fd_sc_hd__buf_2
xdmn2 demod_n_src 0 0 vdig vdig demod_n sky130_fd_sc_hd__buf_2
xdmn3 demod_n_src 0 0 vdig vdig demod_n sky130_fd_sc_hd__buf_2
xdmn4 demod_n_src 0 0 vdig vdig demod_n sky130_fd_sc_hd__buf_2

* comparator clock from edge psel - 4 to psel - 2, reset over the first n_reset cycles and optionally at the step
vcmp cmp_src 0 pulse(0 {vdd} {(psel - 4 + 32)*tck} 100p 100p {2*tck - 100p} {tdrive})
xbuf_cmp cmp_src 0 0 vdig vdig cmp_ck sky130_fd_sc_hd__buf_2
vrst rst_src 0 pwl(0 {vdd} {n_reset*tck} {vdd} {n_reset*tck + 100p} 0
+ {t_step_drive} 0 {t_step_drive + 100p} {reset_step*vdd}
+ {t_step_drive + n_reset*tck} {reset_step*vdd} {t_step_drive + n_reset*tck + 100p} 0)
xbuf_rst rst_src 0 0 vdig vdig int_rst sky130_fd_sc_hd__buf_2

* blocks
xfe drive_p drive_n demod demod_n vg_p vg_n ota_p ota_n int1p int1n vdd 0 frontend
xpdsm vg_p vg_n ota_p ota_n int1p int1n demod demod_n cmp_ck int_rst ipdsm bit_wb vdd_pdsm 0 pdsm
cvg_p vg_p 0 {cvg + 1e-18}
cvg_n vg_n 0 {cvg + 1e-18}
xload_bit_wb bit_wb 0 0 vdig vdig load_bit_wb sky130_fd_sc_hd__inv_1

.options method=trap
.save v(sel) v(bit_wb) v(demod) v(cmp_ck) v(int1p) v(int1n) v(ota_p) v(ota_n) v(vg_p) v(vg_n)
+ v(xpdsm.int2p) v(xpdsm.int2n) v(xpdsm.hp) v(xpdsm.hn)
.csparam vsup={vdd}
.csparam t_step={t_step}
.csparam t_stop={t_stop}
.control
set wr_singlescale
set wr_vecnames
option numdgt=8

tran $&t_step $&t_stop 0 $&t_step
if length(time) < 10
  echo "pdsm_error: transient did not run"
  quit 1
end
wrdata pdsm_tran.dat v(sel) v(bit_wb) v(demod) v(cmp_ck) v(int1p) v(int1n) v(xpdsm.int2p) v(xpdsm.int2n)
+ v(xpdsm.hp) v(xpdsm.hn) v(ota_p) v(ota_n) v(vg_p) v(vg_n)
rusage all
.endc
.end
