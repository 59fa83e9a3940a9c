"""Write the datasheet doc/datasheet.md and its plots doc/ds_*.png from the outputs of a sign-off run.

    python3 scripts/datasheet.py [--runs build/signoff] [--out doc]

Reads the rows and limits of each configuration (signoff/tusfold.toml and signoff/tusfold_core.toml with the
files that they include: the included rows are the specification's, the others the project's), each
configuration's RUNS/NAME/spec/values.csv (and table.md, when it is there, to cross-check each status), the
run folders of the ramp, model and wake benches at tt under RUNS/tusfold/spec/, signoff/pending and the
recorded runs in doc/records/. Each figure in the datasheet names its bench, corner and view.

Hazards: values.csv's netlist column is signoff's word for how it fed the cells ("schematic" where any cell of
the bench has no layout, "layout" or "configured" otherwise), not the view of the run: the view of each bench
is fixed in VIEWS below. A row with no line in values.csv is listed as not run, with its reason from
signoff/pending; every other missing or garbled input stops the script with a message naming the file.
"""

import argparse
import csv
import datetime
import fnmatch
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tusfold import bench, measure, wake_bias  # noqa: E402

CONFIGS = ["signoff/tusfold.toml", "signoff/tusfold_core.toml"]
MAIN = "tusfold"                 # the configuration whose run folders hold the plots' inputs
PLOT_CORNER = "tt"
WAKE_PHASE = bench.WAKE_PHASES_CORNER[0]          # the release that the wake bench runs at every corner
WAKE_RUN = f"wake{round(100 * WAKE_PHASE):02d}"   # its run folder under wake/CORNER/
NETLIST_WORDS = {"schematic", "layout", "configured"}   # what signoff writes in values.csv's netlist column
HEADER = ["row", "where", "value", "unit", "netlist"]
FS = {1: 1 / bench.PERIOD[1], 0: 1 / bench.PERIOD[0]}
FULL_SCALE = 64.0                # a full-scale sine's amplitude in codes (0..128)

# The view of each bench (or of one figure, which wins over its bench) as the project fixes it: (short, whole).
_CORE = "the drawn core extracted, the other blocks' schematics"
_LOOP = f"transistors: {_CORE}, the encoder RTL through d_cosim"
_AGAINST = f"the model fitted at the corner against the transistors ({_CORE}) on the same 16 DC inputs"
VIEWS = {
    "ramp": ("extracted core", _LOOP),
    "dc40": ("extracted core", _LOOP),
    "dc10": ("extracted core", _LOOP),
    "wake": ("extracted core", _LOOP),
    "wake10off": ("extracted core, MODE=0, IBIAS source off in power-down", _LOOP),
    "zc": ("extracted core, MODE=1",
           f"transistors with mismatch at MODE=1 (B-mode bias): {_CORE} (the front end alone, latches excluded)"),
    "zc10": ("extracted core, MODE=0",
             f"transistors with mismatch at MODE=0 (Doppler bias): {_CORE} (the front end alone, latches excluded)"),
    "zcnom": ("extracted core", f"transistors: {_CORE} (the front end alone, no mismatch)"),
    "sine": ("extracted core", _LOOP),
    "sndr40": ("extracted core", _LOOP),
    "dc40mm": ("extracted core", f"transistors with mismatch: {_CORE}, the encoder RTL through d_cosim"),
    "model": ("model", "the real-number model (model/, doc/model.md) fitted at the corner from block runs of the transistors"),
    "dc40.model_diff_lsb": ("model vs extracted core", _AGAINST),
    "dc10.model_diff_lsb": ("model vs extracted core", _AGAINST),
    "enc_tb": ("RTL", "the encoder RTL around the model, in Icarus"),
    "enc_flow": ("OpenROAD flow", "the encoder through the stock sg13g2 OpenROAD flow (the kit's slow and fast Liberty, 5% derate)"),
    "core_pd": ("extracted core alone", "the drawn core extracted, alone, with the bench's sources"),
}


class DatasheetError(Exception):
    """An input is missing or garbled: the message names the file."""


@dataclass
class Row:
    name: str
    config: str               # the configuration's name (signoff's NAME in pending keys)
    figure: str
    unit: str = ""
    about: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    corners: list = field(default_factory=list)
    reason: str = ""
    samples: int = 0
    locked: bool = True       # from an included (the specification's) file

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]


@dataclass
class Value:
    where: str
    corner: str
    sample: int               # None for a plain run
    value: float
    netlist: str


@dataclass
class Config:
    name: str
    path: Path
    corners: dict             # name -> the corner's table
    rows: list
    shown: str = ""           # the configuration's path as given (from the project's root)
    runs: Path = None         # RUNS/NAME
    values: Path = None       # RUNS/NAME/spec/values.csv
    date: str = None          # the run's date, when values.csv gives one


@dataclass
class Verdict:
    row: Row
    values: list
    typical: float = None     # tt (the mean over tt's samples for a row with samples)
    worst: Value = None
    margin: float = None
    spread: tuple = None      # (least, mean, greatest, count) over mismatch samples
    status: str = ""
    missing_corners: list = field(default_factory=list)
    pending: str = None       # the reason from signoff/pending, for a row not run


# ------------------------------------------------------------------------------------------------ inputs

def read_toml(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None


def _rows_of(table, path, config, locked):
    rows = []
    for entry in table.get("spec", []):
        name, figure = entry.get("name"), entry.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
            raise DatasheetError(f"{path}: a [[spec]] row needs a name and a figure BENCH.NAME ({entry})")
        bounds = {key: entry.get(key) for key in ("min", "max")}
        if any(value is not None and not isinstance(value, (int, float)) for value in bounds.values()):
            raise DatasheetError(f"{path}: row {name}: min and max must be numbers")
        if bounds["min"] is None and bounds["max"] is None and not entry.get("stretch"):
            raise DatasheetError(f"{path}: row {name} has neither min nor max")
        rows.append(Row(name, config, figure, entry.get("unit", ""), entry.get("about", ""),
                        None if bounds["min"] is None else float(bounds["min"]),
                        None if bounds["max"] is None else float(bounds["max"]),
                        bool(entry.get("stretch", False)), list(entry.get("corners", [])), entry.get("reason", ""),
                        int(entry.get("samples", 0)), locked))
    return rows


def load_config(path, root):
    """A configuration with the rows and corners of the files it includes (paths from the project's root)."""
    table = read_toml(path)
    name = table.get("name") or path.stem
    includes = table.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    rows, corners = [], {}
    for part in [*includes, None]:
        where = root / part if part else path
        data = read_toml(where) if part else table
        rows += _rows_of(data, where, name, locked=part is not None)
        for corner in data.get("corner", []):
            if "name" not in corner or "vdd" not in corner or "temp" not in corner:
                raise DatasheetError(f"{where}: a [[corner]] needs name, vdd and temp ({corner})")
            corners[corner["name"]] = corner
    if not corners:
        raise DatasheetError(f"{path}: neither it nor the files it includes hold a [[corner]]")
    if len({row.name for row in rows}) != len(rows):
        raise DatasheetError(f"{path}: two rows share a name")
    for row in rows:
        if unknown := [corner for corner in row.corners if corner not in corners]:
            raise DatasheetError(f"{path}: row {row.name} names corners {unknown} that no [[corner]] holds")
    return Config(name, path, corners, rows)


def read_values(path, config):
    """{row name: [Value]} from signoff's values.csv, and the run's date if the file gives one (else None)."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file (the sign-off run of {config.shown or config.path} leaves it)")
    rows = {row.name: row for row in config.rows}
    found, dates = {}, set()
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0][:5] != HEADER or lines[0][5:] not in ([], ["date"]):
        raise DatasheetError(f"{path}: the header is not {','.join(HEADER)} (found {','.join(lines[0]) if lines else 'nothing'})")
    dated = len(lines[0]) == 6
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(lines[0]):
            raise DatasheetError(f"{path}, line {number}: {len(line)} fields where {len(lines[0])} are needed")
        name, where, text, unit, netlist = line[:5]
        if name not in rows:
            raise DatasheetError(f"{path}, line {number}: row {name!r} is in no limits of {config.path}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {number}: value {text!r} is not finite")
        if unit != rows[name].unit:
            raise DatasheetError(f"{path}, line {number}: unit {unit!r} where row {name} has {rows[name].unit!r}")
        if netlist not in NETLIST_WORDS:
            raise DatasheetError(f"{path}, line {number}: netlist {netlist!r} is none of {sorted(NETLIST_WORDS)}")
        words = where.replace(",", " ").split()
        if not words or words[0] not in config.corners:
            raise DatasheetError(f"{path}, line {number}: where {where!r} names no corner of {config.path}")
        sample = re.search(r"\bsample (\d+)\b", where)
        found.setdefault(name, []).append(Value(where, words[0], int(sample[1]) if sample else None, value, netlist))
        if dated:
            dates.add(line[5])
    return found, (", ".join(sorted(dates)) if dates else None)


def read_pending(path):
    """[(key, reason)] of signoff/pending: one item a line, '#' comments."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    items = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            items.append((key, reason.strip()))
    return items


def pending_reason(pending, row):
    """The reason under NAME:spec:ROW (NAME and ROW may hold *), or None."""
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(row.config, parts[0]) \
                and fnmatch.fnmatchcase(row.name, parts[2]):
            return reason or "(no reason given)"
    return None


def read_table(path):
    """{about: [status, ...]} from signoff's table.md (in its order), or None when there is none."""
    if not path.is_file():
        return None
    table = {}
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("| Row | Limit | Worst |"):
        raise DatasheetError(f"{path}: not signoff's table (its first line is {lines[0] if lines else 'empty'!r})")
    for line in lines[2:]:
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: a line has {len(cells)} cells where 8 are needed: {line[:80]}")
        table.setdefault(cells[0], []).append(cells[7])
    return table


# --------------------------------------------------------------------------------------------- judging

def margin(row, value):
    """How far value is inside the row's limits, in its unit: positive is margin, negative a miss (None: no limit)."""
    return min((sign * (value - bar) for sign, bar in ((1, row.min), (-1, row.max)) if bar is not None), default=None)


def _rank(row, value):
    """Lowest for the worst value: the least margin, or the largest value of a row without a limit."""
    found = margin(row, value)
    return -value if found is None else found


def expected_corners(row, config):
    if row.corners:
        return row.corners
    if row.samples:     # signoff holds a row with samples at the typical corner
        return [name for name, corner in config.corners.items() if corner.get("process") == "tt"][:1] or [PLOT_CORNER]
    return list(config.corners)


def judge(row, values, config, pending=()):
    """The row's figures: typical, worst over corners and samples, spread, margin and status."""
    verdict = Verdict(row, list(values))
    if not values:
        verdict.pending = pending_reason(pending, row)
        verdict.status = "not run"
        return verdict
    verdict.worst = min(values, key=lambda one: _rank(row, one.value))
    verdict.margin = margin(row, verdict.worst.value)
    typical = [one for one in values if one.corner == PLOT_CORNER]
    if typical:
        verdict.typical = float(np.mean([one.value for one in typical])) if any(one.sample is not None for one in typical) \
            else min(typical, key=lambda one: _rank(row, one.value)).value
    sampled = [one.value for one in values if one.sample is not None]
    if sampled:
        verdict.spread = (min(sampled), float(np.mean(sampled)), max(sampled), len(sampled))
    verdict.missing_corners = [name for name in expected_corners(row, config) if name not in {one.corner for one in values}]
    word = "measured" if verdict.margin is None else "met" if verdict.margin >= 0 else "not met"
    verdict.status = f"stretch, {word}" if row.stretch else word
    return verdict


def cross_check(verdicts, table, path):
    """Each measured row's met / not met against signoff's own status in table.md."""
    left = {about: list(statuses) for about, statuses in table.items()}
    for verdict in verdicts:
        about = verdict.row.about or verdict.row.name
        if not left.get(about):
            raise DatasheetError(f"{path}: no line for row {verdict.row.name} (its table is not of this run's rows)")
        theirs = left[about].pop(0)
        if verdict.worst is None or verdict.margin is None:
            continue
        met = theirs.startswith("met")
        if not (met or theirs.startswith("missed")) or met != (verdict.margin >= 0):
            raise DatasheetError(f"{path}: row {verdict.row.name} is {theirs!r} there, and values.csv gives "
                                 f"{verdict.worst.value:g} {verdict.row.unit} against {limit_text(verdict.row)}")


def view_of(row):
    view = VIEWS.get(row.figure) or VIEWS.get(row.bench)
    if view is None:
        raise DatasheetError(f"{Path(__file__).name}: bench {row.bench} (row {row.name}) has no entry in VIEWS")
    return view


# ---------------------------------------------------------------------------------------------- format

def number(value):
    return "-" if value is None else f"{value:.4g}"


def limit_text(row):
    parts = [f"{word} {bar:g}" for word, bar in (("≥", row.min), ("≤", row.max)) if bar is not None]
    return (" and ".join(parts) + f" {row.unit}".rstrip()) if parts else "no limit"


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def condition_of(row, config):
    """(parameter, condition): the about text split at its first ': ', the corners and samples after it."""
    head, colon, tail = row.about.partition(": ")
    parameter, condition = (tail, head) if colon else (row.about or row.name, "")
    corners = expected_corners(row, config)
    where = "every corner" if corners == list(config.corners) else "/".join(corners) + " only"
    if row.reason:
        where += f" ({row.reason})"
    if row.samples:
        where += f"; {row.samples} mismatch samples"
    return parameter, "; ".join(part for part in (condition, where) if part)


def run_text(verdict, config):
    row = verdict.row
    corners = list(dict.fromkeys(one.corner for one in verdict.values)) or expected_corners(row, config)
    text = f"{row.bench}, {' / '.join(corners)}"
    if verdict.spread:
        text += f", {verdict.spread[3]} samples"
    return text + f"; {view_of(row)[0]}"


def characteristics(verdicts, configs):
    head = ["Parameter", "Condition", "Limit", "Typical (tt)", "Worst (where)", "Samples: least / mean / greatest",
            "Margin", "Status", "Bench, corners; view"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for verdict in verdicts:
        row, config = verdict.row, configs[verdict.row.config]
        parameter, condition = condition_of(row, config)
        kind = "stretch" if row.stretch else "specification" if row.locked else "project"
        name = f"**{row.name}** ({kind}): {parameter}"
        worst = f"{number(verdict.worst.value)} ({verdict.worst.where})" if verdict.worst else "-"
        spread = " / ".join(number(value) for value in verdict.spread[:3]) if verdict.spread else "-"
        status = verdict.status + (f"; no figure at {', '.join(verdict.missing_corners)}" if verdict.missing_corners else "")
        typical = number(verdict.typical) + (" (mean)" if verdict.typical is not None and verdict.spread else "")
        lines.append("| " + " | ".join(cell(text) for text in [
            name, condition, limit_text(row), typical, worst, spread,
            "-" if verdict.margin is None else f"{0.0 if verdict.margin == 0 else verdict.margin:+.4g} {row.unit}".rstrip(), status, run_text(verdict, config)]) + " |")
    return lines


def not_run_notes(verdicts):
    lines = []
    for verdict in verdicts:
        if verdict.worst is None:
            key = f"{verdict.row.config}:spec:{verdict.row.name}"
            why = f"signoff/pending ({key}): {verdict.pending}" if verdict.pending else \
                f"no figure in values.csv and no {key} in signoff/pending"
            lines.append(f"- {verdict.row.name}: {why}")
    return lines


# ------------------------------------------------------------------------------------------------ plots

def load_columns(path, columns, what):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file ({what})")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[0] == 0 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: {data.shape[1] if data.size else 0} columns of finite numbers where {columns} are needed ({what})")
    return data


def read_ramp(path):
    """(x, codes) of the ramp bench: 256 samples, x = 0.25 + 0.5 n."""
    data = load_columns(path, 2, "ramp: x, code")
    x, codes = data[:, 0], data[:, 1]
    if x.size != 2 * measure.CODES or np.max(np.abs(x - (0.25 + 0.5 * np.arange(x.size)))) > 1e-3:
        raise DatasheetError(f"{path}: x is not 0.25 + 0.5 n over {2 * measure.CODES} samples")
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() >= measure.CODES:
        raise DatasheetError(f"{path}: a code is not a whole number 0..{measure.CODES - 1}")
    return x, codes.astype(int)


def read_model_sine(path):
    """(codes, cycles) of the model bench's coherent sine record."""
    data = load_columns(path, 4, "model sine: sample, model code, model code without lags, ideal code")
    if np.any(data[:, 0] != np.arange(data.shape[0])) or np.any(data != np.round(data)) \
            or data[:, 1:].min() < 0 or data[:, 1:].max() >= measure.CODES:
        raise DatasheetError(f"{path}: samples are not 0..n-1 or a code is not a whole number 0..{measure.CODES - 1}")
    codes = data[:, 1].astype(int)
    cycles = measure.coherent_cycles(codes.size, FS[1], bench.MODEL_FIN)
    spectrum = np.abs(np.fft.rfft(data[:, 3] - data[:, 3].mean()))
    if int(np.argmax(spectrum[1:])) + 1 != cycles:
        raise DatasheetError(f"{path}: the ideal codes' tone is not in bin {cycles} of {codes.size} samples "
                             f"({bench.MODEL_FIN / 1e6:g} MHz at {FS[1] / 1e6:g} MS/s)")
    return codes, cycles


def read_wake(path):
    """(time after the release in ns, codes, release in ns) of one wake run."""
    data = load_columns(path, 2, "wake: time D shows the code (ns), code")
    first = path.read_text().splitlines()[0]
    found = re.search(r"PD released at ([-+0-9.eE]+) ns", first)
    if not found:
        raise DatasheetError(f"{path}: the first line does not name the release ('PD released at T ns')")
    release = float(found[1])
    return data[:, 0] - release, data[:, 1].astype(int), release


def caption(bench_name, corner, config, path=None):
    view = VIEWS[bench_name]
    return f"{bench_name} bench, {corner}, {view[0]}", f"sign-off run {config.runs}" + (f", {path}" if path else "")


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def plot_transfer(x, codes, title, path):
    errors = measure.dc_errors(x, codes)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, height_ratios=[2, 1])
    top.step(x, codes, where="mid", lw=0.8, label="code")
    top.plot(x, measure.ideal_code(x), "--", lw=0.6, label="ideal floor(x)")
    top.set_ylabel("code")
    top.legend(fontsize=7)
    top.set_title(f"{title}: transfer, {measure.codes_hit(codes)} codes, {measure.backsteps(codes)} backsteps", fontsize=8)
    bottom.plot(x, errors, ".", ms=2)
    bottom.set_ylabel("code - ideal (LSB)")
    bottom.set_xlabel("input position x = 64 + Vid / 7.8125 mV (LSB)")
    save(fig, path)


def plot_dnl_inl(x, codes, title, path):
    edges = measure.code_edges(x, codes)
    dnl, inl = measure.dnl_inl(edges)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(np.arange(1, measure.CODES - 1), dnl, ".-", lw=0.6, ms=2)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(np.arange(1, measure.CODES), inl, ".-", lw=0.6, ms=2)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    missing = int(np.sum(np.isnan(edges)))
    top.set_title(f"{title}: DNL {np.nanmin(dnl):+.2f}/{np.nanmax(dnl):+.2f}, INL {np.nanmin(inl):+.2f}/"
                  f"{np.nanmax(inl):+.2f} LSB\nfrom the code edges of the ramp; two samples a code, so each edge is "
                  f"known to 0.5 LSB" + (f"; {missing} edges not crossed" if missing else ""), fontsize=8)
    save(fig, path)
    return dnl, inl


def spectrum_dbfs(codes):
    """(bins 1..n/2, dBFS): each bin's sine amplitude against a full-scale sine of FULL_SCALE codes."""
    n = codes.size
    amplitude = 2 * np.abs(np.fft.rfft(codes - codes.mean()))[1:n // 2 + 1] / n
    return np.arange(1, n // 2 + 1), 20 * np.log10(np.maximum(amplitude, 1e-9) / FULL_SCALE)


def plot_spectrum(codes, cycles, title, path):
    sndr, sfdr = measure.sndr_db(codes, cycles), measure.sfdr_db(codes, cycles)
    bins, dbfs = spectrum_dbfs(codes)
    fig, axis = plt.subplots(figsize=(6, 4))
    axis.plot(bins * FS[1] / codes.size / 1e6, dbfs, lw=0.6)
    axis.set_ylim(max(dbfs.min(), -140) - 5, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"{title}: {codes.size} samples at {FS[1] / 1e6:g} MS/s, {cycles * FS[1] / codes.size / 1e6:.3f} MHz, "
                   f"no window (coherent)\nSNDR {sndr:.2f} dB, SFDR {sfdr:.2f} dB", fontsize=8)
    save(fig, path)
    return sndr, sfdr


def plot_wake(t, codes, release, t_wake, title, path):
    """D against the time after PD falls; the last code is taken as the settled one."""
    fig, axis = plt.subplots(figsize=(6, 4))
    axis.step(t, codes, where="post", lw=0.8, marker=".", ms=3, label="D (from the time it shows a code)")
    settled = codes[-1]
    axis.axhspan(settled - 1, settled + 1, color="0.85", label=f"last code {settled} ± 1 LSB")
    axis.axvline(0, color="k", lw=0.6, ls=":", label="PD falls")
    if t_wake is not None:
        axis.axvline(t_wake, color="r", lw=0.8, label=f"wake_time at tt, worst release: {t_wake:.4g} ns")
    axis.set_xlabel("time after PD falls (ns)")
    axis.set_ylabel("code")
    axis.legend(fontsize=7, loc="center right")
    axis.set_title(f"{title}: wake from power-down at 40 MS/s\nPD released at {release:.3f} ns, {WAKE_PHASE:g} of a period "
                   f"before an edge; D held 0 for {bench.ENCODER_HOLD} samples", fontsize=8)
    save(fig, path)


# --------------------------------------------------------------------------------------------- records

def read_record(path):
    """{bench, corner, view, date, status, figures} of one recorded run (doc/records/*.txt)."""
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise DatasheetError(f"{path}: a record opens with a '#' line naming what wrote it")
    keys, figures, largest, over_seeds = {}, [], [], False
    for line in lines[1:]:
        if line.startswith("largest over the seeds:"):
            over_seeds = True
        elif found := re.match(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S.*)$", line):
            (largest if over_seeds else figures).append((found[1], found[2].strip()))
        elif found := re.match(r"^(\w+): ?(.*)$", line):
            keys.setdefault(found[1], found[2])
    if "view" not in keys:
        raise DatasheetError(f"{path}: the record names no view ('view: ...')")
    keys["view"] = keys["view"].split("; source:")[0]
    keys.setdefault("bench", path.stem)
    return keys | {"figures": figures, "largest": largest, "structured": "figures" in keys}


def records_section(folder, out):
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such folder of recorded runs")
    lines = ["| Record | Bench | Corner | View | Date | Status | Figures |", "|---|---|---|---|---|---|---|"]
    for path in sorted(folder.glob("*.txt")):
        record = read_record(path)
        shown = [] if not record["structured"] else record["largest"] or record["figures"][:8]
        figures = ("largest over the seeds: " if record["largest"] else "") + \
            ", ".join(f"{name} = {value}" for name, value in shown)
        rest = len(record["figures"]) - (0 if record["largest"] else len(shown))
        figures += (f"{'; ' if figures else ''}{rest} {'more ' if shown else ''}figures in the file") if rest else ""
        link = os.path.relpath(path, out)
        lines.append("| " + " | ".join(cell(text) for text in [
            f"[{path.name}]({link})", record["bench"], record.get("corner", "-"), record["view"],
            record.get("date", "-"), record.get("status", "-"), figures or "-"]) + " |")
    return lines


WAKE_CASES = [("40", "on", "40 MS/s", "on"), ("40", "off", "40 MS/s", "off with PD"),
              ("10", "on", "10 MS/s", "on"), ("10", "off", "10 MS/s", "off with PD")]


OFF10_ROW = "wake_time_off_10"     # the project's row of the source-off wake at the worst release phase (wake10off)


def power_down_section(folder, out, off10, corners):
    """The power-down currents of both pins and the wake times with the IBIAS source left on and switched off together
    with PD, from the wake_bias records (make wake-bias, tusfold/wake_bias.py), one corner a record; then the
    source-off wake at 10 MS/s at the worst release phase, one line a corner of the sign-off run, from off10 (the
    Verdict of OFF10_ROW) at the row's corners (`corners`, the configuration's, where the row names none): a figure
    over the row's limit is written as failing, a corner without one as not run."""
    paths = sorted(folder.glob("wake_bias_*.txt"))
    if not paths:
        raise DatasheetError(f"{folder}: no wake_bias record (make wake-bias) for the power-down currents and wake times")
    lines = ["| Record | Corner | Speed | IBIAS source | VDDA in power-down (uA) | IBIAS pin in power-down (uA) "
             "| Wake (ns) | Codes off after the hold |", "|---|---|---|---|---|---|---|---|"]
    for path in paths:
        record = read_record(path)
        figures = dict(record["figures"])
        link = f"[{path.name}]({os.path.relpath(path, out)})"
        for rate, source, speed, shown in WAKE_CASES:
            names = [f"{name}_{rate}_{source}" for name in ("i_pd_ua", "i_ibias_pd_ua", "t_wake_ns", "wrong_codes")]
            missing = [name for name in names if name not in figures]
            if missing:
                raise DatasheetError(f"{path}: the record holds no {', '.join(missing)}")
            try:
                vdda, pin, wake, wrong = (float(figures[name]) for name in names)
            except ValueError:
                raise DatasheetError(f"{path}: a figure of {speed}, source {source}, is not a number") from None
            lines.append("| " + " | ".join([link, record.get("corner", "-"), speed, shown, f"{vdda:.3g}",
                                            f"{max(pin, 0.0):.3g}", f"{wake:.4g}", f"{wrong:.0f}"]) + " |")
    if off10 is None:
        raise DatasheetError(f"the configuration has no row {OFF10_ROW} for the source-off wake at the worst release")
    row, found = off10.row, {value.corner: value.value for value in off10.values}
    for corner in row.corners or corners:
        if corner not in found:
            wake = "not run"
        elif row.max is not None and found[corner] > row.max:
            wake = f"{found[corner]:.4g}: fails, over {row.max:g}"
        else:
            wake = f"{found[corner]:.4g}"
        lines.append("| " + " | ".join([f"row {row.name} (sign-off run)", corner, "10 MS/s",
                                        "off with PD, worst release phase", "-", "-", wake, "-"]) + " |")
    return lines


# ------------------------------------------------------------------------------------------------ text

def modified(path):
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def verdict_of(runs):
    report = runs / "report.json"
    if not report.is_file():
        return "no report.json in the run folder, so no verdict is stated"
    import json
    try:
        data = json.loads(report.read_text())
        return f"SIGNOFF {data['verdict']} (report.json)"
    except (ValueError, KeyError):
        raise DatasheetError(f"{report}: not signoff's report (no verdict)") from None


def pins_section():
    return """| Pin | Direction | Level | Use |
|---|---|---|---|
| VDDA | supply | 1.14-1.26 V | analog supply: ladder switches, preamps, P amplifiers, folding and interpolation, latches, clock generator, bias |
| VDDD | supply | 1.14-1.26 V (equal to VDDA in every run) | digital supply: encoder and the D outputs |
| VSS | ground | 0 V | common ground |
| INP, INN | analog input | 0.8 V common mode, each 0.8 ± 0.25 V; Vid = INP - INN from -0.5 to +0.5 V | differential signal input (1 Vpp); the benches drive each pin from 50 ohm |
| REFT | analog input | 1.14375 V | ladder top, through 25 ohm with 10 nF at the pin; apply after VDDA |
| REFB | analog input | 0.45625 V | ladder bottom, through 25 ohm with 10 nF at the pin |
| IBIAS | current input | 10 uA into the pin | bias reference (the IBIAS diode); it takes its 10 uA in power-down too |
| CLK | digital input | 0 / VDDD | sample clock: 40 MHz at MODE=1, 10 MHz at MODE=0; a sample at each rising edge with EN=1 |
| PD | digital input | 0 / VDDD | power-down, active high: analog blocks off, ladder open at both ends, encoder cleared, D = 0 |
| EN | digital input | 0 / VDDD | conversion enable; EN=0 with PD=0 is standby (bias on, latch clocks stopped, D holds) |
| MODE | digital input | 0 / VDDD | 1: B-mode, 40 MS/s, full bias; 0: Doppler, 10 MS/s, reduced bias; change only in power-down or standby |
| D[6:0] | digital output | 0 / VDDD | output code, straight binary, D6 the MSB: code = floor(64 + Vid / 7.8125 mV), clamped to 0..127 |

The benches drive CLK, PD, EN and MODE from 0..VDDD behind 50 ohm with 100 ps edges, IBIAS from a 10 uA source
with 1 Mohm and 2 pF, and read D at the pins (tusfold/bench.py)."""


def modes_section(notes):
    wake = notes.get("t_wake")
    wake_text = f" The wake_time row gives {wake}." if wake else ""
    return f"""| State | Pins | Behaviour |
|---|---|---|
| B-mode | PD=0, EN=1, MODE=1 | 40 MS/s (CLK 40 MHz), full bias |
| Doppler | PD=0, EN=1, MODE=0 | 10 MS/s (CLK 10 MHz); every tail current halves and each resistor-loaded stage doubles its load, so levels and swings hold |
| standby | PD=0, EN=0 | bias on, latch clocks stopped, D holds its last code |
| power-down | PD=1 | tails cut, the ladder open at both ends (REFT and REFB deliver no current), encoder cleared: D = 0; the bias voltage is held on the IBIAS diode while the bias source stays on (below) |
| wake | PD 1 -> 0 | D held at 0 for the first {bench.ENCODER_HOLD} samples after PD falls at MODE=1, the first 2 at MODE=0; then codes |

- Latency: sample k is taken at rising CLK edge k (with EN=1) and shows on D from rising edge k+1; the benches
  read the codes half a period after that edge.
- Wake: at MODE=1 the first code shows at the 6th rising edge after PD falls (137.5 ns after a release
  mid-period at 40 MS/s), at MODE=0 at the 4th (350 ns at 10 MS/s).{wake_text}
- Mode change: MODE may change only in power-down or standby, with codes taken as valid from 500 ns after the
  change (after a MODE change in standby from 0 to 1 the preamp tails of a 2500-unit load settle within 2% in
  319-374 ns, benches/blocks/bias.sp, schematic). make mode-change (tusfold/mode_change.py, extracted core, tt, ss_cold and ff_hot, doc/records/mode_change_*.txt)
  changes MODE in standby (1 to 0 and 0 to 1) and in power-down (1 to 0) at x = 90.5 and resumes 93.75 ns later: every
  code after the resumption reads the ideal 90, apart from the encoder's held zeros after a power-down.
- Power-up: bring VDDA up before REFT.
- Power-down current: the pd_current row counts VDDA alone, and the core_pd_current row the drawn core's VDDA, REFT and
  REFB together. The IBIAS pin takes the bias source's current in power-down too (the bias voltage is held on the IBIAS
  diode), unless the source is switched off together with PD; the wake then starts with the bias voltage at 0 and
  takes longer. Both pins' currents in power-down and the wake in both cases, at both speeds (make wake-bias,
  tusfold/wake_bias.py, x = 90.5, the drawn core extracted, the other blocks schematic; the 40 MS/s run with the
  source on is the wake bench's deck; IBIAS pin current: the source's 10 uA less what its 1 Mohm shunt takes).
  With the source off the wake is longest when PD falls just before a rising edge, for then the sample taken about
  300 ns after the release is the last before 500 ns; the last lines give that case at each corner, the row
  {OFF10_ROW} of the sign-off run (bench wake10off: x = {wake_bias.OFF10_X:g}, the source rising to 10 uA in {wake_bias.OFF10_EDGE * 1e9:g} ns as PD falls, PD
  released {" ns and ".join(f"{before * 1e9:g}" for before in wake_bias.OFF10_BEFORE)} ns before a rising edge, the worse of the two):

{chr(10).join(notes['power_down'])}

- Over-range: an input beyond full scale (|Vid| up to 0.6 V) gives 0 or 127 by design; no row holds it."""


def conditions_section(configs):
    corners = {name: corner for config in configs.values() for name, corner in config.corners.items()}
    vdds = [corner["vdd"] for corner in corners.values()]
    temps = [corner["temp"] for corner in corners.values()]
    listed = "; ".join(f"{name}: {corner.get('process', '?')}, {corner['vdd']:g} V, {corner['temp']:g} C"
                       + "".join(f", {part} {corner[part]}" for part in ("res", "cap") if part in corner)
                       for name, corner in corners.items())
    return f"""| Quantity | Condition |
|---|---|
| supplies VDDA, VDDD | {min(vdds):g}-{max(vdds):g} V |
| temperature | {min(temps):g}-{max(temps):g} C |
| corners run | {listed} |
| input | 1 Vpp differential (Vid = INP - INN, -0.5..+0.5 V) about {bench.CM:g} V; 1 LSB = 7.8125 mV |
| references | REFT {bench.REFT:g} V, REFB {bench.REFB:g} V, each through 25 ohm with 10 nF at the pin |
| bias | IBIAS 10 uA into the pin |
| clock | {FS[1] / 1e6:g} MHz at MODE=1, {FS[0] / 1e6:g} MHz at MODE=0, 0..VDDD, 50% duty cycle, 100 ps edges |"""


def write_datasheet(configs, verdicts, plots, args, records, notes):
    out = Path(args.out)
    runs_text = " and ".join(f"`{config.runs}/`" for config in configs.values())
    dates = []
    for config in configs.values():
        if config.date:
            dates.append(f"{config.name}: {config.date} (values.csv)")
        else:
            dates.append(f"{config.name}: values.csv holds no date; the file was last modified {modified(config.values)}")
    layout = os.path.relpath(args.layout, out)
    lines = [
        f"<!-- {out / 'datasheet.md'}: generated by scripts/datasheet.py from the sign-off run folders "
        f"{', '.join(str(config.runs) for config in configs.values())}; do not edit -->",
        "# tusfold-adc datasheet",
        "",
        f"Generated by `scripts/datasheet.py` from the sign-off run folders {runs_text} "
        f"(`signoff run` on {', '.join(f'`{config.shown}`' for config in configs.values())}). "
        f"Date of the run: {'; '.join(dates)}. Verdicts: "
        + "; ".join(f"{config.name}: {verdict_of(config.runs)}" for config in configs.values()) + ".",
        "",
        "tusfold-adc is a 7-bit, 40 MS/s cascaded even-folding and interpolating ADC hard macro on IHP SG13G2 "
        "(sg13_lv devices, one 1.14-1.26 V supply, 0-70 C): an rppd reference ladder, a resistor-loaded preamp array, "
        "two cascaded even-folding stages (fold rate 4), current-mode interpolation by 8, 16 fine dynamic latches, "
        "a coarse path of an all-pass line, 10 resistor-loaded preamps and 10 dynamic latches, "
        "and an XOR/OR encoder with bit-sync on the fine LSB. It runs at 40 MS/s for B-mode imaging "
        "(MODE=1) and at 10 MS/s with reduced bias for Doppler (MODE=0), with power-down (PD), a fast wake from it "
        "and a conversion enable (EN).",
        "",
        "Views: *extracted core* is the drawn core (ladder, preamps, P loads) extracted with the other analog blocks' "
        "schematics and the encoder RTL in the loop; *model* is the real-number model fitted at the corner from block "
        "runs of that circuit. Each figure below names its bench, corner and view.",
        "",
        "## Pins",
        "",
        pins_section(),
        "",
        "## Modes and timing",
        "",
        modes_section(notes),
        "",
        "## Operating conditions",
        "",
        conditions_section(configs),
        "",
        "## Electrical characteristics",
        "",
        "Every row of the specification's limits (signoff/*.limits.toml) and of the project's own rows "
        "(signoff/tusfold.toml), from values.csv of the sign-off run. Typical is the tt figure (the mean over "
        "samples where the row has mismatch samples); worst is the figure with the least margin over corners and "
        "samples; margin is the worst against the limit, in the unit, positive inside the limit. Stretch rows gate "
        "nothing. The last column names the bench (signoff's run folder BENCH/CORNER under spec/), the corners, "
        "and the view; in brackets, values.csv's netlist word (signoff's \"schematic\" means that some cell of "
        "the bench has no layout, here the blocks other than the core).",
        "",
        *characteristics(verdicts, configs),
        "",
    ]
    not_run = not_run_notes(verdicts)
    if not_run:
        lines += ["Rows not run:", "", *not_run, ""]
    lines += ["Views by bench:", ""]
    lines += [f"- {name}: {whole}" for name, (_, whole) in VIEWS.items()]
    lines += ["", "## Plots", ""]
    for name, (title, source, text) in plots.items():
        lines += [f"![{title}]({name})", "", f"{text} ({title}; {source}).", ""]
    lines += [f"![the drawn core]({layout})", "",
              f"The drawn core: ladder, preamps and P loads (`layout/core.py`, `make layout`; `{layout}`).", "",
              "## Recorded runs", "",
              "Runs too long for the sign-off, or at corners or conditions that it does not run, as their make "
              f"targets recorded them in `{args.records}` (each file names what wrote it, its view and source; the "
              "figures shown are the first few of the file, as it prints them):", "",
              *records, ""]
    text = "\n".join(lines).rstrip("\n") + "\n"
    (out / "datasheet.md").write_text(text)
    return text


# ------------------------------------------------------------------------------------------------- main

def build(args):
    root = Path(args.root)
    out = Path(args.out)
    if not out.is_dir():
        raise DatasheetError(f"{out}: no such folder for the datasheet")
    if not Path(args.layout).is_file():
        raise DatasheetError(f"{args.layout}: no such file (the drawn core's picture, make layout)")
    pending = read_pending(root / args.pending)
    configs, verdicts = {}, []
    for name in args.config:
        config = load_config(root / name, root)
        config.shown = name
        config.runs = Path(args.runs) / config.name
        config.values = config.runs / "spec" / "values.csv"
        found, config.date = read_values(config.values, config)
        configs[config.name] = config
        mine = [judge(row, found.get(row.name, []), config, pending) for row in config.rows]
        for verdict in mine:
            view_of(verdict.row)
        table = read_table(config.runs / "spec" / "table.md")
        if table is not None:
            cross_check(mine, table, config.runs / "spec" / "table.md")
        verdicts += mine
    if MAIN not in configs:
        raise DatasheetError(f"no configuration named {MAIN} among {args.config}: its run folders hold the plots' inputs")
    # specification's rows first, then the project's, in each file's order
    verdicts.sort(key=lambda verdict: not verdict.row.locked)
    main_config = configs[MAIN]
    spec = main_config.runs / "spec"
    by_figure = {}
    for verdict in verdicts:
        if verdict.row.config == MAIN:
            for one in verdict.values:
                by_figure.setdefault(verdict.row.figure, {}).setdefault(one.corner, []).append(one.value)

    # every input is read and checked before anything is written
    ramp_path = spec / "ramp" / PLOT_CORNER / "ramp_codes.txt"
    model_path = spec / "model" / PLOT_CORNER / "model_sine_codes.txt"
    wake_path = spec / "wake" / PLOT_CORNER / WAKE_RUN / "codes.txt"
    x, codes = read_ramp(ramp_path)
    model_codes, cycles = read_model_sine(model_path)
    sndr, sfdr = measure.sndr_db(model_codes, cycles), measure.sfdr_db(model_codes, cycles)
    signed = by_figure.get("model.sndr_db", {}).get(PLOT_CORNER)
    if signed and abs(signed[0] - sndr) > 0.01:
        raise DatasheetError(f"{model_path}: SNDR {sndr:.3f} dB, where values.csv gives {signed[0]:.3f} dB at "
                             f"{PLOT_CORNER}: not the same run")
    t, wake_codes, release = read_wake(wake_path)
    t_wake = by_figure.get("wake.t_wake_ns", {}).get(PLOT_CORNER)
    records_folder = root / args.records
    records = records_section(records_folder, out)

    plots = {}
    title, source = caption("ramp", PLOT_CORNER, main_config, ramp_path.relative_to(main_config.runs))
    plot_transfer(x, codes, title, out / "ds_transfer.png")
    plots["ds_transfer.png"] = (title, source, "Transfer curve of the 256-clock ramp at 40 MS/s and its code error")
    plot_dnl_inl(x, codes, title, out / "ds_dnl_inl.png")
    plots["ds_dnl_inl.png"] = (title, source, "DNL and INL from the ramp's code edges (tusfold.measure.code_edges, "
                                              "dnl_inl); with two samples a code each edge is known to 0.5 LSB")
    title, source = caption("model", PLOT_CORNER, main_config, model_path.relative_to(main_config.runs))
    plot_spectrum(model_codes, cycles, title, out / "ds_spectrum.png")
    plots["ds_spectrum.png"] = (title, source, f"Spectrum of the model's codes, a coherent {bench.MODEL_DBFS:g} dBFS "
                                               f"sine at 40 MS/s, by tusfold.measure.sndr_db and sfdr_db: SNDR "
                                               f"{sndr:.2f} dB, SFDR {sfdr:.2f} dB")
    title, source = caption("wake", PLOT_CORNER, main_config, wake_path.relative_to(main_config.runs))
    plot_wake(t, wake_codes, release, t_wake[0] if t_wake else None, title, out / "ds_wake.png")
    plots["ds_wake.png"] = (title, source, f"Codes on D after PD falls at 40 MS/s, with the input at x = {bench.WAKE_X:g}")

    notes = {}
    if t_wake:
        notes["t_wake"] = f"{t_wake[0]:.4g} ns at tt (worst of the releases; wake bench, tt, extracted core)"
    off10 = next((verdict for verdict in verdicts if verdict.row.config == MAIN and verdict.row.name == OFF10_ROW), None)
    notes["power_down"] = power_down_section(records_folder, out, off10, list(main_config.corners))
    return write_datasheet(configs, verdicts, plots, args, records, notes)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--runs", default="build/signoff", help="signoff's output folder, holding NAME/spec/ of each configuration")
    parser.add_argument("--out", default="doc", help="folder for datasheet.md and the ds_*.png plots")
    parser.add_argument("--config", action="append", help=f"a sign-off configuration (default: {' and '.join(CONFIGS)})")
    parser.add_argument("--root", default=str(ROOT), help="the project's root, where the configurations' paths start")
    parser.add_argument("--pending", default="signoff/pending", help="the open items, from the root")
    parser.add_argument("--records", default="doc/records", help="the recorded runs, from the root")
    parser.add_argument("--layout", default=None, help="the drawn core's picture (default ROOT/doc/core_layout.png)")
    args = parser.parse_args(argv)
    args.config = args.config or CONFIGS
    args.layout = args.layout or str(Path(args.root) / "doc" / "core_layout.png")
    try:
        build(args)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {Path(args.out) / 'datasheet.md'} and its plots", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
