* The same half adder with both outputs driven by inverters from internal nodes: nand = NAND(A, B),
* xn = OAI21(A, B; nand) = XNOR(A, B), SUM = INV(xn), COUT = INV(nand). No output net is a gate inside the cell.
.subckt HA_1 A B SUM COUT VPWR VGND VPB VNB
XMA1 pm nand xn VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMA2 VPWR nand xn VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.63 nf=1 m=1
XMB1 VGND B pm VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMB2 m B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.63 nf=1 m=1
XMC1 pm A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMC2 xn A m VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.63 nf=1 m=1
XMD1 nn A nand VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMD2 VPWR A nand VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.63 nf=1 m=1
XME1 VGND B nn VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XME2 nand B VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.63 nf=1 m=1
XLA1 SUM xn VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XLA2 SUM xn VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.63 nf=1 m=1
XLB1 COUT nand VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XLB2 COUT nand VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.63 nf=1 m=1
.ends
