"""Known answers for the coarse/fine skew measure (tusfold.measure.coarse_fine_skew)."""

import numpy as np
import pytest

from tusfold import measure

F, A = 4.9e6, 60.0
SLOPE = 2 * np.pi * F * A * 1e-9          # positions per ns at the sine's steepest


def x_at(t):
    return 64 + A * np.sin(2 * np.pi * F * t)


def run(d_fine, d_coarse, t_clk, level=64.0):
    t = np.linspace(0, 400e-9, 40001)
    fine = (x_at(t - d_fine) - level)[:, None]      # one output crossing at `level`
    return measure.coarse_fine_skew(t, fine, [[level]], x_at(t - d_coarse), t_clk, 100e-9)


def test_matched_paths_give_no_skew():
    hi, lo, events = run(6e-9, 6.6e-9, 0.6e-9)
    assert abs(hi) < 0.01 and abs(lo) < 0.01 and events >= 2


def test_late_coarse_path_reads_lower_on_the_rise_and_higher_on_the_fall():
    # coarse delayed 1 ns more than fine + clock: on the rise it reads about SLOPE positions low
    hi, lo, _ = run(6e-9, 7.6e-9, 0.6e-9)
    assert lo == pytest.approx(-SLOPE, rel=0.02)
    assert hi == pytest.approx(+SLOPE, rel=0.02)


def test_early_coarse_path_has_the_same_size_either_way():
    hi, lo, _ = run(6e-9, 4.6e-9, 0.6e-9)
    assert hi == pytest.approx(2 * SLOPE, rel=0.02) and lo == pytest.approx(-2 * SLOPE, rel=0.02)


def test_coarse_latches_firing_first_read_the_same_instant():
    # MODE=0: the coarse latches fire 4 ns before the fine ones through a shorter line
    hi, lo, _ = run(10e-9, 6e-9, -4e-9)
    assert abs(hi) < 0.01 and abs(lo) < 0.01
    hi, lo, _ = run(10e-9, 6e-9, -3e-9)         # firing 1 ns too late reads 1 ns of slope high on the rise
    assert hi == pytest.approx(SLOPE, rel=0.02) and lo == pytest.approx(-SLOPE, rel=0.02)


def test_nearest_static_crossing_is_used_in_both_orders():
    t = np.linspace(0, 400e-9, 40001)
    fine = (x_at(t - 6e-9) - 64)[:, None]
    for static in ([64.0, 80.0], [80.0, 64.0]):
        hi, lo, _ = measure.coarse_fine_skew(t, fine, [static], x_at(t - 6.6e-9), 0.6e-9, 100e-9)
        assert abs(hi) < 0.01 and abs(lo) < 0.01


def test_a_skew_beyond_half_the_crossing_spacing_is_told_with_the_source():
    # output crossings every 16 positions; the coarse path 12 positions (about 6 ns) later than the fine
    t = np.linspace(0, 600e-9, 60001)
    crossings = 8.0 + 16.0 * np.arange(8)
    fine = np.column_stack([np.sin(np.pi * (x_at(t - 6e-9) - 8.0) / 16.0)])
    late = 12.0 / SLOPE * 1e-9
    coarse = x_at(t - 6.6e-9 - late)
    hi, lo, _ = measure.coarse_fine_skew(t, fine, [crossings], coarse, 0.6e-9, 100e-9, source=x_at)
    assert hi == pytest.approx(12.0, rel=0.05) and lo == pytest.approx(-12.0, rel=0.05)
    # without the source the nearest crossing to the coarse reading hides it
    hi, lo, _ = measure.coarse_fine_skew(t, fine, [crossings], coarse, 0.6e-9, 100e-9)
    assert hi <= 8.0 and lo >= -8.0


def test_the_source_gives_no_skew_to_matched_paths_in_both_orders():
    t = np.linspace(0, 400e-9, 40001)
    fine = (x_at(t - 6e-9) - 64)[:, None]
    for static in ([64.0, 80.0], [80.0, 64.0]):
        hi, lo, _ = measure.coarse_fine_skew(t, fine, [static], x_at(t - 6.6e-9), 0.6e-9, 100e-9, source=x_at)
        assert abs(hi) < 0.01 and abs(lo) < 0.01


def test_missing_or_garbled_input_fails():
    t = np.linspace(0, 400e-9, 401)
    fine = (x_at(t) - 64)[:, None]
    with pytest.raises(ValueError):
        measure.coarse_fine_skew(t, fine, [], x_at(t), 0.6e-9, 100e-9)
    with pytest.raises(ValueError):
        measure.coarse_fine_skew(t, fine, [[64.0]], x_at(t)[:-1], 0.6e-9, 100e-9)
    with pytest.raises(ValueError):
        measure.coarse_fine_skew(t, np.full_like(fine, np.nan), [[64.0]], x_at(t), 0.6e-9, 100e-9)
    with pytest.raises(ValueError):          # no crossing after t_start
        measure.coarse_fine_skew(t, fine, [[64.0]], x_at(t), 0.6e-9, 500e-9)


# --- the position the coarse preamps read (tusfold.measure.coarse_position)

def preamp_sweep(references, gain=0.02, width=6.0):
    """Static outputs of tanh preamps crossing at `references` over x = -16..144."""
    x = np.arange(-16.0, 144.001, 0.1)
    return x, np.column_stack([gain * width * np.tanh((x - r) / width) for r in references])


def test_coarse_position_reads_the_input_back_through_the_nearest_preamp():
    refs = -8.0 + 16.0 * np.arange(10)
    x, static = preamp_sweep(refs)
    truth = np.array([0.5, 7.9, 16.0, 63.3, 100.2, 127.5])
    outputs = np.column_stack([0.02 * 6.0 * np.tanh((truth - r) / 6.0) for r in refs])
    assert np.allclose(measure.coarse_position(x, static, outputs), truth, atol=0.02)


def test_coarse_position_follows_an_offset_preamp_and_not_its_neighbour():
    refs = -8.0 + 16.0 * np.arange(10)
    x, static = preamp_sweep(refs)
    # preamp 4 (reference 56) reads 3 positions high in the transient: the input looks 3 lower near 56
    outputs = np.column_stack([0.02 * 6.0 * np.tanh((55.0 - r - (3.0 if k == 4 else 0.0)) / 6.0)
                               for k, r in enumerate(refs)])
    assert measure.coarse_position(x, static, outputs)[0] == pytest.approx(52.0, abs=0.02)


def test_coarse_position_refuses_bad_input():
    x, static = preamp_sweep([0.0, 16.0])
    good = static[:3]
    with pytest.raises(ValueError):
        measure.coarse_position(x, static[:, :1], good[:, :1])          # a single preamp
    with pytest.raises(ValueError):
        measure.coarse_position(x, static, good[:, :1])                 # columns differ
    with pytest.raises(ValueError):
        measure.coarse_position(x, -static, good)                       # falling curves
    with pytest.raises(ValueError):
        measure.coarse_position(x[::-1], static, good)                  # x falling
    bad = good.copy()
    bad[1, 0] = np.nan
    with pytest.raises(ValueError):
        measure.coarse_position(x, static, bad)
    with pytest.raises(ValueError):
        measure.coarse_position(x, static, np.array([[1.0, 1.0]]))      # beyond both curves
    with pytest.raises(ValueError):
        measure.coarse_position(None, static, good)
