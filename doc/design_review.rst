Golwen: cases from the second review of the plan
================================================

Cases found by reading the plan and the specification that held for the plan as written, with
what the circuit does about each. The project's review table of the first design review
(findings R1 to R12) is the companion document, "Golwen: design review table"; this one adds to
its line on R4.

Case 1: the test-mode integrator's start value
----------------------------------------------

**The case.** The plan resets the amplitude loop's capacitor C_A to a start value chosen for a
growth time of 1 to 2 ms. That start is a reversed GQ' of about 32 nS on 24 pF, while the lock
point GQ' = g is about 1.6 nS: the reset tail is some twenty times the lock tail. An integrator
can only lower the tail while the amplitude is above the reference, so the amplitude must
overshoot for C_A to come down, and the excess then decays at the node-loss rate, tens of
milliseconds: the slow recovery that R4 set out to avoid. No tuning of that plan removes it.

**What the circuit does.** The growth and the lock are split between two paths:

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

**The runs that show it.** The channel's `osc` bench in the whole `signoff run
signoff/golwen.toml` (schematic): the amplitude rises from below and settles in 4.3 to 7.5 ms with
at most 2.1% overshoot at the three corners. The project keeps the case as its own row
``osc_overshoot`` (osc.overshoot_pct at most 5% at every corner) beside ``osc_settle`` and
``amp_loop_stability``; the reset and lock tails above come from scratch runs of the same decks,
recorded in the amplitude loop's design notes.
