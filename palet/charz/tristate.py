"""NLDM bench of a three-state output's enable arc (palet.liberty, palet_tinv_1).

Same conventions as palet.charz.nldm (ideal PWL ramps, capacitive load,
50 % delay, 20-80 % transition)."""
from __future__ import annotations

from pathlib import Path
from typing import Sequence

from .nldm import (DELTA, SLEW_HI, SLEW_LO, TMAX, _header, _pct, _run, pwl, ramp_time,
                   vdd_of, x_card)

DATA_SLEW = 0.1e-9   # the data input moves while the output is disabled


def enable_tables(spice: Path, subckt: str, en: str, out: str, data: str, data_inverting: bool,
                  corner: str, slews: Sequence[float], loads: Sequence[float]) -> dict:
    """Three-state enable arc en -> out (en = 1 drives the output): delay and
    transition tables [slew][load] of the output leaving high impedance, rise
    (data set so the output goes high) and fall, and the en pin capacitance
    (mean of its rise and fall charge).  Each instance is first driven to the
    opposite level, disabled, its data changed while disabled, then enabled:
    the floating output and the cell's inner nodes start from where the cell
    itself leaves them.  The disable arc is not measured: with a capacitive
    load only, the output just keeps its charge and no delay is defined."""
    vdd = vdd_of(corner)
    half = _pct(vdd, 0.5)
    t_off, t_data, t_en, t_end = 1e-9, 2e-9, 3e-9, 6e-9
    lines = _header(spice, subckt, corner, "three-state enable")
    lines.append(f"VS vs 0 {vdd}")
    meas, names = [], []
    for odir in ("rise", "fall"):
        d_final = int((odir == "rise") != data_inverting)      # data that drives out to odir
        lines.append(f"VD{odir[0]} d{odir[0]} 0 " + pwl(1 - d_final, [(t_data, d_final)], DATA_SLEW, vdd))
    for i, s in enumerate(slews):
        lines.append(f"VEN{i} en{i} 0 " + pwl(1, [(t_off, 0), (t_en, 1)], s, vdd))
        r = ramp_time(s)
        for q, a, b in ((f"qenf{i}", t_off - r / 2 - DELTA, t_data - DELTA),
                        (f"qenr{i}", t_en - r / 2 - DELTA, t_end - DELTA)):
            meas.append(f".meas tran {q} INTEG i(ven{i}) FROM={a:.6e} TO={b:.6e}")
            names.append(q)
        for j, c in enumerate(loads):
            for odir in ("rise", "fall"):
                k = f"{i}_{j}{odir[0]}"
                nets = {en: f"en{i}", data: f"d{odir[0]}", out: f"o{k}", "VDD": "vs", "VSS": "0"}
                lines.append(x_card(spice, subckt, nets, f"X{k}"))
                lines.append(f"CL{k} o{k} 0 {c:.6e}")
                lo, hi = (_pct(vdd, SLEW_LO), _pct(vdd, SLEW_HI)) if odir == "rise" else \
                         (_pct(vdd, SLEW_HI), _pct(vdd, SLEW_LO))
                for nm, lvl in (("t50", half), ("ta", lo), ("tb", hi)):
                    meas.append(f".meas tran {nm}{k} WHEN v(o{k})={lvl} {odir.upper()}=1 "
                                f"TD={t_en - r / 2:.6e}")
                    names.append(f"{nm}{k}")
    lines.append(f".tran 1p {t_end:.6e} 0 {TMAX:.3e}")
    r = _run(lines + meas, names, f"{subckt} {corner} enable {en}->{out}")
    res = {d: {"delay": [], "transition": []} for d in ("rise", "fall")}
    for i, _s in enumerate(slews):
        for d in res:
            res[d]["delay"].append([r[f"t50{i}_{j}{d[0]}"] - t_en for j in range(len(loads))])
            res[d]["transition"].append([r[f"tb{i}_{j}{d[0]}"] - r[f"ta{i}_{j}{d[0]}"]
                                         for j in range(len(loads))])
    n = 2 * len(loads)
    res["cap_rise"] = sum(-r[f"qenr{i}"] / vdd / n for i in range(len(slews))) / len(slews)
    res["cap_fall"] = sum(r[f"qenf{i}"] / vdd / n for i in range(len(slews))) / len(slews)
    return res
