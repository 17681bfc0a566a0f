"""Liberty views (palet.liberty): read by OpenSTA without warnings, dual-edge
timing seen by STA, tables re-simulated, a damaged table caught, committed
files equal to regenerated ones."""
import random
import re
import shutil
import subprocess
import sys

import pytest

from palet import liberty as L
from palet import run_seed

CORNERS = ["tt", "ss", "ff"]
TOL = 0.10          # re-simulation vs Liberty table, relative
STA = shutil.which("sta")


def _lib(corner):
    p = L.lib_path(corner)
    assert p.exists(), f"{p} missing: run `make lib`"
    return p


def _sta(tcl: str, tmp_path) -> str:
    if STA is None:
        pytest.fail("OpenSTA (sta) not on PATH")
    f = tmp_path / "run.tcl"
    f.write_text(tcl + "\nexit\n")
    p = subprocess.run([STA, "-no_init", "-no_splash", "-exit", str(f)], capture_output=True,
                       text=True, timeout=300, cwd=tmp_path)
    return p.stdout + p.stderr


# ---------------------------------------------------------------- (a)
@pytest.mark.parametrize("corner", CORNERS)
def test_sta_reads_without_warning(corner, tmp_path):
    out = _sta(f"read_liberty {_lib(corner)}\nputs LIB_READ_OK", tmp_path)
    bad = [ln for ln in out.splitlines() if re.search(r"warning|error", ln, re.I)]
    assert not bad, "\n".join(bad)
    assert "LIB_READ_OK" in out


def test_every_cell_has_pg_pins_and_related_pins():
    for corner in CORNERS:
        lib = L.parse_liberty(_lib(corner).read_text())
        names = sorted(g.args[0] for g in lib.sub("cell"))
        assert names == sorted(L.CELLS), corner
        for cell in lib.sub("cell"):
            assert {g.args[0] for g in cell.sub("pg_pin")} == {"VDD", "VSS"}, cell.args
            for pin in cell.sub("pin"):
                assert pin.attr("related_power_pin") == ["VDD"], (cell.args, pin.args)
                assert pin.attr("related_ground_pin") == ["VSS"], (cell.args, pin.args)
            if cell.args[0] in L.DET:
                assert cell.attr("dont_use") == ["true"]
                q = cell.sub("pin", "Q")[0]
                types = {t.attr("timing_type")[0] for t in q.sub("timing")}
                assert types == {"rising_edge", "falling_edge"}
                d = cell.sub("pin", "D")[0]
                types = {t.attr("timing_type")[0] for t in d.sub("timing")}
                assert types == {"setup_rising", "setup_falling", "hold_rising", "hold_falling"}
            if cell.args[0] in L.PHYS:
                assert not cell.sub("pin")


# ---------------------------------------------------------------- (b)
TWO_FLOPS = """module top (clk, din, dout);
  input clk, din;
  output dout;
  wire n1;
  palet_fstspcdet_1 ff1 (.D(din), .CLK(clk), .Q(n1));
  palet_fstspcdet_1 ff2 (.D(n1), .CLK(clk), .Q(dout));
endmodule
"""


@pytest.mark.parametrize("delay", ["max", "min"])
def test_sta_two_flop_path_both_edges(delay, tmp_path):
    (tmp_path / "top.v").write_text(TWO_FLOPS)
    out = _sta(f"""read_liberty {_lib('tt')}
read_verilog top.v
link_design top
create_clock -name clk -period 2.0 [get_ports clk]
report_checks -from [get_pins ff1/CLK] -to [get_pins ff2/D] -path_delay {delay} \\
  -group_path_count 8 -endpoint_path_count 8""", tmp_path)
    assert not re.search(r"warning|error", out, re.I), out
    blocks = out.split("Startpoint:")[1:]
    assert blocks, out
    launch, capture = set(), set()
    for b in blocks:
        m = re.match(r"\s*ff1 \((rising|falling) edge-triggered", b)
        n = re.search(r"Endpoint: ff2 \((rising|falling) edge-triggered", b)
        assert m and n, b
        launch.add(m.group(1))
        capture.add(n.group(1))
        edges = re.findall(r"clock clk \((rise|fall) edge\)", b)
        assert len(edges) >= 2, b
    assert launch == {"rising", "falling"}, out
    assert capture == {"rising", "falling"}, out


# ---------------------------------------------------------------- (c), (d)
def _netlist(corner, cell):
    src = L.header_netlists(_lib(corner)).get(cell, "schematic")
    n = L.netlist_for(cell, use_extracted=(src == "extracted"))
    assert n.source == src, f"{cell}: header says {src}, now {n.source} ({n.note})"
    return n


def pick_arc(cell: str):
    """One arc of `cell`, chosen at random, seeded by the cell name and palet.run_seed() (the commit):
    (corner, description dict)."""
    rng = random.Random(f"palet-liberty-{cell}-{run_seed()}")
    corner = rng.choice(CORNERS)
    if cell in L.COMB:
        inp, out, _ = L.COMB[cell]
        return corner, {"kind": "comb", "pin": out, "related": inp, "ttype": "combinational",
                        "table": rng.choice(["cell_rise", "cell_fall", "rise_transition",
                                             "fall_transition"]),
                        "i": rng.randrange(len(L.SLEWS)), "j": rng.randrange(len(L.LOADS))}
    if cell in L.TRISTATE:
        inp, en, out, _ = L.TRISTATE[cell]
        return corner, {"kind": "tristate", "pin": out, "related": inp, "ttype": "combinational",
                        "table": rng.choice(["cell_rise", "cell_fall", "rise_transition",
                                             "fall_transition"]),
                        "i": rng.randrange(len(L.SLEWS)), "j": rng.randrange(len(L.LOADS))}
    if cell in L.DET:
        return corner, {"kind": "det", "pin": "Q", "related": "CLK",
                        "ttype": rng.choice(["rising_edge", "falling_edge"]),
                        "table": rng.choice(["cell_rise", "cell_fall", "rise_transition",
                                             "fall_transition"]),
                        "i": rng.randrange(len(L.SLEWS)), "j": rng.randrange(len(L.LOADS))}
    return corner, {"kind": "leak"}


def lib_value(lib, cell, arc):
    if arc["kind"] == "leak":
        return float(L.cell_group(lib, cell).attr("cell_leakage_power")[0]) * 1e-12
    t = L.timing_group(lib, cell, arc["pin"], arc["related"], arc["ttype"])
    i1, i2, rows = L.table(t, arc["table"])
    assert i1 == pytest.approx([s * 1e9 for s in L.SLEWS])
    assert i2 == pytest.approx([c * 1e12 for c in L.LOADS])
    # at an index point; interpolate() returns the table value there
    v = L.interpolate(i1, i2, rows, i1[arc["i"]], i2[arc["j"]])
    assert v == pytest.approx(rows[arc["i"]][arc["j"]])
    return v * 1e-9


def simulate(cell, corner, arc):
    from palet.charz import nldm
    n = _netlist(corner, cell)
    if arc["kind"] == "leak":
        return sum(nldm.dc_leakage(n.path, cell, corner, []).values())
    d = "rise" if arc["table"].endswith("rise") or arc["table"].startswith("rise") else "fall"
    what = "delay" if arc["table"].startswith("cell_") else "transition"
    slew, load = L.SLEWS[arc["i"]], L.LOADS[arc["j"]]
    if arc["kind"] == "comb":
        inp, out, inv = L.COMB[cell]
        return nldm.comb_arc(n.path, cell, inp, out, inv, corner, slew, load, d)[what]
    if arc["kind"] == "tristate":      # data arc with the output enabled
        inp, en, out, inv = L.TRISTATE[cell]
        return nldm.comb_arc(n.path, cell, inp, out, inv, corner, slew, load, d,
                             ties={en: nldm.vdd_of(corner)})[what]
    edge = "rise" if arc["ttype"] == "rising_edge" else "fall"
    return nldm.flop_arc(n.path, cell, corner, slew, load, edge, d)[what]


def within(sim, lib_v, tol=TOL):
    return abs(lib_v - sim) <= tol * abs(sim)


ARC_CELLS = sorted(list(L.COMB) + list(L.TRISTATE) + L.DET + list(L.TIES) + ["palet_decap_4"])


@pytest.mark.slow
@pytest.mark.parametrize("cell", ARC_CELLS)
def test_arc_resimulated(cell):
    corner, arc = pick_arc(cell)
    lib = L.parse_liberty(_lib(corner).read_text())
    v = lib_value(lib, cell, arc)
    s = simulate(cell, corner, arc)
    assert within(s, v), f"{cell} {corner} {arc}: Liberty {v:.4g}, ngspice {s:.4g}"


@pytest.mark.slow
@pytest.mark.parametrize("cell", sorted(L.TRISTATE))
def test_three_state_enable_arc_resimulated(cell):
    """The enable arc (output leaving high impedance) at one seeded point,
    re-simulated alone (one slew, one load) against its table."""
    from palet.charz import tristate
    inp, en, out, inv = L.TRISTATE[cell]
    rng = random.Random(f"palet-enable-{cell}-{run_seed()}")
    corner, i, j = rng.choice(CORNERS), rng.randrange(len(L.SLEWS)), rng.randrange(len(L.LOADS))
    d = rng.choice(["rise", "fall"])
    lib = L.parse_liberty(_lib(corner).read_text())
    arc = {"kind": "enable", "pin": out, "related": en, "ttype": "three_state_enable",
           "table": f"cell_{d}", "i": i, "j": j}
    v = lib_value(lib, cell, arc)
    n = _netlist(corner, cell)
    r = tristate.enable_tables(n.path, cell, en, out, inp, inv, corner, [L.SLEWS[i]], [L.LOADS[j]])
    s = r[d]["delay"][0][0]
    assert within(s, v), f"{cell} {corner} {arc}: Liberty {v:.4g}, ngspice {s:.4g}"


def test_no_arc_cells_have_no_devices_or_zero_leakage():
    """tap and fillers: nothing to re-simulate; zero leakage when the netlist has no device."""
    lib = L.parse_liberty(_lib("tt").read_text())
    for cell in ["palet_tap", "palet_fill_1", "palet_fill_2", "palet_fill_4"]:
        n = L.netlist_for(cell, use_extracted=L.header_netlists(_lib("tt")).get(cell) == "extracted")
        if not L._has_devices(n.path, cell):
            assert float(L.cell_group(lib, cell).attr("cell_leakage_power")[0]) == 0


@pytest.mark.slow
@pytest.mark.damage
@pytest.mark.parametrize("cell", ["palet_inv_1", "palet_fstspcdet_1"])
def test_damaged_table_is_caught(cell, tmp_path):
    """(c)'s comparison on a copy in which the delay value (c) would check is halved."""
    corner, arc = pick_arc(cell)
    d = "rise" if "rise" in arc["table"] else "fall"
    arc = dict(arc, table=f"cell_{d}")           # the delay table of the same arc
    good = L.parse_liberty(_lib(corner).read_text())
    s = simulate(cell, corner, arc)
    assert within(s, lib_value(good, cell, arc))
    lib = L.parse_liberty(_lib(corner).read_text())
    t = L.timing_group(lib, cell, arc["pin"], arc["related"], arc["ttype"])
    vals = next(v for k, v in t.sub(arc["table"])[0].attrs if k == "values")
    row = [float(x) for x in vals[arc["i"]].split(",")]
    row[arc["j"]] /= 2
    vals[arc["i"]] = ", ".join(f"{x:g}" for x in row)
    dmg = tmp_path / "damaged.lib"
    dmg.write_text(L.format_group(lib) + "\n")
    damaged = L.parse_liberty(dmg.read_text())
    assert not within(s, lib_value(damaged, cell, arc)), "halved delay not caught"
    assert L.compare_liberty(_lib(corner), dmg), "compare_liberty missed the halved value"


@pytest.mark.slow
@pytest.mark.damage
def test_moved_setup_hold_seed_is_not_confirmed():
    """The regeneration checks the committed setup/hold values first
    (constraint_seeds).  A committed value moved by 3 grid steps must not come
    back: the seeded search falls back to the bisection and returns the value
    the true seed gives in two decks."""
    from palet.charz import nldm
    cell = "palet_fstspcdet_1"
    rng = random.Random(f"palet-seed-{cell}-{run_seed()}")
    corner = rng.choice(CORNERS)
    kind, edge, v = rng.choice(L.CON_CASES)
    key = (cell, corner, "con", kind, edge, v)
    good = L.constraint_seeds([corner])[key]
    n = _netlist(corner, cell)
    args = (n.path, cell, corner, kind, edge, v, L.CON_SLEW, L.CON_LOAD)
    val, decks = nldm.constraint(*args, seed=good)
    assert decks == 2 and val == pytest.approx(good, abs=1e-16), (key, val, decks)
    moved = good + 3 * nldm.CON_GRID
    val2, decks2 = nldm.constraint(*args, seed=moved)
    assert val2 == pytest.approx(good, abs=1e-16), f"{key}: moved seed {moved} gave {val2}"
    assert decks2 > 2


# ---------------------------------------------------------------- (e)
@pytest.fixture(scope="session")
def regenerated_liberty():
    """Every cell at every corner characterised again from the netlists built in this
    run, into build/views/ (the committed files stay untouched).  Started in the
    background at collection (tests/liberty_regen.py, tests/conftest.py)."""
    from conftest import LIBERTY_REGEN
    fut = LIBERTY_REGEN.get("future")
    assert fut is not None, "the background regeneration was not started (tests/conftest.py)"
    res = fut.result()
    print(f"regenerated in {res['seconds']} s (log build/liberty/regen.log)")
    return res


@pytest.mark.slow
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_equals_regenerated(regenerated_liberty, corner):
    """Numbers equal within compare_liberty's stated tolerance (REL_TOL relative or
    ABS_TOL absolute: ngspice's time-step control moves the 4th digit between
    machines); groups, attributes and strings exactly."""
    path, cells = regenerated_liberty[corner]
    diffs = L.compare_liberty(_lib(corner), path, cells=cells)
    assert not diffs, "run `make lib` and commit:\n" + "\n".join(diffs[:40])
