* hand-made cells and levels for tests/test_power_split.py
.subckt tx_leg up down pad vdd vss
XMP base up vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN base down vss vss sg13_lv_nmos w=1u l=0.13u
XR0 base pad vss rppd w=1e-6 l=10e-6
.ends
.subckt tx_gates_s drive up down vdd vss
XMPU up drive vdd vdd sg13_lv_pmos w=1u l=0.13u
XMND down drive vss vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt tx_zinv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMN y a vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends
.subckt tx_gate_load up down vdd vss
XMP vdd up vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN vss down vss vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt tx_predrv_s in out vdd vss
XMP out in vdd vdd sg13_lv_pmos w=2u l=0.13u
XMN out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt tx_pgen d cka ckb out vdd vss
XMP a cka vdd vdd sg13_lv_pmos w=3u l=0.13u
XMO out d a vdd sg13_lv_pmos w=3u l=0.13u
XC1 a vss cparasitic C=9.5f
.ends
.subckt tx_merge4 p0 p1 p2 p3 out vdd vss
XMP out p0 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMN out p1 vss vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt tx_latch d ckn ck q vdd vss
XMP q ckn d vdd sg13_lv_pmos w=0.5u l=0.13u
XMN q ck d vss sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt tx_clkbuf in out vdd vss
XMP out in vdd vdd sg13_lv_pmos w=8u l=0.13u
XMN out in vss vss sg13_lv_nmos w=4u l=0.13u
.ends
.subckt tx_cmp inp inn clk out vdd vss
XMP out clk vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
.subckt tx_replica en zq vdd vss
Xinv en en_n vdd vss tx_zinv
Xgates vdd up down vdd vss tx_gates_s
Xleg up down zq vdd vss tx_leg m=2
.ends
.subckt tx_seg_b1 q ck padp padn vdd vss
Xmux q ck ck ck ck p0 vdd vss tx_mux1
Xpre p0 drive vdd vss tx_predrv_s
Xgates drive up down vdd vss tx_gates_s
Xload up down vdd vss tx_gate_load m=7
Xleg up down padp vdd vss tx_leg
XCdrive drive vss cparasitic C=190f
.ends
.subckt tx_mux1 q ck0 ck90 ck180 ck270 out vdd vss
XP0 q ck0 ck90 p vdd vss tx_pgen
XM p p p p out vdd vss tx_merge4
.ends
.subckt tx_seg_t q0 qb0 ck0 zpd0 padp padn vdd vss
X0 xmuxp_xp0_a ck0 vdd vdd sg13_lv_pmos w=3u l=0.13u
X1 xmuxp_p0 q0 xmuxp_xp0_a vdd sg13_lv_pmos w=3u l=0.13u
X2 datap xmuxp_p0 vdd vdd sg13_lv_pmos w=2u l=0.13u
X3 xpredrvp_mid datap vdd vdd sg13_lv_pmos w=2u l=0.13u
X4 vdd xpredrvp_mid drivep vdd sg13_lv_pmos w=4u l=0.13u
X5 p_up0 drivep vdd vdd sg13_lv_pmos w=2u l=0.13u
X6 zpd0_n zpd0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
X7 vdd p_up0 net_12_5_10_96 vdd sg13_lv_pmos w=2u l=0.13u
X8 net_12_5_10_96 net_14_2_10_96 vss rppd l=5u w=0.5u
X9 net_14_2_10_96 padp vss rppd l=5u w=0.5u
X10 xgatesp_s_up0 vdd vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 ck0 vdd 7e-15
Cw1 net_14_2_10_96 vdd 2e-15
Cw2 net_3_3_11_08 vdd 4e-17
Cw3 vdd vss 1e-13
Cw4 qb0 vdd 1e-15
Rfloat0 net_3_3_11_08 0 1e15
.ends tx_seg_t
.subckt tx_slice q ck padp padn vdd vss
Xlatch q ck ck qq vdd vss tx_latch
Xseg qq ck padp padn vdd vss tx_seg_b1
Xsegt qq qq ck vss padp padn vdd vss tx_seg_t
.ends
.subckt tx_top q ck cal_en zq padp padn vdd vss
Xbuf ck c vdd vss tx_clkbuf
Xs0 q c padp padn vdd vss tx_slice
Xs1 q c padp padn vdd vss tx_slice
Xreplica cal_en zq vdd vss tx_replica
Xcmp padp padn cal_en cmp_out vdd vss tx_cmp
XCpadp padp vss cparasitic C=200f
.ends
