temperature sensor converter: integrator and bit at each ck edge, at several temperatures
.csparam bits=192
.csparam settle=48
.csparam supply={vdd}

vdd vdd 0 {vdd}
vkit vdd_kit 0 {vdd}
ven en 0 {vdd}

* bias block, other outputs in diode loads
xbias en istarve idac ipdsm itsense vdd 0 bias
xstarveload istarve istarve 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdacload idac idac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdsmload ipdsm ipdsm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 500 kHz clock (d32) through a kit buffer
vck ck_src 0 pulse(0 {vdd} 1u 150p 150p 999.85n 2u)
xck ck_src 0 0 vdd_kit vdd_kit ck sky130_fd_sc_hd__buf_2

xdut ck itsense bit_t vdd 0 tsense
xload bit_t 0 0 vdd_kit vdd_kit bit_load sky130_fd_sc_hd__inv_1

.options method=trap
.control
* the loop variable must not be called temp, or option temp fails with a type error
* point list
foreach celsius -40 27 85

  option temp=$celsius
  let t_stop = 1u + (settle + bits + 1) * 2u
  tran 10n $&t_stop 0 50n

  * integrator 20 ns before each ck rise, and the bit fed back in the period that follows
  let k = settle
  while k le settle + bits
    let t_edge = 1u + k * 2u - 20n
    let t_mid = t_edge + 1u
    meas tran v_k find v(xdut.integrator) at=$&t_edge
    meas tran b_k find v(bit_t) at=$&t_mid
    let level = b_k / supply
    echo sample $celsius $&k $&v_k $&level
    let k = k + 1
  end
  destroy all
end
.endc

.end
