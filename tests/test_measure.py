"""Tests of tusfold.measure on synthetic codes with known answers."""

import math

import numpy as np
import pytest

from tusfold import measure


def ideal_ramp(step=0.25, start=0.125):
    x = np.arange(start, 128, step)
    return x, measure.ideal_code(x)


def test_ideal_code_floor_and_clamp():
    assert list(measure.ideal_code([-3.2, 0.0, 0.99, 1.0, 64.5, 127.9, 140])) == [0, 0, 0, 1, 64, 127, 127]


def test_decode_lsb_first_and_threshold():
    vdd = 1.2
    levels = [[vdd, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, vdd], [vdd] * 7, [0.05, 1.15, 0, 0, 0, 0, 0]]
    assert list(measure.decode(levels, vdd)) == [1, 64, 127, 2]


@pytest.mark.parametrize("levels", [None, [], [[0] * 6], [[0.6] + [0] * 6], [[math.nan] * 7]])
def test_decode_refuses_missing_short_or_unclear_levels(levels):
    with pytest.raises(ValueError):
        measure.decode(levels, 1.2)


def test_codes_hit_and_backsteps_on_ideal_ramp():
    x, codes = ideal_ramp()
    assert measure.codes_hit(codes) == 128
    assert measure.backsteps(codes) == 0


def test_missing_code_and_backstep_are_counted():
    x, codes = ideal_ramp()
    codes = codes.copy()
    codes[codes == 77] = 78                      # code 77 missing
    assert measure.codes_hit(codes) == 127
    codes[200] = codes[199] - 2                  # one sample falls back
    assert measure.backsteps(codes) == 1


@pytest.mark.parametrize("codes", [None, [], [0, 1, 128], [0, 1.5, 2], ["a", "b"], [0, -1]])
def test_code_counts_refuse_garbled_codes(codes):
    with pytest.raises(ValueError):
        measure.codes_hit(codes)
    with pytest.raises(ValueError):
        measure.backsteps(codes)


def test_worst_dc_error_picks_the_larger_in_either_order():
    x = [8.5, 17.5, 26.5]
    assert measure.worst_dc_error(x, [8, 19, 25]) == (2, 1)     # +2 beats -1
    assert measure.worst_dc_error(x, [7, 17, 28]) == (2, 2)     # the +2 after a -1
    assert measure.worst_dc_error(x, [10, 17, 25]) == (2, 0)    # the +2 before a -1
    assert list(measure.dc_errors(x, [9, 16, 26])) == [1, -1, 0]  # the sign is code - ideal


def test_worst_dc_error_refuses_length_mismatch():
    with pytest.raises(ValueError):
        measure.worst_dc_error([1.5, 2.5], [1])


def test_worst_code_diff_picks_the_larger_in_either_order():
    reference = [10, 20, 30, 40]
    assert measure.worst_code_diff([10, 22, 29, 40], reference) == (2, 1)   # +2 before a -1
    assert measure.worst_code_diff([11, 20, 27, 40], reference) == (3, 2)   # -3 after a +1
    assert measure.worst_code_diff([10, 20, 30, 43], reference) == (3, 3)   # the last one
    assert measure.worst_code_diff(reference, reference) == (0, 0)


def test_worst_code_diff_refuses_garbled_input():
    with pytest.raises(ValueError):
        measure.worst_code_diff([1, 2, 3], [1, 2])          # lengths differ
    with pytest.raises(ValueError):
        measure.worst_code_diff([1, 2, 128], [1, 2, 3])     # not a code
    with pytest.raises(ValueError):
        measure.worst_code_diff(None, [1])
    with pytest.raises(ValueError):
        measure.worst_code_diff([1.5], [1])


def test_code_edges_of_ideal_ramp_sit_at_integers():
    x, codes = ideal_ramp(step=0.05, start=0.025)
    edges = measure.code_edges(x, codes)
    assert np.allclose(edges, np.arange(1, 128), atol=0.03)
    dnl, inl = measure.dnl_inl(edges)
    assert np.max(np.abs(dnl)) < 0.06 and np.max(np.abs(inl)) < 0.03


def test_code_edges_see_a_moved_edge_with_its_sign():
    x = np.arange(0.025, 128, 0.05)
    codes = measure.ideal_code(x)
    codes[(x >= 40) & (x < 40.5)] = 39           # edge 40 moved up by half an LSB
    edges = measure.code_edges(x, codes)
    assert edges[39] == pytest.approx(40.5, abs=0.03)
    dnl, inl = measure.dnl_inl(edges)
    assert dnl[38] == pytest.approx(0.5, abs=0.06)   # code 39 is wider
    assert dnl[39] == pytest.approx(-0.5, abs=0.06)  # code 40 is narrower
    assert inl[39] == pytest.approx(0.5, abs=0.03)


def test_code_edges_scale_with_the_input_axis():
    """A converter of twice the gain puts edge k at k/2: a factor of 2 must show."""
    x = np.arange(0.0125, 64, 0.025)
    codes = measure.ideal_code(2 * x)
    edges = measure.code_edges(x, codes)
    assert edges[63] == pytest.approx(32, abs=0.02)
    dnl, _ = measure.dnl_inl(edges)
    assert np.nanmean(dnl) == pytest.approx(-0.5, abs=0.02)


def test_code_edges_refuse_a_falling_axis():
    with pytest.raises(ValueError):
        measure.code_edges([2.0, 1.0], [2, 1])


def ideal_sine(amplitude_lsb, samples=1024, cycles=127):
    n = np.arange(samples)
    x = 64 + amplitude_lsb * np.sin(2 * np.pi * cycles * n / samples + 0.3)
    return measure.ideal_code(x), cycles


def test_sndr_of_ideal_7_bit_quantiser():
    codes, cycles = ideal_sine(64 * 10 ** (-0.5 / 20))   # -0.5 dBFS
    assert measure.sndr_db(codes, cycles) == pytest.approx(6.02 * 7 + 1.76 - 0.5, abs=0.6)


def test_sndr_halves_amplitude_loses_6_db():
    full, cycles = ideal_sine(60)
    half, _ = ideal_sine(30)
    drop = measure.sndr_db(full, cycles) - measure.sndr_db(half, cycles)
    assert drop == pytest.approx(6.0, abs=0.7)


def test_sndr_sees_a_missing_code_and_wrong_bin():
    codes, cycles = ideal_sine(60)
    clean = measure.sndr_db(codes, cycles)
    broken = codes.copy()
    broken[broken == 64] = 66
    assert measure.sndr_db(broken, cycles) < clean - 0.5
    assert measure.sndr_db(codes, cycles + 2) < 0


@pytest.mark.parametrize("cycles", [0, 512, 128, 2.5])
def test_sndr_refuses_incoherent_records(cycles):
    codes, _ = ideal_sine(60)
    with pytest.raises(ValueError):
        measure.sndr_db(codes, cycles)


def test_sfdr_sees_a_known_third_harmonic():
    n, cycles = 4096, 401
    k = np.arange(n)
    for spur in (0.5, 2.0):    # a smaller and a larger third harmonic, in LSB
        wave = 64 + 50 * np.sin(2 * np.pi * cycles * k / n) + spur * np.sin(2 * np.pi * 3 * cycles * k / n)
        codes = np.clip(np.round(wave), 0, 127).astype(int)
        # 50 LSB against the spur: 20 log10(50 / spur), the quantisation's own spurs lie lower
        assert measure.sfdr_db(codes, cycles) == pytest.approx(20 * np.log10(50 / spur), abs=1.5)


def test_sfdr_refuses_incoherent_records():
    codes, _ = ideal_sine(60)
    with pytest.raises(ValueError):
        measure.sfdr_db(codes, 512)
    with pytest.raises(ValueError):
        measure.sfdr_db(None, 5)


def test_coherent_cycles_is_odd():
    assert measure.coherent_cycles(1024, 40e6, 4.9e6) == 125


# ------------------------------------------------------------------------------- joined segments

def segments(codes, per=8, runin=4):
    """Cut a run of codes into segments as the benches run them: each starts `runin` samples early."""
    parts = []
    for start in range(0, len(codes), per):
        lead = codes[max(0, start - runin):start]
        parts.append(list([0] * (runin - len(lead))) + list(lead) + list(codes[start:start + per]))
    return parts


def test_join_of_agreeing_segments_gives_the_run():
    run = list(range(10, 42))
    joined, misses = measure.join_segments(segments(run), 4)
    assert list(joined) == run and misses == 0


def test_join_counts_a_disagreeing_run_in():
    run = list(range(10, 42))
    parts = segments(run)
    parts[2][3] += 2                     # last run-in sample of segment 2 two codes off its twin
    assert measure.join_segments(parts, 4)[1] == 1
    parts[2][3] -= 1                     # one code off is within the tolerance
    assert measure.join_segments(parts, 4)[1] == 0
    parts = segments(run)
    parts[1][2] -= 5                     # the second-last run-in sample is compared too
    parts[3][0] += 9                     # the first run-in samples settle and are not compared
    joined, misses = measure.join_segments(parts, 4)
    assert misses == 1 and list(joined) == run


@pytest.mark.parametrize("parts", [None, [], [[1, 2, 3, 4]], [[1, 2, 3, 4, 5], [1, 2, 3]], [[1, 2, 3, 4, 200]]])
def test_join_refuses_missing_or_short_segments(parts):
    with pytest.raises(ValueError):
        measure.join_segments(parts, 4)


# ---------------------------------------------------------------------- fine zero crossings (zc)

SWEEP = np.arange(-16, 144.001, 0.25)


def outputs(moved=None, gone=()):
    """Synthetic interpolator outputs: output k crosses zero at k + 16 m (rising for even m), each crossing
    linear over +-0.5 LSB with flat levels between; moved = {position: shift}, gone = crossings removed."""
    moved = moved or {}
    z = np.empty((SWEEP.size, 16))
    for k in range(16):
        knots_x, knots_z = [], []
        for m in range(-3, 11):
            ideal = k + 16 * m
            if ideal in gone:
                continue
            c, s = ideal + moved.get(ideal, 0.0), 1 if m % 2 == 0 else -1
            knots_x += [c - 0.5, c + 0.5]
            knots_z += [-0.5 * s, 0.5 * s]
        z[:, k] = np.interp(SWEEP, knots_x, knots_z)
    return z


def index_of(position):
    return int(np.nonzero(measure.ideal_crossings() == position)[0][0])


def test_crossings_of_ideal_outputs_sit_at_their_places():
    found, slopes = measure.crossings(SWEEP, outputs())
    ideal = measure.ideal_crossings()
    assert ideal.size == 129 and ideal[0] == 0 and ideal[-1] == 128
    assert np.allclose(found, ideal, atol=1e-9)
    assert slopes[index_of(40)] == 1 and slopes[index_of(56)] == -1   # output 8: m = 2 rises, m = 3 falls
    assert measure.crossing_pattern(found) == (0.0, 0.0, 0)


def test_crossing_pattern_of_known_errors_in_both_orders():
    for up, down in [(0.3, -0.6), (-0.6, 0.3)]:
        found, _ = measure.crossings(SWEEP, outputs({21: up, 90: down}))
        rms, peak, lost = measure.crossing_pattern(found)
        assert peak == pytest.approx(0.6, abs=1e-9) and lost == 0
        assert rms == pytest.approx(math.sqrt((0.09 + 0.36) / 129), abs=1e-9)
        assert found[index_of(21)] - 21 == pytest.approx(up, abs=1e-9)      # the sign is found - ideal


def test_crossing_shifts_and_worst_in_both_orders():
    nominal, slopes = measure.crossings(SWEEP, outputs())
    for shifts in [{40: 3.0, 75: -5.0}, {40: -5.0, 75: 3.0}]:
        moved, _ = measure.crossings(SWEEP, outputs(shifts), centres=nominal, slopes=slopes)
        sigma, lost, worst = measure.crossing_sigma(nominal, moved)
        expected = np.zeros(129)
        expected[[index_of(40), index_of(75)]] = [shifts[40], shifts[75]]
        assert (lost, worst) == (0, pytest.approx(5.0, abs=1e-9))
        assert sigma == pytest.approx(np.std(expected), abs=1e-9)


def test_crossing_out_of_its_window_or_vanished_is_lost():
    nominal, slopes = measure.crossings(SWEEP, outputs())
    moved, _ = measure.crossings(SWEEP, outputs({21: 7.5, 100: -8.5}), centres=nominal, slopes=slopes)
    assert moved[index_of(21)] == pytest.approx(28.5, abs=1e-9)    # 7.5 LSB away: still in its window
    assert np.isnan(moved[index_of(100)])                           # 8.5 LSB away: lost
    assert measure.crossing_sigma(nominal, moved)[1:] == (1, pytest.approx(7.5, abs=1e-9))
    gone, _ = measure.crossings(SWEEP, outputs(gone=(35, 51)), centres=nominal, slopes=slopes)
    assert np.isnan(gone[index_of(35)]) and np.isnan(gone[index_of(51)])
    assert np.sum(np.isnan(gone)) == 2                              # the pair vanished, nothing else


def test_crossings_at_the_ends_moved_by_the_window_are_still_seen():
    nominal, slopes = measure.crossings(SWEEP, outputs())
    moved, _ = measure.crossings(SWEEP, outputs({0: -8.0, 128: 8.0}), centres=nominal, slopes=slopes)
    assert moved[0] == pytest.approx(-8.0, abs=1e-9) and moved[-1] == pytest.approx(136.0, abs=1e-9)
    from tusfold import bench
    assert bench.ZC_FROM <= -measure.ZC_WINDOW - 1 and bench.ZC_TO >= 128 + measure.ZC_WINDOW + 1


def test_a_crossing_is_not_taken_for_its_neighbour():
    """Without a slope the nearest crossing in the window is taken, whichever side it is on; with the
    mismatch-free slope a crossing that moved away is lost rather than replaced by its neighbour."""
    assert measure.crossings(SWEEP, outputs({40: -5.0, 56: -10.0}))[0][index_of(40)] == pytest.approx(35.0)
    assert measure.crossings(SWEEP, outputs({40: 5.0, 24: 10.0}))[0][index_of(40)] == pytest.approx(45.0)
    nominal, slopes = measure.crossings(SWEEP, outputs())
    moved, _ = measure.crossings(SWEEP, outputs({40: 9.0, 56: -10.0}), centres=nominal, slopes=slopes)
    assert np.isnan(moved[index_of(40)])          # 46 is output 8's falling crossing, not the rising one


def test_a_lost_crossing_fails_the_sigma_row():
    nominal, slopes = measure.crossings(SWEEP, outputs())
    moved, _ = measure.crossings(SWEEP, outputs({60: 12.0}), centres=nominal, slopes=slopes)
    sigma, lost, _ = measure.crossing_sigma(nominal, moved)
    assert lost == 1 and sigma == pytest.approx(8 * math.sqrt(128) / 129, abs=1e-9) and sigma > 0.3
    # a common shift of the others does not hide it: it enters 8 LSB from their mean
    common = {p: 6.0 for p in measure.ideal_crossings() if p != 60}
    common[60] = 20.0
    moved, _ = measure.crossings(SWEEP, outputs(common), centres=nominal, slopes=slopes)
    sigma, lost, _ = measure.crossing_sigma(nominal, moved)
    assert lost == 1 and sigma == pytest.approx(8 * math.sqrt(128) / 129, abs=1e-9)
    # every crossing lost: +8 and -8 in turn
    assert measure.crossing_sigma(nominal, np.full(129, np.nan))[:2] == (pytest.approx(8.0, abs=0.01), 129)


def test_identical_twin_has_no_mismatch_and_fails():
    nominal, _ = measure.crossings(SWEEP, outputs())
    with pytest.raises(ValueError):
        measure.crossing_sigma(nominal, nominal.copy())


@pytest.mark.parametrize("case", ["short", "nan", "falling", "columns"])
def test_crossings_refuse_garbled_sweeps(case):
    x, z = SWEEP.copy(), outputs()
    if case == "short":
        z = z[:-1]
    elif case == "nan":
        z[10, 3] = np.nan
    elif case == "falling":
        x = x[::-1]
    else:
        z = z[:, :15]
    with pytest.raises(ValueError):
        measure.crossings(x, z)


# ------------------------------------------------------------------------------------------ wake

PERIOD = 25e-9
SHOWN = (np.arange(32) + 1) * PERIOD            # code k is shown from rising edge k + 1
RELEASE = (8 - 0.45) * PERIOD                  # PD falls 0.45 of a period before edge 8
HOLD_END = (8 + 4.5) * PERIOD                  # held zeros are shown up to edge 12


def wake_of(codes):
    return measure.wake(codes, SHOWN, RELEASE, HOLD_END, 90)


def test_wake_of_a_converter_that_wakes():
    codes = [0] * 12 + [90] * 20                # first code at the 6th edge after the release (edge 13)
    result = wake_of(codes)
    assert result["t_wake"] == pytest.approx(5.45 * PERIOD)
    assert (result["wrong_codes"], result["settled_code"], result["settled_err_lsb"]) == (0, 90, 0)
    slow = [0] * 12 + [60, 75, 85, 89, 91] + [90] * 15
    result = wake_of(slow)
    assert result["t_wake"] == pytest.approx(8.45 * PERIOD)    # 89 is within 1 LSB of 90
    assert result["wrong_codes"] == 3


def test_wake_counts_wrong_codes_but_not_held_zeros():
    codes = [0] * 8 + [110, 0, 0, 0] + [90, 0] + [90] * 18   # 110 in the hold, a 0 after it
    result = wake_of(codes)
    assert result["wrong_codes"] == 2
    assert result["t_wake"] == pytest.approx(7.45 * PERIOD)     # from the code after the dropout


@pytest.mark.parametrize("codes", [[0] * 32,                                # stays at 0
                                   [0] * 12 + [93] * 20,                    # settles at a wrong code
                                   [0] * 12 + [80, 100] * 10,               # keeps jumping
                                   [0] * 12 + [90] * 17 + [95, 90, 90]])    # jumps in the last codes
def test_wake_fails_when_the_converter_does_not_settle_on_its_input(codes):
    with pytest.raises(measure.WakeError) as error:
        wake_of(codes)
    assert "settled_err_lsb" in error.value.figures


@pytest.mark.parametrize("codes, times", [([0] * 31, SHOWN), ([0] * 31 + [0.5], SHOWN), ([90] * 32, SHOWN[::-1])])
def test_wake_refuses_garbled_codes(codes, times):
    with pytest.raises(ValueError):
        measure.wake(codes, times, RELEASE, HOLD_END, 90)


# ------------------------------------------------------------------------------------------ sine

def sine_at(t):
    return 64 + 63.5 * np.sin(2 * np.pi * 4.9e6 * np.asarray(t) + 0.5)


TIMES = np.arange(32) * 25e-9
TAUS = np.round(np.arange(0, 8.0001, 0.05), 2) * 1e-9


@pytest.mark.parametrize("delay", [1.2e-9, 3.0e-9, 6.5e-9])
def test_sine_fit_finds_the_delay_with_no_error(delay):
    codes = measure.ideal_code(sine_at(TIMES - delay))
    tau, worst = measure.sine_fit(codes, TIMES, sine_at, TAUS)
    assert worst == 0
    assert tau == pytest.approx(delay, abs=0.1e-9)


def test_sine_fit_sees_a_code_one_off():
    codes = measure.ideal_code(sine_at(TIMES - 3e-9))
    codes[17] += 1 if codes[17] < 127 else -1
    tau, worst = measure.sine_fit(codes, TIMES, sine_at, TAUS)
    assert worst == 1 and tau == pytest.approx(3e-9, abs=0.3e-9)


@pytest.mark.parametrize("delay", [9.5e-9, 0.0])
def test_sine_fit_fails_when_the_delay_is_at_an_end_of_the_search(delay):
    codes = measure.ideal_code(sine_at(TIMES - delay))
    with pytest.raises(ValueError):
        measure.sine_fit(codes, TIMES, sine_at, TAUS)
    wider = np.round(np.arange(-2, 12.0001, 0.05), 2) * 1e-9
    assert measure.sine_fit(codes, TIMES, sine_at, wider) == (pytest.approx(delay, abs=0.1e-9), 0)


@pytest.mark.parametrize("case", ["missing", "nan", "garbled"])
def test_sine_fit_refuses_missing_samples(case):
    codes = list(measure.ideal_code(sine_at(TIMES - 3e-9)))
    if case == "missing":
        codes = codes[:-1]
    elif case == "nan":
        codes[4] = math.nan
    else:
        codes[4] = 130
    with pytest.raises(ValueError):
        measure.sine_fit(codes, TIMES, sine_at, TAUS)


def test_coarse_count_and_its_errors_with_their_signs():
    assert list(measure.coarse_count([-9, -8, -7.9, 37, 136.1, 200])) == [0, 0, 1, 3, 10, 10]
    errors = measure.coarse_errors([3, 4, 2, 5, 0], [37, 37, 37, 37, 37])
    assert list(errors) == [0, 3, -13, 19, -45]    # count 4 needs x above 40; count 2 at most 24


@pytest.mark.parametrize("counts", [[3.5], [11], [-1], [3, 3]])
def test_coarse_errors_refuse_garbled_counts(counts):
    with pytest.raises(ValueError):
        measure.coarse_errors(counts, [37])


def test_latch_bits_and_unclear_levels():
    assert measure.bits([[1.2, 0.0, 0.1]], 1.2, 3).tolist() == [[1, 0, 0]]
    with pytest.raises(ValueError):
        measure.bits([[1.2, 0.6, 0.0]], 1.2, 3)
    with pytest.raises(ValueError):
        measure.bits([[1.2, 0.0]], 1.2, 3)


def test_line_pattern_separates_gain_from_pattern():
    ideal = measure.ideal_crossings()
    # a 0.5% gain error about x = 64 with a period-16 ripple of 0.1 LSB on top
    ripple = 0.1 * np.sin(2 * np.pi * ideal / 16 + 0.3)
    found = 64 + 1.005 * (ideal - 64) + ripple
    rms, peak, gain, offset = measure.crossing_line_pattern(found)
    assert gain == pytest.approx(0.5, abs=0.02)
    assert offset == pytest.approx(-0.32, abs=0.02)          # 64 - 1.005 * 64
    assert rms == pytest.approx(0.1 / np.sqrt(2), rel=0.1)
    assert peak == pytest.approx(0.1, rel=0.1)
    # the raw figure holds the gain error too: about 0.32 LSB at both ends
    raw_rms, raw_peak, _ = measure.crossing_pattern(found)
    assert raw_peak > 0.3 and raw_rms > rms


def test_line_pattern_of_a_lost_crossing_fails():
    found = measure.ideal_crossings().astype(float)
    found[40] = np.nan
    with pytest.raises(ValueError):
        measure.crossing_line_pattern(found)
    with pytest.raises(ValueError):
        measure.crossing_line_pattern(found[:-1])
