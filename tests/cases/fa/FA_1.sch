v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -300 0 0 {name=p_A lab=A}
C {devices/ipin.sym} -300 -280 0 0 {name=p_B lab=B}
C {devices/ipin.sym} -300 -260 0 0 {name=p_CIN lab=CIN}
C {devices/opin.sym} -300 -240 0 0 {name=p_SUM lab=SUM}
C {devices/opin.sym} -300 -220 0 0 {name=p_COUT lab=COUT}
C {devices/iopin.sym} -300 -200 0 0 {name=p_VPWR lab=VPWR}
C {devices/iopin.sym} -300 -180 0 0 {name=p_VGND lab=VGND}
C {devices/iopin.sym} -300 -160 0 0 {name=p_VPB lab=VPB}
C {devices/iopin.sym} -300 -140 0 0 {name=p_VNB lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MC1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l_MC1n_D sig_type=std_logic lab=coutb}
C {devices/lab_pin.sym} 20 130 0 0 {name=l_MC1n_S sig_type=std_logic lab=nc1}
C {devices/lab_pin.sym} -20 100 0 1 {name=l_MC1n_G sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 100 0 0 {name=l_MC1n_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=MC1p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l_MC1p_D sig_type=std_logic lab=coutb}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l_MC1p_S sig_type=std_logic lab=pc1}
C {devices/lab_pin.sym} -20 -100 0 1 {name=l_MC1p_G sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l_MC1p_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MC2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l_MC2n_D sig_type=std_logic lab=nc1}
C {devices/lab_pin.sym} 320 130 0 0 {name=l_MC2n_S sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 280 100 0 1 {name=l_MC2n_G sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 100 0 0 {name=l_MC2n_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -100 0 0 {name=MC2p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l_MC2p_D sig_type=std_logic lab=pc1}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l_MC2p_S sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 280 -100 0 1 {name=l_MC2p_G sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l_MC2p_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MC3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l_MC3n_D sig_type=std_logic lab=coutb}
C {devices/lab_pin.sym} 620 130 0 0 {name=l_MC3n_S sig_type=std_logic lab=nc2}
C {devices/lab_pin.sym} 580 100 0 1 {name=l_MC3n_G sig_type=std_logic lab=CIN}
C {devices/lab_pin.sym} 620 100 0 0 {name=l_MC3n_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -100 0 0 {name=MC3p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l_MC3p_D sig_type=std_logic lab=coutb}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l_MC3p_S sig_type=std_logic lab=pc2}
C {devices/lab_pin.sym} 580 -100 0 1 {name=l_MC3p_G sig_type=std_logic lab=CIN}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l_MC3p_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MC4n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l_MC4n_D sig_type=std_logic lab=nc2}
C {devices/lab_pin.sym} 920 130 0 0 {name=l_MC4n_S sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 880 100 0 1 {name=l_MC4n_G sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 920 100 0 0 {name=l_MC4n_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -100 0 0 {name=MC4p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l_MC4p_D sig_type=std_logic lab=pc2}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l_MC4p_S sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 880 -100 0 1 {name=l_MC4p_G sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l_MC4p_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MC5n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l_MC5n_D sig_type=std_logic lab=nc2}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l_MC5n_S sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l_MC5n_G sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l_MC5n_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -100 0 0 {name=MC5p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l_MC5p_D sig_type=std_logic lab=pc2}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l_MC5p_S sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1180 -100 0 1 {name=l_MC5p_G sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l_MC5p_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MS1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l_MS1n_D sig_type=std_logic lab=sumb}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l_MS1n_S sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 1480 100 0 1 {name=l_MS1n_G sig_type=std_logic lab=coutb}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l_MS1n_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -100 0 0 {name=MS1p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 0 {name=l_MS1p_D sig_type=std_logic lab=sumb}
C {devices/lab_pin.sym} 1520 -70 0 0 {name=l_MS1p_S sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 1480 -100 0 1 {name=l_MS1p_G sig_type=std_logic lab=coutb}
C {devices/lab_pin.sym} 1520 -100 0 0 {name=l_MS1p_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MS2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l_MS2n_D sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l_MS2n_S sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1780 100 0 1 {name=l_MS2n_G sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l_MS2n_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -100 0 0 {name=MS2p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -130 0 0 {name=l_MS2p_D sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 1820 -70 0 0 {name=l_MS2p_S sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1780 -100 0 1 {name=l_MS2p_G sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1820 -100 0 0 {name=l_MS2p_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MS3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 70 0 0 {name=l_MS3n_D sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 2120 130 0 0 {name=l_MS3n_S sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2080 100 0 1 {name=l_MS3n_G sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2120 100 0 0 {name=l_MS3n_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 -100 0 0 {name=MS3p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -130 0 0 {name=l_MS3p_D sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 2120 -70 0 0 {name=l_MS3p_S sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2080 -100 0 1 {name=l_MS3p_G sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2120 -100 0 0 {name=l_MS3p_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MS4n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 0 0 {name=l_MS4n_D sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l_MS4n_S sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2380 100 0 1 {name=l_MS4n_G sig_type=std_logic lab=CIN}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l_MS4n_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 -100 0 0 {name=MS4p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -130 0 0 {name=l_MS4p_D sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 2420 -70 0 0 {name=l_MS4p_S sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2380 -100 0 1 {name=l_MS4p_G sig_type=std_logic lab=CIN}
C {devices/lab_pin.sym} 2420 -100 0 0 {name=l_MS4p_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2700 100 0 0 {name=MS5n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 70 0 0 {name=l_MS5n_D sig_type=std_logic lab=sumb}
C {devices/lab_pin.sym} 2720 130 0 0 {name=l_MS5n_S sig_type=std_logic lab=ns4}
C {devices/lab_pin.sym} 2680 100 0 1 {name=l_MS5n_G sig_type=std_logic lab=CIN}
C {devices/lab_pin.sym} 2720 100 0 0 {name=l_MS5n_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 -100 0 0 {name=MS5p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -130 0 0 {name=l_MS5p_D sig_type=std_logic lab=sumb}
C {devices/lab_pin.sym} 2720 -70 0 0 {name=l_MS5p_S sig_type=std_logic lab=ps4}
C {devices/lab_pin.sym} 2680 -100 0 1 {name=l_MS5p_G sig_type=std_logic lab=CIN}
C {devices/lab_pin.sym} 2720 -100 0 0 {name=l_MS5p_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=MS6n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 70 0 0 {name=l_MS6n_D sig_type=std_logic lab=ns4}
C {devices/lab_pin.sym} 3020 130 0 0 {name=l_MS6n_S sig_type=std_logic lab=ns5}
C {devices/lab_pin.sym} 2980 100 0 1 {name=l_MS6n_G sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l_MS6n_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 -100 0 0 {name=MS6p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -130 0 0 {name=l_MS6p_D sig_type=std_logic lab=ps4}
C {devices/lab_pin.sym} 3020 -70 0 0 {name=l_MS6p_S sig_type=std_logic lab=ps5}
C {devices/lab_pin.sym} 2980 -100 0 1 {name=l_MS6p_G sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 3020 -100 0 0 {name=l_MS6p_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 3300 100 0 0 {name=MS7n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 70 0 0 {name=l_MS7n_D sig_type=std_logic lab=ns5}
C {devices/lab_pin.sym} 3320 130 0 0 {name=l_MS7n_S sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3280 100 0 1 {name=l_MS7n_G sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 3320 100 0 0 {name=l_MS7n_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3300 -100 0 0 {name=MS7p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -130 0 0 {name=l_MS7p_D sig_type=std_logic lab=ps5}
C {devices/lab_pin.sym} 3320 -70 0 0 {name=l_MS7p_S sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 3280 -100 0 1 {name=l_MS7p_G sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 3320 -100 0 0 {name=l_MS7p_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 3600 100 0 0 {name=MI1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 70 0 0 {name=l_MI1n_D sig_type=std_logic lab=COUT}
C {devices/lab_pin.sym} 3620 130 0 0 {name=l_MI1n_S sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3580 100 0 1 {name=l_MI1n_G sig_type=std_logic lab=coutb}
C {devices/lab_pin.sym} 3620 100 0 0 {name=l_MI1n_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 -100 0 0 {name=MI1p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -130 0 0 {name=l_MI1p_D sig_type=std_logic lab=COUT}
C {devices/lab_pin.sym} 3620 -70 0 0 {name=l_MI1p_S sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 3580 -100 0 1 {name=l_MI1p_G sig_type=std_logic lab=coutb}
C {devices/lab_pin.sym} 3620 -100 0 0 {name=l_MI1p_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 3900 100 0 0 {name=MI2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 70 0 0 {name=l_MI2n_D sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 3920 130 0 0 {name=l_MI2n_S sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3880 100 0 1 {name=l_MI2n_G sig_type=std_logic lab=sumb}
C {devices/lab_pin.sym} 3920 100 0 0 {name=l_MI2n_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3900 -100 0 0 {name=MI2p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3920 -130 0 0 {name=l_MI2p_D sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 3920 -70 0 0 {name=l_MI2p_S sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 3880 -100 0 1 {name=l_MI2p_G sig_type=std_logic lab=sumb}
C {devices/lab_pin.sym} 3920 -100 0 0 {name=l_MI2p_B sig_type=std_logic lab=VPB}
