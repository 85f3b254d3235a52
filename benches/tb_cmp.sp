tx_swap and tx_cmp offset and decision time against the ladder
.include header.spice
.include cells.spice

* The search resolves 0.1 mV at up to 0.95 V, below the default relative tolerance,
* which otherwise decides the latch. Gear, because the trapezoidal rule stopped on
* "timestep too small" at the tap in one mismatch sample while the cell was being sized.
.options reltol=1e-4 method=gear

.param period=64n high=3.2n r_tap=20k level=0.25 swapped=0 step=2m overdrive=0 base=0
.param change=9.6n update=200p

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* LADDER SIDE: THE TAP'S THEVENIN EQUIVALENT
* r_tap is the largest output resistance that tb_ladder prints (slow corner);
* ctap is the ladder's route to the swap.
Vtap tapsrc 0 {level*vdd}
Rtap tapsrc tap {r_tap}
Ctap tap 0 10f

* PAD SIDE: 25 OHM SOURCE AND 200 FF PAD, MOVED BY THE SEARCH OR THE OVERDRIVE
* The search integrates the decision into delta, a bang-bang loop that moves 2 mV
* a strobe for the first 12 strobes and 0.1 mV after them. Both the search step and
* the overdrive toggle land in the window one ck312 cycle after the read edge, where
* the logic changes its code, swap and cal_sel (54.4 ns before the next strobe). The
* logic reads cmp_out one edge after the strobe falls, 6.4 ns after it rises.
Vmid mid 0 {vdd/2}
Vwindow window 0 PULSE(0 1 {period + change} 20p 20p {update - 20p} {period})
Bsearch delta 0 I=(v(out) - v(mid))/v(mid)*{(1 - 2*swapped)*step*1e-12/update}*v(window)*(0.05 + 0.95*u({12.5*period} - time))
Csearch delta 0 1p
Rsearch delta 0 1e12
Bpad padsrc 0 V={level*vdd + base} + {overdrive}*v(toggle) + v(delta)
Vtoggle toggle 0 PULSE(-1 1 {period + change} 20p 20p {period - 20p} {2*period})
Rpad padsrc pad 25
Cpad pad 0 200f

* SWAP AND COMPARATOR, STROBE FROM THE LOGIC THROUGH 1 KOHM WITH 50 PS EDGES
Vswap swapsrc 0 {vdd*swapped}
Rswap swapsrc swap 1k
Xswap pad tap swap inp inn vdd vss tx_swap
Vclk clksrc 0 PULSE(0 {vdd} {period} 50p 50p {high - 50p} {period})
Rclk clksrc clk 1k
Xcmp inp inn clk out vdd vss tx_cmp
Cload out 0 5f

.control
set num_threads=1
setplot new
set keep = $curplot
let flip = 0
let decision = 0
let offsets = vector(6)*0
let times = vector(3)*0
let held = 0
let fractions = vector(3)*0
let period = 64e-9
let stop = 40*period
let short = 6*period
let index = 0
foreach level 0.25 0.5 0.75

  * OFFSET, STRAIGHT AND SWAPPED: MEAN OVER THE LAST 12 STROBES OF THE PAD SOURCE
  * MINUS THE TAP SOURCE, SO THE LADDER'S OWN SETTLING ERROR COUNTS
  foreach swapped 0 1
    alterparam level = $level
    alterparam swapped = $swapped
    alterparam period = $&period
    alterparam overdrive = 0
    alterparam base = 0
    reset
    tran 5p $&stop 0 200p
    let sum = 0
    let n = 28
    while n < 40
      let t = n*{$keep}.period - 0.1e-9
      meas tran vp find v(padsrc) at=$&t
      meas tran vt find v(tapsrc) at=$&t
      let sum = sum + vp - vt
      let n = n + 1
    end
    let {$keep}.flip[0] = sum/12*1e3
    setplot $keep
    let offsets[index] = flip
    let index = index + 1
  end
end


* DECISION TIME AT 1 MV OVERDRIVE ABOUT THE STRAIGHT FLIP POINT, BOTH EDGES
let index = 0
foreach level 0.25 0.5 0.75
  alterparam level = $level
  let flip = offsets[2*index]*1e-3
  alterparam base = $&flip
  alterparam swapped = 0
  alterparam step = 0
  alterparam overdrive = 1m
  alterparam period = $&period
  reset
  tran 2p $&short 0 20p
  let half = v(vdd)[0]/2
  let t3 = 3*{$keep}.period - 0.5e-9
  let t4 = 4*{$keep}.period - 0.5e-9
  let t5 = 5*{$keep}.period - 0.5e-9
  meas tran rise_time trig v(clk) val=$&half td=$&t3 rise=1 targ v(out) val=$&half td=$&t3 cross=1
  meas tran fall_time trig v(clk) val=$&half td=$&t4 rise=1 targ v(out) val=$&half td=$&t4 cross=1
  meas tran late_time trig v(clk) val=$&half td=$&t5 rise=1 targ v(out) val=$&half td=$&t5 cross=1
  let slowest = rise_time
  if fall_time > slowest
    let slowest = fall_time
  end
  if late_time > slowest
    let slowest = late_time
  end
  let {$keep}.decision[0] = slowest*1e12

  * HELD DIFFERENCE AT THE STROBE, AS A SHARE OF THE 2 MV TOGGLE, SMALLER EDGE
  let s3 = 3*{$keep}.period
  let s4 = 4*{$keep}.period
  let s5 = 5*{$keep}.period
  meas tran p3 find v(xcmp.hp) at=$&s3
  meas tran n3 find v(xcmp.hn) at=$&s3
  meas tran p4 find v(xcmp.hp) at=$&s4
  meas tran n4 find v(xcmp.hn) at=$&s4
  meas tran p5 find v(xcmp.hp) at=$&s5
  meas tran n5 find v(xcmp.hn) at=$&s5
  let rising = (p4 - n4 - p3 + n3)/2e-3
  let falling = (p4 - n4 - p5 + n5)/2e-3
  let {$keep}.held[0] = rising
  if falling < rising
    let {$keep}.held[0] = falling
  end
  setplot $keep
  let times[index] = decision
  let fractions[index] = held
  let index = index + 1
end

setplot $keep
let straight = offsets[0]
let swapped = offsets[1]
let mean = (straight + swapped)/2
let decision = times[0]
echo "offset_cm25_straight_mv = $&straight"
echo "offset_cm25_swapped_mv = $&swapped"
echo "offset_cm25_mean_mv = $&mean"
echo "decision_cm25_ps = $&decision"
let share = fractions[0]
echo "held_cm25_fraction = $&share"
let straight = offsets[2]
let swapped = offsets[3]
let mean = (straight + swapped)/2
let decision = times[1]
echo "offset_cm50_straight_mv = $&straight"
echo "offset_cm50_swapped_mv = $&swapped"
echo "offset_cm50_mean_mv = $&mean"
echo "decision_cm50_ps = $&decision"
let share = fractions[1]
echo "held_cm50_fraction = $&share"
let straight = offsets[4]
let swapped = offsets[5]
let mean = (straight + swapped)/2
let decision = times[2]
echo "offset_cm75_straight_mv = $&straight"
echo "offset_cm75_swapped_mv = $&swapped"
echo "offset_cm75_mean_mv = $&mean"
echo "decision_cm75_ps = $&decision"
let share = fractions[2]
echo "held_cm75_fraction = $&share"
let worst = times[0]
if times[1] > worst
  let worst = times[1]
end
if times[2] > worst
  let worst = times[2]
end
echo "decision_max_ps = $&worst"
let share = vecmin(fractions)
echo "held_min_fraction = $&share"
.endc
.end
