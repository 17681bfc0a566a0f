import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("PDK", "ihp-sg13g2")


def pytest_configure(config):
    config.addinivalue_line("markers", "slow: runs the kit's DRC/LVS or ngspice (tens of seconds or more)")
    config.addinivalue_line("markers", "damage: builds a damaged copy; passes when the damage is caught")
    config.addinivalue_line("markers", "routed(design): a test of an OpenROAD block; all must pass for 'routed'")


# ---------------------------------------------------------------- Liberty regeneration
# The longest single job of the suite (every cell characterised again, all cores) runs
# in the background from collection on; tests/test_06_liberty.py waits for it.
LIBERTY_REGEN: dict = {}


REGEN_TEST = "tests/test_06_liberty.py::test_committed_equals_regenerated"


def pytest_collection_modifyitems(session, config, items):
    """The comparison with the regenerated Liberty runs last, so that the other tests
    run while the background regeneration goes on instead of waiting for it."""
    items.sort(key=lambda i: i.nodeid.startswith(REGEN_TEST))


def pytest_collection_finish(session):
    if session.config.option.collectonly:
        return
    if any(i.nodeid.startswith(REGEN_TEST) for i in session.items):
        import liberty_regen
        LIBERTY_REGEN["future"] = liberty_regen.start()


@pytest.fixture(scope="session")
def built_cells():
    """Every single-height cell rebuilt from its stick file and netlist."""
    from palet import harness
    cells = harness.stick_cells()
    for c in cells:
        harness.build_cell(c)
    return cells


@pytest.fixture(scope="session")
def signoff_results(built_cells):
    """DRC (between taps), LVS and abutment DRC of every cell, run in parallel."""
    from palet import harness
    res = harness.signoff_cells(built_cells, None, ("drc", "lvs", "abut"))
    summary = harness.summary(res, built_cells, ("drc", "lvs", "abut"))
    out = harness.BUILD / "signoff" / "summary.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(summary + "\n")
    print("\n" + summary)
    return res


# ---------------------------------------------------------------- CI summary
# One line per cell (DRC / LVS / PEX-sim tt / PEX-sim ss / abutment / routed) and the
# count of damaged copies caught, printed at the end of every run and written to
# build/ci_summary.txt.  It is built from the outcomes of the tests themselves, so a
# column can only read PASS when its test ran and passed ("-" = no such test ran).
COLUMNS = ("DRC", "LVS", "PEX tt", "PEX ss", "abut", "routed")
_cell_results: dict = {}       # (cell, column) -> "PASS" / "FAIL"
_damage_results: dict = {}     # nodeid -> passed (= the damage was caught)
ROUTED_CELLS: dict = {}        # design -> masters it uses (filled by the block tests)
_routed_outcomes: dict = {}    # design -> all its tests passed so far


def _column_of(item):
    """(cell, column) a test reports on, or None."""
    params = getattr(getattr(item, "callspec", None), "params", {})
    cell = params.get("cell")
    name = item.originalname if hasattr(item, "originalname") else item.name
    if cell is None:
        return None
    if name == "test_cell_signoff":
        return cell, {"drc": "DRC", "lvs": "LVS", "abut": "abut"}[params["step"]]
    if name == "test_pex_function":
        return cell, f"PEX {params['corner']}"
    return None


def _record(item, passed: bool):
    key = _column_of(item)
    if key:
        prev = _cell_results.get(key)
        _cell_results[key] = "FAIL" if (prev == "FAIL" or not passed) else "PASS"
    if item.get_closest_marker("damage"):
        _damage_results[item.nodeid] = _damage_results.get(item.nodeid, True) and passed
    m = item.get_closest_marker("routed")
    if m:
        d = m.args[0]
        _routed_outcomes[d] = _routed_outcomes.get(d, True) and passed


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    # nothing is skipped silently: a test skipped for a missing tool or file fails, with the reason
    if rep.skipped and not hasattr(rep, "wasxfail"):
        reason = rep.longrepr[2] if isinstance(rep.longrepr, tuple) else str(rep.longrepr)
        rep.outcome = "failed"
        rep.longrepr = f"not run (a skip is a failure here): {reason}"
    if rep.when == "call" or (rep.when == "setup" and not rep.passed):
        _record(item, rep.passed)


def ci_summary_text() -> str:
    routed: dict = {}
    for design, cells in ROUTED_CELLS.items():
        ok = _routed_outcomes.get(design, False)
        for c in cells:
            routed[c] = "FAIL" if (routed.get(c) == "FAIL" or not ok) else "PASS"
    cells = sorted({c for c, _ in _cell_results} | set(routed))
    w = max([len(c) for c in cells] + [4]) + 2
    lines = ["PALET summary", f"{'cell':<{w}}" + "".join(f"{c:>8}" for c in COLUMNS)]
    for c in cells:
        vals = [_cell_results.get((c, col), "-") for col in COLUMNS[:-1]] + [routed.get(c, "-")]
        lines.append(f"{c:<{w}}" + "".join(f"{v:>8}" for v in vals))
    caught = sum(1 for v in _damage_results.values() if v)
    lines.append(f"damaged copies caught: {caught} of {len(_damage_results)} made")
    for nid, v in sorted(_damage_results.items()):
        lines.append(f"  {'caught' if v else 'MISSED'}  {nid}")
    return "\n".join(lines)


def pytest_terminal_summary(terminalreporter):
    if not (_cell_results or _damage_results or ROUTED_CELLS):
        return
    text = ci_summary_text()
    try:
        out = ROOT / "build" / "ci_summary.txt"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text + "\n")
    except OSError:
        pass
    terminalreporter.write_sep("=", "PALET summary")
    terminalreporter.write_line(text)

