"""DRC and LVS sign-off with the IHP SG13G2 kit's KLayout decks.

* ``run_drc(gds, topcell, run_dir) -> DrcResult`` runs
  ``libs.tech/klayout/tech/drc/run_drc.py`` with ``$PYTHON_EXE`` and
  ``--no_density`` on the full (maximal) deck -- never ``--disable_extra_rules``
  -- and counts violations per rule from the ``*_full.lyrdb`` report.  The exit
  code is recorded but the report is what decides.
* ``run_lvs(gds, cdl, topcell, run_dir) -> LvsResult`` runs
  ``libs.tech/klayout/tech/lvs/run_lvs.py --run_mode=deep`` and reads
  ``<run_dir>/<gds stem>.lvsdb``
  (the kit script names it after the GDS file, not the top cell); every circuit, net, device and pin pair of the
  cross-reference must be a Match (the script exits 0 on a mismatch).

Both raise ``SignoffToolError`` naming what is missing ($PDK_ROOT, the kit
script, $PYTHON_EXE or its klayout module) and ``SignoffRunError`` when the
tool ran but produced no usable report.

CLI::

    python -m palet.signoff drc <gds> <topcell> [--run-dir D]
    python -m palet.signoff lvs <gds> <cdl> <topcell> [--run-dir D]

exit status 0 clean/match, 1 violations/mismatch, 2 tool error.
"""

from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Optional

PDK_NAME = "ihp-sg13g2"
DRC_REL = "libs.tech/klayout/tech/drc/run_drc.py"
LVS_REL = "libs.tech/klayout/tech/lvs/run_lvs.py"


class SignoffToolError(RuntimeError):
    """The kit, a kit script or the Python that runs it is missing."""


class SignoffRunError(RuntimeError):
    """The tool ran but its result could not be read."""


@dataclass
class DrcResult:
    topcell: str
    run_dir: Path
    report: Path  # the *_full.lyrdb
    violations: Dict[str, int]  # rule -> count (only rules with >= 1)
    returncode: int
    seconds: float

    @property
    def total(self) -> int:
        return sum(self.violations.values())

    @property
    def clean(self) -> bool:
        return self.total == 0

    def summary(self) -> str:
        if self.clean:
            return f"DRC {self.topcell}: clean ({self.seconds:.1f} s)"
        rules = ", ".join(f"{k}: {v}" for k, v in sorted(self.violations.items()))
        return f"DRC {self.topcell}: {self.total} violation(s) ({rules}) ({self.seconds:.1f} s)"


@dataclass
class LvsResult:
    topcell: str
    run_dir: Path
    lvsdb: Path
    mismatches: List[str] = field(default_factory=list)
    returncode: int = 0
    seconds: float = 0.0

    @property
    def match(self) -> bool:
        return not self.mismatches

    def summary(self) -> str:
        if self.match:
            return f"LVS {self.topcell}: match ({self.seconds:.1f} s)"
        body = "\n  ".join(self.mismatches)
        return f"LVS {self.topcell}: MISMATCH ({len(self.mismatches)} reason(s), {self.seconds:.1f} s)\n  {body}"


# ---------------------------------------------------------------- tools


def pdk_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SignoffToolError("PDK_ROOT is not set (expected the folder holding ihp-sg13g2)")
    d = Path(root) / PDK_NAME
    if not d.is_dir():
        raise SignoffToolError(f"IHP kit not found: {d} does not exist ($PDK_ROOT={root})")
    return d


def kit_script(rel: str) -> Path:
    p = pdk_dir() / rel
    if not p.is_file():
        raise SignoffToolError(f"kit script missing: {p}")
    return p


def python_exe() -> str:
    """$PYTHON_EXE (the Python that has klayout), checked to import klayout.db."""
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        raise SignoffToolError(
            "PYTHON_EXE is not set (the kit scripts need the Python that has the klayout module)"
        )
    found = shutil.which(exe)
    if not found:
        raise SignoffToolError(f"PYTHON_EXE={exe} is not an executable")
    r = subprocess.run([found, "-c", "import klayout.db"], capture_output=True, text=True)
    if r.returncode != 0:
        raise SignoffToolError(
            f"PYTHON_EXE={found} cannot import klayout.db: {r.stderr.strip().splitlines()[-1:]}"
        )
    return found


def _check_input(path: Path, what: str) -> Path:
    path = Path(path).resolve()
    if not path.is_file():
        raise FileNotFoundError(f"{what} not found: {path}")
    return path


def _run(cmd: List[str], run_dir: Path, logname: str) -> (int, float):
    run_dir.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    with open(run_dir / logname, "w") as log:
        r = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, cwd=run_dir)
    return r.returncode, time.monotonic() - t0


def _tail(p: Path, n: int = 15) -> str:
    try:
        return "\n".join(p.read_text(errors="replace").splitlines()[-n:])
    except OSError:
        return ""


# ---------------------------------------------------------------- DRC


def parse_lyrdb(report: Path) -> Dict[str, int]:
    """Violation count per rule (category path) in a KLayout report database."""
    import klayout.rdb as rdb

    db = rdb.ReportDatabase("")
    db.load(str(report))
    counts: Dict[str, int] = {}
    for item in db.each_item():
        cat = db.category_by_id(item.category_id())
        if cat is None:
            name = f"category#{item.category_id()}"
        else:  # rule names are stored quoted, e.g. 'M1.b'
            name = cat.name().strip("'\"") or cat.path()
        counts[name] = counts.get(name, 0) + 1
    return dict(sorted(counts.items()))


def _klayout_crashed(log: Path) -> bool:
    text = _tail(log, 40)
    return "exit status 11" in text or "exit status -11" in text or "Segmentation fault" in text


def run_drc(gds, topcell: str, run_dir, threads: Optional[int] = None) -> DrcResult:
    """threads: KLayout threads of the deck (run_drc.py's --density_thr, which the
    maximal deck also takes for its own threads(); None: the kit's default, every
    CPU).  Runs that go in parallel pass 1: one sheet took 86 s on one thread and
    77 s on six."""
    script = kit_script(DRC_REL)
    py = python_exe()
    gds = _check_input(gds, "GDS")
    run_dir = Path(run_dir).resolve()
    shutil.rmtree(run_dir, ignore_errors=True)   # no stale report or log is ever read
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*_full.lyrdb"):  # never read a stale report
        old.unlink()
    cmd = [
        py, str(script), f"--path={gds}", f"--topcell={topcell}",
        f"--run_dir={run_dir}", "--no_density",
    ] + ([f"--density_thr={int(threads)}"] if threads else [])
    rc, secs = _run(cmd, run_dir, "palet_drc.log")
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if not reports and _klayout_crashed(run_dir / "palet_drc.log"):
        # KLayout 0.30.8 segfaults now and then inside the kit deck (signal 11,
        # no report written): a tool crash, not a verdict, so run it once more;
        # the first log is kept beside the second
        (run_dir / "palet_drc.log").replace(run_dir / "palet_drc_crashed.log")
        print(f"palet.signoff: KLayout crashed in DRC of {topcell}; running it again", file=sys.stderr)
        rc, secs2 = _run(cmd, run_dir, "palet_drc.log")
        secs += secs2
        reports = sorted(run_dir.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise SignoffRunError(
            f"DRC of {topcell} (exit {rc}) left {len(reports)} *_full.lyrdb in {run_dir}; "
            f"log tail:\n{_tail(run_dir / 'palet_drc.log')}"
        )
    counts = parse_lyrdb(reports[0])
    res = DrcResult(topcell, run_dir, reports[0], counts, rc, secs)
    # exit 1 = violations, 0 = clean; anything else or disagreement is an error
    if rc not in (0, 1) or (rc == 1) != (res.total > 0):
        raise SignoffRunError(
            f"DRC of {topcell}: exit code {rc} disagrees with report "
            f"({res.total} violations in {reports[0]}); log tail:\n"
            f"{_tail(run_dir / 'palet_drc.log')}"
        )
    return res


# ---------------------------------------------------------------- DRC sheets
# The kit deck costs about 17 s per run before it has looked at a single shape
# (measured on palet_inv_1's context: 17.8 s; all 56 cell contexts and abutment
# arrays on one sheet: 97 s).  A sheet places many layouts far apart in one GDS,
# each flattened into a cell of its own, runs the deck once, and gives every
# marker back to the layout it lies in.

SHEET_GAP_UM = 50.0     # between layouts on a sheet: more than any rule's reach (LU.a 20 um)


@dataclass
class SheetEntry:
    key: object          # what the caller calls this layout, e.g. (cell, step)
    gds: Path
    topcell: str


def build_sheet(entries: List[SheetEntry], out_gds: Path, name: str) -> Dict[str, object]:
    """Write `out_gds` with top cell `name`: entry i flattened into cell R<i>,
    rows of layouts SHEET_GAP_UM apart.  Returns {region cell name: key}."""
    import klayout.db as kdb

    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    gap = round(SHEET_GAP_UM * 1000)
    width = 600_000
    x = y = row_h = 0
    regions: Dict[str, object] = {}
    for i, e in enumerate(entries):
        src = kdb.Layout()
        src.read(str(_check_input(e.gds, "GDS")))
        sc = src.cell(e.topcell)
        if sc is None:
            raise SignoffRunError(f"{e.gds}: no top cell {e.topcell}")
        if abs(src.dbu - ly.dbu) > 1e-12:
            raise SignoffRunError(f"{e.gds}: database unit {src.dbu}, the sheet's is {ly.dbu}")
        sc.flatten(-1, True)
        rname = f"R{i}"
        rc = ly.create_cell(rname)
        for li in src.layer_indexes():
            info = src.get_info(li)
            rc.shapes(ly.layer(info)).insert(sc.shapes(li))
        bb = rc.bbox()
        if bb.empty():
            raise SignoffRunError(f"{e.gds}: {e.topcell} is empty")
        if x > 0 and x + bb.width() > width:
            x, y, row_h = 0, y + row_h + gap, 0
        top.insert(kdb.CellInstArray(rc.cell_index(), kdb.Trans(kdb.Vector(x - bb.left, y - bb.bottom))))
        x += bb.width() + gap
        row_h = max(row_h, bb.height())
        regions[rname] = e.key
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    tmp = out_gds.with_suffix(".tmp.gds")
    ly.write(str(tmp))
    tmp.replace(out_gds)
    return regions


def sheet_violations(report: Path, regions: Dict[str, object], layout_gds: Path,
                     top: str) -> Dict[object, Dict[str, int]]:
    """Violation counts per rule for each region of a sheet.  A marker belongs to
    the region cell it is reported in; a marker reported in the sheet's top cell
    goes to the region whose box (grown by half the gap) holds it.  A marker in
    no region raises SignoffRunError: nothing is dropped."""
    import klayout.db as kdb
    import klayout.rdb as rdb

    ly = kdb.Layout()
    ly.read(str(layout_gds))
    half = round(SHEET_GAP_UM * 500)
    boxes = []
    for inst in ly.cell(top).each_inst():
        rname = ly.cell(inst.cell_index).name
        boxes.append((rname, inst.bbox().enlarged(half, half)))
    dbu = ly.dbu
    out: Dict[object, Dict[str, int]] = {k: {} for k in regions.values()}
    rep = rdb.ReportDatabase("")
    rep.load(str(report))
    for item in rep.each_item():
        cat = rep.category_by_id(item.category_id())
        rule = (cat.name().strip("'\"") or cat.path()) if cat else f"category#{item.category_id()}"
        cname = rep.cell_by_id(item.cell_id()).name()
        if cname in regions:
            owner = cname
        else:
            owner = None
            for v in item.each_value():
                b = _value_box(v)
                if b is None:
                    continue
                c = kdb.Point(round(b.center().x / dbu), round(b.center().y / dbu))
                hits = [r for r, bx in boxes if bx.contains(c)]
                if len(hits) == 1:
                    owner = hits[0]
                    break
            if owner is None:
                raise SignoffRunError(f"DRC sheet {top}: a {rule} marker in cell {cname} lies in no "
                                      f"region ({report})")
        d = out[regions[owner]]
        d[rule] = d.get(rule, 0) + 1
    return out


def _value_box(v):
    for test, get in (("is_polygon", "polygon"), ("is_edge_pair", "edge_pair"), ("is_box", "box"),
                      ("is_edge", "edge"), ("is_path", "path")):
        if getattr(v, test)():
            return getattr(v, get)().bbox()
    return None


def run_drc_sheet(entries: List[SheetEntry], name: str, run_dir,
                  threads: Optional[int] = None) -> Dict[object, DrcResult]:
    """The kit DRC (run_drc) once on a sheet of `entries`; one DrcResult per entry key,
    each with only the violations inside that entry's layout."""
    run_dir = Path(run_dir).resolve()
    sheet_gds = run_dir.parent / f"{name}.gds"
    regions = build_sheet(entries, sheet_gds, name)
    res = run_drc(sheet_gds, name, run_dir, threads)
    per = sheet_violations(res.report, regions, sheet_gds, name)
    found = sum(sum(d.values()) for d in per.values())
    if found != res.total:
        raise SignoffRunError(f"DRC sheet {name}: {res.total} markers in the report, {found} assigned")
    return {e.key: DrcResult(e.topcell, run_dir, res.report, dict(sorted(per[e.key].items())),
                             1 if per[e.key] else 0, res.seconds)
            for e in entries}


# ---------------------------------------------------------------- LVS


def lvsdb_mismatches(lvsdb: Path) -> List[str]:
    """Human-readable reasons for every non-Match pair in an lvsdb cross-reference.

    A pair with one side missing counts as a mismatch even when KLayout marks it
    "Match": a layout without the gate contact of sg13g2_inv_1 loses its pin A,
    and the xref then holds pin pair (None, A) and net pair ($5, A), both Match."""
    import klayout.db as kdb

    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    if xref is None:
        return ["no cross-reference in lvsdb (comparison did not run)"]
    Status = kdb.NetlistCrossReference
    ok = {Status.Match}

    def st(pair) -> str:
        status = str(pair.status()).split(".")[-1]
        if pair.first() is None:
            return f"{status}, missing in layout"
        if pair.second() is None:
            return f"{status}, missing in schematic"
        return status

    def nm(o) -> str:
        if o is None:
            return "(none)"
        for attr in ("expanded_name", "name"):
            f = getattr(o, attr, None)
            if f is not None:
                v = f() if callable(f) else f
                if v:
                    return str(v)
        return str(o)

    out: List[str] = []
    circuits = list(xref.each_circuit_pair())
    if not circuits:
        out.append("no circuit pairs in cross-reference")
    for cp in circuits:
        cl, cs = cp.first(), cp.second()
        cname = f"{nm(cl)}/{nm(cs)}"
        if cp.status() not in ok or cl is None or cs is None:
            msg = cp.msg() if hasattr(cp, "msg") else ""
            out.append(f"circuit {cname}: {st(cp)} {msg}".rstrip())
        for np_ in xref.each_net_pair(cp):
            if np_.status() not in ok or np_.first() is None or np_.second() is None:
                out.append(
                    f"circuit {cname}: net layout={nm(np_.first())} "
                    f"schematic={nm(np_.second())}: {st(np_)}"
                )
        for dp in xref.each_device_pair(cp):
            if dp.status() not in ok or dp.first() is None or dp.second() is None:
                def dev(d):
                    if d is None:
                        return "(none)"
                    ps = " ".join(
                        f"{p.name}={d.parameter(p.name):g}"
                        for p in d.device_class().parameter_definitions()
                        if p.name in ("W", "L")
                    )
                    return f"{nm(d)}[{d.device_class().name} {ps}]"
                out.append(
                    f"circuit {cname}: device layout={dev(dp.first())} "
                    f"schematic={dev(dp.second())}: {st(dp)}"
                )
        for pp in xref.each_pin_pair(cp):
            if pp.status() not in ok or pp.first() is None or pp.second() is None:
                out.append(
                    f"circuit {cname}: pin layout={nm(pp.first())} "
                    f"schematic={nm(pp.second())}: {st(pp)}"
                )
        for sp in xref.each_subcircuit_pair(cp):
            if sp.status() not in ok or sp.first() is None or sp.second() is None:
                out.append(
                    f"circuit {cname}: subcircuit layout={nm(sp.first())} "
                    f"schematic={nm(sp.second())}: {st(sp)}"
                )
    return out


def run_lvs(gds, cdl, topcell: str, run_dir) -> LvsResult:
    script = kit_script(LVS_REL)
    py = python_exe()
    gds = _check_input(gds, "GDS")
    cdl = _check_input(cdl, "CDL netlist")
    run_dir = Path(run_dir).resolve()
    # run_lvs.py's summary reads every log in its run dir: start from an empty one
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True, exist_ok=True)
    # run_lvs.py names its outputs after the layout *file* stem, not the top
    # cell (x.gds -> x.lvsdb); accept either, and never read a stale one.
    candidates = [run_dir / f"{gds.stem}.lvsdb", run_dir / f"{topcell}.lvsdb"]
    for old in candidates:
        if old.exists():
            old.unlink()
    cmd = [
        py, str(script), f"--layout={gds}", f"--netlist={cdl}",
        f"--topcell={topcell}", f"--run_dir={run_dir}", "--run_mode=deep",
    ]
    rc, secs = _run(cmd, run_dir, "palet_lvs.log")
    found = [p for p in candidates if p.is_file()]
    if not found:
        raise SignoffRunError(
            f"LVS of {topcell} (exit {rc}) wrote no {candidates[0]}; log tail:\n"
            f"{_tail(run_dir / 'palet_lvs.log')}"
        )
    lvsdb = found[0]
    reasons = lvsdb_mismatches(lvsdb)
    # Belt and braces: the deck's own verdict (e.g. flag_missing_ports) must agree.
    log_text = (run_dir / "palet_lvs.log").read_text(errors="replace")
    if "Netlists don't match" in log_text and not reasons:
        reasons = ["run_lvs.py reports \"Netlists don't match\" (see palet_lvs.log)"]
    if rc != 0 and not reasons:
        reasons = [f"run_lvs.py exited {rc} (see {run_dir / 'palet_lvs.log'})"]
    return LvsResult(topcell, run_dir, lvsdb, reasons, rc, secs)


# ---------------------------------------------------------------- CLI


def main(argv: Optional[List[str]] = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m palet.signoff")
    sub = ap.add_subparsers(dest="cmd", required=True)
    d = sub.add_parser("drc", help="run the kit DRC deck (full, no density)")
    d.add_argument("gds")
    d.add_argument("topcell")
    d.add_argument("--run-dir")
    l = sub.add_parser("lvs", help="run the kit LVS deck (deep)")
    l.add_argument("gds")
    l.add_argument("cdl")
    l.add_argument("topcell")
    l.add_argument("--run-dir")
    a = ap.parse_args(argv)
    run_dir = a.run_dir or f"build/signoff/{a.topcell}/{a.cmd}"
    try:
        if a.cmd == "drc":
            r = run_drc(a.gds, a.topcell, run_dir)
            print(r.summary())
            return 0 if r.clean else 1
        r = run_lvs(a.gds, a.cdl, a.topcell, run_dir)
        print(r.summary())
        return 0 if r.match else 1
    except (SignoffToolError, SignoffRunError, FileNotFoundError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
