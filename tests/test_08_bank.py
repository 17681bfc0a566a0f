"""The 16 x 8 dual-edge capture bank (palet/tiler.py, docs/bank.md).

* kit DRC clean and kit LVS matched against the schematic assembled from the leaf
  cells' CDL (not from the layout), for the bank and for the 4 x 2 slice that is
  simulated;
* committed views equal to what the tiler writes; block LEF pins on the boundary
  and on the routing grid;
* one clock, never inverted, reaches every flop;
* the bank's hand netlist (flow/designs/palet_bank.v, written by the tiler) placed by
  OpenROAD on rows made with initialize_floorplan -additional_sites, the PALET rail
  check after placement, detailed routing with zero violations, the merged GDS
  (DEF + cell GDS) kit-DRC clean and LVS-matched against the netlist;
* the Magic-extracted slice at tt and ss: words written on rising and on falling
  clock edges are read back through the enable up-shifters at full 3.3 V swing and
  equal what views/palet_bank.v (Icarus Verilog) gives for the same stimulus; with
  OE low the outputs are held at 0 (isolation).

The tool runs (2 DRC, 2 LVS, 2 ngspice, the OpenROAD block) are independent and run in parallel in one
fixture, so the file costs about the slowest of them (the ss transient).
"""
import json
import re
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from palet import bank_sim, block, harness, signoff, sta, tiler

pytestmark = pytest.mark.slow
CELLS = (tiler.TAP, tiler.TINV, tiler.INV, tiler.BUF, tiler.LSUP, tiler.FLOP)
SLICE = (4, 2)


def _paths():
    o = tiler.OUT
    n = tiler.NAME
    return dict(name=n, flat=o / f"{n}_flat.gds", gds=o / f"{n}.gds", lvs_gds=o / f"{n}_lvs.gds",
                lvs_cdl=o / f"{n}_lvs.cdl")


@pytest.fixture(scope="module")
def bank():
    for c in CELLS:          # only the cells the bank uses: others may be work in progress
        harness.build_cell(c)
    tiler.configure(16, 8)
    return tiler.build_all()


@pytest.fixture(scope="module")
def runs(bank):
    """Build and extract the slice, then run every tool job in parallel.
    DRC reads the flattened layouts (test_layouts_are_one_layout shows they equal the
    hierarchical ones): KLayout 0.30.8 crashed (signal 11) in about one of four runs
    of the kit's deck on the hierarchical bank here, never on the flat one."""
    t0 = time.perf_counter()
    big = _paths()
    tiler.configure(*SLICE)
    try:
        tiler.build_all()
        small = _paths()
        info = bank_sim.extract()
        jobs = {
            "drc_bank": lambda: signoff.run_drc(big["flat"], big["name"], tiler.OUT / "drc"),
            "lvs_bank": lambda: signoff.run_lvs(big["lvs_gds"], big["lvs_cdl"], big["name"], tiler.OUT / "lvs"),
            "drc_slice": lambda: signoff.run_drc(small["flat"], small["name"], tiler.OUT / "drc_slice"),
            "lvs_slice": lambda: signoff.run_lvs(small["lvs_gds"], small["lvs_cdl"], small["name"],
                                                 tiler.OUT / "lvs_slice"),
        }
        # the same bank as a hand netlist placed and routed by OpenROAD (flow/block.tcl)
        jobs["block"] = lambda: block.run("palet_bank")
        for c in ("tt", "ss"):
            jobs[f"sim_{c}"] = (lambda c=c: bank_sim.run(c, keep=tiler.OUT / f"sim_{small['name']}_{c}",
                                                         timeout=2400))
        with ThreadPoolExecutor(len(jobs)) as ex:
            fut = {k: ex.submit(f) for k, f in jobs.items()}
            out = {k: f.result() for k, f in fut.items()}
        out["same_slice"] = (tiler.same_geometry(small["gds"], small["lvs_gds"]),
                             tiler.same_geometry(small["gds"], small["flat"]))
    finally:
        tiler.configure(16, 8)
    out["extract"] = info
    out["seconds"] = round(time.perf_counter() - t0, 1)
    for c in ("tt", "ss"):
        (tiler.OUT / f"sim_{small['name']}_{c}.json").write_text(json.dumps(out[f"sim_{c}"], indent=1))
    secs = {k: (v["sim_s"] if k.startswith("sim") else v["seconds"] if k == "block" else round(v.seconds, 1))
            for k, v in out.items() if k.startswith(("drc", "lvs", "sim", "block"))}
    print(json.dumps({"seconds": out["seconds"], **secs}))
    return out


def test_geometry(bank):
    i = bank.info
    assert i["height"] == pytest.approx(tiler.WORDS * tiler.ROW_H)
    assert max(i["tap_gaps_sites"]) <= 81
    # pitch match: one double-height shifter per two word rows
    assert tiler.BITS * 2 == tiler.WORDS
    assert sum(1 for x in bank.insts if x.cell == "palet_fstspcdet_1") == tiler.WORDS * tiler.BITS
    assert sum(1 for x in bank.insts if x.cell == "palet_lsupen_1") == tiler.BITS


def test_one_clock_never_inverted(bank):
    """Every flop's CLK is a row clock CLK_w driven only by a buffer whose input is
    the bank's CLK: no inverted or second clock phase anywhere."""
    conns = {i.name: (i.cell, tiler._conns(i)) for i in bank.insts}
    drivers = {}
    for name, (cell, cn) in conns.items():
        for pin in ("Y", "X", "Q"):
            if pin in cn:
                drivers.setdefault(cn[pin], []).append((cell, cn))
    flops = [cn for cell, cn in conns.values() if cell == tiler.FLOP]
    assert len(flops) == 128
    for cn in flops:
        d = drivers[cn["CLK"]]
        assert len(d) == 1 and d[0][0] == "palet_buf_2" and d[0][1]["A"] == "CLK", (cn, d)


def test_views_are_current(bank):
    assert (tiler.ROOT / "views" / "palet_bank.lef").read_text() == (tiler.OUT / "palet_bank.lef").read_text()
    assert (tiler.ROOT / "flow" / "designs" / "palet_bank.v").read_text() == \
        (tiler.OUT / "palet_bank.struct.v").read_text()


def test_lef_pins_on_grid_and_boundary(bank):
    text = (tiler.ROOT / "views" / "palet_bank.lef").read_text()
    W, H = bank.width, bank.height
    assert re.search(rf"SIZE {W:.3f} BY {H:.3f} ;", text)
    pins = re.findall(r"PIN (\S+)\s+DIRECTION \S+ ;\s+USE (\S+) ;.*?LAYER (\S+) ;\s+RECT ([-\d. ]+) ;", text, re.S)
    sig = [p for p in pins if p[1] == "SIGNAL"]
    assert len(sig) == 8 + 16 + 16 + 1 + 1 + 8          # WBL, WE, RE, CLK, OE, OUT
    for name, use, layer, rect in sig:
        x1, y1, x2, y2 = map(float, rect.split())
        assert min(x1, y1) == 0 or x2 == pytest.approx(W) or y2 == pytest.approx(H), name
        if layer == "Metal2":      # vertical pins: centre on the 0.48 x grid
            assert ((x1 + x2) / 2 / 0.48) == pytest.approx(round((x1 + x2) / 2 / 0.48)), name
        else:                      # Metal3 horizontal: centre on the 0.42 y grid
            assert ((y1 + y2) / 2 / 0.42) == pytest.approx(round((y1 + y2) / 2 / 0.42)), name
    assert {p[0] for p in pins if p[1] != "SIGNAL"} == {"VDD", "VDDH", "VSS"}
    assert "OBS" in text


def test_layouts_are_one_layout(bank):
    """LVS reads palet_bank_lvs.gds (one flat row cell placed 16 times, shifters flat)
    and DRC the flat copy: both must equal palet_bank.gds, layer by layer."""
    assert tiler.same_geometry() == {}
    assert tiler.same_geometry(tiler.OUT / "palet_bank.gds", tiler.OUT / "palet_bank_flat.gds") == {}


def test_drc(runs):
    for k in ("drc_bank", "drc_slice"):
        print(runs[k].summary())
        assert runs[k].clean, runs[k].summary()


def test_lvs(runs):
    for k in ("lvs_bank", "lvs_slice"):
        print(runs[k].summary()[:300])
        assert runs[k].match, runs[k].summary()[:3000]


def test_slice_layouts_are_one_layout(runs):
    assert runs["same_slice"] == ({}, {})


def test_extraction_matches_schematic(runs):
    """bank_sim.extract raises unless device count and total W per model and L equal
    the schematic's; here: it found the devices and parasitics."""
    e = runs["extract"]
    assert e["devices"] > 0 and e["R"] > 0 and e["C"] > 0, e


def test_model_twin():
    m = bank_sim.BankModel()
    assert m.out(1) is None
    m.edge(1 << 3, 0x5A)
    m.edge(0, 0xFF)
    assert m.out(1 << 3) == 0x5A and m.out(0) is None and m.out(0b11000) is None
    assert m.out(1 << 3, oe=0) == 0


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_extracted_transient(runs, corner):
    r = runs[f"sim_{corner}"]
    print(json.dumps({k: r[k] for k in ("corner", "ok", "sim_s", "t_sim_ns")}))
    assert {e[0] for e in r["edges"]} == {"rise", "fall"}
    reads = r["reads"]
    # every read but the last has OE = 1 and a stored word; the last has OE = 0
    assert all(row["expected"] is not None for row in reads)
    assert reads[-1]["expected"] == 0 and any(row["expected"] for row in reads[:-1])
    bad = [row for row in reads if not (row["ok"] and row["full_swing"])]
    assert not bad, bad


def test_openroad_bank_routed_clean(runs):
    b = runs["block"]
    print(block.report(b))
    assert b["openroad_rc"] == 0, f"see {b['out']}/openroad.log"
    assert b["drt_violations_per_iter"], "no [INFO DRT-0199] line in the log"
    assert b["drt_violations"] == 0, b["drt_violations_per_iter"]


def test_openroad_bank_rail_check(runs):
    r = runs["block"]["rail"]
    assert r["checked"] == tiler.BITS and r["failed"] == 0, r["lines"]
    assert runs["block"]["vddh"]["passed"], runs["block"]["vddh"]["lines"]


def test_openroad_bank_merged_gds_signoff(runs):
    b = runs["block"]
    assert b["drc"]["clean"], b["drc"]["violations"]
    assert b["lvs"]["match"], "\n".join(b["lvs"]["mismatches"][:30])


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sta_bank_both_edges(runs, corner):
    """OpenSTA on the routed bank with its OpenRCX parasitics (palet/sta.py): every
    flop's D is checked for setup and hold at both capture edges, no signal
    endpoint unconstrained, no negative slack at the stated period."""
    assert runs["block"]["openroad_rc"] == 0
    r = sta.run("palet_bank", corner, sta.PERIOD_NS[("palet_bank", corner)])
    print(sta.report(r))
    assert len(r["d_pins"]) == 16 * 8, r["d_pins"][:5]
    assert r["ok"], sta.report(r)
