# Stick files

One file per cell, `cells/<cell>/<cell>.stick`, next to the hand-written Hdl21
schematic `cells/<cell>/<cell>.py`. `python -m palet.sticks FILE -o OUT.gds`
compiles it (`palet/sticks.py`); every dimension comes from the kit's files
through `palet/rules.py` and `palet/template.py` (see docs/template.md).

A line is a statement; `#` starts a comment. Errors name the file and line and
no output is written.

## Header

| statement | meaning |
|---|---|
| `cell NAME` | the cell name; must equal the file stem |
| `kind logic\|tap\|fill` | default `logic`; `tap` draws the substrate tie under VSS and the NWell tie under VDD; `fill` draws rails and wells only |
| `sites N` | minimum width in 0.48 um sites (an error if the devices need more) |
| `gate_l L` | gate length of every transistor in um (default: the kit's Gat.a) |
| `pw W`, `nw W` | default PMOS / NMOS width in um |

## Device rows

```
p: VDD@2 A Y@2
n: VSS@2 A Y@2
```

Each row is a list of *slots*, left to right, alternating diffusion and gate:
slot 0 is a diffusion, slot 1 a gate, slot 2 a diffusion, and so on. Both rows
have the same number of slots and share the x positions: slot `i` sits at
`x0 + i*h`, with `h` = Cont/2 + Cnt.f + L/2 (the contacted pitch of the kit).

- diffusion token: `NET` (contacted, contacts stacked from the rail side),
  `NET@K` (at most K contacts: leaves the band between the rows free),
  `~` (shared, uncontacted diffusion between two gates), `.` (no diffusion).
- gate token: `NET` (a transistor of the row's default width), `NET:W`
  (explicit width), `.` (no transistor; with contacted diffusion on both sides
  this is a diffusion break).
- `VDD` diffusion in `p:` and `VSS` in `n:` are strapped to their rail.
- When the p and n gates of a slot carry the same net, one poly stripe crosses
  both rows; otherwise each row gets its own stripe.

## Double-height cells (`height 2`)

Rows `n0: p0: p1: n1:` bottom to top (VSS, VDD, VSS rails); `block NAME [at=X]`
starts a block of slots (a 1.2 V block first, at the left edge), `oxide thick`
makes its devices sg13_hv; `vddh X` draws the VDDH Metal2 stripe (the VDDH pin).

- `VDD` diffusion in a `p0:`/`p1:` row is strapped to the VDD middle rail,
  thin or thick oxide (a thick PMOS with source VDD: the down-shifter's input);
  `VDDH` diffusion is wired by the stick file (to the stripe).
- `tie NET X,Y` draws a tie: `VSS` a substrate tie (in pSD); `VDDH` or `VDD`
  an NWell tie.  A thick block's NWell island (around its PMOS and its NWell
  ties) takes the net of its ties, one net per island (two nets are an error);
  an island without a tie is checked as a VDDH one.  A VDDH island keeps NW.b1 from the
  1.2 V (VDD) well; a VDD island is the same net and keeps NW.b.  Every island
  keeps the template's distance from the cell sides (NW.b1 + the 1.2 V well
  overhang), since a neighbour may bring a VDDH island.  A tie whose Metal1
  landing sits on a rail is joined to it (`tie VDD X,3.78`).

## Points

`X,Y` where X is `sN` (slot N), `gK` (Metal2 track K: x = K*0.48), a number in
um, or `=` (the previous point's x); Y is `tJ` (Metal1 track J: y = J*0.42),
`n` / `p` (the centre of the n/p diffusion contact stack of the slot given as
X), `nK` / `pK` (the same for slot K), a number in um, or `=`.

## Connections

| statement | meaning |
|---|---|
| `poly NET sK Y` | poly contact on gate slot K at height Y (landing on Metal1) |
| `gp NET P1 P2 ...` | a poly wire (gate length wide) through the points |
| `pcont NET X,Y` | a poly contact anywhere on poly of NET |
| `m1 NET P1 P2 ...` | a Metal1 wire (a Via1 landing wide) through the points; segments are horizontal or vertical |
| `m2 NET P1 P2 ...` | a Metal2 wire (internal; it becomes OBS in the LEF) |
| `via1 NET X,Y` | a Via1 with upright Metal1 and Metal2 landings |
| `pin NAME in\|out\|inout P1 P2 ...` | a Metal1 pin shape (drawing + pin purpose + label) through the points |

## Checks the compiler makes (each an error with file and line)

- syntax: unknown statement or layer, bad point, bad token, odd/even slot count, rows of different lengths;
- devices: widths that do not fit the template (NW.d, NW.c, pSD.i), a gate without diffusion, a diffusion without transistor, a gate that reaches no poly contact, thick-oxide gate below Gat.a3/Gat.a4;
- nets: two nets touching on Metal1 or Metal2 (a short), a net whose Metal1 pieces are not joined (an open);
- rules it can see: Metal1/Metal2/GatPoly/Activ/Cont spacing and width, Cnt.e for poly contacts, Gat.d for poly wires, Metal1 kept M1.b/2 from the cell sides; small Metal1/Metal2 pieces are lengthened to the minimum area (M1.d, M2.d);
- pins: every signal pin has at least two access points: an x on the Metal2 track grid and a y on the Metal1 track grid where a Via1 landing fits inside the pin shape and its Metal2 pad inside the cell.

The kit DRC and LVS remain the sign-off: the compiler's checks only make a bad
stick file fail early and at its line.

Same input, same bytes: GDS is written without timestamps, shapes merged and
sorted by KLayout, and the output is renamed into place only when complete.
