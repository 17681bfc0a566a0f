"""Build every cell from source and sign it off: DRC, LVS, abutment.

    python -m palet.harness build            # compile sticks + netlists + LEF
    python -m palet.harness signoff [CELLS]  # DRC/LVS/abutment, parallel up to nproc

Outputs go under build/ (never committed); a one-line-per-cell summary is
written to build/signoff/summary.txt and printed.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
import sys
import time
from pathlib import Path

import klayout.db as db

from . import netlist, sticks
from . import template as _template
from . import ncores

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CELLS_DIR = ROOT / "cells"
TAP = "palet_tap"
KIT_NEIGHBOUR = "sg13g2_inv_1"   # a kit cell read at run time, only to check abutment


def stick_cells() -> list[str]:
    """Every cell with a stick file, in a stable order."""
    return sorted(p.name for p in CELLS_DIR.iterdir() if (p / f"{p.name}.stick").exists())


def gds_path(cell):
    return BUILD / "gds" / f"{cell}.gds"


def info_path(cell):
    return BUILD / "info" / f"{cell}.json"


def build_cell(cell: str) -> dict:
    info = sticks.build(CELLS_DIR / cell / f"{cell}.stick", gds_path(cell))
    info_path(cell).parent.mkdir(parents=True, exist_ok=True)
    info_path(cell).write_text(json.dumps(info, indent=1, sort_keys=True, default=str))
    (BUILD / "net").mkdir(parents=True, exist_ok=True)
    netlist.write_cdl(cell, BUILD / "net" / f"{cell}.cdl")
    netlist.write_spice(cell, BUILD / "net" / f"{cell}.spice")
    return info


def load_info(cell) -> dict:
    return json.loads(info_path(cell).read_text())


# ------------------------------------------------------------------ contexts

def _kit_gds() -> Path:
    return _template._rules.pdk_dir() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def _import_cell(target: db.Layout, src_file: Path, name: str) -> db.Cell:
    """Copy cell `name` (and its children) from a GDS into `target`; returns the new cell."""
    if target.has_cell(name):
        return target.cell(name)
    src = db.Layout()
    src.read(str(src_file))
    sc = src.cell(name)
    if sc is None:
        raise RuntimeError(f"{src_file}: no cell {name}")
    new = target.create_cell(name)
    new.copy_tree(sc)
    return new


def _place(top, cell, x, y=0.0, mirror_x=False, mirror_y=False):
    """Place `cell` with its lower-left boundary corner at (x, y) for every orientation."""
    bb = _boundary(cell)
    dx, dy = round(x * 1000), round(y * 1000)
    if mirror_x and mirror_y:
        tr = db.Trans(db.Trans.R180, db.Vector(dx + bb.right, dy + bb.top))
    elif mirror_x:   # flipped left-right
        tr = db.Trans(db.Trans.M90, db.Vector(dx + bb.right, dy - bb.bottom))
    elif mirror_y:   # flipped upside down (row above sharing the rail)
        tr = db.Trans(db.Trans.M0, db.Vector(dx - bb.left, dy + bb.top))
    else:
        tr = db.Trans(db.Vector(dx - bb.left, dy - bb.bottom))
    top.insert(db.CellInstArray(cell.cell_index(), tr))
    return bb.width() / 1000


def _boundary(cell) -> db.Box:
    ly = cell.layout()
    li = ly.find_layer(189, 0)
    if li is not None:
        b = cell.bbox_per_layer(li)
        if not b.empty():
            return b
    # kit cells carry no prBoundary: their size is the MACRO SIZE in the kit LEF
    w, h = _kit_sizes()[cell.name]
    return db.Box(0, 0, round(w * 1000), round(h * 1000))


def _kit_sizes() -> dict:
    import re
    text = (_template._rules.pdk_dir() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef").read_text()
    return {m.group(1): (float(m.group(2)), float(m.group(3))) for m in
            re.finditer(r"MACRO\s+(\S+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)}


def is_double(cell: str) -> bool:
    return bool(load_info(cell).get("double"))


def _stack(top, cell, x, y):
    """A single-height cell in a double-height slot: once upright, once mirrored above."""
    t = _template.load()
    _place(top, cell, x, y)
    return _place(top, cell, x, y + t.row_h, mirror_y=True)


def context_gds(cell: str) -> tuple[Path, str]:
    """The cell between tap cells (the tap alone for the tap), flattened.  A
    double-height cell gets a stack of two taps (upright + mirrored) on each side."""
    name = f"{cell}__ctx"
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    c = _import_cell(ly, gds_path(cell), cell)
    if cell == TAP:
        _place(top, c, 0)
    else:
        tap = _import_cell(ly, gds_path(TAP), TAP)
        put = _stack if is_double(cell) else (lambda tp, cc, x, y: _place(tp, cc, x, y))
        x = put(top, tap, 0, 0.0)
        x += _place(top, c, x)
        put(top, tap, x, 0.0)
    top.flatten(-1, True)
    out = BUILD / "ctx" / f"{name}.gds"
    sticks.write_gds(_only(ly, top), out)
    return out, name


def abutment_gds(cell: str) -> tuple[Path, str]:
    """Single height: two rows sharing the VDD rail (second row mirrored in Y); in
    each row kit cell | cell | tap | cell | cell mirrored in X | tap | cell | kit cell.
    Double height: the same sequence in a double-height slot (single-height cells
    stacked), between a mirrored single-height row below and an upright one above,
    each of kit cell | tap | palet cells | tap | kit cell; beside it the cell above a
    copy of itself mirrored in Y (bottom to bottom, as in a flow's MX double row)."""
    name = f"{cell}__abut"
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    c = _import_cell(ly, gds_path(cell), cell)
    tap = _import_cell(ly, gds_path(TAP), TAP)
    kit = _import_cell(ly, _kit_gds(), KIT_NEIGHBOUR)
    t = _template.load()
    seq = [(kit, False), (c, False), (tap, False), (c, False), (c, True), (tap, False), (c, False), (kit, False)]
    if not is_double(cell):
        for flip in (False, True):
            y = t.row_h if flip else 0.0
            x = 0.0
            for cc, mx in seq:
                x += _place(top, cc, x, y, mirror_x=mx, mirror_y=flip)
    else:
        y0 = t.row_h                      # the slot: VSS at 3.78, VDD at 7.56, VSS at 11.34
        x = 0.0
        for cc, mx in seq:
            if cc is c:
                x += _place(top, cc, x, y0, mirror_x=mx)
            else:
                x += _stack(top, cc, x, y0)
        width = x
        others = [_import_cell(ly, gds_path(n), n) for n in ("palet_inv_1", "palet_buf_1", "palet_tiehi")
                  if gds_path(n).exists()]
        for y, flip in ((0.0, True), (y0 + t.dh_h, False)):
            x = 0.0
            row = [kit, tap] + others + [tap] + others + [kit]
            for cc in row:
                x += _place(top, cc, x, y, mirror_y=flip)
            width = max(width, x)
        # to the right: the cell upright in the slot above a copy mirrored in Y (double
        # rows alternate R0 / MX in a flow, so two cells meet bottom to bottom), taps beside
        x0 = (int(width / t.site_w) + 10) * t.site_w     # NW.b1 from the slot's last NWell
        for y, flip in ((y0, False), (y0 - t.dh_h, True)):
            x = x0 + _stack(top, tap, x0, y)
            x += _place(top, c, x, y, mirror_y=flip)
            _stack(top, tap, x, y)
            fill = _import_cell(ly, gds_path("palet_fill_1"), "palet_fill_1") if gds_path("palet_fill_1").exists() else None
            while fill is not None and x + 0.48 <= width + 1e-9 and False:
                x += _place(top, fill, x, y, mirror_y=flip)
    out = BUILD / "abut" / f"{name}.gds"
    sticks.write_gds(_only(ly, top), out)
    return out, name


def tap_pitch() -> float:
    """Largest run of tapless cells between two taps (docs/template.md: LU.a / LU.b)."""
    t = _template.load()
    lu = min(t.r.LU_a, t.r.LU_b)
    return int((2 * lu - 2 * t.site_w) // t.site_w) * t.site_w


def library_array_gds(cells: list[str]) -> tuple[Path, str]:
    """All cells side by side between taps: single-height cells in two rows sharing
    VDD, double-height cells in a double-height slot above them (sharing VSS)."""
    name = "palet_lib__abut"
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    t = _template.load()
    tap = _import_cell(ly, gds_path(TAP), TAP)
    singles = [c for c in cells if not is_double(c)]
    doubles = [c for c in cells if is_double(c)]
    pitch = tap_pitch()
    for flip in (False, True):
        y = t.row_h if flip else 0.0
        x = last = _place(top, tap, 0.0, y, mirror_y=flip)
        for cell in singles:
            c = _import_cell(ly, gds_path(cell), cell)
            if x + _boundary(c).width() / 1000 - last > pitch:     # the template's tap distance
                x += _place(top, tap, x, y, mirror_y=flip)
                last = x
            x += _place(top, c, x, y, mirror_y=flip)
        _place(top, tap, x, y, mirror_y=flip)
    if doubles:
        y = 2 * t.row_h
        x = last = _stack(top, tap, 0.0, y)
        for cell in doubles:
            c = _import_cell(ly, gds_path(cell), cell)
            # a 1.2 V block's well only joins the rows' well on its left: a tap there
            if x + _boundary(c).width() / 1000 - last > pitch or load_info(cell).get("lv_well"):
                x += _stack(top, tap, x, y)
                last = x
            x += _place(top, c, x, y)
        _stack(top, tap, x, y)
    out = BUILD / "abut" / f"{name}.gds"
    sticks.write_gds(_only(ly, top), out)
    return out, name


def _only(ly, top):
    """Drop cells not under `top` (left over from imports)."""
    keep = set(top.called_cells()) | {top.cell_index()}
    for ci in [c.cell_index() for c in ly.each_cell() if c.cell_index() not in keep]:
        ly.delete_cell(ci)
    return ly


def context_cdl(cell: str, name: str) -> Path:
    text = (BUILD / "net" / f"{cell}.cdl").read_text()
    text = text.replace(f".SUBCKT {cell} ", f".SUBCKT {name} ").replace(f".ENDS {cell}", f".ENDS {name}")
    out = BUILD / "ctx" / f"{name}.cdl"
    out.write_text(text)
    return out


def rails_only_check(gds: Path, top: str) -> tuple[bool, str]:
    """LVS stand-in for cells without devices (tap, fill, ties), where the kit LVS
    has no circuit to compare.  Metal1 and Metal2 joined through Via1 form nets;
    every net must carry exactly one label name (VDD, VSS or VDDH), no label may sit
    on two different names' metal (a short), and only the rails of one supply may
    be split (they are joined by the rows outside the cell)."""
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    r = _template.load().r
    layers = {"Metal1": "Metal1.text", "Metal2": "Metal2.text"}
    pieces = []          # (layer, polygon)
    for lay in layers:
        pieces += [(lay, p) for p in db.Region(c.begin_shapes_rec(ly.layer(*r.layer(lay)))).merged().each()]
    parent = list(range(len(pieces)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    vias = db.Region(c.begin_shapes_rec(ly.layer(*r.layer("Via1"))))
    for v in vias.each():
        hit = [i for i, (lay, p) in enumerate(pieces) if not db.Region(p).interacting(db.Region(v)).is_empty()]
        for h in hit[1:]:
            parent[find(h)] = find(hit[0])
    names = {}
    for lay, tl in layers.items():
        for it in c.begin_shapes_rec(ly.layer(*r.layer(tl))):
            if not it.shape().is_text():
                continue
            d = it.trans() * it.shape().text.trans.disp
            hit = [i for i, (l2, p) in enumerate(pieces) if l2 == lay and p.inside(db.Point(d.x, d.y))]
            if len(hit) != 1:
                return False, f"rails check {top}: label {it.shape().text.string} is not on {lay}"
            names.setdefault(find(hit[0]), set()).add(it.shape().text.string)
    comps = {find(i) for i in range(len(pieces))}
    for comp in comps:
        got = names.get(comp, set())
        if len(got) != 1:
            return False, (f"rails check {top}: a net carries labels {sorted(got)}"
                           + (" (a short)" if len(got) > 1 else " (unlabelled metal)"))
    per_name = {}
    for comp, got in names.items():
        per_name.setdefault(next(iter(got)), set()).add(comp)
    for name, cs in per_name.items():
        if len(cs) > 1 and name not in ("VDD", "VSS"):
            return False, f"rails check {top}: {name} is split in {len(cs)} pieces (an open)"
    if not {"VDD", "VSS"} <= set(per_name):
        return False, f"rails check {top}: no VDD or VSS rail"
    return True, (f"rails check {top}: nets {', '.join(sorted(per_name))} separate and each whole "
                  f"(no devices to compare)")


# ------------------------------------------------------------------ sign-off jobs

def _job(cell: str, step: str, gds: Path, top: str) -> tuple[str, str, bool, str]:
    """One LVS step on a layout made beforehand (jobs never write shared files)."""
    from . import signoff
    try:
        if step != "lvs":
            raise ValueError(f"{step}: DRC steps run on sheets (_sheet_job)")
        if not load_info(cell)["devices"]:
            ok, msg = rails_only_check(gds, top)
            return cell, step, ok, msg
        cdl = BUILD / "ctx" / f"{top}.cdl"
        r = signoff.run_lvs(gds, cdl, top, BUILD / "signoff" / cell / "lvs")
        return cell, step, r.match, r.summary()
    except Exception as e:  # a tool that cannot run fails the step, never passes it
        return cell, step, False, f"error: {e}"


def _sheet_job(n: int, entries: list) -> list[tuple[str, str, bool, str]]:
    """The DRC and abutment layouts of several cells on one sheet (signoff.run_drc_sheet)."""
    from . import signoff
    try:
        res = signoff.run_drc_sheet(entries, f"palet_sheet{n}", BUILD / "signoff" / "sheets" / f"sheet{n}",
                                     threads=1)   # the sheets themselves run in parallel
    except Exception as e:  # a tool that cannot run fails every step on the sheet
        return [(e_.key[0], e_.key[1], False, f"error: {e}") for e_ in entries]
    return [(k[0], k[1], r.clean, r.summary() + f" [on sheet {n}]") for k, r in res.items()]


def signoff_cells(cells: list[str], jobs: int | None = None, steps=("drc", "lvs", "abut")) -> dict:
    """Every step of every cell.  LVS runs per cell; the DRC of the contexts and of
    the abutment arrays runs on sheets (signoff.run_drc_sheet), as many as there are
    workers, so the kit deck's fixed cost is paid once per worker, not once per layout."""
    from . import signoff
    work = [(c, s) for c in cells for s in steps]
    jobs = jobs or ncores()
    results = {}
    t0 = time.time()
    layouts = {}
    for c in cells:                       # build every context once, before any job runs
        try:
            ctx = context_gds(c)
            context_cdl(c, ctx[1])
            layouts[(c, "drc")] = layouts[(c, "lvs")] = ctx
            layouts[(c, "abut")] = abutment_gds(c)
        except Exception as e:
            for st in steps:
                layouts[(c, st)] = (None, f"error building the layout: {e}")
    drc_keys = [k for k in work if k[1] in ("drc", "abut") and layouts[k][0] is not None]
    # sheets balanced by GDS size (a stand-in for the deck's work), largest first
    drc_keys.sort(key=lambda k: -layouts[k][0].stat().st_size)
    n_sheets = max(1, min(jobs, len(drc_keys) // 4)) if drc_keys else 0
    sheets = [[] for _ in range(n_sheets)]
    load = [0] * n_sheets
    for k in drc_keys:
        i = load.index(min(load))
        gds, top = layouts[k]
        sheets[i].append(signoff.SheetEntry(k, gds, top))
        load[i] += gds.stat().st_size
    n_lvs = sum(1 for k in work if k[1] == "lvs")
    print(f"sign-off: {len(work)} steps on {len(cells)} cells, {jobs} in parallel "
          f"({len(drc_keys)} DRC layouts on {n_sheets} sheets, {n_lvs} LVS)", flush=True)
    with cf.ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = {}
        for n, entries in enumerate(sheets):
            futs[ex.submit(_sheet_job, n, entries)] = [e.key for e in entries]
        for c, st in work:
            gds, top = layouts[(c, st)]
            if gds is None:
                results[(c, st)] = (False, top)
                print(f"{c} {st}: FAIL\n    {top}", flush=True)
                continue
            if st == "lvs":
                futs[ex.submit(_job, c, st, gds, top)] = [(c, st)]
        total = sum(len(v) for v in futs.values())
        k = 0
        for f in cf.as_completed(futs):
            out = f.result()
            for cell, step, ok, msg in (out if isinstance(out, list) else [out]):
                k += 1
                results[(cell, step)] = (ok, msg)
                print(f"[{k}/{total}] {cell} {step}: {'PASS' if ok else 'FAIL'}"
                      f" ({total - k} remain, {time.time() - t0:.0f} s)"
                      + ("" if ok else f"\n    {msg}"), flush=True)
    return results


def summary(results: dict, cells: list[str], steps) -> str:
    lines = [f"{'cell':<18}" + "".join(f"{s:>8}" for s in steps)]
    for c in cells:
        lines.append(f"{c:<18}" + "".join(f"{('PASS' if results[(c, s)][0] else 'FAIL'):>8}" for s in steps))
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("action", choices=["build", "signoff"])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("-j", "--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    cells = a.cells or stick_cells()
    if a.action == "build":
        for k, c in enumerate(cells, 1):
            t0 = time.time()
            try:
                build_cell(c)
            except (sticks.StickError, netlist.NetlistError) as e:
                print(f"error: {e}", file=sys.stderr)
                return 2
            print(f"[{k}/{len(cells)}] built {c} ({(time.time() - t0) * 1000:.0f} ms)", flush=True)
        return 0
    for c in cells:
        if not gds_path(c).exists():
            build_cell(c)
    if TAP not in cells and not gds_path(TAP).exists():
        build_cell(TAP)
    steps = ("drc", "lvs", "abut")
    res = signoff_cells(cells, a.jobs, steps)
    text = summary(res, cells, steps)
    out = BUILD / "signoff" / "summary.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text + "\n")
    print(text)
    return 0 if all(ok for ok, _ in res.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
