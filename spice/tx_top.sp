.subckt tx_trunk centre b0 b1 t0 t1 t2 b2 b3 vss

* FEED AND SECTIONS
* 1 um metal at about 0.1 ohm/um and 0.2 fF/um. The kit has no wire resistor
* model for ngspice, so each resistor is an estimated wire resistance.
rfeed centre t1 2.1  $ estimated wire resistance, 20 um from the buffer to the trunk
rt1t0 t1 t0 4.1  $ estimated wire resistance, 40 um slice pitch
rt0b1 t0 b1 4.1  $ estimated wire resistance, 40 um
rb1b0 b1 b0 4.1  $ estimated wire resistance, 40 um
rt1t2 t1 t2 4.1  $ estimated wire resistance, 40 um
rt2b2 t2 b2 4.1  $ estimated wire resistance, 40 um
rb2b3 b2 b3 4.1  $ estimated wire resistance, 40 um

* WIRE CAPACITANCE
* Half of each section at either end, 20 um past each end slice, the feed at the buffer.
xccentre centre vss cparasitic C=4f
xct1 t1 vss cparasitic C=8f
xct0 t0 vss cparasitic C=8f
xcb1 b1 vss cparasitic C=8f
xcb0 b0 vss cparasitic C=8f
xct2 t2 vss cparasitic C=8f
xcb2 b2 vss cparasitic C=8f
xcb3 b3 vss cparasitic C=8f
.ends tx_trunk

.subckt tx_top ck0 ck90 ck180 ck270 ck312
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
+ d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45
+ d46 d47 d48 d49 d50 d51 d52 d53 d54 d55
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4
+ cal_en cal_sel0 cal_sel1 tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 tap_sel5 tap_sel6 tap_sel7
+ cmp_swap cmp_clk cmp_out zq padp padn vdd vss

* CLOCK BUFFERS
xbuf0 ck0 c0 vdd vss tx_clkbuf
xbuf90 ck90 c90 vdd vss tx_clkbuf
xbuf180 ck180 c180 vdd vss tx_clkbuf
xbuf270 ck270 c270 vdd vss tx_clkbuf
xbuf312 ck312 c312 vdd vss tx_clkbuf

* CLOCK TRUNKS
xtrunk0 c0 c0_b0 c0_b1 c0_t0 c0_t1 c0_t2 c0_b2 c0_b3 vss tx_trunk
xtrunk90 c90 c90_b0 c90_b1 c90_t0 c90_t1 c90_t2 c90_b2 c90_b3 vss tx_trunk
xtrunk180 c180 c180_b0 c180_b1 c180_t0 c180_t1 c180_t2 c180_b2 c180_b3 vss tx_trunk
xtrunk270 c270 c270_b0 c270_b1 c270_t0 c270_t1 c270_t2 c270_b2 c270_b3 vss tx_trunk
xtrunk312 c312 c312_b0 c312_b1 c312_t0 c312_t1 c312_t2 c312_b2 c312_b3 vss tx_trunk

* SLICES
* Placed B0 B1 T0 T1 T2 B2 B3 along the trunks, so the T slices sit at the feed.
xb0 d0 d1 d2 d3 d4 d5 d6 d7 c312_b0 c0_b0 c90_b0 c180_b0 c270_b0
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss tx_slice_b1
xb1 d8 d9 d10 d11 d12 d13 d14 d15 c312_b1 c0_b1 c90_b1 c180_b1 c270_b1
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss tx_slice_b2
xb2 d16 d17 d18 d19 d20 d21 d22 d23 c312_b2 c0_b2 c90_b2 c180_b2 c270_b2
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss tx_slice_b4
xb3 d24 d25 d26 d27 d28 d29 d30 d31 c312_b3 c0_b3 c90_b3 c180_b3 c270_b3
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss tx_slice_b8
xt0 d32 d33 d34 d35 d36 d37 d38 d39 c312_t0 c0_t0 c90_t0 c180_t0 c270_t0
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss tx_slice_t
xt1 d40 d41 d42 d43 d44 d45 d46 d47 c312_t1 c0_t1 c90_t1 c180_t1 c270_t1
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss tx_slice_t
xt2 d48 d49 d50 d51 d52 d53 d54 d55 c312_t2 c0_t2 c90_t2 c180_t2 c270_t2
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss tx_slice_t

* PADS
* Pad and ESD capacitance, 200 fF each
xcpadp padp vss cparasitic C=200f
xcpadn padn vss cparasitic C=200f

* CALIBRATION
* The mux, swap and comparator sit at the pads, so the pad taps are short; the replica
* sits at the zq pin and the ladder beside the comparator. With cal_en low the
* replica's legs and the ladder's string are open, and with cmp_clk low the
* comparator's tails are off.
xreplica zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 cal_en zq rpu vdd vss tx_replica
xladder tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 tap_sel5 tap_sel6 tap_sel7 cal_en tap vdd vss
+ tx_ladder
xcalmux zq rpu padp padn cal_sel0 cal_sel1 node vdd vss tx_calmux
xswap node tap cmp_swap inp inn vdd vss tx_swap
xcmp inp inn cmp_clk cmp_out vdd vss tx_cmp

* CALIBRATION ROUTES
* Capacitance only: 100 um of wire is about 10 ohm against the switches' kohms.
xczq zq vss cparasitic C=10f  $ 100 um from the replica to the mux
xcrpu rpu vss cparasitic C=10f  $ 100 um from the replica to the mux
xcpadp_tap padp vss cparasitic C=1f  $ 10 um pad tap to the mux
xcpadn_tap padn vss cparasitic C=1f  $ 10 um pad tap to the mux
xcnode node vss cparasitic C=2f  $ 20 um from the mux to the swap
xccmp_out cmp_out vss cparasitic C=20f  $ 200 um to the logic
.ends tx_top
