* behavioural wien bridge: ideal r and c, output referred to mid-supply
.subckt wien drive_p drive_n out_p out_n vdd vss
.param r=64k c=5p
rsp drive_p sp {r}
csp sp out_p {c}
rpp out_p cm {r}
cpp out_p cm {c}
rsn drive_n sn {r}
csn sn out_n {c}
rpn out_n cm {r}
cpn out_n cm {c}
ecm cm vss vdd vss 0.5
.ends wien
