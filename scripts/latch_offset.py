"""Input-referred offset over mismatch samples of one comparator alone: the coarse path as built (a coarse preamp,
cells/cpre.sp, into a latch, cells/flatch.sp) or the fine latch (cells/flatch.sp).

    python3 scripts/latch_offset.py --latch coarse|fine [--corner tt] [--samples 30] [--jobs 3] [--out FOLDER]

Each sample is one ngspice run with the corner's _mismatch libraries and .option seed=N (N = 1..samples);
sample 0 is the mismatch-free twin. The latch is clocked at 40 MHz (0..vdd, 100 ps edges), reltol 1e-4
with tight abstol and vntol (OPTIONS).
coarse: the preamp on coarse reference 4 (RP = T(56) = 0.76875 V, RN = T(72) = 0.83125 V, so r = -62.5 mV, behind
500 ohm), INP and INN about 0.8 V behind the delay line's through arms (rppd w=1u l=12u), the bias cell (cells/bias.sp,
10 uA into IBIAS, MODE=1) for VB, PDB and MODEB, 20 fF of wire on each preamp output; INP - INN - r ramped from
-40 mV up to +40 mV by 0.25 mV a clock (321 clocks) and back down the same steps.
fine: INP and INN driven as the interpolator drives them at MODE=1 (common mode 1.0 V behind rppd w=1u l=60u,
15 fF on each input), INP - INN ramped from -40 mV up to +40 mV by 0.25 mV a clock (321 clocks) and back down
the same steps, so that a memory of the last decision shows whichever way it leans.
Q is read 12 ns after each rising edge. The band runs from the lowest input that decided Q = 1 to one step above
the highest input that decided 0 (zero for a clean flip; an alternation near the threshold or a down threshold
below the up one widens it), and the offset is its middle. Prints offset_mv_N and band_mv_N for every sample,
then nominal_mv and nominal_band_mv (the mismatch-free twin), widest_band_mv, mean_mv, sigma_mv (over samples
1..N, about the mean), worst_mv (largest |offset|) and reruns (samples run again with OPTIONS[1] after a
time step too small).
A sample whose latch does not flip within each ramp (0 at its low end, 1 at its high end), or a run that fails,
is an error.
"""

import argparse
import concurrent.futures
import dataclasses
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tusfold import sim  # noqa: E402

PERIOD = 25e-9          # 40 MS/s
FIRST_EDGE = 10e-9      # first rising clock edge (50%)
READ_AFTER = 12e-9      # Q is read this long after each rising edge (held by the set/reset latch)


@dataclasses.dataclass(frozen=True)
class Ramp:
    """INP - INN at clock k: start + k step for k < clocks; with both_ways the same values again from the top down."""
    start: float        # V
    step: float         # V a clock
    clocks: int         # clocks a direction
    both_ways: bool
    digits: int         # decimals of the printed figures (mV)

    def inputs(self):
        """INP - INN (V) at each clock, up and, with both_ways, down."""
        up = self.start + self.step * np.arange(self.clocks)
        return np.concatenate([up, up[::-1]]) if self.both_ways else up

    def total(self):
        return self.clocks * (2 if self.both_ways else 1)


RAMPS = {"coarse": Ramp(-0.040, 0.00025, 321, True, 3),
         "fine": Ramp(-0.040, 0.00025, 321, True, 3)}
# The tolerances, first set by the fine latch: with reltol 1e-4 alone, mismatch sample 4 (tt, cells/flatch.sp as of commit
# 40e781c) stopped on a time step too small at node inp; reltol 1e-4 with abstol 10 pA and vntol 3 uV (as
# tusfold/fit.py's latch runs) ran it, and so did a 0.5 ns largest step, both giving -6.625 mV. A run that
# stops so with the first set runs again with the second (counted as reruns).
OPTIONS = ((".options method=gear reltol=1e-4 abstol=1e-11 vntol=3e-6", ""),
           (".options method=gear reltol=1e-4", " 0 0.5n"))
RERUNS = []             # the samples run again with OPTIONS[1]


COARSE_REF = (0.76875, 0.83125)     # coarse reference 4: RP = T(56), RN = T(72) (V)


def ramp_pwl(ramp, offset=0.0):
    """PWL points (s, V) of a source that passes through offset + the ramp's value at each rising edge (linear
    between the edges, flat at the top)."""
    values = offset + ramp.inputs()
    last = FIRST_EDGE + (len(values) - 1) * PERIOD
    corners = [(0.0, values[0]), (FIRST_EDGE, values[0]), (FIRST_EDGE + (ramp.clocks - 1) * PERIOD, values[ramp.clocks - 1])]
    if ramp.both_ways:
        corners += [(FIRST_EDGE + ramp.clocks * PERIOD, values[ramp.clocks]), (last, values[-1])]
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in corners), last


def clocked(corner_vdd, stop, options, tail=""):
    """The clock, the options and the .control part that both decks share."""
    return f"""{options}
vdd vdd 0 {corner_vdd}
vclk clk 0 pulse(0 {corner_vdd} {FIRST_EDGE - 0.05e-9:.4e} 100p 100p 12.4n 25n)
.ic v(q)=0 v(qb)={corner_vdd}
.tran 0.1n {stop:.4e}{tail}
.control
set num_threads=1
run
wrdata decisions.txt v(q)
.endc
.end
"""


def coarse_deck(corner_vdd, ramp, options=OPTIONS[0]):
    """The coarse path's deck body (title first): a coarse preamp on reference 4 into a latch, INP - INN passing
    through r + the ramp's value at each rising edge; the corner's header goes in after the title."""
    rp, rn = COARSE_REF
    pwl, last = ramp_pwl(ramp, rp - rn)
    return f"""* coarse path offset: preamp and latch, INP - INN - r ramped {ramp.start * 1e3:.1f} mV up by {ramp.step * 1e3:g} mV a clock and back
.include {ROOT}/cells/cpre.sp
.include {ROOT}/cells/flatch.sp
.include {ROOT}/cells/bias.sp
vmode mode 0 {corner_vdd}
vpd pd 0 0
iibias 0 ibias 10u
ribias ibias 0 1meg
xb ibias mode pd pdb modeb vb vdd 0 bias
vin vin 0 pwl({pwl})
esp sp cm vin 0 0.5
esn sn cm vin 0 -0.5
vcm cm 0 0.8
xrp sp inp 0 rppd w=1u l=12u
xrn sn inn 0 rppd w=1u l=12u
xcwp inp 0 cparasitic c=150f
xcwn inn 0 cparasitic c=150f
vrp srp 0 {rp}
vrn srn 0 {rn}
rrp srp rp 500
rrn srn rn 500
xp inp inn rp rn op on vb pdb modeb vdd 0 cpre
xcop op 0 cparasitic c=20f
xcon on 0 cparasitic c=20f
x1 op on clk q qb vdd 0 flatch
{clocked(corner_vdd, last + 15e-9, options[0], options[1])}"""


def fine_deck(corner_vdd, ramp, options=OPTIONS[0]):
    """The fine latch's deck body (title first): INP - INN passes through the ramp's value at each rising edge
    (linear between, flat at the top), behind the interpolator's output resistance at MODE=1. options: the
    .options line and what follows .tran's stop time (a largest step)"""
    pwl, last = ramp_pwl(ramp)
    return f"""* flatch offset: INP - INN ramped {ramp.start * 1e3:.1f} mV up by {ramp.step * 1e3:g} mV a clock{' and back' if ramp.both_ways else ''}, 1.0 V common mode behind rppd 1u/60u
.include {ROOT}/cells/flatch.sp
vin vin 0 pwl({pwl})
esp sp cm vin 0 0.5
esn sn cm vin 0 -0.5
vcm cm 0 1.0
xrp sp inp 0 rppd w=1u l=60u
xrn sn inn 0 rppd w=1u l=60u
xcp inp 0 cparasitic c=15f
xcn inn 0 cparasitic c=15f
x1 inp inn clk q qb vdd 0 flatch
{clocked(corner_vdd, last + 15e-9, options[0], options[1])}"""


def decisions(t, q, vdd, clocks):
    """Q at READ_AFTER after each of `clocks` rising clock edges, as 0/1 a clock."""
    t, q = np.asarray(t, dtype=float), np.asarray(q, dtype=float)
    times = FIRST_EDGE + np.arange(clocks) * PERIOD + READ_AFTER
    if t.ndim != 1 or t.shape != q.shape or len(t) < 2 or t[-1] < times[-1]:
        raise ValueError("the run stops before the last clock")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(q)) and np.all(np.diff(t) >= 0)):
        raise ValueError("the waveform is garbled (not finite, or time not rising)")
    return (np.interp(times, t, q) > vdd / 2).astype(int)


def offset_mv(bits, ramp):
    """(offset, band) in mV from the decisions of one latch on `ramp` (one bit a clock). The band runs from the
    lowest input that decided 1 to one step above the highest input that decided 0; the offset is its middle.
    An error if the bits are not one 0/1 a clock, or if a ramp does not begin and end on opposite decisions
    (up: 0 at its first clock, 1 at its last; down: 1 at its first, 0 at its last)."""
    bits = np.asarray(bits)
    inputs = ramp.inputs()
    if bits.shape != inputs.shape or not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"expected {len(inputs)} decisions of 0 or 1, got {bits.shape} {bits.dtype}")
    bits = bits.astype(int)
    up = bits[:ramp.clocks]
    if not up.any():
        raise ValueError("the latch never decided 1 within the ramp")
    if up[-1] == 0:
        raise ValueError("the latch decided 0 at the top of the ramp")
    if up[0] == 1:
        raise ValueError("the latch decided 1 at the bottom of the ramp (its threshold lies below it)")
    if ramp.both_ways:
        down = bits[ramp.clocks:]
        if down[0] == 0 or down[-1] == 1:
            raise ValueError("the latch did not flip from 1 to 0 on the way down")
    low = inputs[bits == 1].min()
    high = inputs[bits == 0].max() + ramp.step
    # rounded to 1 nV, and + 0.0 turns -0.0 into 0.0, so that no figure prints as -0.000
    return round((low + high) / 2 * 1e3, 6) + 0.0, max(round((high - low) * 1e3, 6), 0.0) + 0.0


def one(latch, corner, seed, out):
    entry = sim.lookup(corner)
    ramp = RAMPS[latch]
    head = sim.header(corner, mismatch=seed > 0) + (f".option seed={seed}\n" if seed > 0 else "")
    folder = Path(out) / f"{corner}_s{seed}"
    deck = coarse_deck if latch == "coarse" else fine_deck
    try:
        sim.run(deck(entry["vdd"], ramp, OPTIONS[0]), folder, head)
    except sim.SimError as error:
        if "Timestep too small" not in str(error):
            raise
        RERUNS.append(seed)
        sim.run(deck(entry["vdd"], ramp, OPTIONS[1]), folder, head)
    data = np.loadtxt(folder / "decisions.txt", ndmin=2)
    if data.shape[1] < 2:
        raise ValueError(f"{folder}: decisions.txt holds no waveform")
    return offset_mv(decisions(data[:, 0], data[:, 1], float(entry["vdd"]), ramp.total()), ramp)


def report(found, digits):
    """The printed lines from {seed: (offset, band)} (seed 0 the mismatch-free twin)."""
    seeds = sorted(found)
    lines = []
    for seed in seeds[1:]:
        lines += [f"offset_mv_{seed} = {found[seed][0]:.{digits}f}", f"band_mv_{seed} = {found[seed][1]:.{digits}f}"]
    values = np.array([found[s][0] for s in seeds[1:]])
    lines += [f"nominal_mv = {found[0][0]:.{digits}f}",
              f"nominal_band_mv = {found[0][1]:.{digits}f}",
              f"widest_band_mv = {max(found[s][1] for s in seeds):.{digits}f}",
              f"mean_mv = {values.mean():.2f}",
              f"sigma_mv = {values.std(ddof=1):.2f}",
              f"worst_mv = {np.abs(values).max():.{digits}f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--latch", choices=sorted(RAMPS), required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default=None, help="run folders (default build/clatch_offset or build/flatch_offset)")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("at least 2 samples for a sigma")
    out = args.out or str(ROOT / "build" / {"coarse": "clatch_offset", "fine": "flatch_offset"}[args.latch])
    seeds = list(range(args.samples + 1))
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        found = dict(zip(seeds, pool.map(lambda s: one(args.latch, args.corner, s, out), seeds)))
    print("\n".join(report(found, RAMPS[args.latch].digits)))
    print(f"reruns = {len(RERUNS)}")


if __name__ == "__main__":
    main()
