# Golwen: recorded sweeps

Longer runs outside CI, made by make targets; each result is recorded here, misses too.
Runs before 25 December 2026 are on the schematic; later ones have gm_int, gm_damp and cmfb extracted.

## Q against the input common mode (design review R7)

`make cm-sweep`: the `ac` bench at trim code 4 with the input common mode moved off VCM by the
fixture's `vicm` (VCM - 30 mV, VCM, VCM + 30 mV), at the three corners, no mismatch, gm_int,
gm_damp and cmfb extracted (run of 25 December 2026).

| corner | vicm (mV) | f0 (Hz) | Q | gain (dB) | loss_pct |
|---|---|---|---|---|---|
| tt | -30 | 984.7 | 2.178 | -0.35 | 4.1 |
| tt | 0 | 984.8 | 2.163 | -0.51 | 6.0 |
| tt | +30 | 984.7 | 2.184 | -0.66 | 7.9 |
| ss_cold | -30 | 815.5 | 2.173 | -0.36 | 4.2 |
| ss_cold | 0 | 815.5 | 2.163 | -0.52 | 6.2 |
| ss_cold | +30 | 815.5 | 2.189 | -0.68 | 8.1 |
| ff_hot | -30 | 1252.2 | 2.138 | -0.59 | 7.0 |
| ff_hot | 0 | 1252.2 | 2.119 | -0.72 | 8.6 |
| ff_hot | +30 | 1252.2 | 2.134 | -0.86 | 10.4 |

Q moves by at most 1.2% over +-30 mV. A common mode above VCM raises the node losses, because the
input wells' junctions are then forward-biased further; the `node_loss` row stays open (pending).

## Crossing corners (design review R13, R20)

`make crossings`: the `trim`, `ac`, `osc`, `cmfb`, `startup` and `blk_bias` benches at eight
crossing corners (`signoff/sweeps/crossings.toml`), gm_int, gm_damp and cmfb extracted, the bias
cell, amp_loop and cint as schematics, no mismatch (run of 25 December 2026 on the sources of
commit 0ae434a: the multiplying trim DAC, the odd CM sense, gm_damp's cross-coupled pair and the
quadrature amplitude detector). ptat is T / 300.15 K at each corner. The figures at code 4 are
those of `ac`, `osc` and `cmfb`.

| corner | best code | f0 (Hz) | Q | node loss (%) | osc amp (mV) | overshoot (%) | ripple ratio | BP CM margin (deg) | startup (ms) | largest trim step (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff, 1.62 V, 70 C, caps low | 1 | 970.4 | 2.118 | 4.06 | 43.0 | 1.35 | 0.10 | 76.8 | 5.16 | 8.80 |
| ss, 1.98 V, 0 C, caps high | 6 | 1015.9 | 2.167 | 1.50 | 37.2 | 1.05 | 0.16 | 82.7 | 5.66 | 9.09 |
| ss, 1.62 V, 70 C, caps high | 2 | 997.9 | 2.105 | 4.23 | 40.7 | 2.50 | 0.11 | 81.0 | 5.54 | 8.94 |
| ff, 1.98 V, 0 C, caps low | 6 | 1035.5 | 2.171 | 1.53 | 37.9 | 0.98 | 0.14 | 78.7 | 5.58 | 8.89 |
| tt, caps high | 5 | 965.9 | 2.164 | 1.29 | 38.7 | 1.44 | 0.13 | 81.8 | 4.04 | 8.99 |
| tt, caps low | 3 | 1029.9 | 2.178 | 1.20 | 39.6 | 1.33 | 0.12 | 77.4 | 3.82 | 8.99 |
| sf | 5 | 975.4 | 2.155 | 1.79 | 40.4 | 1.13 | 0.13 | 79.5 | 5.77 | 8.83 |
| fs | 3 | 1012.0 | 2.183 | 0.81 | 38.1 | 1.70 | 0.12 | 79.7 | 5.87 | 9.14 |

Every row is met at every crossing. The best code lies in 1 to 6 and f0 in 966 to 1035 Hz; the
two cold corners with caps high and ff at 1.98 V and 0 C use code 6, and ff at 1.62 V and 70 C
uses code 1, so these three are the ends of the trim's reach. The test-mode amplitude holds 37.2
to 43.0 mV (three crossings were outside 36 to 44 mV with the rectifier detector). From
`blk_bias` at every code, the tail unit and cascode keep V_SD of at least 0.126 V and 0.114 V
(sf and fs, at 27 C, where 4 U_T is 0.103 V).

### Rerun on the sources of commit 2522b70 (partial)

The same sweep was started on the sources of commit 2522b70, with gm_int, gm_damp, cmfb, bias and
cint extracted and amp_loop on its schematic (the deficit filter, k = 4, and the `osc` record of
55 ms). `trim`, `ac` and `osc` ran at all eight crossings and `cmfb` at four; the run was then
stopped to leave the machine to that commit's `.ci/run`, so `startup`, `blk_bias` and the other
four `cmfb` runs were not rerun. Figures are at code 4, except the best code and its f0:

| corner | best code | f0 (Hz) | Q | node loss (%) | osc amp (mV) | overshoot (%) | settle (ms) | ripple ratio | BP CM margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| ff, 1.62 V, 70 C, caps low | 2 | 1024.6 | 2.110 | 4.40 | 44.43 | 0.15 | 24.3 | 0.033 | 77.1 |
| ss, 1.98 V, 0 C, caps high | 6 | 996.8 | 2.148 | 2.39 | 35.72 | 0.62 | 20.6 | 0.030 | 83.1 |
| ss, 1.62 V, 70 C, caps high | 2 | 979.5 | 2.105 | 4.26 | 41.34 | 0.34 | 28.7 | 0.063 | 81.2 |
| ff, 1.98 V, 0 C, caps low | 6 | 1013.4 | 2.146 | 2.72 | 36.67 | 0.75 | 15.2 | 0.034 | 79.2 |
| tt, caps high | 6 | 1021.4 | 2.140 | 2.39 | 37.49 | 0.41 | 17.7 | 0.025 | - |
| tt, caps low | 3 | 1007.5 | 2.156 | 2.26 | 38.78 | 0.57 | 11.3 | 0.025 | - |
| sf | 6 | 1030.0 | 2.132 | 2.94 | - | - | - | - | - |
| fs | 3 | 991.1 | 2.162 | 1.77 | - | - | - | - | - |

(`osc` at sf and fs had not written its post-script figures when the run was stopped.)

Two crossings miss the test-mode amplitude window of 36 to 44 mV: 44.43 mV at ff, 1.62 V, 70 C
and 35.72 mV at ss, 1.98 V, 0 C (37.2 to 43.0 mV on the sources of 0ae434a). The amplitude still
rises with temperature (the detector scales with U_T, and the reference and tail stacks track
differently), and the extracted bias cell's lower VBG widens that spread. The start at ss,
1.62 V, 70 C takes 28.7 ms against the 30 ms limit. The trim reaches the window at every
crossing (best codes 2 to 6, f0 979 to 1030 Hz), and node losses stay under 5% (at most 4.40%).

## Test mode held at the hot crossings (design review R42)

`make hot-crossings`: the `osc_hold`, `osc`, `blk_amp_loop`, `cmfb` and `startup` benches at 70 C
with tt, ss and ff devices at 1.62 V and at 1.98 V (ff at 1.98 V is the ff_hot corner), code 4,
gm_int, gm_damp, cmfb and cint extracted, bias and amp_loop on their schematics, no mismatch (run
of 26 December 2026 on the sources of commit a104493). Resistors and capacitors are typical with
tt devices, high with ss and low with ff. The hold columns come from `osc_hold` (400 ms after
TEST, settling against the mean of the last ten cycles, CMG's move from 45 to 400 ms), the others
from the 41 ms `osc` record.

| corner | hold settle (ms) | amp at 400 ms (mV) | CMG move (mV) | osc amp (mV) | fdev (%) | overshoot (%) | ripple ratio | idle (nA) | BP CM margin (deg) | startup (ms) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.62 V, 70 C | 11.3 | 43.28 | -0.25 | 43.13 | 3.15 | 0.31 | 0.082 | 0.59 | 79.0 | 5.22 |
| tt, 1.98 V, 70 C | 11.3 | 42.81 | -0.25 | 42.25 | 3.24 | 0.50 | 0.098 | 0.65 | 78.7 | 4.81 |
| ss, 1.62 V, 70 C, caps high | 19.6 | 44.36 | -0.21 | 43.89 | 3.10 | 0.50 | 0.109 | 0.59 | 81.0 | 5.36 |
| ss, 1.98 V, 70 C, caps high | 13.2 | 43.74 | -0.21 | 42.81 | 3.17 | 0.62 | 0.109 | 0.64 | 80.7 | 5.13 |
| ff, 1.62 V, 70 C, caps low | 9.3 | 42.59 | -0.31 | 42.72 | 3.22 | 0.12 | 0.055 | 0.60 | 76.8 | 4.92 |
| ff_hot (ff, 1.98 V, 70 C, caps low) | 10.1 | 42.33 | -0.31 | 42.11 | 3.33 | 0.39 | 0.084 | 0.65 | 76.6 | 4.51 |

The amplitude settles within 9.3 to 19.6 ms at every hot crossing (limit 30 ms), and every row of
the benches run is met there. At ss, 1.62 V, 70 C the amplitude dips to 42.2 mV at 20 ms, so the
5% band is entered only at 19.6 ms, and the integral then lifts it to 44.4 to 44.6 mV between 60
and 200 ms: the held amplitude lies above the project's 36 to 44 mV window for most of the test
there (43.89 mV at the end of the 41 ms record, inside it). The hold node moves by at most 0.31
mV over the 355 ms (8.8 mV at ff_hot with the single memory switch). At ff_hot with code 2, the
code the trim picks there, `osc_hold` settles in 9.7 ms at 42.9 mV.

## Test-mode amplitude over mismatch (design review R9)

`make osc-mismatch`: the `osc` bench at tt over 10 fixed-seed mismatch samples. The same run is
the project's row `osc_amplitude_mismatch` in CI.

| amp_loop as of | amp_mv over 10 samples | settle_ms | ripple_pct | fdev_pct | result |
|---|---|---|---|---|---|
| the proportional path with a hard clamp, gain 5 (nominal tt 40.0 mV) | 27.1 to 74.5 (sigma 15.3) | 2.2 to 6.7 | 0.02 to 0.22 | 1.2 to 3.1 | missed: 40 mV +- 10% wanted |
| the full-wave detector at one node, no class-A bias (nominal tt 38.6 mV) | 34.5 to 46.4 (sigma 4.2) | 3.8 to 6.5 | under 0.09 | 2.3 to 3.1 | missed |
| the same, gm_damp's loads on its own tail replica (nominal tt 38.4 mV) | 34.9 to 49.7 (sigma 4.6) | 3.9 to 9.4 | 0.04 to 0.37 | 0.24 to 1.35 | missed |
| the corner revision, core extracted (nominal tt 40.4 mV) | 36.1 to 45.3 (sigma 2.95) | 6.0 to 8.5 | 0.06 to 0.29 | 0.59 to 1.19 | missed: 2 of 10 out |

With amp_loop's own mismatch switched off, two extreme samples of the run in the second row stayed apart
(33.1 and 42.6 mV); with only amp_loop's mismatch on, they gave 38.5 and 39.1 mV (scratch runs of
the same decks): the spread comes from the other blocks.

## THD against input amplitude (design review R26, R34)

`make linearity`: the `thd` bench with its amplitude `amp` swept from 10 to 350 mV peak
differential at the input, at trim code 4, each amplitude settled 12 tau and then 10 periods at
the channel's own f0, THD of BP over harmonics 2 to 9, the three corners, no mismatch, gm_int,
gm_damp and cmfb extracted (run of 25 December 2026 on the sources of commit 0ae434a). The larger
common-mode shift of BP and LP over the same window is printed beside it.

| amplitude (mV) | tt THD (%) | ss_cold THD (%) | ff_hot THD (%) | largest CM shift, tt / ss_cold / ff_hot (mV) |
|---|---|---|---|---|
| 10 | 0.0020 | 0.0020 | 0.0019 | 0.01 / 0.00 / 0.01 |
| 20 | 0.0078 | 0.0078 | 0.0077 | 0.02 / 0.01 / 0.02 |
| 30 | 0.0175 | 0.0175 | 0.0171 | 0.04 / 0.03 / 0.04 |
| 60 | 0.0673 | 0.0675 | 0.0660 | 0.15 / 0.12 / 0.16 |
| 100 | 0.171 | 0.171 | 0.168 | 0.39 / 0.33 / 0.43 |
| 150 | 0.328 | 0.327 | 0.324 | 0.84 / 0.70 / 0.88 |
| 200 | 0.486 | 0.480 | 0.483 | 1.37 / 1.15 / 1.34 |
| 250 | 0.660 | 0.638 | 0.658 | 1.92 / 1.61 / 1.75 |
| 300 | 0.939 | 0.882 | 0.898 | 2.41 / 2.05 / 2.03 |
| 350 | 1.40 | 1.31 | 1.23 | 2.76 / 2.41 / 2.15 |

THD crosses 1% between 300 and 350 mV at the three corners; with the shared-tail CM sense it
crossed between 250 and 300 mV (1.26% at 300 mV at tt). Below 100 mV it grows as A^2, second
harmonic, down to 0.002% at 10 mV: the 0.016% floor of the earlier record, taken after a 5 tau
settle, was the start-up transient left in the window. The node common modes move by at most
2.8 mV up to 350 mV, against 19 to 25 mV at 250 to 300 mV before.
