"""Issue 7: docs/cells.md equals the regenerated datasheet; `make pictures` draws one PNG
per built cell with the kit's layer properties."""
import struct
from pathlib import Path

import pytest

from palet import datasheet, harness, pictures


def test_cells_md_equals_regenerated(built_cells):
    new = datasheet.text()
    assert new == datasheet.OUT.read_text(), "run `make docs` and commit docs/cells.md"
    for c in built_cells:
        assert f"| `{c}` |" in new


def test_datasheet_numbers_come_from_the_liberty_file(built_cells):
    """The inverter's typical rise delay is the tt table interpolated at 0.1 ns / 10 fF."""
    from palet import liberty
    lib = liberty.parse_liberty((datasheet.VIEWS / datasheet.TYP_LIB).read_text())
    g = liberty.timing_group(lib, "palet_inv_1", "Y", "A", "combinational")
    i1, i2, rows = liberty.table(g, "cell_rise")
    want = liberty.interpolate(i1, i2, rows, 0.1, 0.01) * 1e3
    row = next(r for r in datasheet.rows() if r["cell"] == "palet_inv_1")
    assert row["delay"].startswith(f"A→Y {want:.0f}/"), row


def test_proofs_need_a_collected_test_file(built_cells, tmp_path, monkeypatch):
    """Without the block test in tests/, no cell is claimed routed."""
    (tmp_path / "test_03_signoff.py").write_text((datasheet.TESTS / "test_03_signoff.py").read_text())
    monkeypatch.setattr(datasheet, "TESTS", tmp_path)
    assert set(datasheet.proofs_in_ci()) == {"DRC", "LVS", "abutment"}
    inv = next(r for r in datasheet.rows() if r["cell"] == "palet_inv_1")
    assert inv["proofs"] == "DRC, LVS, abutment"


def test_missing_function_line_names_the_file(tmp_path, monkeypatch):
    d = tmp_path / "palet_x_1"
    d.mkdir()
    (d / "palet_x_1.stick").write_text("cell palet_x_1\n")
    monkeypatch.setattr(datasheet, "CELLS", tmp_path)
    with pytest.raises(datasheet.DatasheetError, match=r"palet_x_1\.stick:1"):
        datasheet.function_of("palet_x_1")


def _png_size(p: Path):
    data = p.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n", f"{p}: not a PNG"
    return struct.unpack(">II", data[16:24])


def test_pictures_one_png_per_cell(built_cells, tmp_path):
    gds = sorted(p.stem for p in (harness.BUILD / "gds").glob("palet_*.gds"))
    assert set(built_cells) <= set(gds)
    outs = pictures.draw_all(harness.BUILD / "gds", tmp_path, bank=None)
    assert sorted(p.stem for p in outs) == gds
    assert sorted(p.name for p in tmp_path.iterdir()) == [f"{c}.png" for c in gds]
    sizes = {p.stem: _png_size(p) for p in outs}
    assert all(w >= pictures.MIN_PX and h >= pictures.MIN_PX for w, h in sizes.values())
    # a wider cell gives a wider picture: the drawing is the cell, not an empty view
    assert sizes["palet_fstspcdet_1"][0] > sizes["palet_inv_1"][0]
    assert len({p.read_bytes() for p in outs}) == len(outs)


def test_pictures_need_the_kit_layer_properties(built_cells, tmp_path):
    with pytest.raises(FileNotFoundError, match="layer properties"):
        pictures.draw(harness.gds_path("palet_inv_1"), tmp_path / "x.png", lyp=tmp_path / "none.lyp")
    assert not (tmp_path / "x.png").exists()
