.subckt ring istarve ifine band4 band3 band2 band1 band0 ck16 vdd vss

* starving current, 4x into every stage
xdiode istarve istarve vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long l: mirror match
xdfine ifine ifine vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same cell as xdiode
xcopy vbp istarve vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy for the pmos side
xcopyf vbp ifine vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy for the pmos side
xpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x nmos width: hole mobility

* stage 1
* band switches sit on the vss side of their capacitors, so an open unit adds only its switch junction
xps1 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 4x xpdiode
xpi1 n1 n7 p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x min length: flicker
xni1 n1 n7 s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2x min length: flicker
xns1 s1 istarve vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x xdiode
xnf1 s1 ifine vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x xdfine
xcb1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=18 $ base load for a 3.8% step at band 0, same cell as the band units
xc10 n1 b10 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 $ min capm unit
xs10 b10 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min switch per unit cap
xc11 n1 b11 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 $ min capm unit
xs11 b11 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min switch per unit cap
xc12 n1 b12 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 $ min capm unit
xs12 b12 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min switch per unit cap
xc13 n1 b13 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 $ min capm unit
xs13 b13 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min switch per unit cap
xc14 n1 b14 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 $ min capm unit
xs14 b14 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min switch per unit cap
cw_n1 n1 vss 1f

* stage 2, sized as stage 1
xps2 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpi2 n2 n1 p2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni2 n2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns2 s2 istarve vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf2 s2 ifine vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=18
xc20 n2 b20 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xs20 b20 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc21 n2 b21 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xs21 b21 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc22 n2 b22 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xs22 b22 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc23 n2 b23 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xs23 b23 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc24 n2 b24 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xs24 b24 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_n2 n2 vss 1f

* stage 3, sized as stage 1
xps3 p3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpi3 n3 n2 p3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni3 n3 n2 s3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns3 s3 istarve vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf3 s3 ifine vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=18
xc30 n3 b30 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xs30 b30 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc31 n3 b31 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xs31 b31 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc32 n3 b32 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xs32 b32 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc33 n3 b33 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xs33 b33 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc34 n3 b34 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xs34 b34 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_n3 n3 vss 1f

* stage 4, sized as stage 1
xps4 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpi4 n4 n3 p4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni4 n4 n3 s4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns4 s4 istarve vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf4 s4 ifine vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb4 n4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=18
xc40 n4 b40 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xs40 b40 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc41 n4 b41 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xs41 b41 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc42 n4 b42 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xs42 b42 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc43 n4 b43 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xs43 b43 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc44 n4 b44 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xs44 b44 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_n4 n4 vss 1f

* stage 5, sized as stage 1
xps5 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpi5 n5 n4 p5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni5 n5 n4 s5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns5 s5 istarve vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf5 s5 ifine vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb5 n5 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=18
xc50 n5 b50 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xs50 b50 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc51 n5 b51 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xs51 b51 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc52 n5 b52 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xs52 b52 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc53 n5 b53 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xs53 b53 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc54 n5 b54 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xs54 b54 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_n5 n5 vss 1f

* stage 6, sized as stage 1
xps6 p6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpi6 n6 n5 p6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni6 n6 n5 s6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns6 s6 istarve vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf6 s6 ifine vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb6 n6 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=18
xc60 n6 b60 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xs60 b60 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc61 n6 b61 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xs61 b61 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc62 n6 b62 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xs62 b62 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc63 n6 b63 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xs63 b63 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc64 n6 b64 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xs64 b64 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_n6 n6 vss 1f

* stage 7, sized as stage 1
xps7 p7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpi7 n7 n6 p7 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni7 n7 n6 s7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns7 s7 istarve vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf7 s7 ifine vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb7 n7 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=18
xc70 n7 b70 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xs70 b70 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc71 n7 b71 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xs71 b71 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc72 n7 b72 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xs72 b72 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc73 n7 b73 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xs73 b73 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc74 n7 b74 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xs74 b74 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_n7 n7 vss 1f

* level restore
xrp1 r1 n7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ min size: light load on n7
xrn1 r1 n7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size: light load on n7
xrp2 ck16 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 ns edges into 40 fF
xrn2 ck16 r1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.2 ns edges into 40 fF
cw_r1 r1 vss 1f
cw_ck16 ck16 vss 5f
.ends ring
