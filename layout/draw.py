#-------------------------------------------------------------------------------
# draw.py  drawing primitives shared by the block scripts
#-------------------------------------------------------------------------------
import os
import klayout.db as db

#---- sheet and via resistance -------------------------------------------------
# Ohm per square and Ohm per cut, from the kit's Magic extraction rules
# (libs.tech/magic/ihp-sg13g2-extract.tech, high-resistance corner hrhc, the worst case).
RHO = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103}
RCUT = {"Cont": 22.0, "Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0}

#---- layers -------------------------------------------------------------------
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "ThickGateOx": (44, 0)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2),
       "TopMetal1": (126, 2)}
VIA = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

ly = None
top = None
layer = {}
pin_layer = {}


def start(name):
    """A new layout whose top cell is name; every primitive below draws into it."""
    global ly, top, layer, pin_layer
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    top = ly.create_cell(name)
    layer = {k: ly.layer(*v) for k, v in LAYERS.items()}
    pin_layer = {k: ly.layer(*v) for k, v in PIN.items()}
    return ly, top


def finish(default_path, env=None):
    """Print the area and write the GDS (to $env when set)."""
    box = top.dbbox()
    print(f"area   {box.width():.1f} x {box.height():.1f} um = {box.width() * box.height() / 1e6:.4f} mm^2")
    path = os.environ.get(env, default_path) if env else default_path
    os.makedirs(os.path.dirname(path), exist_ok=True)
    ly.write(path)
    return box


#---- shapes -------------------------------------------------------------------
def g(v):
    return round(v * 200) / 200


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


def cuts(name, x1, y1, x2, y2, size=0.19, space=0.22):
    nx = max(1, int((x2 - x1 + space + 1e-6) // (size + space)))
    ny = max(1, int((y2 - y1 + space + 1e-6) // (size + space)))
    if nx > 3 and ny > 3 and space < 0.29:
        # arrays of more than 3 x 3 cuts need the wider space (V1.b1 and the like)
        return cuts(name, x1, y1, x2, y2, size, 0.29 if size < 0.2 else space)
    ox = x1 + (x2 - x1 - nx * size - (nx - 1) * space) / 2
    oy = y1 + (y2 - y1 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x = g(ox + i * (size + space))
            y = g(oy + j * (size + space))
            top.shapes(layer[name]).insert(db.DBox(x, y, x + size, y + size))
    return nx * ny


def via(lower, x1, y1, x2, y2):
    """One via array from metal lower to the next, with both metals drawn."""
    upper = METALS[METALS.index(lower) + 1]
    rect(lower, x1, y1, x2, y2)
    rect(upper, x1, y1, x2, y2)
    return cuts(VIA[lower], x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)


def stack(lower, upper, x1, y1, x2, y2):
    i = METALS.index(lower)
    while METALS[i] != upper:
        via(METALS[i], x1, y1, x2, y2)
        i += 1


def pcell(name, x, y, trans=db.DTrans.R0, **params):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(trans, db.DVector(g(x), g(y)))))
    return cell


def tap(x1, y1, x2, y2, ptype):
    rect("Activ", x1, y1, x2, y2)
    if ptype:
        rect("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    cuts("Cont", x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07, 0.16, 0.18)
    rect("Metal1", x1, y1, x2, y2)


def ring(x1, y1, x2, y2, width, ptype):
    tap(x1, y1, x2, y1 + width, ptype)
    tap(x1, y2 - width, x2, y2, ptype)
    for xa in (x1, x2 - width):
        rect("Activ", xa, y1, xa + width, y2)
        rect("Metal1", xa, y1, xa + width, y2)
        if ptype:
            rect("pSD", xa - 0.1, y1 - 0.1, xa + width + 0.1, y2 + 0.1)
        cuts("Cont", xa + 0.07, y1 + width + 0.2, xa + width - 0.07, y2 - width - 0.2, 0.16, 0.18)


def label(metal, x1, y1, x2, y2, name):
    rect(metal, x1, y1, x2, y2)
    top.shapes(pin_layer[metal]).insert(db.DBox(g(x1), g(y1), g(x2), g(y2)))
    top.shapes(pin_layer[metal]).insert(db.DText(name, db.DTrans(db.DVector(g((x1 + x2) / 2), g((y1 + y2) / 2)))))


def track_order(nets, last=()):
    """Nets sorted, those of last at the end: logic lines kept off the signal tracks."""
    return sorted(nets, key=lambda n: (n in last, n))


def gaps(x1, x2, blocked, clear):
    """The parts of [x1, x2] at least clear away from every blocked interval."""
    parts, start_ = [], x1
    for b1, b2 in sorted(blocked):
        if b1 - clear > start_:
            parts.append((start_, min(b1 - clear, x2)))
        start_ = max(start_, b2 + clear)
    if x2 > start_:
        parts.append((start_, x2))
    return [(a, b) for a, b in parts if b > a]


#---- MOS strips ---------------------------------------------------------------
# A strip is one PCell whose fingers are wired one by one: column k lies between fingers k-1
# and k, cols[k] is its net and gates[j] the gate of finger j. Dummies are fingers whose
# gate and both columns share one net; LVS drops them.
def strip(kind, x0, y0, wf, l, cols, gates, bar_up=True, gate_ext=0.0):
    n = len(gates)
    pitch = 0.38 + l
    pcell(kind, x0, y0, w=f"{n * wf:.3f}u", l=f"{l:.2f}u", ng=n)
    colx = [x0 + 0.15 + pitch * k for k in range(n + 1)]
    for x in colx:
        rect("Metal1", x - 0.145, y0, x + 0.145, y0 + wf)
    # gate bar, one run of equal gate nets at a time
    edge, sign = (y0 + wf, 1) if bar_up else (y0, -1)
    bars, k = [], 0
    while k < n:
        j = k
        while j + 1 < n and gates[j + 1] == gates[k]:
            j += 1
        xa, xb = x0 + 0.34 + pitch * k, x0 + 0.34 + pitch * j + l
        if j == n - 1:
            xb += gate_ext
        rect("GatPoly", xa, edge + sign * 0.07, xb, edge + sign * 0.51)
        cuts("Cont", xa + 0.07, min(edge + sign * 0.23, edge + sign * 0.39), xb - 0.07,
             max(edge + sign * 0.23, edge + sign * 0.39), 0.16, 0.18)
        ma, mb = xa, xb
        # a run whose net is also an outer column's ties to it (dummies, diodes at an end)
        if cols[k] == gates[k] and k == 0:
            ma = colx[0] - 0.145
            rect("Metal1", colx[0] - 0.145, edge, colx[0] + 0.145, edge + sign * 0.44)
        if cols[j + 1] == gates[k] and j == n - 1:
            mb = max(xb, colx[n] + 0.145)
            rect("Metal1", colx[n] - 0.145, edge, colx[n] + 0.145, edge + sign * 0.44)
        rect("Metal1", ma, edge + sign * 0.18, mb, edge + sign * 0.44)
        bars.append((gates[k], xa, xb, k, j))
        k = j + 1
    return colx, bars


def bar_y(y0, wf, bar_up):
    """The y range of a stack landing on a gate bar."""
    return (y0 + wf + 0.12, y0 + wf + 0.5) if bar_up else (y0 - 0.5, y0 - 0.12)


def gate_stack(x, y0, wf, bar_up, upper):
    """From a gate bar up to Metal3 or Metal4 at x."""
    edge, sign = (y0 + wf, 1) if bar_up else (y0, -1)
    b1, b2 = bar_y(y0, wf, bar_up)
    cuts("Via1", x - 0.095, edge + sign * 0.215, x + 0.095, edge + sign * 0.405)
    rect("Metal2", x - 0.2, b1, x + 0.2, b2)
    via("Metal2", x - 0.2, b1, x + 0.2, b2)
    if upper == "Metal4":
        via("Metal3", x - 0.2, b1, x + 0.2, b2)


def tab(x, y1, y2):
    """Via1 and via2 arrays down one column: from its Metal1 to a Metal3 plate."""
    rect("Metal2", x - 0.195, y1, x + 0.195, y2)
    n1 = cuts("Via1", x - 0.095, y1 + 0.06, x + 0.095, y2 - 0.06)
    n2 = cuts("Via2", x - 0.095, y1 + 0.06, x + 0.095, y2 - 0.06)
    return n1, n2


def column_ohm(wf, ncont, n1, n2, n3=0):
    """One strapped column: contacts, half the finger of Metal1, via1, via2 (and via3)."""
    r = RCUT["Cont"] / ncont + RHO["Metal1"] * (wf / 2) / 0.29 + RCUT["Via1"] / n1 + RCUT["Via2"] / n2
    return r + (RCUT["Via3"] / n3 if n3 else 0.0)


#---- devices with their terminals on a channel ---------------------------------
# A row of devices drops every terminal onto a channel of Metal2 tracks: place_mos and
# place_res append (net, x, y of the pad's channel end) to terminals[row], row "n" for a row
# below its channel (gate bars up), "p" for one above it.
def place_mos(terminals, kind, x, y0, wf, l, ng, d, gate, s, body, bar_up, tie_y, gate_ext=1.1):
    cols = [s if k % 2 == 0 else d for k in range(ng + 1)]
    colx, bars = strip(kind, x, y0, wf, l, cols, [gate] * ng, bar_up, gate_ext)
    row = "n" if bar_up else "p"
    pad = (y0 + wf - 0.7, y0 + wf - 0.15) if bar_up else (y0 + 0.15, y0 + 0.7)
    for k, net in enumerate(cols):
        tab(colx[k], *pad)
        terminals[row].append((net, colx[k], pad[0] if bar_up else pad[1]))
        if net == body:
            rect("Metal1", colx[k] - 0.145, tie_y, colx[k] + 0.145, y0 if bar_up else y0 + wf)
    gx = x + 0.34 + (0.38 + l) * (ng - 1) + l + gate_ext - 0.3
    gate_stack(gx, y0, wf, bar_up, "Metal3")
    b1, b2 = bar_y(y0, wf, bar_up)
    terminals[row].append((gate, gx, b1 if bar_up else b2))
    return x + 0.3 + ng * (0.38 + l) + gate_ext


def place_res(terminals, x, y, kind, a, b, w, length, bends, row):
    """A kit resistor, legs sized so that Magic's length (legs plus ps + 2 w a bend) is length."""
    leg = g((length - bends * (0.18 + 2 * w)) / (bends + 1))
    trans = db.DTrans.M0 if row == "n" else db.DTrans.R0
    cell = ly.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{leg:.3f}u", "b": bends, "ps": "0.18u"})
    box = cell.dbbox().transformed(trans)
    dy = y - box.top if row == "n" else y - box.bottom
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(trans, db.DVector(g(x - box.left), g(dy)))))
    ends = [s.dbox.transformed(db.DTrans(trans, db.DVector(g(x - box.left), g(dy))))
            for s in cell.each_shape(ly.layer(8, 2))]
    for net, e in zip((a, b), sorted(ends, key=lambda e: e.left)):
        cx_, cy_ = e.center().x, e.center().y
        cuts("Via1", cx_ - 0.095, cy_ - 0.095, cx_ + 0.095, cy_ + 0.095)
        via("Metal2", cx_ - 0.2, cy_ - 0.2, cx_ + 0.2, cy_ + 0.2)
        terminals[row].append((net, cx_, cy_ + 0.2 if row == "n" else cy_ - 0.2))
    return x + box.width()


#---- channel ------------------------------------------------------------------------
# Each terminal drops a Metal3 stub onto its net's Metal2 track, y_track[(row, net)]; a net on
# both sides of the channel, or a port, is joined by a Metal3 column at the channel's left end.
def stubs(terminals, y_track):
    """Draw every terminal's stub; return each track's x span."""
    spans = {}
    for row in ("n", "p"):
        for net, tx, ty in terminals[row]:
            yt = y_track[(row, net)]
            if row == "n":
                rect("Metal3", tx - 0.1, ty, tx + 0.1, yt + 0.3)
            else:
                rect("Metal3", tx - 0.1, yt, tx + 0.1, ty)
            cuts("Via2", tx - 0.095, yt + 0.055, tx + 0.095, yt + 0.245)
            lo_, hi_ = spans.get((row, net), (tx, tx))
            spans[(row, net)] = (min(lo_, tx), max(hi_, tx))
    return spans


def columns(joined, spans, y_track, x0, lines=None, line_from=None):
    """Draw a junction column a net from x0 on, and every track; return each net's (row, y).
    lines[net] = (y1, y2): a Metal4 line from x line_from that lands on the net's column."""
    port_at = {}
    for i, net in enumerate(joined):
        jx = x0 + 0.6 * i + 0.15
        ys = []
        for row in ("n", "p"):
            if (row, net) in spans:
                yt = y_track[(row, net)]
                spans[(row, net)] = (jx, spans[(row, net)][1])
                cuts("Via2", jx - 0.095, yt + 0.055, jx + 0.095, yt + 0.245)
                ys += [yt, yt + 0.3]
                port_at.setdefault(net, (row, yt))
        if lines and net in lines:
            y1, y2 = lines[net]
            rect("Metal4", line_from, y1, jx + 0.15, y2)
            cuts("Via3", jx - 0.095, y1 + 0.1, jx + 0.095, y2 - 0.1)
            ys += [y1, y2]
        rect("Metal3", jx - 0.15, min(ys), jx + 0.15, max(max(ys), min(ys) + 0.5))
    for (row, net), (x1, x2) in spans.items():
        rect("Metal2", x1 - 0.3, y_track[(row, net)], x2 + 0.3, y_track[(row, net)] + 0.3)
    return port_at


#---- matched strips on a channel ------------------------------------------------
# A strip written as letters: one letter a finger, D a dummy on the strip's source net,
# nets[letter] = (device, drain, gate[, own source]); two fingers share each drain column.
def strip_nets(fingers, source, nets):
    """Columns and gates of a strip: drain columns alternate with source columns."""
    first = len(fingers) - len(fingers.lstrip(fingers[0]))
    own = [nets[c][3] for c in fingers if c != "D" and len(nets[c]) > 3]
    source = own[0] if own else source
    cols = []
    for k in range(len(fingers) + 1):
        if (k % 2 == 0) == (first % 2 == 1):
            owners = {fingers[i] for i in (k - 1, k) if 0 <= i < len(fingers)}
            assert len(owners) == 1, f"{fingers}: drain column {k} is shared by {owners}"
            c = owners.pop()
            cols.append(source if c == "D" else nets[c][1])
        else:
            cols.append(source)
    return cols, [source if c == "D" else nets[c][2] for c in fingers]


def leg(w, length, bends):
    """A bent resistor's leg: Magic's length (legs plus ps + 2 w a bend) is the schematic's l."""
    return g((length - bends * (0.18 + 2 * w)) / (bends + 1))


def place_cols(kind, x, y0, wf, l, cols, gates, bar_up, body, tie_y, term, rail, gate_ext=0.0):
    """A strip whose columns, but the rail's, drop onto the channel; body columns tie down."""
    colx, bars = strip(kind, x, y0, wf, l, cols, gates, bar_up, gate_ext)
    if wf >= 1.0:
        pad = (y0 + wf - 0.7, y0 + wf - 0.15) if bar_up else (y0 + 0.15, y0 + 0.7)
    else:
        # a narrow finger's column runs on past the active, away from the gate bar, to take its vias
        pad = (y0 - 0.6, y0 + wf) if bar_up else (y0, y0 + wf + 0.6)
    for k, net in enumerate(cols):
        if net == body:
            rect("Metal1", colx[k] - 0.145, tie_y, colx[k] + 0.145, y0 if bar_up else y0 + wf)
        if net != rail:
            rect("Metal1", colx[k] - 0.145, pad[0], colx[k] + 0.145, pad[1])
            tab(colx[k], *pad)
            term.append((net, colx[k], pad[0] if bar_up else pad[1]))
    return colx, bars


def gate_terms(x, y0, wf, l, cols, bars, bar_up, term, at=None):
    """One stack a gate run, mid-run or at the given x; runs tied to an end column need none."""
    n = len(cols) - 1
    b1, b2 = bar_y(y0, wf, bar_up)
    for net, xa, xb, k, j in bars:
        if (k == 0 and cols[0] == net) or (j == n - 1 and cols[n] == net):
            continue
        gx = at if at is not None else x + 0.34 + (0.38 + l) * ((k + j) // 2) + l / 2
        gate_stack(gx, y0, wf, bar_up, "Metal3")
        term.append((net, gx, b1 if bar_up else b2))
