* sky130_fd_sc_hd__ebufn_8 from the kit's layout (sky130_fd_sc_hd.gds), extracted by Magic with capacitance and no resistance; written by swbus extract with magic/extract.tcl, do not edit
.subckt sky130_fd_sc_hd__ebufn_8 A TE_B VGND VNB VPB VPWR Z
X0 VGND A a_116_47# VNB sky130_fd_pr__nfet_01v8 ad=0.11537 pd=1.005 as=0.08775 ps=0.92 w=0.65 l=0.15
X1 VGND A a_116_47# VNB sky130_fd_pr__nfet_01v8 ad=0.19175 pd=1.89 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 VGND TE_B a_301_47# VNB sky130_fd_pr__nfet_01v8 ad=0.11537 pd=1.005 as=0.169 ps=1.82 w=0.65 l=0.15
X3 Z a_116_47# a_455_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X4 Z a_116_47# a_455_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X5 Z a_116_47# a_455_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X6 Z a_116_47# a_455_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X7 Z a_116_47# a_455_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X8 Z a_116_47# a_455_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X9 Z a_116_47# a_455_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.17225 ps=1.18 w=0.65 l=0.15
X10 Z a_116_47# a_455_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.182 ps=1.86 w=0.65 l=0.15
X11 VGND a_301_47# a_455_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X12 VGND a_301_47# a_455_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X13 VGND a_301_47# a_455_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X14 VGND a_301_47# a_455_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X15 VGND a_301_47# a_455_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X16 VGND a_301_47# a_455_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X17 VGND a_301_47# a_455_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X18 VGND a_301_47# a_455_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.17225 ps=1.18 w=0.65 l=0.15
X19 VPWR A a_116_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1775 pd=1.355 as=0.135 ps=1.27 w=1 l=0.15
X20 VPWR A a_116_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.295 pd=2.59 as=0.135 ps=1.27 w=1 l=0.15
X21 VPWR TE_B a_301_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1775 pd=1.355 as=0.26 ps=2.52 w=1 l=0.15
X22 VPWR TE_B a_407_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.1269 ps=1.21 w=0.94 l=0.15
X23 VPWR TE_B a_407_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.1269 ps=1.21 w=0.94 l=0.15
X24 VPWR TE_B a_407_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.1269 ps=1.21 w=0.94 l=0.15
X25 VPWR TE_B a_407_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.1269 ps=1.21 w=0.94 l=0.15
X26 VPWR TE_B a_407_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.1269 ps=1.21 w=0.94 l=0.15
X27 VPWR TE_B a_407_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.1269 ps=1.21 w=0.94 l=0.15
X28 VPWR TE_B a_407_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.2444 ps=2.4 w=0.94 l=0.15
X29 VPWR TE_B a_407_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.38275 ps=1.77 w=0.94 l=0.15
X30 Z a_116_47# a_407_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X31 Z a_116_47# a_407_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X32 Z a_116_47# a_407_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X33 Z a_116_47# a_407_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X34 Z a_116_47# a_407_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X35 Z a_116_47# a_407_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X36 Z a_116_47# a_407_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.28 ps=2.56 w=1 l=0.15
X37 Z a_116_47# a_407_309# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.38275 ps=1.77 w=1 l=0.15
C0 A TE_B 0.06564f
C1 A VGND 0.07372f
C2 A VNB 0.18012f
C3 A VPB 0.07281f
C4 A VPWR 0.08034f
C5 A a_116_47# 0.11731f
C6 A a_301_47# 0.00156f
C7 TE_B VGND 0.0605f
C8 TE_B VNB 0.26025f
C9 TE_B VPB 0.3407f
C10 TE_B VPWR 0.17389f
C11 TE_B Z 0.10178f
C12 TE_B a_116_47# 0.16132f
C13 TE_B a_301_47# 0.41741f
C14 TE_B a_407_309# 0.09941f
C15 TE_B a_455_47# 0.0022f
C16 VGND VNB 1.03503f
C17 VGND VPB 0.00568f
C18 VGND VPWR 0.06836f
C19 VGND Z 0.04586f
C20 VGND a_116_47# 0.40943f
C21 VGND a_301_47# 0.21263f
C22 VGND a_407_309# 0.00831f
C23 VGND a_455_47# 0.89507f
C24 VNB VPB 1.9337f
C25 VNB VPWR 0.84678f
C26 VNB Z 0.06173f
C27 VNB a_116_47# 0.50716f
C28 VNB a_301_47# 0.45601f
C29 VNB a_407_309# 0.02023f
C30 VNB a_455_47# 0.03242f
C31 VPB VPWR 0.19808f
C32 VPB Z 0.02966f
C33 VPB a_116_47# 0.2625f
C34 VPB a_301_47# 0.03967f
C35 VPB a_407_309# 0.02447f
C36 VPB a_455_47# 0
C37 VPWR Z 0.06237f
C38 VPWR a_116_47# 0.39304f
C39 VPWR a_301_47# 0.10572f
C40 VPWR a_407_309# 0.98984f
C41 VPWR a_455_47# 0.0033f
C42 Z a_116_47# 0.73983f
C43 Z a_301_47# 0.3514f
C44 Z a_407_309# 0.71432f
C45 Z a_455_47# 0.34152f
C46 a_116_47# a_301_47# 0.22106f
C47 a_116_47# a_407_309# 0.13585f
C48 a_116_47# a_455_47# 0.12271f
C49 a_301_47# a_407_309# 0.05154f
C50 a_301_47# a_455_47# 0.47912f
.ends
