"""Mode-change bench of the whole converter: MODE changed in standby (PD=0, EN=0) from 1 to 0 and from 0 to 1,
and in power-down (PD=1) from 1 to 0, each one transistor run at one DC input (bench.WAKE_X, ideal code 90).

A run converts at its first mode (the encoder's held samples, then BEFORE_CODES codes read), takes EN low (or
PD high) a quarter period before a rising edge, lets STANDBY_EDGES more edges of the first rate reach the
pin, changes MODE half a period after EN fell, then runs the clock at the second mode's rate (bench.PERIOD)
and takes EN high (or PD low) RESUME_PHASE of a period before new-rate edge NEW_IN_STANDBY. It reads
every code D shows from there until TAIL codes have been shown LIMIT (500 ns, the datasheet's rule) or
more after the resumption. Figures per run: t_valid (from EN rising or PD falling to the first code after
which every code is within 1 LSB of the input's ideal code), codes off by more than 1 LSB after 500 ns (any
fails the run), codes off before then, the settled error; the codes before the change (within 1 LSB)
and D in standby (holds its last code) or power-down (0) are checked too. Run by hand:
python3 -m tusfold.mode_change --corner tt (the runs go to build/bench/CORNER/mode_*).

The encoder (rtl/tusfold_encoder.sv): EN=0 holds every register, so D holds in standby and the first
code D shows after EN rises is the last sample taken before standby (at the old mode); the wake hold's
sample count saturates, so a change in standby brings no hold; PD clears it, so after a release at
MODE=0 D reads 0 for the first 2 samples and shows the first code at the 4th edge. The encoder has no
notion of the clock's rate.
Hazard: t_valid counts from EN rising, not from the MODE change as the datasheet does; EN rises
(STANDBY_EDGES + 1) old periods plus NEW_IN_STANDBY - RESUME_PHASE new periods after the change
(t_mode_to_on_ns), so the run is the stricter of the two by that much. The CLK source is a PWL of every
edge (100 ps edges, 50% duty at each rate), which replaces bench.sources' pulse source.
"""

import argparse
import math
import re
import sys
import time

import numpy as np

from . import bench, measure, sim

HOLD = bench.ENCODER_HOLDS   # samples whose codes the encoder holds at 0 after PD falls, by MODE
BEFORE_CODES = 8        # codes read at the first mode before standby
STANDBY_EDGES = 1       # first-rate rising edges at the pin after EN falls
NEW_IN_STANDBY = 1      # second-rate rising edges at the pin before EN rises
RESUME_PHASE = 0.25     # EN rises (PD falls) this share of a second-rate period before a rising edge
LIMIT, TAIL = 500e-9, 4
EDGE = 100e-12
# name: (first MODE, second MODE, what stops the conversion while MODE changes)
CASES = {"standby_1to0": (1, 0, "standby"), "standby_0to1": (0, 1, "standby"), "pd_1to0": (1, 0, "pd")}
PROBES = "v(xdut.xfe.vb) v(xdut.xfe.modeb) " + " ".join(f"v(xdut.xfe.p{i}p) v(xdut.xfe.p{i}n)" for i in range(8))
ANALYSIS = re.compile(r"Total analysis time \(seconds\)\s*=\s*([-+\d.eE]+)")


def plan(first, second):
    """The run's timeline for MODE first -> second: a dict of the rising edges at the CLK source (edges, with
    each edge's period in periods), the indices of the codes read before (before), in standby or power-down
    (held) and after the resumption (after), the times t_off (EN falls or PD rises), t_mode, t_on (EN rises
    or PD falls) and stop."""
    p0, p1 = bench.PERIOD[first], bench.PERIOD[second]
    last = HOLD[first] + BEFORE_CODES          # the last edge with EN high: it shows the last code read before
    old = bench.T_PRE + np.arange(last + 1 + STANDBY_EDGES) * p0
    t_off = old[last] + 0.75 * p0
    t_mode = t_off + 0.5 * p0
    new0 = old[-1] + p0
    t_on = new0 + (NEW_IN_STANDBY - RESUME_PHASE) * p1
    first_late = math.ceil((t_on + LIMIT - new0) / p1 - 1e-9)   # the first new edge at or after t_on + LIMIT
    new = new0 + np.arange(first_late + TAIL) * p1
    edges = np.concatenate([old, new])
    periods = np.concatenate([np.full(old.size, p0), np.full(new.size, p1)])
    return {"edges": edges, "periods": periods, "t_off": t_off, "t_mode": t_mode, "t_on": t_on,
            "before": np.arange(HOLD[first] + 1, last + 1), "held": np.arange(last + 1, old.size + NEW_IN_STANDBY),
            "after": np.arange(old.size + NEW_IN_STANDBY, edges.size), "stop": edges[-1] + 0.6 * p1}


def clock_pwl(edges, periods, high):
    """PWL points of a clock that rises at each of `edges` and falls half its period later, 100 ps edges."""
    points = ["0 0"]
    for edge, period in zip(edges, periods):
        points += [f"{edge:.6g} 0", f"{edge + EDGE:.6g} {high}", f"{edge + period / 2:.6g} {high}",
                   f"{edge + period / 2 + EDGE:.6g} 0"]
    return f"pwl({' '.join(points)})"


def step_pwl(at, before, after, edge=EDGE):
    """`before` until `at`, then `after`, reached in `edge` (100 ps unless given)."""
    return f"pwl(0 {before} {at:.6g} {before} {at + edge:.6g} {after})"


def pulse_pwl(down, up, level, other):
    """`level` except from `down` to `up`, where it is `other`."""
    return f"pwl(0 {level} {down:.6g} {level} {down + EDGE:.6g} {other} {up:.6g} {other} {up + EDGE:.6g} {level})"


def replace_source(body, name, value):
    """body with the value of source `name` (a line 'name node 0 value') replaced."""
    pattern = re.compile(rf"^({name} \S+ 0) .*$", re.M)
    if len(pattern.findall(body)) != 1:
        raise sim.SimError(f"the bench's sources hold no single source {name}")
    return pattern.sub(lambda match: f"{match.group(1)} {value}", body)


def crossings(t, v, level, rising):
    """Times at which v crosses level (rising or falling), linearly interpolated."""
    above = v > level
    at = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    return t[at] + (level - v[at]) * (t[at + 1] - t[at]) / (v[at + 1] - v[at])


def check_pins(path, timeline, first, second, how, vddd):
    """The stimulus at the pins as planned: CLK rising through VDDD/2 within 0.2 ns of each planned edge's middle,
    EN (standby) or PD (power-down) crossing VDDD/2 once each way within 0.2 ns of t_off and t_on, and MODE
    crossing it once, from `first` to `second`, with EN below 10% (PD above 90%) from 1 ns before to 1 ns after."""
    t, pins = bench.read_columns(path, 4, "the control pins")
    clk, en, pd, mode = pins.T
    rises = crossings(t, clk, vddd / 2, True)
    planned = timeline["edges"] + EDGE / 2
    if rises.size != planned.size or np.max(np.abs(rises - planned)) > 0.2e-9:
        raise sim.SimError(f"{path}: CLK rises {rises.size} times at the pin, not at the {planned.size} planned edges")
    gate = en if how == "standby" else pd
    down, up = (False, True) if how == "standby" else (True, False)
    for name, when, rising in (("t_off", timeline["t_off"], down), ("t_on", timeline["t_on"], up)):
        at = crossings(t, gate, vddd / 2, rising)
        if at.size != 1 or abs(at[0] - when - EDGE / 2) > 0.2e-9:
            raise sim.SimError(f"{path}: the {how} pin does not cross once at {name} = {when * 1e9:.3f} ns")
    moves = np.concatenate([crossings(t, mode, vddd / 2, True), crossings(t, mode, vddd / 2, False)])
    if (moves.size != 1 or abs(mode[0] - first * vddd) > 0.01 or abs(mode[-1] - second * vddd) > 0.01):
        raise sim.SimError(f"{path}: MODE does not move once from {first} to {second}")
    level = np.interp(moves[0] + np.array([-1e-9, 0, 1e-9]), t, gate)
    if np.any(level > 0.1 * vddd if how == "standby" else level < 0.9 * vddd):
        raise sim.SimError(f"{path}: MODE moves at {moves[0] * 1e9:.3f} ns while the converter is not in {how}")


def one(setting, case):
    """One run: its figures (a dict) and its failures (a list of messages)."""
    first, second, how = CASES[case]
    timeline = plan(first, second)
    vddd, x = setting.vddd, bench.WAKE_X
    ideal = int(measure.ideal_code([x])[0])
    p, n = bench.x_volts(x)
    on, off = (f"{vddd}", "0") if how == "standby" else ("0", f"{vddd}")
    gate = pulse_pwl(timeline["t_off"], timeline["t_on"], on, off)
    body = bench.sources(setting, first, f"{p:.6f}", f"{n:.6f}", **({"en": gate} if how == "standby" else {"pd": gate}))
    body = replace_source(body, "vclk", clock_pwl(timeline["edges"], timeline["periods"], vddd))
    body = replace_source(body, "vmode", step_pwl(timeline["t_mode"], vddd * first, vddd * second))
    step = min(bench.PERIOD.values()) / 50
    body += (f".tran {step:.4g} {timeline['stop']:.6g}\n.control\nrun\n{bench.WRITE}\n"
             "wrdata pins_in.txt v(clk) v(en) v(pd) v(mode)\n"
             f"wrdata probes.txt {PROBES}\nrusage time\n.endc\n")
    name = f"mode_{case}"
    began = time.monotonic()
    log = setting.run(name, setting.deck(f"mode change {case}: MODE {first} -> {second} in {how}, x = {x}", body))
    wall = time.monotonic() - began
    folder = setting.folder / name
    check_pins(folder / "pins_in.txt", timeline, first, second, how, vddd)
    edges, periods = timeline["edges"], timeline["periods"]
    codes = bench.codes_at(folder / "pins.txt", edges + periods / 2, setting.vdd)   # D after each edge
    np.savetxt(folder / "codes.txt", np.column_stack([edges * 1e9, codes]), fmt=["%.3f", "%d"],
               header=f"rising edge (ns), code D shows after it; {'EN' if how == 'standby' else 'PD'} at "
                      f"{timeline['t_off'] * 1e9:.3f} ns, MODE {first} -> {second} at {timeline['t_mode'] * 1e9:.3f} ns, "
                      f"back at {timeline['t_on'] * 1e9:.3f} ns; ideal code {ideal}")
    cpu = ANALYSIS.findall(log)
    figures = {"cpu_s": float(cpu[-1]) if cpu else math.nan, "wall_s": wall,
               "t_mode_to_on_ns": float(1e9 * (timeline["t_on"] - timeline["t_mode"]))}
    failed = []
    before = codes[timeline["before"]]
    figures["before_err_lsb"] = int(np.max(np.abs(before - ideal)))
    if figures["before_err_lsb"] > 1:
        failed.append(f"the codes before the change are {[int(c) for c in before]}, more than 1 LSB from {ideal}")
    held = codes[timeline["held"]]
    expected = 0 if how == "pd" else codes[timeline["before"][-1]]
    figures["held_changes"] = int(np.sum(held != expected))
    if figures["held_changes"]:
        failed.append(f"D in {how} reads {[int(c) for c in held]}, not {expected}")
    after = timeline["after"]
    result = measure.valid_after(codes[after], edges[after], timeline["t_on"], ideal, LIMIT, TAIL)
    figures.update({"t_valid_ns": 1e9 * result["t_valid"], "valid_by_500ns": int(result["t_valid"] <= LIMIT),
                    "wrong_codes": result["wrong_after_limit"], "off_codes_before_500ns": result["off_before_limit"],
                    "worst_err_after_500ns": result["worst_err_after_limit"], "settled_err_lsb": result["settled_err_lsb"]})
    if result["wrong_after_limit"]:
        late = after[edges[after] >= timeline["t_on"] + LIMIT]
        failed.append(f"{result['wrong_after_limit']} codes more than 1 LSB from {ideal} shown 500 ns or more after "
                      f"{'EN' if how == 'standby' else 'PD'} changed back: {[int(c) for c in codes[late]]}")
    return figures, failed


def mode_change(setting):
    """The three runs side by side; prints each run's figures with its case's name, and fails if any run did."""
    def guarded(case):
        try:
            return one(setting, case)
        except (sim.SimError, ValueError) as error:
            return {}, [str(error)]

    runs = bench.side_by_side(guarded, list(CASES), len(CASES))
    failed = []
    for case, (figures, messages) in zip(CASES, runs):
        bench.figures(**{f"{name}_{case}": value for name, value in figures.items()})
        failed += [f"{case}: {message}" for message in messages]
    if failed:
        raise ValueError("; ".join(failed))
    bench.figures(t_valid_ns=max(figures["t_valid_ns"] for figures, _ in runs),
                  wrong_codes=sum(figures["wrong_codes"] for figures, _ in runs),
                  settled_err_lsb=max(figures["settled_err_lsb"] for figures, _ in runs))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None, help="run folder (default build/bench/CORNER)")
    args = parser.parse_args(argv)
    setting = bench.Setting(args.corner, args.out)
    return bench.run_timed("mode_change", lambda: mode_change(setting), setting)


if __name__ == "__main__":
    sys.exit(main())
