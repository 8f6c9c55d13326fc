* pdsm first-integrator leak: bridge drive static, demodulation at f_ck/32, int1 set to v0 differential
.param f_ck=16e6
.param psel=7
.param v0=100m
.param nframes=24
.param t_step=5n
.param cint=20p
.param tck={1/f_ck}
.param tdrive={32*tck}
.param t_inj={psel*tck + tdrive + 100n}
.param w_inj=800n
.param t_stop={nframes*tdrive + psel*tck + 50n}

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

* drive held, four kit buffers a side as in the modulator bench
vdrive_p drive_p_src 0 0
vdrive_n drive_n_src 0 {vdd}
xdrp1 drive_p_src 0 0 vdig vdig drive_p sky130_fd_sc_hd__buf_2
xdrp2 drive_p_src 0 0 vdig vdig drive_p sky130_fd_sc_hd__buf_2
xdrp3 drive_p_src 0 0 vdig vdig drive_p sky130_fd_sc_hd__buf_2
xdrp4 drive_p_src 0 0 vdig vdig drive_p sky130_fd_sc_hd__buf_2
xdrn1 drive_n_src 0 0 vdig vdig drive_n sky130_fd_sc_hd__buf_2
xdrn2 drive_n_src 0 0 vdig vdig drive_n sky130_fd_sc_hd__buf_2
xdrn3 drive_n_src 0 0 vdig vdig drive_n sky130_fd_sc_hd__buf_2
xdrn4 drive_n_src 0 0 vdig vdig drive_n sky130_fd_sc_hd__buf_2

* demodulation on window psel every frame
vearly early 0 pulse(0 {vdd} {psel*tck} 100p 100p {16*tck - 100p} {tdrive})
vearly_n early_n 0 pulse({vdd} 0 {psel*tck} 100p 100p {16*tck - 100p} {tdrive})
xdm1 early 0 0 vdig vdig demod sky130_fd_sc_hd__buf_2
xdm2 early 0 0 vdig vdig demod sky130_fd_sc_hd__buf_2
xdm3 early 0 0 vdig vdig demod sky130_fd_sc_hd__buf_2
xdm4 early 0 0 vdig vdig demod sky130_fd_sc_hd__buf_2
xdmn1 early_n 0 0 vdig vdig demod_n sky130_fd_sc_hd__buf_2
xdmn2 early_n 0 0 vdig vdig demod_n sky130_fd_sc_hd__buf_2
xdmn3 early_n 0 0 vdig vdig demod_n sky130_fd_sc_hd__buf_2
xdmn4 early_n 0 0 vdig vdig demod_n sky130_fd_sc_hd__buf_2

* comparator and reset idle
vcmp cmp_src 0 0
xbuf_cmp cmp_src 0 0 vdig vdig cmp_ck sky130_fd_sc_hd__buf_2
vrst rst_src 0 0
xbuf_rst rst_src 0 0 vdig vdig int_rst sky130_fd_sc_hd__buf_2

* blocks
xfe drive_p drive_n demod demod_n vg_p vg_n ota_p ota_n int1p int1n vdd 0 frontend
xpdsm vg_p vg_n ota_p ota_n int1p int1n demod demod_n cmp_ck int_rst ipdsm bit_wb vdd_pdsm 0 pdsm
xload_bit_wb bit_wb 0 0 vdig vdig load_bit_wb sky130_fd_sc_hd__inv_1

* int1 set by a differential charge while demod is high
* A charge rather than .ic on int1, because .ic holds the outputs off the common-mode loop's
* own level and at the slow corner the first integrator did not come back from that.
iinj vg_p vg_n pwl(0 0 {t_inj} 0 {t_inj + 10n} {0.5*v0*cint/w_inj} {t_inj + w_inj} {0.5*v0*cint/w_inj} {t_inj + w_inj + 10n} 0)

.options method=trap
.save v(demod) v(int1p) v(int1n) v(vg_p) v(vg_n) v(ota_p) v(ota_n) i(vpdsm) i(vmeas_ipdsm)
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

* supply current over the run
let last = length(time) - 1
let e_pdsm = integ(i(vpdsm) + i(vmeas_ipdsm))
let pdsm_leak_power_uw = -1e6*vsup*e_pdsm[last]/t_stop
print pdsm_leak_power_uw

wrdata pdsm_leak.dat v(demod) v(int1p) v(int1n) v(vg_p) v(vg_n) v(ota_p) v(ota_n)
rusage all
.endc
.end
