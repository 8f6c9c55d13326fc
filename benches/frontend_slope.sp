* frontend phase slope at 500 kHz into the modulator's first integrator, choppers held with demod high
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* bias, with the other outputs loaded as in the product
vbias_en bias_en_src 0 {vdd}
xbuf_bias_en bias_en_src 0 0 vdig vdig bias_en sky130_fd_sc_hd__buf_2
xbias bias_en istarve idac ipdsm itsense vdd 0 bias
xstarve istarve istarve 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xidac idac idac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xitsense itsense itsense 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* logic outputs held through kit buffers
vdemod demod_src 0 {vdd}
vdemod_n demod_n_src 0 0
vcmp cmp_src 0 0
vrst rst_src 0 0
xdm1 demod_src 0 0 vdig vdig demod sky130_fd_sc_hd__buf_2
xdm2 demod_src 0 0 vdig vdig demod sky130_fd_sc_hd__buf_2
xdmn1 demod_n_src 0 0 vdig vdig demod_n sky130_fd_sc_hd__buf_2
xdmn2 demod_n_src 0 0 vdig vdig demod_n sky130_fd_sc_hd__buf_2
xbuf_cmp cmp_src 0 0 vdig vdig cmp_ck sky130_fd_sc_hd__buf_2
xbuf_rst rst_src 0 0 vdig vdig int_rst sky130_fd_sc_hd__buf_2

* drive through the phasegen output resistance
vac_p acp 0 dc {0.5*vdd} ac 1
vac_n acn 0 dc {0.5*vdd} ac 1 180
rsrc_p acp drive_p 80
rsrc_n acn drive_n 80

* blocks
xfe drive_p drive_n demod demod_n vg_p vg_n ota_p ota_n int1p int1n vdd 0 frontend
xpdsm vg_p vg_n ota_p ota_n int1p int1n demod demod_n cmp_ck int_rst ipdsm bit_wb vdd 0 pdsm
xload_bit_wb bit_wb 0 0 vdig vdig load_bit_wb sky130_fd_sc_hd__inv_1

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* bias and integrator operating point
op
let op_ipdsm = v(ipdsm)
let op_vg = 0.5*(v(vg_p) + v(vg_n))
let op_ota = 0.5*(v(ota_p) + v(ota_n))
print op_ipdsm op_vg op_ota

* charge on the integrating capacitors, per farad
ac lin 5 490k 510k
let cap_p = v(xfe.top_p) - v(int1p)
let cap_n = v(xfe.top_n) - v(int1n)
let cap_re = real(cap_p - cap_n)
let cap_im = imag(cap_p - cap_n)
wrdata frontend_slope.dat cap_re cap_im
rusage all
.endc
.end
