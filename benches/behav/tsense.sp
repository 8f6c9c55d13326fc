* behavioural temperature sensor: bitstream of density one half
.subckt tsense ck itsense bit_t vdd vss
vbias itsense vss 0.6
ain [ck] [ck_d] bridge_in
.model bridge_in adc_bridge(in_low=0.9 in_high=0.9)
aq qb_d ck_d null null q_d qb_d flop
.model flop d_dff
aout [q_d] [bit_t] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1.8 t_rise=0.2n t_fall=0.2n)
.ends tsense
