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
- cmfb: tail L = 8.6 (7.88 nA at tt); the diode and dummy stacks are four W=1.86 L=20 in series,
  half a load stack of two W=2 L=20 (CM error under 6 mV); a 0.2 pF MIM from each node to VCMFB
  is a feed-forward zero of the CM loop (phase margin 61 to 74 degrees in blk_cmfb); the clamp
  reference is a regular-Vt W=80 L=1 pfet, whose well sits 0.47 to 0.57 V above VCM.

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
  **MNV needs an isolated p-well (deep n-well) in layout.**
- VBG = VCM - VSG(A) + VSG(B) - VSG(C), each pfet in a well on its own source (A's on VCM):
  A, C (W=40 L=1, 0.43 nA) at 1/48 of the input unit's density, B (W=1.5 L=1, 1.16 nA) at
  about its density; 48 x 48 = exp(0.2/U_T), so the input unit's source sits 0.2 V above its
  bulk, PTAT like the junction it stands for.
- VBPR (removed since, design review R19): a pass gate from VBPT while TEST = 1.
  IAMP: 12 units (0.5 IREF) through a cascode and a TEST switch into a 1:1 pfet mirror (L=8),
  output switch; mirror gate pulled to VDD while TEST = 0.
- Start-up: every current comes from IREF through mirrors; no loop can rest at zero (see F6).

## cint

cap_mim_m3_1 density from the kit model: 2 fF/um^2 on (W + 0.15 um)(L + 0.15 um). Unit piece
W = L = 27.24 um = 1.500 pF. C_f: 3 units P->N plus 3 units N->P (swapped plates) = 9.00 pF;
C_g: 4 units a side to VSS = 6.00 pF (top plate on the node). Checked by AC: C(P-N) = 9.003 pF,
C(P total) = 15.00 pF. 14 units, 10,500 um^2 a cell.

## cmfb

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ugf_bp_hz / pm_bp_deg | 3813 / 78.6 | 3357 / 79.9 | 4368 / 76.8 |
| ugf_lp_hz / pm_lp_deg | 2245 / 86.0 | 1939 / 86.5 | 2654 / 84.9 |
| cm_gain_bp_db / cm_gain_lp_db (1 Hz) | 62.8 / 56.7 | 62.8 / 56.7 | 62.8 / 56.7 |
| cm_err_bp_mv / cm_err_lp_mv | 0.74 / 0.73 | -4.50 / -4.57 | 8.01 / 7.76 |
| idd_na (one cmfb) | 7.79 | 7.49 | 8.76 |
| g_node_ns (per side, differential) | 0.023 | 0.020 | 0.340 |
| settle_ms (VDD ramp, nodes from 0 V) | 0.79 | 0.99 | 0.62 |

Operating point at tt (BP): VCMFB 0.483 V, sense common source 1.419 V (VCM + 0.14 V), tail
V_SD 0.235 V, side A 1.75 nA a unit, side B 1.59 nA a unit (3.18 nA into the diode), clamp
source node 1.349 V, clamp current 1.1 nA (all into MPCR).

Clamp (DC sweep of both inputs against VCM, tt): current pushed into the node 5 pA at
-50 mV, 19 pA at -100 mV, 60 pA at -150 mV, 165 pA at -200 mV, 385 pA at -250 mV, 1 nA and
more below (the sense wells' junctions add to it when the node is far down). Onset is
exponential (nU_T ln 1600 = 0.25 V); it does nothing at the +-30 mV of normal operation.

Bench: the loop is broken at the cmfb's sense inputs (1 GH in series, common-mode injection
through 1 F); the L and C are made transparent (`alter`) for the start-up transient.

## Failures met

In the failure log (Golwen: design failures), section Bias, cint and CMFB.

## Open

- MNV (VCM) needs a deep n-well p-well in layout; its schematic bulk is its source.
- VCM moves with the trim code (the VCM source is VBPT-gated, its sink is not): below VDD by
  0.547 / 0.534 / 0.535 V at code 0 and 0.509 / 0.487 / 0.494 V at code 7 (tt / ss_cold /
  ff_hot): inside 0.45 .. 0.55, but code 0 at tt is 3 mV from the edge.
- Tail V_SD at code 7: 0.216 / 0.200 / 0.227 V: ss_cold sits on the 0.2 V line.
- idd of one cmfb is 7.79 nA at tt but 8.76 nA at ff_hot (PTAT reference); bias 29.6 nA there.
- The sense units use nf=2 (middle diffusion as source); the gm cells could use the same trick
  against R1 (their owners' call). Their input units should otherwise match the bias replica.
- blk_cmfb uses stand-in nodes (tail and load stacks), not gm_int/gm_damp; the channel's own
  cmfb bench (pm_bp_deg, pm_lp_deg) is for the integrator.
