"""Parasitic (RC) extraction with Magic: build/pex/<cell>.spice.

    .venv/bin/python -m palet.extract [CELL ...] [-j N]     # default: every built stick cell

Kit cells (sg13g2_*, e.g. the reference flop sg13g2_dfrbp_1) go through the same
recipe on the kit's own GDS, read in place from $PDK_ROOT at run time (never
copied), checked against the kit's CDL.

extract(cell) -> Path runs Magic (kit magicrc, `magic -dnull -noconsole`) on the
cell's *context* GDS (palet.harness.context_gds: the cell between tap cells,
flattened, so the substrate and NWell are tied through the taps) with the
KIT-NOTES recipe:

    gds read; load; readspice <ctx.cdl> (port order); extract do resistance;
    extract all; ext2sim labels on; ext2sim; extresist tolerance 10;
    extresist all; ext2spice lvs; ext2spice cthresh 0; ext2spice extresist on;
    ext2spice format ngspice; ext2spice

and rewrites Magic's subcircuit `<cell>__ctx` into `.SUBCKT <cell> <ports>`
with exactly the ports of build/net/<cell>.cdl, in that order.

Device mapping (what Magic 8.3 writes with the ihp-sg13g2 tech, checked by
_map_device): MOSFETs come out as X cards `Xk d g s b sg13_lv_nmos ad= pd= as=
ps= w=<u> l=<u>` for sg13_lv_nmos / sg13_lv_pmos / sg13_hv_nmos / sg13_hv_pmos,
i.e. already the kit's model subcircuits with w/l in metres-with-'u' that the
ngspice PSP models accept.  The mapping is therefore the identity on the model
name; the card is re-emitted with the instance renamed `XM<k>` and `ng=1 m=1`
appended when absent (each extracted gate is one finger; Magic's ad/as/pd/ps
are kept, so the model does not recompute them).  Any other device (diode,
resistor device, unknown model) fails the extraction: the taps and fillers
must contribute no devices.

Checks (Magic exits 0 even on failure): the .ext / .spice outputs exist, the
subcircuit exists, its ports equal the schematic's as a set, the number of
MOS devices per model equals the schematic's (sum of m*ng over the CDL M
cards), and the summed W per (model, L) equals the schematic's.  Any failure
raises ExtractError naming the cell.  The output is written atomically
(temporary file + os.replace).
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter, defaultdict
from pathlib import Path
from . import ncores

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
PEX = BUILD / "pex"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
# Magic model name -> kit ngspice model subcircuit (identity for this kit version;
# kept as a table so a tech-file change shows up as an ExtractError, not a silent
# wrong model).
MODEL_MAP = {m: m for m in MOS_MODELS}


KIT_STD = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_GDS = KIT_STD / "gds" / "sg13g2_stdcell.gds"
KIT_CDL = KIT_STD / "cdl" / "sg13g2_stdcell.cdl"


class ExtractError(RuntimeError):
    pass


def is_kit(cell: str) -> bool:
    """Kit standard cells (sg13g2_*) are extracted from the kit's GDS, compared
    with the kit's CDL: the reference flop goes through the same recipe."""
    return cell.startswith("sg13g2_")


def kit_subckt_text(cell: str) -> str:
    """`.SUBCKT cell ... .ENDS` of the kit CDL, read at run time."""
    if not KIT_CDL.exists():
        raise ExtractError(f"{cell}: kit CDL not found: {KIT_CDL}")
    m = re.search(rf"^\.SUBCKT {re.escape(cell)}\s.*?^\.ENDS\b[^\n]*\n", KIT_CDL.read_text(),
                  re.M | re.S | re.I)
    if not m:
        raise ExtractError(f"{cell}: no .SUBCKT {cell} in {KIT_CDL}")
    return m.group(0)


def pex_path(cell: str) -> Path:
    return PEX / f"{cell}.spice"


# ------------------------------------------------------------------ SPICE helpers

def _logical_lines(text: str) -> list[str]:
    """Join '+' continuation lines; drop comments and blank lines."""
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def _si(v: str) -> float:
    """'1.12u' / '740n' / '1e-6' -> float (metres)."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", v.strip())
    if not m:
        raise ValueError(v)
    mult = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9}
    return float(m.group(1)) * mult[m.group(2).lower()]


def _params(tokens: list[str]) -> dict:
    return {k.lower(): v for k, v in (t.split("=", 1) for t in tokens if "=" in t)}


def schematic(cell: str, cdl: Path | None = None) -> tuple[list[str], list[dict]]:
    """Ports (in order) and MOS devices of `.SUBCKT cell` in `cdl` (default build/net/<cell>.cdl)."""
    cdl = cdl or BUILD / "net" / f"{cell}.cdl"
    if not cdl.exists():
        raise ExtractError(f"{cell}: no schematic netlist {cdl} (build the cell first)")
    ports, devs, inside = None, [], False
    for line in _logical_lines(cdl.read_text()):
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt" and tok[1] == cell:
            ports, inside = [t for t in tok[2:] if "=" not in t], True
        elif key.startswith(".ends"):
            inside = False
        elif inside and key[0] == "m":
            p = _params(tok)
            ng, mm = int(float(p.get("ng", 1))), int(float(p.get("m", 1)))
            # kit convention: w is the total width of the ng fingers; m copies
            devs.append({"model": tok[5], "w": _si(p["w"]) * mm, "l": _si(p["l"]), "n": ng * mm})
        elif inside:
            raise ExtractError(f"{cell}: schematic card not understood: {line}")
    if ports is None:
        raise ExtractError(f"{cell}: no .SUBCKT {cell} in {cdl}")
    return ports, devs


# ------------------------------------------------------------------ Magic

def _tcl(gds: Path, top: str, cdl: Path, resistance: bool = True) -> str:
    """Magic recipe: RC (wire resistance by extresist) or, resistance=False,
    lumped node capacitance only (for netlists too large to simulate with R)."""
    if resistance:
        res = ("extract do resistance\nextract all\next2sim labels on\next2sim\n"
               "extresist tolerance 10\nextresist all\n")
    else:
        res = "extract all\n"
    return f"""\
gds read {gds}
load {top}
readspice {cdl}
{res}ext2spice lvs
ext2spice cthresh 0
ext2spice extresist {'on' if resistance else 'off'}
ext2spice format ngspice
ext2spice
quit -noprompt
"""


def _inputs(cell: str, run: Path, layout=None) -> tuple[Path, str, Path]:
    """(GDS for Magic, top cell, CDL for readspice) in a fresh run directory.
    layout = (gds, top): extract that layout (e.g. a damaged copy) instead of the
    cell's own context; the CDL is then the cell's schematic renamed to `top`."""
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    if layout is None and is_kit(cell):
        # the kit's own GDS, read in place at run time (never copied); its cells
        # carry their own substrate and well ties, so no context is needed
        if not KIT_GDS.exists():
            raise ExtractError(f"{cell}: kit GDS not found: {KIT_GDS}")
        cdl = run / f"{cell}.cdl"
        cdl.write_text(kit_subckt_text(cell))
        return KIT_GDS, cell, cdl
    from . import harness
    if layout is None:
        gds, top = harness.context_gds(cell)
        cdl = harness.context_cdl(cell, top)
    else:
        gds, top = layout
        cdl = run / f"{top}.src.cdl"
        cdl.write_text((BUILD / "net" / f"{cell}.cdl").read_text()
                       .replace(f".SUBCKT {cell} ", f".SUBCKT {top} ")
                       .replace(f".ENDS {cell}", f".ENDS {top}"))
    gds = Path(gds).resolve()
    shutil.copy(gds, run / gds.name)
    if Path(cdl).resolve() != (run / Path(cdl).name).resolve():
        shutil.copy(cdl, run / Path(cdl).name)
    return run / gds.name, top, run / Path(cdl).name


def _run_magic(cell: str, run: Path, layout=None) -> tuple[Path, str]:
    gds, top, cdl = _inputs(cell, run, layout)
    script = run / "extract.tcl"
    script.write_text(_tcl(gds, top, cdl))
    if not MAGICRC.exists():
        raise ExtractError(f"{cell}: kit magicrc not found: {MAGICRC}")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    try:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                           cwd=run, env=env, capture_output=True, text=True, timeout=600,
                           stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise ExtractError(f"{cell}: magic did not run: {e}") from e
    log = p.stdout + "\n" + p.stderr
    (run / "magic.log").write_text(log)
    for f in (f"{top}.ext", f"{top}.res.ext", f"{top}.spice"):
        if not (run / f).exists():
            raise ExtractError(f"{cell}: magic produced no {f} (exit {p.returncode}); "
                               f"log {run / 'magic.log'}:\n{log[-2000:]}")
    return run / f"{top}.spice", top


# ------------------------------------------------------------------ rewrite + checks

def _map_device(cell: str, tok: list[str], k: int) -> tuple[str, dict]:
    """One Magic X card -> kit model X card (see module doc)."""
    pos = [t for t in tok if "=" not in t]
    if len(pos) != 6:
        raise ExtractError(f"{cell}: extracted device card not understood: {' '.join(tok)}")
    model = pos[5]
    if model not in MODEL_MAP:
        raise ExtractError(f"{cell}: extracted device of unexpected type {model!r} "
                           f"(taps/fill must add no devices): {' '.join(tok)}")
    p = _params(tok)
    for need in ("w", "l"):
        if need not in p:
            raise ExtractError(f"{cell}: extracted {model} without {need}=: {' '.join(tok)}")
    extra = [t for t in tok if "=" in t]
    if "ng" not in p:
        extra.append("ng=1")
    if "m" not in p:
        extra.append("m=1")
    card = f"XM{k} " + " ".join(pos[1:5]) + f" {MODEL_MAP[model]} " + " ".join(extra)
    ng, mm = int(float(p.get("ng", 1))), int(float(p.get("m", 1)))
    return card, {"model": MODEL_MAP[model], "w": _si(p["w"]) * mm, "l": _si(p["l"]), "n": ng * mm}


def _rewrite(cell: str, magic_spice: Path, top: str, ports: list[str],
             sdevs: list[dict]) -> tuple[str, dict]:
    lines = _logical_lines(magic_spice.read_text())
    body, mports, inside, found = [], None, False, False
    for line in lines:
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            if tok[1] == top:
                mports, inside, found = [t for t in tok[2:] if "=" not in t], True, True
            else:
                raise ExtractError(f"{cell}: unexpected subcircuit {tok[1]} in {magic_spice}")
        elif key.startswith(".ends"):
            inside = False
        elif key in (".end", ".option", ".options"):
            continue
        elif inside:
            body.append(tok)
        else:
            raise ExtractError(f"{cell}: card outside the subcircuit in {magic_spice}: {line}")
    if not found:
        raise ExtractError(f"{cell}: no .subckt {top} in {magic_spice}")
    if sorted(mports) != sorted(ports):
        raise ExtractError(f"{cell}: extracted ports {mports} differ from the schematic's {ports}")
    out, edevs, parasitics = [], [], []
    stats = Counter()
    for tok in body:
        kind = tok[0][0].upper()
        if kind == "X":
            card, d = _map_device(cell, tok, len(edevs))
            edevs.append(d)
            out.append(card)
        elif kind in "RC":
            if len(tok) < 4:
                raise ExtractError(f"{cell}: parasitic card not understood: {' '.join(tok)}")
            stats[kind] += 1
            # two-terminal and unpolarised: nodes in sorted order
            parasitics.append((kind, *sorted(tok[1:3]), *tok[3:]))
        else:
            raise ExtractError(f"{cell}: extracted element of unexpected kind: {' '.join(tok)}")
    # Magic lists the parasitics in an order that changes from run to run; ngspice's
    # matrix order (and, for the flops' 1 us leakage bench, whether the time step
    # converges) follows it.  Sorted and renumbered, the netlist is the same every run.
    counters = Counter()
    for kind, *rest in sorted(parasitics):
        out.append(f"{kind}{counters[kind]} " + " ".join(rest))
        counters[kind] += 1
    # device checks against the schematic
    sc = Counter()
    ec = Counter()
    sw, ew = defaultdict(float), defaultdict(float)
    for d in sdevs:
        sc[d["model"]] += d["n"]
        sw[(d["model"], round(d["l"] * 1e9))] += d["w"]
    for d in edevs:
        ec[d["model"]] += d["n"]
        ew[(d["model"], round(d["l"] * 1e9))] += d["w"]
    if sum(ec.values()) != sum(sc.values()) or ec != sc:
        raise ExtractError(f"{cell}: extracted {sum(ec.values())} devices {dict(ec)}, "
                           f"schematic has {sum(sc.values())} {dict(sc)}")
    keys = set(sw) | set(ew)
    bad = [k for k in keys if abs(sw.get(k, 0) - ew.get(k, 0)) > 1e-9]
    if bad:
        raise ExtractError(f"{cell}: total W per (model, L nm) differs: schematic "
                           f"{ {k: sw.get(k, 0) for k in bad} }, extracted { {k: ew.get(k, 0) for k in bad} }")
    header = [
        f"* {cell} -- RC netlist extracted by palet.extract (Magic, kit magicrc) from",
        (f"* the kit's GDS read at run time ({KIT_GDS.name}); ports as in the kit CDL."
         if is_kit(cell) else
         f"* {cell} between palet_tap cells (context {top}); ports as in build/net/{cell}.cdl."),
        f"* {len(edevs)} devices, {stats['R']} parasitic R, {stats['C']} parasitic C.",
        "* Devices: Magic's sg13_lv/hv_{n,p}mos X cards kept as the kit model subcircuits",
        "* (identity mapping), instances renamed XM<k>, ng=1 m=1 added.",
        "* (generated; do not edit)",
    ]
    text = "\n".join(header + [f".SUBCKT {cell} " + " ".join(ports)] + out + [f".ENDS {cell}"]) + "\n"
    return text, {"devices": len(edevs), "R": stats["R"], "C": stats["C"]}


def extract_info(cell: str, layout=None, out=None, run=None) -> dict:
    """Run the extraction and return {path, seconds, devices, R, C}.  layout = (gds,
    top), out and run: extract another layout of `cell` (a damaged copy) into `out`,
    working in `run`, checked against the cell's schematic as usual."""
    t0 = time.perf_counter()
    out = Path(out or pex_path(cell)).resolve()
    out.unlink(missing_ok=True)   # a failed extraction must not leave an old result behind
    run = Path(run or PEX / cell).resolve()
    if is_kit(cell) and layout is None:
        run.mkdir(parents=True, exist_ok=True)
        kcdl = run.parent / f"{cell}.kit.cdl"
        kcdl.write_text(kit_subckt_text(cell))
        ports, sdevs = schematic(cell, kcdl)
    else:
        ports, sdevs = schematic(cell)
    magic_spice, top = _run_magic(cell, run, layout)
    text, stats = _rewrite(cell, magic_spice, top, ports, sdevs)
    tmp = out.with_name(f".{out.name}.{os.getpid()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, out)
    return {"cell": cell, "path": out, "seconds": time.perf_counter() - t0, **stats}


def extract(cell: str) -> Path:
    """Extract `cell` (its GDS and netlists must be built); returns build/pex/<cell>.spice."""
    return extract_info(cell)["path"]


def _job(cell):
    try:
        return cell, extract_info(cell), None
    except Exception as e:  # noqa: BLE001 - reported per cell, never swallowed
        return cell, None, f"{type(e).__name__}: {e}"


def extract_all(cells: list[str], jobs: int | None = None, progress=print) -> dict:
    """Extract cells in parallel.  Returns {cell: info dict or error string}."""
    jobs = jobs or ncores()
    res = {}
    t0 = time.time()
    with cf.ProcessPoolExecutor(max_workers=min(jobs, max(1, len(cells)))) as ex:
        futs = [ex.submit(_job, c) for c in cells]
        for k, f in enumerate(cf.as_completed(futs), 1):
            cell, info, err = f.result()
            res[cell] = info if err is None else err
            if progress:
                if err is None:
                    progress(f"[{k}/{len(cells)}] {cell}: {info['devices']} devices, {info['R']} R, "
                             f"{info['C']} C, {info['seconds']:.2f} s -> {info['path']}"
                             f" ({time.time() - t0:.0f} s elapsed)")
                else:
                    progress(f"[{k}/{len(cells)}] {cell}: FAIL {err}")
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("-j", "--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    from . import harness
    cells = a.cells or [c for c in harness.stick_cells() if harness.gds_path(c).exists()]
    PEX.mkdir(parents=True, exist_ok=True)
    print(f"extract: {len(cells)} cells, {a.jobs or ncores()} in parallel", flush=True)
    res = extract_all(cells, a.jobs, progress=lambda s: print(s, flush=True))
    bad = [c for c, r in res.items() if isinstance(r, str)]
    print(f"{len(cells) - len(bad)} extracted, {len(bad)} failed" + (f": {' '.join(bad)}" if bad else ""))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
