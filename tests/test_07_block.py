"""The project's OpenROAD block flow (palet/block.py, flow/block.tcl) on
flow/designs/palet_allcells.v: routed without violations, PALET rail check
passed, merged GDS clean under the kit DRC and matching its Verilog under the
kit LVS; planted rail faults (LEF with VDD outer rails, an up-shifter moved by
one row in the DEF) fail the rail check."""
import re

import pytest

from palet import block, sta

DESIGN = "palet_allcells"
pytestmark = [pytest.mark.slow, pytest.mark.routed(DESIGN)]


@pytest.fixture(scope="module")
def block_cells():
    """Only the cells the block uses (its masters, the tap, the fillers) are
    rebuilt from source: other cells may be work in progress."""
    from palet import harness
    mod = block.parse_verilog(block.FLOW / "designs" / f"{DESIGN}.v", DESIGN)
    cells = sorted({i.master for i in mod.instances} | {"palet_tap", *block.FILLERS})
    for c in cells:
        harness.build_cell(c)
    from conftest import ROUTED_CELLS
    ROUTED_CELLS[DESIGN] = cells
    return cells


@pytest.fixture(scope="module")
def flow(block_cells):
    return block.run(DESIGN)


def test_design_uses_every_cell():
    """Every PALET cell with a stick file is instantiated, except the row tap and
    fillers, which the flow inserts itself (checked in the DEF below)."""
    from palet import harness
    mod = block.parse_verilog(block.FLOW / "designs" / f"{DESIGN}.v", DESIGN)
    used = {i.master for i in mod.instances}
    missing = set(harness.stick_cells()) - used - {"palet_tap", *block.FILLERS}
    assert not missing, f"{DESIGN}.v does not use {sorted(missing)}"


def test_openroad_ran(flow):
    assert flow["openroad_rc"] == 0, f"see {flow['out']}/openroad.log"


def test_zero_drt_violations(flow):
    assert flow["drt_violations_per_iter"], "no [INFO DRT-0199] line in the log"
    assert flow["drt_violations"] == 0, flow["drt_violations_per_iter"]


def _double_height_instances(def_path, only=None):
    """Instances of double-height masters in a DEF, counted from the LEF sizes
    independently of the rail check (which must check each of them)."""
    macros = block.lef_macros(block.PALET_LEF)
    row_h = block.template_values()["row_h"]
    text = block.Path(def_path).read_text()
    masters = re.findall(r"^\s*-\s+\S+\s+(\S+)\s+\+", text, re.M)
    return [m for m in masters if m in macros and macros[m]["h"] > 1.5 * row_h
            and (only is None or m == only)]


def test_rail_check_passes(flow):
    r = flow["rail"]
    n_dh = len(_double_height_instances(block.Path(flow["out"]) / f"{DESIGN}.def"))
    assert n_dh >= 10, f"only {n_dh} double-height instances in the block"
    assert r["checked"] == n_dh and r["failed"] == 0, r["lines"]
    assert all(ln.startswith("PALET-RAIL PASS") for ln in r["lines"])
    assert flow["vddh"]["passed"], flow["vddh"]["lines"]


def test_taps_fillers_in_def(flow):
    text = (block.Path(flow["out"]) / f"{DESIGN}.def").read_text()
    masters = re.findall(r"^\s*-\s+\S+\s+(\S+)\s+\+", text, re.M)
    assert "palet_tap" in masters
    assert any(m.startswith("palet_fill_") for m in masters)
    # decap is instantiated once by the design; the filler step must not add more
    used = re.findall(r"^\s*palet_decap_4\s", (block.FLOW / "designs" / f"{DESIGN}.v").read_text(), re.M)
    assert masters.count("palet_decap_4") == len(used)


def test_merged_gds_drc_clean(flow):
    assert flow["drc"]["clean"], flow["drc"]["violations"]


def test_merged_gds_lvs_match(flow):
    assert flow["lvs"]["match"], "\n".join(flow["lvs"]["mismatches"][:30])


def test_rail_check_passes_on_final_def(flow):
    out = block.Path(flow["out"])
    r = block.rail_check_def(out / f"{DESIGN}.def", [block.tech_lef(), block.PALET_LEF],
                             out / "railcheck_final.log")
    assert r["returncode"] == 0 and r["passed"], r["lines"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sta_both_edges(flow, corner):
    """OpenSTA with the palet Liberty files (1.2 V and 3.3 V) and the routed
    block's OpenRCX parasitics: each DET flop's D is checked at both capture
    edges, no signal endpoint unconstrained, slack >= 0 at the stated period."""
    r = sta.run(DESIGN, corner, sta.PERIOD_NS[(DESIGN, corner)])
    print(sta.report(r))
    assert len(r["d_pins"]) == 6, r["d_pins"]
    assert r["ok"], sta.report(r)


@pytest.mark.damage
def test_planted_fault_single_edge_flop_model_fails_sta(flow, tmp_path):
    """The same timing with a Liberty copy whose DET flops lost their falling-edge
    arcs: the both-edges check must fail."""
    lib = sta.without_falling_edge_arcs(sta.VIEWS / sta.CORNERS["tt"][0], tmp_path / "one_edge.lib")
    r = sta.run(DESIGN, "tt", sta.PERIOD_NS[(DESIGN, "tt")], out_dir=tmp_path,
                libs=[lib, sta.VIEWS / sta.CORNERS["tt"][1]])
    assert not r["both_edges"] and not r["ok"], sta.report(r)


@pytest.mark.damage
def test_planted_fault_lef_fails_rail_check(block_cells):
    res = block.run_fault(DESIGN, "lef")
    # every palet_lsup_1 (the macro whose LEF rails are swapped) must fail, no other
    n_lsup = len(re.findall(r"^\s*palet_lsup_1\s", (block.FLOW / "designs" / f"{DESIGN}.v").read_text(), re.M))
    assert n_lsup >= 1
    assert res["rail"]["failed"] == n_lsup, res["rail"]["lines"]
    fails = [ln for ln in res["rail"]["lines"] if ln.startswith("PALET-RAIL FAIL")]
    assert all(" palet_lsup_1 " in ln for ln in fails), fails
    assert res["openroad_rc"] != 0


@pytest.mark.damage
def test_planted_fault_shift_fails_rail_check(flow):
    res = block.run_fault(DESIGN, "shift")
    r = res["rail"]
    assert r["returncode"] != 0
    assert r["failed"] == 1, r["lines"]
    assert any(ln.startswith("PALET-RAIL FAIL") and "followpin=VDD cell=VSS" in ln for ln in r["lines"])
