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
T {input of about 6 fF for the 4:1 stage} 60 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=mid1}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP2 l=0.13u w=7.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=mid1}
C {lab_pin.sym} 420 -70 0 1 {name=l11 lab=mid2}
C {lab_pin.sym} 420 -100 0 1 {name=l12 lab=vdd}
T {taper of about 3.5} 460 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN2 l=0.13u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l13 lab=mid2}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=mid1}
C {lab_pin.sym} 420 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP3 l=0.13u w=28.0u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=l18 lab=mid2}
C {lab_pin.sym} 820 -70 0 1 {name=l19 lab=out}
C {lab_pin.sym} 820 -100 0 1 {name=l20 lab=vdd}
T {16 units, fanout about 4} 860 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN3 l=0.13u w=14.0u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {ipin.sym} -400 -200 0 0 {name=p31 lab=in}
C {opin.sym} -400 -180 0 0 {name=p32 lab=out}
C {iopin.sym} -400 -160 0 0 {name=p33 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p34 lab=vss}
