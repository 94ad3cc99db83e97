* sky130_fd_sc_hdll__einvn_4 from the kit's layout (sky130_fd_sc_hdll.gds), extracted by Magic with capacitance and no resistance; written by swbus extract with magic/extract.tcl, do not edit
.subckt sky130_fd_sc_hdll__einvn_4 A TE_B VGND VNB VPB VPWR Z
X0 Z A a_235_47# VNB sky130_fd_pr__nfet_01v8 ad=0.104 pd=0.97 as=0.104 ps=0.97 w=0.65 l=0.15
X1 Z A a_235_47# VNB sky130_fd_pr__nfet_01v8 ad=0.104 pd=0.97 as=0.104 ps=0.97 w=0.65 l=0.15
X2 Z A a_235_47# VNB sky130_fd_pr__nfet_01v8 ad=0.104 pd=0.97 as=0.12188 ps=1.025 w=0.65 l=0.15
X3 Z A a_235_47# VNB sky130_fd_pr__nfet_01v8 ad=0.104 pd=0.97 as=0.2145 ps=1.96 w=0.65 l=0.15
X4 VGND TE_B a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.2015 pd=1.92 as=0.169 ps=1.82 w=0.65 l=0.15
X5 VGND a_27_47# a_235_47# VNB sky130_fd_pr__nfet_01v8 ad=0.104 pd=0.97 as=0.104 ps=0.97 w=0.65 l=0.15
X6 VGND a_27_47# a_235_47# VNB sky130_fd_pr__nfet_01v8 ad=0.104 pd=0.97 as=0.104 ps=0.97 w=0.65 l=0.15
X7 VGND a_27_47# a_235_47# VNB sky130_fd_pr__nfet_01v8 ad=0.104 pd=0.97 as=0.12188 ps=1.025 w=0.65 l=0.15
X8 VGND a_27_47# a_235_47# VNB sky130_fd_pr__nfet_01v8 ad=0.104 pd=0.97 as=0.169 ps=1.82 w=0.65 l=0.15
X9 Z A a_222_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.18
X10 Z A a_222_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.18
X11 Z A a_222_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.27 ps=2.54 w=1 l=0.18
X12 Z A a_222_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.27 ps=2.54 w=1 l=0.18
X13 VPWR TE_B a_222_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1363 pd=1.23 as=0.1363 ps=1.23 w=0.94 l=0.18
X14 VPWR TE_B a_222_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1363 pd=1.23 as=0.1363 ps=1.23 w=0.94 l=0.18
X15 VPWR TE_B a_222_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.16995 pd=1.345 as=0.1363 ps=1.23 w=0.94 l=0.18
X16 VPWR TE_B a_222_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2538 pd=2.42 as=0.1363 ps=1.23 w=0.94 l=0.18
X17 VPWR TE_B a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.16995 pd=1.345 as=0.27 ps=2.54 w=1 l=0.18
C0 A TE_B 0.00545f
C1 A VGND 0.03985f
C2 A VNB 0.33452f
C3 A VPB 0.15454f
C4 A VPWR 0.04258f
C5 A Z 0.21135f
C6 A a_222_309# 0.08543f
C7 A a_235_47# 0.07998f
C8 A a_27_47# 0.03202f
C9 TE_B VGND 0.02668f
C10 TE_B VNB 0.23809f
C11 TE_B VPB 0.20019f
C12 TE_B VPWR 0.11789f
C13 TE_B Z 0.00172f
C14 TE_B a_222_309# 0.08436f
C15 TE_B a_235_47# 0.00275f
C16 TE_B a_27_47# 0.27221f
C17 VGND VNB 0.60909f
C18 VGND VPB 0.00884f
C19 VGND VPWR 0.10665f
C20 VGND Z 0.03299f
C21 VGND a_222_309# 0.01181f
C22 VGND a_235_47# 0.52253f
C23 VGND a_27_47# 0.18616f
C24 VNB VPB 1.13634f
C25 VNB VPWR 0.49413f
C26 VNB Z 0.01445f
C27 VNB a_222_309# 0.02583f
C28 VNB a_235_47# 0.02805f
C29 VNB a_27_47# 0.32118f
C30 VPB VPWR 0.12902f
C31 VPB Z 0.01061f
C32 VPB a_222_309# 0.04705f
C33 VPB a_235_47# 0
C34 VPB a_27_47# 0.04423f
C35 VPWR Z 0.02473f
C36 VPWR a_222_309# 0.6565f
C37 VPWR a_235_47# 0.00722f
C38 VPWR a_27_47# 0.15264f
C39 Z a_222_309# 0.24826f
C40 Z a_235_47# 0.14494f
C41 Z a_27_47# 0.03204f
C42 a_222_309# a_235_47# 0.00521f
C43 a_222_309# a_27_47# 0.20673f
C44 a_235_47# a_27_47# 0.25988f
.ends
