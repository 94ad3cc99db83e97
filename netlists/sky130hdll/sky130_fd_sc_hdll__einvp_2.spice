* sky130_fd_sc_hdll__einvp_2 from the kit's layout (sky130_fd_sc_hdll.gds), extracted by Magic with capacitance and no resistance; written by swbus extract with magic/extract.tcl, do not edit
.subckt sky130_fd_sc_hdll__einvp_2 A TE VGND VNB VPB VPWR Z
X0 Z A a_214_47# VNB sky130_fd_pr__nfet_01v8 ad=0.12025 pd=1.02 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Z A a_214_47# VNB sky130_fd_pr__nfet_01v8 ad=0.12025 pd=1.02 as=0.23075 ps=2.01 w=0.65 l=0.15
X2 VGND TE a_214_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1075 pd=1.025 as=0.104 ps=0.97 w=0.65 l=0.15
X3 VGND TE a_214_47# VNB sky130_fd_pr__nfet_01v8 ad=0.195 pd=1.9 as=0.104 ps=0.97 w=0.65 l=0.15
X4 VGND TE a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1075 pd=1.025 as=0.1092 ps=1.36 w=0.42 l=0.15
X5 Z A a_235_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.21745 ps=1.44 w=1 l=0.18
X6 Z A a_235_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.27 ps=2.54 w=1 l=0.18
X7 VPWR TE a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1728 pd=1.82 as=0.1728 ps=1.82 w=0.64 l=0.18
X8 VPWR a_27_47# a_235_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1363 pd=1.23 as=0.21745 ps=1.44 w=0.94 l=0.18
X9 VPWR a_27_47# a_235_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1363 pd=1.23 as=0.2538 ps=2.42 w=0.94 l=0.18
C0 A TE 0.00396f
C1 A VGND 0.02324f
C2 A VNB 0.21445f
C3 A VPB 0.08283f
C4 A VPWR 0.02127f
C5 A Z 0.13384f
C6 A a_214_47# 0.05279f
C7 A a_235_309# 0.05887f
C8 A a_27_47# 0.02502f
C9 TE VGND 0.04966f
C10 TE VNB 0.29055f
C11 TE VPB 0.11427f
C12 TE VPWR 0.02367f
C13 TE Z 0
C14 TE a_214_47# 0.02063f
C15 TE a_235_309# 0.00451f
C16 TE a_27_47# 0.2158f
C17 VGND VNB 0.43496f
C18 VGND VPB 0.00874f
C19 VGND VPWR 0.07112f
C20 VGND Z 0.01301f
C21 VGND a_214_47# 0.29655f
C22 VGND a_235_309# 0.00746f
C23 VGND a_27_47# 0.12968f
C24 VNB VPB 0.78196f
C25 VNB VPWR 0.35323f
C26 VNB Z 0.01647f
C27 VNB a_214_47# 0.03241f
C28 VNB a_235_309# 0.02601f
C29 VNB a_27_47# 0.15954f
C30 VPB VPWR 0.09423f
C31 VPB Z 0.00573f
C32 VPB a_214_47# 0.00138f
C33 VPB a_235_309# 0.02601f
C34 VPB a_27_47# 0.1034f
C35 VPWR Z 0.01254f
C36 VPWR a_214_47# 0.00424f
C37 VPWR a_235_309# 0.34604f
C38 VPWR a_27_47# 0.17018f
C39 Z a_214_47# 0.06582f
C40 Z a_235_309# 0.11f
C41 Z a_27_47# 0.02043f
C42 a_214_47# a_235_309# 0.01659f
C43 a_214_47# a_27_47# 0.10069f
C44 a_235_309# a_27_47# 0.14102f
.ends
