"""The encoder RTL against its equations, in Icarus Verilog driven from pytest.

Ideal latch outputs for a position x (in LSB): f[k] = 1 when x mod 32 is in (k, k+16), c[i] = 1 when
the coarse latches see x + e above -8 + 16 i, where e is the coarse error in positions (e = 0 ideal).
Positions are x = m + 0.5, so the ideal code is clamp(m, 0, 127). A bench reads the vectors, clocks
them through (f and c on the falling edge, d on the next rising edge) and prints d after each step.
Wake hold: d reads 0 for the codes of the first 4 samples after rst (PD) falls at MODE = 1 and of the
first 2 at MODE = 0; in this bench, whose steps take their inputs before the falling edge, the first
HOLD[mode] = 5 (MODE = 1) or 3 (MODE = 0) steps after a release read 0. Every test runs in both modes.
"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "tusfold_encoder.sv"

# One step per line of the vector file: {mode, pulse, rst, en, c[9:0], f[15:0]} in hex. The bench applies
# the inputs while clk is high, then clk falls, clk rises, and d is printed; an async step (rst rising
# with clk held high) shows in the line printed before the clock. pulse = 1 raises rst for 1 ns while
# clk is high and lowers it before the step's clock edges (a clear that no clock edge sees).
# rst starts unknown and rises at 0.1 ns, before any clock edge.
BENCH = r"""
`timescale 1ns/1ps
module bench;
    logic clk = 1'b1, rst, en = 1'b0, mode = 1'b1;
    logic [15:0] f = '0;
    logic [9:0] c = '0;
    logic [6:0] d;
    logic [29:0] vec [0:NSTEPS-1];
    logic pulse;
    integer i;
    tusfold_encoder dut (.clk(clk), .rst(rst), .en(en), .mode(mode), .f(f), .c(c), .d(d));
    initial begin
        $readmemh("vectors.hex", vec);
        #0.1 rst = 1'b1;  // from unknown to 1, as PD at power-up, before any clock edge
        #1 $display("R %b", d);
        for (i = 0; i < NSTEPS; i = i + 1) begin
            {mode, pulse, rst, en, c, f} = vec[i];
            if (pulse) begin
                #0.5 rst = 1'b1;
                #1 rst = 1'b0;
            end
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


# Steps after a release of rst whose d reads 0, by MODE: the registers that rst cleared, then the codes
# of the first 4 samples (MODE = 1) or the first 2 (MODE = 0).
HOLD = {1: 5, 0: 3}
MODES = [1, 0]


def word(f, c, rst=0, en=1, pulse=0, mode=1):
    value = (mode << 29) | (pulse << 28) | (rst << 27) | (en << 26)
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
    (tmp_path / "vectors.hex").write_text("".join(f"{w:08x}\n" for w in words))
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


def at(x, e=0, **kw):
    """The step of a position x with coarse error e."""
    return word(f=ideal_f(x), c=ideal_c(x, e), **kw)


def released(mode, x=90.5):
    """rst held for one step, then the HOLD[mode] steps after the release, at a position whose code is not 0."""
    return [at(x, rst=1, mode=mode)] + [at(x, mode=mode)] * HOLD[mode]


@pytest.mark.parametrize("mode", MODES)
def test_all_codes_and_coarse_errors(tmp_path, mode):
    """Every code from x = m + 0.5, nominal coarse and every coarse error from -7 to +9 positions."""
    positions = np.arange(128) + 0.5
    errors = range(-7, 10)
    cases = [(x, e) for e in errors for x in positions]
    head = released(mode)
    _, _, clocked = run_bench(tmp_path, head + [at(x, e, mode=mode) for x, e in cases])
    assert [to_int(bits) for bits in clocked[:len(head)]] == [0] * len(head)
    got = np.array([to_int(bits) for bits in clocked[len(head):]])
    want = np.array([expected(x) for x, _ in cases])
    bad = [(x, e, g, w) for (x, e), g, w in zip(cases, got, want) if g != w]
    assert not bad, f"{len(bad)} wrong codes, first (x, e, got, want): {bad[:5]}"
    assert len(set(got[:128])) == 128


@pytest.mark.parametrize("mode", MODES)
def test_over_range(tmp_path, mode):
    """Inputs below 0 and above 128 (|Vid| up to 0.6 V: x down to -13, up to 141) give 0 and 127."""
    positions = np.concatenate([np.arange(-24, 0), np.arange(128, 160)]) + 0.5
    cases = [(x, e) for e in (-7, 0, 9) for x in positions]
    head = released(mode)
    _, _, clocked = run_bench(tmp_path, head + [at(x, e, mode=mode) for x, e in cases])
    got = [to_int(bits) for bits in clocked[len(head):]]
    bad = [(x, e, g) for (x, e), g in zip(cases, got) if g != (0 if x < 0 else 127)]
    assert not bad, f"over-range codes wrapped, first (x, e, got): {bad[:5]}"


@pytest.mark.parametrize("mode", MODES)
def test_enable_holds_and_reset_clears(tmp_path, mode):
    """d = 0 and known from reset; en = 0 holds d over new inputs; rst clears d without a clock edge."""
    x1, x2 = 37.5, 100.5
    head = released(mode, x1)
    n = len(head)                   # the first step after the hold
    words = head + [
        at(x1, mode=mode),          # n: d = code of x1
        at(x2, en=0, mode=mode),    # n + 1: en = 0: d holds x1
        at(x2, en=0, mode=mode),    # n + 2: still held
        at(x2, mode=mode),          # n + 3: en = 1: d = code of x2
        at(x2, rst=1, mode=mode),   # n + 4: rst rises while clk is high: d = 0 at once
    ]
    reset, after_inputs, clocked = run_bench(tmp_path, words)
    assert to_int(reset) == 0, "d is not 0 with rst held from time zero"
    assert to_int(clocked[0]) == 0, "d left 0 while rst was held"
    assert [to_int(bits) for bits in clocked[1:n]] == [0] * HOLD[mode], "the hold was shorter than HOLD steps"
    assert to_int(clocked[n]) == expected(x1), "the hold lasted longer than HOLD steps"
    assert to_int(clocked[n + 1]) == expected(x1) and to_int(clocked[n + 2]) == expected(x1), "en = 0 did not hold d"
    assert to_int(clocked[n + 3]) == expected(x2), "d did not follow after en rose"
    assert to_int(after_inputs[n + 4]) == 0, "rst did not clear d asynchronously"


XS = [90.5, 37.5, 110.5, 64.5, 5.5, 127.5, 20.5]   # codes 90, 37, 110, 64, 5, 127, 20: none is 0
WANT = [expected(x) for x in XS]


@pytest.mark.parametrize("mode", MODES)
def test_wake_hold_after_each_release(tmp_path, mode):
    """After every release d reads 0 for exactly HOLD[mode] steps, then the code of each step; a clear
    that no clock edge sees restarts the count, and steps with en = 0 are not samples."""
    hold = HOLD[mode]
    run = [at(x, mode=mode) for x in XS]
    segments = [
        [at(90.5, rst=1, mode=mode)] + run,                          # release after power-up
        [at(64.5, rst=1, mode=mode)] + run,                          # release after a clear while running
        [at(64.5, rst=1, mode=mode)] + run[:hold - 2],               # a clear within the hold ...
        [at(37.5, pulse=1, mode=mode)] + run,                        # ... and an async clear while counting
        [at(37.5, pulse=1, mode=mode)] + run[:2] + [at(100.5, en=0, mode=mode)] * 2 + run,  # en = 0 in the hold
    ]
    starts = np.cumsum([0] + [len(seg) for seg in segments])
    _, after_inputs, clocked = run_bench(tmp_path, sum(segments, []))
    got = [to_int(bits) for bits in clocked]
    part = [got[a:b] for a, b in zip(starts[:-1], starts[1:])]
    assert part[0] == [0] + [0] * hold + WANT[hold:], f"first release: {part[0]}"
    assert part[1] == [0] + [0] * hold + WANT[hold:], f"release after a clear: {part[1]}"
    assert part[2] == [0] * (hold - 1)
    # the pulse's own step is the first after its release: it and hold - 1 more steps read 0
    assert part[3] == [0] * hold + WANT[hold - 1:], f"release by a pulse within the hold: {part[3]}"
    assert part[3][-1] != 0 and to_int(after_inputs[starts[4]]) == 0, "the pulse on rst did not clear d"
    # 3 counted steps, 2 with en = 0 that neither count nor move d, hold - 3 more counted, then codes
    assert len(part[4]) == 12
    assert part[4] == [0] * (hold + 2) + WANT[hold - 3:], f"en = 0 within the hold: {part[4]}"


def test_hold_follows_mode(tmp_path):
    """The same release and inputs at MODE = 1 and MODE = 0, then MODE changed in power-down and in
    standby (en = 0): a code first shows at the 6th step after a release at MODE = 1, at the 4th at
    MODE = 0; in standby within the hold the count carries over and the new MODE's limit applies."""
    def steps(mode, en=1, xs=XS):
        return [at(x, mode=mode, en=en) for x in xs]

    segments = [
        [at(90.5, rst=1, mode=1)] + steps(1),                        # 0: release at MODE = 1
        [at(90.5, rst=1, mode=1), at(90.5, rst=1, mode=0)] + steps(0),   # 1: MODE falls in power-down
        [at(90.5, rst=1, mode=0), at(90.5, rst=1, mode=1)] + steps(1),   # 2: MODE rises in power-down
        # 3: 3 samples at MODE = 1, standby, MODE falls in standby: the count is already 3
        [at(90.5, rst=1, mode=1)] + steps(1, xs=XS[:3]) + steps(0, en=0, xs=[100.5]) + steps(0, xs=XS[3:]),
        # 4: 2 samples at MODE = 1, MODE falls in standby: one more sample held
        [at(90.5, rst=1, mode=1)] + steps(1, xs=XS[:2]) + steps(0, en=0, xs=[100.5]) + steps(0, xs=XS[2:]),
        # 5: 4 samples at MODE = 0 (the 4th shows), MODE rises in standby: held again until the count is 5
        [at(90.5, rst=1, mode=0)] + steps(0, xs=XS[:4]) + steps(1, en=0, xs=[100.5]) + steps(1, xs=XS[4:]),
        # 6: a long run at MODE = 0, then MODE rises in standby: codes go on with no hold
        [at(90.5, rst=1, mode=0)] + steps(0) + steps(1, en=0, xs=[100.5]) + steps(1),
        # 7: and at MODE = 1, MODE falls in standby: codes go on
        [at(90.5, rst=1, mode=1)] + steps(1) + steps(0, en=0, xs=[100.5]) + steps(0),
    ]
    starts = np.cumsum([0] + [len(seg) for seg in segments])
    _, _, clocked = run_bench(tmp_path, sum(segments, []))
    got = [to_int(bits) for bits in clocked]
    part = [got[a:b] for a, b in zip(starts[:-1], starts[1:])]
    W = WANT
    assert part[0] == [0, 0, 0, 0, 0, 0, W[5], W[6]], f"MODE = 1: {part[0]}"
    assert part[1] == [0, 0, 0, 0, 0, W[3], W[4], W[5], W[6]], f"MODE = 0 after power-down at 1: {part[1]}"
    assert part[2] == [0, 0, 0, 0, 0, 0, 0, W[5], W[6]], f"MODE = 1 after power-down at 0: {part[2]}"
    assert part[3] == [0, 0, 0, 0, 0, W[3], W[4], W[5], W[6]], f"MODE falls after 3 samples: {part[3]}"
    assert part[4] == [0, 0, 0, 0, 0, W[3], W[4], W[5], W[6]], f"MODE falls after 2 samples: {part[4]}"
    assert part[5] == [0, 0, 0, 0, W[3], W[3], 0, W[5], W[6]], f"MODE rises after 4 samples: {part[5]}"
    assert part[6] == [0, 0, 0, 0] + W[3:] + [W[6]] + W, f"MODE rises after the hold: {part[6]}"
    assert part[7] == [0] * 6 + W[5:] + [W[6]] + W, f"MODE falls after the hold: {part[7]}"
