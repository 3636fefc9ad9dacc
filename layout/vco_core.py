#!/usr/bin/env python3
import argparse
import pathlib

import gdstk

# device sizes, um
SIZE = {
    "pair": dict(w=10.0, l=0.25, m=30),
    "cb": 38.58,
    "ca": 18.15,
    "rb": dict(l=7.1, segments=1),
    "fast_charge": dict(w=8.0, l=0.15),
    "coupling": 44.7,
    "padding": 7.6,
    "bank_unit": 16.52,
    "bank_switch": dict(w=10.0, l=0.15, m=(14, 28, 56)),
    "bank_resistor": dict(l=39.0, segments=5),
    "gate_resistor": [dict(l=80.0, segments=5), dict(l=40.0, segments=3), dict(l=20.0, segments=1)],
    "driver_cap": dict(w=20.0, l=8.0, fingers=(1, 1, 2)),
    "bias_resistor": dict(l=0.65, parallel=2),
    "varactor": dict(w=10.0, l=0.5, m=80, rows=2),
    "inv": dict(wp=1.68, wn=0.84, l=0.15),
    "nand": dict(wp=1.68, wn=1.68, l=0.15),
    "lp_legs": dict(mirror=dict(w=11.0, l=1.0), cascode=dict(w=5.5, l=0.15),
                    legs=[("mlb", "glb", 28, 70), ("ml1", "gl1", 4, 10), ("ml2", "gl2", 8, 20)]),
    "hp_legs": dict(mirror=dict(w=9.0, l=1.0), cascode=dict(w=5.625, l=0.15),
                    legs=[("mhb", "ghb", 56, 112), ("mh1", "gh1", 4, 8), ("mh2", "gh2", 8, 16)]),
    "ref_mirror": dict(w=4.0, l=1.0),
    "ref_cascode": dict(w=5.0, l=0.15),
    "startup": dict(w=0.42, l=8.0),
    "pmirror": dict(w=8.0, l=0.5, m=6, drains=("pg", "vrefs", "vcas")),
    "vref_diode": dict(w=4.0, l=0.5),
    "vcas_diode": dict(w=5.0, l=0.15),
    "gate_filter": dict(l=99.0, segments=6),
    "string_top": dict(l=25.0, segments=2),
    "string_bottom": dict(l=7.0, segments=2),
    "cascode_resistor": dict(l=15.0, segments=2),
    "filter": dict(l=398.0, segments=20),
    "plate_cap": 22.0,
    "switch_on": dict(w=2.0, l=0.15),
    "switch_off": dict(w=1.0, l=0.15),
    "switch_p": dict(w=4.0, l=0.15),
    "kick_dummy": dict(w=4.0, l=1.0),
    # gate capacitors as 20 um fingers at l 8, twice the schematic count
    "gate_caps": dict(w=20.0, l=8.0, per_row=27,
                      nets=[("vbn", 64), ("vcas", 32), ("vrefs", 32), ("vref", 4)]),
}

GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "rpoly": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

METALS = ["li", "m1", "m2", "m3", "m4"]

# cut between a metal and the one above: layer, size, space, enclosure kept on both metals
CUT = {
    "li": ("mcon", 0.17, 0.19, 0.06),
    "m1": ("via1", 0.15, 0.17, 0.09),
    "m2": ("via2", 0.20, 0.20, 0.09),
    "m3": ("via3", 0.20, 0.20, 0.10),
}

# mos row
SD = 0.29
ENDCAP = 0.13
BAR_GAP = 0.25
BAR = 0.33
LANE = 0.8

# tap, implant and well margins
TAP = 0.41
IMPLANT = 0.125
WELL = 0.2

# mim
MIM_PLATE = 0.14
MIM_VIA_INSET = 0.3
MIM_STRAP = 6.0

# res_high_po
RES_W = 0.35
RES_HEAD = 2.08
RES_SLOT = 2.0
RES_PITCH = 2.2


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Block:
    def __init__(self, name, labels=True):
        self.cell = gdstk.Cell(name)
        self.labels = labels

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            layer_number, datatype = LAYER[layer]
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number,
                                          datatype=datatype))
        return (x0, y0, x1, y1)

    def label(self, text, metal, x, y):
        if not self.labels:
            return
        layer_number, texttype = TEXT[metal]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number,
                                  texttype=texttype))

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        pitch = size + space
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        sx = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
        sy = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                x = sx + i * pitch
                y = sy + j * pitch
                self.rect(layer, x, y, x + size, y + size)

    def stack(self, x0, y0, x1, y1, low, high):
        """metal on every level from low to high over the rectangle, with cut arrays"""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for metal in levels:
            self.rect(metal, x0, y0, x1, y1)
        for metal in levels[:-1]:
            layer, size, space, margin = CUT[metal]
            self.cuts(layer, size, space, x0 + margin, y0 + margin, x1 - margin, y1 - margin)

    def merge(self, other, x=0.0, y=0.0):
        """copy the shapes of another block, shifted, without its labels"""
        for polygon in other.cell.polygons:
            copy = polygon.copy()
            copy.translate(snap(x), snap(y))
            self.cell.add(copy)


def licon_column(b, x, y0, y1):
    """licons of 0.17 at pitch 0.34 centred between y0 and y1, returns the first and last"""
    n = max(1, int((y1 - y0 - 0.17) / 0.34 + 1e-6) + 1)
    start = snap((y0 + y1 - (n - 1) * 0.34 - 0.17) / 2)
    for i in range(n):
        b.rect("licon", x - 0.085, start + i * 0.34, x + 0.085, start + i * 0.34 + 0.17)
    return start, start + (n - 1) * 0.34 + 0.17


def mcon_column(b, x, y0, y1):
    n = max(1, int((y1 - y0 - 0.17) / 0.36 + 1e-6) + 1)
    start = snap((y0 + y1 - (n - 1) * 0.36 - 0.17) / 2)
    for i in range(n):
        b.rect("mcon", x - 0.085, start + i * 0.36, x + 0.085, start + i * 0.36 + 0.17)
    return start, start + (n - 1) * 0.36 + 0.17


def mcon_row(b, y, x0, x1):
    n = max(1, int((x1 - x0 - 0.17) / 0.36 + 1e-6) + 1)
    start = snap((x0 + x1 - (n - 1) * 0.36 - 0.17) / 2)
    for i in range(n):
        b.rect("mcon", start + i * 0.36, y - 0.085, start + i * 0.36 + 0.17, y + 0.085)
    return start, start + (n - 1) * 0.36 + 0.17


def mos_row(b, x0, y0, w, l, gates, pmos=False):
    """one row of fingers with shared diffusion columns

    gates holds (net, side, lane) for every finger, side "t" or "b". Neighbouring fingers
    of one net and side share a poly bar. Lane k lifts the bar's met1 pad by k lanes.
    Returns the column centres, the column met1 strips and the bar pads.
    """
    nf = len(gates)
    pitch = l + SD
    length = nf * pitch + SD
    b.rect("diff", x0, y0, x0 + length, y0 + w)
    b.rect("psdm" if pmos else "nsdm", x0 - IMPLANT, y0 - IMPLANT,
           x0 + length + IMPLANT, y0 + w + IMPLANT)

    # source and drain columns
    columns = []
    strips = []
    for i in range(nf + 1):
        x = snap(x0 + i * pitch + SD / 2)
        first, last = licon_column(b, x, y0 + 0.06, y0 + w - 0.06)
        b.rect("li", x - 0.085, first - 0.08, x + 0.085, last + 0.08)
        low, high = mcon_column(b, x, first - 0.06, last + 0.06)
        strips.append(b.rect("m1", x - 0.13, low - 0.06, x + 0.13, high + 0.06))
        columns.append(x)

    # gates
    groups = []
    for i, gate in enumerate(gates):
        gx = x0 + SD + i * pitch
        bottom = y0 - BAR_GAP if gate[1] == "b" else y0 - ENDCAP
        top = y0 + w + BAR_GAP if gate[1] == "t" else y0 + w + ENDCAP
        b.rect("poly", gx, bottom, gx + l, top)
        if groups and groups[-1]["gate"] == gate and groups[-1]["last"] == i - 1:
            groups[-1]["last"] = i
            groups[-1]["x1"] = gx + l
        else:
            groups.append(dict(gate=gate, first=i, last=i, x0=gx, x1=gx + l))

    # gate bars, one npc strip a side
    pads = []
    npc = {}
    for group in groups:
        net, side, lane = group["gate"]
        x_left, x_right = group["x0"], group["x1"]
        if x_right - x_left < 0.27:
            middle = (x_left + x_right) / 2
            x_left, x_right = middle - 0.135, middle + 0.135
        if side == "t":
            bar_low = y0 + w + BAR_GAP
        else:
            bar_low = y0 - BAR_GAP - BAR
        b.rect("poly", x_left, bar_low, x_right, bar_low + BAR)
        centre = snap(bar_low + BAR / 2)
        n = max(1, int((x_right - x_left - 0.1 - 0.17) / 0.34 + 1e-6) + 1)
        start = snap((x_left + x_right - (n - 1) * 0.34 - 0.17) / 2)
        for i in range(n):
            b.rect("licon", start + i * 0.34, centre - 0.085, start + i * 0.34 + 0.17,
                   centre + 0.085)
        end = start + (n - 1) * 0.34 + 0.17
        b.rect("li", start - 0.08, centre - 0.115, end + 0.08, centre + 0.115)
        low, high = mcon_row(b, centre, start - 0.08, end + 0.08)
        pad_left = min(low - 0.06, (low + high) / 2 - 0.165)
        pad_right = max(high + 0.06, (low + high) / 2 + 0.165)
        shift = lane * LANE * (1 if side == "t" else -1)
        pad = b.rect("m1", pad_left, centre - 0.165 + min(shift, 0),
                     pad_right, centre + 0.165 + max(shift, 0))
        pads.append(dict(net=net, side=side, lane=lane, rect=pad,
                         via_y=snap(centre + shift)))
        box = npc.setdefault(side, [start, centre, end, centre])
        box[0] = min(box[0], start)
        box[2] = max(box[2], end)
    for side, (x_left, centre, x_right, _) in npc.items():
        b.rect("npc", x_left - 0.1, centre - 0.185, x_right + 0.1, centre + 0.185)

    return dict(columns=columns, strips=strips, pads=pads, length=snap(length),
                x0=x0, y0=y0, w=w)


def lane_y(row, side, lane):
    """centre of the met2 gate line of a lane"""
    w, y0 = row["w"], row["y0"]
    centre = y0 + w + BAR_GAP + BAR / 2 if side == "t" else y0 - BAR_GAP - BAR / 2
    return snap(centre + lane * LANE * (1 if side == "t" else -1))


def gate_line(b, row, net, side, lane, x_from, x_to, width=0.4):
    """met2 line over the pads of one gate net, with a via1 on each pad"""
    y = lane_y(row, side, lane)
    b.rect("m2", x_from, y - width / 2, x_to, y + width / 2)
    for pad in row["pads"]:
        if pad["net"] == net and pad["side"] == side and pad["lane"] == lane:
            x_left, _, x_right, _ = pad["rect"]
            b.cuts("via1", 0.15, 0.17, x_left + 0.09, y - 0.075, x_right - 0.09, y + 0.075)
    return y


def column_bus(b, row, indices, y_low, y_high, x_from, x_to):
    """met2 bus across the row, with via1 arrays on the chosen columns"""
    b.rect("m2", x_from, y_low, x_to, y_high)
    for i in indices:
        x = row["columns"][i]
        _, strip_low, _, strip_high = row["strips"][i]
        low, high = max(y_low, strip_low), min(y_high, strip_high)
        if high - low > 0.35:
            b.cuts("via1", 0.15, 0.17, x - 0.075, low + 0.09, x + 0.075, high - 0.09)


def tap_ring(b, x0, y0, x1, y1, ntap=False):
    """tap ring outside the opening, with li1 and met1 over it"""
    t = TAP
    sides = [
        (x0 - t, y0 - t, x1 + t, y0),
        (x0 - t, y1, x1 + t, y1 + t),
        (x0 - t, y0, x0, y1),
        (x1, y0, x1 + t, y1),
    ]
    for sx0, sy0, sx1, sy1 in sides:
        b.rect("tap", sx0, sy0, sx1, sy1)
        b.rect("li", sx0, sy0, sx1, sy1)
        b.rect("m1", sx0, sy0, sx1, sy1)
    implant = "nsdm" if ntap else "psdm"
    b.rect(implant, x0 - t - IMPLANT, y0 - t - IMPLANT, x1 + t + IMPLANT, y0 + IMPLANT)
    b.rect(implant, x0 - t - IMPLANT, y1 - IMPLANT, x1 + t + IMPLANT, y1 + t + IMPLANT)
    b.rect(implant, x0 - t - IMPLANT, y0 - t - IMPLANT, x0 + IMPLANT, y1 + t + IMPLANT)
    b.rect(implant, x1 - IMPLANT, y0 - t - IMPLANT, x1 + t + IMPLANT, y1 + t + IMPLANT)

    # contacts, the corners belong to the horizontal sides
    for y in (y0 - t / 2, y1 + t / 2):
        n = int((x1 - x0 + 2 * t - 0.24 - 0.17) / 0.34) + 1
        start = snap((x0 + x1 - (n - 1) * 0.34 - 0.17) / 2)
        for i in range(n):
            b.rect("licon", start + i * 0.34, y - 0.085, start + i * 0.34 + 0.17, y + 0.085)
        mcon_row(b, y, x0 - t + 0.06, x1 + t - 0.06)
    for x in (x0 - t / 2, x1 + t / 2):
        licon_column(b, x, y0 + 0.1, y1 - 0.1)
        mcon_column(b, x, y0 + 0.12, y1 - 0.12)
    if ntap:
        b.rect("nwell", x0 - t - WELL, y0 - t - WELL, x1 + t + WELL, y1 + t + WELL)
    return (snap(x0 - t), snap(y0 - t), snap(x1 + t), snap(y1 + t))


def mim(b, x0, y0, w, l, straps="v", pitch=MIM_STRAP, join="b", join_width=1.0,
        join_gap=0.5):
    """cap_mim_m3_1 with via3 columns under met4 straps and one met4 bar joining them

    Straps rather than a plate, because met4 over the bottom plate adds capacitance.
    The bar sits outside the met3 plate on the side named by join.
    """
    capm = b.rect("capm", x0, y0, x0 + w, y0 + l)
    plate = b.rect("m3", x0 - MIM_PLATE, y0 - MIM_PLATE, x0 + w + MIM_PLATE, y0 + l + MIM_PLATE)
    inset = MIM_VIA_INSET
    along = w if straps == "v" else l
    n = max(1, int((along - 2 * inset - 0.4) / pitch) + 1)
    span = (n - 1) * pitch
    outer = MIM_PLATE + join_gap
    bars = {
        "b": (x0, y0 - outer - join_width, x0 + w, y0 - outer),
        "t": (x0, y0 + l + outer, x0 + w, y0 + l + outer + join_width),
        "l": (x0 - outer - join_width, y0, x0 - outer, y0 + l),
        "r": (x0 + w + outer, y0, x0 + w + outer + join_width, y0 + l),
    }
    bar = bars[join]
    for i in range(n):
        if straps == "v":
            x = snap(x0 + (w - span) / 2 + i * pitch)
            b.cuts("via3", 0.2, 0.2, x - 0.1, y0 + inset, x + 0.1, y0 + l - inset)
            low = min(y0 + inset - 0.1, bar[1])
            high = max(y0 + l - inset + 0.1, bar[3])
            b.rect("m4", x - 0.2, low, x + 0.2, high)
        else:
            y = snap(y0 + (l - span) / 2 + i * pitch)
            b.cuts("via3", 0.2, 0.2, x0 + inset, y - 0.1, x0 + w - inset, y + 0.1)
            low = min(x0 + inset - 0.1, bar[0])
            high = max(x0 + w - inset + 0.1, bar[2])
            b.rect("m4", low, y - 0.2, high, y + 0.2)
    if straps == "v":
        edge = x0 + (w - span) / 2
        bar = (snap(edge - 0.2), bar[1], snap(edge + span + 0.2), bar[3])
    else:
        edge = y0 + (l - span) / 2
        bar = (bar[0], snap(edge - 0.2), bar[2], snap(edge + span + 0.2))
    b.rect("m4", *bar)
    return dict(capm=capm, plate=plate, bar=bar)


def tie_dummies(b, row, net):
    """join the end dummies' gate pads to the end columns, so that gate, source and drain share one net"""
    middle = row["x0"] + row["length"] / 2
    for pad in row["pads"]:
        if pad["net"] == net:
            strip = row["strips"][0 if pad["rect"][0] < middle else -1]
            px0, py0, px1, py1 = pad["rect"]
            b.rect("m1", strip[0], min(strip[1], py0), strip[2], max(strip[3], py1))
            b.rect("m1", min(strip[0], px0), py0, max(strip[2], px1), py1)


def mim_array(b, x0, y0, unit, columns, rows, join, join_gap=0.5, join_width=1.0, gap=0.84):
    """cap_mim_m3_1 units on one met3 plate, with horizontal met4 straps across each row"""
    capms = []
    for i in range(columns):
        for j in range(rows):
            cx = x0 + i * (unit + gap)
            cy = y0 + j * (unit + gap)
            capms.append(b.rect("capm", cx, cy, cx + unit, cy + unit))
    x1 = x0 + columns * unit + (columns - 1) * gap
    y1 = y0 + rows * unit + (rows - 1) * gap
    plate = b.rect("m3", x0 - MIM_PLATE, y0 - MIM_PLATE, x1 + MIM_PLATE, y1 + MIM_PLATE)
    if join == "l":
        bar_x = (x0 - MIM_PLATE - join_gap - join_width, x0 - MIM_PLATE - join_gap)
    else:
        bar_x = (x1 + MIM_PLATE + join_gap, x1 + MIM_PLATE + join_gap + join_width)
    inset = MIM_VIA_INSET
    n = max(1, int((unit - 2 * inset - 0.4) / MIM_STRAP) + 1)
    span = (n - 1) * MIM_STRAP
    straps = []
    for j in range(rows):
        for k in range(n):
            y = snap(y0 + j * (unit + gap) + (unit - span) / 2 + k * MIM_STRAP)
            for i in range(columns):
                cx = x0 + i * (unit + gap)
                b.cuts("via3", 0.2, 0.2, cx + inset, y - 0.1, cx + unit - inset, y + 0.1)
            b.rect("m4", min(bar_x[0], x0 + inset - 0.1), y - 0.2,
                   max(bar_x[1], x1 - inset + 0.1), y + 0.2)
            straps.append(y)
    bar = b.rect("m4", bar_x[0], min(straps) - 0.2, bar_x[1], max(straps) + 0.2)
    return dict(capms=capms, plate=plate, bar=bar)


def res_high_po(b, x0, y0, l, segments=1, step=RES_PITCH):
    """res_high_po, w 0.35, as vertical segments joined head to head on met1

    The 66/13 marker is exactly each body, because Magic reads l from it.
    Returns the met1 heads of the two ends, first the one at (x0, y0).
    """
    body = snap(l / segments)
    heads = []
    for i in range(segments):
        x = x0 + i * step
        y_body = y0 + RES_HEAD
        y_top = y_body + body
        b.rect("poly", x, y0, x + RES_W, y_top + RES_HEAD)
        b.rect("rpoly", x, y_body, x + RES_W, y_top)
        b.rect("rpm", x + RES_W / 2 - 0.635, y0 - 0.2, x + RES_W / 2 + 0.635,
               y_top + RES_HEAD + 0.2)
        b.rect("psdm", x - 0.11, y0 - 0.11, x + RES_W + 0.11, y_top + RES_HEAD + 0.11)
        b.rect("npc", x - 0.095, y0 - 0.095, x + RES_W + 0.095, y_top + RES_HEAD + 0.095)
        pair = []
        for low, high, slot_low, slot_high in (
                (y0, y_body, y_body - RES_SLOT, y_body),
                (y_top, y_top + RES_HEAD, y_top, y_top + RES_SLOT)):
            b.rect("licon", x + 0.08, slot_low, x + RES_W - 0.08, slot_high)
            b.rect("li", x, low, x + RES_W, high)
            first, last = mcon_column(b, x + RES_W / 2, low + 0.03, high - 0.03)
            pair.append(b.rect("m1", x, first - 0.06, x + RES_W, last + 0.06))
        heads.append(pair)

    # head to head joints
    for i in range(segments - 1):
        end = 1 if i % 2 == 0 else 0
        first, second = heads[i][end], heads[i + 1][end]
        b.rect("m1", min(first[0], second[0]), first[1], max(first[2], second[2]), first[3])
    last = heads[-1][1] if segments % 2 == 1 else heads[-1][0]
    return heads[0][0], last


def drop(b, x, y_top, y_rail, width=0.8):
    """met3 from a met2 point down (or up) to a met2 rail, with via2 at both ends"""
    half = width / 2
    b.stack(x - half, y_top - half, x + half, y_top + half, "m2", "m3")
    b.stack(x - half, y_rail - half, x + half, y_rail + half, "m2", "m3")
    b.rect("m3", x - half, min(y_top, y_rail) - half, x + half, max(y_top, y_rail) + half)


def rails(b, x0, x1, rows):
    """horizontal met2 rails, rows of (net, y centre, height), labelled at the left end"""
    centre = {}
    for net, y, height in rows:
        b.rect("m2", x0, y - height / 2, x1, y + height / 2)
        b.label(net, "m2", x0 + 0.5, y)
        centre[net] = y
    return centre


# core floorplan, um
CORE_BUS = {"tankn": (0.2, 3.0), "tail": (3.6, 6.4), "tankp": (7.0, 9.8)}
CORE_RAILS = [("vb", -13.7, 0.6), ("fcb", -14.7, 0.6), ("vdd", -15.9, 1.0), ("vss", -17.7, 1.4)]
CORE_TOP = 53.0
CORE_EDGE = 87.2


def core_pair(b):
    """pair on the axis, units of two fingers alternating a, b, a dummy at each end"""
    size = SIZE["pair"]
    w, l, units = size["w"], size["l"], size["m"]
    gates = [("tail", "t", 0)]
    columns = ["tail", "tail"]
    for unit in range(units):
        side_a = unit % 2 == 0
        gates += [("gp", "t", 0) if side_a else ("gn", "t", 1)] * 2
        columns += ["tankp" if side_a else "tankn", "tail"]
    gates.append(("tail", "t", 0))
    columns.append("tail")
    length = len(gates) * (l + SD) + SD
    x0 = snap(-length / 2)
    row = mos_row(b, x0, 0.0, w, l, gates)

    # tap ring, dummy gates tied to it
    top = lane_y(row, "t", 1) + 0.165
    opening = (x0 - 0.6, -0.7, -x0 + 0.6, snap(top + 0.52))
    ring = tap_ring(b, *opening)
    tie_dummies(b, row, "tail")

    # drain and source buses
    for net, (y_low, y_high) in CORE_BUS.items():
        indices = [i for i, name in enumerate(columns) if name == net]
        reach = {"tail": (x0, -x0), "tankp": (-20.2, 24.7), "tankn": (-24.7, 20.2)}[net]
        column_bus(b, row, indices, y_low, y_high, *reach)
    return row, ring


def core_side(b, row, s):
    """one half of the core beside the pair, s = -1 for the left (gp) and +1 for the right (gn)"""
    gate, riser_net, cross_net = ("gp", "tankp", "tankn") if s < 0 else ("gn", "tankn", "tankp")
    lane = 0 if s < 0 else 1
    gate_y = gate_line(b, row, gate, "t", lane, row["x0"] * s, s * 45.0)

    def x(a, c):
        return (s * a, s * c)

    # tank riser to the top edge
    riser_low = CORE_BUS[riser_net][0]
    xa, xc = x(18.6, 20.2)
    b.stack(xa, riser_low, xc, riser_low + 1.4, "m2", "m4")
    b.rect("m4", xa, riser_low, xc, CORE_TOP)
    b.label(riser_net, "m4", s * 19.4, CORE_TOP - 0.5)

    # cb, top plate from the other drain bus, bottom plate reached through a lip
    cb = SIZE["cb"]
    cap = mim(b, 25.0 if s > 0 else -25.0 - cb, 13.0, cb, cb, straps="v", join="b")
    cross_low = CORE_BUS[cross_net][0]
    xa, xc = x(23.3, 24.7)
    b.stack(xa, cross_low, xc, cross_low + 1.4, "m2", "m4")
    b.rect("m4", xa, cross_low, xc, cap["bar"][3])
    bar = cap["bar"]
    b.rect("m4", s * 23.3, bar[1], bar[0] if s > 0 else bar[2], bar[3])
    xa, xc = x(21.5, 25.5)
    b.rect("m3", xa, 9.9, xc, 13.0)
    xa, xc = x(21.7, 23.4)
    b.stack(xa, gate_y - 0.2, xc, gate_y + 0.2, "m2", "m3")

    # ca beside cb, its top plate joined to a second lip of the cb plate
    ca = SIZE["ca"]
    outer_plate = cap["plate"][2] if s > 0 else cap["plate"][0]
    xa, xc = x(abs(outer_plate), 66.5)
    b.rect("m3", xa, 13.0, xc, 20.0)
    tap_cap = mim(b, 68.5 if s > 0 else -68.5 - ca, 13.0, ca, ca, straps="h",
                  join="l" if s > 0 else "r", join_width=2.0, pitch=3.0)
    xa, xc = x(65.96, 66.4)
    b.cuts("via3", 0.2, 0.2, xa, 14.6, xc, 19.7)
    plate = tap_cap["plate"]
    xa, xc = (plate[0], plate[0] + 4.8) if s < 0 else (plate[2] - 4.8, plate[2])
    b.rect("m3", xa, CORE_RAILS[3][1], xc, plate[1] + 1.0)
    b.stack(xa, CORE_RAILS[3][1] - 0.6, xc, CORE_RAILS[3][1] + 0.6, "m2", "m3")

    # rb from the gate line to vb
    rb = SIZE["rb"]
    low, high = res_high_po(b, 30.0 if s > 0 else -30.35, -3.0, rb["l"], rb["segments"])
    b.stack(high[0], high[1], high[2], high[3], "m1", "m2")
    b.rect("m2", high[0], high[1], high[2], gate_y + 0.2)
    b.stack(low[0], low[1], low[2], low[3], "m1", "m2")
    middle = (low[0] + low[2]) / 2
    b.rect("m2", low[0], -6.0, low[2], low[3])
    drop(b, middle, -6.0, CORE_RAILS[0][1])

    # fast-charge pfet in its own well and guard ring
    fc = SIZE["fast_charge"]
    length = fc["l"] + 2 * SD
    x0 = 41.27 if s > 0 else -42.0
    fet = mos_row(b, x0, -2.0, fc["w"], fc["l"], [("fcb", "b", 0)], pmos=True)
    well = tap_ring(b, x0 - 0.6, -3.2, x0 + length + 0.6, fc["w"] - 2.0 + 0.6, ntap=True)
    guard = tap_ring(b, well[0] - 0.2 - 0.5, well[1] - 0.2 - 0.5,
                     well[2] + 0.2 + 0.5, well[3] + 0.2 + 0.5)
    drain, source = (0, 1) if s < 0 else (1, 0)
    dx0, dy0, dx1, dy1 = fet["strips"][drain]
    b.cuts("via1", 0.15, 0.17, dx0 + 0.055, dy0 + 0.5, dx1 - 0.055, dy1 - 0.5)
    b.rect("m2", dx0, dy0, dx1, gate_y + 0.2)
    strip = fet["strips"][source]
    if s < 0:
        b.rect("m1", strip[0], 2.0, well[2] - TAP, 2.5)
    else:
        b.rect("m1", well[0] + TAP, 2.0, strip[2], 2.5)
    pad = fet["pads"][0]["rect"]
    b.cuts("via1", 0.15, 0.17, pad[0] + 0.09, pad[1] + 0.09, pad[2] - 0.09, pad[3] - 0.09)
    pad_x = (pad[0] + pad[2]) / 2
    b.rect("m2", pad_x - 0.2, -7.0, pad_x + 0.2, pad[3])
    drop(b, pad_x, -7.0, CORE_RAILS[1][1])

    # well and guard ring to the rails
    for ring, net, dx in ((well, "vdd", 1.2), (guard, "vss", -1.2)):
        xm = (ring[0] + ring[2]) / 2 + s * dx
        b.cuts("via1", 0.15, 0.17, xm - 0.2, ring[1] + 0.09, xm + 0.2, ring[1] + TAP - 0.09)
        b.rect("m2", xm - 0.2, -9.5 if net == "vdd" else -10.5, xm + 0.2, ring[1] + TAP)
        rail = dict((name, y) for name, y, _ in CORE_RAILS)[net]
        drop(b, xm, -9.5 if net == "vdd" else -10.5, rail)


def build_core(labels=True):
    b = Block("core", labels)
    row, ring = core_pair(b)
    for s in (-1, 1):
        core_side(b, row, s)
    b.label("gp", "m2", -44.5, lane_y(row, "t", 0))
    b.label("gn", "m2", 44.5, lane_y(row, "t", 1))
    rails(b, -CORE_EDGE, CORE_EDGE, CORE_RAILS)

    # tail down the axis, pair ring to vss
    b.stack(-1.0, CORE_BUS["tail"][0], 1.0, CORE_BUS["tail"][1], "m2", "m3")
    bottom = CORE_RAILS[3][1] - CORE_RAILS[3][2] / 2
    b.rect("m3", -1.0, bottom, 1.0, CORE_BUS["tail"][1])
    b.label("tail", "m3", 0.0, bottom + 0.3)
    for xm in (-10.0, 10.0):
        b.cuts("via1", 0.15, 0.17, xm - 0.3, ring[1] + 0.09, xm + 0.3, ring[1] + TAP - 0.09)
        b.rect("m2", xm - 0.3, -4.0, xm + 0.3, ring[1] + TAP)
        drop(b, xm, -4.0, CORE_RAILS[3][1])
    return b


def cmos_frame(b, x0, x1, wn, wp):
    """rails, taps and n-well of a small logic cell, returns the diffusion rows"""
    tap_gap = 0.44
    ny0 = TAP + tap_gap
    ny1 = ny0 + wn
    well = ny1 + 0.71
    py0 = well + 0.3
    py1 = py0 + wp
    ty0 = py1 + tap_gap
    ty1 = ty0 + TAP
    for y_low, y_high, implant, net in ((0.0, TAP, "psdm", "vss"), (ty0, ty1, "nsdm", "vdd")):
        b.rect("tap", x0 + 0.2, y_low, x1 - 0.2, y_high)
        b.rect(implant, x0, y_low - IMPLANT, x1, y_high + IMPLANT)
        centre = (y_low + y_high) / 2
        n = int((x1 - x0 - 0.4 - 0.24 - 0.17) / 0.34) + 1
        start = snap((x0 + x1 - (n - 1) * 0.34 - 0.17) / 2)
        for i in range(n):
            b.rect("licon", start + i * 0.34, centre - 0.085, start + i * 0.34 + 0.17,
                   centre + 0.085)
        b.rect("li", x0 + 0.2, y_low, x1 - 0.2, y_high)
        mcon_row(b, centre, x0 + 0.26, x1 - 0.26)
        b.rect("m1", x0, y_low - 0.07, x1, y_high + 0.07)
        b.label(net, "m1", x0 + 0.2, centre)
    b.rect("nwell", x0, well, x1, ty1 + 0.2)
    return dict(n=(ny0, ny1), p=(py0, py1), gate=snap(ny1 + 0.31), top=snap(ty1 + 0.2))


def cmos_diffusion(b, x0, y0, y1, l, columns, pmos):
    """diffusion of len(columns) - 1 fingers, columns naming "c" (contacted) or ""
    returns the li of each contacted column"""
    pitch = l + SD
    length = (len(columns) - 1) * pitch + SD
    b.rect("diff", x0, y0, x0 + length, y1)
    b.rect("psdm" if pmos else "nsdm", x0 - IMPLANT, y0 - IMPLANT, x0 + length + IMPLANT,
           y1 + IMPLANT)
    lis = []
    for i, contact in enumerate(columns):
        x = snap(x0 + i * pitch + SD / 2)
        if contact:
            first, last = licon_column(b, x, y0 + 0.06, y1 - 0.06)
            lis.append(b.rect("li", x - 0.085, first - 0.08, x + 0.085, last + 0.08))
        else:
            lis.append(None)
    return lis


def cmos_gate(b, x, l, frame, pad_x):
    """one poly gate through both rows, contacted on a stub between them"""
    y_low = frame["n"][0] - ENDCAP
    y_high = frame["p"][1] + ENDCAP
    b.rect("poly", x, y_low, x + l, y_high)
    gy = frame["gate"]
    b.rect("poly", min(x, pad_x), gy, max(x + l, pad_x + 0.33), gy + BAR)
    cx = pad_x + 0.08
    cy = gy + 0.08
    b.rect("licon", cx, cy, cx + 0.17, cy + 0.17)
    b.rect("npc", cx - 0.1, cy - 0.1, cx + 0.27, cy + 0.27)
    b.rect("li", pad_x, cy - 0.03, pad_x + 0.33, cy + 0.2)
    b.rect("mcon", cx, cy, cx + 0.17, cy + 0.17)
    return b.rect("m1", pad_x, gy, pad_x + 0.33, gy + BAR)


def li_strap(b, li, y_low, y_high):
    b.rect("li", li[0], min(y_low, li[1]), li[2], max(y_high, li[3]))


def m1_column(b, li):
    x = (li[0] + li[2]) / 2
    low, high = mcon_column(b, x, li[1], li[3])
    return b.rect("m1", x - 0.13, low - 0.06, x + 0.13, high + 0.06)


def build_drv_inv(labels=True, plate=False):
    """the inverter, or with plate set the plate-bias stage, whose nfet source is left off
    the p-tap on its own met1 column"""
    b = Block("drv_inv", labels)
    size = SIZE["inv"]
    l = size["l"]
    frame = cmos_frame(b, -1.0, 1.4, size["wn"], size["wp"])
    n = cmos_diffusion(b, 0.0, *frame["n"], l, ["c", "c"], pmos=False)
    p = cmos_diffusion(b, 0.0, *frame["p"], l, ["c", "c"], pmos=True)
    pad = cmos_gate(b, SD, l, frame, -0.6)
    b.label("in", "m1", (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2)
    if plate:
        m1_column(b, n[0])
    else:
        li_strap(b, n[0], 0.0, n[0][3])
    li_strap(b, p[0], p[0][1], frame["top"] - 0.2)
    li_strap(b, n[1], n[1][1], p[1][3])
    out = m1_column(b, b.rect("li", n[1][0], n[1][1], n[1][2], p[1][3]))
    b.label("out", "m1", (out[0] + out[2]) / 2, (out[1] + out[3]) / 2)
    return b


def build_drv_nand2(labels=True):
    b = Block("drv_nand2", labels)
    size = SIZE["nand"]
    l = size["l"]
    frame = cmos_frame(b, -1.0, 2.2, size["wn"], size["wp"])
    n = cmos_diffusion(b, 0.0, *frame["n"], l, ["c", "", "c"], pmos=False)
    p = cmos_diffusion(b, 0.0, *frame["p"], l, ["c", "c", "c"], pmos=True)
    pad_a = cmos_gate(b, SD, l, frame, -0.6)
    pad_b = cmos_gate(b, SD + l + SD, l, frame, 1.47)
    b.label("a", "m1", (pad_a[0] + pad_a[2]) / 2, (pad_a[1] + pad_a[3]) / 2)
    b.label("b", "m1", (pad_b[0] + pad_b[2]) / 2, (pad_b[1] + pad_b[3]) / 2)
    li_strap(b, n[2], 0.0, n[2][3])
    li_strap(b, p[0], p[0][1], frame["top"] - 0.2)
    li_strap(b, p[2], p[2][1], frame["top"] - 0.2)

    # output: nfet drain to the middle pfet drain on met1
    low = m1_column(b, n[0])
    high = m1_column(b, p[1])
    jog = frame["gate"] - 0.05
    b.rect("m1", low[0], low[1], low[2], jog + 0.43)
    b.rect("m1", low[0], jog, high[2], jog + 0.43)
    b.rect("m1", high[0], jog, high[2], high[3])
    b.label("out", "m1", (high[0] + high[2]) / 2, (high[1] + high[3]) / 2)
    return b


# tank floorplan, um; d is the distance from the axis
TANK_BITS = [
    dict(units=(1, 1), y0=-15.84, switch=-14.5),
    dict(units=(2, 1), y0=-34.68, switch=-33.5),
    dict(units=(2, 2), y0=-70.2, switch=-59.0),
]
TANK_BANK_D = 29.0
TANK_LIP_D = 25.8
TANK_SPINE = (62.2, 64.2)
TANK_CC_D = 65.5
TANK_TOP = 4.7
TANK_EDGE = 122.0
TANK_SW_LANES = (-1.25, -0.35, 0.55)
TANK_BIAS_LANES = {-1: (-4.2, -5.1, -6.0), 1: (3.6, 4.5, 5.4)}
TANK_TRACKS = ["gate0", "gate1", "gate2", "pbias0", "pbias1", "pbias2"]
TANK_TRACK_TOP = -61.2
TANK_ROW_BIAS = -71.65
TANK_ROW_BAND = -77.45
TANK_RES = (-29.0, -94.5)
TANK_CAP = (12.0, -95.1)
TANK_RAILS = [("vplate", -99.0, 0.6), ("band0", -100.0, 0.6), ("band1", -101.0, 0.6), ("band2", -102.0, 0.6),
              ("vbank", -103.0, 0.6), ("vtune", -104.0, 0.6), ("vref", -105.0, 0.6),
              ("vdd", -106.2, 1.0), ("vss", -107.8, 1.4)]


def rail_y(table, net):
    return dict((name, y) for name, y, _ in table)[net]


def pin_drop(b, x, y_pin, y_to, width=0.6):
    """met1 pin to a met3 line ending on a met2 rail or track"""
    half = width / 2
    b.stack(x - half, y_pin - half, x + half, y_pin + half, "m1", "m3")
    b.stack(x - half, y_to - half, x + half, y_to + half, "m2", "m3")
    b.rect("m3", x - half, min(y_pin, y_to) - half, x + half, max(y_pin, y_to) + half)


def tank_switch(b, bit, m, y0):
    """bank switch on the axis, plate p on the left columns, plate n on the right"""
    size = SIZE["bank_switch"]
    w, l = size["w"], size["l"]
    plate_p, plate_n, gate = f"p{bit}p", f"p{bit}n", f"gate{bit}"
    gates = [(plate_p, "t", 0)] + [(gate, "t", 0)] * m + [(plate_p, "t", 0)]
    columns = [plate_p] + [plate_p if i % 2 == 0 else plate_n for i in range(m + 1)] + [plate_p]
    length = len(gates) * (l + SD) + SD
    x0 = snap(-length / 2)
    row = mos_row(b, x0, y0, w, l, gates)
    tie_dummies(b, row, plate_p)
    top = lane_y(row, "t", 0) + 0.165
    ring = tap_ring(b, x0 - 0.6, y0 - 0.7, -x0 + 0.6, snap(top + 0.52))
    p_columns = [i for i, net in enumerate(columns) if net == plate_p]
    n_columns = [i for i, net in enumerate(columns) if net == plate_n]
    edge = TANK_LIP_D + 1.9
    column_bus(b, row, p_columns, y0 + 0.2, y0 + 4.8, -edge, -x0)
    column_bus(b, row, n_columns, y0 + 5.2, y0 + 9.8, x0, edge)
    gate_y = gate_line(b, row, gate, "t", 0, x0, -x0)
    return row, ring, gate_y


def tank_bank_side(b, s, bit, units, y0, switch_y0):
    """bank units, lip and plate resistor of one bit on one side"""
    unit = SIZE["bank_unit"]
    columns, rows = units
    d0 = TANK_BANK_D
    width = columns * unit + (columns - 1) * 0.84
    x0 = d0 if s > 0 else -d0 - width
    join_gap = TANK_SPINE[0] - (d0 + width) - MIM_PLATE
    mim_array(b, x0, y0, unit, columns, rows, "r" if s > 0 else "l", join_gap=join_gap)

    # lip over the switch's plate bus, p below and n above
    bus = switch_y0 + (0.2 if s < 0 else 5.2)
    b.rect("m3", s * TANK_LIP_D, bus, s * (d0 + 0.2), bus + 4.6)
    b.stack(s * (TANK_LIP_D + 0.2), bus + 0.2, s * (TANK_LIP_D + 1.7), bus + 4.4, "m2", "m3")

    # plate resistor, plate end under the bus, bias end to its lane
    res = SIZE["bank_resistor"]
    first = TANK_LIP_D - 1.5 if s > 0 else -TANK_LIP_D + 1.15
    plate_head, bias_head = res_high_po(b, first, bus + 1.3, res["l"], res["segments"],
                                        step=-s * RES_PITCH)
    b.stack(*plate_head, "m1", "m2")
    b.stack(*bias_head, "m1", "m2")
    lane = TANK_BIAS_LANES[s][bit]
    jumper = bus + 12.1
    b.rect("m2", bias_head[0] if s < 0 else bias_head[2], jumper - 0.3, lane, jumper + 0.3)
    b.rect("m2", bias_head[0], bias_head[1], bias_head[2], jumper + 0.3)
    b.stack(lane - 0.25, jumper - 0.25, lane + 0.25, jumper + 0.25, "m2", "m3")
    track = TANK_TRACK_TOP - 0.8 * TANK_TRACKS.index(f"pbias{bit}")
    b.rect("m3", lane - 0.25, track - 0.25, lane + 0.25, jumper + 0.25)
    b.stack(lane - 0.25, track - 0.25, lane + 0.25, track + 0.25, "m2", "m3")


def tank_outer_side(b, s):
    """coupling mim, varactor, bias resistors and padding mim of one side"""
    vc = "vcp" if s < 0 else "vcn"

    # coupling mim, straps joined on the spine, bottom plate reached through a lip below
    cc = SIZE["coupling"]
    cc_low = -0.5 - cc
    mim(b, TANK_CC_D if s > 0 else -TANK_CC_D - cc, cc_low, cc, cc, straps="h",
        join="l" if s > 0 else "r")
    lip = (cc_low - 3.1, cc_low)
    b.rect("m3", s * 78.0, lip[0], s * 114.6, lip[1])
    b.label(vc, "m3", s * 95.0, lip[0] + 0.5)

    # varactor as two rows in one well, every column on the coupled node, gates on vtune below
    var = SIZE["varactor"]
    fingers = var["m"] // var["rows"]
    gates = [(vc, "b", 0)] + [("vtune", "b", 0)] * fingers + [(vc, "b", 0)]
    length = len(gates) * (var["l"] + SD) + SD
    x0 = 72.0 if s > 0 else -72.0 - length
    y0 = -75.0
    step = var["w"] + 1.5
    rows = [mos_row(b, x0, y0 + k * step, var["w"], var["l"], gates, pmos=True)
            for k in range(var["rows"])]
    top = y0 + (var["rows"] - 1) * step + var["w"]
    well = tap_ring(b, x0 - 0.6, y0 - 1.2, x0 + length + 0.6, top + 0.6, ntap=True)
    guard = tap_ring(b, well[0] - 0.7, well[1] - 0.7, well[2] + 0.7, well[3] + 0.7)
    drop_x = s * 70.5
    for row in rows:
        tie_dummies(b, row, vc)
        low = row["y0"] + 0.2
        column_bus(b, row, range(len(gates) + 1), low, row["y0"] + var["w"] - 0.2, x0,
                   x0 + length)
        for d in (80.0, 89.0, 98.0):
            b.stack(s * d - 0.5, low + 0.2, s * d + 0.5, low + 1.4, "m2", "m3")
        vtune_y = lane_y(row, "b", 0)
        gate_line(b, row, "vtune", "b", 0, x0, x0 + length)
        b.rect("m2", drop_x, vtune_y - 0.2, x0 if s > 0 else x0 + length, vtune_y + 0.2)
        drop(b, drop_x, vtune_y, rail_y(TANK_RAILS, "vtune"))
    for d in (80.0, 89.0, 98.0):
        b.rect("m3", s * d - 0.5, y0 + 0.4, s * d + 0.5, lip[0] + 0.5)
    for ring, net, d in ((well, "vdd", 75.0), (guard, "vss", 78.0)):
        b.cuts("via1", 0.15, 0.17, s * d - 0.2, ring[1] + 0.09, s * d + 0.2, ring[1] + TAP - 0.09)
        b.rect("m2", s * d - 0.2, -88.0, s * d + 0.2, ring[1] + TAP)
        drop(b, s * d, -88.0, rail_y(TANK_RAILS, net))

    # varactor bias, resistors in parallel from the coupled node to vref
    rv = SIZE["bias_resistor"]
    y_res = -60.0
    xs = [111.0 + k * RES_PITCH for k in range(rv["parallel"])]
    if s < 0:
        xs = [-x - RES_W for x in xs]
    ends = [res_high_po(b, x, y_res, rv["l"]) for x in xs]
    for index in (0, 1):
        heads = [end[index] for end in ends]
        b.rect("m1", min(h[0] for h in heads), heads[0][1], max(h[2] for h in heads),
               heads[0][3])
    low, high = ends[0]
    x_res = (low[0] + low[2]) / 2
    b.stack(*high, "m1", "m2")
    b.rect("m2", high[0], high[1], high[2], lip[0] + 0.9)
    b.stack(x_res - 0.4, lip[0] + 0.1, x_res + 0.4, lip[0] + 0.9, "m2", "m3")
    b.stack(*low, "m1", "m2")
    b.rect("m2", low[0], -88.0, low[2], low[3])
    drop(b, x_res, -88.0, rail_y(TANK_RAILS, "vref"))

    # padding mim to vss, next to the spine
    cf = SIZE["padding"]
    inner = TANK_SPINE[0] - 0.5 - MIM_PLATE - cf
    pad_x0 = inner if s > 0 else -inner - cf
    padding = mim_array(b, pad_x0, -73.2 - cf, cf, 1, 1, "r" if s > 0 else "l", join_gap=0.5)
    plate = padding["plate"]
    xa, xc = (plate[0], plate[0] + 5.0) if s > 0 else (plate[2] - 5.0, plate[2])
    vss_y = rail_y(TANK_RAILS, "vss")
    b.rect("m3", xa, vss_y - 0.7, xc, plate[1] + 1.0)
    b.stack(xa, vss_y - 0.6, xc, vss_y + 0.6, "m2", "m3")

    # tank node spine to the top edge
    net = "tankp" if s < 0 else "tankn"
    b.rect("m4", s * TANK_SPINE[0], -98.0, s * TANK_SPINE[1], TANK_TOP)
    b.label(net, "m4", s * sum(TANK_SPINE) / 2, TANK_TOP - 0.5)


def tank_drivers(b, lanes, lines, risers):
    """band drivers in one row and plate-bias inverters on vbank in a row above, each driver's
    output and stage input dropped to its line below the rows"""
    inverter = build_drv_inv(labels=False)
    stage = build_drv_inv(labels=False, plate=True)
    size = SIZE["inv"]
    gate_y = TAP + 0.44 + size["wn"] + 0.31 + 0.165
    out_y = 3.5
    sources = []

    # band row: a0 b0 a1 b1 a2 b2
    for k in range(3):
        xa = -6.2 + 4.8 * k
        xb = xa + 2.4
        b.merge(inverter, xa, TANK_ROW_BAND)
        b.merge(inverter, xb, TANK_ROW_BAND)
        b.rect("m1", xa + 0.455, TANK_ROW_BAND + gate_y - 0.165, xb - 0.27,
               TANK_ROW_BAND + gate_y + 0.165)
        pin_drop(b, xa - 0.435, TANK_ROW_BAND + gate_y, rail_y(TANK_RAILS, f"band{k}"))
        for y_pin in (TANK_ROW_BAND + out_y, TANK_ROW_BIAS + gate_y):
            pin_drop(b, xb + 0.585, y_pin, lines[k])

        # plate bias stage, input over the band inverter's output
        xp = xb + 1.02
        b.merge(stage, xp, TANK_ROW_BIAS)
        risers[f"pbias{k}"] = [(xp + 0.585, TANK_ROW_BIAS + out_y)]
        sources.append(xp + SD / 2)

    # plate bias row rails, its cells stand apart
    frame_top = cmos_rows(size["wn"], size["wp"])
    b.rect("m1", -3.78, TANK_ROW_BIAS - 0.07, 8.22, TANK_ROW_BIAS + TAP + 0.07)
    b.rect("m1", -3.78, TANK_ROW_BIAS + frame_top[0] - 0.07, 8.22,
           TANK_ROW_BIAS + frame_top[1] + 0.07)

    # vplate line along the stages' nfet sources, down to its rail
    plate_y = TANK_ROW_BIAS + TAP + 0.44 + size["wn"] / 2
    b.rect("m2", min(sources) - 0.3, plate_y - 0.15, 7.8, plate_y + 0.15)
    for x in sources:
        b.cuts("via1", 0.15, 0.17, x - 0.075, plate_y - 0.075, x + 0.075, plate_y + 0.075)
    drop(b, 7.5, plate_y, rail_y(TANK_RAILS, "vplate"), 0.6)

    # risers and lanes onto the channel tracks
    for index, net in enumerate(TANK_TRACKS):
        y = TANK_TRACK_TOP - 0.8 * index
        xs = [x for x, _ in risers[net]] + lanes[net]
        b.rect("m2", min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)
        for x, y_pin in risers[net]:
            pin_drop(b, x, y_pin, y)

    # supplies
    pin_drop(b, -5.0, TANK_ROW_BAND + frame_top[0] + TAP / 2, rail_y(TANK_RAILS, "vdd"), 0.8)
    pin_drop(b, -0.5, TANK_ROW_BIAS + frame_top[0] + TAP / 2, rail_y(TANK_RAILS, "vbank"), 0.8)
    pin_drop(b, 4.2, TANK_ROW_BIAS + TAP / 2, rail_y(TANK_RAILS, "vss"), 0.8)
    pin_drop(b, 4.2, TANK_ROW_BAND + TAP / 2, TANK_ROW_BIAS + TAP / 2, 0.8)


def tank_gate_feed(b):
    """gate resistors left of the drivers and driver capacitors right of them, joined by one
    met2 line a driver that is also the capacitors' gate lane

    Returns the line heights and the gate end of each resistor, keyed by its track.
    """
    size = SIZE["driver_cap"]
    w, l = size["w"], size["l"]
    x0, y0 = TANK_CAP
    gates = [(f"sw{k}", "b", k) for k, count in enumerate(size["fingers"]) for _ in range(count)]
    row = mos_row(b, x0, y0, w, l, gates)
    lines = [lane_y(row, "b", k) for k in range(3)]
    ring = tap_ring(b, x0 - 0.6, lines[-1] - 0.765, x0 + row["length"] + 0.6, y0 + w + 0.7)
    for strip in row["strips"]:
        b.rect("m1", strip[0], strip[1], strip[2], y0 + w + 0.75)
    pin_drop(b, ring[2] - TAP / 2, y0 + 2.0, rail_y(TANK_RAILS, "vss"))

    # resistors side by side, the driver end down to its line and the gate end up to its
    # track, so that the switch gate's ripple stays off the lines
    risers = {}
    x, y_res = TANK_RES
    for k, res in enumerate(SIZE["gate_resistor"]):
        near, far = res_high_po(b, x, y_res, res["l"], res["segments"])
        gate_line(b, row, f"sw{k}", "b", k, x, x0 + row["length"])
        pin_drop(b, (near[0] + near[2]) / 2, (near[1] + near[3]) / 2, lines[k])
        risers[f"gate{k}"] = [((far[0] + far[2]) / 2, (far[1] + far[3]) / 2)]
        x += res["segments"] * RES_PITCH
    return lines, risers


def cmos_rows(wn, wp):
    """y of the n-tap rail of a logic cell, bottom and top"""
    ty0 = TAP + 0.44 + wn + 0.71 + 0.3 + wp + 0.44
    return (snap(ty0), snap(ty0 + TAP))


def build_tank(labels=True):
    b = Block("tank", labels)
    lanes = {net: [] for net in TANK_TRACKS}
    sizes = SIZE["bank_switch"]["m"]
    rings = []
    for bit, plan in enumerate(TANK_BITS):
        _, ring, gate_y = tank_switch(b, bit, sizes[bit], plan["switch"])
        rings.append(ring)
        lane = TANK_SW_LANES[bit]
        track = TANK_TRACK_TOP - 0.8 * TANK_TRACKS.index(f"gate{bit}")
        b.stack(lane - 0.25, gate_y - 0.25, lane + 0.25, gate_y + 0.25, "m2", "m3")
        b.rect("m3", lane - 0.25, track - 0.25, lane + 0.25, gate_y + 0.25)
        b.stack(lane - 0.25, track - 0.25, lane + 0.25, track + 0.25, "m2", "m3")
        lanes[f"gate{bit}"].append(lane)
        for s in (-1, 1):
            tank_bank_side(b, s, bit, plan["units"], plan["y0"], plan["switch"])
            lanes[f"pbias{bit}"].append(TANK_BIAS_LANES[s][bit])

    # switch rings joined down the axis and to vss
    for upper, lower in zip(rings, rings[1:]):
        for s in (-1, 1):
            xa, xc = sorted((s * upper[2], s * (upper[2] - TAP)))
            b.rect("m1", xa, lower[3] - TAP, xc, upper[1] + TAP)
    bottom = rings[-1]
    for s in (-1, 1):
        b.rect("m1", s * bottom[2], bottom[1], s * 9.2, bottom[1] + TAP)
        b.stack(s * 8.8 - 0.4, bottom[1] - 0.2, s * 8.8 + 0.4, bottom[1] + 0.6, "m1", "m3")
        b.rect("m3", s * 8.8 - 0.4, rail_y(TANK_RAILS, "vss"), s * 8.8 + 0.4, bottom[1] + 0.6)
        b.stack(s * 8.8 - 0.4, rail_y(TANK_RAILS, "vss") - 0.4, s * 8.8 + 0.4,
                rail_y(TANK_RAILS, "vss") + 0.4, "m2", "m3")
        tank_outer_side(b, s)

    lines, risers = tank_gate_feed(b)
    tank_drivers(b, lanes, lines, risers)
    rails(b, -TANK_EDGE, TANK_EDGE, TANK_RAILS)
    return b


def spread(counts):
    """unit order that spreads every leg evenly along a row"""
    slots = [((i + 0.5) / n, k) for k, n in enumerate(counts) for i in range(n)]
    return [k for _, k in sorted(slots)]


def bands(y_low, y_high, count, gap=0.4):
    height = (y_high - y_low - (count - 1) * gap) / count
    return [(snap(y_low + i * (height + gap)), snap(y_low + i * (height + gap) + height))
            for i in range(count)]


def leg_half(group):
    """half width of a leg group's rings, outer edge of the tap"""
    mirror, cascode, legs = group["mirror"], group["cascode"], group["legs"]
    length_m = (sum(leg[2] for leg in legs) + 2) * (mirror["l"] + SD) + SD
    length_c = (sum(leg[3] for leg in legs) + 2) * (cascode["l"] + SD) + SD
    return max(length_m, length_c) / 2 + 0.6 + TAP


def tail_legs(b, x_mid, y_c, group, lane_first, lanes, left, tail="tail", bias="vbn",
              ground="vss"):
    """mirror row at l 0.5 below a cascode row at l 0.15, each leg's units spread along both

    legs holds (middle net, cascode gate net, mirror fingers, cascode fingers), with even
    finger counts. Both rows have a dummy at each end and their own tap ring, the two rings
    sharing one side. The cascode row sits at y_c, with room for lanes gate lanes below it,
    of which this group takes those from lane_first on. Returns the met2 lines of the bias,
    the cascode gates and the tail.
    """
    mirror, cascode, legs = group["mirror"], group["cascode"], group["legs"]
    count = len(legs)
    y0 = snap(y_c - mirror["w"] - 2.29 - LANE * (lanes - 1))

    # mirror row, gates below
    gates = [(ground, "b", 0)]
    columns = [ground, ground]
    for k in spread([leg[2] // 2 for leg in legs]):
        gates += [(bias, "b", 0)] * 2
        columns += [legs[k][0], ground]
    gates.append((ground, "b", 0))
    columns.append(ground)
    length_m = len(gates) * (mirror["l"] + SD) + SD
    row_m = mos_row(b, snap(x_mid - length_m / 2), y0, mirror["w"], mirror["l"], gates)
    tie_dummies(b, row_m, ground)
    columns_m = columns

    # cascode row, one gate lane a leg below it
    gates = [(tail, "b", 0)]
    columns = [tail, tail]
    for k in spread([leg[3] // 2 for leg in legs]):
        gates += [(legs[k][1], "b", lane_first + k)] * 2
        columns += [legs[k][0], tail]
    gates.append((tail, "b", 0))
    columns.append(tail)
    length_c = len(gates) * (cascode["l"] + SD) + SD
    row_c = mos_row(b, snap(x_mid - length_c / 2), y_c, cascode["w"], cascode["l"], gates)
    tie_dummies(b, row_c, tail)
    columns_c = columns

    # rings, sharing the side between the rows
    half = max(length_m, length_c) / 2 + 0.6
    ring_m = tap_ring(b, x_mid - half, y0 - 1.18, x_mid + half, y0 + mirror["w"] + 0.7)
    top_c = y_c + cascode["w"] + 1.4
    ring_c = tap_ring(b, x_mid - half, ring_m[3], x_mid + half, top_c)

    # mirror sources straight up to the shared side
    for i, net in enumerate(columns_m):
        if net == ground:
            strip = row_m["strips"][i]
            b.rect("m1", strip[0], strip[1], strip[2], y0 + mirror["w"] + 0.75)

    # cascode drains onto a met1 bus above the row, met2 over it
    bus_y = y_c + cascode["w"] + 0.3
    for i, net in enumerate(columns_c):
        if net == tail:
            strip = row_c["strips"][i]
            b.rect("m1", strip[0], strip[1], strip[2], bus_y + 0.5)
    xc0, xc1 = row_c["x0"], row_c["x0"] + row_c["length"]
    b.rect("m1", xc0, bus_y, xc1, bus_y + 0.5)
    tail_line = b.rect("m2", xc0, bus_y, xc1, bus_y + 0.5)
    b.cuts("via1", 0.15, 0.17, xc0 + 0.1, bus_y + 0.09, xc1 - 0.1, bus_y + 0.41)

    # middle nodes: a bus a leg over each row, joined on met3
    mirror_bands = bands(y0 + 0.2, y0 + mirror["w"] - 0.2, count)
    cascode_bands = bands(y_c + 0.2, y_c + cascode["w"] - 0.2, count)
    for k, leg in enumerate(legs):
        net = leg[0]
        low, high = mirror_bands[k]
        column_bus(b, row_m, [i for i, n in enumerate(columns_m) if n == net], low, high,
                   row_m["x0"], row_m["x0"] + row_m["length"])
        c_low, c_high = cascode_bands[k]
        column_bus(b, row_c, [i for i, n in enumerate(columns_c) if n == net], c_low, c_high,
                   xc0, xc1)
        x = snap(xc0 + (k + 0.5) * (xc1 - xc0) / count)
        b.stack(x - 0.3, low, x + 0.3, high, "m2", "m3")
        b.stack(x - 0.3, c_low, x + 0.3, c_high, "m2", "m3")
        b.rect("m3", x - 0.3, low, x + 0.3, c_high)

    # gate lines run out to the left
    lines = {bias: gate_line(b, row_m, bias, "b", 0, left, row_m["x0"] + row_m["length"])}
    for k, leg in enumerate(legs):
        lines[leg[1]] = gate_line(b, row_c, leg[1], "b", lane_first + k, left, xc1)
    return dict(lines=lines, tail=tail_line, rings=(ring_m, ring_c))


# tail floorplan, um; the rails run along the top edge
TAIL_RAILS = [("vplate", -1.0, 0.6), ("band1", -2.0, 0.6), ("band2", -3.0, 0.6), ("hp", -4.0, 0.6),
              ("en", -5.0, 0.6), ("iref", -6.0, 0.6), ("vbn", -7.0, 0.6), ("vcas", -8.0, 0.6),
              ("vref", -9.0, 0.6), ("vdd", -10.2, 1.0), ("vss", -11.8, 1.4)]
TAIL_EDGE = 131.5
TAIL_LEGS_LEFT = -55.22
TAIL_LEGS_GAP = 1.0
TAIL_LOGIC_Y = -19.0
TAIL_SWITCH_Y = -32.8
TAIL_LANE_TOP = -35.0

# lower half: rails below the legs, devices below them, gate capacitors at the bottom
TAIL_LOW_RAILS = [(net, -57.0 - k, 0.6) for k, net in enumerate(
    ["en_n", "en_on", "hp_n", "hp_on", "lp1_n", "lp1_on", "lp2_n", "lp2_on", "hp1_n", "hp1_on",
     "hp2_n", "hp2_on", "iref", "vbn", "vcas", "vref", "vrefs", "pg", "vplate"])]
TAIL_LOW_RAILS += [("vdd", -76.2, 1.0), ("vss", -77.8, 1.4)]
TAIL_DEVICE_TOP = -81.0
TAIL_CAP_TOP = -111.0
TAIL_EDGE_LINES = -127.4
TAIL_TG = (-112.0, -46.0)
TAIL_TG_LINES = {"vcas": -128.55, "vdd": -129.5, "vss": -130.45}
TAIL_KICK = (72.0, -87.0)

# kick compensation: inverter (in, out) and dummy fingers, and the dummy rows
TAIL_KICKS = [("en_on", "dlb", 22), ("lp1_on", "dl1", 2), ("lp2_on", "dl2", 5),
              ("hp_on", "dhb", 27), ("hp1_on", "dh1", 2), ("hp2_on", "dh2", 4)]
TAIL_KICK_ROWS = [["dlb", "dl1"], ["dhb"], ["dl2", "dh1", "dh2"]]
TAIL_CORRIDOR = {"iref": 113.4, "vbn": 114.6, "vcas": 115.8, "vref": 117.0, "vplate": 118.2,
                 "vdd": 119.4, "vss": 120.6, "vrefs": 112.2}
TAIL_INV_X = -79.4
TAIL_NAND_X = -101.6
TAIL_SWITCH_X = -57.5
TAIL_TRACKS = ["en_n", "en_on", "hp_n", "hp_on", "lp1_n", "lp1_on", "lp2_n", "lp2_on",
               "hp1_n", "hp1_on", "hp2_n", "hp2_on"]

# leg enables: inverters (in, out), nands (a, b, out), switches (line, on gate, off gate)
TAIL_INVERTERS = [("en", "en_n"), ("en_n", "en_on"), ("hp_n", "hp_on"), ("lp1_n", "lp1_on"),
                  ("lp2_n", "lp2_on"), ("hp1_n", "hp1_on"), ("hp2_n", "hp2_on")]
TAIL_NANDS = [("en_on", "hp", "hp_n"), ("en_on", "band1", "lp1_n"), ("en_on", "band2", "lp2_n"),
              ("hp_on", "band1", "hp1_n"), ("hp_on", "band2", "hp2_n")]
TAIL_SWITCHES = [("glb", "en_on", "en_n"), ("gl1", "lp1_on", "lp1_n"), ("gl2", "lp2_on", "lp2_n"),
                 ("ghb", "hp_on", "hp_n"), ("gh1", "hp1_on", "hp1_n"), ("gh2", "hp2_on", "hp2_n")]


def logic_row(b, cell, x_first, pitch, count, y):
    """abutting copies of a logic cell, rails run on past the left end with supply drops"""
    for i in range(count):
        b.merge(cell, x_first - i * pitch, y)
    left = x_first - (count - 1) * pitch - 1.0
    size = SIZE["inv"] if pitch < 3.0 else SIZE["nand"]
    vdd_low, vdd_high = cmos_rows(size["wn"], size["wp"])
    b.rect("m1", left - 2.6, y - 0.07, left, y + TAP + 0.07)
    b.rect("m1", left - 1.2, y + vdd_low - 0.07, left, y + vdd_high + 0.07)
    pin_drop(b, left - 2.1, y + TAP / 2, rail_y(TAIL_RAILS, "vss"))
    pin_drop(b, left - 0.75, y + (vdd_low + vdd_high) / 2, rail_y(TAIL_RAILS, "vdd"))


def tail_enables(b, lanes, left):
    """enable logic, its track channel and the cascode gate switches left of the legs"""
    pins = []
    y = TAIL_LOGIC_Y

    # inverter row and nand row side by side
    inv, nand = SIZE["inv"], SIZE["nand"]
    logic_row(b, build_drv_inv(labels=False), TAIL_INV_X, 2.4, len(TAIL_INVERTERS), y)
    logic_row(b, build_drv_nand2(labels=False), TAIL_NAND_X, 3.2, len(TAIL_NANDS), y)
    gate_inv = TAP + 0.44 + inv["wn"] + 0.31 + 0.165
    p_inv = TAP + 0.44 + inv["wn"] + 1.01 + inv["wp"] / 2
    for i, (net_in, net_out) in enumerate(TAIL_INVERTERS):
        x = TAIL_INV_X - 2.4 * i
        pins += [(net_in, x - 0.435, y + gate_inv), (net_out, x + 0.585, y + p_inv)]
    gate_nand = TAP + 0.44 + nand["wn"] + 0.31 + 0.165
    p_nand = TAP + 0.44 + nand["wn"] + 1.01 + nand["wp"] / 2
    for j, (net_a, net_b, net_out) in enumerate(TAIL_NANDS):
        x = TAIL_NAND_X - 3.2 * j
        pins += [(net_a, x - 0.435, y + gate_nand), (net_b, x + 1.635, y + gate_nand),
                 (net_out, x + 0.585, y + p_nand)]

    # switch pairs: on switch from vcas, off switch to vplate, sharing the line node
    on, off = SIZE["switch_on"], SIZE["switch_off"]
    ys = TAIL_SWITCH_Y
    xs = [snap(TAIL_SWITCH_X - 2.6 * (p + 1)) for p in range(len(TAIL_SWITCHES))]
    for x, (line, gate_on, gate_off) in zip(xs, TAIL_SWITCHES):
        x_off = x + on["l"] + 2 * SD + 0.27
        row_on = mos_row(b, x, ys, on["w"], on["l"], [(gate_on, "t", 1)])
        row_off = mos_row(b, x_off, ys + on["w"] - off["w"], off["w"], off["l"],
                          [(gate_off, "t", 1)])

        # one nsdm over both, because the step between their implants fails nsdm.1 (0.38)
        b.rect("nsdm", x - IMPLANT, ys - IMPLANT, x_off + row_off["length"] + IMPLANT,
               ys + on["w"] + IMPLANT)
        for row, net in ((row_on, gate_on), (row_off, gate_off)):
            pad = row["pads"][0]
            pins.append((net, (pad["rect"][0] + pad["rect"][2]) / 2, pad["via_y"]))

        # line node
        middle = ys + on["w"] - off["w"] / 2
        strip_on, strip_off = row_on["strips"][1], row_off["strips"][0]
        b.rect("m1", strip_on[0], middle - 0.3, strip_off[2], middle + 0.3)
        bridge = (strip_on[0] + strip_off[2]) / 2
        lane = lanes[line]
        pin_drop(b, bridge, middle, lane)
        b.rect("m2", TAIL_TG[0] + 1.0, lane - 0.2, left, lane + 0.2)

        # sources down to the vcas and vplate collector lines
        strip = row_on["strips"][0]
        b.rect("m1", strip[0], ys - 1.15, strip[2], strip[3])
        b.cuts("via1", 0.15, 0.17, strip[0] + 0.055, ys - 1.1, strip[2] - 0.055, ys - 0.7)
        strip = row_off["strips"][1]
        b.rect("m1", strip[0], ys - 1.75, strip[2], strip[3])
        b.cuts("via1", 0.15, 0.17, strip[0] + 0.055, ys - 1.7, strip[2] - 0.055, ys - 1.45)
    x_vcas = xs[-1] - 0.8
    b.rect("m2", x_vcas - 0.4, ys - 1.15, xs[0] + 0.3, ys - 0.65)
    drop(b, x_vcas, ys - 0.9, low("vcas"))
    x_plate = xs[0] + 2.3
    b.rect("m2", xs[-1] + 1.3, ys - 1.75, x_plate + 0.3, ys - 1.4)
    drop(b, x_plate, ys - 1.575, low("vplate"), 0.4)
    ring = tap_ring(b, x_vcas - 1.0, ys - 2.1, xs[0] + 2.95, ys + 3.8)
    pin_drop(b, ring[2] - TAP / 2, ys + 1.0, rail_y(TAIL_RAILS, "vss"))

    # every pin to its rail or its channel track
    spans = {}
    for net, x, y_pin in pins:
        if net in TAIL_TRACKS:
            y_track = snap(y - 1.0 - 0.8 * TAIL_TRACKS.index(net))
            pin_drop(b, x, y_pin, y_track)
            spans.setdefault(net, []).append(x)
        else:
            pin_drop(b, x, y_pin, rail_y(TAIL_RAILS, net))
    for net, xs_net in spans.items():
        index = TAIL_TRACKS.index(net)
        y_track = snap(y - 1.0 - 0.8 * index)
        x_edge = snap(TAIL_EDGE_LINES + 0.9 * index)
        b.rect("m2", x_edge - 0.3, y_track - 0.2, max(xs_net) + 0.3, y_track + 0.2)
        drop(b, x_edge, y_track, low(net), 0.6)


def corridor(b, net, ys):
    """met3 line of one net down the right edge, with via2 on each of its met2 lines"""
    x = TAIL_CORRIDOR[net]
    b.rect("m3", x - 0.4, min(ys) - 0.4, x + 0.4, max(ys) + 0.4)
    for y in ys:
        b.stack(x - 0.4, y - 0.4, x + 0.4, y + 0.4, "m2", "m3")


def low(net):
    return rail_y(TAIL_LOW_RAILS, net)


def cascoded_pair(b, x, y, drain):
    """mirror finger beside its cascode in one tap ring, tops level

    The mirror gate is iref. With drain "iref" the cascode drain is tied to it, as in the
    reference, otherwise the drain is brought out on met1 to the right.
    """
    mirror, cascode = SIZE["ref_mirror"], SIZE["ref_cascode"]
    top = y + max(mirror["w"], cascode["w"])
    y_m, y_c = top - mirror["w"], top - cascode["w"]
    row_m = mos_row(b, x, y_m, mirror["w"], mirror["l"], [("iref", "t", 0)])
    x_c = x + mirror["l"] + 2 * SD + 0.6
    row_c = mos_row(b, x_c, y_c, cascode["w"], cascode["l"], [("vcas", "b", 1)])
    right = x_c + cascode["l"] + 2 * SD
    b.rect("nsdm", x - IMPLANT, min(y_m, y_c) - IMPLANT, right + IMPLANT, top + IMPLANT)
    ring = tap_ring(b, x - 0.6, min(y_m, y_c) - 2.0, right + 2.2, top + 1.0)

    # nref bridge and the mirror source to the ring
    drain_m, source_c = row_m["strips"][1], row_c["strips"][0]
    b.rect("m1", drain_m[0], y_m + 0.5, source_c[2], y_m + 1.1)
    strip = row_m["strips"][0]
    b.rect("m1", strip[0], ring[1] + 0.2, strip[2], strip[3])

    pad = row_m["pads"][0]["rect"]
    drain_c = row_c["strips"][1]
    b.rect("m1", drain_c[0], drain_c[1], drain_c[2], pad[3])
    if drain == "iref":
        b.rect("m1", pad[0], pad[1], drain_c[2], pad[3])
    else:
        b.rect("m1", drain_c[0], pad[1], right + 1.6, pad[3])
        pin_drop(b, right + 1.3, (pad[1] + pad[3]) / 2, low(drain))
    pin_drop(b, (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2, low("iref"))
    gate = row_c["pads"][0]
    pin_drop(b, (gate["rect"][0] + gate["rect"][2]) / 2, gate["via_y"], low("vcas"))
    pin_drop(b, ring[2] - TAP / 2, ring[3] - TAP / 2 - 2.0, low("vss"))
    return ring


def startup(b, x, y):
    """start-up device from pg to vss, gate on iref"""
    size = SIZE["startup"]
    row = mos_row(b, x, y, size["w"], size["l"], [("iref", "t", 0)])
    ring = tap_ring(b, x - 0.6, y - 1.0, x + row["length"] + 1.4, y + size["w"] + 1.2)
    strip = row["strips"][0]
    b.rect("m1", strip[0], ring[1] + 0.2, strip[2], strip[3])
    drain = row["strips"][1]
    b.rect("m1", drain[0], drain[1], drain[2] + 0.9, drain[3])
    pin_drop(b, drain[2] + 0.6, (drain[1] + drain[3]) / 2, low("pg"))
    pad = row["pads"][0]["rect"]
    pin_drop(b, (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2, low("iref"))
    pin_drop(b, ring[0] + TAP / 2, ring[3] - TAP / 2, low("vss"))
    return ring


def pfet_mirror(b, x, y):
    """pg diode and its two copies, units of two fingers spread along one row in an n-well"""
    size = SIZE["pmirror"]
    drains = size["drains"]
    gates = [("vdd", "t", 0)]
    columns = ["vdd", "vdd"]
    for k in spread([size["m"] // 2] * len(drains)):
        gates += [("pg", "t", 0)] * 2
        columns += [drains[k], "vdd"]
    gates.append(("vdd", "t", 0))
    columns.append("vdd")
    row = mos_row(b, x, y, size["w"], size["l"], gates, pmos=True)
    tie_dummies(b, row, "vdd")
    right = x + row["length"]
    well = tap_ring(b, x - 0.6, y - 1.2, right + 0.6, y + size["w"] + 1.2, ntap=True)
    guard = tap_ring(b, well[0] - 0.7, well[1] - 0.7, well[2] + 0.7, well[3] + 0.7)
    for i, net in enumerate(columns):
        if net == "vdd":
            strip = row["strips"][i]
            b.rect("m1", strip[0], y - 1.25, strip[2], strip[3])

    # drains on buses, each up to its rail, gate line to pg
    for k, (y_low, y_high) in enumerate(bands(y + 0.2, y + size["w"] - 0.2, len(drains))):
        net = drains[k]
        column_bus(b, row, [i for i, n in enumerate(columns) if n == net], y_low, y_high, x, right)
        drop(b, x + 3.0 + 5.0 * k, (y_low + y_high) / 2, low(net), 0.6)
    line = gate_line(b, row, "pg", "t", 0, x, right)
    drop(b, right - 1.0, line, low("pg"), 0.6)
    pin_drop(b, well[2] - TAP / 2, y + size["w"] / 2, low("vdd"))
    pin_drop(b, guard[2] - TAP / 2, y + size["w"] / 2, low("vss"))
    return guard


def diode(b, x, y, size):
    """one diode-connected finger in a tap ring, gate pad tied to the drain below the row"""
    row = mos_row(b, x, y, size["w"], size["l"], [("d", "b", 0)])
    ring = tap_ring(b, x - 0.6, y - 1.3, x + row["length"] + 1.0, y + size["w"] + 1.6)
    pad = row["pads"][0]["rect"]
    drain, source = row["strips"][1], row["strips"][0]
    b.rect("m1", drain[0], pad[1], drain[2], drain[3])
    b.rect("m1", pad[0], pad[1], drain[2], pad[3])
    pin_drop(b, ring[0] + TAP / 2, ring[3] - TAP / 2, low("vss"))
    return ring, drain, source


def link(b, head, strip, y):
    """met2 from a resistor head to a column strip at height y"""
    hx = (head[0] + head[2]) / 2
    hy = (head[1] + head[3]) / 2
    sx = (strip[0] + strip[2]) / 2
    b.stack(hx - 0.175, hy - 0.3, hx + 0.175, hy + 0.3, "m1", "m2")
    b.stack(sx - 0.13, y - 0.3, sx + 0.13, y + 0.3, "m1", "m2")
    b.rect("m2", hx - 0.175, hy - 0.3, hx + 0.175, y + 0.3)
    b.rect("m2", min(hx, sx) - 0.175, y - 0.3, max(hx, sx) + 0.175, y + 0.3)


def resistor(b, x, y, name, ends):
    """a resistor of even segments, both heads at the bottom, each up to its rail"""
    res = SIZE[name]
    heads = res_high_po(b, x, y, res["l"], res["segments"])
    for head, net in zip(heads, ends):
        if net:
            pin_drop(b, (head[0] + head[2]) / 2, (head[1] + head[3]) / 2, low(net))
    return heads


def gate_caps(b, x0, y_top):
    """gate capacitors in rows of shared tap rings, each net on a lane of its own"""
    size = SIZE["gate_caps"]
    w, l, per_row = size["w"], size["l"], size["per_row"]
    nets = [net for net, _ in size["nets"]]
    fingers = [(net, "t", lane) for lane, (net, count) in enumerate(size["nets"])
               for _ in range(count)]
    rows = [fingers[i:i + per_row] for i in range(0, len(fingers), per_row)]
    height = w + 0.58 + 0.6 + LANE * (len(nets) - 1) + 0.7 + TAP
    lines = {net: [] for net in nets}
    ring_bottoms = []
    for k, gates in enumerate(rows):
        y0 = snap(y_top - TAP - (k + 1) * height + 0.7 + TAP)
        row = mos_row(b, x0, y0, w, l, gates)
        full = per_row * (l + SD) + SD
        ring = tap_ring(b, x0 - 0.6, y0 - 0.7, x0 + full + 0.6,
                        y0 + w + 0.58 + 0.6 + LANE * (len(nets) - 1))
        for strip in row["strips"]:
            b.rect("m1", strip[0], y0 - 0.75, strip[2], strip[3])
        for lane, net in enumerate(nets):
            if any(gate[0] == net for gate in gates):
                x_to = TAIL_CORRIDOR[net] + 0.4
                lines[net].append(gate_line(b, row, net, "t", lane, x0, x_to))
        b.rect("m1", ring[2] - TAP, ring[1], TAIL_CORRIDOR["vss"] + 0.4, ring[1] + TAP)
        ring_bottoms.append(ring[1] + TAP / 2)
    return lines, ring_bottoms


def tail_tg_pfets(b, lanes):
    """pfets of the cascode gate switches in one well below the lanes, gates on the lower rails"""
    size = SIZE["switch_p"]
    w, l = size["w"], size["l"]
    x_first, y0 = TAIL_TG
    for p, (line, _, gate) in enumerate(TAIL_SWITCHES):
        x = x_first + 3.2 * p
        row = mos_row(b, x, y0, w, l, [(gate, "t", 0)], pmos=True)
        source, drain = row["strips"]
        b.rect("m1", source[0], y0 - 1.2, source[2], source[3])
        b.rect("m1", drain[0], y0 + 1.2, x + 2.2, y0 + 1.8)
        pin_drop(b, x + 1.9, y0 + 1.5, lanes[line])
        pad = row["pads"][0]
        pin_drop(b, (pad["rect"][0] + pad["rect"][2]) / 2, pad["via_y"], low(gate))
    x_last = x_first + 3.2 * (len(TAIL_SWITCHES) - 1)
    b.rect("m1", x_first, y0 - 1.2, x_last + 3.5, y0 - 0.6)
    well = tap_ring(b, x_first - 0.6, y0 - 1.6, x_last + 4.1, y0 + w + 1.18, ntap=True)
    guard = tap_ring(b, well[0] - 0.7, well[1] - 0.7, well[2] + 0.7, well[3] + 0.7)

    # vcas, vdd and vss leave on met2 past the left edge lines, because the devices below
    # take every free column under the well
    for net, x_from, y in (("vcas", x_first + 0.3, y0 - 0.9),
                           ("vdd", well[0] + TAP / 2, y0 + w / 2 - 1.0),
                           ("vss", guard[0] + TAP / 2, y0 + w / 2 + 1.0)):
        x = TAIL_TG_LINES[net]
        b.stack(x_from - 0.2, y - 0.3, x_from + 0.2, y + 0.3, "m1", "m2")
        b.rect("m2", x - 0.3, y - 0.3, x_from + 0.2, y + 0.3)
        drop(b, x, y, low(net), 0.6)


def tail_kicks(b):
    """kick inverters in one row, their dummies in shared rings below, gates on vbn"""
    x_first, y_inv = TAIL_KICK
    inverter = build_drv_inv(labels=False)
    size = SIZE["inv"]
    gate_y = TAP + 0.44 + size["wn"] + 0.31 + 0.165
    out_y = TAP + 0.44 + size["wn"] + 1.01 + size["wp"] / 2
    outputs = {}
    for j, (net_in, net_out, _) in enumerate(TAIL_KICKS):
        x = x_first + 2.4 * j
        b.merge(inverter, x, y_inv)
        pin_drop(b, x - 0.435, y_inv + gate_y, low(net_in))
        outputs[net_out] = x + 0.585
    right = x_first + 2.4 * (len(TAIL_KICKS) - 1) + 1.4
    vdd_low, vdd_high = cmos_rows(size["wn"], size["wp"])
    b.rect("m1", right, y_inv - 0.07, right + 2.6, y_inv + TAP + 0.07)
    b.rect("m1", right, y_inv + vdd_low - 0.07, right + 1.2, y_inv + vdd_high + 0.07)
    pin_drop(b, right + 2.1, y_inv + TAP / 2, low("vss"))
    pin_drop(b, right + 0.75, y_inv + (vdd_low + vdd_high) / 2, low("vdd"))

    # dummy rows, each group on a band of its own, gate lines joined at the right
    dummy = SIZE["kick_dummy"]
    w, l = dummy["w"], dummy["l"]
    counts = {net: m for _, net, m in TAIL_KICKS}
    height = 0.7 + w + 0.58 + 0.6 + TAP
    x_join = 109.0
    ring_right = 110.0
    lines = []
    for k, nets in enumerate(TAIL_KICK_ROWS):
        y0 = snap(y_inv - 1.5 - TAP - 0.58 - 0.6 - w - k * height)
        tap_ring(b, x_first - 0.6, y0 - 0.7, ring_right, y0 + w + 0.58 + 0.6)
        x = x_first
        for band, net in zip(bands(y0 + 0.2, y0 + w - 0.2, len(nets)), nets):
            row = mos_row(b, x, y0, w, l, [("vbn", "t", 0)] * counts[net])
            end = x + row["length"]
            out = outputs[net]
            column_bus(b, row, range(counts[net] + 1), band[0], band[1], min(x, out - 0.3),
                       max(end, out + 0.3))
            pin_drop(b, out, y_inv + out_y, (band[0] + band[1]) / 2)
            lines.append(gate_line(b, row, "vbn", "t", 0, x, x_join + 0.4))
            x = end + 1.5
    b.rect("m2", x_join - 0.4, min(lines) - 0.2, x_join + 0.4, max(lines) + 0.2)
    drop(b, x_join, max(lines), low("vbn"), 0.6)


def tail_lower(b):
    """reference, iref copy, pfet mirror, vref string, vcas replica, filters and capacitors"""
    top = TAIL_DEVICE_TOP
    rails(b, -TAIL_EDGE, TAIL_CORRIDOR["vss"] + 0.4, TAIL_LOW_RAILS)

    # reference and its copy, start-up device
    cascoded_pair(b, -117.0, top - 8.0, "iref")
    cascoded_pair(b, -107.0, top - 8.0, "pg")
    startup(b, -96.0, top - 4.0)

    # pfet mirror in its well and guard ring
    pfet_mirror(b, -82.0, top - 12.0)

    # vref string: ra to the diode, the diode onto vplate, rb to vss
    ring, drain, source = diode(b, -56.0, top - 7.0, SIZE["vref_diode"])
    pin_drop(b, (source[0] + source[2]) / 2, source[3] - 0.3, low("vplate"))
    heads = resistor(b, -51.0, top - 26.0, "string_top", ("", "vrefs"))
    link(b, heads[0], drain, drain[1] + 0.3)
    resistor(b, -44.0, top - 26.0, "string_bottom", ("vplate", "vss"))

    # vcas replica over rt
    ring, drain, source = diode(b, -36.0, top - 8.0, SIZE["vcas_diode"])
    size = SIZE["vcas_diode"]
    b.rect("m1", drain[0], drain[1], drain[2], drain[1] + size["w"] + 1.1)
    b.rect("m1", drain[0], drain[1] + size["w"] + 0.5, drain[2] + 0.5, drain[1] + size["w"] + 1.1)
    pin_drop(b, drain[2] + 0.2, drain[1] + size["w"] + 0.8, low("vcas"))
    heads = resistor(b, -31.0, top - 26.0, "cascode_resistor", ("", "vss"))
    link(b, heads[0], source, source[1] + 0.3)

    # gate line filter and vref filter
    resistor(b, -24.0, top - 26.0, "gate_filter", ("iref", "vbn"))
    resistor(b, -6.0, top - 26.0, "filter", ("vrefs", "vref"))

    # plate capacitor, top plate up to vplate, bottom plate up to vss
    cap = SIZE["plate_cap"]
    x_cap, y_cap = 46.0, top - 4.0 - cap - 0.14 - 1.5 - 1.0
    plate = mim(b, x_cap, y_cap, cap, cap, straps="v", join="t", join_gap=1.5)
    bar = plate["bar"]
    x_bar = snap(x_cap + cap / 2)
    b.stack(x_bar - 0.4, bar[1], x_bar + 0.4, bar[3], "m3", "m4")
    b.rect("m3", x_bar - 0.4, bar[1], x_bar + 0.4, low("vplate"))
    b.stack(x_bar - 0.4, low("vplate") - 0.4, x_bar + 0.4, low("vplate") + 0.4, "m2", "m3")
    edge = plate["plate"]
    b.rect("m3", edge[0], edge[1], edge[0] + 0.8, low("vss") + 0.4)
    b.stack(edge[0], low("vss") - 0.4, edge[0] + 0.8, low("vss") + 0.4, "m2", "m3")

    # gate capacitors, joined to their lines down the right edge
    lines, ring_bottoms = gate_caps(b, -114.0, TAIL_CAP_TOP)
    top_rails = {net: rail_y(TAIL_RAILS, net) for net, _, _ in TAIL_RAILS}
    for net in TAIL_CORRIDOR:
        ys = [low(net)] + lines.get(net, [])
        if net in top_rails:
            ys.append(top_rails[net])
        if net == "vss":
            x = TAIL_CORRIDOR[net]
            for y in ring_bottoms:
                b.stack(x - 0.4, y - 0.2, x + 0.4, y + 0.2, "m1", "m2")
            ys += ring_bottoms
        corridor(b, net, ys)


def build_tail(labels=True):
    b = Block("tail", labels)
    rails(b, -TAIL_EDGE, TAIL_EDGE, TAIL_RAILS)

    # hp legs left of the lp legs, each mode at its own finger widths. The cascode rows are
    # kept level, so that the lp gate lines cross the hp group on lanes of their own.
    hp, lp = SIZE["hp_legs"], SIZE["lp_legs"]
    lanes_total = len(hp["legs"]) + len(lp["legs"])
    y_cascode = TAIL_LANE_TOP + BAR_GAP + BAR / 2
    left = TAIL_LEGS_LEFT
    x_hp = snap(left + 1.0 + leg_half(hp))
    x_lp = snap(x_hp + leg_half(hp) + TAIL_LEGS_GAP + leg_half(lp))
    parts = {"lp": tail_legs(b, x_lp, y_cascode, lp, 0, lanes_total, left),
             "hp": tail_legs(b, x_hp, y_cascode, hp, len(lp["legs"]), lanes_total, left)}
    lanes = {}
    for mode in ("lp", "hp"):
        lanes.update({leg[1]: parts[mode]["lines"][leg[1]] for leg in SIZE[f"{mode}_legs"]["legs"]})

    # tail buses joined on met3 above the rings and taken up the axis
    strap = max(parts[mode]["rings"][1][3] for mode in parts) + 1.0
    for mode, x in (("lp", x_lp), ("hp", x_hp)):
        tail = parts[mode]["tail"]
        b.stack(x - 1.0, tail[1], x + 1.0, tail[3], "m2", "m3")
        b.rect("m3", x - 1.0, tail[1], x + 1.0, strap + 1.0)
    b.rect("m3", x_hp - 1.0, strap, x_lp + 1.0, strap + 1.0)
    b.rect("m3", -1.0, strap, 1.0, 0.0)
    b.label("tail", "m3", 0.0, -0.5)

    # vbn gate lines to their rail, rings to vss
    vbn = sorted(parts[mode]["lines"]["vbn"] for mode in parts)
    b.rect("m2", left - 1.0, vbn[0] - 0.2, left, vbn[1] + 0.2)
    drop(b, left - 0.5, vbn[1], rail_y(TAIL_RAILS, "vbn"))
    for mode, x in (("lp", x_lp + 12.0), ("hp", x_hp - 30.0)):
        ring_c = parts[mode]["rings"][1]
        pin_drop(b, x, ring_c[3] - TAP / 2, rail_y(TAIL_RAILS, "vss"))

    tail_enables(b, lanes, left)
    tail_tg_pfets(b, lanes)
    tail_lower(b)
    tail_kicks(b)
    return b


# top floorplan, um: block origins and the trunks beside the core
TOP_TANK_Y = 164.5
TOP_TAIL_Y = -19.9
TOP_LINK = (52.0, 54.0)
TOP_PLATE_X = 95.5
TOP_TRUNKS = [("vss", -89.5), ("vdd", -91.0), ("vcas", -92.5), ("vref", -94.0),
              ("vss", 89.5), ("vdd", 91.0), ("band1", 92.5), ("band2", 94.0)]
TOP_PORTS = [("vtune", "tank", -120.0), ("band0", "tank", -120.0), ("band1", "tank", -120.0),
             ("band2", "tank", -120.0), ("vb", "core", -86.0), ("fcb", "core", -86.0),
             ("iref", "tail", -121.0), ("vbn", "tail", -121.0), ("en", "tail", -121.0),
             ("hp", "tail", -121.0), ("vdd", "tail", -121.0), ("vss", "tail", -121.0)]


def build_vco_core():
    b = Block("vco_core")
    for block, y in ((build_core(labels=False), 0.0), (build_tank(labels=False), TOP_TANK_Y),
                     (build_tail(labels=False), TOP_TAIL_Y)):
        b.cell.add(gdstk.Reference(block.cell, (0.0, y)))

    # tank nodes: core risers to the tank spines on met4, one link a side
    for s in (-1, 1):
        b.rect("m4", s * 18.6, TOP_LINK[0], s * TANK_SPINE[1], TOP_LINK[1])
        b.rect("m4", s * TANK_SPINE[0], TOP_LINK[0], s * TANK_SPINE[1], TOP_TANK_Y - 98.0)

    # tail from the core down to the tail block
    b.rect("m3", -1.0, TOP_TAIL_Y - 0.5, 1.0, CORE_RAILS[3][1] - 0.5)

    # trunks from the tank rails to the tail rails, core supplies tapped on the way
    tank_rails = {net: y + TOP_TANK_Y for net, y, _ in TANK_RAILS}
    tank_rails["vcas"] = tank_rails["vbank"]
    core_rails = {net: (y, height) for net, y, height in CORE_RAILS}
    for net, x in TOP_TRUNKS:
        drop(b, x, tank_rails[net], rail_y(TAIL_RAILS, net) + TOP_TAIL_Y)
        if net in core_rails:
            y, height = core_rails[net]
            xa, xc = sorted((x + (0.4 if x > 0 else -0.4), CORE_EDGE if x > 0 else -CORE_EDGE))
            b.rect("m2", xa, y - height / 2, xc, y + height / 2)
            b.stack(x - 0.4, y - 0.4, x + 0.4, y + 0.4, "m2", "m3")

    # vplate from the tail to the tank
    drop(b, TOP_PLATE_X, rail_y(TANK_RAILS, "vplate") + TOP_TANK_Y,
         rail_y(TAIL_RAILS, "vplate") + TOP_TAIL_Y)

    # ports
    for s, net in ((-1, "tankp"), (1, "tankn")):
        b.label(net, "m4", s * sum(TANK_SPINE) / 2, TOP_TANK_Y + TANK_TOP - 0.5)
    origins = {"tank": (TANK_RAILS, TOP_TANK_Y), "core": (CORE_RAILS, 0.0),
               "tail": (TAIL_RAILS, TOP_TAIL_Y)}
    for net, block, x in TOP_PORTS:
        table, y = origins[block]
        b.label(net, "m2", x, rail_y(table, net) + y)
    return b


BUILDERS = {
    "core": build_core,
    "drv_inv": build_drv_inv,
    "drv_nand2": build_drv_nand2,
    "tank": build_tank,
    "tail": build_tail,
    "vco_core": build_vco_core,
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, build in BUILDERS.items():
        if args.cells and name not in args.cells:
            continue
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = build()
        library.add(top.cell, *top.cell.dependencies(True))
        library.write_gds(out / f"{name}.gds")
        print(f"{name}: {out / (name + '.gds')}")


if __name__ == "__main__":
    main()
