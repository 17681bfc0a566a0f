"""Regeneration of the 1.2 V Liberty files for tests/test_06_liberty.py, started in
the background as soon as pytest has collected that test (tests/conftest.py).

The netlists are taken first, synchronously, into a private folder
(build/liberty/regen_net/): other tests rebuild and re-extract the same cells while
the ngspice runs go on.  The characterisation itself (ngspice processes) then overlaps
the serial tests, and the test waits for it.  The log is build/liberty/regen.log."""
from __future__ import annotations

import shutil
import time
from concurrent.futures import Future, ThreadPoolExecutor

from palet import liberty as L
from palet import ncores

FULL_REGEN_CORES = 8      # below this, the flops' ss/ff tables are left to the arc re-simulation
OUT = L.BUILD / "views"
NET_DIR = L.BUILD / "liberty" / "regen_net"
LOG = L.BUILD / "liberty" / "regen.log"


def take_netlists() -> dict:
    """Extract (or write the schematic of) every cell now, in parallel, and copy each
    netlist into NET_DIR."""
    NET_DIR.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(ncores()) as ex:
        nets = dict(zip(L.CELLS, ex.map(L.netlist_for, L.CELLS)))
    out = {}
    for c, n in nets.items():
        dst = NET_DIR / n.path.name
        shutil.copyfile(n.path, dst)
        out[c] = L.Netlist(c, dst, n.source, n.note)
    return out


def _regenerate(nets: dict) -> dict:
    t0 = time.time()
    with open(LOG, "w") as log:
        paths, _ = L.generate(["tt"], OUT, L.CELLS, log=log, nets=nets)
        if ncores() >= FULL_REGEN_CORES:
            cells_ssff = L.CELLS
        else:   # 2/3 of the CPU time is the flops' setup/hold at ss and ff
            cells_ssff = [c for c in L.CELLS if c not in L.DET]
        p2, _ = L.generate(["ss", "ff"], OUT, cells_ssff, log=log, nets=nets)
        print(f"regenerated {len(L.CELLS)} cells at tt, {len(cells_ssff)} at ss/ff in "
              f"{time.time() - t0:.0f} s", file=log)
    return {"tt": (paths[0], L.CELLS), "ss": (p2[0], cells_ssff), "ff": (p2[1], cells_ssff),
            "seconds": round(time.time() - t0)}


def start() -> Future:
    """Take the netlists, then characterise in a background thread."""
    nets = take_netlists()
    ex = ThreadPoolExecutor(1, thread_name_prefix="liberty-regen")
    fut = ex.submit(_regenerate, nets)
    ex.shutdown(wait=False)
    return fut
