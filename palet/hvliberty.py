"""Liberty (NLDM) views of the PALET double-height 3.3 V cells.

    python -m palet.hvliberty [--corner tt|ss|ff|all] [--out-dir views] [-j N] [--compare] [CELL ...]

writes views/palet_hv_typ_1p20V_3p30V_27C.lib (mos_tt, VDD 1.20 V, VDDH 3.30 V, 27 C),
views/palet_hv_slow_1p08V_3p00V_125C.lib (mos_ss, 1.08 V / 3.00 V, 125 C) and
views/palet_hv_fast_1p32V_3p60V_m40C.lib (mos_ff, 1.32 V / 3.60 V, -40 C).

Everything but the multi-supply part is palet.liberty's: the netlist choice
(netlist_for: Magic RC extraction, else the schematic), areas, the parallel
job runner (characterize), number format, writer W, library preamble and
templates, compare_liberty and its tolerance.  The benches are
palet.charz.nldm's comb_tables / comb_arc / dc_leakage with their
multi-supply arguments: every supply port of the cell gets its own ideal
source, inputs swing to the level of their own domain (HV_SPECS), side inputs
are tied to their non-controlling value, thresholds are fractions of the
output's rail, and internal energy and leakage are written per supply
(related_pg_pin) for the supplies that feed devices.

Which cells: HV_SPECS lists every double-height cell, palet_lsdn_1 included;
a cell is written when it has a layout source (palet.harness.stick_cells(),
i.e. cells/<cell>/<cell>.stick), so a cell whose layout is still a draft is
left out (and named in the file's header) instead of breaking the run.
"""
from __future__ import annotations

import argparse
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Optional, Sequence, Tuple, Union

from palet import liberty as L
from palet.liberty import W, _leak_when, _ns, _pf, _pj, _pw, fnum
from . import ncores

RAILS = ("VDD", "VDDH")
# corner -> (library name, VDD, VDDH); model section and temperature from palet.charz.sim.CORNERS
HV_LIBS = {
    "tt": ("palet_hv_typ_1p20V_3p30V_27C", 1.20, 3.30),
    "ss": ("palet_hv_slow_1p08V_3p00V_125C", 1.08, 3.00),
    "ff": ("palet_hv_fast_1p32V_3p60V_m40C", 1.32, 3.60),
}
# operating ranges of the two domains (over the three corners)
RANGE = {r: (min(v[1 + k] for v in HV_LIBS.values()), max(v[1 + k] for v in HV_LIBS.values()))
         for k, r in enumerate(RAILS)}


@dataclass(frozen=True)
class Spec:
    """kind: 'LH' / 'HL' level shifter, 'iso' isolation clamp, 'phys' no logic.
    domain: signal pin -> rail whose level it swings to.  arcs: (input,
    inverting, {side input: level 0/1}) to the output `out`.  power: supply
    ports that feed devices (internal_power / leakage_power groups)."""
    kind: str
    domain: Dict[str, str] = field(default_factory=dict)
    func: str = ""
    arcs: Tuple[Tuple[str, bool, Dict[str, int]], ...] = ()
    power: Tuple[str, ...] = ()
    enable: str = ""
    out: str = "X"


_LH = Spec("LH", {"A": "VDD", "X": "VDDH"}, "A", (("A", False, {}),), ("VDD", "VDDH"))
HV_SPECS: Dict[str, Spec] = {
    "palet_lsup_1": _LH,
    "palet_lsup_4": _LH,
    "palet_lsupen_1": Spec("LH", {"A": "VDD", "EN": "VDD", "X": "VDDH"}, "A&EN",
                           (("A", False, {"EN": 1}), ("EN", False, {"A": 1})),
                           ("VDD", "VDDH"), enable="EN"),
    # no VDDH device, no VDDH port: A's 3.3 V level is stated by input_signal_level
    "palet_lsdn_1": Spec("HL", {"A": "VDDH", "X": "VDD"}, "A", (("A", False, {}),), ("VDD",)),
    "palet_isolo_1": Spec("iso", {"A": "VDDH", "EN": "VDDH", "X": "VDDH"}, "A&EN",
                          (("A", False, {"EN": 1}), ("EN", False, {"A": 1})), ("VDDH",),
                          enable="EN"),
    "palet_isohi_1": Spec("iso", {"A": "VDDH", "EN": "VDDH", "X": "VDDH"}, "A|!EN",
                          (("A", False, {"EN": 1}), ("EN", True, {"A": 0})), ("VDDH",),
                          enable="EN"),
    "palet_dhtap": Spec("phys"),
    "palet_dhfill_1": Spec("phys"),
    "palet_dhfill_4": Spec("phys"),
    "palet_vddhtie": Spec("phys"),
}


def hv_cells(names: Optional[Sequence[str]] = None) -> List[str]:
    """HV_SPECS cells that have a layout source (stick file), sorted."""
    from palet.harness import stick_cells
    have = set(stick_cells())
    return sorted(c for c in (names or HV_SPECS) if c in have)


def rails(corner: str) -> Dict[str, float]:
    _, vdd, vddh = HV_LIBS[corner]
    return {"VDD": vdd, "VDDH": vddh}


def supply_ports(spice: Path, cell: str) -> List[str]:
    from palet.charz.sim import subckt_ports
    ports = subckt_ports(spice, cell)
    return [r for r in RAILS if r in ports]


def arc_kwargs(cell: str, corner: str, inp: str, spice: Path) -> dict:
    """comb_tables / comb_arc keyword arguments of the arc inp -> out."""
    s = HV_SPECS[cell]
    v = rails(corner)
    side = next(a[2] for a in s.arcs if a[0] == inp)
    return dict(supplies={p: v[p] for p in supply_ports(spice, cell)},
                ties={p: lvl * v[s.domain[p]] for p, lvl in side.items()},
                vin=v[s.domain[inp]], vout=v[s.domain[s.out]])


def leak_kwargs(cell: str, corner: str, spice: Path) -> dict:
    s = HV_SPECS[cell]
    v = rails(corner)
    ins = [a[0] for a in s.arcs]
    return dict(inputs=ins, supplies={p: v[p] for p in supply_ports(spice, cell)},
                levels={p: v[s.domain[p]] for p in ins}, by_supply=True)


def _jobs(cells: Sequence[str], corner: str, nets: Dict[str, L.Netlist]) -> list:
    from palet.charz import nldm
    jobs = []
    for c in cells:
        s = HV_SPECS[c]
        sp = nets[c].path
        for inp, inv, _side in s.arcs:
            kw = arc_kwargs(c, corner, inp, sp)
            jobs.append((3, (c, corner, "arc", inp), f"NLDM tables {inp}->{s.out}",
                         _call, (nldm.comb_tables, (sp, c, inp, s.out, inv, corner, L.SLEWS,
                                                     L.LOADS),
                                 dict(kw, out_supply=s.domain[s.out]))))
        if s.kind != "phys" or L._has_devices(sp, c):
            kw = leak_kwargs(c, corner, sp)
            ins = kw.pop("inputs")
            jobs.append((1, (c, corner, "leak"), "leakage", _call,
                         (nldm.dc_leakage, (sp, c, corner, ins), kw)))
    return jobs


def _call(fn, args, kw):
    return fn(*args, **kw)


# --------------------------------------------------------------------------
# Liberty text
# --------------------------------------------------------------------------
def _range(w: W, attr: str, rail: str):
    lo, hi = RANGE[rail]
    w(f"{attr} ({fnum(lo)}, {fnum(hi)});")


def write_cell(w: W, cell: str, corner: str, res: dict, net: L.Netlist):
    s = HV_SPECS[cell]
    pgs = supply_ports(net.path, cell)
    L._cell_head(w, cell, net)
    if s.kind in ("LH", "HL"):
        w("is_level_shifter : true;")
        w(f"level_shifter_type : {s.kind};")
        _range(w, "input_voltage_range", s.domain["A"])
        _range(w, "output_voltage_range", s.domain[s.out])
    elif s.kind == "iso":
        w("is_isolation_cell : true;")
    lk = res.get((cell, corner, "leak"))
    if lk is None:   # no devices
        w("cell_leakage_power : 0;")
    else:
        ins = [a[0] for a in s.arcs]
        w(f"cell_leakage_power : {_pw(sum(sum(d.values()) for d in lk.values()) / len(lk))};")
        for k, d in sorted(lk.items()):
            for p in s.power:
                w.open("leakage_power ()")
                w(f'when : "{_leak_when(list(zip(ins, k)))}";')
                w(f"value : {_pw(d[p])};")
                w(f'related_pg_pin : "{p}";')
                w.close()
    for p in pgs + ["VSS"]:
        w.open(f"pg_pin ({p})")
        w(f'voltage_name : "{p}";')
        w(f"pg_type : {'primary_ground' if p == 'VSS' else 'primary_power'};")
        if p == "VDD":
            w("std_cell_main_rail : true; /* the middle rail of the double-height row */")
        w.close()
    tabs = {inp: res[(cell, corner, "arc", inp)] for inp, _, _ in s.arcs}
    for inp, _, _ in s.arcs:
        t = tabs[inp]
        dom = s.domain[inp]
        w.open(f"pin ({inp})")
        w("direction : input;")
        w(f'related_power_pin : "{dom if dom in pgs else "VDD"}";')
        w('related_ground_pin : "VSS";')
        if dom not in pgs:
            w(f'input_signal_level : "{dom}"; /* no {dom} pin: the input swings to {dom} */')
        if s.kind in ("LH", "HL"):
            w(f"level_shifter_{'enable' if inp == s.enable else 'data'}_pin : true;")
            _range(w, "input_voltage_range", dom)
        elif s.kind == "iso":
            w(f"isolation_cell_{'enable' if inp == s.enable else 'data'}_pin : true;")
        w(f"capacitance : {_pf((t['cap_rise'] + t['cap_fall']) / 2)};")
        w(f"rise_capacitance : {_pf(t['cap_rise'])};")
        w(f"fall_capacitance : {_pf(t['cap_fall'])};")
        w(f"max_transition : {_ns(L.SLEWS[-1])};")
        w.close()
    if s.arcs:
        odom = s.domain[s.out]
        w.open(f"pin ({s.out})")
        w("direction : output;")
        w(f'related_power_pin : "{odom}";')
        w('related_ground_pin : "VSS";')
        w(f'function : "{s.func}";')
        w(f'power_down_function : "!{odom} + VSS";')
        if s.kind in ("LH", "HL"):
            _range(w, "output_voltage_range", odom)
        w(f"max_capacitance : {_pf(L.LOADS[-1])};")
        for inp, inv, side in s.arcs:
            t = tabs[inp]
            w.open("timing ()")
            w(f'related_pin : "{inp}";')
            if side:
                w("/* " + ", ".join(f"{p}={v}" for p, v in sorted(side.items())) + " */")
            w(f"timing_sense : {'negative_unate' if inv else 'positive_unate'};")
            w("timing_type : combinational;")
            for d in ("rise", "fall"):
                w.table(f"cell_{d}", "delay_3x3", t[d]["delay"], _ns, L.SLEWS, L.LOADS)
                w.table(f"{d}_transition", "delay_3x3", t[d]["transition"], _ns, L.SLEWS, L.LOADS)
            w.close()
        for inp, _, _ in s.arcs:
            for p in s.power:
                w.open("internal_power ()")
                w(f'related_pin : "{inp}";')
                w(f'related_pg_pin : "{p}";')
                for d in ("rise", "fall"):
                    w.table(f"{d}_power", "energy_3x3", tabs[inp][d]["energy_pg"][p], _pj,
                            L.SLEWS, L.LOADS)
                w.close()
        w.close()
    w.close()


def library_text(corner: str, cells: Sequence[str], res: dict, nets: Dict[str, L.Netlist]) -> str:
    from palet.charz.sim import CORNERS
    name, vdd, vddh = HV_LIBS[corner]
    section, _, temp = CORNERS[corner]
    w = W()
    w("/*")
    w(f" {name}: PALET double-height 3.3 V cells for IHP SG13G2, characterised with")
    w(f" ngspice by palet.hvliberty (models {section}, VDD {vdd:.2f} V, VDDH {vddh:.2f} V, {temp:g} C).")
    w(" Inputs: ideal ramps to their own domain's level, 20-80 % transition = index_1;")
    w(" outputs: ideal load = index_2.  Delays 50 % -> 50 % of each pin's own swing,")
    w(" transitions 20 % -> 80 %.  Side inputs held at their non-controlling value.")
    w(" Internal energy and leakage per supply (related_pg_pin); rising outputs exclude")
    w(" the load's C*V^2 from the output rail.  Leakage: DC operating points.")
    w(f" Numbers: {L.NUM_DIGITS} significant digits.  Regenerated files are compared with")
    w(f" palet.liberty.compare_liberty: {L.REL_TOL:.0%} relative or {L.ABS_TOL:g} absolute.")
    w(" Netlists used:")
    for c in cells:
        n = nets[c]
        src = ("extracted (palet.extract, Magic RC)" if n.source == "extracted"
               else "schematic (build/net/" + c + ".spice)")
        w(f"   {c}: {src}")
    missing = [c for c in sorted(HV_SPECS) if c not in cells]
    if missing:
        w(" Not in this file (no layout source yet): " + ", ".join(missing) + ".")
    w("*/")
    w.open(f"library ({name})")
    L.lib_preamble(w, name, vdd, temp, {"VDD": vdd, "VDDH": vddh})
    for c in sorted(cells):
        write_cell(w, c, corner, res, nets[c])
    w.close()
    return "\n".join(w.lines) + "\n"


def lib_path(corner: str, out_dir: Union[str, Path] = L.VIEWS) -> Path:
    return Path(out_dir) / f"{HV_LIBS[corner][0]}.lib"


def generate(corners: Sequence[str], out_dir: Union[str, Path] = L.VIEWS,
             cells: Optional[Sequence[str]] = None, jobs: Optional[int] = None,
             use_extracted: bool = True, log=sys.stderr) -> Tuple[List[Path], float]:
    """Characterise and write one file per corner; returns (paths, wall seconds).
    jobs: parallel ngspice runs (default $PALET_JOBS, else nproc).  Every file is written only after all simulations of all corners passed."""
    unknown = [c for c in (cells or []) if c not in HV_SPECS]
    if unknown:
        raise ValueError(f"not 3.3 V cells: {unknown}")
    cells = hv_cells(cells)
    jobs = jobs or int(os.environ.get("PALET_JOBS", "0")) or None   # default nproc
    res, nets, wall = L.characterize(cells, corners, jobs, use_extracted, log, job_fn=_jobs)
    texts = {corner: library_text(corner, cells, res, nets) for corner in corners}
    out = []
    for corner in corners:
        p = lib_path(corner, out_dir)
        p.parent.mkdir(parents=True, exist_ok=True)
        tmp = p.with_suffix(".lib.tmp")
        tmp.write_text(texts[corner])
        os.replace(tmp, p)
        out.append(p)
    return out, wall


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m palet.hvliberty", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="all", choices=["tt", "ss", "ff", "all"])
    ap.add_argument("--out-dir", default=str(L.VIEWS))
    ap.add_argument("-j", "--jobs", type=int, default=None, help="parallel ngspice runs (default nproc)")
    ap.add_argument("--schematic", action="store_true", help="do not try palet.extract")
    ap.add_argument("--compare", action="store_true",
                    help="compare the written files with the ones in views/ (exit 1 on a difference)")
    a = ap.parse_args(argv)
    os.environ.setdefault("PDK", "ihp-sg13g2")
    corners = ["tt", "ss", "ff"] if a.corner == "all" else [a.corner]
    paths, wall = generate(corners, a.out_dir, None, a.jobs, not a.schematic)
    for p in paths:
        print(f"wrote {p}")
    print(f"characterisation wall time {wall:.1f} s with {a.jobs or ncores()} workers")
    rc = 0
    if a.compare:
        for corner, p in zip(corners, paths):
            ref = lib_path(corner)
            if ref.resolve() == p.resolve():
                continue
            if not ref.exists():
                print(f"{ref}: missing")
                rc = 1
                continue
            diffs = L.compare_liberty(ref, p)
            print(f"{ref.name}: {len(diffs)} differences")
            for d in diffs[:50]:
                print("  " + d)
            rc |= bool(diffs)
    return rc


if __name__ == "__main__":
    sys.exit(main())
