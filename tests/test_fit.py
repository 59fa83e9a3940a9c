"""Tests of tusfold.model_eq and tusfold.fit on synthetic data with known answers (no ngspice)."""

import numpy as np
import pytest

from tusfold import fit, model, model_eq

LSB = model_eq.LSB


def synthetic_params(seed=0):
    """A whole parameter set near the converter's (tt, MODE=1), with a little spread between instances."""
    rng = np.random.default_rng(seed)
    d = (np.arange(23) * 8 - 88) * LSB * (1 + 0.003 * rng.standard_normal())
    groups = {"lad_d": d, "cref": d[2 + 2 * np.arange(10)],
              "pre_a": 0.108 * (1 + 0.003 * rng.standard_normal(27)), "pre_w": 0.147 * (1 + 0.003 * rng.standard_normal(27)),
              "pre_o": np.concatenate([0.5e-3 * rng.standard_normal(23), np.array([-16, -8, 8, 16]) * LSB]),
              "pre_d": np.zeros(27),
              "psum_b": np.zeros(8),
              "pamp_a": 0.42 + 0.003 * rng.standard_normal(8), "pamp_o": 1e-3 * rng.standard_normal(8),
              "pamp_v": 0.108 + 0.002 * rng.standard_normal(8), "pamp_b": 1e-3 * rng.standard_normal(8),
              "ef1_a": 0.47 + 0.01 * rng.standard_normal(4), "ef1_oa": 2e-3 * rng.standard_normal(4),
              "ef1_ob": 2e-3 * rng.standard_normal(4), "ef1_v": 0.13 + 0.003 * rng.standard_normal(4),
              "ef1_b": 2e-3 * rng.standard_normal(4),
              "ef2_oa": 2e-3 * rng.standard_normal(2), "ef2_ob": 2e-3 * rng.standard_normal(2),
              "ef2_v": 0.25 + 0.005 * rng.standard_normal(2),
              "int_c": 0.6 * np.cos(np.pi * np.arange(16) / 16), "int_s": 0.6 * np.sin(np.pi * np.arange(16) / 16),
              "int_b": 1e-3 * rng.standard_normal(16),
              "fl_up": 1e-3 * rng.standard_normal(16), "fl_dn": 1e-3 * rng.standard_normal(16),
              "cp_a": 0.5 + 0.005 * rng.standard_normal(10), "cp_g": 2.2 + 0.02 * rng.standard_normal(10),
              "cp_o": 1e-3 * rng.standard_normal(10),
              "cl_up": 2e-3 * rng.standard_normal(10), "cl_dn": 2e-3 * rng.standard_normal(10)}
    params = fit.flat(groups)
    # each P sum centred over the range (the end cells' saturated share taken out), then a little offset
    inside = np.arange(0, 128.001, 0.5)
    centre = -np.mean(model_eq.stage_p(model_eq.vid_of(inside), params), axis=0) + 0.2e-3 * rng.standard_normal(8)
    params.update(fit.flat({"psum_b": centre}))
    params.update({"tau_p_ns": 2.7, "tau_q_ns": 0.7, "tau_g_ns": 2.2, "tau_i_ns": 0.9, "tau_cd_ns": 1.6, "cd_k": 0.55,
                   "tau_cp_ns": 1.7, "clkf_ns": 0.29, "clkc_ns": 0.30})
    return params


X = np.arange(-16, 144.001, 0.25)


# ------------------------------------------------------------------------------------ model_eq

def test_every_parameter_named_once():
    names = model_eq.names()
    assert len(names) == len(set(names))
    assert len(names) == 23 + 10 + 4 * 27 + 8 + 4 * 8 + 5 * 4 + 3 * 2 + 3 * 16 + 2 * 16 + 3 * 10 + 2 * 10 + 9
    assert set(synthetic_params()) == set(names)


def test_cells_and_folds_follow_the_core():
    # tap cell 11 (x = 64) feeds P3 with sign -; tap cell 19 (x = 128) P3 with +; end cell 26 (x = 168) P0 with -
    assert model_eq.CELLS[11] == (3, -1, 11) and model_eq.CELLS[19] == (3, 1, 19)
    assert model_eq.CELLS[23] == (6, -1, 0) and model_eq.CELLS[25] == (7, 1, 22) and model_eq.CELLS[26] == (0, -1, 22)
    assert np.bincount(model_eq.FOLD_OF).tolist() == [4, 3, 3, 3, 3, 3, 4, 4]


def test_evenfold_law_and_sign():
    a, b, v = np.array([0.3, 0.1, -0.3, 0.2]), np.array([0.1, 0.3, 0.1, -0.2]), 0.1
    direct = (np.cosh(a / v) - np.cosh(b / v)) / (np.cosh(a / v) + np.cosh(b / v))
    assert np.allclose(model_eq.evenfold(a, b, v), direct)
    assert model_eq.evenfold(0.3, 0.1, v) > 0 > model_eq.evenfold(0.1, 0.3, v)     # positive where |a| > |b|
    assert abs(model_eq.evenfold(400.0, 1.0, 0.01) - 1) < 1e-12                      # no overflow


def test_static_chain_crosses_near_the_ideal_places():
    params = synthetic_params()
    found = fit.fine_crossings(X, model_eq.static_chain(X, params)["i"])
    ideal = fit.measure.ideal_crossings()
    assert np.max(np.abs(found - ideal)) < 1.0


def test_lag_of_a_ramp_and_of_a_step():
    dt = 10e-12
    t = np.arange(0, 60e-9, dt)
    ramp = np.maximum(t - 5e-9, 0)
    for tau in (0.5e-9, 3e-9):
        lagged = model_eq.lag(ramp, dt, tau)
        assert ramp[-1] - lagged[-1] == pytest.approx(dt / (1 - np.exp(-dt / tau)), rel=1e-6)   # tau + dt/2
    step = (t >= 5e-9).astype(float)
    lagged = model_eq.lag(step, dt, 2e-9)
    n = int(round(7e-9 / dt))    # one tau after the step: the input sample held over each step, exact at the steps
    assert lagged[n] == pytest.approx(1 - np.exp(-1), rel=1e-9)
    assert lagged[n - 200] == 0 and lagged[n - 199] == pytest.approx(1 - np.exp(-dt / 2e-9), rel=1e-9)
    assert np.array_equal(model_eq.lag(step, dt, 0.0)[1:], step[:-1])   # tau 0: the step alone
    assert model_eq.lag(np.full(5, 0.3), dt, 1e-9) == pytest.approx(np.full(5, 0.3))   # from rest
    with pytest.raises(ValueError):
        model_eq.lag(step, dt, -1e-9)


def test_delay_of_a_ramp_from_rest_and_by_column():
    dt = 10e-12
    ramp = np.maximum(np.arange(400) * dt - 1e-9, 0) * 1e9        # 1 a ns after 1 ns at rest
    for d in (0.0, 30e-12, 0.255e-9, 1.5e-9):
        delayed = model_eq.delay(ramp, dt, d)
        late = np.arange(400) * dt > 1e-9 + d + dt
        assert delayed[late] == pytest.approx(ramp[late] - d * 1e9, abs=1e-9)   # linear between the samples
        assert np.all(delayed[:int(d / dt) + 1] == 0)                       # from rest
    assert np.array_equal(model_eq.delay(ramp, dt, 0.0), ramp)
    both = model_eq.delay(np.column_stack([ramp, ramp]), dt, [0.5e-9, 0.2e-9])   # one delay a column, either order
    assert both[-1] == pytest.approx([ramp[-1] - 0.5, ramp[-1] - 0.2])
    both = model_eq.delay(np.column_stack([ramp, ramp]), dt, [0.2e-9, 0.5e-9])
    assert both[-1] == pytest.approx([ramp[-1] - 0.2, ramp[-1] - 0.5])
    with pytest.raises(ValueError):
        model_eq.delay(ramp, dt, -1e-12)
    with pytest.raises(ValueError):
        model_eq.delay(ramp, dt, np.nan)


def test_cell_delay_moves_its_p_crossing_alone():
    # cell 11 (x = 64, P3) delayed 0.4 ns: P3's crossing near x = 64 is 0.4 ns later, its others and P4's stay
    params = synthetic_params(9)
    dt = 10e-12
    _, stop = fit.ramp_points()
    t = np.arange(0, stop, dt)
    vid = model_eq.vid_of(fit.ramp_x(t))
    delayed = dict(params, pre_d_11=0.4)
    before, after = (model_eq.chain(vid, dt, p, "p")["p"] for p in (params, delayed))
    crossings = lambda p, column: fit.signal_crossings(t, p[:, column])[0]
    moved = crossings(after, 3) - crossings(before, 3)
    at_64 = np.abs(crossings(before, 3) - (fit.RAMP_HOLD + 84 / fit.SLOPE) - 2.7e-9) < 2e-9
    assert at_64.sum() == 1 and moved[at_64][0] == pytest.approx(0.4e-9, abs=5e-12)
    assert np.max(np.abs(moved[~at_64])) < 5e-12                        # cells 3 and 19 only feel its tail
    assert np.array_equal(crossings(after, 4), crossings(before, 4))    # another P sum: not at all


def test_chain_from_rest_holds_the_static_chain_and_lags_each_stage():
    params = synthetic_params(7)
    dt = 10e-12
    x = np.full(400, 37.3)
    lagged = model_eq.chain(model_eq.vid_of(x), dt, params)
    static = model_eq.static_chain(x[:1], params)
    for name in ("p", "q", "g", "i"):
        assert np.allclose(lagged[name], static[name][0], atol=1e-12)    # from rest it stays at the DC value
    step = np.concatenate([np.full(50, 20.0), np.full(8000, 40.0)])
    lagged = model_eq.chain(model_eq.vid_of(step), dt, params)
    end = model_eq.static_chain(step[-1:], params)
    assert np.allclose(lagged["i"][-1], end["i"][0], atol=1e-6)          # and settles to the new one
    half = [np.argmax(np.abs(lagged[n][:, 0] - lagged[n][0, 0]) > 0.5 * abs(end[n][0, 0] - lagged[n][0, 0]))
            for n in ("p", "q")]
    assert half[1] > half[0]                                           # Q moves after P


def test_latch_up_and_dn_thresholds_in_both_orders():
    values = np.array([0.0, 1.5, 2.5, 1.5, 0.5, -0.5, 0.5]) * 1e-3
    hysteresis = model_eq.latch(values[:, None], 2e-3, 1e-3)[:, 0]     # up 2 mV, dn 1 mV
    assert hysteresis.tolist() == [0, 0, 1, 1, 0, 0, 0]
    lower = model_eq.latch(values[:, None], 1e-3, 0.0)[:, 0]           # up 1 mV, dn 0 mV
    assert lower.tolist() == [0, 1, 1, 1, 1, 0, 0]
    memory = model_eq.latch(np.full((4, 1), 1.5e-3), 1e-3, 2e-3)[:, 0]   # dn above up: it alternates
    assert memory.tolist() == [1, 0, 1, 0]
    swapped = model_eq.latch(np.full((4, 1), 1.5e-3), 2e-3, 1e-3)[:, 0]
    assert swapped.tolist() == [0, 0, 0, 0]
    assert model_eq.latch(np.full((2, 1), 1.5e-3), 1e-3, 2e-3, state=1)[:, 0].tolist() == [0, 1]


def test_missing_parameter_fails():
    params = synthetic_params()
    del params["int_s_7"]
    with pytest.raises(KeyError):
        model_eq.static_chain(X, params)


# ------------------------------------------------------------------------------------ block fits

def test_ladder_from_taps():
    taps = 0.8 + (np.arange(23) * 8 - 88) * LSB / 2 + 1e-4 * np.sin(np.arange(23))
    d = taps - taps[::-1]
    rows = np.tile(taps, (5, 1))
    lad_d, cref = fit.fit_ladder(rows, np.tile(d[2 + 2 * np.arange(10)], (5, 1)))
    assert lad_d == pytest.approx(d) and cref == pytest.approx(d[2::2][:10])
    with pytest.raises(fit.FitError):          # a reference port that is not its taps' difference
        fit.fit_ladder(rows, np.tile(d[2 + 2 * np.arange(10)] + 2e-3, (5, 1)))
    with pytest.raises(fit.FitError):          # taps in the wrong order
        fit.fit_ladder(rows[:, ::-1], np.tile(-d[2 + 2 * np.arange(10)], (5, 1)))


def test_psum_recovers_its_cells():
    params = synthetic_params(1)
    vid = model_eq.vid_of(X)
    p = model_eq.stage_p(vid, params)
    found, rms = fit.fit_psum(vid, p, model_eq.vector(params, "lad_d"))
    assert np.max(rms) < 1e-5
    inside = [j for j in range(23) if -16 < 8 * j - 24 < 144]
    for name in ("pre_a", "pre_w", "pre_o"):
        truth = model_eq.vector(params, name)
        assert found[name][inside] == pytest.approx(truth[inside], abs=1e-4 if name == "pre_o" else 1e-3, rel=1e-3)
    # folds without end cells: b itself (an end cell's A is tied to its fold's, so its share may move into b)
    assert found["psum_b"][1:6] == pytest.approx(model_eq.vector(params, "psum_b")[1:6], abs=1e-4)


def test_tanh_recovers_known_a_o_v():
    u = np.linspace(-0.12, 0.12, 300)
    for a, o, v, b in ((0.42, 0.004, 0.11, -0.002), (0.2, -0.01, 0.05, 0.01)):
        found, rms = fit.fit_tanh(u, a * np.tanh((u - o) / v) + b, "test")
        assert found == pytest.approx((a, o, v, b), rel=1e-5, abs=1e-7) and rms < 1e-9


def test_tanh_refuses_a_falling_or_garbled_output():
    u = np.linspace(-0.1, 0.1, 50)
    with pytest.raises(fit.FitError):
        fit.fit_tanh(u, -np.tanh(u / 0.05), "falling")
    with pytest.raises(fit.FitError):
        fit.fit_tanh(u, np.where(u > 0, np.nan, 0.0), "garbled")
    with pytest.raises(fit.FitError):
        fit.fit_tanh(u, None, "missing")


def test_even_fold_recovers_known_v():
    phase = np.linspace(0, 4 * np.pi, 600)
    qa, qb = 0.4 * np.sin(phase), 0.4 * np.cos(phase)
    truth = (0.47, 0.003, -0.002, 0.13, 0.001)
    g = truth[0] * model_eq.evenfold(qa - truth[1], qb - truth[2], truth[3]) + truth[4]
    found, rms = fit.fit_evenfold(qa, qb, g, "test")
    assert found == pytest.approx(truth, rel=1e-4, abs=1e-6) and rms < 1e-8
    # A and B swapped: the output is the negative, which a > 0 cannot give
    swapped, rms_swapped = fit.fit_evenfold(qb, qa, g, "swapped")
    assert rms_swapped > 0.01 or swapped[0] != pytest.approx(truth[0], rel=1e-2)


def test_interp_recovers_known_weights():
    params = synthetic_params(2)
    g = model_eq.static_chain(X, params)["g"]
    i_out = model_eq.stage_i(g, params)
    found, rms = fit.fit_interp(g, i_out)
    assert rms < 1e-6
    for name in ("int_c", "int_s"):
        assert found[name] == pytest.approx(model_eq.vector(params, name), abs=2e-4)
    assert found["ef2_v"] == pytest.approx(model_eq.vector(params, "ef2_v"), rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.fit_interp(g[:, :3], i_out)


def test_end_to_end_crossings_of_an_exact_fit_are_zero():
    params = synthetic_params(3)
    chain = model_eq.static_chain(X, params)
    reference = fit.fine_crossings(X, chain["i"])
    assert np.max(np.abs(fit.chain_errors(X, params, reference))) < 1e-9
    shifted = dict(params, int_b_5=params["int_b_5"] + 0.01)     # output 5 offset: its crossings move
    errors = fit.chain_errors(X, shifted, reference)
    moved = fit.measure.ideal_crossings().astype(int) % 16 == 5
    assert np.all(np.abs(errors[moved]) > 0.05) and np.max(np.abs(errors[~moved])) < 1e-9


def test_lost_crossing_fails():
    params = synthetic_params()
    i_out = model_eq.static_chain(X, params)["i"]
    i_out[:, 3] = np.abs(i_out[:, 3]) + 1e-3                      # output 3 never crosses
    with pytest.raises(fit.FitError):
        fit.fine_crossings(X, i_out)


def test_static_fit_recovers_the_chain():
    params = synthetic_params(4)
    chain = model_eq.static_chain(X, params)
    taps = 0.8 + model_eq.vector(params, "lad_d") / 2
    sweep = {"vid": chain["vid"], "taps": np.tile(taps, (X.size, 1)),
             "r": np.tile(model_eq.vector(params, "cref"), (X.size, 1)),
             "p": chain["p"], "q": chain["q"], "g": chain["g"], "i": chain["i"],
             "co": model_eq.cpre_static(chain["vid"], params)}
    found, figures = fit.static_fit(X, sweep)
    assert figures["fit_zc_rms_lsb"] < 0.01 and figures["fit_interp_steps"] == 0
    for name in ("pamp_v_3", "ef1_v_2", "ef2_v_1", "int_s_4", "cp_a_7", "cp_g_2"):
        assert found[name] == pytest.approx(params[name], rel=1e-3)
    assert found["cp_o_5"] == pytest.approx(params["cp_o_5"], abs=2e-6)
    assert figures["fit_cpre_rms_mv"] < 1e-3


# ------------------------------------------------------------------------------------------ lags

def test_lag_fit_recovers_taus_stage_by_stage():
    truth = synthetic_params(5)
    truth.update({"tau_p_ns": 2.5, "tau_q_ns": 0.8, "tau_g_ns": 1.9, "tau_i_ns": 1.1})
    dt_true, dt = 2e-12, 10e-12
    _, stop = fit.ramp_points()
    t_tr = np.arange(0, stop, dt_true)
    signals = model_eq.chain(model_eq.vid_of(fit.ramp_x(t_tr)), dt_true, truth)
    sweep_i = model_eq.static_chain(X, truth)["i"]
    for cell_delays in (True, False):
        timing, lags, delay_tr, delay_model = fit.fit_lags(truth, X, sweep_i, t_tr, signals, dt, cell_delays)
        # the transistor stand-in lags by tau + dt_true/2 a stage; the model at its step dt by tau + dt/2
        for name in ("p", "q", "g", "i"):
            assert timing[f"tau_{name}_ns"] == pytest.approx(truth[f"tau_{name}_ns"] - (dt - dt_true) / 2e-9, abs=2e-3)
            assert np.max(np.abs(lags[name])) < 5e-12
        assert np.max(model_eq.vector(timing, "pre_d")) < 3e-3
        assert delay_tr == pytest.approx(delay_model, abs=2e-3)
        assert 6.0 < delay_tr < 6.8


# A pattern of P delays along the range as the ladder's kick gives it: none at x = 64 (cell 11), most near x = 32 and
# 96 (cells 7 and 15), unequal on either side; the least of cells 1..21 (those crossing within the ramp) is 0.
PATTERN = np.concatenate([0.66 * np.abs(np.sin(np.pi * (np.arange(23) - 11) / 8)) * (1 + 0.2 * (np.arange(23) > 11)),
                          [0.9, 0.8, 0.1, 0.2]])


def delayed_truth(seed, pattern):
    truth = synthetic_params(seed)
    truth.update({"tau_p_ns": 2.5, "tau_q_ns": 0.8, "tau_g_ns": 1.9, "tau_i_ns": 1.1})
    truth.update(fit.flat({"pre_d": pattern}))
    dt_true = 2e-12
    _, stop = fit.ramp_points()
    t_tr = np.arange(0, stop, dt_true)
    return truth, t_tr, model_eq.chain(model_eq.vid_of(fit.ramp_x(t_tr)), dt_true, truth)


@pytest.mark.parametrize("pattern", [PATTERN, PATTERN[list(range(22, -1, -1)) + [25, 26, 23, 24]]])
def test_cell_delays_recovered_and_carried_to_the_ends(pattern):
    truth, t_tr, signals = delayed_truth(10, pattern)
    dt = 10e-12
    sweep_i = model_eq.static_chain(X, truth)["i"]
    timing, lags, delay_tr, delay_model = fit.fit_lags(truth, X, sweep_i, t_tr, signals, dt)
    found = model_eq.vector(timing, "pre_d")
    assert found[1:22] == pytest.approx(pattern[1:22], abs=3e-3)          # ns
    assert found.min() == 0.0                                            # the fastest cell has none
    # cells crossing outside the ramp take their nearest fitted neighbour's: 0 and the low end cells cell 1's,
    # 22 and the high end cells cell 21's
    assert list(found[[0, 23, 24]]) == [found[1]] * 3 and list(found[[22, 25, 26]]) == [found[21]] * 3
    assert timing["tau_p_ns"] == pytest.approx(2.5 - (dt - 2e-12) / 2e-9, abs=3e-3)
    assert np.max(np.abs(lags["p"])) <= fit.CELL_TOLERANCE
    rms = lambda lags: 1e9 * np.sqrt(np.mean(lags ** 2))
    assert rms(lags["p_undelayed"]) > 0.2
    # the fine crossings follow within 10 ps rms (the worst, 35 ps, near x = 0 or 128, where cell 0's or 22's
    # delay, not fitted, reaches by its tail); without the cells' delays they lie off by 0.1 ns rms
    assert rms(lags["i"]) < 0.015 and np.max(np.abs(lags["i"])) < 0.05e-9
    _, undelayed, _, _ = fit.fit_lags(truth, X, sweep_i, t_tr, signals, dt, cell_delays=False)
    assert rms(undelayed["i"]) > 0.07


def test_cell_delays_fail_on_a_lost_or_garbled_p_crossing():
    truth, t_tr, signals = delayed_truth(11, PATTERN)
    sweep_i = model_eq.static_chain(X, truth)["i"]
    lost = dict(signals, p=signals["p"].copy())
    lost["p"][:, 5] = np.abs(lost["p"][:, 5]) + 1e-3                     # P5 never crosses
    with pytest.raises(fit.FitError):
        fit.fit_lags(truth, X, sweep_i, t_tr, lost, 10e-12)
    garbled = dict(signals, p=signals["p"].copy())
    garbled["p"][100, 2] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_lags(truth, X, sweep_i, t_tr, garbled, 10e-12)
    with pytest.raises(fit.FitError):                                     # a stage missing
        fit.fit_lags(truth, X, sweep_i, t_tr, {n: v for n, v in signals.items() if n != "g"}, 10e-12)


def test_crossing_cells_and_neighbours_in_both_orders():
    static = [(np.array([40.1, 104.2]), np.array([1, -1])), (np.array([48.0]), np.array([1]))] + \
             [(np.array([]), np.array([]))] * 6
    assert fit.crossing_cells(static).tolist() == [8, 16, 9]
    wrong = [(np.array([48.0]), np.array([1]))] + [(np.array([]), np.array([]))] * 7   # x = 48 is P1's, not P0's
    with pytest.raises(fit.FitError):
        fit.crossing_cells(wrong)
    with pytest.raises(fit.FitError):
        fit.crossing_cells([(np.array([]), np.array([]))] * 8)
    for low, high in ((0.2, 0.5), (0.5, 0.2)):
        spread = fit.spread_delays({1: low, 11: 0.0, 21: high})
        assert list(spread[[0, 1, 23, 24]]) == [low] * 4 and list(spread[[21, 22, 25, 26]]) == [high] * 4
        assert spread[6] == low and spread[7] == 0.0 and spread[16] == 0.0 and spread[17] == high
    with pytest.raises(fit.FitError):
        fit.spread_delays({})


def test_lag_fit_fails_when_the_transistor_leads():
    truth = synthetic_params(6)
    truth.update({"tau_p_ns": 0.0, "tau_q_ns": 0.0, "tau_g_ns": 0.0, "tau_i_ns": 0.0})
    _, stop = fit.ramp_points()
    t = np.arange(0, stop, 10e-12)
    signals = model_eq.chain(model_eq.vid_of(fit.ramp_x(t + 1e-9)), 10e-12, truth)   # 1 ns ahead of its input
    with pytest.raises(fit.FitError):
        fit.fit_lags(truth, X, model_eq.static_chain(X, truth)["i"], t, signals, 10e-12)


# ------------------------------------------------------------------------------------ coarse path

def test_cdelay_line_dips_by_k_then_follows_with_its_delay():
    dt, tau = 10e-12, 1.5e-9
    step = (np.arange(5000) >= 10).astype(float)
    for k in (0.55, 1.0):
        vd = model_eq.cdelay(step, dt, tau, k)
        assert vd[9] == 0 and vd[10] == pytest.approx(-k)                 # the cross arms' share, of opposite sign
        assert vd[-1] == pytest.approx(1.0, abs=1e-9)                     # unit gain at DC
        ramp = np.arange(4000) * dt
        lagged = model_eq.cdelay(ramp, dt, tau, k)
        assert (ramp - lagged)[-1] == pytest.approx((1 + k) * dt / (1 - np.exp(-dt / tau)), rel=1e-6)
        assert fit.line_delay(dt, tau, k) == pytest.approx((1 + k) * dt / (1 - np.exp(-dt / tau)))


def coarse_ramp(truth, dt):
    """The coarse path of `truth` on run c's ramp at step dt: (t, Vid at the source, the line's output, the preamps'
    outputs)."""
    _, stop = fit.ramp_points(fit.COARSE_TAIL)
    t = np.arange(0, stop, dt)
    vid = model_eq.vid_of(fit.ramp_x(t))
    path = model_eq.coarse_path(vid, dt, truth)
    return t, vid, path["vd"], path["co"]


@pytest.mark.parametrize("tau_cd, k", [(1.6, 0.55), (2.8, 0.0), (1.1, 1.0)])
def test_cdelay_fit_recovers_tau_and_k(tau_cd, k):
    truth = dict(synthetic_params(), tau_cd_ns=tau_cd, cd_k=k)
    dt_true, dt = 2e-12, 20e-12
    t, vid, vd, _ = coarse_ramp(truth, dt_true)
    tau, k_found, rms = fit.fit_cdelay(t, vid, vd, dt)
    # on a ramp tau and k trade against each other about the delay (1 + k) tau, which the fit holds to a ps (the
    # model at its step dt, the stand-in at dt_true); k shows in the dip at the ramp's start
    assert fit.line_delay(dt, tau * 1e-9, k_found) == pytest.approx(fit.line_delay(dt_true, tau_cd * 1e-9, k), abs=1e-12)
    assert k_found == pytest.approx(k, abs=0.02)
    assert tau == pytest.approx(tau_cd, rel=0.02)
    assert rms < 0.1e-3


def test_cdelay_fit_refuses_missing_garbled_or_stuck_input():
    truth = synthetic_params()
    t, vid, vd, _ = coarse_ramp(truth, 10e-12)
    with pytest.raises(fit.FitError):
        fit.fit_cdelay(t, vid, np.zeros_like(vd), 20e-12)          # the line's output never moves
    with pytest.raises(fit.FitError):
        fit.fit_cdelay(t, vid, 0.95 * vd, 20e-12)                  # a DC gain of 0.95: 33 mV short at the top
    garbled = vd.copy()
    garbled[100] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_cdelay(t, vid, garbled, 20e-12)
    with pytest.raises(fit.FitError):
        fit.fit_cdelay(t[:-2000], vid[:-2000], vd[:-2000], 20e-12)   # the run stops early
    with pytest.raises(fit.FitError):
        fit.fit_cdelay(t, vid, None, 20e-12)


def preamp_curve(vid, a=0.5, g=2.2, crossing=12.3e-3):
    return a * np.tanh(g * (vid - crossing) / a)


def test_preamp_curve_gives_its_crossing_and_gain():
    vid = model_eq.vid_of(X)
    for a, g, crossing in ((0.5, 2.2, 12.3e-3), (0.3, 4.4, -40e-3)):
        (c, g_found, a_found), rms = fit.fit_cpre_curve(vid, preamp_curve(vid, a, g, crossing), "test")
        assert c == pytest.approx(crossing, abs=5e-6)
        assert g_found == pytest.approx(g, rel=3e-3)
        assert a_found == pytest.approx(a, rel=3e-3)
        assert rms < 0.1e-3
    # the offset is the crossing less the reference
    refs = (-8.0 + 16.0 * np.arange(10) - 64.0) * LSB
    curves = np.column_stack([preamp_curve(vid, crossing=r + 1e-3 * (i - 4)) for i, r in enumerate(refs)])
    found, _ = fit.fit_cpre(vid, curves, refs)
    assert found["cp_o"] == pytest.approx(1e-3 * (np.arange(10) - 4), abs=5e-6)


def test_preamp_curve_refuses_falling_missing_or_garbled_output():
    vid = model_eq.vid_of(X)
    with pytest.raises(fit.FitError):
        fit.fit_cpre_curve(vid, -preamp_curve(vid), "falling")
    with pytest.raises(fit.FitError):
        fit.fit_cpre_curve(vid, np.abs(preamp_curve(vid)) + 1e-3, "no crossing")
    with pytest.raises(fit.FitError):
        fit.fit_cpre_curve(vid, np.cos(vid * 20), "several crossings")
    garbled = preamp_curve(vid)
    garbled[10] = np.inf
    with pytest.raises(fit.FitError):
        fit.fit_cpre_curve(vid, garbled, "garbled")
    with pytest.raises(fit.FitError):
        fit.fit_cpre_curve(vid, None, "missing")
    with pytest.raises(fit.FitError):
        fit.fit_cpre(vid, np.zeros((vid.size, 9)), np.zeros(10))     # a preamp missing


def test_coarse_timing_recovers_the_preamps_pole():
    truth = dict(synthetic_params(8), tau_cd_ns=1.6, cd_k=0.55, tau_cp_ns=1.7)
    dt_true, dt = 2e-12, 20e-12
    t, _, _, co = coarse_ramp(truth, dt_true)
    static = model_eq.cpre_static(model_eq.vid_of(X), truth)
    tau_cd = truth["tau_cd_ns"] - (dt - dt_true) / 2e-9            # the line as its fit at dt gives it
    tau_cp, lags, delay_tr, delay_model = fit.fit_coarse_timing(X, static, t, co, tau_cd, 0.55, dt)
    assert tau_cp == pytest.approx(1.7 - (dt - dt_true) / 2e-9, abs=5e-3)
    assert np.max(np.abs(lags)) < 5e-12 and lags.size == 10
    assert delay_tr == pytest.approx(delay_model, abs=5e-3)
    assert delay_tr == pytest.approx(1.55 * 1.601 + 1.701, abs=0.1)    # the line's delay and about the pole
    # a line already later than the transistors' whole path leaves no pole to fit
    with pytest.raises(fit.FitError):
        fit.fit_coarse_timing(X, static, t, co, 4.0, 0.55, dt)


def test_coarse_thresholds_about_the_preamps_own_crossing_in_both_orders():
    u = np.arange(-64e-3, 64.0001e-3, 0.1e-3)
    out = 2.3 * (u - 3e-3)                                          # the deck's preamp crosses at u = +3 mV
    assert fit.coarse_thresholds(u, out, 5e-3, 1e-3, "test") == pytest.approx((2e-3, -2e-3), abs=1e-9)
    assert fit.coarse_thresholds(u, out, 1e-3, 5e-3, "test") == pytest.approx((-2e-3, 2e-3), abs=1e-9)
    with pytest.raises(fit.FitError):
        fit.coarse_thresholds(u, -out, 5e-3, 1e-3, "falling")
    with pytest.raises(fit.FitError):
        fit.coarse_thresholds(u, out + 1.0, 5e-3, 1e-3, "no crossing")


def test_worst_of_either_sign_in_both_orders():
    assert fit.worst_abs([1e-3, -3e-3, 2e-3]) == pytest.approx(3e-3)
    assert fit.worst_abs([-1e-3, 3e-3, -2e-3]) == pytest.approx(3e-3)
    assert fit.worst_abs([2e-3, -1e-3]) == pytest.approx(2e-3) and fit.worst_abs([-1e-3, 2e-3]) == pytest.approx(2e-3)
    for bad in ([], [np.nan, 1.0], None):
        with pytest.raises(fit.FitError):
            fit.worst_abs(bad)


# --------------------------------------------------------------------------------------- clocks

def test_clock_delays_from_waveforms():
    t = np.arange(0, 160e-9, 5e-12)
    period, vdd = 25e-9, 1.2
    phase = (t - 5e-9) % period
    clk = np.where((t > 5e-9) & (phase < period / 2), vdd, 0.0)

    def delayed(d):
        p = (t - 5e-9 - d) % period
        return np.where((t > 5e-9 + d) & (p < period / 2), vdd, 0.0)

    assert fit.clock_delays(t, clk, delayed(0.3e-9), delayed(0.9e-9), vdd, vdd, 6) == pytest.approx((0.3, 0.9), abs=0.006)
    # CLKC ahead of CLKF is read as such: each output's own delay, in either order
    assert fit.clock_delays(t, clk, delayed(0.9e-9), delayed(0.3e-9), vdd, vdd, 6) == pytest.approx((0.9, 0.3), abs=0.006)
    with pytest.raises(fit.FitError):
        fit.clock_delays(t, clk, np.zeros_like(t), delayed(0.9e-9), vdd, vdd, 6)   # CLKF never rises
    with pytest.raises(fit.FitError):
        fit.clock_delays(t, clk, delayed(0.3e-9), delayed(0.9e-9), vdd, vdd, 9)    # fewer CLK edges than driven


# -------------------------------------------------------------------------------------- latches

def sar_record(up, dn, span=32e-3, bits=7):
    """The decisions of a model latch (model_eq.latch) in run e's search: force low, trial up, force high,
    trial dn a step, each register moved by span 2^-(b+1) after its trial."""
    registers, held, record = {"up": 0.0, "dn": 0.0}, 0, []
    for b in range(bits):
        for value, register in ((-2 * span, None), (registers["up"], "up"), (2 * span, None), (registers["dn"], "dn")):
            held = int(model_eq.latch([[value]], up, dn, held)[0, 0])
            record.append(held)
            if register:
                registers[register] += span * 2.0 ** -(b + 1) * (-1 if held else 1)
    return np.array(record)


@pytest.mark.parametrize("up,dn", [(2.1e-3, -0.7e-3), (-0.7e-3, 2.1e-3), (-11.3e-3, 10.8e-3), (4.0e-3, 4.0e-3)])
def test_thresholds_recovered_in_both_orders(up, dn):
    found = fit.sar_thresholds(sar_record(up, dn), 32e-3, 7)
    assert found == pytest.approx((up, dn), abs=32e-3 / 2 ** 7 + 1e-12)


def test_coarse_search_holds_five_sigma_of_the_budget():
    # the coarse path's budget is 7.8 mV rms referred to the input: draws of +-39 mV come back within the step
    span, bits = fit.SAR_RANGE["coarse"], fit.SAR_BITS["coarse"]
    assert 2 * span / 2 ** bits <= 0.5e-3
    for up, dn in ((39e-3, -39.2e-3), (-39.2e-3, 39e-3), (3.3e-3, -0.4e-3)):
        found = fit.sar_thresholds(sar_record(up, dn, span, bits), span, bits)
        assert found == pytest.approx((up, dn), abs=span / 2 ** bits + 1e-12)
    with pytest.raises(fit.FitError):
        fit.sar_thresholds(sar_record(70e-3, 0.0, span, bits), span, bits)


def test_thresholds_outside_the_search_fail():
    for up, dn in ((40e-3, 0.0), (0.0, -40e-3)):
        with pytest.raises(fit.FitError):
            fit.sar_thresholds(sar_record(up, dn), 32e-3, 7)


def test_thresholds_refuse_garbled_or_unforced_decisions():
    record = sar_record(1e-3, 0.0)
    with pytest.raises(fit.FitError):
        fit.sar_thresholds(record[:-1], 32e-3, 7)                 # a decision missing
    garbled = record.astype(float)
    garbled[5] = 0.5
    with pytest.raises(fit.FitError):
        fit.sar_thresholds(garbled, 32e-3, 7)
    unforced = record.copy()
    unforced[8] = 1                                                 # a forced 0 that came out 1
    with pytest.raises(fit.FitError):
        fit.sar_thresholds(unforced, 32e-3, 7)


def test_register_windows_add_up_to_the_search_steps():
    period, bits = 25e-9, 7
    edges = fit.sar_edges(period, bits)
    for side, first in (("up", 1), ("dn", 3)):
        points = np.array(fit.sar_windows(edges, period, side, bits).split(), dtype=float).reshape(-1, 2)
        t = np.linspace(0, edges[-1] + period, 400001)
        g = np.interp(t, points[:, 0], points[:, 1])
        for b in range(bits):
            # each window lies after its own trial's edge, before the next edge, and moves the register by 2^-(b+1)
            inside = (t > edges[4 * b + first]) & (t < edges[4 * b + first] + period)
            assert np.trapezoid(g[inside], t[inside]) == pytest.approx(2.0 ** -(b + 1), rel=1e-3)
            assert np.all(g[(t > edges[4 * b + first] - 0.5 * period) & (t < edges[4 * b + first] + 0.55 * period)] == 0)


def test_mismatch_seed_of_an_instance():
    class Plain:
        mismatch, header = False, ".lib x mos_tt\n"

    class Drawn:
        mismatch, header = True, ".lib x mos_tt_mismatch\n.option seed=7\n"

    assert fit.instance_header(Plain(), 3) == Plain.header
    assert ".option seed=710\n" in fit.instance_header(Drawn(), 3)
    assert fit.instance_header(Drawn(), 3) != fit.instance_header(Drawn(), 4)
    Drawn.header = ".lib x mos_tt_mismatch\n"
    with pytest.raises(fit.FitError):
        fit.instance_header(Drawn(), 3)


# ---------------------------------------------------------------------------------- the file

def test_parameter_file_round_trip_and_garbled_lines(tmp_path):
    params = dict(synthetic_params(), mode=1, dt_ps=10.0)
    path = tmp_path / "model.params"
    fit.write_params(path, params, "tt", 1, fit.RUNS)
    text = path.read_text()
    assert text.startswith("#") and "corner tt" in text and "\nmode 1\n" in text
    back = model.read_params(path)
    assert back == pytest.approx(params, rel=1e-8) and set(back) == set(model.names())
    path.write_text(text.replace("tau_q_ns", "tau_q_ns 1.0"))
    with pytest.raises(ValueError):
        model.read_params(path)
    with pytest.raises(KeyError):                       # a parameter missing from the dict
        fit.write_params(path, {k: v for k, v in params.items() if k != "cl_dn_9"}, "tt", 1, fit.RUNS)