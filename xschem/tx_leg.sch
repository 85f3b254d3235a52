v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BASE LEG} 860 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP0 l=0.13u w=5.6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l2 lab=up_base}
C {lab_pin.sym} 920 30 0 1 {name=l3 lab=base}
C {lab_pin.sym} 920 0 0 1 {name=l4 lab=vdd}
T {about 9 % of the leg at typical, matched to the nmos} 960 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=MN0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l5 lab=base}
C {lab_pin.sym} 880 160 0 0 {name=l6 lab=down_base}
C {lab_pin.sym} 920 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 920 160 0 1 {name=l8 lab=vss}
T {about 9 % of the leg at typical} 960 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 320 0 0 {name=R0 w=1.000e-06 l=1.350e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 290 0 0 {name=l9 lab=base}
C {lab_pin.sym} 900 350 0 0 {name=l10 lab=pad}
T {about 0.80 of the conductance at typical, width scaled so the head share stays fixed} 930 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 480 0 0 {name=C0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 450 0 0 {name=l11 lab=pad}
C {lab_pin.sym} 900 510 0 0 {name=l12 lab=vss}
T {pad bus, 2 fF a unit} 930 470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 640 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 900 610 0 0 {name=l13 lab=base}
C {lab_pin.sym} 900 670 0 0 {name=l14 lab=vss}
T {switch-to-poly strap} 930 630 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 800 0 0 {name=C2 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l15 lab=up_base}
C {lab_pin.sym} 900 830 0 0 {name=l16 lab=vss}
T {gate route across the leg, 0.8 fF a unit} 930 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 960 0 0 {name=C3 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 900 930 0 0 {name=l17 lab=down_base}
C {lab_pin.sym} 900 990 0 0 {name=l18 lab=vss}
T {gate route across the leg, 0.8 fF a unit} 930 950 0 0 0.15 0.15 {}
T {TRIM BIT 0} 1760 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP1 l=0.16u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l20 lab=up0}
C {lab_pin.sym} 1820 30 0 1 {name=l21 lab=trim0}
C {lab_pin.sym} 1820 0 0 1 {name=l22 lab=vdd}
T {1 steps, length or width set for the base leg's switch share} 1860 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 160 0 0 {name=MN1 l=0.58u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l23 lab=trim0}
C {lab_pin.sym} 1780 160 0 0 {name=l24 lab=down0}
C {lab_pin.sym} 1820 190 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1820 160 0 1 {name=l26 lab=vss}
T {1 steps, length or width set for the base leg's switch share} 1860 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 320 0 0 {name=R1 w=5.000e-07 l=4.220e-04 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 290 0 0 {name=l27 lab=trim0}
C {lab_pin.sym} 1800 350 0 0 {name=l28 lab=pad}
T {1 trim steps, narrow and long so its area stays small} 1830 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 480 0 0 {name=C4 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 1800 450 0 0 {name=l29 lab=up0}
C {lab_pin.sym} 1800 510 0 0 {name=l30 lab=vss}
T {gate route across the leg} 1830 470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 640 0 0 {name=C5 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 1800 610 0 0 {name=l31 lab=down0}
C {lab_pin.sym} 1800 670 0 0 {name=l32 lab=vss}
T {gate route across the leg} 1830 630 0 0 0.15 0.15 {}
T {TRIM BIT 1} 2660 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MP2 l=0.13u w=0.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=l34 lab=up1}
C {lab_pin.sym} 2720 30 0 1 {name=l35 lab=trim1}
C {lab_pin.sym} 2720 0 0 1 {name=l36 lab=vdd}
T {2 steps, length or width set for the base leg's switch share} 2760 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 160 0 0 {name=MN2 l=0.27u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 130 0 1 {name=l37 lab=trim1}
C {lab_pin.sym} 2680 160 0 0 {name=l38 lab=down1}
C {lab_pin.sym} 2720 190 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2720 160 0 1 {name=l40 lab=vss}
T {2 steps, length or width set for the base leg's switch share} 2760 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2700 320 0 0 {name=R2 w=5.000e-07 l=2.109e-04 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 290 0 0 {name=l41 lab=trim1}
C {lab_pin.sym} 2700 350 0 0 {name=l42 lab=pad}
T {2 trim steps, narrow and long so its area stays small} 2730 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2700 480 0 0 {name=C6 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 2700 450 0 0 {name=l43 lab=up1}
C {lab_pin.sym} 2700 510 0 0 {name=l44 lab=vss}
T {gate route across the leg} 2730 470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2700 640 0 0 {name=C7 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 2700 610 0 0 {name=l45 lab=down1}
C {lab_pin.sym} 2700 670 0 0 {name=l46 lab=vss}
T {gate route across the leg} 2730 630 0 0 0.15 0.15 {}
T {TRIM BIT 2} 3560 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MP3 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=l48 lab=up2}
C {lab_pin.sym} 3620 30 0 1 {name=l49 lab=trim2}
C {lab_pin.sym} 3620 0 0 1 {name=l50 lab=vdd}
T {4 steps, length or width set for the base leg's switch share} 3660 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 160 0 0 {name=MN3 l=0.13u w=0.17u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 130 0 1 {name=l51 lab=trim2}
C {lab_pin.sym} 3580 160 0 0 {name=l52 lab=down2}
C {lab_pin.sym} 3620 190 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 3620 160 0 1 {name=l54 lab=vss}
T {4 steps, length or width set for the base leg's switch share} 3660 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3600 320 0 0 {name=R3 w=5.000e-07 l=1.053e-04 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 290 0 0 {name=l55 lab=trim2}
C {lab_pin.sym} 3600 350 0 0 {name=l56 lab=pad}
T {4 trim steps, narrow and long so its area stays small} 3630 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3600 480 0 0 {name=C8 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 3600 450 0 0 {name=l57 lab=up2}
C {lab_pin.sym} 3600 510 0 0 {name=l58 lab=vss}
T {gate route across the leg} 3630 470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3600 640 0 0 {name=C9 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 3600 610 0 0 {name=l59 lab=down2}
C {lab_pin.sym} 3600 670 0 0 {name=l60 lab=vss}
T {gate route across the leg} 3630 630 0 0 0.15 0.15 {}
T {TRIM BIT 3} 4460 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 0 0 0 {name=MP4 l=0.13u w=0.94u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 4480 0 0 0 {name=l62 lab=up3}
C {lab_pin.sym} 4520 30 0 1 {name=l63 lab=trim3}
C {lab_pin.sym} 4520 0 0 1 {name=l64 lab=vdd}
T {8 steps, length or width set for the base leg's switch share} 4560 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 160 0 0 {name=MN4 l=0.13u w=0.34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 130 0 1 {name=l65 lab=trim3}
C {lab_pin.sym} 4480 160 0 0 {name=l66 lab=down3}
C {lab_pin.sym} 4520 190 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 4520 160 0 1 {name=l68 lab=vss}
T {8 steps, length or width set for the base leg's switch share} 4560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 4500 320 0 0 {name=R4 w=5.000e-07 l=5.252e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4500 290 0 0 {name=l69 lab=trim3}
C {lab_pin.sym} 4500 350 0 0 {name=l70 lab=pad}
T {8 trim steps, narrow and long so its area stays small} 4530 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 4500 480 0 0 {name=C10 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 4500 450 0 0 {name=l71 lab=up3}
C {lab_pin.sym} 4500 510 0 0 {name=l72 lab=vss}
T {gate route across the leg} 4530 470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 4500 640 0 0 {name=C11 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 4500 610 0 0 {name=l73 lab=down3}
C {lab_pin.sym} 4500 670 0 0 {name=l74 lab=vss}
T {gate route across the leg} 4530 630 0 0 0.15 0.15 {}
T {TRIM BIT 4} 5360 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 0 0 0 {name=MP5 l=0.13u w=1.86u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -30 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 5380 0 0 0 {name=l76 lab=up4}
C {lab_pin.sym} 5420 30 0 1 {name=l77 lab=trim4}
C {lab_pin.sym} 5420 0 0 1 {name=l78 lab=vdd}
T {16 steps, length or width set for the base leg's switch share} 5460 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 160 0 0 {name=MN5 l=0.13u w=0.68u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 130 0 1 {name=l79 lab=trim4}
C {lab_pin.sym} 5380 160 0 0 {name=l80 lab=down4}
C {lab_pin.sym} 5420 190 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 5420 160 0 1 {name=l82 lab=vss}
T {16 steps, length or width set for the base leg's switch share} 5460 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 5400 320 0 0 {name=R5 w=5.000e-07 l=2.612e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5400 290 0 0 {name=l83 lab=trim4}
C {lab_pin.sym} 5400 350 0 0 {name=l84 lab=pad}
T {16 trim steps, narrow and long so its area stays small} 5430 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 5400 480 0 0 {name=C12 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 5400 450 0 0 {name=l85 lab=up4}
C {lab_pin.sym} 5400 510 0 0 {name=l86 lab=vss}
T {gate route across the leg} 5430 470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 5400 640 0 0 {name=C13 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 5400 610 0 0 {name=l87 lab=down4}
C {lab_pin.sym} 5400 670 0 0 {name=l88 lab=vss}
T {gate route across the leg} 5430 630 0 0 0.15 0.15 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=up_base}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=up0}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=up1}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=up2}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=up3}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=up4}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=down_base}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=down0}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=down1}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=down2}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=down3}
C {ipin.sym} -600 -180 0 0 {name=p12 lab=down4}
C {iopin.sym} -600 -160 0 0 {name=p13 lab=pad}
C {iopin.sym} -600 -140 0 0 {name=p14 lab=vdd}
C {iopin.sym} -600 -120 0 0 {name=p15 lab=vss}
T {Written by xschem/driver_cells.py: change the sizes there, not here.} -600 -500 0 0 0.15 0.15 {}
