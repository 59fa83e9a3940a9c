# Mismatch budget of the front end by block group

The share of each group of devices in the sigma of the fine zero crossings (the zc_sigma row's figure:
in each sample, the standard deviation over the 129 fine crossings at the interpolator outputs of the
shift that mismatch gives them): at MODE=1 before and after the matching redesign, and for the design as it
stands at both modes, with the MODE=0 table before the EF1 tail's long fingers beside it. Every table was made by
`scripts/mismatch_budget.py --seeds 6` (tt, schematic, the kit's mismatch libraries, seeds 1..6; each caption
names the mode): for each group the cells are copied with the kit's instance parameter mm_ok=0 on every MOS and
rppd instance outside the group, `tusfold_fe` is swept at DC in 0.25 LSB steps from -16 to 144, and each
crossing is compared with the same crossing of the netlist without mismatch. A crossing lost (vanished,
or moved beyond 8 LSB) enters as a shift of 8 LSB. The last rows check that the shares' variances add.
The tables are pasted from the script's output; rerun it to renew them (about 15 CPU-minutes each).

The first two tables are on the schematic before the core was drawn, with the preamp tails of 15 bias units
(w=1u l=2u, m=15); the later ones on the cells as they stand (the preamp tails of 25 fingers of w=1u l=4u, as
drawn), except those captioned "before the EF1 tail's long fingers". The zc figures on the extracted core are in
the README and the datasheet.

The locked row asks every one of 30 samples to be at or under 0.3 LSB, and the project's row zc_sigma_10 asks
the same at MODE=0. Over 30 seeds the design as it stands gives 0.193 LSB rms and a worst seed of 0.250 at
MODE=1, 0.192 and 0.248 at MODE=0 (`scripts/mismatch_budget.py --groups all --seeds 30 --mode 1|0`, tt,
schematic, tables below); the zc benches under signoff draw their own seeds.

## Before: the first cut (interpolator fingers of 0.125 um^2, no P amplifiers, linear weights)

before the matching redesign: zc sweep of tusfold_fe, tt, MODE=1, schematic, seeds 1..6

| group | devices | sigma, LSB rms over 6 seeds | worst seed | lost crossings |
|---|---|---|---|---|
| interp quads | 120 | 2.481 | 2.909 | 13 |
| interp tails and switches | 8 | 0.003 | 0.006 | 0 |
| interp loads | 32 | 0.072 | 0.088 | 0 |
| EF1 quads | 4 | 0.283 | 0.353 | 0 |
| EF1 tail and switch | 2 | 0.438 | 0.630 | 0 |
| EF1 loads | 2 | 0.158 | 0.224 | 0 |
| preamp pairs | 4 | 0.073 | 0.105 | 0 |
| preamp tails and switches | 4 | 0.369 | 0.478 | 0 |
| end cells | 38 | 0.070 | 0.111 | 0 |
| P loads and Doppler switches | 64 | 0.093 | 0.142 | 0 |
| ladder and coarse straps | 44 | 0.012 | 0.018 | 0 |
| bias | 8 | 0.002 | 0.005 | 0 |
| rest | 59 | 0.000 | 0.000 | 0 |
| all | 389 | 2.794 | 3.059 | 26 |
| root of the sum of the groups' variances | | 2.571 | | |

## After: P amplifiers, sine weights of 1 um^2 units, larger pairs (before the core was drawn)

after the matching redesign: zc sweep of tusfold_fe, tt, MODE=1, schematic, seeds 1..6

| group | devices | sigma, LSB rms over 6 seeds | worst seed | lost crossings |
|---|---|---|---|---|
| interp quads | 120 | 0.110 | 0.125 | 0 |
| interp tails and switches | 38 | 0.007 | 0.010 | 0 |
| interp loads | 64 | 0.017 | 0.020 | 0 |
| EF1 quads | 4 | 0.054 | 0.066 | 0 |
| EF1 tail and switch | 3 | 0.034 | 0.056 | 0 |
| EF1 loads | 4 | 0.031 | 0.052 | 0 |
| P amplifier pairs | 2 | 0.072 | 0.087 | 0 |
| P amplifier tails and loads | 9 | 0.052 | 0.073 | 0 |
| preamp pairs | 4 | 0.057 | 0.081 | 0 |
| preamp tails | 2 | 0.114 | 0.133 | 0 |
| preamp switches | 2 | 0.037 | 0.046 | 0 |
| end cells | 38 | 0.031 | 0.054 | 0 |
| P loads and Doppler switches | 64 | 0.040 | 0.055 | 0 |
| ladder and coarse straps | 44 | 0.013 | 0.021 | 0 |
| bias | 22 | 0.021 | 0.031 | 0 |
| rest | 70 | 0.009 | 0.017 | 0 |
| all | 490 | 0.212 | 0.240 | 0 |
| root of the sum of the groups' variances | | 0.215 | | |

What moved each share is in `doc/front_end.md` and `doc/failures.md` (section "Matching and timing
redesign"). In this table the largest share left is the preamp tails': at 30 uA a tail is 15 units of the
bias device, so its area is fixed by its current, and the low preamps (gates near 0.5 V) leave no headroom
for a tail in stronger inversion; the drawn core's tails are 25 fingers of w=1u l=4u, 3.3 times the area.

## The design as it stands, MODE=1

the design as it stands: zc sweep of tusfold_fe, tt, MODE=1, schematic, seeds 1..6

| group | devices | sigma, LSB rms over 6 seeds | worst seed | lost crossings |
|---|---|---|---|---|
| interp quads | 120 | 0.108 | 0.124 | 0 |
| interp tails and switches | 38 | 0.007 | 0.010 | 0 |
| interp loads | 64 | 0.017 | 0.019 | 0 |
| EF1 quads | 4 | 0.054 | 0.067 | 0 |
| EF1 tail and switch | 3 | 0.035 | 0.056 | 0 |
| EF1 loads | 4 | 0.030 | 0.050 | 0 |
| P amplifier pairs | 2 | 0.072 | 0.087 | 0 |
| P amplifier tails and loads | 9 | 0.051 | 0.073 | 0 |
| preamp pairs | 4 | 0.057 | 0.081 | 0 |
| preamp tails | 2 | 0.079 | 0.088 | 0 |
| preamp switches | 2 | 0.029 | 0.036 | 0 |
| end cells | 38 | 0.022 | 0.038 | 0 |
| P loads and Doppler switches | 64 | 0.040 | 0.055 | 0 |
| ladder and coarse straps | 44 | 0.007 | 0.011 | 0 |
| bias | 22 | 0.019 | 0.029 | 0 |
| rest | 66 | 0.009 | 0.016 | 0 |
| all | 486 | 0.186 | 0.221 | 0 |
| root of the sum of the groups' variances | | 0.195 | | |

Over 30 seeds (`--groups "all,all but EF1 tail and switch" --seeds 30 --mode 1`), where leaving EF1's tail out
changes little at MODE=1:

| group | devices | sigma, LSB rms over 30 seeds | worst seed | lost crossings |
|---|---|---|---|---|
| all | 486 | 0.193 | 0.250 | 0 |
| all but EF1 tail and switch | 483 | 0.188 | 0.226 | 0 |

## MODE=0: EF1's tail

before the EF1 tail's long fingers: zc sweep of tusfold_fe, tt, MODE=0, schematic, seeds 1..6

| group | devices | sigma, LSB rms over 6 seeds | worst seed | lost crossings |
|---|---|---|---|---|
| interp quads | 120 | 0.109 | 0.123 | 0 |
| interp tails and switches | 38 | 0.006 | 0.011 | 0 |
| interp loads | 64 | 0.010 | 0.012 | 0 |
| EF1 quads | 4 | 0.047 | 0.058 | 0 |
| EF1 tail and switch | 3 | 0.071 | 0.092 | 0 |
| EF1 loads | 4 | 0.020 | 0.037 | 0 |
| P amplifier pairs | 2 | 0.067 | 0.079 | 0 |
| P amplifier tails and loads | 9 | 0.045 | 0.058 | 0 |
| preamp pairs | 4 | 0.058 | 0.083 | 0 |
| preamp tails | 2 | 0.082 | 0.092 | 0 |
| preamp switches | 2 | 0.030 | 0.039 | 0 |
| end cells | 38 | 0.024 | 0.040 | 0 |
| P loads and Doppler switches | 64 | 0.013 | 0.022 | 0 |
| ladder and coarse straps | 44 | 0.007 | 0.011 | 0 |
| bias | 22 | 0.007 | 0.011 | 0 |
| rest | 66 | 0.000 | 0.000 | 0 |
| all | 486 | 0.229 | 0.348 | 0 |
| root of the sum of the groups' variances | | 0.195 | | |

the design as it stands: zc sweep of tusfold_fe, tt, MODE=0, schematic, seeds 1..6

| group | devices | sigma, LSB rms over 6 seeds | worst seed | lost crossings |
|---|---|---|---|---|
| interp quads | 120 | 0.106 | 0.119 | 0 |
| interp tails and switches | 38 | 0.006 | 0.011 | 0 |
| interp loads | 64 | 0.010 | 0.012 | 0 |
| EF1 quads | 4 | 0.048 | 0.059 | 0 |
| EF1 tail and switch | 3 | 0.048 | 0.065 | 0 |
| EF1 loads | 4 | 0.018 | 0.033 | 0 |
| P amplifier pairs | 2 | 0.067 | 0.080 | 0 |
| P amplifier tails and loads | 9 | 0.045 | 0.058 | 0 |
| preamp pairs | 4 | 0.058 | 0.082 | 0 |
| preamp tails | 2 | 0.083 | 0.093 | 0 |
| preamp switches | 2 | 0.031 | 0.039 | 0 |
| end cells | 38 | 0.024 | 0.040 | 0 |
| P loads and Doppler switches | 64 | 0.013 | 0.022 | 0 |
| ladder and coarse straps | 44 | 0.007 | 0.011 | 0 |
| bias | 22 | 0.010 | 0.017 | 0 |
| rest | 66 | 0.001 | 0.001 | 0 |
| all | 486 | 0.184 | 0.218 | 0 |
| root of the sum of the groups' variances | | 0.187 | | |

Between the modes the group whose share grows is EF1's tail and switch: 0.035 LSB at MODE=1, 0.071 at MODE=0
before the long fingers. At MODE=0 the 'all' row (0.229) lies above the root of the sum (0.195), so the shares
interact; leaving one group's mismatch out of 'all' over 30 seeds (`--groups "all,all but EF1 tail and switch"
--seeds 30 --mode 0`, before the long fingers) gives all 0.230 LSB rms, worst seed 0.445, and all but EF1's tail
and switch 0.178, worst 0.232:

| group | devices | sigma, LSB rms over 30 seeds | worst seed | lost crossings |
|---|---|---|---|---|
| all | 486 | 0.230 | 0.445 | 0 |
| all but EF1 tail and switch | 483 | 0.178 | 0.232 | 0 |

Leaving out any other group (the preamps, EF1's quads or loads, the P amplifiers, the interpolator's quads, the
end cells with the P loads and the bias; each over the same 30 seeds, MODE=0, before the long fingers) left 'all'
at 0.204-0.246 LSB rms. Why: at MODE=0 the tail is the part on in both modes alone (half the area of the MODE=1
tail) at the halved bias, where a threshold mismatch is a larger share of its current; and G's levels, to which
the interpolator's crossings are sensitive, follow its current: a 1% change of one EF1 tail's current moves the
fine crossings 0.093 LSB rms at MODE=0 and 0.075 at MODE=1 (a current source on xef1_g1's tail, decks by hand, tt,
schematic). That part was 40 bias units (80 um^2); it is now 85 fingers of w=1u l=6u (510 um^2, 39.3 uA at MODE=0,
cells/evenfold.sp). Over 30 seeds at MODE=0 the design as it stands gives 0.192 LSB rms, worst seed 0.248:

| group | devices | sigma, LSB rms over 30 seeds | worst seed | lost crossings |
|---|---|---|---|---|
| all | 486 | 0.192 | 0.248 | 0 |
