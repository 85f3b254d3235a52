* tx_clkbuf delay match and edges
.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}

* CLOCK FROM A 50 OHM SOURCE
vclock source 0 pulse(0 {vdd} 0.2n 40p 40p 0.76n 1.6n)
rsource source in 50
xbuffer in out vdd 0 tx_clkbuf

* LOAD
* Clock inputs of seven slices and the wiring across them.
xload out 0 cparasitic C=500f

.control
set num_threads=1
tran 0.5p 6.6n 0 1p

let lo = 0.2*v(vdd)[0]
let mid = 0.5*v(vdd)[0]
let hi = 0.8*v(vdd)[0]

* DELAYS AND EDGES ON THE THIRD PERIOD
meas tran tplh trig v(in) val=$&mid rise=3 targ v(out) val=$&mid rise=3
meas tran tphl trig v(in) val=$&mid fall=3 targ v(out) val=$&mid fall=3
meas tran rise_out trig v(out) val=$&lo rise=3 targ v(out) val=$&hi rise=3
meas tran fall_out trig v(out) val=$&hi fall=3 targ v(out) val=$&lo fall=3
meas tran rise_in trig v(in) val=$&lo rise=3 targ v(in) val=$&hi rise=3

* SUPPLY OVER THREE PERIODS
meas tran supply_current avg i(vsupply) from=1.8n to=6.6n
let delay_mismatch = abs(tplh - tphl)
let supply_power = -supply_current*v(vdd)[0]
print delay_mismatch supply_power
.endc
.end
