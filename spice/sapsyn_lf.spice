.subckt sapsyn_lf vcp vctrl vss

* zero and integrating capacitor
xr1a vcp r1mid vss sky130_fd_pr__res_high_po_1p41 l=22.7 $ 5.5 k segment, same as the bias current resistor
xr1b r1mid zero vss sky130_fd_pr__res_high_po_1p41 l=22.7 $ second segment, r1 11 k
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=41 mult=41 $ 41 units of 1.82 pf, c1 75 pf
xc2 vcp vss sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3 m=2 mult=2 $ c2 2.8 pf

* third pole
xr3 vcp vctrl vss sky130_fd_pr__res_high_po_1p41 l=16.2 $ 4 k puts the pole near 40 mhz and keeps phase margin
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9 $ 0.8 pf, the v-to-i gate adds the rest of 1 pf

* wire loads
cw_vcp vcp vss 10f
cw_zero zero vss 20f
cw_vctrl vctrl vss 10f
.ends sapsyn_lf
