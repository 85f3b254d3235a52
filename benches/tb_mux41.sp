* tx_mux41 NRZ pattern
.include header.spice
.include cells.spice
.include $ROOT/spice/tx_mux41.sp

* CLOCKS
Vck0 ck0s 0 PULSE(0 {vdd} 180p 40p 40p 760p 1.6n)
Vck90 ck90s 0 PULSE(0 {vdd} 580p 40p 40p 760p 1.6n)
Vck180 ck180s 0 PULSE(0 {vdd} 980p 40p 40p 760p 1.6n)
Vck270 ck270s 0 PULSE(0 {vdd} 1380p 40p 40p 760p 1.6n)
Rck0 ck0s ck0 50
Rck90 ck90s ck90 50
Rck180 ck180s ck180 50
Rck270 ck270s ck270 50

* DATA
* Bit n sits on lane n mod 4 and changes 150 ps after its clock rises, so its window
* is [(n+1) UI, (n+2) UI) after the first ck0 edge at 200 ps.
Vq0 q0s 0 PWL(0p 0 1930p 0 1970p {vdd} 3530p {vdd} 3570p 0 5130p 0 5170p {vdd} 8330p {vdd} 8370p 0 11530p 0 11570p {vdd} 13130p {vdd} 13170p 0 14730p 0 14770p {vdd} 17930p {vdd} 17970p 0)
Vq1 q1s 0 PWL(0p 0 3930p 0 3970p {vdd} 7130p {vdd} 7170p 0 13530p 0 13570p {vdd} 15130p {vdd} 15170p 0 16730p 0 16770p {vdd} 18330p {vdd} 18370p 0)
Vq2 q2s 0 PWL(0p 0 2730p 0 2770p {vdd} 4330p {vdd} 4370p 0 5930p 0 5970p {vdd} 7530p {vdd} 7570p 0 9130p 0 9170p {vdd} 13930p {vdd} 13970p 0 18730p 0 18770p {vdd})
Vq3 q3s 0 PWL(0p 0 4730p 0 4770p {vdd} 7930p {vdd} 7970p 0 9530p 0 9570p {vdd} 14330p {vdd} 14370p 0 17530p 0 17570p {vdd} 19130p {vdd} 19170p 0)
Rq0 q0s q0 100
Rq1 q1s q1 100
Rq2 q2s q2 100
Rq3 q3s q3 100

* DEVICE UNDER TEST
Vsup vdd 0 {vdd}
XDUT q0 q1 q2 q3 ck0 ck90 ck180 ck270 out vdd 0 tx_mux41

* LOAD
Cpre out 0 15f
XCW out 0 cparasitic C=10f

.control
set num_threads=1
tran 1p 20.2n 0 5p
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
