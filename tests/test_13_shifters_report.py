"""reports/shifters.md (palet.shifters_report): the committed report covers every
3.3 V logic cell with a layout, shows no failed measurement, and one re-simulated
row per cell equals the committed one within the stated tolerance (compare_reports)."""
import random
import time

import pytest

from palet import hvliberty as H
from palet import shifters_report as R
from palet import run_seed


def _report() -> str:
    assert R.REPORT.exists(), f"{R.REPORT} missing: run `make reports`"
    return R.REPORT.read_text()


def test_report_covers_cells_and_passes():
    text = _report()
    rows = [ln for ln in text.splitlines() if ln.startswith("| palet_")]
    for c in H.hv_cells():
        if H.HV_SPECS[c].kind != "phys":
            assert any(ln.startswith(f"| {c} |") for ln in rows), f"{c} missing from the report"
    bad = [ln for ln in rows if "FAIL" in ln or "| NO |" in ln]
    assert not bad, "\n".join(bad)


def test_compare_reports_catches_a_changed_number():
    text = _report()
    assert R.compare_reports(text, text) == []
    lines = text.splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith("| palet_lsup_1 | ss |"))
    cells = lines[k].split("|")
    cells[5] = " " + str(round(float(cells[5]) * 1.1, 1)) + " "     # tPLH + 10 %
    lines[k] = "|".join(cells)
    assert R.compare_reports(text, "\n".join(lines) + "\n"), "10 % delay change not caught"


@pytest.mark.slow
@pytest.mark.parametrize("cell", sorted(c for c, s in H.HV_SPECS.items() if s.kind != "phys"))
def test_report_row_regenerates(cell):
    """One row per cell (corner drawn with a generator seeded by the cell name and the commit)
    re-simulated and compared with the committed report (compare_reports'
    tolerance).  The whole report: `make check-reports` (about 17 CPU-minutes,
    too long for every CI run)."""
    if cell not in H.hv_cells():
        assert f"| {cell} |" not in _report(), f"{cell} has no layout source but is reported"
        return
    corner = random.Random(f"palet-shifters-{cell}-{run_seed()}").choice(sorted(R.CORNERS))
    t0 = time.time()
    row, diffs = R.spot_check(cell, corner, _report())
    print(f"{cell} {corner} ({time.time() - t0:.1f} s): {row}")
    assert not diffs, "\n".join(diffs)
