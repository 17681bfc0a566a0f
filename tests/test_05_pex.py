"""Post-extraction (Magic RC, palet.extract) functional tests at tt and ss.

Corners: tt = mos_tt, VDD 1.2 V, 27 C;  ss = mos_ss, VDD 1.08 V, 125 C
(palet.charz.sim.CORNERS).  3.3 V cells: VDDH 3.3 V at tt, 3.0 V at ss.

Every cell with a stick file is covered; the kind is taken from its name:
  tap / fill      DC: supply current at VDD = 1.2 V below 1 nA (no conducting device)
  decap           DC: supply current at VDD = 1.2 V below DECAP_LEAK_MAX[corner]
  inv / buf       transient truth check into 5 fF: Y = !A / Y = A, levels within 5 % of the rails
  tiehi / tielo   DC: H >= 0.95 VDD / L <= 0.05 VDD
  DET flops       palet.charz.bench.functional (Fig. 14 pattern, both edges, Q vs the
                  Python model of views/palet_det.v) on the extracted netlist
  3.3 V cells     palet.hvbench benches on the extracted netlist
Any other kind fails with a message (nothing is skipped silently).
"""
from __future__ import annotations

import functools
import re
from pathlib import Path

import pytest

from palet import extract as pex
from palet import harness
from palet.charz import sim
from palet.charz.sim import CORNERS, corner_header, run_deck
from palet import ncores

pytestmark = pytest.mark.slow

CELLS = harness.stick_cells()
SWING = 0.05
LOAD = 5e-15
TIE_LEAK_MAX = 1e-9          # tap / fill: no device at all, only C -> essentially 0
# decap: two 1 um-long gates (N 0.74 um, P 1.12 um) across the supply.  Gate and
# junction leakage of these areas is in the pA (27 C) to low-nA (125 C) range;
# a device that conducts (a short, a wrong gate tie) draws uA or more.
DECAP_LEAK_MAX = {"tt": 1e-9, "ss": 20e-9}
VDDH = {"tt": 3.3, "ss": 3.0}

DET_RE = re.compile(r"^palet_(fstspcdet|sdet|tspcsdet)_\d+$")
HV_BENCH = {  # cell-name pattern -> hvbench function name
    r"^palet_lsup_\d+$": "up_shifter",
    r"^palet_lsupen_\d+$": "lsupen",
    r"^palet_lsdn_\d+$": "down_shifter",
    r"^palet_iso(lo|hi)_\d+$": "iso_truth",
}


def kind(cell: str) -> str:
    if cell in ("palet_tap", "palet_dhtap") or re.match(r"^palet_(dh)?fill_\d+$", cell):
        return "tapfill"
    if cell == "palet_vddhtie":
        return "hvtie"
    if re.match(r"^palet_decap_\d+$", cell):
        return "decap"
    if re.match(r"^palet_(inv|buf)_\d+$", cell):
        return "invbuf"
    if cell in ("palet_tiehi", "palet_tielo"):
        return "tie"
    if re.match(r"^palet_tinv_\d+$", cell):
        return "tinv"
    if DET_RE.match(cell):
        return "det"
    if any(re.match(p, cell) for p in HV_BENCH):
        return "hv"
    return "unknown"


@functools.lru_cache(maxsize=None)
def _extracted(cell: str):
    """(path, None) or (None, error): build from source, then extract."""
    try:
        harness.build_cell(cell)
        if cell != harness.TAP and not harness.gds_path(harness.TAP).exists():
            harness.build_cell(harness.TAP)
        return pex.extract(cell), None
    except Exception as e:  # noqa: BLE001 - turned into a test failure below
        return None, f"{type(e).__name__}: {e}"


def extracted(cell: str) -> Path:
    path, err = _extracted(cell)
    if err:
        pytest.fail(f"{cell}: build/extraction failed: {err}")
    return path


def _card(spice: Path, cell: str, nets: dict) -> str:
    ports = sim.subckt_ports(spice, cell)
    missing = [p for p in ports if p not in nets]
    if missing:
        pytest.fail(f"{cell}: bench has no net for ports {missing}")
    return "XDUT " + " ".join(nets[p] for p in ports) + f" {cell}"


# ------------------------------------------------------------------ benches

def supply_current(spice: Path, cell: str, corner: str, vdd: float = 1.2, extra=None) -> float:
    """DC supply current drawn from VDD [A] of a cell whose only other ports are
    supplies (`extra`: port -> fixed voltage, e.g. VDDH)."""
    extra = extra or {}
    deck = "\n".join([
        f"* pex supply current {cell} {corner}", corner_header(corner),
        ".option abstol=1e-15",
        f".include {spice}",
        f"VVDD vdd 0 {vdd}",
        *[f"V{p} {p.lower()} 0 {v}" for p, v in extra.items()],
        _card(spice, cell, {"VDD": "vdd", "VSS": "0", **{p: p.lower() for p in extra}}),
        f".dc VVDD 0 {vdd} 0.01",
        f".meas dc idd FIND i(VVDD) AT={vdd}",
        ".end"]) + "\n"
    r = run_deck(deck, ["idd"])
    if r["idd"] is None:
        pytest.fail(f"{cell} {corner}: supply current measurement failed")
    return -r["idd"]


def invbuf(spice: Path, cell: str, corner: str, load: float = LOAD) -> dict:
    """A: 0 -> VDD at 2 ns, VDD -> 0 at 4 ns (20 ps ramps), Y loaded with `load`.
    Y levels averaged over the last 0.5 ns of each 2 ns state; delays A 50 % -> Y 50 %."""
    vdd = CORNERS[corner][1]
    inv = "_inv_" in cell
    h = vdd / 2
    ydir_r, ydir_f = ("FALL", "RISE") if inv else ("RISE", "FALL")
    deck = "\n".join([
        f"* pex inv/buf {cell} {corner}", corner_header(corner),
        f".include {spice}",
        f"VVDD vdd 0 {vdd}",
        f"VA a 0 PWL(0 0 2n 0 2.02n {vdd} 4n {vdd} 4.02n 0)",
        _card(spice, cell, {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0"}),
        f"CL y 0 {load}",
        ".tran 1p 6n 0 10p",
        ".meas tran y0 AVG v(y) FROM=1.5n TO=2n",
        ".meas tran y1 AVG v(y) FROM=3.5n TO=4n",
        ".meas tran y2 AVG v(y) FROM=5.5n TO=6n",
        f".meas tran t_ar TRIG v(a) VAL={h} RISE=1 TARG v(y) VAL={h} {ydir_r}=1",
        f".meas tran t_af TRIG v(a) VAL={h} FALL=1 TARG v(y) VAL={h} {ydir_f}=1",
        ".end"]) + "\n"
    r = run_deck(deck, ["y0", "y1", "y2", "t_ar", "t_af"])
    lo, hi = SWING * vdd, (1 - SWING) * vdd
    want = [1, 0, 1] if inv else [0, 1, 0]
    lv = [r["y0"], r["y1"], r["y2"]]
    r["ok"] = (None not in lv and r["t_ar"] is not None and r["t_af"] is not None and
               all((v >= hi) if w else (v <= lo) for v, w in zip(lv, want)))
    r["tpd"] = None if r["t_ar"] is None or r["t_af"] is None else (r["t_ar"] + r["t_af"]) / 2
    return r


def tie(spice: Path, cell: str, corner: str) -> dict:
    vdd = CORNERS[corner][1]
    out = "H" if cell == "palet_tiehi" else "L"
    deck = "\n".join([
        f"* pex tie {cell} {corner}", corner_header(corner),
        f".include {spice}",
        f"VVDD vdd 0 {vdd}",
        _card(spice, cell, {out: "o", "VDD": "vdd", "VSS": "0"}),
        f".dc VVDD 0 {vdd} 0.01",
        f".meas dc vo FIND v(o) AT={vdd}",
        ".end"]) + "\n"
    r = run_deck(deck, ["vo"])
    v = r["vo"]
    r["ok"] = v is not None and (v >= (1 - SWING) * vdd if out == "H" else v <= SWING * vdd)
    return r


def tinv(spice: Path, cell: str, corner: str) -> dict:
    """E = 1: A 0 -> 1 -> 0 gives Y = !A at full swing into 5 fF.  E = 0: Y is held at
    VDD/2 through a 20 kOhm switch while A toggles; a driving output would pull it to a rail,
    so Y must stay within 5 % of VDD of the mid level (high impedance)."""
    vdd = CORNERS[corner][1]
    deck = "\n".join([
        f"* pex tinv {cell} {corner}", corner_header(corner),
        f".include {spice}",
        f"VVDD vdd 0 {vdd}",
        f"VE e 0 PWL(0 {vdd} 6n {vdd} 6.02n 0)",
        f"VA a 0 PWL(0 0 2n 0 2.02n {vdd} 4n {vdd} 4.02n 0 8n 0 8.02n {vdd} 10n {vdd} 10.02n 0)",
        _card(spice, cell, {"A": "a", "E": "e", "Y": "y", "VDD": "vdd", "VSS": "0"}),
        f"CL y 0 {LOAD}",
        "SH y mid ctl 0 SWH",                       # 20 kOhm to VDD/2, closed only while E = 0
        ".model SWH sw vt=0.5 vh=0.1 ron=20k roff=1e13",
        "VCTL ctl 0 PWL(0 0 6.05n 0 6.1n 1)",
        f"VMID mid 0 {vdd / 2}",
        ".tran 1p 12n 0 10p",
        ".meas tran y0 AVG v(y) FROM=1.5n TO=2n",
        ".meas tran y1 AVG v(y) FROM=3.5n TO=4n",
        ".meas tran y2 AVG v(y) FROM=5.5n TO=6n",
        ".meas tran z0 AVG v(y) FROM=7.5n TO=8n",
        ".meas tran z1 AVG v(y) FROM=9.5n TO=10n",
        ".meas tran z2 AVG v(y) FROM=11.5n TO=12n",
        ".end"]) + "\n"
    r = run_deck(deck, ["y0", "y1", "y2", "z0", "z1", "z2"])
    vals = [r[k] for k in ("y0", "y1", "y2", "z0", "z1", "z2")]
    hi, lo = (1 - SWING) * vdd, SWING * vdd
    r["ok"] = (None not in vals and r["y0"] >= hi and r["y1"] <= lo and r["y2"] >= hi and
               all(abs(r[k] - vdd / 2) <= SWING * vdd for k in ("z0", "z1", "z2")))
    return r


def hv(spice: Path, cell: str, corner: str) -> dict:
    from palet import hvbench
    name = next(f for p, f in HV_BENCH.items() if re.match(p, cell))
    fn = getattr(hvbench, name, None)
    if fn is None:
        pytest.fail(f"{cell}: palet.hvbench has no {name}() taking a SPICE path")
    vdd, vddh = CORNERS[corner][1], VDDH[corner]
    if name == "up_shifter":
        return fn(spice, cell, corner=corner, vdd=vdd, vddh=vddh)
    if name == "lsupen":
        return fn(spice, cell, corner=corner, vdd=vdd, vddh=vddh)
    if name == "down_shifter":
        return fn(spice, cell, corner=corner, vdd=vdd, vddh=vddh)
    return fn(spice, cell, corner=corner, vddh=vddh)  # iso_truth (VDD fixed at 1.2 V there)


# ------------------------------------------------------------------ tests

def _check(cell: str, corner: str, spice: Path) -> tuple[bool, str]:
    """One cell at one corner on its extracted netlist: (passed, what was measured)."""
    k = kind(cell)
    if k == "unknown":
        return False, f"{cell}: no post-extraction bench for this kind of cell; add one to tests/test_05_pex.py"
    try:
        if k == "hvtie":
            i = supply_current(spice, cell, corner, extra={"VDDH": VDDH[corner]})
            return abs(i) < TIE_LEAK_MAX, f"{cell} {corner}: I(VDD) = {i:.3e} A with VDDH at {VDDH[corner]} V"
        if k in ("tapfill", "decap"):
            i = supply_current(spice, cell, corner)
            lim = TIE_LEAK_MAX if k == "tapfill" else DECAP_LEAK_MAX[corner]
            return abs(i) < lim, f"{cell} {corner}: I(VDD) = {i:.3e} A at 1.2 V (limit {lim:g} A)"
        if k == "invbuf":
            r = invbuf(spice, cell, corner)
            return r["ok"], f"{cell} {corner}: truth/swing {r}"
        if k == "tie":
            r = tie(spice, cell, corner)
            return r["ok"], f"{cell} {corner}: tie output {r['vo']} V"
        if k == "tinv":
            r = tinv(spice, cell, corner)
            return r["ok"], f"{cell} {corner}: tri-state truth/high-impedance {r}"
        if k == "det":
            from palet.charz.bench import functional
            r = functional(sim.Dut(spice, cell, edges="both"), corner)
            return (r["n_checked"] > 0 and r["ok"],
                    f"{cell} {corner}: {r['n_checked']} slots checked, mismatches {r['mismatches'][:5]}")
        if k == "hv":
            r = hv(spice, cell, corner)
            return r["ok"], f"{cell} {corner}: hvbench on the extracted netlist {r}"
    except Exception as e:  # noqa: BLE001
        return False, f"{cell} {corner}: bench error {type(e).__name__}: {e}"
    except BaseException as e:  # pytest.fail inside a bench helper
        if isinstance(e, KeyboardInterrupt):
            raise
        return False, f"{cell} {corner}: {e}"
    return False, f"{cell}: kind {k} has no bench"


@pytest.fixture(scope="session")
def pex_results():
    """Extract every cell (serially: Magic is fast), then run all benches in parallel."""
    import concurrent.futures as cf
    import os
    paths, out = {}, {}
    for cell in CELLS:
        paths[cell], err = _extracted(cell)
        if err:
            for corner in ("tt", "ss"):
                out[(cell, corner)] = (False, f"{cell}: build/extraction failed: {err}")
    work = [(c, k) for c in CELLS for k in ("tt", "ss") if paths.get(c)]
    with cf.ProcessPoolExecutor(max_workers=ncores()) as ex:
        futs = {ex.submit(_check, c, k, paths[c]): (c, k) for c, k in work}
        for n, f in enumerate(cf.as_completed(futs), 1):
            c, k = futs[f]
            out[(c, k)] = f.result()
            print(f"[{n}/{len(futs)}] pex {c} {k}: {'PASS' if out[(c, k)][0] else 'FAIL'}", flush=True)
    return out


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", CELLS)
def test_pex_function(pex_results, cell, corner):
    ok, msg = pex_results[(cell, corner)]
    print(msg)
    assert ok, msg


def test_extraction_is_repeatable():
    """Two extractions of a flop give the same netlist text (parasitics in a
    canonical order: the Liberty regeneration compares numbers that depend on it)."""
    cell = "palet_tspcsdet_1"
    first = extracted(cell).read_text()
    again = pex.extract(cell).read_text()
    assert first == again
    assert any(line.startswith("C0 ") for line in first.splitlines())


def test_pex_not_a_noop():
    """The extracted inverter has parasitic capacitors, and its tt delay into 5 fF
    differs from the schematic's (by at least 1 %)."""
    cell = "palet_inv_1"
    spice = extracted(cell)
    ncap = sum(1 for line in spice.read_text().splitlines() if line[:1] in "cC")
    assert ncap > 0, f"{cell}: extracted netlist has no capacitors"
    sch = harness.BUILD / "net" / f"{cell}.spice"
    a = invbuf(spice, cell, "tt")
    b = invbuf(sch, cell, "tt")
    print(f"{cell} tt 5 fF: schematic tpd {b['tpd']}, extracted tpd {a['tpd']}, {ncap} C")
    assert a["tpd"] is not None and b["tpd"] is not None
    assert abs(a["tpd"] - b["tpd"]) >= 0.01 * b["tpd"], \
        f"{cell}: extracted delay {a['tpd']:.4e} s equals schematic {b['tpd']:.4e} s"


@pytest.mark.parametrize("cell", [c for c in CELLS if re.match(r"^palet_lsdn_\d+$", c)])
def test_pex_down_shifter_supply_ranges(cell):
    """Down-shifter on its extracted netlist at tt and ss over VDDH 3.0/3.3/3.6 x
    VDD 1.08/1.2/1.32 (palet.hvbench.down_sweep, 10 fF): X within 5 % of VDD and
    ground, both edges measured, static VDD current at most hvbench.STATIC_MAX
    in both states."""
    from palet import hvbench
    res = hvbench.down_sweep(extracted(cell), cell)
    assert len(res) == len(hvbench.CORNERS) * len(hvbench.VDDH_SET) * len(hvbench.VDD_SET)
    for r in res:
        print(f"{cell} {r['corner']} VDDH {r['vddh']} VDD {r['vdd']}: tplh {r['tplh']} tphl {r['tphl']} "
              f"X {r['vx_lo']}/{r['vx_hi']} I(VDD) lo/hi {r['i_vdd_lo']}/{r['i_vdd_hi']}")
    bad = [(r["corner"], r["vddh"], r["vdd"], r["vx_lo"], r["vx_hi"], r["tplh"], r["tphl"],
            r["i_vdd_lo"], r["i_vdd_hi"]) for r in res if not r["ok"]]
    assert not bad, bad
