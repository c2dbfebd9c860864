.subckt sapsyn_bias vdd vss en vctrl park_sel1 park_sel0 iref vbp vbn vpark

* enable
xeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic size
xeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size

* beta multiplier
xbetan1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, long for matching
xbetan2 pb nb beta vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ four units
xbetar beta vss vss sky130_fd_pr__res_high_po_1p41 l=58 $ 13.6 k gives about 9 ua
xbetap1 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching
xbetap2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching
xbetaoffp pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ off switch
xbetaoffn nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ off switch

* start-up
xstartp kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak load, under 1 ua
xstartn kick nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outpulls the load once nb is up
xstartoff kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ off switch
xstartkick pb kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small kick current

* reference divider
xref12 vdd ref11 vss sky130_fd_pr__res_high_po_0p35 l=16 $ twelve equal parts
xref11 ref11 ref10 vss sky130_fd_pr__res_high_po_0p35 l=16 $ twelve equal parts
xref10 ref10 ref9 vss sky130_fd_pr__res_high_po_0p35 l=16 $ twelve equal parts
xref9 ref9 ref8 vss sky130_fd_pr__res_high_po_0p35 l=16 $ twelve equal parts
xref8 ref8 ref7 vss sky130_fd_pr__res_high_po_0p35 l=16 $ twelve equal parts
xref7 ref7 ref6 vss sky130_fd_pr__res_high_po_0p35 l=16 $ twelve equal parts
xref6 ref6 ref5 vss sky130_fd_pr__res_high_po_0p35 l=16 $ twelve equal parts
xref5 ref5 ref4 vss sky130_fd_pr__res_high_po_0p35 l=16 $ twelve equal parts
xref4 ref4 vlow vss sky130_fd_pr__res_high_po_0p35 l=16 $ twelve equal parts
xref3 vlow vpair vss sky130_fd_pr__res_high_po_0p35 l=16 $ twelve equal parts
xref2 vpair ref1 vss sky130_fd_pr__res_high_po_0p35 l=16 $ twelve equal parts
xref1 ref1 refsw vss sky130_fd_pr__res_high_po_0p35 l=16 $ twelve equal parts
xrefsw refsw en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off switch, drop negligible
xlowfilt vlow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ filters divider noise
xpairfilt vpair vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ filters divider noise

* pump reference
xotail otail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 9 ua from the beta multiplier
xoinp odiode vlow otail otail sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard vt lifts the tail so the output reaches the pass gate
xoinn ogate rset otail otail sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the other input
xoloadd odiode odiode vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long load
xoloado ogate odiode vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long load
xocomp ogate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ dominant pole
xooff ogate enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ off switch
xpass idiode ogate rset vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ low vt keeps its gate inside the amplifier swing
xrset1 rset rs1 vss sky130_fd_pr__res_high_po_1p41 l=22.7 $ 5.5 k segments, 44 k sets 10 ua at vdd/4
xrset2 rs1 rs2 vss sky130_fd_pr__res_high_po_1p41 l=22.7 $ 5.5 k segments
xrset3 rs2 rs3 vss sky130_fd_pr__res_high_po_1p41 l=22.7 $ 5.5 k segments
xrset4 rs3 rs4 vss sky130_fd_pr__res_high_po_1p41 l=22.7 $ 5.5 k segments
xrset5 rs4 rs5 vss sky130_fd_pr__res_high_po_1p41 l=22.7 $ 5.5 k segments
xrset6 rs5 rs6 vss sky130_fd_pr__res_high_po_1p41 l=22.7 $ 5.5 k segments
xrset7 rs6 rs7 vss sky130_fd_pr__res_high_po_1p41 l=22.7 $ 5.5 k segments
xrset8 rs7 vss vss sky130_fd_pr__res_high_po_1p41 l=22.7 $ 5.5 k segments
xidiode idiode idiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching, sets every copy below
xiout iref idiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.88 l=2 ad=1.1252 as=1.1252 pd=8.34 ps=8.34 $ trims the copy to 10 ua
xioff idiode en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ off switch

* low pass on the copies that feed the fixed, temperature and tail shares
xcopyr idiode icopy vss sky130_fd_pr__res_xhigh_po_0p35 l=2100 $ 15 meg in one piece, since a floating joint between pieces upset newton in the tuning runs
xcopyc vdd icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=20 $ mos capacitor of about 6 pf, four times the mim density, since the resistor's noise above the corner falls with r c squared
xcopybn idiode bypass icopy vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up bypass
xcopybp idiode bypassb icopy vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low vt, conducts at the diode voltage

* start-up timer, opens the bypass 1.1 to 1.7 us after en
xtimersrc timer pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.25 ua from the beta multiplier
xtimerc timer vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ about 0.35 pf, opens the bypass after the larger filter capacitors have slewed
xtimeroff timer enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets the timer
xbypassn bypass timer vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic size
xbypassp bypass timer vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
xbypassbn bypassb bypass vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic size
xbypassbp bypassb bypass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size

* v-to-i, fixed part from the pump reference
xfixed vbn icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=2 nf=8 ad=16.24 as=16.24 pd=116.64 ps=116.64 $ 14 copies, 140 ua floor that sets the gain and the trim codes, scaled with the vbn diode

* v-to-i, share that falls with temperature
xtcsrc tctop icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one copy, 10 ua into the stack
xtcd2 tctop tctop tcmid vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ wide, near weak inversion for a steep vgs drift
xtcd1 tcmid tcmid vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ second drop of the stack
xtcf tcsum tcgate tcsrc vss sky130_fd_pr__nfet_01v8_lvt w=240 l=1 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92 $ six followers in one, so the share reaches vbn one to one instead of through the sum mirror
xtcr1 tcsrc vss vss sky130_fd_pr__res_generic_nd w=0.5 l=50 $ 12 k diffusion, its rising resistance adds to the falling vgs
xtcr2 tcsrc vss vss sky130_fd_pr__res_generic_nd w=0.5 l=50 $ parallel piece, since one wide diffusion does not scale at its ends
xtcr3 tcsrc vss vss sky130_fd_pr__res_generic_nd w=0.5 l=50 $ parallel piece, since one wide diffusion does not scale at its ends
xtcr4 tcsrc vss vss sky130_fd_pr__res_generic_nd w=0.5 l=50 $ parallel piece, since one wide diffusion does not scale at its ends
xtcr5 tcsrc vss vss sky130_fd_pr__res_generic_nd w=0.5 l=50 $ parallel piece, since one wide diffusion does not scale at its ends
xtcr6 tcsrc vss vss sky130_fd_pr__res_generic_nd w=0.5 l=50 $ parallel piece, since one wide diffusion does not scale at its ends
xtcfr tctop tcgate vss sky130_fd_pr__res_xhigh_po_0p35 l=1400 $ 10 meg in one piece
xtcfc vss tcgate vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=20 $ mos capacitor, about 4 pf, keeps the stack's noise off the follower
xtcbn tctop bypass tcgate vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up bypass
xtcbp tctop bypassb tcgate vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ start-up bypass
xtcmd tcsum tcsum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=4 nf=24 ad=55.68 as=55.68 pd=397.92 ps=397.92 $ three quarters of the copy, no degeneration, since degeneration here left the follower no drain room at ss and -40 c
xtcmr tcsum tcmg vss sky130_fd_pr__res_xhigh_po_0p35 l=1400 $ 10 meg, keeps the follower, diffusions and diode off vbn
xtcmc vdd tcmg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=20 $ mos capacitor of about 14 pf, which the diode's 244 ua charges quickly at start-up
xtcmbn tcsum bypass tcmg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up bypass
xtcmbp tcsum bypassb tcmg vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ start-up bypass
xtcmm vbn tcmg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=4 nf=32 ad=74.24 as=74.24 pd=530.56 ps=530.56 $ four to three copy into vbn, about 325 ua, scaled with the vbn diode

* v-to-i, upper range
xvin vsum vctrl vsrc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ low vt, on from about 0.45 v
xvinr vsrc vinsw vss sky130_fd_pr__res_high_po_1p41 l=36 $ 8.5 k sets the slope above 0.6 v
xvinsw vinsw en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off switch, under 1 % of the resistor

* v-to-i, lower range
xptail ptail icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=7.02 ps=7.02 $ 0.8 copies, 8 ua, so the low range's gain does not exceed the nfet's and the loop bandwidth stays even
xpr1 ptail ps1 vss sky130_fd_pr__res_high_po_1p41 l=3.3 $ light degeneration widens the pair range
xpr2 ptail ps2 vss sky130_fd_pr__res_high_po_1p41 l=3.3 $ light degeneration widens the pair range
xpin1 vss vctrl ps1 ptail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ pfet pair keeps the gain below the nfet threshold
xpin2 pout vlow ps2 ptail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ vdd/4 reference centres the pair where the nfet turns on at ss and -40 c
xpoutd pout pout poutsd vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ low vt leaves drain room for the pair and its degeneration
xpoutm vsum pout poutsm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ one to one copy
xpoutrd poutsd vss vss sky130_fd_pr__res_high_po_0p69 l=50 $ 24 k, about 0.2 v, cuts the weak-inversion mirror's noise about 20 times; a short xhigh piece made trap diverge
xpoutrm poutsm vss vss sky130_fd_pr__res_high_po_0p69 l=50 $ matches the diode side

* sum and ring bias diodes
xsumd vsum vsum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=3 nf=6 ad=6.09 as=6.09 pd=45.48 ps=45.48 $ without the temperature share, w/l keeps vsum at 1.25 v where it was and the smaller area keeps the vsum pole above 5 mhz
xsumm vbn vsum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=168 l=3 nf=48 ad=48.72 as=48.72 pd=363.84 ps=363.84 $ eight to one copy, about 213 ua into the vbn diode, scaled with it
xvbnd vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64 $ eight starver fingers in low vt, whose relative flicker falls with the current they carry; low vt gives about 11 db less than the standard nfet
xvbnm vbp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 nf=6 ad=5.22 as=5.22 pd=39.48 ps=39.48 $ six of the vbn diode's eight fingers feed the vbp diode
xvbpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 nf=6 ad=10.44 as=10.44 pd=75.48 ps=75.48 $ six starver fingers, whose relative noise falls with the current they carry
cwsum vsum vss 4f
cwvbp vbp vss 4f
cwvbn vbn vss 4f

* park divider
xparkr1 vdd p125 vss sky130_fd_pr__res_high_po_1p41 l=17.63 $ 4.3 k, 14 k string settles 80 pf within 2 us
xparkr2 p125 p85 vss sky130_fd_pr__res_high_po_1p41 l=12.51 $ 3.2 k
xparkr3 p85 p45 vss sky130_fd_pr__res_high_po_1p41 l=12.51 $ 3.2 k
xparkr4 p45 parksw vss sky130_fd_pr__res_high_po_1p41 l=14.03 $ 3.5 k
xparksw parksw en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ off switch, about 50 ohm

* park select
xs1invn sel1b park_sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic size
xs1invp sel1b park_sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
xs0invn sel0b park_sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic size
xs0invp sel0b park_sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
xlown1 pick45 park_sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic size
xlown2 pick45 park_sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic size
xlowp1 lowm park_sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
xlowp2 pick45 park_sel0 lowm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
xhighn1 pick125 sel1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic size
xhighn2 pick125 park_sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic size
xhighp1 highm sel1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
xhighp2 pick125 park_sel0 highm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
xl45invn pick45b pick45 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic size
xl45invp pick45b pick45 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size
xl125invn pick125b pick125 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic size
xl125invp pick125b pick125 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic size

* park mux
xtg45n p45 pick45 vpark vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small against the string
xtg45p p45 pick45b vpark vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ small against the string
xtg85n p85 park_sel0 vpark vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small against the string
xtg85p p85 sel0b vpark vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ small against the string
xtg125n p125 pick125 vpark vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small against the string
xtg125p p125 pick125b vpark vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ small against the string
cwpark vpark vss 10f
.ends sapsyn_bias
