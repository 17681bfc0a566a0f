# PALET

A cell library and tiled capture macro for the open IHP SG13G2 130 nm kit:
1.2 V dual-edge-triggered capture registers handed to 3.3 V through level
shifters and isolation cells. Every layout is generated from a text stick
diagram; every cell is signed off with the kit's own KLayout DRC and LVS.

On a fresh machine (IHP SG13G2 0.3.0 under `$PDK_ROOT`, `$PYTHON_EXE` = a Python with klayout for the kit's scripts):

    make setup && make      # make the venv, build every cell (GDS, netlists), write and check views/palet.lef
    make test               # rebuild from source, kit DRC/LVS/abutment per cell, damage tests, view checks

`.ci/run` runs exactly these two. Measured on clean clones of main (430 tests, every check on any core count):
2410 s and 2682 s on 2 cores (`taskset -c 0,1`; the second beside another CI run), 1473 s on 6 cores,
1075 s on 8 cores.
The tests that draw a random arc, report row or setup/hold case to re-simulate seed their choice with the
commit under test (`palet.run_seed()`), so each landing checks other points; `PALET_SEED=<commit> make test`
repeats a run's choices.

## Layout of the repository

| path | what |
|---|---|
| `palet/rules.py` | rule values and layer numbers read at run time from the kit (`sg13g2_tech_mod.json`, tech LEF, `sg13g2.lyp`) |
| `palet/template.py` | the row template derived from those rules (docs/template.md) |
| `palet/sticks.py` | the stick compiler (docs/sticks.md) |
| `palet/netlist.py` | Hdl21 schematic -> CDL (M cards, for LVS) and SPICE (for ngspice) |
| `palet/signoff.py` | the kit's run_drc.py / run_lvs.py, results read from the .lyrdb / .lvsdb |
| `palet/harness.py` | builds cells, contexts (cell between taps), abutment arrays; runs sign-off in parallel with progress |
| `palet/lef.py` | LEF writer (from the GDS) and the LEF pin-access checker |
| `palet/charz/` | ngspice benches for the DET flops (functional, clock-to-Q, setup/hold, power, leakage) |
| `palet/hvbench.py` | ngspice benches for the 3.3 V cells |
| `palet/liberty.py`, `palet/hvliberty.py` | Liberty writers (1.2 V cells; 3.3 V multi-supply cells) and the Liberty comparison |
| `palet/detreport.py`, `palet/shifters_report.py` | reports/det_flops.md, reports/shifters.md |
| `palet/tiler.py`, `palet/bank_sim.py` | the 16x8 capture bank and its extracted transient |
| `palet/block.py`, `flow/` | OpenROAD block flow with PALET's tap columns and rail check |
| `palet/xor.py`, `palet/pictures.py`, `palet/datasheet.py` | kit XOR, cell pictures, docs/cells.md |
| `cells/<cell>/` | one stick file and one hand-written Hdl21 schematic per cell |
| `views/` | committed views: `palet.lef`, Verilog models |
| `tests/` | pytest, numbered from rules and compiler up to sign-off; `tests/cases/` holds the project's own test inputs |

## Make targets

`make setup`, `make` (= build + views), `make signoff` (DRC/LVS/abutment of every cell, `nproc` in parallel),
`make test`, `make test-fast` (no kit tools), `make check-views`, `make bench`, `make clean`.

## Environment notes

- Python 3.11 venv `.venv` with pinned hdl21 7.0.0, ihp-hdl21 7.0.0, klayout 0.30.8 (the version of the
  system KLayout), numpy, pytest (`requirements.txt`). Every named package is served; nothing was replaced.
- `PDK=ihp-sg13g2` is exported by the Makefile (the machine's default `PDK=sky130A` breaks the kit's ngspice `.spiceinit`).
- Cells without devices (tap, fill) have no circuit for the kit LVS to compare; their LVS step is a
  connectivity check instead (exactly two Metal1 nets, VDD and VSS, not shorted).

## Cells

Every cell below is built from its stick file and passes, in `make test`: the kit DRC (full deck, between taps),
LVS against its hand-written Hdl21 schematic, the abutment arrays (double-height cells also stacked on each other),
its post-extraction (Magic RC) bench at tt and ss, the kit XOR (no cell equals a kit cell), and routing in the
OpenROAD block `flow/designs/palet_allcells.v`, which uses every cell. The summary printed at the end of
`make test` (also `build/ci_summary.txt`) has one line per cell and the count of damaged copies caught.
`docs/cells.md` is the generated datasheet (sizes, pins, typical delay and energy, proofs).

| cell | function | size (sites x rows) |
|---|---|---|
| palet_inv_1 / _2 | Y = !A | 3 / 4 |
| palet_buf_1 / _2 | Y = A | 5 / 6 |
| palet_tinv_1 | tri-state inverter (bank read lines) | 5 |
| palet_tiehi / palet_tielo | constant 1 / 0 through a transistor | 4 |
| palet_tap | substrate tie (VSS) and NWell tie (VDD); logic cells are tapless | 2 |
| palet_fill_1 / _2 / _4 | filler | 1 / 2 / 4 |
| palet_decap_4 | long-channel decoupling capacitor | 4 |
| palet_fstspcdet_1 / _2 | the reference paper's fully static single-phase DET flop (CDP = NOR(CLK, DP), CDN = NAND(DN, CLK), static output mux) | 29 / 33 |
| palet_sdet_1 / _2 | transmission-gate static DET flop | 20 / 21 |
| palet_tspcsdet_1 / _2 | TSPC static DET flop | 32 / 32 |
| palet_lsup_1 / _4 | up-shifter 1.2 V -> 3.3 V (double height) | 26 / 33 x 2 |
| palet_lsupen_1 | enable up-shifter, X = A & EN | 27 x 2 |
| palet_lsdn_1 | down-shifter 3.3 V -> 1.2 V, thick-oxide input stage on VDD | 15 x 2 |
| palet_isolo_1 / palet_isohi_1 | clamp-low / clamp-high isolation on VDDH (double height) | 19 / 23 x 2 |
| palet_dhtap, palet_dhfill_1 / _4, palet_vddhtie | tap, fillers and the 3.3 V NWell tie for double-height slots | 2, 1 / 4, 12 x 2 |

Views (committed, regenerated by `make views`, `make lib`, `make hvlib` and compared with fresh ones in `make test`):
`views/palet.lef` (all cells, SITEs CoreSite and PaletDoubleSite; VDDH is a Metal2 pin; a pin is all metal of its
net in the cell, Metal2 included), `views/palet_{typ_1p20V_27C,slow_1p08V_125C,fast_1p32V_m40C}.lib` (1.2 V cells;
DET flops have rising_edge/falling_edge arcs and setup/hold per edge, and are dont_use),
`palet_tinv_1` has a data arc and a three-state enable arc (no disable arc: with a capacitive load alone it has no delay),
`views/palet_hv_*.lib` (3.3 V cells: pg_pin VDD/VDDH/VSS, level-shifter and isolation attributes),
`views/palet_det.v`, `views/palet_hv.v` (Verilog models), `views/palet_bank.lef`, `views/palet_bank.v` (the bank).
Liberty comparison: numbers equal within 1 % relative or 1e-5 absolute (`palet.liberty.compare_liberty`), because
ngspice's time-step control moves the fourth digit; groups, attributes and strings exactly.
Extracted netlists list their parasitics in a sorted order (Magic's order changes from run to run, and
ngspice's results follow it). In `make test` the 1.2 V Liberty regeneration, the longest job, starts when
pytest has collected its test. It runs in the background on netlists taken first (tests/liberty_regen.py).
Every cell is regenerated at all three corners on any core count. A flop's setup/hold value is the first
passing point of a 1 ps grid (`palet.charz.nldm.constraint`: bisection over decks of one fixed instance
pair, so pass/fail at a point does not depend on the search); `make lib` searches from scratch, the CI
regeneration first simulates the two grid points of the committed value and runs the bisection only when
they do not bracket it, which gives the same number in 2 decks instead of about 13
(`tests/test_06_liberty.py::test_moved_setup_hold_seed_is_not_confirmed` moves a committed value by 3 ps
and requires the search to return the true one).

Reports: `reports/det_flops.md` (`make det-report`: the six DET flops and the kit's sg13g2_dfrbp_1, extracted from the kit GDS at
run time, Fig. 14 check, clock-to-Q, setup/hold, power at 10/25/50 % activity with the paper's driver subtraction, PDP,
energy per bit at equal data rate, leakage at tt and ss, the paper's Table 1 as context; about 207 CPU-minutes, `J=N`
ngspice at once) and `reports/shifters.md` (`make shifters-report`: swing, delay, static current, lowest VDD, isolation hold at tt and ss after extraction; CI re-simulates one row per cell); `make reports` does both.

In `make test` nothing is skipped: a test skipped for a missing tool or file counts as failed (tests/conftest.py).

## More make targets

`make pex` (Magic RC extraction of every cell), `make block` (OpenROAD: place, route, rail check, merged-GDS
DRC/LVS of flow/designs/palet_allcells.v and palet_bank.v, then OpenSTA on the routed netlist with its OpenRCX SPEF at tt and ss, both clock
edges; `make sta` alone; docs/bank.md), `make bank` (tiles the 16x8 capture bank of palet_fstspcdet_1 flops with a palet_lsupen_1 column and OE isolation, and proves it in
tests/test_08_bank.py: kit DRC/LVS of the bank and of a 4x2 slice, the extracted slice at tt and ss against views/palet_bank.v
(Icarus), the bank's hand netlist routed by OpenROAD with 0 DRT violations, rail check and merged-GDS DRC/LVS; 218.88 x 60.48 um,
103.4 um2 per stored bit; docs/bank.md),
`make xor` (no PALET cell equals a kit cell: XOR of Activ/GatPoly/Metal1, 8 orientations),
`make pictures` (build/pictures/<cell>.png with the kit's layer colours, and the bank's if tiled),
`make docs` (docs/cells.md, the generated datasheet; a test requires it to be current),
`make flow-example` (below).

The kit check (tools/check_kit.sh, run by `make setup`) compares the kit files PALET reads with
the sha256 sums of IHP SG13G2 0.3.0 in tools/kit-ihp-sg13g2-0.3.0.sha256: the kit itself carries
no version string. tools/check_tools.sh names a missing tool and what to do.

## Using PALET in OpenROAD-flow-scripts (platform ihp-sg13g2)

`make flow-example` routes examples/orfs/ (PALET dual-edge flops, inverters, buffers and kit
cells) into build/orfs/ and runs the kit DRC on the merged GDS (about 4 minutes; needs $FLOW_HOME).
To use PALET cells in your own design, run `make` here, then add to your config.mk:

    export PALET_ROOT = <this checkout>
    export ADDITIONAL_LEFS      += $(PALET_ROOT)/views/palet.lef
    export ADDITIONAL_TYP_LIBS  += $(PALET_ROOT)/views/palet_typ_1p20V_27C.lib
    export ADDITIONAL_SLOW_LIBS += $(PALET_ROOT)/views/palet_slow_1p08V_125C.lib
    export ADDITIONAL_FAST_LIBS += $(PALET_ROOT)/views/palet_fast_1p32V_m40C.lib
    export ADDITIONAL_GDS       += $(wildcard $(PALET_ROOT)/build/gds/palet_*.gds)
    export TAPCELL_TCL           = $(PALET_ROOT)/examples/orfs/tapcell.tcl   # PALET logic cells are tapless
    export PALET_TAP_PITCH_SITES = 81
    # export ADDITIONAL_SITES = PaletDoubleSite   # only for the double-height 3.3 V cells

The dual-edge flops are dont_use for synthesis: instantiate them by hand (SYNTH_NETLIST_FILES for
a hand netlist). To keep hand-placed PALET buffers, mark them dont_touch in a PRE_FLOORPLAN_TCL
(examples/orfs/keep.tcl), but not the flops: clock tree synthesis reconnects their CLK pins.
The platform's TopMetal power ring needs a die of about 120 um or more (the example uses 130 um).
