"""Issue 5 item 8: no palet cell equals a kit cell (XOR of Activ, GatPoly, Metal1 in 8
orientations), and the XOR flags a renamed copy of a kit cell built at run time."""
import klayout.db as db
import pytest

from palet import harness, xor


@pytest.fixture(scope="module")
def kit():
    return xor.read_kit()


def test_no_palet_cell_equals_a_kit_cell(built_cells, kit):
    files = xor.palet_gds_files(harness.BUILD / "gds")
    assert {f.stem for f in files} >= set(built_cells)
    rep = xor.compare(xor.read_palet(files), kit)
    print(rep.text())
    assert rep.pairs == len(files) * len(kit) and len(kit) > 50
    assert rep.compared == 8 * rep.pairs == rep.size_differs + rep.full_xor
    assert rep.full_xor > 0 and rep.boundary_xor > 0, "no pair had an equal size: the XOR ran on nothing"
    assert rep.matches == [], rep.text()


def _renamed_copy(tmp_path, kit_cell, orient, name="palet_copy_1", edit=None):
    """A kit cell flattened under a new name, in `orient`, moved off the origin, with a
    prBoundary of its own; written to tmp_path (never into the repository)."""
    src = db.Layout()
    src.read(str(xor.kit_gds()))
    ly = db.Layout()
    ly.dbu = src.dbu
    inner = ly.create_cell("inner")
    inner.copy_tree(src.cell(kit_cell))
    top = ly.create_cell(name)
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans(xor.ORIENTS[orient], 1230, -470)))
    top.flatten(True)
    top.shapes(ly.layer(189, 0)).insert(top.bbox().enlarged(240, 0))
    if edit:
        edit(ly, top)
    path = tmp_path / f"{name}.gds"
    ly.write(str(path))
    return path


@pytest.mark.parametrize("kit_cell", ["sg13g2_inv_1", "sg13g2_dfrbp_1"])
@pytest.mark.parametrize("orient", ["R0", "M90", "M0", "R180", "R90"])
def test_xor_flags_a_renamed_kit_copy(tmp_path, kit, kit_cell, orient):
    path = _renamed_copy(tmp_path, kit_cell, orient)
    rep = xor.compare(xor.read_palet([path]), kit)
    assert any(m[0] == "palet_copy_1" and m[1] == kit_cell for m in rep.matches), rep.text()


def test_xor_is_exact_a_changed_copy_is_not_equal(tmp_path, kit):
    """One Metal1 shape grown by 5 nm: no longer equal (the check is not 'similar')."""
    def grow(ly, top):
        m1 = ly.find_layer(*xor._layer_numbers()["Metal1"])
        before = db.Region(top.shapes(m1)).merged().area()
        s = max(top.shapes(m1).each(), key=lambda s: s.bbox().area())
        top.shapes(m1).insert(s.bbox().enlarged(5, 5))
        assert db.Region(top.shapes(m1)).merged().area() > before
    path = _renamed_copy(tmp_path, "sg13g2_dfrbp_1", "M90", edit=grow)
    rep = xor.compare(xor.read_palet([path]), kit)
    assert rep.matches == [], rep.text()


def test_xor_reports_missing_gds(tmp_path):
    with pytest.raises(FileNotFoundError, match="no palet_"):
        xor.palet_gds_files(tmp_path)
