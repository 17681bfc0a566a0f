"""PALET block flow: a hand-written Verilog netlist of PALET cells -> routed,
merged, DRC- and LVS-checked GDS.

    python -m palet.block NAME [--stop-after railcheck] [--lef L] [--out D]
    python -m palet.block NAME --fault lef     # planted rail fault: lsup rails swapped in the LEF
    python -m palet.block NAME --fault shift   # planted rail fault: a double-height instance moved one row

Input: flow/designs/<NAME>.v (top module NAME; PALET cells, optionally kit
sg13g2_* cells; VDD / VSS are not written, they are connected by the flow;
VDDH is a port of the module wired to the VDDH pins of the 3.3 V cells).
Adding cells to a block is a netlist edit: die size, taps, supplies, LEFs,
GDS and CDL sub-circuits follow from the instances.

Steps (outputs under build/block/<NAME>/):
  1. OpenROAD, flow/block.tcl (log: openroad.log): floorplan (CoreSite rows +
     PaletDoubleSite rows), make_tracks as docs/template.md, tap columns,
     pins, placement, power grid (followpins, ring, VDDH Metal3 stripes with
     Via2 to the cells' VDDH Metal2 stripes), PALET rail check, routing
     (Metal2-Metal5), fillers (palet_fill_* only), <NAME>.def.
  2. Merge: $FLOW_HOME/util/generate_klayout_tech.py, then
     klayout -zz -r $FLOW_HOME/util/def2stream.py (run in place; the .lyt is
     written next to the DEF, --reference-dir = the DEF's folder) -> <NAME>.gds
  3. <NAME>.cdl: written here from the Verilog netlist (X cards of the cell
     sub-circuits, .SUBCKTs copied from build/net/<cell>.cdl or the kit CDL).
  4. Kit DRC (palet.signoff.run_drc, --no_density, full deck) and LVS
     (palet.signoff.run_lvs) of the merged GDS.
summary.json holds every number; exit 0 only if DRT violations == 0, the rail
check and VDDH check pass, DRC is clean and LVS matches.

Liberty: views/palet_typ_1p20V_27C.lib is read if it exists; otherwise the
flow runs without timing (placement and routing are not timing driven).
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Optional, Tuple

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
BUILD = ROOT / "build"
PALET_LEF = ROOT / "views" / "palet.lef"
PALET_LIB = ROOT / "views" / "palet_typ_1p20V_27C.lib"
PALET_HV_LIB = ROOT / "views" / "palet_hv_typ_1p20V_3p30V_27C.lib"
KIT = "ihp-sg13g2"
SUPPLIES = ("VDD", "VSS")
FILLERS = ("palet_fill_4", "palet_fill_2", "palet_fill_1")
UTIL = 0.30          # core utilisation target for the automatic floorplan
MARGIN_X_SITES = 10  # core to die, each side (ring + pins)
MARGIN_Y_ROWS = 2


class BlockError(RuntimeError):
    pass


# ------------------------------------------------------------------ paths

def pdk_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BlockError("PDK_ROOT is not set")
    return Path(root) / KIT


def flow_home() -> Path:
    fh = os.environ.get("FLOW_HOME")
    if not fh or not (Path(fh) / "util" / "def2stream.py").is_file():
        raise BlockError(f"FLOW_HOME ({fh}) has no util/def2stream.py")
    return Path(fh)


def tech_lef() -> Path:
    return pdk_dir() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def kit_lef() -> Path:
    return pdk_dir() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def kit_gds() -> Path:
    return pdk_dir() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def kit_cdl() -> Path:
    return pdk_dir() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"


def rcx_rules() -> Path:
    """The kit's OpenRCX rules (what LibreLane uses for this kit)."""
    p = pdk_dir() / "libs.tech/librelane/openrcx/IHP_rcx_patterns.rules"
    if not p.is_file():
        raise BlockError(f"{p} missing: the kit under PDK_ROOT has no OpenRCX rules")
    return p


def kit_lib() -> Path:
    return pdk_dir() / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


# ------------------------------------------------------------------ Verilog

@dataclass
class Instance:
    master: str
    name: str
    conns: Dict[str, str]


@dataclass
class Module:
    name: str
    ports: List[Tuple[str, str]]  # (direction, name) in order
    instances: List[Instance] = field(default_factory=list)


def _strip_comments(text: str) -> str:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def parse_verilog(path: Path, top: str) -> Module:
    """The structural subset the hand-written netlists use: scalar ports
    (ANSI header), `wire` declarations, instances with named connections."""
    text = _strip_comments(Path(path).read_text())
    m = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not m or m.group(1) != top:
        raise BlockError(f"{path}: no module {top}")
    ports: List[Tuple[str, str]] = []
    direction = None
    for tok in re.split(r",", m.group(2)):
        words = tok.split()
        if not words:
            continue
        if "[" in tok:
            raise BlockError(f"{path}: bus ports are not supported ({tok.strip()})")
        if words[0] in ("input", "output", "inout"):
            direction = words[0]
        if direction is None:
            raise BlockError(f"{path}: non-ANSI port list")
        ports.append((direction, words[-1]))
    mod = Module(top, ports)
    body = m.group(3)
    for st in body.split(";"):
        st = st.strip()
        if not st or re.match(r"(wire|input|output|inout|assign|supply0|supply1)\b", st):
            if st.startswith("assign"):
                raise BlockError(f"{path}: assign is not supported ({st})")
            continue
        im = re.match(r"(\w+)\s+(\w+)\s*\((.*)\)\s*$", st, re.S)
        if not im:
            raise BlockError(f"{path}: cannot read statement: {st[:80]}")
        conns = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([\w]*)\s*\)", im.group(3)):
            if not net:
                raise BlockError(f"{path}: {im.group(2)}.{pin} is unconnected")
            conns[pin] = net
        mod.instances.append(Instance(im.group(1), im.group(2), conns))
    return mod


# ------------------------------------------------------------------ LEF facts

def lef_macros(path: Path) -> Dict[str, dict]:
    """name -> {w, h, site, pins: {name: use}}"""
    text = Path(path).read_text()
    out = {}
    for m in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1\b", text, re.S | re.M):
        body = m.group(2)
        size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
        site = re.search(r"\bSITE\s+(\S+)", body)
        pins = {}
        for p in re.finditer(r"PIN\s+(\S+)(.*?)END\s+\1\b", body, re.S):
            use = re.search(r"USE\s+(\w+)", p.group(2))
            pins[p.group(1)] = use.group(1) if use else "SIGNAL"
        out[m.group(1)] = dict(w=float(size.group(1)), h=float(size.group(2)),
                               site=site.group(1) if site else None, pins=pins)
    return out


def template_values() -> dict:
    """Site, row height and tap pitch as docs/template.md states them."""
    from . import template as _t
    t = _t.load()
    r = t.r
    lu = min(r.LU_a, r.LU_b)
    pitch_sites = int((2 * lu - 2 * t.site_w) // t.site_w)
    return dict(site_w=t.site_w, row_h=t.row_h, tap_pitch_sites=pitch_sites)


def floorplan(mod: Module, macros: Dict[str, dict], tv: dict) -> Tuple[str, str]:
    """Automatic die / core: UTIL utilisation, an even number of rows
    (double-height rows), every edge on the site / Metal1-track grid."""
    sw, rh = tv["site_w"], tv["row_h"]
    area = sum(macros[i.master]["w"] * macros[i.master]["h"] for i in mod.instances)
    widest = max(macros[i.master]["w"] for i in mod.instances)
    nrows = max(4, 2 * math.ceil(math.sqrt(area / UTIL) / (2 * rh)))
    wsites = math.ceil(area / UTIL / (nrows * rh) / sw)
    wsites = max(wsites, math.ceil(widest / sw) + 2 * 2 + 4)
    mx = MARGIN_X_SITES * sw
    my = MARGIN_Y_ROWS * rh
    cw, ch = wsites * sw, nrows * rh
    f = lambda v: f"{v:.3f}"
    die = " ".join(map(f, (0, 0, cw + 2 * mx, ch + 2 * my)))
    core = " ".join(map(f, (mx, my, mx + cw, my + ch)))
    return die, core


# ------------------------------------------------------------------ CDL

def _subckts(text: str) -> Dict[str, Tuple[List[str], str]]:
    """name -> (ports, full .SUBCKT ... .ENDS text) of a CDL file (+ continuation lines)."""
    lines = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln)
    out = {}
    cur = None
    for ln in lines:
        w = ln.split()
        if w and w[0].upper() == ".SUBCKT":
            cur = (w[1], [p for p in w[2:] if "=" not in p], [ln])
            continue
        if cur is not None:
            cur[2].append(ln)
            if w and w[0].upper() == ".ENDS":
                out[cur[0]] = (cur[1], "\n".join(cur[2]))
                cur = None
    return out


LVS_SUFFIX = "__sch"


def write_cdl(mod: Module, macros: Dict[str, dict], path: Path, lvs: bool = False) -> Path:
    """Top .SUBCKT of the block (X cards) + the .SUBCKT of every master used.

    lvs=True renames the cell sub-circuits (<cell>__sch) for the kit LVS.  Why:
    the deck compares hierarchically (deep mode) and its `align` step flattens
    every circuit that has no counterpart of the same name on the other side.
    PALET logic cells are tapless: in the layout their transistors' bulks are
    nets of their own (two extra well pins on the extracted cell circuit),
    joined to VDD / VSS only at block level through palet_tap, while the cell
    CDL ties the bulks to VDD / VSS.  Compared cell by cell, every tapless cell
    fails on these pins although the block is right; with the names made
    distinct, both sides are flattened and the block is compared device by
    device, net by net (top ports still by name).  Nothing else changes."""
    masters = sorted({i.master for i in mod.instances})
    subs: Dict[str, Tuple[List[str], str]] = {}
    kit = None
    for m in masters:
        if m.startswith("sg13g2_"):
            if kit is None:
                kit = _subckts(kit_cdl().read_text())
            if m not in kit:
                raise BlockError(f"{m} not in {kit_cdl()}")
            subs[m] = kit[m]
        else:
            p = BUILD / "net" / f"{m}.cdl"
            if not p.is_file():
                raise BlockError(f"{p} missing (run make)")
            s = _subckts(p.read_text())
            if m not in s:
                raise BlockError(f"{p}: no .SUBCKT {m}")
            subs[m] = s[m]
    ports = [n for _, n in mod.ports]
    ports += [s for s in SUPPLIES if s not in ports]
    out = [f"* {mod.name} -- CDL written by palet.block from the Verilog netlist",
           "* (generated; do not edit).  Taps and fillers have no devices and are not listed.",
           f".SUBCKT {mod.name} {' '.join(ports)}"]
    for inst in mod.instances:
        pins, _ = subs[inst.master]
        nets = []
        for p in pins:
            if p in inst.conns:
                nets.append(inst.conns[p])
            elif p in SUPPLIES:
                nets.append(p)
            else:
                raise BlockError(f"{inst.name} ({inst.master}): pin {p} not connected in the netlist")
        for p in inst.conns:
            if p not in pins:
                raise BlockError(f"{inst.name}: {inst.master} has no pin {p}")
        out.append(f"X{inst.name} {' '.join(nets)} {inst.master}{LVS_SUFFIX if lvs else ''}")
    out.append(".ENDS")
    out.append("")
    for m in masters:
        body = subs[m][1]
        if lvs:
            body = re.sub(rf"^(\.SUBCKT\s+){m}\b", rf"\g<1>{m}{LVS_SUFFIX}", body, count=1, flags=re.M | re.I)
            body = re.sub(rf"^(\.ENDS\s+){m}\b", rf"\g<1>{m}{LVS_SUFFIX}", body, flags=re.M | re.I)
        out.append(body)
        out.append("")
    path.write_text("\n".join(out))
    return path


# ------------------------------------------------------------------ OpenROAD

DRT_RE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")
RAIL_RE = re.compile(r"^PALET-RAIL (PASS|FAIL) ", re.M)
RAIL_SUM_RE = re.compile(r"PALET-RAIL SUMMARY checked=(\d+) failed=(\d+)")


def run_openroad(env_extra: Dict[str, str], log: Path, timeout: int = 3600) -> Tuple[int, str]:
    env = dict(os.environ)
    env.update(env_extra)
    t0 = time.monotonic()
    with open(log, "w") as f:
        r = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(FLOW / "block.tcl")],
                           stdout=f, stderr=subprocess.STDOUT, env=env, cwd=ROOT, timeout=timeout)
    text = log.read_text(errors="replace")
    return r.returncode, text


def rail_results(text: str) -> dict:
    # the flow checks after placement and again after filler placement:
    # report the lines of the last check
    sums = RAIL_SUM_RE.findall(text)
    blocks = re.split(r"^PALET-RAIL SUMMARY[^\n]*\n?", text, flags=re.M)
    last = blocks[-2] if len(blocks) > 1 else text
    lines = [ln for ln in last.splitlines() if ln.startswith("PALET-RAIL ")]
    res_n = len(sums)
    checked, failed = (int(sums[-1][0]), int(sums[-1][1])) if sums else (0, None)
    return dict(lines=lines, checked=checked, failed=failed, runs=res_n,
                passed=bool(sums) and all(int(f) == 0 for _, f in sums) and checked > 0)


def rail_check_def(def_path: Path, lefs: List[Path], log: Path) -> dict:
    """Run the PALET rail check (flow/railcheck.tcl) on a DEF."""
    tcl = log.with_suffix(".tcl")
    tcl.write_text(
        f"source {FLOW / 'railcheck.tcl'}\n"
        + "".join(f"read_lef {l}\n" for l in lefs)
        + f"read_def {def_path}\n"
        + "set n [palet_rail_check VSS VDD]\nexit [expr {$n == 0 ? 0 : 1}]\n")
    with open(log, "w") as f:
        r = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(tcl)],
                           stdout=f, stderr=subprocess.STDOUT, cwd=ROOT)
    res = rail_results(log.read_text(errors="replace"))
    res["returncode"] = r.returncode
    return res


# ------------------------------------------------------------------ merge

def merge_gds(name: str, out: Path, def_path: Path, lefs: List[Path], gds_files: List[Path]) -> Path:
    fh = flow_home()
    plat = fh / "platforms" / KIT
    lyt = out / "klayout.lyt"
    py = os.environ.get("PYTHON_EXE", sys.executable)
    subprocess.run([py, str(fh / "util" / "generate_klayout_tech.py"),
                    "--template", str(plat / "sg13g2.lyt"), "--output", str(lyt),
                    "--lef-files", *map(str, lefs),
                    "--reference-dir", str(def_path.parent),      # = the DEF's folder
                    "--map-files", str(plat / "sg13g2.map")], check=True)
    gds = out / f"{name}.gds"
    if gds.exists():
        gds.unlink()
    log = out / "merge.log"
    with open(log, "w") as f:
        r = subprocess.run(["klayout", "-zz",
                            "-rd", f"design_name={name}",
                            "-rd", f"in_def={def_path}",
                            "-rd", "in_files=" + " ".join(map(str, gds_files)),
                            "-rd", "seal_file=",
                            "-rd", f"out_file={gds}",
                            "-rd", f"tech_file={lyt}",
                            "-rd", "layer_map=",
                            "-r", str(fh / "util" / "def2stream.py")],
                           stdout=f, stderr=subprocess.STDOUT, cwd=out)
    text = log.read_text(errors="replace")
    if r.returncode != 0 or not gds.is_file() or "[ERROR]" in text:
        raise BlockError(f"merge failed (exit {r.returncode}), see {log}")
    return gds


# ------------------------------------------------------------------ faults

def faulty_lef(src: Path, dst: Path, cell: str = "palet_lsup_1") -> Path:
    """A copy of the PALET LEF in which `cell` has VDD on its outer rails and
    VSS in the middle (the pin names VDD / VSS swapped in that macro only)."""
    text = src.read_text()
    m = re.search(rf"^MACRO\s+{cell}\b.*?^END\s+{cell}\b", text, re.S | re.M)
    if not m:
        raise BlockError(f"{src}: no MACRO {cell}")
    body = m.group(0)
    body = re.sub(r"\b(PIN|END)\s+VDD\b", r"\1 __TMP__", body)
    body = re.sub(r"\b(PIN|END)\s+VSS\b", r"\1 VDD", body)
    body = body.replace("__TMP__", "VSS")
    # USE lines follow the name: the VDD pin (was VSS) keeps USE GROUND -> fix
    body = re.sub(r"(PIN VDD\s+DIRECTION \w+ ;\s+USE) GROUND", r"\1 POWER", body)
    body = re.sub(r"(PIN VSS\s+DIRECTION \w+ ;\s+USE) POWER", r"\1 GROUND", body)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(text[:m.start()] + body + text[m.end():])
    return dst


def shift_def(src: Path, dst: Path, rows: int = 1, row_h_dbu: int = 3780, min_h_rows: int = 2,
              macros: Optional[Dict[str, dict]] = None) -> str:
    """Copy a DEF with the first double-height instance moved up by `rows` rows."""
    text = src.read_text()
    dh = {m for m, v in (macros or {}).items() if v["h"] >= min_h_rows * row_h_dbu / 1000 - 1e-6}
    pat = re.compile(r"^(\s*-\s+(\S+)\s+(\S+)\s+\+\s+(?:PLACED|FIXED|FIRM)\s+\(\s*)(-?\d+)\s+(-?\d+)(\s*\))", re.M)
    for m in pat.finditer(text):
        if m.group(3) in dh:
            y = int(m.group(5)) + rows * row_h_dbu
            new = f"{m.group(1)}{m.group(4)} {y}{m.group(6)}"
            dst.write_text(text[:m.start()] + new + text[m.end():])
            return m.group(2)
    raise BlockError(f"{src}: no double-height instance to move")


# ------------------------------------------------------------------ main flow

def run(name: str, out: Optional[Path] = None, lef: Optional[Path] = None,
        stop_after: str = "", signoff: bool = True) -> dict:
    t0 = time.monotonic()
    verilog = FLOW / "designs" / f"{name}.v"
    if not verilog.is_file():
        raise BlockError(f"{verilog} not found")
    out = Path(out or BUILD / "block" / name).resolve()
    out.mkdir(parents=True, exist_ok=True)
    palet_lef = Path(lef or PALET_LEF).resolve()
    mod = parse_verilog(verilog, name)
    macros = lef_macros(palet_lef)
    uses_kit = any(i.master.startswith("sg13g2_") for i in mod.instances)
    lefs = [palet_lef]
    if uses_kit:
        lefs.insert(0, kit_lef())
        macros.update(lef_macros(kit_lef()))
    unknown = sorted({i.master for i in mod.instances if i.master not in macros})
    if unknown:
        raise BlockError(f"masters without a LEF macro: {unknown}")
    tv = template_values()
    die, core = floorplan(mod, macros, tv)
    libs = []
    if PALET_LIB.is_file():
        libs.append(PALET_LIB)
        if PALET_HV_LIB.is_file():
            libs.append(PALET_HV_LIB)
        if uses_kit:
            libs.append(kit_lib())
    res: dict = dict(design=name, out=str(out), die=die, core=core, lef=str(palet_lef),
                     liberty=[str(l) for l in libs] or None,
                     timing="yes" if libs else f"no ({PALET_LIB.relative_to(ROOT)} missing)")
    env = dict(PALET_DESIGN=name, PALET_VERILOG=str(verilog), PALET_OUT=str(out),
               PALET_TECH_LEF=str(tech_lef()), PALET_LEFS=" ".join(map(str, lefs)),
               PALET_LIBS=" ".join(map(str, libs)), PALET_DIE=die, PALET_CORE=core,
               PALET_TAP_PITCH_SITES=str(tv["tap_pitch_sites"]),
               PALET_FILLERS=" ".join(FILLERS), PALET_STOP_AFTER=stop_after,
               PALET_RCX_RULES=str(rcx_rules()))
    t = time.monotonic()
    rc, log = run_openroad(env, out / "openroad.log")
    res["openroad_rc"] = rc
    res["openroad_s"] = round(time.monotonic() - t, 1)
    res["rail"] = rail_results(log)
    vddh = [ln for ln in log.splitlines() if ln.startswith("PALET-VDDH ")]
    res["vddh"] = dict(lines=vddh, passed=bool(vddh) and all(" PASS " in ln for ln in vddh))
    drt = [int(v) for v in DRT_RE.findall(log)]
    res["drt_violations_per_iter"] = drt
    res["drt_violations"] = drt[-1] if drt else None
    res["ok"] = False
    if rc != 0 or stop_after:
        res["seconds"] = round(time.monotonic() - t0, 1)
        _save(out, res)
        return res
    def_path = out / f"{name}.def"
    masters = sorted({m for m in re.findall(r"^\s*-\s+\S+\s+(\S+)\s+\+", def_path.read_text(), re.M)})
    gds_files = []
    for m in masters:
        if m in macros and not m.startswith("sg13g2_"):
            g = BUILD / "gds" / f"{m}.gds"
            if not g.is_file():
                raise BlockError(f"{g} missing (run make)")
            gds_files.append(g)
    if uses_kit:
        gds_files.append(kit_gds())
    t = time.monotonic()
    gds = merge_gds(name, out, def_path, [tech_lef()] + lefs, gds_files)
    res["gds"] = str(gds)
    res["merge_s"] = round(time.monotonic() - t, 1)
    res["cdl"] = str(write_cdl(mod, macros, out / f"{name}.cdl"))
    cdl = write_cdl(mod, macros, out / f"{name}_lvs.cdl", lvs=True)
    res["lvs_cdl"] = str(cdl)
    if signoff:
        from . import signoff as so
        # the kit deck in deep mode crashed KLayout 0.30.8 (signal 11) on the
        # hierarchical routed bank in CI; it reads the flat copy (same shapes)
        d = so.run_drc(flat_copy(gds, name), name, out / "drc")
        res["drc"] = dict(clean=d.clean, total=d.total, violations=d.violations, seconds=round(d.seconds, 1))
        l = so.run_lvs(gds, cdl, name, out / "lvs")
        res["lvs"] = dict(match=l.match, mismatches=l.mismatches, seconds=round(l.seconds, 1))
    res["ok"] = (res["drt_violations"] == 0 and res["rail"]["passed"] and res["vddh"]["passed"]
                 and (not signoff or (res["drc"]["clean"] and res["lvs"]["match"])))
    res["seconds"] = round(time.monotonic() - t0, 1)
    _save(out, res)
    return res


def flat_copy(gds: Path, top: str) -> Path:
    """<gds>_flat.gds: the top cell flattened, only it kept (written atomically)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise BlockError(f"{gds}: no top cell {top}")
    cell.flatten(-1, True)
    for c in [c for c in ly.each_cell() if c.cell_index() != cell.cell_index()]:
        ly.delete_cell(c.cell_index())
    dst = Path(gds).with_name(Path(gds).stem + "_flat.gds")
    tmp = dst.with_suffix(".tmp.gds")
    ly.write(str(tmp))
    tmp.replace(dst)
    return dst


def run_fault(name: str, kind: str) -> dict:
    """Planted rail faults; the rail check must fail (returned dict: 'rail')."""
    out = (BUILD / "block" / f"{name}__fault_{kind}").resolve()
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    if kind == "lef":
        lef = faulty_lef(PALET_LEF, out / "palet_fault.lef")
        res = run(name, out=out, lef=lef, stop_after="railcheck", signoff=False)
        res["fault"] = "palet_lsup_1 LEF with VDD on the outer rails, VSS in the middle"
    elif kind == "shift":
        src = BUILD / "block" / name / f"{name}.def"
        if not src.is_file():
            raise BlockError(f"{src} missing: run `python -m palet.block {name}` first")
        macros = lef_macros(PALET_LEF)
        tv = template_values()
        dst = out / f"{name}_shifted.def"
        inst = shift_def(src, dst, 1, round(tv["row_h"] * 1000), 2, macros)
        r = rail_check_def(dst, [tech_lef(), PALET_LEF], out / "railcheck.log")
        res = dict(design=name, out=str(out), rail=r,
                   fault=f"{inst} moved up by one row in {dst.name}")
        _save(out, res)
    else:
        raise BlockError(f"unknown fault {kind}")
    return res


def _save(out: Path, res: dict):
    (out / "summary.json").write_text(json.dumps(res, indent=1, default=str))


def report(res: dict) -> str:
    L = [f"block {res['design']}: {res['out']}"]
    if "fault" in res:
        L.append(f"  planted fault: {res['fault']}")
    if "die" in res:
        L.append(f"  die {res['die']}  core {res['core']}  timing: {res['timing']}")
    r = res.get("rail", {})
    for ln in r.get("lines", []):
        L.append("  " + ln)
    L.append(f"  rail check: {'PASS' if r.get('passed') else 'FAIL'} "
             f"({r.get('checked')} double-height instance(s), {r.get('failed')} failed)")
    for ln in res.get("vddh", {}).get("lines", []):
        L.append("  " + ln)
    if "openroad_rc" in res:
        L.append(f"  openroad exit {res['openroad_rc']} ({res['openroad_s']} s)")
    if res.get("drt_violations_per_iter"):
        L.append(f"  [INFO DRT-0199] Number of violations (last iteration) = {res['drt_violations']} "
                 f"(per iteration: {res['drt_violations_per_iter']})")
    if "drc" in res:
        d = res["drc"]
        L.append(f"  DRC: {'clean' if d['clean'] else str(d['total']) + ' violation(s) ' + str(d['violations'])} ({d['seconds']} s)")
    if "lvs" in res:
        l = res["lvs"]
        L.append(f"  LVS: {'match' if l['match'] else 'MISMATCH'} ({l['seconds']} s)")
        for mm in l["mismatches"][:20]:
            L.append("    " + mm)
    if "seconds" in res:
        L.append(f"  total {res['seconds']} s -> {'OK' if res.get('ok') else 'FAILED'}")
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m palet.block")
    ap.add_argument("name", help="flow/designs/<name>.v, top module <name>")
    ap.add_argument("--out")
    ap.add_argument("--lef", help="PALET LEF (default views/palet.lef)")
    ap.add_argument("--stop-after", choices=["railcheck"], default="")
    ap.add_argument("--no-signoff", action="store_true")
    ap.add_argument("--fault", choices=["lef", "shift"],
                    help="planted rail fault; exit 0 iff the rail check catches it")
    a = ap.parse_args(argv)
    try:
        if a.fault:
            res = run_fault(a.name, a.fault)
            print(report(res))
            caught = res["rail"].get("failed") not in (None, 0)
            print(f"  planted fault {'CAUGHT' if caught else 'NOT caught'} by the rail check")
            return 0 if caught else 1
        res = run(a.name, a.out, a.lef, a.stop_after, not a.no_signoff)
        print(report(res))
        if a.stop_after:
            return 0 if res["rail"]["passed"] and res["openroad_rc"] == 0 else 1
        return 0 if res["ok"] else 1
    except BlockError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
