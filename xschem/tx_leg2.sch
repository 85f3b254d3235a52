v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BASE LEG} -400 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP0 l=0.13u w=8.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=base}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {about 13 % of the leg, matched to the nmos} 60 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN0 l=0.13u w=2.9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=base}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=vss}
T {about 13 % of the leg} 60 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R0 w=2.0e-6 l=12.72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l9 lab=base}
C {lab_pin.sym} 200 -170 0 0 {name=l10 lab=pad}
T {0.82 of the conductance, width scaled by 2 so the contact share stays fixed} 230 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 -200 0 0 {name=C1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l11 lab=in}
C {lab_pin.sym} 400 -170 0 0 {name=l12 lab=vss}
T {gate route, 3 fF a unit} 430 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 500 -200 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l13 lab=pad}
C {lab_pin.sym} 500 -170 0 0 {name=l14 lab=vss}
T {pad bus, 2 fF a unit} 530 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 -200 0 0 {name=C3 model=cparasitic C=1.0f spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l15 lab=base}
C {lab_pin.sym} 600 -170 0 0 {name=l16 lab=vss}
T {switch-to-poly strap} 630 -210 0 0 0.15 0.15 {}
T {TRIM BIT 0} 900 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MP1 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l18 lab=up0}
C {lab_pin.sym} 1020 -270 0 1 {name=l19 lab=trim0}
C {lab_pin.sym} 1020 -300 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MN1 l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l21 lab=trim0}
C {lab_pin.sym} 980 -100 0 0 {name=l22 lab=down0}
C {lab_pin.sym} 1020 -70 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1020 -100 0 1 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=R1 w=0.5e-6 l=222.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l25 lab=trim0}
C {lab_pin.sym} 1200 -170 0 0 {name=l26 lab=pad}
T {1.25 % step, long switches keep them near 13 %} 1230 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -560 0 0 {name=MUN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -590 0 1 {name=l27 lab=in}
C {lab_pin.sym} 980 -560 0 0 {name=l28 lab=zpu0}
C {lab_pin.sym} 1020 -530 0 1 {name=l29 lab=up0}
C {lab_pin.sym} 1020 -560 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -560 0 0 {name=MUP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -590 0 1 {name=l31 lab=up0}
C {lab_pin.sym} 1280 -560 0 0 {name=l32 lab=zpu0_n}
C {lab_pin.sym} 1320 -530 0 1 {name=l33 lab=in}
C {lab_pin.sym} 1320 -560 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -560 0 0 {name=MUO0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -590 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1580 -560 0 0 {name=l36 lab=zpu0}
C {lab_pin.sym} 1620 -530 0 1 {name=l37 lab=up0}
C {lab_pin.sym} 1620 -560 0 1 {name=l38 lab=vdd}
T {holds the pull-up off} 1660 -580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=MDN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 130 0 1 {name=l39 lab=in}
C {lab_pin.sym} 980 160 0 0 {name=l40 lab=zpd0}
C {lab_pin.sym} 1020 190 0 1 {name=l41 lab=down0}
C {lab_pin.sym} 1020 160 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 160 0 0 {name=MDP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 130 0 1 {name=l43 lab=down0}
C {lab_pin.sym} 1280 160 0 0 {name=l44 lab=zpd0_n}
C {lab_pin.sym} 1320 190 0 1 {name=l45 lab=in}
C {lab_pin.sym} 1320 160 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 160 0 0 {name=MDO0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 130 0 1 {name=l47 lab=down0}
C {lab_pin.sym} 1580 160 0 0 {name=l48 lab=zpd0_n}
C {lab_pin.sym} 1620 190 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1620 160 0 1 {name=l50 lab=vss}
T {holds the pull-down off} 1660 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MIUP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l52 lab=zpu0}
C {lab_pin.sym} 1020 430 0 1 {name=l53 lab=zpu0_n}
C {lab_pin.sym} 1020 400 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MIUN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l55 lab=zpu0_n}
C {lab_pin.sym} 980 500 0 0 {name=l56 lab=zpu0}
C {lab_pin.sym} 1020 530 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1020 500 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=MIDP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1280 400 0 0 {name=l60 lab=zpd0}
C {lab_pin.sym} 1320 430 0 1 {name=l61 lab=zpd0_n}
C {lab_pin.sym} 1320 400 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=MIDN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l63 lab=zpd0_n}
C {lab_pin.sym} 1280 500 0 0 {name=l64 lab=zpd0}
C {lab_pin.sym} 1320 530 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1320 500 0 1 {name=l66 lab=vss}
T {TRIM BIT 1} 1900 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1980 -300 0 0 {name=l68 lab=up1}
C {lab_pin.sym} 2020 -270 0 1 {name=l69 lab=trim1}
C {lab_pin.sym} 2020 -300 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MN2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l71 lab=trim1}
C {lab_pin.sym} 1980 -100 0 0 {name=l72 lab=down1}
C {lab_pin.sym} 2020 -70 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 2020 -100 0 1 {name=l74 lab=vss}
C {sg13g2_pr/rppd.sym} 2200 -200 0 0 {name=R2 w=0.5e-6 l=113.41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -230 0 0 {name=l75 lab=trim1}
C {lab_pin.sym} 2200 -170 0 0 {name=l76 lab=pad}
T {2 steps, long switches keep them near 13 %} 2230 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -560 0 0 {name=MUN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -590 0 1 {name=l77 lab=in}
C {lab_pin.sym} 1980 -560 0 0 {name=l78 lab=zpu1}
C {lab_pin.sym} 2020 -530 0 1 {name=l79 lab=up1}
C {lab_pin.sym} 2020 -560 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -560 0 0 {name=MUP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -590 0 1 {name=l81 lab=up1}
C {lab_pin.sym} 2280 -560 0 0 {name=l82 lab=zpu1_n}
C {lab_pin.sym} 2320 -530 0 1 {name=l83 lab=in}
C {lab_pin.sym} 2320 -560 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -560 0 0 {name=MUO1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -590 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2580 -560 0 0 {name=l86 lab=zpu1}
C {lab_pin.sym} 2620 -530 0 1 {name=l87 lab=up1}
C {lab_pin.sym} 2620 -560 0 1 {name=l88 lab=vdd}
T {holds the pull-up off} 2660 -580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 160 0 0 {name=MDN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 130 0 1 {name=l89 lab=in}
C {lab_pin.sym} 1980 160 0 0 {name=l90 lab=zpd1}
C {lab_pin.sym} 2020 190 0 1 {name=l91 lab=down1}
C {lab_pin.sym} 2020 160 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 160 0 0 {name=MDP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 130 0 1 {name=l93 lab=down1}
C {lab_pin.sym} 2280 160 0 0 {name=l94 lab=zpd1_n}
C {lab_pin.sym} 2320 190 0 1 {name=l95 lab=in}
C {lab_pin.sym} 2320 160 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 160 0 0 {name=MDO1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 130 0 1 {name=l97 lab=down1}
C {lab_pin.sym} 2580 160 0 0 {name=l98 lab=zpd1_n}
C {lab_pin.sym} 2620 190 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2620 160 0 1 {name=l100 lab=vss}
T {holds the pull-down off} 2660 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MIUP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=l102 lab=zpu1}
C {lab_pin.sym} 2020 430 0 1 {name=l103 lab=zpu1_n}
C {lab_pin.sym} 2020 400 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=MIUN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l105 lab=zpu1_n}
C {lab_pin.sym} 1980 500 0 0 {name=l106 lab=zpu1}
C {lab_pin.sym} 2020 530 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2020 500 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 400 0 0 {name=MIDP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2280 400 0 0 {name=l110 lab=zpd1}
C {lab_pin.sym} 2320 430 0 1 {name=l111 lab=zpd1_n}
C {lab_pin.sym} 2320 400 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 500 0 0 {name=MIDN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 470 0 1 {name=l113 lab=zpd1_n}
C {lab_pin.sym} 2280 500 0 0 {name=l114 lab=zpd1}
C {lab_pin.sym} 2320 530 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2320 500 0 1 {name=l116 lab=vss}
T {TRIM BIT 2} 2900 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2980 -300 0 0 {name=l118 lab=up2}
C {lab_pin.sym} 3020 -270 0 1 {name=l119 lab=trim2}
C {lab_pin.sym} 3020 -300 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -100 0 0 {name=MN3 l=0.22u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 1 {name=l121 lab=trim2}
C {lab_pin.sym} 2980 -100 0 0 {name=l122 lab=down2}
C {lab_pin.sym} 3020 -70 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 3020 -100 0 1 {name=l124 lab=vss}
C {sg13g2_pr/rppd.sym} 3200 -200 0 0 {name=R3 w=0.5e-6 l=55.86e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -230 0 0 {name=l125 lab=trim2}
C {lab_pin.sym} 3200 -170 0 0 {name=l126 lab=pad}
T {4 steps, long switches keep them near 13 %} 3230 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -560 0 0 {name=MUN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -590 0 1 {name=l127 lab=in}
C {lab_pin.sym} 2980 -560 0 0 {name=l128 lab=zpu2}
C {lab_pin.sym} 3020 -530 0 1 {name=l129 lab=up2}
C {lab_pin.sym} 3020 -560 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -560 0 0 {name=MUP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -590 0 1 {name=l131 lab=up2}
C {lab_pin.sym} 3280 -560 0 0 {name=l132 lab=zpu2_n}
C {lab_pin.sym} 3320 -530 0 1 {name=l133 lab=in}
C {lab_pin.sym} 3320 -560 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -560 0 0 {name=MUO2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -590 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 3580 -560 0 0 {name=l136 lab=zpu2}
C {lab_pin.sym} 3620 -530 0 1 {name=l137 lab=up2}
C {lab_pin.sym} 3620 -560 0 1 {name=l138 lab=vdd}
T {holds the pull-up off} 3660 -580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 160 0 0 {name=MDN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 130 0 1 {name=l139 lab=in}
C {lab_pin.sym} 2980 160 0 0 {name=l140 lab=zpd2}
C {lab_pin.sym} 3020 190 0 1 {name=l141 lab=down2}
C {lab_pin.sym} 3020 160 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 160 0 0 {name=MDP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 130 0 1 {name=l143 lab=down2}
C {lab_pin.sym} 3280 160 0 0 {name=l144 lab=zpd2_n}
C {lab_pin.sym} 3320 190 0 1 {name=l145 lab=in}
C {lab_pin.sym} 3320 160 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 160 0 0 {name=MDO2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 130 0 1 {name=l147 lab=down2}
C {lab_pin.sym} 3580 160 0 0 {name=l148 lab=zpd2_n}
C {lab_pin.sym} 3620 190 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 3620 160 0 1 {name=l150 lab=vss}
T {holds the pull-down off} 3660 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=MIUP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 2980 400 0 0 {name=l152 lab=zpu2}
C {lab_pin.sym} 3020 430 0 1 {name=l153 lab=zpu2_n}
C {lab_pin.sym} 3020 400 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 500 0 0 {name=MIUN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 470 0 1 {name=l155 lab=zpu2_n}
C {lab_pin.sym} 2980 500 0 0 {name=l156 lab=zpu2}
C {lab_pin.sym} 3020 530 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 3020 500 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 400 0 0 {name=MIDP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 370 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 3280 400 0 0 {name=l160 lab=zpd2}
C {lab_pin.sym} 3320 430 0 1 {name=l161 lab=zpd2_n}
C {lab_pin.sym} 3320 400 0 1 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 500 0 0 {name=MIDN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 470 0 1 {name=l163 lab=zpd2_n}
C {lab_pin.sym} 3280 500 0 0 {name=l164 lab=zpd2}
C {lab_pin.sym} 3320 530 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 3320 500 0 1 {name=l166 lab=vss}
T {TRIM BIT 3} 3900 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -300 0 0 {name=MP4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -330 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 3980 -300 0 0 {name=l168 lab=up3}
C {lab_pin.sym} 4020 -270 0 1 {name=l169 lab=trim3}
C {lab_pin.sym} 4020 -300 0 1 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -100 0 0 {name=MN4 l=0.13u w=0.44u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -130 0 1 {name=l171 lab=trim3}
C {lab_pin.sym} 3980 -100 0 0 {name=l172 lab=down3}
C {lab_pin.sym} 4020 -70 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 4020 -100 0 1 {name=l174 lab=vss}
C {sg13g2_pr/rppd.sym} 4200 -200 0 0 {name=R4 w=0.5e-6 l=27.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 -230 0 0 {name=l175 lab=trim3}
C {lab_pin.sym} 4200 -170 0 0 {name=l176 lab=pad}
T {8 steps} 4230 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -560 0 0 {name=MUN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -590 0 1 {name=l177 lab=in}
C {lab_pin.sym} 3980 -560 0 0 {name=l178 lab=zpu3}
C {lab_pin.sym} 4020 -530 0 1 {name=l179 lab=up3}
C {lab_pin.sym} 4020 -560 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -560 0 0 {name=MUP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 -590 0 1 {name=l181 lab=up3}
C {lab_pin.sym} 4280 -560 0 0 {name=l182 lab=zpu3_n}
C {lab_pin.sym} 4320 -530 0 1 {name=l183 lab=in}
C {lab_pin.sym} 4320 -560 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -560 0 0 {name=MUO3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -590 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 4580 -560 0 0 {name=l186 lab=zpu3}
C {lab_pin.sym} 4620 -530 0 1 {name=l187 lab=up3}
C {lab_pin.sym} 4620 -560 0 1 {name=l188 lab=vdd}
T {holds the pull-up off} 4660 -580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 160 0 0 {name=MDN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 130 0 1 {name=l189 lab=in}
C {lab_pin.sym} 3980 160 0 0 {name=l190 lab=zpd3}
C {lab_pin.sym} 4020 190 0 1 {name=l191 lab=down3}
C {lab_pin.sym} 4020 160 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 160 0 0 {name=MDP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 130 0 1 {name=l193 lab=down3}
C {lab_pin.sym} 4280 160 0 0 {name=l194 lab=zpd3_n}
C {lab_pin.sym} 4320 190 0 1 {name=l195 lab=in}
C {lab_pin.sym} 4320 160 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 160 0 0 {name=MDO3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 130 0 1 {name=l197 lab=down3}
C {lab_pin.sym} 4580 160 0 0 {name=l198 lab=zpd3_n}
C {lab_pin.sym} 4620 190 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 4620 160 0 1 {name=l200 lab=vss}
T {holds the pull-down off} 4660 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 400 0 0 {name=MIUP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 370 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 3980 400 0 0 {name=l202 lab=zpu3}
C {lab_pin.sym} 4020 430 0 1 {name=l203 lab=zpu3_n}
C {lab_pin.sym} 4020 400 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 500 0 0 {name=MIUN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 470 0 1 {name=l205 lab=zpu3_n}
C {lab_pin.sym} 3980 500 0 0 {name=l206 lab=zpu3}
C {lab_pin.sym} 4020 530 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 4020 500 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 400 0 0 {name=MIDP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 370 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 4280 400 0 0 {name=l210 lab=zpd3}
C {lab_pin.sym} 4320 430 0 1 {name=l211 lab=zpd3_n}
C {lab_pin.sym} 4320 400 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 500 0 0 {name=MIDN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 470 0 1 {name=l213 lab=zpd3_n}
C {lab_pin.sym} 4280 500 0 0 {name=l214 lab=zpd3}
C {lab_pin.sym} 4320 530 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 4320 500 0 1 {name=l216 lab=vss}
T {TRIM BIT 4} 4900 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -300 0 0 {name=MP5 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -330 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 4980 -300 0 0 {name=l218 lab=up4}
C {lab_pin.sym} 5020 -270 0 1 {name=l219 lab=trim4}
C {lab_pin.sym} 5020 -300 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -100 0 0 {name=MN5 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -130 0 1 {name=l221 lab=trim4}
C {lab_pin.sym} 4980 -100 0 0 {name=l222 lab=down4}
C {lab_pin.sym} 5020 -70 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 5020 -100 0 1 {name=l224 lab=vss}
C {sg13g2_pr/rppd.sym} 5200 -200 0 0 {name=R5 w=0.5e-6 l=13.61e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5200 -230 0 0 {name=l225 lab=trim4}
C {lab_pin.sym} 5200 -170 0 0 {name=l226 lab=pad}
T {16 steps} 5230 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -560 0 0 {name=MUN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -590 0 1 {name=l227 lab=in}
C {lab_pin.sym} 4980 -560 0 0 {name=l228 lab=zpu4}
C {lab_pin.sym} 5020 -530 0 1 {name=l229 lab=up4}
C {lab_pin.sym} 5020 -560 0 1 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 -560 0 0 {name=MUP4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 -590 0 1 {name=l231 lab=up4}
C {lab_pin.sym} 5280 -560 0 0 {name=l232 lab=zpu4_n}
C {lab_pin.sym} 5320 -530 0 1 {name=l233 lab=in}
C {lab_pin.sym} 5320 -560 0 1 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -560 0 0 {name=MUO4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -590 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 5580 -560 0 0 {name=l236 lab=zpu4}
C {lab_pin.sym} 5620 -530 0 1 {name=l237 lab=up4}
C {lab_pin.sym} 5620 -560 0 1 {name=l238 lab=vdd}
T {holds the pull-up off} 5660 -580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 160 0 0 {name=MDN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 130 0 1 {name=l239 lab=in}
C {lab_pin.sym} 4980 160 0 0 {name=l240 lab=zpd4}
C {lab_pin.sym} 5020 190 0 1 {name=l241 lab=down4}
C {lab_pin.sym} 5020 160 0 1 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 160 0 0 {name=MDP4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 130 0 1 {name=l243 lab=down4}
C {lab_pin.sym} 5280 160 0 0 {name=l244 lab=zpd4_n}
C {lab_pin.sym} 5320 190 0 1 {name=l245 lab=in}
C {lab_pin.sym} 5320 160 0 1 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 160 0 0 {name=MDO4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 130 0 1 {name=l247 lab=down4}
C {lab_pin.sym} 5580 160 0 0 {name=l248 lab=zpd4_n}
C {lab_pin.sym} 5620 190 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 5620 160 0 1 {name=l250 lab=vss}
T {holds the pull-down off} 5660 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 400 0 0 {name=MIUP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 370 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 4980 400 0 0 {name=l252 lab=zpu4}
C {lab_pin.sym} 5020 430 0 1 {name=l253 lab=zpu4_n}
C {lab_pin.sym} 5020 400 0 1 {name=l254 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 500 0 0 {name=MIUN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 470 0 1 {name=l255 lab=zpu4_n}
C {lab_pin.sym} 4980 500 0 0 {name=l256 lab=zpu4}
C {lab_pin.sym} 5020 530 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 5020 500 0 1 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 400 0 0 {name=MIDP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 370 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 5280 400 0 0 {name=l260 lab=zpd4}
C {lab_pin.sym} 5320 430 0 1 {name=l261 lab=zpd4_n}
C {lab_pin.sym} 5320 400 0 1 {name=l262 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 500 0 0 {name=MIDN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 470 0 1 {name=l263 lab=zpd4_n}
C {lab_pin.sym} 5280 500 0 0 {name=l264 lab=zpd4}
C {lab_pin.sym} 5320 530 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 5320 500 0 1 {name=l266 lab=vss}
T {The enables pass the input through transmission gates into the trim switch gates, so no enable device sits in series with a switch.} 800 620 0 0 0.15 0.15 {}
T {Trim poly is scaled in length, not width, because its area loads the pad.} 800 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 5400 -100 0 0 {name=C4 model=cparasitic C=1.0f spiceprefix=X}
C {lab_pin.sym} 5400 -130 0 0 {name=l267 lab=up4}
C {lab_pin.sym} 5400 -70 0 0 {name=l268 lab=vss}
T {gate strap, bit 4} 5430 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 5500 -100 0 0 {name=C5 model=cparasitic C=1.0f spiceprefix=X}
C {lab_pin.sym} 5500 -130 0 0 {name=l269 lab=down4}
C {lab_pin.sym} 5500 -70 0 0 {name=l270 lab=vss}
T {gate strap, bit 4} 5530 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 5600 -100 0 0 {name=C6 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 5600 -130 0 0 {name=l271 lab=trim4}
C {lab_pin.sym} 5600 -70 0 0 {name=l272 lab=vss}
T {switch-to-poly strap} 5630 -110 0 0 0.15 0.15 {}
C {ipin.sym} -600 -200 0 0 {name=p273 lab=in}
C {iopin.sym} -600 -180 0 0 {name=p274 lab=pad}
C {ipin.sym} -600 -160 0 0 {name=p275 lab=zpu0}
C {ipin.sym} -600 -140 0 0 {name=p276 lab=zpu1}
C {ipin.sym} -600 -120 0 0 {name=p277 lab=zpu2}
C {ipin.sym} -600 -100 0 0 {name=p278 lab=zpu3}
C {ipin.sym} -600 -80 0 0 {name=p279 lab=zpu4}
C {ipin.sym} -600 -60 0 0 {name=p280 lab=zpd0}
C {ipin.sym} -600 -40 0 0 {name=p281 lab=zpd1}
C {ipin.sym} -600 -20 0 0 {name=p282 lab=zpd2}
C {ipin.sym} -600 0 0 0 {name=p283 lab=zpd3}
C {ipin.sym} -600 20 0 0 {name=p284 lab=zpd4}
C {iopin.sym} -600 40 0 0 {name=p285 lab=vdd}
C {iopin.sym} -600 60 0 0 {name=p286 lab=vss}
