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
    pass


draw_channel()
draw_front()
draw_outputs()
draw_pump()
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print(f"clkrx: wrote {OUT}")
