sapsyn_lf filter bench, elements and the pump current times R1
.include ../spice/sapsyn_lf.spice
.include ../spice/sapsyn_bias.spice
.include ../spice/sapsyn_cp.spice

.csparam supply={vdd}

vsup vdd 0 {vdd}
vgnd vss 0 0

* vctrl held at its middle, so the vctrl current gives r3 alone
vheld vcpheld 0 dc 0.85 ac 1
xheld vcpheld vctrlheld vss sapsyn_lf
vvctrlheld vctrlheld 0 dc 0.85

* vctrl on the v-to-i input, so its response gives c3 with the gate
vloaded vcploaded 0 dc 0.85 ac 1
xloaded vcploaded vctrlloaded vss sapsyn_lf

* bias enabled, park at 0.85 V
ven en 0 {vdd}
vsel1 sel1 0 0
vsel0 sel0 0 {vdd}
xbias vdd vss en vctrlloaded sel1 sel0 irefout vbp vbn vpark sapsyn_bias
cvbp vbp vdd 1p
cvbn vbn vss 1p
vsense irefout iref 0

* pump at code 17 on its own reference, output held at 0.85 V
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 {vdd}
vpark park 0 0
xpump vdd vss up upb dn dnb iref trim4 trim3 trim2 trim1 trim0 park vpark vcp sapsyn_cp
vvcp vcp 0 0.85

.control
set num_threads=1
let iref = -1
let up_current = -1
let down_current = -1
let r1 = -1
let r3 = -1
let c1 = -1
let c2 = -1
let c3 = -1
let good = 1

* pump halves one at a time
destroy all
alter vup dc = $&supply
alter vupb dc = 0
op
let const.iref = i(vsense)
let const.up_current = i(vvcp)
destroy all
alter vup dc = 0
alter vupb dc = $&supply
alter vdn dc = $&supply
alter vdnb dc = 0
op
let const.down_current = -i(vvcp)
setplot const
let good = good*(iref gt 0)*(up_current gt 0)*(down_current gt 0)
let icp = (up_current + down_current)/2

* r1 from the real part of the current into the held copy, near the zero
* c2, the resistors' body capacitance and the mim series resistance add well under 0.1 % to it there
let zero_omega = 2*pi*200e3
destroy all
ac lin 1 200k 200k
let branch = -i(vheld) - i(vvctrlheld)
let drop = v(vcpheld) - v(xheld.zero)
let const.r1 = real(drop)/real(branch)
let const.r3 = real(v(vcpheld)/i(vvctrlheld))
let const.c1 = imag(drop/const.r1/v(xheld.zero))/const.zero_omega
let const.c2 = imag((branch - drop/const.r1)/v(vcpheld))/const.zero_omega
setplot const
let good = good*(r1 gt 0)*(r3 gt 0)*(c1 gt 0)*(c2 gt 0)

* c3 from the loaded response near the third pole
let pole_omega = 2*pi*10e6
destroy all
ac lin 1 10meg 10meg
let const.c3 = imag(v(vcploaded)/v(vctrlloaded))/(const.pole_omega*const.r3)
setplot const
let good = good*(c3 gt 0)

if good eq 1
  let icp_r1_v = icp*r1
  let iref_r1_mv = iref*r1*1e3
  let iref_ua = iref*1e6
  let icp17_ua = icp*1e6
  let r1_kohm = r1*1e-3
  let r3_kohm = r3*1e-3
  let c1_pf = c1*1e12
  let c2_pf = c2*1e12
  let c3_pf = c3*1e12
  let zero_khz = 1/(2*pi*r1*c1)*1e-3
  let pole3_mhz = 1/(2*pi*r3*c3)*1e-6
  echo "icp_r1_v = $&icp_r1_v"
  echo "iref_r1_mv = $&iref_r1_mv"
  echo "iref_ua = $&iref_ua"
  echo "icp17_ua = $&icp17_ua"
  echo "r1_kohm = $&r1_kohm"
  echo "c1_pf = $&c1_pf"
  echo "c2_pf = $&c2_pf"
  echo "r3_kohm = $&r3_kohm"
  echo "c3_pf = $&c3_pf"
  echo "zero_khz = $&zero_khz"
  echo "pole3_mhz = $&pole3_mhz"
else
  echo "filter bench: an analysis or a measure failed, no figures printed"
  quit 1
end
.endc
.end
