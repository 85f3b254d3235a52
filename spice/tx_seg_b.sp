.subckt tx_seg_b1 q0 q1 q2 q3 qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss

* 4:1 STAGES
Xmuxp q0 q1 q2 q3 ck0 ck90 ck180 ck270 datap vdd vss tx_mux41
Xmuxn qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 datan vdd vss tx_mux41
XCdatap datap vss cparasitic C=4f
XCdatan datan vss cparasitic C=4f

* PRE-DRIVERS
* Gate loads bring every binary pre-driver to 9 units, so the four weights
* share one delay with the T segments.
Xpredrvp datap gatep vdd vss tx_predrv_s
Xpredrvn datan gaten vdd vss tx_predrv_s
XCgatep gatep vss cparasitic C=5f
XCgaten gaten vss cparasitic C=5f
Xloadp gatep vdd vss tx_gate_load m=8
Xloadn gaten vdd vss tx_gate_load m=8

* LEGS, WEIGHT 1
Xlegp gatep padp zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss tx_leg
Xlegn gaten padn zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss tx_leg
.ends tx_seg_b1

.subckt tx_seg_b2 q0 q1 q2 q3 qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss

* 4:1 STAGES
Xmuxp q0 q1 q2 q3 ck0 ck90 ck180 ck270 datap vdd vss tx_mux41
Xmuxn qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 datan vdd vss tx_mux41
XCdatap datap vss cparasitic C=4f
XCdatan datan vss cparasitic C=4f

* PRE-DRIVERS
Xpredrvp datap gatep vdd vss tx_predrv_s
Xpredrvn datan gaten vdd vss tx_predrv_s
XCgatep gatep vss cparasitic C=5f
XCgaten gaten vss cparasitic C=5f
Xloadp gatep vdd vss tx_gate_load m=7
Xloadn gaten vdd vss tx_gate_load m=7

* LEGS, WEIGHT 2
Xlegp gatep padp zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss tx_leg2
Xlegn gaten padn zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss tx_leg2
.ends tx_seg_b2

.subckt tx_seg_b4 q0 q1 q2 q3 qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss

* 4:1 STAGES
Xmuxp q0 q1 q2 q3 ck0 ck90 ck180 ck270 datap vdd vss tx_mux41
Xmuxn qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 datan vdd vss tx_mux41
XCdatap datap vss cparasitic C=4f
XCdatan datan vss cparasitic C=4f

* PRE-DRIVERS
Xpredrvp datap gatep vdd vss tx_predrv_s
Xpredrvn datan gaten vdd vss tx_predrv_s
XCgatep gatep vss cparasitic C=5f
XCgaten gaten vss cparasitic C=5f
Xloadp gatep vdd vss tx_gate_load m=5
Xloadn gaten vdd vss tx_gate_load m=5

* LEGS, WEIGHT 4
Xlegp gatep padp zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss tx_leg4
Xlegn gaten padn zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss tx_leg4
.ends tx_seg_b4

.subckt tx_seg_b8 q0 q1 q2 q3 qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss

* 4:1 STAGES
Xmuxp q0 q1 q2 q3 ck0 ck90 ck180 ck270 datap vdd vss tx_mux41
Xmuxn qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 datan vdd vss tx_mux41
XCdatap datap vss cparasitic C=4f
XCdatan datan vss cparasitic C=4f

* PRE-DRIVERS
Xpredrvp datap gatep vdd vss tx_predrv_s
Xpredrvn datan gaten vdd vss tx_predrv_s
XCgatep gatep vss cparasitic C=5f
XCgaten gaten vss cparasitic C=5f
Xloadp gatep vdd vss tx_gate_load m=1
Xloadn gaten vdd vss tx_gate_load m=1

* LEGS, WEIGHT 8
Xlegp gatep padp zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss tx_leg8
Xlegn gaten padn zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss tx_leg8
.ends tx_seg_b8
