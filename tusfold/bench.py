"""Transistor benches of the whole converter: ramp, dc40, dc10, dc40mm, wake, sine, sine10, sndr40, zc, zc10 and zcnom.

Each bench writes plain ngspice decks around the top netlist cells/tusfold.sp, runs them (one ngspice
thread a run, several runs side by side), reads the output pins and prints its figures as
'name = number'. Under signoff's command benches the model header and the cells come from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST and the runs go to $SIGNOFF_DIR; run by hand
(python3 -m tusfold.bench ramp --corner tt) the same header and cells are made from the locked corners
and the cells as signoff/tusfold.toml lists them (the drawn core extracted, by make extract; the other
blocks' schematics in cells/), into build/bench/. Run by hand, the mismatch benches (zc, zc10, dc40mm) take the corner's
_mismatch libraries and a fixed seed (--seed, default 1).

Hazard: zc and zc10 need the mismatch-free twin of its own run: it runs the same netlist a second time with the
corner's libraries without their _mismatch sections (mos_tt for mos_tt_mismatch, res_typ for
res_typ_mismatch, ...), in its own folder; a twin whose crossings equal the mismatch run's fails.

Bench sources, as the architecture fixes them: INP and INN each an ideal source behind 50 ohm about
0.8 V; REFT and REFB each behind 25 ohm with 10 nF at the pin; IBIAS 10 uA into the pin, in parallel
with 1 Mohm and 2 pF; CLK 0..VDDD behind 50 ohm with 100 ps edges; PD, EN and MODE likewise; supplies
ideal at the corner's voltages.
"""

import argparse
import concurrent.futures
import dataclasses
import hashlib
import json
import math
import os
import re
import sys
import threading
import time
import tomllib
from pathlib import Path

import numpy as np

from . import measure, sim

ROOT = sim.ROOT
CONFIG = ROOT / "signoff" / "tusfold.toml"
COSIM = ROOT / "build" / "cosim" / "tusfold_encoder_cosim.so"
LSB = 7.8125e-3
CM = 0.8
REFT, REFB = 1.14375, 0.45625
T_PRE = 5e-9          # quiet time before the first clock edge
PERIOD = {1: 25e-9, 0: 100e-9}
RATE = {1: 40, 0: 10}  # MS/s, the suffix of figures that come in both modes
# The encoder holds D at 0 for the first ENCODER_HOLDS[mode] samples after PD falls (rtl/tusfold_encoder.sv),
# and so after the start of every run: each run begins with that many samples whose codes are not read (a
# segment's run-in holds them and then the JOIN samples that are compared with the segment before).
ENCODER_HOLDS = {1: 4, 0: 2}
ENCODER_HOLD, JOIN = ENCODER_HOLDS[1], 2
DC_INPUTS = [8 * i + i // 2 + 0.5 for i in range(16)]   # every fine position once, spread over the range
DC_READS, DC_SEGMENTS = 3, 2       # dc40, dc10: codes read for each input; staircases run side by side
DC_MM_READS = 1                    # dc40mm: one code for each input, one run a sample
# A staircase steps to its next input DC_STEP[mode] of a period before its first read, with DC_SETTLE[mode]
# samples between that are not read. MODE=1: the front end took about 20 ns to settle an 8.5 LSB step (a step
# deck on tusfold_fe, tt, schematic), so the step comes 1.6 periods (40 ns) before the first read. MODE=0: the
# step comes 15 ns after the last read of the input before (the fine path reads the input about 10.6 ns late,
# fit at tt) and 85 ns before the next read, over 8 of the largest lag (tau_p 4.4 ns, tau_g 5.2 ns, tt fit).
DC_STEP, DC_SETTLE = {1: 0.6, 0: 0.85}, {1: 1, 0: 0}
RAMP_CLOCKS, RAMP_SEGMENTS, RAMP_RUNIN = 256, 8, ENCODER_HOLD + JOIN
ZC_STEP, ZC_FROM, ZC_TO = 0.25, -16.0, 144.0    # a crossing at 0 or 128 moved by the whole window stays in
# The run reads codes up to edge WAKE_RELEASE_EDGE + WAKE_AFTER: a first settled code shown up to 500 ns after
# the release is still followed by the WAKE_TAIL codes that show it settled.
WAKE_X, WAKE_RELEASE_EDGE, WAKE_AFTER, WAKE_TAIL = 90.5, 8, 22, 4
WAKE_PHASES = (0.1, 0.45, 0.8)   # PD released this share of a period before rising edge WAKE_RELEASE_EDGE
WAKE_PHASES_CORNER = (0.45,)     # at the other corners one release, mid-period (CI time: about 10 core-minutes a run)
SINE_FREQ, SINE_AMPLITUDE, SINE_CENTRE, SINE_PHASE = 4.9e6, 63.5, 64.0, 0.5   # Hz, LSB, LSB, rad at sample 0
SINE_SAMPLES, SINE_SEGMENTS, SINE_RUNIN = 32, 2, ENCODER_HOLD + JOIN
# Delays searched, 0.05 ns apart: 0..8 ns at 40 MS/s; 0..16 ns at 10 MS/s, whose reduced bias slows the fine
# path (sine10, tt, schematic: 10.5 ns).
SINE_TAUS = {1: np.round(np.arange(0, 8.0001, 0.05), 2) * 1e-9, 0: np.round(np.arange(0, 16.0001, 0.05), 2) * 1e-9}


def workers(default=None):
    """Runs side by side within one bench: TUSFOLD_JOBS if set, else `default`, else half the cores
    (signoff runs several benches at once)."""
    if "TUSFOLD_JOBS" in os.environ:
        return max(1, int(os.environ["TUSFOLD_JOBS"]))
    return default or max(1, (os.cpu_count() or 2) // 2)


def side_by_side(function, items, default=None):
    with concurrent.futures.ThreadPoolExecutor(min(len(items), workers(default))) as pool:
        return list(pool.map(function, items))


def cell_netlists():
    """The cells' netlists as signoff/tusfold.toml gives them to the sign-off: a cell with an extracted netlist
    (the drawn core, make extract) by that netlist, the others by their schematics. A missing extracted
    netlist is an error, never a quiet fall back to the schematic."""
    config = tomllib.loads(CONFIG.read_text())
    extracted = {c["name"]: c["extracted"] for c in config.get("cell", []) if c.get("extracted")}
    paths = []
    for name in config["library"]["cells"]:
        if name in extracted:
            path = ROOT / extracted[name]
            if not path.is_file():
                raise SystemExit(f"{path} is missing: run 'make extract' first")
            paths.append(path)
        else:
            paths.append(ROOT / "cells" / f"{name}.sp")
    return paths


class Setting:
    """Where a bench runs: its folder, the corner's header and the cells' netlist."""

    def __init__(self, corner, folder=None, mismatch=False, seed=1):
        self.signoff = "SIGNOFF_NETLIST" in os.environ
        if self.signoff:
            self.corner = os.environ.get("SIGNOFF_CORNER", corner)
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vddd = float(os.environ.get("SIGNOFF_VDDD", self.vdd))
            self.tag = ""
        else:
            self.corner = corner
            entry = (sim.corners() | sim.crossed())[corner]    # by hand also at a crossed corner (not locked)
            self.folder = Path(folder or ROOT / "build" / "bench") / corner
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = sim.header(corner, mismatch=mismatch) + (f".option seed={seed}\n" if mismatch else "")
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text("".join(f".include {path}\n" for path in cell_netlists()))
            self.vdd = float(entry["vdd"])
            self.vddd = float(entry.get("params", {}).get("vddd", self.vdd))
            self.tag = f"s{seed}_" if mismatch else ""
        self.mismatch = "_mismatch" in self.header

    def plain_header(self):
        """The header with the corner's libraries without their _mismatch sections: the mismatch-free twin."""
        return re.sub(r"(\s\w+_(?:tt|ss|ff|sf|fs|typ|wcs|bcs))_mismatch\b", r"\1", self.header)

    def deck(self, title, body, header=None):
        """A whole deck: title, the corner's header, the cells, the top netlist, then the bench's body."""
        return (f"* {title}\n{header or self.header}\n.include {self.netlist}\n.include {ROOT}/cells/tusfold.sp\n"
                f".options method=gear klu\n{body}\n.end\n")

    def run(self, name, deck, cosim=True):
        """Run a deck in its own folder; a deck of the whole macro (cosim) gets the encoder's d_cosim library."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        link = folder / "tusfold_encoder_cosim.so"
        if cosim and not link.exists():
            if not COSIM.exists():
                raise sim.SimError(f"{COSIM} is missing: run 'make cosim' first")
            link.symlink_to(COSIM)
        return sim.run(deck, folder, "")  # the deck already holds its header


# The latches hold a decision at power-up: without it the operating point leaves each set/reset latch at its
# metastable midpoint, and the first evaluation resolves it with a kick onto the StrongARM outputs.
LATCH_STATE = ".ic " + " ".join([f"v(xdut.f{k})=0 v(xdut.fb{k})={{vdd}}" for k in range(16)]
                                + [f"v(xdut.c{i})=0 v(xdut.cb{i})={{vdd}}" for i in range(10)]) + "\n"


# REFT and REFB each behind 25 ohm with 10 nF at the pin, IBIAS 10 uA with 1 Mohm and 2 pF (the architecture's bench sources)
REFERENCES = f"""vreft reft_s 0 {REFT}
rreft reft_s reft 25
creft reft 0 10n
vrefb refb_s 0 {REFB}
rrefb refb_s refb 25
crefb refb 0 10n
iibias 0 ibias 10u
ribias ibias 0 1meg
cibias ibias 0 2p
"""


def sources(setting, mode, inp, inn, pd="0", en=None):
    """The bench's sources around the macro; inp and inn are the ideal sources' values (DC, PWL or SIN)."""
    period = PERIOD[mode]
    vddd = setting.vddd
    en = en or f"{vddd}"
    return f"""
vvdda vdda 0 {{vdd}}
vvddd vddd 0 {vddd}
vinp inp_s 0 {inp}
rinp inp_s inp 50
vinn inn_s 0 {inn}
rinn inn_s inn 50
{REFERENCES}vclk clk_s 0 pulse(0 {vddd} {T_PRE} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})
rclk clk_s clk 50
vpd pd_s 0 {pd}
rpd pd_s pd 50
ven en_s 0 {en}
ren en_s en 50
vmode mode_s 0 {vddd * mode}
rmode mode_s mode 50
xdut vdda vddd 0 inp inn reft refb ibias clk pd en mode d6 d5 d4 d3 d2 d1 d0 tusfold
""" + "".join(f"rld{k} d{k} 0 1meg\ncld{k} d{k} 0 100f\n" for k in range(7)) + LATCH_STATE


def x_volts(x):
    """(INP, INN) for input position x."""
    vid = (x - 64) * LSB
    return CM + vid / 2, CM - vid / 2


def read_columns(path, count, what):
    """Time and `count` signals from a wrdata file written as: time s0 time s1 ..."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise sim.SimError(f"can't read {what} in {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 * count or data.shape[0] < 2:
        raise sim.SimError(f"{path} does not hold time and {count} signals")
    return data[:, 0], data[:, 1::2]


def levels_at(path, count, times, what):
    t, signals = read_columns(path, count, what)
    if times[-1] > t[-1]:
        raise sim.SimError(f"{path} ends at {t[-1]:.4g} s, before the last sample at {times[-1]:.4g} s")
    return np.stack([np.interp(times, t, signals[:, bit]) for bit in range(count)], axis=1)


def codes_at(path, times, vdd):
    """The codes on D0..D6 (written by WRITE) at the given times."""
    return measure.decode(levels_at(path, 7, times, "the output pins"), vdd)


def read_times(period, first, count):
    """When the code of the sample taken at clock edge k (k = first..first+count-1) is read: the encoder
    registers the latches on the falling edge after k and updates D on edge k+1, so D is read at
    edge k+1 plus half a period."""
    return T_PRE + (np.arange(first, first + count) + 1.5) * period


def tran(period, edges):
    stop = T_PRE + (edges + 0.6) * period
    return f".tran {period / 50:.4g} {stop:.6g}", stop


WRITE = "wrdata pins.txt v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)"
LATCHES = " ".join([f"v(xdut.f{k})" for k in range(16)] + [f"v(xdut.c{i})" for i in range(10)])


PRINTING = threading.Lock()     # figures from a bench and its model's fit, printed from two threads


def figures(**values):
    with PRINTING:
        for name, value in values.items():
            print(f"{name} = {value:.6g}", flush=True)


# ---------------------------------------------------------------------------------------------- ramp

def ramp(setting):
    """256 clocks over full scale at 40 MS/s, in 8 segments of 32 clocks run side by side, each starting
    RAMP_RUNIN clocks early on the same ramp (the encoder's held samples, then JOIN samples that the
    segment before also read); the codes are joined and checked across the joins."""
    period, per = PERIOD[1], RAMP_CLOCKS // RAMP_SEGMENTS

    def segment(index):
        first = index * per - RAMP_RUNIN          # global sample number of local edge 0
        edges = per + RAMP_RUNIN
        line, stop = tran(period, edges + 1)
        # x at global sample n (taken at its clock edge) is 0.25 + 0.5 n: 128 positions in 256 clocks.
        def x_at(t):
            return 0.25 + 0.5 * (first + (t - T_PRE) / period)
        (p0, n0), (p1, n1) = x_volts(x_at(0.0)), x_volts(x_at(stop))
        body = sources(setting, 1, f"pwl(0 {p0:.6f} {stop:.6g} {p1:.6f})", f"pwl(0 {n0:.6f} {stop:.6g} {n1:.6f})")
        body += f"{line}\n.control\nrun\n{WRITE}\n.endc\n"
        name = f"ramp{index}"
        setting.run(name, setting.deck(f"ramp segment {index}: samples {first}..{first + edges - 1}", body))
        return codes_at(setting.folder / name / "pins.txt", read_times(period, 0, edges), setting.vdd)

    parts = side_by_side(segment, range(RAMP_SEGMENTS), RAMP_SEGMENTS)
    codes, joins = measure.join_segments(parts, RAMP_RUNIN, JOIN)
    x = 0.25 + 0.5 * np.arange(codes.size)
    np.savetxt(setting.folder / "ramp_codes.txt", np.column_stack([x, codes]), fmt=["%.3f", "%d"], header="x code")
    errors = measure.dc_errors(x, codes)
    figures(codes_hit=measure.codes_hit(codes), backsteps=measure.backsteps(codes), join_misses=joins,
            worst_err_lsb=float(np.max(np.abs(errors))), samples=codes.size)


# ------------------------------------------------------------------------------------------------ dc

def staircase_reads(mode, inputs, reads):
    """The samples read of a staircase of `inputs` inputs at MODE = mode: each input's first read, and every
    read in order."""
    first_read = ENCODER_HOLDS[mode] + np.arange(inputs) * (DC_SETTLE[mode] + reads)
    return first_read, (first_read[:, None] + np.arange(reads)[None, :]).ravel()


def staircase_points(mode, inputs, first_read):
    """(time, x) corners of a staircase at MODE = mode that holds inputs[0] from the start and reaches inputs[i]
    DC_STEP[mode] of a period before the DC_SETTLE[mode] samples that precede its first read, first_read[i]."""
    period = PERIOD[mode]
    points = [(0.0, inputs[0])]
    for level in range(1, len(inputs)):
        step = T_PRE + (first_read[level] - DC_SETTLE[mode] - DC_STEP[mode]) * period
        points += [(step, inputs[level - 1]), (step + 100e-12, inputs[level])]
    return points


def staircase(setting, mode, name, reads, segments):
    """The 16 DC inputs as staircases, `segments` runs side by side, each holding its share of the inputs
    in turn. A run starts on its first input, whose codes are read after the encoder's held samples; each
    later input is reached DC_STEP of a period before DC_SETTLE samples that are not read, and each input
    is read `reads` times. Returns the input of each code read, the codes, and the power from VDDA plus
    what REFT and REFB deliver to the ladder, averaged over whole periods, equally long for each input."""
    period, per = PERIOD[mode], len(DC_INPUTS) // segments
    first_read, read = staircase_reads(mode, per, reads)
    edges = int(read[-1]) + 1
    line, stop = tran(period, edges + 1)
    start, end = T_PRE + (first_read[0] - DC_SETTLE[mode]) * period, T_PRE + edges * period

    def one(index):
        inputs = DC_INPUTS[index * per:(index + 1) * per]
        points = staircase_points(mode, inputs, first_read)
        pwl = [" ".join(f"{t:.6g} {x_volts(x)[side]:.6f}" for t, x in points) for side in (0, 1)]
        body = sources(setting, mode, f"pwl({pwl[0]})", f"pwl({pwl[1]})")
        body += (f"{line}\n.control\nrun\n{WRITE}\n"
                 "let pw_vdda = -v(vdda)*i(vvdda)\nlet pw_reft = v(reft)*(v(reft_s)-v(reft))/25\n"
                 "let pw_refb = v(refb)*(v(refb_s)-v(refb))/25\n"
                 f"meas tran p_vdda avg pw_vdda from={start:.6g} to={end:.6g}\n"
                 f"meas tran p_reft avg pw_reft from={start:.6g} to={end:.6g}\n"
                 f"meas tran p_refb avg pw_refb from={start:.6g} to={end:.6g}\n"
                 "let p_total = p_vdda + p_reft + p_refb\nprint p_total\n.endc\n")
        run = f"{name}_{setting.tag}{index}"
        log = setting.run(run, setting.deck(f"{name}: DC inputs x = {', '.join(str(x) for x in inputs)}, "
                                            f"{reads} codes each", body))
        power = sim.values(log).get("p_total")
        if power is None:
            raise sim.SimError(f"{run}: the power measures did not run")
        codes = codes_at(setting.folder / run / "pins.txt", T_PRE + (read + 1.5) * period, setting.vdd)
        return np.repeat(inputs, reads), codes, power

    results = side_by_side(one, range(segments), segments)
    x = np.concatenate([x for x, _, _ in results])
    codes = np.concatenate([codes for _, codes, _ in results])
    with open(setting.folder / f"{name}_{setting.tag}codes.txt", "w") as out:
        out.write("# x code ideal\n")
        for xi, code in zip(x, codes):
            out.write(f"{xi:.2f} {code} {measure.ideal_code([xi])[0]}\n")
    return x, codes, float(np.mean([power for _, _, power in results]))


def dc(setting, mode):
    """16 DC inputs, DC_READS codes each, in DC_SEGMENTS staircases side by side: worst |code - ideal| over
    all codes read, and the power; then the model, fitted at this corner and mode, on the same inputs:
    worst |model code - transistor code| over the same reads."""
    with concurrent.futures.ThreadPoolExecutor(1) as pool:     # the model's block runs beside the staircases
        model_job = pool.submit(model_staircase, setting, mode, DC_READS)
        x, codes, power = staircase(setting, mode, f"dc{RATE[mode]}", DC_READS, DC_SEGMENTS)
        worst, where = measure.worst_dc_error(x, codes)
        figures(worst_err_lsb=worst, worst_at_x=x[where], power_mw=1e3 * power)
        model_x, model_codes = model_job.result()
    if not np.array_equal(model_x, x):
        raise ValueError("the model's staircase holds other inputs than the transistors'")
    diff, where = measure.worst_code_diff(model_codes, codes)
    figures(model_diff_lsb=diff, model_diff_at_x=x[where], model_worst_err_lsb=measure.worst_dc_error(x, model_codes)[0])


def dc_mismatch(setting):
    """The 16 DC inputs with the corner's mismatch (one sample a run) at 40 MS/s, one staircase, DC_MM_READS
    codes each (dc40 reads three from four staircases; here the samples' CPU time rules): worst |code - ideal|."""
    if not setting.mismatch:
        raise sim.SimError("dc40mm: the header holds no _mismatch libraries, so the run would have no mismatch")
    x, codes, _ = staircase(setting, 1, "dc40mm", DC_MM_READS, 1)
    worst, where = measure.worst_dc_error(x, codes)
    figures(worst_err_lsb=worst, worst_at_x=x[where], off_codes=int(np.sum(measure.dc_errors(x, codes) != 0)))


# ---------------------------------------------------------------------------------------------- wake

def wake(setting):
    """Power-down current from a transient, then PD released with the clock running at 40 MS/s, at three
    phases of the clock period at tt (one, mid-period, at the other corners), each a run of its own: time from the release to the first code after
    which every code stays within 1 LSB of the settled code (the worst of the three), codes off the
    settled one after the release other than the encoder's held zeros (summed), and the settled code
    against the input's ideal code (each run fails beyond 1 LSB)."""
    period, x = PERIOD[1], WAKE_X
    edges = WAKE_RELEASE_EDGE + WAKE_AFTER
    line, stop = tran(period, edges + 1)
    p, n = x_volts(x)
    vddd = setting.vddd
    ideal = int(measure.ideal_code([x])[0])
    shown_at = T_PRE + (np.arange(edges) + 1) * period    # D shows sample k's code from edge k+1
    # The encoder holds D at 0 for the samples of the first ENCODER_HOLD edges after the release, that is
    # until it shows the sample of edge WAKE_RELEASE_EDGE + ENCODER_HOLD, from the next edge.
    hold_end = T_PRE + (WAKE_RELEASE_EDGE + ENCODER_HOLD + 0.5) * period

    def one(phase):
        release = T_PRE + (WAKE_RELEASE_EDGE - phase) * period
        pd = f"pwl(0 {vddd} {release:.6g} {vddd} {release + 100e-12:.6g} 0)"
        body = sources(setting, 1, f"{p:.6f}", f"{n:.6f}", pd=pd)
        body += (f"{line}\n.control\nrun\n{WRITE}\n"
                 # four whole periods, so that the clock's charge currents average out
                 f"meas tran i_pd avg i(vvdda) from={release - 4.2 * period:.6g} to={release - 0.2 * period:.6g}\n"
                 "let i_pd_ua = -1e6 * i_pd\nprint i_pd_ua\n.endc\n")
        name = f"wake{round(100 * phase):02d}"
        log = setting.run(name, setting.deck(f"wake from power-down, released {phase} of a period before an edge", body))
        current = sim.values(log).get("i_pd_ua")
        if current is None:
            raise sim.SimError(f"{name}: the power-down current measure did not run")
        codes = codes_at(setting.folder / name / "pins.txt", read_times(period, 0, edges), setting.vdd)
        np.savetxt(setting.folder / name / "codes.txt", np.column_stack([shown_at * 1e9, codes]), fmt=["%.3f", "%d"],
                   header=f"time D shows the code (ns), code; PD released at {release * 1e9:.3f} ns")
        try:
            result = measure.wake(codes, shown_at, release, hold_end, ideal, WAKE_TAIL)
        except measure.WakeError as error:
            return phase, current, error.figures, str(error)
        return phase, current, result, None

    phases = WAKE_PHASES if setting.corner == "tt" else WAKE_PHASES_CORNER
    runs = side_by_side(one, phases, len(phases))
    failed = [f"released {phase} of a period before an edge: {message}" for phase, _, _, message in runs if message]
    for phase, current, result, message in runs:
        tag = f"phase{round(100 * phase):02d}"
        figures(**{f"i_pd_ua_{tag}": current, f"settled_err_lsb_{tag}": result["settled_err_lsb"]})
        if not message:
            figures(**{f"t_wake_ns_{tag}": 1e9 * result["t_wake"], f"wrong_codes_{tag}": result["wrong_codes"]})
    figures(settled_err_lsb=max(result["settled_err_lsb"] for _, _, result, _ in runs),
            code_in_pd_max=max(result["code_in_pd_max"] for _, _, result, _ in runs))
    if failed:
        raise ValueError("wake: " + "; ".join(failed))
    figures(i_pd_ua=max(current for _, current, _, _ in runs),
            t_wake_ns=1e9 * max(result["t_wake"] for _, _, result, _ in runs),
            wrong_codes=sum(result["wrong_codes"] for _, _, result, _ in runs))


# ---------------------------------------------------------------------------------------------- sine

@dataclasses.dataclass(frozen=True)
class SineStimulus:
    """A sine about x = SINE_CENTRE through the converter: x(t) = SINE_CENTRE + amplitude sin(2 pi freq t + phase)
    in LSB, with t = 0 at the clock edge of global sample 0; `samples` samples read, run in `segments` segments
    side by side."""
    amplitude: float      # LSB
    freq: float           # Hz
    phase: float          # rad at global sample 0
    samples: int
    segments: int

    def x(self, t):
        """The input position at time t (t = 0 at global sample 0's clock edge)."""
        return SINE_CENTRE + self.amplitude * np.sin(2 * np.pi * self.freq * np.asarray(t) + self.phase)


SINE = SineStimulus(SINE_AMPLITUDE, SINE_FREQ, SINE_PHASE, SINE_SAMPLES, SINE_SEGMENTS)
# sndr40: a coherent -0.5 dBFS sine, SNDR40_CYCLES (31) cycles in 256 samples at 40 MS/s (4.84375 MHz), phase as
# sine's (no sample falls on x = 64, a code edge). 4 segments of 64 samples side by side, 4 x 70 clocks of CPU time and
# 70 of wall time: 2 of 128 take 134 clocks of wall time; 8 of 32 take 8 x 38 of CPU time, and 76 of wall time 4 at a time.
SNDR40_SAMPLES, SNDR40_SEGMENTS, SNDR40_FIN, SNDR40_DBFS = 256, 4, 4.9e6, -0.5
SNDR40_CYCLES = measure.coherent_cycles(SNDR40_SAMPLES, 1 / PERIOD[1], SNDR40_FIN)
SNDR40 = SineStimulus(64 * 10 ** (SNDR40_DBFS / 20), SNDR40_CYCLES / (SNDR40_SAMPLES * PERIOD[1]), SINE_PHASE,
                      SNDR40_SAMPLES, SNDR40_SEGMENTS)


def segment_plan(samples, segments, runin=SINE_RUNIN):
    """(first, edges) of each segment of a record of `samples` samples in `segments` equal segments: first is the
    global sample of the segment's local clock edge 0, `runin` samples before the first sample it adds to the
    record, and edges its clock edges (run-in and body)."""
    if not (isinstance(samples, int) and isinstance(segments, int) and segments > 0 and samples > 0):
        raise ValueError(f"{samples!r} samples in {segments!r} segments: whole numbers above 0")
    if samples % segments:
        raise ValueError(f"{samples} samples do not divide into {segments} equal segments")
    per = samples // segments
    if per < JOIN or runin < JOIN + ENCODER_HOLD:
        raise ValueError(f"segments of {per} samples with a run-in of {runin}: at least {JOIN} samples and a run-in of "
                         f"{JOIN + ENCODER_HOLD} (the encoder's held samples, then the join's)")
    return [(index * per - runin, per + runin) for index in range(segments)]


def source_phase_deg(stimulus, first, period):
    """The phase in degrees (0..360) of the SIN sources of a segment whose local clock edge 0 is global sample
    `first`: local time t is global time t + first * period - T_PRE."""
    return math.degrees(2 * np.pi * stimulus.freq * (first * period - T_PRE) + stimulus.phase) % 360


def model_sine_phase(stimulus, runin, period):
    """The phase (rad) of the model's Sine, whose sample 0 is global sample -runin: model.Sine counts its phase
    from its sample 0's clock edge."""
    return stimulus.phase - 2 * np.pi * stimulus.freq * runin * period


def stimulus_cycles(stimulus, period):
    """The whole number of the sine's cycles in its samples; a sine that is not coherent is a ValueError."""
    cycles = stimulus.freq * stimulus.samples * period
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise ValueError(f"{stimulus.freq / 1e6:.6g} MHz is {cycles:.6g} cycles in {stimulus.samples} samples, "
                         "not a whole number: no coherent record")
    return int(round(cycles))


def sine_record(setting, mode, name, stimulus, sndr=False):
    """A sine (`stimulus`) through the converter at MODE = mode, its samples in segments run side by side (folders
    NAME_0, NAME_1, ...), each with a run-in of SINE_RUNIN clocks on the same sine, codes checked across the joins.
    Sample k is taken at the clock edge t_k (the start of the edge at the CLK source). Figures: the worst |code -
    ideal code of x(t_k - tau)| with the one delay tau (SINE_TAUS) that makes it least (a tau at an end of the search
    fails), and, from the coarse latches' outputs at each sample, the largest distance in positions by which their
    count disagrees with the input at t_k - tau; then the model fitted at this corner and mode on the same sine:
    its worst difference from the transistors' codes and its own worst error and tau. With sndr (a coherent
    stimulus, else ValueError) the SNDR of the codes and of the model's (measure.sndr_db) too, and a join that
    misses fails. Codes in NAME_samples.txt, the model's beside them in NAME_model.txt."""
    period = PERIOD[mode]
    cycles = stimulus_cycles(stimulus, period) if sndr else None
    plan = segment_plan(stimulus.samples, stimulus.segments)
    line, _ = tran(period, plan[0][1] + 1)
    amplitude = stimulus.amplitude * LSB / 2

    def segment(index):
        first, edges = plan[index]                # global sample number of local edge 0, edges run
        phase = source_phase_deg(stimulus, first, period)
        p, n = x_volts(SINE_CENTRE)
        body = sources(setting, mode, f"sin({p:.6f} {amplitude:.6g} {stimulus.freq:.6g} 0 0 {phase:.6f})",
                       f"sin({n:.6f} {-amplitude:.6g} {stimulus.freq:.6g} 0 0 {phase:.6f})")
        body += (f"{line}\n.control\nrun\n{WRITE}\nwrdata latches.txt {LATCHES}\n"
                 "wrdata input.txt v(inp_s) v(inn_s)\n.endc\n")
        run = f"{name}_{index}"
        setting.run(run, setting.deck(f"sine at {RATE[mode]} MS/s, segment {index}: samples {first}..{first + edges - 1}", body))
        folder = setting.folder / run
        codes = codes_at(folder / "pins.txt", read_times(period, 0, edges), setting.vdd)
        edge_times = T_PRE + np.arange(edges) * period
        # The source must give the sine of the figures: the bench's own check of its stimulus.
        vin = levels_at(folder / "input.txt", 2, edge_times, "the input")
        drawn = 64 + (vin[:, 0] - vin[:, 1]) / LSB
        meant = stimulus.x((first + np.arange(edges)) * period)
        if np.max(np.abs(drawn - meant)) > 0.01:
            raise sim.SimError(f"{run}: the input source is {np.max(np.abs(drawn - meant)):.3f} LSB off the sine")
        # Latch outputs (Q) of each sample, read before the falling clock edge at which the encoder takes them.
        latches = measure.bits(levels_at(folder / "latches.txt", 26, edge_times + 0.45 * period, "the latch outputs"),
                               setting.vdd, 26)
        return codes, latches

    parts = side_by_side(segment, range(len(plan)), len(plan))
    codes, joins = measure.join_segments([codes for codes, _ in parts], SINE_RUNIN, JOIN)
    latches = np.concatenate([bits[SINE_RUNIN:] for _, bits in parts])
    if sndr:
        if joins:
            figures(join_misses=joins)
            raise ValueError(f"{name}: {joins} codes at the joins differ from the segment before by more than 1 LSB, "
                             "so the segments are no one record")
        found = measure.sndr_db(codes, cycles)
        figures(sndr_db=found, enob_bits=(found - 1.76) / 6.02, fin_mhz=stimulus.freq / 1e6, cycles=cycles)
    # The model fitted at this corner and mode on the same sine: model sample j is global sample j - SINE_RUNIN.
    from . import fit, model
    model_input = model.Sine(SINE_CENTRE, stimulus.amplitude, stimulus.freq, model_sine_phase(stimulus, SINE_RUNIN, period))
    try:
        params = model_fit(setting, mode)
        model_codes = model_run(setting, mode, params, SINE_RUNIN + codes.size, model_input)[SINE_RUNIN:]
    except (fit.FitError, model.ModelError) as error:
        raise sim.SimError(f"{name}: the model fitted at {setting.corner}, MODE={mode}: {error}") from None
    times = np.arange(codes.size) * period
    np.savetxt(setting.folder / f"{name}_model.txt", np.column_stack([times * 1e9, codes, model_codes]),
               fmt=["%.3f", "%d", "%d"], header="t_k (ns), transistor code, model code (the same input)")
    if sndr:
        figures(model_sndr_db=measure.sndr_db(model_codes, cycles))
    diff, where = measure.worst_code_diff(model_codes, codes)
    figures(model_diff_lsb=diff, model_diff_at_ns=times[where] * 1e9)
    tau, worst = measure.sine_fit(codes, times, stimulus.x, SINE_TAUS[mode])
    x = stimulus.x(times - tau)
    counts = latches[:, 16:].sum(axis=1)
    coarse = measure.coarse_errors(counts, x)
    np.savetxt(setting.folder / f"{name}_samples.txt",
               np.column_stack([times * 1e9, x, codes, measure.ideal_code(x), counts, coarse, latches]),
               fmt=["%.3f", "%.3f", "%d", "%d", "%d", "%.3f"] + ["%d"] * 26,
               header=f"t_k (ns), x(t_k - tau) with tau = {tau * 1e9:.2f} ns, code, ideal code, coarse count, "
                      "coarse error (positions), f0..f15, c0..c9")
    figures(worst_err_lsb=worst, tau_ns=tau * 1e9, coarse_err_pos=float(np.max(np.abs(coarse))),
            coarse_err_low_pos=float(np.min(coarse)), coarse_err_high_pos=float(np.max(coarse)),
            join_misses=joins, samples=codes.size)
    model_tau, model_worst = measure.sine_fit(model_codes, times, stimulus.x, SINE_TAUS[mode])
    figures(model_worst_err_lsb=model_worst, model_tau_ns=model_tau * 1e9)


def sine(setting, mode):
    """A full-scale 4.9 MHz sine (63.5 LSB about x = 64) through the converter, SINE_SAMPLES samples in
    SINE_SEGMENTS segments (sine_record)."""
    sine_record(setting, mode, f"sine{RATE[mode]}", SINE)


def sndr40(setting):
    """SNDR of the converter at 40 MS/s (MODE=1): a coherent -0.5 dBFS sine, SNDR40_CYCLES cycles in SNDR40_SAMPLES
    samples (4.84375 MHz), in SNDR40_SEGMENTS segments (sine_record), with the model's SNDR on the same samples."""
    sine_record(setting, 1, "sndr40", SNDR40, sndr=True)


# --------------------------------------------------------------------------------------------- model
# The real-number model (model/, doc/model.md) with its parameters fitted at the bench's corner and mode from
# block runs of the transistor circuit (tusfold/fit.py), run in Verilator. fit and model are imported where
# they are used: fit builds its block runs on this module's Setting and sweeps.

MODEL_SAMPLES, MODEL_RUNIN = 1024, 16   # the SNDR record; samples before it (the encoder's held zeros, lags settling)
MODEL_FIN, MODEL_DBFS = 4.9e6, -0.5     # Hz (the coherent bin nearest it), dBFS


def shared_folder(setting):
    """The folder that the benches of one sign-off run share: signoff's output folder (build/signoff/NAME, or a
    fault's run folder), which signoff empties before each run; SIGNOFF_DIR is its spec/BENCH/CORNER. By hand
    (or in any other layout) the bench's own folder, shared with no other bench."""
    folder = setting.folder
    if setting.signoff and len(folder.parents) > 2 and folder.parents[1].name == "spec":
        return folder.parents[2] / "shared"
    return folder


def netlist_key(setting, header, what):
    """What a run shared between benches depends on: `what` (the run and its mode), the header, the cells'
    netlist and the top netlist without their comment lines (signoff's netlist names its bench in its first
    line), and the code that writes and reads the run."""
    digest = hashlib.sha256(what.encode())
    for text in (header, setting.netlist.read_text(), (ROOT / "cells" / "tusfold.sp").read_text()):
        digest.update("".join(line for line in text.splitlines(keepends=True)
                              if line.strip() and not line.startswith("*")).encode())
    for source in ("fit.py", "model_eq.py", "bench.py", "sim.py", "measure.py"):
        digest.update((ROOT / "tusfold" / source).read_bytes())
    return digest.hexdigest()[:16]


def model_fit(setting, mode):
    """Block runs at this corner and mode, the fit, and its parameter file in the run folder: the file's path.
    Benches of one sign-off run that need the same fit (the model, dc40 and sine at tt, MODE=1) share it: the
    first runs it in its own folder and leaves the parameters and the fit's figures in the shared folder; the
    others wait for it, take them, and print the same figures with fit_shared = 1."""
    from . import fit, model
    path = setting.folder / f"model{RATE[mode]}_{setting.tag}params.txt"
    note = f"fitted by tusfold/fit.py at corner {setting.corner}, MODE={mode}"
    shared = shared_folder(setting)
    if shared == setting.folder:
        model.write_params(fit.fit(setting, mode), path, note)
        return path
    key = shared / "fits" / netlist_key(setting, setting.header, f"fit, MODE={mode}")
    with model.locked(key.with_suffix(".lock")):
        stored, figures_file = key.with_suffix(".params"), key.with_suffix(".json")
        if stored.exists() and figures_file.exists():
            figures(**json.loads(figures_file.read_text()), fit_shared=1)
            path.write_text(stored.read_text())
            return path
        params, found = fit.fit_with_figures(setting, mode)
        figures(**found, fit_shared=0)
        model.write_params(params, path, note)
        stored.write_text(path.read_text())
        figures_file.write_text(json.dumps(found))
    return path


def model_run(setting, mode, params, samples, stimulus):
    """The model's codes of samples 0..samples-1 (sample k taken at clock edge k), built once for the benches
    of a sign-off run in the shared folder's model/ (Verilator), each run in a folder of its own there."""
    from . import model
    return model.run(params, shared_folder(setting) / "model", mode=mode, samples=samples,
                     period=PERIOD[mode] * 1e9, stimulus=stimulus)


def model_staircase(setting, mode, reads):
    """The 16 DC inputs through the model fitted at this corner and mode, one staircase with the transistor
    staircases' timing, `reads` codes each: (the input of each code read, the codes), in DC_INPUTS order."""
    from . import model
    params = model_fit(setting, mode)
    first_read, read = staircase_reads(mode, len(DC_INPUTS), reads)
    points = [(t * 1e9, x) for t, x in staircase_points(mode, DC_INPUTS, first_read)]
    codes = model_run(setting, mode, params, int(read[-1]) + 1, model.Pwl(points))
    x = np.repeat(DC_INPUTS, reads)
    np.savetxt(setting.folder / f"model_dc{RATE[mode]}_{setting.tag}codes.txt", np.column_stack([x, codes[read]]),
               fmt=["%.2f", "%d"], header="x, model code")
    return x, codes[read]


def model_sine(setting):
    """SNDR of the model fitted at this corner (MODE=1, 40 MS/s): a coherent -0.5 dBFS sine near 4.9 MHz,
    MODEL_SAMPLES samples after MODEL_RUNIN, by measure.sndr_db. Beside it, the same record from the model with
    its lags, its preamp cells' delays and its clock delays at zero (the static errors alone) and from the ideal
    quantiser."""
    from . import model
    period = PERIOD[1]
    cycles = measure.coherent_cycles(MODEL_SAMPLES, 1 / period, MODEL_FIN)
    fin = cycles / (MODEL_SAMPLES * period)
    amplitude = 64 * 10 ** (MODEL_DBFS / 20)
    stimulus = model.Sine(64.0, amplitude, fin, 0.0)
    params = model_fit(setting, 1)
    total = MODEL_RUNIN + MODEL_SAMPLES
    codes = model_run(setting, 1, params, total, stimulus)[MODEL_RUNIN:]
    static = model.read_params(params)
    static.update({name: 0.0 for name in static if name.startswith(("tau_", "pre_d_")) or name in ("clkf_ns", "clkc_ns")})
    static_codes = model_run(setting, 1, static, total, stimulus)[MODEL_RUNIN:]
    ideal = measure.ideal_code(64 + amplitude * np.sin(2 * np.pi * fin * period * np.arange(MODEL_RUNIN, total)))
    np.savetxt(setting.folder / "model_sine_codes.txt", np.column_stack([np.arange(MODEL_SAMPLES), codes, static_codes, ideal]),
               fmt="%d", header="sample, model code, model code without lags, cell delays and clock delays, ideal code")
    sndr = measure.sndr_db(codes, cycles)
    figures(sndr_db=sndr, enob_bits=(sndr - 1.76) / 6.02, sndr_static_db=measure.sndr_db(static_codes, cycles),
            sndr_ideal_db=measure.sndr_db(ideal, cycles), fin_mhz=fin / 1e6, samples=MODEL_SAMPLES)


# ------------------------------------------------------------------------------------------------ zc

def fe_sweep(setting, name, header, mode):
    """DC sweep of the analog front end tusfold_fe from x = ZC_FROM to ZC_TO: (x, the 16 interpolator outputs).
    Latches are not in the sweep, so their offsets are excluded."""
    lets = "\n".join(f"let z{k} = v(i{k}p) - v(i{k}n)" for k in range(16))
    body = f"""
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
vmode mode 0 {setting.vddd * mode}
xfe vdda 0 inp inn reft refb ibias pd mode {' '.join(f'i{k}p i{k}n' for k in range(16))} {' '.join(f'co{i}p co{i}n' for i in range(10))} tusfold_fe
.control
dc vx {ZC_FROM - 64:.2f} {ZC_TO - 64:.2f} {ZC_STEP}
{lets}
wrdata zc.txt {' '.join(f'z{k}' for k in range(16))}
.endc
"""
    setting.run(name, setting.deck(f"fine crossings: DC sweep of the front end ({name}, MODE={mode})", body, header),
                cosim=False)
    x, outputs = read_columns(setting.folder / name / "zc.txt", 16, "the interpolator outputs")
    x = x + 64
    if x[0] > ZC_FROM + 1e-6 or x[-1] < ZC_TO - 1e-6:
        raise sim.SimError(f"{name}: the sweep covers {x[0]:.2f}..{x[-1]:.2f}, not {ZC_FROM}..{ZC_TO}")
    return x, outputs


def nominal_sweep(setting, mode):
    """fe_sweep without mismatch at MODE = mode, in the folder nominalRATE. The benches of one sign-off run share
    it (the 30 samples of zc at MODE=1 and of zc10 at MODE=0, and zcnom, at the same corner): the first runs it
    in its own folder and leaves (x, outputs) in the shared folder; the others wait and take it."""
    header, name = setting.plain_header(), f"nominal{RATE[mode]}"
    shared = shared_folder(setting)
    if shared == setting.folder:
        return fe_sweep(setting, name, header, mode)
    from . import model
    # the samples' plain headers differ only in their seed, which draws nothing without the _mismatch libraries
    unseeded = re.sub(r"^\s*\.options?\s+seed\s*=\s*\d+\s*$", "", header, flags=re.M | re.I)
    key = shared / "sweeps" / netlist_key(setting, unseeded, f"sweep without mismatch, MODE={mode}")
    with model.locked(key.with_suffix(".lock")):
        stored = key.with_suffix(".npz")
        if stored.exists():
            with np.load(stored) as data:
                return data["x"], data["outputs"]
        x, outputs = fe_sweep(setting, name, header, mode)
        np.savez(stored, x=x, outputs=outputs)
        return x, outputs


def zc(setting, mode):
    """Fine zero crossings at the interpolator outputs from DC sweeps of the analog front end at MODE = mode
    (zc: 1, zc10: 0), with this sample's mismatch and again without mismatch (the same netlist with the corner's
    libraries without their _mismatch sections, in a folder of its own); prints the standard deviation over all
    crossings of their shifts in LSB. A crossing that vanishes or leaves its window (8 LSB about the
    mismatch-free crossing) is counted in lost_crossings and enters the sigma as a shift of the window."""
    runs = side_by_side(lambda job: job(), [lambda: fe_sweep(setting, "mismatch", setting.header, mode),
                                            lambda: nominal_sweep(setting, mode)], 2)
    (x, with_mismatch), (x0, without) = runs
    nominal, slopes = measure.crossings(x0, without)
    moved, _ = measure.crossings(x, with_mismatch, centres=nominal, slopes=slopes)
    sigma, lost, worst = measure.crossing_sigma(nominal, moved)
    _, peak, nominal_lost = measure.crossing_pattern(nominal)
    figures(sigma_lsb=sigma, lost_crossings=lost, worst_shift_lsb=worst, crossings=nominal.size,
            nominal_worst_err_lsb=peak, nominal_lost_crossings=nominal_lost)


def crossings(x, outputs):
    """The mismatch-free crossings found near their ideal places (for scripts/plots.py)."""
    return measure.crossings(x, outputs)[0]


expected_crossings = measure.ideal_crossings


def zcnom(setting):
    """The mismatch-free pattern of the fine zero crossings in both modes, from DC sweeps of the front end
    at MODE=1 and MODE=0: rms and peak over the 129 crossings of (crossing - k - 16 m) in LSB, and the
    fold and interpolation pattern about the crossings' best straight line (rms, peak) with that line's
    gain error and offset (the ladder's share, held by its own budget)."""
    runs = side_by_side(lambda mode: nominal_sweep(setting, mode), [1, 0], 2)
    for mode, (x, outputs) in zip([1, 0], runs):
        found = measure.crossings(x, outputs)[0]
        rms, peak, lost = measure.crossing_pattern(found)
        rate = RATE[mode]
        figures(**{f"nominal_rms_lsb_{rate}": rms, f"nominal_peak_lsb_{rate}": peak, f"nominal_lost_{rate}": lost})
        if lost:
            raise sim.SimError(f"zcnom: {lost} fine crossings are missing at MODE={mode} without mismatch")
        line_rms, line_peak, gain, offset = measure.crossing_line_pattern(found)
        figures(**{f"pattern_rms_lsb_{rate}": line_rms, f"pattern_peak_lsb_{rate}": line_peak,
                   f"gain_error_pct_{rate}": gain, f"offset_lsb_{rate}": offset})


BENCHES = {"ramp": ramp, "dc40": lambda s: dc(s, 1), "dc10": lambda s: dc(s, 0), "dc40mm": dc_mismatch,
           "wake": wake, "sine": lambda s: sine(s, 1), "sine10": lambda s: sine(s, 0), "sndr40": sndr40,
           "zc": lambda s: zc(s, 1), "zc10": lambda s: zc(s, 0), "zcnom": zcnom, "model": model_sine}
MISMATCH = {"zc", "zc10", "dc40mm"}    # run by hand with the corner's _mismatch libraries and --seed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None, help="run folder (default build/bench/CORNER)")
    parser.add_argument("--seed", type=int, default=1,
                        help="mismatch seed of zc, zc10 and dc40mm run by hand (default 1)")
    args = parser.parse_args(argv)
    setting = Setting(args.corner, args.out, mismatch=args.bench in MISMATCH, seed=args.seed)
    return run_timed(args.bench, lambda: BENCHES[args.bench](setting), setting)


def run_timed(name, function, setting):
    """Run a bench's function; say on stderr that it failed (exit status 1) or how long it took (0)."""
    began = time.monotonic()
    try:
        function()
    except (sim.SimError, ValueError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        return 1
    print(f"{name} at {setting.corner}: {time.monotonic() - began:.0f} s wall", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
