"""Transistor benches of the whole converter: ramp, dc40, dc10, wake and zc.

Each bench writes plain ngspice decks around the top netlist cells/tusfold.sp, runs them (one ngspice
thread a run, several runs side by side), reads the output pins and prints its figures as
'name = number'. Under signoff's command benches the model header and the cells come from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST and the runs go to $SIGNOFF_DIR; run by hand
(python3 -m tusfold.bench ramp --corner tt) the same header and cells are made from the locked corners
and cells/*.sp, into build/bench/.

Bench sources, as the architecture fixes them: INP and INN each an ideal source behind 50 ohm about
0.8 V; REFT and REFB each behind 25 ohm with 10 nF at the pin; IBIAS 10 uA into the pin, in parallel
with 1 Mohm and 2 pF; CLK 0..VDDD behind 50 ohm with 100 ps edges; PD, EN and MODE likewise; supplies
ideal at the corner's voltages.
"""

import argparse
import concurrent.futures
import os
import re
import sys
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
DC_INPUTS = [8 * i + i // 2 + 0.5 for i in range(16)]   # every fine position once, spread over the range
RAMP_CLOCKS, RAMP_SEGMENTS, RAMP_RUNIN = 256, 8, 4
ZC_STEP = 0.25


def workers():
    """Runs side by side within one bench: half the cores, since signoff runs several benches at once."""
    return max(1, int(os.environ.get("TUSFOLD_JOBS", max(1, (os.cpu_count() or 2) // 2))))


class Setting:
    """Where a bench runs: its folder, the corner's header and the cells' netlist."""

    def __init__(self, corner, folder=None):
        self.signoff = "SIGNOFF_NETLIST" in os.environ
        if self.signoff:
            self.corner = os.environ.get("SIGNOFF_CORNER", corner)
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vddd = float(os.environ.get("SIGNOFF_VDDD", self.vdd))
        else:
            self.corner = corner
            entry = sim.corners()[corner]
            self.folder = Path(folder or ROOT / "build" / "bench") / corner
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = sim.header(corner) + ".option seed=1\n"
            self.netlist = self.folder / "cells.spice"
            cells = tomllib.loads(CONFIG.read_text())["library"]["cells"]
            self.netlist.write_text("".join(f".include {ROOT}/cells/{name}.sp\n" for name in cells))
            self.vdd = float(entry["vdd"])
            self.vddd = float(entry.get("params", {}).get("vddd", self.vdd))

    def deck(self, title, body, header=None):
        """A whole deck: title, the corner's header, the cells, the top netlist, then the bench's body."""
        return (f"* {title}\n{header or self.header}\n.include {self.netlist}\n.include {ROOT}/cells/tusfold.sp\n"
                f".options method=gear klu\n{body}\n.end\n")

    def run(self, name, deck):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        link = folder / "tusfold_encoder_cosim.so"
        if not link.exists():
            if not COSIM.exists():
                raise sim.SimError(f"{COSIM} is missing: run 'make cosim' first")
            link.symlink_to(COSIM)
        return sim.run(deck, folder, "")  # the deck already holds its header


# The latches hold a decision at power-up: without it the operating point leaves each set/reset latch at its
# metastable midpoint, and the first evaluation resolves it with a kick onto the StrongARM outputs.
LATCH_STATE = ".ic " + " ".join([f"v(xdut.f{k})=0 v(xdut.fb{k})={{vdd}}" for k in range(16)]
                                + [f"v(xdut.c{i})=0 v(xdut.cb{i})={{vdd}}" for i in range(10)]) + "\n"


def sources(setting, mode, inp, inn, pd="0", en=None):
    """The bench's sources around the macro; inp and inn are the ideal sources' values (DC or PWL)."""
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
vreft reft_s 0 {REFT}
rreft reft_s reft 25
creft reft 0 10n
vrefb refb_s 0 {REFB}
rrefb refb_s refb 25
crefb refb 0 10n
iibias 0 ibias 10u
ribias ibias 0 1meg
cibias ibias 0 2p
vclk clk_s 0 pulse(0 {vddd} {T_PRE} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})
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


def read_pins(path):
    """Time and the seven output pins from a wrdata file written as: time d0 time d1 ... time d6."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise sim.SimError(f"can't read the output pins in {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 14:
        raise sim.SimError(f"{path} does not hold time and seven pins")
    return data[:, 0], data[:, 1::2]


def codes_at(path, times, vdd):
    t, pins = read_pins(path)
    if times[-1] > t[-1]:
        raise sim.SimError(f"{path} ends at {t[-1]:.4g} s, before the last sample at {times[-1]:.4g} s")
    levels = np.stack([np.interp(times, t, pins[:, bit]) for bit in range(7)], axis=1)
    return measure.decode(levels, vdd)


def read_times(period, first, count):
    """When the code of the sample taken at clock edge k (k = first..first+count-1) is read: the encoder
    registers the latches on the falling edge after k and updates D on edge k+1, so D is read at
    edge k+1 plus half a period."""
    return T_PRE + (np.arange(first, first + count) + 1.5) * period


def tran(period, edges):
    stop = T_PRE + (edges + 0.6) * period
    return f".tran {period / 50:.4g} {stop:.6g}", stop


WRITE = "wrdata pins.txt v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)"


def figures(**values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------------------------------------- ramp

def ramp(setting):
    """256 clocks over full scale at 40 MS/s, in 8 segments of 32 clocks run side by side, each starting
    four clocks early on the same ramp; the codes are joined and checked across the joins."""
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
        codes = codes_at(setting.folder / name / "pins.txt", read_times(period, 0, edges), setting.vdd)
        return first, codes

    with concurrent.futures.ThreadPoolExecutor(RAMP_SEGMENTS) as pool:
        parts = list(pool.map(segment, range(RAMP_SEGMENTS)))
    codes, joins = [], 0
    for index, (first, part) in enumerate(parts):
        runin, body = part[:RAMP_RUNIN], part[RAMP_RUNIN:]
        if index and codes:
            # The run-in's last two samples are the previous segment's last two: they must agree.
            joins += int(np.sum(np.abs(runin[-2:] - np.array(codes[-2:])) > 1))
        codes += list(body)
    codes = np.array(codes)
    x = 0.25 + 0.5 * np.arange(codes.size)
    np.savetxt(setting.folder / "ramp_codes.txt", np.column_stack([x, codes]), fmt=["%.3f", "%d"], header="x code")
    errors = measure.dc_errors(x, codes)
    figures(codes_hit=measure.codes_hit(codes), backsteps=measure.backsteps(codes), join_misses=joins,
            worst_err_lsb=float(np.max(np.abs(errors))), samples=codes.size)


# ------------------------------------------------------------------------------------------------ dc

def dc(setting, mode):
    """16 DC inputs, 3 clocks each, every input a run of its own; worst |code - ideal| over all codes read,
    and the power from VDDA plus what REFT and REFB deliver to the ladder, averaged over inputs."""
    period, samples = PERIOD[mode], 3
    line, stop = tran(period, samples + 1)
    start, end = T_PRE + period, T_PRE + (samples + 0.5) * period

    def one(index):
        x = DC_INPUTS[index]
        p, n = x_volts(x)
        body = sources(setting, mode, f"{p:.6f}", f"{n:.6f}")
        body += (f"{line}\n.control\nrun\n{WRITE}\n"
                 "let pw_vdda = -v(vdda)*i(vvdda)\nlet pw_reft = v(reft)*(v(reft_s)-v(reft))/25\n"
                 "let pw_refb = v(refb)*(v(refb_s)-v(refb))/25\n"
                 f"meas tran p_vdda avg pw_vdda from={start:.6g} to={end:.6g}\n"
                 f"meas tran p_reft avg pw_reft from={start:.6g} to={end:.6g}\n"
                 f"meas tran p_refb avg pw_refb from={start:.6g} to={end:.6g}\n"
                 "let p_total = p_vdda + p_reft + p_refb\nprint p_total\n.endc\n")
        name = f"dc{index:02d}"
        log = setting.run(name, setting.deck(f"dc input {index}: x = {x}", body))
        power = sim.values(log).get("p_total")
        if power is None:
            raise sim.SimError(f"{name}: the power measures did not run")
        codes = codes_at(setting.folder / name / "pins.txt", read_times(period, 0, samples), setting.vdd)
        return codes, power

    with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
        results = list(pool.map(one, range(len(DC_INPUTS))))
    x = np.repeat(DC_INPUTS, samples)
    codes = np.concatenate([codes for codes, _ in results])
    worst, where = measure.worst_dc_error(x, codes)
    with open(setting.folder / "dc_codes.txt", "w") as out:
        out.write("# x code ideal\n")
        for xi, code in zip(x, codes):
            out.write(f"{xi:.2f} {code} {measure.ideal_code([xi])[0]}\n")
    figures(worst_err_lsb=worst, worst_at_x=x[where], power_mw=1e3 * float(np.mean([p for _, p in results])))


# ---------------------------------------------------------------------------------------------- wake

def wake(setting):
    """Power-down current from a transient, then PD released with the clock running at 40 MS/s: time from
    the release to the first code after which every code stays within 1 LSB of the settled code."""
    period, x = PERIOD[1], 40.5
    release_edge, after = 8, 24                    # release half a period before edge 8
    release = T_PRE + (release_edge - 0.5) * period
    edges = release_edge + after
    line, stop = tran(period, edges + 1)
    p, n = x_volts(x)
    vddd = setting.vddd
    pd = f"pwl(0 {vddd} {release:.6g} {vddd} {release + 100e-12:.6g} 0)"
    body = sources(setting, 1, f"{p:.6f}", f"{n:.6f}", pd=pd)
    body += (f"{line}\n.control\nrun\n{WRITE}\n"
             f"meas tran i_pd avg i(vvdda) from={release - 4 * period:.6g} to={release - 0.2 * period:.6g}\n"
             "let i_pd_ua = -1e6 * i_pd\nprint i_pd_ua\n.endc\n")
    log = setting.run("wake", setting.deck("wake from power-down", body))
    current = sim.values(log).get("i_pd_ua")
    if current is None:
        raise sim.SimError("wake: the power-down current measure did not run")
    codes = codes_at(setting.folder / "wake" / "pins.txt", read_times(period, 0, edges), setting.vdd)
    in_pd = codes[:release_edge - 1]               # codes read while PD was still high
    settled = codes[-1]
    good = np.abs(codes - settled) <= 1
    first = next(k for k in range(edges) if good[k:].all())
    if first < release_edge:
        first = release_edge                       # a code from before the release does not count
    t_code = T_PRE + (first + 1) * period          # D shows the code of sample `first` from edge first+1
    figures(i_pd_ua=current, t_wake_ns=1e9 * (t_code - release), code_in_pd_max=int(in_pd.max()),
            settled_code=int(settled), settled_err_lsb=abs(int(settled) - int(x)))


# ------------------------------------------------------------------------------------------------ zc

def zc(setting):
    """Fine zero crossings at the interpolator outputs from DC sweeps of the analog front end, with this
    sample's mismatch and again without mismatch (the same netlist with the corner's libraries without
    their _mismatch sections, in a folder of its own); prints the standard deviation of the differences
    in LSB. Latches are not in the sweep, so their offsets are excluded."""
    lines = []
    for k in range(16):
        lines.append(f"let z{k} = v(i{k}p) - v(i{k}n)")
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
vmode mode 0 {setting.vddd}
xfe vdda 0 inp inn reft refb ibias pd mode {' '.join(f'i{k}p i{k}n' for k in range(16))} {' '.join(f'r{i}p r{i}n' for i in range(10))} tusfold_fe
.control
dc vx {-65.5:.2f} {65.5:.2f} {ZC_STEP}
{chr(10).join(lines)}
wrdata zc.txt {' '.join(f'z{k}' for k in range(16))}
.endc
"""
    plain = re.sub(r"(\s\w+_(?:tt|ss|ff|sf|fs|typ|wcs|bcs))_mismatch\b", r"\1", setting.header)

    def sweep(name, header):
        setting.run(name, setting.deck(f"zc sweep ({name})", body, header))
        data = np.loadtxt(setting.folder / name / "zc.txt")
        x = data[:, 0] + 64
        return crossings(x, data[:, 1::2])

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        mism, nominal = pool.map(sweep, ["mismatch", "nominal"], [setting.header, plain])
    if np.any(np.isnan(nominal)):
        raise sim.SimError(f"zc: {int(np.isnan(nominal).sum())} fine zero crossings are missing from the mismatch-free sweep")
    diff = mism - nominal
    if np.any(np.isnan(diff)):
        # A crossing that moved more than 8 LSB, or vanished, has no shift to average: the figure can't be formed.
        raise sim.SimError(f"zc: {int(np.isnan(diff).sum())} of {diff.size} fine zero crossings moved beyond 8 LSB or vanished "
                           f"with mismatch; the others moved {np.nanstd(diff):.2f} LSB rms")
    figures(sigma_lsb=float(np.std(diff)), worst_shift_lsb=float(np.max(np.abs(diff))), crossings=diff.size,
            nominal_worst_err_lsb=float(np.max(np.abs(nominal - expected_crossings()))))


def expected_crossings():
    return np.array([k + 16 * m for m in range(9) for k in range(16) if k + 16 * m <= 128], dtype=float)


def crossings(x, outputs):
    """For each expected crossing k + 16 m (0..128), the interpolated zero crossing of output k nearest it."""
    found = []
    for position in expected_crossings():
        k = int(position) % 16
        z = outputs[:, k]
        sign = np.nonzero(np.diff(np.sign(z)) != 0)[0]
        if not sign.size:
            found.append(np.nan)
            continue
        at = x[sign] - z[sign] * (x[sign + 1] - x[sign]) / (z[sign + 1] - z[sign])
        best = at[np.argmin(np.abs(at - position))]
        found.append(best if abs(best - position) < 8 else np.nan)
    return np.array(found)


BENCHES = {"ramp": ramp, "dc40": lambda s: dc(s, 1), "dc10": lambda s: dc(s, 0), "wake": wake, "zc": zc}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None, help="run folder (default build/bench/CORNER)")
    args = parser.parse_args(argv)
    setting = Setting(args.corner, args.out)
    began = time.monotonic()
    try:
        BENCHES[args.bench](setting)
    except (sim.SimError, ValueError, StopIteration) as error:
        print(f"{args.bench} failed: {error}", file=sys.stderr)
        return 1
    print(f"{args.bench} at {setting.corner}: {time.monotonic() - began:.0f} s wall", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
