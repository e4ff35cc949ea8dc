* The design record's unit counts (A 9, B 7, C 1, D 17, F 3, G 3) drawn as 200 fF MiM units
.subckt pct_loop plate n1 n2 sum fixed
XCA_1 n1 plate sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCA_2 n1 plate sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCB_1 n2 fixed sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCB_2 n2 fixed sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
.ends pct_loop

.subckt pct_input plate n1 n2 sum fixed
XCA_1 n1 plate sky130_fd_pr__cap_mim_m3_1 w=9.85 l=59.85
XCB_1 n2 fixed sky130_fd_pr__cap_mim_m3_1 w=9.85 l=59.85
.ends pct_input

.subckt biquad v1 v2 a_plate sum f_plate c_plate c_n1 c_n2 g_plate g_n1 g_n2 vss
XA a_plate sum sky130_fd_pr__cap_mim_m3_1 w=9.85 l=89.85
XB v2 sum sky130_fd_pr__cap_mim_m3_1 w=9.85 l=69.85
XF f_plate sum sky130_fd_pr__cap_mim_m3_1 w=9.85 l=29.85
XD v1 sum sky130_fd_pr__cap_mim_m3_1 w=9.85 l=169.85
XPC c_plate c_n1 c_n2 sum vss pct_loop
XPG g_plate g_n1 g_n2 sum vss pct_input
.ends biquad
