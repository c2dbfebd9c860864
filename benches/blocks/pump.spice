* sapsyn pump with its own bias, three copies with up alone, dn alone and neither
vana vdda 0 {vdd}
vdig vddd 0 {vdd}

* static levels and trim through kit buffers, trim sources written by the bench
vhighsrc highsrc 0 {vdd}
vlowsrc lowsrc 0 0
xbhigh highsrc 0 0 vddd vddd high sky130_fd_sc_hd__buf_2
xblow lowsrc 0 0 vddd vddd low sky130_fd_sc_hd__buf_2
xbtrim4 trim4src 0 0 vddd vddd trim4 sky130_fd_sc_hd__buf_2
xbtrim3 trim3src 0 0 vddd vddd trim3 sky130_fd_sc_hd__buf_2
xbtrim2 trim2src 0 0 vddd vddd trim2 sky130_fd_sc_hd__buf_2
xbtrim1 trim1src 0 0 vddd vddd trim1 sky130_fd_sc_hd__buf_2
xbtrim0 trim0src 0 0 vddd vddd trim0 sky130_fd_sc_hd__buf_2

* bias at the middle of the tuning range, its ring bias loaded as the ring's starvers load it
.subckt pumpcopy vdda up upb dn dnb trim4 trim3 trim2 trim1 trim0 high low vcp
vctrl vctrl 0 0.85
xbias vdda 0 high vctrl low high iref vbp vbn vpark sapsyn_bias
cvbpload vbp vdda 1p
cvbnload vbn 0 1p
xcp vdda 0 up upb dn dnb iref trim4 trim3 trim2 trim1 trim0 low vpark vcp sapsyn_cp
.ends pumpcopy

* each copy into the held vcp through its own ammeter, the held voltage written by the bench
xup vdda high low low high trim4 trim3 trim2 trim1 trim0 high low vcpup pumpcopy
xdown vdda low high high low trim4 trim3 trim2 trim1 trim0 high low vcpdown pumpcopy
xoff vdda low high low high trim4 trim3 trim2 trim1 trim0 high low vcpoff pumpcopy
vvcpup vcpup vcpheld 0
vvcpdown vcpdown vcpheld 0
vvcpoff vcpoff vcpheld 0
.save v(vcpheld) i(vvcpup) i(vvcpdown) i(vvcpoff)
