* sapsyn detector and pump, one comparison a slot into a held vcp
vana vdda 0 {vdd}
vdig vddd 0 {vdd}

* reference and divided clock through kit buffers, sources written by the bench
xbref refsrc 0 0 vddd vddd ref sky130_fd_sc_hd__buf_2
xbfb fbsrc 0 0 vddd vddd fb sky130_fd_sc_hd__buf_2

* trim and static controls through kit buffers, trim set by alter
vtrim4src trim4src 0 {vdd}
vtrim3src trim3src 0 0
vtrim2src trim2src 0 0
vtrim1src trim1src 0 0
vtrim0src trim0src 0 {vdd}
vhighsrc highsrc 0 {vdd}
vlowsrc lowsrc 0 0
xbtrim4 trim4src 0 0 vddd vddd trim4 sky130_fd_sc_hd__buf_2
xbtrim3 trim3src 0 0 vddd vddd trim3 sky130_fd_sc_hd__buf_2
xbtrim2 trim2src 0 0 vddd vddd trim2 sky130_fd_sc_hd__buf_2
xbtrim1 trim1src 0 0 vddd vddd trim1 sky130_fd_sc_hd__buf_2
xbtrim0 trim0src 0 0 vddd vddd trim0 sky130_fd_sc_hd__buf_2
xbhigh highsrc 0 0 vddd vddd high sky130_fd_sc_hd__buf_2
xblow lowsrc 0 0 vddd vddd low sky130_fd_sc_hd__buf_2

* detector, its monitor outputs loaded by the logic's input buffers
xpfd vdda 0 ref fb up upb dn dnb upm dnm sapsyn_pfd
xbupm upm 0 0 vddd vddd upmload sky130_fd_sc_hd__buf_2
xbdnm dnm 0 0 vddd vddd dnmload sky130_fd_sc_hd__buf_2

* bias and pump into a held vcp
vctrl vctrl 0 0.85
xbias vdda 0 high vctrl low high iref vbp vbn vpark sapsyn_bias
cvbpload vbp vdda 1p
cvbnload vbn 0 1p
vvcp vcp 0 0.85
xcp vdda 0 up upb dn dnb iref trim4 trim3 trim2 trim1 trim0 low vpark vcp sapsyn_cp

* detector idle
.ic v(xpfd.upn)={vdd} v(xpfd.dnn)={vdd}
.save i(vvcp) v(up) v(dn) v(ref) v(fb)
