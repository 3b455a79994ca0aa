# lufsd_cmp layout
import os
import klayout.db as db

CELL = "lufsd_cmp"
OUT = os.path.join("build", "gds", CELL + ".gds")
LIB = "SG13_dev"

ly = db.Layout()
ly.technology_name = "sg13g2"
top = ly.create_cell(CELL)

# drawing and pin layers (GDS layer, datatype) of SG13G2
ACTIV, GATPOLY, NWELL, PSD, EXTBLOCK = (1, 0), (5, 0), (31, 0), (14, 0), (111, 0)
METAL1, METAL1_PIN = (8, 0), (8, 2)
METAL2, METAL2_PIN = (10, 0), (10, 2)
METAL3, METAL3_PIN = (30, 0), (30, 2)
L = {k: ly.layer(*k) for k in (ACTIV, GATPOLY, NWELL, PSD, EXTBLOCK, METAL1, METAL1_PIN, METAL2,
                               METAL2_PIN, METAL3, METAL3_PIN)}
DBU = ly.dbu


def pcell(name, **params):
    """One kit PCell, parameters as the kit's strings ('0.3u')."""
    c = ly.create_cell(name, LIB, params)
    if c is None:
        raise SystemExit(f"{CELL}: PCell {LIB}.{name} not found (KLAYOUT_PATH unset?)")
    return c


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pin(layer, pin_layer, name, x1, y1, x2, y2):
    """A port: metal, the same box on the pin layer and the label at its centre."""
    box(layer, x1, y1, x2, y2)
    box(pin_layer, x1, y1, x2, y2)
    top.shapes(L[pin_layer]).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def place(c, x, y, rot=0, mirror=False):
    """Place c at (x, y); mirror flips x -> -x before the rotation. Returns the transform."""
    t = db.DCplxTrans(1.0, rot, False, x, y)
    if mirror:
        t = t * db.DCplxTrans(db.DTrans.M90)
    top.insert(db.DCellInstArray(c.cell_index(), t))
    return t


def shapes_of(c, layer, t):
    """The merged shapes of one layer of c, as boxes in the top cell's um."""
    r = db.Region(c.begin_shapes_rec(ly.layer(*layer))).merged()
    return [p.bbox().to_dtype(DBU).transformed(t) for p in r.each()]


_mos = {}


def mos(kind, w, l, x, y, mirror=False, ytop=None):
    """A MOS PCell (channel along x) with its diffusion's lower left corner at (x, y), or its
    lower right corner there when mirrored; with ytop, the diffusion's top at ytop. Returns
    the diffusion box, the gate poly box and the two contacts' Metal1 boxes, left to right."""
    key = (kind, w, l)
    if key not in _mos:
        _mos[key] = pcell(kind, w=f"{w}u", l=f"{l}u", ng="1")
    c = _mos[key]
    if ytop is not None:
        y = ytop - shapes_of(c, ACTIV, db.DCplxTrans())[0].top
    t = place(c, x, y, mirror=mirror)
    act = shapes_of(c, ACTIV, t)
    m1 = sorted(shapes_of(c, METAL1, t), key=lambda b: b.left)
    gate = shapes_of(c, GATPOLY, t)[0]
    return {"act": act[0], "gate": gate, "c": m1, "w": w}


def cx(b):
    return (b.left + b.right) / 2


def cy(b):
    return (b.bottom + b.top) / 2


poly_cont = pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
via1 = pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1)
via12_3 = pcell("via_stack", b_layer="Metal1", t_layer="Metal3", vn_columns=1, vn_rows=1)
via2 = pcell("via_stack", b_layer="Metal2", t_layer="Metal3", vn_columns=1, vn_rows=1)


def v1(x, y):
    place(via1, x, y)


def gcon(dev, x, y):
    """Poly contact at (x, y) joined to dev's gate: poly from the gate straight out of the
    diffusion to y, then across to x."""
    g = dev["gate"]
    place(poly_cont, x, y)
    if y > g.top:
        box(GATPOLY, g.left, g.top - 0.01, g.right, y + 0.15)
    else:
        box(GATPOLY, g.left, y - 0.15, g.right, g.bottom + 0.01)
    box(GATPOLY, min(x - 0.15, g.left), y - 0.15, max(x + 0.15, g.right), y + 0.15)


def vwire(layer, x, y1, y2, hw=0.08):
    box(layer, x - hw, y1, x + hw, y2)


def hwire(layer, y, x1, x2, hw=0.08):
    box(layer, x1, y - hw, x2, y + hw)


XE = 10.2                                   # cell edges at x = +-XE

# =========================== resistors XR1 (A), XR2 (B) ==================================
LSEG = 37.0                                 # 9 segments of 37 um = 333 um
PITCH = 0.9                                 # SalBlock and EXTBlock of neighbours abut
PATTERN = "ABBAABBAABBAABBAAB"              # strips 1..18; strip 0 and 19 dummies
seg = pcell("rppd", w="0.5u", l=f"{LSEG}u", b="0")
SX = [(i - 9.5) * PITCH for i in range(20)]  # strip centres
for x in SX:
    place(seg, x - 0.25, 0.0)
# pSD and EXTBlock of neighbours would leave 0.04 and 0 um gaps: one box each over the array
box(PSD, SX[0] - 0.43, -0.61, SX[-1] + 0.43, LSEG + 0.61)
box(EXTBLOCK, SX[0] - 0.45, -0.61, SX[-1] + 0.45, LSEG + 0.61)
YT, YB = 37.28, -0.28                      # centres of the head contacts (Metal1 0.46 x 0.30)
a_strips = [k + 1 for k, p in enumerate(PATTERN) if p == "A"]           # S1 ... T
b_strips = [k + 1 for k, p in enumerate(PATTERN) if p == "B"][::-1]     # S2 ... T


def chain(strips, bottom_m1):
    """Series links: bottom, top, bottom, ... from the first strip (its top is S)."""
    for n in range(len(strips) - 1):
        a, b = strips[n], strips[n + 1]
        xa, xb = SX[a], SX[b]
        if n % 2 == 1:                      # top: neighbours, Metal1 across the heads
            box(METAL1, min(xa, xb) - 0.23, YT - 0.15, max(xa, xb) + 0.23, YT + 0.15)
        elif bottom_m1:                     # bottom, A: Metal1 below the heads
            for xx in (xa, xb):
                vwire(METAL1, xx, -1.05, YB)
            box(METAL1, min(xa, xb) - 0.08, -1.05, max(xa, xb) + 0.08, -0.85)
        else:                               # bottom, B: Metal2 over the heads
            v1(xa, YB)
            v1(xb, YB)
            box(METAL2, min(xa, xb) - 0.145, YB - 0.1, max(xa, xb) + 0.145, YB + 0.1)


chain(a_strips, True)
chain(b_strips, False)
# T: both chains' last bottom heads to the T track, then to the tail's drains
YTT = -1.75
ta, tb = SX[a_strips[-1]], SX[b_strips[-1]]
vwire(METAL1, ta, YTT, YB)
v1(ta, YTT)
v1(tb, YB)
vwire(METAL2, tb, YTT, YB, 0.1)

# =========================== tail XT1, XT2 ===============================================
XT = -8.34
t1 = mos("nmos", 0.3, 16, XT, -2.7)         # XT1: source left (VSS), drain right (T)
t2 = mos("nmos", 0.3, 16, XT, -3.9)         # XT2: the same
xs_t, xd_t = cx(t1["c"][0]), cx(t1["c"][1])
vwire(METAL1, xd_t, -3.9, YTT)              # drains to T
v1(xd_t, YTT)
box(METAL2, tb - 0.145, YTT - 0.1, xd_t + 0.145, YTT + 0.1)
vwire(METAL1, xs_t, -4.6, -2.4)             # sources to the VSS rail
# NBE: one poly bar between the two gates on the axis, its contact in the middle
box(GATPOLY, -0.15, -3.6 + 0.17, 0.15, -2.7 - 0.17)
place(poly_cont, 0.0, -3.15)
v1(0.0, -3.15)
box(METAL1, -0.16, -3.3, 0.16, -3.0)         # M1.d
box(METAL2, -XE, -3.25, 0.145, -3.05)
pin(METAL2, METAL2_PIN, "NBE", -XE, -3.25, -XE + 0.5, -3.05)

# =========================== substrate taps and VSS at the bottom ========================
tap_row = pcell("ptap1", w=f"{2 * XE}u", l="0.5u")
place(tap_row, -XE, -4.85)
box(METAL1, -XE, -4.8, XE, -4.4)
pin(METAL1, METAL1_PIN, "VSS", -1.0, -4.8, 1.0, -4.4)
YSIDE = 41.7                                # side rails from the bottom row to the pair
side_tap = pcell("ptap1", w="0.5u", l=f"{YSIDE - 0.3 + 4.35:.2f}u")
for s in (-1, 1):
    place(side_tap, s * (XE - 0.25) - 0.25, -4.35)
    box(METAL1, s * XE, -4.8, s * (XE - 0.5), YSIDE)
# dummy resistor segments: both heads to the side rails
for s in (-1, 1):
    for yy in (YT, YB):
        box(METAL1, s * (abs(SX[0]) - 0.23), yy - 0.15, s * (XE - 0.4), yy + 0.15)

# =========================== input pair ==================================================
YPR = 40.2
m2a = mos("nmos", 1, 1, -1.53, YPR)                 # XM2a: B | INN | S2 (axis)
m2b = mos("nmos", 1, 1, 1.53, YPR, mirror=True)     # XM2b: S2 (axis) | INN | B
m1a = mos("nmos", 1, 1, -1.53 - 0.5 - 1.68, YPR)    # XM1a: S1 | INP | A
m1b = mos("nmos", 1, 1, 1.53 + 0.5 + 1.68, YPR, mirror=True)   # XM1b: A | INP | S1
YINP, YS1, YS2, YINN = 39.5, 39.0, 38.5, 38.0     # track centres (Metal2): S1 and S2 each
# between its own input track and the other S track, so both see the same neighbours
YGC = YPR - 0.30                                    # gate contacts below the diffusion
# gates: INP and INN contacts below, straight down to their tracks
for d, yy in ((m1a, YINP), (m1b, YINP), (m2a, YINN), (m2b, YINN)):
    gx = cx(d["gate"])
    gcon(d, gx, YGC)
    vwire(METAL1, gx, yy, YGC)
    v1(gx, yy)
box(GATPOLY, cx(m2a["gate"]), YGC - 0.15, cx(m2b["gate"]), YGC + 0.15)   # INN halves joined
# sources down, drains up
xs1a, xa_a = cx(m1a["c"][0]), cx(m1a["c"][1])
xa_b, xs1b = cx(m1b["c"][0]), cx(m1b["c"][1])
xb_a, xb_b = cx(m2a["c"][0]), cx(m2b["c"][1])
for xx in (xs1a, xs1b):
    vwire(METAL1, xx, YS1, YPR + 0.5)
    v1(xx, YS1)
vwire(METAL1, 0.0, YS2, YPR + 0.5)
v1(0.0, YS2)
YA, YBT = 41.65, 42.3                               # A and B tracks, 0.45 apart
for xx in (xa_a, xa_b):
    vwire(METAL1, xx, YPR + 0.5, YA)
    v1(xx, YA)
for xx in (xb_a, xb_b):
    vwire(METAL1, xx, YPR + 0.5, YBT)
    v1(xx, YBT)
# tracks: S1 and S2 the same span, from the resistor heads (+-7.65) across
XS_END = SX[18]
box(METAL2, -XS_END - 0.145, YS1 - 0.1, XS_END + 0.145, YS1 + 0.1)
box(METAL2, -XS_END - 0.145, YS2 - 0.1, XS_END + 0.145, YS2 + 0.1)
vwire(METAL1, SX[1], YT, YS1)               # S1: top head of strip 1
v1(SX[1], YS1)
vwire(METAL1, SX[18], YT, YS2)              # S2: top head of strip 18
v1(SX[18], YS2)
box(METAL2, -XE, YINP - 0.1, cx(m1b["gate"]) + 0.145, YINP + 0.1)
pin(METAL2, METAL2_PIN, "INP", -XE, YINP - 0.1, -XE + 0.5, YINP + 0.1)
box(METAL2, cx(m2a["gate"]) - 0.145, YINN - 0.1, XE, YINN + 0.1)
pin(METAL2, METAL2_PIN, "INN", XE - 0.5, YINN - 0.1, XE, YINN + 0.1)
# poly dummies beyond both ends, 0.08 from the diffusion, contact on top, to the side rails
for s, d in ((-1, m1a), (1, m1b)):
    xe = d["act"].left if s < 0 else d["act"].right
    xd = xe + s * 0.23
    box(GATPOLY, xd - 0.15, YPR - 0.18, xd + 0.15, YPR + 1.45)
    place(poly_cont, xd, YPR + 1.3)
    box(METAL1, xd, YPR + 1.22, s * XE, YPR + 1.38)
# substrate taps beside the pair
pair_tap = pcell("ptap1", w="0.5u", l="1u")
for s in (-1, 1):
    place(pair_tap, s * 5.4 - 0.25, YPR)
    box(METAL1, s * 5.4 - 0.13, YPR + 0.1, s * 5.4 + 0.13, YPR + 1.38)

# =========================== load row (n-well) ===========================================
YP = 43.0
DX = 0.30                                           # outer devices moved out by DX
# cross-coupled pair on the axis, one diffusion VDD | dummy | A | XX1 | VDD | XX2 | B | dummy |
# VDD: contacts shared at a pitch of 0.88 (W = 0.35 is one finger: halves of 0.175 are off the
# PCell's 10 nm finger grid)
XPITCH = 0.88
xx = {}
for k, name in enumerate(("DUM1", "XX1", "XX2", "DUM2")):
    xl = -1.91 + k * XPITCH                         # diffusion 1.18 wide, -1.91 to +1.91
    xx[name] = mos("pmos", 0.35, 0.5, xl + 1.18 if k % 2 else xl, YP, mirror=k % 2 == 1)
# steering pair beside it, mirror images: XS1 S1 | Q | IH, XS2 IH | QB | S2
xs1 = mos("pmos", 0.15, 0.13, -2.99, YP)
xs2 = mos("pmos", 0.15, 0.13, 2.99, YP, mirror=True)
rows = {}
for s in (-1, 1):
    # left half (XD1, XM6) drawn as the PCells, right half (XD2, XM7) mirrored
    xd1 = mos("pmos", 0.5, 0.5, s * (4.08 + DX), YP, mirror=s > 0)     # XD1: VDD | A | A
    xm6 = mos("pmos", 0.5, 0.5, s * (4.96 + DX), YP, mirror=s > 0)     # XM6: X | A | VDD
    rows[s] = (xd1, xm6)
YLG = YP - 0.30                                     # load gate contacts below
YVDD1 = 44.15                                       # load row VDD rail centre
XTR = 3.5                                           # both tracks span +-XTR
for s in (-1, 1):
    xd1, xm6 = rows[s]
    def inner(d):                                   # the contact nearer the axis
        return d["c"][1] if s < 0 else d["c"][0]

    def outer(d):
        return d["c"][0] if s < 0 else d["c"][1]

    # own side's node (A left, B right): XM6 gate, XD gate, XD drain
    g6, gd = cx(xm6["gate"]), cx(xd1["gate"])
    gcon(xm6, g6, YLG)
    gcon(xd1, gd, YLG)
    xdd = cx(inner(xd1))                            # XD drain
    box(METAL1, g6 + s * 0.13, YLG - 0.08, xdd - s * 0.08, YLG + 0.08)
    vwire(METAL1, xdd, YLG - 0.08, YP + 0.2)
    # drop of the own node: left A to the A track, right B to the B track
    vwire(METAL1, xdd, YA if s < 0 else YBT, YLG)
    v1(xdd, YA if s < 0 else YBT)
    # VDD: shared XD/XM6 source up to the rail
    vwire(METAL1, cx(outer(xd1)), YP + 0.2, YVDD1)
    rows[s] = rows[s] + (cx(outer(xm6)),)           # X (left), Y (right)
# cross pair: drains A (-0.88) and B (+0.88) down to their tracks, gates down to the other
# node's track, VDD contacts up to the rail, dummy gates up to VDD
xa_x, xb_x = cx(xx["XX1"]["c"][0]), cx(xx["XX2"]["c"][1])
vwire(METAL1, xa_x, YA, YP + 0.2)
v1(xa_x, YA)
vwire(METAL1, xb_x, YBT, YP + 0.2)
v1(xb_x, YBT)
for name, yy in (("XX1", YBT), ("XX2", YA)):
    gx = cx(xx[name]["gate"])
    gcon(xx[name], gx, YLG)
    vwire(METAL1, gx, yy, YLG)
    v1(gx, yy)
for xc in (cx(xx["DUM1"]["c"][0]), cx(xx["XX1"]["c"][1]), cx(xx["DUM2"]["c"][1])):
    vwire(METAL1, xc, YP + 0.2, YVDD1)
YDG = YP + 0.65                                     # dummy gate contacts above the diffusion
for name in ("DUM1", "DUM2"):
    gx = cx(xx[name]["gate"])
    gcon(xx[name], gx, YDG)
    vwire(METAL1, gx, YDG, YVDD1)
box(METAL2, -XTR, YA - 0.1, XTR, YA + 0.1)
box(METAL2, -XTR, YBT - 0.1, XTR, YBT + 0.1)
box(METAL1, -6.4 - DX, YVDD1 - 0.15, 9.3, YVDD1 + 0.15)
ntap = pcell("ntap1", w="1u", l="1u")
for s in (-1, 1):
    place(ntap, s * (5.85 + DX) - 0.5, YP - 0.05)
    box(METAL1, s * (5.85 + DX) - 0.42, YP, s * (5.85 + DX) + 0.42, YVDD1)
box(NWELL, -6.6 - DX, YP - 0.31, 6.6 + DX, YVDD1 + 0.6)
box(PSD, -4.96 - DX - 0.18, YP - 0.30, 4.96 + DX + 0.18, YP + 0.80)   # one pSD (pSD.b)
# steering pair: S1, S2 on mirror-equal Metal3 from their tracks; IH on Metal3 up from both
xS1, xS2 = cx(xs1["c"][0]), cx(xs2["c"][1])
xI1, xI2 = cx(xs1["c"][1]), cx(xs2["c"][0])
YSC = YP + 0.15
for xx_ in (xS1, xI1, xI2, xS2):
    place(via12_3, xx_, YSC)
    box(METAL1, xx_ - 0.145, YP - 0.02, xx_ + 0.145, YP + 0.30)     # M1.d
    box(METAL2, xx_ - 0.145, YP - 0.28, xx_ + 0.145, YSC + 0.1)      # M2.d
place(via2, xS1, YS1)
place(via2, xS2, YS2)
vwire(METAL3, xS1, YS1, YSC, 0.1)
vwire(METAL3, xS2, YS2, YSC, 0.1)
YIH = 45.2
for xx_ in (xI1, xI2):
    vwire(METAL3, xx_, YSC, YIH + 0.1, 0.1)
box(METAL3, xI1 - 0.1, YIH - 0.1, XE, YIH + 0.1)
pin(METAL3, METAL3_PIN, "IH", XE - 0.5, YIH - 0.1, XE, YIH + 0.1)
# Q, QB gate contacts above the steering pair
YQC = YP + 0.6
gq, gqb = cx(xs1["gate"]), cx(xs2["gate"])
gcon(xs1, gq, YQC)
gcon(xs2, gqb, YQC)
v1(gq, YQC)
v1(gqb, YQC)
for xx_ in (gq, gqb):                       # M1.d
    box(METAL1, xx_ - 0.145, YQC - 0.105, xx_ + 0.145, YQC + 0.215)

# =========================== stage 2 =====================================================
YS2R = 46.6
xm9 = mos("nmos", 0.3, 0.5, -4.96 - DX, YS2R)            # XM9: X | Y | VSS
xmh = mos("nmos", 0.3, 0.5, -4.96 - DX - 0.88, YS2R)     # XMH: VSS | HLD | X
xm8 = mos("nmos", 0.3, 0.5, 4.96 + DX, YS2R, mirror=True)  # XM8: VSS | Y | Y
YG2 = YS2R - 0.30
YVSS2 = 47.65
gcon(xm9, cx(xm9["gate"]), YG2)
gcon(xm8, cx(xm8["gate"]), YG2)
gcon(xmh, cx(xmh["gate"]), YG2)
xX, xY = rows[-1][2], rows[1][2]
box(METAL1, cx(xm9["gate"]) - 0.13, YG2 - 0.08, xY + 0.08, YG2 + 0.08)   # Y: gates, XM8 drain
vwire(METAL1, xY, YG2 - 0.08, YS2R + 0.2)
for c in (xmh["c"][0], xm9["c"][1], xm8["c"][0]):
    vwire(METAL1, cx(c), YS2R + 0.2, YVSS2)
# X and Y up from the load row on Metal2
box(METAL1, xX - 0.145, YS2R, xX + 0.145, YS2R + 0.32)   # M1.d
for xx in (xX, xY):
    v1(xx, YP + 0.25)
    v1(xx, YS2R + 0.15)
    vwire(METAL2, xx, YP + 0.25, YS2R + 0.15, 0.1)
# HLD to the left edge
box(METAL1, -9.5, YG2 - 0.08, cx(xmh["gate"]) + 0.13, YG2 + 0.08)
pin(METAL1, METAL1_PIN, "HLD", -9.5, YG2 - 0.08, -9.0, YG2 + 0.08)
# VSS rail between stage 2 and the logic row, over a tap strip; to the side rail on Metal2
tap2 = pcell("ptap1", w="16u", l="0.5u")
place(tap2, -9.7, YVSS2 - 0.25)
box(METAL1, -XE, YVSS2 - 0.25, 6.6, YVSS2 + 0.25)
v1(-XE + 0.2, YSIDE - 0.15)
v1(-XE + 0.2, YVSS2)
vwire(METAL2, -XE + 0.2, YSIDE - 0.15, YVSS2, 0.145)

# =========================== logic row ===================================================
YNT, YPB = 49.4, 50.8                       # NMOS tops, PMOS bottoms
YLO, YHI = 49.8, 50.4                       # gate contact levels in the gap
YVDD2 = 53.35
GAP = 0.4
stages = [  # name, l, wN, wP, gate contact level
    ("I1", 0.3, 0.15, 0.15, YLO), ("I2", 0.3, 0.3, 0.6, YLO), ("I3", 0.13, 0.5, 1.0, YLO),
    ("TG", 0.13, 0.3, 0.6, None), ("QINV", 0.13, 0.3, 0.6, YLO),
    ("OINV", 0.13, 1.0, 2.0, YLO), ("SINV", 0.13, 0.3, 0.6, YHI),
    ("QBINV", 0.13, 0.3, 0.6, YLO)]
x0 = xX - 0.15                              # I1's input contact right over X
col = {}
for name, l, wn, wp, yc in stages:
    n = mos("nmos", wn, l, x0, 0.0, ytop=YNT)
    p = mos("pmos", wp, l, x0, YPB)
    xs, xd = cx(n["c"][0]), cx(n["c"][1])
    if name != "TG":
        g = n["gate"]
        box(GATPOLY, g.left, YNT, g.right, YPB)             # one gate across the gap
        place(poly_cont, x0 + 0.15, yc)                     # input contact, source side
        box(GATPOLY, x0, yc - 0.15, g.right, yc + 0.15)
        vwire(METAL1, xs, YVSS2, n["c"][0].top)             # sources to the rails
        vwire(METAL1, xs, p["c"][0].bottom, YVDD2)
    else:
        vwire(METAL1, xs, n["c"][0].bottom, p["c"][0].top)  # N column
        # NMOS gate to VDD, PMOS gate to VSS, each on Metal3
        gn = cx(n["gate"])
        yg = n["act"].bottom - 0.30
        gcon(n, gn, yg)
        place(via12_3, gn, yg)
        place(via12_3, gn, YVDD2)
        box(METAL1, gn - 0.145, yg - 0.22, gn + 0.145, yg + 0.105)      # M1.d
        for yy in (yg, YVDD2):
            box(METAL2, gn - 0.145, yy - 0.26, gn + 0.145, yy + 0.26)   # M2.d
        vwire(METAL3, gn, n["act"].bottom - 0.30, YVDD2, 0.1)
        gp, ygp = x0 + 0.885, p["act"].top + 0.35
        gcon(p, gp, ygp)
        place(via12_3, gp, ygp)
        place(via12_3, gp, YVSS2)
        box(METAL1, gp - 0.145, ygp - 0.105, gp + 0.145, ygp + 0.22)    # M1.d
        for yy in (ygp, YVSS2):
            box(METAL2, gp - 0.145, yy - 0.26, gp + 0.145, yy + 0.26)   # M2.d
        vwire(METAL3, gp, YVSS2, ygp, 0.1)
    vwire(METAL1, xd, n["c"][1].bottom, p["c"][1].top)      # output column
    col[name] = dict(x0=x0, xs=xs, xd=xd, yc=yc, n=n, p=p)
    x0 = n["act"].right + GAP


def gate_in(name):
    c = col[name]
    return c["x0"] + 0.15, c["yc"]


def m1_link(src, dst):
    """Metal1 in the gap from src's output column to dst's input contact."""
    gx, gy = gate_in(dst)
    hwire(METAL1, gy, col[src]["xd"] - 0.08, gx + 0.13)


m1_link("I1", "I2")
m1_link("I2", "I3")
hwire(METAL1, YLO, col["I3"]["xd"] - 0.08, col["TG"]["xs"] + 0.08)    # N to the TG
m1_link("TG", "QINV")                                               # ND to QINV
m1_link("SINV", "QBINV")                                            # NB to QBINV
# N to SINV and ND to OINV on Metal2 across the gap
for src, dst, yy in (("I3", "SINV", YHI), ("TG", "OINV", YLO)):
    gx, gy = gate_in(dst)
    v1(col[src]["xd"], yy)
    v1(gx, gy)
    box(METAL1, gx - 0.145, gy - 0.16, gx + 0.145, gy + 0.16)   # M1.d
    box(METAL2, col[src]["xd"] - 0.145, yy - 0.1, gx + 0.145, yy + 0.1)
# X straight up from stage 2 to I1's input on Metal2
gx, gy = gate_in("I1")
vwire(METAL2, gx, YS2R + 0.15, gy, 0.1)
v1(gx, gy)
box(METAL1, gx - 0.145, gy - 0.16, gx + 0.145, gy + 0.16)       # M1.d
# Q and QB from the NMOS drains down to the steering gates, Q's jog above QB's; QB first
# steps left above stage 2, clear of Y and XM8
XQBJ = 2.45
for name, xg, yj in (("QINV", gq, 45.5), ("QBINV", gqb, 45.0)):
    c = col[name]
    yd = cy(c["n"]["c"][1])
    v1(c["xd"], yd)
    xv = c["xd"]
    if name == "QBINV":
        vwire(METAL2, xv, 47.1, yd, 0.1)
        box(METAL2, XQBJ - 0.1, 47.1, xv + 0.1, 47.3)
        xv = XQBJ
        yd = 47.3
    vwire(METAL2, xv, yj - 0.1, yd, 0.1)
    box(METAL2, xg - 0.1, yj - 0.1, xv + 0.1, yj + 0.1)
    vwire(METAL2, xg, YQC, yj + 0.1, 0.1)
for name, port in (("QINV", "Q"), ("QBINV", "QB"), ("OINV", "OUT")):
    xd = col[name]["xd"]
    pin(METAL1, METAL1_PIN, port, xd - 0.08, YNT + 0.1, xd + 0.08, YNT + 0.3)
# VDD rail, n-well and its taps; the load row's rail joined on Metal2 at the right
xr = col["QBINV"]["p"]["act"].right + 0.5
xl = col["I1"]["x0"] - 1.6
box(METAL1, xl, YVDD2 - 0.15, 9.3, YVDD2 + 0.15)
for xt in (xl, xr):
    place(ntap, xt, YPB + 0.2)
    box(METAL1, xt + 0.08, YPB + 0.2, xt + 0.92, YVDD2)
# n-well under 3 um tall: wider wells get a generated nBuLay (NBL.a against the taps')
box(NWELL, xl - 0.3, YPB - 0.31, xr + 1.3, YPB + 2.4)
box(PSD, col["I1"]["x0"] - 0.18, YPB - 0.30, col["QBINV"]["p"]["act"].right + 0.18, YPB + 2.3)
v1(9.1, YVDD1)
v1(9.1, YVDD2)
vwire(METAL2, 9.1, YVDD1, YVDD2, 0.145)
pin(METAL1, METAL1_PIN, "VDD", -1.0, YVDD2 - 0.15, 1.0, YVDD2 + 0.15)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print(f"{CELL}: wrote {OUT}, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
