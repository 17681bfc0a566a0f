"""Every cell through the kit's DRC (between taps), LVS and abutment; and the harness catches damage."""
import klayout.db as db
import pytest

from palet import harness, signoff, sticks, template

STEPS = ("drc", "lvs", "abut")


@pytest.mark.slow
@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("cell", harness.stick_cells())
def test_cell_signoff(signoff_results, cell, step):
    ok, msg = signoff_results[(cell, step)]
    assert ok, msg


def _ctx_layout(cell):
    gds, top = harness.context_gds(cell)
    ly = db.Layout()
    ly.read(str(gds))
    return ly, ly.cell(top), top


def _label_point(ly, c, name):
    r = template.load().r
    for s in c.shapes(ly.layer(*r.layer("Metal1.text"))).each():
        if s.is_text() and s.text.string == name:
            return s.text.trans.disp
    raise KeyError(name)


@pytest.mark.slow
@pytest.mark.damage
def test_drc_catches_spacing_cut(built_cells, tmp_path):
    ly, c, top = _ctx_layout("palet_inv_1")
    r = template.load().r
    li = ly.layer(*r.layer("Metal1"))
    m1 = db.Region(c.shapes(li)).merged()
    p = _label_point(ly, c, "A")
    pin = [q for q in m1.each() if q.inside(db.Point(p.x, p.y))][0]
    rest = m1 - db.Region(pin)
    c.shapes(li).clear()
    c.shapes(li).insert(rest)
    c.shapes(li).insert(pin.moved(200, 0))   # 0.2 um towards Y: below M1.b
    out = tmp_path / f"{top}.gds"
    ly.write(str(out))
    res = signoff.run_drc(out, top, tmp_path / "drc")
    assert not res.clean and "M1.b" in res.violations, res.summary()
    # the same damage on a DRC sheet (how test_cell_signoff runs), beside the intact
    # context: the violation is given to the damaged copy, and only to it
    good, _ = harness.context_gds("palet_inv_1")
    sheet = signoff.run_drc_sheet([signoff.SheetEntry("intact", good, top),
                                   signoff.SheetEntry("damaged", out, top)],
                                  "damage_sheet", tmp_path / "sheet")
    assert "M1.b" in sheet["damaged"].violations, sheet["damaged"].summary()
    assert sheet["intact"].clean, sheet["intact"].summary()


@pytest.mark.slow
@pytest.mark.damage
def test_lvs_catches_removed_contact(built_cells, tmp_path):
    ly, c, top = _ctx_layout("palet_inv_1")
    r = template.load().r
    cont = ly.layer(*r.layer("Cont"))
    poly = db.Region(c.shapes(ly.layer(*r.layer("GatPoly"))))
    on_poly = [s for s in c.shapes(cont).each() if not poly.interacting(db.Region(s.polygon)).is_empty()]
    assert len(on_poly) == 1, "inv_1 has exactly one gate contact: the only contact of node A"
    c.shapes(cont).erase(on_poly[0])
    out = tmp_path / f"{top}.gds"
    ly.write(str(out))
    res = signoff.run_lvs(out, harness.context_cdl("palet_inv_1", top), top, tmp_path / "lvs")
    assert not res.match, res.summary()


@pytest.mark.slow
def test_library_abutment_array(built_cells, tmp_path):
    """All cells side by side between taps, in two rows sharing VDD."""
    gds, top = harness.library_array_gds(built_cells)
    res = signoff.run_drc(gds, top, tmp_path / "drc")
    assert res.clean, res.summary()
