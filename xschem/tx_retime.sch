v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MASTER} -60 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=ckb}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=d}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=vss}
T {master as in tx_latch, open while ck is low} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=p5 lab=d}
C {lab_pin.sym} 340 0 0 0 {name=p6 lab=ck}
C {lab_pin.sym} 380 30 0 1 {name=p7 lab=x}
C {lab_pin.sym} 380 0 0 1 {name=p8 lab=vdd}
T {as M1} 400 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=p9 lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=p10 lab=x}
C {lab_pin.sym} 740 30 0 1 {name=p11 lab=m}
C {lab_pin.sym} 740 0 0 1 {name=p12 lab=vdd}
T {drives two clocked inverter gates} 760 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=p13 lab=m}
C {lab_pin.sym} 1060 0 0 0 {name=p14 lab=x}
C {lab_pin.sym} 1100 30 0 1 {name=p15 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=p16 lab=vss}
T {half the p width for even edges} 1120 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=p17 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=p18 lab=m}
C {lab_pin.sym} 20 350 0 1 {name=p19 lab=fbp}
C {lab_pin.sym} 20 320 0 1 {name=p20 lab=vdd}
T {keeper, off while transparent} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 320 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 1 {name=p21 lab=fbp}
C {lab_pin.sym} 340 320 0 0 {name=p22 lab=ckb}
C {lab_pin.sym} 380 350 0 1 {name=p23 lab=x}
C {lab_pin.sym} 380 320 0 1 {name=p24 lab=vdd}
T {keeper} 400 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 320 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 1 {name=p25 lab=x}
C {lab_pin.sym} 700 320 0 0 {name=p26 lab=ck}
C {lab_pin.sym} 740 350 0 1 {name=p27 lab=fbn}
C {lab_pin.sym} 740 320 0 1 {name=p28 lab=vss}
T {keeper} 760 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 320 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 1 {name=p29 lab=fbn}
C {lab_pin.sym} 1060 320 0 0 {name=p30 lab=m}
C {lab_pin.sym} 1100 350 0 1 {name=p31 lab=vss}
C {lab_pin.sym} 1100 320 0 1 {name=p32 lab=vss}
T {keeper} 1120 260 0 0 0.15 0.15 {}
T {CLOCKED INVERTERS} -60 510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M9 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=p33 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=p34 lab=m}
C {lab_pin.sym} 20 670 0 1 {name=p35 lab=up}
C {lab_pin.sym} 20 640 0 1 {name=p36 lab=vdd}
T {clocked inverters fed from both master nodes, so s and sb move on the same clock edge} 40 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 640 0 0 {name=M10 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 610 0 1 {name=p37 lab=up}
C {lab_pin.sym} 340 640 0 0 {name=p38 lab=ckb}
C {lab_pin.sym} 380 670 0 1 {name=p39 lab=s}
C {lab_pin.sym} 380 640 0 1 {name=p40 lab=vdd}
T {p stack 2.5 against n stack 1 sets q and qb within 2 ps} 400 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 640 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 610 0 1 {name=p41 lab=s}
C {lab_pin.sym} 700 640 0 0 {name=p42 lab=ck}
C {lab_pin.sym} 740 670 0 1 {name=p43 lab=down}
C {lab_pin.sym} 740 640 0 1 {name=p44 lab=vss}
T {clock devices next to the output node} 760 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 640 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 610 0 1 {name=p45 lab=down}
C {lab_pin.sym} 1060 640 0 0 {name=p46 lab=m}
C {lab_pin.sym} 1100 670 0 1 {name=p47 lab=vss}
C {lab_pin.sym} 1100 640 0 1 {name=p48 lab=vss}
T {as M11} 1120 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M13 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=p49 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=p50 lab=x}
C {lab_pin.sym} 20 990 0 1 {name=p51 lab=upb}
C {lab_pin.sym} 20 960 0 1 {name=p52 lab=vdd}
T {mirror of M9} 40 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 960 0 0 {name=M14 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 930 0 1 {name=p53 lab=upb}
C {lab_pin.sym} 340 960 0 0 {name=p54 lab=ckb}
C {lab_pin.sym} 380 990 0 1 {name=p55 lab=sb}
C {lab_pin.sym} 380 960 0 1 {name=p56 lab=vdd}
T {mirror of M10} 400 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 960 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=p57 lab=sb}
C {lab_pin.sym} 700 960 0 0 {name=p58 lab=ck}
C {lab_pin.sym} 740 990 0 1 {name=p59 lab=downb}
C {lab_pin.sym} 740 960 0 1 {name=p60 lab=vss}
T {mirror of M11} 760 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 960 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 930 0 1 {name=p61 lab=downb}
C {lab_pin.sym} 1060 960 0 0 {name=p62 lab=x}
C {lab_pin.sym} 1100 990 0 1 {name=p63 lab=vss}
C {lab_pin.sym} 1100 960 0 1 {name=p64 lab=vss}
T {mirror of M12} 1120 900 0 0 0.15 0.15 {}
T {KEEPER AND OUTPUTS} -60 1150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=M17p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=p65 lab=vdd}
C {lab_pin.sym} -20 1280 0 0 {name=p66 lab=sb}
C {lab_pin.sym} 20 1310 0 1 {name=p67 lab=s}
C {lab_pin.sym} 20 1280 0 1 {name=p68 lab=vdd}
T {weak cross-coupled keeper holds s and sb while ck is low} 40 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1280 0 0 {name=M17n l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1250 0 1 {name=p69 lab=s}
C {lab_pin.sym} 340 1280 0 0 {name=p70 lab=sb}
C {lab_pin.sym} 380 1310 0 1 {name=p71 lab=vss}
C {lab_pin.sym} 380 1280 0 1 {name=p72 lab=vss}
T {weak, loses to the clocked inverters} 400 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1280 0 0 {name=M18p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1250 0 1 {name=p73 lab=vdd}
C {lab_pin.sym} 700 1280 0 0 {name=p74 lab=s}
C {lab_pin.sym} 740 1310 0 1 {name=p75 lab=sb}
C {lab_pin.sym} 740 1280 0 1 {name=p76 lab=vdd}
T {as M17p} 760 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1280 0 0 {name=M18n l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1250 0 1 {name=p77 lab=sb}
C {lab_pin.sym} 1060 1280 0 0 {name=p78 lab=s}
C {lab_pin.sym} 1100 1310 0 1 {name=p79 lab=vss}
C {lab_pin.sym} 1100 1280 0 1 {name=p80 lab=vss}
T {as M17n} 1120 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M19p l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=p81 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=p82 lab=sb}
C {lab_pin.sym} 20 1630 0 1 {name=p83 lab=q}
C {lab_pin.sym} 20 1600 0 1 {name=p84 lab=vdd}
T {drives 9 fF, pulse generator input and wire} 40 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1600 0 0 {name=M19n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1570 0 1 {name=p85 lab=q}
C {lab_pin.sym} 340 1600 0 0 {name=p86 lab=sb}
C {lab_pin.sym} 380 1630 0 1 {name=p87 lab=vss}
C {lab_pin.sym} 380 1600 0 1 {name=p88 lab=vss}
T {half the p width for even edges} 400 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1600 0 0 {name=M20p l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1570 0 1 {name=p89 lab=vdd}
C {lab_pin.sym} 700 1600 0 0 {name=p90 lab=s}
C {lab_pin.sym} 740 1630 0 1 {name=p91 lab=qb}
C {lab_pin.sym} 740 1600 0 1 {name=p92 lab=vdd}
T {as M19p} 760 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1600 0 0 {name=M20n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1570 0 1 {name=p93 lab=qb}
C {lab_pin.sym} 1060 1600 0 0 {name=p94 lab=s}
C {lab_pin.sym} 1100 1630 0 1 {name=p95 lab=vss}
C {lab_pin.sym} 1100 1600 0 1 {name=p96 lab=vss}
T {as M19n} 1120 1540 0 0 0.15 0.15 {}
T {WIRE LOADS} -60 1790 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1920 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 0 1890 0 0 {name=p97 lab=x}
C {lab_pin.sym} 0 1950 0 0 {name=p98 lab=vss}
T {5 um of local metal at 0.1 fF/um} 20 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 360 1920 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 360 1890 0 0 {name=p99 lab=m}
C {lab_pin.sym} 360 1950 0 0 {name=p100 lab=vss}
T {5 um of local metal at 0.1 fF/um} 380 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 720 1920 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 720 1890 0 0 {name=p101 lab=s}
C {lab_pin.sym} 720 1950 0 0 {name=p102 lab=vss}
T {5 um of local metal at 0.1 fF/um} 740 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1080 1920 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1080 1890 0 0 {name=p103 lab=sb}
C {lab_pin.sym} 1080 1950 0 0 {name=p104 lab=vss}
T {5 um of local metal at 0.1 fF/um} 1100 1860 0 0 0.15 0.15 {}
C {ipin.sym} -300 -300 0 0 {name=p105 lab=d}
C {ipin.sym} -300 -280 0 0 {name=p106 lab=ck}
C {ipin.sym} -300 -260 0 0 {name=p107 lab=ckb}
C {opin.sym} -300 -240 0 0 {name=p108 lab=q}
C {opin.sym} -300 -220 0 0 {name=p109 lab=qb}
C {iopin.sym} -300 -200 0 0 {name=p110 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p111 lab=vss}
