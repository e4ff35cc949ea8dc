# Biquad

The biquad (`biquad`, levsab/blocks/biquad.py) is the single-amplifier biquad of the BSTJ paper, section III, Fig. 4c with the holding network of Fig. 7. One op-amp is shared between the two storage capacitors. In o it integrates on D, and in e it works on B in parallel with F. The loop PCT C samples the output in e and dumps into D in o. The input PCT G samples vin in o and dumps into B in e, which gives the band-pass response

    T(z) = -G D z^-1/2 (1 - z^-1) / ( D(B+F) - (2DB + DF - AC) z^-1 + DB z^-2 )

at the e-phase output. The unit counts come from the design record (A 9, B 7, C 1, D 17, F 3, G 3, X 1 and Y 1 units of 200 fF). Only the schematic exists so far. The netlist holds the op-amp, two PCT cells (`pct_c` with C of 1 unit and `pct_g` with G of 3 units), one MiM device per unit and the switches.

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

## Switches

Switches on the summing node and on vcm are NMOS, and switches on vout are transmission gates. Every device is 2/0.35 um, and a switch is one or more of them in parallel.

| switch | between | form | phase | devices a side |
|---|---|---|---|---|
| SB_SUM | b_sum, sum | NMOS | ea | 2 |
| SB_OUT | b_out, vout | tgate | e | 2 |
| SF_SUM, SF_OUT | f_sum, sum and f_out, vout | NMOS, tgate | e | 1 |
| SF_SUM_VCM, SF_OUT_VCM | f_sum, f_out to vcm | NMOS | o | 1 |
| SD_SUM | d_sum, sum | NMOS | oa | 4 |
| SD_OUT | v1, vout | tgate | o | 4 |
| SA_OUT | a_out, vout | tgate | o | 2 |
| SA_SUM_VCM | a_sum, vcm | NMOS | oa | 2 |
| SA_OUT_VCM, SA_SUM | a_out to vcm, a_sum to sum | NMOS | e | 2 |
| SXY_E, SXY_O | xy, vcm | NMOS | ea, oa | 1 |

A storage capacitor lets go of the summing node on the advanced phase, 5 ns before its output side opens, and its summing-node plate floats while it holds. Only the charge of the summing-node switch, whose channel sits at vcm whatever the signal, then reaches the held charge. A first netlist opened both sides on the same edge and held the summing-node plate on vcm. The output-side switch's charge, which moves with the signal, then landed on the held charge, and the sweep at tt read f0 0.40% and Q 1.43% under the model of (7a), against 0.09% and 0.24% after the change (schematic runs of the sweep bench while the netlist was written). The X-Y junction is let go on the same advanced edge, so the holding network closes the loop when D leaves it. In the last 5 ns of e the loop is closed by F.

A and both PCTs follow the same rule. A samples V1 with a_sum let go on oa before a_out opens on o, and each PCT's join switch opens on the advanced phase before its input switch.

## Start-up

The summing node has no DC path. A run that starts with every phase low solves its operating point with the op-amp in open loop, and at tt the output sat at 1.5 V for the 40 periods that were run. Every bench therefore holds e and o high together for the first 40 ns, before the first edge at 50 ns. With both phases high every switch is on, which ties sum and vout to vcm and puts every switched plate on vcm. A system that uses the block must do the same when its clocks start.

## Clocks

`levsab.analysis.clocks.clock_sources` writes the clock sources of every bench, the PCT cell's included. The clock runs at 2 MHz with 1 ns edges. Each phase is 229 ns flat, 230 ns between the 50% points, with 20 ns of dead time between the 50% points of e and o. The advanced phases rise with their phase and fall 5 ns earlier, so they are fully off 4 ns before the phase starts to fall, against the 2 ns that design review R21 asks. The optional reset holds every phase asserted from 0 to the given time by a second source in series.

## Benches

The sweep bench (levsab/analysis/sweep.py) plays six tones of 50, 32, 25, 20, 16 and 12 periods a cycle at 50 mV, two cycles each with no gap, after 8 periods at vcm. It reads vout at the start of each falling edge of e and vin at the 50% point of each falling edge of oa, where PCT G stops sampling. The fit of the difference equation by linear least squares (levsab/analysis/fit.py) skips the first 3 periods after the reset. It gives f0 and Q from the poles, and the gain at DC and at f0 from the fitted coefficients. f0_model_khz and q_model come from den(z) with the capacitance between the nets of each group summed from the simulated netlist (levsab/analysis/model_7a.py), C and G being the series value of each PCT's two capacitors. The sweep also prints the finite-gain model's f0 and Q from the op-amp's figures at the same corner (doc/opamp_corners.csv).

The sweep_methods bench runs at tt only. It plays each tone long enough for 60 periods of settling before its last two cycles and fits the difference equation over the whole run. It then fits a sine to the last two cycles of each tone and fits the six complex gains, and prints how far the two f0 and Q lie apart.

The dc_level bench runs 40 periods with vin on vcm and prints V1 and V2 against vcm, each the mean of the last 8 periods, at tt, ss_cold and ff_hot.

## Results

From `signoff run signoff/biquad.toml` in .ci/run on a clean clone at commit 1270e9f, on the schematic. The model of (7a) gives 80.07 kHz and Q 0.7053 at every corner, because every capacitor is made of the same unit.

| corner | f0 | Q | gain at f0 | gain at DC | supply | f0 against the model | Q against the model | finite-gain f0 | finite-gain Q |
|---|---|---|---|---|---|---|---|---|---|
| tt | 80.00 kHz | 0.7035 | 1.0051 | 0.0038 | 105.4 uA | -0.09% | -0.24% | 80.02 kHz | 0.7039 |
| tt_cold | 79.96 kHz | 0.7027 | 1.0048 | 0.0036 | 102.9 uA | -0.14% | -0.37% | 80.02 kHz | 0.7039 |
| tt_hot | 80.02 kHz | 0.7039 | 1.0042 | 0.0040 | 107.0 uA | -0.06% | -0.19% | 80.01 kHz | 0.7037 |
| ss_cold | 79.93 kHz | 0.7042 | 1.0052 | 0.0046 | 100.2 uA | -0.18% | -0.15% | 80.02 kHz | 0.7039 |
| ss_hot | 79.88 kHz | 0.7040 | 1.0057 | 0.0047 | 105.1 uA | -0.23% | -0.18% | 80.02 kHz | 0.7039 |
| ff_cold | 80.09 kHz | 0.7052 | 1.0062 | 0.0024 | 105.4 uA | +0.02% | -0.01% | 80.02 kHz | 0.7039 |
| ff_hot | 80.15 kHz | 0.7047 | 1.0038 | 0.0041 | 109.0 uA | +0.10% | -0.07% | 80.00 kHz | 0.7035 |

Every figure holds its row (f0 within 78.4 to 81.6 kHz, Q within 0.672 to 0.742, supply at most 150 uA) and its goal (gain at DC at most 0.05, gain at f0 within 10% of 1.008). The finite-gain model predicts f0 and Q within 0.18% of the fit at every corner. The supply current is the op-amp's own with its reference, within 0.03 uA of opamp_ac on the extracted op-amp at each corner.

At tt the second method reads f0 0.04% and Q 0.08% above the difference-equation fit of the same run (sweep_methods, limit 0.5%). With zero input V1 sits 18.4, 16.6 and 21.6 mV above vcm and V2 3.1, 2.8 and 2.5 mV above it at tt, ss_cold and ff_hot (dc_level, limit 50 mV). The DC level of V2 that the sweep's fitted offset gives is 3.4, 3.0 and 2.5 mV at the same corners, within 0.25 mV of it.
