* sg13g2_einvn_4 from the kit's layout (sg13g2_stdcell.gds), extracted by Magic with capacitance and no resistance; written by swbus extract with magic/extract.tcl, do not edit
.subckt sg13g2_einvn_4 Z A TE_B VDD VSS
X0 Z A a_342_118# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X1 Z A a_342_118# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X2 Z A a_342_118# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X3 Z A a_342_118# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u
X4 VSS TE_B a_163_118# VSS sg13_lv_nmos ad=0.259p pd=2.18u as=0.2516p ps=2.16u w=0.74u l=0.13u
X5 VSS a_163_118# a_342_118# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X6 VSS a_163_118# a_342_118# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X7 VSS a_163_118# a_342_118# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X8 VSS a_163_118# a_342_118# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u
X9 Z A a_302_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X10 Z A a_302_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X11 Z A a_302_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X12 Z A a_302_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u
X13 VDD TE_B a_163_118# VDD sg13_lv_pmos ad=0.392p pd=2.94u as=0.3808p ps=2.92u w=1.12u l=0.13u
X14 VDD TE_B a_302_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X15 VDD TE_B a_302_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X16 VDD TE_B a_302_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X17 VDD TE_B a_302_412# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u
C0 A TE_B 0.01535f
C1 A VDD 0.22135f
C2 A VSS 0.29855f
C3 A Z 0.43919f
C4 A a_163_118# 0.01329f
C5 A a_302_412# 0.07741f
C6 A a_342_118# 0.05033f
C7 TE_B VDD 0.43658f
C8 TE_B VSS 0.23469f
C9 TE_B a_163_118# 0.27579f
C10 TE_B a_302_412# 0.09652f
C11 TE_B a_342_118# 0
C12 VDD VSS 0.26704f
C13 VDD Z 0.00779f
C14 VDD a_163_118# 0.1986f
C15 VDD a_302_412# 1.1905f
C16 VDD a_342_118# 0.00862f
C17 VSS Z 0.02802f
C18 VSS a_163_118# 0.54439f
C19 VSS a_302_412# 0.04696f
C20 VSS a_342_118# 0.87489f
C21 Z a_163_118# 0.0021f
C22 Z a_302_412# 0.47255f
C23 Z a_342_118# 0.38662f
C24 a_163_118# a_302_412# 0.12147f
C25 a_163_118# a_342_118# 0.21466f
C26 a_302_412# a_342_118# 0.36148f
.ends
