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

From `make fullscale` on the extracted block of the tree of this note, 21 minutes on one worker beside the clock drive table. THD in dB:

| corner | 0.4 Vpp | 0.5 Vpp | 0.6 Vpp | 0.7 Vpp | 0.8 Vpp | 0.9 Vpp | 1.0 Vpp |
|---|---|---|---|---|---|---|---|
| tt | -88.1 | -81.8 | -89.2 | -82.3 | -75.5 | -69.5 | -41.7 |
| ss_cold | -75.6 | -74.1 | -69.1 | -68.7 | -70.3 | -72.1 | -44.4 |
| ff_hot | -75.0 | -76.9 | -77.2 | -80.0 | -74.6 | -57.8 | -35.6 |

The full scale is 0.8 Vpp, the output from 0.1 to 0.9 V, set by ff_hot, which reads -57.8 dB at 0.9 Vpp, with ideal clock sources, an ideal source at vin, no load on vout and an ideal vcm, as the bench runs. The next section gives the figures with buffered clock phases, a source resistance at vin and a load on vout. The worst step up to the full scale is -68.7 dB at ss_cold and 0.7 Vpp. At 0.9 Vpp ff_hot's harmonics up to the seventh are all within 13 dB of each other, and at 1.0 Vpp the output swings to 0 V, the lower rail, and THD rises past -45 dB at every corner. The design declares the full scale once (synthesis.FULL_SCALE_VPP), and the design record fails to build when it is not the table's. The op-amp's gain rows hold only from 0.3 to 0.7 V (opamp_gain_low and opamp_gain_high), so 0.8 Vpp rests on this table and not on those rows.

## Clock drive, source and load

`make thd_drive` runs the bench as a chip drives and loads the block. Each of the eight clock nets comes from one sky130_fd_sc_hd__buf_4, then one buf_16, of the kit, each on its own 1.5 V supply, whose input is the bench's ideal source of that net. vin comes through 5 kohm, vout carries 1 pF and vcm stays ideal. The levels run from 0.4 to 0.9 Vpp, where ff_hot already fails with ideal sources, at tt, ss_cold and ff_hot, with the solver's steps held to 0.25 ns at the thd bench's reltol 1e-3 (levsab/analysis/thd_drive.py, doc/thd_drive.csv, 85 minutes on eight cores). THD in dB, from the table's run at commit 6b6df7d, before vin's channel track moved (below):

| drive, corner | 0.4 Vpp | 0.5 Vpp | 0.6 Vpp | 0.7 Vpp | 0.8 Vpp | 0.9 Vpp |
|---|---|---|---|---|---|---|
| buf_4, tt | -64.8 | -63.7 | -63.4 | -63.2 | -62.0 | -56.4 |
| buf_4, ss_cold | -63.5 | -60.4 | -58.9 | -59.1 | -58.9 | -56.8 |
| buf_4, ff_hot | -73.3 | -71.8 | -69.7 | -66.2 | -63.7 | -52.6 |
| buf_16, tt | -64.6 | -63.7 | -62.6 | -61.6 | -61.5 | -56.1 |
| buf_16, ss_cold | -64.4 | -62.1 | -61.1 | -62.4 | -62.2 | -59.0 |
| buf_16, ff_hot | -71.1 | -69.3 | -66.9 | -65.9 | -63.8 | -53.0 |

These figures claim more than holds. Reltol 1e-3 is not converged with buffered edges and reads ss_cold 2 to 3 dB better (Solver below), and the table runs no corner but tt, ss_cold and ff_hot. At reltol 1e-4 the same block failed the THD row itself with buf_4 at ff_cold, -59.1 dB at 0.4 Vpp, and with buf_16 read -58.7 dB at ss_cold and 0.6 Vpp, under the 0.8 Vpp full scale that the table gives buf_16 (scratch runs of the table's deck). No run at reltol 1e-4 was made of buf_4 at ss_cold and 0.5 Vpp, the step of the full scale that the table gives buf_4. The loss was traced to the channel's wiring and mended (The loss with buffered phases, below). On the block now, scratch runs with buf_4 phases at reltol 1e-4 and steps of at most 0.5 ns read -66.6 dB at ff_cold and 0.4 Vpp and -66.2 dB at ss_cold and 0.8 Vpp. The table has not been run again on this block at reltol 1e-4, with the THD row's level at all seven corners, so no full scale with buffered phases is held by a table now. tests/test_thd_drive.py holds both rows to the table as committed, and the full scale with buf_4 there is a listed miss in signoff/pending.

### Solver

The buffered edges, about 0.1 ns, need a tighter solver than the thd bench's reltol 1e-3. Scratch runs of the table's deck on the extracted block before vin's track moved (below), with buf_16 at ss_cold and 0.6 Vpp, read:

| reltol | steps of at most | THD | seconds of one run |
|---|---|---|---|
| 1e-5 | 0.25 ns | -58.56 dB | 2,864 |
| 1e-4 | 0.25 ns | -58.53 dB | 2,193 |
| 1e-4 | 0.5 ns | -58.66 dB | 1,591 |
| 1e-4 | 1 ns | -58.86 dB | 1,027 |

The runs shared eight cores with up to eleven others, so the seconds compare only roughly. Reltol 1e-4 with steps of at most 0.5 ns reads 0.1 dB from reltol 1e-5. The table above, at reltol 1e-3 with 0.25 ns, read -61.1 dB for the same case, 2.5 dB better than converged. With ideal clocks reltol 1e-3 with 20 ns steps agrees with reltol 1e-4 (-60.48 dB against -60.39 dB with 0.25 ns, at ss_cold, 0.8 Vpp and 1 pF, before PCT G's switches were widened), so the thd bench and the full-scale table keep theirs.

### The loss with buffered phases

At reltol 1e-4 and before vin's track moved, buf_4 phases read -59.1 dB at ff_cold and 0.4 Vpp, over the THD row's -60 dB, and buf_16 phases -58.7 dB at ss_cold and 0.6 Vpp, both mostly second harmonic. Scratch runs of the table's deck at reltol 1e-4, at ff_cold and 0.4 Vpp with buf_4 phases and steps of at most 0.25 ns, traced it:

| case | THD |
|---|---|
| every phase ideal | -71.2 dB |
| every phase buffered | -59.1 dB |
| only e and e_b buffered | -70.2 dB |
| only ea and ea_b buffered | -69.8 dB |
| only oa and oa_b buffered | -60.7 dB |
| ideal sources with the buffered edges of oa and oa_b, 0.12 ns, oa_b's 0.26 ns before oa's | -60.8 dB |
| the same edges, both at oa's time | -72.0 dB |
| the same edges, both at oa_b's time | -72.4 dB |
| every phase buffered, vin through 1 ohm | -69.5 dB |
| every phase buffered, 5 pF from vin to ground | -69.1 dB |
| every phase buffered, the 3.7 fF from oa_b to vin taken out of the netlist | -66.7 dB |
| every phase buffered, on the block with vin's track moved, steps of at most 0.5 ns | -66.6 dB |

oa carries the summing-node switches of D and A and the NMOS of PCT G's join, and oa_b only that join's PMOS, so from one buffer each, oa_b's edge comes first. The extraction gave 3.7 fF from oa_b to vin, whose tracks lay side by side at the top of the channel. oa_b's edge kicked vin 0.26 ns before the join opened. We take it that through 5 kohm the plate and node 1 carry the kick, and that the join, still on, passes to node 2 a part of it that goes with its level-dependent resistance. With ideal clocks the kick comes as the join opens, and an ideal source at vin takes it. vin now runs between the vcm and e_b tracks, and e_b is still while PCT G samples (biquad note, Wiring rules); the extraction gives 0.12 fF from oa_b to vin.

Changes to the join itself did not move the loss, as the trace predicts: PCT G's join as an NMOS alone read -58.8 dB, 20 kohm in both its gates -58.7 dB, and 20 or 60 kohm in its PMOS gate alone -59.3 and -59.2 dB (ideal resistors in copies of the extracted netlist). Advances of 7 and 10 ns read -58.8 and -58.9 dB, and e or ea rising 2 ns late -59.2 dB. The earlier trace of the loss to ea (design review R34) ran with steps of up to 20 ns at reltol 1e-3.

### Load with ideal clocks

With ideal clocks the load cost the most through PCT G, which samples vin while it moves. Scratch runs with ideal clocks at ss_cold and 0.8 Vpp read -63.5 dB unloaded and -60.5 dB with 1 pF on vout before PCT G's input switch and join were widened, and -70.5 and -69.7 dB after (PCT note, Switches). More current in the op-amp's second stage moved the loaded figure by 0.3 dB for a third more and 1.7 dB for twice as much, and every switch of the block ideal read -77.4 dB.

## Results

From `signoff run signoff/biquad.toml` at commit 865b100 (build/signoff/biquad/spec/values.csv), which runs the bench on the reduced netlist, where the full-scale table runs the extracted one.

| corner | THD at 0.4 Vpp | THD at 0.8 Vpp |
|---|---|---|
| tt | -81.9 dB | -75.5 dB |
| ss_cold | -78.7 dB | -70.3 dB |
| ff_hot | -74.9 dB | -74.7 dB |

The THD row holds at the three corners with 14.9 dB of margin or more, and the goal on the full scale holds with 10.3 dB at ss_cold. At 0.8 Vpp the figures agree with the table's within 0.1 dB. At 0.4 Vpp they differ by up to 6.2 dB (tt), where the distortion at -75 to -88 dB is a few times the record's residual. The dynamic-range row, the noise bench's figure at this full scale, misses at the hot corners by up to 0.6 dB (noise note, Results), and rests on the bench's ideal sources. With buffered phases, 5 kohm at vin and 1 pF on vout no full scale is held by a table now (Clock drive, source and load above).
