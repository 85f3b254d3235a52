.subckt tx_seg_t q0 q1 q2 q3 qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss

* 4:1 STAGES
Xmuxp q0 q1 q2 q3 ck0 ck90 ck180 ck270 datap vdd vss tx_mux41
Xmuxn qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 datan vdd vss tx_mux41
XCdatap datap vss cparasitic C=18f
XCdatan datan vss cparasitic C=18f

* PULL-DOWN ENABLES, INVERTED ONCE FOR BOTH SIDES
Xzinv zpd0 zpd1 zpd2 zpd3 zpd4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd vss tx_zinv

* PRE-DRIVERS AND THEIR MATCHED LAST STAGES
Xpredrvp datap drivep vdd vss tx_predrv_l
XCdrivep drivep vss cparasitic C=190f
Xgatesp drivep drivep zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n p_up_base p_up0 p_up1 p_up2 p_up3 p_up4 p_down_base p_down0 p_down1 p_down2 p_down3 p_down4 vdd vss tx_gates_l
Xpredrvn datan driven vdd vss tx_predrv_l
XCdriven driven vss cparasitic C=190f
Xgatesn driven driven zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n n_up_base n_up0 n_up1 n_up2 n_up3 n_up4 n_down_base n_down0 n_down1 n_down2 n_down3 n_down4 vdd vss tx_gates_l

* LEGS, 16 UNITS A PAD
Xlegp p_up_base p_up0 p_up1 p_up2 p_up3 p_up4 p_down_base p_down0 p_down1 p_down2 p_down3 p_down4 padp vdd vss tx_leg8 m=2
Xlegn n_up_base n_up0 n_up1 n_up2 n_up3 n_up4 n_down_base n_down0 n_down1 n_down2 n_down3 n_down4 padn vdd vss tx_leg8 m=2
.ends tx_seg_t
