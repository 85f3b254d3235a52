.subckt tx_ser84 d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck0 ck90 ck180 ck270
+ q0 q1 q2 q3 qb0 qb1 qb2 qb3 vdd vss

* LOCAL CLOCK
xck312 ck312 ck312b vdd vss tx_clkinv

* CAPTURE ON CK312 RISING
* Latches open while ck312 is low. d0 to d3 are read by the muxes while ck312
* is high and need nothing more, and d4 to d7 are held for the low half. Every
* latch is dynamic because no node has to hold for more than 1.6 ns.
xfirst0 d0 ck312b ck312 first0 vdd vss tx_latch
xfirst1 d1 ck312b ck312 first1 vdd vss tx_latch
xfirst2 d2 ck312b ck312 first2 vdd vss tx_latch
xfirst3 d3 ck312b ck312 first3 vdd vss tx_latch
xfirst4 d4 ck312b ck312 first4 vdd vss tx_latch
xfirst5 d5 ck312b ck312 first5 vdd vss tx_latch
xfirst6 d6 ck312b ck312 first6 vdd vss tx_latch
xfirst7 d7 ck312b ck312 first7 vdd vss tx_latch
xword4 first4 ck312 ck312b word4 vdd vss tx_latch
xword5 first5 ck312 ck312b word5 vdd vss tx_latch
xword6 first6 ck312 ck312b word6 vdd vss tx_latch
xword7 first7 ck312 ck312b word7 vdd vss tx_latch

* 8:4 SELECT
* The mux inverts its ck312-high input, so both halves leave it as true data.
xmux0 first0 word4 ck312 ck312b mux0 vdd vss tx_mux2
xmux1 first1 word5 ck312 ck312b mux1 vdd vss tx_mux2
xmux2 first2 word6 ck312 ck312b mux2 vdd vss tx_mux2
xmux3 first3 word7 ck312 ck312b mux3 vdd vss tx_mux2

* LANES
* The first latch of lanes 0 and 2 closes as ck270 rises, 1 UI before the next
* select edge. That of lanes 1 and 3 closes as ck180 rises, 2 UI from both
* select edges. Each following latch opens as the one before it closes. Lane k
* changes as phase k-1 rises, 1 UI after its last window has closed and 2 UI
* before the next one opens.
xlatch0 mux0 ck90 ck270 lane0 vdd vss tx_latch
xretime0 lane0 ck270 ck90 qb0 q0 vdd vss tx_retime

xlatch1 mux1 ck0 ck180 lane1 vdd vss tx_latch
xhold1 lane1 ck180 ck0 hold1 vdd vss tx_latch
xretime1 hold1 ck0 ck180 q1 qb1 vdd vss tx_retime

xlatch2 mux2 ck90 ck270 lane2 vdd vss tx_latch
xhold2 lane2 ck270 ck90 hold2 vdd vss tx_latch
xretime2 hold2 ck90 ck270 q2 qb2 vdd vss tx_retime

xlatch3 mux3 ck0 ck180 lane3 vdd vss tx_latch
xhold3 lane3 ck180 ck0 hold3 vdd vss tx_latch
xdelay3 hold3 ck0 ck180 delay3 vdd vss tx_latch
xretime3 delay3 ck180 ck0 qb3 q3 vdd vss tx_retime

* CLOCK LOAD BALANCE
* The lanes put nine pass gates on ck0 and ck180 and seven on ck90 and ck270.
xdummy90 ck90 ck270 vdd vss tx_clkdummy
xdummy270 ck270 ck90 vdd vss tx_clkdummy

* WIRE LOADS
XCck312b ck312b vss cparasitic C=6f  $ 60 um along the 12 latches and 4 muxes
XCck312 ck312 vss cparasitic C=6f  $ as ck312b
XCck0 ck0 vss cparasitic C=5f  $ 50 um branch along the lane latches
XCck90 ck90 vss cparasitic C=5f  $ as ck0
XCck180 ck180 vss cparasitic C=5f  $ as ck0
XCck270 ck270 vss cparasitic C=5f  $ as ck0
.ends
