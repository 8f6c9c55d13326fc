* behavioural fine dac: 1.24 times the reference at full scale, as the transistor dac
.subckt fine_dac idac fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dither ifine vdd vss
vref idac vss 0.6
bout vdd ifine i=1.24*i(vref)*(
+ 512*(v(fine9,vss) > 0.9) + 256*(v(fine8,vss) > 0.9) + 128*(v(fine7,vss) > 0.9)
+ + 64*(v(fine6,vss) > 0.9) + 32*(v(fine5,vss) > 0.9) + 16*(v(fine4,vss) > 0.9)
+ + 8*(v(fine3,vss) > 0.9) + 4*(v(fine2,vss) > 0.9) + 2*(v(fine1,vss) > 0.9)
+ + (v(fine0,vss) > 0.9) + (v(dither,vss) > 0.9))/1023
.ends fine_dac
