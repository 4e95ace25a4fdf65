v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {32-bit ripple-carry adder: a column of FA_1 tiles (bit 0 at the bottom, every other row mirrored) beside a
column of taps; the taps tie the wells to the rails, so VPB is VPWR and VNB is VGND} -400 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=A[31:0]}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=B[31:0]}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=CI}
C {devices/opin.sym} -300 -300 0 0 {name=p4 lab=S[31:0]}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=CO}
C {devices/iopin.sym} -200 -300 0 0 {name=p6 lab=VPWR}
C {devices/iopin.sym} -200 -280 0 0 {name=p7 lab=VGND}
C {lucar_sc/FA_1.sym} 0 0 0 0 {name=xfa[31:0]}
C {devices/lab_pin.sym} -150 -50 0 0 {name=l1 lab=A[31:0]}
C {devices/lab_pin.sym} -150 -30 0 0 {name=l2 lab=B[31:0]}
C {devices/lab_pin.sym} -150 -10 0 0 {name=l3 lab=c[31:1],CI}
C {devices/lab_pin.sym} 150 -50 0 1 {name=l4 lab=S[31:0]}
C {devices/lab_pin.sym} 150 -30 0 1 {name=l5 lab=CO,c[31:1]}
C {devices/lab_pin.sym} 150 -10 0 1 {name=l6 lab=VPWR}
C {devices/lab_pin.sym} 150 10 0 1 {name=l7 lab=VGND}
C {devices/lab_pin.sym} 150 30 0 1 {name=l8 lab=VPWR}
C {devices/lab_pin.sym} 150 50 0 1 {name=l9 lab=VGND}
C {lucar_sc/TAP.sym} -600 0 0 0 {name=xtap[31:0]}
C {devices/lab_pin.sym} -450 -10 0 1 {name=l21 lab=VPWR}
C {devices/lab_pin.sym} -450 10 0 1 {name=l22 lab=VGND}
