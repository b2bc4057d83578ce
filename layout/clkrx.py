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


def mos(kind, x, y, w, l, ng=1):
    """A transistor of ng fingers with its active's lower left corner at (x, y).

    Returns the points to wire to: g (gate pad centre), s and d (bar centres, with
    the bars' x spans as s_x and d_x) and the device's outline as box.
    """
    wf = w / ng
    cell = pcell(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
    sp = strips(cell)
    # gate: a poly bar over the fingers' upper ends, contact at the left
    yg = y + wf + 0.30
    gx = x - 0.35
    box("GatPoly", gx - 0.15, y + wf + 0.15, x + sp[-1][0] - 0.11, y + wf + 0.45)
    via(gx, yg, "GatPoly", "Metal1")
    # sources (even strips) down to a bar, drains (odd strips) up to a bar
    src, drn = sp[0::2], sp[1::2]
    for a, b in src:
        box("Metal1", x + a, y - 0.45, x + b, y + 0.1)
    for a, b in drn:
        box("Metal1", x + a, y + wf - 0.1, x + b, y + wf + 0.45)
    box("Metal1", x + src[0][0], y - 0.45, x + src[-1][1], y - 0.25)
    box("Metal1", x + drn[0][0], y + wf + 0.25, x + drn[-1][1], y + wf + 0.45)
    if kind == "pmos":
        box("NWell", x - 0.7, y - 0.8, x + sp[-1][1] + 0.31, y + wf + 0.8)
    return {"g": (gx, yg), "s": (x + (src[0][0] + src[-1][1]) / 2, y - 0.35),
            "d": (x + (drn[0][0] + drn[-1][1]) / 2, y + wf + 0.35),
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
    pass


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
        box("Metal1", x1 + 0.02, rail_y, dev["d_x"][1], y2)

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

    def device(kind, x, y, w, l, ng=1):
        dev = mos(kind, x, y, w, l, ng)
        gx, gy = dev["g"]
        box("Metal1", gx - 0.2, gy - 0.15, gx + 0.13, gy + 0.15)   # gate pad to the Metal1 area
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
    # down reference and sources, nmos: D A B C C B A D
    # ------------------------------------------------------------------
    # A = xcnd, B = xcpd2, C = xcpd2's replica xrpd2, common centroid so
    # that a gradient moves the three currents alike.
    order1 = "DABCCBAD"
    n = [device("nmos", 3.0 + 7.6 * i, Y1, 3, 6) for i in range(8)]
    for dev, role in zip(n, order1):
        if role == "D":
            tie_off(dev, 0.7)
            continue
        strap(dev["s"], 0.7)
        wire("Metal2", [dev["g"], (dev["g"][0], 6.0)])
        if role != "B":
            via(*dev["g"], "Metal1", "Metal2")
    wire("Metal2", [(n[1]["g"][0], 6.0), (n[6]["d"][0], 6.0)])   # cr2
    for i in (1, 6):
        via(*n[i]["d"], "Metal1", "Metal2")
        wire("Metal2", [n[i]["d"], (n[i]["d"][0], 6.0)])

    # down source xcpd2, one contact a line
    cpd_a, cpd_b = n[2], n[5]
    via(*cpd_a["g"], "Metal1", "Metal2")
    via(*cpd_b["g"], "Metal1", "Metal2")
    via(*cpd_a["d"], "Metal1", "Metal3")
    via(*cpd_b["d"], "Metal1", "Metal3")
    wire("Metal3", [cpd_a["d"], (cpd_a["d"][0], 6.8)])
    wire("Metal3", [cpd_b["d"], (cpd_b["d"][0], 6.8)])
    via(cpd_a["d"][0], 6.8, "Metal2", "Metal3")
    via(cpd_b["d"][0], 6.8, "Metal2", "Metal3")

    for i in (3, 4):                                   # rd
        via(*n[i]["d"], "Metal1", "Metal3")
        wire("Metal3", [n[i]["d"], (n[i]["d"][0], 7.6)])
        via(n[i]["d"][0], 7.6, "Metal2", "Metal3")
    wire("Metal2", [(n[2]["d"][0], 6.8), (78.0, 6.8)])
    wire("Metal2", [(n[3]["d"][0], 7.6), (90.15, 7.6)])

    # down reference input
    cnr = device("nmos", 64.5, Y1, 2, 1, ng=2)
    strap((cnr["s_x"][0] + 0.08, cnr["s"][1]), 0.7)
    strap((cnr["s_x"][1] - 0.08, cnr["s"][1]), 0.7)
    via(*cnr["g"], "Metal1", "Metal2")
    wire("Metal2", [cnr["g"], (63.0, cnr["g"][1])])
    via(63.0, cnr["g"][1], "Metal2", "Metal3")
    wire("Metal3", [(63.0, cnr["g"][1]), bus_tap("nbias", 63)])
    via(*cnr["d"], "Metal1", "Metal3")
    wire("Metal3", [cnr["d"], (cnr["d"][0], 8.4)])
    via(cnr["d"][0], 8.4, "Metal2", "Metal3")
    wire("Metal2", [(35.5, 8.4), (cnr["d"][0], 8.4)])  # cr1
    via(35.5, 8.4, "Metal2", "Metal3")
    wire("Metal3", [(35.5, 8.4), (35.5, 18.3)])
    via(35.5, 18.3, "Metal2", "Metal3")

    # ------------------------------------------------------------------
    # pmos mirrors and up sources: D A B B A D C E E C D
    # ------------------------------------------------------------------
    # A = xcpr, B = xcpm; C = xcpu2, E = its replica xrpu2, interdigitated
    # so that the replica sees the same gradient as the up source.
    order2 = "DABBADCEECD"
    p = [device("pmos", 3.0 + 6.6 * i, Y2, 5, 5) for i in range(11)]
    for dev, role in zip(p, order2):
        if role == "D":
            tie_off(dev, 10.5)
            continue
        strap(dev["s"], 10.5)
        wire("Metal2", [dev["g"], (dev["g"][0], 18.3)])
        if role != "C":
            via(*dev["g"], "Metal1", "Metal2")
    wire("Metal2", [(p[1]["g"][0], 18.3), (35.5, 18.3)])         # cr1
    wire("Metal2", [(40.53, 18.3), (p[9]["g"][0], 18.3)])        # vbp
    for i in (1, 4):
        via(*p[i]["d"], "Metal1", "Metal2")
        wire("Metal2", [p[i]["d"], (p[i]["d"][0], 18.3)])
    for i in (2, 3):                                   # cr2 down to its track
        via(*p[i]["d"], "Metal1", "Metal3")
        wire("Metal3", [p[i]["d"], (p[i]["d"][0], 6.0)])
        via(p[i]["d"][0], 6.0, "Metal2", "Metal3")

    # up source xcpu2, one contact a line
    cpu_a, cpu_b = p[6], p[9]
    via(*cpu_a["g"], "Metal1", "Metal2")
    via(*cpu_b["g"], "Metal1", "Metal2")
    via(*cpu_a["d"], "Metal1", "Metal3")
    via(*cpu_b["d"], "Metal1", "Metal3")
    wire("Metal3", [cpu_a["d"], (cpu_a["d"][0], 19.1)])
    wire("Metal3", [cpu_b["d"], (cpu_b["d"][0], 19.1)])
    via(cpu_a["d"][0], 19.1, "Metal2", "Metal3")
    via(cpu_b["d"][0], 19.1, "Metal2", "Metal3")

    for i in (7, 8):                                   # ru
        via(*p[i]["d"], "Metal1", "Metal3")
        wire("Metal3", [p[i]["d"], (p[i]["d"][0], 19.9)])
        via(p[i]["d"][0], 19.9, "Metal2", "Metal3")
    wire("Metal2", [(p[6]["d"][0], 19.1), (78.0, 19.1)])
    wire("Metal2", [(p[7]["d"][0], 19.9), (90.15, 19.9)])

    # ------------------------------------------------------------------
    # steering and replica switches, under the clock buses
    # ------------------------------------------------------------------
    csd1 = device("nmos", 76.0, 2.0, 0.5, 0.13)
    csd2 = device("nmos", 80.4, 2.0, 0.5, 0.13)
    rsd = device("nmos", 90.0, 2.0, 0.5, 0.13)
    csu1 = device("pmos", 76.0, 14.0, 1, 0.13)
    csu2 = device("pmos", 80.4, 14.0, 1, 0.13)
    rsu = device("pmos", 90.0, 14.0, 1, 0.13)

    # cd and cu to the switch sources
    via(*csd1["s"], "Metal1", "Metal4")
    via(*csd2["s"], "Metal1", "Metal4")
    wire("Metal4", [csd1["s"], csd2["s"]])
    via(78.0, 1.65, "Metal3", "Metal4")
    wire("Metal3", [(78.0, 1.65), (78.0, 6.8)])
    via(78.0, 6.8, "Metal2", "Metal3")
    via(*csu1["s"], "Metal1", "Metal4")
    via(*csu2["s"], "Metal1", "Metal4")
    wire("Metal4", [csu1["s"], csu2["s"]])
    via(78.0, 13.65, "Metal3", "Metal4")
    wire("Metal3", [(78.0, 13.65), (78.0, 19.1)])
    via(78.0, 19.1, "Metal2", "Metal3")

    # vpump and vdump columns through both drains
    via(*csd1["d"], "Metal1", "Metal3")
    via(*csu1["d"], "Metal1", "Metal3")
    wire("Metal3", [csd1["d"], (csd1["d"][0], 31.25)])
    via(*csd2["d"], "Metal1", "Metal3")
    via(*csu2["d"], "Metal1", "Metal3")
    wire("Metal3", [csd2["d"], (csd2["d"][0], 33.95)])

    # clock gates, each pair on one Metal3 column
    for dev, x in ((csd1, 79), (csu1, 79), (csd2, 83), (csu2, 83)):
        gx, gy = dev["g"]
        wire("Metal2", [(gx, gy), (gx, gy + 0.8), (x, gy + 0.8)])
    via(*csd1["g"], "Metal1", "Metal2")
    via(*csu1["g"], "Metal1", "Metal2")
    via(*csd2["g"], "Metal1", "Metal2")
    via(*csu2["g"], "Metal1", "Metal2")
    via(79, csd1["g"][1] + 0.8, "Metal2", "Metal3")
    via(79, csu1["g"][1] + 0.8, "Metal2", "Metal3")
    via(83, csd2["g"][1] + 0.8, "Metal2", "Metal3")
    via(83, csu2["g"][1] + 0.8, "Metal2", "Metal3")
    wire("Metal3", [(79, 3.6), bus_tap("clkb_r", 79)])   # xcsu1, xcsd1
    wire("Metal3", [(83, 3.6), bus_tap("clk_r", 83)])    # xcsu2, xcsd2

    # replica switches, always closed
    box("Metal1", rsd["g"][0] - 0.08, rsd["g"][1], rsd["g"][0] + 0.08, 10.4)
    via(*rsu["g"], "Metal1", "Metal2")
    wire("Metal2", [rsu["g"], (87, rsu["g"][1])])
    via(87, rsu["g"][1], "Metal2", "Metal3")
    via(*rsd["s"], "Metal1", "Metal3")
    wire("Metal3", [rsd["s"], (rsd["s"][0], 7.6)])
    via(rsd["s"][0], 7.6, "Metal2", "Metal3")
    via(*rsu["s"], "Metal1", "Metal3")
    wire("Metal3", [rsu["s"], (rsu["s"][0], 19.9)])
    via(rsu["s"][0], 19.9, "Metal2", "Metal3")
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
    wire("Metal4", [(67.17, mon["s"][1]), (csd1["d"][0], mon["s"][1])])
    via(csd1["d"][0], mon["s"][1], "Metal3", "Metal4")
    via(66.17, mop["s"][1], "Metal1", "Metal4")
    via(*mfp["s"], "Metal1", "Metal4")
    wire("Metal4", [(66.17, mop["s"][1]), (csd1["d"][0], mop["s"][1])])
    via(csd1["d"][0], mop["s"][1], "Metal3", "Metal4")
    via(*mfn["d"], "Metal1", "Metal4")                 # vdump
    wire("Metal4", [mfn["d"], (csd2["d"][0], mfn["d"][1])])
    via(csd2["d"][0], mfn["d"][1], "Metal3", "Metal4")
    via(*mfp["d"], "Metal1", "Metal4")
    wire("Metal4", [(53.03, mfp["d"][1]), (csd2["d"][0], mfp["d"][1])])
    via(csd2["d"][0], mfp["d"][1], "Metal3", "Metal4")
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
    fna = device("nmos", 48.0, YN, 4, 1)
    fnb = device("nmos", 51.5, YN, 4, 1)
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
    top_via(csd2["d"][0], 29.0, "Metal3")
    box("Metal5", 86.5, 22.2, 87.5, 25.6)


draw_channel()
draw_front()
draw_outputs()
draw_pump()
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print(f"clkrx: wrote {OUT}")
