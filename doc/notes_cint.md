# cint: layout notes

Each integrator node (BP and LP) has one cint: fourteen cap_mim_m3_1 units of 1.5 pF (W = L =
27.24 um). C_f = 9 pF floats from P to N as two halves of three units with swapped plates (CFA0
to CFA2 with the top plate on P, CFB0 to CFB2 with the top plate on N), and C_g = 6 pF goes from
each of P and N to VSS as four units whose top plate is on the node. The differential capacitance
is C_f + C_g / 2 = 12 pF. `layout/cint.tcl` draws the cell with the kit's generator.

## Floorplan

The units sit on a grid of 7 columns by 5 rows at a pitch of 31.1 um by 33.14 um. The fourteen
units and one dummy fill the inner 5 by 3, and 20 dummies ring them. A p-tap ring in local
interconnect and metal1 surrounds the array and is tied to VSS. The cell is 222 um by 164 um
(36,532 um^2, of which the fourteen units take 10,500 um^2).

| row | column 1 | column 2 | column 3 | column 4 | column 5 |
|---|---|---|---|---|---|
| 3 | CGP2 | CGN2 | CFA2 | CFB2 | CFA1 |
| 2 | CGN1 | CGP1 | dummy | CGN3 | CGP3 |
| 1 | CFB0 | CFA0 | CFB1 | CGP0 | CGN0 |

The array is symmetric under a half turn about its centre, with P and N exchanged: the script
paints every box twice, once as drawn and once turned, and the turned unit of each unit belongs
to the other node. P and N therefore have the same wiring and the same neighbours. The four
CGP units and the four CGN units each have their centroid exactly at the centre. The C_f halves
alternate along rows 1 and 3. Three units cannot have their centroid on the centre without the
centre cell, so the centroids of CFA and CFB sit 15 um either side of it. A gradient therefore
shifts C_f between its halves, which leaves C_f and the balance of P and N unchanged.

Each unit below the centre row, and the two west units of that row, reach down into the channel
below them; their turned images reach up. A channel holds three metal3 lines (P, VSS, N), each
1.34 um from every capm (capm.11). A top plate is tapped by a metal4 tab under its centre and a
bottom plate by the generator's metal4 strip on its east side, each with a via3 onto its own
line. P's lines meet in a metal4 strap at the west end, N's at the east end.

The generator's top-plate contact covers 10% of the plate (`ccov 10`, a 2.7 um strip down the
middle). Magic counts metal4 over metal3 at 84 aF/um^2 even where the capm lies between them and
shields the two on silicon. With the full contact it extracted 65 fF between the plates of every
unit; with the strip it extracts 10 fF.

| port | layer | place |
|---|---|---|
| P | metal4 | west strap |
| N | metal4 | east strap |
| VSS | metal4 | row 0 bar (also the p-tap ring) |

## Dummies

The dummies are full units with both plates on VSS. The rings of row 0 and row 4 are tied by one
metal4 bar over their top plates and bottom-plate strips; columns 0 and 6 by a metal4 bar that
crosses every channel with a via on each VSS line. The centre dummy's east margin and strip are
repeated on its west side so that it presents the same edges to its neighbours on P and N.
`cells/cint.sch` lists the 21 dummies (DUM0 to DUM20, both pins on VSS). LVS drops shorted
devices on both sides, so the dummies are neither compared nor counted. The estimated wire loads
of the schematic (70 fF a side) were removed because the extraction now gives them.

## Extraction

`signoff extract signoff/cint.toml cint` gives zero DRC errors, an LVS match, and these wiring
capacitances per net. The p-tap ring ties the substrate to VSS.

| net | to VSS (fF) | to the other node (fF) | total (fF) |
|---|---|---|---|
| P | 211.68 | 74.73 | 286.41 |
| N | 211.68 | 74.73 | 286.41 |

The two nets agree to the last digit that Magic writes. Of the 74.7 fF from P to N, 59 fF is the
metal4 strips over the six C_f units described above.

## Bench

`benches/cint_alone.sp` drives the extracted cell with ideal sources at half the supply and
reads the currents through zero-volt sources at 1 kHz. The differential capacitance is
(I_P - I_N) / 2 over j w (V_P - V_N) with P and N driven at +-0.5 V. C_P is the capacitance
into P with N at AC ground, C_N the other way round, and the balance is |C_P - C_N| over their
mean. Results from `signoff run signoff/cint.toml -j 2`:

| figure | tt | ss_cold | ff_hot | limits |
|---|---|---|---|---|
| differential capacitance, extracted (pF) | 12.184 | 13.657 | 10.790 | 10.6 to 13.8 |
| differential capacitance, schematic (pF) | 12.003 | 13.477 | 10.609 | |
| C_P = C_N, extracted (pF) | 15.291 | 17.132 | 13.548 | |
| balance, extracted (%) | 0 | 0 | 0 | at most 1 |

The kit's MIM corners move the capacitance by +12.1% (ss_cold, cap high) and -11.4% (ff_hot,
cap low). Over 10 mismatch samples at tt (`signoff sim signoff/cint.toml cint_alone --corner tt
--samples 10`), the balance has a mean of 0.0068% and a sigma of 0.0046% (0.0008% to 0.014%),
and the differential capacitance has a sigma of 0.5 fF.

## In the channel

Bench `ac` at tt, code 4, with cint extracted in a copy of `signoff/golwen.toml` (gm_int,
gm_damp and cmfb extracted, bias and amp_loop schematic):

| cint | f0 (Hz) | Q |
|---|---|---|
| schematic with the estimated wire loads | 994.97 | 2.170 |
| schematic without them | 997.62 | 2.171 |
| extracted | 984.04 | 2.169 |

Over 20 mismatch samples with cint extracted, f0 has a mean of 985.5 Hz and a sigma of 10.7 Hz
(957.6 to 1004.7 Hz), and Q a mean of 2.169 and a sigma of 0.034 (2.098 to 2.229). f0 falls by
1.1% against the schematic because both nodes gain 0.18 pF of differential wiring against the
0.035 pF estimated. The trim takes this.
