# Ondivra layout conventions

Every cell of the library follows these numbers; `ondivra/layout.py` holds them as
constants and every cell's layout source uses them. Units are um; the grid is 0.005 um.
Layer names are the kit's (sky130A GDS layer/datatype in brackets).

## Site and rows

| item | value |
|---|---|
| SITE | `ondivra_site`, 0.48 x 3.33, `CLASS CORE`, `SYMMETRY Y`, declared in our technology LEF `lib/ondivra.tlef` |
| cell width | a whole number of sites (0.48 um each) |
| cell height | 3.33 (one row) |
| origin | lower-left corner of the cell outline |
| outline | prBoundary (235/4) = (0, 0)-(W, 3.33); LEF `SIZE W BY 3.33` |
| cell symmetry in LEF | `SYMMETRY X Y` (cells may be placed R0, MY, MX, R180) |
| rows | alternate rows flipped (MX), sharing a rail: even rows VGND below, odd rows VGND above |

## Rails

| rail | layer | y range (cell coordinates) | x range |
|---|---|---|---|
| VGND | met1 (68/20), pin 68/16 | -0.24 .. 0.24 (0.48 wide, centred on y=0) | 0 .. W |
| VPWR | met1 (68/20), pin 68/16 | 3.09 .. 3.57 (0.48 wide, centred on y=3.33) | 0 .. W |
| VGND | li1 (67/20) | -0.085 .. 0.085 | 0 .. W |
| VPWR | li1 (67/20) | 3.245 .. 3.415 | 0 .. W |
| rail mcon | mcon (67/44) 0.17 x 0.17 | centred on y=0 and y=3.33 | centred on x = 0.24 + 0.48 k (one per site) |

The met1 rail width (0.48) equals the flow's follow-pin stripe width, so the PDN lands
exactly on the cells' rails.

## Routing tracks

| layer | direction | pitch | offset | tracks in a cell |
|---|---|---|---|---|
| li1 | vertical | 0.48 | 0.24 | x = 0.24 + 0.48 k (the site centres) |
| met1 | horizontal | 0.37 | 0.185 | y = 0.185 + 0.37 k, k = 0..8 (9 per row); k = 0 and 8 lie under the rails, so k = 1..7 (y = 0.555 .. 2.775) are free |
| met1 | vertical (pin access) | 0.37 | 0.185 | x = 0.185 + 0.37 k (global, not tied to the site) |
| met2 | vertical | 0.48 | 0.24 | as li1 |
| met3 / met4 / met5 | | 0.74 / 0.96 / 3.33 | 0.37 / 0.48 / 1.85 | as the sky130hs platform |

## Pins

* Signal pins are on **li1** (drawn 67/20, pin purpose 67/16 of the same extent, label 67/5).
  Pin purpose never stands alone: every pin shape lies on drawn li1 (the kit's
  `pin_label_purposes_overlapping_drawing` deck checks it).
* Each signal pin covers at least one **track crossing** of an li1/met2 vertical track
  (x = 0.24 + 0.48 k) with a free met1 horizontal track (y = 0.185 + 0.37 k, k = 1..7),
  with a whole 0.17 x 0.17 mcon centred on that crossing inside the pin shape, so the
  router drops an mcon there. inv_1: A at (0.24, 1.665), Y at (0.72, 0.555 .. 2.775).
* VPWR and VGND are pins on the met1 rails.
* **VPB** is the nwell, **VNB** the p-substrate (pwell). In GDS they are pins as in the
  kit's cells: VPB a pin-purpose shape on nwell (64/16) over x 0 .. W, y 3.085 .. 3.33 (under
  the VPWR rail, inside the nwell) with a `VPB` label on 64/5; VNB a pin-purpose shape on
  pwell (122/16) over x 0 .. W, y 0 .. 0.245 (under the VGND rail, outside the nwell) with a
  `VNB` label on 64/59. A plain Magic extraction of the GDS then gives both as ports
  (tests/test_well_pins.py). The tap cell puts its two well pins on its ties instead: a
  0.17 x 0.17 box at the centre of the n+ tap (VPB) and of the p+ tap (VNB), where its DC
  test measures each tie to its rail; extracted, its wells are its rails (VPB = VPWR,
  VNB = VGND). In LEF: `PIN VPB USE POWER` with `PORT LAYER nwell` (the cell's nwell
  rectangle), `PIN VNB USE GROUND` with `PORT LAYER pwell` (the cell's area below the
  nwell edge). `nwell` and `pwell` are `MASTERSLICE` layers of `lib/ondivra.tlef`. Logic
  cells contain no tap: VPB/VNB reach VPWR/VGND only through the tap cells.

## Wells and implants

Our cells abut the kit's sky130_fd_sc_hs cells in one row, on either side, in every
orientation and in flipped rows: at the outline our wells and implants meet hs's edges
exactly (measured: `make build/array/mixed/array.ok`, tests/test_array.py).

| layer | logic cells (inv, buffers, flip-flops) | tap cell | fill cell |
|---|---|---|---|
| nwell (64/20) | x -0.19 .. W+0.19, y 1.66 .. 3.52 | same | same |
| nsdm (93/44) | x 0 .. W, y -0.19 .. 1.66 | y -0.19 .. 0.19 and 2.10 .. 3.14 | none |
| psdm (94/20) | x 0 .. W, y 1.66 .. 3.52 | y 0.19 .. 1.23 and 3.14 .. 3.52 | none |
| npc (95/20) | x 0 .. W, y 1.23 .. 1.84 (only in cells with a poly contact) | none | none |

* **nwell: 1.66 .. 3.52, the edges of every hs cell.** Any step in the merged nwell edge
  of a row fails nwell.2a (both decks) and hvi.5 (Magic), even a 5 nm one, so the bottom
  edge is hs's 1.66 exactly. The top runs 0.19 past the VPWR rail, as hs's: in a flipped
  pair of rows the wells overlap under the shared rail, but in the last row of a block
  the VPWR rail is shared with nothing and an edge at 3.33 beside hs's 3.52 is a step.
  The 0.19 overhang left and right keeps n+ taps and p-diffusion 0.18 inside the nwell at
  the end of a row.
* **nsdm/psdm boundary: 1.66.** The hs tap (sky130_fd_sc_hs__tapvpwrvgnd_1) has psdm
  0.19 .. 1.275 and nsdm 2.04 .. 3.14 beside the rail bands; psdm.1 and nsdm.1 (0.38) then
  leave 1.655 .. 1.66 for the boundary of a neighbour. 1.66 is hs's own (its fills use
  1.655); a boundary at 1.665 fails nsdm.1 and one at 1.65 fails psdm.1 beside the hs tap.
* Implants keep the same layer along the rail bands (nsdm at VGND, psdm at VPWR) in every
  cell that has implants, so no two implant corners of different cells touch (a corner
  touch is an nsdm.1/psdm.1 spacing fault). Inside a tap cell the p+ tap sits in psdm and
  the n+ tap in nsdm; their edges stay 0.43 um (>= 0.38) from the neighbours' same implant.
* nsdm and psdm never overlap; they may abut.
* **npc policy.** A cell with a poly contact carries one npc band 1.23 .. 1.84 from edge to
  edge; any other npc stays 0.27 inside the outline. Where two npc bands meet at a cell
  edge their y ranges must overlap by 0.27 or more (or stay 0.27 apart), else npc.1
  measures the neck corner to corner. The hs bands at the cell edges lie between 0.135
  and 2.45 and each overlaps 1.23 .. 1.84 by more than 0.27 (inv_1 1.23 .. 1.73, clkbuf_4
  1.06 .. 1.70, dfxtp_1 1.065 .. 2.45, conb_1 0.135 .. 1.81). Cells without a poly contact
  (tap, fill) have no npc.

## Keep-outs at the outline (what may cross it)

The boundary check (`ondivra/boundary.py`) fails any shape that crosses or touches the cell
outline except:

* met1 and li1 rails and their mcons (y bands above), running edge to edge;
* nwell (overhang 0.19 left and right, 0.19 above the top edge), nsdm / psdm (0.19 above
  and below the outline, edge to edge in x), npc band (edge to edge in x);
* the well pins (64/16 over y 3.085 .. 3.33, 122/16 over y 0 .. 0.245, edge to edge in x);
* prBoundary itself.

Every other shape stays inside the outline by at least half its layer's spacing rule, so
that it keeps the rule against a mirrored copy of itself across the edge:

| layer | inside the outline by at least |
|---|---|
| li1 (non-rail) | 0.085 |
| met1 (non-rail) | 0.07 |
| diff / tap | 0.135 |
| poly | 0.105 (also from the top and bottom edges) |
| licon / mcon | 0.085 / 0.095 |

## Tap policy

* `ondivra__tap_1` (one site) ties the p-substrate to VGND with a p+ tap and the nwell to
  VPWR with an n+ tap.
* Magic's latch-up rules LU.2/LU.3 want every diffusion within 15 um of a tap; the kit
  KLayout deck has no such rule. Blocks place taps with OpenROAD `tapcell -distance 14`:
  one tap every 28 um along each row, alternate rows offset by 14 um (a checkerboard), so
  every diffusion lies within 14 um (horizontally) of a tap in its own row or in the row
  that shares its well (flipped rows share the nwell at VPWR and the substrate at VGND).
  Measured: a row tap | 29 x inv_1 | tap (27.84 um) passes Magic's LU rules, 32 inv_1
  (30.72 um) fail them (tests/test_drc.py).
* Our tap and fills serve hs cells too, and the hs tap (sky130_fd_sc_hs__tapvpwrvgnd_1)
  serves ours: their wells and implants meet at the outline (above), and the mixed
  abutment array counts either tap for the 28 um span.
* nwell.4 wants a tap in every nwell: every row has at least one tap cell, and each row's
  nwell is continuous from end to end (fill cells carry the nwell too).
* A cell checked alone fails these rules by design, so every cell is DRC-checked between
  two tap cells, and in the abutment array.

## Inside the E-TSPC cells (ondivra__tff_1, ondivra__div23_1)

Both cells draw the same flip-flop (`ondivra/etspc.py`): two diffusion islands per row, drains
joined n to p by full-height li1 straps, gate contacts between the rows. The nets that must
cross the straps run on met1 inside the cell, at fixed heights, and the LEF gives them as
obstructions:

| net | layer | y (cell coordinates) |
|---|---|---|
| S1 (stage 1 to stage 2's nfet) | met1 | 0.585 .. 0.815 |
| CLK (every CLK gate) | met1 | 0.97 .. 1.29, with a riser to P2's gate |
| Q1B (div23_1: FF1's S3 to the switch) | met1 | 1.585 .. 1.815 |
| D (P1's gate; tff_1: S3, div23_1: Q2B) | met1 | 2.29 .. 2.52, with a riser to the output inverter |
| S2 (stage 2 to stage 3's pfets) | li1 | 1.42 .. 1.59 |

The met1 track at y 0.555 stays free over every pin: CLK is an li1 pin at track x 2.16 joined
to the CLK line by an mcon, MC (div23_1) an li1 pin at the switch's gate contact (x 4.08), Q the
output inverter's li1 strap. Inner nets carry li1 labels (S1, S2, S3; A1, A2, Q1B, B1, B2, Q2B)
without pin shapes, so the extracted netlist names them and they stay inner nets. Poly
contacts keep 0.235 um from p diffusion (Magic's licon.9 + psdm.5a), contacts on diffusion
0.09 um from npc (licon.4), and a diffusion that changes width does so 0.25 um or more from
each gate (poly.7).

## Devices

nfet `sky130_fd_pr__nfet_01v8`, pfet `sky130_fd_pr__pfet_01v8` (the `_lvt` types where a
cell says so), L = 0.15 um minimum. Gate poly runs vertically; poly contacts sit in the
npc band between the nfet and pfet diffusions.
