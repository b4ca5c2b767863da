#-------------------------------------------------------------------------------
# xsense.py  drawn cross-current sense of pommel-drive
#-------------------------------------------------------------------------------
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db
import draw
from draw import (g, rect, cuts, via, stack, pcell, tap, ring, label, strip, bar_y, gate_stack, tab,
                  place_mos as draw_mos, place_res as draw_res, start, finish)

#---- devices (sizes of spice/xsense.spice) -------------------------------------
# Lower row, gates up to the channel. The NMOS and XMc (in the kit's isolated p-well) come
# first, then three PMOS wells (the balance OTA's tail and mirror on vbuf, the pairs on ta and ot).
# name    d       g       s       b       w    l     ng
NMOS = [
    ("Mo3",  "o1",   "o1",   "vss",  "vss",  4,   2,    1),
    ("Mo4",  "cg",   "o1",   "vss",  "vss",  4,   2,    1),
    ("Mna",  "qa",   "qa",   "vss",  "vss",  4,   2,    1),
    ("Mnb",  "qb",   "qb",   "vss",  "vss",  4,   2,    1),
    ("Mna2", "pm",   "qa",   "vss",  "vss",  4,   2,    1),
    ("Mnbo", "xk",   "qb",   "vss",  "vss",  4,   2,    1),
    ("Msf",  "vfr",  "holdb", "vf",  "vss",  1,   0.45, 1),
    ("Msp",  "vref", "goodb", "vf",  "vss",  1,   0.45, 1),
    ("Mt2",  "testb", "test", "vss", "vss",  1,   0.45, 1),
    ("Mh2",  "holdb", "hold", "vss", "vss",  1,   0.45, 1),
    ("Mg2",  "goodb", "good", "vss", "vss",  1,   0.45, 1),
]
MC = ("Mc",  "pdn",  "cg",   "isns", "isns", 100, 0.45, 10)
PMOS_LOW = [
    ("Mta",  "ta",   "bsw",  "vbuf", "vbuf", 2.2, 2,    1),
    ("Mpm",  "pm",   "pm",   "vbuf", "vbuf", 4,   4,    1),
    ("Mpo",  "xk",   "pm",   "vbuf", "vbuf", 4,   4,    1),
    ("Mo1",  "o1",   "out",  "ot",   "ot",   10,  1,    1),
    ("Mo2",  "cg",   "isns", "ot",   "ot",   10,  1,    1),
]
# The balance pair: 10 um fingers, ABBA in pairs on a common source ta, a dummy at each end.
PAIR = {"A": ("Mq1", "qa", "vf"), "B": ("Mq2", "qb", "vref")}
PAIR_ORDER = "ABBA"
PAIR_WF, PAIR_L = 10.0, 1.0

# Upper row, gates down to the channel, one n-well on vbuf.
PMOS = [
    ("Mp0",  "ib",   "ib",   "vbuf", "vbuf", 10,  2,    1),
    ("Mpa",  "ib",   "hold", "bsw",  "vbuf", 2,   0.4,  1),
    ("Mhs",  "bsw",  "holdb", "vbuf", "vbuf", 2,  0.4,  1),
    ("Mot",  "ot",   "bsw",  "vbuf", "vbuf", 5,   2,    1),
    ("Msw",  "itest", "testb", "tp", "vbuf", 10,  0.4,  1),
    ("Mt1",  "testb", "test", "vbuf", "vbuf", 2,  0.4,  1),
    ("Mh1",  "holdb", "hold", "vbuf", "vbuf", 2,  0.4,  1),
    ("Mg1",  "goodb", "good", "vbuf", "vbuf", 2,  0.4,  1),
]
# The clip source and the reference unit: one strip of 5.625 um fingers, sources on vbuf.
# name    d       g      w      fingers
LIMIT = [
    ("Mpr",  "vref", "ib",   5.625, 1),
    ("Mlim", "s",    "bsw",  56.25, 10),
]
LIMIT_L = 2.0
# The sense diode and its copies: one strip of 2 um fingers on the common source s, each
# device in pairs that share a drain, laid out as a palindrome so that every centroid is
# the strip's. A device with an odd finger count puts its last finger at a strip end.
# name    d       w
SENSE = [
    ("Mpd",  "pdn",  40),
    ("Mpf",  "v1",   10),
    ("Mpt",  "tp",   8),
]
SENSE_GATE, SENSE_WF, SENSE_L = "pdn", 2.0, 2.0

# Passives. Rsen and Rref are two straight segments each, interleaved D A B B A D.
R_SENSE = (("Rsen", "v1"), ("Rref", "vref"))
R_SENSE_W, R_SENSE_L = 1.0, 56.5
RF = ("Rf", "v1", "vfr", 0.5, 4700.0)
CF = ("Cf", "vf", 80.0, 80.0)          # drawn as two MIMs, since the kit allows 5625 um^2 a MIM
CCG = ("Ccg", "cg", 12.0, 12.0)

ly, top = start("xsense")

#---- floor plan (um) ------------------------------------------------------------
RING_W = 0.7
X_JOIN = 2.0                           # junction columns, left of the rows
Y_N = 6.0                              # bottom of the lower row's actives
LOW_WF = max([w / ng for *_, w, l, ng in NMOS + [MC] + PMOS_LOW] + [PAIR_WF])
UP_WF = max([w / ng for *_, w, l, ng in PMOS] + [LIMIT[1][3] / LIMIT[1][4], SENSE_WF])
Y_CH = Y_N + LOW_WF + 1.0              # first channel track
GATE_EXT = 1.1
NW = 1.05                              # isolbox wall
terminals = []                         # (side, net, x, y of the pad's channel end)


def drop(side, items):
    for net, x, y in items:
        terminals.append((side, net, x, y))


def place_mos(side, kind, x, y0, wf, l, ng, d, gate, s, body, tie_y):
    t = {"n": [], "p": []}
    end = draw_mos(t, kind, x, y0, wf, l, ng, d, gate, s, body, side == "n", tie_y, GATE_EXT)
    drop(side, t[side])
    return end


def place_strip(side, kind, x, y0, wf, l, cols, gates, body, tie_y):
    """A strip with every column tabbed to its track and one gate stack a gate run."""
    bar_up = side == "n"
    colx, bars = strip(kind, x, y0, wf, l, cols, gates, bar_up)
    pad = (y0 + wf - 0.7, y0 + wf - 0.15) if bar_up else (y0 + 0.15, y0 + 0.7)
    for k, net in enumerate(cols):
        tab(colx[k], *pad)
        terminals.append((side, net, colx[k], pad[0] if bar_up else pad[1]))
        if net == body:
            rect("Metal1", colx[k] - 0.145, min(tie_y, y0 + wf), colx[k] + 0.145, max(tie_y, y0))
    b1, b2 = bar_y(y0, wf, bar_up)
    for net, xa, xb, k, j in bars:
        if net == cols[k] and net == cols[j + 1]:
            continue                   # a dummy, tied by strip
        gx = x + 0.34 + (0.38 + l) * ((k + j) // 2) + l / 2
        gate_stack(gx, y0, wf, bar_up, "Metal3")
        terminals.append((side, net, gx, b1 if bar_up else b2))
    return x + 0.3 + len(gates) * (0.38 + l)


def sense_columns():
    """Columns and gates of the sense strip from the SENSE table."""
    fingers = {name: round(w / SENSE_WF) for name, d, w in SENSE}
    drain = {name: d for name, d, w in SENSE}
    pairs = {name: n // 2 for name, n in fingers.items()}
    singles = [name for name, n in fingers.items() if n % 2]
    assert len(singles) <= 2, "at most two odd finger counts fit the strip ends"
    # half of each device's pairs, spread evenly along one half of the palindrome
    half = []
    for name, n in sorted(pairs.items(), key=lambda item: -item[1]):
        assert n % 2 == 0, f"{name}: an odd number of finger pairs breaks the palindrome"
        for i in range(n // 2):
            half.append(((i + 0.5) / (n // 2), name))
    half = [name for _, name in sorted(half)]
    order = half + half[::-1]
    if len(singles) == 2:
        d = drain[singles[1]]
        cols, gates = [d, d, "s"], [d, SENSE_GATE]
    else:
        cols, gates = ["s", "s"], ["s"]
    for name in order:
        cols += [drain[name], "s"]
        gates += [SENSE_GATE] * 2
    if singles:
        d = drain[singles[0]]
        cols += [d, d]
        gates += [SENSE_GATE, d]
    else:
        cols.append("s")
        gates.append("s")
    return cols, gates


def limit_columns():
    (_, dr, gr, wr, nr), (_, dl, gl, wl, nl) = LIMIT
    assert nr == 1 and abs(wl / nl - wr) < 1e-6, "the reference is one unit of the clip source"
    cols, gates = [dr, dr, "vbuf"], [dr, gr]
    for i in range(nl // 2):
        cols += [dl, "vbuf"]
        gates += [gl, gl]
    return cols + ["vbuf"], gates + ["vbuf"]


def pair_columns():
    cols, gates = ["ta", "ta"], ["ta"]
    for u in PAIR_ORDER:
        name, d, gate = PAIR[u]
        cols += [d, "ta"]
        gates += [gate] * 2
    return cols + ["ta"], gates + ["ta"]


PAIR_COLS = pair_columns()
LIMIT_COLS = limit_columns()
SENSE_COLS = sense_columns()
lower_nets = {n for m in NMOS + [MC] + PMOS_LOW for n in m[1:4]} | set(sum(PAIR_COLS, []))
upper_nets = {n for m in PMOS for n in m[1:4]} | set(sum(LIMIT_COLS, [])) | set(sum(SENSE_COLS, []))
# The logic lines keep to the end of each band and of the columns: beside pdn the test track
# took its fall at a load reversal (design review R4).
LOGIC = ("test", "testb", "hold", "holdb", "good", "goodb")
joined = draw.track_order(lower_nets & upper_nets, LOGIC)
X_ROW = X_JOIN + 0.6 * len(joined) + 1.5


def side_of(net):
    return "n" if net in lower_nets else "p"


#---- lower row ----------------------------------------------------------------------
# NMOS with their substrate strip, tied to the ring on the left
x = X_ROW
for name, d, gate, s, body, w, l, ng in NMOS:
    x = place_mos("n", "nmosHV", x, Y_N, w / ng, l, ng, d, gate, s, body, Y_N - 1.0) + 1.2
tap(X_ROW - 0.5, Y_N - 2.0, x - 1.2, Y_N - 1.0, True)
rect("Metal1", RING_W, Y_N - 2.0, X_ROW - 0.5, Y_N - 1.0)

# XMc in the kit's isolated p-well, its body tap below the strip
name, d, gate, s, body, w, l, ng = MC
x += 1.8
wf = w / ng
active_w = 0.3 + ng * (0.38 + l)
inner_w = 0.9 + active_w + GATE_EXT + 0.6
inner_h = 3.0 + wf + 1.3
iso = (x, Y_N - 3.0 - NW, x + inner_w + 2 * NW, Y_N + wf + 1.3 + NW)
pcell("isolbox", iso[0] + NW, iso[1] + NW, l=f"{inner_w + 2 * NW:.3f}u", w=f"{inner_h + 2 * NW:.3f}u",
      cont_ring="O")
x0 = x + NW + 0.9
place_mos("n", "nmosHV", x0, Y_N, wf, l, ng, d, gate, s, body, Y_N - 1.3)
tap(x0, Y_N - 2.1, x0 + active_w, Y_N - 1.3, True)
x = iso[2] + 3.0

# PMOS wells of the lower row: each well's tap below its devices
wells = []
for name, d, gate, s, body, w, l, ng in PMOS_LOW:
    if wells and wells[-1][0] != body:
        x += 3.0
    if not wells or wells[-1][0] != body:
        wells.append([body, x, x, 0.0])
    x = place_mos("n", "pmosHV", x, Y_N, w / ng, l, ng, d, gate, s, body, Y_N - 1.0)
    wells[-1][2], wells[-1][3] = x, max(wells[-1][3], w / ng)
    x += 1.2
x += 3.0
wells.append(["ta", x, 0.0, PAIR_WF])
x = place_strip("n", "pmosHV", x, Y_N, PAIR_WF, PAIR_L, *PAIR_COLS, "ta", Y_N - 1.0)
wells[-1][2] = x
for body, x1, x2, top_wf in wells:
    rect("NWell", x1 - 0.62, Y_N - 2.4, x2 + 0.62, Y_N + top_wf + 1.2)
    tap(x1, Y_N - 2.0, x2, Y_N - 1.0, False)
x_low_end = x

# isolbox wall to the vbuf well's tap
vbuf_well = next(w_ for w_ in wells if w_[0] == "vbuf")
rect("Metal1", iso[2] - 0.6, Y_N - 1.75, vbuf_well[1], Y_N - 1.25)

#---- channel tracks ---------------------------------------------------------------
lower, upper = draw.track_order(lower_nets, LOGIC), draw.track_order(upper_nets, LOGIC)
y_track = {("n", net): Y_CH + 0.6 * i for i, net in enumerate(lower)}
Y_CH_UP = Y_CH + 0.6 * len(lower) + 0.6
y_track.update({("p", net): Y_CH_UP + 0.6 * i for i, net in enumerate(upper)})
Y_P = Y_CH_UP + 0.6 * len(upper) + 1.6 + UP_WF   # top of the upper row's actives

#---- upper row --------------------------------------------------------------------
x = X_ROW
for name, d, gate, s, body, w, l, ng in PMOS:
    x = place_mos("p", "pmosHV", x, Y_P - w / ng, w / ng, l, ng, d, gate, s, body, Y_P + 1.0) + 1.2
wf = LIMIT[1][3] / LIMIT[1][4]
x = place_strip("p", "pmosHV", x, Y_P - wf, wf, LIMIT_L, *LIMIT_COLS, "vbuf", Y_P + 1.0) + 1.2
x = place_strip("p", "pmosHV", x, Y_P - SENSE_WF, SENSE_WF, SENSE_L, *SENSE_COLS, "vbuf", Y_P + 1.0)
rect("NWell", X_ROW - 0.62, Y_P - UP_WF - 1.2, x + 0.62, Y_P + 2.4)
tap(X_ROW, Y_P + 1.0, x, Y_P + 2.0, False)
x_up_end = x

Y_TOP = Y_P + 3.4                      # inner edge of the ring's top side

#---- capacitors over the rows -------------------------------------------------------
# Cf is placed over the rows as two MIMs side by side, top plates joined on TopMetal1. Their
# bottom plates (vss) shield the channel from vf and drop to the ring along the bottom.
X_G = max(x_low_end, x_up_end) + 1.0   # gap column with the top-plate exits
cap_h = g(Y_TOP - 2.0 - 2.0)
cap_w = g(CF[2] * CF[3] / 2 / cap_h)
c1 = X_G - 0.6 - 2 * cap_w - 1.2
assert c1 > X_JOIN, "Cf does not fit over the rows"
for cx in (c1, c1 + cap_w + 1.2):
    pcell("cmim", cx, 2.0, w=f"{cap_w:.3f}u", l=f"{cap_h:.3f}u")
rect("TopMetal1", c1 + cap_w - 1.0, 6.0, c1 + cap_w + 2.2, 8.0)


def island(xc, yc, net, cap_edge, column):
    """TopMetal1 from a top plate to a Metal5 island, down to a Metal3 column."""
    rect("TopMetal1", xc - 1.2, yc - 1.2, xc + 1.2, yc + 1.2)
    rect("TopMetal1", cap_edge, yc - 1.2, xc, yc + 1.2)
    rect("Metal5", xc - 1.2, yc - 1.2, xc + 1.2, yc + 1.2)
    cuts("TopVia1", xc - 0.75, yc - 0.75, xc + 0.75, yc + 0.75, 0.42, 0.42)
    via("Metal4", xc - 0.8, yc - 0.8, xc + 0.8, yc + 0.8)
    via("Metal3", xc - 0.8, yc - 0.8, xc + 0.8, yc + 0.8)
    terminals.append((side_of(net), net, column, yc))


island(X_G + 1.8, 7.0, CF[1], c1 + 2 * cap_w + 1.2 - 1.0, X_G + 1.2)

#---- resistor field right of the rows ------------------------------------------------
X_S = X_G + 4.2                        # left edge of the resistor field
x = X_S + 1.5
y_r = 2.5
segment = R_SENSE_L / 2
order = "DABBAD"
ends = []
for i, u in enumerate(order):
    cell = ly.create_cell("rhigh", "SG13_dev", {"w": f"{R_SENSE_W}u", "l": f"{segment:.3f}u", "b": 0,
                                               "ps": "0.18u"})
    xs = x + 2.2 * i
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(g(xs), g(y_r)))))
    pads = sorted((s_.dbox.moved(db.DVector(g(xs), g(y_r))) for s_ in cell.each_shape(ly.layer(8, 2))),
                  key=lambda b_: b_.bottom)
    ends.append((u, pads[0], pads[1]))


def ring_tie(box_):
    rect("Metal1", box_.left, RING_W / 2, box_.right, box_.top)


def up_pad(box_, net):
    cx_ = box_.center().x
    cuts("Via1", cx_ - 0.095, box_.center().y - 0.095, cx_ + 0.095, box_.center().y + 0.095)
    via("Metal2", cx_ - 0.2, box_.center().y - 0.2, cx_ + 0.2, box_.center().y + 0.2)
    terminals.append((side_of(net), net, cx_, box_.center().y))


for unit, (rname, net) in zip("AB", R_SENSE):
    (low_a, high_a), (low_b, high_b) = [(lo, hi) for u, lo, hi in ends if u == unit]
    up_pad(low_a, net)
    if unit == "B":
        rect("Metal1", high_a.left, high_a.bottom, high_b.right, high_b.top)
    else:
        # Rsen's joint crosses Rref's on Metal2
        for b_ in (high_a, high_b):
            c_ = b_.center()
            cuts("Via1", c_.x - 0.095, c_.y - 0.095, c_.x + 0.095, c_.y + 0.095)
        rect("Metal2", high_a.left, high_a.bottom - 0.06, high_b.right, high_a.top + 0.06)
    ring_tie(low_b)
for u, lo, hi in ends:
    if u == "D":
        ring_tie(lo)
        rect("Metal1", lo.left, lo.bottom, lo.right, hi.top)

# Rf: a serpentine of legs as long as the field, both ends at the bottom
name, a, b, w, length = RF
leg_max = Y_TOP - 2.0 - y_r - 1.0
bends = math.ceil((length + 0.18 + 2 * w) / (leg_max + 0.18 + 2 * w)) - 1
bends += 1 - bends % 2
t = {"n": [], "p": []}
x_rf = x + 2.2 * len(order) + 1.0
x_end = draw_res(t, x_rf, y_r, "rhigh", a, b, w, length, bends, "p")
for net, tx, ty in t["p"]:
    terminals.append((side_of(net), net, tx, ty))
X_RIGHT = x_end + 1.5

# Ccg over the field's top left corner, its top plate out to the gap column
ccx, ccy = X_S + 1.0, Y_TOP - 1.5 - CCG[3]
pcell("cmim", ccx, ccy, w=f"{CCG[2]}u", l=f"{CCG[3]}u")
island(X_G + 1.8, ccy + CCG[3] / 2, CCG[1], ccx + 1.0, X_G + 2.4)
rect("Metal5", c1, RING_W / 2, X_RIGHT, 1.6)
rect("Metal5", ccx - 0.6, RING_W / 2, ccx + CCG[2] + 0.6, ccy)
for xa, xb in ((c1 + 2.0, c1 + 22.0), (X_S + 2.0, X_S + 22.0)):
    stack("Metal1", "Metal5", xa, 0.0, xb, RING_W)

#---- stubs and tracks ---------------------------------------------------------------
spans = {}
for side, net, tx, ty in terminals:
    yt = y_track[(side, net)]
    rect("Metal3", tx - 0.1, min(ty, yt), tx + 0.1, max(ty, yt + 0.3))
    cuts("Via2", tx - 0.095, yt + 0.055, tx + 0.095, yt + 0.245)
    lo_, hi_ = spans.get((side, net), (tx, tx))
    spans[(side, net)] = (min(lo_, tx), max(hi_, tx))

for i, net in enumerate(joined):
    jx = X_JOIN + 0.6 * i + 0.15
    ys = []
    for side in ("n", "p"):
        yt = y_track[(side, net)]
        spans[(side, net)] = (jx, spans[(side, net)][1])
        cuts("Via2", jx - 0.095, yt + 0.055, jx + 0.095, yt + 0.245)
        ys += [yt, yt + 0.3]
    rect("Metal3", jx - 0.15, min(ys), jx + 0.15, max(ys))
for (side, net), (x1, x2) in spans.items():
    rect("Metal2", x1 - 0.3, y_track[(side, net)], x2 + 0.3, y_track[(side, net)] + 0.3)

#---- guard ring and ports ------------------------------------------------------------
ring(0.0, 0.0, X_RIGHT + RING_W, Y_TOP + RING_W, RING_W, True)
for net in ("isns", "out", "xk", "itest", "test", "ib", "hold", "good", "vbuf", "vss"):
    side = "n" if ("n", net) in spans else "p"
    x1 = spans[(side, net)][0]
    label("Metal2", x1 - 0.3, y_track[(side, net)], x1 + 0.9, y_track[(side, net)] + 0.3, net)

finish("build/gds/xsense.gds")
