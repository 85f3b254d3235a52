* tx_clkbuf windows, edges, trunk skew and delay match with the loads of seven slices
.include header.spice
.include cells.spice
.include $ROOT/spice/tx_ser84.sp
.include $ROOT/spice/tx_mux41.sp
.include $ROOT/spice/tx_top.sp
.include $ROOT/benches/clock_tree.sp

* The serialisers' held nodes float at the operating point, and slow and cold
* their leakage is too small for the solver to place them. rshunt ties every node
* to ground through 1 Tohm, as the lane does.
.options rshunt=1e12

vsupply vdd 0 {vdd}
vbuffers vddclk 0 {vdd}

* CLOCKS FROM 50 OHM SOURCES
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

* BUFFERS AND TRUNKS UNDER TEST
xbuf0 ck0 c0 vddclk 0 tx_clkbuf
xbuf90 ck90 c90 vddclk 0 tx_clkbuf
xbuf180 ck180 c180 vddclk 0 tx_clkbuf
xbuf270 ck270 c270 vddclk 0 tx_clkbuf
xbuf312 ck312 c312 vddclk 0 tx_clkbuf
xtrunk0 c0 c0_b0 c0_b1 c0_t0 c0_t1 c0_t2 c0_b2 c0_b3 0 tx_trunk
xtrunk90 c90 c90_b0 c90_b1 c90_t0 c90_t1 c90_t2 c90_b2 c90_b3 0 tx_trunk
xtrunk180 c180 c180_b0 c180_b1 c180_t0 c180_t1 c180_t2 c180_b2 c180_b3 0 tx_trunk
xtrunk270 c270 c270_b0 c270_b1 c270_t0 c270_t1 c270_t2 c270_b2 c270_b3 0 tx_trunk
xtrunk312 c312 c312_b0 c312_b1 c312_t0 c312_t1 c312_t2 c312_b2 c312_b3 0 tx_trunk

* SEVEN SLICES
* Each serialiser holds a word whose halves differ in every bit, so all lanes
* toggle, and drives the two 4:1 stages of its segment.
xser_b0 vdd 0 vdd vdd 0 vdd 0 0 c312_b0 c0_b0 c90_b0 c180_b0 c270_b0 q0_b0 q1_b0 q2_b0 q3_b0 qb0_b0 qb1_b0 qb2_b0 qb3_b0 vdd 0 tx_ser84
xmuxp_b0 q0_b0 q1_b0 q2_b0 q3_b0 c0_b0 c90_b0 c180_b0 c270_b0 datap_b0 vdd 0 tx_mux41
xmuxn_b0 qb0_b0 qb1_b0 qb2_b0 qb3_b0 c0_b0 c90_b0 c180_b0 c270_b0 datan_b0 vdd 0 tx_mux41
XCq0_b0 q0_b0 0 cparasitic C=4f
XCq1_b0 q1_b0 0 cparasitic C=4f
XCq2_b0 q2_b0 0 cparasitic C=4f
XCq3_b0 q3_b0 0 cparasitic C=4f
XCqb0_b0 qb0_b0 0 cparasitic C=4f
XCqb1_b0 qb1_b0 0 cparasitic C=4f
XCqb2_b0 qb2_b0 0 cparasitic C=4f
XCqb3_b0 qb3_b0 0 cparasitic C=4f
XCdatap_b0 datap_b0 0 cparasitic C=4f
XCdatan_b0 datan_b0 0 cparasitic C=4f

xser_b1 vdd 0 vdd vdd 0 vdd 0 0 c312_b1 c0_b1 c90_b1 c180_b1 c270_b1 q0_b1 q1_b1 q2_b1 q3_b1 qb0_b1 qb1_b1 qb2_b1 qb3_b1 vdd 0 tx_ser84
xmuxp_b1 q0_b1 q1_b1 q2_b1 q3_b1 c0_b1 c90_b1 c180_b1 c270_b1 datap_b1 vdd 0 tx_mux41
xmuxn_b1 qb0_b1 qb1_b1 qb2_b1 qb3_b1 c0_b1 c90_b1 c180_b1 c270_b1 datan_b1 vdd 0 tx_mux41
XCq0_b1 q0_b1 0 cparasitic C=4f
XCq1_b1 q1_b1 0 cparasitic C=4f
XCq2_b1 q2_b1 0 cparasitic C=4f
XCq3_b1 q3_b1 0 cparasitic C=4f
XCqb0_b1 qb0_b1 0 cparasitic C=4f
XCqb1_b1 qb1_b1 0 cparasitic C=4f
XCqb2_b1 qb2_b1 0 cparasitic C=4f
XCqb3_b1 qb3_b1 0 cparasitic C=4f
XCdatap_b1 datap_b1 0 cparasitic C=4f
XCdatan_b1 datan_b1 0 cparasitic C=4f

xser_t0 vdd 0 vdd vdd 0 vdd 0 0 c312_t0 c0_t0 c90_t0 c180_t0 c270_t0 q0_t0 q1_t0 q2_t0 q3_t0 qb0_t0 qb1_t0 qb2_t0 qb3_t0 vdd 0 tx_ser84
xmuxp_t0 q0_t0 q1_t0 q2_t0 q3_t0 c0_t0 c90_t0 c180_t0 c270_t0 datap_t0 vdd 0 tx_mux41
xmuxn_t0 qb0_t0 qb1_t0 qb2_t0 qb3_t0 c0_t0 c90_t0 c180_t0 c270_t0 datan_t0 vdd 0 tx_mux41
XCq0_t0 q0_t0 0 cparasitic C=4f
XCq1_t0 q1_t0 0 cparasitic C=4f
XCq2_t0 q2_t0 0 cparasitic C=4f
XCq3_t0 q3_t0 0 cparasitic C=4f
XCqb0_t0 qb0_t0 0 cparasitic C=4f
XCqb1_t0 qb1_t0 0 cparasitic C=4f
XCqb2_t0 qb2_t0 0 cparasitic C=4f
XCqb3_t0 qb3_t0 0 cparasitic C=4f
XCdatap_t0 datap_t0 0 cparasitic C=4f
XCdatan_t0 datan_t0 0 cparasitic C=4f

xser_t1 vdd 0 vdd vdd 0 vdd 0 0 c312_t1 c0_t1 c90_t1 c180_t1 c270_t1 q0_t1 q1_t1 q2_t1 q3_t1 qb0_t1 qb1_t1 qb2_t1 qb3_t1 vdd 0 tx_ser84
xmuxp_t1 q0_t1 q1_t1 q2_t1 q3_t1 c0_t1 c90_t1 c180_t1 c270_t1 datap_t1 vdd 0 tx_mux41
xmuxn_t1 qb0_t1 qb1_t1 qb2_t1 qb3_t1 c0_t1 c90_t1 c180_t1 c270_t1 datan_t1 vdd 0 tx_mux41
XCq0_t1 q0_t1 0 cparasitic C=4f
XCq1_t1 q1_t1 0 cparasitic C=4f
XCq2_t1 q2_t1 0 cparasitic C=4f
XCq3_t1 q3_t1 0 cparasitic C=4f
XCqb0_t1 qb0_t1 0 cparasitic C=4f
XCqb1_t1 qb1_t1 0 cparasitic C=4f
XCqb2_t1 qb2_t1 0 cparasitic C=4f
XCqb3_t1 qb3_t1 0 cparasitic C=4f
XCdatap_t1 datap_t1 0 cparasitic C=4f
XCdatan_t1 datan_t1 0 cparasitic C=4f

xser_t2 vdd 0 vdd vdd 0 vdd 0 0 c312_t2 c0_t2 c90_t2 c180_t2 c270_t2 q0_t2 q1_t2 q2_t2 q3_t2 qb0_t2 qb1_t2 qb2_t2 qb3_t2 vdd 0 tx_ser84
xmuxp_t2 q0_t2 q1_t2 q2_t2 q3_t2 c0_t2 c90_t2 c180_t2 c270_t2 datap_t2 vdd 0 tx_mux41
xmuxn_t2 qb0_t2 qb1_t2 qb2_t2 qb3_t2 c0_t2 c90_t2 c180_t2 c270_t2 datan_t2 vdd 0 tx_mux41
XCq0_t2 q0_t2 0 cparasitic C=4f
XCq1_t2 q1_t2 0 cparasitic C=4f
XCq2_t2 q2_t2 0 cparasitic C=4f
XCq3_t2 q3_t2 0 cparasitic C=4f
XCqb0_t2 qb0_t2 0 cparasitic C=4f
XCqb1_t2 qb1_t2 0 cparasitic C=4f
XCqb2_t2 qb2_t2 0 cparasitic C=4f
XCqb3_t2 qb3_t2 0 cparasitic C=4f
XCdatap_t2 datap_t2 0 cparasitic C=4f
XCdatan_t2 datan_t2 0 cparasitic C=4f

xser_b2 vdd 0 vdd vdd 0 vdd 0 0 c312_b2 c0_b2 c90_b2 c180_b2 c270_b2 q0_b2 q1_b2 q2_b2 q3_b2 qb0_b2 qb1_b2 qb2_b2 qb3_b2 vdd 0 tx_ser84
xmuxp_b2 q0_b2 q1_b2 q2_b2 q3_b2 c0_b2 c90_b2 c180_b2 c270_b2 datap_b2 vdd 0 tx_mux41
xmuxn_b2 qb0_b2 qb1_b2 qb2_b2 qb3_b2 c0_b2 c90_b2 c180_b2 c270_b2 datan_b2 vdd 0 tx_mux41
XCq0_b2 q0_b2 0 cparasitic C=4f
XCq1_b2 q1_b2 0 cparasitic C=4f
XCq2_b2 q2_b2 0 cparasitic C=4f
XCq3_b2 q3_b2 0 cparasitic C=4f
XCqb0_b2 qb0_b2 0 cparasitic C=4f
XCqb1_b2 qb1_b2 0 cparasitic C=4f
XCqb2_b2 qb2_b2 0 cparasitic C=4f
XCqb3_b2 qb3_b2 0 cparasitic C=4f
XCdatap_b2 datap_b2 0 cparasitic C=4f
XCdatan_b2 datan_b2 0 cparasitic C=4f

xser_b3 vdd 0 vdd vdd 0 vdd 0 0 c312_b3 c0_b3 c90_b3 c180_b3 c270_b3 q0_b3 q1_b3 q2_b3 q3_b3 qb0_b3 qb1_b3 qb2_b3 qb3_b3 vdd 0 tx_ser84
xmuxp_b3 q0_b3 q1_b3 q2_b3 q3_b3 c0_b3 c90_b3 c180_b3 c270_b3 datap_b3 vdd 0 tx_mux41
xmuxn_b3 qb0_b3 qb1_b3 qb2_b3 qb3_b3 c0_b3 c90_b3 c180_b3 c270_b3 datan_b3 vdd 0 tx_mux41
XCq0_b3 q0_b3 0 cparasitic C=4f
XCq1_b3 q1_b3 0 cparasitic C=4f
XCq2_b3 q2_b3 0 cparasitic C=4f
XCq3_b3 q3_b3 0 cparasitic C=4f
XCqb0_b3 qb0_b3 0 cparasitic C=4f
XCqb1_b3 qb1_b3 0 cparasitic C=4f
XCqb2_b3 qb2_b3 0 cparasitic C=4f
XCqb3_b3 qb3_b3 0 cparasitic C=4f
XCdatap_b3 datap_b3 0 cparasitic C=4f
XCdatan_b3 datan_b3 0 cparasitic C=4f

* THE SAME TRUNKS WITH SLICE_CLOCK_LOAD AT EVERY TAP
xmodel m312 m0 m90 m180 m270 vdd 0 bench_clocks tstart=0.5n
xmodelb0 m312 m0 m90 m180 m270 vdd 0 slice_clock_load

.control
set num_threads=1
tran 1p 5.8n 0 2p
let mid = 0.5*v(vdd)[0]
let ui = 400p

* WINDOWS AT EVERY TAP
* Window k is the overlap of phase k and phase k+1, from the third ck0 rising edge on.
foreach k 0 90 180 270
  let window_$k = ui
end
let window_error = 0
foreach tap b0 b1 t0 t1 t2 b2 b3
  meas tran r0 when v(c0_$tap)=$&mid rise=1 td=3.4n
  meas tran r90 when v(c90_$tap)=$&mid rise=1 td=3.4n
  meas tran r180 when v(c180_$tap)=$&mid rise=1 td=3.4n
  meas tran r270 when v(c270_$tap)=$&mid rise=1 td=3.4n
  meas tran f0 when v(c0_$tap)=$&mid fall=1 td=3.4n
  meas tran f90 when v(c90_$tap)=$&mid fall=2 td=3.4n
  meas tran f180 when v(c180_$tap)=$&mid fall=1 td=3.4n
  meas tran f270 when v(c270_$tap)=$&mid fall=1 td=3.4n
  let width_0 = f0 - r90
  let width_90 = f90 - r180
  let width_180 = f180 - r270
  let width_270 = f270 - r0
  foreach k 0 90 180 270
    if abs(width_$k - ui) gt abs(window_$k - ui)
      let window_$k = width_$k
    end
    if abs(width_$k - ui) gt window_error
      let window_error = abs(width_$k - ui)
    end
  end
end
print window_0 window_90 window_180 window_270 window_error

* ARRIVAL ALONG THE TRUNKS
* Spread of the rising and falling mid-rail crossings over the seven taps, B against T.
let trunk_skew = 0
foreach clock 0 90 180 270 312
  foreach edge rise fall
    let first = 1
    let last = 0
    foreach tap b0 b1 t0 t1 t2 b2 b3
      meas tran at when v(c{$clock}_$tap)=$&mid $edge=1 td=3.4n
      let first = first*(first le at) + at*(at lt first)
      let last = last*(last ge at) + at*(at gt last)
    end
    let spread = last - first
    let trunk_skew = trunk_skew*(trunk_skew ge spread) + spread*(spread gt trunk_skew)
  end
end
print trunk_skew

* EDGES AT THE SLICES
* 20 to 80 % at every tap, slowest rising and falling edge of the quadrature
* phases, and of ck312 apart. Each edge is timed from 150 ps before its own mid-rail
* crossing, so trigger and target never fall on two different edges.
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]
let edge_rise = 0
let edge_fall = 0
let edge_312 = 0
foreach clock 0 90 180 270 312
  foreach tap b0 b1 t0 t1 t2 b2 b3
    meas tran at_rise when v(c{$clock}_$tap)=$&mid rise=1 td=3.4n
    let from = at_rise - 150p
    meas tran rise trig v(c{$clock}_$tap) val=$&low rise=1 td=$&from targ v(c{$clock}_$tap) val=$&high rise=1 td=$&from
    meas tran at_fall when v(c{$clock}_$tap)=$&mid fall=1 td=3.4n
    let from = at_fall - 150p
    meas tran fall trig v(c{$clock}_$tap) val=$&high fall=1 td=$&from targ v(c{$clock}_$tap) val=$&low fall=1 td=$&from
    if $clock eq 312
      let edge_312 = edge_312*(edge_312 ge rise) + rise*(rise gt edge_312)
      let edge_312 = edge_312*(edge_312 ge fall) + fall*(fall gt edge_312)
    else
      let edge_rise = edge_rise*(edge_rise ge rise) + rise*(rise gt edge_rise)
      let edge_fall = edge_fall*(edge_fall ge fall) + fall*(fall gt edge_fall)
    end
  end
end
print edge_rise edge_fall edge_312

* BUFFER DELAY MATCH
* Input pin to the T1 tap, rising against falling.
let delay_mismatch = 0
foreach clock 0 90 180 270 312
  meas tran in_rise when v(ck$clock)=$&mid rise=1 td=3.4n
  meas tran out_rise when v(c{$clock}_t1)=$&mid rise=1 td=$&in_rise
  meas tran in_fall when v(ck$clock)=$&mid fall=1 td=3.4n
  meas tran out_fall when v(c{$clock}_t1)=$&mid fall=1 td=$&in_fall
  let tplh = out_rise - in_rise
  let tphl = out_fall - in_fall
  let mismatch = abs(tplh - tphl)
  let delay_mismatch = delay_mismatch*(delay_mismatch ge mismatch) + mismatch*(mismatch gt delay_mismatch)
end
print delay_mismatch

* SLICE_CLOCK_LOAD AGAINST THE REAL SLICES
* Arrival at B0 and T1 with every tap modelled, against the same taps of the real trunks.
let load_model_error = 0
foreach clock 0 90 180 270 312
  foreach edge rise fall
    meas tran real when v(c{$clock}_b0)=$&mid $edge=1 td=3.4n
    meas tran model when v(m$clock)=$&mid $edge=1 td=3.4n
    let difference = abs(real - model)
    let load_model_error = load_model_error*(load_model_error ge difference) + difference*(difference gt load_model_error)
  end
end
print load_model_error

* BUFFER SUPPLY OVER THREE PERIODS OF THE QUADRATURE CLOCKS
meas tran buffer_current avg i(vbuffers) from=0.5n to=5.3n
let clock_power = -buffer_current*2*mid
print clock_power
.endc
.end
