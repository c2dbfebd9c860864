.subckt sapsyn_vco vdd vss en vbp vbn band3 band2 band1 band0 ck

* enable
xeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic size
xeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
xhead vddr enb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96 $ about 40 mv at the 1 ma ring current
xfoot vssr en vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48 $ about 40 mv at the 1 ma ring current
xdecapp vddr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds the ring rails between edges
xdecapn vssr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds the ring rails between edges

* bias filter
xfiltp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ bias noise pole near 40 mhz with the starver gates, far above the loop
xfiltn vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ bias noise pole near 40 mhz with the starver gates, far above the loop

* ring
xstage1 r3 r1 vddr vssr vbp vbn vss sapsyn_vco_stage
xstage2 r1 r2 vddr vssr vbp vbn vss sapsyn_vco_stage
xstage3 r2 r3 vddr vssr vbp vbn vss sapsyn_vco_stage

* band bank on every node
xbank1 r1 vdd vss band3 band2 band1 band0 sapsyn_vco_bank
xbank2 r2 vdd vss band3 band2 band1 band0 sapsyn_vco_bank
xbank3 r3 vdd vss band3 band2 band1 band0 sapsyn_vco_bank

* tap
xtapn1 tap r3 tapm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the ring
xtapn2 tapm en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the ring
xtapp1 tap r3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the ring
xtapp2 tap en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds ck low when disabled
xoutn ck tap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives about 35 ff
xoutp ck tap vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives about 35 ff

* dummy taps on r1 and r2 keep the three nodes equally loaded
xdum1n1 dum1 r1 dum1m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of tap
xdum1n2 dum1m en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of tap
xdum1p1 dum1 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of tap
xdum1p2 dum1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of tap
xdum2n1 dum2 r2 dum2m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of tap
xdum2n2 dum2m en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of tap
xdum2p1 dum2 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of tap
xdum2p2 dum2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of tap
.ends sapsyn_vco

.subckt sapsyn_vco_stage in out vddr vssr vbp vbn vss
xstarvep sp vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt w=78 l=0.5 nf=13 ad=22.62 as=22.62 pd=163.54 ps=163.54 $ 13 fingers of the vbp diode's own size, so the mirror tracks
xinvp out in sp vddr sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=5 ad=8.7 as=8.7 pd=62.9 ps=62.9 $ twice the nfet, keeps band 0's fine range at ss
xinvn out in sn vssr sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ strong against its starver, so band 0 still tunes
xstarven sn vbn vssr vssr sky130_fd_pr__nfet_01v8_lvt w=39 l=0.5 nf=13 ad=11.31 as=11.31 pd=85.54 ps=85.54 $ low vt for less flicker, 13 fingers of the vbn diode's own size
.ends sapsyn_vco_stage

.subckt sapsyn_vco_bank node vdd vss bit3 bit2 bit1 bit0
xcap0 node bottom0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ unit of 15 ff, a 13 % step at band 0 with the drawn wiring, 16 % at high passives
xcap1 node bottom1 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=2 $ binary copies of the unit
xcap2 node bottom2 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=4 $ binary copies of the unit
xcap3 node bottom3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=8 $ binary copies of the unit
xswitch0 bottom0 bit0 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=3.96 ps=3.96 $ about 4 ps with its unit cap, small off cap
xswitch1 bottom1 bit1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 m=2 ad=0.522 as=0.522 pd=3.96 ps=3.96 $ scaled with its cap
xswitch2 bottom2 bit2 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 m=4 ad=0.522 as=0.522 pd=3.96 ps=3.96 $ scaled with its cap
xswitch3 bottom3 bit3 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 m=8 ad=0.522 as=0.522 pd=3.96 ps=3.96 $ scaled with its cap
xtie0 bottom0 bit0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an off plate near vdd, where the switch junction stays reverse biased; a longer gate loads the plate more
xtie1 bottom1 bit1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same device on every bit
xtie2 bottom2 bit2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same device on every bit
xtie3 bottom3 bit3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same device on every bit
.ends sapsyn_vco_bank
