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

- MNV (VCM) needs a deep n-well p-well in layout; its schematic bulk is its source.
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
