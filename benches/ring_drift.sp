ring frequency over temperature at a fixed band and code

* band and code of 16 MHz at tt
.param band=13 code=512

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
* 50 steps a cycle at 23 MHz, above the band at the fast corner, and crossings on the
* stage node n1 because ck16's edges are shorter than a step
set temps = ( -40 27 85 )
foreach t $temps
  reset
  option temp = $t
  tran 0.85n 0.6u 0 0.85n
  meas tran tfirst when v(xring.n1)=0.9 rise=2
  meas tran tsecond when v(xring.n1)=0.9 rise=3
  meas tran tlast when v(xring.n1)=0.9 rise=last
  let periods = floor((tlast - tfirst) / (tsecond - tfirst) + 0.5)
  let freq = periods / (tlast - tfirst)
  if $t = -40
    set fcold = $&freq
  end
  if $t = 27
    set froom = $&freq
  end
  if $t = 85
    set fhot = $&freq
  end
end
let ring_f_m40_mhz = $fcold / 1e6
let ring_f_27_mhz = $froom / 1e6
let ring_f_85_mhz = $fhot / 1e6
let cold = abs($fcold - $froom)
let hot = abs($fhot - $froom)
let ring_drift_pct = max(cold, hot) / $froom * 100
let ring_vdd = v(vdd)[0]
print ring_f_m40_mhz ring_f_27_mhz ring_f_85_mhz ring_drift_pct ring_vdd
.endc

.end
