#-------------------------------------------------------------------------------
# bias.py  drawn bias distribution and supply-good hold
#-------------------------------------------------------------------------------
import os
import sys

import klayout.db as db
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw
from draw import g, rect, cuts, via, pcell, tap, ring, label, strip, bar_y, gate_stack, tab, \
    strip_nets, leg, place_cols, gate_terms, \
    start, finish

#---- devices (sizes of spice/bias.spice) --------------------------------------
# name     d        g       s      b      w     l     ng
MOS = {
    "XMdd":  ("dd",    "td3",  "vss",  "vss",  2,    4,    1),
    "XMhd":  ("hd",    "td3",  "vss",  "vss",  0.5,  8,    1),
    "XMswd": ("dd",    "g",    "hd",   "vss",  1,    0.45, 1),
    "XMdb":  ("db",    "tb3",  "vss",  "vss",  2,    4,    1),
    "XMhb":  ("hb",    "tb3",  "vss",  "vss",  0.5,  8,    1),
    "XMswb": ("db",    "g",    "hb",   "vss",  1,    0.45, 1),
    "XMn1":  ("g",     "dd",   "vss",  "vss",  1,    0.45, 1),
    "XMn2":  ("g",     "db",   "vss",  "vss",  1,    0.45, 1),
    "XMn3":  ("g",     "di",   "vss",  "vss",  1,    0.45, 1),
    "XMgbn": ("gb",    "g",    "vss",  "vss",  1,    0.45, 1),
    "XMdr":  ("gd",    "gb",   "vss",  "vss",  1,    0.45, 1),
    "XMd1n": ("gdb",   "gd",   "vss",  "vss",  1,    0.45, 1),
    "XMd2n": ("ge",    "gdb",  "vss",  "vss",  1,    0.45, 1),
    "XMgon": ("good",  "gdb",  "vss",  "vss",  2,    0.45, 1),
    "XMzn":  ("hzb",   "hiz",  "vss",  "vss",  1,    0.45, 1),
    "XMhn1": ("hold",  "ge",   "hn",   "vss",  4,    0.45, 1),
    "XMhn2": ("hn",    "hzb",  "vss",  "vss",  4,    0.45, 1),
    "XMhi2": ("holdn", "hold", "vss",  "vss",  1,    0.45, 1),
    "XMrd":  ("hr",    "nb",   "vss",  "vss",  0.5,  8,    1),
    "XMr1":  ("nh",    "hold", "vss",  "vss",  1,    0.45, 1),
    "XMr2":  ("nh",    "hr",   "vss",  "vss",  1,    0.45, 1),
    "XMgn":  ("holdg", "nh",   "vss",  "vss",  12,   0.45, 3),
    "XMpd":  ("pg",    "pg",   "vbuf", "vbuf", 4,    4,    1),
    "XMpld": ("dd",    "pg",   "vbuf", "vbuf", 4,    4,    1),
    "XMplb": ("db",    "pg",   "vbuf", "vbuf", 4,    4,    1),
    "XMcs":  ("gc",    "pg",   "vbuf", "vbuf", 0.4,  8,    1),
    "XMpr":  ("pr",    "pr",   "vbuf", "vbuf", 32,   4,    8),
    "XMpi":  ("di",    "pr",   "vbuf", "vbuf", 3.6,  4,    1),
    "XMp1":  ("g1",    "dd",   "vbuf", "vbuf", 1,    0.4,  1),
    "XMp2":  ("g2",    "db",   "g1",   "vbuf", 1,    0.4,  1),
    "XMp3":  ("g",     "di",   "g2",   "vbuf", 1,    0.4,  1),
    "XMgbp": ("gb",    "g",    "vbuf", "vbuf", 2,    0.4,  1),
    "XMcw":  ("gd",    "gb",   "gc",   "vbuf", 1,    0.4,  1),
    "XMd1p": ("gdb",   "gd",   "vbuf", "vbuf", 2,    0.4,  1),
    "XMd2p": ("ge",    "gdb",  "vbuf", "vbuf", 2,    0.4,  1),
    "XMgop": ("good",  "gdb",  "vbuf", "vbuf", 4,    0.4,  1),
    "XMzp":  ("hzb",   "hiz",  "vbuf", "vbuf", 2,    0.4,  1),
    "XMhp1": ("hold",  "ge",   "vbuf", "vbuf", 8,    0.4,  2),
    "XMhp2": ("hold",  "hzb",  "vbuf", "vbuf", 8,    0.4,  2),
    "XMhi1": ("holdn", "hold", "vbuf", "vbuf", 2,    0.4,  1),
    "XMru":  ("hr",    "holdn", "vbuf", "vbuf", 2,   0.4,  1),
    "XMr3":  ("nr",    "hold", "vbuf", "vbuf", 2,    0.4,  1),
    "XMr4":  ("nh",    "hr",   "nr",   "vbuf", 2,    0.4,  1),
    "XMgp":  ("holdg", "nh",   "vbuf", "vbuf", 8,    0.4,  2),
}

# Matched sets share one strip, cut into segments by |. A letter is one finger; inside a
# segment two fingers share each drain column, so only a segment's end finger stands alone.
# D is a dummy on the strip's source net. A letter may carry its own source.
# set     unit finger w  l  source  {letter: (device, drain, gate[, source])}
STRIPS = {
    "out": (4, 4, "vss", {"M": ("XM1", "nc", "nb"), "1": ("XMo1", "s1", "nb"),
                          "2": ("XMo2", "s2", "nb"), "3": ("XMo3", "s3", "nb"),
                          "4": ("XMo4", "s4", "nb"), "P": ("XMop", "sp", "nb"),
                          "I": ("XMoi", "si", "nb")}),
    "cas": (4, 1, "vss", {"M": ("XM2",  "nb",      "iref", "nc"),
                          "1": ("XMc1", "ib_core", "iref", "s1"),
                          "2": ("XMc2", "ib_hi",   "iref", "s2"),
                          "3": ("XMc3", "ib_lo",   "iref", "s3"),
                          "4": ("XMc4", "ib_x",    "iref", "s4"),
                          "P": ("XMcp", "pg",      "iref", "sp"),
                          "I": ("XMci", "di",      "iref", "si")}),
}

# Kit resistors, bent so that both ends face the channel. The kit's model counts a bend as
# ps + 1.08 w, shorter than Magic's ps + 2 w, so the extracted ones simulate 5-9 % low.
# name    a      b      kind     w    l     bends
RES = {
    "XRc":  ("iref", "nb",  "rppd",  0.5, 39,   3),
    "XRi":  ("pr",   "vss", "rppd",  0.5, 200,  15),
}

# Divider strings of equal units side by side; neighbours are joined on Metal2, and only
# the ends and the tap reach the channel.
# name    kind     w    l     bends  nodes, top to bottom                          tap
STRINGS = {
    "XRd": ("rhigh", 0.5, 9.2,  1, ["vdd"] + [f"td{i}" for i in range(1, 13)] + ["vss"], "td3"),
    "XRb": ("rhigh", 0.5, 44.5, 3, ["vbuf"] + [f"tb{i}" for i in range(1, 5)] + ["vss"], "tb3"),
}

# name    top plate  side (cmim, bottom plate on vss)
CAPS = [("XCg", "g", 7), ("XCh", "hr", 12), ("XCd", "gd", 18)]

#---- rows ---------------------------------------------------------------------
# Each unit is a lower row (gate bars up), a channel of Metal2 tracks and an upper row (gate
# bars down). In the output strip XM1 and XMo1..4 are mirrored about the strip's centre;
# XMop and XMoi sit half a finger to either side of it.
# lower kind  lower row                                 upper kind  upper row
UNITS = [
    ("nmosHV", [("strip", "out", "D1|2M|34|PI|43|M2|1D"), ("mos", "XMrd")],
     "nmosHV", [("strip", "cas", "D|11|22|MM|P|I|33|44|D"), ("mos", "XMdd"), ("mos", "XMhd"),
                ("mos", "XMswd"), ("mos", "XMdb"), ("mos", "XMhb"), ("mos", "XMswb")]),
    ("nmosHV", [("mos", n) for n in ("XMn1", "XMn2", "XMn3", "XMgbn", "XMdr", "XMd1n", "XMd2n",
                                     "XMgon", "XMzn", "XMhn1", "XMhn2", "XMhi2", "XMr1", "XMr2",
                                     "XMgn")],
     "nmosHV", [("string", "XRd"), ("string", "XRb"), ("res", "XRc"), ("res", "XRi")]),
    ("pmosHV", [("mos", n) for n in ("XMpd", "XMpld", "XMplb", "XMcs", "XMpr", "XMpi")],
     "pmosHV", [("mos", n) for n in ("XMp1", "XMp2", "XMp3", "XMgbp", "XMcw", "XMd1p", "XMd2p",
                                     "XMgop", "XMzp", "XMhp1", "XMhp2", "XMhi1", "XMru", "XMr3",
                                     "XMr4", "XMgp")]),
]
RAIL = {"nmosHV": "vss", "pmosHV": "vbuf"}
PORTS = ["iref", "hiz", "ib_core", "ib_hi", "ib_lo", "ib_x", "hold", "holdg", "good", "vdd", "vbuf"]
GAP = 1.2                              # between devices in a row
TRACK = 0.6                            # channel track pitch

ly, top = start("bias")

X_RING, Y_RING = 0.0, 0.0              # outer corner of the substrate ring
RING_W = 0.7


def item_nets(kind, item):
    """Nets an item drops onto its channel, its body and its height."""
    what, name = item[0], item[1]
    if what == "strip":
        wf, l, source, nets = STRIPS[name]
        found = set()
        for part in item[2].split("|"):
            cols, gates = strip_nets(part, source, nets)
            found |= set(cols + gates)
        return found - {RAIL[kind]}, source, wf
    if what == "mos":
        d, gn, s, b, w, l, ng = MOS[name]
        return {d, gn, s} - {RAIL[kind]}, b, w / ng
    if what == "string":
        kind_r, w, length, bends, nodes, tap_ = STRINGS[name]
        return {nodes[0], nodes[-1], tap_}, None, leg(w, length, bends) + w + 1.2
    a, b, kind_r, w, length, bends = RES[name]
    return {a, b}, None, leg(w, length, bends) + w + 1.2


#---- bands and junction columns ------------------------------------------------
# A net on more than one band (one side of one channel) gets a Metal3 column at the left;
# vbuf's column also takes the n-well taps, vss's meets the ring, and the capacitors' nets
# take Metal4 lines to their plates.
bands = []
for u, (lk, lower, uk, upper) in enumerate(UNITS):
    bands.append(sorted(set().union(*(item_nets(lk, it)[0] for it in lower))))
    bands.append(sorted(set().union(*(item_nets(uk, it)[0] for it in upper))))
count = {}
for nets in bands:
    for n in nets:
        count[n] = count.get(n, 0) + 1
joined = {n for n, c in count.items() if c > 1} | {"vbuf", "vss"} | {c[1] for c in CAPS}
joined = sorted(joined)
X_J = X_RING + RING_W + 1.0
col_x = {n: X_J + TRACK * i + 0.15 for i, n in enumerate(joined)}
X_ROW = X_J + TRACK * len(joined) + 1.5

#---- placement ----------------------------------------------------------------
terminals = []                         # per band: (net, x, y of the stub's row end)
taps = []                              # (x1, y1, x2, y2, net)
wells = []                             # (net, x1, y1, x2, y2)


def place_item(kind, item, x, base, bar_up, tie_y, term):
    """Draw one item with its row edge at base; return the x after it."""
    what, name = item[0], item[1]
    nets, body, wf = item_nets(kind, item)
    y0 = base if bar_up else base - wf
    if what == "strip":
        wf, l, source, letters = STRIPS[name]
        for part in item[2].split("|"):
            cols, gates = strip_nets(part, source, letters)
            colx, bars = place_cols(kind, x, y0, wf, l, cols, gates, bar_up, source, tie_y, term, RAIL[kind])
            gate_terms(x, y0, wf, l, cols, bars, bar_up, term)
            x += 0.3 + len(gates) * (0.38 + l) + 0.8
        return x - 0.8
    if what == "mos":
        d, gn, s, b, w, l, ng = MOS[name]
        cols = [s if k % 2 == 0 else d for k in range(ng + 1)]
        colx, bars = place_cols(kind, x, y0, wf, l, cols, [gn] * ng, bar_up, b, tie_y, term, RAIL[kind], 1.1)
        gx = x + 0.34 + (0.38 + l) * (ng - 1) + l + 0.8
        gate_terms(x, y0, wf, l, cols, bars, bar_up, term, gx)
        return x + 0.3 + ng * (0.38 + l) + 1.1
    row = "n" if bar_up else "p"
    y = base + wf if bar_up else base - wf
    if what == "res":
        a, b, kind_r, w, length, bends = RES[name]
        return draw.place_res({row: term}, x, y, kind_r, a, b, w, length, bends, row)
    kind_r, w, length, bends, nodes, tap_ = STRINGS[name]
    ends = []
    for a, b in zip(nodes, nodes[1:]):
        x = draw.place_res({row: ends}, x, y, kind_r, a, b, w, length, bends,
                            row) + 0.6
    dy = -0.2 if bar_up else 0.2
    for (net, x1, y1), (net2, x2, y2) in zip(ends[1::2], ends[2::2]):
        rect("Metal2", x1 - 0.2, y1 + dy - 0.2, x2 + 0.2, y1 + dy + 0.2)
    kept = set()
    for net, tx, ty in ends:
        if net in (nodes[0], nodes[-1], tap_) and net not in kept:
            term.append((net, tx, ty))
            kept.add(net)
    return x - 0.6


def place_row(kind, items, base, bar_up, term):
    tie_y = base - 1.0 if bar_up else base + 1.0
    x, groups = X_ROW, []
    for it in items:
        body = item_nets(kind, it)[1]
        if body and groups and groups[-1][0] != body:
            x += 3.0
        x0 = x
        x = place_item(kind, it, x, base, bar_up, tie_y, term)
        if body:
            if groups and groups[-1][0] == body:
                groups[-1][2] = x
            else:
                groups.append([body, x0, x])
        x += GAP
    wmax = max(item_nets(kind, it)[2] for it in items)
    if groups:
        # one thick-oxide band over the row's transistors: gaps under 0.86 um between the
        # devices' own bands fail TGO.e
        x_mos = max(x for body, x1, x in groups)
        wmos = max(item_nets(kind, it)[2] for it in items if it[0] in ("mos", "strip"))
        y1, y2 = (base - 0.62, base + wmos + 0.62) if bar_up else (base - wmos - 0.62, base + 0.62)
        rect("ThickGateOx", X_ROW - 0.62, y1, x_mos + 0.62, y2)
    ty = (base - 2.0, base - 1.0) if bar_up else (base + 1.0, base + 2.0)
    for body, x1, x2 in groups:
        taps.append((x1, ty[0], x2, ty[1], body))
        if kind == "pmosHV":
            y1, y2 = (base - 2.4, base + wmax + 1.2) if bar_up else (base - wmax - 1.2, base + 2.4)
            wells.append((body, x1 - 0.62, y1, x2 + 0.62, y2))
    if not groups:
        # a row of resistors still ties the substrate
        taps.append((X_ROW, ty[0], x - GAP, ty[1], "vss"))
    return x - GAP, wmax


Y0 = Y_RING + RING_W + 3.0
base, x_end = Y0, 0.0
for u, (lk, lower, uk, upper) in enumerate(UNITS):
    lo_term, up_term = [], []
    x1, w_lo = place_row(lk, lower, base, True, lo_term)
    lo_nets, up_nets = bands[2 * u], bands[2 * u + 1]
    y_ch = base + w_lo + 1.0
    y_up = y_ch + TRACK * len(lo_nets) + 0.3
    w_up = max(item_nets(uk, it)[2] for it in upper)
    top_ = y_up + TRACK * (len(up_nets) - 1) + 0.3 + 1.0 + w_up
    x2, _ = place_row(uk, upper, top_, False, up_term)
    x_end = max(x_end, x1, x2)
    terminals.append((lo_term, y_ch, lo_nets, True))
    terminals.append((up_term, y_up, up_nets, False))
    nxt = UNITS[u + 1] if u + 1 < len(UNITS) else None
    if nxt is None:
        y_top = top_ + 2.0
    elif uk == nxt[0]:
        base = top_ + 3.0              # one tap strip serves both rows
    else:
        base = top_ + 7.8              # n-well 3 um from the p-tap's neighbour row

#---- taps and wells -------------------------------------------------------------
# A tap strip shared by two rows is drawn once, as the union of both.
merged = []
for t in sorted(taps, key=lambda t: (t[4], t[1])):
    m = merged[-1] if merged else None
    if m and m[4] == t[4] and t[1] <= m[3] + 0.01:
        merged[-1] = (min(m[0], t[0]), m[1], max(m[2], t[2]), max(m[3], t[3]), m[4])
    else:
        merged.append(t)
for x1, y1, x2, y2, net in merged:
    tap(x1, y1, x2, y2, net == "vss")
    if net == "vss":
        rect("Metal1", X_RING + RING_W, y1, x1, y2)
    elif net == "vbuf":
        jx = col_x["vbuf"]
        rect("Metal1", jx - 0.15, y1, x1, y2)
        via("Metal1", jx - 0.15, y1 + 0.1, jx + 0.15, y2 - 0.1)
        via("Metal2", jx - 0.15, y1 + 0.1, jx + 0.15, y2 - 0.1)

# Wells of one net closer than 2 um are closed into one.
for net in sorted({w[0] for w in wells}):
    region = db.Region()
    for w in wells:
        if w[0] == net:
            region.insert(db.DBox(g(w[1]), g(w[2]), g(w[3]), g(w[4])).to_itype(draw.ly.dbu))
    region = region.merged().sized(1000).sized(-1000)
    draw.top.shapes(draw.layer["NWell"]).insert(region)

#---- capacitors, over the PMOS rows ----------------------------------------------
# Bottom plates share one vss line on Metal4; each top plate leaves by a TopMetal1 tongue
# to a Metal5 pad and its own Metal4 line, at its own height.
extra = {"vss": []}
cy = y_top - max(c[2] for c in CAPS) - 0.6
cx = x_end - sum(c[2] + 7.0 for c in CAPS) + 7.0 - 0.6
Y_VSS4 = (cy + 1.2, cy + 2.2)
for i, (name, net, side) in enumerate(CAPS):
    pcell("cmim", cx, cy, w=f"{side}u", l=f"{side}u")
    cuts("Via4", cx + 1.0, Y_VSS4[0] + 0.06, cx + side - 1.0, Y_VSS4[1] - 0.06)
    y4 = (cy + 3.5 + 1.2 * i, cy + 4.1 + 1.2 * i)
    rect("TopMetal1", cx - 5.0, y4[0] - 2.0, cx + 2.0, y4[1] + 2.0)
    rect("Metal5", cx - 4.5, y4[0] - 1.2, cx - 1.5, y4[1] + 1.2)
    cuts("TopVia1", cx - 4.4, y4[0] - 1.1, cx - 1.6, y4[1] + 1.1, 0.42, 0.42)
    cuts("Via4", cx - 4.4, y4[0] + 0.06, cx - 1.6, y4[1] - 0.06)
    rect("Metal4", col_x[net] - 0.15, y4[0], cx - 1.6, y4[1])
    extra[net] = [y4]
    x_cap_end = cx + side - 1.0
    cx += side + 7.0
rect("Metal4", col_x["vss"] - 0.15, Y_VSS4[0], x_cap_end, Y_VSS4[1])
extra["vss"].append(Y_VSS4)

#---- stubs, tracks and junction columns ------------------------------------------
ends = {}                              # net: [y of each track or line on its column]
tracks = {}                            # net: (x, y) of one track's left end, for ports
for term, y_band, nets, below in terminals:
    y_track = {n: y_band + TRACK * i for i, n in enumerate(nets)}
    spans = {}
    for net, tx, ty in term:
        yt = y_track[net]
        if below:
            rect("Metal3", tx - 0.1, ty, tx + 0.1, yt + 0.3)
        else:
            rect("Metal3", tx - 0.1, yt, tx + 0.1, ty)
        cuts("Via2", tx - 0.095, yt + 0.055, tx + 0.095, yt + 0.245)
        a, b = spans.get(net, (tx, tx))
        spans[net] = (min(a, tx), max(b, tx))
    for net, (a, b) in spans.items():
        yt = y_track[net]
        if net in col_x:
            a = col_x[net]
            cuts("Via2", a - 0.095, yt + 0.055, a + 0.095, yt + 0.245)
            ends.setdefault(net, []).append((yt, yt + 0.3))
        tracks.setdefault(net, (a, yt))
        rect("Metal2", a - 0.3, yt, b + 0.3, yt + 0.3)
for net, lines in extra.items():
    jx = col_x[net]
    for y1, y2 in lines:
        cuts("Via3", jx - 0.095, y1 + 0.1, jx + 0.095, y2 - 0.1)
    ends[net] = ends.get(net, []) + lines
for x1, y1, x2, y2, net in merged:
    if net == "vbuf":
        ends.setdefault("vbuf", []).append((y1, y2))

# vss's column reaches down to the ring
jx = col_x["vss"]
via("Metal1", jx - 0.15, Y_RING + 0.1, jx + 0.15, Y_RING + RING_W - 0.1)
via("Metal2", jx - 0.15, Y_RING + 0.1, jx + 0.15, Y_RING + RING_W - 0.1)
ends["vss"].append((Y_RING + 0.1, Y_RING + 0.6))
for net, jx in col_x.items():
    ys = [y for pair in ends[net] for y in pair]
    rect("Metal3", jx - 0.15, min(ys), jx + 0.15, max(ys))

#---- guard ring and ports --------------------------------------------------------
X_END = x_end + 1.5
Y_END = y_top + 1.5
ring(X_RING, Y_RING, X_END + RING_W, Y_END + RING_W, RING_W, True)
label("Metal1", X_RING, Y_RING + 5.0, X_RING + RING_W, Y_RING + 7.0, "vss")
for net in PORTS:
    if net in col_x:
        jx = col_x[net]
        y1 = min(y for pair in ends[net] for y in pair if y > Y_RING + RING_W)
        label("Metal3", jx - 0.15, y1, jx + 0.15, y1 + 1.0, net)
    else:
        x1, yt = tracks[net]
        label("Metal2", x1 - 0.3, yt, x1 + 0.9, yt + 0.3, net)

finish("build/gds/bias.gds", "BIAS_GDS")
