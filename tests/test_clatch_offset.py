"""scripts/clatch_offset.py: decisions read from a waveform and the offset from a decision sequence."""

import importlib.util
import pathlib

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("clatch_offset",
                                              pathlib.Path(__file__).parents[1] / "scripts" / "clatch_offset.py")
co = importlib.util.module_from_spec(spec)
spec.loader.exec_module(co)


def bits_flipping_at(k):
    return [0] * k + [1] * (co.CLOCKS - k)


def test_offset_at_known_clock():
    # clock 100 is START + 100 mV = -0.5 mV; clock 131 is +30.5 mV; clock 50 is -50.5 mV
    assert co.offset_mv(bits_flipping_at(100)) == pytest.approx((-0.5, 0.0))
    assert co.offset_mv(bits_flipping_at(131)) == pytest.approx((30.5, 0.0))
    assert co.offset_mv(bits_flipping_at(50)) == pytest.approx((-50.5, 0.0))


def test_an_alternating_band_gives_its_middle_and_width():
    bits = bits_flipping_at(60)
    bits[70] = 0                       # decided 0 again: the band runs from clock 60 to clock 71
    bits[64] = 0
    offset, band = co.offset_mv(bits)
    assert offset == pytest.approx(co.START * 1e3 + 65.5)
    assert band == pytest.approx(11.0)


@pytest.mark.parametrize("bits", [[0] * co.CLOCKS, [1] * (co.CLOCKS - 1) + [0], []])
def test_no_decision_fails(bits):
    with pytest.raises(ValueError):
        co.offset_mv(bits)


def test_decisions_from_waveform_and_short_run():
    t = np.linspace(0, co.FIRST_EDGE + co.CLOCKS * co.PERIOD, 20001)
    flip = co.FIRST_EDGE + 80 * co.PERIOD + 5e-9      # Q rises 5 ns after clock 80's edge
    q = np.where(t > flip, 1.2, 0.0)
    bits = co.decisions(t, q, 1.2)
    assert bits[79] == 0 and bits[80] == 1 and bits.sum() == co.CLOCKS - 80
    with pytest.raises(ValueError):
        co.decisions(t[: len(t) // 2], q[: len(t) // 2], 1.2)
