* behavioural wien bridge: the block's topology with ideal r and c, current out into a virtual ground
.subckt wien drive_p drive_n out_p out_n vdd vss
.param r=64k c=5p
rsp drive_p sp {r}
csp sp mid_p {c}
cpp mid_p vss {c}
rpp mid_p out_p {r}
rsn drive_n sn {r}
csn sn mid_n {c}
cpn mid_n vss {c}
rpn mid_n out_n {r}
.ends wien
