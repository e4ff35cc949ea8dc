| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pole frequency, 80 kHz within 2% | at least 78.4, at most 81.6 | 79.81 | kHz | ss_hot | 79.81 | 79.97 | met |
| pole Q, 0.7071 within 5% | at least 0.67175, at most 0.74246 | 0.6992 |  | ff_cold | 0.6992 | 0.70113 | met |
| f0 shift with 50 fF added to nodes 1 and 2 of every PCT | at least -0.5, at most 0.5 | -0.056042 | % | ff_hot | -0.056042 | 0.0039583 | met |
| integrated output noise from 1 kHz to 1 MHz | at most 600 | 234.09 | uV | ff_hot | 183.83 | 234.09 | met |
| supply current, bias reference included | at most 150 | 108.99 | uA | ff_hot | 100.16 | 108.99 | met |
| area, 0.04 mm2 | at most 40000 | 39534 | um2 | the bounding box of biquad | 39534 | 39534 | met |
| pole frequency over 40 capacitor and pair mismatch samples | at least 78.4, at most 81.6 | 79.791 | kHz | tt sample 4 | 79.791 | 79.964 | met |
| pole Q over 40 capacitor and pair mismatch samples | at least 0.67175, at most 0.74246 | 0.69917 |  | tt sample 4 | 0.69917 | 0.70168 | met |
| full-scale output sine against the integrated noise; full scale is the largest output sine, in 0.1 Vpp steps, whose THD holds -60 dB at tt, ss_cold and ff_hot | at least 60 | 61.643 | dB | ff_hot | 61.643 | 63.254 | met (stretch) |
| total harmonic distortion at 0.4 Vpp output | at most -60 | -71.692 | dB | ss_cold | -76.897 | -71.692 | met (stretch) |
| supply rejection at 10 kHz | at least 50 | 30.217 | dB | ss_cold | 30.217 | 33.926 | missed (stretch) |
| op-amp open-loop DC gain | at least 60 | 68.502 | dB | ff_hot | 68.502 | 70.602 | met (stretch) |
| charge per period against C (Vin - vcm), extracted PCT | at least -0.2, at most 0.2 | 0.09951 | % | ff_hot | 0.049479 | 0.09951 | met |
| charge per period against C (Vin - vcm), schematic | at least -0.2, at most 0.2 | 0.11019 | % | ff_hot | 0.0096803 | 0.11019 | met |
| charge shift with 50 fF added to nodes 1 and 2, extracted PCT | at least -0.05, at most 0.05 | -0.032014 | % | ff_hot | -0.032014 | -0.01059 | met |
| charge shift with 50 fF added to nodes 1 and 2, schematic | at least -0.05, at most 0.05 | -0.035392 | % | ff_hot | -0.035392 | 0.025024 | met |
| charge shift with 100 fF on node 1 only, over the shift that eq. (3) predicts, extracted PCT | at least 0.9, at most 1.1 | 0.99875 |  | ff_hot | 0.99875 | 1.0007 | met |
| charge shift with 100 fF on node 1 only, over the shift that eq. (3) predicts, schematic | at least 0.9, at most 1.1 | 0.99423 |  | ss_cold | 0.99423 | 0.9959 | met |
| node 1 less node 2 capacitance to all other nets, switches off, extracted PCT | at least -2, at most 2 | 0.065946 | fF | ff_hot | -0.022828 | 0.065946 | met |
| node 1 less node 2 extracted wiring capacitance | at least -2, at most 2 | -0.00215 | fF | tt | -0.00215 | -0.00215 | met |
| open-loop DC gain with 3 pF on out, out at vcm | at least 60 | 68.502 | dB | ff_hot | 68.502 | 70.624 | met |
| open-loop DC gain at the typical corner | at least 66 | 70.404 | dB | tt | 70.404 | 70.404 | met |
| unity-gain frequency of the open-loop gain with 3 pF on out | at least 16 | 21.581 | MHz | ff_hot | 21.581 | 34.945 | met |
| phase margin of the open-loop gain with 3 pF on out | at least 60 | 64.227 | deg | ff_cold | 64.227 | 74.774 | met |
| supply current with the 5 uA reference | at most 110 | 109.02 | uA | ff_hot | 100.19 | 109.02 | met |
| error 229 ns after a 0.4 V output step in the e-phase loop, worse of up and down | at most 0.2 | 0.19568 | % | ss_cold | 2.502e-05 | 0.19568 | met |
| open-loop DC gain with out held at 0.3 V, inputs at vcm | at least 60 | 66.734 | dB | ff_hot | 66.734 | 69.562 | met |
| open-loop DC gain with out held at 0.7 V, inputs at vcm | at least 60 | 68.739 | dB | ff_hot | 68.739 | 70.867 | met |
| frequency at which the 1/f noise equals the white floor | at most 20 | 16.791 | kHz | ss_cold | 10.796 | 16.791 | met |
| output drift over the 20 ns dead zone after the step, X and Y alone in the loop, 0.2% of 0.4 V at most | at most 0.8 | 0.4889 | mV | ss_cold | 0.0012 | 0.4889 | met |
| error 229 ns after a 0.5 V output step in the e-phase loop, worse of up and down | at most 0.2 | 0.39185 | % | ss_cold | 0.00010008 | 0.39185 | missed (stretch) |
| input-referred white noise, from a fit of white plus 1/f between 1 kHz and 1 MHz | at most 10 | 15.224 | nV/rtHz | ff_hot | 10.884 | 15.224 | missed (stretch) |
| fitted gain at DC of the band-pass, Vout over Vin | at most 0.05 | 0.0077792 |  | ff_hot | 0.0058243 | 0.0077792 | met (stretch) |
| fitted gain at the fitted f0, at least 10% under the design record's peak of 1.008 | at least 0.907 | 0.99791 |  | ff_cold | 0.99791 | 1.0013 | met (stretch) |
| fitted gain at the fitted f0, at most 10% over the design record's peak of 1.008 | at most 1.109 | 1.0013 |  | ss_hot | 0.99791 | 1.0013 | met (stretch) |
| f0 that the finite-gain model predicts from the op-amp's gain, bandwidth and input capacitance at the corner | no limit | 80.016 | kHz | tt | 80.002 | 80.019 | measured (stretch) |
| Q that the finite-gain model predicts from the op-amp's gain, bandwidth and input capacitance at the corner | no limit | 0.70387 |  | tt | 0.70349 | 0.70393 | measured (stretch) |
| V1 (Vout at the end of o) against vcm with zero input | at most 50 | 20.313 | mV | ff_hot | 19.304 | 20.313 | met (stretch) |
| V2 (Vout at the end of e) against vcm with zero input | at most 50 | 3.9767 | mV | ss_cold | 2.1681 | 3.9767 | met (stretch) |
| fitted f0 against the numpy evaluation of (7a) with the extracted capacitors of each group | at least -0.5, at most 0.5 | -0.35926 | % | ss_hot | -0.35926 | -0.16949 | met (stretch) |
| fitted Q against the numpy evaluation of (7a) with the extracted capacitors of each group | at least -2, at most 2 | -0.88625 | % | ff_cold | -0.88625 | -0.60505 | met (stretch) |
| f0 of (7a) with the extracted capacitors of each group | no limit | 80.102 | kHz | tt | 80.098 | 80.106 | measured (stretch) |
| Q of (7a) with the extracted capacitors of each group | no limit | 0.70542 |  | tt | 0.7054 | 0.70545 | measured (stretch) |
| f0 of sine fits on settled tones against the difference-equation fit of the same run | at least -0.5, at most 0.5 | 0.061181 | % | tt | 0.061181 | 0.061181 | met (stretch) |
| Q of sine fits on settled tones against the difference-equation fit of the same run | at least -0.5, at most 0.5 | 0.059601 | % | tt | 0.059601 | 0.059601 | met (stretch) |
| least e-phase voltage of the four loaded PCT nodes; a node that ngspice made up for a wrong name sits at 0 V | at least 0.3 | 0.48737 | V | ff_hot | 0.48737 | 0.49275 | met (stretch) |
| f0 shift with 50 fF on node 1 of each PCT only, over the shift that eq. (3) predicts on the model of (7a) | at least 0.8, at most 1.2 | 0.99715 |  | tt | 0.99715 | 0.99715 | met (stretch) |
| f0 shift with 50 fF on node 1 of each PCT only | no limit | -2.7889 | % | tt | -2.7889 | -2.7889 | measured (stretch) |
| f0 shift that eq. (3) predicts for 50 fF on node 1 of the loop PCT, with the extracted node capacitances | no limit | -2.7968 | % | tt | -2.7968 | -2.7968 | measured (stretch) |
| summing node against vcm at the end of e over the fit's periods, the op-amp's offset from pair mismatch | no limit | -0.48968 | mV | tt sample 1 | -4.6188 | -0.48968 | measured (stretch) |
| DC level of Vout against vcm from the fit, beside the offset | no limit | 5.954 | mV | tt sample 1 | 0.7848 | 5.954 | measured (stretch) |
| THD at the design's full scale, the largest 0.1 Vpp step of the full-scale table that holds -60 dB with every step under it | at most -60 | -63.452 | dB | ss_cold | -76.21 | -63.452 | met (stretch) |
| periods from a supply ramp with the clocks running and no reset until V1 and V2 stay within 1 mV of the run's own baseline | at most 200 | 37 | periods | ss_cold | 29 | 37 | met (stretch) |
| periods after a 4-cycle 80 kHz burst of 0.5 V about vcm until V1 and V2 are back within 1 mV of the baseline | at most 200 | 33 | periods | tt | 33 | 33 | met (stretch) |
| output noise of the kT/C sources alone, 1 kHz to 1 MHz | no limit | 141.4 | uV | tt | 141.4 | 141.4 | measured (stretch) |
| the design record's z-domain kT/C sum at the corner's temperature and MiM unit | no limit | 126.7 | uV | tt | 126.7 | 126.7 | measured (stretch) |
| output noise of the op-amp's white and 1/f sources alone, 1 kHz to 1 MHz | no limit | 179.6 | uV | tt | 179.6 | 179.6 | measured (stretch) |
| sqrt(S pi GBW / (2 beta)) with the op-amp's white density and gain-bandwidth at the corner | no limit | 139.65 | uV | tt | 139.65 | 139.65 | measured (stretch) |
| a 0.4 Vpp output sine against the integrated noise | at least 60 | 55.623 | dB | ff_hot | 55.623 | 57.234 | missed (stretch) |
