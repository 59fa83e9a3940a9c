"""scripts/net_caps.py on netlists with known sums."""

import importlib.util
import pathlib

import pytest

spec = importlib.util.spec_from_file_location("net_caps", pathlib.Path(__file__).parents[1] / "scripts" / "net_caps.py")
net_caps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(net_caps)


def test_sums_both_ends_and_suffixes():
    caps = net_caps.net_caps("* x\nX1 a b c VSS sg13_lv_nmos w=1u l=1u\nC1 a VSS 2f\nC2 a b 3e-15\nCw3 b VSS 0.01p\n")
    assert caps["a"] == pytest.approx(5e-15)
    assert caps["b"] == pytest.approx(13e-15)
    assert caps["VSS"] == pytest.approx(12e-15)


def test_a_capacitor_on_one_net_counts_once():
    assert net_caps.net_caps("C1 a a 4f\nC2 a 0 1f\n")["a"] == pytest.approx(5e-15)


@pytest.mark.parametrize("text", ["C1 a b 2x\n", "C1 a 2f\n", "* no capacitors\nR1 a b 1k\n"])
def test_garbled_or_empty_fails(text):
    with pytest.raises(ValueError):
        net_caps.net_caps(text)


def test_cli_unknown_net_fails(tmp_path, capsys):
    f = tmp_path / "n.spice"
    f.write_text("C1 a b 1f\nC2 b 0 3f\n")
    net_caps.main(["net_caps", str(f), "b", "a"])
    assert capsys.readouterr().out.split() == ["b", "4.0", "a", "1.0"]
    with pytest.raises(SystemExit):
        net_caps.main(["net_caps", str(f), "zz"])


def test_partners_sum_each_other_net():
    text = "C1 a VSS 2f\nC2 b a 3f\nC3 a b 1f\nC4 a a 5f\nC5 b VSS 7f\n"
    pc = net_caps.partners(text, "a")
    assert pc == {"VSS": pytest.approx(2e-15), "b": pytest.approx(4e-15)}
    with pytest.raises(ValueError):
        net_caps.partners(text, "zz")
