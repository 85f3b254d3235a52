v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PASS GATE LOAD} -60 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=vss}
T {one pass gate n device, as in tx_latch} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=p5 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=p6 lab=b}
C {lab_pin.sym} 380 30 0 1 {name=p7 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=p8 lab=vdd}
T {one pass gate p device, as in tx_latch} 400 -60 0 0 0.15 0.15 {}
C {ipin.sym} -300 -300 0 0 {name=p9 lab=a}
C {ipin.sym} -300 -280 0 0 {name=p10 lab=b}
C {iopin.sym} -300 -260 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 -240 0 0 {name=p12 lab=vss}
