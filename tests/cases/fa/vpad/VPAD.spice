* probe: a gate pad whose li1 runs up into the p band under a 2x1 mcon, between p columns with rail-end contacts
.subckt VPAD X Y Z VPWR VGND VPB VNB
*.PININFO X:I Y:I Z:I VPWR:B VGND:B VPB:B VNB:B
XMA1 b X VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMA2 e X VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.61 nf=1 m=1
XMB1 c Y b VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMB2 f Y e VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.61 nf=1 m=1
XMC1 VGND Z c VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMC2 VPWR Z f VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.61 nf=1 m=1
.ends
