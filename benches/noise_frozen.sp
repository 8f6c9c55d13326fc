ring device noise with the stage nodes held at points of the cycle

.param band=12 code=512

* ac 1 only because .noise needs an input source
vdd vdd 0 dc {vdd} ac 1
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

* stage nodes held at the point's voltages
vh1 xring.n1 0 0
vh2 xring.n2 0 0
vh3 xring.n3 0 0
vh4 xring.n4 0 0
vh5 xring.n5 0 0
vh6 xring.n6 0 0
vh7 xring.n7 0 0

* output: the held currents weighted by their nodes' impulse sensitivity
h1 w1 0 vh1 1
h2 w2 w1 vh2 1
h3 w3 w2 vh3 1
h4 w4 w3 vh4 1
h5 w5 w4 vh5 1
h6 w6 w5 vh6 1
h7 w7 w6 vh7 1

.control
rusage all

* frozen points
compose hold1 values 0.9 0.9
compose hold2 values 0.9 0.9
compose hold3 values 0.9 0.9
compose hold4 values 0.9 0.9
compose hold5 values 0.9 0.9
compose hold6 values 0.9 0.9
compose hold7 values 0.9 0.9
compose weight1 values 1 1
compose weight2 values 1 1
compose weight3 values 1 1
compose weight4 values 1 1
compose weight5 values 1 1
compose weight6 values 1 1
compose weight7 values 1 1
* end of frozen points

set wr_vecnames
set wr_singlescale
set appendwrite
let points = length(hold1)
let m = 0
while m < points
  let value = hold1[m]
  alter vh1 dc = $&value
  let value = hold2[m]
  alter vh2 dc = $&value
  let value = hold3[m]
  alter vh3 dc = $&value
  let value = hold4[m]
  alter vh4 dc = $&value
  let value = hold5[m]
  alter vh5 dc = $&value
  let value = hold6[m]
  alter vh6 dc = $&value
  let value = hold7[m]
  alter vh7 dc = $&value
  let value = weight1[m]
  alter h1 gain = $&value
  let value = weight2[m]
  alter h2 gain = $&value
  let value = weight3[m]
  alter h3 gain = $&value
  let value = weight4[m]
  alter h4 gain = $&value
  let value = weight5[m]
  alter h5 gain = $&value
  let value = weight6[m]
  alter h6 gain = $&value
  let value = weight7[m]
  alter h7 gain = $&value
  noise v(w7) vdd dec 4 10 1g 1
  setplot noise1
  wrdata frozen_noise.txt all
  setplot const
  destroy all
  let m = m + 1
end
let frozen_points = points
print frozen_points
rusage all
.endc

.end
