* sapsyn divider and retime flop, ratio sequence from the logic's stand-in
vana vdda 0 {vdd}
vdig vddd 0 {vdd}

* clock with edges near a tenth of its period, as the ring's tap gives, and no breakpoints
bclock clocksrc 0 v={vdd/2*(1+tanh(2*sin(2*pi*fck*time)))}
rclock clocksrc ck 200

* divider, retime flop and the divided clock's loads
xmmd vdda 0 ck ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 mod sapsyn_mmd
xretime vdda 0 ck mod fb sapsyn_retime
xbclkdiv fb 0 0 vddd vddd clkdivload sky130_fd_sc_hd__buf_2

* logic stand-in steps through the ratio list on each rising edge of fb
.model todigital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model toanalog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50e-12 t_fall=50e-12)
vrstsrc rstsrc 0 pwl(0 0 {2*tck} 0 {2*tck+1e-10} {vdd})
aadc [fb rstsrc] [dfb drst] todigital
asequence [dfb drst] [dratio5 dratio4 dratio3 dratio2 dratio1 dratio0] sequence
.model sequence d_cosim simulation="ivlng" sim_args=["sequence.vvp"] delay=200e-12
adac [dratio5 dratio4 dratio3 dratio2 dratio1 dratio0] [ratio5src ratio4src ratio3src ratio2src ratio1src ratio0src] toanalog
xbratio5 ratio5src 0 0 vddd vddd ratio5 sky130_fd_sc_hd__buf_2
xbratio4 ratio4src 0 0 vddd vddd ratio4 sky130_fd_sc_hd__buf_2
xbratio3 ratio3src 0 0 vddd vddd ratio3 sky130_fd_sc_hd__buf_2
xbratio2 ratio2src 0 0 vddd vddd ratio2 sky130_fd_sc_hd__buf_2
xbratio1 ratio1src 0 0 vddd vddd ratio1 sky130_fd_sc_hd__buf_2
xbratio0 ratio0src 0 0 vddd vddd ratio0 sky130_fd_sc_hd__buf_2

.save v(ck) v(mod)
