import os
import klayout.db as db

# KIT RULES (um), from the kit's layout rules as its PCell library holds them
GRID = 0.005
CNT = 0.16            # Cnt.a contact size
CNT_POLY_ENC = 0.07   # Cnt.d poly around a contact
VIA = 0.19            # V1.a and Vn.a
VIA_SPACE = 0.29      # V1.b1 and Vn.b1, arrays of three or more
VIA_ENC = 0.05        # V1.c1 and Vn.c1, the larger of the two enclosures
TVIA = 0.42           # TV1.a TopVia1
TVIA_SPACE = 0.42     # TV1.b
TVIA_TM1_ENC = 0.42   # TV1.d

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "pSD": (14, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25),
        "Metal4": (50, 25), "Metal5": (67, 25), "TopMetal1": (126, 25)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2),
       "Metal4": (50, 2), "Metal5": (67, 2), "TopMetal1": (126, 2)}


class LayoutError(Exception):
    """Raised rather than SystemExit, which KLayout's batch mode turns into exit status 0."""


def snap(v):
    return round(v / GRID) * GRID


class Drawing:
    """The layout, its top cell and the few drawing verbs the groups use."""

    def __init__(self, name):
        self.ly = db.Layout()
        self.ly.technology_name = "sg13g2"
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.pcells = {}

    def layer(self, name):
        return self.ly.layer(*LAYERS[name])

    def rect(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.layer(layer)).insert(box)
        return box

    def pcell(self, kind, params, x, y, rot=0):
        """Place one of the kit's PCells by name with its lower-left at x, y."""
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.ly.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise LayoutError(f"PCell {kind} {params} not made")
            self.pcells[key] = cell
        cell = self.pcells[key]
        trans = db.DCplxTrans(1, rot, False, 0, 0)
        bb = cell.dbbox().transformed(trans)
        t = db.DCplxTrans(1, rot, False, snap(x - bb.left), snap(y - bb.bottom))
        self.top.insert(db.DCellInstArray(cell.cell_index(), t))
        return cell, t

    def shapes_of(self, cell, t, layer):
        li = self.layer(layer)
        return sorted((s.dbbox().transformed(t) for s in cell.shapes(li).each()),
                      key=lambda b: (b.left, b.bottom))

    def via(self, x0, y0, x1, y1, bottom, top):
        """A via stack filling the box x0..x1, y0..y1 from metal bottom to metal top,
        with each metal drawn over the whole box."""
        i0, i1 = METALS.index(bottom), METALS.index(top)
        for k in range(i0, i1 + 1):
            self.rect(METALS[k], x0, y0, x1, y1)
        for k in range(i0, i1):
            name = VIAS[k]
            if name == "TopVia1":
                size, space, enc = TVIA, TVIA_SPACE, TVIA_TM1_ENC
            else:
                size, space, enc = VIA, VIA_SPACE, VIA_ENC
            self.cuts(name, x0 + enc, y0 + enc, x1 - enc, y1 - enc, size, space)

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        nx = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
        ny = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
        if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
            raise LayoutError(f"{layer}: box {x0:.3f},{y0:.3f},{x1:.3f},{y1:.3f} too small for a cut")
        sx = x0 + (x1 - x0 - (nx * size + (nx - 1) * space)) / 2
        sy = y0 + (y1 - y0 - (ny * size + (ny - 1) * space)) / 2
        for i in range(nx):
            for j in range(ny):
                cx, cy = snap(sx + i * (size + space)), snap(sy + j * (size + space))
                self.rect(layer, cx, cy, cx + size, cy + size)

    def label(self, net, layer, x0, y0, x1, y1):
        """A port: pin shape and text on the same metal, in the top cell."""
        self.top.shapes(self.ly.layer(*PIN[layer])).insert(db.DBox(x0, y0, x1, y1))
        self.top.shapes(self.ly.layer(*TEXT[layer])).insert(
            db.DText(net, db.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))


# MOS WIRING
# The kit's MOS PCells draw bare fingers. Each device here gets a poly bar
# over its gates with a Metal1/Metal2 gate strap, and two Metal2 straps over
# its active area: sources in the lower half, drains in the upper half.
GATE_CONTACT = 0.32         # contact row above active: past Cnt.e (0.14) with room for the strap
GATE_BAR = (GATE_CONTACT - CNT_POLY_ENC, GATE_CONTACT + CNT + CNT_POLY_ENC)  # past Gat.d (0.07)
GATE_STRAP = (GATE_CONTACT - VIA_ENC, GATE_CONTACT - VIA_ENC + 0.30)  # 0.27 clear of the stripes (M1.b 0.18, Mn.e 0.24)
SD_GAP = 0.40               # between the source and drain straps (Mn.e)
STRIPE_PAD = 0.29           # Metal1 widened under each Via1 column: V1.a + 2 x V1.c1


class Mos:
    """One placed MOS PCell with its straps; S, D and G are Metal2 boxes."""

    def __init__(self, d, kind, w, l, ng, x, y, flip_sd=False):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}
        cell, t = d.pcell(kind, params, x, y)
        act = d.shapes_of(cell, t, "Activ")
        body = max(act, key=lambda b: b.area())
        stripes = [b for b in d.shapes_of(cell, t, "Metal1") if b.height() > b.width()]
        polys = [b for b in d.shapes_of(cell, t, "GatPoly")]
        if len(stripes) != ng + 1 or len(polys) != ng:
            raise LayoutError(f"{kind} {params}: {len(stripes)} stripes, {len(polys)} gates")
        y0, y1 = body.bottom, body.top
        wf = y1 - y0
        self.body = body
        self.bbox = cell.dbbox().transformed(t)
        # gate bar
        for p in polys:
            d.rect("GatPoly", p.left, p.top - 0.01, p.right, y1 + GATE_BAR[0] + 0.01)
        d.rect("GatPoly", polys[0].left, y1 + GATE_BAR[0], polys[-1].right, y1 + GATE_BAR[1])
        for p in polys:
            cx = (p.left + p.right) / 2
            d.rect("Cont", cx - CNT / 2, y1 + GATE_CONTACT, cx + CNT / 2, y1 + GATE_CONTACT + CNT)
        gx0, gx1 = polys[0].left, polys[-1].right
        d.rect("Metal1", gx0, y1 + GATE_STRAP[0], gx1, y1 + GATE_STRAP[1])
        d.via(gx0, y1 + GATE_STRAP[0], gx1, y1 + GATE_STRAP[1], "Metal1", "Metal2")
        self.G = db.DBox(gx0, y1 + GATE_STRAP[0], gx1, y1 + GATE_STRAP[1])
        # source and drain straps
        mid = (y0 + y1) / 2
        s_box = (y0, mid - SD_GAP / 2)
        d_box = (mid + SD_GAP / 2, y1)
        if flip_sd:
            s_box, d_box = d_box, s_box
        sx0, sx1 = stripes[0].left - 0.065, stripes[-1].right + 0.065
        self.S = d.rect("Metal2", sx0, s_box[0], sx1, s_box[1])
        self.D = d.rect("Metal2", sx0, d_box[0], sx1, d_box[1])
        for k, st in enumerate(stripes):
            cy = d_box if k % 2 else s_box
            cx = (st.left + st.right) / 2
            d.rect("Metal1", cx - STRIPE_PAD / 2, cy[0], cx + STRIPE_PAD / 2, cy[1])
            d.cuts("Via1", cx - VIA / 2, cy[0] + VIA_ENC, cx + VIA / 2, cy[1] - VIA_ENC, VIA, VIA_SPACE)
        self.top = y1 + GATE_STRAP[1]


# MAIN STAGE ARRAY
# Rows from the bottom up. The pattern is point-symmetric about the array
# centre, so segments A and B share one centroid.
PA_ROWS = ["ABABBABA", "BABBABBA", "ABBABBAB", "ABABBABA"]
PA_REPLICA_ROW = 1
PA_CELL = (100, 0.45, 25)        # w, l, ng of one main cell
PA_SMALL = (16, 0.45, 4)         # replica and dummies, same 4 um finger
PA_GAP = 1.0                     # between device boxes in a row
PA_ROW_PITCH = 7.5
PA_LINE = 0.6                    # GA and GB lines in the channel above a row
PA_BUS = 14.5                    # TopMetal1 D and VSS buses
PA_TM1_GAP = 1.8
PA_ARM = 24.0                    # VSS arms, outer source teeth included
PA_CAP = 70
PA_CAP_GAP = 2.4                 # between Metal5 plates
PA_RAIL = 3.0
PA_PAD = 2.4


def _cap_plates(d, x, y):
    """Seven cmim in two rows, lower A A B B and upper A B B."""
    pitch = PA_CAP + 1.2 + PA_CAP_GAP
    plates = {}
    for row, nets in enumerate(["AABB", "ABB"]):
        for col, net in enumerate(nets):
            cell, t = d.pcell("cmim", {"w": f"{PA_CAP}u", "l": f"{PA_CAP}u"},
                              x + col * pitch, y + row * pitch)
            plates[(row, col)] = (net, d.shapes_of(cell, t, "Metal5")[0],
                                  d.shapes_of(cell, t, "TopMetal1")[0])

    # bottom plates of one segment joined on Metal5
    inset = 3.0
    for a, b in [((0, 0), (0, 1)), ((0, 2), (0, 3)), ((1, 1), (1, 2))]:
        left, right = plates[a][1], plates[b][1]
        d.rect("Metal5", left.right - 0.5, left.bottom + inset, right.left + 0.5, left.top - inset)
    for a, b in [((0, 0), (1, 0)), ((0, 2), (1, 2))]:
        low, high = plates[a][1], plates[b][1]
        d.rect("Metal5", low.left + inset, low.top - 0.5, low.right - inset, high.bottom + 0.5)

    # top plates, all IN
    for a, b in [((0, 0), (0, 1)), ((0, 1), (0, 2)), ((0, 2), (0, 3))]:
        left, right = plates[a][2], plates[b][2]
        d.rect("TopMetal1", left.right - 1, left.bottom + inset, right.left + 1, left.top - inset)
    for col in range(3):
        low, high = plates[(0, col)][2], plates[(1, col)][2]
        d.rect("TopMetal1", low.left + inset, low.top - 1, low.right - inset, high.bottom + 1)
    return plates


def _join_sources(d, m, neighbours):
    """Join a small device's source strap to those of its neighbours."""
    for n in neighbours:
        if n.S.left > m.S.right:
            d.rect("Metal2", m.S.right - 0.1, m.S.bottom, n.S.left + 0.1, m.S.top)
        else:
            d.rect("Metal2", n.S.right - 0.1, m.S.bottom, m.S.left + 0.1, m.S.top)


def _tie_dummy(d, m, neighbours):
    low = min(m.S.bottom, m.D.bottom)
    d.rect("Metal2", m.S.left, low, m.S.right, m.G.bottom)
    d.rect("Metal2", m.G.left, low, m.G.right, m.G.top)
    _join_sources(d, m, neighbours)


def pa_main(d, x, y):
    # DEVICE COLUMNS
    cell_w = 21.59                  # PCell boxes
    small_w = 4.16
    width = 4 * (PA_CAP + 1.2) + 3 * PA_CAP_GAP
    array_w = 3 * small_w + 8 * cell_w + 10 * PA_GAP
    ax = x + (width - array_w) / 2
    columns = [("dummy", ax)]
    cx = ax + small_w + PA_GAP
    for k in range(8):
        if k == 4:
            columns.append(("mid", cx))
            cx += small_w + PA_GAP
        columns.append((k, cx))
        cx += cell_w + PA_GAP
    columns.append(("dummy", cx))
    centre = {k: cx + cell_w / 2 for k, cx in columns if isinstance(k, int)}

    b0 = y + 17.5
    rows_top = b0 + 3 * PA_ROW_PITCH + 4.0

    # VSS RAIL
    # Metal1 and Metal2 run the full width. Metal3 stops short of each pad.
    rail_top = y + PA_RAIL
    d.rect("Metal1", x, y, x + width, rail_top)
    d.rect("Metal2", x, y, x + width, rail_top)
    feed_x = ax - 7.1                      # left edge of XRA's box
    pads = {"VBA": feed_x, "VBB": x + width - (feed_x - x) - PA_PAD,
            "replica": x + width / 2 - PA_PAD / 2}
    edges = [x]
    for px in sorted(pads.values()):
        edges += [px - 1.2, px + PA_PAD + 1.2]
    edges.append(x + width)
    rail_pieces = [(edges[k], edges[k + 1]) for k in range(0, len(edges), 2)]
    for x0, x1 in rail_pieces:
        d.via(x0, y, x1, rail_top, "Metal1", "Metal3")

    # MAIN CELLS, REPLICA AND DUMMIES
    rows = []
    for r, pattern in enumerate(PA_ROWS):
        yb = b0 + r * PA_ROW_PITCH - 0.52
        row = {}
        for k, cx in columns:
            if isinstance(k, int):
                row[k] = (pattern[k], Mos(d, "nmosHV", *PA_CELL, cx, yb, flip_sd=True))
            else:
                m = Mos(d, "nmosHV", *PA_SMALL, cx, yb, flip_sd=True)
                if k == "mid":
                    row["mid"] = m
                elif cx < ax + 1:
                    row["left"] = m
                else:
                    row["right"] = m
        rows.append(row)

    for r, row in enumerate(rows):
        _tie_dummy(d, row["left"], [row[0][1]])
        _tie_dummy(d, row["right"], [row[7][1]])
        if r != PA_REPLICA_ROW:
            _tie_dummy(d, row["mid"], [row[3][1], row[4][1]])

    # REPLICA
    rep = rows[PA_REPLICA_ROW]["mid"]
    _join_sources(d, rep, [rows[PA_REPLICA_ROW][3][1], rows[PA_REPLICA_ROW][4][1]])
    d.via(rep.D.left, rep.D.bottom, rep.D.right, rep.D.top, "Metal2", "Metal3")

    # diode join on Metal3, over the source strap that lies between
    d.via(rep.G.left, rep.G.bottom, rep.G.right, rep.G.top, "Metal2", "Metal3")
    d.rect("Metal3", rep.D.left, rep.D.bottom, rep.D.right, rep.G.top)
    rep_x0 = x + width / 2 - 1.0
    rep_x1 = rep_x0 + 2.0
    d.rect("Metal3", rep_x0, y, rep_x1, rep.D.top)
    d.rect("Metal3", pads["replica"], y, pads["replica"] + PA_PAD, rail_top)

    # TOPMETAL1 TEETH
    # Each cell puts its source under one tooth and its drain under the next,
    # mirrored cell to cell, so neighbours share teeth. A split at a cell
    # centre leaves PA_TM1_GAP between teeth.
    # 200 mA at 15 mA/um of TopMetal1 needs 13.3 um. The D spine is 15.5 um
    # and the VSS spine 14.5 um; each VSS arm carries half on 24 um.
    d_spine_top = y + 15.5
    s_bottom = b0 - 0.3
    d_top = rows_top + 0.3
    s_spine = (d_top + PA_TM1_GAP + 0.1, d_top + PA_TM1_GAP + 0.1 + PA_BUS)
    half = PA_TM1_GAP / 2
    edges = [centre[k] for k in range(8)]
    teeth_d = [(edges[k] + half, edges[k + 1] - half) for k in (0, 2, 4, 6)]
    teeth_s = [(edges[k] + half, edges[k + 1] - half) for k in (1, 3, 5)]
    # Arms stay under 30 um wide so that TopMetal1 needs no slits (Slt.c).
    arm_left = (edges[0] - half - PA_ARM, edges[0] - half)
    arm_right = (edges[7] + half, edges[7] + half + PA_ARM)
    for x0, x1 in teeth_d:
        d.rect("TopMetal1", x0, y, x1, d_top)
    d.rect("TopMetal1", teeth_d[0][0], y, teeth_d[-1][1], d_spine_top)
    for x0, x1 in teeth_s:
        d.rect("TopMetal1", x0, s_bottom, x1, s_spine[1])
    for x0, x1 in (arm_left, arm_right):
        d.rect("TopMetal1", x0, y, x1, s_spine[1])
    d.rect("TopMetal1", arm_left[0], s_spine[0], arm_right[1], s_spine[1])

    # arms down to the rail
    for x0, x1 in rail_pieces:
        for a0, a1 in (arm_left, arm_right):
            lo, hi = max(x0, a0) + 0.5, min(x1, a1) - 0.5
            if hi - lo > 2:
                d.via(lo, y, hi, rail_top, "Metal3", "TopMetal1")

    # SOURCE AND DRAIN STACKS
    # Metal4 and Metal5 only under the strap's own tooth, to keep drain to
    # source coupling down. Metal3 still spans the strap, so the far half
    # carries at most half a cell's current along its straps.
    for row in rows:
        for k in range(8):
            net, m = row[k]
            d.via(m.S.left, m.S.bottom, m.S.right, m.S.top, "Metal2", "Metal3")
            d.via(m.D.left, m.D.bottom, m.D.right, m.D.top, "Metal2", "Metal3")
            c = centre[k]
            left, right = (m.S, m.D) if k % 2 == 0 else (m.D, m.S)
            d.via(left.left, left.bottom, c - half, left.top, "Metal3", "TopMetal1")
            d.via(c + half, right.bottom, right.right, right.top, "Metal3", "TopMetal1")

    # GATE LINES
    # GA runs to its trunk on the left, GB to its trunk on the right. In the
    # channel under the replica both lines drop to Metal2 to pass its wire.
    trunk_a = (feed_x + 0.2, feed_x + 2.2)
    trunk_b = (x + width - (trunk_a[1] - x), x + width - (trunk_a[0] - x))
    for r, row in enumerate(rows):
        top = row[0][1].body.top
        lines = {"A": (top + 0.87, top + 0.87 + PA_LINE),
                 "B": (top + 1.77, top + 1.77 + PA_LINE)}
        stubs = {"A": [], "B": []}
        for k in range(8):
            net, m = row[k]
            g = m.G
            for sx in (g.left + 2.0, (g.left + g.right) / 2 - 0.4, g.right - 2.8):
                ly0, ly1 = lines[net]
                d.rect("Metal2", sx, g.bottom, sx + 0.8, ly1)
                d.via(sx, ly0, sx + 0.8, ly1, "Metal2", "Metal3")
                stubs[net].append(sx)
        spans = {"A": (trunk_a[0], max(stubs["A"]) + 0.8),
                 "B": (min(stubs["B"]), trunk_b[1])}
        for net in "AB":
            x0, x1 = spans[net]
            ly0, ly1 = lines[net]
            if r < PA_REPLICA_ROW and x0 < rep_x0 and x1 > rep_x1:
                j0, j1 = rep_x0 - 2.2, rep_x1 + 2.2
                d.rect("Metal3", x0, ly0, j0 + 1.1, ly1)
                d.rect("Metal3", j1 - 1.1, ly0, x1, ly1)
                d.rect("Metal2", j0, ly0, j1, ly1)
                d.via(j0, ly0, j0 + 1.1, ly1, "Metal2", "Metal3")
                d.via(j1 - 1.1, ly0, j1, ly1, "Metal2", "Metal3")
            else:
                d.rect("Metal3", x0, ly0, x1, ly1)

    # GUARD RING
    ring_x0, ring_x1 = ax - 2.5, ax + array_w + 1.5
    ring_top = rows_top + 2.9
    sides = []
    for rx in (ring_x0, ring_x1):
        cell, t = d.pcell("ptap1", {"w": "1u", "l": f"{ring_top + 1 - y - 0.5:.2f}u"}, rx, y + 0.5)
        sides.append(d.shapes_of(cell, t, "Metal1")[0])
    for ry in (b0 - 2.5, ring_top):
        length = ring_x1 - ring_x0 - 2.0
        cell, t = d.pcell("ptap1", {"w": f"{length:.2f}u", "l": "1u"}, ring_x0 + 1.5, ry)
        m1 = d.shapes_of(cell, t, "Metal1")[0]
        d.rect("Metal1", sides[0].left, m1.bottom, m1.left + 0.5, m1.top)
        d.rect("Metal1", m1.right - 0.5, m1.bottom, sides[1].right, m1.top)
        d.rect("pSD", ring_x0, ry, ring_x1 + 1.06, ry + 1.06)

    # FEEDS
    ports = {}
    trunk_start = {}
    for name, tx, pad_x in (("A", trunk_a, pads["VBA"]), ("B", trunk_b, pads["VBB"])):
        length = "5.6u" if name == "A" else "4.2u"
        cell, t = d.pcell("rppd", {"w": "2u", "l": length}, tx[0] - 0.2, y + 5.0)
        heads = sorted(d.shapes_of(cell, t, "Metal1"), key=lambda b: b.bottom)
        low, high = heads[0], heads[-1]
        d.rect("Metal1", low.left, y + 3.4, low.right, low.top)
        d.via(low.left, y + 3.4, low.right, y + 4.6, "Metal1", "Metal3")
        d.rect("Metal3", pad_x, y, pad_x + PA_PAD, y + 4.6)
        d.rect("Metal1", high.left, high.bottom, high.right, high.top + 1.6)
        d.via(high.left, high.top + 0.3, high.right, high.top + 1.6, "Metal1", "Metal3")
        trunk_start[name] = high.top + 0.3
        ports["VB" + name] = ("Metal3", db.DBox(pad_x, y, pad_x + PA_PAD, y + PA_PAD))

    # COUPLING CAPS
    cap_y = s_spine[1] + 1.0
    plates = _cap_plates(d, x, cap_y)
    for name, tx, plate in (("A", trunk_a, plates[(0, 0)][1]), ("B", trunk_b, plates[(0, 3)][1])):
        d.rect("Metal5", tx[0] - 0.25, plate.bottom - 3.5, tx[1] + 0.25, plate.bottom + 0.5)
        d.via(tx[0] - 0.25, plate.bottom - 3.5, tx[1] + 0.25, plate.bottom - 0.5, "Metal3", "Metal5")
        d.rect("Metal3", tx[0], trunk_start[name], tx[1], plate.bottom - 0.5)

    top = max(p[1].top for p in plates.values()) + 1.2
    first, last = plates[(1, 0)][2], plates[(1, 2)][2]
    d.rect("TopMetal1", first.left, first.top - 1.0, last.right, top)

    ports.update({
        "IN": ("TopMetal1", db.DBox(first.left, first.top - 1.0, last.right, top)),
        "D": ("TopMetal1", db.DBox(teeth_d[0][0], y, teeth_d[-1][1], d_spine_top)),
        "VSS": ("Metal3", db.DBox(x, y, x + width, rail_top)),
        "VSS_TM1_LEFT": ("TopMetal1", db.DBox(arm_left[0], y, arm_left[1], y + PA_RAIL)),
        "VSS_TM1_RIGHT": ("TopMetal1", db.DBox(arm_right[0], y, arm_right[1], y + PA_RAIL)),
        "replica": ("Metal3", db.DBox(pads["replica"], y, pads["replica"] + PA_PAD, y + PA_PAD)),
    })
    return {"bbox": db.DBox(x, y, x + width, top), "ports": ports}


# BPD FLOORPLAN (um, from the group's lower-left corner)
BPD_HEIGHT = 62.0
BPD_RAIL = 6.0              # 60 mA on M1+M2+M3 at 5 mA/um, half to each rail end
BPD_MAIN_X = 121.7          # left edge of the driver ring
BPD_MAIN_W = 189.58
BPD_PITCH = 6.0             # supply columns at 3 + 6k, OUT columns at 6 + 6k
BPD_COLUMN = 2.0            # 28 OUT and 30 VSS columns: 56 um of Metal3, 30 um needed for 60 mA
BPD_NMOS_Y = 7.0
BPD_PMOS1_Y = 15.2
BPD_NTAP_Y = 21.8
BPD_PMOS2_Y = 23.6
BPD_CONTROL_Y = 30.7        # 0.86 um of ThickGateOx space above the XMP2 row
BPD_CONTROL_TAP_Y = 42.0
BPD_TRACK_Y = 44.2
BPD_TRACK_PITCH = 1.2
BPD_TRACK_W = 0.6
BPD_OUT_BUS = (7.0, 14.2)   # TopMetal1, 7.2 um at 15 mA/um
BPD_OUT_PORT_W = 6.0        # TopMetal1 down to the bottom edge, 90 mA
BPD_PAD_W = 2.4
BPD_PAD_CLEAR = 1.2
BPD_STUB = 0.6
BPD_TRACKS = ["SHG", "VBS", "RANGE", "RANGE_B", "PG2F", "VBP", "PG2", "PG1", "IN"]
BPD_PAD_COLUMNS = {"VBP": 9, "VBS": 21, "RANGE": 27, "RANGE_B": 33}
BPD_CONTROL = [
    ("XSLA", "pmosHV", 120, 0.5, 12, {"S": "VDD", "D": "IN", "G": "VBS"}),
    ("XSLB", "pmosHV", 120, 0.5, 12, {"S": "VDD", "D": "IN", "G": "VBS"}),
    ("XSH", "pmosHV", 60, 0.5, 6, {"S": "VDD", "D": "IN", "G": "SHG"}),
    ("XSU", "pmosHV", 2, 0.4, 1, {"S": "VDD", "D": "SHG", "G": "RANGE"}),
    ("XSP", "pmosHV", 2, 0.4, 1, {"S": "VBS", "D": "SHG", "G": "RANGE_B"}),
    ("XPU", "pmosHV", 8, 0.4, 2, {"S": "VDD", "D": "PG2", "G": "RANGE"}),
    ("XTP", "pmosHV", 8, 0.4, 2, {"S": "PG2F", "D": "VBP", "G": "RANGE_B"}),
    ("XSN", "nmosHV", 2, 0.45, 1, {"S": "VBS", "D": "SHG", "G": "RANGE"}),
    ("XTN", "nmosHV", 4, 0.45, 1, {"S": "PG2F", "D": "VBP", "G": "RANGE"}),
    ("XRP1", "rppd", 0.5, 8, 0, {"A": "VBP", "B": "PG1"}),
    ("XRP2", "rppd", 0.5, 10, 0, {"A": "PG2F", "B": "PG2"}),
]
BPD_SIZE = {("pmosHV", 12): 12.1, ("pmosHV", 6): 6.82, ("pmosHV", 1): 2.32,
            ("pmosHV", 2): 3.1, ("nmosHV", 1): 1.67, ("rppd", 0): 0.9}


def bpd(d, x, y):
    width = BPD_MAIN_X + BPD_MAIN_W + 1.0
    top = BPD_HEIGHT
    xm = BPD_MAIN_X

    def rect(layer, x0, y0, x1, y1):
        return d.rect(layer, x + x0, y + y0, x + x1, y + y1)

    def via(x0, y0, x1, y1, bottom, top_metal):
        d.via(x + x0, y + y0, x + x1, y + y1, bottom, top_metal)

    def local(box):
        return db.DBox(box.left - x, box.bottom - y, box.right - x, box.top - y)

    def place(kind, params, x0, y0):
        cell, t = d.pcell(kind, params, x + x0, y + y0)
        return cell, t

    def shapes(cell, t, layer):
        return [local(b) for b in d.shapes_of(cell, t, layer)]

    def mos(kind, w, l, ng, x0, y0):
        m = Mos(d, kind, w, l, ng, x + x0, y + y0)
        m.S, m.D, m.G = local(m.S), local(m.D), local(m.G)
        m.body, m.bbox = local(m.body), local(m.bbox)
        return m

    def bridge(boxes):
        for a, b in zip(boxes, boxes[1:]):
            rect("Metal2", a.right - 0.1, a.bottom, b.left + 0.1, a.top)

    def tap(box, x0, x1):
        via(max(x0, box.left), box.bottom, min(x1, box.right), box.top, "Metal2", "Metal3")

    def ptap_frame(x0, y0, x1, y1):
        t = 1.06
        place("ptap1", {"w": f"{x1 - x0 - 0.06:.2f}u", "l": "1u"}, x0, y0)
        place("ptap1", {"w": f"{x1 - x0 - 0.06:.2f}u", "l": "1u"}, x0, y1 - t)
        side = y1 - y0 - 2 * t - 0.8
        for sx in (x0, x1 - t):
            place("ptap1", {"w": "1u", "l": f"{side - 0.06:.2f}u"}, sx, y0 + t + 0.4)
            rect("Activ", sx + 0.03, y0 + 0.5, sx + t - 0.03, y1 - 0.5)
            rect("pSD", sx, y0 + 0.5, sx + t, y1 - 0.5)
            rect("Metal1", sx + 0.11, y0 + 0.5, sx + t - 0.11, y1 - 0.5)

    ports = {}
    pads = {}

    # CAPACITORS
    cp2_right = xm - 26.3
    cp2_left = cp2_right - 44.2
    cp1_right = cp2_left - 3.0
    cp1_left = cp1_right - 47.2
    cap_top = top - BPD_RAIL - 1.0
    place("cmim", {"w": "46u", "l": "46u"}, cp1_left, cap_top - 47.2)
    place("cmim", {"w": "43u", "l": "43u"}, cp2_left, cap_top - 44.2)
    rect("TopMetal1", cp1_right - 2.0, 30.0, cp2_left + 2.0, 33.0)

    pg1_y = (BPD_PMOS1_Y + 5.89, BPD_PMOS1_Y + 6.19)
    pg2_y = (BPD_PMOS2_Y + 5.89, BPD_PMOS2_Y + 6.19)
    rect("Metal5", cp1_right - 0.5, pg1_y[0] - 0.8, cp1_right + 2.2, pg1_y[1] + 0.8)
    via(cp1_right + 0.4, pg1_y[0] - 0.8, cp1_right + 2.2, pg1_y[1] + 0.8, "Metal2", "Metal5")
    rect("Metal5", cp2_right - 0.5, pg2_y[0] - 0.8, cp2_right + 1.6, pg2_y[1] + 0.8)
    via(cp2_right + 0.2, pg2_y[0] - 0.8, cp2_right + 1.6, pg2_y[1] + 0.8, "Metal2", "Metal5")

    # LEFT CHANNEL
    fb_x = (xm - 24.0, xm - 22.8)
    in_x = (xm - 7.3, xm - 5.3)
    pg1_x = (xm - 4.5, xm - 3.5)
    pg2_x = (xm - 2.7, xm - 1.7)

    # feedback capacitor and resistor
    cf_left = xm - 14.6
    place("cmim", {"w": "6u", "l": "6u"}, cf_left, BPD_NMOS_Y)
    rect("Metal5", cf_left - 1.8, BPD_NMOS_Y, cf_left + 0.5, BPD_NMOS_Y + 1.8)
    via(cf_left - 1.8, BPD_NMOS_Y, cf_left - 0.2, BPD_NMOS_Y + 1.8, "Metal3", "Metal5")
    cell, t = place("rppd", {"w": "2u", "l": "5.2u"}, xm - 21.8, BPD_NMOS_Y)
    heads = sorted(shapes(cell, t, "Metal1"), key=lambda b: b.bottom)
    via(fb_x[0], BPD_NMOS_Y, fb_x[1], BPD_NMOS_Y + 0.8, "Metal1", "Metal3")
    rect("Metal1", fb_x[0], heads[0].bottom, heads[0].right, heads[0].top)
    rect("Metal3", fb_x[0], BPD_NMOS_Y, cf_left - 0.2, BPD_NMOS_Y + 1.0)
    via(xm - 19.0, 11.0, xm - 16.8, 13.4, "Metal1", "TopMetal1")
    rect("Metal1", heads[-1].left, heads[-1].bottom, xm - 18.0, heads[-1].top)
    rect("Metal3", fb_x[0], BPD_NMOS_Y, fb_x[1], top)
    pads["FB"] = (fb_x[0] - 0.6, fb_x[0] - 0.6 + BPD_PAD_W)

    # gate feeds run under XCP2 to the load rows
    rect("Metal2", cp1_right + 0.4, pg1_y[0], xm + 3.5, pg1_y[1])
    rect("Metal2", cp2_right + 0.2, pg2_y[0], xm + 3.5, pg2_y[1])
    via(pg1_x[0], pg1_y[0], pg1_x[1], pg1_y[1], "Metal2", "Metal3")
    via(pg2_x[0], pg2_y[0], pg2_x[1], pg2_y[1], "Metal2", "Metal3")

    # IN from the top plates to the driver gates
    rect("TopMetal1", cp2_right - 2.0, 40.0, in_x[1] + 0.2, 42.5)
    via(in_x[0] - 0.2, 40.0, in_x[1] + 0.2, 42.5, "Metal3", "TopMetal1")
    gate_y = (BPD_NMOS_Y + 4.79, BPD_NMOS_Y + 5.09)
    via(in_x[0], gate_y[0] - 0.5, in_x[1], gate_y[1] + 0.4, "Metal2", "Metal3")
    rect("Metal2", in_x[0], gate_y[0] - 0.5, xm + 2.0, gate_y[1] + 0.4)
    rect("Metal2", xm + 1.0, gate_y[0], xm + 3.2, gate_y[1])
    rect("Metal3", in_x[0], gate_y[0] - 0.5, in_x[1], top)
    pads["IN"] = (in_x[0] - 0.2, in_x[0] - 0.2 + BPD_PAD_W)

    # DRIVER AND MOS LOAD CAPACITOR
    # The cells abut: a gap under 0.86 um between their ThickGateOx fails TGO.e.
    driver = [mos("nmosHV", 100, 0.45, 25, xm + 2.26 + k * 21.59, BPD_NMOS_Y) for k in range(8)]
    load_cap = mos("nmosHV", 40, 0.45, 10, xm + 2.26 + 8 * 21.59, BPD_NMOS_Y)
    bridge([m.S for m in driver] + [load_cap.S])
    bridge([m.D for m in driver])
    bridge([m.G for m in driver])
    # XMC has both straps on VSS, so its drain strap is tied to the source strap
    # here and its OUT column lands on the gate strap instead.
    rect("Metal2", load_cap.S.right - 0.6, load_cap.S.bottom, load_cap.S.right, load_cap.D.top)
    ptap_frame(xm, 4.9, xm + BPD_MAIN_W, 14.36)

    # LOAD PAIR
    row1 = [mos("pmosHV", 50, 0.4, 10, xm + 2.26 + k * 9.34, BPD_PMOS1_Y) for k in range(19)]
    row2 = [mos("pmosHV", 100, 0.4, 20, xm + 2.26 + k * 17.14, BPD_PMOS2_Y) for k in range(8)]
    for row in (row1, row2):
        bridge([m.S for m in row])
        bridge([m.D for m in row])
        bridge([m.G for m in row])
    row1_right = xm + 2.26 + 19 * 9.34
    row2_right = xm + 2.26 + 8 * 17.14
    cell, t = place("ntap1", {"w": f"{row1_right - xm - 2.26 - 0.48:.2f}u", "l": "1u"},
                    xm + 2.26, BPD_NTAP_Y)
    row_tap = max(shapes(cell, t, "Metal1"), key=lambda b: b.area())
    rect("NWell", xm + 2.26, BPD_PMOS1_Y, row1_right, BPD_PMOS2_Y)
    rect("NWell", xm + 2.26, BPD_PMOS2_Y - 0.5, row2_right, BPD_PMOS2_Y + 6.24)

    # CONTROL ROW
    # Every control device sits in a slot between two kept VDD columns. Single
    # and double finger devices carry source and drain out sideways on Metal2.
    stubs = []
    dropped = set(BPD_PAD_COLUMNS.values())
    column = 39
    spans = {"pmosHV": [], "other": []}
    for name, kind, w, l, ng, nets in BPD_CONTROL:
        size = BPD_SIZE[(kind, ng)]
        small = ng <= 2
        left_pad = 2.6 if nets.get("S") == "VDD" else 4.0
        right_pad = 2.2 if small else 0.6
        slots = 1
        while left_pad + size + right_pad > slots * BPD_PITCH:
            slots += 1
        dropped.update(column + 6 * k for k in range(1, slots))
        x0 = xm + column + left_pad
        c0 = xm + column
        if kind == "rppd":
            cell, t = place("rppd", {"w": f"{w:g}u", "l": f"{l:g}u"}, x0, BPD_CONTROL_Y - 0.4)
            heads = sorted(shapes(cell, t, "Metal1"), key=lambda b: b.bottom)
            low, high = heads[0], heads[-1]
            rect("Metal1", low.left - 1.6, low.bottom, low.right, low.top)
            via(low.left - 1.6, low.bottom - 0.25, low.left - 0.8, low.bottom + 0.55, "Metal1", "Metal3")
            stubs.append((nets["A"], low.left - 1.6, low.bottom - 0.25))
            rect("Metal1", high.left, high.bottom, high.right + 1.6, high.top)
            via(high.right + 0.8, high.bottom - 0.25, high.right + 1.6, high.bottom + 0.55, "Metal1", "Metal3")
            stubs.append((nets["B"], high.right + 0.8, high.bottom - 0.25))
            spans["other"].append((x0, x0 + size))
        else:
            m = mos(kind, w, l, ng, x0, BPD_CONTROL_Y)
            spans["pmosHV" if kind == "pmosHV" else "other"].append((x0, x0 + size))
            if nets["S"] == "VDD":
                rect("Metal2", c0, m.S.bottom, m.S.left + 0.2, m.S.top)
                via(c0, m.S.bottom, c0 + BPD_COLUMN, m.S.top, "Metal2", "Metal3")
            else:
                sx = m.S.left - 1.2
                rect("Metal2", sx, m.S.bottom, m.S.left + 0.2, m.S.top)
                via(sx, m.S.bottom, sx + BPD_STUB, m.S.top, "Metal2", "Metal3")
                stubs.append((nets["S"], sx, m.S.bottom))
            if small:
                dx = m.D.right + 0.4
                rect("Metal2", m.D.right - 0.2, m.D.bottom, dx + BPD_STUB, m.D.top)
            else:
                dx = m.D.right - 0.2 - BPD_STUB
            via(dx, m.D.bottom, dx + BPD_STUB, m.D.top, "Metal2", "Metal3")
            stubs.append((nets["D"], dx, m.D.bottom))
            if ng == 1:
                rect("Metal2", m.G.left - 0.3, m.G.bottom, m.G.right + 0.3, m.G.top)
                gx = (m.G.left + m.G.right - BPD_STUB) / 2
            else:
                gx = m.G.left
            via(max(gx, m.G.left), m.G.bottom, min(gx + BPD_STUB, m.G.right), m.G.top, "Metal2", "Metal3")
            stubs.append((nets["G"], gx, m.G.bottom))
        column += slots * 6

    # wells and taps of the control row
    p0 = min(a for a, b in spans["pmosHV"]) - 2.0
    p1 = max(b for a, b in spans["pmosHV"]) + 2.4
    n0 = min(a for a, b in spans["other"]) - 2.0
    cell, t = place("ntap1", {"w": f"{p1 - p0 - 0.48:.2f}u", "l": "1u"}, p0, BPD_CONTROL_TAP_Y)
    control_tap = max(shapes(cell, t, "Metal1"), key=lambda b: b.area())
    rect("NWell", p0, BPD_CONTROL_Y - 0.9, p1, BPD_CONTROL_TAP_Y + 1.48)
    tap_x0 = xm + BPD_MAIN_W - 1.06
    place("ptap1", {"w": f"{tap_x0 - n0 - 0.4:.2f}u", "l": "1u"}, n0, BPD_CONTROL_TAP_Y)
    place("ptap1", {"w": "1u", "l": f"{BPD_CONTROL_TAP_Y - 14.36 - 0.8 - 0.06:.2f}u"},
          tap_x0, 14.36 + 0.4)
    rect("Activ", n0 + 0.5, BPD_CONTROL_TAP_Y + 0.03, xm + BPD_MAIN_W - 0.03, BPD_CONTROL_TAP_Y + 1.03)
    rect("pSD", n0 + 0.5, BPD_CONTROL_TAP_Y, xm + BPD_MAIN_W, BPD_CONTROL_TAP_Y + 1.06)
    rect("Metal1", n0 + 0.5, BPD_CONTROL_TAP_Y + 0.11, xm + BPD_MAIN_W - 0.11, BPD_CONTROL_TAP_Y + 0.95)
    rect("Activ", tap_x0 + 0.03, 13.5, tap_x0 + 1.03, BPD_CONTROL_TAP_Y + 0.5)
    rect("pSD", tap_x0, 13.5, tap_x0 + 1.06, BPD_CONTROL_TAP_Y + 0.5)
    rect("Metal1", tap_x0 + 0.11, 13.5, tap_x0 + 0.95, BPD_CONTROL_TAP_Y + 0.5)

    # SIGNAL TRACKS
    track = {net: BPD_TRACK_Y + i * BPD_TRACK_PITCH for i, net in enumerate(BPD_TRACKS)}
    reach = {net: [] for net in BPD_TRACKS}
    for net, sx, sy in stubs:
        ty = track[net]
        rect("Metal3", sx, sy, sx + BPD_STUB, ty + BPD_TRACK_W)
        via(sx, ty, sx + BPD_STUB, ty + BPD_TRACK_W, "Metal2", "Metal3")
        reach[net] += [sx, sx + BPD_STUB]
    for net, (x0, x1), y0 in (("IN", in_x, None), ("PG1", pg1_x, pg1_y[0]), ("PG2", pg2_x, pg2_y[0])):
        ty = track[net]
        if y0 is not None:
            rect("Metal3", x0, y0, x1, ty + BPD_TRACK_W)
        via(x0, ty, x1, ty + BPD_TRACK_W, "Metal2", "Metal3")
        reach[net] += [x0, x1]
    for net, s in BPD_PAD_COLUMNS.items():
        px = xm + s - 0.2
        ty = track[net]
        rect("Metal3", px, ty, px + BPD_PAD_W, top)
        via(px, ty, px + BPD_PAD_W, ty + BPD_TRACK_W, "Metal2", "Metal3")
        reach[net] += [px, px + BPD_PAD_W]
        pads[net] = (px, px + BPD_PAD_W)
    for net in BPD_TRACKS:
        if reach[net]:
            rect("Metal2", min(reach[net]), track[net], max(reach[net]), track[net] + BPD_TRACK_W)

    # SUPPLY AND OUT COLUMNS
    # The VDD columns are 0.7 um wider than the others because the control
    # slots leave only 13 of them: 35 um of Metal3, 70 mA at 2 mA/um.
    out_top = BPD_OUT_BUS[1]
    for k in range(31):
        s = 3.0 + 6 * k
        c0, c1 = xm + s, xm + s + BPD_COLUMN

        # VSS from the driver sources down into the rail
        if c1 < load_cap.S.right:
            rect("Metal3", c0, 1.0, c1, driver[0].S.top)
            tap(db.DBox(xm + 2.5, driver[0].S.bottom, load_cap.S.right, driver[0].S.top), c0, c1)

        # VDD from the load sources up into the rail
        if s in dropped or c1 > row1_right - 0.7:
            continue
        c0, c1 = c0 - 0.35, c1 + 0.35
        rect("Metal3", c0, row1[0].S.bottom, c1, top - 1.0)
        tap(db.DBox(xm + 2.9, row1[0].S.bottom, row1_right - 0.62, row1[0].S.top), c0, c1)
        via(c0, row_tap.bottom, c1, row_tap.top, "Metal1", "Metal3")
        if c1 < row2_right - 0.7:
            tap(db.DBox(xm + 2.9, row2[0].S.bottom, row2_right - 0.62, row2[0].S.top), c0, c1)
        if p0 < c0 and c1 < p1:
            via(c0, control_tap.bottom, c1, control_tap.top, "Metal1", "Metal3")

    for k in range(30):
        o = 6.0 + 6 * k
        c0, c1 = xm + o, xm + o + BPD_COLUMN
        if c1 < driver[-1].D.right:
            tap(db.DBox(xm + 2.5, driver[0].D.bottom, driver[-1].D.right, driver[0].D.top), c0, c1)
            col_top = row2[0].D.top if c1 < row2_right - 0.7 else row1[0].D.top
            rect("Metal3", c0, driver[0].D.bottom, c1, col_top)
            tap(db.DBox(xm + 2.9, row1[0].D.bottom, row1_right - 0.62, row1[0].D.top), c0, c1)
            if c1 < row2_right - 0.7:
                tap(db.DBox(xm + 2.9, row2[0].D.bottom, row2_right - 0.62, row2[0].D.top), c0, c1)
            via(c0, driver[0].D.bottom, c1, out_top, "Metal3", "TopMetal1")
        elif c0 > load_cap.G.left and c1 < load_cap.G.right:
            tap(load_cap.G, c0, c1)
            via(c0, load_cap.G.bottom, c1, out_top, "Metal3", "TopMetal1")

    # OUT BUS AND PORT
    rect("TopMetal1", xm - 19.0, BPD_OUT_BUS[0], xm + BPD_MAIN_W - 1.0, BPD_OUT_BUS[1])
    out_x = xm + BPD_MAIN_W / 2 - BPD_OUT_PORT_W / 2
    rect("TopMetal1", out_x, 0.0, out_x + BPD_OUT_PORT_W, BPD_OUT_BUS[0] + 1.0)
    ports["OUT"] = ("TopMetal1", db.DBox(x + out_x, y, x + out_x + BPD_OUT_PORT_W, y + BPD_OUT_BUS[0]))

    # RAILS
    via(0.0, 0.0, width, BPD_RAIL, "Metal1", "Metal2")
    via(0.0, 0.0, width, BPD_RAIL, "Metal2", "Metal3")
    via(0.0, top - BPD_RAIL, width, top, "Metal1", "Metal2")
    edges = [0.0]
    for net, (x0, x1) in pads.items():
        rect("Metal3", x0, top - BPD_RAIL, x1, top)
        ports[net] = ("Metal3", db.DBox(x + x0, y + top - BPD_RAIL, x + x1, y + top))
        edges += [x0 - BPD_PAD_CLEAR, x1 + BPD_PAD_CLEAR]
    edges.append(width)
    edges = sorted(edges)
    segments = list(zip(edges[::2], edges[1::2]))
    for a, b in segments:
        via(a, top - BPD_RAIL, b, top, "Metal2", "Metal3")
    a, b = max(segments, key=lambda s: s[1] - s[0])
    ports["VSS"] = ("Metal3", db.DBox(x, y, x + width, y + BPD_RAIL))
    ports["VDD"] = ("Metal3", db.DBox(x + a, y + top - BPD_RAIL, x + b, y + top))
    return {"bbox": db.DBox(x, y, x + width, y + top), "ports": ports}


# BIAS CELL PLACEMENT
RAIL_H = 3.0            # power rails, Metal1 to Metal3
RAIL_END = 0.2
PAD_W = 2.0             # port pads on Metal3
PAD_CLEAR = 1.0         # rail Metal3 kept back from a port pad
WIRE = 0.6              # Metal2 tracks
RISER = 0.8             # Metal3 verticals
TRACK_PITCH = 1.2
PLATE_TAP = 2.4         # TopMetal1 to Metal3 stack beside a MIM
BIAS_H = 82.0           # both bias groups share this height
DIODE_CELL_H = 11.24     # pmosHV 10u/0.5u, one finger
HIGH_CELL_H = 7.99       # pmosHV 108u/1u/16

# The kit's LVS counts a bend as ps + 2w, the rppd model as ps + 2w/1.85, so
# the stripe length puts the schematic's l between the two, within 1 % of each.
SHIFT_D = ("46.245u", {"b": "3", "ps": "0.8u"})   # 192 um
SHIFT_M = ("65.83u", {"b": "1", "ps": "0.8u"})    # 134 um


def rail(d, x0, x1, y0, gaps=()):
    """Power rail with Metal3 broken at each gap; returns the Metal3 pieces.
    Cuts stay RAIL_END clear of the group's sides, so that the rails of two
    abutting groups merge without a via spacing error."""
    d.rect("Metal1", x0, y0, x1, y0 + RAIL_H)
    d.via(x0 + RAIL_END, y0, x1 - RAIL_END, y0 + RAIL_H, "Metal1", "Metal2")
    edges = [x0] + [v for gap in sorted(gaps) for v in gap] + [x1]
    pieces = []
    for k in range(0, len(edges), 2):
        if edges[k + 1] - edges[k] > 1.0:
            d.rect("Metal2", edges[k], y0, edges[k + 1], y0 + RAIL_H)
            d.rect("Metal3", edges[k], y0, edges[k + 1], y0 + RAIL_H)
            d.via(max(edges[k], x0 + RAIL_END), y0, min(edges[k + 1], x1 - RAIL_END), y0 + RAIL_H, "Metal2", "Metal3")
            pieces.append(db.DBox(edges[k], y0, edges[k + 1], y0 + RAIL_H))
    d.rect("Metal2", x0, y0, x1, y0 + RAIL_H)
    return pieces


def pad_gap(pad):
    return (pad.left - PAD_CLEAR, pad.right + PAD_CLEAR)


def hwire(d, layer, x0, x1, yc, w=WIRE):
    return d.rect(layer, x0, yc - w / 2, x1, yc + w / 2)


def vwire(d, layer, xc, y0, y1, w=RISER):
    return d.rect(layer, xc - w / 2, y0, xc + w / 2, y1)


def drop(d, xc, yc, bottom="Metal2", top="Metal3", w=RISER, h=WIRE):
    d.via(xc - w / 2, yc - h / 2, xc + w / 2, yc + h / 2, bottom, top)


def strap_riser(d, strap, xc, y1, w=RISER):
    """Metal3 from a Metal2 strap to y1, with a via on the strap."""
    box = d.rect("Metal3", xc - w / 2, min(strap.bottom, y1), xc + w / 2, max(strap.top, y1))
    d.via(xc - w / 2, strap.bottom, xc + w / 2, strap.top, "Metal2", "Metal3")
    return box


def source_drop(d, m, rail_top):
    """NMOS source strap straight down to the VSS rail on Metal2."""
    d.rect("Metal2", m.S.left, rail_top - 0.5, m.S.right, m.S.top)


def head_drop(d, head, yc):
    """Resistor head down or up on Metal1 to a via onto Metal2 at yc."""
    d.rect("Metal1", head.left, min(head.bottom, yc - WIRE / 2), head.right, max(head.top, yc + WIRE / 2))
    d.via(head.left, yc - WIRE / 2, head.right, yc + WIRE / 2, "Metal1", "Metal2")


def rppd(d, l, x, y, bends=None, rot=0):
    params = {"w": "1u", "l": l}
    if bends:
        params.update(bends)
    cell, t = d.pcell("rppd", params, x, y, rot)
    heads = sorted(d.shapes_of(cell, t, "Metal1"), key=lambda b: (b.bottom, b.left))
    return cell.dbbox().transformed(t), heads


def cmim(d, side, x, y):
    cell, t = d.pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, y)
    plate = d.shapes_of(cell, t, "TopMetal1")[0]
    return cell.dbbox().transformed(t), plate


def plate_tap(d, x0, y0, tab_x):
    """Top plate out on a TopMetal1 tab to a stack down to Metal3 at x0, y0."""
    x1, y1 = x0 + PLATE_TAP, y0 + PLATE_TAP
    d.via(x0, y0, x1, y1, "Metal3", "TopMetal1")
    d.rect("TopMetal1", min(x0, tab_x), y0, max(x1, tab_x), y1)
    return db.DBox(x0, y0, x1, y1)


def gate_tab(d, gate, lane_x):
    """Gate strap out sideways on Metal2 to a landing on a Metal3 lane.
    The landing grows upwards only, to keep clear of the source strap."""
    d.rect("Metal2", min(gate.left, lane_x - RISER / 2), gate.bottom, max(gate.right, lane_x + RISER / 2), gate.top)
    d.rect("Metal2", lane_x - RISER / 2, gate.bottom, lane_x + RISER / 2, gate.bottom + WIRE)


def ptap_row(d, x0, x1, y0):
    d.pcell("ptap1", {"w": f"{x1 - x0:g}u", "l": "1u"}, x0, y0 + 1.0)


def ntap_row(d, x0, x1, y0):
    """Returns the ntap's NWell box; the tap sits in the middle of a rail."""
    cell, t = d.pcell("ntap1", {"w": f"{x1 - x0:g}u", "l": "1u"}, x0, y0 + RAIL_H / 2 - 0.74)
    return max(d.shapes_of(cell, t, "NWell"), key=lambda b: b.area())


def pmos_sources_up(d, m, rail_y, xs):
    for xc in xs:
        strap_riser(d, m.S, xc, rail_y + 0.5)


class Channel:
    """Metal2 tracks, one per net, with the Metal3 risers that land on them."""

    def __init__(self, d, y0, nets):
        self.d = d
        self.y = {net: y0 + k * TRACK_PITCH for k, net in enumerate(nets)}
        self.top = y0 + (len(nets) - 1) * TRACK_PITCH + WIRE / 2
        self.span = {}
        self.metal3 = []

    def reach(self, net, x0, x1):
        lo, hi = self.span.get(net, (x0, x1))
        self.span[net] = (min(lo, x0), max(hi, x1))

    def note(self, net, box):
        self.metal3.append((net, box))
        return box

    def riser(self, net, strap, xc, w=RISER):
        y = self.y[net]
        box = self.d.rect("Metal3", xc - w / 2, min(strap.bottom, y - WIRE / 2), xc + w / 2, max(strap.top, y + WIRE / 2))
        self.d.via(xc - w / 2, strap.bottom, xc + w / 2, strap.top, "Metal2", "Metal3")
        self.d.via(xc - w / 2, y - WIRE / 2, xc + w / 2, y + WIRE / 2, "Metal2", "Metal3")
        self.reach(net, xc - w / 2, xc + w / 2)
        return self.note(net, box)

    def column(self, net, xc, y1, w=RISER):
        """Metal3 from the net's track to y1, for pads and stacks."""
        y = self.y[net]
        box = self.d.rect("Metal3", xc - w / 2, min(y - WIRE / 2, y1), xc + w / 2, max(y + WIRE / 2, y1))
        self.d.via(xc - w / 2, y - WIRE / 2, xc + w / 2, y + WIRE / 2, "Metal2", "Metal3")
        self.reach(net, xc - w / 2, xc + w / 2)
        return self.note(net, box)

    def head(self, net, head, xc, w=WIRE):
        """Resistor head out to xc on Metal1, then down to the net's track."""
        y = self.y[net]
        self.d.rect("Metal1", min(head.left, xc - w / 2), head.bottom, max(head.right, xc + w / 2), head.top)
        self.d.rect("Metal1", xc - w / 2, y - WIRE / 2, xc + w / 2, head.top)
        self.d.via(xc - w / 2, y - WIRE / 2, xc + w / 2, y + WIRE / 2, "Metal1", "Metal2")
        self.reach(net, xc - w / 2, xc + w / 2)

    def wires(self):
        for net, (x0, x1) in self.span.items():
            hwire(self.d, "Metal2", x0, x1, self.y[net])
        clash = [(a, b) for i, a in enumerate(self.metal3) for b in self.metal3[i + 1:]
                 if a[0] != b[0] and a[1].enlarged(0.21, 0.21).overlaps(b[1])]
        if clash:
            raise LayoutError("Metal3 clash: " + "; ".join(f"{a[0]} {a[1]} / {b[0]} {b[1]}" for a, b in clash))


def side(d, strap, xc, w=RISER):
    """Strap pulled out sideways on Metal2; returns the landing at xc."""
    d.rect("Metal2", min(strap.left, xc - w / 2), strap.bottom, max(strap.right, xc + w / 2), strap.top)
    return db.DBox(xc - w / 2, strap.bottom, xc + w / 2, strap.top)


def along(strap, fraction):
    return strap.left + RISER / 2 + fraction * (strap.width() - RISER)


# BIAS_D
def bias_d(d, x, y):
    width = 115.5
    top = y + BIAS_H
    track = [y + 15.6 + k * TRACK_PITCH for k in range(4)]   # IREF_D and VBS, gate, drain, VBP

    # nmos mirror row
    row_y = y + RAIL_H + 0.6
    xin = Mos(d, "nmosHV", 200, 2, 20, x + 1.0, row_y)
    xsink = Mos(d, "nmosHV", 10, 2, 1, xin.bbox.right, row_y)
    xsink_shift = Mos(d, "nmosHV", 20, 2, 2, xsink.bbox.right, row_y)
    xout = Mos(d, "nmosHV", 190, 2, 19, xsink_shift.bbox.right, row_y)
    mirror = (xin, xsink, xsink_shift, xout)
    d.rect("Metal2", xin.G.left, xin.G.bottom, xout.G.right, xin.G.top)
    for m in mirror:
        source_drop(d, m, y + RAIL_H)
    ptap_row(d, x + 0.5, x + width - 0.5, y)

    # ports on the rails
    iref = db.DBox(x + 1.0, top - RAIL_H, x + 1.0 + PAD_W, top)
    vbs_x = (xsink_shift.body.left + xsink_shift.body.right) / 2
    vbs = db.DBox(vbs_x - PAD_W / 2, y, vbs_x + PAD_W / 2, y + RAIL_H)
    vbp = db.DBox(x + width - 1.0 - PAD_W, y, x + width - 1.0, y + RAIL_H)
    vss = rail(d, x, x + width, y, [pad_gap(vbs), pad_gap(vbp)])
    vdd = rail(d, x, x + width, top - RAIL_H, [pad_gap(iref)])

    # input mirror diode
    iref_x = (iref.left + iref.right) / 2
    d.rect("Metal3", iref.left, track[0] - WIRE / 2, iref.right, top)
    ties = [xin.body.left + 4.0 + k * 10.5 for k in range(5)]
    for xc in ties:
        strap_riser(d, xin.D, xc, track[0] + WIRE / 2)
        drop(d, xc, (xin.G.bottom + xin.G.top) / 2, h=xin.G.height())
        drop(d, xc, track[0])
    hwire(d, "Metal2", iref.left, ties[-1] + RISER / 2, track[0])
    drop(d, iref_x, track[0], w=PAD_W)

    # drains into the channel
    sink_x = (xsink.body.left + xsink.body.right) / 2
    strap_riser(d, xsink.D, sink_x, track[1] + WIRE / 2)
    drop(d, sink_x, track[1])
    d.rect("Metal3", vbs.left, y, vbs.right, track[0] + WIRE / 2)
    d.via(vbs.left, xsink_shift.D.bottom, vbs.right, xsink_shift.D.top, "Metal2", "Metal3")
    drop(d, vbs_x, track[0], w=PAD_W)
    outs = [xout.body.left + 6.0 + k * 8.0 for k in range(5)]
    for xc in outs:
        strap_riser(d, xout.D, xc, track[2] + WIRE / 2)
        drop(d, xc, track[2])

    # capacitors
    band_y = track[3] + WIRE / 2 + 0.8
    cap_box, cap_plate = cmim(d, 52, x + 3.5, band_y)
    lane1 = cap_box.right + 1.7
    shift_box, shift_plate = cmim(d, 36, lane1 + PLATE_TAP + 2.2, band_y)
    vbs_lane = lane1 + PLATE_TAP + 1.0

    # vbp tap and vbs tap in the lane between the plates
    vbp_tap = plate_tap(d, lane1, band_y + 1.5, cap_plate.right - 1.0)
    d.rect("Metal3", vbp_tap.left, track[3] - WIRE / 2, vbp_tap.right, vbp_tap.bottom + 0.1)
    drop(d, vbp_tap.left + PLATE_TAP / 2, track[3], w=PLATE_TAP)
    vbs_tap = plate_tap(d, lane1, shift_box.top - 5.0, shift_plate.left + 1.0)
    d.rect("Metal3", vbs_tap.left, vbs_tap.bottom, vbs_lane + RISER / 2, vbs_tap.bottom + 1.0)
    hwire(d, "Metal2", vbs.left, vbs_lane + RISER / 2, track[0])
    drop(d, vbs_lane, track[0])

    # bottom plates up to the VDD rail
    for box in (cap_box, shift_box):
        ext = db.DBox(box.left + 6.0, box.top - 1.0, box.right - 6.0, top - 0.3)
        d.rect("Metal5", ext.left, ext.bottom, ext.right, ext.top)
        d.via(ext.left, top - RAIL_H + 0.3, ext.right, top - 0.3, "Metal3", "Metal5")

    # pmos row over the level-shift capacitor
    lane2 = shift_box.right + 0.4
    drain_lane, gate_lane = lane2 + RISER / 2, lane2 + RISER * 1.5 + 0.6
    pmos_y = top - RAIL_H - 0.8 - DIODE_CELL_H
    xshift_diode = Mos(d, "pmosHV", 10, 0.5, 1, shift_box.left + 2.0, pmos_y, flip_sd=True)
    xrep = Mos(d, "pmosHV", 20, 0.4, 4, shift_box.right - 6.0, pmos_y, flip_sd=True)
    tap_well = ntap_row(d, shift_box.left + 0.5, shift_box.right - 0.5, top - RAIL_H)
    d.rect("NWell", shift_box.left, pmos_y, shift_box.right, tap_well.top)
    pmos_sources_up(d, xshift_diode, top - RAIL_H, [(xshift_diode.S.left + xshift_diode.S.right) / 2])
    pmos_sources_up(d, xrep, top - RAIL_H, [xrep.S.left + 1.0, xrep.S.right - 1.0])

    # level-shift diode
    d.rect("Metal2", vbs_lane - RISER / 2, xshift_diode.D.bottom, xshift_diode.D.right, xshift_diode.D.top)
    gate_tab(d, xshift_diode.G, vbs_lane)
    vwire(d, "Metal3", vbs_lane, track[0] - WIRE / 2, xshift_diode.G.bottom + WIRE)
    drop(d, vbs_lane, (xshift_diode.D.bottom + xshift_diode.D.top) / 2)
    drop(d, vbs_lane, xshift_diode.G.bottom + WIRE / 2)

    # replica and its lanes
    d.rect("Metal2", xrep.D.left, xrep.D.bottom, drain_lane + RISER / 2, xrep.D.top)
    gate_tab(d, xrep.G, gate_lane)
    vwire(d, "Metal3", drain_lane, track[2] - WIRE / 2, xrep.D.top)
    vwire(d, "Metal3", gate_lane, track[1] - WIRE / 2, xrep.G.bottom + WIRE)
    drop(d, drain_lane, track[2])
    drop(d, drain_lane, (xrep.D.bottom + xrep.D.top) / 2)
    drop(d, gate_lane, track[1])
    drop(d, gate_lane, xrep.G.bottom + WIRE / 2)

    # resistors
    shift_bb, shift_heads = rppd(d, SHIFT_D[0], gate_lane + 1.2, band_y, SHIFT_D[1])
    _, filter_heads = rppd(d, "7.7u", shift_bb.right + 0.6, band_y)
    head_drop(d, shift_heads[0], track[2])
    head_drop(d, shift_heads[1], track[1])
    head_drop(d, filter_heads[0], track[1])

    # vbp line down the right edge
    vbp_x = (vbp.left + vbp.right) / 2
    head = filter_heads[1]
    d.rect("Metal1", head.left, head.bottom, head.right, head.top + 0.7)
    d.via(head.left, head.top - 0.3, head.right, head.top + 0.7, "Metal1", "Metal3")
    d.rect("Metal3", head.left, head.top - 0.3, vbp.right, head.top + 0.7)
    d.rect("Metal3", vbp.left, y, vbp.right, head.top + 0.7)
    hwire(d, "Metal2", vbp_tap.left, vbp.right, track[3])
    drop(d, vbp_x, track[3], w=PAD_W)

    # wires along the channel
    hwire(d, "Metal2", sink_x - RISER / 2, filter_heads[0].right, track[1])
    hwire(d, "Metal2", outs[0] - RISER / 2, shift_heads[0].right, track[2])

    return {
        "bbox": db.DBox(x, y, x + width, top),
        "ports": {
            "IREF_D": ("Metal3", iref),
            "VBP": ("Metal3", vbp),
            "VBS": ("Metal3", vbs),
            "VDD": ("Metal3", max(vdd, key=lambda b: b.width())),
            "VSS": ("Metal3", max(vss, key=lambda b: b.width())),
        },
    }


# BIAS_M
def bias_m(d, x, y):
    width = 155.5
    top = y + BIAS_H
    rail_y = top - RAIL_H
    ch = Channel(d, y + 15.6, ["IREF_M", "diode_drain", "mirror_gate", "high_gate", "RANGE",
                               "RANGE_B", "replica", "vbb_feed", "VBB"])
    middle_y = ch.top + 0.8

    # nmos mirror row
    row_y = y + RAIL_H + 0.6
    xin = Mos(d, "nmosHV", 200, 2, 20, x + 1.0, row_y)
    xout = Mos(d, "nmosHV", 90, 2, 9, xin.bbox.right, row_y)
    xsink = Mos(d, "nmosHV", 10, 2, 1, xout.bbox.right, row_y)
    d.rect("Metal2", xin.G.left, xin.G.bottom, xsink.G.right, xin.G.top)
    for m in (xin, xout, xsink):
        source_drop(d, m, y + RAIL_H)
    ptap_row(d, x + 0.5, x + width - 0.5, y)

    # range switches and inverter
    xpass_n = Mos(d, "nmosHV", 2, 0.45, 1, x + 100.5, row_y)
    xinv_n = Mos(d, "nmosHV", 6, 0.45, 1, x + 105.0, row_y)
    xgate_n = Mos(d, "nmosHV", 10, 0.45, 2, x + 109.5, row_y)
    xpulldown = Mos(d, "nmosHV", 10, 0.45, 2, x + 115.0, row_y)
    for m in (xinv_n, xpulldown):
        source_drop(d, m, y + RAIL_H)

    # ports
    iref = db.DBox(x + 1.0, rail_y, x + 1.0 + PAD_W, top)
    range_x = x + 98.0
    range_pad = db.DBox(range_x - PAD_W / 2, rail_y, range_x + PAD_W / 2, top)
    vba_x = x + 94.9
    vba = db.DBox(vba_x - PAD_W / 2, y, vba_x + PAD_W / 2, y + RAIL_H)
    replica = db.DBox(x + 119.0, y, x + 119.0 + PAD_W, y + RAIL_H)
    range_b = db.DBox(x + 130.0, y, x + 130.0 + PAD_W, y + RAIL_H)
    vbb_x = x + 152.9
    vbb = db.DBox(vbb_x - PAD_W / 2, y, vbb_x + PAD_W / 2, y + RAIL_H)
    vss = rail(d, x, x + width, y, [pad_gap(p) for p in (vba, replica, range_b, vbb)])
    vdd = rail(d, x, x + width, rail_y, [pad_gap(iref), pad_gap(range_pad)])

    # input mirror diode
    ch.note("IREF_M", d.rect("Metal3", iref.left, ch.y["IREF_M"] - WIRE / 2, iref.right, top))
    ch.reach("IREF_M", iref.left, iref.right)
    d.via(iref.left, ch.y["IREF_M"] - WIRE / 2, iref.right, ch.y["IREF_M"] + WIRE / 2, "Metal2", "Metal3")
    for k in range(5):
        xc = xin.body.left + 4.0 + k * 10.5
        ch.riser("IREF_M", xin.D, xc)
        drop(d, xc, (xin.G.bottom + xin.G.top) / 2, h=xin.G.height())

    # mirror outputs
    for fraction in (0.15, 0.5, 0.85):
        ch.riser("diode_drain", xout.D, along(xout.D, fraction))
    ch.riser("mirror_gate", xsink.D, (xsink.D.left + xsink.D.right) / 2)

    # switch and inverter terminals
    ch.riser("mirror_gate", side(d, xpass_n.S, xpass_n.S.left - 1.0), xpass_n.S.left - 1.0)
    ch.riser("RANGE", xpass_n.G, (xpass_n.G.left + xpass_n.G.right) / 2)
    ch.riser("high_gate", side(d, xpass_n.D, xpass_n.D.right + 1.0), xpass_n.D.right + 1.0)
    ch.riser("RANGE", side(d, xinv_n.G, xinv_n.S.left - 1.0), xinv_n.S.left - 1.0)
    ch.riser("RANGE_B", xinv_n.D, (xinv_n.D.left + xinv_n.D.right) / 2)
    ch.riser("replica", side(d, xgate_n.S, xgate_n.S.left - 1.0), xgate_n.S.left - 1.0)
    ch.riser("vbb_feed", xgate_n.D, (xgate_n.D.left + xgate_n.D.right) / 2)
    ch.riser("RANGE", side(d, xgate_n.G, xgate_n.D.right + 1.0), xgate_n.D.right + 1.0)
    ch.riser("VBB", xpulldown.D, (xpulldown.D.left + xpulldown.D.right) / 2)
    ch.riser("RANGE_B", side(d, xpulldown.G, xpulldown.D.right + 1.0), xpulldown.D.right + 1.0)

    # pmos mirror row
    pmos_y = rail_y - 0.8 - HIGH_CELL_H
    xlow = Mos(d, "pmosHV", 52, 1, 16, x + 5.0, pmos_y, flip_sd=True)
    xdiode = Mos(d, "pmosHV", 80, 1, 16, xlow.bbox.right, pmos_y, flip_sd=True)
    xhigh = Mos(d, "pmosHV", 108, 1, 16, xdiode.bbox.right, pmos_y, flip_sd=True)
    for m in (xlow, xdiode, xhigh):
        for fraction in (0.05, 0.5, 0.95):
            ch.note("VDD", strap_riser(d, m.S, along(m.S, fraction), rail_y + 0.5))
    low_gate = ch.riser("mirror_gate", xlow.G, along(xlow.G, 0.7))
    ch.riser("replica", xlow.D, along(xlow.D, 0.3))
    diode_drain = ch.riser("diode_drain", xdiode.D, along(xdiode.D, 0.3))
    ch.riser("mirror_gate", xdiode.G, along(xdiode.G, 0.7))
    ch.riser("replica", xhigh.D, along(xhigh.D, 0.3))
    ch.riser("high_gate", xhigh.G, along(xhigh.G, 0.7))

    # range switches on the pmos side
    xpass_p = Mos(d, "pmosHV", 2, 0.4, 1, x + 79.0, pmos_y)
    xpullup = Mos(d, "pmosHV", 2, 0.4, 1, x + 84.5, pmos_y, flip_sd=True)
    xinv_p = Mos(d, "pmosHV", 12, 0.4, 2, x + 90.0, pmos_y, flip_sd=True)
    ch.riser("mirror_gate", side(d, xpass_p.S, xpass_p.S.left - 1.0), xpass_p.S.left - 1.0)
    ch.riser("RANGE_B", xpass_p.G, (xpass_p.G.left + xpass_p.G.right) / 2)
    ch.riser("high_gate", side(d, xpass_p.D, xpass_p.D.right + 1.0), xpass_p.D.right + 1.0)
    pull_source = side(d, xpullup.S, xpullup.S.left - 1.0)
    ch.note("VDD", strap_riser(d, pull_source, xpullup.S.left - 1.0, rail_y + 0.5))
    ch.riser("RANGE", xpullup.G, (xpullup.G.left + xpullup.G.right) / 2)
    ch.riser("high_gate", side(d, xpullup.D, xpullup.D.right + 1.0), xpullup.D.right + 1.0)
    inv_source = side(d, xinv_p.S, xinv_p.S.left - 1.0)
    ch.note("VDD", strap_riser(d, inv_source, xinv_p.S.left - 1.0, rail_y + 0.5))
    ch.riser("RANGE_B", xinv_p.D, (xinv_p.D.left + xinv_p.D.right) / 2)
    ch.riser("RANGE", side(d, xinv_p.G, range_x), range_x)
    ch.note("RANGE", d.rect("Metal3", range_pad.left, xinv_p.G.bottom, range_pad.right, top))
    tap_well = ntap_row(d, xlow.bbox.left + 0.5, xinv_p.bbox.right - 0.5, rail_y)
    d.rect("NWell", xlow.bbox.left, pmos_y, xinv_p.bbox.right, tap_well.top)

    # replica well switch
    # Xgate_p has its own NWell island, tapped to replica rather than VDD.
    gate_p_y = middle_y + 2.0
    xgate_p = Mos(d, "pmosHV", 80, 0.4, 8, x + 121.0, gate_p_y)
    cell, t = d.pcell("ntap1", {"w": "6u", "l": "1u"}, xgate_p.body.left, middle_y)
    well_tap = d.shapes_of(cell, t, "Metal1")[0]
    island = max(d.shapes_of(cell, t, "NWell"), key=lambda b: b.area())
    d.rect("NWell", min(island.left, xgate_p.bbox.left), island.bottom,
           max(island.right, xgate_p.bbox.right), xgate_p.bbox.top)
    tie_x = along(xgate_p.S, 0.05)
    ch.riser("replica", xgate_p.S, tie_x)
    d.via(tie_x - RISER / 2, well_tap.bottom, tie_x + RISER / 2, well_tap.top, "Metal1", "Metal3")
    ch.riser("vbb_feed", xgate_p.D, along(xgate_p.D, 0.5))
    ch.riser("RANGE_B", xgate_p.G, along(xgate_p.G, 0.95))

    # level-shift resistor
    shift_bb, shift_heads = rppd(d, SHIFT_M[0], x + 6.0, middle_y, SHIFT_M[1], rot=90)
    lower, upper = sorted(shift_heads, key=lambda b: b.bottom)
    ch.head("mirror_gate", lower, shift_bb.right + 0.6)
    ch.head("diode_drain", upper, shift_bb.right + 1.8)

    # capacitors
    # The plates sit over the channel and the middle wiring, which the kit
    # allows. Only bias nets run under Xbypass, whose Metal5 plate is mirror_gate.
    bypass_box, bypass_plate = cmim(d, 36, x + 1.0, y + 15.5)
    cap_a_box, cap_a_plate = cmim(d, 52, bypass_box.right + 1.3, y + 15.5)
    cap_b_box, cap_b_plate = cmim(d, 52, cap_a_box.right + 4.8, y + 15.5)

    # bypass plates onto the pmos mirror risers
    stack_y = bypass_box.top + 0.9
    gate_x = (low_gate.left + low_gate.right) / 2
    d.rect("Metal5", gate_x - PLATE_TAP / 2, bypass_box.top - 0.6, gate_x + PLATE_TAP / 2, stack_y + PLATE_TAP)
    d.via(gate_x - PLATE_TAP / 2, stack_y, gate_x + PLATE_TAP / 2, stack_y + PLATE_TAP, "Metal3", "Metal5")
    drain_x = (diode_drain.left + diode_drain.right) / 2
    plate_tap(d, drain_x - PLATE_TAP / 2, stack_y, drain_x)
    d.rect("TopMetal1", drain_x - PLATE_TAP / 2, bypass_plate.top - 1.0, drain_x + PLATE_TAP / 2, stack_y)

    # vba and vbb lines
    tap_y = y + 30.0
    vba_line = ch.note("VBA", d.rect("Metal3", vba.left, y, vba.right, tap_y + PLATE_TAP + 4.0))
    plate_tap(d, vba_x - PLATE_TAP / 2, tap_y, cap_a_plate.right - 1.0)
    ch.column("VBB", vbb_x, y, w=PAD_W)
    ch.note("VBB", d.rect("Metal3", vbb.left, y, vbb.right, tap_y + PLATE_TAP + 4.0))
    plate_tap(d, vbb_x - PLATE_TAP / 2, tap_y, cap_b_plate.right - 1.0)

    # filters
    _, filter_a = rppd(d, "7.7u", x + 100.0, middle_y + 0.8)
    _, filter_b = rppd(d, "7.7u", x + 140.0, middle_y + 0.8)
    ch.head("replica", filter_a[0], (filter_a[0].left + filter_a[0].right) / 2)
    ch.head("vbb_feed", filter_b[0], (filter_b[0].left + filter_b[0].right) / 2)
    for head, line in ((filter_a[1], vba_line), (filter_b[1], vbb)):
        d.rect("Metal1", head.left, head.bottom, head.right, head.top + 0.6)
        d.via(head.left, head.top, head.right, head.top + 0.6, "Metal1", "Metal2")
        d.rect("Metal2", min(head.left, line.left), head.top, max(head.right, line.right), head.top + 0.6)
        d.via(line.left, head.top, line.right, head.top + 0.6, "Metal2", "Metal3")

    # bottom plates of the line capacitors to VSS
    d.rect("Metal5", cap_a_box.right - 1.0, cap_a_box.top - 3.0, cap_b_box.left + 1.0, cap_a_box.top)
    d.rect("Metal5", x + 134.0, y + 0.3, x + 148.0, cap_b_box.bottom + 1.0)
    d.via(x + 134.0, y + 0.3, x + 148.0, y + RAIL_H - 0.3, "Metal3", "Metal5")

    # ports to the bottom edge
    ch.column("replica", (replica.left + replica.right) / 2, y, w=PAD_W)
    ch.column("RANGE_B", (range_b.left + range_b.right) / 2, y, w=PAD_W)
    ch.wires()

    return {
        "bbox": db.DBox(x, y, x + width, top),
        "ports": {
            "IREF_M": ("Metal3", iref),
            "RANGE": ("Metal3", range_pad),
            "RANGE_B": ("Metal3", range_b),
            "VBA": ("Metal3", vba),
            "VBB": ("Metal3", vbb),
            "replica": ("Metal3", replica),
            "VDD": ("Metal3", max(vdd, key=lambda b: b.width())),
            "VSS": ("Metal3", max(vss, key=lambda b: b.width())),
        },
    }


# CORE FLOORPLAN (um)
# pa_main at the bottom with its caps on top, the driver right above the caps,
# both bias cells on top. Signals between the groups run in the channel
# between the driver and the bias cells, bias lines for the array down the left
# side and under it. VSS comes down the left side, VDD down the right side.
WIRE_W = 1.0                # Metal3 and Metal4 signal wires
TRACK = 2.5
PA_AT = (0.0, 0.0)
BPD_AT = (-5.0, 211.7)      # OUT lands on the caps' top plates
CHANNEL_Y = 276.7           # first track above the driver's top pads
BIAS_Y = 300.0
TOP_TRACK_Y = 385.0
CORE_TOP = 388.0
CORE_BOTTOM = -12.5
CORE_LEFT = -44.0
VSS_TRUNK = (-26.0, -8.0)   # Metal3 and Metal5
VDD_TRUNK = (290.0, 302.0)  # Metal3 to Metal5
LEFT_LANES = {"RANGE": -30.0, "VBA": -33.0, "VBB": -36.0, "replica": -39.0}
UNDER_TRACKS = {"VBA": -4.0, "replica": -7.0, "VBB": -10.0}
MID_TRACKS = ["VBP", "VBS", "RANGE_B", "RANGE", "VBA", "VBB", "replica", "IN", "FB"]

# Trunk currents: the driver's 60 mA design current at the LEF's 2 mA/um on
# Metal3 plus Metal5 needs 15 um for VSS; three layers need 10 um for VDD.


def run(d, points):
    """A wire along points: vertical legs on Metal3, horizontal on Metal4."""
    h = WIRE_W / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 == x1:
            d.rect("Metal3", x0 - h, min(y0, y1) - h, x0 + h, max(y0, y1) + h)
        else:
            d.rect("Metal4", min(x0, x1) - h, y0 - h, max(x0, x1) + h, y0 + h)
    for x, y in points[1:-1]:
        d.via(x - h, y - h, x + h, y + h, "Metal3", "Metal4")


def centre_x(port):
    return port[1].center().x


def trunks(d, groups):
    pa, bpd, bias = groups["pa_main"], groups["bpd"], groups["bias_d"]
    x0, x1 = VSS_TRUNK
    top = bias["bbox"].bottom + RAIL_H
    d.rect("Metal3", x0, 0, x1, top)
    d.rect("Metal5", x0, 0, x1, top)
    # stubs end at each group's left edge, short of its first pad gap
    for group in (pa, bpd, bias):
        y0 = group["ports"]["VSS"][1].bottom
        d.rect("Metal3", x1 - 0.5, y0, group["bbox"].left + 0.5, y0 + RAIL_H)
        d.via(x0, y0, x1, y0 + RAIL_H, "Metal3", "Metal5")

    x0, x1 = VDD_TRUNK
    low = bpd["ports"]["VDD"][1]
    high = groups["bias_m"]["ports"]["VDD"][1]
    edge = groups["bias_m"]["bbox"].right
    d.via(x0, low.bottom, x1, CORE_TOP, "Metal3", "Metal5")
    d.rect("Metal3", edge - 0.5, high.bottom, x0 + 0.5, high.top)
    return db.DBox(x0, high.top, x1, CORE_TOP)


def channel(d, groups):
    """Bias lines and RANGE between the bias cells, the driver and the array."""
    pa, bpd = groups["pa_main"]["ports"], groups["bpd"]["ports"]
    bias = dict(groups["bias_d"]["ports"])
    bias.update(groups["bias_m"]["ports"])
    track = {net: CHANNEL_Y + k * TRACK for k, net in enumerate(MID_TRACKS)}
    up = bpd["VBP"][1].top
    down = bias["VBP"][1].bottom

    for net in ("VBP", "VBS", "RANGE_B"):
        y = track[net]
        run(d, [(centre_x(bias[net]), down), (centre_x(bias[net]), y),
                (centre_x(bpd[net]), y), (centre_x(bpd[net]), up)])

    for net in ("VBA", "VBB", "replica"):
        lane, pad = LEFT_LANES[net], pa[net][1]
        run(d, [(centre_x(bias[net]), down), (centre_x(bias[net]), track[net]),
                (lane, track[net]), (lane, UNDER_TRACKS[net]),
                (pad.center().x, UNDER_TRACKS[net]), (pad.center().x, pad.top)])

    pad = bias["RANGE"][1]
    lane = LEFT_LANES["RANGE"]
    run(d, [(pad.center().x, pad.bottom), (pad.center().x, TOP_TRACK_Y), (lane, TOP_TRACK_Y),
            (lane, track["RANGE"]), (centre_x(bpd["RANGE"]), track["RANGE"]),
            (centre_x(bpd["RANGE"]), up)])

    pins = {}
    for net in ("IN", "FB"):
        y = track[net]
        run(d, [(centre_x(bpd[net]), up), (centre_x(bpd[net]), y), (CORE_LEFT + 1.0, y)])
        pins[net] = d.rect("Metal3", CORE_LEFT, y - 1.0, CORE_LEFT + 2.0, y + 1.0)
        d.via(CORE_LEFT, y - 1.0, CORE_LEFT + 2.0, y + 1.0, "Metal3", "Metal4")
    return pins


def core(d):
    groups = {
        "pa_main": pa_main(d, *PA_AT),
        "bpd": bpd(d, *BPD_AT),
        "bias_d": bias_d(d, 0.0, BIAS_Y),
    }
    groups["bias_m"] = bias_m(d, groups["bias_d"]["bbox"].right, BIAS_Y)

    # driver output onto the caps' top plates
    out = groups["bpd"]["ports"]["OUT"][1]
    plates = groups["pa_main"]["ports"]["IN"][1]
    d.rect("TopMetal1", out.left, plates.bottom, out.right, out.top)

    vdd = trunks(d, groups)
    pins = channel(d, groups)

    # PORTS
    # Reference and RANGE pins go up to the top edge, the drain and the
    # source return down to the bottom edge.
    for net, group in (("IREF_D", "bias_d"), ("IREF_M", "bias_m"), ("RANGE", "bias_m")):
        pad = groups[group]["ports"][net][1]
        pins[net] = d.rect("Metal3", pad.left, pad.top - 0.5, pad.right, CORE_TOP)
    for net, key in (("D", "D"), ("VSS", "VSS_TM1_LEFT"), (None, "VSS_TM1_RIGHT")):
        foot = groups["pa_main"]["ports"][key][1]
        box = d.rect("TopMetal1", foot.left, CORE_BOTTOM, foot.right, foot.top)
        if net:
            pins[net] = box
    pins["VDD"] = vdd
    for net in ("IN", "FB", "IREF_D", "IREF_M", "RANGE", "VDD"):
        b = pins[net]
        d.label(net, "Metal3", b.left, b.top - 2.0, b.right, b.top)
    for net in ("D", "VSS"):
        b = pins[net]
        d.label(net, "TopMetal1", b.left, b.bottom, b.right, b.bottom + 3.0)
    return groups


# OUTPUT
def write(d, out, png):
    os.makedirs(out, exist_ok=True)
    d.ly.write(os.path.join(out, "sutarc_core.gds"))
    if png:
        import pya
        view = pya.LayoutView()
        view.load_layout(os.path.join(out, "sutarc_core.gds"), 0)
        view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
        view.max_hier()
        view.zoom_fit()
        view.save_image(png, 1000, 1100)
        stamp(png, "Generated by layout/sutarc_core.py (make layout) from the drawn core; do not edit.")


def stamp(png, text):
    """Put a tEXt comment into the PNG right after its header chunk."""
    import struct
    import zlib
    with open(png, "rb") as f:
        data = f.read()
    body = b"Comment\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = 8 + 8 + 13 + 4
    with open(png, "wb") as f:
        f.write(data[:end] + chunk + data[end:])


drawing = Drawing("sutarc_core")
core(drawing)
write(drawing, globals().get("out", "build/layout"), globals().get("png", ""))
