* behavioural bias: ideal currents gated by en
.subckt bias en istarve idac ipdsm itsense vdd vss
.param ib_starve=5.09u ib_dac=1.14u ib_pdsm=5.05u ib_tsense=5.05u
bstarve vdd istarve i={ib_starve}*(v(en,vss) > 0.9 ? 1 : 0)
bdac vdd idac i={ib_dac}*(v(en,vss) > 0.9 ? 1 : 0)
bpdsm vdd ipdsm i={ib_pdsm}*(v(en,vss) > 0.9 ? 1 : 0)
btsense vdd itsense i={ib_tsense}*(v(en,vss) > 0.9 ? 1 : 0)
.ends bias
