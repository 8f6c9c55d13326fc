.subckt pdsm out_p out_n demod demod_n ck ipdsm bit_wb vdd vss

* bias
xmb ipdsm ipdsm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA diode, 0.13 V overdrive leaves the tails in saturation
xmt1 tail1 ipdsm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x unit, 20 uA covers the 8 uA peak bridge current per side
xmt2 tail2 ipdsm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1x unit, second integrator carries under 1 uA
xmtc1a tc1a ipdsm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit, 2.5 uA per cmfb pair
xmtc1b tc1b ipdsm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit, 2.5 uA per cmfb pair
xmtc2a tc2a ipdsm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter unit, 1.25 uA per cmfb pair
xmtc2b tc2b ipdsm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter unit, 1.25 uA per cmfb pair

* common-mode reference near vdd/2
xmr1 vcm vcm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long diode, well under 1 uA
xmr2 vss vss vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same device, own well, so vcm sits at vdd/2
xcr vcm vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.5 pF keeps chopper kicks off the reference

* input dc path
* The bridge is ac coupled, so these set the dc level of the virtual ground. Being at the virtual
* ground they carry almost no signal current.
xrcm_p out_p vcm vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 500k, leak under 1% of the 64k bridge current
xrcm_n out_n vcm vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 500k, matched to the p side

* demodulator
* demod high routes out_p to a
xsw_ap_n out_p demod a vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 400 ohm with the pmos, 0.6% of the 64k arm
xsw_ap_p out_p demod_n a vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 400 ohm with the nmos
xsw_bn_n out_n demod b vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to the a path
xsw_bn_p out_n demod_n b vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to the a path
xsw_bp_n out_p demod_n b vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to the a path
xsw_bp_p out_p demod b vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to the a path
xsw_an_n out_n demod_n a vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to the a path
xsw_an_p out_n demod a vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to the a path

* first integrator
xm1a int1n a tail1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/id near 20 at 10 uA, 1/gm adds to the bridge arm
xm1b int1p b tail1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched pair, large area for offset
xm1la int1n pc1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 m=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 10 uA, 4x the cmfb diode
xm1lb int1p pc1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 m=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 10 uA, 4x the cmfb diode
xci1a a int1n sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85 $ 20 pF, keeps the per-period swing near 0.1 V a side
xci1b b int1p sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85 $ 20 pF, matched

* first integrator common mode
xmc1a x1 int1n tc1a vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.1 V overdrive, linear over the 0.1 V swing a side
xmc1b pc1 vcm tc1a vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference side of the same pair
xmc1c x1 int1p tc1b vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.1 V overdrive, linear over the 0.1 V swing a side
xmc1d pc1 vcm tc1b vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference side of the same pair
xmc1x x1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ dummy diode, balances the pairs
xmc1y pc1 pc1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drive for the loads, 2.5 uA

* second integrator, active rc
xr2a int1p c vss sky130_fd_pr__res_high_po w=0.35 l=960 $ 1M, r2 c2 = 4 us for a second-stage gain near 0.5 a period
xr2b int1n d vss sky130_fd_pr__res_high_po w=0.35 l=960 $ 1M, matched
xm2a int2n c tail2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/id near 20 at 2.5 uA
xm2b int2p d tail2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched pair
xm2la int2n pc2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=1 m=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 2.5 uA, 2x the cmfb diode
xm2lb int2p pc2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=1 m=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 2.5 uA, 2x the cmfb diode
xci2a c int2n sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ 4 pF
xci2b d int2p sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ 4 pF, matched

* second integrator common mode
xmc2a x2 int2n tc2a vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.1 V overdrive, linear over the 0.1 V swing a side
xmc2b pc2 vcm tc2a vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference side of the same pair
xmc2c x2 int2p tc2b vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.1 V overdrive, linear over the 0.1 V swing a side
xmc2d pc2 vcm tc2b vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference side of the same pair
xmc2x x2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ dummy diode, balances the pairs
xmc2y pc2 pc2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ drive for the loads, 1.25 uA

* comparator, strongarm with two input pairs
* latch input int1 + 0.5 int2
xmct tl ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ evaluate switch, settles in a few ns
xmi1a dn int1p tl vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weight 1, 2x min length for offset
xmi1b dp int1n tl vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weight 1
xmi2a dn int2p tl vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weight 0.5, feed-forward stability
xmi2b dp int2n tl vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weight 0.5
xmla qn qp dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled, regeneration well under 1 ns
xmlb qp qn dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled
xmlc qn qp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled
xmld qp qn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled
xmpa qn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge, 125 ns available
xmpb qp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge
xmpc dn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge
xmpd dp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge

* set-reset latch holds the decision through precharge
xsa1 sq qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min nand2
xsa2 sq sqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min nand2
xsa3 sq qn sa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the stack
xsa4 sa sqb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the stack
xsb1 sqb qp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min nand2
xsb2 sqb sq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min nand2
xsb3 sqb qp sb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the stack
xsb4 sb sq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the stack

* output buffer
xob1 bit_wb sqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives wire and one logic input in 1 ns
xob2 bit_wb sqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives wire and one logic input in 1 ns

* wire estimates
cw_a a vss 20f
cw_b b vss 20f
cw_int1p int1p vss 10f
cw_int1n int1n vss 10f
cw_int2p int2p vss 5f
cw_int2n int2n vss 5f
cw_ck ck vss 5f
cw_demod demod vss 10f
cw_demod_n demod_n vss 10f
cw_bit_wb bit_wb vss 5f
.ends pdsm
