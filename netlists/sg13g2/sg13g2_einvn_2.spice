* sg13g2_einvn_2 from the kit's layout (sg13g2_stdcell.gds), extracted by Magic with capacitance and no resistance; written by swbus extract with magic/extract.tcl, do not edit
.subckt sg13g2_einvn_2 Z A TE_B VDD VSS
X0 Z A a_322_114# VSS sg13_lv_nmos ad=0.1443p pd=1.13u as=0.1406p ps=1.12u w=0.74u l=0.13u
X1 Z A a_322_114# VSS sg13_lv_nmos ad=0.1443p pd=1.13u as=0.2516p ps=2.16u w=0.74u l=0.13u
X2 VSS TE_B a_210_114# VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=0.1449p ps=1.53u w=0.42u l=0.13u
X3 VSS a_210_114# a_322_114# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X4 VSS a_210_114# a_322_114# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u
X5 Z A a_322_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X6 Z A a_322_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u
X7 VDD TE_B a_210_114# VDD sg13_lv_pmos ad=0.2176p pd=1.96u as=0.2176p ps=1.96u w=0.64u l=0.13u
X8 VDD TE_B a_322_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X9 VDD TE_B a_322_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u
C0 A TE_B 0.01257f
C1 A VDD 0.12041f
C2 A VSS 0.21012f
C3 A Z 0.17819f
C4 A a_210_114# 0.02023f
C5 A a_322_114# 0.08318f
C6 A a_322_412# 0.05231f
C7 TE_B VDD 0.39778f
C8 TE_B VSS 0.24968f
C9 TE_B Z 0.0017f
C10 TE_B a_210_114# 0.24217f
C11 TE_B a_322_114# 0.0025f
C12 TE_B a_322_412# 0.03604f
C13 VDD VSS 0.20471f
C14 VDD Z 0.01579f
C15 VDD a_210_114# 0.20145f
C16 VDD a_322_114# 0.0064f
C17 VDD a_322_412# 0.55577f
C18 VSS Z 0.02187f
C19 VSS a_210_114# 0.2711f
C20 VSS a_322_114# 0.34742f
C21 VSS a_322_412# 0.03864f
C22 Z a_210_114# 0.02172f
C23 Z a_322_114# 0.11411f
C24 Z a_322_412# 0.27282f
C25 a_210_114# a_322_114# 0.10178f
C26 a_210_114# a_322_412# 0.15247f
C27 a_322_114# a_322_412# 0.04703f
.ends
