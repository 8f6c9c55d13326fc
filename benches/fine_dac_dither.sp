fine_dac dithered mean across segment boundaries

.param code=511

vdd vdd 0 {vdd}
ven en 0 {vdd}

* bias with its other outputs in diode loads
xbias en istarve idac ipdsm itsense vdd 0 bias
xipdsmload ipdsm ipdsm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xitsenseload itsense itsense 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* code bits through kit buffers
vf9 in9 0 {vdd*(floor(code/512)-2*floor(code/1024))}
vf8 in8 0 {vdd*(floor(code/256)-2*floor(code/512))}
vf7 in7 0 {vdd*(floor(code/128)-2*floor(code/256))}
vf6 in6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vf5 in5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vf4 in4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vf3 in3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vf2 in2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vf1 in1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vf0 in0 0 {vdd*(code-2*floor(code/2))}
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

* dither at 2 us a bit: low from 0, high from 4 us, then 1 in 4, 2 in 4 and 3 in 4 bits
* for 16 us each from 8, 24 and 40 us
vdin din 0 pwl(0u 0 4u 0 4.001u {vdd} 10u {vdd} 10.001u 0 16u 0 16.001u {vdd} 18u {vdd} 18.001u 0 24u 0 24.001u {vdd} 26u {vdd} 26.001u 0 28u 0 28.001u {vdd} 30u {vdd} 30.001u 0 32u 0 32.001u {vdd} 34u {vdd} 34.001u 0 36u 0 36.001u {vdd} 38u {vdd} 38.001u 0 40u 0 40.001u {vdd} 46u {vdd} 46.001u 0 48u 0 48.001u {vdd} 54u {vdd} 54.001u 0)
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

.options method=trap reltol=1e-5
.control
* lsb from the end codes
alterparam code = 0
reset
op
let izero = i(vsense)
set izero = $&izero
alterparam code = 1023
reset
op
let ifull = i(vsense)
set ifull = $&ifull
let dac_lsb_na = ($ifull - $izero) / 1023 * 1e9
print dac_lsb_na
set wr_vecnames
set wr_singlescale

* each boundary gets its own operating point: the unit gate line carries about 370 pF
* and settles over about 10 us after a large code step
foreach c 511 63
  alterparam code = $c
  reset
  tran 20n 56u 0 20n
  let iout = i(vsense)
  let lsb = ($ifull - $izero) / 1023
  meas tran ilow avg iout from=2u to=4u
  meas tran ihigh avg iout from=6u to=8u
  meas tran iquarter avg iout from=8u to=24u
  meas tran ihalf avg iout from=24u to=40u
  meas tran ithree avg iout from=40u to=56u
  let equarter = (iquarter - ilow - 0.25 * (ihigh - ilow)) / lsb
  let ehalf = (ihalf - ilow - 0.5 * (ihigh - ilow)) / lsb
  let ethree = (ithree - ilow - 0.75 * (ihigh - ilow)) / lsb
  let worst = max(max(abs(equarter), abs(ehalf)), abs(ethree))
  let unit = (ihigh - ilow) / lsb
  echo dithermean $c $&unit $&equarter $&ehalf $&ethree
  if $c = 511
    set worst511 = $&worst
    wrdata fine_dac_dither_511.txt iout
  else
    set worst63 = $&worst
    wrdata fine_dac_dither_63.txt iout
  end
end
let dac_dither_error_511_lsb = $worst511
let dac_dither_error_63_lsb = $worst63
let dac_dither_error_lsb = max($worst511, $worst63)
print dac_dither_error_511_lsb dac_dither_error_63_lsb dac_dither_error_lsb
.endc

.end
