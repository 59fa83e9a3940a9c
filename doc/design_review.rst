Design review of tusfold-adc
============================

The plan was reviewed before design work by reviewers who had no part in it (first round, DR-1 to
DR-14), and read again against the specification in a second round (R2-1 to R2-4). After the first cut
a reviewer read the landed netlists and benches (DR-15 to DR-21), and the matching redesign that
followed was reviewed by one reviewer who had no part in it, given the specification and the changed
plan (``doc/front_end.md``): R3-1 to R3-5. A change of the coarse/fine timing at MODE=0 (the coarse
latches firing first through a delayed CLKF) was reviewed the same way: R4-1 to R4-6; it was then
withdrawn (``doc/failures.md``, Coarse and fine timing), and the rows say what holds for the design as built. The drawn
core (``doc/layout.md``: the layout, the merged extraction, the columns grouped by fold, the tails' new geometry) was
reviewed by one reviewer who had no part in it, given the specification and the changed plan: R5-1 to R5-8; L-1
is the planted layout fault. The real-number model and its fit (``doc/model.md``) brought M-1 to M-5, found while
building and running them; F-1 and F-2 are the planted circuit faults. The plan's review of the drawn design brought
DR-22 to DR-27; the coarse path that answers DR-22 and DR-23 (``doc/front_end.md``: an all-pass line, a preamp ahead
of each coarse latch, the fine latch's cell as the coarse latch, CLKC with CLKF) was reviewed by one reviewer who had
no part in it, given the specification and the changed plan: C-1 onwards. Each finding below
has its failing case, its severity, the fix or the reason for none, and the test or run that covers it.
"Pending" names the row of ``signoff/pending`` under which a part that is not built yet stands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - For x in (0, 1) only f0 is set, so q = 1 and the code came out floor(x) + 1: a full-scale ramp
       gave 127 codes.
     - blocker
     - code = clamp(16h + q - 1, 0, 127), S = LSB of floor((x + 1) / 16).
     - ``tests/test_encoder.py`` and ``tb/enc_tb.sv`` (all 128 codes, both halves of each fold);
       ramp rows.
   * - DR-2
     - Without the neighbours of the end preamps, transitions 1..8 and 120..127 move 0.5-3 LSB.
     - serious
     - Four end preamps crossing at -40, -32, 160, 168 (+-4), offset by design from the end taps.
     - ``benches/blocks/psum.sp`` (P crossings near both ends); dc rows (inputs near both ends).
   * - DR-3
     - A single-tail quad moves every transition outside x = 56..72 by +-2.6 LSB for 10 mV of
       input common-mode offset.
     - blocker
     - Preamp of two source-coupled pairs on separate tails.
     - ``benches/blocks/preamp.sp`` (input common mode +-20 mV); dc rows.
   * - DR-4
     - Strong-to-weak inversion along the ladder changes the preamp slope, moving EF1 crossings.
     - serious
     - Pairs in weak inversion, no degeneration; slope and saturation checked at every corner.
     - ``benches/blocks/preamp.sp`` (slope ratio at +-16, saturation at +-48); dc rows.
   * - DR-5
     - In Doppler mode the fine path is slower while the coarse latches sample the input directly.
     - serious
     - Planned: CLKF trails CLKC by the fine path's delay, switched by MODE. Changed in design: the
       coarse latches' kickback reached the fine latches through the fine path at the fine sampling
       edge (``doc/failures.md``), so the fine latches now fire first and the coarse latches 0.6 ns
       later; the coarse/fine skew is the fine path's delay plus 0.6 ns and is absorbed by the
       bit-sync window at 40 MS/s (6.9 positions at tt for a full-scale 4.9 MHz input: no margin yet);
       in Doppler the fine path takes 3.66 ns, 8.4 positions: outside the window (pending).
     - ``benches/blocks/finepath.sp`` (fine path delay, both modes), ``benches/blocks/clkgen.sp``
       (CLKC after CLKF); dc10 row; the 4.9 MHz sine at both speeds with the model's codes beside the
       transistors' (``make sine CORNER=ss_cold``, ``make sine10``, sine row at tt); the model's SNDR at
       10 MS/s (``make model-sweep``); the skew itself is ``skew-margin`` in ``signoff/pending``.
   * - DR-6
     - Long devices leak more in this kit: off tails leak about 5 uA at ff_hot.
     - serious
     - Minimum-length series switches under every tail and sink.
     - pd_current row (wake bench) at every corner.
   * - DR-7
     - Pair offsets reach Vid doubled; the mean sigma of fine crossings was 0.27 LSB.
     - blocker
     - Input devices >= 40 um^2, matched loads, 4 um ladder; the zc figure compares each crossing
       with the same netlist's mismatch-free crossing.
     - zc row (30 samples, bench ``zc``).
   * - DR-8
     - No SNDR budget: static errors alone gave 39.7-39.9 dB.
     - serious
     - SNDR budget of 0.35 LSB rms beside quantisation, test tone at -0.5 dBFS.
     - sndr row (model bench at every corner; it prints the SNDR without lags and clock delays and the
       ideal quantiser's beside it); ``tusfold/measure.py`` and its tests hold the SNDR measure.
   * - DR-9
     - An interpolator of mirrors could not hold power, matching and bandwidth together.
     - serious
     - Headroom left no room for mirrors between the second even-folding stage and the
       interpolation, so the two are one block: each quad device is split by its drain in the
       weights (8 - j) : j (no diodes, no mirror matching, no power of its own).
     - ``benches/blocks/interp.sp`` (crossing errors, bandwidth); zc row.
   * - DR-10
     - One 264-clock ramp of about 800 devices takes 36-46 minutes, the critical path of CI.
     - serious
     - Ramp in 8 segments of 32 clocks run side by side (4-clock run-in, codes checked across the
       joins); dc at 3 clocks an input. With the model's fits CI took 61 minutes and 6.3 core-hours: the
       benches of one sign-off run now share what they would each run alike (``bench.shared_folder``): one fit
       a corner and mode (dc40, model and sine at tt took three), one Verilator build, one mismatch-free
       twin for zc's 30 samples and zcnom; dc runs 2 staircases of 8 inputs (4 before), and dc10 steps 85 ns
       before its next read with no unread sample and reads after the encoder's 2 held samples (4 before).
       By hand (signoff sim, tt): dc40 and model 1432 CPU-s together, 2026 before. CI on a clean clone: 3229 s
       and 5.4 core-hours, then 2888 s with both configurations at once; the 30-minute aim is not met
       (``signoff/pending``, ci-time).
     - ``.ci/run`` prints each bench's wall time and its own CPU time; ``tests/test_bench_shared.py``.
   * - DR-11
     - MODE flipped while running leaves codes invalid with no row noticing.
     - minor
     - MODE changes only in power-down or standby; codes valid 500 ns after.
     - The datasheet states the rule (``doc/datasheet.md``, modes and timing); the encoder's bench moves MODE
       in standby and power-down. ``make mode-change CORNER=tt|ss_cold|ff_hot`` (``tusfold/mode_change.py``,
       extracted core, ``doc/records/mode_change_*.txt``): MODE changed in standby (1 to 0, 0 to 1) and in
       power-down (1 to 0) at x = 90.5, EN or PD back 93.75 ns after the change; every code from then on is the
       ideal 90 (valid 25 / 6.25 ns after EN rises in standby, 325 ns after PD falls, the encoder's hold), no
       code wrong after 500 ns. The P nodes' common mode moved 67-137 mV in standby, not the 0.7-0.9 V of a
       change while running (P nodes probed in the same runs). One input, one resume phase, no mismatch.
   * - DR-12
     - Without a reset the encoder's output stays unknown after power-up in power-down.
     - serious
     - PD clears the encoder asynchronously; D = 0 in power-down.
     - logic_reset row (``tb/enc_tb.sv`` in Icarus: no unknown output after reset);
       ``tests/test_encoder.py``; the wake bench prints code_in_pd_max.
   * - DR-13
     - The REFB NMOS switch has little overdrive at ss_cold: sized at tt it adds 0.51 LSB of gain error.
     - minor
     - Switch sized at ss_cold and counted in the ladder gain error.
     - ``benches/blocks/ladder.sp`` (switch resistance, worst tap error, every corner); dc rows at
       ss_cold.
   * - DR-14
     - REFT present before VDDA forward-biases the REFT switch's well.
     - minor
     - VDDA before REFT in the datasheet's sequence.
     - ``doc/datasheet.md`` (power-up: VDDA before REFT).
   * - R2-1
     - Doppler cuts tail currents with loads kept by I*R, but core, evenfold and interp have no MODE
       pin, so their loads stay fixed: swings fall and RC delays stay while CLKF moves to 8.7 ns,
       10 positions of skew at 4.9 MHz.
     - serious
     - Held in simulation: with every tail halved and the loads fixed, each even-folding stage
       steers in proportion to its input, so the interpolator's outputs fell to about a tenth and
       the fine latches read them wrongly (dc10 at tt: 18 LSB). Fix: the bias gives MODEB to core
       and interp; in Doppler the core switches a third rppd into each P load (the P sums keep their
       levels and swing at half the preamp current) and the interpolator switches in a second tail,
       so it keeps its current; EF1 runs at half current. No clock delay scales with MODE (the
       coarse latches sample after the fine latches in both modes, see DR-5).
     - dc10 and power_10 rows; ``benches/blocks/finepath.sp`` (fine path delay in both modes); the
       4.9 MHz sine at 10 MS/s is pending (``case-sine-skew``).
   * - R2-2
     - The encoder's capture clock was undefined, so coarse and fine codes could come from
       different samples.
     - serious
     - The encoder registers f and c together on CLK's falling edge (both latch sets hold the same
       sample) and updates D on the next rising edge.
     - ``tests/test_encoder.py``, ``tb/enc_tb.sv`` (inputs driven wrong between the capture and
       the update); ramp and dc rows (codes read from the transistor converter); the flow's SDC
       times f and c against the falling edge (``flow/constraint.sdc``, flow rows).
   * - R2-3
     - No row sees a wrong skew between the coarse and fine clocks: the ramp moves 0.02 LSB/ns.
     - serious
     - Put the clock delays, per corner and mode, into the model, and compare a full-scale 4.9 MHz
       transistor run with the model at both speeds.
     - The model's clkf_ns and clkc_ns come from a clkgen block run at the corner (``tusfold/fit.py``);
       model_diff_lsb of the sine bench (tt, CI), ``make sine CORNER=ss_cold`` and ``make sine10``
       (M-2).
   * - R2-4
     - Evenly spaced DC inputs (8 LSB apart) test one interpolation phase only.
     - serious
     - The 16 DC inputs sit at x = 8i + floor(i/2) + 0.5, one at each fine position.
     - dc40 and dc10 benches (``tusfold/bench.py``, ``DC_INPUTS``).

After the first cut, and the matching redesign
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-15
     - The matching budget counted the preamp pairs only: the first cut moved the fine crossings
       2.5-2.8 LSB rms (zc sweep, tt, 6 seeds), the interpolator's 0.125 um^2 fingers 2.5, EF1's tail
       0.44 and quads 0.28, the preamp tails and switches 0.37; crossings were lost in every sample.
     - blocker
     - P amplifiers regenerate the P sums' common mode and give EF1 +-0.3 V, so both even-folding
       stages steer wholly; interpolation weights are counts of 1 um^2 unit fingers; larger preamp and
       P-amplifier pairs; tails of the bias unit's geometry. 0.216 LSB rms over 30 seeds, worst 0.272,
       no crossing lost (``doc/mismatch_budget.md``; three recorded attempts in ``doc/failures.md``).
     - zc row (30 samples); ``scripts/mismatch_budget.py`` and its table by group; the project's
       dc_mismatch_40 row (dc40 with mismatch samples).
   * - DR-16
     - The wake bench took its last code as settled: a converter that stays at D = 0 after the
       release passed with 37.5 ns.
     - serious
     - The settled code must be the ideal code of the input within 1 LSB, and a search that finds no
       settled code fails.
     - wake row; ``tests/test_measure.py`` (a dead converter, one settled at a wrong code and one that
       keeps jumping each fail).
   * - DR-17
     - At PD release VB jumped about 57 mV and settled with tau about 270 ns; the tails ran 15-60% high
       for about 1 us.
     - serious
     - Bias with a 47-unit VB diode fed 96 uA through a mirror that PD cuts, VB held on the reference
       diode in power-down: tails within 2% in 120-186 ns at every corner and mode (1400 and 2500 tail
       units); the bias comments say what is true.
     - ``benches/blocks/bias.sp`` (tails within 2% by 250 ns, every corner, both modes); wake row.
   * - DR-18
     - The coarse latches fired 0.6 ns after the fine ones, so the skew was the fine path's delay plus
       0.6 ns: about 7 positions for a full-scale 4.9 MHz input at tt, the edge of the -7 side.
     - serious
     - The coarse latches read the input through an RC line (``cells/cdelay.sp``) matched to the fine
       path in each mode, the fine latches still firing first. Skew on a steady sine: 1.31 / 1.56 / 1.65
       positions at MODE=1 and 4.13 / 4.75 / 3.34 at MODE=0 (tt / ss_cold / ff_hot). MODE=0
       misses the +-2 positions of the required margin (``skew-margin`` in ``signoff/pending``; three
       attempts in ``doc/failures.md``).
     - ``make skew CORNER=all`` (``doc/records/skew_all.txt``); the sine_error_40 row (tt, CI);
       ``make sine CORNER=ss_cold`` and ``make sine10``, recorded in ``doc/records/``.
   * - DR-19
     - A sample taken 5 ns after PD fell read 110 for an input at 90.5.
     - minor
     - The encoder holds D at 0 for the codes of the first 4 samples after PD falls at MODE=1 and the
       first 2 at MODE=0.
     - ``tests/test_encoder.py``, ``tb/enc_tb.sv``; the wake bench releases PD at three phases of the
       clock and counts wrong codes (wake_wrong_codes row).
   * - DR-20
     - Devices not drawable as written: tail fingers of 0.96667 um, end-cell ratios from single odd
       fingers.
     - serious
     - Every tail is m units of the w=1u l=2u bias device (preamp and end-cell tails too); the
       interpolation weights are counts of one unit finger; each end cell's pair is a count of 5 um x
       0.7 um fingers (24 against 5, 24 against 6, 12 against 4); every finger width is on the 5 nm grid.
     - The netlists (``cells/*.sp``); zcnom and dc rows on them; the layout script (``layout-core``).
   * - DR-21
     - Linear weights (8-j):j on near-sine F left a period-8 pattern of 0.31 LSB rms, 0.70 peak.
     - serious
     - Unit counts in the ratio sin(pi j/16) : cos(pi j/16), sqrt(C^2 + S^2) within 1 of 10
       (``scripts/gen_interp.py``); the pattern is taken after the best straight line (the ladder's
       gain error is DR-13's budget).
     - zcnom bench: the zc_pattern rows at every corner and both modes.
   * - DR-22
     - The coarse latch (a StrongARM with input and reference pairs) had 21.95 mV rms of offset (2.8 positions,
       worst 49.5 mV over 30 samples) where its sizes assumed 8 mV, and a memory band of 10-12 mV; with ten
       latches about 6% of parts put a coarse error outside the -7/+9 window at DC (dc40mm seed 9 of 10 read 31
       LSB off).
     - blocker
     - A coarse preamp (``cells/cpre.sp``, the core preamp's crossed pairs, gain 2.2) ahead of each coarse latch,
       and the fine latch's cell (2.62 mV rms) as the coarse latch: the preamp divides the latch's offset and band
       and keeps its kickback off the taps and the input (0.3 mV on the inputs, 1.8 mV on the taps' far side of
       500 ohm; ``benches/blocks/latch.sp``, tt). ``cells/clatch.sp`` is gone. The coarse path's offset: 4.54 mV rms
       (0.58 position), worst 10.5 mV, band at most 0.25 mV over 30 samples (tt, schematic).
     - ``make clatch-offset`` (the preamp and its latch, 30 samples, recorded); ``make dc40mm SAMPLES=30`` (tt,
       extracted core: 1 LSB at worst in 15 seeds, 0 in 15; seed 9 reads 0); the CI row dc_mismatch_40 (1 / 1 / 0 LSB).
   * - DR-23
     - One RC section on the coarse input could not follow the fine path at 10 MS/s: long enough, it lost
       3.1-3.5 positions at a full-scale 4.9 MHz sine's peaks; as built the skew was 3.86-4.80 positions at MODE=0.
     - blocker
     - The line is a first-order all-pass lattice (``cells/cdelay.sp``: unit gain, so no loss at the peaks), the
       coarse preamps' rppd loads into the latches' gates double with MODE as the fine path's do, and CLKC fires
       with CLKF (the preamps isolate the coarse latches' kickback): skew 0.47 / 1.49 / 0.95 positions at MODE=1
       and 0.68 / 1.73 / 1.50 at MODE=0 (tt / ss_cold / ff_hot).
     - ``make skew CORNER=all`` (``doc/records/skew_all.txt``, extracted core); ``make sine10`` at tt, ss_cold and
       ff_hot (coarse readings within -2.61 positions); pending ``skew-margin`` for the crossed corners (C-2).
   * - DR-24
     - In power-down the IBIAS pin still takes the bench's 10 uA; the pd_current row counts VDDA only, and no run
       showed a wake with the bias source off.
     - serious
     - The datasheet gives both pins' power-down currents and the wake with the IBIAS source left on and switched
       off together with PD, at both speeds (tt: 136.25 / 261.25 ns at 40 MS/s, with 5 codes 11 LSB low after the
       hold with the source off; 345 / 345 ns at 10 MS/s).
     - ``make wake-bias`` (``tusfold/wake_bias.py``, recorded a corner a file); ``scripts/datasheet.py``'s
       power-down table.
   * - DR-27
     - Comments that the records contradicted: the coarse latch's "8 mV (1 position)", the skew bench's "about
       one position", clkgen's "about 2 ns at tt, 4 positions", evenfold's repeated phrase, the P amplifier's
       0.44 mV (one device's; the pair's is 0.62 mV).
     - minor
     - The coarse latch's cell is gone; the skew bench, clkgen, evenfold and pamp say what the records show.
     - Reading.
   * - R3-1
     - The interpolator's W/L-1 units ran in weak inversion; at ss_cold, where G is largest and UT
       smallest, F bunched towards its crossings: a period-8 pattern of 0.38 LSB rms after a gain fit,
       static SNDR 39.4 dB at -0.5 dBFS (reviewer's sweep and the same figure from the project's run).
     - blocker
     - Units of the same 1 um^2 made long and narrow (w=0.5u l=2u): pattern after the best line 0.09-0.16
       LSB rms, static SNDR 42.4-43.2 dB at every corner and mode (DC sweep, schematic).
     - zcnom bench (zc_pattern rows, every corner and mode); the sndr row once the model exists.
   * - R3-2
     - The skew bench measured from a ramp that started at rest, so neither path's lag had built up:
       it said +0.5 positions where a steady sine gave -2.0/+2.0 (MODE=1) and -4.6/+4.7 (MODE=0) at tt,
       and a one-section RC lost 6.5-9% of the sine's amplitude at MODE=0.
     - serious
     - skew.sp rewritten on a steady sine (after 80 ns) at every fine crossing of three outputs, with
       its figures formed by ``scripts/skew.py`` (``tests/test_skew.py``). A three-section line (a third
       of the loss) put only 0.25 pF at the latch inputs and moved the top codes by 32
       (``doc/failures.md``), so the line stays one section and its loss of amplitude at MODE=0 stands
       (firing the coarse latches first there was tried and withdrawn, DR-18).
     - ``benches/blocks/skew.sp``; sine_error_40 row; ``make sine10``.
   * - R3-3
     - The 4-sample hold made D's first code 500-600 ns after the release at 10 MS/s, past the
       specification's 500 ns, which names no mode.
     - serious
     - Hold of 2 samples at MODE=0 (first code 300-400 ns after the release).
     - ``tests/test_encoder.py``, ``tb/enc_tb.sv`` (hold per mode).
   * - R3-4
     - The mean sigma (0.21-0.23 LSB) misses the plan's design target of 0.18 (DR-7); the cited table
       did not exist yet.
     - minor
     - Table written (``doc/mismatch_budget.md``); the worst of 30 seeds is 0.272 against 0.3. The
       largest share left, the preamp tails (0.11), is fixed by the bias unit at their current and by
       the low preamps' headroom; not mended.
     - zc row (30 samples).
   * - R3-5
     - MODE=0 power estimated at 2.42-2.53 mW against 2.5 (front end alone 2.36 mW at tt, before EF1's
       Doppler current was cut).
     - minor
     - EF1 switches out half its tail in Doppler and quadruples its loads: 2.22 mW at 10 MS/s (one DC
       input, tt, schematic).
     - power_10 row (dc10, tt).
   * - R4-1
     - The coarse timing does not follow the fine path at the crossed corners: skew 2.75 / 2.33 / 4.27 /
       6.78 positions at MODE=0 and 1.75 / 1.24 / 2.56 / 3.79 at MODE=1 at ss_hot_low / ff_cold_high /
       ss_cold_rcbcs / ff_hot_rcwcs (reviewer's skew.py runs, on the withdrawn clock); with the coarse
       latches' offset the worst passes the -7 edge, a 16-LSB error. The locked corners do not show it.
     - blocker
     - Not mended: delays that follow the devices (MOS capacitors) stopped ngspice in the converter
       (``doc/failures.md``). On the design as built: 1.32-3.92 positions at MODE=1 and 2.32-6.68 at
       MODE=0 over the five crossed corners (``doc/crossed_corners.md``); listed (``skew-margin``).
     - ``make crossed`` (``doc/records/crossed_corners.txt``).
   * - R4-2
     - The withdrawn clock's PMOS capacitor had a floating well with no junction to the substrate in the
       device model; with about 31 fF of it CLKC fired only 0.05 ns after CLKF at ff_hot (reviewer's deck).
     - serious
     - Withdrawn with that clock: clkgen has no MOS capacitor; CLKC follows CLKF by 0.45-0.8 ns.
     - clkgen block bench.
   * - R4-3
     - The skew measure paired each event with the static crossing nearest the coarse reading, so a
       skew of 8-20 positions read as 7-8.
     - minor
     - ``measure.coarse_fine_skew`` takes the input (``source``) and pairs each event with the crossing
       nearest the input one fitted fine-path delay earlier.
     - ``tests/test_skew.py`` (a 12-position skew reads 12 with the input, at most 8 without).
   * - R4-4
     - Kickback with the coarse latches firing first at MODE=0: ladder tap T10 dips up to 15.7 mV and is
       still -8.5 mV at the fine decision; the fine outputs moved by at most 0.044 positions (tt,
       reviewer's deck).
     - none found at tt
     - None needed as built: the coarse latches fire after the fine ones in both modes.
     - dc10 (every corner, CI).
   * - R4-5
     - The 10 MS/s sine named as evidence had stopped with "timestep too small" (the withdrawn clock).
     - serious
     - ``make sine10`` recorded on the design as built (``case-sine-skew``).
     - ``doc/records/sine10_tt.txt``.
   * - R4-6
     - Stale rows and placeholders (DR-18, the skew table of ``doc/front_end.md``); the clkgen block
       bench's loads gave CLKC 0.3 ns later against CLKF than skew.sp's at MODE=0 on the withdrawn clock.
     - minor
     - Rows and table written from ``doc/records/skew_all.txt``; the skew figures come from skew.sp,
       which loads the clock as the top netlist does.
     - This table; ``benches/blocks/skew.sp``.
   * - R5-1
     - Tails of 15 fingers w=2u l=4u (the unit's W/L at four times its area) carried 1.15-1.51 times the
       intended current over corners and modes (reviewer's deck with the schematic bias); power_10 about
       2.56 mW against 2.5.
     - serious
     - Tails of 25 fingers w=1u l=4u, the bias unit's width: 0.95-1.14 of the intended current.
     - ``benches/blocks/tailunit.sp`` (three corners, both modes); power_10 and the zcnom rows (CI).
   * - R5-2
     - VB and the tails settle later with the larger tail gate area: tails 2% of final at 246-305 ns
       (reviewer's bias deck loaded with the w=2u l=4u array) against 141-155 ns.
     - serious
     - The bias bench's load is now the drawn tails (w=1u l=4u, 5/3 finger a unit): tails 192-230 ns at the
       present array (bias, three corners); the wake row on the extracted core holds the converter.
     - ``benches/blocks/bias.sp``; wake_time at every corner (CI, extracted core).
   * - R5-3
     - VSS returned along the array on a 1.2 um M4 track and M1 bars: about 37 ohm by hand; with that
       resistance in the merged netlist the far end rose 30 mV and the P folds' levels moved up to 1 LSB
       (reviewer's deck, tt).
     - serious
     - VSS and VDDA on TopMetal1 straps along the array (about 0.7 ohm end to end by hand).
     - ``make supply-ir`` (``doc/records/supply_ir_tt.txt``, ``_ss_cold``, ``_ff_hot``; core extracted with
       VSS and VDDA resistance, MODE=1): VSS within 0.044 mV along the array, 13.2-13.4 mV above the pin
       (the pin's M4 feed); P crossings moved at most 0.016 LSB, fine crossings 0.082 LSB. Pending
       ``supply-feed`` (the core's current and P swing fed at the pins) and ``wire-r`` (the other nets).
   * - R5-4
     - Does the finger merge change what is simulated? Merged against Magic's netlist (2096 instances),
       tt, four DC inputs: P outputs within 8 uV, core current within 0.15 uA.
     - none found
     - None.
     - Reviewer's decks (tt only).
   * - R5-5
     - Are the merged netlist's mismatch statistics right? By the kit's wrapper: threshold and mobility
       draws scale with the total area, so merged, unmerged and schematic agree (analysis, no samples).
     - none found
     - None.
     - zc_sigma (30 samples, CI, extracted core).
   * - R5-6
     - The block benches that include ``cells/core.sp`` (skew, psum) lost the core's wire loads when they
       left the schematic: their figures became optimistic. The P nets carry 124-164 fF drawn against 80 fF
       estimated (about +0.3 / +0.6 positions of skew at MODE=1 / 0, reviewer's estimate).
     - serious (coverage)
     - skew.sp and psum.sp include the extracted core (``make extract`` first).
     - ``make skew``, ``make sim-psum``.
   * - R5-7
     - A tie left off its rail would pass LVS (Magic merges the substrate). Metal connectivity of the GDS:
       every ptap1 on VSS, every ntap1 on VDDA (reviewer's script).
     - none found (hazard stays)
     - None; the layout script draws every tie with its rail.
     - Reviewer's script (not kept as a test).
   * - R5-8
     - Docs ahead of runs: the README still said schematic; the wake figure on the extracted core was from
       the first tails; the mirror-ratio claim of the w=2u l=4u tails; the plan's reference order.
     - minor
     - README and ``doc/layout.md`` written from the sign-off run on the design as built; the column order
       by fold is stated as a departure from the plan.
     - This table; ``doc/layout.md``.
   * - L-1
     - Planted layout fault: ladder tap 13's via onto its bus track left out
       (``tests/faults/core_tap_via.patch``), so preamps 9 and 13 lose their reference.
     - planted
     - -
     - ``signoff/tusfold_core.toml`` [[fault]] tap13_via: LVS fails on the patched copy (caught).
   * - M-1
     - Each block fitted alone on its own nodes left the model's fine crossings 0.18 LSB rms from the
       transistors' at MODE=0 (tt, ss_cold): EF1's weak-inversion law does not follow its quad's squarer
       steering there, and the interpolator's weights read a G that the chain does not give.
     - serious (model)
     - The interpolator's weights are fitted again on the chain's own G where the chain is more than 0.1
       LSB rms off: 0.014-0.080 LSB rms at every corner and mode.
     - fit_zc_rms_lsb and fit_zc_peak_lsb, printed by every fit (model, dc40, dc10, sine benches).
   * - M-2
     - One first-order lag a stage has one delay, where the transistors' fine path takes 5.9-6.6 ns along a
       1.97 LSB/ns ramp (tt, MODE=1): 0.16-0.41 ns rms apart at the interpolator over the corners and modes
       (lag_spread_i_ns); on a full-scale 4.9 MHz sine the transistors' path is 0.15-0.55 ns slower than on
       the ramp. The model's codes differ from the transistors' by up to 2 LSB at the sine's steepest: at 2 of
       32 samples at 40 MS/s (ss_cold, recorded), at 1 of 32 at 10 MS/s (tt, recorded), 2 LSB at 40 MS/s, tt
       (sine bench, sign-off).
     - minor
     - None: the DC rows and the SNDR hold it; the sine's comparison is recorded (case-sine-skew) and the
       model's SNDR is not taken for the transistors' at 10 MS/s.
     - model_diff_lsb of ``make sine10``, ``make sine CORNER=ss_cold`` and the CI sine row's bench;
       ``doc/model.md``.
   * - M-3
     - The model has no wake-up: it takes no step in power-down and starts settled.
     - minor
     - None; wake_time, pd_current and wake_wrong_codes stay on the transistors (wake bench).
     - wake bench; ``doc/model.md``.
   * - M-4
     - The coarse latch alternates with its last decision inside a band of about 20 mV (dn threshold above
       up), which a single offset would not hold (DR-22).
     - serious (model)
     - Each latch has an up and a dn threshold from its own block run; the model decides by its last
       decision.
     - The fit's latch runs (cl_hyst_max_mv); the model's tests (up and dn picked by the last decision).
   * - M-5
     - The model over mismatch seeds 1..4 (make model-mismatch, tt; seed 5's block runs stopped) reads 36.56-39.26 dB at 40 MS/s and 23.73-35.89
       dB at 10 MS/s: the fine latches' offsets, 10.9 mV rms from the fit's latch runs, where the sizes assumed about
       4 mV, cost about 4.5 dB at 40 MS/s (seed 2: 36.62 dB, 41.16 with the fine thresholds at zero); at 10 MS/s
       the coarse latches' offsets and the skew come first (seed 1: 23.73 dB, 34.04 with the coarse thresholds at
       zero). The sndr row is judged without mismatch and is met.
     - serious
     - The fine latch (cells/flatch.sp) has a current-limiting tail (1.25u/0.52u), so its 16u/0.5u input pair
       gains over the 8u/0.26u and 3u/0.26u regenerating pairs: 2.62 mV rms over 30 samples, worst 7.0 mV,
       band at most 0.25 mV (``make flatch-offset``, tt, schematic; 9.63 mV with the sizes before). Its input
       load rose to 19 fF (104 fF while it evaluates), which slows the fine path by 0.22 ns at MODE=1 and
       0.34 ns at MODE=0 (the fit's fine delay, tt, sign-off) and moves the skew (``make skew CORNER=all``: 1.37-1.88
       positions at MODE=1, 3.86-4.80 at MODE=0). ``make model-mismatch SAMPLES=10`` (tt; seeds 5 and 6
       stopped in the coarse latch runs): 40.87-42.05 dB at 40 MS/s, none below 40; 22.44-38.82 dB at 10 MS/s,
       all below 40, where the coarse path comes first (DR-22, DR-23; ``signoff/pending``, sndr-mismatch).
     - ``make flatch-offset``, ``make model-mismatch`` (recorded); the model's latch thresholds from the
       fit's runs.
   * - C-1
     - The model's fit did not follow the new coarse path: its decks still built the removed coarse latch cell and
       read the preamps' outputs as the references, so the model, dc40 and dc10 benches stopped at every corner
       (reviewer's runs of fit runs a, c and d, tt).
     - blocker
     - The fit's runs a, c, d and e and the model follow the circuit as built (``tusfold/fit.py``,
       ``model/tusfold_m_cdelay.sv``, ``model/tusfold_m_cpre.sv``, ``doc/model.md``): sndr 42.81 dB, dc40 and dc10
       0 LSB with model_diff 0 at tt (by hand).
     - The model, dc40 and dc10 benches at every corner (CI).
   * - C-2
     - At the crossed corners the coarse path's delay follows the passives (the line is 74% of it) and the fine
       path's the MOS corner: skew 3.03 positions at MODE=1 and 5.59 at MODE=0 at ff_hot_rcwcs, 4.11 at MODE=0 at
       ss_cold_rcbcs, 2.08 at MODE=0 at ff_cold_high (reviewer's skew.py runs); with three sigma of the coarse
       offset (0.52 position at ff_hot_rcwcs, 30 seeds of the preamps) ff_hot_rcwcs reaches -7.08, past the
       window's -7 edge. No gross code was shown.
     - serious
     - Not yet mended: more of the delay in rppd-loaded gate capacitance (a gate-loaded stage, or gate area on the
       preamps' outputs) and a shorter MIM line, retuned at tt.
     - Pending ``skew-margin``; the skew at the crossed corners, recorded, once mended.
   * - C-3
     - Text behind the cells: the front end's note gave the line's first values, a placeholder stood for the skew
       table, the coarse preamp's first device had no reason beside it, the offset deck's through arms were the
       line's first 6 squares.
     - minor
     - The note, the cell and the deck give the line as built (12 squares); the coarse offset record was made with
       6 squares in the deck's source arms, which set only the source impedance of a ramp of 25 ns steps.
     - Reading.
   * - S-1
     - Transistor SNDR 39.1 dB at 4.84 MHz (tt); the model gave 42.1: kicked ladder taps delayed each preamp differently.
     - serious
     - 248 ohm ladder segments; a delay per preamp cell in the model.
     - sndr40 row (tt); make sndr40 records.
   * - S-2
     - zc_sigma at MODE=0: 0.159-0.380 LSB, 4 of 30 samples above 0.3 (zc10, tt): EF1's tail, 40 units at half bias.
     - serious
     - That tail part of 85 fingers w=1u l=6u: 0.139-0.265 LSB.
     - zc_sigma_10 row (tt).
   * - S-3
     - Wake with the IBIAS source off, 10 MS/s: 501 ns at ss_cold, PD released 1 ns before an edge; EF1's tail fingers slowed VB's recharge.
     - minor
     - MODE=0 mirror feed 72 uA into 71 diode units.
     - wake_time_off_10 row (every corner).
   * - F-1
     - Planted circuit fault: the interpolation weights of j = 6 typed as those of j = 2
       (``tests/faults/interp_weight_swap.patch``, cells/interp.sp regenerated): outputs 6 and 14 cross near
       positions 2 and 10.
     - planted
     - -
     - ``signoff/tusfold.toml`` [[fault]] interp_weight_swap: the model's fit reads the moved outputs from its
       block run and sndr fails (29.0 dB at tt by hand).
   * - F-2
     - Planted circuit fault: one P amplifier load typed 24 um long against its partner's 27
       (``tests/faults/pamp_load_length.patch``): an offset on every Q moves the fine crossings off their line.
     - planted
     - -
     - ``signoff/tusfold.toml`` [[fault]] pamp_load_length: zc_pattern_peak_40 fails (0.60 LSB at tt by hand).
