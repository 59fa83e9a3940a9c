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
from tusfold import sim  # noqa: E402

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


LSB, CM, REFT, REFB = 7.8125e-3, 0.8, 1.14375, 0.45625
WINDOW = 8.0     # a crossing further than this from its mismatch-free place counts as lost


def sweep_body(vddd, mode, lo=-16.0, hi=144.0, step=0.25):
    """Bench around tusfold_fe: the input swept from position lo to hi, the 16 outputs written to zc.txt."""
    outs = " ".join(f"i{k}p i{k}n" for k in range(16))
    refs = " ".join(f"r{i}p r{i}n" for i in range(10))
    lets = "\n".join(f"let z{k} = v(i{k}p) - v(i{k}n)" for k in range(16))
    return f"""
vvdda vdda 0 {{vdd}}
vcm cm 0 {CM}
vx xv 0 0
einp inp_s cm xv 0 {LSB / 2}
einn inn_s cm xv 0 {-LSB / 2}
rinp inp_s inp 50
rinn inn_s inn 50
vreft reft_s 0 {REFT}
rreft reft_s reft 25
vrefb refb_s 0 {REFB}
rrefb refb_s refb 25
iibias 0 ibias 10u
ribias ibias 0 1meg
vpd pd 0 0
vmode mode 0 {vddd * mode}
xfe vdda 0 inp inn reft refb ibias pd mode {outs} {refs} tusfold_fe
.control
dc vx {lo - 64:.2f} {hi - 64:.2f} {step}
{lets}
wrdata zc.txt {' '.join(f'z{k}' for k in range(16))}
.endc
"""


def expected():
    return np.array([k + 16 * m for m in range(9) for k in range(16) if k + 16 * m <= 128], dtype=float)


def crossings(x, outputs):
    """Each expected crossing k + 16 m (0..128): the interpolated zero crossing of output k nearest it, nan if none."""
    found = []
    for position in expected():
        z = outputs[:, int(position) % 16]
        at = np.nonzero(np.diff(np.sign(z)) != 0)[0]
        if not at.size:
            found.append(np.nan)
            continue
        cross = x[at] - z[at] * (x[at + 1] - x[at]) / (z[at + 1] - z[at])
        found.append(cross[np.argmin(np.abs(cross - position))])
    return np.array(found)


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
    """The front end's DC sweep in folder: (x, 16 outputs). seed None runs without mismatch."""
    header = sim.header(corner, mismatch=seed is not None)
    if seed is not None:
        header += f".option seed={seed}\n"
    names = [p.stem for p in sorted(Path(cells).glob("*.sp")) if p.stem not in ("tusfold", "ladder", "preamp")]
    entry = sim.corners()[corner]
    vddd = float(entry.get("params", {}).get("vddd", entry["vdd"]))
    body = sweep_body(vddd, mode)
    deck = (f"* front-end sweep for the mismatch budget\n{header}\n"
            + "".join(f".include {Path(cells).resolve()}/{name}.sp\n" for name in names)
            + f".include {Path(cells).resolve()}/tusfold.sp\n.options method=gear klu\n{body}\n.end\n")
    sim.run(deck, folder, "")
    data = np.loadtxt(Path(folder) / "zc.txt")
    return data[:, 0] + 64, data[:, 1::2]


def sigma(x, outputs, nominal):
    """(sigma in LSB, crossings lost) of one sample against the mismatch-free crossings."""
    shift = crossings(x, outputs) - nominal
    bad = ~(np.abs(shift) <= WINDOW)          # nan (vanished) or moved beyond the window
    shift[bad] = WINDOW
    return float(np.std(shift)), int(bad.sum())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--mode", type=int, default=1, choices=(0, 1))
    parser.add_argument("--seeds", type=int, default=8)
    parser.add_argument("--groups", default=None, help="comma-separated groups, 'all' for every device at once")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default=None, help="write the table here (markdown)")
    parser.add_argument("--title", default="front end")
    parser.add_argument("--work", default=str(ROOT / "build" / "mismatch"), help="run folders")
    args = parser.parse_args(argv)

    table = devices(args.cells)
    present = sorted({g for _, _, g in table}, key=lambda g: [n for n, *_ in GROUPS + [("rest",)]].index(g))
    wanted = present + ["all"] if args.groups is None else args.groups.split(",")
    work = Path(args.work)
    nominal_x, nominal_out = sweep(args.cells, work / "nominal", args.corner, None, args.mode)
    nominal = crossings(nominal_x, nominal_out)
    print(f"nominal: worst {np.nanmax(np.abs(nominal - expected())):.3f} LSB, rms {np.sqrt(np.nanmean((nominal - expected()) ** 2)):.3f} LSB")

    def one(job):
        group, seed = job
        keep = set(present) if group == "all" else {group}
        folder = work / re.sub(r"\W+", "_", group) / f"seed{seed}"
        cells = masked_copy(args.cells, folder / "cells", keep)
        return group, seed, sigma(*sweep(cells, folder, args.corner, seed, args.mode), nominal)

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
        count = len(table) if group == "all" else sum(1 for *_, g in table if g == group)
        rms = float(np.sqrt(np.mean(values ** 2)))
        if group != "all":
            parts += rms ** 2
        lines.append(f"| {group} | {count} | {rms:.3f} | {values.max():.3f} | {lost} |")
    if "all" in wanted and len(wanted) > 1:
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
