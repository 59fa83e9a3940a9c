"""Supply drop along the drawn core and what it moves (make supply-ir): the core with its VSS and VDDA wire
resistance (Magic's rc extraction reduced by scripts/supply_rc.py) against the core with capacitance only.

    python3 scripts/supply_ir.py --rc build/supply_ir/core.supply.spice --nodes build/supply_ir/supply_nodes.txt \
        [--full-rc build/supply_ir/core.rc.spice] [--corner tt] [--out build/supply_ir/runs] [--step 0.25]

1. The core alone with core_pd's sources at MODE=1 (PD low; VB from a five-unit diode on 10 uA, REFT and
   REFB behind 25 ohm, INP and INN about 0.8 V behind 50 ohm), operating points at x = 0.5, 64 and 127.5 on
   both netlists: the largest VSS rise and VDDA drop from the pin (the node named as the net, the label) to
   any device terminal on the net, their spread over the devices (largest less smallest: the part along the
   array, whatever feeds the pin), and the core's VDDA current.
2. The analog front end tusfold_fe (cells/tusfold.sp, the other blocks' schematics, as zcnom sweeps it) at
   MODE=1, a DC sweep of x from -16 to 144 on each netlist: the 21 zero crossings of the P sums (P_q crosses
   at 8q + 64m, x = -8..136) and the 129 fine crossings of the interpolator outputs (tusfold/measure.py); the
   figures are their largest shift from the capacitance-only run to the rc run, in LSB (positions of x,
   1 LSB = 7.8125 mV of Vid). With --full-rc the same sweep of the core with every net's wire resistance (the
   whole rc extraction, fingers merged) gives the full_* figures: the signal nets' share beside the supply's.
Prints 'name = number' lines. A crossing missing in either run, a run that stops, a node of --nodes missing
from the operating point, or an unreadable output file is an error (exit 1), never a figure.
Hazard: the drop from the pin depends on where the pin is drawn (layout/core.py labels VSS and VDDA on their
M4 tracks at the array's left end); the spread does not.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tusfold import bench, measure, sim  # noqa: E402

XS_OP = (0.5, 64.0, 127.5)
SWEEP_FROM, SWEEP_TO = -16.0, 144.0
P_CROSSINGS = np.arange(-8, 137, 8, dtype=float)     # P_q crosses at 8q + 64m; 21 of them in -8..136
FIRST = ("fine_shift_max_lsb", "p_shift_max_lsb", "vss_rise_max_mv_x64", "vdda_drop_max_mv_x64", "vss_spread_mv_x64",
         "i_core_rc_ua_x64", "i_core_c_ua_x64", "full_fine_shift_max_lsb")     # the figures printed first
P_WINDOW = 4.0                                       # LSB: a P crossing further than this from its place is lost


class RawError(ValueError):
    """An ngspice ASCII raw file that cannot be read."""


def parse_raw(text):
    """{variable name (lower case): values over the points} of one plot of an ngspice ASCII raw file."""
    lines = text.splitlines()
    head = {}
    for i, line in enumerate(lines):
        key, colon, rest = line.partition(":")
        if not colon:
            raise RawError(f"line {i + 1}: not 'key: value' in the header: {line!r}")
        if key == "Variables":
            start = i + 1
            break
        head[key] = rest.strip()
    else:
        raise RawError("no 'Variables:' section")
    try:
        count, points = int(head["No. Variables"]), int(head["No. Points"])
    except (KeyError, ValueError):
        raise RawError("the header lacks 'No. Variables' or 'No. Points'") from None
    if "real" not in head.get("Flags", ""):
        raise RawError(f"flags {head.get('Flags')!r}: only real ASCII data is read")
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise RawError(f"variable line {line!r} out of order")
        names.append(fields[1].lower())
    if len(names) != count or len(lines) <= start + count or lines[start + count].strip() != "Values:":
        raise RawError(f"{count} variables are announced; the list or 'Values:' after it is incomplete")
    tokens = " ".join(lines[start + count + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise RawError(f"{len(tokens)} values for {points} points of {count} variables (with indices)")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise RawError(f"a value is not a number: {error}") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise RawError("the points' indices are not 0, 1, 2 ...")
    if len(set(names)) != count:
        raise RawError("a variable is named twice")
    return {name: table[:, k + 1] for k, name in enumerate(names)}


def read_nodes(text):
    """{net: [nodes]} from scripts/supply_rc.py --nodes ('net node' a line)."""
    nets = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"nodes line {number}: not 'net node': {line!r}")
        nets.setdefault(fields[0], []).append(fields[1])
    if set(nets) != {"VSS", "VDDA"}:
        raise ValueError(f"the nodes file names {sorted(nets)}, not VSS and VDDA")
    return nets


def supply_drops(voltages, nodes, vss_pin, vdda_pin, prefix):
    """(VSS rise, VDDA drop) figures in volts from operating-point voltages {'v(name)': value}.

    nodes {net: [node names inside the core]}; the core's nodes are read as v(prefix.node). Returns a dict:
    vss_rise_max, vss_rise_min, vdda_drop_max, vdda_drop_min, and the worst nodes' names. A node named as its
    net is the pin itself."""
    pins = {"VSS": vss_pin, "VDDA": vdda_pin}
    def volts(node):
        if node in pins:
            return pins[node]
        key = f"v({prefix}.{node})".lower()
        if key not in voltages:
            raise KeyError(f"{key} is not in the operating point")
        return float(voltages[key])
    rise = {node: volts(node) - vss_pin for node in nodes["VSS"]}
    drop = {node: vdda_pin - volts(node) for node in nodes["VDDA"]}
    worst_rise, worst_drop = max(rise, key=rise.get), max(drop, key=drop.get)
    return {"vss_rise_max": rise[worst_rise], "vss_rise_min": min(rise.values()), "vss_worst": worst_rise,
            "vdda_drop_max": drop[worst_drop], "vdda_drop_min": min(drop.values()), "vdda_worst": worst_drop}


def p_crossings(x, diffs, window=P_WINDOW):
    """The 21 zero crossings of the P sums in x = -8..136, in order: crossing c is sought on P_q with
    q = ((c / 8 + 3) mod 8) - 3 (column q + 3 of diffs, V(PqP) - V(PqN) at each x), linearly interpolated,
    the one nearest c within window; a crossing not found is nan."""
    x = np.asarray(x, dtype=float)
    z = np.asarray(diffs, dtype=float)
    if x.ndim != 1 or x.size < 2 or np.any(np.diff(x) <= 0):
        raise ValueError("the sweep's positions must rise from point to point")
    if z.shape != (x.size, 8) or not np.all(np.isfinite(z)):
        raise ValueError(f"the P sums must hold 8 finite values at each of the {x.size} sweep points")
    found = np.full(P_CROSSINGS.size, np.nan)
    for n, c in enumerate(P_CROSSINGS):
        column = z[:, int((c / 8 + 3) % 8)]
        positive = column >= 0
        at = np.nonzero(positive[1:] != positive[:-1])[0]
        cross = x[at] - column[at] * (x[at + 1] - x[at]) / (column[at + 1] - column[at])
        near = np.abs(cross - c) <= window
        if near.any():
            found[n] = cross[near][np.argmin(np.abs(cross[near] - c))]
    return found


def largest_shift(reference, moved, what):
    """(largest |moved - reference|, its index); a crossing missing from either is an error."""
    reference, moved = np.asarray(reference, dtype=float), np.asarray(moved, dtype=float)
    if reference.shape != moved.shape or reference.size == 0:
        raise ValueError(f"{what}: {reference.size} crossings against {moved.size}")
    lost = np.nonzero(np.isnan(reference) | np.isnan(moved))[0]
    if lost.size:
        raise ValueError(f"{what}: {lost.size} crossings missing (first at index {lost[0]})")
    shift = moved - reference
    k = int(np.argmax(np.abs(shift)))
    return float(shift[k]), k


# ------------------------------------------------------------------------------------------------ decks

def core_deck(core, x, raw):
    """The core alone with core_pd's sources at MODE=1 (PD low): an operating point at x written to raw."""
    inp, inn = bench.x_volts(x)
    return f"""* supply_ir: the core alone at MODE=1, x = {x}
.include {core}
.options method=gear klu
VVDDA vdda 0 {{vdd}}
VPD pd 0 0
VPDB pdb 0 {{vdd}}
VMODEB modeb 0 0
VINP inp_s 0 {inp:.9g}
RINP inp_s inp 50
VINN inn_s 0 {inn:.9g}
RINN inn_s inn 50
VREFT reft_s 0 {bench.REFT}
RREFT reft_s reft 25
VREFB refb_s 0 {bench.REFB}
RREFB refb_s refb 25
IVB 0 vb 10u
XDVB vb vb 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCORE inp inn reft refb pd pdb modeb vb p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n
+ r0p r0n r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n r8p r8n r9p r9n vdda 0 core
.control
op
set filetype=ascii
write {raw}
.endc
.end
"""


def sweep_deck(cells, step):
    """tusfold_fe at MODE=1 (zcnom's sources), a DC sweep of x writing the eight P sums and 16 interpolator outputs."""
    lets = "\n".join([f"let p{q} = v(xfe.p{q}p) - v(xfe.p{q}n)" for q in range(8)]
                     + [f"let z{k} = v(i{k}p) - v(i{k}n)" for k in range(16)])
    return f"""* supply_ir: DC sweep of the front end at MODE=1
{''.join(f'.include {path}' + chr(10) for path in cells)}.include {ROOT}/cells/tusfold.sp
.options method=gear klu
vvdda vdda 0 {{vdd}}
vcm cm 0 {bench.CM}
vx xv 0 0
einp inp_s cm xv 0 {bench.LSB / 2}
einn inn_s cm xv 0 {-bench.LSB / 2}
rinp inp_s inp 50
rinn inn_s inn 50
vreft reft_s 0 {bench.REFT}
rreft reft_s reft 25
vrefb refb_s 0 {bench.REFB}
rrefb refb_s refb 25
iibias 0 ibias 10u
ribias ibias 0 1meg
vpd pd 0 0
vmode mode 0 {{vdd}}
xfe vdda 0 inp inn reft refb ibias pd mode {' '.join(f'i{k}p i{k}n' for k in range(16))} {' '.join(f'co{i}p co{i}n' for i in range(10))} tusfold_fe
.control
dc vx {SWEEP_FROM - 64:.2f} {SWEEP_TO - 64:.2f} {step}
{lets}
wrdata sweep.txt {' '.join(f'p{q}' for q in range(8))} {' '.join(f'z{k}' for k in range(16))}
.endc
.end
"""


def cells_with(core):
    """The converter's cell netlists (bench.cell_netlists) with the core's replaced by core."""
    paths = bench.cell_netlists()
    cores = [p for p in paths if p.name.startswith("core")]
    if len(cores) != 1:
        raise sim.SimError(f"the cells list {len(cores)} core netlists, not one")
    return [core if p == cores[0] else p for p in paths]


def run_op(core, x, folder, corner):
    folder = Path(folder)
    sim.run(core_deck(core, x, "op.raw"), folder, sim.header(corner))
    try:
        table = parse_raw((folder / "op.raw").read_text())
    except (OSError, RawError) as error:
        raise sim.SimError(f"{folder / 'op.raw'}: {error}") from None
    if any(values.size != 1 for values in table.values()):
        raise sim.SimError(f"{folder / 'op.raw'} holds more than one point")
    return {name: float(values[0]) for name, values in table.items()}


def run_sweep(core, folder, corner, step):
    folder = Path(folder)
    sim.run(sweep_deck(cells_with(core), step), folder, sim.header(corner))
    x, columns = bench.read_columns(folder / "sweep.txt", 24, "the P sums and interpolator outputs")
    x = x + 64
    if x[0] > SWEEP_FROM + 1e-6 or x[-1] < SWEEP_TO - 1e-6:
        raise sim.SimError(f"{folder}: the sweep covers {x[0]:.2f}..{x[-1]:.2f}, not {SWEEP_FROM}..{SWEEP_TO}")
    return x, columns[:, :8], columns[:, 8:]


def crossing_shifts(reference, run):
    """(P shift, its place, fine shift, its place, fine pattern peak) of sweep run against sweep reference, each
    (x, P sums, interpolator outputs); shifts signed, in LSB, from reference to run."""
    (x0, p0, z0), (x1, p1, z1) = reference, run
    p_shift, k = largest_shift(p_crossings(x0, p0), p_crossings(x1, p1), "P sums")
    fine0, slopes = measure.crossings(x0, z0)
    fine1, _ = measure.crossings(x1, z1, centres=fine0, slopes=slopes)
    fine_shift, j = largest_shift(fine0, fine1, "fine crossings")
    return p_shift, P_CROSSINGS[k], fine_shift, measure.ideal_crossings()[j], measure.crossing_pattern(fine1)[1]


def swing_mv(p):
    """Half the peak-to-peak differential swing of the P sums, mean over the eight, in mV."""
    return 1e3 * 0.5 * float((p.max(axis=0) - p.min(axis=0)).mean())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--rc", required=True, help="the core with its supply resistance (scripts/supply_rc.py)")
    parser.add_argument("--nodes", required=True, help="its supply nodes on a device (scripts/supply_rc.py --nodes)")
    parser.add_argument("--c", default=str(ROOT / "build" / "extracted" / "core.merged.spice"),
                        help="the core with capacitance only (make extract)")
    parser.add_argument("--full-rc", help="also sweep the core with every net's resistance (the whole rc extraction)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "build" / "supply_ir" / "runs"))
    parser.add_argument("--step", type=float, default=0.25, help="sweep step in LSB")
    parser.add_argument("--skip-sweep", action="store_true", help="operating points only (the record needs the sweep)")
    args = parser.parse_args(argv)
    rc, c, out = Path(args.rc).resolve(), Path(args.c).resolve(), Path(args.out) / args.corner
    full = Path(args.full_rc).resolve() if args.full_rc else None
    found = {}
    try:
        for path in (rc, c, Path(args.nodes)) + ((full,) if full else ()):
            if not path.is_file():
                raise sim.SimError(f"{path} is missing")
        nodes = read_nodes(Path(args.nodes).read_text())
        print(f"supply nodes on a device: VSS {len(nodes['VSS'])}, VDDA {len(nodes['VDDA'])}")
        for x in XS_OP:
            tag = f"x{x:g}".replace(".", "p")
            v_rc = run_op(rc, x, out / f"op_rc_{tag}", args.corner)
            v_c = run_op(c, x, out / f"op_c_{tag}", args.corner)
            d = supply_drops(v_rc, nodes, 0.0, v_rc["v(vdda)"], "xcore")
            print(f"worst nodes at x = {x:g}: VSS {d['vss_worst']}, VDDA {d['vdda_worst']}")
            found.update({f"vss_rise_max_mv_{tag}": 1e3 * d["vss_rise_max"],
                          f"vss_spread_mv_{tag}": 1e3 * (d["vss_rise_max"] - d["vss_rise_min"]),
                          f"vdda_drop_max_mv_{tag}": 1e3 * d["vdda_drop_max"],
                          f"vdda_spread_mv_{tag}": 1e3 * (d["vdda_drop_max"] - d["vdda_drop_min"]),
                          f"i_core_rc_ua_{tag}": -1e6 * v_rc["i(vvdda)"], f"i_core_c_ua_{tag}": -1e6 * v_c["i(vvdda)"]})
        if args.skip_sweep:
            print("the sweeps were not run (--skip-sweep): no crossing figure")
            return 0
        jobs = {"c": c, "rc": rc} | ({"full": full} if full else {})
        order = sorted(jobs, key=lambda name: name != "full")      # the longest sweep first
        done = bench.side_by_side(lambda name: run_sweep(jobs[name], out / f"sweep_{name}", args.corner, args.step),
                                  order, 2)
        sweeps = dict(zip(order, done))
        for name, prefix in (("rc", ""), ("full", "full_")):
            if name not in sweeps:
                continue
            p_shift, p_at, fine_shift, fine_at, peak = crossing_shifts(sweeps["c"], sweeps[name])
            print(f"largest shifts with the {name} core: P crossing at x = {p_at:g}, fine crossing at x = {fine_at:g}")
            found.update({f"{prefix}fine_shift_max_lsb": abs(fine_shift), f"{prefix}p_shift_max_lsb": abs(p_shift),
                          f"{prefix}fine_shift_signed_lsb": fine_shift, f"{prefix}p_shift_signed_lsb": p_shift,
                          f"{prefix}fine_peak_err_lsb": peak, f"{prefix}p_swing_mv": swing_mv(sweeps[name][1])})
        found.update(fine_peak_err_c_lsb=measure.crossing_pattern(measure.crossings(*sweeps["c"][::2])[0])[1],
                     p_swing_c_mv=swing_mv(sweeps["c"][1]))
    except (sim.SimError, OSError, ValueError, KeyError) as error:
        print(f"supply_ir failed: {error}", file=sys.stderr)
        return 1
    finally:
        # the figures found, a failed run's too; the supply's own first, then the rest in the order found
        first = [name for name in FIRST if name in found]
        bench.figures(**{name: found[name] for name in first + [n for n in found if n not in first]})
    return 0


if __name__ == "__main__":
    sys.exit(main())
