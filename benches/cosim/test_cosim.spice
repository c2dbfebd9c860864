sapsyn modulator co-simulation through d_cosim

.param vdd=1.8

* supply and clocks
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_source clk_div 50
vrst rst_source 0 pwl(0 0 25n 0 25.1n {vdd})
rrst rst_source rst_n 50

* modulator in icarus
* the path is relative to the working folder. build the file first, because
* ngspice can hang rather than stop when it is missing
.model to_logic adc_bridge(in_low=0.7 in_high=1.1 rise_delay=10p fall_delay=10p)
.model modulator d_cosim simulation="ivlng" sim_args=["build/cosim/sapsyn_mash.vvp"] delay=100p
.model to_level dac_bridge(out_low=0 out_high={vdd} out_undef=0.9 input_load=1f t_rise=100p t_fall=100p)
aclk [clk_div rst_n] [clk_logic rst_logic] to_logic
amash [clk_logic rst_logic] [r5 r4 r3 r2 r1 r0] modulator
aratio [r5 r4 r3 r2 r1 r0] [ratio5 ratio4 ratio3 ratio2 ratio1 ratio0] to_level
cload5 ratio5 0 5f
cload4 ratio4 0 5f
cload3 ratio3 0 5f
cload2 ratio2 0 5f
cload1 ratio1 0 5f
cload0 ratio0 0 5f

.control
set num_threads=1
tran 0.1n 700n
linearize v(ratio5) v(ratio4) v(ratio3) v(ratio2) v(ratio1) v(ratio0)

* one sample mid-way through every divider cycle
let word = 32 * (v(ratio5) gt 0.9) + 16 * (v(ratio4) gt 0.9) + 8 * (v(ratio3) gt 0.9) + 4 * (v(ratio2) gt 0.9) + 2 * (v(ratio1) gt 0.9) + (v(ratio0) gt 0.9)
let step = time[1] - time[0]
let reset_index = floor(20n / step + 0.5)
let reset_ratio = word[reset_index]
echo "ratio_reset = $&reset_ratio"
let k = 0
while k < 32
  let index = floor((40n + k * 20n) / step + 0.5)
  let value = word[index]
  echo "ratio_$&k = $&value"
  let k = k + 1
end
.endc

.end
