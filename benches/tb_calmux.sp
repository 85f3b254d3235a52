tx_calmux on-resistance, settling, off-leakage and pad load into tx_swap and tx_cmp
.include header.spice
.include cells.spice

.param s0a=0 s1a=0 s0b=0 s1b=0 lzq=0.5 lrpu=0.5 lpadp=0.5 lpadn=0.5 iprobe=0 target=0.6
.param change=73.6n dzq=0 dpadp=0

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* INPUTS
* zq and rpu behind 98.4 ohm (196.9 ohm in parallel with a leg at its calibrated
* code), the pads behind the driver half (25 ohm) with their 200 fF.
* dzq and dpadp set a code step: the source sits that far off its level until the change.
Vzq zqsrc 0 PWL(0 {lzq*vdd + dzq} {change} {lzq*vdd + dzq} {change + 50p} {lzq*vdd})
Rzq zqsrc zq 98.4
Xczq zq vss cparasitic C=20f
Vrpu rpusrc 0 {lrpu*vdd}
Rrpu rpusrc rpu 98.4
Xcrpu rpu vss cparasitic C=5f
Vpadp padpsrc 0 PWL(0 {lpadp*vdd + dpadp} {change} {lpadp*vdd + dpadp} {change + 50p} {lpadp*vdd})
Rpadp padpsrc padp 25
Xcpadp padp vss cparasitic C=200f
Vpadn padnsrc 0 {lpadn*vdd}
Rpadn padnsrc padn 25
Xcpadn padn vss cparasitic C=200f

* SELECT FROM THE LOGIC THROUGH 1 KOHM, CHANGED ONE CK312 EDGE AFTER THE READ
Vsel0 sel0src 0 PWL(0 {s0a*vdd} {change} {s0a*vdd} {change + 50p} {s0b*vdd})
Rsel0 sel0src cal_sel0 1k
Vsel1 sel1src 0 PWL(0 {s1a*vdd} {change} {s1a*vdd} {change + 50p} {s1b*vdd})
Rsel1 sel1src cal_sel1 1k

* MUX, ITS ROUTE TO THE SWAP, SWAP AND COMPARATOR
* The tap sits behind the ladder's largest Thevenin resistance; the strobe is
* the logic's, high for one ck312 cycle every 64 ns. The logic reads cmp_out one
* ck312 edge after the strobe falls and changes cal_sel and the codes one edge
* later, 9.6 ns after the strobe rises.
Xmux zq rpu padp padn cal_sel0 cal_sel1 node vdd vss tx_calmux
Xcroute node vss cparasitic C=10f
Iprobe node 0 {iprobe}
Vtap tapsrc 0 {vdd/2}
Rtap tapsrc tap 18.9k
Xctap tap vss cparasitic C=10f
Vswap swap 0 0
Xswap node tap swap inp inn vdd vss tx_swap
Vclk clksrc 0 PULSE(0 {vdd} 64n 50p 50p 3.15n 64n)
Rclk clksrc clk 1k
Xcmp inp inn clk out vdd vss tx_cmp
Xcout out vss cparasitic C=5f

* MONITORS: DISTANCE FROM THE SELECTED SOURCE AT THE MUX AND AT THE SAMPLER
Vtarget tgt 0 {target}
Bnode enode 0 V=abs(v(node) - v(tgt))
Bheld eheld 0 V=abs(v(xcmp.hp) - v(tgt))
Bpad epad 0 V=abs(v(padp) - v(padpsrc))
Bdiff ediff 0 V=abs(v(xcmp.hp) - v(xcmp.hn) - v(tgt) + v(tapsrc))

* PAD LOAD: A SECOND MUX WITH ITS PADS ON AC SOURCES, cal_sel = 0 AS IN MISSION MODE
Vcp cpadp 0 DC {vdd/2} AC 1
Vcn cpadn 0 DC {vdd/2} AC 0
Vcz czq 0 {vdd}
Xload czq czq cpadp cpadn vss vss cnode vdd vss tx_calmux

.control
set num_threads=1
setplot new
set keep = $curplot
let supply = 0
let ron = vector(12)*0
let leak = vector(12)*0
let settle = vector(4)*0
let settle_held = vector(4)*0
let residue = vector(4)*0
let one = 0
let two = 0
let three = 0
let four = 0
let kick_pad = 0
let step_residue = vector(4)*0
let step_single = vector(4)*0
op
let {$keep}.supply = v(vdd)
setplot $keep
let tap = supply/1008
let tenth = tap/10
let index = 0

* ON-RESISTANCE: ALL INPUTS AT ONE LEVEL, 1 UA DRAWN FROM THE MUX OUTPUT
* zq rpu padp padn are cal_sel 0 1 2 3.
foreach input zq rpu padp padn
  let sel0 = index - 2*floor(index/2)
  let sel1 = floor(index/2)
  alterparam s0a = $&sel0
  alterparam s1a = $&sel1
  alterparam s0b = $&sel0
  alterparam s1b = $&sel1
  let row = 0
  foreach pct 25 50 75
    let level = $pct/100
    alterparam lzq = $&level
    alterparam lrpu = $&level
    alterparam lpadp = $&level
    alterparam lpadn = $&level
    alterparam iprobe = 0
    reset
    op
    let {$keep}.one = v($input) - v(node)
    alterparam iprobe = 1u
    reset
    op
    let {$keep}.two = v($input) - v(node)
    setplot $keep
    let ron[3*index + row] = (two - one)/1e-6
    let row = row + 1
  end
  let index = index + 1
end

* OFF-LEAKAGE: THE OTHER THREE INPUTS AT VSS, THEN AT VDD, AGAINST ALL AT THE LEVEL
* The error is the change of the output, as a fraction of a tap (vdd/1008).
alterparam iprobe = 0
let index = 0
foreach input zq rpu padp padn
  let sel0 = index - 2*floor(index/2)
  let sel1 = floor(index/2)
  alterparam s0a = $&sel0
  alterparam s1a = $&sel1
  alterparam s0b = $&sel0
  alterparam s1b = $&sel1
  let row = 0
  foreach pct 25 50 75
    let level = $pct/100
    alterparam lzq = $&level
    alterparam lrpu = $&level
    alterparam lpadp = $&level
    alterparam lpadn = $&level
    reset
    op
    let {$keep}.one = v(node)
    setplot $keep
    let worst = 0
    foreach rail 0 1
      alterparam lzq = $rail
      alterparam lrpu = $rail
      alterparam lpadp = $rail
      alterparam lpadn = $rail
      alterparam l$input = $&level
      reset
      op
      let {$keep}.two = v(node)
      setplot $keep
      if abs(two - one) > worst
        let worst = abs(two - one)
      end
    end
    let leak[3*index + row] = worst
    let row = row + 1
  end
  let index = index + 1
end

* PAD LOAD AT 1 GHZ, PADP THEN PADN
alterparam lzq = 0.5
alterparam lrpu = 0.5
alterparam lpadp = 0.5
alterparam lpadn = 0.5
reset
ac lin 1 1g 1g
let {$keep}.one = abs(imag(i(vcp)))/(2*pi*1e9)
alter vcp ac = 0
alter vcn ac = 1
ac lin 1 1g 1g
let {$keep}.two = abs(imag(i(vcn)))/(2*pi*1e9)
setplot $keep
let pad_p_ff = one*1e15
let pad_n_ff = two*1e15

* SETTLING: A STROBE AT 64 NS, A NEW cal_sel AT 73.6 NS, RUN TO 1 NS BEFORE THE NEXT STROBE
* From padp (3vdd/4) to zq, zq to rpu, zq to padp, padp to padn, half vdd each.
let start_sel = vector(4)
let start_sel[0] = 2
let start_sel[1] = 0
let start_sel[2] = 0
let start_sel[3] = 2
let levels = vector(4)
let levels[0] = 0.25
let levels[1] = 0.75
let levels[2] = 0.75
let levels[3] = 0.25
alterparam lzq = 0.25
alterparam lrpu = 0.75
alterparam lpadp = 0.75
alterparam lpadn = 0.25
let index = 0
foreach input zq rpu padp padn
  let first = start_sel[index]
  let sel0 = first - 2*floor(first/2)
  let sel1 = floor(first/2)
  alterparam s0a = $&sel0
  alterparam s1a = $&sel1
  let sel0 = index - 2*floor(index/2)
  let sel1 = floor(index/2)
  alterparam s0b = $&sel0
  alterparam s1b = $&sel1
  let target = levels[index]*supply
  alterparam target = $&target
  set threshold = "$&tenth"
  reset
  tran 5p 127n 0 10p
  meas tran cross_node when v(enode)=$threshold cross=LAST td=73.6n
  meas tran cross_held when v(eheld)=$threshold cross=LAST td=73.6n
  meas tran end_node find v(enode) at=126.9n
  meas tran kick max v(epad) from=64n to=73.6n
  let {$keep}.one = cross_node - 73.6e-9
  let {$keep}.two = cross_held - 73.6e-9
  let {$keep}.three = end_node
  let {$keep}.four = kick
  setplot $keep
  if index = 0
    let kick_pad = four
  end
  let settle[index] = one
  let settle_held[index] = two
  let residue[index] = three
  let index = index + 1
end

* ONE CODE STEP ONTO VDD/2: 4 MV UP AND DOWN AT ZQ AND AT PADP, NO cal_sel CHANGE
* At slow and cold both devices of every switch are near threshold here, so these
* cases, not the half-vdd changes above, set the switch and sampler sizes. The
* strobe pulls both hold nodes down together (about 170 mV at slow and cold) and
* they recover over the whole period, which the comparator rejects, so the error
* judged is the held difference against the sources' difference. The single-ended
* error at the sampler is printed beside it.
alterparam lzq = 0.5
alterparam lrpu = 0.5
alterparam lpadp = 0.5
alterparam lpadn = 0.5
let half = supply/2
alterparam target = $&half
let index = 0
foreach case 0 1 2 3
  let sel1 = floor(index/2)
  let offset = 4e-3*(2*(index - 2*floor(index/2)) - 1)
  alterparam s0a = 0
  alterparam s1a = $&sel1
  alterparam s0b = 0
  alterparam s1b = $&sel1
  alterparam dzq = 0
  alterparam dpadp = 0
  if index < 2
    alterparam dzq = $&offset
  else
    alterparam dpadp = $&offset
  end
  reset
  tran 5p 127n 0 10p
  meas tran end_diff find v(ediff) at=126.9n
  meas tran end_held find v(eheld) at=126.9n
  let {$keep}.one = end_diff
  let {$keep}.two = end_held
  setplot $keep
  let step_residue[index] = one
  let step_single[index] = two
  let index = index + 1
end
alterparam dzq = 0
alterparam dpadp = 0

* FIGURES
setplot $keep
let index = 0
foreach input zq rpu padp padn
  let r25 = ron[3*index]
  let r50 = ron[3*index + 1]
  let r75 = ron[3*index + 2]
  echo "ron_{$input}_25_ohm = $&r25"
  echo "ron_{$input}_50_ohm = $&r50"
  echo "ron_{$input}_75_ohm = $&r75"
  let index = index + 1
end
let worst = vecmax(ron)
echo "ron_max_ohm = $&worst"
let index = 0
foreach input zq rpu padp padn
  let time_node = settle[index]*1e9
  let time_held = settle_held[index]*1e9
  let left = residue[index]*1e6
  echo "settle_{$input}_ns = $&time_node"
  echo "settle_{$input}_sampler_ns = $&time_held"
  echo "residue_{$input}_uv = $&left"
  let index = index + 1
end
let worst = vecmax(settle)*1e9
echo "settle_max_ns = $&worst"
let worst = vecmax(settle_held)*1e9
echo "settle_sampler_max_ns = $&worst"
let index = 0
foreach case zq_up zq_down padp_up padp_down
  let left = step_residue[index]*1e6
  let single = step_single[index]*1e6
  echo "step_{$case}_residue_uv = $&left"
  echo "step_{$case}_single_uv = $&single"
  let index = index + 1
end
let worst = vecmax(step_residue)*1e6
echo "step_residue_max_uv = $&worst"
let worst = vecmax(step_single)*1e6
echo "step_single_max_uv = $&worst"
let limit = tenth*1e6
echo "step_residue_limit_uv = $&limit"
let worst = vecmax(leak)*1e6
let taps = vecmax(leak)/tap
echo "leak_error_max_uv = $&worst"
echo "leak_error_max_taps = $&taps"
echo "pad_cap_padp_ff = $&pad_p_ff"
echo "pad_cap_padn_ff = $&pad_n_ff"
let kick = kick_pad*1e6
echo "kick_pad_uv = $&kick"
.endc
.end
