"""PNG pictures of every built cell (and of the capture bank when it has been tiled),
drawn by KLayout with the kit's layer properties (sg13g2.lyp, read from $PDK_ROOT).

    python -m palet.pictures [--out build/pictures] [--gds-dir build/gds]

writes <out>/<cell>.png for every <gds-dir>/palet_*.gds, and <out>/palet_bank.png when
build/bank/palet_bank.gds exists (`make bank-gds`).  Nothing is committed.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import rules as _rules

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
BANK_GDS = BUILD / "bank" / "palet_bank.gds"
PX_PER_UM = 100          # cells: 100 pixels per micrometre ...
MAX_PX = 4000            # ... capped at this many pixels on the longer side
MIN_PX = 200


def draw(gds: Path, out: Path, lyp: Path | None = None) -> Path:
    """Draw the top cell of `gds` with the kit's layer colours into `out` (PNG)."""
    import klayout.db as db
    import klayout.lay as lay
    gds, lyp = Path(gds), Path(lyp or _rules.lyp_path())
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: no such GDS file")
    if not lyp.is_file():
        raise FileNotFoundError(f"{lyp}: the kit's layer properties file is missing")
    ly = db.Layout()
    ly.read(str(gds))
    tops = ly.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: expected one top cell, found {len(tops)}")
    bb = tops[0].dbbox()
    scale = min(PX_PER_UM, MAX_PX / max(bb.width(), bb.height(), 1e-3))
    w = max(MIN_PX, round(bb.width() * scale) + 40)
    h = max(MIN_PX, round(bb.height() * scale) + 40)
    v = lay.LayoutView()
    v.load_layout(str(gds))
    v.load_layer_props(str(lyp))
    v.max_hier()
    v.zoom_fit()
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".png.tmp")
    v.save_image(str(tmp), w, h)
    tmp.replace(out)          # no half-written picture under the final name
    return out


def draw_all(gds_dir: Path, out_dir: Path, bank: Path | None = BANK_GDS) -> list[Path]:
    files = sorted(Path(gds_dir).glob("palet_*.gds"))
    if not files:
        raise FileNotFoundError(f"{gds_dir}: no palet_*.gds (run `make` first)")
    outs = [draw(f, Path(out_dir) / f"{f.stem}.png") for f in files]
    if bank is not None and Path(bank).is_file():
        outs.append(draw(bank, Path(out_dir) / f"{Path(bank).stem}.png"))
    return outs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(BUILD / "pictures"))
    ap.add_argument("--gds-dir", default=str(BUILD / "gds"))
    a = ap.parse_args(argv)
    outs = draw_all(Path(a.gds_dir), Path(a.out))
    print(f"wrote {len(outs)} pictures to {a.out}"
          + ("" if BANK_GDS.is_file() else f" (no bank: {BANK_GDS} not built, `make bank-gds`)"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
