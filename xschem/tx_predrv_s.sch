v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FIRST STAGE} 860 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP1 l=0.13u w=5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 920 30 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 920 0 0 1 {name=l4 lab=vdd}
T {2.5 times the first sizing, for the drawn segment's wires (about 190 fF on the output and 19 fF on the input), the same in both sizes} 960 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=MN1 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 880 160 0 0 {name=l6 lab=in}
C {lab_pin.sym} 920 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 920 160 0 1 {name=l8 lab=vss}
T {half the pmos} 960 140 0 0 0.15 0.15 {}
T {SECOND STAGE} 1760 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP2 l=0.13u w=18.52u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 1820 30 0 1 {name=l11 lab=out}
C {lab_pin.sym} 1820 0 0 1 {name=l12 lab=vdd}
T {2.5 times fanout 4 into the last-stage gates of 11 units, for the drawn wires; the 190 fF wire sets this 9-unit stage's load} 1860 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 160 0 0 {name=MN2 l=0.13u w=9.25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l13 lab=out}
C {lab_pin.sym} 1780 160 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 1820 190 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1820 160 0 1 {name=l16 lab=vss}
T {half the pmos} 1860 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 320 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 290 0 0 {name=l17 lab=mid}
C {lab_pin.sym} 1800 350 0 0 {name=l18 lab=vss}
T {short local strap} 1830 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 480 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1800 450 0 0 {name=l19 lab=out}
C {lab_pin.sym} 1800 510 0 0 {name=l20 lab=vss}
T {strap along the twelve last-stage gates} 1830 470 0 0 0.15 0.15 {}
T {DUMMY LOAD} 2660 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MDP l=0.13u w=4.31u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=l22 lab=mid}
C {lab_pin.sym} 2720 30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2720 0 0 1 {name=l24 lab=vdd}
T {the rest of the large cell's second stage, so the first stage sees the same load} 2760 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 160 0 0 {name=MDN l=0.13u w=2.15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 130 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 2680 160 0 0 {name=l26 lab=mid}
C {lab_pin.sym} 2720 190 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2720 160 0 1 {name=l28 lab=vss}
T {the rest of the large cell's second stage} 2760 140 0 0 0.15 0.15 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=in}
C {opin.sym} -600 -380 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=vss}
T {Written by xschem/driver_cells.py: change the sizes there, not here.} -600 -500 0 0 0.15 0.15 {}
