"""Static timing of a routed block with OpenSTA (`sta`).

Reads the block's routed netlist (build/block/<name>/<name>_final.v), the SPEF
that OpenRCX extracted from it with the kit's rules, and the PALET Liberty
files of one corner (1.2 V cells and the multi-supply 3.3 V cells).  The
single clock port is constrained at a given period; data inputs arrive after
both clock edges (the DET flops capture on both), outputs are required before
both.  The report lists, per capture edge (rise / fall), the worst setup and
hold slack; a block is "timed" when both edges carry checked paths, no flop
data pin is unconstrained, and every slack is >= 0.

    python -m palet.sta palet_allcells [--corner tt ss] [--period 4.0]
"""
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import Dict, List

from . import block

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "views"
CORNERS: Dict[str, List[str]] = {
    "tt": ["palet_typ_1p20V_27C.lib", "palet_hv_typ_1p20V_3p30V_27C.lib"],
    "ss": ["palet_slow_1p08V_125C.lib", "palet_hv_slow_1p08V_3p00V_125C.lib"],
    "ff": ["palet_fast_1p32V_m40C.lib", "palet_hv_fast_1p32V_3p60V_m40C.lib"],
}
# clock port of each block (the blocks' hand netlists name it)
CLOCK_PORT = {"palet_allcells": "clk", "palet_bank": "CLK"}
INPUT_SLEW_NS = 0.05
SUPPLY_PORTS = ("VDD", "VSS", "VDDH")
OUTPUT_LOAD_PF = 0.005


class StaError(RuntimeError):
    pass


def _sta_exe() -> str:
    exe = shutil.which("sta")
    if not exe:
        raise StaError("OpenSTA (`sta`) not on PATH: install OpenSTA or put it on PATH")
    return exe


def script(name: str, corner: str, period: float, netlist: Path, spef: Path | None,
           libs: List[Path] | None = None) -> str:
    libs = libs or [VIEWS / f for f in CORNERS[corner]]
    for lib in libs:
        if not lib.is_file():
            raise StaError(f"{lib} missing (run `make lib hvlib`)")
    clk = CLOCK_PORT.get(name)
    if clk is None:
        raise StaError(f"no clock port known for block {name} (palet/sta.py CLOCK_PORT)")
    half = period / 2
    L = [f"read_liberty {lib}" for lib in libs]
    L += [f"read_verilog {netlist}", f"link_design {name}"]
    if spef is not None:
        L.append(f"read_spef {spef}")
    L += [
        f"create_clock -name clk -period {period} [get_ports {clk}]",
        # the clock reaches the flops through the block's own buffers (no CTS)
        "set_propagated_clock [all_clocks]",
        f"set_input_transition {INPUT_SLEW_NS} [all_inputs]",
        f"set_load {OUTPUT_LOAD_PF} [all_outputs]",
        f"set data_in [lsearch -inline -all -not -exact [all_inputs] [get_ports {clk}]]",
        # inputs change a fifth of a half period after each clock edge (a DET
        # source); outputs are sampled the same way by a DET sink
        f"set_input_delay {half * 0.2:.4f} -clock clk $data_in",
        f"set_input_delay {half * 0.2:.4f} -clock clk -clock_fall -add_delay $data_in",
        f"set_output_delay {half * 0.2:.4f} -clock clk [all_outputs]",
        f"set_output_delay {half * 0.2:.4f} -clock clk -clock_fall -add_delay [all_outputs]",
        "puts \"PALET-STA unconstrained-begin\"",
        "check_setup -unconstrained_endpoints -verbose",
        "puts \"PALET-STA unconstrained-end\"",
        # paths by the clock edge that captures them
        "foreach edge {rise fall} {",
        "  foreach kind {max min} {",
        "    puts \"PALET-STA paths $edge $kind\"",
        "    report_checks -path_delay $kind -${edge}_to [get_clocks clk] "
        "-group_path_count 100000 -endpoint_path_count 1 -format end",
        "  }",
        "}",
        "foreach kind {max min} {",
        "  puts \"PALET-STA worst $kind\"",
        "  report_checks -path_delay $kind -fields {slew cap} -digits 3",
        "}",
        # design rules of the Liberty tables (max_capacitance / max_transition):
        # reported, they mean a net is driven beyond the characterised range
        "puts \"PALET-STA drv-begin\"",
        "report_check_types -max_slew -max_capacitance -violators",
        "puts \"PALET-STA drv-end\"",
        "puts \"PALET-STA registers [llength [all_registers -edge_triggered]]\"",
        "foreach p [get_pins -of_objects [all_registers -edge_triggered] -filter \"direction == input\"] {",
        "  puts \"PALET-STA register_pin [get_full_name $p]\"",
        "}",
        "puts \"PALET-STA done\"",
    ]
    return "\n".join(L) + "\nexit\n"


_ENDPOINT = re.compile(r"^(\S+) \((\S+)\)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+) \((MET|VIOLATED)\)")


def without_falling_edge_arcs(src: Path, dst: Path) -> Path:
    """A copy of a Liberty file whose DET flops lose their falling_edge arcs
    (a flop model that captures on one edge only): planted fault for the tests."""
    from . import liberty as L
    lib = L.parse_liberty(Path(src).read_text())
    n = 0
    for cell in lib.sub("cell"):
        for pin in cell.sub("pin"):
            keep = []
            for g in pin.groups:
                tt = g.attr("timing_type") if g.kind == "timing" else None
                if tt and tt[0] in ("falling_edge", "setup_falling", "hold_falling"):
                    n += 1
                    continue
                keep.append(g)
            pin.groups = keep
    if not n:
        raise StaError(f"{src}: no falling-edge arcs to remove")
    dst.write_text(L.format_group(lib) + "\n")
    return dst


def parse(log: str) -> dict:
    """Endpoints and slacks per capture edge and check, from the PALET-STA markers."""
    paths = {(e, k): {} for e in ("rise", "fall") for k in ("max", "min")}
    unconstrained, reg_pins, cur, in_unc, in_drv, drv = [], [], None, False, False, []
    registers = None
    for line in log.splitlines():
        if line.startswith("PALET-STA "):
            w = line.split()
            cur = None
            in_unc = w[1] == "unconstrained-begin"
            in_drv = w[1] == "drv-begin"
            if w[1] == "paths":
                cur = paths[(w[2], w[3])]
            elif w[1] == "registers":
                registers = int(w[2])
            elif w[1] == "register_pin":
                reg_pins.append(w[2])
            continue
        if in_unc and line.startswith("  "):
            unconstrained.append(line.strip())
        if in_drv and "(VIOLATED)" in line:
            drv.append(line.split()[0])
        if cur is not None:
            m = _ENDPOINT.match(line)
            if m:
                cur[m.group(1)] = float(m.group(5))
    return dict(paths=paths, unconstrained=unconstrained, drv_violators=drv, registers=registers,
                register_pins=reg_pins, done="PALET-STA done" in log)


def run(name: str, corner: str, period: float, out_dir: Path | None = None,
        use_spef: bool = True, libs: List[Path] | None = None) -> dict:
    """Time the routed block `name` (python -m palet.block <name> first)."""
    blk = block.BUILD / "block" / name
    netlist = (blk / f"{name}_final.v").resolve()
    if not netlist.is_file():
        raise StaError(f"{netlist} missing: route the block first (python -m palet.block {name})")
    spef = (blk / f"{name}.spef").resolve() if use_spef else None
    if spef is not None and not spef.is_file():
        raise StaError(f"{spef} missing: the block flow writes it when the kit's OpenRCX rules exist")
    out_dir = Path(out_dir or blk / f"sta_{corner}")
    out_dir.mkdir(parents=True, exist_ok=True)
    tcl = out_dir / "sta.tcl"
    tcl.write_text(script(name, corner, period, netlist, spef, libs))
    p = subprocess.run([_sta_exe(), "-no_init", "-exit", str(tcl)], cwd=out_dir,
                       capture_output=True, text=True, timeout=1800)
    log = p.stdout + p.stderr
    (out_dir / "sta.log").write_text(log)
    res = parse(log)
    res.update(design=name, corner=corner, period=period, libs=[str(l) for l in libs or []], spef=str(spef) if spef else None,
               returncode=p.returncode, log=str(out_dir / "sta.log"),
               warnings=[l for l in log.splitlines() if l.startswith(("Warning", "Error"))
                         and "unconstrained endpoints" not in l])
    res["signal_unconstrained"] = [u for u in res["unconstrained"] if u not in SUPPLY_PORTS]
    d_pins = [p for p in res["register_pins"] if p.rsplit("/", 1)[-1] == "D"]
    res["d_pins"] = d_pins
    res["worst"] = {f"{e}_{k}": (min(v.values()) if v else None)
                    for (e, k), v in res["paths"].items()}
    res["both_edges"] = all(all(dp in res["paths"][(e, k)] for e in ("rise", "fall")
                                for k in ("max", "min")) for dp in d_pins)
    res["ok"] = (res["done"] and p.returncode == 0 and not res["warnings"] and bool(d_pins)
                 and res["both_edges"] and not res["signal_unconstrained"]
                 and all(v is not None and v >= 0 for v in res["worst"].values()))
    return res


def report(r: dict) -> str:
    w = r["worst"]
    L = [f"{r['design']} {r['corner']} period {r['period']} ns"
         f" ({'SPEF ' + Path(r['spef']).name if r['spef'] else 'no parasitics'}):"
         f" {len(r['d_pins'])} flop D pins, captured on both edges: {r['both_edges']}",
         "  worst setup slack  rise-capture %s ns  fall-capture %s ns" % (w["rise_max"], w["fall_max"]),
         "  worst hold slack   rise-capture %s ns  fall-capture %s ns" % (w["rise_min"], w["fall_min"])]
    if r["drv_violators"]:
        L.append(f"  beyond the Liberty tables (max_capacitance / max_transition): "
                 f"{len(r['drv_violators'])} pin(s), e.g. {sorted(set(r['drv_violators']))[:4]}")
    if r["signal_unconstrained"]:
        L.append(f"  unconstrained: {r['signal_unconstrained']}")
    for x in r["warnings"][:10]:
        L.append("  " + x)
    L.append(f"  -> {'OK' if r['ok'] else 'FAILED'}  (log {r['log']})")
    return "\n".join(L)


# the periods the blocks are timed at (docs/bank.md states them)
PERIOD_NS = {("palet_allcells", "tt"): 4.0, ("palet_allcells", "ss"): 8.0,
             ("palet_bank", "tt"): 8.0, ("palet_bank", "ss"): 12.0}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m palet.sta", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("design")
    ap.add_argument("--corner", nargs="+", default=["tt", "ss"], choices=sorted(CORNERS))
    ap.add_argument("--period", type=float, default=None, help="clock period in ns")
    a = ap.parse_args(argv)
    rc = 0
    for c in a.corner:
        period = a.period or PERIOD_NS.get((a.design, c), 4.0)
        try:
            r = run(a.design, c, period)
        except StaError as e:
            print(f"palet.sta: {e}", file=sys.stderr)
            return 2
        print(report(r))
        rc |= not r["ok"]
    return rc


if __name__ == "__main__":
    sys.exit(main())
