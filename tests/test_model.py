"""The real-number model (model/*.sv through tusfold/model.py) against known answers, in Icarus, and Verilator
against Icarus on one sine (Verilator built without C++ optimisation, about 25 s of the file's CPU).

With the design's intended parameters (tusfold.model.ideal_params: no offsets, no lags) a DC input at x = m + 0.5
reads m, a slow ramp reads every code once in order, and the encoder holds the first 4 codes (2 at MODE = 0)
at 0. A coarse reference moved 12 positions up reads wrong exactly where the coarse error leaves the encoder's
-7..+9 window; one interpolation output with its two weights swapped crosses 4 LSB late and the codes move
exactly where its fine bit is then wrong; the coarse line (its tau and high-frequency share k) and the coarse
preamps' pole each make a wrong code after a step exactly where the coarse decision is then late. The input delay
block gives its numpy twin's values, and every preamp cell's input delayed by d reads on a ramp as the undelayed model
on the ramp d later (the coarse path's lead inside the window). A missing or garbled parameter stops the model; the
runner refuses garbled files and output. The step is 250 ps here (the lags at zero each add that step, 1 ns on the
fine path; the input is a staircase of that step).
"""

import subprocess

import numpy as np
import pytest

from tusfold import model

DT = 250.0
LSB = model.LSB_V
PERIOD = {1: 25.0, 0: 100.0}
HOLD = {1: 4, 0: 2}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


def staircase(levels, period):
    """Pwl holding levels[k] (LSB) around sample k's edge (5 ns + k period), stepping halfway between edges."""
    points = []
    for k, level in enumerate(levels):
        points += [(5.0 + (k - 0.5) * period, level), (5.0 + (k + 0.5) * period, level)]
    return model.Pwl(tuple(points))


def run_levels(folder, params, levels, mode=1):
    """Codes of the samples taken on levels (after the held samples, which see mid-scale)."""
    hold = HOLD[mode]
    stimulus = staircase([64.5] * hold + list(levels), PERIOD[mode])
    codes = model.run(params, folder, mode, hold + len(levels), PERIOD[mode], stimulus, simulator="icarus", dt_ps=DT)
    assert list(codes[:hold]) == [0] * hold, "the encoder holds the first codes after PD at 0"
    return codes[hold:]


@pytest.mark.parametrize("mode", [1, 0])
def test_dc_reads_its_code(folder, mode):
    m = np.arange(128) if mode == 1 else np.arange(1, 128, 4)  # every code at 40 MS/s, every fourth at 10 MS/s
    codes = run_levels(folder, model.ideal_params(mode, DT), m + 0.5, mode)
    error = codes - m
    assert np.all(np.abs(error) <= 1), f"codes off by more than 1 LSB at m = {m[np.abs(error) > 1]}"
    assert np.mean(error == 0) >= 0.97, f"codes off at m = {m[error != 0]}"


def test_ramp_gives_every_code_in_order(folder):
    n = 300
    hold = HOLD[1]
    start = 5.0 + hold * PERIOD[1]
    stimulus = model.Pwl(((start, -2.0), (start + n * PERIOD[1], 130.0)))  # 0.44 LSB a sample
    codes = model.run(model.ideal_params(1, DT), folder, 1, hold + n, PERIOD[1], stimulus, simulator="icarus",
                      dt_ps=DT)[hold:]
    assert sorted(set(codes)) == list(range(128))
    assert np.all(np.diff(codes) >= 0), "the ramp's codes step back"
    x = -2.0 + 132.0 * (np.arange(n) + 0.3 / PERIOD[1]) / n  # the input at each sampling instant (CLKF)
    assert np.all(np.abs(codes - np.clip(np.floor(x), 0, 127)) <= 1)


def test_coarse_reference_moved_beyond_the_window(folder):
    # cref_4 at 68 instead of 56: latch 4 reads 0 for x in (56, 68), a coarse error the encoder takes down to -7
    # positions, so x = 63.5 .. 67.5 read wrong and the rest right.
    m = np.arange(50, 76)
    params = model.ideal_params(1, DT)
    params["cref_4"] += 12 * LSB
    codes = run_levels(folder, params, m + 0.5)
    assert list(m[codes != m]) == [63, 64, 65, 66, 67]
    # 6 positions are inside the window: no code moves.
    params["cref_4"] -= 6 * LSB
    assert list(run_levels(folder, params, m + 0.5)) == list(m)


@pytest.mark.parametrize("what", ["offset", "threshold"])
def test_coarse_preamp_offset_and_latch_threshold_referred_to_the_input(folder, what):
    # Preamp 4's offset 12 positions up, or latch 4's thresholds where its preamp's output referred to the input,
    # (a/g) tanh(g (Vd - R_4) / a), stands 12 positions above R_4 (12.8 mV beyond 12 LSB with a/g = 217 mV): the
    # same wrong codes as the reference moved 12 positions. 6 positions: none. A latch comparing CO itself (2.3 times
    # larger) with these thresholds would flip 5.3 positions up, inside the window.
    m = np.arange(50, 76)
    params = model.ideal_params(1, DT)
    width = params["cp_a_4"] / params["cp_g_4"]
    for shift, wrong in ((12, [63, 64, 65, 66, 67]), (6, [])):
        if what == "offset":
            params["cp_o_4"] = shift * LSB
        else:
            params["cl_up_4"] = params["cl_dn_4"] = width * np.tanh(shift * LSB / width)
        codes = run_levels(folder, params, m + 0.5)
        assert list(m[codes != m]) == wrong


def test_swapped_interpolation_weight_moves_codes(folder):
    # Output 2 with (c, s) = (sin, cos)(pi 2/16) crosses at 6 + 16 j instead of 2 + 16 j: f[2] is wrong for
    # x mod 16 in (2, 6).
    m = np.arange(0, 40)
    params = model.ideal_params(1, DT)
    params["int_c_2"], params["int_s_2"] = params["int_s_2"], params["int_c_2"]
    codes = run_levels(folder, params, m + 0.5)
    assert set(m[codes != m] % 16) == {2, 3, 4, 5}
    assert np.all(codes[np.isin(m % 16, [2, 3, 4, 5], invert=True)] == m[np.isin(m % 16, [2, 3, 4, 5], invert=True)])


def test_latches_sample_at_the_delayed_rising_edge(folder):
    # The input sits at a_k for a quarter period either side of edge k and at 100.5 in between. Latches that fire
    # 0.3 ns after the rising edge read a_k; with both delays at 8 ns (past the quarter period) they read 100.5.
    a = np.array([10.5, 30.5, 50.5, 70.5, 90.5, 120.5])
    period = PERIOD[1]
    levels = [64.5] * HOLD[1] + list(a)
    points = []
    for k, level in enumerate(levels):
        edge = 5.0 + k * period
        points += [(edge - period / 4, 100.5), (edge - period / 4, level), (edge + period / 4, level),
                   (edge + period / 4, 100.5)]
    stimulus = model.Pwl(tuple(points))
    params = model.ideal_params(1, DT)
    codes = model.run(params, folder, 1, len(levels), period, stimulus, simulator="icarus", dt_ps=DT)
    assert list(codes[HOLD[1]:]) == list(np.floor(a).astype(int))
    params.update(clkf_ns=8.0, clkc_ns=8.0)
    codes = model.run(params, folder, 1, len(levels), period, stimulus, simulator="icarus", dt_ps=DT)
    assert list(codes[HOLD[1]:]) == [100] * len(a)


def test_latch_memory_picks_its_threshold(folder):
    # Fine latch 5 with up = -10 V (fires after a 0) and dn = +10 V (falls after a 1) alternates 1, 0, 1, ...
    # from sample 0 whatever its input. At x = 40.5 its bit is 1, so even samples read 40 and odd ones do not.
    params = model.ideal_params(1, DT)
    params.update(fl_up_5=-10.0, fl_dn_5=10.0)
    codes = run_levels(folder, params, [40.5] * 8)
    assert list(codes[0::2]) == [40] * 4
    assert all(code != 40 for code in codes[1::2])


@pytest.mark.parametrize("tau_cd, k, tau_cp, right", [(2.0, 1.0, 0.0, True), (4.5, 0.2, 0.0, True),
                                                     (4.5, 1.0, 0.0, False), (0.0, 1.0, 4.0, True),
                                                     (0.0, 1.0, 20.0, False)])
def test_coarse_path_lags_the_coarse_decision(folder, tau_cd, k, tau_cp, right):
    # A step from x = 20.5 to 100.5 10 ns before edge 6; the fine path has no lag, and coarse latch 6 (reference 88)
    # must read 1 at CLKC (0.3 ns after the edge) for code 100: a count one lower is a coarse error beyond the
    # encoder's window. The line alone brings Vd to 100.5 - 80 (1 + k) exp(-10.3 ns / tau_cd): 99.6 for 2 ns and
    # k = 1, 90.8 for 4.5 ns and k = 0.2 (right), 84.3 for 4.5 ns and k = 1 (wrong). The preamps alone (swing
    # 0.5 V, gain 2.3: 27.8 positions referred to the input) take preamp 6 from -0.985 to +0.421 of its swing,
    # through zero 1.21 tau_cp after the step: 4.8 ns for 4 ns (right), 24 ns for 20 ns (wrong).
    period = PERIOD[1]
    step = 5.0 + 6 * period - 10.0
    stimulus = model.Pwl(((step, 20.5), (step, 100.5)))
    params = model.ideal_params(1, DT)
    params.update(tau_cd_ns=tau_cd, cd_k=k, tau_cp_ns=tau_cp)
    codes = model.run(params, folder, 1, 8, period, stimulus, simulator="icarus", dt_ps=DT)
    assert codes[5] == 20 and codes[7] == 100
    assert (codes[6] == 100) == right


DELAY_BENCH = """`timescale 1ns/1fs
module delay_tb;
    logic tick = 1'b0;
    real u = 0.0, y, d_ns;
    real values [0:40];
    tusfold_m_delay #(.DT_PS(250.0)) dut (.tick(tick), .u(u), .d_ns(d_ns), .y(y));
    initial begin
        if (!$value$plusargs("d_ns=%f", d_ns)) $fatal(1, "no +d_ns");
        for (int n = 0; n <= 40; n++) values[n] = $sin(1.7 * n * n + 0.3 * n);
    end
    int step = 0;
    initial u = values[0];
    always #0.25 tick = ~tick;         // the steps from dt on
    always @(tick) begin               // u over step n from the tick at n dt, nonblocking (the delay keeps the step
        step <= step + 1;              // that ends, as the model bench's input reaches the lags)
        u <= values[step + 1];
    end
    initial begin                      // y over step n, read in its middle
        #0.125;
        for (int n = 0; n < 40; n++) begin
            $display("y %0d %.12f", n, y);
            #0.25;
        end
        $finish;
    end
endmodule
"""


@pytest.mark.parametrize("d_ns", [0.0, 0.1, 0.6, 1.25])
def test_delay_block_agrees_with_its_twin(tmp_path, d_ns):
    # tusfold_m_delay in Icarus on an irregular input, at a step of 250 ps: within a step, 2.4 steps and 5 steps back,
    # the same values as tusfold.model_eq.delay, from rest, over the 40 steps
    from tusfold import model_eq
    bench = tmp_path / "delay_tb.sv"
    bench.write_text(DELAY_BENCH)
    exe = tmp_path / "delay.vvp"
    subprocess.run(["iverilog", *model.ICARUS_FLAGS, "-s", "delay_tb", "-o", str(exe),
                    str(model.ROOT / "model" / "tusfold_m_delay.sv"), str(bench)], check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(exe), f"+d_ns={d_ns}"], check=True, capture_output=True, text=True).stdout
    found = np.array([float(line.split()[2]) for line in out.splitlines() if line.startswith("y ")])
    n = np.arange(40)
    twin = model_eq.delay(np.sin(1.7 * n * n + 0.3 * n), 0.25e-9, d_ns * 1e-9)
    assert found.size == 40 and found == pytest.approx(twin, abs=1e-9)


@pytest.mark.parametrize("delay", [25.0, 12.5])
def test_preamp_input_delay_reads_the_ramp_as_it_was(folder, delay):
    # A ramp of 2 LSB a sample. Every preamp cell's Vid delayed by `delay` ns (one period, half a period) gives the
    # codes of the undelayed model on the same ramp `delay` later: the fine path sees the same input, and the coarse
    # path leads it by 2 and 1 LSB, inside the encoder's window. A delay that advanced the input instead would read
    # 2 and 1 LSB higher than the undelayed model, not lower.
    n, hold, period = 55, HOLD[1], PERIOD[1]
    start = 5.0 + hold * period
    ramp = lambda late: model.Pwl(((start + late, 5.0), (start + late + n * period, 5.0 + 2.0 * n)))
    params = model.ideal_params(1, DT)
    delayed = dict(params, **{f"pre_d_{j}": delay for j in range(27)})
    codes = model.run(delayed, folder, 1, hold + n, period, ramp(0.0), simulator="icarus", dt_ps=DT)[hold:]
    later = model.run(params, folder, 1, hold + n, period, ramp(delay), simulator="icarus", dt_ps=DT)[hold:]
    plain = model.run(params, folder, 1, hold + n, period, ramp(0.0), simulator="icarus", dt_ps=DT)[hold:]
    assert list(codes) == list(later)
    assert np.mean((plain - codes)[5:]) == pytest.approx(2.0 * delay / period, abs=0.3)


def test_negative_input_delay_stops_the_model(folder):
    params = dict(model.ideal_params(1, DT), pre_d_4=-0.1)
    with pytest.raises(model.ModelError, match="pre_d_4"):
        run_levels(folder, params, [10.5])


def test_verilator_agrees_with_icarus(folder):
    # Lags, input delays, clock delays, preamp offsets and latch memories all in play, a full-scale sine: the same
    # codes.
    params = model.ideal_params(1, DT)
    params.update(tau_p_ns=1.0, tau_q_ns=0.5, tau_g_ns=0.6, tau_i_ns=0.3, tau_cd_ns=1.2, cd_k=0.55, tau_cp_ns=1.5,
                  clkf_ns=0.31, clkc_ns=0.33)
    rng = np.random.default_rng(1)
    for j in range(27):
        params[f"pre_o_{j}"] += 2e-3 * rng.standard_normal()
        params[f"pre_d_{j}"] = 0.8 * rng.uniform()     # within a step and beyond it, between steps
    for i in range(10):
        params[f"cp_o_{i}"] += 3e-3 * rng.standard_normal()
        params[f"cl_up_{i}"], params[f"cl_dn_{i}"] = 2e-3, -1e-3
    for k in range(16):
        params[f"fl_up_{k}"], params[f"fl_dn_{k}"] = 0.01, -0.01
    stimulus = model.Sine(64.0, 63.0, 4.9e6, 0.3)
    icarus = model.run(params, folder, 1, 60, PERIOD[1], stimulus, simulator="icarus", dt_ps=DT)
    verilator = model.run(params, folder, 1, 60, PERIOD[1], stimulus, simulator="verilator", dt_ps=DT, quick=True)
    assert len(set(icarus[HOLD[1]:])) > 30
    assert list(verilator) == list(icarus)


def test_missing_parameter_stops_the_model(folder):
    params = model.ideal_params(1, DT)
    del params["pre_w_5"]
    with pytest.raises(model.ModelError, match=r"pre_w_5 missing from .*params\.txt"):
        run_levels(folder, params, [10.5])


@pytest.mark.parametrize("line", ["pre_a_3 0.03x", "pre_a_3", "pre_a_3 = 0.03", "pre_a_3 0.03 # A", "3pre 0.03"])
def test_garbled_parameter_file_fails(folder, tmp_path, line):
    path = tmp_path / "garbled.par"
    model.write_params(model.ideal_params(1, DT), path, "ideal")
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(ValueError, match="line"):
        model.read_params(path)
    with pytest.raises(model.ModelError, match="not `name value`"):
        model.run(path, folder, 1, 5, 25.0, model.Sine(64, 0, 1e6), simulator="icarus", dt_ps=DT)


def test_parameter_file_round_trip_and_repeats(tmp_path):
    params = model.ideal_params(0)
    path = tmp_path / "p.par"
    model.write_params(params, path, "ideal\nmode 0")
    assert model.read_params(path) == params
    assert path.read_text().startswith("# ideal\n# mode 0\n")
    assert set(params) == set(model.names()) and len(model.names()) == 348
    path.write_text(path.read_text() + "pre_a_3 0.02\n")
    with pytest.raises(ValueError, match="repeats parameter pre_a_3"):
        model.read_params(path)


def test_run_refuses_a_parameter_set_of_another_mode_or_step(folder):
    with pytest.raises(ValueError, match="mode"):
        model.run(model.ideal_params(0, DT), folder, 1, 5, 25.0, model.Sine(64, 0, 1e6), simulator="icarus", dt_ps=DT)
    with pytest.raises(ValueError, match="dt_ps"):
        model.run(model.ideal_params(1, 20.0), folder, 1, 5, 25.0, model.Sine(64, 0, 1e6), simulator="icarus", dt_ps=DT)


@pytest.mark.parametrize("text", ["0 5\n1 7\n", "0 5\n1 7\n2 x\n", "0 5\n2 7\n1 7\n", "0 5\n1 128\n2 7\n", "0 5 1\n1 7\n2 7\n"])
def test_short_or_garbled_codes_fail(text):
    with pytest.raises(model.ModelError):
        model._codes(text, 3)
