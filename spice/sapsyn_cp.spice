.subckt sapsyn_cp vdd vss up upb dn dnb iref trim4 trim3 trim2 trim1 trim0 park vpark vcp

* reference and fine trim
XMiref iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=25 mult=25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units at 0.4 ua, long for matching
XMfine_base fine_sum iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=27 mult=27 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 27 units, so the fine steps run 3.7 to 3.4 %
XMfine0 fine0 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 of 27 units
XMfine_switch0 fine0 trim0 fine_sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries under 1 ua
XMfine1 fine1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 of 27 units
XMfine_switch1 fine1 trim1 fine_sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries under 1 ua
XMfine_load fine_sum fine_sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=47 mult=47 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 47 units, the load while trim2 is high
XMfine_extra fine_extra fine_sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 7 more while trim2 is low, 54/47 is 1.149, four steps
XMfine_extra_switch fine_extra trim2 fine_sum vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain side, and long, so that its leakage when off stays out of the load at 125 c

* coarse trim in steps of 1.32
XMcoarse_base vbn fine_sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=50 mult=50 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on
XMcoarse1 coarse1 fine_sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ adds 0.32 when trim4 or trim3
XMcoarse2 coarse2 fine_sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=21 mult=21 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ adds 0.42 more when trim4
XMcoarse3 coarse3 fine_sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=28 mult=28 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ adds 0.56 more when both
XMcoarse_switch1a coarse1 trim3 vbn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom above vbn
XMcoarse_switch1b coarse1 trim4 vbn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom above vbn
XMcoarse_switch2 coarse2 trim4 vbn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom above vbn
XMcoarse_switch3a coarse3 trim3 coarse3_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom above vbn
XMcoarse_switch3b coarse3_mid trim4 vbn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom above vbn
XMsink_diode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 m=3 mult=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ down sources mirror it 5/3 times at equal density, 30 ua at code 17

* pump core
XMdown_source down vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 m=5 mult=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wl 100 um2 gives 0.35 % sigma against the replica
XMdown_on vcp dn down vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 20 mv drop at 49 ua, 4 ff gate
XMdown_off dummy dnb down vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the on switch
XMup_source upper vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt keeps vbp off the rail, wl 384 um2
XMup_on vcp upb upper vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the source drain low at low vcp
XMup_off dummy up upper vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the on switch

* replica branch
XMreplica_up replica_upper vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of the up source
XMreplica_up_on replica vss replica_upper vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the on switch
XMreplica_down_on replica vdd replica_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the on switch
XMreplica_down replica_down vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 m=5 mult=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of the down source

* amplifier bias
XMbias_n pbias iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 ua
XMbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ua a unit

* replica amplifier input filter
XRsense vcp vcp_slow vss sky130_fd_pr__res_high_po_0p35 l=275 $ filters reference ripple, else the loop moves vbp each cycle
XCsense vcp_slow vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 270 ns with the resistor

* replica amplifier
XMhold_ntail hold_ns iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 ua, slow so ripple cannot pull vbp
XMhold_na hold_a replica hold_ns vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt pair works from 0.6 v up
XMhold_nb hold_b vcp_slow hold_ns vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt pair works from 0.6 v up
XMhold_ptail hold_ps pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 ua, slow so ripple cannot pull vbp
XMhold_pa hold_c replica hold_ps vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt pair works up to 0.9 v
XMhold_pb hold_e vcp_slow hold_ps vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt pair works up to 0.9 v
XMhold_c hold_c hold_c vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ p pair load
XMhold_e hold_e hold_e vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ p pair load
XMhold_c_fold hold_b hold_c vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ adds the p pair to b
XMhold_e_fold hold_a hold_e vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ adds the p pair to a
XMhold_a hold_a hold_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the n pair saturated at the top
XMhold_b hold_b hold_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the n pair saturated at the top
XMhold_a_out vbp hold_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sources into the output
XMhold_b_out hold_d hold_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns b around
XMhold_d hold_d hold_d vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output sink mirror
XMhold_d_out vbp hold_d vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks from the output
XCcomp vbp hold_zero sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ miller, splits the vbp and replica poles
XRzero hold_zero replica vss sky130_fd_pr__res_high_po_1p41 l=50 $ 12 k, above 1/gm of the replica source at code 0, damps the replica loop at low codes

* dummy follower
XMfollow_ntail follow_ns iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=25 mult=25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ua
XMfollow_na follow_a vcp follow_ns vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt pair works from 0.6 v up
XMfollow_nb follow_b dummy follow_ns vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt pair works from 0.6 v up
XMfollow_ptail follow_ps pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 ua
XMfollow_pa follow_c vcp follow_ps vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt pair works up to 0.9 v
XMfollow_pb follow_e dummy follow_ps vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt pair works up to 0.9 v
XMfollow_c follow_c follow_c vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ p pair load
XMfollow_e follow_e follow_e vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ p pair load
XMfollow_c_fold follow_b follow_c vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ adds the p pair to b
XMfollow_e_fold follow_a follow_e vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ adds the p pair to a
XMfollow_a follow_a follow_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the n pair saturated at the top
XMfollow_b follow_b follow_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the n pair saturated at the top
XMfollow_a_out dummy follow_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sources into the output
XMfollow_b_out follow_d follow_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns b around
XMfollow_d follow_d follow_d vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output sink mirror
XMfollow_d_out dummy follow_d vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks from the output
XCdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5 $ 4 pf holds dummy through one sided pulses and damps the follower

* park
XMpark_inv_n parkb park vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two gates
XMpark_inv_p parkb park vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two gates
XMpark_n vcp park vpark vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um keeps vcp within 10 mv of vpark after 1.2 us
XMpark_p vcp parkb vpark vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt, conducts at 1.25 v
XMpark_sink vbn park vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stops the down sources
XMpark_source vbp parkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stops the up sources

* wire loads
cw_vcp vcp vss 10f
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
cw_down down vss 5f
cw_upper upper vss 5f
cw_dummy dummy vss 6f
cw_replica replica vss 5f
cw_vbp vbp vss 8f
cw_vbn vbn vss 8f
cw_iref iref vss 10f
.ends sapsyn_cp
