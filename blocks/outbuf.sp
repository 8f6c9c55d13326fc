.subckt outbuf in en clk_out vdd vss

* enable gate
xg_p1 g in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ck16 sees about 2 fF
xg_p2 g en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as g_p1
xg_n1 g in gs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min for the series pair
xg_n2 gs en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min for the series pair

* taper
xt1_p t1 g vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fanout about 3
xt1_n t1 g vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout about 3
xt2_p t2 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.0 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ fanout about 3.5
xt2_n t2 t1 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ fanout about 3.5
xt3_p clk_out t2 vdd vdd sky130_fd_pr__pfet_01v8 w=36.0 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ fanout about 20 into 2 pF, lean taper for power, pmos 3x for equal edges
xt3_n clk_out t2 vss vss sky130_fd_pr__nfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fanout about 20 into 2 pF, lean taper for power, pmos 3x for equal edges

* wire estimates
cw_in in vss 2f
cw_out clk_out vss 20f
.ends outbuf
