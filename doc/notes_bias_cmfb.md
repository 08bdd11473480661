# Notes: bias, cint, cmfb (first cut)

Figures come from `signoff sim signoff/golwen.toml blk_bias|blk_cmfb --corner C --schematic`
at code 4 unless a code is named.

## Revision for the corners and the drawn core

The sections after this one describe the first cut. The revision changed the following, from
`blk_bias` and `blk_cmfb` runs (schematic, the three corners) and the whole channel run.

| figure (blk_bias, every code) | tt | ss_cold | ff_hot |
|---|---|---|---|
| tail current, codes 0 / 4 / 7 (nA) | 5.35 / 8.22 / 11.41 | 4.89 / 7.54 / 10.49 | 6.22 / 9.49 / 13.11 |
| trim step, least to greatest (%) | 10.3 to 12.7 | 10.4 to 12.8 | 10.2 to 12.5 |
| VDD - VCM (V) | 0.547 | 0.568 | 0.523 |
| tail unit V_SD, least (V) | 0.130 | 0.132 | 0.133 |
| tail cascode V_SD, least (V) | 0.197 | 0.223 | 0.152 |
| pairs' source above VCM (V) | 0.186 to 0.214 | 0.180 to 0.208 | 0.201 to 0.229 |

- Trim: the master is 13 tail units in series, 4 in parallel; a second column of 14 x 2 joins it
  through a switch while TRIM2 = 0, which divides the tail current by about 1.54. The DAC has 9
  fixed units (L = 8.6) and 1 + 2 switched ones. The stacked master conducts 0.71 of its ideal W/L
  ratio at every corner, so the counts come from that measured ratio.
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
