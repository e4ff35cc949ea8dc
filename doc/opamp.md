# Op-amp

The op-amp (`opamp`, levsab/blocks/opamp.py) is a two-stage Miller amplifier built from the primitives. A PMOS input pair with its body on the tail drives an NMOS mirror load. The second stage is an NMOS common-source driver with a PMOS current source. Cc is a bare MiM array of 3 units (2.26 pF) in series with a triode NMOS nulling device from the first-stage output to out, whose gate sits on vdd. The 5 uA on ibias sets every current through an NMOS bias mirror and the tail and source mirrors, whose diodes share pbias. The sizes, the currents and the gm/Id derivation are in the design record, section "Op-amp sizing".

In the biquad the op-amp sees only capacitive feedback. In e the loop is B + F from out to the summing node against A, node 2 of PCT G and X, a feedback factor of 0.385 before the op-amp's input capacitance, and out carries about 3 pF. In the 20 ns dead zones X and Y alone close the loop.

## Ports

| port | use |
|---|---|
| inp | non-inverting input, vcm in the biquad |
| inn | inverting input, the summing node |
| out | output |
| ibias | 5 uA into the cell from vdd |
| vdd | 1.5 V, also the body of the PMOS mirrors |
| vss | ground and substrate |

Internal nets keep their names after extraction: first (first-stage output), diode, tail, pbias and comp (between the nulling device and Cc).

## Layout

The cell is 124.2 by 44.6 um (5,537 um2 in signoff, against the 8,000 um2 budget). The devices sit in horizontal strips on the left and the Cc array (45.3 by 44.5 um) on the right. From the bottom the strips are:

- the source mirror (PMOS)
- the load mirror and the driver (NMOS), side by side in rings of their own
- the input pair (PMOS, its well on tail) and the bias mirror (NMOS)
- the tail mirror (PMOS), with the nulling device in a ring of its own above its right end

Every strip sits inside guard_ring primitives, the only source of taps in the cell. The widest ring is 14.1 um inside across its short side (the pair), against 28 um, so no diffusion lies more than about 7 um from its tap. Neighbouring rings abut and are joined over the seam. Rows are strapped on metal2 and joined by metal3 trunks. The Cc array has no dummy ring, and its 2 by 2 grid carries one dummy unit with both plates on vss.

The guard_ring_deleted_opamp fault leaves the input pair's n-tap ring out of a copy, and signoff's faults check finds LU.3 in its drc.

## Benches

Both benches run in `signoff run signoff/biquad.toml` on the extracted op-amp at the seven corners, and `make opamp` writes the same figures into doc/opamp_corners.csv for the design record.

- opamp_ac (levsab/analysis/opamp_ac.py) closes the loop at DC through 1 GH into a 1 F return, so out sits at vcm, and loads out with 3 pF. It prints the DC gain, the unity-gain frequency and phase margin, the input noise at 1 kHz and 100 kHz, a fit of white plus 1/f noise between 1 kHz and 1 MHz, the supply current with the 5 uA reference, the input capacitance at 1 MHz, and the DC gain with out held at 0.3 V and at 0.7 V.
- opamp_step (levsab/analysis/opamp_step.py) builds the e-phase loop from capacitors of the biquad's unit counts (B + F, A, 2G, X and Y) with the 3 pF load. The far plate of A steps out by 0.4 V up and down. The bench prints the error 229 ns after the step against the level after the loop has closed again for 1 us, and the drift of out over the following 20 ns dead zone with only X and Y around the op-amp. A second deck repeats this with 0.5 V steps, the largest op-amp step with a CSA step at the input (design review R17).

The operating point of the step bench is set by a switch from inn to out that opens at 5 ns. A resistive DC path left in place leaked into inn and moved the output during the measured phase.

The figures that signoff takes as printed are checked in tests/test_opamp_ac.py and tests/test_opamp_step.py on the schematic at tt. DC gain is compared with the stages' gm/gds from the operating point, gain-bandwidth with gm1/(2 pi Cc) and with a linear AC sweep, phase margin with that sweep, white noise with the pair and load by hand, supply current with the branch currents, input capacitance with the pair's gate capacitances, settling of a 40 mV step with a one-pole loop of the measured gain-bandwidth and feedback factor, and the dead-zone drift with an integrator stand-in (tests/cases/opamp_integrator.spice) whose drift is beta times the error left at the end of e.

## Results

From `signoff run signoff/biquad.toml` in .ci/run on a clean clone at commit 53c590e, on the extracted op-amp. The figures of doc/opamp_corners.csv from `make opamp` are the same.

| corner | DC gain | GBW | PM | white noise | 1/f corner | supply | settling, 0.4 V | drift | settling, 0.5 V |
|---|---|---|---|---|---|---|---|---|---|
| budget | 60 dB (66 at tt) | 16 MHz | 60 deg | 10 nV/rtHz | 20 kHz | 110 uA | 0.2% | 0.8 mV | 0.2% |
| tt | 70.4 dB | 24.3 MHz | 72.5 deg | 13.4 | 13.4 kHz | 105.4 uA | 0.024% | 0.07 mV | 0.056% |
| tt_cold | 70.6 dB | 28.5 MHz | 72.8 deg | 10.9 | 16.6 kHz | 103.0 uA | 0.018% | 0.05 mV | 0.040% |
| tt_hot | 69.8 dB | 22.7 MHz | 71.9 deg | 15.2 | 11.0 kHz | 107.0 uA | 0.024% | 0.06 mV | 0.059% |
| ss_cold | 70.6 dB | 34.9 MHz | 74.0 deg | 11.0 | 16.8 kHz | 100.2 uA | 0.196% | 0.49 mV | 0.392% |
| ss_hot | 70.5 dB | 25.8 MHz | 74.8 deg | 15.2 | 11.1 kHz | 105.1 uA | 0.136% | 0.31 mV | 0.310% |
| ff_cold | 70.5 dB | 26.6 MHz | 64.2 deg | 10.9 | 16.3 kHz | 105.4 uA | 0.000% | 0.00 mV | 0.000% |
| ff_hot | 68.5 dB | 21.6 MHz | 65.3 deg | 15.2 | 10.8 kHz | 109.0 uA | 0.001% | 0.00 mV | 0.002% |

With out at 0.3 V and 0.7 V the DC gain is 69.6 and 70.9 dB at ss_cold and 66.7 and 68.7 dB at ff_hot, so a 0.4 Vpp swing around vcm keeps more than 60 dB. The input capacitance is 276 to 329 fF (about 1.5 units), which the finite-gain model of the design record counts on the summing node.

Every row of the op-amp holds in signoff except the white noise, which is printed as a stretch row. The 0.5 V settling is also a stretch row and misses at ss_cold (0.39%) and ss_hot (0.31%). The slow direction is the rising step, where the 45 uA of the PMOS source charges the load, and the error at 229 ns is an overshoot that the dead zone then pulls back.

## Settling and the first sizing

The first sizing put 52.5 uA in the pair and 37.5 uA in the output stage, with Cc of 4 units (3.01 pF). It met the AC rows, but the rising step slewed on the output source, and the opamp_step bench on its extracted layout (commit 3a2fcdb) read 0.54% at tt and 2.42% at ss_cold. Moving 7.5 uA from the pair to the output stage and dropping Cc to 3 units brought every corner within 0.2% at 0.4 V, at the cost of about 1 nV/rtHz of white noise.

## White noise

White noise misses the 10 nV/rtHz budget at every corner, by up to 52% at the hot corners, and signoff/pending lists it under levsab:opamp. By hand the density is sqrt(8 kT gamma (1 + gm3/gm1) / gm1). Reaching 10 nV/rtHz at 85 C from 15.2 nV/rtHz needs 2.3 times the pair's gm. The pair runs at gm/Id of 14.1 to 14.5 per volt at the hot corners, and weak inversion allows at most about 22, so the pair would need about 34 uA a side. With the 45 uA that the output stage needs to settle, the supply would be about 125 uA against the 110 uA budget.

Three other sizings were run on the schematic at the seven corners, each as a change to the present one. These were runs of the opamp_ac and opamp_step measurements on each variant's netlist at commit 53c590e. The script that ran them was not kept.

| variant | white noise | what else fails |
|---|---|---|
| present sizing (schematic) | 10.9 to 15.2 nV/rtHz | nothing |
| 52.5 uA pair, 37.5 uA output, Cc 4 units (the first sizing) | 10.1 to 14.1 nV/rtHz | settling 0.30 to 1.70% at every corner but ff_cold and ff_hot |
| pair of 32 fingers of 12.5/0.5 um a side | 9.7 to 13.7 nV/rtHz | DC gain 56.1 dB at ff_hot and 59.1 dB at tt_hot, 1/f corner 22 kHz at the cold corners |
| load mirror of 3/5 um fingers | 9.4 to 18.4 nV/rtHz | 1/f corner 18 to 36 kHz, 30.6 kHz at tt |

None of them reaches 10 nV/rtHz at a hot corner, and each gives up a row that the present sizing holds. The noise row of the biquad (design review R8) is measured with this op-amp when its noise bench is built.

## Not done here

The op-amp's crossings (sf and fs processes, passives against the process) run with the biquad's in `make crossings`, which is still pending under levsab:crossings. Mismatch of the pair is left to the mismatch bench of the biquad.
