v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLES} 860 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l2 lab=cal_en}
C {lab_pin.sym} 920 30 0 1 {name=l3 lab=cal_en_n}
C {lab_pin.sym} 920 0 0 1 {name=l4 lab=vdd}
T {static, minimum size} 960 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=MNC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l5 lab=cal_en_n}
C {lab_pin.sym} 880 160 0 0 {name=l6 lab=cal_en}
C {lab_pin.sym} 920 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 920 160 0 1 {name=l8 lab=vss}
T {static, minimum size} 960 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 320 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 290 0 0 {name=l9 lab=cal_en_n}
C {lab_pin.sym} 900 350 0 0 {name=l10 lab=vss}
T {route to the pull-down gates} 930 310 0 0 0.15 0.15 {}
C {xschem/tx_zinv_call.sym} 900 480 0 0 {name=zinv m=1}
C {lab_pin.sym} 860 480 0 0 {name=l11 lab=zpd0}
C {lab_pin.sym} 860 500 0 0 {name=l12 lab=zpd1}
C {lab_pin.sym} 860 520 0 0 {name=l13 lab=zpd2}
C {lab_pin.sym} 860 540 0 0 {name=l14 lab=zpd3}
C {lab_pin.sym} 860 560 0 0 {name=l15 lab=zpd4}
C {lab_pin.sym} 860 580 0 0 {name=l16 lab=zpd0_n}
C {lab_pin.sym} 860 600 0 0 {name=l17 lab=zpd1_n}
C {lab_pin.sym} 860 620 0 0 {name=l18 lab=zpd2_n}
C {lab_pin.sym} 860 640 0 0 {name=l19 lab=zpd3_n}
C {lab_pin.sym} 860 660 0 0 {name=l20 lab=zpd4_n}
C {lab_pin.sym} 860 680 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 860 700 0 0 {name=l22 lab=vss}
T {the segments' own enable inverters} 980 460 0 0 0.15 0.15 {}
T {PULL-DOWN LEGS} 1760 -120 0 0 0.3 0.3 {}
C {xschem/tx_gates_l_call.sym} 1800 0 0 0 {name=gates_down m=1}
C {lab_pin.sym} 1760 0 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1760 20 0 0 {name=l24 lab=cal_en_n}
C {lab_pin.sym} 1760 40 0 0 {name=l25 lab=zpu0}
C {lab_pin.sym} 1760 60 0 0 {name=l26 lab=zpu1}
C {lab_pin.sym} 1760 80 0 0 {name=l27 lab=zpu2}
C {lab_pin.sym} 1760 100 0 0 {name=l28 lab=zpu3}
C {lab_pin.sym} 1760 120 0 0 {name=l29 lab=zpu4}
C {lab_pin.sym} 1760 140 0 0 {name=l30 lab=zpd0_n}
C {lab_pin.sym} 1760 160 0 0 {name=l31 lab=zpd1_n}
C {lab_pin.sym} 1760 180 0 0 {name=l32 lab=zpd2_n}
C {lab_pin.sym} 1760 200 0 0 {name=l33 lab=zpd3_n}
C {lab_pin.sym} 1760 220 0 0 {name=l34 lab=zpd4_n}
C {lab_pin.sym} 1760 240 0 0 {name=l35 lab=d_up_base}
C {lab_pin.sym} 1760 260 0 0 {name=l36 lab=d_up0}
C {lab_pin.sym} 1760 280 0 0 {name=l37 lab=d_up1}
C {lab_pin.sym} 1760 300 0 0 {name=l38 lab=d_up2}
C {lab_pin.sym} 1760 320 0 0 {name=l39 lab=d_up3}
C {lab_pin.sym} 1760 340 0 0 {name=l40 lab=d_up4}
C {lab_pin.sym} 1760 360 0 0 {name=l41 lab=d_down_base}
C {lab_pin.sym} 1760 380 0 0 {name=l42 lab=d_down0}
C {lab_pin.sym} 1760 400 0 0 {name=l43 lab=d_down1}
C {lab_pin.sym} 1760 420 0 0 {name=l44 lab=d_down2}
C {lab_pin.sym} 1760 440 0 0 {name=l45 lab=d_down3}
C {lab_pin.sym} 1760 460 0 0 {name=l46 lab=d_down4}
C {lab_pin.sym} 1760 480 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1760 500 0 0 {name=l48 lab=vss}
T {the T segment's last stage, pull-ups held off, pull-downs on while cal_en is high} 1880 -20 0 0 0.15 0.15 {}
C {xschem/tx_leg8_call.sym} 1800 720 0 0 {name=leg_zq m=2}
C {lab_pin.sym} 1760 720 0 0 {name=l49 lab=d_up_base}
C {lab_pin.sym} 1760 740 0 0 {name=l50 lab=d_up0}
C {lab_pin.sym} 1760 760 0 0 {name=l51 lab=d_up1}
C {lab_pin.sym} 1760 780 0 0 {name=l52 lab=d_up2}
C {lab_pin.sym} 1760 800 0 0 {name=l53 lab=d_up3}
C {lab_pin.sym} 1760 820 0 0 {name=l54 lab=d_up4}
C {lab_pin.sym} 1760 840 0 0 {name=l55 lab=d_down_base}
C {lab_pin.sym} 1760 860 0 0 {name=l56 lab=d_down0}
C {lab_pin.sym} 1760 880 0 0 {name=l57 lab=d_down1}
C {lab_pin.sym} 1760 900 0 0 {name=l58 lab=d_down2}
C {lab_pin.sym} 1760 920 0 0 {name=l59 lab=d_down3}
C {lab_pin.sym} 1760 940 0 0 {name=l60 lab=d_down4}
C {lab_pin.sym} 1760 960 0 0 {name=l61 lab=zq}
C {lab_pin.sym} 1760 980 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1760 1000 0 0 {name=l63 lab=vss}
T {one T segment's pad legs, against the precision resistor} 1880 700 0 0 0.15 0.15 {}
C {xschem/tx_leg8_call.sym} 1800 1220 0 0 {name=leg_rpu_down m=2}
C {lab_pin.sym} 1760 1220 0 0 {name=l64 lab=d_up_base}
C {lab_pin.sym} 1760 1240 0 0 {name=l65 lab=d_up0}
C {lab_pin.sym} 1760 1260 0 0 {name=l66 lab=d_up1}
C {lab_pin.sym} 1760 1280 0 0 {name=l67 lab=d_up2}
C {lab_pin.sym} 1760 1300 0 0 {name=l68 lab=d_up3}
C {lab_pin.sym} 1760 1320 0 0 {name=l69 lab=d_up4}
C {lab_pin.sym} 1760 1340 0 0 {name=l70 lab=d_down_base}
C {lab_pin.sym} 1760 1360 0 0 {name=l71 lab=d_down0}
C {lab_pin.sym} 1760 1380 0 0 {name=l72 lab=d_down1}
C {lab_pin.sym} 1760 1400 0 0 {name=l73 lab=d_down2}
C {lab_pin.sym} 1760 1420 0 0 {name=l74 lab=d_down3}
C {lab_pin.sym} 1760 1440 0 0 {name=l75 lab=d_down4}
C {lab_pin.sym} 1760 1460 0 0 {name=l76 lab=rpu}
C {lab_pin.sym} 1760 1480 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1760 1500 0 0 {name=l78 lab=vss}
T {the same legs, carrying the found pull-down code} 1880 1200 0 0 0.15 0.15 {}
T {PULL-UP LEGS} 2660 -120 0 0 0.3 0.3 {}
C {xschem/tx_gates_l_call.sym} 2700 0 0 0 {name=gates_up m=1}
C {lab_pin.sym} 2660 0 0 0 {name=l79 lab=cal_en}
C {lab_pin.sym} 2660 20 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 2660 40 0 0 {name=l81 lab=zpu0}
C {lab_pin.sym} 2660 60 0 0 {name=l82 lab=zpu1}
C {lab_pin.sym} 2660 80 0 0 {name=l83 lab=zpu2}
C {lab_pin.sym} 2660 100 0 0 {name=l84 lab=zpu3}
C {lab_pin.sym} 2660 120 0 0 {name=l85 lab=zpu4}
C {lab_pin.sym} 2660 140 0 0 {name=l86 lab=zpd0_n}
C {lab_pin.sym} 2660 160 0 0 {name=l87 lab=zpd1_n}
C {lab_pin.sym} 2660 180 0 0 {name=l88 lab=zpd2_n}
C {lab_pin.sym} 2660 200 0 0 {name=l89 lab=zpd3_n}
C {lab_pin.sym} 2660 220 0 0 {name=l90 lab=zpd4_n}
C {lab_pin.sym} 2660 240 0 0 {name=l91 lab=u_up_base}
C {lab_pin.sym} 2660 260 0 0 {name=l92 lab=u_up0}
C {lab_pin.sym} 2660 280 0 0 {name=l93 lab=u_up1}
C {lab_pin.sym} 2660 300 0 0 {name=l94 lab=u_up2}
C {lab_pin.sym} 2660 320 0 0 {name=l95 lab=u_up3}
C {lab_pin.sym} 2660 340 0 0 {name=l96 lab=u_up4}
C {lab_pin.sym} 2660 360 0 0 {name=l97 lab=u_down_base}
C {lab_pin.sym} 2660 380 0 0 {name=l98 lab=u_down0}
C {lab_pin.sym} 2660 400 0 0 {name=l99 lab=u_down1}
C {lab_pin.sym} 2660 420 0 0 {name=l100 lab=u_down2}
C {lab_pin.sym} 2660 440 0 0 {name=l101 lab=u_down3}
C {lab_pin.sym} 2660 460 0 0 {name=l102 lab=u_down4}
C {lab_pin.sym} 2660 480 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2660 500 0 0 {name=l104 lab=vss}
T {the T segment's last stage, pull-downs held off, pull-ups on while cal_en is high} 2780 -20 0 0 0.15 0.15 {}
C {xschem/tx_leg8_call.sym} 2700 720 0 0 {name=leg_rpu_up m=2}
C {lab_pin.sym} 2660 720 0 0 {name=l105 lab=u_up_base}
C {lab_pin.sym} 2660 740 0 0 {name=l106 lab=u_up0}
C {lab_pin.sym} 2660 760 0 0 {name=l107 lab=u_up1}
C {lab_pin.sym} 2660 780 0 0 {name=l108 lab=u_up2}
C {lab_pin.sym} 2660 800 0 0 {name=l109 lab=u_up3}
C {lab_pin.sym} 2660 820 0 0 {name=l110 lab=u_up4}
C {lab_pin.sym} 2660 840 0 0 {name=l111 lab=u_down_base}
C {lab_pin.sym} 2660 860 0 0 {name=l112 lab=u_down0}
C {lab_pin.sym} 2660 880 0 0 {name=l113 lab=u_down1}
C {lab_pin.sym} 2660 900 0 0 {name=l114 lab=u_down2}
C {lab_pin.sym} 2660 920 0 0 {name=l115 lab=u_down3}
C {lab_pin.sym} 2660 940 0 0 {name=l116 lab=u_down4}
C {lab_pin.sym} 2660 960 0 0 {name=l117 lab=rpu}
C {lab_pin.sym} 2660 980 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 2660 1000 0 0 {name=l119 lab=vss}
T {one T segment's pad legs, pulling up against the pull-down replica} 2780 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2700 1220 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2700 1190 0 0 {name=l120 lab=zq}
C {lab_pin.sym} 2700 1250 0 0 {name=l121 lab=vss}
T {route to the zq pin and the comparator} 2730 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2700 1380 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 1350 0 0 {name=l122 lab=rpu}
C {lab_pin.sym} 2700 1410 0 0 {name=l123 lab=vss}
T {route to the comparator} 2730 1370 0 0 0.15 0.15 {}
T {Static gates from the T segment's own cells; with cal_en low every replica leg is off.} 0 -300 0 0 0.15 0.15 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=zpu0}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=zpu1}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=zpu2}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=zpu3}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=zpu4}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=zpd0}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=zpd1}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=zpd2}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=zpd3}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=zpd4}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=cal_en}
C {iopin.sym} -600 -180 0 0 {name=p12 lab=zq}
C {iopin.sym} -600 -160 0 0 {name=p13 lab=rpu}
C {iopin.sym} -600 -140 0 0 {name=p14 lab=vdd}
C {iopin.sym} -600 -120 0 0 {name=p15 lab=vss}
T {Written by xschem/driver_cells.py: change the sizes there, not here.} -600 -500 0 0 0.15 0.15 {}
