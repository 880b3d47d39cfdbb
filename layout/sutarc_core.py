import math
import os
import sys

import klayout.db as db

# KLayout runs the script with its own path, so the project root goes on it
# for the sutarc package.
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from sutarc.floorplan import common_centroid
from sutarc.schematic import Schematic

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
TM1_WIDE = 30.0       # Slt.c.TM1, wider TopMetal1 needs slits
TAP = 1.06            # ptap1 and ntap1 drawn with l=1u

# KIT DEVICE LIMITS, from the kit's device notes
LEAST_L = {"nmosHV": 0.45, "pmosHV": 0.40}
FINGER = (0.3, 10.0)
MOST_FINGERS = 100
CMIM_SIDE = 1.14
CMIM_AREA = 5333.0    # 8 pF at 1.5 fF/um2
RPPD_LEAST = 0.5
RPPD_PS = 0.8         # bend spacing; 0.36 to 0.67 breaks the PCell
RPPD_BENDS = (1, 3, 5, 7)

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

    def cell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.ly.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise LayoutError(f"PCell {kind} {params} not made")
            self.pcells[key] = cell
        return self.pcells[key]

    def size(self, kind, params, rot=0):
        """Width and height of a PCell's box."""
        box = self.cell(kind, params).dbbox().transformed(db.DCplxTrans(1, rot, False, 0, 0))
        return box.width(), box.height()

    def pcell(self, kind, params, x, y, rot=0):
        """Place one of the kit's PCells by name with its lower-left at x, y."""
        cell = self.cell(kind, params)
        bb = cell.dbbox().transformed(db.DCplxTrans(1, rot, False, 0, 0))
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
        # The first cut is snapped and the rest keep their pitch, so that
        # rounding never takes a space below the rule.
        sx = snap(x0 + (x1 - x0 - (nx * size + (nx - 1) * space)) / 2)
        sy = snap(y0 + (y1 - y0 - (ny * size + (ny - 1) * space)) / 2)
        for i in range(nx):
            for j in range(ny):
                cx, cy = sx + i * (size + space), sy + j * (size + space)
                self.rect(layer, cx, cy, cx + size, cy + size)

    def label(self, net, layer, x0, y0, x1, y1):
        """A port: pin shape and text on the same metal, in the top cell."""
        self.top.shapes(self.ly.layer(*PIN[layer])).insert(db.DBox(x0, y0, x1, y1))
        self.top.shapes(self.ly.layer(*TEXT[layer])).insert(
            db.DText(net, db.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))


# DEVICE SIZES
def mos_params(device):
    """PCell parameters of one cell of a schematic MOS, checked against the kit."""
    kind = device.pcell
    if kind not in LEAST_L:
        raise LayoutError(f"{device} is not a MOS")
    if device.l < LEAST_L[kind] - 1e-9:
        raise LayoutError(f"{device}: l={device.l:g}u is below the kit's {LEAST_L[kind]:g}u")
    if not FINGER[0] <= device.finger <= FINGER[1] or abs(device.finger * 100 - round(device.finger * 100)) > 1e-6:
        raise LayoutError(f"{device}: a finger of {device.finger:g}u cannot be drawn "
                          f"(the PCell takes {FINGER[0]:g} to {FINGER[1]:g}u in steps of 10 nm)")
    if device.ng > MOST_FINGERS:
        raise LayoutError(f"{device}: ng={device.ng} is more than a PCell's {MOST_FINGERS} fingers")
    return kind, device.w, device.l, device.ng


def cap_params(device):
    if device.pcell != "cmim":
        raise LayoutError(f"{device} is not a cap_cmim")
    if min(device.w, device.l) < CMIM_SIDE or device.w * device.l > CMIM_AREA:
        raise LayoutError(f"{device}: a cmim of {device.w:g} x {device.l:g}u is outside the kit's "
                          f"{CMIM_SIDE:g}u side and 8 pF")
    return {"w": f"{device.w:g}u", "l": f"{device.l:g}u"}


def rppd_params(device, longest, bends=True):
    """rppd PCell parameters with stripes no longer than longest. A bend counts
    as ps + 2w in the kit's LVS and as ps + 2w/1.85 in the model, so the
    stripes put the schematic's length half way between the two. Where the
    wiring needs one head at each end, bends is False."""
    if device.pcell != "rppd" or device.m != 1:
        raise LayoutError(f"{device} is not a single rppd")
    if min(device.w, device.l) < RPPD_LEAST:
        raise LayoutError(f"{device}: rppd {device.w:g} x {device.l:g}u is below the kit's {RPPD_LEAST:g}u")
    params = {"w": f"{device.w:g}u", "l": f"{device.l:g}u"}
    if device.l <= longest:
        return params
    if not bends:
        raise LayoutError(f"{device}: {device.l:g}u is longer than the {longest:g}u the drawing has for it")
    for count in RPPD_BENDS:
        stripe = snap((device.l - count * (RPPD_PS + device.w + device.w / 1.85)) / (count + 1))
        if stripe <= longest:
            if count * (device.w - device.w / 1.85) / 2 > 0.01 * device.l:
                raise LayoutError(f"{device}: {count} bends put the LVS and model lengths more than 1 % apart")
            params.update({"l": f"{stripe:g}u", "b": str(count), "ps": f"{RPPD_PS:g}u"})
            return params
    raise LayoutError(f"{device}: {device.l:g}u does not fit stripes of {longest:g}u")


# MOS WIRING
# The kit's MOS PCells draw bare fingers. Each device here gets a poly bar on
# the gate side of its active area (above it, or below it in a mirrored row)
# with a Metal1/Metal2 gate strap, and two Metal2 straps over the active area.
# The strap on the gate side stops GATE_CLEAR short of the gate strap.
GATE_CONTACT = 0.32         # contact row off the active edge: past Cnt.e (0.14) with room for the strap
GATE_BAR = (GATE_CONTACT - CNT_POLY_ENC, GATE_CONTACT + CNT + CNT_POLY_ENC)  # past Gat.d (0.07)
GATE_STRAP = (GATE_CONTACT - VIA_ENC, GATE_CONTACT - VIA_ENC + 0.30)  # 0.27 clear of the stripes (M1.b 0.18, Mn.e 0.24)
GATE_CLEAR = 1.0            # gate strap to the nearest source or drain strap
SD_GAP = 0.40               # between the source and drain straps (Mn.e)
STRAP_LEAST = VIA + 2 * VIA_ENC
STRIPE_PAD = 0.29           # Metal1 widened under each Via1 column: V1.a + 2 x V1.c1


class Mos:
    """One placed MOS PCell with its straps; S, D and G are Metal2 boxes.
    The drain strap is the one away from the gate unless drain="near"."""

    def __init__(self, d, kind, w, l, ng, x, y, gate="top", drain="far"):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}
        cell, t = d.pcell(kind, params, x, y)
        act = d.shapes_of(cell, t, "Activ")
        body = max(act, key=lambda b: b.area())
        stripes = [b for b in d.shapes_of(cell, t, "Metal1") if b.height() > b.width()]
        polys = [b for b in d.shapes_of(cell, t, "GatPoly")]
        if len(stripes) != ng + 1 or len(polys) != ng:
            raise LayoutError(f"{kind} {params}: {len(stripes)} stripes, {len(polys)} gates")
        self.body = body
        self.bbox = cell.dbbox().transformed(t)
        up = gate == "top"
        edge = body.top if up else body.bottom

        def off(a, b):
            return (edge + a, edge + b) if up else (edge - b, edge - a)

        # gate bar
        bar = off(*GATE_BAR)
        for p in polys:
            if up:
                d.rect("GatPoly", p.left, p.top - 0.01, p.right, bar[0] + 0.01)
            else:
                d.rect("GatPoly", p.left, bar[1] - 0.01, p.right, p.bottom + 0.01)
        d.rect("GatPoly", polys[0].left, bar[0], polys[-1].right, bar[1])
        contact = off(GATE_CONTACT, GATE_CONTACT + CNT)
        for p in polys:
            cx = (p.left + p.right) / 2
            d.rect("Cont", cx - CNT / 2, contact[0], cx + CNT / 2, contact[1])
        gx0, gx1 = polys[0].left, polys[-1].right
        strap = off(*GATE_STRAP)
        d.rect("Metal1", gx0, strap[0], gx1, strap[1])
        d.via(gx0, strap[0], gx1, strap[1], "Metal1", "Metal2")
        self.G = db.DBox(gx0, strap[0], gx1, strap[1])

        # source and drain straps
        pull = GATE_CLEAR - GATE_STRAP[0]
        low, high = (body.bottom, body.top - pull) if up else (body.bottom + pull, body.top)
        mid = (low + high) / 2
        lower, upper = (low, mid - SD_GAP / 2), (mid + SD_GAP / 2, high)
        if mid - SD_GAP / 2 - low < STRAP_LEAST:
            raise LayoutError(f"{kind} {params}: a {body.height():.2f}u finger leaves no room for its straps")
        near, far = (upper, lower) if up else (lower, upper)
        d_box, s_box = (far, near) if drain == "far" else (near, far)
        sx0, sx1 = stripes[0].left - 0.065, stripes[-1].right + 0.065
        self.S = d.rect("Metal2", sx0, s_box[0], sx1, s_box[1])
        self.D = d.rect("Metal2", sx0, d_box[0], sx1, d_box[1])
        for k, st in enumerate(stripes):
            cy = d_box if k % 2 else s_box
            cx = (st.left + st.right) / 2
            d.rect("Metal1", cx - STRIPE_PAD / 2, cy[0], cx + STRIPE_PAD / 2, cy[1])
            d.cuts("Via1", cx - VIA / 2, cy[0] + VIA_ENC, cx + VIA / 2, cy[1] - VIA_ENC, VIA, VIA_SPACE)


def rail_gaps(pads, clear):
    """Gaps in a rail's Metal3 around pads (x0, x1), overlapping ones merged."""
    gaps = []
    for x0, x1 in sorted(pads):
        x0, x1 = x0 - clear, x1 + clear
        if gaps and x0 <= gaps[-1][1]:
            gaps[-1] = (gaps[-1][0], max(gaps[-1][1], x1))
        else:
            gaps.append((x0, x1))
    return gaps


def place_mos(d, device, x, y, **kw):
    """One cell of a schematic MOS."""
    return Mos(d, *mos_params(device), x, y, **kw)


def mos_size(d, device):
    """Width and height of the PCell box of one cell of a schematic MOS."""
    kind, w, l, ng = mos_params(device)
    return d.size(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})


def active_bottom(d, kind, w, l, ng):
    """Height of a MOS PCell's active area above the bottom of its box."""
    cell = d.cell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
    body = max((s.dbbox() for s in cell.shapes(d.layer("Activ")).each()), key=lambda b: b.area())
    return body.bottom - cell.dbbox().bottom


# MAIN STAGE
# Two columns of cells, in rows from the bottom up. Rows go in pairs with the
# upper row mirrored, so that both rows' gate straps face one channel holding
# the GA and GB lines, and the drains of two pairs face each other across a
# ptap row. Segment A's coupling capacitors stand left of the array and B's
# right, each segment's feed resistor and trunk between them and the array.
PA_COLUMNS = 2
PA_GAP = 1.0                 # between device boxes in a row
PA_LINE = 0.6                # GA and GB lines, Metal3
PA_LINE_CLEAR = 1.0          # gate strap to a line
PA_LINE_SPACE = 2.0          # GA line to GB line
PA_STUB = 0.8
PA_STUBS = {"top": (0.1, 0.45, 0.8), "bottom": (0.2, 0.55, 0.9)}  # along the gate strap
PA_TAP_CLEAR = 1.44          # active to a ptap row
PA_RING_SIDE = 2.5           # ring tap to the first device box
PA_TM1_GAP = 1.8             # between TopMetal1 teeth
PA_RAIL = 3.0
PA_PAD = 2.4
PA_PAD_CLEAR = 1.2           # rail Metal3 kept back from a pad
PA_LANE = 2.0                # GA and GB trunks, Metal3
PA_LANE_CLEAR = 1.5
PA_CAP_GAP = 2.4             # between cmim boxes
PA_PLATE_INSET = 3.0         # plate joins kept off the plate corners
PA_XBAR = 7.0                # X on TopMetal1: 100 mA at 15 mA/um
PA_FEED_Y = 5.0              # feed resistor above the rail
PA_REPLICA_PITCH = 4.0       # between the two replica pads, which share one rail gap
PA_LANE_INSET = 0.3          # replica lanes in from the middle column's sides
PA_LANE_GAP = 0.6
PA_REPLICA_LANE = 1.0        # Metal4 for 1 mA
REPLICAS = ("Xreplica", "Xreplica_b")


def pa_devices(sch):
    cells = {seg: sch.take("pa_main", "XM" + seg) for seg in "AB"}
    unit = mos_params(cells["A"])
    if mos_params(cells["B"]) != unit:
        raise LayoutError(f"{cells['A']} and {cells['B']} must share one cell to be interleaved")
    replicas = {name: sch.take("bias_m", name) for name in REPLICAS}
    for replica in replicas.values():
        kind, w, l, ng = mos_params(replica)
        if (kind, l, replica.finger) != (unit[0], unit[2], cells["A"].finger):
            raise LayoutError(f"{replica} must be drawn with the array's own finger ({cells['A'].finger:g}u, "
                              f"l={unit[2]:g}u)")
    caps, feeds = {}, {}
    for seg in "AB":
        plates = []
        for dev in sch.take_all("pa_main", "cap_cmim", ("IN", "G" + seg)):
            plates += [(dev, cap_params(dev))] * dev.m
        if not plates:
            raise LayoutError(f"pa_main: no coupling capacitor from IN to G{seg}")
        caps[seg] = plates
        feeds[seg] = sch.take("pa_main", "XR" + seg)
    return {"unit": unit, "count": {seg: cells[seg].m for seg in "AB"},
            "replicas": replicas, "caps": caps, "feeds": feeds}


def pa_plan(dev, b0):
    """Row heights from the bottom: each row's gate side and active bottom,
    the channels' GA and GB lines and the ptap seams between pairs, and the
    replicas' slots in the middle column."""
    kind, w, l, ng = dev["unit"]
    finger = w / ng
    total = sum(dev["count"].values())
    rows = 2 * math.ceil(total / (2 * PA_COLUMNS))
    plan = {"grid": common_centroid(dev["count"], rows, PA_COLUMNS), "rows": [],
            "channels": [], "seams": [], "middle": middle_slots(dev["replicas"], rows)}
    body = b0
    for r in range(rows):
        gate = "top" if r % 2 == 0 else "bottom"
        if gate == "bottom":
            body = plan["channels"][-1]["B"][1] + PA_LINE_CLEAR + GATE_STRAP[1]
        plan["rows"].append((gate, body))
        top = body + finger
        if gate == "top":
            ga = (top + GATE_STRAP[1] + PA_LINE_CLEAR, top + GATE_STRAP[1] + PA_LINE_CLEAR + PA_LINE)
            gb = (ga[1] + PA_LINE_SPACE, ga[1] + PA_LINE_SPACE + PA_LINE)
            plan["channels"].append({"A": ga, "B": gb, "rows": (r, r + 1)})
        elif r < rows - 1:
            plan["seams"].append(top + PA_TAP_CLEAR)
            body = top + 2 * PA_TAP_CLEAR + TAP
    plan["top"] = top
    return plan


def middle_slots(replicas, rows):
    """Finger counts of the middle column from the bottom, each with its
    replica (None for a dummy). Every slot takes the replicas' common finger
    count where the column has room for it, or else the fewest fingers that
    fit, and the replicas fill the middle rows with a dummy at both ends."""
    counts = {name: dev.ng * dev.m for name, dev in replicas.items()}
    room = rows - 2
    size = math.gcd(*counts.values())
    if sum(n // size for n in counts.values()) > room:
        size = next((k for k in range(1, max(counts.values()) + 1)
                     if sum(math.ceil(n / k) for n in counts.values()) <= room), None)
        if size is None:
            raise LayoutError(f"pa_main: the replicas {counts} do not fit {room} middle slots")
    parts = []
    for name, n in counts.items():
        units = math.ceil(n / size)
        parts += [(name, n // units + (1 if k < n % units else 0)) for k in range(units)]
    order = [name for name, n in parts]
    pattern = common_centroid({name: order.count(name) for name in counts}, len(order), 1)
    taken = {name: [n for other, n in parts if other == name] for name in counts}
    column = [(taken[row[0]].pop(), row[0]) for row in pattern]
    below = (rows - len(column)) // 2
    return [(size, None)] * below + column + [(size, None)] * (rows - len(column) - below)


def pa_rows(d, dev, plan, ax):
    """Cells, the replicas and dummies: an end dummy, a cell, the middle
    column, a cell and an end dummy in every row."""
    kind, w, l, ng = dev["unit"]
    finger = w / ng
    bottom = active_bottom(d, kind, w, l, ng)
    cell_w = d.size(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})[0]
    size = max(n for n, name in plan["middle"])
    small = (kind, finger * size, l, size)
    small_w = d.size(kind, {"w": f"{small[1]:g}u", "l": f"{l:g}u", "ng": size})[0]
    slots, right = [], ax
    for key in ("end", 0, "mid", 1, "end"):
        slots.append((key, right))
        right += (cell_w if key in (0, 1) else small_w) + PA_GAP
    rows = []
    for r, (gate, body) in enumerate(plan["rows"]):
        row = {"gate": gate, "cells": [], "devices": [], "live": set(), "replica": None}
        for key, sx in slots:
            if key in (0, 1):
                m = Mos(d, kind, w, l, ng, sx, body - bottom, gate=gate)
                seg = plan["grid"][r][key]
                row["cells"].append((seg, m))
                if seg:
                    row["live"].add(id(m))
            elif key == "mid" and plan["middle"][r][1]:
                n, name = plan["middle"][r]
                m = Mos(d, kind, finger * n, l, n, sx, body - bottom, gate=gate)
                row["replica"] = (dev["replicas"][name].nets[0], m)
                row["live"].add(id(m))
            else:
                m = Mos(d, *small, sx, body - bottom, gate=gate)
            row["devices"].append(m)
        rows.append(row)
    return {"rows": rows, "width": right - PA_GAP - ax, "mid": slots[2][1] + small_w / 2,
            "slot": (slots[2][1], slots[2][1] + small_w),
            "centres": [sx + cell_w / 2 for key, sx in slots if key in (0, 1)]}


def pa_dummies(d, array):
    """Every source strap of a row joined on Metal2; dummies tied to it whole."""
    for row in array["rows"]:
        devices = row["devices"]
        for a, b in zip(devices, devices[1:]):
            d.rect("Metal2", a.S.right - 0.1, a.S.bottom, b.S.left + 0.1, a.S.top)
        for m in devices:
            if id(m) not in row["live"]:
                d.rect("Metal2", m.S.left, min(m.S.bottom, m.D.bottom, m.G.bottom),
                       m.S.right, max(m.S.top, m.D.top, m.G.top))


def pa_gate_lines(d, array, plan, trunk_a, trunk_b):
    for ch in plan["channels"]:
        reach = {"A": [], "B": []}
        for r in ch["rows"]:
            row = array["rows"][r]
            for seg, m in row["cells"]:
                if seg is None:
                    continue
                line = ch[seg]
                for fraction in PA_STUBS[row["gate"]]:
                    sx = m.G.left + fraction * (m.G.width() - PA_STUB)
                    d.rect("Metal2", sx, min(m.G.bottom, line[0]), sx + PA_STUB, max(m.G.top, line[1]))
                    d.via(sx, line[0], sx + PA_STUB, line[1], "Metal2", "Metal3")
                    reach[seg].append(sx)
        if reach["A"]:
            d.rect("Metal3", trunk_a[0], ch["A"][0], max(reach["A"]) + PA_STUB, ch["A"][1])
        if reach["B"]:
            d.rect("Metal3", min(reach["B"]), ch["B"][0], trunk_b[1], ch["B"][1])


def pa_replica(d, array, pads, rail_top):
    """The replica diodes, each slot's drain and gate taken to Metal3 and
    joined by its net's Metal4 lane down the middle column, which jogs to
    the net's pad in the rail. The two lanes share the column, so a slot
    lands on its own lane only."""
    x0, x1 = array["slot"]
    lane_w = (x1 - x0 - 2 * PA_LANE_INSET - PA_LANE_GAP) / 2
    lanes = {net: (x0 + PA_LANE_INSET, x0 + PA_LANE_INSET + lane_w) if k == 0
             else (x1 - PA_LANE_INSET - lane_w, x1 - PA_LANE_INSET) for k, net in enumerate(sorted(pads))}
    if lane_w < PA_REPLICA_LANE:
        raise LayoutError(f"pa_main: the middle column leaves {lane_w:.2f}u a replica lane")
    reach = {}
    for row in array["rows"]:
        if not row["replica"]:
            continue
        net, rep = row["replica"]
        lane = lanes[net]
        for strap in (rep.D, rep.G):
            d.via(strap.left, strap.bottom, strap.right, strap.top, "Metal2", "Metal3")
            d.via(lane[0], strap.bottom, lane[1], strap.top, "Metal3", "Metal4")
        reach[net] = max(reach.get(net, rail_top), rep.D.top, rep.G.top)
    for net, pad in pads.items():
        lane = lanes[net]
        jog = pad.bottom + (0.2 if lane[0] < pad.left else PA_PAD - 0.2 - lane_w)
        d.rect("Metal4", lane[0], jog, lane[1], reach[net])
        d.rect("Metal4", min(lane[0], pad.left), jog, max(lane[1], pad.right), jog + lane_w)
        d.via(pad.left, pad.bottom, pad.right, rail_top, "Metal3", "Metal4")


def pa_teeth(d, array, ring, y, top):
    """TopMetal1 over the cells: VSS arms outside, the drain tooth between the
    columns. Each cell stacks its source and drain straps up to TopMetal1 only
    under their own tooth, to keep drain to source coupling down."""
    half = PA_TM1_GAP / 2
    c0, c1 = array["centres"]
    arms = [(ring[0], c0 - half), (c1 + half, ring[1])]
    tooth = (c0 + half, c1 - half)
    for x0, x1 in arms + [tooth]:
        if x1 - x0 > TM1_WIDE:
            raise LayoutError(f"pa_main: a {x1 - x0:.1f}u TopMetal1 tooth would need slits")
        d.rect("TopMetal1", x0, y, x1, top)
    for row in array["rows"]:
        for k, (seg, m) in enumerate(row["cells"]):
            if seg is None:
                continue
            c = array["centres"][k]
            d.via(m.S.left, m.S.bottom, m.S.right, m.S.top, "Metal2", "Metal3")
            d.via(m.D.left, m.D.bottom, m.D.right, m.D.top, "Metal2", "Metal3")
            left, right = (m.S, m.D) if k % 2 == 0 else (m.D, m.S)
            d.via(left.left, left.bottom, c - half, left.top, "Metal3", "TopMetal1")
            d.via(c + half, right.bottom, right.right, right.top, "Metal3", "TopMetal1")
    return arms, tooth


def pa_ring(d, ring, rows, y, top):
    """ptap ring from the rail up, with a ptap row at each drain seam."""
    x0, x1 = ring
    sides = []
    for rx in (x0, x1 - TAP):
        cell, t = d.pcell("ptap1", {"w": "1u", "l": f"{top - y - 0.5:.2f}u"}, rx, y + 0.5)
        sides.append(d.shapes_of(cell, t, "Metal1")[0])
    for ry in rows:
        length = x1 - x0 - TAP - 2.0
        cell, t = d.pcell("ptap1", {"w": f"{length:.2f}u", "l": "1u"}, x0 + 1.5, ry)
        m1 = d.shapes_of(cell, t, "Metal1")[0]
        d.rect("Metal1", sides[0].left, m1.bottom, m1.left + 0.5, m1.top)
        d.rect("Metal1", m1.right - 0.5, m1.bottom, sides[1].right, m1.top)
        d.rect("pSD", x0, ry, x1, ry + TAP)


def cap_columns(d, plates, height):
    """Plates a column, as many as stand beside the array, and each column's width."""
    sizes = [d.size("cmim", params) for _, params in plates]
    pitch = max(h for w, h in sizes) + PA_CAP_GAP
    per_column = max(1, round((height + PA_CAP_GAP) / pitch))
    columns = []
    for start in range(0, len(plates), per_column):
        group = list(range(start, min(start + per_column, len(plates))))
        columns.append((group, max(sizes[i][0] for i in group)))
    tallest = max(sum(sizes[i][1] + PA_CAP_GAP for i in group) - PA_CAP_GAP for group, w in columns)
    width = sum(w for group, w in columns) + PA_CAP_GAP * (len(columns) - 1)
    return {"columns": columns, "sizes": sizes, "height": tallest, "width": width}


def cap_block(d, plates, block, x_near, top, side):
    """Coupling capacitors in columns growing away from the array (side -1 to
    the left, +1 to the right), each column filled from the top. Bottom plates
    (Metal5) and top plates (TopMetal1) are joined down each column and along
    the top row. Returns the columns of (Metal5, TopMetal1) boxes."""
    columns = []
    edge = x_near
    for group, col_w in block["columns"]:
        x0 = edge if side > 0 else edge - col_w
        y1 = top
        column = []
        for i in group:
            w, h = block["sizes"][i]
            cell, t = d.pcell("cmim", plates[i][1], x0 + (col_w - w) / 2, y1 - h)
            column.append((d.shapes_of(cell, t, "Metal5")[0], d.shapes_of(cell, t, "TopMetal1")[0]))
            y1 -= h + PA_CAP_GAP
        columns.append(column)
        edge += side * (col_w + PA_CAP_GAP)

    inset = PA_PLATE_INSET
    for column in columns:
        for (m5a, tm1a), (m5b, tm1b) in zip(column, column[1:]):
            d.rect("Metal5", m5a.left + inset, m5b.top - 0.5, m5a.right - inset, m5a.bottom + 0.5)
            d.rect("TopMetal1", tm1a.left + inset, tm1b.top - 1.0, tm1a.right - inset, tm1a.bottom + 1.0)
    for near, far in zip(columns, columns[1:]):
        for layer, k, overlap in (("Metal5", 0, 0.5), ("TopMetal1", 1, 1.0)):
            lo, hi = sorted((near[0][k], far[0][k]), key=lambda b: b.left)
            d.rect(layer, lo.right - overlap, max(lo.bottom, hi.bottom) + inset,
                   hi.left + overlap, min(lo.top, hi.top) - inset)
    return columns


def pa_feed(d, feed, lane, y, longest):
    """Feed resistor in the lane above the rail: the lower head onto the bias
    pad, the upper head onto the trunk. Returns the pad and the trunk's foot."""
    cell, t = d.pcell("rppd", rppd_params(feed, longest, bends=False), lane[0], y + PA_FEED_Y)
    heads = sorted(d.shapes_of(cell, t, "Metal1"), key=lambda b: b.bottom)
    low, high = heads[0], heads[-1]
    pad = db.DBox(lane[0], y, lane[0] + max(PA_PAD, lane[1] - lane[0]), y + PA_PAD)
    d.rect("Metal1", low.left, y + 3.4, low.right, low.top)
    d.via(low.left, y + 3.4, low.right, y + 4.6, "Metal1", "Metal3")
    d.rect("Metal3", pad.left, y, pad.right, y + 4.6)
    d.rect("Metal1", high.left, high.bottom, high.right, high.top + 1.6)
    d.via(high.left, high.top + 0.3, high.right, high.top + 1.6, "Metal1", "Metal3")
    return pad, high.top + 0.3


def pa_main(d, sch, x, y):
    dev = pa_devices(sch)
    rail_top = y + PA_RAIL
    base = rail_top + 1.0
    plan = pa_plan(dev, base + TAP + PA_TAP_CLEAR)
    ring_top = plan["top"] + PA_TAP_CLEAR
    array_top = ring_top + TAP
    blocks = {seg: cap_columns(d, dev["caps"][seg], array_top - base) for seg in "AB"}
    top = max([array_top] + [base + blocks[seg]["height"] for seg in "AB"])
    longest = (array_top - base) / 2
    lane_w = {seg: max(PA_LANE, d.size("rppd", rppd_params(dev["feeds"][seg], longest, bends=False))[0])
              for seg in "AB"}

    # COLUMNS, LEFT TO RIGHT
    lanes = {"A": (x + blocks["A"]["width"] + PA_LANE_CLEAR,
                   x + blocks["A"]["width"] + PA_LANE_CLEAR + lane_w["A"])}
    ring_x0 = lanes["A"][1] + PA_LANE_CLEAR
    ax = ring_x0 + TAP + PA_RING_SIDE
    array = pa_rows(d, dev, plan, ax)
    ring = (ring_x0, ax + array["width"] + PA_RING_SIDE + TAP)
    lanes["B"] = (ring[1] + PA_LANE_CLEAR, ring[1] + PA_LANE_CLEAR + lane_w["B"])
    caps = {"A": cap_block(d, dev["caps"]["A"], blocks["A"], lanes["A"][0] - PA_LANE_CLEAR, top, -1),
            "B": cap_block(d, dev["caps"]["B"], blocks["B"], lanes["B"][1] + PA_LANE_CLEAR, top, 1)}
    width = lanes["B"][1] + PA_LANE_CLEAR + blocks["B"]["width"] - x

    # FEEDS AND TRUNKS
    # Each plate of the column next to the lane gets a Metal5 tab onto the trunk.
    pads, trunks = {}, {}
    for seg in "AB":
        lane = lanes[seg]
        pad, foot = pa_feed(d, dev["feeds"][seg], lane, y, longest)
        pads["VB" + seg] = pad
        xc = (lane[0] + lane[1]) / 2
        tx = trunks[seg] = (xc - PA_LANE / 2, xc + PA_LANE / 2)
        d.rect("Metal3", tx[0], foot, tx[1], top)
        for m5, tm1 in caps[seg][0]:
            px0, px1 = (m5.right - 0.5, tx[1] + 0.25) if seg == "A" else (tx[0] - 0.25, m5.left + 0.5)
            yc = (m5.bottom + m5.top) / 2
            d.rect("Metal5", px0, yc - 1.5, px1, yc + 1.5)
            d.via(tx[0] - 0.25, yc - 1.5, tx[1] + 0.25, yc + 1.5, "Metal3", "Metal5")

    # CELLS AND WIRING
    pa_dummies(d, array)
    pa_gate_lines(d, array, plan, trunks["A"], trunks["B"])
    replica_pads = {}
    for k, net in enumerate(sorted({dev.nets[0] for dev in dev["replicas"].values()})):
        xc = array["mid"] + (k - 0.5) * PA_REPLICA_PITCH
        replica_pads[net] = db.DBox(xc - PA_PAD / 2, y, xc + PA_PAD / 2, y + PA_PAD)
    pads.update(replica_pads)
    pa_replica(d, array, replica_pads, rail_top)
    arms, tooth = pa_teeth(d, array, ring, y, array_top)
    pa_ring(d, ring, [base] + plan["seams"] + [ring_top], y, array_top)

    # VSS RAIL
    # Metal1 and Metal2 run the full width, Metal3 stops short of each pad.
    d.rect("Metal1", x, y, x + width, rail_top)
    d.rect("Metal2", x, y, x + width, rail_top)
    gaps = rail_gaps([(pad.left, pad.right) for pad in pads.values()], PA_PAD_CLEAR)
    edges = [x] + [v for gap in gaps for v in gap] + [x + width]
    for x0, x1 in zip(edges[::2], edges[1::2]):
        d.via(x0, y, x1, rail_top, "Metal1", "Metal3")
        for a0, a1 in arms:
            lo, hi = max(x0, a0) + 0.5, min(x1, a1) - 0.5
            if hi - lo > 2:
                d.via(lo, y, hi, rail_top, "Metal3", "TopMetal1")

    # X BAR
    # The top plates of both blocks and the driver's output meet on one bar.
    bar = db.DBox(x + 0.6, top + 2.0, x + width - 0.6, top + 2.0 + PA_XBAR)
    d.rect("TopMetal1", bar.left, bar.bottom, bar.right, bar.top)
    for seg in "AB":
        for column in caps[seg]:
            tm1 = column[0][1]
            d.rect("TopMetal1", tm1.left + PA_PLATE_INSET, tm1.top - 1.0, tm1.right - PA_PLATE_INSET, bar.bottom + 1.0)

    ports = {
        "IN": ("TopMetal1", bar),
        "D": ("TopMetal1", db.DBox(tooth[0], y, tooth[1], rail_top)),
        "VSS": ("Metal3", db.DBox(x, y, x + width, rail_top)),
        "VSS_TM1_LEFT": ("TopMetal1", db.DBox(arms[0][0], y, arms[0][1], rail_top)),
        "VSS_TM1_RIGHT": ("TopMetal1", db.DBox(arms[1][0], y, arms[1][1], rail_top)),
    }
    for net, pad in pads.items():
        ports[net] = ("Metal3", pad)
    return {"bbox": db.DBox(x, y, x + width, bar.top), "ports": ports}


# DRIVER
# The driver's cells abut in one row along the bottom, mirrored so that their
# gate strap faces the VSS rail and their drains face the load rows' drains
# under the OUT bus. The load rows, with bias_d's load replica Xrep at the end
# of the first, the control row, the signal tracks and the VDD rail follow
# upwards. Metal3 columns stand every BPD_PITCH: VSS from the rail to the
# driver's sources, VDD from the load sources to the top rail, and OUT from
# the driver's drains to the load drains. Heights are bpd-local.
BPD_RAIL = 6.0              # 60 mA on M1+M2+M3 at 5 mA/um, half to each rail end
BPD_LEFT = 121.7            # left edge of the driver's ptap frame
BPD_MARGIN = 2.26           # frame edge to the first device box
BPD_FRAME_Y = 4.9
BPD_FRAME_RIGHT = 5.46      # last device box to the frame's right edge
BPD_FRAME_CLEAR = 1.78      # driver's active area to the frame's top ptap row
BPD_LOAD_CLEAR = 0.84       # frame to the first load row's box
BPD_NTAP_CLEAR = 0.36       # first load row's box to the ntap row
BPD_NTAP_ROW = 1.8          # ntap row to the second load row's box
TGO_SPACE = 0.86            # TGO.e
BPD_TAP_CLEAR = 0.06        # control row's boxes to its tap row
BPD_TRACK_CLEAR = 2.2       # tap row to the first track
BPD_TOP_CLEAR = 1.45        # last track to the VDD rail
BPD_PITCH = 6.0             # supply columns at 3 + 6k, OUT columns at 6 + 6k
BPD_COLUMN = 2.0            # VSS and OUT columns
BPD_VDD_COLUMN = 2.7        # wider, as the pads and control slots leave fewer of them
BPD_METAL3 = {"VSS": 30.0, "OUT": 30.0, "VDD": 35.0}  # least Metal3 width: 60 and 70 mA at 2 mA/um
BPD_TRACK_PITCH = 1.2
BPD_TRACK_W = 0.6
BPD_OUT_BUS = 7.2           # TopMetal1, 108 mA at 15 mA/um
BPD_OUT_PORT_W = 6.0        # TopMetal1 down to the bottom edge, 90 mA
BPD_PAD_W = 2.4
BPD_PAD_CLEAR = 1.2
BPD_STUB = 0.6
BPD_CAP_GAP = 3.0           # between the gate coupling capacitors
BPD_CAP_CLEAR = 26.3        # second capacitor's box to the driver frame
BPD_CONTROL_START = 39      # first control slot's supply column
BPD_TRACKS = ["SHG", "VBS", "RANGE", "RANGE_B", "PG2F", "VBP", "PG2", "PG1", "IN"]
BPD_PAD_COLUMNS = {"VBP": 9, "VBS": 21, "RANGE": 27, "RANGE_B": 33}
BPD_CONTROL = [
    ("XSL", {"S": "VDD", "D": "IN", "G": "VBS"}),
    ("XSH", {"S": "VDD", "D": "IN", "G": "SHG"}),
    ("XSU", {"S": "VDD", "D": "SHG", "G": "RANGE"}),
    ("XSP", {"S": "VBS", "D": "SHG", "G": "RANGE_B"}),
    ("XPU", {"S": "VDD", "D": "PG2", "G": "RANGE"}),
    ("XTP", {"S": "PG2F", "D": "VBP", "G": "RANGE_B"}),
    ("XSN", {"S": "VBS", "D": "SHG", "G": "RANGE"}),
    ("XTN", {"S": "PG2F", "D": "VBP", "G": "RANGE"}),
    ("XRP1", {"A": "VBP", "B": "PG1"}),
    ("XRP2", {"A": "PG2F", "B": "PG2"}),
]

BPD_SOURCE_PAD = {True: 2.6, False: 4.0}   # slot room left of a device with its source on VDD, or not
BPD_DRAIN_PAD = {True: 2.2, False: 0.6}    # slot room right of a device of one or two fingers, or more


def bpd(d, sch, x, y):
    xm = BPD_LEFT
    driver_dev = sch.take("bpd", "XMN")
    load_cap_dev = sch.take("bpd", "XMC")
    loads = [sch.take("bpd", "XMP1"), sch.take("bpd", "XMP2")]
    replica_dev = sch.take("bias_d", "Xrep")
    if replica_dev.finger != loads[0].finger or replica_dev.l != loads[0].l:
        raise LayoutError(f"{replica_dev} must be drawn with the load's own finger "
                          f"({loads[0].finger:g}u, l={loads[0].l:g}u)")

    def rect(layer, x0, y0, x1, y1):
        return d.rect(layer, x + x0, y + y0, x + x1, y + y1)

    def via(x0, y0, x1, y1, bottom, top_metal):
        d.via(x + x0, y + y0, x + x1, y + y1, bottom, top_metal)

    def local(box):
        return db.DBox(box.left - x, box.bottom - y, box.right - x, box.top - y)

    def place(kind, params, x0, y0):
        return d.pcell(kind, params, x + x0, y + y0)

    def shapes(cell, t, layer):
        return [local(b) for b in d.shapes_of(cell, t, layer)]

    def mos(device, x0, y0, **kw):
        m = place_mos(d, device, x + x0, y + y0, **kw)
        m.S, m.D, m.G = local(m.S), local(m.D), local(m.G)
        m.body, m.bbox = local(m.body), local(m.bbox)
        return m

    def bridge(boxes):
        for a, b in zip(boxes, boxes[1:]):
            rect("Metal2", a.right - 0.1, a.bottom, b.left + 0.1, a.top)

    def tap(box, x0, x1):
        via(max(x0, box.left), box.bottom, min(x1, box.right), box.top, "Metal2", "Metal3")

    def ptap_frame(x0, y0, x1, y1):
        t = TAP
        place("ptap1", {"w": f"{x1 - x0 - 0.06:.2f}u", "l": "1u"}, x0, y0)
        place("ptap1", {"w": f"{x1 - x0 - 0.06:.2f}u", "l": "1u"}, x0, y1 - t)
        side = y1 - y0 - 2 * t - 0.8
        for sx in (x0, x1 - t):
            place("ptap1", {"w": "1u", "l": f"{side - 0.06:.2f}u"}, sx, y0 + t + 0.4)
            rect("Activ", sx + 0.03, y0 + 0.5, sx + t - 0.03, y1 - 0.5)
            rect("pSD", sx, y0 + 0.5, sx + t, y1 - 0.5)
            rect("Metal1", sx + 0.11, y0 + 0.5, sx + t - 0.11, y1 - 0.5)

    # ROW HEIGHTS
    driver_w = mos_size(d, driver_dev)[0]
    driver_body = BPD_RAIL + GATE_CLEAR + GATE_STRAP[1]
    driver_y = driver_body - active_bottom(d, *mos_params(driver_dev))
    frame_top = driver_body + driver_dev.finger + BPD_FRAME_CLEAR + TAP
    load_w = [mos_size(d, dev)[0] for dev in loads]
    load_h = max(mos_size(d, dev)[1] for dev in loads)
    row1_y = frame_top + BPD_LOAD_CLEAR
    ntap_y = row1_y + load_h + BPD_NTAP_CLEAR
    row2_y = ntap_y + BPD_NTAP_ROW
    control_y = row2_y + load_h + TGO_SPACE

    # DRIVER AND MOS LOAD CAPACITOR
    # The cells abut: a gap under 0.86 um between their ThickGateOx fails TGO.e.
    # XMC has both straps on VSS, so its drain strap is tied to the source
    # strap and its OUT column lands on its gate strap, which faces the bus.
    x0 = xm + BPD_MARGIN
    driver = [mos(driver_dev, x0 + k * driver_w, driver_y, gate="bottom") for k in range(driver_dev.m)]
    if load_cap_dev.m != 1:
        raise LayoutError(f"{load_cap_dev}: the drawing has room for one load capacitor cell")
    load_cap = mos(load_cap_dev, x0 + driver_dev.m * driver_w, driver_y, drain="near")
    bridge([m.S for m in driver] + [load_cap.S])
    bridge([m.D for m in driver])
    bridge([m.G for m in driver])
    rect("Metal2", load_cap.S.right - 0.6, load_cap.S.bottom, load_cap.S.right, load_cap.D.top)

    # LOAD ROWS
    rows = [[mos(dev, x0 + k * w, row_y) for k in range(dev.m)]
            for dev, w, row_y in zip(loads, load_w, (row1_y, row2_y))]
    row1, row2 = rows
    rights = [x0 + dev.m * w for dev, w in zip(loads, load_w)]
    for row in rows:
        bridge([m.S for m in row])
        bridge([m.D for m in row])
        bridge([m.G for m in row])

    # CONTROL ROW
    # Every control device sits in a slot between two kept VDD columns. Single
    # and double finger devices carry source and drain out sideways on Metal2.
    stubs = []
    dropped = set(BPD_PAD_COLUMNS.values())
    column = BPD_CONTROL_START
    spans = {"pmosHV": [], "other": []}
    tallest = 0.0
    for name, nets in BPD_CONTROL:
        dev = sch.take("bpd", name)
        for _ in range(dev.m):
            if dev.pcell == "rppd":
                params = rppd_params(dev, 1e9, bends=False)
                size, height = d.size("rppd", params)
                small = True
            else:
                size, height = mos_size(d, dev)
                small = dev.ng <= 2
            tallest = max(tallest, height)
            left_pad = BPD_SOURCE_PAD[nets.get("S") == "VDD"]
            right_pad = BPD_DRAIN_PAD[small]
            slots = 1
            while left_pad + size + right_pad > slots * BPD_PITCH:
                slots += 1
            dropped.update(column + 6 * k for k in range(1, slots))
            sx = xm + column + left_pad
            c0 = xm + column
            if dev.pcell == "rppd":
                cell, t = place("rppd", params, sx, control_y - 0.4)
                heads = sorted(shapes(cell, t, "Metal1"), key=lambda b: b.bottom)
                low, high = heads[0], heads[-1]
                rect("Metal1", low.left - 1.6, low.bottom, low.right, low.top)
                via(low.left - 1.6, low.bottom - 0.25, low.left - 0.8, low.bottom + 0.55, "Metal1", "Metal3")
                stubs.append((nets["A"], low.left - 1.6, low.bottom - 0.25))
                rect("Metal1", high.left, high.bottom, high.right + 1.6, high.top)
                via(high.right + 0.8, high.bottom - 0.25, high.right + 1.6, high.bottom + 0.55, "Metal1", "Metal3")
                stubs.append((nets["B"], high.right + 0.8, high.bottom - 0.25))
                spans["other"].append((sx, sx + size))
            else:
                m = mos(dev, sx, control_y, drain="near")
                spans["pmosHV" if dev.pcell == "pmosHV" else "other"].append((sx, sx + size))
                if nets["S"] == "VDD":
                    rect("Metal2", c0, m.S.bottom, m.S.left + 0.2, m.S.top)
                    via(c0, m.S.bottom, c0 + BPD_COLUMN, m.S.top, "Metal2", "Metal3")
                else:
                    stub_x = m.S.left - 1.2
                    rect("Metal2", stub_x, m.S.bottom, m.S.left + 0.2, m.S.top)
                    via(stub_x, m.S.bottom, stub_x + BPD_STUB, m.S.top, "Metal2", "Metal3")
                    stubs.append((nets["S"], stub_x, m.S.bottom))
                if small:
                    dx = m.D.right + 0.4
                    rect("Metal2", m.D.right - 0.2, m.D.bottom, dx + BPD_STUB, m.D.top)
                else:
                    dx = m.D.right - 0.2 - BPD_STUB
                via(dx, m.D.bottom, dx + BPD_STUB, m.D.top, "Metal2", "Metal3")
                stubs.append((nets["D"], dx, m.D.bottom))
                if dev.ng == 1:
                    rect("Metal2", m.G.left - 0.3, m.G.bottom, m.G.right + 0.3, m.G.top)
                    gx = (m.G.left + m.G.right - BPD_STUB) / 2
                else:
                    gx = m.G.left
                via(max(gx, m.G.left), m.G.bottom, min(gx + BPD_STUB, m.G.right), m.G.top, "Metal2", "Metal3")
                stubs.append((nets["G"], gx, m.G.bottom))
            column += slots * 6

    control_end = xm + column

    # load replica at the end of the first load row, clear of the control
    # row's slots, so that its drain and gate rise straight to their pads
    replica = mos(replica_dev, max(rights[0], xm + column + 1.0), row1_y)
    bridge([row1[-1].S, replica.S])
    main_w = max(load_cap.bbox.right, replica.bbox.right, rights[1]) - xm + BPD_FRAME_RIGHT
    width = xm + main_w + 1.0
    cell, t = place("ntap1", {"w": f"{replica.bbox.right - x0 - 0.48:.2f}u", "l": "1u"}, x0, ntap_y)
    row_tap = max(shapes(cell, t, "Metal1"), key=lambda b: b.area())
    rect("NWell", x0, row1_y, replica.bbox.right, row2_y)
    rect("NWell", x0, row2_y - 0.5, rights[1], row2_y + load_h)
    ptap_frame(xm, BPD_FRAME_Y, xm + main_w, frame_top)

    # wells and taps of the control row
    tap_y = control_y + tallest + BPD_TAP_CLEAR
    p0 = min(a for a, b in spans["pmosHV"]) - 2.0
    p1 = max(b for a, b in spans["pmosHV"]) + 2.4
    n0 = min(a for a, b in spans["other"]) - 2.0
    cell, t = place("ntap1", {"w": f"{p1 - p0 - 0.48:.2f}u", "l": "1u"}, p0, tap_y)
    control_tap = max(shapes(cell, t, "Metal1"), key=lambda b: b.area())
    rect("NWell", p0, control_y - 0.9, p1, tap_y + 1.48)
    tap_x0 = xm + main_w - 1.06
    place("ptap1", {"w": f"{tap_x0 - n0 - 0.4:.2f}u", "l": "1u"}, n0, tap_y)
    place("ptap1", {"w": "1u", "l": f"{tap_y - frame_top - 0.8 - 0.06:.2f}u"}, tap_x0, frame_top + 0.4)
    rect("Activ", n0 + 0.5, tap_y + 0.03, xm + main_w - 0.03, tap_y + 1.03)
    rect("pSD", n0 + 0.5, tap_y, xm + main_w, tap_y + 1.06)
    rect("Metal1", n0 + 0.5, tap_y + 0.11, xm + main_w - 0.11, tap_y + 0.95)
    rect("Activ", tap_x0 + 0.03, frame_top - 0.86, tap_x0 + 1.03, tap_y + 0.5)
    rect("pSD", tap_x0, frame_top - 0.86, tap_x0 + 1.06, tap_y + 0.5)
    rect("Metal1", tap_x0 + 0.11, frame_top - 0.86, tap_x0 + 0.95, tap_y + 0.5)

    # HEIGHT AND LEFT CHANNEL
    track_y = tap_y + TAP + BPD_TRACK_CLEAR
    track = {net: track_y + i * BPD_TRACK_PITCH for i, net in enumerate(BPD_TRACKS)}
    top = track[BPD_TRACKS[-1]] + BPD_TRACK_W + BPD_TOP_CLEAR + BPD_RAIL
    ports = {}
    pads = {}
    fb_x = (xm - 24.0, xm - 22.8)
    in_x = (xm - 7.3, xm - 5.3)
    pg_x = {"PG1": (xm - 4.5, xm - 3.5), "PG2": (xm - 2.7, xm - 1.7)}

    # OUT BUS
    # Over the drains of the driver and of the first load row, clear of the
    # gate straps of both.
    bus = (driver[0].D.bottom, max(driver[0].D.bottom + BPD_OUT_BUS, row1[0].D.top))
    if bus[1] > row1[0].G.bottom - GATE_CLEAR:
        raise LayoutError("bpd: the OUT bus reaches the first load row's gate strap")
    rect("TopMetal1", xm - 19.0, bus[0], xm + main_w - 1.0, bus[1])
    out_x = xm + main_w / 2 - BPD_OUT_PORT_W / 2
    rect("TopMetal1", out_x, 0.0, out_x + BPD_OUT_PORT_W, bus[0] + 1.0)
    ports["OUT"] = ("TopMetal1", db.DBox(x + out_x, y, x + out_x + BPD_OUT_PORT_W, y + bus[0]))

    # feedback capacitor and resistor
    feedback_cap = sch.take("bpd", "XCF")
    cf_left = xm - 14.6
    cell, t = place("cmim", cap_params(feedback_cap), cf_left, driver_y)
    if cell.dbbox().width() + cf_left > in_x[0] or feedback_cap.m != 1:
        raise LayoutError(f"{feedback_cap} does not fit the driver's left channel")
    rect("Metal5", cf_left - 1.8, driver_y, cf_left + 0.5, driver_y + 1.8)
    via(cf_left - 1.8, driver_y, cf_left - 0.2, driver_y + 1.8, "Metal3", "Metal5")
    plate = shapes(cell, t, "TopMetal1")[0]
    rect("TopMetal1", plate.left, min(plate.top - 1.0, bus[0]), plate.right, bus[0] + 1.0)
    feedback = sch.take("bpd", "XRF")
    cell, t = place("rppd", rppd_params(feedback, top - 2 * BPD_RAIL - driver_y, bends=False), xm - 21.8, driver_y)
    heads = sorted(shapes(cell, t, "Metal1"), key=lambda b: b.bottom)
    via(fb_x[0], driver_y, fb_x[1], driver_y + 0.8, "Metal1", "Metal3")
    rect("Metal1", fb_x[0], heads[0].bottom, heads[0].right, heads[0].top)
    rect("Metal3", fb_x[0], driver_y, cf_left - 0.2, driver_y + 1.0)
    head = heads[-1]
    stack = (head.bottom - 0.9, head.top + 0.9)
    via(xm - 19.0, stack[0], xm - 16.8, stack[1], "Metal1", "TopMetal1")
    rect("TopMetal1", xm - 19.0, min(stack[0], bus[0]), xm - 16.8, max(stack[1], bus[1]))
    rect("Metal1", head.left, head.bottom, xm - 18.0, head.top)
    rect("Metal3", fb_x[0], driver_y, fb_x[1], top)
    pads["FB"] = (fb_x[0] - 0.6, fb_x[0] - 0.6 + BPD_PAD_W)

    # gate coupling capacitors
    couplings = [sch.take("bpd", "XCP1"), sch.take("bpd", "XCP2")]
    cap_top = top - BPD_RAIL - 1.0
    right = xm - BPD_CAP_CLEAR
    plates = []
    for dev, row in zip(reversed(couplings), reversed(rows)):
        if dev.m != 1:
            raise LayoutError(f"{dev}: the drawing has room for one plate")
        params = cap_params(dev)
        w, h = d.size("cmim", params)
        bottom = min(cap_top - h, row[0].G.bottom - 2.0)
        cell, t = place("cmim", params, right - w, bottom)
        plates.append((shapes(cell, t, "Metal5")[0], shapes(cell, t, "TopMetal1")[0]))
        if right - w < 0:
            raise LayoutError(f"bpd: {dev} runs past the group's left edge")
        right -= w + BPD_CAP_GAP
    plates.reverse()
    lower = max(tm1.bottom for m5, tm1 in plates) + 1.0
    upper = min(tm1.top for m5, tm1 in plates) - 1.0
    if upper - lower < 2.5:
        raise LayoutError("bpd: the gate coupling capacitors' top plates do not overlap for the IN strap")
    rect("TopMetal1", plates[0][1].right - 2.0, upper - 4.0, plates[1][1].left + 2.0, upper - 1.0)

    # load gate lines
    for net, (m5, tm1), row, reach in zip(("PG1", "PG2"), plates, rows, (2.2, 1.6)):
        gy = (row[0].G.bottom, row[0].G.top)
        rect("Metal5", m5.right - 0.5, gy[0] - 0.8, m5.right + reach, gy[1] + 0.8)
        via(m5.right + reach - 1.4, gy[0] - 0.8, m5.right + reach, gy[1] + 0.8, "Metal2", "Metal5")
        rect("Metal2", m5.right + reach - 1.4, gy[0], xm + 3.5, gy[1])
        via(pg_x[net][0], gy[0], pg_x[net][1], gy[1], "Metal2", "Metal3")
        rect("Metal3", pg_x[net][0], gy[0], pg_x[net][1], track[net] + BPD_TRACK_W)

    # IN from the top plates to the driver gates
    rect("TopMetal1", plates[1][1].right - 2.0, upper - 2.5, in_x[1] + 0.2, upper)
    via(in_x[0] - 0.2, upper - 2.5, in_x[1] + 0.2, upper, "Metal3", "TopMetal1")
    gate_y = (driver[0].G.bottom, driver[0].G.top)
    via(in_x[0], gate_y[0] - 0.5, in_x[1], gate_y[1] + 0.4, "Metal2", "Metal3")
    rect("Metal2", in_x[0], gate_y[0] - 0.5, xm + 2.0, gate_y[1] + 0.4)
    rect("Metal2", xm + 1.0, gate_y[0], driver[0].G.left + 0.5, gate_y[1])
    rect("Metal3", in_x[0], gate_y[0] - 0.5, in_x[1], top)
    pads["IN"] = (in_x[0] - 0.2, in_x[0] - 0.2 + BPD_PAD_W)

    # SIGNAL TRACKS
    reach = {net: [] for net in BPD_TRACKS}
    for net, sx, sy in stubs:
        ty = track[net]
        rect("Metal3", sx, sy, sx + BPD_STUB, ty + BPD_TRACK_W)
        via(sx, ty, sx + BPD_STUB, ty + BPD_TRACK_W, "Metal2", "Metal3")
        reach[net] += [sx, sx + BPD_STUB]
    for net, (x0_, x1_) in [("IN", in_x)] + list(pg_x.items()):
        via(x0_, track[net], x1_, track[net] + BPD_TRACK_W, "Metal2", "Metal3")
        reach[net] += [x0_, x1_]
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
    if max(max(r) for r in reach.values() if r) > replica.bbox.left - 1.0:
        raise LayoutError("bpd: the signal tracks run over the load replica's risers")

    # replica drain and gate pads
    for net, strap, xc, grow in (("load_drain", replica.D, replica.D.left + 0.3, -1), ("load_gate", replica.G, replica.G.right - 0.3, 1)):
        via(xc - BPD_STUB / 2, strap.bottom, xc + BPD_STUB / 2, strap.top, "Metal2", "Metal3")
        rect("Metal3", xc - BPD_STUB / 2, strap.bottom, xc + BPD_STUB / 2, top)
        pads[net] = tuple(sorted((xc - grow * BPD_STUB / 2, xc + grow * (BPD_PAD_W - BPD_STUB / 2))))

    # SUPPLY AND OUT COLUMNS
    row_span = {"row1": (x0 + 0.64, rights[0] - 0.62), "row2": (x0 + 0.64, rights[1] - 0.62)}
    columns = int((main_w - BPD_PITCH) / BPD_PITCH) + 1
    metal3 = {net: 0.0 for net in BPD_METAL3}
    for k in range(columns):
        s = 3.0 + BPD_PITCH * k
        c0, c1 = xm + s, xm + s + BPD_COLUMN

        # VSS from the driver sources down into the rail
        if c1 < load_cap.S.right:
            metal3["VSS"] += BPD_COLUMN
            rect("Metal3", c0, 1.0, c1, driver[0].S.top)
            tap(db.DBox(xm + 2.5, driver[0].S.bottom, load_cap.S.right, driver[0].S.top), c0, c1)

        # VDD from the load sources up into the rail
        # Past the control row the last resistor's stubs and the replica's
        # pads take the room, so the row's end is fed along its source strap.
        if s in dropped or c1 > min(row_span["row1"][1] - 0.1, control_end - 0.4):
            continue
        c0, c1 = c0 - (BPD_VDD_COLUMN - BPD_COLUMN) / 2, c1 + (BPD_VDD_COLUMN - BPD_COLUMN) / 2
        metal3["VDD"] += BPD_VDD_COLUMN
        rect("Metal3", c0, row1[0].S.bottom, c1, top - 1.0)
        tap(db.DBox(row_span["row1"][0], row1[0].S.bottom, row_span["row1"][1], row1[0].S.top), c0, c1)
        via(c0, row_tap.bottom, c1, row_tap.top, "Metal1", "Metal3")
        if c1 < row_span["row2"][1]:
            tap(db.DBox(row_span["row2"][0], row2[0].S.bottom, row_span["row2"][1], row2[0].S.top), c0, c1)
        if p0 < c0 and c1 < p1:
            via(c0, control_tap.bottom, c1, control_tap.top, "Metal1", "Metal3")

    for k in range(columns):
        o = BPD_PITCH * (k + 1)
        c0, c1 = xm + o, xm + o + BPD_COLUMN
        if c1 < driver[-1].D.right:
            tap(db.DBox(xm + 2.5, driver[0].D.bottom, driver[-1].D.right, driver[0].D.top), c0, c1)
            in_row2 = c1 < row_span["row2"][1]
            col_top = row2[0].D.top if in_row2 else row1[0].D.top
            metal3["OUT"] += BPD_COLUMN
            rect("Metal3", c0, driver[0].D.bottom, c1, col_top)
            tap(db.DBox(row_span["row1"][0], row1[0].D.bottom, row_span["row1"][1], row1[0].D.top), c0, c1)
            if in_row2:
                tap(db.DBox(row_span["row2"][0], row2[0].D.bottom, row_span["row2"][1], row2[0].D.top), c0, c1)
            via(c0, bus[0], c1, bus[1], "Metal3", "TopMetal1")
        elif c0 > load_cap.G.left and c1 < load_cap.G.right:
            tap(load_cap.G, c0, c1)
            via(c0, load_cap.G.bottom, c1, bus[1], "Metal3", "TopMetal1")
    for net, least in BPD_METAL3.items():
        if metal3[net] < least:
            raise LayoutError(f"bpd: {metal3[net]:g} um of {net} columns, {least:g} needed")

    # RAILS
    via(0.0, 0.0, width, BPD_RAIL, "Metal1", "Metal2")
    via(0.0, 0.0, width, BPD_RAIL, "Metal2", "Metal3")
    via(0.0, top - BPD_RAIL, width, top, "Metal1", "Metal2")
    for net, (x0_, x1_) in pads.items():
        rect("Metal3", x0_, top - BPD_RAIL, x1_, top)
        ports[net] = ("Metal3", db.DBox(x + x0_, y + top - BPD_RAIL, x + x1_, y + top))
    gaps = rail_gaps(pads.values(), BPD_PAD_CLEAR)
    edges = [0.0] + [v for gap in gaps for v in gap] + [width]
    segments = list(zip(edges[::2], edges[1::2]))
    for a, b in segments:
        via(a, top - BPD_RAIL, b, top, "Metal2", "Metal3")
    a, b = segments[-1]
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
TRACK_Y = 15.6          # first track above the VSS rail
PLATE_TAP = 2.4         # TopMetal1 to Metal3 stack beside a MIM
BIAS_H = 82.0           # both bias groups share this height, at least
PLATE_EXT = 28.0        # bias_d's bottom plates up to the VDD rail, Metal5
ROW_Y = RAIL_H + 0.6    # nmos row's box above the VSS rail
PMOS_CLEAR = 0.8        # pmos boxes below the VDD rail


def rail(d, x0, x1, y0, gaps=()):
    """Power rail with Metal3 broken at each gap; returns the Metal3 pieces.
    Cuts stay RAIL_END clear of the group's sides, so that the rails of two
    abutting groups merge without a via spacing error."""
    d.rect("Metal1", x0, y0, x1, y0 + RAIL_H)
    d.via(x0 + RAIL_END, y0, x1 - RAIL_END, y0 + RAIL_H, "Metal1", "Metal2")
    edges = [x0] + [v for gap in rail_gaps(gaps, 0.0) for v in gap] + [x1]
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


def resistor(d, device, x, y, longest, rot=0, bends=True):
    """A schematic rppd; returns its box and its two heads, lower or left first."""
    cell, t = d.pcell("rppd", rppd_params(device, longest, bends), x, y, rot)
    heads = sorted(d.shapes_of(cell, t, "Metal1"), key=lambda b: (b.bottom, b.left))
    if len(heads) != 2:
        raise LayoutError(f"{device}: the PCell drew {len(heads)} heads")
    return cell.dbbox().transformed(t), heads


def capacitor(d, device, x, y):
    """A schematic cap_cmim of one plate; returns its box and top plate."""
    if device.m != 1:
        raise LayoutError(f"{device}: the drawing has room for one plate")
    cell, t = d.pcell("cmim", cap_params(device), x, y)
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


class Channel:
    """Metal2 tracks, one per net, with the Metal3 risers that land on them."""

    def __init__(self, d, y0, nets, wide=None):
        self.d = d
        self.w = {net: (wide or {}).get(net, WIRE) for net in nets}
        self.y = {}
        y = y0
        for k, net in enumerate(nets):
            if k:
                y += (self.w[nets[k - 1]] + self.w[net]) / 2 + TRACK_PITCH - WIRE
            self.y[net] = y
        self.y0 = y0 - self.w[nets[0]] / 2
        self.top = y + self.w[nets[-1]] / 2
        self.span = {}
        self.metal3 = []

    def reach(self, net, x0, x1):
        lo, hi = self.span.get(net, (x0, x1))
        self.span[net] = (min(lo, x0), max(hi, x1))

    def note(self, net, box):
        self.metal3.append((net, box))
        return box

    def riser(self, net, strap, xc, w=RISER):
        y, h = self.y[net], self.w[net] / 2
        box = self.d.rect("Metal3", xc - w / 2, min(strap.bottom, y - h), xc + w / 2, max(strap.top, y + h))
        self.d.via(xc - w / 2, strap.bottom, xc + w / 2, strap.top, "Metal2", "Metal3")
        self.d.via(xc - w / 2, y - h, xc + w / 2, y + h, "Metal2", "Metal3")
        self.reach(net, xc - w / 2, xc + w / 2)
        return self.note(net, box)

    def column(self, net, xc, y1, w=RISER):
        """Metal3 from the net's track to y1, for pads and stacks."""
        y, h = self.y[net], self.w[net] / 2
        box = self.d.rect("Metal3", xc - w / 2, min(y - h, y1), xc + w / 2, max(y + h, y1))
        self.d.via(xc - w / 2, y - h, xc + w / 2, y + h, "Metal2", "Metal3")
        self.reach(net, xc - w / 2, xc + w / 2)
        return self.note(net, box)

    def head(self, net, head, xc, w=None):
        """Resistor head out to xc on Metal1, then down to the net's track."""
        y, h = self.y[net], self.w[net] / 2
        w = w or self.w[net]
        self.d.rect("Metal1", min(head.left, xc - w / 2), head.bottom, max(head.right, xc + w / 2), head.top)
        self.d.rect("Metal1", xc - w / 2, y - h, xc + w / 2, head.top)
        self.d.via(xc - w / 2, y - h, xc + w / 2, y + h, "Metal1", "Metal2")
        self.reach(net, xc - w / 2, xc + w / 2)

    def wires(self):
        for net, (x0, x1) in self.span.items():
            hwire(self.d, "Metal2", x0, x1, self.y[net], self.w[net])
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


def centre(box):
    return (box.left + box.right) / 2


# MATCHED MIRRORS
def nmos_mirror(d, sch, cell, names, x, y, ch):
    """An NMOS mirror on the VSS rail as one-finger units in a common-centroid
    row, with a dummy at each end. Sources drop to the rail on Metal2, the
    gates share one bar, each unit's drain rises to its own net's track, and
    the diode's units also tie the bar. Returns the units of each device and
    the row's right edge."""
    devices = {name: sch.take(cell, name) for name in names}
    first = devices[names[0]]
    for dev in devices.values():
        mos_params(dev)
        if (dev.pcell, dev.finger, dev.l, dev.nets[1:]) != (first.pcell, first.finger, first.l, first.nets[1:]):
            raise LayoutError(f"{dev} must share {first.name}'s finger, length, gate and source to be interdigitated")
    if first.pcell != "nmosHV" or first.nets[2] != "VSS":
        raise LayoutError(f"{first}: the mirror row is drawn for NMOS on VSS")
    counts = {name: dev.ng * dev.m for name, dev in devices.items()}
    order = common_centroid(counts, 1, sum(counts.values()))[0]
    unit = ("nmosHV", first.finger, first.l, 1)
    unit_w = d.size("nmosHV", {"w": f"{first.finger:g}u", "l": f"{first.l:g}u", "ng": 1})[0]
    units = {name: [] for name in names}
    live = []
    for k, name in enumerate([None] + order + [None]):
        m = Mos(d, *unit, x + k * unit_w, y + ROW_Y, drain="near")
        if name is None:
            d.rect("Metal2", m.S.left, y + RAIL_H - 0.5, m.S.right, m.G.top)
            continue
        units[name].append(m)
        live.append(m)
        source_drop(d, m, y + RAIL_H)
    bar = d.rect("Metal2", live[0].G.left, live[0].G.bottom, live[-1].G.right, live[0].G.top)
    gate = first.nets[1]
    for name, dev in devices.items():
        for m in units[name]:
            xc = centre(m.D)
            ch.riser(dev.nets[0], m.D, xc)
            if dev.nets[0] == gate:
                drop(d, xc, (bar.bottom + bar.top) / 2, h=bar.height())
    return units, x + (len(order) + 2) * unit_w


def unit_pad(d, ch, net, m, y):
    """A unit's drain riser carried on down to a pad in the VSS rail."""
    xc = centre(m.D)
    pad = db.DBox(xc - PAD_W / 2, y, xc + PAD_W / 2, y + RAIL_H)
    ch.note(net, d.rect("Metal3", pad.left, pad.bottom, pad.right, pad.top))
    ch.note(net, d.rect("Metal3", xc - RISER / 2, y, xc + RISER / 2, m.D.bottom + 0.1))
    return pad


# BIAS_D
# The input mirror runs along the VSS rail, the tracks above it carry its nets
# across the group, and the capacitors and resistors stand over them. The
# level-shift diode sits under the VDD rail. The load replica Xrep is drawn
# beside the driver's load rows, and its gate and drain leave here on pads.
def bias_d(d, sch, x, y, height):
    top = y + height
    rail_y = top - RAIL_H
    ch = Channel(d, y + TRACK_Y, ["IREF_D", "gate", "drain", "VBS", "VBP"])

    # input mirror
    units, row_right = nmos_mirror(d, sch, "bias_d", ("Xin", "Xout", "Xsink", "Xsink_shift"), x + 1.0, y, ch)
    width = row_right - x + 3.5
    middle = x + width / 2
    pads = {"VBS": unit_pad(d, ch, "VBS", units["Xsink_shift"][0], y),
            "load_gate": unit_pad(d, ch, "gate", units["Xsink"][0], y),
            "load_drain": unit_pad(d, ch, "drain", min(units["Xout"], key=lambda m: abs(centre(m.D) - middle)), y)}
    pads["VBP"] = db.DBox(x + width - 1.0 - PAD_W, y, x + width - 1.0, y + RAIL_H)
    iref = db.DBox(x + 1.0, rail_y, x + 1.0 + PAD_W, top)

    # input current down to its track
    ch.note("IREF_D", d.rect("Metal3", iref.left, ch.y["IREF_D"] - WIRE / 2, iref.right, top))
    ch.reach("IREF_D", iref.left, iref.right)
    d.via(iref.left, ch.y["IREF_D"] - WIRE / 2, iref.right, ch.y["IREF_D"] + WIRE / 2, "Metal2", "Metal3")

    # capacitors
    band_y = ch.top + 0.8
    cap_box, cap_plate = capacitor(d, sch.take("bias_d", "Xcap"), x + 3.5, band_y)
    lane1 = cap_box.right + 1.7
    shift_box, shift_plate = capacitor(d, sch.take("bias_d", "Xcap_shift"), lane1 + PLATE_TAP + 2.2, band_y)
    vbs_lane = lane1 + PLATE_TAP + 1.0
    vbp_tap = plate_tap(d, lane1, band_y + 1.5, cap_plate.right - 1.0)
    ch.column("VBP", centre(vbp_tap), vbp_tap.bottom + 0.1, w=PLATE_TAP)
    vbs_tap = plate_tap(d, lane1, shift_box.top - 5.0, shift_plate.left + 1.0)
    d.rect("Metal3", vbs_tap.left, vbs_tap.bottom, vbs_lane + RISER / 2, vbs_tap.bottom + 1.0)

    # bottom plates up to the VDD rail
    for box in (cap_box, shift_box):
        # Kept under 30 um wide, because the taller group made it need slits.
        half = min(box.width() / 2 - 6.0, PLATE_EXT / 2)
        ext = db.DBox(box.center().x - half, box.top - 1.0, box.center().x + half, top - 0.3)
        d.rect("Metal5", ext.left, ext.bottom, ext.right, ext.top)
        d.via(ext.left, rail_y + 0.3, ext.right, top - 0.3, "Metal3", "Metal5")

    # level-shift diode
    diode_dev = sch.take("bias_d", "Xshift_diode")
    diode = place_mos(d, diode_dev, shift_box.left + 2.0, rail_y - PMOS_CLEAR - mos_size(d, diode_dev)[1])
    tap_well = ntap_row(d, shift_box.left + 0.5, shift_box.right - 0.5, rail_y)
    d.rect("NWell", shift_box.left, diode.bbox.bottom, shift_box.right, tap_well.top)
    strap_riser(d, diode.S, centre(diode.S), rail_y + 0.5)
    d.rect("Metal2", vbs_lane - RISER / 2, diode.D.bottom, diode.D.right, diode.D.top)
    gate_tab(d, diode.G, vbs_lane)
    ch.column("VBS", vbs_lane, diode.G.bottom + WIRE)
    drop(d, vbs_lane, (diode.D.bottom + diode.D.top) / 2)
    drop(d, vbs_lane, diode.G.bottom + WIRE / 2)

    # resistors
    room = rail_y - 1.0 - band_y - 1.22
    shift_bb, shift_heads = resistor(d, sch.take("bias_d", "Xshift"), shift_box.right + 1.6, band_y, room)
    filter_bb, filter_heads = resistor(d, sch.take("bias_d", "Xfilter"), shift_bb.right + 0.6, band_y, room,
                                       bends=False)
    ch.head("drain", shift_heads[0], centre(shift_heads[0]))
    ch.head("gate", shift_heads[1], centre(shift_heads[1]))
    ch.head("gate", filter_heads[0], centre(filter_heads[0]))

    # vbp line down the right edge
    vbp = pads["VBP"]
    head = filter_heads[1]
    d.rect("Metal1", head.left, head.bottom, head.right, head.top + 0.7)
    d.via(head.left, head.top - 0.3, head.right, head.top + 0.7, "Metal1", "Metal3")
    ch.note("VBP", d.rect("Metal3", head.left, head.top - 0.3, vbp.right, head.top + 0.7))
    ch.note("VBP", d.rect("Metal3", vbp.left, y, vbp.right, head.top + 0.7))
    ch.column("VBP", centre(vbp), y, w=PAD_W)
    if filter_bb.right > vbp.left - 1.0:
        raise LayoutError("bias_d: the resistors run into the VBP line")

    ptap_row(d, x + 0.5, x + width - 0.5, y)
    vss = rail(d, x, x + width, y, [pad_gap(p) for p in pads.values()])
    vdd = rail(d, x, x + width, rail_y, [pad_gap(iref)])
    ch.wires()
    ports = {net: ("Metal3", pad) for net, pad in pads.items()}
    ports.update({
        "IREF_D": ("Metal3", iref),
        "VDD": ("Metal3", max(vdd, key=lambda b: b.width())),
        "VSS": ("Metal3", max(vss, key=lambda b: b.width())),
    })
    return {"bbox": db.DBox(x, y, x + width, top), "ports": ports}


# BIAS_M
# The input mirror runs along the VSS rail with the RANGE switches and the
# inverter's NMOS after it. The PMOS mirror stands in rows under the VDD rail,
# every row holding its share of each device: the diode in the middle, the
# sides that feed replica_b, the high range and the low range split in halves
# either side of it, and a dummy at each end. A VDD bus with its own ntap runs
# over every row below the first. The PMOS switches follow the rows. The line
# capacitors and the bypass capacitor sit over the tracks and the middle
# wiring, below the rows. The right-hand part (switches, pads, filters) keeps
# its spacing from the first NMOS switch.
BIAS_M_GAP = 14.5       # nmos mirror to the first switch, room for the VBA and RANGE pads
PMOS_GAP = 3.1          # pmos mirror to its switches
PMOS_STEP = 5.5         # between the pmos switches
SWITCH_CLEAR = 7.4      # last pmos switch to the first nmos switch
PMOS_ROWS = 3
MIRROR = ("Xdiode", "Xlow_b", "Xhigh_b", "Xhigh", "Xlow")   # from the middle of a row outwards
BUS_RISER = 2.0         # VDD from a bus up to the rail
RISER_SPACE = 0.3       # between risers of one row and risers passing it
SOURCE_SPLIT = 12.0     # parts wider than this take three VDD risers, others one
WIDE = {"replica": 1.2, "replica_b": 1.2}          # tracks carrying a replica's 1 mA
BYPASS_STACK = 0.9 + PLATE_TAP + 1.0               # Xbypass top to the lowest row
FILTER_JOIN = 1.0       # filter head onto its line, two via rows for 1 mA


def pmos_plan(d, sch):
    """Parts of the PMOS mirror as (name, fingers) a row, a row's height and
    its widest PCell sequence, read without taking the devices."""
    cell = sch.cell("bias_m")
    devices = {}
    for name in MIRROR:
        dev = cell.get(name.upper())
        if dev is None:
            raise LayoutError(f"bias_m has no {name}, which the mirror rows place")
        if dev.pcell != "pmosHV" or dev.nets[2] != "VDD" or dev.nets[3] != "VDD":
            raise LayoutError(f"{dev}: the mirror rows are drawn for PMOS on VDD")
        mos_params(dev)
        devices[name] = dev
    edge = devices[MIRROR[-1]]
    rows = []
    for r in range(PMOS_ROWS):
        share = {}
        for name, dev in devices.items():
            total = dev.ng * dev.m
            share[name] = total // PMOS_ROWS + (1 if r < total % PMOS_ROWS else 0)
        left, right = [], []
        for name in MIRROR[1:]:
            half = share[name] // 2
            left.insert(0, (name, share[name] - half))
            right.append((name, half))
        row = [(None, 2)] + left + [("Xdiode", share["Xdiode"])] + right + [(None, 2)]
        rows.append([(name, n) for name, n in row if n])
    height = 0.0
    for row in rows:
        for name, n in row:
            ref = devices[name] if name else edge
            height = max(height, d.size("pmosHV", {"w": f"{ref.finger * n:g}u", "l": f"{ref.l:g}u", "ng": n})[1])
    for name in ("Xpass_p", "Xpullup", "Xinv_p"):
        height = max(height, mos_size(d, cell[name.upper()])[1])
    block = PMOS_ROWS * (height + PMOS_CLEAR) + (PMOS_ROWS - 1) * (RAIL_H + PMOS_CLEAR)
    return {"devices": devices, "rows": rows, "height": height, "block": block, "edge": edge}


def bias_height(d, sch):
    """Both bias groups' height: bias_m's mirror rows stand clear above its
    capacitors and the bypass stack."""
    cell = sch.cell("bias_m")
    caps = max(d.size("cmim", cap_params(cell[name.upper()]))[1] for name in ("Xcap_a", "Xcap_b", "Xbypass"))
    need = TRACK_Y - 0.1 + caps + BYPASS_STACK + pmos_plan(d, sch)["block"] + RAIL_H
    return max(BIAS_H, math.ceil(need))


def pick(net, strap, fraction, taken, y0, y1, w=RISER, keep=None):
    """x of a riser along a strap, as near the fraction as it stands clear of
    the risers of other nets in taken that share its height. keep is (width,
    top): the riser holds that width from y0 up to top, for a stack."""
    keep, keep_top = keep or (w, y1)
    wanted = strap.left + w / 2 + fraction * (strap.width() - w)
    steps = int((strap.width() - w) / 0.05)
    shared = sorted({snap((a0 + a1) / 2) for other, a0, a1, b0, b1 in taken
                     if other == net and abs(a1 - a0 - w) < 1e-6 and b0 < y1 and y0 < b1
                     and strap.left + w / 2 <= (a0 + a1) / 2 <= strap.right - w / 2},
                    key=lambda v: abs(v - wanted))
    scan = sorted((snap(strap.left + w / 2 + k * 0.05) for k in range(steps + 1)), key=lambda v: abs(v - wanted))

    # A riser of the same net is either landed on exactly or kept clear,
    # because two offset boxes leave notches and merged via cuts.
    for xc in shared + scan:
        if all(xc + keep / 2 + RISER_SPACE <= a0 or xc - keep / 2 - RISER_SPACE >= a1
               or (other == net and abs((a0 + a1) / 2 - xc) < 1e-6)
               for other, a0, a1, b0, b1 in taken if b0 < y1 and y0 < b1):
            taken.append((net, xc - w / 2, xc + w / 2, y0, y1))
            taken.append((net, xc - keep / 2, xc + keep / 2, y0, keep_top))
            return xc
    raise LayoutError(f"no room for a riser on the strap at {strap}")


def pmos_mirror(d, sch, x, rail_y, ch):
    """The mirror rows from the rail down. Returns the bypass risers
    (Xdiode's gate and drain in the first row), the lowest row's bottom and
    the right edge."""
    plan = pmos_plan(d, sch)
    devices = plan["devices"]
    for name in MIRROR:
        sch.take("bias_m", name)
    taken = []
    low = ch.y0 - 1.0
    top = rail_y
    right = x
    bypass = None
    buses = []
    for r, row in enumerate(plan["rows"]):
        if r:
            bus_y = top - PMOS_CLEAR - RAIL_H
            buses.append(bus_y)
            top = bus_y
        row_top = top - PMOS_CLEAR
        supply = top + (0.5 if r == 0 else RAIL_H - 0.3)

        def source(strap, fraction):
            xc = pick("VDD", strap, fraction, taken, strap.bottom, supply)
            ch.note("VDD", strap_riser(d, strap, xc, supply))
            if r:
                d.via(xc - RISER / 2, supply - RAIL_H + 0.6, xc + RISER / 2, supply, "Metal2", "Metal3")
        sx = x
        for name, n in row:
            ref = devices[name] if name else plan["edge"]
            params = {"w": f"{ref.finger * n:g}u", "l": f"{ref.l:g}u", "ng": n}
            box_w, box_h = d.size("pmosHV", params)
            m = Mos(d, "pmosHV", ref.finger * n, ref.l, n, sx, row_top - box_h)
            sx += box_w
            if name is None:
                d.rect("Metal2", m.S.left, min(m.S.bottom, m.D.bottom), m.S.right, m.G.top)
                source(m.S, 0.5)
                continue
            first_diode = r == 0 and name == "Xdiode"
            keep = (PLATE_TAP, rail_y - plan["block"] - 0.1) if first_diode else None
            drain_net, gate_net = devices[name].nets[:2]
            drain = pick(drain_net, m.D, 0.3, taken, low, m.D.top, keep=keep)
            gate = pick(gate_net, m.G, 0.7, taken, low, m.G.top, keep=keep)
            for fraction in ((0.05, 0.5, 0.95) if m.S.width() > SOURCE_SPLIT else (0.5,)):
                source(m.S, fraction)
            ch.riser(drain_net, m.D, drain)
            ch.riser(gate_net, m.G, gate)
            if first_diode:
                bypass = (gate, drain)
        right = max(right, sx)
        top = row_top - plan["height"]

    # vdd buses, joined to the rail beyond the right end of the rows
    riser_x = right + 0.4
    for bus_y in buses:
        d.rect("Metal1", x, bus_y, riser_x + BUS_RISER, bus_y + RAIL_H)
        d.via(x + RAIL_END, bus_y, riser_x + BUS_RISER, bus_y + RAIL_H, "Metal1", "Metal2")
        ntap_row(d, x + 0.5, right - 0.5, bus_y)
    if buses:
        ch.note("VDD", d.rect("Metal3", riser_x, min(buses), riser_x + BUS_RISER, rail_y + 0.5))
        for bus_y in buses:
            d.via(riser_x, bus_y, riser_x + BUS_RISER, bus_y + RAIL_H, "Metal2", "Metal3")
    return bypass, top, riser_x + BUS_RISER


def bias_m(d, sch, x, y, height):
    top = y + height
    rail_y = top - RAIL_H
    ch = Channel(d, y + TRACK_Y, ["IREF_M", "diode_drain", "mirror_gate", "high_gate", "RANGE",
                                  "RANGE_B", "replica", "replica_b", "VBB"], WIDE)
    middle_y = ch.top + 0.8
    switches = {name: sch.take("bias_m", name) for name in (
        "Xpass_n", "Xinv_n", "Xpass_p", "Xpullup", "Xinv_p")}

    # mirrors
    nmos_right = nmos_mirror(d, sch, "bias_m", ("Xin", "Xout", "Xsink"), x + 1.0, y, ch)[1]
    bypass_risers, rows_bottom, pmos_right = pmos_mirror(d, sch, x + 5.0, rail_y, ch)
    tallest = max(mos_size(d, switches[name])[1] for name in ("Xpass_p", "Xpullup", "Xinv_p"))
    pmos_y = rail_y - PMOS_CLEAR - tallest

    # range switches on the pmos side
    xpass_p = place_mos(d, switches["Xpass_p"], pmos_right + PMOS_GAP, pmos_y, drain="near")
    xpullup = place_mos(d, switches["Xpullup"], xpass_p.bbox.left + PMOS_STEP, pmos_y)
    xinv_p = place_mos(d, switches["Xinv_p"], xpullup.bbox.left + PMOS_STEP, pmos_y)
    switch_x = max(nmos_right + BIAS_M_GAP, xinv_p.bbox.right + SWITCH_CLEAR)

    # range switches and inverter on the nmos side
    row_y = y + ROW_Y
    xpass_n = place_mos(d, switches["Xpass_n"], switch_x, row_y, drain="near")
    xinv_n = place_mos(d, switches["Xinv_n"], switch_x + 4.5, row_y, drain="near")
    source_drop(d, xinv_n, y + RAIL_H)
    width = switch_x + 55.0 - x

    # ports
    iref = db.DBox(x + 1.0, rail_y, x + 1.0 + PAD_W, top)
    range_x = switch_x - 2.5
    range_pad = db.DBox(range_x - PAD_W / 2, rail_y, range_x + PAD_W / 2, top)
    vba_x = switch_x - 5.6
    vba = db.DBox(vba_x - PAD_W / 2, y, vba_x + PAD_W / 2, y + RAIL_H)
    replica = db.DBox(switch_x + 18.5, y, switch_x + 18.5 + PAD_W, y + RAIL_H)
    replica_b = db.DBox(switch_x + 9.0, y, switch_x + 9.0 + PAD_W, y + RAIL_H)
    range_b = db.DBox(switch_x + 29.5, y, switch_x + 29.5 + PAD_W, y + RAIL_H)
    vbb_x = switch_x + 52.4
    vbb = db.DBox(vbb_x - PAD_W / 2, y, vbb_x + PAD_W / 2, y + RAIL_H)
    vss = rail(d, x, x + width, y, [pad_gap(p) for p in (vba, replica, replica_b, range_b, vbb)])
    vdd = rail(d, x, x + width, rail_y, [pad_gap(iref), pad_gap(range_pad)])

    # input current down to its track
    ch.note("IREF_M", d.rect("Metal3", iref.left, ch.y["IREF_M"] - WIRE / 2, iref.right, top))
    ch.reach("IREF_M", iref.left, iref.right)
    d.via(iref.left, ch.y["IREF_M"] - WIRE / 2, iref.right, ch.y["IREF_M"] + WIRE / 2, "Metal2", "Metal3")

    # switch and inverter terminals
    ch.riser("mirror_gate", side(d, xpass_n.S, xpass_n.S.left - 1.0), xpass_n.S.left - 1.0)
    ch.riser("RANGE", xpass_n.G, centre(xpass_n.G))
    ch.riser("high_gate", side(d, xpass_n.D, xpass_n.D.right + 1.0), xpass_n.D.right + 1.0)
    ch.riser("RANGE", side(d, xinv_n.G, xinv_n.S.left - 1.0), xinv_n.S.left - 1.0)
    ch.riser("RANGE_B", xinv_n.D, centre(xinv_n.D))

    ch.riser("mirror_gate", side(d, xpass_p.S, xpass_p.S.left - 1.0), xpass_p.S.left - 1.0)
    ch.riser("RANGE_B", xpass_p.G, centre(xpass_p.G))
    ch.riser("high_gate", side(d, xpass_p.D, xpass_p.D.right + 1.0), xpass_p.D.right + 1.0)
    pull_source = side(d, xpullup.S, xpullup.S.left - 1.0)
    ch.note("VDD", strap_riser(d, pull_source, xpullup.S.left - 1.0, rail_y + 0.5))
    ch.riser("RANGE", xpullup.G, centre(xpullup.G))
    ch.riser("high_gate", side(d, xpullup.D, xpullup.D.right + 1.0), xpullup.D.right + 1.0)
    inv_source = side(d, xinv_p.S, xinv_p.S.left - 1.0)
    ch.note("VDD", strap_riser(d, inv_source, xinv_p.S.left - 1.0, rail_y + 0.5))
    ch.riser("RANGE_B", xinv_p.D, centre(xinv_p.D))
    ch.riser("RANGE", side(d, xinv_p.G, range_x), range_x)
    ch.note("RANGE", d.rect("Metal3", range_pad.left, xinv_p.G.bottom, range_pad.right, top))
    tap_well = ntap_row(d, x + 5.5, xinv_p.bbox.right - 0.5, rail_y)
    d.rect("NWell", x + 5.0, min(pmos_y, rows_bottom), xinv_p.bbox.right, tap_well.top)

    # level-shift resistor
    # Xshift keeps at least one bend, so that both heads come out at its left end.
    shift = sch.take("bias_m", "Xshift")
    shift_bb, shift_heads = resistor(d, shift, x + 6.0, middle_y, min(range_x - x - 30.0, shift.l / 2), rot=90)
    lower, upper = sorted(shift_heads, key=lambda b: b.bottom)
    ch.head("mirror_gate", lower, shift_bb.right + 0.6)
    ch.head("diode_drain", upper, shift_bb.right + 1.8)

    # capacitors
    # The plates sit over the channel and the middle wiring, which the kit
    # allows. Only bias nets run under Xbypass, whose Metal5 plate is mirror_gate.
    plate_y = y + TRACK_Y - 0.1
    caps = {name: sch.take("bias_m", name) for name in ("Xcap_a", "Xcap_b", "Xbypass")}
    cap_w = {name: d.size("cmim", cap_params(dev))[0] for name, dev in caps.items()}
    cap_b_box, cap_b_plate = capacitor(d, caps["Xcap_b"], vbb_x - PLATE_TAP / 2 - 1.0 - cap_w["Xcap_b"], plate_y)
    cap_a_box, cap_a_plate = capacitor(d, caps["Xcap_a"], vba_x - PLATE_TAP / 2 - 1.0 - cap_w["Xcap_a"], plate_y)
    gate_x, drain_x = bypass_risers
    bypass_x = min(cap_a_box.left - 1.3 - cap_w["Xbypass"], (gate_x + drain_x - cap_w["Xbypass"]) / 2)
    bypass_box, bypass_plate = capacitor(d, caps["Xbypass"], bypass_x, plate_y)
    if cap_b_box.left < vba_x + PLATE_TAP / 2 + 1.0 or bypass_box.left < x + 1.0:
        raise LayoutError("bias_m: the line and bypass capacitors do not fit between their taps")
    if max(cap_a_box.top, cap_b_box.top, bypass_box.top) + BYPASS_STACK > rows_bottom + 1e-6:
        raise LayoutError("bias_m: the capacitors run into the mirror rows")

    # bypass plates onto the diode's gate and drain risers
    if not (bypass_box.left + PLATE_TAP < min(gate_x, drain_x) and max(gate_x, drain_x) < bypass_box.right - PLATE_TAP):
        raise LayoutError("bias_m: Xbypass does not lie under Xdiode's gate and drain risers")
    stack_y = bypass_box.top + 0.9
    d.rect("Metal5", gate_x - PLATE_TAP / 2, bypass_box.top - 0.6, gate_x + PLATE_TAP / 2, stack_y + PLATE_TAP)
    d.via(gate_x - PLATE_TAP / 2, stack_y, gate_x + PLATE_TAP / 2, stack_y + PLATE_TAP, "Metal3", "Metal5")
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
    room = pmos_y - middle_y - 3.0
    _, filter_a = resistor(d, sch.take("bias_m", "Xfilter_a"), switch_x - 0.5, middle_y + 0.8, room, bends=False)
    _, filter_b = resistor(d, sch.take("bias_m", "Xfilter_b"), switch_x + 39.5, middle_y + 0.8, room, bends=False)
    ch.head("replica", filter_a[0], centre(filter_a[0]))
    ch.head("replica_b", filter_b[0], centre(filter_b[0]))
    for head, line in ((filter_a[1], vba_line), (filter_b[1], vbb)):
        d.rect("Metal1", head.left, head.bottom, head.right, head.top + FILTER_JOIN)
        d.via(head.left, head.top, head.right, head.top + FILTER_JOIN, "Metal1", "Metal2")
        d.rect("Metal2", min(head.left, line.left), head.top, max(head.right, line.right), head.top + FILTER_JOIN)
        d.via(line.left, head.top, line.right, head.top + FILTER_JOIN, "Metal2", "Metal3")

    # bottom plates of the line capacitors to VSS
    d.rect("Metal5", cap_a_box.right - 1.0, cap_a_box.top - 3.0, cap_b_box.left + 1.0, cap_a_box.top)
    d.rect("Metal5", switch_x + 33.5, y + 0.3, switch_x + 47.5, cap_b_box.bottom + 1.0)
    d.via(switch_x + 33.5, y + 0.3, switch_x + 47.5, y + RAIL_H - 0.3, "Metal3", "Metal5")

    # ports to the bottom edge
    ch.column("replica", centre(replica), y, w=PAD_W)
    ch.column("replica_b", centre(replica_b), y, w=PAD_W)
    ch.column("RANGE_B", centre(range_b), y, w=PAD_W)
    ptap_row(d, x + 0.5, x + width - 0.5, y)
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
            "replica_b": ("Metal3", replica_b),
            "VDD": ("Metal3", max(vdd, key=lambda b: b.width())),
            "VSS": ("Metal3", max(vss, key=lambda b: b.width())),
        },
    }


# CORE FLOORPLAN (um)
# pa_main at the bottom with its capacitors either side, the driver right above
# it, both bias cells on top. Signals between the groups run in the channel
# between the driver and the bias cells, bias lines for the array down the left
# side and under it. VSS comes down the left side, VDD down the right side.
WIRE_W = 1.0                # Metal3 and Metal4 signal wires
TRACK = 2.5
GROUP_GAP = 4.0             # between pa_main and the driver
CHANNEL_GAP = 3.0           # driver top to the first track, last track to the bias cells
BPD_X = -5.0
CORE_BOTTOM = -15.5
CORE_LEFT = -47.0
VSS_TRUNK = (-26.0, -8.0)   # Metal3 and Metal5
LEFT_LANES = {"RANGE": -30.0, "VBA": -33.0, "VBB": -36.0, "replica": -39.0, "replica_b": -42.0}
UNDER_TRACKS = {"VBA": -4.0, "replica": -7.0, "VBB": -10.0, "replica_b": -13.0}
MID_TRACKS = ["RANGE_B", "RANGE", "VBS", "VBP", "load_drain", "load_gate", "VBA", "VBB", "replica", "replica_b",
              "IN", "FB"]
REPLICA_W = 1.6             # replica lines, 1 mA
VDD_TRUNK_W = 12.0          # Metal3 to Metal5
VDD_TRUNK_CLEAR = 4.0       # bias_m to the VDD trunk

# Trunk currents: the driver's 60 mA design current at the LEF's 2 mA/um on
# Metal3 plus Metal5 needs 15 um for VSS; three layers need 10 um for VDD.


def run(d, points, legs, net, w=WIRE_W):
    """A wire along points: vertical legs on Metal3, horizontal on Metal4.
    Every leg is kept in legs, so that crossings of two nets on one metal
    can be found."""
    h = w / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 == x1:
            box = d.rect("Metal3", x0 - h, min(y0, y1) - h, x0 + h, max(y0, y1) + h)
        else:
            box = d.rect("Metal4", min(x0, x1) - h, y0 - h, max(x0, x1) + h, y0 + h)
        legs.append((net, "Metal3" if x0 == x1 else "Metal4", box))
    for x, y in points[1:-1]:
        d.via(x - h, y - h, x + h, y + h, "Metal3", "Metal4")


def check_legs(legs):
    for i, (net, layer, box) in enumerate(legs):
        for other, layer2, box2 in legs[i + 1:]:
            if net != other and layer == layer2 and box.enlarged(0.21, 0.21).overlaps(box2):
                raise LayoutError(f"core: {net} and {other} cross on {layer} at {box} / {box2}")


def centre_x(port):
    return port[1].center().x


def trunks(d, groups, plan):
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

    x0 = groups["bias_m"]["bbox"].right + VDD_TRUNK_CLEAR
    x1 = x0 + VDD_TRUNK_W
    low = bpd["ports"]["VDD"][1]
    high = groups["bias_m"]["ports"]["VDD"][1]
    edge = groups["bias_m"]["bbox"].right
    d.via(x0, low.bottom, x1, plan["core_top"], "Metal3", "Metal5")
    d.rect("Metal3", low.right - 0.5, low.bottom, x0 + 0.5, low.top)
    d.rect("Metal3", edge - 0.5, high.bottom, x0 + 0.5, high.top)
    return db.DBox(x0, high.top, x1, plan["core_top"])


def channel(d, groups, plan):
    """Bias lines and RANGE between the bias cells, the driver and the array."""
    pa, bpd = groups["pa_main"]["ports"], groups["bpd"]["ports"]
    bias = dict(groups["bias_d"]["ports"])
    bias.update(groups["bias_m"]["ports"])
    track = {net: plan["channel"] + k * TRACK for k, net in enumerate(MID_TRACKS)}
    up = bpd["VBP"][1].top
    down = bias["VBP"][1].bottom
    legs = []

    for net in ("VBP", "VBS", "RANGE_B", "load_gate", "load_drain"):
        y = track[net]
        run(d, [(centre_x(bias[net]), down), (centre_x(bias[net]), y),
                (centre_x(bpd[net]), y), (centre_x(bpd[net]), up)], legs, net)

    for net in ("VBA", "VBB", "replica", "replica_b"):
        lane, pad = LEFT_LANES[net], pa[net][1]
        run(d, [(centre_x(bias[net]), down), (centre_x(bias[net]), track[net]),
                (lane, track[net]), (lane, UNDER_TRACKS[net]),
                (pad.center().x, UNDER_TRACKS[net]), (pad.center().x, pad.top)], legs, net,
            REPLICA_W if net.startswith("replica") else WIRE_W)

    pad = bias["RANGE"][1]
    lane = LEFT_LANES["RANGE"]
    run(d, [(pad.center().x, pad.bottom), (pad.center().x, plan["top_track"]), (lane, plan["top_track"]),
            (lane, track["RANGE"]), (centre_x(bpd["RANGE"]), track["RANGE"]),
            (centre_x(bpd["RANGE"]), up)], legs, "RANGE")

    pins = {}
    for net in ("IN", "FB"):
        y = track[net]
        run(d, [(centre_x(bpd[net]), up), (centre_x(bpd[net]), y), (CORE_LEFT + 1.0, y)], legs, net)
        pins[net] = d.rect("Metal3", CORE_LEFT, y - 1.0, CORE_LEFT + 2.0, y + 1.0)
        d.via(CORE_LEFT, y - 1.0, CORE_LEFT + 2.0, y + 1.0, "Metal3", "Metal4")
    check_legs(legs)
    return pins


def core(d, sch):
    for name in ("XPA", "XBPD", "XBD", "XBM"):
        sch.take("sutarc_core", name)
    groups = {"pa_main": pa_main(d, sch, 0.0, 0.0)}
    groups["bpd"] = bpd(d, sch, BPD_X, groups["pa_main"]["bbox"].top + GROUP_GAP)
    plan = {"channel": groups["bpd"]["bbox"].top + CHANNEL_GAP}
    bias_y = plan["channel"] + (len(MID_TRACKS) - 1) * TRACK + WIRE_W / 2 + CHANNEL_GAP
    height = bias_height(d, sch)
    groups["bias_d"] = bias_d(d, sch, 0.0, bias_y, height)
    groups["bias_m"] = bias_m(d, sch, groups["bias_d"]["bbox"].right, bias_y, height)
    plan["top_track"] = groups["bias_d"]["bbox"].top + CHANNEL_GAP
    plan["core_top"] = plan["top_track"] + CHANNEL_GAP

    # driver output onto the X bar
    out = groups["bpd"]["ports"]["OUT"][1]
    bar = groups["pa_main"]["ports"]["IN"][1]
    d.rect("TopMetal1", out.left, bar.bottom, out.right, out.top)

    vdd = trunks(d, groups, plan)
    pins = channel(d, groups, plan)

    # PORTS
    # Reference and RANGE pins go up to the top edge, the drain and the
    # source return down to the bottom edge.
    for net, group in (("IREF_D", "bias_d"), ("IREF_M", "bias_m"), ("RANGE", "bias_m")):
        pad = groups[group]["ports"][net][1]
        pins[net] = d.rect("Metal3", pad.left, pad.top - 0.5, pad.right, plan["core_top"])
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

    left = sch.left_out("sutarc_core")
    if left:
        raise LayoutError("devices of the schematic with no place in the drawing: "
                          + ", ".join(str(dev) for dev in left))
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
core(drawing, Schematic(globals().get("schematic", "ip")))
write(drawing, globals().get("out", "build/layout"), globals().get("png", ""))
