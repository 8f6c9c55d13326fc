ck16 at 16 MHz with 30% duty and supply current spikes
vck ck16 0 pulse(0 1.8 5n 100p 100p 18.65n 62.5n)
vdd vdd 0 1.8
rdd vdd 0 6k
idd vdd 0 pulse(0 2m 10n 0.5n 0.5n 0.5n 62.5n)
.control
set wr_singlescale
set wr_vecnames
tran 10n 135n
wrdata ck16_wrdata.txt v(ck16) i(vdd)
quit
.endc
.end
