"""Kit access, DUT description and ngspice running for palet.charz.

ngspice is run directly (not through vlsirtools): a private work directory
gets its own ``.spiceinit`` with absolute OSDI paths (the machine sets
PDK=sky130A; the kit's .spiceinit would load the wrong OSDI files), PDK is
also set to ihp-sg13g2 in the child environment, and the deck loads
``cornerMOSlv.lib`` / ``cornerMOShv.lib`` sections mos_tt / mos_ss / mos_ff.

ngspice exits 0 when a ``.meas`` fails: run_deck() parses the log, returns
None for every failed or missing measurement and raises SimError on
simulator errors (unknown model, missing subcircuit, no convergence ...).
"""
from __future__ import annotations

import contextlib
import os
import re
import shutil
import subprocess
import tempfile
import threading
import warnings
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, Iterable, List, Optional

REPO = Path(__file__).resolve().parent.parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
NGSPICE_DIR = KIT / "libs.tech" / "ngspice"
MODELS = NGSPICE_DIR / "models"
STDCELL_SPICE = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# corner -> (model section, VDD [V], temperature [C])
CORNERS: Dict[str, tuple] = {
    "tt": ("mos_tt", 1.20, 27.0),
    "ss": ("mos_ss", 1.08, 125.0),
    "ff": ("mos_ff", 1.32, -40.0),
}


class SimError(RuntimeError):
    """ngspice failed (not a failed .meas: those come back as None)."""


# --------------------------------------------------------------------------
# DUT description
# --------------------------------------------------------------------------
@dataclass
class Dut:
    """A flip-flop subcircuit in any SPICE file.

    pins: bench role -> subcircuit port name (roles D, CLK, Q, VDD, VSS).
    ties: subcircuit port -> 'VDD' or 'VSS' (e.g. RESET_B of dfrbp_1).
    Ports in neither are left open (each on its own node).
    edges: 'both' (dual-edge) or 'rise' (ordinary positive-edge flop).
    """

    spice_file: Path
    subckt: str
    edges: str = "both"
    pins: Dict[str, str] = field(
        default_factory=lambda: {r: r for r in ("D", "CLK", "Q", "VDD", "VSS")}
    )
    ties: Dict[str, str] = field(default_factory=dict)

    @property
    def det(self) -> bool:
        return self.edges == "both"


def subckt_ports(spice_file, cell: str) -> List[str]:
    """Port names of `.SUBCKT cell` (case-insensitive keyword, '+' lines)."""
    lines = Path(spice_file).read_text().splitlines()
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower():
            ports = tok[2:]
            for cont in lines[i + 1:]:
                s = cont.strip()
                if s.startswith("+"):
                    ports += s[1:].split()
                elif s.startswith("*") or not s:
                    continue
                else:
                    break
            return [p for p in ports if "=" not in p]
    raise ValueError(f"no .SUBCKT {cell} in {spice_file}")


def dut_card(dut: Dut, nets: Dict[str, str], inst: str = "XDUT") -> str:
    """X card for the DUT; nets: role -> bench net (D, CLK, Q, VDD, VSS)."""
    ports = subckt_ports(dut.spice_file, dut.subckt)
    byport = {p: r for r, p in dut.pins.items()}
    conn = []
    for p in ports:
        if p in byport:
            conn.append(nets[byport[p]])
        elif p in dut.ties:
            conn.append(nets[dut.ties[p]])
        else:
            conn.append(f"nc_{p.lower()}")
    missing = [r for r, p in dut.pins.items() if p not in ports]
    if missing:
        raise ValueError(f"{dut.subckt}: ports for roles {missing} not in the subcircuit")
    return f"{inst} " + " ".join(conn) + f" {dut.subckt}"


def dfrbp_dut() -> Dut:
    """The kit's sg13g2_dfrbp_1, read from the kit at run time, RESET_B high."""
    return Dut(STDCELL_SPICE, "sg13g2_dfrbp_1", edges="rise",
               ties={"RESET_B": "VDD"})


# --------------------------------------------------------------------------
# schematic -> SPICE
# --------------------------------------------------------------------------
def _load_cell(name: str):
    import importlib.util

    path = REPO / "cells" / name / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"_palet_charz_cell_{name}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return getattr(mod, name)


def _write_spice_private(name: str, path: Path) -> None:
    """Fallback: Hdl21/vlsirtools SPICE (X cards calling sg13_lv_*)."""
    import hdl21 as h

    with open(path, "w") as f:
        h.netlist(_load_cell(name), f, fmt="spice")


def cell_spice(name: str, path=None) -> Path:
    """Write the SPICE subcircuit of cells/<name>/<name>.py; return its path.

    Uses palet.netlist.write_spice (the shared writer) and falls back to a
    private h.netlist call if it is missing or raises.
    """
    path = Path(path) if path else REPO / "build" / "net" / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    try:
        from palet.netlist import write_spice
    except ImportError:
        write_spice = None
    if write_spice is not None:
        try:
            write_spice(name, path)
            return path
        except Exception as e:  # noqa: BLE001 - shared writer may be in progress
            warnings.warn(f"palet.netlist.write_spice({name}) failed ({e!r}); "
                          "using palet.charz's private Hdl21 writer")
    _write_spice_private(name, path)
    return path


def cell_dut(name: str, path=None) -> Dut:
    return Dut(cell_spice(name, path), name, edges="both")


# --------------------------------------------------------------------------
# ngspice
# --------------------------------------------------------------------------
def spiceinit_text() -> str:
    osdi = NGSPICE_DIR / "osdi"
    lines = [f"setcs sourcepath = ( $sourcepath {MODELS} )"]
    for o in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi '{osdi / o}'")
    return "\n".join(lines) + "\n"


def corner_header(corner: str) -> str:
    sec, _vdd, temp = CORNERS[corner]
    return (
        f".lib {MODELS / 'cornerMOSlv.lib'} {sec}\n"
        f".lib {MODELS / 'cornerMOShv.lib'} {sec}\n"
        f".temp {temp}\n"
        ".option method=gear reltol=1e-4\n"
    )


_MEAS_RE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)")
_FAIL_RE = re.compile(r"^\s*([A-Za-z_]\w*)\s+failed", re.M | re.I)
_ERR_PATTERNS = (
    "unknown model type",
    "could not find",
    "timestep too small",
    "singular matrix",
    "error on line",
    "no such file",
    "unknown subckt",
    "fatal",
    "simulation(s) aborted",
)


_SLOTS: Optional[threading.BoundedSemaphore] = None


def set_jobs(n: Optional[int]) -> None:
    """Run at most n ngspice processes at once (from any number of threads);
    None: no limit (the callers' own thread pools decide)."""
    global _SLOTS
    _SLOTS = threading.BoundedSemaphore(n) if n else None


def _ngspice(work: Path, env: dict, timeout: float = 1800) -> subprocess.CompletedProcess:
    with _SLOTS or contextlib.nullcontext():
        return subprocess.run(["ngspice", "-b", "deck.cir"], cwd=work, env=env,
                              capture_output=True, text=True, timeout=timeout)


def run_deck(deck: str, names: Iterable[str], keep: Optional[Path] = None, *,
             threads: int = 1, timeout: float = 1800) -> Dict[str, Optional[float]]:
    """Run a deck in batch mode; return {meas name: value, or None if failed}.
    threads: OpenMP threads of the one ngspice.  One by default: the benches run
    one deck per core, and ngspice 45's OpenMP threads spin at their barriers, so
    two-thread decks on a busy machine crawl (measured: four Fig. 14 functional
    decks on 2 cores took 655-699 s with ngspice's default of 2 threads, 10-22 s
    with 1).  The one ngspice runner of the project: palet.charz.nldm,
    palet.hvbench and palet.bank_sim call it."""
    names = list(names)
    work = Path(tempfile.mkdtemp(prefix="charz_"))
    try:
        if int(threads) < 1:
            raise ValueError(f"threads must be at least 1, not {threads}")
        (work / ".spiceinit").write_text(spiceinit_text() + f"set num_threads={int(threads)}\n")
        (work / "deck.cir").write_text(deck)
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT),
                   OMP_NUM_THREADS=str(int(threads)), OMP_WAIT_POLICY="PASSIVE")
        p = _ngspice(work, env, timeout)
        out = p.stdout + "\n" + p.stderr
        if keep:
            keep = Path(keep)
            keep.mkdir(parents=True, exist_ok=True)
            shutil.copy(work / "deck.cir", keep / "deck.cir")
            (keep / "ngspice.log").write_text(out)
    finally:
        shutil.rmtree(work, ignore_errors=True)
    low = out.lower()
    for pat in _ERR_PATTERNS:
        if pat in low:
            raise SimError(f"ngspice: '{pat}' in output:\n{out[-3000:]}")
    if p.returncode != 0:
        raise SimError(f"ngspice exit {p.returncode}:\n{out[-3000:]}")
    vals: Dict[str, float] = {}
    wanted = {n.lower() for n in names}
    for line in out.splitlines():
        m = _MEAS_RE.match(line)
        if m and m.group(1).lower() in wanted:
            vals[m.group(1).lower()] = float(m.group(2))
    failed = {m.lower() for m in _FAIL_RE.findall(out)}
    return {n: (None if (n.lower() in failed or n.lower() not in vals) else vals[n.lower()])
            for n in names}
