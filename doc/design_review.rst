Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and worked from the requirements and the plan alone. A second review of the
plan followed. Each accepted finding is listed with its failing case, its
severity, the fix and the test or run that covers it. Findings R1 to R13 keep
the numbers of the first review. The cases of the second review are numbered
S1 to S6.

A covering part that is not built yet is named as such, and its row or part
stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Typical range of 0.45 to 1.6 GHz with corners of ±30 % leaves 1.12 to
       1.23 GHz at ss and 0.585 GHz at ff, against 0.6 to 1.2 GHz.
     - serious
     - The schematic with wire loads reaches at least 0.44 to 1.72 GHz at
       typical, 0.57 to 1.32 GHz at every corner, 25 % fine range, band
       steps of at most 15 %.
     - band_low, band_high and band_overlap at every corner in the blocks
       bench, on the extracted ring.
   * - R2
     - The band search can keep a band that needs vctrl below the pump's
       compliance, and a 4-step search never counts band 0.
     - serious
     - Count the neighbouring band after the search and keep the nearer
       count. cal_fail comes from the gain counts at 0.45 and 1.25 V.
     - Logic bench cases band_0_at_the_top, band_15_at_the_bottom,
       target_between_two_bands and target_beyond_every_band, and lock_time
       at every corner in the blocks bench.
   * - R3
     - Gain counts at W = 128 were 15.4 apart, and the pump current followed
       the beta multiplier, so bandwidth moved by 1.5 times over temperature.
     - serious
     - Park voltages of 0.45 and 1.25 V, W = 256, windows opened on a
       clk_div edge. The pump reference is a fraction of vdd across a
       res_high_po resistor matched to R1.
     - The iref resistor and R1 use the same res_high_po segment.
       bandwidth and phase_margin at every ratio and corner in the blocks
       bench.
   * - R4
     - At N = 12.01 the ratio reached the divider with one oscillator period
       to spare.
     - serious
     - The logic presents the ratio one divider cycle ahead, and the divider
       holds it in its own register clocked by its output.
     - Divider bench (ratio 5 right after 32, at 1.2 times the oscillator's
       expected top). The flow's setup slack is not built yet.
   * - R5
     - The zero-seed cycle row was false for words that are 2 mod 4.
     - serious
     - The zero-seed row holds multiples of 4, and a stretch row prints the
       words that are 2 mod 4. Cycles are measured on the four accumulators.
     - mash bench.
   * - R6
     - A word change in the middle of the triangle left a permanent offset
       down to 598 MHz.
     - serious
     - NDIV, SSC_STEP and the spread enable take effect only at the top of
       the triangle.
     - Logic bench case word_rewritten_at_the_bottom.
   * - R7
     - Integer mode accepted a fraction or spread.
     - minor
     - cfg_err, and the word is not applied.
     - Logic bench case illegal_words.
   * - R8
     - A written SEED was loaded only at reset.
     - minor
     - SEED is loaded whenever the modulator starts or a word takes effect.
     - Modulator tests against the reference with a non-default seed and a
       load in the middle of a run, modulator_match over 2^16 samples, and
       the logic bench case written_seed_reaches_the_modulator.
   * - R9
     - Logic power at the 6 ns timing period overstates it 3.3 times.
     - minor
     - Power with clk_div at 20 ns and activity from the logic bench.
     - Not built yet (flow).
   * - R10
     - The transistor loop's run time assumed the step is never cut.
     - minor
     - Time a 300-cycle slice first. Above 30 minutes a corner, use the
       two-run alternative.
     - Loop bench, which prints its estimate before the full run.
   * - R11
     - An endpoint count over 1.5 µs cannot resolve 20 ppm.
     - minor
     - Least-squares fit of the output phase over the settled window.
     - Loop bench, fout_err_ppm, and the tests of the measurement.
   * - R12
     - The small-angle phase spectrum is wrong for a triangle that moves the
       phase by tens of radians.
     - minor
     - Spectrum of exp(jφ).
     - spread_gain in the blocks bench, and the measurement's test on a
       known flat spread.
   * - R13
     - Linear trim steps were 6.2 % at the low end.
     - minor
     - Equal ratio steps of about 3.5 %.
     - Pump bench, trim_step_min_pct and trim_step_max_pct.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At N = 15.5 the ratio keeps crossing 15/16, so a cell that was
       bypassed rejoins in an unknown state, and no bench counted such
       periods.
     - serious
     - Bypassed cells are held in a defined state, so the first period after
       a change is the new ratio.
     - Divider bench, which crosses 7/8, 15/16 and 31/32 in both directions
       and counts every period.
   * - S2
     - Recalibration after a new word can search the band while the
       modulator still runs the old word, because the word waits for the top
       of the triangle.
     - serious
     - Recalibration parks the loop, loads pending words, restarts the
       triangle at its top and counts only after the clk_div domain
       acknowledges.
     - Logic bench case recalibration_after_a_new_word.
   * - S3
     - A band chosen at one temperature extreme may leave the control
       voltage outside the pump's compliance at the other.
     - serious
     - The ring's fixed current comes from the vdd/R reference, which cut
       the drift at fixed vctrl from about ±12 % to about ±4 % (tt, 1.8 V).
       Chosen at −40 °C, band 1 needs 0.712 V there and 0.431 V at 125 °C,
       inside the compliance but below the 0.45 V gain-count voltage.
     - temperature_drift_low and temperature_drift_high in the drift bench
       at every corner. Both missed at ss on the schematic ring; S4 gives
       the re-sizing on the drawn ring that meets them.
   * - S4
     - The band rows count frequencies between 0.35 and 0.45 V and between
       1.25 V and the top of the compliance, which the calibration rejects.
     - serious
     - Band figures are taken only over control voltages inside both the
       compliance and 0.45 to 1.25 V. At tt, ss and ff the bands cover 0.6
       to 1.2 GHz inside that window.
     - band_low, band_high and band_overlap in the blocks bench, taken over
       that window at every corner.
   * - S5
     - Compliance defined by the same 2 % made the pump mismatch row unable
       to fail.
     - serious
     - The pump bench takes mismatch_pct over the fixed range 0.45 to 1.25 V
       and prints the range 0.35 V to vdd − 0.35 V beside it.
     - Pump bench at every corner and in eight mismatch samples.
   * - S6
     - Clearing the fractional and spread bits together applies the integer
       mode at once, with the triangle's word below N, so the ratio drops by
       one.
     - serious
     - The fractional bit takes effect at the top of the triangle, with the
       word, SSC_STEP and the spread enable.
     - Logic bench case spread_and_fraction_cleared_together.

Review of the first loop
------------------------

A third review read the revised plan and the first loop's recorded figures
and worked cases by hand with the measured numbers. The repairs after it
follow the findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The top at ss and −40 °C is 0.71 of typical and the bottom at ff 1.51
       of typical, so a drawn ring, whose wiring shrinks the bank's ratio,
       cannot cover the corners with steps of at most 15 %.
     - serious
     - Band steps of at most 18 % and a fine range of at least 30 % at every
       corner. The drawn ring gets a larger unit capacitor and stronger
       stages.
     - band_low, band_high and band_overlap in the blocks bench at tt, ss
       and ff on the extracted ring, ring_band_high in the ring bench of
       ``signoff/sapsyn_vco.toml`` at every corner, and scratch tuning runs
       of the extracted ring at the four crossings (once, outside CI).
   * - V2
     - The trim law asked for 29 µA at band 9 against 27.9 µA at code 0, so
       legal words would clamp and set cal_fail.
     - serious
     - Code 17 gives 30 µA, and the codes run from 17 to 49 µA in equal
       ratio steps near 3.5 %.
     - Pump bench (icp17_ua, icp_min_ua, icp_max_ua, trim steps) at every
       corner, the logic bench's cold starts at N = 12.08, 18.5 and 23.75,
       and bandwidth at every ratio in the blocks bench. On the drawn ring
       the raw codes run from 4 to 21 over tt, ss, ff and the crossings
       (model with each run's fit, scratch runs outside CI).
   * - V3
     - A band chosen at −40 °C must absorb the whole drift at 125 °C, which
       at ss reaches below the compliance, and the modulator's wander in
       the counts moves the choice near a midpoint.
     - serious
     - The logic holds the modulator at the integer part during its counts
       and compares counts against the whole word. The drawn ring's fine
       range and the V-to-I's drift compensation were re-sized for drift.
     - temperature_drift_low and temperature_drift_high in the drift bench
       at every corner on the extracted ring. A share of the ring's fixed
       current that falls with temperature compensates the ring's own drift.
   * - V4
     - Close released the loop from the last gain-count voltage, up to 16 %
       off frequency, outside every measured charge curve.
     - serious
     - Close releases from the middle park voltage, where the band was
       chosen. The charge curve is measured over ±(T_ref − reset delay), and
       the model carries the detector's state between cycles.
     - lock_time in the blocks bench at every corner, and the logic bench's
       cold starts.
   * - V5
     - The transistor loop's operating point failed at ff.
     - serious
     - Every transistor run starts from a supply ramp with initial
       conditions on every latch, dynamic node and filter node.
     - loop_lock and loop_frequency at ff in the loop bench.

Repairs of the loop bench
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Fix
     - Covered by
   * - The divider's first periods after the ramp are irregular, and upset
       the count and sign checks.
     - The reference answers the divider's first edges, and the checks
       skip them.
     - Count and sign checks of the ten-cycle transistor run at every
       corner.
   * - The loop bench took 37 minutes at tt with its two runs in series.
     - The ten-cycle transistor run and the settling run go side by side,
       and the settling run is shorter.
     - The bench's run_minutes at every corner, and the bench's limit.
   * - Benches named a fixed kit folder.
     - The pump and divider decks get the kit cells through their cell
       lists.
     - Every bench at every corner.
   * - The settling time disagreed with a linear calculation.
     - See the loop bench's failure notes.
     - model_settling at every corner.
   * - The lock window had no reason from the model.
     - The loop bench prints the locked residual beside the model's own
       prediction of it.
     - residual_rms_ps, residual_model_ps and residual_err_pct at every
       corner.

Review of the built design
--------------------------

A fourth review read the built design (netlists, benches, RTL, flow and
recorded runs), ran its own .noise of sapsyn_bias with the ring's starver
loads, a Yosys synthesis of the logic with a power report, and CI on a clean
clone. The figures named below come from the CI run that
``runs/values.csv`` names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Integer jitter is 31 to 34 ps against 12 ps. The vbn bias diode, 1/6.5
       of a starver at the same length, gives 22 ps of the V-to-I's 27 ps.
     - serious
     - Low-threshold nfet starvers and bias diodes (about 11 dB less
       relative flicker), the vbn and vbp diodes at eight and six starver
       fingers, low passes with a start-up bypass on the reference copies
       and the temperature follower, the temperature share on its own
       filtered mirror into vbn, degenerated pair mirrors and a long sum
       mirror.
     - jitter_integer at tt, ss and ff (6.97, 7.74 and 6.33 ps), and the blocks
       bench's budget lines at every corner (jitter_int_ring_ps,
       jitter_int_bias_diodes_ps, jitter_int_tuning_core_ps,
       jitter_int_fixed_share_ps, jitter_int_pump_ps), each within its
       share of the plan's budget at tt, ss and ff.
   * - W2
     - The noise bench takes flicker as pure 1/f from one point and pools
       the n and p bias paths by their gains.
     - minor
     - Flicker from 100 kHz and 1 MHz with its slope, and each path weighted
       by the ring's own slope from a gate-step run.
     - The noise bench's known-answer tests in ``tests/test_noise.py`` (a
       deck of two resistors of known noise through transfers of known
       sign, and a flicker source of exponent 0.89), and the ring's slopes
       and flicker exponents recorded in each fit.
   * - W3
     - Only the typical corner's fit is recorded.
     - minor
     - The blocks bench's fit is recorded at every corner, and the
       phase-noise-by-source plot is drawn from each.
     - ``make record`` keeps runs/fit_tt.json, fit_ss.json and fit_ff.json
       from one signoff run, ``make plots`` draws doc/phase_noise_tt.png,
       phase_noise_ss.png and phase_noise_ff.png from them by budget line,
       and the datasheet tables the lines at every corner.
   * - W4
     - The output stays enabled through a relock or a recalibration, so
       clk_out carries the band search's sweep.
     - serious
     - en_out rises at lock in Track and falls whenever the sequencer
       leaves Track; with relock clear, loss of lock only sets lol. The
       output buffer takes en only while its input is low.
     - Logic bench cases output_stopped_through_relock,
       output_running_without_relock, output_stopped_through_recalibration
       and ring_outlasts_the_output_at_disable, and the gating bench's rows
       output_pulse, output_gating and output_hold at every corner.
   * - W5
     - Antenna violations are held by no row.
     - serious
     - The flow bench prints antenna_violations, and a missing or unparsed
       antenna report fails it.
     - The project row antenna_violations (max 0) and the parser tests in
       tests/test_flow.py.
   * - W6
     - The logic is about twice its size and power (4.03 mW against 2.0 mW).
     - minor
     - One copy of each word per domain, sequential calibration arithmetic
       and clock gates on the registers idle in Track (architecture, Logic).
     - logic_power_mw and flop_count, both printed by the flow bench
       (1.91 mW against 2.0 mW and 698), and the logic bench's cases, with one added for
       fields written apart in lock. Seven kit clock gates hold 310 of the
       flip-flops. The count stays above the plan's about 500, and
       logic_flops stands in ``signoff/pending``.
   * - W7
     - A quarter of CI's time goes on work that no row needs: a second
       detailed routing for one antenna diode, four flow threads, the
       blocks bench rerun at every corner for the R1 fault, a dead tuning
       deck.
     - minor
     - Antenna margin at global routing, flow threads matched to the
       machine, the R1 fault aimed at the filter bench, one tuning
       measurement.
     - The row pump_r1_product in the filter bench, which catches the R1
       fault in seconds, and the core-minutes that .ci/run prints.
   * - W8
     - The off bank capacitors' bottom plates float and swing below ground.
     - minor
     - Each off bottom plate is tied high by a small device driven by the
       band bit's complement.
     - A pfet 0.42 µm wide and 0.5 µm long on every bank unit, gate on its
       band bit, drawn under its switch. After a change from band 15 to
       band 0 the extracted ring holds within 0.1 % after 25, 33 and 18 ns
       at tt, ss and ff, against 112, 136 and 92 ns before (scratch deck),
       and the loop bench's tuning runs hold within TUNING_DRIFT after
       50 ns. The ring's DRC and LVS, and ring_band_high at every corner.
       An off plate now swings to about vdd + 0.5 V, above the switch's
       rated drain to gate voltage, and no bench checks device voltages.
   * - W9
     - The spur measurement skips ±48.8 kHz about the carrier, where the
       near-integer words' first lines sit.
     - minor
     - Records of 65,536 reference cycles for the near-integer words, and
       a figure that says how close to the carrier it sees and whether it
       is a line or the floor's bound.
     - spur_fractional with spur_frac_nearest_khz (6.87 kHz) and
       spur_frac_is_line printed beside it at every corner, and the
       measurement tests in tests/test_spectra.py with a line 10.5, 15 and
       19.5 kHz out.
   * - W10
     - The blocks bench ran out of its 20 minutes at ff with other work on
       the machine, and CI failed.
     - serious
     - Every bench at most half its limit on 8 cores with the whole of CI
       beside it, by cutting work.
     - The wall and core minutes of each bench and corner that .ci/run
       prints, and the README's table of them.

Review of the signed-off design
-------------------------------

A fifth review read the signed-off design as for tape-out, ran the ring's
supply pushing and the V-to-I's step and .ac response on the extracted ring
with its bias, an independent .noise of the V-to-I, and CI on a clean clone on
a slower host of the same kind. Findings X1 to X4 are not built yet, and
each stands in ``signoff/pending`` under the key named below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The V-to-I's sum node is a pole near the loop's bandwidth, which
       neither the model nor the settling run carries. With it, the phase
       margin at ss is under 50° (figures in ``signoff/pending``).
     - serious
     - The pole above 10 MHz, its transfer in the model's open and sampled
       loop, and a settling run whose oscillator follows vbn and vbp.
     - Not built yet (``vtoi_pole_in_model``), and later the drawn bias's
       row bias_vtoi_lag.
   * - X2
     - An off bank plate tied to vdd swings to about vdd + 0.5 V, so the
       off switch and its tie see about 2.4 V from drain to gate.
     - serious
     - An off plate held near the ring node's mean.
     - Not built yet (``cell_sapsyn_reg``, with the project row
       device_voltage).
   * - X3
     - The ring follows its supply by 618, 867 and 379 MHz/V at tt, ss and
       ff, so 1 mV rms of supply noise over 1 to 10 MHz adds 16 to 36 ps.
     - serious
     - A regulated rail for the ring, whose own noise is a line of the
       jitter budget.
     - Not built yet (``cell_sapsyn_reg``, with the project row
       supply_jitter).
   * - X4
     - The divider, retime flop and output buffer are judged on ideal
       clocks, while the ring's tap gives 49.9 to 54.9 % duty.
     - minor
     - The drawn divider, retime flop and buffer judged on the tap's own
       waveform.
     - Not built yet (``draw_sapsyn_mmd``, ``draw_sapsyn_retime``,
       ``draw_sapsyn_outbuf``).
   * - X5
     - div_margin reported the row's minimum of 1.1, since its search
       started there and stopped at the first pass.
     - minor
     - The blocks bench clocks the divider upward in steps of 2 % of the
       oscillator's top from 1.1 times it until a ratio miscounts.
     - div_top_ghz and div_margin printed by the blocks bench at every
       corner and given in the datasheet, and the search's tests in
       ``tests/test_divider_search.py`` (a known top, a miss at 1.1, a
       higher pass after the first miss, failed and garbled runs).
   * - X6
     - On a host whose ngspice runs took 2.1 to 2.7 times as long, the
       loop bench ran out of its 30 minutes at tt and ff, and CI took
       72 minutes and 359 core-minutes and failed.
     - serious
     - The settling run's step follows the reference and divided clock,
       the transistor run has its own step and tolerance, the tuning,
       impulse-sensitivity, drift and flow runs are cut, signoff gets a job
       for every four cores, and the loop, blocks and drift benches have
       limits that a host five times slower than the recorded one keeps
       within half.
     - .ci/run's printed host, reference run and minutes of every bench
       and corner, and the README's table of them (CI run at bc19667: 66
       core-minutes and 20.5 minutes of wall time on an 8-core host). The
       budgets of 80 and 200 core-minutes are not met (CI run at 99b02f9:
       295 core-minutes on a host about as slow as the design review's) and
       stand in ``signoff/pending`` (ci_core_minutes, blocks_bench_time).
   * - X7
     - After the review: the datasheet and README called phase_margin met
       without the V-to-I's pole, and no document said that an enable
       while vdd ramps upsets calibration.
     - minor
     - Both stated where a reader looks.
     - ``tests/test_datasheet.py``
