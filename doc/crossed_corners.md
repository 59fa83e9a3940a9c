# Crossed corners

The locked corners (tt; ss, 1.14 V, 0 C, res/cap wcs; ff, 1.26 V, 70 C, res/cap bcs) move the
transistors, the supply, the temperature and the passives together. The specification's ranges also
allow them crossed. Each block's shortest bench was run once at five such corners, outside CI, on the
schematic:

| name | devices | supply | temperature | res, cap |
|---|---|---|---|---|
| ss_hot_low | ss | 1.14 V | 70 C | typ |
| ff_hot_low | ff | 1.14 V | 70 C | typ |
| ff_cold_high | ff | 1.26 V | 0 C | typ |
| ss_cold_rcbcs | ss | 1.14 V | 0 C | bcs |
| ff_hot_rcwcs | ff | 1.26 V | 70 C | wcs |

Runs: `make crossed JOBS=6` (every block bench in `benches/blocks/` and `scripts/skew.py`, 60 runs, all
ran to their end; `doc/records/crossed_corners.txt`, generated, with the sources' digests), the same
benches at tt for comparison (`python3 -m tusfold.sim ... --corner tt --record doc/records/blocks_tt.txt`),
and the front end's mismatch-free crossing pattern by hand (`python3 -m tusfold.bench zcnom --corner NAME`,
both modes; figures below, not recorded in a file). None of these is a sign-off row: the rows are judged
at the locked corners.

## What holds

| block, figure | tt | crossed corners (ss_hot_low / ff_hot_low / ff_cold_high / ss_cold_rcbcs / ff_hot_rcwcs) |
|---|---|---|
| bias: tails within 2% after release, 2500 units, MODE=1 / MODE=0 / MODE raised in power-down (ns; budget 250) | 164 / 174 / 185 | 153-183 / 163-194 / 170-211 |
| clkgen: CLKC after CLKF (ns) | 0.61 | 0.71 / 0.56 / 0.53 / 0.65 / 0.60; gating right in every run |
| encoder co-simulation: smoke failures | 0 | 0 at each |
| fine latch memory: wrong decisions | 0 | 0 at each |
| latches: decision errors (fine, coarse) | 0, 0 | 0, 0 at each; resolution 0.48-0.95 ns (fine) |
| interpolator (ideal G): worst crossing error, MODE=1 / MODE=0 (positions) | 0.067 / 0.070 | 0.061-0.074 / 0.041-0.082 |
| interpolator: drain headroom, MODE=0 (V) | 0.166 | 0.106-0.255 (least at ff_hot_rcwcs) |
| ladder: worst tap error (LSB) | 0.31 | 0.27-0.40 |
| P sums: worst crossing error (positions) | 0.38 | 0.38-0.42 |
| P amplifier: gain at balance, MODE=1 | 3.92 | 3.48-4.29 |
| preamp: smallest slope ratio at +-16 positions | 0.53 | 0.45-0.61 |
| power-down currents of the blocks (nA) | bias 0.45, clkgen 4.9, core 73 | at most 21, 59, 135 (ff_hot_rcwcs) |

Every block keeps working at every crossed corner: no bench failed, no crossing was lost, the tails
settle inside the wake budget, and the power-down currents stay three orders below the 5 uA row.

## What moves

- **Coarse/fine skew** (skew.py, steady full-scale 4.9 MHz sine, positions, worst of either sign; +-2 is the
  margin): MODE=1 1.74 / 1.61 / 1.32 / **2.59** / **3.92**; MODE=0 **5.41** / **2.32** / **2.76** /
  **6.68** / **5.16** (at the locked corners 1.31-1.65 and 3.34-4.75). The coarse line follows rppd and
  MIM, the fine path rppd and its devices, so the passives crossed against the transistors move them
  apart most: ff_hot_rcwcs at MODE=1, ss_cold_rcbcs at MODE=0 (6.68 with about 3 for the coarse
  latches' offset passes the -7 edge of the window: a 16-LSB code). Listed under skew-margin in
  `signoff/pending`, with the locked corners' miss at MODE=0.
- **EF1's swing** (evenfold bench, largest differential output, V): MODE=1 0.30 at tt, 0.20 at ff_hot_low
  and 0.18 at ff_hot_rcwcs; MODE=0 0.27 at tt, 0.15 and 0.12 (the cause is not analysed here: the bench
  prints the output's extremes, not the quad's operating point). The interpolator then sees a smaller G
  than the weights were set for, which the pattern below shows.
- **Fine-crossing pattern after the best straight line** (zcnom by hand, mismatch-free, LSB; project rows
  0.2 rms, 0.35 peak): MODE=1 rms 0.09-0.15 and peak 0.23-0.35 (0.352 at ff_hot_low); MODE=0 rms
  0.10-0.21 (0.212 at ss_cold_rcbcs) and peak 0.21-0.48 (0.41 at ff_hot_low and ff_cold_high, 0.44 at
  ss_cold_rcbcs, 0.48 at ff_hot_rcwcs). No crossing is lost. At the locked corners the same rows hold
  (0.11-0.17 rms, 0.23-0.32 peak, sign-off). Listed as crossed-pattern in `signoff/pending`.

## Not run at the crossed corners

The converter benches (ramp, dc, wake, sine) and the mismatch runs: the benches take the locked corners
(the sign-off) and the crossed corners only by hand (zcnom above). The skew and pattern figures above are
the ones that show how far the crossed corners move the converter.
