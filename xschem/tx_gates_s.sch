v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NAND, BASE UP} 860 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPUB l=0.13u w=7.26u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l2 lab=in_up}
C {lab_pin.sym} 920 30 0 1 {name=l3 lab=up_base}
C {lab_pin.sym} 920 0 0 1 {name=l4 lab=vdd}
T {9 units of its own switch gate and route (56 um), rise matched} 960 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 160 0 0 {name=MHUB l=0.13u w=1.81u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 880 160 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 920 190 0 1 {name=l7 lab=up_base}
C {lab_pin.sym} 920 160 0 1 {name=l8 lab=vdd}
T {holds the switch off, a quarter of the data device} 960 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 320 0 0 {name=MNUB l=0.13u w=4.26u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l9 lab=up_base}
C {lab_pin.sym} 880 320 0 0 {name=l10 lab=in_up}
C {lab_pin.sym} 920 350 0 1 {name=l11 lab=s_up_base}
C {lab_pin.sym} 920 320 0 1 {name=l12 lab=vss}
T {stack of two that turns the pmos on, fall matched} 960 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 480 0 0 {name=MEUB l=0.13u w=4.26u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l13 lab=s_up_base}
C {lab_pin.sym} 880 480 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 920 510 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 480 0 1 {name=l16 lab=vss}
T {static enable at the rail end of the stack, as wide as the data device} 960 460 0 0 0.15 0.15 {}
T {NAND, TRIM UP 0} 1760 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPU0 l=0.13u w=0.43u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=in_up}
C {lab_pin.sym} 1820 30 0 1 {name=l19 lab=up0}
C {lab_pin.sym} 1820 0 0 1 {name=l20 lab=vdd}
T {9 units of its own switch gate and route (3 um), rise matched} 1860 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 160 0 0 {name=MHU0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1780 160 0 0 {name=l22 lab=zpu0}
C {lab_pin.sym} 1820 190 0 1 {name=l23 lab=up0}
C {lab_pin.sym} 1820 160 0 1 {name=l24 lab=vdd}
T {holds the switch off, a quarter of the data device} 1860 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 320 0 0 {name=MNU0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 1 {name=l25 lab=up0}
C {lab_pin.sym} 1780 320 0 0 {name=l26 lab=in_up}
C {lab_pin.sym} 1820 350 0 1 {name=l27 lab=s_up0}
C {lab_pin.sym} 1820 320 0 1 {name=l28 lab=vss}
T {stack of two that turns the pmos on, fall matched} 1860 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=MEU0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 450 0 1 {name=l29 lab=s_up0}
C {lab_pin.sym} 1780 480 0 0 {name=l30 lab=zpu0}
C {lab_pin.sym} 1820 510 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1820 480 0 1 {name=l32 lab=vss}
T {static enable at the rail end of the stack, as wide as the data device} 1860 460 0 0 0.15 0.15 {}
T {NAND, TRIM UP 1} 2660 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MPU1 l=0.13u w=0.51u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=l34 lab=in_up}
C {lab_pin.sym} 2720 30 0 1 {name=l35 lab=up1}
C {lab_pin.sym} 2720 0 0 1 {name=l36 lab=vdd}
T {9 units of its own switch gate and route (4 um), rise matched} 2760 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 160 0 0 {name=MHU1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 130 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 2680 160 0 0 {name=l38 lab=zpu1}
C {lab_pin.sym} 2720 190 0 1 {name=l39 lab=up1}
C {lab_pin.sym} 2720 160 0 1 {name=l40 lab=vdd}
T {holds the switch off, a quarter of the data device} 2760 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 320 0 0 {name=MNU1 l=0.13u w=0.37u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 290 0 1 {name=l41 lab=up1}
C {lab_pin.sym} 2680 320 0 0 {name=l42 lab=in_up}
C {lab_pin.sym} 2720 350 0 1 {name=l43 lab=s_up1}
C {lab_pin.sym} 2720 320 0 1 {name=l44 lab=vss}
T {stack of two that turns the pmos on, fall matched} 2760 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 480 0 0 {name=MEU1 l=0.13u w=0.37u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 450 0 1 {name=l45 lab=s_up1}
C {lab_pin.sym} 2680 480 0 0 {name=l46 lab=zpu1}
C {lab_pin.sym} 2720 510 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2720 480 0 1 {name=l48 lab=vss}
T {static enable at the rail end of the stack, as wide as the data device} 2760 460 0 0 0.15 0.15 {}
T {NAND, TRIM UP 2} 3560 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MPU2 l=0.13u w=0.79u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=l50 lab=in_up}
C {lab_pin.sym} 3620 30 0 1 {name=l51 lab=up2}
C {lab_pin.sym} 3620 0 0 1 {name=l52 lab=vdd}
T {9 units of its own switch gate and route (6 um), rise matched} 3660 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 160 0 0 {name=MHU2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 130 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 3580 160 0 0 {name=l54 lab=zpu2}
C {lab_pin.sym} 3620 190 0 1 {name=l55 lab=up2}
C {lab_pin.sym} 3620 160 0 1 {name=l56 lab=vdd}
T {holds the switch off, a quarter of the data device} 3660 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 320 0 0 {name=MNU2 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 290 0 1 {name=l57 lab=up2}
C {lab_pin.sym} 3580 320 0 0 {name=l58 lab=in_up}
C {lab_pin.sym} 3620 350 0 1 {name=l59 lab=s_up2}
C {lab_pin.sym} 3620 320 0 1 {name=l60 lab=vss}
T {stack of two that turns the pmos on, fall matched} 3660 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 480 0 0 {name=MEU2 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 450 0 1 {name=l61 lab=s_up2}
C {lab_pin.sym} 3580 480 0 0 {name=l62 lab=zpu2}
C {lab_pin.sym} 3620 510 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 3620 480 0 1 {name=l64 lab=vss}
T {static enable at the rail end of the stack, as wide as the data device} 3660 460 0 0 0.15 0.15 {}
T {NAND, TRIM UP 3} 4460 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 0 0 0 {name=MPU3 l=0.13u w=1.41u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 4480 0 0 0 {name=l66 lab=in_up}
C {lab_pin.sym} 4520 30 0 1 {name=l67 lab=up3}
C {lab_pin.sym} 4520 0 0 1 {name=l68 lab=vdd}
T {9 units of its own switch gate and route (10 um), rise matched} 4560 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 160 0 0 {name=MHU3 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 130 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 4480 160 0 0 {name=l70 lab=zpu3}
C {lab_pin.sym} 4520 190 0 1 {name=l71 lab=up3}
C {lab_pin.sym} 4520 160 0 1 {name=l72 lab=vdd}
T {holds the switch off, a quarter of the data device} 4560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 320 0 0 {name=MNU3 l=0.13u w=0.92u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 290 0 1 {name=l73 lab=up3}
C {lab_pin.sym} 4480 320 0 0 {name=l74 lab=in_up}
C {lab_pin.sym} 4520 350 0 1 {name=l75 lab=s_up3}
C {lab_pin.sym} 4520 320 0 1 {name=l76 lab=vss}
T {stack of two that turns the pmos on, fall matched} 4560 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 480 0 0 {name=MEU3 l=0.13u w=0.92u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 450 0 1 {name=l77 lab=s_up3}
C {lab_pin.sym} 4480 480 0 0 {name=l78 lab=zpu3}
C {lab_pin.sym} 4520 510 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 4520 480 0 1 {name=l80 lab=vss}
T {static enable at the rail end of the stack, as wide as the data device} 4560 460 0 0 0.15 0.15 {}
T {NAND, TRIM UP 4} 5360 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 0 0 0 {name=MPU4 l=0.13u w=2.54u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -30 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 5380 0 0 0 {name=l82 lab=in_up}
C {lab_pin.sym} 5420 30 0 1 {name=l83 lab=up4}
C {lab_pin.sym} 5420 0 0 1 {name=l84 lab=vdd}
T {9 units of its own switch gate and route (18 um), rise matched} 5460 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 160 0 0 {name=MHU4 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 130 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 5380 160 0 0 {name=l86 lab=zpu4}
C {lab_pin.sym} 5420 190 0 1 {name=l87 lab=up4}
C {lab_pin.sym} 5420 160 0 1 {name=l88 lab=vdd}
T {holds the switch off, a quarter of the data device} 5460 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 320 0 0 {name=MNU4 l=0.13u w=1.51u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 290 0 1 {name=l89 lab=up4}
C {lab_pin.sym} 5380 320 0 0 {name=l90 lab=in_up}
C {lab_pin.sym} 5420 350 0 1 {name=l91 lab=s_up4}
C {lab_pin.sym} 5420 320 0 1 {name=l92 lab=vss}
T {stack of two that turns the pmos on, fall matched} 5460 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 480 0 0 {name=MEU4 l=0.13u w=1.51u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 450 0 1 {name=l93 lab=s_up4}
C {lab_pin.sym} 5380 480 0 0 {name=l94 lab=zpu4}
C {lab_pin.sym} 5420 510 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 5420 480 0 1 {name=l96 lab=vss}
T {static enable at the rail end of the stack, as wide as the data device} 5460 460 0 0 0.15 0.15 {}
T {NOR, BASE DOWN} 6260 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 0 0 0 {name=MEDB l=0.13u w=5.52u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 -30 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 6280 0 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 6320 30 0 1 {name=l99 lab=s_down_base}
C {lab_pin.sym} 6320 0 0 1 {name=l100 lab=vdd}
T {static enable at the rail end of the stack, as wide as the data device} 6360 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 160 0 0 {name=MPDB l=0.13u w=5.52u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 130 0 1 {name=l101 lab=s_down_base}
C {lab_pin.sym} 6280 160 0 0 {name=l102 lab=in_down}
C {lab_pin.sym} 6320 190 0 1 {name=l103 lab=down_base}
C {lab_pin.sym} 6320 160 0 1 {name=l104 lab=vdd}
T {stack of two that turns the nmos on, rise matched} 6360 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 320 0 0 {name=MNDB l=0.13u w=1.71u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 290 0 1 {name=l105 lab=down_base}
C {lab_pin.sym} 6280 320 0 0 {name=l106 lab=in_down}
C {lab_pin.sym} 6320 350 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 6320 320 0 1 {name=l108 lab=vss}
T {9 units of its own switch gate and route (24 um), fall matched} 6360 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 480 0 0 {name=MHDB l=0.13u w=0.43u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 450 0 1 {name=l109 lab=down_base}
C {lab_pin.sym} 6280 480 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 6320 510 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 6320 480 0 1 {name=l112 lab=vss}
T {holds the switch off, a quarter of the data device} 6360 460 0 0 0.15 0.15 {}
T {NOR, TRIM DOWN 0} 7160 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 0 0 0 {name=MED0 l=0.13u w=1.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 -30 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 7180 0 0 0 {name=l114 lab=zpd0_n}
C {lab_pin.sym} 7220 30 0 1 {name=l115 lab=s_down0}
C {lab_pin.sym} 7220 0 0 1 {name=l116 lab=vdd}
T {static enable at the rail end of the stack, as wide as the data device} 7260 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 160 0 0 {name=MPD0 l=0.13u w=1.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 130 0 1 {name=l117 lab=s_down0}
C {lab_pin.sym} 7180 160 0 0 {name=l118 lab=in_down}
C {lab_pin.sym} 7220 190 0 1 {name=l119 lab=down0}
C {lab_pin.sym} 7220 160 0 1 {name=l120 lab=vdd}
T {stack of two that turns the nmos on, rise matched} 7260 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 320 0 0 {name=MND0 l=0.13u w=0.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 290 0 1 {name=l121 lab=down0}
C {lab_pin.sym} 7180 320 0 0 {name=l122 lab=in_down}
C {lab_pin.sym} 7220 350 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 7220 320 0 1 {name=l124 lab=vss}
T {9 units of its own switch gate and route (5 um), fall matched} 7260 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 480 0 0 {name=MHD0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 450 0 1 {name=l125 lab=down0}
C {lab_pin.sym} 7180 480 0 0 {name=l126 lab=zpd0_n}
C {lab_pin.sym} 7220 510 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 7220 480 0 1 {name=l128 lab=vss}
T {holds the switch off, a quarter of the data device} 7260 460 0 0 0.15 0.15 {}
T {NOR, TRIM DOWN 1} 8060 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8100 0 0 0 {name=MED1 l=0.13u w=0.93u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8120 -30 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 8080 0 0 0 {name=l130 lab=zpd1_n}
C {lab_pin.sym} 8120 30 0 1 {name=l131 lab=s_down1}
C {lab_pin.sym} 8120 0 0 1 {name=l132 lab=vdd}
T {static enable at the rail end of the stack, as wide as the data device} 8160 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8100 160 0 0 {name=MPD1 l=0.13u w=0.93u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8120 130 0 1 {name=l133 lab=s_down1}
C {lab_pin.sym} 8080 160 0 0 {name=l134 lab=in_down}
C {lab_pin.sym} 8120 190 0 1 {name=l135 lab=down1}
C {lab_pin.sym} 8120 160 0 1 {name=l136 lab=vdd}
T {stack of two that turns the nmos on, rise matched} 8160 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8100 320 0 0 {name=MND1 l=0.13u w=0.34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8120 290 0 1 {name=l137 lab=down1}
C {lab_pin.sym} 8080 320 0 0 {name=l138 lab=in_down}
C {lab_pin.sym} 8120 350 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 8120 320 0 1 {name=l140 lab=vss}
T {9 units of its own switch gate and route (4 um), fall matched} 8160 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8100 480 0 0 {name=MHD1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8120 450 0 1 {name=l141 lab=down1}
C {lab_pin.sym} 8080 480 0 0 {name=l142 lab=zpd1_n}
C {lab_pin.sym} 8120 510 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 8120 480 0 1 {name=l144 lab=vss}
T {holds the switch off, a quarter of the data device} 8160 460 0 0 0.15 0.15 {}
T {NOR, TRIM DOWN 2} 8960 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 0 0 0 {name=MED2 l=0.13u w=0.76u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9020 -30 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 8980 0 0 0 {name=l146 lab=zpd2_n}
C {lab_pin.sym} 9020 30 0 1 {name=l147 lab=s_down2}
C {lab_pin.sym} 9020 0 0 1 {name=l148 lab=vdd}
T {static enable at the rail end of the stack, as wide as the data device} 9060 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 160 0 0 {name=MPD2 l=0.13u w=0.76u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9020 130 0 1 {name=l149 lab=s_down2}
C {lab_pin.sym} 8980 160 0 0 {name=l150 lab=in_down}
C {lab_pin.sym} 9020 190 0 1 {name=l151 lab=down2}
C {lab_pin.sym} 9020 160 0 1 {name=l152 lab=vdd}
T {stack of two that turns the nmos on, rise matched} 9060 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 320 0 0 {name=MND2 l=0.13u w=0.21u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9020 290 0 1 {name=l153 lab=down2}
C {lab_pin.sym} 8980 320 0 0 {name=l154 lab=in_down}
C {lab_pin.sym} 9020 350 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 9020 320 0 1 {name=l156 lab=vss}
T {9 units of its own switch gate and route (3 um), fall matched} 9060 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 480 0 0 {name=MHD2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9020 450 0 1 {name=l157 lab=down2}
C {lab_pin.sym} 8980 480 0 0 {name=l158 lab=zpd2_n}
C {lab_pin.sym} 9020 510 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 9020 480 0 1 {name=l160 lab=vss}
T {holds the switch off, a quarter of the data device} 9060 460 0 0 0.15 0.15 {}
T {NOR, TRIM DOWN 3} 9860 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9900 0 0 0 {name=MED3 l=0.13u w=1.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9920 -30 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 9880 0 0 0 {name=l162 lab=zpd3_n}
C {lab_pin.sym} 9920 30 0 1 {name=l163 lab=s_down3}
C {lab_pin.sym} 9920 0 0 1 {name=l164 lab=vdd}
T {static enable at the rail end of the stack, as wide as the data device} 9960 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9900 160 0 0 {name=MPD3 l=0.13u w=1.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9920 130 0 1 {name=l165 lab=s_down3}
C {lab_pin.sym} 9880 160 0 0 {name=l166 lab=in_down}
C {lab_pin.sym} 9920 190 0 1 {name=l167 lab=down3}
C {lab_pin.sym} 9920 160 0 1 {name=l168 lab=vdd}
T {stack of two that turns the nmos on, rise matched} 9960 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9900 320 0 0 {name=MND3 l=0.13u w=0.39u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9920 290 0 1 {name=l169 lab=down3}
C {lab_pin.sym} 9880 320 0 0 {name=l170 lab=in_down}
C {lab_pin.sym} 9920 350 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 9920 320 0 1 {name=l172 lab=vss}
T {9 units of its own switch gate and route (4 um), fall matched} 9960 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9900 480 0 0 {name=MHD3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9920 450 0 1 {name=l173 lab=down3}
C {lab_pin.sym} 9880 480 0 0 {name=l174 lab=zpd3_n}
C {lab_pin.sym} 9920 510 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 9920 480 0 1 {name=l176 lab=vss}
T {holds the switch off, a quarter of the data device} 9960 460 0 0 0.15 0.15 {}
T {NOR, TRIM DOWN 4} 10760 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10800 0 0 0 {name=MED4 l=0.13u w=1.88u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10820 -30 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 10780 0 0 0 {name=l178 lab=zpd4_n}
C {lab_pin.sym} 10820 30 0 1 {name=l179 lab=s_down4}
C {lab_pin.sym} 10820 0 0 1 {name=l180 lab=vdd}
T {static enable at the rail end of the stack, as wide as the data device} 10860 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10800 160 0 0 {name=MPD4 l=0.13u w=1.88u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10820 130 0 1 {name=l181 lab=s_down4}
C {lab_pin.sym} 10780 160 0 0 {name=l182 lab=in_down}
C {lab_pin.sym} 10820 190 0 1 {name=l183 lab=down4}
C {lab_pin.sym} 10820 160 0 1 {name=l184 lab=vdd}
T {stack of two that turns the nmos on, rise matched} 10860 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10800 320 0 0 {name=MND4 l=0.13u w=0.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10820 290 0 1 {name=l185 lab=down4}
C {lab_pin.sym} 10780 320 0 0 {name=l186 lab=in_down}
C {lab_pin.sym} 10820 350 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 10820 320 0 1 {name=l188 lab=vss}
T {9 units of its own switch gate and route (8 um), fall matched} 10860 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10800 480 0 0 {name=MHD4 l=0.13u w=0.16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10820 450 0 1 {name=l189 lab=down4}
C {lab_pin.sym} 10780 480 0 0 {name=l190 lab=zpd4_n}
C {lab_pin.sym} 10820 510 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 10820 480 0 1 {name=l192 lab=vss}
T {holds the switch off, a quarter of the data device} 10860 460 0 0 0.15 0.15 {}
T {The base gates carry their enable tied on, so base and trim paths match by construction.} 0 -300 0 0 0.15 0.15 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=in_up}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=in_down}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=zpu0}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=zpu1}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=zpu2}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=zpu3}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=zpu4}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=zpd0_n}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=zpd1_n}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=zpd2_n}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=zpd3_n}
C {ipin.sym} -600 -180 0 0 {name=p12 lab=zpd4_n}
C {opin.sym} -600 -160 0 0 {name=p13 lab=up_base}
C {opin.sym} -600 -140 0 0 {name=p14 lab=up0}
C {opin.sym} -600 -120 0 0 {name=p15 lab=up1}
C {opin.sym} -600 -100 0 0 {name=p16 lab=up2}
C {opin.sym} -600 -80 0 0 {name=p17 lab=up3}
C {opin.sym} -600 -60 0 0 {name=p18 lab=up4}
C {opin.sym} -600 -40 0 0 {name=p19 lab=down_base}
C {opin.sym} -600 -20 0 0 {name=p20 lab=down0}
C {opin.sym} -600 0 0 0 {name=p21 lab=down1}
C {opin.sym} -600 20 0 0 {name=p22 lab=down2}
C {opin.sym} -600 40 0 0 {name=p23 lab=down3}
C {opin.sym} -600 60 0 0 {name=p24 lab=down4}
C {iopin.sym} -600 80 0 0 {name=p25 lab=vdd}
C {iopin.sym} -600 100 0 0 {name=p26 lab=vss}
T {Written by xschem/driver_cells.py: change the sizes there, not here.} -600 -500 0 0 0.15 0.15 {}
