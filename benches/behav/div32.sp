* behavioural divider: five toggle flops on ck16
.subckt div32 ck16 rst_n d2 d4 d8 d16 d32 vdd vss
ain [ck16 rst_n] [ck_d rst_d] bridge_in
.model bridge_in adc_bridge(in_low=0.9 in_high=0.9)
ainv rst_d clr_d not
.model not d_inverter
a1 q1b ck_d null clr_d q1 q1b toggle
a2 q2b q1b null clr_d q2 q2b toggle
a3 q3b q2b null clr_d q3 q3b toggle
a4 q4b q3b null clr_d q4 q4b toggle
a5 q5b q4b null clr_d q5 q5b toggle
.model toggle d_dff
aout [q1 q2 q3 q4 q5] [d2 d4 d8 d16 d32] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1.8 t_rise=0.2n t_fall=0.2n)
.ends div32
