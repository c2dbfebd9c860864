sapsyn_cp pump bench
.include ../spice/sapsyn_cp.spice

.csparam supply={vdd}

vsup vdd 0 {vdd}
vgnd vss 0 0

* pump controls through kit cells
vup up_level 0 dc 0 pwl(0 0 20n 0 20.05n {vdd} 20.25n {vdd} 20.3n 0 40n 0 40.05n {vdd} 41.05n {vdd} 41.1n 0)
vupb upb_level 0 dc {vdd} pwl(0 {vdd} 20n {vdd} 20.05n 0 20.25n 0 20.3n {vdd} 40n {vdd} 40.05n 0 41.05n 0 41.1n {vdd})
vdn dn_level 0 dc 0 pwl(0 0 20n 0 20.05n {vdd} 20.25n {vdd} 20.3n 0 50n 0 50.05n {vdd} 51.05n {vdd} 51.1n 0)
vdnb dnb_level 0 dc {vdd} pwl(0 {vdd} 20n {vdd} 20.05n 0 20.25n 0 20.3n {vdd} 50n {vdd} 50.05n 0 51.05n 0 51.1n {vdd})
xup_buf up_level vss vss vdd vdd up sky130_fd_sc_hd__buf_1
xupb_buf upb_level vss vss vdd vdd upb sky130_fd_sc_hd__buf_1
xdn_buf dn_level vss vss vdd vdd dn sky130_fd_sc_hd__buf_1
xdnb_buf dnb_level vss vss vdd vdd dnb sky130_fd_sc_hd__buf_1
vtrim4 trim4_level 0 {vdd}
vtrim3 trim3_level 0 0
vtrim2 trim2_level 0 0
vtrim1 trim1_level 0 0
vtrim0 trim0_level 0 {vdd}
vpark park_level 0 0
xtrim4 trim4_level vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_1
xtrim3 trim3_level vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_1
xtrim2 trim2_level vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_1
xtrim1 trim1_level vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_1
xtrim0 trim0_level vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_1
xpark park_level vss vss vdd vdd park sky130_fd_sc_hd__buf_1

* bias current stands in for sapsyn_bias
iref vdd iref 10u
vvpark vpark 0 0.85
vvcp vcp 0 0.85

xdut vdd vss up upb dn dnb iref trim4 trim3 trim2 trim1 trim0 park vpark vcp sapsyn_cp

* Under the header's hspice compatibility ngspice solves every point of a dc sweep from cold, with gmin
* stepping, unless the circuit holds an event-driven instance. With this bridge, which drives nothing,
* each point starts from the last. Its input is held low so that its output never changes, because an
* output event makes the transient's operating point iterate again and moves the pulse-pair charge.
awarm [vss] [warm] warm_bridge
.model warm_bridge adc_bridge(in_low=0.5 in_high=1.3)

.control
let low = 0.35
let high = supply - 0.35
let points = floor((high - low)/0.01 + 0.5) + 1
let up_current = vector(points)*0 - 1
let down_current = vector(points)*0 - 1
let control = vector(points)*0 - 1
let up_trim = -1
let down_trim = -1
let trim_current = vector(32)*0 - 1
let mismatch_code = vector(3)*0 - 1
let mismatch_wide_code = vector(3)*0 - 1
let pair_charge = 1
let up_on = -1
let down_on = -1
let good = 1

* tolerances outside the vcp sweeps, the header's or else ngspice's defaults
set loose_reltol = 1e-3
set loose_vntol = 1e-6
if $?reltol
  set loose_reltol = $reltol
end
if $?vntol
  set loose_vntol = $vntol
end

* trim sweep at vcp 0.85, and up and down currents over vcp at codes 0, 17 and 31
let swept = 0
let code = 0
while code < 32
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alter vtrim4 dc = bit4*supply
  alter vtrim3 dc = bit3*supply
  alter vtrim2 dc = bit2*supply
  alter vtrim1 dc = bit1*supply
  alter vtrim0 dc = bit0*supply
  destroy all
  alter vup dc = $&supply
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $&supply
  op
  let const.up_trim = i(vvcp)
  destroy all
  alter vup dc = 0
  alter vupb dc = $&supply
  alter vdn dc = $&supply
  alter vdnb dc = 0
  op
  let const.down_trim = -i(vvcp)
  setplot const
  let good = good*(up_trim gt 0)*(down_trim gt 0)
  let trim_current[code] = (up_trim + down_trim)/2
  let up_trim = -1
  let down_trim = -1

  if (code eq 0) | (code eq 17) | (code eq 31)
    destroy all
    alter vup dc = $&supply
    alter vupb dc = 0
    alter vdn dc = 0
    alter vdnb dc = $&supply
    * a point started from the last stops after fewer iterations than a cold start, so the sweeps
    * tighten reltol and vntol to settle the currents to the digits that a cold start gives
    option reltol=1e-5 vntol=1e-8
    dc vvcp $&low $&high 0.01
    let const.up_current = i(vvcp)
    let const.control = v(vcp)
    destroy all
    alter vup dc = 0
    alter vupb dc = $&supply
    alter vdn dc = $&supply
    alter vdnb dc = 0
    dc vvcp $&low $&high 0.01
    let const.down_current = -i(vvcp)
    option reltol=$loose_reltol vntol=$loose_vntol
    setplot const
    let good = good*(length(up_current) eq points)*(length(down_current) eq points)
    let middle = (control gt 0.8499)*(control lt 0.8501)
    let inner = (control gt 0.4499)*(control lt 1.2501)
    let good = good*(mean(middle)*length(middle) eq 1)*(vecmin(up_current) gt 0)*(vecmin(down_current) gt 0)
    let icp_mid = mean((up_current + down_current)/2*middle)/mean(middle)
    let mismatch = abs(up_current - down_current)/icp_mid*100
    let mismatch_code[swept] = vecmax(mismatch*inner)
    let mismatch_wide_code[swept] = vecmax(mismatch)
    let up_current = vector(points)*0 - 1
    let down_current = vector(points)*0 - 1
    let control = vector(points)*0 - 1
    let swept = swept + 1
  end
  let code = code + 1
end
let good = good*(swept eq 3)*(vecmin(trim_current) gt 0)
let step = vector(31)
let index = 0
while index < 31
  let step[index] = (trim_current[index + 1]/trim_current[index] - 1)*100
  let index = index + 1
end
alter vtrim4 dc = $&supply
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = $&supply

* pulse pair, then one sided pulses, at code 17
alter vup dc = 0
alter vupb dc = $&supply
alter vdn dc = 0
alter vdnb dc = $&supply
let half = supply/2
let rise_target = 0.9*trim_current[17]
let fall_target = -0.9*trim_current[17]
set half = $&half
set rise_target = $&rise_target
set fall_target = $&fall_target
destroy all
tran 5p 60n
meas tran pair_charge integ i(vvcp) from=19n to=35n
meas tran up_on trig v(upb) val=$half fall=1 td=39n targ i(vvcp) val=$rise_target rise=1 td=39n
meas tran down_on trig v(dn) val=$half rise=1 td=49n targ i(vvcp) val=$fall_target fall=1 td=49n
let const.pair_charge = pair_charge
let const.up_on = up_on
let const.down_on = down_on
setplot const
let good = good*(up_on gt 0)*(down_on gt 0)*(abs(pair_charge) lt 1e-12)

* the row takes the worst of the three codes
if good eq 1
  let mismatch_pct = vecmax(mismatch_code)
  let mismatch_wide_pct = vecmax(mismatch_wide_code)
  let mismatch_code0_pct = mismatch_code[0]
  let mismatch_code17_pct = mismatch_code[1]
  let mismatch_code31_pct = mismatch_code[2]
  let icp17_ua = trim_current[17]*1e6
  let icp_min_ua = trim_current[0]*1e6
  let icp_max_ua = trim_current[31]*1e6
  let trim_step_min_pct = vecmin(step)
  let trim_step_max_pct = vecmax(step)
  let pair_charge_fc = pair_charge*1e15
  let turn_on_up_ps = up_on*1e12
  let turn_on_down_ps = down_on*1e12
  echo "mismatch_pct = $&mismatch_pct"
  echo "mismatch_wide_pct = $&mismatch_wide_pct"
  echo "mismatch_code17_pct = $&mismatch_code17_pct"
  echo "mismatch_code0_pct = $&mismatch_code0_pct"
  echo "mismatch_code31_pct = $&mismatch_code31_pct"
  echo "icp17_ua = $&icp17_ua"
  echo "icp_min_ua = $&icp_min_ua"
  echo "icp_max_ua = $&icp_max_ua"
  echo "trim_step_min_pct = $&trim_step_min_pct"
  echo "trim_step_max_pct = $&trim_step_max_pct"
  echo "pair_charge_fc = $&pair_charge_fc"
  echo "turn_on_up_ps = $&turn_on_up_ps"
  echo "turn_on_down_ps = $&turn_on_down_ps"
else
  echo "pump bench: an analysis or a measure failed, no figures printed"
  quit 1
end
.endc
.end
