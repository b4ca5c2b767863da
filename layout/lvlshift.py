#-------------------------------------------------------------------------------
# lvlshift.py  drawn 1.2 V to vbuf level shifter
#-------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (rect, cuts, via, pcell, tap, label, strip, bar_y, gate_stack, tab, stubs, columns,
                  start, finish)

#---- devices (sizes of spice/lvlshift.spice) ------------------------------------
# name    kind      d       g       s       b       w     l
NMOS = [
    ("MN1",  "nmosHV", "p",    "vddl", "b",    "vss",  2,    0.45),
    ("MN2",  "nmosHV", "q",    "vddl", "a",    "vss",  2,    0.45),
    ("MK1",  "nmosHV", "p",    "q",    "vss",  "vss",  0.5,  0.45),
    ("MK2",  "nmosHV", "q",    "p",    "vss",  "vss",  0.5,  0.45),
    ("MON",  "nmosHV", "out",  "q",    "vss",  "vss",  2,    0.45),
    ("MBN",  "nmosHV", "outb", "p",    "vss",  "vss",  2,    0.45),
    ("MLN1", "nmos",   "a",    "in",   "vss",  "vss",  0.74, 0.13),
    ("MLN2", "nmos",   "b",    "a",    "vss",  "vss",  0.74, 0.13),
]
PMOS = [
    ("MPP",  "pmosHV", "p",    "q",    "vbuf", "vbuf", 0.3,  1.2),
    ("MPQ",  "pmosHV", "q",    "p",    "vbuf", "vbuf", 0.3,  1.2),
    ("MOP",  "pmosHV", "out",  "q",    "vbuf", "vbuf", 4,    0.4),
    ("MBP",  "pmosHV", "outb", "p",    "vbuf", "vbuf", 4,    0.4),
    ("MLP1", "pmos",   "a",    "in",   "vddl", "vddl", 1.12, 0.13),
    ("MLP2", "pmos",   "b",    "a",    "vddl", "vddl", 1.12, 0.13),
]
# name    top     bottom  w    l
CAPS = [
    ("CQ",   "vbuf", "q",    4,   4),
    ("CP",   "p",    "vss",  4,   4),
]
CAPS_AFTER = "vbuf"                    # the well the capacitors follow, to keep p and q short
PORTS = ["in", "out", "outb", "vddl", "vbuf", "vss"]

#---- channel tracks, bottom up ---------------------------------------------------
# A supply track lies between p and q, and each latch node runs beside the output of its own
# polarity: a track beside its own inverter's output is a Miller capacitor on the latch.
LOWER = ["in", "a", "vddl", "b", "out", "p", "vss", "q", "outb"]
UPPER = ["in", "a", "vddl", "b", "out", "p", "vbuf", "q", "outb", "vss"]
WIDE = {"p", "q"}                      # tracks with 0.6 um to their neighbours, not 0.3

GATE_EXT = 1.1
GAP_OXIDE = 1.5                        # thin to thick-oxide devices in one row
GAP_WELL = 4.2                         # vddl well to vbuf well, device to device

ly, top = start("lvlshift")
terminals = {"n": [], "p": []}         # (net, x, y of the pad's channel end)


def place_mos(x, y_edge, device, bar_up, tie_y):
    """One finger, its two columns and gate dropped onto the channel."""
    name, kind, d, gate, s, body, w, l = device
    y0 = y_edge if bar_up else y_edge - w
    cols = [s, d]
    colx, bars = strip(kind, x, y0, w, l, cols, [gate], bar_up, GATE_EXT)
    row = "n" if bar_up else "p"
    near, far, sign = (y0 + w, y0, -1) if bar_up else (y0, y0 + w, 1)
    for k, net in enumerate(cols):
        # Thin-oxide columns are 0.51 um apart, too close for two via pads side by side, so the
        # drain's pad moves away from the gate. A column shorter than its pad is lengthened.
        shift = 0.8 * k if l < 0.4 else 0.0
        y1, y2 = sorted((near + sign * (0.15 + shift), near + sign * (0.7 + shift)))
        reach = near + sign * (0.75 + shift)
        if (reach - far) * sign > 0:
            rect("Metal1", colx[k] - 0.145, min(reach, far), colx[k] + 0.145, max(reach, far))
        tab(colx[k], y1, y2)
        terminals[row].append((net, colx[k], y1 if bar_up else y2))
        if net == body:
            rect("Metal1", colx[k] - 0.145, min(tie_y, far), colx[k] + 0.145, max(tie_y, far))
    gx = x + 0.34 + l + GATE_EXT - 0.3
    gate_stack(gx, y0, w, bar_up, "Metal3")
    b1, b2 = bar_y(y0, w, bar_up)
    terminals[row].append((gate, gx, b1 if bar_up else b2))
    return x + 0.3 + (0.38 + l) + GATE_EXT


def place_cap(x, y, top_net, bottom_net, w, l):
    """A cmim above the channel, each plate brought down to a Metal3 pad facing it."""
    cy = y + 2.6
    pcell("cmim", x + 0.6, cy, w=f"{w}u", l=f"{l}u")

    # top plate: TopMetal1 tongue to a TopVia1 on a Metal5 patch of its own
    px, py = x + 1.8, y + 0.7
    rect("TopMetal1", px - 0.85, py - 0.7, px + 0.85, cy + 1.0)
    cuts("TopVia1", px - 0.21, py - 0.21, px + 0.21, py + 0.21, 0.42, 0.42)
    rect("Metal5", px - 0.7, py - 0.7, px + 0.7, py + 0.7)
    via("Metal4", px - 0.6, py - 0.6, px + 0.6, py + 0.6)
    via("Metal3", px - 0.6, py - 0.6, px + 0.6, py + 0.6)
    terminals["p"].append((top_net, px, py))

    # bottom plate: Metal5 straight down under the MIM
    qx, qy = x + 0.6 + w - 0.7, cy + 0.7
    via("Metal4", qx - 0.4, qy - 0.4, qx + 0.4, qy + 0.4)
    via("Metal3", qx - 0.4, qy - 0.4, qx + 0.4, qy + 0.4)
    terminals["p"].append((bottom_net, qx, qy))
    return x + w + 3.0                # TopMetal1 plates 1.64 um apart (TM1.b)


#---- floor plan (um) ----------------------------------------------------------
Y_N = 3.0                              # bottom of the NMOS actives
H_N = max(m[6] for m in NMOS)
H_P = max(m[6] for m in PMOS)
Y_CH = Y_N + H_N + 1.2                 # first channel track
X_JOIN = 1.0                           # first junction column

lower, upper = LOWER, UPPER
assert set(lower) == {n for m in NMOS for n in m[2:5]}
assert set(upper) == {n for m in PMOS for n in m[2:5]} | {n for c in CAPS for n in c[1:3]}
joined = sorted((set(lower) & set(upper)) | set(PORTS))
y_track, y = {}, Y_CH
for row, nets in (("n", lower), ("p", upper)):
    for net in nets:
        y += 0.3 if net in WIDE else 0.0
        y_track[(row, net)] = y
        y += 0.9 if net in WIDE else 0.6
    y += 0.6
Y_P = y + 1.0 + H_P                    # top of the PMOS actives
X_ROW = X_JOIN + 0.6 * len(joined) + 1.5

#---- NMOS row: thick oxide, then thin --------------------------------------------
x = X_ROW
for k, device in enumerate(NMOS):
    if k and device[1] != NMOS[k - 1][1]:
        x += GAP_OXIDE
    x = place_mos(x, Y_N, device, True, Y_N - 1.0) + 1.2
tap(X_ROW - 0.5, Y_N - 2.0, x, Y_N - 1.0, True)

#---- PMOS row: vbuf well, capacitors, vddl well ----------------------------------
x, wells = X_ROW, []
for device in PMOS + [None]:
    if wells and (device is None or wells[-1][0] != device[5]):
        if wells[-1][0] == CAPS_AFTER:
            x += 1.0
            for name, top_net, bottom_net, w, l in CAPS:
                x = place_cap(x, Y_P - H_P, top_net, bottom_net, w, l)
        x += GAP_WELL - 1.2
    if device is None:
        break
    if not wells or wells[-1][0] != device[5]:
        wells.append([device[5], x, x])
    x = place_mos(x, Y_P, device, False, Y_P + 1.0)
    wells[-1][2] = x
    x += 1.2
for body, x1, x2 in wells:
    rect("NWell", x1 - 0.62, Y_P - H_P - 1.2, x2 + 0.62, Y_P + 2.4)
    tap(x1, Y_P + 1.0, x2, Y_P + 2.0, False)

#---- stubs and tracks ----------------------------------------------------------
spans = stubs(terminals, y_track)

# junction columns at the channel's left end, one a net on both sides or a port
port_at = columns(joined, spans, y_track, X_JOIN)

#---- ports ---------------------------------------------------------------------
for net in PORTS:
    row, yt = port_at[net]
    label("Metal2", X_JOIN - 1.0, yt, X_JOIN + 0.6 * joined.index(net) + 0.3, yt + 0.3, net)

finish("build/gds/lvlshift.gds", "LVLSHIFT_GDS")
