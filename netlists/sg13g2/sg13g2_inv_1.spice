* sg13g2_inv_1 from the kit's layout (sg13g2_stdcell.gds), extracted by Magic with capacitance and no resistance; written by swbus extract with magic/extract.tcl, do not edit
.subckt sg13g2_inv_1 Y A VDD VSS
X0 VSS A Y VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
X1 VDD A Y VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
C0 A VDD 0.11028f
C1 A VSS 0.17806f
C2 A Y 0.07236f
C3 VDD VSS 0.13996f
C4 VDD Y 0.17546f
C5 VSS Y 0.21734f
.ends
