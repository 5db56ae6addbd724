"""Layout of ring_stage (analog/ring_stage.spice) on IHP SG13G2, drawn with gdstk.

The cell that the ring's eight stages and the three replica stages share.  Every
device is drawn here from the kit's layout rules (the figures in RULES below come
from the kit's rule table); the wiring is the script's own.  Run from the project's
root:  python3 layout/ring_stage.py [out.gds] [--png plot.png]

Floor plan (x to the right, y up; the cell is mirrored about x = 0, so op and on,
ip and in see the same wiring):

   top    : the two MIM node capacitors on Metal5 (bottom plate, vdd) and TopMetal1
            (top plate, on / op); outputs on (left) and op (right) leave on Metal3
            through the top edge
   row C  : PMOS loads XL (biased, vbp) and diodes XD in one NWell, n+ tie on top
   row B  : the pair XM1 (left, gate ip, drain on) and XM2 (right, gate in, drain op)
   row A  : the tail XMT, 9 fingers of 1u/1u, gate vbn
   bottom : inputs ip (left) and in (right) enter on Metal3 through the bottom edge
   around : a p+ guard ring (vss) on Metal1

Against coupling from the neighbour stage: the stages stack with inputs at the
bottom and outputs at the top, so a neighbour's nets meet this one only across
the guard ring (vss, all round) and the vdd rail; op and on run mirrored, so what
couples from a neighbour couples into both alike and stays common mode.  The
outputs cross the vdd-shielded PMOS row on Metal3 under the MIM's vdd plate.
"""
import sys

import gdstk

GRID = 0.005

# layer, datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TXT = (30, 25)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)
PRBOUNDARY = (189, 4)

METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
VIAS = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}

# kit rules used (um)
RULES = dict(
    cnt=0.16,          # Cnt.a contact size
    cnt_sp=0.18,       # Cnt.b contact space
    cnt_act=0.07,      # Cnt.c Activ enclosure of contact
    cnt_gate=0.11,     # Cnt.f contact to gate
    poly_end=0.18,     # Gat.c gate extension over Activ
    poly_cnt=0.07,     # Cnt.d GatPoly enclosure of contact
    m1_end=0.05,       # M1.c1 Metal1 end-of-line enclosure of contact
    via=0.19,          # V1.a, Vn.a via size
    via_enc=0.05,      # V1.c1, Vn.c1 end enclosure (used all round)
    pad=0.40,          # via landing pad: 0.19 + 2 x 0.05, widened to meet M1.d / Mn.d area
    psd_enc=0.18,      # pSD.c pSD enclosure of p+ Activ
    nw_enc=0.31,       # NW.c NWell enclosure of p+ Activ
    nw_tie=0.24,       # NW.e NWell enclosure of n+ Activ
    tv1=0.42,          # TV1.a TopVia1 size
    tv1_m5=0.10,       # TV1.c Metal5 enclosure of TopVia1
    tm1_w=1.64,        # TM1.a TopMetal1 width
    mim_m5=0.60,       # MIM.c Metal5 enclosure of MIM
)
R = RULES
SD_EDGE = R["cnt_act"] + R["cnt"] + R["cnt_gate"]   # 0.34: outer source/drain
SD_IN = R["cnt"] + 2 * R["cnt_gate"]                 # 0.38: between two gates


def snap(v):
    return round(round(v / GRID) * GRID, 4)


class Cell:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def box(self, layer, xc, yc, w, h):
        self.rect(layer, xc - w / 2, yc - h / 2, xc + w / 2, yc + h / 2)

    def label(self, metal, text, x, y, w=0.4, h=0.4):
        """A port: pin shape and text on the metal, in the top cell."""
        pin, txt = {1: (METAL1_PIN, METAL1_TXT), 2: (METAL2_PIN, METAL2_TXT),
                    3: (METAL3_PIN, METAL3_TXT)}[metal]
        self.box(pin, x, y, w, h)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=txt[0], texttype=txt[1]))

    def contacts(self, x0, y0, x1, y1):
        """A column or row of contacts centred in the box."""
        c, s = R["cnt"], R["cnt_sp"]
        nx = max(1, int((x1 - x0 - c) / (c + s) + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - c) / (c + s) + 1e-6) + 1)
        ox = x0 + (x1 - x0 - (nx * c + (nx - 1) * s)) / 2
        oy = y0 + (y1 - y0 - (ny * c + (ny - 1) * s)) / 2
        for i in range(nx):
            for j in range(ny):
                xs, ys = ox + i * (c + s), oy + j * (c + s)
                self.rect(CONT, xs, ys, xs + c, ys + c)

    def stack(self, x, y, lo, hi):
        """Vias from metal lo up to metal hi at (x, y), with a landing pad on each metal."""
        for m in range(lo, hi + 1):
            self.box(METALS[m], x, y, R["pad"], R["pad"])
        for m in range(lo, hi):
            self.box(VIAS[m], x, y, R["via"], R["via"])

    def mos(self, x0, y0, w, l, nf, pmos=False):
        """nf gate fingers of width w and length l; Activ's lower left at (x0, y0).
        Returns the centres of the nf + 1 source/drain regions, left to right, and
        the Activ box.  Each region gets a contact column and a Metal1 stripe over it."""
        width = 2 * SD_EDGE + nf * l + (nf - 1) * SD_IN
        x1, y1 = x0 + width, y0 + w
        self.rect(ACTIV, x0, y0, x1, y1)
        centres = []
        x = x0 + R["cnt_act"] + R["cnt"] / 2
        gate = x0 + SD_EDGE
        for i in range(nf + 1):
            centres.append(x)
            if i < nf:
                self.rect(GATPOLY, gate, y0 - R["poly_end"], gate + l, y1 + R["poly_end"])
                x = gate + l + R["cnt_gate"] + R["cnt"] / 2
                gate += l + SD_IN
        for xc in centres:
            self.contacts(xc - R["cnt"] / 2, y0 + R["cnt_act"], xc + R["cnt"] / 2, y1 - R["cnt_act"])
        if pmos:
            e = R["psd_enc"]
            self.rect(PSD, x0 - e, y0 - e - R["poly_end"], x1 + e, y1 + e + R["poly_end"])
        return centres, (x0, y0, x1, y1)

    def stripe(self, xc, ya, yb, width=R["cnt"]):
        self.rect(METAL1, xc - width / 2, ya, xc + width / 2, yb)

    def gate_bar(self, act, below, side):
        """Poly bar joining the fingers, 0.30 wide, below or above Activ, running 0.55 um past
        its end on one side (-1 left, +1 right) to a contact there with a Metal1 pad, clear of
        the outer source/drain stripe.  Returns the contact's centre."""
        x0, y0, x1, y1 = act
        if below:
            ya, yb = y0 - R["poly_end"] - 0.30, y0 - R["poly_end"]
        else:
            ya, yb = y1 + R["poly_end"], y1 + R["poly_end"] + 0.30
        end, other = (x0, x1) if side < 0 else (x1, x0)
        self.rect(GATPOLY, end + side * 0.55, ya, other, yb)
        xc, yc = end + side * 0.38, (ya + yb) / 2
        self.box(CONT, xc, yc, R["cnt"], R["cnt"])
        self.box(METAL1, xc, yc, 0.32, 0.32)
        return xc, yc


def guard_ring(c, x0, y0, x1, y1, w):
    """A p+ ring of width w (the substrate tie, vss) with contacts, Metal1 and pSD over it."""
    inset, e = R["cnt_act"], 0.03
    for (a, b, cc, d, horizontal) in ((x0, y0, x1, y0 + w, True), (x0, y1 - w, x1, y1, True),
                                      (x0, y0, x0 + w, y1, False), (x1 - w, y0, x1, y1, False)):
        c.rect(ACTIV, a, b, cc, d)
        c.rect(METAL1, a, b, cc, d)
        c.rect(PSD, a - e, b - e, cc + e, d + e)
        if horizontal:
            c.contacts(a + inset, b + inset, cc - inset, d - inset)
        else:       # the sides' contacts stop clear of the rows' (no contact bars at corners)
            c.contacts(a + inset, b + w + 0.2, cc - inset, d - w - 0.2)


def tie_bar(c, x0, y0, x1, y1):
    """A straight n+ tie with contacts and Metal1 over it."""
    c.rect(ACTIV, x0, y0, x1, y1)
    c.rect(METAL1, x0, y0, x1, y1)
    c.contacts(x0 + R["cnt_act"], y0 + R["cnt_act"], x1 - R["cnt_act"], y1 - R["cnt_act"])


def mim(c, xc, yc, side):
    """MIM capacitor of side x side um: MIM layer, Vmim array, TopMetal1 top plate
    (inset 0.285 um, as the kit's cmim cell draws it).  The Metal5 bottom plate is drawn
    by the caller."""
    h = side / 2
    c.rect(MIM, xc - h, yc - h, xc + h, yc + h)
    c.rect(TOPMETAL1, xc - h + 0.285, yc - h + 0.285, xc + h - 0.285, yc + h - 0.285)
    n = int((side - 2 * 0.705 - 0.42) / 1.26 + 1e-6) + 1
    span = 0.42 + (n - 1) * 1.26
    o = -span / 2
    for i in range(n):
        for j in range(n):
            xs, ys = xc + o + i * 1.26, yc + o + j * 1.26
            c.rect(VMIM, xs, ys, xs + 0.42, ys + 0.42)


def build(name="ring_stage"):
    c = Cell(name)
    L = 0.13

    def both(fn):
        """Draw fn(sign) for the left half (sign -1) and mirrored for the right (+1)."""
        fn(-1)
        fn(+1)

    # ---------------- row A: tail, 9 x 1u/1u (12.72 um wide), centred ----------------
    # the schematic's m = 9 as nine fingers in one diffusion: neighbours share their drains and sources
    tail_w = 2 * SD_EDGE + 9 * 1.0 + 8 * SD_IN
    ya = 1.50
    tail_c, tail_act = c.mos(-tail_w / 2, ya, 1.0, 1.0, 9)
    # vss: even regions down to the guard ring; t: odd regions through Via1 to the t plate
    vss_y = 0.36                                      # top of the guard ring's Metal1
    for i, xc in enumerate(tail_c):
        if i % 2 == 0:
            c.stripe(xc, vss_y - 0.1, ya + 1.0 - 0.02)
        else:
            c.stripe(xc, ya + 0.02, ya + 1.0 - 0.02)
            c.box(METAL1, xc, ya + 0.5, 0.29, 0.6)
            c.box(VIA1, xc, ya + 0.5, R["via"], R["via"])
    # gate bar below with one contact at the left end, vbn on Metal2 to the left edge
    vbn_x, yb = c.gate_bar(tail_act, True, -1)

    # ---------------- row B: the pair, 3 x 2u/0.13u each side ----------------
    # m = 3 as three 2 um fingers (the schematic's finger width, so the devices' narrow-width
    # behaviour is the one simulated before); the right side is the left one mirrored
    pair_w = 2 * SD_EDGE + 3 * L + 2 * SD_IN        # 1.83
    yp = 3.60
    gap = 1.30                                       # between the two pair devices
    on_bus = (6.00, 6.40)                            # Metal1 drain buses, on left / op right
    t_plate = (1.90, 4.20)

    pair = {}

    def draw_pair(s):
        x0 = -gap / 2 - pair_w if s < 0 else gap / 2
        cen, act = c.mos(x0, yp, 2.0, L, 3)
        # outer region (away from the centre) is a source; drains alternate
        order = cen if s < 0 else cen[::-1]          # outer first
        for i, xc in enumerate(order):
            if i % 2 == 0:                           # source: t, via at the low part
                c.stripe(xc, yp + 0.02, yp + 2.0 - 0.02)
                c.box(METAL1, xc, yp + 0.35, 0.29, 0.5)
                c.box(VIA1, xc, yp + 0.35, R["via"], R["via"])
            else:                                    # drain: up to the output bus
                c.stripe(xc, yp + 0.02, on_bus[0] + 0.05)
        # gate bar below the pair, contact beyond its outer end
        gx, _ = c.gate_bar(act, True, s)
        pair[s] = (cen, act, gx)
    both(draw_pair)
    gate_y = yp - R["poly_end"] - 0.15
    # t: one Metal2 plate over the tail's drains and the pair's sources
    # (narrow above the tail, so the inputs' stacks pass beside it)
    t_mid = 2.70
    c.rect(METAL2, -tail_w / 2 - 0.1, t_plate[0], tail_w / 2 + 0.1, t_mid)
    c.rect(METAL2, -(gap / 2 + pair_w + 0.2), t_mid - 0.1, gap / 2 + pair_w + 0.2, t_plate[1])

    # inputs: from the pair's gate contact on Metal1 outwards to x = +-in_x,
    # then a stack to Metal3 which runs down through the bottom edge
    in_x = 4.20

    def draw_input(s):
        gx = pair[s][2]
        c.rect(METAL1, min(gx, s * in_x), gate_y - 0.16, max(gx, s * in_x), gate_y + 0.16)
        c.stack(s * in_x, gate_y, 1, 3)
        c.rect(METAL3, s * in_x - 0.15, -0.60, s * in_x + 0.15, gate_y)
    both(draw_input)

    # ---------------- row C: PMOS in one NWell ----------------
    # XL 8 x 0.7u and XD 4 x 1u as fingers, a diffusion each; the 0.75 um between them holds XD's
    # gate contact, which lands straight on the output bus below
    yl = 7.20
    ld_gap = 0.75
    l_w = 2 * SD_EDGE + 8 * L + 7 * SD_IN           # 4.38
    d_w = 2 * SD_EDGE + 4 * L + 3 * SD_IN           # 2.34
    vdd_bus = (9.30, 9.80)                           # n+ tie and Metal1 rail
    pm = {}

    def draw_pmos(s):
        d_in = 0.25                                  # D's inner edge from the centre
        if s < 0:
            dx0 = -d_in - d_w
            lx0 = dx0 - ld_gap - l_w
        else:
            dx0 = d_in
            lx0 = dx0 + d_w + ld_gap
        lc, lact = c.mos(lx0, yl, 0.7, L, 8, pmos=True)
        dc, dact = c.mos(dx0, yl, 1.0, L, 4, pmos=True)
        for cen, act in ((lc, lact), (dc, dact)):
            for i, xc in enumerate(cen):
                if i % 2 == 0:                       # source: up to the vdd rail
                    c.stripe(xc, act[1] + 0.02, vdd_bus[0] + 0.05)
                else:                                # drain: down to the output bus
                    c.stripe(xc, on_bus[1] - 0.05, act[3] - 0.02)
        # XL gate: bar above, contact beyond the outer end, vbp on Metal2 across the cell
        vx, vy = c.gate_bar(lact, False, s)
        c.box(VIA1, vx, vy, R["via"], R["via"])
        c.box(METAL2, vx, vy, R["pad"], R["pad"])
        # XD gate = its drain: bar below, contact at the end toward XL, pad joined to the bus
        dgx, dy = c.gate_bar(dact, True, s)
        c.rect(METAL1, dgx - 0.16, on_bus[1] - 0.05, dgx + 0.16, dy)
        pm[s] = (lc, lact, dc, dact, vx, vy)
    both(draw_pmos)
    vbp_y = pm[-1][5]
    # one pSD over both diodes: the gap between them is under pSD.b
    c.rect(PSD, pm[-1][3][2], yl - R["psd_enc"] - R["poly_end"], pm[1][3][0], yl + 1.0 + R["psd_enc"] + R["poly_end"])
    c.rect(METAL2, pm[-1][4] - 0.2, vbp_y - 0.15, pm[1][4] + 0.2, vbp_y + 0.15)

    # output buses (Metal1), one a side, joined to the pair's and the loads' drains
    x_l = pm[-1][1][0]
    bus_in = 0.35

    def draw_bus(s):
        xa, xb = (x_l, -bus_in) if s < 0 else (bus_in, -x_l)
        c.rect(METAL1, xa, on_bus[0], xb, on_bus[1])
    both(draw_bus)

    # NWell over row C, n+ tie along its top
    xw0 = x_l - R["nw_enc"] - 0.40
    nw_y0 = yl - R["poly_end"] - 0.30 - 0.10
    c.rect(NWELL, xw0, nw_y0, -xw0, vdd_bus[1] + R["nw_tie"])
    tie_bar(c, xw0 + R["nw_tie"], vdd_bus[0], -xw0 - R["nw_tie"], vdd_bus[1])

    # ---------------- MIM node capacitors over row C and above ----------------
    # 4.35 um square as in the schematic (about 28 fF, most of a node's capacitance); 1.3 um apart, so
    # the two TopMetal1 plates, each 0.285 um inside its MIM, keep TopMetal1's 1.64 um space
    side = 4.35
    mim_gap = 1.30
    mim_y = vdd_bus[1] + 0.30 + side / 2 - 1.6       # the plate overlaps the rail
    m5 = (-(mim_gap / 2 + side + R["mim_m5"]), mim_y - side / 2 - R["mim_m5"],
          mim_gap / 2 + side + R["mim_m5"], mim_y + side / 2 + R["mim_m5"])
    c.rect(METAL5, *m5)
    out_x = 2.80                                     # outputs' Metal3 and the top-plate stack

    def draw_cap(s):
        xc = s * (mim_gap / 2 + side / 2)
        mim(c, xc, mim_y, side)
        # top plate to the output: TopMetal1 strap down past the plate's lower edge
        # to a TopVia1 on a Metal5 island, then a stack to the Metal1 bus
        isl_y = on_bus[0] + 0.20
        c.rect(TOPMETAL1, s * out_x - R["tm1_w"] / 2, isl_y - 0.82,
               s * out_x + R["tm1_w"] / 2, mim_y)
        c.box(TOPVIA1, s * out_x, isl_y, R["tv1"], R["tv1"])
        c.box(METAL5, s * out_x, isl_y, R["tv1"] + 2 * R["tv1_m5"], R["tv1"] + 2 * R["tv1_m5"])
        c.stack(s * out_x, isl_y, 1, 5)
        # output on Metal3 from the bus up through the top edge
        c.rect(METAL3, s * out_x - 0.15, isl_y, s * out_x + 0.15, m5[3] + 1.20)
    both(draw_cap)

    # bottom plate to vdd: stacks on the rail, clear of the outputs' Metal3
    for x in (-6.8, -5.2, -1.2, 0.0, 1.2, 5.2, 6.8):
        c.stack(x, (vdd_bus[0] + vdd_bus[1]) / 2, 1, 5)

    # ---------------- guard ring: p+ (vss) all round ----------------
    gx0 = xw0 - 0.40 - 0.36
    gy1 = m5[3] + 0.60
    guard_ring(c, gx0, vss_y - 0.36, -gx0, gy1, 0.36)

    # vbn to the left edge on Metal2 (over the ring), vbp likewise
    c.box(VIA1, vbn_x, yb, R["via"], R["via"])
    c.rect(METAL2, gx0 - 0.2, yb - 0.15, vbn_x + 0.2, yb + 0.15)
    c.rect(METAL2, gx0 - 0.2, vbp_y - 0.15, pm[-1][4], vbp_y + 0.15)

    # ---------------- ports ----------------
    c.label(3, "ip", -in_x, -0.40, 0.3, 0.3)
    c.label(3, "in", in_x, -0.40, 0.3, 0.3)
    c.label(3, "on", -out_x, m5[3] + 1.0, 0.3, 0.3)
    c.label(3, "op", out_x, m5[3] + 1.0, 0.3, 0.3)
    c.label(2, "vbn", gx0, yb, 0.3, 0.3)
    c.label(2, "vbp", gx0, vbp_y, 0.3, 0.3)
    c.label(1, "vdd", 0.0, (vdd_bus[0] + vdd_bus[1]) / 2 + 0.0, 0.3, 0.3)
    c.label(1, "vss", 0.0, vss_y - 0.18, 0.3, 0.3)
    return c.cell


PLOT_LAYERS = [  # drawn bottom to top: layer, colour, name
    (NWELL, "#d9d9a0", "NWell"), (ACTIV, "#3fa34d", "Activ"), (PSD, "#f2c4c4", "pSD"),
    (GATPOLY, "#d62728", "GatPoly"), (METAL1, "#1f77b4", "Metal1"), (METAL2, "#9467bd", "Metal2"),
    (METAL3, "#17becf", "Metal3"), (METAL5, "#8c564b", "Metal5"), (MIM, "#ff7f0e", "MIM"),
    (TOPMETAL1, "#7f7f7f", "TopMetal1"),
]


def plot(cell, path):
    """A small PNG of the drawn cell, layer by layer, with the port labels."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon

    fig, ax = plt.subplots(figsize=(6.4, 5.6), dpi=100)
    handles = []
    for layer, colour, name in PLOT_LAYERS:
        shapes = [p for p in cell.polygons if (p.layer, p.datatype) == layer]
        alpha = 0.25 if layer in (MIM, TOPMETAL1, METAL5, NWELL) else 0.55
        for shape in shapes:
            ax.add_patch(Polygon(shape.points, closed=True, facecolor=colour, edgecolor=colour,
                                 alpha=alpha, linewidth=0.3))
        handles.append(Polygon([[0, 0]], facecolor=colour, alpha=0.6, label=name))
    for lab in cell.labels:
        ax.annotate(lab.text, lab.origin, fontsize=8, ha="center", va="center", weight="bold")
    (x0, y0), (x1, y1) = cell.bounding_box()
    ax.set_xlim(x0 - 0.5, x1 + 0.5)
    ax.set_ylim(y0 - 0.5, y1 + 0.5)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"{cell.name}, drawn by layout/ring_stage.py ({x1 - x0:.1f} x {y1 - y0:.1f} um)", fontsize=9)
    ax.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv):
    out = "build/gds/ring_stage.gds"
    png = None
    args = list(argv)
    if "--png" in args:
        i = args.index("--png")
        png = args[i + 1]
        del args[i:i + 2]
    if args:
        out = args[0]
    import os
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = build()
    lib.add(cell)
    lib.write_gds(out)
    print(f"wrote {out}")
    if png:
        plot(cell, png)
        print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1:])
