tx_leg impedance of one pad against trim code and pad voltage
.include header.spice
.include cells.spice

* ONE PAD: B0, B1, B2, B3 AND THREE T SLICES
.subckt pad_driver in pad zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss
Xw1 in pad zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss tx_leg
Xw2 in pad zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss tx_leg2
Xw4 in pad zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss tx_leg4
Xw8 in pad zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss tx_leg8 m=7
.ends

* SUPPLY AND PAD
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpad pad 0 {vdd/2}

* CODE STAIRCASE, CODE N HELD FROM N TO N+1 NS
Vzpu0 zpu0 0 PULSE(0 {vdd} 1n 10p 10p 0.99n 2n)
Vzpd0 zpd0 0 PULSE(0 {vdd} 1n 10p 10p 0.99n 2n)
Vzpu1 zpu1 0 PULSE(0 {vdd} 2n 10p 10p 1.99n 4n)
Vzpd1 zpd1 0 PULSE(0 {vdd} 2n 10p 10p 1.99n 4n)
Vzpu2 zpu2 0 PULSE(0 {vdd} 4n 10p 10p 3.99n 8n)
Vzpd2 zpd2 0 PULSE(0 {vdd} 4n 10p 10p 3.99n 8n)
Vzpu3 zpu3 0 PULSE(0 {vdd} 8n 10p 10p 7.99n 16n)
Vzpd3 zpd3 0 PULSE(0 {vdd} 8n 10p 10p 7.99n 16n)
Vzpu4 zpu4 0 PULSE(0 {vdd} 16n 10p 10p 15.99n 32n)
Vzpd4 zpd4 0 PULSE(0 {vdd} 16n 10p 10p 15.99n 32n)

* PULL-UP AND PULL-DOWN AT VDD/2
Xup vss up zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss pad_driver
Vup up pad 0
Xdown vdd down zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss pad_driver
Vdown down pad 0

* THE FOUR LINE LEVELS
Vlevel0 level0 0 {vdd/4}
Xup_level0 vss uplevel0 zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss pad_driver
Vup_level0 uplevel0 level0 0
Xdown_level0 vdd downlevel0 zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss pad_driver
Vdown_level0 downlevel0 level0 0
Vlevel1 level1 0 {5*vdd/12}
Xup_level1 vss uplevel1 zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss pad_driver
Vup_level1 uplevel1 level1 0
Xdown_level1 vdd downlevel1 zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss pad_driver
Vdown_level1 downlevel1 level1 0
Vlevel2 level2 0 {7*vdd/12}
Xup_level2 vss uplevel2 zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss pad_driver
Vup_level2 uplevel2 level2 0
Xdown_level2 vdd downlevel2 zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss pad_driver
Vdown_level2 downlevel2 level2 0
Vlevel3 level3 0 {3*vdd/4}
Xup_level3 vss uplevel3 zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss pad_driver
Vup_level3 uplevel3 level3 0
Xdown_level3 vdd downlevel3 zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss pad_driver
Vdown_level3 downlevel3 level3 0

.control
set num_threads=1
tran 10p 32n 0 100p
let supply = v(vdd)[0]
let vp = v(pad)[0]

* CONDUCTANCE PER CODE AT VDD/2, SAMPLED LATE IN EACH STEP
let gup = vector(32)
let gdown = vector(32)
let k = 0
while k < 32
  let t = (k + 0.9)*1n
  meas tran iu find i(vup) at=$&t
  meas tran id find i(vdown) at=$&t
  let gup[k] = iu/(supply - vp)
  let gdown[k] = -id/vp
  let k = k + 1
end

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

* NOMINAL CODE AT VDD/2 AND AT THE FOUR LEVELS
let nominal = 15
let t = (nominal + 0.9)*1n
echo "nominal_code = $&nominal"
let rup_mid = 1/gup[nominal]
let rdown_mid = 1/gdown[nominal]
echo "rup_mid = $&rup_mid"
echo "rdown_mid = $&rdown_mid"
foreach n 0 1 2 3
  meas tran vl find v(level$n) at=$&t
  meas tran iu find i(vup_level$n) at=$&t
  meas tran id find i(vdown_level$n) at=$&t
  let ru = (supply - vl)/iu
  let rd = -vl/id
  echo "pad_level$n = $&vl"
  echo "rup_level$n = $&ru"
  echo "rdown_level$n = $&rd"
end

* POLY SHARE OF EVERY LEG, CODE 31, PAD AT VDD/2
let t = 31.9n
let share_up = 1
let share_down = 1
meas tran vb find v(xup.xw1.base) at=$&t
let share_up = min(share_up, (vb - vp)/(supply - vp))
meas tran vb find v(xdown.xw1.base) at=$&t
let share_down = min(share_down, (vp - vb)/vp)
meas tran vb find v(xup.xw1.trim0) at=$&t
let share_up = min(share_up, (vb - vp)/(supply - vp))
meas tran vb find v(xdown.xw1.trim0) at=$&t
let share_down = min(share_down, (vp - vb)/vp)
meas tran vb find v(xup.xw1.trim1) at=$&t
let share_up = min(share_up, (vb - vp)/(supply - vp))
meas tran vb find v(xdown.xw1.trim1) at=$&t
let share_down = min(share_down, (vp - vb)/vp)
meas tran vb find v(xup.xw1.trim2) at=$&t
let share_up = min(share_up, (vb - vp)/(supply - vp))
meas tran vb find v(xdown.xw1.trim2) at=$&t
let share_down = min(share_down, (vp - vb)/vp)
meas tran vb find v(xup.xw1.trim3) at=$&t
let share_up = min(share_up, (vb - vp)/(supply - vp))
meas tran vb find v(xdown.xw1.trim3) at=$&t
let share_down = min(share_down, (vp - vb)/vp)
meas tran vb find v(xup.xw1.trim4) at=$&t
let share_up = min(share_up, (vb - vp)/(supply - vp))
meas tran vb find v(xdown.xw1.trim4) at=$&t
let share_down = min(share_down, (vp - vb)/vp)
meas tran vb find v(xup.xw8.base) at=$&t
let share_up = min(share_up, (vb - vp)/(supply - vp))
meas tran vb find v(xdown.xw8.base) at=$&t
let share_down = min(share_down, (vp - vb)/vp)
meas tran vb find v(xup.xw8.trim0) at=$&t
let share_up = min(share_up, (vb - vp)/(supply - vp))
meas tran vb find v(xdown.xw8.trim0) at=$&t
let share_down = min(share_down, (vp - vb)/vp)
meas tran vb find v(xup.xw8.trim1) at=$&t
let share_up = min(share_up, (vb - vp)/(supply - vp))
meas tran vb find v(xdown.xw8.trim1) at=$&t
let share_down = min(share_down, (vp - vb)/vp)
meas tran vb find v(xup.xw8.trim2) at=$&t
let share_up = min(share_up, (vb - vp)/(supply - vp))
meas tran vb find v(xdown.xw8.trim2) at=$&t
let share_down = min(share_down, (vp - vb)/vp)
meas tran vb find v(xup.xw8.trim3) at=$&t
let share_up = min(share_up, (vb - vp)/(supply - vp))
meas tran vb find v(xdown.xw8.trim3) at=$&t
let share_down = min(share_down, (vp - vb)/vp)
meas tran vb find v(xup.xw8.trim4) at=$&t
let share_up = min(share_up, (vb - vp)/(supply - vp))
meas tran vb find v(xdown.xw8.trim4) at=$&t
let share_down = min(share_down, (vp - vb)/vp)
echo "poly_share_min_up = $&share_up"
echo "poly_share_min_down = $&share_down"
.endc
.end
