# gm_int and gm_damp: design notes

First cut, schematic level, trim code 4. Figures come from the block benches
`blk_gm_int` and `blk_gm_damp` (`signoff sim ... --schematic`), run at tt, ss_cold and
ff_hot, biased by the `bias` cell as it stood when this cut was run (it was still being worked on). The sizing was first done with bench replicas of the bias lines (kit devices fed by
bench currents); the figures moved by at most 2% when the benches switched to `bias`.

## Revision for the corners and the drawn core

The input units became W=40 L=4 with 4 fingers (source on the two inner diffusions) and the load
units two W=2 L=20 in series; both cells are drawn and the block benches now simulate them
extracted. The table below comes from the block benches in the whole `signoff run
signoff/golwen.toml` of 25 December 2026 (code 4, bias cell as schematic). The sections after it
describe the first cut.

| figure | gm_int tt | gm_int ss_cold | gm_int ff_hot | gm_damp tt | gm_damp ss_cold | gm_damp ff_hot |
|---|---|---|---|---|---|---|
| G or GQ (nS) | 161.2 | 148.3 | 183.2 | 72.4 | 66.6 | 82.2 |
| kb | 0.169 | 0.154 | 0.190 | 0.146 | 0.133 | 0.165 |
| node conductance a side (nS) | 1.53 | 1.46 | 1.66 | 1.43 | 1.37 | 1.55 |
| input conductance (nS) | 0.029 | 0.017 | 1.00 | 0.013 | 0.008 | 0.40 |
| flicker corner (Hz) | 110 | 124 | 96 | 100 | 112 | 87 |
| noise at 1 kHz (nV/rtHz) | 1020 | 1023 | 1011 | 2139 | 2147 | 2125 |
| supply current (nA) | 49.3 | 45.2 | 56.9 | 51.2 | 47.0 | 59.1 |
| V_SD of tail unit / cascode (V) | 0.145 / 0.201 | 0.146 / 0.226 | 0.149 / 0.157 | 0.150 / 0.200 | 0.151 / 0.225 | 0.155 / 0.156 |

The node losses of the channel fell from 11.7-15.2% to 6.0-8.6% of GQ; at ff_hot the input
conductance of G2's units (1.0 nS, forward-biased wells) and the stacks' output conductance lead
what is left.

## Node losses and the cross-coupled pair

Each node's losses are mostly the input units' drain conductance: at V_SD = 0.2 V an input unit
gives g_ds = 0.73 nS at 12 nA, the kit's lowest over L and W/L, and no cascode fits above a unit
whose source sits only 0.2 V over its drain. With G = 2.2 GQ the drains alone make
(2Q + 1) U_T / (kb V_A), about 6% of GQ, at every corner. gm_damp therefore holds a cross-coupled
pair on BP (MXP, MXN: W=2 L=4, bulks on FBP and FBN, drains crossed) whose tail is ten tail units
in series on VTQ (MX1 to MX10, cascode MXC). Its negative conductance, 4.4% of GQ, follows GQ over
corners, codes and test mode, and leaves the junctions' part, which grows at ff_hot. The model's
gm_damp bench sees it as the FB pins' current. Node losses, extracted core at code 4: 1.29 /
1.52 / 4.12% (tt / ss_cold / ff_hot), against 6.0 / 6.2 / 8.6% before; the tails went from
L = 9 to 8.6 to hold Q at 2.17 / 2.17 / 2.12.

## gm_int

One bulk-driven pair on a cascoded tail of 6 tail units (W=1 L=8 on VBPT, cascodes W=1 L=2 on
VBPC), two input units a side (pfet W=10 L=1, gates on VBG, each its own instance and n-well),
3 cascoded load units a side (nfet W=1 L=8 on VCMFB, cascodes W=1 L=2 on VBNC). OUTP is the drain
of the units whose bulk is INN.

Hand sizing: G = kb I_T / 2U_T = 151 nS with I_T = 40 nA needs kb = 0.195; the bench measures
kb = 0.193 (G x 2U_T / I_DD), so G = 148 nS at tt, 2% under the target, which the trim takes.

The input units have 2 fingers of 5 um, with the kit symbol's D pin (the middle diffusion) on the
common source CS and the outer diffusions on the output. The source-well junction is forward biased
by V_SD = 0.2 V (drain CM = bulk CM); with the source in the middle it keeps only gate-edge
perimeter, and its conductance drops from 2.46 nS to 0.14 nS a unit at ff_hot (W and L unchanged,
so the channel, kb and VBG stay those of the unit). The layout must keep the common source in the
middle diffusion of each unit.

## gm_damp

Two bulk-driven pairs, (INP, FBP) on CS1 and (INN, FBN) on CS2, one input unit a side, each pair
on 3 tail units on VTQ with cascodes on VBPC; OUTP = drains of the FBP and INN units, OUTN = drains
of the FBN and INP units; 3 cascoded load units a side. i(OUTP) - i(OUTN) = GQ ((INP - FBP) -
(INN - FBN)); the bench shows GQ from IN and from FB equal to 5 digits.

### How Q trims

Q = w0 C1 / (GQ + g1 + g2 C1/C2) with w0 C1 = G sqrt(C1/C2), C1 = 25 pF (24 + 1 pF load), C2 = 24 pF.
With the bench's node figures at tt (g1 = G1's drains + GQ's drains + G2's and GQ's wells = 5.6 nS,
g2 = G2's drains + G1's wells = 2.9 nS), Q = 2 needs GQ = 66 nS, 0.89 of the 74 nS that 3 tail
units of L=8 give. The tail count is the coarse knob (a unit more or less moves GQ by 33%); the
tail unit's L is the fine one: at L=9 a unit carries 0.889 of the L=8 master's current at all three
corners (0.889 tt, 0.888 ff_hot, 0.890 ss_cold). W is a poor knob on this kit: W=0.9 gives 0.974
and W=0.8 0.954 (narrow-width effect). So gm_damp's tail units are W=1 L=9.

Estimated Q from the block figures alone (no CMFB wells, no mismatch):

| corner | G (nS) | GQ (nS) | g1 (nS) | g2 (nS) | Q |
|---|---|---|---|---|---|
| tt | 148.8 | 66.7 | 5.60 | 2.92 | 2.02 |
| ss_cold | 138.6 | 62.3 | 4.62 | 2.41 | 2.04 |
| ff_hot | 164.3 | 73.5 | 6.74 | 3.61 | 2.00 |

The CMFB's sense wells still add to g1 and g2 and will pull Q down; retune L of gm_damp's tail
units once the channel's `ac` bench measures Q (L=8.5 gives about 0.94, L=10 about 0.80).

## Figures (block benches, schematic, code 4, biased by `bias`)

| figure | gm_int tt | ss_cold | ff_hot | gm_damp tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| g_ns / gq_ns | 148.8 | 138.6 | 164.3 | 66.7 | 62.3 | 73.5 |
| kb | 0.192 | 0.179 | 0.212 | 0.194 | 0.181 | 0.214 |
| lin_mv (1% from linear) | 51 | 51 | 51 | 101 | 99 | 103 |
| v_l_mv (tanh fit) | 280 | 275 | 282 | 568 | 560 | 567 |
| i_sat_na (tanh fit) | 41.6 | 38.1 | 46.4 | 37.9 | 34.8 | 41.6 |
| g_node_ns (differential, per node) | 2.91 | 2.41 | 3.24 | 2.67 | 2.20 | 2.98 |
| g_node_cm_ns | 0.018 | 0.018 | 0.058 | 0.017 | 0.017 | 0.056 |
| g_in_ns (differential, per input) | 0.0095 | 0.0044 | 0.370 | 0.0041 | 0.0020 | 0.150 |
| vn_nv_rthz (1 kHz) | 1534 | 1557 | 1503 | 3154 | 3192 | 3099 |
| vn100_nv_rthz (100 Hz) | 3047 | 3153 | 2920 | 6126 | 6327 | 5886 |
| idd_na | 40.0 | 36.4 | 45.8 | 35.6 | 32.4 | 40.6 |
| vsd_in_v | 0.197 | 0.208 | 0.206 | 0.193 | 0.204 | 0.201 |
| vsd_tail_v | 0.234 | 0.214 | 0.246 | 0.239 | 0.219 | 0.252 |
| vds_load_v | 0.381 | 0.451 | 0.307 | 0.385 | 0.455 | 0.312 |
| vsd_tcasc_v (tail cascode) | 0.094 | 0.085 | 0.058 | 0.092 | 0.084 | 0.056 |

gm_damp's lin_mv, v_l_mv and noise are referred to the differential IN drive (INP - INN); each
pair sees half of it, so they are twice a single pair's. i_sat_na is the sum of both pairs.

Node losses against R1: gm_damp adds 2.98 nS (drains) + 0.15 nS (its FB well) = 3.13 nS to each
BP node at ff_hot, 4.3% of its GQ (budget 5%, 3.75 nS). gm_int adds 3.24 nS (drains) to its
output node and 0.37 nS (wells) to its input node at ff_hot. The drains dominate: the input
units' g_ds at V_SD = 0.2 V (1.25 nS a unit at tt, 1.48 at ff_hot). The common-mode node
conductance is small (0.02-0.06 nS) because the cascoded tail fixes the pair's total current.

## Operating point at tt (1.8 V, 27 C, code 4, from `bias`)

VCM 1.276, VBG 0.786, VBPT 0.880, VBPC 0.674, VBNC 0.909, VCMFB 0.483 (gm_int) / 0.478 (gm_damp).
gm_int: CS 1.473, tail drains 1.566, load drains 0.381; tail unit 6.67 nA, input unit 10.0 nA,
load unit 6.67 nA, supply 40.0 nA. gm_damp: CS1 = CS2 1.469, tail drains 1.561, load drains
0.385; tail unit 5.93 nA (L=9), input unit 8.89 nA, supply 35.6 nA. Every device is in weak
inversion and saturated: input units V_GS 0.49 V against V_th 0.97 V, V_SD 0.20 V against
V_DSsat 0.041 V; tail units V_SD 0.233 V (V_DSsat 0.058); tail cascodes V_SD 0.090 V (V_DSsat
0.049, the thinnest margin); load units V_DS 0.381 V (0.045); load cascodes 0.89 V.

## Failures met

In the failure log (Golwen: design failures), section Transconductors.

## Open

- **Bias**: the benches use `bias` as it stood while it was still being worked on; rerun them
  when it lands. Seen from these benches: at ff_hot VBPC leaves the tail cascode 0.056 V of V_SD
  (the tail unit gets 0.25 V instead of 0.2 V), under 2 V_DSsat; and the VBG replica should be an
  input unit drawn as in these cells (2 fingers, source in the middle).
- **Flicker (R10)**: the corner is about 450 Hz for the input units and 700 Hz for the load units
  at tt, not 150 Hz. At 100 Hz the load units' 1/f noise is 2.7x their shot noise, the input
  units' 2.1x. A trial on gm_int with load units W=2 L=16 (4x area, same W/L) cut vn100 from
  3.05 to 2.14 uV/rtHz (vn 1.53 to 1.30); with input units W=40 L=4 (4 fingers, sources inner) as
  well, to 1.86 and 1.31 uV/rtHz, near the 150 Hz rule (a rough trial: VBG was not re-derived for
  the larger input unit). Both are shared units (bias master, CMFB diode, VBG replica), so this is
  a change to the block contract, not made here.
- **Drain g_ds**: an input unit W=40 L=4 would also halve its g_ds (0.77 against 1.48 nS at
  ff_hot) for 4% less kb; same contract change.
- Q above leaves out the CMFB's wells; mismatch (separate unit instances are drawn for it) and
  input CM off VCM (R7) are not run yet.
- The tail cascode has 0.09 V of V_SD at tt and 0.056 V at ff_hot: the thinnest margin, set by
  VBPC and VCM = VDD - 0.5 V (tail unit + cascode + input V_SD share 0.5 V).

## Trial: longer input units (not adopted)

A trial in a scratch copy of the project, input units of gm_int and gm_damp at W = 40 L = 4
(4 fingers, the common source on the inner diffusions; the cmfb's sense units and the bias's VBG
devices unchanged), schematic, code 4:

| figure | tt | ss_cold | ff_hot | the first cut at tt |
|---|---|---|---|---|
| ac loss_pct (node losses over GQ) | 5.08 | 4.94 | 10.85 | 13.3 |
| ac f0_hz / q | 855 / 2.20 | 713 / 2.21 | 1070 / 2.09 | 968 / 2.04 |
| blk_gm_int kb | 0.176 | 0.163 | 0.197 | 0.192 |
| blk_gm_int g_node_ns | 1.00 | 0.82 | 1.16 | 2.91 |
| blk_gm_int fc_hz (flicker corner) | 188 | 206 | 168 | 298 |
| blk_gm_damp fc_hz | 170 | - | - | 267 |
| noise vn_in_uvrms | 124.3 | - | - | 135.1 |
| blk_gm_int vsd_in_v | 0.222 | 0.234 | 0.232 | 0.197 |

The drains' g_ds falls by two thirds, but at ff_hot the larger source junctions, forward biased by
V_SD = 0.23 V, put the losses back at 11%; the flicker corner stays above 150 Hz; kb falls by 8%,
so f0 at code 4 drops 12% and the trim offset, GQ's tail (L = 9 to about 8) and the amplitude
loop's lock would all have to be redone. Not adopted in the first cut: R1 and R10 want a lower
V_SD of the input units (VBG) together with the longer unit, sized at the three corners at once.
In the noise of this trial the loads' channel noise ("id") led with 60% of the output noise power,
their flicker 18%, the input units 15%.
