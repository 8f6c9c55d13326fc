.subckt frontend drive_p drive_n demod demod_n vg_p vg_n ota_p ota_n int1p int1n vdd vss

* series arms
xrs_p drive_p ns_p vss sky130_fd_pr__res_high_po w=1.41 l=276.7 $ 64k with heads, 1.41 um for matching and low voltage coefficient
xcs_p mid_p ns_p sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ 5 pF, f0 = 1/(2 pi R C) near 497 kHz, bottom plate on the driven side
xrs_n drive_n ns_n vss sky130_fd_pr__res_high_po w=1.41 l=276.7 $ 64k, matched to the p side
xcs_n mid_n ns_n sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ 5 pF, matched to the p side

* parallel arms
* Only the resistor ends in the virtual ground, so the current into vg_p is v(mid_p)/R and
* carries the phase of the unloaded Wien divider.
xcp_p mid_p vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ 5 pF, equal to the series arm for a 1/3 peak gain
xrp_p mid_p vg_p vss sky130_fd_pr__res_high_po w=1.41 l=276.7 $ 64k, equal to the series arm
xcp_n mid_n vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ 5 pF, matched to the p side
xrp_n mid_n vg_n vss sky130_fd_pr__res_high_po w=1.41 l=276.7 $ 64k, matched to the p side

* virtual-ground chopper
* demod high: top_p on vg_p. Transmission gates, because at vdd/2 the nmos alone reached
* 27k at the slow corner through body effect and the pmos 36k at the fast one. Their
* resistance adds to the integrator's feedback path and its supply dependence shows in the
* density, hence the width.
xsa_pp_n vg_p demod top_p vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ about 450 ohm with the pmos at tt, out of the bridge arm
xsa_pp_p vg_p demod_n top_p vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ carries the slow corner, where the nmos is weak
xsa_nn_n vg_n demod top_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched to xsa_pp
xsa_nn_p vg_n demod_n top_n vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matched to xsa_pp
xsa_pn_n vg_p demod_n top_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched to xsa_pp
xsa_pn_p vg_p demod top_n vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matched to xsa_pp
xsa_np_n vg_n demod_n top_p vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched to xsa_pp
xsa_np_p vg_n demod top_p vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matched to xsa_pp

* integrating capacitors, top plate toward the virtual ground
xci_p top_p int1p sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85 $ 20 pF, about 19 mV a side per 10% of a drive period of bridge charge
xci_n top_n int1n sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85 $ 20 pF, matched

* output chopper
* demod high: int1p on ota_p
xsb_pp_n int1p demod ota_p vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ transmission gate, int1 swings about 0.3 V either side of vdd/2
xsb_pp_p int1p demod_n ota_p vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 2x the nmos, about 700 ohm together at tt
xsb_nn_n int1n demod ota_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to xsb_pp
xsb_nn_p int1n demod_n ota_n vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched to xsb_pp
xsb_pn_n int1p demod_n ota_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to xsb_pp
xsb_pn_p int1p demod ota_n vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched to xsb_pp
xsb_np_n int1n demod_n ota_p vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to xsb_pp
xsb_np_p int1n demod ota_p vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched to xsb_pp

.ends frontend
