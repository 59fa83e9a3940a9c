"""Measurements of the converter's benches: code edges, DNL/INL, DC error, ramp joins, SNDR, fine zero
crossings, wake-up, the codes after a mode change, the sine's delay and coarse errors, and what the coarse preamps read.

Positions are in LSB: x = 64 + Vid / 7.8125 mV, full scale x = 0..128, and the ideal code of an input
x is floor(x) clamped to 0..127, so the ideal edge between code k-1 and code k lies at x = k.
Every function checks its input and raises ValueError with a plain message when it is missing,
empty, of the wrong shape, not finite, or outside the 7-bit code range.
"""

import math

import numpy as np

BITS = 7
CODES = 1 << BITS
LSB_VOLTS = 1.0 / CODES  # differential full scale is 1 V: 7.8125 mV a code


def _array(values, name, integer=False, length=None):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds something that is not a number") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    if length is not None and array.size != length:
        raise ValueError(f"{name} has {array.size} values where {length} are needed")
    if integer:
        if np.any(array != np.round(array)) or np.any(array < 0) or np.any(array >= CODES):
            raise ValueError(f"{name} holds a value that is not a code 0..{CODES - 1}")
        return array.astype(int)
    return array


def ideal_code(x):
    """The ideal code of each input position x: floor(x), clamped to 0..127."""
    return np.clip(np.floor(_array(x, "x")), 0, CODES - 1).astype(int)


def decode(levels, vdd):
    """Codes from sampled output pin voltages: levels[n][b] is bit b (b = 0 is the LSB) of sample n.

    A level between 20% and 80% of vdd is neither a 0 nor a 1, and fails.
    """
    if levels is None:
        raise ValueError("the output levels are missing")
    array = np.asarray(levels, dtype=float)
    if array.ndim != 2 or array.shape[0] == 0 or array.shape[1] != BITS:
        raise ValueError(f"the output levels must be samples of {BITS} bits each")
    if not np.all(np.isfinite(array)) or not vdd > 0:
        raise ValueError("the output levels or the supply are not finite numbers")
    unclear = (array > 0.2 * vdd) & (array < 0.8 * vdd)
    if np.any(unclear):
        sample, bit = np.argwhere(unclear)[0]
        raise ValueError(f"sample {sample}: bit {bit} is at {array[sample, bit]:.3f} V, neither a 0 nor a 1")
    return ((array > 0.5 * vdd).astype(int) << np.arange(BITS)).sum(axis=1)


def codes_hit(codes):
    """How many of the 128 codes appear."""
    return int(np.unique(_array(codes, "codes", integer=True)).size)


def backsteps(codes):
    """How many times a code is lower than the one before it (along a rising ramp)."""
    array = _array(codes, "codes", integer=True)
    return int(np.sum(np.diff(array) < 0))


def dc_errors(x, codes):
    """code - ideal code for each input."""
    x = _array(x, "x")
    return _array(codes, "codes", integer=True, length=x.size) - ideal_code(x)


def worst_dc_error(x, codes):
    """(worst |code - ideal code|, the index of the input where it is): the first such input on a tie."""
    errors = np.abs(dc_errors(x, codes))
    index = int(np.argmax(errors))
    return int(errors[index]), index


def worst_code_diff(codes, reference):
    """(worst |codes - reference|, the index where it is, the first on a tie) of two records of the same inputs."""
    codes = _array(codes, "codes", integer=True)
    reference = _array(reference, "reference codes", integer=True, length=codes.size)
    diff = np.abs(codes - reference)
    index = int(np.argmax(diff))
    return int(diff[index]), index


def code_edges(x, codes):
    """The input positions of the edges k-1 -> k (k = 1..127) along a rising ramp.

    An edge lies midway between the last sample below code k and the first at or above it. A code
    that never appears leaves the edges around it where the ramp crossed them; an edge that the
    ramp never crossed is nan.
    """
    x = _array(x, "x")
    codes = _array(codes, "codes", integer=True, length=x.size)
    if np.any(np.diff(x) <= 0):
        raise ValueError("x must rise from sample to sample")
    edges = np.full(CODES - 1, np.nan)
    for k in range(1, CODES):
        above = np.nonzero(codes >= k)[0]
        if above.size and above[0] > 0:
            first = above[0]
            edges[k - 1] = 0.5 * (x[first - 1] + x[first])
    return edges


def dnl_inl(edges):
    """(DNL, INL) in LSB of codes 1..126 and edges 1..127, from code_edges; nan where an edge is missing."""
    edges = np.asarray(edges, dtype=float)
    if edges.shape != (CODES - 1,):
        raise ValueError(f"edges must hold the {CODES - 1} edges 1..{CODES - 1}")
    dnl = np.diff(edges) - 1.0
    inl = edges - np.arange(1, CODES)
    return dnl, inl


def _coherent_spectrum(codes, cycles):
    """(power spectrum from DC to Nyquist, the signal bin's power) of a coherently sampled sine."""
    codes = _array(codes, "codes", integer=True)
    n = codes.size
    if n < 16 or not isinstance(cycles, (int, np.integer)) or not 0 < cycles < n / 2 or math.gcd(int(cycles), n) != 1:
        raise ValueError("a coherent record needs at least 16 samples and a whole number of cycles below n/2, coprime with n")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    if spectrum[cycles] <= 0:
        raise ValueError("the record holds no signal at its test frequency")
    return spectrum, spectrum[cycles]


def sndr_db(codes, cycles):
    """SNDR in dB of a coherently sampled sine: `cycles` periods in len(codes) samples (coprime).

    Signal is the FFT bin `cycles` (no window: coherent sampling leaves no leakage); noise and
    distortion are every other bin but DC, up to Nyquist.
    """
    spectrum, signal = _coherent_spectrum(codes, cycles)
    rest = spectrum[1:].sum() - signal
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def sfdr_db(codes, cycles):
    """SFDR in dB of a coherently sampled sine (as sndr_db): the signal bin against the largest other bin but DC,
    up to Nyquist."""
    spectrum, signal = _coherent_spectrum(codes, cycles)
    spurs = np.delete(spectrum[1:], cycles - 1)
    if spurs.max() <= 0:
        return math.inf
    return 10 * math.log10(signal / spurs.max())


def coherent_cycles(samples, fs, fin):
    """The odd whole number of cycles in `samples` samples nearest fin at rate fs (coprime with a power of 2)."""
    cycles = int(round(fin / fs * samples))
    cycles += cycles % 2 == 0
    return cycles


# ------------------------------------------------------------------------------- joined segments

def join_segments(parts, runin, overlap=2, tolerance=1):
    """(codes, join misses) of a run cut into segments that were simulated side by side.

    parts[i] holds segment i's codes: `runin` codes of its run-in, then its body. The body of segment
    i follows the body of segment i-1, and the last `overlap` run-in codes of segment i are the same
    samples as the last `overlap` body codes of segment i-1 (the first run-in codes let the segment
    settle and are not compared). Each such pair whose codes differ by more than `tolerance` is a join
    miss. Returns the bodies joined in order and the number of join misses.
    """
    if parts is None or len(parts) == 0:
        raise ValueError("the segments are missing")
    if not isinstance(runin, (int, np.integer)) or runin < 0 or not 0 <= overlap <= runin:
        raise ValueError("the run-in must be a whole number of samples, at least the overlap")
    codes, misses = [], 0
    for index, part in enumerate(parts):
        part = _array(part, f"segment {index}", integer=True)
        if part.size <= runin:
            raise ValueError(f"segment {index} has {part.size} codes, no more than its run-in of {runin}")
        body = part[runin:]
        if index and overlap:
            previous = np.array(codes[-overlap:])
            if previous.size < overlap:
                raise ValueError(f"segment {index - 1} is shorter than the overlap of {overlap}")
            misses += int(np.sum(np.abs(part[runin - overlap:runin] - previous) > tolerance))
        codes += list(body)
    return np.array(codes, dtype=int), misses


# ---------------------------------------------------------------------- fine zero crossings (zc)

FINE_OUTPUTS = 16
ZC_WINDOW = 8.0    # LSB: a crossing further than this from its reference is lost


def ideal_crossings():
    """The fine zero crossings k + 16 m that transitions 0..128 need, in order; output k = position mod 16."""
    return np.array([k + 16 * m for m in range(9) for k in range(FINE_OUTPUTS) if k + 16 * m <= CODES], dtype=float)


def crossings(x, outputs, centres=None, slopes=None, window=ZC_WINDOW):
    """(positions, slope signs) of the fine zero crossings found in a DC sweep of the interpolator outputs.

    x: the sweep's input positions (rising); outputs[n][k]: output k (differential, any unit) at x[n].
    Crossing i is sought on output ideal_crossings()[i] mod 16: its linearly interpolated zero crossing
    nearest centres[i] (default: the ideal position) within `window` (inclusive), and, where slopes is
    given, with the slope sign slopes[i] (+1 rising, -1 falling: the crossings of one output alternate,
    so a crossing is not taken for its neighbour 16 positions away). A crossing that is not there (it
    vanished, left its window or the sweep) is nan, with slope 0.
    """
    x = _array(x, "x")
    if np.any(np.diff(x) <= 0):
        raise ValueError("the sweep's positions must rise from point to point")
    z = np.asarray(outputs, dtype=float) if outputs is not None else None
    if z is None or z.ndim != 2 or z.shape != (x.size, FINE_OUTPUTS):
        raise ValueError(f"the outputs must hold {FINE_OUTPUTS} values at each of the {x.size} sweep points")
    if not np.all(np.isfinite(z)):
        raise ValueError("the outputs hold a value that is not finite")
    ideal = ideal_crossings()
    centres = ideal if centres is None else np.asarray(centres, dtype=float)
    if centres.shape != ideal.shape:
        raise ValueError(f"{ideal.size} centres are needed, one a crossing")
    if slopes is not None and np.shape(slopes) != ideal.shape:
        raise ValueError(f"{ideal.size} slope signs are needed, one a crossing")
    found, signs = np.full(ideal.size, np.nan), np.zeros(ideal.size, dtype=int)
    for k in range(FINE_OUTPUTS):
        column = z[:, k]
        positive = column >= 0
        at = np.nonzero(positive[1:] != positive[:-1])[0]
        cross = x[at] - column[at] * (x[at + 1] - x[at]) / (column[at + 1] - column[at])
        sign = np.where(column[at + 1] > column[at], 1, -1)
        for i in np.nonzero(ideal % FINE_OUTPUTS == k)[0]:
            if np.isnan(centres[i]):
                continue
            near = np.abs(cross - centres[i]) <= window
            if slopes is not None:
                near &= sign == slopes[i]
            if near.any():
                pick = np.nonzero(near)[0][np.argmin(np.abs(cross[near] - centres[i]))]
                found[i], signs[i] = cross[pick], sign[pick]
    return found, signs


def crossing_pattern(found, window=ZC_WINDOW):
    """(rms, peak, lost) of the mismatch-free crossings' errors found - (k + 16 m), in LSB.

    A crossing that was not found (nan) is lost and enters both figures as an error of the full window.
    """
    found = np.asarray(found, dtype=float)
    ideal = ideal_crossings()
    if found.shape != ideal.shape:
        raise ValueError(f"{ideal.size} crossings are needed")
    lost = np.isnan(found)
    error = np.where(lost, window, np.abs(found - ideal))
    return float(np.sqrt(np.mean(error ** 2))), float(np.max(error)), int(lost.sum())


def crossing_line_pattern(found):
    """(rms, peak, gain %, offset) of the mismatch-free crossings about their best straight line, in LSB.

    The line found = (1 + gain/100) (k + 16 m) + offset is fitted by least squares over the 129 crossings;
    what is left about it is the fold and interpolation pattern, apart from the ladder's gain and offset.
    A lost crossing (nan) has no place on a line: ValueError (crossing_pattern counts it).
    """
    found = np.asarray(found, dtype=float)
    ideal = ideal_crossings()
    if found.shape != ideal.shape:
        raise ValueError(f"{ideal.size} crossings are needed")
    if not np.all(np.isfinite(found)):
        raise ValueError("a crossing is lost, so no straight line can be fitted")
    slope, offset = np.polyfit(ideal, found, 1)
    rest = found - (slope * ideal + offset)
    return float(np.sqrt(np.mean(rest ** 2))), float(np.max(np.abs(rest))), float(100 * (slope - 1)), float(offset)


def crossing_sigma(nominal, mismatch, window=ZC_WINDOW):
    """(sigma, lost, worst) of the shifts mismatch - nominal of the same crossings, in LSB.

    sigma is the standard deviation of the shifts over all crossings. A crossing missing from either
    sweep (it vanished, or left its window of `window` about the mismatch-free crossing) is lost: it
    enters sigma as a shift of the full window from the mean shift of the crossings found, upwards and
    downwards in turn, so that each lost crossing raises sigma as a shift of the window would (one lost
    crossing in 129 alone gives 0.70 LSB). worst is the largest |shift| of a crossing found (0 if none).
    A mismatch sweep whose crossings are those of its mismatch-free twin had no mismatch: ValueError.
    """
    nominal = np.asarray(nominal, dtype=float)
    mismatch = np.asarray(mismatch, dtype=float)
    if nominal.shape != ideal_crossings().shape or mismatch.shape != nominal.shape:
        raise ValueError(f"both sweeps need their {ideal_crossings().size} crossings")
    shift = mismatch - nominal
    lost = np.isnan(shift)
    if np.isnan(nominal).all():
        raise ValueError("the mismatch-free sweep has no fine crossing at all")
    if np.array_equal(np.isnan(nominal), np.isnan(mismatch)) and np.all(np.abs(shift[~lost]) < 1e-6):
        raise ValueError("the crossings with mismatch are those without it: no mismatch was applied")
    mean = float(np.mean(shift[~lost])) if (~lost).any() else 0.0
    turns = np.where(np.arange(int(lost.sum())) % 2 == 0, 1.0, -1.0)
    shift[lost] = mean + window * turns
    worst = float(np.max(np.abs(mismatch - nominal)[~lost])) if (~lost).any() else 0.0
    return float(np.std(shift)), int(lost.sum()), worst


# ------------------------------------------------------------------------------------------ wake

class WakeError(ValueError):
    """The converter did not wake to its input; `figures` holds what could be measured."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


def wake(codes, shown_at, release, hold_end, ideal, tail=4):
    """Figures of a wake from power-down, from the codes that D showed one after another.

    codes[i] is shown on D from time shown_at[i] (rising); PD is released at `release`. The settled
    code is the last one, and the last `tail` codes must lie within 1 LSB of it (else the codes keep
    changing) and it within 1 LSB of `ideal`, the ideal code of the input; otherwise WakeError. After
    the release the encoder holds D at 0 until hold_end: a 0 shown before then is not a wrong code;
    any other code shown after the release more than 1 LSB from the settled code is. Returns a dict:
    t_wake (from the release to the first code after which every code is within 1 LSB of the settled
    one), wrong_codes, settled_code, settled_err_lsb and code_in_pd_max (codes shown before the release).
    """
    codes = _array(codes, "codes", integer=True)
    shown_at = _array(shown_at, "times", length=codes.size)
    if np.any(np.diff(shown_at) <= 0):
        raise ValueError("the codes' times must rise")
    if not (np.isfinite(release) and np.isfinite(hold_end)) or hold_end < release:
        raise ValueError("the release and the end of the hold must be times, the hold after the release")
    after = shown_at >= release
    if not isinstance(tail, (int, np.integer)) or tail < 1 or after.sum() < tail:
        raise ValueError(f"at least {tail} codes after the release are needed")
    settled = int(codes[-1])
    figures = {"settled_code": settled, "settled_err_lsb": abs(settled - int(ideal)),
               "code_in_pd_max": int(codes[~after].max()) if (~after).any() else 0}
    off = np.abs(codes - settled) > 1
    if off[-tail:].any():
        raise WakeError(f"the codes do not settle: the last {tail} are {list(codes[-tail:])}", figures)
    if figures["settled_err_lsb"] > 1:
        raise WakeError(f"the code settles at {settled}, {figures['settled_err_lsb']} LSB from the input's code {int(ideal)}",
                        figures)
    bad = np.nonzero(off & after)[0]
    first = bad[-1] + 1 if bad.size else int(np.argmax(after))
    excused = (codes == 0) & (shown_at < hold_end)
    figures["wrong_codes"] = int(np.sum(off & after & ~excused))
    figures["t_wake"] = float(shown_at[first] - release)
    return figures


# ----------------------------------------------------------------------------------- mode change

def valid_after(codes, shown_at, start, ideal, limit=500e-9, tail=4):
    """Figures of the codes shown after the converter resumes at `start` (EN rises, or PD falls, after a
    mode change), judged against `ideal`, the ideal code of the input.

    codes[i] is shown on D from time shown_at[i] (rising); codes shown before `start` are not judged. A code
    more than 1 LSB from `ideal` is off. At least `tail` codes must be shown at or after start + limit, else
    the record is too short to judge the limit (ValueError). Returns a dict: t_valid (from `start` to the
    first code after which every code is within 1 LSB of `ideal`; nan if the last code is off),
    wrong_after_limit (off codes shown at or after start + limit: the datasheet's rule allows none),
    off_before_limit (off codes shown from `start` up to start + limit), worst_err_after_limit (largest
    |code - ideal| shown at or after start + limit) and settled_err_lsb (|last code - ideal|).
    """
    codes = _array(codes, "codes", integer=True)
    shown_at = _array(shown_at, "times", length=codes.size)
    if np.any(np.diff(shown_at) <= 0):
        raise ValueError("the codes' times must rise")
    if not np.isfinite(start) or not (np.isfinite(limit) and limit > 0):
        raise ValueError("the start must be a time and the limit a positive time")
    if not isinstance(ideal, (int, np.integer)) or not 0 <= ideal < CODES:
        raise ValueError(f"the ideal code must be a code 0..{CODES - 1}")
    if not isinstance(tail, (int, np.integer)) or tail < 1:
        raise ValueError("the tail must be a whole number of codes, at least 1")
    after = shown_at >= start
    late = shown_at >= start + limit
    if late.sum() < tail:
        raise ValueError(f"{int(late.sum())} codes are shown {limit * 1e9:.0f} ns after the start, where {tail} are needed")
    error = np.abs(codes - int(ideal))
    off = error > 1
    bad = np.nonzero(off & after)[0]
    if bad.size and bad[-1] == codes.size - 1:
        t_valid = math.nan
    else:
        first = bad[-1] + 1 if bad.size else int(np.argmax(after))
        t_valid = float(shown_at[first] - start)
    return {"t_valid": t_valid, "wrong_after_limit": int(np.sum(off & late)),
            "off_before_limit": int(np.sum(off & after & ~late)), "worst_err_after_limit": int(error[late].max()),
            "settled_err_lsb": int(error[-1])}


# ------------------------------------------------------------------------------------------ sine

COARSE_REFS = -8.0 + 16.0 * np.arange(10)   # coarse reference positions; c_i = 1 when x > COARSE_REFS[i]


def bits(levels, vdd, count):
    """0/1 of sampled logic levels: levels[n][b] is bit b of sample n; a level between 20% and 80% of vdd fails."""
    array = np.asarray(levels, dtype=float) if levels is not None else None
    if array is None or array.ndim != 2 or array.shape[0] == 0 or array.shape[1] != count:
        raise ValueError(f"the levels must be samples of {count} bits each")
    if not np.all(np.isfinite(array)) or not vdd > 0:
        raise ValueError("the levels or the supply are not finite numbers")
    unclear = (array > 0.2 * vdd) & (array < 0.8 * vdd)
    if np.any(unclear):
        sample, bit = np.argwhere(unclear)[0]
        raise ValueError(f"sample {sample}: bit {bit} is at {array[sample, bit]:.3f} V, neither a 0 nor a 1")
    return (array > 0.5 * vdd).astype(int)


def sine_fit(codes, times, x_at, taus):
    """(tau, worst) of codes sampled from an input x_at(t) at `times`: the delay tau (from `taus`) for which
    worst = max |code - ideal code of x_at(t - tau)| is least. Among delays with that least worst error,
    tau is the one whose codes' centres (code + 0.5) lie nearest the input in the rms. A tau at either end
    of `taus` is no minimum that the search found (the delay may lie outside it): ValueError."""
    codes = _array(codes, "codes", integer=True)
    times = _array(times, "times", length=codes.size)
    taus = _array(taus, "delays")
    best = None
    for tau in taus:
        x = np.asarray(x_at(times - tau), dtype=float)
        worst = int(np.max(np.abs(codes - ideal_code(x))))
        spread = float(np.sqrt(np.mean((codes + 0.5 - np.clip(x, 0, CODES)) ** 2)))
        if best is None or (worst, spread) < best[1:]:
            best = (float(tau), worst, spread)
    if taus.size < 3 or best[0] in (taus[0], taus[-1]):
        raise ValueError(f"the least error ({best[1]} LSB) lies at a delay of {best[0] * 1e9:.2f} ns, an end of the "
                         f"{taus[0] * 1e9:.2f}..{taus[-1] * 1e9:.2f} ns searched")
    return best[0], best[1]


def coarse_count(x):
    """The number of coarse references below each input position x (what the 10 coarse latches count)."""
    x = _array(x, "x")
    return np.sum(x[:, None] > COARSE_REFS[None, :], axis=1)


def coarse_errors(counts, x):
    """Signed error, in positions, of each coarse count against the input x: the least e for which the
    input x + e gives that count (0 where the count is x's own)."""
    x = _array(x, "x")
    counts = _array(counts, "counts", length=x.size)
    if np.any(counts != np.round(counts)) or np.any(counts < 0) or np.any(counts > COARSE_REFS.size):
        raise ValueError(f"a coarse count is a whole number 0..{COARSE_REFS.size}")
    counts = counts.astype(int)
    own = coarse_count(x)
    error = np.zeros(x.size)
    up, down = counts > own, counts < own
    error[up] = COARSE_REFS[counts[up] - 1] - x[up]        # x + e must pass reference count-1
    error[down] = COARSE_REFS[counts[down]] - x[down]      # x + e must stay at or below reference count
    return error


def coarse_position(x, static, outputs):
    """The input position that the coarse preamps read at each time: for each row of outputs (one differential
    output a coarse preamp, in the order of their references), the output nearest balance, read back through its
    own static curve.

    x: the positions of a DC sweep; static: the preamps' outputs over that sweep (points x preamps), each rising
    through zero once; outputs: the same preamps' outputs in a transient (times x preamps). A preamp's curve is
    inverted only over the rising stretch about its crossing, and a reading outside that stretch fails.
    """
    x = _array(x, "x")
    static = np.asarray(static, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if static.ndim != 2 or static.shape[0] != x.size or static.shape[1] < 2 or not np.all(np.isfinite(static)):
        raise ValueError("static must hold one finite column a preamp, a row for each position x")
    if outputs.ndim != 2 or outputs.shape[1] != static.shape[1] or outputs.shape[0] == 0 \
            or not np.all(np.isfinite(outputs)):
        raise ValueError(f"outputs must hold {static.shape[1]} finite columns, a row for each time")
    if np.any(np.diff(x) <= 0):
        raise ValueError("x must rise from point to point")
    stretches = []
    for k, curve in enumerate(static.T):
        at = np.nonzero((curve[:-1] < 0) & (curve[1:] >= 0))[0]
        if at.size != 1 or np.any((curve[:-1] >= 0) & (curve[1:] < 0)):
            raise ValueError(f"preamp {k}: its static output does not rise through zero exactly once")
        rising = np.diff(curve) > 0
        lo = hi = at[0]
        while lo > 0 and rising[lo - 1]:
            lo -= 1
        while hi < rising.size - 1 and rising[hi + 1]:
            hi += 1
        stretches.append((curve[lo:hi + 2], x[lo:hi + 2]))
    nearest = np.argmin(np.abs(outputs), axis=1)
    position = np.empty(outputs.shape[0])
    for row, k in enumerate(nearest):
        curve, xs = stretches[k]
        level = outputs[row, k]
        if not curve[0] <= level <= curve[-1]:
            raise ValueError(f"time {row}: preamp {k} reads {level:.4g}, outside its static curve's rising stretch")
        position[row] = np.interp(level, curve, xs)
    return position


def coarse_fine_skew(t, fine, static, coarse, t_clk, t_start, source=None, lags=np.arange(0, 30.001, 0.05) * 1e-9):
    """(highest skew, lowest skew, events) in positions between the coarse and the fine latches.

    t: times of a transient; fine: one column per fine output (its differential voltage); static: for
    each column, the positions x at which that output crosses zero at DC; coarse: the position that the
    coarse latches' input holds at each time; t_clk: how much later the coarse latches fire than the fine
    ones (negative if they fire first). At each zero crossing of a fine output after
    t_start (an event), the fine latches read one of that output's static crossings; the coarse latches
    read coarse(event + t_clk). skew = that coarse position - the static crossing: positive when the
    coarse latches read a higher input.
    Which static crossing an event is: with source (the input's position as a function of time), the one
    nearest source(event - lag), lag being the one fine-path delay out of lags that brings the events
    nearest their crossings overall; without it, the one nearest the coarse reading, which cannot tell a
    skew beyond half the spacing of an output's crossings (8 positions) from a smaller one.
    """
    t = _array(t, "t")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must rise from sample to sample")
    coarse = _array(coarse, "coarse", length=t.size)
    fine = np.asarray(fine, dtype=float)
    if fine.ndim != 2 or fine.shape[0] != t.size or not np.all(np.isfinite(fine)):
        raise ValueError("fine must hold one finite column per output, a row for each time")
    if len(static) != fine.shape[1]:
        raise ValueError(f"{fine.shape[1]} lists of static crossings are needed")
    if not (np.isfinite(t_clk) and np.isfinite(t_start)):
        raise ValueError("t_clk and t_start must be finite")
    events = []                                   # (time, static crossings of its output)
    for column, positions in zip(fine.T, static):
        positions = _array(positions, "static crossings")
        at = np.nonzero(np.diff(np.sign(column)) != 0)[0]
        for i in at:
            event = t[i] - column[i] * (t[i + 1] - t[i]) / (column[i + 1] - column[i])
            if event < t_start or not t[0] <= event + t_clk <= t[-1]:
                continue
            events.append((event, positions))
    if not events:
        raise ValueError("no fine crossing falls inside the window")
    reads = [np.interp(event + t_clk, t, coarse) for event, _ in events]

    def nearest(levels):
        return [positions[np.argmin(np.abs(positions - level))] for (_, positions), level in zip(events, levels)]

    if source is None:
        chosen = nearest(reads)
    else:
        inputs = [[float(source(event - lag)) for event, _ in events] for lag in _array(lags, "lags")]
        misfits = [np.mean(np.abs(np.subtract(levels, nearest(levels)))) for levels in inputs]
        chosen = nearest(inputs[int(np.argmin(misfits))])
    skews = [seen - crossing for seen, crossing in zip(reads, chosen)]
    return float(max(skews)), float(min(skews)), len(skews)
