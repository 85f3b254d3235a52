.subckt tx_slice_t d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck0 ck90 ck180 ck270
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss
xser d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck0 ck90 ck180 ck270 q0 q1 q2 q3 qb0 qb1 qb2 qb3 vdd vss tx_ser84
xseg q0 q1 q2 q3 qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss tx_seg_t

* WIRE LOADS
* 40 um from the serialiser to each 4:1 stage at 0.1 fF/um
XCq0 q0 vss cparasitic C=4f
XCq1 q1 vss cparasitic C=4f
XCq2 q2 vss cparasitic C=4f
XCq3 q3 vss cparasitic C=4f
XCqb0 qb0 vss cparasitic C=4f
XCqb1 qb1 vss cparasitic C=4f
XCqb2 qb2 vss cparasitic C=4f
XCqb3 qb3 vss cparasitic C=4f
.ends tx_slice_t

.subckt tx_slice_b1 d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck0 ck90 ck180 ck270
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss
xser d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck0 ck90 ck180 ck270 q0 q1 q2 q3 qb0 qb1 qb2 qb3 vdd vss tx_ser84
xseg q0 q1 q2 q3 qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss tx_seg_b1

* WIRE LOADS
* 40 um from the serialiser to each 4:1 stage at 0.1 fF/um
XCq0 q0 vss cparasitic C=4f
XCq1 q1 vss cparasitic C=4f
XCq2 q2 vss cparasitic C=4f
XCq3 q3 vss cparasitic C=4f
XCqb0 qb0 vss cparasitic C=4f
XCqb1 qb1 vss cparasitic C=4f
XCqb2 qb2 vss cparasitic C=4f
XCqb3 qb3 vss cparasitic C=4f
.ends tx_slice_b1

.subckt tx_slice_b2 d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck0 ck90 ck180 ck270
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss
xser d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck0 ck90 ck180 ck270 q0 q1 q2 q3 qb0 qb1 qb2 qb3 vdd vss tx_ser84
xseg q0 q1 q2 q3 qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss tx_seg_b2

* WIRE LOADS
* 40 um from the serialiser to each 4:1 stage at 0.1 fF/um
XCq0 q0 vss cparasitic C=4f
XCq1 q1 vss cparasitic C=4f
XCq2 q2 vss cparasitic C=4f
XCq3 q3 vss cparasitic C=4f
XCqb0 qb0 vss cparasitic C=4f
XCqb1 qb1 vss cparasitic C=4f
XCqb2 qb2 vss cparasitic C=4f
XCqb3 qb3 vss cparasitic C=4f
.ends tx_slice_b2

.subckt tx_slice_b4 d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck0 ck90 ck180 ck270
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss
xser d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck0 ck90 ck180 ck270 q0 q1 q2 q3 qb0 qb1 qb2 qb3 vdd vss tx_ser84
xseg q0 q1 q2 q3 qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss tx_seg_b4

* WIRE LOADS
* 40 um from the serialiser to each 4:1 stage at 0.1 fF/um
XCq0 q0 vss cparasitic C=4f
XCq1 q1 vss cparasitic C=4f
XCq2 q2 vss cparasitic C=4f
XCq3 q3 vss cparasitic C=4f
XCqb0 qb0 vss cparasitic C=4f
XCqb1 qb1 vss cparasitic C=4f
XCqb2 qb2 vss cparasitic C=4f
XCqb3 qb3 vss cparasitic C=4f
.ends tx_slice_b4

.subckt tx_slice_b8 d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck0 ck90 ck180 ck270
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss
xser d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck0 ck90 ck180 ck270 q0 q1 q2 q3 qb0 qb1 qb2 qb3 vdd vss tx_ser84
xseg q0 q1 q2 q3 qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss tx_seg_b8

* WIRE LOADS
* 40 um from the serialiser to each 4:1 stage at 0.1 fF/um
XCq0 q0 vss cparasitic C=4f
XCq1 q1 vss cparasitic C=4f
XCq2 q2 vss cparasitic C=4f
XCq3 q3 vss cparasitic C=4f
XCqb0 qb0 vss cparasitic C=4f
XCqb1 qb1 vss cparasitic C=4f
XCqb2 qb2 vss cparasitic C=4f
XCqb3 qb3 vss cparasitic C=4f
.ends tx_slice_b8
