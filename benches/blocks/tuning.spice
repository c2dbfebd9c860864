* sapsyn loaded ring for the tuning sweeps, band code and vctrl set by alter
vana vdda 0 {vdd}
vdig vddd 0 {vdd}

* band code and static controls through kit buffers
vband3src band3src 0 0
vband2src band2src 0 0
vband1src band1src 0 0
vband0src band0src 0 0
vhighsrc highsrc 0 {vdd}
vlowsrc lowsrc 0 0
xbband3 band3src 0 0 vddd vddd band3 sky130_fd_sc_hd__buf_2
xbband2 band2src 0 0 vddd vddd band2 sky130_fd_sc_hd__buf_2
xbband1 band1src 0 0 vddd vddd band1 sky130_fd_sc_hd__buf_2
xbband0 band0src 0 0 vddd vddd band0 sky130_fd_sc_hd__buf_2
xbhigh highsrc 0 0 vddd vddd high sky130_fd_sc_hd__buf_2
xblow lowsrc 0 0 vddd vddd low sky130_fd_sc_hd__buf_2

* bias with the middle park voltage selected, pump reference into a diode
vctrl vctrl 0 0.85
xbias vdda 0 high vctrl low high iref vbp vbn vpark sapsyn_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring with the retime flop and the output buffer on ck
xvco vdda 0 high vbp vbn band3 band2 band1 band0 ck sapsyn_vco
xretime vdda 0 ck low fb sapsyn_retime
xoutbuf vdda 0 high ck clk_out sapsyn_outbuf
cload clk_out 0 0.2p

* start the ring away from its balance point
.ic v(xvco.r1)=0
.save v(ck)
