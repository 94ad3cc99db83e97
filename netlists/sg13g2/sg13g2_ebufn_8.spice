* sg13g2_ebufn_8 from the kit's layout (sg13g2_stdcell.gds), extracted by Magic with capacitance and no resistance; written by swbus extract with magic/extract.tcl, do not edit
.subckt sg13g2_ebufn_8 Z A TE_B VDD VSS
X0 VSS A a_96_88# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X1 VSS A a_96_88# VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u
X2 VSS TE_B a_925_88# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u
X3 VSS a_925_88# a_27_124# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X4 VSS a_925_88# a_27_124# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X5 VSS a_925_88# a_27_124# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X6 VSS a_925_88# a_27_124# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X7 VSS a_925_88# a_27_124# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X8 VSS a_925_88# a_27_124# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X9 VSS a_925_88# a_27_124# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.16465p ps=1.185u w=0.74u l=0.13u
X10 VSS a_925_88# a_27_124# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u
X11 Z a_96_88# a_27_124# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X12 Z a_96_88# a_27_124# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X13 Z a_96_88# a_27_124# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X14 Z a_96_88# a_27_124# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X15 Z a_96_88# a_27_124# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X16 Z a_96_88# a_27_124# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u
X17 Z a_96_88# a_27_124# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.16465p ps=1.185u w=0.74u l=0.13u
X18 Z a_96_88# a_27_124# VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2553p ps=2.17u w=0.74u l=0.13u
X19 VDD A a_96_88# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X20 VDD A a_96_88# VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u
X21 VDD TE_B a_28_418# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X22 VDD TE_B a_28_418# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X23 VDD TE_B a_28_418# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X24 VDD TE_B a_28_418# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X25 VDD TE_B a_28_418# VDD sg13_lv_pmos ad=0.2156p pd=1.505u as=0.2128p ps=1.5u w=1.12u l=0.13u
X26 VDD TE_B a_28_418# VDD sg13_lv_pmos ad=0.2156p pd=1.505u as=0.2128p ps=1.5u w=1.12u l=0.13u
X27 VDD TE_B a_28_418# VDD sg13_lv_pmos ad=2.1094p pd=13.98u as=0.2128p ps=1.5u w=1.12u l=0.13u
X28 VDD TE_B a_28_418# VDD sg13_lv_pmos ad=2.1094p pd=13.98u as=0.3808p ps=2.92u w=1.12u l=0.13u
X29 VDD TE_B a_925_88# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u
X30 Z a_96_88# a_28_418# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X31 Z a_96_88# a_28_418# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X32 Z a_96_88# a_28_418# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X33 Z a_96_88# a_28_418# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X34 Z a_96_88# a_28_418# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X35 Z a_96_88# a_28_418# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X36 Z a_96_88# a_28_418# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u
X37 Z a_96_88# a_28_418# VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u
C0 A TE_B 0.0989f
C1 A VDD 0.11979f
C2 A VSS 0.1522f
C3 A a_28_418# 0
C4 A a_925_88# 0.00203f
C5 A a_96_88# 0.18655f
C6 TE_B VDD 0.64476f
C7 TE_B VSS 0.24656f
C8 TE_B Z 0.00126f
C9 TE_B a_27_124# 0.04723f
C10 TE_B a_28_418# 0.08437f
C11 TE_B a_925_88# 0.4419f
C12 TE_B a_96_88# 0.13129f
C13 VDD VSS 0.45846f
C14 VDD Z 0.01167f
C15 VDD a_27_124# 0.0211f
C16 VDD a_28_418# 1.43586f
C17 VDD a_925_88# 0.0608f
C18 VDD a_96_88# 0.93184f
C19 VSS Z 0.04075f
C20 VSS a_27_124# 1.48386f
C21 VSS a_28_418# 0.04028f
C22 VSS a_925_88# 0.95336f
C23 VSS a_96_88# 0.84048f
C24 Z a_27_124# 0.73784f
C25 Z a_28_418# 0.736f
C26 Z a_925_88# 0
C27 Z a_96_88# 1.10712f
C28 a_27_124# a_28_418# 0.02024f
C29 a_27_124# a_925_88# 0.24644f
C30 a_27_124# a_96_88# 0.39414f
C31 a_28_418# a_925_88# 0.00295f
C32 a_28_418# a_96_88# 0.98754f
C33 a_925_88# a_96_88# 0.32059f
.ends
