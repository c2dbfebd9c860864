Design failures
===============

Each entry names what failed, its cause and the fix. Figures come from
schematic simulations at the corner named.

Modulator
---------

Single-cycle modulator missed its clock
   The first modulator chained four 18-bit accumulators and the noise
   cancellation in one clk_div cycle. A rough synthesis and timing run
   (Yosys, OpenROAD repair, ideal clocks, ss_100C_1v60 Liberty) gave
   −14.9 ns of slack at 6 ns. The stages are now pipelined with 9-bit
   half-width adders, and the carries are realigned before the noise
   cancellation, so the output is unchanged sample for sample.

Integer part ran ahead of the fraction
   Pipelining alone applied the integer part of N six clocks before the
   fraction that went with it. A spread that crosses an integer then gave a
   phase error of about nine oscillator periods. The integer part now goes
   through a matching delay line, and a test steps the spread across an
   integer boundary.

Co-simulation hung without its compiled model
   ngspice printed zeros and then hung when the d_cosim .vvp file was
   missing. The build step now comes before every run, and the test checks
   the file first.

Charge pump
-----------

Trim saturated at high codes
   Codes 27 and above at tt gave 1.52 times nominal instead of 1.6. The
   coarse switches had too little gate drive and pushed the 28-unit leg into
   triode. The switches are now 4 µm low-threshold nfets.

Pulse-pair charge from skewed drivers
   In the first pump bench, up and dn came through buf_1 and their
   complements through inv_1. The skew of about 50 ps opened a
   break-before-make gap and gave −2.2 fC a comparison. The bench now drives
   both polarities through identical cells, and the charge is 0.11 fC at tt.

Reference ripple moved the up current
   The replica amplifier moved vbp by 1.6 mV for a 10 mV step of vcp, about
   1 % of the up current. A 275 kΩ and 1 pF filter at its vcp input and
   2 µA tails bring this to 0.56 mV.

Mismatch and trim steps in the sample runs
   Samples reached 4.4 % mismatch at the top of the wide range, and one trim
   step fell to 2.61 %. The replica amplifier's offset and small trim units
   caused them. Larger amplifier pairs and mirrors and 2/8 µm trim units
   bring the worst sample to 1.39 % and the smallest step to 2.84 %.

Dummy follower overshoot
   The follower that holds the dummy node overshot by about 40 % at ff with
   1.9 pF on the node. The node now carries 4 pF.

Up sources out of the amplifier's range
   Standard-threshold up sources pushed vbp to about 0.2 V at ss, cold, at
   high trim. Low-threshold pfets with a larger area replace them.

Pump current too high for the measured gain
   Code 17 gave 50 µA, so the trim law would have asked for codes near the
   floor and clamped on legal words. The fine base is now 27 units with
   switched legs of 1 and 2 units, trim2 drops 7 of 54 pfet load units, and
   the sink diode mirrors 5/3 to the down sources, so code 17 gives
   30.1 µA and the codes run from 16.8 to 48.8 µA in steps of 3.3 to 3.7 %
   at tt, ss and ff (pump bench).

Trim2 step shrank at ff, 125 °C
   At ff, 1.71 V, 125 °C the steps where trim2 toggles were 2.83 % instead
   of 3.40 % (pump bench at that crossing), because the off 0.15 µm trim2 switch leaked into the pfet
   load. A 0.5 µm switch brings the steps to 3.34 to 3.66 %.

Replica loop rang at code 0
   After a 100 mV step of vcp at ff, 1.71 V, 125 °C the up current went
   +5.5 %, −0.4 %, +0.9 % with a 5 kΩ zero resistor, because the replica
   source's gm is low at 16.8 µA. A 12 kΩ resistor gives +5.1 %, +0.1 %,
   +0.7 % (scratch transient deck). A larger Miller capacitor stopped the
   ringing but raised the peak to +7.0 %.

Pump bench spent its time in gmin stepping
   Under signoff's hspice compatibility ngspice solves every point of a dc
   sweep from cold, so the 64 trim points and nearly all of the 666 vcp
   points of the pump bench fell back to gmin stepping (724 times in a run
   at tt), and a run took about 50 s of processor time. Fixed .nodeset
   values from a converged point at tt, code 17 and 0.85 V carried the trim
   points but left 25 to 104 of the 111 points of a vcp sweep on gmin
   stepping, depending on which nodes were set and how closely (vbp 11 mV
   off left 92). An adc_bridge that drives nothing puts the sweeps back on
   the path that starts each point from the last, and a run takes about 11 s
   (signoff sim at tt with its eight samples).

Warm sweeps moved the mismatch
   At the default tolerances the sweeps that start each point from the last
   gave mismatch_pct 0.0100615 % at tt against 0.0101319 % from cold starts.
   A point that starts close stops within reltol after a few iterations, and
   at tt the mismatch is only 1e-4 of the current. reltol 1e-5 and vntol
   1e-8 during the vcp sweeps bring every figure back to within a few units
   of its sixth digit. Tightened for the whole deck, they moved the
   pulse-pair charge at tt from 0.149 to 0.140 fC, so the trim points and the
   transient keep the header's tolerances.

Bridge event moved the pulse-pair charge
   With the bridge's input on vdd, mismatch sample 8 gave 0.13341 fC of
   pulse-pair charge against 0.133384 fC, because the bridge's output
   event makes the transient's operating point iterate again. With its
   input on vss the output never changes, and the eight samples give every
   figure as before. Decoding the trim code from one swept source with
   B-sources moved that charge to 0.133175 fC, and a dc sweep over the
   codes fell back to cold starts at 35 of 64 points, so the trim points
   stay separate operating points.

Oscillator and bias
-------------------

Ring ran unstarved
   The beta multiplier's resistor was 3 kΩ, which gave 50 µA instead of
   10 µA, so the starving devices never limited the ring. The resistor is now
   13.6 kΩ.

V-to-I converter saturated above 1.2 V
   The input nfet's drain sat on the vbp diode, about 1 V below vdd, and ran
   out of headroom. A separate wide summing diode, mirrored into vbn, gives
   it the headroom.

Low-range pair starved
   The pfet pair that keeps the gain up below the nfet's threshold fed a
   standard-threshold diode at 0.6 V and had no current left at its 0.3 V
   reference. A low-threshold diode replaces it.

Pump reference delivered 6.7 µA
   The reference amplifier's low-threshold input pair left its tail below
   the gate voltage that the pass device needed, so the loop did not close.
   A standard-threshold pair with a low-threshold pass device closes it, and
   the output copy is trimmed to 10 µA.

Temperature drift of ±12 %
   With the ring's fixed current from the beta multiplier, the frequency at
   fixed vctrl drifted by ±12 % from −40 to 125 °C, and the fine range at ss
   was 17.5 %. The fixed current and the pair's tail now come from the vdd/R
   reference, and the drift is about ±4 %.

Lowest band too high at ff
   Band 15 started at 0.607 GHz at ff. The bank has 5 % more capacitance, the
   fixed current is 11 % lower and the V-to-I gain 10 % higher.

Floating wire loads in the ring stage
   Two wire-load capacitors in the stage subcircuit named a vss node that was
   not one of its ports, so they floated. The stage now has a vss port.

Tuning bench lost points at high passives
   The bench bounds the time step from the previous point's frequency, and a
   factor of 1.2 was too tight for the step from 0.45 to 0.85 V. The bound
   now grows with each step.

V-to-I noise, three attempts
   Integer jitter in the model is 39.7 ps at tt against 12 ps, and the
   V-to-I converter gives 38.6 ps of it. Three changes to sapsyn_bias were
   tried in scratch copies, each measured with the noise bench's
   measurement at tt and taken through the model with the recorded tt fit
   at N = 24 (model estimates from schematic device noise):

   1. The ring's bias diodes and their output stage doubled (m = 2), so
      the diodes' flicker is multiplied by 2 instead of 4: 4.11e-14 V²/Hz
      referred to vctrl with a 2.0 MHz flicker corner, 30.0 ps from the
      V-to-I and 31.4 ps in all.
   2. The same at m = 4, so the diodes equal one starver: 3.86e-14 V²/Hz,
      1.18 MHz, 24.6 and 26.2 ps.
   3. As 2, with the fixed part's gate fed through a 2 MΩ and 4.8 pF low
      pass near 15 kHz, shorted for the first 0.8 µs by a timer so that the
      bias still starts within 2 µs: 8.44e-15 V²/Hz, 4.35 MHz, 18.4 and
      20.5 ps (18.0 ps at ss and 19.2 ps at ff from the V-to-I).

   Each kept the tuning within 0.3 % at tt, ss and ff, the park voltages,
   iref and the drift at fixed vctrl. Attempt 3 raised the oscillator and
   bias power at 1.2 GHz from 1.37 to 2.31 mW and the start-up from 0.11
   to 0.52 µs at tt. It was not committed. It still misses 12 ps, its
   diodes' flicker is 83 % of what is left, and a trial of the loop bench
   on it at tt and ff (with the loop bench as it stood then) judged both
   corners unlocked on the ten-cycle transistor run's sign checks, a cause
   that was not traced. A larger cut needs longer starvers in the ring, so
   that the diodes can grow with them, which comes with the ring's
   re-sizing when it is drawn.

Stacked bias diodes mistracked the starvers
   In the attempts above, four 0.5 µm segments in series (w = 12) gave
   +0.9 to +4.4 % starver current at tt and +12 % at 125 °C. Plain
   parallel copies at l = 0.5 track.

Wider diode fingers cut the starver current
   Diodes with 6 µm fingers gave 7 to 9 % less starver current, varying
   with temperature. Copies of the 3 µm device (m) track.

Filter bypass did not conduct
   A standard-threshold pfet bypass at idiode (0.89 V) with its gate at
   0 V barely turned on, and the fixed current took 6.2 µs to settle. A
   low-threshold transmission gate settles in 0.52 µs.

Noise bench paired the wrong edges
   The kicked copy runs about 35 ps ahead, so an edge just before the end
   of the run could reach one copy only, and the run failed with "the
   copies have 325 and 326 edges" at tt and ff on the third attempt above.
   Both copies are now cut between the reference's last two edges.

V-to-I noise, re-sized bias
   The integer jitter was 31.5, 32.0 and 34.4 ps at tt, ss and ff (blocks
   bench, CI run at 0e3cbb2), 31.0 to 34.0 ps of it from the V-to-I
   converter. Each change below was measured with a scratch .noise of
   sapsyn_bias loaded by the ring held at a bias point, whose output is the
   ring's frequency from its measured slopes on vbn and vbp, referred to
   vctrl and taken through the recorded fit's closed loop at N = 24 (model
   estimates from schematic device noise, V-to-I part only). The first
   design gives 28.0 ps at tt this way, against 26.9 ps in the third design
   review's own .noise.

   1. Starvers and bias diodes at L = 1 and 2 µm with their widths kept:
      the ring ran unstarved, band 0's fine range on the schematic ring at
      tt fell from 36 % to 18 % and 8 %, and the V-to-I's gain at the lock
      point from 0.50 to 0.23 GHz/V. Four times the width at L = 2 µm gave
      9 %. Not kept.
   2. The nfet starvers and their bias diodes in nfet_01v8_lvt at the same
      size: a diode at 187 µA has 10.9 dB less relative noise at 1 MHz,
      the band edges moved by at most 1.4 % at tt, ss and ff, and the
      diodes' part fell from 24.8, 24.7 and 26.8 ps to 7.6, 8.4 and 7.3 ps.
   3. A low pass of 2 MΩ and 2 pF (near 40 kHz) between the pump
      reference's diode and the fixed, temperature and tail copies, and a
      second one between the temperature stack and its follower: the
      reference chain's part fell from 10.3 to 2.3 ps at tt. Transmission
      gates bypass both until a timer opens them 0.9 to 1.5 µs after en. At
      5 pF, with the timer at 0.85 µs at tt, the copies' gate was still
      12 mV from the diode at 4 µs, because the bypass opened before the
      diode's 10 µA had charged the capacitor, so the capacitors are 2 pF
      and the timer is slower. Two 1 MΩ pieces in series, with nothing on
      their joint, made Newton diverge in the blocks bench's tuning runs
      ("out of range for ^" in the resistor model's body), so each
      resistor is one piece.
   4. 24 kΩ under the pair's mirrors (0.2 V): mirrors and resistors fell
      from 4.4 to 1.7 ps at tt. A 4.2 µm piece of res_xhigh_po made trap
      diverge in the loop bench's tuning runs (pout at 3 V, "the ring is
      still settling 120 ns after its start" at 1.45 V and tt, gone under
      gear), because that model's body depends on its voltage over a
      short length, so the degeneration is res_high_po.
   5. 1.2 kΩ under the sum mirror: the resistors' thermal noise replaced
      most of what they took off the mirror (6.1 to 4.5 ps at tt) for
      0.09 V less vsum. Not kept. The sum mirror at L = 4 µm and 1.5 times
      its width gives 3.7 ps, with vsum at 0.76 V at 1.25 V and ss and the
      vbp curve unchanged up to 1.25 V.
   6. The vbn diode at three times its current (six starver fingers), the
      vbp diode at twice (four), and the fixed share and the sum mirror's
      copy scaled with them: the diodes' part at 4.7, 5.4 and 4.4 ps at tt,
      ss and ff.

   With 2 to 6 kept, the scratch .noise on the extracted ring gives 6.9,
   8.0 and 6.7 ps from the V-to-I at tt, ss and ff: 4.7, 5.4 and 4.3 ps
   from the diodes, 4.5, 5.2 and 4.5 ps from the tuning core, 2.3, 2.8 and
   2.4 ps from the fixed shares and the reference chain.
   The kit's res_xhigh_po body is a behavioural resistor, which ngspice
   gives no thermal noise, so the two 2.6 MΩ filter resistors are not
   counted: linear resistors of the same value in their place add 1.8 and
   1.1 ps at tt and take the V-to-I part from 6.9 to 7.2, 8.0 to 8.4 and
   6.7 to 7.0 ps at tt, ss and ff. The
   blocks bench, with the pair's degeneration still the short xhigh piece
   (30.8 kΩ), gave 8.11, 9.59 and 7.60 ps of integer jitter (model
   estimates, extracted ring), with 6.9, 8.1 and 6.5 ps from the V-to-I in
   the fit's pooled entry and 3.95, 4.73 and 3.72 ps from the ring, whose
   low-threshold starvers are quieter too. With the final res_high_po
   degeneration it gives 8.26 ps at tt (V-to-I 7.09, ring 3.95) and
   9.82 ps at ss (V-to-I 8.40, ring 4.74) and 7.73 ps at ff. At ss the
   diodes and the tuning
   core still exceed their 4.5 ps lines of the budget. A vbn diode of eight
   fingers and a vbp diode of six would give 7.4 ps at ss for 0.29 mA
   more, and was not taken. From en, the filtered gates settle within
   1 mV by 0.67, 0.94 and 0.47 µs at tt, ss and ff, against 0.12, 0.15
   and 0.10 µs for the unfiltered copies of the first design (scratch
   transients with the schematic ring), and the bypass's opening moves
   them by at most 1 mV. The loop bench at tt (signoff sim, final sizes)
   judged the loop unlocked: 3 of the transistor run's 11 judged pump
   steps had the wrong sign, with no count error, and the ring ran 4.3 %
   under its tuning curve at the preset and crept up over about 120 ns,
   while the same ring and bias from an operating point settle within
   20 ns and the captured start state of the bias matches its operating
   point within 1 mV. The transistor run's preset left the bank's bottom
   plates out, so they started at 0 V under uic while the tie pfets hold
   an off plate at vdd. With every plate preset at its held level (vdd for
   an off bit, 0 V for an on bit), the loop bench at tt judged all 11 signs
   right and locked, and ss and ff were run after it (signoff sim loop,
   figures in the README). How much of the 4.3 % the plates explain alone
   was not measured apart. The loop bench printed 5.89 mW
   of analog power, 1.70 mW for the ring and 1.62 mW for the V-to-I. With
   the 30.8 kΩ piece, the drift rows read 0.697
   and 1.007 V at tt, 0.443 and 1.253 V at ss and 0.643 and 1.074 V at ff.

V-to-I noise, budget lines of the tuning core and the fixed shares
   In the CI run at 85493ef the tuning core gave 4.66 ps at ss against its
   4.5 ps line, and the fixed and temperature shares with the reference
   chain 2.32 and 2.59 ps at tt and ss against 2.0 ps (blocks bench, model
   estimates, extracted ring). Each attempt below was measured with a
   scratch .noise of sapsyn_bias loaded by the ring at four of the cycle's
   bias points, as the blocks bench loads it, and taken through that run's
   own fits at tt, ss and ff (model estimates, schematic bias). On the
   design as it stood, this gives the run's own lines to within 0.01 ps.
   The kit's res_xhigh_po has no thermal noise in ngspice, so every run
   was repeated with linear resistors of the corner's value (2.58, 2.97
   and 2.19 MΩ a 350 µm piece at tt, ss and ff) in place of the filter
   resistors. Counted that way, the fixed shares were 3.21, 3.27 and
   2.84 ps, and the copies' filter resistor alone gave 1.84 ps at tt.

   Near the loop's bandwidth, where the loop passes most of the V-to-I's
   noise, every large part was white noise: the pair's tail, the fixed
   copy, the temperature share's follower and 12 kΩ diffusion, and the
   sum diode. Flicker was at most a tenth of each part at 1 MHz.

   1. Filter resistors at 10 MΩ with pfet and nfet MOS capacitors of
      about 3.5 pF: the filter resistors' parts fell to 0.63 ps and
      less, but the counted fixed shares were still 2.38 and 2.65 ps at
      tt and ss. The tail copy at L = 8 µm and the fixed copy at L = 4 µm
      (same W/L) gave 3.01 and 2.83 ps at tt counted instead of 3.21, since
      their noise is white, and the fixed copy moved the V-to-I's gain by
      0.7 to 0.9 %. Only the filters were kept.
   2. The sum mirror at L = 5 and 6 µm (same W/L): the tuning core gave
      4.42 and 4.15 ps at ss, but the larger gate area moved the vsum pole
      from about 4.7 MHz to 3.1 and 2.1 MHz at ss (single-pole estimates
      from the V-to-I's gain at 1 MHz, which fell from 0.978 to 0.951 and
      0.907 of its dc value). That lag
      sits at the loop's bandwidth, and the model does not see it. Not
      kept.
   3. The temperature share taken out of the sum mirror. Its follower
      sank 40 µA from vsum, so the sum mirror carried it onto vbn six
      times (244 µA at tt, the largest current in vbn), together with the
      sum diode's noise on it. The follower is now six times as wide with
      six of the 12 kΩ pieces in parallel and feeds its own one-to-one
      pfet mirror into vbn, with a 10 MΩ and 3.5 pF low pass between the
      diode and the copy, so the follower, diffusion and diode are
      filtered. One diffusion six times as wide gave 2.5 % and 8 % less
      share at tt and ss, because its ends do not scale; six pieces track
      within 0.1 %. The sum diode then carries only the input and pair
      currents (26 µA instead of 67 µA at tt), and at W/L = 7 and
      L = 3 µm it keeps vsum at 1.25 V where it was and moves its pole
      above the old one (0.988 of dc at 1 MHz at ss). With the copies'
      MOS capacitor at about 6 pF as well, the counted fixed
      shares were 1.91, 2.07 and 1.64 ps, and the tuning core 3.48, 3.74
      and 3.01 ps at tt, ss and ff.
   4. As 3, with about 0.15 V of res_high_po degeneration under the new
      mirror's diode and copy: 1.77, 1.92 and 1.51 ps counted (1.68, 1.85
      and 1.44 ps without the filter resistors), and the blocks bench at
      tt, ss and ff met every row with the lines within their shares. The
      drift bench at ss then missed both rows (0.267 V against at least
      0.35 V and 1.361 V against at most 1.36 V), because at ss and
      −40 °C the degeneration left the follower's drain 0.02 V above its
      source, and the share fell 13 % short. Scratch operating points had
      only been taken at each corner's own temperature. Not kept.
   5. As 3, without the degeneration, with the new mirror's capacitor at
      about 14 pF and the copies' filter resistor at 15 MΩ: 1.84, 2.01
      and 1.57 ps counted (1.80, 1.97 and 1.54 ps without the filter
      resistors), the tuning core at 3.48, 3.74 and 3.01 ps and the
      diodes unchanged. The follower keeps 0.10 V of drain room at ss and
      −40 °C (0.12 V in the old design), and the share is within 0.2 % of
      the old one at ss, −40 and 125 °C. Kept.

   With 5, the blocks bench (signoff sim at tt, ss and ff, model estimates,
   extracted ring and schematic bias) gave 7.17, 7.84 and 6.45 ps of
   integer jitter, 4.33, 4.40 and 3.84 ps from the bias diodes, 3.47,
   3.69 and 3.01 ps from the tuning core and 1.79, 1.94 and 1.53 ps from
   the fixed shares and the reference chain, and met every row at each
   corner. The drift bench gave 0.691 and 1.005 V at tt, 0.440 and
   1.239 V at ss and 0.638 and 1.069 V at ff, and the fit at tt asks for
   a trim-law reference difference of 75.9, as before. The loop bench at
   tt locked with every count and sign right and printed 6.27 mW of
   analog power (5.91 mW before), with the new mirror's 0.88 mW under the
   bias rather than the V-to-I, since the bench meters the V-to-I by its
   named devices. The
   copies' filter capacitor slews from vdd on the diode's 10 µA, so the
   start-up timer's capacitor is 13 µm square instead of 12. From en,
   every filtered gate settles within 1 mV by 1.06, 1.53 and 0.79 µs at
   tt, ss and ff, and vbn by 1.02, 1.42 and 0.75 µs, before the bypass
   opens at 1.38, 1.66 and 1.11 µs (scratch transients with the extracted
   ring), and the opening moves them by at most 0.5 mV. The V-to-I draws
   2.05 mW at tt instead of 1.68 mW (scratch operating point at the lock
   voltage), from the new mirror's diode.

V-to-I noise, bias diodes at the centred bandwidth
   With the trim table at D_REF 75.9 the loop's bandwidth sits at its
   centre, about 8 % lower than before, and the blocks bench at tt on
   0547ae9 gave 4.53 ps from the bias diodes against their 4.5 ps line
   (7.43 ps of integer jitter, ring 4.01, tuning core 3.57, fixed shares
   1.84, pump 1.58; model estimates, extracted ring and schematic bias).
   One change was tried and kept. The vbn diode has eight starver fingers
   instead of six, the vbp diode six instead of four, and the vbn diode's
   copy into the vbp diode six instead of four. Every share into vbn grows
   by 4/3 with the diode: the fixed share to 14 reference copies, the sum
   mirror to eight to one, and the temperature share's mirror to 24 and 32
   fingers. That mirror's diode then runs at 22/24 of its old density,
   which gives the follower 18 mV more drain room at tt.

   In a scratch operating point with replica starvers (schematic), the
   starver currents moved by +0.025 to +0.045 % over 0.45 to 1.25 V at
   tt and by at most 0.14 % at ss and ff at −40, 27 and 125 °C. The blocks
   bench (signoff sim at each corner, model estimates, extracted ring and
   schematic bias) gave:

   ==========================  ======  ======  ======
   Line (budget), ps           tt      ss      ff
   ==========================  ======  ======  ======
   ring (5.0)                  3.99    4.83    3.81
   bias diodes (4.5)           3.88    3.96    3.46
   tuning core (4.5)           3.49    3.72    3.03
   fixed shares (2.0)          1.70    1.85    1.46
   pump (2.0)                  1.58    1.90    1.47
   jitter_int_ps               6.97    7.74    6.33
   ==========================  ======  ======  ======

   The band points at tt are within 0.036 % of those of the run on
   0547ae9 between 0.45 and 1.25 V, kvco_tuning_mhz_v is 510.12 against
   510.38, and the fit at tt still asks for D_REF 75.9. The drift bench
   at ss gave 0.441 and 1.238 V, and pump_r1_product is 0.3339 V at tt.
   From en, every filtered gate settles within 1 mV by 1.10, 1.51 and
   0.83 µs at tt, ss and ff, and vbn by 1.04, 1.45 and 0.78 µs, before
   the bypass opens at 1.35, 1.75 and 1.03 µs (scratch transients with
   the extracted ring at vctrl 0.85 V), and they stay within 1 mV after
   the opening.

   The loop bench at tt locked and printed 1.70 mW for the ring and
   2.59 mW for the V-to-I, 4.30 mW against 4.5 mW (about 3.70 mW before),
   with settle_err_pct 4.07 and overshoot_err_pct 5.79 (14.14 % of
   overshoot against the model's 13.32 %). The cost in speed is the sum
   mirror's larger copy on vsum. The V-to-I's gain at 1 MHz fell from
   0.994, 0.991 and 0.996 of its dc value to 0.990, 0.985 and 0.993 at
   tt, ss and ff, and its phase there from −6.6°, −8.1° and −5.4° to
   −8.3°, −10.2° and −6.8° (scratch .ac with replica starvers and the
   ring's filter capacitors), up to 2° of phase margin at the loop's
   bandwidth that the model does not see.

Drawn ring
----------

Figures in this section come from the ring bench (``signoff sim
signoff/sapsyn_vco.toml ring``), the blocks bench and scratch tuning decks,
on the ring extracted by Magic from ``build/layout/sapsyn_vco.gds`` with
capacitance only, unless a line says schematic.

First layout failed five rules
   The first DRC and LVS run of the drawn ring failed: the starver gates
   stopped 0.07 µm short of their bias bars and floated, implants of strips
   0.27 µm apart left 0.02 µm gaps, li spacing failed at the output
   inverter's contact, a via2 sat 0.135 µm from capm (Magic measures from
   the enlarged via), and the head and foot bars touched diffusion. The
   gates now run into the bars, implants bridge the gaps, and the tab and
   tap wire moved.

Extracted ring at 0.54 of its schematic
   The first extracted ring ran at 1.255 GHz at tt against 2.328 GHz for the
   bare schematic, with 16 to 17 fF of wiring on each ring node, from 29 µm
   tracks at a 0.85 µm pitch (2.4 fF between nodes) and met4 over the bank's
   bottom plates. Shorter tracks at a 1.1 µm pitch, switch drains that
   cross no band line and en moved out of the track area took the wiring to
   13 fF and the ring to 1.390 GHz (0.60 of the schematic). A met1 input
   line for the multi-finger inverters raised the coupling between nodes
   from 1.49 to 1.82 fF and was replaced by poly with bars. Swapping the
   track order twice evens the coupling of r2 (5.3 fF against 3.7 fF for r1
   and r3) but cost 0.75 % of the top, and was not kept.

Trial sizes opened bank units
   A stage wider than the bank left the met4 link short of its drop, so
   bank units were open in LVS, and a two-row starver with 8 µm fingers
   failed Magic's latch-up rule (LU.3). The link now reaches the drop, and
   a starver folds only while every p-diffusion stays within 14.5 µm of a
   well tap.

Ring ran faster when hot at a fixed bias
   On the first-cut ring at ss, the frequency at 0.85 V was 12 to 14 % higher
   at 125 °C than at −40 °C, with the V-to-I current flat within 1 %, and a
   temperature-flat ideal current still gave 11 to 12 %, because the starved
   stages switch at a lower threshold when hot. temperature_drift read 0.282
   and 1.398 V at ss. A share of the fixed current that falls with
   temperature (two stacked low-threshold diodes and a follower over a
   12 kΩ diffusion resistor) makes the total current fall 13 to 15 % from
   cold to hot. The drift became 0.573 and 1.172 V at ss (schematic with
   20 fF of estimated wiring a node), and 0.532 and 1.172 V on the extracted
   ring.

Flat gain at ss and −40 °C
   The low-range pair saturated before the input nfet turned on, so the
   current rose only from 53.1 to 56.1 µA between 0.45 and 0.6 V. The pair's
   reference moved to vdd/4.

Re-centring on the extracted ring, three attempts
   The bank's ratio and the top of band 0 were set from extracted tuning
   curves at tt, ss and ff and at the crossings.

   1. Stronger stages (starvers 78 and 39 µm at 0.5 µm, inverters 30 and
      15 µm), a 2.6 µm unit capacitor and the drift share above: fine range
      46 to 61 % and overlaps 28 to 45 %, so the raw trim codes reached −2
      at ff and clamped targets, and the blocks bench at tt gave 44.6 ps of
      integer jitter and 46.6 ps of fractional jitter (model estimates).
      The stages are 0.73 of f per relative current against 0.53 before,
      and the V-to-I's current doubled over 0.45 to 1.25 V.
   2. A 9.7 kΩ slope resistor, a fixed floor current and the three bias
      diodes doubled: trim codes 4 to 22, integer jitter 34.5 ps at tt, but
      the trimmed bandwidth reached 1.289 MHz at ff and spanned 0.813 to
      1.12 MHz at ss, because the tuning slope fell about 1.45 times along
      each band.
   3. The pair's tail halved and the floor raised to 35 µA: bands 0.383 to
      1.695, 0.278 to 1.344 and 0.549 to 2.312 GHz at tt, ss and ff, steps of
      at most 15.9 % and fine ranges of at least 35.6 % there and at the
      crossings, bandwidth 1.000 to 1.218 MHz over every ratio and corner,
      and trim codes 4 to 21 (model). This is the committed ring.

Bare schematic beyond the divider
   With the wire loads removed and the layout not yet simulated, the
   blocks bench at tt reached 2.41 GHz at the top, and div_margin read 0.8.
   It reads 1.1 on the extracted ring, whose top is 1.86 GHz.

Loop bench's tuning still settling at ss
   The loop bench at ss stopped with "tuning_probe1 is still settling after
   60 ns": band 5's frequency rose from 0.619 to 0.656 GHz over the first
   100 ns. The bottoms of the off bank capacitors float, start at 0 V and
   swing about 0.4 V below ground, where the switch's drain junction
   conducts, so they take about 100 ns to settle (scratch probe of the
   bench's tuning deck at ss). The tuning runs now last 180 ns and measure
   after 120 ns, and the loop bench locks at tt, ss and ff on the extracted
   ring.

Long tie-high pfets slowed the ring
   The first devices that tie an off bottom plate to vdd were pfets 0.42 µm
   wide and 8, 4, 2 and 1 µm long on bits 0 to 3, about 340 kΩ for the unit
   at tt against its 7 kΩ at 1.5 GHz. Band 0 at 0.85 V ran at 1.771 GHz
   against 1.859 GHz with floating plates (schematic at tt), because the
   channel of an on pfet is a distributed line whose gate capacitance (28 fF
   at 8 µm) loads the plate at the ring frequency, and bit 0's plate swung
   only 0.6 of its node. With one length on every bit, band 0 ran at 1.863,
   2.004, 2.175 and 2.363 GHz for 2, 1, 0.5 and 0.25 µm, against 2.538 GHz
   with no bank at all. The bank uses 0.5 µm, the shortest of these that
   keeps the pfet's resistance above four times the unit's reactance at the
   top of band 0 at ff (19 kΩ against 4.3 kΩ).

Tie-high pfets failed two rules
   In the first drawing of the tie-high pfets, the drain contact's li sat
   0.16 µm from the switch gate's li at the lowest band line (li.3 asks for
   0.17 µm), and the gate's poly contact sat 0.205 µm from the pfet's
   diffusion (licon.9 with psdm.5a asks for 0.235 µm). The pfets moved
   0.1 µm further below the band lines and the contact 0.06 µm further out.

Detector, retime flop and output buffer
---------------------------------------

Detector reset pulse of 550 ps
   The first reset delay used long-channel inverters. A short two-inverter
   chain replaces it.

Detector pulse spread of two to one over corners
   Slow ramps on heavily loaded nodes made the reset delay follow the
   thresholds (150, 214 and 303 ps at ff, tt and ss). Larger NAND3 gates and
   a two-stage delay with a strong last stage bring the ratio to 1.66. A
   delay from a res_high_po resistor and a MIM capacitor was worse (2.05),
   because both go high at ss, and a MOS gate capacitor was no better.

Skew between up and upb
   A weak inverter drove the pass-gate branch, and up and upb were 35 to
   50 ps apart. One splitting inverter now feeds an inverting branch and a
   pass-gate branch of equal strength, held complementary by a weak
   cross-coupled pair, and the skew is 9 ps or less.

Width offset near zero phase error
   The late side's output chain had not settled when the reset arrived, so
   the width difference was 8 to 12 ps off near zero. NAND3 devices of 6 µm
   instead of 3 µm halve it. The remaining gain bump of +4 to +6 ps and −2
   to −4 ps at ±300 ps is left for the model to take in.

Charge curve kink near zero phase error
   The blocks bench first simulated the detector and pump's charge curve
   with a 200 ps maximum step, and the solver crossed the switching in
   steps of 25 to 30 ps, so each comparison's charge was off by up to
   1.3 fC. Q(+20 ps) came out at −0.67 fC and the slope near zero at 1.5
   to 2 times the outer slope, which gave a fractional spur of −32.8 dBc
   at tt (model, blocks bench). Source points every 20 ps from 50 ps before
   each rising edge to 1 ns after it now hold the step, and the reduction
   checks the step there. The curve is then smooth, with an offset of
   −0.69 fC and a slope of 36 to 40 µA, and the spur is −40.5, −41.1 and
   −37.4 dBc at tt, ss and ff. The detector was not changed.

Retime output glitch
   q rose to 0.2 V on every clock edge while d was low, because the output
   stage began to discharge before the precharge node fell. A 2 µm evaluate
   stack brings the glitch to 0.04 V.

Output buffer edges at ss
   The output pfet was weak and the edges took 13.3 % of the period at ss.
   Wider output and gate pfets give 11.4 % and a duty of 50.0 %.

Divider
-------

Static flop slave did not flip
   With keepers of 1 µm length the slave of the ratio register stayed near
   0.67 V, because the keeper was as strong as the transmission gate.
   Keepers of 2 µm, a stronger master inverter and a 0.84 µm slave gate make
   it flip.

A register bit reverted after loading
   A flop's held internal node drove another flop's input gate, and the two
   weak keepers fought until the bit went back. Only inverter outputs now
   drive flop inputs.

Whole sequence failed at 2.1 GHz, tt
   A triangle clock source through the kit inverters gave the first cell a
   low phase of about 30 %, too short for it. The bench now uses a sine
   source, which gives a duty of about 50 %. The first cell needs a low phase
   of about 40 % or more at the top frequency, so the oscillator tap's duty
   matters.

Bench stopped by the solver
   KLU stopped with "timestep too small" in a kit buffer, and plain PWL
   sources did the same at 0.5 and 2.0 to 2.5 GHz, where time points landed
   a rounding step short of a corner. The bench uses the default solver, and
   the ratio bits come from a behavioural pwl source that ends on a flat
   segment.

Last edges missing at ss
   The stop time was counted from zero instead of from the anchor edge, so
   the last periods were cut off. The stop time now follows the anchor.

Anchor edge moved between runs
   The divider's operating point is not unique (latches and floating TSPC
   nodes), so two runs started in different phases. Both now start from zero
   with uic, which also removed a 14-minute stall in DC stepping at ff,
   1.71 V, 125 °C.

Wrong periods at ss, cold
   At ss, 1.71 V, −40 °C, ratios 7, 15 and 5 gave 15, 31 and 21. The run
   flops that remove cells from the chain were fed straight from NOR gates,
   too weak to overdrive the flop's keeper there. An inverter now sits
   between each NOR and its run flop.

First cell too slow
   The first version reached only 2.3 GHz at tt, limited by the loop from
   cell 0 to cell 1 and back within one clock. Lighter clocked devices in
   cell 1 and stronger drivers for its clock and end-of-cycle output bring
   it to 2.6 GHz.

Margin read at the row's minimum
   The blocks bench clocked the divider at 1.1 times the oscillator's top,
   the row's minimum, and stopped at the first pass, so div_margin read
   1.10 at every corner, the limit rather than the divider's top. The
   search now climbs from 1.1 in steps of 2 % of the oscillator's top
   until a ratio miscounts, and the bench prints div_top_ghz, the highest
   clock at which every ratio counts right. A miss at 1.1 still steps
   down. Driven outside the bench on each corner's header, with the
   oscillator's tops of the recorded fits (1.903, 1.470 and 2.686 GHz),
   the divider counted
   every ratio right up to 1.34, 1.32 and 1.24 times the top at tt, ss and
   ff (2.550, 1.940 and 3.330 GHz) and miscounted at the next step. The
   search then takes 14, 13 and 9 runs instead of one, about 13 s of
   processor time each with other runs on the machine. With the next step
   running beside the one being judged, it took 198, 177 and 121 s of
   processor time (3.1, 2.7 and 1.8 core-minutes more than the one run)
   and 1.8, 1.5 and 1.0 minutes of wall time. The blocks bench at tt,
   with two lanes instead of three, then printed the same div_top_ghz
   (2.55035 GHz) and div_margin (1.34) in 7.74 core-minutes and 4.36
   minutes of wall time, 1.6 of them in the search.

Loop bench
----------

Lock window narrower than the residual phase error
   The first lock criterion allowed ±50 ps about the mean of the corrected
   phase error. In the settling run at tt the corrected error has 20 ps rms
   with peaks of 54 ps in lock, so a run with a 3 ns start and a 2 ns step
   was judged unlocked in one run and locked in another with a control
   voltage 0.3 mV apart. The window is now ±100 ps, five times the rms and
   0.12 of an oscillator period, which still rejects both disturbances.

Two co-simulated modules in one deck
   A second d_cosim instance stopped with "This VVP simulation has already
   run", because only one Icarus instance runs in ngspice. The behavioural
   divider and the modulator share one module.

Compiled model not found
   ngspice lowercased the quoted path of the .vvp file, and the
   co-simulator silently got no ports. The file is copied beside each deck,
   and that warning now fails the run.

Time reversal from a delay in the Verilog
   A delay inside the module let Icarus run ahead of time steps that ngspice
   later rejected. The delay is now the co-simulator's output delay.

Reference lagged by 1 ns
   The XSPICE flip-flop's default output delay of 1 ns added to the preset
   phase error. Every bridge and gate delay is now set explicitly.

Timing estimate of 7,840 minutes
   The log line for time points was parsed as the run time. The parse now
   matches the whole label.

Operating point failed at ff
   Gmin and source stepping failed, and the transient fallback ran for over
   25 minutes, because the detector's latches and the divider's dynamic
   nodes have no unique operating point. A 100 Ω series resistor on the
   reference cured it in one scratch run and was dropped. Every run now
   starts without an operating point: a short run brings the detector,
   pump, filter and bias up from a 1 ns supply ramp with uic (latch,
   dynamic and ring nodes at 0 V, filter at the preset), and both loop runs
   start from its node voltages with the supplies up.

Irregular divider start-up edges
   After the start the divider's first periods are 4, 47 or 63 cycles, and
   they upset the count and sign checks (6 of 11 sign errors at ff in a
   scratch run). The reference now answers the divider's first 4 edges in
   the transistor run and 12 in the settling run, 0.2 ns late, and the
   checks skip the answered edges.

Pump too weak after the ramp
   The trim mirror's gate (about 23 pF, fed by about 11 µA) leaves the pump
   nearly off for about 0.85 µs after the ramp, and the ramp couples about
   0.56 pC into the filter. In the first ff run this gave fout_err_ppm of
   26.3. The started-state run holds vcp at the preset until release.

Start glitches paired the wrong edges
   Kit buffers and the retime flop start high when the supplies are already
   up, which gave 11 of 11 and then 9 of 11 false sign errors at ff, and
   "error does not move with the step" at tt. Waveforms are now read from
   the reset's release, fb starts low, and the answers are pulses.

Modulator start burst
   After reset the co-simulated modulator applies 23 for seven periods,
   which puts a 3.6 ns phase step on the loop at the start. Answering 12
   edges in the settling run covers it.

Settling time set by the modulator's residual
   The first loop's settle_us of 1.29 µs disagreed with a linear
   calculation of 0.94 µs at the same gain. The locked residual (20 ps rms,
   54 ps peaks) is 1 to 2.7 % of a 2 ns step, so the last crossing of the
   ±5 % band was set partly by the modulator's noise. The model with the
   same residual read 1.17 µs for a 2 ns step against 0.915 µs with the
   residual subtracted, so the linear figure is the noise-free one. The
   step is now 5 ns, inside the detector's linear range, and the residual
   moves the settling time by at most 2.6 % at tt.

Newton stalled at ss
   The ramp-start run averaged 34 iterations a step at ss. A shunt of
   1 TΩ on every node of the start-up decks brings it to 3.3.

Several rings in one tuning deck
   Six rings in one deck took 14 times as long as one ring. The tuning
   runs one ring a deck, three decks at a time.

Settling run too short for the frequency figure
   With 200 reference cycles before the step, fout_err_ppm at tt came out
   at 20.08, just over its limit. The settling run keeps 250 cycles before
   the step.

Supply meters of 0 V broke the transistor run's start
   With every block behind a 0 V source to read its power, vdda touched
   only sources, and KLU could not hold its initial condition, so ngspice
   stopped the transient with "out of memory" right after the tuning
   (make loop CORNER=tt). Without that initial condition the run went on,
   but the meters' currents joined Newton's convergence test and raised
   the iterations on an 80 ns slice of the tt transistor deck from 28,775
   to 42,460 (92 to 134 s). Sense resistors of 10 mΩ replace the sources:
   28,745 iterations and 107 s against 105 s without meters, block
   currents within 0.01 % of the 0 V meters and at most 0.10 mV of drop
   (scratch runs).

New mirror metered under the bias
   The loop bench splits the bias's supply meter by the drain currents of
   a fixed list of V-to-I devices. The temperature share's own mirror
   (xtcmd, xtcmm) was not on it, so its 0.88 mW at tt counted as bias
   rather than V-to-I (loop bench, signoff sim at tt). Both devices are on
   the list now, and the power test's columns have an entry for every
   listed device, because a shorter list of currents left the new names
   unread.

Control logic
-------------

Trim table would not compile
   Icarus 13 rejected the generated trim table, because it supports
   neither unpacked nor packed array parameters. The generator now writes
   a function with a case statement.

Ratio 0 hung the logic bench
   The high half of the word pipeline reset to 0, so the logic presented
   ratio 0 at 1.467 µs in the reset case, and the harness looped without
   advancing simulated time. The high half now resets to NDIV's reset
   value. The harness raises on any ratio outside 5 to 32, and every case
   has a limit of 400 µs of simulated time.

Trim two codes off at N = 23.75
   After the trim law's reference difference moved from 80 to 82.4, the
   committed table was stale and gave trim 20 against 22 from the law. The
   table was generated again, and a test now compares it with the
   generator's output.

Trim table of the re-sized bias broke the slow view's timing
   The blocks bench's fit at tt of the re-sized bias asks for a reference
   difference of 75.8 (``python -m model.trim_calibration`` on the fit of
   ``signoff sim signoff/sapsyn.toml blocks --corner tt``), where the
   table holds 82.4, so the trimmed bandwidth sits about 8 % above the
   fit's centre (bw_mhz 1.16, 1.10 and 1.22 at tt, ss and ff in the worst
   ratio, within 0.7 to 1.3 MHz). With D_REF at 75.9 and the table
   generated again, the blocks bench at tt gave bw_mhz 0.923 and 8.21 ps,
   but the flow bench gave −0.118 ns of setup slack at the slow view,
   against 0.048 ns with the old table (signoff sim flow, same session), so
   the table stays at 82.4 until the logic's timing has room for it.

Enable while vdd still ramps was not ruled out
   No document said when CTRL.enable may be set. Scratch runs of
   sapsyn_bias with its top-level loads (the pump at trim 17 with up and
   dn off, the filter, the ring with en_vco low, park_sel at 0.85 V), with
   vdd ramped from 0 V over 20 µs and en_bias tied to vdd, at tt, ss, ff,
   ss 1.71 V −40 °C, ff 1.71 V 125 °C and tt with high and low passives
   (schematic; the deck is not in the project and was not run again for
   this note), left the ring's current, read by copies of a starver finger
   on vbn and vbp, 50 to 80 % below its operating point 40 µs after the
   ramp. The start-up timer (0.25 µA into 0.35 pF) runs from en_bias and
   ends the bypass about 13 µs into the ramp, before the beta multiplier
   and vdd are up, and icopy (15 MΩ, 6 pF) and tcmg (10 MΩ, 14 pF) then
   relax over 90 to 140 µs, so the band search and the gain counts would
   run on a ring at about a third of its current. With en_bias set after
   vdd has settled, or after a 20 ns ramp, the same current was within 3
   to 9 % of its operating point at 2 µs and within 0.4 % by 20 µs at tt,
   ss, ff and ss 1.71 V −40 °C. No bench meets the slow case: every
   transistor run starts the bias from an operating point or a 1 ns ramp,
   and the logic bench's plant has no bias start-up. The datasheet's
   Start-up and lock section and the README now say that CTRL.enable must
   be set only after vdd has settled within 1.71 to 1.89 V.

Loop model
----------

Spur figure read the modulator's noise
   With an ideal pump (model, first-cut fit) the largest lobe near 21 MHz
   read −37.7 dBc, and a
   threshold of ten times the floor gave a bound of −32.9 dBc. Nothing told
   lines from the shaped noise, and sampling the phase once a reference
   period folded images in, overstating the noise 2.04 times at 25 MHz.
   Lines are now found against a running-median floor, and the sampling
   images are taken out with the exact sampled-over-continuous gain. The
   same fit then gives a bound of −40.9 dBc.

Ring noise read as its white level
   The noise bench gives the ring's whole noise at 1 MHz, flicker included,
   and the model read it as the white level. With the 3.36 MHz flicker
   corner at tt (model, recorded tt fit) this overstated the ring by 6.4 dB (18.6 ps instead of
   8.9 ps). The entry is now read as the whole noise at 1 MHz, and a test
   checks it.

Spread gain low on a flat spectrum
   A Hann window weighted the sweep's frequencies and gave 10.5 dB on a
   known flat spread of 14.77 dB. The spread gain now takes no window and
   runs over whole triangle periods.

Phase margin given as met without the V-to-I's pole
   The datasheet's Results marked phase_margin met (58.2° at ss, model
   fitted from the blocks bench in the CI run at bc19667) and the README
   said that every row meets its limit, while the model's open loop
   leaves out the V-to-I's own pole, with which the margin at ss falls
   under 50° (``signoff/pending``, vtoi_pole_in_model, gives the pole and
   the margin with it, from the present bias's scratch .ac in Oscillator
   and bias and a scratch calculation with ``model.loop.open_loop`` on the
   recorded fits). The datasheet now gives the row's status as met in the
   model and not met at ss with the pole while that pending row stands,
   and the README excepts it.

Noise bench
-----------

Ring noise misses −92 dBc/Hz at 1 MHz
   The ring gives −90.3, −89.4 and −89.7 dBc/Hz at 1 MHz at tt, ss and ff
   (model estimate from schematic device noise, noise bench run once at
   each corner outside CI). Flicker of the minimum-length inverter nfet
   and of the 0.5 µm starver sets it. Both nfets at four times the area
   reached −92.3 dBc/Hz at tt in a scratch copy of the netlist. The drawn,
   re-sized ring (Drawn ring, above) reads −95.7, −95.3 and −93.8 dBc/Hz at
   tt, ss and ff (model estimate from the extracted ring's device noise,
   blocks bench).

V-to-I noise sets the jitter
   Referred to vctrl, the V-to-I converter gives 213 nV/√Hz white with a
   3.4 MHz flicker corner at tt, so 38.6 of the model's 39.7 ps of integer
   jitter. The flicker of the ring's bias diodes, multiplied by the mirror
   of four to the starvers, and the low gain of 0.13 V/V from vctrl to vbn
   cause it.

Copies sharing one bias pulled each other
   In the two-copy kick run the measured phase shift decayed by 17 % over
   42 cycles, because both rings drew on one bias. Each copy now has its
   own bias.

Window means read drift as a phase step
   Means over windows before and after each kick took the slow frequency
   drift after the kick for a phase step, and the ISF's mean came out 0.082
   instead of 0.045. Lines are now fitted before and after each kick, and
   the result was checked against kicks 20 cycles apart.

Blocks bench
------------

Pump DC sweeps took 500 s
   The pump's operating point needed gmin stepping at every DC point. Holds
   of 1.5 µs inside one transient give the same Icp within 0.1 % in 25 s.

Pump current ramp read the compliance early
   A vcp ramp of 0.02 V/µs put the fall of the up current 0.15 V early,
   because the replica amplifier lags the ramp. Steps with 1.5 µs holds
   replaced the ramp.

Divider clock cell missing
   sky130_fd_sc_hd__inv_2 is not in the bench's cell list, so the divider
   deck stopped with "unknown subckt". The clock now comes from a tanh
   source through 200 Ω.

Tuning time step too coarse at ff
   At ff the curves rise by up to 0.68 of f per volt at their foot, above
   the 0.6 that the step bound allowed, which forced fewer than 50 steps a
   cycle and 13 reruns. The bound now follows the last measured slope.

A failed measure stopped the run
   A .meas out of its interval prints "Error:", which fails the whole
   ngspice run. Edges are now counted before any measure.

Bench over its core budget
   The first whole blocks bench run at tt took 10.1 core-minutes. Fewer tuning points
   and cycles, fewer divider tries and bounded time steps bring it to 7.0
   to 8.6 core-minutes a corner.

CI over its core budget on the extracted ring
   With the extracted ring, CI took 221 core-minutes, above 200. The blocks
   bench's drift runs at −40 and 125 °C took about 5 core-minutes a corner
   and were rerun at every corner by the bandwidth fault, and the loop
   bench measured three bands across the compliance to choose one. The
   drift rows now have their own bench, and the loop bench measures only
   the band that its probes place nearest the target. CI then took 175
   core-minutes with every figure unchanged. The blocks bench still prints
   10.7 to 11.7 core-minutes a corner under CI's load.

Blocks bench over its core budget on the extracted ring
   Under CI's load the blocks bench printed 10.7 to 11.7 core-minutes a
   corner. Every band's third tuning point ran twice, because the bound
   took the slope of the curve's flat foot (0.25 of f per volt) for the
   steeper middle (0.6), and the ring's impulse-sensitivity run took 3.5
   minutes with 30 kicks 5 cycles apart. The bound now takes the larger of
   the last slope and the foot's growth, and 20 kicks 4 cycles apart give
   jitter_int_ps 31.46 against 31.45 at tt. The bench took 8.5
   core-minutes at tt with other runs on the machine, against 8.9 alone
   before.

Logic hardening
---------------

Ripple carries at the slow view
   After routing, setup slack at the slow view (ss, 100 °C, 1.60 V) was
   −2.27 ns on the 6 ns clk_div: the modulator's accumulator halves, the
   ratio's word and the triangle's carry are 9 to 10-bit ripple carries
   at about 0.75 ns a bit, and the modulator's stages add the new value
   of the stage before within the same clock. SSC_STEP, computed from
   pwdata within the APB write cycle, missed by 2.01 ns on clk_ref.
   Synthesis without the kit's adder map rebuilt the same ripple from
   majority gates (−2.9 ns at floorplan), ABC clock periods of 2 and
   1.5 ns changed nothing, and swapped arithmetic operators reach only
   sums of 14 bits or more (−2.0 ns at floorplan). The clk_div adders are
   now Kogge-Stone prefix adders without the kit's adder map, and the
   modulator, ratio, triangle and adders are synthesised as modules of
   their own, because ABC slows every path of a module to the module's
   longest one and the clk_ref paths had set that target. A written NDIV
   and its step take effect one clk_ref cycle after the write. Slack at
   the slow view became +0.19 ns after routing (make flow at 9d3c17b).

Prefix adders rebuilt as ripples
   With the kit's adder map on, synthesis found the full adders in the
   prefix adders' logic and rebuilt the ripple (−3.64 ns at floorplan).
   The adder map is off.

Bit-by-bit adders slowed the logic bench
   The first prefix adder, written one bit at a time, took the logic bench
   from about 70 s to over 8 minutes in Icarus. One vector expression a
   level of the tree restored it.

Carry into 54 loads
   The triangle's carry_down drove 54 loads through the generic adders
   (−0.24 ns at floorplan). Plain ±1 expressions replaced them.

Unbounded repair after routing
   The first run spent about 4 minutes in the repair after global
   routing, chasing setup paths that it could not fix. Every repair after
   the clock tree is now capped at 600 iterations.

No VCD from the cocotb run
   cocotb's Icarus runner passes -none to vvp unless it dumps every signal
   itself from time zero, so the activity run wrote no VCD. The flow's
   runner swaps it for -vcd, and the dump starts at lock: 100 and 800
   locked cycles both gave 3.72 mW on the netlist after the clock tree.

Filter bench
------------

Results written into a plot that did not hold them
   The first deck stored R1 and the capacitors with let const.name from
   the .ac plot. ngspice makes no vector that way unless const already
   holds one, so every later figure was an error and the run was void
   (signoff sim, filter bench at tt). The deck now creates each result in
   const, at −1, before the analyses, and prints nothing unless all are
   positive.

Output gating
-------------

Figures in this section come from the gating bench (``signoff sim
signoff/sapsyn.toml outbuf``), schematic, unless a scratch run is named.

Plain gate cut pulses
   The earlier buffer gated the input with a NAND, so an en edge inside a
   high phase cut or started that pulse. In the gating bench at tt its
   shortest pulse was 7.3 % of the period (61 ps), and 31 of 445 pulses
   were under 45 %. The buffer now takes en through a flop on the falling
   input edge, so the gate's enable changes only while the input is low.

Latch with a delayed gate
   A latch open while the input is low, as in a clock gating cell, with
   the gate opened by a copy of the input delayed by two stages, cut
   pulses to 32 % at tt. An en edge about 100 ps before a rising input
   edge left the latch half switched when the gate opened. With the
   latch reopened only once the taper showed the gate shut, it never
   opened within a 1.2 GHz low phase and clk_out never stopped. The flop
   gives its slave the whole low phase to settle.

Slow flop shortened the first pulse at ss
   With minimum devices in the flop and 1 fF wire loads on its nodes, the
   first pulse after an en edge 20 ps before a falling input edge was
   43.7 % at ss. The master shut half switched, and its weak keeper was
   still resolving when the next rising edge opened the gate. A sweep of
   the en edge in 1 ps steps (scratch run at ss) showed first pulses
   shortened over about 50 ps of en timing, down to 37 %. A faster
   master and slave and clocked keepers of 1 to 2 µm shrink that window
   below the sweep's step, and the same sweep on the final buffer gives
   a worst first pulse of 50.2 % against 50.6 % steady. A window of this
   kind remains, because en is asynchronous to the input.

Stopped clock left the flop enabled
   The flop takes en only on a falling input edge, so when the ring
   stopped while enabled and en fell during the stop, the flop kept its
   enable, and the first rising edge after the restart passed a whole
   pulse with en low (scratch run at tt, clock held low for 30 ns, en
   falling 5 ns into it). The node live now falls 5 to 12 ns after en and
   clears the flop, and the same run gives no pulse. The master takes en
   and live together, so the 0.2 to 0.3 ns that live takes to rise can
   never open the gate inside a pulse.

Bench clock skewed the duty
   A sine through a kit inverter and a copy of the ring's output stage
   gave the bench's input a duty of 56 % at tt, and 46.7 % without the
   kit inverter, which hid the buffer's own skew. A pulse with 60 ps
   edges into the copy of the output stage gives 48.4 %.

Gate pfets set the duty
   The gate's series pfets at 0.84 µm slowed the rising edge and gave a
   duty of 44.9 % at tt, and at 1.5 µm the buffer added 1.7 % to its
   input's duty. They are 1.3 µm.

Late start counted as a miss
   The first gating check allowed two periods from an en edge to the
   first pulse, and at ss clk_out started 2.01 periods after an en edge
   that met the sampling edge, because the buffer's own delay is 0.53 of
   a period there. The allowance now adds the delay measured in the
   steady run.

Disable cut the last pulse
   Clearing enable dropped en_out, en_vco and en_bias on the same clk_ref
   edge, and the ring's tap gate forces ck low at once, so a high ck was
   cut while the buffer was still enabled. en_vco and en_bias now fall one
   reference cycle after en_out, by which time the buffer has stopped on a
   falling edge (logic bench case ring_outlasts_the_output_at_disable,
   which failed on the earlier sequencer with all three falling at cycle
   1378).

Bench time
----------

Loop bench's tuning over the blocks bench's sweep
   The loop bench first tuned with the shared sweep, each point its own run
   with its band's frequency at the middle voltage as the only hint. The
   run's low bound was then half that frequency, so each run lasted 120 ns
   and 70 cycles of half the ring's frequency, and the six points took 5.5
   minutes on one core at tt. Each run is now bounded by an estimate of its
   own frequency (1.15 and 0.8 of it) and reads 20 cycles after 120 ns.

Settled probes for the loop bench's band
   The loop bench's four probe bands first ran past the bank's settling,
   as its curve does, since the former tuning deck started every copy from
   zero and read band 5 up to 6 % low at ss. That cost 40 s a corner. From
   the sweep's operating point the short reading agreed with the settled
   one within 0.4 % at tt, ss and ff (hand-written corner headers for ss
   and ff) and placed the same band, 2, 0 and 6, so the probes are read as
   the blocks bench reads its bands.

Kicks placed from the sweep's frequency at ss
   With the noise bench's own frequency probe gone, the kicks were placed
   from the tuning curve's value at the operating point, 1.2 GHz. In the
   ring's own run at ss the period settled to 836.8 ps, 0.42 % longer than
   assumed, so the kicks walked 0.17 of a cycle over each run, left 0.188
   of the cycle unsampled, and the blocks bench failed at ss (CI run at
   c2b23aa). The runs now place their kicks again, once, from the period
   they measured when the first placement leaves a gap over 0.15 of the
   cycle.

Transistor run one cycle short at ff
   The loop bench's all-transistor run was cut to stop one reference
   period after the ten compared cycles, which held at tt, but at ff the
   run then held ten cycles after the skipped start and the bench failed
   (CI run at c2b23aa). It stops two periods after them again.

Impulse sensitivity shared out over two runs
   Splitting the ring's 20 kicks over two runs side by side, each kick at
   the same phase, raised the ring's L at 1 MHz by 0.06 dB at tt, and the
   impulse sensitivity's mean moved from −0.040 to −0.058, most likely
   because every kick now falls in the first 48 cycles of its run, while
   the bank still settles (not checked apart). Shifting the kicks by half
   their phase step moves L by 0.02 to 0.03 dB and the mean by 0.03 in
   either form, and jitter_int_ps moved from 31.4549 to 31.4622 ps, since
   the V-to-I sets it. The runs stay split, and the run before the first
   kick is 8 cycles instead of 12, which moved L by 0.003 dB.

Drift curves from bounds that held at every corner
   The drift bench measured each chosen band's curve in three runs a
   temperature, and every band's first point started from bounds that
   hold at every corner: 20 cycles of the band's middle frequency at 64
   to 67 steps a cycle of its own, about 1,020 time points against about
   690 for the later points. The chosen bands of each temperature now run
   in one run from the fastest, and every point after the first band
   takes its bounds from the band before it at the same voltage, scaled by
   the two bands' middle frequencies, with the step 5 % above that
   estimate and the run 11.5 of its cycles. In the curve runs before the
   change the estimate came within −1.6 to +2.9 % of the point at tt, ss
   and ff. The curve runs took 49,159, 36,108 and 54,620 time points at
   tt, ss and ff against 59,752, 42,897 and 67,406, and at tt 112 s of
   processor time against 134 s (the decks of a drift bench run before
   and after, rerun one at a time under the same load). Every band chosen
   stayed the same, since the middle sweeps' waveforms are identical to
   the byte. drift_vctrl_high_v moved from 1.00434 to 1.00414 V at tt and
   from 1.23824 to 1.23798 V at ss, drift_vctrl_low_v from 0.637584 to
   0.637953 V at ff, and the other figures did not move, because the first
   band of a run, which sets them there, is measured as before.

Middle sweep one band past the lowest target
   The middle sweep stopped only once the run's own three-cycle reading
   fell under 0.95 of the lowest target, so it ran one band more than the
   bench reads (band 12 at both temperatures at tt). Over every middle
   point at tt, ss and ff the run's reading lay 0.02 % below to 0.7 %
   above the bench's longer reading, and the margin is now 0.99. That
   saves 690 time points a temperature at tt and 683 at ss, −40 °C, and
   the stop can still only come late, never early.

Several rings in one run
   Two copies of the tuning deck's ring and bias in one transient, with
   the same step and length, took 48.6 s of processor time against 21.7 s
   for one copy, and four copies 171 s, with the same Newton iterations
   per time point (scratch decks at tt, 16,008 time points each). Every
   point keeps its own transient.

Shorter drift readings
   Reading each curve point over its first ten edges instead of the run's
   eleven to fifteen would shorten the curve runs by another tenth, but
   on the waveforms of the drift bench before the change it moved
   drift_vctrl_low_v and drift_vctrl_high_v by −2.9 and −2.6 mV at ss
   (−0.1 and −0.5 mV at tt), because the ring still settles over the
   read edges. The runs keep their length.

Settling run's step from the reference and divided clock
   The settling run took 10 steps an oscillator cycle, although its
   oscillator is a phase integrator. With only its largest step raised to
   250 ps, 500 ps or 1 ns (scratch reruns of its deck from a loop bench run
   at tt), residual_rms_ps rose from 13.94 to 18.9, 37.6 and 71.9 ps. The
   reference and the divided clock come from behavioural sources that hold
   no charge, so the truncation error test never saw their edges and the
   step crossed them whole, which is also why 5 steps a cycle doubled the
   residual (CI time). A 1 pF capacitor on each source made the test
   resolve both edges, but at 250 ps the run still took 508,424 Newton
   iterations against 523,547: the trapezoidal rule leaves the current of a
   capacitor across a source ringing from one step to the next, which costs
   iterations at every step. Each capacitor now sits behind 50 Ω, and the
   50 ps time constant damps that ringing, while the step grows to 200 ps
   between edges. Against a scratch run at 50 steps an oscillator cycle,
   each cycle's corrected error stays within 1.6 to 2.9 ps rms after lock
   and 4.6 ps during the pull-in, where 10 steps gave 3.1 to 3.4 and 4.2
   ps.

   At tt, with the tuning unchanged, the run took 119,642 time points and
   437,996 iterations against 154,846 and 523,547, and the bench's deck 163
   s of processor time against 202 s for the old one (the two side by side,
   the machine otherwise nearly idle). settle_us moved from 1.28188 to
   1.28226 µs (+0.03 %) and overshoot_pct from 14.144 to 14.096 % (−0.34
   %). residual_rms_ps fell from 13.94 to 12.54 ps (−10 %): the 50-step run
   gives 12.23 ps, so 10 steps overstated it by 14 %, and the model's
   residual_err_pct rises from 1.6 to 9.5 %. fout_err_ppm went from 5.93 to
   4.33, the lock held 167 cycles as before, settle_err_pct went from 4.07
   to 4.10 % and overshoot_err_pct from 5.79 to 5.47 %. At ss and ff the
   iterations fell from 491,287 to 410,937 and from 566,215 to 499,597,
   settle_us and overshoot_pct moved by at most 0.6 %, and residual_rms_ps
   fell by 8 to 9 %, as at tt (loop bench at ss before and after, and at ff
   the CI run at c4b0d4e for the figures and the old deck rerun for the
   iterations).

Settling run's step at ff
   With a bare capacitor on each source, a 250 ps largest step and a charge
   tolerance of 2e-14 C, the settling run at tt and ss took 15 and 17 %
   fewer iterations, but at ff 14 % more (646,624 against 566,215), with
   7.6 iterations an accepted point against 5.4 at tt. Damping the ringing
   cut the iterations of a shorter scratch run at ff by 28 %. With the
   damped capacitors the iterations at ff were 507,890, 499,597, 517,793
   and 1,169,418 for a largest step of 167, 200, 250 and 500 ps, and at tt
   437,996, 421,847 and 409,219 for 200, 250 and 500 ps, so the step stops
   at 200 ps, clear of the rise at ff.

Settling run tolerances that failed
   In scratch reruns of the tt settling deck, the transient never settled
   after the step with trtol at 3 or 7 (xtrtol, against the 1 that XSPICE
   sets), device bypass moved settle_us by −5.7 %, Gear integration took
   3.7 times the iterations and xmu of 0.4 twice as many. A charge
   tolerance of 1.5e-14 C, with the damped capacitors, cut another 9 to 11
   % of the iterations, but left each cycle's error during the pull-in 9.0
   ps rms from the 50-step run, and 3e-14 or 1e-13 C left it 8 to 16 ps
   from that run throughout, so the tolerance stays at ngspice's.

Transistor run's own truncation tolerance
   The transistor run took 50 steps an oscillator cycle at the trtol of 1
   that XSPICE sets. At 25 or 35 steps a cycle alone it took more time
   points (28,502 and 28,260 against 26,189) and more iterations, because
   the truncation error test then rejected more steps (scratch reruns of
   its tt deck). Its checks are counts, signs and power, so it now takes a
   trtol of 3 (xtrtol) at 25 steps a cycle: 15,760 time points, 71,139
   iterations and 131 s of processor time against 26,189, 103,539 and 213 s
   (the two decks side by side at tt, the machine otherwise nearly idle).
   power_analog_mw moved from 6.8621 to 6.8671 mW (+0.07 %), the blocks by
   at most 0.4 %, transistor_initial_error_ns from −0.3232 to −0.3181, and
   the 10 counts and 11 signs stayed free of errors (loop bench at tt
   before and after). At ff the iterations fell from 151,715 to 111,728,
   power_analog_mw moved by +0.07 % and the blocks by at most 0.7 %
   (against the CI run at c4b0d4e), and at ss power_analog_mw moved by
   +0.11 % and the retime flop by −1.5 %. At trtol 7 the run took only
   54,107 iterations at tt and 76,471 at ff, but at ff power_analog_mw
   moved by +0.9 % and the retime flop's power from 0.0602 to 0.0556 mW
   (−7.7 %).

Transistor run's start at a looser trtol
   At trtol 7 the divider's first periods after the release were 3 and 4
   cycles, where they had been 24 at trtol 1. The second edge came while
   the first answer, 5 ns long, was still high, so it went unanswered, the
   train started one edge early and only 10 reference cycles followed the
   skipped start (scratch rerun at tt). The transistor run's answers are
   now 1 ns long. Its length stays at four answered edges and a stop half a
   period after the last compared edge, since the divider's start changes
   with the corner and the tolerance, and a shorter run has failed at ff
   (Transistor run one cycle short at ff).

Loop bench's tuning runs read earlier and shorter
   Each of the six runs on the chosen band waited 50 ns for the off bank
   plates and then read 20 cycles of its low bound. Each run starts from
   the operating point at its own band, and the band 0 runs of a loop bench
   at ss held their period within 0.02 % of the settled value from 10 ns on
   and within 0.002 % from 30 ns on, the band 2 runs at tt within 0.002 %
   from 10 ns on. Read over the same waveforms after 30 ns for 10 cycles,
   vctrl0 moved by at most 1 µV at ss and 8 µV at tt, and the gain counts
   by at most 0.003. The runs now do so: 17,210 time points against 30,108
   for the six, 4.8 and 7.7 s of processor time for the slowest and fastest
   point against 9.0 and 12.4 s (their decks rerun side by side), and 0.44
   minutes of tuning against 0.54 (loop bench at tt before and after, two
   to four other runs on the machine). Band 2 and trim 13 stayed, vctrl0
   moved from 0.824661 to 0.824653 V, kvco_mhz_per_v from 532.586 to
   532.599, count_high from 302.459 to 302.461, and count_low stayed
   216.041. In the settling run that shift moved settle_us from 1.28226 to
   1.28138 µs, overshoot_pct from 14.096 to 14.095 % and residual_rms_ps
   from 12.54 to 12.72 ps. At ss and ff vctrl0 moved by 1 and 4 µV and the
   counts by at most 0.003. The probe of four bands keeps its one run.

Loop bench time at tt
   Run back to back at tt with little else on the machine, the loop bench
   took 4.82 minutes and 9.93 core-minutes before the changes above and
   3.82 and 7.13 after. Its settling run took 238 s of processor time
   against 185 s, its transistor run 224 s against 130 s, and its tuning
   0.69 minutes against 0.56. The settling run still sets the bench's wall
   time. Its cost lies in the detector, pump and buffers around each edge:
   at 10 steps an oscillator cycle the points between edges took under a
   fifth of its Newton iterations (runs with a coarser step between edges),
   and its length is held by the lock and the frequency figure (Settling
   run too short for the frequency figure).

Spur measurement
----------------

Long records slowed by the record layout
   The near-integer words' 65,536-cycle records first took 58 s of
   simulation for the 363 rows of the three modes, as long as the whole
   model had taken before, and two tasks on three workers brought the
   model to 124 to 181 CPU seconds at tt against about 60. A third of the
   simulation went to cache misses: each step of the loop wrote one edge
   time into every row of row-by-cycle records, rows 528 kB apart. The
   loop now keeps its records and ratios cycle by row while it runs and
   turns them at the end, with the same results to the bit, and the 363
   rows take 38 s.


Flow
----

Antenna margin at global routing missed two nets
   With a 20 % ratio margin at global routing and no repair after
   detailed routing, the final check found two nets over met1's side-area
   limit, 590 and 555 against 400 (make flow at 9577d75). The global
   router's estimate had joined each sink's met1 to the driver's
   diffusion, which raises the limit to 2,956, while the detailed router
   reached those sinks through met2 and left the met1 piece on its own. A
   margin of 75 % still left one net (make flow at a4b6c69), so diodes go
   in after detailed routing whenever the final check finds a violation.

Reused pin access for late diodes
   Detailed routing reuses the pin access that the global router stored.
   A diode placed after detailed routing has none, and the router stopped
   on an assertion in its pin access table. The repair after detailed
   routing computes pin access again, 5.6 and 6.6 CPU minutes on two
   threads in the two runs that needed it.

Met2 as the lowest signal layer
   Global routing from met2 up took all runs off met1, but the detailed
   router's first pass took over three times as long. Met1 now keeps a
   fifth of its tracks for the global router. In trial routes of the
   placed netlist at 9577d75 on one thread, holding back four fifths cut
   the first pass from 4.6 to 3.0 CPU minutes and its violations from
   4,971 to 2,667, and holding back nine tenths took 4.0 minutes.

Flow bench time
   At 219b51f the flow bench took 5.16 minutes of wall time and 8.51
   core-minutes on two threads, and with the cuts below 2.90 and 4.50 in
   one run (9cf3795), 3.20 and 4.95 in a second and 3.81 and 5.85 in a
   third (4dac500, the same layout), all with ``signoff sim
   signoff/sapsyn.toml flow`` and two or three other benches on the
   machine (load average 3 to 4). The third run was slower in every stage,
   even in single-threaded synthesis (14.1 s against 10.4 s). Processor
   seconds by stage, from the flow's logs of the first run at each commit:

   =========================  =======  =======
   Stage                      219b51f  9cf3795
   =========================  =======  =======
   Synthesis                  11       11
   Floorplan                  5        3
   Placement                  31       15
   Clock tree                 10       4
   Global routing             127      53
   of it pin access           84       19
   Detailed routing           301      152
   Fill and final report      9        8
   Sessions, Icarus, rest     19       23
   =========================  =======  =======

   The layout changed, and every figure with it, each within its row:
   setup_slack_ns 0.3011 to 0.2875 ns (slow view), hold_slack_ns 0.1010 to
   0.0776 ns (fast view, 0.2138 to 0.1827 ns at the slow view),
   setup_slack_fast_ns 2.7955 to 2.8083 ns, logic_power_mw 1.90838 to
   1.89535 (−0.7 %), cell_count 6,359 to 6,413, cell_area_um2 56,863.3 to
   57,134.8 and utilisation_pct 45.813 to 46.032. route_violations,
   antenna_violations, antenna_violating_pins, derate_pct, ref_period_ns,
   div_period_ns, flop_count (698) and clock_gate_count (7) did not move.
   The CI run at c4b0d4e gave 1.90609 mW for the same layout, because its
   cold start read the fit recorded before it. On one thread, as on a
   2-core host, the same layout took 67 s from the floorplan through
   global routing and 163 s of detailed routing (scratch runs), so the
   bench should take about 4.5 minutes there, and about 11 minutes on a
   host 2.5 times slower (not run on such a host). Most of what is left is
   the detailed router's first three passes, which reroute every worker.
   The entries below give each cut on its own.

Pins on the right edge beside the last power stripe
   The kit's grid put its last met4 stripe (VDD, x = 353.4 to 355.0 µm)
   on the core's right edge at 355.12 µm, and its via stacks leave a met3
   pad on every VDD rail there. The pins on that edge start at 355.58 µm
   on met3, and six violations between VDD and the routes of en_vco,
   band[3] and ratio[5] outlived every pass up to the router's stubborn-tile
   pass, which took 42 of its 301 processor seconds (signoff sim at
   219b51f). In a trial with padding in global placement, two of them
   (en_vco, ratio[2]) held the router in stubborn-tile passes up to its
   27th pass, 469 s on one thread. With a core margin of 3 µm instead of
   1 µm (die 360.38 instead of 356.38 µm a side, same core), a scratch run
   on one thread finished in its first guide-tile pass, after 277 s of
   detailed routing against 353 s for the route of 219b51f on one thread
   (logic_power_mw 1.876).

Abutted cells slowed pin access
   Pin access took 84 processor seconds on two threads in the bench, and
   93 s on one in a session of its own on the same placement. With a free
   site on each side of every cell in detailed placement it took 48 s, and
   the detailed router's first four passes 229 s instead of 264 s (scratch
   runs on one thread with the 3 µm margin, logic_power_mw 1.895 against
   1.876). Two sites stopped global routing on congestion after its
   antenna repair (GRT-0232), and a site in global placement as well left
   the two violations of the previous entry. One site in detailed
   placement is used.

Antenna repair after the route and access points a pin
   With the margin and the padding, the bench needed the repair after
   detailed routing (9.46 core-minutes, signoff sim): the met3 of
   clknet_1_1__leaf_clk_ref reached a side-area ratio of 521.8 against 400
   at the CLK pin of the search registers' clock gate, and the repair's
   fresh pin access and route took 123 processor seconds. With one access
   point a pin instead of the router's default (4,212 generated instead of
   8,523), pin access took 16 s instead of 48 s on one thread and the
   first pass of detailed routing 31 s instead of 80 s, and the same
   placement routed in 163 s with no repair. Two access points gave 31 s,
   a first pass of 52 s and the repair again. Four placements with one
   access point (core utilisation 39, 40, 41 and 42 %) routed in 146 to
   176 s, none with a stubborn-tile pass or a repair, and their
   logic_power_mw spread from 1.895 to 1.931, so a change of placement
   alone moves the power by up to 2 %. Without the padding, the same
   setting took 410 s with a stubborn-tile pass of 99 s on met1 and a
   repair, whose fresh pin access with the default count routed to no
   violation. Its fresh pin access with one access point, tried on a route
   made with two (scratch rerun of the two-point route above), stopped the
   router on a pin left without an access point (DRT-1231, _4590_/B), so
   the repair keeps the default count. With it, a repair forced on the
   route of 9cf3795 (1,200 diodes at a 90 % margin, scratch run) routed to
   no violation.

Metrics reports in every stage
   Every stage of the kit's flow ran its metrics report (timing at both
   views, power and design checks), and no figure read any of them except
   the final report's cell count. Without them the stages wrote the same
   layouts (the same database checksum after every stage, the same SPEF
   and netlist) in 67.5 instead of 86.4 processor seconds from the
   floorplan through global routing and the final report (scratch runs on
   one thread: clock tree 7.7 to 3.9 s, resizing 4.9 to 1.8 s, detailed
   placement 4.6 to 1.8 s, global routing 44.0 to 40.4 s, final report
   7.2 to 4.2 s). The bench's antenna
   session now counts cells, taps and their area on the final layout, and
   gives the final report's figures for the layout of 219b51f (6,359
   cells, 56,863.29 µm², 45.813 %).

Placement on two threads
   Global placement took 17 to 21 processor seconds on two threads and
   9 to 10 s on one, in the same 9 to 12 s of wall time and with the same
   layout (bench runs and scratch reruns of the stage, 13.6 s with
   OMP_WAIT_POLICY=PASSIVE), and the clock tree stage took 7.8 s against
   4.1 s. Placement and the clock tree run on one thread and routing on
   two, which gave 4.50 core-minutes and 2.90 wall minutes against 5.25
   and 3.25 with every stage on two threads (signoff sim, same layout).
   Five runs of one detailed route on two threads took 148 to 171
   processor seconds against 163 s on one, in about half the wall time,
   and two with OMP_WAIT_POLICY=PASSIVE took 138 and 164 s, so the
   setting is not used.


Noise bench
-----------

Ring frequency read back from the noise tables
   The first blocks bench run with the V-to-I weighted by the ring's
   slopes stopped at the bias points (signoff sim at tt during the work on
   the noise bench). The bench held the frequencies of each noise table to
   the ring frequency within 1 Hz, but the deck gives that frequency with
   seven significant figures, 400 Hz from the measured 1.1987 GHz. The
   tables are now held to their offsets within 10 ppm.

CI time
-------

Coarser settling run doubled the residual
   The loop bench's settling run at 5 steps an oscillator cycle instead
   of 10 took 26 to 27 % fewer time points at tt and ss (scratch reruns
   of the settling decks of a loop bench run at tt and of the CI run at
   0e3cbb2 at ss), but residual_rms_ps rose from 14.50 to 27.78 ps at tt
   and from 12.01 to 24.45 ps at ss, and settle_us moved by 1.0 and
   3.7 %. The step stays at 10 steps a cycle.

Resumed transient drifted from an unbroken one
   The transistor run was first made to pause when the reference train
   started and to resume with a stop time taken from it. In a scratch RC
   deck the resumed run differed from an uninterrupted one by 0.26 mV on
   1 V, so the run now stops once, on a node that holds the train's own
   time. Up to its stop, that run's waveforms are identical to the
   earlier run's at tt (a scratch copy of the transistor deck stopped
   5 ns into the train). The node must also be saved, or the stop
   condition finds no vector.

Stored pin access for late diodes stopped the router
   The repair after detailed routing was changed to give each new
   antenna diode the pin access class of the placed cells of its master
   and orientation, since every one of the 321 master and orientation
   pairs of the routed layout at 0e3cbb2 had a single class, and to
   route again without a fresh pin access. In a fresh OpenROAD session
   on that layout, three diodes forced by a 40 % margin were routed this
   way without a violation in 57 s (1:40 CPU minutes), against 5:45 CPU
   minutes for the fresh pin access alone. In the flow itself (one run
   of the flow bench with signoff sim), where the repair runs in the
   same session as the first detailed route, the router stopped on an
   assertion in its pin access table, most likely because it had taken
   the diodes in without a class when they were created (not checked
   apart). The repair computes pin access again, as before.

Drift test read the temperature from the temporary folder
   A test of the drift bench's curve runs told the two extremes apart by
   "-40" anywhere in the run folder's path, and in a CI run on a clean
   clone at 7327d88 pytest's temporary folder was pytest-40, so both
   extremes read as −40 °C and the test failed (the bench itself was not
   involved). The test now reads the bench's own folder name, drift_-40,
   and passes with a temporary folder of that name.

Processor time doubled with eight runs on the machine
   CI gave signoff a job for every two cores, and the blocks, drift and
   loop benches run two or three ngspice processes each, so up to twelve
   runs shared the eight cores and every run's processor time rose by 1.5
   to 1.8 times (Blocks bench time). Copies of one divider deck of the
   blocks bench, started together beside the flow bench's two OpenROAD
   threads, took 12.7 s of transient time alone, 15.0 to 16.9 s each with
   four at once and 23.7 to 26.0 s each with six at once, so the machine
   does little more work with six runs than with four. signoff now gets a
   job for every four cores (two here, one on fewer than eight), which
   keeps the number of runs near the number that the machine serves at
   full speed, and the core-minutes that CI prints near the processor
   time that the runs need on an idle machine.

Logic size and power
--------------------

Figures in this section come from the flow bench (``signoff sim
signoff/sapsyn.toml flow``, routed layout with its parasitics) and the
logic bench (``signoff sim signoff/sapsyn.toml logic``), unless a line
names a scratch run.

Words waiting for the top split over two triangles
   The first rework took a word from the reference domain straight into
   use at the top of the triangle and acknowledged it only then, so in
   lock a transfer stayed busy for up to a whole triangle. A second field
   written in that time, such as CTRL's dither bit after NDIV, went out
   only after the first had taken effect, one triangle later, where the
   registers promise that they take effect together. No case of the
   logic bench wrote two fields that way in lock. The divided-clock
   domain now raises ready over the last 16 to 4 cycles before the top,
   and always while the triangle is held, and the sequencer sends a word
   in lock only then. The case fields_written_apart_take_effect_together
   passes, and fails on a scratch copy without the ready condition, where
   the dither bit stayed off at the top that took the new NDIV.

Kit clock gate chosen by SYNTHESIS
   The clock gate first picked the kit's dlclkp cell under the SYNTHESIS
   macro. read_slang defines that macro itself, so the project's own
   elaboration test, which reads the RTL without the kit's Liberty,
   stopped on an unknown module. The flow now defines SAPSYN_KIT_CELLS,
   and every other reader gets the latch model.

Read mux set the slow view's setup slack
   With the trim's products gone, the worst setup path at the slow view
   ran from paddr through the read mux to prdata, 3.8 ns inside the 4 ns
   that the 8 ns input and output delays leave, with 0.058 ns of slack.
   The register address is now taken at the end of the APB setup phase
   and read through the access phase. The worst setup path at the slow
   view is then the divided clock's word adder, as before the rework, at
   0.317 ns (0d7526c) and 0.301 ns (dcafbae), with the trim table at
   D_REF 75.9, which now feeds only an 11-bit comparison on clk_ref.

Word pipeline without its high register moved a band choice
   The high half of the word was first taken straight from the applied
   word, without its pipeline register, to save 14 flip-flops. During
   calibration the divider then reached a new word's integer part one
   divided period earlier, and the cold start at N = 20.3 with every mode
   (case cold_start_with_a_mode/mode=every_mode) chose band 3 where the
   fit's nearest band is 4, because its top lies within a count of the
   tie between the two. The register stays.

Stock clock tree drew a third of the power
   With clock gates on the idle registers the logic drew 2.47 mW, 0.87 mW
   of it in 101 clkbuf_16 cells of the stock clock tree. Scratch trees of
   the placed design with the typical Liberty view and the same activity
   gave 2.54 mW for the stock tree, 2.27 mW with clkbuf_4 alone, 2.00 mW
   with clkbuf_8 in clusters of 60 and 1.93 mW with clkbuf_4 in clusters
   of 30, whose hold slack before repair fell from −0.62 to −1.12 ns at
   the slow view. The flow uses clkbuf_8 in clusters of 60, and the
   routed layout drew 1.93 mW (0d7526c) and 1.91 mW (dcafbae).

Blocks bench time
-----------------

Model workers slowed each other down
   The model's sweeps ran as nine tasks on three worker processes. For the
   same fit at tt they took 203 s of processor time side by side, against
   118 s in one process with the same other load on the machine (python
   -m model.figures on the fit of a blocks bench run at tt, during this
   work), because the workers' loops slow each other down on this
   machine. The sweeps now run on one core in the bench's own process,
   beside the ring's noise runs, since none of them reads the noise. Their
   runs record only the reference edges and the phase, so the near-integer
   words and the short records make one task each, and the loop step does
   less work with the same records to the bit: 78 s of processor time,
   with every figure the same to its printed digit.

Kicked copies beside one reference copy
   The ring's 20 kicks now go to two kicked copies beside one reference
   copy in one run, at the kick times of the two runs side by side that
   they replace (Bench time, Impulse sensitivity shared out over two runs),
   which cuts a quarter of the copy time steps (30,354 against 39,812 at
   tt). Scratch reruns of the decks of a tt run took 136 s of processor
   time for the one run against 179 s for the two, each deck alone, and
   150 s against 175 s with the two earlier runs side by side. The one run
   takes 136 to 150 s of wall time where the two took 89 s side by side.
   ring_l_1mhz_dbc_hz moved by 0.001 dB at tt and 0.004 dB at ss, and
   jitter_int_ring_ps by 0.01 % and 0.04 % (blocks bench before and after).

Four kicked copies in two shorter runs
   Two runs side by side, each with two kicked copies of five kicks beside
   its own reference copy, would have cut the impulse sensitivity's wall
   time, but every kick then fell within 28 cycles of the run's start,
   while the bank still settles. In a scratch run of the noise part on the
   netlists of a tt run, ring_l_1mhz_dbc_hz rose by 0.23 dB and
   jitter_int_ring_ps by 2.7 %, and the runs took 96 s, so the one run
   with two kicked copies of ten kicks stays.

Tuning in three runs slowed each run down
   The bank is swept in three runs side by side (bands 0 to 4, 5 to 9 and
   10 to 15) instead of two halves, with 3.5 % fewer time steps (55,435
   against 57,468 at tt), because the slow half's first band no longer
   starts from bounds wide enough for band 8. Rerun from the decks of a tt
   run with a loop bench on the machine, the three runs side by side took
   396 s of processor time and 143 s of wall time, against 221 s and 120 s
   for the two halves side by side, since every run slowed down by a
   factor of 1.7 with one more beside it. Copies of one small tuning deck
   took 5.7 to 6.0 s of processor time each with one or two at once, and
   9.0 to 10.0 s with four at once, beside about two other runs on the
   machine. In the blocks bench at ss, with other benches on the machine,
   the longest of the three took 107 s against 175 s for the longer half.
   The three runs stay, because under CI's load the machine is past that
   point whatever the bench does, and the shorter longest part then
   shortens the bench (not measured in CI).

Operating points without the direct solve
   With .option noopiter, a bias-point deck of the noise bench took 2.7 s
   instead of 3.1 s, but the flicker tables moved by up to 1.2 %, because
   the held ring's operating point then converges elsewhere within its
   tolerance. The option is not used.

Tuning points read over nine cycles
   Cutting each tuning run at nine tenths of its length would save a tenth
   of the sweep, but it moved the points by up to 0.058 % at tt and
   0.074 % at ss (the runs' own waveforms cut short), which changed the
   band or trim that the logic would choose at 6 and 11 of the 385 ratios.
   The runs keep their length.

Impulse sensitivity at 100 steps a cycle
   The kicked copies and their reference copy share every time step, so
   the impulse sensitivity's run now takes 100 steps a cycle instead of
   200. Rerun from the decks of blocks bench runs, the three corners side
   by side on three cores with other work on the machine, the run at tt
   took 18,179 Newton iterations over 5,263 time points and 37.5 s of
   processor time, against 31,621 iterations over 10,118 points and 63.3 s,
   and 34.1 against 59.9 s at ss and 42.1 against 66.8 s at ff. In the
   blocks bench before and after, jitter_int_ring_ps moved by −0.43, −0.73
   and −0.11 % at tt, ss and ff, jitter_int_ps by −0.13, −0.27 and
   −0.03 %, ring_l_1mhz_dbc_hz by 0.065 dB at most, the V-to-I's lines by
   0.023 % at most (through the ring frequency) and jitter_frac_ps by
   0.13 % at most, and every row passed. The bench printed 4.69, 4.58 and
   4.75 core-minutes at tt, ss and ff after the change against 4.22, 4.76
   and 5.22 before, with a load of 4 to 7 from other work on the machine,
   so its own figure does not resolve the 0.3 to 0.4 core-minutes saved.

Impulse sensitivity against its time step
   Against 200 steps a cycle, 400, 140 and 50 steps moved
   jitter_int_ring_ps by −0.18, −1.36 and +1.36 % at tt (the noise part
   alone on the netlists of a blocks bench run at tt). The 20 kicks then
   fall at slightly different phases, and the impulse sensitivity is steep
   just after the start of the cycle and at about 0.8 of it, so the line
   scatters by about 1.4 % with the step alone. Of the steps tried, only
   100 kept the line within 1 % at every corner.

Gate steps at 50 steps a cycle
   With the impulse sensitivity at 100 steps, the gate-step run at 50 steps
   a cycle instead of 100 took 2,588 time points instead of 5,032 at tt,
   but it moved the ring's slopes by −0.26 % at tt and −0.37 % at ff, and,
   through the frequency that places the kicks, jitter_int_ring_ps by
   −1.48 % at ff (the noise part alone on the netlists of blocks bench
   runs). The gate-step run keeps 100 steps.

Kicks three cycles apart
   Kicks three cycles apart, each read over the two cycles before the next,
   would shorten the impulse sensitivity's run from about 52 to 42 cycles
   (4,263 time points against 5,263 at 100 steps), but jitter_int_ring_ps
   moved by −1.25 % at tt (the noise part alone on the netlists of a tt
   run), since every kick then falls earlier in the bank's settling. The
   kicks stay four cycles apart.

Tuning at 40 steps a cycle
   The tuning sweep at 40 steps a cycle instead of 50 wrote 45,314 time
   points at tt against 55,505 (the three runs of a blocks bench run at tt
   with their step changed), and moved the points by up to 0.090 %,
   band_low_ghz by −0.078 %, band_high_ghz by −0.041 % and
   band_overlap_pct by +0.20 %. The band or trim that
   tuning.operating_point keeps moved at 7 of the 385 ratios from 12 to
   24, the model's own choice from whole counts at 33 of them, and bw_mhz
   went from 0.9249 to 1.0791 MHz, because N = 17.0625 moved from band 6
   with trim 11 to band 5 with trim 10. On bands 10 to 15 alone, 35 and 25
   steps a cycle moved the points by up to 0.18 and 0.44 %. The sweep keeps
   50 steps.

Tuning choices within rounding of a step
   At tt the trim that tuning.operating_point gives at N = 16.65625 lies
   8.3e-6 (relative) from a step of the count difference, and a count of
   the model's own choice at N = 14.71875 lies 1.4e-6 from a whole count.
   Swapping two instance lines of the tuning deck moved the points by
   1.5e-12 at most, so the sweep repeats exactly, but any change of its
   numerics (step, length, reading or start) moves some choice among the
   385 ratios, and the sweep stays as it is. bw_mhz, the bandwidth farthest
   from 1 MHz, is within 0.0009 MHz of a tie between 0.9249 MHz at
   N = 19.5625 and 1.0742 MHz at N = 17.09375, so such a change can also
   move it by 16 %.
