* CLOCK PINS OF ONE SLICE WITHOUT ITS DATA PATH
* Every clocked device of tx_ser84 and of the eight pulse generators of two
* tx_mux41, with their clock wires, built from the same cells.
* tb_clkbuf compares a trunk loaded by these with one loaded by real slices.
.subckt ser84_clock_load ck312 ck0 ck90 ck180 ck270 vdd vss
xck312 ck312 ck312b vdd vss tx_clkinv
xpass312 ck312b ck312 vdd vss tx_clkdummy m=12
xpass312b ck312 ck312b vdd vss tx_clkdummy m=8
xstack312 vss ck312b vdd vss tx_clkdummy m=4
xpass0 ck0 ck180 vdd vss tx_clkdummy m=5
xpass180 ck180 ck0 vdd vss tx_clkdummy m=4
xpass90 ck90 ck270 vdd vss tx_clkdummy m=5
xpass270 ck270 ck90 vdd vss tx_clkdummy m=4
xwide0 vss ck0 vdd vss tx_clkdummy
xwide90 vss ck90 vdd vss tx_clkdummy
xwide180 vss ck180 vdd vss tx_clkdummy
xwide270 vss ck270 vdd vss tx_clkdummy
XCck312b ck312b vss cparasitic C=6f
XCck312 ck312 vss cparasitic C=6f
XCck0 ck0 vss cparasitic C=5f
XCck90 ck90 vss cparasitic C=5f
XCck180 ck180 vss cparasitic C=5f
XCck270 ck270 vss cparasitic C=5f
.ends ser84_clock_load

.subckt slice_clock_load ck312 ck0 ck90 ck180 ck270 vdd vss
xser ck312 ck0 ck90 ck180 ck270 vdd vss ser84_clock_load
xpulse0 vdd ck0 ck90 out0 vdd vss tx_pgen m=2
xpulse1 vdd ck90 ck180 out1 vdd vss tx_pgen m=2
xpulse2 vdd ck180 ck270 out2 vdd vss tx_pgen m=2
xpulse3 vdd ck270 ck0 out3 vdd vss tx_pgen m=2

* SEGMENT CLOCK WIRE
* As extracted from the drawn tx_seg_t (116, 120, 118 and 103 fF a phase, half of
* it to the next phase). The binary segments use the same cells and carry the same
* wire, so every tap gets it.
XCK0 ck0 vss cparasitic C=66f
XCK90 ck90 vss cparasitic C=19f
XCK180 ck180 vss cparasitic C=18f
XCK270 ck270 vss cparasitic C=52f
XCK0K90 ck0 ck90 cparasitic C=50f
XCK90K180 ck90 ck180 cparasitic C=50f
XCK180K270 ck180 ck270 cparasitic C=50f
.ends slice_clock_load

* BENCH CLOCKS
* Quadrature and ck312 from 50 ohm sources with 40 ps edges, the first ck0 and
* ck312 rising edge at tstart, then bench_tree.
.subckt bench_clocks c312 c0 c90 c180 c270 vdd vss tstart=0.5n
vck0 source_ck0 0 pulse(0 {vdd} {tstart} 40p 40p 0.76n 1.6n)
vck90 source_ck90 0 pulse(0 {vdd} {tstart+0.4e-9} 40p 40p 0.76n 1.6n)
vck180 source_ck180 0 pulse({vdd} 0 {tstart} 40p 40p 0.76n 1.6n)
vck270 source_ck270 0 pulse({vdd} 0 {tstart+0.4e-9} 40p 40p 0.76n 1.6n)
vck312 source_ck312 0 pulse(0 {vdd} {tstart} 40p 40p 1.56n 3.2n)
rck0 source_ck0 ck0 50
rck90 source_ck90 ck90 50
rck180 source_ck180 ck180 50
rck270 source_ck270 ck270 50
rck312 source_ck312 ck312 50
xtree ck312 ck0 ck90 ck180 ck270 c312 c0 c90 c180 c270 vdd vss bench_tree
.ends bench_clocks

* BENCH TREE
* The five buffers and trunks of tx_top. The block under test sits at tap B0,
* the far end of each trunk; the other six taps carry slice_clock_load.
.subckt bench_tree ck312 ck0 ck90 ck180 ck270 c312 c0 c90 c180 c270 vdd vss
xbuf0 ck0 t0 vdd vss tx_clkbuf
xbuf90 ck90 t90 vdd vss tx_clkbuf
xbuf180 ck180 t180 vdd vss tx_clkbuf
xbuf270 ck270 t270 vdd vss tx_clkbuf
xbuf312 ck312 t312 vdd vss tx_clkbuf
xtrunk0 t0 c0 c0_b1 c0_t0 c0_t1 c0_t2 c0_b2 c0_b3 vss tx_trunk
xtrunk90 t90 c90 c90_b1 c90_t0 c90_t1 c90_t2 c90_b2 c90_b3 vss tx_trunk
xtrunk180 t180 c180 c180_b1 c180_t0 c180_t1 c180_t2 c180_b2 c180_b3 vss tx_trunk
xtrunk270 t270 c270 c270_b1 c270_t0 c270_t1 c270_t2 c270_b2 c270_b3 vss tx_trunk
xtrunk312 t312 c312 c312_b1 c312_t0 c312_t1 c312_t2 c312_b2 c312_b3 vss tx_trunk
xb1 c312_b1 c0_b1 c90_b1 c180_b1 c270_b1 vdd vss slice_clock_load
xt0 c312_t0 c0_t0 c90_t0 c180_t0 c270_t0 vdd vss slice_clock_load
xt1 c312_t1 c0_t1 c90_t1 c180_t1 c270_t1 vdd vss slice_clock_load
xt2 c312_t2 c0_t2 c90_t2 c180_t2 c270_t2 vdd vss slice_clock_load
xb2 c312_b2 c0_b2 c90_b2 c180_b2 c270_b2 vdd vss slice_clock_load
xb3 c312_b3 c0_b3 c90_b3 c180_b3 c270_b3 vdd vss slice_clock_load
.ends bench_tree

* SERIALISER LOAD
* The two 4:1 stages of a T segment, their pre-drivers and the wires of tx_slice.
.subckt ser84_data_load q0 q1 q2 q3 qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 vdd vss
XCq0 q0 vss cparasitic C=4f
XCq1 q1 vss cparasitic C=4f
XCq2 q2 vss cparasitic C=4f
XCq3 q3 vss cparasitic C=4f
XCqb0 qb0 vss cparasitic C=4f
XCqb1 qb1 vss cparasitic C=4f
XCqb2 qb2 vss cparasitic C=4f
XCqb3 qb3 vss cparasitic C=4f
xmuxp q0 q1 q2 q3 ck0 ck90 ck180 ck270 datap vdd vss tx_mux41
xmuxn qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 datan vdd vss tx_mux41
XCdatap datap vss cparasitic C=4f
XCdatan datan vss cparasitic C=4f
xpredrvp datap gatep vdd vss tx_predrv_l
xpredrvn datan gaten vdd vss tx_predrv_l
xgatesp gatep gatep vdd vdd vdd vdd vdd vss vss vss vss vss pu_base pu0 pu1 pu2 pu3 pu4 pd_base pd0 pd1 pd2 pd3 pd4 vdd vss tx_gates_l
xlegsp pu_base pu0 pu1 pu2 pu3 pu4 pd_base pd0 pd1 pd2 pd3 pd4 vdd vss tx_gate_load m=16
xgatesn gaten gaten vdd vdd vdd vdd vdd vss vss vss vss vss nu_base nu0 nu1 nu2 nu3 nu4 nd_base nd0 nd1 nd2 nd3 nd4 vdd vss tx_gates_l
xlegsn nu_base nu0 nu1 nu2 nu3 nu4 nd_base nd0 nd1 nd2 nd3 nd4 vdd vss tx_gate_load m=16
.ends ser84_data_load
