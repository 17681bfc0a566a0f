"""Liberty (NLDM) views of the PALET 1.2 V cells, characterised with ngspice.

    python -m palet.liberty [--corner tt|ss|ff|all] [--out-dir views] [-j N] [CELL ...]

writes views/palet_typ_1p20V_27C.lib (mos_tt, 1.20 V, 27 C),
views/palet_slow_1p08V_125C.lib (mos_ss, 1.08 V, 125 C) and
views/palet_fast_1p32V_m40C.lib (mos_ff, 1.32 V, -40 C).

Netlist per cell: palet.extract.extract(cell) (Magic RC netlist, same ports)
when the module exists and the extraction succeeds, otherwise the schematic
SPICE build/net/<cell>.spice; the header comment of every file says which
one each cell used.  Area: width * height from build/info/<cell>.json (cells
without a layout yet get no area attribute and a comment saying so).

Benches (palet.charz.nldm): ideal PWL ramps with the table's 20-80 %
transition on the inputs, an ideal load capacitor, delays 50 % -> 50 %,
transitions 20 % -> 80 % (slew_derate_from_library 1, as the kit's
sg13g2_stdcell Liberty files), energies from the cell's own supply source.
Dual-edge flops: clock-to-Q tables for the rising and for the falling CLK
edge; setup / hold per CLK edge and D direction as scalars (CLK and D slew
CON_SLEW, load CON_LOAD) by a 10 % clock-to-Q push-out criterion, the first
passing point of a 1 ps grid (palet.charz.nldm.constraint; --seed checks the
committed values first and gives the same numbers in fewer decks).

Determinism and comparison: every number is written with NUM_DIGITS (4)
significant digits, cells sorted by name, no date in the file; ngspice is
deterministic for a given deck, so the same netlists give the same bytes.
compare_liberty(a, b) compares two files structurally (groups, attributes,
strings exactly; comments ignored) and numbers with the stated tolerance
REL_TOL (1 %) relative or ABS_TOL (1e-5, in the file's units) absolute.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Optional, Sequence, Tuple, Union
from . import ncores

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
VIEWS = ROOT / "views"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"

# corner -> (library name, model section, VDD, T)
LIBS = {
    "tt": ("palet_typ_1p20V_27C", "mos_tt", 1.20, 27.0),
    "ss": ("palet_slow_1p08V_125C", "mos_ss", 1.08, 125.0),
    "ff": ("palet_fast_1p32V_m40C", "mos_ff", 1.32, -40.0),
}

# NLDM index values (SI): input transition (20-80 %) x output load
SLEWS = (0.02e-9, 0.1e-9, 0.5e-9)
LOADS = (0.001e-12, 0.01e-12, 0.05e-12)
CON_SLEW = SLEWS[1]
CON_LOAD = LOADS[1]

NUM_DIGITS = 4
REL_TOL = 0.01
ABS_TOL = 1e-5

COMB = {  # cell -> (input, output, inverting)
    "palet_inv_1": ("A", "Y", True), "palet_inv_2": ("A", "Y", True),
    "palet_buf_1": ("A", "Y", False), "palet_buf_2": ("A", "Y", False),
}
# three-state: cell -> (data input, enable (1 = drive), output, inverting)
TRISTATE = {"palet_tinv_1": ("A", "E", "Y", True)}
TIES = {"palet_tiehi": ("H", "1"), "palet_tielo": ("L", "0")}
PHYS = ["palet_tap", "palet_fill_1", "palet_fill_2", "palet_fill_4", "palet_decap_4"]
DET = ["palet_fstspcdet_1", "palet_fstspcdet_2", "palet_sdet_1", "palet_sdet_2",
       "palet_tspcsdet_1", "palet_tspcsdet_2"]
CELLS = sorted(list(COMB) + list(TRISTATE) + list(TIES) + PHYS + DET)

CON_CASES = [(kind, edge, v) for kind in ("setup", "hold") for edge in ("rise", "fall")
             for v in (1, 0)]


# --------------------------------------------------------------------------
# netlists and areas
# --------------------------------------------------------------------------
@dataclass
class Netlist:
    cell: str
    path: Path
    source: str      # "extracted" | "schematic"
    note: str = ""


def netlist_for(cell: str, use_extracted: bool = True) -> Netlist:
    """The extracted netlist when palet.extract is there and works, else the
    schematic SPICE (written by palet.charz.sim.cell_spice if missing)."""
    note = ""
    if use_extracted:
        try:
            from palet.extract import extract  # lazy: written by another engineer
        except ImportError as e:
            note = f"palet.extract not importable ({e.__class__.__name__})"
        else:
            try:
                p = _snapshot(Path(extract(cell)), cell, "extracted")
                return Netlist(cell, p, "extracted", "palet.extract.extract (Magic RC)")
            except Exception as e:  # noqa: BLE001 - no layout yet, extraction failure ...
                note = f"extraction failed: {str(e).splitlines()[0][:80] if str(e) else type(e).__name__}"
    p = BUILD / "net" / f"{cell}.spice"
    if not p.exists():
        from palet.charz.sim import cell_spice
        cell_spice(cell, p)
    return Netlist(cell, _snapshot(p, cell, "schematic"), "schematic", note)


def _snapshot(src: Path, cell: str, source: str) -> Path:
    """Private copy under build/liberty/net/ (others may rewrite build/pex or
    build/net while the characterisation runs)."""
    dst = BUILD / "liberty" / "net" / f"{cell}.{source}.spice"
    dst.parent.mkdir(parents=True, exist_ok=True)
    data = src.read_bytes()
    tmp = dst.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_bytes(data)
    os.replace(tmp, dst)
    return dst


def area_of(cell: str) -> Optional[float]:
    p = BUILD / "info" / f"{cell}.json"
    if not p.exists():
        return None
    d = json.loads(p.read_text())
    return float(d["width"]) * float(d["height"])


def _has_devices(spice: Path, cell: str) -> bool:
    inside = False
    for line in spice.read_text().splitlines():
        t = line.strip().split()
        if not t or t[0].startswith("*"):
            continue
        k = t[0].lower()
        if k == ".subckt":
            inside = t[1] == cell
        elif k.startswith(".ends"):
            inside = False
        elif inside and k[0] in "xm":
            return True
    return False


def _call_kw(fn, args, kw):
    return fn(*args, **kw)


# --------------------------------------------------------------------------
# characterisation jobs
# --------------------------------------------------------------------------
def _jobs(cells: Sequence[str], corner: str, nets: Dict[str, Netlist],
          seeds: Optional[dict] = None) -> list:
    """(cost estimate, key, label, fn, args); key = (cell, corner, what...).
    seeds: key -> expected setup/hold value (constraint_seeds), checked first."""
    from palet.charz import bench, nldm, tristate
    from palet.charz.sim import Dut

    jobs = []
    for c in cells:
        sp = nets[c].path
        if c in COMB:
            i, o, inv = COMB[c]
            jobs.append((2, (c, corner, "comb"), "NLDM tables", nldm.comb_tables,
                         (sp, c, i, o, inv, corner, SLEWS, LOADS)))
            jobs.append((1, (c, corner, "leak"), "leakage", nldm.dc_leakage, (sp, c, corner, [i])))
        elif c in TRISTATE:
            i, e, o, inv = TRISTATE[c]
            vdd = LIBS[corner][2]
            jobs.append((2, (c, corner, "comb"), f"NLDM tables {i}->{o} ({e}=1)", _call_kw,
                         (nldm.comb_tables, (sp, c, i, o, inv, corner, SLEWS, LOADS),
                          dict(ties={e: vdd}))))
            jobs.append((2, (c, corner, "enable"), f"NLDM tables {e}->{o} (three-state enable)",
                         tristate.enable_tables, (sp, c, e, o, i, inv, corner, SLEWS, LOADS)))
            jobs.append((1, (c, corner, "leak"), "leakage", nldm.dc_leakage, (sp, c, corner, [i, e])))
        elif c in TIES or c in PHYS:
            if _has_devices(sp, c):
                jobs.append((1, (c, corner, "leak"), "leakage", nldm.dc_leakage, (sp, c, corner, [])))
        elif c in DET:
            for kind, edge, v in CON_CASES:
                key = (c, corner, "con", kind, edge, v)
                seed = (seeds or {}).get(key)
                jobs.append((5 if seed is not None else 30, key,
                             f"{kind} {edge} D={v}" + (" (seeded)" if seed is not None else ""),
                             nldm.constraint,
                             (sp, c, corner, kind, edge, v, CON_SLEW, CON_LOAD, seed)))
            for k, s in enumerate(SLEWS):
                jobs.append((10, (c, corner, "ftab", k), f"clock-to-Q tables slew {s * 1e9:g} ns",
                             nldm.flop_tables, (sp, c, corner, s, LOADS)))
            jobs.append((6, (c, corner, "fleak"), "leakage (8 states)", bench.leakage,
                         (Dut(sp, c), corner)))
        else:
            raise ValueError(f"unknown cell {c}")
    return jobs


CACHE = BUILD / "liberty" / "cache"


def _stable(a):
    """repr-stable form of a job argument: functions by name, not address."""
    if callable(a):
        return f"{a.__module__}.{a.__qualname__}"
    if isinstance(a, (tuple, list)):
        return type(a)(_stable(x) for x in a)
    if isinstance(a, dict):
        return {k: _stable(v) for k, v in a.items()}
    return a


def _cache_file(key, fn, args, nets: Dict[str, Netlist]) -> Path:
    """Result cache entry: hashed from the job key, arguments, the netlist
    text and the bench sources, so any change re-simulates."""
    import hashlib
    from palet.charz import bench, nldm, sim
    h = hashlib.sha1()
    h.update(repr((key, fn.__module__, fn.__name__)).encode())
    h.update(repr([_stable(a) for a in args if not isinstance(a, (Path,))]).encode())
    h.update(nets[key[0]].path.read_bytes())
    for m in (nldm, bench, sim):
        h.update(Path(m.__file__).read_bytes())
    if fn.__module__ not in (nldm.__name__, bench.__name__, sim.__name__, __name__):
        h.update(Path(sys.modules[fn.__module__].__file__).read_bytes())
    return CACHE / f"{key[0]}_{key[1]}_{h.hexdigest()[:20]}.pkl"


def characterize(cells: Sequence[str], corners: Sequence[str], jobs: Optional[int] = None,
                 use_extracted: bool = True, log=sys.stderr,
                 cache: bool = False, job_fn=None,
                 nets: Optional[Dict[str, Netlist]] = None,
                 seeds: Optional[dict] = None) -> Tuple[dict, Dict[str, Netlist], float]:
    """Run every simulation of `cells` x `corners` on `jobs` workers (default
    nproc); job_fn(cells, corner, nets) lists the jobs (default _jobs).
    cache: reuse results of identical jobs from build/liberty/cache (same
    netlist bytes, arguments and bench sources).  A failing job stops the
    run (pending jobs are cancelled) and is re-raised.  Returns (results by
    key, netlists, wall seconds).  nets: netlists already taken (netlist_for),
    e.g. snapshots made before other work started rebuilding the cells.
    seeds: passed to the default job list (constraint_seeds)."""
    import pickle
    t0 = time.time()
    nets = {c: (nets or {}).get(c) or netlist_for(c, use_extracted) for c in cells}
    for c in cells:
        n = nets[c]
        print(f"netlist {c}: {n.source} {n.path.relative_to(ROOT) if n.path.is_relative_to(ROOT) else n.path}"
              + (f" ({n.note})" if n.note else ""), file=log, flush=True)
    todo = []
    for corner in corners:
        todo += job_fn(cells, corner, nets) if job_fn else _jobs(cells, corner, nets, seeds)
    todo.sort(key=lambda j: -j[0])  # longest first
    workers = jobs or ncores()
    res = {}
    n = len(todo)
    done = 0
    ex = cf.ThreadPoolExecutor(workers)
    try:
        futs = {}
        for cost, key, label, fn, args in todo:
            cf_path = _cache_file(key, fn, args, nets) if cache else None
            if cf_path is not None and cf_path.exists():
                res[key] = pickle.loads(cf_path.read_bytes())
                done += 1
                print(f"[{done}/{n}] {key[0]} {key[1]}: {label} (cached)", file=log, flush=True)
                continue
            futs[ex.submit(_timed, fn, args)] = (key, label, cf_path)
        for f in cf.as_completed(futs):
            key, label, cf_path = futs[f]
            done += 1
            try:
                val, dt = f.result()
            except Exception as e:
                print(f"[{done}/{n}] {key[0]} {key[1]}: {label} FAILED: {e}", file=log, flush=True)
                for g in futs:
                    g.cancel()
                raise
            res[key] = val
            if cf_path is not None:
                cf_path.parent.mkdir(parents=True, exist_ok=True)
                tmp = cf_path.with_suffix(".tmp")
                tmp.write_bytes(pickle.dumps(val))
                os.replace(tmp, cf_path)
            print(f"[{done}/{n}] {key[0]} {key[1]}: {label} ({dt:.1f} s)", file=log, flush=True)
    finally:
        ex.shutdown(wait=True, cancel_futures=True)
    return res, nets, time.time() - t0


def _timed(fn, args):
    t = time.time()
    return fn(*args), time.time() - t


# --------------------------------------------------------------------------
# Liberty text
# --------------------------------------------------------------------------
def fnum(v: float) -> str:
    """Fixed number format: NUM_DIGITS significant digits, no '-0'."""
    if v == 0 or abs(v) < 1e-30:
        return "0"
    s = f"{v:.{NUM_DIGITS}g}"
    if "e" in s:
        m, e = s.split("e")
        s = f"{m}e{int(e)}"
    return "0" if s in ("-0", "0") else s


def _ns(v):
    return fnum(v * 1e9)


def _pf(v):
    return fnum(v * 1e12)


def _pj(v):
    return fnum(v * 1e12)


def _pw(v):
    return fnum(v * 1e12)


def _row(vals, conv):
    return '"' + ", ".join(conv(x) for x in vals) + '"'


class W:
    def __init__(self):
        self.lines: List[str] = []
        self.ind = 0

    def __call__(self, s: str = ""):
        self.lines.append("  " * self.ind + s if s else "")

    def open(self, s: str):
        self(s + " {")
        self.ind += 1

    def close(self):
        self.ind -= 1
        self("}")

    def table(self, name: str, tmpl: str, rows: List[List[float]], conv, idx1=None, idx2=None):
        self.open(f"{name} ({tmpl})")
        if idx1 is not None:
            self(f'index_1 ("{", ".join(_ns(x) for x in idx1)}");')
        if idx2 is not None:
            self(f'index_2 ("{", ".join(_pf(x) for x in idx2)}");')
        if len(rows) == 1:
            self(f"values ({_row(rows[0], conv)});")
        else:
            self("values ( \\")
            for k, r in enumerate(rows):
                self("  " + _row(r, conv) + (", \\" if k < len(rows) - 1 else " \\"))
            self(");")
        self.close()


def kit_conventions() -> dict:
    """Units and thresholds of the kit's typical sg13g2_stdcell Liberty file,
    read at run time (the writer uses the same values; a mismatch is reported
    by the CLI, not silently changed)."""
    keys = ("time_unit", "voltage_unit", "current_unit", "capacitive_load_unit",
            "leakage_power_unit", "pulling_resistance_unit", "input_threshold_pct_rise",
            "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
            "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
            "slew_derate_from_library", "delay_model")
    out = {}
    if not KIT_LIB.exists():
        return out
    with open(KIT_LIB) as f:
        head = f.read(20000)
    for k in keys:
        m = re.search(rf"^\s*{k}\s*(?::\s*([^;]+);|\(([^)]*)\)\s*;)", head, re.M)
        if m:
            out[k] = (m.group(1) or m.group(2)).strip().strip('"').replace(" ", "")
    return out


LIB_ATTRS = [  # (name, value text) as written; same conventions as the kit's files
    ("delay_model", "table_lookup"),
    ("time_unit", '"1ns"'),
    ("voltage_unit", '"1V"'),
    ("current_unit", '"1uA"'),
    ("pulling_resistance_unit", '"1kohm"'),
    ("leakage_power_unit", '"1pW"'),
    ("input_threshold_pct_rise", "50"),
    ("input_threshold_pct_fall", "50"),
    ("output_threshold_pct_rise", "50"),
    ("output_threshold_pct_fall", "50"),
    ("slew_lower_threshold_pct_rise", "20"),
    ("slew_lower_threshold_pct_fall", "20"),
    ("slew_upper_threshold_pct_rise", "80"),
    ("slew_upper_threshold_pct_fall", "80"),
    ("slew_derate_from_library", "1"),
]


def check_kit_conventions() -> List[str]:
    """Differences between LIB_ATTRS (+ capacitive_load_unit 1 pF) and the kit's file."""
    kit = kit_conventions()
    ours = {k: v.strip('"') for k, v in LIB_ATTRS}
    ours["capacitive_load_unit"] = "1,pf"
    return [f"{k}: ours {ours[k]!r}, kit {kit[k]!r}" for k in ours
            if k in kit and kit[k].lower() != ours[k].lower()]


def _leak_when(pins_vals: Sequence[Tuple[str, int]]) -> str:
    return "&".join(p if v else f"!{p}" for p, v in pins_vals)


def _pg(w: W):
    w.open("pg_pin (VDD)")
    w("pg_type : primary_power;")
    w('voltage_name : "VDD";')
    w.close()
    w.open("pg_pin (VSS)")
    w("pg_type : primary_ground;")
    w('voltage_name : "VSS";')
    w.close()


def _related_pg(w: W):
    w('related_power_pin : "VDD";')
    w('related_ground_pin : "VSS";')


def _leakage_groups(w: W, states: Dict[str, float]):
    for when, val in states.items():
        w.open("leakage_power ()")
        w(f'when : "{when}";')
        w(f"value : {_pw(val)};")
        w('related_pg_pin : "VDD";')
        w.close()


def _cell_head(w: W, cell: str, net: Netlist):
    a = area_of(cell)
    w.open(f"cell ({cell})")
    w(f"/* netlist: {net.source} */")
    if a is None:
        w("/* area: no layout yet (build/info/" + cell + ".json missing): no area attribute */")
    else:
        w(f"area : {fnum(a)};")


def write_cell(w: W, cell: str, corner: str, res: dict, net: Netlist):
    vdd = LIBS[corner][2]
    _cell_head(w, cell, net)
    if cell in COMB:
        inp, out, inv = COMB[cell]
        t = res[(cell, corner, "comb")]
        lk = res[(cell, corner, "leak")]
        w(f"cell_leakage_power : {_pw(sum(lk.values()) / len(lk))};")
        _leakage_groups(w, {_leak_when([(inp, k[0])]): v for k, v in sorted(lk.items())})
        _pg(w)
        _input_pin(w, inp, t["cap_rise"], t["cap_fall"])
        w.open(f"pin ({out})")
        w("direction : output;")
        _related_pg(w)
        w(f'function : "{"!" if inv else ""}{inp}";')
        w(f"max_capacitance : {_pf(LOADS[-1])};")
        _timing(w, inp, "negative_unate" if inv else "positive_unate", "combinational", t)
        _internal_power(w, inp, t)
        w.close()
    elif cell in TRISTATE:
        _write_tristate(w, cell, corner, res)
    elif cell in TIES:
        pin, fn = TIES[cell]
        lk = res.get((cell, corner, "leak"), {(): 0.0})
        w(f"cell_leakage_power : {_pw(lk[()])};")
        _pg(w)
        w.open(f"pin ({pin})")
        w("direction : output;")
        _related_pg(w)
        w(f'function : "{fn}";')
        w.close()
    elif cell in PHYS:
        lk = res.get((cell, corner, "leak"), {(): 0.0})
        w(f"cell_leakage_power : {_pw(lk[()])};")
        _pg(w)
    elif cell in DET:
        _write_det(w, cell, corner, res)
    w.close()


def _input_pin(w: W, pin: str, cap_rise: float, cap_fall: float):
    w.open(f"pin ({pin})")
    w("direction : input;")
    _related_pg(w)
    w(f"capacitance : {_pf((cap_rise + cap_fall) / 2)};")
    w(f"rise_capacitance : {_pf(cap_rise)};")
    w(f"fall_capacitance : {_pf(cap_fall)};")
    w(f"max_transition : {_ns(SLEWS[-1])};")
    w.close()


def _write_tristate(w: W, cell: str, corner: str, res: dict):
    """Data arc (enable held at 1) and the three-state enable arc; no disable
    arc (palet.charz.nldm.enable_tables says why)."""
    inp, en, out, inv = TRISTATE[cell]
    t = res[(cell, corner, "comb")]
    te = res[(cell, corner, "enable")]
    lk = res[(cell, corner, "leak")]
    w(f"cell_leakage_power : {_pw(sum(lk.values()) / len(lk))};")
    _leakage_groups(w, {_leak_when([(inp, k[0]), (en, k[1])]): v for k, v in sorted(lk.items())})
    _pg(w)
    _input_pin(w, inp, t["cap_rise"], t["cap_fall"])
    _input_pin(w, en, te["cap_rise"], te["cap_fall"])
    w.open(f"pin ({out})")
    w("direction : output;")
    _related_pg(w)
    w(f'function : "{"!" if inv else ""}{inp}";')
    w(f'three_state : "!{en}";')
    w(f"max_capacitance : {_pf(LOADS[-1])};")
    _timing(w, inp, "negative_unate" if inv else "positive_unate", "combinational", t)
    _timing(w, en, "positive_unate", "three_state_enable", te)
    _internal_power(w, inp, t)
    w.close()


def _timing(w: W, related: str, sense: str, ttype: str, t: dict):
    """A timing group with delay and transition tables for both output directions."""
    w.open("timing ()")
    w(f'related_pin : "{related}";')
    w(f"timing_sense : {sense};")
    w(f"timing_type : {ttype};")
    for d in ("rise", "fall"):
        w.table(f"cell_{d}", "delay_3x3", t[d]["delay"], _ns, SLEWS, LOADS)
        w.table(f"{d}_transition", "delay_3x3", t[d]["transition"], _ns, SLEWS, LOADS)
    w.close()


def _internal_power(w: W, related: str, t: dict):
    w.open("internal_power ()")
    w(f'related_pin : "{related}";')
    for d in ("rise", "fall"):
        w.table(f"{d}_power", "energy_3x3", t[d]["energy"], _pj, SLEWS, LOADS)
    w.close()


def _write_det(w: W, cell: str, corner: str, res: dict):
    tabs = [res[(cell, corner, "ftab", k)] for k in range(len(SLEWS))]
    con = {(kind, edge, v): res[(cell, corner, "con", kind, edge, v)] for kind, edge, v in CON_CASES}
    lk = res[(cell, corner, "fleak")]
    w("dont_use : true; /* Yosys would map it as a single-edge flop: instantiate by hand */")
    w(f"cell_leakage_power : {_pw(lk['mean'])};")
    states = {}
    for key, v in sorted(lk["states"].items()):
        m = re.fullmatch(r"Q(\d)_CLK(\d)_D(\d)", key)
        q, c, d = (int(x) for x in m.groups())
        states[_leak_when([("CLK", c), ("D", d), ("Q", q)])] = v
    _leakage_groups(w, dict(sorted(states.items())))
    _pg(w)
    w("/* dual-edge-triggered: Q takes D on BOTH edges of CLK.  Liberty's ff group has")
    w("   one clocked_on; the falling-edge capture is described by the falling_edge")
    w("   delay arcs and the setup_falling / hold_falling checks below. */")
    w.open("ff (IQ, IQN)")
    w('clocked_on : "CLK";')
    w('next_state : "D";')
    w.close()
    mean = lambda xs: sum(xs) / len(xs)
    # CLK
    w.open("pin (CLK)")
    w("direction : input;")
    w("clock : true;")
    _related_pg(w)
    cr = mean([t["clk_cap"]["rise"] for t in tabs])
    cf_ = mean([t["clk_cap"]["fall"] for t in tabs])
    w(f"capacitance : {_pf((cr + cf_) / 2)};")
    w(f"rise_capacitance : {_pf(cr)};")
    w(f"fall_capacitance : {_pf(cf_)};")
    w(f"max_transition : {_ns(SLEWS[-1])};")
    w.open("internal_power ()")
    w("/* CLK edge without a Q change */")
    for d in ("rise", "fall"):
        w.table(f"{d}_power", "energy_slew_3", [[t["clk_energy"][d] for t in tabs]], _pj, SLEWS)
    w.close()
    w.close()
    # D
    w.open("pin (D)")
    w("direction : input;")
    _related_pg(w)
    dr = mean([t["d_cap"]["rise"] for t in tabs])
    df = mean([t["d_cap"]["fall"] for t in tabs])
    w(f"capacitance : {_pf((dr + df) / 2)};")
    w(f"rise_capacitance : {_pf(dr)};")
    w(f"fall_capacitance : {_pf(df)};")
    w(f"max_transition : {_ns(SLEWS[-1])};")
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            w.open("timing ()")
            w('related_pin : "CLK";')
            w(f"timing_type : {kind}_{'rising' if edge == 'rise' else 'falling'};")
            w(f"/* CLK and D transition {_ns(CON_SLEW)} ns, Q load {_pf(CON_LOAD)} pF, "
              f"{int(round(100 * 0.10))} % clock-to-Q push-out */")
            for v, d in ((1, "rise"), (0, "fall")):
                w.table(f"{d}_constraint", "scalar", [[con[(kind, edge, v)][0]]], _ns)
            w.close()
    w.open("internal_power ()")
    w("/* D edge without a CLK edge */")
    for d in ("rise", "fall"):
        w.table(f"{d}_power", "energy_slew_3", [[t["d_energy"][d] for t in tabs]], _pj, SLEWS)
    w.close()
    w.close()
    # Q
    w.open("pin (Q)")
    w("direction : output;")
    _related_pg(w)
    w('function : "IQ";')
    w(f"max_capacitance : {_pf(LOADS[-1])};")
    for edge in ("rise", "fall"):
        w.open("timing ()")
        w('related_pin : "CLK";')
        w(f"timing_type : {'rising_edge' if edge == 'rise' else 'falling_edge'};")
        w("timing_sense : non_unate;")
        for qd in ("rise", "fall"):
            w.table(f"cell_{qd}", "delay_3x3", [t["delay"][(edge, qd)] for t in tabs], _ns,
                    SLEWS, LOADS)
            w.table(f"{qd}_transition", "delay_3x3", [t["transition"][(edge, qd)] for t in tabs],
                    _ns, SLEWS, LOADS)
        w.close()
    w.open("internal_power ()")
    w('related_pin : "CLK";')
    w("/* mean of the rising- and falling-edge captures; the CLK pin's own energy is excluded */")
    for qd in ("rise", "fall"):
        w.table(f"{qd}_power", "energy_3x3", [t["energy"][qd] for t in tabs], _pj, SLEWS, LOADS)
    w.close()
    w.close()


def lib_preamble(w: W, name: str, vdd: float, temp: float, rails: Dict[str, float]):
    """Library-level attributes, operating conditions and table templates
    (shared with palet.hvliberty); rails: supply name -> volts for voltage_map."""
    w("technology (cmos);")
    for k, v in LIB_ATTRS:
        w(f"{k} : {v};")
    w("capacitive_load_unit (1, pf);")
    w(f"nom_process : 1;")
    w(f"nom_voltage : {fnum(vdd)};")
    w(f"nom_temperature : {fnum(temp)};")
    w(f"default_max_transition : {_ns(SLEWS[-1])};")
    for r, v in rails.items():
        w(f"voltage_map ({r}, {fnum(v)});")
    w("voltage_map (VSS, 0);")
    w.open(f"operating_conditions ({name})")
    w("process : 1;")
    w(f"temperature : {fnum(temp)};")
    w(f"voltage : {fnum(vdd)};")
    w.close()
    w(f"default_operating_conditions : {name};")
    w.open("lu_table_template (delay_3x3)")
    w("variable_1 : input_net_transition;")
    w("variable_2 : total_output_net_capacitance;")
    w(f'index_1 ("{", ".join(_ns(x) for x in SLEWS)}");')
    w(f'index_2 ("{", ".join(_pf(x) for x in LOADS)}");')
    w.close()
    w.open("power_lut_template (energy_3x3)")
    w("variable_1 : input_transition_time;")
    w("variable_2 : total_output_net_capacitance;")
    w(f'index_1 ("{", ".join(_ns(x) for x in SLEWS)}");')
    w(f'index_2 ("{", ".join(_pf(x) for x in LOADS)}");')
    w.close()
    w.open("power_lut_template (energy_slew_3)")
    w("variable_1 : input_transition_time;")
    w(f'index_1 ("{", ".join(_ns(x) for x in SLEWS)}");')
    w.close()


def library_text(corner: str, cells: Sequence[str], res: dict, nets: Dict[str, Netlist]) -> str:
    name, section, vdd, temp = LIBS[corner]
    w = W()
    w("/*")
    w(f" {name}: PALET 1.2 V cells for IHP SG13G2, characterised with ngspice")
    w(f" by palet.liberty (models {section}, VDD {vdd:.2f} V, {temp:g} C).")
    w(" Inputs: ideal ramps, 20-80 % transition = index_1; outputs: ideal load = index_2.")
    w(" Delays 50 % -> 50 %, transitions 20 % -> 80 %.  Internal energy from the cell's")
    w(" supply: rising outputs exclude the load's C*VDD^2; negative values are charge")
    w(" returned to VDD (gate-to-source coupling).  Leakage: DC operating points")
    w(" (flops: 1 us static states, palet.charz.bench.leakage).")
    w(f" Numbers: {NUM_DIGITS} significant digits.  Regenerated files are compared with")
    w(f" palet.liberty.compare_liberty: {REL_TOL:.0%} relative or {ABS_TOL:g} absolute.")
    w(" Netlists used:")
    for c in cells:
        n = nets[c]
        src = ("extracted (palet.extract, Magic RC)" if n.source == "extracted"
               else "schematic (build/net/" + c + ".spice)")
        w(f"   {c}: {src}")
    w(" Dual-edge flops (palet_*det_*): dont_use, clocked_on CLK with rising_edge AND")
    w(" falling_edge arcs; they capture on both clock edges.")
    w("*/")
    w.open(f"library ({name})")
    lib_preamble(w, name, vdd, temp, {"VDD": vdd})
    for c in sorted(cells):
        write_cell(w, c, corner, res, nets[c])
    w.close()
    return "\n".join(w.lines) + "\n"


def lib_path(corner: str, out_dir: Union[str, Path] = VIEWS) -> Path:
    return Path(out_dir) / f"{LIBS[corner][0]}.lib"


def constraint_seeds(corners: Sequence[str], lib_dir: Union[str, Path] = VIEWS) -> dict:
    """The setup/hold values of the DET flops in the Liberty files of `lib_dir`,
    keyed like the constraint jobs: (cell, corner, "con", kind, edge, v) -> s.
    A missing file or value gives no seed (the search then starts from scratch)."""
    seeds = {}
    for corner in corners:
        p = lib_path(corner, lib_dir)
        if not p.exists():
            continue
        lib = parse_liberty(p.read_text())
        for cell in lib.sub("cell"):
            name = cell.args[0]
            if name not in DET:
                continue
            for kind, edge, v in CON_CASES:
                ttype = f"{kind}_{'rising' if edge == 'rise' else 'falling'}"
                try:
                    t = timing_group(lib, name, "D", "CLK", ttype)
                    vals = numbers(next(x for k, x in t.sub(f"{'rise' if v else 'fall'}_constraint")[0].attrs
                                        if k == "values"))
                except (StopIteration, LookupError):   # no such group or value: no seed
                    continue
                if vals:
                    seeds[(name, corner, "con", kind, edge, v)] = vals[0] * 1e-9
    return seeds


def generate(corners: Sequence[str], out_dir: Union[str, Path] = VIEWS,
             cells: Sequence[str] = CELLS, jobs: Optional[int] = None,
             use_extracted: bool = True, log=sys.stderr,
             cache: bool = False, nets: Optional[Dict[str, Netlist]] = None,
             seeds: Optional[dict] = None) -> Tuple[List[Path], float]:
    """Characterise and write one file per corner; returns (paths, wall seconds).
    seeds: setup/hold values to check first (constraint_seeds); the numbers
    written are the same with or without them (palet.charz.nldm.constraint)."""
    res, nets, wall = characterize(cells, corners, jobs, use_extracted, log, cache, nets=nets,
                                   seeds=seeds)
    out = []
    for corner in corners:
        p = lib_path(corner, out_dir)
        p.parent.mkdir(parents=True, exist_ok=True)
        tmp = p.with_suffix(".lib.tmp")
        tmp.write_text(library_text(corner, cells, res, nets))
        os.replace(tmp, p)
        out.append(p)
    return out, wall


# --------------------------------------------------------------------------
# Liberty reader and comparison
# --------------------------------------------------------------------------
@dataclass
class Group:
    kind: str
    args: List[str]
    attrs: List[Tuple[str, List[str]]] = field(default_factory=list)  # simple and complex
    groups: List["Group"] = field(default_factory=list)

    def sub(self, kind: str, *args: str) -> List["Group"]:
        return [g for g in self.groups if g.kind == kind and (not args or g.args[:len(args)] == list(args))]

    def attr(self, name: str) -> Optional[List[str]]:
        for k, v in self.attrs:
            if k == name:
                return v
        return None


_TOK = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


def _tokens(text: str) -> List[str]:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\s*\n", " ", text)
    return _TOK.findall(text)


def parse_liberty(text: str) -> Group:
    """Minimal Liberty parser: groups `kind (args) { ... }`, simple attributes
    `name : value ;`, complex attributes `name (args) ;`."""
    toks = _tokens(text)
    pos = 0

    def unq(t):
        return t[1:-1] if t.startswith('"') else t

    def parse_args():
        nonlocal pos
        assert toks[pos] == "("
        pos += 1
        args = []
        while toks[pos] != ")":
            if toks[pos] != ",":
                args.append(unq(toks[pos]))
            pos += 1
        pos += 1
        return args

    def parse_body(g: Group):
        nonlocal pos
        while pos < len(toks) and toks[pos] != "}":
            name = toks[pos]
            pos += 1
            if toks[pos] == ":":
                pos += 1
                vals = []
                while toks[pos] != ";":
                    vals.append(unq(toks[pos]))
                    pos += 1
                pos += 1
                g.attrs.append((name, vals))
            elif toks[pos] == "(":
                args = parse_args()
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    sub = Group(name, args)
                    parse_body(sub)
                    assert toks[pos] == "}"
                    pos += 1
                    g.groups.append(sub)
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g.attrs.append((name, args))
            else:
                raise ValueError(f"Liberty parse error near token {pos}: {toks[pos - 1:pos + 3]}")

    root = Group("<root>", [])
    parse_body(root)
    libs = root.sub("library")
    if len(libs) != 1:
        raise ValueError("expected exactly one library group")
    return libs[0]


def numbers(vals: Sequence[str]) -> Optional[List[float]]:
    """All numbers in attribute values (comma lists inside strings split), or
    None when a value is not numeric."""
    out = []
    for v in vals:
        for part in v.split(","):
            part = part.strip()
            if not part:
                continue
            try:
                out.append(float(part))
            except ValueError:
                return None
    return out


def _group_key(g: Group) -> str:
    """Stable identity of a group among its siblings."""
    extra = []
    for a in ("related_pin", "timing_type", "when"):
        v = g.attr(a)
        if v:
            extra.append(f"{a}={v[0]}")
    return f"{g.kind}({','.join(g.args)})" + ("[" + ",".join(extra) + "]" if extra else "")


def _close(x: float, y: float, rel: float, abs_: float) -> bool:
    return abs(x - y) <= max(rel * max(abs(x), abs(y)), abs_)


def _cmp_group(a: Group, b: Group, path: str, out: List[str], rel: float, abs_: float):
    def bykey(items):
        d: Dict[str, list] = {}
        for k, v in items:
            d.setdefault(k, []).append(v)
        return d

    aa, ba = bykey(a.attrs), bykey(b.attrs)
    for k in sorted(set(aa) | set(ba)):
        if k not in aa or k not in ba:
            out.append(f"{path}: attribute {k} only in {'a' if k in aa else 'b'}")
            continue
        if len(aa[k]) != len(ba[k]):
            out.append(f"{path}: attribute {k} count {len(aa[k])} != {len(ba[k])}")
            continue
        for va, vb in zip(aa[k], ba[k]):
            na, nb = numbers(va), numbers(vb)
            if na is not None and nb is not None:
                if len(na) != len(nb):
                    out.append(f"{path}.{k}: {len(na)} numbers != {len(nb)}")
                    continue
                for i, (x, y) in enumerate(zip(na, nb)):
                    if not _close(x, y, rel, abs_):
                        out.append(f"{path}.{k}[{i}]: {x:g} != {y:g}")
            elif va != vb:
                out.append(f"{path}.{k}: {va} != {vb}")
    ag = bykey((_group_key(g), g) for g in a.groups)
    bg = bykey((_group_key(g), g) for g in b.groups)
    for k in sorted(set(ag) | set(bg)):
        if k not in ag or k not in bg:
            out.append(f"{path}: group {k} only in {'a' if k in ag else 'b'}")
            continue
        if len(ag[k]) != len(bg[k]):
            out.append(f"{path}: group {k} count {len(ag[k])} != {len(bg[k])}")
            continue
        for x, y in zip(ag[k], bg[k]):
            _cmp_group(x, y, f"{path}/{k}", out, rel, abs_)


def _as_group(x) -> Group:
    if isinstance(x, Group):
        return x
    p = Path(x) if not (isinstance(x, str) and "{" in x) else None
    return parse_liberty(p.read_text() if p is not None else x)


def compare_liberty(a, b, rel: float = REL_TOL, abs_: float = ABS_TOL,
                    cells: Optional[Sequence[str]] = None) -> List[str]:
    """Differences between two Liberty files (paths, texts or parsed
    groups): structure, names and strings exactly, numbers within
    max(rel * |value|, abs_); comments ignored.  `cells`: compare only these
    cells (and the library-level attributes and templates).  Empty list = equal."""
    ga, gb = _as_group(a), _as_group(b)
    if cells is not None:
        keep = set(cells)
        ga = Group(ga.kind, ga.args, ga.attrs,
                   [g for g in ga.groups if g.kind != "cell" or g.args[0] in keep])
        gb = Group(gb.kind, gb.args, gb.attrs,
                   [g for g in gb.groups if g.kind != "cell" or g.args[0] in keep])
    out: List[str] = []
    if ga.args != gb.args:
        out.append(f"library name {ga.args} != {gb.args}")
    _cmp_group(ga, gb, f"library({','.join(ga.args)})", out, rel, abs_)
    return out


def format_group(g: Group, ind: int = 0) -> str:
    """Liberty text of a parsed group (comments are not kept): for damaged
    copies in tests."""
    pad = "  " * ind
    out = [f"{pad}{g.kind} ({', '.join(g.args)}) {{"]
    simple_q = {"function", "related_pin", "when", "related_power_pin", "related_ground_pin",
                "related_pg_pin", "voltage_name", "clocked_on", "next_state", "time_unit",
                "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"}
    for k, v in g.attrs:
        if k in ("index_1", "index_2", "values"):
            out.append(f"{pad}  {k} (" + ", ".join(f'"{x}"' for x in v) + ");")
        elif k in ("capacitive_load_unit", "voltage_map", "technology"):
            out.append(f"{pad}  {k} ({', '.join(v)});")
        else:
            val = " ".join(v)
            out.append(f'{pad}  {k} : "{val}";' if k in simple_q else f"{pad}  {k} : {val};")
    for sub in g.groups:
        out.append(format_group(sub, ind + 1))
    out.append(f"{pad}}}")
    return "\n".join(out)


def header_netlists(path: Union[str, Path]) -> Dict[str, str]:
    """cell -> 'extracted' | 'schematic' from a written file's header comment."""
    out = {}
    for m in re.finditer(r"^\s+(palet_\w+): (extracted|schematic) ", Path(path).read_text(), re.M):
        out[m.group(1)] = m.group(2)
    return out


# --------------------------------------------------------------------------
# table access (tests)
# --------------------------------------------------------------------------
def cell_group(lib: Group, cell: str) -> Group:
    g = lib.sub("cell", cell)
    if not g:
        raise KeyError(cell)
    return g[0]


def timing_group(lib: Group, cell: str, pin: str, related: str, timing_type: str) -> Group:
    for t in cell_group(lib, cell).sub("pin", pin)[0].sub("timing"):
        if t.attr("related_pin") == [related] and t.attr("timing_type") == [timing_type]:
            return t
    raise KeyError((cell, pin, related, timing_type))


def table(g: Group, name: str) -> Tuple[List[float], List[float], List[List[float]]]:
    """(index_1, index_2, values rows) of a table group (scalar: [], [], [[v]])."""
    t = g.sub(name)[0]
    i1 = numbers(t.attr("index_1") or []) or []
    i2 = numbers(t.attr("index_2") or []) or []
    vals = t.attr("values")
    rows = [numbers([v]) for v in vals]
    return i1, i2, rows


def interpolate(i1, i2, rows, x: float, y: float) -> float:
    """Bilinear interpolation (extrapolation at the ends) as STA tools do."""
    def seg(idx, v):
        if len(idx) < 2:
            return 0, 0, 0.0
        k = max(0, min(len(idx) - 2, next((j for j in range(len(idx) - 1) if v <= idx[j + 1]),
                                          len(idx) - 2)))
        return k, k + 1, (v - idx[k]) / (idx[k + 1] - idx[k])
    a0, a1, fa = seg(i1, x)
    b0, b1, fb = seg(i2, y)
    v00, v01 = rows[a0][b0], rows[a0][b1]
    v10, v11 = rows[a1][b0], rows[a1][b1]
    return (v00 * (1 - fa) * (1 - fb) + v01 * (1 - fa) * fb + v10 * fa * (1 - fb)
            + v11 * fa * fb)


# --------------------------------------------------------------------------
# CLI
# --------------------------------------------------------------------------
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m palet.liberty", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="all", choices=["tt", "ss", "ff", "all"])
    ap.add_argument("--out-dir", default=str(VIEWS))
    ap.add_argument("-j", "--jobs", type=int, default=None, help="parallel ngspice runs (default nproc)")
    ap.add_argument("--schematic", action="store_true", help="do not try palet.extract")
    ap.add_argument("--cache", action="store_true",
                    help="reuse identical jobs' results from build/liberty/cache (off by default)")
    ap.add_argument("--seed", action="store_true",
                    help="check the setup/hold values of views/ first (same numbers, fewer decks)")
    ap.add_argument("--compare", action="store_true",
                    help="compare the written files with the ones in views/ (exit 1 on a difference)")
    ap.add_argument("cells", nargs="*", default=None)
    a = ap.parse_args(argv)
    os.environ.setdefault("PDK", "ihp-sg13g2")
    corners = ["tt", "ss", "ff"] if a.corner == "all" else [a.corner]
    cells = sorted(a.cells) if a.cells else CELLS
    for d in check_kit_conventions():
        print(f"note: convention differs from the kit's Liberty: {d}", file=sys.stderr)
    seeds = constraint_seeds(corners) if a.seed else None
    paths, wall = generate(corners, a.out_dir, cells, a.jobs, not a.schematic,
                           cache=a.cache, seeds=seeds)
    for p in paths:
        print(f"wrote {p}")
    print(f"characterisation wall time {wall:.1f} s with {a.jobs or ncores()} workers")
    rc = 0
    if a.compare:
        for corner, p in zip(corners, paths):
            ref = lib_path(corner, VIEWS)
            if ref.resolve() == p.resolve():
                continue
            diffs = compare_liberty(ref, p, cells=cells)
            print(f"{ref.name}: {len(diffs)} differences")
            for d in diffs[:50]:
                print("  " + d)
            rc |= bool(diffs)
    return rc


if __name__ == "__main__":
    sys.exit(main())
