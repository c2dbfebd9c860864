# sapsyn

sapsyn is a spread-spectrum fractional-N clock generator for the general clocks of a system on chip, designed at transistor level in SKY130. It makes 0.6 to 1.2 GHz from a 50 MHz crystal reference at 1.8 V ±5 % from −40 to 125 °C. An 18-bit MASH 1-1-1-1 modulator, whose first accumulator starts from an odd seed, sets the divider's instantaneous ratio, so fractional spurs are suppressed without dither. A triangle profile adds 0.5 % down-spread, and the control logic calibrates the loop by itself: it searches the band, measures the oscillator's gain, trims the pump current and watches lock.

The analog blocks are hand-written ngspice subcircuits in `spice/`, one block a file. The control logic is synthesisable SystemVerilog in `rtl/`, with its cocotb testbench in `tb/`. The reference modulator, the sampled loop model and the measurements are Python in `model/`, and the benches are in `benches/`.

```
ref 50 MHz -> [kit buffer] -> pfd -> up/dn -> cp -> vcp -> lf -> vctrl -> bias (V-to-I) -> vbp/vbn -> vco -> ck -> outbuf -> clk_out (0.2 pF)
                               ^                                                                        |
                               +------ fb <- retime <- mmd (ratio 5..32) <-----------------------------+
                                                 |          ^ ratio[5:0]
                                                 +- clk_div -> sapsyn_ctrl: modulator, triangle, sequencer, band search, trim, lock, registers
```

## Results

Every row of the specification, with its figure at tt, ss and ff, its limit, margin and source, is in `doc/datasheet.rst`, which `make datasheet` generates from the runs recorded in `runs/`. `runs/values.csv` and `runs/values_vco.csv` hold every figure of `signoff run signoff/sapsyn.toml` and `signoff run signoff/sapsyn_vco.toml` in the run of `.ci/run` on a clean clone at the end of this work (`make record-values`), at the commit that their first lines name. The ring oscillator is simulated from its layout, extracted by Magic with capacitance only ("extracted ring"); every other block is a schematic with junction areas and estimated wire loads, so the blocks and loop bench figures mix the two. "Model" means the sampled loop model fitted from that corner's own blocks bench run, and its jitter is an estimate from simulated device noise. The verdicts are SIGNOFF OPEN for the synthesiser and SIGNOFF PASS for the drawn ring.

One row misses its limit and stands in `signoff/pending` with its reason:

| Row | Limit | Best figure | Source |
|---|---|---|---|
| jitter_integer | at most 12 ps | 31.4 ps at tt, 32.0 at ss, 34.4 at ff | model estimate from device noise, blocks bench |

The loop bench's other figures in that run:

| Figure | tt | ss | ff |
|---|---|---|---|
| band, trim | 2, 15 | 0, 19 | 6, 11 |
| settle_us, transistors and model | 1.188, 1.205 | 1.161, 1.125 | 1.167, 1.166 |
| overshoot_pct, transistors and model | 13.8, 12.8 | 12.0, 10.7 | 16.4, 15.4 |
| residual_rms_ps, transistors and model | 14.0, 14.8 | 12.2, 10.0 | 22.4, 21.6 |
| power_analog_mw (ten-cycle transistor run) | 4.95 | 4.09 | 6.10 |
| run_minutes | 23.2 | 21.2 | 25.9 |

The settling and residual figures come from noiseless runs, with the modulator's quantisation as their only disturbance, and are not random jitter.

The integer jitter is still set by the V-to-I converter, where about half of its part is the vbn bias diode's flicker (blocks bench, model estimate from device noise of the extracted ring and the schematic V-to-I); the ring itself sits at −95.7 dBc/Hz at 1 MHz at tt. Three changes to the bias, each recorded in `doc/failures.rst`, reached 20.5 ps at best in scratch runs, and the re-centred ring's doubled bias diodes gave 2.6 dB less of their noise, so the row stays in `signoff/pending`.

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and in CI. `signoff run signoff/sapsyn.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits in `signoff/sapsyn.limits.toml`, an unchanged copy of the locked limits, and to the project's own drift rows in `signoff/sapsyn.toml`. Its flow bench hardens the logic with the stock OpenROAD flow and reports routing, slack, the derate, the clock periods and the logic's power. It also plants three faults in copies of the project: R1 at half its length (caught by bandwidth in the blocks bench), a pump down source of the wrong width (pump_mismatch) and a reversed trim comparison in the logic (logic_bench). `signoff run signoff/sapsyn_vco.toml` judges the drawn ring alone (DRC, LVS, extraction, ring_band_high at every corner and the layout fault). The last line of each run gives its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

The release check, `signoff run signoff/sapsyn.toml --release`, was run once, on a clean clone at commit 1894c44 with four cores. Its last line was:

```
SIGNOFF FAIL sapsyn (not signed off): 3 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt
```

Under the release bars an open row fails. Two rows failed in that run: jitter_integer (31.5 to 34.4 ps against 12 ps, a model estimate from device noise), which three recorded attempts on the V-to-I converter did not bring within its limit and which stays printed as unmet, and setup_slack (−2.27 ns at the slow view), which the prefix adders of 9d3c17b have met since (0.19 ns). The goal power_total_mw read 8.64 mW against 14 mW in that run.

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 °C | typical |
| ss | ss | 1.71 V | 125 °C | high |
| ff | ff | 1.89 V | −40 °C | low |

CI (`bash .ci/run` on a clean clone with an empty HOME and a copy of the shared folder beside it, on this 8-core machine, at commit a45657f) exited 0 after 44.8 minutes of wall time and 251 core-minutes. The wall time is within the 45 minutes, but the core time is over the 200 core-minutes that keep CI inside its limit on a 2-core machine, and this stands in `signoff/pending` (ci_core_time). The flow bench takes about 46 core-minutes of it. The benches' minutes a corner in that run, with every bench and corner running side by side:

| Bench | tt | ss | ff |
|---|---|---|---|
| loop (wall, up to three ngspice processes) | 23.2 | 21.2 | 25.9 |
| blocks (core-minutes, as the bench prints them) | 11.7 | 12.1 | 13.2 |
| drift (core-minutes, as the bench prints them) | 6.0 | 4.8 | 7.1 |

The spec phase took 28.8 minutes, with the flow bench and the loop bench the longest, and the three faults of `signoff/sapsyn.toml` 14.1 minutes after it (the bandwidth fault reruns the blocks bench at every corner). The ring's DRC, LVS, extraction, ring bench and layout fault took about half a minute before them. Run alone, the blocks bench took 10.0 core-minutes at tt on a loaded machine, the loop bench 17.8 and the flow 46.1 on two cores.

## Set-up

Two commands do all the set-up on a fresh machine with the design tools (ngspice, Icarus Verilog, Yosys, Magic, netgen and `signoff`):

```
make loop         # the transistor loop at the typical corner, its figures and the lock-transient plot
make check        # what CI runs: build, tests, signoff run
```

Both make a virtual environment in `.venv` with the pinned packages of `requirements.txt` when it is missing. CI runs `bash .ci/run`, which installs any missing system package with apt, runs `make check`, and prints its wall time and core-minutes. `make check` compiles the co-simulated modulator, draws the ring's layout, runs the tests in `tests/`, runs `signoff run` on `signoff/sapsyn_vco.toml` and `signoff/sapsyn.toml`, prints `signoff/pending`, and fails when either verdict is FAIL or ERROR. Other targets: `make layout`, `make ring`, `make blocks`, `make drift`, `make tuning`, `make pump`, `make divider` (one bench at `CORNER=tt`, `ss` or `ff`), `make logic`, `make mash`, `make fit` (the blocks bench's fit at tt into `runs/`), `make coldstart N=18.5`, `make model-figures`, `make trim-calibrate` and `make plots`.

## Control logic

sapsyn_ctrl runs its sequencer, band search, trim, lock detector and registers on clk_ref, and its modulator, triangle and ratio register on clk_div. Words cross to clk_div through a toggle handshake with two-flop synchronisers, and the divided-clock edge count comes back in Gray code. The ratio is presented one divider cycle ahead, and the divider takes it into its own register on its output edge.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0x00 | CTRL | 0 enable, 1 fractional, 2 spread, 3 recalibrate (pulse, reads 0), 4 relock, 5 dither, 6 third order, 7 centre spread | 0 |
| 0x04 | NDIV | 23:0, N in 6.18 fixed point, 12 to 24 | 24.0 |
| 0x08 | SEED | 17:0, first-stage seed, bit 0 reads 1 | 1 |
| 0x0C | SSC_STEP | 9:0, triangle step in 2^-18 a cycle; every NDIV write sets round(NDIV / 160000), which gives 0.5 % of N | 39 |
| 0x10 | STATUS | 0 locked, 1 lol (sticky, write 1 to clear), 2 cal_fail, 3 cfg_err, 7:4 state, 11:8 band, 16:12 trim, 28:17 gain-count difference | 0 |

The APB port answers in one cycle (pready is always 1). cfg_err reflects the last write to CTRL, NDIV or SSC_STEP, and a rejected write changes nothing. A write is rejected for N outside 12 to 24, or for a fraction, spread, dither or the third order in integer mode. Down-spread is rejected with N below 12.08 or with a step that would take N below 12. Centre spread is rejected when an end of its triangle (N ± 400 × SSC_STEP, in 2^-18) leaves 12 to 24, so with the step that an NDIV write sets it accepts NDIV from 3,153,728 to 6,275,856 (0.6015 to 1.1970 GHz). A written NDIV and the step derived from it are registered one clk_ref cycle after the write, so the next APB access sees both. NDIV, SSC_STEP and every mode bit take effect together at the top of the triangle, where the modulator also reloads SEED. The state codes are 0 idle, 1 bias, 2 load, 3 search, 4 neighbour, 5 gain low, 6 gain high, 7 trim, 8 close, 9 track and 10 fail.

Start-up after enable:

| Step | Action |
|---|---|
| Bias | en_bias, en_vco, park at 0.85 V, 2 µs |
| Load | the word is loaded into the clk_div domain, and the first count waits for its acknowledgement |
| Search | successive approximation over the 4 band bits at 0.85 V, W = 64, then the neighbouring band, keeping the nearer count |
| Gain | counts over W = 256 at 0.45 V and 1.25 V, each window opened on a clk_div edge |
| Trim | trim = 17 + round(ln(D_REF / D) / ln 1.0347) from the count difference D, clamped to 0 to 31 (`model/trim_law.py`, whose generated table is `rtl/sapsyn_trim_table.svh`) |
| Close | park moved back to 0.85 V, then released with the pump on |
| Track | lock after 4 windows of 32 cycles that each count 32 ± 1 with upm and dnm low at every falling clk_ref edge |

During the counts the modulator is held at the integer part of N, and the counts are compared against the whole word, so the modulator's wander does not move the band choice. A target outside the chosen band's two gain counts, a clamped trim, or a clk_div domain that does not acknowledge a load within 250 cycles sets cal_fail and leaves the loop parked. Loss of lock (a window off by 2 or more, or the phase window missed 4 times) sets lol, and with relock set the sequencer starts again from the band search.

The logic bench (`benches/logic.py`, 27 cases in `tb/cases.py`) runs the RTL in Icarus under cocotb around the model's plant (`model/plant.py`), fitted at tt from the recorded fit `runs/fit_tt.json`. The plant takes one sample a reference cycle, and the harness makes clk_div from the oscillator frequency and the ratio the RTL presents. The cases cover cold starts at N = 12.08, 18.5 and 23.75 with spread on and off, each end band and a target between two bands, targets beyond every band (cal_fail), a word rewritten at the bottom of the triangle, illegal words, a written seed, recalibration with spread on, spread and fraction cleared in one write, loss of lock with and without relock, cold starts and illegal words in every later mode, mode bits written at the bottom of the triangle, 2^16 samples of every modulator mode against the exact reference, the 10-bit build's cycle of 2^12, and a reset test that fails on any unknown output. The end-band and beyond-every-band cases scale the fitted ring in the harness, because no legal N lands on band 0 or 15 with the tt fit. In the case that clears spread and fraction together at N = 20, the clock stayed between 0.99557 and 1.00008 GHz (logic bench run in this session). That case counts the cycles of each 400-cycle window and allows 10 oscillator cycles a window beyond 0.995 to 1 GHz, so it accepts 0.9938 to 1.0013 GHz, which is wider than the plan's own bound. The case with a target between two bands takes its N from the fit, 40 % of the way from band 3 towards band 2 at the middle park voltage (N = 21.6 with the recorded tt fit), because the re-centred ring moved the bands away from the fixed N = 21.9 that the case used before. Lock times in the logic bench, from the enabling write, were 26.0 to 27.2 µs in every cold start (model, `make logic` on the recorded tt fit of the extracted ring).

### Modulator modes

| CTRL bit | Mode | Output | Legal with |
|---|---|---|---|
| none | MASH 1-1-1-1 | −7 to +8 | fractional mode |
| 5 | dither | −7 to +8 | fractional mode |
| 6 | third order (MASH 1-1-1) | −3 to +4 | fractional mode |
| 7 | centre spread | as its order | spread, both ends within 12 to 24 |

Dither adds the top bit of an 18-bit maximal-length LFSR (x^18 + x^11 + 1, period 262,143) to the first accumulator as its carry-in. The LFSR loads SEED at every load, and SEED's bit 0 reads 1, so the all-zero state never occurs and a written seed gives another repeatable sequence. Dither raises the mean ratio by 131,072/262,143 of an LSB (95 Hz at the output), and the cycle rows hold only without it. The third order holds the fourth accumulator at zero, and an odd word then cycles in 524,288. Centre spread lifts the triangle by half its depth, which gives ±0.25 % about N. The top of the triangle is sent as the word, so the calibration counts there.

| Model at tt (`runs/modes_tt.txt`) | MASH 1-1-1-1 | Dither | Third order |
|---|---|---|---|
| Largest spur over 1,000 words (dBc) | −39.75 | −39.87 | −41.32 |
| Fractional jitter at 1.2 GHz (ps, estimate from device noise) | 34.41 | 34.41 | 33.27 |

Centre spread gains 12.05 dB at 0.604 GHz and 13.29 dB at 0.9 GHz (model at tt). It is not legal at 1.2 GHz, where the top of its triangle would pass N = 24, so this mode does not cover the top of the 0.604 to 1.2 GHz range over which spread_gain is judged for down-spread; it stops at 1.197 GHz. The blocks bench prints the mode figures at every corner without rows, and `make record-modes` records them at tt from the recorded fit. Every mode meets the limits of spur_fractional, jitter_fractional and spread_gain wherever it is legal.

## Loop model

`model/loop.py` is a sampled loop with one sample a reference cycle. Each cycle the pump charge follows the phase error through the detector and pump's measured charge curve, scaled by the trim in use, with the detector's state carried between cycles, and the filter (R1 and C1 in series with C2 at vcp, R3 and C3 to vctrl) responds exactly, from edge to edge. The oscillator follows the fitted tuning table of its band, and the ratios come from the reference modulator and the triangle. Bandwidth and phase margin come from the continuous-time open loop with a half-period sampling delay and the third pole, which gives about 3.5° less margin than the exact sampled loop. Phase noise comes from the closed-loop transfer of each source (`model/noise.py`), the ring's from its impulse sensitivity function and .noise at 24 bias points of its cycle (`benches/noise.py`), and spurs and spread from the spectrum of the output phase and of exp(jφ) (`model/spectra.py`). Every figure of the model is a model estimate, and its jitter comes from simulated device noise.

![phase noise by source at tt](doc/phase_noise_tt.png)

## The blocks bench

`benches/blocks.py` measures every leaf block at the corner that `signoff` gives, writes the corner's fit to its run folder and runs the model and the logic on it. It measures the tuning of all 16 bands with the retime flop, output buffer and 0.2 pF loading the ring, between the pump's measured compliance and 0.45 to 1.25 V (the band rows are taken over the narrower of the two), the divider's highest working frequency on a short ratio list (5, 6, 7, 8, 15, 16, 31, 32, 5) at two or three frequencies, the pump current at every trim code, the detector and pump's charge curve over ±(T_ref − reset delay), the filter's elements from an .ac of sapsyn_lf, and the devices' noise. The model then gives phase margin and bandwidth at every ratio 12 to 24 after the trim the logic would choose, jitter, the largest spur over 1,000 words including near-integer ones, spread gain at carriers from 0.604 to 1.2 GHz, and `tb.coldstart` runs the RTL's cold start around the fit at N = 12.08 and 23.75. `make fit` records the fit at tt as `runs/fit_tt.json`, and `make plots` draws the phase-noise and spectra plots from it.

`benches/drift.py`, the drift bench, holds the two drift rows apart from the blocks bench, because a fault on a model row reruns the blocks bench at every corner and the drift rows do not depend on the model. At the corner's process and supply, it measures every band at the middle park voltage of 0.85 V at −40 and at 125 °C, chooses the band for each target from 0.6 to 1.2 GHz in 10 MHz steps at each extreme as the calibration would, measures the chosen bands at the other extreme across the pump's compliance (measured at the corner's own temperature), and prints the lowest and highest control voltage that holds a target (`make drift CORNER=tt`).

div_margin is the highest frequency ratio that passed, so it is a lower bound with a resolution of about 0.3. The divider bench covers every ratio at 1.2 times the oscillator's expected top.

## The loop bench

`benches/loop.py` runs at each corner. It measures four bands at the middle voltage, picks the band nearest 1.1875 GHz from them, and measures that band across the pump's compliance and at 0.45 and 1.25 V with the bias, retime flop and output buffer loading the ring (and its neighbour too, only when the target lies outside the band); it keeps the measured band that holds the target nearest the middle of its range, and takes the trim from the logic's law. A short run then brings the detector, pump, filter and bias up from a 1 ns supply ramp with initial conditions (latch, dynamic and ring nodes at 0 V, the filter at the measured control voltage), because those nodes have no unique operating point. Two runs start from its node voltages, side by side, at N = 23.75 with the modulator co-simulated in Icarus through d_cosim:

- The settling run keeps the detector, pump, filter and bias as transistors and replaces the oscillator and divider with behavioural models fitted at that corner (a cubic about the operating point of the chosen band, and a counter with the transistor divider's latency), at 10 steps an oscillator cycle. After 250 reference cycles the reference steps by 5 ns, and the run goes on for 120 more. It gives `locked`, `fout_err_ppm`, `settle_us`, `overshoot_pct` and `residual_rms_ps`.
- The transistor run has every block as transistors for ten reference cycles at 50 steps an oscillator cycle. It checks that every divided period has the count that the modulator applied and that each pump correction has the sign of the phase error, and gives `power_analog_mw`.

The reference answers the divider's first divided edges (4 in the transistor run, 12 in the settling run, which also covers the modulator's start), and the checks skip them. The whole transistor loop for 370 reference cycles would take hours a corner (40 ms a time step in the first loop), so the specification's two-run alternative is the bench. The bench's `--whole` option builds that whole run, which has not been run.

The divided clock's phase error is the rising edge of fb less that of ref, each reference cycle, with the modulator's quantisation phase subtracted. `locked` is 1 only when this corrected error stays within ±100 ps of its mean for at least 100 consecutive reference cycles before the step, every divided period in that window has the count that the modulator applied, and the transistor run has no count or sign error. The window is five to seven times the locked residual, which the model predicts from the bench's own fit within 14 % (residual_rms_ps against residual_model_ps). `fout_err_ppm` comes from a least-squares line through the oscillator's edge times over the same window. After the step, `settle_us` is read where the corrected error last leaves ±5 % of the step about its final value, interpolated between reference cycles, and `overshoot_pct` is the peak excursion beyond the final value as a share of the step. The bench then builds its own fit from the chosen band's tuning and its own runs of the pump, charge curve and filter (functions shared with the blocks bench), and the model's step response with the same modulator sequence and the same definitions gives `settle_err_pct` and `overshoot_err_pct`.

![lock transient at tt](doc/lock_transient_tt.png)

## Charge pump

The pump's trim steps its current in equal ratios near 3.5 % about 30 µA at code 17, so the trim law never clamps on a legal word. The pump bench sweeps vcp at codes 0, 17 and 31 and takes mismatch_pct as the worst of the three over 0.45 to 1.25 V, with the range 0.35 V to vdd − 0.35 V printed beside it.

| Pump bench, schematic | mismatch_pct | 0.35 V to vdd − 0.35 V | Icp at code 17 (µA) | code 0 | code 31 | steps (%) |
|---|---|---|---|---|---|---|
| tt | 0.010 | 0.086 | 30.13 | 16.77 | 48.83 | 3.34 to 3.67 |
| ss | 0.041 | 0.095 | 30.14 | 16.78 | 48.82 | 3.34 to 3.67 |
| ff | 0.011 | 0.097 | 30.17 | 16.79 | 48.89 | 3.33 to 3.67 |
| tt, 8 mismatch samples | 0.17 to 1.25 | 0.32 to 1.25 | 29.83 to 30.13 | 16.58 to 16.78 | 48.49 to 48.91 | 3.16 to 4.02 |

These come from `signoff sim` runs of the pump bench in this session, with an ideal 10 µA reference. The divider bench loads every ratio from 5 to 32, with 32 followed by 5 and the crossings of 7/8, 15/16 and 31/32 in both directions, 39 periods in all, clocked at 2.1, 1.6 and 2.6 GHz at tt, ss and ff.

## Tuning

The oscillator is a three-stage current-starved ring with a 4-bit binary bank of MIM capacitors on every node. The bands set the range and the control voltage tunes within a band. The table gives the frequency in GHz of every band from the tuning bench (`make tuning`, typical corner, ring extracted from its layout, other blocks schematic), recorded in `runs/tuning_tt.csv` and plotted in `doc/tuning_tt.png`.

| Band | 0.35 V | 0.45 V | 0.85 V | 1.25 V | 1.45 V |
|---|---|---|---|---|---|
| 0 | 1.168 | 1.206 | 1.452 | 1.690 | 1.794 |
| 1 | 1.025 | 1.060 | 1.286 | 1.506 | 1.603 |
| 2 | 0.905 | 0.936 | 1.142 | 1.345 | 1.435 |
| 3 | 0.816 | 0.845 | 1.036 | 1.224 | 1.308 |
| 4 | 0.735 | 0.762 | 0.936 | 1.111 | 1.189 |
| 5 | 0.678 | 0.703 | 0.866 | 1.030 | 1.103 |
| 6 | 0.621 | 0.644 | 0.795 | 0.947 | 1.016 |
| 7 | 0.580 | 0.602 | 0.744 | 0.888 | 0.953 |
| 8 | 0.536 | 0.556 | 0.688 | 0.822 | 0.883 |
| 9 | 0.503 | 0.522 | 0.647 | 0.774 | 0.831 |
| 10 | 0.475 | 0.493 | 0.611 | 0.732 | 0.786 |
| 11 | 0.449 | 0.466 | 0.579 | 0.694 | 0.746 |
| 12 | 0.423 | 0.439 | 0.546 | 0.654 | 0.704 |
| 13 | 0.404 | 0.419 | 0.521 | 0.625 | 0.673 |
| 14 | 0.385 | 0.399 | 0.496 | 0.596 | 0.641 |
| 15 | 0.369 | 0.383 | 0.476 | 0.572 | 0.616 |

At the typical corner the bands cover 0.369 to 1.794 GHz over the pump's compliance (0.35 V to vdd − 0.35 V) and 0.383 to 1.690 GHz between the calibration's park voltages of 0.45 and 1.25 V. The largest step between adjacent bands is 13.8 %, the smallest overlap 24.9 % and the smallest fine range 40 % within 0.45 to 1.25 V. Scratch tuning runs of the extracted ring at the crossings (once, outside CI) covered 0.283 to 1.279 GHz at ss, 1.71 V and −40 °C, 0.478 to 1.947 GHz at ff, 1.71 V and 125 °C, 0.307 to 1.593 GHz at tt with high passives and 0.483 to 1.810 GHz at tt with low passives, with steps of at most 15.9 % and fine ranges of at least 35.6 %. A share of the ring's fixed current falls with temperature, because the starved stages run faster when hot at a fixed current, so the drift rows hold at every corner. The model's trim codes, from each of those scratch runs' fits of the extracted ring, run from 4 to 21 over tt, ss, ff and the crossings, well inside 0 to 31.

![tuning curves](doc/tuning_tt.png)

## Layout

The ring with its band bank is the one drawn block. `layout/sapsyn_vco.py` draws it with klayout.db into `build/layout/sapsyn_vco.gds` (`make layout`; the GDS is never committed), and `signoff run signoff/sapsyn_vco.toml` checks it alone: the kit's KLayout DRC deck and Magic's full rules, Magic's extraction with capacitance only, netgen LVS against `spice/sapsyn_vco.spice`, and the row ring_band_high from the ring bench (`benches/ring.spice`: band 0, 1.25 V into the V-to-I converter, the retime flop, the output buffer and 0.2 pF on the extracted ring). The layout key of sapsyn_vco in `signoff/sapsyn.toml` makes the blocks, loop and tuning benches simulate the extracted ring, while every other block keeps its schematic with estimated wire loads.

Each ring node has its own slice with its stage, its bank with the switches beside their capacitors, and its tap copy, so the tap on r3 and the dummies on r1 and r2 are identical. The nodes are joined by three met2 tracks of equal length, 1.1 µm apart. The enable, head and foot, output inverter, bias filter and rail decaps sit to the side. The stage nfets' bodies are on vssr, so they sit in a substrate-cut region tapped to vssr, and the substrate resistance between that region and the vss taps is not extracted. The layout is 103 × 62 µm (6,411 µm²), with 536 fF of extracted wiring, about 26 fF on each ring node.

| Ring, drawn | tt | ss | ff |
|---|---|---|---|
| ring_band_high, extracted (GHz) | 1.689 | 1.338 | 2.303 |
| the same on the schematic (GHz) | 2.166 | 1.707 | 3.013 |

These come from `signoff sim signoff/sapsyn_vco.toml ring` at each corner, with and without `--schematic`, in this session. The planted layout fault (`tests/faults/layout_bank_bits.patch`) gates the switches of bank bits 1 and 2 from each other's band line, and LVS catches it.

An off bank switch leaves its capacitor's bottom plate floating, and the plate's swing reaches about 0.4 V below ground, where the switch's drain junction conducts, before it settles over about 100 ns at ss. The loop bench's tuning runs wait 120 ns for it (scratch probe of the loop bench's tuning deck at ss).

![layout of sapsyn_vco](doc/layout_vco.png)

## Logic hardening

sapsyn_ctrl is hardened by the kit's stock OpenROAD flow (sky130hd) from `flow/`: `config.mk` reads the SystemVerilog through read_slang and times the slow (ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) Liberty views together, `constraint.sdc` holds the clocks, the 5 % derate and the port delays, and `flow/run.py` runs the flow, times the routed layout with its parasitics one view at a time, and reports the power. The kit has no slow view at 1.71 V, so the slow view is at a lower supply than the specification's slowest corner. The clk_div domain's adders (the modulator's accumulator halves, the ratio's word and the triangle) are Kogge-Stone prefix adders, synthesised as their own modules without the kit's full-adder cells, because a full-adder ripple runs at about 0.75 ns a bit on the slow view and ABC slows every path of a module to its longest one. `make flow` at 9d3c17b gave 0.19 ns of setup slack at the slow view and 0.09 ns of hold slack at the fast view on the routed layout with its parasitics, no routing violation, 9,551 cells and 4.03 mW (`runs/flow.txt`).

| Constraint | Value |
|---|---|
| clk_ref | 20 ns |
| clk_div | 6 ns |
| Derate | 5 % early and late |
| APB inputs and outputs | 8 ns max, 1 and 0 ns min |
| ratio[5:0] | 1.0 ns output delay, so ratio settles 5.0 ns after clk_div, leaving 1.67 ns of the divider's four periods at N = 12 for the wire and the divider's set-up |
| Clock crossings | 6 ns max delay each way, latency ignored, no hold check (two-flop synchronisers and Gray code) |
| rst_n, upm, dnm | false paths |

Power is reported at the typical view with clk_div at 20 ns, its rate in lock, from a VCD of the routed netlist's cold start at N = 23.75 with spread on in Icarus with the kit's cell models, dumped from lock for 1,600 cycles. The cell models run without delays, so glitches are not counted. The flow's own LVS is not run, because its `make lvs` fails as installed, and the logic's layout is not judged by signoff here; the script prints that note. `make flow` runs the script and records its figures in `runs/flow.txt`.

## Crossings

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow: ss at 1.71 V and −40 °C, ff at 1.71 V and 125 °C with low passives, and tt with high and with low passives. All results are from the schematic. The pump row comes from the re-sized pump (pump bench, run once in this session); the other blocks did not change since their crossing runs of the first loop.

| Block and bench | ss, 1.71 V, −40 °C | ff, 1.71 V, 125 °C | tt, high passives | tt, low passives |
|---|---|---|---|---|
| Oscillator and bias, tuning bench | 0.230 to 1.270 GHz, misses the planned 1.32 GHz top; 0.6 to 1.2 GHz covered within 0.45 to 1.25 V | 0.508 to 2.008 GHz | 0.279 to 1.696 GHz, band-0 step 19 %, above the planned 15 % | 0.489 to 1.879 GHz |
| Pump, pump bench (`mismatch_pct`; Icp at codes 0, 17, 31) | 0.015 %; 16.5, 29.6, 48.0 µA | 0.170 %; 16.9, 30.3, 49.1 µA | 0.010 %; 16.8, 30.1, 48.8 µA | 0.010 %; 16.8, 30.1, 48.8 µA |
| Detector, reset pulse at zero error | 261 ps | 216 ps | as tt | as tt |
| Retime flop | works to 2.6 GHz | works to 3.5 GHz | as tt | as tt |
| Output buffer, duty and worst edge at 1.2 GHz | 51.4 %, 11.4 % | 50.6 %, 9.9 % | as tt | as tt |
| Divider, divider bench | 0 errors, 28 ratios | 0 errors, 28 ratios | 0 errors, 28 ratios | 0 errors, 28 ratios |

The detector, retime flop, output buffer, divider and pump contain no kit resistors or capacitors on their signal paths, so the passive crossings leave them as at tt (the pump bench feeds an ideal 10 µA reference, and in the chip Icp follows the bias's vdd/R reference by design). The two oscillator misses are against the plan's own margins, not against a row, and stand in `signoff/pending` until the oscillator is re-centred.
