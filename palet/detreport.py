"""reports/det_flops.md: the six DET flops and the kit's sg13g2_dfrbp_1, post-extraction.

    .venv/bin/python -m palet.detreport [-j N] [--out reports/det_flops.md] [--corner tt ss]

Every cell is built from source and extracted with Magic RC (palet.extract; the kit
flop from the kit's own GDS, read from $PDK_ROOT at run time), then every bench of
palet.charz.bench (functional Fig. 14 pattern, clock-to-Q, setup/hold, power with
driver subtraction, leakage) runs on the extracted netlists of all cells at all
corners at once, at most N ngspice processes at a time.  Raw results go to
build/report/det_<corner>.json; the report is written atomically.  Exit status 1
if any cell fails its functional check or any number could not be measured (the
report is still written, with FAIL / '-' in those places).
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
import os
import sys
import time
from pathlib import Path

from . import extract as pex
from . import harness
from .charz import bench, sim

DET_CELLS = ["palet_fstspcdet_1", "palet_fstspcdet_2", "palet_sdet_1", "palet_sdet_2",
             "palet_tspcsdet_1", "palet_tspcsdet_2"]
KIT_FLOP = "sg13g2_dfrbp_1"
CELLS = DET_CELLS + [KIT_FLOP]
ALPHAS = (0.10, 0.25, 0.50)
DATA_RATE = 500e6           # bits/s for every cell: DET at f_clk = 250 MHz, dfrbp_1 at 500 MHz
OUT = harness.ROOT / "reports" / "det_flops.md"

# The reference paper's Table 1 (../shared/references/000_5475e06e6e10e5d7.txt,
# "DET-FF comparison of simulation results at standard conditions": 28 nm, TT,
# 0.95 V, 27 C, f_clk = 1 GHz; power includes the D and CLK drivers' power except
# their internal power).  Context only, never a pass mark.
PAPER = [
    # design, our cell, #Tr, normalised area, P 10/25/50 % [uW], PDP 10/25/50 % [fJ], Tcq, setup, hold [ps]
    ("SDET", "palet_sdet_*", 26, 0.79, (6.01, 7.27, 9.35), (0.73, 0.88, 1.13), 121, 20.9, 50.5),
    ("TSPC-SDET", "palet_tspcsdet_*", 38, 0.96, (5.52, 6.58, 8.55), (0.41, 0.49, 0.63), 75.0, 88.9, 2.77),
    ("FS-TSPC-DET", "palet_fstspcdet_*", 36, 1.0, (5.03, 6.30, 7.71), (0.41, 0.51, 0.62), 81.6, 82.5, 11.8),
]


def dut(cell: str, spice: Path) -> sim.Dut:
    if cell == KIT_FLOP:
        return sim.Dut(spice, cell, edges="rise", ties={"RESET_B": "VDD"})
    return sim.Dut(spice, cell, edges="both")


def area(cell: str) -> float:
    if cell == KIT_FLOP:
        w, h = harness._kit_sizes()[cell]
    else:
        info = harness.load_info(cell)
        w, h = info["width"], info["height"]
    return w * h


def extract_cells(cells, jobs) -> dict:
    """Build the palet cells (and the tap for their context) and extract all."""
    for c in [harness.TAP] + [c for c in cells if not pex.is_kit(c)]:
        harness.build_cell(c)
    pex.PEX.mkdir(parents=True, exist_ok=True)
    res = pex.extract_all(cells, jobs, progress=lambda s: print(s, flush=True))
    bad = {c: r for c, r in res.items() if isinstance(r, str)}
    if bad:
        raise SystemExit("extraction failed:\n" + "\n".join(f"  {c}: {e}" for c, e in bad.items()))
    return res


def characterize(cell: str, spice: Path, corner: str) -> dict:
    d = dut(cell, spice)
    r = {"functional": bench.functional(d, corner),
         "timing": bench.setup_hold(d, corner),
         "power": bench.power(d, corner, alphas=ALPHAS, data_rate=DATA_RATE),
         "leakage": bench.leakage(d, corner)}
    for k in ("events", "q", "ref"):
        r["functional"].pop(k, None)
    return r


# ------------------------------------------------------------------ table

def _f(v, scale, fmt="{:.1f}"):
    return "-" if v is None else fmt.format(v * scale)


def _tcq_max(t: dict):
    q = t["clk_to_q"]
    return None if not q or any(v is None for v in q.values()) else max(q.values())


def row(cell: str, a: float, ntr: int, r: dict) -> tuple[str, bool]:
    """One markdown row and whether everything was measured."""
    t = r["timing"]
    q = t["clk_to_q"]
    p = r["power"]
    tmax = _tcq_max(t)
    ptot = [None if p.get(x) is None else p[x]["P_total"] for x in ALPHAS]
    pdp = [None if (v is None or tmax is None) else v * tmax for v in ptot]
    ebit = [None if v is None else v / DATA_RATE for v in ptot]
    lk = r["leakage"]
    three = lambda vals, s, fmt="{:.1f}": " / ".join(_f(v, s, fmt) for v in vals)
    fall = (f"{_f(q.get('fall_Qrise'), 1e12)} / {_f(q.get('fall_Qfall'), 1e12)}"
            if "fall_Qrise" in q else "n/a (single edge)")
    func = r["functional"]
    cells = [cell, f"{a:.1f}", str(ntr),
             f"{'pass' if func['ok'] else 'FAIL'} ({func['n_checked']})",
             f"{_f(q.get('rise_Qrise'), 1e12)} / {_f(q.get('rise_Qfall'), 1e12)}", fall,
             _f(t["setup_max"], 1e12), _f(t["hold_max"], 1e12),
             three(ptot, 1e6, "{:.2f}"), three(pdp, 1e15, "{:.2f}"), three(ebit, 1e15, "{:.1f}"),
             f"{_f(lk['mean'], 1e9, '{:.2f}')} / {_f(lk['max'], 1e9, '{:.2f}')}"]
    measured = (func["ok"] and tmax is not None and t["setup_max"] is not None and
                t["hold_max"] is not None and None not in ptot and lk["mean"] is not None)
    return "| " + " | ".join(cells) + " |", measured


HEAD = ("| cell | area [um2] | transistors | Fig. 14 (slots) | CLK rise -> Q rise / fall [ps] "
        "| CLK fall -> Q rise / fall [ps] | setup [ps] | hold [ps] | P_total 10 / 25 / 50 % [uW] "
        "| PDP 10 / 25 / 50 % [fJ] | energy per bit 10 / 25 / 50 % [fJ] | leakage mean / max [nW] |")


def markdown(results: dict, areas: dict, ntr: dict, corners, seconds: float, jobs: int) -> tuple[str, bool]:
    ok = True
    L = ["# Dual-edge flops against sg13g2_dfrbp_1 (post-extraction)", "",
         "Generated by `make det-report` (palet/detreport.py); do not edit.  Every number is from an",
         "ngspice transient on a Magic RC extracted netlist (palet/extract.py): the six PALET cells built",
         "from their stick files and placed between palet_tap cells, sg13g2_dfrbp_1 extracted from the kit's",
         "own GDS read from $PDK_ROOT at run time (RESET_B tied high, Q_N open).", "",
         "Bench (palet/charz/bench.py, the same for all seven): D and CLK each driven through an inverter",
         "the size of sg13g2_inv_1 from 40 ps source ramps, Q loaded with "
         f"{bench.LOAD * 1e15:g} fF; times pin to pin at 50 % VDD.",
         "",
         "- Fig. 14: the paper's full test pattern (every run of 1-3 transitions of one signal while the",
         "  other holds), Q compared slot by slot with the model of views/palet_det.v (for dfrbp_1: capture",
         "  on the rising edge only); pass and the number of slots checked.",
         "- Clock-to-Q: D settled 1.5 ns before the edge; per clock edge, Q rising / falling.",
         f"- Setup / hold: bisection to 1 ps on the criterion that Q reaches the new value with a clock-to-Q "
         f"at most {bench.PUSH_OUT:.0%}",
         "  above its nominal value; the worst over clock edges and D directions (per-case values in",
         "  build/report/det_<corner>.json).  Negative hold means D may change before the edge.",
         f"- Power at data activity 10 / 25 / 50 % at an equal data rate of {DATA_RATE / 1e6:.0f} Mb/s (a DET "
         f"flop clocked at {DATA_RATE / 2e6:.0f} MHz,",
         f"  dfrbp_1 at {DATA_RATE / 1e6:.0f} MHz), with the paper's driver subtraction: P_total = P_flop + "
         "(P_drvD - P_drvD,unloaded) + (P_drvCLK - P_drvCLK,unloaded).",
         "- PDP = P_total x the worst clock-to-Q of the cell.  Energy per captured bit = P_total / data rate.",
         "- Leakage: DUT supply power after 1 us in each of the 8 static (Q, CLK, D) states; mean / max.",
         "- Area: cell boundary (kit cell: LEF SIZE).  Transistors: devices in the extracted netlist.", ""]
    for corner in corners:
        sec, vdd, temp = sim.CORNERS[corner]
        L += [f"## {corner}: {sec}, {vdd:g} V, {temp:g} C", "", HEAD, "|" + "---|" * 12]
        for c in results:
            line, m = row(c, areas[c], ntr[c], results[c][corner])
            ok &= m
            L.append(line)
        L.append("")
    L += ["## Context: the paper's Table 1 (28 nm, TT, 0.95 V, 27 C, f_clk = 1 GHz)", "",
          "From the FS-TSPC-DET paper (../shared/references/, INDEX.md), Table 1; a different process,",
          "supply and clock, so for orientation only, not a pass mark.  Area is normalised to FS-TSPC-DET = 1.", "",
          "| design (ours) | transistors | normalised area | P_total 10 / 25 / 50 % [uW] "
          "| PDP 10 / 25 / 50 % [fJ] | T_cq [ps] | setup [ps] | hold [ps] |",
          "|" + "---|" * 8]
    for name, ours, n, ar, pw, pdp, tcq, su, ho in PAPER:
        L.append(f"| {name} ({ours}) | {n} | {ar:g} | {' / '.join(f'{v:g}' for v in pw)} | "
                 f"{' / '.join(f'{v:g}' for v in pdp)} | {tcq:g} | {su:g} | {ho:g} |")
    L += ["", f"Run: {len(results)} cells x {len(corners)} corners in {seconds:.0f} s wall "
          f"with at most {jobs} ngspice processes at a time.", ""]
    return "\n".join(L), ok


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("-j", "--jobs", type=int, default=3)
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--corner", nargs="+", default=["tt", "ss"], choices=sorted(sim.CORNERS))
    ap.add_argument("cells", nargs="*", default=CELLS)
    a = ap.parse_args(argv)
    t0 = time.time()
    info = extract_cells(a.cells, a.jobs)
    print(f"extracted {len(a.cells)} cells in {time.time() - t0:.1f} s", flush=True)
    sim.set_jobs(a.jobs)
    work = [(c, k) for c in a.cells for k in a.corner]
    results = {c: {} for c in a.cells}
    # threads only wait on ngspice; sim.set_jobs bounds the processes
    with cf.ThreadPoolExecutor(len(work)) as ex:
        futs = {ex.submit(characterize, c, info[c]["path"], k): (c, k) for c, k in work}
        for n, f in enumerate(cf.as_completed(futs), 1):
            c, k = futs[f]
            results[c][k] = f.result()
            print(f"[{n}/{len(work)}] {c} {k} ({time.time() - t0:.0f} s)", flush=True)
    seconds = time.time() - t0
    jdir = harness.BUILD / "report"
    jdir.mkdir(parents=True, exist_ok=True)
    for k in a.corner:
        (jdir / f"det_{k}.json").write_text(json.dumps({c: results[c][k] for c in a.cells},
                                                        indent=1, default=str))
    text, ok = markdown(results, {c: area(c) for c in a.cells},
                        {c: info[c]["devices"] for c in a.cells}, a.corner, seconds, a.jobs)
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(f".{out.name}.{os.getpid()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, out)
    print(text)
    print(f"wrote {out} in {seconds:.0f} s (-j {a.jobs})" + ("" if ok else "; SOME CELLS FAILED or were not measured"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
