# Notes: bias, cint, cmfb (first cut)

Figures come from `signoff sim signoff/golwen.toml blk_bias|blk_cmfb --corner C --schematic`
at code 4 unless a code is named.

## Trim: every bit multiplies

The tail current is I(0) r^code with r near 1.087 (f0 steps near 8.0%), because each trim bit
acts on its own factor of the chain IREF, DAC, master, tail:

| bit | factor | how | W/L or current ratio | tail ratio at tt |
|---|---|---|---|---|
| TRIM0 | DAC current | 13 fixed units, 1 more while TRIM0 = 1 (nfet switch MNS0) | 1 + 0.977/13 = 1.075 | 1.086 to 1.090 |
| TRIM1 | master columns | a mesh 7 tail units wide and a 1-wide column; the column's switch MPMS opens while TRIM1 = 1 | (7 + 50/46)/7 = 1.155 | 1.179 to 1.185 |
| TRIM2 | master rows | the first 18 of the mesh's 68 rows and 17 of the column's 63 are shorted while TRIM2 = 0 (MPBA, MPBB) | 1.361 | 1.397 |

- The tail follows each ratio at about its 1.1 power (1.16 for the DAC): the stacked master runs
  at a higher inversion level than the tail unit it feeds (it conducts about 0.71 of its ideal
  W/L ratio, because the upper units see little V_SD). The counts were therefore set from
  measured ratios, and every step lies within a point of the others.
- The column has the mesh's proportion of shorted rows, so TRIM1 and TRIM2 multiply exactly.
  TRIM2's shorts sit at the VDD end, where the rows carry 10 mV, so an open switch leaks nothing.
- DAC unit: five nfet W=2 L=16.1 in series (the bit-0 unit L=16.5, which sets its 0.977). Against
  the W=1 reference diode, W=2 units rise 3.5% at ss_cold and fall 1.4% at ff_hot, where W=1
  units fall 0.5% and rise 1.0%. That narrows the f0 span from ss_cold to ff_hot by about 6%, to
  4.4 codes, so that the best code stays inside 1..6 everywhere. L sets the centre of the trim.
- Sizes for matching: one W=1 L=8 pfet unit varies 3.0% (sigma) and one W=1 L=8.6 nfet 3.4%, so
  each bit's ratio carries about 0.07% (TRIM0), 0.09% (TRIM1) and 0.12% (TRIM2), and the step
  from code 3 to 4 about 0.16%. The price is gate area: 539 master units and 14 DAC units, about
  6,600 um^2 of gate, against 740 um^2 before.
- Start-up: the master's gate capacitance (about 10 pF) slews from VDD at the DAC current, 0.2 V
  per ms. MPSU (W=0.5 L=20 on VBPT) against a one-unit sink holds node su low while the tails are
  off; an inverter (MPSI, MNSI) then turns on MNPD (W=0.5 L=20), which pulls VBPT down until a
  third of a tail unit flows. In operation su sits 10 mV under VDD, MNPD's gate is at VSS and it
  leaks 9 fA. The branch costs 0.49 nA.
- The generator `cells/bias_trim.py` writes the DAC, master and switches at the end of
  `bias.sch`; the rest of the schematic is drawn by hand.

| figure (blk_bias, schematic, every code) | tt | ss_cold | ff_hot |
|---|---|---|---|
| tail current, codes 0 / 4 / 7 (nA) | 5.96 / 8.32 / 10.71 | 5.74 / 8.06 / 10.39 | 6.66 / 9.16 / 11.77 |
| trim step, least to greatest (%) | 8.50 to 8.99 | 8.63 to 9.04 | 7.80 to 8.80 |
| step_max_pct over 20 samples: range, mean, sigma | 8.88 to 9.27, 9.04, 0.12 | 8.95 to 9.35, 9.12, 0.12 | 8.68 to 8.95, 8.81, 0.07 |
| step_min_pct over 20 samples: range, mean, sigma | 8.27 to 8.62, 8.46, 0.10 | 8.38 to 8.77, 8.58, 0.11 | 7.50 to 8.03, 7.81, 0.13 |
| tail unit V_SD, least (V) | 0.132 | 0.132 | 0.139 |
| tail cascode V_SD, least (V) | 0.198 | 0.224 | 0.152 |
| idd_na (IREF included, code 4) | 23.0 | 21.6 | 26.1 |

TRIM2's ratio falls 1.2% at ff_hot against tt (the long stacks), so the step from code 3 to 4 is
the least there. Over the 20 samples the tail unit's least V_SD falls to 0.125 V (mean 0.133 V)
at tt and ss_cold, as it did before the change.

The channel (core extracted) picks code 4 at tt, 6 at ss_cold and 1 at ff_hot, and 1 to 6 at
the eight crossing corners (`make crossings` set). The best code's position between codes
(ss_cold 5.80, ff_hot 1.35) leaves 0.7 and 0.85 codes to the ends of the range. Over 20
mismatch samples a corner, f0 at each sample's best code spans 982.6 to 1023 Hz at tt (mean
999.7, sigma 9.1), 966.6 to 1033 Hz at ss_cold (1014, 13.9) and 964.5 to 1036 Hz at ff_hot
(979.8, 14.5), with codes 4, 5 to 6 and 1 to 2.

## Revision for the corners and the drawn core

The sections after this one describe the first cut. The revision changed the following, from
`blk_bias` and `blk_cmfb` runs (schematic, the three corners) and the whole channel run.

| figure (blk_bias, every code) | tt | ss_cold | ff_hot |
|---|---|---|---|
| VDD - VCM (V) | 0.547 | 0.568 | 0.523 |
| pairs' source above VCM (V) | 0.190 to 0.211 | 0.186 to 0.208 | 0.203 to 0.224 |

- VCM, VBG and VBPC: their followers now run on hvt pfet sources mirrored from the fixed n1 diode,
  so none of them moves with the code. MNV W=2 L=4 sets VDD - VCM near 0.55 V; MPGB W=6 and
  MPGC W=10 set the forward bias near 0.2 V; MPHB W=10 L=10 sets VBPC.
- IAMP: output mirror L = 8.7, 4.59 nA at tt, for a test-mode amplitude of 38 to 42 mV.
- cmfb: tail L = 8.6 (7.88 nA at tt), since split into two tails of L = 17.3 (see cmfb); the
  diode and dummy stacks are four W=1.86 L=20 in series, half a load stack of two W=2 L=20 (CM
  error under 6 mV); a 0.2 pF MIM from each node to VCMFB is a feed-forward zero of the CM loop
  (phase margin 61 to 74 degrees in blk_cmfb); the clamp reference is a regular-Vt W=80 L=1
  pfet, whose well sits 0.47 to 0.57 V above VCM.

## bias

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| vcm_below_vdd_v | 0.524 | 0.507 | 0.510 | 0.45 .. 0.55 |
| vs_minus_vcm_v | 0.205 | 0.216 | 0.213 | 0.15 .. 0.25 |
| itail_na (code 4) | 6.667 | 6.064 | 7.626 | 6.71 x ptat |
| itail_c0_na / itail_c7_na | 5.007 / 7.912 | 4.554 / 7.197 | 5.728 / 9.048 | 0.774 / 1.226 of code 4 |
| vsd_tail_v | 0.233 | 0.214 | 0.247 | >= 0.2 |
| vds_load_v | 0.382 | 0.452 | 0.308 | >= 0.2 |
| idd_na (IREF included) | 26.4 | 25.7 | 29.6 | <= 35 |
| iamp_na (TEST=1) / iamp_off_na | 4.993 / 0.0008 | 4.519 / 0.0006 | 5.734 / 0.001 | 5 x ptat / 0 |
| vcm_settle_us (from a 100 us VDD ramp) | 166 | 138 | 166 | starts |

Operating point at tt: VCM 1.276 V, VBPT 0.880 V, VBPC 0.674 V, VBNC 0.909 V, VBG 0.786 V,
IREF pin 0.869 V, reference diode 0.368 V. Branches from VDD: IREF 10.0, master 6.67, four
VBPT-gated 1.6 nA sources 6.4, VCM hvt diode 2.37, VBPC hvt diode 0.88: 26.4 nA.
IAMP is flat within 0.3 V .. VDD - 0.4 V at the three corners (4.64 nA at ss_cold and 1.2 V).

How each line is made (hand reasoning first, then sized by simulation at three corners):
- DAC: 24-unit reference diode (W=1 L=8 each) under a 3-unit cascode diode whose gate is the
  IREF pin; DAC units are single reference units (IREF/24 = 0.6458 IREF/15.5, 0.6% below the
  exact 0.65). 12 fixed + 1, 2, 4 switched by nfet switches from two inverters a pin.
- VBPC. A tail V_SD of 0.2 V is about 8 U_T: any weak-inversion ratio trick needs a density
  ratio of about 370 (gate) or 2300 (source). Used instead: VDD - VBPC = VSG(hvt W=1 L=20) -
  VSG(follower W=8 L=1) + VSG(diode W=1 L=20), i.e. the hvt-regular threshold step plus the
  L=20-vs-L=2 step. Both steps track over corners (tail V_SD 0.214 .. 0.247).
- VBNC: load-unit replica diode under a cascode replica diode at 1.6 nA: load V_DS about one
  load VGS.
- VCM = VDD - VSG(hvt pfet diode, 2.4 nA) + VGS(nfet diode, 1.2 nA, bulk on its source):
  thresholds of opposite type partly cancel their corner and temperature moves (spread 17 mV).
  MNV sits in an isolated p-well (deep n-well) in the layout.
- VBG = VCM - VSG(A) + VSG(B) - VSG(C), each pfet in a well on its own source (A's on VCM):
  A, C (W=40 L=1, 0.43 nA) at 1/48 of the input unit's density, B (W=1.5 L=1, 1.16 nA) at
  about its density; 48 x 48 = exp(0.2/U_T), so the input unit's source sits 0.2 V above its
  bulk, PTAT like the junction it stands for.
- VBPR (removed since, design review R19): a pass gate from VBPT while TEST = 1.
  IAMP: 12 units (0.5 IREF) through a cascode and a TEST switch into a 1:1 pfet mirror (L=8),
  output switch; mirror gate pulled to VDD while TEST = 0.
- Start-up: every current comes from IREF through mirrors; no loop can rest at zero (see F6).

## bias layout

`layout/bias.tcl` draws the cell from the kit's generators: the master and the DAC as one array,
the other 52 devices in rows under it. The cell is 210.8 x 273.8 um (57,709 um^2). DRC has no
errors (KLayout and Magic) and LVS matches (`signoff run signoff/bias.toml -j 2`).

Array. Every master unit is a pfet W=1 L=8 with its own n-tap ring. Rings abut and the wells
overlap, so the array is one VDD well. The array is 19 units wide and 36 rows high, in two halves
of two bands each; a band holds seven mesh rows and the column's row (row 4 in bands 0 and 1,
row 3 in bands 2 and 3, a mirror image about the centre). The DAC (nfet W=2 L=16.1, the bit-0
string L=16.5, p-tap rings 0.3 um apart) fills the gap between the halves on the same centre, so
master and DAC share one centroid. A string of series units runs along each row, and every
boundary of the mesh rows is tied by a metal2 strip, which makes the mesh. The chain runs through
the bands as follows (position 0 is the left end of a band):

| mesh rows | band | positions | order |
|---|---|---|---|
| 1 to 9 | 1 | 4 to 12 | left to right |
| 10 to 18 | 2 | 12 to 4 | right to left |
| 19 to 22 | 2 | 3 to 0 | right to left |
| 23 to 39 | 3 | 0 to 16 | left to right |
| 40 to 43 | 2 | 16 to 13 | right to left |
| 44 to 47 | 1 | 13 to 16 | left to right |
| 48 to 64 | 0 | 16 to 0 | right to left |
| 65 to 68 | 1 | 0 to 3 | left to right |

The column takes the same positions for its rows 1 to 63. Its folds between bands cross the mesh
rows on metal2 at a unit's centre, from a metal1 bar laid across the gate.

Centroids, measured from the mesh's (the array's centre):

| group | units | offset x, y (um) |
|---|---|---|
| TRIM2: mesh rows 1 to 18 | 126 | 0, 0 |
| TRIM2: column rows 1 to 17 | 17 | 2.3, -2.8 |
| TRIM2: both | 143 | 0.3, -0.3 |
| TRIM1: the column | 63 | 5.2, 4.1 |
| DAC fixed strings | 65 | -0.2, -0.3 |
| TRIM0: the bit-0 string | 5 | -0.2, 1.8 |

The column's offset comes from its five dummy positions at the left end of bands 0 and 1. A
gradient of 1%/mm moves the TRIM1 ratio by 0.007%, against its 0.09% random sigma.

Dummies. A row of dummies closes each half at top and bottom, a dummy column closes every row at
both ends, and five dummies fill the column's unused positions: 145 in the master. The DAC has
dummy rows 0 and 15 and dummy columns 0 and 6 (42). Every dummy has source, drain, gate and ring
under one metal1 plate on VDD (master) or VSS (DAC). LVS drops shorted dummies, so the schematic
carries none.

Periphery. The VBG replica MPGA, MPGB and MPGC is drawn as the core's input units are, with two
fingers and the source on the middle diffusion, each in a well on its own source (MPGA on VCM,
MPGB and MPGC on ny). MNV sits in a deep n-well whose p-well is tapped to na and whose n-well ring
is on VDD. Devices are wired up to metal3 tracks in the channel above their row, and nets that
leave a channel run on metal4 trunks at the left edge. The schematic's estimated wire and well
loads (eight capacitors) were removed, since extraction now gives them.

Supply rejection. At 1 kHz the tail current follows the supply through VBPT and the master's
inner nodes. At DC VBPT follows VDD and the tail moves 0.33 %/V. Above about 10 Hz what each node
does is set by how its capacitance divides between VDD and VSS, and a few femtofarads to VSS
count: with every extracted capacitance removed the figure is 1.6 %/V at tt, and the schematic with
its 10 fF estimates gave 3.1 %/V. The first draw read 9.1 %/V. Most of that was the coupling of
the column's and the master's nodes (pms, mbs, mb17, mb43, ma18) to VSS wires. The cascode MPMC
and the switches MPMS, MPBA and MPBB were therefore moved beside the DAC, next to their nodes, and
the DAC's outputs leave between them, so no wire of a master node crosses a VSS wire. VDD
shields on metal2 lie under the wires that cross the DAC. The figure fell to 6.5 %/V.

| figure (bias_alone, code 4 unless said) | tt | ss_cold | ff_hot |
|---|---|---|---|
| tail current (nA), extracted / schematic | 8.323 / 8.323 | 8.055 / 8.055 | 9.164 / 9.163 |
| trim step, least to greatest (%), extracted | 8.51 to 9.03 | 8.64 to 9.07 | 7.80 to 8.80 |
| largest trim step (%), schematic | 8.99 | 9.04 | 8.80 |
| tail supply rejection at 1 kHz (%/V), extracted / schematic | 6.51 / 3.08 | 7.10 / 3.34 | 5.80 / 2.76 |

The rejection row holds the tail current's change to 10 %/V: 100 mV of supply ripple at 1 kHz
then moves f0 by at most 1%, an eighth of a trim step. The schematic figures were taken before
the wire estimates were removed.

VBG replica. Drawn as the core's input units, the replica sits lower than the schematic's
one-finger devices: VBG is 0.7094 V against 0.7251 V (`blk_bias`, tt, code 4), and the input units'
forward bias falls from 0.202 to 0.190 V, inside its 0.15 to 0.25 V window. The schematic with
each of MPGA, MPGB and MPGC split into two devices of half the width gives 0.7094 V too, so the
finger width accounts for all of it. VBPC and the tail current match the schematic within 0.1%.
In the channel's `trim` bench at tt (gm_int, gm_damp and cmfb extracted), f0 at code 4 is
986.1 Hz with bias extracted against 995.0 Hz with its schematic, and the best code is 4 in both.
The run took 79 s against 45 s.

## cint

cap_mim_m3_1 density from the kit model: 2 fF/um^2 on (W + 0.15 um)(L + 0.15 um). Unit piece
W = L = 27.24 um = 1.500 pF. C_f: 3 units P->N plus 3 units N->P (swapped plates) = 9.00 pF;
C_g: 4 units a side to VSS = 6.00 pF (top plate on the node). Checked by AC: C(P-N) = 9.003 pF,
C(P total) = 15.00 pF. 14 units, 10,500 um^2 a cell.

## cmfb

The sense is two bulk-driven pairs, each on its own tail: INP against VCM (MPA1, MPB1) and INN
against VCM (MPA2, MPB2). The VCM sides' drains are summed into the VCMFB diode, a replica of half
a load stack, and the node sides' drains into a dummy stack of the same kind, so every sense unit
sees the same V_SD. With x the node's CM error and d the differential swing, both in units of
kb/2U_T, the diode current goes as tanh(x + d) + tanh(x - d), which is zero at x = 0 for any d.
The first cut put all four units on one tail with the node sides' drains tied; their sum went as
cosh(d), so a large swing read as a low CM and the loop lifted the node (design review R29).

| device | size | current at tt | why |
|---|---|---|---|
| MPT1, MPT2 (tail, VBPT) | pfet W=1 L=17.3 | 3.82 nA each | about half the former L=8.6 tail, so the cell stays under 8 nA |
| MPTC1, MPTC2 (tail cascode, VBPC) | pfet W=1 L=2 | | one a pair |
| MPA1, MPA2, MPB1, MPB2 (sense units) | pfet W=40 L=4 nf=4, own n-well, source on the inner diffusions | 1.91 (A), 1.90 (B) nA | the input unit of the gm cells (flicker, g_ds, F13) |
| MNDC, MND1..MND2B (VCMFB diode) | nfet W=1.5 L=2 over four W=1.86 L=20 | 3.81 nA | half a load stack at a 1:2 current ratio (F12, F20) |
| MNXC, MNX1..MNX2B (dummy) | as the diode | 3.83 nA | |
| MPK1..MPK3, MPCR, MPCP, MPCN (clamps) | unchanged from the first cut | 0.21 nA | |
| CFP, CFN | MIM 9.85 x 9.85 um, 0.2 pF | | feed-forward zero of the CM loop (F19) |

Hand sizing. In weak inversion the tail current goes as W/L: the bias cell's unit (W=1 L=8) gives
8.22 nA, so L = 17.3 gives 8.22 x 8 / 17.3 = 3.80 nA (3.82 nA simulated). L = 17.2, exactly twice
the former tail, ran 0.6% more current and left the CM error 1.5 mV lower at every corner; the
error moves about 3 mV for 1% of tail current. The CM transconductance of each pair is
(I_T/2) kb / 4U_T and both pairs see the CM error, so the sum is I_T kb / 4U_T, as with one shared
tail, and the loop gain and margins do not move (g_cm_ns 15.97 against 16.01 before, blk_cmfb, tt).
A mismatch between the two tails gives no CM offset to first order, because each pair splits its
own tail evenly at x = 0. What is left of the even-order term comes from kb's dependence on each
pair's own CM (the bulk junction is forward-biased): about (dkb/dV) U_T / kb^2 = 0.1 of the first
cut's term, or 2 mV where the first cut moved 19 mV.

Operating point at tt, from `cmfb_alone` with the bias cell (schematic): VCM 1.253 V, VCMFB
0.522 V, common sources 1.391 V (VCM + 0.139 V), tail V_SD 0.180 V and cascode V_SD 0.229 V
(0.179 and 0.256 V at ss_cold, 0.187 and 0.184 V at ff_hot).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cmfb: pm_bp_deg / pm_lp_deg | 72.4 / 74.5 | 76.4 / 78.4 | 67.5 / 70.1 |
| cmfb: ugf_bp_hz / ugf_lp_hz | 1533 / 1750 | 1366 / 1554 | 1745 / 1988 |
| blk_cmfb: pm_deg | 72.8 | 76.7 | 67.0 |
| blk_cmfb: cm_err_bp_mv / cm_err_lp_mv | -1.22 / -1.06 | -6.10 / -5.97 | 4.25 / 4.45 |
| blk_cmfb: idd_na (one cmfb) | 7.86 | 7.07 | 9.71 |
| blk_cmfb: g_cm_ns / lin_mv | 15.97 / 143 | 15.11 / 147 | 17.36 / 140 |
| cmfb_alone: pm_deg | 72.0 | 76.5 | 66.3 |
| startup: settle_ms | 4.67 | 5.97 | 6.44 |

Figures from `signoff sim signoff/golwen.toml cmfb blk_cmfb startup --corner C -j 2` with the
cmfb, gm_int and gm_damp extracted, and from `signoff run signoff/cmfb.toml -j 2` (cmfb_alone,
cmfb extracted, bias a schematic).

CM shift with signal. A copy of the `thd` deck that also records the common modes of BP,
(v(bpp) + v(bpn))/2, and of LP, (v(xdut.lpp) + v(xdut.lpn))/2, gives their mean over the last 10
periods against the zero-signal point (drawn core extracted):

| amp (V peak) | corner | BP shift (mV), before / after | LP shift (mV), before / after | THD (%), before / after |
|---|---|---|---|---|
| 0.20 | tt | 13.9 / 1.01 | 12.7 / 0.94 | 0.463 / 0.447 |
| 0.25 | tt | 19.1 / 1.43 | 16.6 / 1.27 | 0.728 / 0.587 |
| 0.30 | tt | 23.4 / 1.81 | 19.5 / 1.56 | 1.264 / 0.771 |
| 0.35 | tt | not run / 2.09 | not run / 1.79 | not run / 1.088 |
| 0.20 | ss_cold | 13.9 / 0.81 | 12.6 / 0.75 | 0.466 / 0.447 |
| 0.25 | ss_cold | 19.1 / 1.15 | 16.4 / 1.01 | 0.733 / 0.582 |
| 0.30 | ss_cold | 23.4 / 1.47 | 19.3 / 1.23 | 1.296 / 0.757 |
| 0.35 | ss_cold | not run / 1.74 | not run / 1.41 | not run / 1.070 |
| 0.20 | ff_hot | 12.7 / 0.91 | 12.0 / 1.20 | 0.427 / 0.434 |
| 0.25 | ff_hot | 17.0 / 0.96 | 15.8 / 1.57 | 0.627 / 0.559 |
| 0.30 | ff_hot | 19.9 / 0.39 | 18.8 / 1.83 | 0.968 / 0.705 |
| 0.35 | ff_hot | not run / -1.26 | not run / 1.92 | not run / 0.925 |

The 2 f0 ripple
of BP's CM fell from 12 mV to 0.7 mV peak at 0.25 V (tt). The transistors' 1% level (interpolated
as A^n between neighbouring points) moved from 0.278 / 0.277 / 0.302 V to 0.337 / 0.340 / 0.363 V
(tt / ss_cold / ff_hot), 1.6 to 1.8 dB. At 0.40 V, past the level, the ff_hot BP shift is -4.5 mV.

Over mismatch (the same deck at 0.30 V, tt, 10 samples, drawn core extracted), before and after:

| figure | before: range, mean, sigma | after: range, mean, sigma |
|---|---|---|
| BP shift (mV) | 21.3 to 25.0, 23.6, 1.05 | -1.18 to 3.45, 1.41, 1.36 |
| LP shift (mV) | 18.7 to 20.1, 19.6, 0.40 | 0.91 to 2.40, 1.56, 0.59 |
| BP CM at zero signal (mV from VCM) | -29.3 to 7.9, -9.5, 10.3 | -36.0 to 17.9, -6.1, 15.4 |
| LP CM at zero signal (mV from VCM) | -21.8 to 24.6, -1.0, 14.0 | -8.6 to 9.6, -0.6, 7.7 |
| THD (%) | 0.854 to 1.480, 1.104, 0.197 | 0.638 to 1.261, 0.805, 0.190 |

The zero-signal CM spread comes from the replica ratios of loads and tails, which the sense does
not change; the draws differ between the two runs because the tail devices were renamed.

Clamp (unchanged; DC sweep of both inputs against VCM, tt, first cut): current pushed into the
node 5 pA at -50 mV, 19 pA at -100 mV, 60 pA at -150 mV, 165 pA at -200 mV, 385 pA at -250 mV,
1 nA and more below. The clamp well sits 0.47 to 0.57 V above VCM (clamp_well_mv).

Layout. The sense row is A1 B1 B2 A2, common-centroid for the node sides and the VCM sides, and a
mirror image about the centre, so a linear gradient shifts the two pairs' offsets by opposite
amounts. The tail row under it holds MPTC1 MPT1 MPT2 MPTC2 in the same mirrored order, the clamp
chain has a row of its own, and the node clamps and feed-forward caps sit either side of the
rail clamp, so the INP and INN wiring are mirror images. Each sense unit has its own n-well. The
extracted wiring capacitance is 68.40 fF on INP and 68.15 fF on INN (68.9 and 71.9 fF before);
the cell is 93.4 x 56.0 um (5224 um^2).

Benches. `blk_cmfb` breaks each loop at the cmfb's sense inputs (1 GH in series, CM injection
through 1 F); the L and C are made transparent (`alter`) for the start-up transient.
`cmfb_alone` breaks the loop at VCMFB on a stand-in node (three tail and three load stacks a side)
and takes its bias lines from the bias cell at code 4 (it read 81.5 degrees at tt with the former
stand-in bias lines).

## Failures met

In the failure log (Golwen: design failures), section Bias, cint and CMFB.

## Open

- The schematic holds the VBG replica as one finger a device, so schematic runs see VBG
  15.7 mV above the drawn cell. Splitting MPGA, MPGB and MPGC into two devices of half the width
  would make both agree; it changes the schematic's operating point, so it was not done here.
- VCM moves with the trim code (the VCM source is VBPT-gated, its sink is not): below VDD by
  0.547 / 0.534 / 0.535 V at code 0 and 0.509 / 0.487 / 0.494 V at code 7 (tt / ss_cold /
  ff_hot): inside 0.45 .. 0.55, but code 0 at tt is 3 mV from the edge.
- Tail V_SD at code 7: 0.216 / 0.200 / 0.227 V: ss_cold sits on the 0.2 V line.
- idd of one cmfb is 7.86 nA at tt but 9.71 nA at ff_hot (PTAT reference).
- The sense units use nf=2 (middle diffusion as source); the gm cells could use the same trick
  against R1 (their owners' call). Their input units should otherwise match the bias replica.
- blk_cmfb uses stand-in nodes (tail and load stacks), not gm_int/gm_damp; the channel's own
  cmfb bench (pm_bp_deg, pm_lp_deg) is for the integrator.
- The stand-in nodes of blk_cmfb and cmfb_alone have no differential feedback, so over mismatch
  their two sides part by 0.5 to 0.7 V (cmfb_alone, tt) and their CM errors and settling times
  are not the cell's. The CM offset over mismatch is taken from the channel.
