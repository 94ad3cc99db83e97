* sky130_fd_sc_hdll__inv_1 from the kit's layout (sky130_fd_sc_hdll.gds), extracted by Magic with capacitance and no resistance; written by swbus extract with magic/extract.tcl, do not edit
.subckt sky130_fd_sc_hdll__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.2015 pd=1.92 as=0.169 ps=1.82 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.54 as=0.27 ps=2.54 w=1 l=0.18
C0 A VGND 0.0557f
C1 A VNB 0.14527f
C2 A VPB 0.05214f
C3 A VPWR 0.05606f
C4 A Y 0.04195f
C5 VGND VNB 0.23752f
C6 VGND VPB 0.00755f
C7 VGND VPWR 0.03023f
C8 VGND Y 0.118f
C9 VNB VPB 0.33898f
C10 VNB VPWR 0.20047f
C11 VNB Y 0.10886f
C12 VPB VPWR 0.06054f
C13 VPB Y 0.02177f
C14 VPWR Y 0.14209f
.ends
