"""Wake from power-down with the IBIAS source switched off together with PD, and with it left on, at both speeds:
four transistor runs of the whole converter at one DC input (bench.WAKE_X, ideal code 90), PD released PHASE of
a period before a rising edge, as the wake bench's release at the other corners (bench.wake, bench.WAKE_PHASES_CORNER).

Cases: MODE=1 at 40 MS/s and MODE=0 at 10 MS/s (bench.PERIOD), each with the bias source on throughout (as the wake
bench) and switched off with PD: no current into the IBIAS pin while PD=1 and the source's 10 uA switched on at the
release with the same 100 ps edge as PD; the bench's 1 Mohm and 2 pF stay at the pin throughout.
The run starts in power-down, so the operating point with the source off is the power-down state without bias
current (pin, X and VB near 0 V) and VB comes up from there. The IBIAS pin is fed through a 0 V source (vibias)
whose current is the pin's. Figures per case (name_RATE_on, name_RATE_off): t_wake_ns and wrong_codes (measure.wake,
as the wake bench), settled_err_lsb, code_in_pd_max, i_pd_ua (VDDA in power-down, four whole periods before the
release, as the wake bench), i_ibias_pd_ua (into the IBIAS pin over the same periods), v_ibias_pd_mv and vb_pd_mv
(the pin and VB in power-down), vb_end_mv (VB at the last code read), cpu_s (ngspice's analysis time); then
t_wake_ns, the worst of the four. A case whose wake is longer than LIMIT (500 ns: the specification's row at
40 MS/s, the same for 10 MS/s as a recorded case), whose codes do not settle within 1 LSB of the input's code, or
whose pin current shows the source not as planned, fails the run, after every figure has been printed.
Run by hand: python3 -m tusfold.wake_bias --corner tt (the runs go to build/bench/CORNER/wake_bias_*).

The bench wake10off (python3 -m tusfold.wake_bias wake10off; the project's row wake_time_off_10 in signoff/tusfold.toml):
MODE=0 at 10 MS/s with the source switched off with PD, from a discharged bias (the run starts in power-down without
bias current; VB must be under VB_DISCHARGED_MV before the release), at x = OFF10_X, PD released OFF10_BEFORE (1 ns
and 5 ns) before a rising edge and the source rising to its value in OFF10_EDGE (2 ns) as PD falls, one run each:
the phase at which the sample taken about 300 ns after the release decides the wake (the encoder holds the first
two). Figures per release (suffix _b01, _b05: ns before the edge) and t_wake_ns, the worst; a wake over the limit is
printed as its figure for the row to judge; codes that do not settle, a source not as planned or a VB not discharged
fail the bench.

Hazard: the MODE=1 source-on case is the wake bench's mid-period run with the pin's 0 V source added and the codes
read up to HORIZON (1000 ns) after the release, not 500 ns; the signed-off wake figures remain the wake bench's
(three releases at tt). The wake time counts only while the run reads codes: a wake beyond HORIZON fails as codes
that do not settle, with no t_wake_ns.
"""

import argparse
import math
import re
import sys

import numpy as np

from . import bench, measure, mode_change, sim

PHASE = bench.WAKE_PHASES_CORNER[0]   # PD released this share of a period before rising edge RELEASE_EDGES[mode]
# wake10off: the releases before a rising edge, the input, the source's rise, the codes' horizon, and how far VB may sit
# above 0 V in power-down for the bias to count as discharged
OFF10_BEFORE = (1e-9, 5e-9)
OFF10_X = 5.5           # ideal code 5: near the ends of the range the codes settle last (by hand, ss_cold)
OFF10_EDGE = 2e-9
OFF10_HORIZON = 700e-9  # a wake up to 700 ns is printed as its figure; the row's limit is 500 ns
VB_DISCHARGED_MV = 5.0
# The rising edge before which PD is released: MODE=1 as the wake bench; MODE=0 leaves the four whole periods of
# power-down that the VDDA current is averaged over after the bench's first edge.
RELEASE_EDGES = {1: bench.WAKE_RELEASE_EDGE, 0: 5}
LIMIT = 500e-9          # the wake limit, both speeds
HORIZON = 1000e-9       # a first settled code shown up to this long after the release is followed by WAKE_TAIL - 1 more
PD_PERIODS = 4          # whole periods of power-down the currents are averaged over, ending 0.2 period before the release
PIN_OFF_UA = 1e-2       # with the source off, at most this current either way at the pin in power-down (10 nA, 0.1% of the
                        # source): junction leakage alone puts 1.4 nA out of the pin at ff_hot
PIN_ON_UA = 1.0         # with the source on (in power-down when left on, at the last code in both), at least this
# name: (MODE, the source switched off with PD)
CASES = {f"{bench.RATE[mode]}_{state}": (mode, state == "off") for mode in (1, 0) for state in ("on", "off")}
PROBES = "v(pd) v(ibias) i(vibias) v(xdut.xfe.vb)"
NEEDED = ("i_pd_ua", "i_ibias_pd_ua", "v_ibias_pd_mv", "vb_pd_mv", "vb_end_mv", "i_ibias_end_ua")


def plan(mode, horizon=HORIZON, phase=PHASE):
    """The run's timeline at MODE = mode, PD released `phase` of a period before edge RELEASE_EDGES[mode]: period,
    release (PD falls; the source switches on), edges (clock edges whose codes are read; D shows sample k's code from
    edge k + 1, at shown_at[k], and is read at read_at[k]), hold_end (the encoder's held zeros are shown before it),
    window (from, to: PD_PERIODS whole periods of power-down), stop and tran (the .tran line)."""
    if mode not in RELEASE_EDGES:
        raise ValueError(f"no MODE {mode!r}: 1 (40 MS/s) or 0 (10 MS/s)")
    if not (isinstance(horizon, (int, float)) and math.isfinite(horizon) and horizon > 0):
        raise ValueError("the horizon must be a positive time")
    if not (isinstance(phase, (int, float)) and 0 < phase < 1):
        raise ValueError("the release's phase must be a share of a period, between 0 and 1")
    period, release_edge = bench.PERIOD[mode], RELEASE_EDGES[mode]
    release = bench.T_PRE + (release_edge - phase) * period
    # the last code shown up to `horizon` after the release is shown after edge release_edge + last - 1 ...
    last = math.floor(horizon / period - phase + 1e-9)
    edges = release_edge + last + bench.WAKE_TAIL - 1      # ... and WAKE_TAIL - 1 codes follow it
    line, stop = bench.tran(period, edges + 1)
    window = (release - (PD_PERIODS + 0.2) * period, release - 0.2 * period)
    if window[0] < bench.T_PRE:
        raise ValueError(f"MODE={mode}: the power-down window starts before the first clock edge")
    return {"period": period, "release": release, "edges": edges,
            "shown_at": bench.T_PRE + (np.arange(edges) + 1) * period, "read_at": bench.read_times(period, 0, edges),
            "hold_end": bench.T_PRE + (release_edge + bench.ENCODER_HOLDS[mode] + 0.5) * period,
            "window": window, "stop": stop, "tran": line}


def bias_sources(body, release, switched, edge=mode_change.EDGE):
    """The bench's sources `body` (bench.sources) with the macro's IBIAS pin fed through a 0 V source vibias from the
    bench's node ibias (i(vibias) is the current into the pin) and, if `switched`, the IBIAS source off (0 A) until
    `release` and rising to its own value in `edge` from then (100 ps unless given). The 1 Mohm and 2 pF stay on
    node ibias."""
    source = re.compile(r"^(iibias 0 ibias) (\S+)$", re.M)
    found = source.findall(body)
    if len(found) != 1:
        raise sim.SimError("the bench's sources hold no single IBIAS source 'iibias 0 ibias VALUE'")
    value = found[0][1]
    if not re.fullmatch(r"[0-9.]+[a-z]*", value, re.I):
        raise sim.SimError(f"the IBIAS source's value {value!r} is not a DC current")
    if not (isinstance(release, (int, float)) and math.isfinite(release) and release > 0):
        raise ValueError("the release must be a positive time")
    if not (isinstance(edge, (int, float)) and math.isfinite(edge) and edge > 0):
        raise ValueError("the source's edge must be a positive time")
    duts = re.findall(r"^xdut .*$", body, re.M)
    if len(duts) != 1 or duts[0].split().count("ibias") != 1:
        raise sim.SimError("the bench's sources hold no single macro instance with one ibias pin")
    dut = " ".join("ibias_pin" if node == "ibias" else node for node in duts[0].split())
    body = body.replace(duts[0], f"vibias ibias ibias_pin 0\n{dut}")
    if switched:
        body = source.sub(lambda match: f"{match.group(1)} {mode_change.step_pwl(release, 0, value, edge)}", body)
    return body


def deck_body(setting, mode, switched, timeline, x=bench.WAKE_X, edge=mode_change.EDGE):
    """The run's sources, analysis and measures (after the deck's header, cells and top netlist): input x (LSB), the
    source's edge `edge` if switched."""
    p, n = bench.x_volts(x)
    release, (start, end) = timeline["release"], timeline["window"]
    body = bench.sources(setting, mode, f"{p:.6f}", f"{n:.6f}", pd=mode_change.step_pwl(release, setting.vddd, 0))
    body = bias_sources(body, release, switched, edge)
    span = f"from={start:.6g} to={end:.6g}"
    last = timeline["read_at"][-1]
    return (body + f"{timeline['tran']}\n.control\nrun\n{bench.WRITE}\nwrdata probes.txt {PROBES}\n"
            f"meas tran i_pd avg i(vvdda) {span}\nmeas tran i_pin avg i(vibias) {span}\n"
            f"meas tran v_pin avg v(ibias) {span}\nmeas tran vb_pd avg v(xdut.xfe.vb) {span}\n"
            f"meas tran vb_end find v(xdut.xfe.vb) at={last:.6g}\nmeas tran i_pin_end find i(vibias) at={last:.6g}\n"
            "let i_pd_ua = -1e6 * i_pd\nlet i_ibias_pd_ua = 1e6 * i_pin\nlet v_ibias_pd_mv = 1e3 * v_pin\n"
            "let vb_pd_mv = 1e3 * vb_pd\nlet vb_end_mv = 1e3 * vb_end\nlet i_ibias_end_ua = 1e6 * i_pin_end\n"
            + "".join(f"print {name}\n" for name in NEEDED) + "rusage time\n.endc\n")


def case_figures(codes, timeline, values, cpu, switched, ideal, limit=LIMIT):
    """(figures, failures) of one case from the codes read (one a planned edge), the measures printed by the deck
    (values: {name: number}, NEEDED all there) and the analysis time `cpu` (s). A missing measure or analysis time
    is an error (sim.SimError); a wake that does not settle, or takes longer than `limit` (None: no limit here, the
    figure is judged by the row), and a pin current that shows the source not as planned are failures."""
    missing = [name for name in NEEDED if name not in values or not math.isfinite(values[name])]
    if missing:
        raise sim.SimError(f"the deck printed no {', '.join(missing)}")
    if cpu is None or not math.isfinite(cpu) or cpu <= 0:
        raise sim.SimError("the deck printed no analysis time")
    figures = {name: values[name] for name in NEEDED if name != "i_ibias_end_ua"}
    failures = []
    pin = values["i_ibias_pd_ua"]
    if switched and abs(pin) > PIN_OFF_UA:
        failures.append(f"the source is off in power-down, yet {pin:.4g} uA flows into the IBIAS pin")
    if not switched and pin < PIN_ON_UA:
        failures.append(f"the source is on in power-down, yet only {pin:.4g} uA flows into the IBIAS pin")
    if values["i_ibias_end_ua"] < PIN_ON_UA:
        failures.append(f"{values['i_ibias_end_ua']:.4g} uA flows into the IBIAS pin at the last code: the source is not on")
    try:
        result = measure.wake(codes, timeline["shown_at"], timeline["release"], timeline["hold_end"], ideal,
                              bench.WAKE_TAIL)
    except measure.WakeError as error:
        result = error.figures
        failures.append(str(error))
    figures.update(settled_err_lsb=result["settled_err_lsb"], code_in_pd_max=result["code_in_pd_max"])
    if "t_wake" in result:
        figures.update(t_wake_ns=1e9 * result["t_wake"], wrong_codes=result["wrong_codes"],
                       wake_by_500ns=int(result["t_wake"] <= LIMIT))
        if limit is not None and result["t_wake"] > limit:
            failures.append(f"the wake takes {1e9 * result['t_wake']:.1f} ns, over the {1e9 * limit:.0f} ns limit")
    figures["cpu_s"] = cpu
    return figures, failures


def run_case(setting, name, mode, switched, timeline, x=bench.WAKE_X, edge=mode_change.EDGE, limit=LIMIT):
    """One run in folder `name`: (figures, failures)."""
    ideal = int(measure.ideal_code([x])[0])
    before = bench.T_PRE + RELEASE_EDGES[mode] * timeline["period"] - timeline["release"]
    title = (f"wake at MODE={mode}, PD released {before * 1e9:.4g} ns before an edge, IBIAS source "
             + (f"switched off with PD (rising in {edge * 1e9:.3g} ns)" if switched else "on throughout") + f", x = {x}")
    log = setting.run(name, setting.deck(title, deck_body(setting, mode, switched, timeline, x, edge)))
    codes = bench.codes_at(setting.folder / name / "pins.txt", timeline["read_at"], setting.vdd)
    np.savetxt(setting.folder / name / "codes.txt", np.column_stack([timeline["shown_at"] * 1e9, codes]),
               fmt=["%.3f", "%d"], header=f"time D shows the code (ns), code; PD released at "
                                          f"{timeline['release'] * 1e9:.3f} ns; IBIAS source "
                                          + ("switched on then" if switched else "on throughout"))
    cpu = mode_change.ANALYSIS.findall(log)
    return case_figures(codes, timeline, sim.values(log), float(cpu[-1]) if cpu else None, switched, ideal, limit)


def one(setting, case):
    """One case's run: (figures, failures)."""
    mode, switched = CASES[case]
    return run_case(setting, f"wake_bias_{case}", mode, switched, plan(mode))


def print_runs(runs, keys, suffix, label):
    """Print each run's figures, their names ending in _suffix(key), then t_wake_ns, the worst; a ValueError naming every
    failure by label(key), after the figures. runs: {key: (figures, failures)} for exactly `keys`."""
    if set(runs) != set(keys):
        raise ValueError(f"the runs are {sorted(runs)}, not {sorted(keys)}")
    failed = []
    for key in keys:
        figures, messages = runs[key]
        bench.figures(**{f"{name}_{suffix(key)}": value for name, value in figures.items()})
        failed += [f"{label(key)}: {message}" for message in messages]
    if failed:
        raise ValueError("; ".join(failed))
    bench.figures(t_wake_ns=max(runs[key][0]["t_wake_ns"] for key in keys))


def run_all(function, keys, jobs):
    """{key: function(key)}, `jobs` runs at a time; a run's error (sim.SimError, ValueError) becomes its failure."""
    def guarded(key):
        try:
            return function(key)
        except (sim.SimError, ValueError) as error:
            return {}, [str(error)]

    return dict(zip(keys, bench.side_by_side(guarded, list(keys), jobs)))


def report(runs):
    """The four cases' figures (suffix: the case's name), then the worst wake of the four."""
    print_runs(runs, list(CASES), str, str)


def wake_bias(setting, jobs=2):
    """The four cases, `jobs` runs at a time (the 40 MS/s runs, the longer, first)."""
    report(run_all(lambda case: one(setting, case), list(CASES), jobs))


def off10_tag(before):
    """A release's tag in wake10off's run folders and figures: bNN, NN ns before the edge."""
    return f"b{round(before * 1e9):02d}"


def off10_one(setting, before):
    """One release of wake10off, `before` (s) before the rising edge: (figures, failures); VB not discharged before
    the release is a failure. An input whose ideal code is under 3 is an error: the encoder's held zeros would count
    as settled codes."""
    if int(measure.ideal_code([OFF10_X])[0]) < 3:
        raise ValueError(f"x = {OFF10_X}: the held zeros would lie within 1 LSB of the settled code")
    timeline = plan(0, OFF10_HORIZON, before / bench.PERIOD[0])
    figures, failures = run_case(setting, f"wake10off_{off10_tag(before)}", 0, True, timeline, OFF10_X, OFF10_EDGE,
                                 limit=None)
    if figures["vb_pd_mv"] > VB_DISCHARGED_MV:
        failures.append(f"VB sits at {figures['vb_pd_mv']:.4g} mV in power-down, not discharged "
                        f"(at most {VB_DISCHARGED_MV:g} mV)")
    return figures, failures


def off10_report(runs):
    """Each release's figures (suffix _bNN, NN ns before the edge), then t_wake_ns, the worse of the two."""
    print_runs(runs, list(OFF10_BEFORE), off10_tag, lambda before: f"released {before * 1e9:g} ns before an edge")


def wake10off(setting, jobs=2):
    """The releases of wake10off, `jobs` runs at a time."""
    off10_report(run_all(lambda before: off10_one(setting, before), OFF10_BEFORE, jobs))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("what", nargs="?", choices=("cases", "wake10off"), default="cases",
                        help="the four cases at 0.45 of a period (default), or the bench wake10off")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None, help="run folder (default build/bench/CORNER)")
    parser.add_argument("--jobs", type=int, default=2, help="runs at a time, one ngspice thread each (default 2)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    setting = bench.Setting(args.corner, args.out)
    if args.what == "wake10off":
        return bench.run_timed("wake10off", lambda: wake10off(setting, args.jobs), setting)
    return bench.run_timed("wake_bias", lambda: wake_bias(setting, args.jobs), setting)


if __name__ == "__main__":
    sys.exit(main())
