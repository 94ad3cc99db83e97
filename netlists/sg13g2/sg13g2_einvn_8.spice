* sg13g2_einvn_8 from the kit's layout (sg13g2_stdcell.gds), extracted by Magic with capacitance and no resistance; written by swbus extract with magic/extract.tcl, do not edit
.subckt sg13g2_einvn_8 Z A TE_B VDD VSS
X0 Z A a_332_123# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X1 Z A a_332_123# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X2 Z A a_332_123# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X3 Z A a_332_123# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X4 Z A a_332_123# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X5 Z A a_332_123# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X6 Z A a_332_123# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X7 Z A a_332_123# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u
X8 VSS TE_B a_160_412# VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
X9 VSS a_160_412# a_332_123# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X10 VSS a_160_412# a_332_123# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X11 VSS a_160_412# a_332_123# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X12 VSS a_160_412# a_332_123# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X13 VSS a_160_412# a_332_123# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X14 VSS a_160_412# a_332_123# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X15 VSS a_160_412# a_332_123# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X16 VSS a_160_412# a_332_123# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u
X17 Z A a_278_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X18 Z A a_278_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X19 Z A a_278_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X20 Z A a_278_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X21 Z A a_278_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X22 Z A a_278_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X23 Z A a_278_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3612p ps=1.765u w=1.12u l=0.13u
X24 Z A a_278_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u
X25 VDD TE_B a_160_412# VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
X26 VDD TE_B a_278_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X27 VDD TE_B a_278_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X28 VDD TE_B a_278_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X29 VDD TE_B a_278_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X30 VDD TE_B a_278_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X31 VDD TE_B a_278_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3612p ps=1.765u w=1.12u l=0.13u
X32 VDD TE_B a_278_412# VDD sg13_lv_pmos ad=0.2156p pd=1.505u as=0.2128p ps=1.5u w=1.12u l=0.13u
X33 VDD TE_B a_278_412# VDD sg13_lv_pmos ad=0.2156p pd=1.505u as=0.3808p ps=2.92u w=1.12u l=0.13u
C0 A TE_B 0.00931f
C1 A VDD 0.44885f
C2 A VSS 0.55429f
C3 A Z 0.86053f
C4 A a_160_412# 0.0134f
C5 A a_278_412# 0.12231f
C6 A a_332_123# 0.10481f
C7 TE_B VDD 0.69193f
C8 TE_B VSS 0.29383f
C9 TE_B Z 0.0031f
C10 TE_B a_160_412# 0.43394f
C11 TE_B a_278_412# 0.177f
C12 TE_B a_332_123# 0.03069f
C13 VDD VSS 0.39176f
C14 VDD Z 0.02171f
C15 VDD a_160_412# 0.20939f
C16 VDD a_278_412# 1.96207f
C17 VDD a_332_123# 0.00747f
C18 VSS Z 0.02423f
C19 VSS a_160_412# 0.81519f
C20 VSS a_278_412# 0.04361f
C21 VSS a_332_123# 1.77124f
C22 Z a_160_412# 0.00127f
C23 Z a_278_412# 0.79641f
C24 Z a_332_123# 0.62608f
C25 a_160_412# a_278_412# 0.16319f
C26 a_160_412# a_332_123# 0.34155f
C27 a_278_412# a_332_123# 0.58601f
.ends
