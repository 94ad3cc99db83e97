* an ebufn whose output stage is missing, so no output edge is ever measured
.subckt sg13g2_ebufn_2 Z A TE_B VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
RZ Z VSS 1meg
RT TE_B VSS 1meg
.ends
