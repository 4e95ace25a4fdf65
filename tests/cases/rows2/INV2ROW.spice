* two inverters in a double-height cell: A -> Y in the bottom row, B -> Z in the mirrored top row
.subckt INV2ROW A Y B Z VPWR VGND VPB VNB
*.PININFO A:I Y:O B:I Z:O VPWR:B VGND:B VPB:B VNB:B
XMA1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMA2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.63 nf=1 m=1
XMB1 Z B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMB2 Z B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.63 nf=1 m=1
.ends
