"""Planted faults in palet_fstspcdet_1 (issues 2 and 5): damaged copies, each caught.

Every damage is applied to a copy in pytest's tmp_path (stick file, context GDS,
schematic netlist), never to cells/ or build/.

(a) D and CLK swapped on the layout pins
    - in a copy of the stick file: the compiler refuses it (the pins short D and CLK);
    - on the pin labels of the built context GDS: the kit LVS fails against the
      cell's schematic, and the Magic-extracted netlist fails the Fig. 14 bench.
(b) D and CLK swapped in the schematic (port names swapped everywhere but on the
    .SUBCKT line): the kit LVS of the good layout against it fails, and its
    ngspice bench no longer follows the Verilog model (palet.charz.reference_q).
(c) CDN cut in the negative latch (the only Via1 joining the NAND output to the
    gates of the latch's clocked inverters)
    - in a copy of the stick file: the compiler reports net CDN open;
    - in the context GDS: the kit LVS fails, and the extracted netlist fails the
      Fig. 14 bench (or ngspice cannot solve the floating node: also a failure).
Each layout-level damage is first shown to change the layout (the damaged shape
exists in the good one), so a no-op damage cannot pass.
"""
from __future__ import annotations

import concurrent.futures as cf
import re

import klayout.db as db
import pytest

from palet import extract as pex
from palet import harness, signoff, sticks, template
from palet.charz import Dut, SimError, cell_spice, functional
from palet import ncores

pytestmark = [pytest.mark.slow, pytest.mark.damage]

CELL = "palet_fstspcdet_1"
STICK = harness.CELLS_DIR / CELL / f"{CELL}.stick"
# the CDN Via1 between the NAND output (Metal2 drop at x = 13.005) and the Metal1 to
# the gates of the negative latch's input / feedback clocked inverters (slots 41, 43)
CDN_VIA_LINE = "via1 CDN 12.495,1.82"


def swap_names(text: str, a: str, b: str, cell: str) -> str:
    """Swap two port names in a netlist everywhere except the .SUBCKT line of `cell`
    (so the ports keep their names and order but reach each other's devices)."""
    swapped = re.sub(rf"\b({a}|{b})\b", lambda m: b if m.group(1) == a else a, text)
    head = rf"^\.SUBCKT {cell}\b[^\n]*\n(?:\+[^\n]*\n)*"
    orig, sub = re.search(head, text, re.M | re.I), re.search(head, swapped, re.M | re.I)
    out = swapped.replace(sub.group(0), orig.group(0), 1)
    assert out != text, "swap changed nothing"
    return out


def damaged_stick(tmp_path, edit):
    """Copy of the stick file with `edit(lines) -> lines` applied."""
    lines = STICK.read_text().splitlines()
    new = edit(list(lines))
    assert new != lines, "damage changed nothing"
    path = tmp_path / STICK.name
    path.write_text("\n".join(new) + "\n")
    return path


def swap_pin_labels(ly, c):
    seen = {"D": 0, "CLK": 0}
    for li in ly.layer_indexes():
        for s in c.shapes(li).each():
            if s.is_text() and s.text.string in seen:
                seen[s.text.string] += 1
                t = s.text.dup()
                t.string = "CLK" if t.string == "D" else "D"
                s.text = t
    assert seen == {"D": 1, "CLK": 1}, f"expected one D and one CLK label, found {seen}"


def cut_cdn_via(ly, c):
    x, y = (float(v) for v in CDN_VIA_LINE.split()[2].split(","))
    dx = harness.load_info(harness.TAP)["width"]          # the context starts with one tap
    p = db.Point(round((x + dx) * 1000), round(y * 1000))
    via = ly.layer(*template.load().r.layer("Via1"))
    hit = [s for s in c.shapes(via).each() if s.polygon.inside(p)]
    assert len(hit) == 1, f"expected the CDN Via1 at ({x}, {y}) in the cell, found {len(hit)}"
    c.shapes(via).erase(hit[0])


def bench_outcome(spice) -> tuple[bool, str]:
    """Fig. 14 bench at tt: (still works?, what happened).  ngspice failing to
    solve the damaged circuit counts as caught."""
    try:
        r = functional(Dut(spice, CELL, edges="both"), "tt")
    except SimError as e:
        return False, f"ngspice failed: {str(e).splitlines()[0]}"
    if r["ok"]:
        return True, f"follows the model over {r['n_checked']} slots"
    return False, (f"{len(r['mismatches'])} of {r['n_checked']} slots wrong, "
                   f"first {r['mismatches'][0]}")


def extracted_outcome(gds, top, work) -> tuple[bool, str]:
    spice = pex.extract_info(CELL, layout=(gds, top), out=work / "damaged.spice",
                             run=work / "pex")["path"]
    return bench_outcome(spice)


def lvs_outcome(gds, cdl, top, work) -> tuple[bool, str]:
    r = signoff.run_lvs(gds, cdl, top, work / "lvs")
    return r.match, r.summary()


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    """Make every damaged copy, then run all their checks in parallel:
    {(damage, check): (passed, message)}.  A check that errors is a failure of
    the test (not a catch): it is re-raised in the test that reads it."""
    harness.build_cell(harness.TAP)
    harness.build_cell(CELL)
    gds, top = harness.context_gds(CELL)
    cdl = harness.context_cdl(CELL, top)
    root = tmp_path_factory.mktemp("det_faults")
    jobs = {}
    for name, damage in (("pins", swap_pin_labels), ("cdn", cut_cdn_via)):
        work = root / name
        work.mkdir()
        ly = db.Layout()
        ly.read(str(gds))
        damage(ly, ly.cell(top))
        bad = work / f"{top}.gds"
        ly.write(str(bad))
        jobs[(name, "lvs")] = (lvs_outcome, bad, cdl, top, work)
        jobs[(name, "pex")] = (extracted_outcome, bad, top, work)
    work = root / "schematic"
    work.mkdir()
    bad_cdl = work / f"{top}.cdl"
    bad_cdl.write_text(swap_names(cdl.read_text(), "D", "CLK", top))
    bad_spice = work / "bad.spice"
    bad_spice.write_text(swap_names(cell_spice(CELL, work / "good.spice").read_text(), "D", "CLK", CELL))
    jobs[("schematic", "lvs")] = (lvs_outcome, gds, bad_cdl, top, work)
    jobs[("schematic", "model")] = (bench_outcome, bad_spice)
    out = {}
    with cf.ThreadPoolExecutor(min(len(jobs), ncores())) as ex:
        futs = {ex.submit(*job): key for key, job in jobs.items()}
        for f in cf.as_completed(futs):
            try:
                out[futs[f]] = f.result()
            except Exception as e:  # noqa: BLE001 - re-raised by the reading test
                out[futs[f]] = e
    return out


def result(outcomes, key) -> str:
    r = outcomes[key]
    if isinstance(r, Exception):
        raise r
    passed, msg = r
    print(f"{key}: {msg}")
    assert not passed, f"{key[0]} damage not caught by {key[1]}: {msg}"
    return msg


# ------------------------------------------------------------------ (a) layout pins

def test_a_stick_pin_swap_rejected(tmp_path):
    def edit(lines):
        pins = {l.split()[1]: i for i, l in enumerate(lines) if l.startswith("pin ")}
        i, j = pins["D"], pins["CLK"]
        lines[i], lines[j] = (lines[i].replace("pin D ", "pin CLK ", 1),
                              lines[j].replace("pin CLK ", "pin D ", 1))
        return lines
    path = damaged_stick(tmp_path, edit)
    with pytest.raises(sticks.StickError, match=r"CLK and D short|D and CLK short"):
        sticks.build(path, tmp_path / "bad.gds")


@pytest.mark.parametrize("check", ["lvs", "pex"])
def test_a_gds_pin_labels_swapped(outcomes, check):
    result(outcomes, ("pins", check))


# ------------------------------------------------------------------ (b) schematic

@pytest.mark.parametrize("check", ["lvs", "model"])
def test_b_schematic_swap(outcomes, check):
    result(outcomes, ("schematic", check))


# ------------------------------------------------------------------ (c) CDN cut

def test_c_stick_cdn_cut_rejected(tmp_path):
    path = damaged_stick(tmp_path, lambda ls: [l for l in ls if l.strip() != CDN_VIA_LINE])
    with pytest.raises(sticks.StickError, match="net CDN is open"):
        sticks.build(path, tmp_path / "bad.gds")


@pytest.mark.parametrize("check", ["lvs", "pex"])
def test_c_gds_cdn_cut(outcomes, check):
    result(outcomes, ("cdn", check))
