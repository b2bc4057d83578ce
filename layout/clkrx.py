# ----------------------------------------------------------------------------
# clkrx.py : layout of the clock receiver, replica and charge pump
# ----------------------------------------------------------------------------
# klayout -zz -r layout/clkrx.py  (KLAYOUT_PATH on the kit's klayout folder)
# Writes build/gds/clkrx.gds. The kit's PCells draw every device; wires are
# written here by coordinates, in um. A device has its gate contact at its
# upper left, its sources joined by a Metal1 bar below the fingers and its
# drains by a Metal1 bar above them (top to bottom when flipped, and left to
# right for the pump's mirrored halves). Wires between devices run on Metal2
# (horizontal) and Metal3 (vertical), supplies on Metal4.
import os
import pya

OUT = os.environ.get("CLKRX_GDS", "build/gds/clkrx.gds")

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("clkrx")

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
         "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal1": (126, 0), "NWell": (31, 0), "pSD": (14, 0)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}


def um(v):
    return int(round(v * 1000))


def box(layer, x1, y1, x2, y2):
    """A rectangle on a drawing layer, corners in um."""
    top.shapes(ly.layer(*LAYER[layer])).insert(
        pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "GatPoly": 0.13}


def wire(layer, points, w=None):
    """A path of straight segments on one layer, through points in um."""
    w = w or WIDTH[layer]
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"diagonal wire {points}")
        box(layer, min(x1, x2) - w / 2, min(y1, y2) - w / 2,
            max(x1, x2) + w / 2, max(y1, y2) + w / 2)


def pcell(name, x, y, rot=0, **params):
    """Places a kit PCell with its origin at (x, y) um."""
    cell = ly.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    top.insert(pya.CellInstArray(cell.cell_index(),
                                 pya.Trans(rot, False, um(x), um(y))))
    return cell


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def via(x, y, bottom, topl, cols=1, rows=1, rot=0):
    """The kit's via stack between two layers, centred at (x, y); the metals
    between them get a pad of the least area."""
    pcell("via_stack", x, y, rot, b_layer=bottom, t_layer=topl,
          vn_columns=cols, vn_rows=rows)
    if bottom in METALS and topl in METALS:
        for m in METALS[METALS.index(bottom) + 1:METALS.index(topl)]:
            box(m, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def tap(kind, x1, y1, x2, y2):
    """A substrate (p) or well (n) tie: active with a row of contacts under Metal1."""
    box("Activ", x1, y1, x2, y2)
    if kind == "p":
        box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    else:
        box("NWell", x1 - 0.24, y1 - 0.24, x2 + 0.24, y2 + 0.24)
    horizontal = x2 - x1 >= y2 - y1
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = int((length - 0.14) // 0.36) + 1
    first = ((length - (count - 1) * 0.36) / 2) + (x1 if horizontal else y1)
    for i in range(count):
        c = first + i * 0.36
        if horizontal:
            box("Cont", c - 0.08, (y1 + y2) / 2 - 0.08, c + 0.08, (y1 + y2) / 2 + 0.08)
        else:
            box("Cont", (x1 + x2) / 2 - 0.08, c - 0.08, (x1 + x2) / 2 + 0.08, c + 0.08)
    box("Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)


def label(layer, name, x, y, w=0.1, h=0.1):
    """A port: a pin shape and its text on the metal's pin layer."""
    li = ly.layer(*PIN[layer])
    top.shapes(li).insert(pya.Box(um(x - w / 2), um(y - h / 2), um(x + w / 2), um(y + h / 2)))
    top.shapes(li).insert(pya.Text(name, pya.Trans(um(x), um(y))))


def strips(cell):
    """x spans of a PCell's source and drain Metal1 strips, left to right."""
    m1 = ly.layer(*LAYER["Metal1"])
    spans = sorted({(s.box.left, s.box.right) for s in cell.shapes(m1).each() if s.is_box()})
    return [(a / 1000, b / 1000) for a, b in spans]


def mos(kind, x, y, w, l, ng=1, flip=False):
    """A transistor of ng fingers with its active's lower left corner at (x, y).

    Returns the points to wire to: g (gate pad centre), s and d (bar centres, with
    the bars' x spans as s_x and d_x) and the device's outline as box. With flip
    the gate bar and drain bar go below the fingers and the source bar above.
    """
    wf = w / ng
    cell = pcell(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
    sp = strips(cell)
    # gate: a poly bar over the fingers' ends, contact at the left
    yg = y - 0.30 if flip else y + wf + 0.30
    gx = x - 0.35
    box("GatPoly", gx - 0.15, yg - 0.15, x + sp[-1][0] - 0.11, yg + 0.15)
    via(gx, yg, "GatPoly", "Metal1")
    # sources (even strips) and drains (odd strips) to bars on opposite sides
    src, drn = sp[0::2], sp[1::2]
    low, high = (drn, src) if flip else (src, drn)
    for a, b in low:
        box("Metal1", x + a, y - 0.45, x + b, y + 0.1)
    for a, b in high:
        box("Metal1", x + a, y + wf - 0.1, x + b, y + wf + 0.45)
    box("Metal1", x + low[0][0], y - 0.45, x + low[-1][1], y - 0.25)
    box("Metal1", x + high[0][0], y + wf + 0.25, x + high[-1][1], y + wf + 0.45)
    if kind == "pmos":
        box("NWell", x - 0.7, y - 0.8, x + sp[-1][1] + 0.31, y + wf + 0.8)
    ys, yd = (y + wf + 0.35, y - 0.35) if flip else (y - 0.35, y + wf + 0.35)
    return {"g": (gx, yg), "s": (x + (src[0][0] + src[-1][1]) / 2, ys),
            "d": (x + (drn[0][0] + drn[-1][1]) / 2, yd),
            "s_x": (x + src[0][0], x + src[-1][1]), "d_x": (x + drn[0][0], x + drn[-1][1]),
            "box": (x - 0.5, y - 0.45, x + sp[-1][1], y + wf + 0.45)}


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The pump, its amplifier, follower and capacitors fill the lower region; the
# receiver's front end the upper left; the main and replica splitters and
# drivers, side by side, and the replica's dummy load the upper right, with the
# clock outputs on the top edge. Between them a channel of Metal4 buses carries
# the nets that both halves use. An upper region reaches a bus through a Metal3
# wire at x = 4k + 1 um, the lower region at x = 4k + 3 um.
W = 100.0
PUMP = (0.0, 0.0, W, 40.0)
FRONT = (0.0, 50.0, 50.0, 90.0)
OUTPUTS = (50.0, 50.0, W, 90.0)
BUS = {                                      # y centre, width, x span
    "vss":    (41.5, 2.0, (0.0, W)),         # block average 1.1 mA
    "vctl":   (43.2, 0.4, (0.0, W)),
    "nbias":  (44.0, 0.4, (0.0, W)),
    "vrst":   (44.8, 0.4, (0.0, W)),
    "vdd":    (46.3, 1.6, (0.0, W)),         # shields vrst and vctl from the clocks
    "clkb_r": (47.8, 0.4, (78.0, 84.0)),     # only over the risers
    "clk_r":  (48.6, 0.4, (56.0, 84.0)),     # only over the risers
}


def bus_tap(net, x):
    """A Metal3 wire's end on a bus: the via from Metal3 to the bus at x."""
    y = BUS[net][0]
    via(x, y, "Metal3", "Metal4")
    return (x, y)


def draw_channel():
    for net, (y, w, (x1, x2)) in BUS.items():
        box("Metal4", x1, y - w / 2, x2, y + w / 2)
    for net in ("vss", "vdd", "vctl", "nbias"):
        label("Metal4", net, 0.3, BUS[net][0])


# ----------------------------------------------------------------------------
# Front end: bias, input pair and loads, restoring inverter, the two starved
# stages and the buffer that drives both splitters (region FRONT)
# ----------------------------------------------------------------------------
def draw_front():
    def drop(net, x, y, bottom="Metal1"):
        """A supply or bias wire from (x, y) down to its bus."""
        via(x, y, bottom, "Metal3")
        wire("Metal3", [(x, y), (x, BUS[net][0])])
        bus_tap(net, x)

    def tie(kind, x1, y1, x2, y2):
        """A tap trimmed to a whole number of contact pitches, so that its end
        contacts keep their enclosure."""
        if x2 - x1 >= y2 - y1:
            x2 = x1 + 0.36 * int((x2 - x1) / 0.36)
        else:
            y2 = y1 + 0.36 * int((y2 - y1) / 0.36)
        tap(kind, x1, y1, x2, y2)

    def gate_via(g):
        """A gate pad lifted to Metal2, with Metal1 enough for its area."""
        box("Metal1", g[0] - 0.15, g[1] - 0.25, g[0] + 0.15, g[1] + 0.2)
        via(g[0], g[1], "Metal1", "Metal2")

    # ------------------------------------------------------------------
    # Bias and tail array
    # ------------------------------------------------------------------
    # Five rows of 1u/1u units, the diode and the vrst sink under the tail's
    # four rows of ten, so that all three mirror devices share one array.
    # Tail rows are flipped in turn so that pairs of rows share a vss bar.
    xa, y0 = 9.35, 52.9
    rail_lo, rail_hi = 51.9, 52.35
    rail_y = (rail_lo + rail_hi) / 2

    # well tie along the lower edge, on the loads' vdd column at x = 17
    tie("n", 7.5, 50.3, 25.2, 51.3)
    via(17.0, 50.8, "Metal1", "Metal3")
    tie("p", 7.5, rail_lo, 25.2, rail_hi)
    box("Metal2", 7.52, rail_lo + 0.05, 25.1, rail_hi - 0.05)
    for x in (11.0, 19.0):
        via(x, rail_y, "Metal1", "Metal2", cols=2)

    nb = mos("nmos", xa, y0, 4, 1, ng=4)
    nr = mos("nmos", xa + 6.5, y0, 4, 1, ng=4)
    for dev in (nb, nr):
        box("Metal1", dev["s_x"][0], rail_lo + 0.05, dev["s_x"][1], y0 - 0.25)
    # diode: drain bar out to both gate pads
    box("Metal1", nb["g"][0] - 0.13, y0 + 1.25, nr["g"][0] + 0.13, y0 + 1.45)
    # vrst out on Metal2 to its own column right of the array
    via(nr["d"][0], nr["d"][1], "Metal1", "Metal2", cols=2)
    wire("Metal2", [nr["d"], (25.0, nr["d"][1])])
    drop("vrst", 25.0, nr["d"][1], "Metal2")

    rows = [mos("nmos", xa, y0 + dy, 10, 1, ng=10, flip=flip)
            for dy, flip in ((2.3, True), (4.0, False), (6.3, True), (8.0, False))]
    xt = xa + 14.6
    for row in rows:
        box("Metal1", row["d_x"][1], row["d"][1] - 0.1, xt + 0.08, row["d"][1] + 0.1)
    for y in sorted({round(row["s"][1], 3) for row in rows}):
        for x in (13.0, 21.0):
            via(x, y, "Metal1", "Metal3")
    box("Metal1", xt - 0.08, rows[0]["d"][1] - 0.1, xt + 0.08, rows[-1]["d"][1] + 0.1)
    for x in (13.0, 21.0):
        drop("vss", x, rail_y)
        wire("Metal3", [(x, rail_y), (x, rows[-1]["s"][1])])

    # nbias spine on Metal1, down to its bus at x = 9
    wire("Metal1", [nb["g"], rows[-1]["g"]])
    drop("nbias", nb["g"][0], nb["g"][1])

    # ------------------------------------------------------------------
    # Input pair
    # ------------------------------------------------------------------
    # Units of two fingers in the order A B B A, so that both devices share
    # one centroid, with a dummy finger at each end of the row.
    yp = rows[-1]["box"][3] + 0.65
    p0 = xa + 2.12                                  # A B B A centred on the array
    units = [("p", p0), ("n", p0 + 2.6), ("n", p0 + 5.2), ("p", p0 + 7.8)]
    pair = [(side, mos("nmos", x, yp, 8, 0.5, ng=2)) for side, x in units]
    # tail: a Metal1 plate from the top tail row to the pair's sources
    box("Metal1", pair[0][1]["s_x"][0], rows[-1]["d"][1] - 0.1, pair[-1][1]["s_x"][1], yp - 0.25)

    # dummies tied to vss, to the tap columns at the row ends
    for xd, edge in ((p0 - 1.9, -1), (p0 + 10.6, 1)):
        dm = mos("nmos", xd, yp, 4, 0.5)
        xv = xd - 0.35 if edge < 0 else xd + 1.53
        box("Metal1", min(xv, dm["g"][0]) - 0.13, yp + 4.25, max(xv, dm["d_x"][1]) + 0.08, yp + 4.45)
        box("Metal1", min(xv, dm["s_x"][0]) - 0.08, yp - 0.45, max(xv, dm["s_x"][1]) + 0.08, yp - 0.25)
        box("Metal1", xv - 0.08, yp - 0.45, xv + 0.08, yp + 4.45)
        xc = 8.08 if edge < 0 else 24.52
        box("Metal1", min(xv, xc), yp + 1.9, max(xv, xc), yp + 2.1)
    for xc in (7.5, 24.5):
        tie("p", xc, rail_hi, xc + 0.6, yp + 4.4)
        box("Metal1", xc + 0.02, rail_lo + 0.02, xc + 0.58, rail_hi + 0.1)

    # Tracks above the pair, each input next to its own drain, so that both
    # sides see the same coupling.
    t_md, t_ckp, t_ckn, t_a = (yp + 5.0 + 0.5 * i for i in range(4))
    x_end = pair[-1][1]["g"][0]
    for track in (t_ckp, t_ckn):
        wire("Metal2", [(0.3, track), (x_end, track)])
    wire("Metal2", [(pair[0][1]["d"][0], t_md), (pair[-1][1]["d"][0], t_md)])
    for side, dev in pair:
        gx, gy = dev["g"]
        track = t_ckp if side == "p" else t_ckn
        wire("Metal1", [(gx, gy), (gx, track)])
        via(gx, track, "Metal1", "Metal2")
        dx, dy = dev["d"]
        track = t_md if side == "p" else t_a
        wire("Metal1", [(dx, dy), (dx, track)])
        via(dx, track, "Metal1", "Metal2")

    # ports: both pins at the left edge, drawn alike
    via(0.3, t_ckp, "Metal2", "Metal3")
    via(0.3, t_ckn, "Metal2", "Metal3")
    wire("Metal3", [(0.3, t_ckp), (0.3, t_ckp - 0.8)])
    wire("Metal3", [(0.3, t_ckn), (0.3, t_ckn + 0.8)])
    label("Metal3", "ck_p", 0.3, t_ckp - 0.55)
    label("Metal3", "ck_n", 0.3, t_ckn + 0.55)

    # ------------------------------------------------------------------
    # Loads
    # ------------------------------------------------------------------
    # Diode and mirror side by side over the first A and B units, whose drain
    # wires then run straight up into them.
    yl = t_a + 0.9
    xl = pair[1][1]["d"][0] - 3.23
    ldd = mos("pmos", xl, yl, 8, 0.3, ng=2, flip=True)
    lda = mos("pmos", xl + 2.4, yl, 8, 0.3, ng=2, flip=True)
    box("Metal1", ldd["g"][0] - 0.13, yl - 0.45, lda["g"][0] + 0.13, yl - 0.25)
    x_md = pair[0][1]["d"][0]
    wire("Metal1", [(x_md, t_md), (x_md, yl - 0.35)])
    wire("Metal1", [lda["d"], (lda["d"][0], t_a)])

    # dummies tied to vdd at both ends
    vdd_y = yl + 5.4
    for xd, edge in ((xl - 1.7, -1), (xl + 4.74, 1)):
        dm = mos("pmos", xd, yl, 4, 0.3, flip=True)
        xv = xd - 0.35 if edge < 0 else xd + 1.25
        box("Metal1", min(xv, dm["g"][0]) - 0.13, yl - 0.45, max(xv, dm["d_x"][1]), yl - 0.25)
        box("Metal1", xv - 0.08, yl - 0.45, xv + 0.08, vdd_y)
        box("Metal1", dm["s_x"][0], dm["s"][1] - 0.1, dm["s_x"][1], vdd_y)

    # vdd rail with its well tie
    tie("n", xl - 2.4, vdd_y - 0.5, xl + 6.5, vdd_y + 0.5)
    box("NWell", xl - 2.64, yl - 0.8, xl + 6.64, vdd_y + 0.74)
    box("Metal2", xl - 2.38, vdd_y - 0.25, xl + 6.1, vdd_y + 0.25)
    for dev in (ldd, lda):
        box("Metal1", dev["s_x"][0], dev["s"][1] - 0.1, dev["s_x"][1], vdd_y)
    via(xl + 1.0, vdd_y, "Metal1", "Metal2", cols=2)
    drop("vdd", 17.0, vdd_y)

    # ------------------------------------------------------------------
    # Restoring inverter, starved stages and buffers
    # ------------------------------------------------------------------
    # NMOS below and PMOS above a common middle at y = 70, gates facing it,
    # so that every stage's input and output stay in the gap between rows.
    yn, yq, ym = 69.0, 71.0, 70.0
    # column: PMOS w, l, ng and the NMOS under it
    chain = [("mpr", 2, 0.5, 1, None), ("i1", 3, 0.2, 1, (1.5, 0.2, 1)),
             ("s2p", 2, 0.13, 1, (0.5, 0.13, 1)), ("m7", 1.6, 0.5, 1, None),
             ("m6", 1, 0.5, 1, None), ("s3p", 2, 0.13, 1, (2, 0.13, 1)),
             ("m8", 6, 0.5, 2, None), ("i4", 3, 0.2, 1, (1.5, 0.2, 1)),
             ("i5", 4, 0.13, 1, (2, 0.13, 1)), ("i6", 18, 0.13, 3, (9, 0.13, 2))]

    # Columns packed from the left (finger pitch l + 0.38 um, 0.75 um from the
    # last strip to the next gate pad), then moved right against x = 49.3 and
    # back to the nearest place where xm7's gate lies on a vctl column.
    xs, x = {}, 0.0
    for name, w, l, ng, _ in chain:
        xs[name] = x
        x += ng * (l + 0.38) + 0.23 + 0.75
    shift = 49.3 - (x - 0.75)
    shift -= (xs["m7"] - 0.35 + shift - 1.0) % 4.0
    xs = {k: v + shift for k, v in xs.items()}

    p, n = {}, {}
    for name, w, l, ng, nw in chain:
        p[name] = mos("pmos", xs[name], yq, w, l, ng, flip=True)
        if nw:
            n[name] = mos("nmos", xs[name], yn - nw[0] / nw[2], *nw)

    # supplies: vss rail under the NMOS row, vdd rail over the PMOS row
    x_lo, x_hi = p["mpr"]["box"][0] - 0.3, 49.7
    vss_y, vdd_y = 63.3, 78.5
    tie("p", x_lo, vss_y - 0.3, x_hi, vss_y + 0.3)
    tie("n", x_lo, vdd_y - 0.5, x_hi, vdd_y + 0.5)
    box("NWell", x_lo - 0.3, yq - 0.8, x_hi + 0.24, vdd_y + 0.74)
    for y in (vss_y, vdd_y):
        box("Metal2", x_lo + 0.02, y - 0.25, x_hi - 0.02, y + 0.25)
        for xv in (x_lo + 1.0, 36.0, 42.0):
            via(xv, y, "Metal1", "Metal2", cols=2)
    for dev in n.values():
        box("Metal1", dev["s_x"][0], vss_y, dev["s_x"][1], dev["s"][1] + 0.1)
    for name in ("mpr", "i1", "s2p", "s3p", "i4", "i5", "i6"):
        dev = p[name]
        box("Metal1", dev["s_x"][0], dev["s"][1] - 0.1, dev["s_x"][1], vdd_y)
    drop("vss", 45.0, vss_y)
    drop("vdd", 49.0, vdd_y)

    # inputs: a Metal1 spine from each NMOS gate up to its PMOS gate
    for name in ("i1", "s2p", "s3p", "i4", "i5", "i6"):
        wire("Metal1", [n[name]["g"], p[name]["g"]])

    # a from the mirror's drain to the restoring inverter
    g = p["i1"]["g"][0]
    gy = n["i1"]["g"][1]
    box("Metal1", g - 0.145, min(t_a, gy) - 0.105, g + 0.145, max(t_a, gy) + 0.105)
    via(g, t_a, "Metal1", "Metal2")
    wire("Metal2", [(x_md, t_a), (g, t_a)])

    def out(name):
        """Joins a column's drains and returns the x of the join."""
        xd = n[name]["d"][0]
        box("Metal1", xd - 0.08, n[name]["d"][1], xd + 0.08, p[name]["d"][1])
        return xd

    def line(x1, x2):
        box("Metal1", x1 - 0.08, ym - 0.08, x2 + 0.08, ym + 0.08)

    # s1, then b through the controlled stage
    line(out("i1"), p["s2p"]["g"][0])
    xb = n["s2p"]["d"][0]
    box("Metal1", xb - 0.08, n["s2p"]["d"][1], xb + 0.08, ym)
    for name in ("m7", "m6"):
        xd = p[name]["d"][0]
        box("Metal1", xd - 0.08, ym, xd + 0.08, p[name]["d"][1])
    line(xb, p["s3p"]["g"][0])

    # p2: switch drain up and over to the starved pair's sources
    yp2 = 73.6
    for dev in (p["s2p"], p["s3p"]):
        box("Metal1", dev["d_x"][0], dev["box"][3] - 0.55, dev["d_x"][1], yp2 + 0.1)
    box("Metal1", p["s2p"]["d_x"][0], yp2 - 0.1, p["m6"]["s_x"][1], yp2 + 0.1)
    for name in ("m7", "m6"):
        sx = p[name]["s_x"]
        box("Metal1", sx[0], p[name]["s"][1], sx[1], yp2 + 0.1)

    # c through the fixed stage, p3 over to xm8's sources
    xc = n["s3p"]["d"][0]
    box("Metal1", xc - 0.08, n["s3p"]["d"][1], xc + 0.08, ym)
    xd = p["m8"]["d"][0]
    box("Metal1", xd - 0.08, ym, xd + 0.08, p["m8"]["d"][1])
    line(xc, p["i4"]["g"][0])
    box("Metal1", p["s3p"]["d_x"][0], yp2 - 0.1, p["m8"]["s_x"][0] + 0.16, yp2 + 0.1)

    # e and f
    line(out("i4"), p["i5"]["g"][0])
    line(out("i5"), p["i6"]["g"][0])

    # d: a Metal1 plate between the output drains and a wide Metal2 to x = 50
    d_lo = p["i6"]["d_x"][0] - 0.08
    box("Metal1", d_lo, n["i6"]["d"][1] - 0.1, p["i6"]["d_x"][1], p["i6"]["d"][1] + 0.1)
    via((d_lo + p["i6"]["d_x"][1]) / 2, ym, "Metal1", "Metal2", cols=3, rows=2)
    box("Metal2", d_lo, ym - 0.3, 50.0, ym + 0.3)

    # vrst: the diode's gate to its drain, a Metal2 track over the gates
    g = p["mpr"]["g"]
    box("Metal1", g[0] - 0.13, yq - 0.45, p["mpr"]["d_x"][1], yq - 0.25)
    via(g[0], g[1], "Metal1", "Metal2")
    for name in ("m6", "m8"):
        gate_via(p[name]["g"])
    wire("Metal2", [g, p["m8"]["g"]])
    x_vrst = p["m7"]["g"][0] + 4.0
    drop("vrst", x_vrst, g[1], "Metal2")

    # vctl: up beside xm7, then down to its bus
    g = p["m7"]["g"]
    wire("Metal1", [g, (g[0], 72.2)])
    drop("vctl", g[0], 72.2)


# ----------------------------------------------------------------------------
# Main and replica splitters and drivers, and the replica's dummy load
# (region OUTPUTS)
# ----------------------------------------------------------------------------
def draw_outputs():
    x_main, x_replica = 51.0, 75.0          # block pitch 24 um keeps the straps on 4k + 1
    y_vss, y_vdd = 72.0, 84.5               # block rails
    y_top = 89.3                            # replica's outputs turn into their spines here

    def tie_rail(kind, x1, x2, yc):
        # tap under Metal1, a Metal2 rail over it, via rows every 2.4 um
        tap(kind, x1, yc - 0.4, x2, yc + 0.4)
        box("Metal2", x1, yc - 0.8, x2, yc + 0.8)
        xv = x1 + 0.8
        while xv < x2 - 0.7:
            via(xv, yc, "Metal1", "Metal2", cols=3, rows=2)
            xv += 2.4

    def to_rail(dev, y_rail):
        # source bar straight onto its rail
        a, b = dev["s_x"]
        y_bar = dev["s"][1]
        box("Metal1", a, min(y_bar, y_rail), b, max(y_bar, y_rail))

    def tie_all(dev, y_rail):
        # drain and source bars joined at the right, then to the rail
        (a, b), (c, e) = dev["s_x"], dev["d_x"]
        xj = max(b, e) + 0.2
        ys, yd = dev["s"][1], dev["d"][1]
        box("Metal1", xj, min(ys, yd) - 0.1, xj + 0.2, max(ys, yd) + 0.1)
        box("Metal1", a, ys - 0.1, xj + 0.2, ys + 0.1)
        box("Metal1", c, yd - 0.1, xj + 0.2, yd + 0.1)
        to_rail(dev, y_rail)

    def dummy(kind, x, y, w, flip, y_rail):
        dev = mos(kind, x, y, w, 0.13, 1, flip=flip)
        gx, gy = dev["g"]
        box("Metal1", gx - 0.13, gy - 0.1, dev["d_x"][1], gy + 0.1)
        tie_all(dev, y_rail)

    def m1m2(x, y):
        via(x, y, "Metal1", "Metal2")

    # ------------------------------------------------------------------
    # Splitter and drivers, one block
    # ------------------------------------------------------------------
    def block(x0):
        y_nt = y_vss + 4.15                 # nmos finger tops
        y_pb = y_nt + 3.2                   # pmos finger bottoms (drawn flipped)
        t_d, t_a, t_b = y_nt + 1.0, y_nt + 1.6, y_nt + 2.2
        gap = 1.2

        def n(x, w, l, ng=1):
            return mos("nmos", x, y_nt - w / ng, w, l, ng)

        def p(x, w, l, ng=1):
            return mos("pmos", x, y_pb, w, l, ng, flip=True)

        # columns: dummy, da, ka, sa, sb, kb, db, dummy
        x_da = x0 + 0.81 + gap
        x_ka = x_da + 1.83 + gap
        x_sa = x_ka + 0.88 + gap
        x_sbp = x_sa + 2.62 + gap
        x_sbn = x_sbp + 0.6                 # gates of sbn and sbp apart for their rail wires
        x_kb = x_sbp + 2.06 + gap
        x_db = x_kb + 0.88 + gap
        x_end = x_db + 1.83 + gap

        tie_rail("p", x0 - 0.6, x_end + 1.3, y_vss)
        tie_rail("n", x0 - 0.6, x_end + 1.3, y_vdd)
        box("NWell", x0 - 0.75, y_pb - 0.8, x_end + 1.12, y_vdd + 0.64)

        # dummies at the row ends
        for x in (x0, x_end):
            dummy("nmos", x, y_nt - 3.0, 3.0, False, y_vss)
            dummy("pmos", x, y_pb, 4.0, True, y_vdd)

        dan, dap = n(x_da, 6, 0.13, 2), p(x_da, 12, 0.13, 3)
        kan, kap = n(x_ka, 1.8, 0.2), p(x_ka, 3.6, 0.2)
        san, sap = n(x_sa, 2.45, 0.2), p(x_sa, 11, 0.2, 4)   # san narrowed to re-centre the down switches
        sbn, sbp = n(x_sbn, 4.5, 0.2, 2), p(x_sbp, 9, 0.2, 3)
        kbn, kbp = n(x_kb, 1.8, 0.2), p(x_kb, 3.6, 0.2)
        dbn, dbp = n(x_db, 6, 0.13, 2), p(x_db, 12, 0.13, 3)
        for dev in (dan, kan, san, kbn, dbn):
            to_rail(dev, y_vss)
        for dev in (dap, kap, sap, kbp, dbp):
            to_rail(dev, y_vdd)

        # gates of each column joined, then to their track
        for nd, pd, track in ((dan, dap, t_a), (kan, kap, t_b), (san, sap, t_d),
                              (kbn, kbp, t_a), (dbn, dbp, t_b)):
            wire("Metal1", [nd["g"], pd["g"]], 0.2)
            m1m2(nd["g"][0], track)

        # drains of each column joined, then to their track
        for nd, pd, track in ((kan, kap, t_a), (san, sap, t_a), (sbn, sbp, t_b),
                              (kbn, kbp, t_b), (dan, dap, None), (dbn, dbp, None)):
            xd = nd["d"][0]
            assert pd["d_x"][0] < xd < pd["d_x"][1]
            wire("Metal1", [(xd, nd["d"][1]), (xd, pd["d"][1])], 0.2)
            if track:
                m1m2(xd, track)

        # tracks: d, xa, xb
        x_dn = sbn["s_x"][1] - 0.19        # d arrives here from below
        x_dp = sbp["s_x"][0] + 0.83        # and leaves here for the sbp source
        wire("Metal2", [(san["g"][0], t_d), (x_dn, t_d)])
        wire("Metal2", [(dan["g"][0], t_a), (kbn["g"][0], t_a)])
        wire("Metal2", [(kan["g"][0], t_b), (dbn["g"][0], t_b)])

        # pass gate: sources on d, gates on the rails
        wire("Metal3", [(x_dn, sbn["s"][1]), (x_dn, t_d)])
        via(x_dn, sbn["s"][1], "Metal1", "Metal3")
        via(x_dn, t_d, "Metal2", "Metal3")
        wire("Metal3", [(x_dp, t_d), (x_dp, sbp["s"][1])])
        via(x_dp, t_d, "Metal2", "Metal3")
        via(x_dp, sbp["s"][1], "Metal1", "Metal3")
        for gate in (sbn["g"], sbp["g"]):
            box("Metal1", gate[0] - 0.15, gate[1] - 0.15, gate[0] + 0.15, gate[1] + 0.15)
        wire("Metal3", [sbn["g"], (sbn["g"][0], y_vdd)])
        via(*sbn["g"], "Metal1", "Metal3")
        via(sbn["g"][0], y_vdd, "Metal2", "Metal3")
        wire("Metal3", [sbp["g"], (sbp["g"][0], y_vss)])
        via(*sbp["g"], "Metal1", "Metal3")
        via(sbp["g"][0], y_vss, "Metal2", "Metal3")

        # driver outputs: drain bars widened for two cuts each
        outs = []
        for nd, pd in ((dan, dap), (dbn, dbp)):
            xo = nd["d"][0]
            box("Metal1", xo - 0.36, nd["d"][1] - 0.1, xo + 0.36, nd["d"][1] + 0.1)
            via(xo, nd["d"][1], "Metal1", "Metal3", cols=2)
            via(xo, pd["d"][1], "Metal1", "Metal3", cols=2)
            outs.append((xo, nd["d"][1]))
        return x_dn, sbn["s"][1], outs

    # ------------------------------------------------------------------
    # Dummy load of one replica phase: three slicer clock pins and the
    # divider's, columns joined on a Metal2 gate bus
    # ------------------------------------------------------------------
    def load(xl):
        y_ls, y_ld = 52.0, 61.0             # rails
        y_bus = 57.5
        tie_rail("p", xl - 1.7, xl + 11.7, y_ls)
        tie_rail("n", xl - 1.7, xl + 11.7, y_ld)

        # NMOS and PMOS side by side in wide fingers, so that the extracted
        # block has few devices, with the gate area of the lane's clock pins
        x_p, wp, ngp = xl + 6.0, 10.5, 3
        y_pb = 59.6 - wp / ngp
        box("NWell", x_p - 0.7, y_pb - 0.8, xl + 12.0, y_ld + 0.64)
        nd = mos("nmos", xl, 53.2, 37.6, 0.13, 8)
        pd = mos("pmos", x_p, y_pb, wp, 0.13, ngp, flip=True)
        tie_all(nd, y_ls)
        tie_all(pd, y_ld)
        for dev in (nd, pd):
            gx, gy = dev["g"]
            wire("Metal1", [(gx, gy), (gx, y_bus)], 0.2)
            m1m2(gx, y_bus)
        wire("Metal2", [(nd["g"][0], y_bus), (pd["g"][0], y_bus)])

    # ------------------------------------------------------------------
    # Blocks, d, outputs
    # ------------------------------------------------------------------
    x_dm, y_sm, outs_m = block(x_main)
    x_dr, y_sr, outs_r = block(x_replica)

    # d from the front end, forked halfway so both splitters see the same wire
    x_fork = (x_dm + x_dr) / 2
    box("Metal2", 50.0, 69.9, x_fork + 0.1, 70.1)
    via(x_fork, 70.0, "Metal2", "Metal3")
    wire("Metal3", [(x_fork, 70.0), (x_fork, 69.0)])
    via(x_fork, 69.0, "Metal2", "Metal3")
    wire("Metal2", [(x_dm, 69.0), (x_dr, 69.0)])
    for x, y in ((x_dm, y_sm), (x_dr, y_sr)):
        via(x, 69.0, "Metal2", "Metal3")
        wire("Metal3", [(x, 69.0), (x, y)])

    # clk and clkb to the top edge
    for (x, y), name in zip(outs_m, ("clk", "clkb")):
        box("Metal3", x - 0.45, y - 0.2, x + 0.45, 89.9)
        label("Metal3", name, x, 89.7)

    # replica outputs: the same rise, then 100 um of spine down to the loads.
    # The clk_r load sits under the main block and the clkb_r load under the
    # replica, two equal bands 24 um apart, so both spines fold alike.
    x_load = {"clk_r": 54.0, "clkb_r": 78.0}
    x_tap = {"clk_r": 57.0, "clkb_r": 81.0}
    x_drop = {"clk_r": 73.0, "clkb_r": 97.0}
    y_low = 62.2
    for (x, y), net in zip(outs_r, ("clk_r", "clkb_r")):
        box("Metal3", x - 0.45, y - 0.2, x + 0.45, y_top)
        load(x_load[net])
        runs = [x_drop[net] - 2.0 * k for k in range(1, 9)]

        def spine(y_high):
            pts = [(x, y_top), (x_drop[net], y_top), (x_drop[net], y_low)]
            for k, xr in enumerate(runs[:-1]):
                ends = (y_low, y_high) if k % 2 == 0 else (y_high, y_low)
                pts += [(xr, ends[0]), (xr, ends[1])]
            pts += [(runs[-1], y_high), (runs[-1], 57.5)]
            return pts

        def length(pts):
            return sum(abs(a - c) + abs(b - e) for (a, b), (c, e) in zip(pts, pts[1:]))

        l0, l1 = length(spine(65.0)), length(spine(66.0))
        pts = spine(round(65.0 + (100.0 - l0) / (l1 - l0), 2))
        assert abs(length(pts) - 100.0) < 0.05 and runs[-1] == x_tap[net]
        # About 10 ohm as drawn, but extraction keeps only its capacitance, and
        # the benches give the main spines none either.
        wire("Metal3", pts, 0.9)
        via(x_tap[net], 57.5, "Metal2", "Metal3", cols=2)
        box("Metal3", x_tap[net] - 0.45, BUS[net][0] - 0.15, x_tap[net] + 0.45, 57.5)
        bus_tap(net, x_tap[net])

    # ------------------------------------------------------------------
    # Supply straps: Metal4 over the region, Metal3 into the channel.
    # Each block has its own pair at the same place, so main and replica
    # see the same supply drop.
    # ------------------------------------------------------------------
    for x0 in (x_main, x_replica):
        for net, dx, rails in (("vss", 2.0, (52.0, y_vss)), ("vdd", 14.0, (61.0, y_vdd))):
            xs = x0 + dx
            box("Metal4", xs - 1.0, 50.3, xs + 1.0, rails[-1] + 0.5)
            for yr in rails:
                via(xs, yr, "Metal2", "Metal4", cols=3, rows=2)
            via(xs, 50.7, "Metal3", "Metal4", cols=3, rows=2)
            box("Metal3", xs - 0.5, BUS[net][0], xs + 0.5, 50.7)
            via(xs, BUS[net][0], "Metal3", "Metal4", cols=3, rows=3)
            bus_tap(net, xs)


# ----------------------------------------------------------------------------
# Charge pump, replica pump, balance amplifier, follower, loop capacitor,
# enable and reset (region PUMP)
# ----------------------------------------------------------------------------
def draw_pump():
    Y1, Y2, YN, YP = 1.6, 12.0, 23.6, 31.6          # nmos pump, pmos pump, band 3 rows

    def strap(point, rail_y, w=0.16):
        box("Metal1", point[0] - w / 2, min(point[1], rail_y), point[0] + w / 2, max(point[1], rail_y))

    def tie_off(dev, rail_y):
        # dummy: gate, source and drain on one Metal1 plate down to its rail
        x1, y1, x2, y2 = dev["box"]
        box("Metal1", x1 + 0.02, rail_y, max(dev["d_x"][1], x2 - 0.02), y2)

    def cap(x, y, size):
        pcell("cmim", x, y, w=f"{size:g}u", l=f"{size:g}u")

    def rail(kind, x1, y1, x2, y2):
        # length trimmed to whole contact pitches, so the end contacts keep
        # their Activ and Metal1 enclosure
        tap(kind, x1, y1, x1 + 0.36 * round((x2 - x1 - 0.40) / 0.36) + 0.40, y2)

    def top_via(x, y, bottom):
        # the kit's stack up to TopMetal1 leaves the metals between bare
        via(x, y, bottom, "TopMetal1")
        for m in METALS[METALS.index(bottom) + 1:METALS.index("Metal5")]:
            box(m, x - 0.15, y - 0.25, x + 0.15, y + 0.25)

    def mirror(kind, x, y, w, l):
        # one finger drawn like mos() but reflected left to right: gate contact
        # at the upper right, drain strip at the left
        cell = pcell(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng="1")
        (sa, sb), (da, db) = strips(cell)[1], strips(cell)[0]
        right = strips(cell)[-1][1] + 0.07
        yg, gx = y + w + 0.30, x + right + 0.35
        box("GatPoly", x + strips(cell)[0][1] + 0.11, yg - 0.15, gx + 0.15, yg + 0.15)
        via(gx, yg, "GatPoly", "Metal1")
        box("Metal1", x + sa, y - 0.45, x + sb, y + 0.1)
        box("Metal1", x + da, y + w - 0.1, x + db, y + w + 0.45)
        if kind == "pmos":
            box("NWell", x - 0.31, y - 0.8, x + right + 0.7, y + w + 0.8)
        return {"g": (gx, yg), "s": (x + (sa + sb) / 2, y - 0.35),
                "d": (x + (da + db) / 2, y + w + 0.35),
                "s_x": (x + sa, x + sb), "d_x": (x + da, x + db),
                "box": (x + da - 0.07, y - 0.45, x + right + 0.5, y + w + 0.45)}

    def device(kind, x, y, w, l, ng=1, mirrored=False):
        dev = mirror(kind, x, y, w, l) if mirrored else mos(kind, x, y, w, l, ng)
        gx, gy = dev["g"]
        left, right = (0.13, 0.2) if mirrored else (0.2, 0.13)
        box("Metal1", gx - left, gy - 0.15, gx + right, gy + 0.15)   # gate pad to the Metal1 area
        return dev

    # ------------------------------------------------------------------
    # supplies and ties
    # ------------------------------------------------------------------
    rail("p", 0.6, 0.2, 99.4, 0.8)                      # band 1 substrate rail
    rail("p", 0.6, 22.2, 99.4, 22.8)                    # band 3 substrate rail
    box("NWell", 1.8, 9.6, 99.6, 17.9)                 # pump pmos and up steering
    rail("n", 2.4, 10.1, 99.2, 10.7)
    box("NWell", 0.2, 29.2, 33.3, 36.4)                # enable and amplifier tail
    rail("n", 0.6, 29.6, 33.0, 30.2)
    box("NWell", 34.2, 29.2, 41.3, 36.4)               # amplifier pair, body at bt
    rail("n", 34.6, 29.6, 40.9, 30.2)
    box("NWell", 42.2, 29.2, 72.8, 36.4)               # follower and mux pmos
    rail("n", 42.6, 29.6, 72.4, 30.2)

    for x in (75, 87):
        via(x, 0.5, "Metal1", "Metal3")
        wire("Metal3", [(x, 0.5), bus_tap("vss", x)])
    via(75, 22.5, "Metal1", "Metal3")
    via(87, 22.5, "Metal1", "Metal5")                  # also xcdump bottom plate
    via(71, 10.4, "Metal1", "Metal3")
    via(71, 29.9, "Metal1", "Metal3")
    wire("Metal3", [(71, 10.4), bus_tap("vdd", 71)])
    via(15, 29.9, "Metal1", "Metal3")
    via(15, 21.2, "Metal3", "Metal5")                  # xcloop bottom plate
    wire("Metal3", [(15, 21.2), bus_tap("vdd", 15)])

    # ------------------------------------------------------------------
    # down reference and sources, nmos: D A C B B C A D
    # ------------------------------------------------------------------
    # A = xcnd, B = xcpd2, C = its replica xrpd2, common centroid so that a
    # gradient moves the three currents alike. The right half is mirrored, so
    # the two B drains face each other in the middle, under the down switches.
    order1 = "DACBBCAD"
    n = [device("nmos", 38.9 + 7.6 * i, Y1, 3, 6, mirrored=i > 3) for i in range(8)]
    for dev, role in zip(n, order1):
        if role == "D":
            tie_off(dev, 0.7)
            continue
        strap(dev["s"], 0.7)
    for i in (1, 2, 3, 5, 6):                          # cr2, split around the steering
        if i != 3:
            via(*n[i]["g"], "Metal1", "Metal2")
        wire("Metal2", [n[i]["g"], (n[i]["g"][0], 6.0)])
    for i in (1, 6):
        via(*n[i]["d"], "Metal1", "Metal2")
        wire("Metal2", [n[i]["d"], (n[i]["d"][0], 6.0)])
    wire("Metal2", [(12.0, 6.0), (n[3]["g"][0], 6.0)])
    wire("Metal2", [(n[5]["g"][0], 6.0), (n[6]["g"][0], 6.0)])
    wire("Metal2", [(n[3]["g"][0], 8.4), (n[5]["g"][0], 8.4)])
    wire("Metal2", [(n[5]["g"][0], 6.0), (n[5]["g"][0], 8.4)])

    # down source xcpd2, one contact a line
    cpd_a, cpd_b = n[3], n[4]
    via(*cpd_a["g"], "Metal1", "Metal2")
    via(*cpd_b["g"], "Metal1", "Metal2")
    via(cpd_a["g"][0], 6.0, "Metal2", "Metal3")
    wire("Metal3", [(cpd_a["g"][0], 6.0), (cpd_a["g"][0], 8.4)])
    via(cpd_a["g"][0], 8.4, "Metal2", "Metal3")
    gx, gy = cpd_b["g"]
    box("Metal2", gx - 0.15, gy - 0.25, gx + 0.15, gy + 0.25)     # Metal2 area
    via(gx, gy, "Metal2", "Metal3")
    wire("Metal3", [cpd_b["g"], (cpd_b["g"][0], 8.4)])
    via(cpd_b["g"][0], 8.4, "Metal2", "Metal3")

    for i in (2, 5):                                   # rd
        via(*n[i]["d"], "Metal1", "Metal3")
        wire("Metal3", [n[i]["d"], (n[i]["d"][0], 7.6)])
        via(n[i]["d"][0], 7.6, "Metal2", "Metal3")
    wire("Metal2", [(n[2]["d"][0], 7.6), (n[5]["d"][0], 7.6)])

    # down reference input
    cnr = device("nmos", 33.0, Y1, 2, 1, ng=2)
    strap((cnr["s_x"][0] + 0.08, cnr["s"][1]), 0.7)
    strap((cnr["s_x"][1] - 0.08, cnr["s"][1]), 0.7)
    via(*cnr["g"], "Metal1", "Metal4")                 # Metal4 to pass its drain riser
    wire("Metal4", [cnr["g"], (43.0, cnr["g"][1])])
    via(43.0, cnr["g"][1], "Metal3", "Metal4")
    wire("Metal3", [(43.0, cnr["g"][1]), bus_tap("nbias", 43)])
    via(*cnr["d"], "Metal1", "Metal3")
    wire("Metal3", [cnr["d"], (cnr["d"][0], 8.4)])
    via(cnr["d"][0], 8.4, "Metal2", "Metal3")
    wire("Metal2", [(cnr["d"][0], 8.4), (35.5, 8.4)])  # cr1
    via(35.5, 8.4, "Metal2", "Metal3")
    wire("Metal3", [(35.5, 8.4), (35.5, 18.3)])
    via(35.5, 18.3, "Metal2", "Metal3")

    # ------------------------------------------------------------------
    # pmos mirrors and up sources: D A B B A D, D E C C E D
    # ------------------------------------------------------------------
    # A = xcpr, B = xcpm; C = xcpu2, E = its replica xrpu2, common centroid
    # so that the replica sees the same gradient as the up source. The up
    # group's right half is mirrored like the nmos row.
    order2 = "DABBADDECCED"
    xs = [3.0 + 6.6 * i for i in range(6)] + [60.0 + 6.6 * i for i in range(6)]
    p = [device("pmos", x, Y2, 5, 5, mirrored=i > 8) for i, x in enumerate(xs)]
    for dev, role in zip(p, order2):
        if role == "D":
            tie_off(dev, 10.5)
            continue
        strap(dev["s"], 10.5)
        wire("Metal2", [dev["g"], (dev["g"][0], 18.3)])
        if role != "C":
            via(*dev["g"], "Metal1", "Metal2")
    wire("Metal2", [(p[1]["g"][0], 18.3), (35.5, 18.3)])         # cr1
    wire("Metal2", [(40.53, 18.3), (p[10]["g"][0], 18.3)])       # vbp
    for i in (1, 4):
        via(*p[i]["d"], "Metal1", "Metal2")
        wire("Metal2", [p[i]["d"], (p[i]["d"][0], 18.3)])
    for i in (2, 3):                                   # cr2 down to its track
        via(*p[i]["d"], "Metal1", "Metal3")
        wire("Metal3", [p[i]["d"], (p[i]["d"][0], 6.0)])
        via(p[i]["d"][0], 6.0, "Metal2", "Metal3")

    # up source xcpu2, one contact a line
    cpu_a, cpu_b = p[8], p[9]
    via(*cpu_a["g"], "Metal1", "Metal2")
    via(*cpu_b["g"], "Metal1", "Metal2")

    # ------------------------------------------------------------------
    # steering switches over their sources, replica switches beside the replicas
    # ------------------------------------------------------------------
    YU, YD = 18.3, 5.5
    csu1 = device("pmos", 79.35, YU, 2, 0.26)
    csu2 = device("pmos", 81.71, YU, 2, 0.26, mirrored=True)
    # The down switches and xrsd are 0.26 um long, because at 0.13 um the spread
    # of length alone moved the down handover by several ps.
    csd1 = device("nmos", 67.19, YD, 0.7, 0.26)
    csd2 = device("nmos", 69.68, YD, 0.7, 0.26, mirrored=True)
    rsu = device("pmos", 88.0, 19.3, 2, 0.26, ng=2)
    rsd = device("nmos", 77.6, YD + 0.1, 0.7, 0.26)
    box("NWell", 78.6, 17.5, max(89.6, rsu["box"][2] + 0.31), 21.2)

    # cu: the facing drains and both switch sources, all Metal1
    box("Metal1", cpu_a["d_x"][0], 17.25, cpu_b["d_x"][1], 17.45)
    box("Metal1", csu1["s_x"][0], 17.25, csu1["s_x"][1], 18.05)
    box("Metal1", csu1["s_x"][0], 17.85, csu2["s_x"][1], 18.05)

    # cd, the same below
    box("Metal1", csd1["s_x"][0], 4.85, csd2["s_x"][1], 5.05)

    # vpump and vdump columns from the switch drains, one contact a line
    via(*csu1["d"], "Metal1", "Metal3")
    via(*csu2["d"], "Metal1", "Metal3")
    via(*csd1["d"], "Metal1", "Metal3")
    via(*csd2["d"], "Metal1", "Metal3")
    wire("Metal3", [csu1["d"], (csu1["d"][0], 23.25)])
    wire("Metal3", [csu2["d"], (csu2["d"][0], 25.95)])
    wire("Metal3", [csd1["d"], (csd1["d"][0], 31.25)])
    wire("Metal3", [csd2["d"], (csd2["d"][0], 22.0), (70.26, 22.0), (70.26, 33.95)])

    # clock gates: each phase runs straight down to its up switch, and through
    # a jog above the pmos row and a drop at the x 60 dummy to its down switch.
    # The jog heights and drops give both phases 68.5 um from bus to down gate.
    for dev in (csu1, csu2, csd1, csd2):
        via(*dev["g"], "Metal1", "Metal3")
    wire("Metal3", [csu1["g"], bus_tap("clkb_r", 79)])   # xcsu1, xcsd1
    wire("Metal3", [(83.0, csu2["g"][1]), bus_tap("clk_r", 83)])   # xcsu2, xcsd2
    for column, y_high, drop, y_low, dev in ((79, 20.5, 59.4, 9.4, csd1),
                                             (83, 21.3, 63.8, 8.7, csd2)):
        via(column, y_high, "Metal3", "Metal4")
        wire("Metal4", [(column, y_high), (drop, y_high)])
        via(drop, y_high, "Metal3", "Metal4")
        wire("Metal3", [(drop, y_high), (drop, y_low)])
        via(drop, y_low, "Metal3", "Metal4")
        wire("Metal4", [(drop, y_low), (dev["g"][0], y_low)])
        via(dev["g"][0], y_low, "Metal3", "Metal4")
        wire("Metal3", [(dev["g"][0], y_low), dev["g"]])

    # ru: the mirrored replica's drain through Metal1, the other over the top
    e_left, e_right = p[7], p[10]
    box("Metal1", e_right["d_x"][0], 17.25, e_right["d_x"][1], 19.05)
    box("Metal1", e_right["d_x"][0], 18.85, 89.58, 19.05)
    via(89.5, 18.95, "Metal1", "Metal3")
    via(*e_left["d"], "Metal1", "Metal3")
    wire("Metal3", [e_left["d"], (e_left["d"][0], 21.6)])
    via(e_left["d"][0], 21.6, "Metal2", "Metal3")
    wire("Metal2", [(e_left["d"][0], 21.6), (89.5, 21.6)])
    via(89.5, 21.6, "Metal2", "Metal3")
    wire("Metal3", [(89.5, 18.95), (89.5, 21.6)])

    # rd: the mirrored replica's drain to xrsd's source through Metal1
    c_right = n[5]
    box("Metal1", c_right["d_x"][0], 4.85, rsd["s_x"][1], 5.05)
    box("Metal1", rsd["s_x"][0], 4.85, rsd["s_x"][1], 5.35)

    # replica switches, always closed
    box("Metal1", rsd["g"][0] - 0.08, rsd["g"][1], rsd["g"][0] + 0.08, 10.4)
    via(*rsu["g"], "Metal1", "Metal3")
    wire("Metal3", [rsu["g"], (87.0, rsu["g"][1])])
    via(*rsd["d"], "Metal1", "Metal4")                 # vrep
    via(*rsu["d"], "Metal1", "Metal4")
    wire("Metal4", [rsd["d"], (92.0, rsd["d"][1])])
    wire("Metal4", [rsu["d"], (92.0, rsu["d"][1])])
    via(92.0, rsd["d"][1], "Metal3", "Metal4")
    via(92.0, rsu["d"][1], "Metal3", "Metal4")
    wire("Metal3", [(92.0, rsd["d"][1]), (92.0, 37.0)])
    via(92.0, 37.0, "Metal3", "Metal4")
    wire("Metal4", [(34.65, 37.0), (92.0, 37.0)])

    # ------------------------------------------------------------------
    # output mux, band 3 right
    # ------------------------------------------------------------------
    mon = device("nmos", 66.0, YN, 8, 0.13, ng=4)
    mfn = device("nmos", 69.6, YN, 2, 0.13)
    mop = device("pmos", 65.0, YP, 8, 0.13, ng=4)
    mfp = device("pmos", 69.0, YP, 2, 0.13)
    via(66.66, mon["d"][1], "Metal1", "Metal3")        # vctl
    via(66.68, mop["d"][1], "Metal1", "Metal3")
    wire("Metal3", [(66.66, mon["d"][1]), (67.0, mon["d"][1]), (67.0, mop["d"][1]),
                    (66.68, mop["d"][1])])
    wire("Metal3", [(67.0, mop["d"][1]), bus_tap("vctl", 67)])
    via(67.17, mon["s"][1], "Metal1", "Metal4")        # vpump
    via(*mfn["s"], "Metal1", "Metal4")
    wire("Metal4", [(67.17, mon["s"][1]), (csu1["d"][0], mon["s"][1])])
    via(csd1["d"][0], mon["s"][1], "Metal3", "Metal4")
    via(csu1["d"][0], mon["s"][1], "Metal3", "Metal4")
    via(66.17, mop["s"][1], "Metal1", "Metal4")
    via(*mfp["s"], "Metal1", "Metal4")
    wire("Metal4", [(66.17, mop["s"][1]), (69.15, mop["s"][1])])
    via(csd1["d"][0], mop["s"][1], "Metal3", "Metal4")
    via(*mfn["d"], "Metal1", "Metal4")                 # vdump
    wire("Metal4", [mfn["d"], (csu2["d"][0], mfn["d"][1])])
    via(csu2["d"][0], mfn["d"][1], "Metal3", "Metal4")
    via(*mfp["d"], "Metal1", "Metal4")
    wire("Metal4", [(53.03, mfp["d"][1]), (70.26, mfp["d"][1])])
    via(70.26, mfp["d"][1], "Metal3", "Metal4")
    for dev, y in ((mon, 20.7), (mfp, 20.7), (mop, 21.5), (mfn, 21.5)):
        via(*dev["g"], "Metal1", "Metal3")
        wire("Metal3", [dev["g"], (dev["g"][0], y)])
        via(dev["g"][0], y, "Metal2", "Metal3")
    wire("Metal2", [(0.45, 20.7), (mfp["g"][0], 20.7)])   # en
    wire("Metal2", [(2.66, 21.5), (mfn["g"][0], 21.5)])   # enb

    # ------------------------------------------------------------------
    # loop enable and reset switch, band 3 left
    # ------------------------------------------------------------------
    eni_n = device("nmos", 2.0, YN, 0.5, 0.13)
    eni_p = device("pmos", 2.0, YP, 1, 0.13)
    rst_n = device("nmos", 5.0, YN, 1, 0.13)
    rst_p = device("pmos", 7.0, YP, 1, 0.13)
    strap(eni_n["s"], 22.7)
    strap(eni_p["s"], 30.1)
    via(*eni_n["d"], "Metal1", "Metal3")               # enb
    via(*eni_p["d"], "Metal1", "Metal3")
    wire("Metal3", [(eni_n["d"][0], 21.5), eni_p["d"]])
    via(eni_n["d"][0], 21.5, "Metal2", "Metal3")
    via(*rst_n["g"], "Metal1", "Metal2")
    wire("Metal2", [rst_n["g"], (rst_n["g"][0], 21.5)])
    via(*eni_n["g"], "Metal1", "Metal2")               # en
    wire("Metal2", [eni_n["g"], (0.45, eni_n["g"][1])])
    via(0.45, eni_n["g"][1], "Metal2", "Metal3")
    for dev in (eni_p, rst_p):
        via(*dev["g"], "Metal1", "Metal2")
        wire("Metal2", [dev["g"], (dev["g"][0], 33.6)])
    wire("Metal2", [(0.45, 33.6), (rst_p["g"][0], 33.6)])
    via(0.45, 33.6, "Metal2", "Metal3")
    via(0.45, 20.7, "Metal2", "Metal3")
    wire("Metal3", [(0.45, 20.7), (0.45, 33.6)])
    label("Metal3", "en", 0.45, 27.0)
    via(*rst_n["d"], "Metal1", "Metal3")               # vctl
    via(*rst_p["d"], "Metal1", "Metal3")
    wire("Metal3", [rst_n["d"], (rst_n["d"][0], 28.0), (rst_p["d"][0], 28.0),
                    (rst_p["d"][0], 36.8), (11.0, 36.8), (11.0, 38.7)])
    via(*rst_n["s"], "Metal1", "Metal4")               # vrst
    via(*rst_p["s"], "Metal1", "Metal4")
    wire("Metal4", [rst_n["s"], (rst_n["s"][0], rst_p["s"][1]), rst_p["s"],
                    (rst_p["s"][0], 36.4), (43.65, 36.4)])
    via(27.0, 36.4, "Metal3", "Metal4")
    wire("Metal3", [(27.0, 36.4), bus_tap("vrst", 27)])

    # ------------------------------------------------------------------
    # balance amplifier
    # ------------------------------------------------------------------
    bt = device("pmos", 30.0, YP, 2, 2)
    bp = device("pmos", 35.0, YP, 4, 1)
    bm = device("pmos", 39.0, YP, 4, 1)
    bna = device("nmos", 34.0, YN, 1, 2)
    bnb = device("nmos", 38.0, YN, 1, 2)
    strap(bt["s"], 30.1)
    strap(bp["s"], 30.1)
    strap(bm["s"], 30.1)
    strap(bna["s"], 22.7)
    strap(bnb["s"], 22.7)
    via(*bt["g"], "Metal1", "Metal4")                  # vrst
    wire("Metal4", [bt["g"], (bt["g"][0], 36.4)])
    via(*bt["d"], "Metal1", "Metal2")                  # bt, to the pair's well tie
    wire("Metal2", [bt["d"], (bt["d"][0], 29.9), (34.9, 29.9)])
    via(34.9, 29.9, "Metal1", "Metal2")
    via(*bp["d"], "Metal1", "Metal3")                  # ba
    via(*bna["d"], "Metal1", "Metal3")
    wire("Metal3", [bna["d"], bp["d"]])
    for dev in (bna, bnb):
        via(*dev["g"], "Metal1", "Metal2")
        wire("Metal2", [dev["g"], (dev["g"][0], 26.0)])
    wire("Metal2", [(bna["g"][0], 26.0), (bnb["g"][0], 26.0)])
    via(bp["d"][0], 26.0, "Metal2", "Metal3")
    via(*bm["d"], "Metal1", "Metal3")                  # vbp
    via(*bnb["d"], "Metal1", "Metal3")
    wire("Metal3", [(bm["d"][0], 18.3), bm["d"]])
    via(bm["d"][0], 18.3, "Metal2", "Metal3")
    via(*bp["g"], "Metal1", "Metal2")                  # vrep
    wire("Metal2", [bp["g"], (bp["g"][0], 38.15), (30.72, 38.15)])
    via(30.72, 38.15, "Metal1", "Metal2")
    via(bp["g"][0], 37.0, "Metal2", "Metal4")
    via(*bm["g"], "Metal1", "Metal3")                  # vctl
    wire("Metal3", [bm["g"], (bm["g"][0], 37.6), (39.0, 37.6), bus_tap("vctl", 39)])

    # ------------------------------------------------------------------
    # vdump follower
    # ------------------------------------------------------------------
    fbt = device("pmos", 44.0, YP, 4, 0.5)
    fbp = device("pmos", 47.0, YP, 8, 1, ng=2)
    fbm = device("pmos", 51.5, YP, 8, 1, ng=2)
    # The mirror load is 16 um2 a device against the offset of vdump, and xfnb
    # sits where its drain finger lands on the xfbm column.
    fna = device("nmos", 44.5, YN, 8, 2, ng=2)
    fnb = device("nmos", 50.5, YN, 8, 2, ng=2)
    strap(fbt["s"], 30.1)
    strap(fna["s"], 22.7)
    strap(fnb["s"], 22.7)
    via(*fbt["g"], "Metal1", "Metal4")                 # vrst
    wire("Metal4", [fbt["g"], (fbt["g"][0], 36.4)])
    via(*fbt["d"], "Metal1", "Metal2")                 # ft
    via(fbp["s_x"][0] + 0.08, fbp["s"][1], "Metal1", "Metal2")
    via(fbm["s_x"][0] + 0.08, fbm["s"][1], "Metal1", "Metal2")
    wire("Metal2", [fbt["d"], (fbt["d"][0], fbp["s"][1]), (fbm["s_x"][0] + 0.08, fbm["s"][1])])
    via(*fbp["d"], "Metal1", "Metal3")                 # fa
    wire("Metal3", [fbp["d"], (fbp["d"][0], 28.6)])
    via(fbp["d"][0], 28.6, "Metal2", "Metal3")
    for point in (fna["g"], fna["d"], fnb["g"]):
        via(*point, "Metal1", "Metal2")
        wire("Metal2", [point, (point[0], 28.6)])
    wire("Metal2", [(fna["g"][0], 28.6), (fnb["g"][0], 28.6)])
    via(*fnb["d"], "Metal1", "Metal3")                 # vdump
    via(*fbm["d"], "Metal1", "Metal3")
    wire("Metal3", [fnb["d"], fbm["d"]])
    via(fbm["d"][0], mfp["d"][1], "Metal3", "Metal4")
    via(*fbm["g"], "Metal1", "Metal2")
    wire("Metal2", [fbm["g"], (fbm["d"][0], fbm["g"][1])])
    via(*fbp["g"], "Metal1", "Metal3")                 # vctl
    wire("Metal3", [fbp["g"], (fbp["g"][0], 37.6), (47.0, 37.6), bus_tap("vctl", 47)])

    # ------------------------------------------------------------------
    # zero resistor, two 60 um segments in series
    # ------------------------------------------------------------------
    for y in (37.9, 39.25):
        pcell("rppd", 91.0, y, rot=1, w="0.5u", l="60u", b="0")
    box("Metal1", 91.13, 37.92, 91.43, 39.73)
    box("Metal1", 27.85, 38.99, 30.87, 39.5)

    # ------------------------------------------------------------------
    # MIM capacitors, over the devices
    # ------------------------------------------------------------------
    # xcloop sits at the left, beside the vctl bus and far from the clock
    # buses, which only run over the right half.
    cap(1.5, 21.5, 15)                                 # xcloop: vctl, vdd
    box("TopMetal1", 10.18, 36.0, 11.82, 38.7)
    top_via(11.0, 38.7, "Metal3")
    wire("Metal3", [(11.0, 38.7), bus_tap("vctl", 11)])

    cap(19.0, 17.5, 20)                                # xcz: rz, vctl
    box("TopMetal1", 27.18, 36.0, 28.82, 39.1)
    top_via(28.0, 39.1, "Metal1")
    via(23.0, 17.2, "Metal3", "Metal5")
    wire("Metal3", [(23.0, 17.2), bus_tap("vctl", 23)])

    cap(41.5, 25.0, 12)                                # xcvbp: vbp, vdd
    box("TopMetal1", 46.18, 18.3, 47.82, 25.5)
    top_via(47.0, 18.3, "Metal2")
    cap(56.0, 25.0, 12)                                # xcrst: vrst, vdd
    box("Metal5", 54.0, 30.0, 55.5, 32.0)
    box("Metal5", 68.5, 34.5, 71.5, 35.5)
    via(71.0, 35.0, "Metal3", "Metal5")
    box("TopMetal1", 58.18, 36.0, 59.82, 38.9)
    top_via(59.0, 38.9, "Metal3")
    wire("Metal3", [(59.0, 38.9), bus_tap("vrst", 59)])

    cap(1.5, 2.0, 8)                                   # xccr2: cr2, vss
    box("TopMetal1", 9.0, 5.18, 12.0, 6.82)
    top_via(12.0, 6.0, "Metal2")
    box("Metal5", 4.5, 0.2, 5.5, 1.6)
    via(5.0, 0.5, "Metal1", "Metal5")

    cap(84.0, 26.0, 6)                                 # xcdump: vdump, vss
    box("TopMetal1", 81.0, 28.18, 84.5, 29.82)
    wire("Metal4", [(csu2["d"][0], 25.95), (csu2["d"][0], 29.0)])
    top_via(csu2["d"][0], 29.0, "Metal4")
    box("Metal5", 86.5, 22.2, 87.5, 25.6)


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------
draw_channel()
draw_front()
draw_outputs()
draw_pump()

# joins between regions
box("NWell", 49.9, 78.55, 50.3, 79.24)       # the front and output wells, both on vdd
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print(f"clkrx: wrote {OUT}")
