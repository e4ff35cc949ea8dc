# PCT cell

The PCT cell (`pct`, levsab/blocks/pct.py) is one parasitic-compensated toggle of the BSTJ paper, section II. Ca (2C) runs from the switched input node `plate` to node 1, and Cb (2C) from node 2 to the fixed plate. In the sample phase the input drives Ca while nodes 1 and 2 are joined. In the dump phase node 2 goes to the summing node, and node 1 and the plate return to vcm. The charge delivered per period is

    Q = Ca (Cb + Cp2) / (Ca + Cb + Cp1 + Cp2) (Vin - vcm)

which is C (Vin - vcm) for Ca = Cb = 2C and Cp1 = Cp2, whatever the node parasitics are (eqs. (1) to (4)). C is one MiM unit for the loop PCT.

## Ports

| port | use |
|---|---|
| vin | input, sampled in the sample phase |
| plate | bottom plate of Ca |
| n1, n2 | nodes 1 and 2, top plates of Ca and Cb, labelled on metal |
| sum | summing node of the op-amp |
| vcm | common-mode return, 0.5 V |
| fixed | bottom plate of Cb, 0 V at the level above |
| sample, sample_b | sample phase and its complement (input switch) |
| join, join_b | advanced sample phase and its complement (join switch) |
| dump | dump phase (plate return, node-1 return, node-2 dump) |
| vdd, vss | supply and substrate |

## Switches

| switch | form | devices (W/L, um) | phase |
|---|---|---|---|
| input, vin to plate | transmission gate | 2 x 2/0.35, in PCT G 2 x 8/0.35 | sample |
| join, n1 to n2 | transmission gate | 2 x 0.8/0.35, in PCT G 2 x 1.6/0.35, crossed halves | join |
| plate return, plate to vcm | NMOS | 2 x 2/0.35 | dump |
| node 1 to vcm and node 2 to sum | matched NMOS pair | 2/0.35 each | dump |

The join switch opens 5 ns before the input switch. With both on one edge, the input switch's signal-dependent channel charge reached node 2 through Ca before node 2 was isolated, and the cell moved 0.55% (schematic) to 1.0% (extracted) too much charge at tt. The join devices of PCT C are the narrowest that the switch pair allows, because half of the join's own channel charge stays on node 2. The on-resistances and time constants at ss_cold and ff_hot are in the design record.

PCT C samples the output when it has settled, but PCT G samples vin while it moves. Its sample lags vin by the on-resistance of the input switch and the join times the series capacitance, and that on-resistance depends on the level, so the lag distorts. In PCT G the input devices are therefore 8 um and the join's 1.6 um wide. Scratch runs of the thd deck on the extracted biquad at ss_cold and 0.8 Vpp with 1 pF on vout and ideal clocks read -60.5 dB with PCT G's switches as PCT C's. With PCT G's switches ideal it read -70.0 dB, with its input switch alone ideal -68.1 dB, and with its join alone ideal -64.7 dB. With four times the input width it read -65.6 dB, with twice the join width as well -68.7 dB, and on the block as laid out -69.7 dB. The wider join puts more charge on node 2, but the lag's distortion outweighs it. The input switch opens after the join, so its own charge never reaches node 2 whatever its width. With each phase from a buffer of the kit a further loss came from the channel's wiring, not from the cell: oa_b's track ran beside vin (biquad note, Wiring rules; distortion note, Clock drive, source and load).

## Cancellation study

The pct_cancel bench (levsab/analysis/pct_cancel.py) runs in `signoff run signoff/biquad.toml` on the extracted cell and on its schematic at tt, ss_cold and ff_hot. It holds six copies of the cell, each dumping into an ideal integrator (2 pF) for eight clock periods, at vcm + 0.2 V and vcm - 0.2 V. The charge per volt is the difference of the two, so the constant charge injection (the offset) drops out. The runs are plain, with 50 fF on both nodes, and with 100 fF on node 1 only. A second, AC run with every switch off measures Ca and Cb (the capacitance between their plates, wiring included) and the node capacitances Cp1 and Cp2 (everything else on each node, junctions included). C is the series value of the measured Ca and Cb, so the fringe capacitance that extraction adds between a unit's plates (17.4 fF on each two-unit capacitor here) counts as part of C. The bench fails when the netlist lacks a net that it drives or loads.

Results of the pct_cancel bench in the sign-off of `.ci/run`, on a clean clone at commit e937b8c:

| figure | row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| C (extracted) | | | 208.7 fF | 236.0 fF | 183.3 fF |
| charge error, extracted | pct_charge | 0.2% | 0.072% | 0.049% | 0.100% |
| charge error, schematic | pct_charge_schematic | 0.2% | 0.057% | 0.010% | 0.110% |
| shift with 50 fF on both nodes, extracted | pct_both_nodes | 0.05% | -0.019% | -0.010% | -0.033% |
| shift with 50 fF on both nodes, schematic | pct_both_nodes_schematic | 0.05% | -0.005% | 0.025% | -0.035% |
| shift with 100 fF on node 1, extracted | | | -10.345% | -9.296% | -11.543% |
| the same, predicted by eq. (3) | | | -10.340% | -9.289% | -11.558% |
| measured over predicted, extracted | pct_node1 | 0.9 to 1.1 | 1.0005 | 1.0008 | 0.9987 |
| measured over predicted, schematic | pct_node1_schematic | 0.9 to 1.1 | 0.9959 | 0.9942 | 0.9949 |
| Cp1, AC | | | 16.16 fF | 16.34 fF | 15.98 fF |
| Cp2, AC | | | 16.17 fF | 16.37 fF | 15.91 fF |
| Cp1 - Cp2, AC | pct_node_match | 2 fF | -0.009 fF | -0.023 fF | 0.066 fF |
| wiring on node 1 and node 2 | | | 30.354 and 30.356 fF | | |
| wiring mismatch | pct_wiring_match | 2 fF | -0.002 fF | -0.002 fF | -0.002 fF |
| offset charge, extracted | | | 0.26 fC | 0.21 fC | 0.33 fC |

The wiring figures are the sums of the extracted capacitors on each node, including the 17.4 fF between node 1 and the plate and between node 2 and the fixed plate. The same bench on an ideal PCT (tests/cases/pct_ideal.spice, capacitors and switches with 6 fF of node imbalance) gives the hand values of eq. (3) within 0.005% (tests/test_pct_cancel.py).

## Corner crossings

`make crossings` runs the same bench, outside CI, on the extracted cell and the schematic at six crossings of the corners: slow transistors at -40 C with low passives, fast transistors at 85 C with high passives, and the skewed processes sf and fs at -40 C and 85 C with typical passives. The specification gives no supply range, so every crossing is at 1.5 V. Every figure met its row at every crossing in the run at commit 9deb460:

| figure | limit | worst, extracted | worst, schematic |
|---|---|---|---|
| charge error | 0.2% | 0.082% (ff_hot_passives_high) | 0.090% (ff_hot_passives_high) |
| shift with 50 fF on both nodes | 0.05% | -0.024% (fs_hot) | -0.032% (fs_hot) |
| measured over predicted node-1 shift | 0.9 to 1.1 | 0.9976 (fs_hot) | 0.9937 (sf_cold) |
| Cp1 - Cp2 | 2 fF | 0.074 fF (sf_hot) | 0 |
