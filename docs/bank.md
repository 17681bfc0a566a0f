# The capture bank: 16 words x 8 bits of dual-edge flops, 3.3 V outputs

`palet/tiler.py` abuts PALET leaf cells into `palet_bank` and draws its wiring with
klayout.db; nothing in it is routed by a tool and no kit cell is used.

    make bank-gds     # build/bank/palet_bank.gds (+ _flat, _lvs, .cdl, .lef, .struct.v)
    make bank-png     # build/bank/palet_bank.png and palet_bank_corner.png (the pictures of this page)
    make bank-views   # views/palet_bank.lef, flow/designs/palet_bank.v (then commit them)
    make bank         # the proof: pytest -m slow tests/test_08_bank.py
    make bank-sim     # ngspice on the extracted 16 x 8 bank (does not finish here: see "Why a slice")

The picture is made from the layout by `make bank-png` (`palet.tiler.png()`, kit layer
colours): `build/bank/palet_bank.png` (whole bank), `build/bank/palet_bank_corner.png`
(the lower left corner: front cells and bit 0 of words 0 and 1). It is not committed.

## Function

| pin | dir | meaning |
|---|---|---|
| WBL[7:0] | in, Metal2, bottom edge | write bit lines (1.2 V) |
| WE[15:0] | in, Metal3, left edge | word write enables, **one-hot**; the word decoder is outside the bank |
| RE[15:0] | in, Metal3, left edge | word read enables, **one-hot**; decoder outside the bank |
| CLK | in, Metal2, bottom edge | the only clock; reaches every flop through one palet_buf_2 per word, never inverted |
| OE | in, Metal2, bottom edge | output enable (1.2 V): OE = 0 holds every OUT at 0 (isolation) |
| OUT[7:0] | out, Metal3, right edge | OE = 1: the word selected by RE, at VDDH (3.3 V); OE = 0: 0 |
| VDD, VSS, VDDH | power, Metal2 | straps over the first and the last tap column; VDDH one stripe over the shifter column |

On every CLK edge, rising and falling, each word with WE[w] = 1 stores WBL; the other
words keep their value. RBL (internal) = the word selected by RE; OUT = RBL level-shifted
while OE = 1, OUT = 0 while OE = 0. `views/palet_bank.v` is the model (parameters WORDS,
BITS, so the same model serves the simulated slice); `palet.bank_sim.BankModel` is its
Python twin, and the test requires the two to agree on the stimulus.

## Architecture (as drawn)

![bank](../build/bank/palet_bank.png)

* One word per single-height row; odd rows mirrored in Y, so neighbouring rows share a rail.
  16 rows = 60.48 um.
* A row, left to right: `palet_tap` | `palet_inv_1` (WEB = !WE) | `palet_buf_2` (CLK_w) |
  8 x bit, each followed by a `palet_tap` | `palet_lsupen_1` column | `palet_tap`.
  Tap left edges are at most 61 sites apart (limit 81, docs/template.md); no fill is needed
  (every row has the same cells).
* A bit (52 sites, 24.96 um) = `palet_tinv_1` write (A = WBL[b], E = WE[w], Y = D) |
  `palet_tinv_1` hold (A = QB, E = WEB[w], Y = D) | `palet_fstspcdet_1` (D, CLK_w, Q) |
  `palet_inv_1` (A = Q, Y = QB) | `palet_tinv_1` read (A = Q, E = RE[w], Y = RBL[b]) | tap.
  The flop stores !WBL; the read tri-state inverts again, so RBL = the written bit.
  With WE = 0 the hold tri-state drives D = !QB = Q, so every clock edge re-captures the
  stored value (the clock never stops; there is no clock gating).
* The flop is `palet_fstspcdet_1` (the paper's FS-TSPC DET flop, 29 sites = the width of
  sg13g2_dfrbp_1). Its CLK pin (x = 8.64, Metal1 y 1.115-2.665) lies in a Metal2 window of
  its own 0.42 um high: QN's Metal2 crosses above the pin's lower part at y 1.825-2.025, and
  QN / p6 Metal2 sit 0.08 um right and 0.02 um left of the column above y 2.865 / 2.9.
  Mn.b (0.21) leaves y 2.235-2.655 for a pad on the track y = 2.52 (CLK_w); a 0.21 um
  pad needs Mn.d / 0.21 = 0.69 um there and does not fit. `fit_stack` therefore also tries
  wider pads of the same minimum area, shifted sideways: CLK gets a 0.39 x 0.37 um pad
  (area 0.144), which encloses both vias by V1.c1 / Vn.c1 across, so along it only
  V1.c / Vn.c are needed. (With `palet_tspcsdet_1` the bank was 229.92 um wide; the
  fstspcdet bank is 218.88 um.)
* Shifters: eight double-height `palet_lsupen_1` (X = A & EN) stacked at the right,
  shifter b on rows 2b and 2b+1 (8 x 2 = 16 rows: pitch-matched). RBL[b] jogs on Metal3
  (track 5 of row 2b) to a Via2 / Metal2 / Via1 stack on A (y 1.68); OE runs down the tap
  column left of the shifters on Metal2 and reaches each EN through Metal3 track 6 (free
  there: CLK_w ends at the last flop). X goes up to Metal3 and out to the right edge as
  OUT[b].
* Isolation: OE = 0 forces every OUT to 0 whatever RBL does (RBL floats between reads;
  with OE = 0 OUT is defined). What EN = 0 holds when VDD itself is removed is stated in
  `cells/palet_lsupen_1/palet_lsupen_1.py` (EN must be low before VDD goes).

### Wiring drawn by the tiler

| what | layer | where |
|---|---|---|
| WBL[b], RBL[b], CLK trunk | Metal2, vertical, 0.21 wide | at the pin's on-grid x (k x 0.48), one Via1 per row on the leaf pin |
| WE, WEB, CLK_w, RE (per row) | Metal3, horizontal, 0.21 wide | tracks j = 1, 2, 6, 7 (y = j x 0.42 in the row frame) |
| OE | Metal2 vertical over the last bit tap column; Metal3 track 6 of row 2b to each EN | |
| D / Q (per bit) | Metal3 | track 3 (D spans write Y, hold Y, flop D; Q spans flop Q, inv A, read A) |
| QB (per bit) | Metal3 | track 4 |
| RBL jog to shifter A | Metal3 | track 5 of row 2b |
| pin to track | Via1 + Metal2 pad + Via2 | pad 0.21 wide, >= 0.69 long (Mn.d), fitted at the pin's x clear of the leaf Metal2 by Mn.b (`fit_stack`); if none fits, 0.29-0.39 wide pads of the same area, shifted sideways |
| VDD / VSS | Metal2 straps 0.29 wide over the first and last tap | Via1 on every rail |
| VDDH | Metal2 over the whole shifter column | joins the 8 cells' stripes across their 0.21 gaps |

Sizes come from `palet.rules` (V1.a, V1.c, V1.c1, Vn.c, Vn.c1, Mn.a, Mn.b, Mn.d) and the
track pitches from the tech LEF. Tracks 0 and 9 (row edges) are unused.

## Views

* `views/palet_bank.lef`: CLASS BLOCK, SIZE 218.88 x 60.48; signal pins on the boundary
  (Metal2 pins centred on x = k x 0.48 at the bottom, Metal3 pins centred on y = j x 0.42 at
  the left and right); VDD, VSS, VDDH; OBS Metal1 everywhere, Metal2 and Metal3 everywhere
  but a 0.7 um band along the pin edges.
* `views/palet_bank.v`: behaviour (above), parameters WORDS = 16, BITS = 8.
* `flow/designs/palet_bank.v`: the same leaf instances for `python -m palet.block`.
  palet.block reads scalar ANSI ports only, so bus bits are scalars there (WBL_3).

## Proof (tests/test_08_bank.py, `make bank`; in `make test`)

One module fixture builds the bank and a 4 x 2 slice, extracts the slice, then runs seven
independent jobs in parallel threads (each tool is its own process):

* kit DRC (`palet.signoff.run_drc`, full deck, `--no_density`) of the bank and of the slice.
  DRC reads `palet_bank_flat.gds`: on the hierarchical `palet_bank.gds` KLayout 0.30.8
  crashed (signal 11, inside a compound region operation of the maximal deck, before its
  first rule) in 3 of 13 runs here, with 3 or 8 threads; the flat copy ran 6 of 6 times.
  The test requires the flat and the LVS layouts to equal `palet_bank.gds` layer by layer
  (XOR empty).
* kit LVS (`palet.signoff.run_lvs`) of bank and slice against `<name>_lvs.cdl`, assembled
  from the leaf cells' CDL and the tiler's instance list, never from the layout. The layout
  LVS reads is `<name>_lvs.gds`: one flat row cell placed 16 times, shifters flattened into
  the top (the leaf cells are tapless: compared one by one their wells would be pins of
  their own; a fully flat bank did not finish comparing in 10 minutes).
* ngspice on the Magic-extracted slice (device count and W per model and L checked against
  the schematic) at tt (mos_tt, 1.2 V, 27 C, VDDH 3.3 V) and ss (mos_ss, 1.08 V, 125 C, VDDH
  3.0 V): four words written, alternately on rising and falling clock edges (2 ns slots),
  the clock kept running during the reads (hold loops exercised), each word read back
  through RE and the enable shifters (3 ns slots), then the word with the most ones read
  with OE = 0. OUT at 95 % of each read slot must equal what `views/palet_bank.v` gives
  in Icarus Verilog for the same events (its twin must agree) with every bit within 5 % of
  its rail. `.tran` step 50 ps: the default largest step is min(TSTEP, span / 50), and
  10 ps gave the same OUT values to 0.1 uV in twice the time.
* the OpenROAD block (below).

Why a slice: the whole bank extracts (Magic; its device count and W equal the schematic's),
but with wire R (7 408 devices, 20 812 R, 26 158 C) its transient did not finish 1.5 ns in
18 CPU-minutes. The slice is the same tiler (`tiler.configure(4, 2)`: 4 words, 2 bits,
2 shifters, still pitch-matched), with the same cells and wiring code, and it is DRC- and
LVS-checked in the same test. What the slice does not cover: the bit-line and clock-trunk
length of 16 rows, and the CLK_w fan-out of 8 flops instead of 2.

### The whole bank (`make bank-sim-full`, not in `make test`)

This run simulates all 16 x 8 after a lumped-C extraction, with node capacitance and no
wire R: 7 408 devices and 58 334 C. The stimulus and the check against `views/palet_bank.v`
are the slice's. Each corner takes about 50 minutes of ngspice. The results are in
`reports/bank_full_sim.md`.

| corner | read slot | result |
|---|---|---|
| tt | 3 ns | PASS: the 4 words (written on rise, fall, rise, fall) read back at full 3.3 V swing; OUT = 0 with OE low |
| ss | 3 ns | FAIL: words 5, 10 and 15 are still switching when sampled at 2.85 ns (e.g. a bit at 0.88 V of 3.0 V) |
| ss | 6 ns | PASS: the same words and the isolated read, at full 3.0 V swing |

So the whole bank reads slower than the slice. At ss its 16-row bit line, driven by one
palet_tinv_1, and the up-shifter need more than 2.85 ns. The slice passes at 3 ns.
OpenSTA says the same thing on the routed block (below).

## OpenROAD block of the bank (`python -m palet.block palet_bank`, `make block`)

The tiler's hand netlist (`flow/designs/palet_bank.v`, 824 leaf instances) through the
project's flow (flow/block.tcl): `initialize_floorplan -site CoreSite -additional_sites
PaletDoubleSite`, tap columns, taps beside every double-height cell, global and detailed
placement, the PALET rail check after placement (every palet_lsupen_1 on VSS / VDD / VSS
followpins), VDDH stripes, routing on Metal2-Metal5, fillers, merge (def2stream), kit DRC
and LVS of the merged GDS.

What it took (each found on this block):
* LEF pins now include the Metal2 of their net joined by Via1 (palet/lef.py). As OBS,
  fstspcdet_1's CLK and D buses over the rails were shorts for every wire of the same net
  crossing them; detailed routing ended at 67 violations (Metal2 shorts at the flops' pin
  columns). With them as pin shapes: 302, 66, 56, 4, 4, 0.
* The rail check reads a rail split into several LEF rectangles (palet_lsupen_1's VDD rail
  has a stub joining it).
* Thick oxide keeps TGO.e / 2 = 0.43 um from the cell edges (template `n_bot_hv` 0.76 ->
  0.77; the compiler checks it). Double rows alternate R0 / MX, so two double-height cells
  meet bottom to bottom; their ThickGateOx was 0.84 apart (TGO.e 0.86): 2 DRC errors on
  the merged GDS. The abutment array of each double-height cell now stacks it on a copy
  mirrored in Y, which fails on the old layout (TGO.e: 1). All double-height cells were
  re-signed off (DRC, LVS, abutment, PEX tt/ss) after the change.

## Static timing of the routed blocks (`python -m palet.sta <block>`, `make sta`)

After routing, flow/block.tcl extracts the routed nets with OpenRCX and the kit's rules
(`libs.tech/librelane/openrcx/IHP_rcx_patterns.rules`) into `<block>.spef`. palet/sta.py
then runs OpenSTA on `<block>_final.v` + SPEF with the corner's two Liberty files
(`palet_typ` + `palet_hv_typ` at tt, `palet_slow` + `palet_hv_slow` at ss). It uses one
clock on the clock port, propagated through the block's own buffers (there is no CTS).
Inputs arrive 20 % of a half period after **each** clock edge, and outputs are required
20 % of a half period before each edge: a DET source and sink.

A block passes when all of the following hold:
* every flop D pin appears among the setup and hold endpoints of **both** the rising and
  the falling capture edge;
* no signal endpoint is unconstrained;
* no slack is negative.

A planted fault shows the edge check works: a Liberty copy without the flops'
falling-edge arcs fails it (tests/test_07_block.py).

| block | corner | period | worst setup slack (rise / fall capture) | worst hold slack (rise / fall) |
|---|---|---|---|---|
| palet_allcells | tt | 4 ns | 0.15 / 0.15 ns | 0.18 / 0.18 ns |
| palet_allcells | ss | 8 ns | 0.48 / 0.48 ns | 0.44 / 0.37 ns |
| palet_bank | tt | 8 ns | 0.67 / 0.67 ns | 0.45 / 0.44 ns |
| palet_bank | ss | 12 ns | 0.52 / 0.52 ns | 0.73 / 0.70 ns |

The bank's limit is the read path flop Q -> palet_tinv_1 -> read bit line -> palet_lsupen_1
-> OUT. The path must fit in half a period. At ss it takes 3.5 ns after the clock edge.

In the OpenROAD block, the automatic floorplan at 30 % utilisation makes each read bit
line 107 fF. Sixteen palet_tinv_1 share that line, and it takes 1.6 ns to switch.

OpenSTA lists these pins past the Liberty tables' range (max_transition 0.5 ns,
max_capacitance 0.05 pF): the 128 tinv outputs (slew and capacitance), and the
shifters' A inputs. The report prints the count, so this is stated rather than hidden.

A stronger read driver, or a floorplan that keeps the bit lines as short as in the tiled
bank (60 um), is the fix. Neither is done yet.

## Numbers

| item | value |
|---|---|
| bank | 218.88 x 60.48 um = 13 237.9 um2 |
| per stored bit | 103.4 um2 (everything: write/hold/read tri-states, enables, clock buffers, shifters with isolation, taps, straps) |
| per bit column | 24.96 x 3.78 = 94.3 um2 (flop 52.6 + 3 x palet_tinv_1 + palet_inv_1 + tap) |
| sg13g2_dfrbp_1 (kit LEF SIZE 13.92 x 3.78) | 52.6 um2; 128 of them 6 735.1 um2 (no read mux, no write select, no shifters): the bank is 1.97 x that |
| OpenROAD block of the bank | die 209.28 x 226.80 um (automatic floorplan, 30 % utilisation); DRT violations per iteration 302, 66, 56, 4, 4, 0; rail check 8 of 8 PASS; merged GDS DRC clean, LVS match |
