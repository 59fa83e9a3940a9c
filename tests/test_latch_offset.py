"""scripts/latch_offset.py: decisions read from a waveform and the offset and band from a decision sequence,
for the coarse path's and the fine latch's up-and-down ramps, and the coarse deck."""

import importlib.util
import pathlib

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("latch_offset",
                                              pathlib.Path(__file__).parents[1] / "scripts" / "latch_offset.py")
lo = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lo)

COARSE, FINE = lo.RAMPS["coarse"], lo.RAMPS["fine"]


def ramp_bits(ramp, up_mv, down_mv=None):
    """A comparator that decides 1 at inputs >= up_mv on the way up and >= down_mv on the way down."""
    down_mv = up_mv if down_mv is None else down_mv
    inputs = ramp.inputs() * 1e3
    threshold = np.where(np.arange(len(inputs)) < ramp.clocks, up_mv, down_mv)
    return (inputs >= threshold - 1e-9).astype(int)


def fine_bits(up_mv, down_mv=None):
    return ramp_bits(FINE, up_mv, down_mv)


# coarse path (preamp and latch): INP - INN - r in 0.25 mV steps from -40 mV up to +40 mV and back down

def test_coarse_ramp_spans_the_budget_and_more():
    # the budget is 7.8 mV rms; the ramp must hold about 5 sigma of it either way, in steps of a thirtieth of it
    inputs = COARSE.inputs()
    assert inputs.min() <= -0.039 and inputs.max() >= 0.039 and COARSE.step <= 0.26e-3
    assert COARSE.both_ways


def test_coarse_offset_at_known_clocks():
    # clock k up is -40 + 0.25 k mV: a flip at clock 172 is +3.0 mV, at clock 100 -15.0 mV
    for k, mv in ((172, 3.0), (100, -15.0)):
        bits = ramp_bits(COARSE, mv)
        assert bits[:COARSE.clocks].argmax() == k
        assert lo.offset_mv(bits, COARSE) == pytest.approx((mv, 0.0))


def test_coarse_memory_band_in_both_orders():
    # up at +2 mV, down at -1 mV: band 3 mV about +0.5; the other order (a down threshold above the up one) gives
    # the same band
    assert lo.offset_mv(ramp_bits(COARSE, 2.0, -1.0), COARSE) == pytest.approx((0.5, 3.0))
    assert lo.offset_mv(ramp_bits(COARSE, -1.0, 2.0), COARSE) == pytest.approx((0.5, 3.0))


def test_coarse_deck_holds_the_path_as_built():
    deck = lo.coarse_deck(1.2, COARSE)
    assert "cells/cpre.sp" in deck and "cells/flatch.sp" in deck and "clatch" not in deck
    # the ramp rides on r = RP - RN: at the first edge INP - INN = r - 40 mV
    rp, rn = lo.COARSE_REF
    points = deck.split("vin vin 0 pwl(")[1].split(")")[0].split()
    assert float(points[1]) == pytest.approx(rp - rn - 0.040)


@pytest.mark.parametrize("bits", [[0] * (2 * COARSE.clocks), [1] * (2 * COARSE.clocks), [], [0, 1] * COARSE.clocks])
def test_no_decision_fails(bits):
    with pytest.raises(ValueError):
        lo.offset_mv(bits, COARSE)


# fine latch: 0.25 mV steps from -40 mV up to +40 mV and back down

def test_fine_ramp_is_fine_and_wide_enough():
    inputs = FINE.inputs()
    assert FINE.step <= 0.25e-3
    assert inputs.min() <= -0.040 and inputs.max() >= 0.040
    assert np.array_equal(inputs[:FINE.clocks], inputs[FINE.clocks:][::-1])


@pytest.mark.parametrize("threshold", [3.0, -5.0])
def test_fine_offset_of_either_sign(threshold):
    offset, band = lo.offset_mv(fine_bits(threshold), FINE)
    assert offset == pytest.approx(threshold)
    assert band == pytest.approx(0.0)


def test_fine_band_from_hysteresis():
    # flips at +1.0 mV going up and at -0.5 mV going down: the band is 1.5 mV wide about +0.25 mV
    offset, band = lo.offset_mv(fine_bits(1.0, -0.5), FINE)
    assert offset == pytest.approx(0.25)
    assert band == pytest.approx(1.5)


def test_fine_band_from_alternation():
    bits = fine_bits(2.0)
    k = int(round((2.0e-3 - FINE.start) / FINE.step))     # first clock up that decides 1 (+2.0 mV)
    bits[k + 1] = 0                                       # +2.25 mV decided 0 again (1 from +2.5 mV on)
    bits[k - 3] = 1                                       # +1.25 mV decided 1 once, below the flip
    offset, band = lo.offset_mv(bits, FINE)
    assert band == pytest.approx(2.5 - 1.25)
    assert offset == pytest.approx((1.25 + 2.5) / 2)


@pytest.mark.parametrize("bits", [
    [0] * (2 * FINE.clocks),                                       # never flips
    [1] * (2 * FINE.clocks),                                       # 1 throughout: threshold below the ramp
    list(fine_bits(3.0)[:FINE.clocks]) + [0] * FINE.clocks,        # flips up, never on the way down
    list(fine_bits(3.0)[:-1]),                                     # one decision short
    [2] * (2 * FINE.clocks),                                       # not 0/1
    [np.nan] * (2 * FINE.clocks),                                  # garbled
    [],
])
def test_fine_no_flip_or_garbled_fails(bits):
    with pytest.raises(ValueError):
        lo.offset_mv(bits, FINE)


def test_decisions_from_waveform_and_short_run():
    clocks = COARSE.total()
    t = np.linspace(0, lo.FIRST_EDGE + clocks * lo.PERIOD, 20001)
    flip = lo.FIRST_EDGE + 80 * lo.PERIOD + 5e-9      # Q rises 5 ns after clock 80's edge
    q = np.where(t > flip, 1.2, 0.0)
    bits = lo.decisions(t, q, 1.2, clocks)
    assert bits[79] == 0 and bits[80] == 1 and bits.sum() == clocks - 80
    with pytest.raises(ValueError):
        lo.decisions(t[: len(t) // 2], q[: len(t) // 2], 1.2, clocks)


def test_fine_waveform_to_offset():
    # Q high from the clock at +3 mV on the way up to the clock at +3 mV on the way down: offset +3 mV
    clocks = FINE.total()
    inputs = FINE.inputs()
    t = np.linspace(0, lo.FIRST_EDGE + clocks * lo.PERIOD, 50 * clocks)
    k_of_t = np.clip(np.floor((t - lo.FIRST_EDGE - 1e-9) / lo.PERIOD).astype(int), 0, clocks - 1)
    q = np.where((t > lo.FIRST_EDGE) & (inputs[k_of_t] >= 3e-3 - 1e-12), 1.14, 0.0)
    offset, band = lo.offset_mv(lo.decisions(t, q, 1.14, clocks), FINE)
    assert offset == pytest.approx(3.0) and band == pytest.approx(0.0)


@pytest.mark.parametrize("t, q", [([0.0, 1.0, np.nan], [0.0, 0.0, 1.0]), ([0.0, 1.0], [0.0])])
def test_garbled_waveform_fails(t, q):
    with pytest.raises(ValueError):
        lo.decisions(t, q, 1.2, 2)


def test_report_lines():
    found = {0: (0.125, 0.0), 1: (3.0, 0.25), 2: (-5.0, 0.5)}
    lines = lo.report(found, 3)
    assert "offset_mv_1 = 3.000" in lines and "offset_mv_2 = -5.000" in lines
    assert "nominal_mv = 0.125" in lines and "widest_band_mv = 0.500" in lines
    assert "mean_mv = -1.00" in lines and "worst_mv = 5.000" in lines
    assert "sigma_mv = 5.66" in lines          # std of (3, -5) with ddof 1: 8 / sqrt(2)


def test_no_negative_zero():
    # a flip at the clock of 0 mV going up and the clock of 0 mV going down: offset and band 0, printed as 0.000
    found = {0: lo.offset_mv(fine_bits(0.0), FINE), 1: lo.offset_mv(fine_bits(0.0), FINE), 2: (1.0, 0.0)}
    assert "offset_mv_1 = 0.000" in lo.report(found, 3) and "band_mv_1 = 0.000" in lo.report(found, 3)
