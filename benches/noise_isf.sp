ring impulse sensitivity from charge kicks into the stage nodes

.param band=0 code=512 tcycle=62.5n window={17/7} tstart=0.4u qkick=0 tedge=50p tflat=150p
.param ikick={qkick/(tflat+tedge)} tround={7*window*tcycle+tcycle/35}
.option method=trap

vdd vdd 0 {vdd}
ven en 0 {vdd}

* bias, other outputs in diode loads
xbias en istarve idac ipdsm itsense vdd 0 bias
xpdsmload ipdsm ipdsm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsenseload itsense itsense 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* static bits from one kit buffer a level
* each bit reaches its own level through 1 ohm and the other through 1 Tohm, so that band and
* code can change within one session without 17 buffers, which cost as much CPU as the ring
.param bitb4={floor(band/16)-2*floor(band/32)} bitb3={floor(band/8)-2*floor(band/16)}
.param bitb2={floor(band/4)-2*floor(band/8)} bitb1={floor(band/2)-2*floor(band/4)} bitb0={band-2*floor(band/2)}
.param bitf9={floor(code/512)-2*floor(code/1024)} bitf8={floor(code/256)-2*floor(code/512)}
.param bitf7={floor(code/128)-2*floor(code/256)} bitf6={floor(code/64)-2*floor(code/128)}
.param bitf5={floor(code/32)-2*floor(code/64)} bitf4={floor(code/16)-2*floor(code/32)}
.param bitf3={floor(code/8)-2*floor(code/16)} bitf2={floor(code/4)-2*floor(code/8)}
.param bitf1={floor(code/2)-2*floor(code/4)} bitf0={code-2*floor(code/2)}
xbhigh vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xblow 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
rband4h band4 high {1+1e12*(1-bitb4)}
rband4l band4 low {1+1e12*bitb4}
rband3h band3 high {1+1e12*(1-bitb3)}
rband3l band3 low {1+1e12*bitb3}
rband2h band2 high {1+1e12*(1-bitb2)}
rband2l band2 low {1+1e12*bitb2}
rband1h band1 high {1+1e12*(1-bitb1)}
rband1l band1 low {1+1e12*bitb1}
rband0h band0 high {1+1e12*(1-bitb0)}
rband0l band0 low {1+1e12*bitb0}
rfine9h fine9 high {1+1e12*(1-bitf9)}
rfine9l fine9 low {1+1e12*bitf9}
rfine8h fine8 high {1+1e12*(1-bitf8)}
rfine8l fine8 low {1+1e12*bitf8}
rfine7h fine7 high {1+1e12*(1-bitf7)}
rfine7l fine7 low {1+1e12*bitf7}
rfine6h fine6 high {1+1e12*(1-bitf6)}
rfine6l fine6 low {1+1e12*bitf6}
rfine5h fine5 high {1+1e12*(1-bitf5)}
rfine5l fine5 low {1+1e12*bitf5}
rfine4h fine4 high {1+1e12*(1-bitf4)}
rfine4l fine4 low {1+1e12*bitf4}
rfine3h fine3 high {1+1e12*(1-bitf3)}
rfine3l fine3 low {1+1e12*bitf3}
rfine2h fine2 high {1+1e12*(1-bitf2)}
rfine2l fine2 low {1+1e12*bitf2}
rfine1h fine1 high {1+1e12*(1-bitf1)}
rfine1l fine1 low {1+1e12*bitf1}
rfine0h fine0 high {1+1e12*(1-bitf0)}
rfine0l fine0 low {1+1e12*bitf0}
rditherl dither low 1

* oscillator
xdac idac fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dither ifine vdd 0 fine_dac
xring istarve ifine band4 band3 band2 band1 band0 ck16 vdd 0 ring

* ck16 load: div32, phasegen, outbuf and wire, then one kit inverter
cload ck16 0 30f
xckinv ck16 0 0 vdd vdd cknot sky130_fd_sc_hd__inv_1

* charge kicks, one every 17/7 cycles, five a node
* a node's own edges run 4/7 of a cycle behind the previous node's, so the kicks land at own
* phases 6/7 apart from node to node, and each round of seven adds 1/35 of a cycle
ik1 0 k1 pulse(0 {ikick} {tstart+0*window*tcycle} {tedge} {tedge} {tflat} {tround})
ik2 0 k2 pulse(0 {ikick} {tstart+1*window*tcycle} {tedge} {tedge} {tflat} {tround})
ik3 0 k3 pulse(0 {ikick} {tstart+2*window*tcycle} {tedge} {tedge} {tflat} {tround})
ik4 0 k4 pulse(0 {ikick} {tstart+3*window*tcycle} {tedge} {tedge} {tflat} {tround})
ik5 0 k5 pulse(0 {ikick} {tstart+4*window*tcycle} {tedge} {tedge} {tflat} {tround})
ik6 0 k6 pulse(0 {ikick} {tstart+5*window*tcycle} {tedge} {tedge} {tflat} {tround})
ik7 0 k7 pulse(0 {ikick} {tstart+6*window*tcycle} {tedge} {tedge} {tflat} {tround})
vk1 k1 xring.n1 0
vk2 k2 xring.n2 0
vk3 k3 xring.n3 0
vk4 k4 xring.n4 0
vk5 k5 xring.n5 0
vk6 k6 xring.n6 0
vk7 k7 xring.n7 0

* the dc operating point is the ring's metastable point, so two stages are preset
.ic v(xring.n1)=0 v(xring.n2)=1.8

.control
rusage all
let ftarget = 16e6

* operating point: band and code preset by the caller, or the band nearest 16 MHz at mid code
let preset = 0
let preset_band = 0
let preset_code = 512
let flow = 0
let fhigh = 0
let fguess = 0
let band = 0
let bsel = 0
let fsel = 0
let csel = 512
let cprobe = 768
let fprobe = 0
let tper = 0
let tstart = 0
let tstop = 0
let tmax = 0
let noise_band = 0
let noise_code = 0
let noise_f_mhz = 0

* band search: both ends, a guess linear in period, then its neighbour
* an end band that misses 16 MHz at mid code is kept, and the fine code reaches for it
let probe = 4
if preset = 0
  let probe = 0
end
while probe < 4
  if probe = 0
    let band = 0
  end
  if probe = 1
    let band = 31
  end
  if probe = 2
    let band = floor(31 * (1 / ftarget - 1 / flow) / (1 / fhigh - 1 / flow) + 0.5)
  end
  if probe = 3
    if fguess > ftarget
      let band = bsel + 1
    else
      let band = bsel - 1
    end
    if band < 0
      break
    end
    if band > 31
      break
    end
  end
  alterparam band = $&band
  alterparam code = 512
  reset
  tran 2n 0.8u
  let tlast = -1
  meas tran tfirst when v(xring.n1)=0.9 rise=2
  meas tran tsecond when v(xring.n1)=0.9 rise=3
  meas tran tlast when v(xring.n1)=0.9 rise=last
  let periods = floor((tlast - tfirst) / (tsecond - tfirst) + 0.5)
  if periods < 5
    echo error: fewer than 5 ring periods in the band search
    quit 1
  end
  let freq = periods / (tlast - tfirst)
  echo probe band $&band freq $&freq
  if probe = 0
    let flow = freq
    let bsel = 0
    let fsel = freq
    if flow < ftarget
      break
    end
  end
  if probe = 1
    let fhigh = freq
    let bsel = 31
    let fsel = freq
    if fhigh > ftarget
      break
    end
  end
  if probe = 2
    let bsel = band
    let fsel = freq
    let fguess = freq
  end
  if probe = 3
    if abs(ln(freq / ftarget)) < abs(ln(fsel / ftarget))
      let bsel = band
      let fsel = freq
    end
  end
  let probe = probe + 1
end

* fine code for 16 MHz from the slope to code 768 (or 256)
if preset = 0
  if fsel > ftarget
    let cprobe = 256
  end
  alterparam band = $&bsel
  alterparam code = $&cprobe
  reset
  tran 2n 0.8u
  let tlast = -1
  meas tran tfirst when v(xring.n1)=0.9 rise=2
  meas tran tsecond when v(xring.n1)=0.9 rise=3
  meas tran tlast when v(xring.n1)=0.9 rise=last
  let periods = floor((tlast - tfirst) / (tsecond - tfirst) + 0.5)
  if periods < 5
    echo error: fewer than 5 ring periods in the code probe
    quit 1
  end
  let fprobe = periods / (tlast - tfirst)
  let csel = floor(512 + (cprobe - 512) * ln(ftarget / fsel) / ln(fprobe / fsel) + 0.5)
  if csel < 0
    let csel = 0
  end
  if csel > 1023
    let csel = 1023
  end
end
if preset = 1
  let bsel = preset_band
  let csel = preset_code
end
let noise_band = bsel
let noise_code = csel

* period at the chosen code with the kicked run's steps, since the kick phases rest on it
let tmax = 1 / (200 * ftarget)
alterparam band = $&bsel
alterparam code = $&csel
reset
tran $&tmax 0.45u 0 $&tmax
let tlast = -1
meas tran tfirst when v(xring.n1)=0.9 rise=3
meas tran tlast when v(xring.n1)=0.9 rise=6
if tlast < 0
  echo error: fewer than 6 ring periods at the chosen code
  quit 1
end
let tper = (tlast - tfirst) / 3
let noise_f_mhz = 1e-6 / tper
if abs(ln(tper * ftarget)) > 0.03
  echo error: 16 MHz is out of the oscillator's reach at this corner
  quit 1
end
print noise_band noise_code noise_f_mhz

* kicked run, 200 steps a cycle
let tstart = 4 * tper
let tstop = tstart + 85 * tper
let tmax = tper / 200
alterparam tcycle = $&tper
alterparam tstart = $&tstart
alterparam qkick = 2f
reset
tran $&tmax $&tstop 0 $&tmax
set wr_vecnames
set wr_singlescale
wrdata isf_wave.txt v(xring.n1) v(xring.n2) v(xring.n3) v(xring.n4) v(xring.n5) v(xring.n6) v(xring.n7) i(vk1) i(vk2) i(vk3) i(vk4) i(vk5) i(vk6) i(vk7)
rusage all
.endc

.end
