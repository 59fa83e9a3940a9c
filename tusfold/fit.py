"""Block runs of the transistor circuit at one corner and mode, and the fit of the real-number model's
parameters (doc/model.md) to them; writes the parameter file and prints the fit's figures.

    python3 -m tusfold.fit --corner tt --mode 1 --out build/fit    (writes build/fit/tt/model_m1.params)

fit(setting, mode) gives the parameters as a dict and prints the figures; fit_with_figures gives both.

Runs (plain ngspice decks around cells/tusfold.sp, one ngspice thread each, at most 3 side by side):
  a. DC sweep of the front end tusfold_fe from x = -16 to 144 in 0.25 LSB: Vid, the 23 ladder taps, the coarse
     references (internal nodes), P, Q, G, the interpolator outputs I and the coarse preamps' outputs CO (the
     static blocks are fitted on it, block by block);
  b. the front end (its outputs loaded by the 16 fine latches, clock low) on a 1.97 LSB/ns ramp from rest
     from x = -20 to 148: the preamp cells' input delays pre_d (each P crossing on its own) with tau_p, then the
     lags tau_q, tau_g, tau_i, stage by stage;
  c. the coarse path as tusfold_fe wires it (cdelay, the ten coarse preamps on their references, the bias cell),
     the preamps' outputs loaded by the ten coarse latches (clock low): a DC sweep, then the same ramp: the line's
     tau_cd and cd_k, then the preamps' pole tau_cp;
  d. clkgen loaded by 26 latches (16 fine, 10 coarse): clkf_ns and clkc_ns;
  e. each of the 16 fine latches, and each coarse preamp with its latch, in a deck of its own, clocked at the
     mode's rate: the up and dn thresholds by successive approximation (with a mismatch header each instance has
     its own draw); a coarse deck first sweeps its preamp, and its thresholds are referred to the input about
     that preamp's own crossing.
Under signoff the header and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST (tusfold.bench.Setting); by
hand from the corner and the cells as signoff/tusfold.toml lists them (the core extracted: make extract).
Hazard: a run that fails, a measure that is missing, a fit that does not converge or a crossing that is lost
raises; nothing falls back to a default value.
"""

import argparse
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np
from scipy import optimize

from . import bench, measure, model, model_eq, sim
from .bench import CM, LSB, REFB, REFT

X_FROM, X_TO, X_STEP = bench.ZC_FROM, bench.ZC_TO, bench.ZC_STEP     # run a, LSB
SLOPE = 1.97e9                 # LSB/s: the peak slope of a full-scale 4.9 MHz sine (runs b and c)
RAMP_FROM, RAMP_TO, RAMP_HOLD, RAMP_TAIL = -20.0, 148.0, 2e-9, 10e-9
COARSE_TAIL = 25e-9           # run c holds the top longer: the coarse path's delay (about 6-13 ns) reaches the top reference there
COARSE_REF_OHM = 500.0        # runs c and e: each coarse reference's source behind this (a ladder tap's few kohm in parallel
                              # with its decoupling; as scripts/latch_offset.py)
RANGE = (0.0, 128.0)           # crossings whose static position lies here set the lags
TMAX = 100e-12                 # largest time step of the ramps (50 ps moved the fine crossings by 1 ps on average)
TAU_STEPS = np.array([0.25, 0.5, 1, 1.5, 2, 3, 4, 5, 6, 8, 10, 12]) * 1e-9   # the lag fits' brackets
DT_PS = 20.0                   # the model's step by default (tusfold/model.py builds the model for 20 ps)
REF_TOLERANCE = 0.5e-3         # run a: the references R_i must equal their tap differences within this (V)
# run e: each latch's thresholds by successive approximation, SAR_BITS steps of 4 clocks; the search's half
# range a kind (V), wide enough for mismatch, and the input that forces a decision before each trial. The fine
# latch's offset is 2.6 mV rms (doc/records/flatch_offset_tt.txt). The coarse path (preamp and latch) is budgeted
# at 7.8 mV rms referred to the input (about 3-4 mV expected with the preamp's gain of 2.2-2.5 ahead of the fine
# latch's cell): +-64 mV holds 8 sigma of the budget, where the former coarse latch alone (22 mV rms) needed +-128 mV.
SAR_BITS = {"fine": 7, "coarse": 8}      # each threshold found within an interval of 0.5 mV, given as its middle
SAR_RANGE = {"fine": 32e-3, "coarse": 64e-3}
SAR_FORCE = {"fine": 64e-3, "coarse": 128e-3}
COARSE_SWEEP_STEP = 0.1e-3               # run e: the coarse deck's sweep of its preamp (V)
SAR_EDGE = 100e-12             # rise and fall of the register windows
# run e's tolerances: reltol 1e-4, since at the default 1e-3 a lone flatch's decisions on a +-2 mV ramp came
# out all 0 (tt), at 1e-4 where 10 ps steps put them. abstol 10 pA and vntol 3 uV beside it gave the same
# thresholds and took a coarse latch's deck at MODE=0 from 10 s (8 Newton iterations a time point) to 4 s (tt);
# a deck that stops on a time step too small with them is run again with reltol alone (counted in run_retries):
# abstol 100 pA stopped one so at ss_cold. A run e deck that stops so with reltol alone too runs a third time with
# its largest time step halved (LATCH_STEPS): fine latch 10's deck at MODE=0 (tt, at run a's common mode with the
# ladder's 252 ohm segments) stopped at a clock edge with both, and gave with the halved step the thresholds that
# chgtol 1e-16 gave
LATCH_OPTIONS = (".options reltol=1e-4 abstol=1e-11 vntol=3e-6", ".options reltol=1e-4")
LATCH_STEPS = (1.0, 1.0, 0.5)  # run e: each try's largest time step, a share of min(2 ns, period / 12)
RETRIES = []                   # a deck of run d or run e run again after a time step too small: an entry a retry
CLK_EDGES = 4                  # run d: CLK edges; the first is not measured
# The interpolator's output resistance (cells/interp.sp: rppd w=1u l=60u a node, the Doppler half in series
# at MODE=0) stands between each fine latch's input source and the latch in run e, with the 15 fF wire.
INTERP_LOAD_L = {1: "60u", 0: "120u"}
GS = ["gm1", "g0", "g1", "g2"]


class FitError(RuntimeError):
    """A block run or a fit did not give its parameters."""


# ------------------------------------------------------------------------------------------- decks

def fe_nodes():
    """(name, ngspice vector) of the nodes written by runs a and b."""
    nodes = [("inp", "v(inp)"), ("inn", "v(inn)"), ("inp_s", "v(inp_s)"), ("inn_s", "v(inn_s)")]
    nodes += [(f"t{k}", f"v(xfe.xcore.t{k})") for k in range(23)]
    nodes += [(f"r{i}{s}", f"v(xfe.r{i}{s})") for i in range(10) for s in "pn"]
    nodes += [(f"p{i}{s}", f"v(xfe.p{i}{s})") for i in range(8) for s in "pn"]
    nodes += [(f"q{i}{s}", f"v(xfe.q{i}{s})") for i in range(8) for s in "pn"]
    nodes += [(f"g{e}{s}", f"v(xfe.{n}{s})") for e, n in enumerate(GS) for s in "pn"]
    nodes += [(f"i{k}{s}", f"v(i{k}{s})") for k in range(16) for s in "pn"]
    nodes += [(f"co{i}{s}", f"v(co{i}{s})") for i in range(10) for s in "pn"]
    return nodes


def fe_signals(columns):
    """{name: column} of the front-end nodes, with the differences Vid, D (taps), R, P, Q, G, I and CO."""
    names = [name for name, _ in fe_nodes()]
    node = dict(zip(names, np.asarray(columns, dtype=float).T))
    diff = lambda prefix, count: np.stack([node[f"{prefix}{n}p"] - node[f"{prefix}{n}n"] for n in range(count)], 1)
    return {"vid": node["inp"] - node["inn"], "vid_s": node["inp_s"] - node["inn_s"],
            "taps": np.stack([node[f"t{k}"] for k in range(23)], 1), "r": diff("r", 10), "p": diff("p", 8),
            "r_levels": np.stack([np.stack([node[f"r{i}p"], node[f"r{i}n"]], 1) for i in range(10)], 1),
            "q": diff("q", 8), "g": diff("g", 4), "i": diff("i", 16), "co": diff("co", 10),
            "i_cm": np.stack([(node[f"i{k}p"] + node[f"i{k}n"]) / 2 for k in range(16)], 1)}


def fe_body(setting, mode, inputs, analysis, write, loads):
    """The front end with the bench's sources; `inputs` are the lines that drive inp_s and inn_s."""
    outputs = " ".join(f"i{k}p i{k}n" for k in range(16))
    coarse = " ".join(f"co{i}p co{i}n" for i in range(10))
    text = f"""
vvdda vdda 0 {{vdd}}
{inputs}
rinp inp_s inp 50
rinn inn_s inn 50
{bench.REFERENCES}vpd pd 0 0
vmode mode_s 0 {setting.vddd * mode}
rmode mode_s mode 50
xfe vdda 0 inp inn reft refb ibias pd mode {outputs} {coarse} tusfold_fe
"""
    if loads:   # the 16 fine latches on the outputs, clock low (reset), as in the converter
        text += "".join(f"xfl{k} i{k}p i{k}n 0 fq{k} fqb{k} vdda 0 flatch\n" for k in range(16))
        text += ".ic " + " ".join(f"v(fq{k})=0 v(fqb{k})={{vdd}}" for k in range(16)) + "\n"
    return text + f"{analysis}\n.control\nrun\nwrdata {write} {' '.join(v for _, v in fe_nodes())}\n.endc\n"


def ramp_points(tail=RAMP_TAIL):
    """(time, x) corners of the ramp of runs b and c, and its stop: rest at RAMP_FROM, then SLOPE up to RAMP_TO,
    held for `tail`."""
    top = RAMP_HOLD + (RAMP_TO - RAMP_FROM) / SLOPE
    return [(0.0, RAMP_FROM), (RAMP_HOLD, RAMP_FROM), (top, RAMP_TO)], top + tail


def ramp_x(t):
    """The ramp's input position at times t."""
    points, _ = ramp_points()
    times, xs = zip(*points)
    return np.interp(t, times, xs)


def ramp_sources(tail=RAMP_TAIL):
    points, stop = ramp_points(tail)
    pwl = [" ".join(f"{t:.6g} {bench.x_volts(x)[side]:.6f}" for t, x in points) for side in (0, 1)]
    return f"vinp inp_s 0 pwl({pwl[0]})\nvinn inn_s 0 pwl({pwl[1]})", stop


TIMES = {}     # run name -> (ngspice CPU s, wall s) of the runs of this process
ANALYSIS = re.compile(r"Total analysis time \(seconds\)\s*=\s*([-+\d.eE]+)")


def timed_run(setting, name, title, body, header=None):
    """Run one deck (no encoder) in its folder and note its CPU time (ngspice's own, printed by rusage) and wall
    time in TIMES. Returns the log."""
    began = time.monotonic()
    body = body.replace("\n.endc\n", "\nrusage time\n.endc\n", 1)
    log = setting.run(name, setting.deck(title, body, header), cosim=False)
    found = ANALYSIS.findall(log)
    if not found:
        raise FitError(f"{name}: ngspice printed no analysis time, so the run did not finish its analysis")
    TIMES[name] = (float(found[-1]), time.monotonic() - began)
    return log


# ------------------------------------------------------------------------------------------ the runs

def run_sweep(setting, mode):
    """Run a: the DC sweep. Returns (x, signals)."""
    inputs = (f"vcm cm 0 {CM}\nvx xv 0 0\neinp inp_s cm xv 0 {LSB / 2}\neinn inn_s cm xv 0 {-LSB / 2}")
    name = f"fit_dc{bench.RATE[mode]}"
    body = fe_body(setting, mode, inputs, "", "sweep.txt", loads=False)
    body = body.replace("\nrun\n", f"\ndc vx {X_FROM - 64:.2f} {X_TO - 64:.2f} {X_STEP}\n")
    timed_run(setting, name, f"fit run a: DC sweep of the front end, MODE={mode}", body)
    sweep, columns = bench.read_columns(setting.folder / name / "sweep.txt", len(fe_nodes()), "the sweep")
    x = sweep + 64
    if x[0] > X_FROM + 1e-6 or x[-1] < X_TO - 1e-6 or np.any(np.diff(x) <= 0):
        raise FitError(f"{name}: the sweep covers {x[0]:.2f}..{x[-1]:.2f}, not {X_FROM}..{X_TO}")
    return x, fe_signals(columns)


def run_ramp(setting, mode):
    """Run b: the front end on the ramp. Returns (t, signals)."""
    inputs, stop = ramp_sources()
    name = f"fit_ramp{bench.RATE[mode]}"
    body = fe_body(setting, mode, inputs, f".tran 10p {stop:.6g} 0 {TMAX:.3g}", "ramp.txt", loads=True)
    timed_run(setting, name, f"fit run b: the front end on a {SLOPE * 1e-9:.2f} LSB/ns ramp, MODE={mode}", body)
    t, columns = bench.read_columns(setting.folder / name / "ramp.txt", len(fe_nodes()), "the ramp")
    if t[-1] < stop * 0.999:
        raise FitError(f"{name}: the run ends at {t[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    return t, fe_signals(columns)


def coarse_references(levels, prefix="ref"):
    """Each coarse reference as tusfold_fe wires it: RP_i and RN_i, (rp, rn) a pair in `levels` (V), each an ideal
    source behind COARSE_REF_OHM with the top netlist's 20 fF of wire; returns (lines, [(rp node, rn node)])."""
    lines, nodes = "", []
    for i, pair in enumerate(levels):
        for side, level in zip("pn", pair):
            node = f"{prefix}{i}{side}"
            lines += (f"v{node} {node}_s 0 {level:.6f}\nr{node} {node}_s {node} {COARSE_REF_OHM:g}\n"
                      f"xcw_{node} {node} 0 cparasitic c=20f\n")
        nodes.append((f"{prefix}{i}p", f"{prefix}{i}n"))
    return lines, nodes


def ideal_reference_levels():
    """(RP_i, RN_i) of the ideal ladder: taps T(2+2i) and T(20-2i), about the common mode."""
    r = (-8.0 + 16.0 * np.arange(10) - 64.0) * LSB
    return [(CM + v / 2, CM - v / 2) for v in r]


def bias_lines(setting, mode):
    """The bias cell as tusfold_fe wires it, IBIAS from the bench's source: VB, PDB and MODEB for the coarse preamps."""
    return (f"vmode mode_s 0 {setting.vddd * mode}\nrmode mode_s mode 50\nvpd pd 0 0\n"
            "iibias 0 ibias 10u\nribias ibias 0 1meg\ncibias ibias 0 2p\n"
            "xbias ibias mode pd pdb modeb vb vdda 0 bias\n")


def run_coarse(setting, mode):
    """Run c: the coarse path as tusfold_fe wires it (cdelay on the inputs behind 50 ohm, the ten coarse preamps on
    the ideal ladder's references, the bias cell, the top netlist's wires), each preamp's output loaded by a
    coarse latch (clock low: reset). A DC sweep of x over run a's range, then the ramp of run b held COARSE_TAIL
    at the top. Returns (x, the preamps' static outputs (points x 10), t, Vid at the sources, INPD - INND, the
    preamps' outputs on the ramp (times x 10))."""
    points, stop = ramp_points(COARSE_TAIL)
    pwl = " ".join(f"{t:.6g} {x - 64:.6f}" for t, x in points)
    lines, refs = coarse_references(ideal_reference_levels())
    preamps = "".join(f"xcp{i} inpd innd {rp} {rn} co{i}p co{i}n vb pdb modeb vdda 0 cpre\n"
                      f"xcw_co{i}p co{i}p 0 cparasitic c=20f\nxcw_co{i}n co{i}n 0 cparasitic c=20f\n"
                      f"xcl{i} co{i}p co{i}n 0 clq{i} clqb{i} vdda 0 flatch\n" for i, (rp, rn) in enumerate(refs))
    outputs = " ".join(f"v(co{i}p)-v(co{i}n)" for i in range(10))
    body = f"""
vvdda vdda 0 {{vdd}}
vcm cm 0 {CM}
vx xv 0 pwl({pwl})
einp inp_s cm xv 0 {LSB / 2}
einn inn_s cm xv 0 {-LSB / 2}
rinp inp_s inp 50
rinn inn_s inn 50
xcw_inp inp 0 cparasitic c=150f
xcw_inn inn 0 cparasitic c=150f
{bias_lines(setting, mode)}xcdl inp inn inpd innd mode vdda 0 cdelay
xcw_inpd inpd 0 cparasitic c=150f
xcw_innd innd 0 cparasitic c=150f
{lines}{preamps}.ic {' '.join(f'v(clq{i})=0 v(clqb{i})={{vdd}}' for i in range(10))}
.control
dc vx {X_FROM - 64:.2f} {X_TO - 64:.2f} {X_STEP}
wrdata cstatic.txt {outputs}
tran 10p {stop:.6g} 0 {TMAX:.3g}
wrdata coarse.txt v(inp_s)-v(inn_s) v(inpd)-v(innd) {outputs}
.endc
"""
    name = f"fit_cpath{bench.RATE[mode]}"
    timed_run(setting, name, f"fit run c: the coarse path (cdelay, ten coarse preamps, their latches) on the ramp, "
              f"MODE={mode}", body)
    sweep, static = bench.read_columns(setting.folder / name / "cstatic.txt", 10, "the coarse preamps' sweep")
    x = sweep + 64
    if x[0] > X_FROM + 1e-6 or x[-1] < X_TO - 1e-6 or np.any(np.diff(x) <= 0):
        raise FitError(f"{name}: the sweep covers {x[0]:.2f}..{x[-1]:.2f}, not {X_FROM}..{X_TO}")
    t, columns = bench.read_columns(setting.folder / name / "coarse.txt", 12, "the coarse path on the ramp")
    if t[-1] < stop * 0.999:
        raise FitError(f"{name}: the run ends at {t[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    return x, static, t, columns[:, 0], columns[:, 1], columns[:, 2:]


def clock_source(name, node, setting, period, first):
    return (f"v{name} {node}_s 0 pulse(0 {setting.vddd} {first:.6g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})\n"
            f"r{name} {node}_s {node} 50\n")


def run_clkgen(setting, mode):
    """Run d: clkgen loaded by its 26 latches (cells/flatch.sp: 16 on CLKF, 10 on CLKC, inputs held apart) and the
    top netlist's wires, CLK 0..vddd behind 50 ohm with 100 ps edges. Returns (clkf_ns, clkc_ns): from the CLK
    source's 50% rising crossing to CLKF's and CLKC's (half VDDA), the mean over the edges after the first."""
    period = bench.PERIOD[mode]
    stop = bench.T_PRE + (CLK_EDGES - 0.4) * period
    fine = "".join(f"xfl{k} fp fn clkf fq{k} fqb{k} vdda 0 flatch\n" for k in range(16))
    coarse = "".join(f"xcl{i} cp cn clkc clq{i} clqb{i} vdda 0 flatch\n" for i in range(10))
    held = ".ic " + " ".join([f"v(fq{k})=0 v(fqb{k})={{vdd}}" for k in range(16)]
                             + [f"v(clq{i})=0 v(clqb{i})={{vdd}}" for i in range(10)])
    body = f"""
vvdda vdda 0 {{vdd}}
{clock_source('clk', 'clk', setting, period, bench.T_PRE)}ven en_s 0 {setting.vddd}
ren en_s en 50
vpd pd_s 0 0
rpd pd_s pd 50
vmode mode_s 0 {setting.vddd * mode}
rmode mode_s mode 50
xclk clk en pd mode clkf clkc vdda 0 clkgen
xcw_clkf clkf 0 cparasitic c=100f
xcw_clkc clkc 0 cparasitic c=80f
vfp fp 0 1.01
vfn fn 0 0.99
vcp cp 0 0.97
vcn cn 0 0.95
{fine}{coarse}{held}
.tran 10p {stop:.6g} 0 {period / 100:.3g}
.control
run
wrdata clk.txt v(clk_s) v(clkf) v(clkc)
.endc
"""
    name = f"fit_clkgen{bench.RATE[mode]}"
    title = f"fit run d: clkgen with its latch loads, MODE={mode}"
    try:
        timed_run(setting, name, title, body)
    except sim.SimError as error:
        # with a mismatch header (tt, seed 2) the deck stopped on a time step too small at the CLK pin; it
        # runs again with reltol 1e-4, as run e's decks do (counted in run_retries)
        if "Timestep too small" not in str(error):
            raise
        RETRIES.append(name)
        timed_run(setting, name, title, body.replace("\n.tran", f"\n{LATCH_OPTIONS[1]}\n.tran", 1))
    t, columns = bench.read_columns(setting.folder / name / "clk.txt", 3, "the clocks")
    return clock_delays(t, columns[:, 0], columns[:, 1], columns[:, 2], setting.vddd, setting.vdd, CLK_EDGES)


def run_latch(setting, mode, kind, n, level):
    """Run e, one latch a deck: fine latch n (its input at the common mode `level`, behind the interpolator's
    output resistance), or coarse preamp n into its latch (cells/cpre.sp into cells/flatch.sp, the bias cell for
    its VB, PDB and MODEB, its inputs about 0.8 V behind the delay line's through arms, its references at
    `level` = (RP_n, RN_n) behind COARSE_REF_OHM, the top netlist's wires), clocked at the mode's rate by an
    ideal-edged source behind 50 ohm, finds the up and dn thresholds by successive approximation (sar_windows,
    sar_thresholds). Returns (up, dn) in V: for a fine latch of its input; for the coarse path of Vid referred
    to its preamp's own crossing, which a DC sweep of the same deck (the same mismatch draw) finds first
    (coarse_thresholds). One latch a deck: 10 coarse latches in one deck took 72 s of CPU, one alone 2 s (tt),
    each deck's time steps serving only its own latch. With mismatch each deck runs at a seed of its own,
    derived from the header's (instance_header)."""
    period = bench.PERIOD[mode]
    span, force = SAR_RANGE[kind], SAR_FORCE[kind]
    bits = SAR_BITS[kind]
    edges = sar_edges(period, bits)
    stop = edges[-1] + period
    text = "vvdda vdda 0 {vdd}\n" + clock_source("clk", "clk", setting, period, edges[0] - 50e-12)
    # selectors: s_j is 1 for the period about each edge m with m mod 4 = j (0 force low, 1 trial up,
    # 2 force high, 3 trial dn)
    for j in range(4):
        text += (f"vs{j} s{j} 0 pulse(0 1 {edges[0] + (j - 0.5) * period:.6g} 100p 100p {period - 100e-12:.6g} "
                 f"{4 * period:.6g})\n")
    # the search's two registers: 1 pF integrators moved by +-span x the window's share while the latch holds
    # a trial's decision, up after a 0 and down after a 1. Q reaches them as a 0/1 level through threshold
    # bridges (delays set: XSPICE's default is 1 ns): a source sensing Q itself took 15 Newton iterations a
    # time point in a fine latch's deck at MODE=0 (15 s against 4 s, tt)
    text += ("aqs [q] [dq] fit_bridge_in\naqa [dq] [qs] fit_bridge_out\n"
             ".model fit_bridge_in adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)\n"
             ".model fit_bridge_out dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=100e-12 t_fall=100e-12)\n")
    for side in ("up", "dn"):
        text += (f"vg{side} g{side} 0 pwl({sar_windows(edges, period, side, bits)})\n"
                 f"c{side} {side} 0 1p\nr{side} {side} 0 1e12\n"
                 f"b{side} 0 {side} i=1e-12*{span}*v(g{side})*(1-2*v(qs))\n")
    text += f"bu u 0 v=-{force}*v(s0)+v(up)*v(s1)+{force}*v(s2)+v(dn)*v(s3)\n"
    if kind == "fine":
        load = f"rppd w=1u l={INTERP_LOAD_L[mode]}"
        text += (f"bp sp 0 v={level:.6f}+0.5*v(u)\nbn sn 0 v={level:.6f}-0.5*v(u)\n"
                 f"xrp sp ip 0 {load}\nxrn sn in 0 {load}\n"
                 f"xcwp ip 0 cparasitic c=15f\nxcwn in 0 cparasitic c=15f\n"
                 f"xl ip in clk q qb vdda 0 flatch\n")
        sweep = ""
    else:
        # u rides on RP - RN; the DC sweep moves the input by dcx about it (u is 0 in DC: its selectors and
        # registers start at 0)
        r = level[0] - level[1]
        lines, ((rp, rn),) = coarse_references([level])
        text += (bias_lines(setting, mode) + "vdcx dcx 0 0\n"
                 f"bp sp 0 v={CM}+0.5*({r:.6f}+v(u)+v(dcx))\nbn sn 0 v={CM}-0.5*({r:.6f}+v(u)+v(dcx))\n"
                 "xrp sp ip 0 rppd w=1u l=6u\nxrn sn in 0 rppd w=1u l=6u\n"
                 "xcwp ip 0 cparasitic c=150f\nxcwn in 0 cparasitic c=150f\n"
                 f"{lines}xp ip in {rp} {rn} op on vb pdb modeb vdda 0 cpre\n"
                 "xcwop op 0 cparasitic c=20f\nxcwon on 0 cparasitic c=20f\n"
                 "xl op on clk q qb vdda 0 flatch\n")
        sweep = f"dc vdcx {-span:.6g} {span:.6g} {COARSE_SWEEP_STEP:.6g}\nwrdata preamp.txt v(op)-v(on)\n"
    text += ".ic v(q)=0 v(qb)={vdd} v(up)=0 v(dn)=0\n"
    text += (f"OPTIONS\n.control\n{sweep}tran 100p {stop:.6g} 0 TMAX\n"
             "wrdata latch.txt v(q) v(up) v(dn)\n.endc\n")
    name = f"fit_{kind}{n}_{bench.RATE[mode]}"
    title = (f"fit run e: {kind} latch {n}'s thresholds by successive approximation"
             f"{' (its preamp swept first)' if kind == 'coarse' else ''}, MODE={mode}")
    header = instance_header(setting, 1 + n + (16 if kind == "coarse" else 0))
    tries = list(zip((LATCH_OPTIONS[0], LATCH_OPTIONS[1], LATCH_OPTIONS[1]), LATCH_STEPS))
    for number, (options, step) in enumerate(tries):
        try:
            timed_run(setting, name, title, text.replace("OPTIONS", options).replace(
                "TMAX", f"{step * min(2e-9, period / 12):.3g}"), header=header)
            break
        except sim.SimError as error:
            if "Timestep too small" not in str(error) or number == len(tries) - 1:
                raise
            RETRIES.append(name)
    t, columns = bench.read_columns(setting.folder / name / "latch.txt", 3, "the latch's output")
    if t[-1] < stop * 0.999:
        raise FitError(f"{name}: the run ends before the last search step")
    levels = np.interp(edges + 0.45 * period, t, columns[:, 0])
    try:
        decided = measure.bits(levels[:, None], setting.vdd, 1)[:, 0]
    except ValueError as error:
        raise FitError(f"{name}: {error}") from None
    up, dn = sar_thresholds(decided, span, bits)
    registers = columns[-1, 1:]
    if np.max(np.abs(registers - (up, dn))) > span / 2 ** (bits + 1):
        raise FitError(f"{name}: the registers end at {registers * 1e3} mV, not at {np.array([up, dn]) * 1e3} mV "
                       "that the decisions give")
    if kind == "fine":
        return up, dn
    u, out = bench.read_columns(setting.folder / name / "preamp.txt", 1, "the preamp's sweep")
    return coarse_thresholds(u, out[:, 0], up, dn, f"{name}: the preamp's sweep")


def coarse_thresholds(u, out, up, dn, what):
    """(up, dn) of a coarse deck referred to its preamp's crossing: the search's thresholds (of u = Vid - (RP - RN))
    less the u at which the preamp's swept output out(u) rises through zero (preamp_crossing). Near the crossing
    the preamp's output divided by its gain is Vid less the crossing, which the model's coarse latch compares with
    these thresholds."""
    crossing = preamp_crossing(u, out, what)
    return up - crossing, dn - crossing


SEED = re.compile(r"^(\s*\.options?\s+seed\s*=\s*)(\d+)", re.M | re.I)


def instance_header(setting, instance):
    """The header of a deck that holds one instance of a repeated cell: with mismatch, at the seed
    101 x (the header's seed) + instance, so that each instance has a draw of its own (decks of one
    instance at one seed would all draw alike); without mismatch the header as it is."""
    if not setting.mismatch:
        return setting.header
    found = SEED.search(setting.header)
    if not found:
        raise FitError("the header has _mismatch libraries but no '.option seed=N'")
    return SEED.sub(lambda m: f"{m.group(1)}{101 * int(m.group(2)) + instance}", setting.header, count=1)


def sar_edges(period, bits):
    """The 50% times of the clock edges of run e: 4 a search step (force low, trial up, force high, trial dn),
    `bits` steps, the first edge a period after the start."""
    return period + 50e-12 + np.arange(4 * bits) * period


def sar_windows(edges, period, side, bits):
    """pwl points of the register updates of one side ('up' after each trial up, 'dn' after each trial dn): in
    step b a trapezoid from 0.6 to 0.9 of the period after the trial, whose integral is 2^-(b+1) (a share of
    the search's half range)."""
    first = 1 if side == "up" else 3
    points = [(0.0, 0.0)]
    for b in range(bits):
        start = edges[4 * b + first] + 0.6 * period
        end = edges[4 * b + first] + 0.9 * period
        level = 2.0 ** -(b + 1) / (end - start - SAR_EDGE)
        points += [(start, 0.0), (start + SAR_EDGE, level), (end - SAR_EDGE, level), (end, 0.0)]
    return " ".join(f"{t:.9g} {v:.9g}" for t, v in points)


def sar_thresholds(decisions, span, bits):
    """(up, dn) of one latch from its decisions at the 4 x bits edges of run e (force low, trial up, force
    high, trial dn, a step): each register starts at 0 and moves by span 2^-(b+1) after trial b, up where the
    latch decided 0 and down where it decided 1; the threshold is where the register ends, within span
    2^-bits. A forced decision that did not come, or a register at the end of its range (the threshold lies
    outside), is an error."""
    decisions = np.asarray(decisions)
    if decisions.shape != (4 * bits,) or not np.all((decisions == 0) | (decisions == 1)):
        raise FitError(f"{4 * bits} decisions of 0 or 1 are needed")
    steps = decisions.reshape(bits, 4)
    if steps[:, 0].any() or not steps[:, 2].all():
        raise FitError("a forced decision did not come: the forcing input is too small for this latch")
    found = []
    for trials in (steps[:, 1], steps[:, 3]):
        register = 0.0
        for b, decided in enumerate(trials):
            register += span * 2.0 ** -(b + 1) * (-1 if decided else 1)
        if abs(register) > span * (1 - 2.0 ** -(bits - 1)):
            raise FitError(f"a threshold lies at the end of the search's range (+-{span * 1e3:.0f} mV) or beyond")
        found.append(register)
    return tuple(found)


# ---------------------------------------------------------------------------------- measurements

def worst_abs(values):
    """The largest |value| (a figure's worst, of either sign); empty or not finite is an error."""
    values = _finite(values, "the values whose worst is picked")
    return float(np.max(np.abs(values)))


def rising_crossings(t, v, level):
    """Times at which v rises through level (linear interpolation between points)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    at = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[at] + (level - v[at]) * (t[at + 1] - t[at]) / (v[at + 1] - v[at])


def clock_delays(t, clk, clkf, clkc, vddd, vdda, edges):
    """(clkf_ns, clkc_ns): mean delay from CLK's 50% rising crossings (of vddd) to the next CLKF and CLKC
    50% rising crossings (of vdda), over edges 1..edges-1 (edge 0, the first after rest, is left out). A
    missing edge is an error."""
    if not (len(t) == len(clk) == len(clkf) == len(clkc) and len(t) > 2) or not np.all(np.diff(t) > 0):
        raise FitError("the clock waveforms are not one rising time axis with three signals")
    source = rising_crossings(t, clk, vddd / 2)
    if source.size < edges:
        raise FitError(f"CLK rose {source.size} times where {edges} edges were driven")
    found = []
    for signal in (clkf, clkc):
        out = rising_crossings(t, signal, vdda / 2)
        delays = []
        for edge in source[1:edges]:
            after = out[out > edge]
            if after.size == 0 or (after[0] - edge) > 0.5 * (source[1] - source[0]):
                raise FitError(f"no clock edge follows the CLK edge at {edge * 1e9:.2f} ns within half a period")
            delays.append(after[0] - edge)
        found.append(float(np.mean(delays)) * 1e9)
    return tuple(found)


def signal_crossings(t, v):
    """(times, directions) of the zero crossings of v(t), linearly interpolated; direction +1 rising, -1 falling."""
    v = np.asarray(v, dtype=float)
    positive = v >= 0
    at = np.nonzero(positive[1:] != positive[:-1])[0]
    times = t[at] - v[at] * (t[at + 1] - t[at]) / (v[at + 1] - v[at])
    return times, np.where(v[at + 1] > v[at], 1, -1)


def static_crossings(x, v, span=RANGE):
    """(positions, directions) of each column's zero crossings of v(x) within span: a list a column."""
    found = []
    for column in np.asarray(v, dtype=float).T:
        where, sign = signal_crossings(np.asarray(x, dtype=float), column)
        inside = (where >= span[0]) & (where <= span[1])
        found.append((where[inside], sign[inside]))
    return found


def matched_lags(static, x_time, t_model, v_model, expected, t_tr, v_tr, window):
    """Each static crossing (positions and directions a column, from static_crossings) as an event of the
    model's transient (its same-direction crossing nearest x_time(position) + expected) and of the transistor's
    (its same-direction crossing nearest the model's): the list of (transistor - model) times. A crossing with
    no counterpart within `window` is lost: an error."""
    lags = []
    for n, (positions, signs) in enumerate(static):
        tm, sm = signal_crossings(t_model, v_model[:, n])
        tt, st = signal_crossings(t_tr, v_tr[:, n])
        for position, sign in zip(positions, signs):
            at = x_time(position) + expected
            own, other = tm[sm == sign], tt[st == sign]
            if own.size == 0 or other.size == 0:
                raise FitError(f"column {n}: the crossing at x = {position:.2f} is lost in the transient")
            model = own[np.argmin(np.abs(own - at))]
            transistor = other[np.argmin(np.abs(other - model))]
            if abs(model - at) > window or abs(transistor - model) > window:
                raise FitError(f"column {n}: the crossing at x = {position:.2f} has no counterpart within "
                               f"{window * 1e9:.1f} ns (model {(model - at) * 1e9:.2f} ns from its expected time, "
                               f"transistor {(transistor - model) * 1e9:.2f} ns from the model)")
            lags.append(transistor - model)
    return np.array(lags)


# ------------------------------------------------------------------------------------ block fits

def _finite(array, name, shape=None):
    if array is None:
        raise FitError(f"{name} is missing")
    try:
        array = np.asarray(array, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name} holds something that is not a number") from None
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise FitError(f"{name} is empty or holds a value that is not finite")
    if shape is not None and (array.ndim != len(shape) or any(s is not None and s != a for s, a in zip(shape, array.shape))):
        raise FitError(f"{name} has shape {array.shape}, not {shape}")
    return array


def _solve(residual, start, bounds, what, **options):
    """scipy.optimize.least_squares that raises when it did not converge."""
    result = optimize.least_squares(residual, start, bounds=bounds, x_scale="jac", **options)
    if not result.success or result.status <= 0:
        raise FitError(f"{what}: the fit did not converge ({result.message})")
    return result


def fit_ladder(taps, refs):
    """(lad_d, cref) from the tap voltages (points x 23) and the coarse references R_iP - R_iN (points x 10):
    the median over the points of D_k = T_k - T_(22-k), and cref_i = D_(2+2i), which must equal the
    references measured at the ports."""
    taps = _finite(taps, "the tap voltages", (None, 23))
    refs = _finite(refs, "the coarse references", (None, 10))
    d = np.median(model_eq.tap_differences(taps), axis=0)
    if np.any(np.diff(d) <= 0):
        raise FitError("the tap differences do not rise from tap to tap")
    cref = d[2 + 2 * np.arange(10)]
    off = np.median(refs, axis=0) - cref
    if np.any(np.abs(off) > REF_TOLERANCE):
        raise FitError(f"a coarse reference differs from its taps by {1e3 * off[np.argmax(np.abs(off))]:.2f} mV")
    return d, cref


COARSE_SLOPE_SPAN = 2 * LSB    # a coarse preamp's gain: the slope at its crossing of a cubic through its points this near it
COARSE_WINDOW = 16 * LSB       # a coarse preamp's residual: rms over the points this near its crossing (the encoder's window)


def preamp_crossing(x, y, what):
    """The x at which y(x) rises through zero, linearly interpolated: it must do so exactly once and never fall
    through zero."""
    x = _finite(x, f"{what}: the input", (None,))
    y = _finite(y, f"{what}: the output", (x.size,))
    if x.size < 3 or np.any(np.diff(x) <= 0):
        raise FitError(f"{what}: the input must rise from point to point")
    rising = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    falling = np.nonzero((y[:-1] >= 0) & (y[1:] < 0))[0]
    if rising.size != 1 or falling.size:
        raise FitError(f"{what}: the output rises through zero {rising.size} times and falls {falling.size} times, "
                       "not once and never")
    n = rising[0]
    return float(x[n] - y[n] * (x[n + 1] - x[n]) / (y[n + 1] - y[n]))


def fit_cpre_curve(vid, co, what):
    """(crossing, g, a) of one coarse preamp's static output CO(Vid) as CO = a tanh(g (Vid - crossing) / a): the
    crossing where CO rises through zero (preamp_crossing), g the slope there of a cubic through the points
    within COARSE_SLOPE_SPAN of it, a by least squares over every point; and the rms residual referred to the
    input (V), over the points within COARSE_WINDOW of the crossing."""
    vid = _finite(vid, f"{what}: Vid", (None,))
    co = _finite(co, f"{what}: the output", (vid.size,))
    crossing = preamp_crossing(vid, co, what)
    near = np.abs(vid - crossing) <= COARSE_SLOPE_SPAN
    if near.sum() < 6:
        raise FitError(f"{what}: fewer than 6 points within {COARSE_SLOPE_SPAN * 1e3:.1f} mV of the crossing")
    g = float(np.polyfit(vid[near] - crossing, co[near], 3)[-2])     # the linear term beside the curvature
    if not g > 0:
        raise FitError(f"{what}: the output does not rise with the input at its crossing")
    peak = float(np.max(np.abs(co)))
    result = _solve(lambda t: t[0] * np.tanh(g * (vid - crossing) / t[0]) - co, [peak],
                    ([0.5 * peak], [20 * peak]), what)
    window = np.abs(vid - crossing) <= COARSE_WINDOW
    return (crossing, g, float(result.x[0])), float(np.sqrt(np.mean(result.fun[window] ** 2))) / g


def fit_cpre(vid, co, cref):
    """cp_a, cp_g, cp_o (10 each) of the coarse preamps CO_i = a_i tanh(g_i (Vid - R_i - o_i) / a_i) from a DC
    sweep (Vid, CO: points x 10) and the references R_i (cref): o_i is the crossing less R_i. Returns (params,
    the rms residuals referred to the input (V), one a preamp)."""
    vid = _finite(vid, "Vid", (None,))
    co = _finite(co, "the coarse preamps' outputs", (vid.size, 10))
    cref = _finite(cref, "the coarse references", (10,))
    found = [fit_cpre_curve(vid, co[:, i], f"coarse preamp {i}") for i in range(10)]
    crossing, g, a = (np.array([f[0][n] for f in found]) for n in range(3))
    return {"cp_a": a, "cp_g": g, "cp_o": crossing - cref}, np.array([f[1] for f in found])


# End cells: (cell, its crossing's offset from its reference tap in LSB) as cells/core.sp places them.
END_OFFSETS = {23: -16.0, 24: -8.0, 25: 8.0, 26: 16.0}


def fit_psum(vid, p, lad_d):
    """The preamp cells' A, w, o (27) and the P sums' b (8) from the DC sweep: Vid (points), P (points x 8)
    and the tap differences. Each P sum is fitted alone on its cells: tap cells' o within +-8 LSB of their
    reference D_k; end cells' o within 16 LSB of where cells/core.sp places them and their A and w tied to
    the mean of the fold's tap cells that cross inside the sweep (only their tails reach it). Returns
    ({'pre_a', 'pre_w', 'pre_o', 'psum_b'}, rms residual (V) a fold)."""
    vid = _finite(vid, "Vid", (None,))
    p = _finite(p, "the P sums", (vid.size, 8))
    lad_d = _finite(lad_d, "the tap differences", (23,))
    if np.any(np.diff(vid) <= 0):
        raise FitError("Vid must rise from point to point")
    a, w, o = np.zeros(27), np.zeros(27), np.zeros(27)
    b, rms = np.zeros(8), np.zeros(8)
    inside = lambda j: vid[0] < lad_d[model_eq.REF_OF[j]] < vid[-1]
    for i in range(8):
        cells = [j for j in range(27) if model_eq.FOLD_OF[j] == i]
        taps = [j for j in cells if j < 23]
        ends = [j for j in cells if j >= 23]
        swing = (p[:, i].max() - p[:, i].min()) / 2
        a0, w0 = max(swing / 1.8, 1e-3), 16 * LSB
        # parameters: per tap cell (a, w, o), per end cell o, then b; end cells' a and w are the mean of the
        # tap cells that cross inside the sweep
        start = [v for j in taps for v in (a0, w0, 0.0)] + [END_OFFSETS[j] * LSB for j in ends] + [float(np.mean(p[:, i]))]
        low = [v for j in taps for v in (0.1 * a0, 2 * LSB, -8 * LSB)] + [(END_OFFSETS[j] - 16) * LSB for j in ends] + [-1.0]
        high = [v for j in taps for v in (10 * a0, 64 * LSB, 8 * LSB)] + [(END_OFFSETS[j] + 16) * LSB for j in ends] + [1.0]
        ref = [j for j in taps if inside(j)] or taps

        def unpack(theta):
            aa, ww, oo = {}, {}, {}
            for n, j in enumerate(taps):
                aa[j], ww[j], oo[j] = theta[3 * n:3 * n + 3]
            for n, j in enumerate(ends):
                aa[j] = np.mean([aa[r] for r in ref])
                ww[j] = np.mean([ww[r] for r in ref])
                oo[j] = theta[3 * len(taps) + n]
            return aa, ww, oo, theta[-1]

        def model(theta):
            aa, ww, oo, bb = unpack(theta)
            out = np.full(vid.shape, bb)
            for j in cells:
                out += model_eq.SIGN_OF[j] * model_eq.preamp(vid, aa[j], ww[j], oo[j], lad_d[model_eq.REF_OF[j]])[:, 0]
            return out

        result = _solve(lambda theta: model(theta) - p[:, i], np.array(start), (low, high), f"P sum {i}")
        aa, ww, oo, b[i] = unpack(result.x)
        for j in cells:
            a[j], w[j], o[j] = aa[j], ww[j], oo[j]
        rms[i] = np.sqrt(np.mean(result.fun ** 2))
    return {"pre_a": a, "pre_w": w, "pre_o": o, "psum_b": b}, rms


def fit_tanh(u, y, what):
    """(a, o, v, b) of y = a tanh((u - o) / v) + b, a > 0, and the rms residual."""
    u = _finite(u, f"{what}: the input", (None,))
    y = _finite(y, f"{what}: the output", (u.size,))
    if u.size < 8:
        raise FitError(f"{what}: too few points")
    order = np.argsort(u)
    u, y = u[order], y[order]
    a0 = (y.max() - y.min()) / 2
    b0 = (y.max() + y.min()) / 2
    o0 = float(np.interp(b0, y, u)) if np.all(np.diff(y) > 0) else float(np.median(u))
    near = np.abs(y - b0) < 0.5 * a0
    gain = np.polyfit(u[near], y[near], 1)[0] if near.sum() >= 2 else a0 / np.ptp(u)
    if not gain > 0:
        raise FitError(f"{what}: the output does not rise with the input")
    v0 = a0 / gain
    scale = np.ptp(u)
    result = _solve(lambda t: t[0] * np.tanh((u - t[1]) / t[2]) + t[3] - y, [a0, o0, v0, b0],
                    ([1e-6, u.min() - scale, 1e-4 * scale, -10.0], [10.0, u.max() + scale, 10 * scale, 10.0]), what)
    return tuple(float(v) for v in result.x), float(np.sqrt(np.mean(result.fun ** 2)))


def fit_pamp(p, q):
    """pamp_a, pamp_o, pamp_v, pamp_b (8 each) of Q_i = a tanh((P_i - o) / v) + b, and the rms residuals."""
    p = _finite(p, "the P sums", (None, 8))
    q = _finite(q, "the P amplifiers' outputs", p.shape)
    found = [fit_tanh(p[:, i], q[:, i], f"P amplifier {i}") for i in range(8)]
    params = np.array([f[0] for f in found])
    return {f"pamp_{n}": params[:, c] for c, n in enumerate("aovb")}, np.array([f[1] for f in found])


def fit_evenfold(qa, qb, g, what):
    """(a, oa, ob, v, b) of G = a E(Qa - oa, Qb - ob; v) + b, and the rms residual."""
    qa = _finite(qa, f"{what}: input A", (None,))
    qb = _finite(qb, f"{what}: input B", (qa.size,))
    g = _finite(g, f"{what}: the output", (qa.size,))
    a0, b0 = (g.max() - g.min()) / 2, (g.max() + g.min()) / 2
    span = max(np.ptp(qa), np.ptp(qb))
    if not span > 0:
        raise FitError(f"{what}: the inputs do not move")
    start = [a0, 0.0, 0.0, span / 8, b0]
    low = [1e-6, -span / 2, -span / 2, span * 1e-3, -10.0]
    high = [10.0, span / 2, span / 2, 10 * span, 10.0]
    result = _solve(lambda t: t[0] * model_eq.evenfold(qa - t[1], qb - t[2], t[3]) + t[4] - g, start, (low, high), what)
    return tuple(float(v) for v in result.x), float(np.sqrt(np.mean(result.fun ** 2)))


def fit_ef1(q, g):
    """ef1_a, ef1_oa, ef1_ob, ef1_v, ef1_b (4 each) from Q (points x 8) and G (points x 4), and the rms residuals."""
    q = _finite(q, "the P amplifiers' outputs", (None, 8))
    g = _finite(g, "EF1's outputs", (q.shape[0], 4))
    found = [fit_evenfold(q[:, e], q[:, e + 4], g[:, e], f"EF1 {e}") for e in range(4)]
    params = np.array([f[0] for f in found])
    return ({f"ef1_{n}": params[:, c] for c, n in enumerate(("a", "oa", "ob", "v", "b"))},
            np.array([f[1] for f in found]))


def crossing_weights(i_out, width=0.1):
    """Weights of the interpolator fit: 1 at a zero crossing of each output, falling off as a Gaussian of
    |I_k| over `width` of its largest |I_k|, on a floor of 0.05 that keeps the shape between crossings."""
    i_out = np.asarray(i_out, dtype=float)
    scale = width * np.max(np.abs(i_out), axis=0)
    return 0.05 + np.exp(-0.5 * (i_out / scale) ** 2)


def interp_weights(f, i_out, weights):
    """c, s, b (16 each) of I_k = c_k F_0 + s_k F_1 + b_k by weighted linear least squares, and the weighted residuals."""
    basis = np.column_stack([f[:, 0], f[:, 1], np.ones(f.shape[0])])
    c, s, b = np.zeros(16), np.zeros(16), np.zeros(16)
    residuals = np.zeros_like(i_out)
    for k in range(i_out.shape[1]):
        sw = np.sqrt(weights[:, k])
        coef, *_ = np.linalg.lstsq(basis * sw[:, None], i_out[:, k] * sw, rcond=None)
        c[k], s[k], b[k] = coef
        residuals[:, k] = (basis @ coef - i_out[:, k]) * sw
    return c, s, b, residuals


def fit_interp(g, i_out, weights=None):
    """ef2_oa, ef2_ob, ef2_v (2 each) and int_c, int_s, int_b (16 each) from G (points x 4) and I (points x 16),
    weighted towards the zero crossings of I. For given EF2 parameters c, s and b are linear (solved inside);
    the EF2 parameters are fitted around that. Returns (params, weighted rms residual)."""
    g = _finite(g, "the G inputs of the interpolator", (None, 4))
    i_out = _finite(i_out, "the interpolator's outputs", (g.shape[0], 16))
    weights = crossing_weights(i_out) if weights is None else _finite(weights, "the weights", i_out.shape)
    span = float(np.max(np.ptp(g, axis=0)))
    if not span > 0:
        raise FitError("the interpolator's inputs do not move")

    def residual(theta):
        f = model_eq.ef2(g, theta[0:2], theta[2:4], theta[4:6])
        return interp_weights(f, i_out, weights)[3].ravel()

    start = [0.0, 0.0, 0.0, 0.0, span / 8, span / 8]
    low = [-span / 2] * 4 + [span * 1e-3] * 2
    high = [span / 2] * 4 + [10 * span] * 2
    result = _solve(residual, start, (low, high), "EF2 and the interpolation")
    theta = result.x
    f = model_eq.ef2(g, theta[0:2], theta[2:4], theta[4:6])
    c, s, b, res = interp_weights(f, i_out, weights)
    params = {"ef2_oa": theta[0:2], "ef2_ob": theta[2:4], "ef2_v": theta[4:6], "int_c": c, "int_s": s, "int_b": b}
    return params, float(np.sqrt(np.mean(res ** 2)))


def flat(groups):
    """{name_n: value} from {prefix: array}."""
    return {f"{prefix}_{n}": float(v) for prefix, values in groups.items() for n, v in enumerate(np.atleast_1d(values))}


def fine_crossings(x, i_out):
    """The 129 fine crossings (measure.crossings) of outputs I(x); a lost one is an error."""
    found, _ = measure.crossings(x, i_out)
    if np.any(np.isnan(found)):
        lost = measure.ideal_crossings()[np.isnan(found)]
        raise FitError(f"{lost.size} fine crossings are lost (the first near x = {lost[0]:.0f})")
    return found


def chain_errors(x, params, reference):
    """Fine crossings of the numpy chain from x alone against `reference` (the transistor's): model - reference (LSB)."""
    return fine_crossings(x, model_eq.static_chain(x, params)["i"]) - reference


def refine_interp(x, params, reference):
    """Every parameter of EF2 and the interpolation refined on the end-to-end crossings: the chain's fine
    crossings from x alone against `reference` (the transistor's), by least squares. Returns the params."""
    params = dict(params)
    g = model_eq.static_chain(x, params)["g"]

    def unpack(theta):
        out = dict(params)
        out.update(flat({"ef2_oa": theta[0:2], "ef2_ob": theta[2:4], "ef2_v": theta[4:6],
                         "int_c": theta[6:22], "int_s": theta[22:38], "int_b": theta[38:54]}))
        return out

    def residual(theta):
        chain = model_eq.interp(model_eq.ef2(g, theta[0:2], theta[2:4], theta[4:6]), theta[6:22], theta[22:38], theta[38:54])
        found, _ = measure.crossings(x, chain)
        return np.where(np.isnan(found), 8.0, found - reference)

    theta = np.concatenate([model_eq.vector(params, n) for n in ("ef2_oa", "ef2_ob", "ef2_v", "int_c", "int_s", "int_b")])
    result = optimize.least_squares(residual, theta, x_scale="jac", diff_step=1e-4)
    if not result.success:
        raise FitError(f"the refinement on the end-to-end crossings did not converge ({result.message})")
    return unpack(result.x)


# ----------------------------------------------------------------------------------------- lags

def fit_lag(stage_input, stage_function, static, x_time, t_model, dt, expected, t_tr, v_tr, what, window=6e-9):
    """The tau (s) of one stage's lag: the model's stage (stage_function of its lagged input, then a lag at the
    model's step dt) crosses zero as late as the transistor, in the mean over the static crossings in `static`
    (from static_crossings). `expected` is the model's delay ahead of this stage. Returns (tau, the crossings'
    lags transistor - model at that tau (s, matched_lags), the stage's lagged output)."""
    static_out = stage_function(stage_input)

    def mean_lag(tau):
        v = model_eq.lag(static_out, dt, tau)
        return float(np.mean(matched_lags(static, x_time, t_model, v, expected + tau + dt, t_tr, v_tr, window)))

    # bracket: taus rising until the model lags more than the transistor (a tau far beyond the stage's own
    # would lose the pairing of crossings, so the bracket grows step by step)
    low, at_low = 0.0, mean_lag(0.0)
    if at_low < 0:
        raise FitError(f"{what}: the model is {-at_low * 1e12:.0f} ps late without a lag of its own")
    for high in TAU_STEPS:
        if mean_lag(high) < 0:
            break
        low = high
    else:
        raise FitError(f"{what}: the transistor lags more than a tau of {TAU_STEPS[-1] * 1e9:.0f} ns gives")
    tau = optimize.brentq(mean_lag, low, high, xtol=1e-13)
    v = model_eq.lag(static_out, dt, tau)
    return tau, matched_lags(static, x_time, t_model, v, expected + tau + dt, t_tr, v_tr, window), v


CELL_ROUNDS = 20               # the preamp cells' delay fit: rounds at most
CELL_TOLERANCE = 0.5e-12       # s: it ends when every P crossing of the model lies this near the transistors'
P_GRID = 0.05                  # LSB: the static P sums' grid on which their crossings over the ramp are found


def cell_positions():
    """Where cells/core.sp places each of the 27 preamp cells' crossings (x, LSB): tap cell k at -24 + 8k, end cell j
    END_OFFSETS[j] beyond its reference tap's place (-40, -32, 160, 168)."""
    taps = -24.0 + 8.0 * np.arange(23)
    return np.concatenate([taps, [taps[model_eq.REF_OF[j]] + END_OFFSETS[j] for j in range(23, 27)]])


def crossing_cells(static):
    """The tap cell of each P crossing in `static` (static_crossings of the 8 P sums), in matched_lags' order: the
    tap cell of that P sum placed nearest (cell_positions), within 4 LSB. A crossing with no tap cell of its P sum
    there, or a cell that crosses twice, is an error."""
    places = cell_positions()[:23]
    cells = []
    for n, (positions, _) in enumerate(static):
        for position in positions:
            k = int(np.argmin(np.abs(places - position)))
            if model_eq.FOLD_OF[k] != n or abs(places[k] - position) > 4.0:
                raise FitError(f"P{n}'s crossing at x = {position:.2f} belongs to no tap cell of P{n}")
            cells.append(k)
    if not cells or len(set(cells)) != len(cells):
        raise FitError("the P sums cross nowhere in the ramp, or a tap cell's crossing is found twice")
    return np.array(cells)


def spread_delays(fitted):
    """The 27 cells' delays from {cell: delay} of the fitted cells: every other cell takes the delay of the fitted
    cell placed nearest its own place (cell_positions; the lower one of two as near)."""
    if not fitted:
        raise FitError("no preamp cell's delay was fitted")
    places = cell_positions()
    cells = np.array(sorted(fitted))
    nearest = cells[np.argmin(np.abs(places[:, None] - places[cells][None, :]), axis=1)]
    return np.array([float(fitted[k]) for k in nearest])


def fit_cell_delays(params, vid, t_model, x_time, dt, t_tr, p_tr):
    """The preamp cells' input delays (pre_d, ns, 27) and the P lag tau_p (s) on run b's ramp (t_tr, p_tr the
    transistors' P sums; vid the ramp's source on the model's grid t_model of step dt). Every P crossing within the
    ramp (from the model's static P sums) belongs to one tap cell (crossing_cells), and that cell's delay moves the
    model's crossing by itself. The rounds alternate tau_p (fit_lag: the model's P crossings as late as the
    transistors' in the mean) and the cells' delays (each fitted cell's moved by its crossing's lag, transistor -
    model, then all less the least, so the fastest cell has none) until every crossing lies within CELL_TOLERANCE
    of the transistors'. tau_p thus holds the fastest cell's P delay, common to all, and d_k what cell k adds to
    it, so the two do not trade. Cells with no crossing in the ramp take their nearest fitted neighbour's delay
    (spread_delays). Returns (pre_d in ns, tau_p, the lags (s) of the first round, without delays, and of the last,
    the P sums' lagged output)."""
    xs = np.arange(RAMP_FROM, RAMP_TO + P_GRID / 2, P_GRID)
    static = static_crossings(xs, model_eq.static_chain(xs, params)["p"], (RAMP_FROM, RAMP_TO))
    cells = crossing_cells(static)
    d = np.zeros(model_eq.PREAMPS)
    undelayed = None
    for _ in range(CELL_ROUNDS):
        trial = dict(params, **flat({"pre_d": d}))
        tau, lags, p = fit_lag(vid, lambda u: model_eq.stage_p(u, trial, dt), static, x_time, t_model, dt, 0.0,
                               t_tr, p_tr, "the lag of stage P")
        undelayed = lags if undelayed is None else undelayed
        if np.max(np.abs(lags)) <= CELL_TOLERANCE:
            return d, tau, undelayed, lags, p
        moved = d[cells] + lags * 1e9
        d = spread_delays(dict(zip(cells.tolist(), moved - moved.min())))
    raise FitError(f"the preamp cells' delays leave a P crossing {worst_abs(lags) * 1e12:.1f} ps from the "
                   f"transistors' after {CELL_ROUNDS} rounds")


def fit_lags(params, x_sweep, i_sweep, t_tr, signals, dt, cell_delays=True):
    """The chain's timing on the ramp of run b (t_tr, signals), stage by stage, the model's input the ramp's source
    on a grid of step dt: with cell_delays the preamp cells' input delays and tau_p (fit_cell_delays), without them
    every delay 0 and tau_p alone (fit_lag on the P crossings in RANGE); then tau_q, tau_g and tau_i (fit_lag on
    the crossings in RANGE). Returns ({'pre_d_j' and 'tau_X_ns': value}, {stage: the lags transistor - model (s)
    of its crossings at the fitted timing, and 'p_undelayed': the P crossings' lags without the delays}, and the
    fine-path delays (ns) of the transistor and of the model: from the ramp's passing each static fine crossing
    (the transistor's from its sweep x_sweep, i_sweep; the model's from its static chain) to the output's
    crossing."""
    t_tr = _finite(t_tr, "run b's times", (None,))
    if np.any(np.diff(t_tr) <= 0):
        raise FitError("run b's times must rise from point to point")
    if signals is None:
        raise FitError("run b's signals are missing")
    signals = {name: _finite(signals.get(name), f"run b's {name.upper()}", (t_tr.size, count))
               for name, count in (("p", 8), ("q", 8), ("g", 4), ("i", 16))}
    _, stop = ramp_points()
    t_model = np.arange(0.0, stop, dt)
    vid = model_eq.vid_of(ramp_x(t_model))
    x_time = lambda x: RAMP_HOLD + (np.asarray(x) - RAMP_FROM) / SLOPE
    static = model_eq.static_chain(x_sweep, params)
    lags = {}
    if cell_delays:
        d, tau, lags["p_undelayed"], lags["p"], u = fit_cell_delays(params, vid, t_model, x_time, dt, t_tr,
                                                                     signals["p"])
        expected = tau + dt + float(np.mean(d)) * 1e-9
    else:
        d = np.zeros(model_eq.PREAMPS)
        trial = dict(params, **flat({"pre_d": d}))
        tau, lags["p"], u = fit_lag(vid, lambda v: model_eq.stage_p(v, trial, dt),
                                    static_crossings(x_sweep, static["p"]), x_time, t_model, dt, 0.0, t_tr,
                                    signals["p"], "the lag of stage P")
        lags["p_undelayed"] = lags["p"]
        expected = tau + dt
    timing = {**flat({"pre_d": d}), "tau_p_ns": tau * 1e9}
    stages = [("q", lambda v: model_eq.stage_q(v, params)), ("g", lambda v: model_eq.stage_g(v, params)),
              ("i", lambda v: model_eq.stage_i(v, params))]
    for name, function in stages:
        tau, lags[name], u = fit_lag(u, function, static_crossings(x_sweep, static[name]), x_time, t_model, dt,
                                     expected, t_tr, signals[name], f"the lag of stage {name.upper()}")
        timing[f"tau_{name}_ns"] = tau * 1e9
        expected += tau + dt
    # fine-path delay: from the ramp's passing each fine crossing (static, from the sweep) to the output's crossing
    delay_model = fine_delay(x_time, t_model, u, x_sweep, static["i"], expected)
    delay_tr = fine_delay(x_time, t_tr, signals["i"], x_sweep, i_sweep, delay_model * 1e-9)
    return timing, lags, delay_tr, delay_model


def fine_delay(x_time, t, outputs, x_sweep, i_sweep, guess):
    """Mean delay (ns) from the ramp's passing each static fine crossing (of outputs i_sweep over x_sweep) to
    the output's crossing of the same direction nearest `guess` (s) after it, on the ramp (t, outputs)."""
    crossings, signs = measure.crossings(x_sweep, i_sweep)
    if np.any(np.isnan(crossings)):
        raise FitError("a static fine crossing is lost")
    delays = []
    for position, sign, k in zip(crossings, signs, measure.ideal_crossings().astype(int) % 16):
        times, directions = signal_crossings(t, outputs[:, k])
        times = times[directions == sign]
        if times.size == 0:
            raise FitError(f"output {k}: the crossing at x = {position:.2f} is lost on the ramp")
        event = times[np.argmin(np.abs(times - x_time(position) - guess))]
        if abs(event - x_time(position) - guess) > 6e-9:
            raise FitError(f"output {k}: no crossing near x = {position:.2f} on the ramp within 6 ns of its expected time")
        delays.append(event - x_time(position))
    return float(np.mean(delays)) * 1e9


SETTLED = 2 * LSB              # run c: INPD - INND within this of the input at the end of the tail


def fit_cdelay(t, vid_source, vd, dt):
    """(tau_cd_ns, cd_k, rms residual (V)) of the coarse delay line: the model's line (model_eq.cdelay at the step
    dt) on the ramp's source nearest, by least squares over the ramp and its tail, to INPD - INND of run c
    (t, vid_source the ramp's source, vd = INPD - INND). The line must reach the source at the end of the tail
    within SETTLED (it passes DC; at MODE=1 cells/cdelay.sp settles with a slow tail, 2 mV 25 ns after the ramp's
    top at tt), or it is an error."""
    t = _finite(t, "the coarse path's times", (None,))
    vid_source = _finite(vid_source, "the coarse path's input", (t.size,))
    vd = _finite(vd, "INPD - INND", (t.size,))
    if np.any(np.diff(t) <= 0):
        raise FitError("the coarse path's times must rise from point to point")
    _, stop = ramp_points(COARSE_TAIL)
    if t[-1] < stop * 0.999:
        raise FitError(f"the coarse path's run ends at {t[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    if abs(vd[-1] - vid_source[-1]) > SETTLED:
        raise FitError(f"INPD - INND ends {1e3 * (vd[-1] - vid_source[-1]):.1f} mV from the input: the line has not "
                       "settled or does not pass DC")
    t_model = np.arange(0.0, stop, dt)
    vid = model_eq.vid_of(ramp_x(t_model))
    target = np.interp(t_model, t, vd)
    residual = lambda theta: model_eq.cdelay(vid, dt, theta[0] * 1e-9, theta[1]) - target
    result = _solve(residual, [2.0, 0.5], ([0.0, 0.0], [40.0, 2.0]), "the coarse delay line")
    return float(result.x[0]), float(result.x[1]), float(np.sqrt(np.mean(result.fun ** 2)))


def line_delay(dt, tau, k):
    """The model line's delay (s) on a ramp: (1 + k) times its lag's, dt / (1 - exp(-dt / tau)) (dt at tau = 0)."""
    return (1.0 + k) * (dt / (1.0 - np.exp(-dt / tau)) if tau > 0 else dt)


def fit_coarse_timing(x_static, co_static, t_tr, co_tr, tau_cd_ns, cd_k, dt):
    """tau_cp (ns) of the coarse preamps' pole on run c's ramp, and the crossing lags at it. The model's line (tau_cd,
    cd_k) on the ramp's source, then each preamp's static curve fitted on run c's own sweep (x_static,
    co_static), then a lag tau_cp shared by the ten, crosses zero as late as the transistors' outputs co_tr (t_tr)
    in the mean over the ten preamps (fit_lag). Returns (tau_cp_ns, the lags transistor - model (s) of each
    preamp's crossing, the transistors' coarse path delay and the model's (ns): from the ramp's passing each
    static crossing to the output's crossing, in the mean over the ten)."""
    co_static = _finite(co_static, "the coarse preamps' sweep", (None, 10))
    x_static = _finite(x_static, "the coarse preamps' sweep positions", (co_static.shape[0],))
    co_tr = _finite(co_tr, "the coarse preamps' outputs on the ramp", (None, 10))
    t_tr = _finite(t_tr, "the coarse preamps' times", (co_tr.shape[0],))
    curves, _ = fit_cpre(model_eq.vid_of(x_static), co_static, np.zeros(10))
    a, g, crossing = curves["cp_a"], curves["cp_g"], curves["cp_o"]
    _, stop = ramp_points(COARSE_TAIL)
    t_model = np.arange(0.0, stop, dt)
    vd = model_eq.cdelay(model_eq.vid_of(ramp_x(t_model)), dt, tau_cd_ns * 1e-9, cd_k)
    x_time = lambda x: RAMP_HOLD + (np.asarray(x) - RAMP_FROM) / SLOPE
    static = static_crossings(x_static, co_static, (RAMP_FROM, RAMP_TO))
    if any(positions.size != 1 for positions, _ in static):
        raise FitError("a coarse preamp does not cross zero exactly once within the ramp")
    expected = line_delay(dt, tau_cd_ns * 1e-9, cd_k)
    tau, _, co_model = fit_lag(vd, lambda u: model_eq.cpre(u, a, g, crossing, 0.0), static, x_time, t_model, dt,
                               expected, t_tr, co_tr, "the coarse preamps' pole")
    lags = matched_lags(static, x_time, t_model, co_model, expected + tau + dt, t_tr, co_tr, 6e-9)
    delays = []
    for times, outputs, guess in ((t_model, co_model, expected + tau + dt), (t_tr, co_tr, expected + tau + dt)):
        found = []
        for n, (positions, signs) in enumerate(static):
            crossings, directions = signal_crossings(times, outputs[:, n])
            crossings = crossings[directions == signs[0]]
            found.append(crossings[np.argmin(np.abs(crossings - x_time(positions[0]) - guess))] - x_time(positions[0]))
        delays.append(float(np.mean(found)) * 1e9)
    return tau * 1e9, lags, delays[1], delays[0]


# ------------------------------------------------------------------------------------------ the fit

# run -> the folders of its decks, for the time figures (e: the sum over its 26 decks, wall too)
RUN_GROUPS = {"a": ("fit_dc",), "b": ("fit_ramp",), "c": ("fit_cpath",), "d": ("fit_clkgen",),
              "e": ("fit_fine", "fit_coarse")}
ZC_TARGET = 0.1          # LSB rms of the end-to-end fine crossings beyond which the interpolation is refitted


def output_common_modes(x, i_out, i_cm):
    """Each interpolator output's common mode (V), the mean over its fine crossings in the sweep."""
    found = fine_crossings(x, i_out)
    ideal = measure.ideal_crossings().astype(int)
    return np.array([np.mean(np.interp(found[ideal % 16 == k], x, i_cm[:, k])) for k in range(16)])


def static_fit(x, sweep):
    """Every static parameter from run a, block by block (the coarse preamps on Vid and the references R_i), then
    the end-to-end check of the fine crossings (improved where it is off by more than ZC_TARGET rms). Returns
    (params, figures)."""
    lad_d, cref = fit_ladder(sweep["taps"], sweep["r"])
    pre, p_rms = fit_psum(sweep["vid"], sweep["p"], lad_d)
    pamp, q_rms = fit_pamp(sweep["p"], sweep["q"])
    ef1, g_rms = fit_ef1(sweep["q"], sweep["g"])
    inter, i_rms = fit_interp(sweep["g"], sweep["i"])
    cpre, cp_rms = fit_cpre(sweep["vid"], sweep["co"], cref)
    params = flat({"lad_d": lad_d, "cref": cref, **pre, **pamp, **ef1, **inter, **cpre})
    reference = fine_crossings(x, sweep["i"])
    errors = chain_errors(x, params, reference)
    figures = {"fit_cpre_rms_mv": 1e3 * cp_rms.max(), "fit_cpre_gain_min": float(cpre["cp_g"].min()),
               "fit_cpre_offset_max_mv": 1e3 * float(np.max(np.abs(cpre["cp_o"]))),
               "fit_psum_rms_mv": 1e3 * p_rms.max(), "fit_pamp_rms_mv": 1e3 * q_rms.max(),
               "fit_ef1_rms_mv": 1e3 * g_rms.max(), "fit_interp_rms_mv": 1e3 * i_rms,
               "fit_zc_block_rms_lsb": float(np.sqrt(np.mean(errors ** 2))), "fit_interp_steps": 0}
    if figures["fit_zc_block_rms_lsb"] > ZC_TARGET:
        # the interpolation's c, s, b and EF2 fitted on the G's that the chain computes from x
        chained, _ = fit_interp(model_eq.static_chain(x, params)["g"], sweep["i"])
        params.update(flat(chained))
        errors = chain_errors(x, params, reference)
        figures["fit_interp_steps"] = 1
    if np.sqrt(np.mean(errors ** 2)) > ZC_TARGET:
        params = refine_interp(x, params, reference)
        errors = chain_errors(x, params, reference)
        figures["fit_interp_steps"] = 2
    figures["fit_zc_rms_lsb"] = float(np.sqrt(np.mean(errors ** 2)))
    figures["fit_zc_peak_lsb"] = float(np.max(np.abs(errors)))
    return params, figures


def fit(setting, mode, dt_ps=DT_PS):
    """Every parameter of doc/model.md at the setting's corner and the mode, with `mode` and `dt_ps` (the
    model's step that the taus are fitted for): the dict. Prints the fit's figures (bench.figures). Runs a, c
    and d side by side, then b and the 26 decks of e."""
    params, figures = fit_with_figures(setting, mode, dt_ps)
    bench.figures(**figures)
    return params


def fit_with_figures(setting, mode, dt_ps=DT_PS):
    """(params, figures) of fit, without printing."""
    if mode not in (0, 1):
        raise FitError(f"MODE is 1 or 0, not {mode}")
    dt = dt_ps * 1e-12
    began = time.monotonic()
    cpu_began = sum(u.ru_utime + u.ru_stime for u in (resource.getrusage(resource.RUSAGE_SELF),
                                                      resource.getrusage(resource.RUSAGE_CHILDREN)))
    TIMES.clear()
    RETRIES.clear()
    first = bench.side_by_side(lambda job: job(), [lambda: run_sweep(setting, mode),
                                                   lambda: run_coarse(setting, mode),
                                                   lambda: run_clkgen(setting, mode)], 3)
    (x, sweep), (x_c, co_c, t_c, vid_c, vd_c, co_c_ramp), (clkf_ns, clkc_ns) = first
    params, figures = static_fit(x, sweep)
    i_cm = output_common_modes(x, sweep["i"], sweep["i_cm"])
    # each coarse deck's references at RP_i and RN_i as run a found them (the ladder's internal nodes)
    levels = np.median(sweep["r_levels"], axis=0)
    jobs = [lambda: run_ramp(setting, mode)]
    jobs += [lambda k=k: run_latch(setting, mode, "fine", k, i_cm[k]) for k in range(16)]
    jobs += [lambda i=i: run_latch(setting, mode, "coarse", i, tuple(levels[i])) for i in range(10)]
    second = bench.side_by_side(lambda job: job(), jobs, 3)
    t_b, ramp = second[0]
    latches = {"fl_up": np.array([r[0] for r in second[1:17]]), "fl_dn": np.array([r[1] for r in second[1:17]]),
               "cl_up": np.array([r[0] for r in second[17:]]), "cl_dn": np.array([r[1] for r in second[17:]])}
    for t, v, what in ((t_b, ramp["vid_s"], "run b"), (t_c, vid_c, "run c")):
        off = np.max(np.abs(v - model_eq.vid_of(ramp_x(t))))
        if off > 1e-4:
            raise FitError(f"{what}: the input source is {off * 1e3:.3f} mV off the ramp")
    # the chain without the cells' delays first, for the figures: how far the former chain's crossings lie off
    _, undelayed, _, _ = fit_lags(params, x, sweep["i"], t_b, ramp, dt, cell_delays=False)
    timing, lags, delay_tr, delay_model = fit_lags(params, x, sweep["i"], t_b, ramp, dt)
    params.update(timing)
    tau_cd, cd_k, cd_rms = fit_cdelay(t_c, vid_c, vd_c, dt)
    tau_cp, coarse_lags, coarse_tr, coarse_model = fit_coarse_timing(x_c, co_c, t_c, co_c_ramp, tau_cd, cd_k, dt)
    params.update({"tau_cd_ns": tau_cd, "cd_k": cd_k, "tau_cp_ns": tau_cp})
    params.update({"clkf_ns": clkf_ns, "clkc_ns": clkc_ns})
    params.update(flat(latches))
    missing = [name for name in model_eq.names() if name not in params]
    if missing:
        raise FitError(f"the fit gave no {missing[0]}")
    params = {name: float(params[name]) for name in model_eq.names()}
    params.update({"mode": mode, "dt_ps": float(dt_ps)})
    figures.update({name: params[name] for name in ("tau_p_ns", "tau_q_ns", "tau_g_ns", "tau_i_ns", "tau_cd_ns",
                                                    "cd_k", "tau_cp_ns", "clkf_ns", "clkc_ns")})
    figures.update({"fit_cdelay_rms_mv": 1e3 * cd_rms, "fit_cdelay_rms_ns": cd_rms / (SLOPE * LSB) * 1e9,
                    "coarse_lag_rms_ns": 1e9 * float(np.sqrt(np.mean(coarse_lags ** 2))),
                    "coarse_lag_peak_ns": 1e9 * worst_abs(coarse_lags),
                    "coarse_delay_ns": coarse_tr, "model_coarse_delay_ns": coarse_model})
    rms = lambda values: 1e9 * float(np.sqrt(np.mean(values ** 2)))
    delays = model_eq.vector(params, "pre_d")
    figures.update({"pre_d_max_ns": float(delays.max()), "pre_d_mean_ns": float(delays[:23].mean())})
    figures.update({f"lag_spread_{n}_ns": 1e9 * float(np.std(lags[n])) for n in "pqgi"})
    figures.update({"p_lag_rms_ns": rms(lags["p"]), "p_lag_rms_undelayed_ns": rms(lags["p_undelayed"]),
                    "fine_lag_rms_ns": rms(lags["i"]), "fine_lag_peak_ns": 1e9 * worst_abs(lags["i"]),
                    "fine_lag_rms_undelayed_ns": rms(undelayed["i"]),
                    "fine_lag_peak_undelayed_ns": 1e9 * worst_abs(undelayed["i"])})
    figures.update({"fine_delay_ns": delay_tr, "model_fine_delay_ns": delay_model,
                    "fl_hyst_max_mv": 1e3 * worst_abs(latches["fl_up"] - latches["fl_dn"]),
                    "cl_hyst_max_mv": 1e3 * worst_abs(latches["cl_up"] - latches["cl_dn"]),
                    "cl_offset_max_mv": 1e3 * worst_abs((latches["cl_up"] + latches["cl_dn"]) / 2)})
    for run, prefixes in RUN_GROUPS.items():
        times = [value for name, value in TIMES.items() if name.startswith(prefixes)]
        if not times:
            raise FitError(f"run {run} left no time")
        figures[f"cpu_s_{run}"] = float(sum(cpu for cpu, _ in times))
        figures[f"wall_s_{run}"] = float(max(wall for _, wall in times)) if run != "e" else float(sum(w for _, w in times))
    figures["run_retries"] = len(RETRIES)
    figures["cpu_s_ngspice"] = float(sum(cpu for cpu, _ in TIMES.values()))
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures["cpu_s_all"] = float(sum(u.ru_utime + u.ru_stime for u in usage)) - cpu_began
    figures["wall_s_all"] = time.monotonic() - began
    return params, figures


def write_params(path, params, corner, mode, runs):
    """The parameter file of doc/model.md (tusfold.model.write_params), its comments naming the corner, mode and runs."""
    comment = "\n".join([f"real-number model parameters (doc/model.md), written by tusfold/fit.py",
                         f"corner {corner}, MODE={mode} ({bench.RATE[mode]} MS/s)", *[f"run: {run}" for run in runs]])
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    model.write_params({name: params[name] for name in model.names()}, path, comment)


RUNS = ["a: DC sweep of tusfold_fe, x = -16..144 in 0.25 LSB",
        "b: tusfold_fe with the 16 fine latches (clock low) on a 1.97 LSB/ns ramp from rest, x = -20..148",
        "c: cdelay and the 10 coarse preamps with their latches (clock low): a DC sweep, then the same ramp",
        "d: clkgen with 26 latches (16 fine, 10 coarse), CLK behind 50 ohm, 100 ps edges",
        "e: the 16 fine latches' and the 10 coarse preamps' with their latches up and dn thresholds by successive "
        "approximation (the coarse ones referred to the input)"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--mode", type=int, choices=(0, 1), default=1)
    parser.add_argument("--out", default=None, help="run folder (default build/bench/CORNER); the file goes there")
    parser.add_argument("--dt-ps", type=float, default=DT_PS, help=f"the model's step (default {DT_PS} ps)")
    parser.add_argument("--mismatch", action="store_true", help="the corner's _mismatch libraries (by hand)")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    # an absolute folder: the decks run in their own folders and include the cells by this path
    folder = Path(args.out).resolve() if args.out else None
    setting = bench.Setting(args.corner, folder, mismatch=args.mismatch, seed=args.seed)
    try:
        params = fit(setting, args.mode, args.dt_ps)
    except (FitError, sim.SimError, ValueError) as error:
        print(f"fit failed: {error}", file=sys.stderr)
        return 1
    path = setting.folder / f"model_{setting.tag}m{args.mode}.params"
    runs = RUNS + ([f"header with mismatch{', seed ' + str(args.seed) if not setting.signoff else ''}"]
                   if setting.mismatch else [])
    write_params(path, params, setting.corner, args.mode, runs)
    print(f"parameters in {path}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
