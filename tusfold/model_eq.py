"""The real-number model's equations (doc/model.md) in numpy, one function a block: the Python twin of the
SystemVerilog model, used by the fit (tusfold/fit.py) and by tests that compare the two.

Levels are differential voltages in volts, times in seconds; the parameters are the flat {name: value}
dictionary of the parameter file (taus in ns, dt in ps, as the file holds them).
Hazard: the lag is the model's own discrete update at its step dt (the input of the step's start held over
the step, as model/tusfold_m_lag.sv steps it), not a continuous first-order lag: on a ramp a lag delays by
dt / (1 - exp(-dt / tau)), dt at tau = 0 and tau + dt/2 for tau much larger than dt. The fit runs this chain
at the model's step, so the taus it writes already hold the step's own delay. Each preamp cell's input
delay d_j (pre_d_j) is the model's own too: Vid taken d_j back on the grid, linear between its samples.
"""

import numpy as np
from scipy import signal

LSB = 7.8125e-3          # volts a position: Vid = (x - 64) LSB
TAPS, CREFS, PREAMPS, FOLDS, EF1S, OUTPUTS = 23, 10, 27, 8, 4, 16

# Preamp cell j -> (P sum i, sign, tap of its reference D): tap cell k feeds P(k mod 8) with sign (-1)^(k div 8)
# and compares Vid with D_k; end cells 23..26 (crossings near x = -40, -32, 160, 168) compare with D_0, D_0,
# D_22, D_22 and feed P6 (-1), P7 (-1), P7 (+1), P0 (-1) (cells/core.sp).
CELLS = [(k % 8, (-1) ** (k // 8), k) for k in range(TAPS)] + [(6, -1, 0), (7, -1, 0), (7, 1, 22), (0, -1, 22)]
FOLD_OF = np.array([c[0] for c in CELLS])
SIGN_OF = np.array([c[1] for c in CELLS], dtype=float)
REF_OF = np.array([c[2] for c in CELLS])
# EF1 e = 0..3 (G_-1, G_0, G_1, G_2) reads Q_e (A) and Q_(e+4) (B); EF2 f = 0, 1 reads G[f] (A) and G[f+2] (B).

SCALARS = ["tau_p_ns", "tau_q_ns", "tau_g_ns", "tau_i_ns", "tau_cd_ns", "cd_k", "tau_cp_ns", "clkf_ns", "clkc_ns"]
VECTORS = {"lad_d": TAPS, "cref": CREFS, "pre_a": PREAMPS, "pre_w": PREAMPS, "pre_o": PREAMPS, "pre_d": PREAMPS,
           "psum_b": FOLDS, "pamp_a": FOLDS, "pamp_o": FOLDS, "pamp_v": FOLDS, "pamp_b": FOLDS,
           "ef1_a": EF1S, "ef1_oa": EF1S, "ef1_ob": EF1S, "ef1_v": EF1S, "ef1_b": EF1S,
           "ef2_oa": 2, "ef2_ob": 2, "ef2_v": 2, "int_c": OUTPUTS, "int_s": OUTPUTS, "int_b": OUTPUTS,
           "fl_up": OUTPUTS, "fl_dn": OUTPUTS, "cp_a": CREFS, "cp_g": CREFS, "cp_o": CREFS,
           "cl_up": CREFS, "cl_dn": CREFS}
# The scalars that follow a vector in the file's order: each stage's lag after its last block's vector, the
# coarse delay line before the coarse preamps, the clocks last.
AFTER = {"psum_b": ["tau_p_ns"], "pamp_b": ["tau_q_ns"], "ef1_b": ["tau_g_ns"], "int_b": ["tau_i_ns"],
         "fl_dn": ["tau_cd_ns", "cd_k"], "cp_o": ["tau_cp_ns"], "cl_dn": ["clkf_ns", "clkc_ns"]}


def names():
    """Every parameter name of doc/model.md, in the file's order (mode and dt_ps apart)."""
    found = []
    for prefix, count in VECTORS.items():
        found += [f"{prefix}_{n}" for n in range(count)] + AFTER.get(prefix, [])
    return found


def vector(params, prefix):
    """The parameters prefix_0 .. prefix_(n-1) as an array; a missing one is an error."""
    count = VECTORS[prefix]
    missing = [f"{prefix}_{n}" for n in range(count) if f"{prefix}_{n}" not in params]
    if missing:
        raise KeyError(f"parameter {missing[0]} is missing")
    return np.array([float(params[f"{prefix}_{n}"]) for n in range(count)])


def vid_of(x):
    """Differential input (V) of input position x."""
    return (np.asarray(x, dtype=float) - 64.0) * LSB


# ------------------------------------------------------------------------------------------- blocks

def ladder(params):
    """(D_k, R_i): the tap differences and the coarse references."""
    return vector(params, "lad_d"), vector(params, "cref")


def tap_differences(taps):
    """D_k = T_k - T_(22-k) from the 23 tap voltages (last axis)."""
    taps = np.asarray(taps, dtype=float)
    return taps - taps[..., ::-1]


def preamp(vid, a, w, o, dref):
    """y = a tanh((Vid - D_ref - o) / w); vid of any shape, the cell's parameters scalars or arrays that
    broadcast along a new last axis."""
    vid = np.asarray(vid, dtype=float)[..., None]
    return a * np.tanh((vid - dref - o) / w)


def preamps(vid, params, dt=None):
    """All 27 cells' outputs y_j (last axis j). Without dt the static outputs, vid of any shape; with the model's
    step dt (s), vid is the input on the time grid (first axis) and cell j reads it delayed by d_j (pre_d_j):
    y_j = A_j tanh((Vid(t - d_j) - D_ref(j) - o_j) / w_j)."""
    d = vector(params, "lad_d")
    a, w, o = vector(params, "pre_a"), vector(params, "pre_w"), vector(params, "pre_o")
    if dt is None:
        return preamp(vid, a, w, o, d[REF_OF])
    vid = np.asarray(vid, dtype=float)
    if vid.ndim != 1:
        raise ValueError("a delayed input is one time series (a 1-D array)")
    delayed = delay(np.repeat(vid[:, None], PREAMPS, axis=1), dt, vector(params, "pre_d") * 1e-9)
    return a * np.tanh((delayed - d[REF_OF] - o) / w)


def psum(y, b):
    """P_i = b_i + sum over the cells of fold i of s_j y_j (y: last axis the 27 cells)."""
    y = np.asarray(y, dtype=float)
    out = np.zeros(y.shape[:-1] + (FOLDS,))
    for j in range(PREAMPS):
        out[..., FOLD_OF[j]] += SIGN_OF[j] * y[..., j]
    return out + b


def pamp(p, a, o, v, b):
    """Q = a tanh((P - o) / v) + b."""
    return a * np.tanh((np.asarray(p, dtype=float) - o) / v) + b


def evenfold(a, b, v):
    """E(a, b; v) = (cosh(a/v) - cosh(b/v)) / (cosh(a/v) + cosh(b/v)), written as
    tanh((a + b) / 2v) tanh((a - b) / 2v), the same value without overflow."""
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    return np.tanh((a + b) / (2 * v)) * np.tanh((a - b) / (2 * v))


def ef1(q, a, oa, ob, v, b):
    """G[e] = a_e E(Q_e - oa_e, Q_(e+4) - ob_e; v_e) + b_e, e = 0..3 (q: last axis the 8 P amplifiers)."""
    q = np.asarray(q, dtype=float)
    return a * evenfold(q[..., :4] - oa, q[..., 4:] - ob, v) + b


def ef2(g, oa, ob, v):
    """F_0 = E(G[0] - oa_0, G[2] - ob_0; v_0), F_1 = E(G[1] - oa_1, G[3] - ob_1; v_1) (last axis f)."""
    g = np.asarray(g, dtype=float)
    return evenfold(g[..., :2] - oa, g[..., 2:] - ob, v)


def interp(f, c, s, b):
    """I_k = c_k F_0 + s_k F_1 + b_k (f: last axis F_0, F_1)."""
    f = np.asarray(f, dtype=float)
    return f[..., :1] * c + f[..., 1:2] * s + b


# -------------------------------------------------------------------------------------- the chain

def stage_p(vid, params, dt=None):
    """The P sums before their lag: static without dt, each cell's input delayed with it (preamps)."""
    return psum(preamps(vid, params, dt), vector(params, "psum_b"))


def stage_q(p, params):
    return pamp(p, *(vector(params, f"pamp_{n}") for n in "aovb"))


def stage_g(q, params):
    return ef1(q, *(vector(params, f"ef1_{n}") for n in ("a", "oa", "ob", "v", "b")))


def stage_f(g, params):
    return ef2(g, vector(params, "ef2_oa"), vector(params, "ef2_ob"), vector(params, "ef2_v"))


def stage_i(g, params):
    return interp(stage_f(g, params), vector(params, "int_c"), vector(params, "int_s"), vector(params, "int_b"))


def static_chain(x, params):
    """The static chain from input positions x (any 1-D array): {'vid', 'y', 'p', 'q', 'g', 'f', 'i'},
    each with the positions along its first axis."""
    vid = vid_of(x)
    y = preamps(vid, params)
    p = psum(y, vector(params, "psum_b"))
    q = stage_q(p, params)
    g = stage_g(q, params)
    f = stage_f(g, params)
    return {"vid": vid, "y": y, "p": p, "q": q, "g": g, "f": f,
            "i": interp(f, vector(params, "int_c"), vector(params, "int_s"), vector(params, "int_b"))}


def lag(u, dt, tau):
    """A first-order lag of time constant tau (s) at the model's step dt (s), along the first axis of u:
    y[0] = u[0] (from rest), y[n] = u[n-1] + (y[n-1] - u[n-1]) exp(-dt / tau), the input of the step's start
    held over the step. tau = 0 is no lag: y[n] = u[n-1], the step alone."""
    u = np.asarray(u, dtype=float)
    if not (dt > 0 and np.isfinite(dt)) or not (tau >= 0 and np.isfinite(tau)):
        raise ValueError(f"a lag needs dt > 0 and tau >= 0 (got dt = {dt}, tau = {tau})")
    k = np.exp(-dt / tau) if tau > 0 else 0.0
    if u.shape[0] < 2:
        return u.copy()
    shape = (1,) * (u.ndim - 1)
    # y[n] = k y[n-1] + (1 - k) u[n-1], started at rest at u[0]
    rest = signal.lfiltic([0.0, 1.0 - k], [1.0, -k], y=[1.0], x=[1.0])
    zi = rest.reshape((1,) + shape) * u[0][None, ...]
    y, _ = signal.lfilter([0.0, 1.0 - k], [1.0, -k], u, axis=0, zi=zi)
    return y


def delay(u, dt, d):
    """u(t - d) on the model's grid of step dt (s), along the first axis of u: with m = floor(d / dt) and
    f = d / dt - m, y[n] = (1 - f) u[n - m] + f u[n - m - 1], linear between the samples; before the first
    sample u[0] (from rest). d (s) is a scalar or one delay a column of u (its last axis); d = 0 is u itself."""
    u = np.asarray(u, dtype=float)
    d = np.broadcast_to(np.asarray(d, dtype=float), u.shape[1:])
    if not (dt > 0 and np.isfinite(dt)) or not np.all(np.isfinite(d) & (d >= 0)):
        raise ValueError(f"a delay needs dt > 0 and d >= 0 (got dt = {dt}, d = {d})")
    steps = d / dt
    m = np.floor(steps)
    f = steps - m
    n = np.arange(u.shape[0]).reshape((-1,) + (1,) * (u.ndim - 1))
    back = lambda k: np.take_along_axis(u, np.clip(n - k, 0, None).astype(int), axis=0)
    return (1.0 - f) * back(m) + f * back(m + 1)


def chain(vid, dt, params, upto="i"):
    """The chain with its input delays and lags over a time grid of step dt (s): vid[n] is the input at
    t = n dt. Returns {'p', 'q', 'g', 'i'} (each lagged; time along the first axis), up to stage `upto`."""
    out = {}
    ns = 1e-9
    out["p"] = lag(stage_p(vid, params, dt), dt, float(params["tau_p_ns"]) * ns)
    if upto == "p":
        return out
    out["q"] = lag(stage_q(out["p"], params), dt, float(params["tau_q_ns"]) * ns)
    if upto == "q":
        return out
    out["g"] = lag(stage_g(out["q"], params), dt, float(params["tau_g_ns"]) * ns)
    if upto == "g":
        return out
    out["i"] = lag(stage_i(out["g"], params), dt, float(params["tau_i_ns"]) * ns)
    return out


def cdelay(vid, dt, tau, k):
    """The coarse delay line, a first-order lattice (cells/cdelay.sp): Vd = (1 + k) lag_tau(Vid) - k Vid, that is
    (1 - s k tau) / (1 + s tau) with tau = R (C + CL) and k = C / (C + CL): unit gain at DC, -k at high frequency,
    a delay of (1 + k) tau on a ramp (k = 1: the all-pass 2 / (1 + s tau) - 1). vid along the first axis at the
    step dt (s); tau in s."""
    vid = np.asarray(vid, dtype=float)
    return (1.0 + k) * lag(vid, dt, tau) - k * vid


def cpre(vd, a, g, o, ref):
    """The coarse preamps' static outputs CO_i = a_i tanh(g_i (Vd - R_i - o_i) / a_i) (last axis i): gain g_i at
    the crossing Vd = R_i + o_i, swing +-a_i."""
    vd = np.asarray(vd, dtype=float)[..., None]
    return a * np.tanh(g * (vd - ref - o) / a)


def cpre_static(vd, params):
    """All ten coarse preamps' static outputs from the line's output Vd."""
    return cpre(vd, vector(params, "cp_a"), vector(params, "cp_g"), vector(params, "cp_o"), vector(params, "cref"))


def coarse_path(vid, dt, params):
    """The coarse path over a time grid of step dt (s), vid[n] the input at t = n dt: {'vd': the line's output,
    'co': the ten preamps' outputs (lagged by tau_cp), 'u': the same referred to the input, CO_i / g_i, which
    the coarse latches compare with cl_up_i and cl_dn_i}."""
    ns = 1e-9
    vd = cdelay(vid, dt, float(params["tau_cd_ns"]) * ns, float(params["cd_k"]))
    co = lag(cpre_static(vd, params), dt, float(params["tau_cp_ns"]) * ns)
    return {"vd": vd, "co": co, "u": co / vector(params, "cp_g")}


# ------------------------------------------------------------------------------------------ latches

def latch(values, up, dn, state=0):
    """Decisions of latches at successive clock edges: values[n][k] is latch k's input (V) at edge n
    (I_k for a fine latch, CO_i / g_i for a coarse one, its preamp's output referred to the input). Latch k decides 1 when its input exceeds its threshold,
    up[k] while it holds 0 and dn[k] while it holds 1; `state` is what it holds before the first edge."""
    values = np.atleast_2d(np.asarray(values, dtype=float))
    up, dn = np.broadcast_to(up, values.shape[1:]), np.broadcast_to(dn, values.shape[1:])
    held = np.broadcast_to(np.asarray(state, dtype=int), values.shape[1:]).copy()
    out = np.zeros(values.shape, dtype=int)
    for n, row in enumerate(values):
        held = (row > np.where(held == 1, dn, up)).astype(int)
        out[n] = held
    return out


def clock_edges(t_clk, params):
    """(CLKF, CLKC) rising edges for CLK rising edges t_clk (s)."""
    t_clk = np.asarray(t_clk, dtype=float)
    return t_clk + float(params["clkf_ns"]) * 1e-9, t_clk + float(params["clkc_ns"]) * 1e-9
