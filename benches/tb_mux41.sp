* tx_mux41 NRZ pattern
.include header.spice
.include cells.spice
.include $ROOT/spice/tx_mux41.sp
.include $ROOT/spice/tx_top.sp
.include $ROOT/benches/clock_tree.sp

* CLOCKS
* The block sits at tap B0 beside the rest of its slice's clock load. Clocks
* and loads have a supply of their own, so the power is the block's.
Vload vddload 0 {vdd}
xclocks ck312 ck0 ck90 ck180 ck270 vddload 0 bench_clocks tstart=180p
xserialiser ck312 ck0 ck90 ck180 ck270 vddload 0 ser84_clock_load
xcomplement vddload vddload vddload vddload ck0 ck90 ck180 ck270 complement vddload 0 tx_mux41
XCcomplement complement 0 cparasitic C=4f

* DATA
* Bit n sits on lane n mod 4 and changes 300 ps after the phase before its own rises
* at the source, as tx_ser84 hands it over, so its window is [(n+1) UI, (n+2) UI)
* after the first ck0 source edge at 200 ps, plus the buffer and trunk delay.
Vq0 q0s 0 PWL(0p 0 1680p 0 1720p {vdd} 3280p {vdd} 3320p 0 4880p 0 4920p {vdd} 8080p {vdd} 8120p 0 11280p 0 11320p {vdd} 12880p {vdd} 12920p 0 14480p 0 14520p {vdd} 17680p {vdd} 17720p 0)
Vq1 q1s 0 PWL(0p 0 3680p 0 3720p {vdd} 6880p {vdd} 6920p 0 13280p 0 13320p {vdd} 14880p {vdd} 14920p 0 16480p 0 16520p {vdd} 18080p {vdd} 18120p 0)
Vq2 q2s 0 PWL(0p 0 2480p 0 2520p {vdd} 4080p {vdd} 4120p 0 5680p 0 5720p {vdd} 7280p {vdd} 7320p 0 8880p 0 8920p {vdd} 13680p {vdd} 13720p 0 18480p 0 18520p {vdd})
Vq3 q3s 0 PWL(0p 0 4480p 0 4520p {vdd} 7680p {vdd} 7720p 0 9280p 0 9320p {vdd} 14080p {vdd} 14120p 0 17280p 0 17320p {vdd} 18880p {vdd} 18920p 0)
Rq0 q0s q0 100
Rq1 q1s q1 100
Rq2 q2s q2 100
Rq3 q3s q3 100

* DEVICE UNDER TEST
Vsup vdd 0 {vdd}
XDUT q0 q1 q2 q3 ck0 ck90 ck180 ck270 out vdd 0 tx_mux41

* LOAD
* The pre-driver of a T segment, its last-stage gates at code 31 and the gates of its 16 leg units.
XCW out 0 cparasitic C=18f
xpredrv out gate vddload 0 tx_predrv_l
XCgate gate 0 cparasitic C=190f
xgates gate gate vddload vddload vddload vddload vddload 0 0 0 0 0 lu_base lu0 lu1 lu2 lu3 lu4 ld_base ld0 ld1 ld2 ld3 ld4 vddload 0 tx_gates_l
xlegs lu_base lu0 lu1 lu2 lu3 lu4 ld_base ld0 ld1 ld2 ld3 ld4 vddload 0 tx_gate_load m=16

.control
set num_threads=1
tran 1p 21n 0 5p
meas tran vsup find v(vdd) at=1n
let v50 = 0.5*vsup
let ui = 400p
let t0 = 200p
compose bits values 0 0 0 0 1 0 1 0 0 1 0 1 1 1 1 1 1 0 0 0 0 0 1 1 0 0 1 1 1 0 1 1 0 1 0 0 1 0 0 0 1 1 0 1 0 0 1 0
let nbits = length(bits)

* EDGE TIMES
let edges = 0
let rises = 0
let falls = 0
let rise_sum = 0
let fall_sum = 0
let err_min = 1
let err_max = -1
let n = 1
while n < nbits
  if bits[n] <> bits[n-1]
    let edges = edges + 1
    meas tran edge_time when v(out)=$&v50 cross=$&edges
    let err = edge_time - (t0 + (n+1)*ui)
    if bits[n] > 0
      let rises = rises + 1
      let rise_sum = rise_sum + err
    else
      let falls = falls + 1
      let fall_sum = fall_sum + err
    end
    if err < err_min
      let err_min = err
    end
    if err > err_max
      let err_max = err
    end
  end
  let n = n + 1
end
let delay = (rise_sum + fall_sum)/edges
let edge_spread = err_max - err_min
let eye_width = ui - edge_spread
let dcd = fall_sum/falls - rise_sum/rises
print delay edge_spread eye_width dcd

* BIT DECISIONS AND GLITCHES
let wrong_bits = 0
let glitch = 0
let n = 0
while n < nbits
  let ts = t0 + (n+1.5)*ui + delay
  meas tran vs find v(out) at=$&ts
  if (vs > v50) <> (bits[n] > 0)
    let wrong_bits = wrong_bits + 1
  end
  let same = 0
  if n > 0
    let same = bits[n] = bits[n-1]
  end
  if same
    let ta = t0 + (n+1)*ui + delay - 150p
    let tb = ta + 300p
    if bits[n] > 0
      meas tran vmin min v(out) from=$&ta to=$&tb
      let dip = vsup - vmin
    else
      meas tran vmax max v(out) from=$&ta to=$&tb
      let dip = vmax
    end
    if dip > glitch
      let glitch = dip
    end
  end
  let n = n + 1
end
let glitch_pct = 100*glitch/vsup
print wrong_bits glitch_pct

* POWER
* Ten whole clock periods from the third ck0 edge.
meas tran supply_current avg i(Vsup) from=3.4n to=19.4n
let power = -supply_current*vsup
print power
.endc

.end
