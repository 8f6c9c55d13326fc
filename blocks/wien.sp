.subckt wien drive_p drive_n out_p out_n vdd vss

* series arms
xrs_p drive_p ns_p vss sky130_fd_pr__res_high_po w=1.41 l=276.7 $ 64k with heads, 1.41 um for matching and low voltage coefficient
xcs_p ns_p mid_p sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ 5 pF, f0 = 1/(2 pi R C) near 497 kHz
xrs_n drive_n ns_n vss sky130_fd_pr__res_high_po w=1.41 l=276.7 $ 64k, matched to the p side
xcs_n ns_n mid_n sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ 5 pF, matched to the p side

* parallel arms
* The resistor ends in the modulator's virtual ground while the capacitor ends in vss, so the
* current out of out_p is v(mid_p)/R and keeps the voltage transfer of the Wien divider.
xcp_p mid_p vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ 5 pF, equal to the series arm for a 1/3 peak gain
xrp_p mid_p out_p vss sky130_fd_pr__res_high_po w=1.41 l=276.7 $ 64k, equal to the series arm
xcp_n mid_n vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ 5 pF, matched to the p side
xrp_n mid_n out_n vss sky130_fd_pr__res_high_po w=1.41 l=276.7 $ 64k, matched to the p side

* wire estimates
cw_mid_p mid_p vss 10f
cw_mid_n mid_n vss 10f
cw_out_p out_p vss 10f
cw_out_n out_n vss 10f
.ends wien
