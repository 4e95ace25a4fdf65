v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=A[1:0]}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=B[1:0]}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=CI}
C {devices/opin.sym} -300 -300 0 0 {name=p4 lab=S[1:0]}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=CO}
C {devices/iopin.sym} -200 -300 0 0 {name=p6 lab=VPWR}
C {devices/iopin.sym} -200 -280 0 0 {name=p7 lab=VGND}
C {devices/iopin.sym} -200 -260 0 0 {name=p8 lab=VPB}
C {devices/iopin.sym} -200 -240 0 0 {name=p9 lab=VNB}
C {lucar_sc/FA_1.sym} 0 0 0 0 {name=xb0}
C {devices/lab_pin.sym} -150 -50 0 0 {name=l1 lab=A[0]}
C {devices/lab_pin.sym} -150 -30 0 0 {name=l2 lab=B[0]}
C {devices/lab_pin.sym} -150 -10 0 0 {name=l3 lab=CI}
C {devices/lab_pin.sym} 150 -50 0 1 {name=l4 lab=S[0]}
C {devices/lab_pin.sym} 150 -30 0 1 {name=l5 lab=C1}
C {devices/lab_pin.sym} 150 -10 0 1 {name=l6 lab=VPWR}
C {devices/lab_pin.sym} 150 10 0 1 {name=l7 lab=VGND}
C {devices/lab_pin.sym} 150 30 0 1 {name=l8 lab=VPB}
C {devices/lab_pin.sym} 150 50 0 1 {name=l9 lab=VNB}
C {lucar_sc/FA_1.sym} 0 300 0 0 {name=xc0}
C {devices/lab_pin.sym} -150 250 0 0 {name=l11 lab=A[1]}
C {devices/lab_pin.sym} -150 270 0 0 {name=l12 lab=B[1]}
C {devices/lab_pin.sym} -150 290 0 0 {name=l13 lab=C1}
C {devices/lab_pin.sym} 150 250 0 1 {name=l14 lab=S[1]}
C {devices/lab_pin.sym} 150 270 0 1 {name=l15 lab=CO}
C {devices/lab_pin.sym} 150 290 0 1 {name=l16 lab=VPWR}
C {devices/lab_pin.sym} 150 310 0 1 {name=l17 lab=VGND}
C {devices/lab_pin.sym} 150 330 0 1 {name=l18 lab=VPB}
C {devices/lab_pin.sym} 150 350 0 1 {name=l19 lab=VNB}
C {lucar_sc/TAP.sym} -600 0 0 0 {name=xa0}
C {devices/lab_pin.sym} -450 -10 0 1 {name=l21 lab=VPWR}
C {devices/lab_pin.sym} -450 10 0 1 {name=l22 lab=VGND}
C {devices/lab_pin.sym} -450 30 0 1 {name=l23 lab=VPB}
C {devices/lab_pin.sym} -450 50 0 1 {name=l24 lab=VNB}
