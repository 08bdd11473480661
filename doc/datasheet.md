# Golwen: one channel of a cochlear-implant filter bank

## 1. Description

Golwen is a fully differential second-order gm-C bandpass on SKY130, centred at 1 kHz with a Q
of 2, drawing under 360 nW from 1.8 V. It is one channel of a cochlear-implant analysis filter
bank. Its three transconductors are pfet_01v8 pairs driven at their bulks, each input device in
its own n-well, with cascoded nfet_01v8 loads. Bulk drive gives a linear range of about 300 mV at
weak-inversion currents, three times that of the same devices driven at their gates, which sets
the channel's dynamic range (section 7). Each integrator node has a common-mode feedback
amplifier that senses at the bulk too, each node side against VCM in its own pair, so that a
large differential swing does not move the common mode. A cross-coupled pair in the damping
transconductor cancels most of the input units' drain conductance. A 3-bit trim on pins
multiplies every tail current together in even steps of about 8.7% to centre f0. f0 at a fixed
code rises with temperature (the best code is 6 at ss_cold and 2 at ff_hot), so a code centres
f0 only near the temperature at which it is chosen. Choose it at the operating temperature. A
test mode turns the channel into an oscillator held at about 40 mV peak by an amplitude loop that
detects BP^2 + LP^2, so that a production tester reads f0 by counting. The oscillation runs below
the normal-mode f0 by the osc_freq figure of section 5, so the tester compares its count with the
target less that offset.

Every cell is drawn in Magic (section 8). The characteristics below come from a run of the
channel as released, which simulates gm_int, gm_damp, cmfb and the integrating capacitors
(cap_mim_m3_1) from their extracted layouts and the bias cell and the amplitude loop from their
schematics (section 9).

## 2. Block diagram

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

With V1 = BP and V2 = LP (differential) and C1, C2 their per-side capacitance, the channel obeys

    C1 dV1/dt = GQ (Vin - V1) - G1 V2 - g1 V1        C2 dV2/dt = G2 V1 - g2 V2

so f0 = sqrt(G1 G2 / (C1 C2)) / 2 pi, Q = w0 C1 / (GQ + g1 + g2 C1/C2) and the peak gain is
GQ / (GQ + g). A bulk-driven pair in weak inversion gives i = I tanh(v / V_L) with
V_L = 2 U_T / kb and kb = (n - 1) / n, about 0.16 here.

## 3. Pin description

The channel's pins are those of the top cell `channel`.

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| IREF | input | bias reference current, 10 nA x T / 300.15 K, sourced from VDD |
| TRIM0, TRIM1, TRIM2 | input | centre-frequency trim code, CMOS levels (code 4 nominal), chosen at the operating temperature, since f0 at a fixed code rises with temperature |
| TEST | input | high: oscillation test mode; low: bandpass |
| INP, INN | input | differential input, common mode at VCM +- 30 mV |
| BPP, BPN | output | bandpass output, differential, 1 pF load a side |
| VCM | output | common-mode reference for the input source (drives gates and wells only) |

## 4. Operating conditions

The channel is specified and simulated under the conditions below.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | 0 | 27 | 70 | C |
| IREF | 9.10 | 10.0 | 11.43 | nA (PTAT) |
| load on BPP, BPN | | 1 | | pF a side |
| input source resistance | | 10 | | kohm a side |
| input common mode | VCM - 30 | VCM | VCM + 30 | mV |

The corners are tt (1.8 V, 27 C), ss_cold (ss devices, 1.62 V, 0 C, resistors and capacitors
high) and ff_hot (ff devices, 1.98 V, 70 C, resistors and capacitors low). Mismatch runs use fixed
seeds at tt.

## 5. Electrical characteristics

The table below holds every row of the specification and the project's own rows, with the
minimum, the typical (tt) and the maximum figure over the corners where the row is run. It is
written by `tools/datasheet_table.py` from the whole `signoff run signoff/golwen.toml` of the
`.ci/run` named in section 9. "Extracted" means every cell in the bench was simulated from its
extracted layout, "extracted, amp_loop and bias schematic" every cell but those two, "schematic" a
bench whose only cell is a schematic, and "model" the channel model of section 7.

<!-- characteristics: begin -->
| Parameter | Description | Min | Typ (tt) | Max | Limit | Unit | Status | Source |
|---|---|---|---|---|---|---|---|---|
| f0 | centre frequency with the best of the eight trim codes; transistors, core extracted once drawn | 983.5 | 983.5 | 1034 | 940 to 1060 | Hz | met | extracted, amp_loop and bias schematic |
| q | quality factor of the bandpass at the nominal trim code; transistors | 2.118 | 2.169 | 2.169 | 1.7 to 2.3 | - | met | extracted, amp_loop and bias schematic |
| q_mismatch | quality factor over a fixed-seed mismatch run, every sample; transistors (20 samples, typ is their mean at tt) | 2.065 | 2.156 | 2.234 | 1.7 to 2.3 | - | met | extracted, amp_loop and bias schematic |
| noise | output noise 100 Hz to 10 kHz divided by peak passband gain; transistors, core extracted once drawn | 99.11 | 99.11 | 99.11 | <= 150 | uVrms | met | extracted, amp_loop and bias schematic |
| thd | THD at 60 mV peak differential input at the channel's own f0; transistors | 0.06595 | 0.06728 | 0.06746 | <= 1 | % | met | extracted, amp_loop and bias schematic |
| osc_settle | test mode from the settled normal state with a 5 mV differential step: time to steady amplitude; transistors | 10.12 | 11.22 | 14.04 | <= 30 | ms | met | extracted, amp_loop and bias schematic |
| osc_freq | test-mode oscillation frequency against the same circuit's normal-mode f0, absolute; transistors | 2.888 | 2.926 | 3.326 | <= 5 | % | met | extracted, amp_loop and bias schematic |
| power | normal-mode power, supply plus the reference current, taken from a settled transient; transistors | 351 | 351 | 351 | <= 360 | nW | met | extracted, amp_loop and bias schematic |
| dr | dynamic range, 1% THD input level over the input-referred noise, at every corner (so at the worst); model | 66.51 | 67.27 | 67.82 | >= 45 | dB | met | model |
| dr_stretch | dynamic range at typical; model | 67.27 | 67.27 | 67.27 | >= 52 | dB | stretch: met | model |
| noise_stretch | output noise 100 Hz to 10 kHz divided by peak passband gain; transistors, core extracted once drawn | 99.11 | 99.11 | 99.11 | <= 110 | uVrms | stretch: met | extracted, amp_loop and bias schematic |
| model_agreement | model dynamic range against the transistors' own at the same corner, absolute difference | 0.09865 | 0.4529 | 0.4529 | <= 2 | dB | met | model |
| function_tt | whole channel in transient, normal mode: gain at 1 kHz over gain at 4 kHz; transistors | 18.42 | 18.42 | 18.42 | >= 15 | dB | met | extracted, amp_loop and bias schematic |
| function | whole channel in transient, normal mode: gain at 1 kHz over gain at 4 kHz; transistors | 14.32 | 18.42 | 18.42 | >= 12 | dB | met | extracted, amp_loop and bias schematic |
| cmfb_bp_stability | phase margin of the common-mode loop of the bandpass node; transistors | 76.6 | 79.7 | 82.85 | >= 45 | deg | met | extracted, amp_loop and bias schematic |
| cmfb_lp_stability | phase margin of the common-mode loop of the lowpass node; transistors | 76.99 | 80.15 | 83.38 | >= 45 | deg | met | extracted, amp_loop and bias schematic |
| amp_loop_stability | test mode: peak-to-peak spread of the last ten cycle amplitudes over their mean; transistors | 0.1801 | 0.1801 | 0.8356 | <= 5 | % | met | extracted, amp_loop and bias schematic |
| startup | from a supply ramp: both integrator common modes and the supply current settled; transistors | 3.281 | 3.281 | 6.58 | <= 10 | ms | met | extracted, amp_loop and bias schematic |
| node_loss | node losses as a share of GQ, from the peak gain (1/gain - 1); the budget of design review R1 | 1.271 | 1.271 | 4.071 | <= 5 | % | met | extracted, amp_loop and bias schematic |
| f0_mismatch | centre frequency with each sample's own best code over a fixed-seed mismatch run, every sample (60 samples, typ is their mean at tt) | 963.1 | 988.2 | 1038 | 940 to 1060 | Hz | met | extracted, amp_loop and bias schematic |
| trim_code | the best trim code lies inside the range, never at code 0 or 7 (design review R6) | 2 | 4 | 6 | 1 to 6 | - | met | extracted, amp_loop and bias schematic |
| osc_amplitude | test-mode amplitude, 40 mV +- 10% from the PTAT reference (design review R5) | 38.51 | 39.25 | 42.11 | 36 to 44 | mV | met | extracted, amp_loop and bias schematic |
| osc_amplitude_mismatch | test-mode amplitude over a fixed-seed mismatch run at tt, every sample: the detector blind to BP's and LP's offsets (design review R9, R32) (20 samples, typ is their mean at tt) | 37.13 | 39.32 | 40.32 | 36 to 44 | mV | met | extracted, amp_loop and bias schematic |
| osc_settle_hold | test mode held 400 ms: time after TEST from which every cycle amplitude stays within 5% of the mean of the last ten, the specification's 30 ms | 10.12 | 11.22 | 12.84 | <= 30 | ms | met | extracted, amp_loop and bias schematic |
| osc_ripple | test mode at lock: peak-to-peak ripple of the amplitude loop's error current over its mean, the deficit (design review R39) | 0.03528 | 0.03528 | 0.08418 | <= 0.5 | - | met | extracted, amp_loop and bias schematic |
| osc_ripple_mismatch | the same ratio over the fixed-seed mismatch run of osc_amplitude_mismatch, every sample (design review R39) (20 samples, typ is their mean at tt) | 0.0725 | 0.1634 | 0.2643 | <= 0.5 | - | met | extracted, amp_loop and bias schematic |
| osc_overshoot | test mode approaches its amplitude from below: largest cycle amplitude over the final one, less 1 (design review R4) | 0.3913 | 1.835 | 1.983 | <= 5 | % | met | extracted, amp_loop and bias schematic |
| gm_int_flicker | flicker corner of gm_int's differential noise, input units and loads (design review R10) | 70.71 | 83.83 | 98.25 | <= 150 | Hz | met | extracted, bias schematic |
| gm_damp_flicker | flicker corner of gm_damp's differential noise (design review R10) | 66.65 | 78.95 | 92.66 | <= 150 | Hz | met | extracted, bias schematic |
| cmfb_block_stability | phase margin of the worse common-mode loop, cmfb alone on stand-in nodes | 67.76 | 73.41 | 77.1 | >= 45 | deg | met | extracted, bias schematic |
| cmfb_current | supply current of one cmfb, its budget in the plan | 7.961 | 7.961 | 7.961 | <= 8 | nA | met | extracted, bias schematic |
| bias_current | supply current of the bias cell, IREF included, its budget in the plan | 23.01 | 23.01 | 23.01 | <= 35 | nA | met | schematic |
| amp_loop_idle | amp_loop's supply current in normal mode: the rectifier unbiased | 0.5685 | 0.5685 | 0.6549 | <= 1 | nA | met | schematic |
| model_q | Q from the node equations with the block benches' G, g and C, held to the specification's window; model | 2.098 | 2.155 | 2.155 | 1.7 to 2.3 | - | met | model |
| model_thd | THD at 60 mV peak at the model's f0, harmonic balance of the node equations, held to the specification's 1%; model | 0.06551 | 0.06591 | 0.06606 | <= 1 | % | met | model |
| trim_step | largest ratio between adjacent trim codes, less 1: half of it with its mismatch, plus the code search's error, stays inside the 6% window (design review R28, R37) | 8.798 | 8.991 | 9.042 | <= 9.5 | % | met | schematic |
| trim_step_mismatch | largest adjacent trim step over a fixed-seed mismatch run, every sample (60 samples, typ is their mean at tt) | 8.675 | 9.036 | 9.35 | <= 9.5 | % | met | schematic |
| cm_shift | larger of BP's and LP's common-mode shift in the two transistor runs that bracket the 1% THD level (design review R29) | 2.125 | 2.578 | 2.578 | <= 5 | mV | met | model |
<!-- characteristics: end -->

## 6. Typical characteristics

The plots below are drawn by `tools/plot_datasheet.py` from the `.ci/run` named in section 9
(trim code 4), and the test mode's start by `tools/plot_osc.py` from the same run.

The bandpass response at the three corners:

![AC response](img/ac_response.png)

The output noise density divided by the peak passband gain, at tt (the integral of this curve from
100 Hz to 10 kHz is the noise row):

![Noise density](img/noise_density.png)

f0 against trim code at the three corners, with the 940 to 1060 Hz window:

![f0 against trim code](img/f0_trim.png)

THD at f0 against input amplitude: the transistors' points, the model's curve and the curve of the
same channel with gate-driven pairs:

![THD against amplitude](img/thd_amplitude.png)

The test mode's start from the settled normal state, TEST rising at 1 ms with a 5 mV step:

![Test-mode envelope](img/osc_envelope.png)

## 7. Channel model

The model (`model/`, Python on numpy and scipy) is the node equations of section 2 with every term
taken from block benches run at the same corner. It runs as the command bench `model` of the
channel's configuration.

The block decks in `benches/model/` give:

| deck | what it measures |
|---|---|
| gm_int | output current and input (well) current against input and output voltage, +-480 mV, dc sweeps; output and input capacitance at 1 kHz; input-referred noise density |
| gm_damp | the same, with its FB inputs and outputs on one node as in normal mode |
| gate_pair | gm_int's devices driven at their gates with their wells on the common source, same bias lines and tail current |
| cmfb | the differential current that one cmfb draws from its node against the node voltage, and its capacitance |
| amp_loop | its conductance and capacitance on BP in normal mode |
| cint | the per-side capacitance of one capacitor pair |

From these the model takes G1, G2, GQ and the node losses g1, g2 as slopes at the origin, so f0,
Q and the peak gain follow from the equations. THD against amplitude comes from a harmonic balance
of the node equations with the measured current tables (64 points a period), so the junctions'
and the drains' effects at large swing are in it. The noise of each transconductor is fitted as
white plus flicker and shaped by its transfer to BP, integrated from 100 Hz to 10 kHz and divided
by the peak gain. The dynamic range is the 1% THD input level (rms) over that noise. The
gate-driven comparison scales the gate pair's currents to hold f0 and Q, with its white noise
scaled as one over its current and its flicker noise held, as weak inversion gives. The code says
where it rests on such a device law rather than on a bench.

The transistors' own dynamic range comes from the channel's THD at amplitudes bracketing the
model's level, run in parallel and refined while the bracket is wider than 1.25, interpolated with the exponent the two nearest
points show (2.0 to 2.4 near the level), and from the channel's `.noise`.

The model's figures at the three corners, from the same run:

<!-- model: begin -->
| figure | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f0 at code 4 | Hz | 982.6 | 835.8 | 1224 |
| Q | - | 2.16 | 2.15 | 2.1 |
| peak gain | dB | -0.17 | -0.18 | -0.46 |
| G1 = G2 | nS | 163.1 | 154.2 | 181.5 |
| GQ | nS | 76.4 | 72.2 | 84.9 |
| BP node loss over GQ | % | -0.25 | -0.18 | 1.8 |
| LP node loss over GQ (C1/C2 scaled) | % | 2.3 | 2.2 | 3.6 |
| C1 (BP, per side) | pF | 27.2 | 30.15 | 24.42 |
| C2 (LP, per side) | pF | 25.78 | 28.74 | 23 |
| gm_int linear range V_L (tanh fit) | mV | 319 | 321 | 294 |
| gm_int kb = 2 U_T / V_L | - | 0.162 | 0.147 | 0.201 |
| THD at 60 mV, model | % | 0.0659 | 0.0661 | 0.0655 |
| THD at 60 mV, transistors | % | 0.0673 | 0.0675 | 0.066 |
| 1% THD level, model | mV peak | 321.3 | 314.8 | 332 |
| 1% THD level, transistors | mV peak | 307.1 | 315.3 | 316.3 |
| THD exponent at the level, transistors | - | 2.38 | 2.37 | 2.02 |
| input-referred noise, model | uVrms | 98.42 | 90.53 | 110.9 |
| input-referred noise, transistors | uVrms | 99.11 | 91.69 | 110.9 |
| dynamic range, model | dB | 67.27 | 67.82 | 66.51 |
| dynamic range, transistors | dB | 66.81 | 67.72 | 66.09 |
| model against transistors | dB | 0.45 | 0.099 | 0.42 |
| gate-driven pair V_L (tanh fit) | mV | 98.5 | 98.5 | 99.8 |
| gate-driven gm_int current over bulk-driven | - | 0.321 | 0.321 | 0.321 |
| THD at 60 mV, gate-driven | % | 0.447 | 0.447 | 0.442 |
| 1% THD level, gate-driven | mV peak | 118.2 | 118.4 | 119.2 |
| input-referred noise, gate-driven | uVrms | 49.38 | 44.99 | 55.11 |
| dynamic range, gate-driven | dB | 64.57 | 65.4 | 63.69 |
<!-- model: end -->

The model's 1% level lies within 5% of the transistors' (0.2% below to 5.0% above). The block decks
hold each output's common mode at VCM. Before the CMFB's sense was made odd in the swing, the
channel's common modes rose by about 20 mV near the 1% level with a ripple at 2 f0, which the model
did not see, and its level lay 18 to 21% above the transistors'. The common modes now move by at
most 2.8 mV up to 350 mV (the `cm_shift` row and "Golwen: recorded sweeps"), so the decks'
assumption holds.

The gate-driven pairs reach 1% THD at about a third of the bulk-driven level, and their noise is
about half, so the channel would lose 2.4 to 2.8 dB of dynamic range. Note that such a channel cannot
take its input at VCM: with the gates at VCM the pairs' common source would sit about 0.6 V higher
and starve the tail, so it would also need its own input level shift.

## 8. Layout

Each cell is drawn by one Magic script (`layout/`) from the kit's device generators. The input
and sense units of gm_int, gm_damp and cmfb are bulk-driven pfets, each in its own n-well, in
rows whose order puts each output's units on one centroid; every such row has a dummy unit at
each end and a p-tap ring round it, and gm_int's loads stand in one column with a dummy stack in
the middle. The bias cell's master and trim DAC units form one array in which every trim bit's
group shares the array's centroid, with dummies round it. The integrating capacitors are
fourteen 1.5 pF MIM units a node in one array with a ring of dummy units, symmetric under a half
turn that swaps P and N. The amplitude loop's squarers and their replicas stand in one row with
a dummy at each end, and its high-pass capacitors in a palindrome. P and N of the core's and
cint's differential nets carry equal extracted wiring within 0.7% ("Golwen core layout:
matching"); amp_loop's BPN input carries 3 fF more than its BPP input (14.5 against 11.4 fF at
1 kHz). Each cell has zero DRC errors and an LVS match in its own configuration (section 9). The
areas are the cells' bounding boxes; the channel's is their sum, without the wiring between them.

| cell | instances | area (um^2) |
|---|---|---|
| gm_int | 2 | 8349 |
| gm_damp | 1 | 8139 |
| cmfb | 2 | 6903 |
| bias | 1 | 57709 |
| cint | 2 | 36532 |
| amp_loop | 1 | 152359 |
| channel | | 321775 |

The amplitude loop is a first layout, not compacted: most of its area is routing channels and
its capacitor stack.

![gm_int layout](img/gm_int_layout.png)
![gm_damp layout](img/gm_damp_layout.png)
![cmfb layout](img/cmfb_layout.png)
![bias layout](img/bias_layout.png)
![cint layout](img/cint_layout.png)
![amp_loop layout](img/amp_loop_layout.png)

## 9. Verification and open items

Every figure in sections 5 to 7 comes from the whole `signoff run signoff/golwen.toml` of one
`.ci/run` on a clean clone with an empty HOME, of commit ddd3723 (26 December 2026), with the
channel as released: gm_int, gm_damp, cmfb and cint extracted, the bias cell and the amplitude
loop on their schematics. Every row was met, both planted circuit faults were caught, and the
configuration ended SIGNOFF PASS. Mismatch runs use signoff's fixed seeds (signoff's default
draw), 20 samples a row. The drawn cells' own configurations in the same run
(`signoff/gm_int.toml` and the others) each ended SIGNOFF PASS with zero DRC errors, an LVS match
and their rows met at tt, ss_cold and ff_hot. Two items stand open in `signoff/pending`:

- The amplitude loop is drawn but the channel simulates its schematic: extracted in the channel,
  the test-mode amplitude read 46.1 mV at ff_hot (limit 44 mV), because the drawn high-pass
  nodes' wiring lowers the high-pass ratio.
- The bias cell is drawn but the channel simulates its schematic: its extracted VBG is 15.7 mV
  low (its replica must be drawn with two fingers), which took the amplitude to 44.24 mV at ff_hot
  with the earlier amplitude loop (run of commit 2522b70).

At the crossing corners of "Golwen: recorded sweeps" the test mode of this release was run at
70 C, with tt, ss and ff devices at 1.62 and 1.98 V. It settles 9.3 to 19.6 ms after TEST in a
400 ms hold and meets every row of its benches there, but at ss, 1.62 V, 70 C the held amplitude
reaches 44.4 mV, above the project's 36 to 44 mV window (43.9 mV at the end of the 41 ms record).
The cold crossings were last run with the earlier amplitude loop (commit 2522b70), where ss,
1.98 V, 0 C read 35.7 mV. No row of the specification is set at the crossing corners.

The longer sweeps (THD against amplitude on transistors, Q against input common mode, the
crossing corners, the test mode over mismatch) are make targets recorded in "Golwen: recorded
sweeps".
