"""Tests of the wake bench with the IBIAS source switched off (tusfold.wake_bias): its timeline, its IBIAS source and
pin text, and its figures, on synthetic plans, source text and codes with known answers; no simulator."""

import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from tusfold import bench, sim, wake_bias

SETTING = SimpleNamespace(vddd=1.2)
GOOD = {"i_pd_ua": 0.036, "i_ibias_pd_ua": 9.38, "v_ibias_pd_mv": 620.0, "vb_pd_mv": 540.0, "vb_end_mv": 541.0,
        "i_ibias_end_ua": 9.38}
OFF = dict(GOOD, i_ibias_pd_ua=0.0, v_ibias_pd_mv=0.4, vb_pd_mv=0.3)


# ----------------------------------------------------------------------------------------- timeline

def test_plan_at_40_ms_s():
    plan = wake_bias.plan(1)
    assert plan["period"] == 25e-9
    assert plan["release"] == pytest.approx(5e-9 + 7.55 * 25e-9)           # 193.75 ns, 0.45 period before edge 8
    assert plan["hold_end"] == pytest.approx(5e-9 + 12.5 * 25e-9)          # 317.5 ns: the 4 held samples shown
    assert plan["edges"] == 50                                              # 8 + 39 + 3
    assert plan["window"] == pytest.approx((88.75e-9, 188.75e-9))           # four whole periods of power-down
    assert plan["shown_at"][0] == pytest.approx(30e-9) and plan["shown_at"][-1] == pytest.approx(1255e-9)
    assert plan["stop"] > plan["read_at"][-1] > plan["shown_at"][-1]


def test_plan_at_10_ms_s():
    plan = wake_bias.plan(0)
    assert plan["period"] == 100e-9
    assert plan["release"] == pytest.approx(460e-9)                        # 0.45 period before edge 5
    assert plan["hold_end"] == pytest.approx(755e-9)                       # the 2 held samples shown
    assert plan["edges"] == 17                                              # 5 + 9 + 3
    assert plan["window"] == pytest.approx((40e-9, 440e-9))
    assert plan["tran"] == ".tran 2e-09 1.865e-06"                   # 18.6 periods after T_PRE


@pytest.mark.parametrize("mode", [1, 0])
@pytest.mark.parametrize("horizon", [500e-9, 1000e-9, 730e-9])
def test_a_code_first_settled_up_to_the_horizon_is_followed_by_the_tail(mode, horizon):
    plan = wake_bias.plan(mode, horizon)
    since = plan["shown_at"] - plan["release"]
    last = np.nonzero(since <= horizon)[0][-1]
    assert plan["edges"] - 1 - last == bench.WAKE_TAIL - 1                 # WAKE_TAIL codes from it to the end
    assert since[last + 1] > horizon


def test_plan_with_the_limit_as_horizon_is_the_wake_benchs_timeline():
    plan = wake_bias.plan(1, 500e-9)
    assert plan["edges"] == bench.WAKE_RELEASE_EDGE + bench.WAKE_AFTER     # 30 codes, as the signed-off run
    assert plan["tran"] == bench.tran(25e-9, 31)[0]


@pytest.mark.parametrize("mode, horizon", [(2, 1e-6), (None, 1e-6), (1, 0.0), (1, -1e-6), (1, math.nan), (0, "1u")])
def test_a_garbled_plan_fails(mode, horizon):
    with pytest.raises(ValueError):
        wake_bias.plan(mode, horizon)


# ------------------------------------------------------------------------------------ IBIAS source

def body(mode=1):
    return bench.sources(SETTING, mode, "0.9", "0.7", pd="pwl(0 1.2 100n 1.2 100.1n 0)")


def line(text, name):
    found = [row for row in text.splitlines() if row.split()[:1] == [name]]
    assert len(found) == 1
    return found[0]


def test_the_source_switched_off_steps_to_its_own_value_at_the_release():
    text = wake_bias.bias_sources(body(), 193.75e-9, switched=True)
    value = re.fullmatch(r"iibias 0 ibias pwl\((.*)\)", line(text, "iibias")).group(1)
    assert [float(v) for v in value.replace("10u", "10e-6").split()] == pytest.approx(
        [0, 0, 193.75e-9, 0, 193.85e-9, 10e-6], rel=1e-9, abs=1e-18)
    assert line(text, "ribias") == "ribias ibias 0 1meg" and line(text, "cibias") == "cibias ibias 0 2p"


def test_the_source_left_on_keeps_its_value():
    text = wake_bias.bias_sources(body(), 193.75e-9, switched=False)
    assert line(text, "iibias") == "iibias 0 ibias 10u"


@pytest.mark.parametrize("switched", [True, False])
def test_the_pin_is_fed_through_a_zero_volt_source(switched):
    text = wake_bias.bias_sources(body(), 193.75e-9, switched)
    assert line(text, "vibias") == "vibias ibias ibias_pin 0"            # i(vibias) flows into the pin
    dut = line(text, "xdut").split()
    assert dut[8] == "ibias_pin" and "ibias" not in dut                   # IBIAS, the 8th port of tusfold
    assert line(body(), "xdut").replace(" ibias ", " ibias_pin ") == line(text, "xdut")
    assert len(text.splitlines()) == len(body().splitlines()) + 1          # nothing else added or lost


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("iibias 0 ibias 10u\n", ""),                      # no source
    lambda text: text + "iibias 0 ibias 10u\n",                                 # two
    lambda text: text.replace("iibias 0 ibias 10u", "iibias 0 ibias pwl(0 0 1n 10u)"),  # not a DC current
    lambda text: text.replace(" ibias clk", " ib clk"),                         # the macro without its pin
    lambda text: text.replace("xdut", "xmacro"),                                # no macro
])
def test_garbled_sources_fail(garble):
    with pytest.raises(sim.SimError):
        wake_bias.bias_sources(garble(body()), 193.75e-9, True)


@pytest.mark.parametrize("release", [math.nan, 0.0, -1e-9, None])
def test_a_release_that_is_not_a_time_fails(release):
    with pytest.raises(ValueError):
        wake_bias.bias_sources(body(), release, True)


# ------------------------------------------------------------------------------------------ figures

def codes_for(plan, first_good_ns, code=90, before=0, settle_from=None):
    """The code `code` shown from first_good_ns after the release on, 0 before (the held zeros and power-down),
    `before` between the hold's end and first_good_ns."""
    since = plan["shown_at"] - plan["release"]
    codes = np.where(since >= first_good_ns * 1e-9, code, 0)
    codes[(plan["shown_at"] >= plan["hold_end"]) & (since < first_good_ns * 1e-9)] = before
    return codes


def test_a_wake_within_the_limit():
    plan = wake_bias.plan(1)
    # the held zeros end at 317.5 ns (123.75 after the release); code 90 from 136.25 ns after it
    figures, failures = wake_bias.case_figures(codes_for(plan, 130), plan, GOOD, 612.0, False, 90)
    assert failures == []
    assert figures["t_wake_ns"] == pytest.approx(136.25) and figures["wake_by_500ns"] == 1
    assert (figures["wrong_codes"], figures["settled_err_lsb"], figures["code_in_pd_max"]) == (0, 0, 0)
    assert figures["i_ibias_pd_ua"] == 9.38 and figures["i_pd_ua"] == 0.036 and figures["cpu_s"] == 612.0
    assert "i_ibias_end_ua" not in figures


def test_a_slow_wake_fails_the_limit_but_keeps_its_figures():
    plan = wake_bias.plan(1)
    # wrong codes (40) after the hold until 586.25 ns after the release
    figures, failures = wake_bias.case_figures(codes_for(plan, 580, before=40), plan, OFF, 900.0, True, 90)
    assert figures["t_wake_ns"] == pytest.approx(586.25) and figures["wake_by_500ns"] == 0
    assert figures["wrong_codes"] == 18                                    # 136.25..561.25 ns after the release
    assert len(failures) == 1 and "586.2 ns, over the 500 ns limit" in failures[0]


def test_a_wake_at_10_ms_s_one_period_apart_either_side_of_the_limit():
    plan = wake_bias.plan(0)                                               # codes 45, 145, .. ns after the release
    inside, _ = wake_bias.case_figures(codes_for(plan, 400, before=60), plan, OFF, 300.0, True, 90)
    outside, failures = wake_bias.case_figures(codes_for(plan, 500, before=60), plan, OFF, 300.0, True, 90)
    assert inside["t_wake_ns"] == pytest.approx(445) and inside["wake_by_500ns"] == 1
    assert outside["t_wake_ns"] == pytest.approx(545) and outside["wake_by_500ns"] == 0 and failures


@pytest.mark.parametrize("settled, err", [(92, 2), (88, 2)])
def test_a_wake_to_the_wrong_code_fails_with_its_error(settled, err):
    plan = wake_bias.plan(1)
    figures, failures = wake_bias.case_figures(codes_for(plan, 130, code=settled), plan, GOOD, 600.0, False, 90)
    assert figures["settled_err_lsb"] == err and "t_wake_ns" not in figures
    assert len(failures) == 1 and "2 LSB from the input's code 90" in failures[0]


def test_codes_that_still_move_at_the_end_fail():
    plan = wake_bias.plan(1)
    codes = codes_for(plan, 130)
    codes[-2] = 70
    figures, failures = wake_bias.case_figures(codes, plan, GOOD, 600.0, False, 90)
    assert "t_wake_ns" not in figures and any("do not settle" in message for message in failures)


@pytest.mark.parametrize("values, switched, message", [
    (dict(OFF, i_ibias_pd_ua=0.05), True, "yet 0.05 uA flows"),            # the source did not switch off
    (dict(OFF, i_ibias_pd_ua=-0.05), True, "yet -0.05 uA flows"),          # nor out of the pin
    (dict(GOOD, i_ibias_pd_ua=0.0), False, "yet only 0 uA"),               # left on, yet nothing flows
    (dict(OFF, i_ibias_end_ua=0.0), True, "the source is not on"),         # never switched on
])
def test_a_pin_current_not_as_planned_fails(values, switched, message):
    plan = wake_bias.plan(1)
    _, failures = wake_bias.case_figures(codes_for(plan, 130), plan, values, 600.0, switched, 90)
    assert len(failures) == 1 and message in failures[0]


@pytest.mark.parametrize("values, cpu", [
    ({k: v for k, v in GOOD.items() if k != "i_pd_ua"}, 600.0),             # a measure missing
    (dict(GOOD, vb_end_mv=math.nan), 600.0),                                # not a number
    (GOOD, None),                                                           # no analysis time
    (GOOD, math.nan),
    (GOOD, 0.0),
])
def test_missing_measures_fail(values, cpu):
    plan = wake_bias.plan(1)
    with pytest.raises(sim.SimError):
        wake_bias.case_figures(codes_for(plan, 130), plan, values, cpu, False, 90)


@pytest.mark.parametrize("codes", [None, [90] * 49, [90] * 49 + [128], [90] * 49 + [90.5]])
def test_garbled_codes_fail(codes):
    with pytest.raises(ValueError):
        wake_bias.case_figures(codes, wake_bias.plan(1), GOOD, 600.0, False, 90)


# ---------------------------------------------------------------------------------------- the report

def runs_with(t_wake):
    return {case: ({"t_wake_ns": t, "i_pd_ua": 0.036}, []) for case, t in zip(wake_bias.CASES, t_wake)}


@pytest.mark.parametrize("t_wake", [(145.0, 420.0, 350.0, 445.0), (445.0, 350.0, 420.0, 145.0)])
def test_the_report_names_every_case_and_the_worst_in_both_orders(t_wake, capsys):
    wake_bias.report(runs_with(t_wake))
    out = dict(row.split(" = ") for row in capsys.readouterr().out.splitlines())
    assert float(out["t_wake_ns"]) == 445.0
    for case, t in zip(wake_bias.CASES, t_wake):
        assert float(out[f"t_wake_ns_{case}"]) == t
    assert set(wake_bias.CASES) == {"40_on", "40_off", "10_on", "10_off"}


def test_a_failed_case_fails_the_report_after_its_figures(capsys):
    runs = runs_with((145.0, 620.0, 350.0, 445.0))
    runs["40_off"] = (runs["40_off"][0], ["the wake takes 620.0 ns, over the 500 ns limit"])
    with pytest.raises(ValueError, match="40_off: the wake takes 620.0 ns"):
        wake_bias.report(runs)
    out = capsys.readouterr().out
    assert "t_wake_ns_40_off = 620" in out and not re.search(r"^t_wake_ns = ", out, re.M)


def test_a_missing_case_fails_the_report():
    runs = runs_with((145.0, 420.0, 350.0, 445.0))
    del runs["10_off"]
    with pytest.raises(ValueError):
        wake_bias.report(runs)


# ------------------------------------------------------------------------------------ the bench wake10off

def test_plan_of_a_release_1_ns_before_the_edge():
    plan = wake_bias.plan(0, wake_bias.OFF10_HORIZON, 1e-9 / 100e-9)
    assert plan["release"] == pytest.approx(504e-9)                        # 1 ns before edge 5 at 505 ns
    since = plan["shown_at"] - plan["release"]
    assert since[since > 0][:6] == pytest.approx(np.array([1, 101, 201, 301, 401, 501]) * 1e-9)
    assert plan["hold_end"] == pytest.approx(755e-9)                       # the 2 held samples shown by 705 ns


@pytest.mark.parametrize("phase", [0.0, 1.0, -0.01, math.nan, "0.01"])
def test_a_release_phase_outside_the_period_fails(phase):
    with pytest.raises(ValueError):
        wake_bias.plan(0, 700e-9, phase)


def test_the_switched_source_rises_in_the_edge_given():
    text = wake_bias.bias_sources(body(0), 504e-9, switched=True, edge=2e-9)
    value = re.fullmatch(r"iibias 0 ibias pwl\((.*)\)", line(text, "iibias")).group(1)
    assert [float(v) for v in value.replace("10u", "10e-6").split()] == pytest.approx(
        [0, 0, 504e-9, 0, 506e-9, 10e-6], rel=1e-9, abs=1e-18)


@pytest.mark.parametrize("edge", [0.0, -1e-9, math.nan, None])
def test_an_edge_that_is_not_a_time_fails(edge):
    with pytest.raises(ValueError):
        wake_bias.bias_sources(body(0), 504e-9, True, edge)


def test_without_a_limit_a_slow_wake_keeps_its_figure_and_is_no_failure():
    plan = wake_bias.plan(0, 700e-9, 0.01)                                 # codes 1, 101, .. ns after the release
    figures, failures = wake_bias.case_figures(codes_for(plan, 450, code=2, before=6), plan, OFF, 300.0, True, 2,
                                                limit=None)
    assert failures == [] and figures["t_wake_ns"] == pytest.approx(501) and figures["wake_by_500ns"] == 0
    _, failures = wake_bias.case_figures(codes_for(plan, 450, code=2, before=6), plan, OFF, 300.0, True, 2)
    assert len(failures) == 1 and "501.0 ns, over the 500 ns limit" in failures[0]


def off10_runs(t_wake):
    return {before: ({"t_wake_ns": t, "vb_pd_mv": 1.1}, []) for before, t in zip(wake_bias.OFF10_BEFORE, t_wake)}


@pytest.mark.parametrize("t_wake", [(501.0, 405.0), (401.0, 505.0)])
def test_the_off10_report_names_each_release_and_the_worst_in_both_orders(t_wake, capsys):
    wake_bias.off10_report(off10_runs(t_wake))
    out = dict(row.split(" = ") for row in capsys.readouterr().out.splitlines())
    assert float(out["t_wake_ns"]) == max(t_wake)
    assert float(out["t_wake_ns_b01"]) == t_wake[0] and float(out["t_wake_ns_b05"]) == t_wake[1]


def test_a_failed_release_fails_the_off10_report_after_its_figures(capsys):
    runs = off10_runs((401.0, 405.0))
    runs[5e-9] = ({"vb_pd_mv": 40.0}, ["VB sits at 40 mV in power-down, not discharged (at most 5 mV)"])
    with pytest.raises(ValueError, match="released 5 ns before an edge: VB sits at 40 mV"):
        wake_bias.off10_report(runs)
    out = capsys.readouterr().out
    assert "vb_pd_mv_b05 = 40" in out and not re.search(r"^t_wake_ns = ", out, re.M)


def test_a_missing_release_fails_the_off10_report():
    runs = off10_runs((401.0, 405.0))
    del runs[1e-9]
    with pytest.raises(ValueError):
        wake_bias.off10_report(runs)


@pytest.mark.parametrize("vb, failed", [(1.08, False), (4.9, False), (5.2, True), (380.0, True)])
def test_a_bias_not_discharged_before_the_release_fails(monkeypatch, vb, failed):
    seen = {}

    def run_case(setting, name, mode, switched, timeline, x, edge, limit):
        seen.update(name=name, mode=mode, switched=switched, x=x, edge=edge, limit=limit, release=timeline["release"])
        return {"t_wake_ns": 401.0, "vb_pd_mv": vb}, []

    monkeypatch.setattr(wake_bias, "run_case", run_case)
    _, failures = wake_bias.off10_one(SETTING, 1e-9)
    assert bool(failures) == failed and (not failed or "not discharged" in failures[0])
    assert seen == {"name": "wake10off_b01", "mode": 0, "switched": True, "x": wake_bias.OFF10_X, "edge": 2e-9,
                    "limit": None, "release": pytest.approx(504e-9)}


@pytest.mark.parametrize("x", [0.5, 2.5])
def test_an_input_whose_code_the_held_zeros_would_pass_for_is_an_error(monkeypatch, x):
    monkeypatch.setattr(wake_bias, "OFF10_X", x)
    monkeypatch.setattr(wake_bias, "run_case", lambda *args, **kwargs: pytest.fail("ran"))
    with pytest.raises(ValueError, match="held zeros"):
        wake_bias.off10_one(SETTING, 1e-9)
