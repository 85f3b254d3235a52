v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INVERTER} -60 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=y}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=vdd}
T {drives 20 pass-gate and clock devices, about 12 fF, and 6 fF of wire} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=p5 lab=y}
C {lab_pin.sym} 340 0 0 0 {name=p6 lab=a}
C {lab_pin.sym} 380 30 0 1 {name=p7 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=p8 lab=vss}
T {half the p width for even edges} 400 -60 0 0 0.15 0.15 {}
T {WIRE LOADS} -60 250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 380 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 350 0 0 {name=p9 lab=y}
C {lab_pin.sym} 0 410 0 0 {name=p10 lab=vss}
T {10 um of local metal at 0.1 fF/um} 20 320 0 0 0.15 0.15 {}
C {ipin.sym} -300 -300 0 0 {name=p11 lab=a}
C {opin.sym} -300 -280 0 0 {name=p12 lab=y}
C {iopin.sym} -300 -260 0 0 {name=p13 lab=vdd}
C {iopin.sym} -300 -240 0 0 {name=p14 lab=vss}
