* written by swbus.cdl from pair.cdl: M lines as sky130_fd_pr__* subcircuits (m, w, l, mult, sa, sb, sd kept; topography, area, perim dropped)
* nfet_01v8 narrower than 0.42 um as special_nfet_01v8
.SUBCKT pair A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMMN Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
XMMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt l=0.18 w=1.0 m=2 mult=1 sa=0.265 sb=0.265 sd=0.28
.ENDS pair

