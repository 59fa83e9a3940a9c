"""Input-referred offset of the coarse latch (cells/clatch.sp) over mismatch samples, one latch alone.

    python3 scripts/clatch_offset.py [--corner tt] [--samples 30] [--jobs 4] [--out build/clatch_offset]

Each sample is one ngspice run with the corner's _mismatch libraries and .option seed=N (N = 1..samples);
sample 0 is the mismatch-free twin. The latch is clocked at 40 MHz (0..vdd, 100 ps edges) with RP = RN =
0.8 V and INP - INN ramped from -100.5 mV up by 1 mV a clock. Near its threshold the latch may alternate
(a memory of its last decision): the band runs from the first clock that decides Q = 1 to the clock after
the last that decides 0, and the offset is its middle (1 mV resolution). Prints offset_mv_N and band_mv_N
for every sample, then nominal_mv and nominal_band_mv (the mismatch-free twin), widest_band_mv, mean_mv,
sigma_mv (over samples 1..N, about the mean) and worst_mv (largest |offset|).
A sample whose latch never decides Q = 1 within the ramp, or a run that fails, is an error.
"""

import argparse
import concurrent.futures
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tusfold import sim  # noqa: E402

PERIOD = 25e-9          # 40 MS/s
FIRST_EDGE = 10e-9      # first rising clock edge (50%)
START, STEP = -0.1005, 0.001   # ramp of INP - INN: start, and rise a clock (V)
CLOCKS = 200


def deck(corner_vdd):
    """The deck body (title first); the corner's header goes in after the title."""
    ramp_end = FIRST_EDGE + CLOCKS * PERIOD
    return f"""* clatch offset: INP - INN ramped {START * 1e3:.1f} mV up by {STEP * 1e3:g} mV a clock, RP = RN = 0.8 V
.include {ROOT}/cells/clatch.sp
.options method=gear reltol=1e-4
vdd vdd 0 {corner_vdd}
vclk clk 0 pulse(0 {corner_vdd} {FIRST_EDGE - 0.05e-9:.4e} 100p 100p 12.4n 25n)
vin vin 0 pwl(0 {START} {FIRST_EDGE - 0.5e-9:.4e} {START} {ramp_end - 0.5e-9:.4e} {START + CLOCKS * STEP})
einp inp cm vin 0 0.5
einn inn cm vin 0 -0.5
vcm cm 0 0.8
vrp rp 0 0.8
vrn rn 0 0.8
x1 inp inn rp rn clk q qb vdd 0 clatch
.tran 0.1n {ramp_end + 5e-9:.4e}
.control
set num_threads=1
run
wrdata decisions.txt v(q)
.endc
.end
"""


def decisions(t, q, vdd):
    """Q at 12 ns after each rising clock edge (held by the set/reset latch), as 0/1 a clock."""
    times = FIRST_EDGE + np.arange(CLOCKS) * PERIOD + 12e-9
    if len(t) < 2 or t[-1] < times[-1]:
        raise ValueError("the run stops before the last clock")
    return (np.interp(times, t, q) > vdd / 2).astype(int)


def offset_mv(bits):
    """(offset, band) in mV from the decisions of one ramp: the input at clock k is START + k STEP. Near its
    threshold the latch may alternate (its memory of the last decision): the band runs from the first clock
    that decides 1 to the clock after the last that decides 0, and the offset is the band's middle. An error
    if no clock decides 1, or the last clock decides 0."""
    bits = np.asarray(bits)
    ones = np.flatnonzero(bits == 1)
    if len(bits) == 0 or len(ones) == 0:
        raise ValueError("the latch never decided 1 within the ramp")
    zeros = np.flatnonzero(bits == 0)
    last = (zeros[-1] + 1) if len(zeros) else 0
    if last >= len(bits):
        raise ValueError("the latch decided 0 at the top of the ramp")
    first = ones[0]
    low, high = (START + first * STEP) * 1e3, (START + last * STEP) * 1e3
    return (low + high) / 2, high - low


def one(corner, seed, out):
    entry = sim.lookup(corner)
    head = sim.header(corner, mismatch=seed > 0) + (f".option seed={seed}\n" if seed > 0 else "")
    folder = Path(out) / f"{corner}_s{seed}"
    sim.run(deck(entry["vdd"]), folder, head)
    data = np.loadtxt(folder / "decisions.txt")
    return offset_mv(decisions(data[:, 0], data[:, 1], float(entry["vdd"])))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "build" / "clatch_offset"))
    args = parser.parse_args(argv)
    seeds = list(range(args.samples + 1))
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        found = dict(zip(seeds, pool.map(lambda s: one(args.corner, s, args.out), seeds)))
    for seed in seeds[1:]:
        print(f"offset_mv_{seed} = {found[seed][0]:.1f}")
        print(f"band_mv_{seed} = {found[seed][1]:.1f}")
    values = np.array([found[s][0] for s in seeds[1:]])
    print(f"nominal_mv = {found[0][0]:.1f}")
    print(f"nominal_band_mv = {found[0][1]:.1f}")
    print(f"widest_band_mv = {max(found[s][1] for s in seeds):.1f}")
    print(f"mean_mv = {values.mean():.2f}")
    print(f"sigma_mv = {values.std(ddof=1):.2f}")
    print(f"worst_mv = {np.abs(values).max():.1f}")


if __name__ == "__main__":
    main()
