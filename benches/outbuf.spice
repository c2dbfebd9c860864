sapsyn_outbuf gating, 1.2 GHz input with en toggled across every phase of its period
.include ../spice/sapsyn_outbuf.spice
.include ../spice/sapsyn_retime.spice

.param fck=1.2e9
.param tck={1/fck}
.param steady={24*tck}
.param events=48
.param toggle={8*tck + tck/events}
.param pause={steady + events*toggle}
.param held={6*toggle + 6*tck}
.csparam stop={pause + held + 12n}

vsupply vdd 0 {vdd}
vbuffer vbuffer 0 {vdd}
vlow low 0 0

* clock with 60 ps edges through a copy of the ring's output stage
vclock tap 0 pulse(0 {vdd} 0 60p 60p {tck/2 - 60p} {tck})
xckn ck tap 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckp ck tap vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cck ck 0 20f

* ck's other load
xretime vdd 0 ck low fb sapsyn_retime

* en high through the steady run, then low for four periods in every toggle
* each toggle is 1/48 of a period longer than eight periods, so the en edges walk across the input period
* a pause of 45 ns with en low follows, long enough for the buffer to drop live, with three en glitches
* of 70 ps in it, and the sweep goes on after it
vsweep sweep 0 pulse({vdd} 0 {steady} 50p 50p {4*tck} {toggle})
vpause pausing 0 pulse({vdd} 0 {pause} 50p 50p {held} 1)
vglitch glitch 0 pulse(0 {vdd} {pause + 15n} 30p 30p 70p 10.3n)
benlevel enlevel 0 v={max(v(sweep)*v(pausing)/vdd, v(glitch))}
xen enlevel 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

xdut vbuffer 0 en ck clk_out sapsyn_outbuf
cload clk_out 0 0.2p

.options method=trap
.save v(ck) v(en) v(clk_out) i(vbuffer) v(xdut.live)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 4 ps steps, about 200 a period
tran 4p $&stop 0 4p
wrdata outbuf.txt v(ck) v(en) v(clk_out) i(vbuffer) v(xdut.live)
.endc
.end
