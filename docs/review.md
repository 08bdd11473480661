# Golwen: design review table

One line for each finding of the design review of the plan (R1 to R12): what the circuit does
about it, the test or run that shows it, and whether it is closed. "Run" names a bench of the
whole `signoff run signoff/golwen.toml` (schematic, the three locked corners unless a corner is
named) or a make target; figures are those of the README's table unless given here. Cases from
the second review of the plan are in "Golwen: cases from the second review of the plan"; its
case 1 adds to R4.

| finding | what was done | test or run | status |
|---|---|---|---|
| R1 node losses against GQ | Input units with 2 fingers and the source in the middle diffusion (junction conductance 2.46 to 0.14 nS a unit at ff_hot); cascoded loads; CMFB sense units likewise; GQ's tail units at L = 9 centre Q at tt with the losses counted | `blk_gm_int`, `blk_gm_damp`, `blk_cmfb` print node conductance at each corner; `ac` prints loss_pct (row `node_loss`); `q` met at every corner (1.99 to 2.06) and over 20 mismatch samples (1.97 to 2.09) | open: losses are 11.7 to 15.2% of GQ against the 5% budget, led by the input units' drain g_ds at L = 1 um; a trial with longer units (design notes of the transconductors) cut tt to 5% but left ff_hot at 11%; codes 0 and 7 not run yet |
| R2 CMFB sensing | Bulk-driven differential-difference sense pairs, each unit in its own n-well, under a cascoded tail | `cmfb` (pm_bp_deg 87.1 to 87.5, pm_lp_deg 86.5 to 87.2), `startup` at ss_cold 0.81 ms; `blk_cmfb` prints g_cm_ns, lin_mv and the input noise density | closed on the schematic |
| R3 start-up | Current-mode CMFB output (no sense current turns the loads off), clamps that pull a node up only below VCM - 0.25 V, CM unity gain 1.9 kHz (BP) and 2.2 kHz (LP) at tt | `startup` from nodes at 0 V and from nodes held at VDD, every corner: 0.72 to 0.81 ms (limit 10) | closed on the schematic |
| R4 one-way amplitude loop | Crossbar reverses GQ in test mode; C_A reset below the lock value; a proportional path with a hard clamp alone gives the growth; integrator with a dead band (no wind-up); detector filter unbiased in normal mode; gm_damp's loads follow its own tail, so BP's common mode stays at VCM in test mode | `osc` prints overshoot_pct (row `osc_overshoot`), settle_ms and ripple_pct at every corner: settle 4.3 to 7.5 ms, ripple under 0.3%, overshoot under 2.1%; `blk_amp_loop` prints the lock tail itq_lock_na; the envelope is plotted in the README | closed on the schematic at the three corners; mismatch: see R9 |
| R5 test-mode frequency | PTAT IAMP reference (0.5 IREF) for the amplitude; crossbar switches at minimum width; BP's common mode held in test mode (the fix that took fdev from 2.7 to 0.6% at tt) | `osc` prints amp_mv (row `osc_amplitude`: 38.4 / 38.8 / 41.7 mV) and fdev_pct (0.45 to 0.89%) | closed on the schematic |
| R6 trim range | Tail unit I_nom (12 + code)/15.5 from 24 reference units; 12 fixed + 1, 2, 4 switched | `trim` prints the best code and f0 at every corner (row `trim_code`) | open: f0 met at every corner, but at codes 5 / 7 / 1; f0 at code 4 spans 809 to 1201 Hz, a ratio of 1.48 that codes 1 to 6 cannot span (kb moves besides the MIM) |
| R7 input CM off VCM | Input CM from the VCM pin through the bench buffer in every bench; the fixture's vicm moves it | `make cm-sweep`: Q 1.99 to 2.12 at VCM - 30, 0, + 30 mV at the three corners (recorded sweeps) | closed on the schematic; the CMFB offsets are still to be counted against it under mismatch |
| R8 CI time | Transients sized for CI: osc 40 ms, THD settled then 10 periods, one AC per loop | the time of one whole `.ci/run` on 8 cores, in the README: 161 s on a clean clone | closed for the first cut; the model bench is not built yet |
| R9 BP's offset read as amplitude | Full-wave detector at one node: DC errors (BP's offset, the detector's mismatch) enter only in second order | row `osc_amplitude_mismatch` (10 samples at tt) and `make osc-mismatch` (recorded sweeps) | open after three recorded attempts: 34.9 to 49.7 mV against 36 to 44; amp_loop's own share is about +-1 mV; the lock is held in pulses by the proportional path (the detector's 2f0 ripple is many times the deficit at lock), so the amplitude follows the lock tail and IAMP; a ripple-free detector (BP with LP in quadrature) is the next step |
| R10 flicker rule | Load units W = 2 L = 16 (four times the area of the first cut's): channel noise 160 to 135 uVrms | `blk_gm_int`, `blk_gm_damp` print noise density at 100 Hz and 1 kHz and the flicker corner fc_hz at every corner (rows `gm_int_flicker`, `gm_damp_flicker`) | open: corners 244 to 323 Hz against 150 Hz; larger input units change the block contract and R1, with the corners |
| R11 power counted once | IREF drawn from VDD in the fixture; power = VDD x VDD's mean current from a settled transient | `power` prints p_nw (295.4 nW at tt) and its bias share p_bias_nw (47.4 nW); the block benches' supply currents at tt: bias 26.4 (IREF included), gm_int 2 x 40.0, gm_damp 41.5 (its load replica included), cmfb 2 x 7.8, amp_loop 0.7 nA | closed; the sum (164 nA) is over the plan's 130 nA because kb measures 0.19, not 0.3, so each gm_int needs 40 nA for its G |
| R12 peak gain | The equations carry g; the bench prints the gain | `ac` prints gain_db (-1.06 dB at tt) and loss_pct; `thd` 0.07 to 0.09% at 60 mV | closed |
