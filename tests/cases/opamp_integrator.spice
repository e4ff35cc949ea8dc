* Stand-in op-amp for the step bench's own checks: an integrator with 8 MHz of
* unity-gain frequency behind an ideal buffer, so the loop load does not move it,
* and no input capacitance.
.param unity_hz = 8e6
.param gm = 1e-3
.subckt opamp inp inn out ibias vdd vss
Gint 0 mid inp inn {gm}
Cint mid 0 {gm / (2 * 3.14159265358979 * unity_hz)}
Rint mid 0 1e12
Eout out 0 mid 0 1
Rbias ibias vss 1e5
.ends
