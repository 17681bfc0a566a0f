"""Schematic-level checks of the PALET 3.3 V cells (level shifters, isolation).

Simulations use palet.hvbench (ngspice, kit models mos_tt 27 C / mos_ss 125 C).
Every bench runs on the SPICE written from the cell's Hdl21 schematic; the same
bench functions take an extracted netlist later.
"""
import itertools
import shutil
import subprocess
import warnings
from decimal import Decimal

import pytest

from palet import hvbench as hb

HV_CELLS = ["palet_lsup_1", "palet_lsup_4", "palet_lsupen_1", "palet_lsdn_1",
            "palet_isolo_1", "palet_isohi_1"]
PORTS = {
    "palet_lsup_1": {"A", "X", "VDD", "VDDH", "VSS"},
    "palet_lsup_4": {"A", "X", "VDD", "VDDH", "VSS"},
    "palet_lsupen_1": {"A", "EN", "X", "VDD", "VDDH", "VSS"},
    "palet_lsdn_1": {"A", "X", "VDD", "VSS"},
    # VDD: the double-height template's middle rail, a port with no device on it
    "palet_isolo_1": {"A", "EN", "X", "VDD", "VDDH", "VSS"},
    "palet_isohi_1": {"A", "EN", "X", "VDD", "VDDH", "VSS"},
}
# (lv devices, hv devices), one instance per finger
COUNTS = {
    "palet_lsup_1": (2, 8),
    "palet_lsup_4": (2, 16),
    "palet_lsupen_1": (6, 8),
    "palet_lsdn_1": (2, 2),
    "palet_isolo_1": (0, 6),
    "palet_isohi_1": (0, 8),
}
LV_W = {Decimal(w) for w in ("0.42", "0.64", "0.74", "1.12")}
HV_W = {Decimal(w) for w in ("0.5", "0.75", "1.0", "1.5", "2.0")}
# Deliberate, documented departures from the preferred width sets.
WIDTH_EXCEPTIONS = {
    # pull-down fingers narrowed from 2.0u to 1.6u to fit the double-height
    # layout (committed with the DRC/LVS-clean layout in 11ab523); palet_lsup_4
    # and palet_lsupen_1 use the same latch layout
    (c, n): Decimal("1.6") for c in ("palet_lsup_1", "palet_lsup_4", "palet_lsupen_1")
    for n in ("MN1a", "MN1b", "MN2a", "MN2b")
}

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None,
                                   reason="ngspice not installed")


@pytest.fixture(scope="session")
def spice(tmp_path_factory):
    d = tmp_path_factory.mktemp("hvnet")
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        return {c: hb.write_cell_spice(c, d / f"{c}.spice") for c in HV_CELLS}


# ----------------------------------------------------------------- structure
def _devices(cell):
    import hdl21 as h

    m = hb.load_cell(cell)
    out = []
    for name, inst in m.instances.items():
        assert isinstance(inst.of, h.ExternalModuleCall), f"{cell}.{name} is not a kit device"
        ext = inst.of.module
        p = inst.of.params
        w = Decimal(str(p.w.number)) * Decimal(10) ** (p.w.prefix.value + 6)
        l = Decimal(str(p.l.number)) * Decimal(10) ** (p.l.prefix.value + 6)
        out.append((name, ext.name, w.normalize(), l.normalize(), inst))
    return m, out


@pytest.mark.parametrize("cell", HV_CELLS)
def test_ports_devices_sizes(cell):
    m, devs = _devices(cell)
    assert set(m.ports) == PORTS[cell]
    lv = [d for d in devs if d[1].startswith("sg13_lv_")]
    hv = [d for d in devs if d[1].startswith("sg13_hv_")]
    assert len(lv) + len(hv) == len(devs), "only sg13_lv_* / sg13_hv_* devices"
    assert (len(lv), len(hv)) == COUNTS[cell]
    for name, model, w, l, _ in lv:
        assert l == Decimal("0.13"), (name, l)
        assert w in LV_W, (name, w)
    for name, model, w, l, _ in hv:
        assert l == Decimal("0.45"), (name, l)
        assert w in HV_W or WIDTH_EXCEPTIONS.get((cell, name)) == w, (name, w)


@pytest.mark.parametrize("cell", HV_CELLS)
def test_domains(cell):
    """Devices touching VDDH are thick-oxide; cells with VDDH-only ports have
    no VDD; lv devices never connect to VDDH."""
    m, devs = _devices(cell)
    for name, model, w, l, inst in devs:
        nets = {getattr(s, "name", None) for s in inst.conns.values()}
        if "VDDH" in nets:
            assert model.startswith("sg13_hv_"), f"{name} on VDDH must be hv"
    if cell in ("palet_isolo_1", "palet_isohi_1"):
        # the clamp must not depend on VDD: no device touches it (it is only the rail)
        for name, model, w, l, inst in devs:
            nets = {getattr(s, "name", None) for s in inst.conns.values()}
            assert "VDD" not in nets, f"{name} of {cell} is connected to VDD"


# ----------------------------------------------------------------- up-shifters
@needs_ngspice
@pytest.mark.slow
@pytest.mark.parametrize("cell", ["palet_lsup_1", "palet_lsup_4"])
def test_up_shifter_all_corners(spice, cell):
    """tt/ss x VDDH 3.0/3.3/3.6 x VDD 1.08/1.2/1.32: X within 5 % of VDDH and
    ground, both edges measured, static current leakage-only in both states."""
    res = hb.up_sweep(spice[cell], cell)
    bad = [(r["corner"], r["vddh"], r["vdd"], r["vx_lo"], r["vx_hi"],
            r["tplh"], r["tphl"]) for r in res if not r["ok"]]
    assert not bad, bad


@needs_ngspice
@pytest.mark.slow
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_up_shifter_min_vdd(spice, corner):
    """Lowest switching VDD (VDDH 3.6 V, the hardest) must be below the
    lowest specified VDD (1.08 V).  Measured: 0.88 V tt and ss (1.6u pull-downs;
    0.84 V with 2.0u)."""
    v = hb.min_vdd_up(spice["palet_lsup_1"], "palet_lsup_1", corner, vddh=3.6)
    assert v is not None and v < 1.08, v


@needs_ngspice
@pytest.mark.slow
def test_lsup_4_drive():
    """The delay added per fF of load of palet_lsup_4 is at most 0.4x that of
    palet_lsup_1 (4x drive, allowing for slope effects)."""
    sp = {}
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        import tempfile
        from pathlib import Path
        d = Path(tempfile.mkdtemp())
        for c in ("palet_lsup_1", "palet_lsup_4"):
            sp[c] = hb.write_cell_spice(c, d / f"{c}.spice")
    slope = {}
    for c in sp:
        r10 = hb.up_shifter(sp[c], c, "tt", 1.2, 3.3, load=10e-15)
        r90 = hb.up_shifter(sp[c], c, "tt", 1.2, 3.3, load=90e-15)
        slope[c] = [(r90[k] - r10[k]) / 80e-15 for k in ("tplh", "tphl")]
    for k in range(2):
        assert slope["palet_lsup_4"][k] <= 0.4 * slope["palet_lsup_1"][k], slope


@needs_ngspice
@pytest.mark.slow
def test_lsupen_enable_and_vdd_float(spice):
    """EN=1: X follows A.  EN=0: X=0 while A toggles.  EN low before VDD is
    disconnected: X stays 0 with VDD floating (1 GOhm) and decaying (1 MOhm)."""
    jobs = [dict(spice_file=spice["palet_lsupen_1"], corner=c, vdd=v, vddh=vh,
                 r_vdd=rv)
            for c, vh, v, rv in itertools.product(("tt", "ss"), (3.0, 3.6),
                                                  (1.08, 1.32), (1e9, 1e6))]
    res = hb._pmap(hb.lsupen, jobs)
    bad = [r for r in res if not r["ok"]]
    assert not bad, bad


@needs_ngspice
@pytest.mark.slow
def test_lsupen_shifts_with_en_high(spice):
    res = hb.up_sweep(spice["palet_lsupen_1"], "palet_lsupen_1")
    bad = [(r["corner"], r["vddh"], r["vdd"]) for r in res if not r["ok"]]
    assert not bad, bad


# ----------------------------------------------------------------- down-shifter
@needs_ngspice
@pytest.mark.slow
def test_down_shifter_all_corners(spice):
    res = hb.down_sweep(spice["palet_lsdn_1"], "palet_lsdn_1")
    bad = [(r["corner"], r["vddh"], r["vdd"], r["vx_lo"], r["vx_hi"])
           for r in res if not r["ok"]]
    assert not bad, bad


# ----------------------------------------------------------------- isolation
@needs_ngspice
@pytest.mark.slow
@pytest.mark.parametrize("cell", ["palet_isolo_1", "palet_isohi_1"])
def test_iso_truth_table(spice, cell):
    jobs = [dict(spice_file=spice[cell], cell=cell, corner=c, vddh=vh)
            for c, vh in itertools.product(("tt", "ss"), hb.VDDH_SET)]
    res = hb._pmap(hb.iso_truth, jobs)
    bad = [(r["corner"], r["vddh"], r["x"], r["i_vddh_max"]) for r in res if not r["ok"]]
    assert not bad, bad


@needs_ngspice
@pytest.mark.slow
@pytest.mark.parametrize("cell", ["palet_isolo_1", "palet_isohi_1"])
def test_iso_hold(spice, cell):
    """EN low: clamp value held (5 %) while VDD floats (1 GOhm) or decays
    (1 MOhm) behind an up-shifter, while A toggles, and while A floats."""
    cases = [("vdd_float", 1e9), ("vdd_float", 1e6), ("a_toggle", 1e9),
             ("a_float", 1e9)]
    jobs = [dict(spice_file=spice[cell], cell=cell, up_spice=spice["palet_lsup_1"],
                 corner=c, vddh=vh, mode=m, r_vdd=rv)
            for c, vh, (m, rv) in itertools.product(("tt", "ss"), (3.0, 3.6), cases)]
    res = hb._pmap(hb.iso_hold, jobs)
    bad = [(r["mode"], r["r_vdd"], r["corner"], r["vddh"], r["x_min"], r["x_max"])
           for r in res if not r["ok"]]
    assert not bad, bad


# ----------------------------------------------------------------- damaged
def _damaged_spice(tmp_path, mutate):
    m = hb.load_cell("palet_lsup_1")  # fresh import, the original is untouched
    mutate(m)
    p = tmp_path / "palet_lsup_1.spice"
    hb._write_spice_private(m, p)
    return p


@needs_ngspice
@pytest.mark.damage
def test_damaged_cross_coupling_fails(tmp_path):
    """Cross-coupled gates swapped (each pmos diode-connected): the bench must
    reject it (it still toggles, but draws ~100 uA static from VDDH)."""
    def swap(m):
        m.MP1.connect("g", m.N1)
        m.MP2.connect("g", m.N2)
    p = _damaged_spice(tmp_path, swap)
    r = hb.up_shifter(p, "palet_lsup_1", "tt", 1.2, 3.3)
    assert not r["ok"], r
    good = hb.up_shifter(hb.write_cell_spice("palet_lsup_1", tmp_path / "good.spice"),
                         "palet_lsup_1", "tt", 1.2, 3.3)
    assert good["ok"], good


@needs_ngspice
@pytest.mark.damage
def test_damaged_input_polarity_fails(tmp_path):
    """Pull-down gates swapped (A <-> AB): X = !A, swing check fails."""
    def swap(m):
        for i in (m.MN1a, m.MN1b):
            i.connect("g", m.AB)
        for i in (m.MN2a, m.MN2b):
            i.connect("g", m.A)
    p = _damaged_spice(tmp_path, swap)
    r = hb.up_shifter(p, "palet_lsup_1", "tt", 1.2, 3.3)
    assert not r["ok"], r


def test_run_deck_detects_failed_meas(tmp_path):
    """ngspice exits 0 on a failed .meas: run_deck must report None."""
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice not installed")
    deck = """* failed meas
V1 a 0 1
R1 a 0 1k
.tran 1n 10n
.meas tran tcross WHEN v(a)=5
.meas tran vavg AVG v(a) FROM=1n TO=9n
.end
"""
    r = hb.run_deck(deck, ["tcross", "vavg"])
    assert r["tcross"] is None
    assert abs(r["vavg"] - 1.0) < 1e-6


# ----------------------------------------------------------------- Verilog
@pytest.mark.skipif(shutil.which("iverilog") is None, reason="no iverilog")
def test_verilog_models(tmp_path):
    tb = tmp_path / "tb.v"
    tb.write_text("""
module tb;
  reg a, en; wire x1, x4, xe, xd, xl, xh;
  palet_lsup_1 u1(.A(a), .X(x1));
  palet_lsup_4 u4(.A(a), .X(x4));
  palet_lsupen_1 ue(.A(a), .EN(en), .X(xe));
  palet_lsdn_1 ud(.A(a), .X(xd));
  palet_isolo_1 ul(.A(a), .EN(en), .X(xl));
  palet_isohi_1 uh(.A(a), .EN(en), .X(xh));
  integer i, err; initial begin
    err = 0;
    for (i = 0; i < 4; i = i + 1) begin
      {a, en} = i; #1;
      if (x1 !== a || x4 !== a || xd !== a) err = err + 1;
      if (xe !== (a & en) || xl !== (a & en) || xh !== (a | ~en)) err = err + 1;
    end
    a = 1'bx; en = 0; #1;
    if (xl !== 1'b0 || xh !== 1'b1) err = err + 1;
    if (err) $display("FAIL %0d", err); else $display("PASS");
    $finish;
  end
endmodule
""")
    from pathlib import Path
    v = Path(hb.REPO) / "views" / "palet_hv.v"
    out = tmp_path / "sim"
    subprocess.run(["iverilog", "-o", str(out), str(v), str(tb)], check=True)
    r = subprocess.run(["vvp", str(out)], capture_output=True, text=True, check=True)
    assert "PASS" in r.stdout, r.stdout
    subprocess.run(["iverilog", "-DUSE_POWER_PINS", "-o", str(out), str(v)], check=True)
