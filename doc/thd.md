# Distortion and full scale of the biquad

The THD row (at most -60 dB at 0.4 Vpp output) and the full scale of the dynamic-range row are measured by the thd bench, `python3 -m levsab.analysis.thd`, a command bench on the extracted biquad at tt, ss_cold and ff_hot.

## Bench

The bench runs the sweep's deck with one tone at 80 kHz (25 clock periods a cycle, design review R15). The tone starts at a period boundary after the sweep's 8 periods of lead and runs for 7 cycles. The first 3 cycles settle the pole pair, whose time constant is about 5.6 periods, and the last 4 cycles, 100 periods, are the record. Vout is read at the end of e in each period, as the next stage samples it.

- The input amplitude is the level asked over |T| of (7a) at 80 kHz, from the netlist's capacitors at the corner's MiM value. A run whose output misses the level by more than 2% is run once more with the input scaled by the miss, and a second miss fails. The model's gain reads about 1% over the extracted block's. Every run of the full-scale table needed one run, except at 1.0 Vpp at ff_hot, where the first run missed.
- The record holds exactly 4 cycles, so the tone falls in bin 4 of a 100-point DFT and harmonic k in bin 4k. THD is the power of harmonics 2 to 7 over the fundamental's.
- Every other bin except DC is the residual. A record whose residual is over -70 dBc fails, because the tone is then not settled or not coherent with the record. The table's runs read -81 to -110 dBc, about 13 uV at 0.4 Vpp, which is of the order of the solver's own error at reltol 1e-3.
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

From `make fullscale` on the extracted block of the tree of this note, about 5 minutes on two cores. THD in dB:

| corner | 0.4 Vpp | 0.5 Vpp | 0.6 Vpp | 0.7 Vpp | 0.8 Vpp | 0.9 Vpp | 1.0 Vpp |
|---|---|---|---|---|---|---|---|
| tt | -81.9 | -81.0 | -89.6 | -81.7 | -76.1 | -69.8 | -41.8 |
| ss_cold | -77.1 | -75.4 | -69.0 | -68.7 | -70.5 | -72.8 | -44.5 |
| ff_hot | -75.5 | -75.8 | -75.6 | -78.9 | -74.6 | -58.0 | -35.7 |

The full scale is 0.8 Vpp, the output from 0.1 to 0.9 V, set by ff_hot, which reads -58.0 dB at 0.9 Vpp, with ideal clock sources, an ideal source at vin, no load on vout and an ideal vcm, as the bench runs. The next section gives the figures with buffered clock phases, a source resistance at vin and a load on vout. The worst step up to the full scale is -68.7 dB at ss_cold and 0.7 Vpp. At 0.9 Vpp ff_hot's harmonics up to the seventh are all within 13 dB of each other, and at 1.0 Vpp the output swings to 0 V, the lower rail, and THD rises past -45 dB at every corner. The design declares the full scale once (synthesis.FULL_SCALE_VPP), and the design record fails to build when it is not the table's. The op-amp's gain rows hold only from 0.3 to 0.7 V (opamp_gain_low and opamp_gain_high), so 0.8 Vpp rests on this table and not on those rows.

## Clock drive, source and load

`make thd_drive` runs the bench as a chip drives and loads the block. Each of the eight clock nets comes from one sky130_fd_sc_hd__buf_4, then one buf_16, of the kit, each on its own 1.5 V supply, whose input is the bench's ideal source of that net. vin comes through 5 kohm, vout carries 1 pF and vcm stays ideal. The levels run from 0.4 to 0.9 Vpp, where ff_hot already fails with ideal sources, at tt, ss_cold and ff_hot, with the solver's steps held to 0.25 ns (levsab/analysis/thd_drive.py, doc/thd_drive.csv, 85 minutes on eight cores). THD in dB at the tree of this note:

| drive, corner | 0.4 Vpp | 0.5 Vpp | 0.6 Vpp | 0.7 Vpp | 0.8 Vpp | 0.9 Vpp |
|---|---|---|---|---|---|---|
| buf_4, tt | -64.8 | -63.7 | -63.4 | -63.2 | -62.0 | -56.4 |
| buf_4, ss_cold | -63.5 | -60.4 | -58.9 | -59.1 | -58.9 | -56.8 |
| buf_4, ff_hot | -73.3 | -71.8 | -69.7 | -66.2 | -63.7 | -52.6 |
| buf_16, tt | -64.6 | -63.7 | -62.6 | -61.6 | -61.5 | -56.1 |
| buf_16, ss_cold | -64.4 | -62.1 | -61.1 | -62.4 | -62.2 | -59.0 |
| buf_16, ff_hot | -71.1 | -69.3 | -66.9 | -65.9 | -63.8 | -53.0 |

The THD row holds at 0.4 Vpp with either buffer, the worst -63.5 dB (buf_4 at ss_cold) and -64.4 dB (buf_16 at ss_cold). With buf_16 the full scale stays 0.8 Vpp, the worst step under it -61.1 dB at ss_cold and 0.6 Vpp. With buf_4 it falls to 0.5 Vpp, because ss_cold reads -58.9 dB at 0.6 Vpp and again at 0.8 Vpp, so the declared 0.8 Vpp holds in use only with phases driven as hard as buf_16 drives them. tests/test_thd_drive.py holds both rows to the table, and the full scale with buf_4 is a listed miss in signoff/pending. The dynamic range at that 0.5 Vpp is 4.1 dB under its figure at 0.8 Vpp (noise note, Results). An earlier trace of the buffered loss to the advanced phase ea (design review R34) ran with steps of up to 20 ns, which read THD up to 3 dB better with buffered phases, and is not repeated here.

The buffered edges of about 60 ps need the short steps. Scratch runs of the same deck on the extracted block before PCT G's switches were widened, at ss_cold and 0.8 Vpp with buf_4 and this load, read -59.38 dB with steps of up to 20 ns, -58.52 dB with 0.25 ns, -58.50 dB with 0.25 ns at reltol 1e-4, and -59.16 dB with 0.1 ns, so a figure of the table carries about half a dB of the solver's own spread. At 0.4 Vpp and ss_cold with buf_16, steps of up to 20 ns read -61.0 dB with 3 pF on vout and -60.4 dB with 10 kohm at vin, against -63.9 dB for both with 0.25 ns. With ideal clocks the long steps agree (-60.48 dB against -60.39 dB at reltol 1e-4 and 0.25 ns, 0.8 Vpp and 1 pF at ss_cold), so the thd bench and the full-scale table keep theirs.

With ideal clocks the load cost the most through PCT G, which samples vin while it moves. Scratch runs with ideal clocks at ss_cold and 0.8 Vpp read -63.5 dB unloaded and -60.5 dB with 1 pF on vout before PCT G's input switch and join were widened, and -70.5 and -69.7 dB after (PCT note, Switches). More current in the op-amp's second stage moved the loaded figure by 0.3 dB for a third more and 1.7 dB for twice as much, and every switch of the block ideal read -77.4 dB. With buf_4 phases and the load the widening moved the same step only from -58.5 to -58.9 dB, so the loss that sets buf_4's full scale comes with the buffered edges, and its cause is not traced.

## Results

From `signoff run signoff/biquad.toml` in `make test` at commit 6b6df7d (build/signoff/biquad/spec/values.csv), which runs the bench on the reduced netlist, where the full-scale table runs the extracted one.

| corner | THD at 0.4 Vpp | THD at 0.8 Vpp |
|---|---|---|
| tt | -77.6 dB | -76.1 dB |
| ss_cold | -76.9 dB | -70.6 dB |
| ff_hot | -75.2 dB | -74.6 dB |

The THD row holds at the three corners with 15.2 dB of margin or more, and the goal on the full scale holds with 10.6 dB at ss_cold. At 0.8 Vpp the figures agree with the table's within 0.1 dB. At 0.4 Vpp they differ by up to 4.4 dB (tt), where the distortion at -77 to -82 dB is a few times the record's residual. The dynamic-range row, the noise bench's figure at this full scale, misses at the hot corners by up to 0.6 dB (noise note, Results), and rests on the bench's ideal sources. With buf_4 phases, 5 kohm at vin and 1 pF on vout the full scale in use is 0.5 Vpp (Clock drive, source and load above).
