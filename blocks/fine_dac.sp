.subckt fine_dac idac fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dither ifine vdd vss

* reference
xref idac idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 m=57 mult=57 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 20 na a unit from 1.14 ua of idac
cw_idac idac vss 20f $ gate line along 1,080 units

* binary cells
* every cell steers its current to sum or to the dummy, so an off unit's drain never
* collapses and shares charge with sum when it turns on
xu0 d0 idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ w 2, l 20: about 1.2% sigma a unit at 20 na, so 0.13 lsb at a segment edge
xi0p fine0_n fine0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ min inverter for the dummy side
xi0n fine0_n fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs0 sum fine0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min switch, in triode at 20 na
xt0 dum fine0_n d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xs0
xu1 d1 idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1p fine1_n fine1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi1n fine1_n fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1 sum fine1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt1 dum fine1_n d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu2 d2 idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2p fine2_n fine2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2n fine2_n fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2 sum fine2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt2 dum fine2_n d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu3 d3 idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3p fine3_n fine3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi3n fine3_n fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs3 sum fine3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt3 dum fine3_n d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu4 d4 idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi4p fine4_n fine4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi4n fine4_n fine4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs4 sum fine4 d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt4 dum fine4_n d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu5 d5 idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi5p fine5_n fine5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi5n fine5_n fine5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs5 sum fine5 d5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt5 dum fine5_n d5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* dither cell
xud dd idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, toggled by the loop at the bit rate
xidp dither_n dither vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xidn dither_n dither vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsd sum dither dd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtd dum dither_n dd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* 2-bit thermometer predecode, h from fine9 and fine8, l from fine7 and fine6
xh1p1 h1x fine9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ min size: static between code updates
xh1p2 h1_n fine8 h1x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xh1n1 h1_n fine9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh1n2 h1_n fine8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh1ip h1 h1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xh1in h1 h1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh2ip h2_n fine9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xh2in h2_n fine9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh3p1 h3_n fine9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xh3p2 h3_n fine8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xh3n1 h3_n fine9 h3x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh3n2 h3x fine8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh3ip h3 h3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xh3in h3 h3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xl1p1 l1x fine7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl1p2 l1_n fine6 l1x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl1n1 l1_n fine7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xl1n2 l1_n fine6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xl1ip l1 l1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl1in l1 l1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xl2ip l2_n fine7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl2in l2_n fine7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xl3p1 l3_n fine7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl3p2 l3_n fine6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl3n1 l3_n fine7 l3x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xl3n2 l3x fine6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xl3ip l3 l3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl3in l3 l3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* segments of 64 units, segment 4q + r on when fine[9:6] >= 4q + r
* each steering network is the segment's decode, so the segments need no gates of their own
xg1 g1 idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 64 units in one device, mismatch scaled by mult
xg1s1 sum h1 g1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min switch, 1.3 ua at most
xg1s2 sum l1 g1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg1t1 g1x h1_n g1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg1t2 dum l1_n g1x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg2 g2 idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg2s1 sum h1 g2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg2s2 sum fine7 g2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg2t1 g2x h1_n g2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg2t2 dum l2_n g2x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg3 g3 idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg3s1 sum h1 g3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg3s2 sum l3 g3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg3t1 g3x h1_n g3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg3t2 dum l3_n g3x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg4 g4 idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg4s sum h1 g4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg4t dum h1_n g4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg5 g5 idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg5s1 sum fine9 g5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg5s2 g5y l1 g5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg5s3 sum h1 g5y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg5t1 g5x h1_n g5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg5t2 g5x l1_n g5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg5t3 dum h2_n g5x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg6 g6 idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg6s1 sum fine9 g6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg6s2 g6y fine7 g6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg6s3 sum h1 g6y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg6t1 g6x h1_n g6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg6t2 g6x l2_n g6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg6t3 dum h2_n g6x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg7 g7 idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg7s1 sum fine9 g7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg7s2 g7y l3 g7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg7s3 sum h1 g7y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg7t1 g7x h1_n g7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg7t2 g7x l3_n g7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg7t3 dum h2_n g7x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg8 g8 idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg8s sum fine9 g8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg8t dum h2_n g8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg9 g9 idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg9s1 sum h3 g9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg9s2 g9y l1 g9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg9s3 sum fine9 g9y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg9t1 g9x h2_n g9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg9t2 g9x l1_n g9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg9t3 dum h3_n g9x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg10 g10 idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg10s1 sum h3 g10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg10s2 g10y fine7 g10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg10s3 sum fine9 g10y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg10t1 g10x h2_n g10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg10t2 g10x l2_n g10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg10t3 dum h3_n g10x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg11 g11 idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg11s1 sum h3 g11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg11s2 g11y l3 g11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg11s3 sum fine9 g11y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg11t1 g11x h2_n g11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg11t2 g11x l3_n g11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg11t3 dum h3_n g11x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg12 g12 idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg12s sum h3 g12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg12t dum h3_n g12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg13 g13 idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg13s1 g13y l1 g13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg13s2 sum h3 g13y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg13t1 dum h3_n g13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg13t2 dum l1_n g13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg14 g14 idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg14s1 g14y fine7 g14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg14s2 sum h3 g14y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg14t1 dum h3_n g14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg14t2 dum l2_n g14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg15 g15 idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg15s1 g15y l3 g15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg15s2 sum h3 g15y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg15t1 dum h3_n g15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg15t2 dum l3_n g15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sum mirror and dummy load
xsum sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=13 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 13:1 into the ring, 1.57 ua full scale at tt
xdum dum dum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=13 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xsum, so the dummy sits at the sum voltage near mid code
xout ifine sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of xsum
cw_sum sum vss 20f $ drain line along 22 cells
cw_dum dum vss 20f $ as cw_sum
cw_ifine ifine vss 5f $ route to the ring
.ends fine_dac
