.subckt ring istarve ifine band4 band3 band2 band1 band0 ck16 vdd vss

* starving current, istarve plus ifine, 4x into every stage
xjoin ifine istarve sky130_fd_pr__res_generic_po w=1 l=1 $ short poly link: two ports can't share a node
xdiode istarve istarve vss vss sky130_fd_pr__nfet_01v8 w=0.99 l=1 ad=0.287 as=0.287 pd=2.56 ps=2.56 $ long l: mirror match. 0.99 um: the filtered gates slow the ring by 1%
xcopy vbp istarve vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy for the pmos side
xpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x nmos width: hole mobility

* gate line filters
* the mirror's, bias's and dac's noise would reach all seven stages at once, so both
* starving gate lines are low-passed near 150 khz, far above the loop's 500 hz
xrgn istarve vgn vss sky130_fd_pr__res_high_po w=0.35 l=230 $ 230 kohm: pole 160 khz at tt, 127 khz at the slow corner
xcgn vgn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=5 $ 4 pf keeps the line's kt/c noise small
xrgp vbp vgp vss sky130_fd_pr__res_high_po w=0.35 l=230 $ as xrgn
xcgp vgp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=5 $ as xcgn, to vdd like the pmos gates
cw_vgn vgn vss 10f $ about 100 um of met1 past seven stages
cw_vgp vgp vss 10f $ about 100 um of met1 past seven stages

* stage 1
* band switches sit on the vss side of their capacitors, so an open group leaves its
* bottom plate and switch junction in series with the group
xps1 p1 vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x xpdiode: band 0 at code 1023 1.4% above 18.17 mhz at ss, 1.71 v, -40 c
xpi1 n1 n7 p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x min length: flicker
xni1 n1 n7 s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2x min length: flicker
xns1 s1 vgn vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x xdiode
xcb1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=14 $ base load for a 4.1% band-0 step at ss and cap high, same cell as the band units
xc10 n1 b10 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 $ min capm unit
xs10 b10 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min switch per unit cap
cw_b10 b10 vss 0.23f $ met3 bottom plate of the group to substrate, 12.4 af/um2 and 41 af/um
xc11 n1 b11 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xs11 b11 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b11 b11 vss 0.41f
xc12 n1 b12 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xs12 b12 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b12 b12 vss 0.63f
xc13 n1 b13 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xs13 b13 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b13 b13 vss 1.08f
xc14 n1 b14 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xs14 b14 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b14 b14 vss 1.69f
cw_n1 n1 vss 7.5f $ met4 straps over a 13.6 um array and met1 to two inverters

* stage 2, sized as stage 1
xps2 p2 vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpi2 n2 n1 p2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni2 n2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns2 s2 vgn vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=14
xc20 n2 b20 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xs20 b20 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b20 b20 vss 0.23f
xc21 n2 b21 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xs21 b21 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b21 b21 vss 0.41f
xc22 n2 b22 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xs22 b22 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b22 b22 vss 0.63f
xc23 n2 b23 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xs23 b23 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b23 b23 vss 1.08f
xc24 n2 b24 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xs24 b24 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b24 b24 vss 1.69f
cw_n2 n2 vss 7.5f

* stage 3, sized as stage 1
xps3 p3 vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpi3 n3 n2 p3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni3 n3 n2 s3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns3 s3 vgn vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=14
xc30 n3 b30 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xs30 b30 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b30 b30 vss 0.23f
xc31 n3 b31 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xs31 b31 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b31 b31 vss 0.41f
xc32 n3 b32 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xs32 b32 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b32 b32 vss 0.63f
xc33 n3 b33 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xs33 b33 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b33 b33 vss 1.08f
xc34 n3 b34 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xs34 b34 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b34 b34 vss 1.69f
cw_n3 n3 vss 7.5f

* stage 4, sized as stage 1
xps4 p4 vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpi4 n4 n3 p4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni4 n4 n3 s4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns4 s4 vgn vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb4 n4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=14
xc40 n4 b40 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xs40 b40 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b40 b40 vss 0.23f
xc41 n4 b41 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xs41 b41 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b41 b41 vss 0.41f
xc42 n4 b42 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xs42 b42 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b42 b42 vss 0.63f
xc43 n4 b43 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xs43 b43 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b43 b43 vss 1.08f
xc44 n4 b44 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xs44 b44 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b44 b44 vss 1.69f
cw_n4 n4 vss 7.5f

* stage 5, sized as stage 1
xps5 p5 vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpi5 n5 n4 p5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni5 n5 n4 s5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns5 s5 vgn vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb5 n5 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=14
xc50 n5 b50 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xs50 b50 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b50 b50 vss 0.23f
xc51 n5 b51 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xs51 b51 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b51 b51 vss 0.41f
xc52 n5 b52 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xs52 b52 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b52 b52 vss 0.63f
xc53 n5 b53 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xs53 b53 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b53 b53 vss 1.08f
xc54 n5 b54 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xs54 b54 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b54 b54 vss 1.69f
cw_n5 n5 vss 7.5f

* stage 6, sized as stage 1
xps6 p6 vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpi6 n6 n5 p6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni6 n6 n5 s6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns6 s6 vgn vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb6 n6 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=14
xc60 n6 b60 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xs60 b60 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b60 b60 vss 0.23f
xc61 n6 b61 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xs61 b61 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b61 b61 vss 0.41f
xc62 n6 b62 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xs62 b62 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b62 b62 vss 0.63f
xc63 n6 b63 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xs63 b63 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b63 b63 vss 1.08f
xc64 n6 b64 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xs64 b64 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b64 b64 vss 1.69f
cw_n6 n6 vss 7.5f

* stage 7, sized as stage 1
xps7 p7 vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpi7 n7 n6 p7 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni7 n7 n6 s7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xns7 s7 vgn vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb7 n7 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=14
xc70 n7 b70 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xs70 b70 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b70 b70 vss 0.23f
xc71 n7 b71 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xs71 b71 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b71 b71 vss 0.41f
xc72 n7 b72 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xs72 b72 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b72 b72 vss 0.63f
xc73 n7 b73 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xs73 b73 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b73 b73 vss 1.08f
xc74 n7 b74 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xs74 b74 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_b74 b74 vss 1.69f
cw_n7 n7 vss 7.5f

* level restore
xrp1 r1 n7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ min size: light load on n7
xrn1 r1 n7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size: light load on n7
xrp2 ck16 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 ns edges into 40 ff
xrn2 ck16 r1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.2 ns edges into 40 ff
cw_r1 r1 vss 1f
cw_ck16 ck16 vss 5f
.ends ring
