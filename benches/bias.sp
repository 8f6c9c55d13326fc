bias start-up and output currents

vdd vdd 0 {vdd}
.param enlow=0
ven enin 0 pwl(0 {enlow} 1u {enlow} 1.15u {vdd})
xenbuf enin 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias en istarve idac ipdsm itsense vdd 0 bias

* consumer diodes behind sense sources
vsstarve istarve nstarve 0
vsdac idac ndac 0
vspdsm ipdsm npdsm 0
vstsense itsense ntsense 0
xstarveload nstarve nstarve 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdacload ndac ndac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 m=170 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdsmload npdsm npdsm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtsenseload ntsense ntsense 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
* start-up at the corner's own temperature, settled once within 2% of the final value
tran 10n 40u
meas tran tenable when v(en)=0.9 rise=1
meas tran starve_end find i(vsstarve) at=39u
meas tran pdsm_end find i(vspdsm) at=39u
let outstarve = (abs(i(vsstarve) / starve_end - 1) gt 0.02) * time
let outpdsm = (abs(i(vspdsm) / pdsm_end - 1) gt 0.02) * time
let bias_start_us = (max(vecmax(outstarve), vecmax(outpdsm)) - tenable) * 1e6
print bias_start_us
wrdata bias_start.txt i(vsstarve) i(vsdac) i(vspdsm) i(vstsense) v(en)

* output currents at both ends of the temperature range
let vsupply = v(vdd)[0]
alterparam enlow = $&vsupply
set temps = ( -40 27 85 )
foreach t $temps
  reset
  option temp = $t
  op
  set tag = $t
  if $t < 0
    set tag = m40
  end
  let istarve_ua = i(vsstarve) * 1e6
  let idac_ua = i(vsdac) * 1e6
  let ipdsm_ua = i(vspdsm) * 1e6
  let itsense_ua = i(vstsense) * 1e6
  let supply_ua = -i(vdd) * 1e6
  let core_ua = supply_ua - istarve_ua - idac_ua - ipdsm_ua - itsense_ua
  echo "istarve_ua_$tag = $&istarve_ua"
  echo "idac_ua_$tag = $&idac_ua"
  echo "ipdsm_ua_$tag = $&ipdsm_ua"
  echo "itsense_ua_$tag = $&itsense_ua"
  echo "bias_supply_ua_$tag = $&supply_ua"
  echo "bias_core_ua_$tag = $&core_ua"
end
.endc

.end
