#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------------------------
# yl_gro.py   yl_gro drawn: gated ring, gating, tap, latches
# ---------------------------------------------------------------------------------------------------------------
"""Usage: python3 layout/yl_gro.py [out.gds]   (default build/layout/yl_gro.gds; the GDS is never committed)

Placement by hand and wiring by fixed rules, with no router; the script fails if two nets would touch. The rows, the
wiring and the rules used are in docs/blocks.md, section 9.12.
"""
import os
import sys

import gdstk

LAYER = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
         "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
         "via2": (69, 44), "m3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44)}
LABEL = {"m1": (68, 5), "m2": (69, 5)}
GRID = 0.005

# --- rules and pitches (um) ------------------------------------------------------------------------------------
LC = 0.17          # licon, mcon
END = 0.29         # contacted region at a strip's end: 0.06 + licon + 0.06 (ad = W x 0.29)
MID = 0.29         # contacted region between two gates of equal W
JOINT = 0.30       # uncontacted stack joint, equal W
JOG = 0.50         # a region where W changes: 0.25 of diff past each gate
STRAP = 0.26       # met1 strap width: via1 0.15 + 2 x 0.055
SLOT = 0.45        # pitch of the met1 straps over a strip (0.26 + 0.19)
LANE = 0.50        # pitch of the gate-contact lanes left of a strip
LANE0 = 0.45       # lane 0 centre from the strip's left edge: its poly licon 0.28 from diff
TRACK = 0.60       # met2 track pitch (0.30 wide, 0.30 apart)
TAPGAP = 0.40      # tap stripe to device diffusion
NPGAP = 0.70       # ndiff to pdiff across the nwell edge (0.34 + 0.18, and the implants' edge between)
RAIL = 0.80        # met1 rail height, over its tap stripe
ROWGAP = 1.2       # between one row's nwell-side rail and the next row's p-tap side
PITCH = 7.0        # stage pitch in row B: a latch, its output inverter and a reset device fit above each stage


def snap(v):
    return round(round(v / GRID) * GRID, 4)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
        lay, typ = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=typ))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        lay, typ = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=typ))


class Strip:
    """One diffusion strip: regions and gates alternating, listed from the rail side (pfets from the top down,
    nfets from the bottom up). A region is a net ("xp*": an uncontacted joint); a gate is (net, W[, L][, "lvt"])."""

    def __init__(self, kind, items):
        self.kind, self.segs, d = kind, [], 0.0
        for i, item in enumerate(items):
            if isinstance(item, tuple):
                net, w = item[0], item[1]
                L = next((v for v in item[2:] if isinstance(v, float)), 0.15)
                self.segs.append(("gate", net, d, d + L, w, w, "lvt" in item[2:]))
                d += L
            else:
                wa = items[i - 1][1] if i > 0 else None
                wb = items[i + 1][1] if i + 1 < len(items) else None
                end = wa is None or wb is None
                wa, wb = wa or wb, wb or wa
                contacted = not item.endswith("*")
                length = END if end else (JOG if wa != wb else (MID if contacted else JOINT))
                self.segs.append(("region", item.rstrip("*"), d, d + length, wa, wb, contacted))
                d += length
        self.length = d
        self.width = max(s[4] for s in self.segs)


class Column:
    """A p strip over an n strip (either may be absent), both left-aligned at the diffusion edge xd."""

    def __init__(self, name, p=None, n=None, at=None):
        self.name, self.at = name, at   # at: the stage whose x this column keeps (row C)
        self.p = Strip("p", p) if p else None
        self.n = Strip("n", n) if n else None

    def terminals(self, row):
        """(net, "gate" or "region", y, W, L, lvt, "p" or "n") of every gate and contacted region."""
        out = []
        for strip, y0, sign in ((self.p, row["y_ptop"], -1), (self.n, row["y_nbot"], 1)):
            if not strip:
                continue
            for what, net, d0, d1, wa, wb, flag in strip.segs:
                yc = y0 + sign * (d0 + d1) / 2
                if what == "gate":
                    out.append((net, "gate", yc, wa, d1 - d0, flag, strip.kind))
                elif flag:
                    out.append((net, "region", yc, min(wa, wb), 0, False, strip.kind))
        return out


def interval(row, net, ys):
    """The y span of a net's strap in a column: to its track, to its rail, or between its own contacts."""
    reach = {"vddd": [row["y_vdd"]], "vss": [row["y_vss"]]}.get(net, [row["y_track"][net]] if net in row["y_track"] else [])
    ys = list(ys) + reach
    return min(ys) - 0.2, max(ys) + 0.2


def free(used, x, lo, hi, net):
    """No strap of another net within a strap's width and met1 spacing of x over lo..hi."""
    return not any(abs(u[0] - x) < STRAP + 0.14 - 1e-9 and u[3] != net and not (u[2] + 0.14 <= lo or hi + 0.14 <= u[1])
                   for u in used)


def columns():
    """The drawing's netlist, column by column (device names of blocks/yl_gro.spice in the comments)."""
    reset_hi = {0, 2, 5}   # nodes set to 1 in reset: pfets on rstb; the others nfets on rst

    def stage(k):
        # XSk, drawn as two fingers a device, mirrored about the output: M2 (gb) 8 = 2 x 4 over the joint xp,
        # M1 (input) 4 = 2 x 2; M3 (g) 4 = 2 x 2 over xn, M4 (input, lvt) 2 = 2 x 1. The two joints of each stack
        # are joined by a local strap, so each stack is one joint as in the schematic
        nin, nout = f"n{(k - 1) % 7}", f"n{k}"
        return Column(f"S{k}", p=["vddd", ("gb", 4.0), "xp", (nin, 2.0), nout, (nin, 2.0), "xp", ("gb", 4.0), "vddd"],
                      n=["vss", ("g", 2.0), "xn", (nin, 1.0, "lvt"), nout, (nin, 1.0, "lvt"), "xn", ("g", 2.0), "vss"])

    def reset(k):   # XQk: one minimum device a node
        if k in reset_hi:
            return Column(f"Q{k}", p=["vddd", ("rstb", 0.42), f"n{k}"], at=k)
        return Column(f"Q{k}", n=["vss", ("rst", 0.42), f"n{k}"], at=k)

    def latch(k):   # XLk: C2MOS (M1 d 0.84 over pa, M2 ckb; M4 d 0.42 over na, M3 ck), then the output inverter
        return [Column(f"L{k}a", p=["vddd", (f"n{k}", 0.84), "pa*", ("lkb", 0.84), f"m{k}"],
                       n=["vss", (f"n{k}", 0.42), "na*", ("lk", 0.42), f"m{k}"]),
                Column(f"L{k}b", p=["vddd", (f"m{k}", 0.84), f"ph{k}"], n=["vss", (f"m{k}", 0.42), f"ph{k}"])]

    row_a = [  # the Schmitt tap first: under stage 0, n0's jumper stays short
        Column("SCH", p=["vddd", ("n0", 0.84), "pt", ("n0", 0.84), "xs"],                        # XT1, XT2
               n=["vss", ("n0", 0.42), "nt", ("n0", 0.42), "xs"]),                               # XT6, XT5
        Column("FBP", p=["pt", ("xs", 0.42, 0.3), "vss"]),                                       # XT8
        Column("FBN", n=["nt", ("xs", 0.42, 0.3), "vddd"]),                                      # XT7
        Column("TAP", p=["vddd", ("xs", 1.68), "tap"], n=["vss", ("xs", 0.84), "tap"]),          # XT4, XT3
        Column("TAPB", p=["vddd", ("tap", 1.68), "tapb"], n=["vss", ("tap", 0.84), "tapb"]),     # XT10, XT9
        Column("INVR", p=["vddd", ("rst", 0.84), "rstb"], n=["vss", ("rst", 0.42), "rstb"]),       # XM41, XM40
        Column("NAND", p=["ga", ("rstb", 0.42), "vddd", ("en", 2.0), "ga"],                      # XM3, XM4
               n=["vss", ("rstb", 3.0), "na*", ("en", 3.0), "ga"]),                              # XM2, XM1
        Column("GD", p=["vddd", ("ga", 4.0), "gd", ("ga", 4.0), "vddd"],                          # XM6: 8 = 2 x 4
               n=["vss", ("ga", 4.0), "gd"]),                                                     # XM5
        Column("GC", p=["vddd", ("gd", 5.0), "gc", ("gd", 5.0), "vddd", ("gd", 5.0), "gc", ("gd", 5.0), "vddd"],
               n=["vss", ("gd", 5.0), "gc", ("gd", 5.0), "vss"]),                                # XM8 4 x 5, XM7 2 x 5
        Column("G", p=["vddd", ("gc", 4.0), "g", ("gc", 4.0), "vddd", ("gc", 4.0), "g", ("gc", 4.0), "vddd"],
               n=["vss", ("gc", 4.0), "g", ("gc", 4.0), "vss"]),                                 # XM10 4 x 4, XM9 2 x 4
        Column("PASS", p=["gb", ("vss", 7.0), "gc", ("vss", 7.0), "gb"],                         # XM12: 14 = 2 x 7
               n=["gc", ("vddd", 5.0), "gb", ("vddd", 5.0), "gc"]),                              # XM11: 10 = 2 x 5
    ]
    ring_order = [0, 6, 1, 5, 2, 4, 3]
    row_b = [stage(k) for k in ring_order]
    row_c = []
    for k in ring_order:   # the reset device first, next to the latch's input: node k's track in row C stays short
        row_c += [reset(k)] + latch(k)
    row_c += [Column("LKB", p=["vddd", ("st", 1.68), "lkb"], n=["vss", ("st", 0.84), "lkb"]),    # XM21, XM20
              Column("LK", p=["vddd", ("lkb", 1.68), "lk"], n=["vss", ("lkb", 0.84), "lk"])]     # XM25, XM24
    return row_a, row_b, row_c


# tracks, numbered by hand from the row's nfet edge up (pitch TRACK); nets that share a number share the track, in
# spans that do not touch
TRACKS = {
    # the Schmitt tap's nets at the left share tracks with the gating's, which start right of them
    "A": {"rst": 0, "rstb": 1, "en": 2, "ga": 3, "gd": 4, "gc": 5, "g": 6, "gb": 7,
          "n0": 2, "tap": 3, "tapb": 4, "xs": 5, "pt": 6, "nt": 7},
    # the ring's nodes between the in-gate contacts, 1.5 tracks apart where they run side by side
    "B": {"g": 0, "n0": 2, "n2": 2, "n3": 3.5, "n5": 3.5, "n1": 5, "n4": 6.5, "n6": 6.5, "gb": 8},
    # lk under lkb, so that in a latch they share a lane; a latch's m and ph share one track, st and rstb another
    "C": {"lk": 0, "rst": 1, **{f"n{k}": 2 for k in range(7)}, **{f"m{k}": 3 for k in range(7)},
          **{f"ph{k}": 3 for k in range(7)}, "st": 4, "rstb": 4, "lkb": 5},
}
PORTS = ["en", "st", "rst", "tap", "tapb"] + [f"ph{k}" for k in range(7)]
# nets that two rows share, joined by a met3 jumper placed where their tracks overlap (or in the gap between them)
SHARED = [("g", "A", "B"), ("gb", "A", "B"), ("n0", "A", "B"), ("rst", "A", "C"), ("rstb", "A", "C")] + \
         [(f"n{k}", "B", "C") for k in range(7)]


def build():
    d = Drawing("yl_gro")
    rows = dict(zip("ABC", columns()))
    # ---- pass 1: each row's heights ----
    geom, y_base = {}, 0.0
    for r, cols in rows.items():
        n_max = max((c.n.length for c in cols if c.n), default=0)
        p_max = max((c.p.length for c in cols if c.p), default=0)
        ntr = max(TRACKS[r].values()) + 1   # track numbers may be fractional
        g = {"y_vss": y_base + RAIL / 2}
        g["y_nbot"] = g["y_vss"] + 0.23 + TAPGAP
        # tracks run over the strips as well as between them (met2 crosses the met1 straps freely), from 0.3 above
        # the nfets' rail-side edge up; the row is as tall as its strips and the n-p gap, or as its tracks
        g["y_track"] = {net: g["y_nbot"] + 0.45 + TRACK * i for net, i in TRACKS[r].items()}
        g["y_ptop"] = g["y_nbot"] + max(n_max + NPGAP + p_max, TRACK * ntr + 0.6)
        g["y_vdd"] = g["y_ptop"] + TAPGAP + 0.23
        g["n_max"], g["p_max"] = n_max, p_max
        geom[r] = g
        y_base = g["y_vdd"] + RAIL / 2 + ROWGAP
    # ---- pass 2: lanes, slots and x of every column ----
    stage_x = {}
    for r, cols in rows.items():
        g, x = geom[r], 1.0     # 1 um clear of the vddd strap at the left edge
        for col in cols:
            terms = col.terminals(g)
            # gate lanes: one a net, the first free one (nets whose straps overlap in y take different lanes)
            gates = {}
            for net, kind, yc, *_ in terms:
                if kind == "gate":
                    gates.setdefault(net, []).append(yc)
            lane_of, used = {}, []
            # ring nodes pick first: lane 0 is the nearest, so their poly runs shortest
            for net, ys in sorted(gates.items(), key=lambda kv: not (kv[0][0] == "n" and kv[0][1:].isdigit())):
                lo, hi = interval(g, net, ys)
                i = next(i for i in range(20) if free(used, -LANE * i, lo, hi, net))
                lane_of[net] = i
                used.append((-LANE * i, lo, hi, net))
            nl = max(lane_of.values()) + 1 if lane_of else 0
            if r == "B":     # the stages at a fixed pitch, wide enough for a latch and a reset above each
                k = int(col.name[1:])
                assert x <= 1.0 + PITCH * len(stage_x) + 1e-9, f"stage pitch {PITCH} too small for {col.name}"
                x = stage_x[k] = 1.0 + PITCH * len(stage_x)
            if col.at is not None:
                assert x <= stage_x[col.at] + 1e-9, f"{col.name} is {x - stage_x[col.at]:.2f} um past its stage"
                x = stage_x[col.at]
            xd = x + LANE0 + LANE * (nl - 1) + 0.3 if nl else x + 0.3
            col.xd = xd
            col.lanes = {net: xd - LANE0 - LANE * i for net, i in lane_of.items()}
            col.gates = gates
            # region straps: one slot a net, the first free one
            regions = {}
            for net, kind, yc, w, *_ in terms:
                if kind == "region":
                    regions.setdefault(net, []).append((yc, w))
            slots, used = {}, []
            for net, items in regions.items():
                lo, hi = interval(g, net, [y for y, _ in items])
                j = next(j for j in range(20) if free(used, xd + 0.21 + SLOT * j, lo, hi, net))
                slots[net] = xd + 0.21 + SLOT * j
                used.append((slots[net], lo, hi, net))
            col.slots, col.regions = slots, regions
            w = max(s.width for s in (col.p, col.n) if s)
            reach = max([xd + w + 0.13] + [v + 0.13 for v in slots.values()])
            col.xr = reach + 0.5
            x = col.xr
    width = max(cols[-1].xr for cols in rows.values()) + 1.0
    # ---- pass 3: draw ----
    vias = {}   # (row, net): [x of via1 on its track]
    for r, cols in rows.items():
        g = geom[r]
        yv, yd = g["y_vss"], g["y_vdd"]
        for yc in (yv, yd):   # rails over their tap stripes
            d.rect("m1", -0.5, yc - RAIL / 2, width, yc + RAIL / 2)
            d.rect("tap", -0.3, yc - 0.23, width - 0.2, yc + 0.23)
            d.rect("li", -0.3, yc - 0.085, width - 0.2, yc + 0.085)
            xs = -0.1
            while xs + 0.3 < width - 0.2:
                d.square("licon", xs + 0.085, yc, LC)
                d.square("mcon", xs + 0.085, yc, LC)
                xs += 0.5
        mid_n, mid_p = g["y_nbot"] - TAPGAP / 2, g["y_ptop"] + TAPGAP / 2
        d.rect("psdm", -0.5, yv - 0.4, width + 0.1, mid_n)
        d.rect("nsdm", -0.5, mid_n, width + 0.1, g["y_nbot"] + g["n_max"] + 0.3)
        d.rect("psdm", -0.5, g["y_ptop"] - g["p_max"] - 0.3, width + 0.1, mid_p)
        d.rect("nsdm", -0.5, mid_p, width + 0.1, yd + 0.4)
        d.rect("nwell", -0.6, g["y_ptop"] - g["p_max"] - 0.3, width + 0.2, yd + 0.6)
        for col in cols:
            draw_column(d, col, g)
            for net, xs in col.straps:
                if net in g["y_track"]:
                    vias.setdefault((r, net), []).append(xs)
    # ---- jumpers: a met3 strap for each shared net, where its tracks in the two rows overlap, else at the end of
    # the lower row's track ----
    taken = []
    for net, r0, r1 in SHARED:
        a, b = vias[(r0, net)], vias[(r1, net)]
        lo, hi = max(min(a), min(b)), min(max(a), max(b))
        lo, hi = min(lo, hi), max(lo, hi)    # the overlap of the two spans, or else the gap between them
        cands = [lo + 0.1 * i for i in range(int((hi - lo) / 0.1) + 1)] + [hi + 0.1 * i for i in range(400)]
        ok = lambda x: all(abs(x - t) >= 0.7 for t in taken) and all(abs(x - v) >= 0.45 for v in a + b)
        x = next(c for c in cands if ok(c))
        taken.append(x)
        y0, y1 = geom[r0]["y_track"][net], geom[r1]["y_track"][net]
        d.rect("m3", x - 0.2, y0 - 0.2, x + 0.2, y1 + 0.2)
        for r, y in ((r0, y0), (r1, y1)):
            d.square("via2", x, y, 0.2)
            vias[(r, net)].append(x)
    # ---- tracks: met2 from the first to the last via of each net in each row ----
    for r, trk in TRACKS.items():
        spans = []
        for net, i in trk.items():
            xs = vias.get((r, net))
            if not xs:
                continue
            x0, x1 = min(xs) - 0.25, max(xs) + 0.25
            if net in PORTS:
                x1 = max(x1, x0 + 1.0)   # room for the port's label
            for j, a, b, other in spans:
                assert j != i or b + 0.14 <= x0 or x1 + 0.14 <= a, f"row {r}: {net} {x0:.2f}-{x1:.2f} and {other} {a:.2f}-{b:.2f} touch on track {i}"
            spans.append((i, x0, x1, net))
            y = geom[r]["y_track"][net]
            d.rect("m2", x0, y - 0.15, x1, y + 0.15)
            if net in PORTS and not (r == "C" and net in ("rst",)):
                d.label("m2", net, (x0 + x1) / 2, y)
    # ---- supplies: met2 straps joining the three rows' rails at the two ends; labels on the bottom rails ----
    ys_vdd = [g["y_vdd"] for g in geom.values()]
    ys_vss = [g["y_vss"] for g in geom.values()]
    d.rect("m2", -0.45, min(ys_vdd) - 0.3, -0.05, max(ys_vdd) + 0.3)
    d.rect("m2", width - 0.45, min(ys_vss) - 0.3, width - 0.05, max(ys_vss) + 0.3)
    for y in ys_vdd:
        d.square("via1", -0.25, y, 0.15)
    for y in ys_vss:
        d.square("via1", width - 0.25, y, 0.15)
    d.label("m1", "vddd", 2.0, ys_vdd[0])
    d.label("m1", "vss", 2.0, ys_vss[0])
    return d


def draw_column(d, col, g):
    xd = col.xd
    col.straps = []
    for strip, y0, sign in ((col.p, g["y_ptop"], -1), (col.n, g["y_nbot"], 1)):
        if not strip:
            continue
        y = lambda dist: y0 + sign * dist
        for what, net, d0, d1, wa, wb, flag in strip.segs:
            ya, yb = sorted((y(d0), y(d1)))
            if what == "gate":
                d.rect("diff", xd, ya, xd + wa, yb)
                d.rect("poly", col.lanes[net] - 0.165, ya, xd + wa + 0.13, yb)
                if flag:   # lvt
                    d.rect("lvtn", xd - 0.18, ya - 0.18, xd + wa + 0.18, yb + 0.18)
                continue
            mid = (d0 + d1) / 2   # the half nearer d0 has the width of the item before, the other half the next's
            for e0, e1, w in ((d0, mid, wa), (mid, d1, wb)):
                d.rect("diff", xd, y(e0), xd + w, y(e1))
            if flag:   # contacted: a row of licons across the narrower width, li1 over them out to the strap
                w = min(wa, wb)
                n = max(1, int((w - 0.12 - LC) / (2 * LC)) + 1)
                x0 = xd + w / 2 - (n - 1) * LC
                yc = (ya + yb) / 2
                for k in range(n):
                    d.square("licon", x0 + 2 * LC * k, yc, LC)
                xs = col.slots[net]
                d.rect("li", min(x0 - LC / 2 - 0.08, xs - 0.085), yc - 0.085,
                       max(x0 + 2 * LC * (n - 1) + LC / 2 + 0.08, xs + 0.085), yc + 0.085)
                d.square("mcon", xs, yc, LC)
    # gate contacts: poly pad, licon, li pad and mcon on the net's lane, at every gate of that net
    lane_ys = []
    for net, ys in col.gates.items():
        x = col.lanes[net]
        ys = sorted(ys)
        for yc in ys:
            d.square("licon", x, yc, LC)
            d.square("mcon", x, yc, LC)
            lane_ys.append(yc)
        # pads: one a gate, or one over two gates of the net that stand closer than 0.6 (a contacted region apart)
        groups = [[ys[0]]]
        for yc in ys[1:]:
            (groups[-1].append if yc - groups[-1][-1] < 0.6 else lambda v: groups.append([v]))(yc)
        for grp in groups:
            d.rect("poly", x - 0.165, grp[0] - 0.135, x + 0.165, grp[-1] + 0.135)
            d.rect("li", x - 0.085, grp[0] - 0.175, x + 0.085, grp[-1] + 0.175)
    if col.gates:
        d.rect("npc", min(col.lanes.values()) - 0.2, min(lane_ys) - 0.2, xd - 0.25, max(lane_ys) + 0.2)
    # straps
    for net, x, ys in [(n, col.lanes[n], v) for n, v in col.gates.items()] + \
                      [(n, col.slots[n], [y for y, _ in v]) for n, v in col.regions.items()]:
        lo, hi = interval(g, net, ys)
        d.rect("m1", x - STRAP / 2, lo, x + STRAP / 2, hi)
        if net in g["y_track"]:
            d.square("via1", x, g["y_track"][net], 0.15)
        col.straps.append((net, x))


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/yl_gro.gds"
    d = build()
    lib = gdstk.Library("yl_gro", unit=1e-6, precision=1e-9)
    lib.add(d.cell)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = d.cell.bounding_box()
    print(f"yl_gro: {out}, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
