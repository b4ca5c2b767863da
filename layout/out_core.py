#-------------------------------------------------------------------------------
# out_core.py  drawn output core of pommel-drive
#-------------------------------------------------------------------------------
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (RHO, g, rect, cuts, via, pcell, tap, ring, label, gaps, strip, bar_y, gate_stack,
                  tab, column_ohm, place_mos as draw_mos, place_res as draw_res, stubs, columns, start, finish)

#---- buf_lo devices (sizes of spice/buf_lo.spice and its buf_ota) -------------
# name    d      g      s      b      w    l     ng
PMOS = [
    ("Mi1",  "hizb", "hiz",  "vbuf", "vbuf", 8,   0.4, 2),
    ("Mphs", "pd",   "hizb", "vbuf", "vbuf", 2,   0.4, 1),
    ("Mhs",  "ib",   "hizb", "vbuf", "vbuf", 2,   0.4, 1),
    ("Msp",  "sm",   "hiz",  "repl", "vbuf", 20,  0.4, 4),
    ("Mp0",  "ib",   "ib",   "vbuf", "vbuf", 10,  2,   1),
    ("Mpb2", "vcn",  "ib",   "vbuf", "vbuf", 10,  2,   1),
    ("Mpi",  "repl", "ib",   "vbuf", "vbuf", 9,   2,   1),
    ("Mpt",  "tail", "ib",   "vbuf", "vbuf", 50,  2,   5),
    ("Mpd",  "pd",   "pd",   "vbuf", "vbuf", 40,  4,   4),
    ("Mpo",  "gl",   "pd",   "vbuf", "vbuf", 80,  4,   8),
    ("Ma",   "da",   "fb",   "sa",   "sa",   20,  1,   2),
    ("Mb",   "db",   "r",    "sb",   "sb",   20,  1,   2),
    ("Mcl",  "pc",   "vcn",  "gl",   "gl",   100, 0.4, 10),
]
NMOS = [
    ("Mi2",  "hizb", "hiz",  "vss",  "vss",  1,   0.45, 1),
    ("Mhd",  "hz1",  "hiz",  "vss",  "vss",  1,   0.45, 1),
    ("Mhda", "da",   "hiz",  "vss",  "vss",  1,   0.45, 1),
    ("Msn",  "sm",   "hizb", "repl", "vss",  10,  0.45, 2),
    ("Mcb2", "cb1",  "cb1",  "vss",  "vss",  6,   3,    1),
    ("Mcb1", "vcn",  "vcn",  "cb1",  "vss",  6,   3,    1),
    ("Mnbc", "pd",   "vcn",  "pc",   "vss",  3,   2,    1),
]
# The mirrors share one strip of 5/2 um pairs on a common source (vss), a dummy at each end.
# Each half is symmetric about its own centre, so every device has its centroid mid-strip.
MIRROR = {"O": ("Mno", "gl", "da"), "A": ("Mna", "da", "da"),
          "B": ("Mnb", "db", "db"), "C": ("Mnb2", "pc", "db")}
MIRROR_HALF = "OABOCCOBAO"
MIRROR_WF, MIRROR_L = 5.0, 2.0
# name    a      b      kind     w    l     bends  row (folds keep each leg near 10 um)
# Each leg is sized so that Magic's length (legs plus ps + 2 w a bend) equals l, which LVS
# compares. The kit's model counts a bend as ps + 1.08 w, so the extracted resistors simulate
# 4-9 % under the schematic's straight ones; Rsum and the degeneration lose about alike.
RES = [
    ("Rsa",  "tail", "sa",  "rppd",  1,   31,  3,  "n"),
    ("Rsb",  "tail", "sb",  "rppd",  1,   31,  3,  "n"),
    ("Rsum", "gl",   "sm",  "rppd",  1,   420, 35, "p"),
    ("Rhd",  "gl",   "hz1", "rhigh", 0.5, 515, 47, "p"),
    ("Rz",   "gl",   "cz",  "rppd",  1,   77,  7,  "p"),
]

#---- power devices (spice/out_core.spice) -------------------------------------
MHI_SEGMENTS = 4       # 4 x 50 fingers of 10 um: mhi 2000u/0.45u
MHI_FINGERS = 50
MHIR_ISLANDS = 3       # 3 x 3 fingers of 10 um: mhir 90u, one island between segments
WF_HI = 10.0
WF_LO = 6.0            # mlo 100, mlor 2, msns 5 fingers of 6 um
L_POWER = 0.45

ly, top = start("out_core")

CONT_PER_COLUMN = {wf: int((wf - 0.14 + 0.18) // 0.34) for wf in (WF_HI, WF_LO)}

#---- floor plan (um) ----------------------------------------------------------
NW = 1.05                              # isolbox wall
IN_X = 0.9                             # inner wall to active
IN_Y_LOW = 3.0                         # inner wall to active, body tap below
IN_Y_HIGH = 1.3                        # inner wall to active, gate bar above
GAP_ISO = 0.8                          # between isolboxes (nBuLay 1.5 apart)
PITCH_HI = 0.38 + L_POWER

X_LEFT = 4.0                           # left wall of the first isolbox
Y_PVSS = (0.0, 4.0)
A_LO = 9.5                             # bottom of the lower strip
Y_OUT = (20.5, 24.5)
Y_ISO = 26.0                           # bottom of the isolboxes
A_HI = Y_ISO + NW + IN_Y_LOW           # bottom of the upper strips
Y_ISO_TOP = A_HI + WF_HI + IN_Y_HIGH + NW
Y_PVDD = (Y_ISO_TOP + 2.2, Y_ISO_TOP + 6.2)

straps = {"pvdd": [], "out_hi": [], "out_lo": [], "pvss": []}
column_cuts = {"pvdd": [], "out_hi": [], "out_lo": [], "pvss": []}   # (via1, via2) a column

#---- upper array: mhi and mhir in isolated p-wells ------------------------------
# Order M R M R M R M: the replica islands sit symmetric about the centre of mhi.
m_cols = ["out"] + ["out" if k % 2 else "pvdd" for k in range(1, MHI_FINGERS + 2)] + ["out"]
m_gates = ["out"] + ["gh"] * MHI_FINGERS + ["out"]
r_cols = ["r", "r", "rep", "r", "rep", "rep"]
r_gates = ["r", "rep", "rep", "rep", "rep"]
islands = []
for i in range(2 * MHI_SEGMENTS - 1):
    islands.append(("mhi", m_cols, m_gates) if i % 2 == 0 else ("mhir", r_cols, r_gates))

x = X_LEFT
gh_stacks, vdd_walls = [], []
for kind, cols, gates in islands:
    n = len(gates)
    active_w = 0.3 + n * PITCH_HI
    inner_w = active_w + 2 * IN_X
    inner_h = IN_Y_LOW + WF_HI + IN_Y_HIGH
    pcell("isolbox", x + NW, Y_ISO + NW, l=f"{inner_w + 2 * NW:.3f}u", w=f"{inner_h + 2 * NW:.3f}u",
          cont_ring="O")
    vdd_walls.append((x, x + inner_w + 2 * NW))
    x0 = x + NW + IN_X
    colx, bars = strip("nmosHV", x0, A_HI, WF_HI, L_POWER, cols, gates)

    # body tap, tied to the source columns
    body = "out" if kind == "mhi" else "r"
    tap(x0, A_HI - 2.1, x0 + active_w, A_HI - 1.3, True)
    for k, net in enumerate(cols):
        if net == body:
            rect("Metal1", colx[k] - 0.145, A_HI - 1.3, colx[k] + 0.145, A_HI)

    # columns to Metal3: sources in the lower half, drains in the upper
    low, high = (A_HI + 0.1, A_HI + WF_HI / 2 - 0.3), (A_HI + WF_HI / 2 + 0.3, A_HI + WF_HI - 0.15)
    for k, net in enumerate(cols):
        n1, n2 = tab(colx[k], *(low if net in ("out", "r") else high))
        if net == "pvdd":
            straps["pvdd"].append(column_ohm(WF_HI, CONT_PER_COLUMN[WF_HI], n1, n2))
            column_cuts["pvdd"].append((n1, n2))
        elif net == "out" and 0 < k < len(cols) - 1:
            straps["out_hi"].append(column_ohm(WF_HI, CONT_PER_COLUMN[WF_HI], n1, n2))
            column_cuts["out_hi"].append((n1, n2))
    xa, xb = colx[0] - 0.3, colx[-1] + 0.3
    gb = bar_y(A_HI, WF_HI, True)
    if kind == "mhi":
        # gh stacks every 8th finger, pvdd teeth up between them, out teeth down to the out strip
        stacks = [x0 + 0.34 + PITCH_HI * f + L_POWER / 2 for f in range(4, MHI_FINGERS + 1, 8)]
        for sx in stacks:
            gate_stack(sx, A_HI, WF_HI, True, "Metal4")
        gh_stacks += stacks
        rect("Metal3", xa, low[0], xb, low[1])
        rect("Metal3", xa, high[0], xb, high[1])
        teeth = gaps(xa, xb, [(sx - 0.2, sx + 0.2) for sx in stacks], 0.45)
        for t1, t2 in teeth:
            rect("Metal3", t1, high[1], t2, Y_PVDD[0])
        straps["pvdd_teeth"] = straps.get("pvdd_teeth", []) + [(t2 - t1, Y_PVDD[0] - (high[0] + high[1]) / 2)
                                                              for t1, t2 in teeth]
        rect("Metal3", xa, Y_OUT[1], xb, low[1])
        straps["out_hi_teeth"] = straps.get("out_hi_teeth", []) + [(xb - xa, (low[0] + low[1]) / 2 - Y_OUT[1])]
    else:
        # replica: r and rep plates, each up to its Metal4 line
        rect("Metal3", xa, low[0], xb, low[1])
        rect("Metal3", xa, high[0], xb, high[1])
        cuts("Via3", xa + 0.1, A_HI + 1.06, xb - 0.1, A_HI + 1.74)
        cuts("Via3", xa + 0.1, A_HI + 6.56, xb - 0.1, A_HI + 7.24)
    x += inner_w + 2 * NW + GAP_ISO
X_RIGHT = x - GAP_ISO                  # right wall of the last isolbox

# Metal4 lines along the upper array: r, rep and gh
rect("Metal4", X_LEFT, A_HI + 1.0, X_RIGHT, A_HI + 1.8)
rect("Metal4", X_LEFT, A_HI + 6.5, X_RIGHT, A_HI + 7.3)
rect("Metal4", X_LEFT, gb[0] - 0.08, X_RIGHT, gb[1] + 0.08)

# isolbox walls to vdd: Metal1 bridges along the top walls
wall_y = Y_ISO_TOP - NW / 2
for (a1, a2), (b1, b2) in zip(vdd_walls, vdd_walls[1:]):
    rect("Metal1", a2 - 0.6, wall_y - 0.15, b1 + 0.6, wall_y + 0.15)

# substrate ring round the upper array
ring(X_LEFT - 1.6, Y_ISO - 1.6, X_RIGHT + 1.6, Y_ISO_TOP + 1.6, 0.7, True)

# pvdd and out strips
rect("Metal3", X_LEFT - 1.6, Y_PVDD[0], X_RIGHT + 1.6, Y_PVDD[1])
rect("Metal3", X_LEFT - 1.6, Y_OUT[0], X_RIGHT + 1.6, Y_OUT[1])

#---- lower array: mlo, mlor and msns in one strip ------------------------------
# Pairs of fingers share a drain: 50 pairs of mlo, one of mlor, two of msns, and msns's fifth
# finger at the right end, where a dummy on isns closes the strip. Centroids (in fingers from
# the left dummy): mlo 54.0, mlor 53.5, msns 53.8, array 54.
PAIR_MSNS, PAIR_MLOR = (12, 27), 26
lo_cols, lo_gates = ["pvss", "pvss"], ["pvss"]
for u in range(53):
    role = "isns" if u in PAIR_MSNS else "repl" if u == PAIR_MLOR else "out"
    lo_cols += [role, "pvss"]
    lo_gates += ["repl" if role == "repl" else "gl"] * 2
lo_cols += ["isns", "isns"]
lo_gates += ["gl", "isns"]
n_lo = len(lo_gates)
X_MID = (X_LEFT + X_RIGHT) / 2
x_lo = g(X_MID - (0.3 + n_lo * PITCH_HI) / 2)
colx, bars = strip("nmosHV", x_lo, A_LO, WF_LO, L_POWER, lo_cols, lo_gates)
x_lo_end = x_lo + 0.3 + n_lo * PITCH_HI
k = 2 * PAIR_MLOR + 2                  # mlor is a diode: its drain column runs up into its gate bar
rect("Metal1", colx[k] - 0.145, A_LO + WF_LO, colx[k] + 0.145, A_LO + WF_LO + 0.44)

# columns to Metal3: sources in the lower half, drains in the upper
low, high = (A_LO + 0.1, A_LO + WF_LO / 2 - 0.3), (A_LO + WF_LO / 2 + 0.3, A_LO + WF_LO - 0.15)
special = []
for k, net in enumerate(lo_cols):
    n1, n2 = tab(colx[k], *(low if net == "pvss" else high))
    if net == "pvss" and k > 1:
        straps["pvss"].append(column_ohm(WF_LO, CONT_PER_COLUMN[WF_LO], n1, n2))
        column_cuts["pvss"].append((n1, n2))
    elif net == "out":
        straps["out_lo"].append(column_ohm(WF_LO, CONT_PER_COLUMN[WF_LO], n1, n2))
        column_cuts["out_lo"].append((n1, n2))
    elif net in ("isns", "repl"):
        # own Metal3 pad and a via3 onto its Metal4 line
        rect("Metal3", colx[k] - 0.25, high[0], colx[k] + 0.25, high[1])
        line = (A_LO + 3.4, A_LO + 4.0) if net == "repl" else (A_LO + 4.6, A_LO + 5.2)
        cuts("Via3", colx[k] - 0.095, line[0] + 0.1, colx[k] + 0.095, line[1] - 0.1)
        special.append((colx[k] - 0.25, colx[k] + 0.25))
xa, xb = colx[0] - 0.3, colx[-1] + 0.3
gb = bar_y(A_LO, WF_LO, True)
stacks = []
for net, b1, b2, k, j in bars:
    if net == "gl":
        for f in range(k + 2, j - 1, 8):
            stacks.append(x_lo + 0.34 + PITCH_HI * f + L_POWER / 2)
for sx in stacks:
    gate_stack(sx, A_LO, WF_LO, True, "Metal4")

# pvss plate and teeth down to the pvss strip; out plate in pieces round the
# isns and repl pads, with teeth up to the out strip between the gl stacks
rect("Metal3", xa, low[0], xb, low[1])
rect("Metal3", xa, Y_PVSS[1], xb, low[1])
straps["pvss_teeth"] = [(xb - xa, (low[0] + low[1]) / 2 - Y_PVSS[1])]
straps["out_lo_teeth"] = []
for p1, p2 in gaps(xa, xb, special, 0.3):
    if not any(p1 < colx[k] < p2 for k, net in enumerate(lo_cols) if net == "out"):
        continue
    rect("Metal3", p1, high[0], p2, high[1])
    for t1, t2 in gaps(p1, p2, [(sx - 0.2, sx + 0.2) for sx in stacks], 0.45):
        # no step under 0.25 um where a tooth leaves its plate
        t1 = p1 + 0.25 if 0 < t1 - p1 < 0.25 else t1
        t2 = p2 - 0.25 if 0 < p2 - t2 < 0.25 else t2
        if t2 - t1 < 0.5:
            continue
        rect("Metal3", t1, high[1], t2, Y_OUT[0])
        straps["out_lo_teeth"].append((t2 - t1, Y_OUT[0] - (high[0] + high[1]) / 2))

# Metal4 lines along the lower array: repl, isns and gl
X_JOIN = X_RIGHT + 5.0                 # start of buf_lo's junction columns
rect("Metal4", xa, A_LO + 3.4, X_JOIN, A_LO + 4.0)
rect("Metal4", xa, A_LO + 4.6, x_lo_end + 12.0, A_LO + 5.2)
rect("Metal4", xa, gb[0] - 0.08, X_JOIN, gb[1] + 0.08)

# guard rings: substrate ring (vss), then an n-well collector ring (vdd) round it
g_in = (x_lo - 1.9, A_LO - 1.9, x_lo_end + 1.9, A_LO + WF_LO + 1.5)
ring(*g_in, 0.7, True)
g_nw = (g_in[0] - 2.6, g_in[1] - 2.6, g_in[2] + 2.6, g_in[3] + 2.6)
for x1, y1, x2, y2 in ((g_nw[0], g_nw[1], g_nw[2], g_nw[1] + 1.6), (g_nw[0], g_nw[3] - 1.6, g_nw[2], g_nw[3]),
                       (g_nw[0], g_nw[1], g_nw[0] + 1.6, g_nw[3]), (g_nw[2] - 1.6, g_nw[1], g_nw[2], g_nw[3])):
    rect("NWell", x1, y1, x2, y2)
ring(g_nw[0] + 0.5, g_nw[1] + 0.5, g_nw[2] - 0.5, g_nw[3] - 0.5, 0.6, False)

rect("Metal3", xa, Y_PVSS[0], xb, Y_PVSS[1])

#---- vdd and vss ---------------------------------------------------------------
X_VDD = (0.4, 1.4)
rect("Metal2", X_VDD[0], g_nw[1] + 0.5, X_VDD[1], Y_ISO_TOP)
via("Metal1", X_LEFT + 0.37, Y_ISO + 6.0, X_LEFT + 0.65, Y_ISO + 9.0)
rect("Metal2", X_VDD[0], Y_ISO + 6.0, X_LEFT + 0.65, Y_ISO + 9.0)
via("Metal1", g_nw[0] + 0.5, g_nw[1] + 4.0, g_nw[0] + 1.1, g_nw[1] + 6.0)
rect("Metal2", X_VDD[0], g_nw[1] + 4.0, g_nw[0] + 1.1, g_nw[1] + 6.0)
label("Metal2", X_VDD[0], Y_ISO + 10.0, X_VDD[1], Y_ISO + 12.0, "vdd")

X_VSS = (X_RIGHT + 2.4, X_RIGHT + 3.6)
rect("Metal2", X_VSS[0], g_in[1], X_VSS[1], Y_ISO_TOP + 1.6)
via("Metal1", X_RIGHT + 0.9, Y_ISO + 6.0, X_RIGHT + 1.6, Y_ISO + 9.0)
rect("Metal2", X_RIGHT + 0.9, Y_ISO + 6.0, X_VSS[1], Y_ISO + 9.0)
via("Metal1", g_in[2] - 0.7, g_in[1] + 1.5, g_in[2], g_in[1] + 3.5)
rect("Metal2", g_in[2] - 0.7, g_in[1] + 1.5, X_VSS[1], g_in[1] + 3.5)
label("Metal2", X_VSS[0], Y_ISO + 10.0, X_VSS[1], Y_ISO + 12.0, "vss")

#---- Miller capacitor: top plate cz, bottom plate out ---------------------------
# Its zero resistor Rz (gl to cz) is in buf_lo's resistor row; cz reaches the channel on a
# Metal4 line of its own above gl's.
Y_CZ = (gb[1] + 0.6, gb[1] + 1.2)
cx, cy = g_nw[2] + 3.0, gb[1] + 2.8
pcell("cmim", cx, cy, w="30u", l="10u")
cuts("Via4", cx + 1.0, Y_OUT[0] + 0.5, cx + 29.0, Y_OUT[1] - 0.5)
via("Metal3", cx + 1.0, Y_OUT[0] + 0.5, cx + 29.0, Y_OUT[1] - 0.5)
rect("TopMetal1", cx + 3.0, Y_CZ[0] - 1.0, cx + 7.0, cy + 5.0)
rect("Metal5", cx + 3.5, Y_CZ[0] - 0.5, cx + 6.5, Y_CZ[1] + 0.5)
cuts("TopVia1", cx + 3.6, Y_CZ[0] - 0.4, cx + 6.4, Y_CZ[1] + 0.4, 0.42, 0.42)
cuts("Via4", cx + 3.6, Y_CZ[0] + 0.06, cx + 6.4, Y_CZ[1] - 0.06)
rect("Metal4", cx + 3.0, Y_CZ[0], X_RIGHT, Y_CZ[1])

#---- buf_lo: NMOS row, channel, PMOS row ------------------------------------------
# Every terminal drops a Metal3 stub onto its net's Metal2 track in the channel: NMOS from
# below onto the lower tracks, PMOS from above onto the upper ones. A net on both sides, or
# one from the power array, is joined by a Metal3 column at the channel's left end.
Y_N = 3.0                              # bottom of the NMOS actives
Y_CH = Y_N + 11.0                      # first channel track
GATE_EXT = 1.1
terminals = {"n": [], "p": []}         # (net, x, y of the pad's channel end)


def place_mos(kind, x, y0, wf, l, ng, d, gate, s, body, bar_up, tie_y):
    return draw_mos(terminals, kind, x, y0, wf, l, ng, d, gate, s, body, bar_up, tie_y, GATE_EXT)


def place_mirror(x, y0, tie_y):
    units = MIRROR_HALF + MIRROR_HALF[::-1]
    cols, gates = ["vss", "vss"], ["vss"]
    for u in units:
        cols += [MIRROR[u][1], "vss"]
        gates += [MIRROR[u][2]] * 2
    cols.append("vss")
    gates.append("vss")
    colx, bars = strip("nmosHV", x, y0, MIRROR_WF, MIRROR_L, cols, gates)
    pad = (y0 + MIRROR_WF - 0.7, y0 + MIRROR_WF - 0.15)
    for k, net in enumerate(cols):
        tab(colx[k], *pad)
        terminals["n"].append((net, colx[k], pad[0]))
        if net == "vss":
            rect("Metal1", colx[k] - 0.145, tie_y, colx[k] + 0.145, y0)
    b1, b2 = bar_y(y0, MIRROR_WF, True)
    for net, xa, xb, k, j in bars:
        if net != "vss":
            gx = x + 0.34 + (0.38 + MIRROR_L) * ((k + j) // 2) + MIRROR_L / 2
            gate_stack(gx, y0, MIRROR_WF, True, "Metal3")
            terminals["n"].append((net, gx, b1))
    return x + 0.3 + len(gates) * (0.38 + MIRROR_L)


def place_res(x, y, kind, a, b, w, length, bends, row):
    return draw_res(terminals, x, y, kind, a, b, w, length, bends, row)


lower = sorted({n for m in NMOS for n in m[1:4]} | {n for u in MIRROR.values() for n in u[1:]}
               | {n for r in RES if r[7] == "n" for n in r[1:3]})
upper = sorted({n for m in PMOS for n in m[1:4]} | {n for r in RES if r[7] == "p" for n in r[1:3]})
joined = sorted((set(lower) & set(upper)) | {"r", "gl", "repl", "cz"})
y_track = {("n", net): Y_CH + 0.6 * i for i, net in enumerate(lower)}
Y_CH_UP = Y_CH + 0.6 * len(lower) + 0.6
y_track.update({("p", net): Y_CH_UP + 0.6 * i for i, net in enumerate(upper)})
Y_P = Y_CH_UP + 0.6 * len(upper) + 1.6 + 10.0    # top of the PMOS actives
X_BUF = X_JOIN + 0.6 * len(joined) + 1.5

# NMOS row with its substrate strip
x = X_BUF
for name, d, gate, s, body, w, l, ng in NMOS:
    x = place_mos("nmosHV", x, Y_N, w / ng, l, ng, d, gate, s, body, True, Y_N - 1.0) + 1.2
x = place_mirror(x, Y_N, Y_N - 1.0) + 1.2
tap(X_BUF - 0.5, Y_N - 2.0, x, Y_N - 1.0, True)
for name, a, b, kind, w, length, bends, row in RES:
    if row == "n":
        x = place_res(x + 0.8, Y_N + 10.4, kind, a, b, w, length, bends, "n") + 1.2
x_end = x

# PMOS row: one n-well on vbuf, then the input pair and the clamp in a well each (body on
# its source)
x, wells = X_BUF, []
for name, d, gate, s, body, w, l, ng in PMOS:
    if wells and wells[-1][0] != body:
        x += 3.0
    if not wells or wells[-1][0] != body:
        wells.append([body, x, x])
    x = place_mos("pmosHV", x, Y_P - w / ng, w / ng, l, ng, d, gate, s, body, False, Y_P + 1.0)
    wells[-1][2] = x
    x += 1.2
for body, x1, x2 in wells:
    rect("NWell", x1 - 0.62, Y_P - 10.0 - 1.2, x2 + 0.62, Y_P + 2.4)
    tap(x1, Y_P + 1.0, x2, Y_P + 2.0, False)
for name, a, b, kind, w, length, bends, row in RES:
    if row == "p":
        x = place_res(x + 2.5, Y_P - 9.9, kind, a, b, w, length, bends, "p")
x_end = max(x_end, x)

# stubs and tracks
spans = stubs(terminals, y_track)

# junction columns at the channel's left end; Metal4 lines from the power array land here
line_y = {"r": (A_HI + 1.0, A_HI + 1.8), "repl": (A_LO + 3.4, A_LO + 4.0), "gl": (gb[0] - 0.08, gb[1] + 0.08),
          "cz": Y_CZ}
columns(joined, spans, y_track, X_JOIN, line_y, X_RIGHT)
yt = y_track[("n", "vss")]
rect("Metal2", X_VSS[0] - 0.3, yt, spans[("n", "vss")][0], yt + 0.3)      # vss's track on to its line

#---- ports ---------------------------------------------------------------------
Y_GH = (A_HI + WF_HI + 0.04, A_HI + WF_HI + 0.58)
label("Metal3", X_LEFT, Y_OUT[0], X_LEFT + 4.0, Y_OUT[1], "out")
label("Metal3", X_LEFT, Y_PVDD[0], X_LEFT + 4.0, Y_PVDD[1], "pvdd")
label("Metal3", xa, Y_PVSS[0], xa + 4.0, Y_PVSS[1], "pvss")
label("Metal4", X_RIGHT - 4.0, Y_GH[0], X_RIGHT, Y_GH[1], "gh")
label("Metal4", X_RIGHT - 4.0, A_HI + 6.5, X_RIGHT, A_HI + 7.3, "rep")
label("Metal4", X_LEFT, A_HI + 1.0, X_LEFT + 4.0, A_HI + 1.8, "r")
label("Metal4", x_lo_end + 8.0, A_LO + 4.6, x_lo_end + 12.0, A_LO + 5.2, "isns")
for net in ("fb", "ib", "hiz", "vbuf"):
    row = "p" if ("p", net) in spans else "n"
    x1 = spans[(row, net)][0]
    label("Metal2", x1 - 0.3, y_track[(row, net)], x1 + 0.9, y_track[(row, net)] + 0.3, net)

#---- strap resistance of the 40 mA paths --------------------------------------------
# Columns in parallel, then Metal3 teeth in parallel. The pin strips are met by the level
# above along their length, so they add nothing here.
def parallel(values):
    return 1.0 / sum(1.0 / v for v in values)


def teeth_ohm(teeth):
    return parallel([RHO["Metal3"] * length / width for width, length in teeth])


paths = [
    ("pvdd pin to mhi's drains", parallel(straps["pvdd"]) + teeth_ohm(straps["pvdd_teeth"])),
    ("mhi's sources to the out pin", parallel(straps["out_hi"]) + teeth_ohm(straps["out_hi_teeth"])),
    ("mlo's drains to the out pin", parallel(straps["out_lo"]) + teeth_ohm(straps["out_lo_teeth"])),
    ("mlo's sources to the pvss pin", parallel(straps["pvss"]) + teeth_ohm(straps["pvss_teeth"])),
]
for name, ohm in paths:
    print(f"strap  {name:32s} {ohm * 1000:6.1f} mOhm")
print(f"strap  {'sourcing path in all':32s} {(paths[0][1] + paths[1][1]) * 1000:6.1f} mOhm")
print(f"strap  {'sinking path in all':32s} {(paths[2][1] + paths[3][1]) * 1000:6.1f} mOhm")

#---- the straps against the kit's DC current density ------------------------------------
# mA per um of Metal1 and Metal3 width and mA a via cut (technology LEF of the kit), at the
# 40 mA peak and at a device's 40/pi mA average over a sine. The pin strips are the level
# above's to carry (the macro's TopMetal1 buses).
J_M1, J_M3, J_CUT, I_PEAK = 1.0, 2.0, 0.4, 40.0
for key, name in (("pvdd", "pvdd"), ("out_hi", "out, mhi"), ("out_lo", "out, mlo"), ("pvss", "pvss")):
    n = len(column_cuts[key])
    via1 = min(c[0] for c in column_cuts[key]) * J_CUT
    via2 = min(c[1] for c in column_cuts[key]) * J_CUT
    teeth = sum(w for w, _ in straps[key + "_teeth"])
    print(f"strap  dc {name:9s} {n:3d} columns, {I_PEAK / n:4.2f} mA each at 40 mA, {I_PEAK / math.pi / n:4.2f} "
          f"mA at 40/pi; a column takes Metal1 {0.29 * J_M1:4.2f}, via1 {via1:3.1f}, via2 {via2:3.1f} mA; "
          f"teeth {teeth:5.1f} um of Metal3, {teeth * J_M3:4.0f} mA")

finish("build/gds/out_core.gds", "OUT_CORE_GDS")
