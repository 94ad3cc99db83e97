* sky130_fd_sc_hdll__dlrtp_1 from the kit's layout (sky130_fd_sc_hdll.gds), extracted by Magic with capacitance and no resistance; written by swbus extract with magic/extract.tcl, do not edit
.subckt sky130_fd_sc_hdll__dlrtp_1 D GATE RESET_B VGND VNB VPB VPWR Q
X0 VGND D a_319_369# VNB sky130_fd_pr__nfet_01v8 ad=0.06195 pd=0.715 as=0.1092 ps=1.36 w=0.42 l=0.15
X1 VGND GATE a_27_363# VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X2 VGND RESET_B a_981_47# VNB sky130_fd_pr__nfet_01v8 ad=0.10887 pd=0.985 as=0.08287 ps=0.905 w=0.65 l=0.15
X3 VGND a_27_363# a_203_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X4 a_604_47# a_27_363# a_708_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0741 pd=0.79 as=0.0441 ps=0.63 w=0.42 l=0.15
X5 VGND a_319_369# a_500_47# VNB sky130_fd_pr__nfet_01v8 ad=0.06195 pd=0.715 as=0.0741 ps=0.79 w=0.42 l=0.15
X6 a_750_21# a_604_47# a_981_47# VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08287 ps=0.905 w=0.65 l=0.15
X7 Q a_750_21# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.10887 ps=0.985 w=0.65 l=0.15
X8 VGND a_750_21# a_708_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0441 ps=0.63 w=0.42 l=0.15
X9 VPWR D a_319_369# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0928 pd=0.93 as=0.1728 ps=1.82 w=0.64 l=0.18
X10 VPWR GATE a_27_363# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0928 pd=0.93 as=0.1728 ps=1.82 w=0.64 l=0.18
X11 VPWR RESET_B a_750_21# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.18
X12 a_604_47# a_203_47# a_702_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0609 pd=0.71 as=0.063 ps=0.72 w=0.42 l=0.18
X13 VPWR a_27_363# a_203_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0928 pd=0.93 as=0.1728 ps=1.82 w=0.64 l=0.18
X14 a_503_369# a_27_363# a_604_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.10105 pd=0.985 as=0.0609 ps=0.71 w=0.42 l=0.18
X15 VPWR a_319_369# a_503_369# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0928 pd=0.93 as=0.10105 ps=0.985 w=0.64 l=0.18
X16 VPWR a_604_47# a_750_21# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2349 pd=1.725 as=0.145 ps=1.29 w=1 l=0.18
X17 Q a_750_21# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.54 as=0.145 ps=1.29 w=1 l=0.18
X18 VPWR a_750_21# a_702_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2349 pd=1.725 as=0.063 ps=0.72 w=0.42 l=0.18
X19 a_500_47# a_203_47# a_604_47# VNB sky130_fd_pr__special_nfet_01v8 ad=0.0741 pd=0.79 as=0.0741 ps=0.79 w=0.36 l=0.15
C0 D VGND 0.02263f
C1 D VNB 0.11614f
C2 D VPB 0.07738f
C3 D VPWR 0.02311f
C4 D a_203_47# 0.03659f
C5 D a_27_363# 0.04484f
C6 D a_319_369# 0.20386f
C7 D a_604_47# 0
C8 GATE VGND 0.02116f
C9 GATE VNB 0.16467f
C10 GATE VPB 0.07107f
C11 GATE VPWR 0.02003f
C12 GATE a_203_47# 0.00189f
C13 GATE a_27_363# 0.22921f
C14 Q RESET_B 0.00328f
C15 Q VGND 0.11759f
C16 Q VNB 0.09894f
C17 Q VPB 0.02072f
C18 Q VPWR 0.11032f
C19 Q a_203_47# 0
C20 Q a_27_363# 0
C21 Q a_604_47# 0
C22 Q a_750_21# 0.09303f
C23 Q a_981_47# 0
C24 RESET_B VGND 0.0396f
C25 RESET_B VNB 0.05858f
C26 RESET_B VPB 0.02667f
C27 RESET_B VPWR 0.0242f
C28 RESET_B a_203_47# 0
C29 RESET_B a_27_363# 0
C30 RESET_B a_604_47# 0.06264f
C31 RESET_B a_750_21# 0.16644f
C32 RESET_B a_981_47# 0.00415f
C33 VGND VNB 0.74037f
C34 VGND VPB 0.01311f
C35 VGND VPWR 0.0715f
C36 VGND a_203_47# 0.08529f
C37 VGND a_27_363# 0.18417f
C38 VGND a_319_369# 0.08968f
C39 VGND a_500_47# 0.009f
C40 VGND a_604_47# 0.15039f
C41 VGND a_702_413# 0
C42 VGND a_708_47# 0.00324f
C43 VGND a_750_21# 0.15032f
C44 VGND a_981_47# 0.01126f
C45 VNB VPB 1.31353f
C46 VNB VPWR 0.56943f
C47 VNB a_203_47# 0.10956f
C48 VNB a_27_363# 0.26693f
C49 VNB a_319_369# 0.09209f
C50 VNB a_604_47# 0.12881f
C51 VNB a_750_21# 0.18445f
C52 VPB VPWR 0.16523f
C53 VPB a_203_47# 0.08473f
C54 VPB a_27_363# 0.19329f
C55 VPB a_319_369# 0.06444f
C56 VPB a_604_47# 0.07155f
C57 VPB a_750_21# 0.15546f
C58 VPWR a_203_47# 0.23559f
C59 VPWR a_27_363# 0.17876f
C60 VPWR a_319_369# 0.13212f
C61 VPWR a_503_369# 0.01397f
C62 VPWR a_604_47# 0.1393f
C63 VPWR a_702_413# 0.00302f
C64 VPWR a_708_47# 0
C65 VPWR a_750_21# 0.26285f
C66 VPWR a_981_47# 0.00115f
C67 a_203_47# a_27_363# 0.55429f
C68 a_203_47# a_319_369# 0.19267f
C69 a_203_47# a_500_47# 0
C70 a_203_47# a_503_369# 0.00519f
C71 a_203_47# a_604_47# 0.1801f
C72 a_203_47# a_750_21# 0.04196f
C73 a_27_363# a_319_369# 0.13537f
C74 a_27_363# a_500_47# 0.0036f
C75 a_27_363# a_503_369# 0.00481f
C76 a_27_363# a_604_47# 0.02857f
C77 a_27_363# a_750_21# 0.07259f
C78 a_319_369# a_500_47# 0.00168f
C79 a_319_369# a_604_47# 0.00826f
C80 a_500_47# a_604_47# 0.00327f
C81 a_503_369# a_604_47# 0.00281f
C82 a_604_47# a_702_413# 0.0066f
C83 a_604_47# a_708_47# 0.00457f
C84 a_604_47# a_750_21# 0.24081f
C85 a_708_47# a_750_21# 0
C86 a_750_21# a_981_47# 0.00462f
.ends
