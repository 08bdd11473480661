# Golwen core layout: matching

gm_int, gm_damp and cmfb are drawn by one Magic script each (`layout/`). Their input and sense
units are bulk-driven pfets, each in its own n-well whose tap ring is the input. The matching of
the drawn core follows three rules.

**Common centroid for each output.** gm_int's input row is A B B A (INN's units at the ends,
INP's in the middle). gm_damp's row is INP INN FBP FBN: OUTN's units (INP, FBN) sit at the ends
and OUTP's (INN, FBP) in the middle, so both outputs share the row's centroid. cmfb's sense row is
A1 B1 B2 A2, a mirror image about the centre. gm_int's six load stacks stand in one column in the
order P N N D P P N, with a dummy stack D in the middle, as gm_damp's loads stand round their
replica stack.

**Dummies and rings.** Every input and sense row has a dummy unit at each end, drawn as the row's
units and with every terminal on VBG (for gm_int's load column, the dummy stack's terminals are
on VSS). A p-tap ring on local interconnect surrounds each input and sense row with its dummies
(gm_damp's ring also holds the cross-coupled pair) and is tied to the cell's VSS. The dummies are
in the schematics as well, so that LVS compares them; the kit's LVS drops devices whose terminals
are all on one net, on both sides alike.

**Equal P and N wiring.** Where a row's geometry makes one side's wiring longer, the other side's
is extended to match: INP's bus in gm_int runs the whole row and is 1 um wide (INN's bus lies
nearer the loads' p-tap rings), FBN's track in gm_damp starts over FBP's unit as FBP's does, and
OUTN's track in gm_damp runs 6 um past the row's start because OUTP jumps the other tracks on
metal3.

## Extracted P and N capacitance

`python3 tools/net_caps.py build/extracted cells/channel.spice` after `signoff extract` of each
cell sums, for every port pair, the extracted wiring and well capacitance on each side, less the
capacitance between the two sides (device gates and junctions are equal by construction). The
channel's rows sum the drawn cells on each node. Extraction (`signoff extract`) of the sources of commit 5be09f5:

| cell | P net | N net | P (fF) | N (fF) | difference (%) |
|---|---|---|---|---|---|
| cmfb | INP | INN | 68.75 | 68.52 | 0.33 |
| gm_damp | INP | INN | 42.09 | 42.21 | 0.27 |
| gm_damp | FBP | FBN | 55.05 | 54.96 | 0.18 |
| gm_damp | OUTP | OUTN | 25.70 | 25.88 | 0.69 |
| gm_int | INP | INN | 87.33 | 87.46 | 0.14 |
| gm_int | OUTP | OUTN | 33.01 | 32.92 | 0.29 |

| channel net P | N | P (fF) | N (fF) | difference (%) |
|---|---|---|---|---|
| BPP | BPN | 244.15 | 243.86 | 0.12 |
| LPP | LPN | 189.22 | 188.77 | 0.24 |

Before these changes the same extraction gave 4.69% on gm_int's INP and INN, 4.24% on gm_damp's
FBP and FBN (after its row was reordered, which moved FBP into the middle) and 2.35% on LP. Each
cell's own configuration holds the balance of its inputs' capacitance at 1 kHz, device and wiring
together, within 1% at every corner (rows `gm_int_alone_c_balance`, `gm_damp_alone_c_balance`).
