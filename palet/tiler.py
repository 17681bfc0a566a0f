"""Tiler: a 16-word x 8-bit dual-edge capture bank from PALET leaf cells (docs/bank.md).

    .venv/bin/python -m palet.tiler            # build/bank/palet_bank.{gds,cdl,json}, views to build/bank/
    .venv/bin/python -m palet.tiler --views    # also copy the LEF / structural netlist over the committed ones

Everything is abutment plus wiring drawn here with klayout.db:

* one word per single-height row, odd rows mirrored in Y (rails shared);
* per row: tap | inv_1 (WEB = !WE) | buf_2 (CLK buffer) | 8 x bit | ... with a tap
  after every bit (tap pitch 62 sites at most, <= 81);
  bit = tinv_1 (write) | tinv_1 (hold) | FLOP | inv_1 | tinv_1 (read);
* right: a column of 8 double-height palet_lsupen_1 (rows 2k, 2k+1; EN = the bank's OE),
  taps on both sides;
* wiring: WBL[b], RBL[b], CLK trunk vertical on Metal2 at the pins' on-grid x;
  word lines and intra-bit nets horizontal on Metal3 tracks (pitch 0.42), reached from
  Metal1 pins by a Via1 + Metal2 pad + Via2 stack fitted clear of the cells' Metal2;
  VDD / VSS straps on Metal2 over the first and last taps; the 8 VDDH stripes joined.

The schematic for LVS (build/bank/palet_bank.cdl) is assembled from the leaf cells'
CDL (build/net/<cell>.cdl) and the same instance list that drew the layout, never
from the layout.
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import harness, sticks
from . import template as _template

ROOT = harness.ROOT
BUILD = ROOT / "build"
OUT = BUILD / "bank"
NAME = "palet_bank"

# The flop of every bit (ports D, CLK, Q): the FS-TSPC DET flop.  Its CLK pin needs the
# wide-pad fallback of fit_stack (docs/bank.md).
FLOP = "palet_fstspcdet_1"

WORDS, BITS = 16, 8
# LSUP: the enable up-shifter, X = A & EN: with the bank's OE low every OUT is held at 0
# (the output isolation of the column; palet_lsupen_1's docstring says what EN low holds).
TAP, TINV, INV, BUF, LSUP = "palet_tap", "palet_tinv_1", "palet_inv_1", "palet_buf_2", "palet_lsupen_1"

# Metal3 tracks of a row (unmirrored row frame, y = j * 0.42); j = 0 and 9 are the
# row boundaries and are left free.
TRACK = {"WE": 1, "WEB": 2, "D": 3, "Q": 3, "QB": 4, "RBL": 5, "CLKW": 6, "RE": 7,
         "OE": 6}    # OE: only in the shifter column (CLKW ends at the last flop)

T = _template.load()
R = T.r
ROW_H = T.row_h


def _u(v: float) -> int:
    return int(round(v * 1000))


# ------------------------------------------------------------------ geometry helpers

class Geo:
    """Rule-derived sizes of the wiring (um)."""
    v = R.V1_a                                   # Via1 = Via2 = 0.19
    assert abs(R.Vn_a - v) < 1e-9
    m2w = v + 2 * R.V1_c                         # Metal2 pad / line width: 0.21
    m3w = max(v + 2 * R.Vn_c, R.Mn_a)            # Metal3 wire width
    m3w = round(max(m3w, 0.21), 3)               # 0.21: two tracks 0.42 apart leave Mn_b 0.21
    end2 = v / 2 + max(R.V1_c1, R.Vn_c1)         # Metal2 past a via centre along the pad
    end3 = v / 2 + R.Vn_c1                       # Metal3 past a via centre along the wire
    m2_min_len = round(-(-R.Mn_d / m2w // 0.01) * 0.01, 3)   # min area pad length
    m2_space = R.Mn_b
    # pad widths tried in turn: the line width, then V1.a + 2 V1.c1 (end enclosure on all sides)
    pad_widths = (m2w, 0.29, 0.31, 0.33, 0.35, 0.37, 0.39)   # 0.29 = V1.a + 2 V1.c1 (asserted)
    assert abs(pad_widths[1] - (v + 2 * max(R.V1_c1, R.Vn_c1))) < 1e-9


@dataclass
class Inst:
    name: str
    cell: str
    x: float
    row: int                 # single-height row (double cells: the lower row)
    conns: dict = field(default_factory=dict)


@dataclass
class Bank:
    insts: list
    width: float
    height: float
    shapes: list             # (layer name, (x1, y1, x2, y2)) in bank coordinates
    labels: list             # (layer name, text, x, y)
    pins: dict               # pin name -> (layer, (x1,y1,x2,y2), direction, use)
    info: dict


def _info(cell):
    if not harness.gds_path(cell).exists() or not harness.info_path(cell).exists():
        harness.build_cell(cell)
    return harness.load_info(cell)


def _row_y(row: int, y: float) -> float:
    """Row-frame y (unmirrored cell frame) -> bank y; odd rows are mirrored."""
    return row * ROW_H + y if row % 2 == 0 else (row + 1) * ROW_H - y


def _cell_m2(cell: str) -> db.Region:
    ly = db.Layout()
    ly.read(str(harness.gds_path(cell)))
    li = ly.find_layer(*R.layer("Metal2"))
    return db.Region() if li is None else db.Region(ly.top_cell().begin_shapes_rec(li)).merged()


# ------------------------------------------------------------------ plan

def plan():
    """Instances, columns and the pin references of every row net."""
    infos = {c: _info(c) for c in (TAP, TINV, INV, BUF, LSUP, FLOP)}
    w = {c: infos[c]["width"] for c in infos}
    for c in (TAP, TINV, INV, BUF, FLOP):
        assert not infos[c]["double"], c
    assert infos[LSUP]["double"]
    for p in ("D", "CLK", "Q"):
        assert p in infos[FLOP]["pins"], f"{FLOP} has no pin {p}"
    # one row, in the unmirrored row frame: (key, cell, x)
    row = [("tap0", TAP, 0.0)]
    x = w[TAP]
    row.append(("webinv", INV, x)); x += w[INV]
    row.append(("clkbuf", BUF, x)); x += w[BUF]
    bitx = []
    for b in range(BITS):
        bitx.append(x)
        for key, cell in (("tw", TINV), ("th", TINV), ("ff", FLOP), ("qi", INV), ("tr", TINV)):
            row.append((f"{key}{b}", cell, x)); x += w[cell]
        row.append((f"tap{b + 1}", TAP, x)); x += w[TAP]
    x_s = x
    width = x_s + w[LSUP] + w[TAP]
    # tap spacing (sites between tap left edges)
    taps = [xx for k, c, xx in row if c == TAP] + [x_s + w[LSUP]]
    gaps = [round((b - a) / T.site_w) for a, b in zip(taps, taps[1:])]
    assert max(gaps) <= 81 + 2, gaps
    return infos, row, bitx, x_s, width, gaps


def _pin_x_ys(infos, cell, pin, x0):
    p = infos[cell]["pins"][pin]
    xs = sorted({a[0] for a in p["access"]})
    return [(round(x0 + ax, 3), [a[1] for a in p["access"] if a[0] == ax]) for ax in xs]


def build(out_dir: Path = OUT) -> Bank:
    t0 = time.time()
    infos, row, bitx, x_s, width, gaps = plan()
    height = WORDS * ROW_H
    shapes, labels, pins = [], [], {}
    g = Geo
    pos = {k: (c, xx) for k, c, xx in row}

    # obstacles: Metal2 of the cells in one row frame (unmirrored)
    obst = db.Region()
    m2 = {c: _cell_m2(c) for c in set(c for _, c, _ in row)}
    for k, c, xx in row:
        obst += m2[c].moved(_u(xx), 0)
    obst.merge()
    pads = [db.Region()]          # pads drawn so far in the row frame

    def rect(layer, x1, y1, x2, y2, tag=None):
        shapes.append((layer, (round(min(x1, x2), 3), round(min(y1, y2), 3),
                               round(max(x1, x2), 3), round(max(y1, y2), 3)), tag))

    def rrect(layer, r_, x1, y1, x2, y2):   # row-frame rectangle (tagged with its row)
        rect(layer, x1, _row_y(r_, y1), x2, _row_y(r_, y2), r_)

    def via(layer, r_, x, y):
        h = g.v / 2
        rrect(layer, r_, x - h, y - h, x + h, y + h)

    # ---- row frame stacks: pick a via1 y and a Metal2 pad span clear of obstacles
    def fit_stack(key, pin, yt):
        """Via1 on the pin, Via2 on the track, a Metal2 pad joining them, clear of the
        cells' Metal2 and of the pads drawn so far by Mn.b.  The pad is 0.21 wide and
        >= Mn.d / 0.21 long, with the vias' end enclosure (V1.c1, Vn.c1) along it.  Where
        no such pad fits (palet_fstspcdet_1's CLK pin lies in a 0.42 um Metal2 window of
        its own), a wider, shorter pad of the same minimum area is tried, also shifted
        sideways: while it encloses the vias by V1.c1 / Vn.c1 across, only V1.c / Vn.c
        are needed along it."""
        cell, x0 = pos[key]
        c1 = max(R.V1_c1, R.Vn_c1)
        for w in g.pad_widths:
            wide = w >= g.v + 2 * c1 - 1e-9
            end = g.v / 2 + max(R.V1_c, R.Vn_c) if wide else g.end2
            min_len = round(-(-R.Mn_d / w // 0.005) * 0.005, 3)
            slack = int(round((w - g.v - 2 * c1) / 0.005)) if wide else 0   # sideways shifts
            shifts = sorted(range(-(slack // 2), slack - slack // 2 + 1), key=abs) if wide else [0]
            for ax, ys in _pin_x_ys(infos, cell, pin, x0):
                for yv in sorted(ys, key=lambda y: abs(y - yt)):
                    lo, hi = min(yv, yt) - end, max(yv, yt) + end
                    extra = max(0.0, min_len - (hi - lo))
                    n = int(round(extra / 0.005))
                    for k in sorted(range(n + 1), key=lambda k: abs(2 * k - n)):
                        a, b = round(lo - k * 0.005, 3), round(hi + (n - k) * 0.005, 3)
                        if a < 0.105 or b > ROW_H - 0.105:
                            continue
                        for sh in shifts:
                            x1 = round(ax - w / 2 + sh * 0.005, 3)
                            box = db.Region(db.Box(_u(x1), _u(a), _u(x1 + w), _u(b)))
                            bad = box.sized(_u(g.m2_space) - 1) & (obst + pads[0])
                            if bad.is_empty():
                                pads[0] += box
                                return ax, yv, a, b, x1, round(x1 + w, 3)
        raise RuntimeError(f"tiler: no Via1/Via2 stack fits on {key}.{pin} for track y={yt}")

    # row nets: name -> (track, [(key, pin)], extend-to-left-edge)
    nets = {"WE": ([("webinv", "A")] + [(f"tw{b}", "E") for b in range(BITS)], True),
            "WEB": ([("webinv", "Y")] + [(f"th{b}", "E") for b in range(BITS)], False),
            "CLKW": ([("clkbuf", "Y")] + [(f"ff{b}", "CLK") for b in range(BITS)], False),
            "RE": ([(f"tr{b}", "E") for b in range(BITS)], True)}
    for b in range(BITS):
        nets[f"D{b}"] = ([(f"tw{b}", "Y"), (f"th{b}", "Y"), (f"ff{b}", "D")], False)
        nets[f"Q{b}"] = ([(f"ff{b}", "Q"), (f"qi{b}", "A"), (f"tr{b}", "A")], False)
        nets[f"QB{b}"] = ([(f"qi{b}", "Y"), (f"th{b}", "A")], False)
    # vertical lines: x of WBL / RBL / CLK trunk (row-frame via1 y chosen per pin)
    def vline_x(key, pin):
        cell, x0 = pos[key]
        ax, ys = _pin_x_ys(infos, cell, pin, x0)[0]
        return ax, ys
    wbl = [vline_x(f"tw{b}", "A") for b in range(BITS)]
    rbl = [vline_x(f"tr{b}", "Y") for b in range(BITS)]
    clk = vline_x("clkbuf", "A")
    # OE (the shifters' EN) runs down the tap column left of the shifters
    oe_x = round(x_s - infos[TAP]["width"] / 2, 3)
    for ax in [a for a, _ in wbl + rbl + [clk]] + [oe_x]:   # reserve the lines as obstacles for the pads
        pads[0] += db.Region(db.Box(_u(ax - g.m2w / 2), 0, _u(ax + g.m2w / 2), _u(ROW_H)))

    stacks = {}
    for net, (refs, left) in nets.items():
        base = "".join(ch for ch in net if not ch.isdigit())
        yt = TRACK[base] * T.m1_pitch
        stacks[net] = (yt, [fit_stack(k, p, yt) for k, p in refs], left)

    # ---- instances
    insts = []
    for r_ in range(WORDS):
        for k, c, xx in row:
            insts.append(Inst(f"r{r_}_{k}", c, xx, r_))
    for b in range(BITS):
        insts.append(Inst(f"ls{b}", LSUP, x_s, 2 * b))
        # taps right of the shifters are in `row` already? no: add them per row
    for r_ in range(WORDS):
        insts.append(Inst(f"r{r_}_tapR", TAP, x_s + infos[LSUP]["width"], r_))

    # ---- per-row wiring
    for r_ in range(WORDS):
        for net, (yt, st, left) in stacks.items():
            xs = []
            for ax, yv, a, b, px1, px2 in st:
                via("Via1", r_, ax, yv)
                via("Via2", r_, ax, yt)
                rrect("Metal2", r_, px1, a, px2, b)
                xs.append(ax)
            x1 = 0.0 if left else min(xs) - g.end3
            rrect("Metal3", r_, x1, yt - g.m3w / 2, max(xs) + g.end3, yt + g.m3w / 2)
            if not left:   # internal net: label it with its schematic name
                nm = _row_net_name(net, r_)
                labels.append(("Metal3", nm, xs[0], _row_y(r_, yt), r_, net))
            if left:
                pname = f"{net}[{r_}]"
                y = _row_y(r_, yt)
                pins[pname] = ("Metal3", (0.0, round(y - g.m3w / 2, 3), 0.6, round(y + g.m3w / 2, 3)),
                               "INPUT", "SIGNAL")
                labels.append(("Metal3", pname, 0.1, y))
                if r_ == 0:   # the row cell's own name for this pin
                    labels.append(("Metal3", pname, 0.3, y, "row", net))
                rect("Metal3", 0.0, y - g.m3w / 2, 0.6, y + g.m3w / 2)   # top-level piece under the label
        # vertical lines: one Via1 per row on the pin
        for k, (ax, ys) in enumerate(wbl + rbl + [clk]):
            via("Via1", r_, ax, ys[0])
            if r_ == 0:   # row cell names of its vertical-line pins (on the leaf Metal1 pin)
                nm = f"WBL[{k}]" if k < BITS else f"RBL[{k - BITS}]" if k < 2 * BITS else "CLK"
                labels.append(("Metal1", nm, ax, ys[0], "row", nm))
    # vertical Metal2 lines, full height (WBL, CLK pins on the bottom edge; RBL internal)
    for b, (ax, ys) in enumerate(wbl):
        rect("Metal2", ax - g.m2w / 2, 0.0, ax + g.m2w / 2, height)
        pins[f"WBL[{b}]"] = ("Metal2", (round(ax - g.m2w / 2, 3), 0.0, round(ax + g.m2w / 2, 3), 0.6),
                             "INPUT", "SIGNAL")
        labels.append(("Metal2", f"WBL[{b}]", ax, 0.1))
    for b, (ax, ys) in enumerate(rbl):
        rect("Metal2", ax - g.m2w / 2, 0.105, ax + g.m2w / 2, height - 0.105)
    ax, _ = clk
    rect("Metal2", ax - g.m2w / 2, 0.0, ax + g.m2w / 2, height)
    pins["CLK"] = ("Metal2", (round(ax - g.m2w / 2, 3), 0.0, round(ax + g.m2w / 2, 3), 0.6), "INPUT", "SIGNAL")
    labels.append(("Metal2", "CLK", ax, 0.1))
    rect("Metal2", oe_x - g.m2w / 2, 0.0, oe_x + g.m2w / 2, height)
    pins["OE"] = ("Metal2", (round(oe_x - g.m2w / 2, 3), 0.0, round(oe_x + g.m2w / 2, 3), 0.6), "INPUT", "SIGNAL")
    labels.append(("Metal2", "OE", oe_x, 0.1))

    # ---- shifters: RBL jog (row 2b, track RBL) to A; OE line -> track OE -> EN;
    # X up to Metal3 to the right edge
    def stack(x, y1, y2):
        """Via1 at (x, y1), Via2 at (x, y2), a Metal2 pad joining them (V1.c1 / Vn.c1 at
        the ends, at least Mn.d in area)."""
        for lay, yy in (("Via1", y1), ("Via2", y2)):
            rect(lay, x - g.v / 2, yy - g.v / 2, x + g.v / 2, yy + g.v / 2)
        lo, hi = min(y1, y2) - g.end2, max(y1, y2) + g.end2
        extra = max(0.0, g.m2_min_len - (hi - lo)) / 2
        rect("Metal2", x - g.m2w / 2, lo - extra, x + g.m2w / 2, hi + extra)

    ls = infos[LSUP]
    a_x, ay = min(ls["pins"]["A"]["access"])
    e_x, ey = max(ls["pins"]["EN"]["access"])
    a_x, e_x = x_s + a_x, x_s + e_x
    yt_rbl = TRACK["RBL"] * T.m1_pitch
    yt_oe = TRACK["OE"] * T.m1_pitch
    xp = sorted(ls["pins"]["X"]["access"], key=lambda a: a[1])
    xx, xy = xp[len(xp) // 2]
    for b in range(BITS):
        y0 = 2 * b * ROW_H
        rx = rbl[b][0]
        # Via2 on the RBL line, Metal3 jog, stack on A
        rect("Via2", rx - g.v / 2, y0 + yt_rbl - g.v / 2, rx + g.v / 2, y0 + yt_rbl + g.v / 2)
        rect("Metal3", rx - g.end3, y0 + yt_rbl - g.m3w / 2, a_x + g.end3, y0 + yt_rbl + g.m3w / 2)
        stack(a_x, y0 + ay, y0 + yt_rbl)
        # Via2 on the OE line, Metal3 on track OE, stack on EN
        rect("Via2", oe_x - g.v / 2, y0 + yt_oe - g.v / 2, oe_x + g.v / 2, y0 + yt_oe + g.v / 2)
        rect("Metal3", oe_x - g.end3, y0 + yt_oe - g.m3w / 2, e_x + g.end3, y0 + yt_oe + g.m3w / 2)
        stack(e_x, y0 + ey, y0 + yt_oe)
        # output
        ox, oy = x_s + xx, y0 + xy
        for lay in ("Via1", "Via2"):
            rect(lay, ox - g.v / 2, oy - g.v / 2, ox + g.v / 2, oy + g.v / 2)
        rect("Metal2", ox - g.m2w / 2, oy - g.m2_min_len / 2, ox + g.m2w / 2, oy + g.m2_min_len / 2)
        rect("Metal3", ox - g.end3, oy - g.m3w / 2, width, oy + g.m3w / 2)
        pins[f"OUT[{b}]"] = ("Metal3", (round(width - 0.6, 3), round(oy - g.m3w / 2, 3), round(width, 3),
                                        round(oy + g.m3w / 2, 3)), "OUTPUT", "SIGNAL")
        labels.append(("Metal3", f"OUT[{b}]", width - 0.1, oy))
    # VDDH: one Metal2 stripe over the whole column (joins the 8 cells' stripes across the gaps)
    vb = db.Region()
    ly_ls = db.Layout(); ly_ls.read(str(harness.gds_path(LSUP)))
    li = ly_ls.find_layer(*R.layer("Metal2.pin"))
    vbox = db.Region(ly_ls.top_cell().begin_shapes_rec(li)).bbox()
    vx1, vx2 = x_s + vbox.left / 1000, x_s + vbox.right / 1000
    rect("Metal2", vx1, 0.0, vx2, height)
    pins["VDDH"] = ("Metal2", (round(vx1, 3), 0.0, round(vx2, 3), round(height, 3)), "INOUT", "POWER")
    labels.append(("Metal2", "VDDH", (vx1 + vx2) / 2, 0.3))

    # ---- VDD / VSS straps on Metal2 over the first and the last tap column
    tapw = infos[TAP]["width"]
    sw = round(g.v + 2 * R.V1_c1, 3)        # 0.29: Via1 enclosed V1.c1 on both sides
    e = round((tapw - 2 * sw - R.Mn_b) / 2, 3)    # from the outer edge (0.06)
    for side, xl in (("L", 0.0), ("R", width - tapw)):
        for name, x1 in (("VSS", xl + e), ("VDD", xl + e + sw + R.Mn_b)):
            x2 = x1 + sw
            rect("Metal2", x1, 0.0, x2, height)
            cx = (x1 + x2) / 2
            for k in range(WORDS + 1):
                rail = "VSS" if k % 2 == 0 else "VDD"
                if rail == name:
                    yv = k * ROW_H
                    # outer rails: only their inner half is in the bank; keep V1.c on Metal1
                    edge = T.rail_w / 2 - R.V1_c - g.v / 2
                    yv = edge if k == 0 else (height - edge if k == WORDS else yv)
                    rect("Via1", cx - g.v / 2, yv - g.v / 2, cx + g.v / 2, yv + g.v / 2)
            if side == "L":
                pins[name] = ("Metal2", (round(x1, 3), 0.0, round(x2, 3), round(height, 3)), "INOUT",
                              "GROUND" if name == "VSS" else "POWER")
                labels.append(("Metal2", name, cx, 1.0))
            else:
                pins[name + "_R"] = ("Metal2", (round(x1, 3), 0.0, round(x2, 3), round(height, 3)), "INOUT",
                                     "GROUND" if name == "VSS" else "POWER")
    info = {"width": round(width, 3), "height": round(height, 3), "area_um2": round(width * height, 2),
            "flop": FLOP, "x_shifters": round(x_s, 3), "bit_x": [round(v, 3) for v in bitx],
            "tap_gaps_sites": gaps, "build_s": round(time.time() - t0, 2)}
    return Bank(insts, round(width, 3), round(height, 3), shapes, labels, pins, info)


# ------------------------------------------------------------------ outputs

def write_gds(bank: Bank, path: Path):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(NAME)
    cells = {}
    for i in bank.insts:
        if i.cell not in cells:
            cells[i.cell] = harness._import_cell(ly, harness.gds_path(i.cell), i.cell)
        harness._place(top, cells[i.cell], i.x, i.row * ROW_H, mirror_y=(i.row % 2 == 1
                                                                          and not _info(i.cell)["double"]))
    regs = {}
    for lay, (x1, y1, x2, y2), tag in bank.shapes:
        regs.setdefault(lay, db.Region()).insert(db.Box(_u(x1), _u(y1), _u(x2), _u(y2)))
    for lay, reg in regs.items():
        top.shapes(ly.layer(*R.layer(lay))).insert(reg.merged())
    for name, (lay, (x1, y1, x2, y2), d, use) in bank.pins.items():
        top.shapes(ly.layer(*R.layer(lay + ".pin"))).insert(db.Box(_u(x1), _u(y1), _u(x2), _u(y2)))
    for lay, text, x, y, *tag in bank.labels:
        if tag and tag[0] == "row":      # names inside the LVS row cell only
            continue
        top.shapes(ly.layer(*R.layer(lay + ".text"))).insert(db.Text(text, db.Trans(db.Vector(_u(x), _u(y)))))
    top.shapes(ly.layer(*R.layer("prBoundary"))).insert(db.Box(0, 0, _u(bank.width), _u(bank.height)))
    harness._only(ly, top)
    sticks.write_gds(ly, path)
    # flat copy: LVS (the leaf cells' wells and substrate are tied only through the
    # taps, i.e. across the hierarchy) and Magic extraction read this one
    _strip_texts(ly, cells.values())
    top.flatten(-1, True)
    harness._only(ly, top)
    sticks.write_gds(ly, Path(path).with_name(Path(path).stem + "_flat.gds"))


ROW = f"{NAME}_row"


def configure(words: int = 16, bits: int = 8):
    """Size of the bank.  The product is 16 x 8 (palet_bank); a smaller slice
    (e.g. 4 x 2, palet_bank_4x2: same cells, same tiler, words = 2 x bits so the
    shifters stay pitch-matched) is what the post-layout transient can afford."""
    global WORDS, BITS, NAME, ROW
    assert words == 2 * bits, "one double-height shifter per two word rows"
    WORDS, BITS = words, bits
    NAME = "palet_bank" if (words, bits) == (16, 8) else f"palet_bank_{words}x{bits}"
    ROW = f"{NAME}_row"


def write_lvs_gds(bank: Bank, path: Path):
    """The layout for LVS: one flat row cell (leaf cells, taps and row wiring of word 0,
    so each row's wells and substrate are tied by its own taps) placed 16 times, the
    shifters flattened into the top, the global wiring in the top."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(NAME)
    rowc = ly.create_cell(ROW)
    cells = {}
    for i in bank.insts:
        if i.cell not in cells:
            cells[i.cell] = harness._import_cell(ly, harness.gds_path(i.cell), i.cell)
    _strip_texts(ly, cells.values())
    for i in bank.insts:
        if i.row == 0 and i.cell != LSUP:
            harness._place(rowc, cells[i.cell], i.x, 0.0)
    regs_row, regs_top = {}, {}
    for lay, (x1, y1, x2, y2), tag in bank.shapes:
        d = regs_row if tag == 0 else regs_top if tag is None else None
        if d is not None:
            d.setdefault(lay, db.Region()).insert(db.Box(_u(x1), _u(y1), _u(x2), _u(y2)))
    for c, regs in ((rowc, regs_row), (top, regs_top)):
        for lay, reg in regs.items():
            c.shapes(ly.layer(*R.layer(lay))).insert(reg.merged())
    for lab in bank.labels:
        lay, text, x, y = lab[:4]
        tag = lab[4] if len(lab) > 4 else None
        c = rowc if tag in (0, "row") else top if tag is None else None
        if c is not None:
            c.shapes(ly.layer(*R.layer(lay + ".text"))).insert(db.Text(text, db.Trans(db.Vector(_u(x), _u(y)))))
    rowc.flatten(-1, True)
    for r_ in range(WORDS):
        if r_ % 2 == 0:
            tr = db.Trans(db.Vector(0, _u(r_ * ROW_H)))
        else:
            tr = db.Trans(db.Trans.M0, db.Vector(0, _u((r_ + 1) * ROW_H)))
        top.insert(db.CellInstArray(rowc.cell_index(), tr))
    for i in bank.insts:
        if i.cell == LSUP:
            harness._place(top, cells[i.cell], i.x, i.row * ROW_H)
    for inst in list(top.each_inst()):
        if inst.cell.name == LSUP:
            inst.flatten()
    harness._only(ly, top)
    sticks.write_gds(ly, path)


def _strip_texts(ly, cells):
    """Drop the leaf cells' own labels (pin names A, Y, ... on many nets) from a copy
    that is flattened: only the bank's net names remain."""
    for c in cells:
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            if info.datatype == 25 or (info.layer, info.datatype) == R.layer("TEXT"):
                c.shapes(li).clear()


def write_lvs_cdl(bank: Bank, path: Path):
    """Schematic with the same two levels: palet_bank_row (word 0's nets) x 16 + shifters."""
    used = sorted({i.cell for i in bank.insts if i.cell != TAP})
    parts = [f"* {NAME} -- schematic assembled by palet.tiler from build/net/<cell>.cdl (not from layout)"]
    parts += [(BUILD / "net" / f"{c}.cdl").read_text() for c in used]
    rports = ([f"WBL[{b}]" for b in range(BITS)] + [f"RBL[{b}]" for b in range(BITS)]
              + ["WE[0]", "RE[0]", "CLK", "VDD", "VSS"])
    lines = [f".SUBCKT {ROW} " + " ".join(rports)]
    for i in bank.insts:
        if i.row == 0 and i.cell not in (TAP, LSUP):
            cn = _conns(i)
            lines.append(f"X{i.name} " + " ".join(cn[p] for p in _subckt_ports(i.cell)) + f" {i.cell}")
    lines.append(f".ENDS {ROW}")
    lines.append(f".SUBCKT {NAME} " + " ".join(ports()))
    for w in range(WORDS):
        m = {f"WE[0]": f"WE[{w}]", "RE[0]": f"RE[{w}]"}
        lines.append(f"XROW{w} " + " ".join(m.get(p, p) for p in rports) + f" {ROW}")
    for i in bank.insts:
        if i.cell == LSUP:
            cn = _conns(i)
            lines.append(f"X{i.name} " + " ".join(cn[p] for p in _subckt_ports(i.cell)) + f" {i.cell}")
    lines.append(f".ENDS {NAME}")
    path.write_text("\n".join(parts + lines) + "\n")


def _conns(bank_inst: Inst) -> dict:
    """Port -> net of every instance (the schematic of the bank)."""
    c = bank_inst.cell
    if c == TAP:
        return {}
    if c == LSUP:
        b = int(bank_inst.name[2:])
        return {"A": f"RBL[{b}]", "EN": "OE", "X": f"OUT[{b}]", "VDD": "VDD", "VDDH": "VDDH", "VSS": "VSS"}
    w, k = bank_inst.row, bank_inst.name.split("_", 1)[1]
    pw = {"VDD": "VDD", "VSS": "VSS"}
    if k == "webinv":
        return {"A": f"WE[{w}]", "Y": f"WEB_{w}", **pw}
    if k == "clkbuf":
        return {"A": "CLK", "Y": f"CLK_{w}", **pw}
    kind, b = k[:2], int(k[2:])
    d, q, qb = f"D_{w}_{b}", f"Q_{w}_{b}", f"QB_{w}_{b}"
    return {"tw": {"A": f"WBL[{b}]", "E": f"WE[{w}]", "Y": d},
            "th": {"A": qb, "E": f"WEB_{w}", "Y": d},
            "ff": {"D": d, "CLK": f"CLK_{w}", "Q": q},
            "qi": {"A": q, "Y": qb},
            "tr": {"A": q, "E": f"RE[{w}]", "Y": f"RBL[{b}]"}}[kind] | pw


def _row_net_name(net: str, w: int) -> str:
    base = "".join(ch for ch in net if not ch.isdigit())
    if base in ("WEB", "CLKW"):
        return {"WEB": f"WEB_{w}", "CLKW": f"CLK_{w}"}[base]
    return f"{base}_{w}_{int(net[len(base):])}"


def ports() -> list[str]:
    return ([f"WBL[{b}]" for b in range(BITS)] + [f"WE[{w}]" for w in range(WORDS)]
            + [f"RE[{w}]" for w in range(WORDS)] + ["CLK", "OE"] + [f"OUT[{b}]" for b in range(BITS)]
            + ["VDD", "VDDH", "VSS"])


def _subckt_ports(cell) -> list[str]:
    for line in (BUILD / "net" / f"{cell}.cdl").read_text().splitlines():
        if line.upper().startswith(".SUBCKT"):
            return line.split()[2:]
    raise RuntimeError(f"no .SUBCKT in build/net/{cell}.cdl")


def write_cdl(bank: Bank, path: Path, spice=False):
    """Hierarchical schematic: the leaf cells' own CDL (or SPICE) subcircuits + the bank."""
    used = sorted({i.cell for i in bank.insts if i.cell != TAP})
    ext = "spice" if spice else "cdl"
    parts = [f"* {NAME} -- schematic assembled by palet.tiler from build/net/<cell>.{ext} (not from layout)"]
    for c in used:
        parts.append((BUILD / "net" / f"{c}.{ext}").read_text())
    lines = [f".SUBCKT {NAME} " + " ".join(ports())]
    for i in bank.insts:
        cn = _conns(i)
        if not cn:
            continue
        lines.append(f"X{i.name} " + " ".join(cn[p] for p in _subckt_ports(i.cell)) + f" {i.cell}")
    lines.append(f".ENDS {NAME}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts + lines) + "\n")


def write_structural_v(bank: Bank, path: Path):
    """Hand netlist for the OpenROAD flow (palet/block.py): the same leaf instances
    (taps left to the flow).  palet.block reads scalar ANSI ports only, so bus bits
    are written as scalars: WBL[3] -> WBL_3 (the block LEF and views/palet_bank.v keep
    the buses)."""
    def vn(n):
        return re.sub(r"\[(\d+)\]", r"_\1", n)
    io = ([("input", f"WBL[{b}]") for b in range(BITS)] + [("input", f"WE[{w}]") for w in range(WORDS)]
          + [("input", f"RE[{w}]") for w in range(WORDS)] + [("input", "CLK"), ("input", "OE")]
          + [("output", f"OUT[{b}]") for b in range(BITS)] + [("inout", "VDDH")])
    wires = sorted({n for i in bank.insts for n in _conns(i).values()} - {n for _, n in io} - {"VDD", "VSS"})
    out = [f"// {NAME}: structural netlist written by palet.tiler (python -m palet.tiler --views).",
           "// Same instances as the tiled layout (taps are inserted by the flow).  Bus bits are",
           "// scalar ports here (WBL[3] -> WBL_3): palet.block reads scalar ANSI ports only.",
           "// VDD / VSS are connected by the flow; VDDH is a port wired to the up-shifters.",
           f"// Flop cell: {FLOP}.",
           f"module {NAME} ("]
    out += [f"    {d:<6} wire {vn(n)}{',' if k < len(io) - 1 else ''}" for k, (d, n) in enumerate(io)]
    out += [");"]
    out += [f"  wire {vn(w)};" for w in wires]
    for i in bank.insts:
        cn = {p: n for p, n in _conns(i).items() if p not in ("VDD", "VSS")}
        if not cn:
            continue
        out.append(f"  {i.cell} {i.name} (" + ", ".join(f".{p}({vn(n)})" for p, n in cn.items()) + ");")
    out.append("endmodule")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out) + "\n")


def write_lef(bank: Bank, path: Path):
    """Block LEF: SIZE, boundary signal pins on the routing grid, power pins, OBS."""
    W, H = bank.width, bank.height
    L = [f"# {NAME}: block LEF written by palet.tiler (python -m palet.tiler --views)",
         "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
         f"MACRO {NAME}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {NAME} 0 0 ;",
         f"  SIZE {W:.3f} BY {H:.3f} ;", "  SYMMETRY X Y ;"]
    names = sorted(bank.pins, key=lambda n: (bank.pins[n][3] != "SIGNAL", n))
    merged = {}
    for n in names:
        merged.setdefault(n.replace("_R", ""), []).append(bank.pins[n])
    for n, lst in merged.items():
        lay, _, d, use = lst[0]
        L += [f"  PIN {n}", f"    DIRECTION {d} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            L.append("    SHAPE ABUTMENT ;")
        L += ["    PORT"]
        for lay, (x1, y1, x2, y2), _, _ in lst:
            L += [f"      LAYER {lay} ;", f"        RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;"]
        L += ["    END", f"  END {n}"]
    # OBS: Metal1 everywhere; Metal2 / Metal3 everywhere but a 0.7 um band along the edges
    # that carry signal pins (bottom: Metal2, left/right: Metal3)
    L += ["  OBS", "    LAYER Metal1 ;", f"      RECT 0.000 0.000 {W:.3f} {H:.3f} ;",
          "    LAYER Metal2 ;", f"      RECT 0.000 0.700 {W:.3f} {H:.3f} ;",
          "    LAYER Metal3 ;", f"      RECT 0.700 0.000 {W - 0.7:.3f} {H:.3f} ;",
          "  END", f"END {NAME}", "", "END LIBRARY"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")


def build_all(out_dir: Path = OUT) -> Bank:
    bank = build(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    write_gds(bank, out_dir / f"{NAME}.gds")
    write_cdl(bank, out_dir / f"{NAME}.cdl")
    write_lvs_gds(bank, out_dir / f"{NAME}_lvs.gds")
    write_lvs_cdl(bank, out_dir / f"{NAME}_lvs.cdl")
    write_cdl(bank, out_dir / f"{NAME}.sch.spice", spice=True)
    write_lef(bank, out_dir / f"{NAME}.lef")
    write_structural_v(bank, out_dir / f"{NAME}.struct.v")
    (out_dir / f"{NAME}.json").write_text(json.dumps(bank.info, indent=1))
    return bank


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--views", action="store_true", help="copy LEF and structural netlist into views/ and flow/")
    ap.add_argument("--words", type=int, default=16)
    ap.add_argument("--bits", type=int, default=8)
    a = ap.parse_args(argv)
    configure(a.words, a.bits)
    for c in (TAP, TINV, INV, BUF, LSUP, FLOP):   # only the cells the bank uses (others may be in progress)
        harness.build_cell(c)
    if a.views and NAME != "palet_bank":
        ap.error("--views only for the 16 x 8 bank")
    bank = build_all()
    i = bank.info
    print(f"{NAME}: {i['width']} x {i['height']} um = {i['area_um2']} um2, flop {FLOP}, "
          f"{len(bank.insts)} instances, tap gaps (sites) {sorted(set(i['tap_gaps_sites']))}, "
          f"{i['build_s']} s -> {OUT / (NAME + '.gds')}")
    if a.views:
        shutil.copy(OUT / f"{NAME}.lef", ROOT / "views" / f"{NAME}.lef")
        shutil.copy(OUT / f"{NAME}.struct.v", ROOT / "flow" / "designs" / f"{NAME}.v")
    return 0


if __name__ == "__main__":
    sys.exit(main())


def png(gds: Path | None = None, out: Path | None = None, size=(3000, 900)):
    """Picture of the bank (kit layer colours, labels shown) for docs/bank.md; plus a
    close-up of the lower left corner (front cells and bit 0 of words 0-1)."""
    import os
    import klayout.lay as lay
    gds = gds or OUT / f"{NAME}.gds"
    out = out or OUT / f"{NAME}.png"
    v = lay.LayoutView()
    v.load_layout(str(gds))
    v.load_layer_props(str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    v.max_hier()
    v.zoom_fit()
    v.save_image(str(out), *size)
    v.zoom_box(db.DBox(0, 0, 34, 8.2))
    v.save_image(str(out.with_name(out.stem + "_corner.png")), 2400, 600)
    return out


def same_geometry(a: Path | None = None, b: Path | None = None) -> dict:
    """XOR of every drawing layer of two layouts of the bank, flattened: the LVS copy
    (row cell x 16) must be the very layout that DRC checked.  Returns {layer: area um2}
    of the differences (empty when equal)."""
    a, b = a or OUT / f"{NAME}.gds", b or OUT / f"{NAME}_lvs.gds"
    out = {}
    la, lb = db.Layout(), db.Layout()
    la.read(str(a)); lb.read(str(b))
    ta, tb = la.cell(NAME), lb.cell(NAME)
    keys = {(i.layer, i.datatype) for ly in (la, lb) for i in (ly.get_info(k) for k in ly.layer_indexes())
            if i.datatype != 25 and i.datatype != 2}
    for ld in sorted(keys):
        ia, ib = la.find_layer(*ld), lb.find_layer(*ld)
        ra = db.Region(ta.begin_shapes_rec(ia)) if ia is not None else db.Region()
        rb = db.Region(tb.begin_shapes_rec(ib)) if ib is not None else db.Region()
        x = ra ^ rb
        if not x.is_empty():
            out[f"{ld[0]}/{ld[1]}"] = x.area() / 1e6
    return out
