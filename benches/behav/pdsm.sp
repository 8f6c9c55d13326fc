* behavioural phase-domain modulator: virtual-ground input, chopped integrator, second integrator, clocked comparator, integrator reset
.subckt pdsm vg_p vg_n ota_p ota_n int1p int1n demod demod_n ck int_rst ipdsm bit_wb vdd vss
.param c1=20p r2=1meg c2=4p
vbias ipdsm vss 0.6
ecm cm vss vdd vss 0.5
vinp vg_p cm 0
vinn vg_n cm 0
b1p cm int1p i=0.5*(i(vinp) - i(vinn))*(v(demod,demod_n) > 0 ? 1 : -1)
b1n int1n cm i=0.5*(i(vinp) - i(vinn))*(v(demod,demod_n) > 0 ? 1 : -1)
c1p int1p cm {c1}
c1n int1n cm {c1}
r1p int1p cm 1g
r1n int1n cm 1g
b2p cm int2p i=v(int1p,int1n)/(2*{r2})
b2n int2n cm i=v(int1p,int1n)/(2*{r2})
c2p int2p cm {c2}
c2n int2n cm {c2}
r2p int2p cm 1g
r2n int2n cm 1g
brst1p int1p cm i=v(int1p,cm)*(v(int_rst,vss) > 0.9 ? 1m : 0)
brst1n int1n cm i=v(int1n,cm)*(v(int_rst,vss) > 0.9 ? 1m : 0)
brst2p int2p cm i=v(int2p,cm)*(v(int_rst,vss) > 0.9 ? 1m : 0)
brst2n int2n cm i=v(int2n,cm)*(v(int_rst,vss) > 0.9 ? 1m : 0)
rotap ota_p cm 1meg
rotan ota_n cm 1meg
bsum sum vss v=(v(int1p,int1n) + 0.5*v(int2p,int2n)) > 0 ? 1.8 : 0
ain [sum ck] [sum_d ck_d] bridge_in
.model bridge_in adc_bridge(in_low=0.9 in_high=0.9)
aq sum_d ck_d null null q_d qb_d flop
.model flop d_dff
aout [q_d] [bit_wb] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1.8 t_rise=0.2n t_fall=0.2n)
.ends pdsm
