ring tuning curves with bias and fine_dac

.param band=0 code=512

vdd vdd 0 {vdd}
ven en 0 {vdd}

* bias on its own supply source, other outputs in diode loads
vbias vddbias 0 {vdd}
xbias en istarve idac ipdsm itsense vddbias 0 bias
xpdsmload ipdsm ipdsm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsenseload itsense itsense 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* band and code bits through kit inverters, the sources carrying the complement
vb4 bin4 0 {vdd*(1-floor(band/16)+2*floor(band/32))}
vb3 bin3 0 {vdd*(1-floor(band/8)+2*floor(band/16))}
vb2 bin2 0 {vdd*(1-floor(band/4)+2*floor(band/8))}
vb1 bin1 0 {vdd*(1-floor(band/2)+2*floor(band/4))}
vb0 bin0 0 {vdd*(1-band+2*floor(band/2))}
xbb4 bin4 0 0 vdd vdd band4 sky130_fd_sc_hd__inv_1
xbb3 bin3 0 0 vdd vdd band3 sky130_fd_sc_hd__inv_1
xbb2 bin2 0 0 vdd vdd band2 sky130_fd_sc_hd__inv_1
xbb1 bin1 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_1
xbb0 bin0 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_1
vf9 fin9 0 {vdd*(1-floor(code/512)+2*floor(code/1024))}
vf8 fin8 0 {vdd*(1-floor(code/256)+2*floor(code/512))}
vf7 fin7 0 {vdd*(1-floor(code/128)+2*floor(code/256))}
vf6 fin6 0 {vdd*(1-floor(code/64)+2*floor(code/128))}
vf5 fin5 0 {vdd*(1-floor(code/32)+2*floor(code/64))}
vf4 fin4 0 {vdd*(1-floor(code/16)+2*floor(code/32))}
vf3 fin3 0 {vdd*(1-floor(code/8)+2*floor(code/16))}
vf2 fin2 0 {vdd*(1-floor(code/4)+2*floor(code/8))}
vf1 fin1 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
vf0 fin0 0 {vdd*(1-code+2*floor(code/2))}
xbf9 fin9 0 0 vdd vdd fine9 sky130_fd_sc_hd__inv_1
xbf8 fin8 0 0 vdd vdd fine8 sky130_fd_sc_hd__inv_1
xbf7 fin7 0 0 vdd vdd fine7 sky130_fd_sc_hd__inv_1
xbf6 fin6 0 0 vdd vdd fine6 sky130_fd_sc_hd__inv_1
xbf5 fin5 0 0 vdd vdd fine5 sky130_fd_sc_hd__inv_1
xbf4 fin4 0 0 vdd vdd fine4 sky130_fd_sc_hd__inv_1
xbf3 fin3 0 0 vdd vdd fine3 sky130_fd_sc_hd__inv_1
xbf2 fin2 0 0 vdd vdd fine2 sky130_fd_sc_hd__inv_1
xbf1 fin1 0 0 vdd vdd fine1 sky130_fd_sc_hd__inv_1
xbf0 fin0 0 0 vdd vdd fine0 sky130_fd_sc_hd__inv_1
vdin din 0 {vdd}
xbd din 0 0 vdd vdd dither sky130_fd_sc_hd__inv_1

* oscillator on its own supply source
vring vddring 0 {vdd}
xdac idac fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dither ifine vddring 0 fine_dac
xring istarve ifine band4 band3 band2 band1 band0 ck16 vddring 0 ring

* ck16 load: div32, phasegen, outbuf and wire, then one kit inverter
cload ck16 0 30f
xckinv ck16 0 0 vdd vdd cknot sky130_fd_sc_hd__inv_1

* the dc operating point is the ring's metastable point, so the ring starts running
* with its edge at stage 7
.ic v(xring.n1)=1.8 v(xring.n2)=0 v(xring.n3)=1.8 v(xring.n4)=0 v(xring.n5)=1.8 v(xring.n6)=0 v(xring.n7)=0
* an open band group's bottom plate swings 1.5 V with its stage node. Started at 0 V it
* is clamped by its switch junction and pumped up over microseconds, and the frequency
* creeps by up to 1.4% at band 0, so the plates start above the clamp where they settle.
.ic v(xring.b10)=1.65 v(xring.b11)=1.65 v(xring.b12)=1.65 v(xring.b13)=1.65 v(xring.b14)=1.65
.ic v(xring.b20)=0.15 v(xring.b21)=0.15 v(xring.b22)=0.15 v(xring.b23)=0.15 v(xring.b24)=0.15
.ic v(xring.b30)=1.65 v(xring.b31)=1.65 v(xring.b32)=1.65 v(xring.b33)=1.65 v(xring.b34)=1.65
.ic v(xring.b40)=0.15 v(xring.b41)=0.15 v(xring.b42)=0.15 v(xring.b43)=0.15 v(xring.b44)=0.15
.ic v(xring.b50)=1.65 v(xring.b51)=1.65 v(xring.b52)=1.65 v(xring.b53)=1.65 v(xring.b54)=1.65
.ic v(xring.b60)=0.15 v(xring.b61)=0.15 v(xring.b62)=0.15 v(xring.b63)=0.15 v(xring.b64)=0.15
.ic v(xring.b70)=0.15 v(xring.b71)=0.15 v(xring.b72)=0.15 v(xring.b73)=0.15 v(xring.b74)=0.15

.options method=trap klu
.control
let f0 = unitvec(32) * 0
let f512 = unitvec(32) * 0
let f1023 = unitvec(32) * 0
let tcode = unitvec(64) * 0
let tprev = 0
let fmin = 0
let fmax = 0

* band list
set bands = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
* code list
set codes = ( 0 512 1023 )

* A point runs 5 periods of its guess at 55 steps a guessed period and is measured on the
* stage node n1 from its second rise to the one before its last. ck16's 0.2 ns edges fall
* between time points, which scattered single periods there by up to 0.8%. The guess is
* the same code one band up, else the previous point. A point is rerun with its own period
* when it gave fewer than five rises or when the guess was over 10% long, which would leave
* fewer than 50 steps a cycle.
foreach b $bands
  let j = 0
  foreach c $codes
    alterparam band = $b
    alterparam code = $c
    let tguess = 35n
    if tprev > 0
      let tguess = 1.35 * tprev
    end
    if tcode[$&j] > 0
      let tguess = 1.06 * tcode[$&j]
    end
    let tries = 0
    let done = 0
    while done = 0
      let tstop = 5 * tguess
      let tmax = tguess / 55
      reset
      tran $&tmax $&tstop 0 $&tmax
      let high = v(xring.n1) gt 0.9
      let last = length(high) - 1
      let before = last - 1
      let rises = mean((high[1,$&last] - high[0,$&before]) gt 0) * last
      let tries = tries + 1
      if rises > 4.5
        let lastrise = rises - 1
        meas tran tfirst when v(xring.n1)=0.9 rise=2
        meas tran tlast when v(xring.n1)=0.9 rise=$&lastrise
        let tper = (tlast - tfirst) / (lastrise - 2)
        let done = 1
        if tguess > 1.1 * tper
          let done = 0
          let tguess = 1.02 * tper
        end
      else
        let tguess = tguess * 6 / (rises + 0.5)
      end
      if tries > 4 and done = 0
        echo error: no steady oscillation at band $b code $c
        quit 1
      end
    end
    let freq = 1 / tper
    echo tune $b $c $&freq
    if fmin = 0 or freq < fmin
      let fmin = freq
    end
    if freq > fmax
      let fmax = freq
    end
    let tprev = tper
    let tcode[$&j] = tper
    let j = j + 1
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

* range over the measured points, steps and overlaps where both ends were measured
let dco_fmin_mhz = fmin / 1e6
let dco_fmax_mhz = fmax / 1e6
print dco_fmin_mhz dco_fmax_mhz
let overlap = 1e9
let bandstep = 0
let span = 1e9
let k = 0
while k < 31
  let up = k + 1
  if f0[$&k] > 0 and f1023[$&up] > 0
    let overlap = min(overlap, (f1023[$&up] - f0[$&k]) / f0[$&k] * 100)
  end
  if f512[$&k] > 0 and f512[$&up] > 0
    let bandstep = max(bandstep, (f512[$&k] / f512[$&up] - 1) * 100)
  end
  let k = k + 1
end
let k = 0
while k < 32
  if f0[$&k] > 0 and f512[$&k] > 0 and f1023[$&k] > 0
    let span = min(span, (f1023[$&k] - f0[$&k]) / f512[$&k] * 100)
  end
  let k = k + 1
end
if overlap < 1e9
  let dco_overlap_pct = overlap
  print dco_overlap_pct
end
if bandstep > 0
  let dco_step_max_pct = bandstep
  print dco_step_max_pct
end
if span < 1e9
  let dco_span_min_pct = span
  print dco_span_min_pct
end

* fine lsb and supply currents at codes 448 and 576 in the band nearest 16 MHz, each over
* about 20 periods
if vecmax(f512) > 0
  let b16 = 0
  let best = 1e9
  let k = 0
  while k < 32
    if f512[$&k] > 0 and abs(f512[$&k] - 16e6) < best
      let best = abs(f512[$&k] - 16e6)
      let b16 = k
    end
    let k = k + 1
  end
  set bandmid = $&b16
  let fb16 = f512[$&b16]
  set fmid = $&fb16
  alterparam band = $bandmid
  let tguess = 1.03 / $fmid
  foreach c 448 576
    alterparam code = $c
    let tries = 0
    let done = 0
    while done = 0
      let tstop = 21.5 * tguess
      let tmax = tguess / 55
      reset
      tran $&tmax $&tstop 0 $&tmax
      let high = v(xring.n1) gt 0.9
      let last = length(high) - 1
      let before = last - 1
      let rises = mean((high[1,$&last] - high[0,$&before]) gt 0) * last
      let tries = tries + 1
      if rises > 20.5
        let lastrise = rises - 1
        meas tran tfirst when v(xring.n1)=0.9 rise=2
        meas tran tlast when v(xring.n1)=0.9 rise=$&lastrise
        let tper = (tlast - tfirst) / (lastrise - 2)
        let done = 1
        if tguess > 1.1 * tper
          let done = 0
          let tguess = 1.02 * tper
        end
      else
        let tguess = tguess * 22 / (rises + 0.5)
      end
      if tries > 4 and done = 0
        echo error: no steady oscillation at band $bandmid code $c
        quit 1
      end
    end
    if $c = 448
      set flow = $&tper
    else
      set fhigh = $&tper
    end
  end
  let dco_band16 = $bandmid
  let dco_f16_mhz = $fmid / 1e6
  let dco_kdco_ppm = (1 / $fhigh - 1 / $flow) / 128 / $fmid * 1e6
  let iring = -i(vring)
  let ibias = -i(vbias)
  meas tran dco_ring_ua avg iring from=$&tfirst to=$&tlast
  meas tran dco_bias_ua avg ibias from=$&tfirst to=$&tlast
  let dco_ring_ua = dco_ring_ua * 1e6
  let dco_bias_ua = dco_bias_ua * 1e6
  let dco_ring_uw = dco_ring_ua * v(vddring)[0]
  print dco_band16 dco_f16_mhz dco_kdco_ppm dco_ring_ua dco_bias_ua dco_ring_uw
end

.endc

.end
