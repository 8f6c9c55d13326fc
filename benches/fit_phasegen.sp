phasegen drive-to-demodulation skew and drive resistance over temperature and supply
.param tck=62.5n

* ck16, d32 and demod_pre through kit buffers. The data rises 1 ns after the rising ck16 edge
* at 1.5 periods and falls 1 ns after the one at 3.5, as the divider and the logic launch it.
vdd vdd 0 {vdd}
vdd_pg vdd_pg 0 {vdd}
vck ck_src 0 pulse(0 {vdd} {0.5*tck} 150p 150p {0.5*tck-150p} {tck})
xck ck_src 0 0 vdd vdd ck16 sky130_fd_sc_hd__buf_2
cw_ck16_other ck16 0 25f
vd32 d32_src 0 pwl(0 0 {1.5*tck+1n} 0 {1.5*tck+1n+150p} {vdd} {3.5*tck+1n} {vdd} {3.5*tck+1n+150p} 0)
xd32 d32_src 0 0 vdd vdd d32 sky130_fd_sc_hd__buf_2
c_d32_other d32 0 15f
vdm dm_src 0 pwl(0 0 {1.5*tck+1n} 0 {1.5*tck+1n+150p} {vdd} {3.5*tck+1n} {vdd} {3.5*tck+1n+150p} 0)
xdm dm_src 0 0 vdd vdd demod_pre sky130_fd_sc_hd__buf_2

xdut ck16 d32 demod_pre drive_p drive_n demod demod_n vdd_pg 0 phasegen

* front end as the load, its virtual grounds and ota outputs held at common mode
vcm cm 0 {0.5*vdd}
vsense_p drive_p bridge_p 0
vsense_n drive_n bridge_n 0
xfe bridge_p bridge_n demod demod_n vg_p vg_n ota_p ota_n int1p int1n vdd 0 frontend
vvg_p vg_p cm 0
vvg_n vg_n cm 0
vota_p ota_p cm 0
vota_n ota_n cm 0
rint_p int1p cm 1g
rint_n int1n cm 1g
* modulator's sampling switches on demod, estimated
cw_demod demod 0 20f
cw_demod_n demod_n 0 20f

* test currents for the drive resistance, zero in the transients
itest_p cm drive_p dc 0
itest_n cm drive_n dc 0

* At dc ck16 is low, so the master is the latch that holds the state. The nodeset puts it
* where d32 low leaves it, because at -40 C the dc solution went there against a nodeset for
* the other state. drive_n is then the high drive and drive_p the low one.
.nodeset v(xdut.m_dr)=0 v(xdut.s_dr)=1.8

.options method=trap
.control
* point list
compose temps values 27 27
compose vdds values 1.8 1.8
let count = 1

* The drive edge is the mean of drive_p and drive_n crossing half the supply, and the
* demodulation edge that of demod and demod_n, so both stand for their fundamentals.
let k = 0
while k < count
  let celsius = temps[k]
  let supply = vdds[k]
  set celsius = $&celsius
  option temp = $&celsius
  alter vdd dc = $&supply
  alter vdd_pg dc = $&supply
  let half = supply / 2
  alter vcm dc = $&half
  let tstop = 5 * 62.5n
  tran 50p $&tstop 0 200p
  let t_from = 1.5 * 62.5n
  meas tran dp_rise when v(drive_p)=$&half rise=1 td=$&t_from
  meas tran dn_fall when v(drive_n)=$&half fall=1 td=$&t_from
  meas tran dm_rise when v(demod)=$&half rise=1 td=$&t_from
  meas tran dmn_fall when v(demod_n)=$&half fall=1 td=$&t_from
  meas tran dp_fall when v(drive_p)=$&half fall=1 td=$&dp_rise
  meas tran dn_rise when v(drive_n)=$&half rise=1 td=$&dn_fall
  meas tran dm_fall when v(demod)=$&half fall=1 td=$&dm_rise
  meas tran dmn_rise when v(demod_n)=$&half rise=1 td=$&dmn_fall
  let skew_rise = (dm_rise + dmn_fall - dp_rise - dn_fall) / 2
  let skew_fall = (dm_fall + dmn_rise - dp_fall - dn_rise) / 2
  set skew_rise = $&skew_rise
  set skew_fall = $&skew_fall
  set supply = $&supply

  * output resistance from 10 uA pushed into the high drive and pulled from the low one
  * Values cross from one analysis to the next as variables, because each analysis
  * opens a plot of its own.
  op
  set v_high = $&v(drive_n)
  set v_low = $&v(drive_p)
  alter itest_n dc = 10u
  alter itest_p dc = -10u
  op
  let r_high = (v(drive_n) - $v_high) / 10u
  let r_low = ($v_low - v(drive_p)) / 10u
  alter itest_p dc = 0
  alter itest_n dc = 0
  if $v_high < 0.9 * $supply
    let r_high = -1
  end
  if $v_low > 0.1 * $supply
    let r_low = -1
  end
  echo skew $celsius $supply $skew_rise $skew_fall $&r_high $&r_low
  let k = k + 1
end
.endc

.end
