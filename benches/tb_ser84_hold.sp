* tx_ser84 outputs held with the clocks stopped
.include header.spice
.include cells.spice
.include $ROOT/spice/tx_ser84.sp
.include $ROOT/spice/tx_mux41.sp
.include $ROOT/spice/tx_top.sp
.include $ROOT/benches/clock_tree.sp

* The latches' held nodes float at the operating point, so rshunt ties every node
* to ground through 1 Tohm, as in tb_ser84. That is at most 1.3 pA, which moves a
* 2 fF node by 13 mV in the 20 us watched.
.options rshunt=1e12

.param flip=0
.param tstart=0.5n

vsupply vdd 0 {vdd}
vload vddload 0 {vdd}

* CLOCKS
* Five ck312 cycles and ten of each quadrature phase from 50 ohm sources with 40 ps
* edges, every phase low before its first pulse and after its last, then the
* buffers and trunks of tx_top with the block at tap B0.
vck0 source_ck0 0 pulse(0 {vdd} {tstart} 40p 40p 0.76n 1.6n 10)
vck90 source_ck90 0 pulse(0 {vdd} {tstart+0.4n} 40p 40p 0.76n 1.6n 10)
vck180 source_ck180 0 pulse(0 {vdd} {tstart+0.8n} 40p 40p 0.76n 1.6n 10)
vck270 source_ck270 0 pulse(0 {vdd} {tstart+1.2n} 40p 40p 0.76n 1.6n 10)
vck312 source_ck312 0 pulse(0 {vdd} {tstart} 40p 40p 1.56n 3.2n 5)
rck0 source_ck0 pin0 50
rck90 source_ck90 pin90 50
rck180 source_ck180 pin180 50
rck270 source_ck270 pin270 50
rck312 source_ck312 pin312 50
xtree pin312 pin0 pin90 pin180 pin270 ck312 ck0 ck90 ck180 ck270 vddload 0 bench_tree

* DATA
* Words A5 3C 96 E7 5A, each captured on one ck312 edge, then A5, the last word's
* complement, held after the clocks stop, so every closed latch of the first word
* stage faces the other level at its input. flip=1 sends the complements.
* d changes 1 ns after each ck312 source edge, inside tb_ser84's launch window.
vdata0 source0 0 pwl(0 {vdd*abs(flip-1)} 1.50n {vdd*abs(flip-1)} 1.54n {vdd*abs(flip-0)} 4.70n {vdd*abs(flip-0)} 4.74n {vdd*abs(flip-0)} 7.90n {vdd*abs(flip-0)} 7.94n {vdd*abs(flip-1)} 11.10n {vdd*abs(flip-1)} 11.14n {vdd*abs(flip-0)} 14.30n {vdd*abs(flip-0)} 14.34n {vdd*abs(flip-1)})
vdata1 source1 0 pwl(0 {vdd*abs(flip-0)} 1.50n {vdd*abs(flip-0)} 1.54n {vdd*abs(flip-0)} 4.70n {vdd*abs(flip-0)} 4.74n {vdd*abs(flip-1)} 7.90n {vdd*abs(flip-1)} 7.94n {vdd*abs(flip-1)} 11.10n {vdd*abs(flip-1)} 11.14n {vdd*abs(flip-1)} 14.30n {vdd*abs(flip-1)} 14.34n {vdd*abs(flip-0)})
vdata2 source2 0 pwl(0 {vdd*abs(flip-1)} 1.50n {vdd*abs(flip-1)} 1.54n {vdd*abs(flip-1)} 4.70n {vdd*abs(flip-1)} 4.74n {vdd*abs(flip-1)} 7.90n {vdd*abs(flip-1)} 7.94n {vdd*abs(flip-1)} 11.10n {vdd*abs(flip-1)} 11.14n {vdd*abs(flip-0)} 14.30n {vdd*abs(flip-0)} 14.34n {vdd*abs(flip-1)})
vdata3 source3 0 pwl(0 {vdd*abs(flip-0)} 1.50n {vdd*abs(flip-0)} 1.54n {vdd*abs(flip-1)} 4.70n {vdd*abs(flip-1)} 4.74n {vdd*abs(flip-0)} 7.90n {vdd*abs(flip-0)} 7.94n {vdd*abs(flip-0)} 11.10n {vdd*abs(flip-0)} 11.14n {vdd*abs(flip-1)} 14.30n {vdd*abs(flip-1)} 14.34n {vdd*abs(flip-0)})
vdata4 source4 0 pwl(0 {vdd*abs(flip-0)} 1.50n {vdd*abs(flip-0)} 1.54n {vdd*abs(flip-1)} 4.70n {vdd*abs(flip-1)} 4.74n {vdd*abs(flip-1)} 7.90n {vdd*abs(flip-1)} 7.94n {vdd*abs(flip-0)} 11.10n {vdd*abs(flip-0)} 11.14n {vdd*abs(flip-1)} 14.30n {vdd*abs(flip-1)} 14.34n {vdd*abs(flip-0)})
vdata5 source5 0 pwl(0 {vdd*abs(flip-1)} 1.50n {vdd*abs(flip-1)} 1.54n {vdd*abs(flip-1)} 4.70n {vdd*abs(flip-1)} 4.74n {vdd*abs(flip-0)} 7.90n {vdd*abs(flip-0)} 7.94n {vdd*abs(flip-1)} 11.10n {vdd*abs(flip-1)} 11.14n {vdd*abs(flip-0)} 14.30n {vdd*abs(flip-0)} 14.34n {vdd*abs(flip-1)})
vdata6 source6 0 pwl(0 {vdd*abs(flip-0)} 1.50n {vdd*abs(flip-0)} 1.54n {vdd*abs(flip-0)} 4.70n {vdd*abs(flip-0)} 4.74n {vdd*abs(flip-0)} 7.90n {vdd*abs(flip-0)} 7.94n {vdd*abs(flip-1)} 11.10n {vdd*abs(flip-1)} 11.14n {vdd*abs(flip-1)} 14.30n {vdd*abs(flip-1)} 14.34n {vdd*abs(flip-0)})
vdata7 source7 0 pwl(0 {vdd*abs(flip-1)} 1.50n {vdd*abs(flip-1)} 1.54n {vdd*abs(flip-0)} 4.70n {vdd*abs(flip-0)} 4.74n {vdd*abs(flip-1)} 7.90n {vdd*abs(flip-1)} 7.94n {vdd*abs(flip-1)} 11.10n {vdd*abs(flip-1)} 11.14n {vdd*abs(flip-0)} 14.30n {vdd*abs(flip-0)} 14.34n {vdd*abs(flip-1)})
rdata0 source0 d0 100
rdata1 source1 d1 100
rdata2 source2 d2 100
rdata3 source3 d3 100
rdata4 source4 d4 100
rdata5 source5 d5 100
rdata6 source6 d6 100
rdata7 source7 d7 100

xserialiser d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck0 ck90 ck180 ck270
+ q0 q1 q2 q3 qb0 qb1 qb2 qb3 vdd 0 tx_ser84

* LOADS
xloads q0 q1 q2 q3 qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 vddload 0 ser84_data_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* The step may grow to 10 ns once every clock has stopped, which times a lost
* output to 10 ns. Each run is written whole, and benches/ser84_hold.py finds the
* last clock edge in it.
foreach run 0 1
alterparam flip=$run
reset
tran 10p 20.03u 0 10n
wrdata hold_{$run}.txt v(ck312) v(ck0) v(ck90) v(ck180) v(ck270) v(q0) v(q1) v(q2) v(q3) v(qb0) v(qb1) v(qb2) v(qb3)
end
.endc
.end
