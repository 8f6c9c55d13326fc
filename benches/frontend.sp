* frontend bridge transfer into held virtual grounds: f0, phase slope, square-drive phase, peak current and drive power
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vcm vcm 0 {0.5*vdd}
vdemod demod 0 {vdd}
vdemod_n demod_n 0 0

* ac drive through the phasegen output resistance
vac_p acp 0 dc {0.5*vdd} ac 1
vac_n acn 0 dc {0.5*vdd} ac 1 180
rsrc_p acp ac_drive_p 80
rsrc_n acn ac_drive_n 80
xac ac_drive_p ac_drive_n demod demod_n ac_vg_p ac_vg_n vcm vcm ac_int1p ac_int1n vdd 0 frontend
vvg_ac_p ac_vg_p vcm 0
vvg_ac_n ac_vg_n vcm 0

* 500 kHz square drive, four kit buffers in parallel a side
vsq_p sq_p 0 pulse(0 {vdd} 100n 100p 100p {1u-100p} 2u)
vsq_n sq_n 0 pulse({vdd} 0 100n 100p 100p {1u-100p} 2u)
xbp1 sq_p 0 0 vdrv vdrv bp sky130_fd_sc_hd__buf_2
xbp2 sq_p 0 0 vdrv vdrv bp sky130_fd_sc_hd__buf_2
xbp3 sq_p 0 0 vdrv vdrv bp sky130_fd_sc_hd__buf_2
xbp4 sq_p 0 0 vdrv vdrv bp sky130_fd_sc_hd__buf_2
xbn1 sq_n 0 0 vdrv vdrv bn sky130_fd_sc_hd__buf_2
xbn2 sq_n 0 0 vdrv vdrv bn sky130_fd_sc_hd__buf_2
xbn3 sq_n 0 0 vdrv vdrv bn sky130_fd_sc_hd__buf_2
xbn4 sq_n 0 0 vdrv vdrv bn sky130_fd_sc_hd__buf_2
vmeas_p bp tr_drive_p 0
vmeas_n bn tr_drive_n 0
xtr tr_drive_p tr_drive_n demod demod_n tr_vg_p tr_vg_n vcm vcm tr_int1p tr_int1n vdd 0 frontend
vvg_tr_p tr_vg_p vcm 0
vvg_tr_n tr_vg_n vcm 0

.options method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* f0, where the output current is in phase with the drive
ac dec 400 100k 3Meg
let iout = i(vvg_ac_p) - i(vvg_ac_n)
let phase_deg = 180/pi*cph(iout)
meas ac f0 when phase_deg=0
if f0 < 0
  echo "frontend_error: no zero-phase frequency"
  quit 1
end
let frontend_f0_khz = f0/1e3
print frontend_f0_khz

* slope at 500 kHz, printed as the fall of the phase per unit of ln f
ac lin 3 495k 505k
let iout = i(vvg_ac_p) - i(vvg_ac_n)
let phase_rad = cph(iout)
let frontend_slope_rad = -(phase_rad[2] - phase_rad[0])/ln(505/495)
let frontend_phase_deg = 180/pi*phase_rad[1]
let frontend_iout_ua = 1e6*mag(iout[1])/2
print frontend_slope_rad frontend_phase_deg frontend_iout_ua

* square drive: fundamental phase, peak current and power over ten settled periods
tran 1n 40u 20u 1n
linearize
let w = 2*pi*500e3
let tt = time - 100n
let iw = i(vvg_tr_p) - i(vvg_tr_n)
let i_cos = mean(iw*cos(w*tt))
let i_sin = mean(iw*sin(w*tt))
let d_cos = mean((v(tr_drive_p) - v(tr_drive_n))*cos(w*tt))
let d_sin = mean((v(tr_drive_p) - v(tr_drive_n))*sin(w*tt))
let frontend_tran_phase_deg = 180/pi*(atan(i_cos/i_sin) - atan(d_cos/d_sin))
let frontend_peak_ua = 1e6*vecmax(abs(i(vvg_tr_p)))
let p_bridge = mean(v(tr_drive_p)*i(vmeas_p) + v(tr_drive_n)*i(vmeas_n))
let frontend_drive_power_uw = 1e6*p_bridge
let frontend_buffer_power_uw = -1e6*mean(v(vdrv)*i(vdrv))
print frontend_tran_phase_deg frontend_peak_ua frontend_drive_power_uw frontend_buffer_power_uw
wrdata frontend_tran.dat v(tr_drive_p) iw
rusage all
.endc
.end
