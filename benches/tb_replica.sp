tx_replica against the precision resistor and one T segment's legs
.include header.spice
.include cells.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CODES AS VOLTS ON cu AND cd
* The pull-down code follows the pull-up code while track is 1, and is held at
* fixed while track is 0.
Vcu cu 0 0
Vtrack track 0 1
Vfixed fixed 0 0
Bcd cd 0 V = v(cu)*v(track) + v(fixed)
Bzpu0 zpu0 0 V = {vdd}*(floor((v(cu) + 0.5)/1) - 2*floor((v(cu) + 0.5)/2))
Bzpu1 zpu1 0 V = {vdd}*(floor((v(cu) + 0.5)/2) - 2*floor((v(cu) + 0.5)/4))
Bzpu2 zpu2 0 V = {vdd}*(floor((v(cu) + 0.5)/4) - 2*floor((v(cu) + 0.5)/8))
Bzpu3 zpu3 0 V = {vdd}*(floor((v(cu) + 0.5)/8) - 2*floor((v(cu) + 0.5)/16))
Bzpu4 zpu4 0 V = {vdd}*(floor((v(cu) + 0.5)/16) - 2*floor((v(cu) + 0.5)/32))
Bzpd0 zpd0 0 V = {vdd}*(floor((v(cd) + 0.5)/1) - 2*floor((v(cd) + 0.5)/2))
Bzpd1 zpd1 0 V = {vdd}*(floor((v(cd) + 0.5)/2) - 2*floor((v(cd) + 0.5)/4))
Bzpd2 zpd2 0 V = {vdd}*(floor((v(cd) + 0.5)/4) - 2*floor((v(cd) + 0.5)/8))
Bzpd3 zpd3 0 V = {vdd}*(floor((v(cd) + 0.5)/8) - 2*floor((v(cd) + 0.5)/16))
Bzpd4 zpd4 0 V = {vdd}*(floor((v(cd) + 0.5)/16) - 2*floor((v(cd) + 0.5)/32))
Vcal cal_en 0 {vdd}

* CALIBRATION: PRECISION RESISTOR ON zq, 63/16 OF 50 OHM
Xcal zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 cal_en zq rpu vdd vss tx_replica
Rzq zq vdd 196.9

* CONDUCTANCES: zq AND rpu HELD AT VDD/2
Xheld zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 cal_en zq_held rpu_held vdd vss tx_replica
Vzq_held zq_held 0 {vdd/2}
Vrpu_held rpu_held 0 {vdd/2}

* ONE T SEGMENT'S LEG SET, STATIC DATA, PAD HELD AT VDD/2
Xzinv zpd0 zpd1 zpd2 zpd3 zpd4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n vdd vss tx_zinv
Xpredrv_up vdd drive_up vdd vss tx_predrv_l
Xgates_up drive_up drive_up zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n
+ uub uu0 uu1 uu2 uu3 uu4 udb ud0 ud1 ud2 ud3 ud4 vdd vss tx_gates_l
Xleg_up uub uu0 uu1 uu2 uu3 uu4 udb ud0 ud1 ud2 ud3 ud4 pad_up vdd vss tx_leg8 m=2
Vpad_up pad_up 0 {vdd/2}
Xpredrv_down vss drive_down vdd vss tx_predrv_l
Xgates_down drive_down drive_down zpu0 zpu1 zpu2 zpu3 zpu4 zpd0_n zpd1_n zpd2_n zpd3_n zpd4_n
+ dub du0 du1 du2 du3 du4 ddb dd0 dd1 dd2 dd3 dd4 vdd vss tx_gates_l
Xleg_down dub du0 du1 du2 du3 du4 ddb dd0 dd1 dd2 dd3 dd4 pad_down vdd vss tx_leg8 m=2
Vpad_down pad_down 0 {vdd/2}

* MISSION MODE: cal_en LOW, CODE 31, ON A SUPPLY OF ITS OWN
Vdd_off vdd_off 0 {vdd}
Xoff vdd_off vdd_off vdd_off vdd_off vdd_off vdd_off vdd_off vdd_off vdd_off vdd_off vss zq_off rpu_off vdd_off vss tx_replica
Rzq_off zq_off vdd_off 196.9

.control
set num_threads=1

* REPLICA AGAINST THE SEGMENT'S LEGS, BOTH CODES STEPPED TOGETHER
dc vcu 0 31 1
let supply = v(vdd)[0]
let half = supply/2
let g_down = -i(vzq_held)/half
let g_up = (i(vrpu_held) - i(vzq_held))/half
let g_down_ref = -i(vpad_down)/half
let g_up_ref = i(vpad_up)/half
let error_down = 100*(g_down/g_down_ref - 1)
let error_up = 100*(g_up/g_up_ref - 1)
let worst_down = vecmax(abs(error_down))
let worst_up = vecmax(abs(error_up))
echo "replica_error_down_pct = $&worst_down"
echo "replica_error_up_pct = $&worst_up"
let g16_down = g_down_ref[0]*1e3
let g31_down = g_down_ref[31]*1e3
echo "segment_g_down_code0_ms = $&g16_down"
echo "segment_g_down_code31_ms = $&g31_down"
let off_ua = -i(vdd_off)[31]*1e6
echo "replica_off_current_ua = $&off_ua"

* PULL-DOWN CODE: FIRST CODE THAT BRINGS zq TO VDD/2 OR BELOW
let zq_code = 32
let k = 31
while k >= 0
  if v(zq)[k] <= half
    let zq_code = k
  end
  let k = k - 1
end
echo "zq_code = $&zq_code"
let zq_at_code = v(zq)[zq_code]
echo "zq_volts_at_code = $&zq_at_code"
let zq_nearest = zq_code
if zq_code > 0
  if abs(v(zq)[zq_code - 1] - half) < abs(zq_at_code - half)
    let zq_nearest = zq_code - 1
  end
end
echo "zq_code_nearest = $&zq_nearest"

* PULL-UP CODE AGAINST THE PULL-DOWN LEG THAT CARRIES THE FOUND CODE
set found = "$&zq_code"
alter vtrack = 0
alter vfixed = $found
dc vcu 0 31 1
let half = v(vdd)[0]/2
let rpu_code = 32
let k = 31
while k >= 0
  if v(rpu)[k] >= half
    let rpu_code = k
  end
  let k = k - 1
end
echo "rpu_code = $&rpu_code"
let rpu_at_code = v(rpu)[rpu_code]
echo "rpu_volts_at_code = $&rpu_at_code"
let rpu_nearest = rpu_code
if rpu_code > 0
  if abs(v(rpu)[rpu_code - 1] - half) < abs(rpu_at_code - half)
    let rpu_nearest = rpu_code - 1
  end
end
echo "rpu_code_nearest = $&rpu_nearest"
.endc
.end
