"""examples/orfs/ through OpenROAD-flow-scripts, then the kit DRC on the merged GDS (issue 7).

    python -m palet.orfs_example        (`make flow-example`)

1. checks: the kit is IHP SG13G2 0.3.0 (tools/check_kit.sh), OpenROAD-flow-scripts with the
   ihp-sg13g2 platform in $FLOW_HOME, openroad / yosys / klayout on PATH, $PYTHON_EXE with
   klayout (tools/check_tools.sh), and a built GDS for every PALET master of the netlist;
2. `make -C $FLOW_HOME DESIGN_CONFIG=examples/orfs/config.mk WORK_HOME=build/orfs` from an
   empty build/orfs (log: build/orfs/make.log);
3. reads the detailed router's last "Number of violations" from the route log; requires
   0 and the merged GDS 6_final.gds;
4. runs the kit's run_drc.py (full deck, --no_density) on it (build/orfs/drc/).
Writes build/orfs/summary.json and exits 1 unless routing and DRC are clean.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXAMPLE = ROOT / "examples" / "orfs"
WORK = ROOT / "build" / "orfs"
DESIGN = "palet_example"
TOOLS = ("orfs", "openroad", "yosys", "klayout", "make", "PYTHON_EXE")


class FlowError(RuntimeError):
    pass


def _check(cmd: list) -> str:
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        raise FlowError((p.stderr or p.stdout).strip() or f"{' '.join(cmd)} failed")
    return p.stdout.strip()


def netlist_masters(path: Path = EXAMPLE / f"{DESIGN}.v") -> list[str]:
    text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    return sorted(set(re.findall(r"^\s*(palet_\w+)\s+\w+\s*\(", text, re.M)))


def check_inputs() -> None:
    print(_check(["bash", str(ROOT / "tools/check_kit.sh")]))
    print(_check(["bash", str(ROOT / "tools/check_tools.sh"), *TOOLS]))
    from . import harness
    for c in netlist_masters() + ["palet_tap"]:
        if not harness.gds_path(c).is_file():
            raise FlowError(f"{harness.gds_path(c)}: missing, {c} is used by "
                            f"{EXAMPLE / (DESIGN + '.v')} (run `make` first)")


def paths(work: Path = WORK) -> dict:
    sub = Path("ihp-sg13g2") / DESIGN / "base"
    return dict(logs=work / "logs" / sub, results=work / "results" / sub,
                gds=work / "results" / sub / "6_final.gds", deff=work / "results" / sub / "6_final.def")


def drt_violations(log: Path) -> list[int]:
    if not log.is_file():
        raise FlowError(f"{log}: no detailed-route log (see {WORK / 'make.log'})")
    return [int(v) for v in re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log.read_text())]


def def_masters(deff: Path) -> dict:
    text = deff.read_text()
    comps = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not comps:
        raise FlowError(f"{deff}: no COMPONENTS section")
    out: dict = {}
    for m in re.findall(r"^\s*-\s+\S+\s+(\S+)", comps.group(1), re.M):
        out[m] = out.get(m, 0) + 1
    return dict(sorted(out.items()))


def run(work: Path = WORK, jobs: int = 3) -> dict:
    check_inputs()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    env = dict(os.environ, PALET_ROOT=str(ROOT), NUM_CORES=str(jobs))
    cmd = ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={EXAMPLE / 'config.mk'}",
           f"WORK_HOME={work}", f"PALET_ROOT={ROOT}"]
    print(f"flow-example: {' '.join(cmd)}  (log: {work / 'make.log'}; a few minutes)", flush=True)
    t0 = time.time()
    with open(work / "make.log", "w") as log:
        rc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, env=env).returncode
    res: dict = dict(make_rc=rc, flow_seconds=round(time.time() - t0, 1), work=str(work))
    p = paths(work)
    if rc != 0:
        tail = (work / "make.log").read_text().splitlines()[-25:]
        res["error"] = f"OpenROAD-flow-scripts exited {rc}; end of {work / 'make.log'}:\n" + "\n".join(tail)
        return _finish(res, work)
    res["drt_violations_per_iter"] = drt_violations(p["logs"] / "5_2_route.log")
    res["drt_violations"] = res["drt_violations_per_iter"][-1] if res["drt_violations_per_iter"] else None
    if not p["gds"].is_file():
        res["error"] = f"{p['gds']}: no merged GDS"
        return _finish(res, work)
    res["gds"] = str(p["gds"])
    res["masters"] = def_masters(p["deff"])
    from . import signoff
    d = signoff.run_drc(p["gds"], DESIGN, work / "drc")
    res["drc"] = dict(clean=d.clean, total=d.total, violations=d.violations, seconds=round(d.seconds, 1))
    return _finish(res, work)


def _finish(res: dict, work: Path) -> dict:
    res["passed"] = bool(res.get("drt_violations") == 0 and res.get("drc", {}).get("clean"))
    (work / "summary.json").write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    return res


def main(argv=None) -> int:
    try:
        res = run()
    except FlowError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    if "error" in res:
        print(f"error: {res['error']}", file=sys.stderr)
        return 1
    palet = {m: n for m, n in res["masters"].items() if m.startswith("palet_")}
    print(f"flow-example: flow {res['flow_seconds']:.0f} s, DRT violations per iteration "
          f"{res['drt_violations_per_iter']} -> {res['drt_violations']}")
    print(f"flow-example: PALET instances in the routed DEF: {palet}")
    d = res["drc"]
    print(f"flow-example: kit DRC (--no_density) on {res['gds']}: "
          f"{'clean' if d['clean'] else d['violations']} ({d['seconds']:.0f} s)")
    print(f"flow-example: {'PASS' if res['passed'] else 'FAIL'} (build/orfs/summary.json)")
    return 0 if res["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
