"""The project's OpenROAD block flow (palet/block.py, flow/block.tcl) on
flow/designs/palet_allcells.v: routed without violations, PALET rail check
passed, merged GDS clean under the kit DRC and matching its Verilog under the
kit LVS; planted rail faults (LEF with VDD outer rails, an up-shifter moved by
one row in the DEF) fail the rail check."""
import re

import pytest

from palet import block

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


def test_rail_check_passes(flow):
    r = flow["rail"]
    assert r["checked"] == 2 and r["failed"] == 0, r["lines"]
    assert all(ln.startswith("PALET-RAIL PASS") for ln in r["lines"])
    assert flow["vddh"]["passed"], flow["vddh"]["lines"]


def test_taps_fillers_in_def(flow):
    text = (block.Path(flow["out"]) / f"{DESIGN}.def").read_text()
    masters = re.findall(r"^\s*-\s+\S+\s+(\S+)\s+\+", text, re.M)
    assert "palet_tap" in masters
    assert any(m.startswith("palet_fill_") for m in masters)
    assert "palet_decap_4" not in masters


def test_merged_gds_drc_clean(flow):
    assert flow["drc"]["clean"], flow["drc"]["violations"]


def test_merged_gds_lvs_match(flow):
    assert flow["lvs"]["match"], "\n".join(flow["lvs"]["mismatches"][:30])


def test_rail_check_passes_on_final_def(flow):
    out = block.Path(flow["out"])
    r = block.rail_check_def(out / f"{DESIGN}.def", [block.tech_lef(), block.PALET_LEF],
                             out / "railcheck_final.log")
    assert r["returncode"] == 0 and r["passed"], r["lines"]


@pytest.mark.damage
def test_planted_fault_lef_fails_rail_check(block_cells):
    res = block.run_fault(DESIGN, "lef")
    assert res["rail"]["failed"] == 2, res["rail"]["lines"]
    assert res["openroad_rc"] != 0


@pytest.mark.damage
def test_planted_fault_shift_fails_rail_check(flow):
    res = block.run_fault(DESIGN, "shift")
    r = res["rail"]
    assert r["returncode"] != 0
    assert r["failed"] == 1, r["lines"]
    assert any(ln.startswith("PALET-RAIL FAIL") and "followpin=VDD cell=VSS" in ln for ln in r["lines"])
