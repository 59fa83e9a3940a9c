# Mismatch budget of the front end by block group

The share of each group of devices in the sigma of the fine zero crossings (the zc_sigma row's figure:
in each sample, the standard deviation over the 129 fine crossings at the interpolator outputs of the
shift that mismatch gives them), before and after the matching redesign. Both tables were made by
`scripts/mismatch_budget.py --seeds 6` (tt, MODE=1, schematic, the kit's mismatch libraries, seeds 1..6):
for each group the cells are copied with the kit's instance parameter mm_ok=0 on every MOS and rppd
instance outside the group, `tusfold_fe` is swept at DC in 0.25 LSB steps from -16 to 144, and each
crossing is compared with the same crossing of the netlist without mismatch. A crossing lost (vanished,
or moved beyond 8 LSB) enters as a shift of 8 LSB. The last rows check that the shares' variances add.
The tables are pasted from the script's output; rerun it to renew them (about 15 CPU-minutes each).

These tables are on the schematic before the core was drawn, with the preamp tails of 15 bias units (w=1u
l=2u, m=15). The drawn core's tails are 25 fingers of w=1u l=4u (3.3 times the area), and the zc figures on
the extracted core are in `doc/layout.md` and the README.

The locked row asks every one of 30 samples to be at or under 0.3 LSB. Over 30 seeds the design as it
stands gave 0.216 LSB rms and a worst seed of 0.272 (`scripts/mismatch_budget.py --groups all --seeds 30`,
tt, MODE=1, schematic); the zc bench under signoff draws its own seeds.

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

## After: P amplifiers, sine weights of 1 um^2 units, larger pairs (the design as it stands)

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
redesign"). The largest share left is the preamp tails': at 30 uA a tail is 15 units of the bias
device, so its area is fixed by its current, and the low preamps (gates near 0.5 V) leave no headroom
for a tail in stronger inversion.
