"""ngspice benches for dual-edge (and ordinary) D flip-flops.

Bench (all measurements): D and CLK are driven through one inverter each
(the paper's Fig. 9 set-up; inverter N 0.74u / P 1.12u, the size of the
kit's sg13g2_inv_1) from ideal PWL sources with 40 ps ramps; each driver has
its own supply so its power can be measured; Q is loaded with ``load``
(default 2 fF).  Times and thresholds refer to the DUT pins (driver
outputs) at 50 % VDD.

Functions (corner = 'tt' | 'ss' | 'ff', see sim.CORNERS):
  fig14_events / reference_q  -- test pattern and Python reference model
  functional   -- transient over the pattern, Q sampled at the end of every
                  slot (every half cycle) and compared with the reference
  clk_to_q     -- clock-to-Q for each clock edge and each output direction
  setup_hold   -- bisection on a 10 % clock-to-Q push-out criterion
  power        -- P_total = P_flop + (P_drvD - P_drvD_int) + (P_drvCLK - P_drvCLK_int)
  leakage      -- DUT supply power in every static (Q, CLK, D) state
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from typing import Dict, List, Optional, Sequence, Tuple

from .. import ncores
from .sim import CORNERS, Dut, corner_header, dut_card, run_deck

DRIVER = """.subckt charz_drv in out vdd vss
Xp out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xn out in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends charz_drv
"""
TRAMP = 40e-12  # source ramp (driver input)
PUSH_OUT = 0.10  # setup/hold criterion: clock-to-Q <= (1 + PUSH_OUT) * nominal
LOAD = 2e-15
# leakage runs: tighter current tolerance (leakage is 100s of pA)
LEAK_OPTIONS = "abstol=1e-15"


def _vdd(corner: str) -> float:
    return CORNERS[corner][1]


def _pmap(fn, jobs, workers=None):
    workers = workers or min(8, ncores())
    with ThreadPoolExecutor(workers) as ex:
        return list(ex.map(lambda a: fn(*a), jobs))


# --------------------------------------------------------------------------
# deck
# --------------------------------------------------------------------------
def _pwl(init: int, toggles: Sequence[float], vdd: float) -> str:
    """Source PWL for a driver whose *output* starts at `init` and toggles at
    `toggles` (output 50 % point ~ toggle time + driver delay).  The source is
    the inverse of the wanted pin level."""
    lvl = 1 - init
    pts = [(0.0, lvl * vdd)]
    for t in sorted(toggles):
        pts.append((t - TRAMP / 2, lvl * vdd))
        lvl = 1 - lvl
        pts.append((t + TRAMP / 2, lvl * vdd))
    return "PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in pts) + ")"


def deck(dut: Dut, corner: str, clk0: int, clk_t: Sequence[float], d0: int,
         d_t: Sequence[float], tstop: float, meas: Sequence[str],
         load: float = LOAD, with_dut: bool = True, tmax: float = 50e-12,
         options: str = "") -> str:
    vdd = _vdd(corner)
    lines = [f"* palet.charz bench: {dut.subckt} at {corner}", corner_header(corner)]
    if options:
        lines.append(f".option {options}")
    if with_dut:
        lines.append(f".include {dut.spice_file}")
    lines += [DRIVER,
              f"VDUT vdd 0 {vdd}", f"VDRC vdrc 0 {vdd}", f"VDRD vdrd 0 {vdd}",
              f"VCS cin 0 {_pwl(clk0, clk_t, vdd)}",
              f"VDS din 0 {_pwl(d0, d_t, vdd)}",
              "XDRC cin clk vdrc 0 charz_drv", "XDRD din d vdrd 0 charz_drv"]
    if with_dut:
        lines.append(dut_card(dut, {"D": "d", "CLK": "clk", "Q": "q", "VDD": "vdd", "VSS": "0"}))
        lines.append(f"CL q 0 {load:.4e}")
    lines.append(f".tran 1p {tstop:.6e} 0 {tmax:.4e}")
    lines += list(meas)
    lines.append(".end")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# Fig. 14 pattern and the reference model
# --------------------------------------------------------------------------
def _runs(events: Sequence[str], clk0: int = 0, d0: int = 0):
    """Maximal runs of one signal: (signal, count, level of the other signal,
    start level of the toggled signal)."""
    st = {"C": clk0, "D": d0}
    out = []
    i = 0
    while i < len(events):
        s = events[i]
        j = i
        while j < len(events) and events[j] == s:
            j += 1
        other = "D" if s == "C" else "C"
        out.append((s, j - i, st[other], st[s]))
        if (j - i) % 2:
            st[s] ^= 1
        i = j
    return out


COVERAGE = {(s, k, o, l) for s in "CD" for k in (1, 2, 3) for o in (0, 1) for l in (0, 1)}
WARMUP = ("C", "C")  # two clock edges with D = 0: Q is known (0) afterwards


def fig14_events() -> List[str]:
    """Toggle sequence (from CLK = 0, D = 0) containing every transition
    scenario of the paper's Fig. 14: each signal toggling 1, 2 or 3 times
    while the other is constant, from each level of the toggled signal and
    with the other signal at each level (24 run types, all checked by
    coverage()).  Starts with WARMUP so Q is defined."""
    ev = list(WARMUP)
    st = {"C": 0, "D": 0}
    covered = set()
    sig = "D"

    def gain(sig, st, cov, depth):
        # best number of new run types reachable in `depth` runs from here
        if depth == 0:
            return 0, None
        other = "D" if sig == "C" else "C"
        best = (-1, None)
        for k in (3, 2, 1):
            item = (sig, k, st[other], st[sig])
            g = 0 if item in cov else 1
            nst = dict(st)
            if k % 2:
                nst[sig] ^= 1
            g2, _ = gain(other, nst, cov | {item}, depth - 1)
            if g + 0.9 * g2 > best[0]:
                best = (g + 0.9 * g2, k)
        return best

    for _ in range(200):
        if covered >= COVERAGE:
            break
        _, k = gain(sig, st, covered, 4)
        other = "D" if sig == "C" else "C"
        covered.add((sig, k, st[other], st[sig]))
        ev += [sig] * k
        if k % 2:
            st[sig] ^= 1
        sig = other
    return ev


def coverage(events: Sequence[str]) -> set:
    """Run types present after the warm-up (the warm-up run itself is not counted)."""
    runs = _runs(events)
    got = set(runs[1:]) if list(events[:len(WARMUP)]) == list(WARMUP) else set(runs)
    return got


def reference_q(events: Sequence[str], det: bool, clk0: int = 0, d0: int = 0) -> List[Optional[int]]:
    """Python model of views/palet_det.v: on each CLK edge (both edges if
    det, else posedge only) Q takes D.  Returns Q after every event
    (None while undefined)."""
    clk, d, q = clk0, d0, None
    out = []
    for e in events:
        if e == "C":
            clk ^= 1
            if det or clk == 1:
                q = d
        else:
            d ^= 1
        out.append(q)
    return out


def functional(dut: Dut, corner: str = "tt", slot: float = 2e-9, idle: float = 1e-6,
               events: Optional[Sequence[str]] = None, load: float = LOAD, keep=None) -> dict:
    """Run the Fig. 14 pattern.  One event per slot (long delay between D and
    CLK transitions, so only functional failures are seen); after every clock
    run a long idle (`idle`) checks that the held state is static.  Q is
    sampled 100 ps before each next event and compared with reference_q."""
    events = list(events or fig14_events())
    vdd = _vdd(corner)
    t = slot
    times = []
    for i, e in enumerate(events):
        times.append(t)
        nxt = events[i + 1] if i + 1 < len(events) else None
        t += idle if (e == "C" and nxt == "D") else slot
    tstop = t
    clk_t = [tt for tt, e in zip(times, events) if e == "C"]
    d_t = [tt for tt, e in zip(times, events) if e == "D"]
    ends = times[1:] + [tstop]
    meas = [f".meas tran s{i} FIND v(q) AT={te - 100e-12:.6e}" for i, te in enumerate(ends)]
    names = [f"s{i}" for i in range(len(events))]
    res = run_deck(deck(dut, corner, 0, clk_t, 0, d_t, tstop, meas, load=load, tmax=1e-9),
                   names, keep=keep)
    ref = reference_q(events, dut.det)
    mism = []
    got = []
    for i, (n, r) in enumerate(zip(names, ref)):
        v = res[n]
        b = None if v is None else (1 if v > 0.8 * vdd else 0 if v < 0.2 * vdd else "X")
        got.append(b)
        if r is not None and b != r:
            mism.append({"slot": i, "event": events[i], "t": ends[i], "expected": r,
                         "v_q": v})
    return {"ok": not mism, "mismatches": mism, "n_checked": sum(r is not None for r in ref),
            "events": events, "q": got, "ref": ref}


# --------------------------------------------------------------------------
# timing: one test edge after a known state
# --------------------------------------------------------------------------
TE = 6e-9  # test edge time


def _timing_run(dut: Dut, corner: str, edge: str, v1: int, d_change: float,
                d_back: Optional[float] = None, load: float = LOAD):
    """Q is first set to 1 - v1; D goes to v1 at `d_change`; the test clock
    edge (`edge` = 'rise' | 'fall') is at TE; optionally D returns to 1 - v1
    at `d_back` (hold test).  Returns tcq (pin CLK 50 % -> Q 50 % in direction
    v1, None if Q never moves), final Q value, and the pin-level D and CLK
    50 % times."""
    vdd = _vdd(corner)
    half = vdd / 2
    clk0 = 0 if edge == "rise" else 1
    if dut.det:
        clk_t = [1e-9, 3e-9, TE]
    else:  # positive-edge flop: capture on the rise at 1 ns, low again at 3 ns
        if edge != "rise":
            raise ValueError("single-edge flop has only a rising edge")
        clk_t = [1e-9, 3e-9, TE]
    d_t = [d_change] + ([d_back] if d_back is not None else [])
    qdir = "RISE" if v1 else "FALL"
    cdir = "RISE" if edge == "rise" else "FALL"
    td = TE - 1.0e-9
    meas = [
        f".meas tran tclk WHEN v(clk)={half} {cdir}=1 TD={td:.6e}",
        f".meas tran tq WHEN v(q)={half} {qdir}=1 TD={td:.6e}",
        f".meas tran td1 WHEN v(d)={half} CROSS=1 TD=3.5e-9",
        f".meas tran qfin FIND v(q) AT={TE + 2.5e-9:.6e}",
    ]
    names = ["tclk", "tq", "td1", "qfin"]
    if d_back is not None:
        meas.append(f".meas tran td2 WHEN v(d)={half} CROSS=2 TD=3.5e-9")
        names.append("td2")
    r = run_deck(deck(dut, corner, clk0, clk_t, 1 - v1, d_t, TE + 3e-9, meas, load=load), names)
    qfin = r["qfin"]
    r["q_ok"] = qfin is not None and (qfin > 0.8 * vdd if v1 else qfin < 0.2 * vdd)
    r["tcq"] = (r["tq"] - r["tclk"]) if (r["tq"] is not None and r["tclk"] is not None
                                        and r["tq"] > r["tclk"]) else None
    return r


def cases(dut: Dut) -> List[Tuple[str, int]]:
    edges = ("rise", "fall") if dut.det else ("rise",)
    return [(e, v) for e in edges for v in (1, 0)]


def clk_to_q(dut: Dut, corner: str = "tt", load: float = LOAD) -> Dict[str, float]:
    """Clock-to-Q with D settled 1.5 ns before the edge: keys
    'rise_Qrise', 'rise_Qfall', 'fall_Qrise', 'fall_Qfall' (clock edge, Q)."""
    jobs = [(dut, corner, e, v, TE - 1.5e-9, None, load) for e, v in cases(dut)]
    res = _pmap(_timing_run, jobs)
    out = {}
    for (e, v), r in zip(cases(dut), res):
        out[f"{e}_Q{'rise' if v else 'fall'}"] = r["tcq"] if r["q_ok"] else None
    return out


def _bisect(passes, lo: float, hi: float, tol: float = 1e-12) -> Optional[float]:
    """Smallest x in [lo, hi] with passes(x) True (passes monotone, False at lo)."""
    if not passes(hi):
        return None
    if passes(lo):
        return lo
    while hi - lo > tol:
        mid = 0.5 * (lo + hi)
        if passes(mid):
            hi = mid
        else:
            lo = mid
    return hi


def _setup_case(dut, corner, edge, v1, nominal, load):
    lim = (1 + PUSH_OUT) * nominal
    last = {}

    def ok(s):
        r = _timing_run(dut, corner, edge, v1, TE - s, None, load)
        good = r["q_ok"] and r["tcq"] is not None and r["tcq"] <= lim
        if good:
            last["r"] = r
        return good

    s = _bisect(ok, -0.3e-9, 1.2e-9)
    if s is None:
        return None
    r = last.get("r") or _timing_run(dut, corner, edge, v1, TE - s, None, load)
    return r["tclk"] - r["td1"]  # pin-level D 50 % -> CLK 50 %


def _hold_case(dut, corner, edge, v1, nominal, load):
    lim = (1 + PUSH_OUT) * nominal
    last = {}

    def ok(hh):
        r = _timing_run(dut, corner, edge, v1, TE - 1.5e-9, TE + hh, load)
        good = r["q_ok"] and r["tcq"] is not None and r["tcq"] <= lim
        if good:
            last["r"] = r
        return good

    hh = _bisect(ok, -0.4e-9, 1.2e-9)
    if hh is None:
        return None
    r = last.get("r") or _timing_run(dut, corner, edge, v1, TE - 1.5e-9, TE + hh, load)
    return r["td2"] - r["tclk"]  # pin-level CLK 50 % -> D 50 %


def setup_hold(dut: Dut, corner: str = "tt", load: float = LOAD) -> dict:
    """Setup and hold per (clock edge, D direction) and the worst of each.

    Criterion (stated): the capture passes when Q reaches the new value and
    clock-to-Q is at most 10 % above its nominal value (D settled 1.5 ns
    before the edge).  Setup = smallest D-before-CLK time that passes; hold =
    smallest time D must stay after the CLK edge so that the capture (of the
    value set up 1.5 ns earlier) still passes.  Both are pin-to-pin 50 %
    times, found by bisection to 1 ps; negative values are possible."""
    nom = clk_to_q(dut, corner, load)
    jobs_s, jobs_h, keys = [], [], []
    for e, v in cases(dut):
        key = f"{e}_Q{'rise' if v else 'fall'}"
        keys.append(key)
        jobs_s.append((dut, corner, e, v, nom[key], load))
        jobs_h.append((dut, corner, e, v, nom[key], load))
    su = _pmap(_setup_case, jobs_s)
    ho = _pmap(_hold_case, jobs_h)
    setup = dict(zip(keys, su))
    hold = dict(zip(keys, ho))
    worst = lambda d: None if any(v is None for v in d.values()) else max(d.values())
    return {"clk_to_q": nom, "setup": setup, "hold": hold,
            "setup_max": worst(setup), "hold_max": worst(hold)}


# --------------------------------------------------------------------------
# power
# --------------------------------------------------------------------------
def _data_bits(n: int, alpha: float) -> List[int]:
    """Bit sequence with exactly round(alpha * n) toggles spread evenly."""
    bits, b = [], 0
    for i in range(n):
        if math.floor((i + 1) * alpha + 1e-9) > math.floor(i * alpha + 1e-9):
            b ^= 1
        bits.append(b)
    return bits


def power(dut: Dut, corner: str = "tt", alphas=(0.10, 0.25, 0.50),
          data_rate: float = 500e6, nbits: int = 40, load: float = LOAD) -> dict:
    """Average power at data activity alpha (fraction of bit slots in which
    D toggles), D changing in the middle of each bit slot.  Same data rate
    for both kinds: a dual-edge flop gets f_clk = data_rate / 2, a
    positive-edge flop f_clk = data_rate.

    P_total = P_flop (DUT VDD, incl. the Q load) + (P_drvD - P_drvD_int)
              + (P_drvCLK - P_drvCLK_int), the *_int terms from the same
    sources with the driver outputs unloaded (no DUT)."""
    vdd = _vdd(corner)
    tb = 1.0 / data_rate
    warm = 4
    out = {}
    for a in alphas:
        bits = [0] * warm + _data_bits(nbits, a)
        n = len(bits)
        if dut.det:
            clk_t = [(i + 1) * tb for i in range(n)]
        else:
            clk_t = [t for i in range(n) for t in ((i + 1) * tb, (i + 1.5) * tb)]
        d_t = [(i + 0.5) * tb for i in range(1, n) if bits[i] != bits[i - 1]]
        t0, t1 = (warm + 0.5) * tb, (n + 0.5) * tb
        meas = [f".meas tran i_{s} AVG i(v{s}) FROM={t0:.6e} TO={t1:.6e}"
                for s in ("dut", "drc", "drd")]
        names = ["i_dut", "i_drc", "i_drd"]
        jobs = [(dut, corner, 0, clk_t, 0, d_t, t1 + tb, meas, load, True),
                (dut, corner, 0, clk_t, 0, d_t, t1 + tb, meas[1:], load, False)]
        r_on, r_off = _pmap(lambda *j: run_deck(deck(*j), names if j[-1] else names[1:]), jobs)
        if any(v is None for v in list(r_on.values()) + list(r_off.values())):
            out[a] = None
            continue
        p = lambda i: -i * vdd
        pf = p(r_on["i_dut"])
        pd = p(r_on["i_drd"]) - p(r_off["i_drd"])
        pc = p(r_on["i_drc"]) - p(r_off["i_drc"])
        out[a] = {"P_total": pf + pd + pc, "P_flop": pf, "P_D": pd, "P_CLK": pc,
                  "f_clk": data_rate / 2 if dut.det else data_rate}
    return out


# --------------------------------------------------------------------------
# leakage
# --------------------------------------------------------------------------
def leakage(dut: Dut, corner: str = "tt", hold: float = 1e-6, load: float = LOAD) -> dict:
    """DUT supply power (VDD * I) in every static state (Q, CLK, D), averaged
    over 10 ns ending 1 ns before the end of a `hold`-long static interval
    (1 us: shorter holds read high, the currents settle slowly).  Per-state
    values, mean and max [W]."""
    step = 2e-9
    t = 2e-9
    clk, d = 0, 0
    clk_t, d_t, windows = [], [], []
    states = [(q, c, dd) for c in (0, 1) for q in (0, 1) for dd in (0, 1)]

    def toggle_clk():
        nonlocal t, clk
        clk_t.append(t)
        clk ^= 1
        t += step

    def set_d(v):
        nonlocal t, d
        if d != v:
            d_t.append(t)
            d = v
            t += step

    for q, c, dd in states:
        set_d(q)
        if dut.det:
            if clk == c:
                toggle_clk()
            toggle_clk()
        else:
            if clk == 1:
                toggle_clk()
            toggle_clk()  # rising: capture
            if c == 0:
                toggle_clk()
        set_d(dd)
        t += hold
        windows.append((t - 11e-9, t - 1e-9))  # ends 1 ns before the next ramp
    meas = [f".meas tran il{i} AVG i(vdut) FROM={a:.6e} TO={b:.6e}"
            for i, (a, b) in enumerate(windows)]
    names = [f"il{i}" for i in range(len(windows))]
    r = run_deck(deck(dut, corner, 0, clk_t, 0, d_t, t + 1e-9, meas, load=load, tmax=1e-9,
                      options=LEAK_OPTIONS), names)
    vdd = _vdd(corner)
    per = {f"Q{q}_CLK{c}_D{dd}": (None if r[n] is None else -r[n] * vdd)
           for (q, c, dd), n in zip(states, names)}
    vals = [v for v in per.values() if v is not None]
    ok = len(vals) == len(per)
    return {"states": per, "mean": sum(vals) / len(vals) if ok else None,
            "max": max(vals) if ok else None}


def characterize(dut: Dut, corner: str = "tt", load: float = LOAD) -> dict:
    return {"functional": functional(dut, corner, load=load),
            "timing": setup_hold(dut, corner, load),
            "power": power(dut, corner, load=load),
            "leakage": leakage(dut, corner, load=load)}
