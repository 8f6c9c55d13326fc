* behavioural ring: f = f_top * (i_total / i_nom) / (1 + step * band)
.subckt ring istarve ifine band4 band3 band2 band1 band0 ck16 vdd vss
.param f_top=22.2 i_nom=5.09u step=0.045
vstarve istarve vss 0.6
vfine ifine vss 0.6
bctl ctl vss v=max(1, {f_top}*(i(vstarve) + i(vfine))/{i_nom} / (1 + {step}*(
+ 16*(v(band4,vss) > 0.9) + 8*(v(band3,vss) > 0.9) + 4*(v(band2,vss) > 0.9)
+ + 2*(v(band1,vss) > 0.9) + (v(band0,vss) > 0.9))))
rctl ctl vss 1meg
aosc ctl ck_d osc
.model osc d_osc(cntl_array=[0 1 100] freq_array=[1e6 1e6 100e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-10 fall_delay=1e-10)
aout [ck_d] [ck16] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1.8 t_rise=0.2n t_fall=0.2n)
.ends ring
