v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist biquad"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=vin dir=in}
L 4 -120 -100 -100 -100 {}
T {vin} -96 -106 0 0 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=vout dir=out}
L 4 120 -100 100 -100 {}
T {vout} 68 -106 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=v1 dir=out}
L 4 120 -80 100 -80 {}
T {v1} 82 -86 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vcm dir=in}
L 4 -120 -80 -100 -80 {}
T {vcm} -96 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=ibias dir=in}
L 4 -120 -60 -100 -60 {}
T {ibias} -96 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=e dir=in}
L 4 -120 -40 -100 -40 {}
T {e} -96 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=e_b dir=in}
L 4 -120 -20 -100 -20 {}
T {e_b} -96 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=ea dir=in}
L 4 -120 0 -100 0 {}
T {ea} -96 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=ea_b dir=in}
L 4 -120 20 -100 20 {}
T {ea_b} -96 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=o dir=in}
L 4 -120 40 -100 40 {}
T {o} -96 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=o_b dir=in}
L 4 -120 60 -100 60 {}
T {o_b} -96 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=oa dir=in}
L 4 -120 80 -100 80 {}
T {oa} -96 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=oa_b dir=in}
L 4 -120 100 -100 100 {}
T {oa_b} -96 94 0 0 0.2 0.2 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
L 4 0 -140 0 -120 {}
T {vdd} 4 -136 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 0 140 0 120 {}
T {vss} 4 124 0 0 0.2 0.2 {}
T {biquad} -20 -6 0 0 0.3 0.3 {}
T {@name} -20 10 0 0 0.2 0.2 {}
