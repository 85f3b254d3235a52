* tx_pgen with and without the discharge pull-down
.include header.spice
.include cells.spice

* CLOCKS
Vck0 ck0s 0 PULSE(0 {vdd} 180p 40p 40p 760p 1.6n)
Vck90 ck90s 0 PULSE(0 {vdd} 580p 40p 40p 760p 1.6n)
Vck180 ck180s 0 PULSE(0 {vdd} 980p 40p 40p 760p 1.6n)
Rck0 ck0s ck0 50
Rck90 ck90s ck90 50
Rck180 ck180s ck180 50

* DATA
* Both lanes change 250 ps after their clock rises, the slow-corner launch, which leaves the least setup.
* Lane 0 has a lone pulse at 2.2 ns, one next to lane 1 at 5.4 ns and a repeat at 7.0 ns.
Vd0 d0s 0 PWL(0 0 2030p 0 2070p {vdd} 3630p {vdd} 3670p 0 5230p 0 5270p {vdd} 8430p {vdd} 8470p 0)
Vd1 d1s 0 PWL(0 0 5630p 0 5670p {vdd} 7230p {vdd} 7270p 0)
Rd0 d0s d0 100
Rd1 d1s d1 100

* DEVICES UNDER TEST
Vsup vdd 0 {vdd}
X0 d0 ck0 ck90 out0 vdd 0 tx_pgen
X1 d1 ck90 ck180 out1 vdd 0 tx_pgen

* LOAD
XM out0 out1 0 0 merged vdd 0 tx_merge4
XCW0 out0 0 cparasitic C=2f
XCW1 out1 0 cparasitic C=2f
Cpre merged 0 15f
XCWM merged 0 cparasitic C=10f

.control
set num_threads=1

* WITH PULL-DOWN
* vres is read 100 ps after the window closes, vtail 50 ps after out itself crosses 50 %.
tran 1p 9n 0 5p
meas tran vsup find v(vdd) at=1n
let v50 = 0.5*vsup
let v80 = 0.8*vsup
let v20 = 0.2*vsup
meas tran pd_width trig v(out0) val=$&v50 rise=1 targ v(out0) val=$&v50 fall=1
meas tran pd_tfall trig v(out0) val=$&v80 fall=1 targ v(out0) val=$&v20 fall=1
meas tran pd_vres find v(out0) at=2.7n
meas tran pd_width_adj0 trig v(out0) val=$&v50 rise=2 targ v(out0) val=$&v50 fall=2
meas tran pd_width_adj1 trig v(out1) val=$&v50 rise=1 targ v(out1) val=$&v50 fall=1
meas tran pd_width_next trig v(out0) val=$&v50 rise=3 targ v(out0) val=$&v50 fall=3
meas tran t_open when v(out0)=$&v50 rise=1
meas tran t_close when v(out0)=$&v50 fall=1
let pd_delay_open = t_open - 2.2n
let pd_delay_close = t_close - 2.6n
let t_tail = t_close + 50p
meas tran pd_vtail find v(out0) at=$&t_tail
print pd_delay_open pd_delay_close
wrdata pgen_pd.txt v(out0) v(x0.a) v(ck0) v(ck90)

* WITHOUT PULL-DOWN
* The copy keeps Mdis with its gate grounded, so node a keeps its capacitance and only the discharge is gone.
* ngspice takes '>' and ',' on a shell line for itself, so the copies are edited in place.
shell cp cells.spice cells_nopd.spice
shell sed -i /XMMdis/s/ckn/vss/ cells_nopd.spice
shell cp tb_pgen.sp tb_pgen_nopd.cir
shell sed -i -e /^.control/Q -e s/cells.spice/cells_nopd.spice/ tb_pgen_nopd.cir
source tb_pgen_nopd.cir
tran 1p 9n 0 5p
meas tran vsup find v(vdd) at=1n
let v50 = 0.5*vsup
let v80 = 0.8*vsup
let v20 = 0.2*vsup
meas tran nopd_width trig v(out0) val=$&v50 rise=1 targ v(out0) val=$&v50 fall=1
meas tran nopd_tfall trig v(out0) val=$&v80 fall=1 targ v(out0) val=$&v20 fall=1
meas tran nopd_vres find v(out0) at=2.7n
meas tran nopd_width_adj0 trig v(out0) val=$&v50 rise=2 targ v(out0) val=$&v50 fall=2
meas tran nopd_width_adj1 trig v(out1) val=$&v50 rise=1 targ v(out1) val=$&v50 fall=1
meas tran nopd_width_next trig v(out0) val=$&v50 rise=3 targ v(out0) val=$&v50 fall=3
meas tran t_open when v(out0)=$&v50 rise=1
meas tran t_close when v(out0)=$&v50 fall=1
let nopd_delay_open = t_open - 2.2n
let nopd_delay_close = t_close - 2.6n
let t_tail = t_close + 50p
meas tran nopd_vtail find v(out0) at=$&t_tail
print nopd_delay_open nopd_delay_close
wrdata pgen_nopd.txt v(out0) v(x0.a) v(ck0) v(ck90)
.endc

.end
