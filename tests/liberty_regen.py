"""Regeneration of the 1.2 V Liberty files for tests/test_06_liberty.py, started in
the background as soon as pytest has collected that test (tests/conftest.py).

The netlists are taken first, synchronously, into a private folder
(build/liberty/regen_net/): other tests rebuild and re-extract the same cells while
the ngspice runs go on.  The characterisation itself (ngspice processes) then overlaps
the serial tests, and the test waits for it.  The log is build/liberty/regen.log.

Every cell at every corner is characterised again, on any number of cores.  The
flops' setup/hold searches start from the committed values (palet.liberty.
constraint_seeds): a value lies on palet.charz.nldm.CON_GRID, and pass/fail at a
grid point does not depend on the search, so checking the committed value's two
grid points gives the number the full bisection gives; where they do not bracket
it, the bisection runs and its (different) number fails the comparison."""
from __future__ import annotations

import shutil
import time
from concurrent.futures import Future, ThreadPoolExecutor

from palet import liberty as L
from palet import ncores

CORNERS = ["tt", "ss", "ff"]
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
    seeds = L.constraint_seeds(CORNERS, L.VIEWS)
    with open(LOG, "w") as log:
        paths, _ = L.generate(CORNERS, OUT, L.CELLS, log=log, nets=nets, seeds=seeds)
        print(f"regenerated {len(L.CELLS)} cells at {', '.join(CORNERS)} on {ncores()} cores "
              f"({len(seeds)} setup/hold seeds) in {time.time() - t0:.0f} s", file=log)
    out = {c: (p, L.CELLS) for c, p in zip(CORNERS, paths)}
    out["seconds"] = round(time.time() - t0)
    return out


def start() -> Future:
    """Take the netlists, then characterise in a background thread."""
    nets = take_netlists()
    ex = ThreadPoolExecutor(1, thread_name_prefix="liberty-regen")
    fut = ex.submit(_regenerate, nets)
    ex.shutdown(wait=False)
    return fut
