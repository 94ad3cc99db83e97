* sky130_fd_sc_hdll__ebufn_8 from the kit's layout (sky130_fd_sc_hdll.gds), extracted by Magic with capacitance and no resistance; written by swbus extract with magic/extract.tcl, do not edit
* ports labelled in the layout as text, not as pins: TE_B
.subckt sky130_fd_sc_hdll__ebufn_8 A TE_B VGND VNB VPB VPWR Z
X0 VGND A a_124_297# VNB sky130_fd_pr__nfet_01v8 ad=0.11537 pd=1.005 as=0.104 ps=0.97 w=0.65 l=0.15
X1 VGND A a_124_297# VNB sky130_fd_pr__nfet_01v8 ad=0.22425 pd=1.99 as=0.104 ps=0.97 w=0.65 l=0.15
X2 VGND TE_B a_321_47# VNB sky130_fd_pr__nfet_01v8 ad=0.11537 pd=1.005 as=0.2015 ps=1.92 w=0.65 l=0.15
X3 Z a_124_297# a_485_47# VNB sky130_fd_pr__nfet_01v8 ad=0.104 pd=0.97 as=0.104 ps=0.97 w=0.65 l=0.15
X4 Z a_124_297# a_485_47# VNB sky130_fd_pr__nfet_01v8 ad=0.104 pd=0.97 as=0.104 ps=0.97 w=0.65 l=0.15
X5 Z a_124_297# a_485_47# VNB sky130_fd_pr__nfet_01v8 ad=0.104 pd=0.97 as=0.104 ps=0.97 w=0.65 l=0.15
X6 Z a_124_297# a_485_47# VNB sky130_fd_pr__nfet_01v8 ad=0.104 pd=0.97 as=0.104 ps=0.97 w=0.65 l=0.15
X7 Z a_124_297# a_485_47# VNB sky130_fd_pr__nfet_01v8 ad=0.104 pd=0.97 as=0.104 ps=0.97 w=0.65 l=0.15
X8 Z a_124_297# a_485_47# VNB sky130_fd_pr__nfet_01v8 ad=0.104 pd=0.97 as=0.1885 ps=1.23 w=0.65 l=0.15
X9 Z a_124_297# a_485_47# VNB sky130_fd_pr__nfet_01v8 ad=0.12025 pd=1.02 as=0.104 ps=0.97 w=0.65 l=0.15
X10 Z a_124_297# a_485_47# VNB sky130_fd_pr__nfet_01v8 ad=0.12025 pd=1.02 as=0.182 ps=1.86 w=0.65 l=0.15
X11 VGND a_321_47# a_485_47# VNB sky130_fd_pr__nfet_01v8 ad=0.12025 pd=1.02 as=0.12025 ps=1.02 w=0.65 l=0.15
X12 VGND a_321_47# a_485_47# VNB sky130_fd_pr__nfet_01v8 ad=0.12025 pd=1.02 as=0.12025 ps=1.02 w=0.65 l=0.15
X13 VGND a_321_47# a_485_47# VNB sky130_fd_pr__nfet_01v8 ad=0.12025 pd=1.02 as=0.12025 ps=1.02 w=0.65 l=0.15
X14 VGND a_321_47# a_485_47# VNB sky130_fd_pr__nfet_01v8 ad=0.12025 pd=1.02 as=0.12025 ps=1.02 w=0.65 l=0.15
X15 VGND a_321_47# a_485_47# VNB sky130_fd_pr__nfet_01v8 ad=0.12025 pd=1.02 as=0.12025 ps=1.02 w=0.65 l=0.15
X16 VGND a_321_47# a_485_47# VNB sky130_fd_pr__nfet_01v8 ad=0.12025 pd=1.02 as=0.12025 ps=1.02 w=0.65 l=0.15
X17 VGND a_321_47# a_485_47# VNB sky130_fd_pr__nfet_01v8 ad=0.12025 pd=1.02 as=0.1885 ps=1.23 w=0.65 l=0.15
X18 VGND a_321_47# a_485_47# VNB sky130_fd_pr__nfet_01v8 ad=0.12025 pd=1.02 as=0.2015 ps=1.92 w=0.65 l=0.15
X19 VPWR A a_124_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1875 pd=1.375 as=0.145 ps=1.29 w=1 l=0.18
X20 VPWR A a_124_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.305 pd=2.61 as=0.145 ps=1.29 w=1 l=0.18
X21 VPWR TE_B a_321_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1875 pd=1.375 as=0.27 ps=2.54 w=1 l=0.18
X22 VPWR TE_B a_437_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1598 pd=1.28 as=0.1598 ps=1.28 w=0.94 l=0.18
X23 VPWR TE_B a_437_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1598 pd=1.28 as=0.1598 ps=1.28 w=0.94 l=0.18
X24 VPWR TE_B a_437_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1598 pd=1.28 as=0.1598 ps=1.28 w=0.94 l=0.18
X25 VPWR TE_B a_437_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1598 pd=1.28 as=0.1598 ps=1.28 w=0.94 l=0.18
X26 VPWR TE_B a_437_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1598 pd=1.28 as=0.1598 ps=1.28 w=0.94 l=0.18
X27 VPWR TE_B a_437_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1598 pd=1.28 as=0.1598 ps=1.28 w=0.94 l=0.18
X28 VPWR TE_B a_437_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1598 pd=1.28 as=0.2538 ps=2.42 w=0.94 l=0.18
X29 VPWR TE_B a_437_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1598 pd=1.28 as=0.41745 ps=1.84 w=0.94 l=0.18
X30 Z a_124_297# a_437_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.18
X31 Z a_124_297# a_437_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.18
X32 Z a_124_297# a_437_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.18
X33 Z a_124_297# a_437_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.18
X34 Z a_124_297# a_437_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.18
X35 Z a_124_297# a_437_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.18
X36 Z a_124_297# a_437_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.18
X37 Z a_124_297# a_437_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.41745 ps=1.84 w=1 l=0.18
C0 A TE_B 0.06957f
C1 A VGND 0.07284f
C2 A VNB 0.19274f
C3 A VPB 0.07892f
C4 A VPWR 0.08684f
C5 A a_124_297# 0.1143f
C6 A a_321_47# 0.00167f
C7 TE_B VGND 0.06568f
C8 TE_B VNB 0.29324f
C9 TE_B VPB 0.40006f
C10 TE_B VPWR 0.20012f
C11 TE_B Z 0.12282f
C12 TE_B a_124_297# 0.17041f
C13 TE_B a_321_47# 0.48095f
C14 TE_B a_437_309# 0.11395f
C15 TE_B a_485_47# 0.00251f
C16 VGND VNB 1.17289f
C17 VGND VPB 0.00706f
C18 VGND VPWR 0.07537f
C19 VGND Z 0.0515f
C20 VGND a_124_297# 0.45785f
C21 VGND a_321_47# 0.2277f
C22 VGND a_437_309# 0.00914f
C23 VGND a_485_47# 1.01302f
C24 VNB VPB 2.19949f
C25 VNB VPWR 0.95378f
C26 VNB Z 0.06468f
C27 VNB a_124_297# 0.56228f
C28 VNB a_321_47# 0.54472f
C29 VNB a_437_309# 0.01992f
C30 VNB a_485_47# 0.03569f
C31 VPB VPWR 0.22624f
C32 VPB Z 0.03186f
C33 VPB a_124_297# 0.28789f
C34 VPB a_321_47# 0.04286f
C35 VPB a_437_309# 0.02731f
C36 VPB a_485_47# 0
C37 VPWR Z 0.07327f
C38 VPWR a_124_297# 0.42938f
C39 VPWR a_321_47# 0.113f
C40 VPWR a_437_309# 1.09299f
C41 VPWR a_485_47# 0.00365f
C42 Z a_124_297# 0.82885f
C43 Z a_321_47# 0.41635f
C44 Z a_437_309# 0.82192f
C45 Z a_485_47# 0.38167f
C46 a_124_297# a_321_47# 0.24542f
C47 a_124_297# a_437_309# 0.16054f
C48 a_124_297# a_485_47# 0.13616f
C49 a_321_47# a_437_309# 0.05173f
C50 a_321_47# a_485_47# 0.5512f
.ends
