"""Measurements of the converter's output codes: code edges, DNL/INL, DC error, ramp figures, SNDR.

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


def sndr_db(codes, cycles):
    """SNDR in dB of a coherently sampled sine: `cycles` periods in len(codes) samples (coprime).

    Signal is the FFT bin `cycles` (no window: coherent sampling leaves no leakage); noise and
    distortion are every other bin but DC, up to Nyquist.
    """
    codes = _array(codes, "codes", integer=True)
    n = codes.size
    if n < 16 or not isinstance(cycles, (int, np.integer)) or not 0 < cycles < n / 2 or math.gcd(int(cycles), n) != 1:
        raise ValueError("a coherent record needs at least 16 samples and a whole number of cycles below n/2, coprime with n")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if signal <= 0:
        raise ValueError("the record holds no signal at its test frequency")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def coherent_cycles(samples, fs, fin):
    """The odd whole number of cycles in `samples` samples nearest fin at rate fs (coprime with a power of 2)."""
    cycles = int(round(fin / fs * samples))
    cycles += cycles % 2 == 0
    return cycles
