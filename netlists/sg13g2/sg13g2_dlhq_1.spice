* sg13g2_dlhq_1 from the kit's layout (sg13g2_stdcell.gds), extracted by Magic with capacitance and no resistance; written by swbus extract with magic/extract.tcl, do not edit
.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
X0 VSS D a_145_468# VSS sg13_lv_nmos ad=0.187p pd=1.78u as=0.187p ps=1.78u w=0.55u l=0.13u
X1 VSS GATE a_600_157# VSS sg13_lv_nmos ad=0.84042p pd=5.545u as=0.2516p ps=2.16u w=0.74u l=0.13u
X2 VSS a_145_468# a_279_129# VSS sg13_lv_nmos ad=0.20065p pd=1.505u as=0.23375p ps=2.16u w=0.74u l=0.13u
X3 Q a_423_370# VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.84042p ps=5.545u w=0.74u l=0.13u
X4 VSS a_423_370# a_552_193# VSS sg13_lv_nmos ad=0.20065p pd=1.505u as=50.4f ps=0.66u w=0.42u l=0.13u
X5 VSS a_600_157# a_713_93# VSS sg13_lv_nmos ad=0.84042p pd=5.545u as=0.2516p ps=2.16u w=0.74u l=0.13u
X6 a_552_193# a_600_157# a_626_193# VSS sg13_lv_nmos ad=50.4f pd=0.66u as=0.12815p ps=1.175u w=0.42u l=0.13u
X7 VSS a_626_193# a_423_370# VSS sg13_lv_nmos ad=0.84042p pd=5.545u as=0.2516p ps=2.16u w=0.74u l=0.13u
X8 a_279_129# a_713_93# a_626_193# VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.12815p ps=1.175u w=0.74u l=0.13u
X9 VDD D a_145_468# VDD sg13_lv_pmos ad=0.2856p pd=2.36u as=0.2856p ps=2.36u w=0.84u l=0.13u
X10 VDD GATE a_600_157# VDD sg13_lv_pmos ad=0.203p pd=1.5u as=0.2856p ps=2.36u w=0.84u l=0.13u
X11 VDD a_145_468# a_257_436# VDD sg13_lv_pmos ad=0.89207p pd=5.955u as=0.34p ps=2.68u w=1u l=0.13u
X12 Q a_423_370# VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.203p ps=1.5u w=1.12u l=0.13u
X13 VDD a_423_370# a_449_436# VDD sg13_lv_pmos ad=0.89207p pd=5.955u as=0.1428p ps=1.52u w=0.42u l=0.13u
X14 VDD a_600_157# a_713_93# VDD sg13_lv_pmos ad=0.89207p pd=5.955u as=0.2856p ps=2.36u w=0.84u l=0.13u
X15 a_257_436# a_600_157# a_626_193# VDD sg13_lv_pmos ad=0.41365p pd=3.11u as=0.1847p ps=1.41u w=1u l=0.13u
X16 VDD a_626_193# a_423_370# VDD sg13_lv_pmos ad=0.89207p pd=5.955u as=0.3808p ps=2.92u w=1.12u l=0.13u
X17 a_449_436# a_713_93# a_626_193# VDD sg13_lv_pmos ad=0.1899p pd=1.81u as=0.1847p ps=1.41u w=0.42u l=0.13u
C0 D VDD 0.12264f
C1 D VSS 0.16753f
C2 D a_145_468# 0.20409f
C3 D a_257_436# 0
C4 D a_279_129# 0
C5 GATE Q 0.00649f
C6 GATE VDD 0.06688f
C7 GATE VSS 0.06366f
C8 GATE a_423_370# 0.12796f
C9 GATE a_449_436# 0
C10 GATE a_600_157# 0.16438f
C11 GATE a_626_193# 0
C12 GATE a_713_93# 0
C13 Q VDD 0.20976f
C14 Q VSS 0.12459f
C15 Q a_423_370# 0.25706f
C16 Q a_600_157# 0.00775f
C17 VDD VSS 0.35495f
C18 VDD a_145_468# 0.26052f
C19 VDD a_257_436# 0.22184f
C20 VDD a_279_129# 0.01105f
C21 VDD a_423_370# 0.18568f
C22 VDD a_449_436# 0.13685f
C23 VDD a_600_157# 0.48172f
C24 VDD a_626_193# 0.1028f
C25 VDD a_713_93# 0.14984f
C26 VSS a_145_468# 0.2233f
C27 VSS a_257_436# 0.00221f
C28 VSS a_279_129# 0.27083f
C29 VSS a_423_370# 0.98544f
C30 VSS a_449_436# 0
C31 VSS a_600_157# 0.1682f
C32 VSS a_626_193# 0.15024f
C33 VSS a_713_93# 0.09337f
C34 a_145_468# a_257_436# 0.19862f
C35 a_145_468# a_279_129# 0.17568f
C36 a_145_468# a_423_370# 0.024f
C37 a_145_468# a_449_436# 0.00192f
C38 a_145_468# a_600_157# 0.00154f
C39 a_145_468# a_626_193# 0.01054f
C40 a_145_468# a_713_93# 0
C41 a_257_436# a_279_129# 0.02596f
C42 a_257_436# a_423_370# 0.0069f
C43 a_257_436# a_449_436# 0.19247f
C44 a_257_436# a_600_157# 0.00296f
C45 a_257_436# a_626_193# 0.00783f
C46 a_279_129# a_423_370# 0.37118f
C47 a_279_129# a_449_436# 0.02161f
C48 a_279_129# a_552_193# 0.00501f
C49 a_279_129# a_600_157# 0.00775f
C50 a_279_129# a_626_193# 0.38617f
C51 a_279_129# a_713_93# 0.0057f
C52 a_423_370# a_449_436# 0.01048f
C53 a_423_370# a_600_157# 0.16385f
C54 a_423_370# a_626_193# 0.1821f
C55 a_423_370# a_713_93# 0.37748f
C56 a_449_436# a_600_157# 0.14748f
C57 a_449_436# a_626_193# 0.20582f
C58 a_449_436# a_713_93# 0.00991f
C59 a_552_193# a_626_193# 0.00358f
C60 a_600_157# a_626_193# 0.40062f
C61 a_600_157# a_713_93# 0.91879f
C62 a_626_193# a_713_93# 0.16841f
.ends
