"""Tests of the mode-change bench's measurement (tusfold.measure.valid_after) and timeline (tusfold.mode_change)
on synthetic codes and plans with known answers."""

import math

import numpy as np
import pytest

from tusfold import bench, measure, mode_change, sim

PERIOD = 100e-9                                   # 10 MS/s after the change
START = 0.75 * PERIOD                             # EN rises a quarter period before edge 1
SHOWN = (np.arange(12) + 1) * PERIOD              # code i shown from edge i + 1: 100, 200, .. 1200 ns
LIMIT = 500e-9                                    # codes shown from 575 ns on are judged by the limit


def judge(after, before=(90, 90)):
    """The codes `after` shown from edge 1 on, with `before` shown ahead of START (not judged)."""
    codes = list(before) + list(after)
    shown = np.concatenate([START - np.arange(len(before), 0, -1) * 10e-9, SHOWN[:len(after)]])
    return measure.valid_after(codes, shown, START, 90, LIMIT, tail=4)


def test_valid_time_of_codes_that_settle():
    result = judge([90, 60, 75, 89, 91] + [90] * 7)           # 75 at edge 3 is the last code off
    assert result["t_valid"] == pytest.approx(4 * PERIOD - START)      # 89 at edge 4: 325 ns
    assert (result["wrong_after_limit"], result["off_before_limit"], result["settled_err_lsb"]) == (0, 2, 0)
    assert result["worst_err_after_limit"] == 0
    assert judge([90] * 12)["t_valid"] == pytest.approx(PERIOD - START)   # valid from the first code: 25 ns


def test_codes_before_the_start_are_not_judged():
    result = judge([90] * 12, before=(0, 127))
    assert result["t_valid"] == pytest.approx(PERIOD - START) and result["off_before_limit"] == 0


def test_a_wrong_code_after_the_limit_is_counted():
    result = judge([90] * 6 + [92] + [90] * 5)                # edge 7 (700 ns, 625 after the start) is 2 off
    assert result["wrong_after_limit"] == 1 and result["off_before_limit"] == 0
    assert result["t_valid"] == pytest.approx(8 * PERIOD - START)      # 725 ns: beyond the limit
    assert result["worst_err_after_limit"] == 2


def test_a_code_off_just_before_the_limit_is_not_wrong_but_delays_validity():
    # edge 5 (500 ns, 425 after the start) is off; the next code shows 525 ns after the start
    result = judge([90] * 4 + [70] + [90] * 7)
    assert result["wrong_after_limit"] == 0 and result["off_before_limit"] == 1
    assert result["t_valid"] == pytest.approx(6 * PERIOD - START) and result["t_valid"] > LIMIT


@pytest.mark.parametrize("late", [[95, 88], [88, 95]])
def test_worst_error_after_the_limit_in_both_orders(late):
    result = judge([90] * 7 + late + [90] * 3)
    assert result["worst_err_after_limit"] == 5 and result["wrong_after_limit"] == 2


@pytest.mark.parametrize("code, off", [(89, False), (91, False), (88, True), (92, True)])
def test_one_lsb_either_side_is_valid_two_is_not(code, off):
    result = judge([90] * 7 + [code] + [90] * 4)
    assert result["wrong_after_limit"] == int(off)


@pytest.mark.parametrize("last, err", [(93, 3), (87, 3)])
def test_codes_that_end_off_have_no_valid_time(last, err):
    result = judge([90] * 11 + [last])
    assert math.isnan(result["t_valid"])
    assert result["settled_err_lsb"] == err and result["wrong_after_limit"] == 1


@pytest.mark.parametrize("codes, shown, start", [
    (None, SHOWN, START),                                      # missing
    ([90] * 12, SHOWN[:11], START),                            # a time missing
    ([90] * 11 + [90.5], SHOWN, START),                        # not a code
    ([90] * 11 + [128], SHOWN, START),                         # beyond 7 bits
    ([90] * 12, SHOWN[::-1], START),                           # times falling
    ([90] * 12, SHOWN, math.nan),                              # no start
    ([90] * 8, SHOWN[:8], START),                              # 3 codes after the limit, 4 needed
])
def test_garbled_or_short_records_fail(codes, shown, start):
    with pytest.raises(ValueError):
        measure.valid_after(codes, shown, start, 90, LIMIT, tail=4)


@pytest.mark.parametrize("ideal", [128, -1, 90.5])
def test_an_ideal_code_outside_the_range_fails(ideal):
    with pytest.raises(ValueError):
        measure.valid_after([90] * 12, SHOWN, START, ideal, LIMIT, tail=4)


# ----------------------------------------------------------------------------------------- timeline

@pytest.mark.parametrize("first, second", [(1, 0), (0, 1)])
def test_plan_reads_the_codes_it_needs(first, second):
    plan = mode_change.plan(first, second)
    edges, p0, p1 = plan["edges"], bench.PERIOD[first], bench.PERIOD[second]
    assert plan["before"].size == mode_change.BEFORE_CODES
    assert plan["before"][0] == mode_change.HOLD[first] + 1          # the first code after the encoder's hold
    # EN falls after the last sample's falling edge and before the next rising edge; MODE moves in standby
    last = edges[plan["before"][-1]]
    assert last + p0 / 2 < plan["t_off"] < last + p0
    assert plan["t_off"] < plan["t_mode"] < plan["t_on"]
    # the clock runs at the new rate from the edge after the standby's old edges, and EN rises in its low phase
    assert np.allclose(np.diff(edges[plan["held"][-1]:]), p1)
    resume = edges[plan["after"][0]]
    assert resume - p1 / 2 < plan["t_on"] < resume
    assert plan["t_on"] == pytest.approx(resume - mode_change.RESUME_PHASE * p1)
    # exactly TAIL codes are shown at or after the limit
    assert np.sum(edges[plan["after"]] >= plan["t_on"] + mode_change.LIMIT) == mode_change.TAIL
    assert plan["stop"] > edges[-1] + p1 / 2                          # the last code is read before the run ends


def test_plan_changes_the_rate_in_the_right_direction():
    down, up = mode_change.plan(1, 0), mode_change.plan(0, 1)
    assert np.diff(down["edges"][:3]) == pytest.approx([25e-9, 25e-9])
    assert np.diff(down["edges"][-3:]) == pytest.approx([100e-9, 100e-9])
    assert np.diff(up["edges"][:3]) == pytest.approx([100e-9, 100e-9])
    assert np.diff(up["edges"][-3:]) == pytest.approx([25e-9, 25e-9])


def test_clock_pwl_rises_and_falls_with_100_ps_edges():
    text = mode_change.clock_pwl(np.array([5e-9, 30e-9]), np.array([25e-9, 100e-9]), 1.2)
    values = [float(v) for v in text[4:-1].split()]
    assert values == pytest.approx([0, 0, 5e-9, 0, 5.1e-9, 1.2, 17.5e-9, 1.2, 17.6e-9, 0,
                                    30e-9, 0, 30.1e-9, 1.2, 80e-9, 1.2, 80.1e-9, 0], rel=1e-6, abs=1e-15)


def test_replace_source_swaps_one_line_and_refuses_a_missing_one():
    body = "vclk clk_s 0 pulse(0 1 0 1p 1p 1n 2n)\nvmode mode_s 0 1.2\n"
    assert mode_change.replace_source(body, "vmode", "pwl(0 1.2 1n 0)") == "vclk clk_s 0 pulse(0 1 0 1p 1p 1n 2n)\nvmode mode_s 0 pwl(0 1.2 1n 0)\n"
    with pytest.raises(sim.SimError):
        mode_change.replace_source(body, "ven", "0")


def test_crossings_find_rising_and_falling_times():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert mode_change.crossings(t, v, 0.5, True) == pytest.approx([0.5])
    assert mode_change.crossings(t, v, 0.25, False) == pytest.approx([2.75])
