.subckt phasegen ck16 d32 demod_pre drive_p drive_n demod demod_n vdd vss

* Both flops sample on the falling ck16 edge, half a period from the rising edge on which the
* divider and the logic launch d32 and demod_pre, so no flop samples data that has just moved.

* drive flop, samples d32
* clock inverter
xdr_ck_p ckb_dr ck16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ local to each flop, so both see the same ck16 edge
xdr_ck_n ckb_dr ck16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local to each flop, so both see the same ck16 edge

* master, open while ck16 high
xdr_m1n m_dr ck16 d32 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, d32 settles half a period before the falling edge
xdr_m1p m_dr ckb_dr d32 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, d32 settles half a period before the falling edge
xdr_m2_p mb_dr m_dr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the slave gate and keeper
xdr_m2_n mb_dr m_dr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the slave gate and keeper
xdr_m3_p mf_dr mb_dr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, never fights (clocked)
xdr_m3_n mf_dr mb_dr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, never fights (clocked)
xdr_m4n m_dr ckb_dr mf_dr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate, min, holds the master while ck16 low
xdr_m4p m_dr ck16 mf_dr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate, min, holds the master while ck16 low

* slave, open while ck16 low, so the flop samples on the falling edge
xdr_s1n s_dr ckb_dr mb_dr vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min, sets clock to output from the falling edge
xdr_s1p s_dr ck16 mb_dr vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min, sets clock to output from the falling edge
xdr_s2_p sb_dr s_dr vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same load on s and sb
xdr_s2_n sb_dr s_dr vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same load on s and sb
xdr_s3_p sf_dr sb_dr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, never fights (clocked)
xdr_s3_n sf_dr sb_dr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, never fights (clocked)
xdr_s4n s_dr ck16 sf_dr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate, min, holds the slave while ck16 high
xdr_s4p s_dr ckb_dr sf_dr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate, min, holds the slave while ck16 high

* drive outputs, three inversions each
xdrp_i1_p drp_1 s_dr vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same first stage in all four chains
xdrp_i1_n drp_1 s_dr vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same first stage in all four chains
xdrp_i2_p drp_2 drp_1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ fanout 5
xdrp_i2_n drp_2 drp_1 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout 5
xdrp_i3_p drive_p drp_2 vdd vdd sky130_fd_pr__pfet_01v8 w=40.0 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 80 ohm, so supply moves the 64k arm by under 0.01%
xdrp_i3_n drive_p drp_2 vss vss sky130_fd_pr__nfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 80 ohm, so supply moves the 64k arm by under 0.01%
xdrn_i1_p drn_1 sb_dr vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same first stage in all four chains
xdrn_i1_n drn_1 sb_dr vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same first stage in all four chains
xdrn_i2_p drn_2 drn_1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ fanout 5
xdrn_i2_n drn_2 drn_1 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout 5
xdrn_i3_p drive_n drn_2 vdd vdd sky130_fd_pr__pfet_01v8 w=40.0 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 80 ohm, so supply moves the 64k arm by under 0.01%
xdrn_i3_n drive_n drn_2 vss vss sky130_fd_pr__nfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 80 ohm, so supply moves the 64k arm by under 0.01%

* demod flop, same cell and loads as the drive flop
* clock inverter
xdm_ck_p ckb_dm ck16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ local to each flop, so both see the same ck16 edge
xdm_ck_n ckb_dm ck16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local to each flop, so both see the same ck16 edge

* master, open while ck16 high
xdm_m1n m_dm ck16 demod_pre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, demod_pre settles half a period before the falling edge
xdm_m1p m_dm ckb_dm demod_pre vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, demod_pre settles half a period before the falling edge
xdm_m2_p mb_dm m_dm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the slave gate and keeper
xdm_m2_n mb_dm m_dm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the slave gate and keeper
xdm_m3_p mf_dm mb_dm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, never fights (clocked)
xdm_m3_n mf_dm mb_dm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, never fights (clocked)
xdm_m4n m_dm ckb_dm mf_dm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate, min, holds the master while ck16 low
xdm_m4p m_dm ck16 mf_dm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate, min, holds the master while ck16 low

* slave, open while ck16 low, so the flop samples on the falling edge
xdm_s1n s_dm ckb_dm mb_dm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min, sets clock to output from the falling edge
xdm_s1p s_dm ck16 mb_dm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min, sets clock to output from the falling edge
xdm_s2_p sb_dm s_dm vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same load on s and sb
xdm_s2_n sb_dm s_dm vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same load on s and sb
xdm_s3_p sf_dm sb_dm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, never fights (clocked)
xdm_s3_n sf_dm sb_dm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, never fights (clocked)
xdm_s4n s_dm ck16 sf_dm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate, min, holds the slave while ck16 high
xdm_s4p s_dm ckb_dm sf_dm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate, min, holds the slave while ck16 high

* demod outputs
xdmp_i1_p dmp_1 s_dm vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as drive
xdmp_i1_n dmp_1 s_dm vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as drive
xdmp_i2_p dmp_2 dmp_1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ same as drive
xdmp_i2_n dmp_2 dmp_1 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as drive
xdmp_i3_p demod dmp_2 vdd vdd sky130_fd_pr__pfet_01v8 w=40.0 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ same as drive, so the skew does not depend on the load
xdmp_i3_n demod dmp_2 vss vss sky130_fd_pr__nfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as drive, so the skew does not depend on the load
xdmn_i1_p dmn_1 sb_dm vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as drive
xdmn_i1_n dmn_1 sb_dm vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as drive
xdmn_i2_p dmn_2 dmn_1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ same as drive
xdmn_i2_n dmn_2 dmn_1 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as drive
xdmn_i3_p demod_n dmn_2 vdd vdd sky130_fd_pr__pfet_01v8 w=40.0 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ same as drive, so the skew does not depend on the load
xdmn_i3_n demod_n dmn_2 vss vss sky130_fd_pr__nfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as drive, so the skew does not depend on the load

* wire estimates
cw_ck16 ck16 vss 4f
cw_d32 d32 vss 2f
cw_demod_pre demod_pre vss 2f
cw_drive_p drive_p vss 10f
cw_drive_n drive_n vss 10f
cw_demod demod vss 5f
cw_demod_n demod_n vss 5f
.ends phasegen
