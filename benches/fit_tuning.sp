ring and fine dac tuning points over band, code, temperature and supply

vdd vdd 0 {vdd}
ven en 0 {vdd}

* bias on its own supply source, other outputs in diode loads
vbias vddbias 0 {vdd}
xbias en istarve idac ipdsm itsense vddbias 0 bias
xpdsmload ipdsm ipdsm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsenseload itsense itsense 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* band and code bits through kit inverters, set by alter at each point
* inverters rather than buffers: 30 devices fewer on static bits
vb4 bin4 0 0
vb3 bin3 0 0
vb2 bin2 0 0
vb1 bin1 0 0
vb0 bin0 0 0
xbb4 bin4 0 0 vdd vdd band4 sky130_fd_sc_hd__inv_1
xbb3 bin3 0 0 vdd vdd band3 sky130_fd_sc_hd__inv_1
xbb2 bin2 0 0 vdd vdd band2 sky130_fd_sc_hd__inv_1
xbb1 bin1 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_1
xbb0 bin0 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_1
vf9 fin9 0 0
vf8 fin8 0 0
vf7 fin7 0 0
vf6 fin6 0 0
vf5 fin5 0 0
vf4 fin4 0 0
vf3 fin3 0 0
vf2 fin2 0 0
vf1 fin1 0 0
vf0 fin0 0 0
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

* the dc operating point is the ring's metastable point, so two stages are preset
.ic v(xring.n1)=0 v(xring.n2)=1.8

.options method=trap trtol=1 bypass=1

* only ck16 is saved, because every point's transient stays in memory as its own plot
* and keeping every node cost about a tenth of the run's cpu
.save v(ck16)
.control
* point list
let tguess = 40n
let count = 3
compose temps values 27 27 27
compose vdds values 1.8 1.8 1.8
compose bands values 0 31 16
compose codes values 1023 0 512

* Sources are altered rather than the circuit reset, because a reset costs as much as a
* short point. A point runs for 3 periods of its guess at 40 steps a period and is
* measured over its last two whole periods, which start-up leaves within 0.1%. It is
* repeated when the guess was more than 8% off, because the step and the period count
* then no longer hold, and run longer when its last period differs from the one before by
* more than 0.3%.
let k = 0
while k < count
  let celsius = temps[k]
  let supply = vdds[k]
  let b = bands[k]
  let c = codes[k]
  option temp = $&celsius
  alter vdd dc = $&supply
  alter ven dc = $&supply
  alter vbias dc = $&supply
  alter vring dc = $&supply
  alter vdin dc = $&supply
  let level = supply * (1 - floor(b / 16) + 2 * floor(b / 32))
  alter vb4 dc = $&level
  let level = supply * (1 - floor(b / 8) + 2 * floor(b / 16))
  alter vb3 dc = $&level
  let level = supply * (1 - floor(b / 4) + 2 * floor(b / 8))
  alter vb2 dc = $&level
  let level = supply * (1 - floor(b / 2) + 2 * floor(b / 4))
  alter vb1 dc = $&level
  let level = supply * (1 - b + 2 * floor(b / 2))
  alter vb0 dc = $&level
  let level = supply * (1 - floor(c / 512) + 2 * floor(c / 1024))
  alter vf9 dc = $&level
  let level = supply * (1 - floor(c / 256) + 2 * floor(c / 512))
  alter vf8 dc = $&level
  let level = supply * (1 - floor(c / 128) + 2 * floor(c / 256))
  alter vf7 dc = $&level
  let level = supply * (1 - floor(c / 64) + 2 * floor(c / 128))
  alter vf6 dc = $&level
  let level = supply * (1 - floor(c / 32) + 2 * floor(c / 64))
  alter vf5 dc = $&level
  let level = supply * (1 - floor(c / 16) + 2 * floor(c / 32))
  alter vf4 dc = $&level
  let level = supply * (1 - floor(c / 8) + 2 * floor(c / 16))
  alter vf3 dc = $&level
  let level = supply * (1 - floor(c / 4) + 2 * floor(c / 8))
  alter vf2 dc = $&level
  let level = supply * (1 - floor(c / 2) + 2 * floor(c / 4))
  alter vf1 dc = $&level
  let level = supply * (1 - c + 2 * floor(c / 2))
  alter vf0 dc = $&level
  let length_factor = 3
  let tries = 0
  let done = 0
  while done = 0
    let tstop = length_factor * tguess
    let tmax = tguess / 40
    tran $&tmax $&tstop 0 $&tmax

    * count the edges first, because a failed meas would keep a stale value
    let half = supply / 2
    let above = v(ck16) gt half
    let n = length(time)
    let rises = above[1,n-1] * (1 - above[0,n-2])
    let edges = floor(mean(rises) * (n - 1) + 0.5)
    let miss = 1
    let drift = 1
    if edges < 3
      let tguess = 2 * tguess
    else
      let first = edges - 2
      let second = edges - 1
      meas tran ta when v(ck16)=$&half rise=$&first
      meas tran tb when v(ck16)=$&half rise=$&second
      meas tran tc when v(ck16)=$&half rise=$&edges
      let tper = (tc - ta) / 2
      let drift = abs((tc - tb) - (tb - ta)) / tper
      let miss = abs(tper / tguess - 1)
      let tguess = tper
      if drift > 0.003
        let length_factor = length_factor * 1.5
      end
    end
    let tries = tries + 1
    if miss < 0.08
      if drift < 0.003
        let done = 1
      end
    end
    if tries > 5
      echo point unsettled $&celsius $&supply $&b $&c
      let done = 1
    end
  end
  let freq = 1 / tper
  echo point $&celsius $&supply $&b $&c $&freq $&tries
  let k = k + 1
end
.endc

.end
