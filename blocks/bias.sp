.subckt bias en istarve idac ipdsm itsense vdd vss

* enable
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ min inverter
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min inverter
xoffg pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min switch, dc only
xoffc pc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min switch, dc only
xoffn nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min switch, dc only
xoffy y enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min switch, dc only

* beta multiplier, 2.2 uA a branch
xm1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ moderate inversion, long l for match
xm2 pg nb rs vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4:1 sets dvgs = n ut ln4
xr1 rs vss vss sky130_fd_pr__res_high_po w=0.35 l=30 $ 2.2 uA at 27 C
xm3 nb pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 output units
xm4 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 output units

* start-up
xsup st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long l: sub-ua pull-up
xsdn st nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns xsup once nb is up
xsoff st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min switch, dc only
xinj pg st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a few ua of kick
cw_st st vss 1f

* ctat current, vgs of xm5 over xr2
xmy y pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the xm4 current into xm5
xm5 y x vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ weak inversion: steep vgs tc, low x
xm6 pc y x vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower with headroom under xpc when cold
xr2 x vss vss sky130_fd_pr__res_high_po w=0.35 l=240 $ about 2.5 uA at 27 C
xpc pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 units: low vsg keeps xm6 saturated at -40 C, 1.71 V
xcy y vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ dominant pole of the vgs loop
cw_y y vss 1f

* outputs in units of one xm4 finger
xpdsm ipdsm pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
xtsense itsense pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
xstarvep istarve pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4:10 ptat to ctat units cancel the ring drift
xstarvec istarve pc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ctat share
xdacp idac pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mix, close to the istarve mix
xdacc idac pc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ctat share
.ends bias
