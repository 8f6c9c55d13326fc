.subckt tsense ck itsense bit_t vdd vss

* bridge
* arm on the summing node: generic on top, so its current falls with temperature
xr_gp_top vdd sum sky130_fd_pr__res_generic_po w=2 l=3982 $ 1.3% under xr_hp_bot at 27 C: centers the corner spread
xr_hp_bot sum vss vss sky130_fd_pr__res_high_po w=2 l=614 $ 100 kOhm, 32 uW bridge, 2 um wide against poly cd
* reference arm, mirrored
xr_hp_top vdd reference vss sky130_fd_pr__res_high_po w=2 l=614 $ matches xr_hp_bot
xr_gp_bot reference vss sky130_fd_pr__res_generic_po w=2 l=3982 $ matches xr_gp_top
xc_reference reference vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF: absorbs comparator kickback

* feedback resistor
xr_dac dac sum vss sky130_fd_pr__res_high_po w=1 l=2766 $ 9x bridge arm: corners and -40..85 C stay inside density 0.1..0.85

* bias
xm_bias itsense itsense vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/id 17 at 5 uA: tail headroom at ss -40 C
xm_tail tail itsense vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:1 mirror, 5 uA tail

* chopped ota
xm_in1 drain_1 gate_1 tail vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/id 20 for tail headroom, l=4 halves gds
xm_in2 drain_2 gate_2 tail vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xm_in1
xm_load1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide: vsg 1.2 V at 2.5 uA, ss -40 C
xm_load2 integrator mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xm_load1

* input chopper, gates only
xs_in1n reference chop gate_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small: charge injection
xs_in1p reference chop_b gate_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x n for mid-rail conductance
xs_in2n sum chop gate_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small: charge injection
xs_in2p sum chop_b gate_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x n for mid-rail conductance
xs_in3n sum chop_b gate_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small: charge injection
xs_in3p sum chop gate_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x n for mid-rail conductance
xs_in4n reference chop_b gate_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small: charge injection
xs_in4p reference chop gate_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x n for mid-rail conductance

* output chopper, swaps the pair drains between diode and output
xs_d1n drain_1 chop mirror vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA with under 10 mV drop
xs_d1p drain_1 chop_b mirror vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA with under 10 mV drop
xs_d2n drain_2 chop integrator vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA with under 10 mV drop
xs_d2p drain_2 chop_b integrator vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA with under 10 mV drop
xs_d3n drain_1 chop_b integrator vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA with under 10 mV drop
xs_d3p drain_1 chop integrator vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA with under 10 mV drop
xs_d4n drain_2 chop_b mirror vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA with under 10 mV drop
xs_d4p drain_2 chop mirror vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA with under 10 mV drop

* integrator
xc_int integrator sum sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF: step under 0.35 V a bit at full scale

* clock buffer
xm_ckbn ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: one load on ck
xm_ckbp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
xm_ckdn ckd ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives comparator and flop
xm_ckdp ckd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n

* chopper divider
* toggles on ck falling, so chop edges sit half a period away from the comparator decision
xm_mtn slave ckd master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xm_mtp slave ckb master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xm_min master_b master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xm_mip master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min logic
xm_mfn master_fb master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xm_mfp master_fb master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min logic
xm_mkn master_fb ckb master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xm_mkp master_fb ckd master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xm_stn master_b ckb slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xm_stp master_b ckd slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xm_sin slave_b slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xm_sip slave_b slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min logic
xm_sfn slave_fb slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xm_sfp slave_fb slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min logic
xm_skn slave_fb ckd slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic
xm_skp slave_fb ckb slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min logic

* chop drivers
xm_cbn chop_b slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 8 switch gates each
xm_cbp chop_b slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n
xm_cn chop chop_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 8 switch gates each
xm_cp chop chop_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n

* latched comparator
* comparator offset needs no care because the integrator ahead of it absorbs it
xm_ctail cmp_tail ckd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ decision in about 1 ns
xm_cin1 cmp_1 integrator cmp_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x min length: less kickback spread
xm_cin2 cmp_2 reference cmp_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xm_cin1
xm_cn1 latch_1 latch_2 cmp_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xm_cn2 latch_2 latch_1 cmp_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xm_cp1 latch_1 latch_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xm_cp2 latch_2 latch_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xm_cr1 latch_1 ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset within the low half
xm_cr2 latch_2 ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset within the low half
xm_cr3 cmp_1 ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset within the low half
xm_cr4 cmp_2 ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset within the low half

* nand latch, holds the bit through reset
xm_q1p bit latch_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min logic
xm_q2p bit bit_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min logic
xm_q1n bit latch_1 q_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: series stack
xm_q2n q_mid bit_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: series stack
xm_qb1p bit_b latch_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min logic
xm_qb2p bit_b bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min logic
xm_qb1n bit_b latch_2 qb_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: series stack
xm_qb2n qb_mid bit vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: series stack

* outputs
xm_on bit_t bit_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ kit inverter and wire, under 1 ns
xm_op bit_t bit_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n
xm_dn dac bit_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 uA into 1 MOhm, drop negligible
xm_dp dac bit_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n

* wire loads
cw_ck ck vss 5f
cw_bit bit_t vss 5f
cw_sum sum vss 10f
cw_chop chop vss 5f
cw_chop_b chop_b vss 5f

.ends tsense
