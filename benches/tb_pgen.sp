* tx_pgen with and without the discharge pull-down
.include header.spice
.include cells.spice
.include $ROOT/spice/tx_mux41.sp
.include $ROOT/spice/tx_top.sp
.include $ROOT/benches/clock_tree.sp

* CLOCKS
* The generators sit at tap B0 beside the rest of their slice's clock load.
* Clocks and loads have a supply of their own.
Vload vddload 0 {vdd}
xclocks ck312 ck0 ck90 ck180 ck270 vddload 0 bench_clocks tstart=180p
xserialiser ck312 ck0 ck90 ck180 ck270 vddload 0 ser84_clock_load
xcomplement vddload vddload vddload vddload ck0 ck90 ck180 ck270 complement vddload 0 tx_mux41
XCcomplement complement 0 cparasitic C=4f

* DATA
* Both lanes change 250 ps after the phase before their own rises at the source, as tx_ser84
* hands them over.
* Lane 0 has a lone pulse at 2.2 ns, one next to lane 1 at 5.4 ns and a repeat at 7.0 ns.
Vd0 d0s 0 PWL(0 0 1630p 0 1670p {vdd} 3230p {vdd} 3270p 0 4830p 0 4870p {vdd} 8030p {vdd} 8070p 0)
Vd1 d1s 0 PWL(0 0 5230p 0 5270p {vdd} 6830p {vdd} 6870p 0)
Rd0 d0s d0 100
Rd1 d1s d1 100

* DEVICES UNDER TEST
Vsup vdd 0 {vdd}
X0 d0 ck0 ck90 out0 vdd 0 tx_pgen
X1 d1 ck90 ck180 out1 vdd 0 tx_pgen
X2 0 ck180 ck270 out2 vddload 0 tx_pgen
X3 0 ck270 ck0 out3 vddload 0 tx_pgen

* LOAD
XM out0 out1 out2 out3 merged vddload 0 tx_merge4
XCW0 out0 0 cparasitic C=12f
XCW1 out1 0 cparasitic C=12f
XCW2 out2 0 cparasitic C=12f
XCW3 out3 0 cparasitic C=12f
XCWM merged 0 cparasitic C=18f
xpredrv merged gate vddload 0 tx_predrv_l
XCgate gate 0 cparasitic C=190f
xgates gate gate vddload vddload vddload vddload vddload 0 0 0 0 0 lu_base lu0 lu1 lu2 lu3 lu4 ld_base ld0 ld1 ld2 ld3 ld4 vddload 0 tx_gates_l
xlegs lu_base lu0 lu1 lu2 lu3 lu4 ld_base ld0 ld1 ld2 ld3 ld4 vddload 0 tx_gate_load m=16

.control
set num_threads=1

* WITH PULL-DOWN
* vres is read 200 ps after the window closes at the pins, when the edge through the
* buffers has ended at slow, and vtail and node a (va) 50 ps after out itself crosses 50 %.
* The delays are from the clock edges at the generator's pins. The gap is from lane 0's
* fall to lane 1's rise at 5.4 ns, where the merge hands one pulse to the next, and is
* negative where the two overlap.
tran 1p 9n 0 5p
meas tran vsup find v(vdd) at=1n
let v50 = 0.5*vsup
let v80 = 0.8*vsup
let v20 = 0.2*vsup
meas tran pd_width trig v(out0) val=$&v50 rise=1 targ v(out0) val=$&v50 fall=1
meas tran pd_tfall trig v(out0) val=$&v80 fall=1 targ v(out0) val=$&v20 fall=1
meas tran pd_trise trig v(out0) val=$&v20 rise=1 targ v(out0) val=$&v80 rise=1
meas tran open_edge when v(ck90)=$&v50 rise=2
meas tran close_edge when v(ck0)=$&v50 fall=2
let t_res = close_edge + 200p
meas tran pd_vres find v(out0) at=$&t_res
meas tran pd_width_adj0 trig v(out0) val=$&v50 rise=2 targ v(out0) val=$&v50 fall=2
meas tran pd_width_adj1 trig v(out1) val=$&v50 rise=1 targ v(out1) val=$&v50 fall=1
meas tran pd_width_next trig v(out0) val=$&v50 rise=3 targ v(out0) val=$&v50 fall=3
meas tran t_open when v(out0)=$&v50 rise=1
meas tran t_close when v(out0)=$&v50 fall=1
let pd_delay_open = t_open - open_edge
let pd_delay_close = t_close - close_edge
meas tran t_handover when v(out0)=$&v50 fall=2
meas tran t_next when v(out1)=$&v50 rise=1
let pd_gap = t_next - t_handover
let t_tail = t_close + 50p
meas tran pd_vtail find v(out0) at=$&t_tail
meas tran pd_va find v(x0.a) at=$&t_tail
print pd_delay_open pd_delay_close pd_gap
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
meas tran nopd_trise trig v(out0) val=$&v20 rise=1 targ v(out0) val=$&v80 rise=1
meas tran open_edge when v(ck90)=$&v50 rise=2
meas tran close_edge when v(ck0)=$&v50 fall=2
let t_res = close_edge + 200p
meas tran nopd_vres find v(out0) at=$&t_res
meas tran nopd_width_adj0 trig v(out0) val=$&v50 rise=2 targ v(out0) val=$&v50 fall=2
meas tran nopd_width_adj1 trig v(out1) val=$&v50 rise=1 targ v(out1) val=$&v50 fall=1
meas tran nopd_width_next trig v(out0) val=$&v50 rise=3 targ v(out0) val=$&v50 fall=3
meas tran t_open when v(out0)=$&v50 rise=1
meas tran t_close when v(out0)=$&v50 fall=1
let nopd_delay_open = t_open - open_edge
let nopd_delay_close = t_close - close_edge
meas tran t_handover when v(out0)=$&v50 fall=2
meas tran t_next when v(out1)=$&v50 rise=1
let nopd_gap = t_next - t_handover
let t_tail = t_close + 50p
meas tran nopd_vtail find v(out0) at=$&t_tail
meas tran nopd_va find v(x0.a) at=$&t_tail
print nopd_delay_open nopd_delay_close nopd_gap
wrdata pgen_nopd.txt v(out0) v(x0.a) v(ck0) v(ck90)
.endc

.end
