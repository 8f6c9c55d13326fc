* wien bridge transfer, f0, slope and drive power
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vcm vg 0 {0.5*vdd}

* ac drive through the phasegen output resistance
vac_p acp 0 dc {0.5*vdd} ac 1
vac_n acn 0 dc {0.5*vdd} ac 1 180
rsrc_p acp ac_drive_p 150
rsrc_n acn ac_drive_n 150
xac ac_drive_p ac_drive_n ac_out_p ac_out_n vdd 0 wien
vvg_ac_p ac_out_p vg 0
vvg_ac_n ac_out_n vg 0

* square-wave drive through kit buffers
vsq_p sq_p 0 pulse(0 {vdd} 100n 150p 150p {1u-150p} 2u)
vsq_n sq_n 0 pulse({vdd} 0 100n 150p 150p {1u-150p} 2u)
xbuf_p sq_p 0 0 vdrv vdrv bp sky130_fd_sc_hd__buf_2
xbuf_n sq_n 0 0 vdrv vdrv bn sky130_fd_sc_hd__buf_2
vmeas_p bp tr_drive_p 0
vmeas_n bn tr_drive_n 0
xtr tr_drive_p tr_drive_n tr_out_p tr_out_n vdd 0 wien
vvg_tr_p tr_out_p vg 0
vvg_tr_n tr_out_n vg 0

.options method=trap
.control
set wr_singlescale
set wr_vecnames

* f0 is where the output current is in phase with the drive
ac dec 400 100k 3Meg
let iout = i(vvg_ac_p) - i(vvg_ac_n)
let phase_deg = 180/pi*cph(iout)
meas ac f0 when phase_deg=0
let wien_f0_khz = f0/1e3
print wien_f0_khz
wrdata wien_ac.dat phase_deg mag(iout)

* slope at 500 kHz
ac lin 3 495k 505k
let iout = i(vvg_ac_p) - i(vvg_ac_n)
let phase_rad = cph(iout)
let wien_slope_rad = (phase_rad[2] - phase_rad[0])/ln(505/495)
let wien_phase_deg = 180/pi*phase_rad[1]
let wien_iout_ua = 1e6*mag(iout[1])/2
print wien_slope_rad
print wien_phase_deg
print wien_iout_ua

* square-wave drive, fundamental phase and power over ten settled periods
tran 2n 40u 20u
linearize
let w = 2*pi*500e3
let tt = time - 100n
let iw = i(vvg_tr_p) - i(vvg_tr_n)
let i_cos = mean(iw*cos(w*tt))
let i_sin = mean(iw*sin(w*tt))
let d_cos = mean((v(tr_drive_p) - v(tr_drive_n))*cos(w*tt))
let d_sin = mean((v(tr_drive_p) - v(tr_drive_n))*sin(w*tt))
let wien_tran_phase_deg = 180/pi*(atan(i_cos/i_sin) - atan(d_cos/d_sin))
let p_bridge = mean(v(tr_drive_p)*i(vmeas_p) + v(tr_drive_n)*i(vmeas_n))
let wien_drive_power_uw = 1e6*p_bridge
let wien_buffer_power_uw = -1e6*mean(v(vdrv)*i(vdrv))
print wien_tran_phase_deg
print wien_drive_power_uw
print wien_buffer_power_uw
wrdata wien_tran.dat v(tr_drive_p) iw
.endc
.end
