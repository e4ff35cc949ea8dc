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

Switches on the summing node and on vcm are NMOS, and switches on vout are transmission gates. Every device is 2/0.35 um. The switches are built as ten switch_pair primitives (`PAIRS`), each two switches of one size on one gate. Two halves on the same nets are one switch of twice the fingers.

| pair | switch 1 | switch 2 | form | phase | fingers a switch |
|---|---|---|---|---|---|
| B_SUM | b_sum to sum | b_sum to sum | NMOS | ea | 1 |
| F_SUM_XY | f_sum to sum | xy to vcm | NMOS | e | 1 |
| B_OUT | b_out to vout | b_out to vout | tgate | e | 1 |
| BF_OUT | b_out to vout | f_out to vout | tgate | e | 1 |
| F_VCM | f_sum to vcm | f_out to vcm | NMOS | o | 1 |
| D_SUM | d_sum to sum | d_sum to sum | NMOS | oa | 2 |
| D_OUT | v1 to vout | v1 to vout | tgate | o | 2 |
| A_OUT | a_out to vout | a_out to vout | tgate | o | 1 |
| A_VCM_XY | a_sum to vcm | xy to vcm | NMOS | oa | 2 |
| A_DUMP | a_out to vcm | a_sum to sum | NMOS | e | 2 |

A storage capacitor lets go of the summing node on the advanced phase, 5 ns before its output side opens, and its summing-node plate floats while it holds. Only the charge of the summing-node switch, whose channel sits at vcm whatever the signal, then reaches the held charge. A first netlist opened both sides on the same edge and held the summing-node plate on vcm. The output-side switch's charge, which moves with the signal, then landed on the held charge, and the sweep at tt read f0 0.40% and Q 1.43% under the model of (7a), against 0.09% and 0.24% after the change (schematic runs of the sweep bench while the netlist was written).

The X-Y junction is let go when the last feedback capacitor leaves the loop. In e that is F, which leaves with e, so the junction's e switch shares F's gate. In o it is D, which leaves on oa, so the junction's o switch runs on oa. The op-amp therefore always has capacitive feedback.

F's summing-node switch is a single finger. With two fingers the sweep at tt read V2 17 to 20 mV above vcm and f0 0.13 to 0.21% lower than with one (schematic runs of the sweep bench while the switches were paired). We take it to be that switch's channel charge, which stays on the summing node when e ends and is integrated by D.

A and both PCTs follow the same rule as B and D. A samples V1 with a_sum let go on oa before a_out opens on o, and each PCT's join switch opens on the advanced phase before its input switch.

## Start-up

The summing node has no DC path. A run that starts with every phase low solves its operating point with the op-amp in open loop, and at tt the output sat at 1.5 V for the 40 periods that were run. Every bench therefore holds e and o high together for the first 40 ns, before the first edge at 50 ns. With both phases high every switch is on, which ties sum and vout to vcm and puts every switched plate on vcm. A system that uses the block must do the same when its clocks start.

## Clocks

`levsab.analysis.clocks.clock_sources` writes the clock sources of every bench, the PCT cell's included. The clock runs at 2 MHz with 1 ns edges. Each phase is 229 ns flat, 230 ns between the 50% points, with 20 ns of dead time between the 50% points of e and o. The advanced phases rise with their phase and fall 5 ns earlier, so they are fully off 4 ns before the phase starts to fall, against the 2 ns that design review R21 asks. The optional reset holds every phase asserted from 0 to the given time by a second source in series.

## Benches

The sweep bench (levsab/analysis/sweep.py) plays six tones of 50, 32, 25, 20, 16 and 12 periods a cycle at 50 mV, two cycles each with no gap, after 8 periods at vcm. It reads vout at the start of each falling edge of e and vin at the 50% point of each falling edge of oa, where PCT G stops sampling. The fit of the difference equation by linear least squares (levsab/analysis/fit.py) skips the first 3 periods after the reset. It gives f0 and Q from the poles, and the gain at DC and at f0 from the fitted coefficients. f0_model_khz and q_model come from den(z) with the capacitance between the nets of each group summed from the simulated netlist (levsab/analysis/model_7a.py), C and G being the series value of each PCT's two capacitors. The sweep also prints the finite-gain model's f0 and Q from the op-amp's figures at the same corner (doc/opamp_corners.csv).

The sweep_methods bench runs at tt only. It plays each tone long enough for 60 periods of settling before its last two cycles and fits the difference equation over the whole run. It then fits a sine to the last two cycles of each tone and fits the six complex gains, and prints how far the two f0 and Q lie apart.

The dc_level bench runs 40 periods with vin on vcm and prints V1 and V2 against vcm, each the mean of the last 8 periods, at tt, ss_cold and ff_hot.

## Results

From `signoff run signoff/biquad.toml` in .ci/run on a clean clone at commit 7191a31, on the schematic. The model of (7a) gives 80.07 kHz and Q 0.7053 at every corner, because every capacitor is made of the same unit.

| corner | f0 | Q | gain at f0 | gain at DC | supply | f0 against the model | Q against the model | finite-gain f0 | finite-gain Q |
|---|---|---|---|---|---|---|---|---|---|
| tt | 80.05 kHz | 0.7042 | 1.0053 | 0.0036 | 105.4 uA | -0.03% | -0.15% | 80.02 kHz | 0.7039 |
| tt_cold | 79.91 kHz | 0.7030 | 1.0051 | 0.0030 | 102.9 uA | -0.19% | -0.32% | 80.02 kHz | 0.7039 |
| tt_hot | 80.01 kHz | 0.7045 | 1.0049 | 0.0052 | 107.0 uA | -0.08% | -0.11% | 80.01 kHz | 0.7037 |
| ss_cold | 79.93 kHz | 0.7038 | 1.0051 | 0.0039 | 100.2 uA | -0.18% | -0.21% | 80.02 kHz | 0.7039 |
| ss_hot | 79.95 kHz | 0.7046 | 1.0057 | 0.0036 | 105.1 uA | -0.15% | -0.09% | 80.02 kHz | 0.7039 |
| ff_cold | 80.19 kHz | 0.7067 | 1.0060 | 0.0036 | 105.3 uA | +0.16% | +0.21% | 80.02 kHz | 0.7039 |
| ff_hot | 80.16 kHz | 0.7037 | 1.0032 | 0.0048 | 109.0 uA | +0.11% | -0.23% | 80.00 kHz | 0.7035 |

Every figure holds its row (f0 within 78.4 to 81.6 kHz, Q within 0.672 to 0.742, supply at most 150 uA) and its goal (gain at DC at most 0.05, gain at f0 within 10% of 1.008). The finite-gain model predicts f0 within 0.22% and Q within 0.40% of the fit at every corner. The supply current is the op-amp's own with its reference, within 0.04 uA of opamp_ac on the extracted op-amp at each corner.

At tt the second method reads f0 and Q 0.05% above the difference-equation fit of the same run (sweep_methods, limit 0.5%). With zero input V1 sits 20.7, 18.6 and 24.0 mV above vcm and V2 7.3, 5.9 and 7.1 mV above it at tt, ss_cold and ff_hot (dc_level, limit 50 mV). The DC level of V2 that the sweep's fitted offset gives is 7.1, 5.9 and 7.2 mV at the same corners, within 0.2 mV of it.

## Parts of the layout

The layout of the whole block is not drawn yet. Its parts are signed off as cells of their own in `signoff run` (drc, lvs and pex):

| cell | contents | area |
|---|---|---|
| opamp | the op-amp with Cc | 5,537 um2 |
| pct | the loop PCT, C of 1 unit | 5,419 um2 |
| pct_g | the input PCT, G of 3 units | 8,316 um2 |
| biquad_array | A, B, D, F, X and Y, 38 units in a ring of dummies | 13,388 um2 |
| biquad_switches | the ten switch pairs in one ring, pins on metal3 along its top and bottom edges | 704 um2 |

Together they take 33,364 um2 of the 40,000 um2 row, which leaves 6,636 um2 for the space between them and the wiring. The array alone is now within its 14,400 um2 line, because the PCT capacitors moved into the PCT cells.
