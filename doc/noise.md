# Noise of the biquad

The noise row (at most 600 uVrms from 1 kHz to 1 MHz at the e-phase output) is measured by a transient of the extracted biquad with zero input, into which the bench puts the kT/C noise of the switched capacitors and the op-amp's input noise as held Gaussian sources. The transistors themselves are noiseless in a transient, so every source is sized from the operating point, from .noise and from the capacitors of the netlist.

## Sources

`python3 -m levsab.analysis.noise` is a command bench. It reads $SIGNOFF_NETLIST, writes copies with the sources inside the biquad's subcircuit, and fails before the first run when a net it needs is missing or when a capacitor of a branch sits in a subcircuit where the source cannot reach it.

| source | where | rms of each draw |
|---|---|---|
| kT/C of A, F, Ca, Cb, Ga and Gb | in series with every capacitor between the branch's two nets, MiM and wiring alike | sqrt(kT/C) with C the branch's whole capacitance at the corner's MiM value |
| op-amp white noise | in series with the gates of the non-inverting pair (vcm) | sqrt(S (pi/2) beta GBW) |
| op-amp 1/f noise | four held sources through RC sections with poles at 100 Hz, 1 kHz, 10 kHz and 100 kHz, added in series with the white one | set so that the sections sum to S fc / f |

- Every source is a trrandom source, which repeats under signoff's fixed seed. trnoise does not.
- Each source takes a fresh draw every phase (250 ns). With one draw a period, a capacitor that samples and dumps on the same draw cancels its own noise (design review R1).
- Every source steps inside the dead zone after a phase falls, 1.5 ns after the one before, from 2 ns after the falling edge ends to 2 ns before the next phase rises. Eleven sources fill the 19 ns.
- B and D take no source. Their switches open while both plates float, so their charge is held, not sampled. The X-Y junction is left out. Its sampled charge, about kT X/2 a phase, is under 2% of the power that A, F and G put into B.
- S, GBW and the 1/f corner fc come from the op-amp cut out of the same extracted netlist (every transistor whose gate is not a clock, and the capacitors among their inner nets and the op-amp's pins), through the opamp_ac bench at the same corner. beta is the design record's 0.35. Couplings from the op-amp's nets to the rest of the block are left out of that cut.

The deck starts from the sweep's reset and records Vout at the end of e in every period after a lead of 64 periods. The start-up transient of the block is down to about 10 uV by then. The one-sided power of the record, mean removed, is summed over the bins from 1 kHz to 1 MHz. The bins are fs/N apart, 977 Hz for N = 2,048 and 3.9 kHz for N = 512.

## Runs

At tt, ss_cold and ff_hot, the design record's kT/C corners, the bench runs the kT/C sources alone and the op-amp's sources alone. It prints each part and their sum as powers (vn_uvrms), with the design record's kT/C sum and sqrt(S pi GBW / (2 beta)) beside them. At the other four corners it runs every source at once. The parts are independent, and at tt a run of every source beside the two parts checks that they add as powers (vn_all_uvrms, in the corner table).

CI runs 512 samples at each corner (`--samples 512` in signoff/biquad.toml). `make noise` runs 2,048 samples, as the architecture's bench table asks, at the seven corners into doc/noise_corners.csv. The longer record resolves the band down to 1 kHz and scatters less. At ss_cold the four quarters of the 2,048-sample kT/C record read 99.2 to 118.1 uVrms, against 106.0 uVrms for the whole.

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

Each check holds within 10% in pytest.

| check | run | figure | against |
|---|---|---|---|
| a switch held on with its MiM unit (nfet_01v8_lvt, W/L 2/0.35, gate at 1.5 V, vcm 0.5 V) | `python3 -m levsab.analysis.noise_switch --corner tt` | .noise 134.9 uV, transient with a 4kT Ron source 139.7 uV (Ron 1,814 ohm from gds) | kT/C 143.9 uV: 0.937 and 0.971 |
| the same at ss_cold | `--corner ss_cold` | 110.9 and 115.5 uV (Ron 1,672 ohm, C 227.3 fF) | 119.0 uV: 0.932 and 0.970 |
| the same at ff_hot | `--corner ff_hot` | 158.1 and 163.2 uV (Ron 1,888 ohm, C 174.6 fF) | 168.3 uV: 0.939 and 0.970 |
| an ideal-switch integrator, 200 fF into 1 pF, its own source only, 8,192 periods | tests/test_noise_ideal.py | charge variance a period 1.620e-33 C2, upper and lower half of the band 2.7% apart | 2kTC 1.658e-33 C2: -2.3% |
| the ideal-switch biquad (tests/cases/biquad_ideal.spice), kT/C sources only, 14 seeds of 4,096 samples | tests/test_noise_ideal.py | 131.2 uV integrated, 4.386e-14 V2/Hz at 10 kHz, 9.479e-14 V2/Hz at 80 kHz | the design record's z-domain sum: 126.7 uV (+3.5%), 4.362e-14 (+0.6%), 9.103e-14 (+4.1%) |

The switch figures are from runs of the command on the tree of this note, each on one core in about 6 s. .noise reads 6 to 7% under kT/C at every corner. Its density at low frequency is 5.25 nV/rtHz against sqrt(4kT/gds) = 5.48 nV/rtHz, so the kit's channel noise model at Vds = 0 gives less than 4kT gds. The transient reads 3% under kT/C because 1/gds leaves out the device's series diffusion resistance and about 3 fF of its own capacitance on the node. The .ac pole at tt, 418.7 MHz against 438.6 MHz from Ron C, predicts 0.977.

The ideal biquad reads above the hand sum because a PCT whose two halves each carry a source moves 2kTC (2 - cos wT) a period, not a white 2kTC. Counting the switches' own kT/C at each opening gives the same expression, so the sources are right and the hand sum is low by about 3%. A scratch deck of an ideal PCT into an integrator, not kept, read 3.95 and 4.01 kTC a period for two seeds against 4 kTC on average. With the PCT term in the hand sum, the ideal biquad should read +2.8% integrated, +1.2% at 80 kHz and +0.1% at 10 kHz, in line with the measured +3.5 +-0.7%, +4.1 +-2.8% and +0.6 +-4.8%.

## Results

From `signoff run signoff/biquad.toml` at commit 593c78f, 512 samples at each corner (build/signoff/biquad/spec/values.csv and the bench's command.log). The hand figures are the design record's kT/C sum and sqrt(S pi GBW / (2 beta)) with the op-amp's figures of the same run.

| corner | noise | kT/C part | hand kT/C | op-amp part | hand op-amp | dynamic range |
|---|---|---|---|---|---|---|
| tt | 222.4 uVrms | 124.3 uVrms | 126.7 uVrms | 184.5 uVrms | 139.6 uVrms | 56.1 dB |
| tt_cold | 184.8 uVrms | | | | | |
| tt_hot | 220.8 uVrms | | | | | |
| ss_cold | 201.7 uVrms | 102.7 uVrms | 104.8 uVrms | 173.6 uVrms | 138.3 uVrms | 56.9 dB |
| ss_hot | 225.7 uVrms | | | | | |
| ff_cold | 177.3 uVrms | | | | | |
| ff_hot | 242.5 uVrms | 144.1 uVrms | 148.1 uVrms | 195.1 uVrms | 150.1 uVrms | 55.3 dB |

The noise row holds at every corner with 2.4 times margin or more. The kT/C part reads 2 to 3% under the hand sum, within the scatter of a 512-sample record. The op-amp part reads 26 to 32% over sqrt(S pi GBW / (2 beta)). That figure counts only the noise that the output samples directly, with beta at the budget's 0.35. The bench also carries the 1/f part (its corner is 11 to 17 kHz over the seven corners), and the op-amp's noise on the summing node moves charge through every capacitor on it, which the integrators keep. The dynamic-range stretch row (60 dB) is unmet at all three corners, by 3.1 to 4.7 dB, as design review R8 expected. The op-amp part alone is over the 141 uVrms that 60 dB allows.

With 2,048 samples, from `make noise` (doc/noise_corners.csv), both parts apart at every corner and every source at once beside them at tt. The table was made on the tree of the commit that adds it, before noise.same_records was written into the bench.

| corner | noise | kT/C part | hand kT/C | op-amp part | hand op-amp | every source at once | dynamic range |
|---|---|---|---|---|---|---|---|
| tt | void | 224.2 uVrms | 126.7 uVrms | 224.2 uVrms | 139.6 uVrms | 224.2 uVrms | void |
| tt_cold | 187.4 uVrms | 112.6 uVrms | 111.7 uVrms | 149.8 uVrms | 123.5 uVrms | | 57.56 dB |
| tt_hot | 233.8 uVrms | 139.7 uVrms | 138.4 uVrms | 187.5 uVrms | 153.8 uVrms | | 55.63 dB |
| ss_cold | 197.3 uVrms | 106 uVrms | 104.8 uVrms | 166.4 uVrms | 138.3 uVrms | | 57.11 dB |
| ss_hot | 237.6 uVrms | 131.5 uVrms | 129.8 uVrms | 197.8 uVrms | 164.3 uVrms | | 55.5 dB |
| ff_cold | 189.2 uVrms | 120.2 uVrms | 119.5 uVrms | 146.1 uVrms | 119.2 uVrms | | 57.47 dB |
| ff_hot | 239 uVrms | 148.9 uVrms | 148.1 uVrms | 187 uVrms | 150.1 uVrms | | 55.44 dB |

At the six other corners the kT/C part reads 0.5 to 1.3% over the hand sum, which itself reads about 3% low (see the checks above), and the op-amp part 20 to 25% over sqrt(S pi GBW / (2 beta)). The noise row holds everywhere, the worst 239.0 uVrms at ff_hot. The dynamic range is 55.4 to 57.6 dB. The check that the parts add as powers needs the tt row, so it stands unmade.

The tt row is void. In all three runs of `make noise` made so far, the kT/C sources alone, the op-amp's alone and all of them together gave the same record at tt sample for sample, 224.2 uVrms, so the sources had no effect there. The first run had no seed in its header, the second had `.option seed=1` last and the third had it before `.temp`, and the other six corners read within the scatter of signoff's own records in the last two. signoff's run at tt with the same sources reads 124.3 uVrms for the kT/C part, and so does a 512-sample copy of the make noise deck given signoff's header, whose seed line differs only by a trailing space. A copy with the make noise header read 208.5 uVrms, as that run's first quarter does. The cause was not found. The bench now fails a run whose parts give the same record (noise.same_records), and the design record marks such a row void. The tt figures stand from signoff's run above.
