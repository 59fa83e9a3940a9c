"""Run plain ngspice decks at the project's corners, for block benches and the converter benches.

The locked corners are read from signoff/tusfold.limits.toml, so block benches use the same process, supply,
temperature and passive corners as the sign-off rows. CROSSED below adds project corners that are not locked
(crossed process, supply, temperature and passive corners), for block benches only; no sign-off row is held
at them. A deck refers to the project's files as $ROOT/...; it is written into its own run folder with the
corner's model header and run by ngspice on one thread.

    python3 -m tusfold.sim benches/blocks/preamp.sp --corner ss_cold
    python3 -m tusfold.sim benches/blocks/ladder.sp --script scripts/skew.py --corner crossed --jobs 2 \
        --record doc/records/crossed_corners.txt

prints every 'name = number' line that each deck printed, and exits non-zero if ngspice reported an error in
any run. --script adds a bench script that runs its own deck and forms its figures: it is called as
'python3 SCRIPT --corner NAME --out FOLDER' and must print only 'NAME: figure = number' lines and exit 0.
--jobs runs that many decks or scripts at once (each one ngspice thread at a time); --record also writes
every run's status and printed figures, failures too, into a file whose first line says that it is generated,
with the digests of the sources (cells, benches, scripts, the encoder library) at the start. Other work may edit
the sources meanwhile: a run notes any of its sources that differ at its start from those digests, and fails
if one changes while it runs (its figures could then come from either version).
"""

import argparse
import collections
import concurrent.futures
import datetime
import hashlib
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tusfold.limits.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|Timestep too small|"
                   r"no such command|Unable to open input file|^Too (few|many) parameters for subcircuit|could not find a valid modelname",
                   re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class SimError(RuntimeError):
    """ngspice did not run the deck to its end."""


# Project corners beyond the locked three, built as they are (process, vdd, temp, res, cap; vddd = vdd):
# process and supply crossed against temperature, and the passives against the MOS corner.
CROSSED = [
    {"name": "ss_hot_low", "process": "ss", "vdd": 1.14, "temp": 70, "res": "typ", "cap": "typ"},
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.14, "temp": 70, "res": "typ", "cap": "typ"},
    {"name": "ff_cold_high", "process": "ff", "vdd": 1.26, "temp": 0, "res": "typ", "cap": "typ"},
    {"name": "ss_cold_rcbcs", "process": "ss", "vdd": 1.14, "temp": 0, "res": "bcs", "cap": "bcs"},
    {"name": "ff_hot_rcwcs", "process": "ff", "vdd": 1.26, "temp": 70, "res": "wcs", "cap": "wcs"},
]


def corners():
    """{name: dict} of the locked corners, in their order."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def crossed():
    """{name: dict} of the crossed project corners, in their order, each with params = {vddd: vdd}."""
    return {entry["name"]: dict(entry, params={"vddd": entry["vdd"]}) for entry in CROSSED}


def lookup(name):
    """The corner called name, locked or crossed."""
    locked, extra = corners(), crossed()
    clash = set(locked) & set(extra)
    if clash:
        raise SimError(f"crossed corners named like locked ones: {sorted(clash)}")
    table = locked | extra
    if name not in table:
        raise SimError(f"no corner {name!r}: the locked ones are {', '.join(locked)}; the crossed ones {', '.join(extra)}")
    return table[name]


def corner_names(spec):
    """Corner names from --corner: 'all' (the locked ones), 'crossed' (the crossed ones) or names separated by commas."""
    if spec == "all":
        return list(corners())
    if spec == "crossed":
        return list(crossed())
    names = [name for name in spec.split(",") if name]
    for name in names:
        lookup(name)
    return names


def describe(entry):
    """One line: process, supply, temperature and passive corners of a corner."""
    return (f"{entry['process']}, {entry['vdd']} V, {entry['temp']} C, res {entry.get('res', 'typ')}, "
            f"cap {entry.get('cap', 'typ')}, vddd {entry.get('params', {}).get('vddd', entry['vdd'])} V")


def header(corner, mismatch=False):
    """The model libraries, temperature and supply parameters of a corner, as the first lines of a deck."""
    entry = lookup(corner) if isinstance(corner, str) else corner
    end = "_mismatch" if mismatch else ""
    folder = MODELS / "models"
    lines = [f".lib {folder}/cornerMOSlv.lib mos_{entry['process']}{end}",
             f".lib {folder}/cornerRES.lib res_{entry.get('res', 'typ')}{end}",
             f".lib {folder}/cornerCAP.lib cap_{entry.get('cap', 'typ')}{end}",
             f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {name}={value}" for name, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """ngspice's start-up file for a run folder: the kit's compiled models and one thread."""
    osdi = sorted((MODELS / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def expand(text):
    return text.replace("${ROOT}", str(ROOT)).replace("$ROOT", str(ROOT))


def run(deck, folder, head, timeout=None):
    """Write deck (a whole deck whose first line is its title) with head after the title into folder, run it, return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    title, _, body = expand(deck).partition("\n")
    path = folder / "deck.sp"
    path.write_text(f"{title}\n{head}{body}")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    found = [line for line in log.split("\n") if ERROR.search(line)]
    if found or done.returncode:
        raise SimError(f"ngspice failed in {folder}: " + ("; ".join(found[:3]) or f"exit code {done.returncode}"))
    return log


def values(log):
    """{name: last value} of the lines 'name = number' in a log."""
    return {name.lower(): float(number) for name, number in VALUE.findall(log)}


INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.M | re.I)


def reads(deck):
    """The files of the project that a deck reads: itself, its includes (followed through the included files) and
    any other file it names under $ROOT (the encoder library of d_cosim)."""
    seen, todo = set(), [Path(deck).resolve()]
    while todo:
        path = todo.pop()
        if path in seen or not path.is_file():
            continue
        seen.add(path)
        if path.suffix != ".sp":
            continue
        text = expand(path.read_text())
        todo += [(path.parent / name.strip("\"'")).resolve() for name in INCLUDE.findall(text)]
        todo += [Path(name).resolve() for name in re.findall(re.escape(str(ROOT)) + r"/[\w./-]+", text)]
    return seen


def sources(bench):
    """The files a run of bench depends on: a deck's own reads and this runner; for a script, which runs decks
    of its own, the script, the measurements, this runner and every cell and block bench."""
    if not bench.script:
        return reads(bench.path) | {Path(__file__).resolve()}
    return ({Path(bench.path).resolve(), ROOT / "tusfold" / "measure.py", Path(__file__).resolve()}
            | set((ROOT / "cells").glob("*.sp")) | set((ROOT / "benches" / "blocks").glob("*.sp"))
            | set((ROOT / "build" / "extracted").glob("*.merged.spice")))


def snapshot(paths):
    """{path relative to the project: first 12 digits of its sha256} of the files that exist."""
    found = {}
    for path in sorted(Path(path).resolve() for path in paths):
        name = path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else str(path)
        found[name] = hashlib.sha256(path.read_bytes()).hexdigest()[:12] if path.is_file() else "none"
    return found


def differences(before, after):
    """'file old -> new' for each file of after whose digest differs from before."""
    return [f"{name} {before.get(name, 'none')} -> {digest}" for name, digest in after.items()
            if before.get(name) != digest]


def source(digests):
    """The commit, whether the sources differ from it, and the digests of a snapshot, as record lines."""
    def git(*args):
        done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else None
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--", "cells", "benches/blocks", "tusfold", "scripts")
    lines = [f"source: commit {commit}" + (", with changes in cells, benches/blocks, tusfold or scripts not yet "
                                           "committed" if changed else "")]
    folders = {}
    for name, digest in digests.items():
        folder, _, file = name.rpartition("/")
        folders.setdefault(folder or ".", []).append(f"{file} {digest}")
    lines += [f"{folder} (sha256, first 12 digits): " + ", ".join(files) for folder, files in folders.items()]
    return lines


# A deck (run by ngspice here, script False) or a bench script that runs its own deck (script True).
Bench = collections.namedtuple("Bench", "path script")


def label(bench):
    """A deck by its stem, a script by its file name."""
    return Path(bench.path).name if bench.script else Path(bench.path).stem


def simulate(deck, name, out):
    """Run deck at the corner called name; (figures, error): figures {name: value} or None, error text or None."""
    folder = Path(out) / f"{Path(deck).stem}-{name}"
    try:
        return values(run(Path(deck).read_text(), folder, header(name))), None
    except (SimError, OSError) as error:
        return None, str(error)


def run_script(path, name, out):
    """Run a bench script at the corner called name; (figures, error) as simulate gives them."""
    done = subprocess.run([sys.executable, str(Path(path).resolve()), "--corner", name, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    figures, unparsed = {}, []
    for line in done.stdout.splitlines():
        corner, colon, rest = line.partition(": ")
        found = VALUE.match(rest) if colon and corner == name else None
        if found:
            figures[found.group(1).lower()] = float(found.group(2))
        elif line.strip():
            unparsed.append(line.strip())
    if done.returncode:
        tail = [line for line in done.stderr.splitlines() if line.strip()][-1:] or ["no message"]
        return figures or None, f"{Path(path).name} exited with code {done.returncode}: {tail[0]}"
    if unparsed:
        return figures, f"{Path(path).name} printed a line that is not '{name}: figure = number': {unparsed[0]}"
    if not figures:
        return None, f"{Path(path).name} printed no figures"
    return figures, None


def record(path, argv, benches, names, results, digests):
    """Write every run's status and figures to path; its first line says that the file is generated.

    digests is the snapshot taken before the first run; a run whose sources at its start differ from it says so."""
    path = Path(path)
    table = corners() | crossed()
    failed = [(bench, name) for bench in benches for name in names if results[bench, name][1] is not None]
    lines = [f"# {path.as_posix()}: generated by tusfold/sim.py --record (the command below); do not edit",
             f"command: python3 -m tusfold.sim {' '.join(argv)}",
             ("view: block benches (benches/blocks/*.sp) on the schematics (cells/*.sp) and, where a bench includes it, "
              "the drawn core extracted (build/extracted/core.merged.spice); not the model"
              if any(name.startswith("build/extracted/") for name in digests) else
              "view: schematic (cells/*.sp), block benches (benches/blocks/*.sp); model, not extracted"),
             *source(digests),
             f"date: {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d}",
             "corners:", *[f"  {name} = {describe(table[name])}" for name in names],
             f"status: {len(benches) * len(names) - len(failed)} of {len(benches) * len(names)} runs ran to their end on one "
             "version of their sources"
             + (": FAILED " + ", ".join(f"{label(bench)} at {name}" for bench, name in failed) if failed else "")]
    for bench in benches:
        for name in names:
            figures, error, start = results[bench, name]
            lines.append("")
            lines.append(f"[{label(bench)} {name}] " + ("ran to its end" if error is None else f"FAILED: {error}"))
            moved = differences(digests, start)
            if moved:
                lines.append("sources at its start that differ from the digests above: " + "; ".join(moved))
            lines += [f"{key} = {value:.6g}" for key, value in (figures or {}).items()]
            if figures is not None and not figures:
                lines.append("(no figures printed)")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("decks", nargs="*", metavar="deck")
    parser.add_argument("--script", action="append", default=[],
                        help="a bench script called as 'python3 SCRIPT --corner NAME --out FOLDER' (repeatable)")
    parser.add_argument("--corner", default="tt",
                        help="locked or crossed corner names separated by commas, 'all' (the locked ones) or 'crossed'")
    parser.add_argument("--out", default=str(ROOT / "build" / "sim"))
    parser.add_argument("--jobs", type=int, default=1,
                        help="decks or scripts run at once, each one ngspice run at a time (default 1)")
    parser.add_argument("--record", help="also write every run's status and figures to this file")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        names = corner_names(args.corner)
    except SimError as error:
        parser.error(str(error))
    if not names:
        parser.error("no corner given")
    if not args.decks and not args.script:
        parser.error("give a deck or a --script")
    benches = [Bench(script, True) for script in args.script] + [Bench(deck, False) for deck in args.decks]
    # scripts first: they are the long runs, so two workers finish closer together
    runs = [(bench, name) for bench in benches for name in names]
    digests = snapshot(set().union(*(sources(bench) for bench in benches)))

    def one(bench, name):
        """(figures, error, snapshot of its sources at the start): a source that changes while it runs fails it."""
        start = snapshot(sources(bench))
        figures, error = (run_script if bench.script else simulate)(bench.path, name, args.out)
        moved = differences(start, snapshot(sources(bench)))
        if moved and error is None:
            error = "sources changed while it ran, so its figures may come from either version: " + "; ".join(moved)
        return figures, error, start

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {run_: pool.submit(one, *run_) for run_ in runs}
        results = {run_: future.result() for run_, future in futures.items()}
    status = 0
    for bench, name in runs:
        figures, error, _ = results[bench, name]
        tag = name if len(benches) == 1 else f"{label(bench)} {name}"
        if error is not None:
            print(f"{tag}: {error}", file=sys.stderr)
            status = 1
            continue
        for key, value in figures.items():
            print(f"{tag}: {key} = {value:.6g}")
    if args.record:
        record(args.record, argv, benches, names, results, digests)
    return status


if __name__ == "__main__":
    sys.exit(main())
