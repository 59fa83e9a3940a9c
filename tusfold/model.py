"""Runner of the real-number model (model/*.sv, doc/model.md): builds model/tusfold_model_tb.sv with the encoder RTL in
Verilator or Icarus, runs it on a parameter set and a stimulus, and returns the codes of the samples.

    from tusfold import model
    codes = model.run(model.ideal_params(1), "build/model", mode=1, samples=1040, period=25.0,
                      stimulus=model.Sine(centre=64, amp=63, freq_hz=4.9e6, phase=0.0))

run() builds what it needs once per folder, simulator and step (folder/SIMULATOR_dtSTEP, rebuilt when a source
or the flags change) and runs one simulation on one thread in a folder of its own, removed afterwards. The
parameter file format (`name value` a line, `#` comment lines) is read and written by read_params and
write_params; ideal_params(mode) is the design's intended set.
Hazard: the step is compiled in (the model's DT_PS); a parameter set must carry the same dt_ps and mode as the run.
"""

import contextlib
import dataclasses
import fcntl
import hashlib
import math
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from . import model_eq

ROOT = Path(__file__).resolve().parent.parent
# Compile order: the package first, the top and bench last; the encoder RTL as it is.
SOURCES = [ROOT / "model" / name for name in (
    "tusfold_m_pkg.sv", "tusfold_m_lag.sv", "tusfold_m_delay.sv", "tusfold_m_ladder.sv", "tusfold_m_preamp.sv",
    "tusfold_m_psum.sv", "tusfold_m_pamp.sv", "tusfold_m_evenfold.sv", "tusfold_m_interp.sv", "tusfold_m_latch.sv",
    "tusfold_m_cdelay.sv", "tusfold_m_cpre.sv", "tusfold_m_clkgen.sv", "tusfold_model.sv", "tusfold_model_tb.sv")] + [ROOT / "rtl" / "tusfold_encoder.sv"]
TOP = "tusfold_model_tb"
SIMULATORS = ("verilator", "icarus")
LSB_V = 7.8125e-3
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\Z")  # the same reals as the model's reader takes
# Verilator: one thread, one build job, its default optimisation (no -march=native).
VERILATOR_FLAGS = ["--binary", "--timing", "--threads", "1", "--build-jobs", "1", "--timescale", "1ns/1fs",
                   "-Wno-TIMESCALEMOD"]
ICARUS_FLAGS = ["-g2012", "-Wall", "-Wno-timescale"]


class ModelError(RuntimeError):
    """The model did not build or run, or its output is missing, short or garbled."""


@dataclasses.dataclass(frozen=True)
class Sine:
    """x(t) = centre + amp sin(2 pi freq_hz (t - 5 ns) + phase), in LSB."""
    centre: float
    amp: float
    freq_hz: float
    phase: float = 0.0


@dataclasses.dataclass(frozen=True)
class Pwl:
    """x(t) through the points (t_ns, x_lsb), linear between them, held before the first and after the last."""
    points: tuple


def names():
    """Every parameter the model reads: mode, dt_ps and the names of doc/model.md's table (tusfold/model_eq.py)."""
    return ["mode", "dt_ps"] + model_eq.names()


def ideal_params(mode, dt_ps=20.0):
    """The design's intended parameters at MODE = mode: ladder taps at p_k = -24 + 8k (D_k = (p_k - 64) LSB),
    coarse references at -8 + 16i, preamps A = 30 mV and w = 40 mV, end cells 16 and 8 positions beyond the end
    taps, unit P amplifiers, EF1 and EF2 with v = 50 mV, sine interpolation weights (scripts/gen_interp.py's signs),
    the coarse line an all-pass (cd_k = 1), coarse preamps of gain 2.3 and swing 0.5 V without offset, latches without
    offset or memory, CLKF and CLKC together 0.3 ns after CLK, and no lags or input delays."""
    if mode not in (0, 1):
        raise ValueError(f"mode {mode!r}: 1 or 0")
    p = {"mode": float(mode), "dt_ps": float(dt_ps)}
    for k in range(23):
        p[f"lad_d_{k}"] = (-24 + 8 * k - 64) * LSB_V
    for i in range(10):
        p[f"cref_{i}"] = (-8 + 16 * i - 64) * LSB_V
    # End cells 23..26 sit on D_0, D_0, D_22, D_22 and cross at -40, -32, 160, 168.
    offsets = [0] * 23 + [-16, -8, 8, 16]
    for j in range(27):
        p[f"pre_a_{j}"] = 0.03
        p[f"pre_w_{j}"] = 0.04
        p[f"pre_o_{j}"] = offsets[j] * LSB_V
        p[f"pre_d_{j}"] = 0.0
    # P0 (with its end cell at 168) sums to 0 or +2A, P6 and P7 (end cells at -40, -32) to 0 or -2A: b centres them
    # on +-A as the core's single-ended end cells do.
    for i in range(8):
        p[f"psum_b_{i}"] = {0: -0.03, 6: 0.03, 7: 0.03}.get(i, 0.0)
    p["tau_p_ns"] = 0.0
    # Unit gain, nearly linear over +-30 mV.
    for i in range(8):
        p.update({f"pamp_a_{i}": 1.0, f"pamp_o_{i}": 0.0, f"pamp_v_{i}": 1.0, f"pamp_b_{i}": 0.0})
    p["tau_q_ns"] = 0.0
    # EF1's gain sets G to +-0.25 V, five times EF2's v: there F_0 and F_1 are near-sinusoidal (crossings of the
    # interpolation within 0.07 LSB of k + 16m, static sweep of this chain in numpy).
    for e in range(4):
        p.update({f"ef1_a_{e}": 3.0, f"ef1_oa_{e}": 0.0, f"ef1_ob_{e}": 0.0, f"ef1_v_{e}": 0.05, f"ef1_b_{e}": 0.0})
    p["tau_g_ns"] = 0.0
    for f in range(2):
        p.update({f"ef2_oa_{f}": 0.0, f"ef2_ob_{f}": 0.0, f"ef2_v_{f}": 0.05})
    # Output k = C F_0 + S F_1 with (C, S) = (cos, sin)(pi k / 16): output 8 + j is C_j F_1 - S_j F_0.
    for k in range(16):
        p[f"int_c_{k}"] = math.cos(math.pi * k / 16)
        p[f"int_s_{k}"] = math.sin(math.pi * k / 16)
        p[f"int_b_{k}"] = 0.0
    p["tau_i_ns"] = 0.0
    for k in range(16):
        p[f"fl_up_{k}"] = 0.0
        p[f"fl_dn_{k}"] = 0.0
    p["tau_cd_ns"] = 0.0
    p["cd_k"] = 1.0
    for i in range(10):
        p.update({f"cp_a_{i}": 0.5, f"cp_g_{i}": 2.3, f"cp_o_{i}": 0.0})
    p["tau_cp_ns"] = 0.0
    for i in range(10):
        p[f"cl_up_{i}"] = 0.0
        p[f"cl_dn_{i}"] = 0.0
    p["clkf_ns"] = 0.3
    p["clkc_ns"] = 0.3
    return {name: p[name] for name in names()}


def write_params(params, path, comment):
    """Writes {name: value} as `name value` lines (17 significant digits) after comment as `#` lines."""
    lines = [f"# {line}".rstrip() for line in str(comment).splitlines()]
    for name, value in params.items():
        if not NAME.match(name):
            raise ValueError(f"parameter name {name!r} is not an identifier")
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"parameter {name} = {value}: not a finite number")
        lines.append(f"{name} {value:.17g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """{name: value} of a parameter file. Only `name value` lines, `#` comment lines and blank lines are allowed;
    any other line or a repeated name raises ValueError."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 or not NAME.match(fields[0]) or not NUMBER.match(fields[1]):
            raise ValueError(f"{path} line {number} is not `name value`: {line!r}")
        if fields[0] in params:
            raise ValueError(f"{path} line {number} repeats parameter {fields[0]}")
        params[fields[0]] = float(fields[1])
    return params


def _step_tag(dt_ps):
    return f"{float(dt_ps):g}".replace(".", "p")


def _command(simulator, dt_ps, out, quick):
    if simulator == "verilator":
        exe = out / "obj" / "model"
        quick_flags = ["-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"] if quick else []
        cmd = ["verilator", *VERILATOR_FLAGS, *quick_flags, f"-GDT_PS={float(dt_ps)!r}", "--top-module", TOP,
               "--Mdir", str(out / "obj"), "-o", "model", *map(str, SOURCES)]
        return cmd, exe, [str(exe)]
    if simulator == "icarus":
        exe = out / "model.vvp"
        cmd = ["iverilog", *ICARUS_FLAGS, f"-P{TOP}.DT_PS={float(dt_ps)!r}", "-s", TOP, "-o", str(exe),
               *map(str, SOURCES)]
        return cmd, exe, ["vvp", "-n", str(exe)]
    raise ValueError(f"simulator {simulator!r}: one of {', '.join(SIMULATORS)}")


def build(folder, simulator="verilator", dt_ps=20.0, quick=False):
    """Compiles the model bench for a step of dt_ps into folder/SIMULATOR_dtSTEP once (again when a source or the
    flags change); returns the command that runs it (plusargs to be added). quick compiles Verilator's C++
    without optimisation (folder/verilator_dtSTEP_quick): about half the build's CPU (23 against 42 s) for short
    runs; Icarus ignores it."""
    quick = bool(quick) and simulator == "verilator"
    out = Path(folder) / f"{simulator}_dt{_step_tag(dt_ps)}{'_quick' if quick else ''}"
    cmd, exe, run_cmd = _command(simulator, dt_ps, out, quick)
    with locked(out.parent / f"{out.name}.lock"):     # benches that share a folder build it once
        return _build(cmd, exe, run_cmd, out, simulator)


@contextlib.contextmanager
def locked(path):
    """An exclusive lock on the file `path` (made if missing) for the duration: other processes wait."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def _build(cmd, exe, run_cmd, out, simulator):
    digest = _digest(cmd)
    stamp = out / "stamp"
    if exe.exists() and stamp.exists() and stamp.read_text() == digest:
        return run_cmd
    if shutil.which(cmd[0]) is None:
        raise ModelError(f"{cmd[0]} not found ({simulator})")
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    result = subprocess.run(cmd, cwd=out, capture_output=True, text=True)
    (out / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not exe.exists():
        raise ModelError(f"{simulator} build failed in {out}:\n{_tail(result.stdout + result.stderr)}")
    if _digest(cmd) != digest:
        raise ModelError(f"a model source changed while {simulator} built it in {out}; build again")
    stamp.write_text(digest)
    return run_cmd


def _digest(cmd):
    digest = hashlib.sha256(" ".join(cmd).encode())
    for source in SOURCES:
        digest.update(source.read_bytes())
    return digest.hexdigest()


def _tail(text, lines=20):
    return "\n".join(text.strip().splitlines()[-lines:])


def _stimulus_args(stimulus, folder):
    if isinstance(stimulus, Sine):
        return ["+sine", f"+centre={float(stimulus.centre)!r}", f"+amp={float(stimulus.amp)!r}",
                f"+freq_hz={float(stimulus.freq_hz)!r}", f"+phase={float(stimulus.phase)!r}"]
    if isinstance(stimulus, Pwl):
        points = [(float(t), float(x)) for t, x in stimulus.points]
        if not points or any(b[0] < a[0] for a, b in zip(points, points[1:])):
            raise ValueError("Pwl needs at least one point and times that do not go back")
        path = folder / "input.pwl"
        path.write_text("".join(f"{t!r} {x!r}\n" for t, x in points))
        return [f"+pwl={path}"]
    raise TypeError(f"stimulus {stimulus!r}: a Sine or a Pwl")


def run(params, folder, mode, samples, period, stimulus, simulator="verilator", dt_ps=20.0, timeout=None, quick=False):
    """Codes (numpy int array, samples long) of the model at MODE = mode with a clock period of period ns and the
    stimulus (Sine or Pwl). params is a {name: value} dict (written to the run's folder) or a parameter file,
    used as it is; a dict must carry mode and dt_ps equal to the run's. The first 4 codes (2 at MODE = 0) are the
    encoder's held zeros. Raises ModelError when the simulator fails or its output is missing, short or garbled
    (timeout, in s, is passed to subprocess.run; quick to build)."""
    if mode not in (0, 1):
        raise ValueError(f"mode {mode!r}: 1 or 0")
    if int(samples) != samples or samples < 1:
        raise ValueError(f"samples {samples!r}: a whole number >= 1")
    if not period > 0:
        raise ValueError(f"period {period!r} ns: above 0")
    run_cmd = build(folder, simulator, dt_ps, quick)
    with tempfile.TemporaryDirectory(prefix="run-", dir=folder) as work:
        work = Path(work)
        if isinstance(params, dict):
            for name, want in (("mode", mode), ("dt_ps", dt_ps)):
                if name in params and float(params[name]) != float(want):
                    raise ValueError(f"the parameters' {name} = {params[name]} but the run's is {want}")
            param_file = work / "params.txt"
            write_params(params, param_file, "written by tusfold.model.run")
        else:
            param_file = Path(params).resolve()
        out = work / "codes.txt"
        args = [f"+params={param_file}", f"+out={out}", f"+mode={mode}", f"+period_ns={float(period)!r}",
                f"+samples={int(samples)}", *_stimulus_args(stimulus, work)]
        result = subprocess.run(run_cmd + args, cwd=work, capture_output=True, text=True, timeout=timeout)
        log = result.stdout + result.stderr
        if result.returncode != 0 or re.search(r"^(FATAL|ERROR|%Fatal|%Error)", log, re.M):
            raise ModelError(f"{simulator} run failed (exit {result.returncode}):\n{_tail(log)}")
        if not out.exists():
            raise ModelError(f"{simulator} run wrote no codes:\n{_tail(log)}")
        return _codes(out.read_text(), int(samples))


def _codes(text, samples):
    codes = []
    for number, line in enumerate(text.splitlines()):
        fields = line.split()
        if len(fields) != 2 or not all(f.isdigit() for f in fields) or int(fields[0]) != number:
            raise ModelError(f"codes line {number + 1} garbled: {line!r}")
        code = int(fields[1])
        if code > 127:
            raise ModelError(f"codes line {number + 1}: code {code} beyond 127")
        codes.append(code)
    if len(codes) != samples:
        raise ModelError(f"{len(codes)} codes for {samples} samples")
    return np.array(codes, dtype=int)
