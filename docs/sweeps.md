# Golwen: recorded sweeps

Longer runs outside CI, made by make targets; each result is recorded here, misses too.
All figures are from the schematic (no layout is drawn yet).

## Q against the input common mode (design review R7)

`make cm-sweep`: the `ac` bench at trim code 4 with the input common mode moved off VCM by the
fixture's `vicm` (VCM - 30 mV, VCM, VCM + 30 mV), at the three corners, no mismatch.

| corner | vicm (mV) | f0 (Hz) | Q | gain (dB) | loss_pct |
|---|---|---|---|---|---|
| tt | -30 | 968.2 | 2.035 | -0.92 | 11.2 |
| tt | 0 | 968.2 | 2.038 | -1.08 | 13.3 |
| tt | +30 | 968.2 | 2.082 | -1.25 | 15.5 |
| ss_cold | -30 | 809.1 | 2.057 | -0.81 | 9.8 |
| ss_cold | 0 | 809.0 | 2.068 | -0.99 | 12.1 |
| ss_cold | +30 | 808.9 | 2.123 | -1.18 | 14.5 |
| ff_hot | -30 | 1201.0 | 2.007 | -1.11 | 13.6 |
| ff_hot | 0 | 1201.1 | 2.000 | -1.25 | 15.4 |
| ff_hot | +30 | 1201.0 | 2.032 | -1.40 | 17.5 |

Q moves by at most +2.7% over +-30 mV, inside the 4% that the plan allowed; a common mode above
VCM raises the node losses (the input wells' junctions forward by more).

## Test-mode amplitude over mismatch (design review R9)

`make osc-mismatch`: the `osc` bench at tt over 10 fixed-seed mismatch samples. The same run is
the project's row `osc_amplitude_mismatch` in CI.

| amp_loop as of | amp_mv over 10 samples | settle_ms | ripple_pct | fdev_pct | result |
|---|---|---|---|---|---|
| the proportional path with a hard clamp, gain 5 (nominal tt 40.0 mV) | 27.1 to 74.5 (sigma 15.3) | 2.2 to 6.7 | 0.02 to 0.22 | 1.2 to 3.1 | missed: 40 mV +- 10% wanted |
| the full-wave detector at one node, no class-A bias (nominal tt 38.6 mV) | 34.5 to 46.4 (sigma 4.2) | 3.8 to 6.5 | under 0.09 | 2.3 to 3.1 | missed |
| the same, gm_damp's loads on its own tail replica (nominal tt 38.4 mV) | 34.9 to 49.7 (sigma 4.6) | 3.9 to 9.4 | 0.04 to 0.37 | 0.24 to 1.35 | missed |

With amp_loop's own mismatch switched off, two extreme samples of the run in the second row stayed apart
(33.1 and 42.6 mV); with only amp_loop's mismatch on, they gave 38.5 and 39.1 mV (scratch runs of
the same decks): the spread comes from the other blocks.
