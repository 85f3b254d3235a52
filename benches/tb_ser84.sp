* tx_ser84 bit order, latency and capture margins
.include header.spice
.include cells.spice
.include $ROOT/spice/tx_ser84.sp

.param launch=1n

vsupply vdd 0 {vdd}

* CLOCKS
vck0 source_ck0 0 pulse(0 {vdd} 0.5n 40p 40p 0.76n 1.6n)
vck90 source_ck90 0 pulse(0 {vdd} 0.9n 40p 40p 0.76n 1.6n)
vck180 source_ck180 0 pulse({vdd} 0 0.5n 40p 40p 0.76n 1.6n)
vck270 source_ck270 0 pulse({vdd} 0 0.9n 40p 40p 0.76n 1.6n)
vck312 source_ck312 0 pulse(0 {vdd} 0.5n 40p 40p 1.56n 3.2n)
rck0 source_ck0 ck0 50
rck90 source_ck90 ck90 50
rck180 source_ck180 ck180 50
rck270 source_ck270 ck270 50
rck312 source_ck312 ck312 50

* DATA
* Words A5 01 FE 3C 80 7F 5A 96 10 E7 4B C3, d0 the least significant bit.
* Word w changes launch after ck312 edge w-1 and is captured on edge w.
vdata0 source0 0 pwl(0 {1*vdd}
+ 0.50n {1*vdd} 0.54n {1*vdd} 3.70n {1*vdd} 3.74n {0*vdd} 6.90n {0*vdd} 6.94n {0*vdd}
+ 10.10n {0*vdd} 10.14n {0*vdd} 13.30n {0*vdd} 13.34n {1*vdd} 16.50n {1*vdd} 16.54n {0*vdd}
+ 19.70n {0*vdd} 19.74n {0*vdd} 22.90n {0*vdd} 22.94n {0*vdd} 26.10n {0*vdd} 26.14n {1*vdd}
+ 29.30n {1*vdd} 29.34n {1*vdd} 32.50n {1*vdd} 32.54n {1*vdd}) td={launch}
rdata0 source0 d0 100
vdata1 source1 0 pwl(0 {0*vdd}
+ 0.50n {0*vdd} 0.54n {0*vdd} 3.70n {0*vdd} 3.74n {1*vdd} 6.90n {1*vdd} 6.94n {0*vdd}
+ 10.10n {0*vdd} 10.14n {0*vdd} 13.30n {0*vdd} 13.34n {1*vdd} 16.50n {1*vdd} 16.54n {1*vdd}
+ 19.70n {1*vdd} 19.74n {1*vdd} 22.90n {1*vdd} 22.94n {0*vdd} 26.10n {0*vdd} 26.14n {1*vdd}
+ 29.30n {1*vdd} 29.34n {1*vdd} 32.50n {1*vdd} 32.54n {1*vdd}) td={launch}
rdata1 source1 d1 100
vdata2 source2 0 pwl(0 {1*vdd}
+ 0.50n {1*vdd} 0.54n {0*vdd} 3.70n {0*vdd} 3.74n {1*vdd} 6.90n {1*vdd} 6.94n {1*vdd}
+ 10.10n {1*vdd} 10.14n {0*vdd} 13.30n {0*vdd} 13.34n {1*vdd} 16.50n {1*vdd} 16.54n {0*vdd}
+ 19.70n {0*vdd} 19.74n {1*vdd} 22.90n {1*vdd} 22.94n {0*vdd} 26.10n {0*vdd} 26.14n {1*vdd}
+ 29.30n {1*vdd} 29.34n {0*vdd} 32.50n {0*vdd} 32.54n {0*vdd}) td={launch}
rdata2 source2 d2 100
vdata3 source3 0 pwl(0 {0*vdd}
+ 0.50n {0*vdd} 0.54n {0*vdd} 3.70n {0*vdd} 3.74n {1*vdd} 6.90n {1*vdd} 6.94n {1*vdd}
+ 10.10n {1*vdd} 10.14n {0*vdd} 13.30n {0*vdd} 13.34n {1*vdd} 16.50n {1*vdd} 16.54n {1*vdd}
+ 19.70n {1*vdd} 19.74n {0*vdd} 22.90n {0*vdd} 22.94n {0*vdd} 26.10n {0*vdd} 26.14n {0*vdd}
+ 29.30n {0*vdd} 29.34n {1*vdd} 32.50n {1*vdd} 32.54n {0*vdd}) td={launch}
rdata3 source3 d3 100
vdata4 source4 0 pwl(0 {0*vdd}
+ 0.50n {0*vdd} 0.54n {0*vdd} 3.70n {0*vdd} 3.74n {1*vdd} 6.90n {1*vdd} 6.94n {1*vdd}
+ 10.10n {1*vdd} 10.14n {0*vdd} 13.30n {0*vdd} 13.34n {1*vdd} 16.50n {1*vdd} 16.54n {1*vdd}
+ 19.70n {1*vdd} 19.74n {1*vdd} 22.90n {1*vdd} 22.94n {1*vdd} 26.10n {1*vdd} 26.14n {0*vdd}
+ 29.30n {0*vdd} 29.34n {0*vdd} 32.50n {0*vdd} 32.54n {0*vdd}) td={launch}
rdata4 source4 d4 100
vdata5 source5 0 pwl(0 {1*vdd}
+ 0.50n {1*vdd} 0.54n {0*vdd} 3.70n {0*vdd} 3.74n {1*vdd} 6.90n {1*vdd} 6.94n {1*vdd}
+ 10.10n {1*vdd} 10.14n {0*vdd} 13.30n {0*vdd} 13.34n {1*vdd} 16.50n {1*vdd} 16.54n {0*vdd}
+ 19.70n {0*vdd} 19.74n {0*vdd} 22.90n {0*vdd} 22.94n {0*vdd} 26.10n {0*vdd} 26.14n {1*vdd}
+ 29.30n {1*vdd} 29.34n {0*vdd} 32.50n {0*vdd} 32.54n {0*vdd}) td={launch}
rdata5 source5 d5 100
vdata6 source6 0 pwl(0 {0*vdd}
+ 0.50n {0*vdd} 0.54n {0*vdd} 3.70n {0*vdd} 3.74n {1*vdd} 6.90n {1*vdd} 6.94n {0*vdd}
+ 10.10n {0*vdd} 10.14n {0*vdd} 13.30n {0*vdd} 13.34n {1*vdd} 16.50n {1*vdd} 16.54n {1*vdd}
+ 19.70n {1*vdd} 19.74n {0*vdd} 22.90n {0*vdd} 22.94n {0*vdd} 26.10n {0*vdd} 26.14n {1*vdd}
+ 29.30n {1*vdd} 29.34n {1*vdd} 32.50n {1*vdd} 32.54n {1*vdd}) td={launch}
rdata6 source6 d6 100
vdata7 source7 0 pwl(0 {1*vdd}
+ 0.50n {1*vdd} 0.54n {0*vdd} 3.70n {0*vdd} 3.74n {1*vdd} 6.90n {1*vdd} 6.94n {0*vdd}
+ 10.10n {0*vdd} 10.14n {1*vdd} 13.30n {1*vdd} 13.34n {0*vdd} 16.50n {0*vdd} 16.54n {0*vdd}
+ 19.70n {0*vdd} 19.74n {1*vdd} 22.90n {1*vdd} 22.94n {0*vdd} 26.10n {0*vdd} 26.14n {1*vdd}
+ 29.30n {1*vdd} 29.34n {0*vdd} 32.50n {0*vdd} 32.54n {1*vdd}) td={launch}
rdata7 source7 d7 100

xserialiser d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck0 ck90 ck180 ck270
+ q0 q1 q2 q3 qb0 qb1 qb2 qb3 vdd 0 tx_ser84

* LOADS
* Each output drives one pulse generator data input and its wire.
cgateq0 q0 0 4f
XCwireq0 q0 0 cparasitic C=5f
cgateq1 q1 0 4f
XCwireq1 q1 0 cparasitic C=5f
cgateq2 q2 0 4f
XCwireq2 q2 0 cparasitic C=5f
cgateq3 q3 0 4f
XCwireq3 q3 0 cparasitic C=5f
cgateqb0 qb0 0 4f
XCwireqb0 qb0 0 cparasitic C=5f
cgateqb1 qb1 0 4f
XCwireqb1 qb1 0 cparasitic C=5f
cgateqb2 qb2 0 4f
XCwireqb2 qb2 0 cparasitic C=5f
cgateqb3 qb3 0 4f
XCwireqb3 qb3 0 cparasitic C=5f

.control
set num_threads=1
* ck312 and ck0 cross mid-rail together here, capturing word 0
let capture = 0.52e-9
compose expect values 1 0 1 0 0 1 0 1 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 0 0 1 1 1 1 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 1 0 1 1 0 1 0 0 1 1 0 1 0 0 1 0 0 0 0 1 0 0 0 1 1 1 0 0 1 1 1 1 1 0 1 0 0 1 0 1 1 0 0 0 0 1 1

tran 1p 41.1n 0 10p
meas tran supply_current avg i(vsupply) from=capture to=40.9n
let supply_power = -supply_current*vecmax(v(ck0))
print supply_power
linearize v(ck312) v(ck0) v(ck90) v(ck180) v(ck270) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xserialiser.mux0) v(xserialiser.mux1) v(xserialiser.mux2) v(xserialiser.mux3) v(xserialiser.lane0) v(xserialiser.lane1) v(xserialiser.lane2) v(xserialiser.lane3) v(xserialiser.delay2) v(xserialiser.delay3) v(q0) v(q1) v(q2) v(q3) v(qb0) v(qb1) v(qb2) v(qb3)
let mid = 0.5*vecmax(v(ck0))
let n = length(time)
let tt = time[1,n-1]

* BITS AT THE MIDDLE OF EACH WINDOW
let wrong = 0
let checked = 0
foreach lane 0 1 2 3
  let word = 0
  while word lt 12
    foreach half 0 4
      let bit = $lane + $half
      let at = floor((capture + word*3.2e-9 + (5.5 + bit)*0.4e-9)/1e-12 + 0.5)
      let got = v(q$lane)[at] gt mid
      let gotb = v(qb$lane)[at] gt mid
      let want = expect[word*8 + bit]
      let wrong = wrong + (got ne want) + (gotb eq want)
      let checked = checked + 1
    end
    let word = word + 1
  end
end
let wrong_bits_1000ps = wrong
let checked_bits_1000ps = checked

* INPUT CAPTURE ON CK312
let input_setup = 1
let input_hold = 1
let above = v(ck312) gt mid
let rising = (above[1,n-1] - above[0,n-2]) gt 0
foreach node d0 d1 d2 d3 d4 d5 d6 d7
  let high = v($node) gt mid
  let change = abs(high[1,n-1] - high[0,n-2])
  let edge = 1
  while edge lt 12
    let nominal = capture + edge*3.2e-9
    let clock = vecmax(tt*rising*(tt gt nominal - 0.1e-9)*(tt lt nominal + 0.1e-9))
    let before = clock - vecmax(tt*change*(tt lt clock))
    let after = vecmin(tt*change*(tt gt clock) + (1 - change*(tt gt clock))) - clock
    let input_setup = input_setup*(input_setup le before) + before*(before lt input_setup)
    let input_hold = input_hold*(input_hold le after) + after*(after lt input_hold)
    let edge = edge + 1
  end
end
let input_setup_1000ps = input_setup
let input_hold_1000ps = input_hold
print checked_bits_1000ps wrong_bits_1000ps input_setup_1000ps input_hold_1000ps

* 8:4 CAPTURE ON CK180
let capture_setup = 1
let capture_hold = 1
let above = v(ck180) gt mid
let rising = (above[1,n-1] - above[0,n-2]) gt 0
foreach node xserialiser.mux0 xserialiser.mux1 xserialiser.mux2 xserialiser.mux3
  let high = v($node) gt mid
  let change = abs(high[1,n-1] - high[0,n-2])
  let edge = 1
  while edge lt 25
    let nominal = capture + 0.8e-9 + edge*1.6e-9
    let clock = vecmax(tt*rising*(tt gt nominal - 0.1e-9)*(tt lt nominal + 0.1e-9))
    let before = clock - vecmax(tt*change*(tt lt clock))
    let after = vecmin(tt*change*(tt gt clock) + (1 - change*(tt gt clock))) - clock
    let capture_setup = capture_setup*(capture_setup le before) + before*(before lt capture_setup)
    let capture_hold = capture_hold*(capture_hold le after) + after*(after lt capture_hold)
    let edge = edge + 1
  end
end

* LANE RETIMING
let retime_setup = 1
let retime_hold = 1
let above = v(ck0) gt mid
let rising = (above[1,n-1] - above[0,n-2]) gt 0
foreach node xserialiser.lane0 xserialiser.lane2 xserialiser.lane3
  let high = v($node) gt mid
  let change = abs(high[1,n-1] - high[0,n-2])
  let edge = 2
  while edge lt 25
    let nominal = capture + edge*1.6e-9
    let clock = vecmax(tt*rising*(tt gt nominal - 0.1e-9)*(tt lt nominal + 0.1e-9))
    let before = clock - vecmax(tt*change*(tt lt clock))
    let after = vecmin(tt*change*(tt gt clock) + (1 - change*(tt gt clock))) - clock
    let retime_setup = retime_setup*(retime_setup le before) + before*(before lt retime_setup)
    let retime_hold = retime_hold*(retime_hold le after) + after*(after lt retime_hold)
    let edge = edge + 1
  end
end
let above = v(ck90) gt mid
let rising = (above[1,n-1] - above[0,n-2]) gt 0
foreach node xserialiser.lane1
  let high = v($node) gt mid
  let change = abs(high[1,n-1] - high[0,n-2])
  let edge = 2
  while edge lt 25
    let nominal = capture + 0.4e-9 + edge*1.6e-9
    let clock = vecmax(tt*rising*(tt gt nominal - 0.1e-9)*(tt lt nominal + 0.1e-9))
    let before = clock - vecmax(tt*change*(tt lt clock))
    let after = vecmin(tt*change*(tt gt clock) + (1 - change*(tt gt clock))) - clock
    let retime_setup = retime_setup*(retime_setup le before) + before*(before lt retime_setup)
    let retime_hold = retime_hold*(retime_hold le after) + after*(after lt retime_hold)
    let edge = edge + 1
  end
end
let above = v(ck180) gt mid
let rising = (above[1,n-1] - above[0,n-2]) gt 0
foreach node xserialiser.delay2
  let high = v($node) gt mid
  let change = abs(high[1,n-1] - high[0,n-2])
  let edge = 2
  while edge lt 25
    let nominal = capture + 0.8e-9 + edge*1.6e-9
    let clock = vecmax(tt*rising*(tt gt nominal - 0.1e-9)*(tt lt nominal + 0.1e-9))
    let before = clock - vecmax(tt*change*(tt lt clock))
    let after = vecmin(tt*change*(tt gt clock) + (1 - change*(tt gt clock))) - clock
    let retime_setup = retime_setup*(retime_setup le before) + before*(before lt retime_setup)
    let retime_hold = retime_hold*(retime_hold le after) + after*(after lt retime_hold)
    let edge = edge + 1
  end
end
let above = v(ck270) gt mid
let rising = (above[1,n-1] - above[0,n-2]) gt 0
foreach node xserialiser.delay3
  let high = v($node) gt mid
  let change = abs(high[1,n-1] - high[0,n-2])
  let edge = 2
  while edge lt 25
    let nominal = capture + 1.2e-9 + edge*1.6e-9
    let clock = vecmax(tt*rising*(tt gt nominal - 0.1e-9)*(tt lt nominal + 0.1e-9))
    let before = clock - vecmax(tt*change*(tt lt clock))
    let after = vecmin(tt*change*(tt gt clock) + (1 - change*(tt gt clock))) - clock
    let retime_setup = retime_setup*(retime_setup le before) + before*(before lt retime_setup)
    let retime_hold = retime_hold*(retime_hold le after) + after*(after lt retime_hold)
    let edge = edge + 1
  end
end

* OUTPUT TIMING AGAINST THE LANE CLOCKS
let q_skew = 0
let clock_to_q = 0
let above = v(ck0) gt mid
let rising = (above[1,n-1] - above[0,n-2]) gt 0
let high = v(q0) gt mid
let change = abs(high[1,n-1] - high[0,n-2])
let high = v(qb0) gt mid
let changeb = abs(high[1,n-1] - high[0,n-2])
let edge = 2
while edge lt 25
  let nominal = capture + edge*1.6e-9
  let clock = vecmax(tt*rising*(tt gt nominal - 0.1e-9)*(tt lt nominal + 0.1e-9))
  let after = (tt gt clock)*(tt lt clock + 0.4e-9)
  let tq = vecmax(tt*change*after)
  let tqb = vecmax(tt*changeb*after)
  if tq gt 0
    let skew = abs(tq - tqb)
    let delay = tq - clock + (tqb - tq)*(tqb gt tq)
    let q_skew = q_skew*(q_skew ge skew) + skew*(skew gt q_skew)
    let clock_to_q = clock_to_q*(clock_to_q ge delay) + delay*(delay gt clock_to_q)
  end
  let edge = edge + 1
end

let above = v(ck90) gt mid
let rising = (above[1,n-1] - above[0,n-2]) gt 0
let high = v(q1) gt mid
let change = abs(high[1,n-1] - high[0,n-2])
let high = v(qb1) gt mid
let changeb = abs(high[1,n-1] - high[0,n-2])
let edge = 2
while edge lt 25
  let nominal = capture + 0.4e-9 + edge*1.6e-9
  let clock = vecmax(tt*rising*(tt gt nominal - 0.1e-9)*(tt lt nominal + 0.1e-9))
  let after = (tt gt clock)*(tt lt clock + 0.4e-9)
  let tq = vecmax(tt*change*after)
  let tqb = vecmax(tt*changeb*after)
  if tq gt 0
    let skew = abs(tq - tqb)
    let delay = tq - clock + (tqb - tq)*(tqb gt tq)
    let q_skew = q_skew*(q_skew ge skew) + skew*(skew gt q_skew)
    let clock_to_q = clock_to_q*(clock_to_q ge delay) + delay*(delay gt clock_to_q)
  end
  let edge = edge + 1
end

let above = v(ck180) gt mid
let rising = (above[1,n-1] - above[0,n-2]) gt 0
let high = v(q2) gt mid
let change = abs(high[1,n-1] - high[0,n-2])
let high = v(qb2) gt mid
let changeb = abs(high[1,n-1] - high[0,n-2])
let edge = 2
while edge lt 25
  let nominal = capture + 0.8e-9 + edge*1.6e-9
  let clock = vecmax(tt*rising*(tt gt nominal - 0.1e-9)*(tt lt nominal + 0.1e-9))
  let after = (tt gt clock)*(tt lt clock + 0.4e-9)
  let tq = vecmax(tt*change*after)
  let tqb = vecmax(tt*changeb*after)
  if tq gt 0
    let skew = abs(tq - tqb)
    let delay = tq - clock + (tqb - tq)*(tqb gt tq)
    let q_skew = q_skew*(q_skew ge skew) + skew*(skew gt q_skew)
    let clock_to_q = clock_to_q*(clock_to_q ge delay) + delay*(delay gt clock_to_q)
  end
  let edge = edge + 1
end

let above = v(ck270) gt mid
let rising = (above[1,n-1] - above[0,n-2]) gt 0
let high = v(q3) gt mid
let change = abs(high[1,n-1] - high[0,n-2])
let high = v(qb3) gt mid
let changeb = abs(high[1,n-1] - high[0,n-2])
let edge = 2
while edge lt 25
  let nominal = capture + 1.2e-9 + edge*1.6e-9
  let clock = vecmax(tt*rising*(tt gt nominal - 0.1e-9)*(tt lt nominal + 0.1e-9))
  let after = (tt gt clock)*(tt lt clock + 0.4e-9)
  let tq = vecmax(tt*change*after)
  let tqb = vecmax(tt*changeb*after)
  if tq gt 0
    let skew = abs(tq - tqb)
    let delay = tq - clock + (tqb - tq)*(tqb gt tq)
    let q_skew = q_skew*(q_skew ge skew) + skew*(skew gt q_skew)
    let clock_to_q = clock_to_q*(clock_to_q ge delay) + delay*(delay gt clock_to_q)
  end
  let edge = edge + 1
end
let window_margin = 0.4e-9 - clock_to_q
print capture_setup capture_hold retime_setup retime_hold q_skew clock_to_q window_margin

* LAUNCH LIMITS, EARLY AT FAST AND LATE AT SLOW
if mid gt 0.62
alterparam launch=0.6n
reset
tran 1p 41.1n 0 10p
linearize v(ck312) v(ck0) v(ck90) v(ck180) v(ck270) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xserialiser.mux0) v(xserialiser.mux1) v(xserialiser.mux2) v(xserialiser.mux3) v(xserialiser.lane0) v(xserialiser.lane1) v(xserialiser.lane2) v(xserialiser.lane3) v(xserialiser.delay2) v(xserialiser.delay3) v(q0) v(q1) v(q2) v(q3) v(qb0) v(qb1) v(qb2) v(qb3)
let mid = 0.5*vecmax(v(ck0))
let n = length(time)
let tt = time[1,n-1]

* BITS AT THE MIDDLE OF EACH WINDOW
let wrong = 0
let checked = 0
foreach lane 0 1 2 3
  let word = 0
  while word lt 12
    foreach half 0 4
      let bit = $lane + $half
      let at = floor((capture + word*3.2e-9 + (5.5 + bit)*0.4e-9)/1e-12 + 0.5)
      let got = v(q$lane)[at] gt mid
      let gotb = v(qb$lane)[at] gt mid
      let want = expect[word*8 + bit]
      let wrong = wrong + (got ne want) + (gotb eq want)
      let checked = checked + 1
    end
    let word = word + 1
  end
end
let wrong_bits_600ps = wrong
let checked_bits_600ps = checked

* INPUT CAPTURE ON CK312
let input_setup = 1
let input_hold = 1
let above = v(ck312) gt mid
let rising = (above[1,n-1] - above[0,n-2]) gt 0
foreach node d0 d1 d2 d3 d4 d5 d6 d7
  let high = v($node) gt mid
  let change = abs(high[1,n-1] - high[0,n-2])
  let edge = 1
  while edge lt 12
    let nominal = capture + edge*3.2e-9
    let clock = vecmax(tt*rising*(tt gt nominal - 0.1e-9)*(tt lt nominal + 0.1e-9))
    let before = clock - vecmax(tt*change*(tt lt clock))
    let after = vecmin(tt*change*(tt gt clock) + (1 - change*(tt gt clock))) - clock
    let input_setup = input_setup*(input_setup le before) + before*(before lt input_setup)
    let input_hold = input_hold*(input_hold le after) + after*(after lt input_hold)
    let edge = edge + 1
  end
end
let input_setup_600ps = input_setup
let input_hold_600ps = input_hold
print checked_bits_600ps wrong_bits_600ps input_setup_600ps input_hold_600ps
end
if mid lt 0.58
alterparam launch=1.6n
reset
tran 1p 41.1n 0 10p
linearize v(ck312) v(ck0) v(ck90) v(ck180) v(ck270) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xserialiser.mux0) v(xserialiser.mux1) v(xserialiser.mux2) v(xserialiser.mux3) v(xserialiser.lane0) v(xserialiser.lane1) v(xserialiser.lane2) v(xserialiser.lane3) v(xserialiser.delay2) v(xserialiser.delay3) v(q0) v(q1) v(q2) v(q3) v(qb0) v(qb1) v(qb2) v(qb3)
let mid = 0.5*vecmax(v(ck0))
let n = length(time)
let tt = time[1,n-1]

* BITS AT THE MIDDLE OF EACH WINDOW
let wrong = 0
let checked = 0
foreach lane 0 1 2 3
  let word = 0
  while word lt 12
    foreach half 0 4
      let bit = $lane + $half
      let at = floor((capture + word*3.2e-9 + (5.5 + bit)*0.4e-9)/1e-12 + 0.5)
      let got = v(q$lane)[at] gt mid
      let gotb = v(qb$lane)[at] gt mid
      let want = expect[word*8 + bit]
      let wrong = wrong + (got ne want) + (gotb eq want)
      let checked = checked + 1
    end
    let word = word + 1
  end
end
let wrong_bits_1600ps = wrong
let checked_bits_1600ps = checked

* INPUT CAPTURE ON CK312
let input_setup = 1
let input_hold = 1
let above = v(ck312) gt mid
let rising = (above[1,n-1] - above[0,n-2]) gt 0
foreach node d0 d1 d2 d3 d4 d5 d6 d7
  let high = v($node) gt mid
  let change = abs(high[1,n-1] - high[0,n-2])
  let edge = 1
  while edge lt 12
    let nominal = capture + edge*3.2e-9
    let clock = vecmax(tt*rising*(tt gt nominal - 0.1e-9)*(tt lt nominal + 0.1e-9))
    let before = clock - vecmax(tt*change*(tt lt clock))
    let after = vecmin(tt*change*(tt gt clock) + (1 - change*(tt gt clock))) - clock
    let input_setup = input_setup*(input_setup le before) + before*(before lt input_setup)
    let input_hold = input_hold*(input_hold le after) + after*(after lt input_hold)
    let edge = edge + 1
  end
end
let input_setup_1600ps = input_setup
let input_hold_1600ps = input_hold
print checked_bits_1600ps wrong_bits_1600ps input_setup_1600ps input_hold_1600ps
end
.endc
.end
