#-------------------------------------------------------------------------------
# buf_hi.py  drawn upper floating buffer with its buf_ota
#-------------------------------------------------------------------------------
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw
from draw import (g, rect, cuts, via, tap, label, strip, bar_y, gate_stack, tab,
                  place_mos as draw_mos, place_res as draw_res, stubs, columns, start, finish)

#---- devices (sizes of spice/buf_hi.spice and its buf_ota) -----------------------
# name    d       g       s       b       w     l     ng
PMOS = [
    ("Mi1",  "hizb", "hiz",  "vbuf", "vbuf", 8,    0.4,  2),
    ("Mhs",  "ib",   "hizb", "vbuf", "vbuf", 2,    0.4,  1),
    ("Mphs", "pd",   "hizb", "vbuf", "vbuf", 2,    0.4,  1),
    ("Msp",  "sm",   "hiz",  "rep",  "vbuf", 20,   0.4,  4),
    ("Mpb2", "vcn",  "ib",   "vbuf", "vbuf", 10,   2,    1),
    ("Mp0",  "ib",   "ib",   "vbuf", "vbuf", 10,   2,    1),
    ("Mpi",  "rep",  "ib",   "vbuf", "vbuf", 20,   2,    2),
    ("Mpt",  "tail", "ib",   "vbuf", "vbuf", 50,   2,    5),
    ("Mpd",  "pd",   "pd",   "vbuf", "vbuf", 40,   4,    4),
    ("Mpo",  "gh",   "pd",   "vbuf", "vbuf", 80,   4,    8),
    ("Ma",   "da",   "r",    "sa",   "sa",   20,   1,    2),
    ("Mb",   "db",   "out",  "sb",   "sb",   20,   1,    2),
]
NMOS = [
    ("Msn",  "sm",   "hizb", "rep",  "vss",  10,   0.45, 2),
    ("Mhd",  "hz1",  "hiz",  "vss",  "vss",  1,    0.45, 1),
    ("Mi2",  "hizb", "hiz",  "vss",  "vss",  1,    0.45, 1),
    ("Mnbc", "pd",   "vcn",  "pc",   "vss",  10,   1,    1),
    ("Mcb1", "vcn",  "vcn",  "cb1",  "vss",  10,   2,    1),
    ("Mcb2", "cb1",  "cb1",  "vss",  "vss",  10,   2,    1),
    ("Mna",  "da",   "da",   "vss",  "vss",  20,   4,    2),
    ("Mnb",  "db",   "db",   "vss",  "vss",  20,   4,    2),
    ("Mno",  "gh",   "da",   "vss",  "vss",  40,   4,    4),
    ("Mnb2", "pc",   "db",   "vss",  "vss",  20,   4,    2),
]
# name    a       b       kind     w    l      bends  row
RES = [
    ("Rsa",  "tail", "sa",   "rppd",  1,   45,    1,     "p"),
    ("Rsb",  "tail", "sb",   "rppd",  1,   45,    1,     "p"),
    ("Rsum", "gh",   "sm",   "rhigh", 1,   14.7,  0,     "n"),
    ("Rxk",  "xk",   "gh",   "rppd",  1,   4,     0,     "n"),
    ("Rhd",  "gh",   "hz1",  "rhigh", 0.5, 242,   21,    "n"),
]
PORTS = ["r", "out", "rep", "gh", "xk", "ib", "hiz", "vbuf", "vss"]

#---- matched groups -------------------------------------------------------------
# Mirror strip on a common vss source, a dummy at each end. Each letter is a pair of fingers on
# one drain; the schematic's 10 um fingers are halved so that every device has a pair either side
# of the centre.
MIRROR = {"O": "Mno", "A": "Mna", "B": "Mnb", "C": "Mnb2"}
MIRROR_UNITS = "OABOCCOBAO"
MIRROR_WF = 5.0
# Mpd and Mpo on one strip on vbuf, centroids together
OUTPUT = {"D": "Mpd", "O": "Mpo"}
OUTPUT_UNITS = "ODOODO"
OUTPUT_WF = 10.0
# Input pair, one finger a letter, one n-well a run (each device's body is its own source)
PAIR = {"A": "Ma", "B": "Mb"}
PAIR_UNITS = "ABBA"
# Degeneration resistors: each in two halves in series, halves interleaved
DEGEN = {"A": "Rsa", "B": "Rsb"}
DEGEN_UNITS = "ABBA"

FINGER_MAX = 10.0                      # wider devices grow along the row
GATE_EXT = 1.1

ly, top = start("buf_hi")
device = {m[0]: m for m in PMOS + NMOS}
resistor = {r[0]: r for r in RES}
terminals = {"n": [], "p": []}         # (net, x, y of the pad's channel end)


def fingers(name):
    w, ng = device[name][5], device[name][7]
    return max(ng, math.ceil(w / FINGER_MAX - 1e-9))


def place_mos(name, x, y_edge, bar_up, tie_y, body=None, nf=None):
    _, d, gate, s, b, w, l, ng = device[name]
    nf = nf or fingers(name)
    wf = w / fingers(name)
    kind = "nmosHV" if bar_up else "pmosHV"
    y0 = y_edge if bar_up else y_edge - wf
    return draw_mos(terminals, kind, x, y0, wf, l, nf, d, gate, s, body or b, bar_up, tie_y, GATE_EXT)


def place_units(kind, x, y_edge, wf, l, units, group, common, bar_up, tie_y):
    """A strip of finger pairs on one common source, a dummy at each end."""
    for letter, name in group.items():
        assert abs(units.count(letter) * 2 * wf - device[name][5]) < 1e-6, name
    cols, gates = [common, common], [common]
    for u in units:
        _, d, gate, *_ = device[group[u]]
        cols += [d, common]
        gates += [gate] * 2
    cols.append(common)
    gates.append(common)
    y0 = y_edge if bar_up else y_edge - wf
    colx, bars = strip(kind, x, y0, wf, l, cols, gates, bar_up)
    row = "n" if bar_up else "p"
    pad = (y0 + wf - 0.7, y0 + wf - 0.15) if bar_up else (y0 + 0.15, y0 + 0.7)
    for k, net in enumerate(cols):
        tab(colx[k], *pad)
        terminals[row].append((net, colx[k], pad[0] if bar_up else pad[1]))
        if net == common:
            rect("Metal1", colx[k] - 0.145, tie_y, colx[k] + 0.145, y0 if bar_up else y0 + wf)
    b1, b2 = bar_y(y0, wf, bar_up)
    for net, xa, xb, k, j in bars:
        if net != common:
            gx = x + 0.34 + (0.38 + l) * ((k + j) // 2) + l / 2
            gate_stack(gx, y0, wf, bar_up, "Metal3")
            terminals[row].append((net, gx, b1 if bar_up else b2))
    return x + 0.3 + len(gates) * (0.38 + l)


def place_res(x, y, kind, a, b, w, length, bends, row):
    return draw_res(terminals, x, y, kind, a, b, w, length, bends, row)


def place_bar(x, y, kind, a, b, w, length, row):
    """A straight kit resistor laid along the row, both ends facing the channel."""
    cell = ly.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{length}u", "b": 0, "ps": "0.18u"})
    box = cell.dbbox().transformed(db.DTrans.R90)
    dy = y - box.top if row == "n" else y - box.bottom
    trans = db.DTrans(db.DTrans.R90, db.DVector(g(x - box.left), g(dy)))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    ends = [s.dbox.transformed(trans) for s in cell.each_shape(ly.layer(8, 2))]
    for net, e in zip((a, b), sorted(ends, key=lambda e: e.left)):
        cx_, cy_ = e.center().x, e.center().y
        cuts("Via1", cx_ - 0.095, cy_ - 0.095, cx_ + 0.095, cy_ + 0.095)
        via("Metal2", cx_ - 0.2, cy_ - 0.2, cx_ + 0.2, cy_ + 0.2)
        terminals[row].append((net, cx_, cy_ + 0.2 if row == "n" else cy_ - 0.2))
    return x + box.width()


def place_halves(x, y, units, group, row):
    """Resistors in two series halves each, interleaved; the halves meet on a track of their own."""
    for u, letter in enumerate(units):
        name, a, b, kind, w, length, bends, _ = resistor[group[letter]]
        first = units.index(letter) == u
        ends = (a, name + "_mid") if first else (name + "_mid", b)
        x = place_res(x, y, kind, *ends, w, length / 2, bends, row) + 0.6
    return x


#---- floor plan (um) ----------------------------------------------------------
Y_N = 3.0                              # bottom of the NMOS actives
H_N = 10.4                             # NMOS and lower resistors' height
H_P = 10.0                             # tallest PMOS finger
Y_CH = Y_N + H_N + 1.2                 # first channel track
X_JOIN = 1.0                           # first junction column

lower = {n for m in NMOS for n in m[1:4]} | {n for r in RES if r[7] == "n" for n in r[1:3]}
upper = {n for m in PMOS for n in m[1:4]} | {n for r in RES if r[7] == "p" for n in r[1:3]}
upper |= {r[0] + "_mid" for r in RES if r[0] in DEGEN.values()}
# The hiz lines keep to the end of each band and of the columns: beside gh the hiz track took
# gh's fall at a load reversal into holdg (design review R4).
LOGIC = ("hiz", "hizb")
lower, upper = draw.track_order(lower, LOGIC), draw.track_order(upper, LOGIC)
joined = draw.track_order((set(lower) & set(upper)) | set(PORTS), LOGIC)
y_track = {("n", net): Y_CH + 0.6 * i for i, net in enumerate(lower)}
Y_CH_UP = Y_CH + 0.6 * len(lower) + 0.6
y_track.update({("p", net): Y_CH_UP + 0.6 * i for i, net in enumerate(upper)})
Y_P = Y_CH_UP + 0.6 * len(upper) + 1.6 + H_P    # top of the PMOS actives
X_ROW = X_JOIN + 0.6 * len(joined) + 1.5

#---- NMOS row: devices, mirror strip, resistors ----------------------------------
x = X_ROW
for name in ("Msn", "Mhd", "Mi2", "Mnbc", "Mcb1", "Mcb2"):
    x = place_mos(name, x, Y_N, True, Y_N - 1.0) + 1.2
x = place_units("nmosHV", x, Y_N, MIRROR_WF, device["Mno"][6], MIRROR_UNITS, MIRROR, "vss", True,
                Y_N - 1.0) + 1.2
tap(X_ROW - 0.5, Y_N - 2.0, x, Y_N - 1.0, True)
for name, a, b, kind, w, length, bends, row in RES:
    if row == "n" and bends:
        x = place_res(x + 0.8, Y_N + H_N, kind, a, b, w, length, bends, "n") + 1.2
    elif row == "n":
        x = place_bar(x + 0.8, Y_N + H_N, kind, a, b, w, length, "n") + 1.2

#---- PMOS row: vbuf well, output strip, input pair wells, resistors ---------------
# One n-well on vbuf; the pair's devices sit in one well a run, body on its source.
x, wells = X_ROW, [["vbuf", X_ROW, X_ROW]]
for name in ("Mi1", "Mhs", "Mphs", "Msp", "Mpb2", "Mp0", "Mpi", "Mpt"):
    x = place_mos(name, x, Y_P, False, Y_P + 1.0)
    wells[-1][2] = x
    x += 1.2
x = place_units("pmosHV", x, Y_P, OUTPUT_WF, device["Mpo"][6], OUTPUT_UNITS, OUTPUT, "vbuf", False,
                Y_P + 1.0)
wells[-1][2] = x
for letter, name in PAIR.items():
    assert PAIR_UNITS.count(letter) == fingers(name), name
for u, letter in enumerate(PAIR_UNITS):
    if u and PAIR_UNITS[u - 1] == letter:
        continue
    run = len(PAIR_UNITS[u:]) - len(PAIR_UNITS[u:].lstrip(letter))
    name = PAIR[letter]
    x += 4.2
    wells.append([device[name][4], x, x])
    x = place_mos(name, x, Y_P, False, Y_P + 1.0, nf=run)
    wells[-1][2] = x
for body, x1, x2 in wells:
    rect("NWell", x1 - 0.62, Y_P - H_P - 1.2, x2 + 0.62, Y_P + 2.4)
    tap(x1, Y_P + 1.0, x2, Y_P + 2.0, False)
x = place_halves(x + 2.5, Y_P - H_P + 0.1, DEGEN_UNITS, DEGEN, "p")

#---- stubs and tracks ----------------------------------------------------------
spans = stubs(terminals, y_track)

# junction columns at the channel's left end, one a net on both sides or a port
port_at = columns(joined, spans, y_track, X_JOIN)

#---- gate capacitor on gh ------------------------------------------------------
# A cmim over the rows; each plate drops to Metal4 and runs left to its net's column.
CAP = 18.0
x_cap, y_cap = X_ROW + 30.0, Y_N - 2.0
cy = y_cap + 2.6
draw.pcell("cmim", x_cap + 0.6, cy, w=f"{CAP}u", l=f"{CAP}u")
px, py = x_cap + 1.8, y_cap + 0.7
rect("TopMetal1", px - 0.85, py - 0.7, px + 0.85, cy + 1.0)
cuts("TopVia1", px - 0.21, py - 0.21, px + 0.21, py + 0.21, 0.42, 0.42)
rect("Metal5", px - 0.7, py - 0.7, px + 0.7, py + 0.7)
via("Metal4", px - 0.6, py - 0.6, px + 0.6, py + 0.6)
qx, qy = x_cap + 0.6 + CAP - 0.7, cy + 0.7
via("Metal4", qx - 0.4, qy - 0.4, qx + 0.4, qy + 0.4)
for net, xe, ye in (("gh", px, py), ("vss", qx, qy)):
    jx = X_JOIN + 0.6 * joined.index(net) + 0.15
    rect("Metal4", jx - 0.15, ye - 0.3, xe, ye + 0.3)
    cuts("Via3", jx - 0.095, ye - 0.095, jx + 0.095, ye + 0.095)
    rect("Metal3", jx - 0.15, ye - 0.3, jx + 0.15, y_track[("n", net)] + 0.3)

#---- ports ---------------------------------------------------------------------
# Each on its track, reaching out of the block's left edge by a short Metal2 stub
for net in PORTS:
    row, yt = port_at[net]
    label("Metal2", X_JOIN - 1.0, yt, X_JOIN + 0.6 * joined.index(net) + 0.3, yt + 0.3, net)

finish("build/gds/buf_hi.gds", "BUF_HI_GDS")
