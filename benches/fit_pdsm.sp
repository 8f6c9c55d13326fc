modulator density, gain and recovery in one transient: reset, two drive phases and a saturation
.param f_ck=16e6
.param psel=7
.param tau0=0
.param dtau=7.8125n
.param n_pre=3
.param n_a=19
.param n_s=6
.param n_b=18
.param n_reset=4
.param tck={1/f_ck}
.param tdrive={32*tck}
.param t_sat={n_a*tdrive + (psel + 27)*tck}
.param t_back={(n_a + n_s)*tdrive + (psel + 27)*tck}
.param t_phase={(n_a + 1)*tdrive + 0.25*tdrive + tau0}
.param t_stop={(n_a + n_s + n_b)*tdrive + (psel + 28)*tck}

vdd vdd 0 {vdd}
vpdsm vdd_pdsm 0 {vdd}
vdig vdig 0 {vdd}

* bias, with the other outputs loaded as in the product
vbias_en bias_en_src 0 {vdd}
xbuf_bias_en bias_en_src 0 0 vdig vdig bias_en sky130_fd_sc_hd__buf_2
xbias bias_en istarve idac ipdsm itsense vdd 0 bias
xstarve istarve istarve 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xidac idac idac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xitsense itsense itsense 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drive at f_ck/32, tau0 - dtau until t_phase and tau0 + dtau after it, a period late
* Four kit buffers in parallel a side come near the phasegen's output resistance. Both
* candidates are high at t_phase, so the switch makes no edge.
vearly_p early_p 0 pulse(0 {vdd} {tdrive + tau0 - dtau} 100p 100p {16*tck - 100p} {tdrive})
vearly_n early_n 0 pulse({vdd} 0 {tdrive + tau0 - dtau} 100p 100p {16*tck - 100p} {tdrive})
vlate_p late_p 0 pulse(0 {vdd} {tdrive + tau0 + dtau} 100p 100p {16*tck - 100p} {tdrive})
vlate_n late_n 0 pulse({vdd} 0 {tdrive + tau0 + dtau} 100p 100p {16*tck - 100p} {tdrive})
bdrive_p drive_p_src 0 v = time < {t_phase} ? v(early_p) : v(late_p)
bdrive_n drive_n_src 0 v = time < {t_phase} ? v(early_n) : v(late_n)
xdrp1 drive_p_src 0 0 vdig vdig drive_p sky130_fd_sc_hd__buf_2
xdrp2 drive_p_src 0 0 vdig vdig drive_p sky130_fd_sc_hd__buf_2
xdrp3 drive_p_src 0 0 vdig vdig drive_p sky130_fd_sc_hd__buf_2
xdrp4 drive_p_src 0 0 vdig vdig drive_p sky130_fd_sc_hd__buf_2
xdrn1 drive_n_src 0 0 vdig vdig drive_n sky130_fd_sc_hd__buf_2
xdrn2 drive_n_src 0 0 vdig vdig drive_n sky130_fd_sc_hd__buf_2
xdrn3 drive_n_src 0 0 vdig vdig drive_n sky130_fd_sc_hd__buf_2
xdrn4 drive_n_src 0 0 vdig vdig drive_n sky130_fd_sc_hd__buf_2

* demodulation windows psel and psel + 2 picked by the frame's decision, as the logic
* picks them, and psel + 4 and psel + 6 from t_sat to t_back to saturate the modulator
* Every candidate is low at the switch times and while bit_wb settles after cmp_ck.
vw0 w0 0 pulse(0 {vdd} {psel*tck} 100p 100p {16*tck - 100p} {tdrive})
vw2 w2 0 pulse(0 {vdd} {(psel + 2)*tck} 100p 100p {16*tck - 100p} {tdrive})
vw4 w4 0 pulse(0 {vdd} {(psel + 4)*tck} 100p 100p {16*tck - 100p} {tdrive})
vw6 w6 0 pulse(0 {vdd} {(psel + 6)*tck} 100p 100p {16*tck - 100p} {tdrive})
bsat sat 0 v = (time > {t_sat}) && (time < {t_back}) ? 1 : 0
bdemod demod_src 0 v = v(sat) > 0.5 ? (v(bit_wb) > {0.5*vdd} ? v(w6) : v(w4))
+ : (v(bit_wb) > {0.5*vdd} ? v(w2) : v(w0))
bdemod_n demod_n_src 0 v = {vdd} - v(demod_src)
xbuf_demod demod_src 0 0 vdig vdig demod sky130_fd_sc_hd__buf_2
xbuf_demod_n demod_n_src 0 0 vdig vdig demod_n sky130_fd_sc_hd__buf_2

* comparator clock from edge psel - 4 to psel - 2
* The integrators are reset for n_reset cycles once the bridge has run n_pre - 1 periods,
* as at a band change.
vcmp cmp_src 0 pulse(0 {vdd} {(psel - 4 + 32)*tck} 100p 100p {2*tck - 100p} {tdrive})
xbuf_cmp cmp_src 0 0 vdig vdig cmp_ck sky130_fd_sc_hd__buf_2
vrst rst_src 0 pwl(0 0 {n_pre*tdrive} 0 {n_pre*tdrive + 100p} {vdd} {n_pre*tdrive + n_reset*tck}
+ {vdd} {n_pre*tdrive + n_reset*tck + 100p} 0)
xbuf_rst rst_src 0 0 vdig vdig int_rst sky130_fd_sc_hd__buf_2

xfe drive_p drive_n demod demod_n vg_p vg_n ota_p ota_n int1p int1n vdd 0 frontend
xpdsm vg_p vg_n ota_p ota_n int1p int1n demod demod_n cmp_ck int_rst ipdsm bit_wb vdd_pdsm 0 pdsm
xload_bit_wb bit_wb 0 0 vdig vdig load_bit_wb sky130_fd_sc_hd__inv_1

.options method=trap
.save v(bit_wb) v(cmp_ck) v(demod) v(int1p) v(int1n) v(xpdsm.int2p) v(xpdsm.int2n)
.csparam t_stop={t_stop}
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 10n $&t_stop 0 10n
wrdata fit_pdsm.dat v(cmp_ck) v(bit_wb) v(demod) v(int1p) v(int1n) v(xpdsm.int2p) v(xpdsm.int2n)
.endc
.end
