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


def test_coherent_cycles_is_odd():
    assert measure.coherent_cycles(1024, 40e6, 4.9e6) == 125
