* behavioural front end: the block's bridge with ideal r and c into the virtual grounds, the choppers left to the behavioural pdsm
.subckt frontend drive_p drive_n demod demod_n vg_p vg_n ota_p ota_n int1p int1n vdd vss
.param r=64k c=5p
rsp drive_p sp {r}
csp sp mid_p {c}
cpp mid_p vss {c}
rpp mid_p vg_p {r}
rsn drive_n sn {r}
csn sn mid_n {c}
cpn mid_n vss {c}
rpn mid_n vg_n {r}
.ends frontend
