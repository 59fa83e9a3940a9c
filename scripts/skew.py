"""Coarse/fine skew on a steady full-scale 4.9 MHz sine: runs benches/blocks/skew.sp at a corner and forms
its figures with tusfold.measure.coarse_fine_skew, in positions, for both modes.

    python3 scripts/skew.py --corner tt          (or ss_cold, ff_hot, all)

Prints, per mode (m1 = 40 MS/s, m0 = 10 MS/s): skew_hi and skew_lo (the highest and lowest skew over the
events after 80 ns), events, and clk_ns (CLKC after CLKF). Exits non-zero if a run or a figure fails.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tusfold import measure, sim  # noqa: E402

DECK = ROOT / "benches" / "blocks" / "skew.sp"
T_START = 80e-9
FREQ, AMPLITUDE, CENTRE = 4.9e6, 63.5, 64.0     # the deck's sine: vx = sin(0 63.5 4.9e6), x = vx + 64


def source(t):
    """The input's position at time t, as the deck drives it."""
    return CENTRE + AMPLITUDE * np.sin(2 * np.pi * FREQ * np.asarray(t))


def static_crossings(path):
    data = np.loadtxt(path)
    x = data[:, 0] + 64
    found = []
    for column in data[:, 1::2].T:
        at = np.nonzero(np.diff(np.sign(column)) != 0)[0]
        found.append(x[at] - column[at] * (x[at + 1] - x[at]) / (column[at + 1] - column[at]))
    return found


def coarse_reading(static_path, tran_path, t):
    """The position that the coarse preamps show at each time t (tusfold.measure.coarse_position), from the
    deck's sweep and transient of their ten outputs (wrdata: x - 64 or time, then each output after its own copy of
    the scale)."""
    static, tran = np.loadtxt(static_path), np.loadtxt(tran_path)
    if static.ndim != 2 or tran.ndim != 2 or static.shape[1] != 20 or tran.shape[1] != 20:
        raise ValueError(f"{static_path.name} and {tran_path.name} must hold ten outputs each")
    if tran.shape[0] != len(t) or not np.allclose(tran[:, 0], t):
        raise ValueError(f"{tran_path.name} does not hold the fine outputs' times")
    return measure.coarse_position(static[:, 0] + 64, static[:, 1::2], tran[:, 1::2])


def one(corner, out):
    folder = Path(out) / f"skew-{corner}"
    log = sim.run(DECK.read_text(), folder, sim.header(corner))
    values = sim.values(log)
    figures = {}
    for mode in (1, 0):
        clk = values.get(f"clk_ns_m{mode}")
        if clk is None:
            raise sim.SimError(f"{corner}: the clock measure of MODE={mode} did not run")
        tran = np.loadtxt(folder / f"tran{mode}.txt")
        t, fine = tran[:, 0], tran[:, 1:7:2]
        coarse = coarse_reading(folder / f"cstatic{mode}.txt", folder / f"ctran{mode}.txt", t)
        hi, lo, events = measure.coarse_fine_skew(t, fine, static_crossings(folder / f"static{mode}.txt"),
                                                  coarse, clk * 1e-9, T_START, source=source)
        figures.update({f"skew_hi_m{mode}": hi, f"skew_lo_m{mode}": lo, f"events_m{mode}": events,
                        f"clk_ns_m{mode}": clk})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--corner", default="tt", help="a locked corner, or 'all'")
    parser.add_argument("--out", default=str(ROOT / "build" / "skew"))
    args = parser.parse_args(argv)
    names = list(sim.corners()) if args.corner == "all" else [args.corner]
    status = 0
    for corner in names:
        try:
            for name, value in one(corner, args.out).items():
                print(f"{corner}: {name} = {value:.6g}")
        except (sim.SimError, ValueError, OSError) as error:
            print(f"{corner}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
