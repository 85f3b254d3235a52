v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TAPER} -60 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1p l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=n1}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=vdd}
T {about 7 fF input, a light load on the 50 ohm clock source, p/n 2.3 so rise and fall match} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M1n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=p5 lab=n1}
C {lab_pin.sym} 340 0 0 0 {name=p6 lab=in}
C {lab_pin.sym} 380 30 0 1 {name=p7 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=p8 lab=vss}
T {sets the stage size, p follows} 400 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M2p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=p9 lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=p10 lab=n1}
C {lab_pin.sym} 740 30 0 1 {name=p11 lab=n2}
C {lab_pin.sym} 740 0 0 1 {name=p12 lab=vdd}
T {taper of about 4.5, p/n 2.3 so rise and fall match} 760 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M2n l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=p13 lab=n2}
C {lab_pin.sym} 1060 0 0 0 {name=p14 lab=n1}
C {lab_pin.sym} 1100 30 0 1 {name=p15 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=p16 lab=vss}
T {sets the stage size, p follows} 1120 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M3p l=0.13u w=69u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=p17 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=p18 lab=n2}
C {lab_pin.sym} 20 350 0 1 {name=p19 lab=n3}
C {lab_pin.sym} 20 320 0 1 {name=p20 lab=vdd}
T {taper of about 4.3, p/n 2.3 so rise and fall match} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 320 0 0 {name=M3n l=0.13u w=30u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 1 {name=p21 lab=n3}
C {lab_pin.sym} 340 320 0 0 {name=p22 lab=n2}
C {lab_pin.sym} 380 350 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 380 320 0 1 {name=p24 lab=vss}
T {sets the stage size, p follows} 400 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 320 0 0 {name=M4p l=0.13u w=240u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 1 {name=p25 lab=vdd}
C {lab_pin.sym} 700 320 0 0 {name=p26 lab=n3}
C {lab_pin.sym} 740 350 0 1 {name=p27 lab=out}
C {lab_pin.sym} 740 320 0 1 {name=p28 lab=vdd}
T {fanout of about 3 into the 1.1 pF clock net with every segment's drawn clock wire, for a 20-80 % edge near 54 ps at slow, p/n 2.3 so rise and fall match} 760 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 320 0 0 {name=M4n l=0.13u w=104u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 1 {name=p29 lab=out}
C {lab_pin.sym} 1060 320 0 0 {name=p30 lab=n3}
C {lab_pin.sym} 1100 350 0 1 {name=p31 lab=vss}
C {lab_pin.sym} 1100 320 0 1 {name=p32 lab=vss}
T {sets the stage size, p follows} 1120 260 0 0 0.15 0.15 {}
T {WIRE LOADS} -60 510 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=p33 lab=n1}
C {lab_pin.sym} 0 670 0 0 {name=p34 lab=vss}
T {15 um of local metal at 0.2 fF/um} 20 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 360 640 0 0 {name=C2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 360 610 0 0 {name=p35 lab=n2}
C {lab_pin.sym} 360 670 0 0 {name=p36 lab=vss}
T {40 um of metal at 0.2 fF/um} 380 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 720 640 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 720 610 0 0 {name=p37 lab=n3}
C {lab_pin.sym} 720 670 0 0 {name=p38 lab=vss}
T {100 um across the wide output stage at 0.2 fF/um} 740 580 0 0 0.15 0.15 {}
C {ipin.sym} -300 -300 0 0 {name=p39 lab=in}
C {opin.sym} -300 -280 0 0 {name=p40 lab=out}
C {iopin.sym} -300 -260 0 0 {name=p41 lab=vdd}
C {iopin.sym} -300 -240 0 0 {name=p42 lab=vss}
