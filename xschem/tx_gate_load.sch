v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PULL-UP GATES} 860 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPB l=0.13u w=5.6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l2 lab=up_base}
C {lab_pin.sym} 920 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l4 lab=vdd}
T {base pmos gate of one leg unit} 960 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 160 0 0 {name=MP0 l=0.16u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 880 160 0 0 {name=l6 lab=up0}
C {lab_pin.sym} 920 190 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 920 160 0 1 {name=l8 lab=vdd}
T {trim bit 0 pmos gate of one leg unit} 960 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 320 0 0 {name=MP1 l=0.13u w=0.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 880 320 0 0 {name=l10 lab=up1}
C {lab_pin.sym} 920 350 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 920 320 0 1 {name=l12 lab=vdd}
T {trim bit 1 pmos gate of one leg unit} 960 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 480 0 0 {name=MP2 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 880 480 0 0 {name=l14 lab=up2}
C {lab_pin.sym} 920 510 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 920 480 0 1 {name=l16 lab=vdd}
T {trim bit 2 pmos gate of one leg unit} 960 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 640 0 0 {name=MP3 l=0.13u w=0.94u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 610 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 880 640 0 0 {name=l18 lab=up3}
C {lab_pin.sym} 920 670 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 920 640 0 1 {name=l20 lab=vdd}
T {trim bit 3 pmos gate of one leg unit} 960 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=MP4 l=0.13u w=1.86u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 880 800 0 0 {name=l22 lab=up4}
C {lab_pin.sym} 920 830 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 920 800 0 1 {name=l24 lab=vdd}
T {trim bit 4 pmos gate of one leg unit} 960 780 0 0 0.15 0.15 {}
T {PULL-DOWN GATES} 1760 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=down_base}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=vss}
T {base nmos gate of one leg unit} 1860 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 160 0 0 {name=MN0 l=0.58u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1780 160 0 0 {name=l30 lab=down0}
C {lab_pin.sym} 1820 190 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1820 160 0 1 {name=l32 lab=vss}
T {trim bit 0 nmos gate of one leg unit} 1860 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 320 0 0 {name=MN1 l=0.27u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1780 320 0 0 {name=l34 lab=down1}
C {lab_pin.sym} 1820 350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1820 320 0 1 {name=l36 lab=vss}
T {trim bit 1 nmos gate of one leg unit} 1860 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=MN2 l=0.13u w=0.17u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 450 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1780 480 0 0 {name=l38 lab=down2}
C {lab_pin.sym} 1820 510 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1820 480 0 1 {name=l40 lab=vss}
T {trim bit 2 nmos gate of one leg unit} 1860 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 640 0 0 {name=MN3 l=0.13u w=0.34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 610 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1780 640 0 0 {name=l42 lab=down3}
C {lab_pin.sym} 1820 670 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1820 640 0 1 {name=l44 lab=vss}
T {trim bit 3 nmos gate of one leg unit} 1860 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MN4 l=0.13u w=0.68u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1780 800 0 0 {name=l46 lab=down4}
C {lab_pin.sym} 1820 830 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1820 800 0 1 {name=l48 lab=vss}
T {trim bit 4 nmos gate of one leg unit} 1860 780 0 0 0.15 0.15 {}
T {ROUTES} 2660 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2700 0 0 0 {name=C0 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 0 {name=l49 lab=up_base}
C {lab_pin.sym} 2700 30 0 0 {name=l50 lab=vss}
T {gate route of one unit, as in the legs} 2730 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2700 160 0 0 {name=C1 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 2700 130 0 0 {name=l51 lab=up0}
C {lab_pin.sym} 2700 190 0 0 {name=l52 lab=vss}
T {gate route of one unit, as in the legs} 2730 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2700 320 0 0 {name=C2 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 2700 290 0 0 {name=l53 lab=up1}
C {lab_pin.sym} 2700 350 0 0 {name=l54 lab=vss}
T {gate route of one unit, as in the legs} 2730 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2700 480 0 0 {name=C3 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 2700 450 0 0 {name=l55 lab=up2}
C {lab_pin.sym} 2700 510 0 0 {name=l56 lab=vss}
T {gate route of one unit, as in the legs} 2730 470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2700 640 0 0 {name=C4 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 2700 610 0 0 {name=l57 lab=up3}
C {lab_pin.sym} 2700 670 0 0 {name=l58 lab=vss}
T {gate route of one unit, as in the legs} 2730 630 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2700 800 0 0 {name=C5 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 2700 770 0 0 {name=l59 lab=up4}
C {lab_pin.sym} 2700 830 0 0 {name=l60 lab=vss}
T {gate route of one unit, as in the legs} 2730 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2700 960 0 0 {name=C6 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2700 930 0 0 {name=l61 lab=down_base}
C {lab_pin.sym} 2700 990 0 0 {name=l62 lab=vss}
T {gate route of one unit, as in the legs} 2730 950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2700 1120 0 0 {name=C7 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 2700 1090 0 0 {name=l63 lab=down0}
C {lab_pin.sym} 2700 1150 0 0 {name=l64 lab=vss}
T {gate route of one unit, as in the legs} 2730 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2700 1280 0 0 {name=C8 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 2700 1250 0 0 {name=l65 lab=down1}
C {lab_pin.sym} 2700 1310 0 0 {name=l66 lab=vss}
T {gate route of one unit, as in the legs} 2730 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2700 1440 0 0 {name=C9 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 2700 1410 0 0 {name=l67 lab=down2}
C {lab_pin.sym} 2700 1470 0 0 {name=l68 lab=vss}
T {gate route of one unit, as in the legs} 2730 1430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2700 1600 0 0 {name=C10 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 2700 1570 0 0 {name=l69 lab=down3}
C {lab_pin.sym} 2700 1630 0 0 {name=l70 lab=vss}
T {gate route of one unit, as in the legs} 2730 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2700 1760 0 0 {name=C11 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 2700 1730 0 0 {name=l71 lab=down4}
C {lab_pin.sym} 2700 1790 0 0 {name=l72 lab=vss}
T {gate route of one unit, as in the legs} 2730 1750 0 0 0.15 0.15 {}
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
C {iopin.sym} -600 -160 0 0 {name=p13 lab=vdd}
C {iopin.sym} -600 -140 0 0 {name=p14 lab=vss}
T {Written by xschem/driver_cells.py: change the sizes there, not here.} -600 -500 0 0 0.15 0.15 {}
