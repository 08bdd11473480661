# Golwen

Golwen is one channel of a cochlear-implant analysis filter bank, as analog IP on SKY130: a fully
differential second-order gm-C bandpass centred at 1 kHz with a Q of 2, drawing under 360 nW. Its
transconductors are pfet_01v8 pairs driven at their bulks (each input device in its own n-well),
which buys linear range at weak-inversion currents. Each integrator node has its own common-mode
feedback, whose sense holds each node side against VCM in its own pair so that a large swing does
not move the node's common mode. A cross-coupled pair in the damping transconductor cancels most of
the input units' drain conductance. A 3-bit trim on pins multiplies every tail current in even
steps of about 8.7%. f0 at a fixed code rises with temperature (the best code is 6 at ss_cold and 2
at ff_hot), so a code centres f0 only near the temperature at which it is chosen. Choose it at the
operating temperature. A test mode turns the channel into an oscillator held at about 40 mV by an
amplitude loop that detects BP^2 + LP^2, so that a production tester reads f0 by counting. The
oscillation runs below the normal-mode f0 by the `osc_freq` figure, so the tester compares its
count with the target less that offset. Every leaf cell is drawn in Magic with its matching (common
centroids, dummies, p-tap rings) and signs off in its own configuration; the channel simulates
gm_int, gm_damp, cmfb and cint extracted, and bias and amp_loop still from their schematics (see
`signoff/pending`). A Python model built from block benches at each corner predicts f0, Q, THD and
dynamic range and compares the bulk-driven pairs with gate-driven ones.
The datasheet is [doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
 IREF (PTAT, from VDD)   TRIM[2:0]   TEST
        |                   |          |
  +-----v-------------------v----------v-+
  | bias: cascoded mirrors, trim DAC,    |--- VCM ----------------------------------> VCM pin
  | VCM and VBG replicas, IAMP           |--- VBPT VBPC VBNC VBG --> gm cells, cmfb
  +--------------------------------------+--- VBPT IAMP --+
                                                          |
 INP,INN -->+-----------+  DQP,DQN   +--------------------v------+
            | gm_damp   |----------->| amp_loop: crossbar (TEST), |
            | GQ(IN-BP) |<--- VTQ ---| BP^2+LP^2 squarers, C_A   |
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

The table below is written by `tools/results_table.py` from the benches of the whole `signoff run
signoff/golwen.toml` that `make test` ran in the `.ci/run` of commit ddd3723 (a clean clone with an
empty HOME, 26 December 2026), the channel as released: gm_int, gm_damp, cmfb and cint extracted,
bias and amp_loop simulated from their schematics. Every row was met and the configuration ended
SIGNOFF PASS. Trim code 4 unless the row says otherwise. Mismatch rows give their range, mean and
sample standard deviation. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, caps high),
ff_hot (ff, 1.98 V, 70 C, caps low). "Extracted" means every cell in the bench simulated from its
extracted layout, "extracted, amp_loop and bias schematic" every cell but those two, and
"schematic" a bench whose only cell is a schematic. The rows from `node_loss` on are the
project's own; the rows above are the specification's, locked. Every missed row would stand in
`signoff/pending` with its reason.

<!-- results:begin -->
| row | figure | limit | tt | ss_cold | ff_hot | met | from |
|---|---|---|---|---|---|---|---|
| f0 | trim.f0_hz | 940 to 1060 Hz | 983.5 | 1003 | 1034 | met | extracted, amp_loop and bias schematic |
| q | ac.q | 1.7 to 2.3 | 2.169 | 2.168 | 2.118 | met | extracted, amp_loop and bias schematic |
| q_mismatch | ac.q | 1.7 to 2.3 | 2.065 .. 2.234, mean 2.156, sigma 0.04058 (20 samples) | - | - | met | extracted, amp_loop and bias schematic |
| noise | noise.vn_in_uvrms | <= 150 uVrms | 99.11 | - | - | met | extracted, amp_loop and bias schematic |
| thd | thd.thd_pct | <= 1 % | 0.06728 | 0.06746 | 0.06595 | met | extracted, amp_loop and bias schematic |
| osc_settle | osc.settle_ms | <= 30 ms | 11.22 | 14.04 | 10.12 | met | extracted, amp_loop and bias schematic |
| osc_freq | osc.fdev_pct | <= 5 % | 2.926 | 2.888 | 3.326 | met | extracted, amp_loop and bias schematic |
| power | power.p_nw | <= 360 nW | 351 | - | - | met | extracted, amp_loop and bias schematic |
| dr | model.dr_db | >= 45 dB | 67.27 | 67.82 | 66.51 | met | model |
| dr_stretch | model.dr_db | >= 52 dB | 67.27 | - | - | stretch: met | model |
| noise_stretch | noise.vn_in_uvrms | <= 110 uVrms | 99.11 | - | - | stretch: met | extracted, amp_loop and bias schematic |
| model_agreement | model.dr_err_db | <= 2 dB | 0.4529 | 0.09865 | 0.4236 | met | model |
| function_tt | tone.select_db | >= 15 dB | 18.42 | - | - | met | extracted, amp_loop and bias schematic |
| function | tone.select_db | >= 12 dB | 18.42 | 18.12 | 14.32 | met | extracted, amp_loop and bias schematic |
| cmfb_bp_stability | cmfb.pm_bp_deg | >= 45 deg | 79.7 | 82.85 | 76.6 | met | extracted, amp_loop and bias schematic |
| cmfb_lp_stability | cmfb.pm_lp_deg | >= 45 deg | 80.15 | 83.38 | 76.99 | met | extracted, amp_loop and bias schematic |
| amp_loop_stability | osc.ripple_pct | <= 5 % | 0.1801 | 0.2207 | 0.8356 | met | extracted, amp_loop and bias schematic |
| startup | startup.settle_ms | <= 10 ms | 3.281 | 6.58 | 4.506 | met | extracted, amp_loop and bias schematic |
| node_loss | ac.loss_pct | <= 5 % | 1.271 | 1.434 | 4.071 | met | extracted, amp_loop and bias schematic |
| f0_mismatch | trim.f0_hz | 940 to 1060 Hz | 966.7 .. 1038, mean 988.2, sigma 17.56 (20 samples) | 966.3 .. 1036, mean 1000, sigma 15.59 (20 samples) | 963.1 .. 1035, mean 1012, sigma 26.39 (20 samples) | met | extracted, amp_loop and bias schematic |
| trim_code | trim.code | 1 to 6 | 4 | 6 | 2 | met | extracted, amp_loop and bias schematic |
| osc_amplitude | osc.amp_mv | 36 to 44 mV | 39.25 | 38.51 | 42.11 | met | extracted, amp_loop and bias schematic |
| osc_amplitude_mismatch | osc.amp_mv | 36 to 44 mV | 37.13 .. 40.32, mean 39.32, sigma 0.9016 (20 samples) | - | - | met | extracted, amp_loop and bias schematic |
| osc_settle_hold | osc_hold.settle_ms | <= 30 ms | 11.22 | 12.84 | 10.12 | met | extracted, amp_loop and bias schematic |
| osc_ripple | osc.ripple_ratio | <= 0.5 | 0.03528 | 0.05239 | 0.08418 | met | extracted, amp_loop and bias schematic |
| osc_ripple_mismatch | osc.ripple_ratio | <= 0.5 | 0.0725 .. 0.2643, mean 0.1634, sigma 0.05526 (20 samples) | - | - | met | extracted, amp_loop and bias schematic |
| osc_overshoot | osc.overshoot_pct | <= 5 % | 1.835 | 1.983 | 0.3913 | met | extracted, amp_loop and bias schematic |
| gm_int_flicker | blk_gm_int.fc_hz | <= 150 Hz | 83.83 | 98.25 | 70.71 | met | extracted, bias schematic |
| gm_damp_flicker | blk_gm_damp.fc_hz | <= 150 Hz | 78.95 | 92.66 | 66.65 | met | extracted, bias schematic |
| cmfb_block_stability | blk_cmfb.pm_deg | >= 45 deg | 73.41 | 77.1 | 67.76 | met | extracted, bias schematic |
| cmfb_current | blk_cmfb.idd_na | <= 8 nA | 7.961 | - | - | met | extracted, bias schematic |
| bias_current | blk_bias.idd_na | <= 35 nA | 23.01 | - | - | met | schematic |
| amp_loop_idle | blk_amp_loop.idd_normal_na | <= 1 nA | 0.5685 | 0.6469 | 0.6549 | met | schematic |
| model_q | model.q | 1.7 to 2.3 | 2.155 | 2.149 | 2.098 | met | model |
| model_thd | model.thd60_pct | <= 1 % | 0.06591 | 0.06606 | 0.06551 | met | model |
| trim_step | blk_bias.step_max_pct | <= 9.5 % | 8.991 | 9.042 | 8.798 | met | schematic |
| trim_step_mismatch | blk_bias.step_max_pct | <= 9.5 % | 8.883 .. 9.268, mean 9.036, sigma 0.1201 (20 samples) | 8.954 .. 9.35, mean 9.117, sigma 0.1177 (20 samples) | 8.675 .. 8.948, mean 8.807, sigma 0.06803 (20 samples) | met | schematic |
| cm_shift | model.cm_shift_mv | <= 5 mV | 2.578 | 2.258 | 2.125 | met | extracted, amp_loop and bias schematic |
<!-- results:end -->

Every leaf cell is drawn and has its own configuration, with DRC, LVS and two rows on the cell
alone at the three corners, the cell extracted and biased by the extracted bias cell (same run;
each ends SIGNOFF PASS). Areas are bounding boxes; the channel's 321,775 um^2 is their sum over
its instances (two gm_int, two cmfb, two cint), without the wiring between them.

| cell | DRC errors | LVS | row on the cell alone | tt | ss_cold | ff_hot | area (um^2) |
|---|---|---|---|---|---|---|---|
| gm_int | 0 | match | `gm_int_alone_g`, 130 to 200 nS | 161.5 | 156.2 | 175.9 | 8349 |
| | | | `gm_int_alone_c_balance`, INP and INN at 1 kHz, <= 1% | 0.031 | 0.033 | 0.031 | |
| gm_damp | 0 | match | `gm_damp_alone_gq`, 60 to 95 nS | 75.6 | 73.1 | 82.3 | 8139 |
| | | | `gm_damp_alone_c_balance`, both input pairs at 1 kHz, <= 1% | 0.051 | 0.052 | 0.050 | |
| cmfb | 0 | match | `cmfb_alone_stability`, >= 45 deg | 72.8 | 76.6 | 68.0 | 6903 |
| | | | `cmfb_alone_cm_offset`, <= 10 mV | 1.20 | 6.39 | 4.66 | |
| bias | 0 | match | `bias_alone_step`, largest trim step, <= 9.5% | 9.03 | 9.07 | 8.80 | 57709 |
| | | | `bias_alone_psr`, tail current's supply rejection at 1 kHz, <= 10 %/V | 6.51 | 7.10 | 5.80 | |
| cint | 0 | match | `cint_alone_c_diff`, 10.6 to 13.8 pF | 12.18 | 13.66 | 10.79 | 36532 |
| | | | `cint_alone_balance`, P against N, <= 1% | 0 | 0 | 0 | |
| amp_loop | 0 | match | `amp_loop_idle`, normal-mode current, <= 1 nA | 0.569 | 0.647 | 0.655 | 152359 |
| | | | `amp_loop_bp_load`, larger BP input capacitance in normal mode, <= 50 fF | 14.5 | 14.3 | 14.4 | |

The planted faults are caught in the same run: two input units of opposite sides in one n-well
(gm_int, by LVS), the CMFB's sense sides swapped in schematic and layout alike (the channel's
`cmfb_bp_stability` row), and gm_damp's tail length typed 18.6 for 8.6 in schematic and layout
alike (the model's `model_q` row).

![gm_int layout](doc/img/gm_int_layout.png)
![gm_damp layout](doc/img/gm_damp_layout.png)
![cmfb layout](doc/img/cmfb_layout.png)
![bias layout](doc/img/bias_layout.png)
![cint layout](doc/img/cint_layout.png)
![amp_loop layout](doc/img/amp_loop_layout.png)

The test mode's start at the three corners (`osc` bench of the same run, code 4; TEST rises at
1 ms with a 5 mV input step): the amplitude grows from below on the proportional path, which the
quadrature detector's flat error and the deficit filter let lock with little overshoot (the `osc`
rows of the table). Drawn from that run by `tools/plot_osc.py`. Held for 400 ms (`osc_hold`, row
`osc_settle_hold`), the amplitude stays within 5% of its final value from 10 to 13 ms after TEST,
and the offset memory's hold node moves by at most 0.31 mV from 45 to 400 ms.

![Test-mode start at tt, ss_cold and ff_hot](doc/img/osc_envelope.png)

Open items, in `signoff/pending` with their figures: amp_loop and bias are drawn and sign off
alone, but the channel still simulates their schematics, because extracted there they move the
test-mode amplitude above 44 mV at ff_hot (46.1 mV with amp_loop extracted; 44.24 mV with bias
extracted, in the run of commit 2522b70 with the earlier amplitude loop).

## Tools and commands

The project needs `signoff`, the sign-off command installed on this machine: it runs the benches
at the locked corners, holds each figure to the specification and plants the faults. Only a run
whose last line is SIGNOFF PASS is signed off; the channel's configuration ends in SIGNOFF OPEN,
with every open item in `signoff/pending`. It also needs ngspice, xschem, Magic and the SKY130 kit under `$PDK_ROOT`
(default /opt/pdk), and Python 3 with numpy, scipy, matplotlib and pytest.

A new machine is set up in two commands, run from the project's root:

```
python3 -m pip install numpy scipy matplotlib pytest   # or inside a virtual environment
make sim                                               # the channel at typical, its table
```

and `bash .ci/run` then passes the whole check. The Makefile stops with a message when
`$PDK_ROOT` holds no `sky130A` or a tool is missing from PATH. `make png` also needs KLayout's
Python module, found through `PYTHON_EXE` (a Python that imports `klayout.db`). A folder
`../shared` beside the project, where the locked limits are kept, is optional: `signoff` compares
the locked copy in `signoff/` with it when it is there, and the configurations of the drawn cells
then print `lock N/A` without it.

- `make sim`: the main job, the channel at typical (drawn cells extracted but bias and amp_loop): prints the table of
  f0, Q, gain, THD, noise, power and the test mode. It fails unless every row of its benches was
  measured, and passes a missed row only while that row stands in `signoff/pending`.
- `make test`: the whole check: netlists every schematic and draws every layout from source, runs
  the project's own tests (`tests/`), runs `signoff run` whole on each configuration in
  `signoff/` (the channel and the six drawn cells), and prints `signoff/pending`.
- `.ci/run`: installs what it uses and runs `make test`; it passes with an empty HOME.
- `make cm-sweep`, `make crossings`, `make hot-crossings`, `make osc-mismatch`, `make linearity`:
  longer sweeps outside CI, recorded in "Golwen: recorded sweeps".
- `make datasheet`: after `make signoff`, redraws the datasheet's plots and writes its tables and
  this page's results table from that run.
- `make layout`, `make png`: the six layouts, and their pictures for this page.

A whole `.ci/run` took 3152 s (53 minutes) on this machine's 8 cores for commit ddd3723 and 3605 s
for commit e2a5cc9, against an aim of 30 minutes. The 539 tail units
of the trim master slow every channel bench, extracted most of all, and the mismatch rows run 20
samples each.

## Where things are

| path | what |
|---|---|
| `cells/` | the leaf cells (xschem) and the top `channel.spice` |
| `benches/` | ngspice decks: channel benches (ac, trim, noise, thd, osc, osc_hold, power, tone, cmfb, startup), block benches (blk_*) and the drawn cells' own benches (*_alone) |
| `layout/` | one Magic script for each drawn cell, and the picture generator |
| `model/` | the channel model and its command bench (`python3 -m model` under signoff), with tests in `tests/`; its block decks are in `benches/model/` |
| `measure/` | the measurements that the decks' post scripts run (THD, selectivity, oscillation envelope, start-up, loop margins), with tests in `tests/` |
| `signoff/` | the sign-off configurations (channel and drawn cells), the locked limits' copy, the pending list; `sweeps/` holds the crossing corners |
| `tests/faults/` | planted faults (patches applied to a copy by `signoff run`) |
| `tools/` | the results and datasheet tables, the datasheet's plots, the main job's exit status and the extracted P and N capacitance table (`net_caps.py`), with tests in `tests/` |
| `doc/` | block interfaces, design notes, the layout notes, the design review table, the failure log, recorded sweeps, pictures |
