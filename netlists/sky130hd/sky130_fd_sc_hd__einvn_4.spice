* sky130_fd_sc_hd__einvn_4 from the kit's layout (sky130_fd_sc_hd.gds), extracted by Magic with capacitance and no resistance; written by swbus extract with magic/extract.tcl, do not edit
.subckt sky130_fd_sc_hd__einvn_4 A TE_B VGND VNB VPB VPWR Z
X0 Z A a_215_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X1 Z A a_215_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 Z A a_215_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.10563 ps=0.975 w=0.65 l=0.15
X3 Z A a_215_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.182 ps=1.86 w=0.65 l=0.15
X4 VGND TE_B a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X5 VGND a_27_47# a_215_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X6 VGND a_27_47# a_215_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X7 VGND a_27_47# a_215_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.10563 ps=0.975 w=0.65 l=0.15
X8 VGND a_27_47# a_215_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X9 Z A a_204_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X10 Z A a_204_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X11 Z A a_204_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X12 Z A a_204_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X13 VPWR TE_B a_204_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.1269 ps=1.21 w=0.94 l=0.15
X14 VPWR TE_B a_204_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.1269 ps=1.21 w=0.94 l=0.15
X15 VPWR TE_B a_204_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.16025 pd=1.325 as=0.1269 ps=1.21 w=0.94 l=0.15
X16 VPWR TE_B a_204_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2444 pd=2.4 as=0.1269 ps=1.21 w=0.94 l=0.15
X17 VPWR TE_B a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.16025 pd=1.325 as=0.26 ps=2.52 w=1 l=0.15
C0 A TE_B 0.00587f
C1 A VGND 0.03911f
C2 A VNB 0.32397f
C3 A VPB 0.14806f
C4 A VPWR 0.03463f
C5 A Z 0.19422f
C6 A a_204_309# 0.09156f
C7 A a_215_47# 0.07961f
C8 A a_27_47# 0.03362f
C9 TE_B VGND 0.02561f
C10 TE_B VNB 0.222f
C11 TE_B VPB 0.18339f
C12 TE_B VPWR 0.1051f
C13 TE_B Z 0.00173f
C14 TE_B a_204_309# 0.07394f
C15 TE_B a_215_47# 0.00245f
C16 TE_B a_27_47# 0.25537f
C17 VGND VNB 0.56482f
C18 VGND VPB 0.00741f
C19 VGND VPWR 0.09763f
C20 VGND Z 0.02915f
C21 VGND a_204_309# 0.01155f
C22 VGND a_215_47# 0.49421f
C23 VGND a_27_47# 0.17601f
C24 VNB VPB 1.04774f
C25 VNB VPWR 0.45927f
C26 VNB Z 0.01374f
C27 VNB a_204_309# 0.02921f
C28 VNB a_215_47# 0.02595f
C29 VNB a_27_47# 0.29619f
C30 VPB VPWR 0.11286f
C31 VPB Z 0.01056f
C32 VPB a_204_309# 0.04891f
C33 VPB a_215_47# 0
C34 VPB a_27_47# 0.0413f
C35 VPWR Z 0.02182f
C36 VPWR a_204_309# 0.66372f
C37 VPWR a_215_47# 0.00614f
C38 VPWR a_27_47# 0.14616f
C39 Z a_204_309# 0.24754f
C40 Z a_215_47# 0.12965f
C41 Z a_27_47# 0.03254f
C42 a_204_309# a_215_47# 0.00543f
C43 a_204_309# a_27_47# 0.18624f
C44 a_215_47# a_27_47# 0.23726f
.ends
