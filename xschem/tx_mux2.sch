v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SELECT} -60 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=s}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=a}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=vss}
T {pass gates as in the latch} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=p5 lab=a}
C {lab_pin.sym} 340 0 0 0 {name=p6 lab=sb}
C {lab_pin.sym} 380 30 0 1 {name=p7 lab=x}
C {lab_pin.sym} 380 0 0 1 {name=p8 lab=vdd}
T {as M1} 400 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=p9 lab=x}
C {lab_pin.sym} 700 0 0 0 {name=p10 lab=sb}
C {lab_pin.sym} 740 30 0 1 {name=p11 lab=b}
C {lab_pin.sym} 740 0 0 1 {name=p12 lab=vss}
T {as M1} 760 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=p13 lab=b}
C {lab_pin.sym} 1060 0 0 0 {name=p14 lab=s}
C {lab_pin.sym} 1100 30 0 1 {name=p15 lab=x}
C {lab_pin.sym} 1100 0 0 1 {name=p16 lab=vdd}
T {as M1} 1120 -60 0 0 0.15 0.15 {}
T {OUTPUT} -60 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M5p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=p17 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=p18 lab=x}
C {lab_pin.sym} 20 350 0 1 {name=p19 lab=y}
C {lab_pin.sym} 20 320 0 1 {name=p20 lab=vdd}
T {drives one latch input} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 320 0 0 {name=M5n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 1 {name=p21 lab=y}
C {lab_pin.sym} 340 320 0 0 {name=p22 lab=x}
C {lab_pin.sym} 380 350 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 380 320 0 1 {name=p24 lab=vss}
T {half the p width for even edges} 400 260 0 0 0.15 0.15 {}
T {WIRE LOADS} -60 510 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=p25 lab=x}
C {lab_pin.sym} 0 670 0 0 {name=p26 lab=vss}
T {5 um of local metal at 0.1 fF/um} 20 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 360 640 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 360 610 0 0 {name=p27 lab=y}
C {lab_pin.sym} 360 670 0 0 {name=p28 lab=vss}
T {20 um to the capture latch at 0.1 fF/um} 380 580 0 0 0.15 0.15 {}
C {ipin.sym} -300 -300 0 0 {name=p29 lab=a}
C {ipin.sym} -300 -280 0 0 {name=p30 lab=b}
C {ipin.sym} -300 -260 0 0 {name=p31 lab=s}
C {ipin.sym} -300 -240 0 0 {name=p32 lab=sb}
C {opin.sym} -300 -220 0 0 {name=p33 lab=y}
C {iopin.sym} -300 -200 0 0 {name=p34 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p35 lab=vss}
