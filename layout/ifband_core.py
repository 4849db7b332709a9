# ---------------------------------------------------------------
# ifband_core.py  layout of the log-domain core (make layout)
# ---------------------------------------------------------------
# Runs in KLayout with the kit's PCell library:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ifband_core.py
# Writes build/layout/ifband_core.gds, its npn13G2 unit count in
# build/layout/ifband_core.units, and doc/ifband_core_layout.png.
#
# Floor plan, bottom to top:
#   capacitor array   4 x 16 unit cap_cmim, a net a row, dummy ring
#   npn13G2 block     24 rows of the kit's fixed npn13G2 cell, L and R
#                     interleaved and mirrored about each row's centre,
#                     dummy units at the row ends
#   cascode row       the four sg13_hv_nmos cascodes
#   follower rows     the four sg13_lv_pmos followers of the sinks' cascodes
#   neutralising caps two cap_cmim from each node 1 to the other half's yc
# Each side has a field of vertical Metal5 trunks; a net that leaves its
# row runs on a Metal4 bus to its trunk. Every unit reaches its row's
# buses on short Metal3 lines. The shifted-base nets (SH1, SH2, SI2, SI4)
# stay in their own row and reach no trunk.
import os
import sys

import pya

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PDK = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
GDS = os.path.join(ROOT, "build/layout/ifband_core.gds")
UNITS = os.path.join(ROOT, "build/layout/ifband_core.units")
PNG = os.path.join(ROOT, "doc/ifband_core_layout.png")
U = 1000  # database units per um

ly = pya.Layout()
ly.dbu = 1.0 / U
ly.technology_name = "sg13g2"
top = ly.create_cell("ifband_core")

# ---------------------------------------------------------------
# layers and helpers
# ---------------------------------------------------------------
def fail(message):
    """Stops the script; klayout -zz prints no SystemExit message, so print it."""
    print(f"layout/ifband_core.py: {message}", file=sys.stderr, flush=True)
    raise SystemExit(1)


def L(layer, datatype=0):
    return ly.layer(layer, datatype)

GATPOLY, CONT = L(5), L(6)
METAL = {1: L(8), 2: L(10), 3: L(30), 4: L(50), 5: L(67), 6: L(126)}  # 6: TopMetal1
VIA = {1: L(19), 2: L(29), 3: L(49), 4: L(66), 5: L(125)}              # 5: TopVia1
LABEL = {1: L(8, 25), 2: L(10, 25), 3: L(30, 25), 4: L(50, 25), 5: L(67, 25), 6: L(126, 25)}
VIA_SIZE = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}


def grid(v):
    """um to database units on the kit's 5 nm drawing grid"""
    return 5 * round(v * U / 5)


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.Box(grid(min(x1, x2)), grid(min(y1, y2)),
                                     grid(max(x1, x2)), grid(max(y1, y2))))


def via(n, x, y):
    h = round(VIA_SIZE[n] * U / 2)
    cx, cy = grid(x), grid(y)
    top.shapes(VIA[n]).insert(pya.Box(cx - h, cy - h, cx + h, cy + h))


def pad(n, x, y, half=0.195):
    # 0.39 um square: Metal2..4 minimum area 0.144 um2, 0.1 um around a via
    box(METAL[n], x - half, y - half, x + half, y + half)


def stack(lo, hi, x, y):
    """Vias from metal lo up to metal hi at one point, with landing pads."""
    for n in range(lo, hi):
        via(n, x, y)
        if lo < n:
            pad(n, x, y)


def label(net, n, x, y):
    top.shapes(LABEL[n]).insert(pya.Text(net, pya.Trans(round(x * U), round(y * U))))


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(round(x * U), round(y * U))))


# ---------------------------------------------------------------
# devices
# ---------------------------------------------------------------
# The kit's fixed npn13G2 cell (sg13g2_pr.gds): the npn PCells' GDS fails
# the kit's DRC deck. Centre at the emitter; collector contact on Metal1
# at y = 1.14, base contact on Metal1 at y = -1.13, emitter on Metal2.
kit = pya.Layout()
kit.read(PDK + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
NPN = ly.create_cell("npn13G2")
NPN.copy_tree(kit.cell("npn13G2"))


def pcell(name, **params):
    return ly.create_cell(name, "SG13_dev", params)


# ---------------------------------------------------------------
# netlist of the npn13G2 block (as spice/ifband_core.spice)
# ---------------------------------------------------------------
# device: (collector, base, emitter, units)
DEV = {
    "QoutL": ("ycL", "N1L", "VSS", 128), "QoutR": ("ycR", "N1R", "VSS", 128),
    "Qab1L": ("VI1L", "N1L", "VSS", 128), "Qab1R": ("VI1R", "N1R", "VSS", 128),
    "Qab2L": ("VI2L", "N2L", "VSS", 32), "Qab2R": ("VI2R", "N2R", "VSS", 32),
    "Qc1L": ("N1R", "VB1L", "VI1L", 2), "Qc1R": ("N1L", "VB1R", "VI1R", 2),
    "Qc2L": ("N2R", "VB2L", "VI2L", 2), "Qc2R": ("N2L", "VB2R", "VI2R", 2),
    "Qx1L": ("cxL", "SH1L", "N1L", 2), "Qx1R": ("cxR", "SH1R", "N1R", 2),
    "Qs1L": ("SH1L", "SH1L", "N2L", 8), "Qs1R": ("SH1R", "SH1R", "N2R", 8),
    "Qx2L": ("cxL", "SH2L", "N2L", 8), "Qx2R": ("cxR", "SH2R", "N2R", 8),
    "Qs2L": ("SH2L", "SH2L", "N1R", 2), "Qs2R": ("SH2R", "SH2R", "N1L", 2),
    "Qi2L": ("cxL", "SI2L", "N1L", 1), "Qi2R": ("cxR", "SI2R", "N1R", 1),
    "Qt2L": ("SI2L", "SI2L", "UL", 8), "Qt2R": ("SI2R", "SI2R", "UR", 8),
    "Qi4L": ("cxL", "SI4L", "N2L", 1), "Qi4R": ("cxR", "SI4R", "N2R", 1),
    "Qt4L": ("SI4L", "SI4L", "UR", 2), "Qt4R": ("SI4R", "SI4R", "UL", 2),
}
DUMMY = "dummy"  # all three terminals on the substrate rail (VSS)

# Rows, bottom to top: the devices with their units in the row, and the
# Metal4 buses as {net: [y about the row's centre]}, 0.3 um wide; a
# terminal takes its net's bus nearest to it.
# R units are drawn mirrored about the substrate ring's centre line
# (y = 0.225), so each row is L and R in mirror image: an L unit has its
# base at y = -1.13 and collector at 1.14, an R unit its base at 1.58 and
# collector at -0.69. The plan follows from the lag and the balance of the
# capacitor nodes:
# - L node buses lie low and R node buses high, so no Metal3 line of one
#   half crosses a bus of the other, and the halves' wiring is equal;
# - a VSS line runs between every two rows and below the first, and in
#   the small rows VSS lines part the nets that swing with the signal's
#   logarithm (the cascode sources cx and yc) from the nodes and shifted
#   bases;
# - the rows of the state arrays carry VSS on a Metal5 bus over the
#   emitters, so their Metal4 holds only node and yc buses;
# - a shifted-base bus lies between the row's edge and the node that its
#   shift junction returns on (SH1L beside N2L, SH2L beside N1R, SI2L
#   beside UL), which moves with it and so draws no current through the
#   coupling.
SHIELD = "VSS"
LOW, HIGH = -2.36, 2.81  # lowest and highest bus, 0.22 um inside the VSS lines of the state-array rows
ROW_OUT = ({"QoutL": 16, "QoutR": 16}, {"N1L": [LOW], "ycR": [-0.565], "ycL": [1.015], "N1R": [HIGH]})
# A sink's collector bus (VI, held still by its cascode) lies between the
# two halves' node buses of its row.
ROW_AB1 = ({"Qab1L": 16, "Qab1R": 16}, {"N1L": [LOW], "VI1R": [LOW + 0.9], "VI1L": [HIGH - 0.9], "N1R": [HIGH]})
ROW_AB2 = ({"Qab2L": 16, "Qab2R": 16}, {"N2L": [LOW], "VI2R": [LOW + 0.9], "VI2L": [HIGH - 0.9], "N2R": [HIGH]})


def state_row(units):
    """A row of the arrays whose bases are capacitor nodes (16 + 16 units)."""
    return any(units is row[0] for row in (ROW_OUT, ROW_AB1, ROW_AB2))


def row_s(units, nets):
    """A row of the small arrays: ten buses evenly from LOW to HIGH."""
    tracks = {}
    for k, net in enumerate(nets):
        tracks.setdefault(net, []).append(round(grid(LOW + (HIGH - LOW) * k / 9) / U, 3))
    return units, tracks


# eight rows each of the output devices and the node-1 sinks, two of the
# node-2 sinks, each kind's centroid on the block's centre row
ROWS = [{"O": ROW_OUT, "A": ROW_AB1, "B": ROW_AB2}[kind] for kind in "OAAOB" "OAAO" "OAAO" "BOAAO"]
ROWS += [
    row_s({"Qx1L": 2, "Qx1R": 2, "Qs1L": 8, "Qs1R": 8},
          ["SH1L", "N2L", "N1L", SHIELD, "cxL", "cxR", SHIELD, "N1R", "N2R", "SH1R"]),
    row_s({"Qx2L": 8, "Qx2R": 8, "Qs2L": 2, "Qs2R": 2},
          ["SH2L", "N1R", "N2L", SHIELD, "cxL", "cxR", SHIELD, "N2R", "N1L", "SH2R"]),
    row_s({"Qi2L": 1, "Qi2R": 1, "Qt2L": 8, "Qt2R": 8},
          ["SI2L", "UL", "N1L", SHIELD, "cxL", "cxR", SHIELD, "N1R", "UR", "SI2R"]),
    row_s({"Qi4L": 1, "Qi4R": 1, "Qt4L": 2, "Qt4R": 2},
          ["SI4L", "UR", "N2L", SHIELD, "cxL", "cxR", SHIELD, "N2R", "UL", "SI4R"]),
    # the sinks' cascodes: an L unit's base bus (VB, which follows its own
    # node) lies low beside that node, its collector runs up to the R node
    row_s({"Qc1L": 2, "Qc1R": 2},
          ["VB1L", "N1L", SHIELD, "VI1L", SHIELD, SHIELD, "VI1R", SHIELD, "N1R", "VB1R"]),
    row_s({"Qc2L": 2, "Qc2R": 2},
          ["VB2L", "N2L", SHIELD, "VI2L", SHIELD, SHIELD, "VI2R", SHIELD, "N2R", "VB2R"]),
]
COLS = 34          # 32 device places and a dummy at each end
PX, PY = 5.8, 6.21  # pitch that shares the substrate ring of neighbouring units


def row_order(units):
    """Device places of one row: the left half interleaves the devices,
    the right half mirrors it, so each device's centroid is the row's
    centre. Single units sit at the two middle places; places left over
    are dummies, split between the ends."""
    singles = [d for d, n in units.items() if n == 1]
    pairs = {d: n // 2 for d, n in units.items() if n > 1}
    half = []
    while any(pairs.values()):
        for d in pairs:
            if pairs[d]:
                half.append(d)
                pairs[d] -= 1
    if singles:
        half.append(singles[0])
    right = list(reversed(half))
    if singles:
        right[0] = singles[1]
    order = half + right
    fill = COLS - 2 - len(order)
    return [DUMMY] * (1 + fill // 2) + order + [DUMMY] * (1 + fill - fill // 2)


VSS_BUS = (-0.35, 0.8)  # Metal5 VSS bus over the emitters (y = 0 and 0.45) of the state-array rows
MIRROR_DY = 0.45        # an R unit's origin above the row's centre


# ---------------------------------------------------------------
# floor plan
# ---------------------------------------------------------------
XC0 = -(COLS - 1) / 2 * PX  # centre of the first column
YB0 = 325.0                  # centre of the first npn13G2 row, above the capacitor array
RING_LO, RING_HI = -2.88, 3.33  # centre lines of a unit's substrate ring, below and above

# trunk fields: innermost first; VSS is innermost, so the capacitor
# array's Metal5 plate joins it
FIELD_L = ["VSS", "N1L", "N2L", "ycL", "cxL", "UL", "VI1L", "VI2L", "VB1L", "VB2L"]
FIELD_R = ["VSS", "N1R", "N2R", "ycR", "cxR", "UR", "VI1R", "VI2R", "VB1R", "VB2R"]
EDGE = 132.0   # inner edge of each field, clear of the capacitor array
VSS_W = 6.0
TRUNK_W, TRUNK_P = 1.6, 3.0


def trunk_x(net):
    for sign, field in ((-1, FIELD_L), (1, FIELD_R)):
        if net in field:
            t = field.index(net)
            x = EDGE + VSS_W / 2 if t == 0 else EDGE + VSS_W + 1.6 + (t - 1) * TRUNK_P
            return sign * x
    return None


def all_trunk_x(net):
    """VSS has a trunk on each side; every other trunk net has one."""
    if net == "VSS":
        return [-abs(trunk_x(net)), abs(trunk_x(net))]
    return [] if trunk_x(net) is None else [trunk_x(net)]


PORTS = ("VDD VSS VCNH VCNL UL UR YL YR SH1L SH1R SH2L SH2R SI2L SI2R SI4L SI4R "
         "N1L N1R N2L N2R VB1L VB1R VB2L VB2R").split()
# Row centres: the state-array rows share their substrate rings at the pitch
# PY; the small rows, whose buses carry the shifted bases, stand on rings
# of their own at PY_SMALL (pSD rings abutting), so the VSS line between
# two of them lies 0.67 um from each row's outer bus instead of 0.22.
PY_SMALL = 7.11
ROW_Y = []
for j, (units, _) in enumerate(ROWS):
    big_row = state_row(units)
    ROW_Y.append(YB0 if j == 0 else ROW_Y[-1] + (PY if big_row else PY_SMALL))
TRUNK_Y = (-12.0, ROW_Y[-1] + 125.0)  # up past the follower rows and the neutralising capacitors
for field, sign in ((FIELD_L, -1), (FIELD_R, 1)):
    for net in field:
        x = sign * abs(trunk_x(net))
        w = VSS_W if net == "VSS" else TRUNK_W
        box(METAL[5], x - w / 2, TRUNK_Y[0], x + w / 2, TRUNK_Y[1])
        if net in PORTS:
            label(net, 5, x, TRUNK_Y[1] - 2)

# ---------------------------------------------------------------
# npn13G2 block
# ---------------------------------------------------------------
count = {d: 0 for d in DEV}


def terminal_line(x, y_from, net, tracks, yrow):
    """Metal3 line from a terminal at y_from to its net's nearest track;
    returns the track."""
    if net not in tracks:
        fail(f"net {net} has no bus in the row at y = {yrow}")
    k = min(tracks[net], key=lambda k: abs(yrow + k - y_from))
    y_to = yrow + k
    grow = 0.15 + max(0.0, 0.25 - abs(y_to - y_from)) / 2  # Metal3 area at least 0.144 um2
    box(METAL[3], x - 0.15, min(y_from, y_to) - grow, x + 0.15, max(y_from, y_to) + grow)
    via(3, x, y_to)
    return k


for j, (units, tracks) in enumerate(ROWS):
    yr = ROW_Y[j]
    big = state_row(units)  # rows of the state arrays
    order = row_order(units)
    xs_of = {}
    for i, dev in enumerate(order):
        x = XC0 + i * PX
        mirrored = dev.endswith("R")
        y0, sy = (yr + MIRROR_DY, -1) if mirrored else (yr, 1)
        top.insert(pya.CellInstArray(NPN.cell_index(), pya.Trans(
            pya.Trans.M0 if mirrored else pya.Trans.R0, round(x * U), round(y0 * U))))
        c, b, e, _ = DEV[dev] if dev != DUMMY else ("VSS", "VSS", "VSS", 0)
        diode = c == b and dev != DUMMY
        # collector stub to the left, base stub to the right, each to a
        # via pad; a diode's collector joins its base on Metal1 at the
        # left instead
        def mbox(x1, y1, x2, y2):
            box(METAL[1], x + x1, y0 + sy * y1, x + x2, y0 + sy * y2)
        mbox(-2.35, 1.02, -0.9, 1.26)
        mbox(0.9, -1.25, 2.35, -1.01)
        xc, yc, xb, yb = x - 2.2, y0 + sy * 1.14, x + 2.2, y0 - sy * 1.13
        if diode:
            mbox(-2.35, -1.25, -0.9, -1.01)
            mbox(-2.35, -1.25, -2.05, 1.26)
        else:
            via(1, xc, yc); pad(2, xc, yc); via(2, xc, yc)
        via(1, xb, yb); pad(2, xb, yb); via(2, xb, yb)
        via(2, x, y0)
        if big:
            # emitter straight up to the Metal5 VSS bus
            pad(3, x, y0); via(3, x, y0); pad(4, x, y0); via(4, x, y0)
        if dev == DUMMY:
            # all three down to the substrate rail below (Metal3 stops
            # 0.3 um above the rail, clear of the lines of the row below,
            # and a Metal2 jog takes it down); a dummy of a state-array row
            # also meets the VSS bus, which ties the rails to VSS
            yrail, yv = yr + RING_LO, yr + RING_LO + 0.3
            for xx, yy in ((xc, yc), (x, yr), (xb, yb)):
                box(METAL[3], xx - 0.15, yv - 0.15, xx + 0.15, yy + 0.15)
                via(2, xx, yv)
                box(METAL[2], xx - 0.195, yrail - 0.195, xx + 0.195, yv + 0.195)
                via(1, xx, yrail)
            continue
        count[dev] += 1
        ends = [(xb, yb, b)] + ([] if diode else [(xc, yc, c)]) + ([] if big else [(x, y0, e)])
        for xx, yy, net in ends:
            k = terminal_line(xx, yy, net, tracks, yr)
            xs_of.setdefault((net, k), []).append(xx)
    # Metal4 buses: from the row's own units to the net's trunk
    for net, ks in tracks.items():
        for k in ks:
            y = yr + k
            xs = list(xs_of.get((net, k), []))
            if not xs and net != SHIELD:
                fail(f"bus {net} at y = {y} has no unit")
            xt = trunk_x(net)
            if net == SHIELD:
                xs = [-abs(xt), abs(xt)]
                via(4, xs[0], y); via(4, xs[1], y)
            elif xt is not None:
                xs.append(xt)
                via(4, xt, y)
            else:
                label(net, 4, xs[len(xs) // 2], y)
            box(METAL[4], min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)
    xv = abs(trunk_x("VSS"))
    if big:
        box(METAL[5], -xv, yr + VSS_BUS[0], xv, yr + VSS_BUS[1])
    # VSS line midway to the next row's ring (and below the first row);
    # none above the last row, where no bus lies
    above = [(yr + RING_HI + ROW_Y[j + 1] + RING_LO) / 2] if j + 1 < len(ROWS) else []
    for yb in ([yr + RING_LO] if j == 0 else []) + above:
        box(METAL[4], -xv - 0.3, yb - 0.15, xv + 0.3, yb + 0.15)
        via(4, -xv, yb); via(4, xv, yb)

# substrate rails: contacts along each ring's centre line and a Metal1
# rail on top; Metal1 strips at both ends of the block join the rails,
# and the dummies of the rows with a VSS bus tie them to VSS
x1, x2 = XC0 - 3.15, XC0 + (COLS - 1) * PX + 3.15
ys = sorted({round(y + r, 3) for y in ROW_Y for r in (RING_LO, RING_HI)})
for y in ys:
    n = int((x2 - x1 - 0.6) / 0.36)
    for k in range(n):
        cx = x1 + 0.3 + 0.08 + k * 0.36
        box(CONT, cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
    box(METAL[1], x1 - 1.5, y - 0.13, x2 + 1.5, y + 0.13)
for xe in (x1 - 1.5, x2 + 1.0):
    box(METAL[1], xe, ys[0] - 0.13, xe + 0.5, ys[-1] + 0.13)

missing = {d: DEV[d][3] - n for d, n in count.items() if n != DEV[d][3]}
if missing:
    fail(f"unit counts differ from the schematic: {missing}")

# ---------------------------------------------------------------
# capacitor array
# ---------------------------------------------------------------
# 10 x 10 unit cap_cmim of 20.37 um (0.62 pF each): an 8 x 8 core of 16
# units for each of N1L, N1R, N2L, N2R and a ring of dummies tied to the
# bottom plate. Each core row holds one net, in the order N1L N2L N1R N2R
# N2R N1R N2L N1L, so every net's centroid falls on the array's centre.
# Every bottom plate is one Metal5 plate on VSS. A row's TopMetal1 strap
# runs in the channel above or below it to its net's trunk, 1.5 um from
# the row's own plates; a strap beside plates of the other half couples
# them across the gap, which the extractor counts within 8 um. No L plate
# lies in a row or a strap's channel with an R one, and the two channels
# where an L row meets an R row hold no strap, so their plates stand 12 um
# apart. VSS straps part the two straps of a channel and the plates of a
# row.
CAP_W = 20.37
CPX, CPY = CAP_W + 4.8, CAP_W + 12.0  # gaps hold a VSS strip; channels two straps and a VSS strap
CX0 = -(9 * CPX + CAP_W) / 2
CY0 = 0.0
CMIM = pcell("cmim", w=f"{CAP_W}u", l=f"{CAP_W}u")
INSET = 0.105  # TopMetal1 top plate inside the MIM edge (PCell)
box(METAL[5], -EDGE, CY0 - 8.0, EDGE, CY0 + 9 * CPY + CAP_W + 8.0)  # meets both VSS trunks
CAP_ROWS = ["N1L", "N2L", "N1R", "N2R", "N2R", "N1R", "N2L", "N1L"]
STRAP_ABOVE = [False, False, True, True, True, False, True, True]  # no strap where L meets R


def cap_net(r, c):
    if r in (0, 9) or c in (0, 9):
        return None
    return CAP_ROWS[r - 1]


def strap_y(r):
    """Lower edge of core row r's strap, 2 um wide."""
    y = CY0 + r * CPY
    return y + CAP_W - INSET + 1.64 if STRAP_ABOVE[r - 1] else y + INSET - 1.64 - 2.0


cap_count = {}
for r in range(10):
    for c in range(10):
        x, y = CX0 + c * CPX, CY0 + r * CPY
        place(CMIM, x, y)
        net = cap_net(r, c)
        xm = x + CAP_W / 2
        if net is None:
            # dummy: a TopMetal1 tab outward to a TopVia1 on the plate
            dx = -1 if c == 0 else 1 if c == 9 else 0
            dy = -1 if r == 0 else 1 if r == 9 else 0
            if dx:
                xe = x if dx < 0 else x + CAP_W
                box(METAL[6], xe - dx * 1.0, y + 4.0, xe + dx * 5.0, y + CAP_W - 4.0)
                via(5, xe + dx * 3.5, y + CAP_W / 2)
            else:
                ye = y if dy < 0 else y + CAP_W
                box(METAL[6], x + 4.0, ye - dy * 1.0, x + CAP_W - 4.0, ye + dy * 5.0)
                via(5, xm, ye + dy * 3.5)
            continue
        cap_count[net] = cap_count.get(net, 0) + 1
        ys = strap_y(r)
        if STRAP_ABOVE[r - 1]:
            box(METAL[6], xm - 2.0, y + CAP_W - 1.0, xm + 2.0, ys + 2.0)
        else:
            box(METAL[6], xm - 2.0, ys, xm + 2.0, y + 1.0)

for r in range(1, 9):
    net, ys = cap_net(r, 1), strap_y(r)
    xt = trunk_x(net)
    # across every core column to the trunk
    x_in = CX0 + 8 * CPX + CAP_W / 2 + 2.0 if xt < 0 else CX0 + CPX + CAP_W / 2 - 2.0
    box(METAL[6], min(xt - 1.0, x_in), ys, max(xt + 1.0, x_in), ys + 2.0)
    via(5, xt, ys + 1.0)

# VSS strap in the middle of every channel, and a VSS strip in every gap
# between two plates of a row, each on the plate below through TopVia1
for r in range(10):
    y = CY0 + r * CPY
    for c in range(9):
        xg = CX0 + c * CPX + CAP_W + (CPX - CAP_W) / 2
        box(METAL[6], xg - 0.82, y + INSET, xg + 0.82, y + CAP_W - INSET)
        for k in (0.25, 0.5, 0.75):
            via(5, xg, y + k * CAP_W)
for r in range(9):
    yv = CY0 + r * CPY + CAP_W + (CPY - CAP_W) / 2
    box(METAL[6], -EDGE + 2.0, yv - 0.82, EDGE - 2.0, yv + 0.82)
    for k in range(-5, 6):
        via(5, k * 20.0, yv)

if any(n != 16 for n in cap_count.values()) or len(cap_count) != 4:
    fail(f"capacitor units differ from the schematic: {cap_count}")

# ---------------------------------------------------------------
# cascode row
# ---------------------------------------------------------------
# sg13_hv_nmos PCells as in the schematic. Fingers alternate source and
# drain from the left; sources join on a Metal2 strap low in the fingers,
# drains on one high, gates on a poly bar above with a Metal1 strip.
YN = ROW_Y[-1] + RING_HI + 10.0
MOS = [  # name, w, l, ng, finger pitch, drain, gate, source, x
    ("XMcxL", 20, 1.0, 5, 1.38, "VDD", "VCNH", "cxL", -60.0),
    ("XMcoL", 40, 0.5, 4, 0.88, "YL", "VCNL", "ycL", -20.0),
    ("XMcoR", 40, 0.5, 4, 0.88, "YR", "VCNL", "ycR", 16.2),
    ("XMcxR", 20, 1.0, 5, 1.38, "VDD", "VCNH", "cxR", 52.8),
]
rails = {"VDD": YN + 16.0, "VCNH": YN + 17.5, "VCNL": YN + 19.0}
for name, w, l, ng, p, drain, gate, source, x0 in MOS:
    ws = w / ng
    place(pcell("nmosHV", w=f"{w}u", l=f"{l}u", ng=ng), x0, YN)
    strips = [x0 + 0.15 + k * p for k in range(ng + 1)]
    for k, xs in enumerate(strips):
        yy = YN + 0.5 if k % 2 == 0 else YN + ws - 0.5
        box(METAL[1], xs - 0.145, yy - 0.195, xs + 0.145, yy + 0.195)
        via(1, xs, yy)
    x1, x2 = strips[0] - 0.2, strips[-1] + 0.2
    box(METAL[2], x1, YN + 0.3, x2, YN + 0.7)            # source strap
    box(METAL[2], x1, YN + ws - 0.7, x2, YN + ws - 0.3)  # drain strap
    # gate bar: poly over the finger ends, contacts, Metal1
    gx1, gx2 = strips[0] + 0.19, strips[-1] - 0.19
    box(GATPOLY, gx1, YN + ws + 0.1, gx2, YN + ws + 0.7)
    n = int((gx2 - gx1 - 0.3) / 0.36)
    for k in range(n):
        cx = gx1 + 0.23 + k * 0.36
        box(CONT, cx - 0.08, YN + ws + 0.32, cx + 0.08, YN + ws + 0.48)
    box(METAL[1], gx1, YN + ws + 0.27, gx2, YN + ws + 0.53)
    # gate and drain up to their rails on Metal3 (Metal2 risers)
    xg, xd = (gx1 + gx2) / 2, x2 - 0.2
    via(1, xg, YN + ws + 0.4); pad(2, xg, YN + ws + 0.4)
    if drain in rails:
        box(METAL[2], xd - 0.2, YN + ws - 0.7, xd + 0.2, rails[drain] + 0.2)
        via(2, xd, rails[drain])
    else:
        label(drain, 2, (x1 + x2) / 2, YN + ws - 0.5)
    box(METAL[2], xg - 0.2, YN + ws + 0.2, xg + 0.2, rails[gate] + 0.2)
    via(2, xg, rails[gate])
    # source down and out to its trunk on Metal3
    xs = strips[0]
    ysrc = YN - 3.0 - (1.0 if source.startswith("yc") else 0.0)
    box(METAL[2], xs - 0.2, ysrc - 0.2, xs + 0.2, YN + 0.7)
    via(2, xs, ysrc)
    xt = trunk_x(source)
    box(METAL[3], min(xs, xt) - 0.2, ysrc - 0.2, max(xs, xt) + 0.2, ysrc + 0.2)
    stack(3, 5, xt, ysrc)
    # substrate tie below the device
    place(pcell("ptap1", w=f"{x2 - x1 + 1.0:.2f}u", l="0.5u"), x1 - 0.5, YN - 1.6)
    box(METAL[1], x1 - 0.34, YN - 1.43, x2 + 0.34, YN - 1.27)
for net, y in rails.items():
    box(METAL[3], -62.0, y - 0.2, 62.0, y + 0.2)
    label(net, 3, 0.0, y)
# the ties' Metal1 to the VSS trunks
yt = YN - 1.35
box(METAL[1], -EDGE - VSS_W, yt - 0.13, EDGE + VSS_W, yt + 0.13)
for xt in all_trunk_x("VSS"):
    stack(1, 5, xt, yt)

# ---------------------------------------------------------------
# follower rows
# ---------------------------------------------------------------
# sg13_lv_pmos PCells as in the schematic, two a side above the cascode
# row, each in an n-well that its own n-tap ties to its source (the
# cascode's base, VB). Source with tap, drain and gate each run out on a
# Metal3 line of their own to their trunk: gate to the node, source to
# VB, drain to VSS.
FOLLOWERS = [  # name, gate, source, x of the device's origin, y
    ("XMb1L", "N1L", "VB1L", -110.0, YN + 24.0),
    ("XMb2L", "N2L", "VB2L", -110.0, YN + 42.0),
    ("XMb1R", "N1R", "VB1R", 108.3, YN + 24.0),
    ("XMb2R", "N2R", "VB2R", 108.3, YN + 42.0),
]
PMOS = pcell("pmos", w="10u", l="1u", ng=1)  # Activ 0..1.68 x 0..10, S/D Metal1 at x 0.15 and 1.53
NWELL = L(31)
for name, gate, source, x0, y0 in FOLLOWERS:
    place(PMOS, x0, y0)
    # n-tap left of the device in the same well, joined to the source on Metal1
    box(NWELL, x0 - 1.6, y0 - 0.31, x0 + 1.99, y0 + 10.31)
    box(L(1), x0 - 1.3, y0 + 0.3, x0 - 0.52, y0 + 9.7)
    for k in range(27):
        cy = y0 + 0.5 + k * 0.34
        box(CONT, x0 - 0.99, cy - 0.08, x0 - 0.83, cy + 0.08)
    box(METAL[1], x0 - 1.07, y0, x0 + 0.23, y0 + 10.0)
    # gate: poly up past the device to a contact
    box(GATPOLY, x0 + 0.34, y0 + 10.0, x0 + 1.34, y0 + 10.95)
    box(CONT, x0 + 0.76, y0 + 10.52, x0 + 0.92, y0 + 10.68)
    box(METAL[1], x0 + 0.64, y0 + 10.4, x0 + 1.04, y0 + 10.8)
    # drain pad on its Metal1 column
    box(METAL[1], x0 + 1.33, y0 + 4.8, x0 + 1.73, y0 + 5.2)
    out = -1 if x0 < 0 else 1  # towards the side's trunk field
    for net, xv, yv in ((source, x0 - 0.4, y0 + 2.0), ("VSS", x0 + 1.53, y0 + 5.0), (gate, x0 + 0.84, y0 + 10.6)):
        via(1, xv, yv); pad(2, xv, yv); via(2, xv, yv)
        xt = trunk_x(net) if net != "VSS" else out * abs(trunk_x("VSS"))
        box(METAL[3], min(xv, xt) - 0.2, yv - 0.2, max(xv, xt) + 0.2, yv + 0.2)
        stack(3, 5, xt, yv)

# ---------------------------------------------------------------
# neutralising capacitors
# ---------------------------------------------------------------
# cap_cmim of 11.5 um, each on its own Metal5 bottom plate: the top plate
# (TopMetal1) runs to its node's trunk across the block, the bottom plate
# on a Metal5 tab and a Metal4 line under the trunks to the other half's
# yc trunk. The two TopMetal1 lines lie 30 um apart, far beyond the
# extractor's 8 um, so the nodes see no coupling between them.
NEUTRAL = [  # top net, bottom net, x of the MIM's corner, y
    ("N1L", "ycR", 80.0, YN + 64.0),
    ("N1R", "ycL", -91.5, YN + 94.0),
]
CN = 11.5
CNEUT = pcell("cmim", w=f"{CN}u", l=f"{CN}u")  # Metal5 from -0.6 to CN + 0.6
for top_net, bottom_net, xa, ya in NEUTRAL:
    place(CNEUT, xa, ya)
    ym = ya + CN / 2
    # top plate to the node's trunk on TopMetal1
    xt = trunk_x(top_net)
    xe = xa + 1.0 if xt < xa else xa + CN - 1.0
    box(METAL[6], min(xe, xt - 1.0), ym - 1.0, max(xe, xt + 1.0), ym + 1.0)
    via(5, xt, ym)
    # bottom plate: a Metal5 tab outward, then Metal4 to the yc trunk
    xb = trunk_x(bottom_net)
    side = 1 if xb > xa else -1
    xtab = xa + CN + 0.6 if side > 0 else xa - 0.6
    box(METAL[5], xtab, ym - 1.0, xtab + side * 3.0, ym + 1.0)
    xv = xtab + side * 2.0
    via(4, xv, ym)
    box(METAL[4], min(xv, xb) - 0.2, ym - 0.2, max(xv, xb) + 0.2, ym + 0.2)
    via(4, xb, ym)

# ---------------------------------------------------------------
# output
# ---------------------------------------------------------------
os.makedirs(os.path.dirname(GDS), exist_ok=True)
ly.write(GDS)
print(f"wrote {GDS}: {sum(count.values())} npn13G2 units, {4 * 16} capacitor units")

# the count that make layout expects in the extracted netlist
with open(UNITS, "w") as f:
    f.write(f"{sum(count.values())}\n")
print(f"wrote {UNITS}")

view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.load_layer_props(PDK + "/libs.tech/klayout/tech/sg13g2.lyp")
view.set_config("text-visible", "false")  # the kit cells' annotations hide the drawing
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 900, 1200)
print(f"wrote {PNG}")
