* sapsyn oscillator tuning curves, every band at five control voltages
.include ../spice/sapsyn_bias.spice
.include ../spice/sapsyn_vco.spice

.param bit0=0 bit1=0 bit2=0 bit3=0 point=2
.param vcontrol={point==0 ? 0.35 : point==1 ? 0.45 : point==2 ? 0.85 : point==3 ? 1.25 : vdd-0.35}

* supplies, bias and oscillator on their own supply
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en vctrl sel1 sel0 iref vbp vbn vpark sapsyn_bias
xvco vdd 0 en vbp vbn band3 band2 band1 band0 ck sapsyn_vco

* control voltage through the filter's output resistance
vcontrol vsource 0 {vcontrol}
rcontrol vsource vctrl 4k

* band code and park select through kit buffers
vbit0 code0 0 {bit0*vdd}
vbit1 code1 0 {bit1*vdd}
vbit2 code2 0 {bit2*vdd}
vbit3 code3 0 {bit3*vdd}
xbuf0 code0 0 0 vlogic vlogic band0 sky130_fd_sc_hd__buf_1
xbuf1 code1 0 0 vlogic vlogic band1 sky130_fd_sc_hd__buf_1
xbuf2 code2 0 0 vlogic vlogic band2 sky130_fd_sc_hd__buf_1
xbuf3 code3 0 0 vlogic vlogic band3 sky130_fd_sc_hd__buf_1
xbufsel1 0 0 0 vlogic vlogic sel1 sky130_fd_sc_hd__buf_1
xbufsel0 vlogic 0 0 vlogic vlogic sel0 sky130_fd_sc_hd__buf_1

* loads: pump diode, filter, divider, retime and output buffer inputs
xpumpdiode iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpark vpark 0 80p
cck ck 0 25f
xckload ck 0 0 vlogic vlogic ckload sky130_fd_sc_hd__inv_2

* start the ring away from its balance point
.ic v(xvco.r1)=0

.control
set num_threads=1
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $band
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  let fbound = 2.1e9/(1 + 0.16*code)
  let fstart = 0.35*fbound
  set fboundv = "$&fbound"
  set flastv = "$&fstart"
  foreach k 0 1 2 3 4
    alterparam point = $k
    reset
    let tstep = 1/(50*$fboundv)
    let tstop = 18/$flastv
    tran $&tstep $&tstop 0 $&tstep
    let tfirst = -1
    let tlast = -1
    let iavg = 0
    meas tran tfirst when v(ck)=0.9 rise=8
    meas tran tlast when v(ck)=0.9 rise=16
    if tfirst > 0 & tlast > tfirst
      let freq = 8/(tlast - tfirst)
      if freq < $fboundv
        echo f_b{$band}_v{$k} = $&freq
      else
        echo error: f_b{$band}_v{$k} under 50 steps a cycle
      end
      let grow = 1.4
      if $k = 0
        let grow = 1.15
      end
      if $k = 3
        let grow = 1.2
      end
      let fnext = grow*freq
      set flastv = "$&freq"
      set fboundv = "$&fnext"
      if $band = 7 & $k = 2
        let isupply = -i(vdd)
        meas tran iavg avg isupply from=$&tfirst to=$&tlast
        if iavg > 0
          let idd = iavg*1e6
          echo idd_ua = $&idd
        end
      end
    else
      echo error: f_b{$band}_v{$k} not measured
    end
    destroy all
  end
end
.endc
.end
