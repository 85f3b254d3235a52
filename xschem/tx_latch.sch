v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PASS GATE} -60 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=ck}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=d}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=vss}
T {0.3u settles x in under 100 ps at slow, a light load on the clock} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=p5 lab=d}
C {lab_pin.sym} 340 0 0 0 {name=p6 lab=ckb}
C {lab_pin.sym} 380 30 0 1 {name=p7 lab=x}
C {lab_pin.sym} 380 0 0 1 {name=p8 lab=vdd}
T {as M1, passes the high level} 400 -60 0 0 0.15 0.15 {}
T {OUTPUT INVERTER} -60 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=M3p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=p9 lab=vdd}
C {lab_pin.sym} -20 380 0 0 {name=p10 lab=x}
C {lab_pin.sym} 20 410 0 1 {name=p11 lab=qb}
C {lab_pin.sym} 20 380 0 1 {name=p12 lab=vdd}
T {drives one pass gate and 2 fF of wire} 40 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 380 0 0 {name=M3n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 350 0 1 {name=p13 lab=qb}
C {lab_pin.sym} 340 380 0 0 {name=p14 lab=x}
C {lab_pin.sym} 380 410 0 1 {name=p15 lab=vss}
C {lab_pin.sym} 380 380 0 1 {name=p16 lab=vss}
T {half the p width for even edges} 400 320 0 0 0.15 0.15 {}
T {WIRE LOADS} -60 630 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 760 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 0 730 0 0 {name=p17 lab=x}
C {lab_pin.sym} 0 790 0 0 {name=p18 lab=vss}
T {5 um of local metal at 0.1 fF/um} 20 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 360 760 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 360 730 0 0 {name=p19 lab=qb}
C {lab_pin.sym} 360 790 0 0 {name=p20 lab=vss}
T {20 um to the next cell at 0.1 fF/um} 380 700 0 0 0.15 0.15 {}
C {ipin.sym} -300 -300 0 0 {name=p21 lab=d}
C {ipin.sym} -300 -280 0 0 {name=p22 lab=ck}
C {ipin.sym} -300 -260 0 0 {name=p23 lab=ckb}
C {opin.sym} -300 -240 0 0 {name=p24 lab=qb}
C {iopin.sym} -300 -220 0 0 {name=p25 lab=vdd}
C {iopin.sym} -300 -200 0 0 {name=p26 lab=vss}
