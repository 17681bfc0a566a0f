"""KLayout XOR of every palet cell against every kit standard cell (issue 5, item 8).

No palet cell may equal a kit cell.  Compared layers: Activ, GatPoly, Metal1 (drawing
purpose, numbers from sg13g2.lyp), each flattened and merged, so that how a layout cuts
its polygons does not matter.  The kit GDS is read at run time from $PDK_ROOT; nothing of
it is copied.

Equality is tested in all 8 orientations (R0, R90, R180, R270, M0, M45, M90, M135) of the
kit cell.  Alignment: each cell is moved so that the lower-left corner of the bounding box
of its three compared layers sits at the origin.  Two layouts that are equal up to an
orientation and a translation have equal compared-layer bounding boxes after that
move, so this frame finds equality wherever either cell puts its origin or its
boundary.  Hence:

- equal bbox size (after orientation): full XOR of the three layers; the pair is equal
  when all three XORs are empty.
- different bbox size: the cells cannot be equal in that orientation (an equal shape set
  has an equal bbox); no XOR is run for it, and it is counted as 'size differs'.

Besides that frame, a pair whose cell boundaries have the same size (palet prBoundary
189/0, kit MACRO SIZE from the kit LEF) is also XORed aligned on the boundary's
lower-left corner, in the 4 orientations that keep a boundary in place (R0, R180, M0,
M90), and the smallest XOR area found is reported as the nearest pair.

`python -m palet.xor [GDS ...]` (default: build/gds/palet_*.gds) prints the counts and
exits 1 if any palet cell equals a kit cell.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import rules as _rules

LAYERS = ("Activ", "GatPoly", "Metal1")
ORIENTS = {
    "R0": db.Trans.R0, "R90": db.Trans.R90, "R180": db.Trans.R180, "R270": db.Trans.R270,
    "M0": db.Trans.M0, "M45": db.Trans.M45, "M90": db.Trans.M90, "M135": db.Trans.M135,
}
BOUNDARY_ORIENTS = ("R0", "R180", "M0", "M90")


def kit_gds() -> Path:
    return _rules.pdk_dir() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


@dataclass
class Shape:
    """One cell's compared layers, merged, in database units of 1 nm."""
    name: str
    source: str
    regions: dict                    # layer name -> db.Region
    boundary: db.Box | None = None   # cell boundary, if known

    def transformed(self, orient: str) -> dict:
        t = db.Trans(ORIENTS[orient])
        regs = {k: r.transformed(t) for k, r in self.regions.items()}
        bb = db.Box()
        for r in regs.values():
            bb += r.bbox()
        shift = db.Trans(db.Vector(-bb.left, -bb.bottom))
        return {k: r.transformed(shift) for k, r in regs.items()}, bb.width(), bb.height()

    def bbox(self) -> db.Box:
        bb = db.Box()
        for r in self.regions.values():
            bb += r.bbox()
        return bb


def _layer_numbers() -> dict:
    r = _rules.load()
    return {name: r.layer(name) for name in LAYERS}


def read_cells(gds: Path, names=None, prefix: str | None = None) -> list[Shape]:
    """Every top-level-usable cell of `gds` (or those named), as Shapes."""
    if not Path(gds).is_file():
        raise FileNotFoundError(f"{gds}: no such GDS file")
    ly = db.Layout()
    ly.read(str(gds))
    if ly.dbu != 0.001:
        raise ValueError(f"{gds}: database unit {ly.dbu} um, expected 0.001")
    nums = _layer_numbers()
    idx = {k: ly.find_layer(*v) for k, v in nums.items()}
    bnd = ly.find_layer(189, 0)
    out = []
    wanted = None if names is None else set(names)
    for cell in ly.each_cell():
        if wanted is not None and cell.name not in wanted:
            continue
        if prefix is not None and not cell.name.startswith(prefix):
            continue
        regs = {}
        for k, li in idx.items():
            reg = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
            regs[k] = reg.merged()
        b = None
        if bnd is not None:
            bb = cell.bbox_per_layer(bnd)
            b = None if bb.empty() else bb
        out.append(Shape(cell.name, str(gds), regs, b))
    if wanted is not None:
        missing = wanted - {s.name for s in out}
        if missing:
            raise ValueError(f"{gds}: no cell(s) {', '.join(sorted(missing))}")
    return out


def read_kit() -> list[Shape]:
    """Every kit standard cell with its boundary from the kit LEF MACRO SIZE."""
    from .harness import _kit_sizes
    sizes = _kit_sizes()
    cells = [c for c in read_cells(kit_gds()) if not all(r.is_empty() for r in c.regions.values())]
    for c in cells:
        if c.boundary is None and c.name in sizes:
            w, h = sizes[c.name]
            c.boundary = db.Box(0, 0, round(w * 1000), round(h * 1000))
    return cells


def _equal(a: dict, b: dict) -> tuple[bool, int]:
    """All layers equal? and the total XOR area (nm^2)."""
    area = 0
    for k in LAYERS:
        area += (a[k] ^ b[k]).area()
    return area == 0, area


def _boundary_frame(s: Shape, orient: str) -> tuple[dict, int, int]:
    t = db.Trans(ORIENTS[orient])
    b = s.boundary.transformed(t)
    shift = db.Trans(db.Vector(-b.left, -b.bottom))
    return {k: r.transformed(t).transformed(shift) for k, r in s.regions.items()}, b.width(), b.height()


@dataclass
class Report:
    pairs: int = 0                   # palet x kit pairs
    compared: int = 0                # pair x orientation combinations
    size_differs: int = 0            # of those, bbox size differs: cannot be equal
    full_xor: int = 0                # of those, same bbox size: full XOR run
    boundary_xor: int = 0            # XORs aligned on equal-size cell boundaries
    matches: list = field(default_factory=list)   # (palet, kit, orient, frame)
    nearest: tuple | None = None     # (xor area um2, palet, kit, orient) among boundary XORs

    def text(self) -> str:
        lines = [f"xor: {self.pairs} palet x kit pairs, {self.compared} pair-orientations on "
                 f"{'/'.join(LAYERS)}: {self.size_differs} differ in bbox size, "
                 f"{self.full_xor} full XORs (bbox frame), {self.boundary_xor} full XORs "
                 f"(boundary frame)"]
        if self.nearest:
            a, p, k, o = self.nearest
            lines.append(f"xor: nearest pair by boundary frame: {p} vs {k} ({o}), XOR area {a:.3f} um2")
        for p, k, o, f in self.matches:
            lines.append(f"xor: EQUAL: {p} equals kit cell {k} in orientation {o} ({f} frame)")
        lines.append(f"xor: {len(self.matches)} palet cell(s) equal to a kit cell")
        return "\n".join(lines)


def compare(palet: list[Shape], kit: list[Shape]) -> Report:
    rep = Report()
    # kit cells in every orientation, computed once
    kit_frames = {k.name: {o: k.transformed(o) for o in ORIENTS} for k in kit}
    for p in palet:
        pr, pw, ph = p.transformed("R0")
        pframe = _boundary_frame(p, "R0") if p.boundary is not None else None
        for k in kit:
            rep.pairs += 1
            for o in ORIENTS:
                rep.compared += 1
                kr, kw, kh = kit_frames[k.name][o]
                if (kw, kh) != (pw, ph):
                    rep.size_differs += 1
                    continue
                rep.full_xor += 1
                eq, _ = _equal(pr, kr)
                if eq:
                    rep.matches.append((p.name, k.name, o, "bbox"))
            if pframe is None or k.boundary is None:
                continue
            for o in BOUNDARY_ORIENTS:
                kb, kw, kh = _boundary_frame(k, o)
                if (kw, kh) != pframe[1:]:
                    continue
                rep.boundary_xor += 1
                eq, area = _equal(pframe[0], kb)
                if eq and not any(m[:3] == (p.name, k.name, o) for m in rep.matches):
                    rep.matches.append((p.name, k.name, o, "boundary"))
                a = area / 1e6
                if rep.nearest is None or a < rep.nearest[0]:
                    rep.nearest = (a, p.name, k.name, o)
    return rep


def palet_gds_files(gds_dir: Path) -> list[Path]:
    files = sorted(Path(gds_dir).glob("palet_*.gds"))
    if not files:
        raise FileNotFoundError(f"{gds_dir}: no palet_*.gds (run `make` first)")
    return files


def read_palet(files) -> list[Shape]:
    out = []
    for f in files:
        out += read_cells(f, names=[Path(f).stem])
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", nargs="*", help="palet GDS files (default build/gds/palet_*.gds)")
    a = ap.parse_args(argv)
    from .harness import BUILD
    files = [Path(g) for g in a.gds] or palet_gds_files(BUILD / "gds")
    rep = compare(read_palet(files), read_kit())
    print(rep.text())
    return 1 if rep.matches else 0


if __name__ == "__main__":
    sys.exit(main())
