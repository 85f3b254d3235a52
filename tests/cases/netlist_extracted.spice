* The cells of bench lane
* tx_seg_t, extracted by Magic
.subckt tx_seg_t q0 q1 q2 q3 qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 zpu0 zpu1 zpu2 zpu3 zpu4
+ zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss
X0 xmuxp_p0 q0 vdd vdd sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=0.7u l=0.13u pre_layout=0
X1 xmuxp_p0 q0 vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=2u l=0.13u pre_layout=0
X2 xlegp_base padp vss rppd w=8u l=13.5u b=0 m=1
Cw0 q0 vss 1.2e-16
Cw1 padp vss 3.4e-15
.ends tx_seg_t
* tx_pgen
.subckt tx_pgen d cka ckb out vdd vss
XMM5 ckn cka vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMM6 ckn cka vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC1 out vss cparasitic C=1f
.ends
* tx_pair
.subckt tx_pair d0 padp padn vdd vss
Xseg d0 d0 d0 d0 d0 d0 d0 d0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss padp padn vdd vss tx_seg_t
C1 padp vss 1f
.ends
