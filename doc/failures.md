# Design failures

Each entry: what failed, its cause, its fix. Figures name the bench and corner that showed them
(schematic runs unless said otherwise).

## Bias unit and tails
- **Tails carried almost twice their current.** A tail of N bias units drawn as one device
  (w = N um, l = 2 um) mirrored the w = 1 um unit at 72 uA instead of 40 uA (tt, own probe deck).
  Cause: the narrow-width effect gives the 1 um unit a different threshold. Fix: every tail is built
  of the unit's geometry (1 um fingers, or m copies of the unit), in every block.

## Even-folding cell (EF1)
- **Output swing too small for the next even-folding stage.** With 40 uA, W/L = 40 quad devices and
  divider loads, the output swung +-38 mV for +-0.12 V inputs (benches/blocks/evenfold.sp, tt).
  Cause: the quad ran in moderate inversion and the P sums' swing is small against n*UT, so the tail
  is only partly steered. Fix: W/L = 120 quad devices (weak inversion), 80 uA, and 5.2 kohm plain
  loads: +-73 mV for +-0.09 V inputs at tt. Because the steering stays partial, the outputs move
  little about their mid level, and the divider loads planned to hold the level were dropped.
- **The plan's chain of levels does not close.** NMOS preamp -> NMOS EF1 -> NMOS EF2 -> PMOS
  mirror diodes at Vov >= 0.3 V needs each stage's drains above the highest gate of the stage less
  Vgs plus 0.1 V; from P nodes near VDDA - 0.1 V that leaves the mirror diodes about 0.45 V below
  VDDA, far from Vov = 0.3 V. Fix: the second even-folding stage and the interpolation are one
  block: each quad device is split by its drain in the weights (8 - j) : j into resistor loads, so
  there are no mirrors at all (doc/design_review.rst, DR-9).
- **zc_sigma missed 0.3 LSB at MODE=0.** The zc bench at MODE=0 (zc10; tt, extracted core, 30 samples) gave
  0.159-0.380 LSB, mean 0.240, 4 samples above 0.3; the zc bench at MODE=1 0.139-0.259. Cause
  (scripts/mismatch_budget.py --mode 0, tt, schematic, doc/mismatch_budget.md): EF1's tail and switch, whose share
  doubles at MODE=0, where the tail was 40 bias units (80 um^2) at the halved bias; a 1% change of one EF1 tail's
  current moves the fine crossings 0.093 LSB rms at MODE=0 and 0.075 at MODE=1 (a current source on xef1_g1's tail,
  decks by hand, tt, schematic). Fix (attempt 1): the part of the tail on in both modes drawn of 85 fingers of w=1u
  l=6u (510 um^2, 39.3 uA at MODE=0), the MODE=1 part 43 units. The length was chosen on the schematic (MODE=0, 30
  seeds, rms over the seeds and worst seed; 0.230 and 0.445 LSB before): l = 4 um 0.200 / 0.287, 6 um 0.194 / 0.248,
  8 um 0.192 / 0.247, so 6 um. zc10 after: 0.139-0.265 LSB, mean 0.198; zc at MODE=1 0.141-0.256, mean 0.195
  (signoff sim, tt, extracted core).

## Core (ladder, preamps, P sums)
- **Even P sums could not match the odd ones.** Four alternating cells give levels 0 and 2 units;
  a half-cell of fixed current shifts them by only half a unit, and any added current lowers the
  even sums' common mode by about 0.1 V (benches/blocks/psum.sp, tt). Fix: the end cells at -40,
  -32 and 168 run at double current and single-ended, so every P node carries 58 or 116 uA with
  the same two levels and common mode in all eight sums.
- **End crossings could not come from taps.** RP - RN reaches only +-0.6875 V, so a tap preamp
  cannot cross below -24 or above 152, and the first width ratios (from n*UT*ln K) put the end
  crossings 5-8 positions off. Cause: the pair whose gates sit below T0 has a starved tail. Fix:
  the width ratio of each end pair is set by simulation (5.1 for 16 positions, 3.2 and 3 for 8).
- **Top pairs in triode.** With the P loads at VDDA - 0.23 V the pairs on the 1.144 V tap had about
  0.06 V from drain to source at ff_hot (steering at -48 positions 0.936). Cause: weak inversion
  needs about 4 UT; the plan's check (drain above gate - Vth) passed. Fix: loads of 1.71 kohm.
- **Switch width moved the P crossings.** With 2 um power-down switches, crossings near the ends
  moved 0.45 positions. Cause: the tail current follows the pair's common-source voltage. Fix:
  0.7 um switches in every cell (1.4 um for double tails).

- **Single-ended end cells moved their sums' common mode.** Each end cell still sent about 5 uA of
  its tail into one node of its sum near the ends, lowering that sum's common mode by about 4 mV; the
  even-folding cell reads node levels, so G_2 peaked at -59 mV instead of -77 mV near x = 0 and the
  fine crossings at x = 0..8 moved -1.5 LSB at tt and -2.5 LSB at ff_hot (bench zc, nominal). Fix:
  the low-gate pair of each end cell draws its current through a PMOS diode whose mirror returns it
  into the other node of the sum; worst fine crossing error 0.72 LSB at tt, 0.64 at ss_cold, 0.87 at
  ff_hot (bench zc, nominal, schematic).

- **The converter's SNDR at 4.84 MHz was below 40 dB on transistors.** sndr40 (tt, extracted core, 990 ohm
  ladder segments; coherent -0.5 dBFS sine, 31 cycles in 256 samples): 39.13 dB, a third harmonic at -42.3 dBc,
  where the model fitted at tt gave 42.06 dB on the same samples. Cause (the front end with its 16 fine latches
  as loads, by hand, tt): the delay from the input to each P crossing depended on where the crossing lay,
  2.53 ns at x = 64 to 3.17 ns at x = 40 and 88, alike on a 0.5 and a 1.97 LSB/ns ramp and in an AC run; with
  every tap held at AC ground the spread fell from 0.22 to 0.09 ns rms, and the fine crossings on the sine from
  0.34 to 0.07 LSB rms off one delay and gain. The preamps' tap-side devices kick the taps of a 21.8 kohm string
  through their gate capacitance, so each preamp's tap difference follows the input by up to 2% at 5 MHz (zero at
  x = 64, whose preamp takes both references from one tap). Tap capacitors helped little (4 pF a tap: 0.11 ns
  rms), and 2 pF between mirrored taps as much as a third of the string's ohms but would slow the wake. Fix:
  252 ohm segments of the same area (8 um x 7.5 um), a quarter of the ohms, at 0.063 mW more from the references:
  0.11 / 0.16 / 0.07 LSB rms at tt / ss_cold / ff_hot, sndr40 41.21 dB at ss_cold and 42.08 dB at ff_hot.
- **The larger ladder current compressed the ladder.** With 252 ohm segments throughout, the 37-39 ohm outside
  each end (the bench's 25 ohm source, the power-down switch) took 4.6 mV at each end: the fine crossings lay up to
  1.05 / 1.13 / 1.24 LSB from their ideal places (tt / ss_cold / ff_hot, front-end DC sweep by hand) and dc10 read
  x = 8.5 as 7 at tt. End segments shorter by the whole drop bent the ends instead (the pattern about the best line
  0.336 LSB peak at ff_hot, against the project's 0.35). Fix: end segments 28 and 29 ohm shorter, three quarters
  of the drop: 0.47 / 0.56 / 0.66 LSB from the ideal places at worst and 0.21-0.31 LSB peak about the line, as with
  990 ohm segments.

- **Quarter-size segments of the same area let the ladder's mismatch show in zc_sigma.** With 8 um x 7.5 um
  segments (252 ohm) the zc sample of seed 6 read 0.299 LSB against 0.3 (sign-off of d28cb81, tt, extracted core;
  0.258 with the 990 ohm segments). Cause: the ladder's share of that sample, 0.21 LSB (0.213 with the ladder's
  resistors' mismatch off, by hand), where the 990 ohm segments' had been 0.15 (a single rppd's sigma is about the
  same, 0.21-0.22%, for both; this seed's draws fell worse on the shorter segments). Fix: 16 um x 15 um segments
  (248 ohm, four times the area, 0.10% rms): seed 6 reads 0.242 (by hand).

## Interpolator and latches
- **Tail current 2.4x too high** (485 uA instead of 200 uA) from one w=100u device: the width effect
  again. Fix: m = 100 copies of the bias unit.
- **SR latches stuck metastable in a block bench** (Q = QB = 0.59 V): a symmetric operating point and
  a perfectly balanced input at the first clock. Fix in the bench: initial conditions on Q/QB.
- **Fine latch hysteresis of 2.85 mV, coarse latch wrong at +-2 positions.** The StrongARM outputs
  drove the top NMOS of each NAND stack, so their load depended on the held state. Fix: the
  StrongARM outputs drive the bottom NMOS (source on VSS); offset and hysteresis then 0 in the bench.
- **Coarse latches wrong at the end taps with a light tap load.** Kickback dips the tap side (ladder,
  about 500 ohm) more than the input side (50 ohm). Fix: the taps carry their real preamp gate load
  (about 500 fF); the bench loads them so.
- **The coarse latch's offset is 22 mV rms, not the 8 mV its sizes assumed.** dc40 with mismatch gave one
  seed in ten a gross code (seed 9: 31 LSB at x = 127.5 on the extracted core, 17 LSB at x = 110.5 on the
  schematic). The latch outputs of that sample (the dc40mm deck with the latches probed, by hand) show
  coarse latch 8 (reference x = 120) deciding low with its delayed input 61 mV (7.8 positions) above the
  reference, its OP node falling within 0.1 ns of CLKC at every input from -213 to +62 mV. The latch alone
  over 30 mismatch samples (make clatch-offset, doc/records/clatch_offset_tt.txt, tt, schematic) gives an
  offset of 21.95 mV rms (2.8 positions), worst 49.5 mV (6.3 positions), and a band of 12 mV in which it
  alternates with its last decision (the mismatch-free latch too). With the skew (up to 1.7 positions at
  MODE=1, 4.5 at MODE=0) a 2-3 sigma latch passes the encoder's -7/+9 window. Cause: not analysed in full;
  precharging the input drains (XN, XP) to VDDA, which start at VDDA less the regenerating devices'
  thresholds, changed nothing (21.6 mV rms over the same 30 seeds, one latch alone, by hand), so the
  input pairs (0.52 um^2, about 11 mV for the two pairs by the kit's Pelgrom figures) and the regenerating
  devices (0.13 um^2) are left. Not mended: the coarse latch needs larger devices or a preamplifier, and
  its memory band a look; listed (dc40mm-long, skew-margin).

## Converter
- **Wrong fine decision 0.3 LSB from an edge** (dc40, tt, x = 40.5: code 41). The coarse latches
  fired first (CLKF trailed CLKC by the fine path's delay, as planned), and their kickback on the
  ladder taps and the inputs travelled through the preamps and both even-folding stages to arrive at
  the fine latches' inputs just as CLKF rose: output 8 read 0.2 mV where it holds 2.2 mV. Fix: the
  fine latches fire first and the coarse latches 0.6 ns later, once the fine decisions are made;
  the coarse latches then sample later than the fine path, which the bit-sync window absorbs.
- **Fine path slower than planned.** An input at 1.97 LSB/ns reached the fine latches 2.98 ns late at
  tt in B-mode and 3.66 ns late in Doppler (the first cut's fine-path bench, schematic): the P nodes (1.7 kohm with about 0.7 pF of preamp drains and EF1
  gates) and the G nodes (5.2 kohm with about 0.3 pF) each take more than 1 ns. With the coarse
  latches 0.6 ns after CLKF, a full-scale 4.9 MHz input was read 6.9 positions apart by the coarse
  and fine latches: inside the -7..+9 bit-sync window at tt, with no margin; in Doppler 8.4
  positions, outside it for a falling input. Fixed with the matching redesign below (a matched delay on
  the coarse input), not by a faster fine path.
- **Fine crossings far from their place under mismatch.** With the kit's mismatch models the fine
  crossings moved 2.5-2.8 LSB rms, with crossings lost in every sample (zc sweep, tt, 6 seeds; table in
  `doc/mismatch_budget.md`): the interpolator's one-finger weights of 0.125 um^2, EF1's tail and quads, the
  preamp tails. Fixed by the matching redesign below.
- **Doppler codes wrong by 16 and more** (dc10, tt: worst 18 LSB; samples read 0, 1, 10, 18 for
  x = 8.5 .. 34.5). With every tail halved and the loads fixed, each even-folding stage steers in
  proportion to its input amplitude and its own current, so the interpolator's outputs fell to about
  a tenth (1 mV where B-mode gives 15 mV) and the fine latches read noise. Fix: the core doubles its
  P loads in Doppler (a third rppd shorted by a PMOS in B-mode) and the interpolator switches in a
  second tail; the P sums keep their swing at half the preamp current. dc10 at tt after the fix:
  codes exact at x = 8.5 and 42.5, 1.83 mW.
- **First coarse decision after the operating point wrong** (dc40, tt, x = 110.5: code 127 in the
  first sample). The operating point leaves every set/reset latch at its metastable midpoint, and
  the first evaluation resolves it with a kick onto the StrongARM outputs strong enough to overturn
  9.5 positions. A real latch powers up in one state or the other. Fix in the benches: initial
  conditions put every latch in a defined state (Q = 0).
- **Fine decisions with a memory** (ramp, tt: six backsteps; dc40: the middle of three samples one
  code off). The NAND SR latch on the StrongARM outputs loaded them, through its pull-ups, with a
  Miller capacitance that depended on the held decision: a 1.5 mV memory, so +-1 mV inputs gave
  1, 0, 1, 0 (own flatch bench with 15.6 kohm sources). Fix: two inverters buffer the StrongARM
  outputs, and a ratioed set/reset latch holds the decision; decisions then correct down to
  +-0.2 mV at every corner (benches/blocks/flatch_memory.sp, which gives 18 wrong decisions of 48
  with the NAND SR latch and none with the buffered one, at tt).

## Matching and timing redesign
Each attempt at the fine-crossing sigma is a zc sweep of `tusfold_fe` (tt, MODE=1, schematic, the kit's
mismatch libraries, seeds 1..N, `scripts/mismatch_budget.py`); the figure is the rms over the seeds of each
sample's sigma. The locked row wants every one of 30 samples at or under 0.3 LSB.
- **Attempt 1: gain on G, sine weights, larger fingers: 0.63 LSB** (3 seeds). A resistor-loaded pair on
  each G (gain about 3) ahead of the second even-folding stage, interpolation weights as counts of
  0.5 um^2 units in a sine ratio. Left: the preamp tails 0.26, EF1's quads 0.25, the interpolator's
  units 0.19. Cause: the P sums swing +-0.09 V, so EF1 steered partly and read the P sums' common modes
  (the preamp tails' mismatch moves them); ideal common-mode regeneration at P took the preamp tails from
  0.26 to 0.15 (experiment).
- **Attempt 2: gain on P instead: 0.39 LSB** (3 seeds); with gain on both P and G 0.38 and a fine path of
  7.1 ns, so the G stage was dropped. Left: the P amplifiers' own pairs 0.16, the interpolator 0.16, the
  preamp tails 0.11.
- **Attempt 3: P amplifiers with 80 um^2 pairs, preamp pairs of 84 um^2, 1 um^2 interpolation units:
  0.219 LSB rms over 30 seeds, worst seed 0.281** (the design as it stands; `doc/mismatch_budget.md`
  has its shares). The preamp tails (about 0.12) are the largest share left: their area is fixed by the
  bias unit at their current, and the low preamps have no headroom for a stronger-inversion tail.
- **Wide preamp switches moved the end crossings again.** With 2 um PD switches (for their own mismatch)
  the first fold's crossings moved +0.6 LSB and the last -0.6 (zc nominal, tt): the tails follow the
  pairs' common-source voltage, as found on the first cut. Back to 0.7 um; with the P amplifiers their
  share of the sigma is 0.04 LSB.
- **Ladder gain exposed.** With the P common modes regenerated, the end folds' crossings sit +0.5 and
  -0.5 LSB off (zc nominal, tt) and the P crossings themselves show a 0.5% gain error (about 37 ohm at
  each end of the ladder, the 25 ohm source and the PD switch, carrying 31.6 uA). The first cut's
  end-cell ratios had been set by simulation so that the crossings near both ends followed the middle,
  through the P sums' common modes; the end cells have little leverage on the differential crossings
  (their width ratio moved the first fold by 0.07 LSB over 15-30 um). Not mended: it is a gain error
  within the ladder's 0.4 LSB budget (DR-13), so the nominal pattern figures are taken after the
  best straight line and the raw error is printed beside them.
- **Fine path slower with matching.** The gate area and the gain that matching needs took the fine path
  from 2.98 to about 6.3 ns at MODE=1 and from 3.66 to 10.8 ns at MODE=0 (a 1.97 LSB/ns ramp from rest
  through the front end, tt, schematic); the P
  nodes (preamp drains and the P amplifiers' gates behind 1.7 kohm) and the G nodes take most of it.
  Fix for the skew: the coarse latches read the input through a matched RC delay (cells/cdelay.sp);
  its length comes from a steady-sine measurement (review R3-2); the sine_error_40 row holds the
  result at tt and the make targets sine10 and skew the rest.
- **Larger coarse latch inputs moved fine codes by one.** With 2 um^2 coarse-latch input devices (for a
  smaller offset) dc40 at tt read +1 below x = 64 and -1 above (worst 1 LSB; 0 with the former 0.5 um^2).
  Cause: their kickback, rectified over each clock, draws a net current from the ladder taps through
  the reference straps and compresses the ladder. Back to 0.5 um^2 (offset sigma about one position).
- **Doppler power at the limit.** With EF1 at half of 160 uA in Doppler the converter drew 2.43 mW at
  10 MS/s (one DC input, tt) against 2.5. Fix: in Doppler EF1 switches out half its tail (a quarter of its
  B-mode current) and quadruples its loads: 2.22 mW.

- **A gross code in one of ten mismatch samples** (make dc40mm SAMPLES=10, tt, schematic): seed 9 read 127
  for x = 110.5, half a position below the fold boundary at 111; the other nine seeds read within 1 LSB.
  The first cut showed the same code for the same input from a latch left metastable by the operating
  point (Converter, above), fixed in the benches then; here the latches start in a defined state. The
  latch outputs of that sample (the same deck by hand, written out) show the fine code right and the
  coarse latch of reference x = 120 deciding high with its delayed input at 109.6, 10 positions below,
  where a latch offset is about one position. Cause not found yet; listed (dc40mm-long).

## Wake
- **Wrong code after a power-down release.** The clock starts at once while the front end is still
  waking (a sample 5 ns after the release read 110 for x = 90.5, tt, outside the project), and the tails
  ran high for about 1 us. Fix: the encoder holds D at 0 for the codes of the first 4 samples after PD
  falls at MODE=1 and the first 2 at MODE=0 (4 at 10 MS/s had put the first code 500-600 ns after the
  release, past the specification's 500 ns), and the bias settles within 2% in 120-186 ns.
- **VB disturbed at every wake.** In power-down each tail's drain falls to 0 V; at the release the drains
  jump and push 51-80 mV onto VB, which the 5-unit diode behind 2.6 kohm took 0.70-1.65 us to restore
  (benches/blocks/bias.sp, all corners). Fix: a 47-unit VB diode (59 at MODE=0) fed 96 uA (60 uA) by a PMOS
  mirror that PD cuts, VB held on the reference diode in power-down.
- **Wake with the IBIAS source off missed 500 ns at 10 MS/s.** With the source at 0 in power-down (VB discharged to
  1 mV) and rising to 10 uA in 2 ns as PD falls, PD released 1 ns before a rising edge: 501 ns at ss_cold
  (wake10off, x = 5.5, extracted core; 405 ns released 5 ns before, 405 ns at tt, 305 ns at ff_hot): the sample
  taken 301 ns after the release read 8 for code 5. The same 501 ns at x = 2.5, 20.5, 120.5 and 126.5 and 401 ns at
  x = 40.5, 60.5, 90.5, 100.5 and 110.5 (by hand, ss_cold); released 5 ns before, x = 2.5, 5.5, 120.5 and 126.5 woke
  in 405 ns. Cause: EF1's long tail fingers (85 of w=1u l=6u in each of the four cells) put 1,700 um^2 more gate on
  VB (9,700 in all); from 0 V the pin's 2 pF charges first (X at 88% of its level 150 ns after the release), then
  the mirror's 60 uA at MODE=0 charges VB, which was 301 mV of its 382 at 300 ns (probe deck, ss_cold, x = 2.5). Fix
  (attempt 1): two leg units at MODE=0 and 24 Doppler units in the VB diode, so the mirror feeds 72 uA into 71
  units: VB 320 mV at 300 ns, the sample 300.2 ns after the release within 1 LSB at x = 2.5, 5.5, 12.5, 31.5, 47.5,
  63.5, 79.5, 95.5, 116.5 and 126.5, the sample at 290 ns at x = 5.5 and 20.5, not the one at 280 ns (6 LSB off at
  x = 2.5 and 126.5; by hand, ss_cold); wake10off 405 / 405 / 305 ns at tt / ss_cold / ff_hot (by hand). The bias
  takes 14 uW more at MODE=0, the tails' unit 0.6% less current (bias bench, tt), power_10 2.473 mW (dc10, tt).
- **Bias mirror leg copied high.** Without a cascode the leg's drain sat 0.2-0.3 V above the diode's
  and DIBL made it copy 5-18% high (worst at ff_hot, MODE=0). Fix: a cascode biased from the pin.

## Drawn core (layout/core.py)
- **zc_sigma missed on the first extracted core.** With the tails as they were (15 units of w=1u l=2u)
  the extracted core read 0.150-0.304 LSB over signoff's 30 samples (mean 0.223), one sample over the
  0.3 row, where the schematic had given 0.162-0.271 with other draws (zc, tt, 30 samples; merged and
  schematic devices are the same, so the draws, not the devices, differ). Cause: the tails were the
  largest share (doc/mismatch_budget.md) and the row asks every sample, which left no margin. Fix: 3.3
  times the tail area (next entry): 0.143-0.258 on the extracted core (zc, tt, 30 samples, mean 0.201).
- **Tails of w=2u l=4u carried a quarter to a half more than intended.** The first fix kept the unit's W/L
  at four times its area (15 fingers of w=2u l=4u): a finger carried 1.26 / 1.41 / 1.14 units' current at
  tt / ss_cold / ff_hot at MODE=1 and 1.33 / 1.53 / 1.17 at MODE=0 (benches/blocks/tailunit.sp), and on
  the extracted core power_10 read 2.558 mW (row 2.5) and zc_pattern_peak_10 0.378 LSB at ss_cold (row
  0.35) (signoff run of signoff/tusfold.toml by hand; review R5-1 found the same by its own deck). Its
  zc_sigma, 0.128-0.232, owed part of its gain to the extra current. Cause: the kit's narrow-width effect
  (the first entry of "Bias unit and tails"), and a length effect. Fix: fingers of the unit's own width
  at twice its length, 25 a tail (w=1u l=4u): 0.95-1.07 of the intended current at MODE=1 and 0.98-1.14
  at MODE=0 (tailunit, three corners). Candidates by the same probe: w=1u l=3u (0.72-0.81 a finger,
  only twice the area: zc 0.143-0.292 on the extracted core) and w=2u l=4u with 12 fingers (0.147-0.246,
  but 1.14-1.53 units a finger across corners).
- **The first extraction was slow to simulate.** Magic gives one instance a finger: 1980 MOS in the core,
  and core_pd took 666 s a corner. Fix: scripts/merge_fingers.py merges each drawn device's fingers into
  one instance (w summed, ng = fingers, the kit's model treats them alike; review R5-4 compared both
  netlists at DC, within 8 uV at the P outputs): 242 instances, the same figures (core_pd 0.006142 against
  0.006145 uA at tt), 88 s for the three corners.
- **DRC of the first draws** (kit's KLayout deck): Act.b (two PD switches 0.09 um apart), M1.b (via pads on
  gate bars 0.13 um from the strips; the gate's via now has a 0.26 um tall M1 pad), M3.b (a tie's vertical
  beside a load's drop), LU.b (the REFB switch 30 um from a tie once the ladder moved down; a tie under
  it), Slt.c.TM1 (supply straps over 30 um wide; two straps each), TV1.a (two TopVia1 overlapping on a
  short drop). Each was mended in the script; the first LVS matched.
- **VSS returned through 37 ohm** (review R5-3, hand estimate: a 1.2 um M4 track and M1 tie bars along
  1.2 mm; 30 mV at the far end, and the P folds' levels moved by up to 1 LSB in the reviewer's deck with
  that resistance added). Fix: VSS and VDDA each on two TopMetal1 straps (0.018 ohm a square) joined to the
  tie bars and tracks along the whole array: about 0.7 ohm end to end, under 1 mV at 1.6 mA (hand
  estimate; `make supply-ir` now holds it: next entries).
- **The core's operating point on its whole resistance extraction did not finish** (`supply-ir`, attempt 1:
  signoff extract with parasitics = "rc", about 30,000 resistors and 2604 fingers, which no longer merge
  since each finger's source sits on its own VSS sub-node; stopped by hand after 31 CPU-minutes). Cause,
  as far as found: ngspice's default solver (attempt 1's deck was not kept). On the netlist of attempt 2
  the same operating point took 141.7 s without `.options klu` and 11.5 s with it (core alone, tt, x = 64).
  Fix: every deck of `make supply-ir` sets `klu`, as tusfold/bench.py's do. Attempt 2 keeps the resistance
  of VSS and VDDA alone (scripts/supply_rc.py shorts every other net's): 12 s an operating point, about
  2.5 CPU-minutes for the front end's DC sweep. Attempt 3, the whole extraction with `klu`: 80 s an
  operating point, about 13 CPU-minutes for the sweep. Both are in doc/records/supply_ir_*.txt; Magic's
  extraction itself takes about 16 CPU-minutes.
- **13 mV of supply drop from the pins, where the hand estimate gave under 1 mV** (make supply-ir, tt /
  ss_cold / ff_hot, MODE=1, core extracted with VSS and VDDA resistance). Along the array the straps
  hold VSS within 0.044 mV, as estimated; but the pins are labels on the M4 tracks at the array's left end,
  and VSS reaches the first column through 95 um of 1.2 um M4 (6.9 ohm in Magic's network) and VDDA its
  straps through one single-cut stack (via4 and TopVia1, 11.2 ohm) every 20 um, which the estimate left
  out. Fed at the pins, the devices sit 13.2-13.4 mV above VSS and up to 12.2 mV below VDDA, the tails
  lose 12-14% of their current (1569 against 1810 uA at tt) and the P sums 11-13% of their swing; the fine
  crossings move at most 0.082 LSB. Fix: none yet (`supply-feed` in signoff/pending).
- **Wire resistance on the other nets moves the crossings more than the supplies'** (make supply-ir, the
  whole rc extraction): the fine crossings up to 0.219 / 0.181 / 0.264 LSB at tt / ss_cold / ff_hot against
  the capacitance-only core. By hand at tt, keeping one group of nets beside the supplies: the P nets 0.222
  LSB, the ladder's 0.165 LSB (a straight line, about 0.16% less span), the pairs' source nets no more than
  the supplies. Cause on the P nets not analysed; fix: none yet (`wire-r` in signoff/pending).

## Benches
- **The encoder's hold zeroed the start of every run.** D reads 0 for the first samples after PD falls,
  and also after power-up, so dc40 and dc10 read only zeros and the sine's joins compared held zeros
  (sine, tt: 2 join misses). Fix: dc as staircases read after the hold; ramp and sine run-ins of 6
  clocks, 2 of them compared.
- **First staircase read one code low** (dc40, tt: 7 of 16 inputs, 15 ns after an 8.5 LSB step). Cause:
  the redesigned front end settles a step within 1 mV at the interpolator outputs only after about 20 ns
  (tau about 4.3 ns, step deck on tusfold_fe, schematic). Fix in the bench: one unread clock after each
  step. The slow settling is the fine path's delay (doc/front_end.md).
- **Power-down current averaged over 3.8 periods** took in the clock's charge currents: the wake bench
  at tt read 0.023, -0.005 and 0.051 uA for its three releases, and a negative figure fails a lone max.
  Fix: four whole periods (0.031 uA at tt).
- **zc gave no figure, or a false zero.** A crossing beyond 8 LSB ended the run in 28 of 30 samples, and
  by hand the bench ran without mismatch (sigma 0). Fix: lost crossings are counted and enter the sigma
  as shifts of the full window; the sweep runs -16..144; by hand the corner's _mismatch libraries with a
  seed; a mismatch run identical to its mismatch-free twin is an error.
- **zc failed while the encoder library was rebuilt** (9 of 30 samples: the library was missing). The
  front-end sweeps never use the encoder; only the macro's decks link it now.
- **The first skew bench measured from rest.** A ramp starting 5-11 ns before the measurement left
  neither path's lag built up: it read +0.5 positions where a steady sine gave -2/+2 at 40 MS/s and
  -4.6/+4.7 at 10 MS/s (review R3-2), and a one-section RC lost 6.5-9% of the sine at 10 MS/s. Fix:
  benches/blocks/skew.sp on a steady sine, formed by scripts/skew.py (tested on known delays); the line
  shortened to the steady-sine figures.
- **A three-section coarse delay moved the top codes by 32.** Three RC sections (for a third of the
  loss of amplitude) left 0.25 pF at the coarse latches' inputs: dc40 and dc10 read 95 for x = 127.5 at
  tt and ff_hot (0 at ss_cold; signoff run, schematic). Cause: the coarse latches' kickback on a small
  capacitor at their inputs, through the line's resistance; the one-section line with 1 pF there gave
  no error (dc40 and dc10, tt). Fix: back to one section, the capacitor at the latch inputs.
- **ngspice's loop variable in a file name.** `wrdata static$m.txt` wrote a file named `static` in both
  modes (the second overwrote the first). Fix: the skew deck writes each mode's files by name.

- **The wake with the IBIAS source off failed its own set-up check at ff_hot** (make wake-bias): the check that the
  source is off allowed 1 nA at the pin, and junction leakage at 70 C puts 1.4 nA out of it (tt 0.09 nA). The
  check tells a source that is off from one that is on (9.2-9.6 uA): it now allows 10 nA either way.

## Coarse and fine timing
The coarse/fine skew on a steady full-scale 4.9 MHz sine must stay within about +-2 positions (the -7/+9
window less 2 of margin and about 3 for the coarse latches' offset). Until the coarse preamps (next section) the
design kept one RC line a mode (cdelay: 6.4 ns, and 10.7 ns with a switched MIM at MODE=0) and CLKC 0.6 ns after
CLKF, and MODE=0 missed. Three attempts, each run and then withdrawn:
- **Attempt 1: a longer switched line.** A fit of each event's skew against the sine's slope and position
  (skew.py, schematic: 4.72 / 5.41 / 4.11 positions at MODE=0 at tt / ss_cold / ff_hot) showed the line
  1.5-2.0 ns short of the fine path at MODE=0, and its first-order loss of amplitude reading the peaks 2-3
  positions in; a line long enough (12 ns) loses 4.4 positions at the peaks, the whole margin. Not built.
- **Attempt 2: the coarse latches fire first at MODE=0.** One line of 6.7 ns for both modes and, at MODE=0,
  CLKF delayed by rppd into a switched MIM (about 4.3 ns) so that CLKC fires about 3.7 ns before CLKF.
  Skew 1.35 / 1.46 / 1.64 positions at MODE=1 and 1.73 / 2.43 / 1.78 at MODE=0 (make skew CORNER=all on
  that design: doc/records/skew_all.txt as committed in 302dae3). Withdrawn: in CI's run dc10
  stopped with "timestep too small" at tt and at ss_cold, each
  at an edge of the slow RC node 4-6 ns after a CLK edge (earlier runs of the same decks had reached their
  end: the stop depends on the run's length), and one mismatch sample of dc40 read 0 for x = 17.5 (17 LSB;
  the same seed reads within 1 LSB with CLKC after CLKF; cause not found). The MIM delay also ran long at
  ss_cold (rppd and MIM take the res and cap corners together: 3.5 ns at ff_hot, 5.6 ns at ss_cold, against
  a fine path needing about 3.6 to 5.1 ns).
- **Attempt 3: a delay that follows the devices.** Part of that capacitance as a MOS gate (a PMOS in
  accumulation, a PMOS or an NMOS in inversion) brought the coarse/fine timing error at MODE=0 within
  -0.18..+0.12 ns at tt, ss_cold and ff_hot (skew 0.9-1.8 positions), but every form stopped ngspice in
  the converter at MODE=0 (dc10 or the 10 MS/s sine at tt, at a CKD edge 5-7 ns after a CLK edge): one
  device of four fingers, four devices, 200 ohm in series, channel and well on CKD beside MIM, an NMOS,
  and the NMOS with a pull-down that made CKD's falling edge fast (the rising edge then stopped it).
  More Newton iterations (itl4=100), second-order Gear and the trapezoidal rule did not help. Eight short
  stages of rppd, switched MIM and inverter (for fast edges) put the inverters' and switches' resistance
  into the delay: 6.3 ns at ss_cold against 4.6 at tt (clkgen bench), worse than MIM alone.
- **Crossed corners move the skew and the crossing pattern** (make crossed, zcnom by hand; schematic).
  The coarse line (rppd into MIM) and the fine path (rppd loads into device capacitance) part when the
  passives are crossed against the devices: skew 3.92 positions at ff_hot_rcwcs (MODE=1), 6.68 at
  ss_cold_rcbcs (MODE=0). EF1's swing falls to 0.12-0.20 V at ff and 70 C, and the pattern's peak at
  MODE=0 reaches 0.41-0.48 LSB at four crossed corners. Not mended; listed (skew-margin, crossed-pattern).
- **Crossings 1 and 7 of each eight out by 0.13 LSB at 10 MS/s** (zcnom: pattern peak 0.351 LSB at tt,
  0.366 at ff_hot against 0.35). Cause: at MODE=0 the interpolator's quads run at half current and F is
  squarer than the sine the weights follow. Fix: 11 C units instead of 10 at j = 1 and 7 (the weights are
  counts of one unit, so a tenth of a unit is not available): peak 0.23-0.32 LSB in both modes at tt,
  ss_cold and ff_hot (zcnom, schematic).

## Coarse path with preamps (cells/cdelay.sp, cells/cpre.sp)
The line is a first-order all-pass lattice and each coarse latch has a preamp ahead of it (design review DR-22,
DR-23); the line's values were set on the skew bench.
- **The line came out 2.7 ns short at the first whole run.** Its values were first set from the coarse path
  alone against the fine events of a whole-front-end run, by the shift of the coarse reading that brought the
  skew to its least (tusfold.measure.coarse_fine_skew's t_clk, positive when the coarse latches read later).
  A shift of -1.4 ns was read as "the coarse path is 1.4 ns long" where it says the coarse latches must read
  1.4 ns earlier in the input's history, that is a line 1.4 ns longer; make skew CORNER=all then read 5.44 /
  5.52 / 5.29 positions at MODE=1. Fix: the line lengthened by the measured shift (12 squares, 0.58 pF, and
  0.47 pF more at MODE=0): 0.47-1.49 positions at MODE=1 and 0.69-1.72 at MODE=0.
- **The line's delay moved with the input level at MODE=1** (the model's fit, run c, tt): 4.5-4.8 ns up to x = 75,
  5.6 ns at the top, with a slow tail after it (2.1 mV 25 ns after the ramp's top), 4.3 mV rms left by the fit.
  Cause: the Doppler capacitors' inner nodes floated behind their open gates at MODE=1. Fix: a second gate holds
  each shorted on its own input at MODE=1: 0.77 mV rms left and crossing lags within 0.12 ns (the sign-off run's fit
  at tt, a21c954).
- **A coarse decision 0.1 position from its reference came out wrong after a 0.55 V step** (benches/blocks/latch.sp,
  tt, cycle 6: the input and the references jump 11.5 ns before the edge). The preamp's output, driven to one
  rail by the step, was still 0.5 mV short of its 1.7 mV at the edge: it recovers from saturation with about
  2-3 ns time constants, slower than its 1.7 ns small-signal pole. Not a fault of the converter (the input
  moves at most 1.97 positions a nanosecond, and every coarse reference that the sine crosses recovers so on
  the skew bench); the bench now times the coarse path on x = p +- 2 and leaves the +-0.1 cycles uncounted.

- **The line follows the passives, the fine path the devices** (review C-2, scripts/skew.py at the crossed
  corners by hand): with the devices and the passives crossed the skew reaches 3.03 positions at MODE=1 and 5.59
  at MODE=0 (ff_hot_rcwcs) and 4.11 at MODE=0 (ss_cold_rcbcs); at the locked corners the two move together.
  Cause: rppd and MIM set 74% of the coarse path's delay (the coarse path alone, AC, MODE=0), where the fine
  path's is rppd into gate capacitance. Not yet mended (more of the delay in gate capacitance, a shorter line);
  listed (skew-margin).

## Clock generator
- **CLKF inverted in the first netlist** (four inversions from the gated clock). Fix: the delay line
  starts from the receiver's first stage.
- **First-cut delay 1.98 / 3.66 ns instead of 1.5 / 3.0 ns** (benches/blocks/clkgen.sp, tt): about
  0.5 ns of inverter delay was left out of the estimate. Fix: the MIM capacitors refitted from two
  measured points.

## Encoder and its co-simulation
- **d_cosim bit order.** ngspice's Verilator shim maps the first node of a vector to the most
  significant bit; the first top netlist listed f0 first, which put f0 on the reset bit. Fix: the
  vectors are listed from the most significant bit down (din[29] = MODE, din[28] = rst, ..., din[0] = f0),
  and dout from d6 down.
- **vlnggen names the library after the first *.v source** and exits 0 when the build fails. Fix: the
  Makefile copies the SystemVerilog sources as .v, passes +systemverilogext+v and checks that the
  library exists.

## Real-number model and its fit
- **The model hid the converter's SNDR fault.** On the sndr40 stimulus (31 cycles in 256 samples, 4.84 MHz, tt,
  extracted core with 990 ohm ladder segments) the transistors gave 39.13 dB and the model fitted at tt 42.06 dB
  (by hand). Cause: every stage of the model was one first-order lag fitted in the mean over its crossings, so
  the P crossings' own delays (2.53-3.17 ns, the ladder's taps kicked by the preamps) were one delay in the model.
  Fix: each preamp cell reads the input through a delay of its own, fitted from run b's P crossings one by one
  (tusfold/fit.py, model/tusfold_m_delay.sv): on that ladder the model fell to 42.22 dB, the rest from the P
  delays' dependence on the input's direction, which run b's rising ramp does not hold, and from the
  interpolator's slope-dependent delay (doc/model.md, What the model leaves out); the ladder's mend then took the
  transistors' P delays nearly flat (the cells' delays 0-0.38 ns at tt).
- **Block fits alone left the model's fine crossings 0.18 LSB rms off at MODE=0.** Fitting the interpolator on
  the transistors' G, with EF1 fitted on its own, left the chain's crossings 0.182 LSB rms from the
  transistors' at tt and 0.181 at ss_cold, MODE=0 (python3 -m tusfold.fit, extracted core). Cause: EF1's law E
  (a weak-inversion max quad) does not follow the quad's squarer steering at MODE=0 (fit_ef1_rms_mv 6.4 mV), and
  the interpolator's weights then read a G that the chain does not give. Fix: where the chain is more than
  0.1 LSB rms off, the interpolator's weights are fitted again on the G that the chain computes: 0.043 and
  0.016 LSB rms.
- **Slow ramps were too dear for the latch thresholds.** 26 latches in one deck cost 1.5-2 CPU-s a clock;
  +-15 / +-30 mV ramps at 0.5 mV took 120-240 clocks, 3-6 CPU-minutes a fit (first cut of the fit, tt). Fix:
  each latch in a deck of its own, its up and dn thresholds found by successive approximation with a forcing
  input before each trial (7 and 9 steps): 80-130 CPU-s for all 26.
- **A lone fine latch decided wrong at ngspice's default tolerance.** At reltol 1e-3 a flatch on a +-2 mV ramp
  decided 0 throughout (tt). Fix: reltol 1e-4 in the latch decks; a deck that stops on "timestep too small"
  with the tighter abstol runs again with reltol alone (once in six fits, tt MODE=0).
- **Verilator missed a clock edge in the model's bench.** In Verilator 5.046 a process that waited for a
  rising clock edge and then a delay ending exactly on the falling edge made the encoder miss that falling
  edge: every code stayed at sample 0's (Icarus was right). Fix: the model's bench reads D by waiting for the
  falling edge itself.
- **The clock generator's block run stopped with mismatch.** With the mismatch libraries (tt, seed 2) run d
  stopped on "timestep too small" at the CLK pin (make model-mismatch, its first try). Fix: run d runs again
  with reltol 1e-4, as the latch decks do (run_retries counts it); the same seed then fitted.
- **With mismatch the model's SNDR falls below 40 dB.** make model-mismatch (tt, 4.9 MHz, -0.5 dBFS, seeds
  1..4; seed 5's block runs stopped, doc/records/model-mismatch_tt.txt) reads 36.56-39.26 dB at 40 MS/s and 23.73-35.89 dB at 10 MS/s, where the mismatch-free model reads 42.87
  and 40.13 dB. Cause at 40 MS/s: the fine latches' offsets, 10.9 mV rms over the 64 latches of the 4 seeds (the fit's
  latch runs), where flatch.sp's sizes assumed about 4 mV (its input pair alone); setting the fitted fine
  thresholds to zero gives 41.16 dB instead of 36.62 in seed 2 (model by hand). At 10 MS/s the coarse latches'
  offsets come first (seed 1: 23.73 dB, 34.04 with the coarse thresholds at zero, 37.88 with both at zero; DR-22
  and DR-23). Not mended: listed in signoff/pending (sndr-mismatch).
- **A coarse latch deck of the fit stopped at seed 5.** In make model-mismatch, seed 5's coarse latch 4 deck
  (MODE=1) stopped on "timestep too small" with both of the fit's option sets, which ended the record after
  seed 4. Not mended in the fit; scripts/model_records.py now prints such a seed as failed and goes on with the
  others (the record still fails).
- **Two seeds of the mismatch record, run side by side in threads, stopped each other.** make model-mismatch with
  two seeds at a time in one process: seeds 4 and 7 stopped with "run a left no time" and "run d left no time".
  Cause: the fit keeps its runs' times in module state (fit.TIMES, cleared when a fit starts), so one seed's fit
  cleared the other's. Fix: each seed runs in a process of its own (scripts/model_records.py); the record ran
  again whole.

## Fine latch (cells/flatch.sp)
- **The fine latch's offset was 9.6 mV rms, not the 4 mV its sizes assumed.** make flatch-offset with the sizes
  before (input pair 4u/0.5u, regenerating NMOS and PMOS 2u/0.13u, tail switch 4u/0.13u; tt, 30 samples): 9.63 mV
  rms, worst 27.75 mV, memory band up to 0.5 mV. Cause (first-order sensitivities to each device's Vth, L and W
  times the kit's mismatch, a deck by hand, tt): the tail switch pulls the pair's sources near ground, so the
  input pair runs at a large overdrive, goes into triode as XN/XP fall and gains little over the regenerating
  NMOS, whose Vth moved the threshold 0.93 mV a mV: 7.3 mV a device at 0.26 um^2, against 3.2 mV for an input
  device (11.6 mV estimated in all). Fix: the last entry.
- **Larger regenerating pairs alone left it near 8 mV.** With the 4u/0.13u tail (sensitivity deck by hand, tt):
  4u/0.5u NMOS and PMOS, 8.1 mV estimated; the same with an 8u/0.5u input pair 7.7 mV, with 16u/0.5u 6.9 mV;
  4u/1u NMOS 9.6 mV. A larger or longer regenerating NMOS takes a larger share of the integration, its Vth moving
  the threshold 1.5 to 2.5 mV a mV, so its area bought little. Cause: the input pair in triode, as above. Fix:
  a tail that limits the current (the last entry).
- **A weak tail alone was slow and lightened CLKF.** Tail 1u/0.52u with a 16u/0.5u input pair and 4u/0.5u
  regenerating pairs: 3.3 mV estimated (by hand, tt), but CLK 50% to Q 50% for +-0.5 mV took 1.94 ns at ss_cold
  and the clock load fell to 8.0 fF a latch from 10.8 (benches/blocks/latch.sp with the candidate cell, by hand).
  Fix: 0.26u long regenerating pairs (1.64 ns), then a 1.25u/0.52u tail with 1.25u precharge devices and 8u NMOS
  (1.49 ns, 10.2 fF at ss_cold; 2.96 mV estimated); make flatch-offset (tt, 30 samples) gives 2.62 mV rms, worst
  7.0 mV, band at most 0.25 mV.
- **The fine latch's offset deck stopped on a time step too small.** Mismatch sample 4 (tt, the sizes before,
  scripts/latch_offset.py --latch fine) stopped at node inp with reltol 1e-4 alone. Fix: reltol 1e-4 with abstol
  10 pA and vntol 3 uV, as the fit's latch runs (the sample then ran: -6.625 mV); a deck that stops so runs again
  with a 0.5 ns largest step (reruns = 0 in the 30-sample runs with the sizes before and after).
