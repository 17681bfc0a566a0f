"""Post-layout check of the capture bank: Magic RC extraction + ngspice vs the Verilog twin.

    .venv/bin/python -m palet.bank_sim [--corner tt|ss|all] [--no-extract] [--schematic]

* extract(): Magic (kit magicrc, palet.extract's recipe) on build/bank/palet_bank_flat.gds
  -> build/bank/pex/palet_bank.spice; devices checked against the assembled schematic
  (count per model, total W per model and L).
* run(corner): a short transient -- four words written (on rising and falling clock
  edges alternately), the clock kept running (the hold loop recirculates), the words
  read back through RE and the up-shifters -- sampled at the end of every read slot
  and compared with BankModel (the Python twin of views/palet_bank.v).  OUT must be
  within 5 % of its rail: > 0.95 VDDH for 1, < 0.05 VDDH for 0.

Corners: tt = mos_tt, 1.2 V, 27 C, VDDH 3.3 V; ss = mos_ss, 1.08 V, 125 C, VDDH 3.0 V.
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import subprocess
import sys
import time
from collections import Counter, defaultdict
from pathlib import Path

from . import extract as _x
from . import hvbench
from . import tiler

BANK = tiler.OUT


def pex_dir(resistance: bool = True) -> Path:
    return BANK / (f"pex_{tiler.NAME}" + ("" if resistance else "_c"))
CORNERS = {"tt": ("tt", 1.2, 3.3), "ss": ("ss", 1.08, 3.0)}
SWING = 0.05


# ------------------------------------------------------------------ Python twin of views/palet_bank.v

class BankModel:
    """Behaviour of palet_bank: on every CLK edge (rising or falling) every word w
    with WE[w] = 1 stores WBL; RBL = the word selected by the one-hot RE; OUT = RBL
    (at VDDH) while OE = 1, OUT = 0 while OE = 0 (the enable up-shifters' isolation).
    Unwritten words are None (X)."""

    def __init__(self, words=None, bits=None):
        words, bits = words or tiler.WORDS, bits or tiler.BITS
        self.mem = [None] * words
        self.bits = bits

    def edge(self, we: int, wbl: int):
        for w in range(len(self.mem)):
            if we >> w & 1:
                self.mem[w] = wbl

    def out(self, re: int, oe: int = 1):
        if not oe:
            return 0
        sel = [w for w in range(len(self.mem)) if re >> w & 1]
        if len(sel) != 1:
            return None
        return self.mem[sel[0]]


# ------------------------------------------------------------------ extraction

def _safe(tok: str) -> str:
    return re.sub(r"\[(\d+)\]", r"_\1", tok)


def _schematic_devices() -> Counter:
    """Device totals of the assembled schematic (leaf CDLs x instance counts)."""
    bank = tiler.build()
    cnt = Counter(i.cell for i in bank.insts if i.cell != tiler.TAP)
    n, w = Counter(), defaultdict(float)
    for cell, k in cnt.items():
        _, devs = _x.schematic(cell)
        for d in devs:
            n[d["model"]] += d["n"] * k
            w[(d["model"], round(d["l"] * 1e9))] += d["w"] * k
    return n, w


def extract(resistance: bool = True) -> dict:
    """Magic extraction of the flat bank; resistance=False: node capacitance only
    (the full 16 x 8 bank with RC has 20 812 R and did not simulate 1.5 ns in 18 CPU-min)."""
    t0 = time.perf_counter()
    gds = (BANK / f"{tiler.NAME}_flat.gds").resolve()
    cdl = (BANK / f"{tiler.NAME}.cdl").resolve()
    if not gds.exists():
        raise _x.ExtractError(f"{gds} missing: run python -m palet.tiler")
    run = pex_dir(resistance).resolve()
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    (run / "extract.tcl").write_text(_x._tcl(gds, tiler.NAME, cdl, resistance))
    env = dict(__import__("os").environ, PDK="ihp-sg13g2", PDK_ROOT=str(_x.PDK_ROOT))
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(_x.MAGICRC), str(run / "extract.tcl")],
                       cwd=run, env=env, capture_output=True, text=True, timeout=3600,
                       stdin=subprocess.DEVNULL)
    (run / "magic.log").write_text(p.stdout + "\n" + p.stderr)
    sp = run / f"{tiler.NAME}.spice"
    if not sp.exists():
        raise _x.ExtractError(f"magic wrote no {sp} (exit {p.returncode}); see {run / 'magic.log'}")
    t_magic = time.perf_counter() - t0
    lines = _x._logical_lines(sp.read_text())
    out, ports, stats = [], None, Counter()
    en, ew = Counter(), defaultdict(float)
    for line in lines:
        tok = [_safe(t) for t in line.split()]
        key = tok[0].lower()
        if key == ".subckt":
            if tok[1] != tiler.NAME:
                raise _x.ExtractError(f"unexpected subcircuit {tok[1]}")
            ports = [t for t in tok[2:] if "=" not in t]
        elif key.startswith(".end") or key.startswith(".option"):
            continue
        elif key[0] == "x":
            card, d = _x._map_device(tiler.NAME, tok, stats["X"])
            stats["X"] += 1
            en[d["model"]] += d["n"]
            ew[(d["model"], round(d["l"] * 1e9))] += d["w"]
            out.append(card)
        elif key[0] in "rc":
            stats[key[0].upper()] += 1
            out.append(" ".join(tok))
        else:
            raise _x.ExtractError(f"unexpected card: {line}")
    want = sorted(_safe(p) for p in tiler.ports())
    if ports is None or sorted(ports) != want:
        raise _x.ExtractError(f"extracted ports {ports} differ from the bank's {want}")
    sn, sw = _schematic_devices()
    if en != sn:
        raise _x.ExtractError(f"extracted devices {dict(en)} != schematic {dict(sn)}")
    bad = [k for k in set(sw) | set(ew) if abs(sw.get(k, 0) - ew.get(k, 0)) > 1e-9]
    if bad:
        raise _x.ExtractError(f"total W differs for {bad}")
    kind = "RC" if resistance else "C (no wire resistance)"
    text = "\n".join([f"* {tiler.NAME}: Magic {kind} extraction (palet.bank_sim) of {gds.name}",
                      f"* {stats['X']} devices, {stats['R']} R, {stats['C']} C",
                      f".SUBCKT {tiler.NAME} " + " ".join(ports)] + out + [f".ENDS {tiler.NAME}"]) + "\n"
    dst = run / f"{tiler.NAME}.pex.spice"
    dst.write_text(text)
    info = {"path": str(dst), "resistance": resistance, "devices": stats["X"], "R": stats["R"], "C": stats["C"],
            "magic_s": round(t_magic, 1), "total_s": round(time.perf_counter() - t0, 1), "ports": ports}
    (run / "info.json").write_text(json.dumps(info, indent=1))
    return info


# ------------------------------------------------------------------ stimulus

# (word, data): written in this order, one per clock edge (rising, falling, ...)
DATA = [0xA5, 0x5A, 0xF0, 0x0F]


def words_used() -> list[int]:
    """Four words spread over the bank (even and odd = mirrored rows)."""
    n = tiler.WORDS
    return sorted({0, n // 3, (2 * n) // 3, n - 1}) if n >= 4 else list(range(n))


def writes():
    mask = (1 << tiler.BITS) - 1
    return [(w, DATA[k % 4] & mask if tiler.BITS >= 8 else [0b01, 0b10, 0b00, 0b11][k % 4] & mask)
            for k, w in enumerate(words_used())]
T_W = 2.0e-9     # write slot: WE + data at start, clock edge at mid-slot, WE off at end
T_R = 3.0e-9     # read slot: RE on at start, clock edge at mid-slot, sample at 95 %
# .tran step: ngspice's largest step is min(TSTEP, span / 50); 50 ps (the input ramps
# are 50 ps) leaves the step to the truncation-error control at every edge.  10 ps
# gave the same OUT values to 0.01 mV at tt in twice the time.
T_STEP = 50e-12
T_RISE = 50e-12


def set_read_slot(seconds: float):
    """The read slot of schedule() (the full bank at ss needs more than 3 ns)."""
    global T_R
    T_R = seconds


def schedule():
    """Events -> PWL per bank input, sample times and expected OUT words (twin)."""
    m = BankModel()
    ev = defaultdict(list)    # signal -> [(t, value 0/1)]
    t = 0.5e-9
    clk = 0
    edges = []
    for w, data in writes():
        for b in range(tiler.BITS):
            ev[f"WBL_{b}"].append((t, data >> b & 1))
        ev[f"WE_{w}"].append((t, 1))
        clk ^= 1
        ev["CLK"].append((t + T_W / 2, clk))
        edges.append(("rise" if clk else "fall", w, data))
        m.edge(1 << w, data)
        ev[f"WE_{w}"].append((t + T_W * 0.85, 0))
        t += T_W
    samples = []
    ev["OE"].append((0.2e-9, 1))
    for w in words_used():
        ev[f"RE_{w}"].append((t, 1))
        clk ^= 1                       # the clock keeps running: the hold loops recirculate
        ev["CLK"].append((t + T_R / 2, clk))
        m.edge(0, 0)
        samples.append((t + T_R * 0.95, w, m.out(1 << w)))
        ev[f"RE_{w}"].append((t + T_R * 0.97, 0))
        t += T_R
    # isolation: the word with the most ones read again with OE low -> OUT = 0
    w = max(words_used(), key=lambda w: bin(m.mem[w]).count("1"))
    assert m.mem[w], "the isolation slot needs a stored 1"
    ev["OE"].append((t, 0))
    ev[f"RE_{w}"].append((t, 1))
    samples.append((t + T_R * 0.95, w, m.out(1 << w, oe=0)))
    ev[f"RE_{w}"].append((t + T_R * 0.97, 0))
    t += T_R
    return ev, samples, edges, t


def _pwl(events, v):
    pts = [(0.0, 0.0)]
    level = 0
    for t, val in sorted(events):
        pts.append((t, level * v))
        pts.append((t + T_RISE, val * v))
        level = val
    return "PWL(" + " ".join(f"{a:.4g} {b:.4g}" for a, b in pts) + ")"


def deck(netlist: Path, corner: str, ports: list[str]) -> tuple[str, list, float]:
    sec, vdd, vddh = CORNERS[corner]
    ev, samples, edges, tend = schedule()
    lines = [f"* {tiler.NAME} post-layout functional check, corner {corner}", hvbench.header(sec),
             f".include {netlist}"]
    lines.append(f"XB " + " ".join(ports) + f" {tiler.NAME}")
    lines += [f"VVDD VDD 0 {vdd}", f"VVDDH VDDH 0 {vddh}", "VVSS VSS 0 0"]
    for p in ports:
        if p in ("VDD", "VDDH", "VSS") or p.startswith("OUT"):
            continue
        lines.append(f"V{p} {p} 0 {_pwl(ev.get(p, []), vdd)}")
    for b in range(tiler.BITS):
        lines.append(f"CL{b} OUT_{b} 0 5f")
    names = []
    for k, (t, w, exp) in enumerate(samples):
        for b in range(tiler.BITS):
            n = f"o{k}_{b}"
            names.append(n)
            lines.append(f".meas tran {n} FIND v(OUT_{b}) AT={t:.4g}")
    lines += [f".tran {T_STEP:.4g} {tend:.4g}", ".end"]
    return "\n".join(lines) + "\n", names, tend


def run_deck(deck_text: str, names: list[str], keep: Path | None = None, timeout: float = 600) -> dict:
    """The project's ngspice runner with a timeout of our own (a bank deck may need more than 600 s)."""
    return hvbench.run_deck(deck_text, names, keep, timeout=timeout)


VERILOG_MODEL = tiler.ROOT / "views" / "palet_bank.v"


def verilog_expected(out_dir: Path | None = None) -> list:
    """OUT of views/palet_bank.v (Icarus Verilog) at every sample time of the
    schedule, driven by the same events as the ngspice deck: the words the
    extracted bank must read.  None where the model gives x or z."""
    import tempfile
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found on PATH: the bank transient is compared with "
                               f"{VERILOG_MODEL.name} through Icarus Verilog")
    ev, samples, _, tend = schedule()
    W, B = tiler.WORDS, tiler.BITS
    L = ["`timescale 1ps/1ps", "module tb;",
         f"  reg [{B - 1}:0] WBL = 0; reg [{W - 1}:0] WE = 0, RE = 0; reg CLK = 0, OE = 0;",
         f"  wire [{B - 1}:0] OUT;",
         f"  palet_bank #(.WORDS({W}), .BITS({B})) dut(.WBL(WBL), .WE(WE), .RE(RE), .CLK(CLK), .OE(OE), .OUT(OUT));",
         "  initial begin"]
    # every input change at the middle of its ramp (PWL: t .. t + T_RISE)
    acts = []
    for sig, lst in ev.items():
        m = re.fullmatch(r"(WBL|WE|RE)_(\d+)", sig)
        ref = f"{m.group(1)}[{m.group(2)}]" if m else sig
        for t, v in lst:
            acts.append((round((t + T_RISE / 2) * 1e12), f"{ref} = {v};"))
    for t, _, _ in samples:
        acts.append((round(t * 1e12), '$display("SAMPLE %b", OUT);'))
    now = 0
    for t, a in sorted(acts, key=lambda x: x[0]):
        if t > now:
            L.append(f"    #{t - now};")
            now = t
        L.append(f"    {a}")
    L += ["    $finish;", "  end", "endmodule"]
    work = Path(out_dir) if out_dir else Path(tempfile.mkdtemp(prefix="banksim_v_"))
    work.mkdir(parents=True, exist_ok=True)
    (work / "tb.v").write_text("\n".join(L) + "\n")
    p = subprocess.run(["iverilog", "-g2012", "-o", str(work / "tb.vvp"), str(work / "tb.v"), str(VERILOG_MODEL)],
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"iverilog failed on {work / 'tb.v'}:\n{p.stdout}{p.stderr}")
    p = subprocess.run(["vvp", "-n", str(work / "tb.vvp")], capture_output=True, text=True)
    got = re.findall(r"^SAMPLE ([01xz]+)$", p.stdout, re.M)
    if p.returncode != 0 or len(got) != len(samples):
        raise RuntimeError(f"vvp on {work / 'tb.vvp'}: exit {p.returncode}, {len(got)} of {len(samples)} "
                           f"samples:\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    return [None if re.search(r"[xz]", g) else int(g, 2) for g in got]


def run(corner: str, netlist: Path | None = None, ports=None, keep: Path | None = None,
        timeout: float = 600) -> dict:
    if netlist is None:
        info = json.loads((pex_dir() / "info.json").read_text())
        netlist, ports = Path(info["path"]).resolve(), info["ports"]
    text, names, tend = deck(netlist, corner, ports)
    t0 = time.perf_counter()
    res = run_deck(text, names, keep=keep, timeout=timeout)
    return evaluate(corner, res, time.perf_counter() - t0, keep)


def evaluate(corner: str, res: dict, secs: float, keep: Path | None = None) -> dict:
    """Sampled OUT voltages (meas name -> V) against views/palet_bank.v."""
    _, vdd, vddh = CORNERS[corner]
    _, samples, edges, tend = schedule()
    model = verilog_expected(keep)
    twin = [exp for _, _, exp in samples]
    if model != twin:
        raise RuntimeError(f"{VERILOG_MODEL.name} ({model}) and its Python twin ({twin}) disagree")
    rows, ok = [], True
    for k, ((t, w, _), exp) in enumerate(zip(samples, model)):
        got_bits, full = [], True
        for b in range(tiler.BITS):
            v = res[f"o{k}_{b}"]
            if v is None:
                bit = None
            elif v > (1 - SWING) * vddh:
                bit = 1
            elif v < SWING * vddh:
                bit = 0
            else:
                bit, full = None, False
            got_bits.append((bit, v))
        got = None if any(bb is None for bb, _ in got_bits) else sum(bb << i for i, (bb, _) in enumerate(got_bits))
        good = exp is not None and got == exp
        ok &= good
        rows.append({"word": w, "t_ns": round(t * 1e9, 2), "expected": exp, "got": got, "ok": good,
                     "full_swing": full, "v": [round(v, 3) if v is not None else None for _, v in got_bits]})
    return {"corner": corner, "vdd": vdd, "vddh": vddh, "ok": ok, "sim_s": round(secs, 1),
            "read_slot_ns": round(T_R * 1e9, 3),
            "t_sim_ns": round(tend * 1e9, 1), "edges": edges, "reads": rows}


REPORT = tiler.ROOT / "reports" / "bank_full_sim.md"


def report_md(results: dict, info: dict) -> str:
    """reports/bank_full_sim.md: the whole bank's extracted transient, per corner."""
    L = [f"# {tiler.NAME}: the whole {tiler.WORDS} x {tiler.BITS} bank after extraction",
         "",
         "Written by `make bank-sim-full` (`python -m palet.bank_sim --lumped-c`).",
         "",
         f"* Netlist: Magic extraction of build/bank/{tiler.NAME}_flat.gds, "
         f"{'with wire R' if info.get('resistance', True) else 'lumped node C, no wire R'}: "
         f"{info['devices']} devices, {info['R']} R, {info['C']} C. Its devices were checked "
         "against the assembled schematic (count per model, total W per model and L).",
         "* Stimulus: four words are written, alternately on rising and falling CLK edges. "
         "The clock keeps running, and each word is read back through RE and the "
         "palet_lsupen_1 column. A last read has OE low (isolation).",
         f"* Write slots {T_W * 1e9:g} ns; each OUT is sampled at 95 % of its read slot (per row). A 1 must exceed 0.95 VDDH and a 0 "
         "must stay below 0.05 VDDH. The result must equal what views/palet_bank.v "
         "(Icarus) gives for the same stimulus.",
         "", "| corner | read slot | VDD / VDDH | simulated | ngspice wall | writes (edge, word, data) | reads (word: expected / got) | result |",
         "|---|---|---|---|---|---|---|---|"]
    for r in results.values():
        c = r["corner"]
        writes = ", ".join(f"{e} w{w}={d:#04x}" for e, w, d in r["edges"])
        reads = ", ".join(f"w{x['word']}: {x['expected']:#04x}/"
                          f"{'X' if x['got'] is None else format(x['got'], '#04x')}" for x in r["reads"])
        L.append(f"| {c} | {r['read_slot_ns']:g} ns | {r['vdd']} / {r['vddh']} V | {r['t_sim_ns']} ns | {r['sim_s']:.0f} s | {writes} | "
                 f"{reads} | {'PASS' if r['ok'] else 'FAIL'} |")
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="all", choices=["tt", "ss", "all"])
    ap.add_argument("--no-extract", action="store_true")
    ap.add_argument("--words", type=int, default=16)
    ap.add_argument("--bits", type=int, default=8)
    ap.add_argument("--lumped-c", action="store_true",
                    help="extract node capacitance only, no wire R (the full 16 x 8 bank: with R "
                         "its 20 812 resistors make the transient too slow to finish)")
    ap.add_argument("--timeout", type=float, default=600, help="seconds per corner")
    ap.add_argument("--read-slot", type=float, default=T_R * 1e9,
                    help="read slot in ns (RE on for 97 %%, OUT sampled at 95 %%)")
    a = ap.parse_args(argv)
    set_read_slot(a.read_slot * 1e-9)
    rc = not a.lumped_c
    tiler.configure(a.words, a.bits)
    if not (BANK / f"{tiler.NAME}_flat.gds").exists() or not a.no_extract:
        tiler.build_all()
    if not a.no_extract:
        info = extract(resistance=rc)
        print(f"extract: {info['devices']} devices, {info['R']} R, {info['C']} C, "
              f"magic {info['magic_s']} s, total {info['total_s']} s", flush=True)
    info = json.loads((pex_dir(rc) / "info.json").read_text())
    corners = ["tt", "ss"] if a.corner == "all" else [a.corner]
    tag = "" if rc else "_c"
    print(f"simulating {tiler.NAME}{tag} at {', '.join(corners)} in parallel "
          f"(timeout {a.timeout:g} s each)", flush=True)
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(len(corners)) as ex:
        results = dict(zip(corners, ex.map(
            lambda c: run(c, Path(info["path"]).resolve(), info["ports"],
                          keep=BANK / f"sim_{tiler.NAME}{tag}_{c}", timeout=a.timeout), corners)))
    allok = True
    for c in corners:
        r = dict(results[c], extraction="RC" if rc else "lumped C")
        (BANK / f"sim_{tiler.NAME}{tag}_{c}.json").write_text(json.dumps(r, indent=1))
        results[c] = r
        for row in r["reads"]:
            print(f"  {c} read word {row['word']:2d} at {row['t_ns']} ns: expected "
                  f"{row['expected']:#04x} got {row['got'] if row['got'] is None else hex(row['got'])} "
                  f"{'ok' if row['ok'] else 'FAIL'} (OUT V: {row['v']})")
        print(f"{c}: {'PASS' if r['ok'] else 'FAIL'}, {r['t_sim_ns']} ns simulated in {r['sim_s']} s", flush=True)
        allok &= r["ok"]
    if not rc and (tiler.WORDS, tiler.BITS) == (16, 8) and corners == ["tt", "ss"]:
        REPORT.write_text(report_md(results, info))
        print(f"wrote {REPORT}")
    return 0 if allok else 1


if __name__ == "__main__":
    sys.exit(main())


def schematic_netlist() -> tuple[Path, list[str]]:
    """The assembled schematic (leaf SPICE subcircuits + bank) with ngspice-safe names:
    a fast pre-check of the stimulus and of the twin, not the proof."""
    src = (BANK / f"{tiler.NAME}.sch.spice").read_text()
    dst = BANK / f"{tiler.NAME}.sch.safe.spice"
    dst.write_text(re.sub(r"\[(\d+)\]", r"_\1", src))
    return dst.resolve(), [_safe(p) for p in tiler.ports()]
