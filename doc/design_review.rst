Golwen: design review table
===========================

The table below holds every finding of the design reviews (R1 to R27, R28 to R36 from the
review of the drawn core, the model and the datasheet, R37 to R41 from the review of the
plan's next stages, and R42 from a 400 ms test-mode run) and case 1 of the second review of the
plan, each with its failing case, its severity, the fix or the reason for
none, and the test or run that shows it. "Run" names a bench of the whole
``signoff run signoff/golwen.toml`` (gm_int, gm_damp and cmfb extracted, the other cells as
schematics, the three locked corners) or a make target recorded in "Golwen: recorded sweeps".

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 30 23 10

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - R1
     - Node losses against GQ: 13.0 / 11.7 / 15.2% at code 4, 17.5% at ff_hot code 1
     - serious
     - Input units W=40 L=4 (4 fingers, source inside), loads of two W=2 L=20 in series: 6.0 /
       6.2 / 8.6% at code 4. The drains' g_ds alone is 6% of GQ with the kit's best unit, so a
       cross-coupled pair in gm_damp, on ten tail units in series, cancels 4.4% of GQ and follows
       it (failure log, transconductors 9)
     - ``ac`` loss_pct (row ``node_loss``); ``q`` at every corner and over 20 samples
     - closed: 1.3 / 1.5 / 4.1% at code 4
   * - R2
     - Gate-driven CMFB sense pfets leave no headroom at ss_cold
     - serious
     - Bulk-driven differential-difference sense pairs, each unit in its own n-well
     - ``cmfb``, ``blk_cmfb``, ``startup`` at ss_cold
     - closed
   * - R3
     - CM loops may never start from nodes at 0 V
     - serious
     - Current-mode CMFB output, clamps that pull a node up only well below VCM
     - ``startup`` from 0 V and from nodes at VDD, every corner
     - closed
   * - R4
     - One-way amplitude loop overshoots and recovers slowly
     - serious
     - Proportional path for growth, C_A reset below the lock value, no wind-up
     - ``osc`` overshoot_pct (row ``osc_overshoot``), settle_ms, ripple_pct
     - closed
   * - R5
     - Test-mode frequency error near its 5% limit
     - serious
     - PTAT amplitude reference, minimum-width crossbar, BP's CM held in test mode
     - ``osc`` amp_mv, fdev_pct (rows ``osc_amplitude``, ``osc_freq``)
     - closed
   * - R6
     - Trim range short upward
     - serious
     - Superseded by R13 and R23
     - ``trim`` (row ``trim_code``)
     - closed
   * - R7
     - Input CM off VCM turns into Q error
     - serious
     - Input CM range VCM +- 30 mV from the VCM pin
     - ``make cm-sweep``
     - closed: Q 2.12 to 2.19
   * - R8
     - CI time over its aim
     - serious
     - Transients sized for CI, long searches as make targets; the model's transistor level from
       amplitudes run in parallel, bracketed around the model's own level and refined once
     - time of one ``.ci/run`` in the README; ``make linearity`` for the full record
     - closed
   * - R9
     - BP's offset read as amplitude over mismatch
     - minor
     - Full-wave detector at one node, three recorded attempts; a ripple-free detector is next
     - row ``osc_amplitude_mismatch`` (10 samples), ``make osc-mismatch``
     - open: 36.1 to 45.3 mV
   * - R10
     - Flicker corners 244 to 323 Hz against 150 Hz
     - minor
     - Larger input units and load units (see R1)
     - ``blk_gm_int``, ``blk_gm_damp`` fc_hz (rows ``gm_int_flicker``, ``gm_damp_flicker``)
     - closed: 87 to 124 Hz
   * - R11
     - Power summed wrongly, IREF counted twice
     - minor
     - Power is VDD times VDD's current; IREF from VDD
     - ``power`` p_nw and p_bias_nw
     - closed
   * - R12
     - Peak gain is 1 less the node losses
     - minor
     - Equations carry g
     - ``ac`` gain_db
     - closed
   * - R13
     - Best code 7 at ss_cold; 3 of 10 mismatch samples cannot be trimmed
     - serious
     - Master of 13 x 4 tail units (plus 14 x 2 switched), DAC 9 + 1 + 2 units, steps 10.3 to
       12.7%, centred on the middle of the corner span
     - ``trim`` (rows ``f0``, ``trim_code``, ``f0_mismatch`` with 10 samples at each corner);
       ``make crossings``
     - closed: codes 4 / 6 / 1 to 2; f0 952 to 1042 Hz over mismatch; codes 2 to 6 at the crossings
   * - R14
     - No tail cascode saturated (V_SD 57 to 95 mV)
     - moderate
     - VBPC diode W=10 L=10; VCM, VBG and VBPC followers on fixed sources
     - ``blk_bias`` at every code; ``blk_gm_int``, ``blk_gm_damp`` print the operating point
     - closed: tail >= 0.130 V, cascode >= 0.152 V
   * - R15
     - CMFB clamp on at ff_hot, a drain junction forward-biased
     - moderate
     - Regular-Vt clamp reference, wide (W=80); its well sits above VCM
     - ``blk_cmfb`` clamp_well_mv and i_in_vcm_pa
     - closed: well 0.47 to 0.57 V above VCM
   * - R16
     - CMFB loop-gain bench leaves the return side unloaded
     - moderate
     - Six replica load stacks on the return side
     - ``cmfb`` (rows ``cmfb_bp_stability``, ``cmfb_lp_stability``)
     - closed: 67 to 78 degrees
   * - R17
     - Start-up measurement passes a dead channel
     - moderate
     - Both starts must end at the operating point's common modes and current, near VCM
     - ``tests/test_measure.py``: dead channel, starts ending apart, each signal the slowest
     - closed
   * - R18
     - Missed noise look-up gives a flicker corner of 0 Hz
     - minor
     - A missing point prints no figure, so the row is not measured and fails
     - ``blk_gm_int`` run once with the 10 kHz point removed: row not measured
     - closed
   * - R19
     - VBPR reaches no device
     - minor
     - Port removed from ``bias`` and ``amp_loop``
     - netlists, every bench
     - closed
   * - R20
     - Test-mode amplitude 30.8 and 50.3 mV at crossings, overshoot 4.96%
     - minor
     - None yet: the amplitude follows the lock tail and IAMP (R9)
     - ``make crossings``
     - open: 31.5 to 48.5 mV, overshoot under 4.7%
   * - R21
     - Test-mode HD2 at -33 dBc and 0.8 mV drift after settling
     - minor
     - ``osc`` prints thd_pct and drift_mv
     - ``osc``
     - shown: THD 1.4 to 2.2%, drift 0.26 to 0.84 mV
   * - R22
     - Pending list lacks the datasheet; stale sweep; review table split
     - minor
     - Datasheet written from the CI run; sweeps rerun; one review table in ``doc/``
     - ``signoff/pending``, "Golwen: recorded sweeps", ``make datasheet``
     - closed
   * - R23
     - Centring on tt leaves a 1% sample at code 0 or 7
     - serious
     - Geometric-like steps, centred on the middle of the measured span
     - as R13
     - closed
   * - R24
     - Lower losses move the amplitude out of its row
     - serious
     - IAMP mirror L=8.7 after the loss change: 38.0 to 42.0 mV
     - ``osc`` (row ``osc_amplitude``)
     - closed at the three corners; see R9 and R20
   * - R25
     - No model row catches a realistic model slip
     - serious
     - Project rows on the model's own Q and THD at 60 mV. The pairs driven at their gates stop
       the channel (failure log, M4), so the planted slip is gm_damp's tail length typed 18 for 9
     - ``model`` (rows ``model_q``, ``model_thd``), fault ``gm_damp_tail_length``
     - closed: the fault reads Q 3.75 to 3.87
   * - R26
     - The model cannot see the transistors' 1% level
     - serious
     - Block decks give each transconductor's output and well currents against input and output
       over +-480 mV; harmonic balance on those tables; the transistors' level bracketed and
       interpolated with its own exponent (2.6 to 3.1 near 1%)
     - ``model`` (row ``model_agreement``), ``make linearity``
     - closed: 1.4 to 1.7 dB; the model holds each node's common mode at VCM, which is the rest
   * - R27
     - Headroom rule leaves 5 mV at 70 C
     - moderate
     - VDD - VCM 0.52 to 0.57 V, forward bias 0.18 to 0.23 V
     - ``blk_bias`` vcm_below_vdd and vs_minus_vcm
     - closed
   * - R28
     - Trim steps of 9 to 13%: half the largest (12.7% at tt, up to 1.13 in f0 over mismatch) is
       wider than the 6% window
     - serious
     - Every bit multiplies its own factor of the chain from IREF to VBPT: TRIM0 the DAC current
       (13 + 1 units), TRIM1 the master's columns, TRIM2 the master's rows (failure log F26 to
       F31); steps 7.8 to 9.0% at the three corners
     - ``blk_bias`` step_max_pct (rows ``trim_step``, ``trim_step_mismatch`` over 20 samples a
       corner), ``trim`` (rows ``f0``, ``f0_mismatch`` at 20 samples, ``trim_code``)
     - closed: steps 8.5 to 9.0 / 8.6 to 9.0 / 7.8 to 8.8% at tt / ss_cold / ff_hot, at most 9.35% over 20 samples a corner; best codes 4 / 6 / 1, and 1 to 6 at every crossing
   * - R29
     - The CMFB's shared-tail sense reads a large swing as a low common mode: BP's CM rises about
       25 mV near the 1% level, costing about 1.6 dB of DR
     - serious
     - Each node side against VCM in its own pair on its own tail, the VCM sides summed into the
       VCMFB diode (failure log F23, F24), in schematic and layout alike
     - ``model`` cm_shift_mv (row ``cm_shift``), ``cmfb``, ``blk_cmfb``, ``startup``
     - closed: the larger node CM shift at the transistors' 1% level 2.1 to 2.6 mV at the three corners (19 to 25 mV before); the transistors' DR 66.0 to 67.7 dB (65.4 to 66.3 before)
   * - R30
     - The model holds every node's CM at VCM, so it is optimistic by the whole of R29
     - serious
     - The circuit fix of R29 removes the CM shift that the model could not see; a CM state in the
       model is left to the model's own revision
     - ``model`` (row ``model_agreement``)
     - closed for the circuit: model_agreement 0.09 to 0.45 dB (1.4 to 1.7 before)
   * - R31
     - The drawn cells' own benches ran on a copy of the first-cut bias (gm_int 137 nS against 161
       in the channel, cmfb 81.5 degrees against 72.3)
     - serious
     - ``gm_int_alone``, ``gm_damp_alone``, ``cmfb_alone`` and ``blk_amp_loop`` instantiate the real
       bias cell (a schematic cell in each configuration); windows recentred on the real point
     - the cells' own rows; the configurations end OPEN while bias is a schematic (failure log L5)
     - closed: gm_int 148 to 183 nS (window 130 to 200), gm_damp 69 to 86 nS (60 to 95), cmfb 66.3 to 76.5 degrees (at least 45)
   * - R32
     - Test-mode amplitude over ten samples 36.1 to 45.3 mV, mean 42.0, sigma 3.0
     - serious
     - A detector of BP^2 + LP^2: weak-inversion squarers behind equal MIM high-passes, replica units on nodes that follow BP's and LP's common mode, the branches' offset stored at TEST's rise, proportional gain 6 with a windowed integrator (failure log A5 to A13)
     - ``osc`` (rows ``osc_amplitude_mismatch`` at 20 samples, ``osc_ripple``), ``make crossings``
     - closed but the ripple over mismatch: 37.7 to 40.7 mV over 20 samples at tt (mean 39.1, sigma 0.8), 37.2 to 43.0 mV at the crossings; ripple 0.11 to 0.16 of the deficit at the corners, 0.19 to 0.91 over mismatch, 7 samples over 0.5 (pending)
   * - R33
     - Drawn matching weaker than the datasheet says (centroids, dummies, rings, bus loads)
     - moderate
     - gm_damp's row is INP INN FBP FBN (both outputs on the row's centroid); gm_int's loads stand
       in one column P N N D P P N with a dummy stack; every input and sense row has a dummy at
       each end and a p-tap ring; P and N buses balanced (``doc/notes_layout.md``)
     - ``tools/net_caps.py`` on each extraction (with tests); rows ``gm_int_alone_c_balance`` and
       ``gm_damp_alone_c_balance``
     - closed: every port pair within 0.7%, BP 0.12% and LP 0.24% (4.7%, 4.2% and 2.4% before)
   * - R34
     - ``thd`` settled 5 tau (0.016% floor); flicker fit on two points; ``make sim`` passed with no
       bench run
     - moderate
     - ``thd`` settles 12 tau; the flicker corner is a least-squares fit at 100 Hz, 1 kHz and
       10 kHz (``measure flicker``); ``make sim`` fails unless every row of its benches was
       measured, a missed row passing only while it is pending. gm_int and gm_damp have an AC row
       (input capacitance balance at 1 kHz), cmfb a DC row (CM offset) beside its AC margin
     - ``thd``, ``blk_gm_int``, ``blk_gm_damp``, ``make linearity``, tests of ``tools/sim_status.py``;
       ``gm_int_alone``, ``gm_damp_alone``, ``cmfb_alone``
     - closed: THD at 10 mV is now 0.002% (a 0.016% floor before); flicker corners 83 and 75 Hz at
       tt; input balance 0.03% (gm_int) and 0.05% (gm_damp)
   * - R35
     - The datasheet lacks the trim and production-test procedures; tt figures given as maxima
     - moderate
     - Left to the datasheet's revision; its tables are rewritten from the run named below
     - ``make datasheet``
     - open
   * - R36
     - The gate-driven comparison is not made at the same current
     - moderate
     - Left to the model's revision
     - ``model`` gate_* figures
     - open
   * - R37
     - The code search by counting has its own error (0.7 to 0.9%), outside the trim's budget
     - serious
     - The trim step is now at most 9.35% over mismatch, so half a step plus that error stays
       under 6%; the search itself comes with the self-trim controller
     - ``blk_bias`` (rows ``trim_step``, ``trim_step_mismatch``); the self-trim row when built
     - open for the search; the step half closed
   * - R38
     - No additive 3-bit DAC has even steps
     - serious
     - Every bit multiplies its own factor (R28), no extra mirror stage; power 351.0 nW at tt
     - ``blk_bias`` step_max_pct, ``power``
     - closed
   * - R39
     - \|BP\| + \|LP\| leaves ripple, and LP carries G1's offset
     - serious
     - BP^2 + LP^2 behind equal high-passes, replica units, the branches' offset stored (R32)
     - ``osc`` ripple_ratio (rows ``osc_ripple``, ``osc_ripple_mismatch``)
     - open over mismatch: 0.11 to 0.16 at the corners, up to 0.91 over 20 samples (pending)
   * - R40
     - The self-trim can hang and its co-simulation never starts
     - serious
     - Left to the self-trim controller, which is not built
     - its logic bench and co-simulation, when built
     - open
   * - R41
     - Standard-cell leakage when hot; OSC floats in normal mode
     - serious
     - Left to the self-trim controller and osc_comp, which are not built
     - the flow's leakage report and osc_comp's bench, when built
     - open
   * - R42
     - Test mode at ff_hot creeps, settling in 194 ms: the memory switch's junction feeds the hold
       node
     - serious
     - T-switch whose middle node and wells follow the hold node through a guard buffer
     - ``osc_hold`` (row ``osc_settle_hold``)
     - closed: 10.1 to 12.8 ms
   * - Case 1
     - Test-mode integrator's start value forces an overshoot
     - serious
     - C_A reset below every lock tail; the proportional path alone gives the growth; no wind-up
     - ``osc`` (row ``osc_overshoot``), ``blk_amp_loop`` itq_lock_na
     - closed: overshoot under 3.3%
