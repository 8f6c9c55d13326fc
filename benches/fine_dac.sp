fine_dac static transfer into the ring's input mirror

vdd vdd 0 {vdd}
ven en 0 {vdd}

* bias with its other outputs in diode loads
xbias en istarve idac ipdsm itsense vdd 0 bias
xipdsmload ipdsm ipdsm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xitsenseload itsense itsense 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* code bits from one swept source through kit buffers, dither held low
vcode code 0 0
bbit9 in9 0 v={vdd}*(floor((v(code)+0.5)/512)-2*floor((v(code)+0.5)/1024))
bbit8 in8 0 v={vdd}*(floor((v(code)+0.5)/256)-2*floor((v(code)+0.5)/512))
bbit7 in7 0 v={vdd}*(floor((v(code)+0.5)/128)-2*floor((v(code)+0.5)/256))
bbit6 in6 0 v={vdd}*(floor((v(code)+0.5)/64)-2*floor((v(code)+0.5)/128))
bbit5 in5 0 v={vdd}*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
bbit4 in4 0 v={vdd}*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
bbit3 in3 0 v={vdd}*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
bbit2 in2 0 v={vdd}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
bbit1 in1 0 v={vdd}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
bbit0 in0 0 v={vdd}*(floor(v(code)+0.5)-2*floor((v(code)+0.5)/2))
xbuf9 in9 0 0 vdd vdd fine9 sky130_fd_sc_hd__buf_2
xbuf8 in8 0 0 vdd vdd fine8 sky130_fd_sc_hd__buf_2
xbuf7 in7 0 0 vdd vdd fine7 sky130_fd_sc_hd__buf_2
xbuf6 in6 0 0 vdd vdd fine6 sky130_fd_sc_hd__buf_2
xbuf5 in5 0 0 vdd vdd fine5 sky130_fd_sc_hd__buf_2
xbuf4 in4 0 0 vdd vdd fine4 sky130_fd_sc_hd__buf_2
xbuf3 in3 0 0 vdd vdd fine3 sky130_fd_sc_hd__buf_2
xbuf2 in2 0 0 vdd vdd fine2 sky130_fd_sc_hd__buf_2
xbuf1 in1 0 0 vdd vdd fine1 sky130_fd_sc_hd__buf_2
xbuf0 in0 0 0 vdd vdd fine0 sky130_fd_sc_hd__buf_2
vdin din 0 0
xbd din 0 0 vdd vdd dither sky130_fd_sc_hd__buf_2

xdac idac fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dither ifine vdd 0 fine_dac

* ring input: istarve and ifine share its diode, which drives seven starving mirrors
vsense ifine ring 0
vstarve istarve ring 0
xdiode ring ring 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy vbp ring 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstarve tail ring 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
vtail tail 0 0.3

.control
dc vcode 0 1023 1
let iout = i(vsense)
let step = iout[1,1023] - iout[0,1022]
let lsb = (iout[1023] - iout[0]) / 1023
let dnl = step / lsb - 1
let dac_dnl_min_lsb = vecmin(dnl)
let dac_dnl_max_lsb = vecmax(dnl)
let dac_monotonic = vecmin(step) gt 0
let dac_ifine_fs_ua = iout[1023] * 1e6
let dac_istarve_ua = i(vstarve)[0] * 1e6
let dac_span_pct = dac_ifine_fs_ua / dac_istarve_ua * 100
print dac_dnl_min_lsb dac_dnl_max_lsb dac_monotonic dac_ifine_fs_ua dac_istarve_ua dac_span_pct
set wr_vecnames
set wr_singlescale
wrdata fine_dac_transfer.txt iout
.endc

.end
