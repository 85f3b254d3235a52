.subckt tx_seg_t q0 q1 q2 q3 qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss

* 4:1 STAGES
Xmuxp q0 q1 q2 q3 ck0 ck90 ck180 ck270 datap vdd vss tx_mux41
Xmuxn qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 datan vdd vss tx_mux41
XCdatap datap vss cparasitic C=4f
XCdatan datan vss cparasitic C=4f

* PRE-DRIVERS
Xpredrvp datap gatep vdd vss tx_predrv_l
Xpredrvn datan gaten vdd vss tx_predrv_l
XCgatep gatep vss cparasitic C=5f
XCgaten gaten vss cparasitic C=5f

* LEGS, 16 UNITS A PAD
Xlegp gatep padp zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss tx_leg8 m=2
Xlegn gaten padn zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss tx_leg8 m=2
.ends tx_seg_t
