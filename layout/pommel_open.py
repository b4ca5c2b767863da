#-------------------------------------------------------------------------------
# pommel_open.py  assembled analog macro of pommel-drive
#-------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db
from draw import rect, cuts, stack, label, start, finish

#---- kit figures (technology LEF of the kit) ------------------------------------
# Area and fringe capacitance in aF/um^2 and aF/um, DC current density in mA/um of width,
# and for a cut layer in mA a cut.
CAP_AREA = {"Metal2": 18.1, "Metal3": 12.0, "Metal4": 8.94, "Metal5": 7.13, "TopMetal1": 5.64}
CAP_EDGE = {"Metal2": 44.7, "Metal3": 44.8, "Metal4": 45.0, "Metal5": 43.7, "TopMetal1": 50.8}
J_DC = {"Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0,
        "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}
RHO_TM1 = 0.021
I_COIL = 40.0                          # mA, the peak each power path carries

W = 0.36                               # signal wires on Metal4 and Metal5
PAD = 0.38                             # via landings, under the 0.39 um wide-metal rule
W_EXT = 0.3                            # port tracks carried out on Metal2

#---- placement ------------------------------------------------------------------
# instance  block       x        y      mirrored (ports then face +x)
PLACE = [
    ("xoc",   "out_core", -0.40,   0.00, False),
    ("xhi",   "buf_hi",   232.94,  50.00, True),
    ("xxs",   "xsense",   232.84,  99.50, True),
    ("xlsts", "lvlshift", 232.94,  158.10, True),
    ("xcore", "core_amp", 243.04,  51.00, False),
    ("xbias", "bias",     396.04,  51.00, False),
    ("xlshz", "lvlshift", 395.94,  158.10, False),
]

TOP, RIGHT = 198.80, 499.94            # the macro's edges: core_amp's top, bias's right side

#---- channels --------------------------------------------------------------------
# Channel C (x 232.94-242.94) between the stacked blocks and core_amp, channel D
# (x 390.94-395.94) between core_amp and bias. Supplies run on Metal3 in C, signals on
# Metal5 trunks; Metal4 crosses over core_amp, Metal5 drops into out_core.
VSS_C, VBUF_C = 233.25, 234.10
K = [235.50 + 0.78 * k for k in range(10)]
D = [391.30 + 0.78 * k for k in range(6)]

#---- port tracks carried to a channel -------------------------------------------------
# net, y of the track, x where it lands in the channel, x of its end at the block, what it
# lands on there: a Metal5 trunk (a full stack), a Metal3 trunk, or a Metal4 run
EXT = [
    # buf_hi
    ("gh",      66.55,  234.90,      232.94, "Metal4"),
    ("rep",     68.95,  234.90,      232.94, "Metal4"),
    ("vss",     70.75,  VSS_C,       232.94, "Metal3"),
    ("xk",      71.35,  K[3],        232.94, "Metal5"),
    ("holdg",   71.95,  K[4],        232.94, "Metal5"),
    ("ib_hi",   76.75,  K[7],        232.94, "Metal5"),
    ("out",     77.35,  K[0],        232.94, "Metal5"),
    ("r",       78.55,  K[1],        232.94, "Metal5"),
    ("vbuf",    82.15,  VBUF_C,      232.94, "Metal3"),
    # xsense, its tracks carried along their own free rows
    ("isns",    117.85, K[2],        172.11, "Metal5"),
    ("out",     119.65, K[0],        133.83, "Metal5"),
    ("vbuf",    123.25, VBUF_C,      229.19, "Metal3"),
    ("vss",     125.65, VSS_C,       222.89, "Metal3"),
    ("xk",      126.25, K[3],        195.61, "Metal5"),
    ("good",    126.85, K[6],        227.99, "Metal5"),
    ("hold",    128.05, K[5],        226.79, "Metal5"),
    ("test_h",  129.25, K[2],        225.59, "Metal5"),
    ("ib_x",    131.65, K[8],        220.51, "Metal5"),
    ("itest",   132.25, K[4],        205.39, "Metal5"),
    # lvlshift for test
    ("test_l",  164.45, K[5],        232.94, "Metal5"),
    ("vddl",    165.65, K[6],        232.94, "Metal5"),
    ("test_h",  166.85, K[2],        232.94, "Metal5"),
    ("vss",     168.65, VSS_C,       232.94, "Metal3"),
    ("vbuf",    175.85, VBUF_C,      232.94, "Metal3"),
    # core_amp, from its junction columns
    ("inn",     122.05, K[9],        248.19, "Metal5"),
    ("r",       123.25, K[1],        249.99, "Metal5"),
    ("hold",    124.45, K[5],        252.99, "Metal5"),
    ("inp",     128.35, K[7],        259.46, "Metal5"),
    ("ib_core", 162.25, 242.60,      247.59, "Metal4"),
    # bias
    ("ib_core", 69.15,  D[1],        424.15, "Metal5"),
    ("ib_hi",   69.75,  D[0],        428.01, "Metal4"),
    ("ib_lo",   70.35,  D[2],        440.69, "Metal5"),
    ("ib_x",    70.95,  D[0],        444.55, "Metal4"),
    ("iref",    71.55,  395.60,      409.19, "Metal4"),
    ("good",    96.25,  D[0] + 0.4,  404.99, "Metal4"),
    ("hiz_h",   96.85,  D[0],        405.59, "Metal5"),
    ("hold",    98.05,  D[0] + 0.4,  406.19, "Metal4"),
    ("holdg",   98.65,  D[0],        406.79, "Metal4"),
    ("vbuf",    104.95, D[4],        417.59, "Metal5"),
    ("vdd",     105.55, D[3],        420.59, "Metal5"),
    ("vss",     106.15, D[5],        418.19, "Metal5"),
    # lvlshift for hiz
    ("hiz_l",   164.45, 395.60,      395.94, "Metal4"),
    ("vddl",    165.65, D[2],        395.94, "Metal5"),
    ("hiz_h",   166.85, D[0],        395.94, "Metal5"),
    ("vss",     168.65, D[5],        395.94, "Metal5"),
    ("vbuf",    175.85, D[4],        395.94, "Metal5"),
]

#---- vertical trunks (net, layer, x, y from, y to) ------------------------------------
TRUNKS = [
    ("vss",     "Metal3", VSS_C, 50.10, 198.80),
    ("vbuf",    "Metal3", VBUF_C, 51.50, 198.80),
    ("vbuf",    "Metal5", VBUF_C, 34.55, 51.70),
    ("out",     "Metal5", K[0], 22.50, 119.65),
    ("r",       "Metal5", K[1], 31.45, 123.25),
    ("isns",    "Metal5", K[2], 14.40, 117.85),
    ("test_h",  "Metal5", K[2], 129.25, 166.85),
    ("xk",      "Metal5", K[3], 71.35, 126.25),
    ("holdg",   "Metal5", K[4], 27.35, 98.65),
    ("itest",   "Metal5", K[4], 132.25, 198.80),
    ("hold",    "Metal5", K[5], 98.05, 128.05),
    ("test_l",  "Metal5", K[5], 164.45, 190.00),
    ("good",    "Metal5", K[6], 96.25, 126.85),
    ("vddl",    "Metal5", K[6], 165.65, 198.80),
    ("ib_hi",   "Metal5", K[7], 69.75, 76.75),
    ("inp",     "Metal5", K[7], 128.35, 198.80),
    ("ib_x",    "Metal5", K[8], 70.95, 131.65),
    ("inn",     "Metal5", K[9], 122.05, 198.80),
    ("gh",      "Metal5", 222.00, 40.36, 66.55),
    ("rep",     "Metal5", 220.00, 36.95, 68.95),
    ("hiz_h",   "Metal5", D[0], 96.85, 166.85),
    ("ib_core", "Metal5", D[1], 69.15, 162.25),
    ("ib_lo",   "Metal5", D[2], 29.15, 70.35),
    ("vddl",    "Metal5", D[2], 165.65, 191.50),
    ("vdd",     "Metal5", D[3], 41.70, 105.55),
    ("vbuf",    "Metal5", D[4], 104.95, 175.85),
    ("vss",     "Metal5", D[5], 106.15, 168.65),
]

#---- horizontal runs (net, layer, y, x from, x to) ----------------------------------
RUNS = [
    # into out_core: onto its Metal4 lines and its buffer's junction columns
    ("out",     "Metal5", 22.50, 196.00, K[0]),
    ("out",     "Metal4", 26.15, K[0], 349.35),
    ("holdg",   "Metal4", 27.35, 230.44, K[4]),
    ("ib_lo",   "Metal4", 29.15, 247.46, D[2]),
    ("r",       "Metal4", 31.45, 233.40, K[1]),
    ("vbuf",    "Metal4", 34.55, VBUF_C, 239.14),
    ("isns",    "Metal4", 14.40, 170.40, K[2]),
    ("gh",      "Metal4", 66.55, 222.00, 234.90),
    ("rep",     "Metal4", 68.95, 220.00, 234.90),
    ("vdd",     "Metal4", 41.70, 0.50, D[3]),
    ("vss",     "Metal4", 50.30, 226.40, VSS_C),
    # from bias over core_amp to channel C
    ("ib_hi",   "Metal4", 69.75, K[7], D[0]),
    ("ib_x",    "Metal4", 70.95, K[8], D[0]),
    ("good",    "Metal4", 96.25, K[6], D[0] + 0.4),
    ("hold",    "Metal4", 98.05, K[5], D[0] + 0.4),
    ("holdg",   "Metal4", 98.65, K[4], D[0]),
    ("vbuf",    "Metal4", 104.95, VBUF_C, D[4]),
    ("vss",     "Metal4", 106.15, VSS_C, D[5]),
    ("ib_core", "Metal4", 162.25, 242.60, D[1]),
    ("vbuf",    "Metal4", 146.40, VBUF_C, 251.49),
    # to the pins on the right edge
    ("iref",    "Metal4", 71.55, 395.60, 499.94),
    ("hiz_l",   "Metal4", 164.45, 395.60, 499.94),
    ("test_l",  "Metal4", 190.00, K[5], 499.94),
    ("vddl",    "Metal4", 191.50, K[6], D[2]),
]
# vss's own Metal4 drop to out_core's vss line
DROPS = [("vss", "Metal4", 226.40, 43.00, 50.48)]

#---- vias (net, x, y, lower, upper) ------------------------------------------------
VIAS = [
    ("vss",  VSS_C, 50.30, "Metal3", "Metal4"), ("vss", 226.40, 43.30, "Metal2", "Metal4"),
    ("vbuf", VBUF_C, 51.70, "Metal3", "Metal5"), ("vbuf", VBUF_C, 34.55, "Metal4", "Metal5"),
    ("vbuf", 239.14, 34.55, "Metal3", "Metal4"), ("vbuf", VBUF_C, 104.95, "Metal3", "Metal4"),
    ("vbuf", VBUF_C, 146.40, "Metal3", "Metal4"), ("vbuf", 251.49, 146.40, "Metal3", "Metal4"),
    ("vss",  VSS_C, 106.15, "Metal3", "Metal4"),
    ("out",  K[0], 22.50, "Metal4", "Metal5"), ("out", K[0], 26.15, "Metal4", "Metal5"),
    ("out",  349.35, 26.15, "Metal3", "Metal4"),
    ("holdg", 230.44, 27.35, "Metal3", "Metal4"), ("holdg", K[4], 27.35, "Metal4", "Metal5"),
    ("holdg", K[4], 98.65, "Metal4", "Metal5"),
    ("ib_lo", 247.46, 29.15, "Metal3", "Metal4"), ("ib_lo", D[2], 29.15, "Metal4", "Metal5"),
    ("r",    K[1], 31.45, "Metal4", "Metal5"),
    ("isns", K[2], 14.40, "Metal4", "Metal5"),
    ("gh",   222.00, 40.36, "Metal4", "Metal5"), ("gh", 222.00, 66.55, "Metal4", "Metal5"),
    ("rep",  220.00, 36.95, "Metal4", "Metal5"), ("rep", 220.00, 68.95, "Metal4", "Metal5"),
    ("vdd",  0.50, 41.70, "Metal2", "Metal4"), ("vdd", D[3], 41.70, "Metal4", "Metal5"),
    ("ib_hi", K[7], 69.75, "Metal4", "Metal5"), ("ib_x", K[8], 70.95, "Metal4", "Metal5"),
    ("good", K[6], 96.25, "Metal4", "Metal5"), ("hold", K[5], 98.05, "Metal4", "Metal5"),
    ("vbuf", D[4], 104.95, "Metal4", "Metal5"), ("vss", D[5], 106.15, "Metal4", "Metal5"),
    ("ib_core", D[1], 162.25, "Metal4", "Metal5"),
    ("test_l", K[5], 190.00, "Metal4", "Metal5"),
    ("vddl", K[6], 191.50, "Metal4", "Metal5"), ("vddl", D[2], 191.50, "Metal4", "Metal5"),
]
#---- power buses ----------------------------------------------------------------------
# out_core's pvss, out and pvdd strips (Metal3, 4 um) carry the whole 40 mA towards its left
# end, more than their width allows, so a TopMetal1 bus lies on each, met by stacks along
# the strip, and runs on to its pin on the left edge. The out bus stops short of out_core's
# compensation capacitor (TopMetal1 at x 166.6-195.6).
# The buses are as wide as their TopMetal1 spacing (1.64 um) to each other, to that
# capacitor and to buf_hi's capacitor above allows.
# net, strip y1, y2, bus y1, y2, bus x to, stack sites from, to
BUSES = [
    ("pvss", 0.00,  4.00,  0.00,  11.00, 158.78, 68.50,  156.50),
    ("out",  20.50, 24.50, 12.70, 28.50, 165.00, 2.50,   162.50),
    ("pvdd", 44.60, 48.60, 30.50, 49.30, 224.49, 2.50,   216.50),
]
SITE, SITE_PITCH = 2.0, 6.0

#---- drawing ---------------------------------------------------------------------------
ly, top = start("pommel_macro")
wires = {}                             # net: [length um, capacitance aF]


cells = {}


def place(block, x, y, mirrored):
    """The block's cell, read once from its own script's GDS, placed by its origin."""
    if block not in cells:
        opts = db.LoadLayoutOptions()
        opts.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
        before = {c.cell_index() for c in ly.each_cell()}
        ly.read(os.path.join("build", "gds", f"{block}.gds"), opts)
        cells[block] = next(c for c in ly.each_cell() if c.cell_index() not in before and c.parent_cells() == 0)
    trans = db.DTrans(db.DTrans.M90 if mirrored else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(cells[block].cell_index(), trans))


def wire(net, layer, x1, y1, x2, y2):
    rect(layer, x1, y1, x2, y2)
    w, h = abs(x2 - x1), abs(y2 - y1)
    length_cap = wires.setdefault(net, [0.0, 0.0])
    length_cap[0] += max(w, h)
    length_cap[1] += CAP_AREA[layer] * w * h + CAP_EDGE[layer] * 2 * (w + h)


def land(x, y, lower, upper):
    """One cut a level from lower to upper, each metal a PAD square."""
    stack(lower, upper, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


for _, block, x, y, mirrored in PLACE:
    place(block, x, y, mirrored)

for net, y, x_land, x_block, layer in EXT:
    wire(net, "Metal2", min(x_land, x_block) - (PAD / 2 if x_land < x_block else 0), y - W_EXT / 2,
         max(x_land, x_block) + (PAD / 2 if x_land > x_block else 0), y + W_EXT / 2)
    land(x_land, y, "Metal2", layer)

# wires run on by half their width past a via, but never past the macro's edge
for net, layer, x, y1, y2 in TRUNKS:
    half = 0.25 if layer == "Metal3" else W / 2
    wire(net, layer, x - half, y1 - W / 2, x + half, min(y2 + W / 2, TOP))

for net, layer, y, x1, x2 in RUNS:
    wire(net, layer, min(x1, x2) - W / 2, y - W / 2, min(max(x1, x2) + W / 2, RIGHT), y + W / 2)

for net, layer, x, y1, y2 in DROPS:
    wire(net, layer, x - W / 2, y1, x + W / 2, y2)

for net, x, y, lower, upper in VIAS:
    land(x, y, lower, upper)

# core_amp's substrate ring joins vss on Metal2 below its ports
wire("vss", "Metal2", VSS_C, 56.85, 243.39 + 0.19, 57.15)
land(VSS_C, 57.0, "Metal2", "Metal3")
cuts("Via1", 243.39 - 0.095, 56.905, 243.39 + 0.095, 57.095)

#---- power buses ------------------------------------------------------------------------
cut_count = {}
for net, s1, s2, b1, b2, x_to, site_from, site_to in BUSES:
    wire(net, "TopMetal1", 0.0, b1, x_to, b2)
    xs = site_from
    counts = [0, 0, 0]
    while xs + SITE <= site_to + 1e-6:
        for metal in ("Metal4", "Metal5"):
            rect(metal, xs, s1 + 0.1, xs + SITE, s2 - 0.1)
        counts[0] += cuts("Via3", xs + 0.06, s1 + 0.16, xs + SITE - 0.06, s2 - 0.16)
        counts[1] += cuts("Via4", xs + 0.06, s1 + 0.16, xs + SITE - 0.06, s2 - 0.16)
        counts[2] += cuts("TopVia1", xs + 0.1, s1 + 0.2, xs + SITE - 0.1, s2 - 0.2, 0.42, 0.42)
        xs += SITE_PITCH
    cut_count[net] = counts
    label("TopMetal1", 0.0, b1, 2.0, b2, net)

#---- pins -------------------------------------------------------------------------------
# The power pins on the left edge beside out_core (the buses' TopMetal1 and out_core's vdd
# line), the register's inputs and the bias reference on the right edge, the signal and
# supply pins on the top edge over channel C.
label("Metal2", 0.0, 10.0, 1.0, 12.0, "vdd")
for net, y in (("iref", 71.55), ("hiz_l", 164.45), ("test_l", 190.00)):
    label("Metal4", RIGHT - 1.0, y - W / 2, RIGHT, y + W / 2, net)
for net, x in (("itest", K[4]), ("vddl", K[6]), ("inp", K[7]), ("inn", K[9])):
    label("Metal5", x - W / 2, TOP - 0.5, x + W / 2, TOP, net)
label("Metal3", VSS_C - 0.25, TOP - 0.5, VSS_C + 0.25, TOP, "vss")
label("Metal3", VBUF_C - 0.25, TOP - 0.5, VBUF_C + 0.25, TOP, "vbuf")

#---- what the routes load and carry -----------------------------------------------------
for net in sorted(wires):
    length, cap = wires[net]
    print(f"route  {net:8s} {length:7.1f} um {cap / 1000:7.1f} fF")
# A bus's resistance from its pin to its far end bounds the path; with the current taken in
# evenly along the strip it is the lead plus a third of the strip's part.
for net, s1, s2, b1, b2, x_to, site_from, site_to in BUSES:
    via3, via4, tv1 = cut_count[net]
    width = b2 - b1
    far = RHO_TM1 * x_to / width
    spread = RHO_TM1 * (site_from + (x_to - site_from) / 3) / width
    print(f"bus    {net:5s} TopMetal1 {width:4.1f} x {x_to:5.1f} um: {far * 1000:3.0f} mOhm to the far end, "
          f"{spread * 1000:3.0f} spread")
    print(f"bus    {net:5s} DC capacity {J_DC['TopMetal1'] * width:4.0f} mA; via3 {via3} cuts, "
          f"{via3 * J_DC['Via3']:3.0f} mA; via4 {via4}, {via4 * J_DC['Via4']:3.0f} mA; topvia1 {tv1}, "
          f"{tv1 * J_DC['TopVia1']:3.0f} mA; against {I_COIL:.0f} mA")

finish("build/gds/pommel_open.gds", "POMMEL_OPEN_GDS")
