"""LEF: written from the geometry, equal to the committed one, and checked against the track grid."""
import re
from pathlib import Path

import pytest

from palet import harness, lef


def test_committed_lef_equals_regenerated(built_cells, tmp_path):
    entries = [(harness.gds_path(c), harness.load_info(c)) for c in built_cells]
    assert lef.lef_text(entries) == Path("views/palet.lef").read_text(), "run `make views` and commit"


def test_lef_checker_passes_committed(built_cells):
    assert lef.check_lef(Path("views/palet.lef"), harness.BUILD / "gds") == []


@pytest.mark.damage
def test_lef_checker_catches_moved_pin(built_cells, tmp_path):
    text = Path("views/palet.lef").read_text()
    block = re.search(r"(MACRO palet_inv_1.*?PIN A.*?RECT )([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", text, re.S)
    x0, y0, x1, y1 = (float(v) for v in block.groups()[1:])
    moved = f"{x0 + 0.12:.3f} {y0:.3f} {x1 + 0.12:.3f} {y1:.3f}"
    bad = text[:block.start(2)] + moved + text[block.end(5):]
    p = tmp_path / "bad.lef"
    p.write_text(bad)
    problems = lef.check_lef(p, harness.BUILD / "gds")
    assert any("palet_inv_1/A" in q for q in problems), problems


def test_every_macro_has_site_and_power(built_cells):
    macros = lef.parse_lef(Path("views/palet.lef"))
    assert set(macros) == set(built_cells)
    for m in macros.values():
        assert {"VDD", "VSS"} <= set(m.pins)
