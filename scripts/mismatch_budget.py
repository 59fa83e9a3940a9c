"""Mismatch budget of the front end by block group: each group's share of the fine-crossing sigma.

For every group of devices the cells are copied with the kit's instance parameter mm_ok=0 on every MOS
and rppd instance outside the group, so that only the group's devices draw mismatch; the front end
(tusfold_fe) is swept at DC with the corner's _mismatch libraries and fixed seeds, and its 129 fine
zero crossings are compared with the same netlist's mismatch-free crossings, as the zc bench does.
The shares' variances add (a check: the 'all' row against the root of the sum of the others).

    python3 scripts/mismatch_budget.py --seeds 8 --out doc/mismatch_budget.md
    python3 scripts/mismatch_budget.py --cells build/old/cells --groups all --seeds 4

Hazard: a group is a set of instance names in one cell file (a regular expression on the name); an
instance that no group names is listed as 'rest', so the groups always cover every device.
"""

import argparse
import concurrent.futures
import re
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import tomllib  # noqa: E402

from tusfold import bench, measure  # noqa: E402

DEVICE = re.compile(r"^(X\w+)\s.*\b(sg13_lv_nmos|sg13_lv_pmos|rppd)\b", re.I)

# (group, cell file, instance-name pattern); first match wins, unmatched devices fall into 'rest'.
GROUPS = [
    ("interp quads", "interp.sp", r"XM[01][AB][PN]_"),
    ("interp tails and switches", "interp.sp", r"XM[TSDMC]"),
    ("interp tails and switches", "interp.sp", r"XSD"),
    ("interp loads", "interp.sp", r"XR[LD]"),
    ("EF1 quads", "evenfold.sp", r"XM[AB]"),
    ("EF1 tail and switch", "evenfold.sp", r"XM(T|SW)"),
    ("EF1 loads", "evenfold.sp", r"XR"),
    ("P amplifier pairs", "pamp.sp", r"XM"),
    ("P amplifier tails and loads", "pamp.sp", r"X[TRS]"),
    ("preamp pairs", "preamp.sp", r"XM[1-4]$"),
    ("preamp tails", "preamp.sp", r"XM[68]"),
    ("preamp switches", "preamp.sp", r"XM[57]"),
    ("end cells", "core.sp", r"XE"),
    ("P loads and Doppler switches", "core.sp", r"X(RL|SL)"),
    ("ladder and coarse straps", "ladder.sp", r"X"),
    ("ladder and coarse straps", "core.sp", r"XRR"),
    ("bias", "bias.sp", r"X"),
]


def devices(cells):
    """[(file, instance, group)] for every MOS and rppd instance in the cell files of the front end."""
    found = []
    for path in sorted(Path(cells).glob("*.sp")):
        for line in path.read_text().splitlines():
            match = DEVICE.match(line)
            if not match:
                continue
            name = match.group(1)
            group = next((g for g, file, pattern in GROUPS if file == path.name and re.match(pattern, name)), "rest")
            found.append((path.name, name, group))
    return found


def masked_copy(cells, folder, keep):
    """Copy the cell files into folder with mm_ok=0 on every device whose group is not in keep."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    table = {(file, name): group for file, name, group in devices(cells)}
    for path in sorted(Path(cells).glob("*.sp")):
        out = []
        for line in path.read_text().splitlines():
            match = DEVICE.match(line)
            if match and table[(path.name, match.group(1))] not in keep:
                body, dollar, comment = line.partition("$")
                line = f"{body.rstrip()} mm_ok=0 {dollar}{comment}".rstrip()
            out.append(line)
        (folder / path.name).write_text("\n".join(out) + "\n")
    return folder


def sweep(cells, folder, corner, seed, mode):
    """The front end's fine crossings from its DC sweep (tusfold.bench.fe_sweep) with the cells in `cells`,
    run in folder; seed None runs without mismatch."""
    setting = bench.Setting(corner, folder, mismatch=seed is not None, seed=seed or 1)
    names = tomllib.loads(bench.CONFIG.read_text())["library"]["cells"]
    setting.netlist.write_text("".join(f".include {Path(cells).resolve()}/{name}.sp\n" for name in names))
    x, outputs = bench.fe_sweep(setting, "sweep", setting.header, mode)
    return measure.crossings(x, outputs)[0]


def kept(row, present):
    """The groups that draw mismatch in a row of the table: 'all', one group, or 'all but A+B' (every group
    but A and B, whose share with its interactions is what the row loses against 'all')."""
    if row == "all":
        return set(present)
    if row.startswith("all but "):
        out = set(row[len("all but "):].split("+"))
        unknown = out - set(present)
        if unknown:
            raise ValueError(f"no such group: {', '.join(sorted(unknown))}")
        return set(present) - out
    if row not in present:
        raise ValueError(f"no such group: {row}")
    return {row}


def sigma(found, nominal):
    """(sigma in LSB, crossings lost) of one sample against the mismatch-free crossings (the zc figure)."""
    value, lost, _ = measure.crossing_sigma(nominal, found)
    return value, lost


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--mode", type=int, default=1, choices=(0, 1))
    parser.add_argument("--seeds", type=int, default=8)
    parser.add_argument("--groups", default=None, help="comma-separated groups, 'all' for every device at once, "
                        "'all but A+B' for every device outside groups A and B")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default=None, help="write the table here (markdown)")
    parser.add_argument("--title", default="front end")
    parser.add_argument("--work", default=str(ROOT / "build" / "mismatch"), help="run folders")
    args = parser.parse_args(argv)

    table = devices(args.cells)
    present = sorted({g for _, _, g in table}, key=lambda g: [n for n, *_ in GROUPS + [("rest",)]].index(g))
    wanted = present + ["all"] if args.groups is None else args.groups.split(",")
    work = Path(args.work).resolve()
    nominal = sweep(args.cells, work / "nominal", args.corner, None, args.mode)
    rms, peak, _ = measure.crossing_pattern(nominal)
    print(f"nominal: worst {peak:.3f} LSB, rms {rms:.3f} LSB")

    def one(job):
        group, seed = job
        keep = kept(group, present)
        folder = work / re.sub(r"\W+", "_", group) / f"seed{seed}"
        cells = masked_copy(args.cells, folder / "cells", keep)
        return group, seed, sigma(sweep(cells, folder, args.corner, seed, args.mode), nominal)

    jobs = [(g, s) for g in wanted for s in range(1, args.seeds + 1)]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for group, seed, (value, lost) in pool.map(one, jobs):
            results.setdefault(group, []).append((value, lost))

    lines = [f"| group | devices | sigma, LSB rms over {args.seeds} seeds | worst seed | lost crossings |",
             "|---|---|---|---|---|"]
    parts = 0.0
    for group in wanted:
        values = np.array([v for v, _ in results[group]])
        lost = sum(n for _, n in results[group])
        count = sum(1 for *_, g in table if g in kept(group, present))
        rms = float(np.sqrt(np.mean(values ** 2)))
        if group in present:
            parts += rms ** 2
        lines.append(f"| {group} | {count} | {rms:.3f} | {values.max():.3f} | {lost} |")
    if "all" in wanted and any(group in present for group in wanted):
        lines.append(f"| root of the sum of the groups' variances | | {np.sqrt(parts):.3f} | | |")
    text = "\n".join(lines)
    print(text)
    if args.out:
        Path(args.out).write_text(
            f"<!-- made by scripts/mismatch_budget.py --seeds {args.seeds} --corner {args.corner} --mode {args.mode}; "
            f"do not edit by hand -->\n\n{args.title}: zc sweep of tusfold_fe, {args.corner}, MODE={args.mode}, "
            f"schematic, seeds 1..{args.seeds}\n\n{text}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
