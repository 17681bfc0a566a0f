"""Issue 7: `make flow-example` -- examples/orfs/ through OpenROAD-flow-scripts (ihp-sg13g2)
to a routed, merged GDS with zero detailed-route violations, clean under the kit DRC
(--no_density).  About 4 minutes (flow ~2.5 min with NUM_CORES=3, DRC ~1.5 min), so it is
not collected by CI yet: run `.venv/bin/python -m pytest -q tests/pending/flow_example_checks.py`.
Move it to tests/test_11_flow_example.py to have CI run it."""
import pytest

from palet import orfs_example

pytestmark = pytest.mark.slow


@pytest.fixture(scope="module")
def flow(tmp_path_factory):
    from palet import harness
    for c in orfs_example.netlist_masters() + ["palet_tap"]:
        harness.build_cell(c)
    return orfs_example.run(tmp_path_factory.mktemp("orfs"))


def test_flow_ran(flow):
    assert flow["make_rc"] == 0 and "error" not in flow, flow.get("error")


def test_zero_drt_violations(flow):
    assert flow["drt_violations_per_iter"], "no [INFO DRT-0199] line in the route log"
    assert flow["drt_violations"] == 0, flow["drt_violations_per_iter"]


def test_palet_cells_and_taps_in_routed_design(flow):
    m = flow["masters"]
    for c in orfs_example.netlist_masters():
        assert m.get(c, 0) >= 1, (c, m)
    assert m.get("palet_tap", 0) >= 2
    assert any(k.startswith("sg13g2_") for k in m)


def test_merged_gds_kit_drc_clean(flow):
    assert flow["drc"]["clean"], flow["drc"]["violations"]
