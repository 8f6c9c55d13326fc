ring tuning curves with bias and fine_dac

.param band=0 code=512

vdd vdd 0 {vdd}
ven en 0 {vdd}

* bias on its own supply source, other outputs in diode loads
vbias vddbias 0 {vdd}
xbias en istarve idac ipdsm itsense vddbias 0 bias
xpdsmload ipdsm ipdsm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsenseload itsense itsense 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* band and code bits through kit buffers
vb4 bin4 0 {vdd*(floor(band/16)-2*floor(band/32))}
vb3 bin3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb2 bin2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb1 bin1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 bin0 0 {vdd*(band-2*floor(band/2))}
xbb4 bin4 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_2
xbb3 bin3 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
xbb2 bin2 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
xbb1 bin1 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbb0 bin0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
vf9 fin9 0 {vdd*(floor(code/512)-2*floor(code/1024))}
vf8 fin8 0 {vdd*(floor(code/256)-2*floor(code/512))}
vf7 fin7 0 {vdd*(floor(code/128)-2*floor(code/256))}
vf6 fin6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vf5 fin5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vf4 fin4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vf3 fin3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vf2 fin2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vf1 fin1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vf0 fin0 0 {vdd*(code-2*floor(code/2))}
xbf9 fin9 0 0 vdd vdd fine9 sky130_fd_sc_hd__buf_2
xbf8 fin8 0 0 vdd vdd fine8 sky130_fd_sc_hd__buf_2
xbf7 fin7 0 0 vdd vdd fine7 sky130_fd_sc_hd__buf_2
xbf6 fin6 0 0 vdd vdd fine6 sky130_fd_sc_hd__buf_2
xbf5 fin5 0 0 vdd vdd fine5 sky130_fd_sc_hd__buf_2
xbf4 fin4 0 0 vdd vdd fine4 sky130_fd_sc_hd__buf_2
xbf3 fin3 0 0 vdd vdd fine3 sky130_fd_sc_hd__buf_2
xbf2 fin2 0 0 vdd vdd fine2 sky130_fd_sc_hd__buf_2
xbf1 fin1 0 0 vdd vdd fine1 sky130_fd_sc_hd__buf_2
xbf0 fin0 0 0 vdd vdd fine0 sky130_fd_sc_hd__buf_2

* oscillator on its own supply source
vring vddring 0 {vdd}
xdac idac fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ifine vddring 0 fine_dac
xring istarve ifine band4 band3 band2 band1 band0 ck16 vddring 0 ring

* ck16 load: div32, phasegen, outbuf and wire, then one kit inverter
cload ck16 0 30f
xckinv ck16 0 0 vdd vdd cknot sky130_fd_sc_hd__inv_1

* the dc operating point is the ring's metastable point, so two stages are preset
.ic v(xring.n1)=0 v(xring.n2)=1.8

.control
let f0 = unitvec(32)
let f512 = unitvec(32)
let f1023 = unitvec(32)

* band list
set bands = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
* code list
set codes = ( 0 512 1023 )

* each run lasts 10 periods of the previous point, or of the previous band's first
* point plus one band step, and is repeated 1.5 times longer if it gave fewer than 8.
let tper = 0
let tband = 0
foreach b $bands
  let first = 1
  foreach c $codes
    alterparam band = $b
    alterparam code = $c
    let tstop = 10 * tper
    if first = 1
      let tstop = 10 * tband * 1.06
    end
    if tstop = 0
      let tstop = 0.6e-6 * (1 + 0.045 * $b)
    end
    let periods = 0
    let tries = 0
    while periods < 8
      reset
      tran 1n $&tstop
      meas tran tfirst when v(ck16)=0.9 rise=2
      meas tran tsecond when v(ck16)=0.9 rise=3
      meas tran tlast when v(ck16)=0.9 rise=last
      let periods = floor((tlast - tfirst) / (tsecond - tfirst) + 0.5)
      let tstop = 1.5 * tstop
      let tries = tries + 1
      if tries > 3
        break
      end
    end
    let freq = periods / (tlast - tfirst)
    echo tune $b $c $&freq
    let tper = 1 / freq
    if first = 1
      let tband = tper
      let first = 0
    end
    if $c = 0
      let f0[$b] = freq
    end
    if $c = 512
      let f512[$b] = freq
    end
    if $c = 1023
      let f1023[$b] = freq
    end
  end
end

* range over the full lists
let dco_fmin_mhz = f0[31] / 1e6
let dco_fmax_mhz = f1023[0] / 1e6
let overlap = (f1023[1,31] - f0[0,30]) / f0[0,30] * 100
let dco_overlap_pct = vecmin(overlap)
let bandstep = (f512[0,30] / f512[1,31] - 1) * 100
let dco_step_max_pct = vecmax(bandstep)
let span = (f1023 - f0) / f512 * 100
let dco_span_min_pct = vecmin(span)
print dco_fmin_mhz dco_fmax_mhz dco_overlap_pct dco_step_max_pct dco_span_min_pct

* fine lsb and supply currents at mid code in the band nearest 16 MHz
let distance = abs(f512 - 16e6)
let best = vecmin(distance)
let b16 = 0
let k = 0
while k < 32
  if distance[k] = best
    let b16 = k
  end
  let k = k + 1
end
set bandmid = $&b16
alterparam band = $bandmid
set flsb = ( 448 576 )
foreach c $flsb
  alterparam code = $c
  reset
  tran 1n 0.8u
  meas tran tfirst when v(ck16)=0.9 rise=2
  meas tran tsecond when v(ck16)=0.9 rise=3
  meas tran tlast when v(ck16)=0.9 rise=last
  let periods = floor((tlast - tfirst) / (tsecond - tfirst) + 0.5)
  let freq = periods / (tlast - tfirst)
  if $c = 448
    set flow = $&freq
  else
    set fhigh = $&freq
  end
end
let dco_band16 = $bandmid
let dco_f16_mhz = f512[$bandmid] / 1e6
let dco_kdco_ppm = ($fhigh - $flow) / 128 / f512[$bandmid] * 1e6
let iring = -i(vring)
let ibias = -i(vbias)
meas tran dco_ring_ua avg iring from=$&tfirst to=$&tlast
meas tran dco_bias_ua avg ibias from=$&tfirst to=$&tlast
let dco_ring_ua = dco_ring_ua * 1e6
let dco_bias_ua = dco_bias_ua * 1e6
print dco_band16 dco_f16_mhz dco_kdco_ppm dco_ring_ua dco_bias_ua
.endc

.end
