v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOSING CLOCK INVERTER} -60 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -490 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -20 -460 0 0 {name=p2 lab=cka}
C {lab_pin.sym} 20 -430 0 1 {name=p3 lab=ckn}
C {lab_pin.sym} 20 -460 0 1 {name=p4 lab=vdd}
T {sized with M3 so the pulse closes as fast as it opens} 90 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -340 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=p5 lab=ckn}
C {lab_pin.sym} -20 -340 0 0 {name=p6 lab=cka}
C {lab_pin.sym} 20 -310 0 1 {name=p7 lab=vss}
C {lab_pin.sym} 20 -340 0 1 {name=p8 lab=vss}
T {ckn falls 1 UI before the window opens} 90 -350 0 0 0.15 0.15 {}
T {DATA AND OPENING CLOCK} 740 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=M7 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=p9 lab=vdd}
C {lab_pin.sym} 780 -600 0 0 {name=p10 lab=d}
C {lab_pin.sym} 820 -570 0 1 {name=p11 lab=x}
C {lab_pin.sym} 820 -600 0 1 {name=p12 lab=vdd}
T {small, x rises only after the window has closed} 890 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -480 0 0 {name=M8 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M7, ckb falls after the window has closed, when M3 already holds out low} 890 -490 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -510 0 1 {name=p13 lab=vdd}
C {lab_pin.sym} 780 -480 0 0 {name=p14 lab=ckb}
C {lab_pin.sym} 820 -450 0 1 {name=p15 lab=x}
C {lab_pin.sym} 820 -480 0 1 {name=p16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -360 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -390 0 1 {name=p17 lab=x}
C {lab_pin.sym} 780 -360 0 0 {name=p18 lab=ckb}
C {lab_pin.sym} 820 -330 0 1 {name=p19 lab=nx}
C {lab_pin.sym} 820 -360 0 1 {name=p20 lab=vss}
T {ckb next to x, the late input, 2u sets the opening delay} 890 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -240 0 0 {name=M10 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=p21 lab=nx}
C {lab_pin.sym} 780 -240 0 0 {name=p22 lab=d}
C {lab_pin.sym} 820 -210 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 820 -240 0 1 {name=p24 lab=vss}
T {d settles at least 150 ps before ckb rises} 890 -250 0 0 0.15 0.15 {}
T {3u opens the window 3 to 4 ps sooner, so the bit after the merge stays 1 UI with Mdis} 890 -230 0 0 0.15 0.15 {}
T {OUTPUT STAGE} -60 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p25 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=p26 lab=ckn}
C {lab_pin.sym} 20 30 0 1 {name=p27 lab=a}
C {lab_pin.sym} 20 0 0 1 {name=p28 lab=vdd}
T {series pair, twice M3 for equal edges into the merge input} 90 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=p29 lab=a}
C {lab_pin.sym} -20 120 0 0 {name=p30 lab=x}
C {lab_pin.sym} 20 150 0 1 {name=p31 lab=out}
C {lab_pin.sym} 20 120 0 1 {name=p32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=p33 lab=out}
C {lab_pin.sym} -20 240 0 0 {name=p34 lab=ckn}
C {lab_pin.sym} 20 270 0 1 {name=p35 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=p36 lab=vss}
T {closing edge, 1.5u closes the window as fast as it opens against the drawn row's wires} 90 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=p37 lab=out}
C {lab_pin.sym} -20 360 0 0 {name=p38 lab=x}
C {lab_pin.sym} 20 390 0 1 {name=p39 lab=vss}
C {lab_pin.sym} 20 360 0 1 {name=p40 lab=vss}
T {holds out low while d is low} 90 350 0 0 0.15 0.15 {}
T {DISCHARGE PULL-DOWN} 740 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mdis l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p41 lab=a}
C {lab_pin.sym} 780 0 0 0 {name=p42 lab=ckn}
C {lab_pin.sym} 820 30 0 1 {name=p43 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=p44 lab=vss}
T {clears a when the window closes, so a cannot feed out through M2} 890 -10 0 0 0.15 0.15 {}
T {1u empties a within the fall of out} 890 10 0 0 0.15 0.15 {}
T {WIRE LOADS} 1540 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=C1 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=p45 lab=out}
C {lab_pin.sym} 1600 30 0 0 {name=p46 lab=vss}
T {local wire to the cell edge, 15 um at 0.1 fF/um} 1660 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 120 0 0 {name=C2 model=cparasitic C=9.5f spiceprefix=X}
C {lab_pin.sym} 1600 90 0 0 {name=p47 lab=a}
C {lab_pin.sym} 1600 150 0 0 {name=p48 lab=vss}
T {M1 to M2 and Mdis, 9.1 to 9.6 fF in the drawn 4:1 row} 1660 110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 240 0 0 {name=C3 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 1600 210 0 0 {name=p49 lab=x}
C {lab_pin.sym} 1600 270 0 0 {name=p50 lab=vss}
T {NAND to M2 and M4, 11.6 to 11.9 fF in the drawn 4:1 row} 1660 230 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 360 0 0 {name=C4 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 1600 330 0 0 {name=p51 lab=ckn}
C {lab_pin.sym} 1600 390 0 0 {name=p52 lab=vss}
T {inverter to three gates, 11.2 to 14 fF in the drawn 4:1 row} 1660 350 0 0 0.15 0.15 {}
C {ipin.sym} -400 -560 0 0 {name=p53 lab=d}
C {ipin.sym} -400 -540 0 0 {name=p54 lab=cka}
C {ipin.sym} -400 -520 0 0 {name=p55 lab=ckb}
C {opin.sym} -400 -500 0 0 {name=p56 lab=out}
C {iopin.sym} -400 -480 0 0 {name=p57 lab=vdd}
C {iopin.sym} -400 -460 0 0 {name=p58 lab=vss}
