.subckt pdsm vg_p vg_n ota_p ota_n int1p int1n demod demod_n ck int_rst ipdsm bit_wb vdd vss

* bias
xmb ipdsm ipdsm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA diode, two 2.5 uA units
xmt1 tail1 ipdsm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 uA, the first pair's gm over Cc sets the leak at each chopper flip
xmtf tailf ipdsm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, +-9% authority over the output stage against 13.75 uA loads
xmt2 tail2 ipdsm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA, second integrator settles in a half period
xmsa ota_p ipdsm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA sink, above the 8 uA peak bridge current
xmsb ota_n ipdsm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmsa

* vdd/2 reference
* A divider rather than a diode stack, because the vg and x2 nodes feed it nA of chopper
* charge and a subthreshold stack moved it by 0.1 V.
xrr1 vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=490 $ 450k, 2 uA through the pair
xrr2 vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=490 $ 450k, matched
xcr vcm vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.5 pF holds vcm against chopper kicks

* virtual-ground dc level
* The bridge is ac coupled, so these set the dc level of vg_p and vg_n. They sit on the virtual
* ground and carry only the chopped offset.
xrvg_p vg_p vcm vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 500k, leaks under 1% of the 64k bridge current
xrvg_n vg_n vcm vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 500k, matched

* first integrator amplifier, input stage
* ota_p is the inverting output for vg_p.
xm1a o1a vg_p tail1 vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ widened with the current to stay near weak inversion, gm/ID 22, about 260 uS at 12.5 uA
xm1b o1b vg_n tail1 vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched pair
xml1a o1a pg1 vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 13.75 uA load, scaled with the current so that o1 and the output current stay where they were
xml1b o1b pg1 vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ matched to xml1a
xrl1a o1a pg1 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200k, sets the first stage's gain below the Miller pole
xrl1b o1b pg1 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ matched

* first integrator amplifier, output stage
xm2a ota_n o1a vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 0.72x the load, 10 uA against the sink at mid authority
xm2b ota_p o1b vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ matched to xm2a
xcca o1a zca sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, gm1/Cc near 90 MHz, ringing at the flips damped about as before
xccb o1b zcb sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ matched
xrza zca ota_n vss sky130_fd_pr__res_high_po w=0.35 l=14 $ about 14k, 1.8x 1/gm of the output stage, lhp zero near 55 MHz for phase margin
xrzb zcb ota_p vss sky130_fd_pr__res_high_po w=0.35 l=14 $ matched

* output common mode
* The sense acts on the first-stage loads, so it sees a single high-impedance node.
xrcm_p ota_p cms vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 500k, under 0.5 uA of the output current
xrcm_n ota_n cms vss sky130_fd_pr__res_high_po w=0.35 l=500 $ matched
xmfa o1a vcm tailf vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the reference side, one to each load
xmfb o1b vcm tailf vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xmfa
xmfc vdd cms tailf vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sense side, equal to xmfa and xmfb together

* first integrator reset
* Shorting both virtual grounds and both outputs leaves equal charge on the two integrating
* capacitors in either chopper state. A short from each vg to its own output would also
* admit a dc state with the input pair off and both outputs at vss.
xri_p int_rst_n int_rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverter for the pmos halves
xri_n int_rst_n int_rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local inverter
xrs1a_n vg_p int_rst vg_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes the bridge current while reset
xrs1a_p vg_p int_rst_n vg_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 3k with the nmos at the slow corner
xrs1b_n ota_p int_rst ota_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equalises the capacitors within 100 ns
xrs1b_p ota_p int_rst_n ota_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched

* int1 sampled at the rising demod edge
* The track gates open on the edge before the transfer switches close, because both sit near
* vdd/2 and the edges are complementary.
xtsa_n int1p demod_n sa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracks while demod is low
xtsa_p int1p demod sa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracks while demod is low
xtsb_n int1n demod_n sb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched
xtsb_p int1n demod sb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched
xcsa sa sb sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ 73 fF, with its twin a gain of 0.3 a period into 1 pF
xcsb sb sa sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ reversed twin, balances the bottom plates
xxsa sa demod x2p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transfer while demod is high
xxsb sb demod x2n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched

* second integrator
xm3a int2n x2p tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm near 40 uS at 1.25 uA
xm3b int2p x2n tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched pair
xml2a int2n pg2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.25 uA load, diode for common mode only
xml2b int2p pg2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched
xrl2a int2n pg2 vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 500k, gain near 20, so the integrator leaks about 6% a period
xrl2b int2p pg2 vss sky130_fd_pr__res_high_po w=0.35 l=500 $ matched
xc2a x2p int2n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
xc2b x2n int2p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, matched
xrx2p x2p vcm vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 500k, dc level of the floating input, no differential current
xrx2n x2n vcm vss sky130_fd_pr__res_high_po w=0.35 l=500 $ matched
xrs2a x2p int_rst x2n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ differential reset, so vcm never carries the output level
xrs2b int2p int_rst int2n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 pF in a few ns

* int1 held from the falling demod edge
xthp_n int1p demod hp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracks while demod is high
xthp_p int1p demod_n hp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracks while demod is high
xthn_n int1n demod hn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched
xthn_p int1n demod_n hn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched
xchp hp vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 0.15 pF, comparator kickback near 10 mV
xchn hn vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ matched

* comparator, strongarm with two input pairs
* bit_wb is high when (int1p - int1n) + (int2p - int2n) is negative, which selects the later
* window and pulls int1 up.
xmct tl ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ evaluate switch, settles in a few ns
xmi1a dn hn tl vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ held int1, weight 1, 2x min length for offset
xmi1b dp hp tl vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ held int1, weight 1
xmi2a dn int2n tl vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ int2, weight 1
xmi2b dp int2p tl vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ int2, weight 1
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
xsa3 sq qn sa3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the stack
xsa4 sa3 sqb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the stack
xsb1 sqb qp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min nand2
xsb2 sqb sq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min nand2
xsb3 sqb qp sb3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the stack
xsb4 sb3 sq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the stack

* output buffer
xob1 bit_wb sqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives wire and one logic input in 1 ns
xob2 bit_wb sqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives wire and one logic input in 1 ns

* wire estimates
cw_vg_p vg_p vss 10f $ run from the front end, two gates, two drains
cw_vg_n vg_n vss 10f $ matched
cw_o1a o1a vss 5f $ local
cw_o1b o1b vss 5f $ local
cw_ota_p ota_p vss 10f $ run to the front end
cw_ota_n ota_n vss 10f $ matched
cw_int1p int1p vss 10f $ four gates and the run from the front end
cw_int1n int1n vss 10f $ matched
cw_x2p x2p vss 5f $ local
cw_x2n x2n vss 5f $ local
cw_int2p int2p vss 5f $ local
cw_int2n int2n vss 5f $ local
cw_ck ck vss 5f $ five gates
cw_demod demod vss 10f $ eight gates
cw_demod_n demod_n vss 10f $ eight gates
cw_int_rst int_rst vss 5f $ seven gates
cw_bit_wb bit_wb vss 5f $ run to the logic
.ends pdsm
