* sapsyn_vco ring bench: top of band 0 at a control voltage of 1.25 V, fed by the V-to-I converter, with the real loads
vana vdda 0 {vdd}
vdig vddd 0 {vdd}

* band 0 and the static controls through kit buffers, as the logic drives them
vlowsrc lowsrc 0 0
vhighsrc highsrc 0 {vdd}
xblow lowsrc 0 0 vddd vddd low sky130_fd_sc_hd__buf_2
xbhigh highsrc 0 0 vddd vddd high sky130_fd_sc_hd__buf_2

* V-to-I at 1.25 V, middle park voltage selected, pump reference into a diode
vctrl vctrl 0 1.25
xbias vdda 0 high vctrl low high iref vbp vbn vpark sapsyn_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the ring with band 0 and its loads: the retime flop, the output buffer and 0.2 pF
xvco vdda 0 high vbp vbn low low low low ck sapsyn_vco
xretime vdda 0 ck low fb sapsyn_retime
xoutbuf vdda 0 high ck clk_out sapsyn_outbuf
cload clk_out 0 0.2p

* start the ring away from its balance point
.ic v(xvco.r1)=0

.options method=trap
.control
set num_threads=1
* 8 ps steps: 50 a cycle at 2.5 GHz, the fast corner
tran 8p 60n
meas tran tstart when v(ck)=0.9 rise=15
meas tran tstop when v(ck)=0.9 rise=45
let band_high_ghz = 30 / (tstop - tstart) / 1e9
echo "band_high_ghz = $&band_high_ghz"
.endc
.end
