"""Tests of what the converter benches share within one sign-off run (tusfold.bench.shared_folder, netlist_key,
model_fit, nominal_sweep; tusfold.model.locked) and of the staircases' timing (staircase_reads, staircase_points),
on folders and netlists made here, with no simulator."""

import threading
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from tusfold import bench, fit, model

HEADER = "* tt\n.lib models.lib mos_tt\n.temp 27\n"
CELLS = "* The cells of bench dc40\n.subckt core A B\nX0 A B VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends core\n"


def setting(folder, signoff=True, header=HEADER, cells=CELLS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    return SimpleNamespace(folder=folder, signoff=signoff, header=header, netlist=folder / "cells.spice",
                           corner="tt", tag="", plain_header=lambda: header)


def test_shared_folder_is_the_sign_off_runs_own(tmp_path):
    run = tmp_path / "build" / "signoff" / "tusfold"
    assert bench.shared_folder(setting(run / "spec" / "dc40" / "tt")) == run / "shared"
    assert bench.shared_folder(setting(run / "faults" / "f" / "run" / "spec" / "model" / "ss_cold")) == \
        run / "faults" / "f" / "run" / "shared"
    by_hand = setting(tmp_path / "build" / "bench" / "tt", signoff=False)
    assert bench.shared_folder(by_hand) == by_hand.folder
    elsewhere = setting(tmp_path / "a" / "b" / "c")          # not spec/BENCH/CORNER: shares nothing
    assert bench.shared_folder(elsewhere) == elsewhere.folder


def test_netlist_key_ignores_comments_and_blank_lines_only(tmp_path):
    one = setting(tmp_path / "one")
    key = bench.netlist_key(one, HEADER, "fit, MODE=1")
    renamed = setting(tmp_path / "two", cells=CELLS.replace("bench dc40", "bench model") + "\n* end\n")
    assert bench.netlist_key(renamed, "* ss\n" + HEADER + "\n", "fit, MODE=1") == key
    wider = setting(tmp_path / "three", cells=CELLS.replace("w=1u", "w=2u"))
    assert bench.netlist_key(wider, HEADER, "fit, MODE=1") != key
    assert bench.netlist_key(one, HEADER.replace("mos_tt", "mos_ss"), "fit, MODE=1") != key
    assert bench.netlist_key(one, HEADER, "fit, MODE=0") != key


def test_a_fit_runs_once_for_the_benches_that_share_it(tmp_path, monkeypatch, capsys):
    calls = []

    def fake_fit(s, mode, dt_ps=fit.DT_PS):
        calls.append(s.folder.name)
        time.sleep(0.2)                        # the others must wait for it, not start their own
        return dict(model.ideal_params(mode), mode=mode, dt_ps=dt_ps), {"fit_zc_rms_lsb": 0.05, "run_retries": 0}

    monkeypatch.setattr(fit, "fit_with_figures", fake_fit)
    run = tmp_path / "signoff" / "tusfold" / "spec"
    settings = [setting(run / name / "tt") for name in ("dc40", "model", "sine")]
    threads = [threading.Thread(target=bench.model_fit, args=(s, 1)) for s in settings]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(calls) == 1
    papers = [(s.folder / "model40_params.txt").read_text() for s in settings]
    assert papers[0] == papers[1] == papers[2]
    printed = capsys.readouterr().out
    assert printed.count("fit_shared = 0") == 1 and printed.count("fit_shared = 1") == 2
    assert printed.count("fit_zc_rms_lsb = 0.05") == 3
    bench.model_fit(settings[0], 0)            # the other mode is a fit of its own
    assert len(calls) == 2


def test_a_failed_fit_leaves_nothing_to_share(tmp_path, monkeypatch):
    def failing(s, mode, dt_ps=fit.DT_PS):
        raise fit.FitError("the run ends before the last search step")

    monkeypatch.setattr(fit, "fit_with_figures", failing)
    s = setting(tmp_path / "signoff" / "tusfold" / "spec" / "dc40" / "tt")
    with pytest.raises(fit.FitError):
        bench.model_fit(s, 1)
    assert not list((tmp_path / "signoff" / "tusfold" / "shared" / "fits").glob("*.params"))


def test_the_nominal_sweep_is_shared_by_samples_that_differ_in_seed_only(tmp_path, monkeypatch):
    calls = []

    def fake_sweep(s, name, header, mode):
        calls.append((s.folder.parent.name, name, mode))
        return np.arange(3.0), np.full((3, 16), float(mode))

    monkeypatch.setattr(bench, "fe_sweep", fake_sweep)
    run = tmp_path / "signoff" / "tusfold" / "spec"
    for n in (1, 2, 3):
        s = setting(run / "zc" / f"tt_sample_{n}", header=HEADER + f".option seed={n}\n")
        x, outputs = bench.nominal_sweep(s, 1)
        assert np.array_equal(x, np.arange(3.0)) and outputs.shape == (3, 16) and outputs[0, 0] == 1.0
    assert calls == [("zc", "nominal40", 1)]
    bench.nominal_sweep(setting(run / "zcnom" / "tt"), 0)
    assert calls[-1] == ("zcnom", "nominal10", 0)
    for n in (1, 2):                            # zc10's samples take zcnom's MODE=0 sweep
        s = setting(run / "zc10" / f"tt_sample_{n}", header=HEADER + f".option seed={n}\n")
        assert bench.nominal_sweep(s, 0)[1][0, 0] == 0.0
    assert len(calls) == 2
    by_hand = setting(tmp_path / "bench" / "tt", signoff=False)
    bench.nominal_sweep(by_hand, 1)
    bench.nominal_sweep(by_hand, 1)
    assert len(calls) == 4                      # by hand nothing is shared


def test_zc10_is_the_zc_bench_at_mode_0_with_mismatch(monkeypatch):
    seen = []
    monkeypatch.setattr(bench, "zc", lambda s, mode: seen.append((s, mode)))
    bench.BENCHES["zc10"]("a")
    bench.BENCHES["zc"]("b")
    assert seen == [("a", 0), ("b", 1)]
    assert {"zc", "zc10"} <= bench.MISMATCH


def test_locked_serialises_two_threads(tmp_path):
    inside, most = [0], [0]

    def hold():
        with model.locked(tmp_path / "x.lock"):
            inside[0] += 1
            most[0] = max(most[0], inside[0])
            time.sleep(0.05)
            inside[0] -= 1

    threads = [threading.Thread(target=hold) for _ in range(4)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 1


def test_staircase_reads_and_steps_by_mode():
    first, read = bench.staircase_reads(1, 3, 3)
    assert list(first) == [4, 8, 12] and list(read) == [4, 5, 6, 8, 9, 10, 12, 13, 14]
    first, read = bench.staircase_reads(0, 3, 3)
    assert list(first) == [2, 5, 8] and list(read) == [2, 3, 4, 5, 6, 7, 8, 9, 10]
    # MODE=1: the step 1.6 periods before the first read, past the unread sample 7
    points = bench.staircase_points(1, [0.5, 9.0], [4, 8])
    assert points[1] == (pytest.approx(bench.T_PRE + 6.4 * 25e-9), 0.5) and points[2][1] == 9.0
    # MODE=0: no unread sample; the step 15 ns after the last read of the input before (edge 4), 85 ns before edge 5
    points = bench.staircase_points(0, [0.5, 9.0], [2, 5])
    assert points[1][0] == pytest.approx(bench.T_PRE + 4 * 100e-9 + 15e-9)
    assert points[2][0] - points[1][0] == pytest.approx(100e-12)
