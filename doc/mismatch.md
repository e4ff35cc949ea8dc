# Mismatch of the biquad

The f0_mismatch and q_mismatch rows hold the pole frequency and Q of the extracted biquad over 40 mismatch samples at tt, every sample within the binding limits (78.4 to 81.6 kHz, 0.67175 to 0.74246). signoff runs the mismatch bench once for each seed from 1 to 40 with the kit's mismatch switched on (MC_MM_SWITCH = 1 and `.option seed` in the header it writes).

## What varies

The kit's combined models carry mismatch for every device of the block, so the bench adds none of its own.

| device | in the extracted biquad | the kit's mismatch term |
|---|---|---|
| sky130_fd_pr__cap_mim_m3_1 | 136 units of 9.85 um and 4 compensation plates of 19.25 um | capacitance times 1 + sw_mm_cmim N(0,1) / sqrt(area), sw_mm_cmim = 4.7e-3 um, with the drawn side grown by sw_cap_mim_dw (0.15 um) |
| nfet_01v8_lvt, pfet_01v8_lvt | the op-amp, its bias and the switches, one instance a finger | threshold shift of sw_mm_vth0 N(0,1) / sqrt(W L) |

Each instance draws its own numbers. A unit of the array has a sigma of 4.7e-3 / 10 um = 0.047%. tests/test_mim_mismatch.py runs three units under our copy of signoff's sample header and shows that one seed gives the same three capacitances twice, that a second seed gives others, and that the three differ within a run.

## Bench

`python3 -m levsab.analysis.mismatch` is a command bench. It plays the sweep's short stimulus (four tones of 40, 25, 16 and 12 periods a cycle, one cycle each, 102 periods), which `make stimulus` holds within 0.05% on f0 and 0.2% on Q of the long sweep at tt, ss_cold and ff_hot. The architecture's bench table names three tones. The three-tone stimulus of 62 periods missed the f0 bound at ff_hot (+0.063%, doc/sweep_stimulus.csv), and the crossings run this bench at the far corners, so the bench keeps the sweep's four.

The fit is the sweep's difference equation, with one change. It starts at the first tone (period 8) instead of period 3. The bench's reset holds e and o high together, which shorts the summing node and Vout to vcm while the op-amp runs open loop, so the loop comes out of the reset holding about 70 times the op-amp's offset. With the fit from period 3, sample 4 of the first 6-sample run (offset -4.3 mV) started at 0.246 V and dipped to 0.0988 V in period 4, outside the fit's range of 0.1 to 0.9 V, and the run failed. By period 8 it was back at 0.26 V. The start-up bench (design review R23, R27) is where the block's own start-up is judged.

Beside f0 and Q the bench prints, for every sample:

| figure | row | what |
|---|---|---|
| offset_mv | mismatch_offset (stretch) | summing node against vcm at the end of e, mean over the fit's periods: the op-amp's input offset plus the mean of Vout - vcm over its gain (a few uV) |
| vout_dc_mv | mismatch_vout_dc (stretch) | DC level of Vout against vcm from the fit's offset term |
| idd_ua | none | supply current, which the crossings judge against the supply_current row |

## Results in CI

From `signoff run signoff/biquad.toml` at commit bc90801 (build/signoff/biquad/spec/values.csv), SIGNOFF PASS.

| row | mean | sigma | worst sample | least, greatest |
|---|---|---|---|---|
| f0_mismatch | 79.866 kHz | 36.8 Hz (0.046%) | 79.791 kHz (seed 4) | 79.791, 79.964 kHz |
| q_mismatch | 0.70031 | 0.00065 (0.093%) | 0.69917 (seed 4) | 0.69917, 0.70168 |
| mismatch_offset | -2.36 mV | 1.00 mV | -4.62 mV (seed 40) | -4.62, -0.49 mV |
| mismatch_vout_dc | 3.75 mV | 1.10 mV | 0.78 mV (seed 4) | 0.78, 5.95 mV |

The nearest sample lies 1.4 kHz from the f0 limit and 0.027 from the Q limit, about 38 and 42 sigma away.

## Spread against the hand figures

The first-order figure takes the sensitivities of f0 and Q of (7a) to each capacitor group (mismatch.sensitivities, +-0.50 for A and D, -0.42 and +0.42 for B, -0.08 and -0.92 for F, 0.25 for each half of C, none for G) and lets a group of n units move by 0.047% / sqrt(n). It gives 0.0172% on f0 and 0.0302% on Q. The sensitivities sum to zero, as they must for a ratio.

The 40 samples of signoff spread 2.7 times as wide on f0 and 3.1 times on Q. Scratch runs of mismatch.measure on the extracted biquad of bc90801, 40 seeds each on one core a run, not kept as a command, split the spread:

| run | f0 sigma | Q sigma |
|---|---|---|
| every mismatch (signoff's 40 samples) | 0.046% | 0.093% |
| transistors alone (MiM units replaced by their nominal 200 fF), reltol 1e-3 | 0.048% | 0.085% |
| transistors alone, reltol 1e-4 | 0.037% | 0.078% |
| MiM units alone (MC_MM_SWITCH = 0, each unit drawn from the seed with the kit's sigma) | 0.0179% | 0.0326% |
| hand figure of the MiM units | 0.0172% | 0.0302% |

With the MiM units alone the spread lies within 4% on f0 and 8% on Q of the hand figure. The transistors' share is mostly the solver's own. Sample by sample, the transistor runs at reltol 1e-3 and 1e-4 give offsets and supply currents that correlate 1.000, but f0 that correlate only 0.48, with 35 Hz rms between them. We read this as the solver's error. With the transistors matched, every sample takes nearly the same time steps and the error is common to all of them. Once the transistors move, the steps move too, and the error of reltol 1e-3 (79.8195 kHz against 79.8345 kHz at reltol 3e-5, doc/noise.md) scatters from sample to sample. The bench keeps the sweep's settings, because that scatter is some 40 times smaller than the distance to the limits.

`make mc` keeps the check of the method as a command. It runs 40 draws of the MiM units alone and fails when their sigma of f0 or Q lies outside 1/1.5 to 1.5 times the hand figure.

## Offset

The op-amp alone in unity feedback (the main copy of the opamp_ac deck, whose output at DC sits at vcm plus the input offset) over 40 seeds at tt read a sigma of 1.00 mV about a mean of -1.47 mV, with -1.51 mV at no mismatch. In the biquad the offset read 1.00 mV about -2.36 mV. The spread agrees. The 0.9 mV between the means belongs to the summing node in the loop, which this note does not split further. The same scratch run read the op-amp's gain-bandwidth at 24.1 MHz with a sigma of 1.1 MHz and its supply current with 2.8 uA, both from the bias mirrors. `make mc` compares the offset's sigma with the op-amp alone at 300 seeds and fails outside 1/1.5 to 1.5.

## Larger run

`make mc` runs the bench at 300 samples through `signoff sim` and writes doc/mismatch_mc.md, which names its commit and command.

Its run on the tree of commit 76f7380, with only this note and the comment line of doc/crossings.csv changed (so the report says 76f7380-dirty), took 20 minutes on eight cores. Every one of the 300 samples met both rows.

| row | mean | sigma | worst sample |
|---|---|---|---|
| f0_mismatch | 79.870 kHz | 44.0 Hz (0.055%) | 79.663 kHz (seed 43), 29 sigma from 78.4 kHz |
| q_mismatch | 0.70038 | 0.00072 (0.103%) | 0.69704 (seed 43), 35 sigma from 0.67175 |
| mismatch_offset | -2.27 mV | 1.00 mV | 0.31 mV (seed 62), -4.86 mV at the other end |
| mismatch_vout_dc | 3.83 mV | 1.12 mV | 0.78 mV (seed 4), 6.86 mV at the other end |

Its 40 draws of the MiM units alone read 1.01 times the hand figure on f0 and 1.14 times on Q. They replace every MiM instance, the compensation plates too, by its drawn value, where the scratch run above replaced the array's units only. The op-amp alone at 300 seeds spread by 1.15 mV, against 1.00 mV in the biquad (0.87). At 40 seeds both read 1.00 mV. The difference at 300 is about two standard errors, and this note does not explain it.

## Reduced netlist

Every other bench simulates a reduced copy of the extracted netlist, with the exactly parallel fingers of each transistor merged into one instance with m = N (doc/biquad.md, Bench netlists). The mismatch bench keeps every finger, because each finger draws its own threshold and oxide numbers. A merged instance can carry the same spread only through the kit's mult parameter: every mismatch term of the kit's transistor models is divided by sqrt(l w mult), so an instance with mult = N draws as one device of N times the finger's area, which to first order spreads the summed current of N independent fingers by the same amount. `make mc` runs the bench on that copy (`python3 -m levsab.analysis.mismatch --reduced`, m and mult both N) at the same 300 seeds beside signoff's unreduced run, and doc/mismatch_mc.md compares the two.

Its run on the tree of commit 0fbeb65, with uncommitted changes to `make cost`, the design record, the README and the notes that neither bench runs (so the report says 0fbeb65-dirty), on five workers:

| figure | sigma, every finger | sigma, reduced | ratio |
|---|---|---|---|
| f0 | 0.0551% | 0.0608% | 1.105 |
| Q | 0.1033% | 0.1152% | 1.115 |
| offset | 1.001 mV | 1.072 mV | 1.071 |

The f0 and Q ratios lie outside the bound of 1/1.1 to 1.1 that mc.py sets for a move (REDUCED_BOUND), so signoff's 40 samples stay on the netlist with every finger, and signoff/biquad.toml runs the bench as before. The merged instance draws from ngspice's random stream in another order than its fingers, so the two runs are different realizations, not paired samples. The relative standard error of a sigma from 300 samples is about 4.1%, and that of the ratio of two independent ones about 5.8%, so the f0 and Q ratios lie about two standard errors above one. The three ratios are not independent either: the transistors' draws set the offset and, through the scatter of the solver's error described under Spread against the hand figures, most of the f0 and Q spread, so the three move together. This run does not tell a real difference of about 10% from chance; a larger run of both would, and was not made.

## Crossings

`make crossings` runs the bench without mismatch, with the op-amp's opamp_ac and the PCT cell's bench, at six crossings: ss at -40 C with low passives, ff at 85 C with high passives, and sf and fs at -40 C and 85 C with typical passives. It judges each figure by the row of signoff/biquad.toml that holds it, and writes doc/crossings.csv.

At commit 76f7380 every one of its 108 figures met its row. fs_hot is the tightest crossing for the op-amp and the biquad.

| figure | tightest crossing | value | row's limit |
|---|---|---|---|
| op-amp supply current | fs_hot | 109.5 uA | at most 110 uA |
| op-amp gain, out at 0.3 V | fs_hot | 60.86 dB | at least 60 dB |
| op-amp gain, out at vcm | fs_hot | 62.90 dB | at least 60 dB |
| op-amp phase margin | fs_cold | 65.6 deg | at least 60 deg |
| biquad f0, Q | fs_hot | 79.77 kHz, 0.6981 | 78.4 to 81.6 kHz, 0.67175 to 0.74246 |
| PCT charge error, extracted | ff_hot with high passives | 0.082% | -0.2 to 0.2% |

The op-amp's current row is held at the corners without mismatch. The bias mirrors' mismatch spreads the current by 2.8 uA (sigma) at tt, so at fs_hot (109.5 uA), or at ff_hot where the corner run reads 109.0 uA, roughly 35 to 45% of parts would pass 110 uA if the spread at tt holds there. No mismatch run was made at those corners.
