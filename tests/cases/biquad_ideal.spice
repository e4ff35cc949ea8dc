* ideal biquad: capacitors of 200 fF units, voltage-controlled switches, op-amp as a VCVS
.subckt biquad vin vout v1 vcm ibias e e_b ea ea_b o o_b oa oa_b vdd vss
Eamp vout vcm vcm sum 1e6
Rbias ibias vss 10k

* ARRAY
CA a_sum a_out 200f m=9
CB b_sum b_out 200f m=7
CD d_sum v1 200f m=17
CF f_sum f_out 200f m=3
CX sum xy 200f m=1
CY xy vout 200f m=1

* PCT C
CCA c_n1 c_plate 200f m=2
CCB c_n2 vss 200f m=2
SC_INPUT c_plate vout e vss switch
SC_JOIN c_n1 c_n2 ea vss switch
SC_RETURN c_plate vcm o vss switch
SC_DUMP1 c_n1 vcm o vss switch
SC_DUMP2 c_n2 sum o vss switch

* PCT G
CGA g_n1 g_plate 200f m=6
CGB g_n2 vss 200f m=6
SG_INPUT g_plate vin o vss switch
SG_JOIN g_n1 g_n2 oa vss switch
SG_RETURN g_plate vcm e vss switch
SG_DUMP1 g_n1 vcm e vss switch
SG_DUMP2 g_n2 sum e vss switch

* E PHASE
SB_SUM b_sum sum ea vss switch
SB_OUT b_out vout e vss switch
SF_SUM f_sum sum e vss switch
SF_OUT f_out vout e vss switch
SA_SUM a_sum sum e vss switch
SA_VCM a_out vcm e vss switch
SXY_E xy vcm e vss switch

* O PHASE
SD_SUM d_sum sum oa vss switch
SD_OUT v1 vout o vss switch
SF_VCM1 f_sum vcm o vss switch
SF_VCM2 f_out vcm o vss switch
SA_OUT a_out vout o vss switch
SA_RETURN a_sum vcm oa vss switch
SXY_O xy vcm oa vss switch

.model switch sw vt=0.75 vh=0.2 ron=100 roff=1e12
.ends biquad
