v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {32-request priority arbiter: REQ[0] has the highest priority. GRANT_1 tile k grants REQ[k] when no request
above it is present (k[k], the KILL of tile k-1) and passes KILL = REQ[k] | k[k] down. HGI: a request of a higher
group (tie it low when alone); ANY = KILL of the last tile, for the next group. A column of tiles beside a column
of taps; the taps tie the wells to the rails, so VPB is VPWR and VNB is VGND} -400 -460 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=REQ[31:0]}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=HGI}
C {devices/opin.sym} -300 -300 0 0 {name=p4 lab=GNT[31:0]}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=ANY}
C {devices/iopin.sym} -200 -300 0 0 {name=p6 lab=VPWR}
C {devices/iopin.sym} -200 -280 0 0 {name=p7 lab=VGND}
C {lucar_sc/GRANT_1.sym} 0 0 0 0 {name=xg[31:0]}
C {devices/lab_pin.sym} -150 -50 0 0 {name=l1 lab=REQ[31:0]}
C {devices/lab_pin.sym} -150 -30 0 0 {name=l2 lab=k[31:1],HGI}
C {devices/lab_pin.sym} 150 -50 0 1 {name=l4 lab=GNT[31:0]}
C {devices/lab_pin.sym} 150 -30 0 1 {name=l5 lab=ANY,k[31:1]}
C {devices/lab_pin.sym} 150 -10 0 1 {name=l6 lab=VPWR}
C {devices/lab_pin.sym} 150 10 0 1 {name=l7 lab=VGND}
C {devices/lab_pin.sym} 150 30 0 1 {name=l8 lab=VPWR}
C {devices/lab_pin.sym} 150 50 0 1 {name=l9 lab=VGND}
C {lucar_sc/TAP.sym} -600 0 0 0 {name=xtap[31:0]}
C {devices/lab_pin.sym} -450 -10 0 1 {name=l21 lab=VPWR}
C {devices/lab_pin.sym} -450 10 0 1 {name=l22 lab=VGND}
