* a series n stack of unequal widths (XMA1 0.65, XMB1 0.55 um) whose shared column lies under a two-finger p
* device: the hook abuts XMB1 to XMA1, so no gap can open there without cutting XMA2
.subckt STEP A B Y VPWR VGND VPB VNB
*.PININFO A:I B:I Y:O VPWR:B VGND:B VPB:B VNB:B
XMA1 m A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMA2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.26 nf=2 m=1
XMB1 Y B m VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMB2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.63 nf=1 m=1
.ends
