temperature sensor converter density at the corner's temperature
.csparam bits=64
.csparam settle=16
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
let t_start = 1u + settle * 2u
let t_stop = t_start + bits * 2u
tran 10n $&t_stop 0 50n

* share of time that bit_t is high, over whole bit periods
let half = supply / 2
let inside = (time ge t_start) * (time le t_stop)
let high = integ(inside * (v(bit_t) gt half))
let last = length(time) - 1
let bit_mean = high[last] / (t_stop - t_start)
echo sensor $&bit_mean
.endc

.end
