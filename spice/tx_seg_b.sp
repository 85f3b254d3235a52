.subckt tx_seg_b1 q0 q1 q2 q3 qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss

* 4:1 STAGES
Xmuxp q0 q1 q2 q3 ck0 ck90 ck180 ck270 datap vdd vss tx_mux41
Xmuxn qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 datan vdd vss tx_mux41
XCdatap datap vss cparasitic C=18f
XCdatan datan vss cparasitic C=18f

* PULL-DOWN ENABLES, INVERTED ONCE FOR BOTH SIDES
Xzinv zpd0 zpd1 zpd2 zpd3 zpd4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd vss tx_zinv

* PRE-DRIVERS AND THEIR MATCHED LAST STAGES
* Gate loads bring the binary pre-drivers near 9 units on each of their twelve
* gate nets, so the four weights share one delay with the T segments. A dummy
* unit draws more gate charge than a leg unit while the switches turn on, and
* the weight-1 leg's trim nodes lag under their long poly, so B0 carries 7
* dummy units rather than 8 to land with the other slices at the pad.
Xpredrvp datap drivep vdd vss tx_predrv_s
XCdrivep drivep vss cparasitic C=190f
Xgatesp drivep drivep zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n p_up_base p_up0 p_up1 p_up2 p_up3 p_up4 p_down_base p_down0 p_down1 p_down2 p_down3 p_down4 vdd vss tx_gates_s
Xloadp p_up_base p_up0 p_up1 p_up2 p_up3 p_up4 p_down_base p_down0 p_down1 p_down2 p_down3 p_down4 vdd vss tx_gate_load m=7
Xpredrvn datan driven vdd vss tx_predrv_s
XCdriven driven vss cparasitic C=190f
Xgatesn driven driven zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n n_up_base n_up0 n_up1 n_up2 n_up3 n_up4 n_down_base n_down0 n_down1 n_down2 n_down3 n_down4 vdd vss tx_gates_s
Xloadn n_up_base n_up0 n_up1 n_up2 n_up3 n_up4 n_down_base n_down0 n_down1 n_down2 n_down3 n_down4 vdd vss tx_gate_load m=7

* LEGS, WEIGHT 1
Xlegp p_up_base p_up0 p_up1 p_up2 p_up3 p_up4 p_down_base p_down0 p_down1 p_down2 p_down3 p_down4 padp vdd vss tx_leg
Xlegn n_up_base n_up0 n_up1 n_up2 n_up3 n_up4 n_down_base n_down0 n_down1 n_down2 n_down3 n_down4 padn vdd vss tx_leg
.ends tx_seg_b1

.subckt tx_seg_b2 q0 q1 q2 q3 qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss

* 4:1 STAGES
Xmuxp q0 q1 q2 q3 ck0 ck90 ck180 ck270 datap vdd vss tx_mux41
Xmuxn qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 datan vdd vss tx_mux41
XCdatap datap vss cparasitic C=18f
XCdatan datan vss cparasitic C=18f

* PULL-DOWN ENABLES, INVERTED ONCE FOR BOTH SIDES
Xzinv zpd0 zpd1 zpd2 zpd3 zpd4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd vss tx_zinv

* PRE-DRIVERS AND THEIR MATCHED LAST STAGES
Xpredrvp datap drivep vdd vss tx_predrv_s
XCdrivep drivep vss cparasitic C=190f
Xgatesp drivep drivep zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n p_up_base p_up0 p_up1 p_up2 p_up3 p_up4 p_down_base p_down0 p_down1 p_down2 p_down3 p_down4 vdd vss tx_gates_s
Xloadp p_up_base p_up0 p_up1 p_up2 p_up3 p_up4 p_down_base p_down0 p_down1 p_down2 p_down3 p_down4 vdd vss tx_gate_load m=7
Xpredrvn datan driven vdd vss tx_predrv_s
XCdriven driven vss cparasitic C=190f
Xgatesn driven driven zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n n_up_base n_up0 n_up1 n_up2 n_up3 n_up4 n_down_base n_down0 n_down1 n_down2 n_down3 n_down4 vdd vss tx_gates_s
Xloadn n_up_base n_up0 n_up1 n_up2 n_up3 n_up4 n_down_base n_down0 n_down1 n_down2 n_down3 n_down4 vdd vss tx_gate_load m=7

* LEGS, WEIGHT 2
Xlegp p_up_base p_up0 p_up1 p_up2 p_up3 p_up4 p_down_base p_down0 p_down1 p_down2 p_down3 p_down4 padp vdd vss tx_leg2
Xlegn n_up_base n_up0 n_up1 n_up2 n_up3 n_up4 n_down_base n_down0 n_down1 n_down2 n_down3 n_down4 padn vdd vss tx_leg2
.ends tx_seg_b2

.subckt tx_seg_b4 q0 q1 q2 q3 qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss

* 4:1 STAGES
Xmuxp q0 q1 q2 q3 ck0 ck90 ck180 ck270 datap vdd vss tx_mux41
Xmuxn qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 datan vdd vss tx_mux41
XCdatap datap vss cparasitic C=18f
XCdatan datan vss cparasitic C=18f

* PULL-DOWN ENABLES, INVERTED ONCE FOR BOTH SIDES
Xzinv zpd0 zpd1 zpd2 zpd3 zpd4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd vss tx_zinv

* PRE-DRIVERS AND THEIR MATCHED LAST STAGES
Xpredrvp datap drivep vdd vss tx_predrv_s
XCdrivep drivep vss cparasitic C=190f
Xgatesp drivep drivep zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n p_up_base p_up0 p_up1 p_up2 p_up3 p_up4 p_down_base p_down0 p_down1 p_down2 p_down3 p_down4 vdd vss tx_gates_s
Xloadp p_up_base p_up0 p_up1 p_up2 p_up3 p_up4 p_down_base p_down0 p_down1 p_down2 p_down3 p_down4 vdd vss tx_gate_load m=5
Xpredrvn datan driven vdd vss tx_predrv_s
XCdriven driven vss cparasitic C=190f
Xgatesn driven driven zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n n_up_base n_up0 n_up1 n_up2 n_up3 n_up4 n_down_base n_down0 n_down1 n_down2 n_down3 n_down4 vdd vss tx_gates_s
Xloadn n_up_base n_up0 n_up1 n_up2 n_up3 n_up4 n_down_base n_down0 n_down1 n_down2 n_down3 n_down4 vdd vss tx_gate_load m=5

* LEGS, WEIGHT 4
Xlegp p_up_base p_up0 p_up1 p_up2 p_up3 p_up4 p_down_base p_down0 p_down1 p_down2 p_down3 p_down4 padp vdd vss tx_leg4
Xlegn n_up_base n_up0 n_up1 n_up2 n_up3 n_up4 n_down_base n_down0 n_down1 n_down2 n_down3 n_down4 padn vdd vss tx_leg4
.ends tx_seg_b4

.subckt tx_seg_b8 q0 q1 q2 q3 qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss

* 4:1 STAGES
Xmuxp q0 q1 q2 q3 ck0 ck90 ck180 ck270 datap vdd vss tx_mux41
Xmuxn qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 datan vdd vss tx_mux41
XCdatap datap vss cparasitic C=18f
XCdatan datan vss cparasitic C=18f

* PULL-DOWN ENABLES, INVERTED ONCE FOR BOTH SIDES
Xzinv zpd0 zpd1 zpd2 zpd3 zpd4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd vss tx_zinv

* PRE-DRIVERS AND THEIR MATCHED LAST STAGES
Xpredrvp datap drivep vdd vss tx_predrv_s
XCdrivep drivep vss cparasitic C=190f
Xgatesp drivep drivep zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n p_up_base p_up0 p_up1 p_up2 p_up3 p_up4 p_down_base p_down0 p_down1 p_down2 p_down3 p_down4 vdd vss tx_gates_s
Xloadp p_up_base p_up0 p_up1 p_up2 p_up3 p_up4 p_down_base p_down0 p_down1 p_down2 p_down3 p_down4 vdd vss tx_gate_load m=1
Xpredrvn datan driven vdd vss tx_predrv_s
XCdriven driven vss cparasitic C=190f
Xgatesn driven driven zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n n_up_base n_up0 n_up1 n_up2 n_up3 n_up4 n_down_base n_down0 n_down1 n_down2 n_down3 n_down4 vdd vss tx_gates_s
Xloadn n_up_base n_up0 n_up1 n_up2 n_up3 n_up4 n_down_base n_down0 n_down1 n_down2 n_down3 n_down4 vdd vss tx_gate_load m=1

* LEGS, WEIGHT 8
Xlegp p_up_base p_up0 p_up1 p_up2 p_up3 p_up4 p_down_base p_down0 p_down1 p_down2 p_down3 p_down4 padp vdd vss tx_leg8
Xlegn n_up_base n_up0 n_up1 n_up2 n_up3 n_up4 n_down_base n_down0 n_down1 n_down2 n_down3 n_down4 padn vdd vss tx_leg8
.ends tx_seg_b8
