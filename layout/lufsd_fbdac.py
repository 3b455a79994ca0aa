# lufsd_fbdac layout
import os
import klayout.db as db

CELL = "lufsd_fbdac"
OUT = os.path.join("build", "gds", CELL + ".gds")
LIB = "SG13_dev"

ly = db.Layout()
ly.technology_name = "sg13g2"
top = ly.create_cell(CELL)

# drawing and pin layers (GDS layer, datatype) of SG13G2
ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
METAL1, METAL1_PIN = (8, 0), (8, 2)
METAL2, METAL2_PIN = (10, 0), (10, 2)
L = {k: ly.layer(*k) for k in (ACTIV, GATPOLY, CONT, METAL1, METAL1_PIN, METAL2, METAL2_PIN)}


def pcell(name, **params):
    """One kit PCell, parameters as the kit's strings ('0.3u')."""
    c = ly.create_cell(name, LIB, params)
    if c is None:
        raise SystemExit(f"{CELL}: PCell {LIB}.{name} not found (KLAYOUT_PATH unset?)")
    return c


def place(c, x, y, rot=0, mirror=False):
    """Place c at (x, y) um; mirror flips x -> -x before the rotation."""
    t = db.DCplxTrans(1.0, rot, False, x, y)
    if mirror:
        t = t * db.DCplxTrans(db.DTrans.M90)
    top.insert(db.DCellInstArray(c.cell_index(), t))


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(db.DBox(x1, y1, x2, y2))


def pin(layer, pin_layer, name, x1, y1, x2, y2):
    """A port: metal, the same box on the pin layer and the label at its centre."""
    box(layer, x1, y1, x2, y2)
    box(pin_layer, x1, y1, x2, y2)
    top.shapes(L[pin_layer]).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def both(f, x1, y1, x2, y2, *args):
    """Draw a box and its mirror image about x = 0."""
    f(*args, x1, y1, x2, y2)
    f(*args, -x2, y1, -x1, y2)


# Device cells, sizes as in the schematic. The nmos PCell draws its channel along x:
# diffusion 0..l+0.68, contacts at 0.07..0.23 and l+0.45..l+0.61, gate 0.34..l+0.34,
# gate poly 0.18 beyond the diffusion (w) on each side; the gate gets no contact of its own.
sink = pcell("nmos", w="0.3u", l="16u", ng="1")        # XSNK
switch = pcell("nmos", w="0.3u", l="0.3u", ng="1")     # XSWP, XSWN
poly_cont = pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
via1 = pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1)

# ---- sink: turned 90 degrees, diffusion x -0.15..0.15, y 0..16.68; source (VSS) at the
# bottom contact y 0.07..0.23, drain (TAIL) at the top contact y 16.45..16.61
place(sink, 0.15, 0.0, rot=90)
# NBE: a poly stub and contact each side at mid-length, joined by Metal1 across the gate
YG = 8.34
both(box, 0.33, YG - 0.15, 0.70, YG + 0.15, GATPOLY)
place(poly_cont, -0.55, YG)
place(poly_cont, 0.55, YG)
box(METAL1, -0.68, YG - 0.08, 0.68, YG + 0.08)

# ---- steering pair, diffusion y 17.0..17.3: XSWP drawn as the PCell, XSWN its mirror
# image; the two share the middle contact (TAIL, x = 0)
YP = 17.0
place(switch, -0.83, YP)                    # XSWP: INTP contact x -0.68, gate Q x -0.49..-0.19
place(switch, 0.83, YP, mirror=True)        # XSWN: INTN contact x +0.68, gate QB x 0.19..0.49
# tail: one Metal1 strip on the axis from the sink's drain to the shared source
box(METAL1, -0.08, 16.45, 0.08, YP + 0.3)
# gate contacts 0.3 above the diffusion (Metal1 0.22 from the diffusion contacts)
YC = YP + 0.6
place(poly_cont, -0.34, YC)
place(poly_cont, 0.34, YC)
# dummy poly beyond each end, 0.08 from the diffusion (0.42 from the gate; inner gap 0.38),
# as long as the gates, with a contact on top to VSS
both(box, 0.91, YP - 0.18, 1.21, YC + 0.15, GATPOLY)
place(poly_cont, -1.06, YC)
place(poly_cont, 1.06, YC)

# ---- substrate taps and VSS
tap_row = pcell("ptap1", w="4.2u", l="0.5u")
place(tap_row, -2.1, -0.8)                  # diffusion y -0.8..-0.3, 0.3 below the sink
box(METAL1, -0.15, -0.6, 0.15, 0.23)        # sink source to the tap row
tap_side = pcell("ptap1", w="0.78u", l="0.78u")
place(tap_side, -2.1, YP - 0.08)            # diffusion x -2.1..-1.32, pSD 0.46 from the pair
place(tap_side, 1.32, YP - 0.08)
both(box, 1.46, -0.6, 1.96, YC + 0.08, METAL1)      # rails from the tap row to the side taps
both(box, 0.93, YC - 0.08, 1.96, YC + 0.08, METAL1)  # dummy poly contacts to the rails

# ---- signal wires and ports
XE = 2.4                                    # cell edges at x = +-XE
# INTP, INTN: Metal2, mirror-equal, from the outer diffusion contacts to the edges
place(via1, -0.68, YP + 0.15)
place(via1, 0.68, YP + 0.15)
both(box, 0.52, YP, 0.84, YP + 0.3, METAL1)        # contact and via pad: M1.d (0.09 um2)
box(METAL2, -XE + 0.5, YP, -0.535, YP + 0.3)
box(METAL2, 0.535, YP, XE - 0.5, YP + 0.3)
pin(METAL2, METAL2_PIN, "INTP", -XE, YP, -XE + 0.5, YP + 0.3)
pin(METAL2, METAL2_PIN, "INTN", XE - 0.5, YP, XE, YP + 0.3)
# Q, QB: Metal1 straight up from the gate contacts to the top edge
YT = YC + 1.2
box(METAL1, -0.42, YC - 0.08, -0.26, YT - 0.4)
box(METAL1, 0.26, YC - 0.08, 0.42, YT - 0.4)
pin(METAL1, METAL1_PIN, "Q", -0.42, YT - 0.4, -0.26, YT)
pin(METAL1, METAL1_PIN, "QB", 0.26, YT - 0.4, 0.42, YT)
# NBE: Metal2 from the left gate contact to the left edge
place(via1, -0.55, YG)
box(METAL2, -XE + 0.5, YG - 0.15, -0.405, YG + 0.15)
pin(METAL2, METAL2_PIN, "NBE", -XE, YG - 0.15, -XE + 0.5, YG + 0.15)
# VSS on the tap row, VDD a Metal2 rail below it
pin(METAL1, METAL1_PIN, "VSS", -0.5, -0.7, 0.5, -0.4)
pin(METAL2, METAL2_PIN, "VDD", -XE, -1.4, XE, -1.1)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print(f"{CELL}: wrote {OUT}, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
