.subckt tx_top ck0 ck90 ck180 ck270 ck312
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
+ d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45
+ d46 d47 d48 d49 d50 d51 d52 d53 d54 d55
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss

* CLOCK BUFFERS
xbuf0 ck0 c0 vdd vss tx_clkbuf
xbuf90 ck90 c90 vdd vss tx_clkbuf
xbuf180 ck180 c180 vdd vss tx_clkbuf
xbuf270 ck270 c270 vdd vss tx_clkbuf
xbuf312 ck312 c312 vdd vss tx_clkbuf

* CLOCK TRUNKS
* Seven slices at about a 40 um pitch give a 300 um trunk a clock, about 0.2 fF/um.
xcc0 c0 vss cparasitic C=60f
xcc90 c90 vss cparasitic C=60f
xcc180 c180 vss cparasitic C=60f
xcc270 c270 vss cparasitic C=60f
xcc312 c312 vss cparasitic C=60f

* SLICES B0 B1 B2 B3 T0 T1 T2
xb0 d0 d1 d2 d3 d4 d5 d6 d7 c312 c0 c90 c180 c270
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss tx_slice_b1
xb1 d8 d9 d10 d11 d12 d13 d14 d15 c312 c0 c90 c180 c270
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss tx_slice_b2
xb2 d16 d17 d18 d19 d20 d21 d22 d23 c312 c0 c90 c180 c270
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss tx_slice_b4
xb3 d24 d25 d26 d27 d28 d29 d30 d31 c312 c0 c90 c180 c270
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss tx_slice_b8
xt0 d32 d33 d34 d35 d36 d37 d38 d39 c312 c0 c90 c180 c270
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss tx_slice_t
xt1 d40 d41 d42 d43 d44 d45 d46 d47 c312 c0 c90 c180 c270
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss tx_slice_t
xt2 d48 d49 d50 d51 d52 d53 d54 d55 c312 c0 c90 c180 c270
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss tx_slice_t

* PADS
* Pad and ESD capacitance, 200 fF each
xcpadp padp vss cparasitic C=200f
xcpadn padn vss cparasitic C=200f
.ends tx_top
