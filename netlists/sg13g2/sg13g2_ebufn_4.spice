* sg13g2_ebufn_4 from the kit's layout (sg13g2_stdcell.gds), extracted by Magic with capacitance and no resistance; written by swbus extract with magic/extract.tcl, do not edit
.subckt sg13g2_ebufn_4 Z A TE_B VDD VSS
X0 VSS A a_52_114# VSS sg13_lv_nmos ad=0.14615p pd=1.135u as=0.2516p ps=2.16u w=0.74u l=0.13u
X1 VSS TE_B a_251_114# VSS sg13_lv_nmos ad=0.14615p pd=1.135u as=0.2516p ps=2.16u w=0.74u l=0.13u
X2 VSS a_251_114# a_508_114# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X3 VSS a_251_114# a_508_114# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X4 VSS a_251_114# a_508_114# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X5 VSS a_251_114# a_508_114# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u
X6 Z a_52_114# a_508_114# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1443p ps=1.13u w=0.74u l=0.13u
X7 Z a_52_114# a_508_114# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u
X8 Z a_52_114# a_508_114# VSS sg13_lv_nmos ad=0.1443p pd=1.13u as=0.1406p ps=1.12u w=0.74u l=0.13u
X9 Z a_52_114# a_508_114# VSS sg13_lv_nmos ad=0.1443p pd=1.13u as=0.1443p ps=1.13u w=0.74u l=0.13u
X10 VDD A a_52_114# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u
X11 VDD TE_B a_251_114# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u
X12 VDD TE_B a_500_414# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X13 VDD TE_B a_500_414# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X14 VDD TE_B a_500_414# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X15 VDD TE_B a_500_414# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.4256p ps=3u w=1.12u l=0.13u
X16 Z a_52_114# a_500_414# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2184p ps=1.51u w=1.12u l=0.13u
X17 Z a_52_114# a_500_414# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u
X18 Z a_52_114# a_500_414# VDD sg13_lv_pmos ad=0.2184p pd=1.51u as=0.2128p ps=1.5u w=1.12u l=0.13u
X19 Z a_52_114# a_500_414# VDD sg13_lv_pmos ad=0.2184p pd=1.51u as=0.2184p ps=1.51u w=1.12u l=0.13u
C0 A TE_B 0.07032f
C1 A VDD 0.07403f
C2 A VSS 0.12438f
C3 A a_251_114# 0.05926f
C4 A a_500_414# 0
C5 A a_52_114# 0.2094f
C6 TE_B VDD 0.37209f
C7 TE_B VSS 0.20904f
C8 TE_B Z 0
C9 TE_B a_251_114# 0.42863f
C10 TE_B a_500_414# 0.06319f
C11 TE_B a_508_114# 0.00381f
C12 TE_B a_52_114# 0.09722f
C13 VDD VSS 0.28303f
C14 VDD Z 0.01393f
C15 VDD a_251_114# 0.02485f
C16 VDD a_500_414# 0.88305f
C17 VDD a_508_114# 0.00256f
C18 VDD a_52_114# 0.4954f
C19 VSS Z 0.04223f
C20 VSS a_251_114# 0.55696f
C21 VSS a_500_414# 0.03594f
C22 VSS a_508_114# 0.99545f
C23 VSS a_52_114# 0.50735f
C24 Z a_251_114# 0
C25 Z a_500_414# 0.41314f
C26 Z a_508_114# 0.2539f
C27 Z a_52_114# 0.39455f
C28 a_251_114# a_500_414# 0.00284f
C29 a_251_114# a_508_114# 0.25127f
C30 a_251_114# a_52_114# 0.24136f
C31 a_500_414# a_508_114# 0.01313f
C32 a_500_414# a_52_114# 0.43245f
C33 a_508_114# a_52_114# 0.44761f
.ends
