* Capacitor sums through two levels of hierarchy, MiM devices and wiring capacitors in the extracted styles
.include /nonexistent/models.spice

.subckt unit top bottom
XU top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Cedge top mid 2f
Rmid mid bottom 1k
.ends unit

.subckt toggle plate n1 n2 fixed sum vss
XCA n1 plate unit
XCB n2 fixed unit
Cw1 n1 plate 1.5f $ fringe beside Ca
Cw2 fixed n2 c=1.5e-15
Cinner n1 inner 3f
XS inner sum n2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
.ends toggle

.subckt bench a_out a_sum b_out sum f_top d_out c_in c_n1 c_n2 g_in g_n1 g_n2 fixed vss
* A: two MiM devices in parallel, the second over a continuation line
XA1 a_out a_sum sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XA2 a_sum a_out sky130_fd_pr__cap_mim_m3_1
* a comment between a statement and its continuation
+ l=9.85 w=19.85

* B: a MiM device and wiring
XB1 b_out sum sky130_fd_pr__cap_mim_m3_1 l = 4.85 w = 9.85 ; spaces around the equals signs
C12 sum b_out 1.3f
C13 b_out sum c=0.7e-15

* F: plain capacitors only
CF1 f_top sum 0.25p
CF2 f_top sum 250e-15
cf3 SUM F_TOP 0.0005n

* D: multipliers on a device and on a capacitor
XD1 d_out sum sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=2
CD1 d_out sum 10f m=3

* the two toggles, G with extra wiring on its input side
XC c_in c_n1 c_n2 fixed sum vss toggle
XG g_in g_n1 g_n2 fixed sum vss toggle
Cg g_n1 g_in 8.5fF

Cstray c_n1 vss 5f
.ends bench

.control
run
.endc
.end
