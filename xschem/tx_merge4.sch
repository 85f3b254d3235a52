v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LANES 0 AND 1} -60 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M1 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -20 -240 0 0 {name=p2 lab=p0}
C {lab_pin.sym} 20 -210 0 1 {name=p3 lab=s01t}
C {lab_pin.sym} 20 -240 0 1 {name=p4 lab=vdd}
T {stack of two, 2.2u with the 1.98u pull-down so the 22 fF to the NAND rises fast enough to hold the bit length at the pad at every corner} 90 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M2 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=p5 lab=s01t}
C {lab_pin.sym} -20 -120 0 0 {name=p6 lab=p1}
C {lab_pin.sym} 20 -90 0 1 {name=p7 lab=n01}
C {lab_pin.sym} 20 -120 0 1 {name=p8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p9 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=p10 lab=p1}
C {lab_pin.sym} 20 30 0 1 {name=p11 lab=s01u}
C {lab_pin.sym} 20 0 0 1 {name=p12 lab=vdd}
T {inputs swapped against the first stack, so both lanes see the same delay} 90 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M4 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=p13 lab=s01u}
C {lab_pin.sym} -20 120 0 0 {name=p14 lab=p0}
C {lab_pin.sym} 20 150 0 1 {name=p15 lab=n01}
C {lab_pin.sym} 20 120 0 1 {name=p16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M5 l=0.13u w=1.98u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=p17 lab=n01}
C {lab_pin.sym} -20 240 0 0 {name=p18 lab=p0}
C {lab_pin.sym} 20 270 0 1 {name=p19 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=p20 lab=vss}
T {1.1 times the first size, as the pull-up, so the switching point stays and only the edges get faster} 90 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M6 l=0.13u w=1.98u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=p21 lab=n01}
C {lab_pin.sym} -20 360 0 0 {name=p22 lab=p1}
C {lab_pin.sym} 20 390 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 20 360 0 1 {name=p24 lab=vss}
T {LANES 2 AND 3} 740 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -240 0 0 {name=M7 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=p25 lab=vdd}
C {lab_pin.sym} 780 -240 0 0 {name=p26 lab=p2}
C {lab_pin.sym} 820 -210 0 1 {name=p27 lab=s23t}
C {lab_pin.sym} 820 -240 0 1 {name=p28 lab=vdd}
T {same sizes as lanes 0 and 1} 890 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -120 0 0 {name=M8 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 1 {name=p29 lab=s23t}
C {lab_pin.sym} 780 -120 0 0 {name=p30 lab=p3}
C {lab_pin.sym} 820 -90 0 1 {name=p31 lab=n23}
C {lab_pin.sym} 820 -120 0 1 {name=p32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M9 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p33 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=p34 lab=p3}
C {lab_pin.sym} 820 30 0 1 {name=p35 lab=s23u}
C {lab_pin.sym} 820 0 0 1 {name=p36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 120 0 0 {name=M10 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=p37 lab=s23u}
C {lab_pin.sym} 780 120 0 0 {name=p38 lab=p2}
C {lab_pin.sym} 820 150 0 1 {name=p39 lab=n23}
C {lab_pin.sym} 820 120 0 1 {name=p40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=M11 l=0.13u w=1.98u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=p41 lab=n23}
C {lab_pin.sym} 780 240 0 0 {name=p42 lab=p2}
C {lab_pin.sym} 820 270 0 1 {name=p43 lab=vss}
C {lab_pin.sym} 820 240 0 1 {name=p44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=M12 l=0.13u w=1.98u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=p45 lab=n23}
C {lab_pin.sym} 780 360 0 0 {name=p46 lab=p3}
C {lab_pin.sym} 820 390 0 1 {name=p47 lab=vss}
C {lab_pin.sym} 820 360 0 1 {name=p48 lab=vss}
T {OUTPUT NAND} 1540 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -240 0 0 {name=M13 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 1 {name=p49 lab=vdd}
C {lab_pin.sym} 1580 -240 0 0 {name=p50 lab=n01}
C {lab_pin.sym} 1620 -210 0 1 {name=p51 lab=out}
C {lab_pin.sym} 1620 -240 0 1 {name=p52 lab=vdd}
T {drives 15 fF of pre-driver and 10 fF of wire} 1690 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -120 0 0 {name=M14 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -150 0 1 {name=p53 lab=vdd}
C {lab_pin.sym} 1580 -120 0 0 {name=p54 lab=n23}
C {lab_pin.sym} 1620 -90 0 1 {name=p55 lab=out}
C {lab_pin.sym} 1620 -120 0 1 {name=p56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=p57 lab=out}
C {lab_pin.sym} 1580 0 0 0 {name=p58 lab=n01}
C {lab_pin.sym} 1620 30 0 1 {name=p59 lab=s0}
C {lab_pin.sym} 1620 0 0 1 {name=p60 lab=vss}
T {2u per series pair against the 4u pull-up, stacks mirrored as in the NOR gates} 1690 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 90 0 1 {name=p61 lab=s0}
C {lab_pin.sym} 1580 120 0 0 {name=p62 lab=n23}
C {lab_pin.sym} 1620 150 0 1 {name=p63 lab=vss}
C {lab_pin.sym} 1620 120 0 1 {name=p64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=p65 lab=out}
C {lab_pin.sym} 1580 240 0 0 {name=p66 lab=n23}
C {lab_pin.sym} 1620 270 0 1 {name=p67 lab=s1}
C {lab_pin.sym} 1620 240 0 1 {name=p68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 360 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=p69 lab=s1}
C {lab_pin.sym} 1580 360 0 0 {name=p70 lab=n01}
C {lab_pin.sym} 1620 390 0 1 {name=p71 lab=vss}
C {lab_pin.sym} 1620 360 0 1 {name=p72 lab=vss}
T {WIRE LOADS} 2340 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2400 -240 0 0 {name=C1 model=cparasitic C=22f spiceprefix=X}
C {lab_pin.sym} 2400 -270 0 0 {name=p73 lab=n01}
C {lab_pin.sym} 2400 -210 0 0 {name=p74 lab=vss}
T {NOR to NAND across a generator, 20.6 to 22.1 fF in the drawn 4:1 row} 2460 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 -120 0 0 {name=C2 model=cparasitic C=22f spiceprefix=X}
C {lab_pin.sym} 2400 -150 0 0 {name=p75 lab=n23}
C {lab_pin.sym} 2400 -90 0 0 {name=p76 lab=vss}
T {NOR to NAND across a generator, 20.6 to 22.1 fF in the drawn 4:1 row} 2460 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=C3 model=cparasitic C=1.0f spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=p77 lab=out}
C {lab_pin.sym} 2400 30 0 0 {name=p78 lab=vss}
T {output to the cell edge, 10 um at 0.1 fF/um} 2460 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 120 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 90 0 0 {name=p86 lab=s01t}
C {lab_pin.sym} 2400 150 0 0 {name=p87 lab=vss}
T {inner nodes of the NOR stacks, 4.4 to 4.9 fF in the drawn 4:1 row} 2460 110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 240 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 210 0 0 {name=p88 lab=s01u}
C {lab_pin.sym} 2400 270 0 0 {name=p89 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 360 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 330 0 0 {name=p90 lab=s23t}
C {lab_pin.sym} 2400 390 0 0 {name=p91 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 480 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 450 0 0 {name=p92 lab=s23u}
C {lab_pin.sym} 2400 510 0 0 {name=p93 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 600 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=p94 lab=s0}
C {lab_pin.sym} 2400 630 0 0 {name=p95 lab=vss}
T {inner nodes of the NAND stacks, 4.7 to 5.3 fF in the drawn 4:1 row} 2460 590 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 720 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 690 0 0 {name=p96 lab=s1}
C {lab_pin.sym} 2400 750 0 0 {name=p97 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p79 lab=p0}
C {ipin.sym} -400 -320 0 0 {name=p80 lab=p1}
C {ipin.sym} -400 -300 0 0 {name=p81 lab=p2}
C {ipin.sym} -400 -280 0 0 {name=p82 lab=p3}
C {opin.sym} -400 -260 0 0 {name=p83 lab=out}
C {iopin.sym} -400 -240 0 0 {name=p84 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p85 lab=vss}
