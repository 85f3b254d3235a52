tx_predrv and tx_leg, seven slices into the pads
.include header.spice
.include cells.spice

* SUPPLIES
Vleg vdd_leg 0 {vdd}
Vpredrv vdd_predrv 0 {vdd}
Vss vss 0 0

* IMPEDANCE CODE, NOMINAL 15
Vzpu0 zpu0 0 {vdd}
Vzpu1 zpu1 0 {vdd}
Vzpu2 zpu2 0 {vdd}
Vzpu3 zpu3 0 {vdd}
Vzpu4 zpu4 0 0
Vzpd0 zpd0 0 {vdd}
Vzpd1 zpd1 0 {vdd}
Vzpd2 zpd2 0 {vdd}
Vzpd3 zpd3 0 {vdd}
Vzpd4 zpd4 0 0

* PADS AND LINE
XCpadp padp vss cparasitic C=200f
XCpadn padn vss cparasitic C=200f
Rline padp padn 100

* SLICES
* Each input is the 4:1 stage as a 100 ohm source with 40 ps edges. Binary slices
* carry gate loads up to 9 units, as in tx_seg_b.
* B0, WEIGHT 1
Vb0p src_b0p 0 PWL(0 0 0.78n 0 0.82n {vdd} 1.98n {vdd} 2.02n 0 3.18n 0 3.22n {vdd} 3.58n {vdd} 3.62n 0 3.98n 0 4.02n {vdd} 4.38n {vdd} 4.42n 0 4.78n 0 4.82n {vdd} 5.18n {vdd} 5.22n 0 5.58n 0 5.62n {vdd} 5.98n {vdd} 6.02n 0 6.38n 0 6.42n {vdd} 6.78n {vdd} 6.82n 0 7.98n 0 8.02n {vdd} 8.78n {vdd} 8.82n 0 9.58n 0 9.62n {vdd} 10.38n {vdd} 10.42n 0 11.18n 0 11.22n {vdd} 11.98n {vdd} 12.02n 0)
Rb0p src_b0p in_b0p 100
Xpredrv_b0p in_b0p gate_b0p vdd_predrv vss tx_predrv_s
XCgate_b0p gate_b0p vss cparasitic C=5f
Xleg_b0p gate_b0p padp zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd_leg vss tx_leg
Xload_b0p gate_b0p vdd_predrv vss tx_gate_load m=8
Vb0n src_b0n 0 PWL(0 {vdd} 0.78n {vdd} 0.82n 0 1.98n 0 2.02n {vdd} 3.18n {vdd} 3.22n 0 3.58n 0 3.62n {vdd} 3.98n {vdd} 4.02n 0 4.38n 0 4.42n {vdd} 4.78n {vdd} 4.82n 0 5.18n 0 5.22n {vdd} 5.58n {vdd} 5.62n 0 5.98n 0 6.02n {vdd} 6.38n {vdd} 6.42n 0 6.78n 0 6.82n {vdd} 7.98n {vdd} 8.02n 0 8.78n 0 8.82n {vdd} 9.58n {vdd} 9.62n 0 10.38n 0 10.42n {vdd} 11.18n {vdd} 11.22n 0 11.98n 0 12.02n {vdd})
Rb0n src_b0n in_b0n 100
Xpredrv_b0n in_b0n gate_b0n vdd_predrv vss tx_predrv_s
XCgate_b0n gate_b0n vss cparasitic C=5f
Xleg_b0n gate_b0n padn zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd_leg vss tx_leg
Xload_b0n gate_b0n vdd_predrv vss tx_gate_load m=8

* B1, WEIGHT 2
Vb1p src_b1p 0 PWL(0 0 0.78n 0 0.82n {vdd} 1.98n {vdd} 2.02n 0 3.18n 0 3.22n {vdd} 3.58n {vdd} 3.62n 0 3.98n 0 4.02n {vdd} 4.38n {vdd} 4.42n 0 4.78n 0 4.82n {vdd} 5.18n {vdd} 5.22n 0 5.58n 0 5.62n {vdd} 5.98n {vdd} 6.02n 0 6.38n 0 6.42n {vdd} 6.78n {vdd} 6.82n 0 8.78n 0 8.82n {vdd} 10.38n {vdd} 10.42n 0)
Rb1p src_b1p in_b1p 100
Xpredrv_b1p in_b1p gate_b1p vdd_predrv vss tx_predrv_s
XCgate_b1p gate_b1p vss cparasitic C=5f
Xleg_b1p gate_b1p padp zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd_leg vss tx_leg2
Xload_b1p gate_b1p vdd_predrv vss tx_gate_load m=7
Vb1n src_b1n 0 PWL(0 {vdd} 0.78n {vdd} 0.82n 0 1.98n 0 2.02n {vdd} 3.18n {vdd} 3.22n 0 3.58n 0 3.62n {vdd} 3.98n {vdd} 4.02n 0 4.38n 0 4.42n {vdd} 4.78n {vdd} 4.82n 0 5.18n 0 5.22n {vdd} 5.58n {vdd} 5.62n 0 5.98n 0 6.02n {vdd} 6.38n {vdd} 6.42n 0 6.78n 0 6.82n {vdd} 8.78n {vdd} 8.82n 0 10.38n 0 10.42n {vdd})
Rb1n src_b1n in_b1n 100
Xpredrv_b1n in_b1n gate_b1n vdd_predrv vss tx_predrv_s
XCgate_b1n gate_b1n vss cparasitic C=5f
Xleg_b1n gate_b1n padn zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd_leg vss tx_leg2
Xload_b1n gate_b1n vdd_predrv vss tx_gate_load m=7

* B2, WEIGHT 4
Vb2p src_b2p 0 PWL(0 0 0.78n 0 0.82n {vdd} 1.98n {vdd} 2.02n 0 3.18n 0 3.22n {vdd} 3.58n {vdd} 3.62n 0 3.98n 0 4.02n {vdd} 4.38n {vdd} 4.42n 0 4.78n 0 4.82n {vdd} 5.18n {vdd} 5.22n 0 5.58n 0 5.62n {vdd} 5.98n {vdd} 6.02n 0 6.38n 0 6.42n {vdd} 6.78n {vdd} 6.82n 0 7.98n 0 8.02n {vdd} 8.78n {vdd} 8.82n 0 9.58n 0 9.62n {vdd} 10.38n {vdd} 10.42n 0)
Rb2p src_b2p in_b2p 100
Xpredrv_b2p in_b2p gate_b2p vdd_predrv vss tx_predrv_s
XCgate_b2p gate_b2p vss cparasitic C=5f
Xleg_b2p gate_b2p padp zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd_leg vss tx_leg4
Xload_b2p gate_b2p vdd_predrv vss tx_gate_load m=5
Vb2n src_b2n 0 PWL(0 {vdd} 0.78n {vdd} 0.82n 0 1.98n 0 2.02n {vdd} 3.18n {vdd} 3.22n 0 3.58n 0 3.62n {vdd} 3.98n {vdd} 4.02n 0 4.38n 0 4.42n {vdd} 4.78n {vdd} 4.82n 0 5.18n 0 5.22n {vdd} 5.58n {vdd} 5.62n 0 5.98n 0 6.02n {vdd} 6.38n {vdd} 6.42n 0 6.78n 0 6.82n {vdd} 7.98n {vdd} 8.02n 0 8.78n 0 8.82n {vdd} 9.58n {vdd} 9.62n 0 10.38n 0 10.42n {vdd})
Rb2n src_b2n in_b2n 100
Xpredrv_b2n in_b2n gate_b2n vdd_predrv vss tx_predrv_s
XCgate_b2n gate_b2n vss cparasitic C=5f
Xleg_b2n gate_b2n padn zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd_leg vss tx_leg4
Xload_b2n gate_b2n vdd_predrv vss tx_gate_load m=5

* B3, WEIGHT 8
Vb3p src_b3p 0 PWL(0 0 0.78n 0 0.82n {vdd} 1.98n {vdd} 2.02n 0 3.18n 0 3.22n {vdd} 3.58n {vdd} 3.62n 0 3.98n 0 4.02n {vdd} 4.38n {vdd} 4.42n 0 4.78n 0 4.82n {vdd} 5.18n {vdd} 5.22n 0 5.58n 0 5.62n {vdd} 5.98n {vdd} 6.02n 0 6.38n 0 6.42n {vdd} 6.78n {vdd} 6.82n 0 8.78n 0 8.82n {vdd} 10.38n {vdd} 10.42n 0)
Rb3p src_b3p in_b3p 100
Xpredrv_b3p in_b3p gate_b3p vdd_predrv vss tx_predrv_s
XCgate_b3p gate_b3p vss cparasitic C=5f
Xleg_b3p gate_b3p padp zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd_leg vss tx_leg8
Xload_b3p gate_b3p vdd_predrv vss tx_gate_load m=1
Vb3n src_b3n 0 PWL(0 {vdd} 0.78n {vdd} 0.82n 0 1.98n 0 2.02n {vdd} 3.18n {vdd} 3.22n 0 3.58n 0 3.62n {vdd} 3.98n {vdd} 4.02n 0 4.38n 0 4.42n {vdd} 4.78n {vdd} 4.82n 0 5.18n 0 5.22n {vdd} 5.58n {vdd} 5.62n 0 5.98n 0 6.02n {vdd} 6.38n {vdd} 6.42n 0 6.78n 0 6.82n {vdd} 8.78n {vdd} 8.82n 0 10.38n 0 10.42n {vdd})
Rb3n src_b3n in_b3n 100
Xpredrv_b3n in_b3n gate_b3n vdd_predrv vss tx_predrv_s
XCgate_b3n gate_b3n vss cparasitic C=5f
Xleg_b3n gate_b3n padn zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd_leg vss tx_leg8
Xload_b3n gate_b3n vdd_predrv vss tx_gate_load m=1

* T0, WEIGHT 16
Vt0p src_t0p 0 PWL(0 0 0.78n 0 0.82n {vdd} 1.98n {vdd} 2.02n 0 3.18n 0 3.22n {vdd} 3.58n {vdd} 3.62n 0 3.98n 0 4.02n {vdd} 4.38n {vdd} 4.42n 0 4.78n 0 4.82n {vdd} 5.18n {vdd} 5.22n 0 5.58n 0 5.62n {vdd} 5.98n {vdd} 6.02n 0 6.38n 0 6.42n {vdd} 6.78n {vdd} 6.82n 0 7.98n 0 8.02n {vdd} 10.38n {vdd} 10.42n 0 12.78n 0 12.82n {vdd} 13.58n {vdd} 13.62n 0)
Rt0p src_t0p in_t0p 100
Xpredrv_t0p in_t0p gate_t0p vdd_predrv vss tx_predrv_l
XCgate_t0p gate_t0p vss cparasitic C=5f
Xleg_t0p gate_t0p padp zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd_leg vss tx_leg8 m=2
Vt0n src_t0n 0 PWL(0 {vdd} 0.78n {vdd} 0.82n 0 1.98n 0 2.02n {vdd} 3.18n {vdd} 3.22n 0 3.58n 0 3.62n {vdd} 3.98n {vdd} 4.02n 0 4.38n 0 4.42n {vdd} 4.78n {vdd} 4.82n 0 5.18n 0 5.22n {vdd} 5.58n {vdd} 5.62n 0 5.98n 0 6.02n {vdd} 6.38n {vdd} 6.42n 0 6.78n 0 6.82n {vdd} 7.98n {vdd} 8.02n 0 10.38n 0 10.42n {vdd} 12.78n {vdd} 12.82n 0 13.58n 0 13.62n {vdd})
Rt0n src_t0n in_t0n 100
Xpredrv_t0n in_t0n gate_t0n vdd_predrv vss tx_predrv_l
XCgate_t0n gate_t0n vss cparasitic C=5f
Xleg_t0n gate_t0n padn zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd_leg vss tx_leg8 m=2

* T1, WEIGHT 16
Vt1p src_t1p 0 PWL(0 0 0.78n 0 0.82n {vdd} 1.98n {vdd} 2.02n 0 3.18n 0 3.22n {vdd} 3.58n {vdd} 3.62n 0 3.98n 0 4.02n {vdd} 4.38n {vdd} 4.42n 0 4.78n 0 4.82n {vdd} 5.18n {vdd} 5.22n 0 5.58n 0 5.62n {vdd} 5.98n {vdd} 6.02n 0 6.38n 0 6.42n {vdd} 6.78n {vdd} 6.82n 0 8.78n 0 8.82n {vdd} 10.38n {vdd} 10.42n 0)
Rt1p src_t1p in_t1p 100
Xpredrv_t1p in_t1p gate_t1p vdd_predrv vss tx_predrv_l
XCgate_t1p gate_t1p vss cparasitic C=5f
Xleg_t1p gate_t1p padp zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd_leg vss tx_leg8 m=2
Vt1n src_t1n 0 PWL(0 {vdd} 0.78n {vdd} 0.82n 0 1.98n 0 2.02n {vdd} 3.18n {vdd} 3.22n 0 3.58n 0 3.62n {vdd} 3.98n {vdd} 4.02n 0 4.38n 0 4.42n {vdd} 4.78n {vdd} 4.82n 0 5.18n 0 5.22n {vdd} 5.58n {vdd} 5.62n 0 5.98n 0 6.02n {vdd} 6.38n {vdd} 6.42n 0 6.78n 0 6.82n {vdd} 8.78n {vdd} 8.82n 0 10.38n 0 10.42n {vdd})
Rt1n src_t1n in_t1n 100
Xpredrv_t1n in_t1n gate_t1n vdd_predrv vss tx_predrv_l
XCgate_t1n gate_t1n vss cparasitic C=5f
Xleg_t1n gate_t1n padn zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd_leg vss tx_leg8 m=2

* T2, WEIGHT 16
Vt2p src_t2p 0 PWL(0 0 0.78n 0 0.82n {vdd} 1.98n {vdd} 2.02n 0 3.18n 0 3.22n {vdd} 3.58n {vdd} 3.62n 0 3.98n 0 4.02n {vdd} 4.38n {vdd} 4.42n 0 4.78n 0 4.82n {vdd} 5.18n {vdd} 5.22n 0 5.58n 0 5.62n {vdd} 5.98n {vdd} 6.02n 0 6.38n 0 6.42n {vdd} 6.78n {vdd} 6.82n 0 9.58n 0 9.62n {vdd} 10.38n {vdd} 10.42n 0)
Rt2p src_t2p in_t2p 100
Xpredrv_t2p in_t2p gate_t2p vdd_predrv vss tx_predrv_l
XCgate_t2p gate_t2p vss cparasitic C=5f
Xleg_t2p gate_t2p padp zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd_leg vss tx_leg8 m=2
Vt2n src_t2n 0 PWL(0 {vdd} 0.78n {vdd} 0.82n 0 1.98n 0 2.02n {vdd} 3.18n {vdd} 3.22n 0 3.58n 0 3.62n {vdd} 3.98n {vdd} 4.02n 0 4.38n 0 4.42n {vdd} 4.78n {vdd} 4.82n 0 5.18n 0 5.22n {vdd} 5.58n {vdd} 5.62n 0 5.98n 0 6.02n {vdd} 6.38n {vdd} 6.42n 0 6.78n 0 6.82n {vdd} 9.58n {vdd} 9.62n 0 10.38n 0 10.42n {vdd})
Rt2n src_t2n in_t2n 100
Xpredrv_t2n in_t2n gate_t2n vdd_predrv vss tx_predrv_l
XCgate_t2n gate_t2n vss cparasitic C=5f
Xleg_t2n gate_t2n padn zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd_leg vss tx_leg8 m=2

.control
set num_threads=1
tran 0.5p 14.4n 0 2p
let vd = v(padp) - v(padn)
let supply = v(vdd_leg)[0]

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

* SKEW AT THE PAD, B0 EDGE AGAINST T0 EDGE
meas tran b0_low find vd at=11.15n
meas tran b0_high find vd at=11.95n
let b0_mid = (b0_low + b0_high)/2
meas tran t_b0_rise when vd=$&b0_mid rise=1 td=11.0n
meas tran t_b0_fall when vd=$&b0_mid fall=1 td=11.9n
meas tran t0_low find vd at=12.75n
meas tran t0_high find vd at=13.55n
let t0_mid = (t0_low + t0_high)/2
meas tran t_t0_rise when vd=$&t0_mid rise=1 td=12.6n
meas tran t_t0_fall when vd=$&t0_mid fall=1 td=13.4n
let skew_rise_ps = ((t_b0_rise - 11.2n) - (t_t0_rise - 12.8n))*1e12
let skew_fall_ps = ((t_b0_fall - 12.0n) - (t_t0_fall - 13.6n))*1e12
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"

* INPUT CAPACITANCE, CHARGE OVER THE FIRST RISING INPUT EDGE
meas tran q_small integ i(vb0p) from=0.7n to=1.2n
meas tran q_large integ i(vt0p) from=0.7n to=1.2n
let cin_small_ff = -q_small/supply*1e15
let cin_large_ff = -q_large/supply*1e15
echo "cin_small_ff = $&cin_small_ff"
echo "cin_large_ff = $&cin_large_ff"
.endc
.end
