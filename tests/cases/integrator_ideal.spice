* ideal integrator: one switched capacitor into an op-amp modelled as a VCVS
.subckt integrator vin vout vcm e o vss
Eamp vout vcm vcm sum 1e6
CS s_sum s_in 200f
CF sum vout 1p
SIN s_in vin o vss switch
SRETURN s_in vcm e vss switch
SVCM s_sum vcm o vss switch
SDUMP s_sum sum e vss switch
.model switch sw vt=0.75 vh=0.2 ron=100 roff=1e12
.ends integrator
