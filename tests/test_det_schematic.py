"""Dual-edge flip-flop schematics vs. their behavioural model.

* the Fig. 14 pattern covers every run type (1-3 toggles of one signal while
  the other holds, from each level, with the other signal at each level);
* views/palet_det.v and palet.charz.reference_q agree on that pattern
  (needs iverilog; skipped otherwise);
* each of the six schematics, at tt and ss, follows the model on both clock
  edges over the whole pattern (slow: one ngspice transient each);
* a damaged schematic (D and CLK swapped) failing the same comparison, and the
  other planted DET faults, are in tests/test_11_det_faults.py.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from palet.charz import (COVERAGE, Dut, cell_spice, coverage, fig14_events, functional,
                         reference_q)

REPO = Path(__file__).resolve().parent.parent
CELLS = ["palet_fstspcdet_1", "palet_fstspcdet_2", "palet_sdet_1", "palet_sdet_2",
         "palet_tspcsdet_1", "palet_tspcsdet_2"]


def test_pattern_covers_fig14():
    ev = fig14_events()
    assert coverage(ev) >= COVERAGE, COVERAGE - coverage(ev)
    ref = reference_q(ev, det=True)
    # both clock edges capture, and Q both rises and falls on each edge type
    assert {0, 1} <= set(r for r in ref if r is not None)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")
@pytest.mark.parametrize("cell", CELLS)
def test_verilog_model_matches_reference(cell, tmp_path):
    ev = fig14_events()
    ref = reference_q(ev, det=True)
    lines = ["`timescale 1ns/1ps", "module tb; reg D = 0, CLK = 0; wire Q;",
             f"{cell} dut(.D(D), .CLK(CLK), .Q(Q));", "initial begin"]
    for e in ev:
        lines.append(f"  #10 {'CLK = ~CLK' if e == 'C' else 'D = ~D'}; #5 $display(\"%b\", Q);")
    lines += ["  $finish;", "end", "endmodule"]
    tb = tmp_path / "tb.v"
    tb.write_text("\n".join(lines) + "\n")
    exe = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-o", str(exe), str(tb), str(REPO / "views" / "palet_det.v")],
                   check=True)
    out = subprocess.run(["vvp", "-n", str(exe)], check=True, capture_output=True,
                         text=True).stdout
    got = [ln.strip() for ln in out.splitlines() if re.fullmatch(r"[01xz]", ln.strip())]
    assert len(got) == len(ref)
    for i, (g, r) in enumerate(zip(got, ref)):
        if r is not None:
            assert g == str(r), f"event {i}: verilog {g}, reference {r}"


@pytest.mark.slow
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", CELLS)
def test_schematic_matches_model(cell, corner, tmp_path):
    dut = Dut(cell_spice(cell, tmp_path / f"{cell}.spice"), cell, edges="both")
    r = functional(dut, corner)
    assert r["n_checked"] >= 40
    assert r["ok"], f"{cell} at {corner}: {r['mismatches'][:5]}"

