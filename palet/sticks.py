"""Stick compiler: a text stick diagram (docs/sticks.md) to a GDS cell, with klayout.db.

Every dimension comes from palet.template / palet.rules (the kit's files).
A bad stick file raises StickError naming the file and line; no output file is
written unless the whole cell compiled and passed the compiler's own checks.

A cell is one or more *blocks* side by side.  A block has one gate length, one
oxide and rows of devices: `p:`/`n:` in a single-height cell; `n0:` `p0:` `p1:`
`n1:` (bottom to top) in a double-height cell.
"""
from __future__ import annotations

import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import template as _template

SUPPLIES = ("VDD", "VSS", "VDDH")
KINDS = ("logic", "tap", "fill", "hvtie")
LAYER_NAMES = {"m1": "Metal1", "m2": "Metal2", "gp": "GatPoly"}
ROWS = {1: ("p", "n"), 2: ("n0", "p0", "p1", "n1")}
PAIRS = {1: (("n", "p"),), 2: (("n0", "p0"), ("n1", "p1"))}
DBU = 0.001


class StickError(ValueError):
    def __init__(self, path, line, msg):
        self.path, self.line, self.msg = str(path), line, msg
        super().__init__(f"{path}:{line}: {msg}")


@dataclass
class Wire:
    layer: str
    net: str
    points: list
    line: int


@dataclass
class Pin:
    name: str
    direction: str
    points: list
    line: int


@dataclass
class Block:
    name: str
    line: int
    gate_l: float | None = None
    thick: bool = False
    at: float | None = None
    widths: dict = field(default_factory=lambda: {"p": None, "n": None})
    rows: dict = field(default_factory=dict)          # row name -> (tokens, line)


@dataclass
class Stick:
    path: Path
    name: str = ""
    kind: str = "logic"
    sites: int = 0
    height: int = 1
    blocks: list = field(default_factory=list)
    polys: list = field(default_factory=list)         # (net, block, slot, y, line)
    pconts: list = field(default_factory=list)        # (net, point, line)
    ties: list = field(default_factory=list)          # (net, point, line)
    wires: list = field(default_factory=list)
    vias: list = field(default_factory=list)          # (net, point, line)
    pins: list = field(default_factory=list)
    vddh: list = field(default_factory=list)          # (x token, line)


# ---------------------------------------------------------------- parsing

_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
_X = r"(?:b\d+)?s\d+|g\d+|-?\d+(?:\.\d+)?|="
_Y = r"t\d+|[np]\d*|[NP][01]|-?\d+(?:\.\d+)?|="
_POINT = re.compile(rf"^({_X}),({_Y})$")


def _num(tok, path, ln, what, positive=True):
    try:
        v = float(tok)
    except ValueError:
        raise StickError(path, ln, f"{what}: {tok!r} is not a number") from None
    if positive and v <= 0:
        raise StickError(path, ln, f"{what}: {tok!r} must be positive")
    return v


def _point(tok, path, ln):
    if not _POINT.match(tok):
        raise StickError(path, ln, f"bad point {tok!r} (want X,Y with X = sN | bKsN | gK | um | =, "
                                   f"Y = tJ | n | p | nK | pK | N0 | P0 | P1 | N1 | um | =)")
    x, y = tok.split(",")
    return (x, y)


def _slot_ref(tok, path, ln):
    m = re.match(r"^(?:b(\d+))?s(\d+)$", tok)
    if not m:
        raise StickError(path, ln, f"bad slot {tok!r} (sK or bJsK)")
    return int(m.group(1) or 0), int(m.group(2))


def parse(path) -> Stick:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise StickError(path, 0, "stick file not found") from None
    st = Stick(path=path)

    def block(ln):
        if not st.blocks:
            st.blocks.append(Block("main", ln))
        return st.blocks[-1]

    for ln, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        key, *args = line.split()
        if key.endswith(":") and key[:-1] in ROWS[1] + ROWS[2]:
            row = key[:-1]
            if row not in ROWS[st.height]:
                raise StickError(path, ln, f"row {row} does not exist in a height-{st.height} cell "
                                           f"(rows: {', '.join(ROWS[st.height])})")
            b = block(ln)
            if row in b.rows:
                raise StickError(path, ln, f"row {row} given twice")
            if not args:
                raise StickError(path, ln, f"row {row} is empty")
            b.rows[row] = (args, ln)
        elif key == "cell":
            if len(args) != 1 or not _NAME.match(args[0]):
                raise StickError(path, ln, "cell needs one name")
            st.name = args[0]
        elif key == "kind":
            if len(args) != 1 or args[0] not in KINDS:
                raise StickError(path, ln, f"kind must be one of {', '.join(KINDS)}")
            st.kind = args[0]
        elif key == "sites":
            if len(args) != 1 or not args[0].isdigit() or int(args[0]) < 1:
                raise StickError(path, ln, "sites needs a positive integer")
            st.sites = int(args[0])
        elif key == "height":
            if args not in (["1"], ["2"]) or st.blocks:
                raise StickError(path, ln, "height is 1 or 2 and comes before any block or row")
            st.height = int(args[0])
        elif key == "block":
            if len(args) < 1 or not _NAME.match(args[0]):
                raise StickError(path, ln, "block needs a name: block NAME [at=X]")
            b = Block(args[0], ln)
            for a in args[1:]:
                if not a.startswith("at="):
                    raise StickError(path, ln, f"unknown block option {a!r}")
                b.at = _num(a[3:], path, ln, "at", positive=False)
            if st.blocks and not st.blocks[-1].rows:
                raise StickError(path, st.blocks[-1].line, f"block {st.blocks[-1].name} has no rows")
            st.blocks.append(b)
        elif key == "gate_l":
            block(ln).gate_l = _num(args[0] if args else "", path, ln, "gate_l")
        elif key == "oxide":
            if args not in (["thin"], ["thick"]):
                raise StickError(path, ln, "oxide must be thin or thick")
            block(ln).thick = args[0] == "thick"
        elif key in ("pw", "nw"):
            if len(args) != 1:
                raise StickError(path, ln, f"{key} needs one width in um")
            block(ln).widths[key[0]] = _num(args[0], path, ln, key)
        elif key == "poly":
            if len(args) != 3 or not _NAME.match(args[0]):
                raise StickError(path, ln, "poly needs: poly NET sK Y")
            bi, si = _slot_ref(args[1], path, ln)
            st.polys.append((args[0], bi, si, _point("0," + args[2], path, ln)[1], ln))
        elif key in ("pcont", "tie"):
            if len(args) != 2 or not _NAME.match(args[0]):
                raise StickError(path, ln, f"{key} needs: {key} NET X,Y")
            (st.pconts if key == "pcont" else st.ties).append((args[0], _point(args[1], path, ln), ln))
        elif key in LAYER_NAMES:
            if len(args) < 3 or not _NAME.match(args[0]):
                raise StickError(path, ln, f"{key} needs: {key} NET P1 P2 [...]")
            st.wires.append(Wire(key, args[0], [_point(a, path, ln) for a in args[1:]], ln))
        elif key == "via1":
            if len(args) != 2 or not _NAME.match(args[0]):
                raise StickError(path, ln, "via1 needs: via1 NET X,Y")
            st.vias.append((args[0], _point(args[1], path, ln), ln))
        elif key == "vddh":
            if len(args) != 1 or not re.match(r"^(g\d+|\d+(\.\d+)?)$", args[0]):
                raise StickError(path, ln, "vddh needs one x: a Metal2 track gK or um")
            st.vddh.append((args[0], ln))
        elif key == "pin":
            if len(args) < 4 or not _NAME.match(args[0]) or args[1] not in ("in", "out", "inout"):
                raise StickError(path, ln, "pin needs: pin NAME in|out|inout P1 P2 [...]")
            if args[0] in SUPPLIES:
                raise StickError(path, ln, f"{args[0]} is a supply: its pin is the rail (VDDH: the vddh stripe)")
            st.pins.append(Pin(args[0], args[1], [_point(a, path, ln) for a in args[2:]], ln))
        else:
            raise StickError(path, ln, f"unknown statement or layer {key!r}")
    if not st.name:
        raise StickError(path, 1, "no 'cell NAME' line")
    if st.name != path.stem:
        raise StickError(path, 1, f"cell {st.name} must live in a file named {st.name}.stick")
    for b in st.blocks:
        if st.kind == "logic" and not b.rows:
            raise StickError(path, b.line, f"block {b.name} has no rows")
        if st.kind != "logic" and b.rows:
            raise StickError(path, next(iter(b.rows.values()))[1], f"a {st.kind} cell has no transistor rows")
        if st.height == 1 and b.rows and set(b.rows) != {"p", "n"}:
            raise StickError(path, b.line, "a logic cell needs both rows p: and n:")
    if st.kind == "logic" and not st.blocks:
        raise StickError(path, 1, "a logic cell needs both rows p: and n:")
    if st.height == 2 and st.kind == "logic" and any(not b.thick for b in st.blocks[1:]):
        b = next(b for b in st.blocks[1:] if not b.thick)
        raise StickError(path, b.line, "a 1.2 V (thin) block of a double-height cell must be the first, "
                                       "at the left edge where it joins the rows' VDD well")
    if st.vddh and st.height != 2:
        raise StickError(path, st.vddh[0][1], "vddh belongs to double-height cells")
    return st


# ---------------------------------------------------------------- geometry helpers

def _b(x0, y0, x1, y1):
    return db.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU))


def _bb(box):
    return (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)


class _Builder:
    def __init__(self, st: Stick, t):
        self.st, self.t, self.r = st, t, t.r
        self.shapes = {}          # layer name -> list of (Box, net, line)

    def add(self, layer, box, net=None, line=0):
        self.shapes.setdefault(layer, []).append((box, net, line))

    def err(self, line, msg):
        raise StickError(self.st.path, line, msg)


def _split(tok):
    """'A' -> ('A', None, None); 'A:0.42' -> ('A', 0.42, None); 'VSS@1' -> ('VSS', None, 1)."""
    if "@" in tok:
        n, k = tok.split("@", 1)
        if not k.isdigit() or int(k) < 1:
            raise ValueError(tok)
        return n, None, int(k)
    if ":" in tok:
        n, w = tok.split(":", 1)
        return n, float(w), None
    return tok, None, None


@dataclass
class RowFrame:
    kind: str        # 'n' or 'p'
    anchor: float    # y of the Activ edge on the rail side
    up: bool         # Activ grows upwards from the anchor
    rail_y: float
    rail_net: str | None


def row_frame(t, height: int, row: str, thick: bool) -> RowFrame:
    r = t.r
    nb = t.n_bot_hv if thick else t.n_bot
    supply_p = None if thick else "VDD"
    if height == 1:
        return {"n": RowFrame("n", nb, True, 0.0, "VSS"),
                "p": RowFrame("p", t.p_top, False, t.row_h, supply_p)}[row]
    H = t.dh_h
    return {"n0": RowFrame("n", nb, True, 0.0, "VSS"),
            "p0": RowFrame("p", t.p_top, False, t.row_h, supply_p),
            "p1": RowFrame("p", round(H - t.p_top, 6), True, t.row_h, supply_p),
            "n1": RowFrame("n", round(H - nb, 6), False, H, "VSS")}[row]


def _act_y(fr: RowFrame, w: float):
    return (fr.anchor, fr.anchor + w) if fr.up else (fr.anchor - w, fr.anchor)


def compile_stick(path) -> tuple[db.Layout, dict]:
    """Parse and compile; returns (layout, info).  Raises StickError."""
    st = parse(path)
    t = _template.load()
    r = t.r
    B = _Builder(st, t)
    H = t.row_h * st.height
    cont, cenc = r.Cnt_a, r.Cnt_c
    info = {"name": st.name, "kind": st.kind, "devices": [], "pins": {}, "double": st.height == 2}
    contacts_m1 = {}       # (block, slot, row) -> (lo, hi) of the contact strip
    slots_x = []           # per block: list of slot x
    gate_ls = []
    deferred_gates = []
    pad = cont / 2 + r.Cnt_d
    x_next = _template._up(t.edge_act + cenc + cont / 2, t.grid)

    # ---- blocks: slots, transistors, diffusion contacts
    for bi, blk in enumerate(st.blocks):
        L = blk.gate_l if blk.gate_l is not None else (r.Gat_a3 if blk.thick else r.Gat_a)
        if blk.thick and L < max(r.Gat_a3, r.Gat_a4) - 1e-9:
            B.err(blk.line, f"gate_l {L} is below the thick-oxide minimum (Gat.a3 {r.Gat_a3}, Gat.a4 {r.Gat_a4})")
        if L < r.Gat_a - 1e-9:
            B.err(blk.line, f"gate_l {L} is below Gat.a {r.Gat_a}")
        if blk.thick and st.height != 2:
            B.err(blk.line, "thick-oxide devices live in double-height cells (height 2)")
        gate_ls.append(L)
        h = t.slot_half_pitch(L)
        toks = {}
        for row in ROWS[st.height]:
            if row not in blk.rows:
                continue
            tk, ln = blk.rows[row]
            if len(tk) % 2 == 0:
                B.err(ln, f"row {row}: {len(tk)} tokens; a row alternates diffusion, gate, ..., diffusion (odd count)")
            toks[row] = [_split_checked(x, B, ln) for x in tk]
        lens = {len(v) for v in toks.values()}
        if len(lens) > 1:
            rows_ = list(toks)
            B.err(blk.rows[rows_[-1]][1], "rows " + " and ".join(rows_) + " have " +
                  " and ".join(str(len(toks[x])) for x in rows_) + " slots; they must match")
        nslots = lens.pop() if lens else 0
        x0 = _template._snap(blk.at, t.grid) if blk.at is not None else x_next
        xs = [round(x0 + i * h, 6) for i in range(nslots)]
        slots_x.append(xs)
        if nslots:
            x_next = xs[-1] + cont / 2 + cenc + t.edge_act
        blk._toks, blk._xs, blk._L = toks, xs, L

        def row_w(row, w, ln):
            d = blk.widths[row[0]]
            ww = w if w is not None else d
            if ww is None:
                B.err(ln, f"row {row}: no width; give '{row[0]}w W' or NET:W")
            return ww

        blk._row_w = row_w
        for row, tk in toks.items():
            ln = blk.rows[row][1]
            fr = row_frame(t, st.height, row, blk.thick)
            for i in range(1, nslots, 2):
                g, w, kk = tk[i]
                if kk:
                    B.err(ln, f"row {row}: slot {i} is a gate; a contact count belongs on a diffusion slot")
                if g == ".":
                    continue
                w = row_w(row, w, ln)
                y0, y1 = _act_y(fr, w)
                if not blk.thick:
                    if fr.kind == "n" and (y1 > t.n_top_max + 1e-9 if fr.up else y0 < H - t.n_top_max - 1e-9):
                        B.err(ln, f"NMOS {g} at slot {i}: W {w} > {round(t.n_top_max - t.n_bot, 3)} that fits below the well edge (NW.d)")
                    if fr.kind == "p" and (y0 < t.p_bot_min - 1e-9 if not fr.up else y1 > H - t.p_bot_min + 1e-9):
                        B.err(ln, f"PMOS {g} at slot {i}: W {w} > {round(t.p_top - t.p_bot_min, 3)} that fits above the well edge (NW.c, pSD.i)")
                if w < r.Act_a - 1e-9:
                    B.err(ln, f"{g} at slot {i}: W {w} below Act.a {r.Act_a}")
                left, right = tk[i - 1][0], tk[i + 1][0]
                if left == "." or right == ".":
                    B.err(ln, f"row {row}: gate {g} at slot {i} has no diffusion on one side")
                # a shared diffusion is split at its centre; each half keeps Act.c
                ext = _template._up(max(0.0, r.Act_c + L / 2 - h), t.grid)
                if h - L / 2 - ext < r.Gat_d - 1e-9:
                    B.err(ln, f"Act.c and Gat.d cannot both be met at gate length {L}")
                xl = xs[i - 1] - ext if (i >= 2 and tk[i - 2][0] != ".") else xs[i - 1] - cont / 2 - cenc
                xr = xs[i + 1] + ext if (i + 2 < nslots and tk[i + 2][0] != ".") else xs[i + 1] + cont / 2 + cenc
                B.add("Activ", _b(xl, y0, xr, y1), None, ln)
                B.add("_gate", _b(xs[i] - L / 2, y0, xs[i] + L / 2, y1), fr.kind, ln)
                info["devices"].append({"row": row, "gate": g, "slot": i, "block": bi, "w": w, "l": L,
                                        "s": left, "d": right, "thick": blk.thick})
            for i in range(0, nslots, 2):
                net, wgiven, kmax = tk[i]
                if wgiven is not None:
                    B.err(ln, f"row {row}: slot {i} is a diffusion; a width belongs on a gate slot")
                if net in (".", "~"):
                    if net == "~" and not any(0 <= j < nslots and tk[j][0] != "." for j in (i - 1, i + 1)):
                        B.err(ln, f"row {row}: '~' at slot {i} has no transistor beside it")
                    continue
                adj = [row_w(row, tk[j][1], ln) for j in (i - 1, i + 1) if 0 <= j < nslots and tk[j][0] != "."]
                if not adj:
                    B.err(ln, f"row {row}: diffusion {net} at slot {i} has no transistor beside it (a net with no connection)")
                w = min(adj)
                a0, a1 = _act_y(fr, w)
                lo, hi = a0 + cenc, a1 - cenc
                keep = t.rail_w / 2 + r.M1_b + r.M1_c1     # from a rail of another net
                if net != fr.rail_net:
                    if fr.rail_y < (a0 + a1) / 2:
                        lo = max(lo, fr.rail_y + keep)
                    else:
                        hi = min(hi, fr.rail_y - keep)
                if hi - lo < cont - 1e-9:
                    B.err(ln, f"row {row}: no room for a contact on {net} at slot {i} (Cnt.c, M1.b to the rail)")
                n = int(math.floor((hi - lo - cont) / (cont + r.Cnt_b) + 1e-9)) + 1
                if kmax:
                    n = min(n, kmax)
                span = n * cont + (n - 1) * r.Cnt_b
                # stack from the rail side: the band between the rows stays free
                c0 = _template._snap(lo if fr.rail_y < (a0 + a1) / 2 else hi - span, t.grid)
                for k in range(n):
                    cy = c0 + k * (cont + r.Cnt_b)
                    B.add("Cont", _b(xs[i] - cont / 2, cy, xs[i] + cont / 2, cy + cont), net, ln)
                m_lo, m_hi = c0 - r.M1_c1, c0 + span + r.M1_c1
                if net in ("VDD", "VSS") and net == fr.rail_net:
                    if fr.rail_y < m_lo:
                        m_lo = fr.rail_y
                    else:
                        m_hi = fr.rail_y
                elif net in ("VDD", "VSS"):
                    B.err(ln, f"row {row}: {net} diffusion cannot reach its rail from this row")
                B.add("Metal1", _b(xs[i] - t.wire_w / 2, m_lo, xs[i] + t.wire_w / 2, m_hi), net, ln)
                contacts_m1[(bi, i, row)] = (round(m_lo, 6), round(m_hi, 6))

    # ---- cell width
    nslots_last = [len(x) for x in slots_x]
    need_w = x_next if any(nslots_last) else t.site_w
    if st.blocks and st.blocks[-1]._xs:
        need_w = max(need_w, st.blocks[-1]._xs[-1] + cont / 2 + cenc + t.edge_act)
    sites = max(st.sites, math.ceil(need_w / t.site_w - 1e-9))
    if st.sites and sites > st.sites:
        B.err(1, f"the devices need {sites} sites but 'sites {st.sites}' was given")
    W = round(sites * t.site_w, 6)
    info.update(width=W, height=H, sites=sites)

    # ---- gates (poly)
    poly_contacts = {}
    for net, bi, slot, yy, ln in st.polys:
        if bi >= len(st.blocks):
            B.err(ln, f"poly {net}: block {bi} does not exist")
        blk = st.blocks[bi]
        if slot >= len(blk._xs) or slot % 2 == 0:
            B.err(ln, f"poly {net}: slot {slot} is not a gate slot")
        y = _resolve_y(yy, None, contacts_m1, t, B, ln)
        gates = {row: blk._toks[row][slot][0] for row in blk._toks}
        if net not in gates.values():
            B.err(ln, f"poly {net}: slot {slot} has gates {'/'.join(gates.values())}, not {net}")
        poly_contacts.setdefault((bi, slot), []).append((net, y, ln))
    for bi, blk in enumerate(st.blocks):
        xs, L, toks = blk._xs, blk._L, blk._toks
        for i in range(1, len(xs), 2):
            pcs = poly_contacts.get((bi, i), [])
            for rn, rp in PAIRS[st.height]:
                if rn not in toks and rp not in toks:
                    continue
                gn = toks[rn][i][0] if rn in toks else "."
                gp = toks[rp][i][0] if rp in toks else "."
                frn = row_frame(t, st.height, rn, blk.thick)
                frp = row_frame(t, st.height, rp, blk.thick)
                ln0 = blk.rows[rn if rn in toks else rp][1]
                ext = {}
                for row, g, fr in ((rn, gn, frn), (rp, gp, frp)):
                    if g != ".":
                        a0, a1 = _act_y(fr, blk._row_w(row, toks[row][i][1], ln0))
                        ext[row] = (a0 - r.Gat_c, a1 + r.Gat_c)
                stripes = []
                if gn != "." and gn == gp:
                    lo = min(ext[rn][0], ext[rp][0])
                    hi = max(ext[rn][1], ext[rp][1])
                    stripes.append([gn, lo, hi])
                else:
                    for row, g in ((rn, gn), (rp, gp)):
                        if g != ".":
                            stripes.append([g, ext[row][0], ext[row][1]])
                band = (min(e[1] for e in ext.values()) if ext else 0, max(e[0] for e in ext.values()) if ext else 0)
                for s in stripes:
                    mine = [pc for pc in pcs if pc[0] == s[0] and
                            (len(PAIRS[st.height]) == 1 or _same_half(pc[1], s, t))]
                    if not mine:
                        deferred_gates.append((s[0], i, _b(xs[i] - L / 2, s[1], xs[i] + L / 2, s[2]), ln0))
                    for net, y, ln in mine:
                        s[1] = min(s[1], y - pad)
                        s[2] = max(s[2], y + pad)
                        B.add("GatPoly", _b(xs[i] - pad, y - pad, xs[i] + pad, y + pad), net, ln)
                        c = _b(xs[i] - cont / 2, y - cont / 2, xs[i] + cont / 2, y + cont / 2)
                        B.add("Cont", c, net, ln)
                        B.add("Metal1", _landing(xs[i], y, t), net, ln)
                        for (bx, _, _) in B.shapes.get("Activ", []):
                            if _box_dist(bx, c) < r.Cnt_e - 1e-9:
                                B.err(ln, f"poly contact {net} at slot {i}, y {y}: closer than Cnt.e {r.Cnt_e} to Activ")
                    B.add("GatPoly", _b(xs[i] - L / 2, s[1], xs[i] + L / 2, s[2]), s[0], 0)
                if len(stripes) == 2:
                    a, b_ = sorted(stripes, key=lambda s: s[1])
                    if a[2] + r.Gat_b > b_[1] + 1e-9:
                        B.err(pcs[0][2] if pcs else ln0,
                              f"gates {a[0]}/{b_[0]} at slot {i}: poly pieces closer than Gat.b {r.Gat_b}")

    # ---- wires, vias, pins, ties
    def pts_of(points, ln):
        out = []
        for p in points:
            if "=" in p and not out:
                B.err(ln, "'=' needs a previous point")
            x = out[-1][0] if p[0] == "=" else _resolve_x(p[0], slots_x, t, B, ln)
            y = out[-1][1] if p[1] == "=" else _resolve_y(p[1], p[0], contacts_m1, t, B, ln)
            out.append((x, y))
        return out

    def pt(p, ln):
        return pts_of([p], ln)[0]

    def path_boxes(pts, ln, hw, ext):
        out = []
        for a, b in zip(pts, pts[1:]):
            if abs(a[0] - b[0]) > 1e-9 and abs(a[1] - b[1]) > 1e-9:
                B.err(ln, f"segment {a} -> {b} is neither horizontal nor vertical")
            xlo, xhi = sorted((a[0], b[0]))
            ylo, yhi = sorted((a[1], b[1]))
            ex = ext if abs(a[1] - b[1]) < 1e-9 else hw
            ey = ext if abs(a[0] - b[0]) < 1e-9 else hw
            out.append(_b(xlo - ex, ylo - ey, xhi + ex, yhi + ey))
        return out

    Lmin = min(gate_ls) if gate_ls else r.Gat_a
    for wv in st.wires:
        pts = pts_of(wv.points, wv.line)
        lay = LAYER_NAMES[wv.layer]
        hw = {"Metal1": t.wire_w, "Metal2": r.Mn_a, "GatPoly": Lmin}[lay] / 2
        for bx in path_boxes(pts, wv.line, hw, hw):
            B.add(lay, bx, wv.net, wv.line)
            if lay == "GatPoly":
                for (ab, _, _) in B.shapes.get("Activ", []):
                    if _box_dist(ab, bx) < r.Gat_d - 1e-9:
                        B.err(wv.line, f"poly wire {wv.net} closer than Gat.d {r.Gat_d} to Activ (or crosses it)")
    for net, p, ln in st.pconts:
        x, y = pt(p, ln)
        c = _b(x - cont / 2, y - cont / 2, x + cont / 2, y + cont / 2)
        padb = _b(x - pad, y - pad, x + pad, y + pad)
        if not any(n == net and bx.overlaps(padb) for bx, n, _ in B.shapes.get("GatPoly", [])):
            B.err(ln, f"pcont {net}: no {net} poly under ({x}, {y}) (a net with no connection)")
        for (ab, _, _) in B.shapes.get("Activ", []):
            if _box_dist(ab, c) < r.Cnt_e - 1e-9:
                B.err(ln, f"pcont {net} closer than Cnt.e {r.Cnt_e} to Activ")
        B.add("GatPoly", padb, net, ln)
        B.add("Cont", c, net, ln)
        B.add("Metal1", _landing(x, y, t), net, ln)
    for net, p, ln in st.ties:
        if net not in ("VSS", "VDDH"):
            B.err(ln, f"tie {net}: a tie is VSS (substrate) or VDDH (3.3 V NWell)")
        x, y = pt(p, ln)
        a = max(cont / 2 + cenc, _template._up(math.sqrt(r.Act_d) / 2, t.grid))   # Cnt.c and Act.d
        B.add("Activ", _b(x - a, y - a, x + a, y + a), None, ln)
        B.add("_tie", _b(x - a, y - a, x + a, y + a), net, ln)
        B.add("Cont", _b(x - cont / 2, y - cont / 2, x + cont / 2, y + cont / 2), net, ln)
        B.add("Metal1", _landing(x, y, t), net, ln)
        if net == "VSS":
            e = a + r.pSD_c1
            B.add("pSD", _b(x - e, y - e, x + e, y + e))
    for net, p, ln in st.vias:
        x, y = pt(p, ln)
        v = r.V1_a / 2
        B.add("Via1", _b(x - v, y - v, x + v, y + v), net, ln)
        # landings stand upright (endcaps top and bottom), like a vertical wire
        B.add("Metal1", _b(x - t.via_pad_y, y - t.via_pad_x, x + t.via_pad_y, y + t.via_pad_x), net, ln)
        B.add("Metal2", _b(x - v - r.Vn_c, y - v - r.Vn_c1, x + v + r.Vn_c, y + v + r.Vn_c1), net, ln)
    for xt, ln in st.vddh:
        x = _resolve_x(xt, slots_x, t, B, ln)
        hw = t.vddh_w / 2
        e = _template._up(r.Mn_b / 2, t.grid)
        bx = _b(x - hw, e, x + hw, H - e)
        B.add("Metal2", bx, "VDDH", ln)
        B.add("Metal2.pin", bx, "VDDH", ln)
        info["vddh_x"] = x
    for pn in st.pins:
        pts = pts_of(pn.points, pn.line)
        boxes = path_boxes(pts, pn.line, t.wire_w / 2, t.via_pad_x)
        for bx in boxes:
            B.add("Metal1", bx, pn.name, pn.line)
            B.add("Metal1.pin", bx, pn.name, pn.line)
        aps = access_points(boxes, W, H, t)
        if len(aps) < 2:
            B.err(pn.line, f"pin {pn.name} is off grid: {len(aps)} Metal2-track access point(s), need 2 "
                           f"(x on k*{t.m2_pitch}, y on j*{t.m1_pitch}, Via1 pad inside the cell)")
        info["pins"][pn.name] = {"direction": pn.direction, "access": aps,
                                 "boxes": [_bb(b) for b in boxes], "label": aps[0]}

    # every gate stripe reaches a poly contact through poly of its net
    if deferred_gates:
        polys = db.Region([bx for bx, n, _ in B.shapes.get("GatPoly", [])]).merged()
        conts = db.Region([bx for bx, n, _ in B.shapes.get("Cont", [])])
        for net, i, gb, ln in deferred_gates:
            piece = polys.interacting(db.Region(gb))
            if piece.interacting(conts).is_empty():
                B.err(ln, f"gate {net} at slot {i} reaches no poly contact (a net with no connection)")

    # ---- fixed template layers: rails, wells, implants
    hr = t.rail_w / 2
    rails = [("VSS", 0.0), ("VDD", t.row_h)] + ([("VSS", t.dh_h)] if st.height == 2 else [])
    for net, y in rails:
        B.add("Metal1", _b(0, y - hr, W, y + hr), net, 0)
        B.add("Metal1.pin", _b(0, y - hr, W, y + hr), net, 0)
    info["rails"] = [(net, y) for net, y in rails]
    if st.height == 1:
        B.add("NWell", _b(-t.nwell_ext, t.well_y, W + t.nwell_ext, t.nwell_top))
        B.add("pSD", _b(-t.psd_ext, t.well_y, W + t.psd_ext, t.psd_top))
    elif st.kind in ("tap", "fill"):
        # the rows' 1.2 V NWell band and pSD, across a double-height slot
        B.add("NWell", _b(-t.nwell_ext, t.well_y, W + t.nwell_ext, H - t.well_y))
        B.add("pSD", _b(-t.psd_ext, t.well_y, W + t.psd_ext, t.psd_top))
        B.add("pSD", _b(-t.psd_ext, H - t.psd_top, W + t.psd_ext, H - t.well_y))
    else:
        _double_height_wells(B, st, W, H, info)
    if st.kind == "tap":
        _draw_taps(B, W, rails)
    for lay in ("Metal1", "Metal2"):
        for bx, net, ln in B.shapes.get(lay, []):
            if lay == "Metal1" and net in ("VDD", "VSS") and any(
                    bx.bottom <= round((y + hr) / DBU) and bx.top >= round((y - hr) / DBU) for _, y in rails):
                continue
            lim = t.edge_m1 if lay == "Metal1" else _template._up(r.Mn_b / 2, t.grid)
            if bx.left < round(lim / DBU) or bx.right > round((W - lim) / DBU):
                B.err(ln, f"{lay} of {net} is closer than {lay[0]}{lay[-1]}.b/2 = {lim} to the cell side")
            if lay == "Metal2" and (bx.bottom < round(lim / DBU) or bx.top > round((H - lim) / DBU)):
                B.err(ln, f"Metal2 of {net} is closer than M2.b/2 = {lim} to the cell top or bottom")

    _grow_small(B, "Metal1", r.M1_d)
    _grow_small(B, "Metal2", r.Mn_d)
    _check_nets(B, st, info)
    _check_spacing(B, st)
    ly = _to_layout(B, st.name, W, H, info)
    return ly, info


def _same_half(y, stripe, t):
    """A poly contact belongs to the stripe of the same half of a double-height cell."""
    mid = (stripe[1] + stripe[2]) / 2
    return (y < t.row_h) == (mid < t.row_h)


def _double_height_wells(B, st, W, H, info):
    """Wells and implants of a double-height cell.

    The 1.2 V block (first) continues the rows' VDD NWell band [well_y, H - well_y]
    from the left edge; a 3.3 V block gets its own NWell island (VDDH) around its
    PMOS and VDDH ties, NW.b1 away from any other NWell and from both cell sides
    (docs/template.md), pSD around its PMOS, and one ThickGateOx over the block."""
    t, r = B.t, B.r
    acts = B.shapes.get("Activ", [])
    gates = B.shapes.get("_gate", [])
    if st.kind == "hvtie":
        ties = db.Region([bx for bx, n, _ in B.shapes.get("_tie", []) if n == "VDDH"])
        if ties.is_empty():
            B.err(1, "an hvtie cell needs at least one 'tie VDDH X,Y'")
        nw = ties.sized(round(r.NW_e / DBU)).bbox()
        g = round(t.grid / DBU)
        grow = lambda d: -(-max(0, round(r.NW_a / DBU) - d) // (2 * g)) * g   # up to NW.a, on grid
        nw = nw.enlarged(grow(nw.width()), grow(nw.height()))
        B.add("NWell", nw)
        info.setdefault("hv_well", []).append(_bb(nw))
        edge = t.hv_well_edge
        if nw.left < round(edge / DBU) or nw.right > round((W - edge) / DBU):
            B.err(1, f"3.3 V NWell is closer than {edge} (NW.b1 + the 1.2 V well overhang) to a cell side")
        _draw_taps(B, W, [(n, y) for n, y in info["rails"] if n == "VSS"])
        return
    for bi, blk in enumerate(st.blocks):
        if not blk._xs:
            continue
        x_lo = blk._xs[0] - 1.0
        x_hi = blk._xs[-1] + 1.0
        inblk = lambda bx: bx.left >= round(x_lo / DBU) and bx.right <= round(x_hi / DBU)
        p_act = db.Region([bx for bx, _, _ in acts if inblk(bx) and _is_p_row(bx, t, H) and not _is_tie(B, bx)])
        p_gate = db.Region([bx for bx, k, _ in gates if k == "p" and inblk(bx)])
        n_gate = db.Region([bx for bx, k, _ in gates if k == "n" and inblk(bx)])
        all_act = db.Region([bx for bx, _, _ in acts if inblk(bx)])
        if not blk.thick:
            right = p_act.bbox().right * DBU if not p_act.is_empty() else 0
            gr = p_gate.bbox().right * DBU if not p_gate.is_empty() else 0
            nw_r = _template._up(max(right + r.NW_c, gr + r.NW_c), t.grid)
            ps_r = _template._up(max(right + r.pSD_c, gr + r.pSD_i), t.grid)
            B.add("NWell", _b(-t.nwell_ext, t.well_y, nw_r, H - t.well_y))
            B.add("pSD", _b(-t.psd_ext, t.well_y, ps_r, t.psd_top))
            B.add("pSD", _b(-t.psd_ext, H - t.psd_top, ps_r, H - t.well_y))
            info.setdefault("lv_well", []).append((-t.nwell_ext, t.well_y, nw_r, H - t.well_y))
            continue
        ties = db.Region([bx for bx, n, _ in B.shapes.get("_tie", []) if n == "VDDH" and inblk(bx)])
        nw = (p_act.sized(round(r.NW_c1 / DBU)) + ties.sized(round(r.NW_e1 / DBU))).bbox()
        psd_reg = (p_act.sized(round(r.pSD_c / DBU)) + p_gate.sized(round(r.pSD_i1 / DBU))).merged()
        psd_reg = db.Region([pp.bbox() for pp in psd_reg.each()]).merged()
        psd = psd_reg.bbox()
        tgo = (all_act.sized(round(r.TGO_a / DBU)) + (p_gate + n_gate).sized(round(r.TGO_c / DBU))).bbox()
        if nw.empty():
            B.err(blk.line, f"block {blk.name}: a 3.3 V block needs PMOS (p0:/p1:) for its NWell")
        B.add("NWell", nw)
        for pp in psd_reg.each():
            B.add("pSD", pp.bbox())
        B.add("ThickGateOx", tgo)
        info.setdefault("hv_well", []).append(_bb(nw))
        # the distances the template promises; each checked here, by rule name
        edge = t.hv_well_edge
        if nw.left < round(edge / DBU) or nw.right > round((W - edge) / DBU):
            B.err(blk.line, f"3.3 V NWell of block {blk.name} is closer than {edge} (NW.b1 + the 1.2 V well overhang) "
                            f"to a cell side: widen the cell or move the block (at=...)")
        for lw in info.get("lv_well", []):
            if _box_dist(nw, _b(*lw)) < r.NW_b1 - 1e-9:
                B.err(blk.line, f"rule NW.b1 cannot be met: 3.3 V NWell of block {blk.name} is closer than "
                                f"{r.NW_b1} to the 1.2 V NWell")
        for bx, _, ln in acts:
            if not _is_p_row(bx, t, H) and not any(n == "VDDH" and b2 == bx for b2, n, _ in B.shapes.get("_tie", [])):
                if _box_dist(nw, bx) < r.NW_d1 - 1e-9 and not nw.overlaps(bx) or (nw.overlaps(bx) and not _is_p_row(bx, t, H)
                                                                                   and not _is_tie(B, bx)):
                    B.err(ln or blk.line, f"rule NW.d1 cannot be met: N+ Activ near ({bx.center().x * DBU:.2f}, "
                                          f"{bx.center().y * DBU:.2f}) is closer than {r.NW_d1} to the 3.3 V NWell")
        if not n_gate.interacting(psd_reg.sized(round(r.pSD_j1 / DBU) - 1)).is_empty():
            B.err(blk.line, f"rule pSD.j1 cannot be met: pSD of block {blk.name} is closer than {r.pSD_j1} to an NMOS gate")
        lo_lim, hi_lim = t.tie_half + r.TGO_b, H - t.tie_half - r.TGO_b
        if tgo.bottom < round(lo_lim / DBU) or tgo.top > round(hi_lim / DBU) or tgo.left < round(r.TGO_b / DBU) \
                or tgo.right > round((W - r.TGO_b) / DBU):
            B.err(blk.line, f"rule TGO.b cannot be met: ThickGateOx of block {blk.name} comes closer than {r.TGO_b} "
                            f"to the rails' tie strips or the cell sides")
        # TGO.e: two cells that meet at an edge (a mirrored double-height row puts two
        # cells bottom to bottom) keep their ThickGateOx TGO.e apart: TGO.e / 2 each
        half_e = round(r.TGO_e / 2 / DBU)
        if min(tgo.bottom, H / DBU - tgo.top, tgo.left, W / DBU - tgo.right) < half_e:
            B.err(blk.line, f"rule TGO.e cannot be met: ThickGateOx of block {blk.name} comes closer than "
                            f"TGO.e / 2 = {r.TGO_e / 2} to a cell edge (a neighbour's would be closer than {r.TGO_e})")


def _is_tie(B, bx):
    return any(b2 == bx for b2, _, _ in B.shapes.get("_tie", []))


def _is_p_row(bx, t, H):
    """Activ in a p row: between the well edges of the rows (y between well_y and H - well_y)."""
    c = bx.center().y * DBU
    return t.well_y < c < H - t.well_y if H > t.row_h + 1e-9 else c > t.well_y


def _split_checked(tok, B, ln):
    try:
        n, w, k = _split(tok)
    except ValueError:
        B.err(ln, f"bad token {tok!r} (NET, NET:W for a gate, NET@K for a diffusion)")
    if n not in (".", "~") and not _NAME.match(n):
        B.err(ln, f"bad net name {n!r}")
    return (n, w, k)


def _resolve_x(x_tok, slots_x, t, B, ln):
    m = re.match(r"^(?:b(\d+))?s(\d+)$", x_tok)
    if m:
        bi, i = int(m.group(1) or 0), int(m.group(2))
        if bi >= len(slots_x):
            B.err(ln, f"block {bi} does not exist")
        if i >= len(slots_x[bi]):
            B.err(ln, f"slot {i} does not exist (block {bi} has {len(slots_x[bi])} slots)")
        return slots_x[bi][i]
    if x_tok.startswith("g"):
        return round(int(x_tok[1:]) * t.m2_pitch, 6)
    return _template._snap(float(x_tok), t.grid)


def _resolve_y(y_tok, x_tok, contacts_m1, t, B, ln):
    if y_tok.startswith("t"):
        return round(int(y_tok[1:]) * t.m1_pitch, 6)
    if y_tok[0] in "npNP":
        bi = 0
        if y_tok[0] in "NP":
            row = y_tok.lower()
            m = re.match(r"^(?:b(\d+))?s(\d+)$", str(x_tok)) if x_tok else None
            if not m:
                B.err(ln, f"'{y_tok}' (diffusion contact of row {row}) needs a slot x (sK,{y_tok} or bJsK,{y_tok})")
            bi, slot = int(m.group(1) or 0), int(m.group(2))
        elif len(y_tok) > 1:
            row, slot = y_tok[0], int(y_tok[1:])
        else:
            m = re.match(r"^(?:b(\d+))?s(\d+)$", str(x_tok)) if x_tok else None
            if not m:
                B.err(ln, f"'{y_tok}' (diffusion contact) needs a slot: sK,{y_tok} or X,{y_tok}K")
            bi, slot, row = int(m.group(1) or 0), int(m.group(2)), y_tok
        key = (bi, slot, row)
        if key not in contacts_m1:
            B.err(ln, f"slot {slot} has no {row}-row diffusion contact")
        lo, hi = contacts_m1[key]
        # the centre of the contact strip, kept off the rail it is strapped to
        for ry in (0.0, t.row_h, t.dh_h):
            if abs(lo - ry) < 1e-6:
                lo = ry + t.rail_w
            if abs(hi - ry) < 1e-6:
                hi = ry - t.rail_w
        return _template._snap((lo + hi) / 2, t.grid)
    return _template._snap(float(y_tok), t.grid)


def _landing(x, y, t):
    """Metal1 over a poly contact: endcaps left and right, a wire's height."""
    r = t.r
    hx = r.Cnt_a / 2 + r.M1_c1
    hy = max(t.wire_w / 2, r.Cnt_a / 2 + r.M1_c)
    return _b(x - hx, y - hy, x + hx, y + hy)


def _box_dist(a: db.Box, b: db.Box) -> float:
    dx = max(0, max(a.left, b.left) - min(a.right, b.right))
    dy = max(0, max(a.bottom, b.bottom) - min(a.top, b.top))
    return math.hypot(dx, dy) * DBU


def access_points(boxes, W, H, t):
    """Grid points (x on Metal2 tracks, y on Metal1 tracks) where a Via1 with its
    Metal1 landing fits inside the pin shapes and its Metal2 pad inside the cell."""
    reg = db.Region(boxes).merged()
    r = t.r
    out = []
    for x in t.m2_tracks_x(W):
        for y in t.m1_tracks_y(H):
            m2x, m2y = r.V1_a / 2 + r.Vn_c, r.V1_a / 2 + r.Vn_c1
            if x - m2y < 0 or x + m2y > W or y - m2y < 0 or y + m2y > H:
                continue
            for land in (_b(x - t.via_pad_x, y - t.via_pad_y, x + t.via_pad_x, y + t.via_pad_y),
                         _b(x - t.via_pad_y, y - t.via_pad_x, x + t.via_pad_y, y + t.via_pad_x)):
                if (db.Region(land) - reg).is_empty():
                    out.append((x, y))
                    break
    return out


def _draw_taps(B, W, rails):
    """A substrate tie under every VSS rail and an NWell tie under every VDD rail.
    Contacts sit on the site centres, as the kit's cells put theirs: two cells that
    share a rail line up their tie contacts (or overlap them exactly), so Cnt.b holds
    across the rail whatever sits in the next row."""
    t, r = B.t, B.r
    cont = r.Cnt_a
    xs = [round(k * t.site_w + t.site_w / 2, 6) for k in range(round(W / t.site_w))]
    # the strips run to the cell sides and merge with the next tie strip (kit cells'
    # too); the NWell past the sides keeps NW.e around the NWell tie of a lone tap
    x_lo, x_hi = 0.0, W
    if t.nwell_ext < r.NW_e - 1e-9:
        B.err(1, f"NWell overhang {t.nwell_ext} is less than NW.e {r.NW_e} around the NWell tie")
    for net, y in rails:
        B.add("Activ", _b(x_lo, y - t.tie_half, x_hi, y + t.tie_half))
        for cx in xs:
            B.add("Cont", _b(cx - cont / 2, y - cont / 2, cx + cont / 2, y + cont / 2), net)
        if net == "VSS":   # pSD.c1 also at the strip's ends, where no neighbour strip goes on
            B.add("pSD", _b(-t.psd_ext, y - t.tie_psd_half, W + t.psd_ext, y + t.tie_psd_half))


def _grow_small(B, lay, min_area):
    """Lengthen a lone short piece (one contact, one via landing) to the layer's minimum area."""
    items = B.shapes.get(lay, [])
    if not items:
        return
    merged = db.Region([b for b, _, _ in items]).merged()
    for poly in merged.each():
        a = poly.area() * DBU * DBU
        if a >= min_area - 1e-9:
            continue
        bb = poly.bbox()
        w, hgt = bb.width() * DBU, bb.height() * DBU
        owner = next(((n, ln) for b, n, ln in items if bb.contains(b.center())), (None, 0))
        gv = _template._up((min_area / w - hgt) / 2, B.t.grid)
        gh = _template._up((min_area / hgt - w) / 2, B.t.grid)
        tall = _b(bb.left * DBU, bb.bottom * DBU - gv, bb.right * DBU, bb.top * DBU + gv)
        wide = _b(bb.left * DBU - gh, bb.bottom * DBU, bb.right * DBU + gh, bb.top * DBU)
        others = [b for b, n, _ in items if n != owner[0]]
        rule = B.r.M1_b if lay == "Metal1" else B.r.Mn_b

        def clash(bx):
            return any(_box_dist(bx, o) < rule - 1e-9 for o in others)
        cands = [tall, wide] if w <= hgt else [wide, tall]
        new = next((c for c in cands if not clash(c)), cands[0])
        B.add(lay, new, owner[0], owner[1])


def _check_nets(B, st, info):
    """Shorts and opens on the compiler's own net tags (Metal1/2 + vias + poly)."""
    by_net = {}
    for lay in ("Metal1", "Metal2"):
        for bx, net, ln in B.shapes.get(lay, []):
            if net:
                by_net.setdefault((lay, net), []).append((bx, ln))
    m1 = {n: db.Region([b for b, _ in v]).merged() for (l, n), v in by_net.items() if l == "Metal1"}
    m2 = {n: db.Region([b for b, _ in v]).merged() for (l, n), v in by_net.items() if l == "Metal2"}
    for layer_sets in (m1, m2):
        nets = sorted(layer_sets)
        for a_i, a in enumerate(nets):
            for b in nets[a_i + 1:]:
                inter = layer_sets[a] & layer_sets[b]
                touch = layer_sets[a].interacting(layer_sets[b])
                if not inter.is_empty() or not touch.is_empty():
                    lines = sorted({ln for (l, n), v in by_net.items() if n in (a, b) for _, ln in v if ln})
                    B.err(lines[-1] if lines else 0, f"nets {a} and {b} short on {('Metal1' if layer_sets is m1 else 'Metal2')}")
    # opens: Metal1 pieces of a net joined through Metal2/vias or gate poly
    for net, reg in m1.items():
        pieces = list(reg.each())
        if len(pieces) <= 1:
            continue
        parent = list(range(len(pieces)))

        def find(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i
        joins = []
        if net in m2:
            for m2p in m2[net].each():
                vias = [bx for bx, n, _ in B.shapes.get("Via1", []) if n == net and m2p.bbox().overlaps(bx)]
                joins.append([i for i, p in enumerate(pieces) if any(db.Region(p).interacting(db.Region(v)).count() for v in vias)])
        polys = db.Region([bx for bx, n, _ in B.shapes.get("GatPoly", [])]).merged()
        for pp in polys.each():
            conts = [bx for bx, n, _ in B.shapes.get("Cont", []) if n == net and pp.bbox().overlaps(bx)]
            if len(conts) > 1:
                joins.append([i for i, p in enumerate(pieces) if any(db.Region(p).interacting(db.Region(c)).count() for c in conts)])
        if net in ("VDD", "VSS"):
            # the rails of one supply are joined outside the cell (by the rows)
            on_rail = [i for i, p in enumerate(pieces)
                       if any(abs(p.bbox().center().y * DBU - y) < 1e-6 or
                              (p.bbox().bottom <= round(y / DBU) <= p.bbox().top)
                              for n2, y in info.get("rails", []) if n2 == net)]
            joins.append(on_rail)
        for grp in joins:
            for a in grp[1:]:
                parent[find(a)] = find(grp[0])
        if len({find(i) for i in range(len(pieces))}) > 1:
            lines = sorted({ln for bx, n, ln in B.shapes["Metal1"] if n == net and ln})
            where = [(round(p.bbox().center().x * DBU, 3), round(p.bbox().center().y * DBU, 3)) for p in pieces]
            B.err(lines[0] if lines else 0, f"net {net} is open: {len(pieces)} unconnected Metal1 pieces near {where}")
    pins = {p.name for p in st.pins}
    for net in m1:
        if net not in pins and net not in SUPPLIES:
            pass  # internal net


def _check_spacing(B, st):
    r = B.r
    for lay, rule, name in (("Metal1", r.M1_b, "M1.b"), ("Metal2", r.Mn_b, "M2.b"),
                            ("GatPoly", r.Gat_b, "Gat.b"), ("Activ", r.Act_b, "Act.b"),
                            ("Cont", r.Cnt_b, "Cnt.b")):
        shapes = B.shapes.get(lay, [])
        if not shapes:
            continue
        reg = db.Region([b for b, _, _ in shapes]).merged()
        bad = reg.space_check(round(rule / DBU), False, db.Metrics.Euclidian)
        w_bad = reg.width_check(round({"Metal1": r.M1_a, "Metal2": r.Mn_a, "GatPoly": r.Gat_a,
                                       "Activ": r.Act_a, "Cont": r.Cnt_a}[lay] / DBU))
        for ep in list(bad.each())[:1] + list(w_bad.each())[:1]:
            c = ep.bbox().center()
            lines = [ln for b, _, ln in shapes if ln and _box_dist(b, ep.bbox()) < rule]
            kind = "spacing" if ep in list(bad.each()) else "width"
            B.err(lines[-1] if lines else 1,
                  f"rule {name if kind == 'spacing' else name.split('.')[0] + '.a'} cannot be met: {lay} {kind} "
                  f"{round(ep.distance() * DBU, 3) if kind == 'spacing' else ''} near ({c.x * DBU:.3f}, {c.y * DBU:.3f})")


def _to_layout(B, name, W, H, info):
    ly = db.Layout()
    ly.dbu = DBU
    top = ly.create_cell(name)
    r = B.r
    for lay, items in B.shapes.items():
        if lay.startswith("_"):
            continue
        li = ly.layer(*r.layer(lay))
        reg = db.Region([b for b, _, _ in items]).merged()
        top.shapes(li).insert(reg)
    top.shapes(ly.layer(*r.layer("prBoundary"))).insert(_b(0, 0, W, H))
    txt = ly.layer(*r.layer("Metal1.text"))
    for pn, p in info["pins"].items():
        x, y = p["label"]
        top.shapes(txt).insert(db.Text(pn, db.Trans(round(x / DBU), round(y / DBU))))
    for net, y in info["rails"]:
        top.shapes(txt).insert(db.Text(net, db.Trans(round(W / 2 / DBU), round(y / DBU))))
    if "vddh_x" in info:
        top.shapes(ly.layer(*r.layer("Metal2.text"))).insert(
            db.Text("VDDH", db.Trans(round(info["vddh_x"] / DBU), round(H / 2 / DBU))))
    return ly


def write_gds(ly: db.Layout, out: Path):
    """Write atomically with a fixed timestamp, so two builds give the same bytes."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.write_context_info = False
    opt.gds2_write_timestamps = False
    fd, tmp = tempfile.mkstemp(prefix=out.name, suffix=".tmp", dir=out.parent)
    os.close(fd)
    try:
        ly.write(tmp, opt)
        os.replace(tmp, out)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


def build(stick_path, out_gds) -> dict:
    ly, info = compile_stick(stick_path)
    write_gds(ly, out_gds)
    return info


def main(argv=None):
    import argparse
    import json
    ap = argparse.ArgumentParser(description="Compile a PALET stick file to GDS")
    ap.add_argument("stick")
    ap.add_argument("-o", "--out", required=True)
    ap.add_argument("--info", help="write the cell's pins/devices as JSON")
    a = ap.parse_args(argv)
    try:
        info = build(a.stick, a.out)
    except StickError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    except (_template._rules.KitError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 3
    if a.info:
        Path(a.info).write_text(json.dumps(info, indent=1, sort_keys=True, default=str))
    return 0


if __name__ == "__main__":
    sys.exit(main())
