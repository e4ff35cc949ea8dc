# Biquad

The biquad (`biquad`, levsab/blocks/biquad.py) is the single-amplifier biquad of the BSTJ paper, section III, Fig. 4c with the holding network of Fig. 7. One op-amp is shared between the two storage capacitors. In o it integrates on D, and in e it works on B in parallel with F. The loop PCT C samples the output in e and dumps into D in o. The input PCT G samples vin in o and dumps into B in e, which gives the band-pass response

    T(z) = -G D z^-1/2 (1 - z^-1) / ( D(B+F) - (2DB + DF - AC) z^-1 + DB z^-2 )

at the e-phase output. The unit counts come from the design record (A 9, B 7, C 1, D 17, F 3, G 3, X 1 and Y 1 units of 200 fF). The layout is drawn whole by levsab/blocks/biquad_layout.py and signed off with drc, lvs and pex (see Layout below). The netlist holds the op-amp, two PCT cells (`pct_c` with C of 1 unit and `pct_g` with G of 3 units), one MiM device per unit and the switches.

## Ports

| port | use |
|---|---|
| vin | input, sampled by PCT G in o |
| vout | op-amp output, V2 at the end of e and V1 at the end of o |
| v1 | output plate of D, V1 while o is high |
| vcm | common-mode reference, 0.5 V |
| ibias | 5 uA into the op-amp's bias mirror |
| e, e_b, o, o_b | the two phases and their complements |
| ea, ea_b, oa, oa_b | the advanced phases, which fall 5 ns before e and o |
| vdd, vss | 1.5 V supply and ground |

The nets of the capacitor groups (a_sum, a_out, b_sum, b_out, d_sum, f_sum, f_out, xy) and the PCT nodes (c_n1, c_n2, c_plate, g_n1, g_n2, g_plate) are top-level nets of the block under these names, as the parasitic bench and the model of (7a) need them.

## Views

The block is handed over with an xschem symbol, a LEF abstract, a datasheet and its SPICE netlist (build/spice/biquad.spice). levsab/views.py writes the symbol and the LEF into build/views (`make views`, part of `make` and `make test`), and `make handover` copies them into views/, where signoff's rebuilt check holds the committed copies equal to the ones just built.

- views/biquad.sym has one pin for each port, in the order of the .subckt line: the inputs (vin, vcm, ibias and the eight clocks) down the left side, vout and v1 on the right, vdd on top and vss below. It is a primitive symbol whose netlist line is `@name @pinlist biquad`, so a schematic that uses it must include the block's netlist.
- views/biquad_instance.sch is one instance of the symbol with a schematic pin on each of its pins, named after that pin. tests/test_views.py has xschem netlist it in batch and holds the instance's nets against the .subckt ports of build/spice/biquad.spice, name for name and in order. A symbol with a renamed or a missing pin fails that test.
- doc/datasheet.md, with its figure doc/datasheet_response.svg, is written by levsab/datasheet.py (`make datasheet`) from report.json, spec/values.csv and spec/table.md of one whole `signoff run` on a clean commit, which it names. It gives the pins from the symbol, the clocking, the start-up requirement, every locked row with its limit, worst place, margin and signoff's verdict, the stretch and Monte Carlo rows, and every unmet figure and open item of signoff/pending. `make test` writes the same into build/datasheet after its own run, and fails when a locked row or corner, a file or a section of the run is missing. A test holds the committed datasheet to a commit after which the layout's sources have not changed.
- views/biquad.lef is Magic's `lef write -hide` of build/gds/biquad.gds: a CLASS BLOCK macro of 242.620 by 162.945 um, each port a pin on the metal of its label (the left-edge ports on metal3, vout, v1 and ibias on metal4, vss on metal1), and the rest of each metal layer one obstruction. signoff's lef check reads it through the cell's lef key.

## Switches

Switches on the summing node and on vcm are NMOS, and switches on vout are transmission gates. Every device is 2/0.35 um. The switches are built as ten switch_pair primitives (`PAIRS`), each two switches of one size on one gate. Two halves on the same nets are one switch of twice the fingers.

| pair | switch 1 | switch 2 | form | phase | fingers a switch |
|---|---|---|---|---|---|
| B_SUM | b_sum to sum | b_sum to sum | NMOS | ea | 1 |
| F_SUM_XY | f_sum to sum | xy to vcm | NMOS | e | 1 |
| B_OUT | b_out to vout | b_out to vout | tgate | e | 1 |
| BF_OUT | b_out to vout | f_out to vout | tgate | e | 1 |
| F_VCM | f_sum to vcm | f_out to vcm | NMOS | o | 1 |
| D_SUM | d_sum to sum | d_sum to sum | NMOS | oa | 2 |
| D_OUT | v1 to vout | v1 to vout | tgate | o | 2 |
| A_OUT | a_out to vout | a_out to vout | tgate | o | 1 |
| A_VCM_XY | a_sum to vcm | xy to vcm | NMOS | oa | 2 |
| A_DUMP | a_out to vcm | a_sum to sum | NMOS | e | 2 |

A storage capacitor lets go of the summing node on the advanced phase, 5 ns before its output side opens, and its summing-node plate floats while it holds. Only the charge of the summing-node switch, whose channel sits at vcm whatever the signal, then reaches the held charge. A first netlist opened both sides on the same edge and held the summing-node plate on vcm. The output-side switch's charge, which moves with the signal, then landed on the held charge, and the sweep at tt read f0 0.40% and Q 1.43% under the model of (7a), against 0.09% and 0.24% after the change (schematic runs of the sweep bench while the netlist was written).

The X-Y junction is let go when the last feedback capacitor leaves the loop. In e that is F, which leaves with e, so the junction's e switch shares F's gate. In o it is D, which leaves on oa, so the junction's o switch runs on oa. The op-amp therefore always has capacitive feedback.

F's summing-node switch is a single finger. With two fingers the sweep at tt read V2 17 to 20 mV above vcm and f0 0.13 to 0.21% lower than with one (schematic runs of the sweep bench while the switches were paired). We take it to be that switch's channel charge, which stays on the summing node when e ends and is integrated by D.

A and both PCTs follow the same rule as B and D. A samples V1 with a_sum let go on oa before a_out opens on o, and each PCT's join switch opens on the advanced phase before its input switch.

## Start-up

The summing node has no DC path. A run that starts with every phase low solves its operating point with the op-amp in open loop, and at tt the output sat at 1.5 V for the 40 periods that were run. Every bench but the startup bench therefore holds e and o high together for the first 40 ns, before the first edge at 50 ns. With both phases high every switch is on, which ties sum and vout to vcm and puts every switched plate on vcm.

The startup bench (levsab/analysis/startup.py) starts the block without that reset. vdd, vcm and ibias ramp from 0 over 2 us with every node at 0 V, while the clocks run at their full 1.5 V from 50 ns. From period 240 an 80 kHz burst of 0.5 V about vcm runs for 4 cycles. V1 and V2 are read at the end of e in every period. The baseline of each is its mean over the 20 periods before the burst, which must lie within 0.1 mV and within 50 mV of vcm, so a block that sits at a rail fails the bench. It prints the periods from the start until V1 and V2 stay within 1 mV of their baselines, and the periods after the burst until both are back within 1 mV. The run goes on for 220 periods after the burst, so that a count of 200 is seen to hold for 20 periods. Goals hold both counts at 200 periods at tt, ss_cold and ff_hot.

From `signoff run signoff/biquad.toml` on the tree of commit 6892840 with the startup bench added, before any change to the block, and the bench's own command at the same corners on the same extracted netlist for the baselines:

| corner | start-up | after the burst | baseline V1 | baseline V2 | burst swing |
|---|---|---|---|---|---|
| tt | 29 periods | 33 periods | -0.1 mV | +3.8 mV | 0.495 V |
| ss_cold | 37 periods | 33 periods | +1.8 mV | +4.0 mV | 0.496 V |
| ff_hot | 30 periods | 33 periods | +2.8 mV | +2.2 mV | 0.495 V |

The bench costs 17 to 18 CPU seconds a corner (doc/ci_cost.csv).

tests/test_startup.py runs the bench's deck on the ideal biquad of tests/cases and counts 27 periods from the start and 33 after the burst, the same counts as numpy's recursion of T(z) on the same input and from the same two samples after the ramp. The pole pair decays by exp(-pi f0 T/Q) = 0.836 a period, so the burst's last swing of about 0.46 V needs ln(460)/0.18 = 34 periods to come within 1 mV.

### Latched state

`make startup` starts the block from ngspice's operating point with both phases low (600 periods, no reset, vin at vcm), and after the reset holds vin at 1.5 V or at 0 V for 40 periods (doc/startup_table.csv). Each count runs until V1 and V2 stay within 1 mV of the run's own last 20 periods, which must be steady within 0.1 mV and within 50 mV of vcm. The table of the tree above:

| corner | from the operating point | vin at 1.5 V | vin at 0 V |
|---|---|---|---|
| tt | 78 periods | 35 periods after vin's return | 34 |
| tt_cold | 73 | 41 | 34 |
| tt_hot | 120 | 42 | 34 |
| ss_cold | 59 | 42 | 34 |
| ss_hot | 80 | 42 | 34 |
| ff_cold | 76 | 42 | 34 |
| ff_hot | never: V2 1.4961 V, V1 1.4960 V, sum 0.1939 V at the end of e and 0.4140 V at the end of o | 41 | 34 |

At ff_hot the block stays at the positive rail for all 600 periods. With V1 and V2 both at the rail V, each switched capacitor moves a fixed charge into the summing node's island every period. In units of 200 fF times volts, with the table's V1 = 1.4960 V, V2 = 1.4961 V, and sum at s_e = 0.1939 V at the end of e and s_o = 0.4140 V at the end of o:

- A samples V1 against vcm in o and is dumped on sum in e, A (2 vcm - V1 - s_e) = 9 (1 - 1.4960 - 0.1939) = -6.21
- F, discharged in o and put between Vout and sum in e, F (V2 - s_e) = 3 (1.4961 - 0.1939) = +3.91
- PCT C, whose node 2 takes half of Cb's charge from Vout, C (V2 - s_o) = 1 (1.4961 - 0.4140) = +1.08
- PCT G with vin at vcm, G (vcm - s_e) = 3 (0.5 - 0.1939) = +0.92

The four cancel within 0.30 (60 fC a period, left to the switches' charge and the wiring). A's charge from V1 at the rail thus holds sum 0.31 V under vcm in e. In o only PCT C lifts the island, by 1.08 over about 4.9 units (X, the op-amp's input and the wiring of sum, 0.98 pF from the 0.22 V that it rises), so sum reaches 0.414 V, still 86 mV under vcm. The op-amp stays at the positive rail in both phases, and D, which holds V1, sees no charge that would move it. At the other corners sum reaches, in o, the level at which the op-amp holds it in normal operation (9 to 14 mV under vcm at the end of o, the table's last column), the op-amp comes off the rail and the loop pulls the block out. The margin is small, and tt_hot takes 120 periods.

A clock that stops with both phases low, or a supply glitch, could leave a channel in this state.

### Attempts to remove it

Three changes were tried. The figures of the first two and of the first form of the third come from probe runs of the project's benches (sweep, thd and the table's operating-point case) on the extracted netlist of the tree above with the new devices added as lines, which were not committed. Without a change the same probes read f0 79.822 kHz, Q 0.6999, V2's DC level +3.8 mV and a fit residual of 9.1 uV at tt, and the signoff run above read THD at 0.4 Vpp and at full scale of -76.9 and -74.0 dB at tt, -71.7 and -63.5 dB at ss_cold and -74.5 and -76.2 dB at ff_hot.

1. A dead-zone switch from sum to vcm, two NMOS in series on e_b and o_b, so that it conducts only while both phases are low. With switch devices of 2/0.35 um the ff_hot start no longer reached the rail, but the block settled with V2 58 mV under vcm, outside the startup bench's 50 mV. At tt the sweep read V2's DC level at -41.6 mV and a fit residual of 38.7 uV, with f0 and Q unchanged. Devices of 0.42/0.35 and 0.42/0.15 um gave -36.8 and -45.2 mV, so the shift does not come from the clamp's own channel charge. We take it that the switch takes off the summing node whatever charge the loop leaves there in the dead zone, which the loop then makes up every period at its outputs.
2. A diode-connected NMOS of 2/0.35 um from vcm to sum (gate and drain on vcm), which conducts only when sum falls well under vcm. The sweep and THD at tt were unchanged (V2 +3.8 mV, THD -78.3 and -73.8 dB), but ff_hot stayed at the rail with sum at 0.1959 V in e. By the balance above, the 2 mV that it moved sum is about 6 fC a period (13 nA at 0.31 V of gate drive), where lifting sum in o from 0.414 V to the 0.49 V at which the op-amp leaves the rail takes about 290 fC.
3. An NMOS from sum to vcm switched on by an output at the rail. With its gate on Vout, an LVT device of 0.42/1 um started ff_hot in 43 periods but took the THD at full scale at ff_hot to -69.9 dB. An SVT device of 0.42/1 um left the sweep and THD as they were, but the kit primitives draw W from 1.2 um, and two SVT fingers of 1.2/2 um moved f0 by -0.22% and Q by -0.35% at tt and the THD at full scale at ff_hot to -58.8 dB. We take it to be their gate overlap, which carries the step between V1 and V2 into the summing node every half period. With the gate on V1, which moves only in o, the same two fingers read f0 79.807 kHz and Q 0.6997 at tt and THD within 1.6 dB of the block without them at the three corners. That form was laid out under the switch bank in a ring of its own, with DRC, LVS and extraction clean and the area unchanged (`signoff run --only drc,lvs,pex`), and `make startup` on it started ff_hot in 53 periods. It left ff_cold at V2 1.4999 V with V1 at 1.1882 V and sum at 0.4575 V in e, where the clamp conducts just enough to cancel A's charge, took 317 and 137 periods from the operating point at tt_cold and ss_cold, and at tt let V1 wander by 0.10 to 0.11 mV over the last 20 periods, where the startup bench without it reads 2 uV.

A clamp on the summing node can only pull it towards vcm. Gated by a level it settles at its own threshold, and run every dead zone it moves the DC level, so none of the three keeps every row and the block is left as it was. The latched state stays listed in signoff/pending (`levsab:startup`). The block's start-up requirement is the one its benches keep, and the datasheet must state it: both phases high together for at least 40 ns after the supply is up, or a supply ramp with the clocks running.

## Clocks

`levsab.analysis.clocks.clock_sources` writes the clock sources of every bench, the PCT cell's included. The clock runs at 2 MHz with 1 ns edges. Each phase is 229 ns flat, 230 ns between the 50% points, with 20 ns of dead time between the 50% points of e and o. The advanced phases rise with their phase and fall 5 ns earlier, so they are fully off 4 ns before the phase starts to fall, against the 2 ns that design review R21 asks. The optional reset holds every phase asserted from 0 to the given time by a second source in series.

## Benches

The sweep bench (levsab/analysis/sweep.py) plays four tones of 40, 25, 16 and 12 periods a cycle at 50 mV, one cycle each with no gap, after 8 periods at vcm, 102 periods in all. It reads vout at the start of each falling edge of e and vin at the 50% point of each falling edge of oa, where PCT G stops sampling. The fit of the difference equation by linear least squares (levsab/analysis/fit.py) skips the first 3 periods after the reset, and fails when Vout at the end of e lies outside 0.1 to 0.9 V in any period that it fits, where the op-amp no longer holds its gain. A run that sits at a rail is therefore never fitted, whichever bench made it. It gives f0 and Q from the poles, and the gain at DC and at f0 from the fitted coefficients. f0_model_khz and q_model come from den(z) with the capacitance between the nets of each group summed from the simulated netlist (levsab/analysis/model_7a.py), C and G being the series value of each PCT's two capacitors. The sweep also prints the finite-gain model's f0 and Q from the op-amp's figures at the same corner (doc/opamp_corners.csv).

The sweep deck, and with it the parasitic, sweep_methods and dc_level benches, runs at reltol 1e-3 with steps of at most 20 ns since commit 593c78f, 2.2 times faster than reltol 1e-4 with 5 ns steps for the same f0 and Q (doc/noise.md, Simulator settings). The figures under Results from commits 38063fd and d1ac1f3 were made at reltol 1e-4 with 5 ns steps. At 593c78f the sweep reads f0 79.83 to 79.96 kHz and Q 0.6991 to 0.7013 over the seven corners, the parasitic bench's worst shift is -0.057% at ff_hot, and the node-1-only run at tt reads 0.985 times eq. (3).

Until commit 9863558 the sweep played the six tones of 50, 32, 25, 20, 16 and 12 periods a cycle, two cycles each, 319 periods in all. The fit is a difference equation, which holds through every tone step, so the tones need no settling, and the sweep now takes the shortest stimulus that reads f0 within 0.05% and Q within 0.2% of the long sweep at tt, ss_cold and ff_hot on the extracted biquad. `make stimulus` runs both, with three other candidates, side by side (doc/sweep_stimulus.csv, made with the sweep bench of commit 9863558):

| stimulus | periods | tt f0, Q | ss_cold f0, Q | ff_hot f0, Q |
|---|---|---|---|---|
| six tones, two cycles (the long sweep) | 319 | 79.8309 kHz, 0.69985 | 79.8456 kHz, 0.70105 | 79.9570 kHz, 0.70020 |
| six tones, one cycle | 164 | -0.015%, -0.054% | -0.019%, +0.003% | -0.004%, +0.011% |
| 25, 20 and 16, two cycles | 131 | -0.008%, -0.089% | +0.034%, -0.084% | +0.064%, -0.022% |
| 40, 25, 16 and 12, one cycle | 102 | -0.026%, -0.012% | -0.002%, -0.016% | +0.015%, +0.009% |
| 25, 16 and 12, one cycle | 62 | -0.012%, -0.027% | +0.031%, -0.027% | +0.063%, -0.002% |

The four tones of one cycle are the shortest that hold both bounds at the three corners. The 62-period and 131-period stimuli miss the f0 bound at ff_hot. A test holds the sweep's plan to the table and fails on a missing or garbled table. The sweep and the d_large fault's seven sweeps each run 102 periods instead of 319, and the mismatch bench will use the same stimulus. In a `signoff run` with the benches of commit 9863558 the sweep read f0 79.81 to 79.97 kHz and Q 0.6992 to 0.7011 over the seven corners, and d_large read 73.59 to 73.74 kHz at every corner, against 73.55 to 73.65 kHz on the long sweep at d1ac1f3.

The sweep_methods bench runs at tt only, on the six tones of the long sweep. It plays each tone long enough for 60 periods of settling before its last two cycles and fits the difference equation over the whole run. It then fits a sine to the last two cycles of each tone and fits the six complex gains, and prints how far the two f0 and Q lie apart.

The dc_level bench runs 40 periods with vin on vcm and prints V1 and V2 against vcm, each the mean of the last 8 periods, at tt, ss_cold and ff_hot.

The parasitic bench (levsab/analysis/parasitic.py) plays the sweep's three tones nearest f0 (32, 25 and 20 periods a cycle, one cycle each, 86 periods with the lead) and fits them as the sweep does. It runs once on the simulated netlist and once on a copy that holds a 50 fF capacitor from each of c_n1, c_n2, g_n1 and g_n2 to vss, written inside the biquad's subcircuit. f0_shift_pct between the two runs is the pct_parasitic row. At tt a third copy loads node 1 of each PCT only.

A wrong node name would go unnoticed in ngspice, which makes a new, unconnected node for a name it does not know. The bench therefore checks every loaded net against the nets of the biquad in the simulated netlist and fails before the first run when one is missing. The loaded run also reads each loaded node at the end of e in every period after the lead, through the instance path (v(xdut.c_n1)). A node that ngspice made up would sit at 0 V, and a goal holds the least of the four means above 0.3 V.

For the node-1 run the bench predicts the f0 shift from eq. (3). The whole capacitance on each node of the loop PCT is summed from the simulated netlist, the change of C is (n1 + n2) / (n1 + n2 + 50 fF), and the model of (7a) turns it into an f0 shift. The measured shift must lie within 20% of it (goal). Node 1 of PCT G moves only the gain, which does not enter (7a).

### Bench netlists

Every bench but the mismatch bench simulates a reduced copy of the netlist that signoff hands it (levsab/analysis/reduction.py), written into the bench's own run folder. Fingers that are exactly parallel (the same four nets once drain and source are put in sorted order, the same model, W, L and other parameters) become the first finger's instance with m = N and the mean of their ad, as, pd and ps, with ad and as, and pd and ps, exchanged for a finger whose drain and source were exchanged. Transistors and MiM units whose terminals are all one net are left out. Every other line stays as extracted, the wiring capacitance included. The m= goes only on instances of the kit's devices, never on our own subcircuits, and an instance that already carries m or mult is kept as it is.

| cell | transistors as extracted | on one net | reduced | MiM units as extracted | shorted | reduced |
|---|---|---|---|---|---|---|
| biquad | 188 | 12 | 44 | 140 | 83 | 57 |
| opamp | 126 | 12 | 12 | 4 | 1 | 3 |

The mismatch bench keeps every finger, because each finger draws its own mismatch (doc/mismatch.md).

`make reduction` runs the sweep deck, the noise bench's tt row and opamp_ac at tt on both netlists (doc/bench_netlists.csv, run at commit 676331c):

| run | extracted | reduced | f0 | Q | supply current | noise |
|---|---|---|---|---|---|---|
| sweep deck, reltol 1e-3 | 23.3 s | 6.6 s | +0.015% | +0.022% | 0 | |
| sweep deck, reltol 1e-5 | 95.8 s | 23.7 s | -0.009% | -0.005% | 0 | |
| noise bench, tt row, 2,048 samples | 1,676 s | 338 s | | | | +0.57% (221.3 and 222.6 uVrms) |
| opamp_ac | 4.7 s | 0.5 s | | | 0 | |

The supply current of 105.363 uA (sweep) and 105.389 uA (op-amp alone) is equal to the last printed digit, so ngspice honours the m= on the kit's subcircuit. tests/test_reduction.py also holds four fingers against one instance with m = 4 in a DC run. At reltol 1e-5 the two netlists agree within 0.009% on f0, where the solver's own error at reltol 1e-3 is 0.017% (the two extracted rows), so the reduction is exact within the solver's error. The noise sources draw from ngspice's one random stream after the kit's mismatch call of every transistor instance, so the reduced netlist carries another realization of the same noise. That run shared the machine with `make mc`, so its seconds are those of a loaded core and the speed-ups (3.5 to 5 times) are only approximate. A test holds the table to f0 within 0.05% and Q within 0.1% at reltol 1e-3, within 0.02% and 0.05% at reltol 1e-5, the supply current within 0.01% and the noise within 5%.

A `signoff run` of commit 676331c, with uncommitted changes to `make cost`, the design record and tests beside it that no bench runs, ended SIGNOFF PASS with every bench on the reduced netlist, its spec stage taking 428 s and its faults 96 s on eight loaded cores, against 513 s and 243 s on six cores at commit 1efa2bf. The sweep read f0 79.81 to 79.97 kHz and Q 0.6992 to 0.7011 over the seven corners, against 79.81 to 79.97 kHz and 0.6992 to 0.7011 at commit 9863558. The THD at 0.4 Vpp moved by up to 0.8 dB at tt (-76.9 against -77.7 dB), a harmonic of about 0.1 mV, which is the size of the solver's own error at reltol 1e-3.

A second `signoff run` on the tree of commit 0fbeb65 with the uncommitted budget, design record, notes and tests of the bench-netlist issue, none of which a bench runs, ended SIGNOFF PASS on a quiet machine of eight cores in 3 minutes 18 s, its spec stage taking 140 s and its faults 58 s. Its THD at 0.4 Vpp read -76.90 dB at tt, as in the run at 676331c, and -71.69 dB at ss_cold, the worst of its three corners.

.ci/run on a clean clone of commit 67fd07c, held to two cores with taskset, took 10.3 minutes and passed: signoff's spec stage 519 s, its faults 89 s and pytest 150 s beside it. The bench-netlist issue gives 33.4 minutes on two cores for commit a4b2be2, before the reduction; that run was not repeated here.

## Results

From `signoff run signoff/biquad.toml` on the extracted biquad, at commit 38063fd (build/signoff/biquad/spec/values.csv). The model of (7a) reads the extracted capacitance of each group, summed by net name. Node 1's parasitic to vss is taken off Cb and Gb (see Layout).

| corner | f0 | Q | gain at f0 | gain at DC | supply | model f0, Q | f0 against the model | Q against the model | finite-gain f0, Q |
|---|---|---|---|---|---|---|---|---|---|
| tt | 79.83 kHz | 0.7000 | 0.9999 | 0.0056 | 105.4 uA | 80.10 kHz, 0.7054 | -0.34% | -0.77% | 80.02 kHz, 0.7039 |
| tt_cold | 79.81 kHz | 0.6996 | 0.9998 | 0.0053 | 102.9 uA | 80.10 kHz, 0.7054 | -0.36% | -0.82% | 80.02 kHz, 0.7039 |
| tt_hot | 79.84 kHz | 0.7000 | 0.9996 | 0.0058 | 107.0 uA | 80.10 kHz, 0.7054 | -0.33% | -0.77% | 80.01 kHz, 0.7037 |
| ss_cold | 79.81 kHz | 0.7005 | 1.0009 | 0.0057 | 100.2 uA | 80.10 kHz, 0.7054 | -0.37% | -0.69% | 80.02 kHz, 0.7039 |
| ss_hot | 79.78 kHz | 0.7002 | 1.0001 | 0.0058 | 105.1 uA | 80.10 kHz, 0.7054 | -0.39% | -0.74% | 80.02 kHz, 0.7039 |
| ff_cold | 79.89 kHz | 0.6995 | 0.9987 | 0.0063 | 105.4 uA | 80.11 kHz, 0.7054 | -0.28% | -0.84% | 80.02 kHz, 0.7039 |
| ff_hot | 79.87 kHz | 0.6993 | 0.9982 | 0.0062 | 109.0 uA | 80.11 kHz, 0.7054 | -0.29% | -0.87% | 80.00 kHz, 0.7035 |

Every figure holds its row (f0 within 78.4 to 81.6 kHz, Q within 0.672 to 0.742, supply at most 150 uA) and its goal. The gain at DC is at most 0.05 and the gain at f0 within 10% of 1.008. f0 is within 0.5% of the model and Q within 2%. The fit lies 0.28 to 0.39% under the model's f0 and 0.69 to 0.87% under its Q at every corner. The finite-gain model, which knows none of the block's wiring, reads f0 0.16 to 0.29% and Q 0.48 to 0.63% above the fit. The supply current is the same as on the schematic to within 0.1 uA.

At tt the second method reads f0 0.08% and Q 0.09% above the difference-equation fit of the same run (sweep_methods, limit 0.5%). With zero input V1 sits 19.1, 19.7 and 20.3 mV above vcm at tt, ss_cold and ff_hot, and V2 sits 4.0, 4.1 and 2.4 mV above it (dc_level, limit 50 mV).

On the schematic, at commit 7191a31, the fit read 79.91 to 80.19 kHz and Q 0.7030 to 0.7067 against the model's 80.07 kHz and 0.7053. Extraction moves f0 down by 0.1 to 0.4% and Q by 0.5 to 1.0%, and the gain at DC up from 0.0030 to 0.0052 to between 0.0053 and 0.0063.

### Parasitic insensitivity

From the same kind of run at commit d1ac1f3 (`signoff run signoff/biquad.toml`, build/signoff/biquad/spec/values.csv and the parasitic bench's command.log at each corner). The second run adds 50 fF from each of c_n1, c_n2, g_n1 and g_n2 to vss.

| corner | f0 | f0 loaded | f0 shift | Q shift | least node voltage at the end of e |
|---|---|---|---|---|---|
| tt | 79.843 kHz | 79.829 kHz | -0.018% | +0.037% | 0.4906 V (c_n2) |
| tt_cold | 79.735 kHz | 79.721 kHz | -0.017% | +0.019% | 0.4917 V (c_n2) |
| tt_hot | 79.878 kHz | 79.836 kHz | -0.053% | -0.027% | 0.4895 V (c_n2) |
| ss_cold | 79.763 kHz | 79.779 kHz | +0.021% | +0.013% | 0.4929 V (c_n2) |
| ss_hot | 79.802 kHz | 79.807 kHz | +0.006% | -0.034% | 0.4908 V (c_n2) |
| ff_cold | 79.914 kHz | 79.873 kHz | -0.051% | -0.001% | 0.4905 V (c_n2) |
| ff_hot | 79.888 kHz | 79.864 kHz | -0.030% | -0.043% | 0.4876 V (c_n2) |

The pct_parasitic row (0.5% either way) holds at every corner, with its worst value at tt_hot, a tenth of the limit. g_n1 reads 0.5 V at every corner, because node 1 of PCT G is on vcm in e. The other three nodes sit 7 to 13 mV under vcm, and all four are far above the goal's 0.3 V. The bench's f0 with no load lies within 0.10% of the sweep's at each corner, because it fits three tones instead of six.

The design's own shifts, -0.053 to +0.021%, are far larger than eq. (3) predicts from the node totals in the design record (-0.0001 to -0.0002%). Their cause was not traced.

At tt, 50 fF on node 1 of each PCT alone moves f0 by -2.835%. Eq. (3) on the node totals of the simulated netlist predicts -2.797%, so the measured shift is 1.014 times the prediction (goal 0.8 to 1.2).

Two faults of the statement of work's acceptance list are planted by `signoff run` on copies of the project, and both are caught (the faults check passes 5 of 5).

- d_large (tests/faults/d_large.patch) sizes D at 20 units instead of 17 in the synthesis, so the schematic, the layout and the extraction follow. f0 falls to 73.55 to 73.65 kHz and Q to 0.645 to 0.646 at all seven corners, against the f0 row of 78.4 to 81.6 kHz. Rounded to whole units, D is 17.6% large, and f0 in proportion to 1/sqrt(D) predicts a fall of 7.80%. At tt the fit falls 7.82%, from 79.83 to 73.60 kHz.
- pct_unequal (tests/faults/pct_unequal.patch) adds a MiM of 6.93 by 6.93 um (100.3 fF at the typical corner) from c_n1 to vss, placed under the switch bank, with 13.8 fF of its own wiring in the extraction. f0 falls to 74.96 to 75.14 kHz, and the parasitic bench reads the shifts below against the design record's prediction for a 100 fF MiM (`signoff run signoff/biquad.toml --only faults` on the tree of this note).

| corner | measured shift | design record | measured / record | row |
|---|---|---|---|---|
| tt | +0.635% | +0.548% | 1.16 | breaks |
| tt_cold | +0.593% | +0.548% | 1.08 | breaks |
| tt_hot | +0.616% | +0.548% | 1.12 | breaks |
| ss_cold | +0.596% | +0.499% | 1.19 | breaks |
| ss_hot | +0.580% | +0.499% | 1.16 | breaks |
| ff_cold | +0.656% | +0.604% | 1.09 | breaks |
| ff_hot | +0.633% | +0.604% | 1.05 | breaks |

The record predicts breaks at the tt and ff corners and a near miss at ss. The run breaks the row at all seven corners, the least by 0.08% at ss_hot. The fault's 13.8 fF of wiring raises the record's figures by about 0.08% (0.076% at tt), which accounts for most of the excess, and leaves the measurement 1.02 times the record at tt.

## Supply rejection

The psrr bench (levsab/analysis/psrr.py) puts 10 mV of 10 kHz ripple on vdd with the input at vcm, after the benches' reset, and reads Vout at the end of e. After 120 periods, by which the reset's transient of up to 0.25 V has died away, it takes two whole cycles of the ripple (400 samples) and reads the ripple's bin of their DFT. The record must hold the ripple 10 dB over the rms of every bin that is neither DC nor a harmonic of the ripple, or the bench fails. psrr_db refers the ripple to the input: |T| at 10 kHz from the model of (7a) on the same netlist's capacitors (0.178), times the ripple, over the output. The bench also prints the plain attenuation from vdd to Vout, and both figures again with the clocks' high level riding on the ripple, as it would from clock drivers on the same supply. It runs at reltol 1e-5, because with the clocks on the ripple each edge's charge moves by about 0.7%, which reltol 1e-3 and 1e-4 read 60% and 7% high at tt. With ideal clocks the three tolerances agree within 2% at tt (probe runs of the bench at each tolerance, not committed).

From `signoff run signoff/biquad.toml` on the tree of commit 6e82b2e with the psrr bench added (psrr_db), and the bench's own command at the same corners on the same extracted netlist for the other figures, which reads the same psrr_db to the last digit:

| corner | psrr_db | ripple at Vout | attenuation | clocks on the supply: psrr_db, ripple at Vout |
|---|---|---|---|---|
| tt | 33.5 dB | 37.5 uV | 48.5 dB | 23.9 dB, 113 uV |
| ss_cold | 30.2 dB | 54.9 uV | 45.2 dB | 23.1 dB, 125 uV |
| ff_hot | 33.9 dB | 35.8 uV | 48.9 dB | 23.2 dB, 123 uV |

The stretch row (at least 50 dB) is missed by 16 to 20 dB, as the run at 39560b4 found (33.6, 31.3 and 34.9 dB). Signoff prints the miss and gates nothing on it, and signoff/pending lists it under `levsab:biquad`. The bench costs 117 to 120 CPU seconds a corner at reltol 1e-5 (doc/ci_cost.csv), 3.0 of the biquad's 14.9 minutes on two cores in the design record's budget. A phase-2 block that runs it the same way adds about as much.

tests/test_psrr.py runs the bench on the ideal biquad of tests/cases with one unswitched capacitor of 200 fF from vdd to sum. Charge conservation on the summing node gives its supply gain as that of an input that enters in both phases, Cx [-A z^-1 (e^(jwT/2) - 1) - D (1 - z^-1)(1 - e^(-jwT/2))] / den(z^-1), 0.0157 at 10 kHz, so 157 uV out and 21.07 dB. The bench reads 155 uV and 21.19 dB. The op-amp's rejection from the AC run of the paths table (below) is checked against a DC step of its supply in a follower, 241 and 240 uV/V at tt.

### Where the ripple enters

`make psrr` puts the same ripple on one part of the schematic at a time (doc/psrr_paths.csv). The op-amp's supply and non-inverting input are brought out as ports of their own. The bench's ibias source is ideal, so the bias reaches the block only through the op-amp's own mirrors, which hang from its supply. A separate run puts 1% of the 5 uA reference at 10 kHz on ibias.

| path at 10 kHz | tt | ss_cold | ff_hot |
|---|---|---|---|
| the whole schematic | 31.3 uV, 35.1 dB | 32.9 uV, 34.7 dB | 38.2 uV, 33.4 dB |
| the op-amp's supply alone | 27.0 uV, 36.4 dB | 31.9 uV, 34.9 dB | 27.2 uV, 36.3 dB |
| every other device's supply alone (PMOS switch wells) | under the 6.6 uV floor | under the 6.9 uV floor | 13.0 uV, 42.8 dB |
| the clocks' high level alone | 80.8 uV, 26.9 dB | 77.9 uV, 27.2 dB | 88.9 uV, 26.0 dB |
| 1% of the bias current (50 nA) | 31.1 uV | 29.0 uV (9.9 dB over its floor) | 58.1 uV |
| the op-amp's own rejection, open loop (AC run) | 72.4 dB | 65.4 dB | 69.0 dB |
| 1 mV at the op-amp's non-inverting input | 1.78 mV | 1.78 mV | 1.80 mV |

With ideal clocks the op-amp's supply carries 71 to 97% of the ripple. Its static rejection, carried through the block's gain from its input (1.78), would give only 4.3, 9.6 and 6.4 uV, three to six times less than it does. Most of the op-amp's path therefore enters through the switched operation rather than as a static offset, and the bias-current run shows the block to be as sensitive to the op-amp's currents: 1% of the reference moves Vout by 29 to 58 uV. We did not resolve the op-amp's path further. The wells of the switches' PMOS devices add little, and the clocks' high level is the largest single path: clock drivers on the block's own supply would take the figure to 23 to 24 dB (the bench's _follow figures).

No change within the current and area rows was found that would gain the 16 to 20 dB that the row needs on the extracted block with ideal clocks, let alone the 26 to 27 dB with the clocks on the supply, so no attempt was made. Both paths are common to every switch and to the op-amp, so the fully differential variant of phase 2 is the structural answer. Its two halves see the same ripple, and the differential output keeps only the difference between their supply gains and what the common-mode feedback lets through. To hold 50 dB the halves' supply gains must match within about 10% with clean clocks, and within about 5% with the clocks on the supply. The variant must then be measured on the same bench with the clocks' high level on the ripple.

## Layout

levsab/blocks/biquad_layout.py places the five signed-off parts and wires them in the top cell, in one Magic run (`python3 -m levsab.build biquad`). The figures are from `signoff run signoff/biquad.toml` at commit 38063fd.

    +----------------------------+---+------------------------------+
    | pct_g, upside down         | t | opamp                        |
    |                            | r +------------------------------+
    +----------------------------+ u | biquad_array                 |
    | channel: clock, vin, vcm,  | n | A B D F X Y in a ring of     |
    | vdd, sum and vout tracks   | k | dummies, pins at left edge   |
    +-------------------+---+----+ s |                              |
    | pct_c             |   |bank|   |                              |
    +-------------------+---+----+---+------------------------------+

| cell | contents | area |
|---|---|---|
| opamp | the op-amp with Cc | 5,537 um2 |
| pct_c | the loop PCT, C of 1 unit (the pct cell) | 5,419 um2 |
| pct_g | the input PCT, G of 3 units | 8,316 um2 |
| biquad_array | A, B, D, F, X and Y, 38 units in a ring of dummies | 13,679 um2 |
| biquad_switches | the ten switch pairs in one ring, pins on metal3 along two edges | 704 um2 |
| biquad | the block, 242.6 by 162.9 um | 39,534 um2 |

The block holds the area row of 40,000 um2 with 466 um2 to spare. The array stays within its 14,400 um2 line of the architecture's area budget. The other lines of that budget do not match the parts as built: the op-amp takes 5,537 um2 against 8,000, the switches 704 against 3,000, and the two PCT cells, which the budget did not list apart, take 13,735 um2 between them. The wiring and the space between the parts take the remaining 5,879 um2.

### Where the ratio capacitors sit

f0 and Q are set by ratios among A, B, D and F, and by C and G against them.
- A, B, D and F share one common-centroid array with a ring of dummies, so a linear gradient across the array leaves their ratios alone.
- C and G sit in their own PCT cells, each as two equal halves, Ca and Cb. The halves are mirrored about the PCT's switches, because nodes 1 and 2 must see equal wiring for the PCT to cancel their parasitics (pct_node_match and pct_wiring_match rows).
- The loop PCT's centre is about 137 um from the array's centre, and the input PCT's about 141 um. A gradient across the block therefore moves C and G against A, B, D and F, and only random mismatch cancels.
- The architecture's plan of one array for all of them would put the PCTs' node wiring across the array.
- The mismatch bench (a later issue) varies each unit on its own and does not model a gradient.

### Floorplan

The architecture places the switches between the op-amp and the array. Here the op-amp sits above the array and the switch bank beside the loop PCT, because the array's pins run along its left edge and the PCTs' switches face the channel between them. sum runs along its channel track from the PCTs to its trunk, and up the trunk to the op-amp's inn pin, about 140 um in all.

### Wiring rules

- Metal3 runs across and metal4 runs up and down, so any two routes may cross. Over a cell only metal4 is used, and never over a MiM capacitor.
- Each route meets a pin through a via stack. The PCT and op-amp pins are met at points where the stack's pads clear the cell's own metal (PCT_ACCESS and OPAMP_ACCESS).
- The vss rings of neighbouring cells are bridged on metal1, and each PCT's fixed plate is tied to its own ring.
- A net that takes charge is sum or a top plate (a_sum, b_sum, d_sum, f_sum). Its trunk runs beside a quiet net (vdd, vcm, xy) or a vss shield, never beside another top plate or a moving net.
- vin, which PCT G samples in o until its join opens on oa, never runs beside o, o_b, oa or oa_b. An edge of one of them near the end of the sample kicks vin, which a source of a few kohm holds back only slowly, and the join passes part of the kick to node 2 through a resistance that goes with the level.

`check_neighbours` fails a floorplan that breaks either rule, for the trunks and for the channel's tracks.

Two couplings from the first extraction were mended, and a third that buffered clock phases brought out (distortion note, Clock drive, source and load).

| coupling | first extraction | mend | now |
|---|---|---|---|
| top-plate trunks side by side (a_sum to b_sum, b_sum to d_sum, d_sum to f_sum, a_sum to sum) | 6 to 10 fF each, about 50 um of metal4 | three vss shields and a new order of the trunks | 2.3 to 5.1 fF, mostly inside the array |
| sum track beside the vout track in the channel | 6.4 fF from vout to sum | sum between the vdd and vcm tracks | 1.2 fF, of which 0.8 fF inside the switch bank |
| bottom-plate tracks 0.14 um apart under the array's columns (b_out to v1, a_out to b_out) | 49 and 42 fF in the block, 39 and 30 fF of them inside the array | bottom tracks 1 um apart, and vss lines between the bottom buses | 22 and 18 fF in the block |
| vin track beside the oa_b track at the top of the channel | 3.7 fF from oa_b to vin | vin between the vcm and e_b tracks | 0.12 fF from oa_b; e_b, still while PCT G samples, 3.9 fF |

The figures of each coupling come from build/extracted/biquad.spice and build/extracted/biquad_array.spice. Runs at tt on copies of the extracted netlist show which couplings move the response:
- The first extraction gave f0 79.14 kHz and Q 0.6866.
- With the couplings among the top plates, sum and vout taken out of the netlist, it gave 80.00 kHz and Q 0.7035.
- With the bottom-plate couplings taken out, the response did not move (79.17 kHz).

The mends of the first three rows give 79.83 kHz and Q 0.7000 at tt.

### The model on extracted capacitors

In the flat netlist each PCT's fixed plate is vss, so the group Cb (c_n2 to vss) also holds node 2's own parasitic to vss. The PCT cancels that parasitic against node 1's, and eq. (3) with Cp1 = Cp2 leaves both out. The model therefore takes node 1's parasitic to vss off Cb and Gb (biquad.NODE_PARASITICS).

With it, Cb reads 427.2 - 9.9 = 417.3 fF against Ca's 417.4 fF, and Gb 1,268.2 - 15.8 = 1,252.5 fF against Ga's 1,252.5 fF. Left in, the parasitic raised the model's f0 to 80.57 kHz and put the fit 0.9% under it.

Extracted value of each group at the three MiM corners of the kit, from model_7a.capacitances on build/extracted/biquad.spice at commit 38063fd, in fF:

| corner | A | B | D | F | Ca | Cb | Ga | Gb | node 1 of C, of G | C | G |
|---|---|---|---|---|---|---|---|---|---|---|---|
| low | 1,649.7 | 1,282.3 | 3,115.3 | 549.7 | 366.7 | 376.4 | 1,100.3 | 1,116.0 | 9.9, 15.8 | 183.3 | 550.2 |
| typical | 1,878.0 | 1,459.9 | 3,546.5 | 625.8 | 417.4 | 427.2 | 1,252.5 | 1,268.2 | 9.9, 15.8 | 208.7 | 626.3 |
| high | 2,123.3 | 1,650.7 | 4,009.9 | 707.6 | 471.9 | 481.7 | 1,416.1 | 1,431.8 | 9.9, 15.8 | 235.9 | 708.0 |

The schematic's groups are whole units of 200 fF (A 1,800, B 1,400, D 3,400, F 600, Ca and Cb 400, Ga and Gb 1,200). Extraction adds 4.3 to 4.4% to every group, the parasitic between the nets of its two plates.
