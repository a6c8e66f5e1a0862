"""rfd_core.py  draws rfd_core, the mixer quad, lower pair and active load.

Run by `make layout` with $PYTHON_EXE: python layout/rfd_core.py OUT.gds

Floor plan, bottom to top, all symmetric about the vertical axis x = 0
(the p half on the left, the n half on the right):

  load tail      two nmosHV, flipped so that their sources face the shared
                 ground tie above
  ground tie     one substrate tie and Metal1 bar for both tails, under a
                 rail on Metal4, Metal5 and TopMetal1
  mixer tail     two nmosHV
  lb channel     lbp and lbn tracks on Metal3, rising on Metal5 at the
                 core's sides to pins level with ld
  lower pair     P N N P in one row (ABBA)
  C2 channel     qbp and qbn tracks of row 2 on Metal3, twisted at the
                 axis, en tie on Metal5
  quad row 2     normal
  x channel      xp and xn tracks on Metal3, over the shared substrate ring
  quad row 1     flipped about x, so that both rows' collectors face the
                 x channel and their bases face outward
  ep tie         Metal5, above the ends of the en straps
  C1 channel     qbp and qbn tracks of row 1 on Metal3
  x route        Metal4, to the load pair's bases and the pull-ups
  load pair      qap left, qan right
  resistors      rc, rfb, rdamp and rpup a side, vcc rail above on Metal3
                 to TopMetal1

Horizontal tracks are Metal3 and vertical straps Metal4, except em, which
runs on TopMetal1 along the axis from the load pair to the load tail.
Devices leave on Metal2 stubs. HBTs are the kit's fixed npn13G2 cell;
resistors and MOS are the kit's PCells, one instance at a time.
"""

import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT_TECH, "python"))
sys.path.append(os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402
import pya  # noqa: E402,F401  (the kit's PCell library imports it)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

KIT_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds",
                       "sg13g2_pr.gds")

# layer numbers: drawing datatype 0, pin datatype 2
ACTIV, GATPOLY, PSD, CONT = 1, 5, 14, 6
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126}      # 6 is TopMetal1
VIA = {1: 19, 2: 29, 3: 49, 4: 66, 5: 125}
VIA_W, VIA_PITCH, PAD = 0.19, 0.41, 0.40

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Column pitch 5.8 um makes neighbouring npn13G2 cells share one substrate
# ring; row pitch 6.66 um does the same between the two quad rows.
XC = [-8.7, -2.9, 2.9, 8.7]
RING_X = [XC[0] - 2.9, XC[1] - 2.9, 0.0, XC[2] + 2.9, XC[3] + 2.9]   # ring segments
PAIR_RING_X = RING_X[1:4]                 # the load pair's, on columns 1 and 2
Y_ROW2, Y_ROW1 = 0.0, 6.66        # quad rows, row 1 flipped
Y_LOWER = -7.5                    # lower pair, pSD kept 0.39 um from row 2's
Y_PAIR = 13.7                     # load pair, pSD kept 0.38 um from row 1's
COLL_PAD_Y = 1.425                # centre of a collector via array over its cell's origin

# quad: (row y, flipped, [(emitter, base, collector) for each column])
# Each position (A_p, A_n, B_p, B_n) has one device in each row, at columns
# that mirror through the array's centre, so the two devices of a position
# share the centroid of the whole quad (common centroid). Every emitter
# column is one node: ep at the outer columns, en at the inner ones.
A_P = ("ep", "qbp", "xp")
A_N = ("ep", "qbn", "xn")
B_P = ("en", "qbn", "xp")
B_N = ("en", "qbp", "xn")
QUAD = [
    (Y_ROW1, True, [A_P, B_N, B_P, A_N]),
    (Y_ROW2, False, [A_N, B_P, B_N, A_P]),
]
# lower pair ABBA: the P devices (collector ep, base lbp) at the outer
# columns under the ep emitter straps, the N devices under en
LOWER = [("ep", "lbp"), ("en", "lbn"), ("en", "lbn"), ("ep", "lbp")]

# tracks (Metal3 unless stated); the x channel lies between the two qb
# channels, and every p track has its n partner mirrored about the axis
T_XP, T_XN = 2.2, 4.46
# qbn's row-1 track sits 0.3 um above qbp's. Level with it, qbn's total came
# out 2% under qbp's, and 0.8 um above it put 0.1 fF more on qbn.
T_C1 = {"qbp": 9.26, "qbn": 9.56}
# Row 2's channel is twisted at the axis. Each net taps its bases from the
# upper track and reaches them over the lower one, so qbp and qbn each face
# lbp for half the array and lbp sees little of the differential qb signal.
Y_C2_UP, Y_C2_LOW = -2.6, -3.4
X_TWIST = 0.65                            # qbp's Metal2 jog
Y_EN_TIE = -4.95                          # Metal5
T_LB = {"lbp": -9.7, "lbn": -11.7}
Y_XLOAD = 12.2                            # x to the load pair's bases, 2.6 um clear of qbn
Y_VCC = 27.09                             # vcc rail centre, Metal3 to Metal5
VCC_HALF = 1.3
GND_HALF = 1.0                            # ground rail over the tie, Metal4 and Metal5
X_RAIL = 13.3
X_QB = 12.6                               # qb straps at the array's sides
X_VBNH = 15.3
X_GNDSIDE = 15.9
X_LB_EDGE = 18.0                          # lb risers at the core's sides, Metal5
LBP_TAIL = 3.4                            # lbp's track past its last tap
Y_LB_PIN = 18.22                          # level with the ld pins
Y_TIEBAR = -12.7                          # Metal1 bar joining the rings

# tails: origin y of the PCell (Activ 0..FW in its own frame)
FW = 5.0                                  # finger width, as the bias unit's
Y_MTAIL = -18.8
Y_GNDBAR = Y_MTAIL - 1.35
Y_LTAIL = Y_GNDBAR - 1.35                 # flipped
FINGER_PITCH = 0.88
STRAP_W = 0.9                             # ep, en and tail straps, Metal4
MT_NG, LT_NG = 16, 11                     # fingers of each tail half

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("rfd_core")


def snap(v):
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2, datatype=0):
    top.shapes(ly.layer(layer, datatype)).insert(
        db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def hwire(metal, x1, x2, y, w=0.4):
    box(METAL[metal], x1, y - w / 2, x2, y + w / 2)


def vwire(metal, x, y1, y2, w=0.4):
    box(METAL[metal], x - w / 2, y1, x + w / 2, y2)


def stack(x, y, lo, hi, n=1, along="x"):
    """Vias from metal lo up to metal hi at (x, y), n in a line, 0.1 um pads."""
    span = (n - 1) * VIA_PITCH
    dx, dy = (span, 0) if along == "x" else (0, span)
    for m in range(max(lo, 2), hi + 1):        # Metal1 is the caller's stub or bar
        box(METAL[m], x - dx / 2 - PAD / 2, y - dy / 2 - PAD / 2,
            x + dx / 2 + PAD / 2, y + dy / 2 + PAD / 2)
    for m in range(lo, hi):
        for i in range(n):
            cx = x - dx / 2 + (i * VIA_PITCH if along == "x" else 0)
            cy = y - dy / 2 + (i * VIA_PITCH if along == "y" else 0)
            box(VIA[m], cx - VIA_W / 2, cy - VIA_W / 2, cx + VIA_W / 2, cy + VIA_W / 2)


def array(x, y, lo, hi, nx, ny):
    """An nx by ny via array from metal lo up to metal hi, centred at (x, y)."""
    sx, sy = (nx - 1) * VIA_PITCH, (ny - 1) * VIA_PITCH
    for m in range(max(lo, 2), hi + 1):
        box(METAL[m], x - sx / 2 - PAD / 2, y - sy / 2 - PAD / 2,
            x + sx / 2 + PAD / 2, y + sy / 2 + PAD / 2)
    for m in range(lo, hi):
        for i in range(nx):
            for j in range(ny):
                cx, cy = x - sx / 2 + i * VIA_PITCH, y - sy / 2 + j * VIA_PITCH
                box(VIA[m], cx - VIA_W / 2, cy - VIA_W / 2, cx + VIA_W / 2, cy + VIA_W / 2)


def label(metal, x, y, text):
    top.shapes(ly.layer(METAL[metal], 2)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
kit = db.Layout()
kit.read(KIT_GDS)
npn = ly.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))


def place(cell, x, y, flip=False):
    trans = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def pcell(name, **params):
    return ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})


def npn_at(x, y, flip, base_to, coll_to, coll_dx=0.0, coll_vias=1, coll_width=0.3,
           coll_array=False):
    """One npn13G2 with its base and collector brought out on Metal2.

    The base and collector bars are Metal1; a Metal1 stub runs from each bar
    away from the emitter to a Via1 inside the ring, and Metal2 runs on to
    the track at y = base_to / coll_to. With coll_to None the collector stub
    stops, and the caller stacks its vias; the stub's via centre is returned.
    """
    place(npn, x, y, flip)
    s = -1.0 if flip else 1.0
    # base: bar at local y -1.26..-1.02
    vwire(1, x, y - s * 1.02, y - s * 2.35, 0.3)
    stack(x, y - s * 2.2, 1, 2)
    vwire(2, x, y - s * 2.2, base_to, 0.3)
    # collector: bar at local y 1.01..1.25
    if coll_array:
        # a Metal1 pad over the bar with two rows of four Via1; the Metal2
        # pad keeps 0.25 um from the emitter's, where both pads are wider
        # than 0.39 um side by side over 1.63 um and rule M2.e asks 0.24 um
        box(METAL[1], x - 0.925, y + s * 1.01, x + 0.925, y + s * 1.86)
        cy = y + s * COLL_PAD_Y
        array(x, cy, 1, 2, 4, 2)
        if coll_to is not None:
            vwire(2, x + coll_dx, cy, coll_to, coll_width)
        return cy
    cx = x + coll_dx
    top_y = 2.35 + (coll_vias - 1) * VIA_PITCH
    vwire(1, cx, y + s * 1.01, y + s * top_y, 0.3)
    cy = y + s * (2.2 + (coll_vias - 1) * VIA_PITCH / 2)
    if coll_to is not None:
        stack(cx, cy, 1, 2, coll_vias, "y")
        vwire(2, cx, cy, coll_to, 0.3)
    return cy


def ring_ties(x_bounds, y, flip):
    """Contacts on the vertical segments of the substrate rings.

    The Metal1 over them is drawn with the ground strips below.
    """
    s = -1.0 if flip else 1.0
    for xb in x_bounds:
        ly_ = -2.4
        while ly_ <= 2.8:
            yy = y + s * ly_
            box(CONT, xb - 0.08, yy - 0.08, xb + 0.08, yy + 0.08)
            ly_ += 0.4


# ---- quad ------------------------------------------------------------------
# Collector stubs sit 0.45 um off the column centre, row 2 towards the
# array's edge and row 1 towards the axis, mirrored in the right half, so
# the two rows' stubs of one column pass each other in the x channel.
tracks_x = {"xp": T_XP, "xn": T_XN}
for row_y, flip, devices in QUAD:
    for k, (emitter, base, coll) in enumerate(devices):
        x = XC[k]
        side = -1.0 if k < 2 else 1.0
        dx = 0.45 * side if not flip else -0.45 * side
        base_track = T_C1[base] if flip else Y_C2_UP
        npn_at(x, row_y, flip, base_track, tracks_x[coll], coll_dx=dx)
        stack(x + dx, tracks_x[coll], 2, 3)
        stack(x, base_track, 2, 3)
        # emitter: two Via2 and two Via3 on the cell's Metal2 pad
        array(x, row_y, 2, 4, 2, 3)
    ring_ties(RING_X, row_y, flip)

# each track ends at its own outermost stub, the two mirror images of each other
hwire(3, XC[0] + 0.45 - 0.2, XC[3] + 0.45 + 0.2, T_XP)
hwire(3, XC[0] - 0.45 - 0.2, XC[3] - 0.45 + 0.2, T_XN)
# each qb track runs from its strap (qbp left, qbn right) to the farthest
# base of its net in that row
for net, y in T_C1.items():
    xs = [XC[k] for k, device in enumerate(QUAD[0][2]) if device[1] == net]
    if net == "qbp":
        hwire(3, -X_QB - 0.2, max(xs) + 0.2, y)
    else:
        hwire(3, min(xs) - 0.2, X_QB + 0.2, y)

# row 2: qbn turns on Metal3 at the axis, qbp crosses under it on Metal2.
# The other way round put 0.3 fF more on the net that took the Metal2 jog.
hwire(3, -0.2, X_QB + 0.2, Y_C2_LOW)
vwire(3, 0.0, Y_C2_LOW - 0.2, Y_C2_UP + 0.2)
hwire(3, XC[0] - 0.2, 0.0, Y_C2_UP)
hwire(3, X_TWIST - 0.2, XC[3] + 0.2, Y_C2_UP)
stack(X_TWIST, Y_C2_UP, 2, 3)
vwire(2, X_TWIST, Y_C2_LOW - 0.2, Y_C2_UP + 0.2)
hwire(2, -X_TWIST - 0.2, X_TWIST + 0.2, Y_C2_LOW)
stack(-X_TWIST, Y_C2_LOW, 2, 3)
hwire(3, -X_QB - 0.2, -X_TWIST + 0.2, Y_C2_LOW)

# qb straps: qbp on the left joins its row-1 track and its row-2 track,
# qbn on the right likewise
vwire(4, -X_QB, Y_C2_LOW - 0.2, T_C1["qbp"] + 0.2)
stack(-X_QB, Y_C2_LOW, 3, 4)
stack(-X_QB, T_C1["qbp"], 3, 4)
vwire(4, X_QB, Y_C2_LOW - 0.2, T_C1["qbn"] + 0.2)
stack(X_QB, Y_C2_LOW, 3, 4)
stack(X_QB, T_C1["qbn"], 3, 4)
label(4, -X_QB, 3.0, "qbp")
label(4, X_QB, 3.0, "qbn")

# ---- lower pair ------------------------------------------------------------
# Every base stub runs down to the lbn track, so that each lb net's stubs
# cross the other net's track once and both nets carry the same wire; lbp
# taps its stubs on the way.
LB_STUB_END = T_LB["lbn"]
for k, (coll, base) in enumerate(LOWER):
    x = XC[k]
    cy = npn_at(x, Y_LOWER, False, LB_STUB_END, None, coll_array=True)
    # upper levels set 0.2 um up and the emitter's 0.15 um down, away from
    # each other: the collector-to-tail coupling fell by 0.17 fF a side
    array(x, cy + 0.2, 2, 3, 4, 2)
    array(x, cy + 0.2, 3, 4, 3, 2)
    stack(x, LB_STUB_END, 2, 2)
    stack(x, T_LB[base], 2, 3)
    array(x, Y_LOWER - 0.15, 2, 4, 2, 3)
ring_ties(RING_X, Y_LOWER, False)
# lbp leaves on the left and lbn on the right, the tracks mirroring each
# other in x, and each rises on Metal5 at the core's side to a pin level
# with the ld pins, for a level shift placed beside the core. lbp's track
# runs on past its last tap to balance the gate bar's pull on lbn and lbn's
# longer riser.
hwire(3, -X_LB_EDGE, XC[3] + LBP_TAIL, T_LB["lbp"], 0.3)
hwire(3, XC[0] - 0.2, X_LB_EDGE, T_LB["lbn"], 0.3)
for sgn, net in ((-1, "lbp"), (1, "lbn")):
    stack(sgn * (X_LB_EDGE - 0.2), T_LB[net], 3, 5)
    vwire(5, sgn * (X_LB_EDGE - 0.2), T_LB[net] - 0.2, Y_LB_PIN + 0.2, 0.4)
    label(5, sgn * (X_LB_EDGE - 0.2), Y_LB_PIN, net)

# emitter straps, one per column, from the lower-pair collector to the
# row-1 emitter; ep at the outer columns, en at the inner ones
Y_LC = Y_LOWER + COLL_PAD_Y
Y_EP_TIE = Y_ROW1 + 0.75
for k, x in enumerate(XC):
    vwire(4, x, Y_LC - 0.2, (Y_EP_TIE + 0.2) if k in (0, 3) else (Y_ROW1 + 0.6), STRAP_W)

# ties, Metal5, 0.2 um: they carry no DC, because every column's lower device
# feeds the quad devices of its own column. The ep straps run on past the
# ends of the en straps to their tie, which passes just above those ends.
# The en tie spans the whole array and crosses the ep straps, which gives en
# about the wire that ep's longer tie gives ep.
hwire(5, XC[0] - 0.2, XC[3] + 0.2, Y_EP_TIE, 0.2)
hwire(5, XC[0] - 0.2, XC[3] + 0.2, Y_EN_TIE, 0.2)
for x in (XC[0], XC[3]):
    stack(x, Y_EP_TIE, 4, 5)
for x in (XC[1], XC[2]):
    stack(x, Y_EN_TIE, 4, 5)

# ---- x channel to the load pair ----------------------------------------------
# xp rises at -5.8 and xn at +5.8, over the rings between columns; each strap
# crosses the other net's track once
for sgn, net in ((-1, "xp"), (1, "xn")):
    x = sgn * 5.8
    vwire(4, x, T_XP - 0.2, Y_XLOAD + 0.2)
    stack(x, tracks_x[net], 3, 4)

# ---- resistors ---------------------------------------------------------------
# A side from the axis out: rc (ld to vcc), rfb (ld to fbm), rdamp (fbm to
# fb), rpup (vcc to x). Bodies are vertical with 1 um between them. rc and
# rpup are widened for their current and lengthened to keep their values,
# and their tops are level under the vcc rail.
R_BOT = 18.5
R_TOP = R_BOT + 7.31
RFB_LENGTH = 2.50                         # rdamp's place and the fb tracks follow it
RES_W = {"rc": 4.2, "rfb": 2.0, "rdamp": 2.0, "rpup": 3.8}
res = {
    "rc": (2.9, 7.31, R_BOT),
    "rfb": (7.0, RFB_LENGTH, R_BOT),
    "rpup": (13.9, 9.41, R_TOP - 9.41),
}
res["rdamp"] = (10.0, 0.5, R_BOT + RFB_LENGTH - 0.5)      # tops of rfb and rdamp level
Y_FBM = R_BOT + RFB_LENGTH + 0.28                         # rfb top contact
for name, (xc, length, y0) in res.items():
    w = RES_W[name]
    cell = pcell("rppd", w=f"{w:g}u", l=f"{length:g}u")
    for sgn in (-1, 1):
        place(cell, sgn * xc - w / 2, y0)


def head(name, sgn, top, hi):
    """A row of vias along one resistor head, from Metal1 up to metal hi."""
    xc, length, y0 = res[name]
    y = y0 + length + 0.28 if top else y0 - 0.28
    n = int((RES_W[name] - 0.04 - 0.29) / VIA_PITCH) + 1
    array(sgn * xc, y, 1, hi, n, 1)
    return y


# ---- load pair ---------------------------------------------------------------
# qap at -2.9 and qan at +2.9 share the ring on the axis, each under its rc.
# Every wire of the p half is drawn again mirrored for the n half.
for sgn, side in ((-1, "p"), (1, "n")):
    x = sgn * 2.9
    y_ld = head("rc", sgn, False, 2)
    npn_at(x, Y_PAIR, False, Y_XLOAD, y_ld, coll_width=1.4, coll_array=True)
    stack(x, Y_XLOAD, 2, 4)
    box(METAL[2], x - 0.2, Y_PAIR - 2.4, x + 0.2, Y_XLOAD + 0.2)
    array(x, Y_PAIR, 2, 5, 3, 3)                     # em
    hwire(4, x, sgn * 12.4, Y_XLOAD)                 # x to the pull-up
    label(4, sgn * 8.0, Y_XLOAD, "x" + side)

    # ld: load-pair collector, rc and rfb bottoms
    head("rfb", sgn, False, 2)
    hwire(2, x, sgn * res["rfb"][0], y_ld)
    label(2, sgn * 5.5, y_ld, "ld" + side)
    # fbm: rfb top to rdamp top
    box(METAL[1], sgn * (res["rfb"][0] - 0.98), Y_FBM - 0.15,
        sgn * (res["rdamp"][0] + 0.98), Y_FBM + 0.15)
    # fb: rdamp bottom
    label(1, sgn * res["rdamp"][0], res["rdamp"][2] - 0.28, "fb" + side)
    # x: rpup bottom down to the x horizontal
    y_x = head("rpup", sgn, False, 4)
    vwire(4, sgn * 12.4, Y_XLOAD - 0.2, y_x + 0.2)
    # vcc: rc and rpup tops
    head("rc", sgn, True, 5)
    head("rpup", sgn, True, 5)
ring_ties(PAIR_RING_X, Y_PAIR, False)
hwire(5, -3.5, 3.5, Y_PAIR, 1.4)                     # em


def rail(y, half, x_half, lo, hi, keep_out=0.0):
    """A supply rail on metals lo to hi, joined by via columns every 0.82 um.

    keep_out leaves that much of the rail's lower edge free of vias, for the
    via rows that land there from below.
    """
    for m in range(lo, hi + 1):
        box(METAL[m], -x_half, y - half, x_half, y + half)
    y += keep_out / 2
    half -= keep_out / 2
    rows = int((2 * half - 0.4) / VIA_PITCH) + 1
    columns = int((2 * x_half - 0.4) / (2 * VIA_PITCH)) + 1
    for i in range(columns):
        xv = -(columns - 1) * VIA_PITCH + 2 * i * VIA_PITCH
        for m in range(lo, hi):
            for j in range(rows):
                yv = y - (rows - 1) * VIA_PITCH / 2 + j * VIA_PITCH
                box(VIA[m], xv - VIA_W / 2, yv - VIA_W / 2, xv + VIA_W / 2, yv + VIA_W / 2)


rail(Y_VCC, VCC_HALF, 15.8, 3, 5, keep_out=0.8)
# TopMetal1 over the rail, one row of TopVia1 along its middle
box(METAL[6], -15.8, Y_VCC - VCC_HALF, 15.8, Y_VCC + VCC_HALF)
xx = -15.8 + 0.63
while xx <= 15.8 - 0.63:
    box(VIA[5], xx - 0.21, Y_VCC - 0.21, xx + 0.21, Y_VCC + 0.21)
    xx += 0.84
label(5, 0.0, Y_VCC, "vcc")

# ---- substrate ties --------------------------------------------------------------
# Metal1 on the vertical ring segments, down to a bar under the lb channel
for xb in PAIR_RING_X:
    vwire(1, xb, Y_TIEBAR, Y_PAIR + 2.9, 0.3)
for xb in (RING_X[0], RING_X[-1]):
    vwire(1, xb, Y_TIEBAR, Y_ROW1 + 2.9, 0.3)
hwire(1, -X_GNDSIDE - 0.15, X_GNDSIDE + 0.15, Y_TIEBAR, 0.4)
for sgn in (-1, 1):
    vwire(1, sgn * X_GNDSIDE, Y_GNDBAR, Y_TIEBAR, 0.3)

# ---- tails ---------------------------------------------------------------------------
mtail = pcell("nmosHV", w=f"{MT_NG * FW:g}u", l="0.5u", ng=MT_NG)
ltail = pcell("nmosHV", w=f"{LT_NG * FW:g}u", l="0.5u", ng=LT_NG)


def activ_width(ng):
    """Activ width of an nmosHV PCell of ng fingers."""
    return 0.30 + ng * FINGER_PITCH


def tail(cell, ng, x0, y0, flip, width):
    """One nmosHV: gate bar, sources to the ground bar, drains on Metal2.

    Returns the drain stripes' y and their x span.
    """
    place(cell, x0, y0, flip)
    s = -1.0 if flip else 1.0

    def gy(local):
        return y0 + s * local

    # gate: poly bar over the finger ends, contacts, Metal1 bar
    box(GATPOLY, x0 + 0.34, gy(FW + 0.18), x0 + 0.34 + (ng - 1) * FINGER_PITCH + 0.5, gy(FW + 0.5))
    xx = x0 + 0.5
    while xx <= x0 + (ng - 1) * FINGER_PITCH + 0.68:
        box(CONT, xx - 0.08, gy(FW + 0.26), xx + 0.08, gy(FW + 0.42))
        xx += 0.36
    # strips: even ones are sources, odd ones drains
    # One drain stripe, halfway along the fingers, because a second stripe
    # added about 2 fF to the tail node. Each drain's Metal1 pad runs 1 um
    # either side of the stripe, where the PCell's own strip would carry too
    # much current.
    stripes = [2.5]
    for i in range(ng + 1):
        sx = x0 + 0.07 + i * FINGER_PITCH + 0.08
        if i % 2 == 0:
            vwire(1, sx, gy(0.1), Y_GNDBAR, 0.16)
        else:
            for ys in stripes:
                box(METAL[1], sx - 0.145, gy(ys) - 1.0, sx + 0.145, gy(ys) + 1.0)
                stack(sx, gy(ys), 1, 2, 2, "y")
    span = (x0 + 0.07 + FINGER_PITCH, x0 + 0.07 + (ng - (ng % 2 == 0)) * FINGER_PITCH + 0.16)
    for ys in stripes:
        hwire(2, span[0], span[1], gy(ys), width)
    return [gy(ys) for ys in stripes], span


# mixer tail: two halves of 80 um, sources down to the ground bar
(m_stripes, m_left), (_, m_right) = [tail(mtail, MT_NG, x0, Y_MTAIL, False, 0.8)
                                     for x0 in (-0.2 - activ_width(MT_NG), 0.2)]
hwire(1, -X_VBNH - 0.2, X_VBNH + 0.2, Y_MTAIL + FW + 0.34, 0.26)
# the drain stripes run on across the axis, so that both halves and all four
# lower-pair emitters are one tail node
for ys in m_stripes:
    hwire(2, m_left[0], m_right[1], ys, 0.8)
# tail straps from the lower-pair emitters through the drain stripes
for x in XC:
    vwire(4, x, m_stripes[0] - 0.4, Y_LOWER + 0.25, STRAP_W)
    for ys in m_stripes:
        array(x, ys, 2, 4, 3, 2)

# load tail: two halves of 55 um, flipped so that the sources rise to the bar
for x0 in (-0.2 - activ_width(LT_NG), 0.2):
    l_stripes, _ = tail(ltail, LT_NG, x0, Y_LTAIL, True, 0.6)
hwire(1, -X_VBNH - 0.2, X_VBNH + 0.2, Y_LTAIL - FW - 0.34, 0.26)
# em: a Metal3 bar on the drain stripes, wider between the axis and the
# inner taps, which carry a whole half's current
y_em = l_stripes[0]
hwire(3, -4.2, 4.2, y_em, 1.4)
hwire(3, -8.2, 8.2, y_em, 0.8)
for x in (-8.0, -4.0, 4.0, 8.0):
    array(x, y_em, 2, 3, 4, 1)

# em strap on the axis, TopMetal1 from the load pair down over the ground
# rail to the load tail's bar. It replaced two 37 um Metal4 straps at the
# sides and took 1.8 fF off em while carrying both halves' current.
def top_via(x, y):
    """Two by two TopVia1 from Metal5, with the pads both metals need."""
    box(METAL[5], x - 0.73, y - 0.73, x + 0.73, y + 0.73)
    box(METAL[6], x - 1.05, y - 1.05, x + 1.05, y + 1.05)
    for dx in (-0.42, 0.42):
        for dy in (-0.42, 0.42):
            box(VIA[5], x + dx - 0.21, y + dy - 0.21, x + dx + 0.21, y + dy + 0.21)


top_via(0.0, Y_PAIR)
top_via(0.0, y_em)
vwire(6, 0.0, y_em, Y_PAIR, 1.64)
array(0.0, y_em, 3, 5, 7, 2)

# vbnh: both gate bars, joined at both sides on Metal2
for sgn in (-1, 1):
    vwire(2, sgn * X_VBNH, Y_LTAIL - FW - 0.54, Y_MTAIL + FW + 0.54)
    stack(sgn * X_VBNH, Y_MTAIL + FW + 0.34, 1, 2)
    stack(sgn * X_VBNH, Y_LTAIL - FW - 0.34, 1, 2)
label(2, -X_VBNH, Y_GNDBAR + 1.0, "vbnh")

# ground: one substrate tie and Metal1 bar between the two tails
box(ACTIV, -15.0, Y_GNDBAR - 0.2, 15.0, Y_GNDBAR + 0.2)
box(PSD, -15.05, Y_GNDBAR - 0.3, 15.05, Y_GNDBAR + 0.3)
xx = -14.8
while xx <= 14.8:
    box(CONT, xx - 0.08, Y_GNDBAR - 0.08, xx + 0.08, Y_GNDBAR + 0.08)
    xx += 0.4
hwire(1, -X_GNDSIDE - 0.15, X_GNDSIDE + 0.15, Y_GNDBAR, 1.0)
# the bar rises to the rail through stacks of two by one vias every
# 0.82 um, set off the contact row; no Metal2 or Metal3 runs along the bar,
# to keep the rail clear of the tail nodes
xx = -X_RAIL + 0.3
while xx <= X_RAIL - 0.3:
    array(xx, Y_GNDBAR, 1, 4, 1, 2)
    xx += 2 * VIA_PITCH
rail(Y_GNDBAR, GND_HALF, X_RAIL, 4, 5, keep_out=0.0)
# TopMetal1 over the rail carries the 6 mA of both tails; it is split at
# the axis, where em crosses on TopMetal1
for sgn in (-1, 1):
    box(METAL[6], sgn * X_RAIL, Y_GNDBAR - 0.82, sgn * 2.7, Y_GNDBAR + 0.82)
    xx = 3.4
    while xx <= X_RAIL - 0.7:
        box(VIA[5], sgn * xx - 0.21, Y_GNDBAR - 0.21, sgn * xx + 0.21, Y_GNDBAR + 0.21)
        xx += 0.84
label(5, 0.0, Y_GNDBAR, "gnd")

top.write(sys.argv[1])
