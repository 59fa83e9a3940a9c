# The front end after the matching redesign

What changed in the signal chain, why, and the runs that showed it. Figures are from the schematic
(no layout is drawn yet) at tt unless a corner is named; the mismatch figures come from
`scripts/mismatch_budget.py` (zc sweep of `tusfold_fe`, the kit's mismatch libraries, fixed seeds) and
are tabled in `doc/mismatch_budget.md`.

## Signal chain

| stage | cell | what it does | levels (tt) |
|---|---|---|---|
| ladder, 23 tap preamps, 4 end cells, 8 P sums | core (ladder, preamp) | as planned; tails of 25 fingers w=1u l=4u (30 uA; 15 bias units until the core was drawn, doc/layout.md), input devices 84 um^2 | P: 0.99-1.09 V, +-0.09 V at the peaks |
| P amplifiers (8) | pamp | source-coupled pair, rppd loads: gain about 4, output common mode set by its own tail and loads | Q: 0.86-1.17 V, +-0.30 V |
| first even-folding stage (4) | evenfold | weak-inversion max quad, 156 uA, 2.6 kohm loads; steers wholly; at MODE=0 a quarter of the current into four times the load | G: 0.82-1.13 V, +-0.31 V |
| second even-folding stage and interpolation by 8 | interp | two max quads whose devices are split by drain into equal 1 um^2 unit fingers (w=0.5u l=2u, near strong inversion); the counts follow F's shape (sine weights, sqrt(C^2 + S^2) within 1 of 10) | I: 0.87-1.12 V |
| coarse input delay | cdelay | first-order all-pass lattice (rppd through arms, MIM cross arms) on the coarse input lines, more cross capacitance at MODE=0 | INPD, INND: the input about 4.7 ns later at MODE=1, 7.7 ns at MODE=0 (tt, the coarse path alone, by hand) |
| coarse preamps (10) | cpre | two NMOS pairs on 8 uA tails (input against RP, RN against input, drains crossed), rppd loads of about 30 kohm into the coarse latch's gates, doubled at MODE=0 | CO: gain 2.2 (tt, MODE=1) about the coarse references |
| coarse latches (10) | flatch | the fine latch's cell on each coarse preamp's outputs, clocked by CLKC with the fine latches | - |

Doppler (MODE=0) halves every tail with the bias; every resistor-loaded stage (core P loads, P
amplifiers, interpolator) switches a second equal rppd into each load, so the levels and swings above
hold in both modes and the delays roughly double; EF1 also switches out the MODE=1 part of its tail and
quadruples its loads (a quarter of its B-mode current, for the Doppler power). The part on in both modes is 85
long fingers (w=1u l=6u, 510 um^2): at MODE=0 it is the whole tail, and its mismatch moves G's levels and so the
fine crossings (doc/mismatch_budget.md, MODE=0).

## Why

The first cut moved the fine crossings 2.5-2.8 LSB rms under mismatch (zc, tt, 6 seeds), with crossings
lost in every sample: the interpolator's one-finger weights of 0.125 um^2 gave 2.5 LSB, EF1's tail 0.44
and its quads 0.28, the preamp tails and switches 0.37. Two mechanisms set these shares:

- **Small signals into max quads.** The P sums swing +-0.09 V, about 2.6 n UT, so EF1 steered its tail
  only partly, and EF2 likewise: every quad device conducted, each device's threshold offset moved its
  share of the tail, and a common-mode difference between a quad's A and B inputs counted 2.6-3 times a
  differential one. Ideal common-mode regeneration at P alone took the preamp tails' share from 0.26 to
  0.15 LSB (experiment, tt, 3 seeds). The P amplifiers regenerate the common mode and raise the swing to
  +-0.3 V, so EF1 steers wholly; EF1 then gives EF2 +-0.3 V.
- **Area where the offset is referred through little gain.** The interpolator's units went from
  0.125 to 1 um^2, the P amplifiers' pairs are 80 um^2 a device, the preamps' 84 um^2.

A gain stage on G instead of P (first experiment) reached 0.63 LSB; with both (P and G) 0.38; P
amplifiers with the larger areas 0.216 rms over 30 seeds, worst seed 0.272 (MODE=1, before the core was drawn);
the design as it stands 0.193 and 0.250 at MODE=1, 0.192 and 0.248 at MODE=0 (30 seeds, doc/mismatch_budget.md).
The interpolator's units are long and narrow (W/L 0.25): with W/L-1 units of the same area the quads ran
in weak inversion and F bunched towards its crossings at ss_cold, where G is largest and UT smallest (a
0.38 LSB rms pattern after the best straight line, static SNDR 39.4 dB); with these units the pattern is
0.09-0.16 LSB rms after the line at every corner and mode and the static SNDR 42.4-43.2 dB (DC sweep of
the front end, -0.5 dBFS, 4096 samples, code edges alone).

## What it costs

- **Fine path delay.** The gain and the gate area slow the fine path: about 6.3 ns at MODE=1 and 10.8 ns
  at MODE=0 for an input at 1.97 LSB/ns from rest (tt), against 2.98 and 3.66 ns before; the P nodes (preamp drains and
  the P amplifiers' 80 um^2 gates behind 1.7 kohm) and the G nodes (105 unit gates a device behind
  2.6 kohm) take most of it. The coarse path reads the input through a matched delay instead (cdelay
  and the coarse preamps), so the coarse/fine skew does not grow with the fine path's delay (next section).
- **Power.** 4.55 mW at 40 MS/s and 2.22 mW at 10 MS/s (one DC input, tt, schematic) against 3.04 and 1.83
  mW before; the README's table has the dc40 and dc10 figures.
- **Ladder gain.** With the P common mode regenerated, the P crossings show the ladder's own gain error:
  about 0.4% (0.45 LSB at x = 0, -0.45 at x = 128, zcnom by hand, tt), from 37-39 ohm at each end (the 25 ohm
  source and the power-down switch) carrying the ladder's 126 uA, of which the end segments take up three
  quarters (cells/ladder.sp). The first cut's end-cell ratios had been set by simulation so that this did
  not show in the crossings near both ends (through the P sums' common modes, which the first stage then
  weighed); the P amplifiers remove that path, so the end folds carry it.
- **Ladder impedance and the fine path's level-dependent delay.** Each tap is the reference of two preamps,
  and their tap-side devices kick it through their gate-drain capacitance (from the P node's swing, about 60%
  of the kick) and gate-source capacitance (from the pair's common source, 40%). The tap difference that a
  preamp compares with then follows the input by a share that grows with the tap's impedance, so each
  preamp's crossing has a delay of its own, the same on a slow ramp as on a fast one: a delay that depends on
  the input level, which a sine turns into errors at the fine crossings (chiefly a third harmonic). The
  segments are therefore 248 ohm (5.4 kohm in all), 16 um x 15 um so that their mismatch stays a small share of
  zc_sigma. By hand (tusfold_fe with the 16 fine latches as loads,
  extracted core): the P crossings' delays from an AC run at each preamp's crossing span 2.43-2.77 ns at tt
  (2.53-3.17 with 990 ohm segments); on a coherent -0.5 dBFS 4.84 MHz sine the fine crossings lie 0.11 /
  0.16 / 0.07 LSB rms off the one delay and gain that fit them best at tt / ss_cold / ff_hot (0.34 / 0.42 /
  0.25 with 990 ohm segments; 0.07 / 0.11 at tt / ss_cold with every tap held at AC ground: what is left
  comes from elsewhere). The converter's SNDR on transistors is the sndr40 bench (README).

## Coarse and fine on one sample

The fine latches read the input as it was one fine-path delay earlier; the coarse latches must read
that same instant, within the encoder's -7/+9 position window less a margin of 2 and three sigma of the
coarse path's own offset, so within about +-2 positions on a full-scale 4.9 MHz sine (1.97 positions a
nanosecond at its steepest).

The coarse path as built (design review DR-22, DR-23):

- **cdelay**, a first-order all-pass lattice on the two input lines: rppd through arms (12 squares) and MIM
  cross arms (0.58 pF; 0.47 pF more through a transmission gate at MODE=0, held shorted at MODE=1). Its transfer is
  (1 - sRC) / (1 + sR(C + CL)), CL being the preamps' gates and wires: it delays without the loss at the
  sine's peaks that an RC section of the same delay has (one RC section long enough for MODE=0 lost 3.1-3.5
  positions there; the lattice and the preamps together keep 0.990-0.996 of the amplitude, coarse path
  alone, tt, by hand).
- **cpre**, ten coarse preamps: the core preamp's topology (input against RP, RN against input, drains
  crossed, so the crossing holds whatever the common modes) on 8 uA tails, with rppd loads of about 30 kohm
  into the latch's gates; at MODE=0 the tails halve and a second rppd doubles each load, as in the P loads,
  so the gain holds (2.2 at MODE=1, 2.5 at MODE=0, tt) and the preamps' own pole doubles (1.7 and 3.2 ns)
  with the fine path's delay. The gain divides the latch's offset and memory band, and the preamp keeps the
  latch's kickback off the taps and the input.
- **flatch** as the coarse latch: the fine latch's cell (2.62 mV rms, band at most 0.25 mV), so the coarse
  path's offset is mostly the preamp's two pairs (`make clatch-offset`, doc/records/clatch_offset_tt.txt).
- **CLKC fires with CLKF** (clkgen: two drivers on one taper stage): the preamps isolate the coarse latches'
  kickback, so the coarse latches need not wait for the fine decisions, and the line matches the fine path's
  delay alone.

The line's values were set on the skew bench (the coarse path alone against the fine events of the whole
front end, by hand): the delay that the coarse path must take came out 6.9 / 7.5 / 6.2 ns at MODE=1 and
11.4 / 12.8 / 10.2 ns at MODE=0 at tt / ss_cold / ff_hot, and a first line (8 squares, 0.6 pF) fell short
of it by about the same 1.1-1.5 ns at MODE=1 and 1.6-1.9 ns at MODE=0 at all three corners (0.4-1.0
positions left at the best single shift): the all-pass line and the preamps' rppd loads follow the fine
path over the corners, and the line was lengthened by that shift.

Skew on a steady sine (benches/blocks/skew.sp, scripts/skew.py, worst of either sign, in positions; `make
skew CORNER=all`, `doc/records/skew_all.txt`, the drawn core extracted), with the RC line and CLKC 0.6 ns after CLKF
before, and with the coarse path as built:

| corner | MODE=1, RC line | MODE=0, RC line | MODE=1, as built | MODE=0, as built |
|---|---|---|---|---|
| tt | 1.46 | 4.30 | 0.47 | 0.68 |
| ss_cold | 1.37 | 4.80 | 1.49 | 1.73 |
| ff_hot | 1.88 | 3.86 | 0.95 | 1.50 |

The coarse path's offset (a preamp into its latch, 30 mismatch samples, `make clatch-offset`, tt, schematic) is 4.54
mV rms (0.58 position), worst 10.5 mV, with a memory band of at most 0.25 mV; the coarse latch before it had 21.95 mV
rms, worst 49.5 mV, and a band of 10-12 mV. Three sigma of it (1.7 positions) and the worst skew (1.73) leave 3.6
positions to the window's -7 edge. At the crossed corners the coarse path as built has not been run yet
(`signoff/pending`, skew-margin).

The skew measure pairs each fine event with its static crossing through the known input, so a skew
beyond 8 positions is told as such (review R4-3). At the crossed corners see `doc/crossed_corners.md`.
