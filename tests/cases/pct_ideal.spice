* ideal PCT: capacitors and voltage-controlled switches, node parasitics unequal by 6 fF
.subckt pct vin plate n1 n2 sum vcm fixed sample sample_b join join_b dump vdd vss
Ca plate n1 400f
Cb n2 fixed 400f
Cp1 n1 vss 20f
Cp2 n2 vss 26f
S1 vin plate sample vss switch
S2 plate vcm dump vss switch
S3 n1 n2 join vss switch
S4 n1 vcm dump vss switch
S5 n2 sum dump vss switch
.model switch sw vt=0.75 vh=0.2 ron=100 roff=1e10
.ends pct
