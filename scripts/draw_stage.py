#!/usr/bin/env python3
# Ring stage layout

import argparse

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Each cut with the metal below and above it: layer, width, height in um
CUTS = {
    "mcon": [("li", 0.17, 0.33), ("mcon", 0.17, 0.17), ("met1", 0.23, 0.37)],
    "via1": [("met1", 0.26, 0.35), ("via", 0.15, 0.15), ("met2", 0.26, 0.32)],
    "via2": [("met2", 0.28, 0.37), ("via2", 0.2, 0.2), ("met3", 0.5, 0.5)],
    "via3": [("met3", 0.5, 0.5), ("via3", 0.2, 0.2), ("met4", 0.5, 0.5)],
}

GRID = 0.005
GATE = 0.15
CONTACTED = 0.29     # licon 0.17 with 0.06 to each gate
JOG = 0.35           # 0.075 from the short gate's poly, 0.25 of overhang beyond the tall gate
PLAIN = 0.25         # uncontacted region between gates of equal width
ENDCAP = 0.13


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, kind = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def centred(self, layer, x, y, width, height):
        x, y = snap(x), snap(y)
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, net, layer, x, y):
        number, kind = TEXT[layer]
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=number, texttype=kind))

    # Contacts and vias, centred on (x, y)
    def cut(self, kind, x, y):
        for layer, width, height in CUTS[kind]:
            self.centred(layer, x, y, width, height)

    def mcon(self, x, y):
        self.cut("mcon", x, y)

    def via1(self, x, y):
        self.cut("via1", x, y)

    def via2(self, x, y):
        self.cut("via2", x, y)

    def via3(self, x, y):
        self.cut("via3", x, y)

    def stack(self, x, y, top):
        steps = {"met1": [self.mcon], "met2": [self.mcon, self.via1], "met3": [self.mcon, self.via1, self.via2]}[top]
        for step in steps:
            step(x, y)

    def poly_contact(self, x, y, top="li", across=False):
        """Poly pad with its licon, npc and li; top names the metal that it reaches."""
        self.centred("poly", x, y, 0.27, 0.33)
        self.centred("licon", x, y, 0.17, 0.17)
        self.centred("npc", x, y, 0.37, 0.37)
        self.centred("li", x, y, *((0.33, 0.17) if across else (0.17, 0.33)))
        if top != "li":
            self.stack(x, y, top)

    def licon_column(self, x, y0, y1, metal=True):
        """Licons up a diffusion strip from y0 to y1, with li over them and, if metal, mcons and met1."""
        count = max(1, int((y1 - y0 - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
        first = snap((y0 + y1) / 2 - (count - 1) * 0.34 / 2)
        for k in range(count):
            self.centred("licon", x, first + 0.34 * k, 0.17, 0.17)
        low, high = first - 0.085 - 0.08, first + 0.34 * (count - 1) + 0.085 + 0.08
        self.box("li", x - 0.085, low, x + 0.085, high)
        if metal:
            mcons = max(1, int((high - low - 0.17) / 0.36 + 1e-6) + 1)
            start = snap((low + high) / 2 - (mcons - 1) * 0.36 / 2)
            for k in range(mcons):
                self.centred("mcon", x, start + 0.36 * k, 0.17, 0.17)
            low_m, high_m = start - 0.145, start + 0.36 * (mcons - 1) + 0.145
            if high_m - low_m < 0.37:
                low_m, high_m = (low_m + high_m) / 2 - 0.185, (low_m + high_m) / 2 + 0.185
            self.box("met1", x - 0.115, low_m, x + 0.115, high_m)
        return low, high

    def chain(self, x, y, kind, gates, regions, length=GATE, align="bottom", widths=None):
        """A row of gates on one diffusion.

        gates holds (net, width) pairs and regions the nets between and beside them, None where a region
        has no contact. Widths are aligned at y from below ("bottom") or from above ("top"). The poly of
        each gate ends at its endcaps; the caller runs it on to a contact. Returns the region centres
        and the gates' x ranges.
        """
        heights = [max([width for index, (_, width) in enumerate(gates) if index in (k - 1, k)]) for k in range(len(regions))]
        spans, gate_x, cursor = [], [], x
        for k, net in enumerate(regions):
            left = gates[k - 1][1] if k else None
            right = gates[k][1] if k < len(gates) else None
            if widths and k in widths:
                width = widths[k]
            elif net is not None:
                width = CONTACTED
            elif left is not None and right is not None and abs(left - right) > 1e-9:
                width = JOG
            else:
                width = PLAIN
            spans.append((cursor, cursor + width))
            cursor += width
            if k < len(gates):
                gate_x.append((cursor, cursor + length))
                cursor += length
        sign = 1 if align == "bottom" else -1

        def rows(height):
            return sorted((y, y + sign * height))

        # Draw the diffusion, one piece a region plus one a gate
        for k, (x0, x1) in enumerate(spans):
            left = gates[k - 1][1] if k else 0
            right = gates[k][1] if k < len(gates) else 0
            low, high = min(w for w in (left, right) if w), heights[k]
            y0, y1 = rows(low)
            self.box("diff", x0, y0, x1, y1)
            if high > low + 1e-9:
                y0, y1 = rows(high)
                if right > left:
                    self.box("diff", x1 - 0.25, y0, x1, y1)
                else:
                    self.box("diff", x0, y0, x0 + 0.25, y1)
        for (x0, x1), (_, width) in zip(gate_x, gates):
            y0, y1 = rows(width)
            self.box("diff", x0, y0, x1, y1)
            self.box("poly", x0, y0 - ENDCAP, x1, y1 + ENDCAP)

        # Contact the regions that have a net
        centres = []
        for k, ((x0, x1), net) in enumerate(zip(spans, regions)):
            centres.append((x0 + x1) / 2)
            if net is not None:
                y0, y1 = rows(heights[k])
                self.licon_column((x0 + x1) / 2, y0, y1)

        # Implant around the whole row
        top = max(heights)
        y0, y1 = rows(top)
        self.box("psdm" if kind == "p" else "nsdm", spans[0][0] - 0.125, y0 - 0.125, spans[-1][1] + 0.125, y1 + 0.125)
        return {"centres": centres, "gates": gate_x, "x0": spans[0][0], "x1": spans[-1][1], "y0": y0, "y1": y1,
                "heights": heights}

    def tap(self, kind, x0, y0, x1, y1, metal=True):
        """A tap rectangle with licons in a grid, li over them and met1 over the li."""
        self.box("tap", x0, y0, x1, y1)
        self.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        columns = max(1, int((x1 - x0 - 0.24 - 0.17) / 0.34 + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - 0.24 - 0.17) / 0.34 + 1e-6) + 1)
        cx = snap((x0 + x1) / 2 - (columns - 1) * 0.17)
        cy = snap((y0 + y1) / 2 - (rows - 1) * 0.17)
        for i in range(columns):
            for j in range(rows):
                self.centred("licon", cx + 0.34 * i, cy + 0.34 * j, 0.17, 0.17)
        self.box("li", cx - 0.165, cy - 0.165, cx + 0.34 * (columns - 1) + 0.165, cy + 0.34 * (rows - 1) + 0.165)
        if metal:
            for i in range(columns):
                for j in range(rows):
                    if (i + j) % 2 == 0:
                        self.centred("mcon", cx + 0.34 * i, cy + 0.34 * j, 0.17, 0.17)
            self.box("met1", cx - 0.145, cy - 0.145, cx + 0.34 * (columns - 1) + 0.145, cy + 0.34 * (rows - 1) + 0.145)


# Block geometry, in um from the top of the tri-state N row
GAP = 1.05           # N row top to P row bottom, holding the input bar
PAIR = 3.76          # two decode cells side by side, 1.61 um each and 0.27 apart
DECODE_N = GAP + 8.2  # bottom of the decode's N row
DECODE_GAP = 1.18     # between the decode rows, for the x and y contacts at two levels


def tristate_pair(d, xp, pair):
    """Two tri-state cells mirrored about their shared output, with their decode above. Returns net points."""
    a, b = 2 * pair, 2 * pair + 1
    points = {}

    # Stack devices, N row hanging from y = 0 and P row standing on y = GAP
    n = d.chain(xp, 0, "n", [("in", 1.6), (f"sel{a}", 3.2), (f"sel{b}", 3.2), ("in", 1.6)],
                ["vss", None, "out", None, "vss"], align="top", widths={2: 0.45})
    p = d.chain(xp, GAP, "p", [("in", 3.2), (f"selb{a}", 6.4), (f"selb{b}", 6.4), ("in", 3.2)],
                ["vring", None, "out", None, "vring"], widths={2: 0.45})
    gates = n["gates"]
    points["in"] = []
    for index in (0, 3):
        d.box("poly", gates[index][0], 0, gates[index][1], GAP)
        centre = (gates[index][0] + gates[index][1]) / 2
        d.poly_contact(centre, 0.505, top="met2")
        points["in"].append((centre, 0.505))
    points["vss"] = [(n["centres"][0], -0.8), (n["centres"][4], -0.8)]
    points["vring"] = [(p["centres"][0], GAP + 1.6), (p["centres"][4], GAP + 1.6)]
    out = n["centres"][2]
    d.box("met1", out - 0.115, -1.0, out + 0.115, GAP + 1.0)
    points["out"] = [(out, GAP + 4.8)]

    # Select contacts under the N row, reached from met3
    d.box("npc", (gates[1][0] + gates[1][1]) / 2 - 0.185, -3.785, (gates[2][0] + gates[2][1]) / 2 + 0.185, -3.415)
    for index, cell, side in ((1, a, -1), (2, b, 1)):
        centre = (gates[index][0] + gates[index][1]) / 2
        d.box("poly", gates[index][0], -3.6, gates[index][1], -3.2)
        d.poly_contact(centre, -3.6, top="met1")
        line = centre + side * 0.3
        drop = -4.3
        d.box("met1", min(centre, line) - 0.115, drop - 0.175, max(centre, line) + 0.115, -3.6 + 0.175)
        d.box("met1", line - 0.13, drop - 0.175, line + 0.13, -3.6)
        d.via1(line, drop)
        d.via2(line, drop)
        points[f"sel{cell}_line"] = line
        points[f"sel{cell}_low"] = drop

    # Decode cells: selb is a NAND of x and y, sel its inverse
    yn = DECODE_N
    yp = yn + 0.42 + DECODE_GAP
    level = yn + 0.42 + 0.275
    for cell, xd, mirrored, gate_index in ((a, xp - 0.58, False, 1), (b, xp + 1.3, True, 2)):
        nets = ["x", f"y{cell}", f"selb{cell}"]
        n_regions = [f"selb{cell}", None, "vss", f"sel{cell}"]
        p_regions = ["vdd", f"selb{cell}", "vdd", f"sel{cell}"]
        if mirrored:
            nets, n_regions, p_regions = nets[::-1], n_regions[::-1], p_regions[::-1]
        decode_gates = [(net, 0.42) for net in nets]
        dn = d.chain(xd, yn, "n", decode_gates, n_regions, widths={n_regions.index(None): CONTACTED})
        dp = d.chain(xd, yp, "p", decode_gates, p_regions)
        centre = {net: (x0 + x1) / 2 for net, (x0, x1) in zip(nets, dn["gates"])}
        for x0, x1 in dn["gates"]:
            d.box("poly", x0, yn + 0.42, x1, yp)

        # Contact x between the rows and y above them
        d.poly_contact(centre["x"], level, across=True)
        y_gate = dn["gates"][1]
        d.box("poly", y_gate[0], yp + 0.42, y_gate[1], yp + 0.74)
        d.poly_contact(centre[f"y{cell}"], yp + 0.74, top="met1")
        points[f"y{cell}"] = (centre[f"y{cell}"], yp + 0.74)

        # Select line joins the tri-state gate below with a jog
        low = gates[gate_index]
        x0, x1 = dn["gates"][nets.index(f"selb{cell}")]
        turn = GAP + 6.9
        d.box("poly", low[0], GAP + 6.4, low[1], turn + 0.15)
        d.box("poly", min(low[0], x0), turn, max(low[1], x1), turn + 0.15)
        d.box("poly", x0, turn, x1, yn)
        pad_y = yn - 0.45
        d.poly_contact((x0 + x1) / 2, pad_y)
        output = dn["centres"][n_regions.index(f"selb{cell}")]
        d.box("li", min(output, (x0 + x1) / 2) - 0.085, pad_y - 0.085, max(output, (x0 + x1) / 2) + 0.085, pad_y + 0.085)
        d.box("li", output - 0.085, pad_y - 0.085, output + 0.085, yn + 0.1)

        # NAND output joins across the rows on met1
        upper = dp["centres"][p_regions.index(f"selb{cell}")]
        jog = yn + 1.0
        d.box("met1", min(output, upper) - 0.115, jog - 0.145, max(output, upper) + 0.115, jog + 0.145)
        d.box("met1", output - 0.115, yn + 0.3, output + 0.115, jog + 0.145)
        d.box("met1", upper - 0.115, jog - 0.145, upper + 0.115, yp + 0.1)

        # Inverter output joins across the rows and rises to met3
        sel = dn["centres"][n_regions.index(f"sel{cell}")]
        d.box("met1", sel - 0.115, yn + 0.3, sel + 0.115, yp + 0.1)
        line = points[f"sel{cell}_line"]
        d.via1(sel, yn + 1.0)
        d.box("met2", min(sel, line) - 0.14, yn + 1.0 - 0.16, max(sel, line) + 0.14, yn + 1.0 + 0.16)
        d.via2(line, yn + 1.0)
        d.box("met3", line - 0.15, points[f"sel{cell}_low"], line + 0.15, yn + 1.0)

        # Supplies of the decode on met2
        for k, net in enumerate(n_regions):
            if net == "vss":
                d.via1(dn["centres"][k], yn + 0.21)
        for k, net in enumerate(p_regions):
            if net == "vdd":
                d.via1(dp["centres"][k], yp + 0.21)
    points["decode"] = (yn, yp)
    return points, n, p


def driver(d):
    """Main inverter and the tri-state column, N row top at y = 0. Returns the ends of the buses."""
    pairs = [tristate_pair(d, PAIR * k, k) for k in range(4)]
    points = {}
    for found, _, _ in pairs:
        for key, value in found.items():
            points.setdefault(key, []).extend(value if isinstance(value, list) else [value])
    yn, yp = pairs[0][0]["decode"]
    right = PAIR * 3 + 2.33
    for key in ("out", "vss", "vring"):
        for point in points[key]:
            d.via1(*point)

    # Main inverter, four fingers each way on a common gate
    xm = -6.5
    n = d.chain(xm, 0, "n", [("in", 6.0)] * 4, ["vss", "out", "vss", "out", "vss"], align="top")
    p = d.chain(xm, GAP, "p", [("in", 12.0)] * 4, ["vring", "out", "vring", "out", "vring"])
    first, last = n["gates"][0][0], n["gates"][-1][1]
    for x0, x1 in n["gates"]:
        d.box("poly", x0, 0, x1, GAP)
        d.box("poly", x0, GAP + 12, x1, GAP + 12 + 0.5)
    for y in (0.505, GAP + 12 + 0.42):
        d.box("poly", first, y - 0.165, last, y + 0.165)
        d.box("npc", first - 0.05, y - 0.185, last + 0.05, y + 0.185)
        d.box("li", first, y - 0.085, last, y + 0.085)
        for k in range(int((last - first - 0.17) / 0.34) + 1):
            d.centred("licon", first + 0.085 + 0.34 * k + ((last - first - 0.17) % 0.34) / 2, y, 0.17, 0.17)
    d.mcon(n["centres"][2], 0.505)
    d.via1(n["centres"][2], 0.505)
    for k in (0, 2, 4):
        d.via1(n["centres"][k], -0.8)
        d.via1(p["centres"][k], GAP + 1.6)
    for k in (1, 3):
        out = n["centres"][k]
        d.box("met1", out - 0.115, -1.0, out + 0.115, GAP + 1.0)
        d.via1(out, GAP + 4.8)

    # Upper gate bar reaches the input bus on a met2 strap outside the row
    strap = xm - 1.3
    top = GAP + 12 + 0.42
    d.mcon(first + 0.3, top)
    d.box("met1", strap - 0.13, top - 0.145, first + 0.3 + 0.115, top + 0.145)
    d.via1(strap, top)
    d.box("met2", strap - 0.13, 0.355, strap + 0.13, top)

    # Buses across the block
    d.box("met2", strap - 0.13, 0.355, right, 0.655)              # in
    d.box("met2", xm - 0.8, -0.95, right + 1.9, -0.65)            # vss
    d.box("met2", xm - 0.8, GAP + 1.45, right + 1.0, GAP + 1.75)  # vring
    d.box("met2", xm, GAP + 4.65, right + 1.0, GAP + 4.95)        # out
    d.box("met2", -2.6, yn + 0.06, right + 1.9, yn + 0.36)        # decode vss
    d.via2(right + 1.7, -0.8)
    d.via2(right + 1.7, yn + 0.21)
    d.box("met3", right + 1.55, -0.8, right + 1.85, yn + 0.21)
    d.box("met2", -2.6, yp + 0.06, right + 1.4, yp + 0.36)        # decode vdd
    points["in_bus"] = (strap, 0.505)
    points["out_bus"] = (right + 1.0, GAP + 4.8)

    # Select input runs on li between the decode rows
    level = yn + 0.42 + 0.275
    d.box("li", -1.0, level - 0.085, right + 0.58, level + 0.085)
    d.mcon(-0.9, level)
    points["x"] = (-0.9, level)

    # Wells and taps: vring under the stack's P rows, vdd under the decode's
    d.box("nwell", xm - 1.0, GAP - 0.18, xm + 2.05 + 0.18, GAP + 12 + 0.18)
    d.box("nwell", xm - 1.0, GAP - 0.18, right + 1.2, GAP + 6.4 + 0.18)
    d.box("nwell", -2.8, yp - 0.2, right + 1.5, yp + 0.42 + 0.25)
    d.box("nsdm", -0.58 - 0.125, yn - 0.125, right + 0.58 + 0.125, yn + 0.42 + 0.125)
    d.box("psdm", -0.58 - 0.125, yp - 0.125, right + 0.58 + 0.125, yp + 0.42 + 0.125)
    for x0, y0, y1, kind, bus in ((xm - 0.75, GAP + 0.2, GAP + 11.8, "n", GAP + 1.6), (right + 0.6, GAP + 0.2, GAP + 6.2, "n", GAP + 1.6),
                                  (xm - 0.75, -5.8, -0.2, "p", -0.8), (right + 0.6, -3.0, -0.2, "p", -0.8),
                                  (-2.6, yp, yp + 0.42, "n", yp + 0.21), (right + 0.9, yp, yp + 0.42, "n", yp + 0.21),
                                  (-2.6, yn, yn + 0.42, "p", yn + 0.21), (right + 0.9, yn, yn + 0.42, "p", yn + 0.21)):
        d.tap(kind, x0, y0, x0 + 0.41, y1)
        d.via1(x0 + 0.205, bus)
    points["vring"] = (xm - 0.545, GAP + 1.6)
    points["vss"] = (xm - 0.545, -0.8)
    points["vdd"] = (-2.395, yp + 0.21)
    return points, {"xm": xm, "right": right, "yn": yn, "yp": yp, "n": n, "p": p}


# Fine bank: one island a control line, both ends of every gate on the ring node
FINE = {"fb0": [0.42], "fb1": [0.84], "fb2": [1.68], "fb3": [3.36], "fb4": [6.72], "fb5": [13.44], "fb6": [26.88],
        "fk": [1.8]} | {f"ft{k}": [26.785, 26.785] for k in range(13)}
BANK = 26.88

# MIM tiles, four columns by four rows; each line rises on met2 to the strip under its own tile
TILES = [["ft0", "ft1", "ft2", "ft3"], ["ft4", "ft5", "ft6", "ft7"], ["ft8", "ft9", "ft10", "ft11"], ["fb4", "fb5", "fb6", "ft12"]]
MIM = {"fb4": 6.0, "fb5": 8.0, "fb6": 11.0} | {f"ft{k}": 16.0 for k in range(13)}
COLUMN, ROW = 17.5, 18.2
SMALL = [["fb0"], ["fb1", "fb2"], ["fb3"], ["fk"]]


def fine_bank(d, x0, y0):
    """Varactors standing on y0 between two poly bars on the ring node, spread under the tile columns."""
    lines, gates, islands, taps = {}, [], [], []
    for column, names in enumerate(TILES):
        cursor = x0 + COLUMN * column + 0.8
        taps.append(cursor - 0.8 if column else x0 - 0.6)
        for net in names + SMALL[column]:
            widths = FINE[net]
            island = d.chain(cursor, y0, "p", [("out", width) for width in widths], [net] * (len(widths) + 1))
            gates += island["gates"]
            strips = island["centres"]
            rung = y0 + min(widths) / 2
            d.box("met1", strips[0] - 0.115, rung - 0.145, strips[-1] + 0.115, rung + 0.145)
            d.via1(strips[-1], rung)
            lines[net] = (strips[-1], rung)
            islands.append((island["x0"], island["x1"]))
            cursor = island["x1"] + 1.6
    right = x0 + COLUMN * 4 - 0.5
    taps.append(right - 0.41)

    # Gate bars below and above, strapped on li and met1
    first, last = gates[0][0], gates[-1][1]
    riser = x0 - 1.0
    for y in (y0 - 0.32, y0 + BANK + 0.32):
        d.box("met1", riser - 0.13, y - 0.145, first + 0.5, y + 0.145)
        d.via1(riser, y)
        d.box("poly", first, y - 0.165, last, y + 0.165)
        d.box("npc", first - 0.05, y - 0.185, last + 0.05, y + 0.185)
        count = int((last - first - 0.27) / 0.34) + 1
        start = snap((first + last) / 2 - (count - 1) * 0.17)
        for k in range(count):
            d.centred("licon", start + 0.34 * k, y, 0.17, 0.17)
        d.box("li", start - 0.165, y - 0.085, start + 0.34 * (count - 1) + 0.165, y + 0.085)
        count = int((last - first - 0.17) / 0.36) + 1
        start = snap((first + last) / 2 - (count - 1) * 0.18)
        for k in range(count):
            d.centred("mcon", start + 0.36 * k, y, 0.17, 0.17)
        d.box("met1", start - 0.145, y - 0.145, start + 0.36 * (count - 1) + 0.145, y + 0.145)
    for x_a, x_b in gates:
        d.box("poly", x_a, y0 - 0.32, x_b, y0 + BANK + 0.32)

    # Well, with a tap at the start of every column and at the end
    d.box("nwell", x0 - 1.2, y0 - 0.9, right + 0.6, y0 + BANK + 0.9)
    for x in taps:
        d.tap("n", x, y0, x + 0.41, y0 + BANK)
        d.via1(x + 0.205, y0 + 2.4)
    d.box("met2", taps[0], y0 + 2.25, taps[-1] + 0.41, y0 + 2.55)
    d.box("met2", riser - 0.14, y0 - 0.32, riser + 0.14, y0 + BANK + 0.32)
    return lines, {"first": first, "last": last, "vdd": (taps[0] + 0.205, y0 + 2.4), "right": right, "riser": riser}


def mim_tiles(d, x0, y0, lines):
    """Tiles over the bank: each bottom plate on met3 is its line, each top plate on the met4 sheet is vss."""
    for column, names in enumerate(TILES):
        for row, net in enumerate(names):
            size = MIM[net]
            left, bottom = x0 + COLUMN * column, y0 + ROW * row
            line_x, line_y = lines[net]
            d.box("met3", left, bottom, left + size + 0.28, bottom + size + 0.98)
            d.box("capm", left + 0.14, bottom + 0.84, left + 0.14 + size, bottom + 0.84 + size)
            d.box("met2", line_x - 0.14, line_y, line_x + 0.14, bottom + 0.3)
            d.via2(line_x, bottom + 0.3)
            count = int((size - 1.0) / 1.0) + 1
            start = left + 0.14 + size / 2 - (count - 1) * 0.5
            for i in range(count):
                for j in range(count):
                    d.centred("via3", start + i, bottom + 0.84 + size / 2 - (count - 1) * 0.5 + j, 0.2, 0.2)
    d.box("met4", x0, y0 + 0.84, x0 + COLUMN * 3 + 16.28, y0 + ROW * 3 + 16.84)


def band_switches(d, x0, y0):
    """nMOS switches between the ring node and the band capacitors, top at y0. Returns their nets' points.

    Each switch is one finger, since its gate is static: only its channel and contacts carry the ring's current.
    """
    points, chains, cursor = {}, [], x0
    rows = {"out": y0 - 1.0, "bot0": y0 - 3.0, "bot1": y0 - 4.0, "bot2": y0 - 6.0, "bot3": y0 - 8.0}
    for k, width in enumerate((5.0, 10.0, 20.0, 40.0)):
        chain = d.chain(cursor, y0, "n", [(f"band{k}", width)], [f"bot{k}", "out"], align="top")
        chains.append(chain)
        cursor = chain["x1"] + 0.7

        # Gate contact above the diffusion
        x_a, x_b = chain["gates"][0]
        top = y0 + 0.4
        d.box("poly", x_a, y0, x_b, top)
        d.poly_contact((x_a + x_b) / 2, top, top="met1")
        points[f"band{k}"] = ((x_a + x_b) / 2, top)

        # Drain to the ring node's track, source to its own row
        d.via1(chain["centres"][1], rows["out"])
        d.via1(chain["centres"][0], rows[f"bot{k}"])
        points[f"bot{k}"] = (chain["centres"][0], rows[f"bot{k}"])
    d.box("met2", chains[0]["centres"][0], rows["out"] - 0.15, chains[-1]["centres"][1] + 0.13, rows["out"] + 0.15)

    # Tap beside the longest switch, on li only since the links to the capacitors pass over it
    d.tap("p", chains[-1]["x1"] + 0.3, y0 - 40.0, chains[-1]["x1"] + 0.71, y0 - 0.5, metal=False)
    points["out"] = (chains[-1]["centres"][1], rows["out"])
    points["x1"] = chains[-1]["x1"]
    return points


CAPS = ["bot3"] * 4 + ["bot2"] * 2 + ["bot1", "bot0", "bot1"] + ["bot2"] * 2 + ["bot3"] * 4


def band_caps(d, x0, y0):
    """MOS capacitors of the bands, 18 um by 2 um each, mirrored about the band-0 finger, standing on y0."""
    # Two rows with a tap between them, so no diffusion is more than 15 um from a tap
    half = d.chain(x0, y0, "n", [(net, 18.0) for net in CAPS[:7]], ["vss"] * 8, length=2.0)
    other = d.chain(half["x1"] + 1.6, y0, "n", [(net, 18.0) for net in CAPS[7:]], ["vss"] * 9, length=2.0)
    caps = {"x0": half["x0"], "x1": other["x1"], "gates": half["gates"] + other["gates"], "centres": half["centres"] + other["centres"]}
    d.tap("p", half["x1"] + 0.595, y0, half["x1"] + 1.005, y0 + 18.0)
    d.via1(half["x1"] + 0.8, y0 + 9.0)
    d.box("met2", caps["x0"], y0 + 9.0 - 0.15, caps["x1"], y0 + 9.0 + 0.15)
    for centre in caps["centres"]:
        d.via1(centre, y0 + 9.0)

    # Both ends of every gate reach a track of its band; the tracks nest at the left end
    order = ["bot0", "bot1", "bot2", "bot3"]
    tracks = {}
    for side, sign in ((y0 + 18.0, 1), (y0, -1)):
        pad = side + sign * (0.19 + 0.085 + 0.1)
        d.box("npc", caps["x0"], pad - 0.185, caps["x1"], pad + 0.185)
        for (x_a, x_b), net in zip(caps["gates"], CAPS):
            d.box("poly", x_a, min(side, pad), x_b, max(side, pad) + 0.0)
            d.box("poly", x_a, pad - 0.165, x_b, pad + 0.165)
            count = int((x_b - x_a - 0.1 - 0.17) / 0.34) + 1
            start = snap((x_a + x_b) / 2 - (count - 1) * 0.17)
            for k in range(count):
                d.centred("licon", start + 0.34 * k, pad, 0.17, 0.17)
            d.box("li", start - 0.165, pad - 0.085, start + 0.34 * (count - 1) + 0.165, pad + 0.085)
            centre = (x_a + x_b) / 2
            level = pad + sign * (0.6 + 0.6 * order.index(net))
            d.mcon(centre, pad)
            d.box("met1", centre - 0.13, min(pad, level), centre + 0.13, max(pad, level))
            d.via1(centre, level)
        for k, net in enumerate(order):
            level = pad + sign * (0.6 + 0.6 * k)
            left = caps["x0"] - 0.8 - 0.6 * k
            d.box("met2", left - 0.15, level - 0.15, caps["x1"], level + 0.15)
            tracks.setdefault(net, []).append((left, level))
    for net, ((left, high), (_, low)) in tracks.items():
        d.box("met2", left - 0.15, low - 0.15, left + 0.15, high + 0.15)

    # Taps at both ends of the row; the far one is joined on met1, the near one only on li, since the
    # switch links pass over it
    d.tap("p", caps["x0"] - 0.9 - 0.6 * 4, y0, caps["x0"] - 0.49 - 0.6 * 4, y0 + 18.0, metal=False)
    d.tap("p", caps["x1"] + 0.49, y0, caps["x1"] + 0.9, y0 + 18.0)
    d.via1(caps["x1"] + 0.695, y0 + 9.0)
    d.box("met2", caps["x1"], y0 + 9.0 - 0.15, caps["x1"] + 0.8, y0 + 9.0 + 0.15)
    return {net: (left, high) for net, ((left, high), _) in tracks.items()} | {"x1": caps["x1"], "vss": (caps["x0"], y0 + 9.0)}


def stage(name="vmc_stage"):
    d = Drawing(name)
    points, geo = driver(d)
    right = geo["right"]

    # Fine bank and its tiles to the right of the driver
    bank_x = right + 4.0
    lines, bank = fine_bank(d, bank_x, 0.0)
    mim_tiles(d, bank_x, 14.0, lines)
    d.box("met2", points["out_bus"][0], GAP + 4.65, bank["riser"] + 0.14, GAP + 4.95)

    # Band switches under the bank, capacitors to their right
    switches = band_switches(d, bank_x + 0.8, -1.6)
    d.box("met2", bank["riser"] - 0.14, switches["out"][1] - 0.15, switches["out"][0], switches["out"][1] + 0.15)
    d.box("met2", bank["riser"] - 0.14, switches["out"][1] - 0.15, bank["riser"] + 0.14, -0.32)
    caps = band_caps(d, switches["x1"] + 6.0, -22.0)
    # Each switch reaches its capacitors' riser on met2 past the switches, then on met1 under the risers
    turn = switches["x1"] + 1.0
    for k, net in enumerate(["bot0", "bot1", "bot2", "bot3"]):
        start, end = switches[net], caps[net]
        d.box("met2", start[0] - 0.13, start[1] - 0.15, turn + 0.13, start[1] + 0.15)
        d.via1(turn, start[1])
        d.box("met1", turn - 0.13, start[1] - 0.145, end[0], start[1] + 0.145)
        d.via1(end[0], start[1])
        d.box("met2", end[0] - 0.15, min(start[1], end[1]), end[0] + 0.15, max(start[1], end[1]))

    # Supplies: the met3 strap of the stack's vss reaches the capacitor row and the met4 sheet over the tiles
    strap = right + 1.7
    vss_y = caps["vss"][1]
    d.box("met3", strap - 0.15, vss_y - 0.15, strap + 0.15, 20.0)
    d.box("met3", strap - 0.15, vss_y - 0.25, caps["vss"][0] + 0.5, vss_y + 0.25)
    d.via2(caps["vss"][0] + 0.3, vss_y)
    d.via3(strap, 20.0)
    d.box("met4", strap - 0.25, 19.5, bank_x + 0.5, 20.5)

    # Supplies: the bank's taps join the decode's vdd
    d.box("met1", right + 2.5 - 0.13, bank["vdd"][1] - 0.15, bank["vdd"][0], bank["vdd"][1] + 0.15)
    d.box("met1", right + 2.5 - 0.13, bank["vdd"][1], right + 2.5 + 0.13, geo["yp"] + 0.21)
    d.via1(right + 2.5, geo["yp"] + 0.21)
    d.box("met2", right + 1.4, geo["yp"] + 0.06, right + 2.5, geo["yp"] + 0.36)

    # Ports
    d.label("in", "met2", *points["in_bus"])
    d.label("out", "met2", *points["out_bus"])
    d.label("vring", "met2", *points["vring"])
    d.label("vss", "met2", *points["vss"])
    d.label("vdd", "met2", *points["vdd"])
    d.label("x", "met1", *points["x"])
    for j in range(8):
        d.label(f"y{j}", "met1", *points[f"y{j}"][0])
    for k in range(4):
        d.label(f"band{k}", "met1", *switches[f"band{k}"])
    for net, point in lines.items():
        d.label(net, "met2", *point)
    return d


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    args = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(stage().cell)
    library.write_gds(args.gds)
    print(f"draw_stage: wrote {args.gds}")


if __name__ == "__main__":
    main()
