v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=mid1}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {same input as the large cell} 60 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=mid1}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP2 l=0.13u w=4.34u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=mid1}
C {lab_pin.sym} 420 -70 0 1 {name=l11 lab=mid2}
C {lab_pin.sym} 420 -100 0 1 {name=l12 lab=vdd}
T {0.62 of the large cell} 460 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN2 l=0.13u w=2.17u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l13 lab=mid2}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=mid1}
C {lab_pin.sym} 420 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP3 l=0.13u w=17.4u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=l18 lab=mid2}
C {lab_pin.sym} 820 -70 0 1 {name=l19 lab=out}
C {lab_pin.sym} 820 -100 0 1 {name=l20 lab=vdd}
T {0.62 of the large cell, 9 units of load, sized for equal delay} 860 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN3 l=0.13u w=8.7u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l21 lab=out}
C {lab_pin.sym} 780 100 0 0 {name=l22 lab=mid2}
C {lab_pin.sym} 820 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l25 lab=mid1}
C {lab_pin.sym} 0 430 0 0 {name=l26 lab=vss}
T {short local strap} 30 390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l27 lab=mid2}
C {lab_pin.sym} 400 430 0 0 {name=l28 lab=vss}
T {strap to the wide last stage} 430 390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l29 lab=out}
C {lab_pin.sym} 800 430 0 0 {name=l30 lab=vss}
T {output strap inside the cell} 830 390 0 0 0.15 0.15 {}
T {DUMMY LOAD} 1200 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MDN l=0.13u w=1.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1380 100 0 0 {name=l32 lab=mid1}
C {lab_pin.sym} 1420 130 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1420 100 0 1 {name=l34 lab=vss}
T {the rest of the large cell's second stage, so the first stage sees the same load} 1460 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MDP l=0.13u w=2.66u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1380 -100 0 0 {name=l36 lab=mid1}
C {lab_pin.sym} 1420 -70 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1420 -100 0 1 {name=l38 lab=vdd}
C {ipin.sym} -400 -200 0 0 {name=p39 lab=in}
C {opin.sym} -400 -180 0 0 {name=p40 lab=out}
C {iopin.sym} -400 -160 0 0 {name=p41 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p42 lab=vss}
