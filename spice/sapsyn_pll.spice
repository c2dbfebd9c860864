* sapsyn synthesiser, analog blocks connected
.subckt sapsyn_pll vdd vss ref ratio5 ratio4 ratio3 ratio2 ratio1 ratio0
+ band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 park park_sel1 park_sel0
+ en_bias en_vco en_out fb upm dnm clk_out

* detector and pump
xpfd vdd vss ref fb up upb dn dnb upm dnm sapsyn_pfd
xcp vdd vss up upb dn dnb iref trim4 trim3 trim2 trim1 trim0 park vpark vcp sapsyn_cp
xlf vcp vctrl vss sapsyn_lf

* bias and oscillator
xbias vdd vss en_bias vctrl park_sel1 park_sel0 iref vbp vbn vpark sapsyn_bias
xvco vdd vss en_vco vbp vbn band3 band2 band1 band0 ck sapsyn_vco

* feedback path
xmmd vdd vss ck ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 mod sapsyn_mmd
xretime vdd vss ck mod fb sapsyn_retime

* output
xoutbuf vdd vss en_out ck clk_out sapsyn_outbuf
.ends sapsyn_pll
