tx_ladder tap error, settling and current
.include header.spice
.include cells.spice

* A mux node between two open switches floats at the operating point, and hot
* the solver finds the matrix singular there. rshunt ties every node to ground
* through 1 Tohm, as in the blocks bench.
.options rshunt=1e12

.param code_from=31 code_to=223 cal=1

* SUPPLIES, THE LADDER ON ITS OWN
Vdd vdd 0 {vdd}
Vladder vdd_ladder vdd 0
Vss vss 0 0

* TAP SELECT FROM THE LOGIC, 1 KOHM AND 50 PS EDGES
.func bit(code, n) {floor(code/2**n) - 2*floor(code/2**(n+1))}
Vsel0 sel0s 0 dc {vdd*bit(code_from,0)} PWL(0 {vdd*bit(code_from,0)} 1n {vdd*bit(code_from,0)} 1.05n {vdd*bit(code_to,0)})
Vsel1 sel1s 0 dc {vdd*bit(code_from,1)} PWL(0 {vdd*bit(code_from,1)} 1n {vdd*bit(code_from,1)} 1.05n {vdd*bit(code_to,1)})
Vsel2 sel2s 0 dc {vdd*bit(code_from,2)} PWL(0 {vdd*bit(code_from,2)} 1n {vdd*bit(code_from,2)} 1.05n {vdd*bit(code_to,2)})
Vsel3 sel3s 0 dc {vdd*bit(code_from,3)} PWL(0 {vdd*bit(code_from,3)} 1n {vdd*bit(code_from,3)} 1.05n {vdd*bit(code_to,3)})
Vsel4 sel4s 0 dc {vdd*bit(code_from,4)} PWL(0 {vdd*bit(code_from,4)} 1n {vdd*bit(code_from,4)} 1.05n {vdd*bit(code_to,4)})
Vsel5 sel5s 0 dc {vdd*bit(code_from,5)} PWL(0 {vdd*bit(code_from,5)} 1n {vdd*bit(code_from,5)} 1.05n {vdd*bit(code_to,5)})
Vsel6 sel6s 0 dc {vdd*bit(code_from,6)} PWL(0 {vdd*bit(code_from,6)} 1n {vdd*bit(code_from,6)} 1.05n {vdd*bit(code_to,6)})
Vsel7 sel7s 0 dc {vdd*bit(code_from,7)} PWL(0 {vdd*bit(code_from,7)} 1n {vdd*bit(code_from,7)} 1.05n {vdd*bit(code_to,7)})
Vcal cals 0 dc {vdd*cal}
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
* a second ladder, unloaded as in the blocks bench's decode check, for the mid-rail steps
Xalone sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 cal_en alone vdd vss tx_ladder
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
alterparam code_from = 31
alterparam code_to = 223
reset
tran 2p 60n 0 20p
let final = v(tap)[length(v(tap)) - 1]
let band = final - v(vdd)[0]/1008
meas tran t_settle when v(tap)=$&band cross=last
let {$keep}.settles[0] = (t_settle - 1.025e-9)*1e9
setplot $keep
let settle = settles[0]
echo "settle_0_to_3_ns = $&settle"
alterparam code_from = 223
alterparam code_to = 31
reset
tran 2p 60n 0 20p
let final = v(tap)[length(v(tap)) - 1]
let band = final + v(vdd)[0]/1008
meas tran t_settle when v(tap)=$&band cross=last
let {$keep}.settles[1] = (t_settle - 1.025e-9)*1e9
setplot $keep
let settle = settles[1]
echo "settle_3_to_0_ns = $&settle"
alterparam code_from = 31
alterparam code_to = 39
reset
tran 2p 60n 0 20p
let final = v(tap)[length(v(tap)) - 1]
let band = final - v(vdd)[0]/1008
meas tran t_settle when v(tap)=$&band cross=last
let {$keep}.settles[2] = (t_settle - 1.025e-9)*1e9
setplot $keep
let settle = settles[2]
echo "settle_one_lsb_ns = $&settle"
alterparam code_from = 31
alterparam code_to = 63
reset
tran 2p 60n 0 20p
let final = v(tap)[length(v(tap)) - 1]
let band = final - v(vdd)[0]/1008
meas tran t_settle when v(tap)=$&band cross=last
let {$keep}.settles[3] = (t_settle - 1.025e-9)*1e9
setplot $keep
let settle = settles[3]
echo "settle_0_to_mid_ns = $&settle"
alterparam code_from = 223
alterparam code_to = 255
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

* DECODE AT MID-RAIL: THE TAP AGAINST ITS STRING NODE 62.72 NS AFTER THE EDGE
* This is 0.98 of the logic's 64 ns strobe period, as the blocks bench reads it, and
* the tap must be within half a step (vdd/2016). Levels 1 and 2 end near vdd/2, where
* a single-device switch is weakest at ss and -40 C; 63 and 191 take the direct gate.
* Steps across the levels are judged on the unloaded ladder, as in the blocks bench.
* One-step moves are judged on the loaded ladder, because the sweep reaches the flip
* point in single steps and the comparator's input has to settle with it.
setplot $keep
let pairs = vector(18)
let pairs[0] = 73
let pairs[1] = 146
let pairs[2] = 31
let pairs[3] = 128
let pairs[4] = 223
let pairs[5] = 126
let pairs[6] = 0
let pairs[7] = 63
let pairs[8] = 223
let pairs[9] = 191
let pairs[10] = 145
let pairs[11] = 146
let pairs[12] = 129
let pairs[13] = 128
let pairs[14] = 125
let pairs[15] = 126
let pairs[16] = 62
let pairs[17] = 63
let errors_mid = vector(9)*0
let mid_err = 0
let half_step = supply/2016
let index = 0
while index < 9
  let from = pairs[2*index]
  let to = pairs[2*index + 1]
  alterparam code_from = $&from
  alterparam code_to = $&to
  reset
  tran 20p 63.8n 0 200p
  meas tran late_alone find v(alone) at=63.72n
  meas tran late_loaded find v(tap) at=63.72n
  let {$keep}.vtap = late_alone
  if index > 4
    let {$keep}.vtap = late_loaded
  end
  setplot $keep
  let deviation = vtap - nodes[to]
  let errors_mid[index] = deviation*1e3
  if abs(deviation) > abs(mid_err)
    let mid_err = deviation
  end
  let index = index + 1
end
let value = errors_mid[0]
echo "decode_mid_73_146_mv = $&value"
let value = errors_mid[1]
echo "decode_mid_31_128_mv = $&value"
let value = errors_mid[2]
echo "decode_mid_223_126_mv = $&value"
let value = errors_mid[3]
echo "decode_mid_0_63_mv = $&value"
let value = errors_mid[4]
echo "decode_mid_223_191_mv = $&value"
let value = errors_mid[5]
echo "decode_mid_145_146_loaded_mv = $&value"
let value = errors_mid[6]
echo "decode_mid_129_128_loaded_mv = $&value"
let value = errors_mid[7]
echo "decode_mid_125_126_loaded_mv = $&value"
let value = errors_mid[8]
echo "decode_mid_62_63_loaded_mv = $&value"
let value = mid_err*1e3
let limit = half_step*1e3
echo "decode_mid_err_max_mv = $&value"
echo "decode_mid_limit_mv = $&limit"

* DISABLED, FROM A FRESH OPERATING POINT AS IN THE LANE
alterparam cal = 0
reset
op
let {$keep}.off_na[0] = -i(vladder)*1e9
setplot $keep
echo "ladder_current_off_na = $&off_na"
.endc
.end
