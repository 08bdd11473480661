# Golwen: design failures

Each design failure met on the way: what failed, its cause, its fix, and the run that showed it.
Figures are from the schematic (`signoff sim signoff/golwen.toml BENCH --corner C --schematic`)
unless a line says otherwise.

## Channel

- C1. Output noise 160 uVrms input-referred at tt (limit 150), first channel `noise` run. Cause:
  per-device contributions from `.noise` with a summary on every point: the nfet load units
  (W=1 L=8) gave 40% of the output noise power as flicker and 36% as shot noise; the input units'
  flicker 8%. Fix: load units W=2 L=16 (four times the area, same W/L) in gm_int, gm_damp and the
  CMFB's diode and dummy: 135 uVrms at tt. The flicker corner of the block benches is still about
  300 Hz (gm_int) and 270 Hz (gm_damp), over the 150 Hz of design review R10: open.
- C2. `noise` bench gave no figure: "no data saved for Noise analysis". Cause: a `save` line
  before `noise` leaves the noise analysis nothing to save; `meas` refused `mag(h)` as a vector.
  Fix: `noise` runs first with no `save`; the magnitude is a `let` vector; the integrated figure
  is kept as a string variable across the later AC plot.
- C3. blk_cmfb common-mode error 47 mV after C1. Cause: the bench's stand-in load stacks were
  still W=1 L=8 against the cell's W=2 L=16 diode. Fix: the stand-ins follow the cell (2.5 mV).
  The bigger load gates lowered that bench's BP phase margin from 81 to 59 degrees at tt; the
  channel's own `cmfb` bench gives 83 degrees.

- C4. In test mode BP's common mode fell 120 mV below VCM (1.156 V against 1.276 V at tt), with
  the CMFB's clamps near their onset. Cause: gm_damp's loads sat on the BP node's VCMFB while VTQ
  cut gm_damp's tail to about 1 nA: the BP CMFB had to take six load units' current off G1's and
  gm_damp's loads by itself. Fix: gm_damp's loads mirror a replica of its own tail unit on VTQ (a
  tail unit and cascode into a load unit whose gate is its cascode's drain); the BP CMFB trims
  only G1's loads. In test mode BP's common mode now stays within 2 mV of its normal-mode value;
  osc fdev_pct at tt fell from 2.7% to 0.6%; the BP CM loop's UGF fell from 3.8 to 1.9 kHz
  (phase margin 87 deg). The cmfb and blk_cmfb benches were rewired to match.
- C5. With the CMFB's sense sides swapped (the planted `cmfb_polarity` fault) the channel's `cmfb`
  bench still read 73.4 degrees at tt, and CI's fault check failed. Cause: the positive CM loop
  latched in the operating point (BP's CM 513 mV below VCM), and the bench took the small loop gain
  left there (8 dB) as the working loop's; its phase fix-up (`ph - 360` when the phase started above
  90 degrees) would also have hidden a loop with T < 0 at DC. Fix: the three CM loop benches write
  T(f) and the node CM at their operating point, and `python3 -m measure loop_cm` (`loop` for
  cmfb_alone) gives the margin: a node CM more than 30 mV from VCM (op_latched) or a negative T at
  the lowest frequency gives 0 degrees. A first version exited with an error on a latched operating
  point; signoff's fault check counts a row with no value as an error, not as the fail that a caught
  fault needs, so the margin is given as 0 instead. `blk_cmfb`'s loop break rose from 1 GH to 1e15 H
  for its AC run, since 1 GH against the 10 GOhm integrator node made T rise 20 dB/dec below 2 Hz;
  its margins at the crossover are unchanged (73.0 degrees at tt).
- C6. `osc` at ss_cold gave no figure once bias and cint were extracted: "only 19 cycles after
  settling". Cause: the 41 ms record leaves 20 cycles after settling only for starts under about
  16 ms at ss_cold's 830 Hz, while the row allows 30 ms (the start took 15.8 ms). A 55 ms record
  measured it, but at ff_hot the amplitude, still drifting up inside the integral window, then
  read 44.24 mV (C7). Open: the record is back at 41 ms with bias on its schematic in the channel.
- C7. The `.ci/run` of commit 2522b70 (bias and cint extracted in the channel, `osc` 55 ms) failed:
  `osc_amplitude` 44.24 mV at ff_hot (limit 44), and the model bench did not finish within its 30
  minute time-out at tt and one other corner, on a machine also running a crossing sweep; with
  `model_q` unmeasured, the tail-length fault could not be judged (the CMFB polarity fault was
  caught). Cause: the extracted bias cell's VBG 15.7 mV low (L19) raises the amplitude, and the
  longer record reads it later in its drift. Not fixed in the time left: the channel simulates the
  bias cell's schematic again (pending), and no whole `.ci/run` has run on that state; its `osc`
  at ff_hot and ss_cold (43.45 and 39.40 mV) and its model bench at tt (every model row met) were
  run alone.

## Amplitude loop

- A1. osc at ff_hot: settle 30.9 ms (limit 30) and ripple 6.9% (limit 5), amplitude 28 mV.
  Cause: the proportional path's clamp was a device in series with the output mirror's source, a
  soft limit in weak inversion (1.7 nA at most, gain near lock 0.7), so growth took 7.5 ms and the
  lock sat 15 mV low while the integrator crept up at its quarter rate. Fix: a hard clamp (the
  clamp device under the diode as well as under the output), clamp 4.5 nA, proportional gain 5,
  the filter capacitor C_F halved to 2.45 pF (gain 6 rang). Settle 4 to 6 ms at every corner.
- A2. Test-mode amplitude over 10 mismatch samples at tt: 27 to 74 mV. Cause: the detector
  subtracted I_R/2 from each half-wave and a class-A bias after an x8 mirror: small differences
  of large currents, each mirror's mismatch amplified (hand estimate 12.6 mV sigma against 15.3
  measured). Fix: a full-wave detector at one node, whose DC errors enter only in second order,
  and no class-A bias; the block bench's spread fell to 38.6 to 42.2 mV. The channel still spreads
  34.9 to 49.7 mV: with amp_loop's own mismatch off, the extreme samples stay apart, so the rest
  comes from the other blocks.
- A4. That remaining spread: probes in the ten sample decks show the integrator idle (I_A under
  0.011 nA) and the lock held in pulses: the filtered detector current keeps a 0.84 nA ripple at
  2f0 against a deficit of 0.05 to 0.2 nA, so the proportional current is a once-a-cycle pulse up
  to its clamp; the amplitude follows the lock tail (-13 mV/nA) and IAMP from the bias cell
  (+5 mV/nA). The pulses also kick BP's common mode (about 41 mV in 40 us at each pulse). Tried: a
  larger C_F with a bias on the filter node and gain 3 to 4 (spread 32.6 to 42.5 mV, but 44%
  overshoot in the block bench), and a working integrator (winds up during growth, 15%
  overshoot). Not adopted; open. The fix in view is a detector without 2f0 ripple (BP with LP in
  quadrature), which needs LP at amp_loop's ports.
- A3. The detector's splitters at L = 80 gave a 61 mV amplitude (their 0.8 V dead zone); at L = 1
  a path MPF, MRN, MRP, MNP conducted 0.67 nA all the time at ff_hot (amplitude 25 mV, normal-mode
  current 2.1 nA). Fix: MRN's gate on its own 0.5 nA bias; normal-mode current 0.76 nA.

- A5. The first quadrature detector (squarers on BP and LP behind MIM high-passes) put normal-mode
  f0 14% low. Cause: the high-pass nodes were switched to VBPT in normal mode, so the caps loaded
  BP and LP in full. Fix: TEST-gated pfet switches between the pins and the caps, the plates
  parked at VCM while TEST = 0 (VCM added to amp_loop's ports).
- A6. Test-mode frequency 7% low (913 Hz against 982). Cause: a resistor's gate-bias diode
  returned 0.3 to 0.7 nA into VBPT, which rose 3 mV in test mode and weakened every tail. Fix: the
  high-pass resistors are biased from a local tail-unit copy of VBPT (VBL); nothing in amp_loop
  draws from VBPT.
- A7. Amplitude 58 to 83 mV. Cause: with replica gates on a fixed voltage the detector read BP's
  common-mode step at TEST, a common-mode swing at f0 and gmin junction currents on the 1 Gohm
  nodes as signal. Fix: each replica gate on its own node with the same devices, coupled to the
  common mode of BP or LP.
- A8. Squarer mismatch: the signal is about 5% of each branch's bias, so 1% of mismatch moved the
  amplitude about 10%. Fix: the branches' offset is stored on a memory transistor during the first
  1.3 ms of test mode; sigma over 20 samples fell from 3.0 to 0.8 to 1.0 mV.
- A9. The ss_cold operating point went to NaN. Cause: nfets of W = 0.42 L = 20 (as F1 for pfets).
  Fix: W = 0.5.
- A10. The stored offset drifted and moved the amplitude about 10 mV in a run (49 mV at ff_hot).
  Cause: the memory switch's well at VDD put 1.6 pA of junction current on the hold node, and the
  error node sat 0.1 V above the memory's gate. Fix: the switch's well on the hold node, a memory
  of five units with a cascode (43.7 mV at ff_hot).
- A11. The OTA integrator ran during growth and overshot 12 to 25%. Fix: an integrator window
  that holds C_A while the deficit is large, and a growth boost of the proportional path.
- A12. After the cross-coupled pair and the odd CM sense were merged, `osc` overshot 6.15% at tt
  and ss_cold gave no figure (too few cycles after settling). Cause: the integrator started at
  0.22 nA against a lock value of 0.09 nA and unwound over about 20 ms. A wider window with a
  0.11 nA reset overshot 9.0%. Fix: proportional gain 6 and the integrator reset at 1/8 of before
  (0.03 nA), so the loop locks on its proportional path and C_A only trims: overshoot 1.44 / 1.47 /
  0.17%, settle 7 to 10 ms, every mismatch sample measured.
- A13. With the plates switched off, the high-pass nodes floated near 0 V in normal mode, and
  their step at TEST rise threw 0.8 pC per pin onto BP, LP and VCM (VCM +209 mV at ff_hot). Fix:
  the nodes are held on VBL in normal mode, VBL biased from the reset replica (MNBK W = 2; W = 8
  took amp_loop's normal-mode current to 1.05 to 1.26 nA).
- A14. The error ripple at lock over the 20 mismatch samples at tt was 0.19 to 0.91 of the
  deficit (7 over 0.5; row `osc_ripple_mismatch`, first attempt the quadrature detector itself).
  Cause: the squarer units' gain mismatch (about 3% sigma each) leaves a 2 f0 term of 0.007 to
  0.035 nA, which only about 0.6 pF on the deficit node P filters, against a lock deficit of
  0.06 nA. Second attempt: 1.0 pF on P, switched in after the offset store, k = 6. The ratio fell
  to 0.089 to 0.372 (mean 0.189, sigma 0.074), but the P pole cut the lock's damping ratio to
  about 0.41: overshoot 3.8 / 4.7 / 3.5% at tt / ss_cold / ff_hot and 3.0 to 8.0% over the
  samples, seven over 5%. Not kept. A plain capacitor on P during AZ loaded the store and moved
  the amplitude +1.4 mV (1 pF) and +3.8 mV (2 pF); hence the switch.
- A15. Third attempt: k = 4 with 1.4 pF on P gives the damping of a smaller capacitor at k = 6
  (omega_p / omega_c goes as 1 / (C_P k^2)). Ratio 0.073 to 0.272, but overshoot reached 12.3% in
  fast-growing samples, because the boost comparator reads the filtered deficit and the boost
  outlasted the amplitude's arrival. Fix: I_b = 0.5 nA (MNTB W = 5), overshoot 0.14 to 3.5%, which
  put ff_hot at 44.05 mV; MNPR L = 17.5 recentres it (43.38 mV). Filter switches of L = 0.5 made a
  step at AZ's end so short that the written times repeated; L = 2. Kept: ripple ratio 0.075 to
  0.267 over 20 samples (mean 0.143, sigma 0.052), settle 11 to 15.5 ms at the corners (7 to 10
  before, limit 30).
- A16. With amp_loop extracted in the channel (bias and cint too), `osc` read 40.97 mV at tt and
  47.4 mV at ff_hot (limit 44), 8% above the schematic. Cause: the drawn high-pass nodes carry
  60 to 73 fF of wiring (21 fF of it the MIMs' own fringe), which lowers the high-pass ratio from
  about 0.85 to 0.79. Not fixed: the channel keeps amp_loop's schematic (pending) until C_H and
  C_R grow with the drawn loads.
- A17. Crossing corners on the sources of commit 2522b70 (bias and cint extracted, amp_loop
  schematic, `make crossings` stopped after `trim`, `ac` and `osc`): the test-mode amplitude is
  44.43 mV at ff, 1.62 V, 70 C and 35.72 mV at ss, 1.98 V, 0 C, outside 36 to 44 mV; the start at
  ss, 1.62 V, 70 C takes 28.7 ms (limit 30). Cause: the amplitude's temperature slope (detector
  in U_T, reference and tail stacks of different segment counts) and the extracted bias cell's
  VBG 15.7 mV lower. Not fixed; recorded in "Golwen: recorded sweeps".
- A18. Test mode held 400 ms at ff_hot (`osc_hold`, row `osc_settle_hold`, code 4, on the sources
  of commit d715cec): the amplitude crept from 43.0 mV at 30 ms to 49.0 mV at 400 ms and settled
  only 194 ms after TEST against the record's end (limit 30 ms); the 41 ms `osc` record read it as
  settled in 11 ms. Cause: the memory switch MCS had its source on P and its well on the hold node
  CMG, and after the store P sat 35 mV above CMG at ff_hot, so its source junction fed CMG: +8.8 mV
  from 45 to 400 ms (+2.5 and +1.3 mV at tt and ss_cold, which still settled in 15.7 and 14.5 ms).
  Fix: a T-switch (MCS1 from P, MCS2 onto CMG) whose middle node and wells follow CMG in hold
  through a unity-gain guard buffer on a 0.5 nA test-mode tail: CMG moves -0.07 / -0.05 / -0.31 mV
  over the same span at tt / ss_cold / ff_hot, the buffer's offset being -0.5 to -0.8 mV.
- A19. With the hold mended (scratch runs on sources between d715cec and a104493), the stored
  current at ss_cold depended on where the store began. CMG floated in normal mode, and the 1.45 ms
  store window ended before it settled: scratch runs of `osc_hold` stored 0.8270 V when CMG came
  from below and 0.8332 V when it came from above (the single switch's CMG rested at 1.14 V), for
  34.9 and 38.1 mV of amplitude. With the single switch the store had ended 10 mV high at ss_cold,
  which had lifted the amplitude there by about 4.5 mV. Fix: CMG held low in normal mode (MCR on
  the middle node, MCS2 closed), so every store settles from below with MCM on hard; CMH 5 to 2.3
  pF and CD's side 22 to 26 um, so that the stored CMG lies within 0.03 mV (ss_cold) and 0.17 mV
  (ff_hot) of what a window three times as long stores.
- A20. With the hold mended, scratch runs whose stores came from just below the balance point read
  35.0 / 37.9 / 43.6 mV at ss_cold / tt / ff_hot: the 36 to 44 mV window allows 1.22 from ss_cold
  to ff_hot, and the amplitude spanned 1.25, about as U_T does. Cause: the squarer tail (two W = 8
  L = 16 in series on the W = 1 L = 8 IAMP diode) ran at 3.2 times the diode's current, not the 2
  times of their W/L ratio, and stayed nearly flat over temperature (14.9 / 14.7 / 15.3 nA while
  IAMP went 4.16 / 4.60 / 5.28 nA), so at ss_cold the squarers' signal grew against the reference.
  Fix: six stacks of two units of the IAMP diode's size (I_T = 3.2 to 3.4 IAMP), 36.9 / 37.7 / 41.2
  mV, and the reference's W 2.15 to 2.25 to recentre: 38.5 / 39.3 / 42.1 mV in `osc`, 37.1 to 40.3
  mV over 20 samples at tt.

## Bias, cint and CMFB

- F1. pfet_01v8 W=0.42 L=20 aborts at ss ("Pclm is not positive", BSIM4 parameter check).
  Cause: that bin of the ss model. Fix: no pfet narrower than 0.5 um at long L.
- F2. pfet L=24: "could not find a valid modelname". Cause: the kit's pfet bins stop at
  L = 20.2 um. Fix: series stacks of L <= 20.
- F3. VBPC from one long pfet diode gave tail V_SD 0.07-0.15 V only (hvt alone 0.12 V, flat).
  Cause: in weak inversion 0.2 V needs a density ratio of hundreds. Fix: the hvt/regular and
  L=20/L=2 threshold steps in a three-device loop.
- F4. First VBPC loop (two hvt diodes stacked down, follower up) collapsed: the sink saw 0.03 V.
  Cause: two 0.9 V diodes and a sink do not fit under 1.8 V. Fix: diode down, follower up,
  diode down.
- F5. VBG from a low-density pfet diode needs a density ratio of
  exp(0.2/U_T) = 2300. Fix: split over two diodes (48 x 48) with a follower between.
- F6. First bias netlist never started in the bench (VBPT stuck at VDD, tail current 0), though
  `op` had found the right point. Cause: the DAC cascode's gate was VBNC, made by a source on
  VBPT: a loop that rests at zero. Fix: a cascoded reference diode; the IREF pin is the DAC's
  (and IAMP's) cascode gate.
- F7. "device already exists": trim switch MNS1 and a sink MNS1 (ngspice names are
  case-insensitive, X-prefixed the same). Fix: sinks renamed MNK1..MNK5.
- F8. `meas ... par('...')` in a control block: no such vector. Fix: `let` the expression first.
- F9. blk_cmfb AC ran around a dead circuit (UGF 2.7 Hz). Cause: `op` takes pwl sources at
  t = 0 (VDD = 0). Fix: `dc {vdd}` on every pwl source.
- F10. blk_cmfb transient: nodes ended at VDD. Cause: the 1 F injection caps pinned the sense
  inputs at 0 V, so VCMFB stayed 0. Fix: `alter` the break to 1 nH / 1 aF for the transient.
- F11. IAMP 6% high at tt, 10% at ff_hot. Cause: its nfet mirror drain at 0.9 V against the
  reference's 0.37 V. Fix: cascode on the IREF pin (now 4.99 / 4.52 / 5.73 nA = 0.5 IREF).
- F12. CM error -11 mV (tt), -18 mV (ss_cold). Cause: the half-load diode (two L=8 in series
  under a W=1 L=2 cascode) mirrored 1:2.1, not 1:2. Fix: the diode's cascode replica W=1.5.
- F13. cmfb node conductance 1.05 nS a side at ff_hot (R1 budget: all losses <= 3.75 nS).
  Cause: the side-A units' source-well junction, forward by 0.14 V, on the node's well. Fix:
  nf=2 with the shared middle diffusion as the source (half the source junction): 0.34 nS.
- F14. Trim: best code 7 at ss_cold and 3 of 10 mismatch samples out of range there (one W=1 L=8
  master copied by every tail). Fix: a master of stacked tail units (13 in series, 4 in parallel,
  plus 14 x 2 switched in by TRIM2 = 0) and a DAC of 9 + 1 + 2 units: geometric-like steps of 10.3
  to 12.7%, centred on the geometric middle of the corner span. The stacked master conducts 0.71
  of its ideal W/L ratio (the upper units see little V_SD), the same within 1% over corners, so
  the count was set from the measured ratio.
- F15. blk_bias crashed ngspice when it looped `alterparam`, `reset` and `op` over the codes. Fix:
  bit 0 by `alter` outside, bits 1 and 2 swept by one nested `dc` of their two sources.
- F16. blk_bias printed VCM's gap to VDD as 0 and 7 V. Cause: a vector named `vcmb`, the bench
  node of the same name, was overwritten by the node in the sweep's plot. Fix: renamed.
- F17. VCM moved 55 mV over the codes (120 mV at ss_cold) and VBPC 45 mV, so tail cascodes fell
  to V_SD 26 mV at ff_hot code 0. Cause: the VCM follower's current was the difference of a
  VBPT-gated source and a fixed sink, and VBPC's follower ran on a VBPT-gated source. Fix: the
  VCM, VBG and VBPC followers run on hvt sources mirrored from the fixed n1 diode; MPHB W=10 L=10,
  MNV W=2 L=4, MPGB W=6, MPGC W=10: tail and cascode V_SD at least 0.130 and 0.152 V at the three
  corners and every code, VDD - VCM 0.52 to 0.57 V, pairs' forward bias 0.18 to 0.23 V.
- F18. osc amplitude 44.2 mV at ff_hot (limit 44) after the bias change. Fix: IAMP's output
  mirror MPAO L = 8.7 (IAMP 4.59 nA at tt): 38.0 to 42.0 mV at the three corners.
- F19. CMFB: phase margin of blk_cmfb 37.8 degrees at tt after the load units grew to two W=4
  L=16 in series (flicker, R10). Cause: the load gates on VCMFB and the slow long stacks. Loads
  of W=2 L=16 gave 45 to 55 degrees but a flicker corner of 156 Hz at ss_cold; W=2.5 L=20 gave 39
  degrees. Fix: loads of two W=2 L=20 in series, and a 0.2 pF MIM from each node to VCMFB
  (a feed-forward zero): margins 61 to 74 degrees in blk_cmfb, 67 to 78 in the channel's `cmfb`,
  flicker corners 96 to 124 Hz.
- F20. cmfb supply 8.34 nA at tt (limit 8) after the trim recentring. Fix: tail L = 8.6, and the
  diode and dummy stacks W = 1.86 L = 20 so that the half-load ratio holds (CM error under 6 mV).
  A first try at L = 21.5 stopped ngspice ("could not find a valid modelname"): the nfet bins
  stop at L = 20, as the pfet ones do (F2); so did a pfet W = 0.5 L = 40 for the clamp source.
- F21. blk_cmfb's clamp onset read 108 mV below VCM at ff_hot. Cause: the sense well's
  source junction, forward-biased further as the input falls, not the clamp. Fix: the bench
  prints the clamp well's height above VCM (0.47 to 0.57 V, drain junctions reversed) and the pin
  current at VCM.
- F22. blk_cmfb "no data saved for Noise analysis" once the save list named only nodes and
  branches. Fix: `save all` for the noise run, the short list restored for the ramp.
- F23. The CMFB read a large differential swing as a low common mode (design review R29). At
  0.25 V peak input, drawn core extracted, BP's common mode rose 19.1 / 19.1 / 17.0 mV and LP's
  16.6 / 16.4 / 15.8 mV (tt / ss_cold / ff_hot), with 12 mV at 2 f0, and THD there was 0.73%.
  Cause: the four sense units shared one tail with the node sides' drains tied, so the VCM side's
  share went as the cosh of the swing. Fix: two pairs on their own tails (INP against VCM, INN
  against VCM, W=1 L=17.3 each), the VCM sides summed into the VCMFB diode. Shifts of 1.0 to 1.6
  mV at 0.25 V and at most 2.1 mV up to 0.35 V; THD 0.56 to 0.59% at 0.25 V; the transistors' 1%
  level moved from 0.28 to 0.34 V; loop margins within 1 degree of before.
- F24. With the tail split exactly in two (L = 17.2) the CM error moved to -2.7 / -7.6 / +2.6 mV
  (blk_cmfb, extracted). Cause: the two tails ran 0.6% more current than the old one, and the
  error moves about 3 mV per 1% of tail current. Fix: L = 17.3 (-1.2 / -6.1 / +4.3 mV).
- F25. Over mismatch, blk_cmfb and cmfb_alone read CM errors up to 190 mV and settling of 10 to
  19 ms, with the old cell and the new alike. Cause: their stand-in nodes have no differential
  feedback, so the two sides part by 0.5 to 0.7 V. Fix: none in those benches; the CM offset over
  mismatch is taken from the channel.
- F26. The first multiplying trim (DAC of 22 + 2 units W=1 L=20, master 6 wide with 17 of 24 rows
  shorted) gave bit ratios 1.104 / 1.222 / 1.451 against 1.091 / 1.189 / 1.410 designed. Cause:
  the tail follows the master's W/L and the DAC current at about the 1.1 power, because the
  stacked master runs at a higher inversion level than the tail unit. Fix: counts set from the
  measured ratios.
- F27. The first generated DAC stacks gave a 20% step. Cause: generated labels landed on the
  coordinates of MNDC's pins, and xschem joins labels by position, which tied a DAC source to
  VBPT. Fix: the generated array sits in an empty region of the schematic.
- F28. Resizing the DAC units changed their tracking against the W=1 L=8 reference diode: W=0.82
  units moved -2.9% at ss_cold and +2.9% at ff_hot, and with W=1 units the f0 span from ss_cold
  to ff_hot was 5.95 codes, so ff_hot picked code 0. Fix: W=2 units (+3.5 / -1.4%) narrow the
  span to 4.4 codes; best codes 4 / 6 / 1. This tracking is the kit model's; without it the span
  widens by about 6%.
- F29. The start-up row went unmeasured ("the record ends before it settles"), and a start from
  zero took over 20 ms. Cause: VBPT starts at VDD and slews at the DAC current (1.5 nA) against
  about 10 pF of master gate, 0.2 V/ms; a regular-Vt pfet pull-down stalled at its own threshold
  and still took 9.8 ms at ss_cold. Fix: an nfet pull-down (MNPD, W=0.5 L=20) driven by an
  inverter from a weak VBPT sense, off in operation (9 fA, 0.49 nA for the branch): 3.7 / 6.0 /
  4.6 ms.
- F30. `blk_bias` idd_na read 20.5 nA while VBPT was still slewing (before F29); settled it is
  23.0 nA.
- F31. The largest trim step reached 9.42% at ss_cold over 20 samples (9.12% nominal). Fix: every
  bit lowered by about 0.2% (bit-0 unit 2.5% longer, mesh 7 x 68, column 63 rows): at most 9.35%.

## Transconductors

1. **Noise figures missing.** `meas` refuses noise plots, and the spectrum plot was not `noise1`
   (ngspice numbers plots across analyses). Fix: `setplot previous` after `noise`, then read the
   density at 100 Hz and 1 kHz by index, with -1 as the guard value.
2. **Figures lost between analyses.** Vectors stay in the plot of the analysis that made them. Fix:
   each figure is kept as a string variable (`set x = "$&v"`) and combined at the end.
3. **Input-well loss too high at ff_hot (R1).** With the kit's default finger (source on the outer
   diffusion), each forward-biased source-well junction gave 2.46 nS at ff_hot (0.6% of the
   branch): g_in 4.9 nS on each of G2's inputs, the BP node at 16% of GQ. Cause: field-edge
   perimeter of the source. Fix: 2 fingers with the source in the middle; g_in 0.32 nS (0.37 nS with `bias`).
4. **V_SD of the input units fell by 8 mV** after fix 3: the first benches' VBG replica was still the
   1-finger unit, which sits 5 mV lower in V_GS. Fix: the replica was drawn as the cells' units.
   The `bias` cell's VBG replica must be drawn the same way (2 fingers, source in the middle).
5. **Tail W as the Q knob gave a 2.6% step for a 10% change in W** (narrow-width effect). Fix: the
   tail unit's L sets the fine ratio (L=9: 0.889 at all corners).
6. **The bench loaded VCM.** With `bias` in place, gm_damp's tails collapsed (V_SD of the tail
   cascode 1 mV): VCM rose to 1.57 V. Cause: the sources that hold the outputs (and the load
   gm_int's outputs) at VCM returned their currents into the VCM pin, a high-impedance reference.
   The replica bias had hidden it (an ideal source). Fix: a unity bench buffer of VCM feeds every
   holding and drive source; nothing in the bench draws from the pin.
7. **Device probes fail on the extracted cells.** Once gm_int, gm_damp and cmfb have their layout key,
   `@m.xdut.xmia1...` has no device to name and the run stops. Fix: the block benches read node
   voltages only; the inner nets they read (CS, T1..T6, LP1..LN3 and gm_damp's) are labelled in
   the layout scripts.
8. **Node losses (R1), one attempt with the flicker rule.** Input units W=40 L=4 (4 fingers, CS on
   the inner diffusions) and loads of two long units in series: flicker corners fell from 244-323 Hz
   to 87-124 Hz, met; the node losses fell from 11.7-15.2% to 6.0 / 6.0 / 8.6% of GQ (tt, ss_cold,
   ff_hot, code 4), still over the 5% budget. Left pending with that figure: the rest is the
   input and load stacks' output conductance and the larger units' junctions at ff_hot.
9. **Node losses (R1), second attempt: the losses analysed, then cancelled in part.** The block
   benches split them at code 4 (nS a side, tt / ff_hot): the input units' drains 1.53 / 1.66
   (gm_int) and 1.43 / 1.55 (gm_damp), the forward-biased input wells 0.03 / 1.00 (gm_int) and
   0.01 / 0.40 (gm_damp), the CMFB 0.02 / 0.28. The drains alone are 6.2% of GQ at tt and 5.9% at
   ff_hot, so no junction fix reaches 5%. A sweep of one input unit at 12 nA and V_SD = 0.2 V
   (the kit's pfet_01v8, tt and ff at 70 C) gives its lowest g_ds at L = 4 (0.73 nS; 1.00 at
   L = 2, 1.11 at L = 5, 1.75 at L = 8, W/L does not matter), and the hvt and lvt pfets are worse
   (1.23 and 3.08 nS), so the unit is already the kit's best. A cascode does not fit: the unit's
   source sits only 0.2 V above its drain, set by the well's forward bias, and the output swings
   above that. Fix: a cross-coupled pair in gm_damp on the BP node (two W=2 L=4 bulk-driven units
   at the input unit's density, drains crossed to FBN and FBP) whose tail is ten tail units in
   series on VTQ, so its negative conductance follows GQ over corners, trim code and test mode.
   It cancels 4.4% of GQ; the tails went from L = 9 to 8.6 to hold Q. Extracted core, code 4:
   node losses 1.29 / 1.52 / 4.12% (tt / ss_cold / ff_hot), met; 0.74 to 2.08% over 20 samples at
   tt; Q 2.17 / 2.17 / 2.12 (2.09 to 2.22 over 20 samples); noise 99.6 uVrms; power 350.0 nW at
   tt (343.9 before); `osc` 40.8 / 38.6 / 42.5 mV, settled in 6.2 / 8.7 / 5.0 ms. A first try
   with a tail of two W=0.5 L=20 units tracked badly (losses -2.1 / -5.0 / +1.5%, schematic):
   the narrow devices' corners differ from the tail unit's.

## Layout

- L1. `sky130::via1_draw` and `via2_draw` refused every via after `units microns` ("Via1 width must
  be at least 0.26um"). Cause: they read the box in internal units. Fix: each script switches to
  `units internal` around the call.
- L2. cmfb's first layout failed LVS: the scl metal2 wire stopped short of MPCR's first strip. Fix:
  the wire spans every strip.
- L3. gm_damp with load L = 20 failed DRC and LVS (loads in the tail well, VDD shorted to VSS
  through the substrate). Cause: the load and tail columns sat at fixed x. Fix: both computed from
  the sizes.
- L4. The CMFB polarity fault patched only cells/cmfb.sch. Once cmfb had its layout key, the
  channel benches simulated the unchanged extracted cell, so the patch no longer reached the
  circuit it meant to break. Fix: the patch swaps the sense sides in the schematic and in
  layout/cmfb.tcl alike; LVS still matches and the CM margin rows fail (cmfb_alone read 0 degrees
  with the patch applied).
- L5. `signoff run signoff/cmfb.toml` (and gm_int, gm_damp) fails its row once the bias cell that
  biases the bench is listed as a schematic cell: "bias has no layout yet; met on the schematic".
  Cause: signoff holds every row to the layout of every listed cell. Fix: a pending row for each
  cell's own row until bias is drawn; the configurations end SIGNOFF OPEN.
- L6. With gm_damp's input row reordered (FBP into the middle), the cross-coupled pair's wiring
  still went to the old ring positions, so XMXN drained into FBN's ring and XMXP into FBP's. LVS
  matched, because the two small units are alike and netgen pairs them by topology. Fix: the
  wiring follows the new positions, and the cell's P and N tables come from the extraction
  (`tools/net_caps.py`).
- L7. cmfb's first row-end dummies left their diffusions and ring on a net of their own: the
  metal2 strap stopped at the outer strip while the VBG line ended at the gate pad. LVS reported
  two unmatched wells. Fix: the VBG line runs to the outer strip.
- L8. The first p-tap rings failed DRC at their corners (li.5, licon.7): the contact strips ended
  flush with the diffusion and local interconnect. Fix: both run 0.12 and 0.08 um past every
  contact end.
- L9. cint, first LVS: the metal4 bar tying one row of dummies stopped short of the last dummy's
  bottom-plate strip, which left two dummies with floating plates. Fix: the bar runs on to the
  strip.
- L10. cint, first extraction: Magic counts metal4 over metal3 at 84 aF/um^2 through the MIM's
  top plate, which shields it on silicon; with the generator's full top-plate contact that added
  about 65 fF between the plates of every unit (410 fF from P to N). Fix: `ccov 10`, a 2.7 um
  contact strip (10 fF a unit; P to N 74.7 fF).
- L11. cint's via stacks from the p-tap ring to metal4 broke metal3's minimum area (met3.6).
  Fix: a 0.6 x 0.6 um metal3 pad in each stack.
- L12. bias: KLayout reported 4,576 `ct.1_b` errors (mcon too long), because the dummy units had
  contacts on both ring sides and abutting rows merged them. Fix: one unit cell with bottom
  contacts only; the dummy's plate reaches the ring above.
- L13. bias: the DAC's abutting p-tap rings broke licon.2 and licon.3 (about 1,350 errors). Fix:
  DAC rows 0.3 um apart (pitch 4.04 um).
- L14. bias, LVS: the master's upper half was a well of its own ("VDD lacks 68 pfet body"),
  because the DAC gap cut the VDD rails. Fix: metal2 ties through the end dummy columns.
- L15. bias: the bit-0 row's dummies (L = 16.5) put the drain strip 0.4 um beyond the shorting
  plate: met1.3 errors and two extra nfets in LVS. Fix: each plate sized from its own unit.
- L16. bias, amp_loop and cint: LVS refused the schematics' estimated wire and well capacitors
  ("the schematic holds ideal elements"). Fix: the estimates are removed once the cell is drawn;
  the extraction gives those loads.
- L17. bias: metal3 spacing and area errors in the routing channels (two via2 pads on one 0.3 um
  track left a 0.19 um notch). Fix: tracks 0.4 um wide, extended 0.4 um past the last drop.
- L18. bias: the tail current's supply rejection at 1 kHz read 9.1 %/V extracted against 3.1 on
  the schematic. Cause: a few fF from master nodes to VSS wires (mb17 12, mb43 9, ma18 8, pms 7
  fF), found by removing capacitor groups in a copy of the netlist. Fix: the cascode and switches
  beside the DAC, no master-node wire over a VSS wire, VDD metal2 shields under the wires that
  cross the DAC: 6.5 %/V.
- L19. bias: extracted VBPC read 8.7 mV and VBG 15.7 mV low. Cause: a device split into two
  fingers has half the width per finger, and the model follows the finger width (a schematic
  copy with the devices split reproduces VBG to 1 uV). Fix for VBPC: MPRC and MPHB drawn with one
  finger. VBG stays 15.7 mV low, because its replica must be drawn as the core's two-finger input
  units; the input units' forward bias falls from 0.202 to 0.190 V, inside 0.15 to 0.25 V.
- L20. A channel run in a clone used GDS files older than their scripts (`signoff sim` does not
  rebuild layouts), and a scratch cmfb run then failed LVS. Fix: `make layout` before any channel
  run.
- L21. amp_loop, LVS: two gates copied by hand into the layout's device table were wrong (MNQ on
  IAMP, MPBS on CMPB). Fix: the table checked against the generator.
- L22. amp_loop: the MIM generator caps w and l at 30 um, so C_A, CMH and CBL lost their bottom
  plates in LVS. Fix: `wmax 80 lmax 80` on the gencell.
- L23. amp_loop: `select cell CR3P` picked up CR1P and moved one MIM onto another (16 caps against
  17 in LVS). Fix: each cap placed by setting the box before gencell, with no move.
- L24. amp_loop: with 15 fF from the high-pass nodes onto VRBT (the resistors' gate line),
  blk_amp_loop locked at 58 mV with 41% overshoot at tt. Turning just those couplings into ground
  capacitance in a copy of the extracted netlist restored 42.5 mV. Fix: VRBT gets three track
  slots and the column next to the H columns (10.7 fF). The mechanism is not traced.
- L25. osc's deficit probe: once amp_loop is extracted the device probe into MPP fails. Fix: a
  bench-side replica of MPP (W = 1 L = 8) on copies of V(P) and V(PPS), read by its own device
  probe; at nominal it gives MPP's figures exactly, over four mismatch samples ripple_ratio within
  -1.2 to +0.3%. A zero-volt source in the replica's drain read ripple_ratio 5% high, because it
  also carries the replica's charging current at 2 f0.

## Model

- M1. The model's block decks ran a hundred times slower under signoff than by hand (gm_damp
  447 s against 4 s). Cause: the sign-off's ngspice start-up file sets the HSPICE compatibility
  mode, in which every point of a dc sweep with the outputs driven off VCM falls back to gmin
  stepping. The device figures are the same in both modes (C_in, C_out and the supply current
  of gm_int agree to five digits at tt). Fix: the block decks run with that start-up file less
  its compatibility line; the channel's own THD and noise decks keep it, as every plain bench
  does.
- M2. A coarse output grid (80 mV steps) moved the model's 1% level at ff_hot from 358 to
  394 mV, because the spline could not follow the drains' swing. Fix: 10 mV by 40 mV over
  +-480 mV, which reproduces the finer grid's level.
- M3. The first bracket of the transistors' 1% level took its lower point at 120 mV, because the
  model's level sat above the transistors' and both bracket points came out over 1%. The
  exponent between 120 and 290 mV (1.9) is not the one near the level (2.6 to 3.1), so the level
  read 4% low. Fix: a bracket wider than 1.25 is refined by a pair 6% either side of its estimate.
- M4. The planted slip that the design review had in mind, the input pairs driven at their gates,
  stops the channel instead of moving a figure: with the gates at VCM the common source must sit
  near VCM + 0.6 V, so the tail collapses (CS at 1.80 V, 0.09 nA drawn by gm_int at tt). The
  model's fault is therefore a sizing slip (gm_damp's tail length typed 18 for 9), caught by the
  model's own Q row.
