# Noise of the biquad

The noise row (at most 600 uVrms from 1 kHz to 1 MHz at the e-phase output) is measured by a transient of the extracted biquad with zero input, into which the bench puts the kT/C noise of the switched capacitors and the op-amp's input noise as held Gaussian sources. The transistors themselves are noiseless in a transient, so every source is sized from the operating point, from .noise and from the capacitors of the netlist.

## Sources

`python3 -m levsab.analysis.noise` is a command bench. It reads $SIGNOFF_NETLIST, writes copies with the sources inside the biquad's subcircuit, and fails before the first run when a net it needs is missing or when a capacitor of a branch sits in a subcircuit where the source cannot reach it.

| source | where | rms of each draw |
|---|---|---|
| kT/C of A, F, Ca, Cb, Ga and Gb | in series with every capacitor between the branch's two nets, MiM and wiring alike | sqrt(kT/C) with C the branch's whole capacitance at the corner's MiM value |
| op-amp white noise | in series with the gates of the non-inverting pair (vcm) | sqrt(S^2 (pi/2) B) with B 14 MHz, fitted so that the held draw reads as a source of the op-amp's density stepping every 0.5 ns (Op-amp source below) |
| op-amp 1/f noise | four held sources through RC sections with poles at 100 Hz, 1 kHz, 10 kHz and 100 kHz, added in series with the white one | set so that the sections sum to S fc / f |

- Every source is a trrandom source, which repeats under signoff's fixed seed. trnoise does not.
- Each source takes a fresh draw every phase (250 ns). With one draw a period, a capacitor that samples and dumps on the same draw cancels its own noise (design review R1).
- Every source steps at one instant, the middle of the dead zone after each phase falls, 9.5 ns from the end of the falling edge and from the next rising edge. The sources used to step 1.5 ns apart across the dead zone, which added 22 breakpoints a period to the 12 of the clocks. The kT/C deck at tt, 64 periods of lead and 256 samples on one core, took 227 ms a period with the staggered steps (commit 3b8f146) and 197 ms with one instant (commit f585049), the mean of two runs each, with 165 and 133 accepted time points a period. No run stopped on a time step. One instant draws the sources in another order, so a seed gives another record. The op-amp part at tt with 512 samples read 175.3 uVrms with the staggered steps and 179.0 uVrms with one instant, the mean of seeds 2 to 17 each (standard deviation 7.5 uVrms in both), a difference of 1.4 standard errors. The op-amp's white source alone, its flicker sources held at 0 V and so the same draws in every run, read 185.6, 188.0 and 186.5 uVrms at seed 2 when it stepped at 283, 290.5 and 292 ns, where the staggered sources had put it at 292 ns. These are scratch runs of noise.deck, not kept as a command.
- B and D take no source. Their switches open while both plates float, so their charge is held, not sampled. The X-Y junction is left out. Its sampled charge, about kT X/2 a phase, is under 2% of the power that A, F and G put into B.
- S, GBW and the 1/f corner fc come from the op-amp cut out of the same extracted netlist (every transistor whose gate is not a clock, and the capacitors among their inner nets and the op-amp's pins), through the opamp_ac bench at the same corner. beta is the design record's 0.35. Couplings from the op-amp's nets to the rest of the block are left out of that cut.

### Op-amp source

The op-amp's white noise reaches the samples through a loop whose configuration changes at each advanced-phase edge, and the output samples it at several instants, so no one-pole formula sizes it. `make opamp_sources` runs the op-amp part alone (the op-amp's sources, no kT/C) on the extracted biquad at tt, ss_cold and ff_hot, seeds 1 and 2, 512 samples, with three white sources in turn, into doc/noise_opamp_sources.csv (levsab/analysis/noise_opamp.py):

- held: a draw each phase of rms sqrt(S^2 (pi/2) beta GBW), beta 0.35, what a one-pole loop at beta GBW would sample;
- sized: the bench's source, a draw each phase of rms sqrt(S^2 (pi/2) B), B 14 MHz;
- continuous: a fresh draw every 0.5 ns of rms S / sqrt(2 x 0.5 ns), which carries the density S itself, within 1% up to 100 MHz, and assumes nothing of the loop. It is the reference.

The flicker sections are the same in every run. From the table at the tree of this note (six workers beside the seven of `make noise`, 18 runs, 20 minutes), the mean of the two seeds:

| corner | S | GBW | held | sized | continuous | continuous over S | held over continuous | sized over continuous |
|---|---|---|---|---|---|---|---|---|
| tt | 13.35 nV/rtHz | 24.38 MHz | 185.1 uVrms | 236.7 uVrms | 226.7 uVrms | 16.98 | 0.816 | 1.044 |
| ss_cold | 11.00 nV/rtHz | 35.21 MHz | 177.1 uVrms | 188.7 uVrms | 193.3 uVrms | 17.57 | 0.916 | 0.976 |
| ff_hot | 15.22 nV/rtHz | 21.66 MHz | 198.9 uVrms | 270.1 uVrms | 276.4 uVrms | 18.16 | 0.720 | 0.977 |

The continuous source's part goes as S alone, within 3.4% of its mean over S, while the held source's goes as S sqrt(GBW). The held sizing therefore reads low wherever GBW is low, 0.72 times at ff_hot. B is fitted as the geometric mean over the corners of beta GBW (C/H)^2, with C and H the continuous and held parts (noise_opamp.bandwidth_fit), which the table gives as 14.01 MHz. The bench's source then reads 0.976 to 1.044 times the continuous one. tests/test_noise_opamp.py holds it within 15% at each corner and B within 5% of the table's fit, with a case a factor of 1.5 low that fails. The continuous run takes about 30 times as long as a held one, 931 to 1,017 s against 26 to 34 s in that table, so the bench keeps the held draw. At ff_hot, seed 1, the continuous run at reltol 1e-4 read 277.1 uVrms against 279.8 at 1e-3, a scratch run of the table's deck not kept as a command. At the tree of commit 90e1a1d the table carried a draw every 5 ns as well, which read 185.0 and 204.9 uVrms at tt and ff_hot, as the held source did, so the part that the held sizing leaves out lies mostly above 50 MHz. The path by which it reaches the samples was not traced.

The deck starts from the sweep's reset and records Vout at the end of e in every period after a lead of 64 periods. The start-up transient of the block is down to about 10 uV by then. The one-sided power of the record, mean removed, is summed over the bins from 1 kHz to 1 MHz. The bins are fs/N apart, 977 Hz for N = 2,048 and 3.9 kHz for N = 512.

## Runs

In signoff's runs the bench runs the kT/C sources alone and the op-amp's sources alone at tt. It prints each part and their sum as powers (vn_uvrms), with the design record's kT/C sum and sqrt(S pi GBW / (2 beta)) beside them. At the other six corners it runs every source at once.

`make noise` runs the parts apart at tt, ss_cold and ff_hot, the design record's kT/C corners, and every source at once at the other four, into doc/noise_corners.csv. At tt it also runs every source beside the two parts, because the parts are independent and must add as powers. The command fails, after writing the table, when that run (vn_all_uvrms) is outside 0.90 to 1.10 times the parts' sum.

CI runs 512 samples at each corner (`--samples 512` in signoff/biquad.toml). `make noise` runs 2,048 samples, as the architecture's bench table asks. The longer record resolves the band down to 1 kHz and scatters less. At ss_cold the four quarters of the 2,048-sample kT/C record of the table before this repair read 99.2 to 118.1 uVrms, against 106.0 uVrms for the whole.

## Run folders

The kit's corner files (corners/tt.spice, ss.spice, ff.spice, fs.spice and sf.spice of libs.tech/combined) include `all.spice` by a relative path. ngspice looks for a relative include in the run folder and beside the deck's own included files before it looks beside the kit file. In a scratch deck here, a subcircuit defined both in the deck and in a file named all.spice was taken from that file, with "Warning: redefinition of .subckt, ignored", whether the file lay in the run folder or beside the header.

Until commit f585049 the bench wrote its every-source copy as all.spice beside the header. At tt in `make noise`, which ran all three copies there, the kT/C and op-amp runs therefore took the biquad from all.spice and simulated every source, which is why the table's tt row was void. In signoff's runs at the corners that run every source at once, the include took the same netlist twice, so those figures stand, but the kit's corners/all.spice was left out. The copies are now ktc_sources.spice, opamp_sources.spice and all_sources.spice. `spice.run`, which every bench uses, refuses a deck when a file in its run folder, or beside a project file that the deck includes, has the name of a relative include of the kit files that the deck reads, and it fails a run whose log carries a redefinition warning (tests/test_spice.py). The bench also fails when two of its runs give the same record sample for sample, and the design record refuses a table whose two parts read the same or whose every-source run at tt is outside the check.

## Simulator settings

The sweep and the noise bench share `.options method=gear reltol=1e-3` with a largest step of 20 ns (sweep.OPTIONS, sweep.MAX_STEP_NS). The kT/C run at tt with 512 samples and seed 1 was made with noise.deck on the extracted biquad of the signoff run at commit d1ac1f3, under each setting below edited into the deck, and compared sample by sample with reltol 1e-4 and 5 ns. These runs and the sweep runs below are scratch runs, not kept as a command. Each had a core to itself, except the run at reltol 2e-3, which shared one.

| setting | kT/C part | difference from reltol 1e-4, 5 ns, rms | time |
|---|---|---|---|
| reltol 1e-4, 5 ns | 124.20 uV | | 300 s |
| reltol 1e-3, 50 ns | 123.81 uV | 12.5 uV | 135 s |
| reltol 1e-3, 20 ns | 124.26 uV | 13.7 uV | 149 s |
| reltol 2e-3, 50 ns | 145.46 uV | 50.2 uV | shared core |

At reltol 2e-3 the solver's own error adds 17% to the noise. The sweep deck of that run at tt read f0 79.8345 kHz and Q 0.69997 at reltol 3e-5 with 2 ns steps. Reltol 1e-4 with 5 ns read 79.8255 kHz and 0.69996 in 145 s, and reltol 1e-3 with 20 ns read 79.8195 kHz and 0.69989 in 67 s. With 50 ns steps the same reltol read 79.8951 kHz and 0.70102, so the largest step stays at 20 ns.

## Checks of the method

Each check holds within 10% in pytest. The figures of the two ideal-switch rows are from noise_ideal.measure_integrator and noise_ideal.measure_biquad, the functions that tests/test_noise_ideal.py runs, at commit f585049 with every source stepping at one instant. With the staggered steps the biquad read 131.2 uV, 4.386e-14 and 9.479e-14 V2/Hz, and the integrator, whose one source has nothing to be staggered against, read the same.

| check | run | figure | against |
|---|---|---|---|
| a switch held on with its MiM unit (nfet_01v8_lvt, W/L 2/0.35, gate at 1.5 V, vcm 0.5 V) | `python3 -m levsab.analysis.noise_switch --corner tt` | .noise 134.9 uV, transient with a 4kT Ron source 139.7 uV (Ron 1,814 ohm from gds) | kT/C 143.9 uV: 0.937 and 0.971 |
| the same at ss_cold | `--corner ss_cold` | 110.9 and 115.5 uV (Ron 1,672 ohm, C 227.3 fF) | 119.0 uV: 0.932 and 0.970 |
| the same at ff_hot | `--corner ff_hot` | 158.1 and 163.2 uV (Ron 1,888 ohm, C 174.6 fF) | 168.3 uV: 0.939 and 0.970 |
| an ideal-switch integrator, 200 fF into 1 pF, its own source only, 8,192 periods | tests/test_noise_ideal.py | charge variance a period 1.620e-33 C2, upper and lower half of the band 2.7% apart | 2kTC 1.658e-33 C2: -2.3% |
| the ideal-switch biquad (tests/cases/biquad_ideal.spice), kT/C sources only, 14 seeds of 4,096 samples | tests/test_noise_ideal.py | 130.8 uV integrated, 4.376e-14 V2/Hz at 10 kHz, 9.421e-14 V2/Hz at 80 kHz | the design record's z-domain sum: 126.7 uV (+3.2%), 4.362e-14 (+0.3%), 9.103e-14 (+3.5%) |

The switch figures are from runs of the command on the tree of this note, each on one core in about 6 s. .noise reads 6 to 7% under kT/C at every corner. Its density at low frequency is 5.25 nV/rtHz against sqrt(4kT/gds) = 5.48 nV/rtHz, so the kit's channel noise model at Vds = 0 gives less than 4kT gds. The transient reads 3% under kT/C because 1/gds leaves out the device's series diffusion resistance and about 3 fF of its own capacitance on the node. The .ac pole at tt, 418.7 MHz against 438.6 MHz from Ron C, predicts 0.977.

The ideal biquad reads above the hand sum because a PCT whose two halves each carry a source moves 2kTC (2 - cos wT) a period, not a white 2kTC. Counting the switches' own kT/C at each opening gives the same expression, so the sources are right and the hand sum is low by about 3%. A scratch deck of an ideal PCT into an integrator, not kept, read 3.95 and 4.01 kTC a period for two seeds against 4 kTC on average. With the PCT term in the hand sum, the ideal biquad should read +2.8% integrated, +1.2% at 80 kHz and +0.1% at 10 kHz, in line with the measured +3.2%, +3.5 +-3.0% and +0.3 +-4.8% (the scatter of the bins' mean over the 14 seeds).

## Results

With 2,048 samples, from `make noise` at commit 6b6df7d, before vin's channel track moved (doc/noise_corners.csv), the parts apart at tt, ss_cold and ff_hot and every source at once elsewhere. The longest worker, the three runs at tt, took 198 s on one of two workers, beside the clock drive table. The hand figures are the design record's kT/C sum and sqrt(S pi GBW / (2 beta)) with the op-amp's figures of the same run. The figures of signoff's run, 512 samples, are in the datasheet.

| corner | noise | kT/C part | hand kT/C | op-amp part | hand op-amp | every source at once | dynamic range at 0.8 Vpp | at 0.4 Vpp |
|---|---|---|---|---|---|---|---|---|
| tt | 260.3 uVrms | 130.3 uVrms | 126.7 uVrms | 225.3 uVrms | 139.6 uVrms | 257.9 uVrms | 60.72 dB | 54.70 dB |
| tt_cold | 213.2 uVrms | | | | | | 62.46 dB | 56.44 dB |
| tt_hot | 290.3 uVrms | | | | | | 59.77 dB | 53.75 dB |
| ss_cold | 213.2 uVrms | 108.0 uVrms | 104.8 uVrms | 183.8 uVrms | 138.3 uVrms | | 62.45 dB | 56.43 dB |
| ss_hot | 284.0 uVrms | | | | | | 59.96 dB | 53.94 dB |
| ff_cold | 218.2 uVrms | | | | | | 62.25 dB | 56.23 dB |
| ff_hot | 303.5 uVrms | 151.7 uVrms | 148.1 uVrms | 262.9 uVrms | 150.1 uVrms | | 59.39 dB | 53.37 dB |

Every source at once reads 0.991 times the parts added as powers at tt, inside the check's 0.90 to 1.10. The kT/C part reads +2.4 to +3.1% against the hand sum, which itself reads about 3% low (see the checks above). The op-amp part reads 1.33 to 1.75 times sqrt(S pi GBW / (2 beta)), the one-pole figure that the held sizing assumed (Op-amp source above). The noise row holds everywhere, the worst 303.5 uVrms at ff_hot, under half the 600 uVrms allowed. The dynamic-range row takes its full scale from the thd bench, 0.8 Vpp (doc/thd.md), where 60 dB allows 283 uVrms. It holds at tt and the cold corners, 60.7 to 62.5 dB, and misses at the hot ones: 59.77 dB at tt_hot, 59.96 dB at ss_hot and 59.39 dB at ff_hot, where the op-amp part alone is 262.9 uVrms. The op-amp's white density is 15.2 nV/rtHz at the hot corners against the budget's 10 (levsab:opamp in signoff/pending), and the op-amp part goes as that density. At 0.4 Vpp the figure is 53.4 to 56.4 dB.
