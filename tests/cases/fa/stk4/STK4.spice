.subckt STK4 Y VPWR VGND VPB VNB
*.PININFO Y:O VPWR:B VGND:B VPB:B VNB:B
XMA1 n1 a Y VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMA2 p1 a Y VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.63 nf=1 m=1
XMB1 n2 b n1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMB2 p2 b p1 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.63 nf=1 m=1
XMC1 n3 c n2 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMC2 p3 c p2 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.63 nf=1 m=1
XMD1 VGND d n3 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMD2 VPWR d p3 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.63 nf=1 m=1
.ends
