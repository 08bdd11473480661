# Golwen

Golwen is one channel of a cochlear-implant analysis filter bank, as analog IP on SKY130: a fully
differential second-order gm-C bandpass centred at 1 kHz with a Q of 2, drawing under 360 nW. Its
transconductors are pfet_01v8 pairs driven at their bulks (each input device in its own n-well),
which buys linear range at weak-inversion currents; each integrator node has its own common-mode
feedback, a 3-bit trim on pins sets every tail current together, and a test mode turns the
channel into an oscillator held at about 40 mV by an amplitude loop, so that a production tester
reads f0 by counting. This is the first cut: every block as transistors, working at typical on
the schematic; nothing is drawn yet.

## Block diagram

```
 IREF (PTAT, from VDD)   TRIM[2:0]   TEST
        |                   |          |
  +-----v-------------------v----------v-+
  | bias: cascoded mirrors, trim DAC,    |--- VCM ----------------------------------> VCM pin
  | VCM and VBG replicas, IAMP and VBPR  |--- VBPT VBPC VBNC VBG --> gm cells, cmfb
  +--------------------------------------+--- VBPR IAMP --+
                                                          |
 INP,INN -->+-----------+  DQP,DQN   +--------------------v------+
            | gm_damp   |----------->| amp_loop: crossbar (TEST), |
            | GQ(IN-BP) |<--- VTQ ---| rectifier, C_A, VTQ mux    |
            +-----^-----+            +-------------+--------------+
                  |                                | straight in normal mode, crossed in test
                  +------------- BPP,BPN <---------+------------------------> BPP,BPN (1 pF each)
                                 |   ^   cint, cmfb (BP)
                                 v   |
                        +---------+ +---------+
                        | gm_int  | | gm_int  |
                        | G2      | | G1      |
                        | BP->LP  | | LP->BP  |
                        +----+----+ +----^----+
                             +-> LPP,LPN +        cint, cmfb (LP)
```

The node equations, with C1, C2 the per-side capacitance of BP and LP and g the node losses:
w0 = sqrt(G1 G2 / (C1 C2)), Q = w0 C1 / (GQ + g), peak gain GQ / (GQ + g). Cells: `cells/*.sch`
(xschem leaf cells: bias, gm_int, gm_damp, cmfb, amp_loop, cint) under the hand-written top
`cells/channel.spice`; their interfaces are in "Golwen: block interfaces and shared unit devices".

## Results

Figures from the schematic (no layout is drawn yet), trim code 4 unless the row says otherwise,
made by the whole `signoff run signoff/golwen.toml` that `make test` runs (the run of 24 December
2026 on these sources, 179 s on this machine); the table is written from that run by
`tools/results_table.py`. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C,
caps high), ff_hot (ff, 1.98 V, 70 C, caps low). The rows from `node_loss` on are the project's own
(design-review budgets and block figures); the rows above are the specification's, locked. Every row that is missed stands in `signoff/pending`
with its reason.

<!-- results:begin -->
| row | figure | limit | tt | ss_cold | ff_hot | met | from |
|---|---|---|---|---|---|---|---|
| f0 | trim.f0_hz | 940 to 1060 Hz | 1019 | 946.1 | 975.4 | met | schematic |
| q | ac.q | 1.7 to 2.3 | 2.03 | 2.055 | 1.993 | met | schematic |
| q_mismatch | ac.q | 1.7 to 2.3 | 1.974 .. 2.094 (20 samples) | - | - | met | schematic |
| noise | noise.vn_in_uvrms | <= 150 uVrms | 134.8 | - | - | met | schematic |
| thd | thd.thd_pct | <= 1 % | 0.07857 | 0.08533 | 0.07115 | met | schematic |
| osc_settle | osc.settle_ms | <= 30 ms | 5.241 | 7.467 | 4.261 | met | schematic |
| osc_freq | osc.fdev_pct | <= 5 % | 0.5769 | 0.4541 | 0.8946 | met | schematic |
| power | power.p_nw | <= 360 nW | 295.4 | - | - | met | schematic |
| dr | model.dr_db | >= 45 dB | - | - | - | not measured | - |
| dr_stretch | model.dr_db | >= 52 dB | - | - | - | not measured | - |
| noise_stretch | noise.vn_in_uvrms | <= 110 uVrms | 134.8 | - | - | stretch: missed | schematic |
| model_agreement | model.dr_err_db | <= 2 dB | - | - | - | not measured | - |
| function_tt | tone.select_db | >= 15 dB | 17.98 | - | - | met | schematic |
| function | tone.select_db | >= 12 dB | 17.98 | 17.29 | 14.08 | met | schematic |
| cmfb_bp_stability | cmfb.pm_bp_deg | >= 45 deg | 87.29 | 87.53 | 87.14 | met | schematic |
| cmfb_lp_stability | cmfb.pm_lp_deg | >= 45 deg | 86.81 | 87.15 | 86.48 | met | schematic |
| amp_loop_stability | osc.ripple_pct | <= 5 % | 0.06326 | 0.2642 | 0.04634 | met | schematic |
| startup | startup.settle_ms | <= 10 ms | 0.7735 | 0.8147 | 0.7244 | met | schematic |
| node_loss | ac.loss_pct | <= 5 % | 12.98 | 11.7 | 15.24 | missed | schematic |
| trim_code | trim.code | 1 to 6 | 5 | 7 | 1 | missed | schematic |
| osc_amplitude | osc.amp_mv | 36 to 44 mV | 38.36 | 38.81 | 41.74 | met | schematic |
| osc_amplitude_mismatch | osc.amp_mv | 36 to 44 mV | 34.93 .. 49.67 (10 samples) | - | - | missed | schematic |
| osc_overshoot | osc.overshoot_pct | <= 5 % | 2.033 | 1.298 | 1.926 | met | schematic |
| gm_int_flicker | blk_gm_int.fc_hz | <= 150 Hz | 297.8 | 322.6 | 271.6 | missed | schematic |
| gm_damp_flicker | blk_gm_damp.fc_hz | <= 150 Hz | 266.6 | 288.7 | 243.6 | missed | schematic |
| cmfb_block_stability | blk_cmfb.pm_deg | >= 45 deg | 77.86 | 79.03 | 75.93 | met | schematic |
| cmfb_current | blk_cmfb.idd_na | <= 8 nA | 7.785 | - | - | met | schematic |
| bias_current | blk_bias.idd_na | <= 35 nA | 26.35 | - | - | met | schematic |
| amp_loop_idle | blk_amp_loop.idd_normal_na | <= 1 nA | 0.6524 | 0.5852 | 0.7604 | met | schematic |
<!-- results:end -->

The test mode's start at the three corners (`osc` bench of the same run, schematic, code 4; TEST
rises at 1 ms with a 5 mV input step): the amplitude grows from below on the proportional path and
locks with at most 2.1% overshoot. Drawn from that run by `tools/plot_osc.py`.

![Test-mode start at tt, ss_cold and ff_hot](docs/osc_envelope.png)

Open items, each in `signoff/pending` with its figure: the node losses are 12 to 15% of GQ against
the 5% budget (Q is centred instead and met everywhere); the flicker corners are 240 to 320 Hz
against 150 Hz; the best trim code at ss_cold is 7; the test-mode amplitude over mismatch spreads
beyond 40 mV +- 10%; the model, the layouts and their faults are not built yet.

## Tools and commands

The project needs `signoff`, the sign-off command installed on this machine: it runs the benches
at the locked corners, holds each figure to the specification and plants the faults. Only a run
whose last line is SIGNOFF PASS is signed off; this first cut ends in SIGNOFF OPEN, with every open
item in `signoff/pending`. It also needs ngspice, xschem and the SKY130 kit under `$PDK_ROOT`
(default /opt/pdk), and Python 3 with numpy, scipy, matplotlib and pytest.

- `make sim`: the main job, the channel at typical: prints f0, Q, gain, THD, noise and power.
- `make test`: the whole check: netlists every schematic from source, runs the project's own
  tests (`tests/`), runs `signoff run` whole on each configuration in `signoff/`, and prints
  `signoff/pending`.
- `.ci/run`: installs what it uses and runs `make test`; it passes with an empty HOME.
- `make cm-sweep`, `make osc-mismatch`: longer sweeps outside CI, recorded in "Golwen: recorded sweeps".

One whole `.ci/run` on this machine's 8 cores takes about 2 min 40 s (161 s wall on a clean clone with an
empty HOME, 24 December 2026; the aim is 30 minutes).

## Where things are

| path | what |
|---|---|
| `cells/` | the leaf cells (xschem) and the top `channel.spice` |
| `benches/` | ngspice decks: channel benches (ac, trim, noise, thd, osc, power, tone, cmfb, startup) and block benches (blk_*) |
| `measure/` | the waveform measurements that the decks' post scripts run (THD, selectivity, oscillation envelope, start-up), with tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits' copy, the pending list |
| `tests/faults/` | planted faults (patches applied to a copy by `signoff run`) |
| `docs/` | block contract, design notes, the review table, the failure log, sweeps |
| `doc/` | cases from the second review of the plan |
