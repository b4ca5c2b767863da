#-------------------------------------------------------------------------------
# core_amp.py  drawn driver op-amp
#-------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db
import draw
from draw import g, rect, cuts, via, pcell, tap, ring, label, strip, bar_y, gate_stack, tab, \
    strip_nets, leg, place_cols, gate_terms, \
    start, finish

#---- devices (sizes of spice/core_amp.spice) ----------------------------------
# name    d      g      s      b      w     l     ng
MOS = {
    "XMPP": ("vcp",  "vcp",  "vbuf", "vbuf", 4,    8,    1),
    "XMIP": ("hizb", "hiz",  "vbuf", "vbuf", 20,   0.4,  4),
    "XMLP": ("hizl", "hizb", "vbuf", "vbuf", 8,    0.4,  1),
    "XMAP": ("inn",  "hizl", "g2",   "vbuf", 20,   0.4,  4),
    "XMBP": ("r",    "hizb", "g2",   "vbuf", 20,   0.4,  4),
    "XMNC": ("vcn",  "vcn",  "vss",  "vss",  2,    11,   1),
    "XM11": ("r",    "o1",   "vss",  "vss",  48,   1,    8),
    "XMIN": ("hizb", "hiz",  "vss",  "vss",  1,    0.45, 1),
    "XMLN": ("hizl", "hizb", "vss",  "vss",  40,   0.45, 8),
    "XMAN": ("inn",  "hizb", "g2",   "vss",  10,   0.45, 2),
    "XMBN": ("r",    "hizl", "g2",   "vss",  10,   0.45, 2),
}

# Matched sets share one strip. A letter is one finger; fingers pair up on a shared drain, so
# a device with an odd count has one finger at a strip end. D is a dummy on the source net,
# and | breaks the diffusion.
# set     unit finger w  l    source  {letter: (device, drain, gate)}
STRIPS = {
    "nb":  (8,  26, "vss",  {"A": ("XM3", "f1", "nb"), "B": ("XM4", "f2", "nb"),
                             "N": ("XMNB", "nb", "nb"), "P": ("XMNP", "vcp", "nb")}),
    "in":  (10, 1,  "tl",   {"A": ("XM1", "f1", "inp"), "B": ("XM2", "f2", "g2")}),
    "ld":  (10, 5,  "vbuf", {"A": ("XM7", "p7", "d6"), "B": ("XM8", "p8", "d6")}),
    "pb":  (6.25, 4, "vbuf", {"N": ("XMPN", "nb", "ib"), "C": ("XMPC", "vcn", "ib")}),
    "ib":  (5,  4,  "vbuf", {"B": ("XMPB", "ib", "ib"), "T": ("XMPT", "tl", "ib"),
                             "A": ("XMP7", "r", "ib")}),
}

# Cascode pairs have their own sources, so each finger is its own device, all of one
# orientation (source left), in ABBA order.
# set     kind      finger w  l   {letter: (device, source, drain, gate)}
SINGLES = {
    "cn":  ("nmosHV", 12, 1, {"A": ("XM5", "f1", "o1", "vcn"), "B": ("XM6", "f2", "d6", "vcn")}),
    "cp":  ("pmosHV", 12, 1, {"A": ("XM9", "p7", "o1", "vcp"), "B": ("XM10", "p8", "d6", "vcp")}),
}

# name    a     b     w   l    bends
RZ = ("XRZ", "o1", "cz", 1, 48, 5)
CC = 38.3                              # XCC, cmim, top plate cz, bottom plate r

#---- rows ---------------------------------------------------------------------
# Each unit is a lower row (gate bars up), a channel of Metal2 tracks and an upper row (gate
# bars down). XM3/XM4 fill four rows of the nb strip with equal counts weighted by row; their
# centroids coincide when the second row sits midway between the first and the third.
# lower kind  lower row                                  upper kind  upper row
UNITS = [
    ("nmosHV", [("strip", "nb", "AAABB")],                "nmosHV", [("strip", "nb", "DBBNN")]),
    ("nmosHV", [("strip", "nb", "BAAPP")],                "nmosHV", [("strip", "nb", "DBBAA")]),
    ("nmosHV", [("mos", "XMNC"), ("singles", "cn", "ABBA"), ("mos", "XM11"), ("mos", "XMIN"),
                ("mos", "XMLN"), ("mos", "XMAN"), ("mos", "XMBN"), ("res", "XRZ")],
     "pmosHV", [("strip", "in", "D|A" + "BBAA" * 19 + "BB" + "A|D")]),
    ("pmosHV", [("strip", "ld", "DAABBBBAAD"), ("singles", "cp", "ABBA"), ("mos", "XMPP"),
                ("mos", "XMIP"), ("mos", "XMLP"), ("mos", "XMAP"), ("mos", "XMBP"),
                ("strip", "pb", "DNNCCD")],
     "pmosHV", [("strip", "ib", "BBBBB" + "AA" * 9 + "TTT")]),
    ("pmosHV", [("strip", "ib", "D" + "AA" * 8 + "D")],
     "pmosHV", [("strip", "ib", "D" + "AA" * 8 + "D")]),
]
RAIL = {"nmosHV": "vss", "pmosHV": "vbuf"}
GAP = 1.2                              # between devices in a row
TRACK = 0.6                            # channel track pitch
ly, top = start("core_amp")

X_RING, Y_RING = 0.0, 0.0              # outer corner of the substrate ring
RING_W = 0.7


def item_nets(kind, item):
    """Nets an item drops onto its channel, its body and its finger widths."""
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
    if what == "singles":
        dev_kind, wf, l, nets = SINGLES[name]
        return {n for c in item[2] for n in nets[c][1:]}, RAIL[kind], wf
    name, a, b, w, length, bends = RZ
    return {a, b}, None, leg(w, length, bends) + w + 1.2


#---- bands and junction columns ------------------------------------------------
# A net on more than one band (one side of one channel) gets a Metal3 column at the left;
# vbuf's column also takes the n-well taps, r's and cz's the Metal4 lines to XCC.
# The hiz lines keep to the end of each band and of the columns: beside g2 the hiz track took
# 27 fF of g2's fall at a load reversal into the hold line (design review R4).
LOGIC = ("hiz", "hizb", "hizl")


def track_order(nets):
    return draw.track_order(nets, LOGIC)


bands = []
for u, (lk, lower, uk, upper) in enumerate(UNITS):
    bands.append(track_order(set().union(*(item_nets(lk, it)[0] for it in lower))))
    bands.append(track_order(set().union(*(item_nets(uk, it)[0] for it in upper))))
count = {}
for nets in bands:
    for n in nets:
        count[n] = count.get(n, 0) + 1
joined = track_order({n for n, c in count.items() if c > 1} | {"cz", "vbuf"})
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
    if what == "singles":
        dev_kind, wf, l, letters = SINGLES[name]
        for c in item[2]:
            dev, s, d, gn = letters[c]
            colx, bars = place_cols(kind, x, y0, wf, l, [s, d], [gn], bar_up, RAIL[kind], tie_y,
                                    term, RAIL[kind])
            gate_terms(x, y0, wf, l, [s, d], bars, bar_up, term)
            x += 0.3 + 0.38 + l + 1.0
        return x - 1.0
    name, a, b, w, length, bends = RZ
    return draw.place_res({"n": term}, x, base + wf, "rppd", a, b, w, length, bends, "n")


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
    # one thick-oxide band over the row's transistors: gaps under 0.86 um between the
    # devices' own bands fail TGO.e
    x_mos = max(x for body, x1, x in groups)
    y1, y2 = (base - 0.62, base + wmax + 0.62) if bar_up else (base - wmax - 0.62, base + 0.62)
    rect("ThickGateOx", X_ROW - 0.62, y1, x_mos + 0.62, y2)
    for body, x1, x2 in groups:
        ty = (base - 2.0, base - 1.0) if bar_up else (base + 1.0, base + 2.0)
        taps.append((x1, ty[0], x2, ty[1], body))
        if kind == "pmosHV":
            y1, y2 = (base - 2.4, base + wmax + 1.2) if bar_up else (base - wmax - 1.2, base + 2.4)
            wells.append((body, x1 - 0.62, y1, x2 + 0.62, y2))
    return x - GAP, wmax


Y0 = Y_RING + RING_W + 3.0
base, x_end, centres = Y0, 0.0, []
channels = []                          # (lower band y0, lower nets, upper band y0, upper nets)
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
    centres.append((base + w_lo / 2, top_ - w_up / 2))
    nxt = UNITS[u + 1] if u + 1 < len(UNITS) else None
    if nxt is None:
        y_top = top_ + 2.0
    elif item_nets(uk, upper[0])[1] == item_nets(nxt[0], nxt[1][0])[1]:
        base = top_ + 3.0              # one tap strip serves both rows
    else:
        base = top_ + 7.8              # wells of two nets, 3 um apart
    if u == 0:
        # the second nb unit's lower row midway: centre(R1) - centre(R0) = centre(R2) - centre(R1)
        base = max(base, 2 * centres[0][1] - centres[0][0] - STRIPS["nb"][0] / 2)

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

#---- Miller capacitor XCC, over the current sources -----------------------------
cx, cy = x_end - CC - 0.6, y_top - CC - 0.6
pcell("cmim", cx, cy, w=f"{CC}u", l=f"{CC}u")
Y_R4 = (cy + 2.0, cy + 3.0)             # r's Metal4 line, via4 up to the bottom plate
cuts("Via4", cx + 1.0, Y_R4[0] + 0.06, cx + CC - 1.0, Y_R4[1] - 0.06)
rect("Metal4", col_x["r"] - 0.15, Y_R4[0], cx + CC - 1.0, Y_R4[1])
Y_CZ = (cy + 8.0, cy + 8.6)            # cz's Metal4 line, to a Metal5 pad under the top plate
rect("TopMetal1", cx - 5.0, Y_CZ[0] - 2.0, cx + 2.0, Y_CZ[1] + 2.0)
rect("Metal5", cx - 4.5, Y_CZ[0] - 1.2, cx - 1.5, Y_CZ[1] + 1.2)
cuts("TopVia1", cx - 4.4, Y_CZ[0] - 1.1, cx - 1.6, Y_CZ[1] + 1.1, 0.42, 0.42)
cuts("Via4", cx - 4.4, Y_CZ[0] + 0.06, cx - 1.6, Y_CZ[1] - 0.06)
rect("Metal4", col_x["cz"] - 0.15, Y_CZ[0], cx - 1.6, Y_CZ[1])
extra = {"r": [Y_R4], "cz": [Y_CZ]}

#---- stubs, tracks and junction columns ------------------------------------------
ends = {}                              # net: [y of each track or line on its column]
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
        else:
            ends.setdefault(net, [(yt, yt + 0.3)])
        rect("Metal2", a - 0.3, yt, b + 0.3, yt + 0.3)
for net, lines in extra.items():
    jx = col_x[net]
    cuts("Via3", jx - 0.095, lines[0][0] + 0.1, jx + 0.095, lines[0][1] - 0.1)
    ends[net] = ends.get(net, []) + lines
for x1, y1, x2, y2, net in merged:
    if net == "vbuf":
        ends.setdefault("vbuf", []).append((y1, y2))
for net, jx in col_x.items():
    ys = [y for pair in ends[net] for y in pair]
    rect("Metal3", jx - 0.15, min(ys), jx + 0.15, max(ys))

#---- guard ring and ports --------------------------------------------------------
X_END = x_end + 1.5
Y_END = y_top + 1.5
ring(X_RING, Y_RING, X_END + RING_W, Y_END + RING_W, RING_W, True)
label("Metal1", X_RING, Y_RING + 5.0, X_RING + RING_W, Y_RING + 7.0, "vss")
for net in ("inn", "r", "ib", "hiz", "vbuf"):
    jx = col_x[net]
    y1 = min(y for pair in ends[net] for y in pair)
    label("Metal3", jx - 0.15, y1, jx + 0.15, y1 + 1.0, net)
yt = ends["inp"][0][0]
x1 = min(tx for term, y_band, nets, below in terminals for net, tx, ty in term if net == "inp")
label("Metal2", x1 - 0.3, yt, x1 + 0.9, yt + 0.3, "inp")

finish("build/gds/core_amp.gds", "CORE_AMP_GDS")
