tx_ladder tap error, settling and current
.include header.spice
.include cells.spice

* A mux node between two open switches floats at the operating point, and hot
* the solver finds the matrix singular there. rshunt ties every node to ground
* through 1 Tohm, as in the blocks bench.
.options rshunt=1e12

.param code0=31 code1=31 code2=31 code3=31 edge1=0.2n edge2=0.6n edge3=1n
.param cal_from=1 cal=1

* SUPPLIES, THE LADDER ON ITS OWN
Vdd vdd 0 {vdd}
Vladder vdd_ladder vdd 0
Vss vss 0 0

* TAP SELECT FROM THE LOGIC, 1 KOHM AND 50 PS EDGES
* Up to three edges: code0 to code1 at edge1, code2 at edge2 and code3 at edge3.
.func bit(code, n) {floor(code/2**n) - 2*floor(code/2**(n+1))}
Vsel0 sel0s 0 dc {vdd*bit(code0,0)} PWL(0 {vdd*bit(code0,0)} {edge1} {vdd*bit(code0,0)} {edge1+50e-12} {vdd*bit(code1,0)} {edge2} {vdd*bit(code1,0)} {edge2+50e-12} {vdd*bit(code2,0)} {edge3} {vdd*bit(code2,0)} {edge3+50e-12} {vdd*bit(code3,0)})
Vsel1 sel1s 0 dc {vdd*bit(code0,1)} PWL(0 {vdd*bit(code0,1)} {edge1} {vdd*bit(code0,1)} {edge1+50e-12} {vdd*bit(code1,1)} {edge2} {vdd*bit(code1,1)} {edge2+50e-12} {vdd*bit(code2,1)} {edge3} {vdd*bit(code2,1)} {edge3+50e-12} {vdd*bit(code3,1)})
Vsel2 sel2s 0 dc {vdd*bit(code0,2)} PWL(0 {vdd*bit(code0,2)} {edge1} {vdd*bit(code0,2)} {edge1+50e-12} {vdd*bit(code1,2)} {edge2} {vdd*bit(code1,2)} {edge2+50e-12} {vdd*bit(code2,2)} {edge3} {vdd*bit(code2,2)} {edge3+50e-12} {vdd*bit(code3,2)})
Vsel3 sel3s 0 dc {vdd*bit(code0,3)} PWL(0 {vdd*bit(code0,3)} {edge1} {vdd*bit(code0,3)} {edge1+50e-12} {vdd*bit(code1,3)} {edge2} {vdd*bit(code1,3)} {edge2+50e-12} {vdd*bit(code2,3)} {edge3} {vdd*bit(code2,3)} {edge3+50e-12} {vdd*bit(code3,3)})
Vsel4 sel4s 0 dc {vdd*bit(code0,4)} PWL(0 {vdd*bit(code0,4)} {edge1} {vdd*bit(code0,4)} {edge1+50e-12} {vdd*bit(code1,4)} {edge2} {vdd*bit(code1,4)} {edge2+50e-12} {vdd*bit(code2,4)} {edge3} {vdd*bit(code2,4)} {edge3+50e-12} {vdd*bit(code3,4)})
Vsel5 sel5s 0 dc {vdd*bit(code0,5)} PWL(0 {vdd*bit(code0,5)} {edge1} {vdd*bit(code0,5)} {edge1+50e-12} {vdd*bit(code1,5)} {edge2} {vdd*bit(code1,5)} {edge2+50e-12} {vdd*bit(code2,5)} {edge3} {vdd*bit(code2,5)} {edge3+50e-12} {vdd*bit(code3,5)})
Vsel6 sel6s 0 dc {vdd*bit(code0,6)} PWL(0 {vdd*bit(code0,6)} {edge1} {vdd*bit(code0,6)} {edge1+50e-12} {vdd*bit(code1,6)} {edge2} {vdd*bit(code1,6)} {edge2+50e-12} {vdd*bit(code2,6)} {edge3} {vdd*bit(code2,6)} {edge3+50e-12} {vdd*bit(code3,6)})
Vsel7 sel7s 0 dc {vdd*bit(code0,7)} PWL(0 {vdd*bit(code0,7)} {edge1} {vdd*bit(code0,7)} {edge1+50e-12} {vdd*bit(code1,7)} {edge2} {vdd*bit(code1,7)} {edge2+50e-12} {vdd*bit(code2,7)} {edge3} {vdd*bit(code2,7)} {edge3+50e-12} {vdd*bit(code3,7)})
Vcal cals 0 dc {vdd*cal_from} PWL(0 {vdd*cal_from} 1n {vdd*cal_from} 1.05n {vdd*cal})
Rsel0 sel0s sel0 1k
Rsel1 sel1s sel1 1k
Rsel2 sel2s sel2 1k
Rsel3 sel3s sel3 1k
Rsel4 sel4s sel4 1k
Rsel5 sel5s sel5 1k
Rsel6 sel6s sel6 1k
Rsel7 sel7s sel7 1k
Rcal cals cal_en 1k

* LADDER, LOADED BY THE SWAP AND AN IDLE COMPARATOR
Xladder sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 cal_en tap vdd_ladder vss tx_ladder
Vpad pad 0 {vdd/2}
Rpad pad a 25
Vswap swap 0 0
Xswap a tap swap cmp_p cmp_n vdd vss tx_swap
Vclk clk 0 0
Xcmp cmp_p cmp_n clk out vdd vss tx_cmp
Itest tap 0 dc 0

.control
set num_threads=1
setplot new
set keep = $curplot
let off_na = 0
let vtap = 0
let supply = 0
let nodes = vector(256)
let on_ua = 0

* CURRENT, ENABLED
op
let {$keep}.on_ua[0] = -i(vladder)*1e6
let {$keep}.supply[0] = v(vdd)
setplot $keep
echo "ladder_current_on_ua = $&on_ua"

* TAP ERROR OF EVERY CODE, IN PAD LSB
* No current flows through the mux at dc, so the tap of a code is its string node;
* the decode check below confirms that the mux selects exactly that node.
op
let k = 0
while k < 4
  set kk = "$&k"
  let j = 0
  while j < 63
    set jj = "$&j"
    let {$keep}.nodes[64*k + j] = v(xladder.g{$kk}_{$jj})
    let j = j + 1
  end
  let {$keep}.nodes[64*k + 63] = v(xladder.mid)
  let k = k + 1
end
setplot $keep
let lsb = supply/126
let code = vector(256)
let k = floor(code/64 + 1e-3)
let j = code - 64*k
let mid = floor(j/63 + 1e-3)
let ideal = (1 - mid)*supply*(0.25 + k/6 + (j - 31)/1008) + mid*supply/2
let err = (nodes - ideal)/lsb
let high = vecmax(err)
let low = vecmin(err)
echo "tap_err_high_lsb = $&high"
echo "tap_err_low_lsb = $&low"
let group = err[0,62]
let high = vecmax(group)
let low = vecmin(group)
let level = err[31]
echo "tap_err_group0_high_lsb = $&high"
echo "tap_err_group0_low_lsb = $&low"
echo "tap_err_level0_lsb = $&level"
let steps = (nodes[1,62] - nodes[0,61])/lsb - 0.125
let high = vecmax(steps)
let low = vecmin(steps)
echo "tap_step_err_group0_high_lsb = $&high"
echo "tap_step_err_group0_low_lsb = $&low"
let group = err[64,126]
let high = vecmax(group)
let low = vecmin(group)
let level = err[95]
echo "tap_err_group1_high_lsb = $&high"
echo "tap_err_group1_low_lsb = $&low"
echo "tap_err_level1_lsb = $&level"
let steps = (nodes[65,126] - nodes[64,125])/lsb - 0.125
let high = vecmax(steps)
let low = vecmin(steps)
echo "tap_step_err_group1_high_lsb = $&high"
echo "tap_step_err_group1_low_lsb = $&low"
let group = err[128,190]
let high = vecmax(group)
let low = vecmin(group)
let level = err[159]
echo "tap_err_group2_high_lsb = $&high"
echo "tap_err_group2_low_lsb = $&low"
echo "tap_err_level2_lsb = $&level"
let steps = (nodes[129,190] - nodes[128,189])/lsb - 0.125
let high = vecmax(steps)
let low = vecmin(steps)
echo "tap_step_err_group2_high_lsb = $&high"
echo "tap_step_err_group2_low_lsb = $&low"
let group = err[192,254]
let high = vecmax(group)
let low = vecmin(group)
let level = err[223]
echo "tap_err_group3_high_lsb = $&high"
echo "tap_err_group3_low_lsb = $&low"
echo "tap_err_level3_lsb = $&level"
let steps = (nodes[193,254] - nodes[192,253])/lsb - 0.125
let high = vecmax(steps)
let low = vecmin(steps)
echo "tap_step_err_group3_high_lsb = $&high"
echo "tap_step_err_group3_low_lsb = $&low"
let level = err[63]
echo "tap_err_mid_lsb = $&level"

* DECODE CHECK: EIGHT CODES THAT TOGETHER SET EVERY SELECT LINE
* A wrong selection lands a whole step away; leakage through the off switches moves the
* tap by far less and is printed as the mux error.
let misses = 0
let mux_err = 0
foreach code 0 73 146 219 36 109 182 255
  let n = 0
  while n < 8
    let value = supply*(floor($code/2^n) - 2*floor($code/2^(n+1)))
    alter vsel$&n dc = $&value
    let n = n + 1
  end
  op
  let {$keep}.vtap = v(tap)
  setplot $keep
  let deviation = (vtap - nodes[$code])/lsb
  if abs(deviation) > 1/16
    let misses = misses + 1
  end
  if abs(deviation) > abs(mux_err)
    let mux_err = deviation
  end
end
echo "decode_misses = $&misses"
echo "tap_mux_err_max_lsb = $&mux_err"

* OUTPUT RESISTANCE, 1 UA DRAWN FROM THE TAP
let n = 0
while n < 8
  let value = supply*(floor(31/2^n) - 2*floor(31/2^(n+1)))
  alter vsel$&n dc = $&value
  let n = n + 1
end
alter itest dc = 1u
op
let {$keep}.vtap = v(tap)
setplot $keep
let r = (nodes[31] - vtap)/1e-6/1e3
echo "tap_resistance_level0_kohm = $&r"
let n = 0
while n < 8
  let value = supply*(floor(63/2^n) - 2*floor(63/2^(n+1)))
  alter vsel$&n dc = $&value
  let n = n + 1
end
alter itest dc = 1u
op
let {$keep}.vtap = v(tap)
setplot $keep
let r = (nodes[63] - vtap)/1e-6/1e3
echo "tap_resistance_mid_nmos_kohm = $&r"
let n = 0
while n < 8
  let value = supply*(floor(191/2^n) - 2*floor(191/2^(n+1)))
  alter vsel$&n dc = $&value
  let n = n + 1
end
alter itest dc = 1u
op
let {$keep}.vtap = v(tap)
setplot $keep
let r = (nodes[191] - vtap)/1e-6/1e3
echo "tap_resistance_mid_pmos_kohm = $&r"
let n = 0
while n < 8
  let value = supply*(floor(223/2^n) - 2*floor(223/2^(n+1)))
  alter vsel$&n dc = $&value
  let n = n + 1
end
alter itest dc = 1u
op
let {$keep}.vtap = v(tap)
setplot $keep
let r = (nodes[223] - vtap)/1e-6/1e3
echo "tap_resistance_level3_kohm = $&r"
alter itest dc = 0

* SETTLING TO AN EIGHTH OF AN LSB AFTER A TAP_SEL EDGE AT 1 NS
setplot $keep
let settles = vector(5)*0
alterparam code0 = 31
alterparam code1 = 31
alterparam code2 = 31
alterparam code3 = 223
reset
tran 2p 60n 0 20p
let final = v(tap)[length(v(tap)) - 1]
let band = final - v(vdd)[0]/1008
meas tran t_settle when v(tap)=$&band cross=last
let {$keep}.settles[0] = (t_settle - 1.025e-9)*1e9
setplot $keep
let settle = settles[0]
echo "settle_0_to_3_ns = $&settle"
alterparam code0 = 223
alterparam code1 = 223
alterparam code2 = 223
alterparam code3 = 31
reset
tran 2p 60n 0 20p
let final = v(tap)[length(v(tap)) - 1]
let band = final + v(vdd)[0]/1008
meas tran t_settle when v(tap)=$&band cross=last
let {$keep}.settles[1] = (t_settle - 1.025e-9)*1e9
setplot $keep
let settle = settles[1]
echo "settle_3_to_0_ns = $&settle"
alterparam code0 = 31
alterparam code1 = 31
alterparam code2 = 31
alterparam code3 = 39
reset
tran 2p 60n 0 20p
let final = v(tap)[length(v(tap)) - 1]
let band = final - v(vdd)[0]/1008
meas tran t_settle when v(tap)=$&band cross=last
let {$keep}.settles[2] = (t_settle - 1.025e-9)*1e9
setplot $keep
let settle = settles[2]
echo "settle_one_lsb_ns = $&settle"
alterparam code0 = 31
alterparam code1 = 31
alterparam code2 = 31
alterparam code3 = 63
reset
tran 2p 60n 0 20p
let final = v(tap)[length(v(tap)) - 1]
let band = final - v(vdd)[0]/1008
meas tran t_settle when v(tap)=$&band cross=last
let {$keep}.settles[3] = (t_settle - 1.025e-9)*1e9
setplot $keep
let settle = settles[3]
echo "settle_0_to_mid_ns = $&settle"
alterparam code0 = 223
alterparam code1 = 223
alterparam code2 = 223
alterparam code3 = 255
reset
tran 2p 60n 0 20p
let final = v(tap)[length(v(tap)) - 1]
let band = final + v(vdd)[0]/1008
meas tran t_settle when v(tap)=$&band cross=last
let {$keep}.settles[4] = (t_settle - 1.025e-9)*1e9
setplot $keep
let settle = settles[4]
echo "settle_3_to_mid_ns = $&settle"
let settle = vecmax(settles)
echo "settle_max_ns = $&settle"

* DECODE AT MID-RAIL: THE HOLD NODE AT THE LOGIC'S STROBE
* The steps of tx_ltrim and tx_zcal, in ck312 cycles (3.2 ns) from the tap_sel or
* cal_en edge to the rise of the strobe that reads it:
*   sweep step {g, c} to {g, c+1}, with the swap back to straight: 17 cycles (54.4 ns)
*   pad change: {g, c} to {3-g, c} as READ_N starts, then {3-g, 0} a cycle later as
*   the sweep restarts: 58 and 57 cycles, two of them strobe periods of the sweep's lead
*   level change: {3-g, c} to {g, c} as STORE starts, {g', c} as HOLD starts (five
*   cycles later, or after the search when the candidates follow the nominal codes),
*   then {g', 0} as the sweep restarts after HOLD_SETTLE: 1083 and 57 cycles
*   ladder enable: cal_en rises with tap_sel at 63, 78 cycles before the first pads-up
*   strobe when the impedance loop is skipped (79 before its first strobe otherwise),
*   and tap_sel stays at 63 until HOLD
* The comparator decides on its hold node, so the check reads xcmp.hn against the
* string node of the last code. The swap is held straight, so the hold node starts
* from the last tap, not from the pad level that a swapped read leaves on it. The
* limit is half a step (vdd/2016). Groups 1 and 2 end near vdd/2, where a single-device
* switch is weakest at ss and -40 C. The sweep cases take the tap nearest vdd/2 in each
* group and the octet and half-group carries of groups 1 and 2. While tap_sel[2:0] is 7
* every group's last octet node sits on vdd/2 (its tap 63), so the carries into that
* octet (119 to 120, 183 to 184) also move it some 60 mV. The hold cases end on the
* 62-tap restart of groups 1 and 2.
setplot $keep
compose first values 61 95 119 125 128 135 159 183 192 31 64 126 128 190 223 62 190 63
compose second values 61 95 119 125 128 135 159 183 192 223 128 190 64 126 31 254 126 63
compose third values 61 95 119 125 128 135 159 183 192 223 128 190 64 126 31 126 190 63
compose last values 62 96 120 126 129 136 160 184 193 192 128 128 64 64 0 64 128 63
compose edges1 values 0.2 0.2 0.2 0.2 0.2 0.2 0.2 0.2 0.2 1 1 1 1 1 1 1 1 0.2
compose edges2 values 0.6 0.6 0.6 0.6 0.6 0.6 0.6 0.6 0.6 2.6 2.6 2.6 2.6 2.6 2.6 17 17 0.6
compose edges3 values 1 1 1 1 1 1 1 1 1 4.2 4.2 4.2 4.2 4.2 4.2 3300.2 3300.2 1
compose waits values 54.4 54.4 54.4 54.4 54.4 54.4 54.4 54.4 54.4 182.4 182.4 182.4 182.4 182.4 182.4 182.4 182.4 249.6
compose enables values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0
let cases = length(first)
let errors_mid = vector(cases)*0
let mid_err = 0
let mid_misses = 0
let half_step = supply/2016
let index = 0
while index < cases
  let value = first[index]
  alterparam code0 = $&value
  let value = second[index]
  alterparam code1 = $&value
  let value = third[index]
  alterparam code2 = $&value
  let value = last[index]
  alterparam code3 = $&value
  let value = edges1[index]*1e-9
  alterparam edge1 = $&value
  let value = edges2[index]*1e-9
  alterparam edge2 = $&value
  let value = edges3[index]*1e-9
  alterparam edge3 = $&value
  let value = enables[index]
  alterparam cal_from = $&value
  let value = (edges3[index] + waits[index])*1e-9
  set read_at = "$&value"
  let value = value + 0.1e-9
  set stop = "$&value"
  set step_max = 0.2n
  if edges3[index] > 100
    set step_max = 1n
  end
  reset
  tran 20p $stop 0 $step_max
  meas tran late find v(xcmp.hn) at=$read_at
  let {$keep}.vtap = late
  setplot $keep
  let code = last[index]
  let deviation = vtap - nodes[code]
  let errors_mid[index] = deviation*1e3
  if abs(deviation) > half_step
    let mid_misses = mid_misses + 1
  end
  if abs(deviation) > abs(mid_err)
    let mid_err = deviation
  end
  let index = index + 1
end
let index = 0
foreach name decode_mid_sweep_61_62_mv decode_mid_sweep_95_96_mv decode_mid_sweep_119_120_mv decode_mid_sweep_125_126_mv decode_mid_sweep_128_129_mv decode_mid_sweep_135_136_mv decode_mid_sweep_159_160_mv decode_mid_sweep_183_184_mv decode_mid_sweep_192_193_mv decode_mid_pad_31_223_192_mv decode_mid_pad_64_128_mv decode_mid_pad_126_190_128_mv decode_mid_pad_128_64_mv decode_mid_pad_190_126_64_mv decode_mid_pad_223_31_0_mv decode_mid_hold_62_254_126_64_mv decode_mid_hold_190_126_190_128_mv decode_mid_enable_63_mv
  let value = errors_mid[index]
  echo "$name = $&value"
  let index = index + 1
end
let value = mid_err*1e3
let limit = half_step*1e3
echo "decode_mid_err_max_mv = $&value"
echo "decode_mid_limit_mv = $&limit"
echo "decode_mid_misses = $&mid_misses"
alterparam cal_from = 1

* DISABLED, FROM A FRESH OPERATING POINT AS IN THE LANE
alterparam cal_from = 0
alterparam cal = 0
reset
op
let {$keep}.off_na[0] = -i(vladder)*1e9
setplot $keep
echo "ladder_current_off_na = $&off_na"
.endc
.end
