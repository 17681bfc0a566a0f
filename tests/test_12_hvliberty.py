"""Liberty views of the double-height 3.3 V cells (palet.hvliberty, issue 3/5):
OpenSTA reads each file without a warning; the multi-supply attributes are
there and agree with the netlists and the LEF; one arc per cell (chosen by a
seeded draw) is re-simulated within 10 % of its table; a halved delay is
caught; the committed files equal freshly regenerated ones."""
import random
import re
import shutil
import subprocess
import time

import pytest

from palet import harness
from palet import hvliberty as H
from palet import liberty as L
from palet import run_seed

CORNERS = ["tt", "ss", "ff"]
TOL = 0.10
ROOT = L.ROOT


def _lib(corner):
    p = H.lib_path(corner)
    assert p.exists(), f"{p} missing: run `make hvlib`"
    return p


def _parsed(corner):
    return L.parse_liberty(_lib(corner).read_text())


def _sta_read(path, tmp_path) -> str:
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("OpenSTA (sta) not on PATH: cannot check the Liberty files")
    f = tmp_path / "read.tcl"
    f.write_text(f"read_liberty {path}\nputs LIB_READ_OK\n")
    p = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(f)], capture_output=True,
                       text=True, timeout=300, cwd=tmp_path)
    return p.stdout + p.stderr


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_reads_without_warning(corner, tmp_path):
    out = _sta_read(_lib(corner), tmp_path)
    bad = [ln for ln in out.splitlines() if re.search(r"warning|error", ln, re.I)]
    assert not bad, "\n".join(bad)
    assert "LIB_READ_OK" in out, out


def test_sta_check_sees_a_bad_attribute(tmp_path):
    """The warning check above can fail: a level_shifter_type OpenSTA rejects is reported."""
    bad = tmp_path / "bad.lib"
    bad.write_text(_lib("tt").read_text().replace("level_shifter_type : LH;",
                                                  "level_shifter_type : UP;", 1))
    out = _sta_read(bad, tmp_path)
    assert re.search(r"warning|error", out, re.I), out


def _lef_power_pins(cell):
    text = (ROOT / "views" / "palet.lef").read_text()
    m = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}\n", text, re.S | re.M)
    assert m, f"views/palet.lef: no MACRO {cell}"
    return {p for p, use in re.findall(r"PIN (\w+)\n(?:.*?\n)*?\s+USE (\w+) ;", m.group(1))
            if use in ("POWER", "GROUND")}


def test_cell_set_follows_layout_sources(built_cells):
    """Every double-height cell with a stick file has a spec; a cell without
    one (a draft layout) is left out and named in the header."""
    doubles = [c for c in built_cells if harness.is_double(c)]
    assert sorted(set(doubles) - set(H.HV_SPECS)) == [], "double-height cell without Liberty spec"
    assert H.hv_cells() == sorted(doubles)
    for corner in CORNERS:
        lib = _parsed(corner)
        assert sorted(g.args[0] for g in lib.sub("cell")) == H.hv_cells(), corner
        head = _lib(corner).read_text().split("*/")[0]
        for c in sorted(set(H.HV_SPECS) - set(doubles)):
            assert c in head, f"{corner}: {c} not named as left out"


@pytest.mark.parametrize("corner", CORNERS)
def test_multi_supply_attributes(corner, built_cells):
    lib = _parsed(corner)
    _, vdd, vddh = H.HV_LIBS[corner]
    vmap = {a[0]: float(a[1]) for k, a in lib.attrs if k == "voltage_map"}
    assert vmap == {"VDD": pytest.approx(vdd), "VDDH": pytest.approx(vddh), "VSS": 0}
    hdr = L.header_netlists(_lib(corner))
    for cell in H.hv_cells():
        s = H.HV_SPECS[cell]
        g = L.cell_group(lib, cell)
        net = L.netlist_for(cell, use_extracted=hdr[cell] == "extracted")
        sup = H.supply_ports(net.path, cell)
        info = harness.load_info(cell)
        assert float(g.attr("area")[0]) == pytest.approx(info["width"] * info["height"], rel=1e-3)
        pg = {p.args[0]: p for p in g.sub("pg_pin")}
        assert set(pg) == set(sup) | {"VSS"} == _lef_power_pins(cell), cell
        for name, p in pg.items():
            assert p.attr("voltage_name") == [name]
            assert p.attr("pg_type") == ["primary_ground" if name == "VSS" else "primary_power"]
        assert g.attr("cell_leakage_power") is not None, cell
        pins = {p.args[0]: p for p in g.sub("pin")}
        if s.kind == "phys":
            assert not pins, cell
            continue
        assert set(pins) == {a[0] for a in s.arcs} | {s.out}, cell
        for name, p in pins.items():
            dom = s.domain[name]
            assert p.attr("related_power_pin") == [dom if dom in pg else "VDD"], (cell, name)
            assert p.attr("related_ground_pin") == ["VSS"], (cell, name)
            if dom not in pg:
                assert p.attr("input_signal_level") == [dom], (cell, name)
        if s.kind in ("LH", "HL"):
            assert g.attr("is_level_shifter") == ["true"]
            assert g.attr("level_shifter_type") == [s.kind]
            lo_in, hi_in = (float(x) for x in g.attr("input_voltage_range"))
            lo_out, hi_out = (float(x) for x in g.attr("output_voltage_range"))
            vin, vout = (vdd, vddh) if s.kind == "LH" else (vddh, vdd)
            assert lo_in <= vin <= hi_in and lo_out <= vout <= hi_out
            assert hi_in < lo_out if s.kind == "LH" else hi_out < lo_in
            assert pins["A"].attr("level_shifter_data_pin") == ["true"]
            if s.enable:
                assert pins[s.enable].attr("level_shifter_enable_pin") == ["true"]
        else:
            assert g.attr("is_isolation_cell") == ["true"]
            assert pins["A"].attr("isolation_cell_data_pin") == ["true"]
            assert pins[s.enable].attr("isolation_cell_enable_pin") == ["true"]
        x = pins[s.out]
        assert x.attr("function") == [s.func]
        for inp, inv, _ in s.arcs:
            t = L.timing_group(lib, cell, s.out, inp, "combinational")
            assert t.attr("timing_sense") == ["negative_unate" if inv else "positive_unate"]
            for tab in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                _, _, rows = L.table(t, tab)
                assert len(rows) == len(L.SLEWS) and all(len(r) == len(L.LOADS) for r in rows)
                if tab.startswith("cell_"):
                    # a delay may be negative only by less than half the input ramp: the
                    # output may switch before a slow 3.3 V input reaches its 50 % point
                    # (palet_lsdn_1's VDD-side threshold is far below VDDH/2), never before
                    # the input starts to move
                    from palet.charz import nldm
                    assert all(v > -nldm.ramp_time(sl) * 1e9 / 2 for sl, r in zip(L.SLEWS, rows)
                               for v in r), (cell, inp, tab)
                else:
                    assert all(v > 0 for r in rows for v in r), (cell, inp, tab)
            pgs = sorted(ip.attr("related_pg_pin")[0] for ip in x.sub("internal_power")
                         if ip.attr("related_pin") == [inp])
            assert pgs == sorted(s.power), (cell, inp)
            assert float(pins[inp].attr("capacitance")[0]) > 0


# ---------------------------------------------------------------- re-simulation
def pick_arc(cell):
    """One arc of `cell`, drawn with a generator seeded by the cell name and palet.run_seed() (the commit)."""
    rng = random.Random(f"palet-hvliberty-{cell}-{run_seed()}")
    corner = rng.choice(CORNERS)
    s = H.HV_SPECS[cell]
    if s.kind == "phys":
        return corner, {"kind": "leak"}
    inp, inv, _ = rng.choice(s.arcs)
    return corner, {"kind": "comb", "inp": inp, "inv": inv,
                    "table": rng.choice(["cell_rise", "cell_fall", "rise_transition",
                                         "fall_transition"]),
                    "i": rng.randrange(len(L.SLEWS)), "j": rng.randrange(len(L.LOADS))}


def _netlist(corner, cell):
    src = L.header_netlists(_lib(corner)).get(cell)
    n = L.netlist_for(cell, use_extracted=(src == "extracted"))
    assert n.source == src, f"{cell}: header says {src}, now {n.source} ({n.note})"
    return n


def lib_value(lib, cell, arc):
    if arc["kind"] == "leak":
        return float(L.cell_group(lib, cell).attr("cell_leakage_power")[0]) * 1e-12
    t = L.timing_group(lib, cell, H.HV_SPECS[cell].out, arc["inp"], "combinational")
    i1, i2, rows = L.table(t, arc["table"])
    assert i1 == pytest.approx([x * 1e9 for x in L.SLEWS])
    assert i2 == pytest.approx([x * 1e12 for x in L.LOADS])
    return rows[arc["i"]][arc["j"]] * 1e-9


def simulate(cell, corner, arc):
    from palet.charz import nldm
    n = _netlist(corner, cell)
    if arc["kind"] == "leak":
        if not L._has_devices(n.path, cell):
            return 0.0
        kw = H.leak_kwargs(cell, corner, n.path)
        return sum(sum(d.values()) for d in nldm.dc_leakage(n.path, cell, corner, kw.pop("inputs"),
                                                            **kw).values())
    s = H.HV_SPECS[cell]
    d = "rise" if "rise" in arc["table"] else "fall"
    what = "delay" if arc["table"].startswith("cell_") else "transition"
    r = nldm.comb_arc(n.path, cell, arc["inp"], s.out, arc["inv"], corner, L.SLEWS[arc["i"]],
                      L.LOADS[arc["j"]], d, **H.arc_kwargs(cell, corner, arc["inp"], n.path))
    return r[what]


def within(sim, lib_v, tol=TOL):
    return abs(lib_v - sim) <= tol * abs(sim) or (sim == 0 and lib_v == 0)


@pytest.mark.slow
@pytest.mark.parametrize("cell", sorted(H.HV_SPECS))
def test_arc_resimulated(cell):
    if cell not in H.hv_cells():
        assert cell not in [g.args[0] for g in _parsed("tt").sub("cell")]
        return   # no layout source: test_cell_set_follows_layout_sources covers it
    corner, arc = pick_arc(cell)
    v = lib_value(_parsed(corner), cell, arc)
    s = simulate(cell, corner, arc)
    print(f"{cell} {corner} {arc}: Liberty {v:.4g}, ngspice {s:.4g}")
    assert within(s, v), f"{cell} {corner} {arc}: Liberty {v:.4g}, ngspice {s:.4g}"


@pytest.mark.slow
@pytest.mark.parametrize("cell", ["palet_lsup_1", "palet_isohi_1"])
def test_halved_delay_is_caught(cell, tmp_path):
    corner, arc = pick_arc(cell)
    d = "rise" if "rise" in arc["table"] else "fall"
    arc = dict(arc, table=f"cell_{d}")
    s = simulate(cell, corner, arc)
    assert within(s, lib_value(_parsed(corner), cell, arc))
    lib = _parsed(corner)
    t = L.timing_group(lib, cell, H.HV_SPECS[cell].out, arc["inp"], "combinational")
    vals = next(v for k, v in t.sub(arc["table"])[0].attrs if k == "values")
    row = [float(x) for x in vals[arc["i"]].split(",")]
    row[arc["j"]] /= 2
    vals[arc["i"]] = ", ".join(f"{x:g}" for x in row)
    dmg = tmp_path / "damaged.lib"
    dmg.write_text(L.format_group(lib) + "\n")
    assert not within(s, lib_value(L.parse_liberty(dmg.read_text()), cell, arc)), \
        "halved delay not caught by the re-simulation"
    assert L.compare_liberty(_lib(corner), dmg), "compare_liberty missed the halved delay"


@pytest.mark.slow
def test_committed_equals_regenerated(tmp_path):
    t0 = time.time()
    paths, wall = H.generate(CORNERS, tmp_path)
    print(f"regenerated {len(H.hv_cells())} cells x {len(CORNERS)} corners: "
          f"characterisation {wall:.0f} s, total {time.time() - t0:.0f} s")
    diffs = []
    for corner, p in zip(CORNERS, paths):
        diffs += [f"{corner}: {d}" for d in L.compare_liberty(_lib(corner), p)]
    assert not diffs, "\n".join(diffs[:40])
