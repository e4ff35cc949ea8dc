* flat block for the noise bench's netlist edits: one MiM and one wiring capacitor a group, a switch, an op-amp stand-in
.subckt biquad vin vout v1 vcm ibias e e_b ea ea_b o o_b oa oa_b vdd vss
X1 a_sum a_out sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
C1 a_sum a_out 1f
X2 f_sum f_out sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X3 c_n1 c_plate sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X4 c_n2 vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X5 g_n1 g_plate sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X6 vss g_n2 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X7 b_sum b_out sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X10 a_sum o vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
X11 xopamp_first vcm xopamp_tail vdd sky130_fd_pr__pfet_01v8_lvt w=12.4 l=1
X12 xopamp_diode sum xopamp_tail vdd sky130_fd_pr__pfet_01v8_lvt w=12.4 l=1
X13 vout xopamp_first vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X14 xopamp_comp vout sky130_fd_pr__cap_mim_m3_1 l=19.25 w=19.25
X15 xopamp_first vss xopamp_comp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2
C2 xopamp_first vss 3f
C3 xopamp_first a_sum 0.5f
C4 sum vcm 2f
.ends biquad
