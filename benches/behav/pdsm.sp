* behavioural phase-domain modulator: chopped integrator, second integrator, clocked comparator
.subckt pdsm out_p out_n demod demod_n ck ipdsm bit_wb vdd vss
.param g1=1e-7 g2=2e-7 ff=1.5
vbias ipdsm vss 0.6
b1 vss int1 i={g1}*v(out_p,out_n)*(v(demod,demod_n) > 0 ? 1 : -1)
c1 int1 vss 1p
r1 int1 vss 1g
b2 vss int2 i={g2}*v(int1)
c2 int2 vss 1p
r2 int2 vss 1g
bsum sum vss v=(v(int2) + {ff}*v(int1)) > 0 ? 1.8 : 0
ain [sum ck] [sum_d ck_d] bridge_in
.model bridge_in adc_bridge(in_low=0.9 in_high=0.9)
aq sum_d ck_d null null q_d qb_d flop
.model flop d_dff
aout [q_d] [bit_wb] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1.8 t_rise=0.2n t_fall=0.2n)
.ends pdsm
