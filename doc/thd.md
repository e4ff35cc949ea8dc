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

The full scale is 0.8 Vpp, the output from 0.1 to 0.9 V, set by ff_hot, which reads -57.8 dB at 0.9 Vpp, with ideal clock sources, an ideal source at vin, no load on vout and an ideal vcm, as the bench runs. With vin driven through a resistance, a load on vout and vcm behind a resistance, 0.8 Vpp fails -60 dB at ss_cold even with ideal clocks, and with the phases driven by standard-cell buffers the full scale is lower; both faults are filed apart. ss_cold is the worst at 0.8 Vpp, at -63.5 dB. The second harmonic dominates, except at ss_cold from 0.5 to 0.7 Vpp, where the third is as large. At 1.0 Vpp the output swings to 0 V, the lower rail, and THD rises past -45 dB at every corner. The design declares the full scale once (synthesis.FULL_SCALE_VPP), and the design record fails to build when it is not the table's. The op-amp's gain rows hold only from 0.3 to 0.7 V (opamp_gain_low and opamp_gain_high), so 0.8 Vpp rests on this table and not on those rows.

## Results

From `signoff run signoff/biquad.toml` at commit 1efa2bf (build/signoff/biquad/spec/values.csv). Each THD figure is the table's at the same level to the last digit, because the runs are the same.

| corner | THD at 0.4 Vpp | THD at 0.8 Vpp |
|---|---|---|
| tt | -77.7 dB | -73.8 dB |
| ss_cold | -71.8 dB | -63.5 dB |
| ff_hot | -74.4 dB | -76.3 dB |

The THD row holds at the three corners with 11.8 dB of margin or more, and the goal on the full scale holds with 3.5 dB at ss_cold. The output read 0.3955 to 0.3967 Vpp at 0.4 Vpp and 0.791 to 0.793 Vpp at 0.8 Vpp, each from one run. The dynamic-range row, the noise bench's figure at this full scale, misses at the hot corners by up to 0.6 dB (noise note, Results), and rests on the bench's ideal sources.
