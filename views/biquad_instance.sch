v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {biquad.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -120 -100 0 1 {name=p1 lab=vin}
C {opin.sym} 120 -100 0 0 {name=p2 lab=vout}
C {opin.sym} 120 -80 0 0 {name=p3 lab=v1}
C {ipin.sym} -120 -80 0 1 {name=p4 lab=vcm}
C {ipin.sym} -120 -60 0 1 {name=p5 lab=ibias}
C {ipin.sym} -120 -40 0 1 {name=p6 lab=e}
C {ipin.sym} -120 -20 0 1 {name=p7 lab=e_b}
C {ipin.sym} -120 0 0 1 {name=p8 lab=ea}
C {ipin.sym} -120 20 0 1 {name=p9 lab=ea_b}
C {ipin.sym} -120 40 0 1 {name=p10 lab=o}
C {ipin.sym} -120 60 0 1 {name=p11 lab=o_b}
C {ipin.sym} -120 80 0 1 {name=p12 lab=oa}
C {ipin.sym} -120 100 0 1 {name=p13 lab=oa_b}
C {iopin.sym} 0 -140 0 1 {name=p14 lab=vdd}
C {iopin.sym} 0 140 0 1 {name=p15 lab=vss}
