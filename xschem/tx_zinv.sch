v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIT 0} 860 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l2 lab=zpd0}
C {lab_pin.sym} 920 30 0 1 {name=l3 lab=zpd0_n}
C {lab_pin.sym} 920 0 0 1 {name=l4 lab=vdd}
T {static enable, minimum size} 960 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=MN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l5 lab=zpd0_n}
C {lab_pin.sym} 880 160 0 0 {name=l6 lab=zpd0}
C {lab_pin.sym} 920 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 920 160 0 1 {name=l8 lab=vss}
T {static enable, minimum size} 960 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 320 0 0 {name=C0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 290 0 0 {name=l9 lab=zpd0_n}
C {lab_pin.sym} 900 350 0 0 {name=l10 lab=vss}
T {route to both pre-drivers} 930 310 0 0 0.15 0.15 {}
T {BIT 1} 1760 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l12 lab=zpd1}
C {lab_pin.sym} 1820 30 0 1 {name=l13 lab=zpd1_n}
C {lab_pin.sym} 1820 0 0 1 {name=l14 lab=vdd}
T {static enable, minimum size} 1860 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 160 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l15 lab=zpd1_n}
C {lab_pin.sym} 1780 160 0 0 {name=l16 lab=zpd1}
C {lab_pin.sym} 1820 190 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1820 160 0 1 {name=l18 lab=vss}
T {static enable, minimum size} 1860 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 320 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 290 0 0 {name=l19 lab=zpd1_n}
C {lab_pin.sym} 1800 350 0 0 {name=l20 lab=vss}
T {route to both pre-drivers} 1830 310 0 0 0.15 0.15 {}
T {BIT 2} 2660 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=l22 lab=zpd2}
C {lab_pin.sym} 2720 30 0 1 {name=l23 lab=zpd2_n}
C {lab_pin.sym} 2720 0 0 1 {name=l24 lab=vdd}
T {static enable, minimum size} 2760 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 160 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 130 0 1 {name=l25 lab=zpd2_n}
C {lab_pin.sym} 2680 160 0 0 {name=l26 lab=zpd2}
C {lab_pin.sym} 2720 190 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2720 160 0 1 {name=l28 lab=vss}
T {static enable, minimum size} 2760 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2700 320 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 290 0 0 {name=l29 lab=zpd2_n}
C {lab_pin.sym} 2700 350 0 0 {name=l30 lab=vss}
T {route to both pre-drivers} 2730 310 0 0 0.15 0.15 {}
T {BIT 3} 3560 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=l32 lab=zpd3}
C {lab_pin.sym} 3620 30 0 1 {name=l33 lab=zpd3_n}
C {lab_pin.sym} 3620 0 0 1 {name=l34 lab=vdd}
T {static enable, minimum size} 3660 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 160 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 130 0 1 {name=l35 lab=zpd3_n}
C {lab_pin.sym} 3580 160 0 0 {name=l36 lab=zpd3}
C {lab_pin.sym} 3620 190 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 3620 160 0 1 {name=l38 lab=vss}
T {static enable, minimum size} 3660 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3600 320 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3600 290 0 0 {name=l39 lab=zpd3_n}
C {lab_pin.sym} 3600 350 0 0 {name=l40 lab=vss}
T {route to both pre-drivers} 3630 310 0 0 0.15 0.15 {}
T {BIT 4} 4460 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 0 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 4480 0 0 0 {name=l42 lab=zpd4}
C {lab_pin.sym} 4520 30 0 1 {name=l43 lab=zpd4_n}
C {lab_pin.sym} 4520 0 0 1 {name=l44 lab=vdd}
T {static enable, minimum size} 4560 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 160 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 130 0 1 {name=l45 lab=zpd4_n}
C {lab_pin.sym} 4480 160 0 0 {name=l46 lab=zpd4}
C {lab_pin.sym} 4520 190 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 4520 160 0 1 {name=l48 lab=vss}
T {static enable, minimum size} 4560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 4500 320 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4500 290 0 0 {name=l49 lab=zpd4_n}
C {lab_pin.sym} 4500 350 0 0 {name=l50 lab=vss}
T {route to both pre-drivers} 4530 310 0 0 0.15 0.15 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=zpd0}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=zpd1}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=zpd2}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=zpd3}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=zpd4}
C {opin.sym} -600 -300 0 0 {name=p6 lab=zpd0_n}
C {opin.sym} -600 -280 0 0 {name=p7 lab=zpd1_n}
C {opin.sym} -600 -260 0 0 {name=p8 lab=zpd2_n}
C {opin.sym} -600 -240 0 0 {name=p9 lab=zpd3_n}
C {opin.sym} -600 -220 0 0 {name=p10 lab=zpd4_n}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 -180 0 0 {name=p12 lab=vss}
T {Written by xschem/driver_cells.py: change the sizes there, not here.} -600 -500 0 0 0.15 0.15 {}
