v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -300 0 0 {name=p_A lab=A}
C {devices/ipin.sym} -300 -280 0 0 {name=p_B lab=B}
C {devices/opin.sym} -200 -260 0 0 {name=p_SUM lab=SUM}
C {devices/opin.sym} -200 -240 0 0 {name=p_COUT lab=COUT}
C {devices/iopin.sym} -100 -240 0 0 {name=p_VPWR lab=VPWR}
C {devices/iopin.sym} -100 -220 0 0 {name=p_VGND lab=VGND}
C {devices/iopin.sym} -100 -200 0 0 {name=p_VPB lab=VPB}
C {devices/iopin.sym} -100 -180 0 0 {name=p_VNB lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MA1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l_MA1_S sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 20 70 0 0 {name=l_MA1_D sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} -20 100 0 1 {name=l_MA1_G sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 20 100 0 0 {name=l_MA1_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=MA2 L=0.15 W=0.63 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l_MA2_S sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l_MA2_D sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -20 -100 0 1 {name=l_MA2_G sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l_MA2_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MB1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 0 {name=l_MB1_S sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 320 70 0 0 {name=l_MB1_D sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 280 100 0 1 {name=l_MB1_G sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 100 0 0 {name=l_MB1_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -100 0 0 {name=MB2 L=0.15 W=0.63 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l_MB2_S sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l_MB2_D sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 280 -100 0 1 {name=l_MB2_G sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l_MB2_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MC1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l_MC1_S sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 620 70 0 0 {name=l_MC1_D sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 580 100 0 1 {name=l_MC1_G sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 620 100 0 0 {name=l_MC1_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -100 0 0 {name=MC2 L=0.15 W=0.63 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l_MC2_S sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l_MC2_D sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 580 -100 0 1 {name=l_MC2_G sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l_MC2_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MD1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 0 {name=l_MD1_S sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 920 70 0 0 {name=l_MD1_D sig_type=std_logic lab=nn}
C {devices/lab_pin.sym} 880 100 0 1 {name=l_MD1_G sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 920 100 0 0 {name=l_MD1_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -100 0 0 {name=MD2 L=0.15 W=0.63 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l_MD2_S sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l_MD2_D sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 880 -100 0 1 {name=l_MD2_G sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l_MD2_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=ME1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l_ME1_S sig_type=std_logic lab=nn}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l_ME1_D sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l_ME1_G sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l_ME1_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -100 0 0 {name=ME2 L=0.15 W=0.63 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l_ME2_S sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l_ME2_D sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 1180 -100 0 1 {name=l_ME2_G sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l_ME2_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} -600 100 0 0 {name=LA1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 130 0 0 {name=l_LA1_S sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} -580 70 0 0 {name=l_LA1_D sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} -620 100 0 1 {name=l_LA1_G sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} -580 100 0 0 {name=l_LA1_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -600 -100 0 0 {name=LA2 L=0.15 W=0.63 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -580 -130 0 0 {name=l_LA2_S sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} -580 -70 0 0 {name=l_LA2_D sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -620 -100 0 1 {name=l_LA2_G sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} -580 -100 0 0 {name=l_LA2_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=LB1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 130 0 0 {name=l_LB1_S sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} -280 70 0 0 {name=l_LB1_D sig_type=std_logic lab=COUT}
C {devices/lab_pin.sym} -320 100 0 1 {name=l_LB1_G sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} -280 100 0 0 {name=l_LB1_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 -100 0 0 {name=LB2 L=0.15 W=0.63 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 0 {name=l_LB2_S sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -280 -70 0 0 {name=l_LB2_D sig_type=std_logic lab=COUT}
C {devices/lab_pin.sym} -320 -100 0 1 {name=l_LB2_G sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l_LB2_B sig_type=std_logic lab=VPB}
