"""Tests of the sine benches' shared record (tusfold.bench.sine_record): the segment plan, the sources' and the
model's phase, the coherent stimulus of sndr40, and the record's figures and failures on synthetic codes, with no
simulator (the runs' outputs are made here)."""

import dataclasses
import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from tusfold import bench, fit, measure, model, sim

PERIOD = bench.PERIOD[1]
LAG = 4e-9          # the synthetic converter reads the input this long after the clock edge


def test_segment_plan_covers_every_sample_once_with_its_run_in():
    assert bench.segment_plan(256, 4) == [(-6, 70), (58, 70), (122, 70), (186, 70)]
    assert bench.segment_plan(32, 2) == [(-6, 22), (10, 22)]
    assert bench.segment_plan(256, 8)[1] == (26, 38)
    read = []
    for index, (first, edges) in enumerate(bench.segment_plan(256, 4)):
        body = list(range(first + bench.SINE_RUNIN, first + edges))
        if index:           # the last JOIN run-in samples are the segment before's last body samples
            assert list(range(first + bench.SINE_RUNIN - bench.JOIN, first + bench.SINE_RUNIN)) == read[-bench.JOIN:]
        read += body
    assert read == list(range(256))


@pytest.mark.parametrize("samples, segments, runin", [(256, 3, 6), (256, 0, 6), (4, 4, 6), (256, 4, 5), (256.0, 4, 6)])
def test_segment_plan_refuses_what_does_not_split(samples, segments, runin):
    with pytest.raises(ValueError):
        bench.segment_plan(samples, segments, runin)


def test_sndr40_is_a_coherent_half_db_below_full_scale_sine():
    assert bench.SNDR40_CYCLES == 31
    assert bench.SNDR40.freq == pytest.approx(4.84375e6, rel=1e-12)
    assert bench.SNDR40.amplitude == pytest.approx(60.4199, abs=1e-4)
    assert (bench.SNDR40.samples, bench.SNDR40.segments) == (256, 4)
    assert bench.stimulus_cycles(bench.SNDR40, PERIOD) == 31
    with pytest.raises(ValueError, match="not a whole number"):
        bench.stimulus_cycles(bench.SINE, PERIOD)                   # 3.92 cycles in 32 samples
    with pytest.raises(ValueError, match="not a whole number"):
        bench.stimulus_cycles(dataclasses.replace(bench.SNDR40, freq=4.9e6), PERIOD)


def test_source_phase_of_each_segment():
    # 31 cycles in 256 samples: a segment of 64 samples is 7.75 cycles on, so each segment starts 270 degrees on;
    # segment 0 starts 6 samples and T_PRE before global sample 0: -(6 * 31 / 256 + 0.02421875) cycles.
    plain = dataclasses.replace(bench.SNDR40, phase=0.0)
    phases = [bench.source_phase_deg(plain, first, PERIOD) for first, _ in bench.segment_plan(256, 4)]
    assert phases == pytest.approx([89.71875, 359.71875, 269.71875, 179.71875], abs=1e-9)
    # sine: 4.9 MHz, 0.5 rad at sample 0: -0.7595 and +1.2005 cycles for segments 0 and 1
    phases = [bench.source_phase_deg(bench.SINE, first, PERIOD) for first, _ in bench.segment_plan(32, 2)]
    assert phases == pytest.approx([115.227890, 100.827890], abs=1e-4)


def test_sources_and_model_give_the_stimulus_at_every_edge():
    stimulus = bench.SNDR40
    for first, edges in bench.segment_plan(256, 4):
        local = bench.T_PRE + np.arange(edges) * PERIOD           # the SIN source's time at each local edge
        source = 64 + stimulus.amplitude * np.sin(2 * np.pi * stimulus.freq * local
                                                  + math.radians(bench.source_phase_deg(stimulus, first, PERIOD)))
        assert source == pytest.approx(stimulus.x((first + np.arange(edges)) * PERIOD), abs=1e-9)
    # model.Sine: x = centre + amp sin(2 pi f (t - 5 ns) + phase), its sample j at 5 ns + j T, global sample j - 6
    phase = bench.model_sine_phase(dataclasses.replace(stimulus, phase=0.0), bench.SINE_RUNIN, PERIOD)
    assert phase % (2 * np.pi) == pytest.approx(2 * np.pi * 70 / 256)        # -6 * 31 / 256 cycles
    phase = bench.model_sine_phase(stimulus, bench.SINE_RUNIN, PERIOD)
    j = np.arange(300)
    assert 64 + stimulus.amplitude * np.sin(2 * np.pi * stimulus.freq * j * PERIOD + phase) == \
        pytest.approx(stimulus.x((j - bench.SINE_RUNIN) * PERIOD), abs=1e-9)


# ----------------------------------------------------------------------- the record on a synthetic converter

def ideal_lagging(x_at, t):
    return measure.ideal_code(x_at(np.asarray(t) - LAG))


class Synthetic:
    """The runs' outputs of an ideal converter that reads the input LAG after each clock edge; `spoil` changes
    the codes of one segment (index, local samples, offset)."""

    def __init__(self, monkeypatch, tmp_path, stimulus, spoil=None, model_error=None):
        self.stimulus, self.spoil, self.model_error = stimulus, spoil, model_error
        self.plan = bench.segment_plan(stimulus.samples, stimulus.segments)
        self.setting = SimpleNamespace(folder=tmp_path, vdd=1.2, vddd=1.2, corner="tt", run=lambda name, deck: None,
                                       deck=lambda title, body: body)
        monkeypatch.setattr(bench, "codes_at", self.codes_at)
        monkeypatch.setattr(bench, "levels_at", self.levels_at)
        monkeypatch.setattr(bench, "model_fit", lambda setting, mode: "params")
        monkeypatch.setattr(bench, "model_run", self.model_run)

    def first(self, path):
        return self.plan[int(path.parent.name.rpartition("_")[2])][0]

    def codes_at(self, path, times, vdd):
        index = int(path.parent.name.rpartition("_")[2])
        first, edges = self.plan[index]
        codes = ideal_lagging(self.stimulus.x, (first + np.arange(edges)) * PERIOD)
        if self.spoil and self.spoil[0] == index:
            codes[self.spoil[1]] += self.spoil[2]
        return codes

    def levels_at(self, path, count, times, what):
        t = (self.first(path) + np.round((times - bench.T_PRE) / PERIOD)) * PERIOD
        if path.name == "input.txt":
            vid = (self.stimulus.x(t) - 64) * bench.LSB
            return np.column_stack([bench.CM + vid / 2, bench.CM - vid / 2])
        coarse = self.stimulus.x(t - LAG)[:, None] > measure.COARSE_REFS[None, :]
        return 1.2 * np.column_stack([np.zeros((t.size, 16)), coarse])

    def model_run(self, setting, mode, params, samples, stimulus):
        if self.model_error:
            raise self.model_error
        t = bench.T_PRE + np.arange(samples) * PERIOD                  # model sample j at its clock edge
        return ideal_lagging(lambda t: stimulus.centre + stimulus.amp * np.sin(
            2 * np.pi * stimulus.freq_hz * (t - bench.T_PRE) + stimulus.phase), t)


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_sndr40_record_of_an_ideal_converter(monkeypatch, tmp_path, capsys):
    bench.sndr40(Synthetic(monkeypatch, tmp_path, bench.SNDR40).setting)
    found = printed(capsys.readouterr().out)
    ideal = ideal_lagging(bench.SNDR40.x, np.arange(256) * PERIOD)
    assert found["sndr_db"] == pytest.approx(measure.sndr_db(ideal, 31), abs=1e-4)
    assert 43 < found["sndr_db"] < 45                                # quantisation alone at -0.5 dBFS
    assert found["enob_bits"] == pytest.approx((found["sndr_db"] - 1.76) / 6.02, abs=1e-4)
    assert found["model_sndr_db"] == pytest.approx(found["sndr_db"], abs=1e-4)
    assert (found["model_diff_lsb"], found["worst_err_lsb"], found["join_misses"], found["samples"]) == (0, 0, 0, 256)
    assert 3.5 <= found["tau_ns"] <= 4.5 and found["coarse_err_pos"] < 0.5
    kept = np.loadtxt(tmp_path / "sndr40_model.txt")
    assert kept.shape == (256, 3) and np.array_equal(kept[:, 1], ideal) and np.array_equal(kept[:, 2], ideal)
    assert np.loadtxt(tmp_path / "sndr40_samples.txt").shape == (256, 32)


def test_sndr40_sees_a_code_off_in_the_record(monkeypatch, tmp_path, capsys):
    synthetic = Synthetic(monkeypatch, tmp_path, bench.SNDR40, spoil=(2, 30, 3))   # global sample 152, 3 LSB off
    bench.sndr40(synthetic.setting)
    found = printed(capsys.readouterr().out)
    ideal = ideal_lagging(bench.SNDR40.x, np.arange(256) * PERIOD)
    spoilt = ideal.copy()
    spoilt[152] += 3
    assert found["sndr_db"] == pytest.approx(measure.sndr_db(spoilt, 31), abs=1e-4) and found["sndr_db"] < 43
    assert found["model_diff_lsb"] == 3 and found["model_diff_at_ns"] == pytest.approx(152 * 25)


def test_a_join_that_misses_fails_sndr40(monkeypatch, tmp_path, capsys):
    synthetic = Synthetic(monkeypatch, tmp_path, bench.SNDR40, spoil=(1, 5, 2))     # the run-in's last sample
    with pytest.raises(ValueError, match="joins"):
        bench.sndr40(synthetic.setting)
    found = printed(capsys.readouterr().out)
    assert found == {"join_misses": 1}


@pytest.mark.parametrize("error", [model.ModelError("verilator run failed"), fit.FitError("a crossing is lost")])
def test_a_failed_model_fails_the_record(monkeypatch, tmp_path, capsys, error):
    synthetic = Synthetic(monkeypatch, tmp_path, bench.SNDR40, model_error=error)
    with pytest.raises(sim.SimError, match="the model fitted at tt"):
        bench.sndr40(synthetic.setting)
    assert "model_sndr_db" not in printed(capsys.readouterr().out)


def test_sine_keeps_its_figures_and_prints_no_sndr(monkeypatch, tmp_path, capsys):
    synthetic = Synthetic(monkeypatch, tmp_path, bench.SINE, spoil=(1, 5, 2))       # sine counts a join miss only
    bench.sine(synthetic.setting, 1)
    found = printed(capsys.readouterr().out)
    assert set(found) == {"worst_err_lsb", "tau_ns", "coarse_err_pos", "coarse_err_low_pos", "coarse_err_high_pos",
                          "join_misses", "samples", "model_diff_lsb", "model_diff_at_ns", "model_worst_err_lsb",
                          "model_tau_ns"}
    assert (found["join_misses"], found["samples"], found["worst_err_lsb"]) == (1, 32, 0)
    assert (tmp_path / "sine40_samples.txt").exists() and (tmp_path / "sine40_model.txt").exists()
