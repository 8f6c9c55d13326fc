* behavioural phase generator: two flops on the ck16 falling edge
.subckt phasegen ck16 d32 demod_pre drive_p drive_n demod demod_n vdd vss
ain [ck16 d32 demod_pre] [ck_d d32_d pre_d] bridge_in
.model bridge_in adc_bridge(in_low=0.9 in_high=0.9)
ack_fall ck_d ck_fall_d clock_inverter
.model clock_inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
adrive d32_d ck_fall_d null null drv_d drvb_d flop
ademod pre_d ck_fall_d null null dem_d demb_d flop
.model flop d_dff
aout [drv_d drvb_d dem_d demb_d] [drv_i drvb_i demod demod_n] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1.8 t_rise=0.2n t_fall=0.2n)
rdrv drv_i drive_p 200
rdrvb drvb_i drive_n 200
.ends phasegen
