"""ngspice benches for the PALET 3.3 V cells (level shifters, isolation).

Every bench takes any SPICE file holding a `.SUBCKT <cell> ...` (the Hdl21
schematic today, an extracted netlist later), connects the DUT by port *name*
(read from the .SUBCKT line), writes an ngspice deck, runs ngspice in batch
mode in a private work directory (own .spiceinit with absolute OSDI paths, so
the machine's PDK=sky130A does not matter) and parses the `.meas` results.
ngspice exits 0 when a .meas fails; run_deck() reports failed measurements as
None and raises SimError on simulator errors (unknown model, no convergence).

Corners: tt = mos_tt at 27 C, ss = mos_ss at 125 C (both cornerMOSlv.lib and
cornerMOShv.lib).

Command line:  .venv/bin/python -m palet.hvbench [cell ...]
"""
from __future__ import annotations

import importlib.util
import itertools
import os
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .charz import sim as _sim
from . import ncores

REPO = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
NGSPICE_DIR = KIT / "libs.tech" / "ngspice"

CORNERS = {"tt": ("mos_tt", 27.0), "ss": ("mos_ss", 125.0)}
VDDH_SET = (3.0, 3.3, 3.6)
VDD_SET = (1.08, 1.2, 1.32)
SWING_TOL = 0.05  # output within 5 % of its rail
# Static (leakage-only) supply current allowed per supply and state.  The
# schematics measure <= 1 nA (tt) and <= 10 nA (ss, 125 C); any DC path
# (crowbar, diode-connected latch) is 10-100 uA.
STATIC_MAX = 100e-9


SimError = _sim.SimError


# --------------------------------------------------------------------------
# netlists
# --------------------------------------------------------------------------
def load_cell(name: str):
    """Import cells/<name>/<name>.py and return its h.Module `name`."""
    path = REPO / "cells" / name / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"_palet_cell_{name}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return getattr(mod, name)


def _write_spice_private(module, path: Path) -> None:
    """Minimal fallback: Hdl21 SPICE (X cards calling sg13_* subcircuits)."""
    import hdl21 as h

    with open(path, "w") as f:
        h.netlist(module, f, fmt="spice")


def write_cell_spice(name: str, path: Path | None = None) -> Path:
    """SPICE subcircuit of a PALET cell's schematic, written to build/net/."""
    path = Path(path) if path else REPO / "build" / "net" / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    try:
        from palet.netlist import write_spice  # shared writer (takes a name)
    except ImportError:
        write_spice = None
    if write_spice is not None:
        try:
            write_spice(name, path)
            return path
        except Exception as e:  # noqa: BLE001 - shared writer still in progress
            warnings.warn(f"palet.netlist.write_spice({name}) failed ({e!r}); "
                          "using hvbench's private Hdl21 writer")
    _write_spice_private(load_cell(name), path)
    return path


def subckt_ports(spice_file: Path, cell: str) -> list[str]:
    """Port names of `.SUBCKT cell` (handles '+' continuation lines)."""
    lines = Path(spice_file).read_text().splitlines()
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            ports = tok[2:]
            for cont in lines[i + 1:]:
                if cont.startswith("+"):
                    ports += cont[1:].split()
                elif cont.strip().startswith("*") or not cont.strip():
                    continue
                else:
                    break
            return [p for p in ports if "=" not in p]
    raise ValueError(f"no .SUBCKT {cell} in {spice_file}")


def dut_card(inst: str, spice_file: Path, cell: str, conn: dict[str, str]) -> str:
    ports = subckt_ports(spice_file, cell)
    missing = [p for p in ports if p not in conn]
    if missing:
        raise ValueError(f"{cell}: bench does not drive ports {missing}")
    return f"X{inst} " + " ".join(conn[p] for p in ports) + f" {cell}"


# --------------------------------------------------------------------------
# running ngspice
# --------------------------------------------------------------------------
def header(corner: str) -> str:
    sec, temp = CORNERS[corner]
    models = NGSPICE_DIR / "models"
    return (
        f".lib {models / 'cornerMOSlv.lib'} {sec}\n"
        f".lib {models / 'cornerMOShv.lib'} {sec}\n"
        f".temp {temp}\n"
        ".option method=gear reltol=1e-4\n"
    )


def run_deck(deck: str, names: list[str], keep: Path | None = None, timeout: float = 600) -> dict:
    """Run a deck; return {meas name: float or None (failed)} (palet.charz.sim.run_deck)."""
    return _sim.run_deck(deck, names, keep, timeout=timeout)


def _pmap(fn, jobs, workers=None):
    workers = workers or min(8, ncores())
    with ThreadPoolExecutor(workers) as ex:
        return list(ex.map(lambda kw: fn(**kw), jobs))


# --------------------------------------------------------------------------
# up-shifters (palet_lsup_*, palet_lsupen_1)
# --------------------------------------------------------------------------
def up_shifter(spice_file, cell, corner="tt", vdd=1.2, vddh=3.3, load=10e-15,
               half=20e-9, tr=100e-12, en_node=None, keep=None, tstep=None) -> dict:
    """A: 0 -> VDD at t0, VDD -> 0 at t0+half, ends at t0+2*half.

    Returns tplh/tphl (A 50 % VDD -> X 50 % VDDH), vx_lo/vx_hi/vx_lo2 (mean
    X in the last ns of each state), static supply currents in both states
    (A low: i_vdd_lo / i_vddh_lo, A high: *_hi, in A, positive = drawn),
    swing_ok and switches.  en_node: for palet_lsupen_1, EN is tied to VDD.
    """
    spice_file = Path(spice_file)
    t0 = half
    tend = t0 + 2 * half
    conn = {"A": "a", "X": "x", "VDD": "vdd", "VDDH": "vddh", "VSS": "0",
            "EN": "vdd"}
    deck = f"""* up-shifter bench {cell} {corner} vdd={vdd} vddh={vddh}
{header(corner)}
.include {spice_file.resolve()}
VVDD vdd 0 {vdd}
VVDDH vddh 0 {vddh}
VA a 0 PULSE(0 {vdd} {t0} {tr} {tr} {half - tr} {4 * half})
{dut_card("DUT", spice_file, cell, conn)}
CL x 0 {load}
.tran {tstep or min(5e-12 * half / 20e-9, 20e-12)} {tend}
.meas tran tplh TRIG v(a) VAL={vdd / 2} RISE=1 TARG v(x) VAL={vddh / 2} RISE=1
.meas tran tphl TRIG v(a) VAL={vdd / 2} FALL=1 TARG v(x) VAL={vddh / 2} FALL=1
.meas tran vx_lo AVG v(x) FROM={t0 - 1e-9} TO={t0 - 1e-10}
.meas tran vx_hi AVG v(x) FROM={t0 + half - 1e-9} TO={t0 + half - 1e-10}
.meas tran vx_lo2 AVG v(x) FROM={tend - 1e-9} TO={tend}
.meas tran i_vdd_lo AVG i(VVDD) FROM={t0 - 1e-9} TO={t0 - 1e-10}
.meas tran i_vddh_lo AVG i(VVDDH) FROM={t0 - 1e-9} TO={t0 - 1e-10}
.meas tran i_vdd_hi AVG i(VVDD) FROM={t0 + half - 1e-9} TO={t0 + half - 1e-10}
.meas tran i_vddh_hi AVG i(VVDDH) FROM={t0 + half - 1e-9} TO={t0 + half - 1e-10}
.end
"""
    names = ["tplh", "tphl", "vx_lo", "vx_hi", "vx_lo2", "i_vdd_lo",
             "i_vddh_lo", "i_vdd_hi", "i_vddh_hi"]
    r = run_deck(deck, names, keep)
    for k in ("i_vdd_lo", "i_vddh_lo", "i_vdd_hi", "i_vddh_hi"):
        if r[k] is not None:
            r[k] = -r[k]
    r.update(corner=corner, vdd=vdd, vddh=vddh, cell=cell)
    r["swing_ok"] = (
        None not in (r["vx_lo"], r["vx_hi"], r["vx_lo2"])
        and r["vx_hi"] >= (1 - SWING_TOL) * vddh
        and r["vx_lo"] <= SWING_TOL * vddh
        and r["vx_lo2"] <= SWING_TOL * vddh
    )
    r["switches"] = r["swing_ok"] and r["tplh"] is not None and r["tphl"] is not None
    cur = [r[k] for k in ("i_vdd_lo", "i_vddh_lo", "i_vdd_hi", "i_vddh_hi")]
    r["static_ok"] = None not in cur and max(abs(c) for c in cur) <= STATIC_MAX
    r["ok"] = r["switches"] and r["static_ok"]
    return r


def min_vdd_up(spice_file, cell, corner="ss", vddh=3.6, lo=0.3, hi=1.2,
               step=0.01, half=100e-9, tstep=None) -> float | None:
    """Lowest VDD (bisection to `step`) at which X still switches rail to rail
    (5 %) within `half` per edge.  Assumes monotonic behaviour in VDD.
    tstep: time step of the up_shifter runs (default: its own)."""
    def ok(v):
        return up_shifter(spice_file, cell, corner, v, vddh, half=half, tstep=tstep)["switches"]
    if not ok(hi):
        return None
    if ok(lo):
        return lo
    while hi - lo > step:
        mid = round((hi + lo) / 2, 4)
        if ok(mid):
            hi = mid
        else:
            lo = mid
    return hi


def up_sweep(spice_file, cell, load=10e-15, **kw) -> list[dict]:
    jobs = [dict(spice_file=spice_file, cell=cell, corner=c, vdd=v, vddh=vh,
                 load=load, **kw)
            for c, vh, v in itertools.product(CORNERS, VDDH_SET, VDD_SET)]
    return _pmap(up_shifter, jobs)


# --------------------------------------------------------------------------
# enable up-shifter
# --------------------------------------------------------------------------
def lsupen(spice_file, cell="palet_lsupen_1", corner="tt", vdd=1.2, vddh=3.3,
           load=10e-15, r_vdd=1e9, keep=None) -> dict:
    """EN low forces X = 0 while A toggles; then VDD is disconnected.

    0-20 ns  EN=1, A toggles (X follows A): x_follow_hi / x_follow_lo
    20 ns    A=1, EN falls -> X must fall (x_en_lo_a_hi)
    23-70 ns EN=0, A toggles every 5 ns: x_max_en_lo (from 23 ns: X needs
             up to ~1 ns at ss/1.08 V to fall after EN)
    60 ns    A, EN to 0, 70 ns the VDD source is disconnected (switch opens;
             VDD keeps only r_vdd to ground and the cells' leakage: 1 GOhm
             leaves it near its old value for the 230 ns simulated, 1 MOhm
             lets it decay through all intermediate levels, tau ~ns)
    70-300 ns VDD floating: x_max_float, v(vdd) at the end.
    """
    spice_file = Path(spice_file)
    conn = {"A": "a", "EN": "en", "X": "x", "VDD": "vdd", "VDDH": "vddh",
            "VSS": "0"}
    deck = f"""* enable up-shifter bench {cell} {corner}
{header(corner)}
.include {spice_file.resolve()}
VVDDS vdds 0 {vdd}
SVDD vdds vdd ctl 0 swon
.model swon sw vt=0.5 vh=0.1 ron=1 roff=1e15
VCTL ctl 0 PWL(0 1 70n 1 70.1n 0)
RVDD vdd 0 {r_vdd}
VVDDH vddh 0 {vddh}
VA a 0 PWL(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd}
+ 25n {vdd} 25.1n 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 40n 0 40.1n {vdd}
+ 45n {vdd} 45.1n 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0)
VEN en 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
{dut_card("DUT", spice_file, cell, conn)}
CL x 0 {load}
.tran 10p 300n
.meas tran x_follow_hi AVG v(x) FROM=9n TO=9.9n
.meas tran x_follow_lo AVG v(x) FROM=14n TO=14.9n
.meas tran x_en_lo_a_hi AVG v(x) FROM=24n TO=24.9n
.meas tran x_max_en_lo MAX v(x) FROM=23n TO=70n
.meas tran x_max_float MAX v(x) FROM=70n TO=300n
.meas tran vdd_end AVG v(vdd) FROM=290n TO=300n
.end
"""
    names = ["x_follow_hi", "x_follow_lo", "x_en_lo_a_hi", "x_max_en_lo",
             "x_max_float", "vdd_end"]
    r = run_deck(deck, names, keep)
    r.update(corner=corner, vdd=vdd, vddh=vddh, cell=cell, r_vdd=r_vdd)
    t = SWING_TOL * vddh
    r["ok"] = (
        None not in r.values()
        and r["x_follow_hi"] >= vddh - t and r["x_follow_lo"] <= t
        and r["x_en_lo_a_hi"] <= t and r["x_max_en_lo"] <= t
        and r["x_max_float"] <= t
    )
    return r


# --------------------------------------------------------------------------
# down-shifter
# --------------------------------------------------------------------------
def down_shifter(spice_file, cell="palet_lsdn_1", corner="tt", vdd=1.2,
                 vddh=3.3, load=10e-15, half=20e-9, tr=100e-12,
                 keep=None) -> dict:
    """A: 0 -> VDDH -> 0; X must swing within 5 % of VDD and ground.
    Delays from A at VDDH/2 to X at VDD/2."""
    spice_file = Path(spice_file)
    t0 = half
    tend = t0 + 2 * half
    conn = {"A": "a", "X": "x", "VDD": "vdd", "VDDH": "vddh", "VSS": "0"}
    deck = f"""* down-shifter bench {cell} {corner} vdd={vdd} vddh={vddh}
{header(corner)}
.include {spice_file.resolve()}
VVDD vdd 0 {vdd}
VVDDH vddh 0 {vddh}
VA a 0 PULSE(0 {vddh} {t0} {tr} {tr} {half - tr} {4 * half})
{dut_card("DUT", spice_file, cell, conn)}
CL x 0 {load}
.tran 5p {tend}
.meas tran tplh TRIG v(a) VAL={vddh / 2} RISE=1 TARG v(x) VAL={vdd / 2} RISE=1
.meas tran tphl TRIG v(a) VAL={vddh / 2} FALL=1 TARG v(x) VAL={vdd / 2} FALL=1
.meas tran vx_lo AVG v(x) FROM={t0 - 1e-9} TO={t0 - 1e-10}
.meas tran vx_hi AVG v(x) FROM={t0 + half - 1e-9} TO={t0 + half - 1e-10}
.meas tran vx_lo2 AVG v(x) FROM={tend - 1e-9} TO={tend}
.meas tran i_vdd_lo AVG i(VVDD) FROM={t0 - 1e-9} TO={t0 - 1e-10}
.meas tran i_vdd_hi AVG i(VVDD) FROM={t0 + half - 1e-9} TO={t0 + half - 1e-10}
.meas tran i_va_hi AVG i(VA) FROM={t0 + half - 1e-9} TO={t0 + half - 1e-10}
.end
"""
    names = ["tplh", "tphl", "vx_lo", "vx_hi", "vx_lo2", "i_vdd_lo",
             "i_vdd_hi", "i_va_hi"]
    r = run_deck(deck, names, keep)
    for k in ("i_vdd_lo", "i_vdd_hi", "i_va_hi"):
        if r[k] is not None:
            r[k] = -r[k]
    r.update(corner=corner, vdd=vdd, vddh=vddh, cell=cell)
    r["swing_ok"] = (
        None not in (r["vx_lo"], r["vx_hi"], r["vx_lo2"])
        and r["vx_hi"] >= (1 - SWING_TOL) * vdd
        and r["vx_lo"] <= SWING_TOL * vdd
        and r["vx_lo2"] <= SWING_TOL * vdd
    )
    r["switches"] = r["swing_ok"] and r["tplh"] is not None and r["tphl"] is not None
    cur = [r[k] for k in ("i_vdd_lo", "i_vdd_hi")]
    r["static_ok"] = None not in cur and max(abs(c) for c in cur) <= STATIC_MAX
    r["ok"] = r["switches"] and r["static_ok"]
    return r


def down_sweep(spice_file, cell="palet_lsdn_1", load=10e-15) -> list[dict]:
    jobs = [dict(spice_file=spice_file, cell=cell, corner=c, vdd=v, vddh=vh,
                 load=load)
            for c, vh, v in itertools.product(CORNERS, VDDH_SET, VDD_SET)]
    return _pmap(down_shifter, jobs)


# --------------------------------------------------------------------------
# isolation cells
# --------------------------------------------------------------------------
ISO_FUNC = {
    "palet_isolo_1": lambda a, en: a and en,
    "palet_isohi_1": lambda a, en: a or not en,
}
ISO_CLAMP = {"palet_isolo_1": 0, "palet_isohi_1": 1}


def iso_truth(spice_file, cell, corner="tt", vddh=3.3, load=10e-15,
              keep=None) -> dict:
    """Walk all four (A, EN) states (10 ns each, 0.1 ns edges) and measure X
    in the last ns of each; also the static VDDH current per state."""
    spice_file = Path(spice_file)
    states = [(0, 0), (1, 0), (1, 1), (0, 1), (0, 0), (1, 1), (1, 0), (0, 1)]
    T = 10e-9
    def pwl(idx):
        pts = []
        for i, s in enumerate(states):
            v = vddh * s[idx]
            t = i * T
            pts += [f"{t + (1e-10 if i else 0):.4g} {v}", f"{t + T:.4g} {v}"]
        return " ".join(pts)
    conn = {"A": "a", "EN": "en", "X": "x", "VDDH": "vddh", "VSS": "0",
            "VDD": "vdd"}
    meas = []
    names = []
    for i in range(len(states)):
        meas.append(f".meas tran x{i} AVG v(x) FROM={(i + 1) * T - 1e-9:.4g} TO={(i + 1) * T - 1e-10:.4g}")
        meas.append(f".meas tran ih{i} AVG i(VVDDH) FROM={(i + 1) * T - 1e-9:.4g} TO={(i + 1) * T - 1e-10:.4g}")
        names += [f"x{i}", f"ih{i}"]
    deck = f"""* isolation truth table {cell} {corner}
{header(corner)}
.include {spice_file.resolve()}
VVDD vdd 0 1.2
VVDDH vddh 0 {vddh}
VA a 0 PWL({pwl(0)})
VEN en 0 PWL({pwl(1)})
{dut_card("DUT", spice_file, cell, conn)}
CL x 0 {load}
.tran 10p {len(states) * T}
{chr(10).join(meas)}
.end
"""
    r = run_deck(deck, names, keep)
    t = SWING_TOL * vddh
    ok = True
    for i, (a, en) in enumerate(states):
        want = ISO_FUNC[cell](a, en)
        x = r[f"x{i}"]
        if x is None or (want and x < vddh - t) or (not want and x > t):
            ok = False
    ih = [-r[f"ih{i}"] for i in range(len(states)) if r[f"ih{i}"] is not None]
    if len(ih) != len(states) or max(abs(i) for i in ih) > STATIC_MAX:
        ok = False
    return dict(cell=cell, corner=corner, vddh=vddh, ok=ok,
                x=[r[f"x{i}"] for i in range(len(states))], states=states,
                i_vddh_max=max(ih) if ih else None,
                ih=[None if r[f"ih{i}"] is None else -r[f"ih{i}"] for i in range(len(states))])


def iso_hold(spice_file, cell, up_spice, corner="tt", vddh=3.3, vdd=1.2,
             load=10e-15, mode="vdd_float", r_vdd=1e9, keep=None) -> dict:
    """EN low: X must sit at the clamp value (within 5 % of its rail).

    mode = "vdd_float": A comes from a palet_lsup_1 (up_spice) whose VDD source
        is disconnected at 20 ns (r_vdd to ground + leakage only: 1 GOhm keeps
        VDD near 1.17 V for the run, 1 MOhm lets it decay through every
        intermediate level) while its own input (a VDD-domain signal) is
        disconnected too (1 GOhm to ground); EN falls at 10 ns.
    mode = "a_toggle": A toggles 0 <-> VDDH every 5 ns with EN low.
    mode = "a_float": A is held only by 1 GOhm to VDDH and 1 GOhm to ground
        (mid-rail, the worst floating level) with EN low.
    Reports x_min/x_max from 15 ns to the end and the worst VDDH current.
    """
    spice_file = Path(spice_file)
    clamp = ISO_CLAMP[cell]
    conn = {"A": "a", "EN": "en", "X": "x", "VDDH": "vddh", "VSS": "0",
            "VDD": "vdd"}
    tend = 300e-9
    src = []
    if mode == "vdd_float":
        up_spice = Path(up_spice)
        src.append(f".include {up_spice.resolve()}")
        src.append(f"VVDDS vdds 0 {vdd}")
        src.append("SVDD vdds vdd ctl 0 swon")
        src.append(".model swon sw vt=0.5 vh=0.1 ron=1 roff=1e15")
        src.append("VCTL ctl 0 PWL(0 1 20n 1 20.1n 0)")
        src.append(f"RVDD vdd 0 {r_vdd}")
        # upstream VDD-domain driver: toggles, then floats with its supply
        src.append(f"VAIN ain_s 0 PULSE(0 {vdd} 2n 0.1n 0.1n 4.9n 10n)")
        src.append("SAIN ain_s ain ctl 0 swon")
        src.append("RAIN ain 0 1e9")
        src.append(dut_card("UP", up_spice, "palet_lsup_1",
                            {"A": "ain", "X": "a", "VDD": "vdd",
                             "VDDH": "vddh", "VSS": "0"}))
    elif mode == "a_toggle":
        src.append(f"VA a 0 PULSE(0 {vddh} 2n 0.1n 0.1n 4.9n 10n)")
    elif mode == "a_float":
        src.append("RAH a vddh 1e9")
        src.append("RAL a 0 1e9")
    else:
        raise ValueError(mode)
    src_text = "\n".join(src)
    deck = f"""* isolation hold {cell} {mode} {corner}
{header(corner)}
.include {spice_file.resolve()}
VVDDH vddh 0 {vddh}
VEN en 0 PWL(0 {vddh} 10n {vddh} 10.1n 0)
{src_text}
{"VVDD vdd 0 " + str(vdd) if mode != "vdd_float" else ""}
{dut_card("DUT", spice_file, cell, conn)}
CL x 0 {load}
.tran 20p {tend}
.meas tran x_min MIN v(x) FROM=15n TO={tend}
.meas tran x_max MAX v(x) FROM=15n TO={tend}
.meas tran i_vddh_end AVG i(VVDDH) FROM={tend - 10e-9} TO={tend}
.meas tran vdd_end AVG v(vdd) FROM={tend - 10e-9} TO={tend}
.meas tran va_end AVG v(a) FROM={tend - 10e-9} TO={tend}
.end
"""
    names = ["x_min", "x_max", "i_vddh_end", "vdd_end", "va_end"]
    r = run_deck(deck, names, keep)
    if r["i_vddh_end"] is not None:
        r["i_vddh_end"] = -r["i_vddh_end"]
    t = SWING_TOL * vddh
    if None in (r["x_min"], r["x_max"]):
        ok = False
    elif clamp:
        ok = r["x_min"] >= vddh - t
    else:
        ok = r["x_max"] <= t
    r.update(cell=cell, corner=corner, vddh=vddh, mode=mode, r_vdd=r_vdd, ok=ok)
    return r


# --------------------------------------------------------------------------
# command line summary
# --------------------------------------------------------------------------
def _fmt(v, scale=1.0, unit=""):
    return "fail" if v is None else f"{v * scale:.3g}{unit}"


def report(cells) -> None:
    build = REPO / "build" / "net"
    sp = {c: write_cell_spice(c, build / f"{c}.spice") for c in set(cells) | {"palet_lsup_1"}}
    for c in cells:
        print(f"== {c}")
        if c in ("palet_lsup_1", "palet_lsup_4"):
            for r in up_sweep(sp[c], c):
                print(f"  {r['corner']} VDDH={r['vddh']} VDD={r['vdd']}: "
                      f"tplh={_fmt(r['tplh'], 1e12, 'ps')} tphl={_fmt(r['tphl'], 1e12, 'ps')} "
                      f"X={_fmt(r['vx_lo'])}/{_fmt(r['vx_hi'])} V "
                      f"Ilo vdd/vddh={_fmt(r['i_vdd_lo'], 1e9)}/{_fmt(r['i_vddh_lo'], 1e9)} nA "
                      f"Ihi={_fmt(r['i_vdd_hi'], 1e9)}/{_fmt(r['i_vddh_hi'], 1e9)} nA "
                      f"swing_ok={r['swing_ok']} ok={r['ok']}")
            for corner in CORNERS:
                print(f"  min VDD {corner} VDDH=3.6: {min_vdd_up(sp[c], c, corner)}")
        elif c == "palet_lsupen_1":
            jobs = [dict(spice_file=sp[c], corner=k, vdd=v, vddh=vh, r_vdd=rv)
                    for k, vh, v, rv in itertools.product(
                        CORNERS, VDDH_SET, VDD_SET, (1e9, 1e6))]
            for r in _pmap(lsupen, jobs):
                print(f"  {r['corner']} VDDH={r['vddh']} VDD={r['vdd']} Rvdd={r['r_vdd']:.0e}: " +
                      " ".join(f"{k}={_fmt(r[k])}" for k in
                               ("x_follow_hi", "x_follow_lo", "x_en_lo_a_hi",
                                "x_max_en_lo", "x_max_float", "vdd_end")) +
                      f" ok={r['ok']}")
            for r in up_sweep(sp[c], c):
                print(f"  EN=1 {r['corner']} VDDH={r['vddh']} VDD={r['vdd']}: "
                      f"tplh={_fmt(r['tplh'], 1e12, 'ps')} tphl={_fmt(r['tphl'], 1e12, 'ps')} "
                      f"Ilo={_fmt(r['i_vdd_lo'], 1e9)}/{_fmt(r['i_vddh_lo'], 1e9)} nA "
                      f"Ihi={_fmt(r['i_vdd_hi'], 1e9)}/{_fmt(r['i_vddh_hi'], 1e9)} nA "
                      f"swing_ok={r['swing_ok']} ok={r['ok']}")
            for corner in CORNERS:
                print(f"  min VDD {corner} VDDH=3.6: {min_vdd_up(sp[c], c, corner)}")
        elif c == "palet_lsdn_1":
            for r in down_sweep(sp[c], c):
                print(f"  {r['corner']} VDDH={r['vddh']} VDD={r['vdd']}: "
                      f"tplh={_fmt(r['tplh'], 1e12, 'ps')} tphl={_fmt(r['tphl'], 1e12, 'ps')} "
                      f"X={_fmt(r['vx_lo'])}/{_fmt(r['vx_hi'])} V "
                      f"Ivdd lo/hi={_fmt(r['i_vdd_lo'], 1e9)}/{_fmt(r['i_vdd_hi'], 1e9)} nA "
                      f"swing_ok={r['swing_ok']} ok={r['ok']}")
        elif c in ISO_FUNC:
            jobs = [dict(spice_file=sp[c], cell=c, corner=k, vddh=vh)
                    for k, vh in itertools.product(CORNERS, VDDH_SET)]
            for r in _pmap(iso_truth, jobs):
                print(f"  truth {r['corner']} VDDH={r['vddh']}: ok={r['ok']} "
                      f"X={[round(x, 3) for x in r['x']]} Imax={_fmt(r['i_vddh_max'], 1e9)} nA")
            jobs = [dict(spice_file=sp[c], cell=c, up_spice=sp["palet_lsup_1"],
                         corner=k, vddh=vh, mode=m, r_vdd=rv)
                    for k, vh, (m, rv) in itertools.product(
                        CORNERS, VDDH_SET, (("vdd_float", 1e9), ("vdd_float", 1e6),
                                            ("a_toggle", 1e9), ("a_float", 1e9)))]
            for r in _pmap(iso_hold, jobs):
                print(f"  hold {r['mode']} Rvdd={r['r_vdd']:.0e} {r['corner']} VDDH={r['vddh']}: ok={r['ok']} "
                      f"X min/max={_fmt(r['x_min'])}/{_fmt(r['x_max'])} "
                      f"Ivddh={_fmt(r['i_vddh_end'], 1e9)} nA vdd_end={_fmt(r['vdd_end'])} "
                      f"A_end={_fmt(r['va_end'])}")


if __name__ == "__main__":
    import sys

    report(sys.argv[1:] or ["palet_lsup_1", "palet_lsup_4", "palet_lsupen_1",
                            "palet_lsdn_1", "palet_isolo_1", "palet_isohi_1"])
