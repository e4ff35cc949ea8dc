Design review of the biquad plan
================================

The plan was reviewed once before design work, by reviewers who saw only the
statement of work and the plan. A second reading of the plan raised one more
case (R11), and its fix changed the architecture, so the band-pass input was
reviewed again with only the statement of work, the plan, the paper and the
change in hand (R12 to R18). The advanced join phase of R19 was reviewed in the
same way (R20 and R21). The third change of the plan, for the dynamic range's full
scale, the thd, psrr and startup benches, the views, the CSA, phase 2 and the CI
budget, was reviewed by one reader with only the statement of work and the plan
(R22 to R26). R24 rested on a wrong premise and stands as rejected, with its
guard kept. The phase-2 plan, with the fully differential biquad, the leapfrog
shaper, the reduced bench netlists and a CI budget for both phases, was
reviewed by one reader with only the statement of work, the plan and the new
locked tables (R28 to R32). The figures of R12 to R18 and R20 to R21 come from Python charge models of the
phase equations and from ngspice runs of single switches and of the schematic
PCT cell, made during those reviews and not kept in the repository. Each row gives the failing case, its severity, the fix now in the
plan or the design, and the test or run that covers it. Where the part is not
built yet, the row of signoff/pending that stands for it is named instead.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - kT/C sources drawn once per clock period cancel in the PCTs (sample and
       dump see the same draw) and give a first difference in A, so the kT/C
       part reads 24 to 62 uVrms against about 170 uVrms.
     - blocks the noise row
     - A fresh draw every phase, stepped inside the dead zone, inserted into a
       copy of the extracted netlist by a command bench that fails on a
       missing net.
     - The noise bench (``levsab.analysis.noise``) draws every source once a
       phase and steps it in the dead zone, and fails on a missing net or a
       capacitor it cannot reach. An ideal-switch integrator moves 2kTC a
       period within 2.3% with a flat spectrum, and the ideal-switch biquad
       reads 3.5% over the design record's hand sum integrated, 0.6% at
       10 kHz and 4.1% at 80 kHz (tests/test_noise_ideal.py). On the
       extracted biquad the kT/C part reads 124, 103 and 144 uVrms at tt,
       ss_cold and ff_hot against the hand sum's 127, 105 and 148 uVrms
       (row noise_ktc in ``signoff run`` at commit 593c78f). The hand sum
       itself is compared with a time-domain run of the charge equations in
       ``test_ktc_estimate_against_time_domain_run``.
   * - R2
     - Switched returns at 0 V add 2 vcm of charge through A each period, so
       V1 goes to -0.5 V and the output rails.
     - blocks every row
     - Every switched terminal that the paper grounds returns to vcm; only
       fixed plates sit on 0 V.
     - The pct cell returns its plate and node 1 to vcm
       (``test_no_switch_returns_to_ground``), and the pct_cancel bench in
       ``signoff run`` moves C (Vin - vcm) per period within 0.1% at tt,
       ss_cold and ff_hot (rows pct_charge and pct_charge_schematic). The
       biquad returns every switched plate to vcm, and the dc_level bench
       holds V1 and V2 within 50 mV of vcm at tt, ss_cold and ff_hot as goals
       on the schematic.
   * - R3
     - The parasitic bench loads a PCT node by a name that ngspice does not
       know, reads a shift of exactly 0.000%, and the pct_unequal fault is
       never caught.
     - blocks the pct_parasitic row
     - PCT nodes labelled on metal under flat names that are top-level nets;
       the post script fails on a net missing from the netlist; a node-1-only
       run at tt must move f0 by about -2.9%. The switch pair labels n1 and n2
       on metal so that the top cell can label them.
     - The pct cell labels n1 and n2 on metal in its top cell. The
       pct_cancel bench fails on a net missing from the netlist
       (``test_missing_net_fails``), and its node-1-only run with 100 fF
       moves the charge by 1.0005, 1.0008 and 0.9987 times the shift of
       eq. (3) at tt, ss_cold and ff_hot (row pct_node1 in ``signoff run``).
       The biquad's parasitic bench fails before its first run on a
       loaded net missing from the biquad (``test_wrong_node_name_fails`` in
       tests/test_parasitic.py) and holds each node's voltage at the end of
       e above 0.3 V (goal pct_node_voltage, 0.488 V or more at commit
       d1ac1f3). Its node-1-only run at tt moves f0 by 1.014 times eq. (3),
       and the pct_unequal fault breaks the row at six of the seven corners.
   * - R4
     - Magic's device generators draw a tap ring around every device, so
       deleting a guard ring leaves DRC clean; one ring around a 77 um op-amp
       leaves its centre 38 um from a tap.
     - breaks CI
     - Every gencell call passes guard 0 (``levsab.magic.Script.gencell``
       forces it), the guard_ring primitive is the only source of taps, every
       primitive test cell carries its own ring, and the op-amp is drawn in
       strips at most 28 um wide.
     - The guard_ring_deleted fault on the switch pair's test cell and the
       guard_ring_deleted_opamp fault, which leaves the input pair's ring out
       and fails drc on LU.3, both in ``signoff run`` (faults check). The
       op-amp's widest ring is 14.1 um across inside.
   * - R5
     - A charge model gives Q errors of 0.54 to 0.84% at 60 dB of DC gain and
       1.7 to 2.6% at 50 dB, not the 0.2% the plan claimed.
     - minor
     - DC gain of at least 60 dB at every corner (66 dB at tt) as the
       op-amp's design floor, carried in the finite-gain model.
     - Row opamp_gain in ``signoff run`` (at least 60 dB at every corner,
       66 dB at tt) on the extracted op-amp: 68.5 to 70.6 dB. The design
       record's finite-gain model gives the Q and f0 error at each corner
       from these figures (-0.19 to -0.25% on Q). Printing it beside the
       sweep is pending as ``levsab:check:finite_gb``.
   * - R6
     - At the plan's own rates CI costs 109 to 121 core-minutes, 68 to 80
       minutes on two cores, and a trrandom step on a clock edge aborted two
       decks.
     - breaks CI
     - Benches sized by period count, op-amp noise sampled once per phase,
       source delays in the dead zone, fault builds that regenerate only the
       cell they touch, and the cost per period measured by the first full
       run.
     - The faults of this stage rebuild one test cell each
       (``python3 -m levsab.build CELL``). The sweep deck of the schematic
       biquad costs 287 ms a period, and the design record's CI budget,
       redone from it, shows that the planned benches need about 138
       core-minutes, more than two cores give in 60 minutes. The sweep
       family now runs at reltol 1e-3 with 20 ns steps, 2.2 times faster for
       the same f0 and Q (doc/noise.md), and CI runs the noise bench with 512
       samples, where ``make noise`` runs 2,048. CI at commit b6e67a0, before
       these changes, took 45.9 minutes on two cores, 18.9 of them in the
       faults stage. The design record's budget counts the benches again
       with the measured cost of each deck.
   * - R7
     - 2 pi x 15 MHz x 0.35 x 200 ns is 6.6 time constants, an error of
       0.14%, not 0.1%.
     - minor
     - Gain-bandwidth budget derived from the settling error in the design
       record (6.21 time constants for 0.2% in 229 ns, 12.3 MHz, 16 MHz with
       margin).
     - ``test_opamp_budget_hand_figures``, and rows opamp_gbw (21.6 MHz at
       ff_hot, the least) and opamp_settling (0.196% at ss_cold, the worst)
       in ``signoff run`` on the extracted op-amp.
   * - R8
     - 60 dB of dynamic range at 0.4 Vpp allows 141 uVrms, and the hand sum
       gives 155 to 190 uVrms.
     - degrades a stretch row
     - Op-amp white noise of at most 10 nV/rtHz. The 200 fF unit is kept, and
       the row stands as measured and unmet.
     - The design record's kT/C table (105 to 148 uVrms). The op-amp misses
       its 10 nV/rtHz line (10.9 to 15.2 nV/rtHz extracted, stretch row
       opamp_noise_white), listed under ``levsab:opamp``. The noise bench
       measures 55.3, 56.1 and 56.9 dB at ff_hot, tt and ss_cold with 512
       samples (stretch row dynamic_range in ``signoff run`` at commit
       593c78f), unmet as planned. The locked row now takes its full scale
       from the thd bench, 0.8 Vpp (doc/thd_full_scale.csv), and reads 61.8,
       61.8 and 63.5 dB at tt, ff_hot and ss_cold in ``signoff run`` at
       commit 1efa2bf. The figure at 0.4 Vpp, 55.8 to 57.5 dB in the same
       run, stands beside it as the stretch row dynamic_range_0p4.
   * - R9
     - With a fixed 5 uA reference the hot corners are 24 to 28% slower than
       ss_cold, and a settling error e moves f0 by about -2.2e and Q by about
       -2.9e.
     - minor
     - Gain-bandwidth of at least 16 MHz at ss_hot and ff_hot, settling error
       of at most 0.2% in 229 ns, DC gain never below 55 dB.
     - Rows opamp_gbw, opamp_pm, opamp_gain and opamp_settling in ``signoff
       run``, from opamp_ac and opamp_step at all seven corners on the
       extracted op-amp. The sensitivities do not hold: the finite-gain model
       gives -1.41e on f0 and -0.21e on Q for an error e in both phases,
       listed as a miss of ``test_settling_sensitivity_matches_architecture``.
   * - R10
     - 46 units at the 11.33 um pitch that capm.11 and capm.3 need make a
       10,400 um2 array, more than the plan's 10,000 um2, and the
       compensation capacitor was not counted.
     - minor
     - Array line of 14,400 um2, compensation capacitor in the op-amp's
       8,000 um2. The band-pass input of R11 adds 8 units (54 in all).
     - The mim_array test cell built from the design record's counts, clean
       in drc and lvs, and opamp.area_um2 of 5,537 um2 with Cc in ``signoff
       run``. The area row is pending as ``biquad:spec:area``.
   * - R11
     - The e-phase output of (7a) is a low-pass response, T(1) = -G/C. A CSA
       step of 100 mV moves Vout by -100 mV until the CSA is reset, charges
       pile up, and the CSA's offset passes at unity gain. The f0 and Q rows
       see only the poles, so the circuit would pass sign-off.
     - blocks the purpose of the shaper
     - PCT G samples the input in o and dumps into B in e, which gives
       -G D z^-1/2 (1 - z^-1) over the same denominator. G moves to the
       e-phase group and is set to 3 units for a peak gain of 1.01.
     - ``test_bandpass_has_zero_at_dc_and_same_poles`` and
       ``test_peak_gain_near_one``, and goals in ``signoff run`` on the
       sweep's fitted gain at DC (at most 0.05) and at f0 (within 10% of
       1.008) at all seven corners on the schematic.
   * - R12
     - After R11 the circuit uses the input at the end of o. The plan's fit of
       the difference equation on e-phase input samples then returns, for the
       ideal circuit, f0 = 80.89 kHz (+1.0%) and Q = 0.563 (-20%) on the six
       sweep tones, and Q 12 to 15% low on three-tone sets.
     - blocks the Q row
     - The decks record the input at the falling edge of o, and the fit uses
       xo(n-1/2) and xo(n-3/2). Its synthetic check uses a band-pass sequence
       with the input sampled in o, and keeps the e-sampled fit as a case that
       must fail.
     - The sweep bench reads the input at the falling edge of the advanced o
       phase (``test_input_is_read_where_pct_g_lets_go``), and
       ``test_inputs_sampled_in_e_miss_q_by_more_than_005_pct`` keeps the
       e-sampled case. That case reads Q 30% high and f0 0.78% high with
       the input taken at the end of the same period's e, and Q 22% low
       and f0 1.9% high with the e of the period before. Neither repeats
       the row's figures exactly (synthetic runs of levsab.analysis.fit).
   * - R13
     - V1 holds G/A = 1/3 of every input step until the CSA is reset. A
       falling 0.59 V step leaves V1 at 0.303 V, a second unreset hit at about
       0.09 V, and a third would need -0.11 V.
     - major for CSA-driven operation
     - The CSA output steps down so that V2 pulses upward, its DC level sits
       at vcm within 50 mV, and the largest unreset swing is an interface
       limit of the datasheet. The design record carries the V1 line.
     - The design record's V1 line and
       ``test_v1_follows_a_step_with_gain_g_over_a``. Pending: ``levsab:csa``.
   * - R14
     - PCT G's nodes sit at vcm + (Vin - vcm)/2 in o. An NMOS join switch
       between nodes 1 and 2 has 16 kOhm at 0.75 V and 1.5 MOhm at 0.9 V at
       ss and -40 C, so the charge is 3.9% short at an input of 1.2 V.
     - major for CSA-driven inputs
     - The join switch of PCT G is a transmission gate (the switch_pair's
       tgate form), about 10 ns on 0.6 pF at its worst 17.5 kOhm.
     - The biquad's PCT G is the pct cell, whose join switch is a
       transmission gate, and the design record's headroom table gives its
       time constants.
   * - R15
     - The band-pass gain at 20 kHz is 0.355, so the thd bench's 0.4 Vpp at
       Vout needs 1.13 Vpp at the input, below ground.
     - degrades a stretch row
     - The THD tone moves to 80 kHz (25 periods a cycle, 0.397 Vpp at the
       input).
     - The thd bench (``levsab.analysis.thd``) runs its tone at 80 kHz and
       sets the input from the gain of (7a) there, 1.009 at tt, so 0.4 Vpp
       out takes 0.397 Vpp in. It reads -77.7, -71.8 and -74.4 dB at tt,
       ss_cold and ff_hot (stretch row thd in ``signoff run`` at commit
       1efa2bf).
   * - R16
     - 54 active units do not fit the 9 by 9 grid (49 sites inside the dummy
       ring), and the search ranked candidates without 4G, X and Y.
     - minor
     - The search counts every array unit, and the array's grid follows from
       the counts: 10 by 9 sites for 54 units. The array is 134.7 by 113.3 um
       (15,265 um2), 6% over its 14,400 um2 line, and the test cell with its
       buses and ring is 18,081 um2 (mim_array_test.area_um2 in
       ``signoff run``).
     - ``test_array_units_count_every_branch`` and the mim_array test cell,
       built from the design record's counts. The area row is pending as
       ``biquad:spec:area``.
   * - R17
     - In e the summing node carries A, node 2 of PCT G and X against B + F,
       a feedback factor of 0.385 before the op-amp input capacitance, and
       the largest op-amp step is 0.48 V with a CSA step.
     - minor
     - The design record derives the feedback factor of each phase from the
       unit counts and states the input capacitance that the 0.35 budget
       allows (2.6 units). The op-amp's step bench uses 0.5 V.
     - ``test_feedback_factors_by_hand``. The op-amp's step bench holds the
       0.2% row at 0.4 V, the step of the op-amp budget, and prints a 0.5 V
       step as the stretch row opamp_settling_large, which misses at ss_cold
       (0.39%) and ss_hot (0.31%).
   * - R18
     - The input is taken in o and the output is valid in e, so a second
       stage on the same clocks would sample V1, the low-pass output.
     - minor
     - The datasheet, symbol notes and Verilog-A model give the input phase
       as o and the output phase as e. A cascaded stage runs with e and o
       swapped.
     - Pending: ``levsab:view:datasheet`` and ``levsab:view:verilog_a``.
   * - R19
     - In the PCT the input switch (vin to plate) and the join switch (n1 to
       n2) opened on the same edge, so the input switch's signal-dependent
       channel charge reached node 2 through Ca before node 2 was isolated.
       The pct_cancel bench measured 0.55% too much charge per period on the
       schematic and 1.0% on the extracted cell at tt, 1.4 to 1.8% at
       ff_hot, and a shift of 0.32% with 50 fF on both nodes, against 0.2%
       and 0.05%.
     - breaks the PCT's parasitic cancellation
     - The join switch runs on its own advanced phase, which opens 5 ns
       before the input switch, and its devices are 0.8/0.35 um, the
       narrowest the switch pair allows, because half of its own channel
       charge lands on node 2. The biquad's clocks need the advanced e and o
       phases.
     - Rows pct_charge, pct_both_nodes and their schematic twins in
       ``signoff run``: at worst 0.11% and -0.035%, both at ff_hot. One
       function writes the clocks of every bench with the advanced phases
       (``levsab.analysis.clocks``, tests/test_clocks.py).
   * - R20
     - PCT G captures the input when its join switch opens, 5 ns before o
       ends. A fit that takes the input at the falling edge of o reads, on
       the ideal band-pass sequence, Q 0.52% high on the six sweep tones and
       0.49% high on the three-tone set, a bias towards passing of about 0.1%
       of Q per ns.
     - minor
     - The sweep, parasitic and mismatch decks record the input at the
       falling edge of the advanced o phase, and the fit's synthetic check
       keeps a case with the input taken 5 ns late that must fail. The
       datasheet and Verilog-A model give that edge as the input instant.
     - ``test_input_read_5ns_late_misses_q_by_more_than_005_pct`` (Q 0.52%
       high on the six tones). The datasheet and Verilog-A model are pending
       as ``levsab:view:datasheet`` and ``levsab:view:verilog_a``.
   * - R21
     - The loop PCT stores V2 when its join switch opens, at 224 ns, while
       the op-amp budget counted 229 ns. At 12.3 MHz the op-amp would settle
       to 0.23%, not 0.2%.
     - minor
     - The design record derives the budget from 224 ns (12.6 MHz needed,
       16 MHz budgeted) and gives the PCT settling errors in 224 ns. The
       clock generator switches join and join_b fully at least 2 ns before
       sample and sample_b start to move, since the schematic PCT at ff_hot
       misses its rows with no advance (0.76% and -0.21%).
     - ``test_opamp_budget_hand_figures`` and
       ``test_advanced_phase_done_before_its_phase_moves``: the advanced
       phases are fully off 4 ns before e and o start to fall.
   * - R22
     - The plan's CI budget counted the serial steps (build, DRC, LVS,
       extraction, pytest on one process and the faults one after another)
       as if they shared both cores, and left out the CSA channel bench. On
       two cores that is 9 + 67.2/2 + 10 = 52.6 minutes, not 48.
     - breaks CI
     - The budget counts the steps that run on one process (the build and
       the faults) at full length, DRC, LVS and extraction by their CPU
       time, because signoff runs them side by side, and a row
       for each bench still to come (mismatch, thd, psrr, startup and the
       CSA channel bench) at the architecture's counts. The sweep and the
       d_large fault run 102 periods instead of 319, and pytest runs over
       every core beside ``signoff run``.
     - The design record's CI budget, from ``make cost`` (doc/ci_cost.csv,
       CPU time of each step) with the faults stage of the two-core run
       below. CI comes to 47.2 minutes on two cores, of which 15.5 are the
       benches still to come (mismatch 6.8, thd 2.0, psrr 2.5, startup 2.5
       and the CSA channel bench 1.7), against 60 with 10 to spare, which
       leaves 2.8 minutes. The build (0.3) and the faults (5.9) count at full
       length. With pytest on one process after signoff it would be 49.6
       minutes. .ci/run on a clean clone of commit 4bf6f02 with an empty HOME
       took 32.1 minutes on two cores (taskset to two CPUs), against 31.7 by
       the same count for the steps in CI then, and 39.1 at 94cfe8a. Since
       commit f585049 the noise bench runs its parts apart at tt only in CI,
       with every source at once at the other six corners. ``make cost`` at
       commit 9a4ebb6 gives the noise bench 7.4 minutes on two cores, against
       13.9 in the count before, and CI 34.9 minutes, which leaves 15.1. That
       run's host was faster, since its sweep deck took 194.5 ms a period
       against 235.2 ms in the count before, so the other steps fell too.
   * - R23
     - A start-up bench that measures the run without a reset against a run
       with one cannot fail after the burst, because both runs leave the
       burst in the same state.
     - breaks CI (a gate that cannot fail)
     - The plan now runs the bench once a corner with no reset. The baseline is the run's own last
       20 periods before the burst, steady within 0.1 mV and within 50 mV
       of vcm, and V1 and V2 must both come back within 1 mV of it.
     - The startup goals at tt, ss_cold and ff_hot (start-up and recovery
       within 200 periods), with the baseline's checks in the bench.
       Pending: ``levsab:startup`` for the latched state from the operating
       point at ff_hot, which three recorded clamps did not remove
       (doc/biquad.md, Start-up).
   * - R24
     - Claimed: under a layout fault the reset would not reach the inner
       nets, so the short sweep would fit about 30 periods at a rail.
       Rejected, because the reset comes from the clock sources, which hold
       both phases high for 40 ns and close every switch through the
       block's clock pins, and needs no label or .ic.
     - rejected
     - The guard is kept all the same. The fit fails when Vout at the end
       of e lies outside 0.1 to 0.9 V in any period that it fits.
     - ``test_one_rail_sample_in_the_window_fails`` and the cases at and
       just past each end in tests/test_sweep.py. The d_large fault on the
       102-period sweep read 73.59 to 73.74 kHz at the seven corners in
       a ``signoff run`` with the benches of commit 9863558, the shift that
       1/sqrt(20/17) predicts.
   * - R25
     - The datasheet was to be written by ``make``, before the ``signoff
       run`` of ``make test`` that it reads, so a clean clone would pair it
       with no run or an older one.
     - minor
     - The plan now writes the datasheet after ``signoff run`` from that run's
       report.json and spec/values.csv, and fails when a locked row or
       corner is missing.
     - levsab/datasheet.py runs in ``make test`` after ``signoff run`` on
       that run's files into build/datasheet, and tests/test_datasheet.py
       fails it on a missing locked row, corner, sample, file or check. The
       committed doc/datasheet.md names its run's commit, and a test holds
       the layout's sources unchanged since that commit.
   * - R26
     - The plan's area section counted 46 units in a 9 by 9 grid with both
       PCTs in the array, while the built block keeps C and G in their own
       PCT cells beside a 38-unit array, and it said doubled capacitors
       alone would pass 0.04 mm2 in the fully differential variant.
     - minor
     - The architecture states the block as built (39,534 um2 against
       40,000, 1.2% margin) and the fully differential block whole, at about
       79,000 um2.
     - Row area (biquad.area_um2, 39,534 um2 against at most 40,000) in a
       ``signoff run`` with the layout of commit 9863558. The fully differential biquad is
       pending as ``levsab:phase2:fully_differential``.
   * - R27
     - The benches' reset, e and o high together for 40 ns, shorts the
       summing node and Vout to vcm while the op-amp runs open loop, so the
       loop leaves it holding about 70 times the op-amp's offset. Mismatch
       sample 4 at tt (offset -4.3 mV) came out at 0.246 V and fell to
       0.0988 V in period 4, inside the sweep's fit window, and the run
       failed on the fit's range.
     - minor (a bench, not the block)
     - The mismatch bench fits from the first tone (period 8), after the
       dip. The sweep and the other benches draw no mismatch and keep
       period 3. How the block leaves an arbitrary state is the start-up
       bench's question (R23).
     - Rows f0_mismatch and q_mismatch, all 40 samples met in a ``signoff
       run`` at commit bc90801; the dip is described in doc/mismatch.md.
       Pending: ``levsab:startup``.
   * - R28
     - At w0 T near 0.65 an LDI ladder mapped from the element values
       realizes other poles. The Bessel ladder with equal terminations,
       scaled to peak at the biquad's 2.2 us, has integrator coefficients
       T/(tau e) of 0.19, 0.40, 0.64 and 1.85 and pole pairs at 196 kHz
       (Q 0.52) and 220 kHz (Q 0.81). Four LDI integrators with delay-free
       terminations on those values give 117.5 kHz (Q 0.60) and 276 kHz
       (Q 1.43), and a delayed termination is unstable. A symbolic check
       against the ideal LDI ladder would pass that other filter.
     - blocks the leapfrog's rows
     - The synthesis works in the z-domain, as the biquad's does. It maps the
       prototype's poles with z = exp(sT), solves the capacitor ratios of the
       multiplexed leapfrog for those roots, and checks the circuit's den(z)
       symbolically. The locked rows take each pole pair against that
       target.
     - Pending: ``levsab:phase2:leapfrog``. The leapfrog synthesis tests
       will cover it, with the sweep's f0 and Q rows for each pole pair.
   * - R29
     - The control node of a switched-capacitor common-mode loop connects
       only to sense capacitors and clocked switches. The opamp_ac bench and
       the noise bench's op-amp cut run without clocks, so at DC the node
       floats or the loop is open, and the outputs go to a rail or the
       operating point fails. The DC-gain row, the choice of topology and
       the op-amp part of the noise row all rest on those runs.
     - blocks the op-amp rows and the noise row of fd_biquad
     - The .op, .ac and .noise benches give the op-amp a DC equivalent of
       its common-mode feedback in the bench, not in the cell. The control
       node is tied through a large resistor to the level that a short
       clocked transient settles to, and the gain-bandwidth from .ac is
       checked once against a clocked step run.
     - Pending: ``levsab:phase2:fully_differential``. The fully
       differential op-amp's benches will cover it, with the comparison of
       the .ac gain-bandwidth against the clocked step run.
   * - R30
     - 84 units inside a dummy ring need at least 9 by 14 sites, 16,170 um2
       bare at the 11.33 um pitch. The built arrays take 170 to 200 um2 a
       site with their buses, which gives 21,400 to 26,000 um2. The switch
       bank also carries the 16 switches that sat in the PCT cells, and the
       CMFB adds units, so the block comes to 40,000 to 44,500 um2, not
       33,000.
     - puts the area row at risk
     - The plan estimates the array from the built arrays' area per site and
       carries the area row as at risk. Area is sought first by placing the
       array over the switch bank and routing, and by a dummy ring shared
       with the CMFB units.
     - Pending: ``levsab:phase2:fully_differential``. The block's area row
       (at most 40,000 um2) will cover it. The row may stand as unmet only
       after three recorded attempts, with its best figure.
   * - R31
     - The biquad's step response reads 1.000, 1.648, 2.015, 2.166, 2.157
       and 2.037 at successive periods, and the peak sample moves from
       period 3 to 4 when f0 falls to 78.8 kHz, inside the f0 row. A peak
       read from samples 500 ns apart is either 0% or about 33% off, and a
       reference taken from another configuration's extracted run is not in
       the leapfrog's run.
     - blocks the peaking-time row
     - The peaking time is that of the continuous-time step response whose
       poles are the fitted poles mapped back with s = ln(z)/T and whose
       zero is at DC. It is compared with the same figure of the biquad's
       design T(z).
     - Pending: ``levsab:phase2:leapfrog``. The peaking-time row (within 5%
       of the biquad's) will cover it, with a hand check of the figure on
       the biquad's own poles.
   * - R32
     - The phase-2 spec stage of 17.5 minutes already counted the reduced
       mismatch bench, and only the noise and startup cuts were new, about
       3.3 minutes a block. The total is about 57 minutes on two cores with
       the biquad's mismatch bench reduced, which waits on ``make mc``, and
       about 62 without, not 52.
     - breaks CI
     - The budget is recounted with the biquad's mismatch bench unreduced,
       and the plan states that it misses the 50-minute line. Each phase-2
       issue shortens its benches by count (noise samples, psrr and startup
       periods, thd levels) until the design record's budget holds 50
       minutes. No row or corner is dropped for time.
     - The design record's CI budget from ``make cost`` on the reduced bench
       netlists, recounted with the phase-2 blocks at the architecture's
       counts, which comes to 42.3 minutes for both phases. A timed run of
       .ci/run on a clean clone of commit 67fd07c, held to two cores, took
       10.3 minutes, against 33.4 at a4b2be2. Each phase-2 issue measures
       its block's cost per period before its benches are written.
   * - R33
     - The held op-amp source, sized for a one-pole loop at beta 0.35, read
       the op-amp part 0.72 to 0.92 times a continuous source.
     - understates noise
     - A held draw over a fitted 14 MHz bandwidth.
     - tests/test_noise_opamp.py, ``make opamp_sources``.
   * - R34
     - With each clock phase from a standard-cell buffer, the advanced
       phase ea's edges cut the THD margin at 0.4 Vpp from 11.7 to 4.1 dB.
     - margin
     - Closed with R35, whose trace found another cause.
     - ``make thd_drive``.
   * - R35
     - Buffered phases, 5 kohm at vin, 1 pF on vout, reltol 1e-4: buf_4 read
       -59.1 dB at ff_cold, 0.4 Vpp.
     - THD row, full scale
     - oa_b's track beside vin kicked it 0.26 ns before PCT G's join opened;
       vin moved beside vcm and e_b; scratch: -66.6 dB. Table rerun open.
     - ``make thd_drive``.
