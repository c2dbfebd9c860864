* sapsyn filter for the .ac fit: one copy with vctrl held, one loaded by the v-to-i input
vana vdda 0 {vdd}
vdig vddd 0 {vdd}

* vctrl held at its middle, so the vctrl current gives r3 alone
vheld vcpheld 0 dc 0.85 ac 1
xlfheld vcpheld vctrlheld 0 sapsyn_lf
vvctrlheld vctrlheld 0 dc 0.85

* vctrl left to the v-to-i input, so its response gives c3 with the gate
vloaded vcploaded 0 dc 0.85 ac 1
xlfloaded vcploaded vctrlloaded 0 sapsyn_lf
vhighsrc highsrc 0 {vdd}
vlowsrc lowsrc 0 0
xbhigh highsrc 0 0 vddd vddd high sky130_fd_sc_hd__buf_2
xblow lowsrc 0 0 vddd vddd low sky130_fd_sc_hd__buf_2
xbias vdda 0 high vctrlloaded low high iref vbp vbn vpark sapsyn_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cvbpload vbp vdda 1p
cvbnload vbn 0 1p
