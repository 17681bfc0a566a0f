"""reports/shifters.md: measured behaviour of the 3.3 V cells after extraction.

    python -m palet.shifters_report [--out reports/shifters.md] [-j N] [--check]

Every number comes from palet.hvbench (and, for the isolation cells' delays,
palet.charz.nldm.comb_arc) run on the cell's Magic RC netlist
(palet.liberty.netlist_for; a cell whose extraction fails is reported on its
schematic, and the report says so).  Corners tt (mos_tt, 27 C, VDD 1.2 V,
VDDH 3.3 V) and ss (mos_ss, 125 C, VDD 1.08 V, VDDH 3.0 V); the range rows
are the worst case over the four corners of VDD 1.08-1.32 V x VDDH 3.0-3.6 V.

--check regenerates into a temporary file and compares it with the
committed one by compare_reports(): the text between numbers must be equal,
and every number within REL_TOL relative or ABS_TOL absolute (in the unit
printed); exit 1 on a difference.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import os
import re
import sys
import tempfile
import time
from pathlib import Path
from typing import Dict, List, Optional, Tuple

from palet import hvbench as B
from palet import hvliberty as H
from palet import liberty as L
from . import ncores

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "reports" / "shifters.md"
CORNERS = {"tt": (1.2, 3.3), "ss": (1.08, 3.0)}   # VDD, VDDH
LOAD = 10e-15
ISO_SLEW = 0.06e-9          # 20-80 % of hvbench's 0.1 ns (0-100 %) input edges
MINVDD_VDDH = 3.6           # the lowest-VDD search runs at the highest VDDH (hardest case)
MINVDD_HALF = 20e-9         # ... and asks for a full swing within 20 ns per edge
MINVDD_TSTEP = 20e-12       # pass/fail only: a coarser time step than the delay runs' 5 ps
# the supply range's four corners (VDD, VDDH): where the worst swing and delay sit
GRID = [(v, vh) for v in (min(B.VDD_SET), max(B.VDD_SET)) for vh in (min(B.VDDH_SET), max(B.VDDH_SET))]
ISO_HOLDS = (("vdd_float", 1e9), ("vdd_float", 1e6), ("a_toggle", 1e9), ("a_float", 1e9))
REL_TOL = 0.02
ABS_TOL = 0.01


def _fmt(v, scale=1.0, digits=3) -> str:
    if v is None:
        return "FAIL"
    x = v * scale
    if abs(x) < 0.0005:
        return "0.000"
    if abs(x) >= 100:
        return f"{x:.0f}"
    return f"{x:.{digits}g}" if abs(x) >= 1 else f"{x:.{digits}f}"


def _jobs(cells: List[str], nets: Dict[str, L.Netlist]) -> list:
    """(key, fn, kwargs) of every bench run of the report."""
    up = nets.get("palet_lsup_1")
    jobs = []
    for c in cells:
        s = H.HV_SPECS[c]
        sp = nets[c].path
        for corner, (vdd, vddh) in CORNERS.items():
            if s.kind == "LH":
                jobs.append(((c, corner, "nom"), B.up_shifter,
                             dict(spice_file=sp, cell=c, corner=corner, vdd=vdd, vddh=vddh,
                                  load=LOAD)))
                for v, vh in GRID:
                    jobs.append(((c, corner, "grid", v, vh), B.up_shifter,
                                 dict(spice_file=sp, cell=c, corner=corner, vdd=v, vddh=vh,
                                      load=LOAD)))
                jobs.append(((c, corner, "minvdd"), B.min_vdd_up,
                             dict(spice_file=sp, cell=c, corner=corner, vddh=MINVDD_VDDH,
                                  half=MINVDD_HALF, tstep=MINVDD_TSTEP)))
                if s.enable:
                    for rv in (1e9, 1e6):
                        jobs.append(((c, corner, "hold", rv), B.lsupen,
                                     dict(spice_file=sp, cell=c, corner=corner, vdd=vdd,
                                          vddh=vddh, load=LOAD, r_vdd=rv)))
            elif s.kind == "HL":
                jobs.append(((c, corner, "nom"), B.down_shifter,
                             dict(spice_file=sp, cell=c, corner=corner, vdd=vdd, vddh=vddh,
                                  load=LOAD)))
                for v, vh in GRID:
                    jobs.append(((c, corner, "grid", v, vh), B.down_shifter,
                                 dict(spice_file=sp, cell=c, corner=corner, vdd=v, vddh=vh,
                                      load=LOAD)))
            elif s.kind == "iso":
                if up is None:
                    raise RuntimeError("the isolation hold bench needs palet_lsup_1")
                for vh in B.VDDH_SET:
                    jobs.append(((c, corner, "truth", vh), B.iso_truth,
                                 dict(spice_file=sp, cell=c, corner=corner, vddh=vh, load=LOAD)))
                jobs.append(((c, corner, "dc"), _iso_dc, dict(spice=sp, cell=c, corner=corner)))
                for inp, inv, _ in s.arcs:
                    for d in ("rise", "fall"):
                        jobs.append(((c, corner, "arc", inp, d), _iso_arc,
                                     dict(spice=sp, cell=c, corner=corner, inp=inp, inv=inv,
                                          d=d)))
                for mode, rv in ISO_HOLDS:
                    jobs.append(((c, corner, "hold", mode, rv), B.iso_hold,
                                 dict(spice_file=sp, cell=c, up_spice=up.path, corner=corner,
                                      vddh=vddh, vdd=vdd, load=LOAD, mode=mode, r_vdd=rv)))
    return jobs


def _iso_dc(spice, cell, corner):
    """Static I(VDDH) [A] per (A, EN) state from DC operating points."""
    from palet.charz import nldm
    kw = H.leak_kwargs(cell, corner, spice)
    ins = kw.pop("inputs")
    vddh = H.rails(corner)["VDDH"]
    return {dict(zip(ins, k))["A"] * 2 + dict(zip(ins, k))["EN"]: d["VDDH"] / vddh
            for k, d in nldm.dc_leakage(spice, cell, corner, ins, **kw).items()}


def _iso_arc(spice, cell, corner, inp, inv, d):
    """Delay of one isolation-cell arc (supplies as in the Liberty benches: the
    same per-corner VDD / VDDH as CORNERS)."""
    from palet.charz import nldm
    assert H.rails(corner) == dict(zip(("VDD", "VDDH"), CORNERS[corner]))
    return nldm.comb_arc(spice, cell, inp, H.HV_SPECS[cell].out, inv, corner, ISO_SLEW, LOAD, d,
                         **H.arc_kwargs(cell, corner, inp, spice))["delay"]


def measure(cells: Optional[List[str]] = None, jobs: Optional[int] = None, log=sys.stderr):
    cells = [c for c in (cells or H.hv_cells()) if H.HV_SPECS[c].kind != "phys"]
    need = set(cells) | ({"palet_lsup_1"} if any(H.HV_SPECS[c].kind == "iso" for c in cells)
                         else set())
    nets = {c: L.netlist_for(c) for c in sorted(need)}
    os.environ.setdefault("OMP_NUM_THREADS", "1")   # one core per ngspice: the runs are parallel
    todo = _jobs(cells, nets)
    todo.sort(key=lambda j: j[0][2] != "minvdd")    # the long bisections first
    res = {}
    t0 = time.time()
    with cf.ThreadPoolExecutor(jobs or int(os.environ.get("PALET_JOBS", "0")) or ncores()) as ex:
        futs = {ex.submit(fn, **kw): key for key, fn, kw in todo}
        for n, f in enumerate(cf.as_completed(futs), 1):
            res[futs[f]] = f.result()
            print(f"[{n}/{len(futs)}] {' '.join(map(str, futs[f]))}", file=log, flush=True)
    return cells, nets, res, time.time() - t0


# --------------------------------------------------------------------------
def render(cells, nets, res) -> str:
    o = ["# 3.3 V cells: measured after extraction", "",
         "Generated by `make reports` (palet/shifters_report.py) from the benches in palet/hvbench.py; "
         "do not edit.", "",
         "Netlists: " + ", ".join(f"{c} {nets[c].source}" for c in sorted(nets)) + ".",
         "Corners: tt = mos_tt, 27 C, VDD 1.2 V, VDDH 3.3 V; ss = mos_ss, 125 C, VDD 1.08 V, "
         "VDDH 3.0 V.",
         f"Load {LOAD * 1e15:g} fF on X; input edges 0.1 ns (0-100 %).  Static currents are "
         "drawn from the supply (negative: returned), averaged over the last ns of a settled "
         "state.  Swing: X within 5 % of its rail is the pass mark (issue 3).", ""]
    ups = [c for c in cells if H.HV_SPECS[c].kind == "LH"]
    if ups:
        o += ["## Up-shifters (A in the VDD domain, X in the VDDH domain)", "",
              "Delays from A at VDD/2 to X at VDDH/2.  palet_lsupen_1 with EN = 1.  "
              f"Lowest VDD: bisection to 10 mV of the lowest VDD at which X still switches "
              f"rail to rail (5 %) within {MINVDD_HALF * 1e9:g} ns per edge, at VDDH {MINVDD_VDDH} V.", "",
              "| cell | corner | X low [mV] | X high [V] (VDDH) | tPLH [ps] | tPHL [ps] | "
              "I(VDD) A=0 / A=1 [pA] | I(VDDH) A=0 / A=1 [pA] | lowest VDD [V] |",
              "|---|---|---|---|---|---|---|---|---|"]
        for c in ups:
            for corner, (vdd, vddh) in CORNERS.items():
                r = res[(c, corner, "nom")]
                o.append(_nom_cols(c, corner, r) + f" {_fmt(res[(c, corner, 'minvdd')])} |")
        o += ["", "Over the supply range: the four corners of VDD 1.08-1.32 V x VDDH 3.0-3.6 V:", "",
              "| cell | corner | all switch | worst X high [% of VDDH] | worst X low [mV] | "
              "max tPLH [ps] | max tPHL [ps] | max static current [pA] |",
              "|---|---|---|---|---|---|---|---|"]
        for c in ups:
            o.append(_grid_row(c, res, "vddh"))
        hold = [c for c in ups if H.HV_SPECS[c].enable]
        if hold:
            o += ["", "### Enable up-shifter: EN low, then VDD floating", "",
                  "hvbench.lsupen: EN = 1 and A toggling (X follows), EN falls with A = 1, "
                  "A toggles with EN = 0, then the VDD source is disconnected at 70 ns (VDD "
                  "keeps only R to ground and leakage) until 300 ns.", "",
                  "| cell | corner | R(VDD) | X follows hi / lo [V] | X after EN low, A=1 [mV] | "
                  "max X, EN low, A toggling [mV] | max X, VDD floating [mV] | VDD at 300 ns [V] | pass |",
                  "|---|---|---|---|---|---|---|---|---|"]
            for c in hold:
                for corner in CORNERS:
                    for rv in (1e9, 1e6):
                        r = res[(c, corner, "hold", rv)]
                        o.append(f"| {c} | {corner} | {rv:.0e} | {_fmt(r['x_follow_hi'])} / "
                                 f"{_fmt(r['x_follow_lo'])} | {_fmt(r['x_en_lo_a_hi'], 1e3)} | "
                                 f"{_fmt(r['x_max_en_lo'], 1e3)} | {_fmt(r['x_max_float'], 1e3)} | "
                                 f"{_fmt(r['vdd_end'])} | {'yes' if r['ok'] else 'NO'} |")
    downs = [c for c in cells if H.HV_SPECS[c].kind == "HL"]
    if downs:
        o += ["", "## Down-shifters (A in the VDDH domain, X in the VDD domain)", "",
              "Delays from A at VDDH/2 to X at VDD/2.", "",
              "| cell | corner | X low [mV] | X high [V] (VDD) | tPLH [ps] | tPHL [ps] | "
              "I(VDD) A=0 / A=1 [pA] | I from A at VDDH [pA] |",
              "|---|---|---|---|---|---|---|---|"]
        for c in downs:
            for corner, (vdd, vddh) in CORNERS.items():
                r = res[(c, corner, "nom")]
                o.append(_nom_cols(c, corner, r))
        o += ["", "| cell | corner | all switch | worst X high [% of VDD] | worst X low [mV] | "
              "max tPLH [ps] | max tPHL [ps] | max static current [pA] |",
              "|---|---|---|---|---|---|---|---|"]
        for c in downs:
            o.append(_grid_row(c, res, "vdd"))
    isos = [c for c in cells if H.HV_SPECS[c].kind == "iso"]
    if isos:
        o += ["", "## Isolation clamps (VDDH domain; EN = 0 clamps X)", "",
              "Truth table: hvbench.iso_truth walks (A, EN) through all four states twice, VDD "
              "at 1.2 V; X low / high are the worst levels over the states that should give 0 / 1.  "
              "Static I(VDDH): DC operating points (palet.charz.nldm.dc_leakage), the largest "
              "over the states with X = 0 / X = 1; the next column is the largest VDDH current "
              "the transient still shows 9-10 ns after an input change (settling of internal "
              "nodes, not a DC path).  Delays: "
              f"palet.charz.nldm.comb_arc, {ISO_SLEW * 1e9:g} ns 20-80 % input, 50 % -> 50 %, "
              "other input at its non-controlling value.", "",
              "| cell | corner | X low [mV] | X high [V] (VDDH) | A->X rise / fall [ps] | "
              "EN->X rise / fall [ps] | static I(VDDH) X=0 / X=1 [pA] | max I(VDDH) 9-10 ns after a change [pA] | "
              "truth at VDDH 3.0 / 3.3 / 3.6 |",
              "|---|---|---|---|---|---|---|---|---|"]
        for c in isos:
            for corner, (vdd, vddh) in CORNERS.items():
                r = res[(c, corner, "truth", vddh)]
                want = [B.ISO_FUNC[c](a, en) for a, en in r["states"]]
                lo = max(x for x, w in zip(r["x"], want) if not w)
                hi = min(x for x, w in zip(r["x"], want) if w)
                dc = res[(c, corner, "dc")]        # (A, EN) as A * 2 + EN -> I(VDDH)
                i0 = max(dc[2 * a + en] for a, en in r["states"] if not B.ISO_FUNC[c](a, en))
                i1 = max(dc[2 * a + en] for a, en in r["states"] if B.ISO_FUNC[c](a, en))
                itr = max(r["ih"])
                arcs = {inp: " / ".join(_fmt(res[(c, corner, "arc", inp, d)], 1e12)
                                        for d in ("rise", "fall")) for inp in ("A", "EN")}
                truth = " / ".join("pass" if res[(c, corner, "truth", vh)]["ok"] else "FAIL"
                                   for vh in B.VDDH_SET)
                o.append(f"| {c} | {corner} | {_fmt(lo, 1e3)} | {_fmt(hi)} ({vddh}) | "
                         f"{arcs['A']} | {arcs['EN']} | {_fmt(i0, 1e12)} / {_fmt(i1, 1e12)} | {_fmt(itr, 1e12)} | {truth} |")
        o += ["", "### Hold with EN low", "",
              "hvbench.iso_hold, EN falls at 10 ns; X is watched from 15 ns to 300 ns.  "
              "VDD floating: A comes from a palet_lsup_1 whose VDD source (and its own input) is "
              "disconnected at 20 ns, VDD then kept only by R(VDD) to ground and leakage "
              "(1 GOhm: VDD stays near its value; 1 MOhm: VDD decays through every "
              "intermediate level).  A toggling: 0 <-> VDDH every 5 ns.  A floating: 1 GOhm to "
              "VDDH and to ground.", "",
              "| cell | corner | condition | clamp [V] | X min / max [V] | VDD at 300 ns [V] | "
              "A at 300 ns [V] | I(VDDH), mean 290-300 ns [pA] | pass |",
              "|---|---|---|---|---|---|---|---|---|"]
        for c in isos:
            for corner in CORNERS:
                for mode, rv in ISO_HOLDS:
                    o.append(_hold_row(c, corner, mode, rv, res[(c, corner, "hold", mode, rv)]))
    phys = [c for c in H.hv_cells() if H.HV_SPECS[c].kind == "phys"]
    if phys:
        o += ["", "Cells without logic (" + ", ".join(phys) + ") have no devices; their DC test "
              "(supply current below 1 nA) is in tests/test_05_pex.py."]
    missing = sorted(c for c in H.HV_SPECS if c not in H.hv_cells())
    if missing:
        o += ["", "Not measured (no layout source yet): " + ", ".join(missing) + "."]
    return "\n".join(o) + "\n"


def _nom_cols(c, corner, r) -> str:
    """Row start of a shifter at its corner's nominal supplies: cell, corner and
    the columns the one nominal bench run gives (swing, delays, static currents)."""
    vdd, vddh = CORNERS[corner]
    last = (f"{_fmt(r['i_vddh_lo'], 1e12)} / {_fmt(r['i_vddh_hi'], 1e12)}"
            if H.HV_SPECS[c].kind == "LH" else _fmt(r["i_va_hi"], 1e12))
    return (f"| {c} | {corner} | {_fmt(max(r['vx_lo'], r['vx_lo2']), 1e3)} | "
            f"{_fmt(r['vx_hi'])} ({vddh if H.HV_SPECS[c].kind == 'LH' else vdd}) | "
            f"{_fmt(r['tplh'], 1e12)} | {_fmt(r['tphl'], 1e12)} | "
            f"{_fmt(r['i_vdd_lo'], 1e12)} / {_fmt(r['i_vdd_hi'], 1e12)} | {last} |")


def _hold_row(c, corner, mode, rv, r) -> str:
    vdd, vddh = CORNERS[corner]
    cond = {"vdd_float": f"VDD floating, R(VDD) {rv:.0e}",
            "a_toggle": "A toggling", "a_float": "A floating"}[mode]
    vdd_end = _fmt(r["vdd_end"]) if mode == "vdd_float" else f"{vdd} (held)"
    cur = "n/a (A toggles)" if mode == "a_toggle" else _fmt(r["i_vddh_end"], 1e12)
    return (f"| {c} | {corner} | {cond} | {B.ISO_CLAMP[c] * vddh} | "
            f"{_fmt(r['x_min'])} / {_fmt(r['x_max'])} | {vdd_end} | {_fmt(r['va_end'])} | "
            f"{cur} | {'yes' if r['ok'] else 'NO'} |")


def spot_check(cell: str, corner: str, report: str) -> Tuple[str, List[str]]:
    """Re-run one bench of `cell` at `corner` and compare what it gives with
    the committed report's row: a shifter's nominal run (swing, delays,
    static currents), an isolation cell's hold with VDD floating (1 GOhm).
    Returns (the regenerated row text, differences)."""
    s = H.HV_SPECS[cell]
    net = L.netlist_for(cell)
    key, fn, kw = next(j for j in _jobs([cell], {cell: net, "palet_lsup_1": L.netlist_for("palet_lsup_1")})
                       if j[0][1] == corner and j[0][2] == ("hold" if s.kind == "iso" else "nom")
                       and (s.kind != "iso" or j[0][3:] == ("vdd_float", 1e9)))
    r = fn(**kw)
    row = _hold_row(cell, corner, *key[3:], r) if s.kind == "iso" else _nom_cols(cell, corner, r)
    n = row.count("|")
    head = row.split(" | ")[:3] if s.kind == "iso" else row.split(" | ")[:2]
    lines = [ln for ln in report.splitlines() if ln.split(" | ")[:len(head)] == head]
    if not lines:
        return row, [f"no row starting {' | '.join(head)} in the report"]
    committed = "|".join(lines[0].split("|")[:n]) + "|"
    return row, compare_reports(committed, row)


def _pct(x):
    return "FAIL" if x is None else f"{100 * x:.2f} %"


def _grid_row(c, res, out_rail):
    rows = []
    for corner in CORNERS:
        rs = [res[(c, corner, "grid", v, vh)] for v, vh in GRID]
        rail = [r[out_rail] for r in rs]
        ok = all(r["switches"] for r in rs)
        hi = min(r["vx_hi"] / v for r, v in zip(rs, rail)) if ok else None
        lo = max(max(r["vx_lo"], r["vx_lo2"]) for r in rs) if ok else None
        tplh = max(r["tplh"] for r in rs) if ok else None
        tphl = max(r["tphl"] for r in rs) if ok else None
        cur = [abs(r[k]) for r in rs for k in r if k.startswith("i_") and r[k] is not None]
        rows.append(f"| {c} | {corner} | {'yes' if ok else 'NO'} | {_pct(hi)} | {_fmt(lo, 1e3)} | "
                    f"{_fmt(tplh, 1e12)} | {_fmt(tphl, 1e12)} | {_fmt(max(cur), 1e12)} |")
    return "\n".join(rows)


# --------------------------------------------------------------------------
_NUM = re.compile(r"[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?")


def compare_reports(a: str, b: str, rel: float = REL_TOL, abs_: float = ABS_TOL) -> List[str]:
    """Differences between two report texts: line by line, the text between
    numbers exactly, numbers within max(rel * |x|, abs_)."""
    out = []
    la, lb = a.splitlines(), b.splitlines()
    if len(la) != len(lb):
        out.append(f"{len(la)} lines != {len(lb)} lines")
    for k, (x, y) in enumerate(zip(la, lb), 1):
        if _NUM.sub("#", x) != _NUM.sub("#", y):
            out.append(f"line {k}: text differs:\n  {x}\n  {y}")
            continue
        for u, v in zip(_NUM.findall(x), _NUM.findall(y)):
            fu, fv = float(u), float(v)
            if abs(fu - fv) > max(rel * max(abs(fu), abs(fv)), abs_):
                out.append(f"line {k}: {u} != {v}\n  {x}")
    return out


def write(path: Path, jobs=None, log=sys.stderr) -> float:
    cells, nets, res, wall = measure(jobs=jobs, log=log)
    text = render(cells, nets, res)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
    return wall


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m palet.shifters_report", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", default=str(REPORT))
    ap.add_argument("-j", "--jobs", type=int, default=None)
    ap.add_argument("--check", action="store_true",
                    help="regenerate into a temporary file and compare with --out")
    a = ap.parse_args(argv)
    os.environ.setdefault("PDK", "ihp-sg13g2")
    if a.check:
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "shifters.md"
            wall = write(p, a.jobs)
            diffs = compare_reports(Path(a.out).read_text(), p.read_text())
        print(f"benches {wall:.1f} s; {len(diffs)} differences from {a.out}")
        for x in diffs[:40]:
            print(x)
        return 1 if diffs else 0
    wall = write(Path(a.out), a.jobs)
    print(f"wrote {a.out}; benches {wall:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
