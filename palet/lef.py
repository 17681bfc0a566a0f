"""LEF views written from the built geometry, and the LEF pin-access checker.

    python -m palet.lef write OUT.lef [CELLS]     # from build/gds + build/info
    python -m palet.lef check LEF [--gds-dir D]   # access points on the track grid

The writer takes pin shapes from the GDS (Metal1 pin purpose + label), OBS from
every other Metal1 and all Metal2; it never retypes a coordinate.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import template as _template

DBU = 0.001
SINGLE_SITE = "CoreSite"          # the kit's site; PALET single-height cells use it as is
DOUBLE_SITE = "PaletDoubleSite"   # 0.48 x 7.56, VSS on both outer rails


def _f(v):
    return f"{v:.3f}"


def _decompose(region: db.Region):
    out = []
    for poly in region.merged().each():
        for part in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            b = part.bbox()
            out.append((b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU))
    return out


def _macro_class(info):
    kind = info.get("kind", "logic")
    name = info["name"]
    if kind == "tap":
        return "CORE WELLTAP"
    if kind == "fill" or name.startswith("palet_decap"):
        return "CORE SPACER"
    if name.startswith("palet_tiehi"):
        return "CORE TIEHIGH"
    if name.startswith("palet_tielo"):
        return "CORE TIELOW"
    return "CORE"


def macro_text(gds: Path, info: dict) -> str:
    t = _template.load()
    r = t.r
    ly = db.Layout()
    ly.read(str(gds))
    name = info["name"]
    c = ly.cell(name)
    m1 = db.Region(c.begin_shapes_rec(ly.layer(*r.layer("Metal1"))))
    m1pin = db.Region(c.begin_shapes_rec(ly.layer(*r.layer("Metal1.pin")))).merged()
    m2 = db.Region(c.begin_shapes_rec(ly.layer(*r.layer("Metal2"))))
    labels = []
    for it in c.begin_shapes_rec(ly.layer(*r.layer("Metal1.text"))):
        if it.shape().is_text():
            d = it.trans() * it.shape().text.trans.disp
            labels.append((it.shape().text.string, db.Point(d.x, d.y)))
    pins = {}
    m1 = m1.merged()
    for poly in m1.interacting(m1pin).each():   # a pin is all Metal1 of its net in the cell
        names = {n for n, p in labels if poly.inside(p)}
        if len(names) != 1:
            raise ValueError(f"{gds}: a Metal1 pin shape of {name} carries labels {sorted(names)}")
        pins.setdefault(names.pop(), db.Region()).insert(poly)
    W, H = info["width"], info["height"]
    lines = [f"MACRO {name}", f"  CLASS {_macro_class(info)} ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {name} 0 0 ;", f"  SIZE {_f(W)} BY {_f(H)} ;", "  SYMMETRY X Y ;",
             f"  SITE {DOUBLE_SITE if info.get('double') else SINGLE_SITE} ;"]
    # Metal2 pins (VDDH on double-height cells): the labelled Metal2 pin shapes
    m2pin = db.Region(c.begin_shapes_rec(ly.layer(*r.layer("Metal2.pin")))).merged()
    pins2 = {}
    for it in c.begin_shapes_rec(ly.layer(*r.layer("Metal2.text"))):
        if it.shape().is_text():
            d = it.trans() * it.shape().text.trans.disp
            for poly in m2pin.each():
                if poly.inside(db.Point(d.x, d.y)):
                    pins2.setdefault(it.shape().text.string, db.Region()).insert(poly)
    m2 = m2 - m2pin
    # a signal pin is also the Metal2 of its net that a Via1 joins to the pin's Metal1
    # (e.g. palet_fstspcdet_1's CLK and D buses): a router may land a Via2 on it, and a
    # wire of the same net may cross it (as OBS, both were shorts)
    v1 = db.Region(c.begin_shapes_rec(ly.layer(*r.layer("Via1"))))
    m2 = m2.merged()
    for pn in sorted(pins):
        if pn in ("VDD", "VSS", "VDDH"):
            continue
        grow = m2.interacting(v1.interacting(pins[pn]))
        while True:     # Metal2 -> Via1 -> Metal1 of the same pin -> Metal2 ...
            more = m2.interacting(v1.interacting(m1.interacting(grow) & pins[pn]))
            if (more - grow).is_empty():
                break
            grow = grow + more
        if not grow.is_empty():
            pins2.setdefault(pn, db.Region()).insert(grow)
            m2 = m2 - grow
    order = sorted(set(pins) | set(pins2), key=lambda n: (n in ("VDD", "VSS", "VDDH"), n))
    for pn in order:
        if pn in ("VDD", "VDDH"):
            use, direction = "POWER", "INOUT"
        elif pn == "VSS":
            use, direction = "GROUND", "INOUT"
        else:
            use = "SIGNAL"
            direction = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}[info["pins"][pn]["direction"]]
        lines += [f"  PIN {pn}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT"]
        for layer, shapes in (("Metal1", pins), ("Metal2", pins2)):
            if pn in shapes:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        RECT {_f(a)} {_f(b)} {_f(cc)} {_f(d)} ;" for a, b, cc, d in _decompose(shapes[pn])]
        lines += ["    END", f"  END {pn}"]
    obs1 = m1.not_interacting(m1pin)
    if not obs1.is_empty() or not m2.is_empty():
        lines.append("  OBS")
        if not obs1.is_empty():
            lines.append("    LAYER Metal1 ;")
            lines += [f"      RECT {_f(a)} {_f(b)} {_f(cc)} {_f(d)} ;" for a, b, cc, d in _decompose(obs1)]
        if not m2.is_empty():
            lines.append("    LAYER Metal2 ;")
            lines += [f"      RECT {_f(a)} {_f(b)} {_f(cc)} {_f(d)} ;" for a, b, cc, d in _decompose(m2)]
        lines.append("  END")
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def lef_text(entries: list[tuple[Path, dict]]) -> str:
    t = _template.load()
    head = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
            f"SITE {SINGLE_SITE}", "  CLASS CORE ;", "  SYMMETRY Y ;",
            f"  SIZE {_f(t.site_w)} BY {_f(t.row_h)} ;", f"END {SINGLE_SITE}", "",
            f"SITE {DOUBLE_SITE}", "  CLASS CORE ;", "  SYMMETRY Y ;",
            f"  SIZE {_f(t.site_w)} BY {_f(t.dh_h)} ;", f"END {DOUBLE_SITE}", ""]
    body = [macro_text(g, i) for g, i in entries]
    return "\n".join(head) + "\n".join(body) + "\nEND LIBRARY\n"


# ------------------------------------------------------------------ checker

@dataclass
class Macro:
    name: str
    size: tuple = (0.0, 0.0)
    pins: dict = field(default_factory=dict)     # name -> {"use":..., "rects": [(layer, x0,y0,x1,y1)], "line": n}
    obs: list = field(default_factory=list)      # (layer, x0, y0, x1, y1)
    line: int = 0


def parse_lef(path: Path) -> dict:
    macros = {}
    cur = pin = None
    layer = None
    in_obs = False
    for ln, raw in enumerate(Path(path).read_text().splitlines(), 1):
        s = raw.strip()
        if m := re.match(r"MACRO\s+(\S+)", s):
            cur = Macro(m.group(1), line=ln)
            macros[cur.name] = cur
        elif cur is None:
            continue
        elif m := re.match(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", s):
            cur.size = (float(m.group(1)), float(m.group(2)))
        elif m := re.match(r"PIN\s+(\S+)", s):
            pin = cur.pins.setdefault(m.group(1), {"use": "SIGNAL", "rects": [], "line": ln})
        elif m := re.match(r"USE\s+(\S+)", s):
            if pin is not None:
                pin["use"] = m.group(1)
        elif m := re.match(r"LAYER\s+(\S+)", s):
            layer = m.group(1)
        elif m := re.match(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", s):
            rect = (layer,) + tuple(float(v) for v in m.groups())
            (cur.obs if in_obs else pin["rects"]).append(rect)
        elif s == "OBS":
            in_obs, pin = True, None
        elif s.startswith("END ") and cur and s.split()[1] == cur.name:
            cur, pin, in_obs = None, None, False
    return macros


def access_points(macro: Macro, t=None) -> dict:
    """Per signal pin: grid points (x on Metal2 tracks, y on Metal1 tracks) where a
    Via1 lands inside the pin's Metal1, its Metal2 pad lies inside the cell, and
    neither landing comes closer than the spacing rule to an obstruction."""
    t = t or _template.load()
    r = t.r
    W, H = macro.size
    obs1 = db.Region([_box(x0, y0, x1, y1) for l, x0, y0, x1, y1 in macro.obs if l == "Metal1"])
    obs2 = db.Region([_box(x0, y0, x1, y1) for l, x0, y0, x1, y1 in macro.obs if l == "Metal2"])
    out = {}
    for pn, p in macro.pins.items():
        if p["use"] != "SIGNAL":
            continue
        shape = db.Region([_box(x0, y0, x1, y1) for l, x0, y0, x1, y1 in p["rects"] if l == "Metal1"]).merged()
        others = obs1 + db.Region([_box(x0, y0, x1, y1) for q, pp in macro.pins.items() if q != pn
                                   for l, x0, y0, x1, y1 in pp["rects"] if l == "Metal1"])
        pts = []
        for x in t.m2_tracks_x(W):
            for y in t.m1_tracks_y(H):
                m2h_x, m2h_y = r.V1_a / 2 + r.Vn_c, r.V1_a / 2 + r.Vn_c1
                m2pad = _box(x - m2h_x, y - m2h_y, x + m2h_x, y + m2h_y)
                if x - m2h_x < 0 or x + m2h_x > W or y - m2h_y < 0 or y + m2h_y > H:
                    continue
                if _near(obs2, m2pad, r.Mn_b):
                    continue
                for land in (_box(x - t.via_pad_x, y - t.via_pad_y, x + t.via_pad_x, y + t.via_pad_y),
                             _box(x - t.via_pad_y, y - t.via_pad_x, x + t.via_pad_y, y + t.via_pad_x)):
                    if (db.Region(land) - shape).is_empty() and not _near(others, land, r.M1_b):
                        pts.append((x, y))
                        break
        out[pn] = pts
    return out


def _near(region: db.Region, box: db.Box, space: float) -> bool:
    """Is any shape of `region` closer than `space` (Euclidean, as the DRC measures) to `box`?"""
    lim = space / DBU
    for p in region.each():
        b = p.bbox()
        dx = max(0, max(b.left, box.left) - min(b.right, box.right))
        dy = max(0, max(b.bottom, box.bottom) - min(b.top, box.top))
        if (dx * dx + dy * dy) ** 0.5 < lim - 1e-6:
            return True
    return False


def _box(x0, y0, x1, y1):
    return db.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU))


def check_lef(path: Path, gds_dir: Path | None = None, minimum: int = 2) -> list[str]:
    """Problems found: fewer than `minimum` access points, a pin outside the cell, and
    (with gds_dir) a LEF pin rectangle not covered by the cell's Metal1 pin shapes."""
    t = _template.load()
    problems = []
    macros = parse_lef(path)
    if not macros:
        return [f"{path}: no MACRO"]
    for name, m in macros.items():
        W, H = m.size
        for pn, p in m.pins.items():
            if not p["rects"]:
                problems.append(f"{path}:{p['line']}: {name}/{pn} has no shape")
            for l, x0, y0, x1, y1 in p["rects"]:
                if p["use"] == "SIGNAL" and (x0 < 0 or y0 < 0 or x1 > W or y1 > H):
                    problems.append(f"{path}:{p['line']}: {name}/{pn} rectangle outside the cell")
        for pn, pts in access_points(m, t).items():
            if len(pts) < minimum:
                problems.append(f"{path}:{m.pins[pn]['line']}: {name}/{pn} has {len(pts)} access point(s) on the "
                                f"track grid (Metal2 x = k*{t.m2_pitch}, Metal1 y = j*{t.m1_pitch}); need {minimum}")
        if gds_dir is not None:
            gds = Path(gds_dir) / f"{name}.gds"
            if not gds.exists():
                problems.append(f"{path}:{m.line}: {name}: no GDS {gds} to compare with")
                continue
            ly = db.Layout()
            ly.read(str(gds))
            c = ly.cell(name)
            pinreg = db.Region(c.begin_shapes_rec(ly.layer(*t.r.layer("Metal1.pin")))).merged()
            pinreg = db.Region(c.begin_shapes_rec(ly.layer(*t.r.layer("Metal1")))).merged().interacting(pinreg)
            for pn, p in m.pins.items():
                lefreg = db.Region([_box(x0, y0, x1, y1) for l, x0, y0, x1, y1 in p["rects"] if l == "Metal1"])
                if not (lefreg - pinreg).is_empty():
                    problems.append(f"{path}:{p['line']}: {name}/{pn} is off its shape in {gds.name}")
    return problems


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    w = sub.add_parser("write")
    w.add_argument("out")
    w.add_argument("cells", nargs="*")
    c = sub.add_parser("check")
    c.add_argument("lef")
    c.add_argument("--gds-dir")
    a = ap.parse_args(argv)
    root = Path(__file__).resolve().parent.parent
    if a.cmd == "write":
        from . import harness
        cells = a.cells or harness.stick_cells()
        entries = [(harness.gds_path(cn), harness.load_info(cn)) for cn in cells]
        text = lef_text(entries)
        out = Path(a.out)
        tmp = out.with_suffix(".tmp")
        tmp.write_text(text)
        tmp.replace(out)
        print(f"wrote {out} ({len(cells)} macros)")
        return 0
    problems = check_lef(Path(a.lef), Path(a.gds_dir) if a.gds_dir else None)
    for p in problems:
        print(p)
    if not problems:
        n = len(parse_lef(Path(a.lef)))
        print(f"{a.lef}: {n} macros, every signal pin has at least 2 access points")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
