.subckt fine_dac idac fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ifine vdd vss

* reference, 210 units
xref idac idac vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=210 mult=210 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 um2 unit, 4% sigma in weak inversion
cw_idac idac vss 5f

* binary units, with extra units on bits 6 to 9
* the extra units (1, 2, 5 and 11) make each upper bit exceed the sum of the bits below it
* by 1 to 3 lsb, so a 3-sigma unit mismatch cannot turn a major transition backwards.
* mult repeats m because the kit scales its mismatch by mult, not by m.
xu0 d0 idac vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit cell
xs0 sum fine0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min switch, under 6 ua
xu1 d1 idac vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1 sum fine1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu2 d2 idac vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 sum fine2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu3 d3 idac vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3 sum fine3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu4 d4 idac vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 sum fine4 d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu5 d5 idac vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5 sum fine5 d5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu6 d6 idac vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=65 mult=65 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 64 + 1 units
xs6 sum fine6 d6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu7 d7 idac vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=130 mult=130 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 128 + 2 units
xs7 sum fine7 d7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu8 d8 idac vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=261 mult=261 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 256 + 5 units
xs8 sum fine8 d8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu9 d9 idac vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=523 mult=523 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 512 + 11 units
xs9 sum fine9 d9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* 4:1 pmos mirror into the ring
xsum sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long l: gain match with xout
xout ifine sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/4 of xsum
cw_sum sum vss 10f
cw_ifine ifine vss 5f
.ends fine_dac
