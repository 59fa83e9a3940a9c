"""Records too long for CI, through the real-number model fitted at a corner: linearity from a slow ramp, a
long spectrum, SNDR against input frequency up to Nyquist at both speeds, and SNDR over mismatch samples.

    python3 scripts/model_records.py linearity --corner tt
    python3 scripts/model_records.py spectrum --corner tt
    python3 scripts/model_records.py sweep --corner tt
    python3 scripts/model_records.py mismatch --corner tt --samples 10

Each record fits the model at the corner and mode from block runs of the transistor circuit (tusfold/fit.py,
the same fit as the sign-off's model bench; with mismatch, the block runs take the corner's _mismatch
libraries and the seed), runs it in Verilator and prints its figures as 'name = number' (view: model). The
Makefile's model-* targets record them in doc/records/. A run that fails stops the record with a message.
"""

import argparse
import concurrent.futures
import multiprocessing
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tusfold import bench, measure, model  # noqa: E402

RAMP_PER_CODE = 16                        # samples a code on the slow ramp: 1/16 LSB a sample
SPECTRUM_SAMPLES, SWEEP_SAMPLES, RUNIN = 8192, 1024, 16
SWEEP_MHZ = {1: [1.0, 2.5, 4.9, 7.5, 10.0, 15.0, 19.9], 0: [0.5, 1.0, 2.5, 4.9]}


def sine_record(setting, mode, params, samples, fin):
    """(codes, cycles, fin) of a coherent -0.5 dBFS sine near fin through the model, after RUNIN samples."""
    fs = 1 / bench.PERIOD[mode]
    cycles = measure.coherent_cycles(samples, fs, fin)
    fin = cycles * fs / samples
    stimulus = model.Sine(64.0, 64 * 10 ** (bench.MODEL_DBFS / 20), fin, 0.0)
    codes = bench.model_run(setting, mode, params, RUNIN + samples, stimulus)[RUNIN:]
    return codes, cycles, fin


def tag(mhz):
    return f"{mhz:g}".replace(".", "p")


def linearity(setting):
    """DNL and INL from a ramp of 1/16 LSB a sample over x = -1..129, at both speeds."""
    for mode in (1, 0):
        params = bench.model_fit(setting, mode)
        samples = 130 * RAMP_PER_CODE
        period = bench.PERIOD[mode]

        def x_at(t):    # sample k (at edge k, time T_PRE + k period) reads x = -1 + (k - ENCODER_HOLD) / RAMP_PER_CODE
            return -1.0 + ((t - bench.T_PRE) / period - bench.ENCODER_HOLD) / RAMP_PER_CODE

        stop = bench.T_PRE + (samples + bench.ENCODER_HOLD + 2) * period
        points = [(0.0, x_at(0.0)), (stop * 1e9, x_at(stop))]
        codes = bench.model_run(setting, mode, params, samples + bench.ENCODER_HOLD, model.Pwl(points))[bench.ENCODER_HOLD:]
        x = -1.0 + np.arange(codes.size) / RAMP_PER_CODE
        edges = measure.code_edges(x, codes)
        dnl, inl = measure.dnl_inl(edges)
        rate = bench.RATE[mode]
        np.savetxt(setting.folder / f"edges{rate}.txt", np.column_stack([np.arange(1, 128), edges]),
                   fmt=["%d", "%.4f"], header="edge k (code k-1 to k), position x (LSB)")
        bench.figures(**{f"codes_hit_{rate}": measure.codes_hit(codes), f"backsteps_{rate}": measure.backsteps(codes),
                         f"dnl_max_lsb_{rate}": float(np.nanmax(np.abs(dnl))), f"inl_max_lsb_{rate}": float(np.nanmax(np.abs(inl))),
                         f"missing_edges_{rate}": int(np.sum(np.isnan(edges)))})


def spectrum(setting):
    """SNDR, SFDR and ENOB of 8192 samples near 4.9 MHz at 40 MS/s."""
    params = bench.model_fit(setting, 1)
    codes, cycles, fin = sine_record(setting, 1, params, SPECTRUM_SAMPLES, 4.9e6)
    np.savetxt(setting.folder / "spectrum_codes.txt", codes, fmt="%d", header=f"{cycles} cycles of {fin:.6g} Hz at 40 MS/s")
    sndr = measure.sndr_db(codes, cycles)
    bench.figures(sndr_db=sndr, sfdr_db=measure.sfdr_db(codes, cycles), enob_bits=(sndr - 1.76) / 6.02,
                  fin_mhz=fin / 1e6, samples=SPECTRUM_SAMPLES)


def sweep(setting):
    """SNDR against input frequency up to Nyquist at 40 MS/s and 10 MS/s, 1024 samples a point."""
    for mode in (1, 0):
        params = bench.model_fit(setting, mode)
        rate = bench.RATE[mode]
        for mhz in SWEEP_MHZ[mode]:
            codes, cycles, fin = sine_record(setting, mode, params, SWEEP_SAMPLES, mhz * 1e6)
            bench.figures(**{f"sndr_db_{rate}_{tag(mhz)}mhz": measure.sndr_db(codes, cycles),
                             f"sfdr_db_{rate}_{tag(mhz)}mhz": measure.sfdr_db(codes, cycles)})


def mismatch_seed(corner, out, seed):
    """One seed of the mismatch record in its own folder (out/seedN): ({mode: SNDR}, None), or what it got
    and the error that stopped it."""
    setting = bench.Setting(corner, Path(out) / f"seed{seed}", mismatch=True, seed=seed)
    found = {}
    try:
        for mode in (1, 0):
            params = bench.model_fit(setting, mode)
            codes, cycles, _ = sine_record(setting, mode, params, SWEEP_SAMPLES, 4.9e6)
            found[mode] = measure.sndr_db(codes, cycles)
            bench.figures(**{f"seed{seed}_sndr_db_{bench.RATE[mode]}": found[mode]})
    except (bench.sim.SimError, ValueError, RuntimeError) as error:
        print(f"seed {seed} failed: {error}", file=sys.stderr, flush=True)
        bench.figures(**{f"seed{seed}_failed": 1})
        return found, str(error)
    return found, None


def mismatch(corner, samples, out):
    """SNDR near 4.9 MHz at both speeds, the model fitted from block runs with mismatch seeds 1..samples, two seeds
    at a time, each in a process and a folder of its own (the fit keeps its run times in module state). A seed
    whose block runs or model run fail is printed as failed and the others go on; the record then fails."""
    seeds = list(range(1, samples + 1))
    with concurrent.futures.ProcessPoolExecutor(2, mp_context=multiprocessing.get_context("fork")) as pool:
        results = list(pool.map(mismatch_seed, [corner] * samples, [out] * samples, seeds))
    sndrs = {mode: [found[mode] for found, _ in results if mode in found] for mode in (1, 0)}
    failed = [seed for seed, (_, error) in zip(seeds, results) if error]
    for mode in (1, 0):
        rate = bench.RATE[mode]
        if sndrs[mode]:
            bench.figures(**{f"worst_sndr_db_{rate}": min(sndrs[mode]), f"below_40db_{rate}": sum(v < 40 for v in sndrs[mode]),
                             f"samples_{rate}": len(sndrs[mode])})
    bench.figures(seeds=samples, failed_seeds=len(failed))
    if failed:
        raise RuntimeError(f"mismatch: seeds {sorted(failed)} did not run to their end")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("record", choices=["linearity", "spectrum", "sweep", "mismatch"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=10, help="mismatch samples (seeds 1..N)")
    parser.add_argument("--out", default=None, help="run folder (default build/model_records/RECORD)")
    args = parser.parse_args(argv)
    out = args.out or str(bench.ROOT / "build" / "model_records" / args.record)
    try:
        if args.record == "mismatch":
            mismatch(args.corner, args.samples, out)
        else:
            {"linearity": linearity, "spectrum": spectrum, "sweep": sweep}[args.record](bench.Setting(args.corner, out))
    except (bench.sim.SimError, ValueError, RuntimeError) as error:
        print(f"{args.record} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
