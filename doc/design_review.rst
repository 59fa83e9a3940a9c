Design review of tusfold-adc
============================

The plan was reviewed before design work by reviewers who had no part in it (first round, DR-1 to
DR-14), and read again against the specification in a second round (R2-1 to R2-4). Each finding below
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
       (CLKC after CLKF); dc10 row. The 4.9 MHz sine case at both speeds and the model's 10 MS/s
       SNDR are pending (``case-sine-skew``, ``model``).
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
     - sndr row: pending (``model``); ``tusfold/measure.py`` and its tests hold the SNDR measure.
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
       joins); dc at 3 clocks an input.
     - ``.ci/run`` prints each bench's wall time and its own.
   * - DR-11
     - MODE flipped while running leaves codes invalid with no row noticing.
     - minor
     - MODE changes only in power-down or standby; codes valid 500 ns after.
     - Not covered yet: the mode-change bench case is pending with the datasheet (``datasheet``).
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
     - Pending with the datasheet (``datasheet``).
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
     - Pending: ``model``, ``case-sine-skew``.
   * - R2-4
     - Evenly spaced DC inputs (8 LSB apart) test one interpolation phase only.
     - serious
     - The 16 DC inputs sit at x = 8i + floor(i/2) + 0.5, one at each fine position.
     - dc40 and dc10 benches (``tusfold/bench.py``, ``DC_INPUTS``).
