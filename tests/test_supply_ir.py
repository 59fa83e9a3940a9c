"""Known answers for the measurements of scripts/supply_ir.py: the raw reader, the supply drops and the P crossings."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "supply_ir.py"
_spec = importlib.util.spec_from_file_location("supply_ir", SCRIPT)
ir = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ir)

RAW = """Title: * supply_ir: the core alone at MODE=1, x = 64
Date: Mon Dec 21 11:07:57  2026
Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tv(vdda)\tvoltage
\t1\tv(xcore.vss__t1)\tvoltage
\t2\ti(vvdda)\tcurrent
Values:
 0\t1.2e+00
\t3.0e-03
\t-1.5e-03

 1\t1.14e+00
\t2.5e-03
\t-1.25e-03
"""


def test_parse_raw_reads_every_point():
    table = ir.parse_raw(RAW)
    assert list(table) == ["v(vdda)", "v(xcore.vss__t1)", "i(vvdda)"]
    np.testing.assert_allclose(table["v(vdda)"], [1.2, 1.14])
    np.testing.assert_allclose(table["v(xcore.vss__t1)"], [3e-3, 2.5e-3])
    np.testing.assert_allclose(table["i(vvdda)"], [-1.5e-3, -1.25e-3])


@pytest.mark.parametrize("change", [
    ("\t-1.25e-03\n", ""),                        # a value missing
    ("\t2.5e-03", "\tnan?"),                      # a value that is no number
    ("No. Points: 2", "No. Points: 3"),           # a count that does not match
    ("No. Variables: 3", "No. Variables: x"),     # a garbled count
    ("Variables:\n", "Variable list\n"),          # no variable section
    ("\t1\tv(xcore", "\t5\tv(xcore"),             # variables out of order
    ("Flags: real", "Flags: complex"),            # complex data is not read
    (" 1\t1.14e+00", " 7\t1.14e+00"),             # point indices out of order
])
def test_garbled_raw_fails(change):
    with pytest.raises(ir.RawError):
        ir.parse_raw(RAW.replace(*change))


def test_parse_raw_empty_fails():
    with pytest.raises(ir.RawError):
        ir.parse_raw("")


NODES = {"VSS": ["VSS__t1", "VSS__t2", "VSS"], "VDDA": ["VDDA__t0", "VDDA__t9"]}
VOLTS = {"v(xcore.vss__t1)": 0.004, "v(xcore.vss__t2)": 0.0015, "v(xcore.vdda__t0)": 1.19,
         "v(xcore.vdda__t9)": 1.197}


def test_supply_drops_known_answer():
    d = ir.supply_drops(VOLTS, NODES, 0.0, 1.2, "xcore")
    assert d["vss_rise_max"] == pytest.approx(0.004) and d["vss_worst"] == "VSS__t1"
    assert d["vss_rise_min"] == pytest.approx(0.0)          # the pin itself is a node on a device
    assert d["vdda_drop_max"] == pytest.approx(0.010) and d["vdda_worst"] == "VDDA__t0"
    assert d["vdda_drop_min"] == pytest.approx(0.003)
    # a VSS pin above ground and a lower VDDA pin move the figures by their own voltages
    d = ir.supply_drops(VOLTS, NODES, 0.001, 1.195, "xcore")
    assert d["vss_rise_max"] == pytest.approx(0.003) and d["vdda_drop_max"] == pytest.approx(0.005)


def test_supply_drops_missing_node_fails():
    with pytest.raises(KeyError):
        ir.supply_drops({k: v for k, v in VOLTS.items() if "t9" not in k}, NODES, 0.0, 1.2, "xcore")


def test_read_nodes():
    assert ir.read_nodes("VSS VSS__t1\nVDDA VDDA__t0\nVSS VSS__t2\n") == {"VSS": ["VSS__t1", "VSS__t2"],
                                                                        "VDDA": ["VDDA__t0"]}
    for bad in ("VSS VSS__t1 extra\nVDDA a\n", "VSS VSS__t1\n", ""):
        with pytest.raises(ValueError):
            ir.read_nodes(bad)


def p_sums(x, shift=0.0):
    """V(PqP) - V(PqN) of the eight sums: zero at 8q + 64m (+ shift), rising through the crossings of even m."""
    q = np.arange(-3, 5)
    return 0.09 * np.sin(np.pi * (x[:, None] - 8 * q[None, :] - shift) / 64)


def test_p_crossings_known_answer():
    x = np.arange(-16, 144.001, 0.25)
    found = ir.p_crossings(x, p_sums(x))
    np.testing.assert_allclose(found, np.arange(-8, 137, 8), atol=2e-4)
    moved = ir.p_crossings(x, p_sums(x, 0.3))
    np.testing.assert_allclose(moved - found, 0.3, atol=5e-4)
    shift, k = ir.largest_shift(found, moved, "P sums")
    assert shift == pytest.approx(0.3, abs=5e-4)
    # one sum moved alone: its crossings, and only they, carry the shift, with its sign
    sums = p_sums(x)
    sums[:, 0] = p_sums(x, -0.5)[:, 0]           # P_-3: crossings at 40 and 104
    shift, k = ir.largest_shift(found, ir.p_crossings(x, sums), "P sums")
    assert shift == pytest.approx(-0.5, abs=5e-4) and ir.P_CROSSINGS[k] in (40, 104)


def test_p_crossings_columns_in_order():
    """A sum wired into the wrong column leaves its crossings outside the window: lost, and an error."""
    x = np.arange(-16, 144.001, 0.25)
    sums = p_sums(x)[:, [1, 0, 2, 3, 4, 5, 6, 7]]
    found = ir.p_crossings(x, sums)
    assert np.isnan(found[ir.P_CROSSINGS == 40][0]) and np.isnan(found[ir.P_CROSSINGS == 48][0])
    with pytest.raises(ValueError, match="missing"):
        ir.largest_shift(ir.p_crossings(x, p_sums(x)), found, "P sums")


def test_p_crossings_garbled_fails():
    x = np.arange(-16, 144.001, 0.25)
    with pytest.raises(ValueError):
        ir.p_crossings(x, p_sums(x)[:, :7])
    sums = p_sums(x)
    sums[5, 2] = np.nan
    with pytest.raises(ValueError):
        ir.p_crossings(x, sums)
    with pytest.raises(ValueError):
        ir.p_crossings(x[::-1], p_sums(x))
    with pytest.raises(ValueError):
        ir.largest_shift([1.0, 2.0], [1.0], "P sums")


def fine_outputs(x, shift=0.0):
    """16 interpolator outputs: output k crosses zero at k + 16 m (+ shift), the slopes alternating."""
    k = np.arange(16)
    return np.sin(np.pi * (x[:, None] - k[None, :] - shift) / 16)


def test_crossing_shifts_known_answer():
    x = np.arange(-16, 144.001, 0.25)
    reference = (x, p_sums(x), fine_outputs(x))
    run = (x, p_sums(x, -0.2), fine_outputs(x, 0.07))
    p_shift, p_at, fine_shift, fine_at, peak = ir.crossing_shifts(reference, run)
    assert p_shift == pytest.approx(-0.2, abs=5e-4) and p_at in ir.P_CROSSINGS
    assert fine_shift == pytest.approx(0.07, abs=1e-3) and 0 <= fine_at <= 128
    assert peak == pytest.approx(0.07, abs=1e-3)
    # the same sweep against itself: no shift
    assert ir.crossing_shifts(reference, reference)[0:3:2] == (0.0, 0.0)
    assert ir.swing_mv(p_sums(x)) == pytest.approx(90.0, abs=0.1)
