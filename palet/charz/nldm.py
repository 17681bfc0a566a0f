"""NLDM benches for the Liberty views (palet.liberty).

Unlike palet.charz.bench (inverter drivers, fixed load), these benches drive
the cell pins from ideal PWL ramps whose 20-80 % transition is the table's
input slew, and load the output with an ideal capacitor, so the numbers are
the ones an NLDM table means:

  delay      input 50 % -> output 50 %
  transition output 20 % -> 80 % (slew_derate 1)
  energy     -VDD * integral(i(V_cell_supply)) over an event window; for an
             output that rises the load's C*VDD^2 is subtracted (the STA tool
             adds the switching power of the load itself); for a flop the
             energy of the same clock edge without an output change (the CLK
             pin's own internal energy) is subtracted from the Q arcs.
  pin cap    charge delivered by the ideal input source over the ramp / VDD.

All functions take a SPICE file + subcircuit name (schematic or extracted
netlist: same ports), a corner of palet.charz.sim.CORNERS, and return plain
floats in SI units.  Every deck is one ngspice run (palet.charz.sim.run_deck);
a failed measurement raises NldmError (the tables must be complete).
"""
from __future__ import annotations

from pathlib import Path
from typing import Dict, List, Optional, Sequence, Tuple


from . import sim
from .sim import CORNERS, corner_header, subckt_ports

SLEW_LO, SLEW_HI = 0.2, 0.8
DELTA = 10e-12          # windows start this long before a ramp starts
TMAX = 5e-12            # maximum time step of the timing decks


class NldmError(RuntimeError):
    pass


def run_deck(deck: str, names, keep: Optional[Path] = None) -> Dict[str, Optional[float]]:
    """palet.charz.sim.run_deck (one OpenMP thread, its default) with a one-hour
    timeout: the longest NLDM decks run for minutes on a loaded machine."""
    return sim.run_deck(deck, names, keep, timeout=3600)


def vdd_of(corner: str) -> float:
    return CORNERS[corner][1]


def ramp_time(slew: float) -> float:
    """Full 0-100 % ramp of an ideal source whose 20-80 % time is `slew`."""
    return slew / (SLEW_HI - SLEW_LO)


def pwl(init: int, edges: Sequence[Tuple[float, int]], slew: float, vdd: float) -> str:
    """PWL text: level `init`, then at each (t50, level) a ramp centred on t50."""
    r = ramp_time(slew)
    lvl = init
    pts = [(0.0, lvl * vdd)]
    for t, new in sorted(edges):
        if new == lvl:
            continue
        pts.append((t - r / 2, lvl * vdd))
        pts.append((t + r / 2, new * vdd))
        lvl = new
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"


def x_card(spice: Path, subckt: str, nets: Dict[str, str], inst: str) -> str:
    ports = subckt_ports(spice, subckt)
    missing = [p for p in ports if p not in nets]
    if missing:
        raise NldmError(f"{subckt}: no bench net for ports {missing}")
    return f"{inst} " + " ".join(nets[p] for p in ports) + f" {subckt}"


def _header(spice: Path, subckt: str, corner: str, title: str) -> List[str]:
    return [f"* palet.charz.nldm {title}: {subckt} at {corner}", corner_header(corner),
            f".include {Path(spice).resolve()}"]


def _run(lines: List[str], names: List[str], what: str) -> Dict[str, float]:
    r = run_deck("\n".join(lines + [".end"]) + "\n", names)
    bad = [n for n, v in r.items() if v is None]
    if bad:
        raise NldmError(f"{what}: measurements failed: {bad[:8]}")
    return r


def _pct(vdd: float, f: float) -> str:
    return f"{f * vdd:.6g}"


# --------------------------------------------------------------------------
# combinational: one input, one output
# --------------------------------------------------------------------------
COMB_T_RISE, COMB_T_FALL, COMB_T_END = 1e-9, 5e-9, 9e-9


def _sfx(port: str) -> str:
    """Source/node/measure suffix of a supply port ('' for VDD: the 1.2 V decks keep their names)."""
    return "" if port == "VDD" else port.lower()


def _rails(corner: str, supplies: Optional[Dict[str, float]]) -> Dict[str, float]:
    return dict(supplies) if supplies else {"VDD": vdd_of(corner)}


def _tie_nets(lines: List[str], ties: Optional[Dict[str, float]]) -> Dict[str, str]:
    """Constant side inputs: one ideal source per tied port; returns port -> net."""
    nets = {}
    for p, v in sorted((ties or {}).items()):
        lines.append(f"VT{p.lower()} t{p.lower()} 0 {v:.6g}")
        nets[p] = f"t{p.lower()}"
    return nets


def comb_tables(spice: Path, subckt: str, inp: str, out: str, inverting: bool,
                corner: str, slews: Sequence[float], loads: Sequence[float], *,
                supplies: Optional[Dict[str, float]] = None,
                ties: Optional[Dict[str, float]] = None, vin: Optional[float] = None,
                vout: Optional[float] = None, out_supply: str = "VDD") -> dict:
    """Delay/transition/internal-energy tables [slew][load] for both output
    directions, and the input pin capacitance (rise/fall, mean over all
    slews and loads).  One deck: an input source per slew, an instance with
    its own supply per (slew, load).

    Multi-supply cells (palet.hvliberty): `supplies` maps supply ports to
    volts (default {"VDD": VDD of the corner}; every instance gets its own
    source per supply), `ties` holds side inputs at constant volts, `vin` /
    `vout` are the input and output swings (default VDD; thresholds are
    fractions of them) and the load's C*vout^2 is taken off `out_supply`'s
    energy.  out[d]["energy_pg"][port] holds each supply's energy table;
    out[d]["energy"] is their sum."""
    sup = _rails(corner, supplies)
    if out_supply not in sup:
        raise NldmError(f"{subckt}: output supply {out_supply} not among {sorted(sup)}")
    vin = vdd_of(corner) if vin is None else vin
    vout = vdd_of(corner) if vout is None else vout
    half = _pct(vout, 0.5)
    lines = _header(spice, subckt, corner, "comb")
    tied = _tie_nets(lines, ties)
    meas, names = [], []
    for i, s in enumerate(slews):
        lines.append(f"VIN{i} in{i} 0 " + pwl(0, [(COMB_T_RISE, 1), (COMB_T_FALL, 0)], s, vin))
        r = ramp_time(s)
        for edge, t0, t1 in (("r", COMB_T_RISE, COMB_T_FALL), ("f", COMB_T_FALL, COMB_T_END)):
            a, b = t0 - r / 2 - DELTA, t1 - r / 2 - DELTA
            q = f"qin{i}{edge}"
            meas.append(f".meas tran {q} INTEG i(vin{i}) FROM={a:.6e} TO={b:.6e}")
            names.append(q)
        for j, c in enumerate(loads):
            k = f"{i}_{j}"
            nets = dict(tied, **{inp: f"in{i}", out: f"o{k}", "VSS": "0"})
            for p, v in sup.items():
                lines.append(f"VS{k}{_sfx(p)} vs{k}{_sfx(p)} 0 {v}")
                nets[p] = f"vs{k}{_sfx(p)}"
            lines.append(x_card(spice, subckt, nets, f"X{k}"))
            lines.append(f"CL{k} o{k} 0 {c:.6e}")
            for edge, t0, t1 in (("r", COMB_T_RISE, COMB_T_FALL), ("f", COMB_T_FALL, COMB_T_END)):
                # output direction for this input edge
                odir = ("FALL" if edge == "r" else "RISE") if inverting else \
                       ("RISE" if edge == "r" else "FALL")
                td = t0 - r / 2
                a, b = t0 - r / 2 - DELTA, t1 - r / 2 - DELTA
                lo, hi = (_pct(vout, SLEW_LO), _pct(vout, SLEW_HI)) if odir == "RISE" else \
                         (_pct(vout, SLEW_HI), _pct(vout, SLEW_LO))
                for nm, lvl in (("t50", half), ("ta", lo), ("tb", hi)):
                    meas.append(f".meas tran {nm}{edge}{k} WHEN v(o{k})={lvl} {odir}=1 TD={td:.6e}")
                    names.append(f"{nm}{edge}{k}")
                for p in sup:
                    meas.append(f".meas tran e{edge}{k}{_sfx(p)} INTEG i(vs{k}{_sfx(p)}) "
                                f"FROM={a:.6e} TO={b:.6e}")
                    names.append(f"e{edge}{k}{_sfx(p)}")
    lines.append(f".tran 1p {COMB_T_END:.6e} 0 {TMAX:.3e}")
    r = _run(lines + meas, names, f"{subckt} {corner} comb")
    keys = ("delay", "transition", "energy")
    out_t = {d: dict({key: [] for key in keys}, energy_pg={p: [] for p in sup})
             for d in ("rise", "fall")}
    for i, s in enumerate(slews):
        rows = {d: dict({key: [] for key in keys}, energy_pg={p: [] for p in sup})
                for d in ("rise", "fall")}
        for j, c in enumerate(loads):
            k = f"{i}_{j}"
            for edge, t0 in (("r", COMB_T_RISE), ("f", COMB_T_FALL)):
                odir = ("fall" if edge == "r" else "rise") if inverting else \
                       ("rise" if edge == "r" else "fall")
                for p, v in sup.items():
                    e = -v * r[f"e{edge}{k}{_sfx(p)}"]
                    if odir == "rise" and p == out_supply:
                        e -= c * vout * vout
                    rows[odir]["energy_pg"][p].append(e)
                rows[odir]["delay"].append(r[f"t50{edge}{k}"] - t0)
                rows[odir]["transition"].append(r[f"tb{edge}{k}"] - r[f"ta{edge}{k}"])
                rows[odir]["energy"].append(sum(rows[odir]["energy_pg"][p][-1] for p in sup))
        for d in rows:
            for key in keys:
                out_t[d][key].append(rows[d][key])
            for p in sup:
                out_t[d]["energy_pg"][p].append(rows[d]["energy_pg"][p])
    n = len(loads)
    cap_r = [-r[f"qin{i}r"] / vin / n for i in range(len(slews))]
    cap_f = [r[f"qin{i}f"] / vin / n for i in range(len(slews))]
    out_t["cap_rise"] = sum(cap_r) / len(cap_r)
    out_t["cap_fall"] = sum(cap_f) / len(cap_f)
    return out_t


def comb_arc(spice: Path, subckt: str, inp: str, out: str, inverting: bool, corner: str,
             slew: float, load: float, out_dir: str, *,
             supplies: Optional[Dict[str, float]] = None,
             ties: Optional[Dict[str, float]] = None, vin: Optional[float] = None,
             vout: Optional[float] = None) -> Dict[str, float]:
    """One arc at one (slew, load): a single input edge that makes the output
    go `out_dir` ('rise'|'fall').  Independent of comb_tables' deck (used by
    the tests to check the tables).  supplies/ties/vin/vout as in
    comb_tables.  Returns delay and transition [s]."""
    sup = _rails(corner, supplies)
    vin = vdd_of(corner) if vin is None else vin
    vout = vdd_of(corner) if vout is None else vout
    in_edge_up = (out_dir == "rise") != inverting
    t0 = 2e-9
    lines = _header(spice, subckt, corner, "arc")
    nets = dict(_tie_nets(lines, ties), **{inp: "in", out: "o", "VSS": "0"})
    for p, v in sup.items():
        lines.append(f"V{p} {p.lower()} 0 {v}")
        nets[p] = p.lower()
    lines += ["VIN in 0 " + pwl(0 if in_edge_up else 1, [(t0, 1 if in_edge_up else 0)], slew, vin),
              x_card(spice, subckt, nets, "X0"),
              f"CL o 0 {load:.6e}", f".tran 1p 6e-9 0 {TMAX:.3e}"]
    od = out_dir.upper()
    lo, hi = (SLEW_LO, SLEW_HI) if out_dir == "rise" else (SLEW_HI, SLEW_LO)
    meas = [f".meas tran t50 WHEN v(o)={_pct(vout, 0.5)} {od}=1",
            f".meas tran ta WHEN v(o)={_pct(vout, lo)} {od}=1",
            f".meas tran tb WHEN v(o)={_pct(vout, hi)} {od}=1"]
    r = _run(lines + meas, ["t50", "ta", "tb"], f"{subckt} arc")
    return {"delay": r["t50"] - t0, "transition": r["tb"] - r["ta"]}


# --------------------------------------------------------------------------
# leakage (static DC)
# --------------------------------------------------------------------------
def dc_leakage(spice: Path, subckt: str, corner: str, inputs: Sequence[str] = (),
               ties: Optional[Dict[str, str]] = None, *,
               supplies: Optional[Dict[str, float]] = None,
               levels: Optional[Dict[str, float]] = None,
               by_supply: bool = False) -> Dict[Tuple[int, ...], float]:
    """Static supply power VDD*I [W] for every input combination (DC
    operating points by a .dc sweep of the supply; inputs tied through
    0 V/VDD sources).  Ports not in `inputs` / VDD / VSS are left on their
    own node (outputs).

    Multi-supply cells: `supplies` port -> volts (default VDD; the first one
    is swept), `levels` input -> its high level in volts (default: the swept
    supply's node), by_supply: return {combo: {port: W}} instead of the sum."""
    sup = _rails(corner, supplies)
    first = next(iter(sup))
    ports = subckt_ports(spice, subckt)
    combos = [tuple((k >> b) & 1 for b in range(len(inputs))) for k in range(2 ** len(inputs))]
    lines = _header(spice, subckt, corner, "leakage")
    meas, names = [], []
    for p, v in sup.items():
        lines.append(f"VSUP{_sfx(p)} vsup{_sfx(p)} 0 {v}")
    hi_net = {}
    for pin in inputs:
        if levels and pin in levels:
            hi_net[pin] = f"hi_{pin.lower()}"
            lines.append(f"VHI{pin.lower()} hi_{pin.lower()} 0 {levels[pin]:.6g}")
        else:
            hi_net[pin] = f"vsup{_sfx(first)}"
    for ci, combo in enumerate(combos):
        nets = {p: f"n{ci}_{p.lower()}" for p in ports}
        nets["VSS"] = "0"
        for p in sup:
            nets[p] = f"vs{ci}{_sfx(p)}"
            lines.append(f"VS{ci}{_sfx(p)} vs{ci}{_sfx(p)} vsup{_sfx(p)} 0")
        for pin, lvl in zip(inputs, combo):
            nets[pin] = hi_net[pin] if lvl else "0"
        lines.append(x_card(spice, subckt, nets, f"X{ci}"))
        for p in sup:
            meas.append(f".meas dc il{ci}{_sfx(p)} FIND i(vs{ci}{_sfx(p)}) AT={sup[first]:.6g}")
            names.append(f"il{ci}{_sfx(p)}")
    # a three-point sweep around VDD (ngspice rejects FIND AT on a one-point sweep)
    v0 = sup[first]
    lines.append(f".dc VSUP{_sfx(first)} {v0 - 0.01:.6g} {v0 + 0.01:.6g} 0.01")
    r = _run(lines + meas, names, f"{subckt} {corner} leakage")
    per = {combo: {p: -r[f"il{ci}{_sfx(p)}"] * v for p, v in sup.items()}
           for ci, combo in enumerate(combos)}
    return per if by_supply else {c: sum(d.values()) for c, d in per.items()}


# --------------------------------------------------------------------------
# DET flop: clock-to-Q tables, pin energies and capacitances
# --------------------------------------------------------------------------
# clock edges (t50, level) and D level set 2.5 ns before each edge
FLOP_PERIOD = 5e-9
FLOP_EDGES = ["W1", "W2", "R1", "F1", "R2", "F2", "R3", "F3"]
FLOP_D = [0, 0, 1, 0, 0, 1, 0, 0]
#  R1: Q rises, F1: Q falls, R2: no change, F2: Q rises, R3: Q falls, F3: no change
FLOP_Q = {"R1": "rise", "F1": "fall", "F2": "rise", "R3": "fall"}


def _flop_times():
    te = {e: 2.5e-9 + FLOP_PERIOD * k for k, e in enumerate(FLOP_EDGES)}
    # W1 rise, W2 fall, then alternating R/F
    clk = [(te[e], 1 if k % 2 == 0 else 0) for k, e in enumerate(FLOP_EDGES)]
    d = []
    prev = 0
    for e, v in zip(FLOP_EDGES, FLOP_D):
        if v != prev:
            d.append((te[e] - FLOP_PERIOD / 2, v))
            prev = v
    return te, clk, d


def flop_tables(spice: Path, subckt: str, corner: str, slew: float,
                loads: Sequence[float]) -> dict:
    """For one input slew (CLK and D ramps alike): per load, clock-to-Q delay
    and Q transition per (clock edge 'rise'|'fall', Q direction), Q-arc
    internal energy per Q direction (mean over both clock edges, load C*V^2
    and the no-change clock energy subtracted), and (mean over loads) the
    CLK and D pin energies and capacitances."""
    vdd = vdd_of(corner)
    half = _pct(vdd, 0.5)
    te, clk, d = _flop_times()
    r_ramp = ramp_time(slew)
    tstop = te[FLOP_EDGES[-1]] + FLOP_PERIOD / 2
    lines = _header(spice, subckt, corner, "flop")
    lines += ["VCLK clk 0 " + pwl(0, clk, slew, vdd), "VD d 0 " + pwl(0, d, slew, vdd)]
    meas, names = [], []

    def win(t):  # event window: from the ramp start to the next event's ramp start
        return t - r_ramp / 2 - DELTA, t + FLOP_PERIOD / 2 - r_ramp / 2 - DELTA

    for e in ("R2", "F3"):
        a, _ = win(te[e])
        meas.append(f".meas tran qclk{e} INTEG i(vclk) FROM={a:.6e} TO={te[e] + r_ramp / 2 + 0.3e-9:.6e}")
        names.append(f"qclk{e}")
    for k, (t, v) in enumerate(d):
        a, _ = win(t)
        meas.append(f".meas tran qd{k} INTEG i(vd) FROM={a:.6e} TO={t + r_ramp / 2 + 0.3e-9:.6e}")
        names.append(f"qd{k}")
    for j, c in enumerate(loads):
        lines.append(f"VS{j} vs{j} 0 {vdd}")
        lines.append(x_card(spice, subckt, {"D": "d", "CLK": "clk", "Q": f"q{j}", "VDD": f"vs{j}",
                                             "VSS": "0"}, f"X{j}"))
        lines.append(f"CL{j} q{j} 0 {c:.6e}")
        for e in ("R1", "F1", "R2", "F2", "R3", "F3"):
            a, b = win(te[e])
            meas.append(f".meas tran e{e}_{j} INTEG i(vs{j}) FROM={a:.6e} TO={b:.6e}")
            names.append(f"e{e}_{j}")
        for k, (t, v) in enumerate(d):
            a, b = win(t)
            meas.append(f".meas tran ed{k}_{j} INTEG i(vs{j}) FROM={a:.6e} TO={b:.6e}")
            names.append(f"ed{k}_{j}")
        for e, qd in FLOP_Q.items():
            od = qd.upper()
            lo, hi = (SLEW_LO, SLEW_HI) if qd == "rise" else (SLEW_HI, SLEW_LO)
            td = te[e] - r_ramp / 2
            for nm, lvl in (("t50", half), ("ta", _pct(vdd, lo)), ("tb", _pct(vdd, hi))):
                meas.append(f".meas tran {nm}{e}_{j} WHEN v(q{j})={lvl} {od}=1 TD={td:.6e}")
                names.append(f"{nm}{e}_{j}")
        # Q must not move on the no-change edges: check its level after them
        for e in ("R2", "F3"):
            meas.append(f".meas tran qlv{e}_{j} FIND v(q{j}) AT={te[e] + FLOP_PERIOD / 2 - 0.1e-9:.6e}")
            names.append(f"qlv{e}_{j}")
    lines.append(f".tran 1p {tstop:.6e} 0 {TMAX:.3e}")
    r = _run(lines + meas, names, f"{subckt} {corner} flop slew {slew:g}")
    out = {"delay": {}, "transition": {}, "energy": {"rise": [], "fall": []}}
    for edge in ("rise", "fall"):
        for qd in ("rise", "fall"):
            out["delay"][(edge, qd)] = []
            out["transition"][(edge, qd)] = []
    e_clk = {"rise": [], "fall": []}
    e_d = {"rise": [], "fall": []}
    for j, c in enumerate(loads):
        for e in ("R2", "F3"):
            if r[f"qlv{e}_{j}"] > 0.2 * vdd:
                raise NldmError(f"{subckt} {corner}: Q moved on no-change edge {e} (load {c:g})")
        en = {e: -vdd * r[f"e{e}_{j}"] for e in ("R1", "F1", "R2", "F2", "R3", "F3")}
        e_clk["rise"].append(en["R2"])
        e_clk["fall"].append(en["F3"])
        for k, (t, v) in enumerate(d):
            e_d["rise" if v else "fall"].append(-vdd * r[f"ed{k}_{j}"])
        for e, qd in FLOP_Q.items():
            edge = "rise" if e[0] == "R" else "fall"
            out["delay"][(edge, qd)].append(r[f"t50{e}_{j}"] - te[e])
            out["transition"][(edge, qd)].append(r[f"tb{e}_{j}"] - r[f"ta{e}_{j}"])
        q_r = [en[e] - en["R2" if e[0] == "R" else "F3"] - c * vdd * vdd
               for e, qd in FLOP_Q.items() if qd == "rise"]
        q_f = [en[e] - en["R2" if e[0] == "R" else "F3"] for e, qd in FLOP_Q.items() if qd == "fall"]
        out["energy"]["rise"].append(sum(q_r) / len(q_r))
        out["energy"]["fall"].append(sum(q_f) / len(q_f))
    mean = lambda xs: sum(xs) / len(xs)
    n = len(loads)
    out["clk_energy"] = {k: mean(v) for k, v in e_clk.items()}
    out["d_energy"] = {k: mean(v) for k, v in e_d.items()}
    out["clk_cap"] = {"rise": -r["qclkR2"] / vdd / n, "fall": r["qclkF3"] / vdd / n}
    dr = [-r[f"qd{k}"] / vdd / n for k, (t, v) in enumerate(d) if v]
    df = [r[f"qd{k}"] / vdd / n for k, (t, v) in enumerate(d) if not v]
    out["d_cap"] = {"rise": mean(dr), "fall": mean(df)}
    return out


def flop_arc(spice: Path, subckt: str, corner: str, slew: float, load: float,
             edge: str, q_dir: str) -> Dict[str, float]:
    """One clock-to-Q arc at one (slew, load), from a short pattern of its
    own: D set long before, two warm-up clock edges, one test edge `edge`
    ('rise'|'fall') that moves Q in `q_dir`.  Returns delay and transition."""
    vdd = vdd_of(corner)
    v = 1 if q_dir == "rise" else 0
    clk0 = 0 if edge == "rise" else 1
    t_test = 7e-9
    clk = [(1e-9, 1 - clk0), (3e-9, clk0), (t_test, 1 - clk0)]
    dpat = [(5e-9, v)]
    lines = _header(spice, subckt, corner, "arc")
    lines += [f"VDD vdd 0 {vdd}", "VCLK clk 0 " + pwl(clk0, clk, slew, vdd),
              "VD d 0 " + pwl(1 - v, dpat, slew, vdd),
              x_card(spice, subckt, {"D": "d", "CLK": "clk", "Q": "q", "VDD": "vdd", "VSS": "0"},
                     "X0"),
              f"CL q 0 {load:.6e}", f".tran 1p 10e-9 0 {TMAX:.3e}"]
    od = q_dir.upper()
    lo, hi = (SLEW_LO, SLEW_HI) if q_dir == "rise" else (SLEW_HI, SLEW_LO)
    td = t_test - ramp_time(slew) / 2
    meas = [f".meas tran t50 WHEN v(q)={_pct(vdd, 0.5)} {od}=1 TD={td:.6e}",
            f".meas tran ta WHEN v(q)={_pct(vdd, lo)} {od}=1 TD={td:.6e}",
            f".meas tran tb WHEN v(q)={_pct(vdd, hi)} {od}=1 TD={td:.6e}"]
    r = _run(lines + meas, ["t50", "ta", "tb"], f"{subckt} arc")
    return {"delay": r["t50"] - t_test, "transition": r["tb"] - r["ta"]}


# --------------------------------------------------------------------------
# DET flop: setup / hold on a fixed grid
# --------------------------------------------------------------------------
# Per case the clock starts at the level before the test edge, toggles at
# 0.3 ns and back at 1.5 ns (two warm-up captures of 1 - v), and makes the
# test edge at CON_TE; the deck ends CON_TAIL after it.
CON_TE = 3.8e-9
CON_TAIL = 1.5e-9
CON_TMAX = 20e-12   # maximum time step of the constraint decks (pass/fail is relative)
PUSH_OUT = 0.10
SETUP_RANGE = (-0.5e-9, 1.0e-9)
HOLD_RANGE = (-0.5e-9, 0.7e-9)
FAR = 1.2e-9   # D settled this long before the edge: the nominal clock-to-Q
CON_GRID = 1e-12   # a constraint is the first passing point of this grid


def _con_deck(spice, subckt, corner, kind, edge, v, off, slew, load):
    """One deck, always the same two instances: X0 nominal (D settled FAR
    before the edge) and X1 at offset `off`.  setup: D goes 1-v -> v at
    Te - off.  hold: D goes to v at Te - FAR and back to 1-v at Te + off.
    ngspice's time step follows every instance's events, so a deck's
    numbers depend on what else is in it; with a fixed pair, pass/fail at
    `off` is a function of `off` alone, whichever search asks for it.
    Returns ((tcq or None, Q level at the end) of X0, same of X1)."""
    vdd = vdd_of(corner)
    te = CON_TE
    c0 = 0 if edge == "rise" else 1
    lines = _header(spice, subckt, corner, f"{kind} {edge} D={v} offset {off:.4e}")
    lines += ["VCLK clk 0 " + pwl(c0, [(0.3e-9, 1 - c0), (1.5e-9, c0), (te, 1 - c0)], slew, vdd)]
    meas, names = [], []
    od = "RISE" if v else "FALL"
    for k, o in enumerate([None, off]):
        lines.append(f"VS{k} vs{k} 0 {vdd}")
        if o is None:
            dp = [(te - FAR, v)]
        elif kind == "setup":
            dp = [(te - o, v)]
        else:
            dp = [(te - FAR, v), (te + o, 1 - v)]
        lines.append(f"VD{k} d{k} 0 " + pwl(1 - v, dp, slew, vdd))
        lines.append(x_card(spice, subckt, {"D": f"d{k}", "CLK": "clk", "Q": f"q{k}",
                                             "VDD": f"vs{k}", "VSS": "0"}, f"X{k}"))
        lines.append(f"CL{k} q{k} 0 {load:.6e}")
        meas.append(f".meas tran tq{k} WHEN v(q{k})={_pct(vdd, 0.5)} {od}=1 "
                    f"TD={te - ramp_time(slew) / 2:.6e}")
        meas.append(f".meas tran ql{k} FIND v(q{k}) AT={te + CON_TAIL - 0.1e-9:.6e}")
        names += [f"tq{k}", f"ql{k}"]
    lines.append(f".tran 1p {te + CON_TAIL:.6e} 0 {CON_TMAX:.3e}")
    r = run_deck("\n".join(lines + meas + [".end"]) + "\n", names)
    return tuple((None if r[f"tq{k}"] is None else r[f"tq{k}"] - te, r[f"ql{k}"]) for k in (0, 1))


def _con_passes(spice, subckt, corner, kind, edge, v, i, slew, load) -> bool:
    """Does D-to-edge offset i * CON_GRID pass?  Pass: Q reaches v with
    clock-to-Q <= (1 + PUSH_OUT) * the nominal instance's, and is still v at
    the end of the deck (CON_TAIL after the edge)."""
    vdd = vdd_of(corner)
    (nom, qnom), (tq, ql) = _con_deck(spice, subckt, corner, kind, edge, v, i * CON_GRID,
                                      slew, load)
    level = (lambda q: q > 0.8 * vdd) if v else (lambda q: q < 0.2 * vdd)
    if nom is None or not level(qnom):
        raise NldmError(f"{subckt} {corner}: nominal capture fails ({kind} {edge} D={v})")
    return tq is not None and tq <= (1 + PUSH_OUT) * nom and level(ql)


def constraint(spice: Path, subckt: str, corner: str, kind: str, edge: str, v: int,
               slew: float, load: float, seed: Optional[float] = None) -> Tuple[float, int]:
    """Setup (kind 'setup': smallest D-before-CLK time) or hold ('hold':
    smallest D-after-CLK time) for clock edge `edge` and D going to `v`: the
    smallest offset on the CON_GRID grid that passes while the grid point
    below it fails (_con_passes), found by bisection between the ends of
    SETUP_RANGE / HOLD_RANGE (the narrowest must fail, the widest pass).
    seed: a value expected to be the answer (e.g. the committed Liberty's).
    Its two grid points are simulated first; when the one below fails and
    the seed passes, that is the answer the bisection would find (pass/fail
    at a point does not depend on the search, see _con_deck); otherwise the
    bisection runs, narrowed by what the two points showed.
    Returns (constraint [s], number of decks run)."""
    lo, hi = SETUP_RANGE if kind == "setup" else HOLD_RANGE
    i_lo, i_hi = round(lo / CON_GRID), round(hi / CON_GRID)
    decks = 0

    def passes(i):
        nonlocal decks
        decks += 1
        return _con_passes(spice, subckt, corner, kind, edge, v, i, slew, load)

    known = {}          # grid index -> passed
    if seed is not None:
        s = round(seed / CON_GRID)
        if i_lo < s <= i_hi:
            known[s - 1], known[s] = passes(s - 1), passes(s)
            if not known[s - 1] and known[s]:
                return s * CON_GRID, decks
    fail = max([i for i, ok in known.items() if not ok], default=None)
    good = min([i for i, ok in known.items() if ok], default=None)
    if good is None:
        if not passes(i_hi):
            raise NldmError(f"{subckt} {corner}: {kind} {edge} D={v} fails at the widest "
                            f"offset {hi:g}")
        good = i_hi
    if fail is None:
        if passes(i_lo):
            raise NldmError(f"{subckt} {corner}: {kind} {edge} D={v} passes at the "
                            f"narrowest offset {lo:g}: widen the range")
        fail = i_lo
    if fail > good:
        raise NldmError(f"{subckt} {corner}: {kind} {edge} D={v}: offset {fail * CON_GRID:g} "
                        f"fails above a passing {good * CON_GRID:g} (not monotonic)")
    while good - fail > 1:
        mid = (fail + good) // 2
        if passes(mid):
            good = mid
        else:
            fail = mid
    return good * CON_GRID, decks
