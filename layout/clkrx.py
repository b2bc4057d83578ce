# ----------------------------------------------------------------------------
# clkrx.py : layout of the clock receiver, replica and charge pump
# ----------------------------------------------------------------------------
# klayout -zz -r layout/clkrx.py  (KLAYOUT_PATH on the kit's klayout folder)
# Writes build/gds/clkrx.gds. The kit's PCells draw every device; wires are
# written here by coordinates, in um. Each device has its gate contact at its
# upper left, its sources joined by a Metal1 bar below the fingers and its
# drains by a Metal1 bar above them; wires between devices run on Metal2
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
    the drawing is mirrored about the fingers' middle: gate and drain bar below,
    source bar above.
    """
    wf = w / ng
    params = dict(w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
    if flip:
        cell = ly.create_cell(kind, "SG13_dev", params)
        top.insert(pya.CellInstArray(cell.cell_index(),
                                     pya.Trans(0, True, um(x), um(y + wf))))
    else:
        cell = pcell(kind, x, y, **params)

    def fy(v):
        return 2 * y + wf - v if flip else v

    def fbox(layer, x1, y1, x2, y2):
        box(layer, x1, fy(y1), x2, fy(y2))

    sp = strips(cell)
    # gate: a poly bar over the fingers' upper ends, contact at the left
    yg = y + wf + 0.30
    gx = x - 0.35
    fbox("GatPoly", gx - 0.15, y + wf + 0.15, x + sp[-1][0] - 0.11, y + wf + 0.45)
    via(gx, fy(yg), "GatPoly", "Metal1")
    # sources (even strips) down to a bar, drains (odd strips) up to a bar
    src, drn = sp[0::2], sp[1::2]
    for a, b in src:
        fbox("Metal1", x + a, y - 0.45, x + b, y + 0.1)
    for a, b in drn:
        fbox("Metal1", x + a, y + wf - 0.1, x + b, y + wf + 0.45)
    fbox("Metal1", x + src[0][0], y - 0.45, x + src[-1][1], y - 0.25)
    fbox("Metal1", x + drn[0][0], y + wf + 0.25, x + drn[-1][1], y + wf + 0.45)
    if kind == "pmos":
        fbox("NWell", x - 0.7, y - 0.8, x + sp[-1][1] + 0.31, y + wf + 0.8)
    y1, y2 = sorted((fy(y - 0.45), fy(y + wf + 0.45)))
    return {"g": (gx, fy(yg)), "s": (x + (src[0][0] + src[-1][1]) / 2, fy(y - 0.35)),
            "d": (x + (drn[0][0] + drn[-1][1]) / 2, fy(y + wf + 0.35)),
            "s_x": (x + src[0][0], x + src[-1][1]), "d_x": (x + drn[0][0], x + drn[-1][1]),
            "box": (x - 0.5, y1, x + sp[-1][1], y2)}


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
    "vss":    (41.5, 2.0, (0.0, W)),         # supplies 2 um wide, block average 1.1 mA
    "vctl":   (43.2, 0.4, (0.0, W)),
    "nbias":  (44.0, 0.4, (0.0, W)),
    "vrst":   (44.8, 0.4, (0.0, W)),         # quiet nets between vctl and the clocks
    "clkb_r": (46.0, 0.4, (50.0, W)),
    "clk_r":  (46.8, 0.4, (50.0, W)),
    "vdd":    (48.5, 2.0, (0.0, W)),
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
    pass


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
        san, sap = n(x_sa, 2.7, 0.2), p(x_sa, 11, 0.2, 4)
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
        y_nt, y_pb, y_bus = 56.2, 58.8, 57.5
        tie_rail("p", xl - 1.7, xl + 11.7, y_ls)
        tie_rail("n", xl - 1.7, xl + 11.7, y_ld)
        box("NWell", xl - 2.0, y_pb - 0.8, xl + 12.0, y_ld + 0.64)
        columns = ((xl, 36, 12, 9.6, 12),           # slicer tails and precharge, as fingers
                   (xl + 7.62, 1, 1, 0.6, 1),       # divider pin
                   (xl + 9.63, 0.6, 1, 0.3, 1))
        for x, wn, ngn, wp, ngp in columns:
            nd = mos("nmos", x, y_nt - wn / ngn, wn, 0.13, ngn)
            pd = mos("pmos", x, y_pb, wp, 0.13, ngp, flip=True)
            tie_all(nd, y_ls)
            tie_all(pd, y_ld)
            wire("Metal1", [nd["g"], pd["g"]], 0.2)
            m1m2(nd["g"][0], y_bus)
        wire("Metal2", [(xl - 0.35, y_bus), (xl + 9.28, y_bus)])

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
        wire("Metal3", pts, 0.9)                # 10 ohm, as the lane's estimate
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
    pass


draw_channel()
draw_front()
draw_outputs()
draw_pump()
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print(f"clkrx: wrote {OUT}")
