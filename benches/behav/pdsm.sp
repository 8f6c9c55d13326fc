* behavioural phase-domain modulator: chopped integrator, second integrator, clocked comparator
.subckt pdsm out_p out_n demod demod_n ck ipdsm bit_wb vdd vss
.param g1=1e-7 g2=2e-7 ff=1.5
vbias ipdsm vss 0.6
ecm cm vss vdd vss 0.5
b1p cm int1p i={g1/2}*v(out_p,out_n)*(v(demod,demod_n) > 0 ? 1 : -1)
b1n int1n cm i={g1/2}*v(out_p,out_n)*(v(demod,demod_n) > 0 ? 1 : -1)
c1p int1p cm 1p
c1n int1n cm 1p
r1p int1p cm 1g
r1n int1n cm 1g
b2p cm int2p i={g2/2}*v(int1p,int1n)
b2n int2n cm i={g2/2}*v(int1p,int1n)
c2p int2p cm 1p
c2n int2n cm 1p
r2p int2p cm 1g
r2n int2n cm 1g
bsum sum vss v=(v(int2p,int2n) + {ff}*v(int1p,int1n)) > 0 ? 1.8 : 0
ain [sum ck] [sum_d ck_d] bridge_in
.model bridge_in adc_bridge(in_low=0.9 in_high=0.9)
aq sum_d ck_d null null q_d qb_d flop
.model flop d_dff
aout [q_d] [bit_wb] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1.8 t_rise=0.2n t_fall=0.2n)
.ends pdsm
