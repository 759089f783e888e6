# ------------------------------------------------------------------------------
# kr_core.py  Hand-drawn layout of the cascoded core and trim
# ------------------------------------------------------------------------------
import math
import os
import sys
from dataclasses import dataclass, field

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS_PATH = os.path.join(ROOT, "build", "gds", "kr_core.gds")
PNG_PATH = os.path.join(ROOT, "doc", "kr_core_layout.png")
CELL = "kr_core"


# ---- Devices -----------------------------------------------------------------
# One entry a device: kit model, finger W and L (um), fingers. M2 is one unit
# and MS one switch finger; a trim segment k holds 2**k units and its switch
# 2**k fingers, the fixed part M2_FIXED_UNITS units and MSF as many fingers.
@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float
    fingers: int


DEVICES = {
    "MH":   Device("pfet_01v8",     2.0, 1.0,  1),
    "MC1B": Device("nfet_01v8_lvt", 5.0, 1.0,  12),
    "MC1":  Device("nfet_01v8_lvt", 5.0, 1.0,  8),
    "M1":   Device("nfet_01v8_lvt", 5.0, 0.5,  64),
    "MC2":  Device("nfet_01v8",     1.0, 1.0,  16),
    "M2":   Device("nfet_01v8",     1.0, 0.18, 8),
    "MS":   Device("nfet_01v8",     1.0, 0.18, 1),
}
# Trim keepers: two fingers each, the outer drains on a segment's bus, the
# shared source, gates and n-well on vtub; the leakage follows the drains'
# outer perimeter. A keeper with source and drain both on the bus is extracted
# with the bus's whole p+ area on its source on top of each drain.
KEEPER_L = 0.5
KEEPER_FINGERS = 2
KEEPERS = [("ns3", 8.8), ("ns3", 8.8), ("ns2", 8.8), ("ns1", 4.1), ("ns0", 2.25)]
KEEPER_PITCH = 2.6
M2_FIXED_UNITS = 4
TRIM_BITS = 4
M1_ROWS = 2
M2_GRID = (3, 7)

PORTS = ["vdd", "vss", "en_b", "vcas", "vch", "vcl",
         "trim0", "trim1", "trim2", "trim3", "vcore", "vtub"]
PROBED = ["nh", "nt", "nx", "nd", "nsf"] + [f"ns{k}" for k in range(TRIM_BITS)]
SEGMENT_NET = {"fixed": "nsf", **{f"seg{k}": f"ns{k}" for k in range(TRIM_BITS)}}
SWITCH_GATE = {"nsf": "vdd", **{f"ns{k}": f"trim{k}" for k in range(TRIM_BITS)}}


# ---- Kit layers ----------------------------------------------------------------
# GDS numbers of the calma table in $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech
LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
}
LABEL_LAYERS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5)}


# ---- Rules used (um) -----------------------------------------------------------
GRID = 0.005
SD = 0.29            # source/drain stripe between gates, contact centred
CONT = 0.17          # licon and mcon
LICON_PITCH = 0.34
MCON_PITCH = 0.36
CONT_DIFF_END = 0.06
ENDCAP = 0.13
IMPLANT = 0.125
LVTN_ENC = 0.18
NWELL_ENC = 0.18
BAR_GAP = 0.35       # diffusion edge to gate bar
BAR_H = 0.27
PAD_OUT = 0.285      # diffusion end to the bar contact's centre
TRACK_W = 0.26
TRACK_PITCH = 0.40
NEAR_TRACK = 0.65    # first track on the side away from the bar
FAR_TRACK = 0.90     # first track on the bar's side
VIA = 0.15
TAP_W = 0.29
TAP_TO_DIFF = 0.50
MET_GAP = 0.14
# An off segment's bus and nd are picoamp nets, so the array's tracks keep
# wide gaps to each other and to the next row.
BUS_PITCH = 0.80
ROW_GAP = 1.0
NWELL_RING = 1.6     # 1.2 inside the deep n-well edge, 0.4 outside
GUARD_IN = 0.6


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ---- Drawing -------------------------------------------------------------------
class Sheet:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        number, kind = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        number, kind = LABEL_LAYERS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    # li to met1; the met1 is the track's or the ring's
    def mcon(self, x, y):
        self.square("mcon", x, y, CONT)

    # met1 to met2, enclosed 0.055 all round and 0.085 along each wire
    def via1(self, x, y):
        self.square("via1", x, y, VIA)
        self.rect("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.rect("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def hwire(self, layer, y, xa, xb, width=TRACK_W):
        xa, xb = sorted((xa, xb))
        self.rect(layer, xa, y - width / 2, xb, y + width / 2)

    def vwire(self, layer, x, ya, yb, width=TRACK_W):
        ya, yb = sorted((ya, yb))
        self.rect(layer, x - width / 2, ya, x + width / 2, yb)

    def poly_contact(self, x, y, metal=True):
        self.square("licon", x, y, CONT)
        self.rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.rect("li", x - 0.085, y - 0.185, x + 0.085, y + 0.185)
        if metal:
            self.square("mcon", x, y, CONT)
            self.rect("met1", x - 0.2, y - 0.13, x + 0.2, y + 0.13)


def spread(lo, hi, size, pitch):
    """Lower edges of as many cuts as fit between lo and hi, centred."""
    count = int((hi - lo - size) / pitch + 1e-6) + 1
    used = (count - 1) * pitch + size
    start = math.floor((lo + (hi - lo - used) / 2) / GRID + 1e-6) * GRID
    return [snap(start + n * pitch) for n in range(count)]


# ---- Transistor row ------------------------------------------------------------
@dataclass
class Row:
    x0: float
    y0: float
    x1: float
    y1: float
    strips: dict = field(default_factory=dict)   # net: [x of its stripes]
    pad: tuple = None                            # centre of the gate bar's contact
    bar: tuple = None                            # (y low, y high) of the gate bar


def row_width(device, fingers):
    return fingers * (device.l + SD) + SD


def draw_row(sheet, x0, y0, device, regions, gates, bar_net, bar_side="down",
             pad_end="left", tracks=None, li_ends=None, pad_metal=True):
    """One diffusion with len(gates) fingers. Gates on bar_net join a poly bar
    on bar_side with a contact beyond pad_end; any other gate is a dummy
    contacted on the far side and strapped to the stripes on its net. Each
    region's li stripe runs to tracks[net] (an mcon there) or li_ends[net]."""
    tracks, li_ends = tracks or {}, li_ends or {}
    fingers, w, l = len(gates), device.w, device.l
    assert len(regions) == fingers + 1
    pitch = l + SD
    x1, y1 = x0 + row_width(device, fingers), y0 + w
    row = Row(x0, y0, x1, y1)
    pfet = device.model.startswith("pfet")

    # diffusion and implants
    sheet.rect("diff", x0, y0, x1, y1)
    sheet.rect("psdm" if pfet else "nsdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    if device.model.endswith("_lvt"):
        sheet.rect("lvtn", x0 - LVTN_ENC, y0 - LVTN_ENC, x1 + LVTN_ENC, y1 + LVTN_ENC)
    if pfet:
        sheet.rect("nwell", x0 - NWELL_ENC, y0 - NWELL_ENC, x1 + NWELL_ENC, y1 + NWELL_ENC)

    # source and drain stripes
    # A stripe wired to one side is contacted at that end only. At picoamps
    # the contacts' resistance does not matter, and full li stripes side by
    # side put 19 fF between nx and vcore in M1.
    cuts = spread(y0 + CONT_DIFF_END, y1 - CONT_DIFF_END, CONT, LICON_PITCH)
    for i, net in enumerate(regions):
        cx = x0 + i * pitch + SD / 2
        end = tracks.get(net, li_ends.get(net))
        used = cuts if end is None else [cuts[-1]] if end > y1 else [cuts[0]]
        for yb in used:
            sheet.rect("licon", cx - CONT / 2, yb, cx + CONT / 2, yb + CONT)
        lo, hi = used[0] - 0.08, used[-1] + CONT + 0.08
        if net in tracks:
            lo, hi = min(lo, tracks[net] - CONT / 2), max(hi, tracks[net] + CONT / 2)
            sheet.mcon(cx, tracks[net])
        if net in li_ends:
            lo, hi = min(lo, li_ends[net]), max(hi, li_ends[net])
        sheet.rect("li", cx - CONT / 2, lo, cx + CONT / 2, hi)
        row.strips.setdefault(net, []).append(cx)

    # gates
    down = bar_side == "down"
    bar = (y0 - BAR_GAP - BAR_H, y0 - BAR_GAP) if down else (y1 + BAR_GAP, y1 + BAR_GAP + BAR_H)
    row.bar = bar
    on_bar = []
    for i, net in enumerate(gates):
        gx0 = x0 + SD + i * pitch
        gc = gx0 + l / 2
        if net == bar_net:
            on_bar.append(gx0)
            if down:
                sheet.rect("poly", gx0, bar[0], gx0 + l, y1 + ENDCAP)
            else:
                sheet.rect("poly", gx0, y0 - ENDCAP, gx0 + l, bar[1])
            continue
        # dummy: contact 0.22 beyond the diffusion on the side away from the bar,
        # strapped in li to the stripes on its own net. One whose other side is
        # a drain is an off device; it shares the contact of its dummy
        # neighbour, or at a row end is contacted over the outer stripe.
        left_net, right_net = regions[i], regions[i + 1]
        assert net in (left_net, right_net), "a dummy's gate must be on one of its diffusions' nets"
        if down:
            pad = (y1 + 0.14, y1 + 0.47)
            sheet.rect("poly", gx0, y0 - ENDCAP, gx0 + l, pad[0])
        else:
            pad = (y0 - 0.47, y0 - 0.14)
            sheet.rect("poly", gx0, pad[1], gx0 + l, y1 + ENDCAP)
        cy = (pad[0] + pad[1]) / 2
        stripe_x = [x0 + k * pitch + SD / 2 for k in (i, i + 1)]
        if left_net == right_net:
            contact, strapped = gc, stripe_x
        elif i in (0, fingers - 1) and (left_net if i == 0 else right_net) == net:
            contact = stripe_x[0] if i == 0 else stripe_x[1]
            strapped = [contact]
        else:
            neighbour = i - 1 if left_net == net else i + 1
            assert 0 <= neighbour < fingers and gates[neighbour] == net, "an off dummy needs a dummy neighbour on its net"
            contact, strapped = None, []
        lo_x, reach = gc - 0.135, gc + 0.135
        if i + 1 < fingers and gates[i + 1] != bar_net:
            reach += pitch             # the next dummy's pad is too close to stand apart
        if contact is not None:
            lo_x, reach = min(lo_x, contact - 0.135), max(reach, contact + 0.135)
        sheet.rect("poly", lo_x, pad[0], reach, pad[1])
        if contact is None:
            continue
        sheet.square("licon", contact, cy, CONT)
        sheet.rect("npc", min(gc, contact) - 0.185, cy - 0.185, reach + 0.05, cy + 0.185)
        sheet.rect("li", min(strapped) - CONT / 2 - (0.08 if len(strapped) == 1 else 0), cy - CONT / 2,
                   max(strapped) + CONT / 2 + (0.08 if len(strapped) == 1 else 0), cy + CONT / 2)
        for cx in strapped:
            if down:
                sheet.rect("li", cx - CONT / 2, y0 + CONT_DIFF_END, cx + CONT / 2, cy + CONT / 2)
            else:
                sheet.rect("li", cx - CONT / 2, cy - CONT / 2, cx + CONT / 2, y1 - CONT_DIFF_END)

    # gate bar and its contact
    if on_bar:
        by = (bar[0] + bar[1]) / 2
        if pad_end == "right":
            px = x1 + PAD_OUT
            sheet.rect("poly", on_bar[0], bar[0], px + 0.165, bar[1])
        else:
            px = x0 - PAD_OUT
            sheet.rect("poly", px - 0.165, bar[0], on_bar[-1] + l, bar[1])
        sheet.poly_contact(px, by, metal=pad_metal)
        row.pad = (px, by)
    return row


def track(sheet, net, y, xs, reach=()):
    """met1 track at y over the mcons at xs, stretched to each x in reach."""
    points = list(xs) + list(reach)
    sheet.hwire("met1", y, min(points) - 0.16, max(points) + 0.16)


# ---- Taps ----------------------------------------------------------------------
def tap_bar(sheet, x0, y0, x1, y1, kind, mcons=False):
    """Contacted tap; kind 'p' (substrate or p-well) or 'n' (n-well)."""
    sheet.rect("tap", x0, y0, x1, y1)
    sheet.rect("psdm" if kind == "p" else "nsdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    horizontal = (x1 - x0) >= (y1 - y0)
    if horizontal:
        cy = (y0 + y1) / 2
        for xb in spread(x0 + 0.12, x1 - 0.12, CONT, LICON_PITCH):
            sheet.rect("licon", xb, cy - CONT / 2, xb + CONT, cy + CONT / 2)
        sheet.rect("li", x0 + 0.04, cy - CONT / 2, x1 - 0.04, cy + CONT / 2)
        if mcons:
            for xb in spread(x0 + 0.1, x1 - 0.1, CONT, MCON_PITCH):
                sheet.mcon(xb + CONT / 2, cy)
            sheet.hwire("met1", cy, x0, x1)
    else:
        cx = (x0 + x1) / 2
        for yb in spread(y0 + 0.12, y1 - 0.12, CONT, LICON_PITCH):
            sheet.rect("licon", cx - CONT / 2, yb, cx + CONT / 2, yb + CONT)
        sheet.rect("li", cx - CONT / 2, y0 + 0.04, cx + CONT / 2, y1 - 0.04)
        if mcons:
            for yb in spread(y0 + 0.2, y1 - 0.2, CONT, MCON_PITCH):
                sheet.mcon(cx, yb + CONT / 2)
            sheet.vwire("met1", cx, y0, y1)


def tap_ring(sheet, x0, y0, x1, y1, kind, mcons=False):
    """Ring of tap bars; (x0, y0, x1, y1) is its outer edge."""
    t = TAP_W
    tap_bar(sheet, x0, y0, x1, y0 + t, kind, mcons)
    tap_bar(sheet, x0, y1 - t, x1, y1, kind, mcons)
    tap_bar(sheet, x0, y0 + t, x0 + t, y1 - t, kind, mcons)
    tap_bar(sheet, x1 - t, y0 + t, x1, y1 - t, kind, mcons)
    # the side bars' li and met1 run through the corners
    for cx in (x0 + t / 2, x1 - t / 2):
        sheet.vwire("li", cx, y0 + 0.06, y1 - 0.06, CONT)
        if mcons:
            sheet.vwire("met1", cx, y0, y1)


# ---- Common-centroid array -------------------------------------------------------
def segment_units():
    units = {"fixed": M2_FIXED_UNITS}
    units.update({f"seg{k}": 2 ** k for k in range(TRIM_BITS)})
    return units


def centroid_grid(units, rows, columns):
    """Place units in a rows x columns grid, each group point-symmetric about
    the centre; free places become dummy units. Pairs of places mirrored in
    the row-major order are dealt out so that every group is spread evenly."""
    places = rows * columns
    spare = places - sum(units.values())
    if spare < 0:
        raise ValueError(f"{sum(units.values())} units do not fit in {rows} x {columns}")
    groups = dict(units, dummy=spare)
    odd = [name for name, count in groups.items() if count % 2]
    centre = places % 2 == 1
    if len(odd) != (1 if centre else 0):
        raise ValueError(f"no point-symmetric placement: odd groups {odd} in {rows} x {columns}")
    order = []
    for name, count in groups.items():
        pairs = count // 2
        order += [((n + 0.5) / pairs, list(groups).index(name), name) for n in range(pairs)]
    order.sort()
    flat = [None] * places
    for n, (_, _, name) in enumerate(order):
        flat[n], flat[places - 1 - n] = name, name
    if centre:
        flat[places // 2] = odd[0]
    return [flat[r * columns:(r + 1) * columns] for r in range(rows)]


# ---- The core ------------------------------------------------------------------
def regions_for(fingers, source, drain):
    return [source if i % 2 == 0 else drain for i in range(fingers + 1)]


def draw_tub(sheet, x0, y0):
    """M1 in its isolated p-well: one row, or two back to back on a shared nx
    track; p-tap ring at vcore, n-well ring over the deep n-well edge with
    its n-tap ring at vtub, each ring under its own met1. Returns the tub's
    outer edge (the n-well ring), the nx track (y, x of the riser), the deep
    n-well box and the p-tap and n-tap rings' outer edges."""
    m1 = DEVICES["M1"]
    per_row = m1.fingers // M1_ROWS
    assert M1_ROWS in (1, 2), "M1 is drawn as one row or two rows back to back"
    assert per_row * M1_ROWS == m1.fingers and per_row % 2 == 0, "M1 rows need even, equal finger counts"
    to_ring = BAR_GAP + BAR_H + 0.3           # diffusion edge to the p-tap ring
    row_x0 = x0 + NWELL_RING + 0.3 + TAP_W + TAP_TO_DIFF
    bottom = y0 + NWELL_RING + 0.3 + TAP_W / 2
    regions = ["vcore"] + regions_for(per_row, "vcore", "nx") + ["vcore"]
    gates = ["vcore"] * (per_row + 2)

    # rows; dummies at each end are on vcore like everything here but nx
    y = bottom + TAP_W / 2 + to_ring
    nx_y = y + m1.w + NEAR_TRACK
    rows = [draw_row(sheet, row_x0, y, m1, regions, gates, "vcore", "down", "right",
                     tracks={"nx": nx_y}, li_ends={"vcore": bottom}, pad_metal=False)]
    top = nx_y + 2 * NEAR_TRACK + TAP_W / 2
    if M1_ROWS == 2:
        y = nx_y + NEAR_TRACK
        top = y + m1.w + to_ring + TAP_W / 2
        rows.append(draw_row(sheet, row_x0, y, m1, regions, gates, "vcore", "up", "right",
                             tracks={"nx": nx_y}, li_ends={"vcore": top}, pad_metal=False))
    for row, edge in zip(rows, (bottom, top)):
        sheet.vwire("li", row.pad[0], row.pad[1], edge, CONT)
    strips = rows[0].strips["nx"]
    riser = strips[-1] + m1.l + SD
    track(sheet, "nx", nx_y, strips, [riser])
    sheet.via1(riser, nx_y)

    # rings
    ptap = (row_x0 - TAP_TO_DIFF - TAP_W, bottom - TAP_W / 2,
            rows[0].x1 + PAD_OUT + 0.165 + 0.3 + TAP_W, top + TAP_W / 2)
    tap_ring(sheet, *ptap, "p", mcons=True)
    outer = (ptap[0] - 0.3 - NWELL_RING, ptap[1] - 0.3 - NWELL_RING,
             ptap[2] + 0.3 + NWELL_RING, ptap[3] + 0.3 + NWELL_RING)
    for box in frame(outer, NWELL_RING):
        sheet.rect("nwell", *box)
    dnwell = (outer[0] + 0.4, outer[1] + 0.4, outer[2] - 0.4, outer[3] - 0.4)
    sheet.rect("dnwell", *dnwell)
    ntap = (dnwell[0] + 0.5, dnwell[1] + 0.5, dnwell[2] - 0.5, dnwell[3] - 0.5)
    tap_ring(sheet, *ntap, "n", mcons=True)
    return outer, (nx_y, riser), dnwell, ptap, ntap


def frame(box, width):
    """The four sides of a ring of the given width inside box."""
    x0, y0, x1, y1 = box
    return [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
            (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]


def draw_switches(sheet, x0, y_guard):
    """Series switches in a row over the guard ring, sources into its li,
    drains up to one met1 track each. Returns {net: row} and {net: track y}."""
    ms = DEVICES["MS"]
    y = y_guard + TAP_W + 0.3 + BAR_H + BAR_GAP + 0.2
    nets = [f"ns{k}" for k in range(TRIM_BITS)] + ["nsf"]
    tracks = {net: y + ms.w + NEAR_TRACK + k * BUS_PITCH for k, net in enumerate(nets)}
    rows, x = {}, x0
    for net in nets:
        units = M2_FIXED_UNITS if net == "nsf" else 2 ** int(net[2:])
        fingers = units * ms.fingers
        gate = SWITCH_GATE[net]
        rows[net] = draw_row(sheet, x, y, ms, regions_for(fingers, "vss", net), [gate] * fingers, gate,
                             "down", "right", tracks={net: tracks[net]}, li_ends={"vss": y_guard + TAP_W / 2})
        x = rows[net].x1 + PAD_OUT + 0.165 + 0.9
    return rows, tracks


def draw_keepers(sheet, x0, y0, tracks, x_vtub, y_vtub):
    """Keeper islands in a row from x0, bottoms at y0, in an n-well joined to
    the tub's n-well ring at its left. Each island's drains go down to its
    bus's track; its source and gates go up to a vtub track at y_vtub, which
    runs left to the tub's n-tap ring at x_vtub. Returns {net: [x of its
    drains]}."""
    strips, pads, x = {}, [], x0
    for net, w in KEEPERS:
        device = Device("pfet_01v8", w, KEEPER_L, KEEPER_FINGERS)
        row = draw_row(sheet, x, y0, device, regions_for(KEEPER_FINGERS, net, "vtub"),
                       ["vtub"] * KEEPER_FINGERS, "vtub", "up", "right",
                       tracks={net: tracks[net], "vtub": y_vtub})
        strips.setdefault(net, []).extend(row.strips[net])
        pads.append(row.pad)
        x += KEEPER_PITCH
    top = max(y0 + w for _, w in KEEPERS) + NWELL_ENC
    sheet.rect("nwell", x0 - NWELL_ENC - 0.7, y0 - NWELL_ENC, pads[-1][0] + 0.4, top)
    for px, py in pads:
        sheet.vwire("met1", px, py, y_vtub)
    sheet.hwire("met1", y_vtub, x_vtub, pads[-1][0] + 0.13)
    return strips


def keeper_span():
    """Width taken by the keepers' n-well beyond the tub."""
    return (len(KEEPERS) - 1) * KEEPER_PITCH + row_width(Device("pfet_01v8", 1.0, KEEPER_L, 1), KEEPER_FINGERS) + 0.3


def array_row(names):
    """Stripe nets and gate nets of one array row: a dummy finger at each end,
    then the units of the grid row. Dummy fingers have their gates on vss and
    their own stripes on vss, so nd carries only the units' drains; a dummy
    beside a unit shares that unit's drain and is an off device."""
    m2 = DEVICES["M2"]
    unit = regions_for(m2.fingers, "nd", "source")
    gates = ["vss"]
    for name in names:
        gates += ["vss" if name == "dummy" else "vcore"] * m2.fingers
    gates.append("vss")
    nets = ["vss"] + [None] * len(gates)
    for u, name in enumerate(names):
        if name == "dummy":
            continue
        first = 1 + u * m2.fingers
        for k, region in enumerate(unit):
            nets[first + k] = SEGMENT_NET[name] if region == "source" else region
    return [net or "vss" for net in nets], gates


def off_dummies(grid):
    """Dummy fingers between a unit's drain and a vss stripe."""
    count = 0
    for names in grid:
        regions, gates = array_row(names)
        count += sum(1 for i, gate in enumerate(gates)
                     if gate == "vss" and {regions[i], regions[i + 1]} == {"nd", "vss"})
    return count


def draw_array(sheet, x0, y0, grid):
    """M2's units and trim segments, bottom row first. Each row: a dummy,
    the units of its grid row (U fingers, drains at both ends, shared), a
    dummy; drains up to an nd track, sources down to one track per segment
    present and the dummies' to a vss track, gates on a bar contacted at the
    left. Returns the rows with their nd track and source tracks."""
    m2 = DEVICES["M2"]
    # The largest segments' tracks are nearest the row, so the buses that
    # float when their segment is off have the shortest li. nsf and the
    # dummies' vss come last.
    order = [f"ns{k}" for k in reversed(range(TRIM_BITS))] + ["nsf", "vss"]
    rows, y = [], y0
    for names in reversed(grid):
        regions, gates = array_row(names)
        nets = sorted(set(regions) - {"nd"}, key=order.index)
        y_diff = y + TRACK_W / 2 + FAR_TRACK + BUS_PITCH * (len(nets) - 1)
        sources = {net: y_diff - FAR_TRACK - k * BUS_PITCH for k, net in enumerate(nets)}
        nd_y = y_diff + m2.w + NEAR_TRACK
        row = draw_row(sheet, x0, y_diff, m2, regions, gates, "vcore", "down", "left",
                       tracks={"nd": nd_y, **sources})
        rows.append((row, nd_y, sources))
        y = nd_y + TRACK_W / 2 + ROW_GAP
    return rows


def build():
    sheet = Sheet(CELL)
    m2, mc1, mc1b, mc2, mh = (DEVICES[name] for name in ("M2", "MC1", "MC1B", "MC2", "MH"))
    assert m2.fingers % 2 == 0, "an M2 unit needs an even finger count (drains at both ends)"
    grid = centroid_grid(segment_units(), *M2_GRID)
    labels = []

    # ---- M1 tub at the origin, guard ring and switch row under the right side
    tub, (nx_y, riser), dnwell, ptap, ntap = draw_tub(sheet, 0.0, 0.0)
    y_guard = tub[1] - GUARD_IN - TAP_W
    keeper_x0 = tub[2] + 0.6 + NWELL_ENC
    array_x0 = keeper_x0 + keeper_span() + 3.2
    switches, switch_tracks = draw_switches(sheet, array_x0, y_guard)

    # ---- trim keepers between the tub and the array, over the switch tracks
    keeper_y0 = max(switch_tracks[f"ns{k}"] for k in range(TRIM_BITS)) + TRACK_W / 2 + 0.5
    keepers = draw_keepers(sheet, keeper_x0, keeper_y0, switch_tracks,
                           ntap[2] - TAP_W / 2, ntap[3] - TAP_W - 0.5)

    # ---- M2 array in its tap ring, MC2 over it
    ring_y0 = max(switch_tracks.values()) + TRACK_W / 2 + 0.5
    array = draw_array(sheet, array_x0, ring_y0 + TAP_W + 0.5, grid)
    ring = (array_x0 - PAD_OUT - 0.165 - 0.3 - TAP_W, ring_y0,
            array[0][0].x1 + 0.5 + TAP_W, array[-1][1] + 0.5 + TAP_W)
    tap_ring(sheet, *ring, "p")
    x_ring = ring[2] - TAP_W / 2
    x_vcore = ring[0] - 0.5
    x_nd = x_vcore - 0.55
    right = max(ring[2], max(row.x1 for row in switches.values()) + PAD_OUT + 0.5)
    # nsf, held low by its always-on switch, is the bus beside vdd. An off
    # trim segment leaves its bus floating, and vdd's ripple on it reaches
    # vcore: 1.2 fF from vdd to ns3 cost 4.8 dB of PSRR (core bench at tt,
    # 0 C, extracted netlist with and without that capacitor).
    buses = [f"ns{k}" for k in range(TRIM_BITS)] + ["nsf"]
    x_src = {net: right + 0.55 + k * BUS_PITCH for k, net in enumerate(buses)}
    x_vdd = x_src["nsf"] + 0.7

    mc2_y = ring[3] + 1.4
    mc2_nd, mc2_vcore = mc2_y - FAR_TRACK, mc2_y + mc2.w + NEAR_TRACK
    row_mc2 = draw_row(sheet, array_x0, mc2_y, mc2, regions_for(mc2.fingers, "nd", "vcore"), ["vcl"] * mc2.fingers,
                       "vcl", "down", "left", tracks={"nd": mc2_nd, "vcore": mc2_vcore})
    labels.append(("met1", "vcl", *row_mc2.pad))

    # ---- cascodes stacked over the tub, then the header
    mc1_y = tub[3] + 0.5 + TRACK_W / 2 + FAR_TRACK
    nx_top, nt_y = mc1_y - FAR_TRACK, mc1_y + mc1.w + NEAR_TRACK
    mc1b_y = nt_y + FAR_TRACK
    nh_y = mc1b_y + mc1b.w + NEAR_TRACK
    mh_y = nh_y + FAR_TRACK
    x_left = tub[0] + NWELL_RING + 0.3 + TAP_W + TAP_TO_DIFF
    row_mc1 = draw_row(sheet, x_left, mc1_y, mc1, regions_for(mc1.fingers, "nx", "nt"), ["vch"] * mc1.fingers,
                       "vch", "down", "left", tracks={"nx": nx_top, "nt": nt_y})
    row_mc1b = draw_row(sheet, x_left, mc1b_y, mc1b, regions_for(mc1b.fingers, "nt", "nh"), ["vcas"] * mc1b.fingers,
                        "vcas", "down", "left", tracks={"nt": nt_y, "nh": nh_y})
    y_vdd = max(mh_y + mh.w + NEAR_TRACK, mc2_vcore + 2 * TRACK_PITCH + 0.2)
    row_mh = draw_row(sheet, x_left, mh_y, mh, regions_for(mh.fingers, "vdd", "nh"), ["en_b"] * mh.fingers,
                      "en_b", "down", "left", tracks={"nh": nh_y, "vdd": y_vdd})
    # the header's n-well and its tap, beside it
    ntap_x = row_mh.x1 + 0.4
    tap_bar(sheet, ntap_x, mh_y, ntap_x + TAP_W, mh_y + mh.w, "n")
    sheet.vwire("li", ntap_x + TAP_W / 2, mh_y + mh.w - 0.04, y_vdd + CONT / 2, CONT)
    sheet.mcon(ntap_x + TAP_W / 2, y_vdd)
    sheet.rect("nwell", row_mh.x0 - NWELL_ENC, mh_y - NWELL_ENC, ntap_x + TAP_W + NWELL_ENC, mh_y + mh.w + NWELL_ENC)

    track(sheet, "nx", nx_top, row_mc1.strips["nx"], [riser])
    sheet.via1(riser, nx_top)
    sheet.vwire("met2", riser, nx_y, nx_top)
    track(sheet, "nt", nt_y, row_mc1.strips["nt"] + row_mc1b.strips["nt"])
    track(sheet, "nh", nh_y, row_mc1b.strips["nh"] + row_mh.strips["nh"])
    labels += [("met1", "nx", row_mc1.strips["nx"][0], nx_top), ("met1", "vch", *row_mc1.pad),
               ("met1", "nt", row_mc1.strips["nt"][0], nt_y), ("met1", "vcas", *row_mc1b.pad),
               ("met1", "nh", row_mc1b.strips["nh"][0], nh_y), ("met1", "en_b", *row_mh.pad)]

    # ---- nd and vcore buses left of the array, segment sources right of it
    track(sheet, "nd", mc2_nd, row_mc2.strips["nd"], [x_nd])
    sheet.via1(x_nd, mc2_nd)
    track(sheet, "vcore", mc2_vcore, row_mc2.strips["vcore"], [x_vcore])
    sheet.via1(x_vcore, mc2_vcore)
    for row, nd_y, sources in array:
        track(sheet, "nd", nd_y, row.strips["nd"], [x_nd])
        sheet.via1(x_nd, nd_y)
        sheet.hwire("met1", row.pad[1], row.pad[0], x_vcore)
        sheet.via1(x_vcore, row.pad[1])
        for net, ty in sources.items():
            if net == "vss":
                # the dummies' track ends on the tap ring's right side
                track(sheet, net, ty, row.strips[net], [x_ring])
                sheet.mcon(x_ring, ty)
                continue
            track(sheet, net, ty, row.strips[net], [x_src[net]])
            sheet.via1(x_src[net], ty)
    sheet.vwire("met2", x_nd, array[0][1], mc2_nd)
    labels.append(("met2", "nd", x_nd, (array[0][1] + mc2_nd) / 2))
    for net, row in switches.items():
        ty = switch_tracks[net]
        track(sheet, net, ty, row.strips[net] + keepers.get(net, []), [x_src[net]])
        sheet.via1(x_src[net], ty)
        sheet.vwire("met2", x_src[net], ty, max(sources[net] for _, _, sources in array if net in sources))
        labels.append(("met1", net, row.strips[net][0], ty))

    # vcore from the tub's p-tap ring to the gate bus, on met2 over the n-tap ring
    y_v = min(ring_y0 - 0.3, min(row.pad[1] for row, _, _ in array) - 0.6)
    x_ptap = ptap[2] - TAP_W / 2
    sheet.via1(x_ptap, y_v)
    sheet.hwire("met2", y_v, x_ptap, x_vcore)
    sheet.vwire("met2", x_vcore, y_v, mc2_vcore)
    labels.append(("met2", "vcore", (tub[2] + x_vcore) / 2, y_v))
    labels.append(("met1", "vtub", ntap[0] + TAP_W / 2, (ntap[1] + ntap[3]) / 2))

    # ---- vdd rail across the top and down the right side to MSF's gate
    sheet.hwire("met1", y_vdd, row_mh.strips["vdd"][0] - 0.16, x_vdd + 0.16)
    sheet.via1(x_vdd, y_vdd)
    msf = switches["nsf"]
    sheet.hwire("met1", msf.pad[1], msf.pad[0], x_vdd)
    sheet.via1(x_vdd, msf.pad[1])
    sheet.vwire("met2", x_vdd, msf.pad[1], y_vdd)
    labels.append(("met1", "vdd", (x_left + x_vdd) / 2, y_vdd))

    # ---- guard ring; the array's tap ring joins it in li under the buses
    guard = (tub[0] - GUARD_IN - TAP_W, y_guard, x_vdd + GUARD_IN + TAP_W, y_vdd + GUARD_IN + TAP_W)
    tap_ring(sheet, *guard, "p", mcons=True)
    # vss shield between the vdd rail and MC2's vcore track
    sheet.hwire("met1", (mc2_vcore + y_vdd) / 2, x_vcore - 0.5, guard[2])
    sheet.hwire("li", ring[1] + TAP_W / 2, ring[2] - 0.1, guard[2] - 0.1, CONT)
    labels.append(("met1", "vss", guard[0] + TAP_W / 2, (guard[1] + guard[3]) / 2))

    # trim gates brought out on met2 over the guard ring
    for net, row in switches.items():
        if net != "nsf":
            sheet.via1(*row.pad)
            sheet.vwire("met2", row.pad[0], row.pad[1], guard[1])
            labels.append(("met2", SWITCH_GATE[net], row.pad[0], guard[1] + 0.2))

    for layer, text, x, y in labels:
        sheet.label(layer, text, x, y)
    missing = set(PORTS + PROBED) - {text for _, text, _, _ in labels}
    assert not missing, f"nets without a label: {sorted(missing)}"
    names = [("M1 tub", (tub[0] + tub[2]) / 2, tub[1] + 0.8), ("MC1", x_left + 0.3, mc1_y + mc1.w / 2),
             ("MC1B", x_left + 0.3, mc1b_y + mc1b.w / 2), ("MH", x_left + 0.3, mh_y + mh.w / 2),
             ("MC2", array_x0 + 0.3, mc2_y + mc2.w / 2), ("M2 array", (ring[0] + ring[2]) / 2, ring[1] + 0.8),
             ("switches", array_x0, y_guard + TAP_W + 0.1),
             ("keepers", keeper_x0, keeper_y0 + max(w for _, w in KEEPERS) + 1.0)]
    width, height = dnwell[2] - dnwell[0], dnwell[3] - dnwell[1]
    figures = {"tub_area_um2": width * height, "tub_perimeter_um": 2 * (width + height),
               "width_um": guard[2] - guard[0], "height_um": guard[3] - guard[1]}
    return sheet.cell, grid, figures, names


# ---- Plot ------------------------------------------------------------------------
PLOT = [("dnwell", "#c8c8c8", 0.3), ("nwell", "#e8d870", 0.35), ("diff", "#3caa3c", 0.7),
        ("tap", "#2f7f5f", 0.7), ("poly", "#d03030", 0.7), ("li", "#7070e0", 0.35),
        ("met1", "#3050c0", 0.35), ("met2", "#b040b0", 0.45)]


def plot(cell, names, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(6.4, 6.4 * (y1 - y0) / (x1 - x0) + 0.4), dpi=110)
    for name, colour, alpha in PLOT:
        number, kind = LAYERS[name]
        shapes = [p.points for p in cell.get_polygons(layer=number, datatype=kind)]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    for text, x, y in names:
        axes.text(x, y, text, fontsize=7, fontweight="bold", color="black")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title("kr_core, drawn by layout/kr_core.py", fontsize=9)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(path, bbox_inches="tight", metadata={"Software": "layout/kr_core.py"})
    plt.close(figure)


def main(argv):
    cell, grid, figures, names = build()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    os.makedirs(os.path.dirname(GDS_PATH), exist_ok=True)
    library.write_gds(GDS_PATH)
    plot(cell, names, PNG_PATH)
    print(f"wrote {os.path.relpath(GDS_PATH, ROOT)} and {os.path.relpath(PNG_PATH, ROOT)}")
    for row in grid:
        print("  " + " ".join(f"{name:>6}" for name in row))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
