v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {COMPLEMENT OF THE INPUT} -60 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=d}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=db}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=vdd}
T {as the tx_latch inverter, settles 1 UI before ck rises} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=p5 lab=db}
C {lab_pin.sym} 340 0 0 0 {name=p6 lab=d}
C {lab_pin.sym} 380 30 0 1 {name=p7 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=p8 lab=vss}
T {half the p width} 400 -60 0 0 0.15 0.15 {}
T {PASS GATES, SAME CLOCK EDGE} -60 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=p9 lab=xa}
C {lab_pin.sym} -20 380 0 0 {name=p10 lab=ck}
C {lab_pin.sym} 20 410 0 1 {name=p11 lab=d}
C {lab_pin.sym} 20 380 0 1 {name=p12 lab=vss}
T {as tx_latch} 40 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 380 0 0 {name=M3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 350 0 1 {name=p13 lab=d}
C {lab_pin.sym} 340 380 0 0 {name=p14 lab=ckb}
C {lab_pin.sym} 380 410 0 1 {name=p15 lab=xa}
C {lab_pin.sym} 380 380 0 1 {name=p16 lab=vdd}
T {as tx_latch} 400 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 380 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 350 0 1 {name=p17 lab=xb}
C {lab_pin.sym} 700 380 0 0 {name=p18 lab=ck}
C {lab_pin.sym} 740 410 0 1 {name=p19 lab=db}
C {lab_pin.sym} 740 380 0 1 {name=p20 lab=vss}
T {mirror of M2, so q and qb move on the same edge} 760 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 380 0 0 {name=M5 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 350 0 1 {name=p21 lab=db}
C {lab_pin.sym} 1060 380 0 0 {name=p22 lab=ckb}
C {lab_pin.sym} 1100 410 0 1 {name=p23 lab=xb}
C {lab_pin.sym} 1100 380 0 1 {name=p24 lab=vdd}
T {mirror of M3} 1120 320 0 0 0.15 0.15 {}
T {OUTPUTS} -60 630 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=M6p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=p25 lab=vdd}
C {lab_pin.sym} -20 760 0 0 {name=p26 lab=xa}
C {lab_pin.sym} 20 790 0 1 {name=p27 lab=qb}
C {lab_pin.sym} 20 760 0 1 {name=p28 lab=vdd}
T {drives a pulse generator data input and its wire, about 9 fF} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 760 0 0 {name=M6n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 730 0 1 {name=p29 lab=qb}
C {lab_pin.sym} 340 760 0 0 {name=p30 lab=xa}
C {lab_pin.sym} 380 790 0 1 {name=p31 lab=vss}
C {lab_pin.sym} 380 760 0 1 {name=p32 lab=vss}
T {half the p width, so q rising meets qb falling} 400 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 760 0 0 {name=M7p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 730 0 1 {name=p33 lab=vdd}
C {lab_pin.sym} 700 760 0 0 {name=p34 lab=xb}
C {lab_pin.sym} 740 790 0 1 {name=p35 lab=q}
C {lab_pin.sym} 740 760 0 1 {name=p36 lab=vdd}
T {as M6p} 760 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 760 0 0 {name=M7n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 730 0 1 {name=p37 lab=q}
C {lab_pin.sym} 1060 760 0 0 {name=p38 lab=xb}
C {lab_pin.sym} 1100 790 0 1 {name=p39 lab=vss}
C {lab_pin.sym} 1100 760 0 1 {name=p40 lab=vss}
T {as M6n} 1120 700 0 0 0.15 0.15 {}
T {WIRE LOADS} -60 1010 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1140 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 0 1110 0 0 {name=p41 lab=db}
C {lab_pin.sym} 0 1170 0 0 {name=p42 lab=vss}
T {5 um of local metal at 0.1 fF/um} 20 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 360 1140 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 360 1110 0 0 {name=p43 lab=xa}
C {lab_pin.sym} 360 1170 0 0 {name=p44 lab=vss}
T {5 um of local metal at 0.1 fF/um} 380 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 720 1140 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 720 1110 0 0 {name=p45 lab=xb}
C {lab_pin.sym} 720 1170 0 0 {name=p46 lab=vss}
T {5 um of local metal at 0.1 fF/um} 740 1080 0 0 0.15 0.15 {}
C {ipin.sym} -300 -300 0 0 {name=p47 lab=d}
C {ipin.sym} -300 -280 0 0 {name=p48 lab=ck}
C {ipin.sym} -300 -260 0 0 {name=p49 lab=ckb}
C {opin.sym} -300 -240 0 0 {name=p50 lab=q}
C {opin.sym} -300 -220 0 0 {name=p51 lab=qb}
C {iopin.sym} -300 -200 0 0 {name=p52 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p53 lab=vss}
