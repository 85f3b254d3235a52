tx_predrv, tx_gates and tx_leg, seven slices into the pads
.include header.spice
.include cells.spice

* ONE SIDE OF A SLICE
* The small pre-driver's gate nets carry dummy loads as in tx_seg_b.
.subckt side_t in pad zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd_predrv vdd_leg vss
Xpredrv in drive vdd_predrv vss tx_predrv_l
XCdrive drive vss cparasitic C=190f
Xgates drive drive zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n ub u0 u1 u2 u3 u4 db d0 d1 d2 d3 d4 vdd_predrv vss tx_gates_l
Xleg ub u0 u1 u2 u3 u4 db d0 d1 d2 d3 d4 pad vdd_leg vss tx_leg8 m=2
.ends
.subckt side_b1 in pad zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd_predrv vdd_leg vss
Xpredrv in drive vdd_predrv vss tx_predrv_s
XCdrive drive vss cparasitic C=190f
Xgates drive drive zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n ub u0 u1 u2 u3 u4 db d0 d1 d2 d3 d4 vdd_predrv vss tx_gates_s
Xload ub u0 u1 u2 u3 u4 db d0 d1 d2 d3 d4 vdd_predrv vss tx_gate_load m=7
Xleg ub u0 u1 u2 u3 u4 db d0 d1 d2 d3 d4 pad vdd_leg vss tx_leg
.ends
.subckt side_b2 in pad zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd_predrv vdd_leg vss
Xpredrv in drive vdd_predrv vss tx_predrv_s
XCdrive drive vss cparasitic C=190f
Xgates drive drive zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n ub u0 u1 u2 u3 u4 db d0 d1 d2 d3 d4 vdd_predrv vss tx_gates_s
Xload ub u0 u1 u2 u3 u4 db d0 d1 d2 d3 d4 vdd_predrv vss tx_gate_load m=7
Xleg ub u0 u1 u2 u3 u4 db d0 d1 d2 d3 d4 pad vdd_leg vss tx_leg2
.ends
.subckt side_b4 in pad zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd_predrv vdd_leg vss
Xpredrv in drive vdd_predrv vss tx_predrv_s
XCdrive drive vss cparasitic C=190f
Xgates drive drive zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n ub u0 u1 u2 u3 u4 db d0 d1 d2 d3 d4 vdd_predrv vss tx_gates_s
Xload ub u0 u1 u2 u3 u4 db d0 d1 d2 d3 d4 vdd_predrv vss tx_gate_load m=5
Xleg ub u0 u1 u2 u3 u4 db d0 d1 d2 d3 d4 pad vdd_leg vss tx_leg4
.ends
.subckt side_b8 in pad zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd_predrv vdd_leg vss
Xpredrv in drive vdd_predrv vss tx_predrv_s
XCdrive drive vss cparasitic C=190f
Xgates drive drive zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n ub u0 u1 u2 u3 u4 db d0 d1 d2 d3 d4 vdd_predrv vss tx_gates_s
Xload ub u0 u1 u2 u3 u4 db d0 d1 d2 d3 d4 vdd_predrv vss tx_gate_load m=1
Xleg ub u0 u1 u2 u3 u4 db d0 d1 d2 d3 d4 pad vdd_leg vss tx_leg8
.ends

* SUPPLIES
Vleg vdd_leg 0 {vdd}
Vpredrv vdd_predrv 0 {vdd}
Vss vss 0 0

* A held node between open switches leaves the operating point singular at some
* corners; 1 Tohm to ground at every node avoids it. One code's operating point at
* typical still found a trim node singular on its first Newton pass, so every
* operating point starts with gmin stepping.
.options rshunt=1e12 noopiter

* IMPEDANCE CODES
* The calibrated codes of tb_leg at each corner, told apart by the supply:
* slow 1.14 V, typical 1.2 V, fast 1.26 V.
.param zpu_code = {vdd < 1.17 ? 25 : (vdd < 1.23 ? 15 : 6)}
.param zpd_code = {vdd < 1.17 ? 25 : (vdd < 1.23 ? 14 : 6)}
Vzpu0 zpu0 0 {vdd*(floor(zpu_code/1) - 2*floor(zpu_code/2))}
Vzpu1 zpu1 0 {vdd*(floor(zpu_code/2) - 2*floor(zpu_code/4))}
Vzpu2 zpu2 0 {vdd*(floor(zpu_code/4) - 2*floor(zpu_code/8))}
Vzpu3 zpu3 0 {vdd*(floor(zpu_code/8) - 2*floor(zpu_code/16))}
Vzpu4 zpu4 0 {vdd*(floor(zpu_code/16) - 2*floor(zpu_code/32))}
Vzpd0 zpd0 0 {vdd*(floor(zpd_code/1) - 2*floor(zpd_code/2))}
Vzpd1 zpd1 0 {vdd*(floor(zpd_code/2) - 2*floor(zpd_code/4))}
Vzpd2 zpd2 0 {vdd*(floor(zpd_code/4) - 2*floor(zpd_code/8))}
Vzpd3 zpd3 0 {vdd*(floor(zpd_code/8) - 2*floor(zpd_code/16))}
Vzpd4 zpd4 0 {vdd*(floor(zpd_code/16) - 2*floor(zpd_code/32))}
Xzinv zpd0 zpd1 zpd2 zpd3 zpd4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd_predrv vss tx_zinv

* PADS AND LINE
XCpadp padp vss cparasitic C=200f
XCpadn padn vss cparasitic C=200f
Rline padp padn 100

* IMPEDANCE PROBE
* Small-signal only: zdiff is read in ac at each level held at dc.
Iprobe padn padp DC 0 AC 1

* SLICES
* Each input is the 4:1 stage as a 100 ohm source with 40 ps edges.
Vb0p src_b0p 0 DC 0 PWL(0 0 0.78n 0 0.82n {vdd} 1.98n {vdd} 2.02n 0 3.18n 0 3.22n {vdd} 3.58n {vdd} 3.62n 0 3.98n 0 4.02n {vdd} 4.38n {vdd} 4.42n 0 4.78n 0 4.82n {vdd} 5.18n {vdd} 5.22n 0 5.58n 0 5.62n {vdd} 5.98n {vdd} 6.02n 0 6.38n 0 6.42n {vdd} 6.78n {vdd} 6.82n 0 7.98n 0 8.02n {vdd} 8.78n {vdd} 8.82n 0 9.58n 0 9.62n {vdd} 10.38n {vdd} 10.42n 0 11.18n 0 11.22n {vdd} 11.98n {vdd} 12.02n 0)
Rb0p src_b0p in_b0p 100
Xb0p in_b0p padp zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd_predrv vdd_leg vss side_b1
Vb0n src_b0n 0 DC {vdd} PWL(0 {vdd} 0.78n {vdd} 0.82n 0 1.98n 0 2.02n {vdd} 3.18n {vdd} 3.22n 0 3.58n 0 3.62n {vdd} 3.98n {vdd} 4.02n 0 4.38n 0 4.42n {vdd} 4.78n {vdd} 4.82n 0 5.18n 0 5.22n {vdd} 5.58n {vdd} 5.62n 0 5.98n 0 6.02n {vdd} 6.38n {vdd} 6.42n 0 6.78n 0 6.82n {vdd} 7.98n {vdd} 8.02n 0 8.78n 0 8.82n {vdd} 9.58n {vdd} 9.62n 0 10.38n 0 10.42n {vdd} 11.18n {vdd} 11.22n 0 11.98n 0 12.02n {vdd})
Rb0n src_b0n in_b0n 100
Xb0n in_b0n padn zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd_predrv vdd_leg vss side_b1
Vb1p src_b1p 0 DC 0 PWL(0 0 0.78n 0 0.82n {vdd} 1.98n {vdd} 2.02n 0 3.18n 0 3.22n {vdd} 3.58n {vdd} 3.62n 0 3.98n 0 4.02n {vdd} 4.38n {vdd} 4.42n 0 4.78n 0 4.82n {vdd} 5.18n {vdd} 5.22n 0 5.58n 0 5.62n {vdd} 5.98n {vdd} 6.02n 0 6.38n 0 6.42n {vdd} 6.78n {vdd} 6.82n 0 8.78n 0 8.82n {vdd} 10.38n {vdd} 10.42n 0 15.98n 0 16.02n {vdd} 16.78n {vdd} 16.82n 0)
Rb1p src_b1p in_b1p 100
Xb1p in_b1p padp zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd_predrv vdd_leg vss side_b2
Vb1n src_b1n 0 DC {vdd} PWL(0 {vdd} 0.78n {vdd} 0.82n 0 1.98n 0 2.02n {vdd} 3.18n {vdd} 3.22n 0 3.58n 0 3.62n {vdd} 3.98n {vdd} 4.02n 0 4.38n 0 4.42n {vdd} 4.78n {vdd} 4.82n 0 5.18n 0 5.22n {vdd} 5.58n {vdd} 5.62n 0 5.98n 0 6.02n {vdd} 6.38n {vdd} 6.42n 0 6.78n 0 6.82n {vdd} 8.78n {vdd} 8.82n 0 10.38n 0 10.42n {vdd} 15.98n {vdd} 16.02n 0 16.78n 0 16.82n {vdd})
Rb1n src_b1n in_b1n 100
Xb1n in_b1n padn zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd_predrv vdd_leg vss side_b2
Vb2p src_b2p 0 DC 0 PWL(0 0 0.78n 0 0.82n {vdd} 1.98n {vdd} 2.02n 0 3.18n 0 3.22n {vdd} 3.58n {vdd} 3.62n 0 3.98n 0 4.02n {vdd} 4.38n {vdd} 4.42n 0 4.78n 0 4.82n {vdd} 5.18n {vdd} 5.22n 0 5.58n 0 5.62n {vdd} 5.98n {vdd} 6.02n 0 6.38n 0 6.42n {vdd} 6.78n {vdd} 6.82n 0 7.98n 0 8.02n {vdd} 8.78n {vdd} 8.82n 0 9.58n 0 9.62n {vdd} 10.38n {vdd} 10.42n 0 17.58n 0 17.62n {vdd} 18.38n {vdd} 18.42n 0)
Rb2p src_b2p in_b2p 100
Xb2p in_b2p padp zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd_predrv vdd_leg vss side_b4
Vb2n src_b2n 0 DC {vdd} PWL(0 {vdd} 0.78n {vdd} 0.82n 0 1.98n 0 2.02n {vdd} 3.18n {vdd} 3.22n 0 3.58n 0 3.62n {vdd} 3.98n {vdd} 4.02n 0 4.38n 0 4.42n {vdd} 4.78n {vdd} 4.82n 0 5.18n 0 5.22n {vdd} 5.58n {vdd} 5.62n 0 5.98n 0 6.02n {vdd} 6.38n {vdd} 6.42n 0 6.78n 0 6.82n {vdd} 7.98n {vdd} 8.02n 0 8.78n 0 8.82n {vdd} 9.58n {vdd} 9.62n 0 10.38n 0 10.42n {vdd} 17.58n {vdd} 17.62n 0 18.38n 0 18.42n {vdd})
Rb2n src_b2n in_b2n 100
Xb2n in_b2n padn zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd_predrv vdd_leg vss side_b4
Vb3p src_b3p 0 DC 0 PWL(0 0 0.78n 0 0.82n {vdd} 1.98n {vdd} 2.02n 0 3.18n 0 3.22n {vdd} 3.58n {vdd} 3.62n 0 3.98n 0 4.02n {vdd} 4.38n {vdd} 4.42n 0 4.78n 0 4.82n {vdd} 5.18n {vdd} 5.22n 0 5.58n 0 5.62n {vdd} 5.98n {vdd} 6.02n 0 6.38n 0 6.42n {vdd} 6.78n {vdd} 6.82n 0 8.78n 0 8.82n {vdd} 10.38n {vdd} 10.42n 0 14.38n 0 14.42n {vdd} 15.18n {vdd} 15.22n 0)
Rb3p src_b3p in_b3p 100
Xb3p in_b3p padp zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd_predrv vdd_leg vss side_b8
Vb3n src_b3n 0 DC {vdd} PWL(0 {vdd} 0.78n {vdd} 0.82n 0 1.98n 0 2.02n {vdd} 3.18n {vdd} 3.22n 0 3.58n 0 3.62n {vdd} 3.98n {vdd} 4.02n 0 4.38n 0 4.42n {vdd} 4.78n {vdd} 4.82n 0 5.18n 0 5.22n {vdd} 5.58n {vdd} 5.62n 0 5.98n 0 6.02n {vdd} 6.38n {vdd} 6.42n 0 6.78n 0 6.82n {vdd} 8.78n {vdd} 8.82n 0 10.38n 0 10.42n {vdd} 14.38n {vdd} 14.42n 0 15.18n 0 15.22n {vdd})
Rb3n src_b3n in_b3n 100
Xb3n in_b3n padn zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd_predrv vdd_leg vss side_b8
Vt0p src_t0p 0 DC 0 PWL(0 0 0.78n 0 0.82n {vdd} 1.98n {vdd} 2.02n 0 3.18n 0 3.22n {vdd} 3.58n {vdd} 3.62n 0 3.98n 0 4.02n {vdd} 4.38n {vdd} 4.42n 0 4.78n 0 4.82n {vdd} 5.18n {vdd} 5.22n 0 5.58n 0 5.62n {vdd} 5.98n {vdd} 6.02n 0 6.38n 0 6.42n {vdd} 6.78n {vdd} 6.82n 0 7.98n 0 8.02n {vdd} 10.38n {vdd} 10.42n 0 12.78n 0 12.82n {vdd} 13.58n {vdd} 13.62n 0)
Rt0p src_t0p in_t0p 100
Xt0p in_t0p padp zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd_predrv vdd_leg vss side_t
Vt0n src_t0n 0 DC {vdd} PWL(0 {vdd} 0.78n {vdd} 0.82n 0 1.98n 0 2.02n {vdd} 3.18n {vdd} 3.22n 0 3.58n 0 3.62n {vdd} 3.98n {vdd} 4.02n 0 4.38n 0 4.42n {vdd} 4.78n {vdd} 4.82n 0 5.18n 0 5.22n {vdd} 5.58n {vdd} 5.62n 0 5.98n 0 6.02n {vdd} 6.38n {vdd} 6.42n 0 6.78n 0 6.82n {vdd} 7.98n {vdd} 8.02n 0 10.38n 0 10.42n {vdd} 12.78n {vdd} 12.82n 0 13.58n 0 13.62n {vdd})
Rt0n src_t0n in_t0n 100
Xt0n in_t0n padn zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd_predrv vdd_leg vss side_t
Vt1p src_t1p 0 DC 0 PWL(0 0 0.78n 0 0.82n {vdd} 1.98n {vdd} 2.02n 0 3.18n 0 3.22n {vdd} 3.58n {vdd} 3.62n 0 3.98n 0 4.02n {vdd} 4.38n {vdd} 4.42n 0 4.78n 0 4.82n {vdd} 5.18n {vdd} 5.22n 0 5.58n 0 5.62n {vdd} 5.98n {vdd} 6.02n 0 6.38n 0 6.42n {vdd} 6.78n {vdd} 6.82n 0 8.78n 0 8.82n {vdd} 10.38n {vdd} 10.42n 0)
Rt1p src_t1p in_t1p 100
Xt1p in_t1p padp zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd_predrv vdd_leg vss side_t
Vt1n src_t1n 0 DC {vdd} PWL(0 {vdd} 0.78n {vdd} 0.82n 0 1.98n 0 2.02n {vdd} 3.18n {vdd} 3.22n 0 3.58n 0 3.62n {vdd} 3.98n {vdd} 4.02n 0 4.38n 0 4.42n {vdd} 4.78n {vdd} 4.82n 0 5.18n 0 5.22n {vdd} 5.58n {vdd} 5.62n 0 5.98n 0 6.02n {vdd} 6.38n {vdd} 6.42n 0 6.78n 0 6.82n {vdd} 8.78n {vdd} 8.82n 0 10.38n 0 10.42n {vdd})
Rt1n src_t1n in_t1n 100
Xt1n in_t1n padn zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd_predrv vdd_leg vss side_t
Vt2p src_t2p 0 DC 0 PWL(0 0 0.78n 0 0.82n {vdd} 1.98n {vdd} 2.02n 0 3.18n 0 3.22n {vdd} 3.58n {vdd} 3.62n 0 3.98n 0 4.02n {vdd} 4.38n {vdd} 4.42n 0 4.78n 0 4.82n {vdd} 5.18n {vdd} 5.22n 0 5.58n 0 5.62n {vdd} 5.98n {vdd} 6.02n 0 6.38n 0 6.42n {vdd} 6.78n {vdd} 6.82n 0 9.58n 0 9.62n {vdd} 10.38n {vdd} 10.42n 0)
Rt2p src_t2p in_t2p 100
Xt2p in_t2p padp zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd_predrv vdd_leg vss side_t
Vt2n src_t2n 0 DC {vdd} PWL(0 {vdd} 0.78n {vdd} 0.82n 0 1.98n 0 2.02n {vdd} 3.18n {vdd} 3.22n 0 3.58n 0 3.62n {vdd} 3.98n {vdd} 4.02n 0 4.38n 0 4.42n {vdd} 4.78n {vdd} 4.82n 0 5.18n 0 5.22n {vdd} 5.58n {vdd} 5.62n 0 5.98n 0 6.02n {vdd} 6.38n {vdd} 6.42n 0 6.78n 0 6.82n {vdd} 9.58n {vdd} 9.62n 0 10.38n 0 10.42n {vdd})
Rt2n src_t2n in_t2n 100
Xt2n in_t2n padn zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd_predrv vdd_leg vss side_t

.control
set num_threads=1
tran 0.5p 19.2n 0 2p
let vd = v(padp) - v(padn)
let supply = v(vdd_leg)[0]
let half = supply/2

* SWING, ALL SLICES HIGH AGAINST ALL LOW
meas tran vd_high find vd at=1.95n
meas tran vd_low find vd at=3.15n
let swing_vppd = vd_high - vd_low
echo "swing_vppd = $&swing_vppd"

* EDGES AT THE PAD, 20 TO 80 PERCENT
let x20 = vd_low + 0.2*swing_vppd
let x80 = vd_low + 0.8*swing_vppd
meas tran rise_20_80 trig vd val=$&x20 rise=1 td=0.5n targ vd val=$&x80 rise=1 td=0.5n
meas tran fall_80_20 trig vd val=$&x80 fall=1 td=1.9n targ vd val=$&x20 fall=1 td=1.9n
let rise_ps = rise_20_80*1e12
let fall_ps = fall_80_20*1e12
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"

* DELAY FROM SOURCE TO PAD, ALL SLICES
let x50 = vd_low + 0.5*swing_vppd
meas tran t_rise_all when vd=$&x50 rise=1 td=0.5n
meas tran t_fall_all when vd=$&x50 fall=1 td=1.9n
let delay_rise_ps = (t_rise_all - 0.8n)*1e12
let delay_fall_ps = (t_fall_all - 2.0n)*1e12
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"

* SUPPLY POWER, 1.25 GHZ CLOCK PATTERN ON ALL SLICES
meas tran i_leg avg i(vleg) from=4n to=7.2n
meas tran i_predrv avg i(vpredrv) from=4n to=7.2n
let power_leg_mw = -i_leg*supply*1e3
let power_predrv_mw = -i_predrv*supply*1e3
let power_mw = power_leg_mw + power_predrv_mw
echo "power_leg_mw = $&power_leg_mw"
echo "power_predrv_mw = $&power_predrv_mw"
echo "power_mw = $&power_mw"

* LEVELS AT CODES 0, 21, 42, 63 AND UNTRIMMED RLM
meas tran level0 find vd at=7.95n
meas tran level1 find vd at=8.75n
meas tran level2 find vd at=9.55n
meas tran level3 find vd at=10.35n
let step = (level3 - level0)/3
let error1 = abs(level1 - level0 - step)
let error2 = abs(level2 - level0 - 2*step)
let delta = max(error1, error2)
let rlm_untrimmed = 1 - 2*delta/step
let inl_lsb = 21*delta/step
echo "level0 = $&level0"
echo "level1 = $&level1"
echo "level2 = $&level2"
echo "level3 = $&level3"
echo "rlm_untrimmed = $&rlm_untrimmed"
echo "level_error_lsb = $&inl_lsb"

* DIFFERENTIAL IMPEDANCE AT THE FOUR LEVELS
* Each level is held at dc through the slice sources; the probe then sees
* the source in parallel with the 100 ohm line. The sources go back to their
* values at t=0 afterwards.
alter vb0p dc = 0
alter vb0n dc = $&supply
alter vb1p dc = 0
alter vb1n dc = $&supply
alter vb2p dc = 0
alter vb2n dc = $&supply
alter vb3p dc = 0
alter vb3n dc = $&supply
alter vt0p dc = 0
alter vt0n dc = $&supply
alter vt1p dc = 0
alter vt1n dc = $&supply
alter vt2p dc = 0
alter vt2n dc = $&supply
ac lin 1 1meg 1meg
let z_seen = mag(v(padp) - v(padn))
let zdiff = 1/(1/z_seen - 1/100)
echo "zdiff_level0 = $&zdiff"
setplot tran1
alter vb0p dc = $&supply
alter vb0n dc = 0
alter vb1p dc = 0
alter vb1n dc = $&supply
alter vb2p dc = $&supply
alter vb2n dc = 0
alter vb3p dc = 0
alter vb3n dc = $&supply
alter vt0p dc = $&supply
alter vt0n dc = 0
alter vt1p dc = 0
alter vt1n dc = $&supply
alter vt2p dc = 0
alter vt2n dc = $&supply
ac lin 1 1meg 1meg
let z_seen = mag(v(padp) - v(padn))
let zdiff = 1/(1/z_seen - 1/100)
echo "zdiff_level1 = $&zdiff"
setplot tran1
alter vb0p dc = 0
alter vb0n dc = $&supply
alter vb1p dc = $&supply
alter vb1n dc = 0
alter vb2p dc = 0
alter vb2n dc = $&supply
alter vb3p dc = $&supply
alter vb3n dc = 0
alter vt0p dc = $&supply
alter vt0n dc = 0
alter vt1p dc = $&supply
alter vt1n dc = 0
alter vt2p dc = 0
alter vt2n dc = $&supply
ac lin 1 1meg 1meg
let z_seen = mag(v(padp) - v(padn))
let zdiff = 1/(1/z_seen - 1/100)
echo "zdiff_level2 = $&zdiff"
setplot tran1
alter vb0p dc = $&supply
alter vb0n dc = 0
alter vb1p dc = $&supply
alter vb1n dc = 0
alter vb2p dc = $&supply
alter vb2n dc = 0
alter vb3p dc = $&supply
alter vb3n dc = 0
alter vt0p dc = $&supply
alter vt0n dc = 0
alter vt1p dc = $&supply
alter vt1n dc = 0
alter vt2p dc = $&supply
alter vt2n dc = 0
ac lin 1 1meg 1meg
let z_seen = mag(v(padp) - v(padn))
let zdiff = 1/(1/z_seen - 1/100)
echo "zdiff_level3 = $&zdiff"
setplot tran1
alter vb0p dc = 0
alter vb0n dc = $&supply
alter vb1p dc = 0
alter vb1n dc = $&supply
alter vb2p dc = 0
alter vb2n dc = $&supply
alter vb3p dc = 0
alter vb3n dc = $&supply
alter vt0p dc = 0
alter vt0n dc = $&supply
alter vt1p dc = 0
alter vt1n dc = $&supply
alter vt2p dc = 0
alter vt2n dc = $&supply

* SKEW AT THE PAD, EACH SLICE TOGGLING ALONE
* Delay from the source edge to the middle of the slice's own step, then the
* spread over B0 to B3 and T0 for each edge.
meas tran b0_low find vd at=11.15n
meas tran b0_high find vd at=11.95n
let b0_mid = (b0_low + b0_high)/2
meas tran t_b0_rise when vd=$&b0_mid rise=1 td=11.0n
meas tran t_b0_fall when vd=$&b0_mid fall=1 td=11.9n
let pad_delay_rise_b0_ps = (t_b0_rise - 11.2n)*1e12
let pad_delay_fall_b0_ps = (t_b0_fall - 12.0n)*1e12
echo "pad_delay_rise_b0_ps = $&pad_delay_rise_b0_ps"
echo "pad_delay_fall_b0_ps = $&pad_delay_fall_b0_ps"
meas tran t0_low find vd at=12.75n
meas tran t0_high find vd at=13.55n
let t0_mid = (t0_low + t0_high)/2
meas tran t_t0_rise when vd=$&t0_mid rise=1 td=12.6n
meas tran t_t0_fall when vd=$&t0_mid fall=1 td=13.5n
let pad_delay_rise_t0_ps = (t_t0_rise - 12.8n)*1e12
let pad_delay_fall_t0_ps = (t_t0_fall - 13.6n)*1e12
echo "pad_delay_rise_t0_ps = $&pad_delay_rise_t0_ps"
echo "pad_delay_fall_t0_ps = $&pad_delay_fall_t0_ps"
meas tran b3_low find vd at=14.35n
meas tran b3_high find vd at=15.15n
let b3_mid = (b3_low + b3_high)/2
meas tran t_b3_rise when vd=$&b3_mid rise=1 td=14.2n
meas tran t_b3_fall when vd=$&b3_mid fall=1 td=15.1n
let pad_delay_rise_b3_ps = (t_b3_rise - 14.4n)*1e12
let pad_delay_fall_b3_ps = (t_b3_fall - 15.2n)*1e12
echo "pad_delay_rise_b3_ps = $&pad_delay_rise_b3_ps"
echo "pad_delay_fall_b3_ps = $&pad_delay_fall_b3_ps"
meas tran b1_low find vd at=15.95n
meas tran b1_high find vd at=16.75n
let b1_mid = (b1_low + b1_high)/2
meas tran t_b1_rise when vd=$&b1_mid rise=1 td=15.8n
meas tran t_b1_fall when vd=$&b1_mid fall=1 td=16.7n
let pad_delay_rise_b1_ps = (t_b1_rise - 16.0n)*1e12
let pad_delay_fall_b1_ps = (t_b1_fall - 16.8n)*1e12
echo "pad_delay_rise_b1_ps = $&pad_delay_rise_b1_ps"
echo "pad_delay_fall_b1_ps = $&pad_delay_fall_b1_ps"
meas tran b2_low find vd at=17.55n
meas tran b2_high find vd at=18.35n
let b2_mid = (b2_low + b2_high)/2
meas tran t_b2_rise when vd=$&b2_mid rise=1 td=17.4n
meas tran t_b2_fall when vd=$&b2_mid fall=1 td=18.3n
let pad_delay_rise_b2_ps = (t_b2_rise - 17.6n)*1e12
let pad_delay_fall_b2_ps = (t_b2_fall - 18.4n)*1e12
echo "pad_delay_rise_b2_ps = $&pad_delay_rise_b2_ps"
echo "pad_delay_fall_b2_ps = $&pad_delay_fall_b2_ps"
let latest = max(max(max(pad_delay_rise_b0_ps, pad_delay_rise_t0_ps), max(pad_delay_rise_b3_ps, pad_delay_rise_b1_ps)), pad_delay_rise_b2_ps)
let earliest = min(min(min(pad_delay_rise_b0_ps, pad_delay_rise_t0_ps), min(pad_delay_rise_b3_ps, pad_delay_rise_b1_ps)), pad_delay_rise_b2_ps)
let slice_skew_rise_ps = latest - earliest
echo "slice_skew_rise_ps = $&slice_skew_rise_ps"
let latest = max(max(max(pad_delay_fall_b0_ps, pad_delay_fall_t0_ps), max(pad_delay_fall_b3_ps, pad_delay_fall_b1_ps)), pad_delay_fall_b2_ps)
let earliest = min(min(min(pad_delay_fall_b0_ps, pad_delay_fall_t0_ps), min(pad_delay_fall_b3_ps, pad_delay_fall_b1_ps)), pad_delay_fall_b2_ps)
let slice_skew_fall_ps = latest - earliest
echo "slice_skew_fall_ps = $&slice_skew_fall_ps"

* INPUT CAPACITANCE, CHARGE OVER THE FIRST RISING INPUT EDGE
meas tran q_small integ i(vb0p) from=0.7n to=1.2n
meas tran q_large integ i(vt0p) from=0.7n to=1.2n
let cin_small_ff = -q_small/supply*1e15
let cin_large_ff = -q_large/supply*1e15
echo "cin_small_ff = $&cin_small_ff"
echo "cin_large_ff = $&cin_large_ff"

* BASE-TO-TRIM GATE SKEW, CODE 31 THEN CODE 0
* 50 % crossings at the switch gates of T0 and B0 on the padp side, over the
* first rising and falling input edges. Every gate net falls on a rising input.
* At code 0 no trim gate moves, so only the base gates are timed.
let supply = v(vdd_leg)[0]
let level = supply*31/31
alter vzpu0 = $&level
alter vzpd0 = $&level
alter vzpu1 = $&level
alter vzpd1 = $&level
alter vzpu2 = $&level
alter vzpd2 = $&level
alter vzpu3 = $&level
alter vzpd3 = $&level
alter vzpu4 = $&level
alter vzpd4 = $&level
tran 0.5p 2.6n 0 2p
let half = v(vdd_leg)[0]/2
meas tran up_fall when v(xt0p.ub)=half fall=1 td=0.7n
meas tran up_rise when v(xt0p.ub)=half rise=1 td=1.9n
meas tran down_fall when v(xt0p.db)=half fall=1 td=0.7n
meas tran down_rise when v(xt0p.db)=half rise=1 td=1.9n
let delay_rise = (up_fall - 0.8n)*1e12
let delay_fall = (up_rise - 2.0n)*1e12
let updown_rise = (down_fall - up_fall)*1e12
let updown_fall = (down_rise - up_rise)*1e12
echo "base_gate_delay_rise_code31_t0p_ps = $&delay_rise"
echo "base_gate_delay_fall_code31_t0p_ps = $&delay_fall"
echo "base_down_after_up_rise_code31_t0p_ps = $&updown_rise"
echo "base_down_after_up_fall_code31_t0p_ps = $&updown_fall"
let worst_rise = 0
let worst_fall = 0
meas tran trim_fall when v(xt0p.u0)=half fall=1 td=0.7n
meas tran trim_rise when v(xt0p.u0)=half rise=1 td=1.9n
let worst_rise = max(worst_rise, abs(trim_fall - up_fall))
let worst_fall = max(worst_fall, abs(trim_rise - up_rise))
meas tran trim_fall when v(xt0p.d0)=half fall=1 td=0.7n
meas tran trim_rise when v(xt0p.d0)=half rise=1 td=1.9n
let worst_rise = max(worst_rise, abs(trim_fall - down_fall))
let worst_fall = max(worst_fall, abs(trim_rise - down_rise))
meas tran trim_fall when v(xt0p.u1)=half fall=1 td=0.7n
meas tran trim_rise when v(xt0p.u1)=half rise=1 td=1.9n
let worst_rise = max(worst_rise, abs(trim_fall - up_fall))
let worst_fall = max(worst_fall, abs(trim_rise - up_rise))
meas tran trim_fall when v(xt0p.d1)=half fall=1 td=0.7n
meas tran trim_rise when v(xt0p.d1)=half rise=1 td=1.9n
let worst_rise = max(worst_rise, abs(trim_fall - down_fall))
let worst_fall = max(worst_fall, abs(trim_rise - down_rise))
meas tran trim_fall when v(xt0p.u2)=half fall=1 td=0.7n
meas tran trim_rise when v(xt0p.u2)=half rise=1 td=1.9n
let worst_rise = max(worst_rise, abs(trim_fall - up_fall))
let worst_fall = max(worst_fall, abs(trim_rise - up_rise))
meas tran trim_fall when v(xt0p.d2)=half fall=1 td=0.7n
meas tran trim_rise when v(xt0p.d2)=half rise=1 td=1.9n
let worst_rise = max(worst_rise, abs(trim_fall - down_fall))
let worst_fall = max(worst_fall, abs(trim_rise - down_rise))
meas tran trim_fall when v(xt0p.u3)=half fall=1 td=0.7n
meas tran trim_rise when v(xt0p.u3)=half rise=1 td=1.9n
let worst_rise = max(worst_rise, abs(trim_fall - up_fall))
let worst_fall = max(worst_fall, abs(trim_rise - up_rise))
meas tran trim_fall when v(xt0p.d3)=half fall=1 td=0.7n
meas tran trim_rise when v(xt0p.d3)=half rise=1 td=1.9n
let worst_rise = max(worst_rise, abs(trim_fall - down_fall))
let worst_fall = max(worst_fall, abs(trim_rise - down_rise))
meas tran trim_fall when v(xt0p.u4)=half fall=1 td=0.7n
meas tran trim_rise when v(xt0p.u4)=half rise=1 td=1.9n
let worst_rise = max(worst_rise, abs(trim_fall - up_fall))
let worst_fall = max(worst_fall, abs(trim_rise - up_rise))
meas tran trim_fall when v(xt0p.d4)=half fall=1 td=0.7n
meas tran trim_rise when v(xt0p.d4)=half rise=1 td=1.9n
let worst_rise = max(worst_rise, abs(trim_fall - down_fall))
let worst_fall = max(worst_fall, abs(trim_rise - down_rise))
let worst_rise = worst_rise*1e12
let worst_fall = worst_fall*1e12
echo "gate_skew_rise_code31_t0p_ps = $&worst_rise"
echo "gate_skew_fall_code31_t0p_ps = $&worst_fall"
meas tran up_fall when v(xb0p.ub)=half fall=1 td=0.7n
meas tran up_rise when v(xb0p.ub)=half rise=1 td=1.9n
meas tran down_fall when v(xb0p.db)=half fall=1 td=0.7n
meas tran down_rise when v(xb0p.db)=half rise=1 td=1.9n
let delay_rise = (up_fall - 0.8n)*1e12
let delay_fall = (up_rise - 2.0n)*1e12
let updown_rise = (down_fall - up_fall)*1e12
let updown_fall = (down_rise - up_rise)*1e12
echo "base_gate_delay_rise_code31_b0p_ps = $&delay_rise"
echo "base_gate_delay_fall_code31_b0p_ps = $&delay_fall"
echo "base_down_after_up_rise_code31_b0p_ps = $&updown_rise"
echo "base_down_after_up_fall_code31_b0p_ps = $&updown_fall"
let worst_rise = 0
let worst_fall = 0
meas tran trim_fall when v(xb0p.u0)=half fall=1 td=0.7n
meas tran trim_rise when v(xb0p.u0)=half rise=1 td=1.9n
let worst_rise = max(worst_rise, abs(trim_fall - up_fall))
let worst_fall = max(worst_fall, abs(trim_rise - up_rise))
meas tran trim_fall when v(xb0p.d0)=half fall=1 td=0.7n
meas tran trim_rise when v(xb0p.d0)=half rise=1 td=1.9n
let worst_rise = max(worst_rise, abs(trim_fall - down_fall))
let worst_fall = max(worst_fall, abs(trim_rise - down_rise))
meas tran trim_fall when v(xb0p.u1)=half fall=1 td=0.7n
meas tran trim_rise when v(xb0p.u1)=half rise=1 td=1.9n
let worst_rise = max(worst_rise, abs(trim_fall - up_fall))
let worst_fall = max(worst_fall, abs(trim_rise - up_rise))
meas tran trim_fall when v(xb0p.d1)=half fall=1 td=0.7n
meas tran trim_rise when v(xb0p.d1)=half rise=1 td=1.9n
let worst_rise = max(worst_rise, abs(trim_fall - down_fall))
let worst_fall = max(worst_fall, abs(trim_rise - down_rise))
meas tran trim_fall when v(xb0p.u2)=half fall=1 td=0.7n
meas tran trim_rise when v(xb0p.u2)=half rise=1 td=1.9n
let worst_rise = max(worst_rise, abs(trim_fall - up_fall))
let worst_fall = max(worst_fall, abs(trim_rise - up_rise))
meas tran trim_fall when v(xb0p.d2)=half fall=1 td=0.7n
meas tran trim_rise when v(xb0p.d2)=half rise=1 td=1.9n
let worst_rise = max(worst_rise, abs(trim_fall - down_fall))
let worst_fall = max(worst_fall, abs(trim_rise - down_rise))
meas tran trim_fall when v(xb0p.u3)=half fall=1 td=0.7n
meas tran trim_rise when v(xb0p.u3)=half rise=1 td=1.9n
let worst_rise = max(worst_rise, abs(trim_fall - up_fall))
let worst_fall = max(worst_fall, abs(trim_rise - up_rise))
meas tran trim_fall when v(xb0p.d3)=half fall=1 td=0.7n
meas tran trim_rise when v(xb0p.d3)=half rise=1 td=1.9n
let worst_rise = max(worst_rise, abs(trim_fall - down_fall))
let worst_fall = max(worst_fall, abs(trim_rise - down_rise))
meas tran trim_fall when v(xb0p.u4)=half fall=1 td=0.7n
meas tran trim_rise when v(xb0p.u4)=half rise=1 td=1.9n
let worst_rise = max(worst_rise, abs(trim_fall - up_fall))
let worst_fall = max(worst_fall, abs(trim_rise - up_rise))
meas tran trim_fall when v(xb0p.d4)=half fall=1 td=0.7n
meas tran trim_rise when v(xb0p.d4)=half rise=1 td=1.9n
let worst_rise = max(worst_rise, abs(trim_fall - down_fall))
let worst_fall = max(worst_fall, abs(trim_rise - down_rise))
let worst_rise = worst_rise*1e12
let worst_fall = worst_fall*1e12
echo "gate_skew_rise_code31_b0p_ps = $&worst_rise"
echo "gate_skew_fall_code31_b0p_ps = $&worst_fall"
let supply = v(vdd_leg)[0]
let level = supply*0/31
alter vzpu0 = $&level
alter vzpd0 = $&level
alter vzpu1 = $&level
alter vzpd1 = $&level
alter vzpu2 = $&level
alter vzpd2 = $&level
alter vzpu3 = $&level
alter vzpd3 = $&level
alter vzpu4 = $&level
alter vzpd4 = $&level
tran 0.5p 2.6n 0 2p
let half = v(vdd_leg)[0]/2
meas tran up_fall when v(xt0p.ub)=half fall=1 td=0.7n
meas tran up_rise when v(xt0p.ub)=half rise=1 td=1.9n
meas tran down_fall when v(xt0p.db)=half fall=1 td=0.7n
meas tran down_rise when v(xt0p.db)=half rise=1 td=1.9n
let delay_rise = (up_fall - 0.8n)*1e12
let delay_fall = (up_rise - 2.0n)*1e12
let updown_rise = (down_fall - up_fall)*1e12
let updown_fall = (down_rise - up_rise)*1e12
echo "base_gate_delay_rise_code0_t0p_ps = $&delay_rise"
echo "base_gate_delay_fall_code0_t0p_ps = $&delay_fall"
echo "base_down_after_up_rise_code0_t0p_ps = $&updown_rise"
echo "base_down_after_up_fall_code0_t0p_ps = $&updown_fall"
meas tran up_fall when v(xb0p.ub)=half fall=1 td=0.7n
meas tran up_rise when v(xb0p.ub)=half rise=1 td=1.9n
meas tran down_fall when v(xb0p.db)=half fall=1 td=0.7n
meas tran down_rise when v(xb0p.db)=half rise=1 td=1.9n
let delay_rise = (up_fall - 0.8n)*1e12
let delay_fall = (up_rise - 2.0n)*1e12
let updown_rise = (down_fall - up_fall)*1e12
let updown_fall = (down_rise - up_rise)*1e12
echo "base_gate_delay_rise_code0_b0p_ps = $&delay_rise"
echo "base_gate_delay_fall_code0_b0p_ps = $&delay_fall"
echo "base_down_after_up_rise_code0_b0p_ps = $&updown_rise"
echo "base_down_after_up_fall_code0_b0p_ps = $&updown_fall"
.endc
.end
