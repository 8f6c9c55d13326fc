* behavioural output buffer: 50 ohm switch into the load
.subckt outbuf in en clk_out vdd vss
bsw drv vss v=(v(en,vss) > 0.9 ? 1 : 0)*(v(in,vss) > 0.9 ? 1.8 : 0)
rout drv clk_out 50
.ends outbuf
