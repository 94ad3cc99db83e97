* sky130_fd_sc_hdll__ebufn_1 from the kit's layout (sky130_fd_sc_hdll.gds), extracted by Magic with capacitance and no resistance; written by swbus extract with magic/extract.tcl, do not edit
.subckt sky130_fd_sc_hdll__ebufn_1 A TE_B VGND VNB VPB VPWR Z
X0 VGND A a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.09813 pd=1.005 as=0.1302 ps=1.46 w=0.42 l=0.15
X1 VGND TE_B a_211_369# VNB sky130_fd_pr__nfet_01v8 ad=0.09813 pd=1.005 as=0.2814 ps=2.18 w=0.42 l=0.15
X2 VGND a_211_369# a_543_47# VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.06825 ps=0.86 w=0.65 l=0.15
X3 Z a_27_47# a_543_47# VNB sky130_fd_pr__nfet_01v8 ad=0.3055 pd=2.24 as=0.06825 ps=0.86 w=0.65 l=0.15
X4 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0928 pd=0.93 as=0.1728 ps=1.82 w=0.64 l=0.18
X5 VPWR TE_B a_211_369# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0928 pd=0.93 as=0.1728 ps=1.82 w=0.64 l=0.18
X6 VPWR TE_B a_411_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.28 pd=2.56 as=0.44 ps=1.88 w=1 l=0.18
X7 Z a_27_47# a_411_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.395 pd=2.79 as=0.44 ps=1.88 w=1 l=0.18
C0 A TE_B 0.064f
C1 A VGND 0.01672f
C2 A VNB 0.1677f
C3 A VPB 0.06948f
C4 A VPWR 0.01897f
C5 A Z 0
C6 A a_211_369# 0.00203f
C7 A a_27_47# 0.15364f
C8 TE_B VGND 0.02101f
C9 TE_B VNB 0.18468f
C10 TE_B VPB 0.1345f
C11 TE_B VPWR 0.05055f
C12 TE_B Z 0.01049f
C13 TE_B a_211_369# 0.14608f
C14 TE_B a_27_47# 0.11444f
C15 VGND VNB 0.44345f
C16 VGND VPB 0.00781f
C17 VGND VPWR 0.07058f
C18 VGND Z 0.08708f
C19 VGND a_211_369# 0.02959f
C20 VGND a_27_47# 0.37187f
C21 VGND a_411_297# 0
C22 VGND a_543_47# 0.00554f
C23 VNB VPB 0.78196f
C24 VNB VPWR 0.35438f
C25 VNB Z 0.09404f
C26 VNB a_211_369# 0.07031f
C27 VNB a_27_47# 0.18077f
C28 VPB VPWR 0.09122f
C29 VPB Z 0.02104f
C30 VPB a_211_369# 0.03565f
C31 VPB a_27_47# 0.0551f
C32 VPWR Z 0.21807f
C33 VPWR a_211_369# 0.14331f
C34 VPWR a_27_47# 0.1131f
C35 VPWR a_411_297# 0.00455f
C36 VPWR a_543_47# 0
C37 Z a_211_369# 0.09903f
C38 Z a_27_47# 0.1066f
C39 Z a_411_297# 0.04647f
C40 Z a_543_47# 0
C41 a_211_369# a_27_47# 0.25735f
C42 a_211_369# a_411_297# 0.00312f
C43 a_27_47# a_411_297# 0
C44 a_27_47# a_543_47# 0.00358f
.ends
