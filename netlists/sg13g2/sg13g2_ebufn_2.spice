* sg13g2_ebufn_2 from the kit's layout (sg13g2_stdcell.gds), extracted by Magic with capacitance and no resistance; written by swbus extract with magic/extract.tcl, do not edit
.subckt sg13g2_ebufn_2 Z A TE_B VDD VSS
X0 VSS A a_114_72# VSS sg13_lv_nmos ad=0.1216p pd=1.02u as=0.2176p ps=1.96u w=0.64u l=0.13u
X1 VSS TE_B a_318_72# VSS sg13_lv_nmos ad=0.1216p pd=1.02u as=0.2176p ps=1.96u w=0.64u l=0.13u
X2 Z a_114_72# a_46_108# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X3 Z a_114_72# a_46_108# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u
X4 VSS a_318_72# a_46_108# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X5 VSS a_318_72# a_46_108# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u
X6 VDD A a_114_72# VDD sg13_lv_pmos ad=0.28565p pd=1.655u as=0.36p ps=2.72u w=1u l=0.13u
X7 VDD TE_B a_318_72# VDD sg13_lv_pmos ad=0.28565p pd=1.655u as=0.34p ps=2.68u w=1u l=0.13u
X8 VDD TE_B a_62_412# VDD sg13_lv_pmos ad=1.0339p pd=6.81u as=0.2128p ps=1.5u w=1.12u l=0.13u
X9 VDD TE_B a_62_412# VDD sg13_lv_pmos ad=1.0339p pd=6.81u as=0.3808p ps=2.92u w=1.12u l=0.13u
X10 Z a_114_72# a_62_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X11 Z a_114_72# a_62_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u
C0 A TE_B 0.13621f
C1 A VDD 0.06388f
C2 A VSS 0.13109f
C3 A a_114_72# 0.11416f
C4 A a_318_72# 0.00152f
C5 A a_62_412# 0
C6 TE_B VDD 0.20534f
C7 TE_B VSS 0.12943f
C8 TE_B Z 0.00215f
C9 TE_B a_114_72# 0.07756f
C10 TE_B a_318_72# 0.21513f
C11 TE_B a_46_108# 0
C12 TE_B a_62_412# 0.02782f
C13 VDD VSS 0.22324f
C14 VDD Z 0.01455f
C15 VDD a_114_72# 0.32062f
C16 VDD a_318_72# 0.0189f
C17 VDD a_46_108# 0.00354f
C18 VDD a_62_412# 0.31546f
C19 VSS Z 0.04702f
C20 VSS a_114_72# 0.39871f
C21 VSS a_318_72# 0.31962f
C22 VSS a_46_108# 0.47718f
C23 VSS a_62_412# 0.02364f
C24 Z a_114_72# 0.10143f
C25 Z a_318_72# 0.00844f
C26 Z a_46_108# 0.16025f
C27 Z a_62_412# 0.17812f
C28 a_114_72# a_318_72# 0.32223f
C29 a_114_72# a_46_108# 0.12975f
C30 a_114_72# a_62_412# 0.19256f
C31 a_318_72# a_46_108# 0.09624f
C32 a_318_72# a_62_412# 0.00408f
C33 a_46_108# a_62_412# 0.00938f
.ends
