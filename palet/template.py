"""The PALET row template: every coordinate a cell may use, derived from the kit.

Numbers come from palet.rules (tech JSON / tech LEF / layer file) and from the
kit's standard-cell LEF (CoreSite size and rail width, so that PALET rows abut
sg13g2_stdcell).  The few free choices are named and explained; docs/template.md
lists each with the rule it satisfies.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass

from . import rules as _rules


def _snap(v: float, grid: float) -> float:
    return round(round(v / grid) * grid, 6)


def _up(v: float, grid: float) -> float:
    import math
    return round(math.ceil(v / grid - 1e-9) * grid, 6)


def _read_stdcell_lef():
    path = _rules.pdk_dir() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise _rules.KitError(f"{path}: kit standard-cell LEF not found") from None
    site = re.search(r"SITE\s+CoreSite.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not site:
        raise _rules.KitError(f"{path}: SITE CoreSite not found")
    # Rail width: the VDD pin RECT of the kit inverter (a full-width bar).
    inv = re.search(r"MACRO\s+sg13g2_inv_1(.*?)END\s+sg13g2_inv_1", text, re.S)
    vdd = re.search(r"PIN\s+VDD.*?RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", inv.group(1), re.S)
    x0, y0, x1, y1 = map(float, vdd.groups())
    return float(site.group(1)), float(site.group(2)), round(y1 - y0, 4)


@dataclass(frozen=True)
class Template:
    r: _rules.Rules
    grid: float            # manufacturing grid
    site_w: float          # CoreSite width
    row_h: float           # CoreSite height
    dh_h: float            # double-height site height
    rail_w: float          # Metal1 rail width (kit's)
    m1_pitch: float        # Metal1 horizontal track pitch (y)
    m2_pitch: float        # Metal2 vertical track pitch (x)
    wire_w: float          # Metal1 wire width: lands a Via1 with its side enclosure
    via_pad_x: float       # half size of a Via1 landing pad on Metal1 (endcap side)
    via_pad_y: float
    tie_half: float        # half height of the tie Activ strip under a rail
    tie_psd_half: float    # half height of the pSD over the substrate tie
    n_bot: float           # bottom of every NMOS Activ
    p_top: float           # top of every PMOS Activ
    well_y: float          # NWell and pSD lower edge
    psd_top: float         # pSD upper edge (leaves pSD.d1 to the kit's NWell tie)
    nwell_top: float       # NWell upper edge (past the VDD rail, merges with the mirrored row)
    edge_act: float        # minimum distance from a cell side to any Activ
    edge_m1: float         # minimum distance from a cell side to Metal1 that is not a rail
    nwell_ext: float       # NWell drawn past the cell sides (NW.c for P+Activ at edge_act)
    psd_ext: float         # pSD drawn past the cell sides (pSD.c for P+Activ at edge_act)
    n_bot_hv: float        # bottom of a thick-oxide NMOS Activ (ThickGateOx TGO.a inside, TGO.b to the tie strip)
    hv_well_edge: float    # a 3.3 V NWell keeps this far from the cell sides (NW.b1 + nwell_ext)
    vddh_w: float          # width of the VDDH Metal2 stripe (the kit's rail width)

    @property
    def n_top_max(self):
        return round(self.well_y - self.r.NW_d, 6)

    @property
    def p_bot_min(self):
        return round(max(self.well_y + self.r.NW_c, self.well_y + self.r.pSD_i), 6)

    def slot_half_pitch(self, gate_l: float) -> float:
        """Distance from a diffusion contact centre to the next gate centre."""
        return _up(self.r.Cnt_a / 2 + self.r.Cnt_f + gate_l / 2, self.grid)

    def m2_tracks_x(self, width: float):
        k = 1
        while k * self.m2_pitch < width - 1e-9:
            yield round(k * self.m2_pitch, 6)
            k += 1

    def m1_tracks_y(self, height: float):
        j = 1
        while j * self.m1_pitch < height - 1e-9:
            yield round(j * self.m1_pitch, 6)
            j += 1


# Free choice: the NWell/pSD edge.  Any value with NMOS Activ NW.d below and
# PMOS Activ NW.c / pSD.i above works; 1.75 is the kit's own edge, so a PALET
# NWell meets a kit NWell without a step (tests/test_template.py checks it).
WELL_EDGE = 1.75


@functools.lru_cache(maxsize=None)
def _build(key) -> Template:
    r = _rules.load()
    site_w, row_h, rail_w = _read_stdcell_lef()
    grid = r.grid
    tie_half = r.Cnt_a / 2 + r.Cnt_c                      # contact + Activ enclosure
    tie_psd_half = tie_half + r.pSD_c1                    # pSD over a substrate tie
    n_bot = _up(tie_psd_half + max(r.pSD_d, r.pSD_j), grid)  # pSD.d/pSD.j from the tie pSD
    ntie_bot = row_h - tie_half                           # kit NWell tie Activ edge
    psd_top = round(ntie_bot - r.pSD_d1, 6)              # pSD.d1 to the NWell tie
    p_top = _snap(min(row_h - n_bot, ntie_bot - r.Act_b, psd_top - r.pSD_i), grid)
    edge_act = _up(r.Act_b / 2, grid)
    wire_w = round(max(r.M1_a, r.V1_a + 2 * r.V1_c), 6)
    return Template(
        r=r, grid=grid, site_w=site_w, row_h=row_h, dh_h=round(2 * row_h, 6), rail_w=rail_w,
        m1_pitch=r.pitches["Metal1"].pitch, m2_pitch=r.pitches["Metal2"].pitch,
        wire_w=wire_w,
        via_pad_x=round(r.V1_a / 2 + r.V1_c1, 6), via_pad_y=round(r.V1_a / 2 + r.V1_c, 6),
        tie_half=round(tie_half, 6), tie_psd_half=round(tie_psd_half, 6),
        n_bot=n_bot, p_top=p_top, well_y=WELL_EDGE,
        psd_top=psd_top,
        nwell_top=round(row_h + tie_half + r.NW_e, 6),    # NW.e around the NWell tie
        edge_act=edge_act,
        edge_m1=_up(r.M1_b / 2, grid),
        nwell_ext=_up(max(r.NW_c - edge_act, r.NW_e), grid),   # P+ Activ at the side; a tie strip at the side
        psd_ext=_up(r.pSD_c - edge_act, grid),
        n_bot_hv=_up(max(tie_half + r.TGO_b, r.TGO_e / 2) + max(r.TGO_a, r.TGO_c), grid),
        hv_well_edge=_up(_up(max(r.NW_c - edge_act, r.NW_e), grid) + r.NW_b1, grid),
        vddh_w=rail_w,
    )


def load() -> Template:
    return _build((str(_rules.tech_json_path()), str(_rules.tech_lef_path())))


# ---------------------------------------------------------------- docs/template.md

def markdown() -> str:
    """docs/template.md, generated from the values above so it cannot drift."""
    t = load()
    r = t.r
    lu = min(r.LU_a, r.LU_b)
    tap_pitch_sites = int((2 * lu - 2 * t.site_w) // t.site_w)
    rows = [
        ("site (CoreSite)", f"{t.site_w} x {t.row_h}", "SITE CoreSite in the kit's sg13g2_stdcell.lef"),
        ("double-height site (PaletDoubleSite)", f"{t.site_w} x {t.dh_h}", "2 x CoreSite height; VSS, VDD, VSS rails"),
        ("rail width (Metal1, centred on y=0 / 3.78 / 7.56)", t.rail_w, "VDD pin of sg13g2_inv_1 in the kit LEF"),
        ("Metal1 pin tracks (y)", f"j * {t.m1_pitch}", "tech LEF Metal1 PITCH/OFFSET (HORIZONTAL)"),
        ("Metal2 pin tracks (x)", f"k * {t.m2_pitch}", "tech LEF Metal2 PITCH/OFFSET (VERTICAL)"),
        ("Metal1 wire width", t.wire_w, f"max(M1.a {r.M1_a}, V1.a {r.V1_a} + 2 V1.c {r.V1_c})"),
        ("Via1 landing on a pin", f"{2 * t.via_pad_x} x {2 * t.via_pad_y}", "V1.a + 2 V1.c1 by V1.a + 2 V1.c"),
        ("NMOS Activ bottom", t.n_bot, f"tie pSD ({t.tie_psd_half}) + max(pSD.d {r.pSD_d}, pSD.j {r.pSD_j})"),
        ("PMOS Activ top", t.p_top, f"min(kit NWell tie - Act.b {r.Act_b}, pSD top - pSD.i {r.pSD_i})"),
        ("NWell / pSD lower edge", t.well_y, f"the kit's own edge; NMOS below by NW.d {r.NW_d}, PMOS above by NW.c {r.NW_c} / pSD.i {r.pSD_i}"),
        ("pSD upper edge", t.psd_top, f"kit NWell tie Activ ({round(t.row_h - t.tie_half, 3)}) - pSD.d1 {r.pSD_d1}"),
        ("NWell upper edge", t.nwell_top, f"row height + tie half height {t.tie_half} + NW.e {r.NW_e}"),
        ("NWell past the cell sides", t.nwell_ext, f"max(NW.c {r.NW_c} - Activ edge distance {t.edge_act}, NW.e {r.NW_e} around a tie strip at the side)"),
        ("pSD past the cell sides", t.psd_ext, f"pSD.c {r.pSD_c} - Activ edge distance {t.edge_act}"),
        ("Activ from a cell side", t.edge_act, f"Act.b {r.Act_b} / 2"),
        ("Metal1 (not rails) from a cell side", t.edge_m1, f"M1.b {r.M1_b} / 2"),
        ("Metal2 from any cell edge", _up(r.Mn_b / 2, t.grid), f"M2.b {r.Mn_b} / 2"),
        ("max NMOS / PMOS width (1.2 V rows)", f"{round(t.n_top_max - t.n_bot, 3)} / {round(t.p_top - t.p_bot_min, 3)}", "between the rails' ties and the well edge"),
        ("contact-to-gate slot pitch (L = 0.13)", t.slot_half_pitch(0.13), f"Cnt.a/2 + Cnt.f {r.Cnt_f} + L/2"),
        ("thick-oxide NMOS Activ bottom", t.n_bot_hv, f"max(tie {t.tie_half} + TGO.b {r.TGO_b}, TGO.e {r.TGO_e} / 2: cells mirrored bottom to bottom) + max(TGO.a {r.TGO_a}, TGO.c {r.TGO_c})"),
        ("3.3 V NWell from the cell sides", t.hv_well_edge, f"NW.b1 {r.NW_b1} + the 1.2 V NWell overhang {t.nwell_ext}"),
        ("3.3 V NWell around PMOS / VDDH ties", r.NW_c1, "NW.c1 / NW.e1"),
        ("ThickGateOx around Activ / gates", f"{r.TGO_a} / {r.TGO_c}", "TGO.a / TGO.c"),
        ("VDDH stripe", f"Metal2, {t.vddh_w} wide, vertical, {_up(r.Mn_b / 2, t.grid)} inside top and bottom", "one per double-height cell, on a Metal2 track"),
        ("tap cell pitch", f"every {tap_pitch_sites} sites ({round(tap_pitch_sites * t.site_w, 2)} um) or closer",
         f"2 x min(LU.a {r.LU_a}, LU.b {r.LU_b}) less a tap width: every Activ is within {lu} um of a tie"),
    ]
    out = ["# PALET row template", "",
           "Generated by `python -m palet.template` from the kit's files (tests compare it with this file).",
           "Every value is read or derived at run time; the right column names the rule or file.", "",
           "| item | value (um) | from |", "|---|---|---|"]
    out += [f"| {a} | {b} | {c} |" for a, b, c in rows]
    out += ["", "## Pin tracks for the project's OpenROAD runs", "",
            "```", f"make_tracks Metal1 -x_offset 0 -x_pitch {t.m2_pitch} -y_offset 0 -y_pitch {t.m1_pitch}",
            f"make_tracks Metal2 -x_offset 0 -x_pitch {t.m2_pitch} -y_offset 0 -y_pitch {t.m1_pitch}", "```", "",
            "The LEF checker (`palet/lef.py`) uses the same grid: x = k * Metal2 pitch, y = j * Metal1 pitch.", "",
            "## Rules of the template", "",
            "- Logic cells are tapless; `palet_tap` carries the substrate tie under VSS and the NWell tie under VDD.",
            "  Every tapless cell is signed off between two taps, never alone.",
            "- Every cell draws NWell and pSD bands at the same heights, full width (past its sides by the values above),",
            "  so that any two cells abut, mirrored or not, and next to kit cells, whose wells have the same edge.",
            "- Double-height cells: VSS on both outer rails, VDD in the middle. The 1.2 V part continues the rows' VDD",
            "  NWell band from the left edge; the 3.3 V part has its own NWell island on VDDH with its own NWell tie,",
            "  NW.b1 from every 1.2 V well and from both cell sides, and one ThickGateOx kept TGO.b from the rails' ties.",
            "- A double-height cell with a 1.2 V block is placed with a tap (or a stack of two taps) directly on its",
            "  left: its 1.2 V NWell joins the rows' band only there (the 3.3 V part cuts it off on the right).",
            "- DigiBnd is not used: every thick-oxide rule applies at its full (non-digital) value.", ""]
    return "\n".join(out)


if __name__ == "__main__":
    print(markdown(), end="")
