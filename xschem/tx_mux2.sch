v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INVERTING INPUT, WHILE S IS HIGH} -60 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=pa}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=vdd}
T {stack of two at twice the n width} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=p5 lab=pa}
C {lab_pin.sym} 340 0 0 0 {name=p6 lab=sb}
C {lab_pin.sym} 380 30 0 1 {name=p7 lab=y}
C {lab_pin.sym} 380 0 0 1 {name=p8 lab=vdd}
T {clock device next to the output} 400 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=p9 lab=y}
C {lab_pin.sym} 700 0 0 0 {name=p10 lab=s}
C {lab_pin.sym} 740 30 0 1 {name=p11 lab=na}
C {lab_pin.sym} 740 0 0 1 {name=p12 lab=vss}
T {clock device next to the output} 760 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=p13 lab=na}
C {lab_pin.sym} 1060 0 0 0 {name=p14 lab=a}
C {lab_pin.sym} 1100 30 0 1 {name=p15 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=p16 lab=vss}
T {y has 1.2 ns to settle, so the stack stays small} 1120 -60 0 0 0.15 0.15 {}
T {PASS GATE, WHILE S IS LOW} -60 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=p17 lab=y}
C {lab_pin.sym} -20 380 0 0 {name=p18 lab=sb}
C {lab_pin.sym} 20 410 0 1 {name=p19 lab=b}
C {lab_pin.sym} 20 380 0 1 {name=p20 lab=vss}
T {as the pass gates of tx_latch} 40 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 380 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 350 0 1 {name=p21 lab=b}
C {lab_pin.sym} 340 380 0 0 {name=p22 lab=s}
C {lab_pin.sym} 380 410 0 1 {name=p23 lab=y}
C {lab_pin.sym} 380 380 0 1 {name=p24 lab=vdd}
T {as M5, passes the high level} 400 320 0 0 0.15 0.15 {}
T {WIRE LOADS} -60 630 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 760 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 730 0 0 {name=p25 lab=y}
C {lab_pin.sym} 0 790 0 0 {name=p26 lab=vss}
T {20 um to the lane latch at 0.1 fF/um} 20 700 0 0 0.15 0.15 {}
C {ipin.sym} -300 -300 0 0 {name=p27 lab=a}
C {ipin.sym} -300 -280 0 0 {name=p28 lab=b}
C {ipin.sym} -300 -260 0 0 {name=p29 lab=s}
C {ipin.sym} -300 -240 0 0 {name=p30 lab=sb}
C {opin.sym} -300 -220 0 0 {name=p31 lab=y}
C {iopin.sym} -300 -200 0 0 {name=p32 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p33 lab=vss}
