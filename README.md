# LEVSAB

LEVSAB is a low-noise switched-capacitor shaper kit for SKY130 at 1.5 V. A detector channel reads charge with a CSA, and the shaper that follows it is a parasitic-insensitive single-amplifier biquad: one op-amp per pole pair, with parasitic-compensated toggle (PCT) inputs, after the BSTJ paper "Parasitic Insensitive, Biphase Switched Capacitor Filters Realized With One Operational Amplifier Per Pole Pair". The kit is a Python library of layout primitives and the blocks built from them.

## Set-up and use

On a fresh machine two commands do all the set-up:

    make          # design record, every netlist, layout and hand-over view, from source
    make test     # cells and views, then pytest over the cores beside signoff run signoff/biquad.toml, then the datasheet

`make opamp` extracts the op-amp and writes its figures at the seven corners into doc/opamp_corners.csv. `make cost` times the biquad's sweep deck on the schematic and on the extracted netlist into doc/bench_cost.csv, and the CPU time of every step of CI into doc/ci_cost.csv: the build, DRC, LVS and extraction (`signoff run --only drc,lvs,pex`), each bench at each corner where signoff runs it, and pytest on one process. The faults stage is read from build/signoff/biquad/report.json, so a whole `signoff run` must come first, and build/signoff/biquad then holds the partial run of the checks. The design record reads both for its CI budget. `make nodes` writes the capacitance on the PCT nodes of the extracted biquad into doc/pct_nodes.csv. `make noise` runs the noise bench with 2,048 samples at the seven corners side by side into doc/noise_corners.csv (21 minutes on seven cores), with the kT/C and op-amp parts apart at tt, ss_cold and ff_hot and the check at tt that they add as powers, where CI runs it with 512 samples and the parts apart at tt only. The design record reads the op-amp, node and noise tables too. `make crossings` runs the shortest bench of the PCT cell, the op-amp and the biquad at six crossings of process, temperature and passives into doc/crossings.csv, judged by the rows of signoff/biquad.toml. `make mc` runs the mismatch bench at 300 samples through `signoff sim`, beside 40 draws of the MiM units alone, the op-amp alone at 300 samples and the mismatch bench on the reduced netlist at the same 300 seeds, into doc/mismatch_mc.md. `make stimulus` runs the sweep deck of the extracted biquad with the long and the short stimuli side by side at tt, ss_cold and ff_hot into doc/sweep_stimulus.csv, from which the sweep takes the shortest stimulus that reads f0 within 0.05% and Q within 0.2% of the long sweep. `make fullscale` runs the thd bench in 0.1 Vpp steps from 0.4 to 1.0 Vpp at tt, ss_cold and ff_hot into doc/thd_full_scale.csv (about 5 minutes on six cores), whose largest step that holds -60 dB is the full scale that the design declares. `make reduction` runs the sweep deck at reltol 1e-3 and 1e-5, the noise bench's tt row at 2,048 samples and the op-amp's opamp_ac bench, each on the extracted netlist and on its reduced copy, into doc/bench_netlists.csv. `make startup` starts the extracted biquad from ngspice's operating point with both phases low, and holds vin at either rail for 40 periods after the reset, at the seven corners into doc/startup_table.csv (under two minutes on seven cores), with the samples of a run that does not settle written into tests/cases/startup_latched.csv. `make psrr` puts the psrr bench's 10 kHz ripple on one part of the biquad's schematic at a time (the op-amp's supply, every other device's supply, the clocks' high level, the bias current) at tt, ss_cold and ff_hot, with the op-amp's own rejection from an AC run, into doc/psrr_paths.csv. `make opamp_sources` runs the op-amp part of the noise bench with the white source sized for a one-pole loop, the bench's source and a source of the op-amp's density stepping every 0.5 ns, at tt, ss_cold and ff_hot, two seeds each, into doc/noise_opamp_sources.csv (about 20 minutes on six cores), against which tests/test_noise_opamp.py holds the bench's source and its fitted bandwidth. `make thd_drive` runs the thd bench in the same 0.1 Vpp steps at tt, ss_cold and ff_hot with every clock net driven by one sky130_fd_sc_hd buffer of the kit, buf_4 and buf_16 in turn, from the datasheet's timing, vin through 5 kohm and 1 pF on vout, with steps of at most 0.25 ns, into doc/thd_drive.csv (85 minutes on eight cores). None of the thirteen runs in CI.

Every bench but the mismatch bench simulates a reduced copy of the netlist that signoff hands it, written into the bench's run folder. Exactly parallel fingers of the extracted cell become one kit instance with m = N, and transistors and MiM units with every terminal on one net are left out. The mismatch bench keeps every finger, because each finger draws its own mismatch.

`make lock` copies the locked specification table and corners into signoff/ after the lock changes. CI never runs it. `.ci/run` installs what the tests use and then runs `make test` and prints signoff/pending. `make test` runs pytest on every core beside `signoff run`, with its output in build/pytest.log, printed at the end, then writes the datasheet of that run into build/datasheet, and fails when any of the three fails. `make handover` copies the views of build/views into views/, and `make datasheet` writes the datasheet of the last whole run into doc/.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and the specification table on the extracted netlists |
| Magic 8.3 | layout, driven by Tcl that the Python generators write, and the LEF abstract |
| xschem 3.4 | netlists the one-instance schematic of the biquad's symbol in the tests |
| netgen | LVS, called by signoff |
| ngspice 45 | benches, on the kit's combined models |
| KLayout | the kit's DRC deck, called by signoff |
| sky130A under $PDK_ROOT | devices, models and rules |

`signoff run signoff/biquad.toml` ends with one line. Only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every figure, cell and fault not met yet, and CI prints it. SIGNOFF FAIL and SIGNOFF ERROR fail CI.

## Python packages

The statement of work names Python 3.11 with jinja2, numpy, scipy, sympy and pytest. All five are served by PyPI and are installed from there by `.ci/run` (requirements.txt), so none stands in for another. pytest-xdist, also from PyPI, spreads the tests over the cores.

## Layout of the repository

| folder | contents |
|---|---|
| levsab/synthesis.py | capacitor ratios from (7a), symbolic checks, Table I, unit counts, kT/C noise estimate, op-amp budget |
| levsab/record.py | writes the design record from the synthesis, the analyses and the finite-gain model (`make record`) |
| levsab/magic.py | Magic Tcl helpers |
| levsab/primitives/ | layout primitives, each a generator with a Jinja2 SPICE template |
| levsab/finite_gain.py | charge model of the biquad with a finite-gain op-amp, for the design record |
| levsab/blocks/ | blocks built from the primitives: the PCT cell, the op-amp, the biquad (schematic in biquad.py, layout in biquad_layout.py) and the biquad's switch bank |
| levsab/analysis/ | the project's own measurements: PCT charge transfer, switch headroom, gm/Id of single devices, the op-amp's open loop, noise and loop step, the PCT crossings, the clock sources of every bench, the reduced bench netlists with their check against the extracted ones, the biquad's sweep with its fit and model of (7a), its DC levels, its parasitic bench, its transient noise bench with the checks of its sources and the table of its op-amp source, its mismatch bench and Monte Carlo report, its THD bench and full-scale table with the clock drive table, its start-up bench and table, its PSRR bench and supply path table, the bench cost, and one reader of signoff/biquad.toml with the limits it includes |
| levsab/build.py | builds the primitive test cells and the blocks into build/ |
| levsab/views.py | writes the biquad's xschem symbol, its one-instance schematic and its LEF into build/views (`make views`) |
| levsab/datasheet.py | writes the biquad's datasheet from one whole signoff run (`make datasheet` into doc/, and `make test` into build/datasheet) |
| views/ | the hand-over views of the biquad, copied from build/views by `make handover` |
| signoff/ | biquad.toml, the locked limits copy, pending |
| doc/ | design record (generated), notes on the PCT cell, the op-amp, the biquad, its noise, its distortion and its mismatch, op-amp corner table (`make opamp`), bench cost (`make cost`), PCT node table (`make nodes`), noise corner table (`make noise`), sweep stimulus table (`make stimulus`), crossings table (`make crossings`), Monte Carlo report (`make mc`) and full-scale table (`make fullscale`), bench netlist table (`make reduction`), start-up table (`make startup`), supply path table (`make psrr`) op-amp noise source table (`make opamp_sources`) and clock drive table (`make thd_drive`), all thirteen generated, the datasheet and its figure (`make datasheet`), generated from a named signoff run, design review table |
| tests/ | pytest, with cases/, fixtures/ and the planted faults in faults/ |

Build output goes to build/ and is never committed.
