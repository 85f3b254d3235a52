* tx_ser84 bit order, latency and capture margins
.include header.spice
.include cells.spice
.include $ROOT/spice/tx_ser84.sp
.include $ROOT/spice/tx_mux41.sp
.include $ROOT/spice/tx_top.sp
.include $ROOT/benches/clock_tree.sp

* The latches' held nodes float at the operating point, and slow and cold their
* leakage is too small for the solver to place them. rshunt ties every node to
* ground through 1 Tohm, as the lane does.
.options rshunt=1e12

.param launch=1000

vsupply vdd 0 {vdd}
vload vddload 0 {vdd}

* CLOCKS
* The serialiser sits at tap B0. Clocks and loads have a supply of their own.
xclocks ck312 ck0 ck90 ck180 ck270 vddload 0 bench_clocks tstart=0.5n

* DATA
* Words A5 01 FE 3C 80 7F 5A 96 10 E7 4B C3, d0 the least significant bit.
* Word w changes launch after ck312 edge w-1 and is captured on edge w.
vdata0 source0 0 pwl(0 {1*vdd}
+ 0.50n {1*vdd} 0.54n {1*vdd} 3.70n {1*vdd} 3.74n {0*vdd} 6.90n {0*vdd} 6.94n {0*vdd}
+ 10.10n {0*vdd} 10.14n {0*vdd} 13.30n {0*vdd} 13.34n {1*vdd} 16.50n {1*vdd} 16.54n {0*vdd}
+ 19.70n {0*vdd} 19.74n {0*vdd} 22.90n {0*vdd} 22.94n {0*vdd} 26.10n {0*vdd} 26.14n {1*vdd}
+ 29.30n {1*vdd} 29.34n {1*vdd} 32.50n {1*vdd} 32.54n {1*vdd}) td={launch*1e-12}
rdata0 source0 d0 100
vdata1 source1 0 pwl(0 {0*vdd}
+ 0.50n {0*vdd} 0.54n {0*vdd} 3.70n {0*vdd} 3.74n {1*vdd} 6.90n {1*vdd} 6.94n {0*vdd}
+ 10.10n {0*vdd} 10.14n {0*vdd} 13.30n {0*vdd} 13.34n {1*vdd} 16.50n {1*vdd} 16.54n {1*vdd}
+ 19.70n {1*vdd} 19.74n {1*vdd} 22.90n {1*vdd} 22.94n {0*vdd} 26.10n {0*vdd} 26.14n {1*vdd}
+ 29.30n {1*vdd} 29.34n {1*vdd} 32.50n {1*vdd} 32.54n {1*vdd}) td={launch*1e-12}
rdata1 source1 d1 100
vdata2 source2 0 pwl(0 {1*vdd}
+ 0.50n {1*vdd} 0.54n {0*vdd} 3.70n {0*vdd} 3.74n {1*vdd} 6.90n {1*vdd} 6.94n {1*vdd}
+ 10.10n {1*vdd} 10.14n {0*vdd} 13.30n {0*vdd} 13.34n {1*vdd} 16.50n {1*vdd} 16.54n {0*vdd}
+ 19.70n {0*vdd} 19.74n {1*vdd} 22.90n {1*vdd} 22.94n {0*vdd} 26.10n {0*vdd} 26.14n {1*vdd}
+ 29.30n {1*vdd} 29.34n {0*vdd} 32.50n {0*vdd} 32.54n {0*vdd}) td={launch*1e-12}
rdata2 source2 d2 100
vdata3 source3 0 pwl(0 {0*vdd}
+ 0.50n {0*vdd} 0.54n {0*vdd} 3.70n {0*vdd} 3.74n {1*vdd} 6.90n {1*vdd} 6.94n {1*vdd}
+ 10.10n {1*vdd} 10.14n {0*vdd} 13.30n {0*vdd} 13.34n {1*vdd} 16.50n {1*vdd} 16.54n {1*vdd}
+ 19.70n {1*vdd} 19.74n {0*vdd} 22.90n {0*vdd} 22.94n {0*vdd} 26.10n {0*vdd} 26.14n {0*vdd}
+ 29.30n {0*vdd} 29.34n {1*vdd} 32.50n {1*vdd} 32.54n {0*vdd}) td={launch*1e-12}
rdata3 source3 d3 100
vdata4 source4 0 pwl(0 {0*vdd}
+ 0.50n {0*vdd} 0.54n {0*vdd} 3.70n {0*vdd} 3.74n {1*vdd} 6.90n {1*vdd} 6.94n {1*vdd}
+ 10.10n {1*vdd} 10.14n {0*vdd} 13.30n {0*vdd} 13.34n {1*vdd} 16.50n {1*vdd} 16.54n {1*vdd}
+ 19.70n {1*vdd} 19.74n {1*vdd} 22.90n {1*vdd} 22.94n {1*vdd} 26.10n {1*vdd} 26.14n {0*vdd}
+ 29.30n {0*vdd} 29.34n {0*vdd} 32.50n {0*vdd} 32.54n {0*vdd}) td={launch*1e-12}
rdata4 source4 d4 100
vdata5 source5 0 pwl(0 {1*vdd}
+ 0.50n {1*vdd} 0.54n {0*vdd} 3.70n {0*vdd} 3.74n {1*vdd} 6.90n {1*vdd} 6.94n {1*vdd}
+ 10.10n {1*vdd} 10.14n {0*vdd} 13.30n {0*vdd} 13.34n {1*vdd} 16.50n {1*vdd} 16.54n {0*vdd}
+ 19.70n {0*vdd} 19.74n {0*vdd} 22.90n {0*vdd} 22.94n {0*vdd} 26.10n {0*vdd} 26.14n {1*vdd}
+ 29.30n {1*vdd} 29.34n {0*vdd} 32.50n {0*vdd} 32.54n {0*vdd}) td={launch*1e-12}
rdata5 source5 d5 100
vdata6 source6 0 pwl(0 {0*vdd}
+ 0.50n {0*vdd} 0.54n {0*vdd} 3.70n {0*vdd} 3.74n {1*vdd} 6.90n {1*vdd} 6.94n {0*vdd}
+ 10.10n {0*vdd} 10.14n {0*vdd} 13.30n {0*vdd} 13.34n {1*vdd} 16.50n {1*vdd} 16.54n {1*vdd}
+ 19.70n {1*vdd} 19.74n {0*vdd} 22.90n {0*vdd} 22.94n {0*vdd} 26.10n {0*vdd} 26.14n {1*vdd}
+ 29.30n {1*vdd} 29.34n {1*vdd} 32.50n {1*vdd} 32.54n {1*vdd}) td={launch*1e-12}
rdata6 source6 d6 100
vdata7 source7 0 pwl(0 {1*vdd}
+ 0.50n {1*vdd} 0.54n {0*vdd} 3.70n {0*vdd} 3.74n {1*vdd} 6.90n {1*vdd} 6.94n {0*vdd}
+ 10.10n {0*vdd} 10.14n {1*vdd} 13.30n {1*vdd} 13.34n {0*vdd} 16.50n {0*vdd} 16.54n {0*vdd}
+ 19.70n {0*vdd} 19.74n {1*vdd} 22.90n {1*vdd} 22.94n {0*vdd} 26.10n {0*vdd} 26.14n {1*vdd}
+ 29.30n {1*vdd} 29.34n {0*vdd} 32.50n {0*vdd} 32.54n {1*vdd}) td={launch*1e-12}
rdata7 source7 d7 100

xserialiser d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck0 ck90 ck180 ck270
+ q0 q1 q2 q3 qb0 qb1 qb2 qb3 vdd 0 tx_ser84

* LOADS
xloads q0 q1 q2 q3 qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 vddload 0 ser84_data_load

.control
set num_threads=1
set fast = 0
set slow = 0
compose expect values 1 0 1 0 0 1 0 1 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 0 0 1 1 1 1 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 1 0 1 1 0 1 0 0 1 1 0 1 0 0 1 0 0 0 0 1 0 0 0 1 1 1 0 0 1 1 1 1 1 0 1 0 0 1 0 1 1 0 0 0 0 1 1

* LAUNCH AT 1 NS, AND AT 0.6 NS AT FAST AND 1.6 NS AT SLOW
* The window's edges are searched by benches/ser84_window.py, which replaces both lines
* to run one launch of its own.
set launches = ( 1000 600 1600 )
set fixed = 1
foreach run $launches
if $fixed & ((($run = 600) & ($fast = 0)) | (($run = 1600) & ($slow = 0)))
  echo skipping the $run ps launch at this corner
else
alterparam launch=$run
reset
tran 1p 41.1n 0 10p
let mid = 0.5*v(vdd)[0]
if mid gt 0.62
  set fast = 1
end
if mid lt 0.58
  set slow = 1
end
meas tran capture when v(ck312)=$&mid rise=1
meas tran supply_current avg i(vsupply) from=$&capture to=40.9n
let supply_power = -supply_current*2*mid
echo "supply_power_{$run}ps = $&supply_power"
linearize v(vdd) v(xclocks.ck312) v(xclocks.xtree.c312_t1) v(ck312) v(ck0) v(ck90) v(ck180) v(ck270) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xserialiser.mux0) v(xserialiser.mux1) v(xserialiser.mux2) v(xserialiser.mux3) v(q0) v(q1) v(q2) v(q3) v(qb0) v(qb1) v(qb2) v(qb3) v(xserialiser.xfirst0.x) v(xserialiser.xfirst3.x) v(xserialiser.xfirst4.x) v(xserialiser.xfirst7.x) v(xserialiser.xword4.x) v(xserialiser.xword7.x)
let mid = 0.5*v(vdd)[0]
meas tran capture when v(ck312)=$&mid rise=1
let n = length(time)
let tt = time[1,n-1]

* LAUNCH FROM THE CK312 PIN
* Each d edge is timed from the pin edge before the one that captures its word, as
* the logic's output delays are. The tap at the trunk's feed (T1) rises first.
meas tran pin when v(xclocks.ck312)=$&mid rise=1
meas tran feed when v(xclocks.xtree.c312_t1)=$&mid rise=1
let tap_delay = capture - pin
let feed_skew = capture - feed
let launch_min = 1
let launch_max = -1
let above = v(xclocks.ck312) gt mid
let rising = (above[1,n-1] - above[0,n-2]) gt 0
foreach node d0 d1 d2 d3 d4 d5 d6 d7
  let high = v($node) gt mid
  let change = abs(high[1,n-1] - high[0,n-2])
  let word = 1
  while word lt 12
    let nominal = pin + (word - 1)*3.2e-9
    let clock = vecmax(tt*rising*(tt gt nominal - 0.1e-9)*(tt lt nominal + 0.1e-9))
    let source = clock + $run*1e-12
    let at = vecmax(tt*change*(tt gt source - 0.1e-9)*(tt lt source + 0.1e-9))
    if at gt 0
      let launch = at - clock
      let launch_min = launch_min*(launch_min le launch) + launch*(launch lt launch_min)
      let launch_max = launch_max*(launch_max ge launch) + launch*(launch gt launch_max)
    end
    let word = word + 1
  end
end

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

* 8:4 CAPTURE
* Lanes 0 and 2 are captured as ck270 rises, lanes 1 and 3 as ck180 rises.
let select_setup = 1
let select_hold = 1
foreach lane 0 1 2 3
  if ($lane = 0) | ($lane = 2)
    let above = v(ck270) gt mid
    let offset = 1.2e-9
  else
    let above = v(ck180) gt mid
    let offset = 0.8e-9
  end
  let rising = (above[1,n-1] - above[0,n-2]) gt 0
  let high = v(xserialiser.mux$lane) gt mid
  let change = abs(high[1,n-1] - high[0,n-2])
  let edge = 1
  while edge lt 24
    let nominal = capture + offset + edge*1.6e-9
    let clock = vecmax(tt*rising*(tt gt nominal - 0.1e-9)*(tt lt nominal + 0.1e-9))
    let before = clock - vecmax(tt*change*(tt lt clock))
    let after = vecmin(tt*change*(tt gt clock) + (1 - change*(tt gt clock))) - clock
    let select_setup = select_setup*(select_setup le before) + before*(before lt select_setup)
    let select_hold = select_hold*(select_hold le after) + after*(after lt select_hold)
    let edge = edge + 1
  end
end

* OUTPUTS AGAINST THE PULSE WINDOWS
* Lane k leaves as phase k-1 rises. Its window opens 2 UI later and the window
* before it closed 1 UI earlier.
let q_skew = 0
let clock_to_q = 0
let clock_to_q_min = 1
foreach lane 0 1 2 3
  if $lane = 0
    let above = v(ck270) gt mid
  end
  if $lane = 1
    let above = v(ck0) gt mid
  end
  if $lane = 2
    let above = v(ck90) gt mid
  end
  if $lane = 3
    let above = v(ck180) gt mid
  end
  let rising = (above[1,n-1] - above[0,n-2]) gt 0
  let high = v(q$lane) gt mid
  let change = abs(high[1,n-1] - high[0,n-2])
  let high = v(qb$lane) gt mid
  let changeb = abs(high[1,n-1] - high[0,n-2])
  let edge = 2
  while edge lt 24
    let nominal = capture + ($lane + 3)*0.4e-9 + edge*1.6e-9
    let clock = vecmax(tt*rising*(tt gt nominal - 0.1e-9)*(tt lt nominal + 0.1e-9))
    let after = (tt gt clock)*(tt lt clock + 0.4e-9)
    let tq = vecmax(tt*change*after)
    let tqb = vecmax(tt*changeb*after)
    if tq gt 0
      let skew = abs(tq - tqb)
      let late = tq - clock + (tqb - tq)*(tqb gt tq)
      let early = tq - clock - (tq - tqb)*(tqb lt tq)
      let q_skew = q_skew*(q_skew ge skew) + skew*(skew gt q_skew)
      let clock_to_q = clock_to_q*(clock_to_q ge late) + late*(late gt clock_to_q)
      let clock_to_q_min = clock_to_q_min*(clock_to_q_min le early) + early*(early lt clock_to_q_min)
    end
    let edge = edge + 1
  end
end
let window_setup = 0.8e-9 - clock_to_q
let window_hold = 0.4e-9 + clock_to_q_min

* DYNAMIC NODES JUST BEFORE THEY REOPEN
* Distance of each held node from its rail, 20 ps before its latch opens again.
let droop = 0
let above = v(ck312) gt mid
let falling = (above[0,n-2] - above[1,n-1]) gt 0
let rising = (above[1,n-1] - above[0,n-2]) gt 0
foreach node xserialiser.xfirst0.x xserialiser.xfirst3.x xserialiser.xfirst4.x xserialiser.xfirst7.x
  let edge = 1
  while edge lt 12
    let nominal = capture - 1.6e-9 + edge*3.2e-9
    let clock = vecmax(tt*falling*(tt gt nominal - 0.1e-9)*(tt lt nominal + 0.1e-9))
    let at = floor(clock/1e-12 + 0.5) - 20
    let level = v($node)[at]
    let off = level*(level lt mid) + (2*mid - level)*(level ge mid)
    let droop = droop*(droop ge off) + off*(off gt droop)
    let edge = edge + 1
  end
end
foreach node xserialiser.xword4.x xserialiser.xword7.x
  let edge = 1
  while edge lt 12
    let nominal = capture + edge*3.2e-9
    let clock = vecmax(tt*rising*(tt gt nominal - 0.1e-9)*(tt lt nominal + 0.1e-9))
    let at = floor(clock/1e-12 + 0.5) - 20
    let level = v($node)[at]
    let off = level*(level lt mid) + (2*mid - level)*(level ge mid)
    let droop = droop*(droop ge off) + off*(off gt droop)
    let edge = edge + 1
  end
end

let input_margin = input_setup*(input_setup le input_hold) + input_hold*(input_hold lt input_setup)
let select_margin = select_setup*(select_setup le select_hold) + select_hold*(select_hold lt select_setup)
let window_margin = window_setup*(window_setup le window_hold) + window_hold*(window_hold lt window_setup)
let margin = input_margin*(input_margin le select_margin) + select_margin*(select_margin lt input_margin)
let margin = margin*(margin le window_margin) + window_margin*(window_margin lt margin)
echo "checked_bits_{$run}ps = $&checked"
echo "wrong_bits_{$run}ps = $&wrong"
echo "input_setup_{$run}ps = $&input_setup"
echo "input_hold_{$run}ps = $&input_hold"
echo "select_setup_{$run}ps = $&select_setup"
echo "select_hold_{$run}ps = $&select_hold"
echo "window_setup_{$run}ps = $&window_setup"
echo "window_hold_{$run}ps = $&window_hold"
echo "q_skew_{$run}ps = $&q_skew"
echo "clock_to_q_{$run}ps = $&clock_to_q"
echo "hold_droop_{$run}ps = $&droop"
echo "capture_margin_{$run}ps = $&margin"
echo "tap_delay_{$run}ps = $&tap_delay"
echo "feed_skew_{$run}ps = $&feed_skew"
echo "launch_min_{$run}ps = $&launch_min"
echo "launch_max_{$run}ps = $&launch_max"
end
end
.endc
.end
