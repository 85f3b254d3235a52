v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=9.3u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {base and trim gate load of one leg unit} 60 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=3.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 0 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l9 lab=in}
C {lab_pin.sym} 300 30 0 0 {name=l10 lab=vss}
T {gate route, 3 fF a unit as in the legs} 330 -10 0 0 0.15 0.15 {}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=in}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=vss}
