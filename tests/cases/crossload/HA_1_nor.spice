* A half adder whose COUT reads its SUM output: COUT = NOR(SUM, nor), nor = NOR(A, B), SUM = AOI21(A, B; nor).
* HA_1 as it was at 5132e48 (its xschem netlist). The SUM pin's load slows A -> COUT: no NLDM table can hold it.
.subckt HA_1 A B SUM COUT VPWR VGND VPB VNB
XMA1 VGND nor SUM VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMA2 pm nor SUM VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.63 nf=1 m=1
XMB1 m B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMB2 VPWR B pm VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.63 nf=1 m=1
XMC1 SUM A m VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMC2 pm A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.63 nf=1 m=1
XMD1 VGND A nor VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMD2 pp A nor VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.63 nf=1 m=1
XME1 nor B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XME2 VPWR B pp VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.63 nf=1 m=1
XLA1 COUT SUM VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XLA2 pq SUM VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.63 nf=1 m=1
XLB1 VGND nor COUT VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XLB2 COUT nor pq VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.63 nf=1 m=1
.ends
