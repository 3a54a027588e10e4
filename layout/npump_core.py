"""npump_core layout: the negative pump core of spice/npump_core.spice, drawn with klayout.db.

Run by $PYTHON_EXE (make layout); writes build/layout/npump_core.gds.

Floorplan, bottom to top:
  device row   plate drivers | stage 1 | stage 2 | stage 3 | midpoint keepers
               (every MOS with its gate vertical, its three contacts brought up as metal1 columns)
  bus          one metal2 track a net; each metal1 column ends on its net's track with a via1
  cap row      the MIM caps of stages 1 to 3 (bottom plate metal3, top plate metal4), each plate
               brought down to its track by a metal3 (bottom) or metal4 (top) column
Matching: in every stage the B branch is the mirror image of the A branch about the stage's
centre (devices and caps); every stage has the same arrangement of devices and caps. The NMOS
pairs sit in one p-well a stage, holes in the n-well of one deep n-well (AVSS) that also holds
the stages' PMOS; each p-well has a p-tap guard ring on its own node, the deep n-well an n-tap
ring on AVSS, and the whole core a p-tap ring on AVSS.
"""
import os
import sys

import klayout.db as db

# ---------------- sizes: the schematic's, the only place to change them -----------------------
# MOS: name -> (kind, W um, L um, drain, gate, source, body, fingers); fingers of W / fingers
# each are drawn as separate devices in parallel (LVS adds their widths).
MOS = {
    "xd1n": ("n", 3, 0.5, "cab", "CKA", "AVSS", "AVSS", 1),
    "xd1p": ("p", 6, 0.5, "cab", "CKA", "VDDH", "VDDH", 1),
    "xd3n": ("n", 3, 0.5, "cbb", "CKB", "AVSS", "AVSS", 1),
    "xd3p": ("p", 6, 0.5, "cbb", "CKB", "VDDH", "VDDH", 1),
    "xd2n": ("n", 12, 0.5, "p1", "cab", "AVSS", "AVSS", 2),
    "xd2p": ("p", 24, 0.5, "p1", "cab", "VDDH", "VDDH", 4),
    "xd4n": ("n", 12, 0.5, "p2", "cbb", "AVSS", "AVSS", 2),
    "xd4p": ("p", 24, 0.5, "p2", "cbb", "VDDH", "VDDH", 4),
}
STAGE_N_W, STAGE_P_W, CLAMP_W, SEL_W, GATE_L = 1.5, 2.0, 0.5, 0.75, 0.5
# MIM caps (top plate first, as in the schematic): main and gate caps of each stage, side (w = l)
CAP1, GCAP1 = 14.07, 4.4          # stage 1: single caps
CAP23, GCAP2 = 19.9, 8.77         # stages 2 and 3 main, stage 2 gate: two equal caps in series
GCAP3 = 16.1                      # stage 3 gate: three equal caps in series
# midpoint keepers: res_xhigh_po, w x l, each drawn as ONE device whose body meanders through
# vertical runs joined by poly jogs (heads only at its two ends). Drawn as separate straight
# segments in series, the extraction held 18 resistor instances a keeper (144 in all), and each
# instance of the kit's res_xhigh_po costs about twenty MOS evaluations in ngspice.
# 3 MOhm keepers: l 500 in 18 runs; stage 2's main-pair keepers 1 MOhm: l 166.7 in 6 runs of
# nearly the same height.
RES_W, RES_L, RES_SEG = 0.35, 500.0, 18
RES_L1, RES_SEG1 = 166.7, 6
JOG_SHORT = 5.44 / 17             # Magic extracts a meander 0.32 um a jog short of its centre line

# ---------------- layers --------------------------------------------------------------------
L = dict(nwell=(64, 20), dnw=(64, 18), diff=(65, 20), tap=(65, 44), poly=(66, 20),
         licon=(66, 44), li=(67, 20), mcon=(67, 44), m1=(68, 20), via1=(68, 44), m2=(69, 20),
         via2=(69, 44), m3=(70, 20), via3=(70, 44), m4=(71, 20), capm=(89, 44), nsdm=(93, 44),
         psdm=(94, 20), hvi=(75, 20), npc=(95, 20), urpm=(79, 20), polyres=(66, 13),
         m2txt=(69, 5), m2pin=(69, 16))

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("npump_core")
IDX = {k: ly.layer(*v) for k, v in L.items()}


def g(v):
    """um to database units on the 5 nm grid."""
    return int(round(v / 0.005)) * 5


def rect(layer, x0, y0, x1, y1):
    top.shapes(IDX[layer]).insert(db.Box(g(min(x0, x1)), g(min(y0, y1)), g(max(x0, x1)), g(max(y0, y1))))


def cuts(layer, x0, y0, x1, y1, size, space, enc):
    """An array of square cuts centred in a box, at least enc from its edges."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - 2 * enc + space) // pitch))
    ny = max(1, int((y1 - y0 - 2 * enc + space) // pitch))
    sx = x0 + (x1 - x0 - (nx * pitch - space)) / 2
    sy = y0 + (y1 - y0 - (ny * pitch - space)) / 2
    for i in range(nx):
        for j in range(ny):
            rect(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


# Every terminal goes up to the bus as a metal1 column: PINS[net] = [(x centre, y bottom)].
PINS, CAPPINS = {}, {}


def pin(net, x, y):
    PINS.setdefault(net, []).append((x, y))


# ---------------- MOS -------------------------------------------------------------------
SD = 0.6          # source/drain length (ad = as = 0.6 W, as in the schematic)


def mos(kind, x0, y0, w, l, left, gate, right):
    """One MOS at (x0, y0), gate vertical; diffusion left | gate | right. Returns its width."""
    x1 = x0 + 2 * SD + l
    rect("diff", x0, y0, x1, y0 + w)
    rect("nsdm" if kind == "n" else "psdm", x0 - 0.13, y0 - 0.13, x1 + 0.13, y0 + w + 0.13)
    gx = x0 + SD
    rect("poly", gx, y0 - 0.13, gx + l, y0 + w + 0.75)
    # gate contact above the diffusion
    gc = gx + l / 2
    cy = y0 + w + 0.45
    rect("licon", gc - 0.085, cy - 0.085, gc + 0.085, cy + 0.085)
    rect("npc", gc - 0.25, cy - 0.235, gc + 0.25, cy + 0.235)
    rect("li", gc - 0.165, cy - 0.165, gc + 0.165, cy + 0.165)
    rect("mcon", gc - 0.085, cy - 0.085, gc + 0.085, cy + 0.085)
    pin(gate, gc, cy - 0.16)
    # source and drain contact columns
    for cx, net in ((x0 + 0.295, left), (x1 - 0.295, right)):
        n = max(1, int((w - 0.12 + 0.2) // 0.37))
        sy = y0 + (w - (n * 0.37 - 0.2)) / 2
        for j in range(n):
            rect("licon", cx - 0.085, sy + j * 0.37, cx + 0.085, sy + j * 0.37 + 0.17)
            rect("mcon", cx - 0.085, sy + j * 0.37, cx + 0.085, sy + j * 0.37 + 0.17)
        rect("li", cx - 0.165, sy - 0.08, cx + 0.165, sy + n * 0.37 - 0.2 + 0.08)
        pin(net, cx, sy - 0.08)
    return x1 - x0


def ring(kind, x0, y0, x1, y1, net, pinx):
    """A tap guard ring (0.41 um of tap, li on licons) inside the box; its pin at x = pinx."""
    t = 0.41
    for b in ((x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1), (x0, y0, x0 + t, y1), (x1 - t, y0, x1, y1)):
        rect("tap", *b)
        rect("psdm" if kind == "p" else "nsdm", b[0] - 0.13, b[1] - 0.13, b[2] + 0.13, b[3] + 0.13)
        rect("li", b[0] + 0.04, b[1] + 0.04, b[2] - 0.04, b[3] - 0.04)
    for b in ((x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1),
              (x0, y0 + t + 0.1, x0 + t, y1 - t - 0.1), (x1 - t, y0 + t + 0.1, x1, y1 - t - 0.1)):
        cuts("licon", *b, 0.17, 0.25, 0.12)
    if pinx is not None:
        cy = y1 - t / 2
        rect("mcon", pinx - 0.085, cy - 0.085, pinx + 0.085, cy + 0.085)
        pin(net, pinx, cy - 0.16)


# ---------------- device row --------------------------------------------------------------
GAP = 0.7                        # between devices in a row
PITCH = 2 * SD + GATE_L + GAP
Y0 = 1.0                         # device bottom
WMAX = max(v[1] / v[7] for v in MOS.values())
ROW_TOP = Y0 + WMAX + 2.6        # top of the device row; the bus is above


def group(devs, x0, y0):
    """Devices side by side from x0: devs = [(kind, w, l, left, gate, right)]. Returns x end."""
    x = x0
    for kind, w, l, a, gt, b in devs:
        x += mos(kind, x, y0, w, l, a, gt, b) + GAP
    return x - GAP


# Plate drivers: chain A left, chain B its mirror image right; NMOS outside, PMOS in one
# n-well on VDDH in the middle. Each driver's output side faces outward.
def drv_list(chain, mirror):
    inv1 = {"A": ("xd1n", "xd1p"), "B": ("xd3n", "xd3p")}[chain]
    inv2 = {"A": ("xd2n", "xd2p"), "B": ("xd4n", "xd4p")}[chain]
    n, p = [], []
    for name, lst in ((inv2[0], n), (inv1[0], n), (inv1[1], p), (inv2[1], p)):
        kind, w, l, d, gt, s, body, f = MOS[name]
        for _ in range(f):
            lst.append((kind, w / f, l, d, gt, s) if not mirror else (kind, w / f, l, s, gt, d))
    if mirror:
        n, p = [t for t in reversed(n)], [t for t in reversed(p)]
    return n, p


X = 2.0                          # left edge of the device row inside the outer ring
na, pa = drv_list("A", False)
nb, pb = drv_list("B", True)
# NMOS A in its p-tap ring (AVSS)
ring("p", X, Y0 - 1.0, X + 1.0 + len(na) * PITCH + 0.6, ROW_TOP - 0.6, "AVSS", X + 0.6)
xe = group(na, X + 1.2, Y0)
# PMOS of both chains in one n-well on VDDH with its n-tap ring
px0 = xe + 2.2
nw0 = px0 - 0.6
pend = px0 + 1.0 + len(pa + pb) * PITCH + 0.6
rect("nwell", nw0, Y0 - 1.6, pend + 0.6, ROW_TOP)
ring("n", px0, Y0 - 1.0, pend, ROW_TOP - 0.6, "VDDH", px0 + 0.6)
xe = group(pa + pb, px0 + 1.2, Y0)
# NMOS B in its p-tap ring
nbx = pend + 2.2
ring("p", nbx, Y0 - 1.0, nbx + 1.0 + len(nb) * PITCH + 0.6, ROW_TOP - 0.6, "AVSS", nbx + len(nb) * PITCH + 0.9)
xe = group(nb, nbx + 1.2, Y0)
DRV_END = nbx + 1.0 + len(nb) * PITCH + 0.6

# Stages in one deep n-well (AVSS). A stage: PMOS A (pass, clamp) | p-well: NMOS A, NMOS B (with
# and their well selectors between them) | PMOS B mirrored. Stage k: IN_k above, OUT_k below.
DNW_X0 = DRV_END + 5.0
STAGE_IN = {1: "AVSS", 2: "n1", 3: "n2"}
STAGE_OUT = {1: "n1", 2: "n2", 3: "VOUT"}


def stage(k, x0):
    a, b, ga, gb, i = f"a{k}", f"b{k}", f"ga{k}", f"gb{k}", STAGE_IN[k]
    well = f"pw{k}"
    o = STAGE_OUT[k]
    pa_ = [("p", STAGE_P_W, GATE_L, a, ga, i), ("p", CLAMP_W, GATE_L, ga, gb, i)]
    pb_ = [("p", CLAMP_W, GATE_L, i, ga, gb), ("p", STAGE_P_W, GATE_L, i, gb, b)]
    # the pair with its well selectors between them (the well follows the lower pumped node)
    nn = [("n", STAGE_N_W, GATE_L, a, b, o),
          ("n", SEL_W, GATE_L, well, b, a), ("n", SEL_W, GATE_L, b, a, well),
          ("n", STAGE_N_W, GATE_L, o, a, b)]
    x = group(pa_, x0, Y0) + 1.6
    # p-well hole in the n-well with its p-tap ring on the stage's well node
    hx0 = x
    hx1 = hx0 + 1.0 + len(nn) * PITCH + 0.6 + 0.2
    HOLES.append((hx0, Y0 - 1.3, hx1, ROW_TOP - 0.3))
    ring("p", hx0 + 0.2, Y0 - 1.1, hx1 - 0.2, ROW_TOP - 0.5, well, hx0 + 0.8)
    group(nn, hx0 + 1.4, Y0)
    return group(pb_, hx1 + 1.6, Y0)


HOLES = []
sx = DNW_X0 + 3.0
STAGE_X = []
for k in (1, 2, 3):
    STAGE_X.append(sx)
    sx = stage(k, sx) + 3.0
DNW_X1 = sx
# deep n-well, its n-well (ring and PMOS area, holes for the p-wells) and n-tap ring on AVSS
DY0, DY1 = Y0 - 3.0, ROW_TOP + 1.5
rect("dnw", DNW_X0, DY0, DNW_X1, DY1)
nw = db.Region(db.Box(g(DNW_X0 - 0.5), g(DY0 - 0.5), g(DNW_X1 + 0.5), g(DY1 + 0.5)))
for h in HOLES:
    nw -= db.Region(db.Box(*[g(v) for v in h]))
top.shapes(IDX["nwell"]).insert(nw)
ring("n", DNW_X0 + 0.5, DY0 + 0.5, DNW_X1 - 0.5, DY1 - 0.5, "AVSS", DNW_X0 + 1.1)
HV_X1 = DNW_X1 + 0.5

# ---------------- midpoint keepers --------------------------------------------------------
RES = [("xrc2a", "mc2a", "AVSS", RES_L1, RES_SEG1), ("xrc2b", "mc2b", "AVSS", RES_L1, RES_SEG1),
       ("xrg2a", "mg2a", "AVSS", RES_L, RES_SEG), ("xrg2b", "mg2b", "AVSS", RES_L, RES_SEG),
       ("xrc3a", "mc3a", "n1", RES_L, RES_SEG), ("xrc3b", "mc3b", "n1", RES_L, RES_SEG),
       ("xrg3a", "mg3a", "n1", RES_L, RES_SEG), ("xrh3a", "mh3a", "AVSS", RES_L, RES_SEG),
       ("xrg3b", "mg3b", "n1", RES_L, RES_SEG), ("xrh3b", "mh3b", "AVSS", RES_L, RES_SEG)]
HEAD = 2.2                       # resistor head (contact end) length
RPITCH = 0.8


def make_res(x0, ytop, a, b, length, nseg):
    """One res_xhigh_po whose body meanders down and up through nseg vertical runs, joined by
    poly jogs alternately at the bottom and the top; its two heads are at the top of the first
    and the last run, HEAD long beyond the body's marker. The body's centre line is
    length + (nseg - 1) JOG_SHORT long, so that the length Magic extracts (it counts the corners
    short) is the schematic's."""
    run = (length + (nseg - 1) * JOG_SHORT - (nseg - 1) * RPITCH) / nseg   # centre line of a run
    y1 = ytop - HEAD                               # top of the body (heads above it)
    yb = y1 - RES_W / 2 - run                      # centre line of the bottom jogs
    for i in range(nseg):
        x = x0 + i * RPITCH
        top_end = ytop if i in (0, nseg - 1) else y1
        rect("poly", x, yb - RES_W / 2, x + RES_W, top_end)
        if i < nseg - 1:
            yj = yb - RES_W / 2 if i % 2 == 0 else y1 - RES_W
            rect("poly", x, yj, x + RPITCH + RES_W, yj + RES_W)
    rect("polyres", x0 - 0.1, yb - RES_W / 2 - 0.1, x0 + (nseg - 1) * RPITCH + RES_W + 0.1, y1)
    for x in (x0, x0 + (nseg - 1) * RPITCH):
        yc = ytop - HEAD / 2
        rect("licon", x + 0.08, yc - 1.0, x + 0.27, yc + 1.0)
        rect("li", x, yc - 1.08, x + RES_W, yc + 1.08)
    for x, net in ((x0, a), (x0 + (nseg - 1) * RPITCH, b)):
        yc = ytop - 0.3
        rect("mcon", x + 0.09, yc - 0.085, x + 0.26, yc + 0.085)
        pin(net, x + RES_W / 2, yc - 0.16)
    # the block keeps the extent that the straight segments had (the rings are drawn around it)
    return x0 + (nseg - 1) * RPITCH + RES_W, y1 - RES_L / RES_SEG - HEAD


RX0 = HV_X1 + 4.0
rx = RX0
RTOP = ROW_TOP - 0.6
for name, a, b, length, nseg in RES:
    xe, ybot = make_res(rx, RTOP, a, b, length, nseg)
    rx = xe + 2.0
RX1 = rx - 2.0
rect("urpm", RX0 - 0.6, ybot - 0.6, RX1 + 0.6, RTOP + 0.6)
rect("psdm", RX0 - 0.4, ybot - 0.4, RX1 + 0.4, RTOP + 0.4)
rect("npc", RX0 - 0.4, ybot - 0.4, RX1 + 0.4, RTOP + 0.4)
rect("hvi", X - 1.6, DY0 - 0.9, HV_X1 + 1.0, DY1 + 0.9)

# ---------------- caps -------------------------------------------------------------------
CAPS = []                        # (x0, side, top net, bottom net)


def cap(x0, yb, side, topn, botn, mirror):
    """A MIM cap of side x side at (x0, yb): metal3 bottom plate 0.3 wider all round, metal4
    top plate on via3s; the bottom plate's column at the outer side (left on branch A, right
    on branch B), the top plate's at the inner side."""
    rect("m3", x0 - 0.3, yb - 0.3, x0 + side + 0.3, yb + side + 0.3)
    rect("capm", x0, yb, x0 + side, yb + side)
    rect("m4", x0 + 0.1, yb + 0.1, x0 + side - 0.1, yb + side - 0.1)
    cuts("via3", x0, yb, x0 + side, yb + side, 0.2, 0.8, 0.3)
    xb, xt = (x0 + 0.25, x0 + side - 0.5) if not mirror else (x0 + side - 0.25, x0 + 0.5)
    CAPPINS.setdefault(botn, []).append(("m3", xb, yb - 0.3))
    CAPPINS.setdefault(topn, []).append(("m4", xt, yb + 0.1))
    return x0 + side + 0.3 + 1.3 + 0.3


CAP_GAP = 1.9


def stage_caps(k, x0, yb):
    if k == 1:
        a = [(CAP1, "a1", "p1"), (GCAP1, "ga1", "p2")]
        b = [(GCAP1, "gb1", "p1"), (CAP1, "b1", "p2")]
    elif k == 2:
        a = [(CAP23, "a2", "mc2a"), (CAP23, "mc2a", "p1"),
             (GCAP2, "ga2", "mg2a"), (GCAP2, "mg2a", "p2")]
        b = [(GCAP2, "mg2b", "p1"), (GCAP2, "gb2", "mg2b"),
             (CAP23, "mc2b", "p2"), (CAP23, "b2", "mc2b")]
    else:
        a = [(CAP23, "a3", "mc3a"), (CAP23, "mc3a", "p1"),
             (GCAP3, "ga3", "mg3a"), (GCAP3, "mg3a", "mh3a"), (GCAP3, "mh3a", "p2")]
        b = [(GCAP3, "mh3b", "p1"), (GCAP3, "mg3b", "mh3b"), (GCAP3, "gb3", "mg3b"),
             (CAP23, "mc3b", "p2"), (CAP23, "b3", "mc3b")]
    x = x0
    for i, (s, t, bo) in enumerate(a + b):
        x = cap(x, yb, s, t, bo, i >= len(a))
    return x


# ---------------- bus ----------------------------------------------------------------------
NETS = ["AVSS", "VDDH", "CKA", "CKB", "cab", "cbb", "p1", "p2",
        "a1", "b1", "ga1", "gb1", "pw1", "n1", "a2", "b2", "ga2", "gb2", "pw2", "n2", "mc2a", "mc2b",
        "mg2a", "mg2b", "a3", "b3", "ga3", "gb3", "pw3", "mc3a", "mc3b", "mg3a", "mg3b", "mh3a",
        "mh3b", "VOUT"]
WIDE = {"AVSS": 1.0, "VDDH": 1.0, "p1": 1.0, "p2": 1.0}
BUS0 = ROW_TOP + 1.5
TRACK = {}
y = BUS0
for n in NETS:
    w = WIDE.get(n, 0.32)
    TRACK[n] = (y, y + w)
    y += w + 0.4
BUS1 = y
CAP_Y = BUS1 + 2.0
cx = 3.0
for k in (1, 2, 3):
    cx = stage_caps(k, cx, CAP_Y) + CAP_GAP

for n in NETS:
    ty0, ty1 = TRACK[n]
    xs = []
    for x, yb in PINS.get(n, []):
        rect("m1", x - 0.16, yb, x + 0.16, ty1)
        rect("via1", x - 0.075, (ty0 + ty1) / 2 - 0.075, x + 0.075, (ty0 + ty1) / 2 + 0.075)
        xs += [x - 0.16, x + 0.16]
    for lay, x, yt in CAPPINS.get(n, []):
        yc = (ty0 + ty1) / 2
        rect(lay, x - 0.25, yc - 0.25, x + 0.25, yt)
        if lay == "m4":
            rect("via3", x - 0.1, yc - 0.1, x + 0.1, yc + 0.1)
            rect("m3", x - 0.25, yc - 0.25, x + 0.25, yc + 0.25)
        rect("via2", x - 0.1, yc - 0.1, x + 0.1, yc + 0.1)
        rect("m2", x - 0.25, yc - 0.25, x + 0.25, yc + 0.25)
        xs += [x - 0.25, x + 0.25]
    if not xs:
        sys.exit(f"net {n} has no pin")
    rect("m2", min(xs) - 0.1, ty0, max(xs) + 0.1, ty1)
    # every net labelled on its track; the five ports also as pins
    lx = min(xs) + 0.05
    top.shapes(IDX["m2txt"]).insert(db.Text(n, db.Trans(g(lx), g((ty0 + ty1) / 2))))
    if n in ("VOUT", "VDDH", "AVSS", "CKA", "CKB"):
        rect("m2pin", min(xs) - 0.1, ty0, min(xs) + 0.5, ty1)
        top.shapes(IDX["m2pin"]).insert(db.Text(n, db.Trans(g(lx), g((ty0 + ty1) / 2))))

# outer p-tap guard ring on AVSS around the whole core, joined to AVSS's track at its left side
bb = top.bbox()
ox0, oy0 = bb.left * 0.001 - 1.5, bb.bottom * 0.001 - 1.5
ox1, oy1 = bb.right * 0.001 + 1.5, bb.top * 0.001 + 1.5
ring("p", ox0, oy0, ox1, oy1, "AVSS", None)
ty0, ty1 = TRACK["AVSS"]
yc = (ty0 + ty1) / 2
rect("mcon", ox0 + 0.12, yc - 0.085, ox0 + 0.29, yc + 0.085)
rect("m1", ox0 + 0.045, yc - 0.16, ox0 + 0.365, yc + 0.16)
rect("via1", ox0 + 0.13, yc - 0.075, ox0 + 0.28, yc + 0.075)
rect("m2", ox0 + 0.045, ty0, min(x for x, _ in PINS["AVSS"]), ty1)

out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/npump_core.gds"
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)
print(f"npump_core: {bb.width() * 0.001 + 3:.1f} x {bb.height() * 0.001 + 3:.1f} um -> {out}")
