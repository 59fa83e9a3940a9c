"""Known answers for scripts/merge_fingers.py on small netlists written as Magic writes them."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "merge_fingers.py"
_spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
mf = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mf)

N = "sg13_lv_nmos"
SWAPPED = f"""\
* core, extracted by Magic
.subckt mini D G VSS
X0 D G VSS VSS {N} ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X1 VSS G D VSS {N} ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X2 a b VSS rppd w=4u l=15u
Cw0 D G 1.9993e-16
Cw1 D VSS 3.8227e-16
.ends mini
"""


def wrap(*body):
    return "* test\n.subckt t D G VSS\n" + "\n".join(body) + "\n.ends t\n"


def mos_lines(text):
    return [line for line in text.splitlines() if line.split()[5:6] in (["sg13_lv_nmos"], ["sg13_lv_pmos"])]


def fields(line):
    tokens = line.split()
    return tokens[:6], {k: float(v) for k, v in (t.split("=") for t in tokens[6:])}   # no suffixes


def test_fingers_with_drain_and_source_swapped_merge_with_diffusions_oriented():
    out, stats = mf.merge(SWAPPED)
    (line,) = mos_lines(out)
    head, p = fields(line)
    assert head == ["X0", "D", "G", "VSS", "VSS", N]
    assert p["w"] == pytest.approx(4e-6, rel=1e-12) and p["l"] == pytest.approx(0.5e-6, rel=1e-12)
    assert p["ng"] == 2 and p["pre_layout"] == 0
    # X1's source is on D: its as/ps join the merged drain
    assert p["ad"] == pytest.approx(0.76e-12, rel=1e-12) and p["as"] == pytest.approx(1.36e-12, rel=1e-12)
    assert p["pd"] == pytest.approx(4.76e-6, rel=1e-12) and p["ps"] == pytest.approx(9.36e-6, rel=1e-12)
    assert stats["fingers"] == 2 and stats["devices"] == 1
    assert out.splitlines()[2] == line                     # the first finger's place


def test_rppd_and_other_lines_pass_through_in_order():
    out, _ = mf.merge(SWAPPED)
    lines = out.splitlines()
    assert lines[:2] == SWAPPED.splitlines()[:2]
    assert lines[3:] == ["X2 a b VSS rppd w=4u l=15u", "Cw0 D G 1.9993e-16", "Cw1 D VSS 3.8227e-16", ".ends mini"]


@pytest.mark.parametrize("second", [
    f"X1 VSS G2 D VSS {N} w=2u l=0.5u pre_layout=0",        # gate
    f"X1 VSS G D VSS {N} w=2u l=0.6u pre_layout=0",         # length
    f"X1 VSS G D D {N} w=2u l=0.5u pre_layout=0",           # bulk
    f"X1 VSS G D VSS {N} w=1u l=0.5u pre_layout=0",         # per-finger width
    f"X1 VSS G D VSS {N} w=4u l=0.5u ng=1 pre_layout=0",    # per-finger width, same ng
    f"X1 VSS G D2 VSS {N} w=2u l=0.5u pre_layout=0",        # a drain elsewhere
    f"X1 VSS G D VSS sg13_lv_pmos w=2u l=0.5u pre_layout=0",  # model
    f"X1 VSS G D VSS {N} w=2u l=0.5u m=2 pre_layout=0",     # m
    f"X1 VSS G D VSS {N} w=2u l=0.5u mm_ok=0 pre_layout=0",  # another parameter
    f"X1 VSS G D VSS {N} w=2u l=0.5u",                      # pre_layout (kit default 1)
])
def test_fingers_that_differ_are_not_merged(second):
    text = wrap(f"X0 D G VSS VSS {N} w=2u l=0.5u pre_layout=0", second)
    out, stats = mf.merge(text)
    assert out == text and stats["devices"] == 2


def test_fingers_in_different_subcircuits_are_not_merged():
    one = f"X0 D G VSS VSS {N} w=2u l=0.5u pre_layout=0"
    text = wrap(one) + wrap(one)
    out, stats = mf.merge(text)
    assert out == text and stats["devices"] == 2


def test_interleaved_devices_give_one_instance_each_in_place():
    a = f"D G VSS VSS {N} w=2u l=0.5u as=1p ad=1p ps=1u pd=1u pre_layout=0"
    b = f"E G VSS VSS {N} w=1u l=0.5u as=1p ad=1p ps=1u pd=1u pre_layout=0"
    text = wrap(f"XA1 {a}", f"XB1 {b}", f"XA2 {a}", f"XB2 {b}", f"XA3 {a}")
    out, stats = mf.merge(text)
    lines = mos_lines(out)
    assert len(lines) == 2 and stats == {**stats, "fingers": 5, "devices": 2}
    (head_a, pa), (head_b, pb) = fields(lines[0]), fields(lines[1])
    assert head_a[:2] == ["XA1", "D"] and pa["w"] == pytest.approx(6e-6, rel=1e-12) and pa["ng"] == 3
    assert pa["as"] == pytest.approx(3e-12, rel=1e-12) and pa["ps"] == pytest.approx(3e-6, rel=1e-12)
    assert head_b[:2] == ["XB1", "E"] and pb["w"] == pytest.approx(2e-6, rel=1e-12) and pb["ng"] == 2


def test_given_ng_m_and_equal_extras_are_summed_or_kept():
    text = wrap(f"X0 D G VSS VSS {N} w=4u l=0.5u ng=2 m=3 mm_ok=1 pre_layout=0",
                f"X1 D G VSS VSS {N}",
                "+ w=2e-6 l=5e-7 m=3 mm_ok=1 pre_layout=0")
    (line,) = mos_lines(mf.merge(text)[0])
    _, p = fields(line)
    assert p["w"] == pytest.approx(6e-6, rel=1e-12) and p["ng"] == 3 and p["m"] == 3 and p["mm_ok"] == 1


def test_parallel_capacitors_in_either_net_order_sum():
    mos = f"X0 D G VSS VSS {N} w=2u l=0.5u pre_layout=0"
    text = wrap(mos, "C1 a b 1f", "C2 b a 2e-15", "C3 a c 4f", "C4 a b 0.5f")
    out, stats = mf.merge(text)
    caps = [line for line in out.splitlines() if line.startswith("C")]
    assert caps[0].split()[:3] == ["C1", "a", "b"] and float(caps[0].split()[3]) == pytest.approx(3.5e-15, rel=1e-12)
    assert caps[1] == "C3 a c 4f" and len(caps) == 2
    assert stats["capacitors_in"] == 4 and stats["capacitors_out"] == 2
    assert stats["cap_in"] == pytest.approx(7.5e-15, rel=1e-12) and stats["cap_out"] == pytest.approx(7.5e-15, rel=1e-9)


@pytest.mark.parametrize("text, line", [
    (wrap(f"X0 D G VSS VSS {N} w=2x l=0.5u"), 3),                   # garbled value
    (wrap(f"X0 D G VSS {N} w=2u l=0.5u"), 3),                       # a terminal short
    (wrap(f"X0 D G VSS VSS {N} w=2u"), 3),                          # no l
    (wrap(f"X0 D G VSS VSS {N} w=2u l=0.5u", "C1 a b 1q"), 4),      # unreadable capacitance
    (wrap(f"X0 D G VSS VSS {N} w=2u l=0.5u", "X1 a"), 4),           # X line with too few tokens
    (wrap(f"X0 D G VSS VSS {N} w=2u l=0.5u")[:-len(".ends t\n")], 2),   # missing .ends
    (f"* no subckt\nX0 D G VSS VSS {N} w=2u l=0.5u\n", 2),
    (wrap("X2 a b VSS rppd w=4u l=15u", "C1 a b 1f"), 1),           # no MOS
])
def test_unreadable_input_fails_naming_the_line(text, line):
    with pytest.raises(mf.NetlistError, match=rf"^line {line}:"):
        mf.merge(text)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_cli_writes_the_file_and_prints_the_counts(tmp_path):
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(SWAPPED + wrap("C7 x y 1f", "C8 y x 1f", f"X9 D G VSS VSS {N} w=1u l=1u"))
    done = run(source, target)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "fingers 3 -> devices 2, capacitors 4 -> 3\n"
    text = target.read_text()
    assert text.splitlines()[0] == f"* generated by scripts/merge_fingers.py from {source}"
    assert text.split("\n", 1)[1] == mf.merge(source.read_text())[0]
    assert "capacitance" in done.stderr


def test_cli_fails_on_a_garbled_file_and_writes_nothing(tmp_path):
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(SWAPPED.replace("w=2u", "w=2x", 1))
    done = run(source, target)
    assert done.returncode != 0 and "line 3" in done.stderr and not target.exists()
    assert run(tmp_path / "missing.spice", target).returncode != 0
