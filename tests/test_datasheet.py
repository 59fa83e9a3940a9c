"""scripts/datasheet.py on the synthetic sign-off outputs in tests/cases/datasheet/: margins, worst figures, sample
spreads, rows not run, and missing or garbled inputs; the bench records that the plots read are made here."""

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from tusfold import measure

spec = importlib.util.spec_from_file_location("datasheet", Path(__file__).parents[1] / "scripts" / "datasheet.py")
ds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ds)

CASE = Path(__file__).parent / "cases" / "datasheet"


def config(name="tusfold"):
    return ds.load_config(CASE / "signoff" / f"{name}.toml", CASE)


def verdicts(name="tusfold"):
    chosen = config(name)
    found, _ = ds.read_values(CASE / "runs" / name / "spec" / "values.csv", chosen)
    pending = ds.read_pending(CASE / "signoff" / "pending")
    return {row.name: ds.judge(row, found.get(row.name, []), chosen, pending) for row in chosen.rows}


def values(*pairs):
    return [ds.Value(where, where.split()[0], int(where.split()[-1]) if "sample" in where else None, value, "schematic")
            for where, value in pairs]


def test_margin_sign_of_max_and_min_rows():
    top = ds.Row("a", "tusfold", "dc40.x", max=1.5)
    bottom = ds.Row("b", "tusfold", "model.x", min=40)
    assert ds.margin(top, 1.25) == pytest.approx(0.25)
    assert ds.margin(top, 2.0) == pytest.approx(-0.5)
    assert ds.margin(bottom, 41.0) == pytest.approx(1.0)
    assert ds.margin(bottom, 38.0) == pytest.approx(-2.0)
    both = ds.Row("c", "tusfold", "dc40.x", min=0, max=10)
    assert ds.margin(both, 9.0) == pytest.approx(1.0) and ds.margin(both, 0.5) == pytest.approx(0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_corners_of_max_and_min_rows_in_both_orders(order):
    chosen = config()
    top = ds.Row("a", "tusfold", "dc40.x", max=1.5, unit="LSB")
    bottom = ds.Row("b", "tusfold", "model.x", min=40, unit="dB")
    high = values(("tt", 0.5), ("ss_cold", 1.75), ("ff_hot", 1.0))[::order]
    low = values(("tt", 43.5), ("ss_cold", 44.0), ("ff_hot", 41.0))[::order]
    verdict = ds.judge(top, high, chosen)
    assert (verdict.worst.corner, verdict.worst.value) == ("ss_cold", 1.75)
    assert verdict.margin == pytest.approx(-0.25) and verdict.status == "not met"
    assert verdict.typical == 0.5
    verdict = ds.judge(bottom, low, chosen)
    assert (verdict.worst.corner, verdict.worst.value) == ("ff_hot", 41.0)
    assert verdict.margin == pytest.approx(1.0) and verdict.status == "met"
    assert verdict.typical == 43.5


def test_worst_from_values_csv_at_each_end_and_in_the_middle():
    found = verdicts()
    expected = {"err40": ("ss_cold", 1.25, 0.25, "met"), "err10": ("tt", 2.0, -0.5, "not met"),
                "sndr": ("ff_hot", 41.0, 1.0, "met"), "enob": ("tt", 5.5, -0.5, "not met"),
                "sndr_stretch": ("ff_hot", 41.0, -1.0, "stretch, not met"),
                "pattern_rms_40": ("ss_cold", 0.148, 0.052, "met")}
    for name, (corner, value, left, status) in expected.items():
        verdict = found[name]
        assert (verdict.worst.corner, verdict.worst.value, verdict.status) == (corner, value, status), name
        assert verdict.margin == pytest.approx(left), name
        assert not verdict.missing_corners, name
    assert found["err10"].typical == 2.0 and found["sndr"].typical == 43.5
    assert found["err40"].row.locked and not found["pattern_rms_40"].row.locked


def test_mean_and_spread_over_samples():
    verdict = verdicts()["zc_sigma"]
    least, mean, greatest, count = verdict.spread
    assert (least, greatest, count) == (0.10, 0.26, 3)
    assert mean == pytest.approx(0.52 / 3)
    assert verdict.typical == pytest.approx(0.52 / 3)
    assert verdict.worst.where == "tt sample 2" and verdict.margin == pytest.approx(0.04)


def test_missing_row_is_not_run_with_its_pending_reason():
    found = verdicts()
    agree, wake = found["model_agree_40"], found["wake_time"]
    assert agree.status == wake.status == "not run"
    assert agree.worst is None and agree.margin is None
    assert agree.pending == "the model is not built yet, so dc40 prints no model_diff_lsb"
    assert wake.pending is None
    notes = "\n".join(ds.not_run_notes(found.values()))
    assert "model_agree_40: signoff/pending (tusfold:spec:model_agree_40): the model is not built yet" in notes
    assert "wake_time: no figure in values.csv and no tusfold:spec:wake_time in signoff/pending" in notes


def test_a_corner_missing_from_values_csv_is_named():
    chosen = config()
    verdict = ds.judge(chosen.rows[0], values(("ff_hot", 0.75), ("tt", 1.0)), chosen)
    assert verdict.missing_corners == ["ss_cold"] and (verdict.worst.corner, verdict.typical) == ("tt", 1.0)
    assert "met; no figure at ss_cold" in ds.characteristics([verdict], {"tusfold": chosen})[2]


def test_pending_keys_take_wildcards_and_only_spec_rows():
    row = ds.Row("zc_pattern_rms_40", "tusfold", "zcnom.x", max=1)
    assert ds.pending_reason([("tusfold:spec:zc_pattern_*", "why")], row) == "why"
    assert ds.pending_reason([("tusfold_core:spec:zc_pattern_rms_40", "no"), ("zc_pattern_rms_40", "no")], row) is None


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit\nerr40,tt,0.5,LSB\n",                       # a column short in the header
    "row,where,value,unit,netlist\nerr40,tt,half,LSB,schematic\n",    # not a number
    "row,where,value,unit,netlist\nerr40,tt,nan,LSB,schematic\n",     # not finite
    "row,where,value,unit,netlist\nerr40,tt,0.5,LSB\n",               # a field short
    "row,where,value,unit,netlist\nerr99,tt,0.5,LSB,schematic\n",     # a row in no limits
    "row,where,value,unit,netlist\nerr40,hot,0.5,LSB,schematic\n",    # no such corner
    "row,where,value,unit,netlist\nerr40,tt,0.5,mV,schematic\n",      # the wrong unit
    "row,where,value,unit,netlist\nerr40,tt,0.5,LSB,drawn\n",         # not signoff's netlist word
])
def test_garbled_values_csv_fails_naming_the_file(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ds.DatasheetError, match="values.csv"):
        ds.read_values(path, config())


def test_missing_values_csv_fails(tmp_path):
    with pytest.raises(ds.DatasheetError, match="values.csv: no such file"):
        ds.read_values(tmp_path / "values.csv", config())


def test_missing_or_garbled_limits_file_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "x.toml").write_text('include = "signoff/x.limits.toml"\n')
    with pytest.raises(ds.DatasheetError, match=r"x\.limits\.toml: no such file"):
        ds.load_config(tmp_path / "signoff" / "x.toml", tmp_path)
    (tmp_path / "signoff" / "x.limits.toml").write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(ds.DatasheetError, match=r"x\.limits\.toml: not TOML"):
        ds.load_config(tmp_path / "signoff" / "x.toml", tmp_path)
    (tmp_path / "signoff" / "x.limits.toml").write_text('[[corner]]\nname = "tt"\nvdd = 1.2\ntemp = 27\n'
                                                         '[[spec]]\nname = "a"\nfigure = "dc40.x"\nunit = "LSB"\n')
    with pytest.raises(ds.DatasheetError, match="neither min nor max"):
        ds.load_config(tmp_path / "signoff" / "x.toml", tmp_path)
    with pytest.raises(ds.DatasheetError, match="no such file"):
        ds.load_config(tmp_path / "signoff" / "missing.toml", tmp_path)


def test_a_bench_without_a_view_fails():
    with pytest.raises(ds.DatasheetError, match="VIEWS"):
        ds.view_of(ds.Row("a", "tusfold", "newbench.x", max=1))
    assert ds.view_of(ds.Row("a", "tusfold", "dc40.model_diff_lsb", max=1))[0] == "model vs extracted core"
    assert ds.view_of(ds.Row("a", "tusfold", "dc40.worst_err_lsb", max=1))[0] == "extracted core"


# ------------------------------------------------------------------ the whole script on synthetic bench records

def sine_record(cycles=125, samples=1024):
    amplitude = 64 * 10 ** (-0.5 / 20)
    ideal = measure.ideal_code(64 + amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples))
    model = ideal.copy()
    model[::31] = np.clip(model[::31] + 1, 0, 127)        # some error: SNDR about 42 dB, between ff_hot's 41 and the rest
    return np.column_stack([np.arange(samples), model, ideal, ideal]), model


def make_runs(tmp_path):
    """A copy of the case with the ramp, model and wake records at tt; the sndr lines at tt take the record's SNDR."""
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    spec = root / "runs" / "tusfold" / "spec"
    x = 0.25 + 0.5 * np.arange(256)
    codes = measure.ideal_code(x)
    codes[102] = codes[101]                               # x = 51.25 still shows 50: edge 51 half an LSB late
    (spec / "ramp" / "tt").mkdir(parents=True)
    np.savetxt(spec / "ramp" / "tt" / "ramp_codes.txt", np.column_stack([x, codes]), fmt=["%.3f", "%d"], header="x code")
    table, model = sine_record()
    (spec / "model" / "tt").mkdir(parents=True)
    np.savetxt(spec / "model" / "tt" / "model_sine_codes.txt", table, fmt="%d",
               header="sample, model code, model code without lags and clock delays, ideal code")
    sndr = measure.sndr_db(model, 125)
    values = spec / "values.csv"
    values.write_text(values.read_text().replace("sndr,tt,43.5", f"sndr,tt,{sndr:.6g}")
                      .replace("sndr_stretch,tt,43.5", f"sndr_stretch,tt,{sndr:.6g}"))
    (spec / "wake" / "tt" / "wake45").mkdir(parents=True)
    shown = 5 + 25 * (np.arange(30) + 1)
    wake = np.where(shown < 340, 0, 90)
    wake[14] = 88
    np.savetxt(spec / "wake" / "tt" / "wake45" / "codes.txt", np.column_stack([shown, wake]), fmt=["%.3f", "%d"],
               header="time D shows the code (ns), code; PD released at 205.000 ns")
    layout = root / "layout.png"
    import matplotlib.pyplot as plt
    plt.imsave(layout, np.zeros((4, 4)))
    out = tmp_path / "doc"
    out.mkdir()
    argv = ["--runs", str(root / "runs"), "--out", str(out), "--root", str(root), "--records", "records",
            "--layout", str(layout), "--config", "signoff/tusfold.toml", "--config", "signoff/tusfold_core.toml"]
    return root, out, argv, sndr


def test_whole_datasheet_from_synthetic_runs(tmp_path):
    root, out, argv, sndr = make_runs(tmp_path)
    assert ds.main(argv) == 0
    text = (out / "datasheet.md").read_text()
    first = text.splitlines()[:4]
    assert "generated by scripts/datasheet.py" in first[0] and str(root / "runs" / "tusfold") in first[0]
    assert "values.csv holds no date; the file was last modified" in text
    line = next(line for line in text.splitlines() if line.startswith("| **err10**"))
    assert "| 2 (tt) |" in line and "| -0.5 LSB |" in line and "| not met |" in line and "dc10, tt / ss_cold / ff_hot" in line
    line = next(line for line in text.splitlines() if line.startswith("| **zc_sigma**"))
    assert "0.1 / 0.1733 / 0.26" in line and "3 samples" in line and "0.1733 (mean)" in line
    line = next(line for line in text.splitlines() if line.startswith("| **core_pd_current**"))
    assert "; extracted core alone |" in line and "| 0.067 (ff_hot) |" in line
    assert "| **pattern_rms_40** (project)" in text and "| **sndr_stretch** (stretch)" in text
    assert "model_agree_40: signoff/pending (tusfold:spec:model_agree_40)" in text
    assert "[sine_tt.txt](" in text and "worst_err_lsb = 1, tau_ns = 7.25" in text and "2 figures in the file" in text
    assert "largest over the seeds: worst_err_lsb = 3 (2 seeds); 4 more figures in the file" in text
    for name in ("ds_transfer.png", "ds_dnl_inl.png", "ds_spectrum.png", "ds_wake.png"):
        assert f"![" in text and f"]({name})" in text
        picture = plt_read(out / name)
        assert picture.shape[:2] == (400, 600), name
    assert f"SNDR {sndr:.2f} dB" in text


def test_wake_plot_with_its_row(tmp_path):
    t = np.arange(-150.0, 500.0, 25.0)
    ds.plot_wake(t, np.where(t < 140, 0, 90), 205.0, 145.0, "wake bench, tt, extracted core", tmp_path / "w.png")
    assert plt_read(tmp_path / "w.png").shape[:2] == (400, 600)


def plt_read(path):
    import matplotlib.pyplot as plt
    return plt.imread(path)


def test_the_dnl_of_a_late_edge_is_seen_at_half_an_lsb():
    x = 0.25 + 0.5 * np.arange(256)
    codes = measure.ideal_code(x)
    codes[102] = codes[101]                              # x = 51.25 shows 50: edge 51 seen at 51.5, not 51.0
    dnl, inl = measure.dnl_inl(measure.code_edges(x, codes))
    assert inl[50] == pytest.approx(0.5) and dnl[49] == pytest.approx(0.5) and dnl[50] == pytest.approx(-0.5)


@pytest.mark.parametrize("name", ["ramp/tt/ramp_codes.txt", "model/tt/model_sine_codes.txt", "wake/tt/wake45/codes.txt"])
def test_a_missing_bench_record_fails_naming_it(tmp_path, capsys, name):
    root, out, argv, _ = make_runs(tmp_path)
    (root / "runs" / "tusfold" / "spec" / name).unlink()
    assert ds.main(argv) == 1
    assert name.split("/")[-1] + ": no such file" in capsys.readouterr().err
    assert not (out / "datasheet.md").exists() and not list(out.glob("*.png"))    # nothing half-written


def test_garbled_wake_header_and_short_ramp_fail(tmp_path, capsys):
    root, out, argv, _ = make_runs(tmp_path)
    path = root / "runs" / "tusfold" / "spec" / "wake" / "tt" / "wake45" / "codes.txt"
    path.write_text(path.read_text().replace("PD released at", "PD at"))
    assert ds.main(argv) == 1 and "codes.txt: the first line does not name the release" in capsys.readouterr().err
    root, out, argv, _ = make_runs(tmp_path / "again")
    path = root / "runs" / "tusfold" / "spec" / "ramp" / "tt" / "ramp_codes.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:100]))
    assert ds.main(argv) == 1 and "ramp_codes.txt: x is not 0.25 + 0.5 n" in capsys.readouterr().err


def test_an_sndr_of_another_run_fails(tmp_path, capsys):
    root, out, argv, sndr = make_runs(tmp_path)
    values = root / "runs" / "tusfold" / "spec" / "values.csv"
    values.write_text(values.read_text().replace(f"sndr,tt,{sndr:.6g}", "sndr,tt,43.5"))
    assert ds.main(argv) == 1 and "not the same run" in capsys.readouterr().err


def test_a_status_that_signoff_judged_otherwise_fails(tmp_path, capsys):
    root, out, argv, _ = make_runs(tmp_path)
    table = root / "runs" / "tusfold" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| tt | 0.5 | 2 | LSB | tt | 0.5 | 2 | missed", "| tt | 0.5 | 2 | met")
                     .replace("| 2 | LSB | tt | 0.5 | 2 | missed on the schematic |", "| 2 | LSB | tt | 0.5 | 2 | met |"))
    assert ds.main(argv) == 1 and "row err10 is 'met' there" in capsys.readouterr().err


def test_a_record_without_a_view_fails(tmp_path, capsys):
    root, out, argv, _ = make_runs(tmp_path)
    path = root / "records" / "offset_tt.txt"
    path.write_text(path.read_text().replace("view:", "seen:"))
    assert ds.main(argv) == 1 and "offset_tt.txt: the record names no view" in capsys.readouterr().err


def test_power_down_table_gives_both_pins_and_both_wakes(tmp_path):
    root, out, argv, _ = make_runs(tmp_path)
    assert ds.main(argv) == 0
    text = (out / "datasheet.md").read_text()
    line = next(line for line in text.splitlines() if "| 40 MS/s | off with PD |" in line)
    assert "| tt |" in line and "| 0.0357 | 0 | 261.2 | 5 |" in line      # a pin current of -87 pA shows as 0
    line = next(line for line in text.splitlines() if "| 10 MS/s | on |" in line)
    assert "| 0.0211 | 9.44 | 345 | 0 |" in line
    assert next(line for line in text.splitlines() if "| 10 MS/s | off with PD |" in line).endswith("| 355 | 1 |")


def test_power_down_table_gives_the_source_off_wake_of_each_corner_failing_where_it_fails(tmp_path):
    root, out, argv, _ = make_runs(tmp_path)
    assert ds.main(argv) == 0
    lines = [line for line in (out / "datasheet.md").read_text().splitlines() if "off with PD, worst release phase |" in line]
    assert [line.split(" | ")[1] for line in lines] == ["tt", "ss_cold", "ff_hot"]
    assert [line.split(" | ")[6] for line in lines] == ["405", "501: fails, over 500", "305"]
    assert all(line.startswith("| row wake_time_off_10 (sign-off run) |") for line in lines)


def test_power_down_table_says_not_run_for_a_corner_without_the_source_off_wake(tmp_path):
    root, out, argv, _ = make_runs(tmp_path)
    values = root / "runs" / "tusfold" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("wake_time_off_10,ss_cold,501,ns,schematic\n", ""))
    (root / "runs" / "tusfold" / "spec" / "table.md").unlink()             # its status line would no longer agree
    assert ds.main(argv) == 0
    lines = [line for line in (out / "datasheet.md").read_text().splitlines() if "off with PD, worst release phase |" in line]
    assert [line.split(" | ")[6] for line in lines] == ["405", "not run", "305"]


def test_power_down_table_fails_without_the_source_off_row(tmp_path, capsys):
    root, out, argv, _ = make_runs(tmp_path)
    config = root / "signoff" / "tusfold.toml"
    config.write_text(config.read_text().split("\n[[spec]]\nname = \"wake_time_off_10\"")[0])
    values = root / "runs" / "tusfold" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if "wake_time_off_10" not in line))
    table = root / "runs" / "tusfold" / "spec" / "table.md"
    table.write_text("\n".join(line for line in table.read_text().splitlines() if "worst release phase" not in line))
    assert ds.main(argv) == 1 and "no row wake_time_off_10" in capsys.readouterr().err


@pytest.mark.parametrize("edit", ["drop", "garble", "remove"])
def test_power_down_table_fails_without_its_record(tmp_path, capsys, edit):
    root, out, argv, _ = make_runs(tmp_path)
    path = root / "records" / "wake_bias_tt.txt"
    if edit == "remove":
        path.unlink()
        message = "no wake_bias record"
    elif edit == "drop":
        path.write_text(path.read_text().replace("t_wake_ns_10_off = 355\n", ""))
        message = "holds no t_wake_ns_10_off"
    else:
        path.write_text(path.read_text().replace("i_pd_ua_40_off = 0.0357", "i_pd_ua_40_off = n/a"))
        message = "is not a number"
    assert ds.main(argv) == 1 and message in capsys.readouterr().err
