"""The encoder RTL against its equations, in Icarus Verilog driven from pytest.

Ideal latch outputs for a position x (in LSB): f[k] = 1 when x mod 32 is in (k, k+16), c[i] = 1 when
the coarse latches see x + e above -8 + 16 i, where e is the coarse error in positions (e = 0 ideal).
Positions are x = m + 0.5, so the ideal code is clamp(m, 0, 127). A bench reads the vectors, clocks
them through (f and c on the falling edge, d on the next rising edge) and prints d after each step.
"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "tusfold_encoder.sv"

# One step per line of the vector file: {rst, en, c[9:0], f[15:0]} in hex. The bench applies the
# inputs while clk is high, then clk falls, clk rises, and d is printed; an async step (rst rising
# with clk held high) shows in the line printed before the clock. rst starts unknown and rises at
# 0.1 ns, before any clock edge.
BENCH = r"""
`timescale 1ns/1ps
module bench;
    logic clk = 1'b1, rst, en = 1'b0;
    logic [15:0] f = '0;
    logic [9:0] c = '0;
    logic [6:0] d;
    logic [27:0] vec [0:NSTEPS-1];
    integer i;
    tusfold_encoder dut (.clk(clk), .rst(rst), .en(en), .f(f), .c(c), .d(d));
    initial begin
        $readmemh("vectors.hex", vec);
        #0.1 rst = 1'b1;  // from unknown to 1, as PD at power-up, before any clock edge
        #1 $display("R %b", d);
        for (i = 0; i < NSTEPS; i = i + 1) begin
            {rst, en, c, f} = vec[i];
            #1 $display("A %b", d);
            clk = 1'b0;
            #5 clk = 1'b1;
            #1 $display("D %b", d);
            #3;
        end
        $finish;
    end
endmodule
"""


def ideal_f(x):
    y = np.mod(x, 32.0)
    k = np.arange(16)
    return ((k < y) & (y < k + 16)).astype(int)


def ideal_c(x, e=0):
    i = np.arange(10)
    return (x + e > -8 + 16 * i).astype(int)


def word(f, c, rst=0, en=1):
    value = (rst << 27) | (en << 26)
    value |= sum(int(bit) << (16 + i) for i, bit in enumerate(c))
    value |= sum(int(bit) << k for k, bit in enumerate(f))
    return value


def expected(x):
    return int(np.clip(np.floor(x), 0, 127))


def run_bench(tmp_path, words):
    """Run the words through the RTL; return (d after reset, d after each async step, d after each clock)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found: the encoder test needs Icarus Verilog (iverilog, vvp) on PATH")
    (tmp_path / "vectors.hex").write_text("".join(f"{w:07x}\n" for w in words))
    (tmp_path / "bench.sv").write_text(BENCH.replace("NSTEPS", str(len(words))))
    build = subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "bench.sv", str(RTL)],
                           cwd=tmp_path, capture_output=True, text=True)
    assert build.returncode == 0, f"iverilog failed:\n{build.stderr}"
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, f"vvp failed:\n{run.stderr}"
    lines = [line.split() for line in run.stdout.splitlines() if line[:2] in ("R ", "A ", "D ")]
    reset = [value for kind, value in lines if kind == "R"]
    after_inputs = [value for kind, value in lines if kind == "A"]
    clocked = [value for kind, value in lines if kind == "D"]
    assert len(clocked) == len(words), "the bench printed fewer steps than it was given"
    return reset[0], after_inputs, clocked


def to_int(bits):
    assert set(bits) <= {"0", "1"}, f"unknown output bits: {bits}"
    return int(bits, 2)


def test_all_codes_and_coarse_errors(tmp_path):
    """Every code from x = m + 0.5, nominal coarse and every coarse error from -7 to +9 positions."""
    positions = np.arange(128) + 0.5
    errors = range(-7, 10)
    cases = [(x, e) for e in errors for x in positions]
    words = [word(f=ideal_f(x), c=ideal_c(x, e)) for x, e in cases]
    _, _, clocked = run_bench(tmp_path, [word(ideal_f(0.5), ideal_c(0.5), rst=1, en=1)] + words)
    got = np.array([to_int(bits) for bits in clocked[1:]])
    want = np.array([expected(x) for x, _ in cases])
    bad = [(x, e, g, w) for (x, e), g, w in zip(cases, got, want) if g != w]
    assert not bad, f"{len(bad)} wrong codes, first (x, e, got, want): {bad[:5]}"
    assert len(set(got[:128])) == 128


def test_over_range(tmp_path):
    """Inputs below 0 and above 128 (|Vid| up to 0.6 V: x down to -13, up to 141) give 0 and 127."""
    positions = np.concatenate([np.arange(-24, 0), np.arange(128, 160)]) + 0.5
    cases = [(x, e) for e in (-7, 0, 9) for x in positions]
    words = [word(f=ideal_f(x), c=ideal_c(x, e)) for x, e in cases]
    _, _, clocked = run_bench(tmp_path, [word(ideal_f(0.5), ideal_c(0.5), rst=1, en=1)] + words)
    got = [to_int(bits) for bits in clocked[1:]]
    bad = [(x, e, g) for (x, e), g in zip(cases, got) if g != (0 if x < 0 else 127)]
    assert not bad, f"over-range codes wrapped, first (x, e, got): {bad[:5]}"


def test_enable_holds_and_reset_clears(tmp_path):
    """d = 0 and known from reset; en = 0 holds d over new inputs; rst clears d without a clock edge."""
    x1, x2 = 37.5, 100.5
    words = [
        word(ideal_f(x1), ideal_c(x1), rst=1, en=1),   # 0: in reset, clocks running
        word(ideal_f(x1), ideal_c(x1)),                # 1: sample x1 (falling), d = code of x1 (rising)
        word(ideal_f(x2), ideal_c(x2), en=0),          # 2: en = 0: d holds x1
        word(ideal_f(x2), ideal_c(x2), en=0),          # 3: still held
        word(ideal_f(x2), ideal_c(x2)),                # 4: en = 1: d = code of x2
        word(ideal_f(x2), ideal_c(x2), rst=1),         # 5: rst rises while clk is high: d = 0 at once
    ]
    reset, after_inputs, clocked = run_bench(tmp_path, words)
    assert to_int(reset) == 0, "d is not 0 with rst held from time zero"
    assert to_int(clocked[0]) == 0, "d left 0 while rst was held"
    assert to_int(clocked[1]) == expected(x1)
    assert to_int(clocked[2]) == expected(x1) and to_int(clocked[3]) == expected(x1), "en = 0 did not hold d"
    assert to_int(clocked[4]) == expected(x2), "d did not follow after en rose"
    assert to_int(after_inputs[5]) == 0, "rst did not clear d asynchronously"
