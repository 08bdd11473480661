# amp_loop: design notes

Schematic level, trim code 4. Channel figures come from `osc` (`signoff sim signoff/golwen.toml
osc --corner C --samples 0 -j 3`, post script `python3 -m measure osc`); block figures from
`blk_amp_loop`, which runs the cell on the real `bias` cell and a behavioural resonator. Scratch
runs are the `osc` run decks of each corner with the cell's inner nodes and device currents
written out.

## The loop

In test mode the crossbar (MXN/MXP) reverses gm_damp's output, so the BP node sees
g - GQ'(I_TQ), where I_TQ is the current of the VTQ diode MTQ (a tail-unit replica). The loop
measures BP^2 + LP^2, which is flat over the cycle because LP is BP in quadrature, compares it
with a reference current at node P and sets I_TQ from the difference:

- proportional: I_P = min(k D, I_cl), D the deficit taken by the diode MPP, k = 6 (MPPO),
  I_cl = 4.5 nA (MNQCL and MNQCL's copy MNPCL); while D is over I_b = 0.38 nA a 5 nA boost
  (MPBS, MPBW) drives the clamp, so that growth runs at full rate;
- integral: I_A from MA (L = 80) on C_A (10 pF, node VA); C_A takes a copy of D (MPPI) and gives
  back I_x = 0.1 nA (MIX), but only while D is under I_th = 0.13 nA (window comparator MPPC,
  MNTH), so C_A holds during growth and cannot wind up.

The proportional path carries the lock. At tt and ss_cold the lock tail (0.37 to 0.40 nA) is under
k I_x, so D settles at I_TQ / k (about 0.06 nA) and C_A runs down from its start value of 0.03 nA;
at ff_hot the lock tail (0.7 nA) is over k I_x, D rises to I_x and C_A supplies the rest. Either
way the integral moves I_TQ by a few hundredths of a nA after the amplitude arrives, which moves
the amplitude by under 0.3 mV.

Definitions used by the `osc` figures:

- deficit: the current of the deficit diode MPP, I_ref - (I_DS - I_DR), averaged over the last
  ten cycles of the run (`deficit_na`);
- ripple: the peak-to-peak of that same current over the same ten cycles (`ripple_na`);
  `ripple_ratio` is ripple over deficit.

## Detector

Each of BPP, BPN, LPP, LPN drives a high-pass node H (C_H = 0.45 pF MIM into the gate of one
squarer unit; resistor to VBL). The four squarer units (nfet W = 2 L = 10) and four replica units
of the same size share one tail (MST, 16 nA from IAMP). The signal units' drains go to the
signal diode MPS, whose copy MPSC sources I_DS into P; the replica units' drains sink I_DR from P
directly, so only one mirror carries the bias current. With the gate swing a = r A / 2 on each
unit (A the differential peak, r the high-pass ratio), a unit's mean current grows by
I0(a / n U_T) - 1, about (a / n U_T)^2 / 4, and the four sum to a constant times
(BP^2 + LP^2), free of ripple to fourth order.

Replica gates. Each replica unit has its own node HR1..HR4 with the same resistor and switch
devices as the H nodes; HR1 and HR2 take 0.22 pF from each of BPP and BPN, HR3 and HR4 from each
of LPP and LPN. They follow the common mode of BP or LP in the same ratio as the H nodes and see
no differential signal, so a common-mode step or a common-mode swing at f0 on BP (from unequal
BPP and BPN swings) cancels in I_DS - I_DR. The same devices on all eight nodes also make their
junction currents alike: with the simulator's gmin those currents hold the H nodes 1 to 5 mV
below VBL, which a replica gate on VBL itself would read as 3 to 15 % of the bias.

Resistors. In test mode each H and HR node is tied to VBL by two nfets W = 0.5 L = 20 in series
(MRT, about 1 Gohm), gate VRBT from the diode MRBT fed 0.15 nA from VPB. VBL is a tail-unit
diode (MPBL) at IAMP, a local copy of VBPT, so no bias current enters VBPT itself (a first try
returned 0.3 nA into VBPT through the diode MRB and moved the test-mode f0 by 7 %).

Normal mode. Each input reaches its three caps (C_H and two C_R) through a pfet switch MCS that
is open while TEST = 0; the common plate node (XBP, XBN, XLP, XLN) is then parked at VCM by MCP.
BP sees only MCS's junction: 9 pS and 13 fF in `benches/model/amp_loop.sp` at tt, against 8 pS
and 19 fF for the rectifier cell and 308 pS and 507 fF for the first quadrature version. The
switches are pfets because the plates sit at VCM, 0.55 V below VDD, where an nfet gated from VDD
would not conduct at ff_hot.

The H and HR nodes stay on VBL in normal mode (MHS, gate PLB = NAND(TEST, AZB), so also during AZ),
and VBL is kept alive by MNBK, a copy of the reset replica's current (MRR, gates on VBPT, so nothing
flows into VBPT). VBL then sits 0.19 V (1.087 against 0.900 V at tt) above its test-mode value, and
when TEST rises each input gives 0.9 pF times that step to its H nodes. With the H nodes floating
instead, they rested near 0 V and their step to VBL at TEST's rise threw 0.8 pC a pin onto BP, LP
and VCM: VCM rose 209 mV and LP's common mode 125 mV at ff_hot. Now the start transient is the
loop's own (`osc` at ff_hot, 1 to 3 ms: VCM -16 to +19 mV, BP's common mode -49 to +61 mV, LP's -7
to +17 mV, against -16 to +20, -45 to +66 and -6 to +20 mV with the first quadrature version, whose
H nodes MRN held at VBPT). In normal mode amp_loop's only connection to VBPT is the VTQ switch (MVN,
MVP), whose junctions carry 2.8 pA at tt with the simulator's gmin.

Exponential rectification. The nfet resistor conducts as exp(-V/U_T) in its source terminal, so
the H node settles U_T ln I0(a/U_T) above VBL, about 2 mV at 40 mV. This shift raises the signal
units' current as much again as the cosh term, with no device mismatch in it, but it builds up
with the high-pass time constant (1 to 3 ms), so half the detector lags the amplitude. With
k = 6 the amplitude arrives within 2 ms of the boost's end and the lag costs 1 to 2 % of
overshoot; a symmetric pseudo-resistor was not needed.

Offset store. The squarer signal is about 5 % of each branch's bias, so a 1 % mismatch of the
branches would move the amplitude by about 10 %. The cell stores that mismatch when TEST rises:
during AZ (the first 1.3 ms; delay TD from MPD into CD, inverters and a NAND), the H and HR nodes
are switched to VBL (no signal into the squarers), MPP and the reference are off, and the memory
MCM, diode-connected through MCS, takes whatever current balances P with MNMB's 0.5 nA. When AZ
falls, MCS opens and MCM keeps that current, MPP and the reference (MNPRS) come in, and D starts
at exactly I_ref. Two details hold the stored current over the 40 ms. MCS sits in its own well
on CMG, so that no junction on CMG is biased (a first version with the well at VDD lost 1.6 pA
onto CMG through junction gmin and moved the amplitude by 10 mV over the run). MCM is five units
of MPP's size under a cascode MCC (gate VPB): its drain stays put when P moves from its AZ value
to its value at lock, and P at lock sits within about 0.05 V of CMG. Without the cascode, a
single wide MCM (W = 5 L = 8) left P 0.1 V above CMG and CMG crept 6 mV over the run at ff_hot
(49 mV there against 40 mV at tt); five units without the cascode moved tt to 35 mV, because
MCM's drain then moved 0.07 V after AZ.

## Hand estimates and sizes

| device | size | reason |
|---|---|---|
| MQ, MQR | nfet W = 2 L = 10, 8 units | weak inversion at 2 nA (IC about 0.03); gate 0.08 pF |
| CH | MIM 15 x 15 um, 0.45 pF | r = 0.85 with the unit's gate; about 0.5 pF of load a side in test mode, equal on BP and LP |
| CR | MIM 10.5 x 10.5 um, 0.22 pF, two on each HR | HR's common-mode ratio equal to H's |
| MCS, MCP | pfet W = 0.42 L = 0.5, one each per input | about 30 kohm on at VCM, a pole near 5 MHz with 0.9 pF |
| MNBK | 2 x nfet W = 2 L = 20 on VAR | half of MAR's W/L, 0.07 nA by hand; the cell's normal-mode current rose by 0.16 to 0.18 nA with it (not traced) |
| MRT | 2 x nfet W = 0.5 L = 20 | about 1 Gohm at 0.15 nA in MRBT; nfet W = 0.42 L = 20 stopped the op at ss_cold |
| MST | 2 x nfet W = 8 L = 16 | I_T = 16 nA from IAMP |
| MPS, MPSC | 2 x pfet W = 20 L = 20 each | the bias mirror; its mismatch is stored with the rest |
| MNPR | 10 x nfet W = 2.15 L = 19 | I_ref about 0.67 nA: sets the amplitude |
| MCM, MCC, CMH | pfet W = 1 L = 8, 5 units each, MIM 5 pF | memory at 0.5 nA (MNMB) with its cascode; 5 pF holds it within 1 mV over 40 ms |
| MIX, MNTH, MNTB | nfet L = 8, W = 1, 1.3, 3.8 on NS (0.1 nA) | I_x, I_th, I_b |
| MPPO | pfet W = 1 L = 8, mult = 6 | k = 6 (6.6 measured, I_P over D) |
| MAR | 2 x nfet W = 4 L = 20 | reset replica at 8 x MA's W/L: I_A starts at 1/8 of MRR's 0.15 nA |
| CA | MIM 71 x 71 um, 10 pF | integral time constant n U_T C_A / I_A, 4 to 40 ms over the lock's I_A |

Loop. The envelope obeys dA/dt = c (I_TQ - I_lock) A, c about 200 /s per nA (measured with the
first cut). The detector's slope near lock is g_e = 2 I_sig / A, about 0.028 nA/mV, so the
proportional crossover is c k A g_e = 200 x 6.6 x 40 x 0.028, about 1500 rad/s; the P node pole
at D = 0.06 nA and 0.3 pF is near 5500 rad/s. Growth at the clamp: 1 / (c (I_cl - I_lock)),
about 1.2 ms.

Start value of the integral. With k = 3 the lock needed I_A = I_lock - k I_x, 0.09 nA at tt,
while C_A started at 0.22 nA. The amplitude then overshot by (0.22 - 0.09) / (k g_e), about
1.5 mV (2.3 mV simulated, 6.1 %), and came down only as fast as C_A unwound, over some 20 ms,
which put the slow mismatch samples past the post script's window. With I_A starting at 0.03 nA,
under the lock value at every corner, and k = 6, the start error is at most 0.03 / (k g_e) =
0.2 mV. At ff_hot I_A must rise to about 0.05 nA; D sits at I_x, inside the window, and the
amplitude is low by at most (I_lock - k I_x) / (k g_e), 0.3 mV, while it does.

Lock deficit. In the proportional lock D = (I_lock - I_A) / k = (0.40 - 0.02) / 6.6 = 0.058 nA
at tt (0.058 simulated). The amplitude is then above the integral lock point by
(I_x - D) / g_e = 1.5 mV (2.1 mV simulated). The ratio of ripple to deficit grows with k, since
the ripple comes from the squarer units and the deficit falls as 1 / k.

## Results

All runs on the schematic of bias, amp_loop and cint, the other cells extracted, code 4.

Channel `osc` (`signoff sim signoff/golwen.toml osc --corner tt,ss_cold,ff_hot --samples 0 -j 3`):

| corner | settle_ms | fdev_pct | ripple_pct | amp_mv | overshoot_pct | thd_pct | deficit_na | ripple_na | ripple_ratio |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7.36 | 2.85 | 0.06 | 39.10 | 1.44 | 0.0192 | 0.0583 | 0.00722 | 0.124 |
| ss_cold | 9.78 | 2.94 | 0.06 | 40.85 | 1.47 | 0.0319 | 0.0561 | 0.0101 | 0.179 |
| ff_hot | 6.64 | 3.14 | 0.31 | 43.02 | 0.17 | 0.0302 | 0.0976 | 0.00999 | 0.102 |

Mismatch (`signoff sim signoff/golwen.toml osc --corner tt --samples 20 -j 3`): every one of the
20 samples gives figures.

| figure | min | max | mean | sigma |
|---|---|---|---|---|
| amp_mv | 37.3 | 41.1 | 39.2 | 1.01 |
| overshoot_pct | 0.851 | 2.57 | 1.57 | 0.386 |
| ripple_ratio | 0.147 | 0.675 | 0.366 | 0.144 |

The three samples whose ripple_ratio is over 0.5 have a deficit of 0.056 to 0.066 nA and a ripple of
0.030 to 0.042 nA (see Open). The first quadrature version gave 36.41 to 39.91 mV with four samples
unmeasured, overshoot up to 6.6 %.

Crossings (`signoff sim signoff/sweeps/crossings.toml osc --corner x_ff_lv_hot,...,x_fs
--samples 0 -j 3`):

| crossing | amp_mv | overshoot_pct | settle_ms | ripple_ratio |
|---|---|---|---|---|
| x_ff_lv_hot | 42.87 | 0.64 | 5.8 | 0.096 |
| x_ss_hv_cold | 37.63 | 0.97 | 10.0 | 0.158 |
| x_ss_lv_hot | 41.22 | 3.05 | 11.6 | 0.118 |
| x_ff_hv_cold | 37.16 | 1.07 | 8.3 | 0.125 |
| x_tt_caps_high | 38.71 | 1.38 | 8.3 | 0.131 |
| x_tt_caps_low | 39.66 | 1.47 | 6.6 | 0.124 |
| x_sf | 39.96 | 1.23 | 7.6 | 0.121 |
| x_fs | 38.51 | 1.87 | 6.2 | 0.133 |

Normal mode, channel at tt (`signoff sim signoff/golwen.toml ac thd noise power --corner tt
--samples 0 -j 3`): f0 982.5 Hz, q 2.170, loss_pct 1.28, thd 0.067 %, noise 99.6 uVrms, power 349.5
nW. The rectifier cell gave f0 982.5 Hz, q 2.171, loss_pct 1.29 and 350.0 nW on the same core. The
first quadrature version drew 4.8 nW more and added 0.8 % of GQ to the node loss. `model --corner
tt`: every row met (dr 67.2 dB, model_agreement 0.46 dB, model_q 2.156, model_thd 0.066 %, cm_shift
2.56 mV).

`blk_amp_loop` (`--corner tt,ss_cold,ff_hot --samples 0`): idd_normal_na 0.539 / 0.607 / 0.612 (0.60
to 0.77 with the rectifier cell); amp_mv 39.9 / 40.0 / 48.8, overshoot_pct 1.8 / 3.3 / 4.9,
settle_ms 5.1 / 6.2 / 10.2.

## Open

- ripple_ratio under mismatch: the squarer units' gain mismatch (W = 2 L = 10) leaves a 2 f0 term
  of 0.007 to 0.035 nA, against a deficit of about 0.06 nA in the proportional lock. Larger units
  cost input load; a smaller k raises the deficit but gives back the overshoot margin.
- The amplitude still rises with temperature: the detector scales with U_T, and I_ref / I_T is
  8 % higher at ff_hot (the reference is a ten-segment stack, the tail a two-segment one).
  Drawing both from one unit device would take out the second part.
- `blk_amp_loop` locks at 48 mV at ff_hot (no row): its resonator has no temperature-dependent
  node loss, so its lock tail stays at 0.37 nA and the loop locks on the proportional path there
  too.


## History: first quadrature version (k = 3)

The first cut of this detector had k = 3 and C_A reset to 0.22 nA, and in normal mode a resistor
MRN (W = 0.5 L = 20, about 4 Gohm) held the H nodes at VBPT, its gate from a diode MRBN fed from
VBPT and taken back out by MNRN. After the merge of gm_damp's cross-coupled pair and the odd CM
sense it gave, in `osc` (schematic amp_loop, bias and cint, `--samples 0`): amp 37.59 / no figure
/ 43.71 mV and overshoot 6.15 / - / 0.54 % at tt / ss_cold / ff_hot, settle 17.8 / - / 9.9 ms;
ss_cold settled too late for the post script (18 cycles after settling). In normal mode MRN and
the caps loaded BP with 308 pS and 507 fF, and VBPT carried MRBN's current. Scratch runs from
there (amp_mv / overshoot_pct):

| change | tt | ss_cold | ff_hot |
|---|---|---|---|
| normal-mode switches and parked plates, MRN removed | 36.40 / 6.10 | no figure | 42.37 / 0.43 |
| and C_A reset to 0.11 nA, I_th = 0.25 nA | 36.42 / 9.02 | 38.99 / 4.56 | 42.40 / 0.16 |
| and k = 6, C_A reset to 0.03 nA, I_th = 0.13 nA | 38.49 / 1.32 | 40.80 / 1.49 | 42.29 / 0.20 |
| and MNPR W = 2.15 | 39.09 / 1.42 | 41.32 / 1.85 | 42.99 / 0.30 |

The wider window of the second row let C_A wind up from 0.18 to 0.32 nA while the amplitude was
still arriving. In the last two rows the H nodes floated in normal mode, which gave the start
transient described under Normal mode; closing the input switches only after AZ sent that charge
into VCM instead (VCM 560 mV above BP's common mode at tt) and was not kept.

## History: the rectifier detector

The sections below record the earlier detectors (a full-wave rectifier of BP alone) and why they
were replaced.

### The loop

In test mode the crossbar (MXN/MXP) reverses gm_damp's output, so the BP node sees
g - GQ'(I_TQ), where I_TQ is the current of the VTQ diode MTQ (a tail-unit replica; each gm_damp
pair's tail is 3 units of L = 9 on VTQ). Two currents are pulled out of MTQ:

- proportional: I_P = min(k I_def, I_cl), with I_def = (I_pref - mean I_det)+ the deficit taken
  by the diode MPP, k = 5 (MPPO), I_cl = 4.5 nA (MNPCL and MNQCL);
- integral: I_A from MA (L = 80) on C_A (node VA), driven by a 20 pA OTA (MI1/MI2) that compares
  I_def with the dead band I_x (VX diode) and raises VA at a quarter of the rate it lowers it.

The detector is the nfet pair MD1/MD2 on BPP/BPN (10 nA tail from IAMP); each side's current
above I_R/2 (MNH) is the half-wave part, the two halves make the full-wave current, scaled by 1/10
(L = 80) into the filter diode MPF with C_F, and back by 8 (MPFO) to P, where the reference share
of IAMP (MNPR) and the filter's class-A bias (MNBP) are taken away.

Normal mode: IAMP is held low (MNAoff), so the detector, filter and proportional path carry no
current; VTQ = VBPT through MVN/MVP; C_A is reset to VAR, a diode (MAR, 10 x MA's W/L) fed 0.6 nA
from VBPT (MRR), so I_A starts at about 0.06 nA. amp_loop draws 0.60 to 0.77 nA (`blk_amp_loop`
idd_normal_na), within the 1 nA budget.

### Hand estimates (weak inversion)

Envelope. With GQ' proportional to its tail (bulk-driven pair in weak inversion,
GQ' = kb I_tail / (2 n U_T) a side), the cycle amplitude obeys dA/dt = sigma A with

    sigma = (GQ'(I_TQ) - GQ'(I_lock)) / (2 C) = c (I_TQ - I_lock),   c = (GQ0 / I_U) / (2 C)

GQ0 = 66.7 nS at I_TQ = I_U = 6.7 nA and C = 25 pF give c = 200 /s per nA of I_TQ. The final
runs give c = 188 (tt), 170 (ss_cold), 211 /s/nA (ff_hot), from the clamped growth below. The
lock tail I_lock (GQ' = g) measured in the channel: 0.35 nA (tt), 0.27 nA (ss_cold), 0.78 nA
(ff_hot) at code 4. ff_hot's node losses (drain g_ds at 70 C) are the larger share of GQ.

Growth. A growth time of 1 to 2 ms from the proportional path alone needs
I_cl - I_lock = 1 / (c tau) = 2.5 to 5 nA at every corner, so I_cl = 4.5 nA: tau = 1 / (200 x
(4.5 - 0.35)) = 1.2 ms at tt. The clamp is MNPCL, W = 1 L = 9 on IAMP's diode (W = 1 L = 8):
I_cl = 5 nA x 8/9 = 4.4 nA (x ptat). Measured I_TQ while clamped: 4.75 / 4.18 / 5.5 nA
(tt / ss_cold / ff_hot), growth tau from 3 to 8 mV: 1.2 / 1.5 / 1.0 ms.

Clamp law. The first cut had MNPCL in series with MNQO's source only. With V_S the common source
node, MNQO gives I = I_Q exp(-V_S / U_T) and MNPCL I = I_cl (1 - exp(-V_S / U_T)), so

    I = I_Q I_cl / (I_Q + I_cl),   dI/dI_Q = (I_cl / (I_Q + I_cl))^2

a soft limit that also cuts the gain near lock. At ff_hot (I_Q = 2 x 1.28 nA, I_cl = 3.5 nA) it
gave 1.5 nA (1.73 measured) instead of 3 nA, and a gain of 2 x 0.34 = 0.7 near lock. Now MNQCL,
equal to MNPCL, sits under the MNQ diode: below the clamp both sources sit at the same voltage and
MNQO copies MNQ 1:1; above it the diode branch stops at I_cl (MPPO leaves saturation) and so does
MNQO. I_P = min(k I_def, I_cl).

Lock error. Without the integral, I_def = (I_lock - I_A) / k at lock, and the amplitude is low by
I_def / g_d, where g_d = d(mean I_det)/dA = 0.034 nA/mV (measured slope at tt and ss_cold; the
pair's tanh is still near linear at 40 mV). With k = 2 at ff_hot: I_def = 0.5 nA, 15 mV low. With
k = 5: I_def = 0.05 / 0.05 / 0.14 nA, 1.5 / 1.4 / 4.2 mV low.

Loop bandwidth. Linearised about the lock, L(s) = w_i / (s (1 + s tau_F)(1 + s tau_P)) with
w_i = c k A g_d = 200 x 5 x 1.4 nA = 1400 rad/s. The filter pole tau_F = C_F n U_T / I_F with
I_F = 0.75 to 0.96 nA in MPF and C_F 2.45 pF + 0.4 pF of MPFO's gates: 0.12 ms (9 deg at w_i);
with 5 pF it was 0.23 ms (18 deg). The P node pole tau_P = C_P n U_T / I_def, C_P about 0.3 pF,
I_def = 0.05 nA: about 0.2 ms (16 deg). It slows as the lock tail falls (lower I_def), which is
why k = 6 rings and why the block bench (lock 0.16 nA) shows more overshoot than the channel.

Integral. I_A = I_A0 exp(dV_A / (n U_T)); V_A rises at most I_OTA / (4 C_A) = 1 mV/ms. The dead
band I_x = 0.5 nA x (1/8)/(1/2) = 0.125 nA (MXS into MXD, referred to MPP's W/L), measured 0.16 to
0.18 nA. With k = 5 every corner locks with I_def below I_x, so C_A only falls: I_A goes from its
reset value (0.06 to 0.08 nA, below every lock tail) to zero, which moves the amplitude by
I_A0 / (k g_d) = 0.4 mV over the 40 ms. V_A does not rise during growth (tt: 0.382 V at TEST
rising, 0.377 V at the end of growth).

### Why ff_hot missed (first cut)

Scratch run of the `osc` deck at ff_hot, first cut: the proportional path gave 1.73 nA at most
(the soft clamp above, with I_def 1.28 nA at zero amplitude), I_A 0.07 nA, against a lock tail
near 1.1 nA. Growth therefore ran at tau = 7.5 ms: 1 mV at 2.5 ms, 10 mV at 15.6 ms, 27 mV at
28.8 ms. The proportional path held I_def = 0.5 nA (15 mV low), and the integral could only add
tail at the quarter rate: V_A 0.312 V to 0.394 V and I_A 0.07 to 0.34 nA over the 40 ms. The last
ten cycles were still rising (28.3 to 30.4 mV): ripple 6.9%, settle 30.9 ms, amp 28.3 mV. At tt
and ss_cold the same slow growth (tau 4.5 to 5 ms) cost 23 ms of settle but the lock tail was
small enough for the proportional path to hold it.

### Attempts

All figures channel `osc`, code 4: settle_ms / ripple_pct / amp_mv / overshoot_pct (fdev_pct 1.8
to 2.6% in every run). "signoff" rows are `signoff sim`; the others are scratch runs on the other
cells' netlists of the first-cut run (the other cells changed a little before the final run: tt
f0_normal 968.2 -> 965.7 Hz).

| attempt | change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0 first cut (signoff) | k = 2, series-only clamp L = 13, C_F 5 pF, MNPR L = 2 x 13 | 23.1 / 1.19 / 38.1 / 0.53 | 23.9 / 1.47 / 41.1 / 0.37 | 30.9 / 6.88 / 28.3 / 3.27 |
| 1a | hard clamp (MNQCL under MNQ), MNPCL = MNQCL L = 9, k = 4 | 5.0 / 0.11 / 42.4 / 2.96 | 5.9 / 0.17 / 45.2 / 3.30 | 4.0 / 0.03 / 38.8 / 1.34 |
| 1b | 1a, MNPR L = 2 x 13.75 | 5.0 / 0.11 / 39.5 / 2.89 | 5.9 / 0.17 / 42.3 / 3.14 | 4.0 / 0.07 / 35.7 / 0.52 |
| 2a | 1b, k = 6 | 6.0 / 0.07 / 40.3 / 9.80 | 7.2 / 0.10 / 43.1 / 11.0 | 4.8 / 0.08 / 37.6 / 6.57 |
| 2b | 1b, k = 5 | 6.0 / 0.08 / 40.0 / 6.76 | 7.2 / 0.12 / 42.8 / 7.00 | 4.0 / 0.08 / 36.8 / 3.79 |
| 2c | 2b, MPP and MPPO L = 4 (less gate on P) | 6.0 / 0.04 / 41.2 / 5.66 | 7.1 / 0.09 / 44.2 / 5.31 | 4.0 / 0.07 / 37.5 / 3.65 |
| 3a | 2b, C_F 35 x 35 um (2.45 pF) | 5.0 / 0.05 / 41.8 / 1.41 | 5.9 / 0.09 / 44.9 / 1.49 | 4.0 / 0.02 / 38.2 / 1.50 |
| 3b | 3a, k = 6 | 5.0 / 0.03 / 41.9 / 3.19 | 5.9 / 0.07 / 45.0 / 2.74 | 4.0 / 0.04 / 38.9 / 2.51 |
| 3c | 3b, C_F 28 x 28 um | 5.0 / 0.04 / 43.9 / 1.29 | 5.9 / 0.09 / 47.5 / 1.12 | 4.0 / 0.02 / 40.3 / 1.10 |
| final (signoff) | 3a, MNPR L = 2 x 14.1 | 4.95 / 0.045 / 40.0 / 1.44 | 5.91 / 0.10 / 43.4 / 1.44 | 4.00 / 0.048 / 36.7 / 1.48 |

fdev_pct of the final: 2.22 / 2.34 / 1.99%.

Attempt 1 alone meets every limit at every corner: the miss was the growth rate and the lock error
of a too-weak proportional path, not the integrator. Attempt 2 raised k to cut ff_hot's lock error
(amplitude 35.7 mV, under the 36 mV aim) and rang through the filter and P poles. Attempt 3 moved
the filter pole out (C_F halved), which brings k = 5 back to 1.5% overshoot. A smaller C_F raises
the amplitude, most at ss_cold (lower f0, less ripple rejection: the MPP diode rectifies the
ripple left on P, so a given mean deficit needs a lower mean I_det), so C_F stays at 2.45 pF, and
MNPR was lengthened to centre the amplitude.

Checked and not kept, with the final sizes: k = 4 with C_F 2.45 pF (overshoot 1.1 to 1.3% in the
channel, 1.9 / 3.1 / 1.3% in the block bench, but amplitude 35.5 mV at ff_hot); C_F 30 x 30 um
(block bench overshoot 1.5 / 2.8 / 1.1%, channel amplitude 37.6 / 41.7 / 45.2 mV before
recentring, 7.6 mV spread).

### Sizes after the ff_hot fix (attempts 1 to 3)

The proportional path as it stands; the detector and filter were replaced afterwards by attempt
M1 (section "Amplitude under mismatch"), whose sizes are given there.

| device | size | reason |
|---|---|---|
| MPPO | W = 1 L = 8, mult = 5 | k = 5: lock error 0.05 to 0.14 nA of deficit (1.4 to 4.2 mV); k = 6 rings |
| MNQCL (new) | W = 1 L = 9 | equal to MNPCL under the MNQ diode: 1:1 copy below the clamp, hard min() above |
| MNPCL | W = 1 L = 9 (was 13) | I_cl = IAMP x 8/9 = 4.5 nA: growth 1.2 to 1.6 ms at every corner |
| CF | MIM 35 x 35 um, 2.45 pF (was 50 x 50) | filter pole 0.12 ms: 9 deg at the 1400 rad/s crossover |
| MNPR_1/2 | W = 1 L = 14.1 each (was 13) | I_pref = IAMP x 8/28.2: centres the amplitude at 40 mV (36.7 to 43.4 over corners) |

Unchanged: detector, filter mirrors, OTA (20 pA tail, 1:4 up/down), MA (L = 80), the reset replica
(I_A0 0.06 to 0.08 nA, below every lock tail), C_A 5 pF, switches.

### Figures after the ff_hot fix (before M1)

Channel `osc` (signoff, schematic): tt settle 4.95 ms, ripple 0.045%, fdev 2.22%, amp 40.0 mV,
overshoot 1.44%; ss_cold 5.91 ms, 0.10%, 2.34%, 43.4 mV, 1.44%; ff_hot 4.00 ms, 0.048%, 1.99%,
36.7 mV, 1.48%. Lock tails (scratch runs): 0.35 / 0.27 / 0.78 nA.

Block `blk_amp_loop` (signoff, schematic), first cut -> final:

| corner | settle_ms | amp_mv | ripple_pct | overshoot_pct | idd_normal_na | itq_lock_na |
|---|---|---|---|---|---|---|
| tt | 13.0 -> 4.0 | 40.1 -> 39.7 | 0.30 -> 0.021 | 2.30 -> 4.57 | 0.666 -> 0.666 | 0.170 -> 0.159 |
| ss_cold | 8.0 -> 5.0 | 42.7 -> 42.4 | 0.39 -> 0.050 | 1.73 -> 6.62 | 0.599 -> 0.597 | 0.177 -> 0.160 |
| ff_hot | 13.0 -> 3.0 | 40.8 -> 42.6 | 0.13 -> 0.015 | 2.50 -> 1.42 | 0.775 -> 0.775 | 0.167 -> 0.160 |

(ss_cold first-cut figures from a scratch run of the same deck.)

### Open

- The block bench's stand-in resonator (gl = 1.5 nS a node) locks at 0.16 nA, under the channel's
  0.27 to 0.78 nA. There the deficit at lock is 0.02 nA and the P node pole is near 0.6 ms, so the
  block bench overshoots 4.6% (tt) and 6.6% (ss_cold); with gl = 3 nS (lock 0.31 nA) it gives
  3.3 / 4.0 / 1.3%. A channel with a lower lock tail (a lower code, or lower losses) will sit
  nearer the bench's case: the P node pole sets the margin at low lock tails.
- The integral part does nothing at code 4: every corner locks inside the dead band, and C_A only
  unwinds. ff_hot's deficit at lock (0.14 nA) is 0.8 of I_x; a channel with more loss would start
  the integral, at its quarter rate.
- Amplitude under mismatch: two fixed-seed samples at tt gave 34.0 and 58.0 mV (settle 3.7 to
  4.9 ms, ripple under 0.1%, overshoot 1.2%). The detector's I_R/2 subtraction (MPL1B against
  MNH1) sets that spread; `make osc-mismatch` (10 samples) is still to run.
- Amplitude over corners is 36.7 to 43.4 mV: ss_cold is the highest although the tanh argument
  would make a fixed current ratio give a PTAT amplitude (lowest at ss_cold); the long-L mirror
  ratios of the detector (L = 80 against L = 8) move with the corner.

### Amplitude under mismatch (design review R9)

Figures: `make osc-mismatch` (10 fixed seeds, tt), `blk_amp_loop` with the same seeds, and scratch
runs of the signoff run decks with a new amp_loop netlist (tools in /tmp, not kept).

#### Where the old spread came from

sky130 sigma(Vth) = 3.356 mV (nfet), 5.856 mV (pfet) over sqrt(W L mult); in weak inversion a
current error of sigma(Vth) / (n U_T), n U_T about 34 mV: W = 1 L = 8 is 3.5 % (nfet), 6.1 %
(pfet). The block bench (ideal resonator, no BP offset) gave the same spread as the channel:
19.3 to 72.9 mV (sigma 15.8 mV), so the spread was amp_loop's own. Per-term estimate, as amplitude
sigma (the old detector's slope: 0.045 nA/mV of half-wave sum):

| term | size | amplitude sigma |
|---|---|---|
| MPF/MPFO x8 of (I_det + I_B): 6.5 % of 5.4 nA, where only 1.42 nA is signal | 0.35 nA at P | 9.8 mV |
| MPL1/MPL1B, MPL2/MPL2B: each half's threshold I_R/2 = 5 nA off by 8.6 % | 0.30 nA | 6.7 mV |
| MNH1/MNH2 against the tail | 0.12 nA | 2.7 mV |
| MDT1/MDT2 (the D-node DC is half the tail) | 0.12 nA | 2.7 mV |
| MNR1F, MNBF, MNBP, MNPR | | 0.4 to 1.2 mV each |

Root sum 12.6 mV against 15.3 measured. Two halves with separate thresholds are first-order in
each threshold error, and the class-A bias reached P through an x8 mirror.

#### Attempt M1: one full-wave node, no class-A bias, matched devices

MD1/MD2 (tail 4 nA) with diode loads; MPL1B copies I1 into Y, MPL2B/MNL2/MNL2B take a copy of I2
out of Y, so Y receives I1 - I2, a zero-mean current. Y is held by two splitters with a dead zone:
MRP (pfet, gate VSS) passes the I1 > I2 half to the diode MNP once Y rises to V_SG (about 0.9 V),
MRN (nfet, gate VB1 = two nfet diode drops from a 0.5 nA VPB copy) draws the I2 > I1 half from the
filter diode MPF once Y falls to VB1 - V_GS (about 0.4 V); MNPF adds the MNP half to F 1:1. F
carries |I1 - I2 + e|: a DC error e (mirror mismatch, pair offset, BP offset) enters only as
e^2 / (2 a^2) (a = 2 nA peak at lock), so the mirrors before Y set only the gain (half their
error). F has no class-A bias, MPFO copies F 1:1 to P, MNBP is gone. Charge for the dead zone:
2 C_Y x 0.5 V a cycle, under 1 % of the cycle's charge. What is left is gain: tail 0.4 %, MNPR
0.5 %, MPL pairs 1 to 1.5 %, MNP/MNPF 0.9 %, MPF/MPFO 1.5 %: about 2.5 % of gain, 1 mV.

| step | change | figures |
|---|---|---|
| a | splitters L = 80, MRN gate at F (diode from F) | blk tt 61.0 mV: the splitter dead zone 0.8 V and their gate charge |
| b | splitters L = 1, MNPR 8 x L 17.6 | blk tt 40.0 mV; blk mismatch 10 seeds 38.6 to 42.2 mV (sigma 1.1). osc tt 5.22 / 0.067 / 34.5 / 1.65, ss_cold 6.19 / 0.25 / 33.6 / 1.22, ff_hot 9.31 / 0.22 / 25.2 / 1.36; blk ff_hot idd_normal 2.13 nA |
| c | MRN gate on VB1 (new bias MBS, MBN1, MBN2) | at ff_hot the path MPF-MRN-MRP-MNP had closed (four drops under 1.8 V: 0.67 nA standing, in normal mode too); now blk ff_hot idd_normal 0.758 nA, osc tt 34.8, ff_hot 35.9 mV |
| d (signoff) | MNPR 8 x L 16.2: recentres the channel | below |

Step d, `signoff sim ... osc --corner tt,ss_cold,ff_hot --schematic` (settle_ms / fdev_pct /
ripple_pct / amp_mv / overshoot_pct):

| corner | nominal | 10-seed amp_mv |
|---|---|---|
| tt | 5.17 / 2.71 / 0.039 / 38.55 / 1.50 | 34.5 to 46.4 (sigma 4.22) |
| ss_cold | 6.12 / 3.03 / 0.18 / 36.90 / 1.16 | 32.1 to 45.0 (sigma 4.48) |
| ff_hot | 4.20 / 2.16 / 0.015 / 39.36 / 2.14 | 37.7 to 46.9 (sigma 3.39) |

Under mismatch at tt: settle 3.8 to 6.5 ms, ripple under 0.09 %, overshoot 0.7 to 2.5 %, fdev 2.3
to 3.1 %. `blk_amp_loop` (schematic) tt / ss_cold / ff_hot: idd_normal_na 0.652 / 0.585 / 0.760,
settle 5.0 / 4.0 / 7.0 ms, amp 46.2 / 39.9 / 62.7 mV, overshoot 1.0 / 1.2 / 0.5 %. The block
bench holds BP at VDD - 0.5 = 1.3 V; the channel's BP sat at 1.156 V (tt) in test mode then, so the
block amplitude no longer followed the channel's. (Since then gm_damp's loads follow its own tail
and BP stays within 2 mV of VCM in test mode; see the failure log, item C4.)

Split of the remaining spread (seeds 3 and 4, the extremes, 34.5 and 46.4 mV): with mismatch in
amp_loop alone (`.param mismatch_factor=0` inside every other subcircuit) 38.46 and 39.14 mV; with
amp_loop matched and the rest drawn, 33.13 and 42.59 mV. The detector now holds about +-1 mV; the
spread comes from the other blocks. BP's DC offset over the 10 seeds is -10.3 to +8.3 mV and does
not follow the amplitude (seed 3: +1.8 mV, 34.5 mV; seed 7: -10.3 mV, 39.1 mV). Still to find:
what in the channel moves the amplitude the detector holds (candidates: a common-mode swing at f0
on BP, nominally 98 mV p-p on BPP and 67 mV on BPN; the lock tail and so the deficit at lock
I_def = (I_lock - I_A) / k; the waveform's harmonics).

Normal mode: the detector, splitter bias (MBS from VPB, held high) and filter carry no current;
VPB, unused before, now feeds MBS.

### Amplitude spread under mismatch: what sets it (lock tail, IAMP and the F ripple)

Runs: `signoff sim signoff/golwen.toml osc --corner tt --schematic --samples 10` (the row
osc_amplitude_mismatch) and scratch copies of its run decks (same seeds, same cells, the
project's .spiceinit; they reproduce the ten amplitudes to the last digit) with `wrdata` of
BPP, BPN, VTQ, VA, VX, P, Q, F, Y and the currents of MTQ, MNQO, MA_1, MPP, MPF_1, MNPR_1, MDT_4
and gm_damp's six tail units. Means over 36 to 41 ms. Starting point (design of the section
above): 34.9 to 49.7 mV, sigma 4.59 mV.

| sample | amp_mv | I_TQ nA | I_def (MPP) | mean F | I_pref | det. tail | V_A |
|---|---|---|---|---|---|---|---|
| 1 | 40.61 | 0.549 | 0.096 | 2.25 | 2.10 | 7.22 | 0.217 |
| 2 | 34.93 | 0.581 | 0.103 | 1.63 | 1.69 | 5.81 | 0.259 |
| 3 | 37.05 | 0.544 | 0.105 | 1.90 | 1.86 | 6.38 | 0.228 |
| 4 | 49.67 | 0.351 | 0.067 | 3.02 | 2.32 | 7.99 | 0.136 |
| 5 | 45.24 | 0.352 | 0.061 | 2.53 | 2.09 | 7.14 | 0.159 |
| 6 | 35.20 | 1.073 | 0.210 | 1.94 | 1.83 | 6.32 | 0.248 |
| 7 | 40.07 | 0.741 | 0.139 | 2.00 | 1.71 | 5.93 | 0.305 |
| 8 | 42.43 | 0.332 | 0.059 | 2.16 | 1.91 | 6.54 | 0.184 |
| 9 | 39.81 | 0.435 | 0.084 | 2.22 | 2.07 | 7.21 | 0.162 |
| 10 | 37.65 | 0.505 | 0.097 | 2.09 | 1.98 | 6.77 | 0.218 |
| nominal | 38.36 | 0.482 | 0.094 | 2.08 | 2.00 | 6.88 | 0.184 |

I_A is 0.000 to 0.011 nA in every sample: the integrator has unwound to nothing and I_TQ is all
proportional current. I_pref / detector tail is 0.288 to 0.293 in every sample (amp_loop's own
ratios hold); the detector tail itself, a copy of IAMP, spreads 5.8 to 8.0 nA: IAMP comes from
the bias block and carries its mismatch.

What the runs show:

- The lock is not a linear proportional lock. F carries a 2f0 ripple of 0.84 nA (and 0.25 nA at
  f0) around 2.08 nA (nominal; C_F 2.45 pF gives a pole of 0.04 ms at 2 nA), against a deficit of
  0.06 to 0.21 nA. MPP rectifies it: P sits near the rail (MPFO out of saturation) for about 75 %
  of the cycle and dips once a cycle; I_TQ is a pulse train, 0.02 nA between pulses and up to the
  4.4 nA clamp for about 0.1 ms a cycle. Its mean is the "lock tail". The amplitude is where the
  ripple minimum of F dips far enough under I_pref to give that mean, so it follows the ripple
  fraction, which follows the F pole n U_T I_F / C_F, i.e. the absolute IAMP.
- IAMP, checked directly (nominal tt, 1.3 nA added to or drawn from IAMP, +-26 %): 44.07 / 38.36
  / 33.99 mV. Over the ten samples amp follows the detector tail at +5.2 mV/nA (residual sigma
  2.72 of 4.19 mV).
- The lock tail (the hypothesis): amp follows I_TQ at -12.9 mV/nA (correlation -0.63; residual
  3.26 mV). The hand estimate 1 / (k g_d) = 3.7 mV/nA holds only in a linear lock; the pulsed
  lock is three times as steep. Both together leave 2.51 mV of sigma. So the lock tail is a real
  term, but the larger one is IAMP through the F ripple, and both grow because the lock is pulsed.
- The integral is inert: VX (MXD, L = 2) sits at 1.196 V, which is the MPP voltage at about
  0.4 nA of deficit (L = 2 and L = 8 differ in V_T), and the 1:4 OTA needs P 47 mV under VX to
  balance. P is under VX 24 % of the cycle, so C_A only falls.
- BP's common-mode ripple in test mode comes with the I_TQ pulses: in each pulse (6 tail units of
  gm_damp stepping from 0.02 to 4.4 nA) the BP common mode rises 41 mV in 40 us and the CMFB pulls
  it back over the cycle; BPP swings wider than BPN because the kick falls on the positive peak
  of BP. The common-mode p-p falls with the pulse height: 51.7 mV (pulses to 4.38 nA), 40.9
  (C_F 5 pF, 3.21 nA), 26.8 mV (C_F 9.8 pF, 1.75 nA). In normal mode VTQ is DC. The path inside
  gm_damp (its loads follow the tail through the VLQ replica, slow at 0.02 nA) was not probed.

#### Scratch sweeps (nominal tt, amp_mv / overshoot_pct, and amp_mv with IAMP +26 %)

| change from the design above | amp / overshoot | amp at IAMP +26 % |
|---|---|---|
| none | 38.36 / 2.0 | 44.07 (+5.7) |
| C_F 50 x 50 um (5 pF) | 35.00 / 9.0 | 38.59 (+3.6) |
| C_F 60 x 60 um (7.2 pF) | 34.63 / 18.3 | 36.20 (+1.6) |
| C_F 70 x 70 um (9.8 pF) | 34.48 / 44.2 | 35.43 (+0.9) |
| C_F 5 pF, cap 1.25 pF on P | 33.88 / 18.7 (rings, settle 14 ms) | 34.61 (+0.7) |
| C_F 5 pF, pre-bias I_B = IAMP/10 on F, taken back at P | 36.41 / 4.1 | 41.28 (+4.9) |
| C_F 9.8 pF, same pre-bias | 34.80 / 7.6 | 36.37 (+1.6) |
| C_F 9.8 pF, pre-bias, k = 4, MNPR L = 14.1 | 40.48 / 5.8 | |
| same, clamp L = 12 | 40.47 / 5.3 | |
| C_F 14.5 pF, pre-bias 3 x L 20, k = 4 | 40.18 / 14.0 | 41.90 (+1.7) |
| C_F 12.2 pF, pre-bias 2 x L 20, k = 4 | 40.87 / 5.0 | |

A bigger C_F makes the amplitude follow IAMP less, but its pole lags the clamped growth: F starts
at zero current, where the log-domain pole is slowest, so the amplitude overshoots. A pre-bias
I_B on F (MNFB, taken back out at P by the matched MNPB) starts F at its operating voltage and
cuts most of that lag, but speeds the pole (more ripple). No point of this trade is linear: with
C_F 12.2 pF the deficit still comes in pulses (I_TQ 0.03 to 2.8 nA within a cycle).

#### Attempts (figures: settle_ms / fdev_pct / ripple_pct / amp_mv / overshoot_pct)

| attempt | change | tt | ss_cold | ff_hot | 10 seeds, tt |
|---|---|---|---|---|---|
| M2-1 (scratch) | C_F 70 x 70 um, pre-bias 3 x L 20 (about 1 nA), k = 4, MNPR 8 x L 14.1 | 5.21 / 1.03 / 0.041 / 40.71 / 4.47 | 6.20 / 0.85 / 0.14 / 39.26 / 3.50 | 4.23 / 1.32 / 0.036 / 46.14 / 3.41 | 36.26 to 47.35 (sigma 3.13), 3 outside |
| M2-2 (scratch) | M2-1 and a working integral: OTA 1:1 (MIL2 x 1), tail x 4 (MIT x 4), MXD W 1 L 8 x 20 (VX at about 0.04 nA of deficit) | 9.42 / 1.04 / 0.027 / 40.69 / 14.9 | | | not run |
| M2-3 (signoff) | C_F 78 x 78 um (12.2 pF), pre-bias 3 x L 20, k = 3, MNPR 8 x L 14.1 | 5.21 / 0.98 / 0.072 / 39.81 / 3.79 | 6.20 / 0.87 / 0.11 / 38.04 / 2.88 | 4.23 / 1.14 / 0.067 / 44.65 / 2.69 | 33.57 to 43.70 (sigma 3.05), 1 outside |
| M2-3b (signoff, not adopted) | M2-3, MNPR 8 x L 14.4 | 5.21 / 0.96 / 0.062 / 38.85 / 3.90 | 6.21 / 0.86 / 0.11 / 37.11 / 2.97 | 4.23 / 1.11 / 0.064 / 43.55 / 2.67 | 32.55 to 42.45 (sigma 3.01), 2 outside |

M2-1: IAMP +26 % still moves it +3.9 mV. M2-2: the integral now acts but winds up during the
clamped growth (P is far under VX: V_A 0.380 to 0.458 V, I_A 0.34 nA at 7 ms), hence the 14.9 %
overshoot; at lock the pulsed proportional current alone exceeds the lock tail, so P is under VX
less than half the cycle and C_A unwinds to I_A = 0 by 30 ms: the amplitude ends where M2-1's
does (IAMP +26 %: 44.52 mV). With k = 2 (to leave room for the integral) 38.5 mV, overshoot 19 %.
An integral on P cannot settle the amplitude while the deficit it compares is a rectified pulse.

M2-3b, the ten seeds: 42.09, 38.19, 38.45, 42.45, 41.20, 32.55, 35.41, 38.76, 39.09, 38.04 mV;
settle 3.3 to 9.4 ms, ripple under 0.5 %, overshoot 1.4 to 9.0 % (seeds 5 and 9: 8.95 and 7.30
%). The low ones are the high lock tails (seed 6: 0.88 nA, seed 7: 0.74 nA; amp against I_TQ
-11.5 mV/nA, correlation -0.70). `blk_amp_loop` (schematic): idd_normal_na 0.655 / 0.587 / 0.764
(tt / ss_cold / ff_hot), amp 41.4 / 38.2 / 52.2 mV, settle 11.0 / 11.0 / 10.0 ms, overshoot 43.9
/ 47.2 / 20.7 % (1.0 / 1.2 / 0.5 % before): the block bench's lock tail of 0.16 nA meets the
slower F pole much as M2-2 did.

#### Open

- Still out: 2 of 10 seeds under 36 mV (sigma 3.0 mV against 4.6). The remaining terms: the lock
  tail (-11.5 mV/nA, pulsed lock) and IAMP through the F ripple. Neither goes away while the
  detector's ripple is several times the deficit it must resolve; a single pole cannot take a
  0.84 nA 2f0 ripple under 0.05 nA and still follow a 1 ms growth.
- What would: a detector without 2f0 ripple. LP is in quadrature with BP, so |BP| + |LP| ripples
  about +-17 % at 4f0 and sqrt(BP^2 + LP^2) not at all; that needs LPP/LPN at amp_loop's ports (an
  edit of channel.spice). Without new ports: an integral that takes I_pref/N - F/N on C_A
  directly (charge balance, no rectifier, so its mean is exact and ratio-metric), a proportional
  path with a dead band above the ripple, and the integrator's current drawn from a copy of F so
  that it cannot charge while F is near zero.
- The block bench's overshoot (43.9 / 47.2 / 20.7 %) and seeds 5 and 9 (9.0 and 7.3 %) break the
  review's "approach from below" outside the nominal channel; M2-3b is no sign-off candidate
  until that is solved. Not adopted: cells/amp_loop.sch stays at attempt M1 (nominal rows met at
  the three corners, 4 of 10 seeds out of 36 to 44 mV), and M2's devices are not in it.

### Start value of C_A

The plan resets the amplitude loop's capacitor C_A to a start value chosen for a
growth time of 1 to 2 ms. That start is a reversed GQ' of about 32 nS on 24 pF, while the lock
point GQ' = g is about 1.6 nS: the reset tail is some twenty times the lock tail. An integrator
can only lower the tail while the amplitude is above the reference, so the amplitude must
overshoot for C_A to come down, and the excess then decays at the node-loss rate, tens of
milliseconds: the slow recovery that R4 set out to avoid. No tuning of that plan removes it.

The circuit splits the growth and the lock between two paths:

- C_A is reset in normal mode to the voltage of a replica diode fed by a tiny share of VBPT
  (six L = 20 um pfets in series): an integral tail of 0.06 to 0.08 nA over the corners, below
  every lock tail of the channel (0.27 to 0.78 nA).
- The proportional path from the detector (gain 5, hard clamp at about 4.5 nA) alone drives the
  growth, with a time constant of 1.0 to 1.5 ms over the corners; the tail falls back as the
  amplitude nears the reference.
- The integrator is a slow OTA on C_A with a dead band and a rising rate a quarter of its falling
  rate: it does not wind up during growth (C_A stays within 5 mV of its reset value until the
  amplitude arrives).
- The detector and its filter are unbiased in normal mode, so they start from zero when TEST
  rises: the loop sees the full deficit at once.

The first cut showed it in the channel's `osc` bench in the whole `signoff run
signoff/golwen.toml` (schematic): the amplitude rises from below and settles in 4.3 to 7.5 ms with
at most 2.1% overshoot at the three corners. The project keeps the case as its own row
`osc_overshoot` (osc.overshoot_pct at most 5% at every corner) beside `osc_settle` and
`amp_loop_stability`; the reset and lock tails above come from scratch runs of the same decks,
recorded above.
