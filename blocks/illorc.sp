* illorc analog top: logic-facing pins first, then clk_out and supplies
.subckt illorc band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dither
+ demod_pre cmp_ck int_rst bias_en out_en div_rst_n
+ ck16 d32 bit_wb bit_t clk_out vdd vss

xbias bias_en istarve idac ipdsm itsense vdd vss bias
xdac idac fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dither ifine vdd vss fine_dac
xring istarve ifine band4 band3 band2 band1 band0 ck16 vdd vss ring

xdiv ck16 div_rst_n d2 d4 d8 d16 d32 vdd vss div32
xphase ck16 d32 demod_pre drive_p drive_n demod demod_n vdd vss phasegen

xfe drive_p drive_n demod demod_n vg_p vg_n ota_p ota_n int1p int1n vdd vss frontend
xpdsm vg_p vg_n ota_p ota_n int1p int1n demod demod_n cmp_ck int_rst ipdsm bit_wb vdd vss pdsm

xtsense d32 itsense bit_t vdd vss tsense
xout ck16 out_en clk_out vdd vss outbuf
.ends illorc
