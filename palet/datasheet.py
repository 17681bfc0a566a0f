"""docs/cells.md, the cell datasheet, generated from the sources (issue 7).

    python -m palet.datasheet [--out docs/cells.md] [--check]

Read, per cell directory cells/<cell>/:
- function: the first comment line of <cell>.stick after "--" (continued on the next
  comment line when it ends with ',' or ':'); for a cell without a stick file (a
  layout draft) the first line of its schematic's docstring;
- size in sites x rows and the signal pins with their direction: build/info/<cell>.json
  (written by `make`);
- supply pins: views/palet.lef (pins with USE POWER / GROUND);
- typical delay, energy and leakage: views/palet_typ_1p20V_27C.lib, and the typical
  views/palet_hv_*.lib when one is present;
- proof status: which checks CI (`make test`) runs on the cell.  A check is listed for a
  cell only when its test file is collected by pytest (tests/test_*.py, not
  tests/pending/) and the cell is in the set that test file takes (PROOFS below).
  Results of one run are not written here: CI passes only when all of them pass.
`--check` exits 1 when the file differs from the regenerated one.
"""
from __future__ import annotations

import argparse
import ast
import json
import re
import sys
from pathlib import Path

from . import lef as _lef
from . import liberty as _lib

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
INFO = ROOT / "build" / "info"
VIEWS = ROOT / "views"
TESTS = ROOT / "tests"
OUT = ROOT / "docs" / "cells.md"
TYP_LIB = "palet_typ_1p20V_27C.lib"
HV_GLOB = "palet_hv_*.lib"

SLEW_NS = 0.1       # typical point: input transition 0.1 ns (20-80 %) ...
LOAD_PF = 0.01      # ... into 10 fF


class DatasheetError(RuntimeError):
    pass


# ------------------------------------------------------------------ proofs in CI

def _stick_cells():
    from . import harness
    return set(harness.stick_cells())


def _routed_cells():
    from . import block
    mod = block.parse_verilog(block.FLOW / "designs" / "palet_allcells.v", "palet_allcells")
    return {i.master for i in mod.instances} | {"palet_tap"}


def _liberty_cells():
    return set(_lib_cells(VIEWS / TYP_LIB))


# (column, test file that CI collects, text that file must contain to take that cell
# set, the cell set)
PROOFS = (
    ("DRC", "test_03_signoff.py", "harness.stick_cells()", _stick_cells),
    ("LVS", "test_03_signoff.py", "harness.stick_cells()", _stick_cells),
    ("abutment", "test_03_signoff.py", "harness.stick_cells()", _stick_cells),
    ("PEX tt/ss", "test_05_pex.py", "harness.stick_cells()", _stick_cells),
    ("routed", "test_07_block.py", "palet_allcells", _routed_cells),
    ("XOR", "test_08_xor.py", "palet_gds_files", _stick_cells),
    ("Liberty", "test_06_liberty.py", "palet_typ_1p20V_27C", _liberty_cells),
)


def proofs_in_ci() -> dict:
    """check name -> (test file, set of cells) for the checks CI runs; a check whose
    test file is absent or no longer takes that cell set is left out."""
    out = {}
    for name, test, marker, cells in PROOFS:
        p = TESTS / test
        if p.is_file() and marker in p.read_text():
            out[name] = (test, cells())
    return out


# ------------------------------------------------------------------ sources

def _continues(text: str) -> bool:
    """A sentence broken over comment lines: it ends with ',' ':' or 'and' / 'or'."""
    return text.endswith((",", ":")) or text.split()[-1] in ("and", "or")


def function_of(cell: str) -> str:
    d = CELLS / cell
    stick = d / f"{cell}.stick"
    if stick.is_file():
        lines = stick.read_text().splitlines()
        for i, ln in enumerate(lines):
            if ln.startswith("#") and "--" in ln:
                text = ln.split("--", 1)[1].strip()
                j = i + 1
                while _continues(text) and j < len(lines) and lines[j].startswith("#"):
                    text += " " + lines[j].lstrip("#").strip()
                    j += 1
                return text
        raise DatasheetError(f"{stick}:1: no '# {cell} -- <function>' comment line")
    py = d / f"{cell}.py"
    if py.is_file():
        doc = ast.get_docstring(ast.parse(py.read_text())) or ""
        first = doc.splitlines()[0] if doc else ""
        if "--" in first or ":" in first:
            return re.split(r"--|:", first, 1)[1].strip()
        raise DatasheetError(f"{py}:1: docstring has no '{cell} -- <function>' first line")
    raise DatasheetError(f"{d}: neither {cell}.stick nor {cell}.py")


def _lib_cells(path: Path) -> dict:
    if not path.is_file():
        return {}
    lib = _lib.parse_liberty(path.read_text())
    return {g.args[0]: (lib, g) for g in lib.sub("cell")}


def _units(lib) -> tuple[float, float, float, float]:
    """(ns per time unit, pF per cap unit, pW per leakage unit, fJ per energy unit)."""
    def scaled(attr, table):
        v = lib.attr(attr)
        if not v:
            raise DatasheetError(f"library {lib.args[0]}: no {attr}")
        m = re.fullmatch(r"([\d.]+)\s*([a-zA-Z]+)", v[0])
        if not m or m.group(2).lower() not in table:
            raise DatasheetError(f"library {lib.args[0]}: {attr} {v[0]!r} not understood")
        return float(m.group(1)) * table[m.group(2).lower()]
    t = scaled("time_unit", {"ps": 1e-3, "ns": 1.0, "us": 1e3})
    cap = lib.attr("capacitive_load_unit")
    c = float(cap[0]) * {"ff": 1e-3, "pf": 1.0}[cap[1].lower()]
    lk = scaled("leakage_power_unit", {"fw": 1e-3, "pw": 1.0, "nw": 1e3, "uw": 1e6, "mw": 1e9})
    v = float(lib.attr("nom_voltage")[0]) if lib.attr("voltage_unit") in (None, ["1V"]) else None
    if v is None:
        raise DatasheetError(f"library {lib.args[0]}: voltage_unit {lib.attr('voltage_unit')} not 1V")
    return t, c, lk, c * 1e3     # energy: cap unit x (1 V)^2; 1 pF V^2 = 1000 fJ


def _at_typ(g, name: str, t_ns: float, c_pf: float) -> float:
    i1, i2, rows = _lib.table(g, name)
    return _lib.interpolate(i1, i2, rows, SLEW_NS / t_ns, LOAD_PF / c_pf)


_EDGE = {"rising_edge": "↑", "falling_edge": "↓", "combinational": ""}


def timing_of(entry) -> tuple[str, str, str]:
    """(delays, energy, leakage) text of one Liberty cell at the typical point."""
    if entry is None:
        return "—", "—", "—"
    lib, cell = entry
    t, c, lk, e = _units(lib)
    delays, energies = [], []
    for pin in cell.sub("pin"):
        if pin.attr("direction") != ["output"]:
            continue
        for tg in pin.sub("timing"):
            tt = (tg.attr("timing_type") or ["combinational"])[0]
            if tt not in _EDGE or not tg.sub("cell_rise"):
                continue
            rel = tg.attr("related_pin")[0]
            r = _at_typ(tg, "cell_rise", t, c) * t * 1e3
            f = _at_typ(tg, "cell_fall", t, c) * t * 1e3
            delays.append(f"{rel}{_EDGE[tt]}→{pin.args[0]} {r:.0f}/{f:.0f}")
        for pg in pin.sub("internal_power"):
            if not pg.sub("rise_power") or not pg.sub("fall_power"):
                continue
            rel = (pg.attr("related_pin") or ["?"])[0]
            r = _at_typ(pg, "rise_power", t, c) * e
            f = _at_typ(pg, "fall_power", t, c) * e
            energies.append(f"{rel}→{pin.args[0]} {r:.2f}/{f:.2f}")
    leak = cell.attr("cell_leakage_power")
    return ("; ".join(delays) or "—", "; ".join(energies) or "—",
            f"{float(leak[0]) * lk:.4g}" if leak else "—")


def _hv_lib() -> Path | None:
    """The typical 3.3 V Liberty file, if one has been written."""
    files = sorted(VIEWS.glob(HV_GLOB))
    typ = [f for f in files if re.search(r"typ|_tt", f.name)]
    return typ[0] if typ else None


# ------------------------------------------------------------------ the page

def cell_names() -> list[str]:
    return sorted(p.name for p in CELLS.iterdir() if p.is_dir() and p.name.startswith("palet_"))


def rows() -> list[dict]:
    macros = _lef.parse_lef(VIEWS / "palet.lef")
    libs = _lib_cells(VIEWS / TYP_LIB)
    hv = _hv_lib()
    if hv is not None:
        libs.update(_lib_cells(hv))
    proofs = proofs_in_ci()
    out = []
    for cell in cell_names():
        built = (CELLS / cell / f"{cell}.stick").is_file()
        row = {"cell": cell, "function": function_of(cell)}
        if built:
            ip = INFO / f"{cell}.json"
            if not ip.is_file():
                raise DatasheetError(f"{ip}: missing (run `make` to build the cells)")
            info = json.loads(ip.read_text())
            row["size"] = f"{info['sites']} x {2 if info.get('double') else 1}"
            pins = sorted(info["pins"].items(), key=lambda kv: (kv[1]["direction"] != "in", kv[0]))
            row["pins"] = ", ".join(f"{n} ({p['direction']})" for n, p in pins) or "—"
            if cell not in macros:
                raise DatasheetError(f"{VIEWS / 'palet.lef'}: no MACRO {cell} (run `make views`)")
            row["supply"] = ", ".join(sorted(n for n, p in macros[cell].pins.items()
                                             if p["use"] in ("POWER", "GROUND")))
        else:
            row.update(size="—", pins="—", supply="—")
        row["delay"], row["energy"], row["leak"] = timing_of(libs.get(cell))
        done = [name for name, (_, cells) in proofs.items() if cell in cells]
        row["proofs"] = ", ".join(done) if built else "layout draft, not built"
        row["proofs"] = row["proofs"] or "none"
        out.append(row)
    return out


def text() -> str:
    hv = _hv_lib()
    proofs = proofs_in_ci()
    lines = [
        "# PALET cells",
        "",
        "Generated by `make docs` (palet/datasheet.py); do not edit by hand.  A test requires this",
        "file to equal the regenerated one.",
        "",
        "Sources: `cells/<cell>/` (function: the stick file's first comment line, or the schematic's",
        "docstring for a layout draft), `build/info/<cell>.json` (size, signal pins),",
        f"`views/palet.lef` (supply pins), `views/{TYP_LIB}` (mos_tt, 1.20 V, 27 C)"
        + (f" and `views/{hv.name}`." if hv else f"; no `views/{HV_GLOB}` yet, so 3.3 V cells have no timing."),
        "",
        f"Typical point: input transition {SLEW_NS} ns (20-80 %), load {LOAD_PF * 1e3:g} fF, bilinear",
        "interpolation in the NLDM tables as an STA tool does.  Delay: 50 % -> 50 %, rise/fall of the",
        "output in ps; ↑/↓ marks the capturing CLK edge of the dual-edge flops.  Energy: internal",
        "energy per output rise/fall in fJ (load energy excluded).  Leakage: cell_leakage_power, pW.",
        "",
        "Proofs: the checks CI (`make test`) runs on the cell; CI passes only if every one passes.",
    ]
    for name, (test, _) in proofs.items():
        lines.append(f"- {name}: tests/{test}")
    missing = [p[0] for p in PROOFS if p[0] not in proofs]
    if missing:
        lines.append(f"- not in CI yet (no collected test file): {', '.join(missing)}")
    if "Liberty" not in proofs:
        lines.append("- the delay, energy and leakage columns come from Liberty files whose own checks "
                     "are not in CI yet (tests/pending/)")
    lines += [
        "",
        "| cell | function | sites x rows | signal pins | supply pins | delay r/f (ps) | energy r/f (fJ) | leakage (pW) | proofs in CI |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows():
        cells = [f"`{r['cell']}`", r["function"], r["size"], r["pins"], r["supply"],
                 r["delay"], r["energy"], r["leak"], r["proofs"]]
        lines.append("| " + " | ".join(c.replace("|", "\\|") for c in cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--check", action="store_true", help="compare with --out instead of writing")
    a = ap.parse_args(argv)
    new = text()
    out = Path(a.out)
    if a.check:
        if not out.is_file() or out.read_text() != new:
            print(f"{out}: differs from the regenerated datasheet (run `make docs` and commit)")
            return 1
        print(f"{out}: up to date")
        return 0
    tmp = out.with_suffix(".md.tmp")
    tmp.write_text(new)
    tmp.replace(out)
    print(f"wrote {out} ({len(new.splitlines())} lines)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
