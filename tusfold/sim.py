"""Run a plain ngspice deck at one of the project's corners, for block benches and the converter benches.

The corners are read from signoff/tusfold.limits.toml, so block benches use the same process, supply,
temperature and passive corners as the sign-off rows. A deck refers to the project's files as $ROOT/...;
it is written into its own run folder with the corner's model header and run by ngspice on one thread.

    python3 -m tusfold.sim benches/blocks/preamp.sp --corner ss_cold

prints every 'name = number' line that the deck printed, and exits non-zero if ngspice reported an error.
"""

import argparse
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


def corners():
    """{name: dict} of the locked corners, in their order."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def header(corner, mismatch=False):
    """The model libraries, temperature and supply parameters of a corner, as the first lines of a deck."""
    entry = corners()[corner] if isinstance(corner, str) else corner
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", help="one of the locked corners, or 'all'")
    parser.add_argument("--out", default=str(ROOT / "build" / "sim"))
    args = parser.parse_args(argv)
    names = list(corners()) if args.corner == "all" else args.corner.split(",")
    status = 0
    for name in names:
        folder = Path(args.out) / f"{Path(args.deck).stem}-{name}"
        try:
            log = run(Path(args.deck).read_text(), folder, header(name))
        except SimError as error:
            print(f"{name}: {error}", file=sys.stderr)
            status = 1
            continue
        for key, value in values(log).items():
            print(f"{name}: {key} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
