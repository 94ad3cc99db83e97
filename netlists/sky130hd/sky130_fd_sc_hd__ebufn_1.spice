* sky130_fd_sc_hd__ebufn_1 from the kit's layout (sky130_fd_sc_hd.gds), extracted by Magic with capacitance and no resistance; written by swbus extract with magic/extract.tcl, do not edit
.subckt sky130_fd_sc_hd__ebufn_1 A TE_B VGND VNB VPB VPWR Z
X0 VGND A a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.09813 pd=1.005 as=0.1092 ps=1.36 w=0.42 l=0.15
X1 VGND TE_B a_193_369# VNB sky130_fd_pr__nfet_01v8 ad=0.09813 pd=1.005 as=0.2583 ps=2.07 w=0.42 l=0.15
X2 VGND a_193_369# a_531_47# VNB sky130_fd_pr__nfet_01v8 ad=0.2275 pd=2 as=0.06825 ps=0.86 w=0.65 l=0.15
X3 Z a_27_47# a_531_47# VNB sky130_fd_pr__nfet_01v8 ad=0.286 pd=2.18 as=0.06825 ps=0.86 w=0.65 l=0.15
X4 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15
X5 VPWR TE_B a_193_369# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15
X6 VPWR TE_B a_383_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.54 as=0.475 ps=1.95 w=1 l=0.15
X7 Z a_27_47# a_383_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.315 pd=2.63 as=0.475 ps=1.95 w=1 l=0.15
C0 A TE_B 0.06483f
C1 A VGND 0.01737f
C2 A VNB 0.16201f
C3 A VPB 0.06465f
C4 A VPWR 0.01721f
C5 A Z 0
C6 A a_193_369# 0.00204f
C7 A a_27_47# 0.15023f
C8 TE_B VGND 0.0199f
C9 TE_B VNB 0.17226f
C10 TE_B VPB 0.12796f
C11 TE_B VPWR 0.04252f
C12 TE_B Z 0.00859f
C13 TE_B a_193_369# 0.14417f
C14 TE_B a_27_47# 0.11191f
C15 VGND VNB 0.44016f
C16 VGND VPB 0.00775f
C17 VGND VPWR 0.07049f
C18 VGND Z 0.10274f
C19 VGND a_193_369# 0.03012f
C20 VGND a_27_47# 0.36157f
C21 VGND a_383_297# 0
C22 VGND a_531_47# 0.00554f
C23 VNB VPB 0.78196f
C24 VNB VPWR 0.35491f
C25 VNB Z 0.09766f
C26 VNB a_193_369# 0.08232f
C27 VNB a_27_47# 0.17699f
C28 VPB VPWR 0.08902f
C29 VPB Z 0.02961f
C30 VPB a_193_369# 0.04222f
C31 VPB a_27_47# 0.056f
C32 VPWR Z 0.24322f
C33 VPWR a_193_369# 0.14507f
C34 VPWR a_27_47# 0.10731f
C35 VPWR a_383_297# 0.00423f
C36 VPWR a_531_47# 0
C37 Z a_193_369# 0.10431f
C38 Z a_27_47# 0.11618f
C39 Z a_383_297# 0.05054f
C40 Z a_531_47# 0
C41 a_193_369# a_27_47# 0.25779f
C42 a_193_369# a_383_297# 0.00275f
C43 a_27_47# a_383_297# 0
C44 a_27_47# a_531_47# 0.00351f
.ends
