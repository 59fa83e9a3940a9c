# core: the tusfold-adc core (ladder, 23 tap preamps, 4 end cells, 16 P loads, 20 coarse-reference straps)
# drawn with klayout.db from the kit's PCells (SG13_dev), one device at a time, with its own wires.
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=build/gds/core.gds -rd png=doc/core_layout.png -r layout/core.py
# Hazard: the IHP PCells draw bare fingers (no gate contact, S/D strips unjoined); every join is drawn here, and a
# slip shows only in LVS (signoff run signoff/tusfold_core.toml). The PNG in doc/ is written by this script.
#
# Floorplan, bottom to top (y in um; the pair row's active area starts at y = 0):
#   ladder strip (22 rppd segments along x, a dummy at each end, REFB/REFT switches at its ends), coarse straps below it
#   mirror strip (the PMOS mirrors of three end cells, in one n-well)
#   tail rows: each tail in four finger rows (w = 1 um, l = 4 um a finger), stacked 1 2 2 1 1 2 2 1 (common centroid)
#   PD-switch row
#   pair row: every preamp's two pairs as one row of half devices, ABBA per pair, same pitch everywhere
#   gate rails (M2), then the bus (M4 tracks: INP, INN, T0..T22, the group's P pair, VDDA, MODEB)
#   loads (per fold: the 8 rppd bodies of the P and N loads interleaved PNNP PNNP, the two Doppler switches)
# Columns are grouped by fold (P0..P7) so that each P pair is a short local track over its own columns.
# Layers: M1 device joins and ties, M2 rails along rows, M3 short verticals inside a column, M4 the bus, M5 the
# ladder's tap lines and the loads' drops, TopMetal1 the VSS and VDDA straps along the array.
import os
import pya

OUT = globals().get("out", "build/gds/core.gds")
PNG = globals().get("png", "")

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("core")
LAYERS = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), nsd=(7, 0), m1=(8, 0), psd=(14, 0), v1=(19, 0), m2=(10, 0),
              v2=(29, 0), m3=(30, 0), nwell=(31, 0), v3=(49, 0), m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0),
              tm1=(126, 0))
L = {n: ly.layer(*ld) for n, ld in LAYERS.items()}
PIN = {n: ly.layer(LAYERS[n][0], 2) for n in ("m1", "m2", "m3", "m4", "m5")}
SNAP = 0.005


def g(v):
    return round(v / SNAP) * SNAP


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.DBox(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


def hline(layer, x1, x2, y, w=0.4):
    box(layer, x1, y - w / 2, x2, y + w / 2)


M5_LINES = []                   # (x, y1, y2) of every M5 vertical: the supply straps' via stacks keep clear of them


def vline(layer, x, y1, y2, w=0.4):
    box(layer, x - w / 2, y1, x + w / 2, y2)
    if layer == "m5":
        M5_LINES.append((x, min(y1, y2), max(y1, y2)))


def tm1_stack(lo, x, y):
    """Metal lo up to TopMetal1 at (x, y): vias lo..4, then TopVia1 (0.42 um) in a 0.62 um M5 pad. Returns False and
    draws nothing where an M5 line passes within reach."""
    for (lx, ly1, ly2) in M5_LINES:
        if abs(lx - x) < 0.95 and ly1 - 0.6 < y < ly2 + 0.6:
            return False
    stack(lo, 5, x, y)
    box("m5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    box("tv1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    return True


def via(n, x, y):
    """Via n joins metal n and n+1 (n = 1..4): 0.19 um cut, 0.4 um pads (M1: 0.26 x 0.4, fits a 0.51 um strip pitch)."""
    box("v%d" % n, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if n == 1:
        box("m1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)
    else:
        box("m%d" % n, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box("m%d" % (n + 1), x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via_gate(x, y):
    """Via1 on a gate's M1 bar (0.26 um tall): M1 pad 0.4 x 0.26, so it keeps the bar's 0.2 um from the strips."""
    box("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m1", x - 0.2, y - 0.13, x + 0.2, y + 0.13)
    box("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def stack(lo, hi, x, y):
    for n in range(lo, hi):
        via(n, x, y)


def label(net, layer, x, y):
    box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    top.shapes(PIN[layer]).insert(pya.DBox(g(x - 0.2), g(y - 0.2), g(x + 0.2), g(y + 0.2)))
    top.shapes(PIN[layer]).insert(pya.DText(net, pya.DTrans(g(x), g(y))))


_cache = {}
TAIL_W, TAIL_L, TAIL_N = 1.0, 4.0, 25   # a tail finger: the bias unit's width (w = 1 um) at twice its length; 25 of them
                                         # carry a tap preamp's 30 uA (end cells: 50), 3.3 times the old tail's area


def pcell(kind, x, y, rot=0, **p):
    key = (kind, tuple(sorted(p.items())))
    if key not in _cache:
        c = ly.create_cell(kind, "SG13_dev", {k: str(v) for k, v in p.items()})
        if c is None:
            raise SystemExit("core.py: the kit's PCell %s did not build" % kind)
        _cache[key] = c
    c = _cache[key]
    t = pya.DCplxTrans(1.0, rot, False, g(x), g(y))
    top.insert(pya.DCellInstArray(c.cell_index(), t))
    m1 = {}
    for s in c.each_shape(ly.layer(8, 0)):
        b = s.dbbox().transformed(t)
        m1[(round(b.left, 3), round(b.bottom, 3))] = b
    polys = [s.dbbox().transformed(t) for s in c.each_shape(ly.layer(5, 0))]
    return sorted(m1.values(), key=lambda b: (b.left, b.bottom)), polys, c.dbbox().transformed(t)


# ------------------------------------------------------------------------------------------------------------
# MOS devices: fingers from the PCell, gate bar drawn here, S/D strips joined on M2 rails.
class Mos:
    """One PCell of nf fingers (wf um each, length l) at (x, y), bottom of the active area at y.
    Strips alternate s, d, s, ... from the left; the gate bar is poly across the finger tops with a contact per
    finger under an M1 bar. The bulk is the kind's: the substrate (VSS) for nmos, the n-well for pmos."""

    def __init__(self, kind, x, y, nf, wf, l, d, gate, s):
        self.d, self.gnet, self.s = d, gate, s
        strips, polys, self.bbox = pcell(kind, x, y, w="%gu" % (nf * wf), l="%gu" % l, ng=str(nf))
        self.strips = [b_ for b_ in strips if b_.height() > 0.5 * wf]
        fingers = sorted([p for p in polys if p.height() > wf], key=lambda b: b.left)
        # one poly finger a gate; the PCell may list a finger twice
        uniq = []
        for f in fingers:
            if not uniq or abs(f.left - uniq[-1].left) > 1e-3:
                uniq.append(f)
        self.fingers = uniq
        if len(self.strips) != nf + 1 or len(self.fingers) != nf:
            raise SystemExit("core.py: %s nf=%d gave %d strips and %d fingers" % (kind, nf, len(self.strips), len(self.fingers)))
        self.y0, self.y1 = y, y + wf
        self.x0, self.x1 = self.strips[0].left - 0.07, self.strips[-1].right + 0.07
        # gate bar: poly from 0.10 above the active area, a contact on each finger, M1 over the contacts
        bx0 = min(self.fingers[0].left, self.fingers[0].center().x - 0.165)
        bx1 = max(self.fingers[-1].right, self.fingers[-1].center().x + 0.165)
        box("poly", bx0, self.y1 + 0.10, bx1, self.y1 + 0.56)
        for f in self.fingers:
            cx = f.center().x
            box("cont", cx - 0.08, self.y1 + 0.25, cx + 0.08, self.y1 + 0.41)
        self.gx0, self.gx1 = self.fingers[0].center().x - 0.13, self.fingers[-1].center().x + 0.13
        box("m1", self.gx0, self.y1 + 0.20, self.gx1, self.y1 + 0.46)
        self.gy = self.y1 + 0.33

    def net(self, i):
        return self.s if i % 2 == 0 else self.d

    def strip_x(self, i):
        return self.strips[i].center().x

    def to_rails(self, rails):
        """Via1 from every strip to the M2 rail of its net (rails: net -> y inside the active area)."""
        for i, st in enumerate(self.strips):
            via(1, st.center().x, rails[self.net(i)])

    def strips_down(self, y_bar, nets):
        """M1 from the strips of the given nets down to an M1 bar whose top is at y_bar."""
        for i, st in enumerate(self.strips):
            if self.net(i) in nets:
                box("m1", st.left, y_bar - 0.1, st.right, self.y0 + 0.1)

    def gate_up(self, y_rail):
        """M1 from the middle of the gate bar up to an M2 rail at y_rail, via1 there."""
        x = (self.gx0 + self.gx1) / 2
        box("m1", x - 0.15, self.y1 + 0.2, x + 0.15, y_rail)
        via(1, x, y_rail)


def ptap_bar(x0, x1, y0, h=0.5):
    """Substrate tie: a ptap1 PCell (active, pSD, contacts, M1) from x0 to x1, bottom at y0."""
    pcell("ptap1", x0, y0, w="%gu" % (x1 - x0), l="%gu" % h)
    box("m1", x0 + 0.08, y0 + 0.03, x1 - 0.08, y0 + h - 0.03)


# ------------------------------------------------------------------------------------------------------------
# The netlist the drawing follows (cells/core.sp): the columns of the pair row.
def tap_column(k):
    """Tap preamp k: pair 1 = M1 (INP) and M2 (RP = T k) on S1, pair 2 = M3 (RN = T 22-k) and M4 (INN) on S2; each
    device is 8 fingers of 15 um, drawn as two halves of 4 fingers, ABBA within each pair."""
    q = k % 8
    sign = 1 if (k // 8) % 2 == 0 else -1
    outp, outn = ("P%dP" % q, "P%dN" % q) if sign > 0 else ("P%dN" % q, "P%dP" % q)
    rp, rn = "T%d" % k, "T%d" % (22 - k)
    s1, s2 = "PA%d_S1" % k, "PA%d_S2" % k
    m1 = (outn, "INP", s1)
    m2 = (outp, rp, s1)
    m3 = (outn, rn, s2)
    m4 = (outp, "INN", s2)
    halves = [m1, m2, m2, m1, m3, m4, m4, m3]
    return dict(name="PA%d" % k, q=q, wf=15.0, nf=4, l=0.7, halves=[(h, 4) for h in halves],
                pd=[(s1, "PA%d_T1" % k, 0.7), (s2, "PA%d_T2" % k, 0.7)], tails=[("PA%d_T1" % k, TAIL_N), ("PA%d_T2" % k, TAIL_N)],
                mirror=None)


def end_columns():
    """The four end cells of cells/core.sp; unit fingers of 5 um x 0.7 um; the 24-finger device in halves of 12 on
    both sides of its partner (A B A), so each pair keeps a common centroid."""
    cols = []
    # x = -40: P6, mirror D40 into P6P
    cols.append(dict(name="EM40", q=6, wf=5.0, l=0.7,
                     halves=[(("VDDA", "INP", "SM401"), 12), (("D40", "T0", "SM401"), 5), (("VDDA", "INP", "SM401"), 12),
                             (("VDDA", "T22", "SM402"), 12), (("P6N", "INN", "SM402"), 5), (("VDDA", "T22", "SM402"), 12)],
                     pd=[("SM401", "UM401", 1.4), ("SM402", "UM402", 1.4)], tails=[("UM401", 2 * TAIL_N), ("UM402", 2 * TAIL_N)],
                     mirror=("D40", "P6P")))
    cols.append(dict(name="EM32", q=7, wf=5.0, l=0.7,
                     halves=[(("VDDA", "INP", "SM321"), 12), (("D32", "T0", "SM321"), 6), (("VDDA", "INP", "SM321"), 12),
                             (("VDDA", "T22", "SM322"), 12), (("P7N", "INN", "SM322"), 6), (("VDDA", "T22", "SM322"), 12)],
                     pd=[("SM321", "UM321", 1.4), ("SM322", "UM322", 1.4)], tails=[("UM321", 2 * TAIL_N), ("UM322", 2 * TAIL_N)],
                     mirror=("D32", "P7P")))
    cols.append(dict(name="EP160", q=7, wf=5.0, l=0.7,
                     halves=[(("P7P", "T22", "SP1601"), 6), (("P7N", "INP", "SP1601"), 4), (("P7P", "T22", "SP1601"), 6),
                             (("P7P", "INN", "SP1602"), 6), (("P7N", "T0", "SP1602"), 4), (("P7P", "INN", "SP1602"), 6)],
                     pd=[("SP1601", "UP1601", 0.7), ("SP1602", "UP1602", 0.7)], tails=[("UP1601", TAIL_N), ("UP1602", TAIL_N)],
                     mirror=None))
    cols.append(dict(name="EP168", q=0, wf=5.0, l=0.7,
                     halves=[(("VDDA", "T22", "SP1681"), 12), (("P0P", "INP", "SP1681"), 5), (("VDDA", "T22", "SP1681"), 12),
                             (("VDDA", "INN", "SP1682"), 12), (("D168", "T0", "SP1682"), 5), (("VDDA", "INN", "SP1682"), 12)],
                     pd=[("SP1681", "UP1681", 1.4), ("SP1682", "UP1682", 1.4)], tails=[("UP1681", 2 * TAIL_N), ("UP1682", 2 * TAIL_N)],
                     mirror=("D168", "P0N")))
    return {c["name"]: c for c in cols}


ENDS = end_columns()
# Column order: by fold, the end cells at the ends of their folds' runs (E168 at the left edge; E40, E32, E160 together).
ORDER = ([ENDS["EP168"], tap_column(0), tap_column(8), tap_column(16)]
         + [tap_column(k) for q in range(1, 6) for k in (q, q + 8, q + 16)]
         + [tap_column(6), tap_column(14), tap_column(22), ENDS["EM40"], ENDS["EM32"], ENDS["EP160"],
            tap_column(7), tap_column(15)])

# ------------------------------------------------------------------------------------------------------------
# Vertical plan
GAP = 0.6                       # active-to-active gap between half devices, everywhere in the pair row
Y_PTAP_PAIR = -1.3              # substrate tie under the pair row
Y_PD = -4.0                     # PD switches' active bottom (0.7 or 1.4 um tall)
# tail rows, top to bottom: (tail, part) of each; each tail in four rows, ordered 1 2 2 1 1 2 2 1 so the two tails of
# a column share a centroid
TAIL_PARTS = 4
TAIL_ROWS = [(0, 0), (1, 0), (1, 1), (0, 1), (0, 2), (1, 2), (1, 3), (0, 3)]
TAIL_PITCH = TAIL_W + 2.5       # active, gate bar and VB rail, tie, gaps
Y_T = [-9.5 - i * TAIL_PITCH for i in range(len(TAIL_ROWS))]   # tail rows' active bottoms
Y_MIR = Y_T[-1] - 12.0          # mirror PMOS active bottom (8 um fingers), n-well around
GATE_RAILS = [16.4, 17.3, 18.2, 19.1]
BUS0, BUS_PITCH = 21.0, 0.9
TRACKS = ["VSS", "INP", "INN"] + ["T%d" % i for i in range(23)] + ["PX", "PY", "VDDA", "MODEB"]
TY = {n: BUS0 + i * BUS_PITCH for i, n in enumerate(TRACKS)}
TY["VSS"] -= 0.6                # the two supply tracks are 1.2 um wide
TY["VDDA"] += 0.4
TY["MODEB"] += 0.8
TW = {"VSS": 1.2, "VDDA": 1.2}
Y_LOAD = TY["MODEB"] + 4.0      # loads' resistor bodies start here
Y_LAD = Y_MIR - 25.0                   # ladder strip (rppd along x, LAD_W wide), 9 um below the mirror strip



def col_rails(col):
    """M2 rail heights inside the pair row for the column's S/D nets (spread over the finger height)."""
    nets = []
    for (d, gt, s), nf in col["halves"]:
        for n in (s, d):
            if n not in nets:
                nets.append(n)
    top_ = col["wf"] - 0.5
    pitch = min(1.6, (top_ - 0.5) / max(1, len(nets) - 1))
    return {n: 0.5 + i * pitch for i, n in enumerate(nets)}


class Straps:
    """Unique x positions for the M3 verticals inside one column."""

    def __init__(self, x0, x1):
        self.x, self.x1 = x0 + 0.5, x1 - 0.3

    def take(self):
        x = self.x
        self.x += 0.9
        if self.x > self.x1 + 0.9:
            raise SystemExit("core.py: a column ran out of room for its verticals")
        return x


def m3_drop(x, y_rail, y_track):
    """An M3 vertical from an M2 rail at y_rail (via2) to an M4 bus track at y_track (via3)."""
    vline("m3", x, min(y_rail, y_track) - 0.2, max(y_rail, y_track) + 0.2)
    via(2, x, y_rail)
    via(3, x, y_track)


def draw_pair_row():
    x = 0.0
    cols = []
    dummies = []
    prev_wf = None
    first = True
    for col in ORDER:
        # a 15 um dummy where a tap column meets an end column, and at both ends of the row
        if first or (prev_wf is not None and prev_wf != col["wf"]):
            dummies.append(Mos("nmos", x, 0.0, 4, 15.0, 0.7, "VSS", "VSS", "VSS"))
            x = dummies[-1].x1 + GAP - 0.07
        first = False
        cx0 = x
        devs = []
        for (d, gt, s), nf in col["halves"]:
            m = Mos("nmos", x, 0.0, nf, col["wf"], col["l"], d, gt, s)
            devs.append(m)
            x = m.x1 + GAP - 0.07
        col["devs"], col["x0"], col["x1"] = devs, cx0 - 0.3, devs[-1].x1 + 0.3
        # the column is as wide as its widest tail row (half a tail; 4.38 um a 4 um finger) and its verticals need
        tail_w = -(-max(u for _, u in col["tails"]) // TAIL_PARTS) * (TAIL_L + 0.38) + 0.3 + 1.2
        if col["x1"] - col["x0"] < tail_w:
            col["x1"] = col["x0"] + tail_w
            x = col["x1"] + GAP - 0.3
        cols.append(col)
        prev_wf = col["wf"]
    dummies.append(Mos("nmos", x, 0.0, 4, 15.0, 0.7, "VSS", "VSS", "VSS"))
    return cols, dummies



def tie_dummy(m, y_tie_top, side):
    """A dummy: every strip down to the tie, and its gate bar around the outer side ('l' or 'r') to the tie too."""
    m.strips_down(y_tie_top, {"VSS"})
    if side == "l":
        box("m1", m.x0 - 0.45, m.y1 + 0.2, m.gx1, m.y1 + 0.46)
        box("m1", m.x0 - 0.45, y_tie_top - 0.1, m.x0 - 0.15, m.y1 + 0.46)
    elif side == "r":
        box("m1", m.gx0, m.y1 + 0.2, m.x1 + 0.45, m.y1 + 0.46)
        box("m1", m.x1 + 0.15, y_tie_top - 0.1, m.x1 + 0.45, m.y1 + 0.46)
    else:  # between columns: gate bar to the middle strip through M2
        xs = m.strip_x(len(m.strips) // 2)
        via_gate(xs, m.gy)
        vline("m2", xs, m.y0 + 0.5, m.gy)
        via(1, xs, m.y0 + 0.5)


def nwell_box(x0, y0, x1, y1):
    box("nwell", x0, y0, x1, y1)


def ntap(x, y):
    """N-well tie: the kit's ntap1, 1 um x 1 um (NBL.a), M1 on top; returns its centre."""
    pcell("ntap1", x, y, w="1u", l="1u")
    return x + 0.5, y + 0.5


def draw_mirror(col, xa):
    """PMOS mirror of an end cell (w = 8 um, l = 1 um each): diode at xa, output 4 um to its right, n-well tie beside."""
    dn, pn = col["mirror"]
    y = Y_MIR
    dio = Mos("pmos", xa, y, 1, 8.0, 1.0, dn, dn, "VDDA")
    out = Mos("pmos", xa + 4.0, y, 1, 8.0, 1.0, pn, dn, "VDDA")
    tx, ty = ntap(xa + 7.5, y + 1.5)
    nwell_box(xa - 1.0, y - 1.0, xa + 9.5, y + 9.5)
    xdn, xpn, xvd = col["mir_x"]
    # sources and the tie on a VDDA rail at y + 2
    y_vd = y + 2.0
    for m in (dio, out):
        via(1, m.strip_x(0), y_vd)
    via(1, tx, y_vd)
    hline("m2", min(xa, xdn, xpn, xvd) - 0.3, max(tx, xvd) + 0.3, y_vd)
    # diode drain and both gates on dn
    via(1, dio.strip_x(1), y + 4.0)
    hline("m2", min(dio.strip_x(1), xdn) - 0.2, max(dio.strip_x(1), xdn) + 0.2, y + 4.0)
    via_gate(dio.gx0 + 0.13, dio.gy)
    via_gate(out.gx0 + 0.13, out.gy)
    hline("m2", min(dio.gx0, xdn) - 0.2, max(out.gx1, xdn) + 0.2, dio.gy)
    # output drain to pn
    via(1, out.strip_x(1), y + 6.0)
    hline("m2", min(out.strip_x(1), xpn) - 0.2, max(out.strip_x(1), xpn) + 0.2, y + 6.0)
    return y_vd, y + 4.0, dio.gy, y + 6.0


def main():
    cols, dummies = draw_pair_row()
    ax0 = dummies[0].x0 - 8.0
    ax1 = max(dummies[-1].x1, cols[-1]["x1"]) + 8.0
    ptap_bar(ax0, ax1, Y_PTAP_PAIR)
    for i, dm in enumerate(dummies):
        tie_dummy(dm, Y_PTAP_PAIR + 0.5, "l" if i == 0 else ("r" if i == len(dummies) - 1 else "m"))

    # ---- the bus: M4 tracks; the P pairs are local to each fold's run of columns
    groups = {}
    for col in cols:
        groups.setdefault(col["q"], []).append(col)
    for n in TRACKS:
        if n in ("PX", "PY"):
            continue
        hline("m4", ax0, ax1, TY[n], TW.get(n, 0.4))
    for q, gc in groups.items():
        gx0, gx1 = min(c["x0"] for c in gc), max(c["x1"] for c in gc)
        hline("m4", gx0 + 0.3, gx1 - 0.3, TY["PX"])
        hline("m4", gx0 + 0.3, gx1 - 0.3, TY["PY"])
        label("P%dP" % q, "m4", gx0 + 1.0, TY["PX"])
        label("P%dN" % q, "m4", gx0 + 1.0, TY["PY"])

    def bus_y(net):
        if len(net) == 3 and net[0] == "P" and net[1].isdigit():
            return TY["PX"] if net.endswith("P") else TY["PY"]
        return TY.get(net)

    # ---- per column: rails, gates, verticals to the bus, PD switches, mirrors
    for col in cols:
        st = Straps(col["x0"], col["x1"])
        col["st"] = st
        rails = col_rails(col)
        gnets = []
        for m in col["devs"]:
            if m.gnet not in gnets:
                gnets.append(m.gnet)
        grail = {n: GATE_RAILS[i] for i, n in enumerate(gnets)}
        for n, y in list(rails.items()) + list(grail.items()):
            hline("m2", col["x0"] + 0.3, col["x1"] - 0.3, y)
        for m in col["devs"]:
            m.to_rails(rails)
            m.gate_up(grail[m.gnet])
        for n, y in list(grail.items()) + [(n, y) for n, y in rails.items() if bus_y(n) is not None]:
            m3_drop(st.take(), y, bus_y(n))
        # PD switches: drain strip up to the pair's source rail, source strip down to the tail rail, gate on PDB
        col["tail_x"], col["pdsw"] = {}, []
        for (src, tail, w) in col["pd"]:
            xs = st.take()
            st.take()           # the switch's tail-side strip sits 0.51 um to the right: keep its vertical clear
            sw = Mos("nmos", xs - 0.15, Y_PD, 1, w, 0.13, src, "PDB", tail)
            sd, ss = sw.strips[1], sw.strips[0]
            box("m1", sd.left, Y_PD - 0.7, sd.right, Y_PD + 0.1)
            via(1, sd.center().x, Y_PD - 0.5)
            via(2, sd.center().x, Y_PD - 0.5)
            box("m1", ss.left, Y_PD - 1.5, ss.right, Y_PD + 0.1)
            via(1, ss.center().x, Y_PD - 1.3)
            via(2, ss.center().x, Y_PD - 1.3)
            via_gate((sw.gx0 + sw.gx1) / 2, sw.gy)
            vline("m3", sd.center().x, Y_PD - 0.7, rails[src] + 0.2)
            via(2, sd.center().x, rails[src])
            col["tail_x"][tail] = ss.center().x
            col["pdsw"].append(sw)
        # the column's substrate ties to the VSS track
        col["vss_x"] = st.take()
        if col["mirror"]:
            col["mir_x"] = (st.take(), st.take(), st.take())
            y_vd, y_dn, y_g, y_pn = draw_mirror(col, col["x0"] + 2.0)
            xdn, xpn, xvd = col["mir_x"]
            dn, pn = col["mirror"]
            vline("m3", xdn, y_dn - 0.2, rails[dn] + 0.2)
            via(2, xdn, rails[dn]); via(2, xdn, y_g); via(2, xdn, y_dn)
            m3_drop(xpn, y_pn, bus_y(pn))
            m3_drop(xvd, y_vd, TY["VDDA"])
    # PDB: switches of 0.7 and 1.4 um have their gate bars at two heights, one M2 rail each
    pdb_rails = sorted({round(sw.gy, 3) for col in cols for sw in col["pdsw"]})
    for y in pdb_rails:
        hline("m2", ax0, ax1, y)

    # ---- tails: each tail in four finger rows (w = 1 um, l = 4 um a finger: the bias unit's width, so the narrow-
    # width effect is the unit's), rows ordered tail 1, 2, 2, 1, 1, 2, 2, 1; gates on VB rails, sources to a tie under
    # each row, drains on the column's rail of that tail
    vb_rails = []
    tie_y = [Y_PTAP_PAIR + 0.25]
    for r, yt in enumerate(Y_T):
        ti, half = TAIL_ROWS[r]
        ptap_bar(ax0, ax1, yt - 1.1)
        tie_y.append(yt - 0.85)
        dl = Mos("nmos", ax0 + 1.5, yt, 2, TAIL_W, TAIL_L, "VSS", "VSS", "VSS")
        tie_dummy(dl, yt - 0.6, "l")
        for col in cols:
            tail, units = col["tails"][ti]
            n = units // TAIL_PARTS + (1 if half < units % TAIL_PARTS else 0)
            t = Mos("nmos", col["x0"] + 0.6, yt, n, TAIL_W, TAIL_L, tail, "VB", "VSS")
            if t.x1 > col["x1"] - 0.3:
                raise SystemExit("core.py: tail row of %s is wider than its column" % col["name"])
            t.strips_down(yt - 0.6, {"VSS"})
            y_mid = yt + TAIL_W / 2
            for i, s_ in enumerate(t.strips):
                if t.net(i) == tail:
                    via(1, s_.center().x, y_mid)
            hline("m2", col["x0"] + 0.3, col["x1"] - 0.3, y_mid)
            xt = col["tail_x"][tail]
            vline("m3", xt, y_mid - 0.2, Y_PD - 1.1)
            via(2, xt, y_mid)
            via_gate((t.gx0 + t.gx1) / 2, t.gy)
            vb_y = t.gy
        dr = Mos("nmos", cols[-1]["x1"] + 1.0, yt, 2, TAIL_W, TAIL_L, "VSS", "VSS", "VSS")
        tie_dummy(dr, yt - 0.6, "r")
        vb_rails.append(vb_y)
        hline("m2", ax0 + 0.5, ax1 - 0.5, vb_y)
    # ---- column VSS verticals: every tie bar to the VSS track
    for col in cols:
        x = col["vss_x"]
        vline("m3", x, min(tie_y) - 0.2, TY["VSS"] + 0.2)
        for y in tie_y:
            stack(1, 3, x, y)
        via(3, x, TY["VSS"])
    # ---- VB and PDB rails joined at the left edge, labelled there; PDB goes on down to the REFB switch
    x_pdb, x_vb = ax0 + 1.0, ax0 + 2.4
    vline("m3", x_vb, min(vb_rails) - 0.2, max(vb_rails) + 0.2)
    for y in vb_rails:
        via(2, x_vb, y)
    label("VB", "m3", x_vb, (vb_rails[0] + vb_rails[1]) / 2)
    for y in pdb_rails:
        via(2, x_pdb, y)
    label("PDB", "m3", x_pdb, max(pdb_rails) + 0.8)
    for n in ("INP", "INN", "VSS", "VDDA", "MODEB"):
        label(n, "m4", ax0 + 0.6, TY[n])
    y_pdb_ladder = draw_ladder(ax0 + 6.0, Y_LAD, x_pdb)
    vline("m3", x_pdb, y_pdb_ladder - 0.2, max(pdb_rails) + 1.0)
    for q, gc in groups.items():
        draw_loads(q, min(c["x0"] for c in gc) + 2.0)
    # ---- supplies on TopMetal1 (0.018 ohm a square against M4's 0.088): VSS over the tail rows, joined to every
    # column's VSS vertical at each tie bar it can reach; VDDA over the loads, joined to the VDDA track and the loads'
    # VDDA drops. Each strap is about 30 um wide: under 1 ohm from end to end.
    # (TopMetal1 wider than 30 um needs slits: each supply is two straps of at most 16 um with a 2 um gap)
    y_vss0, y_vss1 = min(tie_y) - 1.0, Y_PTAP_PAIR + 0.5
    y_mid = (y_vss0 + y_vss1) / 2
    box("tm1", ax0, y_vss0, ax1, y_mid - 1.0)
    box("tm1", ax0, y_mid + 1.0, ax1, y_vss1)
    n_vss = 0
    for col in cols:
        for y in tie_y[1:]:
            if abs(y - y_mid) > 1.7:        # TopMetal1 encloses TopVia1 by 0.42 um: none in or beside the gap
                n_vss += tm1_stack(3, col["vss_x"], y)
    y_vd0 = TY["VDDA"] - 1.0
    y_vd1 = TY["MODEB"] + 9.0 + 30.0
    y_mid = (y_vd0 + y_vd1) / 2
    box("tm1", ax0, y_vd0, ax1, y_mid - 1.0)
    box("tm1", ax0, y_mid + 1.0, ax1, y_vd1)
    n_vdd = 0
    x = ax0 + 3.0
    while x < ax1 - 3.0:
        n_vdd += tm1_stack(4, x, TY["VDDA"])
        x += 20.0
    for (lx, ly1, ly2) in list(M5_LINES):
        if abs(ly1 - (TY["VDDA"] - 0.2)) < 1e-6 and ly2 > TY["VDDA"] + 5.0:     # a load group's VDDA drop
            for y in (ly1 + 1.5, ly2 - 1.5):
                box("m5", lx - 0.31, y - 0.31, lx + 0.31, y + 0.31)
                box("tv1", lx - 0.21, y - 0.21, lx + 0.21, y + 0.21)
                n_vdd += 1
    if n_vss < len(cols) or n_vdd < 40:
        raise SystemExit("core.py: too few supply stacks (VSS %d, VDDA %d)" % (n_vss, n_vdd))
    return (ax0, ax1)


SEG = 16.82                     # ladder segment pitch (the taps' M5 lines keep their places along the array)
LAD_W, LAD_L = 16.0, 15.0       # ladder segment: rppd w = 16 um l = 15 um (cells/ladder.sp), centred in its pitch
LAD_L_END = {1: 13.3, 22: 13.2}  # the end segments R0 and R21 (strip places 1 and 22), shorter: cells/ladder.sp
LAD_LINK = (0.5, 4.0)           # M1 link between neighbouring heads, its bottom and top above the strip's bottom


def rseg(xo, yo, length=LAD_L):
    """One ladder segment, rppd w = LAD_W l = length turned to run along x, its body's middle at xo - 7.5 (the middle
    of its pitch); returns its (left head, right head) M1 boxes as the PCell draws them."""
    heads, _, _ = pcell("rppd", xo - (15.0 - length) / 2, yo, rot=90, w="%gu" % LAD_W, l="%gu" % length)
    if len(heads) != 2:
        raise SystemExit("core.py: the rppd PCell drew %d M1 heads, not 2" % len(heads))
    return heads[0], heads[1]


def draw_ladder(x_start, yo, x_pdb):
    """The ladder strip: REFB switch, dummy, R0..R21, dummy, REFT switch. Taps from the top side on M5."""
    # REFB switch: 16 fingers of 10 um, l = 0.2 um, a substrate tie under it (LU.b) joined to the tail ties' VSS
    mb = Mos("nmos", x_start, yo - 3.0, 16, 10.0, 0.2, "T0", "PDB", "REFB")
    x_vss = x_pdb + 2.8
    ptap_bar(x_vss - 0.5, mb.x1, yo - 4.2)
    stack(1, 3, x_vss, yo - 3.95)
    vline("m3", x_vss, yo - 4.15, Y_T[-1] - 0.65)
    stack(1, 3, x_vss, Y_T[-1] - 0.85)
    y_d, y_s = yo + 2.6, yo - 1.5
    mb.to_rails({"T0": y_d, "REFB": y_s})
    hline("m2", mb.x0, mb.x1, y_s)
    label("REFB", "m2", mb.x0 + 0.5, y_s)
    via_gate(mb.gx0 + 0.13, mb.gy)
    hline("m2", x_pdb - 0.2, mb.gx0 + 0.33, mb.gy)
    via(2, x_pdb, mb.gy)
    # segments: dummy, 22 resistors, dummy
    x = mb.x1 + 1.0 + 15.61
    heads = []
    for i in range(24):
        heads.append(rseg(x + i * SEG, yo, LAD_L_END.get(i, LAD_L)))
    joints = []                 # joint k (tap Tk) = right head of segment k (k = 0 .. 22: segment 0 is the dummy)
    for k in range(23):
        r = heads[k][1]
        l_ = heads[k + 1][0]
        box("m1", r.left, yo + LAD_LINK[0], l_.right, yo + LAD_LINK[1])
        joints.append(round((r.left + l_.right) / 2 / (2 * SNAP)) * 2 * SNAP)   # on the 10 nm grid: vias centred on it keep their width
    # dummies: the free head tied to the joint beside it on M2 at yo + 1
    for (hd, xj) in ((heads[0][0], joints[0]), (heads[23][1], joints[22])):
        xh = hd.center().x
        via(1, xh, yo + 1.0)
        via(1, xj, yo + 1.0)
        hline("m2", min(xh, xj), max(xh, xj), yo + 1.0)
    # the REFB switch's drain rail to T0
    hline("m2", mb.x0, joints[0], y_d)
    via(1, joints[0], y_d)
    # taps to the bus, all from the top side
    for k, xj in enumerate(joints):
        stack(1, 5, xj, yo + 3.6)
        vline("m5", xj, yo + 3.4, TY["T%d" % k] + 0.2)
        via(4, xj, TY["T%d" % k])
    # coarse-reference straps below: RiP = T(2+2i), RiN = T(20-2i), rppd w = 2 um l = 1 um each
    for t in range(2, 21, 2):
        xj = joints[t]
        i_p, i_n = (t - 2) // 2, (20 - t) // 2
        box("m1", xj - 0.2, yo - 2.3, xj + 0.2, yo + 0.5)
        box("m1", xj - 2.4, yo - 2.3, xj + 2.4, yo - 2.0)
        for xs, name in ((xj - 2.6, "R%dP" % i_p), (xj + 0.6, "R%dN" % i_n)):
            pcell("rppd", xs, yo - 3.5, w="2u", l="1u")
            box("m1", xs + 0.02, yo - 2.37, xs + 1.98, yo - 2.07)
            via(1, xs + 1.0, yo - 3.78)
            label(name, "m2", xs + 1.0, yo - 3.78)
    # REFT switch: PMOS 16 fingers of 10 um, l = 0.13 um, in its n-well with a tie to VDDA (M5 up to the track)
    xt = heads[23][1].right + 1.5
    mt = Mos("pmos", xt, yo - 3.0, 16, 10.0, 0.13, "T22", "PD", "REFT")
    mt.to_rails({"T22": y_d, "REFT": y_s})
    hline("m2", mt.x0, mt.x1, y_s)
    label("REFT", "m2", mt.x1 - 0.5, y_s)
    hline("m2", joints[22], mt.x1, y_d)
    via(1, joints[22], y_d)
    via_gate(mt.gx1 - 0.13, mt.gy)
    label("PD", "m2", mt.gx1 - 0.13, mt.gy)
    nx, ny = ntap(mt.x1 + 1.0, yo + 1.5)
    nwell_box(mt.x0 - 0.6, yo - 3.6, mt.x1 + 2.6, yo + 7.9)
    stack(1, 5, nx, ny)
    vline("m5", nx, ny - 0.2, TY["VDDA"] + 0.2)
    via(4, nx, TY["VDDA"])
    return mb.gy


def draw_loads(q, x0):
    """Loads of PqP and PqN: eight rppd bodies of 8 um x 26 um, interleaved P N N P P N N P (the upper and lower halves
    of each 1.71 kohm load, then the two halves of each Doppler resistor), and the two Doppler-short PMOS switches."""
    yb = TY["MODEB"] + 9.0
    P, N = "P%dP" % q, "P%dN" % q
    HP, HN, LP, LN, MP, MN = ["X%d%s" % (q, s) for s in ("HP", "HN", "LP", "LN", "MP", "MN")]
    # (bottom net, top net) of each body, left to right
    bodies = [(P, LP), (N, LN), (HN, LN), (HP, LP), (HP, MP), (HN, MN), ("VDDA", MN), ("VDDA", MP)]
    rb = {P: yb - 1.0, N: yb - 1.8, HP: yb - 2.6, HN: yb - 3.4, "VDDA": yb - 4.2}
    rt = {LP: yb + 27.2, LN: yb + 28.0, MP: yb + 28.8, MN: yb + 29.6}
    xs = []
    for i, (nb, nt) in enumerate(bodies):
        x = x0 + i * 9.0
        pcell("rppd", x, yb, w="8u", l="26u")
        xc = x + 4.0
        box("m1", xc - 0.2, rb[nb], xc + 0.2, yb - 0.13)
        via(1, xc, rb[nb])
        box("m1", xc - 0.2, yb + 26.13, xc + 0.2, rt[nt])
        via(1, xc, rt[nt])
        xs.append(xc)
    # switches: D = H, S = VDDA, gate MODEB, in one n-well with a tie
    xw = x0 + 8 * 9.0 + 1.0
    sws = []
    for j, h in enumerate((HP, HN)):
        sw = Mos("pmos", xw + j * 2.0, yb, 1, 20.0, 0.13, h, "MODEB", "VDDA")
        for k, st_ in enumerate(sw.strips):
            n = sw.net(k)
            box("m1", st_.left, rb[n] - 0.1, st_.right, yb + 0.1)
            via(1, st_.center().x, rb[n])
        via_gate((sw.gx0 + sw.gx1) / 2, sw.gy)
        sws.append(sw)
    nx, ny = ntap(xw + 4.5, yb + 8.0)
    stack(1, 3, nx, ny)
    vline("m3", nx, rb["VDDA"] - 0.2, ny)
    via(2, nx, rb["VDDA"])
    nwell_box(xw - 1.0, yb - 1.0, xw + 6.5, yb + 21.0)
    xr = xw + 7.0
    for n, y in list(rb.items()) + list(rt.items()):
        hline("m2", x0 + 3.5, {HP: xw + 3.0, HN: xw + 3.0, "VDDA": xr + 3.2}.get(n, x0 + 8 * 9.0 - 4.5), y)
    # MODEB: the two gates on an M2 rail, then down on M5 to the MODEB track
    ygate = sws[0].gy
    hline("m2", sws[0].gx0 - 0.2, xr + 4.7, ygate)
    # drops on M5 from the group's rails to the bus: P, N, VDDA, MODEB
    drops = [(P, rb[P], xr, TY["PX"]), (N, rb[N], xr + 1.5, TY["PY"]),
             ("VDDA", rb["VDDA"], xr + 3.0, TY["VDDA"]), ("MODEB", ygate, xr + 4.5, TY["MODEB"])]
    for n, y, x, yt in drops:
        if n in (P, N):
            hline("m2", x0 + 3.5, x + 0.2, y)
        stack(2, 5, x, y)
        vline("m5", x, yt - 0.2, y + 0.2)
        via(4, x, yt)


try:
    main()
except SystemExit as e:
    print(e)
    os._exit(1)
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print("core.py: wrote", OUT)
if PNG:
    # a small picture of the whole core for doc/ (generated by this script; layers as the kit's .lyp draws them)
    lv = pya.LayoutView()
    lv.load_layout(OUT, True)
    lv.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    lv.max_hier()
    lv.zoom_fit()
    lv.save_image(PNG, 1600, 260)
    print("core.py: wrote", PNG)
