* The cells of bench lane
* tx_seg_t
.subckt tx_pgen d cka ckb out vdd vss
XMM5 ckn cka vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMM6 ckn cka vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt tx_mux41 q0 q1 q2 q3 ck0 ck90 ck180 ck270 out vdd vss
XP0 q0 ck0 ck90 p0 vdd vss tx_pgen
XP1 q1 ck90 ck180 p1 vdd vss tx_pgen
.ends
.subckt tx_seg_t q0 q1 q2 q3 qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss
Xmuxp q0 q1 q2 q3 ck0 ck90 ck180 ck270 datap vdd vss tx_mux41
Xmuxn qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 datan vdd vss tx_mux41
.ends tx_seg_t
* tx_pgen
.subckt tx_pgen d cka ckb out vdd vss
XMM5 ckn cka vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMM6 ckn cka vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XCck ckn vss cparasitic C=0.8f
.ends
* tx_leg8
.subckt tx_leg8 up_base down_base pad vdd vss
XMMP0 base up_base vdd vdd sg13_lv_pmos w=44.8u l=0.13u ng=23 m=1
XMMN0 base down_base vss vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XRR0 base pad vss rppd w=8.000e-06 l=1.350e-05 b=0 m=1
XCbase base vss cparasitic C=16f
.ends
