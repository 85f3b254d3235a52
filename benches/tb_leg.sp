tx_leg impedance of one pad against trim code and pad voltage
.include header.spice
.include cells.spice

* ONE PAD: B0, B1, B2, B3 AND THREE T SLICES
.subckt pad_driver ub u0 u1 u2 u3 u4 db d0 d1 d2 d3 d4 pad vdd vss
Xw1 ub u0 u1 u2 u3 u4 db d0 d1 d2 d3 d4 pad vdd vss tx_leg
Xw2 ub u0 u1 u2 u3 u4 db d0 d1 d2 d3 d4 pad vdd vss tx_leg2
Xw4 ub u0 u1 u2 u3 u4 db d0 d1 d2 d3 d4 pad vdd vss tx_leg4
Xw8 ub u0 u1 u2 u3 u4 db d0 d1 d2 d3 d4 pad vdd vss tx_leg8 m=7
.ends

* SUPPLY AND PAD
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpad pad 0 {vdd/2}

* SWITCH GATES AS THE LAST STAGE HOLDS THEM
* Bench drive for static gate levels: the pull-up gate of bit k is low when bit
* k of the pull-up code is set, the pull-down gate high when bit k of the
* pull-down code is set. The codes sit on cu and cd as volts.
Vcu cu 0 0
Vcdx cdx 0 0
Bcd cd 0 V = v(cu) + v(cdx)
Vub ub 0 0
Bu0 u0 0 V = {vdd}*(1 - floor((v(cu) + 0.5)/1) + 2*floor((v(cu) + 0.5)/2))
Bu1 u1 0 V = {vdd}*(1 - floor((v(cu) + 0.5)/2) + 2*floor((v(cu) + 0.5)/4))
Bu2 u2 0 V = {vdd}*(1 - floor((v(cu) + 0.5)/4) + 2*floor((v(cu) + 0.5)/8))
Bu3 u3 0 V = {vdd}*(1 - floor((v(cu) + 0.5)/8) + 2*floor((v(cu) + 0.5)/16))
Bu4 u4 0 V = {vdd}*(1 - floor((v(cu) + 0.5)/16) + 2*floor((v(cu) + 0.5)/32))
Vdb db 0 {vdd}
Bd0 d0 0 V = {vdd}*(floor((v(cd) + 0.5)/1) - 2*floor((v(cd) + 0.5)/2))
Bd1 d1 0 V = {vdd}*(floor((v(cd) + 0.5)/2) - 2*floor((v(cd) + 0.5)/4))
Bd2 d2 0 V = {vdd}*(floor((v(cd) + 0.5)/4) - 2*floor((v(cd) + 0.5)/8))
Bd3 d3 0 V = {vdd}*(floor((v(cd) + 0.5)/8) - 2*floor((v(cd) + 0.5)/16))
Bd4 d4 0 V = {vdd}*(floor((v(cd) + 0.5)/16) - 2*floor((v(cd) + 0.5)/32))

* PULL-UP AND PULL-DOWN AT VDD/2
Xup ub u0 u1 u2 u3 u4 vss vss vss vss vss vss up vdd vss pad_driver
Vup up pad 0
Xdown vdd vdd vdd vdd vdd vdd db d0 d1 d2 d3 d4 down vdd vss pad_driver
Vdown down pad 0

* THE FOUR LINE LEVELS
Vlevel0 level0 0 {vdd/4}
Xup_level0 ub u0 u1 u2 u3 u4 vss vss vss vss vss vss uplevel0 vdd vss pad_driver
Vup_level0 uplevel0 level0 0
Xdown_level0 vdd vdd vdd vdd vdd vdd db d0 d1 d2 d3 d4 downlevel0 vdd vss pad_driver
Vdown_level0 downlevel0 level0 0
Vlevel1 level1 0 {5*vdd/12}
Xup_level1 ub u0 u1 u2 u3 u4 vss vss vss vss vss vss uplevel1 vdd vss pad_driver
Vup_level1 uplevel1 level1 0
Xdown_level1 vdd vdd vdd vdd vdd vdd db d0 d1 d2 d3 d4 downlevel1 vdd vss pad_driver
Vdown_level1 downlevel1 level1 0
Vlevel2 level2 0 {7*vdd/12}
Xup_level2 ub u0 u1 u2 u3 u4 vss vss vss vss vss vss uplevel2 vdd vss pad_driver
Vup_level2 uplevel2 level2 0
Xdown_level2 vdd vdd vdd vdd vdd vdd db d0 d1 d2 d3 d4 downlevel2 vdd vss pad_driver
Vdown_level2 downlevel2 level2 0
Vlevel3 level3 0 {3*vdd/4}
Xup_level3 ub u0 u1 u2 u3 u4 vss vss vss vss vss vss uplevel3 vdd vss pad_driver
Vup_level3 uplevel3 level3 0
Xdown_level3 vdd vdd vdd vdd vdd vdd db d0 d1 d2 d3 d4 downlevel3 vdd vss pad_driver
Vdown_level3 downlevel3 level3 0

.control
set num_threads=1

* CONDUCTANCE PER CODE AT VDD/2, BOTH CODES STEPPED TOGETHER
dc vcu 0 31 1
let supply = v(vdd)[0]
let vp = v(pad)[0]
let gup = i(vup)/(supply - vp)
let gdown = -i(vdown)/vp

* CODES NEAREST 50 OHM AND STEP SIZES
let zpu_cal = 0
let zpd_cal = 0
let eu = 1e9
let ed = 1e9
let stepmax_up = 0
let stepmax_down = 0
let stepmin_up = 100
let stepmin_down = 100
let k = 0
while k < 32
  if abs(gup[k] - 0.02) < eu
    let eu = abs(gup[k] - 0.02)
    let zpu_cal = k
  end
  if abs(gdown[k] - 0.02) < ed
    let ed = abs(gdown[k] - 0.02)
    let zpd_cal = k
  end
  if k > 0
    let su = 100*(gup[k] - gup[k-1])/0.02
    let sd = 100*(gdown[k] - gdown[k-1])/0.02
    let stepmax_up = max(stepmax_up, su)
    let stepmax_down = max(stepmax_down, sd)
    let stepmin_up = min(stepmin_up, su)
    let stepmin_down = min(stepmin_down, sd)
  end
  let k = k + 1
end
echo "zpu_cal = $&zpu_cal"
echo "zpd_cal = $&zpd_cal"

* SPARE CODES AFTER THE COMPARATOR'S OFFSET
* A pass finds its crossing only when both swap orders flip inside the range. The later
* flip is 10.92 mV away: the own offset that tx_zcal's stuck limit passes at slow
* (10.57 mV, the largest of the three corners) and the orders' mean there (0.35 mV).
* It is taken in codes of this corner's smallest step, vdd/4 times the step's share.
let flip_offset = 10.92e-3
let offset_codes = flip_offset/(supply/4*min(stepmin_up, stepmin_down)/100)
let spare = min(min(zpu_cal, zpd_cal), min(31 - zpu_cal, 31 - zpd_cal)) - offset_codes
echo "offset_codes = $&offset_codes"
echo "code_spare_after_offset = $&spare"
echo "trim_step_max_up_pct = $&stepmax_up"
echo "trim_step_max_down_pct = $&stepmax_down"
echo "trim_step_min_up_pct = $&stepmin_up"
echo "trim_step_min_down_pct = $&stepmin_down"
let rup_code0 = 1/gup[0]
let rup_code31 = 1/gup[31]
let rdown_code0 = 1/gdown[0]
let rdown_code31 = 1/gdown[31]
echo "rup_code0 = $&rup_code0"
echo "rup_code31 = $&rup_code31"
echo "rdown_code0 = $&rdown_code0"
echo "rdown_code31 = $&rdown_code31"

* POLY SHARE OF EVERY LEG, CODE 31, PAD AT VDD/2
let share_up = 1
let share_down = 1
let vb = v(xup.xw1.base)[31]
let share_up = min(share_up, (vb - vp)/(supply - vp))
let vb = v(xup.xw1.trim0)[31]
let share_up = min(share_up, (vb - vp)/(supply - vp))
let vb = v(xup.xw1.trim1)[31]
let share_up = min(share_up, (vb - vp)/(supply - vp))
let vb = v(xup.xw1.trim2)[31]
let share_up = min(share_up, (vb - vp)/(supply - vp))
let vb = v(xup.xw1.trim3)[31]
let share_up = min(share_up, (vb - vp)/(supply - vp))
let vb = v(xup.xw1.trim4)[31]
let share_up = min(share_up, (vb - vp)/(supply - vp))
let vb = v(xup.xw8.base)[31]
let share_up = min(share_up, (vb - vp)/(supply - vp))
let vb = v(xup.xw8.trim4)[31]
let share_up = min(share_up, (vb - vp)/(supply - vp))
let vb = v(xdown.xw1.base)[31]
let share_down = min(share_down, (vp - vb)/vp)
let vb = v(xdown.xw1.trim0)[31]
let share_down = min(share_down, (vp - vb)/vp)
let vb = v(xdown.xw1.trim1)[31]
let share_down = min(share_down, (vp - vb)/vp)
let vb = v(xdown.xw1.trim2)[31]
let share_down = min(share_down, (vp - vb)/vp)
let vb = v(xdown.xw1.trim3)[31]
let share_down = min(share_down, (vp - vb)/vp)
let vb = v(xdown.xw1.trim4)[31]
let share_down = min(share_down, (vp - vb)/vp)
let vb = v(xdown.xw8.base)[31]
let share_down = min(share_down, (vp - vb)/vp)
let vb = v(xdown.xw8.trim4)[31]
let share_down = min(share_down, (vp - vb)/vp)
echo "poly_share_min_up = $&share_up"
echo "poly_share_min_down = $&share_down"

* CALIBRATED CODES AT VDD/2 AND AT THE FOUR LEVELS
set code_up = "$&zpu_cal"
set code_step = "$&zpd_cal"
let offset = zpd_cal - zpu_cal
set code_offset = "$&offset"
alter vcu = $code_up
alter vcdx = $code_offset
op
let supply = v(vdd)
let vp = v(pad)
let rup_mid = (supply - vp)/i(vup)
let rdown_mid = -vp/i(vdown)
echo "rup_mid = $&rup_mid"
echo "rdown_mid = $&rdown_mid"
foreach n 0 1 2 3
  let vl = v(level$n)
  let ru = (supply - vl)/i(vup_level$n)
  let rd = -vl/i(vdown_level$n)
  let zd = ru + rd
  echo "pad_level$n = $&vl"
  echo "rup_level$n = $&ru"
  echo "rdown_level$n = $&rd"
end
.endc
.end
