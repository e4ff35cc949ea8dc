# Distortion and full scale of the biquad

The THD row (at most -60 dB at 0.4 Vpp output) and the full scale of the dynamic-range row are measured by the thd bench, `python3 -m levsab.analysis.thd`, a command bench on the extracted biquad at tt, ss_cold and ff_hot.

## Bench

The bench runs the sweep's deck with one tone at 80 kHz (25 clock periods a cycle, design review R15). The tone starts at a period boundary after the sweep's 8 periods of lead and runs for 7 cycles. The first 3 cycles settle the pole pair, whose time constant is about 5.6 periods, and the last 4 cycles, 100 periods, are the record. Vout is read at the end of e in each period, as the next stage samples it.

- The input amplitude is the level asked over |T| of (7a) at 80 kHz, from the netlist's capacitors at the corner's MiM value. A run whose output misses the level by more than 2% is run once more with the input scaled by the miss, and a second miss fails. The model's gain reads about 1% over the extracted block's. Every run of the full-scale table needed one run, except at 1.0 Vpp at ff_hot, where the first run missed.
- The record holds exactly 4 cycles, so the tone falls in bin 4 of a 100-point DFT and harmonic k in bin 4k. THD is the power of harmonics 2 to 7 over the fundamental's.
- Every other bin except DC is the residual. A record whose residual is over -70 dBc fails, because the tone is then not settled or not coherent with the record. The table's runs read -82 to -107 dBc, about 13 uV at 0.4 Vpp, which is of the order of the solver's own error at reltol 1e-3.
- The bench prints thd_db at 0.4 Vpp (the THD row) and thd_full_scale_db at the design's full scale (a goal holds it at -60 dB at the three corners), with the output's level, h2_db and h3_db at 0.4 Vpp, the residual and the model's gain.
- A missing port of the block fails before the first run, and a missing output sample fails after it.

The noise bench prints the dynamic range at the full scale (dr_db, the locked row) and at 0.4 Vpp (dr_0p4_db, a stretch row of our own), as the full-scale sine's rms over the integrated noise.

## Checks

Each runs in tests/test_thd.py on generated records.

| check | figure | against |
|---|---|---|
| a tone with a -50 dBc second and a -70 dBc third harmonic, random phases | THD within 0.1 dB | 10 log(1e-5 + 1e-7) = -49.96 dB |
| the same with the fundamental and the second harmonic swapped | about +50 dB | the swapped figure |
| an eighth harmonic alone | left out of THD and of the residual | |
| a tone of 4.1 cycles in the record | fails as not coherent | |
| a decaying transient at -30 dBc on the tone | fails as not settled | |
| a residual 0.5 dB under -70 dBc | passes | |

## Full scale

`make fullscale` runs the bench in 0.1 Vpp steps from 0.4 to 1.0 Vpp at the three corners into doc/thd_full_scale.csv. The full scale is the largest step that holds -60 dB at all three corners, with every step under it. The steps start at the THD row's level, because a full scale under 0.4 Vpp would fail the row. Below that level the solver's error also takes a larger share: at 0.1 Vpp a scratch run at tt read a residual of -69.3 dBc, over the bench's check.

From `make fullscale` on the bench of commit 1efa2bf, about 5 minutes on six cores. THD in dB:

| corner | 0.4 Vpp | 0.5 Vpp | 0.6 Vpp | 0.7 Vpp | 0.8 Vpp | 0.9 Vpp | 1.0 Vpp |
|---|---|---|---|---|---|---|---|
| tt | -77.7 | -77.4 | -76.0 | -74.1 | -73.8 | -67.1 | -41.9 |
| ss_cold | -71.8 | -70.1 | -65.8 | -64.0 | -63.5 | -62.8 | -44.3 |
| ff_hot | -74.4 | -77.2 | -78.8 | -80.6 | -76.3 | -57.8 | -35.9 |

The full scale is 0.8 Vpp, the output from 0.1 to 0.9 V, set by ff_hot, which reads -57.8 dB at 0.9 Vpp, with ideal clock sources, an ideal source at vin, no load on vout and an ideal vcm, as the bench runs. The next section gives the margins with buffered clock phases and with a load on vout. ss_cold is the worst at 0.8 Vpp, at -63.5 dB. The second harmonic dominates, except at ss_cold from 0.5 to 0.7 Vpp, where the third is as large. At 1.0 Vpp the output swings to 0 V, the lower rail, and THD rises past -45 dB at every corner. The design declares the full scale once (synthesis.FULL_SCALE_VPP), and the design record fails to build when it is not the table's. The op-amp's gain rows hold only from 0.3 to 0.7 V (opamp_gain_low and opamp_gain_high), so 0.8 Vpp rests on this table and not on those rows.

## Clock drive, source and load

`make thd_drive` runs the same steps at the same corners with each of the eight clock nets driven by one sky130_fd_sc_hd__buf_4, then one buf_16, of the kit, each on its own 1.5 V supply, whose input is the bench's ideal source of that net (levsab/analysis/thd_drive.py, doc/thd_drive.csv, seven workers, about 40 minutes). THD in dB at the tree of this note:

| drive, corner | 0.4 Vpp | 0.5 Vpp | 0.6 Vpp | 0.7 Vpp | 0.8 Vpp | 0.9 Vpp |
|---|---|---|---|---|---|---|
| buf_4, tt | -71.8 | -72.2 | -72.8 | -72.7 | -71.8 | -67.6 |
| buf_4, ss_cold | -70.2 | -65.4 | -62.1 | -62.3 | -63.2 | -63.7 |
| buf_4, ff_hot | -66.6 | -69.1 | -71.5 | -72.7 | -71.0 | -56.4 |
| buf_16, tt | -64.1 | -67.0 | -68.5 | -70.0 | -69.8 | -67.8 |
| buf_16, ss_cold | -65.2 | -65.0 | -62.2 | -61.9 | -62.6 | -63.2 |
| buf_16, ff_hot | -70.3 | -69.8 | -71.4 | -72.8 | -72.4 | -57.1 |

With either buffer the THD row holds at 0.4 Vpp, the worst -64.1 dB (buf_16 at tt) against -71.7 dB in the datasheet's run with ideal sources, and the full scale stays 0.8 Vpp, the worst step under it -61.9 dB (buf_16 at ss_cold, 0.7 Vpp). The margins shrink: 4.1 dB at 0.4 Vpp against 11.7 in the datasheet, and 1.9 dB at the full scale against 3.5. tests/test_thd_drive.py holds both rows to the table.

Scratch runs of the thd deck on the extracted biquad at ss_cold and 0.4 Vpp, reltol 1e-3, not kept as a command, traced the loss to the advanced phase ea. With buf_16 on ea and ea_b alone and ideal sources elsewhere the THD read -62.2 dB; on ea alone -62.3 dB, on ea_b alone -65.8 dB, on e and e_b -69.2 dB, on o and o_b -72.6 dB and on oa and oa_b -71.2 dB, against -71.7 dB with ideal sources everywhere. The ea net drives the summing-node switch of B and the join of PCT C, whose opening stores V2. Moving the join alone onto a buffered copy of ea read -66.5 dB, and buffering ea with the join on an ideal copy read -67.7 dB, so both switches take part. buf_16 drops ea in 62 ps (10 to 90%) and raises ea_b in 98 ps, 0.24 ns ahead of ea. Neither alone explains the loss from an ideal source: a fall of 0.06, 0.1 or 0.2 ns on ea read -69.2, -70.0 and -69.0 dB, and its rise delayed by 0.5 or 1 ns read -70.5 and -71.8 dB. Leaving the join's PMOS out read -64.3 dB with buf_16 everywhere and -72.5 dB with ideal sources, so the misalignment of the complement is not the cause either. A resistance in series with ea and with ea_b at the block's pins, which slows both edges inside the block whatever drives them, read -69.5, -70.8 and -74.7 dB for 5, 10 and 20 kohm with buf_16 everywhere, and with 20 kohm -72.9 dB with ideal sources, -81.7 dB at ff_hot and -64.0 dB at ss_cold and 0.8 Vpp. That resistance is not in the layout: the kit's poly resistor is not yet a primitive of this library.

With ideal sources at ss_cold and 0.8 Vpp, where the full scale has its least margin, a 1 pF load on vout reads -60.5 dB against -63.4 dB without it, and the same with vin through 5 kohm and vcm behind 100 ohm as well. vin through 5 kohm alone reads -63.4 dB and vcm behind 100 ohm alone -63.2 dB. These are scratch runs of the same deck with the load and resistances added.

## Results

From `signoff run signoff/biquad.toml` at commit 1efa2bf (build/signoff/biquad/spec/values.csv). Each THD figure is the table's at the same level to the last digit, because the runs are the same.

| corner | THD at 0.4 Vpp | THD at 0.8 Vpp |
|---|---|---|
| tt | -77.7 dB | -73.8 dB |
| ss_cold | -71.8 dB | -63.5 dB |
| ff_hot | -74.4 dB | -76.3 dB |

The THD row holds at the three corners with 11.8 dB of margin or more, and the goal on the full scale holds with 3.5 dB at ss_cold. The output read 0.3955 to 0.3967 Vpp at 0.4 Vpp and 0.791 to 0.793 Vpp at 0.8 Vpp, each from one run. The dynamic-range row, the noise bench's figure at this full scale, misses at the hot corners by up to 0.6 dB (noise note, Results), and rests on the bench's ideal sources.
